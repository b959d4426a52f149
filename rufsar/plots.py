"""The datasheet's curves, drawn from the run folders of one whole signoff run."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from rufsar import adc_bench, ctrl_log, measure, schedule

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")


class PlotError(RuntimeError):
    pass


def figures(log_path):
    """{name: value} of the 'name = number' lines that a bench printed."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise PlotError(f"can't read {log_path}: {error}") from None
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise PlotError(f"{log_path}: {name} reads {value!r}") from None
    if not found:
        raise PlotError(f"{log_path} holds no figures")
    return found


def figure(log_path, name):
    values = figures(log_path)
    if name not in values:
        raise PlotError(f"{log_path} has no figure {name}")
    return values[name]


def linearity_points(adc_log, full_scale_v):
    """Inputs in LSB and each DC point's distance from the best-fit line, corrected and raw."""
    conversions = ctrl_log.conversions(Path(adc_log).read_text())
    try:
        return adc_bench.linearity_points(conversions, schedule.dc_inputs(full_scale_v))
    except adc_bench.BenchError as error:
        raise PlotError(f"{adc_log}: {error}") from None


def offsets(bench_folder, name="offset_mv"):
    """The figure of every mismatch sample of a deck bench, in sample order."""
    folders = sorted(Path(bench_folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"{bench_folder} has no mismatch samples")
    return np.array([figure(folder / "run.log", name) for folder in folders])


def seed_table(path):
    """{column: [values]} of the model bench's per-seed table."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"can't read {path}: {error}") from None
    if not rows:
        raise PlotError(f"{path} holds no seeds")
    try:
        return {column: np.array([float(row[column]) for row in rows]) for column in rows[0]}
    except (TypeError, ValueError) as error:
        raise PlotError(f"{path} has a value that is not a number: {error}") from None


def spectrum_dbfs(codes):
    """Power of each bin in dB against a full-scale sine of the ten-bit codes, DC dropped."""
    codes = np.asarray(codes, dtype=float)
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / codes.size
    return 20 * np.log10(np.maximum(amplitude[1:], 1e-9) / 512)


def draw(spec, out, label):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    def save(figure_, name, title):
        figure_.suptitle(f"{title}\n{label}", fontsize=9)
        figure_.tight_layout()
        figure_.savefig(out / name, dpi=90)
        pyplot.close(figure_)

    # Model: spectrum at the worst corner, SNDR over the seeds
    model = {corner: spec / "model" / corner for corner in CORNERS}
    sndr = {corner: figure(folder / "command.log", "sndr_db") for corner, folder in model.items()}
    worst = min(sndr, key=sndr.get)
    folder = model[worst]
    seed = int(figure(folder / "command.log", "sndr_worst_seed"))
    figure_, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for name, tag in (("sndr_uncorrected", "corr_en low"), ("sndr", "calibrated, K = 16")):
        codes = np.loadtxt(folder / f"model_codes_{name}_seed_{seed:02d}.txt")
        bins = np.arange(1, codes.size // 2 + 1) / codes.size
        axes.plot(bins, spectrum_dbfs(codes), linewidth=0.7, label=tag)
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-130, 5)
    axes.legend(fontsize=8)
    save(figure_, "model_spectrum.png", f"-1 dBFS tone near Nyquist, 1024 samples, model at {worst}, worst seed {seed}")

    figure_, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for corner, folder in model.items():
        table = seed_table(folder / "model_seeds.csv")
        axes.plot(table["seed"], table["sndr_db"], "o-", markersize=3, label=f"{corner}, kit matching")
        axes.plot(table["seed"], table["sndr_3pct_db"], "x--", markersize=3, label=f"{corner}, 3 % unit sigma")
    axes.axhline(56, color="black", linewidth=0.8)
    axes.set_xlabel("mismatch seed")
    axes.set_xticks(range(1, 21))
    axes.set_ylabel("SNDR (dB)")
    axes.legend(fontsize=7, ncol=2)
    save(figure_, "model_sndr_seeds.png", "Calibrated SNDR over 20 mismatch seeds, K = 16, model")

    # Transistors: six-point linearity, corrected and not, nominal at each corner
    figure_, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        folder = spec / "adc" / corner
        scale = figure(folder / "command.log", "full_scale_v")
        inputs, corrected, raw = linearity_points(folder / "adc.log", scale)
        line = axes.plot(inputs, corrected, "o-", markersize=3, label=f"{corner}, corrected")[0]
        axes.plot(inputs, raw, "x--", markersize=4, color=line.get_color(), label=f"{corner}, uncorrected")
    axes.axhline(1.5, color="black", linewidth=0.8)
    axes.axhline(-1.5, color="black", linewidth=0.8)
    axes.set_xlabel("differential input (LSB)")
    axes.set_ylabel("distance from best-fit line (LSB)")
    axes.legend(fontsize=7, ncol=3)
    save(figure_, "adc_linearity.png", "Six DC inputs on transistors, extracted array, nominal devices")

    # Comparator offset over its mismatch samples
    values = offsets(spec / "comparator_offset")
    figure_, axes = pyplot.subplots(figsize=(6.4, 3.2))
    axes.hist(values, bins=12)
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    save(figure_, "comparator_offset.png",
         f"Comparator offset, {values.size} mismatch samples at tt, sigma {np.std(values, ddof=1):.2f} mV, schematic")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/rufsar/spec", help="the run's spec folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--label", required=True, help="the run that made the data, printed on every plot")
    args = parser.parse_args(argv)
    draw(args.spec, args.out, args.label)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, ctrl_log.LogError, measure.MeasureError, OSError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
