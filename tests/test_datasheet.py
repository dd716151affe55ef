"""Datasheet readers."""

import importlib.util
import shutil

import numpy as np
import pytest

CASE = "tests/cases/datasheet"


def load():
    spec = importlib.util.spec_from_file_location("datasheet", "scripts/datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load()


def read_case(folder=CASE):
    configuration = datasheet.read_configuration(f"{CASE}/rows.toml")
    return {row.name: row for row in datasheet.read_run(folder, configuration)}


def test_row_at_three_corners():
    row = read_case()["gain_corners"]
    assert row.status == "met" and not row.stretch
    assert [datasheet.corner_text(row, corner) for corner in ("tt", "ss", "ff")] == ["60.08", "53.87", "68.07"]
    assert row.limit == "at least 52.2, at most 70.6"


def test_stretch_row_is_missed_and_marked():
    row = read_case()["enc_stretch"]
    assert row.stretch and row.status == "missed"
    assert datasheet.status_text(row) == "missed (stretch)"
    assert datasheet.corner_text(row, "ff") == "240"


def test_missed_row_is_unmet():
    rows = read_case()
    assert datasheet.unmet(rows["branch_charge"])
    assert not datasheet.unmet(rows["gain_corners"])
    assert datasheet.corner_text(rows["branch_charge"], "ss") == "2.602"


def test_missing_figure_is_printed_as_missing():
    row = read_case()["bias_startup"]
    assert datasheet.corner_text(row, "ss") == "missing"
    assert datasheet.corner_text(row, "ff") == "1.338"


def test_mismatch_row_is_held_at_tt_only():
    row = read_case()["leakage_gain_mismatch"]
    assert datasheet.corner_text(row, "tt") == "0.2862 to 1.402 (2 mismatch runs)"
    assert datasheet.corner_text(row, "ss") == ""


def test_configuration_row_absent_from_the_run():
    row = read_case()["model_gain"]
    assert row.status == "not in this run"
    assert datasheet.corner_text(row, "tt") == "missing"
    assert datasheet.corner_text(row, "ff") == ""


@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_table_or_values_fails(tmp_path, name):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / name).unlink()
    with pytest.raises(datasheet.DatasheetError):
        read_case(tmp_path / "run")


@pytest.mark.parametrize("name, old, new", [
    ("values.csv", "60.081", "sixty"),
    ("values.csv", "tt ileak=1e-10,60.081", "xx ileak=1e-10,60.081"),
    ("table.md", "met on the schematic |\n| Equivalent", "passed |\n| Equivalent"),
    ("table.md", "| Worst |", "| Worst | Extra |"),
])
def test_garbled_run_fails(tmp_path, name, old, new):
    shutil.copytree(CASE, tmp_path / "run")
    path = tmp_path / "run" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError):
        read_case(tmp_path / "run")


def test_wake_events_of_known_edges():
    micros = np.arange(300)
    times = micros * 1e-6
    high = 1.8
    signals = {
        "EN": np.where(micros >= 2, high, 0.0),
        "FRST": np.where(micros < 107, high, 0.0),
        "SETTLE": np.where((micros >= 107) & (micros < 127), high, 0.0),
        "READY": np.where(micros >= 201, high, 0.0),
    }
    enable, events = datasheet.wake_events(times, signals)
    assert enable == pytest.approx(2e-6)
    assert events == pytest.approx({"FRST falls": 105.0, "SETTLE falls": 125.0, "READY rises": 199.0})


def test_wake_file_with_unequal_time_columns_fails(tmp_path):
    path = tmp_path / "wake_signals.txt"
    path.write_text("".join(f"{t} 0 {t} 1 {t + (k == 2) * 1e-6} 0 {t} 0 {t} 1 {t} 0.3\n"
                            for k, t in enumerate((0.0, 1e-6, 2e-6))))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_wake(path)


def write_supply(folder, corner, lines):
    path = folder / corner / "spec"
    path.mkdir(parents=True)
    (path / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def test_supply_rows_name_the_corners_not_run(tmp_path):
    write_supply(tmp_path, "tt", ["supply_ramp,tt,212.0,us,schematic", "supply_step,tt,205.0,us,schematic",
                                  "supply_railed_ready,tt,0,us,schematic"])
    rows, ran = datasheet.supply_rows(str(tmp_path), "supply/citrel.toml", ["tt", "ss", "ff"])
    assert ran == ["tt"]
    ramp = next(row for row in rows if row[0].startswith("From the end of a 2 ms supply ramp"))
    assert ramp[2:5] == ["212", "not run", "not run"]
    assert ramp[-1] == "not run at every corner"


def test_supply_rows_miss_a_figure_over_its_limit_in_either_order(tmp_path):
    for first, second in ((251.0, 100.0), (100.0, 251.0)):
        folder = tmp_path / f"{first:g}"
        for corner, value in (("tt", first), ("ss", second), ("ff", 10.0)):
            write_supply(folder, corner, [f"supply_ramp,{corner},{value},us,schematic"])
        rows, ran = datasheet.supply_rows(str(folder), "supply/citrel.toml", ["tt", "ss", "ff"])
        assert ran == ["tt", "ss", "ff"]
        ramp = next(row for row in rows if row[0].startswith("From the end of a 2 ms supply ramp"))
        assert ramp[-1] == "missed"
        step = next(row for row in rows if row[0].startswith("From a 100 mV upward supply step"))
        assert step[2:5] == ["no figure"] * 3 and step[-1] == "missed"


def test_a_statistic_over_samples_is_not_counted_as_mismatch_runs():
    row = datasheet.Row("untrimmed_gain_spread", "spread", "at most 0.01", "ratio", "met", False, "trim", ["tt"],
                        {"tt": [("tt temp=0 vdd=1.7, sigma/mean of 8 samples", 0.0037),
                                ("tt temp=70 vdd=1.9, sigma/mean of 8 samples", 0.0042)]})
    assert datasheet.corner_text(row, "tt") == "0.0037 to 0.0042"
    row.values["tt"] = [("tt sample 3", 59.5), ("tt sample 12", 60.2), ("tt", 60.0)]
    assert datasheet.corner_text(row, "tt") == "59.5 to 60.2 (2 mismatch runs)"
