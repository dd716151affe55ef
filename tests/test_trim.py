"""Trim search."""

import random
import re

import pytest

from citrel import figures, inl, trim


def full_scan(gains, target):
    return trim.nearest(target, list(enumerate(gains)))


def table(first, step, codes=16):
    return [first / (1 + step * code) for code in range(codes)]


def test_nearest_picks_the_closer_code_in_both_orders():
    assert trim.nearest(60.0, [(3, 60.9), (4, 59.5)]) == 4
    assert trim.nearest(60.0, [(4, 59.5), (3, 60.9)]) == 4
    assert trim.nearest(60.0, [(3, 60.4), (4, 59.1)]) == 3
    assert trim.nearest(60.0, [(4, 59.1), (3, 60.4)]) == 3


def test_a_tie_keeps_the_lower_code_in_both_orders():
    assert trim.nearest(60.0, [(5, 60.5), (6, 59.5)]) == 5
    assert trim.nearest(60.0, [(6, 59.5), (5, 60.5)]) == 5


def test_bisection_agrees_with_a_full_scan():
    generator = random.Random(7)
    for _ in range(500):
        gains = table(generator.uniform(48.0, 75.0), generator.uniform(0.015, 0.035))
        code, measured = trim.bisect(lambda c: gains[c])
        assert code == full_scan(gains, trim.TARGET_MV_FC)
        assert len(measured) <= 6


def test_bisection_finds_a_known_code():
    # 60.59 mV/fC at code 9 and 59.58 at code 10, so code 10 is nearer
    gains = table(71.5, 0.02)
    assert gains[9] > 60.0 > gains[10]
    assert trim.bisect(lambda c: gains[c])[0] == 10


@pytest.mark.parametrize("first, expected", [(50.0, 0), (95.0, 15)])
def test_bisection_clamps_at_the_ends(first, expected):
    gains = table(first, 0.026)
    assert trim.bisect(lambda c: gains[c])[0] == expected


def test_bisection_with_a_tie_between_bracketing_codes():
    gains = [70.0 - code for code in range(16)]
    gains[9], gains[10] = 60.5, 59.5
    assert trim.bisect(lambda c: gains[c])[0] == 9


class FakeSession:
    """Answers the train's measures from given baselines and peaks, and the INL's stage measures
    from given steps of CSAOUT (downward from 1.2 V) and S1OUT (upward from 0.9 V)."""

    def __init__(self, bases, peaks, csa_steps=None, s1_steps=None):
        self.bases, self.peaks = bases, peaks
        self.csa_steps = csa_steps or [0.01 * (pulse + 1) for pulse in range(len(peaks))]
        self.s1_steps = s1_steps or [0.02 * (pulse + 1) for pulse in range(len(peaks))]
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return []

    def transient(self, text, stop, vdd):
        self.commands.append(text)

    def measure(self, text):
        self.commands.append(text)
        name, pulse = re.match(r"^(.*?)(\d+)$", text.split()[2]).groups()
        pulse = int(pulse)
        answers = {"base": self.bases, "outb": self.bases, "peak": self.peaks,
                   "csab": [1.2] * len(self.peaks), "csam": [1.2 - step for step in self.csa_steps],
                   "s1b": [0.9] * len(self.peaks), "s1m": [0.9 + step for step in self.s1_steps],
                   "cpb": [0.9] * len(self.peaks), "cpm": [0.9 + step for step in self.s1_steps],
                   "vrab": [0.6] * len(self.peaks), "vrah": [0.601] * len(self.peaks),
                   "vral": [0.598] * len(self.peaks)}
        return answers[name][pulse]


def test_train_sets_each_pulse_code_and_reads_each_gain():
    session = FakeSession([0.33, 0.32], [0.93, 0.90])
    gains = trim.run_train(session, [11, 7], 1.7, 70.0)
    assert gains == pytest.approx([60.0, 58.0])
    assert "alterparam code0 = 11" in session.commands
    assert "alterparam code1 = 7" in session.commands
    # the temperature and the poly bodies follow the reset, which would restore the deck's own
    reset = session.commands.index("reset")
    assert session.commands.index("option temp = 70.0") > reset
    assert session.commands.index("source benches/poly_channel.ctl") > reset
    assert any(text.startswith("tran") and text.endswith("0.000326") for text in session.commands)
    assert any("at=0.0003199" in text for text in session.commands)


def test_train_fails_on_a_false_operating_point():
    session = FakeSession([0.33, 1.2], [0.93, 1.8])
    with pytest.raises(trim.SimulationError, match="code 7"):
        trim.run_train(session, [11, 7], 1.7, 70.0)


class SearchSession(FakeSession):
    """A channel whose gain follows the code that the trim bits carry at each charge."""

    def __init__(self, gains, vdd=1.8):
        super().__init__([], [])
        self.gains, self.vdd = gains, vdd
        self.codes, self.next_code = [], None

    def command(self, text):
        self.commands.append(text)
        if text.startswith("alterparam code0 = "):
            self.next_code = int(text.split()[-1])
        elif text.startswith("alter @vt"):
            bit = int(text[len("alter @vt")])
            level = float(text.split()[-2])
            if bit == 0:
                self.next_code = 0
            self.next_code |= (level > self.vdd / 2) << bit
        return []

    def transient(self, text, stop, vdd):
        self.commands.append(text)
        self.codes.append(self.next_code)

    def measure(self, text):
        self.commands.append(text)
        pulse = int(text.split()[2].lstrip("abcdefghijklmnopqrstuvwxyz"))
        base = 0.3
        return base if text.split()[2].startswith("base") else base + self.gains[self.codes[pulse]] * 10e-3


def test_search_on_one_wake_up_agrees_with_a_full_scan():
    generator = random.Random(11)
    for _ in range(200):
        gains = table(generator.uniform(48.0, 75.0), generator.uniform(0.015, 0.035))
        session = SearchSession(gains)
        code, measured = trim.search(session)
        assert code == full_scan(gains, trim.TARGET_MV_FC)
        # each charge ran at the code that the bisection asked for, and was read once
        assert session.codes == list(measured)
        assert sum(text.startswith("tran") for text in session.commands) == 1
        assert len(measured) <= 6


def test_search_sets_the_next_code_before_its_charge():
    gains = table(71.5, 0.02)
    session = SearchSession(gains)
    trim.search(session)
    alters = [text for text in session.commands if text.startswith("alter @vt")]
    # the bits change half-way between the first charge and the next, as the train's own do
    assert alters[0].split()[6:9:2] == ["0.00031", "0.00031001"]
    stops = [text for text in session.commands if text.startswith("stop when")]
    assert stops[:2] == ["stop when time > 0.000306", "stop when time > 0.000326"]


# failed runs

TRUNCATED = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Warning: v(xdut.xshaper.a2): timestep too small; time = 0.000142317, timestep = 1.25e-20: trouble with node
tran simulation(s) aborted
""".splitlines()


def test_a_run_that_aborts_fails_although_no_line_says_error():
    assert not any("error" in line.lower() for line in TRUNCATED)
    with pytest.raises(trim.SimulationError, match="timestep too small"):
        trim.check_transient(TRUNCATED, 142.3e-6, 326e-6, 1.8, "truncated")


def test_a_run_that_ends_before_its_stop_time_fails():
    with pytest.raises(trim.SimulationError, match="ended at 142.3 us"):
        trim.check_transient(["No. of Data Rows : 1200"], 142.3e-6, 326e-6, 1.8, "short")
    trim.check_transient(["No. of Data Rows : 1200"], 326.01e-6, 326e-6, 1.8, "whole")


def test_a_run_that_starts_on_a_false_solution_fails():
    with open("tests/cases/initial_solution/false_solution.log") as handle:
        lines = handle.read().splitlines()
    with pytest.raises(trim.SimulationError, match="good_n"):
        trim.check_transient(lines, 326.01e-6, 326e-6, 1.8, "false")
    with open("tests/cases/initial_solution/clean.log") as handle:
        trim.check_transient(handle.read().splitlines(), 326.01e-6, 326e-6, 1.9, "clean")


# INL of a trimmed part

def test_inl_train_sets_each_charge_at_the_trimmed_code(capsys):
    charges = inl.CHARGES_FC
    # 60 mV/fC with the 15 fC charge 0.5 % short, on a 0.3 V baseline
    peaks = [0.3 + 0.06 * q * (0.995 if q == 15 else 1.0) for q in charges]
    session = FakeSession([0.3] * len(charges), peaks)
    results = inl.trimmed_inl(session, 9, 1.7, 0.0)
    amplitudes = [p - 0.3 for p in peaks]
    assert results["inl_pct"] == pytest.approx(figures.inl_pct(list(charges), amplitudes), rel=1e-9)
    assert results["inl_pct"] > 0.2
    for pulse, charge in enumerate(charges):
        assert f"alterparam code{pulse} = 9" in session.commands
        assert f"alterparam charge{pulse} = {charge:g}" in session.commands
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("inl_point")]
    assert [float(line.split()[1]) for line in printed] == list(charges)


def test_a_straight_train_has_no_inl():
    charges = inl.CHARGES_FC
    session = FakeSession([0.3] * len(charges), [0.3 + 0.06 * q for q in charges])
    assert inl.trimmed_inl(session, 2, 1.7, 0.0)["inl_pct"] == pytest.approx(0.0, abs=1e-6)


def stage_figures(output):
    line = next(line for line in output.splitlines() if line.startswith("diag inl stages:"))
    words = line.split()
    return {name: float(words[words.index(name) + 1]) for name in ("csaout", "s1out", "cp", "out", "peak")}


@pytest.mark.parametrize("bent, straight", [("csa_steps", "s1_steps"), ("s1_steps", "csa_steps")])
def test_inl_stages_place_a_bend_at_its_stage(capsys, bent, straight):
    charges = inl.CHARGES_FC
    # one stage's 15 fC step 2 % short, the other stage and OUT straight
    steps = {bent: [0.01 * q * (0.98 if q == 15 else 1.0) for q in charges],
             straight: [0.01 * q for q in charges]}
    session = FakeSession([0.3] * len(charges), [0.3 + 0.06 * q for q in charges], **steps)
    inl.trimmed_inl(session, 2, 1.7, 0.0)
    printed = stage_figures(capsys.readouterr().out)
    expected = figures.inl_pct(list(charges), steps[bent])
    assert expected > 0.5
    name = {"csa_steps": "csaout", "s1_steps": "s1out"}
    assert printed[name[bent]] == pytest.approx(expected, abs=1e-4)
    assert printed[name[straight]] == pytest.approx(0.0, abs=1e-4)
    assert printed["out"] == pytest.approx(0.0, abs=1e-4)
    assert printed["cp"] == pytest.approx(printed["s1out"], abs=1e-4)
    assert printed["peak"] == pytest.approx(0.3 + 0.9)


def test_inl_prints_the_larger_excursion_of_vra_with_its_sign(capsys):
    charges = inl.CHARGES_FC
    session = FakeSession([0.3] * len(charges), [0.3 + 0.06 * q for q in charges])
    inl.trimmed_inl(session, 2, 1.7, 0.0)
    line = next(line for line in capsys.readouterr().out.splitlines() if "vra_error_mv" in line)
    # 1 mV up and 2 mV down from 0.6 V: the larger is -2 mV
    assert [float(word) for word in line.split()[3:]] == pytest.approx([-2.0] * len(charges))
