#!/usr/bin/env python3
"""Noise companions for the poly resistors of citrel_analog."""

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
        f"Rc_{label} cn_{label} 0 {{xhigh_body({width:g}, {length:g})}}",
        f"Vc_{label} cn_{label} 0 0",
        f"Fc_{label} {first} {second} Vc_{label} 1",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="cells", help="folder of the cell netlists")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    lines = [
        "* citrel poly-resistor noise companions",
        "* Written by scripts/make_companions.py, so edit the script and not this file.",
        "* The kit's res_xhigh_po body is a behavioural resistor that .noise leaves silent.",
        "* Each companion is a plain resistor of the body's value at the run's corner, shorted",
        "* by a 0 V source whose noise current an F source copies across the body (t1, t2), or",
        "* across the resistor's nets in the drawn core, where the two heads add under 1 %.",
        "",
        BODY_FUNCTION,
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
