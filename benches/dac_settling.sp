rufsar bottom-plate drivers: bit 9 settling and break-before-make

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
vsample sample 0 0
vtopvcm top_vcm 0 pwl(0 {vdd} 20n {vdd} 21n 0)
xsampler vdd 0 vip vin vcm top_p top_n sample top_vcm rufsar_sampler

* comparator in reset as the top-plate load
vstrobe strobe 0 0
xcomparator vdd 0 top_p top_n strobe dec decb rufsar_comparator

xcdac top_p top_n
+ bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0
+ 0 rufsar_cdac

xdrivers vdd 0 vref vcm
+ 0 0 0 0 0 0 hi_p3 0 0 0
+ lo_p9 0 0 0 0 0 lo_p3 0 0 0
+ hi_n9 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0
+ rufsar_drivers

* Bit 9 leaves vcm at 40 ns as after decision b9 (p to ground, n to vref). Bit 3 p then
* goes from vcm to vref, directly to ground and directly back to vref.
vlo9 lo_p9 0 pwl(0 0 40n 0 41n {vdd})
vhi9 hi_n9 0 pwl(0 0 40n 0 41n {vdd})
vhi3 hi_p3 0 pwl(0 0 150n 0 151n {vdd} 200n {vdd} 201n 0 250n 0 251n {vdd})
vlo3 lo_p3 0 pwl(0 0 200n 0 201n {vdd} 250n {vdd} 251n 0)

.control
tran 50p 300n

let half = v(vdd)[0]/2
set half = "$&half"
let vd = v(top_p) - v(top_n)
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
