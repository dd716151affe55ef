#!/usr/bin/env python3
"""Charge train for the analog channel's benches."""

import argparse

PULSES = 16
FIRST_US = 300.0
PERIOD_US = 20.0
EDGE_NS = 10.0
DEFAULT_CODE = 7
DEFAULT_CHARGE_FC = 10
PRECISION_FF = 10.0
TICK_NS = 50.0
TICK_BEFORE_US = 0.2
TICK_AFTER_US = 1.6


def microseconds(value):
    return f"{value:.4f}u"


def bit(code, index):
    return f"{{vdd*trim_bit({code},{2 ** index})}}"


def code_source(index):
    # each bit moves half-way between charges
    points = [f"0 {bit('code0', index)}"]
    for pulse in range(1, PULSES):
        change = FIRST_US + (pulse - 0.5) * PERIOD_US
        points.append(f"{microseconds(change)} {bit(f'code{pulse - 1}', index)}")
        points.append(f"{microseconds(change + EDGE_NS * 1e-3)} {bit(f'code{pulse}', index)}")
    return f"Vt{index} TS{index} 0 pwl(", points


def charge_source():
    # a staircase of the running sums, so every step is one charge
    points = ["0 0"]
    for pulse in range(PULSES):
        start = FIRST_US + pulse * PERIOD_US
        before = "0" if pulse == 0 else f"{{qsum{pulse}/{PRECISION_FF:g}}}"
        points.append(f"{microseconds(start)} {before}")
        points.append(f"{microseconds(start + EDGE_NS * 1e-3)} {{qsum{pulse + 1}/{PRECISION_FF:g}}}")
    return "Vq QS 0 pwl(", points


def tick_source():
    # time points every 50 ns from just before each charge to past its peak
    points = ["0 0"]
    ticks = round((TICK_BEFORE_US + TICK_AFTER_US) * 1e3 / TICK_NS)
    for pulse in range(PULSES):
        start = FIRST_US + pulse * PERIOD_US - TICK_BEFORE_US
        for tick in range(ticks):
            begin = start + tick * TICK_NS * 1e-3
            points.append(f"{microseconds(begin)} 0")
            points.append(f"{microseconds(begin + TICK_NS * 0.5e-3)} 1")
        points.append(f"{microseconds(start + ticks * TICK_NS * 1e-3)} 0")
    return "Vtick TICK 0 pwl(", points


def write_source(out, head, points):
    out.write(head)
    for index in range(0, len(points), 8):
        out.write(("\n+ " if index else "") + " ".join(points[index:index + 8]))
    out.write(")\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    args = parser.parse_args()

    with open(args.output, "w") as out:
        out.write("* citrel analog bench charge train\n")
        out.write("* Written by scripts/train_pwl.py; do not edit.\n")
        out.write(f"* {PULSES} charges {PERIOD_US:g} us apart from tq, each at its own trim code. The times are\n")
        out.write("* written out here, so tq and train_period are for the benches' measures only.\n")
        out.write("* A bench that needs one charge ends its run before the second.\n")
        out.write(f".param tq={FIRST_US:g}u train_period={PERIOD_US:g}u\n")

        out.write("\n* trim code and charge in fC of each pulse\n")
        for pulse in range(PULSES):
            out.write(f".param code{pulse}={DEFAULT_CODE} charge{pulse}={DEFAULT_CHARGE_FC}\n")
        out.write(".param qsum1={charge0}\n")
        for pulse in range(2, PULSES + 1):
            out.write(f".param qsum{pulse}={{qsum{pulse - 1}+charge{pulse - 1}}}\n")

        out.write("\n* trim code bits\n")
        out.write(".func trim_bit(code, weight) {floor(code/weight)-2*floor(code/(2*weight))}\n")
        for index in range(4):
            write_source(out, *code_source(index))

        out.write(f"\n* precision capacitor of {PRECISION_FF:g} fF, {EDGE_NS:g} ns steps from 50 ohm\n")
        write_source(out, *charge_source())
        out.write("Rq QS QR 50\n")
        out.write(f"Cq QR IN {PRECISION_FF:g}f\n")

        out.write("\n")
        write_source(out, *tick_source())
        out.write("Rtick TICK 0 1k\n")
    print(f"train_pwl: wrote {args.output}, {PULSES} pulses")


if __name__ == "__main__":
    main()
