jarrah_quad wake-up, pd falling at 0.2 us
.include fixture.spice
.include ../cells/jq_lo_input.spice
.include ../cells/jq_lo_driver.spice
.include ../cells/jq_bias.spice
.include ../cells/jq_ifbuf.spice
.include ../cells/jarrah_quad.spice

* pd falls at 0.2 us with a 1 ns edge, from the pd-high operating point; the
* second run keeps pd low throughout and starts from the powered operating point
vdd vdd 0 {vdd}
vpd pd_src 0 pulse({vdd} 0 0.2u 1n 1n 10u 20u)
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_source emf=12.65m freq=433.92meg
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=429.92meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load

* device bypass and the 100 ps step leave the wake time as it was at 50 ps;
* the gate extremes read up to 55 mV further out
.option bypass=1
.save v(if_p) v(if_n) v(xdut.lo_gp) v(xdut.lo_gn)

* the if difference of each run goes to a table for the wake measurement;
* the quad-gate extremes come from the wake run, power-down included
.control
set num_threads=1
tran 100p 2.5u 0 100p
let gate_low = vecmin(v(xdut.lo_gp))
let gate_low_n = vecmin(v(xdut.lo_gn))
let gate_high = vecmax(v(xdut.lo_gp))
let gate_high_n = vecmax(v(xdut.lo_gn))
if gate_low_n < gate_low
  let gate_low = gate_low_n
end
if gate_high_n > gate_high
  let gate_high = gate_high_n
end
echo "gate_lowest_v = $&gate_low"
echo "gate_highest_v = $&gate_high"
linearize v(if_p) v(if_n)
let vif = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vif
alter @vpd[pulse] = [ 0 0 0.2u 1n 1n 10u 20u ]
tran 100p 0.5u 0 100p
linearize v(if_p) v(if_n)
let vif = v(if_p) - v(if_n)
wrdata steady.txt vif
.endc
.end
