"""Figures from a bench's own output, run after its deck."""

import argparse
import os
import sys

from citrel import figures
from citrel.logs import LogError, read_columns, read_points

FEMTO = 1e-15
INL_CHARGES_FC = (0.5, 1, 2, 4, 6, 8, 10, 12, 15)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogError("SIGNOFF_DIR is not set")
    return folder


def inl(folder):
    rows = read_points(os.path.join(folder, "run.log"), "inl_point", 2)
    if len(rows) != len(INL_CHARGES_FC) or any(q != c for (q, _), c in zip(rows, INL_CHARGES_FC)):
        raise LogError(f"expected INL points at {INL_CHARGES_FC} fC, found {[q for q, _ in rows]}")
    charges = [q for q, _ in rows]
    amplitudes = [a for _, a in rows]
    return {"inl_pct": figures.inl_pct(charges, amplitudes)}


def leakage(folder):
    rows = read_points(os.path.join(folder, "run.log"), "leakage_point", 2)
    if len(rows) != 2:
        raise LogError(f"expected two leakage points, found {len(rows)}")
    (low_leak, low_gain), (high_leak, high_gain) = sorted(rows)
    if low_leak == high_leak:
        raise LogError("both leakage points have the same leakage")
    return {"gain_change_pct": figures.gain_change_pct(low_gain, high_gain)}


def trimsweep(folder):
    rows = read_points(os.path.join(folder, "run.log"), "trim_point", 2)
    codes = [int(code) for code, _ in rows]
    if codes != list(range(16)):
        raise LogError(f"expected codes 0 to 15 in order, found {codes}")
    span, step_max, step_min = figures.trim_steps([gain for _, gain in rows])
    return {"span_pct": span, "step_max_pct": step_max, "step_min_pct": step_min}


def enc(folder):
    frequencies, densities = read_columns(os.path.join(folder, "enc_noise.txt"), 2)
    rows = read_points(os.path.join(folder, "run.log"), "enc_pulse", 2)
    if len(rows) != 1:
        raise LogError(f"expected one enc pulse, found {len(rows)}")
    charge_fc, peak = rows[0]
    noise = figures.rms_from_spectrum(frequencies, densities)
    return {"enc_e": figures.enc_electrons(noise, peak, charge_fc * FEMTO)}


def wakeup(folder):
    times, values = read_columns(os.path.join(folder, "wake_out.txt"), 2)
    enable = read_points(os.path.join(folder, "run.log"), "wake_enable", 1)
    pulses = read_points(os.path.join(folder, "run.log"), "wake_pulse", 1)
    if len(enable) != 1:
        raise LogError("expected one enable time")
    wake = figures.wake_time(times, values, enable[0][0], [p for (p,) in pulses])
    return {"wake_us": wake * 1e6}


MEASURES = {"inl": inl, "leakage": leakage, "trimsweep": trimsweep, "enc": enc, "wakeup": wakeup}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = args.dir or run_dir()
        print(f"post {args.bench}: reading {folder}", file=sys.stderr)
        results = MEASURES[args.bench](folder)
    except (LogError, figures.FigureError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
