* rufsar_adc: top level of the converter's analog part, wiring the four blocks

* Estimated wire loads (cw_*) live here only, so that each block's own file stays
* comparable with its layout. They go when the block is drawn and extracted.

.subckt rufsar_adc vdd vss vref vcm vip vin sample top_vcm strobe
+ hi_p9 hi_p8 hi_p7 hi_p6 hi_p5 hi_p4 hi_p3 hi_p2 hi_p1 hi_p0
+ lo_p9 lo_p8 lo_p7 lo_p6 lo_p5 lo_p4 lo_p3 lo_p2 lo_p1 lo_p0
+ hi_n9 hi_n8 hi_n7 hi_n6 hi_n5 hi_n4 hi_n3 hi_n2 hi_n1 hi_n0
+ lo_n9 lo_n8 lo_n7 lo_n6 lo_n5 lo_n4 lo_n3 lo_n2 lo_n1 lo_n0
+ dec decb

xsampler vdd vss vip vin vcm top_p top_n sample top_vcm rufsar_sampler

xcdac top_p top_n
+ bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0
+ vss rufsar_cdac

xdrivers vdd vss vref vcm
+ hi_p9 hi_p8 hi_p7 hi_p6 hi_p5 hi_p4 hi_p3 hi_p2 hi_p1 hi_p0
+ lo_p9 lo_p8 lo_p7 lo_p6 lo_p5 lo_p4 lo_p3 lo_p2 lo_p1 lo_p0
+ hi_n9 hi_n8 hi_n7 hi_n6 hi_n5 hi_n4 hi_n3 hi_n2 hi_n1 hi_n0
+ lo_n9 lo_n8 lo_n7 lo_n6 lo_n5 lo_n4 lo_n3 lo_n2 lo_n1 lo_n0
+ bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0
+ rufsar_drivers

xcomparator vdd vss top_p top_n strobe dec decb rufsar_comparator

* Top plates: met4 run from the array to the switches and the comparator
cw_top_p top_p vss 15f
cw_top_n top_n vss 15f

* Bottom-plate runs from the array to the drivers, 2 fF each. The wiring inside the
* array comes with its extraction.
cw_bot_p9 bot_p9 vss 2f
cw_bot_p8 bot_p8 vss 2f
cw_bot_p7 bot_p7 vss 2f
cw_bot_p6 bot_p6 vss 2f
cw_bot_p5 bot_p5 vss 2f
cw_bot_p4 bot_p4 vss 2f
cw_bot_p3 bot_p3 vss 2f
cw_bot_p2 bot_p2 vss 2f
cw_bot_p1 bot_p1 vss 2f
cw_bot_p0 bot_p0 vss 2f
cw_bot_n9 bot_n9 vss 2f
cw_bot_n8 bot_n8 vss 2f
cw_bot_n7 bot_n7 vss 2f
cw_bot_n6 bot_n6 vss 2f
cw_bot_n5 bot_n5 vss 2f
cw_bot_n4 bot_n4 vss 2f
cw_bot_n3 bot_n3 vss 2f
cw_bot_n2 bot_n2 vss 2f
cw_bot_n1 bot_n1 vss 2f
cw_bot_n0 bot_n0 vss 2f

.ends rufsar_adc
