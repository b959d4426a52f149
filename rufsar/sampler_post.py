"""Prints the SFDR of the sampler bench's held samples (run after benches/sampler.sp)."""

import os
import re
import sys
from pathlib import Path

from rufsar.spectrum import Spectrum, read_samples

SAMPLES = 128
CYCLES = 63
DECK = Path(__file__).resolve().parent.parent / "benches/sampler.sp"


def held_files(deck_text):
    """Names of the files that the sampler deck writes its first and last held samples to."""
    names = [re.findall(rf"(?m)^\s*wrdata (\S+) {vector}\s*$", deck_text) for vector in ("held_samples", "held_last_samples")]
    if any(len(found) != 1 for found in names):
        raise ValueError("the sampler deck should write held_samples and held_last_samples once each")
    return names[0][0], names[1][0]


HELD_FILE, HELD_LAST_FILE = held_files(DECK.read_text())


def spectrum_of(path):
    spectrum = Spectrum(read_samples(path, SAMPLES))
    if spectrum.fundamental != CYCLES:
        raise ValueError(f"{path}: tone found in bin {spectrum.fundamental}, expected bin {CYCLES}")
    return spectrum


def measure(first_path, last_path):
    """The samples as the first decision sees them, and as the last one does after ten strobes.
    The row takes the worse of the two."""
    first = spectrum_of(first_path)
    last = spectrum_of(last_path)
    return {
        "sfdr_db": min(first.sfdr_db(), last.sfdr_db()),
        "sfdr_first_db": first.sfdr_db(),
        "sfdr_last_db": last.sfdr_db(),
        "hd2_db": first.harmonic_db(2),
        "hd3_db": first.harmonic_db(3),
        "sndr_db": first.sndr_db(),
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("sampler_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(Path(run_dir) / HELD_FILE, Path(run_dir) / HELD_LAST_FILE)
    except (OSError, ValueError) as error:
        print(f"sampler_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
