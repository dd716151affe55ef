"""Bench output readers and post scripts."""

import math

import pytest

from citrel import post
from citrel.logs import LogError, check_initial_solutions, read_columns, read_points
from conftest import clean_start

CASES = "tests/cases"


def test_read_points_keeps_only_its_tag(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise line\ninl_point 0.5 0.03\nother 1 2\ninl_point 15 0.9\n")
    assert read_points(log, "inl_point", 2) == [(0.5, 0.03), (15.0, 0.9)]


@pytest.mark.parametrize("text", ["", "inl_point 1\n", "inl_point 1 x\n", "inl_point 1 nan\n"])
def test_read_points_fails_on_missing_or_garbled_lines(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(LogError):
        read_points(log, "inl_point", 2)


def test_read_points_fails_on_a_missing_file(tmp_path):
    with pytest.raises(LogError):
        read_points(tmp_path / "absent.log", "inl_point", 2)


def test_read_columns_fails_on_a_short_row(tmp_path):
    table = tmp_path / "out.txt"
    table.write_text("0 1\n1\n")
    with pytest.raises(LogError):
        read_columns(table, 2)


def test_enc_of_a_flat_spectrum(capsys):
    # 10 uV/rtHz over 1 MHz is 10 mV rms; 60 mV/fC is 9.613 uV per electron
    assert post.main(["enc", "--dir", f"{CASES}/enc_good"]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("diag ")]
    name, value = figures[0].split(" = ")
    assert name == "enc_e"
    assert float(value) == pytest.approx(0.01 / (0.06e15 * 1.602176634e-19), rel=1e-4)


def test_enc_fails_on_a_garbled_spectrum(capsys):
    assert post.main(["enc", "--dir", f"{CASES}/enc_garbled"]) == 1
    assert capsys.readouterr().out == ""


def test_leakage_takes_the_low_leakage_point_as_reference_in_either_order(tmp_path, capsys):
    low = ["leakage_point 1e-10 60", "leakage_baseline 1e-10 0.31"]
    high = ["leakage_point 1e-9 58.5", "leakage_baseline 1e-9 0.45"]
    for lines in (low + high, high + low):
        (tmp_path / "run.log").write_text(clean_start() + "\n".join(lines) + "\n")
        assert post.main(["leakage", "--dir", str(tmp_path)]) == 0
        assert capsys.readouterr().out.strip().splitlines() == ["gain_change_pct = 2.5", "baseline_mv = 310"]


def test_leakage_fails_without_the_low_leakage_baseline(tmp_path, capsys):
    lines = ["leakage_point 1e-10 60", "leakage_point 1e-9 58.5", "leakage_baseline 1e-9 0.45"]
    (tmp_path / "run.log").write_text(clean_start() + "\n".join(lines) + "\n")
    assert post.main(["leakage", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_trimsweep_needs_every_code(tmp_path, capsys):
    (tmp_path / "run.log").write_text(clean_start() + "".join(f"trim_point {code} {70 - code}\n" for code in range(15)))
    assert post.main(["trimsweep", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_post_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["leakage"]) == 1


def test_leakage_fails_when_a_run_gave_no_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text(clean_start() + "leakage_point 1e-10 60\nleakage_no_figure 1e-9 1.95\n")
    assert post.main(["leakage", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def _write_wakeup(folder, log_lines, step=50e-9):
    """A flat 0.3 V baseline with 0.6 V pulses at 100, 300 and 500 us."""
    pulses = [100e-6, 300e-6, 500e-6]
    rows = []
    for k in range(int(510e-6 / step)):
        t = k * step
        v = 0.3 + sum(0.6 * (t - p) / 1e-6 * math.exp(1 - (t - p) / 1e-6) for p in pulses if t > p)
        rows.append(f"{t:.6e} {v:.6e}\n")
    (folder / "wake_out.txt").write_text("".join(rows))
    (folder / "run.log").write_text(clean_start() + "".join(line + "\n" for line in log_lines))


def test_wakeup_of_a_settled_channel(tmp_path, capsys):
    lines = ["wake_enable 1e-05"] + [f"wake_pulse {p}" for p in ("1e-4", "3e-4", "5e-4")]
    _write_wakeup(tmp_path, lines)
    assert post.main(["wakeup", "--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "wake_us = 90"


@pytest.mark.parametrize("lines", [
    ["wake_pulse 1e-4", "wake_pulse 3e-4"],
    ["wake_enable 1e-05", "wake_enable 2e-05", "wake_pulse 1e-4", "wake_pulse 3e-4"],
    ["wake_enable 1e-05", "wake_pulse 1e-4 x"],
    ["wake_enable 1e-05"],
])
def test_wakeup_fails_on_a_garbled_log(tmp_path, capsys, lines):
    _write_wakeup(tmp_path, lines)
    assert post.main(["wakeup", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_wakeup_fails_without_its_waveform(tmp_path, capsys):
    (tmp_path / "run.log").write_text(clean_start() + "wake_enable 1e-05\nwake_pulse 1e-4\nwake_pulse 3e-4\n")
    assert post.main(["wakeup", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def _write_supply(folder, log_lines, ready_at=(150e-6, 700e-6), small=(), railed=(), step=20e-9, zero_start=False):
    """A 1.8 V supply stepping to 1.9 V at 500 us, with 0.6 V pulses at 210, 410, 710 and 910 us.

    READY rises at each time of `ready_at` and falls at the step. A pulse whose time is in
    `small` is 2 % short. CSAOUT sits at 0.7 V, and at 1.8 V over each (start, stop) of `railed`.
    With `zero_start` the first sample has no supply, READY at 1.9e-58 V and CSAOUT at 0.11 V,
    as the supply bench's first sample at tt.
    """
    pulses = [210e-6, 410e-6, 710e-6, 910e-6]
    rows = []
    for k in range(int(916e-6 / step) + 1):
        t = k * step
        supply = 1.8 if t < 500e-6 else 1.9
        ready = supply if ready_at[0] <= t < 500e-6 or t >= ready_at[1] else 0.0
        csaout = 1.8 if any(start <= t < stop for start, stop in railed) else 0.7
        out = 0.3 + sum((0.588 if p in small else 0.6) * (t - p) / 1e-6 * math.exp(1 - (t - p) / 1e-6)
                        for p in pulses if t > p)
        if zero_start and k == 0:
            supply, ready, csaout = 0.0, 1.8584e-58, 0.111
        rows.append(f"{t:.6e} {out:.6e} {t:.6e} {ready:.6e} {t:.6e} {csaout:.6e} {t:.6e} {supply:.6e}\n")
    (folder / "supply_out.txt").write_text("".join(rows))
    (folder / "run.log").write_text(clean_start() + "".join(line + "\n" for line in log_lines))


SUPPLY_LOG = ["supply_ramp_end 0", "supply_step 5e-4"] + [
    f"supply_pulse {p}" for p in ("2.1e-4", "4.1e-4", "7.1e-4", "9.1e-4")]


def _supply_figures(text):
    lines = [line for line in text.splitlines() if not line.startswith("diag ")]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_supply_of_a_channel_ready_at_its_first_pulses(tmp_path, capsys):
    _write_supply(tmp_path, SUPPLY_LOG, railed=[(500e-6, 500.3e-6)])
    assert post.main(["supply", "--dir", str(tmp_path)]) == 0
    figures = _supply_figures(capsys.readouterr().out)
    assert figures["ramp_us"] == pytest.approx(210.005, abs=0.01)
    assert figures["step_us"] == pytest.approx(210.005, abs=0.01)
    assert figures["railed_ready_us"] == 0


def test_supply_counts_only_pulses_with_ready_high(tmp_path, capsys):
    # READY rises after the step's first pulse, and a short pulse after the ramp
    _write_supply(tmp_path, SUPPLY_LOG, ready_at=(150e-6, 720e-6), small=(210e-6,))
    assert post.main(["supply", "--dir", str(tmp_path)]) == 0
    figures = _supply_figures(capsys.readouterr().out)
    assert figures["ramp_us"] == pytest.approx(410.005, abs=0.01)
    assert figures["step_us"] == pytest.approx(410.005, abs=0.01)


def test_supply_times_ready_over_a_railed_csaout(tmp_path, capsys):
    # 3 us railed with READY high before the step, 0.3 us after it with READY low
    _write_supply(tmp_path, SUPPLY_LOG, railed=[(300e-6, 303e-6), (500e-6, 500.3e-6)])
    assert post.main(["supply", "--dir", str(tmp_path)]) == 0
    assert _supply_figures(capsys.readouterr().out)["railed_ready_us"] == pytest.approx(3.0, abs=0.03)


def test_supply_leaves_out_the_residue_at_no_supply(tmp_path, capsys):
    _write_supply(tmp_path, SUPPLY_LOG, zero_start=True)
    assert post.main(["supply", "--dir", str(tmp_path)]) == 0
    assert _supply_figures(capsys.readouterr().out)["railed_ready_us"] == 0


def test_supply_times_a_railed_csaout_from_1_us(tmp_path, capsys):
    # READY high and CSAOUT railed from 0.5 to 3 us: the 2 us after the first microsecond count
    _write_supply(tmp_path, SUPPLY_LOG, ready_at=(0.0, 700e-6), railed=[(0.5e-6, 3e-6)], zero_start=True)
    assert post.main(["supply", "--dir", str(tmp_path)]) == 0
    assert _supply_figures(capsys.readouterr().out)["railed_ready_us"] == pytest.approx(2.0, abs=0.03)


def test_supply_fails_when_ready_never_rises_after_the_step(tmp_path, capsys):
    _write_supply(tmp_path, SUPPLY_LOG, ready_at=(150e-6, 1.0))
    assert post.main(["supply", "--dir", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("lines", [
    SUPPLY_LOG[1:],
    SUPPLY_LOG[:1] + SUPPLY_LOG[:1] + SUPPLY_LOG[1:],
    SUPPLY_LOG[:3] + SUPPLY_LOG[4:],
    SUPPLY_LOG[:2] + ["supply_pulse 2.1e-4 x"] + SUPPLY_LOG[3:],
])
def test_supply_fails_on_a_garbled_log(tmp_path, capsys, lines):
    _write_supply(tmp_path, lines)
    assert post.main(["supply", "--dir", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_supply_fails_on_a_missing_or_short_waveform(tmp_path, capsys):
    (tmp_path / "run.log").write_text(clean_start() + "".join(line + "\n" for line in SUPPLY_LOG))
    assert post.main(["supply", "--dir", str(tmp_path)]) == 1
    (tmp_path / "supply_out.txt").write_text("0 0.3 0 0\n1e-6 0.3 1e-6 0\n")
    assert post.main(["supply", "--dir", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


# initial transient solution

SOLUTIONS = "tests/cases/initial_solution"


def log_lines(name):
    with open(f"{SOLUTIONS}/{name}.log") as handle:
        return handle.read().splitlines()


def test_a_clean_initial_solution_passes():
    print("initial solution within the rails")
    assert check_initial_solutions(log_lines("clean"), 1.9, "clean") == 1


def test_a_false_solution_of_the_poly_fails():
    print("good_n at 3.4e5 V")
    with pytest.raises(LogError, match="good_n at 3.402e"):
        check_initial_solutions(log_lines("false_solution"), 1.9, "false")


@pytest.mark.parametrize("name", ["no_table", "cut_table"])
def test_a_log_without_a_whole_initial_solution_fails(name):
    with pytest.raises(LogError):
        check_initial_solutions(log_lines(name), 1.9, name)


@pytest.mark.parametrize("value, fails", [("-0.29", False), ("-0.31", True), ("2.19", False), ("2.21", True)])
def test_the_rail_margin_on_both_sides(value, fails):
    lines = [line.replace("xdut.xshaper.neg2                  1.25578e-07", f"xdut.xshaper.neg2 {value}")
             for line in log_lines("clean")]
    assert any(value in line for line in lines)
    if fails:
        with pytest.raises(LogError, match="neg2"):
            check_initial_solutions(lines, 1.9, "margin")
    else:
        assert check_initial_solutions(lines, 1.9, "margin") == 1


@pytest.mark.parametrize("first, second", [("-5", "40"), ("40", "-5")])
def test_the_farthest_node_is_named_in_either_order(first, second):
    lines = [line.replace("xdut.xshaper.cp                    3.49995e-07", f"xdut.xshaper.cp {first}")
             .replace("xdut.xshaper.neg2                  1.25578e-07", f"xdut.xshaper.neg2 {second}")
             for line in log_lines("clean")]
    farthest = "cp" if first == "40" else "neg2"
    with pytest.raises(LogError, match=rf"xshaper\.{farthest} at 40 V"):
        check_initial_solutions(lines, 1.9, "order")


def test_every_table_of_a_log_is_read():
    lines = log_lines("clean") + log_lines("false_solution")
    with pytest.raises(LogError, match="good_n"):
        check_initial_solutions(lines, 1.9, "two runs")
    assert check_initial_solutions(log_lines("clean") * 2, 1.9, "two runs") == 2


@pytest.mark.parametrize("name, status", [("clean", 0), ("false_solution", 1), ("no_table", 1)])
def test_post_of_a_bench_without_figures_checks_the_start(tmp_path, capsys, name, status):
    (tmp_path / "run.log").write_text("\n".join(log_lines(name)) + "\n")
    assert post.main(["pulse", "--dir", str(tmp_path), "--vdd", "1.9"]) == status
    assert capsys.readouterr().out == ""
