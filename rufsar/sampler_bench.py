"""Sampler bench: benches/sampler.sp on a top level whose drivers hold every bottom plate at vcm."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from rufsar import sampler_post

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/sampler.sp"
TOP = ROOT / "spice/rufsar_adc.spice"

# Levels inside a driver slice with hi and lo both low: the vcm pair on, vref and ground off.
# The held slice keeps the four switches on the plate and the gates that drive their gates, so
# the plate sees the same impedances, and ties the inputs of those gates to these levels. The
# decode ahead of them is 22 of the slice's 42 transistors and does not move while the plate
# sits at vcm.
SWITCH_GATES = ("ref_gate", "gnd_gate", "cm_gate", "cm_gate_b")
HELD_LEVELS = {"ref_en": "vss", "lo_b": "vdd", "ref_on": "vss", "cm_on": "vdd", "ref_or_gnd": "vss", "gnd_on": "vss"}
SLICE, DRIVERS, ADC = "rufsar_drivers_slice", "rufsar_drivers", "rufsar_adc"
HELD = "_held"

DECK_FIGURES = ("g", "full_scale_v", "ctop_ff", "failed_samples", "transistors_checked",
                "max_vgs_v", "max_vgd_v", "max_vds_v", "device_voltage_ratio")
NGSPICE_FAILED = re.compile(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small|.*singular matrix)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# Netlist text
def logical_lines(text):
    """Lines with their + continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError("a netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt(text, name):
    """(header words, body lines) of one .subckt in a netlist."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().startswith(".subckt ") and line.split()[1] == name]
    if len(starts) != 1:
        raise BenchError(f"expected one .subckt {name}, found {len(starts)}")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        words = lines[end].lower().split()
        if words[0] == ".ends":
            return lines[start].split(), lines[start + 1:end]
        if words[0] == ".subckt":
            break
    raise BenchError(f".subckt {name} has no .ends")


def renamed_instances(body, old, new):
    """Body lines with every instance of subckt old made one of new; at least one must exist."""
    found = 0
    lines = []
    for line in body:
        words = line.split()
        _, cell = instance_nodes(words)
        if words[0].lower().startswith("x") and cell > 1 and words[cell] == old:
            words[cell] = new
            found += 1
        lines.append(" ".join(words))
    if not found:
        raise BenchError(f"no instance of {old}")
    return lines, found


def instance_nodes(words):
    """(nodes, index of the subckt name) of an x line: x name nodes... subckt params..."""
    cell = max(index for index, word in enumerate(words) if "=" not in word)
    return words[1:cell], cell


def held_slice(netlist_text):
    """The driver slice with its switches and their gate drivers, as hi and lo low hold them."""
    header, body = subckt(netlist_text, SLICE)
    if "bot" not in header:
        raise BenchError(f"{SLICE} has no port bot")
    switches, drivers = [], []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise BenchError(f"{SLICE} holds {words[0]}, which the held slice does not expect")
        nodes, _ = instance_nodes(words)
        if "bot" in nodes:
            if len(nodes) != 4 or nodes[1] not in SWITCH_GATES:
                raise BenchError(f"switch {words[0]} of {SLICE} has gate {nodes[1]}, whose held level is not known")
            switches.append((nodes[1], line))
        elif nodes[-1] in SWITCH_GATES:
            inputs = nodes[2:-1]
            for index, node in enumerate(inputs, start=3):
                if node in SWITCH_GATES:
                    continue
                if node not in HELD_LEVELS:
                    raise BenchError(f"{words[0]} of {SLICE} takes {node}, whose held level is not known")
                words[index] = HELD_LEVELS[node]
            drivers.append((nodes[-1], " ".join(words)))
    for found, what in ((switches, "switch"), (drivers, "driver")):
        if sorted(gate for gate, _ in found) != sorted(SWITCH_GATES):
            raise BenchError(f"{SLICE} should have one {what} for each of {sorted(SWITCH_GATES)}")
    lines = [line for _, line in drivers + switches]
    return "\n".join([" ".join([header[0], SLICE + HELD, *header[2:]]), *lines, f".ends {SLICE + HELD}"])


def held_drivers(netlist_text):
    header, body = subckt(netlist_text, DRIVERS)
    body, _ = renamed_instances(body, SLICE, SLICE + HELD)
    return "\n".join([held_slice(netlist_text), "",
                      " ".join([header[0], DRIVERS + HELD, *header[2:]]), *body, f".ends {DRIVERS + HELD}"])


def held_top(top_text, netlist_text):
    """The top level with its wire loads, every block and the held drivers, as rufsar_adc_held."""
    header, body = subckt(top_text, ADC)
    body, count = renamed_instances(body, DRIVERS, DRIVERS + HELD)
    if count != 1:
        raise BenchError(f"{ADC} should hold one {DRIVERS}, found {count}")
    return "\n".join([
        "* Top level with its drivers held at vcm, written by the sampler bench",
        held_drivers(netlist_text), "",
        " ".join([header[0], ADC + HELD, *header[2:]]), *body, f".ends {ADC + HELD}", ""])


def includes(*paths):
    return "".join(f'.include "{path}"\n' for path in paths)


def held_deck(text, header, netlist, top):
    """benches/sampler.sp on the signoff netlist and the held top level."""
    changes = [
        (r"(?m)^\.include \.\./spice/rufsar_(sampler|cdac|drivers|comparator)\.spice\n", "", 4),
        (r"(?m)^\.include \.\./spice/rufsar_adc\.spice\n", includes(header, netlist, top).replace("\\", "\\\\"), 1),
        (r"(?m)^(\+.*\s)rufsar_adc\s*$", rf"\g<1>{ADC + HELD}", 1),
    ]
    for pattern, replacement, count in changes:
        text, found = re.subn(pattern, replacement, text)
        if found != count:
            raise BenchError(f"benches/sampler.sp has {found} of '{pattern}', the bench expects {count}")
    return text


# Run
def ngspice(folder, name, text):
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    try:
        with open(log_path, "w") as log:
            code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise BenchError(f"can't run ngspice: {error}") from None
    log = log_path.read_text()
    if code != 0 or NGSPICE_FAILED.search(log):
        raise BenchError(f"ngspice failed on {name}.sp (exit {code}); see {log_path}")
    return log


def deck_figures(log):
    """{name: value} of the figures the deck echoes, each from its last line."""
    values = {}
    for name in DECK_FIGURES:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if not found:
            raise BenchError(f"the sampler run prints no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"{name} reads {found[-1]!r}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is {values[name]}")
    if values["failed_samples"] != 0:
        raise BenchError(f"{values['failed_samples']:g} held samples were not measured")
    return values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: the bench runs under signoff, or with its variables") from None
    top = folder / "top_held.spice"
    top.write_text(held_top(TOP.read_text(), Path(netlist).read_text()))
    log = ngspice(folder, "sampler", held_deck(DECK.read_text(), header, netlist, top))
    values = deck_figures(log)
    worst = re.findall(r"(?m)^highest stress on (\S+)\s*$", log)
    spectra = sampler_post.measure(folder / sampler_post.HELD_FILE, folder / sampler_post.HELD_LAST_FILE)
    for name, value in values.items():
        print(f"{name} = {value:.7g}")
    if worst:
        print(f"highest stress on {worst[-1]}")
    for name, value in spectra.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
