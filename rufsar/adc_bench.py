"""Whole-ADC bench: the four blocks on transistors with the controller in d_cosim.

Run by signoff from the project root with the SIGNOFF_* variables set, or by hand with the
same variables. It writes its deck into $SIGNOFF_DIR, runs ngspice there and prints figures.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rufsar import capacitance, measure

ROOT = Path(__file__).resolve().parent.parent
CLOCK = 62.5e-9
RESET_RELEASE = 200e-9
FIRST_EDGE = 31.75e-9                   # 50% of the clock's first rising edge
TOP_CAPACITANCE = 0.15e-12              # C_top budget a side, for the input range only
# Unit MIM capacitance at the kit's capacitor corners, W = L = 1 um
UNIT_CAPACITANCE = {"typ": 2.645e-15, "high": 3.46e-15, "low": 1.98e-15}
DC_SPAN = 0.9

# Edges after the first one with rst_n high, at K = 1: 15 offset, 12 x 10 sub-measurement, 16 settle
CALIBRATION_EDGES = 15 + 12 * 10 + 16
CONVERSION_EDGES = 16
SHORTED, DC_POINTS = 1, 6

# Residue check at K = 16: the offset conversions, then bit 9's p and n sub-measurements
RESIDUE_AVERAGING = 2
RESIDUE_OFFSET_EDGES = 16 * 15
RESIDUE_SUB_EDGES = 16 * 10


class BenchError(RuntimeError):
    pass


def edge(index):
    """Time of the index-th rising clock edge with rst_n high."""
    first = FIRST_EDGE + CLOCK * np.ceil((RESET_RELEASE - FIRST_EDGE) / CLOCK)
    return first + index * CLOCK


def conversion_start(number):
    """Edge at which conversion number (0 = first after calibration) starts tracking."""
    return CALIBRATION_EDGES - 1 + CONVERSION_EDGES * number


def supply_window():
    """The six DC conversions after the shorted one, over which the current is averaged."""
    return edge(conversion_start(SHORTED)), edge(conversion_start(SHORTED + DC_POINTS))


def bus(name):
    return " ".join(f"{name}{bit}" for bit in range(9, -1, -1))


CONTROLS = f"sample top_vcm strobe {bus('hi_p')} {bus('lo_p')} {bus('hi_n')} {bus('lo_n')}"


def inputs(vcm, full_scale):
    """Differential input of each conversion: shorted, then six DC points over +-90% of full scale."""
    return [0.0] * SHORTED + list(np.linspace(-DC_SPAN, DC_SPAN, DC_POINTS) * full_scale)


def input_pwl(differential, vcm, sign):
    """PWL of one input: each value is applied during the previous conversion's decisions."""
    points = [(0.0, vcm + sign * differential[0] / 2)]
    for number, value in enumerate(differential[1:], start=1):
        change = edge(conversion_start(number) - 10)
        points += [(change, points[-1][1]), (change + 10e-9, vcm + sign * value / 2)]
    return " ".join(f"{time:.4e} {level:.6f}" for time, level in points)


def top_level(skew):
    text = (ROOT / "spice/rufsar_adc.spice").read_text()
    if not skew:
        return text
    replaced, count = re.subn(r"(?m)^\+ vss rufsar_cdac$", "+ vss vcm rufsar_cdac_skew", text)
    if count != 1:
        raise BenchError("the top level has no single array instance to replace with the skewed copy")
    return replaced + (ROOT / "benches/rufsar_cdac_skew.spice").read_text()


def residue_pwl(vref, sign):
    """PWL of one input for the residue check: at the rails, reversed between the p and n sub-measurements."""
    change = edge(RESIDUE_OFFSET_EDGES + RESIDUE_SUB_EDGES) - CLOCK / 2
    low, high = (0.0, vref) if sign > 0 else (vref, 0.0)
    return f"0 {low:.6f} {change:.4e} {low:.6f} {change + 10e-9:.4e} {high:.6f}"


def deck(header, netlist, probes, vip_pwl, vin_pwl, cal_avg, stop, corr_en=True, max_step="5n"):
    controls = CONTROLS.split()
    digital = " ".join(f"d_{name}" for name in controls)
    return f"""* rufsar whole-ADC bench
.include "{header}"
.include "{netlist}"
.include "top.spice"

* Supplies and references
vdd_source vdd 0 {{vdd}}
vref_source vref_pin 0 {{vref}}
rref vref_pin vref 10
cref vref 0 10n
vcm_source vcm_pin 0 {{vcm}}
rcm vcm_pin vcm 10
ccm vcm 0 10n

* Inputs, 100 ohm a side
vip_source vip_pin 0 pwl({vip_pwl})
rip vip_pin vip 100
vin_source vin_pin 0 pwl({vin_pwl})
rin vin_pin vin 100

* Clock and reset
vclk clk 0 pulse(0 {{vdd}} 31.25n 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 1e-9:.4e} {{vdd}})
vcorr corr_en 0 {"{vdd}" if corr_en else "0"}
vavg1 cal_avg1 0 {{vdd*{cal_avg >> 1}}}
vavg0 cal_avg0 0 {{vdd*{cal_avg & 1}}}

* Controller in Icarus
.model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high={{vdd}} t_rise=200p t_fall=200p)
.model controller d_cosim simulation="ivlng" sim_args=["./controller.vvp"] delay=300p
a_in [clk rst_n dec corr_en cal_avg1 cal_avg0] [d_clk d_rst_n d_dec d_corr_en d_avg1 d_avg0] to_logic
a_ctrl [d_clk d_rst_n d_dec d_corr_en d_avg1 d_avg0] [{digital} d_valid d_cal_done] controller
a_out [{digital}] [{" ".join(controls)}] to_level

xadc vdd 0 vref vcm vip vin {CONTROLS} dec decb rufsar_adc

* The integrating nodes ramp by about 1 V while their difference carries the decision, so
* the default reltol of 1e-3 left decisions on 1 mV inputs wrong at ss_cold.
.options reltol=1e-4

.control
save i(vdd_source) i(vref_source) i(vcm_source)
tran 1n {stop:.4e} 0 {max_step}
wrdata supply.txt i(vdd_source) i(vref_source) i(vcm_source)
{chr(10).join(probes)}
.endc
.end
"""


def read_results(log):
    """Error codes, offset and the converted codes that the controller shell printed."""
    calibration = re.findall(r"(?m)^rufsar_cal time_ns (\S+) error_codes_32((?: -?\d+){6}) offset_32 (-?\d+)\s*$", log)
    if len(calibration) != 1:
        raise BenchError(f"expected one calibration result, found {len(calibration)}")
    time, codes, offset = calibration[0]
    errors = dict(zip(range(9, 3, -1), (int(word) / 32 for word in codes.split())))
    conversions = [(float(time_ns) * 1e-9, int(code), int(raw), int(corrected) / 32)
                   for time_ns, code, raw, corrected in re.findall(
                       r"(?m)^rufsar_code time_ns (\S+) code (\d+) code_raw (\d+) corrected_32 (-?\d+)\s*$", log)]
    return errors, int(offset) / 32, conversions


SOURCES = ("vdd", "vref", "vcm")


def read_supply(path):
    """Time and the current drawn from each of vdd, vref and vcm (A), from wrdata's columns."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(SOURCES):
        raise BenchError(f"{path} should hold three time and current pairs")
    # A source's current flows into its + node, so a drawn current reads negative
    return data[:, 0], {name: -data[:, 2 * index + 1] for index, name in enumerate(SOURCES)}


def supply_figures(path, window):
    """Mean current of each source over the window, and the sum of their magnitudes, in uA.

    A source that sinks on average (vcm can) adds its magnitude, because the regulator
    behind it must sink that charge. A signed sum would let it subtract from the others.
    """
    times, currents = read_supply(path)
    values = {f"supply_{name}_ua": abs(measure.average(times, current, *window)) * 1e6
              for name, current in currents.items()}
    values["supply_current_ua"] = sum(values.values())
    return values


def conversion_figures(conversions, differential):
    """Linearity and offsets from the converted codes: the shorted input first, then the DC points."""
    expected = len(differential)
    if len(conversions) < expected:
        raise BenchError(f"the controller gave {len(conversions)} conversions, the bench needs {expected}")
    for number, (time, *_) in enumerate(conversions[:expected]):
        due = edge(conversion_start(number) + 15)
        if abs(time - due) > CLOCK / 2:
            raise BenchError(f"conversion {number} ended at {time * 1e9:.1f} ns, the bench expected {due * 1e9:.1f} ns")
    _, _, shorted_raw, shorted_corrected = conversions[0]
    dc = conversions[SHORTED:expected]
    inputs_lsb = [value / (2 * 1.2 / 1024) for value in differential[SHORTED:]]
    return {
        "linearity_error_lsb": measure.best_fit_error(inputs_lsb, [measure.code_value(code) for _, code, _, _ in dc]),
        "uncorrected_linearity_error_lsb": measure.best_fit_error(inputs_lsb, [measure.raw_value(raw) for _, _, raw, _ in dc]),
        "offset_before_lsb": measure.raw_value(shorted_raw),
        "offset_after_lsb": shorted_corrected,
    }


def read_error_code(log, bit):
    """Error code of one bit in LSB, printed by the controller shell as soon as it is stored."""
    found = re.findall(rf"(?m)^rufsar_error bit {bit} time_ns \S+ code_32 (-?\d+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"expected one error code of bit {bit}, found {len(found)}")
    return int(found[0]) / 32


def residue_figures(log, reference):
    """Bit 9's error code at K = 16 against its reference from the capacitances."""
    code = read_error_code(log, 9)
    return {"e9_error_lsb": abs(code - reference), "e9_code_lsb": code, "e9_reference_lsb": reference}


def figures(log, folder, caps, differential, window, full_scale):
    errors, offset, conversions = read_results(log)
    matrix = capacitance.coupling_matrix(caps, capacitance.evaluated_values(log))
    reference = capacitance.error_codes(matrix)

    values = conversion_figures(conversions, differential)
    values.update(supply_figures(folder / "supply.txt", window))
    values.update({
        "error_code_error_lsb": measure.worst_error(errors, reference),
        "msb_excess_lsb": capacitance.msb_excess(matrix),
        "offset_code_lsb": offset,
        "full_scale_v": full_scale,
    })
    for bit in capacitance.MSBS:
        values[f"e{bit}_code_lsb"] = errors[bit]
        values[f"e{bit}_reference_lsb"] = reference[bit]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skew", action="store_true", help="use the test copy of the array with C9 short by two units a side")
    parser.add_argument("--residue", action="store_true",
                        help="only bit 9's sub-measurements at K = 16, with the inputs at the rails and reversed between p and n")
    parser.add_argument("--corr-en", type=int, choices=(0, 1), default=1,
                        help="level of corr_en; 0 gives the uncorrected codes, for a recorded check of the skew rows")
    parser.add_argument("--max-step", default="5n", help="ngspice's largest time step, halved once a corner to show the figures hold")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vcm, vref = float(os.environ["SIGNOFF_VCM"]), float(os.environ["SIGNOFF_VREF"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: the bench runs under signoff, or with its variables") from None

    vvp = ROOT / "build/rufsar_ctrl_cosim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run make rtl first")
    link = folder / "controller.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)

    top_text = top_level(args.skew)
    (folder / "top.spice").write_text(top_text)
    netlist_text = Path(netlist).read_text()
    array = 512 * UNIT_CAPACITANCE[os.environ.get("SIGNOFF_CAP", "typ")]
    full_scale = vref * array / (array + TOP_CAPACITANCE)
    differential = inputs(vcm, full_scale)
    window = supply_window()
    caps = capacitance.capacitors(top_text + netlist_text, "xadc rufsar_adc")
    if args.residue:
        text = deck(header, netlist, capacitance.probes(caps), residue_pwl(vref, 1), residue_pwl(vref, -1),
                    RESIDUE_AVERAGING, edge(RESIDUE_OFFSET_EDGES + 2 * RESIDUE_SUB_EDGES + 2), max_step=args.max_step)
    else:
        text = deck(header, netlist, capacitance.probes(caps), input_pwl(differential, vcm, 1), input_pwl(differential, vcm, -1),
                    0, edge(conversion_start(len(differential)) + 2), bool(args.corr_en), args.max_step)
    (folder / "adc.sp").write_text(text)

    run = subprocess.run(["ngspice", "-b", "adc.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "adc.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small)", log):
        raise BenchError(f"ngspice failed (exit {run.returncode}); see {folder / 'adc.log'}")
    if args.residue:
        reference = capacitance.error_codes(capacitance.coupling_matrix(caps, capacitance.evaluated_values(log)))[9]
        values = residue_figures(log, reference)
    else:
        values = figures(log, folder, caps, differential, window, full_scale)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, capacitance.NetlistError, measure.MeasureError) as error:
        print(f"adc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
