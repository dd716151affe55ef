"""Block runs for the model, its fit, and its comparison with the transistors."""

import math
import os
import resource
import subprocess
import sys

import numpy as np

from citrel import figures, model
from citrel.logs import LogError, check_initial_solutions
from citrel.model import FEMTO, FitError, Parameters

CELL_LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# charge train of benches/train.sp, and the charges into SUM of this deck
TRAIN_START = 300e-6
TRAIN_PERIOD = 20e-6
LOW_LEAKAGE = 1e-10
HIGH_LEAKAGE = 1e-9
CHARGE = 10 * FEMTO
SUM_CHARGE = 200 * FEMTO
CEILING_CHARGE_FC = 45
PRECISION = 10 * FEMTO
CODES = {1: 7, 2: 0, 3: 15}
NODE_LIMIT_MV = 5.0
NODES = ("in", "xdut.csaout", "xdut.sum", "xdut.s1out", "out", "xdut.vgf")
WAVES = ("xdut.csaout", "xdut.s1out", "out", "xdut.xcore.fb")

HEAD = """citrel model {title}
.include {header}
.include {netlist}
.include {cells}
.include {root}/cells/citrel_analog.spice
.include {root}/benches/fixture_analog.sp
.include {root}/benches/enc_companions.sp

* detector
.param ileak={leakage}
Cdet IN 0 1p
Ileak 0 IN {{ileak}}
"""

# The noise run is a deck of its own: with a capacitor on xdut.sum in the netlist, the working
# operating point at tt fell on a false solution of the poly resistors (NEG2 at 53 V).
NOISE = """
* detector shot noise, as in the noise bench
Rshot SHOT 0 {{2*1.380649e-23*300.15/(1.602176634e-19*ileak)}} temp=27
Vshot SHOT 0 0
Fshot 0 IN Vshot 1

.control
set num_threads=1

* noise at 1 nA from the operating point, before any transient
op
echo "model_node 1 {nodes_op}"
alter vq acmag = 1
noise v(out) vq dec 20 10 100meg
setplot noise1
wrdata model_noise.txt inoise_spectrum onoise_spectrum

* one 10 fC charge at IN, from power-down
save {saves}
option noopiter
tran 0.2u 318u
{node_measures}
echo "model_node 2 {nodes_tran}"
wrdata model_high.txt {waves}
.endc
.end
"""

TRAIN = """
* 200 fC out of SUM for the shaper alone, as the branch draws it, at the second, third and fourth pulses
Vqsum QSUM 0 pwl(0 0 320u 0 320.01u -20 340u -20 340.01u -40 360u -40 360.01u -60)
Rqsum QSUM QSUMR 50
Cqsum QSUMR xdut.sum 10f

.control
set num_threads=1

* 10 fC at IN, 200 fC into SUM at codes 7, 0 and 15, then 45 fC at IN, from power-down
alterparam charge1 = 0
alterparam charge2 = 0
alterparam charge3 = 0
alterparam charge4 = {ceiling}
alterparam code2 = 0
alterparam code3 = 15
reset
source benches/poly_channel.ctl
save {waves}
option noopiter
tran 0.2u 386u
wrdata model_low.txt {waves}
.endc
.end
"""


def write_decks(folder, root):
    """The noise and 1 nA deck, and the 0.1 nA train with the charges into SUM."""
    names = [f"n{index}" for index in range(len(NODES))]
    common = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                  cells=CELL_LIBRARY, root=root, waves=" ".join(f"v({node})" for node in WAVES))
    noise = HEAD.format(title="noise and 1 nA runs", leakage=HIGH_LEAKAGE, **common) + NOISE.format(
        nodes_op=" ".join(f"$&v({node})" for node in NODES),
        saves=" ".join(f"v({node})" for node in dict.fromkeys(NODES + WAVES)),
        node_measures="\n".join(f"meas tran {name} find v({node}) at=299.9u" for name, node in zip(names, NODES)),
        nodes_tran=" ".join(f"$&{name}" for name in names), **common)
    train = HEAD.format(title="0.1 nA runs", leakage=LOW_LEAKAGE, **common) + TRAIN.format(
        ceiling=CEILING_CHARGE_FC, **common)
    paths = []
    for name, text in (("model_noise.cir", noise), ("model_train.cir", train)):
        paths.append(os.path.join(folder, name))
        with open(paths[-1], "w") as handle:
            handle.write(text)
    return paths


def simulate(folder, deck, vdd):
    """Run one deck, failing on an ngspice error or a start on a false solution of the poly."""
    log = os.path.join(folder, os.path.basename(deck).replace(".cir", ".log"))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise FitError(f"ngspice failed on {os.path.basename(deck)} ({result.returncode}): "
                       f"{errors[0] if errors else 'see its log'}")
    try:
        check_initial_solutions(text.splitlines(), vdd, log)
    except LogError as error:
        raise FitError(str(error)) from None
    return text


def read_nodes(text):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["model_node"]:
            try:
                rows[int(fields[1])] = [float(value) for value in fields[2:]]
            except ValueError as error:
                raise FitError(f"unreadable node line '{line}'") from error
    if sorted(rows) != [1, 2] or any(len(row) != len(NODES) for row in rows.values()):
        raise FitError("expected model_node lines 1 (operating point) and 2 (transient) with every node")
    return rows[1], rows[2]


def read_waves(path, count):
    """Time and one column for each vector of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from error
    if data.shape[1] != 2 * count or data.shape[0] < 10:
        raise FitError(f"{path}: expected {2 * count} columns of waveforms, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise FitError(f"no sample at {when:.4g} s")
    return float(np.interp(when, times, values))


def pulse_window(times, values, pulse, start, stop):
    """Samples from start to stop after a pulse, less the baseline just before it."""
    origin = TRAIN_START + pulse * TRAIN_PERIOD
    base = value_at(times, values, origin - 0.1e-6)
    mask = (times >= origin + start) & (times <= origin + stop)
    return times[mask] - origin, values[mask] - base


def drift_free(times, values, pulse):
    """A pulse's samples over its 20 us, less a baseline drawn to the next pulse's."""
    origin = TRAIN_START + pulse * TRAIN_PERIOD
    first = value_at(times, values, origin - 0.1e-6)
    last = value_at(times, values, origin + TRAIN_PERIOD - 0.1e-6)
    mask = (times >= origin) & (times <= origin + TRAIN_PERIOD - 0.1e-6)
    local = times[mask] - origin
    return local, values[mask] - (first + (last - first) * local / (TRAIN_PERIOD - 0.1e-6))


def csa_window(times, csaout, pulse, stop):
    """CSAOUT's drop after a charge at IN: its plateau, its rise, and the samples to fit.

    The window stops where the drop falls below a tenth of its plateau, since at 1 nA CSAOUT
    then overshoots its baseline by a few millivolts.
    """
    local, change = pulse_window(times, csaout, pulse, 0.0, stop)
    drop = -change
    plateau = float(np.median(drop[(local >= 0.2e-6) & (local <= 0.5e-6)]))
    rise = (local[np.argmax(drop >= 0.5 * plateau)] - 5e-9) / math.log(2.0)
    after = np.nonzero((local >= 0.3e-6) & (drop < 0.1 * plateau))[0]
    end = after[0] if len(after) else len(local)
    window = (local >= 0.3e-6) & (np.arange(len(local)) < end)
    return plateau, rise, local[window], drop[window], local, drop


def follower_slope(csa_step, fb_step):
    """n of Mf's discharge: CSAOUT's step over FB's, the inverse of the follower's gain.

    Mf's lower half is driven from its source FB, whose move after a charge is CSAOUT's times
    the follower's gain, below one.
    """
    if not 0 < fb_step <= csa_step:
        raise FitError(f"FB's step ({fb_step:.4g} V) must be positive and no larger than CSAOUT's ({csa_step:.4g} V)")
    return csa_step / fb_step


def s1_charge(local, s1, c1, tau1):
    """Charge into SUM from S1OUT, through C1 and R1."""
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (s1[1:] + s1[:-1]) * np.diff(local))])
    return c1 * s1 + c1 / tau1 * integral


def fit(folder, temperature, vdd, text):
    sources = {}
    op_nodes, tran_nodes = read_nodes(text)
    worst_mv = 1e3 * max(abs(a - b) for a, b in zip(op_nodes, tran_nodes))
    if worst_mv > NODE_LIMIT_MV:
        raise FitError(f"the noise operating point is {worst_mv:.3g} mV from the transient's")

    times_high, (csa_high, s1_high, out_high, _) = read_waves(os.path.join(folder, "model_high.txt"), 4)
    times_low, (csa_low, s1_low, out_low, fb_low) = read_waves(os.path.join(folder, "model_low.txt"), 4)

    # charge amplifier and Mf, from CSAOUT after 10 fC at IN at both leakages
    start_low, tau_csa, fit_times_low, fit_drop_low, local_low, drop_low = csa_window(times_low, csa_low, 0, 19.5e-6)
    start_high, _, fit_times_high, fit_drop_high, local_high, drop_high = csa_window(times_high, csa_high, 0, 17.5e-6)
    cf = CHARGE / start_low
    slope = follower_slope(start_low, csa_window(times_low, fb_low, 0, 19.5e-6)[0])
    _, inner_ratio, residual = model.fit_discharge([
        (fit_times_low, fit_drop_low, start_low, cf / LOW_LEAKAGE),
        (fit_times_high, fit_drop_high, start_high, cf / HIGH_LEAKAGE)], temperature, slopes=np.array([slope]))
    sources["cf"] = "CSAOUT's step after 10 fC at IN, 0.1 nA"
    sources["slope"] = "CSAOUT's step over FB's after 10 fC at IN, 0.1 nA"
    sources["inner_ratio"] = "Mf's discharge of CSAOUT after 10 fC at IN, 0.1 and 1 nA, at that n"
    sources["tau_csa"] = "CSAOUT's delay to half its step at 0.1 nA"

    # S1 at three codes, from 200 fC out of SUM, over the pulse's first 4 us
    capacitances, rises = {}, {}
    for pulse, code in CODES.items():
        local, s1 = drift_free(times_low, s1_low, pulse)
        early = (local >= 10e-9) & (local <= 4e-6)
        amplitude, tau, lag = model.lagged_exponential(local[early] - 5e-9, s1[early])
        capacitances[code] = (SUM_CHARGE / amplitude, tau)
        rises[code] = lag
    c1_nominal, tau1_nominal = capacitances[7]
    codes = list(capacitances)
    c1_zero, trim_step = model.trim_scaling(codes, [c for c, _ in capacitances.values()])
    tau1_zero, tau1_step = model.trim_scaling(codes, [t for _, t in capacitances.values()])
    sources["c1"] = "S1OUT's first 4 us after 200 fC out of SUM at codes 0, 7 and 15, 0.1 nA"
    sources["tau_s1"] = "S1OUT's first 4 us after 200 fC out of SUM at code 7, 0.1 nA"
    sources["trim_step"] = sources["c1"]
    sources["tau1"] = sources["c1"]
    sources["tau1_step"] = sources["tau1"]

    # Rp Cp and S2, from OUT against S1OUT for the charge into SUM
    local, s1 = drift_free(times_low, s1_low, 1)
    _, out = drift_free(times_low, out_low, 1)
    gain_s2, tau2, tau3 = model.shaper_lags(local, s1, out)
    sources["gain_s2"] = "OUT against S1OUT over 3 us after 200 fC out of SUM at code 7, 0.1 nA"
    sources["tau2"] = sources["gain_s2"]
    sources["tau3"] = sources["tau2"]

    # branch, from the charge into SUM against the share Mf has returned, both leakages
    returned, ratios = [], []
    for times, s1_wave, local_csa, drop, start, stop in (
            (times_low, s1_low, local_low, drop_low, start_low, 19.5e-6),
            (times_high, s1_high, local_high, drop_high, start_high, 17.5e-6)):
        local, s1 = pulse_window(times, s1_wave, 0, 0.0, stop)
        charge = s1_charge(local, s1, c1_nominal, tau1_nominal)
        late = local >= 1e-6
        returned.append(1.0 - np.interp(local[late], local_csa, drop) / start)
        ratios.append(charge[late] / CHARGE)
    ratio, epsilon = model.branch_ratio(np.concatenate(returned), np.concatenate(ratios))
    sources["ratio"] = "charge into SUM (S1OUT through C1 and R1) after 10 fC at IN, 0.1 and 1 nA"
    sources["epsilon"] = sources["ratio"]

    # output
    base_low = value_at(times_low, out_low, TRAIN_START - 0.1e-6)
    base_high = value_at(times_high, out_high, TRAIN_START - 0.1e-6)
    ceiling_origin = TRAIN_START + 4 * TRAIN_PERIOD
    out_max = float(np.max(out_low[(times_low >= ceiling_origin) & (times_low <= ceiling_origin + 5e-6)]))
    sources["baseline"] = "OUT before the first charge at 0.1 nA"
    sources["baseline_slope"] = "OUT before the first charge at 0.1 and 1 nA"
    sources["out_max"] = f"OUT's highest after {CEILING_CHARGE_FC} fC at IN, 0.1 nA"

    parameters = Parameters(
        temperature=temperature, vdd=vdd, cf=cf, slope=slope, inner_ratio=inner_ratio, tau_csa=tau_csa,
        ratio=ratio, epsilon=epsilon, c1=c1_zero, trim_step=trim_step, tau1=tau1_zero, tau1_step=tau1_step, tau_s1=rises[7], tau2=tau2, gain_s2=gain_s2,
        tau3=tau3, baseline=base_low, baseline_slope=(base_high - base_low) / (HIGH_LEAKAGE - LOW_LEAKAGE),
        out_max=out_max, noise_parallel=0.0, noise_series=0.0, noise_flicker=0.0)

    # noise terms, weighted by the model's own response
    frequencies, (inoise, onoise) = read_waves(os.path.join(folder, "model_noise.txt"), 2)
    density = (PRECISION * inoise) ** 2
    channel = model.Channel(parameters, HIGH_LEAKAGE)
    weights = np.abs(2.0 * np.pi * frequencies * channel.response(frequencies)) ** 2 * density * np.gradient(frequencies)
    parallel, series, flicker = model.noise_densities(frequencies, density, weights)
    shot = 2.0 * model.ELECTRON * HIGH_LEAKAGE * (2.0 + 1.0 / ratio)
    parameters.noise_parallel = parallel - shot
    parameters.noise_series = series
    parameters.noise_flicker = flicker
    sources["noise_parallel"] = "input-referred noise at 1 nA, less the detector's, Mf's and the branch's shot noise"
    sources["noise_series"] = "input-referred noise at 1 nA"
    sources["noise_flicker"] = "input-referred noise at 1 nA"

    # transistors
    measured = {}
    for name, times, out in (("low", times_low, out_low), ("high", times_high, out_high)):
        local, change = pulse_window(times, out, 0, 0.0, 5e-6)
        index = int(np.argmax(change))
        measured[name] = (float(change[index]), float(local[index]))
    output_rms = figures.rms_from_spectrum(list(frequencies), list(onoise))
    measured["enc_e"] = output_rms / (measured["high"][0] * model.ELECTRON / CHARGE)

    checks = {"op_error_mv": worst_mv, "discharge_rms_share": residual, "cf_high": CHARGE / start_high,
              "c1_7": c1_nominal}
    for code, (capacitance, tau) in capacitances.items():
        checks[f"c1_code_{code}"] = capacitance
        checks[f"tau1_code_{code}"] = tau
    return parameters, sources, measured, checks


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    # simulate the blocks and fit
    try:
        text = ""
        for deck in write_decks(folder, root):
            print(f"model: running {os.path.basename(deck)} in {folder}", file=sys.stderr)
            text += simulate(folder, deck, vdd)
        parameters, sources, measured, checks = fit(folder, temperature, vdd, text)
    except FitError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"diag cpu_s {used.ru_utime + used.ru_stime:.1f}")
    parameters.save(os.path.join(folder, "parameters.json"))

    # model against the transistors
    low = model.Channel(parameters, LOW_LEAKAGE)
    high = model.Channel(parameters, HIGH_LEAKAGE)
    peak, peak_time = low.peak(10.0)
    peak_high, _ = high.peak(10.0)
    enc, parts = high.enc_e()
    error = 100.0 * abs(peak - measured["low"][0]) / measured["low"][0]

    for name, value in sorted(vars(parameters).items()):
        if name in sources:
            print(f"diag {name} {value:.6g} from {sources[name]}")
    for name, value in checks.items():
        print(f"diag check {name} {value:.6g}")
    print(f"diag transistors peak_10fc_v {measured['low'][0]:.6g} at {measured['low'][1] * 1e6:.4g} us, 0.1 nA")
    print(f"diag model peak_10fc_v {peak:.6g} at {peak_time * 1e6:.4g} us, 0.1 nA")
    print(f"diag transistors peak_10fc_v {measured['high'][0]:.6g} at 1 nA, model {peak_high:.6g}")
    print(f"diag transistors enc_e {measured['enc_e']:.4g} at 1 nA, from the same noise run")
    for name, value in parts.items():
        print(f"diag model enc_{name}_e {value:.4g}")

    print(f"gain_mv_fc = {peak / 10.0 * 1e3:.6g}")
    print(f"peak_err_pct = {error:.6g}")
    print(f"enc_e = {enc:.6g}")
    print(f"inl_pct = {low.inl_pct():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
