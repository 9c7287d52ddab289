jarrah_quad bias start-up from the pd-high operating point
.include fixture.spice
.include ../cells/jq_lo_input.spice
.include ../cells/jq_lo_driver.spice
.include ../cells/jq_bias.spice
.include ../cells/jq_ifbuf.spice
.include ../cells/jarrah_quad.spice

* pd holds the loop in its zero-current state at the operating point and
* falls at 0.1 us with a 1 ns edge; the second run keeps pd low throughout
vdd vdd 0 {vdd}
vpd pd_src 0 pulse({vdd} 0 0.1u 1n 1n 10u 20u)
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_source emf=12.65m freq=433.92meg
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=429.92meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load

.save @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xsu_inj.msky130_fd_pr__nfet_01v8[id]

* bias current: the beta multiplier's diode-connected mirror unit; the
* steady value is the mean over the last 0.2 us of a second, 0.3 us run with pd low
* throughout, which starts from the powered operating point
.control
set num_threads=1
tran 1n 1.2u 0 200p
linearize @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xsu_inj.msky130_fd_pr__nfet_01v8[id]
set startplot = $curplot
let start_bias = @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
let injector = @m.xdut.xbias.xsu_inj.msky130_fd_pr__nfet_01v8[id]
let injector_ua = 1e6 * injector[length(injector) - 1]
let held_ua = 1e6 * start_bias[0]
alter @vpd[pulse] = [ 0 0 0.1u 1n 1n 10u 20u ]
tran 1n 0.3u 0 200p
linearize @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
let steady_bias = @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
let first = length(steady_bias) - 201
let steady = mean(steady_bias[first,length(steady_bias) - 1])
let steady_ua = 1e6 * steady
set steady_value = "$&steady"
echo "bias_steady_ua = $&steady_ua"
setplot $startplot
* the last 1 ns sample outside 5% of the steady current, counted from the end
let error = abs(start_bias / $steady_value - 1)
let k = length(error) - 1
while k >= 0
  if error[k] > 0.05
    break
  end
  let k = k - 1
end
if k < 0
  let k = 0
end
let start_us = 1e6 * (time[k] - 0.1u)
echo "start_us = $&start_us"
echo "bias_held_ua = $&held_ua"
echo "startup_device_ua = $&injector_ua"
.endc
.end
