import numpy as np
import pytest

from rufsar.sampler_post import CYCLES, HELD_FILE, HELD_LAST_FILE, SAMPLES, held_files
from test_spectrum import figures, run_post, spur, tone, write_held


def write_pair(folder, first_dbc, last_dbc):
    write_held(folder / HELD_FILE, 0.55 * (tone(SAMPLES, CYCLES) + spur(SAMPLES, 61, first_dbc)))
    write_held(folder / HELD_LAST_FILE, 0.55 * (tone(SAMPLES, CYCLES) + spur(SAMPLES, 61, last_dbc)))


@pytest.mark.parametrize("first_dbc, last_dbc", [(-70.0, -64.0), (-64.0, -70.0)], ids=["last worse", "first worse"])
def test_row_takes_the_worse_record(tmp_path, first_dbc, last_dbc):
    write_pair(tmp_path, first_dbc, last_dbc)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["sfdr_db"] == pytest.approx(64.0, abs=0.1)
    assert values["sfdr_first_db"] == pytest.approx(-first_dbc, abs=0.1)
    assert values["sfdr_last_db"] == pytest.approx(-last_dbc, abs=0.1)


def test_second_harmonic_of_first_record(tmp_path):
    n = np.arange(SAMPLES)
    # Bin 126 folds to bin 2 of a 128-point record
    write_held(tmp_path / HELD_FILE, 0.5 * tone(SAMPLES, CYCLES) + 0.5 * 10 ** (-68 / 20) * np.cos(2 * np.pi * 126 * n / SAMPLES))
    write_held(tmp_path / HELD_LAST_FILE, tone(SAMPLES, CYCLES))
    values = figures(run_post(tmp_path).stdout)
    assert values["hd2_db"] == pytest.approx(-68.0, abs=0.1)
    assert values["sfdr_db"] == pytest.approx(68.0, abs=0.1)


def test_held_file_names_come_from_the_deck():
    assert (HELD_FILE, HELD_LAST_FILE) == ("sampler_held.txt", "sampler_held_last.txt")
    text = "  wrdata first.txt held_samples\n  wrdata last.txt held_last_samples\n"
    assert held_files(text) == ("first.txt", "last.txt")


@pytest.mark.parametrize("text", ["", "wrdata a.txt held_samples\n", "wrdata a.txt held_samples\nwrdata b.txt held_samples\nwrdata c.txt held_last_samples\n"])
def test_a_deck_without_exactly_one_of_each_file_fails(text):
    with pytest.raises(ValueError):
        held_files(text)
