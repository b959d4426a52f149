from pathlib import Path

import numpy as np
import pytest

from rufsar import adc_bench, ctrl_log, schedule

CASES = Path(__file__).parent / "cases"


def test_results_are_read_in_lsb():
    log = (CASES / "adc_results.log").read_text()
    errors, offset = ctrl_log.calibration(log)
    assert errors == {9: -1.0, 8: 0.5, 7: 0.25, 6: 0.125, 5: 0.0625, 4: 0.03125}
    assert offset == pytest.approx(-25 / 32)
    assert ctrl_log.conversions(log) == [(pytest.approx(10532.76e-9), 512, 1019, 3 / 32),
                                         (pytest.approx(11532.76e-9), 93, 188, -13395 / 32)]


@pytest.mark.parametrize("log", [
    "",
    "rufsar_cal time_ns 1 error_codes_32 1 2 3 4 5 offset_32 0\n",
    "rufsar_cal time_ns 1 error_codes_32 1 2 3 4 5 6 offset_32 0\n" * 2,
    "rufsar_cal time_ns 1 error_codes_32 1 2 x 4 5 6 offset_32 0\n",
])
def test_a_missing_or_garbled_calibration_fails(log):
    with pytest.raises(ctrl_log.LogError):
        ctrl_log.calibration(log)


def test_log_formats_come_from_the_shell_header(tmp_path):
    header = tmp_path / "log.svh"
    header.write_text('`define RUFSAR_CAL_LINE "cal %0d"\n')
    with pytest.raises(ctrl_log.LogError):
        ctrl_log.formats(header)
    assert ctrl_log.pattern("x %0d y %0.3f").findall("x -3 y 1.5\n") == [("-3", "1.5")]


def test_supply_reads_each_source_as_drawn_current():
    times, currents = adc_bench.read_supply(CASES / "supply_three.txt")
    assert list(times) == [0, 1e-6, 2e-6]
    assert currents["vdd"] == pytest.approx([10e-6, 10e-6, 30e-6])
    assert currents["vref"] == pytest.approx([2e-6, 2e-6, 2e-6])
    assert currents["vcm"] == pytest.approx([-1e-6, -1e-6, -1e-6])


@pytest.mark.parametrize("name", ["supply_two.txt", "missing.txt", "adc_results.log"])
def test_supply_file_must_hold_three_pairs(name):
    with pytest.raises(adc_bench.BenchError):
        adc_bench.read_supply(CASES / name)


def test_inputs_start_shorted_and_span_ninety_percent():
    values = schedule.dc_inputs(1.0)
    assert values[0] == 0
    assert len(values) == 1 + 6
    assert values[1] == pytest.approx(-0.9) and values[-1] == pytest.approx(0.9)
    assert np.all(np.diff(values[1:]) > 0)


def test_input_changes_after_the_previous_sampling_instant():
    text = schedule.input_pwl([0.0, 0.2, -0.2], 0.6, 1)
    times = [float(word) for word in text.split()[0::2]]
    levels = [float(word) for word in text.split()[1::2]]
    assert levels[-1] == pytest.approx(0.5)
    assert levels[-3] == pytest.approx(0.7)
    sampling = schedule.edge(schedule.conversion_start(1) - schedule.CONVERSION_EDGES + 4)
    assert sampling < times[1] < schedule.edge(schedule.conversion_start(1))
    assert np.all(np.diff(times) > 0)


def test_negative_side_mirrors_the_input():
    plus = schedule.input_pwl([0.1, 0.3], 0.6, 1).split()
    minus = schedule.input_pwl([0.1, 0.3], 0.6, -1).split()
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
    # The change falls in the first n precharge, after the last p decision. At K = 16 the p
    # sub-measurements of bit 9 take the first 160 edges.
    change = plus[2]
    first_n = schedule.sub_measurement_start(9, "n", 0, adc_bench.RESIDUE_AVERAGING)
    assert first_n == 159
    assert schedule.edge(first_n) < change < schedule.edge(first_n + 4)


def test_residue_run_stops_just_after_bit_9_is_stored():
    stored = schedule.error_code_edge(9, adc_bench.RESIDUE_AVERAGING)
    assert stored == 320
    assert schedule.edge(stored) < adc_bench.residue_stop() < schedule.edge(stored + 4)


def test_error_code_is_read_once_and_in_lsb():
    log = "rufsar_error bit 9 time_ns 35031.960 code_32 -12\nrufsar_error bit 8 time_ns 45031.960 code_32 7\n"
    assert ctrl_log.error_code(log, 9) == pytest.approx(-12 / 32)
    assert ctrl_log.error_code(log, 8) == pytest.approx(7 / 32)


@pytest.mark.parametrize("log", ["", "rufsar_error bit 9 time_ns 1 code_32 3\n" * 2, "rufsar_error bit 9 time_ns 1 code_32 x\n"])
def test_a_missing_or_repeated_error_code_fails(log):
    with pytest.raises(ctrl_log.LogError):
        ctrl_log.error_code(log, 9)


# A run of the bench, reduced to its log and supply file: the shorted input, six DC points
# whose corrected codes lie on a line and whose raw codes carry a 1 LSB bump on the third,
# and one conversion past the last. In the supply file vdd draws 50 uA during calibration and
# 4 uA over the six conversions, vref 1 uA, and vcm sinks 2 uA.
RUN_INPUTS = schedule.dc_inputs(1.0)


def run_figures():
    conversions = ctrl_log.conversions((CASES / "adc_run.log").read_text())
    return adc_bench.conversion_figures(conversions, RUN_INPUTS)


def test_linearity_is_from_the_corrected_codes_of_the_dc_points():
    assert run_figures()["linearity_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_uncorrected_linearity_is_from_the_raw_codes():
    # A unit bump at the third of six evenly spaced points leaves 86/105 after the fit
    assert run_figures()["uncorrected_linearity_error_lsb"] == pytest.approx(86 / 105)


def test_offsets_come_from_the_shorted_conversion():
    values = run_figures()
    assert values["offset_before_lsb"] == pytest.approx(-0.75)
    assert values["offset_after_lsb"] == pytest.approx(5 / 32)


def test_a_late_conversion_fails():
    conversions = ctrl_log.conversions((CASES / "adc_run.log").read_text())
    late = [conversions[0], (conversions[1][0] + schedule.CLOCK, *conversions[1][1:]), *conversions[2:]]
    with pytest.raises(adc_bench.BenchError):
        adc_bench.conversion_figures(late, RUN_INPUTS)


def test_too_few_conversions_fail():
    conversions = ctrl_log.conversions((CASES / "adc_run.log").read_text())
    with pytest.raises(adc_bench.BenchError):
        adc_bench.conversion_figures(conversions[:6], RUN_INPUTS)


def test_supply_is_averaged_over_the_dc_conversions_and_counts_a_sinking_source():
    values = adc_bench.supply_figures(CASES / "supply_run.txt", adc_bench.supply_window())
    assert values["supply_vdd_ua"] == pytest.approx(4)
    assert values["supply_vref_ua"] == pytest.approx(1)
    assert values["supply_vcm_ua"] == pytest.approx(2)
    assert values["supply_current_ua"] == pytest.approx(7)


def test_supply_window_outside_the_run_fails():
    with pytest.raises(Exception):
        adc_bench.supply_figures(CASES / "supply_three.txt", adc_bench.supply_window())


@pytest.mark.parametrize("reference, error", [(-0.25, 0.125), (-0.5, 0.125), (0.25, 0.625)])
def test_residue_error_is_the_distance_of_code_and_reference(reference, error):
    values = adc_bench.residue_figures((CASES / "adc_run.log").read_text(), reference)
    assert values["e9_code_lsb"] == pytest.approx(-0.375)
    assert values["e9_error_lsb"] == pytest.approx(error)


def test_modes_and_time_step_reach_the_generated_piece():
    text = adc_bench.inputs_piece("0 0", "0 0", 2, 1e-6, corr_en=False, max_step=2.5e-9)
    assert ".param corr_level = 0\n" in text
    assert ".param averaging_high = 1\n.param averaging_low = 0\n" in text
    assert ".csparam stop_time = 1.0000e-06\n" in text and ".csparam max_step = 2.5000e-09\n" in text
    assert ".param corr_level = 1\n" in adc_bench.inputs_piece("0 0", "0 0", 0, 1e-6)


def test_clock_edge_matches_the_schedule():
    text = adc_bench.inputs_piece("0 0", "0 0", 0, 1e-6)
    delay, rise, _, width, period = (float(word) for word in text.split("pulse(0 {vdd} ")[1].split(")")[0].split())
    assert delay + rise / 2 == pytest.approx(schedule.FIRST_EDGE)
    assert period == pytest.approx(schedule.CLOCK) and width + rise == pytest.approx(schedule.CLOCK / 2)


@pytest.mark.parametrize("text, seconds", [("5n", 5e-9), ("2.5n", 2.5e-9), ("2.5e-9", 2.5e-9)])
def test_time_step_reads_nanoseconds(text, seconds):
    assert adc_bench.time_step(text) == pytest.approx(seconds)


@pytest.mark.parametrize("text", ["", "5 ns", "fast"])
def test_a_garbled_time_step_fails(text):
    with pytest.raises(adc_bench.BenchError):
        adc_bench.time_step(text)


def test_probes_are_filled_in_once():
    text = adc_bench.deck(["print @c.xadc.c1[capacitance]"])
    assert text.count("print @c.xadc.c1[capacitance]\n") == 1
    assert text.index("print @c.xadc.c1") > text.index("wrdata supply.txt")


def test_agreement_is_the_largest_difference_of_corrected_values():
    conversions = [(0, 512, 1024, 0.25), (0, 100, 200, -412.0), (0, 900, 1800, 388.5)]
    assert adc_bench.agreement_figures([0.25, -411.5, 387.5], conversions)["model_error_lsb"] == pytest.approx(1.0)
    assert adc_bench.agreement_figures([-0.75, -412.0, 388.5], conversions)["model_error_lsb"] == pytest.approx(1.0)
    assert adc_bench.agreement_figures([0.25, -412.0, 388.5], conversions)["model_error_lsb"] == 0


@pytest.mark.parametrize("model", [[], [0.0, 1.0, 2.0, 3.0]])
def test_agreement_needs_a_model_value_for_each_conversion(model):
    with pytest.raises(adc_bench.BenchError):
        adc_bench.agreement_figures(model, [(0, 512, 1024, 0.0)] * 3)
