* small top level for the model's top-plate loads
.subckt model_top vss vcm
xcdac top_p top_n bot_p9 bot_n9 vss model_array
xsampler top_p top_n vcm model_switches
cw_top_p top_p vss 15f
cw_top_n top_n vss 15f
.ends model_top

.subckt model_array tp tn bp bn gnd
xcp9 tp bp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcn9 tn bn sky130_fd_pr__cap_mim_m3_1 w=1 l=1
cw1 tp gnd 50f
cw2 tp sub 5f
cw3 tn gnd 40f
cw4 tp tn 1f
cw5 bp tp 0.2f
cw6 sub gnd 100f
.ends model_array

.subckt model_switches tp tn common
cjunction tp common 3f
.ends model_switches
