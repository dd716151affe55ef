"""INL of a trimmed part."""

import sys

from citrel import figures, trim
from citrel.model import INL_CHARGES_FC as CHARGES_FC


def trimmed_inl(session, code, vdd, temp):
    """INL over the charges, one wake-up at the run's supply and temperature at the trimmed code."""
    gains = trim.run_train(session, [code] * len(CHARGES_FC), vdd, temp, CHARGES_FC)
    amplitudes = [gain * charge * 1e-3 for gain, charge in zip(gains, CHARGES_FC)]
    for charge, amplitude in zip(CHARGES_FC, amplitudes):
        print(f"inl_point {charge:g} {amplitude:.6g}")
    try:
        return {"inl_pct": figures.inl_pct(list(CHARGES_FC), amplitudes)}
    except figures.FigureError as error:
        raise trim.SimulationError(str(error)) from None


def main():
    return trim.run(trimmed_inl, "inl")


if __name__ == "__main__":
    sys.exit(main())
