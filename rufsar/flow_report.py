"""Figures of the controller's flow from OpenROAD's reports."""

import argparse
import re
import sys
from pathlib import Path

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
POWER_ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\d+(?:\.\d+)?)%\s*$")
AREA_LINE = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.\s*$")
CELL_TOTAL = re.compile(r"^\s+Total\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$")
FILL_ROW = re.compile(r"^\s+Fill cell\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$")
VCD_COUNTS = re.compile(r"^(vcd|unannotated)\s+(\d+)\s*$")
RESULTS_LINE = re.compile(r"^activity_tb: (\d+) results in (\d+) cycles\s*$")
DRC_MARK = "== drc written"

# One conversion a microsecond, 16 cycles of 62.5 ns each
CONVERSION_CYCLES = 16


class ReportError(Exception):
    pass


def section(text, name):
    """Lines between '== name' and the next '== ' heading."""
    lines = text.splitlines()
    heading = f"== {name}"
    if heading not in lines:
        raise ReportError(f"no '{heading}' section")
    start = lines.index(heading) + 1
    end = start
    while end < len(lines) and not lines[end].startswith("== "):
        end += 1
    return lines[start:end]


def worst_slack(text, check):
    """Worst slack in ns of the 'setup' or 'hold' section of one corner's report."""
    lines = section(text, check)
    if any("No paths found" in line for line in lines):
        raise ReportError(f"{check}: no paths found")
    slacks = []
    for line in lines:
        match = SLACK_LINE.match(line)
        if match:
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"{check}: slack {value} marked {match.group(2)}")
            slacks.append(value)
    if not slacks:
        raise ReportError(f"{check}: no slack line")
    return min(slacks)


def worst_of(by_corner):
    """(corner, value) with the lowest value."""
    if not by_corner:
        raise ReportError("no corner to compare")
    corner = min(by_corner, key=by_corner.get)
    return corner, by_corner[corner]


def setup_problems(text):
    """Lines that check_setup printed, each a problem."""
    return [line for line in section(text, "check_setup") if line.strip()]


def power_uw(text):
    """Total power in uW from report_power."""
    rows = {}
    for line in section(text, "power"):
        match = POWER_ROW.match(line)
        if match:
            try:
                values = [float(match.group(k)) for k in range(2, 6)]
            except ValueError as error:
                raise ReportError(f"power: {line.strip()}") from error
            rows[match.group(1)] = values
    if "Total" not in rows:
        raise ReportError("power: no Total row")
    internal, switching, leakage, total = rows["Total"]
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError(f"power: Total row does not add up ({rows['Total']})")
    groups = sum(values[3] for name, values in rows.items() if name != "Total")
    if abs(groups - total) > 1e-3 * total:
        raise ReportError(f"power: groups sum to {groups}, Total is {total}")
    return total * 1e6


def activity(text):
    """(annotated, unannotated) pin counts from report_activity_annotation."""
    counts = {}
    for line in section(text, "activity"):
        match = VCD_COUNTS.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    if set(counts) != {"vcd", "unannotated"}:
        raise ReportError("activity: no annotation counts")
    if counts["vcd"] == 0:
        raise ReportError("activity: no pin annotated from the VCD")
    return counts["vcd"], counts["unannotated"]


def area(text):
    """(cell count, cell area um2, utilisation %) of the final design, fill cells left out."""
    lines = section(text, "area")
    design = [AREA_LINE.match(line) for line in lines]
    design = [match for match in design if match]
    totals = [CELL_TOTAL.match(line) for line in lines]
    totals = [match for match in totals if match]
    if len(design) != 1 or len(totals) != 1:
        raise ReportError("area: no design area or cell total")
    count, cell_area = int(totals[0].group(1)), float(totals[0].group(2))
    for line in lines:
        match = FILL_ROW.match(line)
        if match:
            count -= int(match.group(1))
            cell_area -= float(match.group(2))

    # Design area leaves out physical-only fill, so the two must agree once fill is taken off
    design_area = float(design[0].group(1))
    if abs(cell_area - design_area) > 1.0 + 1e-3 * design_area:
        raise ReportError(f"area: cells {cell_area:.2f} against design {design_area}")
    return count, design_area, float(design[0].group(2))


def route_violations(drc_text):
    """Violations in a detailed router's DRC report (empty when clean)."""
    count = 0
    for line in drc_text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise ReportError(f"drc: unexpected line '{line.strip()}'")
    return count


def conversions(activity_log):
    """Conversions in the activity window, which must be one every 16 cycles."""
    for line in activity_log.splitlines():
        match = RESULTS_LINE.match(line)
        if match:
            results, cycles = int(match.group(1)), int(match.group(2))
            if results == 0 or results * CONVERSION_CYCLES != cycles:
                raise ReportError(f"activity run: {results} results in {cycles} cycles")
            return results
    raise ReportError("activity run: no result count")


def figures(slow, fast, typical, drc, activity_log, check_drc=None):
    """Figures in print order from the reports' texts. drc is the detailed router's own report of
    the routed design; check_drc, where given, that of check_drc on a fresh read of the final
    database, whose rules differ a little from the router's."""
    values = {}
    setup = {}
    hold = {}
    for corner, text in (("slow", slow), ("fast", fast), ("typical", typical)):
        problems = setup_problems(text)
        if problems:
            raise ReportError(f"check_setup at {corner}: {problems[0].strip()}")
        if corner != "typical":
            setup[corner] = worst_slack(text, "setup")
            hold[corner] = worst_slack(text, "hold")
    if DRC_MARK not in typical.splitlines():
        raise ReportError("the DRC check did not finish")

    values["route_violations"] = route_violations(drc)
    if check_drc is not None:
        values["check_drc_violations"] = route_violations(check_drc)
    setup_corner, values["setup_slack_ns"] = worst_of(setup)
    hold_corner, values["hold_slack_ns"] = worst_of(hold)
    values["power_uw"] = power_uw(typical)
    values["cells"], values["area_um2"], values["utilization_pct"] = area(typical)

    annotated, unannotated = activity(typical)
    values["activity_annotated_pct"] = 100.0 * annotated / (annotated + unannotated)
    values["activity_conversions"] = conversions(activity_log)
    for corner in setup:
        values[f"setup_slack_{corner}_ns"] = setup[corner]
        values[f"hold_slack_{corner}_ns"] = hold[corner]
    return values, setup_corner, hold_corner


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for name in ("slow", "fast", "typical", "drc", "activity"):
        parser.add_argument(f"--{name}", required=True, type=Path)
    parser.add_argument("--check-drc", type=Path, help="check_drc's report on the final database")
    args = parser.parse_args(argv)
    try:
        texts = [path.read_text() for path in (args.slow, args.fast, args.typical, args.drc, args.activity)]
        check = args.check_drc.read_text() if args.check_drc else None
        values, setup_corner, hold_corner = figures(*texts, check_drc=check)
    except (OSError, ReportError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"flow_report: worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)
    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
