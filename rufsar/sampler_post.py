"""Prints the SFDR of the sampler bench's held samples (run after benches/sampler.sp)."""

import os
import sys
from pathlib import Path

from rufsar.spectrum import Spectrum, read_samples

SAMPLES = 128
CYCLES = 63
HELD_FILE = "sampler_held.txt"


def measure(path):
    spectrum = Spectrum(read_samples(path, SAMPLES))
    if spectrum.fundamental != CYCLES:
        raise ValueError(f"tone found in bin {spectrum.fundamental}, expected bin {CYCLES}")
    return {
        "sfdr_db": spectrum.sfdr_db(),
        "hd2_db": spectrum.harmonic_db(2),
        "hd3_db": spectrum.harmonic_db(3),
        "sndr_db": spectrum.sndr_db(),
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("sampler_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(Path(run_dir) / HELD_FILE)
    except (OSError, ValueError) as error:
        print(f"sampler_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
