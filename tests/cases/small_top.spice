* small top level for the capacitance walk
.subckt small_top vss vcm
+ sel
xarray top_p top_n bot_p1 bot_n1 vss small_array
cw_top_p top_p vss 15f $ wire
cw_couple top_p bot_n1 1f
xhidden top_p vcm nested
.ends small_top

.subckt small_array tp tn bp bn gnd
xcp1 tp bp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcn1 tn bn sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xm1 bp gnd gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends small_array

.subckt nested a b
cinner a b 2f
.ends nested
