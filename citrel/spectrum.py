"""Pulse-height spectrum from the model."""

import argparse
import dataclasses
import json
import math
import os
import shlex
import sys
import time

import numpy as np

from citrel import model
from citrel.model import ELECTRON, FEMTO

DEFAULT_PARAMETERS = "build/model/tt/parameters.json"
DEFAULT_OUTPUT = "build/spectrum"
SEED = 1
PULSES = 100_000
RATES = (10.0, 1e5)
LEAKAGES = (1e-10, 1e-9)
CODE = 7

# Source seen by a silicon PIN diode behind a dosimeter's window. Cs-137's 661.7 keV
# gammas deposit mostly by Compton scattering, so the Klein-Nishina electron spectrum up
# to the 477 keV edge carries most counts, each electron taken to stop in the diode. The
# photopeak gets 0.2 %, since silicon absorbs 662 keV almost only by scattering, and lands
# beyond the 15 fC range at OUT's ceiling. The environmental background is a falling
# exponential with a 40 keV mean. Am-241's 59.5 keV line is added as a test line for
# the resolution.
PAIR_EV = 3.62
ELECTRONS_PER_FC = FEMTO / ELECTRON
CS_GAMMA_KEV = 661.7
TEST_LINE_KEV = 59.5
BACKGROUND_MEAN_KEV = 40.0
SHARES = {"compton": 0.698, "photopeak": 0.002, "background": 0.2, "line": 0.1}

# digitiser
SAMPLE_STEP = 25e-9
THRESHOLD_FC = 0.25
BLOCK = 1 << 20

# pulse table
# Keep the step at 2 ns or less. The model steps CSAOUT's drop explicitly, and at 1 nA a
# 30 fC pulse comes out 0.3 % high with 5 ns steps and lasts too long with 10 ns steps.
TABLE_STEP = 2e-9
# Mf's return rings through the node between its halves and reaches OUT through epsilon; with
# the four-segment units a 10 fC pulse at 1 nA stays above 1e-4 of its peak for 135 us.
TABLE_LENGTH = 500e-6
TAIL_FRACTION = 1e-4
CHARGE_ROWS = 32

# spectrum
BIN_FC = 0.05
LINE_WINDOW_E = 4000.0


class SpectrumError(ValueError):
    """A train or spectrum from which no figure can be taken."""


def kev_to_fc(energy_kev):
    return np.asarray(energy_kev) * 1e3 / PAIR_EV / ELECTRONS_PER_FC


def compton_kev(rng, count, gamma_kev=CS_GAMMA_KEV, points=4001):
    """Recoil electron energies of Compton scattering, drawn from the Klein-Nishina spectrum."""
    ratio = gamma_kev / 511.0
    edge = gamma_kev * 2.0 * ratio / (1.0 + 2.0 * ratio)
    kinetic = np.linspace(0.0, edge, points)
    share = kinetic / gamma_kev
    density = 2.0 + share ** 2 / (ratio ** 2 * (1.0 - share) ** 2) + share / (1.0 - share) * (share - 2.0 / ratio)
    cumulative = np.concatenate([[0.0], np.cumsum((density[1:] + density[:-1]) / 2.0 * np.diff(kinetic))])
    return np.interp(rng.random(count) * cumulative[-1], cumulative, kinetic)


def source_fc(rng, count):
    """Charges in fC of a train of interactions, in the shares of the source."""
    names = list(SHARES)
    kind = rng.choice(len(names), size=count, p=[SHARES[name] for name in names])
    energy = np.empty(count)
    for index, name in enumerate(names):
        chosen = kind == index
        size = int(chosen.sum())
        if name == "compton":
            energy[chosen] = compton_kev(rng, size)
        elif name == "photopeak":
            energy[chosen] = CS_GAMMA_KEV
        elif name == "background":
            energy[chosen] = rng.exponential(BACKGROUND_MEAN_KEV, size)
        else:
            energy[chosen] = TEST_LINE_KEV
    return kev_to_fc(energy)


def arrivals(rng, rate, count):
    """Poisson arrival times in s: exponential gaps at the given rate per second."""
    return np.cumsum(rng.exponential(1.0 / rate, count))


class Responses:
    """OUT above its baseline after a charge, from the model's pulses on a grid of charges.

    The table holds each pulse per fC without the output's ceiling, so that pulses can be
    added before the ceiling is applied to their sum.
    """

    def __init__(self, channel, top_fc, rows=CHARGE_ROWS, step=TABLE_STEP, length=TABLE_LENGTH):
        # raise the ceiling so the table holds the unclipped pulse
        self.free = model.Channel(dataclasses.replace(channel.p, out_max=math.inf), channel.leakage, channel.code)
        self.step = step
        self.charges = np.geomspace(0.05, top_fc, rows)

        # find the tail's length from the smallest and largest charges, then fill every row to it
        ends = self.table([self.charges[0], self.charges[-1]], length)
        last = self.last_above(ends)
        if last >= ends.shape[1] - 2:
            raise SpectrumError(f"the pulse is still above {TAIL_FRACTION:g} of its peak "
                                f"{length * 1e6:.0f} us after the charge")
        table = self.table(self.charges, 1.1 * (last + 2) * step)
        if self.last_above(table) >= table.shape[1] - 2:
            raise SpectrumError("a pulse of middling charge lasts longer than the smallest and largest")
        self.rows_per_fc = table
        self.length = table.shape[1] * step

        # every pulse has stopped rising, while it is above a thousandth of its peak, by this time
        peaks = table.max(axis=1)
        rising = (np.diff(table, axis=1) > 0) & (table[:, 1:] > 1e-3 * peaks[:, None])
        self.rise = (max(int(np.nonzero(row)[0][-1]) for row in rising) + 2) * step

    def table(self, charges, length):
        times = np.arange(0.0, length, self.step)
        return np.array([(self.free.pulse(charge, times) - self.free.baseline) / charge for charge in charges])

    @staticmethod
    def last_above(table):
        above = np.abs(table) > TAIL_FRACTION * table.max(axis=1)[:, None]
        return max(int(np.nonzero(row)[0][-1]) for row in above)

    def rows(self, charges):
        """Row below each charge and the weight of the row above."""
        row = np.clip(np.searchsorted(self.charges, charges) - 1, 0, len(self.charges) - 2)
        weight = (charges - self.charges[row]) / (self.charges[row + 1] - self.charges[row])
        return row, np.clip(weight, 0.0, 1.0)

    def at(self, row, weight, charges, ages):
        """OUT above its baseline, ages in s after each charge."""
        position = ages / self.step
        column = np.floor(position).astype(np.int64)
        width = self.rows_per_fc.shape[1]
        inside = (column >= 0) & (column < width - 1)
        column = np.where(inside, column, 0)
        fraction = position - column
        flat = self.rows_per_fc.ravel()
        lower = row * width + column
        upper = lower + width
        below = (1.0 - fraction) * flat[lower] + fraction * flat[lower + 1]
        above = (1.0 - fraction) * flat[upper] + fraction * flat[upper + 1]
        return np.where(inside, charges * ((1.0 - weight) * below + weight * above), 0.0)


def readings(responses, times, charges, ceiling, threshold, step=SAMPLE_STEP):
    """Heights above the baseline in V of every peak that a sampling digitiser finds.

    The digitiser samples OUT every step and reads a sample above the threshold that is
    larger than the one before it and no smaller than the one after it, so pulses that
    overlap give one reading or ride on each other's tails. A sample can only be a peak
    while some pulse still rises, so OUT is built only on each pulse's rise.
    """
    if len(times) == 0:
        return np.empty(0), np.empty(0)
    if np.any(np.diff(times) < 0):
        raise SpectrumError("arrival times must be in order")

    # sample indices on every rise, with a neighbour each side, each index once
    first = np.floor(times / step).astype(np.int64) - 1
    last = first + int(math.ceil(responses.rise / step)) + 3
    begin = np.maximum(first, np.concatenate([[first[0]], last[:-1] + 1]))
    counts = np.maximum(last - begin + 1, 0)
    offsets = np.arange(counts.sum()) - np.repeat(np.cumsum(counts) - counts, counts)
    samples = np.repeat(begin, counts) + offsets
    row, weight = responses.rows(charges)

    # add every pulse that has arrived and not yet died away, a block of samples at a time
    out = np.empty(len(samples))
    for block in range(0, len(samples), BLOCK):
        instants = samples[block:block + BLOCK] * step
        newest = np.searchsorted(times, instants, side="right") - 1
        oldest = np.searchsorted(times, instants - responses.length, side="left")
        total = np.zeros(len(instants))
        active = np.nonzero(newest >= oldest)[0]
        pulse = newest[active]
        while active.size:
            total[active] += responses.at(row[pulse], weight[pulse], charges[pulse], instants[active] - times[pulse])
            pulse = pulse - 1
            keep = pulse >= oldest[active]
            active, pulse = active[keep], pulse[keep]
        out[block:block + BLOCK] = total
    out = np.minimum(out, ceiling)

    # find the peaks among consecutive samples
    middle = out[1:-1]
    consecutive = (np.diff(samples)[:-1] == 1) & (np.diff(samples)[1:] == 1)
    peak = consecutive & (middle > out[:-2]) & (middle >= out[2:]) & (middle >= threshold)
    return middle[peak], samples[1:-1][peak] * step


def gaussian_fit(centres, counts, start):
    """Amplitude, centre, sigma and a straight background of a histogram, by Gauss-Newton.

    Each bin is weighted by the inverse of the fitted count rather than its own count,
    because the bin's own count biases a Poisson histogram's fit towards low counts.
    """
    amplitude, centre, sigma, level, slope = start
    origin = centres.mean()
    for _ in range(100):
        offset = (centres - centre) / sigma
        bell = np.exp(-0.5 * offset ** 2)
        model_counts = amplitude * bell + level + slope * (centres - origin)
        weights = 1.0 / np.maximum(model_counts, 1.0)
        jacobian = np.column_stack([bell, amplitude * bell * offset / sigma, amplitude * bell * offset ** 2 / sigma,
                                    np.ones_like(centres), centres - origin])
        root = np.sqrt(weights)
        change, *_ = np.linalg.lstsq(jacobian * root[:, None], (counts - model_counts) * root, rcond=None)
        amplitude, centre, sigma, level, slope = np.array([amplitude, centre, sigma, level, slope]) + change
        sigma = abs(sigma)
        if abs(change[2]) < 1e-7 * sigma and abs(change[1]) < 1e-7 * sigma:
            return amplitude, centre, sigma, level, slope
    raise SpectrumError("the line's Gaussian fit did not converge")


def fwhm(values, centre, window):
    """FWHM and centre of a line near the given centre, from a Gaussian on a straight background."""
    values = np.asarray(values, dtype=float)
    near = values[np.abs(values - centre) < window]
    if near.size < 100:
        raise SpectrumError(f"only {near.size} readings lie within {window:g} of the line at {centre:g}")

    # zoom in on the highest bin until the width at half height spans a dozen bins
    low, high = centre - window, centre + window
    for _ in range(12):
        counts, edges = np.histogram(near, np.linspace(low, high, 65))
        level = float(np.median(counts))
        top = int(np.argmax(counts))
        half = level + (counts[top] - level) / 2.0
        left, right = top, top
        while left > 0 and counts[left - 1] >= half:
            left -= 1
        while right < len(counts) - 1 and counts[right + 1] >= half:
            right += 1
        step = edges[1] - edges[0]
        middle = (edges[top] + edges[top + 1]) / 2.0
        spread = (right - left + 1) * step / 2.3548
        if right - left + 1 >= 12:
            break
        low, high = middle - 5.0 * spread, middle + 5.0 * spread
    else:
        raise SpectrumError("the line's width could not be found")
    if not spread > 0:
        raise SpectrumError("the line has no width")

    # fit the histogram over six widths each side
    edges = np.linspace(middle - 6.0 * spread, middle + 6.0 * spread, 49)
    counts, _ = np.histogram(values, edges)
    counts = counts.astype(float)
    centres = (edges[:-1] + edges[1:]) / 2.0
    level = float(np.mean(np.concatenate([counts[:6], counts[-6:]])))
    start = (counts.max() - level, middle, spread, level, 0.0)
    amplitude, found, sigma, _, _ = gaussian_fit(centres, counts, start)
    if amplitude <= 0 or not edges[0] < found < edges[-1]:
        raise SpectrumError("the fitted line lies outside its window")

    # take the bins' own width out of the fitted variance (Sheppard's correction)
    width = edges[1] - edges[0]
    sigma = math.sqrt(sigma * sigma - width * width / 12.0)
    return 2.0 * math.sqrt(2.0 * math.log(2.0)) * sigma, found


@dataclasses.dataclass
class Run:
    rate: float
    leakage: float
    heights_fc: np.ndarray
    ceiling_fc: float
    pulses: int
    readings: int
    close: int
    enc_e: float
    fwhm_e: float
    line_e: float
    cpu_s: float


def run(channel, responses, rate, times, charges, rng):
    """One train through the channel: heights in fC, and the test line's FWHM in electrons."""
    started = time.process_time()
    gain = channel.peak(10.0)[0] / 10.0
    line_fc = float(kev_to_fc(TEST_LINE_KEV))
    line_gain = channel.peak(line_fc)[0] / line_fc
    enc = channel.enc_e()[0]
    ceiling = channel.p.out_max - channel.baseline

    heights, _ = readings(responses, times, charges, ceiling, THRESHOLD_FC * gain)

    # add the noise to each reading, since the ENC is the noise at the peak; noise
    # triggers and the correlation of the noise between close readings are left out
    noise = enc / ELECTRONS_PER_FC * channel.peak(1.0)[0]
    heights = np.minimum(heights + rng.normal(0.0, noise, heights.size), ceiling)

    electrons = heights / line_gain * ELECTRONS_PER_FC
    width, centre = fwhm(electrons, line_fc * ELECTRONS_PER_FC, LINE_WINDOW_E)
    close = int(np.count_nonzero(np.diff(times) < responses.rise))
    return Run(rate, channel.leakage, heights / gain, ceiling / gain, len(times), heights.size, close, enc, width, centre,
               time.process_time() - started)


def label(run_result):
    return f"{run_result.rate:,.0f} /s, {run_result.leakage * 1e9:g} nA"


def bin_edges(runs):
    """Bins of pulse height in fC up to a few bins past the highest ceiling."""
    top = max(result.ceiling_fc for result in runs) + 4 * BIN_FC
    return np.arange(0.0, top + BIN_FC, BIN_FC)


def write_table(path, runs, command):
    edges = bin_edges(runs)
    columns = [np.histogram(result.heights_fc, edges)[0] for result in runs]
    with open(path, "w") as handle:
        handle.write(f"# Pulse-height spectrum written by citrel/spectrum.py ({command}), from the model\n")
        handle.write("# counts of readings per bin of pulse height, OUT above its baseline over the 10 fC gain\n")
        ceilings = ", ".join(f"{result.ceiling_fc:.2f} fC at {result.leakage * 1e9:g} nA" for result in runs[:len(LEAKAGES)])
        handle.write(f"# OUT's ceiling is {ceilings}\n")
        names = "".join(f"  {result.rate:g}/s,{result.leakage * 1e9:g}nA" for result in runs)
        handle.write(f"# low_fc  high_fc  low_kev{names}\n")
        for index in range(len(edges) - 1):
            kev = edges[index] * ELECTRONS_PER_FC * PAIR_EV / 1e3
            counts = "".join(f" {column[index]:d}" for column in columns)
            handle.write(f"{edges[index]:.2f} {edges[index + 1]:.2f} {kev:.1f}{counts}\n")


def write_plot(path, runs):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    edges = bin_edges(runs)
    figure, axes = pyplot.subplots(figsize=(8.5, 5.5), dpi=100)
    for result in runs:
        counts, _ = np.histogram(result.heights_fc, edges)
        axes.stairs(np.maximum(counts, 0.5), edges, linewidth=0.8, label=label(result))
    axes.set_yscale("log")
    axes.set_ylim(0.7, None)
    axes.set_xlim(0.0, edges[-1])
    axes.set_xlabel("pulse height over the 10 fC gain (fC)")
    axes.set_ylabel(f"readings per {BIN_FC:g} fC")
    axes.set_title("citrel pulse-height spectrum, Cs-137 with an Am-241 line, model")
    top = axes.secondary_xaxis("top", functions=(lambda fc: fc * ELECTRONS_PER_FC * PAIR_EV / 1e3,
                                                  lambda kev: kev * 1e3 / PAIR_EV / ELECTRONS_PER_FC))
    top.set_xlabel("energy in silicon (keV)")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="pulse-height spectrum from the model")
    parser.add_argument("--parameters", default=DEFAULT_PARAMETERS)
    parser.add_argument("--output", default=DEFAULT_OUTPUT)
    parser.add_argument("--pulses", type=int, default=PULSES)
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "citrel.spectrum", *(sys.argv[1:] if argv is None else argv)])
    started = time.process_time()

    # load the fitted parameters
    try:
        parameters = model.Parameters.load(arguments.parameters)
    except (OSError, ValueError, TypeError) as error:
        print(f"spectrum: cannot read the parameters: {error}", file=sys.stderr)
        return 1
    print(f"spectrum: parameters from {arguments.parameters}")

    # draw one train of charges, and its arrivals at each rate, shared by both leakages
    streams = np.random.SeedSequence(arguments.seed).spawn(1 + len(RATES) + len(RATES) * len(LEAKAGES))
    charges = source_fc(np.random.default_rng(streams[0]), arguments.pulses)
    trains = [arrivals(np.random.default_rng(streams[1 + index]), rate, arguments.pulses)
              for index, rate in enumerate(RATES)]
    noise_streams = iter(streams[1 + len(RATES):])

    # run each train at each leakage
    runs = []
    for leakage in LEAKAGES:
        try:
            table_started = time.process_time()
            channel = model.Channel(parameters, leakage, CODE)
            responses = Responses(channel, max(float(charges.max()), 1.0))
            print(f"spectrum: {leakage * 1e9:g} nA: pulse table of {len(responses.charges)} charges over "
                  f"{responses.length * 1e6:.1f} us, rising for {responses.rise * 1e6:.3f} us, "
                  f"{time.process_time() - table_started:.1f} s")
            for rate, times in zip(RATES, trains):
                result = run(channel, responses, rate, times, charges, np.random.default_rng(next(noise_streams)))
                print(f"spectrum: {label(result)}: {result.pulses} pulses, {result.readings} readings, "
                      f"arrivals within a rise of the one before {result.close}, "
                      f"FWHM {result.fwhm_e:.1f} e against 2.355 ENC {2.355 * result.enc_e:.1f} e, "
                      f"{result.cpu_s:.1f} s")
                runs.append(result)
        except SpectrumError as error:
            print(f"spectrum: {leakage * 1e9:g} nA: {error}", file=sys.stderr)
            return 1
    runs.sort(key=lambda result: (result.rate, result.leakage))

    # write the table, the plot and the summary
    os.makedirs(arguments.output, exist_ok=True)
    write_table(os.path.join(arguments.output, "spectrum.txt"), runs, command)
    write_plot(os.path.join(arguments.output, "spectrum.png"), runs)
    background = [result for result in runs if result.rate == min(RATES)]
    summary = {
        "generator": "citrel/spectrum.py, from the model",
        "command": command,
        "parameters": arguments.parameters,
        "seed": arguments.seed,
        "pulses": arguments.pulses,
        "rates_per_s": list(RATES),
        "leakages_a": list(LEAKAGES),
        "code": CODE,
        "test_line_kev": TEST_LINE_KEV,
        "fwhm_e": {f"{result.leakage * 1e9:g} nA": round(result.fwhm_e, 1) for result in background},
        "fwhm_from_enc_e": {f"{result.leakage * 1e9:g} nA": round(2.355 * result.enc_e, 1) for result in background},
        "runs": [{"rate_per_s": result.rate, "leakage_a": result.leakage, "readings": result.readings,
                  "arrivals_within_a_rise": result.close, "enc_e": round(result.enc_e, 2),
                  "fwhm_e": round(result.fwhm_e, 1), "line_e": round(result.line_e, 1),
                  "cpu_s": round(result.cpu_s, 1)} for result in runs],
        "cpu_s": round(time.process_time() - started, 1),
    }
    with open(os.path.join(arguments.output, "summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
        handle.write("\n")
    print(f"spectrum: wrote {arguments.output}/spectrum.png, spectrum.txt and summary.json "
          f"in {summary['cpu_s']:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
