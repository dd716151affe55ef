#!/usr/bin/env python3
"""Noise companions and body list for the poly resistors of citrel_analog."""

import argparse
import re
import sys

CELLS = {"xcore": "citrel_core", "xcsa": "citrel_csa", "xshaper": "citrel_shaper", "xbias": "citrel_bias"}
KIT_RESISTOR = "sky130_fd_pr__res_xhigh_po"

# cells simulated from their extracted netlists, where only the nets keep their names
DRAWN = {"citrel_core"}

# The kit's body resistance with its corner parameters, as in models_resistors.spice.
# The voltage and substrate terms are left out: they move R by under 0.1 % in this circuit.
BODY_FUNCTION = (
    ".func xhigh_body(w, l) {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)"
    "/(w-0.056+2*sw_polycd-0.0672*max(0.69-w,0))}"
)

# The body's temperature coefficients from the kit's resbody model, which its behavioural
# body ignores in ngspice. The kit's tnom is 25 C and ngspice's 27 C, so the body's own
# temperature is raised by 2 K.
BODY_TC1 = "-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs"
BODY_TC2 = "2.7e-6"
KIT_TNOM = 25.0
NGSPICE_TNOM = 27.0
COMPANION_MODEL = f".model xhigh_companion r tnom={KIT_TNOM:g} tc1={{{BODY_TC1}}} tc2={BODY_TC2}"


def resistors(path):
    """Name, w and l of every kit poly resistor in one cell file."""
    found = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].upper().startswith("X") or KIT_RESISTOR not in fields:
                continue
            sizes = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
            if "w" not in sizes or "l" not in sizes:
                raise ValueError(f"{path}: {fields[0]} has no w or l")
            found.append((fields[0].lower(), fields[1].lower(), fields[2].lower(), float(sizes["w"]), float(sizes["l"])))
    return found


def body_paths(path, cell):
    """Path of each kit body inside one cell, from its schematic or its extracted netlist.

    The extracted netlist names the kit's fixed-width wrappers (res_xhigh_po_0p35), whose
    own instance x0 holds the body.
    """
    paths = []
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        models = [field for field in fields[1:] if field.startswith(KIT_RESISTOR)]
        if not models:
            continue
        name = fields[0].lower()
        paths.append(name if models[0] == KIT_RESISTOR else f"{name}.x0")
    if not paths:
        raise ValueError(f"{path}: no poly resistor in {cell}")
    return paths


def write_bodies(output, paths):
    """ngspice lists of the poly bodies, one for each cell and one for the channel's undrawn cells."""
    lines = [
        "* citrel poly-resistor bodies",
        "* Written by scripts/make_companions.py, so edit the script and not this file.",
        "* The kit's res_xhigh_po body becomes a behavioural source that drops the kit's",
        "* temperature coefficients. benches/poly_temperature.ctl sets them on every body",
        "* of a list under the instance path that a bench gives it, and poly_channel.ctl on",
        "* every body of a channel.",
        "",
        f".csparam poly_tc1={{{BODY_TC1}}}",
        f".csparam poly_tc2={BODY_TC2}",
        f".csparam poly_dtemp={NGSPICE_TNOM - KIT_TNOM:g}",
        "",
        ".control",
    ]
    # The drawn core's bodies stay in their own list, because signoff rewrites a path below a
    # drawn cell (xcore.x63.x0) into its flattened form (xcore.x63_x0).
    channel = [f"{instance}.{body}" for instance, (cell, bodies) in paths.items() if cell not in DRAWN
               for body in bodies]
    lines.append(f"set poly_citrel_analog = ( {' '.join(channel)} )")
    for instance, (cell, bodies) in paths.items():
        lines.append(f"set poly_{cell} = ( {' '.join(bodies)} )")
    lines.append(".endc")
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return sum(len(bodies) for _, bodies in paths.values())


def companion(instance, name, width, length, top="xdut", ends=None):
    """A 4kT/R noise current across the body of one kit resistor, with no DC effect.

    With ends given, the current goes across the resistor's own nets instead, for a
    drawn cell whose extracted resistor has other inner node names.
    """
    label = f"{instance}_{name}"
    prefix = f"{top}.{instance}" if top else instance
    if ends:
        first, second = (f"{prefix}.{net}" for net in ends)
    else:
        first, second = f"{prefix}.{name}.t1", f"{prefix}.{name}.t2"
    return [
        f"Rc_{label} cn_{label} 0 xhigh_companion r={{xhigh_body({width:g}, {length:g})}}",
        f"Vc_{label} cn_{label} 0 0",
        f"Fc_{label} {first} {second} Vc_{label} 1",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="cells", help="folder of the cell netlists")
    parser.add_argument("--bodies", help="also write the list of poly bodies here")
    parser.add_argument("--extracted", default="build/cells/citrel_core_extracted.spice",
                        help="extracted netlist of the drawn core, for its body names")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    lines = [
        "* citrel poly-resistor noise companions",
        "* Written by scripts/make_companions.py, so edit the script and not this file.",
        "* The kit's res_xhigh_po body is a behavioural resistor that .noise leaves silent.",
        "* Each companion is a plain resistor of the body's value at the run's corner, with the",
        "* body's temperature coefficients, shorted by a 0 V source whose noise current an F",
        "* source copies across the body (t1, t2), or across the resistor's nets in the drawn",
        "* core, where the two heads add under 1 %.",
        "",
        BODY_FUNCTION,
        COMPANION_MODEL,
    ]
    count = 0
    for instance, cell in CELLS.items():
        found = resistors(f"{args.cells}/{cell}.spice")
        if not found:
            continue
        lines += ["", f"* {cell}"]
        for name, first, second, width, length in found:
            ends = (first, second) if cell in DRAWN else None
            lines += companion(instance, name, width, length, ends=ends)
            count += 1
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"make_companions: {count} resistors written to {args.output}", file=sys.stderr)

    # body list for the temperature coefficients
    if args.bodies:
        paths = {}
        for instance, cell in CELLS.items():
            source = args.extracted if cell in DRAWN else f"{args.cells}/{cell}.spice"
            try:
                paths[instance] = (cell, body_paths(source, cell))
            except (OSError, ValueError) as error:
                print(f"make_companions: {error}", file=sys.stderr)
                return 1
        listed = write_bodies(args.bodies, paths)
        print(f"make_companions: {listed} bodies written to {args.bodies}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
