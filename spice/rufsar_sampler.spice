* rufsar_sampler: bootstrapped top-plate sampling switches and top-plate reset to vcm
.subckt rufsar_sampler vdd vss vip vin vcm top_p top_n sample top_vcm

* Switch supplies
* The buffers and the bootstrap run between vss_high and vdd_low, each about 0.1 V inside
* the rails. Every inverter overshoots its rail for a few hundred ps when its input edge
* couples through Cgd (up to 90 mV at ss_cold with the controller's 200 ps edges), and the
* first stages see the controller's full swing on their gates. Inside these rails no device
* sees more than vdd. Only the reset's last stage swings the full rails, through cascodes.
xrl vdd_low vss_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 45 kohm, 0.11 V drop at every corner
xbl vdd_low vdd_low bleed vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series bleed about 2.4 uA
xbm bleed vdd_low vss_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l = 8 is the longest bin valid at every corner
xrh vss_high vdd_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 45 kohm, 0.09 to 0.12 V
xcl vdd_low vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, holds vdd_low through the boost recharge
xch vss_high vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF, takes the first stages' discharge

* Sample clock buffer
xsi_n hold sample vss_high vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the track and kick inverters
xsi_p hold sample vdd_low vdd_low sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced rise and fall
xst_n track hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling edge, slow enough for the boosted nodes to follow it down
xst_p track hold vdd_low vdd_low sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharges both gates through xoff when rising
xsk_n kick hold vss_high vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load, falls ahead of track so the boost PMOS opens first
xsk_p kick hold vdd_low vdd_low sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow rise, less coupling into the boost PMOS gates

* Late hold for the boost-cap discharge
xsl_n hold_late kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, with the delay cap
xsl_p hold_late kick vdd_low vdd_low sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, with the delay cap
xsl_c hold_late vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 55 fF, a few hundred ps of delay and little coupling from the track edge

* Top-plate reset buffer
* The last stage swings vss to vdd. A plate kicked above vcm has vcm as the reset switch's
* source, with 0.6 V of body bias, and from vdd_low the switch kept only about 40 mV of
* overdrive at ss_cold, which the kit's mismatch can take away. The cascodes, gated by the
* inner rails, keep every Vds and Vgd within vdd while reset overshoots a rail.
xri_n reset_b top_vcm vss_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xri_p reset_b top_vcm vdd_low vdd_low sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xrb_n reset_lo reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the stack of two
xrc_n reset vdd_low reset_lo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds reset_lo below vdd_low - Vt while reset is high
xrb_p reset_hi reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off at reset_b = vdd_low, 0.1 V below its source
xrc_p reset vss_high reset_hi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds reset_hi above vss_high + Vt while reset is low

* Top-plate reset switches
xrp top_p reset vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at vdd, about 150 mV of overdrive above vcm at ss_cold, small junction on the top plate
xrn top_n reset vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Boost switches
* At turn-off kick falls first and opens the boost PMOS, track then pulls the gate down
* through xoff (the sampling edge) and hold_late discharges the cap bottom last. At turn-on
* the cap bottom is held until the boost PMOS has connected, so the pair cannot be dragged
* below ground, and the weak xin lifts it slowly so the top plate keeps up with the gate.

* Positive side
* The boost is held near 0.8 vdd_low. xoff only conducts once track is a threshold below
* vdd_low, so it sees the boosted gate less vdd_low - Vt across its channel, which at the top
* of the input range at ss_cold comes within 1 % of vdd. A larger boost overstresses it.
xcb_p cap_top_p cap_bot_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 55 fF against about 15 fF on the gate node
xcg_p cap_bot_p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, anchors the floating boost-cap pair against gate coupling
xchg_p cap_top_p gate_p vdd_low cap_top_p sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ catches the cap top at vdd_low as the gate falls, well on the boosted node
xdis_p cap_bot_p hold_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cap bottom until the boost PMOS has connected
xpass_p gate_p pass_gate_p cap_top_p cap_top_p sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost PMOS, well on the boosted node
xin_p vip gate_p cap_bot_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, lifts the cap bottom over about 1 ns so the top plate keeps up with the gate
xfol_p pass_gate_p gate_p cap_bot_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the boost PMOS gate at the input while tracking and loses to xpu at turn-off
xkick_p pass_gate_p kick cap_bot_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the boost PMOS on at the track edge
xpu_p pass_gate_p kick vdd_low vdd_low sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the boost PMOS off while holding
xpc_p pass_gate_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, damps the kick edge on the boost PMOS gate
xoff_p gate_p vdd_low track vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ discharges the gate into track, its gate on vdd_low so that an undershoot of track keeps Vgs under vdd
xsw_p vip gate_p top_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 130 to 255 ohm over the input range at ss_cold, small junction on the top plate

* Negative side
xcb_n cap_top_n cap_bot_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcg_n cap_bot_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xchg_n cap_top_n gate_n vdd_low cap_top_n sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdis_n cap_bot_n hold_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_n gate_n pass_gate_n cap_top_n cap_top_n sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_n vin gate_n cap_bot_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfol_n pass_gate_n gate_n cap_bot_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_n pass_gate_n kick cap_bot_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu_n pass_gate_n kick vdd_low vdd_low sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc_n pass_gate_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xoff_n gate_n vdd_low track vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw_n vin gate_n top_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends rufsar_sampler
