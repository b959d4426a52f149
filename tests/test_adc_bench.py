from pathlib import Path

import numpy as np
import pytest

from rufsar import adc_bench

CASES = Path(__file__).parent / "cases"


def test_results_are_read_in_lsb():
    errors, offset, conversions = adc_bench.read_results((CASES / "adc_results.log").read_text())
    assert errors == {9: -1.0, 8: 0.5, 7: 0.25, 6: 0.125, 5: 0.0625, 4: 0.03125}
    assert offset == pytest.approx(-25 / 32)
    assert conversions == [(pytest.approx(10532.76e-9), 512, 1019), (pytest.approx(11532.76e-9), 93, 188)]


@pytest.mark.parametrize("log", [
    "",
    "rufsar_cal time_ns 1 error_codes_32 1 2 3 4 5 offset_32 0\n",
    "rufsar_cal time_ns 1 error_codes_32 1 2 3 4 5 6 offset_32 0\n" * 2,
    "rufsar_cal time_ns 1 error_codes_32 1 2 x 4 5 6 offset_32 0\n",
])
def test_a_missing_or_garbled_calibration_fails(log):
    with pytest.raises(adc_bench.BenchError):
        adc_bench.read_results(log)


def test_supply_sums_the_three_sources_as_drawn_current():
    times, current = adc_bench.read_supply(CASES / "supply_three.txt")
    assert list(times) == [0, 1e-6, 2e-6]
    assert current == pytest.approx([11e-6, 11e-6, 31e-6])


@pytest.mark.parametrize("name", ["supply_two.txt", "missing.txt", "adc_results.log"])
def test_supply_file_must_hold_three_pairs(name):
    with pytest.raises(adc_bench.BenchError):
        adc_bench.read_supply(CASES / name)


def test_inputs_start_shorted_and_span_ninety_percent():
    values = adc_bench.inputs(0.6, 1.0)
    assert values[0] == 0
    assert len(values) == 1 + 6
    assert values[1] == pytest.approx(-0.9) and values[-1] == pytest.approx(0.9)
    assert np.all(np.diff(values[1:]) > 0)


def test_input_changes_after_the_previous_sampling_instant():
    text = adc_bench.input_pwl([0.0, 0.2, -0.2], 0.6, 1)
    times = [float(word) for word in text.split()[0::2]]
    levels = [float(word) for word in text.split()[1::2]]
    assert levels[-1] == pytest.approx(0.5)
    assert levels[-3] == pytest.approx(0.7)
    sampling = adc_bench.edge(adc_bench.conversion_start(1) - adc_bench.CONVERSION_EDGES + 4)
    assert sampling < times[1] < adc_bench.edge(adc_bench.conversion_start(1))
    assert np.all(np.diff(times) > 0)


def test_negative_side_mirrors_the_input():
    plus = adc_bench.input_pwl([0.1, 0.3], 0.6, 1).split()
    minus = adc_bench.input_pwl([0.1, 0.3], 0.6, -1).split()
    assert float(plus[1]) + float(minus[1]) == pytest.approx(1.2)
    assert float(plus[-1]) - float(minus[-1]) == pytest.approx(0.3)


def test_skewed_top_level_swaps_exactly_the_array():
    text = adc_bench.top_level(skew=True)
    assert "+ vss vcm rufsar_cdac_skew" in text
    assert ".subckt rufsar_cdac_skew" in text
    assert "+ vss rufsar_cdac\n" not in text
    assert adc_bench.top_level(skew=False).count("rufsar_cdac") == 1


def test_residue_inputs_sit_at_the_rails_and_reverse_between_p_and_n():
    plus = [float(word) for word in adc_bench.residue_pwl(1.2, 1).split()]
    minus = [float(word) for word in adc_bench.residue_pwl(1.2, -1).split()]
    assert plus[1] == 0.0 and plus[-1] == 1.2
    assert minus[1] == 1.2 and minus[-1] == 0.0
    # The change falls in the first n precharge, after the last p decision
    change = plus[2]
    last_p = adc_bench.edge(adc_bench.RESIDUE_OFFSET_EDGES + adc_bench.RESIDUE_SUB_EDGES - 1)
    first_n_release = adc_bench.edge(adc_bench.RESIDUE_OFFSET_EDGES + adc_bench.RESIDUE_SUB_EDGES + 3)
    assert last_p < change < first_n_release


def test_error_code_is_read_once_and_in_lsb():
    log = "rufsar_error bit 9 time_ns 35031.960 code_32 -12\nrufsar_error bit 8 time_ns 45031.960 code_32 7\n"
    assert adc_bench.read_error_code(log, 9) == pytest.approx(-12 / 32)
    assert adc_bench.read_error_code(log, 8) == pytest.approx(7 / 32)


@pytest.mark.parametrize("log", ["", "rufsar_error bit 9 time_ns 1 code_32 3\n" * 2, "rufsar_error bit 9 time_ns 1 code_32 x\n"])
def test_a_missing_or_repeated_error_code_fails(log):
    with pytest.raises(adc_bench.BenchError):
        adc_bench.read_error_code(log, 9)
