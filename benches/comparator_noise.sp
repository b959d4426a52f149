rufsar comparator input-referred noise at mid-integration

* ngspice has no periodic noise analysis, so this is an estimate. We freeze the
* preamplifier at mid-integration: strobe high, and dip, din held at half their level
* at the latch trip by a bench source through 1 H chokes. The chokes only set the DC
* point. Above 1 MHz they are open and the nodes integrate the pair's current as in a
* decision. The input-referred noise is integrated up to 1/(2*t_int). A transient of a
* second copy gives t_int, from the strobe edge to the latch outputs parting by 0.1 V,
* and the trip level, dip at that instant.

* supplies and references
vdd vdd 0 {vdd}
vcmsrc vcmpin 0 {vcm}
rcm vcmpin vcm 10
ccm vcm 0 10n

* held copy
vip ip 0 dc {vcm} ac 1
vin in 0 {vcm}
rip ip top_p 100
rin in top_n 100
xcp top_p vcm sky130_fd_pr__cap_mim_m3_1 w=25.93 l=25.93
xcn top_n vcm sky130_fd_pr__cap_mim_m3_1 w=25.93 l=25.93
cw_top_p top_p 0 15f
cw_top_n top_n 0 15f
vhigh strobe_high 0 {vdd}
xdut vdd 0 top_p top_n strobe_high dec decb rufsar_comparator
vbias bias 0 0.2
lholdp xdut.dip bias 1
lholdn xdut.din bias 1

* timing copy, 1 mV input
vtp tip 0 {vcm + 0.5m}
vtn tin 0 {vcm - 0.5m}
rtp tip ttop_p 100
rtn tin ttop_n 100
xtcp ttop_p vcm sky130_fd_pr__cap_mim_m3_1 w=25.93 l=25.93
xtcn ttop_n vcm sky130_fd_pr__cap_mim_m3_1 w=25.93 l=25.93
cw_ttop_p ttop_p 0 15f
cw_ttop_n ttop_n 0 15f
vstrobe strobe 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)
xtiming vdd 0 ttop_p ttop_n strobe tdec tdecb rufsar_comparator

* controller input as load
xldn dec_b dec 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xldp dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlbn decb_b decb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbp decb_b decb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtldn tdec_b tdec 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtldp tdec_b tdec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtlbn tdecb_b tdecb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtlbp tdecb_b tdecb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
* One thread a run: OpenMP's helper threads spin on a shared machine
set num_threads=1
* t_int and the trip level from the timing copy, whose outn falls
tran 10p 30n
let half = v(vdd)[0]/2
set half = "$&half"
let parting = v(xtiming.outp) - v(xtiming.outn)
meas tran t_int trig v(strobe) val=$half rise=1 targ parting val=0.1 rise=1
meas tran t_trip when parting=0.1 rise=1
meas tran trip find v(xtiming.dip) at=$&t_trip
let bandwidth = 1/(2*t_int)
let held = trip/2
set bandwidth = "$&bandwidth"
alter vbias dc = $&held

* Keep the default sparse solver here, as .noise under KLU is unreliable with this kit.
noise v(xdut.din, xdut.dip) vip dec 20 1k $bandwidth
setplot noise2
let noise_mv = 1e3*inoise_total
print noise_mv
.endc

.end
