# rufsar datasheet

rufsar is a 10-bit, 1 MS/s fully differential SAR ADC for the baseband of a low-IF radio
receiver, on SKY130. It samples on the top plates of two binary-weighted arrays of 512
`cap_mim_m3_1` units a side, converts with Vcm-based switching, and corrects the mismatch of
its six MSB capacitors in the digital domain. After reset, the LSB side of the same array
measures the error of each MSB capacitor, so no calibration DAC is needed, and an adder
corrects every conversion with those error codes and subtracts the measured offset. The
method is the one of "Digital-domain self-calibration of capacitor mismatch for SAR ADC
without additional calibration DAC" (Sections 2 and 3), with M = 6 MSBs and L = 3 LSBs.

The macro has two parts. `rufsar_adc` is the analog part: a gate-bootstrapped sampler, the
two unit arrays, twenty three-level bottom-plate drivers and a double-tail comparator with a
held output. `rufsar_ctrl` is synthesisable SystemVerilog that holds the SAR sequencer, the
error-code phase, the code registers and the correcting adder, and is hardened with
sky130_fd_sc_hd.

```
          vip ─┬─[ bootstrapped switch ]──┬── top_p ───────────────┐
               │                          │  512-unit MIM array p  │──┐
          vcm ─┼─[ top-plate Vcm switches ]┤                        │  │ inp
               │                          │  512-unit MIM array n  │  ├──[ double-tail preamp ]─[ latch ]─[ hold ]─ dec
          vin ─┴─[ bootstrapped switch ]──┴── top_n ───────────────┘  │ inn
                                            bot_p[9:0], bot_n[9:0]      │
   vref, vcm, vss ──[ 20 three-level bottom-plate drivers ]───────────┘
                        ▲ hi/lo selects (40)       ▲ sample, top_vcm, strobe
   clk, rst_n ──[ rufsar_ctrl: SAR sequencer, error-code phase, code registers, adder ]── code[9:0], valid, cal_done
```

## Operating conditions

| Quantity | Value |
|---|---|
| Analog supply vdd | 1.7 to 1.9 V |
| Reference vref | 1.2 V, from outside, 10 nF at the pin |
| Common mode vcm | 0.6 V, from outside, 10 nF at the pin |
| Clock | 16 MHz, 16 cycles a conversion, so 1 MS/s |
| Input | each of vip and vin swings 0 to 1.2 V about vcm, from a source of 100 ohm or less |
| Full scale | +-g vref differential, where g = C_T/(C_T + C_top) is 0.84 to 0.90 over the corners |
| Temperature | -40 to 85 C |

## Ports of rufsar_adc

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | analog supply and ground |
| vref, vcm | input | reference and common-mode levels for the drivers and the top-plate switches |
| vip, vin | input | differential analog input |
| sample | input | high to track; the falling edge is the sampling instant |
| top_vcm | input | high ties both top plates to vcm (offset conversion and error measurements) |
| strobe | input | high fires the comparator; the decision is held until the next strobe |
| hi_p[9:0], lo_p[9:0] | input | bottom plate of each p-side capacitor to vref (hi), ground (lo) or vcm (neither) |
| hi_n[9:0], lo_n[9:0] | input | the same for the n side |
| dec, decb | output | held decision, high when top_p is above top_n |

The control inputs are driven by `rufsar_ctrl` and swing from vss to vdd. hi and lo of one
capacitor must never be high together. The top-plate switches pull a plate back to vcm
from either side. After the largest kick of the error-code phase (about 0.5 V, at bit 9's
swap from the p to the n side) the controller's four cycles with top_vcm high leave the
two plates within 5 uV of each other at ss_cold over 20 mismatch samples.

## rufsar_ctrl

| Port | Direction | Function |
|---|---|---|
| clk | input | 16 MHz conversion clock |
| rst_n | input | synchronous reset, low active, for at least one rising edge of clk; its release starts the error-code phase |
| dec | input | comparator decision, read at the rising clock edge |
| corr_en | input | high applies the error codes and the offset to `code` |
| cal_avg[1:0] | input | each measurement of the error-code phase is repeated K = 4^cal_avg times |
| sample, top_vcm, strobe | output | to rufsar_adc |
| hi_p, lo_p, hi_n, lo_n [9:0] | output | driver selects, to rufsar_adc |
| code[9:0] | output | corrected code, 0 to 1023, midscale at 512 |
| code_raw[10:0] | output | the eleven raw decisions b9 to b0 and the redundant b(-1), in half-LSB units |
| valid | output | high for one clock when code and code_raw hold a new result |
| cal_done | output | high once the error codes and the offset are stored |
| cal_overrange | output | high when any residue of the error-code phase reached the end of its +-7.75 LSB range, held until reset |

| Setting or state | Values | Notes |
|---|---|---|
| cal_avg | 0 to 3 (K = 1, 4, 16, 64) | 2 in normal use. It is taken at the last clock edge with rst_n low and held until the next reset, so a change during the error-code phase has no effect. |
| corr_en | 0 or 1 | May change at any time. With corr_en low, code is code_raw[10:1], which gives the uncorrected curves below. |
| Error codes E_9 to E_4 | signed, 1/32 LSB | Error of each MSB's differential step, measured after reset. |
| Offset OS | signed, 1/32 LSB | Corrected value of the offset conversions, subtracted from every result. |

Each conversion gives the corrected value (code_raw - 1023.5)/2 + sum of (2 b_i - 1) E_i over
i = 4 to 9, minus OS, in LSB from midscale. code is that value plus 512, rounded down and
clamped to 0 and 1023.

## Timing

A conversion takes 16 clock cycles.

| Cycle | What happens |
|---|---|
| 0 to 3 | sample high: the top plates track the inputs, every bottom plate at vcm |
| 4 | sample falls at the rising edge (sampling instant); strobe in the low half gives b9 |
| 5 to 13 | after each decision b_k, C_k of both sides moves, p to ground and n to vref when b_k = 1; the next decision is strobed in the low half |
| 13 to 14 | after b0, C0 of one side moves from vcm to ground or vref; b(-1) is read at the end of cycle 14 |
| 15 | the raw value, the accumulated correction and OS are added; code, code_raw and valid are registered at the edge that ends the cycle, and sample rises for the next conversion |

The DAC has the high half of each cycle (31 ns) to settle, and the comparator and its hold
latch the low half. The correction is accumulated as the decisions come in: at the edges that
end cycles 4 to 9 the controller adds E_i when b_i is 1 and subtracts it when b_i is 0, so
no path from dec to a register passes more than one adder.

After rst_n rises, the controller runs the error-code phase once and then converts without
end.

1. For each MSB, i = 9 down to 4, K sub-measurements of the p array and then K of the n
   array, 10 cycles each. For the p array the top plates are precharged to vcm with C_p,i
   at ground and C_p,i-1 to C_p,0 at vref, then released, and C_p,i goes to vref while the
   lower capacitors go to ground. The top-plate difference is then the residue
   r_p,i = W_p,i - (W_p,i-1 + ... + W_p,0). Five decisions convert it, switching C3, C2 and
   C1 of the side that lowers its magnitude to vref and last C0 of that side to vcm, which
   gives m_p,i over +-7.75 LSB in 0.5 LSB steps. Every repeat starts from a fresh
   precharge, so the leakage of the off switches acts over one sub-measurement only.
2. 16 cycles with both top plates at vcm and every bottom plate at vcm.
3. K offset conversions of 16 cycles each. The top plates are held at vcm with every bottom
   plate at vcm, then released, and a whole conversion is made and corrected with the
   stored error codes as a normal conversion is. The mean of the K corrected values is OS,
   and cal_done rises at the edge that writes it.

The codes come out from the top bit down as E_i = (m_p,i - m_n,i)/4 - (E_9 + ... + E_i+1)/2,
where m is the mean over the K repeats. cal_done rises 151 clock cycles (9.4 us) after the
first clock edge with rst_n high at K = 1, and 2,191 cycles (137 us) at K = 16. The first
conversion starts tracking at that edge.

**Worked example.** Take an array with one extra unit on C_p,9 and every other capacitor
nominal. The p side then holds 513 units, so W_p,9 = 512 x 257/513 = 256.50 LSB and the lower
p weights add to 255.50 LSB. The residue of bit 9's p sub-measurement is 1.0 LSB, and that of
its n sub-measurement is 0, so m_p,9 - m_n,9 = 1.0 and E_9 = 0.25 LSB. For bit 8 the p side's
C8 and its lower capacitors are both 128 units, so the residue is 0 and E_8 = 0 - E_9/2 =
-0.125 LSB. Likewise E_7 = -(E_9 + E_8)/2 = -0.0625 LSB. These are the errors of the
differential steps, since W_p,8 = 127.75 LSB against W_n,8 = 128 LSB makes bit 8's step
0.125 LSB short.

## Results

The figures below are from the clean-clone CI run of 2026-12-21 at commit 48903bc, whose
`signoff run` ended SIGNOFF OPEN with only the sampler's start-up row open. That row is
not met, because the inner rails, started in the swapped state, stayed there for 6 us at
ss_cold and ff_hot, and its bench is not built yet. "Transistors" means every analog block on transistors
with the array's Magic extraction, "model" the real-number model fed by block runs of the
same netlist at each corner, and "flow" the routed controller. The corners are tt
(1.8 V, 27 C), ss_cold (1.7 V, -40 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C).

| Parameter | Limit | Result | Worst at | From |
|---|---|---|---|---|
| Calibrated SNDR, -1 dBFS near Nyquist, worst of 20 seeds at the kit's matching | min 56 dB | 58.8 dB | tt | model |
| Calibrated SNDR at 3 % unit sigma, worst of 20 seeds | min 56 dB (stretch) | 58.4 dB | tt | model |
| SNDR at K = 1, worst of 20 seeds | | 56.7 dB | ff_hot | model |
| SNDR of the uncorrected codes (code_raw), worst of 20 seeds | | 59.4 dB | ff_hot | model |
| Six DC inputs from the best-fit line, corrected, every corner | max 1.5 LSB | 0.70 LSB | ff_hot | transistors |
| Same with the kit's mismatch, three samples a corner | max 1.5 LSB | 0.97 LSB | tt sample 3 | transistors |
| Error codes against the netlist's capacitances | max 0.5 LSB | 0.17 LSB | ff_hot sample 3 | transistors |
| Bit 9's error code at K = 16, inputs at the rails | max 0.5 LSB | 0.03 LSB | ff_hot | transistors |
| Offset before calibration | | -1.25 to 1.25 LSB | | transistors |
| Offset after calibration | | 0 LSB | | transistors |
| Model against transistors, corrected values | max 1 LSB | 1 LSB | ff_hot | model and transistors |
| Comparator offset sigma | max 2.5 mV | 1.91 mV | tt, 30 samples | transistors |
| Comparator input noise at 85 C, `.noise` estimate | max 0.6 mV rms | 0.133 mV rms | tt | transistors |
| Sampler SFDR, full-scale tone near Nyquist | min 66 dB | 83.0 dB | tt | transistors |
| Bit 9's DAC step settled to 0.1 LSB | max 25 ns | 18.1 ns | ss_cold | transistors |
| Top plates left by the reset after bit 9's swap from the p to the n side, 20 samples | max 0.5 mV | 4.4 uV | ss_cold sample 9 | transistors |
| Comparator decision at 0.6 mV | max 10 ns | 7.0 ns | ss_cold | transistors |
| Analog supply plus reference current at 1 MS/s | max 80 uA | 12.1 uA (vdd 10.57, vref 1.49, vcm 0.02) | tt | transistors |
| Controller power at 1 MS/s | max 200 uW (budget) | 199 uW | typical | flow |
| Controller setup and hold slack, 5 % derate | min 0 ns | 1.605 ns (slow), 0.135 ns (fast) | | flow |
| Controller routing violations | max 0 | 0 | | flow |
| Controller size | | 2,925 cells, 20,516 um2 | | flow |
| Unit array size | | 9,826 um2 | | layout |

The gain g = C_T/(C_T + C_top) from the netlist's capacitances is 0.928 at tt, 0.942 at
ss_cold and 0.908 at ff_hot, so the differential full scale is 1.11, 1.13 and 1.09 V.

## Curves

Each plot names the run whose folders it was drawn from, and is drawn by `make plots`
(`rufsar/plots.py`) from the run folders of a whole `signoff run`.

![Spectrum of the -1 dBFS tone before and after calibration](model_spectrum.png)

The model's output spectrum for the worst seed at the worst corner, with the correction
applied (K = 16) and uncorrected (code_raw[10:1], as corr_en low gives). At the kit's
matching the MSB errors are a small fraction of an LSB, so both spectra are set by
quantization, and the corrected one carries the extra quantization of the fractional
corrections.

![SNDR over the 20 mismatch seeds](model_sndr_seeds.png)

Calibrated SNDR of every seed at each corner, at the kit's matching and at a 3 % unit sigma.

![Six-point linearity on transistors](adc_linearity.png)

Distance of the six DC points from their best-fit line on transistors, with the
correction and without it (code_raw), nominal devices at each corner.

![Comparator offset](comparator_offset.png)

The comparator's input offset over its 30 mismatch samples at tt, before calibration.

![Unit array layout](rufsar_cdac_layout.png)

The unit array as the layout script draws it, 2 x 512 units in a dummy ring.

## Figure of merit

The Walden figure of merit is P/(2^ENOB f_s), with ENOB = (SNDR - 1.76 dB)/6.02 dB. We
take the worst-corner, worst-seed SNDR of 58.8 dB (ENOB 9.48) and the power at tt: 20.8 uW
for the analog part (10.57 uA from vdd at 1.8 V, 1.49 uA from vref at 1.2 V and 0.02 uA
from vcm at 0.6 V) and 199 uW for the controller. At 1 MS/s this gives 308 fJ a
conversion step with the controller, and 29 fJ a step for the analog part alone. The
controller's calibration registers, its correction accumulator and its result registers
are clock gated, so its power is now mostly the conversion group's flip-flops and the
clock tree that feeds them.
