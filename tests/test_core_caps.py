"""Core capacitor layout."""

import importlib.util
import pathlib

import pytest

import klayout.db as db

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "core_caps.py"


@pytest.fixture(scope="module")
def drawn():
    spec = importlib.util.spec_from_file_location("core_caps", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    drawing = module.Drawing()
    cell, terminals, roles = module.core_caps(drawing)
    return module, drawing, cell, terminals, roles


def flat(drawing, cell, layer):
    return db.Region(cell.begin_shapes_rec(drawing.index[layer])).merged()


def test_in_unit_is_the_centroid_of_its_copies(drawn):
    _, _, _, _, roles = drawn
    copies = [place for place, role in roles.items() if role == "SUM"]
    assert roles[(0, 0)] == "IN"
    assert list(roles.values()).count("IN") == 1
    assert len(copies) == 20
    assert sum(column for column, _ in copies) == 0
    assert sum(row for _, row in copies) == 0


def test_capm_sizes(drawn):
    module, drawing, cell, _, roles = drawn
    sizes = sorted((b.width(), b.height()) for b in (p.bbox() for p in flat(drawing, cell, "capm").each()))
    assert sizes.count((6920, 6920)) == len(roles)
    # the pole capacitor, at the side that the core netlist gives XCX
    pole = round(module.CX_SIDE * 1000)
    assert pole > 6920
    assert sizes.count((pole, pole)) == 1
    assert len(sizes) == len(roles) + 1


def test_terminals_lie_on_their_metal(drawn):
    _, drawing, cell, terminals, _ = drawn
    assert set(terminals) == {"IN", "SUM", "FB", "CSAOUT", "VSS"}
    for net, shapes in terminals.items():
        for layer, rectangle in shapes:
            assert (db.Region(rectangle) - flat(drawing, cell, layer)).is_empty(), (net, layer)


def test_no_via3_under_a_via4(drawn):
    module, drawing, cell, _, _ = drawn
    # Magic's via4 reaches its met4 enclosure, and a capm contact under it is cut apart
    reach = module.dbu(module.MET4_VIA4_ENCLOSURE + 0.06)
    via4 = flat(drawing, cell, "via4").sized(reach)
    assert (flat(drawing, cell, "via3") & via4).is_empty()


def test_in_and_sum_straps_cross_no_plate_of_the_other(drawn):
    module, drawing, cell, terminals, roles = drawn
    pitch = module.UNIT_SIDE + module.UNIT_GAP
    half = module.UNIT_SIDE / 2
    plates = {"IN": db.Region(), "SUM": db.Region()}
    for (column, row), role in roles.items():
        if role in plates:
            x, y = column * pitch, row * pitch
            plates[role].insert(module.box(x - half, y - half, x + half, y + half))
    met5 = flat(drawing, cell, "met5")
    for net, other in (("IN", "SUM"), ("SUM", "IN")):
        route = met5.interacting(db.Region(terminals[net][0][1]))
        assert not route.is_empty()
        assert (route & plates[other]).is_empty(), net
