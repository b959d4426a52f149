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

RESULTS_TABLE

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
