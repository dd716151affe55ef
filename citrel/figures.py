"""Figures computed from bench results."""

import fnmatch
import math
import re

from citrel import netlist as netlist_lines

ELECTRON = 1.602176634e-19


class FigureError(ValueError):
    """Results from which a figure cannot be computed."""


def inl_pct(charges, amplitudes):
    """Largest deviation from the least-squares line, as a share of full scale."""
    if len(charges) != len(amplitudes) or len(charges) < 3:
        raise FigureError("INL needs at least three charges, each with an amplitude")
    count = len(charges)
    mean_q = sum(charges) / count
    mean_a = sum(amplitudes) / count
    spread = sum((q - mean_q) ** 2 for q in charges)
    if spread == 0:
        raise FigureError("INL needs distinct charges")
    slope = sum((q - mean_q) * (a - mean_a) for q, a in zip(charges, amplitudes)) / spread
    offset = mean_a - slope * mean_q
    full_scale = slope * max(charges) + offset
    if full_scale <= 0:
        raise FigureError("the fitted full scale is not positive")
    worst = max(abs(a - (slope * q + offset)) for q, a in zip(charges, amplitudes))
    return 100.0 * worst / full_scale


def gain_change_pct(gain_low, gain_high):
    """Change of gain from the low-leakage to the high-leakage point."""
    if gain_low <= 0 or gain_high <= 0:
        raise FigureError("gains must be positive")
    return 100.0 * abs(gain_high - gain_low) / gain_low


def trim_steps(gains):
    """Span and adjacent steps of the gain over codes 0 upwards, in percent.

    Gain falls as the code rises, so a step in the direction of the trim is positive.
    """
    if len(gains) < 2 or any(g <= 0 for g in gains):
        raise FigureError("trim steps need at least two positive gains")
    steps = [100.0 * (gains[k] / gains[k + 1] - 1.0) for k in range(len(gains) - 1)]
    span = 100.0 * (gains[0] / gains[-1] - 1.0)
    return span, max(steps), min(steps)


def rms_from_spectrum(frequencies, densities):
    """RMS value of a density in units per root hertz, by the trapezoidal rule."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise FigureError("a spectrum needs at least two points")
    total = 0.0
    for k in range(len(frequencies) - 1):
        width = frequencies[k + 1] - frequencies[k]
        if width <= 0:
            raise FigureError("frequencies must rise")
        total += 0.5 * width * (densities[k] ** 2 + densities[k + 1] ** 2)
    return math.sqrt(total)


def enc_electrons(noise_rms, peak, charge):
    """Output noise divided by the peak of one electron."""
    if peak <= 0 or charge <= 0:
        raise FigureError("the pulse peak and its charge must be positive")
    return noise_rms / (peak * ELECTRON / charge)


def parabolic_peak(times, values, start, stop):
    """Largest value in [start, stop], refined through its two neighbours."""
    index = [k for k, t in enumerate(times) if start <= t <= stop]
    if len(index) < 3:
        raise FigureError(f"fewer than three samples between {start} and {stop}")
    best = max(index, key=lambda k: values[k])
    if best in (index[0], index[-1]):
        raise FigureError(f"the peak between {start} and {stop} lies on the window's edge")
    t0, t1, t2 = times[best - 1], times[best], times[best + 1]
    v0, v1, v2 = values[best - 1], values[best], values[best + 1]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    if a >= 0:
        return t1, v1
    vertex = -b / (2 * a)
    if not t0 <= vertex <= t2:
        return t1, v1
    c = v1 - a * t1 * t1 - b * t1
    return vertex, a * vertex * vertex + b * vertex + c


def value_at(times, values, when):
    """Linear interpolation of a sampled waveform."""
    if not times[0] <= when <= times[-1]:
        raise FigureError(f"time {when} lies outside the waveform")
    for k in range(len(times) - 1):
        if times[k] <= when <= times[k + 1]:
            span = times[k + 1] - times[k]
            if span == 0:
                return values[k]
            share = (when - times[k]) / span
            return values[k] + share * (values[k + 1] - values[k])
    raise FigureError(f"time {when} was not found")


def pulse_amplitudes(times, values, pulses, window=4e-6):
    """Peak of each pulse above the value just before it."""
    amplitudes = []
    for start in pulses:
        _, top = parabolic_peak(times, values, start, start + window)
        amplitudes.append(top - value_at(times, values, start - 0.1e-6))
    return amplitudes


def settled_from(pulses, amplitudes, peak_pct):
    """First pulse from which every later one lies within `peak_pct` of the last, the reference."""
    if amplitudes[-1] <= 0:
        raise FigureError("the reference pulse has no positive amplitude")
    first = pulses[-1]
    for when, amplitude in reversed(list(zip(pulses, amplitudes))):
        if abs(amplitude / amplitudes[-1] - 1.0) > peak_pct / 100.0:
            break
        first = when
    return first


def wake_time(times, values, enable, pulses, baseline_mv=5.0, peak_pct=1.0, window=4e-6, tail=20e-6):
    """Time from enable after which the baseline and every pulse match the settled channel.

    `pulses` are the injection times, the last one being the settled reference, whose
    baseline just before it is the final one. The baseline is every sample from enable to
    the reference, less `tail` after each pulse. It holds from its last sample outside the
    band, and the pulses hold from the first pulse after which all lie within `peak_pct`.
    """
    if len(pulses) < 2:
        raise FigureError("wake-up needs at least one pulse before the reference")
    if sorted(pulses) != list(pulses) or pulses[0] <= enable:
        raise FigureError("pulses must follow enable in order")
    if len(times) != len(values) or sorted(times) != list(times):
        raise FigureError("the waveform's times must rise, one value each")
    if pulses[-1] + window > times[-1] or enable < times[0]:
        raise FigureError("the waveform does not cover enable and the reference pulse")
    reference = pulses[-1]
    final_base = value_at(times, values, reference - 0.1e-6)

    # amplitudes against the reference
    pulses_from = settled_from(pulses, pulse_amplitudes(times, values, pulses, window), peak_pct)

    # last baseline sample outside the band
    base_from = enable
    for t, v in zip(times, values):
        if t < enable or t > reference - 0.1e-6:
            continue
        if any(start - 0.1e-6 < t < start + tail for start in pulses[:-1]):
            continue
        if abs(v - final_base) > baseline_mv * 1e-3:
            base_from = t
    return max(pulses_from, base_from) - enable


def ready_time(times, values, ready, supply, start, pulses, peak_pct=1.0, window=4e-6):
    """Time from `start` until READY is high and a pulse lies within `peak_pct` of the settled one.

    `pulses` are the injection times after `start`, the last being the settled reference.
    READY is high above half the supply. A pulse counts only when READY is high from before
    it to past the reference, and the figure is the first counted pulse from which every
    later pulse lies within `peak_pct` of the reference.
    """
    if len(pulses) < 2:
        raise FigureError("the phase needs at least one pulse before the reference")
    if sorted(pulses) != list(pulses) or pulses[0] <= start:
        raise FigureError("pulses must follow the start of the phase in order")
    if not len(times) == len(values) == len(ready) == len(supply) or sorted(times) != list(times):
        raise FigureError("the waveforms' times must rise, one value of each a time")
    reference = pulses[-1]
    if reference + window > times[-1] or start < times[0]:
        raise FigureError("the waveforms do not cover the phase and its reference pulse")

    # last time READY is low up to the reference's peak
    ready_from = start
    for t, level, rail in zip(times, ready, supply):
        if start <= t <= reference + window and level <= rail / 2:
            ready_from = t
    if ready_from >= reference:
        raise FigureError(f"READY is not high at the reference pulse ({reference:.6g} s)")

    # counted pulses against the reference
    counted = [p for p in pulses if p > ready_from]
    return settled_from(counted, pulse_amplitudes(times, values, counted, window), peak_pct) - start


def railed_ready_time(times, ready, csaout, supply, share=0.86):
    """Time for which READY is high while CSAOUT lies above `share` of the supply.

    Between two samples the time is shared out by linear interpolation of the smaller
    of the two margins, READY over half the supply and CSAOUT over its threshold.
    """
    if not len(times) == len(ready) == len(csaout) == len(supply) or len(times) < 2:
        raise FigureError("the waveforms need at least two samples, one value of each a time")
    margins = [min(level - rail / 2, out - share * rail) for level, out, rail in zip(ready, csaout, supply)]
    total = 0.0
    for k in range(len(times) - 1):
        span = times[k + 1] - times[k]
        if span < 0:
            raise FigureError("the waveforms' times must rise")
        first, second = margins[k], margins[k + 1]
        if first > 0 and second > 0:
            total += span
        elif first > 0 or second > 0:
            total += span * max(first, second) / abs(first - second)
    return total


# noise groups in print order, each with the device paths (fnmatch patterns) in it
# Resistors come first, so that a resistor inside an amplifier's block is counted
# with its own kind.
NOISE_GROUPS = (
    ("detector", ("rshot",)),
    ("res_r1", ("xdut.xshaper.xr1", "xdut.xshaper.xr1b*", "xdut.xshaper.xr1f*")),
    ("res_rp", ("xdut.xshaper.xrp", "xdut.xshaper.xrp[0-9]*")),
    ("res_ra_rb", ("xdut.xshaper.xra", "xdut.xshaper.xra[0-9]*", "xdut.xshaper.xrb", "xdut.xshaper.xrb[0-9]*")),
    ("res_rab", ("xdut.xshaper.xrab",)),
    ("res_zero", ("xdut.xshaper.xs1rz", "xdut.xshaper.xs2rz", "xdut.xbias.xarz")),
    ("res_divider", ("xdut.xbias.xdv*", "xdut.xbias.xcr", "xdut.xbias.xdt2")),
    ("res_filter", ("xdut.xbias.xfc1", "xdut.xbias.xfr1", "xdut.xbias.xfa1", "xdut.xcsa.xrf*")),
    ("mf", ("xdut.xcore.xmf*",)),
    ("branch", ("xdut.xcore.xmb*",)),
    ("m1", ("xdut.xcore.xm1", "xdut.xcore.xm1_*")),
    ("csa_amplifier", ("xdut.xcsa.xnsink", "xdut.xcsa.xpload", "xdut.xcsa.xncasc")),
    ("csa_reference", ("xdut.xcsa.*", "xdut.xbias.xbc*")),
    ("vra_buffer", ("xdut.xbias.xab*", "xdut.xbias.xao*", "xdut.xbias.xas*", "xdut.xbias.xacc",
                    "xdut.xbias.xapd*")),
    ("s1", ("xdut.xshaper.xs1*", "xdut.xshaper.xr1s*", "xdut.xshaper.xc1*")),
    ("s2", ("xdut.xshaper.xs2*", "xdut.xshaper.xcab", "xdut.xshaper.xcb")),
    ("bias_filters", ("xdut.xbias.*", "xdut.xshaper.*")),
    ("other", ("*",)),
)


def device_path(name):
    """Instance path of a noise2 entry: MOS and kit-resistor parts lose their last field.

    A companion rc_INSTANCE_NAME stands for xdut.INSTANCE.NAME.
    """
    if name.startswith(("m.", "r.")):
        return name[2:].rsplit(".", 1)[0]
    if name.startswith("rc_"):
        instance, _, resistor = name[3:].partition("_")
        if not resistor:
            raise FigureError(f"companion '{name}' names no instance")
        return f"xdut.{instance}.{resistor}"
    return name


def core_aliases(netlist):
    """Schematic-like names for the devices of an extracted citrel_core, found from their nets.

    Extraction numbers the core's devices (x0, x1, ...), so M1 is the pfet driven by IN, Mf
    the VGF-gated nfets on IN, NF or an NFS node of its lower half, the branch the other
    VGF-gated nfets but the sink switch, and the rest keep their numbers. A schematic netlist
    gives no aliases.
    """
    aliases = {}
    try:
        lines = netlist_lines.read_subcircuit(netlist, "citrel_core")
    except ValueError:
        return aliases
    for line in lines:
        device = netlist_lines.instance(line)
        if device is None:
            continue
        name, nets, model = device
        if not re.fullmatch(r"x\d+", name) or "fet" not in model or len(nets) != 4:
            continue
        drain, gate, source, _ = nets
        ends = {drain, source}
        if "pfet" in model and gate == "in":
            kind = "xm1"
        elif gate == "vgf" and "fbsink" in ends:
            kind = "xfbs"
        elif gate == "vgf" and any(end in ("in", "nf") or re.fullmatch(r"nfs\d+", end) for end in ends):
            kind = "xmf"
        elif gate == "vgf":
            kind = "xmb"
        else:
            continue
        aliases[f"xdut.xcore.{name}"] = f"xdut.xcore.{kind}_{name}"
    return aliases


def noise_group(path):
    """Name of the block a device path belongs to."""
    for group, patterns in NOISE_GROUPS:
        if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns):
            return group
    raise FigureError(f"no noise group for '{path}'")


def group_noise(contributions, aliases=None):
    """Root-sum-square of the devices' integrated output noise in each group."""
    aliases = aliases or {}
    squares = {group: 0.0 for group, _ in NOISE_GROUPS}
    for name, value in contributions.items():
        if value < 0:
            raise FigureError(f"'{name}' has a negative noise contribution")
        path = device_path(name)
        squares[noise_group(aliases.get(path, path))] += value * value
    return {group: math.sqrt(total) for group, total in squares.items()}


def worst_difference(first, second):
    """Largest absolute difference between two equal-length rows of values."""
    if len(first) != len(second) or not first:
        raise FigureError("the rows to compare must have the same, non-zero length")
    return max(abs(a - b) for a, b in zip(first, second))
