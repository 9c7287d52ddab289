jarrah_quad supply rejection at the if pins
.include fixture.spice
.include ../cells/jq_lo_input.spice
.include ../cells/jq_lo_driver.spice
.include ../cells/jq_bias.spice
.include ../cells/jq_ifbuf.spice
.include ../cells/jarrah_quad.spice

* 10 mV of ripple at 100 kHz and 10 mV at 4 MHz in series with the supply,
* with the lo running and no rf; the window after 0.5 us holds one period
* of 100 kHz and forty of 4 MHz
vdd supply_mid 0 {vdd}
vripple_low supply_low supply_mid dc 0 sin(0 10m 100k)
vripple_high vdd supply_low dc 0 sin(0 10m 4meg)
vpd pd_src 0 0
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_source emf=0 freq=433.92meg
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=429.92meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load

.save v(if_p) v(if_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 10.5u 0 50p
linearize v(if_p) v(if_n)
let vif = v(if_p) - v(if_n)
let vcm = (v(if_p) + v(if_n)) / 2
wrdata supply_ripple.txt vif vcm
.endc
.end
