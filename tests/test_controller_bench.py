from pathlib import Path

import pytest

from rufsar import controller_bench, model_run
from rufsar.controller_bench import BenchError, Case

CASES = Path(__file__).parent / "cases"
SUMMARY = "case skew_k1 checks 400 failures 2\n"


def case(plan, name="skew_k1"):
    return Case(name, model_run.ideal_config(), plan)


def test_case_summary_counts_model_errors_as_failures():
    assert controller_bench.read_case((CASES / "controller_case.log").read_text(), "skew_k1") == (400, 3)


@pytest.mark.parametrize("text", [
    "",
    "config skew_k1 lsb_mV 2.1101\n",
    "case skew_k1 checks 4x0 failures 2\n",
    "case skew_k1 checks 400 failures -2\n",
    "case skew_k1 checks 400\n",
    SUMMARY * 2,
    SUMMARY.replace("skew_k1", "skew_k4"),
    "FATAL: tb/rufsar_ctrl_tb.sv:107: skew_k1.cfg: item cap has no value\n" + SUMMARY,
    "VVP ERROR: %cmp/u operand width mismatch\n" + SUMMARY,
])
def test_a_missing_or_garbled_summary_fails(text):
    with pytest.raises(BenchError):
        controller_bench.read_case(text, "skew_k1")


def test_minimum_checks_follow_the_schedule():
    # Four reset cycles, 151 cycles of calibration at K = 1 and 16 a conversion, two checks each
    plan = ["calibrate 0 0 4", "convert 0.0 1", "convert 0.1 0"]
    assert controller_bench.minimum_checks(plan) == 2 * (4 + 151 + 32)
    # At K = 4 the phase takes 12 x 4 x 10 + 16 + 4 x 16 - 1 cycles, here after a reset of one edge
    assert controller_bench.minimum_checks(["calibrate 1 0 1"]) == 2 * (1 + 559)


def test_calibrate_lines_carry_the_reset_length():
    assert controller_bench.calibrate(2) == "calibrate 2 0 4"
    assert controller_bench.calibrate(3, 37, reset_cycles=1) == "calibrate 3 37 1"


def test_minimum_checks_stop_at_an_interrupt():
    plan = ["calibrate 0 160 4", "convert 0.0 1", "convert 0.0 1", "calibrate 0 37 4", "calibrate 0 0 4"]
    assert controller_bench.minimum_checks(plan) == 2 * ((4 + 159) + (4 + 36) + (4 + 151))
    # An interrupt later than the plan reaches changes nothing
    assert controller_bench.minimum_checks(["calibrate 0 9999 4"]) == 2 * (4 + 151)


def test_fewer_checks_than_the_plan_needs_fail():
    plan = ["calibrate 0 0 4"]
    assert controller_bench.judge_case("case skew_k1 checks 310 failures 0\n", case(plan)) == (310, 0)
    with pytest.raises(BenchError):
        controller_bench.judge_case("case skew_k1 checks 309 failures 0\n", case(plan))


def test_reset_test_is_read():
    assert controller_bench.read_reset((CASES / "controller_reset.log").read_text()) == (608, 11)


@pytest.mark.parametrize("text", [
    "",
    "reset_checks = 608\n",
    "unknown_outputs = 0\n",
    "reset_checks = 608\nunknown_outputs = x\n",
    "reset_checks = 600\nunknown_outputs = 0\n",
    "reset_checks = 608\nunknown_outputs = 0\nunknown_outputs = 0\n",
    "FATAL: tb/rufsar_reset_tb.sv:54: give +reset_cycles=N and +run_cycles=N\nreset_checks = 608\nunknown_outputs = 0\n",
])
def test_a_missing_or_garbled_reset_test_fails(text):
    with pytest.raises(BenchError):
        controller_bench.read_reset(text)


def test_summary_adds_every_case_and_the_reset_test():
    expected = ["failures = 3", "unknown_outputs = 1", "checks = 638"]
    assert controller_bench.summary([(10, 0), (20, 3)], (608, 1)) == expected
    assert controller_bench.summary([(20, 3), (10, 0)], (608, 1)) == expected


def test_lsb_at_the_comparator_averages_both_sides():
    config = model_run.ideal_config(unit=2.645e-15, top=0.15e-12)
    array = 512 * 2.645e-15
    assert controller_bench.lsb_volts(config) == pytest.approx(1.2 * 2.645e-15 / (array + 0.15e-12), rel=1e-12)

    config.ground = {"top_p": 0.15e-12, "top_n": 0.45e-12}
    expected = 0.5 * 1.2 * 2.645e-15 * (1 / (array + 0.15e-12) + 1 / (array + 0.45e-12))
    assert controller_bench.lsb_volts(config) == pytest.approx(expected, rel=1e-12)


def test_offset_and_noise_are_set_in_lsb():
    config = controller_bench.array_config(offset_lsb=-3.0, noise_lsb=0.25)
    lsb = controller_bench.lsb_volts(config)
    assert config.offset == pytest.approx(-3.0 * lsb)
    assert config.noise == pytest.approx(0.25 * lsb)


def test_skewed_array_is_seeded_and_keeps_its_unit_counts():
    first, second = controller_bench.skewed_units(), controller_bench.skewed_units()
    assert first == second
    assert first["p"] != first["n"]
    for side in "pn":
        assert first[side][9] == pytest.approx(256, abs=5 * 0.03 * 16)
        assert first[side][0] == pytest.approx(1, abs=5 * 0.03)
