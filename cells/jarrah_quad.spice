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

* wiring between the blocks and out to the pins, each net's capacitance in
* the top cell's flat extraction less its block ports' own, lumped to vss
* (tests/top_wiring.test holds these to that extraction)
cw_lo_gp lo_gp vss 5.0f
cw_lo_gn lo_gn vss 5.3f
cw_out_p out_p vss 0.4f
cw_out_n out_n vss 0.3f
cw_vgm vgm vss 8.3f
cw_vbleed vbleed vss 0.2f
cw_vlo_dc vlo_dc vss 6.2f
cw_nbias nbias vss 7.3f
cw_ck_p ck_p vss 0.3f
cw_ck_n ck_n vss 0.3f
cw_pdb pdb vss 0.3f
cw_pd pd vss 20.9f
cw_rf_p rf_p vss 0.6f
cw_rf_n rf_n vss 0.7f
cw_lo_p lo_p vss 0.5f
cw_lo_n lo_n vss 0.5f
cw_if_p if_p vss 4.2f
cw_if_n if_n vss 9.8f
.ends jarrah_quad
