# jqmeasure

jqmeasure is the Tcl package (`package require jqmeasure 1.0`, namespace `::jqmeasure`) that turns ngspice output into the jarrah-quad figures that a SPICE measure cannot give: the DSB noise-figure estimate, the switching-pair figures V_x and kappa, the LO slope at the quad gates, IF tone amplitudes, the wake-up time, the wiring capacitance of an extracted netlist and the parameters of the mixer model. Add the `tcl` folder of the project to `auto_path` to load it. Every procedure raises a Tcl error on a missing, garbled or incomplete input and never returns a placeholder value in place of a figure. The tests are run by `tclsh tests/all.tcl`.

## Reading ngspice output

| Procedure | Returns |
|---|---|
| `read_raw file` | dict keyed by plot number (1, 2, ...) of plot dicts with `title`, `date`, `commands`, `plotname`, `flags` (real or complex), `points`, `names` (variables in file order, the scale first), `types` and `vectors` (name to list; a complex value is a `{re im}` pair) |
| `plot_vector plot name` | one vector of a plot |
| `write_raw file plots ?title?` | writes plots in the same form as an ngspice ASCII raw file |
| `read_table file ?-layout auto\|pairs\|single? ?-names list?` | dict with `layout`, `scale_name`, `scale`, `names` and `vectors`, from a `wrdata` table (x y pairs, or one scale with `wr_singlescale`), with names from a `wr_vecnames` header when there is one |

Raw files must be written with `set filetype=ascii`. A binary file, a missing Variables: or Values: line, an unknown flag, a point out of sequence, an unreadable number and a file that ends before the declared point count all fail. ngspice's `nan` and `inf` are read as Tcl `NaN` and `Inf`, and every procedure that uses a value checks that it is finite.

## Noise densities

ngspice prints the per-device output noise of a `.noise` run with a summary count (the last argument of `.noise`) in V/sqrt(Hz): one vector for each device and one for each of its parts, where the flicker part ends in `1overf`. Examples from the PDK models:

| Device | Total | Flicker part | Other parts |
|---|---|---|---|
| nfet_01v8 `xdut.xgm.xm1` | `onoise.m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8` | `....1overf` | `.id`, `.rd`, `.rs`, `.rg`, `.igs`, `.igd`, `.igb`, `.rbpb` and the other body resistances |
| res_high_po `xdut.xload.xr1` | `onoise_r.xdut.xload.xr1.rbody` and `onoise_r.xdut.xload.xr1.rhead` | `..._1overf` (zero in this PDK) | `..._thermal` |
| R element `rsrc` | `onoise_rsrc` | `onoise_rsrc_1overf` | `onoise_rsrc_thermal` |

The total of a device is the root sum of squares of its parts, and the output spectrum is the root sum of squares of the device totals.

| Procedure | Returns |
|---|---|
| `device_densities plot frequency ?-elements patterns?` | dict from instance path to `thermal`, `flicker` and `total` in V^2/Hz, with the `elements` and `vectors` that make them up |
| `classify instances rules ?default_group?` | dict from instance to group, where `rules` is a list of glob and group pairs and the first match wins |
| `check_resistors plot frequency expected ?-elements patterns?` | dict from resistor instance to thermal density |
| `check_calibration plot instance resistance kelvin frequency ?tolerance?` | ratio of the resistor's density to 4kTR |

An element inside one of the PDK's device subcircuits (`msky130_fd_pr__*`, `rbody`, `rhead`) is charged to the enclosing instance, so the two halves of a res_high_po make one instance. The thermal part is the total less the flicker part, whatever ngspice calls the other parts. Densities between swept points are interpolated log-log, separately for each part, and a frequency outside the sweep fails.

Each entry of the expected resistor list is a glob, or a glob and the exact number of instances that it must match. A pattern that matches nothing, a count that differs, a zero thermal density and a non-finite value anywhere in the resistor's vectors all fail, because a behavioural resistor is silent in `.noise`. The calibration resistor is an open-circuit res_high_po whose own terminal voltage is the `.noise` output, and it must read 4kTR within the tolerance (10% by default).

## Noise figure

`noise_figure` evaluates

    F = (pi^2/8)(1 - w)(S_rf,source + S_rf,input) / S_rf,source
      + [(1 - w) S_if,out + w S_if,out,mid + w S_sw,th + (w/kappa)^2 S_sw,fl] / S_ref

with w = 4 V_x / (S_d T_LO) and S_ref = 2 G^2 4 k T0 R_s at T0 = 290 K. The RF terms are the steady-point totals at the RF frequency. The output terms are the totals of the output group at the IF at the steady and mid-switching points, and the switch terms are the thermal and flicker parts of the switch group at the mid-switching point at the IF.

| Option | Default | Meaning |
|---|---|---|
| `-steady`, `-mid` | required | noise plots of the steady and mid-switching operating points |
| `-gain` | required | conversion gain G from the source EMF to the IF output (V/V) |
| `-vx`, `-kappa` | required | from `switch_pair` |
| `-slope` | required | differential slope S_d at the quad gates at the crossing (V/s), from `crossing_slope` |
| `-expected_resistors` | required | as for `check_resistors`, applied at every point and frequency used |
| `-calibration` | required | dict with `plot`, `instance`, `resistance`, `temperature_kelvin` and optional `frequency` and `tolerance` |
| `-lo_frequency` | 429.92e6 | T_LO is its inverse |
| `-rf_frequency`, `-if_frequency` | 433.92e6, 4e6 | |
| `-source_resistance` | 200 | R_s (differential) |
| `-source_temp_kelvin` | 290 | simulated temperature of the source resistors, whose densities are scaled to 290 K |
| `-groups`, `-default_group` | see below, output | glob rules for `classify` |
| `-elements` | PDK elements | as for `device_densities` |

The default rules put `r*src*` in the source group, `*.xgm.*` and `*.xbias.*` in the input group and `*.xquad.*` in the switch group, and everything else in the output group. Each group must hold at least one instance. The result holds `F`, `nf_db`, `w`, `s_ref`, `rf_ratio`, each term (`rf_term`, `if_steady_term`, `if_mid_term`, `switch_thermal_term`, `switch_flicker_term`), the group sums, `groups`, `calibration_ratio` and `contributions` (each instance's share of F, which add up to F). `noise_factor` takes the group sums directly (`-s_rf_source`, `-s_rf_input`, `-s_if_out`, `-s_if_out_mid`, `-s_switch_thermal`, `-s_switch_flicker`) with the same window, gain and source options.

## Switching pair and waveforms

| Procedure | Returns |
|---|---|
| `switch_pair voltages currents1 currents2 ?level?` | `vx`, `vx_positive`, `vx_negative`, `kappa`, `slope` from a DC sweep of the differential gate voltage |
| `crossing_slope times values start stop` | `slope` (smallest magnitude), `slopes`, `signed` and `times` of the zero crossings in the window |
| `tone times values frequency start stop` | `amplitude` (peak), `phase` (radians, of a cosine referred to t = 0) and `periods` |
| `wake_time times values frequency pd_time reference ?-step s? ?-band_db 1? ?-final_db 0.2?` | `wake_time`, `settled_start`, `settled_end`, `final_error_db` and `windows` |
| `window_mean times values start stop` | mean of the waveform over the window |
| `settle_time times values start reference ?-band 0.05?` | `settle_time`, `settled` and `final_error` |

`switch_pair` takes the steering ratio (i1 - i2)/(i1 + i2), finds where it reaches 0.8 on each side of zero by interpolation, and returns the larger magnitude as V_x. kappa is V_x times the ratio's slope at zero, from a cubic fit to the nearest seven points. A tanh pair gives kappa = atanh(0.8) = 1.0986.

`crossing_slope` fits a cubic through the two samples on each side of a crossing. `tone` integrates the piecewise-linear waveform exactly against the tone, so uneven time steps need no resampling. The window must hold a whole number of periods within 1% of a period, and no time step may exceed a twentieth of the period.

`wake_time` measures the IF amplitude over one-period windows from `pd_time`, stepped by a quarter period unless `-step` is given, with one more window that ends at the end of the run. The wake time is the end of the first window after which every window stays within 1 dB of the reference, less `pd_time`. The reference must come from a run that starts at the powered-up operating point. No figure is given unless the last window is within 0.2 dB of the reference. Because each window is one IF period long, the figure lags the instant at which the envelope enters the band by up to about one period and one step.

`window_mean` integrates the piecewise-linear waveform, with both ends interpolated. `settle_time` finds the last sample whose relative error from the reference exceeds the band and interpolates the band edge between it and the next sample; the settling time is that instant less `start`. A waveform that ends outside the band gets the whole run after `start`, with `settled` 0. A waveform that lies inside the band from its first sample, or enters it before `start`, fails.

## Extracted wiring

| Procedure | Returns |
|---|---|
| `wiring_capacitors file cell overlap_per_um2` | dict from each pair of nets (sorted) to the total of the C elements of subcircuit `cell` between them, in farads, with the plate overlap of each MIM capacitor taken off the pair of its plates |
| `net_coupling file cell nets others` | total of the C elements of `cell` with one terminal in `nets` and the other in `others`, in farads |
| `coupling_spread file cell pairs` | `couplings` (one `net_coupling` for each `{nets others}` pair, in the order given), `highest` and `lowest` (indices into that list) and `spread` (highest less lowest) |

The noise bench uses `wiring_capacitors` to carry every coupling of the drawn core onto the schematic that it simulates. Magic adds the metal3 to metal4 overlap above each MIM as wiring between the plates, although the MIM device already holds it, so the plate area times the given overlap capacitance per square micron is taken off that pair. `tests/core_symmetry.test` holds the quad's couplings to their bounds with `coupling_spread`. Values must be plain numbers in farads, as Magic writes them. A missing file, a cell that is absent or defined twice, a value with a unit suffix and a MIM without plain l and w all fail. `wiring_capacitors` also fails on a cell without capacitance (which is what a schematic subcircuit gives) and on less wiring between two plates than their overlap. `coupling_spread` fails on a net named on both sides of a coupling and on fewer than two couplings. Two nets that are both in the cell but share no element couple by zero.

## Running ngspice

| Procedure | Returns |
|---|---|
| `simulate deck title includes body` | what ngspice printed on stdout |

`simulate` writes the deck with its title line, one `.include` for each file in order and the body, with `set num_threads=1` added at the start of every `.control` block, and runs `ngspice -b` on it. Standard output and standard error go to files beside the deck (`.log` and `.err`), because ngspice's notes on stderr can land inside a buffered line of printed values. A file that cannot be written or included, a failed run, and any error, fatal message, aborted simulation, too small a time step, singular matrix or missing vector in either file fail.

## Model fits

| Procedure | Returns |
|---|---|
| `odd_fit xs ys degree` | least-squares coefficients of x, x^3, ... x^degree |
| `pair_cubic voltages currents center span ?degree?` | `a1`, `a3`, `a5`, `ratio` (a3/a1), `points` and `rms` of i(v) = I(center + v/2) - I(center - v/2) for 0 < v <= span, fitted in odd powers to the fifth, or to the third with `a5` zero |
| `unclipped_span voltages currents center share` | widest v for which I(center - v/2) and I(center + v/2) both keep `share` of the centre current |
| `intercept input_dbm tone_low tone_high product_low product_high` | `iip3_dbm`, `im3_dbc` and `side` of the worse product, each product taken against its neighbouring tone |
| `port_admittance v_port emf source_resistance` | admittance `{g b}` of a port driven through a source resistance |
| `model_parameters -v_rf ... -v_out_source ...` | the mixer model's small-signal parameters (`rin`, `cin`, `kg`, `a1`, `a1_effective`, `share`, `gsw`, `go`, `co`, `rl`, `cl`) from three .ac runs at one LO state |
| `percentile values fraction` | the sample below which that fraction lies |
| `period_samples times values stop period count` | the last whole period before `stop`, as `count` evenly spaced `{time value}` pairs from zero, closed on the first value |

`pair_cubic` takes I at the mirrored voltages from a cubic through the four
nearest sweep points, so the sweep need not be centred on the operating point.
`model_parameters` takes each complex value as a `{re im}` pair. The rf run
drives 1 V of differential EMF through 200 ohm (`-emf`, `-source_resistance`)
and gives the pin, gate and load voltages. The load run and the source-node run
each drive 1 A into one node of the pair and out of the other. The share of a
source-node current that reaches the loads splits the node's admittance into
the switch input `gsw` and the remainder `go` and `co`, and `a1` is the
delivered current per gate volt divided by that share. A conductance or
capacitance that comes out negative fails.
