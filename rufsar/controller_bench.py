"""The controller's self-checking testbench around the model, and its reset test, in Icarus."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rufsar import model_run, schedule
from rufsar.cdac_netlist import units

ROOT = Path(__file__).resolve().parent.parent
BITS = 10
UNIT = 2.645e-15
RESET_CYCLES = 4
CONVERSION_CYCLES = schedule.CONVERSION_EDGES

# Skewed array: every unit drawn on its own at 3% sigma, one fixed seed
SKEW_SIGMA = 0.03
SKEW_SEED = 2027

# Comparator offset of the ordinary cases. A fraction of an LSB keeps every residue off a
# decision threshold, so no decision hangs on the last bits of a real number.
OFFSET_LSB = 0.37
NOISE_LSB = 0.25
NOISE_SEED = 11

RESET_TEST_CYCLES = (4, 300)            # rst_n low, then running with a random comparator


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    config: model_run.Config
    plan: list                          # testbench commands, one a line


def lsb_volts(config):
    """One LSB at the comparator, averaged over the two sides, as the testbench works it out."""
    total = 0.0
    for side in model_run.SIDES:
        top = f"top_{side}"
        array = sum(config.coupling.get((f"bot_{side}{bit}", top), 0.0) for bit in range(BITS))
        total += 0.5 * config.vref * array / 512 / (array + config.ground[top])
    return total


def array_config(unit_counts=None, offset_lsb=OFFSET_LSB, noise_lsb=0.0):
    """Nominal or given array on the ideal model, with a comparator offset and noise in LSB."""
    config = model_run.ideal_config(unit=UNIT)
    if unit_counts is not None:
        config.coupling = {(f"bot_{side}{bit}", f"top_{side}"): unit_counts[side][bit] * UNIT
                           for side in model_run.SIDES for bit in range(BITS)}
    lsb = lsb_volts(config)
    config.offset = offset_lsb * lsb
    config.noise = noise_lsb * lsb
    config.seed = NOISE_SEED
    return config


def skewed_units(sigma=SKEW_SIGMA, seed=SKEW_SEED):
    """{side: [C0 .. C9 in units]}, each unit drawn from one seeded generator."""
    generator = np.random.default_rng(seed)
    return {side: [float(np.sum(1.0 + sigma * generator.standard_normal(units(bit)))) for bit in range(BITS)]
            for side in model_run.SIDES}


def nominal_units():
    return {side: [float(units(bit)) for bit in range(BITS)] for side in model_run.SIDES}


def range_inputs(config):
    """Differential inputs (V) at both ends of the range and past them."""
    lsb = lsb_volts(config)
    ends = [511.8, 514.0, 640.0]
    return [sign * value * lsb for value in ends for sign in (1, -1)]


def ramp_inputs(config):
    lsb = lsb_volts(config)
    return [0.0] + [value * lsb for value in np.linspace(-460.0, 460.0, 6)]


def converts(inputs, correct=True):
    return [f"convert {float(value)!r} {int(correct)}" for value in inputs]


def calibrate(averaging, interrupt=0, reset_cycles=RESET_CYCLES):
    """Plan line: rst_n low for reset_cycles edges, then the phase at K = 4^averaging, with a
    reset `interrupt` cycles after the release (0 for none)."""
    return f"calibrate {averaging} {interrupt} {reset_cycles}"


def cases():
    skewed = skewed_units()
    cases = []

    config = array_config(skewed)
    plan = [calibrate(0), *converts(ramp_inputs(config)), *converts(range_inputs(config)),
            *converts(ramp_inputs(config), correct=False)]
    cases.append(Case("skew_k1", config, plan))

    # K of 4, 16 and 64 with comparator noise, so the repeats differ
    for averaging in (1, 2, 3):
        config = array_config(skewed, noise_lsb=NOISE_LSB)
        plan = ["error_tolerance 0.375", "offset_tolerance 0.5", "code_tolerance 2", calibrate(averaging),
                *converts([0.0, 250 * lsb_volts(config), -250 * lsb_volts(config)])]
        cases.append(Case(f"skew_k{4 ** averaging}", config, plan))

    # Offset near zero with noise, so the offset conversions straddle bit 9's transition and
    # their mean takes its rounding
    config = array_config(skewed, offset_lsb=0.05, noise_lsb=NOISE_LSB)
    plan = ["error_tolerance 0.375", "offset_tolerance 0.5", "code_tolerance 2", calibrate(2), *converts([0.0])]
    cases.append(Case("offset_dither", config, plan))

    # One extra unit on C_p9 gives E_9 = 0.25, E_8 = -0.125 and E_7 = -0.0625 LSB. With 0.2 LSB
    # of offset every estimate lands on those values exactly. Bit 9's step then exceeds the lower
    # steps by 0.5 LSB, so the shorted input falls into its dead band and the offset reads 0.75 LSB.
    extra = nominal_units()
    extra["p"][9] += 1
    config = array_config(extra, offset_lsb=0.2)
    cases.append(Case("unit_p9", config, ["error_tolerance 0.03125", calibrate(0),
                                          *converts([0.0, 300 * lsb_volts(config)])]))

    # Offsets of 3 LSB either way at K = 1 and K = 64: the offset, the codes and both ends of the range
    for sign, label in ((1, "plus"), (-1, "minus")):
        config = array_config(skewed, offset_lsb=3.0 * sign)
        plan = [calibrate(0), *converts([0.0, 0.0]), *converts(range_inputs(config))]
        cases.append(Case(f"offset_{label}3", config, plan))
        plan = [calibrate(3), *converts([0.0, 0.0]), *converts(range_inputs(config))]
        cases.append(Case(f"offset_{label}3_k64", config, plan))

    config = array_config(skewed)
    plan = [calibrate(0), *converts([0.0]), calibrate(1), *converts([0.0]), calibrate(0),
            *converts([0.0])]
    cases.append(Case("averaging_change", config, plan))

    # Resets in the third conversion, in a sub-measurement of bit 6 and in the third offset conversion
    config = array_config(skewed)
    calibration = schedule.calibration_edges(1) - 1
    third_offset = schedule.offset_conversion_start(2, 1) + 1
    conversions = converts([0.0, 200 * lsb_volts(config), -200 * lsb_volts(config)])
    plan = [calibrate(1), "keep", *conversions,
            calibrate(1, calibration + 2 * CONVERSION_CYCLES + 9), *conversions,
            calibrate(1), "same", *conversions,
            calibrate(1, 300), calibrate(1), "same",
            calibrate(1, third_offset + 5), calibrate(1), "same", *conversions]
    cases.append(Case("reset_restart", config, plan))

    # cal_avg moved during the phase, from 1 to 0 in bit 7 and from 0 to 3 in bit 6: the phase
    # keeps the first K, which the testbench follows cycle by cycle, and gives the first K's codes
    config = array_config(skewed)
    plan = [calibrate(1), "keep", *converts([0.0]),
            "change_avg 320 0", calibrate(1), "same", *converts([0.0, 200 * lsb_volts(config)]),
            calibrate(0), "keep", "change_avg 60 3", calibrate(0), "same", *converts([0.0])]
    cases.append(Case("averaging_held", config, plan))

    # A reset of one edge after cal_done, with cal_avg changed in it: the next phase runs at the
    # new K from bit 9 with no code left over. Noise makes the codes depend on K.
    config = array_config(skewed, noise_lsb=NOISE_LSB)
    plan = ["error_tolerance 0.375", "offset_tolerance 0.5", "code_tolerance 2", calibrate(1), *converts([0.0]),
            calibrate(2, reset_cycles=1), *converts([0.0, 250 * lsb_volts(config)]),
            calibrate(0, reset_cycles=1), *converts([0.0])]
    cases.append(Case("one_edge_reset", config, plan))

    # C9 eight units short on both sides: bit 9's residues sit past -7.75 LSB on p and past
    # +7.75 LSB on n, and at K = 64 the sums reach -1984 and +1984 quarter LSB
    short = nominal_units()
    short["p"][9] -= 8
    short["n"][9] -= 8
    config = array_config(short)
    cases.append(Case("overrange", config, [calibrate(3), *converts([0.0]), calibrate(0),
                                            *converts([0.0])]))
    return cases


def minimum_checks(plan):
    """Two checks a clock cycle that the testbench follows, counted from the plan."""
    cycles = 0
    segment = None                      # [reset cycles, planned cycles after release, interrupt]

    def close():
        if segment is not None:
            reset_cycles, planned, interrupt = segment
            return reset_cycles + (min(planned, interrupt - 1) if interrupt else planned)
        return 0

    for line in plan:
        words = line.split()
        if words[0] == "calibrate":
            cycles += close()
            averaging, interrupt, reset_cycles = map(int, words[1:4])
            segment = [reset_cycles, schedule.calibration_edges(averaging) - 1, interrupt]
        elif words[0] == "convert" and segment is not None:
            segment[1] += CONVERSION_CYCLES
    cycles += close()
    return 2 * cycles


CASE_LINE = re.compile(r"(?m)^case (\S+) checks (\d+) failures (\d+)\s*$")


def read_case(text, name):
    """(checks, failures) of one testbench run; the model's own errors count as failures."""
    found = CASE_LINE.findall(text)
    if len(found) != 1 or found[0][0] != name:
        raise BenchError(f"case {name}: expected one summary line, found {found}")
    if re.search(r"(?m)^(FATAL|VVP ERROR|Error)", text):
        raise BenchError(f"case {name}: the run stopped on an error")
    errors = len(re.findall(r"(?m)^ERROR", text))
    return int(found[0][1]), int(found[0][2]) + errors


def judge_case(text, case):
    """(checks, failures) of one case, which must have run at least the checks that its plan needs."""
    checks, failures = read_case(text, case.name)
    minimum = minimum_checks(case.plan)
    if checks < minimum:
        raise BenchError(f"case {case.name}: {checks} checks ran, the plan needs at least {minimum}")
    return checks, failures


def read_reset(text, cycles=RESET_TEST_CYCLES):
    """(checks, unknown output bits) of the reset test."""
    values = {}
    for name in ("reset_checks", "unknown_outputs"):
        found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"reset test: expected one {name} line, found {len(found)}")
        values[name] = int(found[0])
    if re.search(r"(?m)^(FATAL|VVP ERROR|ERROR|Error)", text):
        raise BenchError("reset test: the run stopped on an error")
    if values["reset_checks"] != 2 * sum(cycles):
        raise BenchError(f"reset test: {values['reset_checks']} checks ran, expected {2 * sum(cycles)}")
    return values["reset_checks"], values["unknown_outputs"]


def summary(results, reset):
    """The bench's figures from [(checks, failures)] of the cases and (checks, unknown bits) of the reset test."""
    reset_checks, unknown = reset
    return [f"failures = {sum(failures for _, failures in results)}", f"unknown_outputs = {unknown}",
            f"checks = {sum(checks for checks, _ in results) + reset_checks}"]


def compile_testbench(folder, top, sources):
    vvp = Path(folder) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(vvp), "-s", top, *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")
    return vvp


def run_vvp(vvp, folder, name, arguments):
    result = subprocess.run(["vvp", "-n", str(vvp), *arguments], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {result.returncode}; see {folder}/{name}.log")
    return text


def run_case(vvp, folder, case):
    config = case.config.write(Path(folder) / f"{case.name}.cfg")
    plan = Path(folder) / f"{case.name}.plan"
    plan.write_text("\n".join([f"case {case.name}", *case.plan, "end"]) + "\n")
    text = run_vvp(vvp, folder, case.name, [f"+model_config={config}", f"+plan={plan}"])
    for line in text.splitlines():
        if line.startswith(("FAIL", "ERROR")):
            print(line)
    checks, failures = judge_case(text, case)
    print(f"case {case.name}: {checks} checks, {failures} failed")
    return checks, failures


def run_reset_test(folder):
    vvp = compile_testbench(folder, "rufsar_reset_tb", [ROOT / "rtl/rufsar_ctrl.sv", ROOT / "tb/rufsar_reset_tb.sv"])
    reset_cycles, run_cycles = RESET_TEST_CYCLES
    text = run_vvp(vvp, folder, "reset_test", [f"+reset_cycles={reset_cycles}", f"+run_cycles={run_cycles}"])
    checks, unknown = read_reset(text)
    print(f"reset test: {checks} checks, {unknown} output bits unknown")
    return checks, unknown


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    vvp = compile_testbench(folder, "rufsar_ctrl_tb", [ROOT / "rtl/rufsar_ctrl.sv", ROOT / "model/rufsar_analog.sv",
                                                       ROOT / "tb/rufsar_ctrl_tb.sv"])
    results = [run_case(vvp, folder, case) for case in cases()]
    for line in summary(results, run_reset_test(folder)):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_run.ModelError, OSError) as error:
        print(f"controller bench: {error}", file=sys.stderr)
        sys.exit(1)
