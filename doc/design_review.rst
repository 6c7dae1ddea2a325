Design review
=============

The architecture (Architecture of the receive front-end) was reviewed before design work against
the requirements alone, by working concrete cases through it. Each finding below keeps its failing
case, its severity, the fix taken into the design and the run or test that covers it. Findings R1 to
R10 come from the first review and C1 to C3 from a second reading of the architecture and the
requirements. L1 to L8 come from a review of the first landing, in which the whole path was run at
every corner and on further mismatch samples. F1 to F5 come from the review of the revised bias and
trim plan that answered L1 to L4 (held-drop reference, long degenerated boost sources, larger tail
mirror), before it was built. M1 and M2 come from the crossings runs of the drawn core. A row
says "open" where its run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With tones 10 MHz apart in a 100 ns window every 10 MHz bin holds a product, so a floor read
       beside the IM2 bin is itself a product, and a margin against the trimmed product fails
       whenever the trim works.
     - serious
     - A floor run at the picked codes with the LO+40 MHz tone alone. The margin is taken against
       the IM2 level of an IIP2 of +40 dBm, and a product within 15 dB of the floor is printed as a
       floor-limited bound.
     - spec:iip2_floor at every corner and sample in the two-tone bench, and the floor tests of
       the measurement code (``test_floor_margin_known_answer``, ``test_floor_limited_bound``).
   * - R2
     - A settle time taken against the reference's own final value passes a reference that never
       starts or whose start-up never releases.
     - serious
     - settle_us reads the run length unless the start-up branch carries under 1% of the reference
       and the reference lies within 0.4 to 2.5 times its design value.
     - spec:iref_settle, spec:startup, the planted fault of a start-up gate on the wrong node, and
       the start-up tests of the measurement code.
   * - R3
     - Swapping one Q LO pair only inverts Q, which the model's copied gain cancels, and moving one
       quad gate costs about 6 dB, which lands on the limit by chance.
     - serious
     - The planted circuit fault ties both Q transconductor gates to one balun output, so the Q
       gain collapses.
     - The fault entry aimed at spec:function_tt, one short run at tt.
   * - R4
     - Constant-gm bias gives about 0.6 of the tt overdrive at ss_cold, which took IIP3 to between
       -19.4 and -21.6 dBm there.
     - serious
     - LNA gain cut to 16 dB, IIP3 budget of -14.5 dBm at tt, transconductors degenerated so their
       IIP3 moves by less than 2 dB over corners.
     - spec:iip3 at every corner, and the slow and cold crossing run, which belongs to the corner
       work and is open.
   * - R5
     - IR drops are 1.5 to 1.65 times larger at 85 C with low resistors, which puts the quad and the
       transconductor into triode at ff_hot and at the fast, hot, 1.71 V crossing.
     - serious
     - Load drop at most 0.4 V at tt through the boost, switch gates biased from a replica, every
       switch at 30% of its tt current or more at full code.
     - The ``oplist`` bench and its rows headroom_switch, headroom_gm and headroom_tail, which
       hold Vds minus Vdsat of the I mixer's quad, transconductor and tails at the LO crossing and
       peak at tt, ss_cold and ff_hot in every sign-off run, and the same three rows with the
       suffix _crossing at ff_hot with the supply at 1.71 V. The 30% switch current at full code
       belongs to the corner work and is open.
   * - R6
     - A sign-magnitude DAC that adds current makes IM2 depend on the magnitude of the code, with
       a kink at zero.
     - serious
     - A steering DAC with a constant total, in which a code c moves the difference by 2c units.
     - The ``dac`` bench, a DC sweep of both DACs over all 64 codes, and its rows dac_total_i,
       dac_total_q (total within 1%) and dac_linear_i, dac_linear_q (difference within half a step
       of its end-point line) at every corner; spec:model_gain once the model exists (open).
   * - R7
     - LO sources that start at 0 V or 1 V in the operating point leave the coupling capacitors
       charged wrongly, which acts as a slowly decaying switch offset.
     - serious
     - LO sources at their 0.5 V mean in the operating point with a short lead-in, a short
       coupling time constant, and a settling check on the IM2 bin over two windows 20 ns apart.
     - The two-tone bench's own settling check, which fails the bench.
   * - R8
     - Six two-tone points of four transients, a fault that reruns them and a 50-sample spread come
       to 45 to 50 CI minutes.
     - moderate
     - No fault reruns the two-tone rows, paired transients run side by side, every transient
       starts with charged coupling capacitors, and the spread bench is DC only.
     - The CPU time of each bench and the CI wall time recorded in the README.
   * - R9
     - RFIN reached the LNA gate through Lg alone, so the bench's 0 V source either turned the LNA
       off or loaded a stiff gate bias.
     - serious
     - A MIM blocking capacitor at RFIN, part of the match, and the gate biased from the mirror
       through res_high_po.
     - The LNA operating point in the function bench, and spec:s11 with the capacitor in place.
   * - R10
     - At ss_cold and 1.71 V a single tail with series degeneration puts the transconductor sources
       above their drains at the LO crossing.
     - serious
     - Split tails with the degeneration resistor between the sources, and a switch-gate common
       mode that keeps the drain 0.1 V above Vdsat at the crossing.
     - The row headroom_gm (at least 0.1 V over Vdsat at the crossing and peak) at tt, ss_cold
       and ff_hot in every sign-off run. The ss_cold corner runs at 1.71 V. The row
       headroom_gm_crossing holds the same at ff_hot with the supply at 1.71 V.
   * - C1
     - With matched switches and loads, a boost skew between the transconductor drains maps onto
       itself under a half-period LO shift with the outputs exchanged, so it gives no IM2 of its
       own. The trim then acts only as a product with mismatch, and a load mismatch alone gives the
       same IM2 at codes +c and -c.
     - serious
     - The DAC steers its units into BBP and BBN instead of the transconductor drains, so codes c
       and -c are mirror images and IM2 is odd in code. The boost into the drains stays balanced.
       Each DAC group has an idle twin node steered the other way, so the output capacitance does
       not move with code and the slope stays on the axis of the mismatch IM2.
     - The IM2 slope per code on a matched mixer, measured in the block bench before the unit was
       kept at 2 uA (mixer_tb at tt, no mismatch: 2.03 uV per code at the gates' 29 mV, and the
       products at codes +16 and -16 differ in sign with an even part under 1 uV), and on the
       whole path at tt without mismatch (see the README). The rows
       trim_reach_i and trim_reach_q hold the IIP2 that a perfect real trim reaches to +40 dBm on
       every corner and sample of the two-tone bench.
   * - C2
     - Switch gates biased from a replica of the load drop sit near 1.05 V when fast, hot and at
       1.71 V, about 0.3 V short of what the stack needs.
     - serious
     - The switch-gate common mode comes from a replica switch at the crossing current density
       standing on a res_high_po whose drop tracks the tail and transconductor, because the
       reference current tracks 1/R. It is not yet a transistor replica of the tail and
       transconductor.
     - The rows headroom_gm_crossing, headroom_switch_crossing and headroom_tail_crossing, the
       ``oplist`` bench at ff_hot with the supply at 1.71 V, in every sign-off run. Run there
       first with ``signoff sim``, the case did not hold for this bias: the switch gates sit at
       1.46 V, the load drops 0.47 V, and the transconductor keeps 0.48 V and the tails 0.085 V
       over Vdsat. The on switch at the LO peak keeps only 0.04 V, the thinnest point of the
       stack there.
   * - C3
     - With the wire estimates inside the shared core netlist, drawing the I core would strip them
       from the Q core as well.
     - moderate
     - The estimates sit in the mixer parents around each core, not in the shared netlist.
     - The netlists themselves; the drawn I core drops only its own parent's estimates.
   * - L1
     - One code moved the I mixer's IM2 by -90 to -104 dBV at ff_hot, 20 dB or more above tt and
       ss_cold, so a null half a code from an integer left about +34 dBm there.
     - serious
     - The mixer stack runs on the held-drop current, so the switches keep their operating point
       over the corners, and the DAC has 7 bits of 1 uA units. The slope read through codes 0 and
       +16 lies between -119.1 and -127.1 dBV per code at every corner on both fixed-seed samples
       (the sign-off run in the README's results).
     - Own rows iip2_i_worstcode and iip2_q_worstcode (the real-trim residual with half a code
       step, at least +40 dBm) at every corner and sample, and ``make spread`` (eight samples a
       corner, outside CI).
   * - L2
     - The beta multiplier moved every current 2.4:1 over the corners, so every I·R drop went as
       1/(mu R): gain 0.6 dB short at ss_cold, load drop 0.53 V and the on switch near triode at
       ff_hot.
     - serious
     - A held-drop branch copies V(NN), the Vgs of the reference diode at the constant-gm current
       (0.77 to 0.80 V over the corners), across a res_high_po, and feeds the transconductor tails,
       the LO bias replicas, the boost sources and the DAC units. The LNA and the balun keep the
       constant-gm current, because their gain is a gm·R product.
     - spec:function and spec:cg at every corner, the headroom rows, and the oplist bench, which
       prints the reference current and the load drop of each mixer at every corner.
   * - L3
     - The switch current per side was the tail less the boost, about 0.27 mA, so the 5/0.5 tail
       diode and the short boost sources moved it by 2.6 to 3.8 times their own error, and the
       outputs sat 38 to 77 mV low on both samples.
     - serious
     - Tail mirror 35/1 at 100 uA into 350/1 tails, boost diode 40/1 over 3.5 kohm (0.175 V) with
       each source made of 14 copies of diode and resistor. The headroom rows run on two mismatch
       samples with the two tones on.
     - Rows headroom_gm, headroom_switch and headroom_tail with samples = 2 at every corner, the
       same rows at ff_hot and 1.71 V, and the two-tone bench at fast, 85 C and 1.71 V in the
       crossings run.
   * - L4
     - At ss_cold 31 codes reached only 18 to 27 uV of IM2, so parts with a code-0 IIP2 under about
       +27 dBm could not be nulled.
     - serious
     - 7-bit DAC (codes -64 to +63). The nulls of the fixed-seed samples lie between -40 and -13
       codes at every corner (the sign-off run in the README's results), 23.7 codes or more from the
       ends.
     - Own rows null_margin_i and null_margin_q (at least 8 codes from either end) at every corner
       and sample, and ``make spread``.
   * - L5
     - On a further sample at ff_hot the Q IM2 at code 0 moved 1.12 dB in 20 ns, so a slow node was
       still moving at 200 ns.
     - moderate
     - The boost gate and the DAC unit gate were the slow nodes (about 45 and 110 ns, their diode
       resistance against about 10 pF of gates and decoupling, kicked harder through the
       extraction's coupling). The unit diode is now 45 units at 45 uA and the boost diode two
       copies at 100 uA, so both settle in about 20 ns. The two-tone window opens at 300 ns, and
       the check itself is unchanged.
     - The two-tone bench's settling check on every point (every reading within 0.15 dB in the
       sign-off run), and ``make spread``.
   * - L6
     - The trim puts a DC offset on the baseband, about 0.17 V differential at full code with the
       first DAC.
     - moderate
     - None needed for the rows. The offset is printed.
     - bb_offset_i_mv and bb_offset_q_mv at the picked codes in the two-tone bench,
       dac_i_offset_full_mv and dac_q_offset_full_mv in the dac bench.
   * - L7
     - A slope taken at tt alone would put an ff_hot null 14 to 19 codes away.
     - serious
     - The model, when built, takes its slope from the code +16 run of the same corner and sample.
     - Open: the model and the search are not built yet (pending rows model, search,
       spec:model_gain).
   * - L8
     - ``make sim`` and ``make test`` needed numpy and pytest that only CI installed.
     - minor
     - The Makefile builds its own environment in build/venv and puts it first on the path.
     - ``.ci/run`` on a clean clone with an empty HOME, which only installs system packages and
       calls ``make test``.
   * - F1
     - In a stand-in mixer with the kit's mismatch, 2 of 7 seeds put the null beyond +31 codes, and
       one of them reached only +32.1 dBm at the end of the range.
     - serious
     - 7 bits of 1 uA units, range -64 to +63.
     - null_margin_i and null_margin_q, and ``make spread``.
   * - F2
     - The plan gave the transconductor drain near 0.58 V, which with the 0.33 V tail node would
       leave the input device 0.19 V over Vdsat at tt and 0.14 V at ff_hot and 1.71 V, not the 0.45
       V printed.
     - moderate
     - The plan's figure of the drain voltage was wrong, not the bench. The switch threshold at the
       crossing is lower than the stand-in assumed, and the drain sits near 0.9 V. The printed
       margins are Vds less Vdsat of the devices themselves.
     - headroom_gm at every corner and at ff_hot with 1.71 V, on two samples with the tones on.
   * - F3
     - The 10 MHz floor depends on settling time, and added two-tone runs would push CI past its
       aim.
     - moderate
     - No new two-tone transient was added. The window opens at 300 ns, and the CPU time of each
       bench is recorded in the README.
     - iip2_floor at every corner and sample, and the CI wall time in the README.
   * - F4
     - The wide-swing diode of the held-drop branch is a loop. With 1 pF between its drain and gate
       it kept 48 degrees at ff_hot with nine outputs, and 13 degrees without the capacitor.
     - minor
     - 2 pF, and a loop-gain bench opened at the diode's gate.
     - Own row held_loop_margin (at least 45 degrees) at every corner.
   * - F5
     - At ss_cold and 1.71 V the boost gate sits at 0.19 V, where the 40/1 sink gives 48.1 uA
       against 49.8 uA, so the switch current rises by about 8%.
     - minor
     - Kept, because the stack keeps its margins there. Written down in the design failures.
     - The headroom rows at ss_cold (1.71 V).
   * - M1
     - With the tones at LO+30 and LO+40 MHz, the fifth-order product 3·f1 - 2·f2 lies at LO+10 MHz
       and comes down onto the 10 MHz IM2 bin. On the front-end at tt without mismatch it is about
       2.6 uV on I against 1.0 uV of IM2, and 7.0 uV is the level of an IIP2 of +40 dBm, so it
       would alone hold the I side near +48 dBm where it lies across the trim axis, and its part
       across the axis adds to the residual that no code removes.
     - serious
     - None yet. The tone plan is the specification's and stays; the product comes from the
       odd-order linearity of the path; the mixer block bench shows it from the transconductor and
       the core alone.
     - Open: found in the crossings work by halving the tones on copies of the mixer and two-tone
       decks (design failures notes, Drawn I core); no bench separates the two products yet.
   * - M2
     - At ff, 85 C, 1.71 V with high R and C the mixer currents fall with 1/R and V(NN), and the
       gain was 24.5 dB.
     - moderate
     - Narrower boost units, 1.57 kohm loads.
     - crossings:function_crossing in ``make test``.
