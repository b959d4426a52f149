rufsar comparator input-referred noise at mid-integration

* ngspice has no periodic noise analysis, so this is an estimate. We freeze the
* preamplifier at mid-integration: strobe high, and dip, din held at half their swing
* to the latch trip (about 1 V) by a bench source through 1 H chokes. The chokes only
* set the DC point. Above 1 MHz they are open and the nodes integrate the pair's
* current as in a decision. The input-referred noise is integrated up to 1/(2*t_int),
* with t_int taken from a transient of a second copy.

.param vdi = 0.5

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
vhigh strobe_high 0 {vdd}
xdut vdd 0 top_p top_n strobe_high dec decb rufsar_comparator
vbias bias 0 {vdi}
lholdp xdut.dip bias 1
lholdn xdut.din bias 1

* timing copy, 1 mV input
vtp tip 0 {vcm + 0.5m}
vtn tin 0 {vcm - 0.5m}
rtp tip ttop_p 100
rtn tin ttop_n 100
xtcp ttop_p vcm sky130_fd_pr__cap_mim_m3_1 w=25.93 l=25.93
xtcn ttop_n vcm sky130_fd_pr__cap_mim_m3_1 w=25.93 l=25.93
vstrobe strobe 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
xtiming vdd 0 ttop_p ttop_n strobe tdec tdecb rufsar_comparator

.control
* t_int: strobe edge to the first latch output leaving vdd
tran 10p 30n
let half = v(vdd)[0]/2
let start = 0.9*v(vdd)[0]
set half = "$&half"
set start = "$&start"
meas tran t_int trig v(strobe) val=$half rise=1 targ v(xtiming.outp) val=$start fall=1
meas tran t_int_n trig v(strobe) val=$half rise=1 targ v(xtiming.outn) val=$start fall=1
let bandwidth = 1/(2*min(t_int, t_int_n))
set bandwidth = "$&bandwidth"

* Keep the default sparse solver here, as .noise under KLU is unreliable with this kit.
noise v(xdut.din, xdut.dip) vip dec 20 1k $bandwidth
setplot noise2
let noise_mv = 1e3*inoise_total
print noise_mv
.endc

.end
