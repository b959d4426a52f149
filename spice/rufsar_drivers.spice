* rufsar_drivers: three-level bottom-plate drivers (vref, ground, vcm) with break-before-make

* Inverter
.subckt rufsar_drivers_inv vdd vss in out wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum unless it drives a large switch gate
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ twice the NMOS for mobility, wider where it turns a large vref PMOS off
.ends rufsar_drivers_inv

* Two-input NAND
.subckt rufsar_drivers_nand2 vdd vss a b out
xna out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of two, doubled
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of two, doubled
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the inverter PMOS
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the inverter PMOS
.ends rufsar_drivers_nand2

* Three-input NOR
.subckt rufsar_drivers_nor3 vdd vss a b c out
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parallel
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parallel
xnc out c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parallel
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of three, a rise within a gate delay or two
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of three
xpc out c m2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of three
.ends rufsar_drivers_nor3

* One bottom plate
* Each switch is enabled only while the other two are sensed off, so a change between
* any two levels opens the old switch before the new one closes. The senses are taken
* behind the switch gates, so they report off only after the gate has crossed.
.subckt rufsar_drivers_slice vdd vss vref vcm hi lo bot wref=0.42 wgnd=0.42 wcm=0.42 wdrv=0.84

* input buffers
xihi vdd vss hi hi_b rufsar_drivers_inv
xilo vdd vss lo lo_b rufsar_drivers_inv
xreq vdd vss hi_b lo_b ref_or_gnd rufsar_drivers_nand2

* vref path
xhen vdd vss hi_b gnd_on cm_on ref_en rufsar_drivers_nor3
xhgate vdd vss ref_en ref_gate rufsar_drivers_inv wp={wdrv}
xhsense vdd vss ref_gate ref_on rufsar_drivers_inv

* ground path
xlen vdd vss lo_b ref_on cm_on gnd_gate rufsar_drivers_nor3
xlsense1 vdd vss gnd_gate gnd_on_b rufsar_drivers_inv
xlsense2 vdd vss gnd_on_b gnd_on rufsar_drivers_inv

* vcm path: the NMOS opens first and the PMOS last
xcen vdd vss ref_or_gnd ref_on gnd_on cm_gate rufsar_drivers_nor3
xcgate vdd vss cm_gate cm_gate_b rufsar_drivers_inv
xcsense vdd vss cm_gate_b cm_on rufsar_drivers_inv

* switches
* The vref PMOS sits in its own well on vref, which lowers its threshold by the body
* effect and nearly halves its resistance at ss_cold.
xref bot ref_gate vref vref sky130_fd_pr__pfet_01v8 w={wref} l=0.15 ad={0.29*wref} as={0.29*wref} pd={2*(wref+0.29)} ps={2*(wref+0.29)} $ sized with the bit's capacitance
xgnd bot gnd_gate vss vss sky130_fd_pr__nfet_01v8 w={wgnd} l=0.15 ad={0.29*wgnd} as={0.29*wgnd} pd={2*(wgnd+0.29)} ps={2*(wgnd+0.29)} $ sized with the bit's capacitance
xcmn bot cm_gate vcm vss sky130_fd_pr__nfet_01v8 w={wcm} l=0.15 ad={0.29*wcm} as={0.29*wcm} pd={2*(wcm+0.29)} ps={2*(wcm+0.29)} $ carries the vcm current at ss_cold, sized with the bit's capacitance
xcmp bot cm_gate_b vcm vdd sky130_fd_pr__pfet_01v8 w={wcm} l=0.15 ad={0.29*wcm} as={0.29*wcm} pd={2*(wcm+0.29)} ps={2*(wcm+0.29)} $ helps only while the plate returns from vref, same width as the NMOS

.ends rufsar_drivers_slice

.subckt rufsar_drivers vdd vss vref vcm
+ hi_p9 hi_p8 hi_p7 hi_p6 hi_p5 hi_p4 hi_p3 hi_p2 hi_p1 hi_p0
+ lo_p9 lo_p8 lo_p7 lo_p6 lo_p5 lo_p4 lo_p3 lo_p2 lo_p1 lo_p0
+ hi_n9 hi_n8 hi_n7 hi_n6 hi_n5 hi_n4 hi_n3 hi_n2 hi_n1 hi_n0
+ lo_n9 lo_n8 lo_n7 lo_n6 lo_n5 lo_n4 lo_n3 lo_n2 lo_n1 lo_n0
+ bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0

* Switch widths halve with each bit down to the minimum 0.42 um. Bit 9 (256 units,
* 0.68 pF) sees at most 1.8 kohm on any path at ss_cold, an R*C of 1.2 ns. Bits that
* hit the minimum width are faster than needed.

* positive side
xp9 vdd vss vref vcm hi_p9 lo_p9 bot_p9 rufsar_drivers_slice wref=8 wgnd=1 wcm=2 wdrv=2
xp8 vdd vss vref vcm hi_p8 lo_p8 bot_p8 rufsar_drivers_slice wref=4 wgnd=0.5 wcm=1 wdrv=1
xp7 vdd vss vref vcm hi_p7 lo_p7 bot_p7 rufsar_drivers_slice wref=2 wcm=0.5
xp6 vdd vss vref vcm hi_p6 lo_p6 bot_p6 rufsar_drivers_slice wref=1
xp5 vdd vss vref vcm hi_p5 lo_p5 bot_p5 rufsar_drivers_slice wref=0.5
xp4 vdd vss vref vcm hi_p4 lo_p4 bot_p4 rufsar_drivers_slice
xp3 vdd vss vref vcm hi_p3 lo_p3 bot_p3 rufsar_drivers_slice
xp2 vdd vss vref vcm hi_p2 lo_p2 bot_p2 rufsar_drivers_slice
xp1 vdd vss vref vcm hi_p1 lo_p1 bot_p1 rufsar_drivers_slice
xp0 vdd vss vref vcm hi_p0 lo_p0 bot_p0 rufsar_drivers_slice

* negative side
xn9 vdd vss vref vcm hi_n9 lo_n9 bot_n9 rufsar_drivers_slice wref=8 wgnd=1 wcm=2 wdrv=2
xn8 vdd vss vref vcm hi_n8 lo_n8 bot_n8 rufsar_drivers_slice wref=4 wgnd=0.5 wcm=1 wdrv=1
xn7 vdd vss vref vcm hi_n7 lo_n7 bot_n7 rufsar_drivers_slice wref=2 wcm=0.5
xn6 vdd vss vref vcm hi_n6 lo_n6 bot_n6 rufsar_drivers_slice wref=1
xn5 vdd vss vref vcm hi_n5 lo_n5 bot_n5 rufsar_drivers_slice wref=0.5
xn4 vdd vss vref vcm hi_n4 lo_n4 bot_n4 rufsar_drivers_slice
xn3 vdd vss vref vcm hi_n3 lo_n3 bot_n3 rufsar_drivers_slice
xn2 vdd vss vref vcm hi_n2 lo_n2 bot_n2 rufsar_drivers_slice
xn1 vdd vss vref vcm hi_n1 lo_n1 bot_n1 rufsar_drivers_slice
xn0 vdd vss vref vcm hi_n0 lo_n0 bot_n0 rufsar_drivers_slice

.ends rufsar_drivers
