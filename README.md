# gis_rxfe_iip2trim

A 925 to 960 MHz direct-conversion receive front-end for SKY130 at 1.8 V, built as a hard macro for a
cellular-band radio. A single-ended 50 ohm input goes through an inductively degenerated cascode LNA
and an active balun into I and Q double-balanced Gilbert mixers, each loaded by 10 kohm in parallel
with 1 pF. A beta-multiplier reference biases every block.

The headline figure is an IIP2 of at least +40 dBm after trim. Each mixer takes most of its
transconductor current from two degenerated PMOS boost sources, so the res_high_po loads carry only
part of it and keep both gain and headroom at 1.8 V. A signed, binary-weighted PMOS steering DAC in
each core moves a fixed share of current between the two baseband outputs, and the code that cancels
the IM2 left by mismatch is set on the trim pins.

```
             Lg    LNA (cascode, damped LC)   balun (CS + CD + dummy)
RFIN --MIM--coil--[M1 + Ls]--[M2]--Ld||C||R --C--[CS]--C--+--> mixer I: gm -> core_i -> load --> BBIP BBIN
                                                 [CD]--C--+--> mixer Q: gm -> core_q -> load --> BBQP BBQN
LOIP LOIN --> lo_bias (I)     LOQP LOQN --> lo_bias (Q)     TRIMI[5:0] --> core_i    TRIMQ[5:0] --> core_q
bias: beta multiplier with start-up, one 50 uA mirror output into every block
```

## Results

Every figure below comes from one `signoff run signoff/rxfe.toml` in CI on a clean clone, on the
schematic netlists with their estimated wire loads (nothing is drawn yet). Corners are tt (1.8 V,
27 C), ss_cold (ss, 1.71 V, -40 C, high R and C) and ff_hot (ff, 1.89 V, 85 C, low R and C). The
two-tone rows run on the fixed-seed mismatch samples 1 and 2, and the reference start-up rows on
samples 1 to 10. A range gives the lower and the higher of the samples. The limits are the
specification's, rows marked "own" are the project's, and a row marked pending is listed in
`signoff/pending`.

| Figure | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Conversion gain, lower of I and Q, code 0 | function, nominal | at least 25 dB | 26.6 dB | 24.9 dB | 26.1 dB | met at tt, pending at ss_cold |
| Supply power, LO excluded | function, nominal | at most 34 mW at tt | 23.4 mW | 13.8 mW | 40.5 mW | met |
| I/Q phase | function, nominal | | -90.0 deg | -90.0 deg | -90.0 deg | |
| Conversion gain at the picked codes | twotone, samples 1 and 2 | at least 25 dB | 26.29 to 26.33 dB | 24.37 to 24.38 dB | 25.75 to 25.81 dB | pending at ss_cold |
| IIP3, lower side of I and Q | twotone, samples 1 and 2 | at least -20 dBm | -13.5 to -12.9 dBm | -15.2 to -14.3 dBm | -12.5 to -12.3 dBm | met |
| IIP2 of I at code 0 | twotone, samples 1 and 2 | printed | +38.4 to +41.7 dBm | +34.5 to +40.8 dBm | +28.2 to +31.1 dBm | printed |
| IIP2 of Q at code 0 | twotone, samples 1 and 2 | printed | +42.8 to +53.4 dBm | +37.9 to +56.4 dBm | +47.6 to +47.9 dBm | printed |
| IIP2 of I after trim | twotone, samples 1 and 2 | at least +40 dBm | +63.8 to +64.7 dBm | +44.9 to +50.1 dBm | +40.7 to +62.0 dBm | met |
| IIP2 of Q after trim | twotone, samples 1 and 2 | at least +40 dBm | +51.1 to +55.2 dBm | +46.6 to +54.0 dBm | +47.9 to +48.0 dBm | met |
| IIP2 of I that a perfect real trim reaches | twotone, samples 1 and 2 | at least +40 dBm (own) | +63.0 to +66.9 dBm | +44.3 to +50.5 dBm | +63.9 to +78.0 dBm | met |
| IIP2 of Q that a perfect real trim reaches | twotone, samples 1 and 2 | at least +40 dBm (own) | +55.7 to +57.2 dBm | +47.8 to +56.6 dBm | +63.9 to +74.2 dBm | met |
| Floor below the +40 dBm IM2 level | twotone, samples 1 and 2 | at least 15 dB | 41.5 to 42.5 dB | 23.3 to 25.1 dB | 45.7 to 45.9 dB | met |
| Model gain against the transistors | twotone | at most 1 dB | | | | pending, no model yet |
| Noise figure of LNA and balun at 940 MHz, from .noise | ac, nominal | at most 5 dB (stretch 4) | 2.52 dB | 2.55 dB | 2.52 dB | met |
| Worst S11, 925 to 960 MHz | ac, nominal | at most -10 dB | -27.1 dB | -19.3 dB | -17.8 dB | met |
| Reference settled within 1%, from ramp start | iref, nominal | at most 20 us | 9.53 us | 9.60 us | 9.51 us | met |
| Reference settled within 1%, over mismatch | iref, samples 1 to 10 | at most 20 us | 9.52 to 9.54 us | 9.58 to 9.60 us | 9.51 to 9.53 us | met |
| Reference current spread, sigma over mean | iref, samples 1 to 10 | printed | 2.3% | 2.5% | 2.4% | printed |
| Transconductor Vds over Vdsat, LO crossing and peak | oplist, nominal | at least 0.1 V (own) | 0.43 V | 0.41 V | 0.44 V | met |
| Switch Vds over Vdsat, LO crossing and peak | oplist, nominal | at least 0 V (own) | 0.37 V | 0.58 V | 0.10 V | met |
| Tail Vds over Vdsat, LO crossing and peak | oplist, nominal | at least 0 V (own) | 0.16 V | 0.12 V | 0.18 V | met |
| Transconductor, switch and tail Vds over Vdsat, fast, 85 C, 1.71 V | oplist, nominal, ff_hot at 1.71 V | at least 0.1, 0 and 0 V (own) | | | 0.48, 0.043 and 0.085 V | met |
| DAC total current spread over 64 codes | dac, nominal | at most 1% (own) | 0.34% | 0.47% | 0.26% | met |
| DAC difference from its end-point line | dac, nominal | at most 0.5 steps (own) | 0.007 | 0.013 | 0.004 | met |

The noise figure is an estimate from `.noise` on the LNA and balun, loaded by both mixer
transconductors with the LO held at its mean, because ngspice has no periodic noise analysis. The
trim logic, its flow, the model and the 50-seed spread are not built yet, and their rows are pending.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.71 to 1.89 V) and ground |
| RFIN | input | 50 ohm single-ended RF input, AC-coupled inside by a MIM capacitor that is part of the match |
| LOIP, LOIN, LOQP, LOQN | input | Quadrature LO square waves, 0 to 1 V through 50 ohm, AC-coupled inside |
| BBIP, BBIN, BBQP, BBQN | output | I and Q baseband, each pair loaded by 10 kohm in parallel with 1 pF |
| TRIMI5..TRIMI0, TRIMQ5..TRIMQ0 | input | Static trim codes at CMOS levels, two's complement, -32 to +31 |

## Trim

The DAC of each core has 63 unit PMOS sources in binary groups of 1 to 32 units and one fixed unit
that always feeds BBN. Bit k of the offset-binary code (the trim code plus 32, so the MSB pin
inverted) steers its group to BBP when set and to BBN when clear. A code c therefore moves the current
difference between the outputs by 2c units while the total stays at 64 units.

The units steer into the baseband outputs rather than into the transconductor drains. With matched
switches and loads, a skew between the drains maps onto itself under a half-period LO shift with the
outputs exchanged, so it makes no IM2 of its own and trims only as a product with mismatch. Steering
into the outputs makes codes c and -c mirror images, so the IM2 phasor is odd in code.

At tt the DAC moves 3.86 uA of difference per code (1.93 uA units, 124 uA in all), and the sweep
over all 64 codes keeps the total within 0.34% and the difference within 0.01 of a step of its line
(`make dac`). On the whole path at tt with no mismatch, code 0 leaves -121 dBV of IM2 at the I
output (IIP2 +57.7 dBm) and -123.7 dBV at the Q output (+60.4 dBm), and the IM2 phasor moves by
-115.5 dBV per code on I and -114.6 dBV per code on Q. These come from the two-tone bench at tt with mismatch off
(`make matched`, `signoff sim` with no samples, schematic).

With mismatch (two-tone bench, tt), the slope per code is -117.7 dBV on I for both samples and -115.9
and -114.3 dBV on Q, against code-0 products of -101.9 to -105.2 dBV on I and -106.5 to -117.1 dBV
on Q. The untrimmed IIP2 at tt is +41.7 and +38.4 dBm on I and +42.8 and +53.4 dBm on Q for samples
1 and 2. The picked codes are 4 and 6 on I and -3 and 0 on Q, for +63.8 to +64.7 dBm on I and +51.1
to +55.2 dBm on Q after trim.

The pick is the code nearest the null of the IM2 phasor taken as linear through codes 0 and +16,
because the trim search and the model are not built yet. At ff_hot the slope grows to about -92 dBV
per code on I, so one code moves IIP2 by much more there and sample 2 lands at +40.7 dBm. The
corner work looks at it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, hand-written ngspice subcircuits. `rxfe`, `mixer_i` and `mixer_q` are the parents that the benches include. |
| `benches/` | The sign-off benches (`function`, `twotone`, `ac`, `iref`, `oplist`, `dac`) and the block benches in `benches/blocks/` |
| `rxfe/` | Measurement code: coherent bins, gains, IIP2, IIP3, floor, settling, trim pick |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code, and the planted faults in `tests/faults/` |
| `doc/` | Design review table and the design failures |

## Running

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice
and the SKY130 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has failures, and every one of them is listed in `signoff/pending`.

The test command is

    make test

It runs the tests of the measurement code and then `signoff run` on each configuration in `signoff/`.
`.ci/run` installs what the project uses and calls it. Other targets:

| Target | What it runs |
|---|---|
| `make sim` | The two-tone bench at tt on both fixed-seed samples |
| `make matched` | The two-tone bench at tt with mismatch off, for the IM2 slope per code of a matched mixer |
| `make dac` | The DC sweep of both DACs over all 64 codes at tt |
| `make oplist` | Vds minus Vdsat of the mixer devices at the LO crossing and peak, and the LNA operating point, at tt |
| `make blocks` | The block benches at tt: reference, LNA, balun, transconductor, and the I mixer with ideal references |
| `make unit` | The tests of the measurement code alone |

## CPU time

Measured on this machine, one thread per ngspice run. One two-tone transient (260 ns) takes 99 to
125 CPU seconds in CI, where the six two-tone points run side by side, so a two-tone point of four
transients takes 445 to 461 CPU seconds and 359 to 403 s of wall time. At tt alone, `signoff sim`,
the other benches take: function 52 s, ac 3 s, iref 81 s for the nominal run and ten samples,
oplist 26 s and dac 14 s. The block benches (`make blocks`) take 1.3 s (bias), 1.1 s (LNA), 5.6 s
(balun), 1.2 s (transconductor) and 127 s (I mixer, four two-tone transients and the DAC sweep).
They are listed in the sign-off configuration but judge no row, so `signoff run` names them and
does not run them. The test command in CI (the tests and `signoff run` with its two planted faults,
after the installs) took 503 s of wall time on 8 cores.
