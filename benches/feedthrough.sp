jarrah_quad lo and rf feedthrough at the if pins
.include fixture.spice
.include ../cells/jq_lo_input.spice
.include ../cells/jq_lo_driver.spice
.include ../cells/jq_bias.spice
.include ../cells/jq_ifbuf.spice
.include ../cells/jarrah_quad.spice

* lo at 430 MHz and rf at 434 MHz, so that 0.5 us holds whole periods of the
* lo, the rf and the 4 MHz if, and no tone leaks into another's measurement
vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_source emf=12.65m freq=434meg
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=430meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load

.save v(if_p) v(if_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 1u 0 20p
linearize v(if_p) v(if_n)
let vif = v(if_p) - v(if_n)
let vcm = (v(if_p) + v(if_n)) / 2
wrdata feedthrough.txt vif vcm
.endc
.end
