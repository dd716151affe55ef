"""Trim search."""

import random

import pytest

from citrel import trim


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
    """Answers the train's measures from given baselines and peaks."""

    def __init__(self, bases, peaks):
        self.bases, self.peaks = bases, peaks
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return []

    def measure(self, text):
        self.commands.append(text)
        name = text.split()[2]
        pulse = int(name.lstrip("abcdefghijklmnopqrstuvwxyz"))
        return self.bases[pulse] if name.startswith("base") else self.peaks[pulse]


def test_train_sets_each_pulse_code_and_reads_each_gain():
    session = FakeSession([0.33, 0.32], [0.93, 0.90])
    gains = trim.run_train(session, [11, 7], 1.7, 70.0)
    assert gains == pytest.approx([60.0, 58.0])
    assert "alterparam code0 = 11" in session.commands
    assert "alterparam code1 = 7" in session.commands
    # the temperature follows the reset, which would restore the deck's own
    assert session.commands.index("option temp = 70.0") > session.commands.index("reset")
    assert any(text.startswith("tran") and text.endswith("0.000326") for text in session.commands)
    assert any("at=0.0003199" in text for text in session.commands)


def test_train_fails_on_a_false_operating_point():
    session = FakeSession([0.33, 1.2], [0.93, 1.8])
    with pytest.raises(trim.SimulationError, match="code 7"):
        trim.run_train(session, [11, 7], 1.7, 70.0)
