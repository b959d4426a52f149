import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossed_table", ROOT / "corners/crossed_table.py")
crossed_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed_table)

CONFIG = {
    "corner": [{"name": "ss_hot"}, {"name": "ff_cold"}],
    "spec": [
        {"name": "settle", "figure": "dac_settling.settle_ns", "max": 25, "unit": "ns"},
        {"name": "sfdr", "figure": "sampler.sfdr_db", "min": 66, "unit": "dB"},
    ],
}


def write_values(folder, lines):
    path = folder / "bench" / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))


def row(text, name, corner):
    return next(line for line in text.splitlines() if line.startswith(name) and f" {corner} " in line)


def test_statuses_in_both_directions(tmp_path):
    write_values(tmp_path, ["settle,ss_hot,26.5,ns,schematic", "settle,ff_cold,3.2,ns,schematic",
                            "sfdr,ss_hot,70.1,dB,schematic", "sfdr,ff_cold,65.2,dB,schematic"])
    text = crossed_table.table(CONFIG, crossed_table.read_values(tmp_path))
    assert "missed" in row(text, "settle", "ss_hot") and "26.5" in row(text, "settle", "ss_hot")
    assert "met" in row(text, "settle", "ff_cold")
    assert "met" in row(text, "sfdr", "ss_hot")
    assert "missed" in row(text, "sfdr", "ff_cold")
    assert "--corner ff_cold``" in row(text, "sfdr", "ff_cold")


def test_run_without_figure_is_a_failure(tmp_path):
    write_values(tmp_path, ["settle,ss_hot,3.1,ns,schematic"])
    text = crossed_table.table(CONFIG, crossed_table.read_values(tmp_path))
    assert "failed, no figure" in row(text, "settle", "ff_cold")
    assert "failed, no figure" in row(text, "sfdr", "ss_hot")


def test_run_never_started_is_listed_as_not_run(tmp_path):
    write_values(tmp_path, ["settle,ss_hot,3.1,ns,schematic"])
    (tmp_path / "bench" / "spec" / "dac_settling" / "ss_hot").mkdir(parents=True)
    (tmp_path / "bench" / "spec" / "dac_settling" / "ff_cold").mkdir(parents=True)
    runs = crossed_table.attempted(tmp_path)
    text = crossed_table.table(CONFIG, crossed_table.read_values(tmp_path), runs)
    assert "failed, no figure" in row(text, "settle", "ff_cold")
    assert "not run" in row(text, "sfdr", "ss_hot")
