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

RESULTS_TABLE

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

TRIM_TEXT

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
| `make dac` | The DC sweep of both DACs over all 64 codes at tt |
| `make oplist` | Vds minus Vdsat of the mixer devices at the LO crossing and peak, and the LNA operating point, at tt |
| `make unit` | The tests of the measurement code alone |

CPU_TEXT
