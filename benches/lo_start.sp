jarrah_quad lo applied to an enabled macro
.include fixture.spice
.include ../cells/jq_lo_input.spice
.include ../cells/jq_lo_driver.spice
.include ../cells/jq_bias.spice
.include ../cells/jq_ifbuf.spice
.include ../cells/jarrah_quad.spice

* pd is low throughout and the lo sine starts from zero at 50 ns, after the
* operating point with the limiter idle; the first edges reach the quad gates
* through the coupling capacitors before the gates' dc settles
vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_source emf=12.65m freq=433.92meg
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=429.92meg delay=50n
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load

.tran 20p 0.3u 0 20p
.save v(xdut.lo_gp) v(xdut.lo_gn) v(xdut.xcore.d_p) v(xdut.xcore.d_n) v(xdut.out_p) v(xdut.out_n)

.control
set num_threads=1
run
let gp = v(xdut.lo_gp)
let gn = v(xdut.lo_gn)
let dp = v(xdut.xcore.d_p)
let dn = v(xdut.xcore.d_n)
let op = v(xdut.out_p)
let on = v(xdut.out_n)

* gate to source and gate to drain of the four switches
let vgs_list = vector(4)
let vgs_list[0] = vecmax(gp - dp)
let vgs_list[1] = vecmax(gn - dp)
let vgs_list[2] = vecmax(gp - dn)
let vgs_list[3] = vecmax(gn - dn)
let vgd_list = vector(4)
let vgd_list[0] = vecmax(gp - op)
let vgd_list[1] = vecmax(gn - on)
let vgd_list[2] = vecmax(gp - on)
let vgd_list[3] = vecmax(gn - op)
let vgs_max = vecmax(vgs_list)
let vgd_max = vecmax(vgd_list)

* gate extremes over the whole run, and over the last 50 ns of steady switching
let gate_peak = vecmax(gp)
let gate_peak_n = vecmax(gn)
let gate_low = vecmin(gp)
let gate_low_n = vecmin(gn)
let late = time ge 0.25u
let steady_high = vecmax(gp * late)
let steady_high_n = vecmax(gn * late)
if gate_peak_n > gate_peak
  let gate_peak = gate_peak_n
end
if gate_low_n < gate_low
  let gate_low = gate_low_n
end
if steady_high_n > steady_high
  let steady_high = steady_high_n
end
echo "gate_peak_v = $&gate_peak"
echo "gate_low_v = $&gate_low"
echo "gate_steady_high_v = $&steady_high"
echo "switch_vgs_max_v = $&vgs_max"
echo "switch_vgd_max_v = $&vgd_max"
.endc
.end
