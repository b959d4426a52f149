# rufsar

rufsar is a 10-bit, 1 MS/s fully differential SAR ADC for the baseband of a low-IF
receiver, on SKY130. It samples on the top plates of two binary-weighted MIM arrays of
512 units a side, converts with Vcm-based switching, and corrects the mismatch of its six
MSB capacitors in the digital domain. After reset the LSB side of the same array measures
each MSB capacitor's error (there is no calibration DAC), and an adder corrects every
conversion with those codes and subtracts the measured offset. The method is the one of
"Digital-domain self-calibration of capacitor mismatch for SAR ADC without additional
calibration DAC" (Sections 2 and 3), applied to M = 6 and L = 3. The unit array is drawn
common-centroid by a klayout.db script, and every bench that includes it simulates Magic's
extraction of it. A real-number model in SystemVerilog, fed by block simulations at each
corner, runs the same controller in Icarus for the converter's SNDR, and the controller
goes through the stock OpenROAD flow on sky130_fd_sc_hd. The controller accumulates the
correction one MSB decision a cycle and gates the clock of its calibration registers off
once the error codes and the offset are stored. `doc/datasheet.md` is the datasheet.

```
          vip ─┬─[ bootstrapped switch ]──┬── top_p ───────────────┐
               │                          │  512-unit MIM array p  │──┐
          vcm ─┼─[ top-plate Vcm switches ]┤                        │  │ inp
               │                          │  512-unit MIM array n  │  ├──[ double-tail preamp ]─[ latch ]─[ hold ]─ dec
          vin ─┴─[ bootstrapped switch ]──┴── top_n ───────────────┘  │ inn
                                            bot_p[9:0], bot_n[9:0]      │
   vref, vcm, vss ──[ 20 three-level bottom-plate drivers ]───────────┘
                        ▲ hi/lo selects (40)       ▲ sample, top_vcm, strobe
   clk, rst_n ──[ controller: SAR sequencer, error-code phase, code registers, adder ]── code[9:0], valid, cal_done
```

## Results

Every figure below comes from one whole run of `.ci/run` in a clean clone with an empty
HOME, started on 2026-12-21 at commit 48903bc, whose circuits, controller and limits are
those of this commit. Its verdicts were SIGNOFF PASS for `signoff/rufsar_cdac.toml` and
SIGNOFF OPEN for `signoff/rufsar.toml`, whose only open item is sampler_startup. That row
is not met, because the inner rails, started in the swapped state, stayed there for 6 us
at ss_cold and ff_hot (design review, case 25), and its bench is not built yet, so the row
stands in `signoff/pending`. Only SIGNOFF PASS is signed off. The whole of `.ci/run` took
1 hour 35 minutes on 8 cores and 627 CPU-minutes (run times below). The sampler, drivers and comparator are simulated from their SPICE
netlists with the top level's estimated wire loads, and every bench that instantiates the
array simulates Magic's extraction of it. signoff calls such a run schematic, since not
every block in it is drawn. Mismatch rows use the kit's fixed-seed samples. The model's
rows come from the real-number model, fed by block runs of that netlist at each corner, and
the logic rows from the flow's routed netlist.

| Row | Limit | Result | Where (worst) | From | Status |
|---|---|---|---|---|---|
| whole ADC on transistors at typical: corrected codes of six DC inputs from the best-fit line | max 1.5 LSB | 0.476 LSB | tt | extracted array | met |
| whole ADC on transistors at every corner: corrected codes of six DC inputs from the best-fit line | max 1.5 LSB | 0.705 LSB (0.371 to 0.705) | ff_hot | extracted array | met |
| error codes against the errors computed from the simulated netlist's capacitances | max 0.5 LSB | 0.169 LSB (0.028 to 0.169) | ff_hot sample 3 | extracted array | met |
| corrected codes of six DC inputs from the best-fit line, after the same run's calibration | max 1.5 LSB | 0.971 LSB (0 to 0.971, where six codes lie on an exact line) | tt sample 3 | extracted array | met |
| ADC offset before calibration (reported) | reported | -1.25 LSB (-1.25 to 1.25) | tt sample 1 | extracted array | reported (stretch) |
| ADC offset after calibration (reported) | reported | 0 LSB | tt sample 1 | extracted array | reported (stretch) |
| analog supply plus reference current, converting at 1 MS/s | max 80 uA | 12.1 uA | tt | extracted array | met |
| comparator input offset sigma before calibration | max 2.5 mV | 1.91 mV | tt, sigma of 30 samples | schematic | met |
| input-referred noise at 85 C, estimated from .noise at mid-integration | max 0.6 mV rms | 0.133 mV rms (0.13 to 0.133) | tt temp=85 | schematic | met |
| input-referred noise at 85 C, stretch | max 0.4 mV rms | 0.133 mV rms (0.13 to 0.133) | tt temp=85 | schematic | met (stretch) |
| full-scale tone near Nyquist, 128 coherent samples | min 66 dB | 83.0 dB (83.01 to 83.28) | tt | extracted array | met |
| calibrated SNDR, -1 dBFS near Nyquist, worst of 20 mismatch seeds at the kit's MIM matching (model) | min 56 dB | 58.8 dB (58.8 to 59.2) | tt, seed 8 | model | met |
| calibrated SNDR with a 3% unit-capacitor sigma, worst of 20 seeds (model) | min 56 dB | 58.4 dB (58.4 to 58.9) | tt | model | met (stretch) |
| model against transistors on the corrected codes of the same inputs | max 1 LSB | 1 LSB (0.5 to 1) | ff_hot | model and extracted array | met, at its limit |
| self-checking controller bench around the model | max 0 | 0 failures of 103,936 checks | | RTL and model | met |
| outputs that are unknown after reset in Icarus | max 0 | 0 | | RTL | met |
| routing violations after the stock sky130hd flow | max 0 | 0 (check_drc on the final database: 0) | | routed netlist | met |
| worst setup slack at the slow and fast corners with a 5% derate | min 0 ns | 1.605 ns | slow | routed netlist | met |
| worst hold slack at the slow and fast corners with a 5% derate | min 0 ns | 0.135 ns | fast | routed netlist | met |
| logic power at 1 MS/s from the flow (reported) | reported | 199 uW | typical | routed netlist | reported (stretch) |
| error codes of the skewed test array against its capacitances | max 0.5 LSB | 0.204 LSB | tt | skewed test array (schematic) | met |
| corrected codes of six DC inputs on the skewed test array | max 1.5 LSB | 0.371 LSB | tt | skewed test array (schematic) | met |
| uncorrected codes of six DC inputs on the skewed test array (reported) | reported | 2.97 LSB | tt | skewed test array (schematic) | reported (stretch) |
| bit 9's error code at K = 16 against the netlist's capacitances, inputs at the rails and reversed between p and n | max 0.5 LSB | 0.0317 LSB | ff_hot | extracted array | met |
| bit 9's 256-LSB step settled to 0.1 LSB at the comparator inputs | max 25 ns | 18.1 ns (5.35 to 18.1) | ss_cold | extracted array | met |
| strobe to a held decision at 0.6 mV differential input | max 10 ns | 7.01 ns (2.52 to 7.01) | ss_cold | extracted array | met |
| largest shift of the trip point on floating top plates between the first decision after 344 ns of reset, a decision after a high one and a decision after a low one | max 0.2 mV | 0.0374 mV (0 to 0.0374) | ff_hot sample 1 | extracted array | met |
| largest excursion of any comparator node below vss or above vdd | max 0.3 V | 0.165 V (0.146 to 0.165) | ff_hot | extracted array | met |
| largest Vgs, Vgd or Vds of any sampler device over the run, as a share of vdd | max 1 | 0.987 (0.97 to 0.987) | ss_cold | extracted array | met |
| calibrated SNDR at the typical corner, worst of 20 seeds (model, own row) | min 56 dB | 58.8 dB | tt, seed 8 | model | met |
| top_p - top_n left by the top-plate reset when the controller releases bit 9's n precharge, four cycles after the swap from the p side, 20 mismatch samples | max 0.5 mV | 0.0044 mV (0.00005 to 0.0044) | ss_cold sample 9 | extracted array | met |
| largest Vgs, Vgd or Vds of the top-plate reset's devices over that swap, as a share of vdd | max 1 | 0.981 (0.959 to 0.981) | tt | extracted array | met |
| start-up of the sampler's inner rails | max 5 us | not met: started with vdd_low at 0 V and vss_high at vdd, the rails stayed there for 6 us; its bench is not built yet | ss_cold and ff_hot | schematic | pending |

The model bench also prints, beside the sndr row, the worst seed's SNDR at K = 1 (56.7 dB
at ff_hot, 58.1 at tt, 57.7 at ss_cold) and of the uncorrected codes taken from the same
runs' code_raw (59.4, 59.7 and 60.1 dB), and the gain g = C_T/(C_T + C_top) from the
capacitances (0.908, 0.928 and 0.942). At the kit's matching the MSB errors are so small
that the calibrated SNDR sits 0.2 to 1 dB below the uncorrected one, the cost of the
fractional corrections' quantization. The flow's controller is 2,925 cells on 20,516 um2.
The model and the transistors differ by a small gain, which reaches 1 LSB at the ends of
the range in the nominal ff_hot run (design notes). Every mismatch sample agrees within
0.5 LSB.

Against the run at commit a99b8e6, before the top-plate reset's last stage swung the full
rails, every row figure of the nominal runs is unchanged but skew_error_codes, which moved
from 0.226 to 0.204 LSB. The rows on mismatch samples moved because each adc sample is now
a different draw: error_codes from 0.323 to 0.169 LSB, dc_linearity from 0.829 LSB (ss_cold
sample 1) to 0.971 LSB (tt sample 3, whose uncorrected codes lie 0.30 LSB off their line),
and the offset before calibration from -2.25 to 0.75 LSB to -1.25 to 1.25 LSB. That fits
the kit's mismatch being drawn in the netlist's order, where the sampler's two new devices
come before the array, the drivers and the comparator. Benches without the sampler
(comparator_offset, comparator_history) gave the same figures as before.

The array's own configuration (`signoff/rufsar_cdac.toml`) passed Magic's and KLayout's DRC
with no error, LVS, and the extraction, and its rows on the extracted array, nominal at
the three corners:

| Row | Limit | Result | Where (worst) | Status |
|---|---|---|---|---|
| largest excess of an MSB's differential step over the lower steps plus C0's half step | max 0.25 LSB | 0.122 LSB (0.0724 to 0.122) | ff_hot | met |
| error of C3 against its 4 units | max 0.1 LSB | 0.0098 LSB | ff_hot | met |
| error of C2 against its 2 units | max 0.1 LSB | 0.0035 LSB | ff_hot | met |
| error of C1 against its unit | max 0.1 LSB | 0.00016 LSB | ff_hot | met |
| error of C0 against its unit | max 0.1 LSB | 0.0015 LSB | ff_hot | met |
| MIM devices in the extraction, one a unit | exactly 1024 | 1024 | tt | met |

The array is 9,826 um2. All four planted faults were caught: the calibration's recursion
sign (logic_bench, 730 failures), a reset nfet left out of the comparator
(comparator_decision, no decision at any corner), boost capacitors drawn too small in the
sampler (sndr_tt, 37.8 dB), and a shield opening that runs down its column in the layout
script (msb_redundancy).

The whole converter was also run nominal at each corner with the largest time step halved
(`-D max_step=2.5n`), and gave the same codes as at 5 ns (design notes). At the crossed
corner ss_hot it read 0.971 LSB of linearity and error codes within 0.222 LSB
(`doc/crossed_corners.rst`).

### Run times

Wall time of each run in that CI run, from its deck to its last file, with up to eight
runs sharing the eight cores and the array's configuration beside them. Each ngspice run
has one thread, so its CPU time is about its wall time. The model bench runs two model
processes at once and the flow two cores. The per-run CPU time was not recorded on its
own. The whole of `.ci/run` used 627 CPU-minutes (user plus system, from `/usr/bin/time`).

| Bench | Runs | Shortest | Longest | All runs |
|---|---|---|---|---|
| `adc` | 12 | 19 min 40 s (ff_hot) | 25 min 15 s (ss_cold) | 260 min 45 s |
| `adc_skew` | 1 | 20 min 39 s (tt) | | 20 min 39 s |
| `adc_residue` | 1 | 22 min 28 s (ff_hot) | | 22 min 28 s |
| `sampler` | 3 | 56 min 57 s (ss_cold) | 60 min 38 s (ff_hot) | 177 min 42 s |
| `model` | 3 | 11 min 46 s (ss_cold) | 12 min 10 s (ff_hot) | 36 min 3 s |
| `flow` | 1 | 28 min 57 s (tt) | | 28 min 57 s |
| `controller` | 1 | 20 s (tt) | | 20 s |
| `dac_settling` | 3 | 2 min 26 s (ss_cold) | 2 min 37 s (ff_hot) | 7 min 38 s |
| `comparator_history` | 18 | 1 min 34 s (tt sample 2) | 2 min 11 s (ss_cold) | 32 min 27 s |
| `comparator_offset` | 30 | 10 s (tt sample 4) | 21 s (tt sample 2) | 7 min 58 s |
| `comparator_speed` | 3 | 9 s (ff_hot) | 13 s (ss_cold) | 34 s |
| `comparator_noise` | 3 | 2 s (tt temp=85) | 3 s (ss_cold temp=85) | 9 s |
| `top_reset` | 23 | 37 s (ff_hot) | 54 s (ss_cold sample 18) | 17 min 28 s |
| faults (recursion, comparator, boost capacitors) | 5 | 8 s | 8 min 8 s (model at tt) | 8 min 54 s |

The runs add up to 622 minutes. Every run took about 1.5 times as long as in the run at
commit a99b8e6 (whole `.ci/run` 1 hour 6 minutes and 405 CPU-minutes), the adc runs 20 to
25 minutes against 9 to 14, with up to eight runs sharing the eight cores as before. The sampler
runs, whose time-out is now 90 minutes, set the length of the run. The CPU budget of
about 170 CPU-minutes, CI's aim of 45 minutes on 8 cores and the two-core run under 100
minutes are not met, and the two-core run was not made: at about 627 CPU-minutes it can't
finish in 100 minutes on two cores. Every time point of a transistor run evaluates the
drivers' 880 transistors, which set about 90 % of its cost (design notes).

## Benches

| Bench | What it runs |
|---|---|
| `adc` | the whole converter on transistors with the controller in d_cosim: reset, error-code phase at K = 1, a shorted-input conversion and six DC inputs over +-90 % of full scale; reference errors from every capacitance between the bottom and top nets of the simulated netlist |
| `adc_skew` | the same at tt on a test copy of the array with 7, 2, 1 and 1 units of C9, C8, C7 and C6 a side on Vcm |
| `adc_residue` | bit 9's sub-measurements at K = 16 at ff_hot, with the inputs at the rails and reversed between p and n; the run stops two edges after bit 9's code is stored |
| `sampler` | the top level with the drivers at Vcm, sample and the strobe driven as the controller does, a full-scale tone near Nyquist, 128 coherent samples |
| `top_reset` | the top level with the controller's edges through bit 9's p sub-measurement and the swap to its n precharge: top_p - top_n left by the top-plate reset when the n precharge is released four cycles later, and the largest device voltage of the reset stage |
| `comparator_history` | the comparator on the array's floating top plates, precharged through a kit switch and released: trip point of the first decision after 344 ns of reset and after a high and a low decision, and every node's excursion beyond the rails |
| `comparator_offset`, `comparator_noise`, `comparator_speed` | the comparator with the array's capacitance and the top-plate wiring on its inputs |
| `dac_settling` | bit 9's 256-LSB step through the drivers, the array and the top-plate loads |
| `model` | block runs at the corner (capacitances of the simulated netlist, the top plates' charge against voltage with the sampler off and the comparator in reset, a 32-sample sampler run for its harmonics, comparator offset and noise), then the real-number model in Icarus at K = 16 over 20 mismatch seeds at the kit's matching and at 3 % unit sigma, a -1 dBFS tone near Nyquist, 1024 samples; also K = 1, and the uncorrected SNDR from the calibrated runs' code_raw |
| `controller` | the controller's self-checking bench around the model (error-code phase at K = 1 to 64, offsets of +-3 LSB at K = 1 and K = 64, inputs past both ends, corr_en low, resets in the middle of a conversion and of the error-code phase, one-edge resets after cal_done with a new cal_avg, cal_avg changed during the phase, a residue at the end of the range) and its reset test in Icarus |
| `flow` | `flow/run.sh`: the stock ORFS sky130hd flow on the controller at 16 MHz, then STA of the routed database at the slow and fast corners with a 5 % derate, the router's checks, and power at 1 MS/s from an Icarus run of the routed netlist |
| `array` (configuration `rufsar_cdac`) | the extracted array alone: MSB excess over the lower steps, the error of C3 to C0, and the count of MIM devices |

`make crossed` runs each block's shortest bench at five crossed corners outside CI and
writes the table in `doc/crossed_corners.rst`.

## Use

| Command | What it does |
|---|---|
| `make sim` | builds the controller and the array's layout and runs the whole-ADC bench at the typical corner |
| `make layout` | draws the unit array into `build/rufsar_cdac.gds` |
| `make crossed` | runs the crossed-corner benches and writes their table |
| `make flow` | runs the controller through the OpenROAD flow into `build/flow` and prints its figures |
| `make plots` | draws the datasheet's curves in `doc/` from the last whole `signoff run` in `build/signoff/rufsar` |
| `make test` | builds from source, runs the pytest suite, then `signoff run` whole on each configuration in `signoff/` |

CI runs `.ci/run`, which installs pytest and numpy (and KLayout's Python module where the
machine's Python lacks it), runs `make test`, prints `signoff/pending` and fails unless
each configuration's verdict is SIGNOFF PASS or SIGNOFF OPEN.

The project needs ngspice 45 with d_cosim and Icarus Verilog (its `ivlng` shim), Icarus
Verilog 13, GNU make, Python 3 with numpy and pytest (matplotlib for `make plots`), KLayout
with its Python module (`$PYTHON_EXE`), Magic and netgen, Yosys with read_slang, OpenROAD
and OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command installed on the machine. signoff judges every row of the specification
from the project's benches and checks the drawn array's DRC, LVS and extraction. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | the four analog blocks (sampler, unit array, drivers, comparator) and the top level `rufsar_adc.spice` with the estimated wire loads |
| `layout/` | the klayout.db script that draws the unit array |
| `rtl/` | the controller, `rufsar_ctrl.sv` |
| `model/` | the real-number model of the analog part and its testbench |
| `tb/` | the controller's d_cosim shell, its result monitor and log formats, the self-checking bench and the reset test |
| `flow/` | the OpenROAD flow's configuration, constraints and the script that runs it |
| `benches/` | ngspice decks and the skewed test copy of the array |
| `rufsar/` | bench runners and measurements in Python |
| `signoff/` | `rufsar.toml` and `rufsar_cdac.toml`, the copies of the locked limits, and the pending list |
| `corners/` | the crossed-corner configuration and its table writer, outside CI |
| `tests/` | pytest, with own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design notes, crossed corners and the plots |

## Notes on the figures

The comparator's noise is an estimate. ngspice has no periodic noise analysis and its
devices make no noise in a transient, so `comparator_noise` runs `.noise` at the
preamplifier's mid-integration operating point and integrates the input-referred noise
up to the bandwidth set by the integration time.

The whole-ADC benches run the calibration at K = 1, because the repeats would only return
the same decisions in a noiseless transient. They run at reltol 1e-4, since at the default
the comparator's near-zero decisions followed ngspice's time steps, and their codes were
shown unchanged with the largest time step halved at each corner. The supply current is
averaged over the six DC conversions after calibration, at 1 MS/s, as the sum of the
magnitudes of the mean currents of vdd, vref and vcm, each printed. Logic power is not in
it.

The model's figures are from the model, fed by block runs at the same corner. Its
comparator noise is the `.noise` estimate of the comparator bench, drawn from a seeded
generator, and it adds kT/C at each sampling and precharge. The comparator's offset is
drawn for each seed with the specification's 2.5 mV as its sigma, since the calibration
subtracts it and it only uses up range. Its sampler is a static polynomial whose second
and third orders come from a 32-sample run of the sampler bench with the comparator held
in reset. model_agreement runs the model on each adc run's own capacitances, error codes
and offset (K = 1, no noise), since two calibrations of their own would differ by a
flipped decision or two.

No block has a feedback amplifier, so no stability row applies. The sampler's inner rails
(vdd_low, vss_high) are a self-biased cross-coupled pair with a second stable state, so the
start-up row sampler_startup applies. It is not met.
