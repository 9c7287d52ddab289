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

* device bypass, within 0.3 ns of full evaluation
.option bypass=1
.save v(xdut.xbias.ns) v(xdut.xbias.kick)

* the bias current is read as the drop across the beta multiplier's resistor
* string (ns to vss) and the injector's state as its gate (kick), two nets
* that keep their names in the extraction. Each run goes to a table for
* benches/startup_post.tcl; the second, 0.3 us run starts from the powered
* operating point. The start run ends 1.1 us after pd falls, past the 1 us
* limit, so a loop that never settles reads above it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1.2u 0 200p
linearize v(xdut.xbias.ns) v(xdut.xbias.kick)
wrdata start.txt v(xdut.xbias.ns) v(xdut.xbias.kick)
alter @vpd[pulse] = [ 0 0 0.1u 1n 1n 10u 20u ]
tran 1n 0.3u 0 200p
linearize v(xdut.xbias.ns) v(xdut.xbias.kick)
wrdata steady.txt v(xdut.xbias.ns) v(xdut.xbias.kick)
.endc
.end
