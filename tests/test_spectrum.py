import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rufsar.sampler_post import CYCLES, HELD_FILE, HELD_LAST_FILE, SAMPLES
from rufsar.spectrum import Spectrum, read_samples

ROOT = Path(__file__).resolve().parents[1]


def tone(size, cycles, amplitude=1.0, phase=0.3):
    n = np.arange(size)
    return amplitude * np.sin(2 * np.pi * cycles * n / size + phase)


def spur(size, cycles, level_dbc, phase=0.0):
    n = np.arange(size)
    return 10 ** (level_dbc / 20) * np.cos(2 * np.pi * cycles * n / size + phase)


# Known answers

def test_third_harmonic_at_minus_70_dbc():
    samples = 0.5 + tone(128, 5) + spur(128, 15, -70.0)
    spectrum = Spectrum(samples)
    assert spectrum.fundamental == 5
    assert spectrum.sfdr_db() == pytest.approx(70.0, abs=0.1)
    assert spectrum.harmonic_db(3) == pytest.approx(-70.0, abs=0.1)


def test_scaled_record_keeps_sfdr():
    samples = 0.3 * (tone(128, 63) + spur(128, 61, -70.0))
    assert Spectrum(samples).sfdr_db() == pytest.approx(70.0, abs=0.1)


def test_harmonics_fold_about_nyquist():
    spectrum = Spectrum(tone(128, 63) + spur(128, 2, -80.0) + spur(128, 61, -90.0))
    assert spectrum.harmonic_bin(2) == 2
    assert spectrum.harmonic_bin(3) == 61
    assert spectrum.harmonic_db(2) == pytest.approx(-80.0, abs=0.1)
    assert spectrum.harmonic_db(3) == pytest.approx(-90.0, abs=0.1)


@pytest.mark.parametrize("spur_bin", [1, 2, 17, 62, 64])
def test_spur_found_at_any_bin(spur_bin):
    samples = tone(128, 63) + spur(128, spur_bin, -70.0)
    assert Spectrum(samples).sfdr_db() == pytest.approx(70.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(-75.0, -68.0), (-68.0, -75.0)])
def test_larger_of_two_spurs_sets_sfdr(first, second):
    samples = tone(128, 63) + spur(128, 10, first) + spur(128, 30, second)
    assert Spectrum(samples).sfdr_db() == pytest.approx(68.0, abs=0.1)


def test_dc_is_not_a_spur():
    samples = 100.0 + tone(128, 63) + spur(128, 20, -70.0)
    assert Spectrum(samples).sfdr_db() == pytest.approx(70.0, abs=0.1)


def test_sndr_of_two_spurs():
    samples = tone(128, 63) + spur(128, 10, -70.0) + spur(128, 30, -70.0)
    assert Spectrum(samples).sndr_db() == pytest.approx(70.0 - 10 * np.log10(2), abs=0.1)


# Bad records

@pytest.mark.parametrize(
    "samples",
    [
        [],
        [1.0, 2.0, 3.0],
        np.where(np.arange(128) == 7, np.nan, tone(128, 63)),
        np.where(np.arange(128) == 7, np.inf, tone(128, 63)),
        np.zeros(128),
    ],
    ids=["empty", "short", "nan", "infinity", "no tone"],
)
def test_bad_record_raises(samples):
    with pytest.raises(ValueError):
        Spectrum(samples)


def test_non_coherent_tone_raises():
    n = np.arange(128)
    with pytest.raises(ValueError, match="not coherent"):
        Spectrum(np.sin(2 * np.pi * 63.3 * n / 128))


# Sample file and the post script

def write_held(path, values):
    path.write_text("".join(f" {index:.8e}  {value:.8e} \n" for index, value in enumerate(values)))


def run_post(run_dir):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    if run_dir is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run(
        [sys.executable, "-m", "rufsar.sampler_post"], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def test_post_prints_sfdr(tmp_path):
    write_held(tmp_path / HELD_FILE, 0.6 * (tone(SAMPLES, CYCLES) + spur(SAMPLES, 61, -70.0)))
    write_held(tmp_path / HELD_LAST_FILE, 0.6 * (tone(SAMPLES, CYCLES) + spur(SAMPLES, 61, -75.0)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert values["hd3_db"] == pytest.approx(-70.0, abs=0.1)


def test_read_samples_takes_last_column(tmp_path):
    write_held(tmp_path / HELD_FILE, np.arange(SAMPLES) * 0.5)
    assert read_samples(tmp_path / HELD_FILE, SAMPLES)[3] == 1.5


def test_read_samples_checks_count(tmp_path):
    write_held(tmp_path / HELD_FILE, tone(SAMPLES + 1, CYCLES))
    with pytest.raises(ValueError, match="129 samples"):
        read_samples(tmp_path / HELD_FILE, SAMPLES)


def garble(path):
    lines = path.read_text().splitlines()
    lines[40] = " 4.00000000e+01  -6.5O79920e-01"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "prepare",
    [
        lambda path: None,
        lambda path: path.write_text(""),
        lambda path: write_held(path, tone(SAMPLES - 1, CYCLES)),
        lambda path: (write_held(path, tone(SAMPLES, CYCLES)), garble(path)),
        lambda path: write_held(path, tone(SAMPLES, 5)),
    ],
    ids=["missing", "empty", "127 samples", "garbled line", "tone in the wrong bin"],
)
@pytest.mark.parametrize("bad, good", [(HELD_FILE, HELD_LAST_FILE), (HELD_LAST_FILE, HELD_FILE)],
                         ids=["first record", "last record"])
def test_post_fails_on_bad_file(tmp_path, prepare, bad, good):
    write_held(tmp_path / good, tone(SAMPLES, CYCLES))
    prepare(tmp_path / bad)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "sfdr_db" not in result.stdout


def test_post_fails_without_run_folder():
    result = run_post(None)
    assert result.returncode != 0
    assert "sfdr_db" not in result.stdout
