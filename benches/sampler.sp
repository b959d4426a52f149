rufsar sampler: full-scale tone near Nyquist on the loaded array, 128 coherent samples

.include ../spice/rufsar_sampler.spice
.include ../spice/rufsar_cdac.spice
.include ../spice/rufsar_drivers.spice
.include ../spice/rufsar_comparator.spice
.include ../spice/rufsar_adc.spice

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

* Controller outputs as its dac_bridge gives them: 200 ps edges, 300 ps after the clock's
* rising edge (16 MHz, cycle 0 at time 0). sample is high in cycles 0 to 3, and the strobe is
* high in the low half of decision cycles 4 to 14. top_vcm stays low in normal conversions.
.param cycle = {1/(16*fs)}
.param edge = 200p
.param lag = 300p
.param strobe_on = {cycle/2 + lag}
.param strobe_off = {cycle + lag}
vsample sample 0 pulse(0 {vdd} {lag} {edge} {edge} {4*cycle - edge} {1/fs})
vtop_vcm top_vcm 0 0
vstrobe strobe 0 pwl(0 0
+ {4*cycle + strobe_on} 0 {4*cycle + strobe_on + edge} {vdd} {4*cycle + strobe_off} {vdd} {4*cycle + strobe_off + edge} 0
+ {5*cycle + strobe_on} 0 {5*cycle + strobe_on + edge} {vdd} {5*cycle + strobe_off} {vdd} {5*cycle + strobe_off + edge} 0
+ {6*cycle + strobe_on} 0 {6*cycle + strobe_on + edge} {vdd} {6*cycle + strobe_off} {vdd} {6*cycle + strobe_off + edge} 0
+ {7*cycle + strobe_on} 0 {7*cycle + strobe_on + edge} {vdd} {7*cycle + strobe_off} {vdd} {7*cycle + strobe_off + edge} 0
+ {8*cycle + strobe_on} 0 {8*cycle + strobe_on + edge} {vdd} {8*cycle + strobe_off} {vdd} {8*cycle + strobe_off + edge} 0
+ {9*cycle + strobe_on} 0 {9*cycle + strobe_on + edge} {vdd} {9*cycle + strobe_off} {vdd} {9*cycle + strobe_off + edge} 0
+ {10*cycle + strobe_on} 0 {10*cycle + strobe_on + edge} {vdd} {10*cycle + strobe_off} {vdd} {10*cycle + strobe_off + edge} 0
+ {11*cycle + strobe_on} 0 {11*cycle + strobe_on + edge} {vdd} {11*cycle + strobe_off} {vdd} {11*cycle + strobe_off + edge} 0
+ {12*cycle + strobe_on} 0 {12*cycle + strobe_on + edge} {vdd} {12*cycle + strobe_off} {vdd} {12*cycle + strobe_off + edge} 0
+ {13*cycle + strobe_on} 0 {13*cycle + strobe_on + edge} {vdd} {13*cycle + strobe_off} {vdd} {13*cycle + strobe_off + edge} 0
+ {14*cycle + strobe_on} 0 {14*cycle + strobe_on + edge} {vdd} {14*cycle + strobe_off} {vdd} {14*cycle + strobe_off + edge} 0
+ {16*cycle} 0) r=0

* Probe for the top-plate capacitance
* The floating top plates sit at vcm through 1 Gohm in the operating point, so the probe
* sees reverse-biased junctions. The transient opens these resistors. ngspice names the top
* level's nets xadc.top_p and xadc.top_n once flattened, which lets the probe reach them.
iprobe 0 xadc.top_p dc 0 ac 1
rbias_p xadc.top_p vcm 1g
rbias_n xadc.top_n vcm 1g

* The converter's top level with its estimated wire loads, drivers held at vcm
* The drivers' 840 transistors take most of the time of each point. A copy with every slice
* cut down to its switches and their gate drivers ran about three times faster, but it moved
* the samples held after ten strobes by up to 117 uV at ff_hot and the SFDR from 83.28 to
* 82.98 dB, so the drivers stay whole.
xadc vdd vss vref vcm vip vin sample top_vcm strobe
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dec decb rufsar_adc

* Controller input as the decision's load
xldn dec_b dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xldp dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlbn decb_b decb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbp decb_b decb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* The device-voltage peaks need reltol 2e-4 (at 3e-4 they read several percent high).
* KLU and device bypass halve the time of each point with the drivers' 900 transistors, and
* the strobes need about 80 points a decision cycle. Bypass left the peaks within 1e-5.
.options reltol=2e-4 klu bypass=1

.control
* One thread a run: OpenMP's helper threads spin on a shared machine
set num_threads=1
set numdgt = 7

* Gain and full scale
* C_top is measured, not estimated. The capacitance on top_p at 1 MHz with the switches open
* holds the array, the switch junctions and overlaps, the comparator input and the wiring.
ac lin 1 1meg 1meg
let ctotal = 1/(2*pi*1e6*mag(v(xadc.top_p)))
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

* Device terminals: name, drain, gate and source at the same place in four lists
set inputs  = ( sample xadc.xsampler.hold xadc.xsampler.hold xadc.xsampler.kick top_vcm )
set outputs = ( xadc.xsampler.hold xadc.xsampler.track xadc.xsampler.kick xadc.xsampler.hold_late xadc.xsampler.reset_b )
set stages  = ( xsi xst xsk xsl xri )
set grounds = ( xadc.xsampler.vss_high vss xadc.xsampler.vss_high vss xadc.xsampler.vss_high )
set devices = ( xrp xrn )
set drains  = ( xadc.top_p xadc.top_n )
set gates   = ( xadc.xsampler.reset xadc.xsampler.reset )
set sources = ( vcm vcm )
let count = 0
foreach output $outputs
  let count = count + 1
  set input = $inputs[$&count]
  set stage = $stages[$&count]
  set devices = ( $devices {$stage}_n {$stage}_p )
  set drains  = ( $drains $output $output )
  set gates   = ( $gates $input $input )
  set ground = $grounds[$&count]
  set sources = ( $sources $ground xadc.xsampler.vdd_low )
end
set devices = ( $devices xrb_n xrc_n xrb_p xrc_p )
set drains  = ( $drains xadc.xsampler.reset_lo xadc.xsampler.reset xadc.xsampler.reset_hi xadc.xsampler.reset )
set gates   = ( $gates xadc.xsampler.reset_b xadc.xsampler.vdd_low xadc.xsampler.reset_b xadc.xsampler.vss_high )
set sources = ( $sources vss xadc.xsampler.reset_lo vdd xadc.xsampler.reset_hi )
set devices = ( $devices xrl xbl xbm xrh )
set drains  = ( $drains xadc.xsampler.vdd_low xadc.xsampler.vdd_low xadc.xsampler.bleed xadc.xsampler.vss_high )
set gates   = ( $gates xadc.xsampler.vss_high xadc.xsampler.vdd_low xadc.xsampler.vdd_low xadc.xsampler.vdd_low )
set sources = ( $sources vdd xadc.xsampler.bleed xadc.xsampler.vss_high vss )
foreach side p n
  set top = xadc.xsampler.cap_top_{$side}
  set bottom = xadc.xsampler.cap_bot_{$side}
  set gate = xadc.xsampler.gate_{$side}
  set pass = xadc.xsampler.pass_gate_{$side}
  set devices = ( $devices xchg_{$side} xdis_{$side} xpass_{$side} xin_{$side} xfol_{$side} xkick_{$side} xpu_{$side} xoff_{$side} xsw_{$side} )
  set drains  = ( $drains $top $bottom $gate vi{$side} $pass $pass $pass $gate vi{$side} )
  set gates   = ( $gates $gate xadc.xsampler.hold_late $pass $gate $gate xadc.xsampler.kick xadc.xsampler.kick xadc.xsampler.vdd_low $gate )
  set sources = ( $sources xadc.xsampler.vdd_low vss $top $bottom $bottom $bottom xadc.xsampler.vdd_low xadc.xsampler.track xadc.top_{$side} )
end

save xadc.top_p xadc.top_n vdd vss vip vin vcm sample top_vcm strobe $outputs xadc.xsampler.vdd_low xadc.xsampler.vss_high xadc.xsampler.bleed
+ xadc.xsampler.reset xadc.xsampler.reset_lo xadc.xsampler.reset_hi
+ xadc.xsampler.cap_top_p xadc.xsampler.cap_bot_p xadc.xsampler.gate_p xadc.xsampler.pass_gate_p
+ xadc.xsampler.cap_top_n xadc.xsampler.cap_bot_n xadc.xsampler.gate_n xadc.xsampler.pass_gate_n

* Transient, loose steps while holding
let stop = (startup + 128)/fs_hz
tran 0.1n $&stop 0 50n

* Held samples, 1.5 ns before the first and the last strobe of each conversion
* The first decision sees the sample as the switches left it, the last one after ten strobes
* have kicked the top plates. The post script takes the worse of the two spectra.
let held_now = v(xadc.top_p) - v(xadc.top_n)
let cycle_s = 1/(16*fs_hz)
let first_read = 4*cycle_s + cycle_s/2 - 1.2e-9
let last_read = 14*cycle_s + cycle_s/2 - 1.2e-9
let held = vector(128)
let held_last = vector(128)
let failed_samples = 0
let k = 0
while k < 128
  let held_v = -99
  let when = (startup + k)/fs_hz + first_read
  meas tran held_v find held_now at=$&when
  let held[k] = held_v
  let failed_samples = failed_samples + (held_v lt -9)
  let held_v = -99
  let when = (startup + k)/fs_hz + last_read
  meas tran held_v find held_now at=$&when
  let held_last[k] = held_v
  let failed_samples = failed_samples + (held_v lt -9)
  let k = k + 1
end
echo "failed_samples = $&failed_samples"
set tran_plot = $curplot
if failed_samples eq 0
  setplot new
  let index = vector(128)
  let held_samples = {$tran_plot}.held
  let held_last_samples = {$tran_plot}.held_last
  setscale index
  wrdata sampler_held.txt held_samples
  wrdata sampler_held_last.txt held_last_samples
  setplot $tran_plot
end

* Device voltages
let max_vgs_v = 0
let max_vgd_v = 0
let max_vds_v = 0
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
  let max_vgs_v = (max_vgs_v + vgs + abs(max_vgs_v - vgs))/2
  let max_vgd_v = (max_vgd_v + vgd + abs(max_vgd_v - vgd))/2
  let max_vds_v = (max_vds_v + vds + abs(max_vds_v - vds))/2
  let device_worst = (vgs + vgd + abs(vgs - vgd))/2
  let device_worst = (device_worst + vds + abs(device_worst - vds))/2
  if device_worst > worst
    let worst = device_worst
    set worst_device = $devices[$&transistors]
  end
end
let device_voltage_ratio = worst/vdd_v
echo "transistors_checked = $&transistors"
echo "highest stress on $worst_device"
echo "max_vgs_v = $&max_vgs_v"
echo "max_vgd_v = $&max_vgd_v"
echo "max_vds_v = $&max_vds_v"
echo "device_voltage_ratio = $&device_voltage_ratio"
.endc

.end
