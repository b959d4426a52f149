"""Configuration, build and runs of the real-number model (model/*.sv) around rtl/rufsar_ctrl.sv."""

import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from rufsar import ctrl_log, schedule
from rufsar.cdac_netlist import units

ROOT = Path(__file__).resolve().parent.parent
BITS = 10
TOPS = ("top_p", "top_n")
SIDES = ("p", "n")
LSB_32 = 32


class ModelError(RuntimeError):
    pass


@dataclass
class Config:
    """Everything the model of the analog part reads, for one corner and one mismatch draw.

    The file is text, one item a line, and ends with a line `end`:

        vref 1.2
        vcm 0.6
        cap p 9 <F to top_p> <F to top_n>      one line for each bottom net bot_p0..9, bot_n0..9
        ground <F on top_p> <F on top_n>        linear load of each top plate to fixed nodes
        sampler <a2 in 1/V> <a3 in 1/V^2>       held difference = d + a2 d^2 + a3 d^3
        comparator <offset V> <noise V rms>     dec = 1 when top_p - top_n + offset + noise > 0
        seed <n>
        ktc <0 or 1> <temperature C>
        charge <points> <first V> <step V>      then a line a point: <coulomb on top_p> <coulomb on top_n>

    The charge table holds the charge that the switches and the comparator put on each top plate
    against that plate's voltage, on an even grid, and is optional. The model interpolates it
    linearly and extends its end segments. Only its slope matters.
    """

    vref: float
    vcm: float
    coupling: dict                      # {(bottom net, top net): F}, as capacitance.coupling_matrix gives
    ground: dict                        # {top net: F}
    charge: list = field(default_factory=list)   # [(V, coulomb on top_p, coulomb on top_n)], even steps
    a2: float = 0.0
    a3: float = 0.0
    offset: float = 0.0
    noise: float = 0.0
    seed: int = 1
    ktc: bool = False
    temperature: float = 27.0

    def lines(self):
        text = [f"vref {float(self.vref)!r}", f"vcm {float(self.vcm)!r}"]
        for side in SIDES:
            for bit in range(BITS):
                net = f"bot_{side}{bit}"
                text.append(f"cap {side} {bit} {float(self.coupling.get((net, 'top_p'), 0.0))!r} {float(self.coupling.get((net, 'top_n'), 0.0))!r}")
        unknown = set(self.coupling) - {(f"bot_{side}{bit}", top) for side in SIDES for bit in range(BITS) for top in TOPS}
        if unknown:
            raise ModelError(f"the coupling holds nets the model has no place for: {sorted(unknown)}")
        text.append(f"ground {float(self.ground['top_p'])!r} {float(self.ground['top_n'])!r}")
        text.append(f"sampler {float(self.a2)!r} {float(self.a3)!r}")
        text.append(f"comparator {float(self.offset)!r} {float(self.noise)!r}")
        text.append(f"seed {int(self.seed)}")
        text.append(f"ktc {int(bool(self.ktc))} {float(self.temperature)!r}")
        if self.charge:
            voltages = [point[0] for point in self.charge]
            step = (voltages[-1] - voltages[0]) / (len(voltages) - 1) if len(voltages) > 1 else 0.0
            if len(voltages) < 2 or step <= 0 or any(abs(v - (voltages[0] + index * step)) > 1e-6 * step
                                                      for index, v in enumerate(voltages)):
                raise ModelError("the charge table needs two or more points on an even, rising voltage grid")
            text.append(f"charge {len(voltages)} {float(voltages[0])!r} {float(step)!r}")
            text += [f"{float(q_p)!r} {float(q_n)!r}" for _, q_p, q_n in self.charge]
        text.append("end")
        values = [float(word) for line in text for word in line.split()[1:] if word not in SIDES]
        if not all(map(math.isfinite, values)):
            raise ModelError("a configuration value is not finite")
        return text

    def write(self, path):
        Path(path).write_text("\n".join(self.lines()) + "\n")
        return Path(path)

    @classmethod
    def read(cls, path):
        words = Path(path).read_text().split("\n")
        config = cls(vref=math.nan, vcm=math.nan, coupling={}, ground={})
        lines = iter(line.split() for line in words if line.strip())
        try:
            for item in lines:
                name, values = item[0], item[1:]
                if name == "end":
                    break
                if name == "cap":
                    side, bit, to_p, to_n = values
                    net = f"bot_{side}{int(bit)}"
                    if side not in SIDES:
                        raise ValueError(f"side {side}")
                    config.coupling[(net, "top_p")], config.coupling[(net, "top_n")] = float(to_p), float(to_n)
                elif name in ("vref", "vcm"):
                    (value,) = values
                    setattr(config, name, float(value))
                elif name == "ground":
                    config.ground = dict(zip(TOPS, map(float, values), strict=True))
                elif name == "sampler":
                    config.a2, config.a3 = map(float, values)
                elif name == "comparator":
                    config.offset, config.noise = map(float, values)
                elif name == "seed":
                    (value,) = values
                    config.seed = int(value)
                elif name == "ktc":
                    flag, temperature = values
                    config.ktc, config.temperature = bool(int(flag)), float(temperature)
                elif name == "charge":
                    points, first, step = int(values[0]), float(values[1]), float(values[2])
                    for index in range(points):
                        q_p, q_n = map(float, next(lines))
                        config.charge.append((first + index * step, q_p, q_n))
                else:
                    raise ValueError(f"unknown item {name}")
            else:
                raise ValueError("no end line")
        except (ValueError, StopIteration) as error:
            raise ModelError(f"{path}: {error}") from None
        if math.isnan(config.vref) or math.isnan(config.vcm) or set(config.ground) != set(TOPS):
            raise ModelError(f"{path} needs vref, vcm and ground")
        return config


def ideal_config(unit=2.645e-15, top=0.15e-12, vref=1.2, vcm=0.6):
    """Nominal array: C_k of 2^(k-1) units, C0 one unit, C_top on each top plate, no cross coupling."""
    coupling = {(f"bot_{side}{bit}", f"top_{side}"): units(bit) * unit for side in SIDES for bit in range(BITS)}
    return Config(vref=vref, vcm=vcm, coupling=coupling, ground={"top_p": top, "top_n": top})


def sources():
    return [ROOT / "rtl/rufsar_ctrl.sv", *sorted((ROOT / "model").glob("*.sv")), ROOT / "tb/rufsar_monitor.sv"]


def build(folder):
    """Compiles the model's testbench into folder/rufsar_model.vvp and returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "rufsar_model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tb"), "-s", "rufsar_model_tb", "-o", str(vvp),
               *map(str, sources())]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"can't run iverilog: {error}") from None
    if result.returncode != 0 or not vvp.exists():
        raise ModelError(f"iverilog failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return vvp


def preload_text(errors, offset_lsb):
    """E_9 to E_4 and the offset in 1/32 LSB, as the testbench reads them."""
    values = [errors[bit] for bit in range(9, 3, -1)] + [offset_lsb]
    codes = [round(value * LSB_32) for value in values]
    if any(abs(code - value * LSB_32) > 1e-6 for code, value in zip(codes, values)):
        raise ModelError(f"error codes and offset must be multiples of 1/32 LSB, got {values}")
    return " ".join(map(str, codes)) + "\n"


def timing_args():
    """Clock and reset of the testbench, from the schedule that the transistor benches use."""
    return [f"+clock_ns={schedule.CLOCK * 1e9!r}", f"+first_edge_ns={schedule.FIRST_EDGE * 1e9!r}",
            f"+reset_ns={schedule.RESET_RELEASE * 1e9!r}"]


def start(vvp, folder, name, config, differential, cal_avg=2, corr_en=True, conversions=None, preload=None):
    """Writes the run's files and starts vvp. Returns (process, log path); finish() reads it."""
    folder = Path(folder)
    config_path = config.write(folder / f"{name}.cfg")
    inputs = folder / f"{name}.inputs"
    inputs.write_text("".join(f"{float(value)!r}\n" for value in differential))
    command = ["vvp", "-n", str(vvp), f"+model_config={config_path}", f"+inputs={inputs}",
               f"+cal_avg={int(cal_avg)}", f"+corr_en={int(bool(corr_en))}",
               f"+conversions={len(differential) if conversions is None else int(conversions)}", *timing_args()]
    if preload is not None:
        preload_path = folder / f"{name}.preload"
        preload_path.write_text(preload_text(*preload))
        command.append(f"+preload={preload_path}")
    log = folder / f"{name}.log"
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=open(log, "w"), stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise ModelError(f"can't run vvp: {error}") from None
    return process, log


def finish(process, log):
    """Waits for a run and returns its log, which must end with every conversion done."""
    code = process.wait()
    text = Path(log).read_text()
    if code != 0 or "rufsar_model done conversions" not in text or any(
            word in text for word in ("ERROR", "FATAL", "Error:", "error:")):
        raise ModelError(f"the model run failed (exit {code}); see {log}")
    return text


def run(vvp, folder, name, config, differential, **options):
    """One run of the model; returns its log."""
    return finish(*start(vvp, folder, name, config, differential, **options))


def conversions(log, count):
    """The last `count` conversions of a log, as ctrl_log reads them."""
    found = ctrl_log.conversions(log)
    if len(found) < count:
        raise ModelError(f"the log holds {len(found)} conversions, expected {count}")
    return found[-count:]


def table_capacitance(config, side):
    """Slope of a top plate's charge table at vcm (F), 0 without a table."""
    if not config.charge:
        return 0.0
    grid = [point[0] for point in config.charge]
    index = min(max(sum(v <= config.vcm for v in grid) - 1, 0), len(grid) - 2)
    low, high = config.charge[index], config.charge[index + 1]
    return (high[side + 1] - low[side + 1]) / (high[0] - low[0])


def gain(config):
    """Attenuation g of the DAC at the comparator at vcm, the mean of the two sides."""
    values = []
    for index, (side, other) in enumerate((("p", "n"), ("n", "p"))):
        top = f"top_{side}"
        array = sum(config.coupling.get((f"bot_{side}{bit}", top), 0.0) - config.coupling.get((f"bot_{other}{bit}", top), 0.0)
                    for bit in range(BITS))
        total = (sum(value for (_, net), value in config.coupling.items() if net == top) + config.ground[top]
                 + table_capacitance(config, index))
        values.append(array / total)
    return sum(values) / 2


def agreement_values(folder, matrix, top_loads, charge_table, errors, offset_lsb, differential, vref, vcm):
    """Corrected value in LSB of each conversion of the model on a transistor run's inputs.

    matrix is that run's capacitance.coupling_matrix, top_loads its {top net: F} of linear loads,
    charge_table the block run's [(V, coulomb on top_p, coulomb on top_n)] or [], errors and
    offset_lsb its calibration, which the testbench writes over the model's own. The
    comparator's offset is set so that an offset conversion reads offset_lsb. Noise and kT/C are off.
    """
    folder = Path(folder)
    config = Config(vref=vref, vcm=vcm, coupling=dict(matrix), ground=dict(top_loads), charge=list(charge_table))
    config.offset = offset_lsb * gain(config) * vref / 512
    vvp = build(folder)
    log = run(vvp, folder, "agreement", config, list(differential), cal_avg=0, preload=(errors, offset_lsb))
    return [corrected for _, _, _, corrected in conversions(log, len(differential))]
