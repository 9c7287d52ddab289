# jarrah-quad

jarrah-quad is a double-balanced Gilbert-cell downconversion mixer macro for the
433.92 MHz receiver of an automotive remote-keyless-entry and tyre-pressure chip,
built at transistor level on SKY130 for a 1.62 to 1.98 V supply and -40 to 125 C.
A 429.92 MHz LO (low-side injection) converts the RF input to a 4 MHz IF. The
design is a noise-optimal switching quad: a resistively degenerated
pseudo-differential transconductor feeds an nfet_01v8 switching quad through
pfet bleed sources that carry part of the transconductor current, so the
switches and their res_high_po loads carry less current for the same gain. An
AC-coupled, self-biased CMOS limiter squares the LO with fast edges, so the
window in which both switches of a pair conduct stays short. The limiter is
two cells: jq_lo_input (the AC-coupled, self-biased first stages, the second
inverters and the pd complement) and jq_lo_driver (the output stages with
their keepers, coupling capacitors, gate bias and clamps), which the drawn
macro and the I/Q variant reuse. A beta-multiplier
bias with start-up and enable, and an nfet_01v8_lvt source-follower IF buffer
complete the macro. A power-down pin stops all current but leakage. A
3 pF kit capacitor across the load nodes keeps the sum product and the LO
ripple out of the IF buffer. Every block is drawn in Magic from the kit's
device generators with the matching that it needs and signed off on its own
extraction, and the top cell places the five blocks, wires them and is
handed over as a hard macro of 171.4 um by 191.05 um with a LEF of class
BLOCK. A Verilog-A model of the core and the buffer, fitted at each
corner from block simulations of the transistors, gives the third-order
intercept. jarrah-quad has no digital logic: pd drives the blocks' enables
directly, so there is no RTL, Icarus testbench or OpenROAD flow. The
datasheet is `doc/datasheet.rst`.

```
 lo_p,lo_n --> jq_lo_input --ck_p,ck_n--> jq_lo_driver --lo_gp,lo_gn--> +------------- jq_core -------------+
                  ^  (AC-coupled)              ^   ^                     | jq_gm + bleed -> jq_quad -> jq_load |--out_p,out_n--> jq_ifbuf --> if_p,if_n
 rf_p,rf_n -------|---------------------------- |---|-------------------> |                                     |                    ^
                  | pd                      pdb |   | vlo_dc              +---------^----------------^----------+                    |
 pd --------------+---------------> jq_bias ----+---+----------------------------- vgm ------------ vbleed              nbias ------'
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd | input | power-down, active high, CMOS levels |
| rf_p, rf_n | input | RF from a 200 ohm differential source, AC-coupled inside |
| lo_p, lo_n | input | LO sine, 0.4 Vpp differential through 50 ohm a side, AC-coupled inside |
| if_p, if_n | output | IF, drives 2 pF and 20 kohm between the pins |

## Results

The figures below come from the sign-off runs of this release, as called by
`make check` in the CI run below, at the four corners of the specification:
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V,
125 C, low R and C) and ff_hot (1.98 V, 125 C, low R and C). The worst
corner is given, with the spread over the corners.

`signoff run signoff/jarrah_quad.toml` (the sign-off run) holds the whole
macro to every row of the specification. It lists the five drawn blocks with
their layouts, so every deck of it simulates the netlists that Magic extracts
from the blocks' layouts in the same run (capacitance only), joined by
`cells/jarrah_quad.spice`, whose wire capacitors hold the top cell's extracted
wiring between the blocks. The noise bench is the exception: its estimator
sorts each device's noise by the schematic's instance names, so it simulates
every block's schematic and adds every capacitance of the core's extraction
between named nets on the schematic's nodes, couplings kept, without the
metal3 to metal4 overlap over each MIM that Magic counts again beside the MIM
device. Each drawn block also has a run of its own (`signoff run
signoff/BLOCK.toml`, kind analog) that holds it to DRC in KLayout's deck and
in Magic, to LVS against its schematic and to one row on its extraction with
the drawn core, and the top cell's run (`signoff run
signoff/jarrah_quad_macro.toml`) holds the whole macro to DRC, LVS, the LEF
check and the typical gain on its flat extraction.

| Row | Limit | Result, worst corner | Range over corners | Netlist |
|---|---|---|---|---|
| conversion gain to the IF pins, tt (function_tt) | at least 3 dB | 7.38 dB | tt only | extracted blocks |
| conversion gain to the IF pins (function) | at least 3 dB | 5.74 dB at ss_hot | 5.74 to 7.72 dB | extracted blocks |
| voltage conversion gain at the load nodes (gain) | at least 6 dB | 7.11 dB at ss_hot | 7.11 to 9.07 dB | extracted blocks |
| DSB noise figure at 4 MHz (nf_dsb) | at most 15 dB | 9.95 dB at ss_hot | 7.68 to 9.95 dB | schematics with the core's extracted wiring, estimate |
| DSB noise figure at 500 kHz (nf_dsb_500k, stretch) | at most 18 dB | 10.41 dB at ss_hot | 8.07 to 10.41 dB | schematics with the core's extracted wiring, estimate |
| IIP3 at the IF pins (iip3) | at least -8 dBm | -1.39 dBm at ss_hot | -1.39 to 3.11 dBm | model, fitted on the extracted blocks |
| model against transistors (model_gain) | at most 0.5 dB | 0.19 dB at ff_hot | 0.11 to 0.19 dB | model against the extracted blocks |
| supply current (supply, supply_stretch) | at most 6 mA, stretch 4 mA | 3.90 mA | tt only | extracted blocks |
| wake-up (wake) | at most 2 us | 0.63 us at ss_cold | 0.44 to 0.63 us | extracted blocks |
| power-down current with LO (pd_current) | at most 5 uA | 0.91 uA at ff_hot | 0.0003 to 0.91 uA | extracted blocks |
| LO leakage, worst of 20 mismatch samples (lo_leakage) | at most -55 dBm | -79.7 dBm (sample 2) | tt only | extracted blocks |
| bias start-up (bias_startup) | at most 1 us | 0.065 us at ss_cold | 0.032 to 0.065 us | extracted blocks |
| limiter phase margin (limiter_pm) | at least 45 deg | 68.9 deg at ss_cold | 68.9 to 87.3 deg | schematic of the first stage |

Each block's run and the top cell's run hold one row on the drawn block:

| Run | Row | Limit | Result, worst corner | Range over corners | Netlist |
|---|---|---|---|---|---|
| `signoff/jq_core.toml` | gain | at least 6 dB | 7.11 dB at ss_hot | 7.11 to 9.08 dB | jq_core extracted |
| `signoff/jq_lo_input.toml` | pd_current | at most 5 uA | 0.88 uA at ff_hot | 0.00025 to 0.88 uA | jq_lo_input and jq_core extracted |
| `signoff/jq_lo_driver.toml` | gain | at least 6 dB | 7.09 dB at ss_hot | 7.09 to 9.06 dB | jq_lo_driver and jq_core extracted |
| `signoff/jq_ifbuf.toml` | function | at least 3 dB | 5.74 dB at ss_hot | 5.74 to 7.73 dB | jq_ifbuf and jq_core extracted |
| `signoff/jq_bias.toml` | bias_startup | at most 1 us | 0.065 us at ss_cold | 0.032 to 0.065 us | jq_bias and jq_core extracted |
| `signoff/jarrah_quad_macro.toml` | function_tt | at least 3 dB | 7.38 dB | tt only | the macro extracted flat |

The model's parameters come from block simulations of the run's own netlist
at the same corner, inside the linearity and model benches
(`benches/model_fit.tcl`). The linearity bench also prints the model's IIP3
at the load nodes (-1.03 dBm at worst, ss_hot) and the RF and LO input impedances. The
noise figure is an estimate, because ngspice has no periodic noise analysis.
The noise bench combines .noise runs at a steady point (quad gates held at
the LO high and low levels measured in a transient) and at the crossing
level, weighted by the switching window. The supply current at the other
corners is 2.80 mA (ss_cold), 5.04 mA (ss_hot) and 5.76 mA (ff_hot); the specification bounds it at tt only. The
core's run prints the IF buffer's sink margin V_DS - V_DSAT on the buffer's
schematic, 0.16 V at worst (ss_hot); the extraction is capacitance only, so the
drawn buffer keeps the same operating point.

The planted faults are caught: in the sign-off run the LO pair crossed in the
core's generator, cell and layout (function_tt), the Gm replica drawn as a
whole unit in the bias's generator, cell and layout (iip3, the model's IIP3
falls to -14.4 dBm at tt on the drawn bias (a single linearity run of the faulted copy)) and the doubled switching window in the noise
estimator (its known-answer test); in the bias's run the start-up device left
unconnected (bias_startup); in the core's run one load resistor drawn a
segment short (LVS).

The noise bench also prints the design margins of the plan: the conducting
switch keeps V_DS - V_DSAT - 0.1 V of at least 0.033 V, and the Gm
device keeps V_DS - V_DSAT of at least 0.012 V (both at ss_hot) at the LO crossing. The
quad gates stay between -0.20 V (ss_hot) and 1.80 V (ff_hot) through power-down
and wake-up; the wake run's 100 ps step reads these extremes up to 55 mV further
out than a 50 ps step.

The characteristics that a receiver team asks for are run by `make
characteristics` on the macro's flat extraction at the four corners, outside
CI, and are given with their curves in the datasheet: the input 1 dB
compression point, the gain against LO amplitude, the LO-to-IF and RF-to-IF
feedthrough, the supply rejection, and the quad gates' peak when the LO
starts on an enabled macro. `make twotone` (two tones of -25 dBm 1 MHz apart
at the four corners), `make crossings` (each block's shortest bench at the
four crossings of the specification's ranges) and `make crossing-linearity`
(the model against the two-tone runs at the crossings) are recorded in
`doc/design_notes.rst`, with the release that each ran on.

CI of commit 9f533d4, whose later commits change only the records, ran
`.ci/run` on a clean clone beside the checkout with an empty HOME, pinned to
two cores (`taskset -c 0,1 bash .ci/run`) on an otherwise idle machine. It
passed the tests (204) and all seven sign-off runs with SIGNOFF PASS in 50.9
minutes of wall time and 92.4 CPU-minutes (user plus system), within the
plan's 100. The figures above are those of that run. CI of the commit before,
with the same figures but the leakage samples, took 55.0 minutes and 101.2
CPU-minutes, which shows this machine's spread from run to run. The simulator settings
behind that time were chosen by comparison with tighter ones, and the CPU
time of each run is tabled, in `doc/design_notes.rst`.

`signoff/pending` holds no row of any sign-off run. It lists, under a key of
the project's own that signoff does not judge, the one part that is not built
yet, the I/Q pair.

## Layout

![jarrah_quad](doc/jarrah_quad_layout.png)

The top cell, drawn by `layout/jarrah_quad.tcl`, measures 171.4 um by
191.05 um, an area of 32745 um2 (jarrah_quad.area_um2 in the top cell's
run). It places jq_core low on the macro's axis with RF entering at the
bottom edge on metal4, and above it, on the same axis, jq_ifbuf, jq_lo_driver
and jq_lo_input, whose LO inputs enter at the top edge. jq_bias stands to the
right of the core. The core's outputs run straight up into the buffer, and
the two LO lines come down beside the buffer and step in to the core's gates,
mirrored, with equal lengths; no LO route passes over the RF or Gm gate
wiring. The IF outputs leave on metal2 at the left and right edges, under the
LO lines. vss and vdd run as 3 um metal3 straps down both sides, vss outside
with substrate taps along it and a tapped metal1 rail along the bottom edge,
vdd inside with a metal2 rail along the top edge, and every block's rails
reach them. Every port is a labelled pin on the macro's edge, and `lef write
-pinonly` gives a LEF of class BLOCK (`build/layout/jarrah_quad.lef`) with
every other shape as an obstruction on li1 to metal4.

Each block is drawn by its own script, which the top cell's script sources
into the same Magic session, so that the generated device cells of two blocks
never share a name:

| Block | Size | Matching |
|---|---|---|
| jq_core | 100.8 x 95.5 um | Gm units in two mirrored ABBA rows, each over its own degeneration segment, with dummies; bleed sources in two ABBA rows in one n-well; the quad's 32 units in two rows (ABCDABCD DCBADCBA over CDABCDAB BADCBADC), all four switch centroids together; interdigitated loads; drains on the outer tracks and outputs on the inner ones, swapped between the rows, with vss tracks beside each row |
| jq_lo_input | 92.0 x 25.95 um | the p and n chains mirrored about the axis with the same units and wiring; the pd inverter on the axis; the feedback resistors in identical rows |
| jq_lo_driver | 92.0 x 27.8 um | the chains mirrored; the cross-coupled keepers on the axis beside the chains they drive; coupling and shunt MIMs mirrored, with equal routes to lo_gp and lo_gn |
| jq_bias | 47.6 x 73.6 um | the 1:8 pair in one row with the single unit at the centroid; the pfet mirror units interdigitated, each replica under the units that feed it; resistor rows with end dummies; the start-up 15.6 um from the reference row |
| jq_ifbuf | 60.05 x 23.3 um | followers (dummy, p n n p p n n p, dummy) and sinks (dummy, p n n p p n n p p n, diode, n p p n n p p n n p, dummy) in two interdigitated rows, the nbias diode at the centre of the sinks |

`tests/core_symmetry.test` reads the core's extraction of `make extract` and
holds its four drain-output couplings within 0.5 fF of each other and its two
outputs' LO couplings within 0.3 fF, and `tests/top_wiring.test` holds the
top level's wire capacitors within 10% or 2 fF of the top cell's flat
extraction, less the capacitance of the block ports on each net. `make
picture` renders the core and the macro to `doc/jq_core_layout.png` and
`doc/jarrah_quad_layout.png`.

## Design files

| Path | Contents |
|---|---|
| `cells/jarrah_quad.spice` | top level, connecting the blocks, with the wire capacitance of the top cell's extraction on each net between them (hand-written) |
| `cells/jq_lo_input.spice`, `cells/jq_lo_driver.spice` | the LO limiter's input cell (first stages, second inverters, pd complement) and driver cell (output stages, keepers, coupling capacitors, gate bias, clamps) (hand-written) |
| `cells/jq_ifbuf.spice` | IF buffer with the nbias diode, in units of the drawn fingers (hand-written) |
| `cells/jq_gm.spice`, `jq_quad.spice`, `jq_load.spice`, `jq_core.spice`, `jq_bias.spice` | transconductor with bleed, switching quad, loads, the drawn core with its filter and decoupling capacitors, and the bias; typed out by `cells/make_cells.tcl` from its size parameters, because they repeat unit devices |
| `layout/jq_core.tcl`, `jq_lo_input.tcl`, `jq_lo_driver.tcl`, `jq_bias.tcl`, `jq_ifbuf.tcl` | one Magic script a block, drawing it from the kit's device generators into `build/layout/BLOCK.gds`; sizes set once at the top of each |
| `layout/jarrah_quad.tcl` | the top cell: the five blocks in one session, their wiring, the supply straps and the pins, written to `build/layout/jarrah_quad.gds` with its LEF |
| `layout/draw.tcl` | the drawing helpers that the scripts share (areas, vias, taps, pins, placement) |
| `layout/render.py` | renders a built layout to a PNG with KLayout's Python module |
| `model/jq_mixer.va` | Verilog-A model of jq_core and the IF buffer, compiled by OpenVAF into `build/model/jq_mixer.osdi` |
| `benches/` | ngspice decks, the shared source and load fixture, the Tcl noise, wake-up, start-up and characteristic measurements, and the linearity and model benches with their shared parameter fit (`model_fit.tcl`) |
| `tcl/jqmeasure/` | measurement package: the deck runner, ngspice file readers, noise-figure estimator, switch-pair, slope, tone, wake-up and settling measurements, compression point and flat range of a sweep, the readers of extracted wiring capacitance, and the model's fits |
| `tests/` | tests of the measurement package, the core's symmetry and the top level's wiring; their inputs in `tests/cases/`, where two small decks are simulated into `build/cases` by `tests/make_cases.tcl` before each test run; the planted faults in `tests/faults/` |
| `signoff/` | the seven sign-off configurations, the copies of their locked limits and the open items |
| `crossings/jarrah_quad.toml` | the crossing corners, kept outside `signoff/` so that the sign-off run does not take them |
| `doc/` | datasheet, design review, design notes, the plots and the layout pictures; `doc/plots.tcl` writes the plots |

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does
not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the list of open items
in `signoff/pending`, with its reason. There are seven configurations, each
including its locked limits (`signoff/NAME.limits.toml`):

| Configuration | Kind | Cells | Row |
|---|---|---|---|
| `signoff/jq_core.toml` | analog | jq_core | gain |
| `signoff/jq_lo_input.toml` | analog | jq_lo_input, jq_core | pd_current |
| `signoff/jq_lo_driver.toml` | analog | jq_lo_driver, jq_core | gain |
| `signoff/jq_ifbuf.toml` | analog | jq_ifbuf, jq_core | function |
| `signoff/jq_bias.toml` | analog | jq_bias, jq_core | bias_startup |
| `signoff/jarrah_quad_macro.toml` | analog | jarrah_quad, flat, with its LEF | function_tt |
| `signoff/jarrah_quad.toml` | models | the five drawn blocks | every row of the specification |

A block's run lists the drawn core beside the block, so that its row is
simulated on both extractions; the decks include the other blocks'
schematics. The top cell's LVS matches it against `build/lvs/jarrah_quad.spice`,
which `make layout` writes from `cells/jarrah_quad.spice` without its wire
capacitors, because LVS refuses ideal capacitors and the layout holds that
wiring itself.

The test command is `make check`. It rebuilds and compares the generated
cells, compiles the model, draws the layout, extracts every drawn cell, runs
the tests (`tclsh tests/all.tcl`) and then every sign-off run. `.ci/run`
installs what it needs, prints the open items and runs `make check`.

| Target | Action |
|---|---|
| `make build` | rebuilds the generated cells and compares them with the committed ones |
| `make model` | compiles the Verilog-A model with OpenVAF |
| `make layout` | draws every block and the top cell into `build/layout`, with the LEF, and writes the top level's LVS netlist |
| `make extract` | extracts every drawn cell's capacitance with signoff, for the symmetry and wiring tests |
| `make picture` | renders the core and the macro to `doc/jq_core_layout.png` and `doc/jarrah_quad_layout.png` |
| `make sim` | conversion bench at one corner (`CORNER=tt` by default) |
| `make interferer` | two -25 dBm interferers at ss_cold on the schematic, printing the lowest switch-pair feed |
| `make twotone` | two -25 dBm tones 1 MHz apart at the four corners, printing the IIP3 and IM3 at the load nodes and the IF pins, and IM2 |
| `make crossings` | each block's shortest bench at the four crossings, with a summary that fails on a failed run or a missed row (use `-j2` at most) |
| `make crossing-linearity` | the twotone and linearity benches at the four crossings |
| `make characteristics` | the compression, LO drive, feedthrough, supply ripple and LO start benches on the macro's flat extraction at the four corners |
| `make test` | extracts every drawn cell, then runs the tests |
| `make check` | all of the above that CI runs, then every sign-off run |
| `make plots` | runs the linearity_records bench at tt, the noise bench at ss_hot and the wakeup bench at tt, and writes the datasheet's plots from them and from `make characteristics` (installs gnuplot-nox) |
| `make pending` | prints the open items |

## Tools

The sign-off and the benches need signoff, ngspice, OpenVAF, Magic, Netgen,
KLayout, tclsh 8.6 with tcltest, GNU make, patch and cmp, and the SKY130 PDK under
`$PDK_ROOT`. `.ci/run` installs make, patch, Tcl and diffutils from the
distribution where they are missing and stops if another tool is missing.
`make picture` needs KLayout's Python module (`$PYTHON_EXE`), and `make plots`
needs gnuplot, which it installs from Debian's gnuplot-nox.
