"""Model bench: block runs at the corner, then the real-number model's SNDR over 20 mismatch seeds.

Run by signoff from the project root with the SIGNOFF_* variables set, or by hand with the
same variables. Every deck and model run goes into $SIGNOFF_DIR.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rufsar import capacitance, ctrl_log, model_run, sampler_post, spectrum

ROOT = Path(__file__).resolve().parent.parent
SEEDS = range(1, 21)
WIDE_SIGMA = 0.03
# The specification's limit on the comparator's offset sigma. The calibration measures the
# offset and subtracts it, so a seed's offset only moves the range left for the residues.
OFFSET_SIGMA = 2.5e-3
CAL_AVG = 2                              # K = 16
TONE_SAMPLES, TONE_CYCLES = 1024, 503
TONE_DBFS = -1.0
SAMPLER_SAMPLES, SAMPLER_CYCLES = 32, 15
CHARGE_POINTS = 61
INTEGRATOR = 1e-12                       # F, the charge integrators of benches/top_charge.sp
PARALLEL = 2

NGSPICE_FAILED = re.compile(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small|.*singular matrix)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# Runs
def spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")


def start_ngspice(folder, name, text):
    folder = Path(folder)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    try:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"can't run ngspice: {error}") from None


def finish_ngspice(process, folder, name):
    code = process.wait()
    log = (Path(folder) / f"{name}.log").read_text()
    if code != 0 or NGSPICE_FAILED.search(log):
        raise BenchError(f"ngspice failed on {name}.sp (exit {code}); see {Path(folder) / (name + '.log')}")
    return log


def ngspice(folder, name, text):
    return finish_ngspice(start_ngspice(folder, name, text), folder, name)


def figure(log, name):
    """The last `name = number` line of a log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if not found:
        raise BenchError(f"the log prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{name} reads {found[-1]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


def includes(header, netlist, *more):
    return "".join(f'.include "{path}"\n' for path in (header, netlist, *more))


def with_includes(path, header, netlist):
    """A deck of benches/ with the corner's header and netlist after its title line."""
    text = Path(path).read_text()
    title, _, rest = text.partition("\n")
    return f"{title}\n{includes(header, netlist)}{rest}"


# Block run (a): every capacitance on the top plates
def capacitance_deck(header, netlist, top, probes):
    return f"""* rufsar capacitances of the top level at the corner
{includes(header, netlist, top)}
* The kit's MIM parameters at the corner. The cap_mim_m3_1 model (sky130A, models_capacitors.spice)
* draws each device with a relative sigma of sw_mm_cmim/sqrt(W L), W and L in um with their
* corner's shrink, and models_global.spice sets sw_mm_cmim to 4.7e-3.
.csparam mim_side_um = {{1 + sw_cap_mim_dw*1e6}}
.csparam mim_matching = {{sw_mm_cmim}}

vdd_source vdd 0 {{vdd}}
vref_source vref 0 {{vref}}
vcm_source vcm 0 {{vcm}}
xadc vdd 0 vref vcm vcm vcm 0 vdd 0
+ {' '.join(['0'] * 40)}
+ dec decb rufsar_adc

.control
op
echo "mim_side_um = $&mim_side_um"
echo "mim_matching = $&mim_matching"
{chr(10).join(probes)}
.endc
.end
"""


def load_capacitors(caps):
    """[(name, top net, weight)] of the linear loads on the top plates: the array's capacitors to any net
    other than a bottom or top net, and the top level's wiring. The sampler's and the comparator's
    own charge is in the charge table instead.

    A capacitor between the two top plates counts twice on each, which holds for differential
    steps, the only ones a conversion makes.
    """
    found = []
    for name, first, second in caps:
        if ".xsampler." in name or ".xcomparator." in name or ".xdrivers." in name:
            continue
        for top, other in ((first, second), (second, first)):
            if top not in model_run.TOPS or capacitance.joins_plates(first, second):
                continue
            found.append((name, top, 2.0 if other in model_run.TOPS else 1.0))
    return found


def load_probes(caps):
    return sorted({f"print @{name}[capacitance]" for name, _, _ in load_capacitors(caps)})


def top_loads(caps, values):
    """{top net: F} of the linear loads."""
    loads = dict.fromkeys(model_run.TOPS, 0.0)
    for name, top, weight in load_capacitors(caps):
        if name not in values:
            raise BenchError(f"ngspice reported no value for {name}")
        loads[top] += weight * values[name]
    if min(loads.values()) <= 0:
        raise BenchError("a top plate has no load besides the array")
    return loads


def mim_units(caps):
    """Names of the MIM units that join a bottom net to a top net, in a fixed order."""
    return sorted(name for name, first, second in caps
                  if name.endswith(".c1") and capacitance.joins_plates(first, second))


def drawn_values(values, units, sigma, seed):
    """The evaluated values with each MIM unit drawn from N(1, sigma), seeded."""
    rng = np.random.default_rng(seed)
    draws = rng.standard_normal(len(units))
    drawn = dict(values)
    for name, draw in zip(units, draws):
        drawn[name] = values[name] * (1.0 + sigma * draw)
    return drawn


# Block run (b): the charge of the switches and the comparator against top-plate voltage
def read_charge(path, vcm, points=CHARGE_POINTS, low=0.0, high=1.2, settle=100e-9):
    """[(V, coulomb on top_p, coulomb on top_n)] on an even grid, each relative to its value at vcm."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 8:
        raise BenchError(f"{path} should hold four time and value pairs")
    ramp = data[data[:, 0] >= settle]
    if ramp.shape[0] < 4:
        raise BenchError(f"{path} has too few points on the ramp")
    v_p, q_p, v_n, q_n = ramp[:, 1], ramp[:, 3] * INTEGRATOR, ramp[:, 5], ramp[:, 7] * INTEGRATOR
    if np.any(np.diff(v_p) < -1e-9) or np.any(np.diff(v_n) > 1e-9):
        raise BenchError(f"{path}: the plates do not ramp one up and one down")
    if v_p[0] > low + 1e-6 or v_p[-1] < high - 1e-6:
        raise BenchError(f"{path}: the ramp does not span {low} to {high} V")
    grid = np.linspace(low, high, points)
    charge_p = np.interp(grid, v_p, q_p)
    charge_n = np.interp(grid, v_n[::-1], q_n[::-1])
    charge_p -= np.interp(vcm, grid, charge_p)
    charge_n -= np.interp(vcm, grid, charge_n)
    if np.any(np.diff(charge_p) <= 0) or np.any(np.diff(charge_n) <= 0):
        raise BenchError(f"{path}: the charge does not rise with the voltage")
    return [(float(v), float(a), float(b)) for v, a, b in zip(grid, charge_p, charge_n)]


def charge_table(header, netlist, folder, vcm=0.6):
    """Block run (b) in folder: the sampler, off, and the comparator, in reset, on top plates
    swept from 0 to 1.2 V. Returns the model's charge table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice(folder, "top_charge", with_includes(ROOT / "benches/top_charge.sp", header, netlist))
    return read_charge(folder / "charge.txt", vcm)


# Block run (c): the sampler's harmonics
def sampler_deck(text, header, netlist, top, samples=SAMPLER_SAMPLES, cycles=SAMPLER_CYCLES):
    """A copy of benches/sampler.sp with its own tone and sample count, on the signoff netlist."""
    changes = [
        (r"(?m)^(.*full-scale tone near Nyquist.*?)128 coherent samples", rf"\g<1>{samples} coherent samples", 1),
        (r"\{63/128\*fs\}", f"{{{cycles}/{samples}*fs}}", 1),
        (r"\(startup \+ 128\)", f"(startup + {samples})", 1),
        (r"vector\(128\)", f"vector({samples})", 3),
        (r"while k < 128\b", f"while k < {samples}", 1),
        # The comparator stays in reset. The harmonics come from the samples held before each
        # conversion's first strobe, and the strobes make the run about ten times slower.
        (r"(?m)^vstrobe strobe 0 pwl\(0 0$", "vstrobe strobe 0 0\nvstrobe_idle strobe_idle 0 pwl(0 0", 1),
        (r"(?m)^\.include \.\./spice/rufsar_(sampler|cdac|drivers|comparator)\.spice\n", "", 4),
        (r"(?m)^\.include \.\./spice/rufsar_adc\.spice\n", includes(header, netlist, top).replace("\\", "\\\\"), 1),
    ]
    for pattern, replacement, count in changes:
        text, found = re.subn(pattern, replacement, text)
        if found != count:
            raise BenchError(f"benches/sampler.sp has {found} of '{pattern}', the copy expects {count}")
    if re.search(r"\b128\b", text):
        raise BenchError("benches/sampler.sp names 128 samples where the copy does not expect it")
    return text


def harmonics(samples, cycles):
    """Amplitude of the fundamental and the signed HD2 and HD3, each as a share of it.

    A harmonic's sign is that of its part in phase with the fundamental's own harmonic, so
    a held value d + a2 d^2 + a3 d^3 gives HD2 = a2 A/2 and HD3 = a3 A^2/4. Its size is the
    whole amplitude, quadrature included.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8 or not np.all(np.isfinite(samples)):
        raise BenchError(f"need at least 8 finite samples, got {count}")
    bins = {order: (order * cycles) % count for order in (1, 2, 3)}
    folded = {order: min(index, count - index) for order, index in bins.items()}
    if len({0, count // 2, *folded.values()}) != 5:
        raise BenchError(f"{cycles} cycles in {count} samples put a harmonic on DC, Nyquist or another harmonic")
    angle = 2 * np.pi * cycles * np.arange(count) / count
    spectrum_1 = np.fft.fft(samples)[bins[1]]
    phase = np.angle(spectrum_1)
    columns = [np.ones(count)]
    for order in (1, 2, 3):
        columns += [np.cos(order * (angle + phase)), np.sin(order * (angle + phase))]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, samples, rcond=None)
    amplitude = math.hypot(solution[1], solution[2])
    if amplitude <= 1e-9 * np.max(np.abs(samples)):
        raise BenchError("the samples hold no tone")
    values = {"amplitude": amplitude}
    for order, column in ((2, 3), (3, 5)):
        in_phase, quadrature = solution[column], solution[column + 1]
        size = math.hypot(in_phase, quadrature) / amplitude
        values[f"hd{order}"] = math.copysign(size, in_phase)
    return values


def nonlinearity(values):
    """Sampler coefficients a2 (1/V) and a3 (1/V^2) of the held difference, from harmonics()."""
    amplitude = values["amplitude"]
    return 2 * values["hd2"] / amplitude, 4 * values["hd3"] / amplitude**2


# Model
def tone(full_scale_v, samples=TONE_SAMPLES, cycles=TONE_CYCLES, dbfs=TONE_DBFS):
    """Differential input of each conversion: a coherent tone at dbfs of +-full scale."""
    amplitude = full_scale_v * 10 ** (dbfs / 20)
    return list(amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + 0.25))


def sndr_of(log, samples=TONE_SAMPLES, cycles=TONE_CYCLES, uncorrected=False):
    """(SNDR, codes) of the tone's conversions. Uncorrected codes are code_raw's upper ten bits,
    which is what the controller outputs with corr_en low. The decisions don't depend on
    corr_en, so one calibrated run gives both."""
    found = model_run.conversions(log, samples)
    codes = np.array([raw >> 1 if uncorrected else code for _, code, raw, _ in found], dtype=float)
    result = spectrum.Spectrum(codes)
    if result.fundamental != cycles:
        raise BenchError(f"the tone is in bin {result.fundamental}, expected {cycles}")
    return result.sndr_db(), codes


def worst(results):
    """(seed, SNDR) of the lowest SNDR in {seed: SNDR}."""
    if not results:
        raise BenchError("no seed gave an SNDR")
    if not all(map(math.isfinite, results.values())):
        raise BenchError("an SNDR is not finite")
    seed = min(results, key=results.get)
    return seed, results[seed]


def seed_configs(base, values, caps, units, sigma, comparator_offset):
    """One configuration a seed, with its own MIM draw and comparator offset."""
    configs = {}
    for seed in SEEDS:
        drawn = drawn_values(values, units, sigma, seed)
        offset_draw = np.random.default_rng(1000 + seed).standard_normal()
        configs[seed] = model_run.Config(
            vref=base.vref, vcm=base.vcm, coupling=capacitance.coupling_matrix(caps, drawn), ground=base.ground,
            charge=base.charge, a2=base.a2, a3=base.a3, offset=comparator_offset + OFFSET_SIGMA * offset_draw,
            noise=base.noise, seed=seed, ktc=True, temperature=base.temperature)
    return configs


def run_seeds(vvp, folder, label, configs, differential, **options):
    """{seed: log} of one set of runs, two at a time."""
    def one(seed):
        return seed, model_run.run(vvp, folder, f"{label}_{seed:02d}", configs[seed], differential, **options)

    with ThreadPoolExecutor(PARALLEL) as pool:
        return dict(pool.map(one, configs))


def write_table(path, sets):
    names = list(sets)
    lines = ["seed," + ",".join(f"{name}_db" for name in names)]
    for seed in SEEDS:
        lines.append(f"{seed}," + ",".join(f"{sets[name][seed][0]:.3f}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def environment():
    try:
        return {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "vcm": float(os.environ["SIGNOFF_VCM"]),
            "temperature": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: the bench runs under signoff, or with its variables") from None
    except ValueError as error:
        raise BenchError(f"a SIGNOFF_ variable does not read: {error}") from None


def main():
    settings = environment()
    folder, header, netlist = settings["folder"], settings["header"], settings["netlist"]
    vref, vcm = settings["vref"], settings["vcm"]
    top = folder / "top.spice"
    top_text = (ROOT / "spice/rufsar_adc.spice").read_text()
    top.write_text(top_text)
    caps = capacitance.capacitors(top_text + Path(netlist).read_text(), "xadc rufsar_adc")

    # The sampler's run is the longest, so it starts first and the others run beside it
    sampler_folder = folder / "sampler"
    sampler_folder.mkdir(exist_ok=True)
    sampler = start_ngspice(sampler_folder, "sampler",
                            sampler_deck((ROOT / "benches/sampler.sp").read_text(), header, netlist, top))
    try:
        log = ngspice(folder, "capacitance", capacitance_deck(header, netlist, top, capacitance.probes(caps) + load_probes(caps)))
        values = capacitance.evaluated_values(log)
        matrix = capacitance.coupling_matrix(caps, values)
        loads = top_loads(caps, values)
        mim_side, mim_matching = figure(log, "mim_side_um"), figure(log, "mim_matching")

        table = charge_table(header, netlist, folder / "charge", vcm)

        offset_log = ngspice(folder, "comparator_offset", with_includes(ROOT / "benches/comparator_offset.sp", header, netlist))
        noise_log = ngspice(folder, "comparator_noise", with_includes(ROOT / "benches/comparator_noise.sp", header, netlist))
        offset_mv, noise_mv = figure(offset_log, "offset_mv"), figure(noise_log, "noise_mv")
    except BaseException:
        sampler.kill()
        sampler.wait()
        raise
    sampler_log = finish_ngspice(sampler, sampler_folder, "sampler")
    held = spectrum.read_samples(sampler_folder / sampler_post.HELD_FILE, SAMPLER_SAMPLES)
    sampler_harmonics = harmonics(held, SAMPLER_CYCLES)
    a2, a3 = nonlinearity(sampler_harmonics)

    base = model_run.Config(vref=vref, vcm=vcm, coupling=matrix, ground=loads, charge=table, a2=a2, a3=a3,
                            offset=0.0, noise=noise_mv * 1e-3, ktc=True, temperature=settings["temperature"])
    g = model_run.gain(base)
    full_scale_v = g * vref
    differential = tone(full_scale_v)
    units = mim_units(caps)
    kit_sigma = mim_matching / mim_side    # one unit is 1 um square
    # The comparator decides high above its trip point, which the model takes as a negative offset
    comparator_offset = -offset_mv * 1e-3

    vvp = model_run.build(folder / "model")
    model_folder = folder / "model"
    kit = seed_configs(base, values, caps, units, kit_sigma, comparator_offset)
    wide = seed_configs(base, values, caps, units, WIDE_SIGMA, comparator_offset)
    kit_logs = run_seeds(vvp, model_folder, "kit", kit, differential, cal_avg=CAL_AVG)
    wide_logs = run_seeds(vvp, model_folder, "wide", wide, differential, cal_avg=CAL_AVG)
    single_logs = run_seeds(vvp, model_folder, "single", kit, differential, cal_avg=0)
    sets = {
        "sndr": {seed: sndr_of(log) for seed, log in kit_logs.items()},
        "sndr_3pct": {seed: sndr_of(log) for seed, log in wide_logs.items()},
        "sndr_k1": {seed: sndr_of(log) for seed, log in single_logs.items()},
        "sndr_uncorrected": {seed: sndr_of(log, uncorrected=True) for seed, log in kit_logs.items()},
    }

    worst_seed, _ = worst({seed: result[0] for seed, result in sets["sndr"].items()})
    write_table(folder / "model_seeds.csv", sets)
    for name in ("sndr", "sndr_uncorrected"):
        codes = sets[name][worst_seed][1]
        np.savetxt(folder / f"model_codes_{name}_seed_{worst_seed:02d}.txt", codes, fmt="%d")

    values_out = {}
    for name, results in sets.items():
        values_out[f"{name}_db"] = worst({seed: result[0] for seed, result in results.items()})[1]
    values_out["sndr_mean_db"] = float(np.mean([result[0] for result in sets["sndr"].values()]))
    values_out["sndr_worst_seed"] = worst_seed
    for seed, result in sets["sndr"].items():
        values_out[f"sndr_seed_{seed:02d}_db"] = result[0]
    values_out.update({
        "g": g,
        "full_scale_v": full_scale_v,
        "hd2_db": 20 * math.log10(max(abs(sampler_harmonics["hd2"]), 1e-12)),
        "hd3_db": 20 * math.log10(max(abs(sampler_harmonics["hd3"]), 1e-12)),
        "hd2_sign": math.copysign(1.0, sampler_harmonics["hd2"]),
        "hd3_sign": math.copysign(1.0, sampler_harmonics["hd3"]),
        "sampler_a2_per_v": a2,
        "sampler_a3_per_v2": a3,
        "sampler_g": figure(sampler_log, "g"),
        "noise_mv": noise_mv,
        "comparator_offset_mv": offset_mv,
        "mim_unit_sigma_pct": 100 * kit_sigma,
        "top_load_ff": 1e15 * (loads["top_p"] + loads["top_n"]) / 2,
        "switch_comparator_ff_at_0v": 1e15 * (table[1][1] - table[0][1]) / (table[1][0] - table[0][0]),
        "switch_comparator_ff_at_vcm": 1e15 * model_run.table_capacitance(base, 0),
        "switch_comparator_ff_at_1v2": 1e15 * (table[-1][1] - table[-2][1]) / (table[-1][0] - table[-2][0]),
    })
    for name, value in values_out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_run.ModelError, capacitance.NetlistError, ctrl_log.LogError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
