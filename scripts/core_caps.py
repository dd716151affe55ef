#!/usr/bin/env python3
"""MIM capacitors of the citrel core."""

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core_devices import LAYERS  # noqa: E402
from make_core import CX_SIDE  # noqa: E402

# pin layers; the drawing layers are the kit table in core_devices
PINS = {"met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# sizes in um, from the KLayout deck and the Magic tech
VIA3_SIZE = 0.2
VIA3_SPACE = 0.2
CAPM_VIA3_ENCLOSURE = 0.14
MET3_CAPM_ENCLOSURE = 0.14
MET4_VIA3_ENCLOSURE = 0.065
VIA4_SIZE = 0.8
VIA4_SPACE = 0.8
MET4_VIA4_ENCLOSURE = 0.19
MET5_VIA4_ENCLOSURE = 0.31
MET5_WIDTH = 1.6
VIA4_CLEARANCE = 0.7

# feedback array
UNIT_SIDE = 6.92
ARRAY_RADIUS = 3
# The gap holds an FB shield line on metal 4 between the top plates, so every
# unit, the IN unit included, sees the same FB metal on all four sides. The
# 16.12 um pitch is set by the transistors drawn under each unit: the lower
# half's four l=8 segments, with the upper half's w=10 fingers beside them.
UNIT_GAP = 9.2
SHIELD_WIDTH = 0.6
SLOT_CLEARANCE = 0.3
# Magic counts met4 over met3 as wiring even where capm lies between them, so
# the top plates are strips over a few via3 columns rather than whole plates.
PLATE_WIDTH = 2.8
PLATE_SHIFT = 1.5
TAB_SIZE = 1.2
TAB_INSET = 0.3
MET3_MARGIN = 0.3
BUS_CLEARANCE = 0.6
BUS_WIDTH = 2.0
STRAP_OVERHANG = 2.4

# pole capacitor
POLE_SIDE = CX_SIDE
POLE_TAB = 2.0
POLE_TAB_SPACE = 0.8
POLE_TAB_MARGIN = 0.2
POLE_DISTANCE = 5.0

GRID = 0.005


def dbu(value):
    return int(round(value * 1000))


def box(left, bottom, right, top):
    return db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """A layout and its layer indices."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.pin_index = {name: self.layout.layer(*pair) for name, pair in PINS.items()}

    def shapes(self, cell, layer):
        return cell.shapes(self.index[layer])

    def rect(self, cell, layer, left, bottom, right, top):
        self.shapes(cell, layer).insert(box(left, bottom, right, top))

    def label(self, cell, layer, name, rectangle):
        cell.shapes(self.pin_index[layer]).insert(rectangle)
        centre = rectangle.center()
        cell.shapes(self.pin_index[layer]).insert(db.Text(name, db.Trans(centre.x, centre.y)))


def cut_positions(low, high, size, space, enclosure):
    """Lower edges of a centred row of cuts between low and high."""
    room = high - low - 2 * enclosure
    count = int((room + space + 1e-9) // (size + space))
    if count < 1:
        raise ValueError(f"no room for a {size} um cut in {high - low:.3f} um")
    span = count * size + (count - 1) * space
    start = snap(low + (high - low - span) / 2)
    return [round(start + k * (size + space), 3) for k in range(count)]


def draw_cuts(drawing, cell, layer, area, size, space, enclosure):
    left, bottom, right, top = area
    for x in cut_positions(left, right, size, space, enclosure):
        for y in cut_positions(bottom, top, size, space, enclosure):
            drawing.rect(cell, layer, x, y, x + size, y + size)


def mim_unit(drawing, w, l, plate=None, via_areas=None, name=None):
    """One MIM capacitor with its capm corner at the origin.

    plate is the met4 top plate as (left, bottom, right, top) from that
    corner, the whole capm by default. via3 fills via_areas, by default the
    plate's part over the capm less the enclosures.
    Returns the cell and its terminals, {"top": met4 box, "bottom": met3 box}.
    """
    plate = plate or (0, 0, w, l)
    if via_areas is None:
        inset = max(CAPM_VIA3_ENCLOSURE, MET4_VIA3_ENCLOSURE)
        left, bottom, right, top = plate
        via_areas = [(max(left, 0) + inset, max(bottom, 0) + inset,
                      min(right, w) - inset, min(top, l) - inset)]
    cell = drawing.layout.create_cell(name or f"mim_unit_{w:g}x{l:g}".replace(".", "p"))

    # draw capm and the met3 bottom plate
    drawing.rect(cell, "capm", 0, 0, w, l)
    enclosure = MET3_CAPM_ENCLOSURE
    drawing.rect(cell, "met3", -enclosure, -enclosure, w + enclosure, l + enclosure)

    # draw the via3 fields and the met4 top plate
    for area in via_areas:
        draw_cuts(drawing, cell, "via3", area, VIA3_SIZE, VIA3_SPACE, 0)
    drawing.rect(cell, "met4", *plate)

    terminals = {
        "top": box(*plate),
        "bottom": box(-enclosure, -enclosure, w + enclosure, l + enclosure),
    }
    return cell, terminals


def unit_role(column, row):
    """IN at the centre, SUM in the four columns beside it, FB dummies around.

    The centre column above IN stays empty, and the met3 plane is cut away
    under it, so that the IN strap leaves over the substrate rather than over
    FB. That leaves exactly twenty copies, whose centroid is the IN unit.
    """
    if column == 0 and row == 0:
        return "IN"
    if column == 0 and row > 0:
        return None
    if 1 <= abs(column) <= 2 and abs(row) <= 2:
        return "SUM"
    return "FB"


def side(column):
    return (column > 0) - (column < 0)


def strip_unit(drawing, w, l, shift=0.0, name=None):
    """A MIM unit whose top plate is a met4 strip down the capm.

    The strip runs along l with its centre shift from the capm's centre; a
    via4 column fits down its middle. Returns the cell, its terminals and the
    strip's centre, all from the capm corner.
    """
    centre = w / 2 + shift
    strip = PLATE_WIDTH / 2
    # Keep via3 out from under the via4 column: Magic will not stack a via4
    # on a capm contact, and the notched contact fails the width rule.
    inner, outer = VIA4_CLEARANCE, strip - MET4_VIA3_ENCLOSURE
    bottom, top = CAPM_VIA3_ENCLOSURE, l - CAPM_VIA3_ENCLOSURE
    fields = [(centre - outer, bottom, centre - inner, top),
              (centre + inner, bottom, centre + outer, top)]
    cell, terminals = mim_unit(drawing, w, l, (centre - strip, 0, centre + strip, l), fields, name)
    return cell, terminals, centre


def array_units(drawing):
    """The unit cells of the feedback array, keyed by kind and side.

    Each copy's strip is moved outward from the centre column, which keeps
    the SUM straps away from the IN strap. A dummy's top plate is a small tab
    on the side towards the centre column, bridged to the shield line there,
    so that no strap passes over it.
    """
    units = {}
    for direction, name in ((-1, "left"), (0, "centre"), (1, "right")):
        units[("strip", direction)] = strip_unit(
            drawing, UNIT_SIDE, UNIT_SIDE, direction * PLATE_SHIFT, f"citrel_core_cf_unit_{name}")[0]

    tab_bottom, tab_top = TAB_INSET, TAB_INSET + TAB_SIZE
    bridge = UNIT_GAP / 2
    units[("tab", 1)] = mim_unit(
        drawing, UNIT_SIDE, UNIT_SIDE, (-bridge, tab_bottom, TAB_SIZE, tab_top),
        name="citrel_core_cf_dummy_left")[0]
    units[("tab", -1)] = mim_unit(
        drawing, UNIT_SIDE, UNIT_SIDE, (UNIT_SIDE - TAB_SIZE, tab_bottom, UNIT_SIDE + bridge, tab_top),
        name="citrel_core_cf_dummy_right")[0]
    units[("tab", 0)] = units[("tab", 1)]
    return units


def via4_column(drawing, cell, x_centre, low, high):
    """Via4 cuts down a strip between low and high; returns the span they cover."""
    ys = cut_positions(low, high, VIA4_SIZE, VIA4_SPACE, MET4_VIA4_ENCLOSURE)
    left = snap(x_centre - VIA4_SIZE / 2)
    for y in ys:
        drawing.rect(cell, "via4", left, y, left + VIA4_SIZE, y + VIA4_SIZE)
    return ys[0], ys[-1] + VIA4_SIZE


def feedback_array(drawing, name="citrel_core_cf_array"):
    """Cf at IN amid its twenty SUM copies, in a ring of FB dummies.

    The array is centred on the IN unit at the origin. Returns the cell, the
    terminals as {net: [(layer, box), ...]} and the roles as {(column, row): net}.
    """
    units = array_units(drawing)
    cell = drawing.layout.create_cell(name)
    pitch = UNIT_SIDE + UNIT_GAP
    half = UNIT_SIDE / 2
    span = range(-ARRAY_RADIUS, ARRAY_RADIUS + 1)
    roles = {}

    # place the units
    for column in span:
        for row in span:
            role = unit_role(column, row)
            if role is None:
                continue
            roles[(column, row)] = role
            kind = "tab" if role == "FB" else "strip"
            origin = db.Trans(dbu(column * pitch - half), dbu(row * pitch - half))
            cell.insert(db.CellInstArray(units[(kind, side(column))].cell_index(), origin))
    print(f"  {len(roles)} units at {pitch:.2f} um pitch: "
          f"{sum(r == 'SUM' for r in roles.values())} SUM, "
          f"{sum(r == 'FB' for r in roles.values())} dummies")

    # draw the shared met3 plane with the slot above IN
    line_half = SHIELD_WIDTH / 2
    shield_edge = snap((ARRAY_RADIUS + 0.5) * pitch + line_half)
    plane = snap(shield_edge + MET3_MARGIN)
    slot_half = snap(pitch / 2 - line_half - SLOT_CLEARANCE)
    slot_bottom = snap(pitch / 2 - line_half)
    met3 = db.Region(box(-plane, -plane, plane, plane))
    met3 -= db.Region(box(-slot_half, slot_bottom, slot_half, plane + 1))
    drawing.shapes(cell, "met3").insert(met3)

    # draw the FB shield mesh, open over the slot, and tie it down to the plane
    lines = [snap((k + 0.5) * pitch) for k in range(-ARRAY_RADIUS - 1, ARRAY_RADIUS + 1)]
    for position in lines:
        low, high = snap(position - line_half), snap(position + line_half)
        drawing.rect(cell, "met4", low, -shield_edge, high, shield_edge)
        if position > pitch:
            drawing.rect(cell, "met4", -shield_edge, low, -slot_bottom, high)
            drawing.rect(cell, "met4", slot_bottom, low, shield_edge, high)
        else:
            drawing.rect(cell, "met4", -shield_edge, low, shield_edge, high)
    for x in lines:
        for y in lines:
            left, bottom = snap(x - VIA3_SIZE / 2), snap(y - VIA3_SIZE / 2)
            drawing.rect(cell, "via3", left, bottom, left + VIA3_SIZE, bottom + VIA3_SIZE)

    # strap IN out through the slot on metal 5
    strap = MET5_WIDTH / 2
    bottom_cut, _ = via4_column(drawing, cell, 0, -half, half)
    in_bottom = snap(bottom_cut - MET5_VIA4_ENCLOSURE)
    in_top = snap(plane + STRAP_OVERHANG)
    drawing.rect(cell, "met5", -strap, in_bottom, strap, in_top)

    # strap the SUM columns down to a bus below the array
    bus_near = snap(plane + BUS_CLEARANCE)
    bus_far = snap(bus_near + BUS_WIDTH)
    columns = sorted({column for (column, _), role in roles.items() if role == "SUM"})
    for column in columns:
        x = snap(column * pitch + side(column) * PLATE_SHIFT)
        top_cut = None
        for row in span:
            if roles.get((column, row)) == "SUM":
                _, top_cut = via4_column(drawing, cell, x, row * pitch - half, row * pitch + half)
        drawing.rect(cell, "met5", x - strap, -bus_near, x + strap, snap(top_cut + MET5_VIA4_ENCLOSURE))
    bus_left = snap(columns[0] * pitch - PLATE_SHIFT - strap)
    bus_right = snap(columns[-1] * pitch + PLATE_SHIFT + strap)
    drawing.rect(cell, "met5", bus_left, -bus_far, bus_right, -bus_near)

    ring = (lines[0] - line_half, lines[0] + line_half)
    terminals = {
        "IN": [("met5", box(-strap, plane, strap, in_top))],
        "SUM": [("met5", box(bus_left, -bus_far, bus_right, -bus_near))],
        "FB": [
            ("met4", box(ring[0], -shield_edge, ring[1], shield_edge)),
            ("met4", box(-ring[1], -shield_edge, -ring[0], shield_edge)),
            ("met3", box(-plane, -plane, -slot_half, plane)),
        ],
    }
    return cell, terminals, roles


def pole_cap(drawing, name="citrel_core_cx"):
    """XCX with its capm corner at the origin and a VSS tab below.

    Returns the cell and {"CSAOUT": [...], "VSS": [...]}.
    """
    unit, unit_terminals, centre = strip_unit(drawing, POLE_SIDE, POLE_SIDE, name="citrel_core_cx_unit")
    cell = drawing.layout.create_cell(name)
    cell.insert(db.CellInstArray(unit.cell_index(), db.Trans()))

    # extend the bottom plate into a VSS tab on met3 and met4
    enclosure = MET3_CAPM_ENCLOSURE
    tab_top = -POLE_TAB_SPACE
    tab_bottom = snap(tab_top - POLE_TAB)
    plate_bottom = snap(tab_bottom - POLE_TAB_MARGIN)
    drawing.rect(cell, "met3", -enclosure, plate_bottom, POLE_SIDE + enclosure, 0)
    drawing.rect(cell, "met4", 0, tab_bottom, POLE_SIDE, tab_top)
    draw_cuts(drawing, cell, "via3", (0, tab_bottom, POLE_SIDE, tab_top), VIA3_SIZE, VIA3_SPACE,
              POLE_TAB_MARGIN)

    # bring the top plate up to a metal 5 strap
    low, high = via4_column(drawing, cell, centre, 0, POLE_SIDE)
    strap = MET5_WIDTH / 2
    strap_box = box(centre - strap, low - MET5_VIA4_ENCLOSURE, centre + strap, high + MET5_VIA4_ENCLOSURE)
    drawing.shapes(cell, "met5").insert(strap_box)

    terminals = {
        "CSAOUT": [("met5", strap_box), ("met4", unit_terminals["top"])],
        "VSS": [
            ("met4", box(0, tab_bottom, POLE_SIDE, tab_top)),
            ("met3", box(-enclosure, plate_bottom, POLE_SIDE + enclosure, 0)),
        ],
    }
    return cell, terminals


def moved(terminals, shift):
    return {net: [(layer, rectangle.moved(shift)) for layer, rectangle in shapes]
            for net, shapes in terminals.items()}


def core_caps(drawing, name="citrel_core_caps"):
    """The feedback array and XCX side by side, with labelled ports.

    Returns the cell, its terminals as {net: [(layer, box), ...]} in the
    cell's coordinates with the IN unit at the origin, and the array's roles.
    """
    cell = drawing.layout.create_cell(name)

    # place the array at the origin and XCX to its right
    array, array_terminals, roles = feedback_array(drawing)
    cell.insert(db.CellInstArray(array.cell_index(), db.Trans()))
    pole, pole_terminals = pole_cap(drawing)
    array_right = array.bbox().right
    shift = db.Vector(array_right + dbu(POLE_DISTANCE), -dbu(POLE_SIDE / 2))
    cell.insert(db.CellInstArray(pole.cell_index(), db.Trans(shift)))
    terminals = dict(array_terminals)
    terminals.update(moved(pole_terminals, shift))

    # label each port on its first terminal
    for net, shapes in terminals.items():
        layer, rectangle = shapes[0]
        drawing.label(cell, layer, net, rectangle)
    return cell, terminals, roles


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/citrel_core_caps.gds")
    args = parser.parse_args()

    print("drawing the core capacitors")
    drawing = Drawing()
    cell, terminals, _ = core_caps(drawing)
    size = cell.dbbox()
    print(f"  {cell.name}: {size.width():.2f} x {size.height():.2f} um")
    for net, shapes in terminals.items():
        for layer, rectangle in shapes:
            print(f"  {net:7s} {layer} {rectangle.to_dtype(drawing.layout.dbu)}")

    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    drawing.layout.write(args.gds)
    print(f"wrote {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
