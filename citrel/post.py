"""Figures from a bench's own output, run after its deck."""

import argparse
import math
import os
import sys

from citrel import figures
from citrel.logs import LogError, check_initial_solutions, read_columns, read_contributions, read_points

FEMTO = 1e-15


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogError("SIGNOFF_DIR is not set")
    return folder


def run_supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise LogError("SIGNOFF_VDD is not set to a number") from None


def initial_check(folder, vdd):
    """Fail a run that started any transient from a false solution of the poly resistors."""
    log = os.path.join(folder, "run.log")
    try:
        with open(log) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LogError(f"{log}: {error.strerror}") from None
    return check_initial_solutions(lines, vdd, log)


def leakage(folder):
    rows = read_points(os.path.join(folder, "run.log"), "leakage_point", 2)
    if len(rows) != 2:
        raise LogError(f"expected two leakage points, found {len(rows)}")
    (low_leak, low_gain), (high_leak, high_gain) = sorted(rows)
    if low_leak == high_leak:
        raise LogError("both leakage points have the same leakage")
    baselines = dict(read_points(os.path.join(folder, "run.log"), "leakage_baseline", 2))
    if low_leak not in baselines:
        raise LogError(f"no baseline at {low_leak:g} A")
    return {"gain_change_pct": figures.gain_change_pct(low_gain, high_gain),
            "baseline_mv": 1e3 * baselines[low_leak]}


def trimsweep(folder):
    rows = read_points(os.path.join(folder, "run.log"), "trim_point", 2)
    codes = [int(code) for code, _ in rows]
    if codes != list(range(16)):
        raise LogError(f"expected codes 0 to 15 in order, found {codes}")
    span, step_max, step_min = figures.trim_steps([gain for _, gain in rows])
    return {"span_pct": span, "step_max_pct": step_max, "step_min_pct": step_min}


ENC_NODES = ("in", "csaout", "sum", "s1out", "out", "vgf")
ENC_NODE_LIMIT_MV = 5.0
ENC_TOTAL_TOLERANCE = 0.05


def enc(folder):
    log = os.path.join(folder, "run.log")
    rows = read_points(log, "enc_pulse", 2)
    if len(rows) != 1:
        raise LogError(f"expected one enc pulse, found {len(rows)}")
    charge_fc, peak = rows[0]
    nodes = {int(row[0]): row[1:] for row in read_points(log, "enc_node", 1 + len(ENC_NODES))}
    if sorted(nodes) != [1, 2]:
        raise LogError(f"expected enc_node lines 1 (operating point) and 2 (transient), found {sorted(nodes)}")
    total, devices = read_contributions(os.path.join(folder, "enc_devices.txt"))
    frequencies, densities = read_columns(os.path.join(folder, "enc_noise.txt"), 2)

    # check that the noise ran at the working point that the transient reached
    worst_mv = 1e3 * figures.worst_difference(nodes[1], nodes[2])
    if worst_mv > ENC_NODE_LIMIT_MV:
        raise figures.FigureError(f"the noise operating point is {worst_mv:.3g} mV from the transient's, "
                                  f"more than {ENC_NODE_LIMIT_MV} mV")

    # check that the breakdown accounts for the whole noise
    netlist = os.path.join(folder, "cells.spice")
    aliases = figures.core_aliases(netlist) if os.path.isfile(netlist) else {}
    groups = figures.group_noise(devices, aliases)
    summed = math.sqrt(sum(noise * noise for noise in groups.values()))
    if abs(summed / total - 1.0) > ENC_TOTAL_TOLERANCE:
        raise figures.FigureError(f"the devices add up to {summed:.4g} V against a total of {total:.4g} V")

    electron = figures.enc_electrons(1.0, peak, charge_fc * FEMTO) ** -1
    enc_e = figures.enc_electrons(figures.rms_from_spectrum(frequencies, densities), peak, charge_fc * FEMTO)
    print(f"diag enc_op_error_mv {worst_mv:.3g}")
    for group, noise in groups.items():
        print(f"diag enc_{group}_e {noise / electron:.4g}")
    print(f"diag enc_noise2_e {total / electron:.4g}")
    return {"enc_e": enc_e}


def wakeup(folder):
    times, values = read_columns(os.path.join(folder, "wake_out.txt"), 2)
    enable = read_points(os.path.join(folder, "run.log"), "wake_enable", 1)
    pulses = read_points(os.path.join(folder, "run.log"), "wake_pulse", 1)
    if len(enable) != 1:
        raise LogError("expected one enable time")
    wake = figures.wake_time(times, values, enable[0][0], [p for (p,) in pulses])
    return {"wake_us": wake * 1e6}


RAILED_START = 1e-6


def supply(folder):
    log = os.path.join(folder, "run.log")
    columns = read_columns(os.path.join(folder, "supply_out.txt"), 8)
    times, out, ready, csaout, rail = columns[0], columns[1], columns[3], columns[5], columns[7]
    ramp_end = read_points(log, "supply_ramp_end", 1)
    step = read_points(log, "supply_step", 1)
    pulses = [p for (p,) in read_points(log, "supply_pulse", 1)]
    if len(ramp_end) != 1 or len(step) != 1:
        raise LogError("expected one ramp end and one step")
    ramp_end, step = ramp_end[0][0], step[0][0]

    # one phase after the ramp, one after the step
    figures_by_phase = {}
    for name, start, stop in (("ramp", ramp_end, step), ("step", step, times[-1])):
        phase = [p for p in pulses if start < p < stop]
        if len(phase) < 2:
            raise LogError(f"expected two or more pulses after the {name}, found {len(phase)}")
        amplitudes = figures.pulse_amplitudes(times, out, phase)
        print(f"diag {name}_pulses_mv " + " ".join(f"{1e3 * a:.4f}" for a in amplitudes))
        figures_by_phase[f"{name}_us"] = figures.ready_time(times, out, ready, rail, start, phase) * 1e6
    # Every level starts at 0 V with the supply, where the solver leaves READY a residue (1.9e-58 V
    # at tt) above half of no supply. The count starts 1 us in, as the deck's crossing lists do.
    begin = next((k for k, t in enumerate(times) if t >= RAILED_START), len(times))
    railed = figures.railed_ready_time(times[begin:], ready[begin:], csaout[begin:], rail[begin:])
    return {**figures_by_phase, "railed_ready_us": railed * 1e6}


MEASURES = {"leakage": leakage, "trimsweep": trimsweep, "enc": enc, "wakeup": wakeup,
            "supply": supply}

# transient benches whose figures the deck prints itself
CHECKED = ("pulse", "power", "powerdown", "branch", "startup", "stability")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(set(MEASURES) | set(CHECKED)))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply of the run (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        folder = args.dir or run_dir()
        vdd = args.vdd if args.vdd is not None else run_supply()
        print(f"post {args.bench}: reading {folder}", file=sys.stderr)
        tables = initial_check(folder, vdd)
        print(f"post {args.bench}: {tables} initial transient solutions within the rails", file=sys.stderr)
        results = MEASURES[args.bench](folder) if args.bench in MEASURES else {}
    except (LogError, figures.FigureError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
