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
    slope: float            # n, CSAOUT's drop over the drop of Mf's source FB (1 / the follower's gain)
    inner_ratio: float      # capacitance of the node between Mf's halves over Cf
    tau_csa: float          # charge amplifier rise
    ratio: float            # branch ratio N, charge into SUM over charge at IN
    epsilon: float          # branch copy error of the Mf current
    c1: float               # S1 feedback capacitance at code 0
    trim_step: float        # relative C1 added by one code
    tau1: float             # R1 C1 at code 0
    tau1_step: float        # relative R1 C1 added by one code
    tau_s1: float           # S1's own rise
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
    def tau1(self):
        return self.p.tau1 * (1.0 + self.p.tau1_step * self.code)

    @property
    def r1(self):
        return self.tau1 / self.c1

    @property
    def tau_mf(self):
        """Mf's small-signal time constant, Cf n UT / IL."""
        return self.p.cf * self.p.slope * thermal_voltage(self.p.temperature) / self.leakage

    @property
    def baseline(self):
        return self.p.baseline + self.p.baseline_slope * (self.leakage - 1e-10)

    def mf_current(self, charge, times):
        """Mf's current into IN above the leakage after a charge, from its two subthreshold halves."""
        scale = self.p.slope * thermal_voltage(self.p.temperature)
        _, inner = discharge(times, charge / self.p.cf, scale, self.p.inner_ratio, self.tau_mf)
        return self.leakage * np.expm1(inner / scale)

    def pulse(self, charge_fc, times):
        """OUT in V at the given times (s, evenly spaced from 0) after a charge in fC at IN."""
        step = times[1] - times[0]
        charge = charge_fc * FEMTO

        # current into SUM: N times the charge at once, and N epsilon times Mf's return
        current = self.p.ratio * self.p.epsilon * self.mf_current(charge, times)
        current[0] += self.p.ratio * charge / step
        current = first_order(current, self.p.tau_csa, step)

        # S1 into R1 || C1, then Rp Cp, then S2 with its band limit
        s1 = first_order(first_order(current * self.r1, self.tau1, step), self.p.tau_s1, step)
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
        """Small-signal OUT per ampere into IN (a charge Q arriving at once gives Q times this).

        Linearised, Mf returns a charge through 1 / (1 + s tau + s^2 ratio tau^2).
        """
        s = 2j * np.pi * frequencies
        tau = self.tau_mf
        returned = 1.0 / (1.0 + s * tau + s * s * self.p.inner_ratio * tau * tau)
        branch = self.p.ratio * (1.0 + self.p.epsilon * returned) / (1.0 + s * self.p.tau_csa)
        shaper = (self.r1 / (1.0 + s * self.tau1) / (1.0 + s * self.p.tau_s1) / (1.0 + s * self.p.tau2)
                  * self.p.gain_s2 / (1.0 + s * self.p.tau3))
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
        # a charge density reaches OUT as a current, (2 pi f)^2 times it, through the transimpedance
        gain = np.abs(2.0 * np.pi * frequencies * self.response(frequencies)) ** 2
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


def lagged_exponential(times, values, taus=np.geomspace(0.2e-6, 3e-6, 121), lags=np.geomspace(1e-9, 0.3e-6, 61)):
    """Amplitude, time constant and lag of A exp(-t / tau) seen through 1 / (1 + s lag), by least squares.

    The amplitude is solved for each pair on the grid, and the pair with the least error is kept.
    """
    times, values = np.asarray(times), np.asarray(values)
    best = None
    for tau in taus:
        for lag in lags:
            if abs(tau - lag) < 1e-12:
                continue
            shape = tau / (tau - lag) * (np.exp(-times / tau) - np.exp(-times / lag))
            amplitude = float(np.dot(shape, values) / np.dot(shape, shape))
            error = float(np.sum((values - amplitude * shape) ** 2))
            if best is None or error < best[3]:
                best = (amplitude, float(tau), float(lag), error)
    if best[0] <= 0:
        raise FitError("the pulse has no positive amplitude")
    if best[1] in (taus[0], taus[-1]) or best[2] == lags[-1]:
        raise FitError(f"the best time constant ({best[1]:.3g} s) or lag ({best[2]:.3g} s) lies at the end of the search")
    return best[:3]


def discharge(times, start, scale, ratio, tau):
    """CSAOUT's drop after a charge, and the drop of the node between Mf's halves.

    Both halves of Mf are saturated in weak inversion with their gates at VGF and are driven
    from their sources. A drop V of CSAOUT moves FB, the lower half's source, by V / n through
    the follower, which raises the lower half's current to IL exp(V / nUT). That current first
    pulls the inner node down by u (counted, like V, at CSAOUT), and only the upper half's
    current IL exp(u / nUT) returns Cf's charge:

        Cf dV/dt = -IL (exp(u / nUT) - 1)
        ratio Cf du/dt = IL (exp(V / nUT) - exp(u / nUT))

    with tau = Cf nUT / IL. The arguments may be arrays of equal shape, to fit many at once.
    The inner node is stepped semi-implicitly, since its own time constant can be far shorter.
    """
    start, scale, ratio, tau = np.broadcast_arrays(
        *(np.asarray(value, dtype=float) for value in (start, scale, ratio, tau)))
    drop = np.empty((len(times),) + start.shape)
    inner_drop = np.empty_like(drop)
    voltage, inner = start.copy(), np.zeros_like(start)
    for index in range(len(times)):
        drop[index], inner_drop[index] = voltage, inner
        if index + 1 == len(times):
            break
        step = times[index + 1] - times[index]
        upper = np.exp(inner / scale)
        rate = scale / (ratio * tau)
        inner = inner + step * rate * (np.exp(voltage / scale) - upper) / (1.0 + step * rate * upper / scale)
        voltage = voltage - step * scale / tau * (np.exp(inner / scale) - 1.0)
    return drop, inner_drop


RATIOS = 0.03 * (10.0 / 0.03) ** (np.arange(43) / 30)


def fit_discharge(runs, temperature, slopes=np.linspace(1.0, 2.5, 31), ratios=RATIOS, step=5e-9):
    """n and the inner node's capacitance ratio that fit CSAOUT's drop at one or more leakages.

    Each run is (times from the charge, drop, starting drop, Cf / IL), so that tau = Cf n UT / IL.
    The discharges alone set n and the ratio only as a pair at some corners (at ff the error
    stays within 1 % from n = 1.0 to 1.5), so the model bench gives a single n, from the
    follower, and the ratio alone is searched. An end of a search with more than one value fails.
    The ratios step by (10 / 0.03)^(1/30) from 0.03 to about 100: with the 64 um2 lower half the
    fit gives 7 to 15 Cf on the inner node.
    The model is stepped on an even grid from the charge and read at the samples' times.
    """
    scales = slopes * thermal_voltage(temperature)
    grid_scale, grid_ratio = np.meshgrid(scales, ratios, indexing="ij")
    error = np.zeros_like(grid_scale)
    for times, drop, start, tau_per_volt in runs:
        times, drop = np.asarray(times), np.asarray(drop)
        grid = np.arange(0.0, times[-1] + step, step)
        modelled, _ = discharge(grid, start, grid_scale, grid_ratio, tau_per_volt * grid_scale)
        flat = modelled.reshape(len(grid), -1)
        sampled = np.stack([np.interp(times, grid, flat[:, column]) for column in range(flat.shape[1])], axis=1)
        error += (np.mean((sampled - drop[:, None]) ** 2, axis=0) / start ** 2).reshape(error.shape)
    error[~np.isfinite(error)] = np.inf
    best = np.unravel_index(np.argmin(error), error.shape)
    if not np.isfinite(error[best]):
        raise FitError("no n and ratio model the discharge")
    if any(size > 1 and index in (0, size - 1) for index, size in zip(best, error.shape)):
        raise FitError(f"the best fit (n {slopes[best[0]]:.3g}, ratio {ratios[best[1]]:.3g}) "
                       "lies at the end of the search")
    return float(slopes[best[0]]), float(ratios[best[1]]), float(math.sqrt(error[best] / len(runs)))


def shaper_lags(times, first, second, stop=3e-6, step=5e-9,
                firsts=np.geomspace(0.1e-6, 3e-6, 41), seconds=np.geomspace(1e-9, 0.5e-6, 31)):
    """Gain and the two time constants that take one pulse into the other over its first microseconds.

    The second pulse is taken as g times the first through 1 / (1 + s tau2) and 1 / (1 + s tau3);
    g is solved for each pair on the grid, and the pair with the least error is kept.
    """
    grid = np.arange(0.0, stop, step)
    source = np.interp(grid, times, first)
    target = np.interp(grid, times, second)
    best = None
    for tau2 in firsts:
        middle = first_order(source, tau2, step)
        for tau3 in seconds:
            shape = first_order(middle, tau3, step)
            gain = float(np.dot(shape, target) / np.dot(shape, shape))
            error = float(np.sum((target - gain * shape) ** 2))
            if best is None or error < best[3]:
                best = (gain, float(tau2), float(tau3), error)
    if best[0] <= 0:
        raise FitError("the second pulse does not follow the first")
    if best[1] in (firsts[0], firsts[-1]) or best[2] == seconds[-1]:
        raise FitError(f"the best time constants ({best[1]:.3g} s, {best[2]:.3g} s) lie at the end of the search")
    return best[:3]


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
