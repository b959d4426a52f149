rufsar whole-ADC bench: reset, error-code phase, then conversions
* The runner writes signoff.spice (models and cells), top.spice (the top level),
* inputs.spice (clock, reset, input PWLs, modes and run length) and the capacitance probes below.
.include "signoff.spice"
.include "top.spice"
.include "inputs.spice"

* Supplies and references
vdd_source vdd 0 {vdd}
vref_source vref_pin 0 {vref}
rref vref_pin vref 10
cref vref 0 10n
vcm_source vcm_pin 0 {vcm}
rcm vcm_pin vcm 10
ccm vcm 0 10n

* Inputs, 100 ohm a side
rip vip_pin vip 100
rin vin_pin vin 100

* Modes
vcorr corr_en 0 {vdd*corr_level}
vavg1 cal_avg1 0 {vdd*averaging_high}
vavg0 cal_avg0 0 {vdd*averaging_low}

* Controller in Icarus
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.model controller d_cosim simulation="ivlng" sim_args=["./controller.vvp"] delay=300p
a_in [clk rst_n dec corr_en cal_avg1 cal_avg0] [d_clk d_rst_n d_dec d_corr_en d_avg1 d_avg0] to_logic
a_ctrl [d_clk d_rst_n d_dec d_corr_en d_avg1 d_avg0]
+ [d_sample d_top_vcm d_strobe
+ d_hi_p9 d_hi_p8 d_hi_p7 d_hi_p6 d_hi_p5 d_hi_p4 d_hi_p3 d_hi_p2 d_hi_p1 d_hi_p0
+ d_lo_p9 d_lo_p8 d_lo_p7 d_lo_p6 d_lo_p5 d_lo_p4 d_lo_p3 d_lo_p2 d_lo_p1 d_lo_p0
+ d_hi_n9 d_hi_n8 d_hi_n7 d_hi_n6 d_hi_n5 d_hi_n4 d_hi_n3 d_hi_n2 d_hi_n1 d_hi_n0
+ d_lo_n9 d_lo_n8 d_lo_n7 d_lo_n6 d_lo_n5 d_lo_n4 d_lo_n3 d_lo_n2 d_lo_n1 d_lo_n0
+ d_valid d_cal_done] controller
a_out [d_sample d_top_vcm d_strobe
+ d_hi_p9 d_hi_p8 d_hi_p7 d_hi_p6 d_hi_p5 d_hi_p4 d_hi_p3 d_hi_p2 d_hi_p1 d_hi_p0
+ d_lo_p9 d_lo_p8 d_lo_p7 d_lo_p6 d_lo_p5 d_lo_p4 d_lo_p3 d_lo_p2 d_lo_p1 d_lo_p0
+ d_hi_n9 d_hi_n8 d_hi_n7 d_hi_n6 d_hi_n5 d_hi_n4 d_hi_n3 d_hi_n2 d_hi_n1 d_hi_n0
+ d_lo_n9 d_lo_n8 d_lo_n7 d_lo_n6 d_lo_n5 d_lo_n4 d_lo_n3 d_lo_n2 d_lo_n1 d_lo_n0]
+ [sample top_vcm strobe
+ hi_p9 hi_p8 hi_p7 hi_p6 hi_p5 hi_p4 hi_p3 hi_p2 hi_p1 hi_p0
+ lo_p9 lo_p8 lo_p7 lo_p6 lo_p5 lo_p4 lo_p3 lo_p2 lo_p1 lo_p0
+ hi_n9 hi_n8 hi_n7 hi_n6 hi_n5 hi_n4 hi_n3 hi_n2 hi_n1 hi_n0
+ lo_n9 lo_n8 lo_n7 lo_n6 lo_n5 lo_n4 lo_n3 lo_n2 lo_n1 lo_n0] to_level

xadc vdd 0 vref vcm vip vin sample top_vcm strobe
+ hi_p9 hi_p8 hi_p7 hi_p6 hi_p5 hi_p4 hi_p3 hi_p2 hi_p1 hi_p0
+ lo_p9 lo_p8 lo_p7 lo_p6 lo_p5 lo_p4 lo_p3 lo_p2 lo_p1 lo_p0
+ hi_n9 hi_n8 hi_n7 hi_n6 hi_n5 hi_n4 hi_n3 hi_n2 hi_n1 hi_n0
+ lo_n9 lo_n8 lo_n7 lo_n6 lo_n5 lo_n4 lo_n3 lo_n2 lo_n1 lo_n0
+ dec decb rufsar_adc

* The integrating nodes ramp by about 1 V while their difference carries the decision, so
* the default reltol of 1e-3 left decisions on 1 mV inputs wrong at ss_cold.
.options reltol=1e-4
* Device bypass and KLU halve the CPU time of a run. They move the comparator's input by
* about 10 uV, so on a nominal array a decision that sits at the trip point (the first of a
* sub-measurement, whose residue is near zero) can go the other way.
.options bypass=1 klu

.control
* One thread a run: OpenMP's helper threads spin on a shared machine
set num_threads=1
save i(vdd_source) i(vref_source) i(vcm_source)
tran 1n $&stop_time 0 $&max_step
wrdata supply.txt i(vdd_source) i(vref_source) i(vcm_source)
* capacitance probes
.endc
.end
