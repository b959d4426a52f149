* rufsar_sampler: bootstrapped top-plate sampling switches and top-plate reset to vcm
.subckt rufsar_sampler vdd vss vip vin vcm top_p top_n sample top_vcm

* Sample clock buffer
xsi_n hold sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the track and kick inverters
xsi_p hold sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced rise and fall
xst_n track hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling edge, slow enough for the boosted nodes to follow it down
xst_p track hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharges both gates through xoff when rising
xsk_n kick hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load, falls ahead of track so the boost PMOS opens first
xsk_p kick hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow rise, less coupling into the boost PMOS gates

* Late hold for the boost-cap discharge
xsl_n hold_late kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, with the delay cap
xsl_p hold_late kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, with the delay cap
xsl_c hold_late vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 55 fF, a few hundred ps of delay and little coupling from the track edge

* Top-plate reset buffer
xri_n reset_b top_vcm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xri_p reset_b top_vcm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xrb_n reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, two small gates
xrb_p reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, two small gates

* Top-plate reset switches
xrp top_p reset vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kohm, settles in tens of ns, small junction on the top plate
xrn top_n reset vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xrp

* Boost switches
* At turn-off kick falls first and opens the boost PMOS, track then pulls the gate down
* through xoff (the sampling edge) and hold_late discharges the cap bottom last. At turn-on
* the cap bottom is held until the boost PMOS has connected, so the pair cannot be dragged
* below ground, and the weak xin lifts it slowly so the top plate keeps up with the gate.

* Positive side
* The boost is held near 0.8 vdd. xoff only conducts once track is a threshold below vdd, so
* a gate above 2 vdd - Vt at the top of the input range overstresses it at ss_cold.
xcb_p cap_top_p cap_bot_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 55 fF against about 15 fF on the gate node
xcg_p cap_bot_p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, anchors the floating boost-cap pair against gate coupling
xchg_p cap_top_p gate_p vdd cap_top_p sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ catches the cap top at vdd as the gate falls, well on the boosted node
xdis_p cap_bot_p hold_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cap bottom until the boost PMOS has connected
xpass_p gate_p pass_gate_p cap_top_p cap_top_p sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost PMOS, well on the boosted node
xin_p vip gate_p cap_bot_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, lifts the cap bottom over about 1 ns so the top plate keeps up with the gate
xfol_p pass_gate_p gate_p cap_bot_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the boost PMOS gate at the input while tracking and loses to xpu at turn-off
xkick_p pass_gate_p kick cap_bot_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the boost PMOS on at the track edge
xpu_p pass_gate_p kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the boost PMOS off while holding
xpc_p pass_gate_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, damps the kick edge on the boost PMOS gate
xoff_p gate_p vdd track vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ discharges the gate into track, its own gate on vdd keeps Vds under vdd
xsw_p vip gate_p top_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 110 to 190 ohm over the input range at ss_cold, small junction on the top plate

* Negative side
xcb_n cap_top_n cap_bot_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as xcb_p
xcg_n cap_bot_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as xcg_p
xchg_n cap_top_n gate_n vdd cap_top_n sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xchg_p
xdis_n cap_bot_n hold_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xdis_p
xpass_n gate_n pass_gate_n cap_top_n cap_top_n sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpass_p
xin_n vin gate_n cap_bot_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xin_p
xfol_n pass_gate_n gate_n cap_bot_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xfol_p
xkick_n pass_gate_n kick cap_bot_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xkick_p
xpu_n pass_gate_n kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpu_p
xpc_n pass_gate_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as xpc_p
xoff_n gate_n vdd track vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xoff_p
xsw_n vin gate_n top_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xsw_p

.ends rufsar_sampler
