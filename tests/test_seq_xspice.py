"""Gate-level sequencer netlist for XSPICE."""

import importlib.util
import os
import pathlib
import re

import pytest

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS = KIT / "spice/sky130_fd_sc_hd.spice"
NETLIST = pathlib.Path("build/seq/citrel_seq.json")


def load():
    spec = importlib.util.spec_from_file_location("seq_xspice", "scripts/seq_xspice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_cells(module, names):
    # a missing kit fails the test rather than skipping it
    assert LIBERTY.exists(), f"the kit's Liberty {LIBERTY} is missing"
    groups, templates = module.liberty_cells(str(LIBERTY), names)
    return {name: module.Cell(name, groups[name], templates, {}) for name in names}


@pytest.mark.parametrize("text, levels, expected", [
    ("(!B1&!B2) | (A1_N&A2_N)", {"A1_N": 0, "A2_N": 1, "B1": 0, "B2": 0}, 1),
    ("(!B1&!B2) | (A1_N&A2_N)", {"A1_N": 0, "A2_N": 1, "B1": 1, "B2": 0}, 0),
    ("A B + C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A^B&C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A'", {"A": 0}, 1),
])
def test_liberty_functions(text, levels, expected):
    module = load()
    assert module.Expression(text).value(levels) == expected


def test_tables_put_the_first_input_lowest():
    module = load()
    cells = kit_cells(module, ["sky130_fd_sc_hd__nand2b_1", "sky130_fd_sc_hd__o31a_1"])
    lines = [model["line"] for cell in cells.values() for model in cell.models]
    assert 'table_values="1101"' in lines[0]
    assert 'table_values="0000000001111111"' in lines[1]


def test_storage_cells_map_to_flops_and_latches():
    module = load()
    cells = kit_cells(module, ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__dlxtn_1"])
    reset, preset, latch = (cells[name].models[0] for name in sorted(cells))
    assert " d_dff " in reset["line"] and "reset_delay=" in reset["line"]
    assert reset["ports"][3] == ("RESET_B", True)
    assert preset["ports"][2] == ("SET_B", True)
    assert " d_dlatch " in latch["line"]
    assert latch["ports"][1] == ("GATE_N", True)


def test_delays_are_the_kit_cells():
    module = load()
    cells = kit_cells(module, ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfrtp_1"])
    for cell in cells.values():
        for model in cell.models:
            for value in re.findall(r"_delay=(\d+)p", model["line"]):
                assert 1 <= int(value) < 1000


def test_unmapped_control_fails():
    module = load()
    group = module.parse_group(module.tokens(
        'ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; clear : "!A&B"; }'
        ' pin ("Q") { direction : "output"; function : "IQ"; }'
        ' pin ("CLK") { direction : "input"; } }'))
    with pytest.raises(SystemExit, match="not a single pin"):
        module.Cell("odd_ff", group, {}, {})


def test_netlist_keeps_the_sequencer_ports(tmp_path):
    assert NETLIST.exists(), f"{NETLIST} is missing: run make build first"
    assert CELLS.exists(), f"the kit's cell netlist {CELLS} is missing"
    module = load()
    output = tmp_path / "gates.spice"
    with open(NETLIST) as handle, open(output, "w") as out:
        module.write_gates(__import__("json").load(handle), "citrel_seq", str(LIBERTY), module.cell_ports(str(CELLS)), out)
    text = output.read_text()
    assert ".subckt citrel_seq_gates clk en biasok frst settle ready VDD VSS" in text
    assert text.count("sky130_fd_sc_hd__buf_2") == 3
    assert "out_high={vdd}" in text
