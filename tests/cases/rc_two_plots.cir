* rc_two_plots.cir generates rc_two_plots.raw (a complex ac plot and a real transient plot), rc_pairs.txt and rc_single.txt for the jqmeasure tests
* tests/make_cases.tcl runs it in build/cases
vin in 0 dc 0 ac 1 sin(0 1 4e6)
r1 in out 1k
c1 out 0 10p
r2 out 0 10k

.control
set num_threads=1
set filetype=ascii
ac dec 2 1e6 1e8
tran 10n 60n
write rc_two_plots.raw ac1.all tran1.all
setplot tran1
set wr_vecnames
wrdata rc_pairs.txt v(out) v(in)
set wr_singlescale
wrdata rc_single.txt v(out) v(in)
.endc
.end
