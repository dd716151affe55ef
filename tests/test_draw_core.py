"""Core layout."""

import importlib.util
import pathlib

import pytest

import klayout.db as db

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "draw_core.py"
PORTS = {"IN", "CSAOUT", "SUM", "VGF", "FOLD", "VDD", "VSS"}


@pytest.fixture(scope="module")
def drawn():
    spec = importlib.util.spec_from_file_location("draw_core", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    core = module.Core()
    top = module.draw_core(core)
    return module, core, top


def test_ports_are_labelled_in_the_top_cell(drawn):
    _, core, top = drawn
    texts = set()
    for index in core.layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text_string)
    assert PORTS <= texts
    assert "FB" in texts


def test_active_units_sit_under_their_capacitors(drawn):
    module, core, top = drawn
    pitch = module.PITCH
    active = set()
    for instance in top.each_inst():
        if instance.cell.name == "citrel_core_unit":
            shift = instance.dcplx_trans.disp
            active.add((round(shift.x / pitch), round(shift.y / pitch)))
    _, _, roles = module.caps.feedback_array(module.caps.Drawing())
    assert active == {place for place, role in roles.items() if role in ("IN", "SUM")}
    assert (0, 0) in active


def test_input_transistor_is_off_the_array(drawn):
    module, core, top = drawn
    device = next(i for i in top.each_inst() if i.cell.name == "citrel_core_input").dbbox()
    assert device.bottom > module.PLANE
