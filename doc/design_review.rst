Design review
=============

The plan was reviewed twice by reading and hand calculation, before any
simulation. The first round found DR1 to DR11 and the plan was changed to
carry their fixes. The second round found SR1 to SR3 against the changed plan.
The first landed design was then reviewed by reading its cells, benches and
measurement code, by hand calculation, by single-corner runs and by two-tone
runs on transistors at the four corners, and that round found R2-1 to R2-5.
The release in which both sign-off runs read SIGNOFF PASS was reviewed by
reading, by operating points and DC sweeps at ss_hot, by a separate two-tone
deck and by a CI run pinned to two cores, and that round found R3-1 to R3-6.
The release that halved the sign-off's CPU time was reviewed by reading what
changed, by a CI run pinned to two cores, by a separate two-tone deck, by
corners outside the project's set and by mode changes, and that round found
R4-1 and R4-2, which the release that draws every block answers.
Each finding is kept below with the run or test that covers it and its state
in this release. A state names the run that showed it; "the sign-off run" is
``signoff run signoff/jarrah_quad.toml`` of this release and "the core's
run" is ``signoff run signoff/jq_core.toml``. "Open" means that the covering
bench or part does not exist yet, and such an item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 24 18 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - DR1
     - Constant-gm bias scales the load drop with 1/(mu R). At ss with low
       resistors, 125 C and 1.62 V the drop reached 1.0 V and the buffer sinks
       and Gm devices left saturation.
     - serious
     - Half of each Gm device's current is bled from vdd into the quad source
       nodes. ss_hot is run with low resistors. Crossings are run outside CI.
     - conversion bench at ss_hot (gain, function); crossing runs in the design
       notes
     - Met at the four CI corners in the sign-off run (gain 7.11 dB at ss_hot
       on the extracted core). The crossings were run by ``make crossings``
       and every row held there; the figures are in the design notes.
   * - DR2
     - At ss_hot the conducting switch sat in triode through its on half-cycle
       and lost 1 to 2 dB of gain.
     - serious
     - The bleed raises the load node. The gate high level is kept below the
       lowest load node plus V_th - 0.1 V, with a shunt capacitor at each quad
       gate dividing the swing.
     - on-switch saturation margin printed by the noise bench at every corner;
       gain row
     - Margin positive at every corner in the sign-off run (0.055 V at
       ss_hot, the smallest).
   * - DR3
     - The gain budget was optimistic and left out the input coupling and
       triode losses, so ss_hot fell below 6 dB.
     - serious
     - Each loss is a budget line. RL, R_deg and the bias resistor share one
       res_high_po segment.
     - gain and function rows at every corner
     - Gain and function rows met at every corner in the sign-off run.
   * - DR4
     - A model taking a1 from a DC sweep cannot see the RF coupling, input
       divider or output conductance and read up to 2.5 dB high.
     - serious
     - a3/a1 from a DC sweep through vgm, a1 and the input factor from .ac runs
       of jq_core at the LO high level.
     - model_gain row at every corner
     - Met in the sign-off run: the model is within 0.17 dB of the extracted
       core at every corner (0.07 dB at ss_hot). a1 from .ac (7.09 mS at tt)
       and from the DC sweep (6.86 mS) differ by 3%.
   * - DR5
     - Switch flicker noise weighted by w, as for white noise, read 10 to 30
       times high.
     - moderate
     - Switch thermal parts weighted by w, flicker parts by (w/kappa)^2.
     - estimator test with a flicker-only switch density
     - Test estimator-4 passes.
   * - DR6
     - A behavioural resistor is silent in .noise and would drop the loads and
       degeneration from the noise figure without error.
     - moderate
     - The estimator fails when an expected resistor is missing or silent, or
       when a calibration res_high_po differs from 4kTR by more than 10%.
     - estimator tests with a resistor removed and a calibration resistor off
     - Tests noisefile-fail-3, estimator-fail-1, calibration-fail-1 to -3 and
       estimator-fail-2 pass.
   * - DR7
     - Taking the final amplitude from the end of the wake run itself reported
       a slow settle as a 2 us wake.
     - serious
     - Reference from a second analysis in the same deck, started from the
       powered-up operating point. No figure unless the wake run ends within
       0.2 dB of it.
     - wake row; wake measurement test with a slow synthetic settle
     - Wake row met at every corner in the sign-off run. Tests wake-1 and
       wake-2 pass.
   * - DR8
     - Starting the start-up bench from all nodes at vss let the loop start by
       itself, so a missing start-up device passed.
     - serious
     - Start from the pd-high operating point. The start-up device's current is
       printed at the end.
     - bias_startup row; planted fault with the start-up device unconnected
     - Row met at every corner in the sign-off run. Its fault check catches the
       planted fault, and signoff sim startup --corner ss_cold on a patched
       copy gives 1.1 us.
   * - DR9
     - A coupling capacitor left at vdd under pd drove the quad gates to
       -0.8 V or below at wake-up.
     - moderate
     - Limiter outputs rest low under pd, so the capacitors hold about 0 V.
     - wake bench prints the lowest and highest quad-gate voltages
     - Gates stay between -0.17 V (ss_hot) and 1.72 V (ff_hot) in the
       sign-off run.
   * - DR10
     - The planted bias fault moved the Gm device into moderate inversion,
       where IIP3 hardly moves, so the iip3 row could not catch it.
     - moderate
     - The circuit fault that must move a model figure is chosen and shown to
       cross the iip3 or model_gain limit.
     - faults check of the sign-off run
     - The replica drawn as a whole Gm unit (tests/faults/gm_replica_full_unit.patch)
       leaves each switch pair a quarter of its rest current at tt, and the
       model's IIP3 falls to -14.8 dBm at tt, -15.7 at ss_cold and -12.1 at
       ff_hot (-7.9 at ss_hot). The transistors give -13.4 dBm at tt. Caught
       in the sign-off run.
   * - DR11
     - vlo_dc as a switch V_GS plus a fixed drop did not track the Gm device's
       own headroom need.
     - moderate
     - vlo_dc from stacked replicas at the same current densities, with the
       margin carried in res_high_po by the same bias.
     - Gm saturation margin at the crossing printed by the noise bench
     - Margin positive at every corner in the sign-off run (0.045 V at
       ss_hot, the smallest).
   * - SR1
     - At ss_cold with high resistors the switch current is small and the half
       bleed lets two -25 dBm tones starve each switch pair in turn, an IIP3
       near -13 dBm that an unclipped cubic model would not show.
     - serious
     - Read the two-tone case on transistors, and give the model a clip at
       zero switch current with two tones of -25 dBm each.
     - interferer bench at ss_cold (feed_min_ratio); iip3 row on the model
     - Handled in the circuit: the feed of each pair keeps 27% of its mean at
       the two-tone peak at ss_cold (``make interferer``). The model clips
       each pair at zero switch current, reads its currents from the load
       resistors with vbleed held, and runs two tones of -25 dBm each. The iip3
       row is met in the sign-off run (-0.79 dBm at ss_hot at worst).
   * - SR2
     - Gain and LO leakage are required from the extracted core, but every deck
       simulates the schematic, which holds no LO-to-RF coupling of the layout.
     - serious
     - The conversion and leakage decks simulate the extracted jq_core once it
       is drawn. The noise bench stays on the schematic, which carries the
       estimated wire capacitance.
     - layout key of jq_core in both configurations; the core's run holds the
       gain row on the extracted core alone
     - Built. The conversion, leakage, wake, sleep and start-up decks simulate
       the jq_core netlist extracted in the same run (gain 7.11 dB and LO
       leakage -82.9 dBm worst in the sign-off run). The noise bench takes
       jq_core's schematic with every capacitance of the extraction between
       its named nets added (R3-5).
   * - SR3
     - A resistor bleed from vdd takes all the quad current when cold at high
       supply, a case no CI corner holds.
     - serious
     - The resistor option is removed. The bleed is a pfet driven by vbleed and
       mirrored from the Gm bias current.
     - crossing run ff with high resistors at -40 C; conversion rows
     - Already handled: jq_gm bleeds through pfet units gated by vbleed, and
       the cells hold no resistor bleed. At the crossing ff, high resistors,
       -40 C and 1.98 V (``make crossings``) the load common mode stayed at
       1.55 V and the gain at 9.80 dB.
   * - R2-1
     - The load nodes passed the sum product near 864 MHz and the LO ripple,
       and the followers slewed into the IF load, so the IIP3 at the IF pins
       was 0.3 dB from the limit while the load nodes had 6 to 10 dB to
       spare.
     - serious
     - Two kit MIM capacitors of about 1.5 pF between the load nodes inside
       jq_core, a pole near 38 MHz. A transistor two-tone bench prints the
       IIP3 at the load nodes and at the IF pins.
     - ``make twotone`` (benches/twotone.sp) at the four corners; the iip3
       row on the model
     - Recorded in the design notes. In ``make twotone`` of this release the
       IIP3 at the IF pins is -0.11 dBm at worst (ss_hot), at the load nodes
       -0.38 dBm at worst (ss_cold), and the IF pins lie within 0.46 dB of
       the load nodes at every corner since the repair of the buffer's sinks
       (R3-1). The iip3 row on the model at the IF pins is met in the
       sign-off run, -0.79 dBm at ss_hot at worst.
   * - R2-2
     - The gain row had 0.6 dB to spare at ss_hot on the schematic, with the
       conducting switch at its triode edge and 20 fF guesses on the quad
       source nodes.
     - serious
     - Gm devices at 2.5/0.25 in place of 1.5/0.15, whose output resistance
       no longer takes signal current from the switch sources, one more
       segment under vlo_dc and two more bleed units. The trials are in the
       design notes.
     - gain row in the core's run and in the sign-off run; printed switch and
       Gm saturation margins
     - 7.43 dB at ss_hot on the schematic with 80 fF on each quad source
       node; 7.11 dB at ss_hot on the extracted core in both runs. Noise
       figure 9.98 dB at worst, supply 3.71 mA at tt, in the
       sign-off run.
   * - R2-3
     - The two-tone source spaced its tones 2 MHz apart, which put IM3 on top
       of IM2 and HD2.
     - moderate
     - Tones 1 MHz apart (433.92 and 434.92 MHz).
     - twotone and interferer benches
     - Fixed in benches/fixture.spice.
   * - R2-4
     - Seven units a switch gave 28 quad units, which no even array places
       exactly common-centroid.
     - moderate
     - Eight units of 3.5 um a switch, with dummies at the row ends.
     - LVS of the drawn core; leakage row on the extracted core
     - LVS matches in the core's run; LO leakage -82.9 dBm at worst of 20
       samples in the sign-off run.
   * - R2-5
     - The interferer bench typed out eighty device names.
     - minor
     - Probe names built in loops over the unit counts, stated once, and no
       figure unless every unit current was found.
     - reading; ``make interferer``
     - Rewritten. ``make interferer`` gives feed_min_ratio = 0.271 at
       ss_cold, a mean feed of 599 uA a side.
   * - R3-1
     - The IF buffer's sinks (ten units of w=2 l=1 a side) sat in triode at
       ss_hot, V_DS 0.377 V against V_DSAT 0.394 V, and made the buffer's
       cubic term -0.0706 per V squared against -0.0024 at tt. The IF pins
       lost 1.9 dB of IIP3 and 1.7 dB of gain at ss_hot.
     - serious
     - Sinks and the nbias diode of jq_bias at w=20 l=1, ten times the W/L,
       at the same current. The conversion bench prints the smaller sink
       margin V_DS - V_DSAT of the two sides as sink_margin_v.
     - conversion bench (sink_margin_v, function, supply); ``make
       crossings``; ``make twotone``
     - Met. sink_margin_v is 0.180 V at worst (ss_hot) at the four corners
       and 0.222 V at worst (ss_hot_high) at the crossings; IF-pin gain at
       ss_hot 5.74 dB (5.39 dB before); supply at tt
       3.71 mA; in ``make twotone`` the IF pins lie within 0.46 dB of
       the load nodes at every corner (1.9 dB at ss_hot before). Design
       notes, "IF buffer sinks in triode (R3-1)".
   * - R3-2
     - Pinned to two cores, CI of the release took 53 minutes and 99
       CPU-minutes, which left too little of the 120 minutes for the drawn
       blocks and the I/Q pair.
     - serious for the work that follows
     - reltol=1e-3 and longer step ceilings and shorter runs, chosen by a
       comparison with the earlier settings at the four corners in which no
       row's figure moved by more than its tolerance.
     - the comparison and the CPU table in the design notes; one CI run
       pinned to two cores
     - Met. CI pinned to two cores on a clean clone with an empty HOME took
       21.9 minutes and 42.6 CPU-minutes at commit d3f9a0c (aim 50). Design
       notes, "Simulator settings and run lengths (R3-2)" and "CPU time per
       run". With every block drawn, CI took 111 minutes and 208.7
       CPU-minutes at commit 8016e6e; after a third round of settings it
       took 50.9 minutes and 92.4 CPU-minutes at commit 9f533d4 (55.0 and
       101.2 at a52446c, the spread of this machine). Design notes,
       "Simulator settings, third round" and "CPU time per run with every
       block drawn".
   * - R3-3
     - The extraction gave 12.6 fF from d_p to out_n against 9.6 to 9.8 fF
       for the other drain-output pairs, and 3.4 fF from out_p to the LO
       lines against 1.8 fF from out_n.
     - moderate, serious for the I/Q pair
     - Drains on the outer tracks and outputs on the inner ones, the outputs
       swapped between the rows, and a vss track on each side of each row.
     - tests/core_symmetry.test on the extraction of ``make extract``
     - Met. Drain-output couplings 11.08, 11.17, 11.23 and 11.15 fF; the
       outputs' LO couplings 1.763 and 1.738 fF, in the CI run's test.
   * - R3-4
     - The model's cubic terms were compared with no transistor run; at
       ss_cold the model's IIP3 was 1.71 dB above the two-tone at the IF
       pins and 1.46 dB at the load nodes.
     - moderate
     - a3 fitted over the gate swing of the two-tone run and b3 over the
       load swing of the two-tone run.
     - the model against ``make twotone`` at the four corners in the design
       notes; iip3 and model_gain rows
     - Met by attempt 3 of three recorded in the design notes ("Agreement
       with the transistors (R3-4)"). Fitted over the two-tone swing (attempt
       2) the model read 2.1 dB below the transistors at ss_hot; with a3 over
       the small-signal span of 0.02 V and b3 over the two-tone load swing
       it lies within 0.80 dB at both places at every corner. That span was
       chosen by the agreement, so ``make twotone`` no longer checks the
       cubic terms independently.
   * - R3-5
     - The noise bench lumped the extracted capacitance of out_p and out_n
       to vss, the 144 fF that Magic counts twice over the MIMs included,
       and left out the Gm gate wiring.
     - moderate
     - Every extracted capacitance between jq_core's named nets on the
       schematic's nodes, couplings kept, with the MIM overlap taken off.
     - noise bench; tests/noise.test on small extractions in tests/cases
     - Fixed. The noise figure rose by 0.19 to 0.27 dB on the earlier
       release; nf_dsb is 9.98 dB at worst in the sign-off run.
   * - R3-6
     - Records: the noise plot's first bar held five device groups, the fit
       span at ss_hot was recorded as 0.052 V, the README's lower quad row
       read BADCDCBA, and two benches had deck runners of their own.
     - minor
     - Five bars from the noise bench's group terms, the records corrected,
       one deck runner in tcl/jqmeasure.
     - reading; tests/deck.test
     - Fixed.
   * - R4-1
     - The model's transconductor cubic is fitted over a span that was chosen
       by its agreement with ``make twotone`` at the four corners, so no
       transistor run that played no part in the choice checked the model's
       IIP3.
     - moderate
     - The model's IIP3 at the IF pins and the load nodes recorded against
       the transistors' two-tone run at the four crossings of the
       specification's ranges.
     - ``make crossing-linearity``; the table in the design notes
     - Met on the release before the blocks were drawn: the model lies within
       0.61 dB of the transistors at the four crossings, at both places, and
       below them. Not run again on the drawn blocks. Design notes, "Model
       against the two-tone runs at the crossings (R4-1)".
   * - R4-2
     - An LO applied to a macro that is already enabled lifted the quad gates
       to 2.115 V at ff_hot for about 10 ns, because the coupling capacitor
       carries the whole first swing before the gate's DC settles; the
       switches' V_GS and V_GD in that event were not measured.
     - moderate
     - A bench that starts the LO on an enabled macro and prints the quad
       gates' peak and the switches' highest V_GS and V_GD at the four
       corners, stated in the datasheet.
     - lo_start bench of ``make characteristics``; datasheet
     - Met. On the macro's flat extraction the gates peak at 1.88 to 2.15 V
       (ff_hot), 0.31 to 0.41 V above their steady high level, and the
       switches' V_GS and V_GD stay at 1.23 V and 1.13 V or less (ss_hot),
       under 1.95 V, so the driver needed no repair. Design notes, "LO
       applied to an enabled macro (R4-2)"; datasheet, "Receiver
       characteristics".

