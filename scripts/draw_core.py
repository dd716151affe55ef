#!/usr/bin/env python3
"""Citrel core layout."""

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import core_caps as caps  # noqa: E402
import core_devices as devices  # noqa: E402

# via cut and the square landing drawn on the metal below and above, in um
VIAS = {
    "via1": ("met1", "met2", 0.15, 0.32, 0.32),
    "via2": ("met2", "met3", 0.2, 0.4, 0.6),
    "via3": ("met3", "met4", 0.2, 0.6, 0.6),
    "via4": ("met4", "met5", 0.8, 1.2, 1.6),
}
STACK = ["met1", "met2", "met3", "met4", "met5"]

PITCH = caps.UNIT_SIDE + caps.UNIT_GAP
RADIUS = caps.ARRAY_RADIUS

# unit transistors, device origins from the grid point
# The transistors are centred on the capacitor above them, so both grids share
# the IN unit as their centroid.
# The lower half is four w=2 l=8 segments in series, W/L 1/16 like the replica units
# that set VGF, in 64 um2 of gate, which keeps a unit within 1.8 % of its copies.
LOWER_W = 2
LOWER_L = 8
LOWER_SEGMENTS = 4
LOWER_X = -5.2
LOWER_Y = -4.9
UPPER_SHIFT = 9.3
PAD_CLEARANCE = 0.3
TAP_BELOW = 1.315
LINE_WIDTH = 0.32
FB_VIA_X = (0.625, 1.1)
NF_RISER = (8.75, 9.05)
# The copies' SUM lines pass under the FB plane through their units, and IN's line
# leaves through the slot. The tail runs IN's line down its own unit under the
# plane, so that IN sees a twentieth of the FB coupling that SUM sees.
IN_TAIL = (9.0, 2.44)

# array edges and the rails around it
PLANE = caps.snap((RADIUS + 0.5) * PITCH + caps.SHIELD_WIDTH / 2 + caps.MET3_MARGIN)
SPINE_X = PLANE + 1.7
VGF_RAIL = (-PLANE + 0.1, -PLANE + 0.4)
SUM_RAIL_Y = -(PLANE + caps.BUS_CLEARANCE + caps.BUS_WIDTH / 2)
IN_STACK_Y = PLANE + caps.STRAP_OVERHANG / 2

# east side: pole capacitor, follower, sink
# The follower stands just above XCX, so CSAOUT runs a few um from the
# capacitor's strap to the follower's gates and never nears the IN strap. The
# resistor lies below XCX, where a short met3 bridge from the plane reaches its
# FB head, with the switch and clamp on its FBSINK end.
POLE_X = PLANE + 5.0
POLE_HALF = caps.POLE_SIDE / 2
FOLLOWER = (POLE_X + 0.9, POLE_HALF + 5.75)
SINK_RES = (POLE_X - 0.1, -(POLE_HALF + 9.75))
SINK_SWITCH = (POLE_X + 6.9, -(POLE_HALF + 19.75))
CLAMP = (POLE_X + 10.9, -(POLE_HALF + 8.75))
VDD_SPINE_X = POLE_X + 13.4

# input transistor above the array, its gate pad over the IN strap
INPUT = (1.22, IN_STACK_Y + 2.2)


class Core:
    """The shared layout, the top cell and drawing helpers in um."""

    def __init__(self):
        self.drawing = caps.Drawing()
        self.layout = self.drawing.layout
        self.index = {name: self.layout.layer(*pair) for name, pair in devices.LAYERS.items()}
        self.top = self.layout.create_cell("citrel_core")

    def rect(self, cell, layer, left, bottom, right, top):
        box = db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        cell.shapes(self.index[layer]).insert(box.to_itype(self.layout.dbu))
        return box

    def via(self, cell, kind, x, y):
        low, high, cut, low_side, high_side = VIAS[kind]
        for layer, size in ((kind, cut), (low, low_side), (high, high_side)):
            half = size / 2
            self.rect(cell, layer, snap(x - half), snap(y - half), snap(x + half), snap(y + half))

    def stack(self, cell, x, y, low, high):
        """Vias at one point from metal low up to metal high."""
        for level in range(STACK.index(low), STACK.index(high)):
            self.via(cell, f"via{level + 1}", x, y)

    def label(self, layer, text, box):
        if layer == "met1":
            devices.label(self.top, box, text)
        else:
            self.drawing.label(self.top, layer, text, box.to_itype(self.layout.dbu))


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def centre_y(box):
    return snap((box.bottom + box.top) / 2)


# feedback unit transistors

def unit_devices(core):
    """The three transistors of a unit, each drawn once and shared by every unit.

    The upper half is two fingers of w=10: in eight fingers of w=2.5 the narrow
    device leaves the lower half short of saturation, and the copy error at ff
    grows from 0.4 to 2.8 %.
    """
    layout = core.layout
    return {
        "upper": devices.nfet(layout, "citrel_core_unit_upper", 20, 0.5, fingers=2, tap=""),
        "lower": devices.nfet(layout, "citrel_core_unit_lower", LOWER_W, LOWER_L, tap=""),
    }


def unit_cell(core, parts, active):
    """A unit's lower segments stacked strap on strap, with the upper half standing beside them.

    The lower segments lie along x, since l=8 with its contacts is 8.58 um long, and
    the four of them rise strap on strap. The upper half stands beside their top, so
    that the gate bar crosses to its pad above the stack.
    Returns the cell and its pins in um from the grid point.
    """
    name = "citrel_core_unit" if active else "citrel_core_unit_dummy"
    cell = core.layout.create_cell(name)
    lower, upper = parts["lower"], parts["upper"]

    # place the segments strap on strap, and the upper half with its gate pad above them
    source_y = LOWER_Y
    step = snap(lower.pins["D"][0].top - lower.pins["S"][0].top)
    segments = [devices.place(cell, lower, LOWER_X, snap(source_y + k * step))
                for k in range(LOWER_SEGMENTS)]
    stack_top = segments[-1]["D"][0].top
    upper_x = snap(LOWER_X + UPPER_SHIFT)
    upper_y = snap(max(source_y + lower.pins["S"][0].bottom - upper.pins["S"][0].bottom,
                       stack_top + PAD_CLEARANCE - upper.pins["G"][0].bottom))
    pins = {"segments": segments, "upper": devices.place(cell, upper, upper_x, upper_y)}

    # join the segments at NFS1, NFS2 and NFS3
    for below, above in zip(segments, segments[1:]):
        drain, source = below["D"][0], above["S"][0]
        core.rect(cell, "met1", source.left, drain.bottom, drain.right, drain.top)

    # take NF down the riser beside the segments to the upper half's source strap
    drain, source = segments[-1]["D"][0], pins["upper"]["S"][0]
    riser = (snap(LOWER_X + NF_RISER[0]), snap(LOWER_X + NF_RISER[1]))
    core.rect(cell, "met1", drain.left, drain.bottom, riser[1], drain.top)
    core.rect(cell, "met1", riser[0], source.bottom, riser[1], drain.top)
    riser_box = db.DBox(riser[0], source.bottom, riser[1], drain.top)
    core.rect(cell, "met1", riser[0], source.bottom, source.right, source.top)

    # join the gates on a bar left of the segments
    pads = [segment["G"][0] for segment in segments] + [pins["upper"]["G"][0]]
    top_pad = pads[-1]
    bar = db.DBox(pads[0].left, pads[0].bottom, pads[0].right, top_pad.top)
    core.rect(cell, "met1", bar.left, top_pad.bottom, top_pad.right, top_pad.top)

    # lengthen the FB strap to its vias
    feedback = segments[0]["S"][0]
    fb_end = snap(LOWER_X + FB_VIA_X[1] + 0.3)
    core.rect(cell, "met1", feedback.left, feedback.bottom, fb_end, feedback.top)

    drain = pins["upper"]["D"][0]
    line_x = snap((drain.left + drain.right) / 2)
    tap_y = snap(source_y - TAP_BELOW)
    result = {
        "pads": pads,
        "drain": (line_x, centre_y(drain)),
        "drain_x": (snap(line_x - LINE_WIDTH / 2), snap(line_x + LINE_WIDTH / 2)),
        "line_x": snap((bar.left + bar.right) / 2),
        "tap": (tap_y, snap(tap_y + devices.TAP_WIDTH / 1000)),
        "riser": riser_box,
    }

    if active:
        # take the gate bar up to the VGF line, the drain to its column line, the source to FB
        core.rect(cell, "met1", bar.left, bar.bottom, bar.right, bar.top)
        for pad in (pads[0], top_pad):
            core.via(cell, "via1", result["line_x"], centre_y(pad))
        core.via(cell, "via1", *result["drain"])
        core.rect(cell, "met2", snap(LOWER_X + FB_VIA_X[0] - 0.2), feedback.bottom,
                  snap(LOWER_X + FB_VIA_X[1] + 0.2), feedback.top)
        core.via(cell, "via1", snap(LOWER_X + FB_VIA_X[0]), centre_y(feedback))
        core.via(cell, "via2", snap(LOWER_X + FB_VIA_X[1]), centre_y(feedback))
    else:
        # tie every terminal to the substrate row below, so that the dummy drops out of LVS
        core.rect(cell, "met1", bar.left, tap_y + 0.1, bar.right, bar.top)
        for strap in [segment["S"][0] for segment in segments]:
            core.rect(cell, "met1", bar.right, strap.bottom, strap.left + 0.1, strap.top)
        core.rect(cell, "met1", riser[0], tap_y + 0.1, riser[1], source.top)
        core.rect(cell, "met1", top_pad.left, top_pad.bottom, top_pad.right, drain.top)
        core.rect(cell, "met1", top_pad.left, drain.bottom, drain.right, drain.top)
    return cell, result


# array of units under the capacitors

def draw_units(core, roles):
    """Transistors in all 49 grid places, active where the capacitor above is IN or SUM.

    The dummies fill the FB places and the empty column above IN, so every active
    unit sees the same transistors around it on all sides.
    """
    parts = unit_devices(core)
    active, active_pins = unit_cell(core, parts, True)
    dummy, _ = unit_cell(core, parts, False)
    span = range(-RADIUS, RADIUS + 1)
    places = {"IN": [], "SUM": []}
    for column in span:
        for row in span:
            role = roles.get((column, row))
            cell = active if role in places else dummy
            core.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(column * PITCH, row * PITCH)))
            if role in places:
                places[role].append((column, row))
    print(f"  {len(places['IN']) + len(places['SUM'])} active units, "
          f"{(2 * RADIUS + 1) ** 2 - len(places['IN']) - len(places['SUM'])} dummies")
    return active_pins, places


def draw_taps(core, pins):
    """One substrate row under each row of units, strapped to a VSS spine on each side."""
    length = snap(2 * SPINE_X + 0.4)
    row = devices.substrate_tap(core.layout, "citrel_core_tap_row", length)
    rails = []
    for row_index in range(-RADIUS, RADIUS + 1):
        y = snap(row_index * PITCH + pins["tap"][0])
        rails.extend(devices.place(core.top, row, -length / 2, y)["B"])
    return [core.rect(core.top, "met1", x - 0.2, rails[0].bottom, x + 0.2, rails[-1].top)
            for x in (-SPINE_X, SPINE_X)]


def draw_columns(core, pins, places):
    """VGF and drain lines on metal 2, one each per column of active units."""
    columns = sorted({column for column, _ in places["SUM"] + places["IN"]})
    upper_pad = pins["pads"][-1]

    # run each column's VGF line down to the VGF rail below the array
    rail_y = snap(sum(VGF_RAIL) / 2)
    for column in columns:
        top_row = max(row for c, row in places["SUM"] + places["IN"] if c == column)
        x = snap(column * PITCH + pins["line_x"])
        core.rect(core.top, "met2", x - LINE_WIDTH / 2, rail_y - 0.2, x + LINE_WIDTH / 2,
                  snap(top_row * PITCH + centre_y(upper_pad) + 0.2))
        core.via(core.top, "via1", x, rail_y)
    x_left = snap(columns[0] * PITCH + pins["line_x"] - 0.3)
    vgf = core.rect(core.top, "met1", x_left, VGF_RAIL[0], SINK_SWITCH[0] - 0.25, VGF_RAIL[1])

    # run the SUM lines down to a rail and up to the met5 bus
    drain_y = pins["drain"][1]
    low, high = pins["drain_x"]
    sum_columns = sorted({column for column, _ in places["SUM"]})
    for column in sum_columns:
        top_row = max(row for c, row in places["SUM"] if c == column)
        core.rect(core.top, "met2", column * PITCH + low, SUM_RAIL_Y - 0.2,
                  column * PITCH + high, top_row * PITCH + drain_y + 0.16)
    strap_x = [snap(c * PITCH + caps.side(c) * caps.PLATE_SHIFT) for c in sum_columns]
    core.rect(core.top, "met2", min(strap_x) - 0.3, SUM_RAIL_Y - 0.2,
              max(sum_columns) * PITCH + high, SUM_RAIL_Y + 0.2)
    for x in strap_x:
        core.stack(core.top, x, SUM_RAIL_Y, "met2", "met5")

    # run the IN line up the empty column to the met5 strap, from a tail down its unit
    column, row = places["IN"][0]
    core.rect(core.top, "met2", column * PITCH + low, row * PITCH + drain_y - 0.16,
              column * PITCH + high, IN_STACK_Y + 0.2)
    centre = snap(column * PITCH + (low + high) / 2)
    core.rect(core.top, "met2", snap(centre - IN_TAIL[1] / 2), snap(row * PITCH + drain_y - IN_TAIL[0]),
              snap(centre + IN_TAIL[1] / 2), row * PITCH + drain_y + 0.16)
    core.rect(core.top, "met2", -0.2, IN_STACK_Y - 0.2, column * PITCH + high, IN_STACK_Y + 0.2)
    core.stack(core.top, 0, IN_STACK_Y, "met2", "met5")
    return vgf


# input transistor

def draw_input(core):
    """M1 above the array, forty fingers with its gate pad straight over the IN strap.

    Keeping the gate off the array leaves the IN route a 2 um hop from the strap,
    and CSAOUT stays on the east side, so the two never cross.
    """
    device = devices.pfet(core.layout, "citrel_core_input", 400, 0.18, fingers=40, tap="both", gate_ends="bottom")
    x, y = INPUT
    pins = devices.place(core.top, device, x, y)
    pad = pins["G"][0]

    # land IN on the gate pad
    pad_y = centre_y(pad)
    core.rect(core.top, "met1", pad.left, pad_y - 0.2, pad.right, pad_y + 0.2)
    core.rect(core.top, "met2", -0.2, IN_STACK_Y, 0.2, pad_y + 0.2)
    core.via(core.top, "via1", 0, pad_y)

    # tie the source strap to the well strips
    source = pins["S"][0]
    left, right = pins["B"]
    core.rect(core.top, "met1", left.left, source.bottom, right.right, source.top)
    for strip in (left, right):
        core.rect(core.top, "met1", strip.left, source.bottom, strip.right, strip.top)
    return pins


# output follower, sink and pole capacitor

def draw_east(core, spines, vgf):
    """XCX, the follower, the sink resistor, its switch and clamp east of the array.

    This is the array's FB side: the met3 plane reaches out to the follower's
    source and the resistor's head on short bridges.
    """
    layout = core.layout
    top = core.top
    pins = {}

    # place XCX and bring CSAOUT down to metal 1 above it
    pole, pole_terminals = caps.pole_cap(core.drawing)
    pole_y = -caps.POLE_SIDE / 2
    top.insert(db.DCellInstArray(pole.cell_index(), db.DTrans(POLE_X, pole_y)))
    strap = pole_terminals["CSAOUT"][0][1].to_dtype(layout.dbu).moved(db.DVector(POLE_X, pole_y))
    middle = snap((strap.left + strap.right) / 2)
    stack_y = snap(-pole_y + 2.85)
    core.rect(top, "met4", middle - 0.6, -pole_y - 0.1, middle + 0.6, stack_y + 0.5)
    core.via(top, "via3", middle, stack_y)
    core.rect(top, "met3", middle - 0.8, stack_y - 0.4, middle + 0.4, stack_y + 0.4)
    core.via(top, "via2", middle - 0.5, stack_y)
    core.via(top, "via1", middle - 0.5, stack_y)
    pins["CSAOUT"] = strap

    # tie XCX's bottom plate to the east VSS spine
    tab = pole_terminals["VSS"][1][1].to_dtype(layout.dbu).moved(db.DVector(POLE_X, pole_y))
    tab_y = centre_y(tab)
    core.stack(top, tab.left + 0.8, tab_y, "met1", "met3")
    core.rect(top, "met1", spines[1].left, tab_y - 0.2, tab.left + 1.0, tab_y + 0.2)

    # place the follower and join its gate ends to CSAOUT
    follower = devices.nfet(layout, "citrel_core_follower", 60, 0.15, fingers=12, lvt=True, gate_ends="both")
    fpins = devices.place(top, follower, *FOLLOWER)
    high, low = fpins["G"]
    core.rect(top, "met1", low.left, stack_y - 0.2, low.right, high.top)
    core.rect(top, "met1", low.left, stack_y - 0.2, middle - 0.3, stack_y + 0.2)

    # bridge its source to the FB plane
    source = fpins["S"][0]
    source_y = centre_y(source)
    core.rect(top, "met3", PLANE - 0.2, source_y - 0.6, source.right, source_y + 0.6)
    core.rect(top, "met2", source.left + 0.3, source.bottom, source.right - 0.3, source.top)
    for x in (source.left + 0.6, (source.left + source.right) / 2, source.right - 0.6):
        core.via(top, "via1", snap(x), source_y)
        core.via(top, "via2", snap(x), source_y)
    pins["FB"] = db.DBox(PLANE + 0.5, source_y - 0.6, PLANE + 3.0, source_y + 0.6)

    # place the sink resistor and bridge its head to FB
    resistor = devices.res_xhigh_po(layout, "citrel_core_sink", 0.35, 4.4)
    rpins = devices.place(top, resistor, *SINK_RES)
    head, sink = rpins["A"][0], rpins["B"][0]
    head_y = centre_y(head)
    core.rect(top, "met1", head.left, head_y - 0.2, head.right, head_y + 0.2)
    core.rect(top, "met3", PLANE - 0.2, head_y - 0.5, head.right - 0.3, head_y + 0.5)
    for x in (head.left + 0.5, head.right - 0.6):
        core.via(top, "via1", snap(x), head_y)
        core.via(top, "via2", snap(x), head_y)

    # place the sink switch and join its drain to the resistor
    switch = devices.nfet(layout, "citrel_core_switch", 4, 0.15, gate_ends="bottom")
    spins = devices.place(top, switch, *SINK_SWITCH)
    drain = spins["D"][0]
    core.rect(top, "met1", drain.left, drain.bottom, drain.right, sink.top)

    # tie its source to its substrate strip and its gate to the VGF rail
    source, body = spins["S"][0], spins["B"][0]
    core.rect(top, "met1", source.left, source.bottom, body.right, source.top)
    core.rect(top, "met1", body.left, source.bottom, body.right, body.top)
    gate = spins["G"][0]
    core.rect(top, "met1", gate.left, vgf.bottom, gate.left + 0.27, gate.top)

    # strap the switch's and the follower's substrate strips to the east VSS spine
    follower_strip = fpins["B"][0]
    strips = [(snap(body.right - 0.2), centre_y(source)),
              (snap(follower_strip.left + 0.115), centre_y(follower_strip))]
    for x, y in strips:
        core.via(top, "via1", x, y)
        core.via(top, "via1", SPINE_X, y)
        core.rect(top, "met2", SPINE_X - 0.16, y - 0.16, x + 0.16, y + 0.16)

    # place the clamp and join its drain to the sink node
    clamp = devices.pfet(layout, "citrel_core_clamp", 0.42, 0.5)
    cpins = devices.place(top, clamp, *CLAMP)
    drain = cpins["D"][0]
    turn = snap(sink.right + 1.0)
    core.rect(top, "met1", sink.right - 0.2, sink.bottom, turn + 0.23, sink.top)
    core.rect(top, "met1", turn, sink.bottom, turn + 0.23, drain.top)
    core.rect(top, "met1", turn, drain.bottom, drain.right, drain.top)

    # tie its gate, source and well to the VDD spine
    gate, source, well = cpins["G"][0], cpins["S"][0], cpins["B"][0]
    core.rect(top, "met1", gate.left, source.bottom, gate.right, gate.top)
    core.rect(top, "met1", gate.left, source.bottom, source.right, source.top)
    gate_x = snap(gate.left + 0.26)
    core.via(top, "via1", gate_x, centre_y(source))
    core.rect(top, "met2", gate_x - 0.16, source.bottom, VDD_SPINE_X + 0.2, source.top)
    core.rect(top, "met1", well.left, well.bottom, VDD_SPINE_X + 0.2, well.top)
    core.via(top, "via1", VDD_SPINE_X, centre_y(well))
    pins["VDD"] = [(VDD_SPINE_X, centre_y(source)), (VDD_SPINE_X, centre_y(well))]

    # take the follower's drain to the VDD spine
    drain = fpins["D"][0]
    core.rect(top, "met1", drain.left, drain.bottom, VDD_SPINE_X + 0.2, drain.top)
    core.via(top, "via1", VDD_SPINE_X, centre_y(drain))
    return pins


def draw_core(core):
    print("drawing citrel_core")
    top = core.top

    # place the capacitor array with the IN unit at the origin
    array, terminals, roles = caps.feedback_array(core.drawing)
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans()))

    # draw the unit transistors, substrate rows and column lines
    pins, places = draw_units(core, roles)
    spines = draw_taps(core, pins)
    vgf = draw_columns(core, pins, places)

    # draw M1 and the east side
    input_pins = draw_input(core)
    east = draw_east(core, spines, vgf)

    # run VDD from M1's source strap to the east spine
    source = input_pins["S"][0]
    source_y = centre_y(source)
    right = input_pins["B"][1]
    bottom = min(y for _, y in east["VDD"])
    core.rect(top, "met2", VDD_SPINE_X - 0.2, bottom - 0.2, VDD_SPINE_X + 0.2, source_y + 0.2)
    core.rect(top, "met2", right.left - 1.0, source_y - 0.2, VDD_SPINE_X + 0.2, source_y + 0.2)
    core.via(top, "via1", snap(right.left - 0.6), source_y)

    # label the ports and FB
    dbu = core.layout.dbu
    core.label("met5", "IN", terminals["IN"][0][1].to_dtype(dbu))
    core.label("met5", "SUM", terminals["SUM"][0][1].to_dtype(dbu))
    core.label("met5", "CSAOUT", east["CSAOUT"])
    core.label("met1", "VGF", vgf)
    core.label("met1", "FOLD", input_pins["D"][0])
    core.label("met1", "VDD", source)
    core.label("met1", "VSS", spines[0])
    core.label("met3", "FB", east["FB"])

    # label one copy's middle node for the benches' probes
    # The copies are alike, so extraction names their inner nodes at random. The copy
    # beside the IN unit takes the schematic's name of the first one.
    column, row = min(places["SUM"], key=lambda place: (abs(place[0]) + abs(place[1]), place))
    core.label("met1", "NB1", pins["riser"].moved(column * PITCH, row * PITCH))

    size = top.dbbox()
    print(f"  {top.name}: {size.width():.2f} x {size.height():.2f} um")
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/citrel_core.gds")
    args = parser.parse_args()
    core = Core()
    draw_core(core)
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    core.layout.write(args.gds)
    print(f"wrote {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
