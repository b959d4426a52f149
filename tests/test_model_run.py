import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rufsar import capacitance, ctrl_log, model_run, schedule

UNIT = 2.645e-15


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model"))


def lsb(config):
    return model_run.gain(config) * config.vref / 512


# Configuration file

def test_configuration_reads_back(tmp_path):
    config = model_run.ideal_config()
    config.coupling[("bot_n3", "top_p")] = 0.1e-15
    config.charge = [(0.0, -1e-14, -2e-14), (0.6, 0.0, 0.0), (1.2, 1.5e-14, 2.5e-14)]
    config.a2, config.a3, config.offset, config.noise, config.seed = 1e-3, -2e-3, 1e-3, 2e-4, 7
    config.ktc, config.temperature = True, 85.0
    again = model_run.Config.read(config.write(tmp_path / "model.cfg"))
    assert again.coupling[("bot_n3", "top_p")] == 0.1e-15
    assert again.coupling[("bot_p9", "top_p")] == 256 * UNIT
    assert again.coupling[("bot_p9", "top_n")] == 0.0
    assert again == model_run.Config(**{**config.__dict__, "coupling": again.coupling})
    assert {key: value for key, value in again.coupling.items() if value} == config.coupling


def test_ideal_array_has_its_units():
    config = model_run.ideal_config(unit=2e-15, top=0.1e-12)
    assert config.coupling[("bot_p0", "top_p")] == config.coupling[("bot_p1", "top_p")] == 2e-15
    assert config.coupling[("bot_n9", "top_n")] == 512e-15
    assert sum(config.coupling.values()) == pytest.approx(2 * 1024e-15)
    assert capacitance.error_codes(config.coupling) == {bit: 0.0 for bit in range(4, 10)}


@pytest.mark.parametrize("charge", [[(0.0, 0, 0)], [(0.0, 0, 0), (0.5, 0, 0), (0.6, 0, 0)], [(0.6, 0, 0), (0.0, 0, 0)]])
def test_charge_table_needs_an_even_rising_grid(tmp_path, charge):
    config = model_run.ideal_config()
    config.charge = charge
    with pytest.raises(model_run.ModelError):
        config.write(tmp_path / "model.cfg")


def test_unknown_nets_are_refused(tmp_path):
    config = model_run.ideal_config()
    config.coupling[("bot_p10", "top_p")] = 1e-15
    with pytest.raises(model_run.ModelError):
        config.write(tmp_path / "model.cfg")


@pytest.mark.parametrize("change", [lambda text: text.replace("end\n", ""), lambda text: text.replace("vcm 0.6", "vcm x"),
                                    lambda text: text.replace("ground", "grund"), lambda text: text.replace("vref 1.2\n", ""),
                                    lambda text: text.replace("cap p 3", "cap q 3")])
def test_garbled_configuration_fails(tmp_path, change):
    path = model_run.ideal_config().write(tmp_path / "model.cfg")
    path.write_text(change(path.read_text()))
    with pytest.raises(model_run.ModelError):
        model_run.Config.read(path)


def test_preload_in_thirty_seconds_of_an_lsb():
    assert model_run.preload_text({9: 0.25, 8: -0.125, 7: 0, 6: 1 / 32, 5: 0, 4: -1}, -3.5) == "8 -4 0 1 0 -32 -112\n"
    with pytest.raises(model_run.ModelError):
        model_run.preload_text({9: 0.1, 8: 0, 7: 0, 6: 0, 5: 0, 4: 0}, 0)


# The model in Icarus

def test_nominal_array_converts_the_dc_points(vvp, tmp_path):
    config = model_run.ideal_config()
    differential = schedule.dc_inputs(schedule.full_scale(1.2, 512 * UNIT))
    log = model_run.run(vvp, tmp_path, "nominal", config, differential, cal_avg=0)
    errors, offset = ctrl_log.calibration(log)
    assert errors == {bit: 0.0 for bit in range(4, 10)}
    assert abs(offset) <= 0.25
    values = [value for _, _, _, value in model_run.conversions(log, len(differential))]
    ideal = [value / lsb(config) for value in differential]
    assert values == pytest.approx(ideal, abs=1.0)
    codes = [code for _, code, _, _ in model_run.conversions(log, len(differential))]
    assert codes == pytest.approx([value + 512 for value in ideal], abs=1.0)


def test_schedule_known_answers():
    # K = 1: 12 sub-measurements of 10 edges, 16 edges at vcm and one offset conversion of 16
    assert schedule.calibration_edges(0) == 152
    assert schedule.cal_done_edge(0) == schedule.conversion_start(0) == 151
    assert schedule.sampling_instant(0) == 155 and schedule.conversion_end(0) == 167
    assert schedule.error_code_edge(9) == 20 and schedule.error_code_edge(4) == 120
    assert schedule.sub_measurement_start(9, "n") == 9 and schedule.offset_conversion_start(0) == 135
    # K = 16
    assert schedule.cal_done_edge(2) == 2191 and schedule.conversion_start(1, 2) == 2207
    assert schedule.error_code_edge(9, 2) == 320 and schedule.error_code_edge(8, 2) == 640
    assert schedule.sub_measurement_start(9, "n", 0, 2) == 159 and schedule.sub_measurement_start(8, "p", 15, 2) == 469
    assert schedule.offset_conversion_start(15, 2) == 2175


@pytest.mark.parametrize("arguments", [(3, "p", 0, 0), (10, "p", 0, 0), (9, "x", 0, 0), (9, "p", 1, 0), (9, "p", -1, 2)])
def test_a_sub_measurement_outside_the_phase_fails(arguments):
    with pytest.raises(ValueError):
        schedule.sub_measurement_start(*arguments)


@pytest.mark.parametrize("averaging", [0, 1])
def test_results_come_on_the_schedule(vvp, tmp_path, averaging):
    log = model_run.run(vvp, tmp_path, "times", model_run.ideal_config(), [0.0, 0.1, -0.1], cal_avg=averaging)
    times = [time for time, _, _, _ in model_run.conversions(log, 3)]
    due = [schedule.edge(schedule.conversion_end(number, averaging)) for number in range(3)]
    assert times == pytest.approx(due, abs=1e-12)

    # Each error code is printed at the edge that stores it, bit 9 first, and the offset at cal_done
    lines = re.findall(r"(?m)^rufsar_error bit (\d+) time_ns (\S+) ", log)
    assert [int(bit) for bit, _ in lines] == list(range(9, 3, -1))
    assert [float(time) * 1e-9 for _, time in lines] == pytest.approx(
        [schedule.edge(schedule.error_code_edge(bit, averaging)) for bit in range(9, 3, -1)], abs=1e-12)
    cal_time = float(re.search(r"(?m)^rufsar_cal time_ns (\S+) ", log)[1]) * 1e-9
    assert cal_time == pytest.approx(schedule.edge(schedule.cal_done_edge(averaging)), abs=1e-9)


def test_one_extra_unit_on_bit_9_gives_its_error_codes(vvp, tmp_path):
    # The residues sit on decision thresholds, so comparator noise at K = 64 dithers them
    config = model_run.ideal_config()
    config.coupling[("bot_p9", "top_p")] += UNIT
    config.noise = 1e-3
    errors, _ = ctrl_log.calibration(model_run.run(vvp, tmp_path, "skew", config, [0.0], cal_avg=3))
    expected = {9: 0.25, 8: -0.125, 7: -0.0625, 6: -0.03125, 5: -0.015625, 4: -0.0078}
    assert capacitance.error_codes(config.coupling) == pytest.approx(expected, abs=0.002)
    assert errors == pytest.approx(expected, abs=0.07)


def test_a_short_msb_reads_negative(vvp, tmp_path):
    config = model_run.ideal_config()
    config.coupling[("bot_p8", "top_p")] -= 3 * UNIT
    config.coupling[("bot_n8", "top_n")] -= 3 * UNIT
    config.offset = 1e-6
    errors, _ = ctrl_log.calibration(model_run.run(vvp, tmp_path, "short", config, [0.0], cal_avg=0))
    reference = capacitance.error_codes(config.coupling)
    assert reference[8] == pytest.approx(125 * 512 / 509 - 128)
    assert errors == pytest.approx(reference, abs=0.2)


@pytest.mark.parametrize("offset_lsb", [3.0, -3.0])
def test_offset_sign(vvp, tmp_path, offset_lsb):
    config = model_run.ideal_config()
    config.offset = offset_lsb * lsb(config)
    log = model_run.run(vvp, tmp_path, "offset", config, [0.0, 0.1], cal_avg=0)
    _, offset = ctrl_log.calibration(log)
    assert offset == pytest.approx(offset_lsb, abs=0.25)
    shorted = model_run.conversions(log, 2)[0]
    assert shorted[3] == pytest.approx(0.0, abs=0.5)


def test_linear_charge_table_acts_as_a_load(vvp, tmp_path):
    differential = list(np.linspace(-0.9, 0.9, 7))
    loaded = model_run.ideal_config(top=0.15e-12)
    tabled = model_run.ideal_config(top=0.1e-12)
    tabled.charge = [(v, 50e-15 * (v - 0.6), 50e-15 * (v - 0.6)) for v in np.linspace(0.0, 1.2, 13)]
    assert model_run.gain(tabled) == pytest.approx(model_run.gain(loaded))
    first = model_run.run(vvp, tmp_path, "loaded", loaded, differential, cal_avg=0)
    second = model_run.run(vvp, tmp_path, "tabled", tabled, differential, cal_avg=0)
    assert model_run.conversions(first, 7) == model_run.conversions(second, 7)


def test_curved_charge_table_bends_the_transfer(vvp, tmp_path):
    differential = list(np.linspace(-0.9, 0.9, 7))
    config = model_run.ideal_config(top=0.1e-12)
    # An even term would move both plates alike, so the table's bend is odd about vcm
    config.charge = [(v, 50e-15 * (v - 0.6) + 100e-15 * (v - 0.6) ** 3, 50e-15 * (v - 0.6) + 100e-15 * (v - 0.6) ** 3)
                     for v in np.linspace(0.0, 1.2, 61)]
    straight = model_run.ideal_config(top=0.15e-12)
    bent = model_run.conversions(model_run.run(vvp, tmp_path, "bent", config, differential, cal_avg=0), 7)
    plain = model_run.conversions(model_run.run(vvp, tmp_path, "plain", straight, differential, cal_avg=0), 7)
    assert max(abs(a[3] - b[3]) for a, b in zip(bent, plain)) > 1.0


def test_sampler_coefficients_move_the_codes(vvp, tmp_path):
    differential = [0.0, 0.9, -0.9]
    config = model_run.ideal_config()
    config.offset = 1e-6
    plain = model_run.conversions(model_run.run(vvp, tmp_path, "plain", config, differential, cal_avg=0), 3)
    config.a2 = 0.01
    bent = model_run.conversions(model_run.run(vvp, tmp_path, "a2", config, differential, cal_avg=0), 3)
    # a2 d^2 adds 0.0081 V, about 3.9 LSB, to both ends
    for before, after in zip(plain[1:], bent[1:]):
        assert after[3] - before[3] == pytest.approx(0.01 * 0.81 / lsb(config), abs=0.6)


def test_noise_is_seeded(vvp, tmp_path):
    config = model_run.ideal_config()
    config.noise, config.ktc = 1e-3, True
    differential = list(np.linspace(-0.5, 0.5, 9))
    runs = []
    for name, seed in (("first", 1), ("again", 1), ("other", 2)):
        config.seed = seed
        runs.append(model_run.conversions(model_run.run(vvp, tmp_path, name, config, differential, cal_avg=0), 9))
    assert runs[0] == runs[1]
    assert [row[1:] for row in runs[0]] != [row[1:] for row in runs[2]]


def test_agreement_follows_the_preloaded_calibration(tmp_path):
    config = model_run.ideal_config()
    config.coupling[("bot_p9", "top_p")] -= 2 * UNIT
    config.coupling[("bot_n9", "top_n")] -= 2 * UNIT
    differential = schedule.dc_inputs(schedule.full_scale(1.2, 512 * UNIT))
    errors = {bit: round(32 * value) / 32 for bit, value in capacitance.error_codes(config.coupling).items()}
    assert errors == {9: -1.0, 8: 0.5, 7: 0.25, 6: 0.125, 5: 0.0625, 4: 0.03125}
    values = model_run.agreement_values(tmp_path, config.coupling, config.ground, [], errors, 2.5, differential, 1.2, 0.6)
    assert len(values) == len(differential)
    assert values[0] == pytest.approx(0.0, abs=0.5)
    step = lsb(config)
    assert values[1:] == pytest.approx([value / step for value in differential[1:]], abs=1.0)
    # Zero codes leave bit 9's missing LSB in the upper half
    wrong = model_run.agreement_values(tmp_path, config.coupling, config.ground, [], {bit: 0.0 for bit in errors}, 2.5,
                                       differential, 1.2, 0.6)
    assert max(abs(a - b) for a, b in zip(values, wrong)) >= 1.0


class Garbled(model_run.Config):
    def __init__(self, text):
        super().__init__(**model_run.ideal_config().__dict__)
        self.text = text

    def write(self, path):
        if self.text is None:
            return Path(path).with_suffix(".missing")
        Path(path).write_text(self.text)
        return Path(path)


@pytest.mark.parametrize("text", [None, "", "vref 1.2\nvcm 0.6\nground 1e-13 1e-13\n", "vref 1.2\nvcm x\nend\n",
                                  "vref 1.2\nvcm 0.6\nground 1e-13 1e-13\ncharge 3 0 0.6\n0 0\nend\n"])
def test_a_missing_or_garbled_configuration_stops_the_model(vvp, tmp_path, text):
    with pytest.raises(model_run.ModelError):
        model_run.run(vvp, tmp_path, "garbled", Garbled(text), [0.0], cal_avg=0)


@pytest.mark.parametrize("text", ["", "0.1\nx\n"])
def test_a_missing_or_garbled_input_stops_the_model(vvp, tmp_path, text):
    config = model_run.ideal_config().write(tmp_path / "model.cfg")
    (tmp_path / "inputs.txt").write_text(text)
    log = tmp_path / "inputs.log"
    process = subprocess.Popen(["vvp", "-n", str(vvp), f"+model_config={config}", f"+inputs={tmp_path / 'inputs.txt'}",
                                "+cal_avg=0", "+conversions=1", *model_run.timing_args()],
                               stdout=open(log, "w"), stderr=subprocess.STDOUT)
    with pytest.raises(model_run.ModelError):
        model_run.finish(process, log)
    assert "inputs" in log.read_text()


@pytest.mark.parametrize("missing", range(3))
def test_a_missing_clock_or_reset_time_stops_the_model(vvp, tmp_path, missing):
    config = model_run.ideal_config().write(tmp_path / "model.cfg")
    (tmp_path / "inputs.txt").write_text("0.0\n")
    timing = [arg for index, arg in enumerate(model_run.timing_args()) if index != missing]
    log = tmp_path / "timing.log"
    process = subprocess.Popen(["vvp", "-n", str(vvp), f"+model_config={config}", f"+inputs={tmp_path / 'inputs.txt'}",
                                "+cal_avg=0", "+conversions=1", *timing], stdout=open(log, "w"), stderr=subprocess.STDOUT)
    with pytest.raises(model_run.ModelError):
        model_run.finish(process, log)
    assert "reset_ns" in log.read_text()
