jarrah_quad conversion gain against lo amplitude
.include fixture.spice
.include ../cells/jq_lo_input.spice
.include ../cells/jq_lo_driver.spice
.include ../cells/jq_bias.spice
.include ../cells/jq_ifbuf.spice
.include ../cells/jarrah_quad.spice

.param lo_amp = 0.2
vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_source emf=12.65m freq=433.92meg
xlo lo_p lo_n 0 jq_lo_source amp={lo_amp} freq=429.92meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load

.save v(if_p) v(if_n)

* one run a differential peak-to-peak lo emf, in volts, through 50 ohm a side
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach swing 0.2 0.3 0.4 0.6 0.8 1.2
  let amp = $swing / 2
  alterparam lo_amp = $&amp
  reset
  tran 50p 1u 0 50p
  linearize v(if_p) v(if_n)
  let vif = v(if_p) - v(if_n)
  wrdata lo_drive_{$swing}.txt vif
  destroy all
end
.endc
.end
