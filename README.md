# rufsar

rufsar is a 10-bit, 1 MS/s fully differential SAR ADC for the baseband of a low-IF
receiver, on SKY130. It samples on the top plates of two binary-weighted MIM arrays of
512 units a side, converts with Vcm-based switching, and corrects the mismatch of its six
MSB capacitors in the digital domain. After reset the LSB side of the same array measures
each MSB capacitor's error (there is no calibration DAC), and an adder corrects every
conversion with those codes and subtracts the measured offset. The method is the one of
"Digital-domain self-calibration of capacitor mismatch for SAR ADC without additional
calibration DAC" (Sections 2 and 3), applied to M = 6 and L = 3.

```
          vip ─┬─[ bootstrapped switch ]──┬── top_p ───────────────┐
               │                          │  512-unit MIM array p  │──┐
          vcm ─┼─[ top-plate Vcm switches ]┤                        │  │ inp
               │                          │  512-unit MIM array n  │  ├──[ double-tail preamp ]─[ latch ]─[ SR ]── dec
          vin ─┴─[ bootstrapped switch ]──┴── top_n ───────────────┘  │ inn
                                            bot_p[9:0], bot_n[9:0]      │
   vref, vcm, vss ──[ 20 three-level bottom-plate drivers ]───────────┘
                        ▲ hi/lo selects (40)       ▲ sample, top_vcm, strobe
   clk, rst_n ──[ controller: SAR sequencer, error-code phase, code registers, adder ]── code[9:0], valid, cal_done
```

## Results

Every figure below comes from one whole `signoff run signoff/rufsar.toml`, made by
`.ci/run` in a clean clone started on 2026-12-19, on this commit's circuits, benches and
controller. Its verdict was SIGNOFF OPEN, and the whole of `.ci/run` took 47 minutes
28 seconds on 8 cores, over the 30 minutes that CI aims at. All four analog blocks are
simulated from their SPICE netlists with the estimated wire loads of the top level
(schematic); nothing is from an extracted layout or from the model yet. Mismatch rows use
the kit's fixed-seed samples. Rows marked pending are in `signoff/pending` with their
reasons.

| Row | Limit | Result | Where (worst) | From | Status |
|---|---|---|---|---|---|
| whole ADC on transistors at typical: corrected codes of six DC inputs from the best-fit line | max 1.5 LSB | 1.25 LSB | tt | schematic | met |
| whole ADC on transistors at every corner: corrected codes of six DC inputs from the best-fit line | max 1.5 LSB | 1.36 LSB (0.81 to 1.36) | ff_hot | schematic | met |
| error codes against the errors computed from the simulated netlist's capacitances | max 0.5 LSB | 0.374 LSB (0.0212 to 0.374) | ff_hot sample 1 | schematic | met |
| corrected codes of six DC inputs from the best-fit line, after the same run's calibration | max 1.5 LSB | 1.9 LSB (0.724 to 1.9) | ff_hot sample 1 | schematic | missed, pending |
| ADC offset before calibration (reported) | reported | -0.25 LSB (-1.25 to -0.25) | tt sample 1 | schematic | measured (stretch) |
| ADC offset after calibration (reported) | reported | 0.5 LSB | tt sample 1 | schematic | measured (stretch) |
| analog supply plus reference current, converting at 1 MS/s | max 80 uA | 5.75 uA | tt | schematic | met |
| comparator input offset sigma before calibration | max 2.5 mV | 1.6 mV | tt, sigma of 30 samples | schematic | met |
| input-referred noise at 85 C, estimated from .noise at mid-integration | max 0.6 mV rms | 0.141 mV rms (0.136 to 0.141) | ss_cold temp=85 | schematic | met |
| input-referred noise at 85 C, stretch | max 0.4 mV rms | 0.141 mV rms (0.136 to 0.141) | ss_cold temp=85 | schematic | met (stretch) |
| full-scale tone near Nyquist, 128 coherent samples | min 66 dB | 79.8 dB (79.8 to 80.8) | ff_hot | schematic | met |
| calibrated SNDR, -1 dBFS near Nyquist, worst of 20 mismatch seeds at the kit's MIM matching (model) | min 56 dB | no figure |  | not built | pending, part not built |
| calibrated SNDR with a 3% unit-capacitor sigma, worst of 20 seeds (model) | min 56 dB | no figure |  | not built | not built (stretch, gates nothing) |
| model against transistors on the corrected codes of the same inputs | max 1 LSB | no figure |  | not built | pending, part not built |
| self-checking controller bench around the model | max 0 | no figure |  | not built | pending, part not built |
| outputs that are unknown after reset in Icarus | max 0 | no figure |  | not built | pending, part not built |
| routing violations after the stock sky130hd flow | max 0 | no figure |  | not built | pending, part not built |
| worst setup slack at the slow and fast corners with a 5% derate | min 0 ns | no figure |  | not built | pending, part not built |
| worst hold slack at the slow and fast corners with a 5% derate | min 0 ns | no figure |  | not built | pending, part not built |
| logic power at 1 MS/s from the flow (reported) | reported | no figure |  | not built | not built (stretch, gates nothing) |
| error codes of the skewed test array against its capacitances | max 0.5 LSB | 0.219 LSB | tt | schematic | met |
| corrected codes of six DC inputs on the skewed test array | max 1.5 LSB | 0.819 LSB | tt | schematic | met |
| uncorrected codes of six DC inputs on the skewed test array (reported) | reported | 0.952 LSB | tt | schematic | measured (stretch) |
| bit 9's error code at K = 16 against the netlist's capacitances, inputs at the rails and reversed between p and n | max 0.5 LSB | 0.125 LSB | ff_hot | schematic | met |
| largest excess of an MSB's differential step over all lower steps plus C0's half step and the last half LSB, from the netlist's capacitances | max 0.25 LSB | 0 LSB (under 1e-12 in every nominal run) | tt | schematic | met |
| bit 9's 256-LSB step settled to 0.1 LSB at the comparator inputs | max 25 ns | 10.8 ns (1.57 to 10.8) | ss_cold | schematic | met |
| strobe to a held decision at 0.6 mV differential input | max 10 ns | 5.61 ns (1.62 to 5.61) | ss_cold | schematic | met |
| shift of the trip point between a forced high and a forced low earlier decision | max 0.2 mV | 0.00975 mV (0.0025 to 0.00975) | tt sample 5 | schematic | met |
| largest Vgs, Vgd or Vds of any sampler device over the run, as a share of vdd | max 1 | 1.03 (1.01 to 1.03) | ss_cold | schematic | missed, pending |

In the same run one whole-ADC run at ss_cold took 10 minutes 43 seconds and one sampler
run at ss_cold 6 minutes 12 seconds of wall time, each on one core beside the other runs of
the sign-off. The K = 16 residue run at ff_hot took 19 minutes 32 seconds.

## Benches

| Bench | What it runs |
|---|---|
| `adc` | the whole converter on transistors with the controller in d_cosim: reset, error-code phase at K = 1, a shorted-input conversion and six DC inputs over +-90 % of full scale; reference errors from every capacitance between the bottom and top nets of the simulated netlist |
| `adc_skew` | the same at tt on a test copy of the array with two units of C9 a side on Vcm |
| `adc_residue` | the offset conversions and bit 9's sub-measurements at K = 16 at ff_hot, with the inputs at the rails and reversed between p and n |
| `sampler` | the sampler loaded by the array, the drivers and the comparator, a full-scale tone near Nyquist, 128 coherent samples |
| `comparator_offset`, `comparator_noise`, `comparator_speed`, `comparator_memory` | the comparator with the array's capacitance on its inputs |
| `dac_settling` | bit 9's 256-LSB step through the drivers, the array and the top-plate loads |

## Use

| Command | What it does |
|---|---|
| `make sim` | builds the controller and runs the whole-ADC bench at the typical corner |
| `make test` | builds from source, runs the pytest suite, then `signoff run signoff/rufsar.toml` whole |

CI runs `.ci/run`, which installs pytest and numpy, runs `make test`, prints
`signoff/pending` and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN.

The project needs ngspice 45 with d_cosim and Icarus Verilog (its `ivlng` shim), Icarus
Verilog 13, GNU make, Python 3 with numpy and pytest, the SKY130 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command installed on the machine. signoff judges every row of
the specification from the project's benches. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list
in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | the four analog blocks (sampler, unit array, drivers, comparator) and the top level `rufsar_adc.spice` with the estimated wire loads |
| `rtl/` | the controller, `rufsar_ctrl.sv` |
| `tb/` | the controller's d_cosim shell |
| `benches/` | ngspice decks and the skewed test copy of the array |
| `rufsar/` | bench runners and measurements in Python |
| `signoff/` | `rufsar.toml`, the copy of the locked limits, and the pending list |
| `tests/` | pytest, with own inputs in `tests/cases/` |
| `doc/` | design review table and design notes |

## Notes on the figures

The comparator's noise is an estimate. ngspice has no periodic noise analysis and its
devices make no noise in a transient, so `comparator_noise` runs `.noise` at the
preamplifier's mid-integration operating point and integrates the input-referred noise
up to the bandwidth set by the integration time.

The whole-ADC benches run the calibration at K = 1, because the repeats would only return
the same decisions in a noiseless transient. The supply current is averaged over the six
DC conversions after calibration, at 1 MS/s, and counts vdd, vref and vcm. Logic power is
not in it.

No block has a feedback amplifier or a self-biased circuit. The comparator is dynamic, and
Vref and Vcm come from outside, so no stability or start-up row applies.
