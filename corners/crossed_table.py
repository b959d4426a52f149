"""Writes the crossed-corner table of doc/crossed_corners.rst from the runs of `make crossed`."""

import csv
import sys
import tomllib
from pathlib import Path

CONFIG = Path("corners/rufsar_crossed.toml")
DOCUMENT = Path("doc/crossed_corners.rst")
START = ".. crossed table start"
END = ".. crossed table end"


def command(bench, corner):
    return f"``signoff sim {CONFIG} {bench} --corner {corner}``"


def read_values(folder):
    """Figures by row and corner from each bench's values.csv; a missing file gives none."""
    values = {}
    for path in sorted(folder.glob("*/spec/values.csv")):
        with path.open() as stream:
            for record in csv.DictReader(stream):
                corner = record["where"].split()[0].rstrip(",")
                values[record["row"], corner] = (float(record["value"]), record["unit"])
    return values


def attempted(folder):
    """Bench and corner of every run that was started, whether or not it gave a figure."""
    return {(path.parent.name, path.name) for path in folder.glob("*/spec/*/*") if path.is_dir()}


def status(spec, value, started=True):
    if value is None:
        return "failed, no figure" if started else "not run"
    if "max" in spec and value > spec["max"] or "min" in spec and value < spec["min"]:
        return "missed"
    return "met"


def limit(spec):
    bounds = [f"at most {spec['max']:g}" if "max" in spec else "", f"at least {spec['min']:g}" if "min" in spec else ""]
    return " and ".join(bound for bound in bounds if bound) + (f" {spec['unit']}" if "unit" in spec else "")


def table(config, values, runs=None):
    corners = [corner["name"] for corner in config["corner"]]
    rows = [("Row", "Limit", "Corner", "Figure", "Status", "Command")]
    for spec in config["spec"]:
        bench = spec["figure"].split(".")[0]
        for corner in corners:
            value = values.get((spec["name"], corner), (None, ""))[0]
            figure = "none" if value is None else f"{value:.4g}"
            if spec.get("statistic") and value is not None:
                figure += f" ({spec['statistic']} of {spec['samples']} samples)"
            started = runs is None or (bench, corner) in runs
            rows.append((spec["name"], limit(spec), corner, figure, status(spec, value, started), command(bench, corner)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/work_crossed")
    config = tomllib.loads(CONFIG.read_text())
    text = DOCUMENT.read_text()
    if START not in text or END not in text:
        print(f"crossed_table: {DOCUMENT} has no table markers", file=sys.stderr)
        return 1
    head, rest = text.split(START, 1)
    tail = rest.split(END, 1)[1]
    DOCUMENT.write_text(f"{head}{START}\n\n{table(config, read_values(folder), attempted(folder))}\n\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
