"""Pulse-height spectrum."""

import json
import math

import numpy as np
import pytest

from citrel import model, spectrum
from test_model import nominal

GAUSSIAN_FWHM = 2.0 * math.sqrt(2.0 * math.log(2.0))


@pytest.fixture(scope="module")
def channel():
    return model.Channel(nominal(), 1e-9)


@pytest.fixture(scope="module")
def responses(channel):
    return spectrum.Responses(channel, 12.0, rows=8)


@pytest.mark.parametrize("sigma", [100.0, 230.0, 460.0])
def test_fwhm_of_a_gaussian_on_a_sloped_background(sigma):
    rng = np.random.default_rng(3)
    line = rng.normal(16436.0, sigma, 10000)
    background = 12436.0 + 8000.0 * np.sqrt(rng.random(20000))
    width, centre = spectrum.fwhm(np.concatenate([line, background]), 16436.0, 4000.0)
    assert width == pytest.approx(GAUSSIAN_FWHM * sigma, rel=0.03)
    assert centre == pytest.approx(16436.0, abs=0.05 * sigma)


def test_fwhm_fails_without_a_line():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.fwhm(np.full(20, 16436.0), 16436.0, 4000.0)


def test_poisson_train_keeps_its_mean_rate():
    rng = np.random.default_rng(4)
    for rate in (10.0, 1e5):
        times = spectrum.arrivals(rng, rate, 100000)
        gaps = np.diff(times)
        print(f"train at {rate:g} /s: mean rate {len(times) / times[-1]:.4g} /s")
        assert len(times) / times[-1] == pytest.approx(rate, rel=0.01)
        assert np.all(gaps > 0)
        # exponential gaps have a standard deviation equal to their mean
        assert gaps.std() / gaps.mean() == pytest.approx(1.0, rel=0.02)


def test_compton_electrons_end_at_the_edge():
    energies = spectrum.compton_kev(np.random.default_rng(5), 100000)
    assert energies.max() == pytest.approx(477.3, abs=1.0)
    assert energies.min() >= 0.0


def test_single_pulse_reads_the_model_peak(channel, responses):
    ceiling = channel.p.out_max - channel.baseline
    heights, _ = spectrum.readings(responses, np.array([10e-6]), np.array([5.0]), ceiling, 0.01, step=1e-9)
    assert len(heights) == 1
    assert heights[0] == pytest.approx(channel.peak(5.0)[0], rel=1e-3)


def test_two_pulses_pile_up(channel, responses):
    ceiling = channel.p.out_max - channel.baseline
    single = channel.peak(5.0)[0]

    # add the pulses of 5 and 3 fC, 2.5 us apart, as the model gives them
    step = 1e-9
    grid = np.arange(0.0, 12e-6, step)
    shift = int(round(2.5e-6 / step))
    later = np.zeros_like(grid)
    later[shift:] = (channel.pulse(3.0, grid) - channel.baseline)[:-shift]
    total = channel.pulse(5.0, grid) - channel.baseline + later
    inner = total[1:-1]
    expected = inner[(inner > total[:-2]) & (inner >= total[2:]) & (inner > 0.01)]

    heights, _ = spectrum.readings(responses, np.array([10e-6, 12.5e-6]), np.array([5.0, 3.0]),
                                   ceiling, 0.01, step=step)
    print(f"piled-up readings {heights} V against {expected} V from the summed model pulses")
    assert len(heights) == len(expected) == 2
    assert heights == pytest.approx(expected, rel=2e-3)
    # the later pulse rides on the earlier one's tail
    assert heights[1] > channel.peak(3.0)[0] * 1.02

    # coincident pulses give one reading of their sum, and distant ones two alone
    together, _ = spectrum.readings(responses, np.array([10e-6, 10e-6]), np.array([5.0, 5.0]), ceiling, 0.01)
    assert len(together) == 1
    assert together[0] == pytest.approx(2.0 * single, rel=2e-3)
    apart, _ = spectrum.readings(responses, np.array([10e-6, 110e-6]), np.array([5.0, 5.0]), ceiling, 0.01)
    assert apart == pytest.approx([single, single], rel=2e-3)


def test_pile_up_beyond_the_ceiling_is_clipped(channel, responses):
    ceiling = channel.p.out_max - channel.baseline
    heights, _ = spectrum.readings(responses, np.array([10e-6, 10.2e-6]), np.array([11.0, 11.0]), ceiling, 0.01)
    assert list(heights) == [ceiling]


def test_missing_parameters_file_fails(tmp_path):
    output = tmp_path / "spectrum"
    status = spectrum.main(["--parameters", str(tmp_path / "parameters.json"), "--output", str(output)])
    assert status != 0
    assert not (output / "summary.json").exists()


def test_incomplete_parameters_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"cf": 1e-13}))
    status = spectrum.main(["--parameters", str(path), "--output", str(tmp_path / "spectrum")])
    assert status != 0
