rufsar top-plate reset: bit 9's swap from the p to the n sub-measurement

.include ../spice/rufsar_sampler.spice
.include ../spice/rufsar_cdac.spice
.include ../spice/rufsar_drivers.spice
.include ../spice/rufsar_comparator.spice
.include ../spice/rufsar_adc.spice

* Supplies and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vref_source vref_drive 0 {vref}
rref vref_drive vref 10
cref vref 0 10n
vcm_source vcm_drive 0 {vcm}
rcm vcm_drive vcm 10
ccm vcm 0 10n

* Inputs shorted at vcm, 100 ohm a side
vcenter center 0 {vcm}
rip center vip 100
rin center vin 100

* Controller timing: 16 MHz, outputs 300 ps after the rising edge with 200 ps edges
.param cycle = 62.5n
.param edge = 200p
.param lag = 300p

* Controller edges of bit 9's sub-measurements
* The p precharge releases the top plates at edge 1, C_p9 and C_p8..C_p0 swap at edge 2,
* five decisions follow, and edge 7 starts the n precharge (top_vcm high, C_p9 to ground,
* C_n8..C_n0 to vref), which the controller releases four cycles later.
.param release_p = {1*cycle + lag}
.param switch_p = {2*cycle + lag}
.param swap = {7*cycle + lag}
.param release_n = {11*cycle + lag}
.csparam release_n_s = {release_n}
.csparam swap_s = {swap}
.csparam vcm_v = {vcm}
.csparam vdd_v = {vdd}

* Selects and top_vcm
* Every decision of the estimation is taken as low, so the p side's C3, C2 and C1 go to vref
* and its C0 to vcm. That leaves the n side's lower capacitors all on ground before the swap,
* which gives top_n the largest upward kick.
vtop_vcm top_vcm 0 pwl(0 {vdd} {release_p} {vdd} {release_p + edge} 0
+ {swap} 0 {swap + edge} {vdd} {release_n} {vdd} {release_n + edge} 0)
vhi_p9 hi_p9 0 pwl(0 0 {switch_p} 0 {switch_p + edge} {vdd} {swap} {vdd} {swap + edge} 0)
vlo_p9 lo_p9 0 pwl(0 {vdd} {switch_p} {vdd} {switch_p + edge} 0 {swap} 0 {swap + edge} {vdd})
vhi_p8 hi_p8_4 0 pwl(0 {vdd} {switch_p} {vdd} {switch_p + edge} 0)
vlo_p8 lo_p8_4 0 pwl(0 0 {switch_p} 0 {switch_p + edge} {vdd})
vhi_p3 hi_p3 0 pwl(0 {vdd} {switch_p} {vdd} {switch_p + edge} 0
+ {switch_p + cycle} 0 {switch_p + cycle + edge} {vdd} {swap} {vdd} {swap + edge} 0)
vlo_p3 lo_p3 0 pwl(0 0 {switch_p} 0 {switch_p + edge} {vdd}
+ {switch_p + cycle} {vdd} {switch_p + cycle + edge} 0 {swap} 0 {swap + edge} {vdd})
vhi_p2 hi_p2 0 pwl(0 {vdd} {switch_p} {vdd} {switch_p + edge} 0
+ {switch_p + 2*cycle} 0 {switch_p + 2*cycle + edge} {vdd} {swap} {vdd} {swap + edge} 0)
vlo_p2 lo_p2 0 pwl(0 0 {switch_p} 0 {switch_p + edge} {vdd}
+ {switch_p + 2*cycle} {vdd} {switch_p + 2*cycle + edge} 0 {swap} 0 {swap + edge} {vdd})
vhi_p1 hi_p1 0 pwl(0 {vdd} {switch_p} {vdd} {switch_p + edge} 0
+ {switch_p + 3*cycle} 0 {switch_p + 3*cycle + edge} {vdd} {swap} {vdd} {swap + edge} 0)
vlo_p1 lo_p1 0 pwl(0 0 {switch_p} 0 {switch_p + edge} {vdd}
+ {switch_p + 3*cycle} {vdd} {switch_p + 3*cycle + edge} 0 {swap} 0 {swap + edge} {vdd})
vhi_p0 hi_p0 0 pwl(0 {vdd} {switch_p} {vdd} {switch_p + edge} 0)
vlo_p0 lo_p0 0 pwl(0 0 {switch_p} 0 {switch_p + edge} {vdd}
+ {switch_p + 4*cycle} {vdd} {switch_p + 4*cycle + edge} 0 {swap} 0 {swap + edge} {vdd})
vhi_n hi_n8_0 0 pwl(0 0 {swap} 0 {swap + edge} {vdd})
vlo_n lo_n8_0 0 pwl(0 {vdd} {swap} {vdd} {swap + edge} 0)
vlo_n9 lo_n9 0 {vdd}

* The strobe is high in the low half of each of the five decision cycles
.param strobe_on = {cycle/2}
.param strobe_off = {cycle}
vstrobe strobe 0 pwl(0 0
+ {switch_p + strobe_on} 0 {switch_p + strobe_on + edge} {vdd} {switch_p + strobe_off} {vdd} {switch_p + strobe_off + edge} 0
+ {switch_p + cycle + strobe_on} 0 {switch_p + cycle + strobe_on + edge} {vdd} {switch_p + cycle + strobe_off} {vdd} {switch_p + cycle + strobe_off + edge} 0
+ {switch_p + 2*cycle + strobe_on} 0 {switch_p + 2*cycle + strobe_on + edge} {vdd} {switch_p + 2*cycle + strobe_off} {vdd} {switch_p + 2*cycle + strobe_off + edge} 0
+ {switch_p + 3*cycle + strobe_on} 0 {switch_p + 3*cycle + strobe_on + edge} {vdd} {switch_p + 3*cycle + strobe_off} {vdd} {switch_p + 3*cycle + strobe_off + edge} 0
+ {switch_p + 4*cycle + strobe_on} 0 {switch_p + 4*cycle + strobe_on + edge} {vdd} {switch_p + 4*cycle + strobe_off} {vdd} {switch_p + 4*cycle + strobe_off + edge} 0)

* The converter's top level with its estimated wire loads
xadc vdd vss vref vcm vip vin vss top_vcm strobe
+ hi_p9 hi_p8_4 hi_p8_4 hi_p8_4 hi_p8_4 hi_p8_4 hi_p3 hi_p2 hi_p1 hi_p0
+ lo_p9 lo_p8_4 lo_p8_4 lo_p8_4 lo_p8_4 lo_p8_4 lo_p3 lo_p2 lo_p1 lo_p0
+ vss hi_n8_0 hi_n8_0 hi_n8_0 hi_n8_0 hi_n8_0 hi_n8_0 hi_n8_0 hi_n8_0 hi_n8_0
+ lo_n9 lo_n8_0 lo_n8_0 lo_n8_0 lo_n8_0 lo_n8_0 lo_n8_0 lo_n8_0 lo_n8_0 lo_n8_0
+ dec decb rufsar_adc

* Controller input as the decision's load
xldn dec_b dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xldp dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlbn decb_b decb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbp decb_b decb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.options reltol=1e-4 klu bypass=1

.control
* One thread a run: OpenMP's helper threads spin on a shared machine
set num_threads=1
save xadc.top_p xadc.top_n vcm vdd vss top_vcm xadc.xsampler.reset xadc.xsampler.reset_b
+ xadc.xsampler.reset_lo xadc.xsampler.reset_hi xadc.xsampler.vdd_low xadc.xsampler.vss_high
let stop = release_n_s + 20e-9
tran 0.1n $&stop 0 5n

* What the reset leaves as the controller releases the n side's precharge
let vd = v(xadc.top_p) - v(xadc.top_n)
let offset_p = v(xadc.top_p) - v(vcm)
let offset_n = v(xadc.top_n) - v(vcm)
meas tran vd_release find vd at=$&release_n_s
meas tran p_release find offset_p at=$&release_n_s
meas tran n_release find offset_n at=$&release_n_s
meas tran n_kick max offset_n from=$&swap_s to=$&release_n_s
meas tran p_kick min offset_p from=$&swap_s to=$&release_n_s
let release_mv = 1e3*abs(vd_release)
let top_p_release_mv = 1e3*p_release
let top_n_release_mv = 1e3*n_release
let top_n_kick_v = n_kick
let top_p_kick_v = p_kick

* Device voltages of the reset stage over the run
set devices = ( xrp xrn xri_n xri_p xrb_n xrc_n xrb_p xrc_p )
set drains  = ( xadc.top_p xadc.top_n xadc.xsampler.reset_b xadc.xsampler.reset_b
+ xadc.xsampler.reset_lo xadc.xsampler.reset xadc.xsampler.reset_hi xadc.xsampler.reset )
set gates   = ( xadc.xsampler.reset xadc.xsampler.reset top_vcm top_vcm
+ xadc.xsampler.reset_b xadc.xsampler.vdd_low xadc.xsampler.reset_b xadc.xsampler.vss_high )
set sources = ( vcm vcm xadc.xsampler.vss_high xadc.xsampler.vdd_low
+ vss xadc.xsampler.reset_lo vdd xadc.xsampler.reset_hi )
let worst = 0
let transistors = 0
set worst_device = none
foreach drain $drains
  let transistors = transistors + 1
  set gate = $gates[$&transistors]
  set source = $sources[$&transistors]
  let vgs = vecmax(abs(v($gate) - v($source)))
  let vgd = vecmax(abs(v($gate) - v($drain)))
  let vds = vecmax(abs(v($drain) - v($source)))
  let device_worst = (vgs + vgd + abs(vgs - vgd))/2
  let device_worst = (device_worst + vds + abs(device_worst - vds))/2
  if device_worst > worst
    let worst = device_worst
    set worst_device = $devices[$&transistors]
  end
end
let reset_device_voltage_ratio = worst/vdd_v
echo "highest stress on $worst_device"
print release_mv top_p_release_mv top_n_release_mv top_n_kick_v top_p_kick_v reset_device_voltage_ratio
.endc

.end
