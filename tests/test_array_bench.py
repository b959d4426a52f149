import pytest

from rufsar import array_bench, capacitance

UNIT = 2.645e-15
PORTS = array_bench.PORTS


def netlist(dummies=2, coupling=()):
    """Extracted-style array with one device a capacitor and wiring capacitors between the named nets."""
    lines = [f".subckt rufsar_cdac {PORTS}"]
    for side in "pn":
        for bit in range(10):
            lines.append(f"X{side}{bit} top_{side} bot_{side}{bit} sky130_fd_pr__cap_mim_m3_1 l=1 w=1")
    lines += [f"Xd{index} vss vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1" for index in range(dummies)]
    lines += [f"Cw{index} {first} {second} 1e-16" for index, (first, second, _) in enumerate(coupling)]
    lines += ["Cwv top_p vss 5e-14", ".ends rufsar_cdac", ""]
    return "\n".join(lines)


def log(coupling=(), scale=None):
    lines = []
    for side in "pn":
        for bit in range(10):
            units = capacitance.units(bit) * (scale or {}).get((side, bit), 1)
            lines.append(f"@c.xcdac.x{side}{bit}.c1[capacitance] = {units * UNIT:e}")
    lines += [f"@c.xcdac.cw{index}[capacitance] = {units * UNIT:e}" for index, (_, _, units) in enumerate(coupling)]
    return "\n".join(lines)


def test_nominal_array():
    values = array_bench.figures(netlist(), log())
    assert values["msb_excess_lsb"] == pytest.approx(0, abs=1e-9)
    assert all(values[f"c{bit}_error_lsb"] == pytest.approx(0, abs=1e-9) for bit in range(4))
    assert values["mim_units"] == 20
    assert values["mim_devices"] == 22


def test_coupling_on_c2_p_reads_as_its_error():
    coupling = [("bot_p2", "top_p", 0.05)]
    values = array_bench.figures(netlist(coupling=coupling), log(coupling))
    assert values["c2_error_lsb"] == pytest.approx(512 * 2.05 / 512.05 - 2, abs=1e-9)
    assert values["c3_error_lsb"] == pytest.approx(4 - 512 * 4 / 512.05, abs=1e-9)
    assert values["msb_excess_lsb"] < 0


@pytest.mark.parametrize("worse", ["p", "n"])
def test_worse_side_is_taken_in_either_order(worse):
    better = "n" if worse == "p" else "p"
    coupling = [(f"bot_{worse}1", f"top_{worse}", 0.2), (f"bot_{better}1", f"top_{better}", 0.1)]
    values = array_bench.figures(netlist(coupling=coupling), log(coupling))
    assert values["c1_error_lsb"] == pytest.approx(512 * 1.2 / 512.2 - 1, abs=1e-9)


def test_coupling_to_the_bit9_bus_reads_as_msb_excess():
    # Half a unit from each top plate to its own bit-9 bus: C9 is 256.5 of 512.5 units, the rest and C0's
    # half step make 255.5, and the last half LSB takes 0.5 off the excess
    coupling = [("bot_p9", "top_p", 0.5), ("bot_n9", "top_n", 0.5)]
    values = array_bench.figures(netlist(coupling=coupling), log(coupling))
    assert values["msb_excess_lsb"] == pytest.approx(512 * (256.5 - 255.5) / 512.5 - 0.5, abs=1e-9)


def test_merged_units_lower_the_count():
    text = netlist().replace("Xp9 top_p bot_p9 sky130_fd_pr__cap_mim_m3_1 l=1 w=1",
                             "Xp9 top_p bot_p9 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=256")
    assert array_bench.figures(text, log())["mim_units"] == 20


def test_missing_value_or_array_fails():
    with pytest.raises(capacitance.NetlistError):
        array_bench.figures(netlist(), log().replace("@c.xcdac.xp0.c1", "@c.xcdac.xq0.c1"))
    with pytest.raises(capacitance.NetlistError):
        array_bench.figures(netlist().replace("rufsar_cdac", "other_array"), log())
    with pytest.raises(capacitance.NetlistError):
        array_bench.figures(netlist(), "ngspice printed nothing")


def test_bench_without_its_variables_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(array_bench.BenchError):
        array_bench.main()
