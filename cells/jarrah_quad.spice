.subckt jarrah_quad vdd vss pd rf_p rf_n lo_p lo_n if_p if_n

* lo path
xlo_input vdd vss pd lo_p lo_n pdb ck_p ck_n jq_lo_input
xlo_driver vdd vss pd pdb ck_p ck_n vlo_dc lo_gp lo_gn jq_lo_driver

* mixer core
xcore vdd vss rf_p rf_n vgm vbleed lo_gp lo_gn out_p out_n jq_core

* bias
xbias vdd vss pd vgm vbleed vlo_dc nbias jq_bias

* if buffer
xbuf vdd vss out_p out_n nbias if_p if_n jq_ifbuf

* wire estimates, about 0.1 fF/um of metal 2 over the routes between blocks
cw_lo_gp lo_gp vss 12f
cw_lo_gn lo_gn vss 12f
cw_out_p out_p vss 8f
cw_out_n out_n vss 8f
cw_vgm vgm vss 15f
cw_vbleed vbleed vss 15f
cw_vlo_dc vlo_dc vss 20f
cw_nbias nbias vss 15f
.ends jarrah_quad
