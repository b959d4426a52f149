"""Array bench: the MSB excess, the LSB-side errors and the MIM count of rufsar_cdac.

Run by signoff with the SIGNOFF_* variables set. ngspice evaluates every capacitor of the
netlist at the corner, and the figures come from those values.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from rufsar import capacitance

CELL = "rufsar_cdac"
PORTS = "top_p top_n " + " ".join(f"bot_{side}{bit}" for side in "pn" for bit in range(9, -1, -1)) + " vss"
INSTANCE = f"xcdac {PORTS} {CELL}"


class BenchError(RuntimeError):
    pass


def deck(header, netlist, probes):
    # rshunt gives every node of the capacitor network a DC path for the operating point
    return f"""* rufsar_cdac capacitances at the corner
.include "{header}"
.include "{netlist}"
{INSTANCE}
vground vss 0 0
.options rshunt=1e12
.control
set num_threads=1
op
{chr(10).join(probes)}
.endc
.end
"""


def figures(text, log):
    caps = capacitance.capacitors(text, INSTANCE)
    matrix = capacitance.coupling_matrix(caps, capacitance.evaluated_values(log))
    joined, shorted = capacitance.mim_devices(text, CELL)
    values = {
        "msb_excess_lsb": capacitance.msb_excess(matrix),
        "mim_units": joined,
        "mim_devices": joined + shorted,
    }
    errors = capacitance.capacitor_errors(matrix)
    for bit in range(3, -1, -1):
        values[f"c{bit}_error_lsb"] = max(abs(errors[side, bit]) for side in "pn")
    return values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: the bench runs under signoff, or with its variables") from None
    text = Path(netlist).read_text()
    caps = capacitance.capacitors(text, INSTANCE)
    (folder / "array.sp").write_text(deck(header, netlist, capacitance.probes(caps)))

    run = subprocess.run(["ngspice", "-b", "array.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "array.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?m)^(Error|.*simulation\(s\) aborted)", log):
        raise BenchError(f"ngspice failed (exit {run.returncode}); see {folder / 'array.log'}")
    for name, value in figures(text, log).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, capacitance.NetlistError) as error:
        print(f"array bench failed: {error}", file=sys.stderr)
        sys.exit(1)
