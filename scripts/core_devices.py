#!/usr/bin/env python3
"""Core device drawing."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# kit layers, GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "urpm": (79, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}

# rules in nm, named after the kit's rule where there is one
GRID = 5
CUT = 170
LICON_SPACE = 170
MCON_SPACE = 190
DIFF_CUT_MARGIN = 60       # licon.5c
TAP_CUT_MARGIN = 120       # licon.7
POLY_CUT_MARGIN = 50       # licon.8
POLY_CUT_END = 90          # licon.8a, with margin
NPC_CUT = 100
LI_END = 80                # li.5
MET1_SIDE = 30             # m1.4
MET1_END = 60              # m1.5
SOURCE_DRAIN = 290         # licon.11 on both sides of a cut, as in the schematic's as and ps
ENDCAP = 130               # poly.8
IMPLANT = 125              # nsd.5a, psd.5a
NWELL_DIFF = 180           # nwell.5
NWELL_WIDTH = 840          # nwell.1
LVTN_GATE = 180            # lvtn.4b
DIFF_TAP = 300             # difftap.3 with margin
TAP_WIDTH = 410            # licon.7 on both sides
BAR = 350                  # gate contact bar across, poly.1 and licon.8a
BAR_SPAN = CUT + 2 * POLY_CUT_MARGIN
BAR_GAP = 200              # licon.14 and licon.9 with psdm.5a
STRAP = 400
STRAP_GAP = 200
PAD_GAP = 250
PAD_LENGTH = 520

# xhigh_po heads: a 0.19 by 2.0 um cut with 80 nm of poly around it (licon.1b, licon.1c)
RES_CUT = 190
RES_CUT_LENGTH = 2000
RES_CUT_MARGIN = 80
RES_HEAD = RES_CUT_LENGTH + 2 * RES_CUT_MARGIN
RES_POLY_NPC = 95
RES_POLY_PSDM = 110
RES_URPM = 200
URPM_WIDTH = 1270          # urpm.1a

# model names
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"


@dataclass
class Device:
    """A drawn cell and its terminals, each a list of metal 1 boxes in um."""
    cell: db.Cell
    pins: dict = field(default_factory=dict)


def nm(value):
    """A length in um as whole nm on the kit's 5 nm grid."""
    length = round(value * 1000)
    if length % GRID:
        raise ValueError(f"{value} um is off the {GRID} nm grid")
    return length


def snap(value):
    return int(value // GRID) * GRID


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x0, y0, x1, y1):
    box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def cuts(start, stop, size, space, margin):
    """Lower edges of the most cuts of one size that fit in [start, stop], centred."""
    room = stop - start - 2 * margin
    count = (room + space) // (size + space)
    if count < 1:
        raise ValueError(f"no {size} nm cut fits in {stop - start} nm with {margin} nm margins")
    used = count * size + (count - 1) * space
    first = start + margin + snap((room - used) // 2)
    return [first + k * (size + space) for k in range(count)]


def to_um(box):
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


# contact stacks

def diff_column(cell, x0, x1, y0, y1):
    """Licons, li, mcons and a metal 1 column on diffusion or tap spanning [y0, y1]; returns the metal box."""
    cut_x = x0 + snap((x1 - x0 - CUT) // 2)
    cut_ys = cuts(y0, y1, CUT, LICON_SPACE, DIFF_CUT_MARGIN)
    for y in cut_ys:
        rect(cell, "licon", cut_x, y, cut_x + CUT, y + CUT)
    li_y0 = min(y0, cut_ys[0] - LI_END)
    li_y1 = max(y1, cut_ys[-1] + CUT + LI_END)
    rect(cell, "li", cut_x, li_y0, cut_x + CUT, li_y1)
    return mcon_column(cell, cut_x, li_y0, li_y1)


def mcon_column(cell, x, y0, y1):
    """Mcons up a li column of one cut's width at x, with the metal 1 that covers them."""
    via_ys = cuts(y0, y1, CUT, MCON_SPACE, 0)
    for y in via_ys:
        rect(cell, "mcon", x, y, x + CUT, y + CUT)
    return db.Box(x - MET1_SIDE, via_ys[0] - MET1_END, x + CUT + MET1_SIDE, via_ys[-1] + CUT + MET1_END)


def gate_bar(cell, x0, x1, y0, pad_x):
    """A contacted poly bar from x0 to x1 whose li runs left to a metal 1 pad ending at pad_x; returns the pad."""
    rect(cell, "poly", x0, y0, x1, y0 + BAR)
    cut_y = y0 + POLY_CUT_END
    cut_xs = cuts(x0, x1, CUT, LICON_SPACE, POLY_CUT_MARGIN)
    for x in cut_xs:
        rect(cell, "licon", x, cut_y, x + CUT, cut_y + CUT)
    rect(cell, "npc", cut_xs[0] - NPC_CUT, cut_y - NPC_CUT, cut_xs[-1] + CUT + NPC_CUT, cut_y + CUT + NPC_CUT)
    via_x = pad_x - MET1_END - CUT
    rect(cell, "li", via_x, cut_y, cut_xs[-1] + CUT + LI_END, cut_y + CUT)
    rect(cell, "mcon", via_x, cut_y, via_x + CUT, cut_y + CUT)
    pad = db.Box(pad_x - PAD_LENGTH, cut_y - MET1_SIDE, pad_x, cut_y + CUT + MET1_SIDE)
    rect(cell, "met1", pad.left, pad.bottom, pad.right, pad.top)
    return pad


def body_strip(cell, x0, y0, y1, well_tap):
    """A vertical tap strip at x0 spanning [y0, y1], n+ in an nwell or p+ on the substrate; returns its metal."""
    implant = "nsdm" if well_tap else "psdm"
    rect(cell, "tap", x0, y0, x0 + TAP_WIDTH, y1)
    rect(cell, implant, x0 - DIFF_TAP // 2, y0 - IMPLANT, x0 + TAP_WIDTH + IMPLANT, y1 + IMPLANT)
    metal = diff_column(cell, x0, x0 + TAP_WIDTH, y0, y1)
    rect(cell, "met1", metal.left, metal.bottom, metal.right, metal.top)
    return metal


# transistors

def transistor(layout, name, model, w, l, fingers=1, gate_ends="top", tap="right", stacked=False):
    """Gate fingers across one diffusion strip; stacked puts them in series with the inner nodes bare.

    The pins are D, G, S and B. G holds one pad for each contacted end of the gate, which the
    caller joins.

    tap is "left", "right", "both" or "" for the sides that get a body strip. Magic's full rules
    refuse diffusion more than 15 um from a tap of the other kind (LU.2, LU.3), so give a strip
    longer than that one on each side.
    """
    pfet = model == PFET
    lvt = model == NFET_LVT
    width = nm(w)
    if not stacked and width % (fingers * GRID):
        raise ValueError(f"w={w} does not split into {fingers} fingers on the grid")
    finger = width if stacked else width // fingers
    length = nm(l)
    pitch = length + SOURCE_DRAIN
    extent = fingers * pitch + SOURCE_DRAIN
    cell = layout.create_cell(name)

    # draw diffusion and implants
    rect(cell, "diff", 0, 0, extent, finger)
    implant = "psdm" if pfet else "nsdm"
    left = tap in ("left", "both")
    right = tap in ("right", "both")
    implant_left = -DIFF_TAP // 2 if left else -IMPLANT
    implant_right = extent + (DIFF_TAP // 2 if right else IMPLANT)
    rect(cell, implant, implant_left, -IMPLANT, implant_right, finger + IMPLANT)
    if lvt:
        rect(cell, "lvtn", -LVTN_GATE, -LVTN_GATE, extent + LVTN_GATE, finger + LVTN_GATE)

    # contact the gate fingers at their ends
    top = gate_ends in ("top", "both")
    bottom = gate_ends in ("bottom", "both")
    poly_y0 = -BAR_GAP - BAR if bottom else -ENDCAP
    poly_y1 = finger + BAR_GAP + BAR if top else finger + ENDCAP
    gates = [SOURCE_DRAIN + k * pitch for k in range(fingers)]
    for x in gates:
        rect(cell, "poly", x, poly_y0, x + length, poly_y1)
    bar_x0 = min(gates[0], gates[0] + length // 2 - BAR_SPAN // 2)
    bar_x1 = max(gates[-1] + length, gates[-1] + length // 2 + BAR_SPAN // 2)
    bar_x0, bar_x1 = snap(bar_x0), snap(bar_x1 + GRID - 1)
    pins = {"D": [], "G": [], "S": [], "B": []}
    pad_x = -(DIFF_TAP + TAP_WIDTH if left else 0) - PAD_GAP
    if top:
        pins["G"].append(gate_bar(cell, bar_x0, bar_x1, finger + BAR_GAP, pad_x))
    if bottom:
        pins["G"].append(gate_bar(cell, bar_x0, bar_x1, -BAR_GAP - BAR, pad_x))

    # contact sources and drains
    columns = {}
    for k in range(fingers + 1):
        if stacked and 0 < k < fingers:
            continue
        role = ("S" if k == 0 else "D") if stacked else ("S" if k % 2 == 0 else "D")
        x = k * pitch
        columns[k] = (role, diff_column(cell, x, x + SOURCE_DRAIN, 0, finger))

    # strap sources below and drains above
    low = min(box.bottom for _, box in columns.values())
    high = max(box.top for _, box in columns.values())
    source_top = min(low, -BAR_GAP - BAR if bottom else low) - STRAP_GAP
    drain_bottom = max(high, finger + BAR_GAP + BAR if top else high) + STRAP_GAP
    for role in ("S", "D"):
        boxes = [box for kind, box in columns.values() if kind == role]
        if role == "S":
            strap = db.Box(boxes[0].left, source_top - STRAP, boxes[-1].right, source_top)
        else:
            strap = db.Box(boxes[0].left, drain_bottom, boxes[-1].right, drain_bottom + STRAP)
        rect(cell, "met1", strap.left, strap.bottom, strap.right, strap.top)
        for box in boxes:
            rect(cell, "met1", box.left, min(box.bottom, strap.bottom), box.right, max(box.top, strap.top))
        pins[role].append(strap)

    # tap the body
    strip_top = max(finger, TAP_WIDTH)
    if left:
        pins["B"].append(body_strip(cell, -DIFF_TAP - TAP_WIDTH, 0, strip_top, pfet))
    if right:
        pins["B"].append(body_strip(cell, extent + DIFF_TAP, 0, strip_top, pfet))
    if pfet:
        well_x0 = -(DIFF_TAP + TAP_WIDTH if left else 0) - NWELL_DIFF
        well_x1 = extent + (DIFF_TAP + TAP_WIDTH if right else 0) + NWELL_DIFF
        span = max(finger + 2 * NWELL_DIFF, NWELL_WIDTH)
        well_y0 = snap((finger - span) // 2)
        rect(cell, "nwell", well_x0, well_y0, well_x1, well_y0 + span)

    return Device(cell, {role: [to_um(box) for box in boxes] for role, boxes in pins.items() if boxes})


def nfet(layout, name, w, l, fingers=1, lvt=False, gate_ends="top", tap="right"):
    return transistor(layout, name, NFET_LVT if lvt else NFET, w, l, fingers, gate_ends, tap)


def pfet(layout, name, w, l, fingers=1, gate_ends="top", tap="right"):
    return transistor(layout, name, PFET, w, l, fingers, gate_ends, tap)


def nfet_stack(layout, name, w, l, segments=2, lvt=False, gate_ends="top", tap="both"):
    """Segments of one width in series on one diffusion strip, with one gate; w is each segment's width."""
    return transistor(layout, name, NFET_LVT if lvt else NFET, w, l, segments, gate_ends, tap, stacked=True)


def substrate_tap(layout, name, length, across=TAP_WIDTH / 1000):
    """A p+ substrate strip of the given length, lying along x."""
    cell = layout.create_cell(name)
    extent, height = nm(length), nm(across)
    rect(cell, "tap", 0, 0, extent, height)
    rect(cell, "psdm", -IMPLANT, -IMPLANT, extent + IMPLANT, height + IMPLANT)
    cut_y = snap((height - CUT) // 2)
    cut_xs = cuts(0, extent, CUT, LICON_SPACE, TAP_CUT_MARGIN)
    for x in cut_xs:
        rect(cell, "licon", x, cut_y, x + CUT, cut_y + CUT)
    li_x0, li_x1 = min(0, cut_xs[0] - LI_END), max(extent, cut_xs[-1] + CUT + LI_END)
    rect(cell, "li", li_x0, cut_y, li_x1, cut_y + CUT)
    via_xs = cuts(li_x0, li_x1, CUT, MCON_SPACE, 0)
    for x in via_xs:
        rect(cell, "mcon", x, cut_y, x + CUT, cut_y + CUT)
    metal = rect(cell, "met1", via_xs[0] - MET1_END, cut_y - MET1_SIDE, via_xs[-1] + CUT + MET1_END, cut_y + CUT + MET1_SIDE)
    return Device(cell, {"B": [to_um(metal)]})


def substrate_ring(layout, name, inner_width, inner_height, across=TAP_WIDTH / 1000, metal_sides="b"):
    """A p+ substrate ring around an inner region whose lower left corner is the origin.

    The whole ring is contacted up to li, and only the sides named in metal_sides (from "lrbt")
    carry mcons and metal 1, so that wires can leave the region on metal 1 over the others.
    """
    cell = layout.create_cell(name)
    width, height, side = nm(inner_width), nm(inner_height), nm(across)
    outer = db.Box(-side, -side, width + side, height + side)
    inner = db.Box(0, 0, width, height)

    # draw the tap and its implant
    ring = db.Region(outer) - db.Region(inner)
    cell.shapes(layer(layout, "tap")).insert(ring)
    cell.shapes(layer(layout, "psdm")).insert(db.Region(outer.enlarged(IMPLANT, IMPLANT)) - db.Region(inner.enlarged(-IMPLANT, -IMPLANT)))

    # contact the bottom and top across the corners, and the sides between them
    offset = snap((side - CUT) // 2)
    rows = {"b": -side + offset, "t": height + offset}
    columns = {"l": -side + offset, "r": width + offset}
    for y in rows.values():
        for x in cuts(-side, width + side, CUT, LICON_SPACE, TAP_CUT_MARGIN):
            rect(cell, "licon", x, y, x + CUT, y + CUT)
        rect(cell, "li", -side, y, width + side, y + CUT)
    for x in columns.values():
        for y in cuts(0, height, CUT, LICON_SPACE, TAP_CUT_MARGIN):
            rect(cell, "licon", x, y, x + CUT, y + CUT)
        rect(cell, "li", x, rows["b"], x + CUT, rows["t"] + CUT)

    # strap the chosen sides on metal 1
    metals = []
    for key in metal_sides:
        if key in rows:
            y = rows[key]
            via_xs = cuts(-side, width + side, CUT, MCON_SPACE, MET1_END)
            for x in via_xs:
                rect(cell, "mcon", x, y, x + CUT, y + CUT)
            metals.append(rect(cell, "met1", -side, y - MET1_SIDE, width + side, y + CUT + MET1_SIDE))
        else:
            x = columns[key]
            via_ys = cuts(rows["b"] + CUT + MCON_SPACE, rows["t"] - MCON_SPACE, CUT, MCON_SPACE, 0)
            for y in via_ys:
                rect(cell, "mcon", x, y, x + CUT, y + CUT)
            metals.append(rect(cell, "met1", x - MET1_SIDE, rows["b"] - MET1_SIDE, x + CUT + MET1_SIDE, rows["t"] + CUT + MET1_SIDE))
    return Device(cell, {"B": [to_um(box) for box in metals]})


# resistor

def res_xhigh_po(layout, name, w, l):
    """An xhigh_po bar along x, with a contact head at each end."""
    width, length = nm(w), nm(l)
    cell = layout.create_cell(name)
    # Magic takes each head 80 nm into the poly.res marker and adds the 0.16 um back to the
    # body's length, so the marker alone spans l.
    head = RES_HEAD - RES_CUT_MARGIN
    extent = 2 * head + length
    rect(cell, "poly", 0, 0, extent, width)
    rect(cell, "polyres", head, 0, head + length, width)
    across = max(width + 2 * RES_URPM, URPM_WIDTH)
    urpm_y0 = snap((width - across) // 2)
    rect(cell, "urpm", -RES_URPM, urpm_y0, extent + RES_URPM, urpm_y0 + across)
    rect(cell, "npc", -RES_POLY_NPC, -RES_POLY_NPC, extent + RES_POLY_NPC, width + RES_POLY_NPC)
    rect(cell, "psdm", -RES_POLY_PSDM, -RES_POLY_PSDM, extent + RES_POLY_PSDM, width + RES_POLY_PSDM)

    # contact each head with one long cut
    pins = {}
    cut_y = snap((width - RES_CUT) // 2)
    via_y = snap((width - CUT) // 2)
    for pin, x0 in (("A", 0), ("B", extent - RES_HEAD)):
        cut_x = x0 + RES_CUT_MARGIN
        rect(cell, "licon", cut_x, cut_y, cut_x + RES_CUT_LENGTH, cut_y + RES_CUT)
        rect(cell, "li", x0, 0, x0 + RES_HEAD, width)
        via_xs = cuts(x0, x0 + RES_HEAD, CUT, MCON_SPACE, 0)
        for x in via_xs:
            rect(cell, "mcon", x, via_y, x + CUT, via_y + CUT)
        metal = rect(cell, "met1", via_xs[0] - MET1_END, via_y - MET1_SIDE, via_xs[-1] + CUT + MET1_END, via_y + CUT + MET1_SIDE)
        pins[pin] = [to_um(metal)]
    return Device(cell, pins)


# placement helpers for a top cell

def place(top, device, x, y):
    """Place a device at (x, y) um in top and return its pins moved there."""
    shift = db.DTrans(x, y)
    top.insert(db.DCellInstArray(device.cell.cell_index(), shift))
    return {pin: [box.moved(db.DVector(x, y)) for box in boxes] for pin, boxes in device.pins.items()}


def label(top, box, text):
    """Mark a metal 1 box as the port text, with a pin shape and a label at its centre."""
    layout = top.layout()
    top.shapes(layout.layer(*LAYERS["met1_pin"])).insert(box)
    top.shapes(layout.layer(*LAYERS["met1_label"])).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))


def join(top, boxes):
    """Run metal 1 from each box straight up or down to the first, which is a horizontal rail."""
    met1 = top.layout().layer(*LAYERS["met1"])
    rail = boxes[0]
    for box in boxes[1:]:
        top.shapes(met1).insert(db.DBox(box.left, min(box.bottom, rail.bottom), box.right, max(box.top, rail.top)))


# test cells

# label prefix in the combined cell, what is drawn, the body's supply, and how
SAMPLES = {
    "upper": ("N", "the upper half, w=20 l=0.5 in 4 fingers", "VSS",
              lambda layout: nfet(layout, "core_upper", 20, 0.5, fingers=4)),
    "lower": ("S", "a two-segment series stack, w=1 l=8 each", "VSS",
              lambda layout: nfet_stack(layout, "core_lower", 1, 8)),
    "follower": ("L", "the follower, lvt w=60 l=0.15 in 12 fingers, contacted at both ends", "VSS",
                 lambda layout: nfet(layout, "core_follower", 60, 0.15, fingers=12, lvt=True, gate_ends="both")),
    "switch": ("F", "the sink switch, w=4 l=0.15, contacted below", "VSS",
               lambda layout: nfet(layout, "core_switch", 4, 0.15, gate_ends="bottom")),
    "odd": ("T", "w=3 l=0.5 in 3 fingers with no strip of its own", "VSS",
            lambda layout: nfet(layout, "core_odd", 3, 0.5, fingers=3, tap="")),
    "input": ("P", "the input transistor, w=400 l=0.18 in 40 fingers with a strip on each side", "VDD",
              lambda layout: pfet(layout, "core_input", 400, 0.18, fingers=40, tap="both")),
    "clamp": ("K", "the off clamp, w=0.42 l=0.5", "VDD",
              lambda layout: pfet(layout, "core_clamp", 0.42, 0.5)),
    "sink": ("R", "the sink resistor, xhigh_po w=0.35 l=4.4", None,
             lambda layout: res_xhigh_po(layout, "core_sink", 0.35, 4.4)),
    "strip": ("", "a substrate strip", "VSS",
              lambda layout: substrate_tap(layout, "core_strip", 4.0)),
    "ringed": ("G", "the upper half inside a substrate ring", "VSS",
               lambda layout: ringed(layout, "core_ringed")),
}

# every test cell and its samples; a lone device's ports go by its own terminal names
TEST_CELLS = {
    "core_devices_test": list(SAMPLES),
    "core_test_upper": ["upper"],
    "core_test_lower": ["lower"],
    "core_test_follower": ["follower"],
    "core_test_switch": ["switch"],
    "core_test_input": ["input"],
    "core_test_clamp": ["clamp"],
    "core_test_sink": ["sink", "strip"],
    "core_test_ring": ["ringed"],
}


def ringed(layout, name):
    """The upper half with no strip of its own, in a ring strapped on metal 1 below and on the left."""
    device = nfet(layout, f"{name}_device", 20, 0.5, fingers=4, tap="")
    bounds = device.cell.dbbox().enlarged(0.3, 0.3)
    ring = substrate_ring(layout, f"{name}_ring", bounds.width(), bounds.height(), metal_sides="bl")
    cell = layout.create_cell(name)
    pins = place(cell, device, 0, 0)
    pins["B"] = place(cell, ring, bounds.left, bounds.bottom)["B"]
    return Device(cell, pins)


def test_cell(path, name, samples):
    """Samples in a row with supply rails, labelled as in tests/cases/core_devices/NAME.spice."""
    layout = new_layout()
    top = layout.create_cell(name)
    lone = len([key for key in samples if key != "strip"]) == 1
    rails = {"VSS": [], "VDD": []}

    # place the samples in a row and label them
    x = 0.0
    for key in samples:
        prefix, text, body, draw = SAMPLES[key]
        print(f"{name}: drawing {text}")
        device = draw(layout)
        pins = place(top, device, x - device.cell.dbbox().left, 0)
        x += device.cell.dbbox().width() + 3.0
        for pin, boxes in pins.items():
            if body and pin == "B":
                rails[body].extend(boxes)
                continue
            if pin == "G" and len(boxes) > 1:
                join(top, boxes)
            label(top, boxes[0], pin if lone else prefix + pin)

    # run supply rails below and above the row
    bounds = top.dbbox()
    places = {"VSS": (bounds.bottom - 1.5, bounds.bottom - 1.0), "VDD": (bounds.top + 1.0, bounds.top + 1.5)}
    for supply, boxes in rails.items():
        if not boxes:
            continue
        rail = db.DBox(bounds.left, places[supply][0], bounds.right, places[supply][1])
        top.shapes(layout.layer(*LAYERS["met1"])).insert(rail)
        join(top, [rail, *boxes])
        label(top, rail, supply)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    print(f"{name}: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="where to write the test cells, one GDS each")
    parser.add_argument("--cell", action="append", choices=list(TEST_CELLS), help="only these test cells")
    args = parser.parse_args(argv)
    for name in args.cell or TEST_CELLS:
        test_cell(args.folder / f"{name}.gds", name, TEST_CELLS[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
