#!/usr/bin/env python3
"""Bench clock as a piecewise-linear source with every edge written out."""

import argparse

CYCLES = 1000
PERIOD_US = 1.0
EDGE_NS = 1.0
LOW = "0"
HIGH = "{vdd*clock}"
NODE = "CLKS"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--node", default=NODE)
    parser.add_argument("--high", default=HIGH, help="high level, a number or a {parameter expression}")
    args = parser.parse_args()

    # name the options that differ from the bench clock's in the header
    options = ""
    if args.cycles != CYCLES:
        options += f" --cycles {args.cycles}"
    if args.node != NODE:
        options += f" --node {args.node}"
    if args.high != HIGH:
        options += f" --high {args.high}"

    # rising edges at every whole microsecond, falling edges half a period later
    points = ["0 0"]
    for cycle in range(1, args.cycles + 1):
        rise = cycle * PERIOD_US
        fall = rise + PERIOD_US / 2
        for start, before, after in ((rise, LOW, args.high), (fall, args.high, LOW)):
            points.append(f"{start:.4f}u {before}")
            points.append(f"{start + EDGE_NS * 1e-3:.4f}u {after}")

    with open(args.output, "w") as out:
        out.write("* citrel bench clock\n")
        out.write(f"* Written by scripts/clock_pwl.py{options}; do not edit.\n")
        out.write("* Every edge is a corner of its own, because ngspice loses the breakpoints of a\n")
        out.write("* repeating pulse or pwl source after some periods and then steps across whole edges.\n")
        out.write(f"Vclk {args.node} 0 pwl(")
        for index in range(0, len(points), 8):
            out.write(("\n+ " if index else "") + " ".join(points[index:index + 8]))
        out.write(")\n")
    print(f"clock_pwl: wrote {args.output}, {args.cycles} cycles")


if __name__ == "__main__":
    main()
