rufsar top-plate charge of the switches and the comparator against voltage

* The sampler is off and the comparator in reset, as between decisions. The top plates are
* swept from 0 to 1.2 V in opposite directions about vcm, as a conversion moves them, and the
* charge that each source delivers is integrated on 1 pF, so 1 V is 1 pC. The 1 Gohm across it
* carries the leakage of the operating point and leaves the ramp's charge within 0.1 %.

* supplies and references
vdd_source vdd 0 {vdd}
vcm_source vcm_pin 0 {vcm}
rcm vcm_pin vcm 10
ccm vcm 0 10n

* inputs at vcm through 100 ohm
vip_source vip_pin 0 {vcm}
rip vip_pin vip 100
vin_source vin_pin 0 {vcm}
rin vin_pin vin 100

* sampler off, comparator in reset
vsample sample 0 0
vtop_vcm top_vcm 0 0
vstrobe strobe 0 0
xsampler vdd 0 vip vin vcm top_p top_n sample top_vcm rufsar_sampler
xcomparator vdd 0 top_p top_n strobe dec decb rufsar_comparator

* controller input as load
xldn dec_b dec 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xldp dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlbn decb_b decb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbp decb_b decb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* 100 ns to settle, then a 600 ns ramp
vtop_p top_p 0 pwl(0 0 100n 0 700n 1.2)
vtop_n top_n 0 pwl(0 1.2 100n 1.2 700n 0)

* charge integrators
fcharge_p charge_p 0 vtop_p 1
ccharge_p charge_p 0 1p
rcharge_p charge_p 0 1g
fcharge_n charge_n 0 vtop_n 1
ccharge_n charge_n 0 1p
rcharge_n charge_n 0 1g

.control
tran 0.5n 700n 0 1n
wrdata charge.txt v(top_p) v(charge_p) v(top_n) v(charge_n)
.endc

.end
