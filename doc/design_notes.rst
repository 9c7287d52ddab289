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

Limiter
-------

Off-state pfet leakage
   At ff and 125 C an off pfet_01v8 leaks about 200 nA/um at l=0.15 and
   12 nA/um at l=0.18. With every limiter pfet at l=0.15 the power-down
   current budget of the limiter was exceeded, so every pfet in jq_limiter is
   drawn at l=0.18.

Duty-cycle error
   The self-biased first stage trips a little off the centre of the LO sine,
   which left a 3% duty error at tt in each chain. Cross-coupled tri-state
   keepers between the third stages make the two chains switch together and
   bring the error to about 1%. They are off under pd.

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
runs the whole macro with two -25 dBm tones 2 MHz apart whose envelope peaks
at 0.5 us, and prints the lowest feed of each switch pair (the Gm device
current less its bleed current, summed over the unit devices) against its
mean near the peak.

A first version took the summed switch drain currents. Without any RF those
already fall to about 12% of their mean at every LO crossing, where the quad
source node is charged, so with the tones the minimum read near zero and the
figure said nothing about starvation. The feed is free of that effect.

The bench has no row, so the sign-off run does not run it. ``make
interferer`` runs it at ss_cold. ``signoff sim interferer --corner ss_cold`` gives feed_min_ratio = 0.25 with a
mean feed of 510 uA a side. The switch current at ss_cold is about twice the
0.25 mA that the case assumed, because the bias runs near weak inversion and
its current falls less when cold, so the feed keeps a quarter of its mean at
the two-tone peak. The circuit therefore keeps the half bleed. The iip3 row
still needs the model, whose rules from the case (clipping at zero switch
current, currents from the load resistors with vbleed held, two tones of
-25 dBm each) stand with the row in ``signoff/pending``.
