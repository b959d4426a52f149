rufsar sampler: full-scale tone near Nyquist on the loaded array, 128 coherent samples

.include ../spice/rufsar_sampler.spice
.include ../spice/rufsar_cdac.spice
.include ../spice/rufsar_drivers.spice
.include ../spice/rufsar_comparator.spice

* Tone and timing
.param fs = 1meg
.param fin = {63/128*fs}
.param startup = 1

* Array capacitance from the MIM model's own corner parameters
.param unit_side = {1 + sw_cap_mim_dw*1e6}
.param cunit = {sw_cap_mim_ca*unit_side*unit_side}
.csparam ct = {512*cunit}
.csparam fs_hz = {fs}
.csparam fin_hz = {fin}
.csparam startup = {startup}
.csparam vref_v = {vref}
.csparam vdd_v = {vdd}

* Supplies and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vref_source vref_drive 0 {vref}
rref vref_drive vref 10
cref vref 0 10n
vcm_source vcm_drive 0 {vcm}
rcm vcm_drive vcm 10
ccm vcm 0 10n

* Differential input, 100 ohm a side
* The amplitude is set in .control once the top-plate capacitance is known.
vcenter center 0 {vcm}
vtone tone 0 dc 0 sin(0 0.25 {fin})
eip drive_p center tone 0 1
ein drive_n center tone 0 -1
rip drive_p vip 100
rin drive_n vin 100

* Clocks
vsample sample 0 pulse(0 {vdd} 0 1n 1n 239n {1/fs})
vtop_vcm top_vcm 0 0

* Probe for the top-plate capacitance
* The floating top plates sit at vcm through 1 Gohm in the operating point, so the probe
* sees reverse-biased junctions. The transient opens these resistors.
iprobe 0 top_p dc 0 ac 1
rbias_p top_p vcm 1g
rbias_n top_n vcm 1g

xsampler vdd vss vip vin vcm top_p top_n sample top_vcm rufsar_sampler
xcdac top_p top_n bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vss rufsar_cdac
xdrivers vdd vss vref vcm
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 rufsar_drivers
xcomparator vdd vss top_p top_n vss dec decb rufsar_comparator

* The device-voltage peaks need reltol 2e-4 (at 3e-4 they read several percent high).
* KLU is faster with the drivers' 900 transistors.
.options reltol=2e-4 klu

.control
set numdgt = 7

* Gain and full scale
* C_top is measured, not estimated. The capacitance on top_p at 1 MHz with the switches open
* holds the array, the switch junctions and overlaps and the comparator input.
ac lin 1 1meg 1meg
let ctotal = 1/(2*pi*1e6*mag(v(top_p)))
let g = ct/ctotal
let ctop_ff = (ctotal - ct)*1e15
let full_scale_v = g*vref_v
let amplitude = full_scale_v/2
alter @vtone[sin] = [ 0 $&amplitude $&fin_hz ]
echo "g = $&g"
echo "full_scale_v = $&full_scale_v"
echo "ctop_ff = $&ctop_ff"
alter rbias_p = 1e18
alter rbias_n = 1e18

* Device terminals: drain, gate and source at the same place in three lists
set inputs  = ( sample xsampler.hold xsampler.hold xsampler.kick top_vcm xsampler.reset_b )
set outputs = ( xsampler.hold xsampler.track xsampler.kick xsampler.hold_late xsampler.reset_b xsampler.reset )
set drains  = ( top_p top_n )
set gates   = ( xsampler.reset xsampler.reset )
set sources = ( vcm vcm )
let count = 0
foreach output $outputs
  let count = count + 1
  set input = $inputs[$&count]
  set drains  = ( $drains $output $output )
  set gates   = ( $gates $input $input )
  set sources = ( $sources vss vdd )
end
foreach side p n
  set top = xsampler.cap_top_{$side}
  set bottom = xsampler.cap_bot_{$side}
  set gate = xsampler.gate_{$side}
  set pass = xsampler.pass_gate_{$side}
  set drains  = ( $drains $top $bottom $gate vi{$side} $pass $pass $pass $gate vi{$side} )
  set gates   = ( $gates $gate xsampler.hold_late $pass $gate $gate xsampler.kick xsampler.kick vdd $gate )
  set sources = ( $sources vdd vss $top $bottom $bottom $bottom vdd xsampler.track top_{$side} )
end

save top_p top_n vdd vss vip vin vcm sample top_vcm $outputs
+ xsampler.cap_top_p xsampler.cap_bot_p xsampler.gate_p xsampler.pass_gate_p
+ xsampler.cap_top_n xsampler.cap_bot_n xsampler.gate_n xsampler.pass_gate_n

* Transient, loose steps while holding
let stop = (startup + 128)/fs_hz
tran 0.1n $&stop 0 50n

* Held samples, 10 ns before each track phase
let held_now = v(top_p) - v(top_n)
let held = vector(128)
let failed_samples = 0
let k = 0
while k < 128
  let held_v = -99
  let when = (startup + k + 0.99)/fs_hz
  meas tran held_v find held_now at=$&when
  let held[k] = held_v
  let failed_samples = failed_samples + (held_v lt -9)
  let k = k + 1
end
echo "failed_samples = $&failed_samples"
set tran_plot = $curplot
if failed_samples eq 0
  setplot new
  let index = vector(128)
  let held_samples = {$tran_plot}.held
  setscale index
  wrdata sampler_held.txt held_samples
  setplot $tran_plot
end

* Device voltages
let max_vgs_v = 0
let max_vgd_v = 0
let max_vds_v = 0
let transistors = 0
foreach drain $drains
  let transistors = transistors + 1
  set gate = $gates[$&transistors]
  set source = $sources[$&transistors]
  let vgs = vecmax(abs(v($gate) - v($source)))
  let vgd = vecmax(abs(v($gate) - v($drain)))
  let vds = vecmax(abs(v($drain) - v($source)))
  let max_vgs_v = (max_vgs_v + vgs + abs(max_vgs_v - vgs))/2
  let max_vgd_v = (max_vgd_v + vgd + abs(max_vgd_v - vgd))/2
  let max_vds_v = (max_vds_v + vds + abs(max_vds_v - vds))/2
end
let worst = (max_vgs_v + max_vgd_v + abs(max_vgs_v - max_vgd_v))/2
let worst = (worst + max_vds_v + abs(worst - max_vds_v))/2
let device_voltage_ratio = worst/vdd_v
echo "transistors_checked = $&transistors"
echo "max_vgs_v = $&max_vgs_v"
echo "max_vgd_v = $&max_vgd_v"
echo "max_vds_v = $&max_vds_v"
echo "device_voltage_ratio = $&device_voltage_ratio"
.endc

.end
