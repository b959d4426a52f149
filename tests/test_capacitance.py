from pathlib import Path

import pytest

from rufsar import capacitance

CASES = Path(__file__).parent / "cases"
UNIT = 2.645e-15


def array(extra=None, coupling=None):
    """{(bottom, top): farad} of a nominal 512-unit array a side, with optional changes in units."""
    matrix = {}
    for side in "pn":
        for bit in range(10):
            units = 1 if bit == 0 else 2 ** (bit - 1)
            matrix[(f"bot_{side}{bit}", f"top_{side}")] = units * UNIT
    for key, units in (extra or {}).items():
        matrix[key] = matrix.get(key, 0.0) + units * UNIT
    return matrix


def test_nominal_array_has_no_error():
    codes = capacitance.error_codes(array())
    assert all(abs(value) < 1e-9 for value in codes.values())
    assert capacitance.msb_excess(array()) == pytest.approx(0, abs=1e-9)


def test_mismatch_only_one_extra_unit_on_c9_p():
    # One extra unit on C_p,9 alone: E_9 = 0.25, E_8 = -0.125, E_7 = -0.0625 LSB (to 0.5%)
    codes = capacitance.error_codes(array({("bot_p9", "top_p"): 1}))
    assert codes[9] == pytest.approx(0.25, abs=0.002)
    assert codes[8] == pytest.approx(-0.125, abs=0.001)
    assert codes[7] == pytest.approx(-0.0625, abs=0.001)


def test_mismatch_only_sign_and_side():
    short = capacitance.error_codes(array({("bot_n8", "top_n"): -2}))
    assert short[8] == pytest.approx((128 + 512 * 126 / 510) / 2 - 128, abs=1e-6)
    assert short[8] < 0 < short[7]


def test_coupling_only_top_to_bit9_bus():
    # 2 units of coupling from each top plate to its own bit-9 bus: E_9 near +1, a 2 LSB dead band
    coupled = array({("bot_p9", "top_p"): 2, ("bot_n9", "top_n"): 2})
    codes = capacitance.error_codes(coupled)
    assert codes[9] == pytest.approx(512 * 258 / 514 - 256, abs=1e-6)
    assert codes[8] == pytest.approx(512 * 128 / 514 - 128, abs=1e-6)
    assert capacitance.msb_excess(coupled) == pytest.approx(1.99, abs=0.01)


def test_coupling_to_the_other_side_counts_negative():
    crossed = capacitance.error_codes(array({("bot_n9", "top_p"): 2, ("bot_p9", "top_n"): 2}))
    assert crossed[9] < -0.9


def test_skewed_units_on_vcm_are_not_weights():
    # Two units of C9 a side on vcm: the controller's normalization gives E_9 = -1 and E_8 = +0.5
    skewed = array({("bot_p9", "top_p"): -2, ("bot_n9", "top_n"): -2})
    codes = capacitance.error_codes(skewed)
    assert codes[9] == pytest.approx(-1.0, abs=0.01)
    assert codes[8] == pytest.approx(0.5, abs=0.01)
    # A short MSB leaves no dead band
    assert capacitance.msb_excess(skewed) == pytest.approx(0, abs=0.01)


def test_excess_picks_the_worst_msb_in_either_order():
    high9 = capacitance.msb_excess(array({("bot_p9", "top_p"): 1, ("bot_n9", "top_n"): 1}))
    high5 = capacitance.msb_excess(array({("bot_p5", "top_p"): 1, ("bot_n5", "top_n"): 1}))
    both = capacitance.msb_excess(array({("bot_p9", "top_p"): 1, ("bot_n9", "top_n"): 1, ("bot_p5", "top_p"): 3, ("bot_n5", "top_n"): 3}))
    assert high9 == pytest.approx(1.0, abs=0.01)
    assert high5 == pytest.approx(1.0, abs=0.01)
    assert both == pytest.approx(3.0, abs=0.05)


def test_walk_names_nets_and_devices_as_ngspice_does():
    caps = capacitance.capacitors((CASES / "small_top.spice").read_text(), "xadc vss vcm sel small_top")
    assert ("c.xadc.xarray.xcp1.c1", "top_p", "bot_p1") in caps
    assert ("c.xadc.xarray.xcn1.c1", "top_n", "bot_n1") in caps
    assert ("c.xadc.cw_top_p", "top_p", "vss") in caps
    assert ("c.xadc.xhidden.cinner", "top_p", "vcm") in caps
    assert ("c.xadc.cw_couple", "top_p", "bot_n1") in caps
    assert len(caps) == 5


def test_probed_values_are_read_by_name():
    values = capacitance.evaluated_values((CASES / "probes.log").read_text())
    assert values["c.xadc.xcdac.xcn9_0.c1"] == 2.639e-15
    assert values["c.xadc.xcdac.xcp0_0.c1"] == 2.645e-15
    assert len(values) == 4


def test_probes_ask_only_for_capacitors_between_the_plates():
    caps = capacitance.capacitors((CASES / "small_top.spice").read_text(), "xadc vss vcm sel small_top")
    assert sorted(capacitance.probes(caps)) == [
        "print @c.xadc.cw_couple[capacitance]",
        "print @c.xadc.xarray.xcn1.c1[capacitance]",
        "print @c.xadc.xarray.xcp1.c1[capacitance]",
    ]


def test_matrix_sums_parallel_capacitors_and_keeps_only_bottom_to_top():
    caps = [("c1", "top_p", "bot_p9"), ("c2", "bot_p9", "top_p"), ("c3", "top_p", "vss"), ("c4", "bot_n1", "top_p")]
    matrix = capacitance.coupling_matrix(caps, {"c1": 1e-15, "c2": 2e-15, "c3": 5e-15, "c4": 7e-15})
    assert matrix.keys() == {("bot_p9", "top_p"), ("bot_n1", "top_p")}
    assert matrix[("bot_p9", "top_p")] == pytest.approx(3e-15)
    assert matrix[("bot_n1", "top_p")] == pytest.approx(7e-15)


@pytest.mark.parametrize("text", ["no values here", "@c.xadc.xcdac.xcp0_0.c1[capacitance] = 2.6x-15\n"])
def test_garbled_probe_output_fails(text):
    with pytest.raises(capacitance.NetlistError):
        capacitance.evaluated_values(text)


def test_missing_value_or_subcircuit_fails():
    with pytest.raises(capacitance.NetlistError):
        capacitance.coupling_matrix([("c1", "top_p", "bot_p9")], {})
    with pytest.raises(capacitance.NetlistError):
        capacitance.capacitors("* nothing\n", "xadc a b rufsar_adc")
    with pytest.raises(capacitance.NetlistError):
        capacitance.capacitors(".subckt a x\nc1 x 0 1f\n", "xa x a")


EXTRACTED_TOP = ("xcdac top_p top_n " + " ".join(f"bot_{side}{bit}" for side in "pn" for bit in range(9, -1, -1))
                 + " vss rufsar_cdac")


def test_extracted_netlist_gives_wiring_capacitors_by_ngspice_name():
    caps = capacitance.capacitors((CASES / "extracted_array.spice").read_text(), EXTRACTED_TOP)
    assert ("c.xcdac.x0.c1", "top_p", "bot_p9") in caps
    assert ("c.xcdac.cw0", "bot_p1", "top_p") in caps
    assert ("c.xcdac.cw3", "bot_n9", "top_p") in caps
    assert ("c.xcdac.cw2", "top_p", "untied_substrate") in caps
    assert ("c.xcdac.cw5", "bot_p1", "0") in caps
    assert len(caps) == 11
    assert sorted(capacitance.probes(caps)) == [
        "print @c.xcdac.cw0[capacitance]",
        "print @c.xcdac.cw3[capacitance]",
        "print @c.xcdac.x0.c1[capacitance]",
        "print @c.xcdac.x1.c1[capacitance]",
        "print @c.xcdac.x3.c1[capacitance]",
        "print @c.xcdac.x4.c1[capacitance]",
    ]


def test_extracted_wiring_adds_to_the_mim_between_the_same_nets():
    caps = capacitance.capacitors((CASES / "extracted_array.spice").read_text(), EXTRACTED_TOP)
    values = {"c.xcdac.x0.c1": 2e-15, "c.xcdac.x1.c1": 1e-15, "c.xcdac.x3.c1": 3e-15, "c.xcdac.x4.c1": 1e-15,
              "c.xcdac.cw0": 0.5e-15, "c.xcdac.cw3": 0.25e-15}
    matrix = capacitance.coupling_matrix(caps, values)
    assert matrix[("bot_p1", "top_p")] == pytest.approx(1.5e-15)
    assert matrix[("bot_n9", "top_p")] == pytest.approx(0.25e-15)
    assert ("bot_p9", "bot_p1") not in matrix


def test_mim_count_takes_each_instance_once_and_dummies_apart():
    text = (CASES / "extracted_array.spice").read_text()
    assert capacitance.mim_devices(text, "rufsar_cdac") == (4, 1)


@pytest.mark.parametrize("card", ["X9 top_p sky130_fd_pr__cap_mim_m3_1 l=1 w=1", "X9 top_p bot_p1 vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1"])
def test_mim_with_wrong_nodes_fails(card):
    text = (CASES / "extracted_array.spice").read_text().replace(".ends", card + "\n.ends")
    with pytest.raises(capacitance.NetlistError):
        capacitance.mim_devices(text, "rufsar_cdac")


def test_mim_count_of_a_missing_cell_fails():
    with pytest.raises(capacitance.NetlistError):
        capacitance.mim_devices((CASES / "extracted_array.spice").read_text(), "rufsar_cdac_skew")


def test_capacitor_errors_of_each_side_in_either_order():
    # Half a unit extra on C1 p: its weight is 512 * 1.5 / 512.5; a quarter unit on C2 n
    errors = capacitance.capacitor_errors(array({("bot_p1", "top_p"): 0.5, ("bot_n2", "top_n"): 0.25}))
    assert errors["p", 1] == pytest.approx(512 * 1.5 / 512.5 - 1, abs=1e-9)
    assert errors["n", 2] == pytest.approx(512 * 2.25 / 512.25 - 2, abs=1e-9)
    assert errors["p", 2] == pytest.approx(512 * 2 / 512.5 - 2, abs=1e-9)
    assert errors["n", 0] == pytest.approx(512 / 512.25 - 1, abs=1e-9)
    assert set(errors) == {(side, bit) for side in "pn" for bit in range(4)}
