import re
from pathlib import Path

import pytest

from rufsar import sampler_bench

ROOT = Path(__file__).resolve().parent.parent
DRIVERS = (ROOT / "spice/rufsar_drivers.spice").read_text()
TOP = (ROOT / "spice/rufsar_adc.spice").read_text()

SLICE = """* small slice
.subckt rufsar_drivers_slice vdd vss vref vcm hi lo bot wcm=0.42
xilo vdd vss lo lo_b rufsar_drivers_inv
xhgate vdd vss ref_en ref_gate rufsar_drivers_inv wp=2
xlen vdd vss lo_b ref_on cm_on gnd_gate rufsar_drivers_nor3
xcen vdd vss ref_or_gnd ref_on gnd_on cm_gate rufsar_drivers_nor3
xcgate vdd vss cm_gate cm_gate_b rufsar_drivers_inv
xref bot ref_gate vref vref sky130_fd_pr__pfet_01v8 w=1 l=0.15
xgnd bot gnd_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ comment
xcmn bot cm_gate vcm vss sky130_fd_pr__nfet_01v8
+ w={wcm} l=0.15
xcmp bot cm_gate_b vcm vdd sky130_fd_pr__pfet_01v8 w={wcm} l=0.15
.ends rufsar_drivers_slice
.subckt rufsar_drivers vdd vss vref vcm hi_p9 lo_p9 bot_p9
xp9 vdd vss vref vcm hi_p9 lo_p9 bot_p9 rufsar_drivers_slice wcm=2
.ends rufsar_drivers
"""


# Held slice

def test_held_slice_keeps_the_switches_and_their_gate_drivers():
    lines = sampler_bench.held_slice(SLICE).splitlines()
    assert lines == [
        ".subckt rufsar_drivers_slice_held vdd vss vref vcm hi lo bot wcm=0.42",
        "xhgate vdd vss vss ref_gate rufsar_drivers_inv wp=2",
        "xlen vdd vss vdd vss vdd gnd_gate rufsar_drivers_nor3",
        "xcen vdd vss vss vss vss cm_gate rufsar_drivers_nor3",
        "xcgate vdd vss cm_gate cm_gate_b rufsar_drivers_inv",
        "xref bot ref_gate vref vref sky130_fd_pr__pfet_01v8 w=1 l=0.15",
        "xgnd bot gnd_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "xcmn bot cm_gate vcm vss sky130_fd_pr__nfet_01v8 w={wcm} l=0.15",
        "xcmp bot cm_gate_b vcm vdd sky130_fd_pr__pfet_01v8 w={wcm} l=0.15",
        ".ends rufsar_drivers_slice_held",
    ]


@pytest.mark.parametrize("change", [
    ("xcmp bot cm_gate_b", "xcmp bot cm_gate_x"),
    ("xgnd bot gnd_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ comment\n", ""),
    ("xcgate vdd vss cm_gate cm_gate_b rufsar_drivers_inv\n", ""),
    ("xhgate vdd vss ref_en ref_gate", "xhgate vdd vss ref_new ref_gate"),
    (" bot wcm=0.42", " out wcm=0.42"),
    ("xilo vdd", "rilo vdd"),
])
def test_held_slice_refuses_a_slice_it_does_not_know(change):
    assert change[0] in SLICE
    with pytest.raises(sampler_bench.BenchError):
        sampler_bench.held_slice(SLICE.replace(*change))


def test_held_drivers_use_the_held_slice():
    text = sampler_bench.held_drivers(SLICE)
    assert ".subckt rufsar_drivers_held vdd vss vref vcm hi_p9 lo_p9 bot_p9" in text
    assert "xp9 vdd vss vref vcm hi_p9 lo_p9 bot_p9 rufsar_drivers_slice_held wcm=2" in text


def test_held_top_of_the_project():
    text = sampler_bench.held_top(TOP, DRIVERS)
    assert text.count("rufsar_drivers_slice_held wref") == 10
    assert len(re.findall(r"(?m)^x[pn]\d .* rufsar_drivers_slice_held\b", text)) == 20
    slice_text = text[:text.index(".ends rufsar_drivers_slice_held")]
    assert slice_text.count("sky130_fd_pr__") == 4
    assert len(re.findall(r"(?m)^x\w+ .* rufsar_drivers_(inv|nor3)\b", slice_text)) == 4
    assert "rufsar_drivers_held\n" in text and ".subckt rufsar_adc_held vdd vss vref vcm" in text
    # every wire load of the top level stays
    assert text.count("\ncw_") == TOP.count("\ncw_") > 0
    assert "xsampler " in text and "xcdac " in text and "xcomparator " in text


def test_held_top_needs_the_drivers():
    with pytest.raises(sampler_bench.BenchError):
        sampler_bench.held_top(TOP.replace("+ rufsar_drivers\n", "+ rufsar_other\n"), DRIVERS)
    with pytest.raises(sampler_bench.BenchError):
        sampler_bench.held_top(TOP, DRIVERS.replace(".subckt rufsar_drivers_slice ", ".subckt rufsar_slice "))


# Deck

def test_held_deck_includes_the_netlist_and_the_held_top():
    text = sampler_bench.held_deck(sampler_bench.DECK.read_text(), "h.spice", "n.spice", "top.spice")
    assert '.include "h.spice"\n.include "n.spice"\n.include "top.spice"\n' in text
    assert "../spice" not in text
    assert "+ dec decb rufsar_adc_held\n" in text
    assert "while k < 128" in text


def test_held_deck_refuses_a_changed_deck():
    text = sampler_bench.DECK.read_text().replace("dec decb rufsar_adc", "dec decb rufsar_top")
    with pytest.raises(sampler_bench.BenchError):
        sampler_bench.held_deck(text, "h.spice", "n.spice", "top.spice")


# Figures

LOG = "".join(f"{name} = {value}\n" for name, value in zip(
    sampler_bench.DECK_FIGURES, ["0.9", "1.08", "150", "0", "99", "1.7", "1.6", "1.5", "0.95"]))


def test_deck_figures_take_the_last_line():
    values = sampler_bench.deck_figures("device_voltage_ratio = 2\n" + LOG)
    assert values["device_voltage_ratio"] == 0.95
    assert values["transistors_checked"] == 99


@pytest.mark.parametrize("log", [
    LOG.replace("max_vds_v = 1.5\n", ""),
    LOG.replace("failed_samples = 0", "failed_samples = 2"),
    LOG.replace("g = 0.9", "g = nan"),
    LOG.replace("ctop_ff = 150", "ctop_ff = x"),
    "",
])
def test_deck_figures_refuse_a_bad_log(log):
    with pytest.raises(sampler_bench.BenchError):
        sampler_bench.deck_figures(log)
