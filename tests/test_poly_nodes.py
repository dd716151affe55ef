"""Junctions on the poly resistors' nodes."""

import pytest

from citrel.netlist import flatten, read_cells, unclamped_poly_nets

CHANNEL = ["cells/citrel_analog.spice", "cells/citrel_core.spice", "cells/citrel_csa.spice",
           "cells/citrel_shaper.spice", "cells/citrel_bias.spice"]

# nets left open in the drawn core, with the reason
# FB needs an off PMOS drain in the core's next drawing; until then the fixtures start it from
# its power-down level with a node set.
OPEN = {
    "xcore.fb": "the output follower's source, in the drawn core, which has no PMOS drain on it",
}


def test_every_poly_node_of_the_channel_has_a_junction_to_each_rail():
    print("poly nodes of citrel_analog")
    devices = flatten(read_cells(CHANNEL), "citrel_analog")
    assert sum(model.startswith("sky130_fd_pr__res_xhigh_po") for _, _, model in devices) >= 20
    found = [(net, missing) for net, missing in unclamped_poly_nets(devices) if net not in OPEN]
    assert found == []


def test_the_bias_detector_without_its_clamp_is_found(tmp_path):
    with open("cells/citrel_bias.spice") as handle:
        text = handle.read()
    assert "\nXDT3 good_n VDD VDD VDD" in text
    (tmp_path / "bias.spice").write_text("\n".join(line for line in text.splitlines() if not line.startswith("XDT3 ")))
    cells = read_cells([path for path in CHANNEL if "bias" not in path] + [str(tmp_path / "bias.spice")])
    found = dict(unclamped_poly_nets(flatten(cells, "citrel_analog")))
    assert found.get("xbias.good_n") == ["vdd"]


@pytest.mark.parametrize("order", [0, 1])
def test_each_missing_rail_is_named(tmp_path, order):
    devices = [
        "XR a b VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10",
        "XN1 a VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5",
        "XP1 a VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5",
        "XN2 b VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5",
        "XR2 c VDD VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10",
    ]
    if order:
        devices.reverse()
    (tmp_path / "cell.spice").write_text(".subckt cell VDD VSS\n" + "\n".join(devices) + "\n.ends cell\n")
    found = dict(unclamped_poly_nets(flatten(read_cells([str(tmp_path / "cell.spice")]), "cell")))
    assert found == {"b": ["vdd"], "c": ["vdd", "vss"]}


def test_an_unknown_cell_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell VDD VSS\nX1 a VDD VSS missing_cell\n.ends cell\n")
    with pytest.raises(ValueError, match="missing_cell"):
        flatten(read_cells([str(tmp_path / "cell.spice")]), "cell")
