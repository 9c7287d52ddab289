* shared bench sources and loads for jarrah_quad

* rf source, 200 ohm differential; emf is the peak differential open-circuit voltage
.subckt jq_rf_source rf_p rf_n vss emf=12.65m freq=433.92meg
vrf_p src_p vss dc 0 ac 1 sin(0 {emf/2} {freq} 0 0 0)
vrf_n src_n vss dc 0 sin(0 {-emf/2} {freq} 0 0 0)
rsrc_p src_p rf_p 100
rsrc_n src_n rf_n 100
.ends jq_rf_source

* lo source, 0.4 Vpp differential sine through 50 ohm a side, from delay on
.subckt jq_lo_source lo_p lo_n vss amp=0.2 freq=429.92meg delay=0
vlo_p lsrc_p vss dc 0 sin(0 {amp/2} {freq} {delay} 0 0)
vlo_n lsrc_n vss dc 0 sin(0 {-amp/2} {freq} {delay} 0 0)
rlo_p lsrc_p lo_p 50
rlo_n lsrc_n lo_n 50
.ends jq_lo_source

* if load, 2 pF and 20 kohm between the pins
.subckt jq_if_load if_p if_n
rif if_p if_n 20k
cif if_p if_n 2p
.ends jq_if_load

* two rf tones of equal emf, each as the rf source above, in phase at the time peak
.subckt jq_rf_two_tone rf_p rf_n vss emf=71.1m freq1=433.92meg freq2=434.92meg peak=0.5u
vrf_p1 src_p1 vss dc 0 sin(0 {emf/2} {freq1} 0 0 {-360*freq1*peak})
vrf_p2 src_p src_p1 dc 0 sin(0 {emf/2} {freq2} 0 0 {-360*freq2*peak})
vrf_n1 src_n1 vss dc 0 sin(0 {-emf/2} {freq1} 0 0 {-360*freq1*peak})
vrf_n2 src_n src_n1 dc 0 sin(0 {-emf/2} {freq2} 0 0 {-360*freq2*peak})
rsrc_p src_p rf_p 100
rsrc_n src_n rf_n 100
.ends jq_rf_two_tone
