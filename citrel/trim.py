"""Production gain trim: bisection at 27 C and 1.8 V, then the gain where the part runs.

The channel is woken once at 27 C and 1.8 V and charged at every code in turn, and the
bisection reads its gains from that train. It is then woken at the run's own supply and
temperature for the trimmed code, with the nominal code's charge 20 us later.
"""

import os
import re
import resource
import subprocess
import sys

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
    """ngspice reported an error or a measure failed."""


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

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


def run_train(session, codes, vdd, temp):
    """Gains in mV/fC of one charge at each code in turn, from one wake-up at one supply and temperature.

    Parameters are altered and the circuit reset rather than reloaded, which keeps the mismatch
    sample. The temperature is set after the reset, which would restore the deck's own. A baseline
    outside 0.1 to 0.8 V is one of the poly resistors' false solutions and fails the run.
    """
    session.command(f"alterparam vdd = {vdd}")
    for pulse, code in enumerate(codes):
        session.command(f"alterparam code{pulse} = {code}")
    session.command("reset")
    session.command(f"option temp = {temp}")
    stop = TRAIN_START + (len(codes) - 1) * TRAIN_PERIOD + 6e-6
    session.command(f"tran 0.2u {stop:.6g}")

    gains = []
    for pulse, code in enumerate(codes):
        start = TRAIN_START + pulse * TRAIN_PERIOD
        base = session.measure(f"meas tran base{pulse} find v(out) at={start - 0.1e-6:.6g}")
        peak = session.measure(f"meas tran peak{pulse} max v(out) from={start:.6g} to={start + 5e-6:.6g}")
        if not 0.1 < base < 0.8:
            raise SimulationError(f"baseline {base:.3f} V at code {code} is a false operating point")
        gain = (peak - base) / CHARGE_FC * 1e3
        print(f"trim: code {code:2d} at {vdd} V and {temp} C gives {gain:.3f} mV/fC", file=sys.stderr)
        gains.append(gain)
    return gains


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


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"trim: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    leakage = float(os.environ.get("SIGNOFF_ILEAK", "1e-10"))
    deck = write_deck(folder, root, leakage)
    session = Session(deck, folder)
    try:
        session.command("option noopiter")
        search = run_train(session, range(CODES), TRIM_VDD, TRIM_TEMP)
        code, _ = bisect(lambda c: search[c])
        # the trimmed charge first, from a settled channel, then the nominal code
        codes = [code] if code == NOMINAL_CODE else [code, NOMINAL_CODE]
        gains = run_train(session, codes, vdd, temp)
        trimmed, untrimmed = gains[0], gains[-1]
    except SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"diag cpu_s {used.ru_utime + used.ru_stime:.1f}")
    print(f"code = {code}")
    print(f"untrimmed_mv_fc = {untrimmed:.6g}")
    print(f"trimmed_mv_fc = {trimmed:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
