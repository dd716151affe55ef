"""Dummy removal from the extracted core."""

import importlib.util

import pytest

CASE = "tests/cases/extracted_core/core.spice"


def load():
    spec = importlib.util.spec_from_file_location("drop_dummies", "scripts/drop_dummies.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_drops_only_tied_off_devices(tmp_path):
    drop = load()
    output = tmp_path / "core.spice"
    assert drop.main([CASE, str(output)]) == 0
    names = [line.split()[0] for line in output.read_text().splitlines() if line[:1] in "XC"]
    assert names == ["X0", "X1", "X3", "X4", "X6", "C0", "C1"]


def test_continued_dummy_is_dropped():
    drop = load()
    lines = drop.read_subcircuit(CASE, "citrel_core")
    assert not any(line.startswith("X7") for line in lines if not drop.is_dummy(line))


def test_signal_devices_are_kept():
    drop = load()
    assert not drop.is_dummy("X9 SUM VGF nb1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5")
    assert not drop.is_dummy("X9 SUM fb sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92")
    assert drop.is_dummy("X9 fb fb sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92")


@pytest.mark.parametrize("text", ["", "* no subcircuit\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n",
                                  ".subckt citrel_core A B\nX0 A B sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n"])
def test_missing_or_cut_netlist_fails(tmp_path, text):
    drop = load()
    broken = tmp_path / "broken.spice"
    broken.write_text(text)
    assert drop.main([str(broken), str(tmp_path / "out.spice")]) == 1


def test_netlist_without_dummies_fails(tmp_path):
    drop = load()
    plain = tmp_path / "plain.spice"
    plain.write_text(".subckt citrel_core A B\nX0 A B sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n")
    assert drop.main([str(plain), str(tmp_path / "out.spice")]) == 1
