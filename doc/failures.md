# Design failures

Each entry is a failure met while the blocks were designed or the path was put together, with its
cause and the fix. Entries that are still open say so.

## Reference

**Sink current falls at the lowest boost gate voltage.** The boost diode's gate sits near 0.19 V at
ss_cold and 1.71 V, where the 40/1 sink still has 0.08 V over Vdsat but gives 48.1 uA against
49.8 uA at tt. Times 14 that is 24 uA less boost on each side, so the switch current rises by
about 8% there. Kept: the headroom rows hold at ss_cold and the load drop stays under 0.4 V.

**Held-drop current cannot come out of a plain PMOS diode.** The output device of the held-drop
branch has its source at V(NN), about 0.77 V, so its drain must stay above about 0.87 V. A PMOS
diode sits at 0.41 to 0.81 V at 1.71 V for any length we tried (Vsg 0.90 V at L = 0.15 um and
1.22 V at L = 1 um, both at ss_cold), and a follower loop of the Vgs/R kind needs 1.6 V at its
gate. The diode gate is now taken one NMOS Vgs below the drain, and a 2 pF MIM from drain to gate
closes the diode at high frequency. With 1 pF the loop kept 48 degrees at fast and hot with nine
outputs, and 13 degrees without the capacitor. The row held_loop_margin holds it at every corner.

## LNA

**Wide devices fail without the HSPICE compatibility mode.** Transistors wider than about 1010 um
have no model bin in plain ngspice ("could not find a valid modelname"). The benches run with
`ngbehavior=hsa`, which the sign-off simulator sets and the two-tone bench writes into its own run
folder.

**The gate-bias replica is sensitive to its width.** 18/0.15 x 3 gave 4.91 mA in the input device
and 17.7 gives 5.05 mA, about 1% per 0.3 um, because the replica and the input device see different
drain voltages. The width is set for 5.0 mA at tt, and the corner work checks the spread.

## Balun

**Outputs 12 degrees off anti-phase.** The common-source half lagged, from its load resistor, its
output load and a dummy placed on its own node. The dummy now sits on the follower output and the
common-source half runs more current into a smaller load, which leaves 4.8 degrees.

**Gain near 2 dB.** The coupling capacitors lost too much into the gate loads, and body effect in
the common-source degeneration cut the gain further. The input coupling of the common-source gate is
now 3.6 pF, the output coupling 2.3 pF, with less degeneration, for 3.66 dB.

## Mixer transconductor

**Gate bias above the reference pin range.** The gates need 1.15 V, above the 1.0 V that the
sourced reference pin can reach. A 50 uA copy is turned up through a PMOS pair into a replica input
device over 8.3 kohm, which costs about 0.09 mA.

**Tails 8% low.** The mirror diode sits at 0.81 V while the tails sit at 0.27 V. The ratio is now
22:1 for 1.02 mA.

**Tail margin of 30 mV at ff_hot.** The replica resistor was raised so the sources sit at 0.32 V,
which leaves 71 mV at ff_hot.

**High-pass corner at 13.6 MHz at ss_cold.** With 6.5 kohm gate resistors the corner fell toward
10 MHz. The resistors are now 4.5 kohm, for 20 MHz at ss_cold and 24 to 32 MHz at tt.

**IIP3 spread over corners.** Each corner lies within 2 dB of tt (+1.6 and -1.1 dB), but ss_cold
and ff_hot lie 2.6 dB apart. Open until the corner work.

## Mixer core

**IB node of the core settles slowly.** The IB pin carries about 7 pF of gate load (boost devices
and DAC units), about 17 ns with its diode. The boost devices' gate-drain capacitance couples the
10 MHz common mode of the transconductor drains onto it, and the DAC turns that into IM2 that
depends on code. A 48 kohm low-pass in front of the DAC units was tried and removed again (see
Integration below). The twin group nodes keep the slope on the mismatch axis without it.

**Switch-gate common mode at 1.25 V.** The replica resistor of lo_bias was raised from 20 to
23 kohm, which gives 1.35 V.

**Group nodes of the DAC at unequal voltages.** Equal steering switches dropped up to 65 mV more in
the larger groups. Each steering switch is now scaled with its group.

**Trim slope in quadrature with the IM2 of mismatch.** In the first cut the IM2 phasor moved with
code at about +80 degrees while the IM2 of mismatch lay near -10 degrees, so the best real code gave
almost nothing in the block bench. Without the transconductor's common-mode IM2 the slope lay near
180 degrees, on the mismatch axis, so the part driven by the common-mode IM2 was reactive. Two paths
made it. The steered group nodes moved their capacitance (junctions, channel and overlap) from BBN to
BBP with code, so the 10 MHz common mode at the outputs became a differential current through that
capacitance. The shared gate node of the boost and DAC units carried the 10 MHz common mode of the
transconductor drains through the boost devices' Cgd. Each group now has an idle twin node of equal
capacitance steered to the other output, which put the slope at 172 degrees in the block bench.

**Residual quadrature IM2 of mismatch.** With the slope on the real axis the block bench still left
IM2 8 to 10 dB under code 0 on its two samples, because the mismatch IM2 has a part in quadrature of
its own. On the whole path at tt the trim reaches +51 dBm or more on both samples, so it is kept as
the first cut. A second trim axis would be needed if the corners show otherwise.

**Load drop over 0.4 V.** Raising the load to 1.6 kohm for conversion gain gave 0.42 V of drop. The
load is 1.45 kohm now, for 0.39 V at tt.

**Conversion gain short of the budget.** The first cut gave 6.35 dB from the transconductor gates
to baseband, and the whole path 24.8 dB at tt. The transconductor's degeneration went from 330 to
250 ohm and the boost from 0.6 to 0.69 mA, for 8.1 dB in the mixer and 26.6 dB on the whole path.
The mixer's IIP3 fell to about 0.63 V at the gates as a result.

## Corners

**Conversion gain under 25 dB at ss_cold.** The reference current fell to 33 uA at ss_cold, and
the whole path gave 24.9 dB in the function bench and 24.4 dB in the two-tone bench there, against
26.6 and 26.3 dB at tt.

Attempt 1: the LNA's damping resistor lengthened from 12/1 to 12/1.4 (62 to 87 ohm), for about
1 dB more LNA gain. The function bench gave 25.95 dB at ss_cold, but the two-tone bench at ff_hot
then put the I mixer of sample 2 at +39.4 dBm after trim. Not taken.

Attempt 2, taken: the mixer stack moved to the held-drop current, whose I·R stays within -4% and
+10% of tt over the corners and supplies, and the transconductor's degeneration went from 250 to
190 ohm. The load drop is then 0.36 to 0.38 V at every corner (it was 0.39 V at tt and 0.53 V at
ff_hot), and the function bench gives 26.9, 26.6 and 26.2 dB at tt, ss_cold and ff_hot. With
250 ohm alone the held bias gave 25.7 dB at ss_cold and 25.4 dB at ff_hot, because the held tail
current leaves 1/gm of the input pair larger when hot.

**Trim slope 25 dB steeper at ff_hot.** With the constant-gm bias one code moved the I mixer's IM2
by about -92 dBV at ff_hot against -118 dBV at tt, because the load dropped 0.53 V there and the
switches sat near triode. With the held-drop bias and the 2 uA unit the slope read -105 to -106
dBV at tt, -109 to -112 dBV at ss_cold and -102 to -108 dBV at ff_hot on the two fixed-seed
samples, so the corners now lie within about 6 dB of each other.

**IM2 not linear in code with 2 uA units.** Halving the unit to 1 uA moved the slope read through
codes 0 and +16 from about -106 to -122 dBV at tt, 16 dB for a 6 dB change in current, so the IM2
phasor had a large part that grows with the square of the code (the baseband offset reaches
117 mV at full code with 2 uA units). A trim that assumes a linear phasor, as the model and the
search do, needs the step where the linear part dominates. With 1 uA units the nulls of the two
samples lay at up to 33 codes, past the end of a 6-bit range, so the DAC now has 7 bits of 1 uA
units (range -64 to +63).

**Untrimmed IIP2 lower on the fixed-seed samples.** After the bias change the code-0 IIP2 at tt
read +28.8 to +35 dBm on samples 1 and 2, against +38.4 to +53.4 dBm before. Two variants at tt did
not bring it back: the degeneration at 250 ohm again (+30.3 to +37.1 dBm) and the old short boost
sources (+31.9 to +46.1 dBm). The mismatch draws follow the order of the devices in the netlist,
which the new bias and boost devices changed, so the fixed seeds now draw other parts. The
spread over eight samples (`make spread`, README, Spread and crossings) gives the distribution.

**Settling check failed on the fixed seeds.** With the 7-bit DAC the two-tone bench stopped on four
of six points because an IM2 bin moved by 1.19 to 2.08 dB in 20 ns (Q at code 0 on ss_cold and tt
sample 1, I at code +16 on tt and ss_cold sample 2). The boost gate and the DAC unit gate each take
about 80 ns to settle after the LO starts: the boost diode sees 3.5 kohm of degeneration and about
14 pF of gates and decoupling, and the five-unit DAC diode at 5 uA sees about 11 pF. The window now
opens at 300 ns instead of 200 ns, and the largest move on the six points is then 0.93 dB (I at
code +16, ss_cold sample 2), close to the 1 dB of the check. The stiffer unit diode came with the
drawn core (see below).

**Two-tone bench at ff, 85 C, 1.71 V, low R and C (open).** This crossing lies outside the
sign-off corners. Without mismatch (the second line of `make crossings`, run on the circuits of
commit 9000323) the bench stopped on its settling check: "IM2 of q at code0 moved 2.18 dB in 20 ns".
The Q core is matched and schematic there, and its product at code 0 was 0.31 uV (-130.2 dBV, an
untrimmed IIP2 of +65.7 dBm), over the 20 dB of floor clearance at which the check starts to
read. Whether the move at that level is the circuit's or the run's numerical residue was not
found. The check stays as it is, and the case stays listed. On samples 1 and 2 (the third line of the target) every
settling reading lay within 0.081 dB, but the gain at the picked codes was 24.86 dB on sample 2,
under the 25 dB of the specification, against 25.67 to 25.98 dB on the same samples at ff_hot with
1.89 V. The I mixer after trim gave +35.2 and +38.5 dBm, the known miss of the sign-off rows. Not
mended yet: the gain needs about 0.2 dB more at the low supply when fast and hot, and no change was
tried at this crossing.

**I mixer bench at +38.9 dBm without mismatch at ss, -40 C, 1.71 V, low R and C (open).** The block
bench, fed from fixed currents, leaves 8.8 uV of IM2 at code 0 there on a matched core, 81 degrees
off the trim axis, so no code improves it (the other three crossings give +45.6 to +56.6 dBm at code
0). The part that does not turn with the code, half the sum of the products at +16 and -16, is
8.7 uV, the same as the code-0 product. It is not the transient's numerical residue: code 0 alone
with the time step at 10, 5 and 2.5 ps gave 8.8, 6.0 and 6.7 uV, the part in quadrature to the trim
-7.9, -5.9 and -6.2 uV. With the DAC units starved (IBD at 1 nA) it stays at 4.8 uV (10 ps) and
4.6 uV (2.5 ps), nearly all in quadrature; with the fixed unit also removed it gave 4.8 uV, and with the whole
DAC array removed 5.6 uV, so the DAC adds only part of it. With the DAC removed, halving the tones took the
product from 5.6 to 0.37 uV, 23.5 dB for 6 dB: most of it is the tones' fifth-order product, which
falls on the IM2 bin (Drawn I core, below). These single-transient runs
used copies of the crossing's deck with those changes only, and are not kept in the repository. The two-tone bench was not run
at this crossing.

**Conversion gain under 25 dB at ff, 85 C, 1.71 V with high R and C.** The sign-off corners pair
fast devices with low R and C, and the front-end had not been run with the passives crossed. At
that crossing the function bench gave 24.52 dB on I (extracted core) and 24.58 dB on Q, against
25.16 dB with low R and C. The mixer currents follow V(NN)/R, and V(NN) fell from 0.796 to 0.728 V
there, because the fast threshold and the smaller constant-gm overdrive of high R both pull it
down. Copies of the function deck that saved the Q mixer's inner signals (schematic cores) split
the mixer's 1.34 dB of loss from low to high R and C. The transconductance fell from 2.83 to
2.20 mS (-2.2 dB), the share of its RF current that reaches the switches rather than the drain
capacitance fell from 0.72 to 0.66 (-0.8 dB), and the output impedance rose only 1.5 dB against
the resistors' 2.5 dB, because the 10 kohm bench load does not move. The LNA and balun gained
0.8 dB. Loads 15% higher gave only 0.42 dB, a switch-gate common mode 0.1 V lower 0.04 dB, and
held-drop currents 8% higher put the load drop at 0.44 V at ss, -40 C, 1.71 V with low R and C,
so the drain capacitance, about half of it in the boost units, was the part to cut.

Attempt 1: boost units 20/1 over 2.5 kohm (so the IB pin keeps its headroom), and the boost row's
drain lines no longer side by side (drain capacitance 110 fF in the extraction, from 137 fF). The
gain at the crossing was 25.50 dB. The sign-off run raised the IIP2 of Q after trim to +40.7 dBm
or more on all six points (+37.3 dBm worst before) and that of I to +33.1 dBm worst (+31.9), but
the IIP2 of I that a perfect real trim reaches fell to +37.7 dBm on tt sample 2 (+39.7 dBm worst
before), because the I core's code-0 IM2 turned 9 to 14 degrees further off the trim axis at tt.
A listed miss worse by more than 1 dB, so it was left out. Its first layout also let the rows
above the boost row move. Magic then extracted the core's devices in another order, which draws
every fixed-seed mismatch sample of the I core anew (the I DAC's line missed by 0.62 steps on
ss_cold sample 5, and every I figure changed), so that run compared nothing. The boost row now
keeps the height and the bottom edges of 10 um fingers over 10.5 um resistors, and the extracted
netlist keeps its device order, line by line.

Attempt 2, taken: boost units 30/1 over 3.0 kohm, and loads of 1.57 kohm (from 1.45). The drain
capacitance is 122 fF in the extraction, and the IB pin sits at 0.20 V at ss_cold. In the sign-off
run on these circuits the crossing gives 25.28 dB (25.94 dB with low R and C), the IIP2 of I after
trim +33.2 to +42.1 dBm (+31.9 to +43.3 before), of Q +39.3 to +49.8 dBm (+37.3 to +47.3), a
perfect real trim +41.6 dBm or more on I, which meets its own row, and +39.6 dBm or more on Q
(+37.2 before). The Q DAC's line stays at 0.68 steps. The switch margin at ff_hot with 1.71 V
fell from 0.158 to 0.124 V, since the loads drop more (README, Bias).

## Integration

**Code-dependent drift in the two-tone window.** The circuit starts from the operating point with
the LO at its mean, and the switching moves the drain and gate averages once the LO starts. Three
nodes then settled slowly: the switch-gate common mode of lo_bias (23 kohm replica resistor against
the 2 pF of the coupling branches, about 100 ns), a 48 kohm low-pass on the DAC unit gates (about
170 ns), and IB itself, kicked through the boost devices' Cgd. Through the output resistance of the
DAC units the drift became a differential ramp proportional to code, which read as 10 MHz IM2, moved
the trim picks from one variant to the next, and raised the floor to within 10 to 14 dB of the
+40 dBm IM2 level. The replica now runs at 100 uA over 5.8 kohm, the low-pass is gone (IB is only
decoupled), and the two-tone window opens at 200 ns instead of 50 ns. The floor margin is then about
40 dB at tt and the IM2 bin agrees within 0.5 dB over the two windows.

**A parameter inside the shared core broke the two-core netlist.** The shared body was defined under
both core cells, and ngspice kept one definition while the `.param` line inside it lost its values
("Mismatch: 2 formal but 0 actual params"). The shared body now carries plain numbers.

## Drawn I core

**DAC total off by 1.5% at ff_hot in the core's own bench.** The first core bench fed the core with
fixed currents (50 uA, 5 uA and 1 mA sinks), so at ff_hot, where res_high_po is low, the outputs
sat at 1.61 V and the units kept only 0.27 V across them against 0.145 V of Vdsat. The bench now
scales its sinks with a res_high_po reference, in the held-drop block's ratios, as the front-end
does, and the spread is 0.52 to 0.79% over the corners on the extracted core.

**Two-tone points timed out in CI.** With the extracted I core every two-tone transient took about
11 CPU minutes against about 5.4 on the schematic, because the extraction holds 557 transistors
against 208 in the core's schematic (each finger and each twin unit is a device of its own), and the
window had moved to 300 ns. Six points side by side on 8 cores then ran past the 30-minute limit of
a bench run. The two-tone bench may now run 75 minutes, and its decks use ngspice's KLU solver,
which gave the same waveforms to the last printed digit in a 40 ns test and took 42 CPU seconds
against 55. Open: drawing the twin units and the multi-finger devices so that they extract as fewer
devices would bring the CI time back toward its aim.

**Two-tone bench stops on its settling check with the extracted I core.** In the CI run of commit
24a0c63 four of six points stopped: at tt and ss_cold the IM2 bin of I moved 1.32 to 1.78 dB in
20 ns on sample 2, and on sample 1 no IM2 product of I stood 20 dB clear of the floor. A 900 ns
run of two of those points, with the bias nodes saved and averaged over 100 ns windows, showed the
cause. The DAC unit gate (IBD), five diode units at 5 uA against about 10 pF of unit gates and
decoupling, settled with a time constant near 110 ns, and the boost gate (IB) near 45 ns. The
extraction couples 38 fF from each transconductor drain onto IB and 160 fF from the group nodes
onto IBD, so the LO start kicked both nodes two to six times harder than in the schematic. The
unit current followed IBD, and at code +16 the baseband difference still drifted by about 8 uV
at 300 ns, which the 100 ns window read as a 1.3 dB change of a 14 uV IM2 product. The unit diode
now has 45 units at 45 uA (two added rows of the array) and the boost diode is two copies at
100 uA. Both nodes then settle in about 20 ns, the IM2 bin stays within 0.02 dB from 120 ns on
in a 600 ns run, and in the sign-off runs every settling reading lies within 0.15 dB.

**Headroom bench missed the deepest swing.** With the new draws of the fixed seeds, the oplist
bench stopped on sample 1 because the lower output reached its deepest point at the end of its
40 to 60 ns record. The two tones line up at 50 ns, so the BBP side dips there while the BBN
side dips near 36 and 64 ns, and a few mV of offset decide which is lower. The record now runs
from 30 to 70 ns.

**IIP2 after trim under +40 dBm on the new draws.** The added devices changed the order of the
netlist, so the fixed seeds draw new parts. On them the nulls lie 12 to 36 codes below zero and
the untrimmed IIP2 is +29 to +37 dBm. A sweep of the I mixer of tt sample 1 over codes -48 to +32
shows two limits. The IM2 moves 0.67 uV a code between -16 and +16 but 1.1 to 1.2 uV a code beyond
that, so the code picked from the line through codes 0 and +16 lands past the null (code -36
against a real-part null near -29). And a part of the IM2 stays about 6.6 uV in quadrature to the
trim at every code, so no code gets this part above about +39 dBm. Freezing the boost gate with
an ideal 1 nF left both unchanged. Freezing the unit gate removed about a third of the slope
(the 10 MHz ripple on IBD, times the units steered, is part of the trim) but not the quadrature
part. Seven more seeds at tt, in short runs, gave a perfect-real-trim IIP2 of +38 to +58 dBm.
The attempts on record for these rows are the 7-bit DAC of 1 uA units (Corners), the window at
300 ns (Corners) and the stiffer gate nodes above. Open. The next steps are a second trim axis for
the quadrature part, or a cut in its source, and a pick that does not extrapolate past code +16.

**Conversion gain at the picked codes under 25 dB.** With the nulls 12 to 36 codes out, the gain
in the picked-code run fell 0.6 to 0.7 dB below its code-0 value, to 24.68 dB at ff_hot sample 2
and 24.80 dB at ss_cold sample 1. The transconductor's degeneration went from 209 to 176 ohm
(res_high_po 4/1.3 to 4/0.9, as read at tt), for about 0.8 dB more gain. Its mismatch draws stay
in place, because no device was added. The picked-code gain is then 25.67 dB at worst, and IIP3
-16.7 dBm at worst. The untrimmed IIP2 falls by about 1 dB, and the worst IIP2 after trim moves
from +35.3 to +31.9 dBm (I of ff_hot sample 2, +36.9 dBm there before). The gain row is a limit of
the specification and the IIP2 rows miss either way, so the change is kept.

**A fifth-order product of the tones lies on the IM2 bin (open).** With the tones at LO+30 and
LO+40 MHz, the fifth-order product 3·f1 - 2·f2 falls at LO+10 MHz and comes down to 10 MHz, the
bin that the two-tone bench reads as IM2; no trim code moves it. In the I mixer bench at ss, -40 C,
1.71 V, low R and C with mismatch off and the whole DAC removed, the 10 MHz product was 5.6 uV with
tones of 30 mV at the source (28.5 mV at the gates) and 0.37 uV with
15 mV, 23.5 dB down for 6 dB, against 12 dB for IM2
and 30 dB for a fifth-order product. On the whole front-end at tt with mismatch off and both codes
at 0 (the two-tone bench's code-0 deck with the tones at -40 and -46 dBm), the I output gave 3.28
and 0.30 uV and the Q output 0.91 and 0.17 uV. Split as A² and A⁵ terms, that is 1.0 uV of IM2 and
2.6 uV of fifth order on I, and 0.66 and 0.53 uV on Q; the two outputs share the fifth-order
product by its phase against their LO. Against the 7.0 uV that an IIP2 of +40 dBm leaves there,
2.6 uV would alone hold the I side near +48 dBm where it lies across the trim axis (the code
cancels only its part along the axis, and only at this tone level), and it is part of the residual in
quadrature to the trim that keeps the IIP2 rows under +40 dBm on the fixed seeds (about 6.6 uV
on tt sample 1, I). These runs used copies of the two decks with those changes only and are not
kept in the repository. Nothing is mended yet: the product comes from the odd-order linearity of
the path, which the mixer block bench shows in the transconductor and the core alone, and that is
the next place to work for the IIP2 rows.

**DAC step off its line by more than half a step on some samples (open).** On the draws of the
7-bit core the Q DAC's difference departs up to 0.68 steps from its end-point line (ss_cold sample
5, 2 of 30 samples over 0.5), the I side at most 0.39. The departure sits at the step from code -1
to 0, where the 64 units of the MSB take over from the other 63: that step is 1.32 steps short on
ss_cold sample 5, so the unit mismatch sets it, not the quad's response to the offset. A unit of
3.8/2 runs its 1 uA in moderate inversion, where the current follows the threshold closely, and it
has only about 0.3 V across it between VDD and the baseband outputs. Attempts, each a `signoff sim`
run of the dac bench (the last also of the two-tone bench at tt on samples 1 and 2), with the
netlists of the attempts not committed:
- 1.2/6 (W/L 0.2): 0.30 steps on ss_cold sample 5, but the unit's Vdsat came near the 0.3 V across
  it, and the total moved up to 1.71% over the codes (ss_cold, samples 1 to 5; limit 1%).
- 2/4 (W/L 0.5): at most 0.22 steps on ss_cold samples 1 to 4, but the total moved up to 1.23% at
  tt, and 1.22% on the drawn core alone at ff_hot.
- 3.5/3.5 (W/L 1, 12 um2; Vdsat 0.14 to 0.19 V): at most 0.43 steps on 30 samples, but the I total
  moved 1.17% on ff_hot sample 6 (2 of 30 over). The total rises with the square of the code, by
  about 1.5 uA at the ends on that sample against 0.9 uA with 3.8/2.
- 5/4 (W/L 1.25, 20 um2; Vdsat 0.12 to 0.17 V, layout 208.5 by 198.3 um): at most 0.37 steps, and
  the I total at most 0.997%, met with no margin. At tt the IM2 moved by about 5 dB more a code (Q
  sample 1, -117.0 against -122.2 dBV) and the share of the code-0 product that lies in quadrature
  to the trim rose from 0.37 to 0.52, so the real-trim IIP2 of the Q mixer, whose mismatch draws
  did not change, fell from +39.3 to +35.8 dBm on sample 1 and from +41.3 to +38.1 dBm on sample 2.
  The larger unit gates and gate-drain capacitance on IBD change the part of the trim that comes
  through the IBD node, so the unit's size is part of the trim's phase.

The 3.8/2 unit stays, because the IIP2 after trim is the headline and already misses, and the row
stays open with these attempts. The layout script now takes the unit's size as a parameter (its
wiring, pitch and rails follow the unit's strips); it drew 2/4, 3.5/3.5 and 5/4 with DRC clean and
LVS matched, and draws the same core as before for 3.8/2. A trim search that reads the IM2 itself, as the architecture plans, does not need the DAC on
its line, only the product at each code that it tries.

## Benches

**Noise figure read by `meas`.** ngspice's `meas` does not work on a noise analysis, so the value is
read from the noise vector by index.

**Comparison inside `let`.** `let x = a > b` redirects output to a file in ngspice control
language. Comparisons use `gt` and `lt`.

**Two-tone read off bins.** A plain FFT whose bins did not fall on the tones showed IM3 growing 1:1
with the input. Every measurement now takes a direct DFT over a whole number of periods of each
tone.

**Mixer block bench read IM2 before the circuit settled.** Its two windows ran from 80 to 180 ns and
100 to 200 ns, while the IB pin and the LO bias still moved: 7.0 uV of IM2 at code 0 on a matched
mixer, with the two windows 7.5 dB apart. The windows now run from 180 to 280 ns and 200 to 300 ns.
At tt (mixer_tb under `signoff sim`, schematic, no mismatch) the mixer then gives 0.91 uV at code 0
(IIP2 +57.6 dBm), windows within 1.8 dB, and 2.03 uV per code, 1.3 degrees off the axis of the
code-0 product.

**Mixer block bench void on the extracted core.** At the crossings the I mixer bench printed
`no such device or model name m.xdut.xcore.xcore.xmbp...` for the boost, unit and switch probes of
its operating point and of its switch margin, and any ngspice error voids a run. The extraction
renumbers the core's devices, so those probes exist only in the schematic. The block benches now
run on the schematic cells in `make blocks` and `make crossings`; the two-tone bench keeps the
extracted core.
