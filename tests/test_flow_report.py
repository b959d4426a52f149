from pathlib import Path

import pytest

from rufsar import flow_report
from rufsar.flow_report import ReportError

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def texts():
    return [read(f"flow_{name}") for name in ("slow.rpt", "fast.rpt", "typical.rpt", "drc.rpt", "activity.log")]


def test_slack_known_answers():
    assert flow_report.worst_slack(read("flow_slow.rpt"), "setup") == pytest.approx(2.655)
    assert flow_report.worst_slack(read("flow_slow.rpt"), "hold") == pytest.approx(1.266)
    assert flow_report.worst_slack(read("flow_fast.rpt"), "setup") == pytest.approx(11.9)


def test_violated_slack_keeps_its_sign_and_is_the_worst():
    assert flow_report.worst_slack(read("flow_fast.rpt"), "hold") == pytest.approx(-0.07)


def test_worst_corner_in_both_orders():
    assert flow_report.worst_of({"slow": 2.655, "fast": 11.9}) == ("slow", 2.655)
    assert flow_report.worst_of({"fast": 11.9, "slow": 2.655}) == ("slow", 2.655)
    assert flow_report.worst_of({"slow": 1.266, "fast": -0.07}) == ("fast", -0.07)
    assert flow_report.worst_of({"fast": -0.07, "slow": 1.266}) == ("fast", -0.07)


def test_figures_from_the_cases():
    values, setup_corner, hold_corner = flow_report.figures(*texts())
    assert (setup_corner, hold_corner) == ("slow", "fast")
    assert values["setup_slack_ns"] == pytest.approx(2.655)
    assert values["hold_slack_ns"] == pytest.approx(-0.07)
    assert values["route_violations"] == 2
    assert values["power_uw"] == pytest.approx(421.4714)
    assert values["cells"] == 4989
    assert values["area_um2"] == pytest.approx(36153)
    assert values["activity_annotated_pct"] == pytest.approx(100 * 14070 / 14079)
    assert values["activity_conversions"] == 64


def test_swapped_corner_reports_follow_their_names():
    slow, fast, *rest = texts()
    values, setup_corner, hold_corner = flow_report.figures(fast, slow, *rest)
    assert (setup_corner, hold_corner) == ("fast", "slow")
    assert values["setup_slack_ns"] == pytest.approx(2.655)
    assert values["hold_slack_ns"] == pytest.approx(-0.07)


def test_clean_drc_report_is_zero():
    assert flow_report.route_violations("") == 0
    assert flow_report.route_violations("\n") == 0


def test_main_prints_figures(capsys):
    args = []
    for name, file in (("slow", "slow.rpt"), ("fast", "fast.rpt"), ("typical", "typical.rpt"),
                       ("drc", "drc.rpt"), ("activity", "activity.log")):
        args += [f"--{name}", str(CASES / f"flow_{file}")]
    assert flow_report.main(args) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 2" in lines
    assert "setup_slack_ns = 2.655" in lines
    assert "hold_slack_ns = -0.070" in lines
    assert "power_uw = 421.471" in lines


def test_missing_file_fails(tmp_path, capsys):
    args = []
    for name, file in (("slow", "slow.rpt"), ("fast", "fast.rpt"), ("typical", "typical.rpt"),
                       ("drc", "drc.rpt"), ("activity", "activity.log")):
        args += [f"--{name}", str(CASES / f"flow_{file}")]
    args[args.index("--drc") + 1] = str(tmp_path / "absent.rpt")
    assert flow_report.main(args) == 1
    assert "absent.rpt" in capsys.readouterr().err


def test_garbled_inputs_fail():
    slow, fast, typical, drc, activity = texts()
    garbled = [
        (slow.replace("2.655   slack (MET)", "2.655   slack (VIOLATED)"), fast, typical, drc, activity),
        (slow.replace("slack (MET)", "slack"), fast, typical, drc, activity),
        (slow.replace("== hold", "== hld"), fast, typical, drc, activity),
        (slow, fast.replace("== setup\n", "== setup\nNo paths found.\n"), typical, drc, activity),
        (slow.replace("== check_setup\n", "== check_setup\nWarning: There is 1 unconstrained endpoint.\n"),
         fast, typical, drc, activity),
        (slow, fast, typical.replace("4.214714e-04 100.0%", "4.214714e-03 100.0%"), drc, activity),
        (slow, fast, typical.replace("Total                3.325776e-04", "Total                3.3x5776e-04"),
         drc, activity),
        (slow, fast, typical.replace("== drc written\n", ""), drc, activity),
        (slow, fast, typical.replace("  Total                                 13011   82454.08\n", ""), drc, activity),
        (slow, fast, typical.replace("Fill cell                              8022", "Fill cell                              8021")
         .replace("46300.66", "4630.66"), drc, activity),
        (slow, fast, typical.replace("vcd         14070", "vcd         0"), drc, activity),
        (slow, fast, typical, "Short at met1\n" + drc, activity),
        (slow, fast, typical, drc, activity.replace("64 results", "63 results")),
        (slow, fast, typical, drc, ""),
    ]
    for case in garbled:
        with pytest.raises(ReportError):
            flow_report.figures(*case)


def test_check_drc_is_reported_beside_the_router_count():
    slow, fast, typical, drc, activity = texts()
    violation = "violation type: NS Metal\n\tsrcs: net:_2245_\n\tbbox = (1, 2) - (3, 4) on Layer li1\n"
    values, _, _ = flow_report.figures(slow, fast, typical, "", activity, check_drc=violation)
    assert values["route_violations"] == 0 and values["check_drc_violations"] == 1
    values, _, _ = flow_report.figures(slow, fast, typical, violation * 2, activity, check_drc="")
    assert values["route_violations"] == 2 and values["check_drc_violations"] == 0
    assert "check_drc_violations" not in flow_report.figures(slow, fast, typical, drc, activity)[0]
