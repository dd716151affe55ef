"""citrel error-and-noise model."""

import dataclasses
import json
import math

import numpy as np

from citrel import figures

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
FEMTO = 1e-15
INL_CHARGES_FC = (0.5, 1, 2, 4, 6, 8, 10, 12, 15)


class FitError(ValueError):
    """A block simulation that a parameter cannot be fitted from."""


@dataclasses.dataclass
class Parameters:
    """Fitted parameters of one corner; every capacitance in F, time in s, current in A."""

    temperature: float      # C
    vdd: float              # V
    cf: float               # feedback capacitance seen by the charge, Q / CSAOUT step
    slope: float            # Mf subthreshold slope factor n
    tau_csa: float          # charge amplifier rise
    ratio: float            # branch ratio N, charge into SUM over charge at IN
    epsilon: float          # branch copy error of the Mf current
    c1: float               # S1 feedback capacitance at code 0
    trim_step: float        # relative C1 added by one code
    tau1: float             # R1 C1
    tau2: float             # Rp Cp
    gain_s2: float          # S2 gain g
    tau3: float             # S2 band limit
    baseline: float         # OUT at 0.1 nA leakage
    baseline_slope: float   # OUT baseline shift per ampere of leakage, 20 g R1
    out_max: float          # highest OUT
    noise_parallel: float   # input current noise beyond the detector, Mf and the branch, A^2/Hz
    noise_series: float     # white series noise as input charge, C^2/Hz
    noise_flicker: float    # 1/f series noise as input charge, C^2 (times 1/f in Hz)

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(dataclasses.asdict(self), handle, indent=1)
            handle.write("\n")

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            values = json.load(handle)
        names = {field.name for field in dataclasses.fields(cls)}
        if set(values) != names:
            raise FitError(f"{path}: expected the parameters {sorted(names)}, found {sorted(values)}")
        return cls(**values)


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15) / ELECTRON


def first_order(signal, tau, step):
    """Response of 1 / (1 + s tau) to a signal sampled every step, held between samples."""
    decay = math.exp(-step / tau)
    output = np.empty_like(signal)
    state = 0.0
    for index, value in enumerate(signal):
        output[index] = state
        state = state * decay + (1.0 - decay) * value
    return output


class Channel:
    """The channel at one leakage and trim code."""

    def __init__(self, parameters, leakage=1e-10, code=7):
        self.p = parameters
        self.leakage = leakage
        self.code = code

    # signal path
    @property
    def c1(self):
        return self.p.c1 * (1.0 + self.p.trim_step * self.code)

    @property
    def r1(self):
        return self.p.tau1 / self.c1

    @property
    def tau_mf(self):
        """Mf's small-signal time constant, Cf n UT / IL."""
        return self.p.cf * self.p.slope * thermal_voltage(self.p.temperature) / self.leakage

    @property
    def baseline(self):
        return self.p.baseline + self.p.baseline_slope * (self.leakage - 1e-10)

    def mf_current(self, charge, times):
        """Mf's current above the leakage after a charge, from its exponential law.

        With VGF fixed, a drop V of CSAOUT raises Mf's current to IL exp(V / (n UT)), and
        Cf dV/dt = -IL (exp(V / (n UT)) - 1) has the closed solution used here.
        """
        scale = self.p.slope * thermal_voltage(self.p.temperature)
        start = charge / self.p.cf
        remaining = 1.0 - (1.0 - math.exp(-start / scale)) * np.exp(-times / self.tau_mf)
        drop = -scale * np.log(remaining)
        return self.leakage * np.expm1(drop / scale)

    def pulse(self, charge_fc, times):
        """OUT in V at the given times (s, evenly spaced from 0) after a charge in fC at IN."""
        step = times[1] - times[0]
        charge = charge_fc * FEMTO

        # current into SUM: N times the charge at once, and N epsilon times Mf's return
        current = self.p.ratio * self.p.epsilon * self.mf_current(charge, times)
        current[0] += self.p.ratio * charge / step
        current = first_order(current, self.p.tau_csa, step)

        # S1 into R1 || C1, then Rp Cp, then S2 with its band limit
        s1 = first_order(current * self.r1, self.p.tau1, step)
        s2_in = first_order(s1, self.p.tau2, step)
        out = self.p.gain_s2 * first_order(s2_in, self.p.tau3, step)
        return np.minimum(self.baseline + out, self.p.out_max)

    def peak(self, charge_fc, stop=8e-6, step=1e-9):
        """Peak above the baseline in V and its time in s."""
        times = np.arange(0.0, stop, step)
        out = self.pulse(charge_fc, times)
        index = int(np.argmax(out))
        if 0 < index < len(out) - 1:
            time, value = figures.parabolic_peak(list(times), list(out), times[index - 1], times[index + 1])
        else:
            time, value = times[index], out[index]
        return min(value, self.p.out_max) - self.baseline, time

    def gain_mv_fc(self, charge_fc=10.0):
        return self.peak(charge_fc)[0] / charge_fc * 1e3

    def inl_pct(self):
        amplitudes = [self.peak(charge)[0] for charge in INL_CHARGES_FC]
        return figures.inl_pct(list(INL_CHARGES_FC), amplitudes)

    # noise
    def response(self, frequencies):
        """Small-signal OUT per coulomb at IN."""
        s = 2j * np.pi * frequencies
        branch = self.p.ratio * (1.0 + self.p.epsilon / (1.0 + s * self.tau_mf)) / (1.0 + s * self.p.tau_csa)
        shaper = self.r1 / (1.0 + s * self.p.tau1) / (1.0 + s * self.p.tau2) * self.p.gain_s2 / (1.0 + s * self.p.tau3)
        return branch * shaper

    def noise_terms(self):
        """Input charge densities in C^2/Hz as functions of frequency, by source."""
        shot = 2.0 * ELECTRON * self.leakage

        def parallel(current):
            return lambda f: current / (2.0 * np.pi * f) ** 2

        return {
            "detector": parallel(shot),
            "mf": parallel(shot),
            "branch": parallel(shot / self.p.ratio),
            "parallel": parallel(self.p.noise_parallel),
            "series": lambda f: self.p.noise_series + 0.0 * f,
            "flicker": lambda f: self.p.noise_flicker / f,
        }

    def enc_e(self, low=10.0, high=1e8, points=2000):
        """ENC in electrons, total and by source, over the channel's own response."""
        frequencies = np.logspace(math.log10(low), math.log10(high), points)
        gain = np.abs(self.response(frequencies)) ** 2
        electron_peak = self.peak(1.0)[0] * ELECTRON / FEMTO
        parts = {}
        for name, density in self.noise_terms().items():
            variance = np.trapezoid(density(frequencies) * gain, frequencies)
            parts[name] = math.sqrt(max(variance, 0.0)) / electron_peak
        total = math.sqrt(sum(value * value for value in parts.values()))
        return total, parts


# fits
def exponential_tail(times, values):
    """Amplitude at time zero and time constant of a decaying exponential, by a log-linear fit."""
    times, values = np.asarray(times), np.asarray(values)
    if len(times) < 3 or np.any(values <= 0):
        raise FitError("an exponential tail needs three or more positive samples")
    slope, intercept = np.polyfit(times, np.log(values), 1)
    if slope >= 0:
        raise FitError("the tail does not decay")
    return math.exp(intercept), -1.0 / slope


def mf_discharge(times, drop, scale):
    """Start and time constant of Mf's discharge for one n UT, with the fit's rms residual.

    1 - exp(-V / (n UT)) decays as a plain exponential, so its logarithm is a line in time.
    """
    remaining = 1.0 - np.exp(-np.asarray(drop) / scale)
    if np.any(remaining <= 0):
        raise FitError("CSAOUT rises above its baseline in the discharge window")
    slope, intercept = np.polyfit(times, np.log(remaining), 1)
    residual = np.log(remaining) - (slope * np.asarray(times) + intercept)
    if slope >= 0:
        raise FitError("CSAOUT does not return")
    start = -scale * math.log(1.0 - math.exp(intercept)) if intercept < 0 else math.inf
    return start, -1.0 / slope, float(np.sqrt(np.mean(residual ** 2)))


def fit_discharge(times, drop, low=0.01, high=0.12, steps=200):
    """n UT, starting drop and time constant of Mf's discharge, the n UT that fits it best."""
    best = None
    for scale in np.linspace(low, high, steps):
        start, tau, residual = mf_discharge(times, drop, scale)
        if math.isfinite(start) and (best is None or residual < best[3]):
            best = (scale, start, tau, residual)
    if best is None:
        raise FitError("no n UT fits the discharge")
    if best[0] in (low, high):
        raise FitError(f"the best n UT ({best[0]:.3g} V) lies at the end of the search")
    return best[:3]


def shaper_moments(times, first, second):
    """Gain and the two time constants between two pulses, from their areas and moments.

    A chain of first-order sections keeps the area times its gain and adds each time
    constant to the mean delay and its square to the variance.
    """
    times = np.asarray(times)
    area_first = np.trapezoid(first, times)
    area_second = np.trapezoid(second, times)
    if area_first <= 0 or area_second <= 0:
        raise FitError("a pulse has no positive area")
    mean_first = np.trapezoid(times * first, times) / area_first
    mean_second = np.trapezoid(times * second, times) / area_second
    spread_first = np.trapezoid((times - mean_first) ** 2 * first, times) / area_first
    spread_second = np.trapezoid((times - mean_second) ** 2 * second, times) / area_second
    total = mean_second - mean_first
    squares = spread_second - spread_first
    product = (total * total - squares) / 2.0
    discriminant = total * total - 4.0 * product
    if total <= 0 or product <= 0 or discriminant < 0:
        raise FitError(f"the moments give no two real time constants (sum {total:.3g} s, "
                       f"sum of squares {squares:.3g} s^2)")
    root = math.sqrt(discriminant)
    return area_second / area_first, (total + root) / 2.0, (total - root) / 2.0


def branch_ratio(returned, charge_ratio):
    """N and epsilon from the charge into SUM against the share of the charge Mf has returned.

    The charge into SUM over the charge at IN is N (1 + epsilon F), where F is that share.
    """
    slope, intercept = np.polyfit(np.asarray(returned), np.asarray(charge_ratio), 1)
    if intercept <= 0:
        raise FitError("the branch passes no charge")
    return intercept, slope / intercept


def trim_scaling(codes, capacitances):
    """C1 at code 0 and the share of it that each code adds."""
    if len(set(codes)) < 2:
        raise FitError("the trim fit needs two codes or more")
    slope, intercept = np.polyfit(np.asarray(codes, dtype=float), np.asarray(capacitances), 1)
    if intercept <= 0 or slope <= 0:
        raise FitError("C1 does not grow with the code")
    return intercept, slope / intercept


def noise_densities(frequencies, densities, weights):
    """Parallel current, white and 1/f series terms of an input charge density, by weighted least squares.

    The density is a / (2 pi f)^2 + b + c / f, each point weighted by its share of the noise.
    """
    frequencies = np.asarray(frequencies)
    densities = np.asarray(densities)
    scale = np.sqrt(np.asarray(weights)) / densities
    design = np.column_stack([1.0 / (2.0 * np.pi * frequencies) ** 2, np.ones_like(frequencies), 1.0 / frequencies])
    solution, *_ = np.linalg.lstsq(design * scale[:, None], densities * scale, rcond=None)
    return tuple(float(value) for value in solution)
