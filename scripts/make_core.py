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

* output follower
* The 21 units and their capacitors hang on FB, which the follower drives from the amplifier's
* output. Their pulse current would otherwise come from M1 and move IN by I/gm, and the charge
* that IN then holds on its 1.5 pF is missing from SUM twenty times over.
{follower}{compensation}
* feedback unit
* Mf is one split-length device. The lower half (four w=2 l=8 segments in series, W/L 1/16 like
* the replica units, 64 um2 of gate so that a unit matches its copies to 1.4 %) sets the current,
* and the wide upper half keeps it about 130 mV of Vds at ss, so that both halves stay saturated.
{mf}* 100 fF, bottom plate on the driven FB
XCF IN FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* compensating branch
"""

UNIT = """\
{copy}XCB{k} SUM FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
"""

# feedback unit halves, width and length in um; the lower half is a series stack
# The lower half's 64 um2 sets the copy error's sigma: two w=1 l=8 gave 3.3 % against 1.8 %.
UPPER = {"w": 20.0, "l": 0.5}
LOWER = {"w": 2.0, "l": 8.0, "segments": 4}

# input transistor width and length in um
M1 = {"w": 400.0, "l": 0.18}

# output follower: lvt device, poly sink resistor and the sink switch, um
FOLLOWER = {"w": 60.0, "l": 0.15, "sink_l": 4.4, "switch_w": 4.0}

# compensation capacitor side, um
# 11 um (240 fF) with the drawn core, whose CSAOUT carries 13 fF of its own wiring: the
# 8.5 um capacitor had leaned on an estimated 100 fF of wire, and without it the
# amplifier's phase margin fell to 58 deg at ss
CX_SIDE = 11.0

# diffusion extension beyond the gate, um
DIFFUSION = 0.29


def mos(name, drain, gate, source, width, length, model="sky130_fd_pr__nfet_01v8"):
    area = round(width * DIFFUSION, 3)
    perimeter = round(2 * (width + DIFFUSION), 3)
    return (f"{name} {drain} {gate} {source} VSS {model} w={width:g} l={length:g} "
            f"as={area} ad={area} ps={perimeter} pd={perimeter}\n")


def unit(prefix, drain, middle, source):
    """One feedback unit: the wide upper half, then the long lower stack."""
    text = mos(f"{prefix}A", drain, "VGF", middle, UPPER["w"], UPPER["l"])
    nodes = [middle] + [f"{middle}S{i}" for i in range(1, LOWER["segments"])] + [source]
    for i in range(LOWER["segments"]):
        text += mos(f"{prefix}B{i + 1}", nodes[i], "VGF", nodes[i + 1], LOWER["w"], LOWER["l"])
    return text


def follower():
    """Source follower from CSAOUT to FB with a switched resistor sink."""
    text = mos("XFB", "VDD", "CSAOUT", "FB", FOLLOWER["w"], FOLLOWER["l"], "sky130_fd_pr__nfet_01v8_lvt")
    text += f"XFBR FB FBSINK VSS sky130_fd_pr__res_xhigh_po w=0.35 l={FOLLOWER['sink_l']:g}\n"
    text += ("* VGF is at VSS in power-down, so it opens the sink there\n"
             + mos("XFBS", "FBSINK", "VGF", "VSS", FOLLOWER["switch_w"], 0.15))
    text += ("* FBSINK carries the drain junction of an off PMOS, since with the switch open the poly\n"
             "* resistor alone admits false solutions of tens of volts there\n"
             "XFBK FBSINK VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42\n")
    return text


def netlist():
    width = M1["w"]
    values = {
        "m1_w": width, "m1_l": M1["l"],
        "m1_as": round(width * DIFFUSION, 3), "m1_ad": round(width * DIFFUSION, 3),
        "m1_ps": round(2 * (width + DIFFUSION), 3), "m1_pd": round(2 * (width + DIFFUSION), 3),
    }
    values["mf"] = unit("XMF", "IN", "NF", "FB")
    values["follower"] = follower().rstrip("\n")
    values["compensation"] = ""
    if CX_SIDE:
        values["compensation"] = ("\n* dominant pole of the charge amplifier\n"
                                  "* Sized for 60 deg with the drawn core's wiring, and no larger, since M1 must\n"
                                  "* charge it and IN moves with that current.\n"
                                  f"XCX CSAOUT VSS sky130_fd_pr__cap_mim_m3_1 w={CX_SIDE:g} l={CX_SIDE:g}\n")
    text = HEADER.format(**values)
    text += "".join(UNIT.format(k=k, copy=unit(f"XMB{k}", "SUM", f"NB{k}", "FB")) for k in range(1, UNITS + 1))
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
