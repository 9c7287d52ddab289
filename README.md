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
window in which both switches of a pair conduct stays short. A beta-multiplier
bias with start-up and enable, and an nfet_01v8_lvt source-follower IF buffer
complete the macro. A power-down pin stops all current but leakage.

```
 lo_p,lo_n --> jq_limiter --lo_gp,lo_gn--> +------------- jq_core -------------+
                   ^    (AC-coupled)        | jq_gm + bleed -> jq_quad -> jq_load |--out_p,out_n--> jq_ifbuf --> if_p,if_n
 rf_p,rf_n ---------|---------------------> |                                     |                    ^
                    | vlo_dc                +---------^----------------^----------+                    |
 pd ----------> jq_bias --------------------------- vgm ------------ vbleed               nbias ------'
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

Every figure below comes from the schematic (transistors with junction areas
and estimated wire capacitance); none comes from the model or from an
extracted layout yet. Each was made by the sign-off run of this release,
`signoff run signoff/jarrah_quad.toml` as called by `make check`, at the four
corners of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high
R and C), ss_hot (1.62 V, 125 C, low R and C) and ff_hot (1.98 V, 125 C, low R
and C). The worst corner is given, with the spread over the corners.

| Row | Limit | Result, worst corner | Range over corners | Source |
|---|---|---|---|---|
| conversion gain to the IF pins, tt (function_tt) | at least 3 dB | 6.91 dB | tt only | schematic |
| conversion gain to the IF pins (function) | at least 3 dB | 4.86 dB at ss_hot | 4.86 to 7.03 dB | schematic |
| voltage conversion gain at the load nodes (gain) | at least 6 dB | 6.60 dB at ss_hot | 6.60 to 8.28 dB | schematic |
| DSB noise figure at 4 MHz (nf_dsb) | at most 15 dB | 9.89 dB at ss_hot | 8.11 to 9.89 dB | schematic estimate |
| DSB noise figure at 500 kHz (nf_dsb_500k, stretch) | at most 18 dB | 10.32 dB at ss_hot | 8.75 to 10.32 dB | schematic estimate |
| IIP3 (iip3) | at least -8 dBm | not measured, the model is not built | | model |
| model against transistors (model_gain) | at most 0.5 dB | not measured, the model is not built | | model |
| wake-up (wake) | at most 2 us | 0.56 us at ss_cold | 0.38 to 0.56 us | schematic |
| power-down current with LO (pd_current) | at most 5 uA | 0.15 uA at ff_hot | 0.0002 to 0.15 uA | schematic |
| LO leakage, worst of 20 mismatch samples (lo_leakage) | at most -55 dBm | -86.8 dBm at tt | tt only | schematic |
| supply current (supply, supply_stretch) | at most 6 mA, stretch 4 mA | 3.55 mA | tt only | schematic |
| bias start-up (bias_startup) | at most 1 us | 0.038 us at ss_cold | 0.021 to 0.038 us | schematic |
| limiter phase margin (limiter_pm) | at least 45 deg | 71.3 deg at ss_hot | 71.3 to 88.6 deg | schematic |

The noise figure is an estimate, because ngspice has no periodic noise
analysis. The noise bench combines .noise runs at a steady point (quad gates
held at the LO high and low levels measured in a transient) and at the
crossing level, weighted by the switching window, and sorts each device's
density by instance name. The supply current at the other corners is 2.43 mA
(ss_cold), 4.71 mA (ss_hot) and 5.51 mA (ff_hot); the specification bounds it
at tt only.

The noise and wake benches also print the design margins of the plan in the
same run. The conducting switch keeps V_DS - V_DSAT - 0.1 V of at least
0.04 V (ss_hot), and the Gm device keeps V_DS - V_DSAT of at least 0.05 V at
the LO crossing (ss_hot). The quad gates stay between -0.11 V (ss_hot) and
1.72 V (ff_hot) through power-down and wake-up.

Open items stand in `signoff/pending`: the Verilog-A model with its linearity
and model benches, the layout of jq_core with the benches that must take its
extraction, the planted model and layout faults, the crossing runs and the
datasheet plots. Until they are built the verdict is SIGNOFF OPEN, which is
not a sign-off.

## Design files

| Path | Contents |
|---|---|
| `cells/jarrah_quad.spice` | top level, connecting the blocks, with the estimated wire capacitance between them (hand-written) |
| `cells/jq_limiter.spice`, `cells/jq_ifbuf.spice` | LO limiter and IF buffer (hand-written) |
| `cells/jq_gm.spice`, `jq_quad.spice`, `jq_load.spice`, `jq_core.spice`, `jq_bias.spice` | transconductor with bleed, switching quad, loads, the core that will be drawn, and the bias; typed out by `cells/make_cells.tcl` from its size parameters, because they repeat unit devices |
| `benches/` | ngspice decks, the shared source and load fixture, and the Tcl noise and wake-up measurements |
| `tcl/jqmeasure/` | measurement package: ngspice file readers, noise-figure estimator, switch-pair, slope, tone and wake-up measurements |
| `tests/` | tests of the measurement package; their inputs in `tests/cases/`, where two small decks are simulated into `build/cases` by `tests/make_cases.tcl` before each test run; the planted faults in `tests/faults/` |
| `doc/` | design review and design notes |

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does
not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the list of open items
in `signoff/pending`, with its reason. The configuration is
`signoff/jarrah_quad.toml`, which includes the locked limits in
`signoff/jarrah_quad.limits.toml`.

The test command is `make check`. It runs the measurement package's tests
(`tclsh tests/all.tcl`) and then `signoff run signoff/jarrah_quad.toml`.
`.ci/run` installs what it needs, prints the open items and runs `make check`.

| Target | Action |
|---|---|
| `make build` | rebuilds the generated cells and compares them with the committed ones |
| `make sim` | conversion bench at one corner (`CORNER=tt` by default) |
| `make interferer` | two -25 dBm interferers at ss_cold, printing the lowest switch-pair feed |
| `make test` | tests of the measurement package |
| `make check` | tests, then the whole sign-off run |
| `make pending` | prints the open items |

## Tools

The sign-off and the benches need signoff, ngspice, tclsh 8.6 with tcltest,
GNU make, patch and cmp, and the SKY130 PDK under `$PDK_ROOT`. `.ci/run`
installs make, patch, Tcl and diffutils from the distribution where they are
missing. Magic, Netgen, KLayout and OpenVAF will be needed for the layout and
the model, which are not built yet.
