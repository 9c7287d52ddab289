jarrah_quad power-down current with the lo applied
.include fixture.spice
.include ../cells/jq_lo_input.spice
.include ../cells/jq_lo_driver.spice
.include ../cells/jq_bias.spice
.include ../cells/jq_ifbuf.spice
.include ../cells/jarrah_quad.spice

vdd vdd 0 {vdd}
vpd pd_src 0 {vdd}
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_source emf=12.65m freq=433.92meg
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=429.92meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load

* no device bypass here: it moved the supply current of a few nA by 0.15 uA
.tran 20p 150n 0 20p
.save i(vdd) v(xdut.lo_gp) v(xdut.lo_gn)

* the window holds 40 lo periods after the lo has run for 56 ns
.control
set num_threads=1
run
let start = 150e-9 - 40 / 429.92e6
meas tran idd_pd avg i(vdd) from=$&start to=150n
meas tran gate_pp_pd pp v(xdut.lo_gp) from=$&start to=150n
let idd_pd_ua = -1e6 * idd_pd
echo "idd_pd_ua = $&idd_pd_ua"
echo "gate_pp_pd_v = $&gate_pp_pd"
.endc
.end
