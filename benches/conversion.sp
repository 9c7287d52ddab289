jarrah_quad conversion gain, rf at -40 dBm available
.include fixture.spice

* schematics of the blocks, for a run that does not list them as cells. A
* run supplies its listed cells itself, and ngspice then ignores the second,
* identical copies of their inner subcircuits with a warning
.include ../cells/jq_lo_input.spice
.include ../cells/jq_lo_driver.spice
.include ../cells/jq_bias.spice
.include ../cells/jq_ifbuf.spice
.include ../cells/jarrah_quad.spice

vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_source emf=12.65m freq=433.92meg
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=429.92meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load

* device bypass and the 100 ps step keep the gains within 0.03 dB of full
* evaluation at 50 ps
.option bypass=1
.tran 100p 0.5u 0 100p
.save v(if_p) v(if_n) v(xdut.out_p) v(xdut.out_n) i(vdd)
* one sink unit a side, by its name in the schematic. Where jq_ifbuf is
* extracted, its devices are renumbered and these vectors stay empty
.save @m.xdut.xbuf.xsink_p1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbuf.xsink_n1.msky130_fd_pr__nfet_01v8[vdsat]

* the window after 0.25 us of settling holds exactly one if period
.control
set num_threads=1

* the sink margin below is printed only where jq_ifbuf is its schematic (the
* core's run, and signoff sim --schematic). Any expression on an empty vector
* is an error, so an operating point first counts the probes' points in list
* variables, which take an empty vector without one
op
set sink_points_p = ( $&@m.xdut.xbuf.xsink_p1.msky130_fd_pr__nfet_01v8[vdsat] )
set sink_points_n = ( $&@m.xdut.xbuf.xsink_n1.msky130_fd_pr__nfet_01v8[vdsat] )
run

* sink margin, v_ds - v_dsat of one unit a side over the gain window, with
* the sink sources on ground
if $#sink_points_p * $#sink_points_n gt 0
  * an @m quantity that was not saved reads as one value from the last time
  * point, so a margin is made only from a saved vector as long as time
  let late = time ge 0.25u
  let vdsat_p = @m.xdut.xbuf.xsink_p1.msky130_fd_pr__nfet_01v8[vdsat]
  let vdsat_n = @m.xdut.xbuf.xsink_n1.msky130_fd_pr__nfet_01v8[vdsat]
  if length(vdsat_p) eq length(time)
    let margin_p = vecmin(v(if_p) - vdsat_p + 10 * (1 - late))
  end
  if length(vdsat_n) eq length(time)
    let margin_n = vecmin(v(if_n) - vdsat_n + 10 * (1 - late))
  end
  let sink_margin_v = (margin_p + margin_n - abs(margin_p - margin_n)) / 2

  * printed before linearize makes a new plot without it. print, unlike
  * echo, writes nothing for a vector that was never made
  print sink_margin_v
end
unset sink_points_p sink_points_n

linearize v(if_p) v(if_n) v(xdut.out_p) v(xdut.out_n) i(vdd)
let start = 0.25u
let first = floor((start - time[0]) / (time[1] - time[0]))
let last = length(time) - 1
let tw = time[first,last]
let vif = v(if_p)[first,last] - v(if_n)[first,last]
let vout = v(xdut.out_p)[first,last] - v(xdut.out_n)[first,last]
let ivdd = i(vdd)[first,last]
let phase = 2 * pi * 4e6 * tw
let emf = 12.65e-3
let if_amp = 2 * sqrt(mean(vif * cos(phase))^2 + mean(vif * sin(phase))^2)
let out_amp = 2 * sqrt(mean(vout * cos(phase))^2 + mean(vout * sin(phase))^2)
let if_gain_db = 20 * log10(if_amp / emf)
let gain_db = 20 * log10(out_amp / emf)
let idd_ma = -1e3 * mean(ivdd)
let load_cm = mean(v(xdut.out_p)[first,last] + v(xdut.out_n)[first,last]) / 2
echo "if_gain_db = $&if_gain_db"
echo "gain_db = $&gain_db"
echo "idd_ma = $&idd_ma"
echo "load_cm_v = $&load_cm"
.endc
.end
