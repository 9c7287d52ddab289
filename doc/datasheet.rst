jarrah-quad datasheet
=====================

jarrah-quad is a double-balanced Gilbert-cell downconversion mixer macro for
the 433.92 MHz receiver of an automotive remote-keyless-entry and
tyre-pressure chip, on SKY130 at transistor level. A 429.92 MHz LO (low-side
injection) converts the RF input to a 4 MHz IF. A resistively degenerated
pseudo-differential transconductor feeds an nfet_01v8 switching quad, and
pfet bleed sources carry half of the transconductor current, so the switches
and their res_high_po loads carry less current for the same gain. An
AC-coupled, self-biased CMOS limiter in two cells squares the LO, a beta-multiplier bias
with start-up sets every current, and an nfet_01v8_lvt source-follower
buffer drives the IF pins. A 3 pF capacitor across the load nodes filters
the sum product and the LO ripple before the buffer.

jarrah-quad contains no digital logic. The pd pin drives the enables of the
blocks directly, so there is no RTL, no Icarus testbench and no OpenROAD flow.

Block diagram
-------------

::

   lo_p,lo_n --> jq_lo_input --ck_p,ck_n--> jq_lo_driver --lo_gp,lo_gn--> +------------- jq_core -------------+
                    ^  (AC-coupled)              ^   ^                     | jq_gm + bleed -> jq_quad -> jq_load |--out_p,out_n--> jq_ifbuf --> if_p,if_n
   rf_p,rf_n -------|---------------------------- |---|-------------------> |                                     |                    ^
                    | pd                      pdb |   | vlo_dc              +---------^----------------^----------+                    |
   pd --------------+---------------> jq_bias ----+---+----------------------------- vgm ------------ vbleed              nbias ------'

Every block is drawn from the kit's device generators with the matching that
it needs and signed off on its own extraction, and the top cell places the
five blocks and wires them. The limiter is two cells: jq_lo_input holds the
AC-coupled, self-biased first stages of both phases, the second inverters
and the pd complement pdb, and jq_lo_driver holds the output stages with
their cross-coupled keepers, the coupling and shunt capacitors, the gate bias
to vlo_dc and the clamps; under pd its inputs ck_p and ck_n rest low.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - pd
     - input
     - power-down, active high, CMOS levels
   * - rf_p, rf_n
     - input
     - RF, AC-coupled inside, from a 200 ohm differential source
   * - lo_p, lo_n
     - input
     - LO sine, AC-coupled inside, 0.4 Vpp differential through 50 ohm a side
   * - if_p, if_n
     - output
     - IF, for 2 pF and 20 kohm between the pins

Pins and placement
------------------

The macro measures 171.40 um by 191.05 um (32745 um2) and comes with a LEF of
class BLOCK (``build/layout/jarrah_quad.lef``, written by ``make layout``).
Positions are those of the pin rectangles in the LEF, from the macro's lower
left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Position (um)
     - Width (um)
   * - rf_p
     - bottom
     - metal4
     - x 25.20 to 27.20
     - 2.0
   * - rf_n
     - bottom
     - metal4
     - x 93.60 to 95.60
     - 2.0
   * - vss
     - bottom
     - metal3
     - x 1.00 to 4.00
     - 3.0
   * - lo_p
     - top
     - metal3
     - x 40.35 to 40.75
     - 0.4
   * - lo_n
     - top
     - metal3
     - x 80.05 to 80.45
     - 0.4
   * - vdd
     - top
     - metal3
     - x 5.00 to 8.00
     - 3.0
   * - if_p
     - left
     - metal2
     - y 118.79 to 119.19
     - 0.4
   * - if_n
     - right
     - metal2
     - y 118.79 to 119.19
     - 0.4
   * - pd
     - right
     - metal2
     - y 167.84 to 168.24
     - 0.4

The RF pins are at the bottom edge and the LO pins at the top, so the RF and
LO routes should reach the macro from opposite sides, with the two lines of
each pair of equal length. vss and vdd run inside as 3 um metal3 straps along
both side edges (vss outside, vdd inside), joined by a metal1 vss rail along
the bottom edge and a metal2 vdd rail along the top; the pins sit on the
left straps, and the right straps may be tied to the supply grid too. Inside,
li1 to metal4 are obstructions, so only metal5 may pass over the macro, and
it should keep off the lower half, where the RF inputs and the Gm gates lie.
The substrate is tapped along the vss straps and rails; a ring of substrate
taps around the macro keeps a noisy neighbour's substrate current away from
the core.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - RF
     - 433.92 MHz from 200 ohm differential
   * - LO
     - 429.92 MHz, 0.4 Vpp differential from 50 ohm a side
   * - IF load
     - 20 kohm in parallel with 2 pF, between the pins

The characteristics below hold at four corners: tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C, high R and C), ss_hot (1.62 V, 125 C, low R and C) and ff_hot
(1.98 V, 125 C, low R and C). Typical is tt, and minimum and maximum are
taken over the four corners.

Characteristics
---------------

Each figure names its source: "extraction" for the five drawn blocks
extracted from their layouts (capacitance only) and joined by the top
level with the top cell's extracted wiring, "schematic" for a schematic
estimate, and "model" for the Verilog-A model fitted on the extracted
blocks. The runs are ``signoff run signoff/jarrah_quad.toml`` of this
release (the sign-off run), ``signoff run signoff/jq_core.toml`` (the core's
run, with the other blocks as schematics), ``signoff run
signoff/jarrah_quad_macro.toml`` (the top cell's run) and ``make twotone``,
which runs the twotone bench at the four corners. The two-tone figures are
those of the previous release, in which only jq_core was drawn, because
``make twotone`` has not been run on the five drawn blocks yet.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 7 18 21

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Conversion gain, source EMF to IF pins, RF at -40 dBm
     - 5.74
     - 7.38
     - 7.72
     - dB
     - extraction
     - sign-off run, conversion
   * - Voltage conversion gain, source EMF to load nodes
     - 7.11
     - 8.59
     - 9.07
     - dB
     - extraction
     - sign-off run, conversion
   * - DSB noise figure, 4 MHz IF
     - 7.68
     - 8.55
     - 9.95
     - dB
     - schematic estimate with the core's extracted wiring
     - sign-off run, noise
   * - DSB noise figure, 500 kHz IF
     - 8.07
     - 8.88
     - 10.41
     - dB
     - schematic estimate with the core's extracted wiring
     - sign-off run, noise
   * - IIP3, available power from 200 ohm, at the IF pins
     - -1.39
     - 1.49
     - 3.11
     - dBm
     - model
     - sign-off run, linearity
   * - IIP3 at the IF pins
     - -0.11
     - 1.78
     - 3.17
     - dBm
     - extraction of jq_core, other blocks as schematics
     - ``make twotone``, previous release
   * - IIP3 at the load nodes
     - -1.03
     - 1.60
     - 3.23
     - dBm
     - model
     - sign-off run, linearity
   * - IIP3 at the load nodes
     - -0.38
     - 2.07
     - 3.39
     - dBm
     - extraction of jq_core, other blocks as schematics
     - ``make twotone``, previous release
   * - Model gain error at the load nodes
     - 0.11
     - 0.16
     - 0.19
     - dB
     - model against extraction
     - sign-off run, model
   * - Supply current
     - 2.80
     - 3.90
     - 5.76
     - mA
     - extraction
     - sign-off run, conversion
   * - Power-down current, LO applied
     - 0.0003
     - 0.0014
     - 0.91
     - uA
     - extraction
     - sign-off run, sleep
   * - Wake-up, pd falling to gain within 1 dB
     - 0.44
     - 0.50
     - 0.63
     - us
     - extraction
     - sign-off run, wakeup
   * - Bias start-up from the pd-high state
     - 0.032
     - 0.043
     - 0.065
     - us
     - extraction
     - sign-off run, startup
   * - LO leakage into the 200 ohm source, worst of 20 mismatch samples
     -
     - -79.7
     -
     - dBm
     - extraction, tt only
     - sign-off run, leakage
   * - IF buffer sink margin, V_DS - V_DSAT
     - 0.16
     - 0.51
     - 0.63
     - V
     - schematic buffer, extracted core
     - core's run, conversion
   * - Limiter phase margin
     - 68.9
     - 78.1
     - 87.3
     - deg
     - schematic
     - sign-off run, limiter_loop
   * - RF input resistance in parallel form, differential, 433.92 MHz
     - 39.5
     - 43.2
     - 46.4
     - kohm
     - extraction
     - sign-off run, linearity
   * - RF input capacitance in parallel form, differential, 433.92 MHz
     - 72.0
     - 72.7
     - 72.9
     - fF
     - extraction
     - sign-off run, linearity
   * - LO input impedance, real part, differential, 429.92 MHz
     - -1.84
     - 38.8
     - 38.8
     - kohm
     - extraction, small signal
     - sign-off run, linearity
   * - LO input impedance, imaginary part, differential, 429.92 MHz
     - -59.1
     - -59.1
     - -3.96
     - kohm
     - extraction, small signal
     - sign-off run, linearity
   * - Area of the macro (jarrah_quad)
     -
     - 32745
     -
     - um2
     - layout, 171.40 um by 191.05 um
     - top cell's run
   * - Area of the drawn core (jq_core)
     -
     - 9625
     -
     - um2
     - layout, 100.8 um by 95.5 um
     - core's run

The supply current is specified at tt. The LO leakage is judged at tt on 20
fixed-seed mismatch samples without trim. At 433.92 MHz the RF input is
581 - j4977 ohm in series form at tt, so the 200 ohm source sees an almost
open port and delivers nearly its full EMF to the gates. The LO input is
the limiter's self-biased first stage, an active input whose small-signal
impedance moves widely over the corners; its real part is negative at
ss_cold, while its magnitude stays above 21 kohm at every corner. It is
driven from a low-impedance source and needs no match.

On the previous release the model's IIP3 lay within 0.80 dB of ``make
twotone`` at every corner, at the IF pins and at the load nodes, and below
the transistors except at ss_cold, where it was 0.52 dB above them at the IF
pins. Its transconductor cubic is fitted over the small-signal span, which
was chosen by that agreement, so the two-tone runs are not an independent
check of it; the crossing runs recorded in the design notes are. That
comparison has not been repeated with every block drawn, where the model's
lowest IIP3 at the IF pins reads -1.39 dBm (ss_hot) against -0.79 dBm on
the previous release.

Receiver characteristics
------------------------

The figures below come from ``make characteristics``, which runs its benches
on the macro's flat extraction (signoff/jarrah_quad_macro.toml) at the four
corners, with the specification's sources and IF load. They are not limits
of the specification and are not checked in CI.

.. list-table::
   :header-rows: 1
   :widths: 36 10 10 10 10 8

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Unit
   * - Input 1 dB compression point, available power from 200 ohm
     - -10.9
     - -12.2
     - -11.2
     - -9.5
     - dBm
   * - Conversion gain to the IF pins at 0.4 Vpp LO
     - 7.39
     - 7.73
     - 5.75
     - 7.01
     - dB
   * - Gain change over an LO of 0.2 to 1.2 Vpp, from its value at 0.4 Vpp
     - -0.01
     - -0.02
     - -0.01
     - -0.01
     - dB
   * - LO at the IF pins, differential, 0.4 Vpp LO
     - 0.072
     - 0.069
     - 0.062
     - 0.076
     - mV
   * - LO at the IF pins, common mode
     - 0.046
     - 0.186
     - 0.069
     - 0.063
     - mV
   * - RF at the IF pins, differential, RF at -40 dBm
     - 0.0007
     - 0.0043
     - 0.0041
     - 0.0005
     - mV
   * - RF feedthrough below the IF output
     - 92.1
     - 77.1
     - 75.5
     - 94.6
     - dB
   * - Supply ripple at the IF pins, differential, 10 mV at 100 kHz
     - -108.6
     - -106.0
     - -105.5
     - -118.0
     - dB
   * - Supply ripple at the IF pins, common mode, 10 mV at 100 kHz
     - -1.1
     - -1.4
     - -1.1
     - -0.9
     - dB
   * - Supply ripple at the IF pins, differential, 10 mV at 4 MHz
     - -110.6
     - -96.1
     - -102.2
     - -113.5
     - dB
   * - Supply ripple at the IF pins, common mode, 10 mV at 4 MHz
     - -0.9
     - -1.0
     - -1.0
     - -0.8
     - dB
   * - Quad gates' peak as the LO starts on an enabled macro
     - 1.99
     - 1.88
     - 1.99
     - 2.15
     - V
   * - Quad gates' high level in steady switching
     - 1.60
     - 1.53
     - 1.69
     - 1.74
     - V
   * - Switches' highest V_GS as the LO starts
     - 1.11
     - 1.11
     - 1.23
     - 1.11
     - V
   * - Switches' highest V_GD as the LO starts
     - 0.96
     - 0.97
     - 1.13
     - 1.00
     - V

The compression point is where the gain from the source EMF to the IF pins
has fallen 1 dB below its value at -40 dBm (compression bench, eight levels
from -40 to -1 dBm, interpolated). The gain stays within 0.02 dB of its value
at 0.4 Vpp over the whole LO range swept, 0.2 to 1.2 Vpp differential
through 50 ohm a side, at every corner (lo_drive bench), because the limiter
squares even the smallest LO fully. The feedthrough bench runs the LO at
430 MHz and the RF at 434 MHz, so that its window holds whole periods of
both and of the IF, and reads their tones at the IF pins; the LO at the IF
pins lies 68 to 70 dB below the LO's 0.2 V EMF. The supply bench puts 10 mV
of ripple at 100 kHz and at 4 MHz in series with vdd, with the LO running
and no RF. The macro's layout is symmetric and these runs have no mismatch,
so their differential figures are floors set by the extraction's small
asymmetries, not a part's; the common-mode figures are real, and the IF pins
follow a supply ripple in common mode nearly in full, because the loads hang
from vdd, so the stage after the macro must reject common mode at the IF.

When the LO is applied to a macro that is already enabled (lo_start bench:
pd low throughout, the LO sine starting from zero at 50 ns), the coupling
capacitors carry the first full swing before the gates' DC settles, and the
gates rise 0.31 to 0.41 V above their steady high level. The conducting
switch's source follows its gate, so V_GS and V_GD stay at 1.23 V or less,
under the 1.95 V to which the kit documents its 1.8 V devices.

Curves
------

The curves were drawn from runs made on the drawn blocks before the third
round of simulator settings (design notes, "Simulator settings, third
round"), which moved the gains, noise figures and IIP3 by at most 0.05 dB.

.. image:: plot_gain_if.png

Conversion gain of the model at tt against the IF frequency, at the load
nodes and at the IF pins (``make plots``). The 3 pF load filter sets the
corner near 35 MHz.

.. image:: plot_twotone.png

Output tone and third-order product at the IF pins of the model at tt
against the input power of each of two tones 1 MHz apart (``make plots``).

.. image:: plot_noise.png

Parts of the noise factor at ss_hot, the corner with the highest noise
figure, from the noise bench (``make plots``): the RF part split into the
source, the Gm devices, their degeneration, the bleed and the bias
resistors, then the IF parts and the switches.

.. image:: plot_wakeup.png

IF output at tt as pd falls at 0.2 us, on the extracted blocks (``make
plots``).

.. image:: plot_compression.png

Conversion gain to the IF pins against the available RF power at the four
corners, on the macro's flat extraction (``make characteristics``, then
``make plots``).

.. image:: jarrah_quad_layout.png

The drawn macro (``make picture``): jq_lo_input at the top, jq_lo_driver and
jq_ifbuf below it, jq_core at the bottom with jq_bias to its right, and the
supply straps down both sides.

.. image:: jq_core_layout.png

The drawn core (``make picture``).

Power-down and wake-up
----------------------

With pd high every bias current stops, the limiter outputs rest low, and the
coupling capacitors hold about 0 V, so the quad gates stay between -0.20 V
and 1.80 V through power-down and wake-up. The macro then draws 0.91 uA at
most (ff_hot, 1.98 V, 125 C, with the LO applied). When pd falls the bias
loop is started by its injector within 0.065 us, and the IF reaches 1 dB of
its final amplitude within 0.63 us (ss_cold). The start-up injector turns
itself off once the loop runs. These figures come from the sign-off run, the
gate levels and the wake-up time from its wakeup bench, the current from its
sleep bench and the start-up time from its startup bench.

Behavioural model
-----------------

model/jq_mixer.va is Verilog-A for OpenVAF, built by ``make model``. It
holds the RF input as a resistance and capacitance across the pins with the
gates at kg times the pin voltage, a cubic transconductor (i = a1 v + a3 v^3)
on top of the rest current i0 of each side, the output admittance (go, co)
left on each quad source node, and a switch pair that takes gsw times its
source drive and never a negative current. A tanh commutator of the quad
gate difference over vx steers each side's current to the loads (rl to vdd
on each side, cl across them). The IF buffer is a fitted stage of gain b1
and cubic term b3 about the common mode vcm_if.

The linearity and model benches fit these parameters at their corner from
block simulations of the netlist that the run simulates. The quad gates are
held at the LO levels measured in a transient of the transistors.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block simulation
   * - a3/a1
     - DC sweep of vgm with vbleed held, each side's current from its load
       resistors, the pair taken as i(v) = I(V0 + v/2) - I(V0 - v/2), fitted
       in odd powers over 0.02 V of gate difference, within the span where
       both sides keep a tenth of their rest current
   * - rin, cin, kg, a1
     - .ac from the source EMF at 433.92 MHz
   * - gsw, go, co
     - .ac with 1 A between the quad source nodes, and the share of it that
       reaches the loads
   * - vx
     - DC sweep of the quad's gate difference about the crossing level
   * - rl, cl
     - .ac with 1 A between the load nodes at 4 MHz (rl) and 433.92 MHz (cl)
   * - i0, vs0
     - operating point with the quad gates held
   * - b1, b3, vcm_if
     - DC sweep of jq_ifbuf with the IF load, fitted over the peak swing at
       the load nodes of the model's own two-tone run

The model's two-tone run takes its LO from one period of the quad gate
waveform of the transistors, repeated. The model bench drives the model's
gates with the whole gate waveform of its own transistor run.

Not characterised
-----------------

Image rejection (the I/Q pair comes later), other IF loads, LO amplitudes
outside 0.2 to 1.2 Vpp, and mismatch in any figure but the LO leakage are not
characterised. The feedthrough and supply figures are those of the nominal,
symmetric layout. The noise figure is an estimate from .noise at two
operating points on the blocks' schematics with the core's extracted wiring,
because ngspice has no periodic noise analysis. The crossings of the
specification's ranges (ss with high R at 125 C, ff at 125 C and 1.62 V, ff
with high R at -40 C, ss at 1.98 V and -40 C) were run by ``make
crossings`` on the five drawn blocks, and every row held there but the
stretch supply row, which the specification bounds at tt alone.
