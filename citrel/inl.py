"""INL of a trimmed part, with the INL of each stage to place its cause."""

import sys

from citrel import figures, trim
from citrel.model import INL_CHARGES_FC as CHARGES_FC


def stage_steps(session, pulse):
    """Steps of CSAOUT (downward), S1OUT and CP (upward), VRA's largest excursion from its level
    before the charge, and OUT's baseline, for the train's charge `pulse`.

    Each stage's INL over the charges shows where a nonlinearity enters: CSAOUT carries Mf's
    return, S1OUT what the branch leaves of it, CP what Rp and Cp add, and OUT what S2, its
    headroom and the VRA buffer's error under the pulse current (times g - 1) add.
    """
    before, window = trim.charge_window(pulse)
    csa_base = session.measure(f"meas tran csab{pulse} find v(xdut.csaout) {before}")
    csa_min = session.measure(f"meas tran csam{pulse} min v(xdut.csaout) {window}")
    s1_base = session.measure(f"meas tran s1b{pulse} find v(xdut.s1out) {before}")
    s1_max = session.measure(f"meas tran s1m{pulse} max v(xdut.s1out) {window}")
    cp_base = session.measure(f"meas tran cpb{pulse} find v(xdut.xshaper.cp) {before}")
    cp_max = session.measure(f"meas tran cpm{pulse} max v(xdut.xshaper.cp) {window}")
    vra_base = session.measure(f"meas tran vrab{pulse} find v(xdut.vra) {before}")
    vra_max = session.measure(f"meas tran vrah{pulse} max v(xdut.vra) {window}")
    vra_min = session.measure(f"meas tran vral{pulse} min v(xdut.vra) {window}")
    out_base = session.measure(f"meas tran outb{pulse} find v(out) {before}")
    vra_error = max(vra_max - vra_base, vra_min - vra_base, key=abs)
    return csa_base - csa_min, s1_max - s1_base, cp_max - cp_base, vra_error, out_base


def trimmed_inl(session, code, vdd, temp):
    """INL over the charges, one wake-up at the run's supply and temperature at the trimmed code."""
    gains = trim.run_train(session, [code] * len(CHARGES_FC), vdd, temp, CHARGES_FC)
    amplitudes = [gain * charge * 1e-3 for gain, charge in zip(gains, CHARGES_FC)]
    for charge, amplitude in zip(CHARGES_FC, amplitudes):
        print(f"inl_point {charge:g} {amplitude:.6g}")
    steps = [stage_steps(session, pulse) for pulse in range(len(CHARGES_FC))]
    try:
        inl = figures.inl_pct(list(CHARGES_FC), amplitudes)
        csa_inl = figures.inl_pct(list(CHARGES_FC), [step[0] for step in steps])
        s1_inl = figures.inl_pct(list(CHARGES_FC), [step[1] for step in steps])
        cp_inl = figures.inl_pct(list(CHARGES_FC), [step[2] for step in steps])
    except figures.FigureError as error:
        raise trim.SimulationError(str(error)) from None
    baselines = [step[4] for step in steps]
    print(f"diag inl stages: csaout {csa_inl:.4f} % s1out {s1_inl:.4f} % cp {cp_inl:.4f} % "
          f"out {inl:.4f} % baseline {min(baselines):.4f} to {max(baselines):.4f} V "
          f"peak {baselines[-1] + amplitudes[-1]:.4f} V")
    print("diag inl vra_error_mv " + " ".join(f"{step[3] * 1e3:.3f}" for step in steps))
    return {"inl_pct": inl}


def main():
    return trim.run(trimmed_inl, "inl")


if __name__ == "__main__":
    sys.exit(main())
