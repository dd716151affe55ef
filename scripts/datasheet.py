#!/usr/bin/env python3
"""citrel datasheet."""

import argparse
import csv
import dataclasses
import fnmatch
import glob
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")

from matplotlib import pyplot  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from citrel import figures, logs, model  # noqa: E402

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
STATUSES = ("not measured", "measured", "missed", "met")
PULSE_CHARGES_FC = (0.5, 5.0, 15.0)
ENC_LEAKAGES = np.logspace(-10, -9, 11)
SIZE = (7.0, 4.5)
DPI = 100
WAKE_SIGNALS = ("EN", "FRST", "SETTLE", "READY", "CSAOUT", "OUT")

NOISE_LABELS = {
    "detector": "detector shot noise",
    "res_r1": "R1",
    "res_rp": "Rp",
    "res_ra_rb": "Ra and Rb",
    "res_rab": "S2 bias resistor RAB",
    "res_zero": "compensation resistors",
    "res_divider": "reference divider",
    "res_filter": "filter resistors",
    "mf": "Mf",
    "branch": "branch copies",
    "m1": "M1",
    "csa_amplifier": "CSA sink, load and cascode",
    "csa_reference": "CSA reference",
    "vra_buffer": "VRA buffer",
    "s1": "S1",
    "s2": "S2",
    "bias_filters": "bias filters",
    "other": "other devices",
}
MODEL_NOISE_LABELS = {
    "detector": "detector shot noise",
    "mf": "Mf",
    "branch": "branch copies",
    "parallel": "other parallel noise",
    "series": "white series noise",
    "flicker": "1/f series noise",
}


class DatasheetError(Exception):
    """An input the datasheet cannot be made from."""


@dataclasses.dataclass
class Row:
    name: str
    about: str
    limit: str
    unit: str
    status: str
    stretch: bool
    bench: str
    corners: list
    values: dict
    worst: str = ""
    where: str = ""


# configuration
def read_configuration(path):
    """Corners, rows and benches of a sign-off configuration and the files it includes."""
    corners, specs, benches = [], [], {}
    pending = [path]
    while pending:
        name = pending.pop(0)
        try:
            with open(os.path.join(ROOT, name) if not os.path.isabs(name) else name, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise DatasheetError(f"{name}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{name}: {error}") from None
        include = data.get("include", [])
        pending.extend([include] if isinstance(include, str) else include)
        corners.extend(data.get("corner", []))
        specs.extend(data.get("spec", []))
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    if not corners or not specs:
        raise DatasheetError(f"{path}: no corners or no rows")
    return {"corners": corners, "specs": specs, "benches": benches}


# run tables
def read_table(path):
    """Rows of a sign-off table.md as dictionaries keyed by its columns."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}:{number}: not a table line")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 3 or cells(lines[0], 1) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: expected a table with the columns {', '.join(TABLE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        fields = cells(line, number)
        if len(fields) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: expected {len(TABLE_COLUMNS)} cells, found {len(fields)}")
        rows.append(dict(zip(TABLE_COLUMNS, fields)))
    return rows


def read_values(path):
    """Each row's figures from a sign-off values.csv, as (where, value, unit) in file order."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            if next(reader, None) != VALUE_COLUMNS:
                raise DatasheetError(f"{path}: expected the columns {','.join(VALUE_COLUMNS)}")
            for number, fields in enumerate(reader, 2):
                if len(fields) != len(VALUE_COLUMNS):
                    raise DatasheetError(f"{path}:{number}: expected {len(VALUE_COLUMNS)} fields")
                try:
                    value = float(fields[2])
                except ValueError:
                    raise DatasheetError(f"{path}:{number}: '{fields[2]}' is not a number") from None
                if not math.isfinite(value) or not fields[1]:
                    raise DatasheetError(f"{path}:{number}: no finite value or no corner")
                values.setdefault(fields[0], []).append((fields[1], value, fields[3]))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    return values


def parse_status(text):
    """Verdict and stretch flag of a table status such as 'missed on the schematic (stretch)'."""
    for status in STATUSES:
        if text == status or text.startswith(status + " "):
            return status, text.endswith("(stretch)")
    raise DatasheetError(f"unknown status '{text}'")


def corner_of(where):
    return where.replace(",", " ").split()[0]


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts) or "no limit"


def held_corners(spec, corner_names, typical):
    """Corners a row is held at: its own list, the typical corners for mismatch samples, or all."""
    if "corners" in spec:
        return spec["corners"]
    return typical if spec.get("samples") else corner_names


def read_run(folder, configuration):
    """The run's rows in table order, then the configuration's rows that the run lacks."""
    table = read_table(os.path.join(folder, "table.md"))
    values = read_values(os.path.join(folder, "values.csv"))
    corner_names = [corner["name"] for corner in configuration["corners"]]
    typical = [corner["name"] for corner in configuration["corners"] if corner.get("process") == "tt"]
    by_about = {spec.get("about", spec["name"]): spec for spec in configuration["specs"]}

    rows, seen = [], set()
    for entry in table:
        spec = by_about.get(entry["Row"])
        if spec is None:
            raise DatasheetError(f"the run's row '{entry['Row']}' is not in the configuration")
        status, stretch = parse_status(entry["Status"])
        by_corner = {}
        for where, value, unit in values.get(spec["name"], []):
            corner = corner_of(where)
            if corner not in corner_names:
                raise DatasheetError(f"row {spec['name']}: unknown corner in '{where}'")
            if unit != entry["Unit"]:
                raise DatasheetError(f"row {spec['name']}: unit {unit} against {entry['Unit']} in the table")
            by_corner.setdefault(corner, []).append((where, value))
        if status in ("met", "missed") and not by_corner:
            raise DatasheetError(f"row {spec['name']} is {status} but has no values")
        limit = entry["Limit"]
        if spec.get("statistic"):
            limit += f", {spec['statistic']} of {spec.get('samples')} samples"
        rows.append(Row(spec["name"], entry["Row"], limit, entry["Unit"], status, stretch or spec.get("stretch", False),
                        spec["figure"].split(".")[0], held_corners(spec, corner_names, typical), by_corner,
                        entry["Worst"], entry["Where"]))
        seen.add(spec["name"])

    for spec in configuration["specs"]:
        if spec["name"] not in seen:
            rows.append(Row(spec["name"], spec.get("about", spec["name"]), limit_text(spec), spec.get("unit", ""),
                            "not in this run", spec.get("stretch", False), spec["figure"].split(".")[0],
                            held_corners(spec, corner_names, typical), {}))
    return rows


def number(value):
    return f"{value:.4g}"


def sample_count(items):
    """How many of a row's (where, value) items are mismatch runs: such a run names its sample ("ss sample 3")."""
    return sum(bool(re.search(r"\bsample \d+", where)) for where, _ in items)


def corner_text(row, corner):
    """A row's figure at one corner: one value, a range, or 'missing' where the row is held but has none."""
    if corner not in row.corners:
        return ""
    items = row.values.get(corner)
    if not items:
        return "missing"
    numbers = [value for _, value in items]
    if len(numbers) == 1:
        return number(numbers[0])
    text = f"{number(min(numbers))} to {number(max(numbers))}"
    # a statistic over samples names no sample, so it counts none
    samples = sample_count(items)
    if samples:
        text += f" ({samples} mismatch runs)"
    return text


def status_text(row):
    status = "reported" if row.status == "measured" else row.status
    return f"{status} (stretch)" if row.stretch and row.status != "measured" else status


# The inl command reads its nine charges from one train, 20 us apart in rising order, so each
# charge lands on the return tail of the one before, which moves Mf's working point. Isolated
# charges, each from a settled channel, give a larger INL, which the rows' own text leaves out.
INL_TRAIN = "from a train of the nine charges 20 us apart, each on the tail of the charge before"
ROW_NOTES = {
    "inl": f"{INL_TRAIN}; isolated charges give a larger INL",
    "inl_mismatch": f"{INL_TRAIN}; with isolated charges some samples at ss and 1 nA exceed 1 %",
}
# A met row whose samples bound only themselves and the way they were run, not every part
MET_IN_SAMPLES = {"inl_mismatch": "of the train"}


def row_text(row):
    """A row's text with the conditions that its configuration's text leaves out."""
    note = ROW_NOTES.get(row.name)
    return f"{row.about}, {note}" if note else row.about


def table_status(row):
    """The status of the performance table, naming the samples that a met row holds in."""
    text = status_text(row)
    if row.status == "met" and row.name in MET_IN_SAMPLES:
        samples = sum(sample_count(items) for items in row.values.values())
        text = f"met in these {samples} samples {MET_IN_SAMPLES[row.name]}"
    return text


def unmet(row):
    return row.status in ("missed", "not measured", "not in this run")


# supply ramp and step, outside CI
def supply_rows(folder, configuration_path, corners):
    """The supply bench's rows from make supply's runs, one folder per corner.

    Returns the table's rows and the corners whose run was found. A corner with no run reads
    'not run'; a run whose values lack a row reads 'no figure'.
    """
    configuration = read_configuration(configuration_path)
    specs = [spec for spec in configuration["specs"] if spec["figure"].split(".")[0] == "supply"]
    if not specs:
        raise DatasheetError(f"{configuration_path}: no rows of the supply bench")
    runs = {}
    for corner in corners:
        path = os.path.join(ROOT, folder, corner, "spec", "values.csv")
        if os.path.isfile(path):
            runs[corner] = read_values(path)
    rows = []
    for spec in specs:
        cells, verdicts = [], []
        for corner in corners:
            if corner not in runs:
                cells.append("not run")
                verdicts.append("not run")
                continue
            values = [value for _, value, _ in runs[corner].get(spec["name"], [])]
            if not values:
                cells.append("no figure")
                verdicts.append("missed")
                continue
            worst = max(values) if "max" in spec else min(values)
            cells.append(number(worst))
            inside = ("max" not in spec or worst <= spec["max"]) and ("min" not in spec or worst >= spec["min"])
            verdicts.append("met" if inside else "missed")
        if "missed" in verdicts:
            status = "missed"
        elif "not run" in verdicts:
            status = "not run at every corner"
        else:
            status = "met"
        rows.append([spec.get("about", spec["name"]), limit_text(spec)] + cells + [spec.get("unit", ""), status])
    return rows, sorted(runs, key=corners.index)


# run folders
def run_folders(folder, bench, corner=None):
    paths = sorted(path for path in glob.glob(os.path.join(folder, bench, "*")) if os.path.isdir(path))
    if corner is not None:
        paths = [path for path in paths if os.path.basename(path) == corner
                 or os.path.basename(path).startswith(corner + "_")]
        paths = [path for path in paths if "sample" not in os.path.basename(path)]
    return paths


def netlist_cells(path):
    """Cells that a run's cells.spice lists in its heading, and which of them are extracted."""
    cells, extracted = [], set()
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle]
    for line in lines[1:]:
        if not line.startswith("* "):
            break
        name = line[2:].strip()
        if name.endswith(", extracted by the project"):
            extracted.add(name.split(",")[0])
        else:
            cells.append(name)
    return cells, extracted


def bench_source(folder, bench):
    """Whether a bench's figures come from the model, the extracted core, schematics or logic alone."""
    if bench == "model":
        return "model"
    folders = run_folders(folder, bench)
    if not folders:
        return "not run"
    kinds = set()
    for path in folders:
        netlist = os.path.join(path, "cells.spice")
        if not os.path.isfile(netlist):
            raise DatasheetError(f"{path}: no cells.spice")
        cells, extracted = netlist_cells(netlist)
        if extracted == {"citrel_core"}:
            kinds.add("extracted core")
        elif extracted:
            kinds.add("extracted " + ", ".join(sorted(extracted)))
        elif any(cell.startswith("citrel_") for cell in cells):
            kinds.add("schematic")
        else:
            kinds.add("logic")
    if len(kinds) != 1:
        raise DatasheetError(f"the {bench} runs mix netlists: {', '.join(sorted(kinds))}")
    return kinds.pop()


def changed_inputs(folder):
    """Committed inputs of the run whose contents differ from the files here now."""
    report = os.path.join(folder, "..", "report.json")
    with open(report) as handle:
        inputs = json.load(handle).get("inputs", {})
    changed = []
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            continue
        full = os.path.join(ROOT, path)
        if not os.path.isfile(full):
            changed.append(path)
            continue
        with open(full, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                changed.append(path)
    return changed


def read_pending(path):
    """Open items as (key, reason), read as the file has them."""
    items = []
    try:
        with open(path) as handle:
            for line in handle:
                if not line.strip() or line.startswith("#"):
                    continue
                key, _, reason = line.strip().partition(" ")
                items.append((key, reason.strip()))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    return items


def pending_reason(items, name, row):
    for key, reason in items:
        if fnmatch.fnmatchcase(f"{name}:spec:{row}", key):
            return reason
    return None


# plots
def commit_id():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git rev-parse failed: {error}") from None
    return result.stdout.strip()


def new_figure(rows=1, sharex=False, heights=None):
    figure, axes = pyplot.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=sharex,
                                   gridspec_kw={"height_ratios": heights} if heights else None)
    return figure, axes


def save(figure, path, footer):
    figure.text(0.01, 0.01, footer, fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"datasheet: wrote {os.path.relpath(path, ROOT)}")


def plot_pulses(path, channel, measured, footer):
    times = np.arange(0.0, 6e-6, 2e-9)
    figure, axes = new_figure()
    for charge in PULSE_CHARGES_FC:
        out = channel.pulse(charge, times) - channel.baseline
        axes.plot(times * 1e6, out * 1e3, label=f"{charge:g} fC, model")
    out = channel.pulse(10.0, times) - channel.baseline
    axes.plot(times * 1e6, out * 1e3, color="0.6", linestyle="--", linewidth=1, label="10 fC, model")
    if measured:
        gain, peak_us, source = measured
        axes.plot([peak_us], [gain * 10.0], "k+", markersize=10, label=f"10 fC peak, {source}, tt")
    axes.set_xlabel("time after the charge (us)")
    axes.set_ylabel("OUT above its baseline (mV)")
    axes.set_title("Shaped pulse at 0.1 nA, code 7, tt")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, path, footer)


def inl_points(folder, corners):
    """INL bench points by (corner, leakage): charges in fC and amplitudes in V."""
    points = {}
    for corner in corners:
        for path in run_folders(folder, "inl", corner):
            match = re.search(r"ileak_([0-9.e+-]+)$", os.path.basename(path))
            if not match:
                raise DatasheetError(f"{path}: no leakage in the folder's name")
            rows = logs.read_points(os.path.join(path, "command.log"), "inl_point", 2)
            points[(corner, float(match.group(1)))] = ([q for q, _ in rows], [a for _, a in rows])
    if not points:
        raise DatasheetError(f"{folder}: no inl runs")
    return points


def plot_inl(path, points, footer):
    figure, (gain_axes, error_axes) = new_figure(2, sharex=True, heights=(3, 2))
    colours = {}
    order = list(dict.fromkeys(corner for corner, _ in points))
    for (corner, leakage), (charges, amplitudes) in sorted(points.items(),
                                                          key=lambda item: (order.index(item[0][0]), item[0][1])):
        colour = colours.setdefault(corner, f"C{len(colours)}")
        style = dict(color=colour, marker="o", markersize=3, linestyle="-" if leakage < 5e-10 else "--")
        charges, amplitudes = np.array(charges), np.array(amplitudes)
        slope, offset = np.polyfit(charges, amplitudes, 1)
        full_scale = slope * charges.max() + offset
        gain_axes.plot(charges, amplitudes / charges * 1e3, label=f"{corner}, {leakage * 1e9:g} nA", **style)
        error_axes.plot(charges, 100.0 * (amplitudes - slope * charges - offset) / full_scale, **style)
    figure.suptitle("Gain and INL against charge, code 7", fontsize=11)
    gain_axes.set_ylabel("gain (mV/fC)")
    gain_axes.grid(True, linewidth=0.3)
    gain_axes.legend(fontsize=7, ncol=6, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    error_axes.set_xlabel("charge (fC)")
    error_axes.set_ylabel("INL (% of full scale)")
    error_axes.grid(True, linewidth=0.3)
    save(figure, path, footer)


def enc_breakdown(folder, corners):
    """The enc bench's ENC of each block in electrons, by corner."""
    pattern = re.compile(r"^diag enc_(\w+)_e (\S+)$")
    breakdown = {}
    for corner in corners:
        paths = run_folders(folder, "enc", corner)
        if len(paths) != 1:
            raise DatasheetError(f"expected one enc run at {corner}, found {len(paths)}")
        log = os.path.join(paths[0], "post.log")
        groups = {}
        try:
            with open(log) as handle:
                for line in handle:
                    match = pattern.match(line.strip())
                    if match and match.group(1) != "noise2":
                        groups[match.group(1)] = float(match.group(2))
        except OSError as error:
            raise DatasheetError(f"{log}: {error.strerror}") from None
        except ValueError:
            raise DatasheetError(f"{log}: a garbled diag line") from None
        if not groups:
            raise DatasheetError(f"{log}: no 'diag enc_<group>_e' lines")
        breakdown[corner] = groups
    return breakdown


def plot_enc_leakage(path, parameters, measured, source, footer):
    totals, parts = [], {}
    for leakage in ENC_LEAKAGES:
        total, terms = model.Channel(parameters, leakage, 7).enc_e()
        totals.append(total)
        for name, value in terms.items():
            parts.setdefault(name, []).append(value)
    figure, axes = new_figure()
    nanoamps = ENC_LEAKAGES * 1e9
    axes.plot(nanoamps, totals, "k-", linewidth=2, label="total, model")
    # draw terms that the model makes equal (the detector's and Mf's shot noise) as one line
    drawn = []
    for name, values in parts.items():
        label = MODEL_NOISE_LABELS.get(name, name)
        for entry in drawn:
            if np.allclose(entry[1], values):
                entry[0].append(label)
                break
        else:
            drawn.append(([label], values))
    for labels, values in drawn:
        axes.plot(nanoamps, values, "--", linewidth=1, label=" and ".join(labels) + (", each" if len(labels) > 1 else ""))
    for index, (corner, value) in enumerate(measured.items()):
        axes.plot([1.0 + 0.04 * index], [value], "os^"[index % 3], markersize=6, markeredgecolor="k",
                  label=f"enc bench at {corner}, {source}")
    axes.set_xscale("log")
    axes.set_xlim(0.09, 1.2)
    axes.set_ylim(0.0, 1.4 * max(max(totals), *measured.values()))
    axes.set_xticks([0.1, 0.2, 0.5, 1.0], ["0.1", "0.2", "0.5", "1"])
    axes.set_xlabel("detector leakage (nA)")
    axes.set_ylabel("ENC (e rms)")
    axes.set_title("ENC against leakage, code 7")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, path, footer)
    return dict(zip(ENC_LEAKAGES, totals))


def plot_enc_blocks(path, breakdown, footer):
    corners = list(breakdown)
    groups = list(breakdown[corners[0]])
    figure, axes = new_figure()
    height = 0.8 / len(corners)
    positions = np.arange(len(groups))
    for index, corner in enumerate(corners):
        axes.barh(positions + index * height, [breakdown[corner].get(group, 0.0) for group in groups], height,
                  label=corner)
    axes.set_yticks(positions + height * (len(corners) - 1) / 2, [NOISE_LABELS.get(g, g) for g in groups],
                    fontsize=7)
    axes.invert_yaxis()
    axes.set_xlabel("ENC of the block alone (e rms)")
    axes.set_title("ENC by block at 1 nA, code 7, enc bench")
    axes.grid(True, axis="x", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, path, footer)


def trim_points(folder, corners):
    points = {}
    for corner in corners:
        paths = run_folders(folder, "trimsweep", corner)
        if len(paths) != 1:
            raise DatasheetError(f"expected one trimsweep run at {corner}, found {len(paths)}")
        rows = logs.read_points(os.path.join(paths[0], "run.log"), "trim_point", 2)
        points[corner] = ([int(code) for code, _ in rows], [gain for _, gain in rows])
    return points


def plot_trim(path, points, footer):
    figure, axes = new_figure()
    for corner, (codes, gains) in points.items():
        axes.plot(codes, gains, "o-", markersize=3, label=corner)
    axes.axhspan(58.2, 61.8, color="0.85", label="58.2 to 61.8 mV/fC")
    axes.set_xticks(range(16))
    axes.set_xlabel("TRIM[3:0]")
    axes.set_ylabel("gain at 10 fC (mV/fC)")
    axes.set_title("Gain against trim code at 0.1 nA")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, path, footer)


def read_wake(path):
    """Times and the six wake-up signals from the bench's wrdata file, whose columns pair time and value."""
    columns = logs.read_columns(path, 2 * len(WAKE_SIGNALS))
    times = np.array(columns[0])
    for index in range(2, len(columns), 2):
        if not np.array_equal(times, np.array(columns[index])):
            raise DatasheetError(f"{path}: the signals have different time points")
    return times, {name: np.array(columns[2 * k + 1]) for k, name in enumerate(WAKE_SIGNALS)}


def crossing(times, values, threshold, rising):
    above = values > threshold
    edges = np.nonzero(above[1:] != above[:-1])[0]
    for index in edges:
        if above[index + 1] == rising:
            return times[index + 1]
    return None


def wake_events(times, signals):
    """Times from EN's rise of FRST's fall, SETTLE's fall and READY's rise, in us."""
    threshold = 0.5 * signals["EN"].max()
    enable = crossing(times, signals["EN"], threshold, True)
    events = {"FRST falls": ("FRST", False), "SETTLE falls": ("SETTLE", False), "READY rises": ("READY", True)}
    if enable is None:
        raise DatasheetError("EN never rises in the wake-up run")
    found = {}
    for label, (name, rising) in events.items():
        when = crossing(times, signals[name], threshold, rising)
        if when is None:
            raise DatasheetError(f"{name} never {'rises' if rising else 'falls'} in the wake-up run")
        found[label] = (when - enable) * 1e6
    return enable, found


def plot_wake(path, times, signals, wake_us, footer):
    enable, events = wake_events(times, signals)
    figure, (analog, digital) = new_figure(2, sharex=True, heights=(3, 2))
    analog.plot(times * 1e6, signals["OUT"], label="OUT")
    analog.plot(times * 1e6, signals["CSAOUT"], label="CSAOUT")
    if wake_us is not None:
        analog.axvline((enable * 1e6) + wake_us, color="k", linestyle=":", linewidth=1,
                       label=f"woken, {wake_us:.0f} us after EN")
    analog.set_ylabel("V")
    analog.set_title("Wake-up from power-down at 0.1 nA, tt")
    analog.grid(True, linewidth=0.3)
    analog.legend(fontsize=8, loc="upper right")
    swing = signals["EN"].max()
    names = ("EN", "FRST", "SETTLE", "READY")
    offsets = [1.4 * swing * (len(names) - 1 - index) for index in range(len(names))]
    for name, offset in zip(names, offsets):
        digital.plot(times * 1e6, signals[name] + offset, linewidth=0.8)
    digital.set_yticks([offset + swing / 2 for offset in offsets], names, fontsize=8)
    digital.set_xlabel("time (us)")
    digital.grid(True, axis="x", linewidth=0.3)
    save(figure, path, footer)
    return events


# markdown
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


PORTS = [
    ("VDD, VSS", "supply", "1.7 to 1.9 V, shared by the analog channel and the sequencer"),
    ("IN", "analog in", "detector anode, held at VDD less M1's source-gate voltage (0.92 to 1.44 V over corners)"),
    ("OUT", "analog out", "shaped pulse on a baseline near 0.3 V into 2 pF, pulled to VSS in power-down"),
    ("EN", "digital in", "high for active, low for power-down, asynchronous"),
    ("CLK", "digital in", "1 MHz, may stop in power-down"),
    ("TRIM[3:0]", "digital in", "gain code, 0 for the highest gain, 15 for the lowest, 7 nominal"),
    ("READY", "digital out", "high once the sequence has ended, 192 CLK cycles after EN and BIASOK; at ss OUT's "
                             "baseline is still settling then (see the wake-up row)"),
]

CONDITIONS = [
    ("Supply", "1.7 to 1.9 V, 1.8 V typical"),
    ("Temperature", "0 to 70 C"),
    ("Detector", "silicon PIN diode of 1 pF from IN to VSS, holes into IN"),
    ("Detector leakage", "0.1 to 1 nA"),
    ("Input charge", "0.5 to 15 fC"),
    ("Load on OUT", "2 pF (the SAR ADC's input)"),
    ("Clock", "1 MHz on CLK while active"),
]

INTRO = """\
citrel is a charge-sensitive channel for the 1 pF silicon PIN diode of a personal radiation dosimeter, \
built as a hard analog macro on SKY130. It turns 0.5 to 15 fC at IN into a unipolar shaped pulse at \
60 mV/fC on OUT, peaking about 1 us after the charge, for the chip's SAR ADC. A saturated NMOS across \
the 100 fF feedback capacitor carries the detector leakage, and a branch of 20 copies of that transistor \
and capacitor hands the shaper 20 times the charge and the leakage, so the channel resets itself \
continuously at any leakage from 0.1 to 1 nA. A 4-bit code trims the gain in production.

You wake the channel by raising EN with CLK running. The sequencer holds the fast reset (FRST) while \
the bias settles, then raises SETTLE, which brings the feedback transistor to its working point, and \
then raises READY, when the sequence ends, 192 CLK cycles after EN and BIASOK. OUT's \
baseline is within 5 mV of its final value, and a 10 fC pulse within 1 % of its settled peak, by the \
wake-up time in the Performance table, which comes after READY; at ss the baseline is still settling \
when READY rises. Drive TRIM[3:0] with the code that production trim found at 27 C and 1.8 V. With EN \
low the channel is powered down and CLK may stop."""


def corner_rows(configuration):
    rows = []
    for corner in configuration["corners"]:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"resistors {corner.get('res', 'typical')}, capacitors {corner.get('cap', 'typical')}"
        rows.append((corner["name"], corner.get("process", corner["name"]), f"{corner['vdd']:g} V",
                     f"{corner['temp']:g} C", passives))
    return rows


def run_summary(folder, configuration_path):
    """What the markdown says about the run that the table comes from."""
    report_path = os.path.join(folder, "..", "report.json")
    if not os.path.isfile(report_path):
        return (f"The table comes from the run folder {os.path.relpath(folder, ROOT)}, which has no report.json, "
                "so that run did not finish and its verdict is unknown.")
    with open(report_path) as handle:
        report = json.load(handle)
    spec = report.get("checks", {}).get("spec", {})
    text = (f"The table comes from `signoff run {configuration_path}`, whose verdict was "
            f"{report.get('verdict', 'not recorded')}")
    if "seconds" in spec:
        text += f" after {spec['seconds']:.0f} s in its spec check"
    text += "."
    changed = changed_inputs(folder)
    if changed:
        text += (" These committed inputs of that run differ from the files at this commit: "
                 + ", ".join(f"`{path}`" for path in changed) + ".")
    else:
        text += " Its committed inputs are the files at this commit."
    return text


def find_wake(folder, configuration, corner="tt"):
    """The wake-up signals and their run folder, from the sign-off run or else the bench's own signoff sim run."""
    name = os.path.splitext(os.path.basename(configuration))[0]
    candidates = [(folder, f"signoff run {configuration}"),
                  (os.path.join(ROOT, "build", "signoff", f"{name}.sim.wakeup", "spec"),
                   f"signoff sim {configuration} wakeup --corner {corner}")]
    for spec_folder, command in candidates:
        for path in run_folders(spec_folder, "wakeup", corner):
            signals = os.path.join(path, "wake_signals.txt")
            if os.path.isfile(signals):
                return signals, spec_folder, command
    return None, None, None


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the citrel datasheet and its plots")
    parser.add_argument("--run", default="build/signoff/citrel/spec", help="sign-off run folder with table.md")
    parser.add_argument("--configuration", default="signoff/citrel.toml")
    parser.add_argument("--parameters", default="build/model/tt/parameters.json")
    parser.add_argument("--spectrum", default="build/spectrum")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--supply", default="build/supply", help="make supply's runs, one folder per corner")
    parser.add_argument("--supply-configuration", default="supply/citrel.toml")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/datasheet")
    args = parser.parse_args(argv)
    try:
        return write(args)
    except (DatasheetError, logs.LogError, figures.FigureError, model.FitError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1


def write(args):
    folder = os.path.join(ROOT, args.run)
    plots = os.path.join(ROOT, args.plots)
    output = os.path.join(ROOT, args.output)
    link = os.path.relpath(plots, os.path.dirname(output))
    commit = commit_id()
    signoff_command = f"signoff run {args.configuration}"

    # read the run and the configuration
    print(f"datasheet: reading {args.run} at commit {commit}")
    configuration = read_configuration(args.configuration)
    corners = [corner["name"] for corner in configuration["corners"]]
    rows = read_run(folder, configuration)
    pending = read_pending(os.path.join(ROOT, args.pending))
    name = os.path.splitext(os.path.basename(args.configuration))[0]
    sources = {}
    for row in rows:
        if row.bench not in sources:
            sources[row.bench] = bench_source(folder, row.bench)
    print(f"datasheet: {len(rows)} rows, {sum(unmet(row) for row in rows)} unmet")

    # read the model
    try:
        parameters = model.Parameters.load(os.path.join(ROOT, args.parameters))
    except OSError as error:
        raise DatasheetError(f"{args.parameters}: {error.strerror}; run make model CORNER=tt first") from None
    channel = model.Channel(parameters, 1e-10, 7)
    model_gain = channel.gain_mv_fc()
    print(f"datasheet: model from {args.parameters}, {model_gain:.2f} mV/fC at 10 fC")

    os.makedirs(plots, exist_ok=True)
    by_name = {row.name: row for row in rows}
    sections = []

    def footer(source, command):
        return f"citrel {commit}; {source}; {command}"

    def source(bench):
        if bench not in sources:
            sources[bench] = bench_source(folder, bench)
        return sources[bench]

    match = re.fullmatch(r"build/model/(\w+)/parameters\.json", args.parameters)
    model_command = f"make model CORNER={match.group(1)}" if match else f"the model parameters in {args.parameters}"

    # pulse
    gain_row, peak_row = by_name.get("gain_corners"), by_name.get("peaking_corners")
    measured = None
    if gain_row and peak_row and gain_row.values.get("tt") and peak_row.values.get("tt"):
        measured = (gain_row.values["tt"][0][1], peak_row.values["tt"][0][1], source("pulse"))
    plot_pulses(os.path.join(plots, "pulse.png"), channel, measured,
                footer(f"model, cross from the {source('pulse')}", f"{model_command}; {signoff_command}"))
    text = (f"The curves are the model, fitted from the block runs of `{model_command}` "
            f"({args.parameters}). It gives {model_gain:.2f} mV/fC at 10 fC.")
    if measured:
        text += (f" The cross is the pulse bench's 10 fC peak on the {source('pulse')} at tt in `{signoff_command}`, "
                 f"{measured[0]:.2f} mV/fC at {measured[1]:.3f} us.")
    sections.append(("Pulse", "pulse.png", text))

    # gain and INL
    points = inl_points(folder, corners)
    plot_inl(os.path.join(plots, "inl.png"), points, footer(source("inl"), signoff_command + ", inl bench"))
    worst = max(figures.inl_pct(q, a) for q, a in points.values())
    sections.append(("Gain and INL against charge", "inl.png",
                     f"Each point is one charge of the inl bench's train on the {source('inl')} in `{signoff_command}`, "
                     f"at each corner and at 0.1 and 1 nA. The train holds the nine "
                     f"charges 20 us apart in rising order, each on the return tail of the charge before, with "
                     f"0.2 us time steps outside short windows round each charge. INL is the distance from the "
                     f"least-squares line as a share of full scale, and its largest value is {worst:.2f} % against "
                     f"the 1 % limit. Isolated charges, each from a settled channel, give a larger INL than the "
                     f"train."))

    # noise
    breakdown = enc_breakdown(folder, corners)
    enc_row = by_name.get("enc")
    measured_enc = {corner: items[0][1] for corner, items in (enc_row.values.items() if enc_row else [])}
    model_enc = plot_enc_leakage(os.path.join(plots, "enc_leakage.png"), parameters, measured_enc, source("enc"),
                                 footer(f"model, dots from the {source('enc')}", f"{model_command}; {signoff_command}"))
    plot_enc_blocks(os.path.join(plots, "enc_blocks.png"), breakdown,
                    footer(source("enc"), signoff_command + ", enc bench"))
    low, high = model_enc[ENC_LEAKAGES[0]], model_enc[ENC_LEAKAGES[-1]]
    text = (f"The lines are the model from `{model_command}` ({args.parameters}), which gives {low:.0f} e at "
            f"0.1 nA and {high:.0f} e at 1 nA. The dots are the enc bench's .noise estimate on the {source('enc')} "
            f"at 1 nA in "
            f"`{signoff_command}`.")
    sections.append(("Noise against leakage", "enc_leakage.png", text))
    sections.append(("Noise by block", "enc_blocks.png",
                     f"Each bar is the ENC that one group of devices would give alone, from the enc bench's .noise "
                     f"breakdown at 1 nA on the {source('enc')} in `{signoff_command}`. The groups add in quadrature. "
                     f"ngspice's devices are silent in transient, so every noise figure here is an estimate from "
                     f".noise at the working point."))

    # trim
    trims = trim_points(folder, corners)
    plot_trim(os.path.join(plots, "trim.png"), trims, footer(source("trimsweep"), signoff_command + ", trimsweep bench"))
    sections.append(("Gain against trim code", "trim.png",
                     f"The trimsweep bench's gain at each code, one train of 10 fC pulses for every code on the "
                     f"{source('trimsweep')} in `{signoff_command}`. The band is the trimmed gain's limit, which production "
                     f"trim reaches at every corner."))

    # wake-up
    wake_path, wake_folder, wake_command = find_wake(folder, args.configuration)
    wake_row = by_name.get("wakeup")
    wake_us = wake_row.values["tt"][0][1] if wake_row and wake_row.values.get("tt") else None
    if wake_path:
        times, signals = read_wake(wake_path)
        wake_source = bench_source(wake_folder, "wakeup")
        events = plot_wake(os.path.join(plots, "wakeup.png"), times, signals, wake_us,
                           footer(wake_source, wake_command))
        timing = [f"{label} at {value:.0f} us" for label, value in events.items()]
        text = (f"From the wake-up bench on the {wake_source} with the sequencer as its synthesised gates "
                f"(XSPICE, kit buffers on its outputs), in "
                f"`{wake_command}`. Counted from EN's rise, {', '.join(timing[:-1])} and {timing[-1]}.")
        if wake_command != signoff_command:
            text += (" That run was made on its own, because the sign-off run predates the bench's record of "
                     "EN, FRST, SETTLE and READY.")
            own = os.path.join(os.path.dirname(wake_path), "wake_out.txt")
            signed = os.path.join(folder, "wakeup", os.path.basename(os.path.dirname(wake_path)), "wake_out.txt")
            if os.path.isfile(own) and os.path.isfile(signed):
                with open(own, "rb") as first, open(signed, "rb") as second:
                    same = first.read() == second.read()
                text += (" Its OUT waveform is identical to the sign-off run's." if same else
                         " Its OUT waveform differs from the sign-off run's.")
        if wake_us is not None:
            text += f" The sign-off run's wake-up time at tt is {wake_us:.0f} us against the 250 us limit."
        sections.append(("Wake-up", "wakeup.png", text))
        print(f"datasheet: wake-up from {os.path.relpath(wake_path, ROOT)}")
    else:
        sections.append(("Wake-up", None, "No wake-up run with EN, FRST, SETTLE and READY recorded was found, so "
                                          "the wake-up plot is not drawn."))
        print("datasheet: no wake_signals.txt, the wake-up plot is left out")

    # spectrum
    spectrum = os.path.join(ROOT, args.spectrum)
    summary_path = os.path.join(spectrum, "summary.json")
    picture = os.path.join(spectrum, "spectrum.png")
    if os.path.isfile(summary_path) and os.path.isfile(picture):
        with open(summary_path) as handle:
            summary = json.load(handle)
        shutil.copyfile(picture, os.path.join(plots, "spectrum.png"))
        command = summary.get("command", "make spectrum")
        text = (f"The pulse-height spectrum comes from the model over a long pulse train, made by `{command}` "
                f"from {summary.get('parameters', 'the fitted parameters')}, copied here at commit {commit}.")
        sections.append(("Pulse-height spectrum", "spectrum.png", text))
        print(f"datasheet: spectrum from {os.path.relpath(spectrum, ROOT)}")
    else:
        sections.append(("Pulse-height spectrum", None,
                         "The spectrum was not run: `make spectrum` has left no spectrum.png and summary.json in "
                         f"{args.spectrum}, so this datasheet has no pulse-height spectrum."))
        print("datasheet: no spectrum, said so")

    # write the markdown
    lines = [
        "# citrel datasheet",
        "",
        f"Generated by `make datasheet` (scripts/datasheet.py) at commit {commit}. Do not edit it by hand: "
        f"run the target again.",
        "",
        INTRO,
        "",
        "## Ports",
        "",
        table(("Pin", "Direction", "Description"), PORTS),
        "",
        "## Operating conditions",
        "",
        table(("Condition", "Range"), CONDITIONS),
        "",
        "The performance rows are simulated at these sign-off corners, and the gain after trim also at 0 and "
        "70 C and at 1.7 and 1.9 V within each corner:",
        "",
        table(("Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"), corner_rows(configuration)),
        "",
        "## Performance",
        "",
        run_summary(folder, args.configuration),
        "",
        "In every channel bench the core (M1, the feedback transistor and capacitor, and the 20 copies) is its "
        "drawn layout, extracted with capacitance only, while the charge amplifier, the shaper, the bias and the "
        "sequencer are schematics with estimated loads for the routes between them. The Source column says "
        "which: extracted core, schematic (the bias block alone), model, or logic (the sequencer's RTL, gate-level "
        "and place-and-route runs). A range is the least and greatest value at that corner, over leakage, supply, "
        "temperature or mismatch samples. A stretch row gates nothing.",
        "",
        table(["Row", "Limit"] + corners + ["Unit", "Source", "Status"],
              [[row_text(row), row.limit] + [corner_text(row, corner) for corner in corners]
               + [row.unit, sources[row.bench], table_status(row)] for row in rows]),
        "",
    ]
    supply, supply_corners = supply_rows(args.supply, args.supply_configuration, corners)
    lines += [
        "### Supply ramp and step",
        "",
        f"The whole channel with EN high while VDD ramps from 0 to its corner's value over 2 ms, then a 100 mV "
        f"upward step (benches/supply.sp, {args.supply_configuration}, design review R8 and C1). It runs outside "
        f"CI with `make supply`, since one corner takes over an hour of CPU. The figures are read from "
        f"{args.supply}/CORNER/spec/values.csv, which `make supply` writes, on the extracted core; "
        + (f"runs were found at {', '.join(supply_corners)}." if supply_corners else "no run was found."),
        "",
        table(["Row", "Limit"] + corners + ["Unit", "Status"], supply),
        "",
        "### Rows not met",
        "",
    ]
    missing = [row for row in rows if unmet(row)]
    if missing:
        unmet_rows = []
        for row in missing:
            figure = f"{row.worst} {row.unit} at {row.where}" if row.worst else "none"
            reason = pending_reason(pending, name, row.name) or "not on the open-items list"
            unmet_rows.append((row_text(row) + (" (stretch)" if row.stretch else ""), status_text(row), figure,
                               row.limit, reason))
        lines += [table(("Row", "Status", "Worst figure", "Limit", "Reason"), unmet_rows), ""]
    else:
        lines += ["Every row is met.", ""]
    lines += [
        "### Open items",
        "",
        f"The project's open items, as its open-items list ({args.pending}) gives them at this commit:",
        "",
        table(("Item", "Reason"), pending) if pending else "The list is empty.",
        "",
        "## Plots",
        "",
        f"Every plot was drawn by `make datasheet` at commit {commit} and names its source and run in its footer.",
        "",
    ]
    for title, picture, text in sections:
        lines += [f"### {title}", ""]
        if picture:
            lines += [f"![{title}]({link}/{picture})", ""]
        lines += [text, ""]
    lines += [
        "### Core layout",
        "",
        f"![citrel_core layout]({os.path.relpath(os.path.join(ROOT, 'doc', 'citrel_core.png'), os.path.dirname(output))})",
        "",
        "The drawn core in its 135 x 131 um cell, as `make core` draws it, pictured from its GDS by "
        "scripts/plot_core.py. The feedback unit at IN sits at the centre of a 7 x 7 grid with its 20 copies "
        "around it and dummies in the other places, M1 above the array, and the output follower to the east.",
        "",
    ]
    with open(output, "w") as handle:
        handle.write("\n".join(lines))
    print(f"datasheet: wrote {os.path.relpath(output, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
