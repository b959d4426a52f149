rufsar bottom-plate drivers: bit 9 settling and break-before-make

.include ../spice/rufsar_sampler.spice
.include ../spice/rufsar_cdac.spice
.include ../spice/rufsar_drivers.spice
.include ../spice/rufsar_comparator.spice
.include ../spice/rufsar_adc.spice

* supplies and references
vdd vdd 0 {vdd}
vrefsrc vrefpin 0 {vref}
rref vrefpin vref_bus 10
cref vref_bus 0 10n
vrefmeter vref_bus vref 0
vcmsrc vcmpin 0 {vcm}
rcm vcmpin vcm 10
ccm vcm 0 10n

* Inputs held at vcm. The top plates start on vcm through the sampler's reset switches,
* which open at 20 ns, and then float.
vinsrc vinput 0 {vcm}
rip vinput vip 100
rin vinput vin 100

* Controller outputs with its dac_bridge's 200 ps edges; the comparator stays in reset as
* the top-plate load
vsample sample 0 0
vtopvcm top_vcm 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vstrobe strobe 0 0

* The converter's top level with its estimated wire loads
xadc vdd 0 vref vcm vip vin sample top_vcm strobe
+ 0 0 0 0 0 0 hi_p3 0 0 0
+ lo_p9 0 0 0 0 0 lo_p3 0 0 0
+ hi_n9 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ dec decb rufsar_adc

* Bit 9 leaves vcm at 40 ns as after decision b9 (p to ground, n to vref). Bit 3 p then
* goes from vcm to vref, directly to ground and directly back to vref.
vlo9 lo_p9 0 pwl(0 0 40n 0 40.2n {vdd})
vhi9 hi_n9 0 pwl(0 0 40n 0 40.2n {vdd})
vhi3 hi_p3 0 pwl(0 0 150n 0 150.2n {vdd} 200n {vdd} 200.2n 0 250n 0 250.2n {vdd})
vlo3 lo_p3 0 pwl(0 0 200n 0 200.2n {vdd} 250n {vdd} 250.2n 0)

.control
* One thread a run: OpenMP's helper threads spin on a shared machine
set num_threads=1
tran 50p 300n

let half = v(vdd)[0]/2
set half = "$&half"
let vd = v(xadc.top_p) - v(xadc.top_n)
meas tran t_edge when v(lo_p9)=$half rise=1
meas tran vd_start find vd at=39n
meas tran vd_final find vd at=140n
let step_mv = 1e3*abs(vd_final - vd_start)

* Within 0.1 LSB at the comparator: the 256-LSB step over 2560.
let tolerance = abs(vd_final - vd_start)/2560
set tolerance = "$&tolerance"
let error = abs(vd - vd_final)
meas tran t_settled when error=$tolerance cross=last from=41n to=139n
let settle_ns = 1e9*(t_settled - t_edge)

meas tran q_ref integ i(vrefmeter) from=40n to=140n
let vref_charge_pc = 1e12*q_ref

* A direct change from vref to ground takes no charge from vref unless two switches
* overlap. The current itself is no guide, because the plate's swing couples about 10 uA
* into vref through the off PMOS for a few hundred ps.
meas tran q_shoot integ i(vrefmeter) from=200n to=230n
let shoot_through_fc = 1e15*q_shoot

print step_mv settle_ns vref_charge_pc shoot_through_fc
.endc

.end
