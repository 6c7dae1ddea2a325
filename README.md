# gis_rxfe_iip2trim

A 925 to 960 MHz direct-conversion receive front-end for SKY130 at 1.8 V, built as a hard macro for a
cellular-band radio. A single-ended 50 ohm input goes through an inductively degenerated cascode LNA
and an active balun into I and Q double-balanced Gilbert mixers, each loaded by 10 kohm in parallel
with 1 pF. A beta-multiplier reference biases the LNA and the balun, and a held-drop branch
derived from it biases every resistor-loaded part of the mixers.

The headline figure is an IIP2 of at least +40 dBm after trim. Each mixer takes most of its
transconductor current from two degenerated PMOS boost sources, so the res_high_po loads carry only
part of it and keep both gain and headroom at 1.8 V. A signed, binary-weighted 7-bit PMOS steering DAC in
each core moves a fixed share of current between the two baseband outputs, and the code that cancels
the IM2 left by mismatch is set on the trim pins.

```
             Lg    LNA (cascode, damped LC)   balun (CS + CD + dummy)
RFIN --MIM--coil--[M1 + Ls]--[M2]--Ld||C||R --C--[CS]--C--+--> mixer I: gm -> core_i -> load --> BBIP BBIN
                                                 [CD]--C--+--> mixer Q: gm -> core_q -> load --> BBQP BBQN
LOIP LOIN --> lo_bias (I)     LOQP LOQN --> lo_bias (Q)     TRIMI[6:0] --> core_i    TRIMQ[6:0] --> core_q
bias: beta multiplier with start-up (LNA, balun), held-drop branch V(NN)/R (mixers)
```

## Results

Every figure in the table comes from one `.ci/run` on a clean clone of commit 9c37d50, which ran
`signoff run` on both configurations; later clean runs on commits 9000323 and c88f0a7, with the same
circuits, gave the same figures. Every row of the front-end simulates the I core as Magic's
C-only extraction of the drawn layout and the Q core as its schematic with wire estimates taken from
that extraction (signoff labels these rows "schematic", because the configuration is of kind
models). Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high R and C) and ff_hot (ff,
1.89 V, 85 C, low R and C). A range gives the lower and the higher of the samples. The limits are
the specification's, rows marked "own" are the project's, and every row that is not met is listed in
`signoff/pending`.

| Figure | Bench | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|
| Conversion gain, lower of I and Q, code 0 | function, nominal | at least 25 dB | 26.8 dB | 26.2 dB | 26.0 dB | extracted I core |
| Supply power, LO excluded | function, nominal | at most 34 mW at tt | 24.7 mW |  |  | extracted I core |
| Conversion gain at the picked codes | twotone, samples 1 and 2 | at least 25 dB | 26.73 dB | 25.70 to 26.11 dB | 25.67 to 25.98 dB | extracted I core |
| IIP3, lower side of I and Q | twotone, samples 1 and 2 | at least -20 dBm | -16.7 to -16.4 dBm | -15.8 to -15.4 dBm | -15.5 to -15.0 dBm | extracted I core |
| IIP2 of I at code 0 | twotone, samples 1 and 2 | printed | +27.7 to +28.4 dBm | +28.8 to +29.2 dBm | +31.2 to +32.1 dBm | extracted I core |
| IIP2 of Q at code 0 | twotone, samples 1 and 2 | printed | +30.6 to +32.6 dBm | +31.2 to +33.4 dBm | +32.8 to +35.5 dBm | extracted I core |
| IIP2 of I after trim | twotone, samples 1 and 2 | at least +40 dBm | +34.1 to +34.4 dBm | +42.9 to +43.3 dBm | +31.9 to +37.2 dBm | extracted I core |
| IIP2 of Q after trim | twotone, samples 1 and 2 | at least +40 dBm | +39.3 to +41.4 dBm | +46.5 to +47.3 dBm | +37.3 to +40.9 dBm | extracted I core |
| IIP2 of I that a perfect real trim reaches | twotone, samples 1 and 2 | at least +40 dBm (own) | +40.1 to +50.0 dBm | +41.9 to +45.8 dBm | +39.7 to +40.0 dBm | extracted I core |
| IIP2 of Q that a perfect real trim reaches | twotone, samples 1 and 2 | at least +40 dBm (own) | +39.3 to +41.2 dBm | +47.5 to +50.7 dBm | +37.2 to +40.0 dBm | extracted I core |
| IIP2 of I with the real-trim residual and half a code | twotone, samples 1 and 2 | at least +40 dBm (own) | +40.1 to +49.8 dBm | +41.8 to +45.7 dBm | +39.7 to +40.0 dBm | extracted I core |
| IIP2 of Q with the real-trim residual and half a code | twotone, samples 1 and 2 | at least +40 dBm (own) | +39.3 to +41.2 dBm | +47.3 to +50.4 dBm | +37.2 to +40.0 dBm | extracted I core |
| Null of I from the nearer end of the code range | twotone, samples 1 and 2 | at least 8 codes (own) | 23.7 to 29.8 codes | 39.4 to 40.0 codes | 27.7 to 37.4 codes | extracted I core |
| Null of Q from the nearer end of the code range | twotone, samples 1 and 2 | at least 8 codes (own) | 38.4 to 47.1 codes | 45.9 to 51.4 codes | 35.6 to 48.7 codes | extracted I core |
| Floor below the +40 dBm IM2 level | twotone, samples 1 and 2 | at least 15 dB | 44.9 dB | 42.4 to 43.1 dB | 46.8 dB | extracted I core |
| Noise figure of LNA and balun at 940 MHz, from .noise | ac, nominal | at most 5 dB (stretch 4) | 2.52 dB | 2.55 dB | 2.52 dB | extracted I core |
| Worst S11, 925 to 960 MHz | ac, nominal | at most -10 dB | -27.1 dB | -19.3 dB | -17.8 dB | extracted I core |
| Reference settled within 1%, from ramp start | iref, nominal | at most 20 us | 9.47 us | 9.51 us | 9.48 us | extracted I core |
| Reference settled within 1%, over mismatch | iref, samples 1 to 10 | at most 20 us | 9.46 to 9.49 us | 9.49 to 9.52 us | 9.47 to 9.50 us | extracted I core |
| Held-drop diode loop, phase margin | held_loop, nominal | at least 45 deg (own) | 87.5 deg | 87.4 deg | 88.1 deg | extracted I core |
| Transconductor Vds over Vdsat, LO crossing and peak, tones on | oplist, samples 1 and 2 | at least 0.1 V (own) | 0.408 to 0.435 V | 0.419 to 0.448 V | 0.399 to 0.427 V | extracted I core |
| Switch Vds over Vdsat, LO crossing and peak, tones on | oplist, samples 1 and 2 | at least 0 V (own) | 0.289 to 0.291 V | 0.248 to 0.254 V | 0.280 to 0.281 V | extracted I core |
| Tail Vds over Vdsat, LO crossing and peak, tones on | oplist, samples 1 and 2 | at least 0 V (own) | 0.202 to 0.213 V | 0.189 to 0.199 V | 0.205 to 0.214 V | extracted I core |
| DAC total current spread over 128 codes | dac, samples 1 to 10 | at most 1% (own) | 0.44 to 0.72 % | 0.33 to 0.52 % | 0.55 to 0.92 % | extracted I core |
| DAC difference from its end-point line, I | dac, samples 1 to 10 | at most 0.5 steps (own) | 0.12 to 0.33 | 0.15 to 0.39 | 0.11 to 0.30 | extracted I core |
| DAC difference from its end-point line, Q | dac, samples 1 to 10 | at most 0.5 steps (own) | 0.12 to 0.55 | 0.15 to 0.68 | 0.11 to 0.47 | extracted I core |

The IIP2 after trim misses on the two fixed-seed samples, and so do the own rows that bound what a
real trim can reach. On these draws the nulls lie 12 to 40 codes below zero, where the IM2 moves
faster per code than between codes 0 and +16, so the pick overshoots, and a part of the IM2 lies in
quadrature to the trim, which no code removes (design failures notes, Drawn I core). Part of
that residual is the fifth-order product 3·f1 - 2·f2 of the tones, which the specification's tone
plan puts at LO+10 MHz and so on the IM2 bin: about 2.6 uV on I at tt without mismatch, against
the 7.0 uV that an IIP2 of +40 dBm leaves, found by halving the tones on a copy of the code-0 deck
(same notes). The slope per
code lay between -119.1 and -127.1 dBV at every corner and sample, the baseband offset at the picked
codes between -77.7 and -22.0 mV, and every settling reading of the two-tone bench within 0.15 dB.

The headroom rows read the Q mixer, whose core devices keep their names, and the DAC spread row
above is the I side (the Q side gave 0.32 to 0.76%). The headroom rows at ff_hot with the supply at
1.71 V gave 0.426 to 0.450 V (transconductor), 0.158 to 0.160 V (switch) and 0.133 to 0.141 V
(tail). The reference current spread over ten samples is 2.3 to 2.5% (sigma over mean). The noise
figure is an estimate from `.noise` on the LNA and balun, loaded by both mixer transconductors with
the LO held at its mean, because ngspice has no periodic noise analysis. The DAC row of the Q side
misses on two samples of thirty (0.55 steps at tt sample 5 and 0.68 steps at ss_cold sample 5).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.71 to 1.89 V) and ground |
| RFIN | input | 50 ohm single-ended RF input, AC-coupled inside by a MIM capacitor that is part of the match |
| LOIP, LOIN, LOQP, LOQN | input | Quadrature LO square waves, 0 to 1 V through 50 ohm, AC-coupled inside |
| BBIP, BBIN, BBQP, BBQN | output | I and Q baseband, each pair loaded by 10 kohm in parallel with 1 pF |
| TRIMI6..TRIMI0, TRIMQ6..TRIMQ0 | input | Static trim codes at CMOS levels, two's complement, -64 to +63 |

## Bias

The beta multiplier sets a constant-gm current of 50 uA at tt, which feeds the LNA and the balun,
whose gains are gm·R products and hold under it. Every part of the mixers that sits on res_high_po
(the loads, the LO bias replica, the transconductor's gate-bias replica and tails, the boost sources
and the DAC units) takes the held-drop current instead. The held-drop branch copies V(NN), the Vgs
of the reference diode at its constant-gm current, across a res_high_po of the same kind as the
loads. V(NN) stays within 0.77 to 0.80 V over the corners, because the threshold and the
constant-gm overdrive move in opposite directions, so every I·R drop of the mixer holds. The
sourced outputs give 0.79 to 0.92 V across a reference resistor over the corners and supplies,
where the constant-gm current gave 0.65 to 1.45 times its tt value. The load drop is then 0.36 to
0.38 V at every corner.

The held-drop output diode has its gate one NMOS Vgs below its drain, because its drain must stay
above the 0.77 V source of the output device at 1.71 V. That diode is a loop, closed at high
frequency by 2 pF, and its phase margin is a row of its own.

## Trim

The DAC of each core has 127 unit PMOS sources (3.8/2, 1 uA each at tt) in binary groups of 1 to 64
units and one fixed unit that always feeds BBN. A diode of 45 units at 45 uA on its own pin (IBD)
biases them, apart from the boost sources. That many diode units make IBD settle in about 20 ns
after the LO starts, where five units took about 110 ns (two long probe runs of tt sample 2, in the
design failures notes, Drawn I core). Bit k of the offset-binary code (the trim code plus 64, so the
MSB pin inverted) steers its group to BBP when set and to BBN when clear. A code c therefore moves
the current difference between the outputs by 2c units while the total stays at 128 units. Each
group has an idle twin node of equal capacitance steered the other way, so the output capacitance
does not move with code.

The units steer into the baseband outputs rather than into the transconductor drains. With matched
switches and loads, a skew between the drains maps onto itself under a half-period LO shift with the
outputs exchanged, so it makes no IM2 of its own. Steering into the outputs makes codes c and -c
mirror images, so the IM2 phasor is odd in code.

We went from 6 bits of 2 uA units to 7 bits of 1 uA units because the IM2 moved with the square of
the code as well as linearly at 2 uA (the slope read through codes 0 and +16 fell by 16 dB when the
unit was halved), while the linear trim that the model and the search assume needs the linear part
to dominate. With 1 uA units one code moves the IM2 by -119 to -127 dBV at every corner in the CI
run of 9c37d50, read through codes 0 and +16, so half a code is worth +60 dBm or more of IIP2. The nulls of the
fixed-seed samples lie 12 to 40 codes below zero, where the IM2 moves about 60% more per code than
near zero, so the pick through codes 0 and +16 overshoots them. A part of the IM2 also lies in
quadrature to the trim, and no code removes it. Both are why the IIP2 after trim misses on the
fixed seeds (see Results). The full-code offset at the outputs is 114 to 142 mV at tt on ten
samples, in a `signoff sim` run of the dac bench on the circuits of 9c37d50.

The pick is the code nearest the null of the IM2 phasor taken as linear through codes 0 and +16,
because the trim search and the model are not built yet.

## Drawn I core

`layout/mixer_core_i.tcl` draws `mixer_core_i` in Magic from the kit's device generators, and
`make layout` writes `build/layout/mixer_core_i.gds`. The core is 183.5 um by 181.5 um
(33,305 um2). Each switch of the quad is four single-finger pieces in a 4 by 4 Latin square, so the
four centroids coincide. The boost sources are one row of 30 units of 40/1 (P N ... P N D D N P ... N P),
each over its own 3.5 kohm resistor, with the two diode units and their resistors in the middle.
The DAC is a 12 by 22 array, point-symmetric, so every bit group is centred. The idle twin units of
bit 6 form its inner border, and the twins of bits 2 to 5 and four dummies form the outer ring.
Two more rows of 20 diode units lie below the ring. They only set the unit current, so they need no
place in the common centroid. Each row of units
faces a channel of metal-2 lines, one a net, strapped in metal 3 at the side. Every port is labelled
on metal in the top cell.

![Drawn I core](doc/mixer_core_i.png)

The picture is generated by `doc/layout.py` from the built GDS.

`signoff/mixer_core_i.toml` (kind analog) checks the core alone: zero DRC errors in the KLayout deck
and in Magic's full rules, an LVS match (104 devices and 50 nets once parallel devices are merged),
a C-only extraction, the DAC's total-current spread over all 128 codes of the extracted core
(`benches/mixer_core_dac.sp`, at most 1%), and the planted fault that draws one bit-6 unit on the
bit-5 line, which LVS catches. In `signoff/rxfe.toml` the cell has its `layout` key, so every row
of the front-end simulates the extracted I core. The I mixer's wire estimates are gone, and the Q
core's estimates now follow the I core's extraction:

| Net | Before | From the I core's extraction |
|---|---|---|
| DP, DN (transconductor drains) | 20 fF | 136 fF |
| BBP, BBN | 25 fF | 86 fF |
| LOP, LON (switch gates) | 15 fF | 18 fF |

Most of the drain capacitance is the coupling between drain strips, source strips and gate poly in
the boost row (137 and 138 fF with its 30 units, within 2 fF of the estimate). Note that the
extracted core holds 605 transistors against about 210 in its schematic, because the generators draw each finger and each twin unit as a device of its own, and
the two-tone transients take about twice as long with it.

`make matched` runs the two-tone bench at tt with mismatch off, once on the extracted I core and
once with `--schematic`. Its run on commit 84faa45 gave:

| Figure, tt, mismatch off | Extracted I core | Schematic I core | Q core (schematic), extracted run |
|---|---|---|---|
| IM2 at code 0 | -109.7 dBV | -113.9 dBV | -120.8 dBV |
| IIP2 at code 0 | +46.5 dBm | +51.7 dBm | +57.8 dBm |
| IM2 slope per code | -122.3 dBV | -117.4 dBV | -120.2 dBV |
| Null | +3.4 codes | +1.4 codes | +0.8 codes |
| IIP2 at the picked code | +53.8 dBm | +60.4 dBm | +65.7 dBm |

The drawn core therefore adds some IM2 of its own, about two codes' worth. Its source has not been
traced. The extraction holds small imbalances that could give it, for example 1.1 fF more
coupling from the transconductor drains onto BBP than onto BBN. That is small against the 12 to 40 codes that mismatch asks for on the
fixed seeds. Both runs passed their settling check, with the Q product at code 0 (about -120 dBV)
moving 0.91 and 0.97 dB in 20 ns, close to the 1 dB of the check.

## Spread and crossings

`make spread` runs the two-tone bench on samples 1 to 8 at each corner, with the I core extracted.
Its run on 2026-12-23, on the circuits unchanged since commit 9c37d50, gave the table
below. The ff_hot corner ran as the same command for that corner alone, beside the target. Samples
5 to 8 of ss_cold and 5 and 6 of ff_hot were stopped partway and were run again with the bench's own
command, `python3 benches/twotone.py`, in the run folders that signoff had written for them (same
header, netlist and seed). Samples 1 and 2 repeat the sign-off run's figures exactly. A range gives
the lowest and the highest of the eight samples, and "under" counts the samples under +40 dBm.

| Figure, samples 1 to 8 | tt | ss_cold | ff_hot |
|---|---|---|---|
| IIP2 of I at code 0 | +27.7 to +49.1 dBm | +28.8 to +52.0 dBm | +30.5 to +47.2 dBm |
| IIP2 of Q at code 0 | +29.7 to +53.1 dBm | +30.7 to +56.5 dBm | +32.4 to +57.9 dBm |
| IIP2 of I that a perfect real trim reaches | +40.1 to +68.4 dBm | +41.9 to +58.3 dBm | +37.4 to +48.2 dBm, 2 under |
| IIP2 of Q that a perfect real trim reaches | +36.6 to +61.5 dBm, 4 under | +42.8 to +56.9 dBm | +37.2 to +59.3 dBm, 3 under |
| IIP2 of I after trim | +34.1 to +50.4 dBm, 2 under | +42.4 to +50.7 dBm | +31.9 to +48.3 dBm, 4 under |
| IIP2 of Q after trim | +36.6 to +58.6 dBm, 4 under | +42.6 to +56.4 dBm | +37.3 to +62.1 dBm, 4 under |
| Parts with I and Q both at +40 dBm or more after trim | 3 of 8 | 8 of 8 | 3 of 8 |
| Null of I | -40.3 to +21.0 codes | -24.6 to +13.6 codes | -36.3 to +29.7 codes |
| Null of Q | -25.6 to +20.1 codes | -19.0 to +20.3 codes | -28.4 to +16.3 codes |
| Null from the nearer end of the range, I and Q | 23.7 and 38.4 codes or more | 39.4 and 42.7 codes or more | 27.7 and 35.6 codes or more |
| IM2 slope per code, I | -123.4 to -120.6 dBV | -121.2 to -118.6 dBV | -126.7 to -122.1 dBV |
| IM2 slope per code, Q | -122.2 to -118.1 dBV | -122.1 to -119.1 dBV | -127.1 to -120.4 dBV |
| Conversion gain at the picked codes | 26.12 to 26.87 dB | 25.03 to 26.49 dB | 25.14 to 25.98 dB |
| IIP3, lower side of I and Q | -16.9 to -16.1 dBm | -15.9 to -14.7 dBm | -15.5 to -15.0 dBm |
| Baseband offset at the picked codes, I | -77.7 to +36.7 mV | -38.8 to +18.6 mV | -74.2 to +60.4 mV |
| Baseband offset at the picked codes, Q | -46.2 to +37.3 mV | -35.8 to +33.8 mV | -54.7 to +31.8 mV |
| Floor below the +40 dBm IM2 level | 44.7 to 45.0 dB | 42.4 to 43.8 dB | 46.6 to 46.8 dB |
| Largest settling move in 20 ns | 0.64 dB | 0.42 dB | 0.52 dB |

Every point passed its settling check. The IIP2 after trim misses +40 dBm on 10 of the 24 parts
(none at ss_cold), and the worst sample gives +31.9 dBm against the +45 dBm aimed at. At tt and
ff_hot a perfect real trim already falls under +40 dBm on up to four parts, so these misses are set
by the part of the IM2 in quadrature to the trim, including the fifth-order product named under
Results, more than by the code step. The misses stand with the IIP2 rows in `signoff/pending`. Each
point took 1132 to 2158 s of wall time with six to nine points sharing the eight cores.

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges
that the sign-off corners do not reach, and the two-tone bench at ff, 85 C and 1.71 V with low R and
C. The block benches feed each block from fixed ideal references, not from the held-drop currents,
so their currents at these crossings move with nothing, and they run on the schematic cells, because
they probe devices by the schematic's names, which the extraction renumbers. The block rows below
come from the target's first line, run with `signoff sim` on 2026-12-23 on the circuits unchanged
since commit 9c37d50 (the I mixer bench as a run of its own with the same arguments):

| Block and figure | ss, -40 C, 1.71 V, high R and C | ff, 85 C, 1.71 V, low R and C | ss, -40 C, 1.71 V, low R and C | ff, 85 C, 1.89 V, high R and C |
|---|---|---|---|---|
| Reference settled within 1% (us) | 10 | 9.5 | 10 | 10 |
| Reference current (uA) | 32.6 | 75.3 | 51.5 | 46.5 |
| Held-drop output into the tail diode (uA) | 96.0 | 128.9 | 132.5 | 89.8 |
| Held-drop output into the DAC unit diode (uA) | 40.8 | 56.7 | 55.6 | 40.6 |
| LNA gain, lowest in band (dB) | 16.37 | 15.29 | 14.71 | 17.05 |
| LNA noise figure (dB) | 1.56 | 2.17 | 1.62 | 2.00 |
| LNA S11 (dB) | -27.0 | -24.4 | -23.3 | -25.0 |
| Balun gain, lowest in band (dB) | 3.71 | 2.81 | 3.08 | 3.56 |
| Balun IIP3 at RFIN (dBm) | -2.16 | -2.77 | -3.57 | -1.46 |
| Transconductor drain margin, drains held at 0.55 V (V) | 0.150 | 0.166 | 0.230 | 0.041 |
| Transconductor tail margin (V) | 0.202 | 0.106 | 0.124 | 0.219 |
| I mixer conversion gain, gates to baseband (dB) | 9.15 | 6.61 | 8.72 | 7.12 |
| I mixer IIP3 at RFIN (dBm) | -18.1 | -17.4 | -20.9 | -15.2 |
| I mixer switch margin at the LO peak (V) | 0.268 | 0.393 | 0.490 | 0.291 |
| I mixer DAC unit margin (V) | 0.200 | 0.101 | 0.104 | 0.219 |
| I mixer IIP2 at code 0, no mismatch (dBm) | +45.6 | +52.6 | +38.9 | +56.6 |
| I mixer code-0 IM2 off the trim axis (deg) | 53 | 69 | 81 | 56 |
| I mixer IIP2 at its null code, no mismatch (dBm) | +47.5 | +52.6 | +38.9 | +60.1 |

The held-drop currents go with 1/R (132.5 uA with low R, 89.8 uA with high R), so their I·R holds,
while the reference, which biases the LNA and the balun, goes with the process. The transconductor
drain margin of 0.041 V at ff with 1.89 V is read with the drains held at 0.55 V; in the I mixer
bench at that crossing the drains sit at 0.68 V and the margin is 0.167 V. The I mixer bench at tt
(`make blocks`, its last bench) gives 8.38 dB, an IIP3 of -17.9 dBm and +49.8 dBm at code 0. In this bench, at
every corner, the matched core's IM2 at code 0 lies 53 to 81 degrees off the trim axis and is about
the size of the part that does not turn with the code (2.6 uV at tt, 8.7 uV at ss with low R and C), so the trim
moves it little; at ss, -40 C, 1.71 V, low R and C that leaves +38.9 dBm. Runs of code 0 alone
with a finer time step, with the DAC units starved and with the DAC removed show that it is not
numerical and that the DAC adds only part of it; with the DAC removed, halving the tones took it
down by 23.5 dB, so most of it is the fifth-order product 3·f1 - 2·f2 that falls on the IM2 bin
(Results; design failures notes, Corners and Drawn I core). The whole front-end shows the same
product, about 2.6 uV on I at tt without mismatch; the two-tone bench was not run at that
crossing.

The two-tone bench at ff, 85 C, 1.71 V, low R and C:

- Without mismatch (the target's second line, run on the circuits of commit 9000323 on 2026-12-23;
  its logs were lost with the machine it ran on, and it was not repeated), it stopped on
  its settling check: "IM2 of q at code0 moved 2.18 dB in 20 ns". The matched Q core's product at
  code 0 was 0.31 uV (-130.2 dBV, +65.7 dBm). The I side gave +42.4 dBm at code 0, +50.1 dBm with a
  perfect real trim and +41.0 dBm at its picked code, +7.
- On samples 1 and 2 (the target's third line, run on 2026-12-23 on the same circuits), every settling
  reading lay within 0.081 dB:

| Figure, ff, 85 C, 1.71 V, low R and C | Sample 1 | Sample 2 |
|---|---|---|
| Conversion gain at the picked codes, lower of I and Q | 25.16 dB | 24.86 dB (under 25 dB) |
| IIP3, lower side of I and Q | -14.4 dBm | -14.9 dBm |
| IIP2 of I at code 0, with a perfect real trim, after trim | +30.8, +51.2, +38.5 dBm | +31.3, +42.9, +35.2 dBm |
| IIP2 of Q at code 0, with a perfect real trim, after trim | +33.0, +42.4, +42.2 dBm | +35.9, +44.8, +45.4 dBm |
| Picked codes, I and Q | -34, -24 | -27, -14 |
| Baseband offset at the picked codes, I and Q | -65.2, -42.8 mV | -46.7, -26.6 mV |
| Floor below the +40 dBm IM2 level | 46.5 dB | 46.6 dB |

The gain on sample 2 misses the specification's 25 dB at this crossing (the same samples give 25.67
to 25.98 dB at ff_hot with 1.89 V), and the I mixer after trim misses +40 dBm as it does at the
sign-off corners. These misses, the stopped run without mismatch and the I mixer bench's +38.9 dBm at
ss with low R and C are not mended, and stay listed under `crossings` in `signoff/pending`
(design failures notes, Corners).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, hand-written ngspice subcircuits. `rxfe`, `mixer_i` and `mixer_q` are the parents that the benches include. |
| `benches/` | The sign-off benches (`function`, `twotone`, `ac`, `iref`, `oplist`, `dac`, `held_loop`), the drawn core's `mixer_core_dac`, the block benches in `benches/blocks/` and the crossings configuration in `benches/crossings/` |
| `layout/` | The Magic script of the drawn I core |
| `rxfe/` | Measurement code: coherent bins, gains, IIP2, IIP3, floor, settling, trim pick and its reach |
| `signoff/` | The sign-off configurations (`rxfe`, kind models, and `mixer_core_i`, kind analog), the locked limits and the pending list |
| `tests/` | Tests of the measurement code and the netlists, and the planted faults in `tests/faults/` |
| `doc/` | Design review table, design failures, the layout picture and its generator |

## Running

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice,
Magic, Netgen and the SKY130 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is
signed off. A run that ends SIGNOFF OPEN has failures, and every one of them is listed in
`signoff/pending`.

The test command is

    make test

It builds its own Python environment in `build/venv` (numpy and pytest from PyPI), runs the tests of
the measurement code, draws the I core with Magic and then runs `signoff run` on each configuration in
`signoff/` and on the crossings configuration in `benches/crossings/`, whose one row is the gain at
ff, 85 C and 1.71 V with low and with high R and C. `.ci/run` installs the system packages and calls it. Other targets:

| Target | What it runs |
|---|---|
| `make sim` | The two-tone bench at tt on both fixed-seed samples |
| `make matched` | The two-tone bench at tt with mismatch off, with the I core extracted and then as its schematic |
| `make spread` | The two-tone bench on samples 1 to 8 at each corner, outside CI |
| `make crossings` | The block benches at the crossings of the ranges on the schematic cells, and the two-tone bench at ff, 85 C and 1.71 V without mismatch and on samples 1 and 2, outside CI |
| `make dac` | The DC sweep of both DACs over all 128 codes at tt |
| `make oplist` | Vds minus Vdsat of the mixer devices at the LO crossing and peak with the tones on, at tt |
| `make blocks` | The block benches at tt on the schematic cells: reference, LNA, balun, transconductor, and the I mixer with ideal references |
| `make layout` | The I core's GDS from its Magic script |
| `make unit` | The tests of the measurement code alone |

## CPU time

Measured on this machine, one thread per ngspice run, in the `.ci/run` of commit c88f0a7 on a clean
clone with an empty HOME, with nothing else running. Its figures are the same as those in the
results table. Wall time of each run of a bench, with the runs of all benches sharing the eight
cores: two-tone 1666 to 1791 s a point (each of its four transients 504 to 533 CPU s, with the
extracted I core and the KLU solver), function 407 to 429 s, oplist 136 to 221 s, iref 46 to 65 s,
dac 34 to 195 s, ac 3 to 10 s, held_loop under a second. The spec check of the front-end took
2266 s, its faults 289 s, and the whole `.ci/run` 2578 s (43 minutes), against 30 minutes aimed at.
That aim is missed, because the extracted core holds 605 transistors where its schematic has about
210 and a two-tone transient on the schematic core took about 5.4 minutes. The core's own
configuration (DRC, LVS, extraction, its DAC row and the planted layout fault) takes under a
minute. The block benches are listed in the sign-off configuration but judge no row, so `signoff
run` names them and does not run them. The run of commit 9c37d50 took 3260 s alone. A later clean
run of the same `.ci/run` on commit 9000323 took 3845 s while the spread and the crossings shared
the machine, with the same figures. Outside CI, a point of `make spread` took 1132 to 2158 s of wall
time with six to nine points sharing the cores, the I mixer block bench 5 to 6 CPU minutes for its
four transients on the schematic core, and the other block benches under a minute each.
