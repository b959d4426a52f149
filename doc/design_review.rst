Design review
=============

The plan was reviewed before any circuit was drawn, from the specification and the plan
alone: its budgets were recomputed, concrete cases were worked through its sequences, and
small behavioural scripts checked the calibration arithmetic. No circuit was simulated
for cases 1 to 11 (10 and 11 came from a second reading of the plan). Cases 12 to 23 come
from the first whole circuit: its netlists, benches and measurements were read, and its
benches were rerun at single corners with extra probes. For each case the table names the
run or test that now covers it. No limit of the specification was eased for any of them.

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
     - Every adc run goes through the repeat path at K = 1. The controller bench,
       which checks the repeats and means at K above 1, and the model bench, which
       reports SNDR at K = 1 and 16, are not built yet and are listed as pending.
   * - 2
     - At the kit's matching, zeroed, sign-flipped or doubled error codes still pass
       error_codes and the six-point linearity, so a broken calibration passes.
     - medium
     - A skewed test copy of the array with two units of C9 a side on Vcm
       (E_9 = -1 LSB, residues of -2 LSB a side), run at tt.
     - adc_skew with the rows skew_error_codes and skew_linearity, and the uncorrected
       linearity printed beside them. A planted fault that adds, instead of subtracting,
       half the higher codes in the recursion must fail skew_error_codes.
   * - 3
     - An MSB larger than the sum of the lower steps leaves a dead band that no
       correction can undo. Coupling from a top plate to the bit-9 bus is enough.
     - medium
     - Every MSB's differential weight must stay below the lower steps plus 0.25 LSB,
       and the bottom-plate buses are shielded from the top plates in layout.
     - Row msb_redundancy in every adc run, from the simulated netlist's capacitances
       (case 11). A pytest case puts a positive coupling into the reference
       computation. The array's extracted netlist comes with its layout (pending).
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
     - The model's block runs and model_agreement, both pending with the model.
       The whole-ADC DC runs include the effect by construction.
   * - 6
     - Budgets used the unattenuated LSB. At ff_hot g = 0.88, and a -1 dBFS tone of
       +-Vref clips.
     - medium
     - Budgets are in LSB at the comparator with each corner's g, the comparator is
       designed for 0.4 mV and the sampler for 72 dB, and tones are set against
       +-g Vref.
     - The sampler bench prints g and the full scale it used. The adc bench prints
       the full scale of its DC inputs.
   * - 7
     - Subtracting the offset conversion's raw code removes midscale, and adding E in
       LSB to a raw code in half-LSB units is a factor-of-2 slip.
     - low
     - The corrected value is (code_raw - 1023.5)/2 + sum (2 b_i - 1) E_i - OS, with
       OS the offset conversion's corrected value from midscale, and code is that
       plus 512, rounded down and clamped.
     - offset_after in every adc run, and the six DC inputs at +-90 % of full scale.
       The controller bench with offsets of +-3 LSB is pending.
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
     - Timings in the README. The model's runs are pending with the model.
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
     - msb_redundancy: largest MSB excess at most 0.25 LSB, in every adc run.
