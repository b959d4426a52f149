import math
from pathlib import Path

import numpy as np
import pytest

from rufsar import capacitance, model_bench, model_run

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def held(samples, cycles, amplitude, a2, a3, phase=0.4):
    d = amplitude * np.cos(2 * np.pi * cycles * np.arange(samples) / samples + phase)
    return 0.01 + d + a2 * d**2 + a3 * d**3


# Sampler harmonics

@pytest.mark.parametrize("a2, a3", [(0.02, -0.01), (-0.02, 0.01), (0.0, 0.03)])
def test_harmonics_carry_their_signs(a2, a3):
    values = model_bench.harmonics(held(32, 15, 0.5, a2, a3), 15)
    assert values["amplitude"] == pytest.approx(0.5 + 0.75 * a3 * 0.5**3, rel=1e-9)
    assert values["hd2"] == pytest.approx(a2 * 0.5**2 / 2 / values["amplitude"], rel=1e-9, abs=1e-12)
    assert values["hd3"] == pytest.approx(a3 * 0.5**3 / 4 / values["amplitude"], rel=1e-9, abs=1e-12)


def test_nonlinearity_gives_back_the_coefficients():
    a2, a3 = model_bench.nonlinearity(model_bench.harmonics(held(32, 15, 1.0, 3e-3, -2e-3), 15))
    assert a2 == pytest.approx(3e-3, rel=0.01)
    assert a3 == pytest.approx(-2e-3, rel=0.01)


def test_harmonic_in_quadrature_keeps_its_size():
    n = np.arange(32)
    samples = np.cos(2 * np.pi * 15 * n / 32) + 1e-3 * np.sin(2 * 2 * np.pi * 15 * n / 32)
    assert abs(model_bench.harmonics(samples, 15)["hd2"]) == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("samples, cycles", [(np.ones(32), 15), (held(32, 16, 0.5, 0, 0), 16),
                                             (held(32, 8, 0.5, 0, 0), 8), (np.full(32, np.nan), 15),
                                             (np.ones(4), 1)])
def test_harmonics_refuse_a_bad_record(samples, cycles):
    with pytest.raises(model_bench.BenchError):
        model_bench.harmonics(samples, cycles)


# Worst of the seeds

@pytest.mark.parametrize("results", [{1: 57.0, 2: 55.5, 3: 58.0}, {3: 58.0, 2: 55.5, 1: 57.0}])
def test_worst_seed_in_either_order(results):
    assert model_bench.worst(results) == (2, 55.5)


@pytest.mark.parametrize("results", [{}, {1: 57.0, 2: math.nan}])
def test_worst_seed_needs_finite_results(results):
    with pytest.raises(model_bench.BenchError):
        model_bench.worst(results)


# SNDR of a log

def code_log(codes):
    return "".join(f"rufsar_code time_ns {1000.0 * (n + 1):.3f} code {code} code_raw {2 * code} corrected_32 0\n"
                   for n, code in enumerate(codes))


def test_sndr_of_an_ideal_ten_bit_tone():
    differential = np.array(model_bench.tone(1.0))
    codes = np.clip(np.floor(differential * 512 + 512), 0, 1023).astype(int)
    sndr, read = model_bench.sndr_of("rufsar_cal line\n" + code_log(codes))
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.3)
    assert list(read) == list(codes)


def test_sndr_takes_the_last_conversions():
    codes = np.clip(np.floor(np.array(model_bench.tone(1.0)) * 512 + 512), 0, 1023).astype(int)
    sndr, _ = model_bench.sndr_of(code_log([0, 1023, 0] + list(codes)))
    assert sndr > 59


def test_uncorrected_codes_are_the_upper_bits_of_code_raw():
    codes = np.clip(np.floor(np.array(model_bench.tone(1.0)) * 512 + 512), 0, 1023).astype(int)
    # code held at mid-scale, code_raw carries the tone with its lowest bit set
    log = "".join(f"rufsar_code time_ns {1000.0 * (n + 1):.3f} code 512 code_raw {2 * code + 1} corrected_32 0\n"
                  for n, code in enumerate(codes))
    sndr, read = model_bench.sndr_of(log, uncorrected=True)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.3)
    assert list(read) == list(codes)
    with pytest.raises((model_bench.BenchError, ValueError)):
        model_bench.sndr_of(log)


def test_corrected_codes_ignore_code_raw():
    codes = np.clip(np.floor(np.array(model_bench.tone(1.0)) * 512 + 512), 0, 1023).astype(int)
    log = "".join(f"rufsar_code time_ns {1000.0 * (n + 1):.3f} code {code} code_raw 1024 corrected_32 0\n"
                  for n, code in enumerate(codes))
    _, read = model_bench.sndr_of(log)
    assert list(read) == list(codes)
    with pytest.raises((model_bench.BenchError, ValueError)):
        model_bench.sndr_of(log, uncorrected=True)


@pytest.mark.parametrize("text", ["", code_log([512] * 100), code_log(range(1024)).replace("code 17 ", "code x ")])
def test_sndr_of_a_short_or_garbled_log_fails(text):
    with pytest.raises((model_bench.BenchError, model_run.ModelError, ValueError)):
        model_bench.sndr_of(text)


def test_tone_is_one_db_below_full_scale():
    values = np.array(model_bench.tone(1.08))
    assert len(values) == 1024
    assert np.max(np.abs(values)) == pytest.approx(1.08 * 10 ** (-1 / 20), rel=1e-4)


# Top-plate loads

def test_loads_are_the_array_and_wiring_only():
    caps = capacitance.capacitors((CASES / "model_top.spice").read_text(), "xtop vss vcm model_top")
    values = {name: 1.0 for name, _, _ in caps}
    loads = model_bench.top_loads(caps, values)
    # top_p: cw1, cw2 and cw_top_p, and cw4 counted twice; cjunction is the sampler's own
    assert loads == {"top_p": 5.0, "top_n": 4.0}
    assert "print @c.xtop.xsampler.cjunction[capacitance]" not in model_bench.load_probes(caps)


def test_loads_need_every_value():
    caps = capacitance.capacitors((CASES / "model_top.spice").read_text(), "xtop vss vcm model_top")
    with pytest.raises(model_bench.BenchError):
        model_bench.top_loads(caps, {"c.xtop.cw_top_p": 15e-15})


def test_mim_draws_are_seeded_and_scaled():
    values = {f"c.x{index}.c1": 2e-15 for index in range(2000)}
    values["c.wire"] = 1e-15
    units = sorted(name for name in values if name.endswith(".c1"))
    first = model_bench.drawn_values(values, units, 0.01, 3)
    assert first == model_bench.drawn_values(values, units, 0.01, 3)
    assert first != model_bench.drawn_values(values, units, 0.01, 4)
    assert first["c.wire"] == 1e-15
    spread = np.std([first[name] / 2e-15 - 1 for name in units])
    assert spread == pytest.approx(0.01, rel=0.1)


# Charge table

def test_charge_table_from_the_integrators():
    table = model_bench.read_charge(CASES / "model_charge.txt", 0.6, points=5)
    assert [point[0] for point in table] == pytest.approx([0.0, 0.3, 0.6, 0.9, 1.2])
    assert [point[1] for point in table] == pytest.approx([-24e-15, -12e-15, 0.0, 12e-15, 24e-15])
    # top_n ramps down with 70, 60, 50 and 35 fF from 0 V up
    assert [point[2] for point in table] == pytest.approx([-39e-15, -18e-15, 0.0, 15e-15, 25.5e-15])


def test_charge_table_refuses_a_falling_charge(tmp_path):
    text = (CASES / "model_charge.txt").read_text().replace("-0.0", "0.0")
    (tmp_path / "charge.txt").write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_charge(tmp_path / "charge.txt", 0.6, points=5)


@pytest.mark.parametrize("text", ["", "1 2 3\n", "0 0 0 0 0 0 0 x\n"])
def test_charge_table_refuses_a_garbled_file(tmp_path, text):
    (tmp_path / "charge.txt").write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_charge(tmp_path / "charge.txt", 0.6)


def test_gain_includes_the_table_slope():
    config = model_run.ideal_config(unit=2e-15, top=0.1e-12)
    assert model_run.gain(config) == pytest.approx(1.024 / 1.124)
    config.charge = [(0.0, -24e-15, -24e-15), (0.6, 0.0, 0.0), (1.2, 30e-15, 30e-15)]
    assert model_run.gain(config) == pytest.approx(1.024 / 1.174)


# Sampler copy and figures

def test_sampler_copy_has_its_own_tone_and_count():
    text = model_bench.sampler_deck((ROOT / "benches/sampler.sp").read_text(), "h.spice", "n.spice", "top.spice")
    assert "{15/32*fs}" in text
    assert "while k < 32" in text and text.count("vector(32)") == 3
    assert '.include "h.spice"\n.include "n.spice"\n.include "top.spice"\n' in text
    assert "../spice" not in text


def test_sampler_copy_refuses_a_changed_deck():
    text = (ROOT / "benches/sampler.sp").read_text().replace("while k < 128", "while k < 64")
    with pytest.raises(model_bench.BenchError):
        model_bench.sampler_deck(text, "h.spice", "n.spice", "top.spice")


@pytest.mark.parametrize("log", ["", "g = nan\n", "g = x\n", "gain = 1\n"])
def test_a_missing_figure_fails(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.figure(log, "g")


def test_figure_takes_the_last_line():
    assert model_bench.figure("g = 0.5\ng = 0.9\n", "g") == 0.9
