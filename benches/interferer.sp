jarrah_quad switch feed under two -25 dBm interferers
.include fixture.spice
.include ../cells/jarrah_quad.spice

* two tones of -25 dBm available each, 2 MHz apart, phased so that their
* envelope peaks at 0.5 us; the spacing is wide so that the peak sits
* inside a short run, and only the peak matters for starvation
vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xrf rf_p rf_n 0 jq_rf_two_tone emf=71.1m freq1=433.92meg freq2=435.92meg peak=0.5u
xlo lo_p lo_n 0 jq_lo_source amp=0.2 freq=429.92meg
xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n jarrah_quad
xload if_p if_n jq_if_load

.save @m.xdut.xcore.xgm.xm_p1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p10.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p12.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p13.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p14.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p15.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p16.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p17.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p18.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p19.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p20.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n10.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n12.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n13.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n14.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n15.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n16.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n17.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n18.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n19.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n20.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xmb_p1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p11.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p12.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p13.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p14.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p15.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p16.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p17.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p18.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n11.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n12.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n13.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n14.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n15.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n16.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n17.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n18.msky130_fd_pr__pfet_01v8[id]

* the feed of each switch pair is its gm device current less its bleed
* current, summed over the unit devices; the pair starves where the feed
* falls to zero, so the lowest feed near the envelope peak is printed against
* its mean over the same window
.control
set num_threads=1
tran 20p 0.7u 0 20p
linearize @m.xdut.xcore.xgm.xm_p1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p10.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p12.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p13.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p14.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p15.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p16.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p17.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p18.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p19.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_p20.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n10.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n12.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n13.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n14.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n15.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n16.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n17.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n18.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n19.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm_n20.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xmb_p1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p11.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p12.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p13.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p14.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p15.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p16.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p17.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_p18.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n11.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n12.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n13.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n14.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n15.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n16.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n17.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xgm.xmb_n18.msky130_fd_pr__pfet_01v8[id]
let feed_p = @m.xdut.xcore.xgm.xm_p1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p4.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p5.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p6.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p7.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p8.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p9.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p10.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p11.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p12.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p13.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p14.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p15.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p16.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p17.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p18.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p19.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_p20.msky130_fd_pr__nfet_01v8[id] - abs(@m.xdut.xcore.xgm.xmb_p1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p4.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p5.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p6.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p7.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p8.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p9.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p10.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p11.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p12.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p13.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p14.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p15.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p16.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p17.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_p18.msky130_fd_pr__pfet_01v8[id])
let feed_n = @m.xdut.xcore.xgm.xm_n1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n4.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n5.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n6.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n7.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n8.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n9.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n10.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n11.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n12.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n13.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n14.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n15.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n16.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n17.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n18.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n19.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm_n20.msky130_fd_pr__nfet_01v8[id] - abs(@m.xdut.xcore.xgm.xmb_n1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n4.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n5.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n6.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n7.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n8.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n9.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n10.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n11.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n12.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n13.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n14.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n15.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n16.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n17.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xgm.xmb_n18.msky130_fd_pr__pfet_01v8[id])
let first = floor((0.4u - time[0]) / (time[1] - time[0]))
let last = floor((0.6u - time[0]) / (time[1] - time[0]))
let window_p = feed_p[first,last]
let window_n = feed_n[first,last]
let mean_p = mean(window_p)
let mean_n = mean(window_n)
let ratio_p = vecmin(window_p) / mean_p
let ratio_n = vecmin(window_n) / mean_n
let feed_min_ratio = ratio_p
if ratio_n < ratio_p
  let feed_min_ratio = ratio_n
end
let feed_mean_ua = 1e6 * (mean_p + mean_n) / 2
echo "feed_min_ratio = $&feed_min_ratio"
echo "feed_mean_ua = $&feed_mean_ua"
.endc
.end
