rufsar comparator decision time at 0.6 mV

.param vd = 0.6m

* supplies and references
vdd vdd 0 {vdd}
vcmsrc vcmpin 0 {vcm}
rcm vcmpin vcm 10
ccm vcm 0 10n

* input -, +, - before strobes 1, 2 and 3
vsign sign 0 pwl(0 -1 72.5n -1 73.5n 1 135n 1 136n -1)
bip ip 0 v={vcm} + {vd/2}*v(sign)
bin in 0 v={vcm} - {vd/2}*v(sign)
rip ip top_p 100
rin in top_n 100
xdac top_p top_n vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 rufsar_cdac
cw_top_p top_p 0 15f
cw_top_n top_n 0 15f

* strobe from the controller's bridge, 200 ps edges
vstrobe strobe 0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)

xdut vdd 0 top_p top_n strobe dec decb rufsar_comparator

* controller input as load
xldn dec_b dec 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xldp dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlbn decb_b decb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbp decb_b decb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
* One thread a run: OpenMP's helper threads spin on a shared machine
set num_threads=1
tran 10p 190n
let half = v(vdd)[0]/2
set half = "$&half"

* The strobe clears dec, so a low decision is held once the latch's pfell detector fires.
* A wrong decision leaves a measure empty.
meas tran positive trig v(strobe) val=$half rise=2 targ v(dec) val=$half rise=1 td=94n
meas tran negative trig v(strobe) val=$half rise=3 targ v(xdut.pfell) val=$half rise=1 td=156n
let decision_ns = 1e9*max(positive, negative)
print decision_ns
.endc

.end
