"""Production gain trim: bisection at 27 C and 1.8 V, then the gain where the part runs.

The channel is woken once at 27 C and 1.8 V, and the bisection picks each charge's code from
the gains of the charges before it. It is then woken at the run's own supply and temperature
for the trimmed code, with the nominal code's charge 20 us later.
"""

import os
import re
import resource
import subprocess
import sys

from citrel.logs import INITIAL_SOLUTION, LogError, check_initial_solutions

TARGET_MV_FC = 60.0
NOMINAL_CODE = 7
CODES = 16
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
CHARGE_FC = 10.0
# charge train of benches/train.sp
TRAIN_START = 300e-6
TRAIN_PERIOD = 20e-6
CELL_LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


class SimulationError(RuntimeError):
    """ngspice reported an error, a run stopped short, or a measure failed."""


# ngspice's words for a transient that gave up, none of which says "error"
ABORTS = ("timestep too small", "simulation(s) aborted", "interrupted due to error", "singular matrix")


def nearest(target, candidates):
    """Code whose gain is nearest the target; a tie keeps the lower code."""
    if not candidates:
        raise ValueError("no candidate codes")
    return min(candidates, key=lambda item: (abs(item[1] - target), item[0]))[0]


def bisect(gain_of, target=TARGET_MV_FC, codes=CODES):
    """Search codes whose gain falls as the code rises; keep the nearer bracketing code."""
    measured = {}

    def gain(code):
        if code not in measured:
            measured[code] = gain_of(code)
        return measured[code]

    low, high = 0, codes - 1
    while high - low > 1:
        middle = (low + high) // 2
        if gain(middle) > target:
            low = middle
        else:
            high = middle
    code = nearest(target, [(low, gain(low)), (high, gain(high))])
    return code, measured


def check_transient(lines, last_time, stop, vdd, where):
    """Fail a transient that aborted, ended before its stop time, or started on a false solution.

    A resumed run prints no initial solution, so the check of the start is left to the first part.
    """
    aborted = [line for line in lines if any(word in line.lower() for word in ABORTS)]
    if aborted:
        raise SimulationError(f"{where}: {aborted[0].strip()}")
    if last_time < stop * (1 - 1e-9):
        raise SimulationError(f"{where}: the run ended at {last_time * 1e6:.4g} us, before {stop * 1e6:.4g} us")
    if any(line.strip() == INITIAL_SOLUTION for line in lines):
        try:
            check_initial_solutions(lines, vdd, where)
        except LogError as error:
            raise SimulationError(str(error)) from None


class Session:
    """One ngspice process in pipe mode, so one mismatch sample serves every run."""

    SENTINEL = "@@citrel-trim-done@@"

    def __init__(self, deck, folder):
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.log = open(os.path.join(folder, "trim.log"), "w")

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {self.SENTINEL}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if self.SENTINEL in line and "echo" not in line:
                break
            lines.append(line.rstrip())
        else:
            raise SimulationError(f"ngspice ended during '{text}'")
        errors = [line for line in lines if re.search(r"\berror\b", line, re.IGNORECASE)]
        if errors:
            raise SimulationError(f"'{text}': {errors[0]}")
        return lines

    def measure(self, text):
        name = text.split()[2]
        for line in self.command(text):
            match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", line, re.IGNORECASE)
            if match:
                return float(match.group(1))
        raise SimulationError(f"measure {name} gave no value")

    def transient(self, text, stop, vdd):
        """Run or resume a transient that must reach `stop` seconds, and check it."""
        lines = self.command(text)
        check_transient(lines, self.last_time(), stop, vdd, f"'{text}'")

    def last_time(self):
        self.command("let last_time = time[length(time)-1]")
        for line in self.command("print last_time"):
            match = re.match(r"^\s*last_time\s*=\s*(\S+)", line)
            if match:
                return float(match.group(1))
        raise SimulationError("the run has no time points")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


def wake(session, vdd, temp, codes=(), charges=()):
    """Set the supply and the train's codes, reset, and set the temperature and the poly bodies.

    Parameters are altered and the circuit reset rather than reloaded, which keeps the mismatch
    sample. The reset restores the deck's temperature and the poly bodies' own coefficients,
    so both are set after it.
    """
    session.command(f"alterparam vdd = {vdd}")
    for pulse, code in enumerate(codes):
        session.command(f"alterparam code{pulse} = {code}")
    for pulse, charge in enumerate(charges):
        session.command(f"alterparam charge{pulse} = {charge:g}")
    session.command("reset")
    session.command("source benches/poly_channel.ctl")
    session.command(f"option temp = {temp}")


def charge_window(pulse):
    """The measures' baseline instant, 0.1 us before the train's charge number `pulse`, and
    their window over the 5 us after it, as ngspice meas arguments."""
    start = TRAIN_START + pulse * TRAIN_PERIOD
    return f"at={start - 0.1e-6:.6g}", f"from={start:.6g} to={start + 5e-6:.6g}"


def pulse_gain(session, pulse, code, vdd, temp, charge=CHARGE_FC):
    """Gain in mV/fC of the train's charge number `pulse`. A baseline outside 0.1 to 0.8 V is
    one of the poly resistors' false solutions and fails the run."""
    before, window = charge_window(pulse)
    base = session.measure(f"meas tran base{pulse} find v(out) {before}")
    peak = session.measure(f"meas tran peak{pulse} max v(out) {window}")
    if not 0.1 < base < 0.8:
        raise SimulationError(f"baseline {base:.3f} V at code {code} is a false operating point")
    gain = (peak - base) / charge * 1e3
    print(f"trim: {charge:g} fC at code {code:2d}, {vdd} V and {temp} C gives {gain:.3f} mV/fC", file=sys.stderr)
    return gain


def run_train(session, codes, vdd, temp, charges=None):
    """Gains in mV/fC of one charge at each code in turn, from one wake-up at one supply and temperature.

    The charges are 10 fC each unless given.
    """
    charges = list(charges) if charges is not None else [CHARGE_FC] * len(codes)
    if len(charges) != len(codes):
        raise ValueError("a charge is needed for each code")
    wake(session, vdd, temp, codes, charges)
    stop = TRAIN_START + (len(codes) - 1) * TRAIN_PERIOD + 6e-6
    session.transient(f"tran 0.2u {stop:.6g}", stop, vdd)
    return [pulse_gain(session, pulse, code, vdd, temp, charge)
            for pulse, (code, charge) in enumerate(zip(codes, charges))]


def search(session, vdd=TRIM_VDD, temp=TRIM_TEMP):
    """Bisect the codes on one wake-up, choosing each charge's code from the gains before it.

    The transient stops 6 us after each charge, its peak is read, and the trim bits are set to
    the next code half-way to the next charge, where the train's own code sources change. With
    the change 2 us after the stop, one ss sample's run ended with a time step of 1e-19 s just
    before it.
    """
    first = (CODES - 1) // 2
    wake(session, vdd, temp, [first])
    pulses = []

    def gain_of(code):
        pulse = len(pulses)
        if pulse == 0 and code != first:
            raise SimulationError(f"the search must start at code {first}, not {code}")
        if pulse:
            change = TRAIN_START + (pulse - 0.5) * TRAIN_PERIOD
            old = pulses[-1]
            for bit in range(4):
                level_old = vdd * ((old >> bit) & 1)
                level_new = vdd * ((code >> bit) & 1)
                session.command(f"alter @vt{bit}[pwl] = [ 0 {level_old} {change:.6g} {level_old} "
                                f"{change + 10e-9:.6g} {level_new} ]")
        stop = TRAIN_START + pulse * TRAIN_PERIOD + 6e-6
        session.command("delete all")
        session.command(f"stop when time > {stop:.6g}")
        if pulse == 0:
            session.transient(f"tran 0.2u {TRAIN_START + CODES * TRAIN_PERIOD:.6g}", stop, vdd)
        else:
            session.transient("resume", stop, vdd)
        pulses.append(code)
        return pulse_gain(session, pulse, code, vdd, temp)

    code, measured = bisect(gain_of)
    session.command("delete all")
    return code, measured


def write_deck(folder, root, leakage):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = os.path.join(folder, "trim.cir")
    with open(deck, "w") as handle:
        handle.write("citrel trim search\n")
        handle.write(f".include {header}\n")
        handle.write(f".include {netlist}\n")
        handle.write(f".include {CELL_LIBRARY}\n")
        handle.write(f".include {os.path.join(root, 'cells', 'citrel_analog.spice')}\n")
        handle.write(f".include {os.path.join(root, 'benches', 'fixture_analog.sp')}\n")
        handle.write(f".param ileak={leakage}\n")
        handle.write("Cdet IN 0 1p\n")
        handle.write("Ileak 0 IN {ileak}\n")
        handle.write(".end\n")
    return deck


def run(measure, name):
    """Open one session on the run's sample, trim it, and print the figures that `measure` returns.

    `measure(session, code, vdd, temp)` runs at the run's own supply and temperature after the
    search at 27 C and 1.8 V has picked the code.
    """
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"{name}: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    leakage = float(os.environ.get("SIGNOFF_ILEAK", "1e-10"))
    deck = write_deck(folder, root, leakage)
    session = Session(deck, folder)
    try:
        session.command("option noopiter")
        code, measured = search(session)
        print(f"{name}: code {code} after {len(measured)} charges", file=sys.stderr)
        results = measure(session, code, vdd, temp)
    except SimulationError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"diag cpu_s {used.ru_utime + used.ru_stime:.1f}")
    print(f"code = {code}")
    for figure, value in results.items():
        print(f"{figure} = {value:.6g}")
    return 0


def trimmed_gains(session, code, vdd, temp):
    # the trimmed charge first, from a settled channel, then the nominal code
    codes = [code] if code == NOMINAL_CODE else [code, NOMINAL_CODE]
    gains = run_train(session, codes, vdd, temp)
    return {"untrimmed_mv_fc": gains[-1], "trimmed_mv_fc": gains[0]}


def main():
    return run(trimmed_gains, "trim")


if __name__ == "__main__":
    sys.exit(main())
