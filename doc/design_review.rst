Design review
=============

The plan was reviewed before any circuit was drawn, from the specification and the plan
alone: its budgets were recomputed, concrete cases were worked through its sequences, and
small behavioural scripts checked the calibration arithmetic. No circuit was simulated
for cases 1 to 11 (10 and 11 came from a second reading of the plan). Cases 12 to 23 come
from the first whole circuit: its netlists, benches and measurements were read, and its
benches were rerun at single corners with extra probes. Cases 24 to 35 come from a review
of the signed-off converter: its netlists, RTL, benches, model and notes were read, the
whole of CI was run in a clean clone, and small decks of the sampler, comparator and
drivers, start-up decks of the sampler, a synthesis of the controller with a gate-level
power run and a controller testbench with forbidden inputs were run. Cases 36 to 40 come
from a reading of the changed plan, case 41 from a run of the skewed-array bench on an
array with unit faults that the project's benches never used, case 42 from a reading
of the documents against case 25, and case 43 from whole-ADC runs at ss_cold over
seventeen mismatch samples and the top_reset bench over twenty. For each case the table names the run or test that now
covers it, or the later work that will. No limit of the specification was eased for any
of them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Single-shot error codes at the kit's matching carry 0.125 LSB of quantization
       and 0.1 LSB rms of comparator noise against a true bit-9 error of 0.03 LSB rms,
       so the calibration costs SNDR instead of winning it.
     - high
     - Every measurement is repeated K = 4^cal_avg times (16 in normal use) and the
       mean is kept at 1/32 LSB. Transistor benches run K = 1, since devices are silent
       in a transient.
     - The controller bench checks the repeat counts, sums and means at K = 1, 4, 16
       and 64 (logic_bench). The model bench prints the worst-seed SNDR at K = 1
       beside the sndr row's K = 16 figure at every corner.
   * - 2
     - At the kit's matching, zeroed, sign-flipped or doubled error codes still pass
       error_codes and the six-point linearity, so a broken calibration passes.
     - medium
     - A skewed test copy of the array, first with two units of C9 a side on Vcm and
       now with 7, 2, 1 and 1 units of C9, C8, C7 and C6 (case 14), run at tt.
     - adc_skew with the rows skew_error_codes and skew_linearity, and the uncorrected
       linearity printed beside them. A planted fault that adds, instead of subtracting,
       half the higher codes in the recursion fails logic_bench, whose arrays include
       one at 3 % unit sigma, and it failed skew_error_codes in the run that first
       planted it.
   * - 3
     - An MSB larger than the sum of the lower steps leaves a dead band that no
       correction can undo. Coupling from a top plate to the bit-9 bus is enough.
     - medium
     - Every MSB's differential weight must stay below the lower steps plus 0.25 LSB,
       and the bottom-plate buses are shielded from the top plates in layout.
     - Row msb_redundancy on the extracted array in the array's own configuration, at
       its three corners (case 21). A pytest case puts a positive coupling into the
       reference computation.
   * - 4
     - A reference from MIM values alone misses extracted coupling, so a correct
       circuit fails error_codes and a wrong one can pass.
     - medium
     - The reference sums every capacitance between each bottom net and each top
       net of the simulated netlist, with the values ngspice evaluated for the sample,
       and normalizes the weights of a side to 512 as the controller does.
     - pytest known-answer cases with mismatch only and with coupling only.
   * - 5
     - The sampler bench holds the bottom plates at Vcm, so nonlinear charge of the
       comparator's input pair on the top plates shows in neither the sampler's SFDR
       nor the model.
     - medium
     - C_top is held to 0.15 pF a side and the model takes the comparator's input
       charge against voltage from a block run at the same corner.
     - The model bench's charge run sweeps both top plates from 0 to 1.2 V with the
       sampler off and the comparator in reset at each corner, and the model solves
       each plate's charge with that table. model_agreement compares the model with
       the whole-ADC DC runs, which include the effect by construction.
   * - 6
     - Budgets used the unattenuated LSB. At ff_hot g = 0.88, and a -1 dBFS tone of
       +-Vref clips.
     - medium
     - Budgets are in LSB at the comparator with each corner's g, the comparator is
       designed for 0.4 mV and the sampler for 72 dB, and tones are set against
       +-g Vref.
     - The sampler bench prints g and the full scale it used. The adc bench prints
       the full scale of its DC inputs. The model bench prints g from the capacitances
       of its corner and sets its -1 dBFS tone against +-g Vref.
   * - 7
     - Subtracting the offset conversion's raw code removes midscale, and adding E in
       LSB to a raw code in half-LSB units is a factor-of-2 slip.
     - low
     - The corrected value is (code_raw - 1023.5)/2 + sum (2 b_i - 1) E_i - OS, with
       OS the offset conversion's corrected value from midscale, and code is that
       plus 512, rounded down and clamped.
     - offset_after in every adc run, and the six DC inputs at +-90 % of full scale.
       The controller bench runs offsets of +-3 LSB and inputs at both ends of the
       range and past them (logic_bench).
   * - 8
     - "No terminal pair above VDD" cannot hold in a bootstrapped switch, and a boost
       PMOS well on vdd forward-biases and clamps the boosted gate.
     - low
     - The rule is on Vgs, Vgd and Vds of every device. Junctions of the boosted
       node are reverse biased and the boost PMOS well sits on the boosted node.
     - The sampler bench prints the largest Vgs, Vgd and Vds of its run, held by the
       row sampler_device_voltage.
   * - 9
     - The CPU count left out the model's own sampler runs.
     - low
     - The model uses a 32-sample sampler run. One adc run and one sampler run are
       timed at ss_cold.
     - Timings of every bench from the last CI run in the README, the model's
       32-sample sampler run among them. The planted model fault is aimed at the sndr
       row, whose bench is the cheapest that sees the sampler's harmonics.
   * - 10
     - At K = 16 the residue held on floating top plates for sixteen repeats drifts
       with the off sampling switch's leakage (about 0.5 LSB of E_9 at ff_hot), while
       every transistor row runs K = 1 and the model has no leakage.
     - medium
     - The controller precharges the top plates to Vcm and switches the residue
       again for every repeat, so the leakage acts over one five-decision window, as
       at K = 1.
     - Row residue_k16: bench adc_residue runs the offset conversions and bit 9's
       p and n sub-measurements at K = 16 on transistors at ff_hot, with the inputs at
       the rails and reversed between p and n, and holds E_9 within 0.5 LSB of the
       netlist's reference.
   * - 11
     - No row checked the dead-band rule of case 3, and a dead band passes
       error_codes and the six DC inputs.
     - medium
     - A row on the simulated netlist's capacitances.
     - msb_redundancy: largest MSB excess at most 0.25 LSB, now from the extracted
       array.
   * - 12
     - On floating top plates the comparator's trip point depended on its history. At
       ff_hot, sample 1, bit 9's p and n sub-measurements saw trip points more than
       1.35 mV apart, because the pair's wells sat on the tail, which swung by about
       0.9 V at every strobe. E_9 came out -0.375 LSB against -0.058 from the
       capacitances, and the corrected six points sat 1.9 LSB off the line.
     - high
     - The pair's wells sit on vdd, a reset nfet empties the tail, and the integrating
       nodes and the latch tail are driven in both phases, so every decision starts
       from one state. The tail switch keeps the pair's source near its well at
       ss_cold.
     - Row comparator_history (bench comparator_history: the array's capacitance
       floating on the inputs, precharged through a kit switch and released, the first
       decision after 344 ns of reset against decisions after a high and a low one), at
       every corner with 5 samples. error_codes and dc_linearity at every corner. A
       planted fault leaves out a reset nfet of an integrating node and must fail
       comparator_history.
   * - 13
     - The latch foot nodes floated while the strobe rose and were pumped to 3.4 V in
       the speed bench and 3.9 V in the whole-ADC run at ff_hot.
     - high
     - The latch is a double-tail second stage with the integrating nodes' pfets in
       parallel with the cross-coupled pair and the cross-coupled nfets on a latch tail
       that is driven in both phases. The NAND SR latch, whose stack nodes went 0.31 V
       below ground, became a transmission-gate latch.
     - Row comparator_excursion: the largest excursion of any comparator node beyond
       the rails, at every corner.
   * - 14
     - skew_linearity could not fail: the skewed array's uncorrected six points were
       0.95 LSB off the line, so a converter with its correction off passed.
     - medium
     - 7, 2, 1 and 1 units of C9, C8, C7 and C6 a side on Vcm (residues of -3, 0, 0
       and -1 LSB).
     - skew rows. One recorded run of adc_skew at tt with corr_en low missed
       skew_linearity (design notes, skewed array).
   * - 15
     - The adc bench's figure assembly had no test, and six one-line slips passed all
       tests.
     - medium
     - The assembly is split into functions for the conversions, the supply and the
       residue, each with known-answer tests on a small log and supply file.
     - pytest. Each of the six slips was applied to a copy of the bench module, and
       each failed one test.
   * - 16
     - The block benches ran without the top level's estimated wire loads.
     - medium
     - Every block bench loads its block with the top level's loads, and the sampler
       bench instantiates the top level itself.
     - The rows of those benches.
   * - 17
     - sampler_device_voltage: the peak was the kick node against vss at the sampling
       edge, and the bench drove sample with 1 ns edges where the controller gives
       200 ps.
     - low
     - The bench drives sample and the strobe as the controller's bridge does. Every
       clock buffer of the sampler and its bootstrap run between inner rails about
       0.1 V inside vss and vdd, made by a MOS divider, so the overshoot of an inverter
       past its rail no longer puts more than vdd across a device.
     - sampler_device_voltage, at every corner and at the five crossed corners.
   * - 18
     - offset_after read the centre of one floored code, and the supply current summed
       signed currents, so a sinking source subtracted.
     - low
     - The d_cosim shell prints each conversion's corrected value at 1/32 LSB, and the
       bench averages each source's current and adds their magnitudes, each printed.
     - pytest cases with a sinking vcm source and a shorted conversion whose code and
       corrected value differ.
   * - 19
     - A strobe of the form strobe_enable & ~clk that runs in every cycle falls on the
       sampling edge and leaves a kick on the top plates that grows with the input.
     - high
     - The controller raises strobe_enable at the sampling edge and drops it after the
       last decision, so the nearest strobe edges are 31 ns after the sampling edge and
       five cycles before it.
     - comparator_history and the sampler bench, which strobe the comparator as a
       conversion does.
   * - 20
     - model_agreement between a model that calibrates itself at K = 16 and transistors
       at K = 1 would fail on a flipped decision.
     - medium
     - The model loads the transistor run's error codes and offset.
     - model_agreement: each adc run hands its capacitances, error codes and offset to
       the model, which converts the same shorted and six DC inputs.
   * - 21
     - A met2 bus bare to the met4 top plate in every gap adds coupling that follows
       route length, not unit count, and an LSB-side error is neither measured nor
       corrected.
     - medium
     - met4 straps along rows only, buses on met1 along columns under a grounded met2
       plane.
     - The array's configuration: lsb_error_c3 to lsb_error_c0 and msb_redundancy from
       the extracted capacitances, at its three corners, and a planted fault in the
       shield that fails msb_redundancy.
   * - 22
     - Dropping every cw_* load with the drawn array removes wiring that no extraction
       holds.
     - low
     - Only the loads inside the array went. The 15 fF top-plate runs and 2 fF of bus
       run a side stay in the top level.
     - The adc and sampler benches on the extracted array.
   * - 23
     - On a nominal array each sub-measurement's first decision sees under 0.05 mV, and
       ngspice's time steps decided it.
     - medium
     - The output latch hands the controller dec low when the latch has not resolved by
       the clock edge. The whole-ADC benches run at reltol 1e-4, since at the default
       1e-3 a floating-input deck at the adc bench's settings decided 1 mV inputs wrongly
       at ss_cold.
     - One adc run at each corner with the maximum time step halved, recorded in the
       design notes.
   * - 24
     - CI is too slow to land where it runs. A clean-clone run took 1 h 49 min on 8 cores
       and about 610 minutes of runs, so a CI machine of two cores can't finish in its 120
       minutes. A whole-ADC run took 23 to 28 minutes against its 6-minute budget, the
       residue run 42 against 10, each sampler run 36 to 40 and the fault reruns 43.5.
     - high
     - A budget for every run and about 170 CPU-minutes in all (architecture, CPU). Device
       bypass and KLU in the whole-ADC benches, the residue run stopped once bit 9's code
       is stored, sndr_uncorrected from the calibrated runs' code_raw, and the faults
       aimed at cheaper rows, each with its figures shown unchanged. Not met: the drivers'
       880 transistors set about 90 % of the cost of every time point, and the sampler
       runs stay at about 37 CPU-minutes (design notes, Run time).
     - The clean-clone CI run with each run's time, recorded in the README. The two-core
       run was not made, since the sum of the runs exceeds what two cores finish in 100
       minutes.
   * - 25
     - The sampler's inner rails are a cross-coupled pair with a second stable state.
       Started with vdd_low at 0 V and vss_high at vdd they stayed there for 6 us at
       ss_cold and ff_hot.
     - high
     - Rails with one operating point or a start-up path (architecture, Start-up).
     - Later work: the locked row sampler_startup, pending until its bench is built.
   * - 26
     - The model's sampler has no linear gain term, and at ff_hot the sampler's gain of
       1.00103 is 0.46 LSB at the adc bench's outer points, so model_agreement reads its 1
       LSB limit.
     - medium
     - a1, a2 and a3 fitted together on the sampler run's held samples.
     - Later work: model_agreement with the unrounded difference printed.
   * - 27
     - The controller took 773 uW, 37 times the analog part. The calibration flip-flops
       were clocked in every cycle, a multiplier switched for ever, and a 4-bit index
       built extra flip-flops.
     - medium
     - The calibration group on a gated clock from cal_done, the correction accumulated
       one MSB a cycle, the offset as the mean of corrected conversions, error codes in a
       shift chain. The accumulator and the result registers got gates of their own.
     - logic_power from the routed netlist (198.1 uW in the flow bench's run, budget 200
       uW), the controller bench.
   * - 28
     - A change of cal_avg during the error-code phase gave wrong codes with no flag.
     - medium
     - cal_avg copied into the calibration group at reset and held until the next reset.
     - Controller bench cases that change cal_avg from 1 to 0 and from 0 to 3 in the
       middle of the phase.
   * - 29
     - sampler_device_voltage never drives the top of the input range. A DC input of 1.2 V
       at ss_cold puts 1.713 V (1.008 vdd) across xoff_n.
     - medium
     - DC points at the range ends in the sampler bench; xoff mended.
     - Later work: sampler_device_voltage over those points.
   * - 30
     - The comparator's offset margin is thinner than its row shows: 2.13 mV over 300
       samples against 1.91 mV over CI's 30.
     - medium
     - A larger pair when the comparator is drawn.
     - Later work: a recorded 300-sample run of comparator_offset.
   * - 31
     - The strobe's enable was a false path, so a clock skew could glitch the strobe at
       the sampling edge.
     - low
     - The enable passes a clock gate on ~clk (the kit's dlclkp in synthesis), timed as a
       clock gate.
     - The flow's STA, which reports the gate's clock-gating check, with no false path in
       the SDC.
   * - 32
     - The SDC gave the period as text, so synthesis got no clock period.
     - low
     - The period as a number in the SDC.
     - The flow's log.
   * - 33
     - Overshoot is held to a different standard in each block (comparator xpup 2.016 V of
       Vgs at ff_hot, drivers' bit-3 ref_gate 1.955 V).
     - low
     - One device-voltage rule for every block.
     - Later work, when the comparator is drawn.
   * - 34
     - The model runs silently on a configuration with no cap lines or with one side
       missing.
     - low
     - The model refuses a configuration that lacks any cap line or value.
     - Later work: pytest cases of those configurations.
   * - 35
     - At the kit's matching the calibrated code reads 58.8 dB against 59.4 uncorrected,
       because the last rounding pairs the half-LSB levels differently from code to code.
     - medium
     - A quarter-LSB output beside the 10-bit code, then a rounding that never loses to
       the uncorrected code.
     - Later work: the SNDR of code_fine beside that of code.
   * - 36
     - With cal_done raised when E_4 is stored, the gate closes before the offset
       conversions, so at K = 1 OS stays 0.
     - high
     - cal_done rises at the edge that writes OS.
     - Controller bench cases with offsets of +-3 LSB at K = 1 and K = 64.
   * - 37
     - A reset of one clock edge after calibration reaches only the ungated registers if
       the gate's enable is ~cal_done alone.
     - high
     - Enable ~cal_done | ~rst_n, and a minimum reset of one edge stated in the datasheet.
     - Controller bench: one-edge resets after cal_done with cal_avg changed (K = 4 to 16
       to 1), checking K and every code.
   * - 38
     - The start-up figure as first written could pass stuck rails.
     - high
     - Settled means within 10 mV of the correct state's levels, every case runs 10 us
       after vdd settles, and the end levels are printed.
     - Later work: sampler_startup.
   * - 39
     - a1 taken as the held fundamental over the source's also holds 3 HD3, which the
       model's cubic term adds again.
     - medium
     - a1, a2 and a3 fitted together by least squares.
     - Later work: a pytest case with a1 = 1.001 and HD3 of -66 dB.
   * - 40
     - The per-run budgets left out the skewed, short and array runs and underpriced the
       fault reruns.
     - medium
     - Every run budgeted, about 170 CPU-minutes in all. The residue run stops at bit 9's
       code, and sndr_uncorrected comes from code_raw.
     - The CI run with each run's time in the README. Not met (case 24).
   * - 41
     - On an array whose bit-9 step exceeds the lower steps by 3.5 LSB, model_error_lsb
       read 3.6 LSB, because the model's offset is taken from the transistors' OS, which a
       dead band makes ambiguous.
     - low
     - Derive the model's comparator offset from the comparator at the same corner and
       sample.
     - Later work: the skewed-array bench's model_error_lsb.
   * - 42
     - The README said that no block is self-biased and no start-up row applies, and the
       pending list called sampler_startup unbuilt, though case 25 shows it unmet.
     - medium
     - README, datasheet and pending list say that the row applies and is not met.
     - signoff/pending, printed by CI.
   * - 43
     - At ss_cold the top-plate reset, gated from vdd_low, left up to 12.7 mV after bit
       9's swap from the p to the n sub-measurement in 6 of 20 mismatch samples, about
       1.4 LSB on E_9.
     - high
     - The reset buffer's last stage swings vss to vdd through cascodes gated by the
       inner rails.
     - top_reset_release over 20 samples at ss_cold, and top_reset_device_voltage.
