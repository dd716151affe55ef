#!/usr/bin/env python3
"""Extracted core without its tied-off dummies."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from citrel.netlist import instance, read_subcircuit  # noqa: E402


def is_dummy(line):
    """A MOS with every terminal on one net, or a MIM with both plates on one net."""
    device = instance(line)
    if device is None:
        return False
    _, nets, model = device
    if "fet" in model and len(nets) == 4:
        return len(set(nets)) == 1
    if "cap_mim" in model and len(nets) == 2:
        return nets[0] == nets[1]
    return False


def main(argv=None):
    parser = argparse.ArgumentParser(description="drop the tied-off dummies from the extracted core")
    parser.add_argument("extracted")
    parser.add_argument("output")
    parser.add_argument("--cell", default="citrel_core")
    args = parser.parse_args(argv)

    # read the extracted subcircuit
    try:
        lines = read_subcircuit(args.extracted, args.cell)
    except (OSError, ValueError) as error:
        print(f"drop_dummies: {error}", file=sys.stderr)
        return 1

    # keep every device that carries a signal and every capacitor
    kept = [line for line in lines if not is_dummy(line)]
    dropped = len(lines) - len(kept)
    if dropped == 0:
        print(f"drop_dummies: {args.extracted} holds no tied-off dummy", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* {args.cell}, extracted by Magic\n")
        handle.write(f"* Written by scripts/drop_dummies.py from {args.extracted}, with the dummy\n")
        handle.write("* units and capacitors, whose terminals all sit on one net, left out.\n")
        handle.write("\n".join(kept) + "\n")
    print(f"drop_dummies: {dropped} dummies left out, {len(kept)} lines written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
