jarrah_quad input compression at the if pins
.include fixture.spice
.include ../cells/jq_lo_input.spice
.include ../cells/jq_lo_driver.spice
.include ../cells/jq_bias.spice
.include ../cells/jq_ifbuf.spice
.include ../cells/jarrah_quad.spice

.param rf_emf = 12.65m
vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_source emf={rf_emf} freq=433.92meg
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=429.92meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load

.save v(if_p) v(if_n)

* one run a level of available power from the 200 ohm source; the emf
* is the peak differential open-circuit voltage, sqrt(8 R P)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level -40 -20 -16 -13 -10 -7 -4 -1
  let emf = sqrt(1600 * 1e-3 * 10^($level / 10))
  alterparam rf_emf = $&emf
  reset
  tran 50p 1u 0 50p
  linearize v(if_p) v(if_n)
  let vif = v(if_p) - v(if_n)
  wrdata compression_{$level}.txt vif
  destroy all
end
.endc
.end
