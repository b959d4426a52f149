from pathlib import Path

import numpy as np
import pytest

from rufsar import plots, schedule

CASES = Path(__file__).parent / "cases"


def test_figures_are_read_by_name(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("sndr_db = 58.25\nnoise: none\nsndr_3pct_db = 57\n")
    assert plots.figures(log) == {"sndr_db": 58.25, "sndr_3pct_db": 57.0}
    assert plots.figure(log, "sndr_db") == 58.25


@pytest.mark.parametrize("text", ["", "sndr_db = fast\n", "nothing here\n"])
def test_a_missing_or_garbled_figure_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.figure(log, "sndr_db")


def test_linearity_points_of_the_run_case():
    # The run case's corrected codes lie on a line and its raw codes carry a bump on the third point
    inputs, corrected, raw = plots.linearity_points(CASES / "adc_run.log", 1.0)
    assert inputs[0] < 0 < inputs[-1]
    assert np.max(np.abs(corrected)) == pytest.approx(0, abs=1e-9)
    assert np.argmax(np.abs(raw)) == 2
    assert np.max(np.abs(raw)) == pytest.approx(86 / 105)


def test_too_few_conversions_fail(tmp_path):
    log = tmp_path / "adc.log"
    log.write_text("\n".join((CASES / "adc_run.log").read_text().splitlines()[:4]))
    with pytest.raises(plots.PlotError):
        plots.linearity_points(log, 1.0)


def test_offsets_come_in_sample_order(tmp_path):
    for sample, value in ((10, 0.5), (2, -1.25), (1, 2.0)):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        (folder / "run.log").write_text(f"offset_mv = {value}\n")
    assert list(plots.offsets(tmp_path)) == [2.0, -1.25, 0.5]


def test_no_samples_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.offsets(tmp_path)


def test_seed_table_reads_columns(tmp_path):
    path = tmp_path / "seeds.csv"
    path.write_text("seed,sndr_db\n1,58.5\n2,57.25\n")
    table = plots.seed_table(path)
    assert list(table["seed"]) == [1, 2] and list(table["sndr_db"]) == [58.5, 57.25]


@pytest.mark.parametrize("text", ["", "seed,sndr_db\n1,x\n"])
def test_a_garbled_seed_table_fails(tmp_path, text):
    path = tmp_path / "seeds.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.seed_table(path)


def test_full_scale_sine_reads_zero_dbfs():
    n = np.arange(1024)
    codes = 511.5 + 512 * np.sin(2 * np.pi * 511 * n / 1024)
    spectrum = plots.spectrum_dbfs(codes)
    assert spectrum[510] == pytest.approx(0, abs=0.01)
    half = plots.spectrum_dbfs(511.5 + 256 * np.sin(2 * np.pi * 511 * n / 1024))
    assert half[510] == pytest.approx(-6.02, abs=0.01)
