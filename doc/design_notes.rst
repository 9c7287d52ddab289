Design notes
============

Each design failure met while building jarrah-quad is kept here with its cause
and its fix, in the order in which it was met. Figures name the run that gave
them. A run named ``signoff sim BENCH --corner C`` is a single-corner run of
the schematic, and the sign-off run is ``signoff run
signoff/jarrah_quad.toml``. Early block runs used block benches that are not
kept in the project, and their figures are only the reason for a change.

Bias
----

Strong-inversion constant-gm loop
   The first beta multiplier ran its pair in strong inversion. Its current
   followed 1/(mu R^2) and spread so far from ss_cold to ss_hot that the load
   drop could not meet both the buffer's common-mode need at ss_hot and the
   gain at ss_cold. The pair is now wide (25/0.5, ratio 8) and runs near weak
   inversion, where the current follows T/R and spreads less.

Start-up injector left the loop stuck
   The first start-up circuit injected current into the reference node and,
   at one corner, held the loop in a second state with the injector still
   on. The injector now pulls pb towards vss, which turns the mirror on, and
   a detector on nd turns the injector off once the loop carries current. The
   start-up bench prints the injector's current at the end of the run
   (``startup_device_ua``, about 1e-7 uA at tt in ``signoff sim startup
   --corner tt``).

Enable inverter leakage
   The pd inverter's pfet at minimum length leaked about 0.2 uA at ff_hot
   under pd. It is now 0.42/1.

Start-up injector left on at ff and -40 C
   At the crossing ff, high resistors, -40 C and 1.98 V the start-up
   injector still carried 0.14 uA at the end of the start-up run
   (``startup_device_ua``), which added 1.7% to the bias current. The cold
   pfet pull-up at l=4 outran the detector at that corner's low bias current.
   The pull-up is now 0.42/8. ``signoff sim crossings/jarrah_quad.toml startup
   --corner ff_cold_high`` then gives 9.4e-10 uA in the injector, a bias of
   12.0 uA against 12.2 uA before, and a start-up time of 0.027 us.

Limiter
-------

Off-state pfet leakage
   At ff and 125 C an off pfet_01v8 leaks about 200 nA/um at l=0.15 and
   12 nA/um at l=0.18. With every limiter pfet at l=0.15 the power-down
   current budget of the limiter was exceeded, so every pfet of the limiter
   (now jq_lo_input and jq_lo_driver) is drawn at l=0.18.

Duty-cycle error
   The self-biased first stage trips a little off the centre of the LO sine,
   which left a 3% duty error at tt in each chain. Cross-coupled tri-state
   keepers between the third stages (in jq_lo_driver) make the two chains
   switch together and bring the error to about 1%. They are off under pd.

Negative quad-gate voltage at pd entry
   When pd rose, vlo_dc fell faster than the quad-gate node settled, and the
   coupling capacitor pulled the gate below vss. A clamp nfet now holds each
   quad gate at vss under pd. The wake bench prints the lowest and highest
   quad-gate voltages over the run, power-down included.

Loop-gain measurement floor
   The first phase-margin bench broke the first stage's feedback with a single
   voltage injection, which read a false floor in the loop gain because the
   feedback resistor loads the stage. The limiter_loop bench now combines a
   voltage and a current injection at the same point (Middlebrook), and reads
   79.0 deg at tt in ``signoff sim limiter_loop --corner tt``.

Benches
-------

Switch-pair sweep fed the wrong way
   The noise bench's first DC sweep of the quad fed the pair from a current
   source of the wrong direction, so the pair saw a negative current and
   the sweep gave no V_x. The sweep now runs on the whole macro at its own
   operating point with the quad gates driven differentially about the
   crossing level through 10 ohm, and sums the drain currents of the pair's
   unit devices. It uses no current source in place of the transconductor.

Load resistor count
   The estimator is told how many load resistors the .noise output must hold.
   The first bench gave two, one a side, while jq_load draws each load from
   four gain segments, so the estimator stopped on eight. The noise bench now
   counts the res_high_po devices of jq_load in the schematic it simulates.

Notes inside printed values
   The noise bench reads the operating-point quantities that ngspice prints.
   In the first sign-off run, at ss_cold, a note that ngspice wrote to stderr
   during the .noise operating point landed inside a buffered line of printed
   values, the bench found no value for one Gm device and stopped, and the
   noise rows at ss_cold were not measured. The bench now keeps ngspice's
   stdout and stderr in separate files, scans both for errors and reads values
   from stdout alone. ``signoff sim noise --corner ss_cold`` then gives
   nf_dsb_db = 8.105.

Second review, case SR1
-----------------------

The case says that at ss_cold two tones of -25 dBm each take all the switch
current, because the bleed keeps supplying its half. The interferer bench
runs the whole macro with two -25 dBm tones (2 MHz apart in this first
version, 1 MHz since review R2-3) whose envelope peaks
at 0.5 us, and prints the lowest feed of each switch pair (the Gm device
current less its bleed current, summed over the unit devices) against its
mean near the peak.

A first version took the summed switch drain currents. Without any RF those
already fall to about 12% of their mean at every LO crossing, where the quad
source node is charged, so with the tones the minimum read near zero and the
figure said nothing about starvation. The feed is free of that effect.

The bench has no row, so the sign-off run does not run it. ``make
interferer`` runs it at ss_cold. On the first landed design ``signoff sim
interferer --corner ss_cold`` gave feed_min_ratio = 0.25 with a mean feed of
510 uA a side. The switch current at ss_cold is about twice the
0.25 mA that the case assumed, because the bias runs near weak inversion and
its current falls less when cold, so the feed keeps a quarter of its mean at
the two-tone peak. The circuit therefore keeps the half bleed. The iip3 row
still needs the model, whose rules from the case (clipping at zero switch
current, currents from the load resistors with vbleed held, two tones of
-25 dBm each) stand with the row in ``signoff/pending``.

Review of the first landed design
---------------------------------

The trials below ran on scratch copies of the project whose generated cells
were rewritten by ``tclsh cells/make_cells.tcl cells NAME VALUE ...`` with the
parameters named, each as ``signoff sim signoff/jarrah_quad.toml BENCH
--corner CORNER`` on the schematic of that day. The figures of the design as
it now stands come from the sign-off run and are in the README.

IF pins less linear than the load nodes (R2-1)
   The load nodes carried the sum product near 864 MHz and the LO's second
   harmonic almost unfiltered, and the source followers slewed into the IF
   load at those frequencies. Two 27 um MIM capacitors (about 1.5 pF each)
   now sit between out_p and out_n inside jq_core, one turned round so that
   each load node sees one bottom plate. With 700 ohm loads the differential
   pole is near 38 MHz, 0.05 dB of loss at 4 MHz and 27 dB of rejection at
   the sum product. A common-mode capacitor was not added, because the IF
   load sits between the pins. With the filter in place, and before the gain
   repair below, ``signoff sim signoff/jarrah_quad.toml twotone --corner tt``
   and ``--corner ss_cold`` on the schematic read the IF pins at 1.32 against
   1.71 dBm at the load nodes (tt) and -1.28 against -0.89 dBm (ss_cold), so
   the buffer sinks keep their 0.25 mA. The
   figures of ``make twotone`` on the extracted core are given below.

Gain margin at ss_hot (R2-2)
   The gain at the load nodes was 6.60 dB at ss_hot, and the drawn core would
   add wiring to the quad source nodes. The trials at ss_hot, as
   ``conversion``:

   ======================================================== ========= =========
   Trial                                                    gain (dB) tt supply
   ======================================================== ========= =========
   start: 8 units a switch and the load filter              6.51
   smaller LO swing at the quad gates (shunt MIM 9 um)      6.42
   lower vlo_dc (rx_segs 15)                                6.44
   more bleed (bleed_units 22)                              6.58
   more current (gm_units 23, bleed_units 23)               7.49      about 3.9
   Gm devices at l=0.18 (w=1.8, same density)               6.81
   Gm devices at l=0.25 (w=2.5)                             7.39
   Gm devices at l=0.35 (w=3.5)                             7.29
   l=0.25 with 2.3 pF input capacitors (cc_side 34)         7.50
   l=0.25, rx_segs 18, bleed_units 20, d nodes at 80 fF     7.43      3.69 mA
   ======================================================== ========= =========

   Neither the gate swing nor vlo_dc was the limit. An operating-point run at
   ss_hot showed the cause: at l=0.15 each Gm unit had g_ds near 8% of its
   g_m, so the transconductor's output resistance (about 2 kohm with its
   degeneration) took a share of the signal current from the switch sources
   (about 150 ohm). The Gm devices are now 2.5/0.25, at the same W/L, with
   the replica in jq_bias changed to match. At l=0.25 the Gm saturation margin
   at the crossing fell to 3.5 mV at ss_hot (``noise``), so vlo_dc has one
   more segment (rx_segs 18) and the bleed two more units, which lifts the
   load node for the switches. The last trial carries 80 fF on each quad
   source node, the floorplan's estimate in place of 20 fF, and the
   extraction later gave 87 fF. The longer Gm device also lowered the noise
   figure at ss_hot from 9.91 to 9.59 dB. More current was left out, because
   it put the supply at tt near the 4 mA stretch limit. The larger input
   capacitors gave 0.1 dB for 5% more area and were left out too.

Even switch count (R2-4)
   Seven units a switch gave 28 quad units, which no even array places
   exactly common-centroid. Each switch is now 8 units of 3.5 um, the same
   28 um in all, placed ABCDABCD DCBADCBA over CDABCDAB BADCBADC with
   dummies at the row ends, as layout/jq_core.tcl draws them (an earlier
   version of this note and of the README gave BADCDCBA in error).

Tone spacing and the interferer bench (R2-3, R2-5)
   The fixture's two-tone source now spaces its tones 1 MHz apart (433.92 and
   434.92 MHz), so that IM3 falls at 3 and 6 MHz and IM2 at 1 MHz. The
   interferer bench builds its probe names in loops over the unit counts,
   which it states once (gm_units and bleed_units of cells/make_cells.tcl),
   and prints nothing unless it found every unit current. With 1 MHz spacing,
   before the gain repair, ``signoff sim interferer --corner ss_cold`` gave
   feed_min_ratio = 0.245 and feed_mean_ua = 511. With the repair, ``make
   interferer`` gives 0.271 and 599 uA: the l=0.25 Gm device carries more
   current at ss_cold, and the feed keeps a larger share of its mean at the
   two-tone peak. The bench probes the schematic's unit devices, so the
   target runs it with ``--schematic``.

Drawn core
----------

Wire estimates refused by LVS
   The first LVS of the drawn core failed because jq_core still held the four
   wire-estimate capacitors, which are ideal elements. They were removed from
   the cell. The decks now simulate the extracted core, and the noise bench,
   which needs the schematic's instance names, adds the extracted wiring of
   d_p, d_n, out_p and out_n to the schematic as lumped capacitance to vss
   (``wire_d_p_ff`` and ``wire_out_p_ff`` in its output).

Gain lost to extraction
   The extracted core reads 0.38 dB below the schematic at ss_hot (7.11
   against 7.49 dB, ``signoff sim signoff/jq_core.toml conversion --corner
   ss_hot`` and ``signoff sim signoff/jarrah_quad.toml conversion --corner
   ss_hot --schematic``). The quad source nodes account for about 0.05 dB of
   it. Most of the rest is at the Gm gates: 31 fF of wiring to vss and 9.7 fF
   between g_p and g_n, whose gate lines run side by side across both Gm
   rows, load the input capacitors' divider. Magic also counts the metal3 to
   metal4 overlap over each MIM again, about 4% of each capacitor, which
   makes the input and filter capacitors slightly larger in simulation.

LO phase fault on the drawn core
   The planted fault that swapped the LO phases in the quad's schematic no
   longer reached the simulation once the decks took the extracted core. The
   fault now crosses the outputs of the switch pair on d_p in the cell
   generator, the generated quad and the layout script together, so that
   LVS still matches and the crossed pair reaches the conversion bench.

Two-tone runs on the extracted core
-----------------------------------

``make twotone`` runs two tones of -25 dBm available each, at 433.92 and
434.92 MHz, on the extracted core at the four corners, and reads the tones
from a 1 us window that starts at 0.5 us. IIP3 is in dBm of available power
from the 200 ohm source. The figures are those of the release after the
repair of the IF buffer's sinks (R3-1 below), from ``signoff sim
signoff/jarrah_quad.toml twotone --corner C -j 1`` at each corner; the
release before it is in brackets.

======== ================ ============== ============== ============
Corner   IIP3, load nodes IIP3, IF pins  IM3, IF pins   IM2, IF pins
======== ================ ============== ============== ============
tt       2.07 (2.08)      1.78 (1.62)    -53.6 dBc      -100.4 dBc
ss_cold  -0.38 (-0.42)    -0.79 (-1.00)  -48.4 dBc      -123.1 dBc
ss_hot   0.35 (0.32)      -0.11 (-1.55)  -49.8 dBc      -102.8 dBc
ff_hot   3.39 (3.37)      3.17 (3.03)    -56.3 dBc      -100.5 dBc
======== ================ ============== ============== ============

Both places are at -1 dBm or better at every corner, and the IF pins now lie
within 0.46 dB of the load nodes at every corner, against 1.9 dB at ss_hot
before the repair. The IM2 figures come from a symmetric netlist with no
mismatch and are numerical floors, not a prediction.

The release before the repair recorded here three trials on the schematic at
ss_hot that did not find the cause of the 1.9 dB (sinks of twice the width
with their bias diode, -2.02 dBm at the IF pins; the followers' bodies tied
to their sources, -2.02 dBm; 0.5 pF from each load node to vss, -1.80 dBm),
and concluded that the sinks' saturation was not the cause. That conclusion
was wrong: twice the W/L lowers V_DSAT only from 0.394 to 0.289 V, and the
output still swung down to it. R3-1 below gives the cause and the fix.

Crossings
---------

Each block's shortest bench was run on the extracted core at the four
crossings of the specification's ranges, on the release after the repairs of
R3-1 and R3-3, as ``make crossings`` runs them (``signoff sim
crossings/jarrah_quad.toml BENCH --corner C -j 1``, each in its own folder).
No block stopped working, and every row held. The one miss is the stretch
row supply_stretch (4.82 mA at ff_hot_low_vdd), which the specification
bounds at tt alone.

=============== ========= ========= ====== ======== ========= ======== ============
Crossing        IF gain   gain      supply start-up phase     pd       wake-up
                (dB)      (dB)      (mA)   (us)     margin    current  (us)
=============== ========= ========= ====== ======== ========= ======== ============
ss_hot_high     7.07      8.48      3.85   0.051    72.3 deg  0.025 uA 0.56
ff_hot_low_vdd  6.09      7.69      4.82   0.036    86.5 deg  0.110 uA 0.44
ff_cold_high    8.40      9.80      3.18   0.027    87.3 deg  0.0003   0.56
ss_cold_low     7.29      8.44      3.96   0.031    71.3 deg  0.0003   0.44
=============== ========= ========= ====== ======== ========= ======== ============

The crossings are ss with high resistors and capacitors at 125 C and 1.62 V
(ss_hot_high), ff with low resistors and capacitors at 125 C and 1.62 V
(ff_hot_low_vdd), ff with high resistors and capacitors at -40 C and 1.98 V
(ff_cold_high) and ss with low resistors and capacitors at -40 C and 1.98 V
(ss_cold_low). The load common mode stayed between 1.01 V (ss_hot_high) and
1.55 V (ff_cold_high), the IF buffer's sink margin between 0.22 V
(ss_hot_high) and 0.84 V (ff_cold_high), and the quad gates between -0.17 V
(ss_cold_low) and 1.66 V (ss_hot_high) through power-down and wake-up. The
start-up injector carried at most 1.8e-5 uA at the end of any start-up run.
Before the repair of the IF buffer the IF gain read 6.88 dB at ss_hot_high
and 6.03 dB at ff_hot_low_vdd.

With every block drawn, ``make crossings`` was run again on the tree of
commit 9f533d4, in a clean clone, with every run as the target gives it.
Every run exited 0, and every row held except the stretch row
supply_stretch at ff_hot_low_vdd (4.97 mA) and ss_cold_low (4.15 mA),
which the specification bounds at tt alone. The wake runs use the 100 ps
step of this release.

=============== ========= ========= ====== ======== ========= ======== ============
Crossing        IF gain   gain      supply start-up phase     pd       wake-up
                (dB)      (dB)      (mA)   (us)     margin    current  (us)
=============== ========= ========= ====== ======== ========= ======== ============
ss_hot_high     7.08      8.48      3.97   0.062    72.3 deg  0.047 uA 0.50
ff_hot_low_vdd  6.46      7.68      4.97   0.044    86.4 deg  0.758 uA 0.44
ff_cold_high    8.70      9.81      3.44   0.031    86.4 deg  0.0005   0.56
ss_cold_low     7.33      8.46      4.15   0.036    70.6 deg  0.0004   0.44
=============== ========= ========= ====== ======== ========= ======== ============

The load common mode stayed between 1.01 V (ss_hot_high) and 1.55 V
(ff_cold_high), and the quad gates between -0.24 V (ss_cold_low) and
1.70 V (ss_cold_low) through power-down and wake-up.

Model
-----

The figures below come from ``signoff sim signoff/jarrah_quad.toml linearity``
and ``model`` at each corner on the extracted core, the runs that the
sign-off run repeats. Where a paragraph gives no other run, the figures of
this release are those of the sign-off run in the CI run of commit d3f9a0c,
which gave the same linearity and model figures as ``signoff sim ... -j 1``
at each corner on commit da25e19.

Transconductor fit through the clip
   The first fit took a3/a1 from a vgm sweep of 0.3 V each side of the
   operating point. At tt it read -1.63 per V squared, and the model's IIP3
   was -2.3 dBm against 2.1 dBm for the transistors at the load nodes. The
   sweep shows why: each side's switch current falls to zero 0.12 V below
   the operating point, where the bleed takes all of the Gm device's
   current, so the odd-power fit was bent by the clip and by triode at the
   top of the sweep. The fit then covered only the span over which both
   sides keep half their rest current (0.1085 V of differential gate
   voltage at tt and 0.159 V at ss_hot in ``signoff sim linearity`` on the
   release before the review; an earlier version of this note gave 0.052 V
   at ss_hot in error), with 1 mV steps, and a3/a1 read -0.51 per V squared
   at tt. Since R3-4 below the fit covers 0.02 V, and never more than the
   span over which both sides keep a tenth of their rest current. The clip
   stays in the model as the switch pair's zero-current limit.

Agreement with the transistors (R3-4)
   The model bench puts the model within 0.152 dB (tt), 0.141 (ss_cold),
   0.066 (ss_hot) and 0.172 dB (ff_hot) of the extracted core at the load
   nodes. The review asked for the model's IIP3 within 1 dB of ``make
   twotone`` at the IF pins and at the load nodes at every corner. Three
   fits were run, each as ``signoff sim signoff/jarrah_quad.toml linearity
   --corner C -j 1``; the two-tone figures are those of ``make twotone`` at
   the same release (the table under "Two-tone runs on the extracted core",
   and for attempt 1 the release before the review). Each cell gives the
   model less the transistors, in dB:

   ========= ============== ============== ============== ==============
   Corner    Attempt 1      Attempt 2      Attempt 3      Attempt 3,
             pins / load    pins / load    pins / load    model (dBm)
   ========= ============== ============== ============== ==============
   tt        +0.98 / +0.72  -0.47 / -0.67  -0.31 / -0.51  1.47 / 1.56
   ss_cold   +1.71 / +1.46  +0.39 / +0.11  +0.52 / +0.25  -0.27 / -0.13
   ss_hot    -0.96 / -1.31  -1.88 / -2.08  -0.68 / -0.80  -0.79 / -0.45
   ff_hot    +0.97 / +0.79  -0.27 / -0.43  -0.10 / -0.26  3.07 / 3.13
   ========= ============== ============== ============== ==============

   Attempt 1 is the release before the review: a3 fitted over the span
   where both sides keep half their rest current, and the old IF buffer.
   Attempt 2, with the repaired buffer (its figures from the CI run of
   commit 69dd2ea), fitted a3 over the peak gate swing
   of the two tones in phase (0.13 V at every corner) and b3 over the load
   swing of the model's own two-tone run, as the review asked; ss_hot
   missed by 2.1 dB, the model pessimistic. Two checks of that miss were
   run. The cubic whose two-tone products equal those of the swept curve
   itself, taken by putting two tones of the same swing through the sweep
   of the CI run, gives a3/a1 within 2% of the attempt-2 fit at every
   corner, so the least-squares span is not the cause. A sweep that drives
   the two gates apart about vgm, so that the load common mode stays
   where the signal leaves it, gave a3/a1 = -1.447 per V squared at ss_hot
   against -1.399 for the common vgm sweep, and moved no other corner by
   more than 0.3%; it was not kept. The held-gate sweep at ss_hot bends
   more over 0.13 V than the transistors' two-tone shows (a3/a1 -1.40
   over the swing, -1.03 over 0.02 V), while at the other corners the two
   spans differ by 4 to 6%. Attempt 3 fits a3 over 0.02 V, the fit's floor
   and the small-signal span of the model bench, and keeps b3 over the
   two-tone load swing. It meets the 1 dB at every corner, 0.80 dB at
   worst (ss_hot, load nodes). This span was chosen by its agreement with
   ``make twotone``, so that run is no longer an independent check of the
   cubic terms. Why the held-gate sweep at ss_hot bends more than the
   switching transistors was not found; the Gm devices' drain margin at
   the LO crossing is smallest there (0.045 V in the noise bench).

IF pins at ss_hot
   The buffer fit explained the 1.9 dB gap between the load nodes and the
   IF pins at ss_hot in the release before the review: its DC sweep gave a
   cubic term of -0.0706 per V squared at ss_hot against -0.0024 at tt, made
   by the sinks in triode (R3-1 above). With the repaired sinks the sweep
   gives -0.0127 per V squared at ss_hot over the two-tone load swing of
   0.32 V and -0.0015 at tt, and the model loses 0.34 dB between the two
   places at ss_hot, the transistors 0.46 dB.

Planted bias slip
   The plan's example, vgm and nbias swapped at the top level, and the
   replica four times too wide of DR10 were not used. With the bleed, any
   loss of Gm current comes out of the switch current, so the slip chosen is
   the one that a copied unit makes: the Gm replica drawn as a whole unit
   (w=2.5) on the current of half a unit. Run on a copy with the patch, the
   switch current at rest fell from 0.71 to 0.18 mA at tt, and the model's
   IIP3 at the IF pins read -14.8 dBm (tt), -15.7 (ss_cold), -7.9 (ss_hot)
   and -12.1 dBm (ff_hot). ``signoff sim signoff/jarrah_quad.toml twotone
   --corner tt`` on the same copy gave -13.4 dBm at the IF pins, so the model
   follows the slip to within 1.4 dB. The fault is
   ``tests/faults/gm_replica_full_unit.patch``, judged on the iip3 row. In
   the faults check of the CI run of commit da25e19, with the repaired
   buffer and the fit of R3-4, the model read -14.4 dBm (tt), -15.4
   (ss_cold), -7.99 (ss_hot) and -11.7 dBm (ff_hot). The row fails on its
   worst corner, so the fault is caught, although at ss_hot alone the
   figure stays 0.01 dB above the limit.

LO input impedance
   The LO port's small-signal admittance at 429.92 MHz, from an .ac run of
   the macro about its operating point, has a negative susceptance at tt,
   ss_hot and ff_hot, which a parallel capacitance cannot describe. The
   linearity bench therefore prints the LO input impedance as its real and
   imaginary parts. Why the limiter's first stage looks inductive there was
   not studied.

Review of the signed-off release
--------------------------------

The items below answer the review of the release in which both sign-off runs
read SIGNOFF PASS. The figures of the design as it now stands come from the
sign-off runs of this release and are in the README.

IF buffer sinks in triode (R3-1)
   The review found each sink unit of jq_ifbuf (ten of w=2 l=1 a side) at
   V_DS 0.377 V against V_DSAT 0.394 V at ss_hot, where the IF pins sit
   lowest, so the sinks' current followed the output and made the buffer's
   cubic term of -0.0706 per V squared. The earlier trial of twice the width
   lowered V_DSAT only to 0.289 V, which the output still reached, and its
   conclusion that the sinks were not the cause is withdrawn above. The sinks
   and the nbias diode of jq_bias are now w=20 l=1, ten times the W/L, at
   the same current a unit (0.25 mA a side at tt). The conversion bench
   prints the smaller of the two sides' V_DS - V_DSAT as ``sink_margin_v``.
   ``signoff sim signoff/jarrah_quad.toml conversion --corner C -j 1`` and
   the same on ``crossings/jarrah_quad.toml`` gave:

   =============== ============= ========== ============ ========
   Corner          sink_margin_v if_gain_db gain_db      idd_ma
   =============== ============= ========== ============ ========
   tt              0.543         7.279      8.580        3.713
   ss_cold         0.367         7.691      9.047        2.693
   ss_hot          0.180         5.743      7.107        4.918
   ff_hot          0.679         6.608      8.104        5.605
   ss_hot_high     0.222         7.075      8.476        3.854
   ff_hot_low_vdd  0.373         6.092      7.689        4.819
   ff_cold_high    0.844         8.397      9.799        3.182
   ss_cold_low     0.652         7.288      8.442        3.959
   =============== ============= ========== ============ ========

   The margin is 0.18 V or more everywhere, against the aim of 0.1 V. The
   IF-pin gain at ss_hot rose from 5.39 to 5.74 dB (aim: 0.3 dB higher), the
   supply at tt is 3.71 mA (aim: below 4 mA), and in ``make twotone`` the IF
   pins lie within 0.46 dB of the load nodes at every corner (aim: 1 dB).
   The DC sweep of the buffer in the linearity bench now gives a cubic term
   of -0.0127 per V squared at ss_hot over the two-tone load swing of
   0.32 V, against -0.0706 before (see "IF pins at ss_hot" under Model).

Quad wiring symmetry (R3-3)
   layout/jq_core.tcl put d_p on the inner track beside out_n in both quad
   rows and out_p beside both LO lines, so the extraction gave 12.6 fF from
   d_p to out_n against 9.6 to 9.8 fF for the other drain-output pairs, and
   3.4 fF from out_p to the LO lines against 1.8 fF from out_n. The tracks
   now run d_p, out_p, out_n, d_n from the top of the upper row and d_n,
   out_p, out_n, d_p in the lower row, with the outputs inside and the
   drains outside, so that each drain lies beside each output once. A vss
   track on each side of each row, tied to the quad's substrate columns,
   gives both drains the same neighbours and keeps the LO lines off them.
   The order of the units is unchanged. In ``make extract`` the four
   drain-output couplings read 11.08, 11.17, 11.23 and 11.15 fF (before
   9.57, 12.60, 9.75 and 9.78 fF) and the outputs' LO couplings 1.763 and
   1.738 fF (before 3.435 and 1.797 fF). tests/core_symmetry.test reads that
   extraction and holds the drain-output couplings within 0.5 fF of each
   other and the LO couplings within 0.3 fF. The core's gain at ss_hot
   stayed at 7.11 dB and its area at 9625 um2.

Simulator settings and run lengths (R3-2)
   The earlier sign-off ran every deck with reltol=1e-4 and step ceilings of
   10 to 50 ps, and took 99 CPU-minutes of CI pinned to two cores. The
   settings now in use were chosen by running every bench with a row at the
   four corners twice, once as before and once with the new settings, on the
   same netlists (the release before the review, commit 66ed198), each run
   as ``signoff sim signoff/jarrah_quad.toml BENCH --corner C -j 1`` in its
   own folder and the leakage bench with ``--samples 20``. The chosen
   settings are reltol=1e-3 for every run, which the configurations set in
   ``[spice] options``, and these step ceilings and run lengths:

   ============= ================================= =================================
   Bench         Before                            Now
   ============= ================================= =================================
   conversion    20 ps, 1.5 us, window from 0.5 us 50 ps, 1.0 us, window from 0.5 us
   wakeup        20 ps, 3 us and a 1.2 us steady   50 ps, 2.5 us and a 0.7 us steady
                 run, reference over 4 IF periods  run, reference over 2 IF periods
   start-up      50 ps                             100 ps
   leakage       10 ps                             20 ps
   noise         10 ps on its 1 us transient       20 ps
   linearity     10 ps, 0.4 us LO run              20 ps, 0.25 us LO run
   model         20 ps, 1.5 us, window from 0.5 us 50 ps (transistors) and 20 ps
                                                   (model), 1.0 us
   ============= ================================= =================================

   The wake run still reaches 2.3 us past the fall of pd, and the start-up
   run 1.1 us, so both still judge their limits, and each still prints no
   figure when it ends unsettled. Each row's figure moved as follows, worst
   corner of the four:

   ======================== =================== ============ ===========
   Figure                   Largest change      Corner       Tolerance
   ======================== =================== ============ ===========
   gain_db                  -0.006 dB           ss_hot       0.05 dB
   if_gain_db               -0.004 dB           ss_hot       0.05 dB
   idd_ma                   +0.17 %             ff_hot       1 %
   wake_us                  0                   all          0.02 us
   nf_dsb_db                -0.004 dB           ff_hot       0.1 dB
   nf_dsb_500k_db           +0.007 dB           ss_hot       0.1 dB
   iip3_dbm                 -0.031 dB           tt           0.3 dB
   gain_error_db            -0.002 dB           tt           0.05 dB
   start_us                 0                   all          0.02 us
   idd_pd_ua                +0.04 %             ff_hot       1 %
   phase_margin_deg         0                   all          1 degree
   ======================== =================== ============ ===========

   One printed figure that is not a row moved further: the noise bench's LO
   slope at the quad gates reads up to 12% lower with the 20 ps ceiling
   (23.2 against 26.3 V/ns at ff_hot, 12.8 against 13.4 V/ns at ss_hot),
   because the edge is resolved more coarsely. A lower slope widens the
   switching window, so the noise figure errs high, and it moved by less
   than 0.01 dB. A trial with ceilings of 100 ps on the conversion, model
   and wake benches and 200 ps on the start-up bench moved the gain by up to
   0.027 dB and the wake run's highest quad-gate voltage by 48 mV, and the
   wake run took more CPU time, not less, so it was not taken.

   The datasheet's records of the linearity bench (the two-tone record over
   input power and the gain against IF frequency) moved to a bench of their
   own, linearity_records, which ``make plots`` runs, because no row needs
   them. The twotone bench, which no row uses either, keeps reltol=1e-4 in
   its own deck, because its products lie about 50 dB under the tones.

Simulator settings, second round (R3-2)
   CI with the settings above, pinned to two cores on a clean clone with an
   empty HOME (commit 69dd2ea), took 29.8 minutes and 57.9 CPU-minutes,
   over the aim of 50. The run folders' file times put the wake runs first
   (687 s for the four corners), then the noise (458 s), the leakage (430 s
   for 20 samples), the model (401 s), the linearity (239 s), the start-up
   (214 s) and the conversion (220 s, and 216 s in the core's run), with
   the faults at 528 s. A second round looser again was run on the same
   netlists (commit 69dd2ea), each run as ``signoff sim
   signoff/jarrah_quad.toml BENCH --corner C -j 1`` at the four corners and
   the leakage at tt with ``--samples 20``, against the figures of that CI
   run:

   ============= ============================== ==============================
   Bench         Before                         Now
   ============= ============================== ==============================
   noise         20 ps on its 1 us transient    50 ps
   leakage       20 ps                          50 ps
   model         20 ps on the model's own run   50 ps
   linearity     20 ps on the 0.25 us LO run    50 ps
   start-up      100 ps                         200 ps
   ============= ============================== ==============================

   ======================== =================== ============ ===========
   Figure                   Largest change      Corner       Tolerance
   ======================== =================== ============ ===========
   nf_dsb_db                -0.009 dB           ff_hot       0.1 dB
   nf_dsb_500k_db           +0.056 dB           ss_hot       0.1 dB
   gain_error_db            0                   all          0.05 dB
   iip3_dbm                 +0.024 dB           tt           0.3 dB
   start_us                 0                   all          0.02 us
   lo_leak_dbm, worst       +0.03 dB            tt sample 8  1 dB
   ======================== =================== ============ ===========

   The noise bench's LO slope at the quad gates, which is not a row, reads
   lower again with the 50 ps ceiling (15.1 against 18.5 V/ns at tt, 9.4
   against 11.9 V/ns at ss_hot), so the switching window is wider and the
   noise figure errs high; the 500 kHz figure at ss_hot moved most, by
   0.056 dB. The CPU time of these runs, six side by side on the spare
   cores of an 8-core machine, was 225 s for the leakage samples (430 s
   before), 70 to 80 s a noise run (104 to 131 s), 83 to 97 s a model run
   (92 to 109 s), 42 to 61 s a linearity run (57 to 65 s) and 40 to 55 s a
   start-up run (47 to 60 s). The wake and conversion runs were left as
   they are: their step ceiling is the 50 ps at which the first round
   stopped, because 100 ps moved the gain by 0.027 dB and made the wake run
   slower, and the wake run must reach past 2 us after pd falls.

CPU time per run (R3-2)
   With the second round's settings, CI pinned to two cores on a clean
   clone with an empty HOME (``taskset -c 0,1 bash .ci/run``, commit
   da25e19) was green in 23.5 minutes of wall time and took 45.6
   CPU-minutes (2691 s user and 47 s system), against 53 minutes and 99
   CPU-minutes for the release before the review. Each run folder's time
   below is the span of its files' modification times, the measure the
   review used; each folder holds one single-threaded ngspice run at a
   time, so its span is close to its CPU time. The folders add up to
   2945 s, 8% over the measured CPU time, because two runs shared the two
   cores with signoff's own work. CI of commit d3f9a0c, which changes only
   the records and the open items, took 21.9 minutes and 42.6 CPU-minutes
   in the same way, with the same figures in both sign-off runs.

   =============================== =========== ===================================
   Run                             Corner      Seconds
   =============================== =========== ===================================
   core's run: conversion          tt          45
   core's run: conversion          ss_cold     46
   core's run: conversion          ss_hot      51
   core's run: conversion          ff_hot      49
   core's run: drc                             6
   core's run: layout_load_short               3
   conversion                      tt          59
   conversion                      ss_cold     53
   conversion                      ss_hot      60
   conversion                      ff_hot      55
   wakeup                          tt          168
   wakeup                          ss_cold     147
   wakeup                          ss_hot      152
   wakeup                          ff_hot      146
   noise                           tt          93
   noise                           ss_cold     91
   noise                           ss_hot      69
   noise                           ff_hot      68
   model                           tt          94
   model                           ss_cold     97
   model                           ss_hot      82
   model                           ff_hot      88
   linearity                       tt          50
   linearity                       ss_cold     58
   linearity                       ss_hot      42
   linearity                       ff_hot      49
   startup                         tt          46
   startup                         ss_cold     37
   startup                         ss_hot      40
   startup                         ff_hot      43
   sleep                           tt          13
   sleep                           ss_cold     13
   sleep                           ss_hot      13
   sleep                           ff_hot      11
   limiter_loop                    each corner 0
   leakage, 20 samples             tt          226 (10 to 13 a sample)
   fault gm_replica_full_unit      tt          84
   fault gm_replica_full_unit      ss_cold     44
   fault gm_replica_full_unit      ss_hot      76
   fault gm_replica_full_unit      ff_hot      78
   fault startup_unconnected       tt          40
   fault startup_unconnected       ss_cold     70
   fault startup_unconnected       ss_hot      66
   fault startup_unconnected       ff_hot      75
   fault quad_pair_crossed         tt          44
   fault doubled_window                        5
   =============================== =========== ===================================

   The wake runs take a fifth of the whole. Their step ceiling stays at
   50 ps, since 100 ps made them slower, and their length at 2.5 us, so
   that they reach past 2 us after pd falls. The faults that judge the
   iip3 and bias_startup rows run those benches at all four corners again,
   so each setting of the linearity and start-up benches counts twice.

Wiring of the core in the noise bench (R3-5)
   The noise bench simulates jq_core's schematic, because its estimator
   sorts the noise by the schematic's instance names, and it used to add
   the extracted wiring of the quad source and load nodes as capacitance to
   vss. That lumped the 144 fF that Magic counts between out_p and out_n
   over the filter MIMs with the real load, and left out the Gm gate
   wiring. The bench now adds every capacitance of the extraction between
   jq_core's nets as it stands, couplings kept, on the schematic's nodes.
   Magic adds the metal3 to metal4 overlap above each MIM as wiring between
   its plates although the MIM device already holds it, so the plate area
   times 84.03 aF/um2 (the area overlap of Magic's default extraction style
   for sky130A) is taken off each pair of plate nets. The unit source nodes
   and resistor middle nodes have no name in the extraction and no node in
   the schematic, and their 71 fF (at tt) is left out and printed as
   ``wire_unnamed_ff``. Run at the four corners on the release before the
   review with the new settings, the noise figure rose by 0.19 to 0.27 dB:

   ========= ============ ============ ======================= ==========
   Corner    NF before    NF now       bench's gain now (dB)   if_gain_db
   ========= ============ ============ ======================= ==========
   tt        8.32         8.54         7.26                    7.27
   ss_cold   7.49         7.68         7.67                    7.67
   ss_hot    9.60         9.87         5.38                    5.39
   ff_hot    9.25         9.51         6.58                    6.59
   ========= ============ ============ ======================= ==========

   The noise bench's own conversion gain, from its transient on the schematic
   with the couplings, now lies within 0.01 dB of the conversion bench's
   if_gain_db on the extracted core, where it read 0.3 dB high before. The
   runs were ``signoff sim signoff/jarrah_quad.toml noise --corner C`` with
   and without the change.

Records (R3-6)
   The noise plot's first bar held the source, the Gm devices, their
   degeneration, the bleed and the bias resistors together. The noise bench
   now sums the rf term by device group from the estimator's contributions,
   stops if an instance falls in no group or the groups do not add up to the
   rf term, and prints rf_source_term, rf_gm_term, rf_degeneration_term,
   rf_bleed_term and rf_bias_term, which the plot draws as five bars. The
   fit span at ss_hot is corrected above (0.159 V, not 0.052 V), and the
   README's lower quad row now reads as the script draws it. The noise and
   model benches share one deck runner, ``jqmeasure::simulate`` in
   tcl/jqmeasure/deck.tcl, which writes the deck with one simulator thread,
   runs ngspice with stdout and stderr apart and fails on a missing include,
   a non-zero exit or an error line in either; tests/deck.test runs it on
   small decks.

Limiter split into jq_lo_input and jq_lo_driver
   jq_limiter is now two cells, one file each, connected by
   cells/jarrah_quad.spice through ck_p and ck_n. jq_lo_input holds the
   AC-coupled self-biased first stages of both phases with their feedback
   and its pd gating, the second inverters and the pd complement pdb.
   jq_lo_driver holds the third and output stages, the cross-coupled
   keepers, the coupling and shunt capacitors, the gate bias to vlo_dc and
   the clamps. Under pd the first stages' inputs are clamped to vss, so the
   second inverters rest low and so do the driver's inputs. The devices are
   those of jq_limiter, and the limiter_loop bench opens the first stage's
   loop in jq_lo_input_stage1 as before (79.0 deg at tt). The whole-macro
   configuration lists jq_lo_input, its two stage cells and jq_lo_driver.

Drawn blocks and the top cell
-----------------------------

The limiter cells, the bias and the IF buffer are each drawn by one Magic
script from the kit's generators and signed off in a configuration of their
own, and the top cell places them with jq_core. The failures below were met
on the way, most in the block's own run (``signoff run signoff/NAME.toml``
or ``signoff extract``); the others name the run that showed them.

Gate contacts of multi-finger devices
   The kit's generator contacts the gates of a multi-finger device on
   alternate sides even with topc or botc set, so the fingers of one
   limiter device could not be joined on one side. Every device of
   jq_lo_input and jq_lo_driver is drawn as one-finger units in parallel
   (xp4, w=28, as eight units of 3.5 um), which LVS merges.

Quad-gate wire estimate refused by LVS
   jq_lo_driver_chain carried an ideal 10 fF capacitor on the quad gate,
   which LVS refuses, as it refused jq_core's estimates. It left the cell,
   and the top level's wire capacitance holds that route. At ss_hot the
   gain at the load nodes read 7.107 dB with the schematic driver and its
   estimate and 7.112 dB with the drawn driver (conversion bench of the
   driver's run).

Capacitor spacing in the driver and the bias
   The via3 landing under each shunt MIM of jq_lo_driver lay 0.55 um from
   the MIM's bottom plate, and the two MIMs of jq_bias stood 0.6 um apart.
   KLayout's deck needs 1.2 um between bottom plates and another net's
   metal (capm.2b) and Magic 1.34 um from a top plate (capm.11). The
   landing moved 1.35 um clear, and the bias capacitors stand 1.4 um apart.

Metal and via rules in jq_lo_input
   Vias on both contacts of the 0.42 um feedback switches at one height
   broke the metal1 spacing (m1.2), so the inner contacts now join on
   metal1 to a via stack on the gate column. The via2 from the input node
   into the input MIM's bottom plate stood under the dielectric (capm.8,
   via2.4), and now lands beside the plate with a metal3 tab.

Bias sources left off vss
   The first extraction of jq_bias left the sources of the eight nfets in
   its right column unconnected, because the inner vss rail stopped at the
   vss spine. The rail now runs across the whole width.

Latch-up spacing in the bias
   The pfets of the mirror row lay about 17 um from the only n-tap, under
   the vdd rail, against the 15 um of LU.3. Tap columns now stand at both
   ends of the row, with the well edge and tap spacing that they needed
   (diff/tap.10, difftap.3).

Start-up bench on the extracted bias
   The start-up bench probed the mirror unit's current and the injector's
   by device name, and an extraction renumbers its devices. It now reads
   the drop across the reference resistor string (v(xdut.xbias.ns)), whose
   ratio to its steady value is the current's, and the injector's gate
   (kick), nets that extraction keeps, in benches/startup_post.tcl. At tt
   it gives 0.043 us against 0.036 us from the current on the schematic,
   because ns dips to -22 mV during the kick and overshoots by about 10%
   before it settles. The planted start-up fault then went uncaught at
   first: at ff_hot the powered reference run of the faulted copy also sat
   at zero current, and the measure stopped with an error, which the faults
   check counts as a crash and not a catch. A powered run that moves by
   more than 1%, or a start run that begins inside the band, now reads the
   whole run after pd (1.1 us), with its reason on stderr. The fault's
   undriven drain stub in the layout script was also below metal3's
   minimum area (met3.6), and was lengthened.

Sink probe on the extracted buffer
   The conversion bench saves one sink unit's V_DSAT by name. On the
   extracted buffer that vector stays empty, and the expression on it voided
   the run. The deck now counts the probe's points after an operating point
   and prints sink_margin_v only where jq_ifbuf is its schematic (the core's
   run and ``signoff sim --schematic``); capacitance-only extraction leaves
   the sinks' operating point as it is. Counting the whole transient vector
   failed first, because ngspice cannot expand a list that long.

Model bins of the buffer's units
   With jq_ifbuf drawn, the buffer's loss from the load nodes to the IF pins
   differed between its schematic and its extraction by 0.09 dB at tt and
   0.38 dB at ff_hot. The schematic's followers were units of w=20, which
   the drawn fingers of w=5 replace, and the kit bins the lvt model by
   width: at ff and 125 C a w=20 device has a gmbs/gm of 0.057 against
   0.042 for a w=5 finger. The schematic now holds units of the drawn
   fingers, sixteen followers of w=5 and twenty sinks of w=10 a side and a
   diode of two sink units, and the loss agrees within 0.002 dB at tt and
   ff_hot (``signoff sim signoff/jq_ifbuf.toml conversion --corner
   tt,ff_hot``, with and without ``--schematic``). The limiter's units keep
   the schematic's widths in parallel and gave the same gain drawn and as a
   schematic (above).

LO limiter stalled at ss_cold on the drawn macro
   With every block drawn, the gain at ss_cold fell to -53.2 dB at the load
   nodes in the whole-macro run, while each block's own run passed; no
   block run held the drawn input cell to the gain, because its own row is
   the power-down current. Runs of the conversion deck with one block drawn
   at a time (jq_lo_input or jq_bias with jq_core, the others schematics)
   showed the cause. At ss, -40 C and 1.62 V the self-biased first stage
   gave 0.22 Vpp from the 0.2 Vpp LO (0.28 Vpp as a schematic) and the
   second stage 0.52 Vpp between 0.55 and 1.07 V (0.87 Vpp), which no longer
   flipped the driver's third stages against their keepers, so the quad
   gates stood still (0.9 mVpp). The standard pfet's threshold there left
   both inverters near weak inversion, with a gain near 1 at the LO, and
   the input cell's wiring took the rest. Weaker keepers made the driver
   switch with a gate swing anywhere from 0.05 to 0.76 Vpp depending on
   their exact sizes, and no keepers at all left it stalled, so the keepers
   were left as they are. The inverters' pfets are now pfet_01v8_lvt of
   w=4, whose length was chosen by runs of the schematic at ss_cold and of
   power-down at ff_hot:

   ======= ================== ================= ==================== =========
   Length  first stage, Vpp   second stage, Vpp pd current, ff_hot   supply, tt
   ======= ================== ================= ==================== =========
   0.35    1.20               1.66              5.68 uA (drawn)      3.89 mA
   0.5     0.91               1.65              0.88 uA              3.80 mA
   0.7     0.63               1.64              0.35 uA              3.75 mA
   1.0     0.40               1.52              0.22 uA              3.73 mA
   ======= ================== ================= ==================== =========

   Under pd the second stage's pfet is off, and at l=0.35 the four leaked
   5.5 uA at ff_hot, over the limit of 5 uA. At l=0.5, drawn, the whole-macro
   conversion bench gives 9.08 dB at the load nodes at ss_cold, the
   power-down current is 0.91 uA at ff_hot, the supply current at tt rises
   from 3.79 to 3.87 mA, and the limiter keeps a phase margin of 68.9 deg
   at ss_cold (``signoff sim signoff/jarrah_quad.toml conversion sleep
   limiter_loop`` at the four corners, before the IF buffer's schematic
   change above). The whole-macro run holds the drawn input cell to the
   gain at every corner from now on.

Top cell and its wiring
   layout/jarrah_quad.tcl sources every block script into one Magic session,
   so that the generated device cells of two blocks never share a name, and
   finds each block's pins by their labels. The first draft drew its wires
   into the block last looked up, because a look-up loads the block; and
   findlabel moves the box only when the box was set in the loaded cell.
   Each look-up now sets the box in the block and loads the top cell again.
   The top level's ideal wire capacitors cannot go into LVS either, so the
   macro's run matches the layout against build/lvs/jarrah_quad.spice, which
   ``make layout`` writes from cells/jarrah_quad.spice without its cw_
   lines. Those capacitors now hold each inter-block net's capacitance in
   the top cell's flat extraction less that of its block ports, and
   tests/top_wiring.test holds them within 10% or 2 fF of it. The first
   estimates were 12 fF on each LO line, 8 fF on each output and 15 to 20 fF
   on the bias lines; the extraction gives 5.0 and 5.3 fF on lo_gp and lo_gn
   (the nbias route crosses lo_gn), 0.4 and 0.3 fF on out_p and out_n, and
   8.3, 0.2, 6.2 and 7.3 fF on vgm, vbleed, vlo_dc and nbias.

LO applied to an enabled macro (R4-2)
   The lo_start bench keeps pd low from the operating point, with the
   limiter idle and the quad gates at vlo_dc, and starts the LO sine from
   zero at 50 ns; the first edges reach the quad gates through the coupling
   capacitors before the gates' DC settles. It prints the quad gates' peak
   and lowest voltage over the run, their highest level in steady switching
   over the last 50 ns, and the switches' highest V_GS and V_GD, with the
   quad's source and drain nodes from the macro's flat extraction. From
   ``make characteristics``:

   ======== ========== ========== ================= ============ ============
   Corner   gate peak  gate low   steady high level highest V_GS highest V_GD
   ======== ========== ========== ================= ============ ============
   tt       1.99 V     0.44 V     1.60 V            1.11 V       0.96 V
   ss_cold  1.88 V     0.44 V     1.53 V            1.11 V       0.97 V
   ss_hot   1.99 V     0.68 V     1.69 V            1.23 V       1.13 V
   ff_hot   2.15 V     0.51 V     1.74 V            1.11 V       1.00 V
   ======== ========== ========== ================= ============ ============

   The first swing lifts the gates 0.31 to 0.41 V above their steady high
   level, but the source node follows the conducting switch, so V_GS and
   V_GD stay at 1.23 V or less, under the 1.95 V to which the kit documents
   its 1.8 V devices, and no repair was needed. The gate to body voltage
   reaches the gates' peak, 2.15 V at ff_hot.

Characteristics of the drawn macro
   ``make characteristics`` runs five benches on the macro's flat extraction
   at the four corners, outside CI (compression, lo_drive, feedthrough,
   supply_ripple and lo_start in signoff/jarrah_quad_macro.toml). Their
   figures are in the datasheet. The feedthrough and supply benches run the
   nominal circuit, whose layout is symmetric, so their differential figures
   are floors of the extraction's small asymmetries and not a prediction of
   a part with mismatch; the common-mode figures are real. The IF pins
   follow a supply ripple in common mode at about -1 dB, because the loads
   hang from vdd and the followers track them; an IF stage after the macro
   must reject common mode, or the supply must be clean at the IF.

Model against the two-tone runs at the crossings (R4-1)
   ``make crossing-linearity`` runs the twotone bench (two tones of -25 dBm
   available, 1 MHz apart, reltol=1e-4) and the linearity bench (the
   model, fitted at the same corner) at the four crossings of the
   specification's ranges, which played no part in choosing the model's fit
   span. IIP3 in dBm of available power, with the model less the
   transistors:

   ============== ============ ====== ====== ============ ====== ======
   Crossing       IF pins,     model  model  load nodes,  model  model
                  transistors         less   transistors         less
   ============== ============ ====== ====== ============ ====== ======
   ss_hot_high    -0.89        -1.19  -0.29  -0.54        -0.92  -0.38
   ff_hot_low_vdd 1.30         1.18   -0.12  1.49         1.26   -0.23
   ff_cold_high   -0.02        -0.37  -0.35  0.29         -0.32  -0.61
   ss_cold_low    1.88         1.67   -0.21  2.28         1.76   -0.52
   ============== ============ ====== ====== ============ ====== ======

   The model lies within 0.61 dB of the transistors at every crossing, at
   both places, and below them, so it errs on the safe side; no entry passes
   1 dB. These runs were made on the tree of commit cf90cfa, with jq_core
   drawn and the other blocks as schematics, except the two-tone run at
   ff_cold_high and both runs at ss_cold_low, which started after the first
   drawn LO cells were merged (commit a09f530) and simulate those too; each
   pair of model and transistors shares its netlist. They were not run
   again on the drawn blocks of this release. A second round on this
   release was stopped: the linearity bench then failed at ss_hot_high on
   the LO port's negative conductance (below).

LO input conductance below zero
   In the CI run of commit bdc7e75 the linearity bench stopped at ss_cold,
   and in the crossing runs at ss_hot_high: the small-signal conductance of
   the LO port read -4.0 uS at ss_cold and -5.1 uS at ss_hot_high, about
   -250 kohm and -200 kohm, and the port measurement refused a negative
   conductance as a misread. The limiter's self-biased first stage, with its
   lvt pfets, is an active input, and a conductance of that size is tiny
   against the 10 mS of the 100 ohm LO source, which still drives the port
   firmly.
   The LO port is now measured as an active port, which may show a negative
   conductance, and the RF port and the model's switch input stay passive;
   tests/model.test holds both kinds.

Simulator settings, third round
   With every block drawn, CI pinned to two cores on a clean clone with an
   empty HOME (commit 8016e6e) was green but took 111 minutes of wall time
   and 208.7 CPU-minutes, over the 75 minutes and 100 CPU-minutes that the
   plan allows; the comparison runs below shared the machine with its
   second half, so its later runs count some waiting. The wake runs came
   first (667 to 811 s a corner), then the model (263 to 342 s), the
   conversion runs (127 to 193 s each, eighteen of them across the
   configurations), the start-up runs (146 to 174 s, twelve of them with
   the fault) and the leakage samples (975 s for twenty).

   Part of the rise is the machine. Commit da25e19, whose core's
   conversion run took 45 s at tt in its recorded CI, took 121 s for the
   same run here on a core of its own while CI ran on two others
   (``signoff sim signoff/jq_core.toml conversion --corner tt``), against
   157 s for this release in the same way, whose
   schematic buffer in drawn fingers and extracted core add about 30%. Runs
   side by side on more than four cores slowed each other by up to three
   times, so CPU seconds were only compared within one batch, and the
   simulator's own counters (accepted time points and Newton iterations,
   from ``rusage all``) were read as well.

   Each conversion run spent 79% of its time in device evaluation, at the
   50 ps step ceiling (21552 accepted points and 86400 iterations in 1 us).
   Three changes were taken: shorter runs where the window allowed it,
   ngspice's device bypass, which reuses a device's last evaluation while
   its terminal voltages move less than the tolerances, on the
   large-signal transients, and a 100 ps step ceiling on the conversion and
   wake runs. Side by side on the same 0.5 us conversion run at tt, bypass
   took the device evaluation from 200 s to 118 s with the same number of
   points. On the wake run at tt, with bypass, the 100 ps ceiling took the
   run from 531 s to 359 s, 63329 to 34390 accepted points and 244454 to
   161229 iterations, two runs side by side; in the first round the same
   ceiling had made the wake run slower.

   ============= ============================== ==============================
   Bench         Before                         Now
   ============= ============================== ==============================
   conversion    1.0 us, window from 0.5 us     0.5 us, window from 0.25 us
                 (two IF periods), 50 ps        (one IF period), 100 ps,
                                                bypass
   model         1.0 us transistor and model    0.5 us each, bypass on the
                 runs                           transistor run
   noise         1.0 us transient               0.5 us, bypass
   wakeup        50 ps, steady run 0.7 us,      100 ps, steady run 0.5 us,
                 reference over two IF periods  reference over one IF
                                                period, bypass
   linearity     0.25 us LO run                 the same, bypass
   start-up      1.2 us and 0.3 us runs         the same, bypass
   ============= ============================== ==============================

   The new settings were run on the netlists of commit 8016e6e at the four
   corners (``signoff sim signoff/jarrah_quad.toml BENCH --corner
   tt,ss_cold,ss_hot,ff_hot`` and the conversion bench of
   ``signoff/jq_core.toml``) against the figures of that commit's CI run.
   The largest change of each figure, at the tolerances of the earlier
   rounds:

   ======================== =================== ============ ===========
   Figure                   Largest change      Corner       Tolerance
   ======================== =================== ============ ===========
   gain_db                  -0.027 dB           tt, buffer   0.05 dB
   if_gain_db               -0.026 dB           ss_hot, lo   0.05 dB
   idd_ma                   +0.64 %             tt           1 %
   nf_dsb_db                +0.008 dB           ss_cold      0.1 dB
   nf_dsb_500k_db           +0.011 dB           ss_cold      0.1 dB
   iip3_dbm                 -0.048 dB           ss_hot       0.3 dB
   gain_error_db            +0.012 dB           ss_hot       0.05 dB
   start_us                 -0.0003 us          ff_hot       0.02 us
   wake_us                  0                   all          0.02 us
   ======================== =================== ============ ===========

   The conversion figures of the block runs (core, lo for jq_lo_driver's run,
   buffer for jq_ifbuf's run) and of the top cell's run were compared
   between the CI runs of commits 8016e6e and 9f533d4, on the same
   netlists; the power-down current of jq_lo_input's run did not move. The
   conversion figures are those of the 100 ps runs with bypass; bypass
   alone moved the gains by up to 0.021 dB and the 100 ps ceiling alone by
   up to 0.02 dB. The wake time was compared in three trials: with bypass
   and with pd falling at 0.05 us against the same run without bypass (the
   same wake time at every corner, the quad-gate extremes within 8.7 mV),
   with the 100 ps ceiling alone at tt, ss_cold and ss_hot (the same wake
   time), and with bypass at tt at both ceilings and at ff_hot at 100 ps
   against the CI run (the same wake time, the reference within 0.33%). At
   100 ps the quad-gate extremes read further out, by up to 40 mV low and
   53 mV high (ff_hot), which errs toward
   the limits of the I/Q variant's gate rows, so the ceiling was taken for
   the wake run too. The earlier fall of pd in the first trial shortened
   the wake time at tt by one step of the measurement (0.5 to 0.4375 us),
   because the macro then wakes from a shorter stay in power-down, so pd
   still falls at 0.2 us. The sink margin of the core's run moved by at
   most 14.5 mV (tt) and the Gm device's saturation margin in the noise
   bench by 1.2 mV (ss_hot).

   The leakage samples were run at a 100 ps step ceiling too (``signoff
   sim signoff/jarrah_quad.toml leakage --corner tt --samples 20``, against
   the twenty samples of the CI run of commit a52446c): the worst, sample 2,
   moved from -79.98 to -79.72 dBm, within the 1 dB tolerance, and the
   samples within 10 dB of it by up to 1.5 dB (sample 5, -88.8 to
   -87.3 dBm). With the other settings above, CI of commit a52446c took
   101.2 CPU-minutes, just over the budget, so the leakage runs take that
   ceiling, although in CI it saved little: the twenty samples took 507 s
   against 516 s.

   Two trials were not taken. Bypass in the power-down bench turned the
   supply current of 1.4 nA at tt into -0.149 uA and the gate ripple of
   0.4 uV into 0.4 mV, and in the leakage bench it moved single samples by
   up to 1.5 dB (the worst by 0.23 dB), so neither uses it. A leakage run
   of 150 ns, which leaves 50 ns to settle before its 43 LO periods, read
   sample 2 at -76.4 dBm against -80.0 dBm, so the run stays at 200 ns.

CPU time per run with every block drawn
   CI of commit 9f533d4, pinned to two cores on a clean clone with an empty
   HOME on an otherwise idle machine (``taskset -c 0,1 bash .ci/run``), was
   green in 50.9 minutes of wall time and took 92.4 CPU-minutes (5482 s
   user and 60 s system). CI of commit a52446c, which differs only in the
   leakage bench's step ceiling, took 55.0 minutes and 101.2 CPU-minutes in
   the same way, and most of that difference is the machine's spread from
   run to run: the wake runs took 236 to 297 s a corner against 268 to
   341 s, with the same deck. The run folders' spans, in seconds, add up to
   5771 s, 4% over the measured CPU time; a folder's span counts one
   single-threaded ngspice run at a time, and the faults rerun their rows in
   folders of their own. A run's drc entry is the span of its DRC folder.

   ======================================== ======== ======== ======== ========
   Run                                      tt       ss_cold  ss_hot   ff_hot
   ======================================== ======== ======== ======== ========
   jq_core's run: conversion                36       42       44       44
   jq_core's run: drc                       10
   jq_lo_input's run: sleep                 40       32       33       24
   jq_lo_input's run: drc                   9
   jq_lo_driver's run: conversion           48       49       41       36
   jq_lo_driver's run: drc                  9
   jq_ifbuf's run: conversion               33       41       46       43
   jq_ifbuf's run: drc                      9
   jq_bias's run: startup                   103      95       92       87
   jq_bias's run: fault startup_unconnected 79       69       68       83
   jq_bias's run: drc                       10
   top cell's run: conversion               42       -        -        -
   top cell's run: drc                      11
   model                                    119      115      89       106
   startup                                  126      128      104      128
   conversion                               43       45       39       40
   noise                                    73       68       71       77
   linearity                                114      108      83       92
   wakeup                                   236      277      287      297
   sleep                                    45       46       42       31
   leakage                                  507 (20)
   limiter_loop                             1        0        0        0
   fault quad_pair_crossed                  49       -        -        -
   fault gm_replica_full_unit               111      253      224      189
   ======================================== ======== ======== ======== ========

   The same release on this machine runs slower than the figures of the
   plan's budget were measured. The conversion run of commit da25e19 at tt,
   45 s in its recorded CI, took 77 s alone on an idle machine and 121 s
   beside two busy cores, so the 92.4 CPU-minutes here would be nearer 55
   on the machine of that record. Runs side by side on more cores slow each
   other, so the table's seconds hold only for two runs at a time.
