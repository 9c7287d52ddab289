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
ripple out of the IF buffer. jq_core, the transconductor, quad, loads and
their capacitors, is drawn common-centroid in Magic and signed off on its
extraction. A Verilog-A model of the core and the buffer, fitted at each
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

The figures below come from `signoff run signoff/jarrah_quad.toml` (the
sign-off run) and `signoff run signoff/jq_core.toml` (the core's run) of this
release, as called by `make check` in the CI run below, at the four corners of the
specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C),
ss_hot (1.62 V, 125 C, low R and C) and ff_hot (1.98 V, 125 C, low R and C).
The worst corner is given, with the spread over the corners.

jq_core is drawn, and every deck of both runs simulates the jq_core netlist
that Magic extracts from the layout in the same run (capacitance only), with
the limiter cells, the bias and the IF buffer as schematics. The noise bench is the
exception: its estimator sorts each device's noise by the schematic's
instance names, so it simulates jq_core's schematic and adds every
capacitance of the core's extraction between named nets on the schematic's
nodes, couplings kept, without the metal3 to metal4 overlap over each MIM
that Magic counts again beside the MIM device. The wiring of the unit source
nodes and resistor middle nodes, which have no name in the extraction and no
node in the schematic, is left out and printed as `wire_unnamed_ff`.
signoff labels a figure "on the schematic" whenever any block of its netlist
is a schematic, so its table says so for the rows below that use the
extracted core too; the core's run, which holds the gain row on the extracted
core with no other row, says "extracted netlists".

| Row | Limit | Result, worst corner | Range over corners | Netlist of jq_core |
|---|---|---|---|---|
| conversion gain to the IF pins, tt (function_tt) | at least 3 dB | 7.28 dB | tt only | extracted |
| conversion gain to the IF pins (function) | at least 3 dB | 5.74 dB at ss_hot | 5.74 to 7.69 dB | extracted |
| voltage conversion gain at the load nodes (gain) | at least 6 dB | 7.11 dB at ss_hot | 7.11 to 9.05 dB | extracted, in both runs |
| DSB noise figure at 4 MHz (nf_dsb) | at most 15 dB | 9.98 dB at ss_hot | 7.68 to 9.98 dB | schematic with extracted wiring, estimate |
| DSB noise figure at 500 kHz (nf_dsb_500k, stretch) | at most 18 dB | 10.45 dB at ss_hot | 8.09 to 10.45 dB | schematic with extracted wiring, estimate |
| IIP3 at the IF pins (iip3) | at least -8 dBm | -0.79 dBm at ss_hot | -0.79 to 3.07 dBm | model, fitted on the extracted core |
| model against transistors (model_gain) | at most 0.5 dB | 0.17 dB at ff_hot | 0.07 to 0.17 dB | model against extracted |
| wake-up (wake) | at most 2 us | 0.56 us at ss_cold | 0.44 to 0.56 us | extracted |
| power-down current with LO (pd_current) | at most 5 uA | 0.16 uA at ff_hot | 0.0002 to 0.16 uA | extracted |
| LO leakage, worst of 20 mismatch samples (lo_leakage) | at most -55 dBm | -82.9 dBm at tt (sample 8) | tt only | extracted |
| supply current (supply, supply_stretch) | at most 6 mA, stretch 4 mA | 3.71 mA | tt only | extracted |
| bias start-up (bias_startup) | at most 1 us | 0.053 us at ss_cold | 0.027 to 0.053 us | extracted |
| limiter phase margin (limiter_pm) | at least 45 deg | 71.3 deg at ss_hot | 71.3 to 88.6 deg | not in the bench |

The model's parameters come from block simulations of the run's own netlist
at the same corner, inside the linearity and model benches (`benches/model_fit.tcl`).
The linearity bench also prints the model's IIP3 at the load nodes (-0.45
dBm at worst, ss_hot) and the RF and LO input impedances. The linearity_records
bench, which `make plots` runs, writes the model's two-tone and
IF-frequency records for the datasheet's plots.

The noise figure is an estimate, because ngspice has no periodic noise
analysis. The noise bench combines .noise runs at a steady point (quad gates
held at the LO high and low levels measured in a transient) and at the
crossing level, weighted by the switching window. The supply current at the
other corners is 2.69 mA (ss_cold), 4.92 mA (ss_hot) and 5.60 mA (ff_hot);
the specification bounds it at tt only. The conversion bench also prints the
IF buffer's sink margin V_DS - V_DSAT, 0.18 V at worst (ss_hot). The four
planted faults of the sign-off run and the layout fault of the core's run
are caught. One of them, `tests/faults/gm_replica_full_unit.patch`, draws
the Gm replica as a whole unit in place of half of one; the switches are
then left with a quarter of their rest current and clip on small signals,
and the model's IIP3 falls to -14.4 dBm at tt and -15.4 dBm at ss_cold.

The noise bench also prints the design margins of the plan. The conducting
switch keeps V_DS - V_DSAT - 0.1 V of at least 0.055 V, and the Gm device
keeps V_DS - V_DSAT of at least 0.045 V at the LO crossing, both at ss_hot.
The quad gates stay between -0.17 V (ss_hot) and 1.73 V (ff_hot) through
power-down and wake-up.

Outside the sign-off run, `make twotone` runs two tones of -25 dBm available
each, 1 MHz apart, on the extracted core at the four corners, and `make
crossings` runs each block's shortest bench at the four crossings of the
specification's ranges (ss with high R at 125 C and 1.62 V, ff with low R at
125 C and 1.62 V, ff with high R at -40 C and 1.98 V, ss with low R at -40 C
and 1.98 V). Their figures are recorded in `doc/design_notes.rst`.
In the two-tone runs the IIP3 at the IF pins is -0.11 dBm at worst (ss_hot)
and 1.78 dBm at tt, and at the load nodes -0.38 dBm at worst (ss_cold); the
IF pins lie within 0.46 dB of the load nodes at every corner. The model lies
within 0.80 dB of them at every corner, at both places; its transconductor
cubic is fitted over the small-signal span, which was chosen by that
agreement (design notes, R3-4). At the crossings every row held, with the
gain at the load nodes at 7.69 dB or more, the IF buffer's sink margin at
0.22 V or more, and the stretch supply row missed only at ff with 1.62 V and
125 C (4.82 mA), which the specification bounds at tt alone.

CI, `.ci/run` on a clean clone beside the checkout with an empty HOME and
pinned to two cores (`taskset -c 0,1 bash .ci/run`), was green in 21.9
minutes of wall time and took 42.6 CPU-minutes (user plus system) at commit
d3f9a0c; the figures above are those of that run. Its circuits, benches and
settings are those of this release. The CPU time of each run folder, from
the CI run of commit da25e19 with the same benches, is tabled in
`doc/design_notes.rst`.

`signoff/pending` holds no row of either sign-off run. It lists, under keys
of the project's own that signoff does not judge, the parts that are not
built yet: the layouts, configurations and locked rows of jq_lo_input,
jq_lo_driver, jq_bias, jq_ifbuf and the drawn top cell, and the I/Q pair.

## Layout

![jq_core](doc/jq_core_layout.png)

jq_core is drawn by `layout/jq_core.tcl` from the kit's device generators,
and measures 100.8 um by 95.5 um, an area of 9625 um2 (jq_core.area_um2 in
the core's run). The input capacitors and the vgm decoupling capacitor form
the bottom row, with the gate bias resistors above them. The Gm units stand
in two ABBA rows, mirrored, each unit over its own degeneration segment and
with a dummy at each end. The bleed sources form two ABBA rows in one n-well.
The quad's 32 units stand in two rows (ABCDABCD DCBADCBA over CDABCDAB
BADCBADC), so that all four switch centroids coincide and each LO phase and
each output see the same neighbours. In each row the drains run on the outer
tracks and the outputs on the inner ones, with the outputs swapped between
the rows and a vss track on each side of each row, so that each drain lies
beside each output once; `tests/core_symmetry.test` reads the extraction of
`make extract` and holds the four drain-output couplings within 0.5 fF of
each other (11.08 to 11.23 fF) and the two outputs' LO couplings within
0.3 fF (1.763 and 1.738 fF). The loads are interdigitated (dummy, P,
N, N, P, dummy), and the filter capacitors sit symmetrically beside the quad.
The LO lines leave at the top edge and never cross the RF or gate wiring, so
no shield was needed. The extraction of the core's run finds no capacitance
from lo_gp or lo_gn to rf_p, rf_n or the Gm gates. `make picture` renders the layout to the PNG
above.

## Design files

| Path | Contents |
|---|---|
| `cells/jarrah_quad.spice` | top level, connecting the blocks, with the estimated wire capacitance between them (hand-written) |
| `cells/jq_lo_input.spice`, `cells/jq_lo_driver.spice` | the LO limiter's input cell (first stages, second inverters, pd complement) and driver cell (output stages, keepers, coupling capacitors, gate bias, clamps) (hand-written) |
| `cells/jq_ifbuf.spice` | IF buffer (hand-written) |
| `cells/jq_gm.spice`, `jq_quad.spice`, `jq_load.spice`, `jq_core.spice`, `jq_bias.spice` | transconductor with bleed, switching quad, loads, the drawn core with its filter and decoupling capacitors, and the bias; typed out by `cells/make_cells.tcl` from its size parameters, because they repeat unit devices |
| `layout/jq_core.tcl` | Magic script that draws jq_core from the kit's device generators and writes `build/layout/jq_core.gds`; its sizes are set once at its top, under the names of `cells/make_cells.tcl` |
| `layout/render.py` | renders the built layout to `doc/jq_core_layout.png` with KLayout's Python module |
| `model/jq_mixer.va` | Verilog-A model of jq_core and the IF buffer, compiled by OpenVAF into `build/model/jq_mixer.osdi` |
| `benches/` | ngspice decks, the shared source and load fixture, the Tcl noise and wake-up measurements, and the linearity and model benches with their shared parameter fit (`model_fit.tcl`) |
| `tcl/jqmeasure/` | measurement package: the one deck runner of the noise and model benches, ngspice file readers, noise-figure estimator, switch-pair, slope, tone and wake-up measurements, the reader of extracted wiring capacitance, and the model's fits (odd-power and pair fits, small-signal parameters, intercept) |
| `tests/` | tests of the measurement package; their inputs in `tests/cases/`, where two small decks are simulated into `build/cases` by `tests/make_cases.tcl` before each test run; the planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the copies of their locked limits and the open items |
| `crossings/jarrah_quad.toml` | the crossing corners, kept outside `signoff/` so that the sign-off run does not take them |
| `doc/` | datasheet, design review, design notes, the plots and the layout picture; `doc/plots.tcl` writes the plots |

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does
not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the list of open items
in `signoff/pending`, with its reason. There are two configurations:
`signoff/jq_core.toml` (kind analog) holds the drawn core to DRC in KLayout's
deck and Magic, to LVS against its schematic and to the gain row on its
extraction, and `signoff/jarrah_quad.toml` (kind models) holds the whole
macro to every row of the specification. Each includes its locked limits
(`signoff/jq_core.limits.toml`, `signoff/jarrah_quad.limits.toml`).

The test command is `make check`. It rebuilds and compares the generated
cells, compiles the model, draws the layout, runs the measurement package's tests (`tclsh
tests/all.tcl`) and then `signoff run signoff/jq_core.toml` and `signoff run
signoff/jarrah_quad.toml`. `.ci/run` installs what it needs, prints the open
items and runs `make check`.

| Target | Action |
|---|---|
| `make build` | rebuilds the generated cells and compares them with the committed ones |
| `make model` | compiles the Verilog-A model with OpenVAF |
| `make layout` | draws jq_core into `build/layout/jq_core.gds` |
| `make extract` | extracts the drawn core's capacitance with signoff, for the core's symmetry test |
| `make picture` | renders the layout to `doc/jq_core_layout.png` |
| `make sim` | conversion bench at one corner (`CORNER=tt` by default) |
| `make interferer` | two -25 dBm interferers at ss_cold on the schematic, printing the lowest switch-pair feed |
| `make twotone` | two -25 dBm tones 1 MHz apart at the four corners, printing the IIP3 and IM3 at the load nodes and the IF pins, and IM2 |
| `make crossings` | each block's shortest bench at the four crossings, with a summary that fails on a failed run or a missed row (use `-j2` at most) |
| `make test` | extracts the core, then runs the tests of the measurement package and the core's wiring symmetry test |
| `make check` | all of the above that CI runs, then both sign-off runs |
| `make plots` | runs the linearity_records bench at tt, the noise bench at ss_hot and the wakeup bench at tt, and writes the datasheet's plots (installs gnuplot-nox) |
| `make pending` | prints the open items |

## Tools

The sign-off and the benches need signoff, ngspice, OpenVAF, Magic, Netgen,
KLayout, tclsh 8.6 with tcltest, GNU make, patch and cmp, and the SKY130 PDK under
`$PDK_ROOT`. `.ci/run` installs make, patch, Tcl and diffutils from the
distribution where they are missing and stops if another tool is missing.
`make picture` needs KLayout's Python module (`$PYTHON_EXE`), and `make plots`
needs gnuplot, which it installs from Debian's gnuplot-nox.
