#!/usr/bin/env python3
"""Core netlist writer."""

import argparse
import sys

UNITS = 20

HEADER = """\
* citrel core
* Written by scripts/make_core.py, so edit the script and not this file.
* The compensating branch repeats the feedback unit 20 times without m=,
* because copies made with m share one mismatch draw.

.subckt citrel_core IN CSAOUT SUM VGF FOLD VDD VSS

* input transistor
* l=0.18 because the pfet threshold is near 1 V at l=0.5, which would leave IN at 0.63 V at ss
XM1 FOLD IN VDD VDD sky130_fd_pr__pfet_01v8 w={m1_w} l={m1_l} as={m1_as} ad={m1_ad} ps={m1_ps} pd={m1_pd}

* feedback unit
* Mf is one split-length device: the long lower half sets the current and the wide upper
* half takes the drain swing, so the unit at IN and its copies at SUM match within 1 %
XMFA IN VGF NF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMFB NF VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 100 fF, bottom plate on the driven CSAOUT
XCF IN CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* compensating branch
"""

UNIT = """\
XMB{k}A SUM VGF NB{k} VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB{k}B NB{k} VGF CSAOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB{k} SUM CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
"""

# input transistor width and length in um
M1 = {"w": 400.0, "l": 0.18}

# diffusion extension beyond the gate, um
DIFFUSION = 0.29


def netlist():
    width = M1["w"]
    values = {
        "m1_w": width, "m1_l": M1["l"],
        "m1_as": round(width * DIFFUSION, 3), "m1_ad": round(width * DIFFUSION, 3),
        "m1_ps": round(2 * (width + DIFFUSION), 3), "m1_pd": round(2 * (width + DIFFUSION), 3),
    }
    text = HEADER.format(**values)
    text += "".join(UNIT.format(k=k) for k in range(1, UNITS + 1))
    text += ".ends citrel_core\n"
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="-")
    args = parser.parse_args()
    text = netlist()
    if args.output == "-":
        sys.stdout.write(text)
    else:
        with open(args.output, "w") as handle:
            handle.write(text)
        print(f"make_core: wrote {args.output}")


if __name__ == "__main__":
    main()
