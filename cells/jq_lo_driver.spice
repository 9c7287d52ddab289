* every pfet here is drawn at l=0.18, because at ff and 125 C an off pfet_01v8
* leaks about 200 nA/um at l=0.15 and 12 nA/um at l=0.18

.subckt jq_lo_driver_chain vdd vss pd in vlo_dc gate stage3
* fan-out of about 3 into the output stage, pfet wide for equal edges at ss
xn3 stage3 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 stage3 in vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.18 ad=2.61 as=2.61 pd=18.58 ps=18.58

* output stage, edges under 100 ps into about 75 fF at ss and 1.62 V
xn4 stage4 stage3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp4 stage4 stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.18 ad=8.12 as=8.12 pd=56.58 ps=56.58

* coupling 150 fF against 110 fF shunt and the switch gates, about half the swing
xcc stage4 gate sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcsh gate vss sky130_fd_pr__cap_mim_m3_1 w=7.25 l=7.25

* gate bias from vlo_dc, 48 kohm at tt, 14 ns at the gate node
xrb1 vlo_dc b1 vss sky130_fd_pr__res_high_po w=1.41 l=40
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=1.41 l=40
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=1.41 l=40
xrb4 b3 b4 vss sky130_fd_pr__res_high_po w=1.41 l=40
xrb5 b4 gate vss sky130_fd_pr__res_high_po w=1.41 l=40

* holds the quad gate at vss under pd, so that it cannot be pulled below vss
* when vlo_dc falls faster than the gate node settles
xgclamp gate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* tri-state inverter, half the strength of the third stage
.subckt jq_lo_driver_keeper vdd vss pd pdb in out
xpe enable_p pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp out in enable_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn out in enable_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne enable_n pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt jq_lo_driver vdd vss pd pdb in_p in_n vlo_dc lo_gp lo_gn
xp vdd vss pd in_p vlo_dc lo_gp stage3_p jq_lo_driver_chain
xn vdd vss pd in_n vlo_dc lo_gn stage3_n jq_lo_driver_chain

* cross-coupled keepers make the two chains switch together, which takes the
* duty error of the self-biased input stages (3% at tt) down to about 1%;
* they are disabled under pd, where both chains rest at the same level
xkeep_p vdd vss pd pdb stage3_p stage3_n jq_lo_driver_keeper
xkeep_n vdd vss pd pdb stage3_n stage3_p jq_lo_driver_keeper
.ends
