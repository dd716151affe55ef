"""Model equations and fits."""

import math

import numpy as np
import pytest

from citrel import model, model_bench


def nominal(**changes):
    values = dict(temperature=27.0, vdd=1.8, cf=100e-15, slope=1.4, inner_ratio=1.0, tau_csa=60e-9, ratio=20.0,
                  epsilon=0.0, c1=0.85e-12, trim_step=0.026, tau1=0.9e-6, tau1_step=0.0, tau_s1=1e-10, tau2=0.9e-6, gain_s2=7.4, tau3=0.1e-6,
                  baseline=0.33, baseline_slope=1.5e8, out_max=1.55, noise_parallel=1e-28,
                  noise_series=1e-34, noise_flicker=1e-30)
    values.update(changes)
    return model.Parameters(**values)


def test_exponential_tail_recovers_amplitude_and_time_constant():
    times = np.linspace(0.5e-6, 8e-6, 200)
    amplitude, tau = model.exponential_tail(times, 0.2 * np.exp(-times / 0.9e-6))
    assert amplitude == pytest.approx(0.2, rel=1e-9)
    assert tau == pytest.approx(0.9e-6, rel=1e-9)


def test_exponential_tail_rejects_a_rising_signal():
    times = np.linspace(0.0, 1e-6, 10)
    with pytest.raises(model.FitError):
        model.exponential_tail(times, np.exp(times / 1e-6))


def discharge_runs(scale, ratio):
    """Drops of 0.1 V through Mf at 0.1 and 1 nA with a 100 fF Cf, as the model bench hands them on."""
    runs = []
    for leakage, stop in ((1e-10, 19e-6), (1e-9, 4e-6)):
        tau_per_volt = 100e-15 / leakage
        grid = np.arange(0.0, stop, 5e-9)
        drop, _ = model.discharge(grid, 0.1, scale, ratio, tau_per_volt * scale)
        samples = np.linspace(0.3e-6, stop - 0.1e-6, 60)
        runs.append((samples, np.interp(samples, grid, drop), 0.1, tau_per_volt))
    return runs


@pytest.mark.parametrize("slope, ratio", [(1.3, 0.5), (1.7, 2.0), (1.3, 7.0)])
def test_discharge_fit_finds_n_and_the_inner_ratio(slope, ratio):
    scale = slope * model.thermal_voltage(27.0)
    runs = discharge_runs(scale, ratio)
    found_slope, found_ratio, _ = model.fit_discharge(runs, 27.0)
    assert found_slope == pytest.approx(slope, abs=0.06)
    assert found_ratio == pytest.approx(ratio, rel=0.3)


@pytest.mark.parametrize("ratio", [0.5, 7.0])
def test_discharge_fit_at_a_given_n_finds_the_inner_ratio(ratio):
    # one n, as the model bench gives it from the follower, leaves the ratio alone to search
    scale = 1.2 * model.thermal_voltage(27.0)
    runs = discharge_runs(scale, ratio)
    found_slope, found_ratio, residual = model.fit_discharge(runs, 27.0, slopes=np.array([1.2]))
    assert found_slope == 1.2
    assert found_ratio == pytest.approx(ratio, rel=0.15)
    assert residual < 0.03  # the ratios step by 21 %, so a ratio between two steps leaves about 1 %


def test_discharge_fit_at_a_given_n_fails_at_the_end_of_the_ratios():
    scale = 1.2 * model.thermal_voltage(27.0)
    grid = np.arange(0.0, 19e-6, 5e-9)
    drop, _ = model.discharge(grid, 0.1, scale, 500.0, 1e-3 * scale)
    samples = np.linspace(0.3e-6, 18.9e-6, 60)
    with pytest.raises(model.FitError, match="end of the search"):
        model.fit_discharge([(samples, np.interp(samples, grid, drop), 0.1, 1e-3)], 27.0,
                            slopes=np.array([1.2]))


@pytest.mark.parametrize("csa_step, fb_step, slope", [(0.125, 0.1, 1.25), (0.1, 0.1, 1.0)])
def test_follower_slope_is_the_inverse_of_the_followers_gain(csa_step, fb_step, slope):
    assert model_bench.follower_slope(csa_step, fb_step) == pytest.approx(slope)


@pytest.mark.parametrize("fb_step", [0.0, -0.05, 0.15])
def test_follower_slope_rejects_a_step_that_no_follower_gives(fb_step):
    with pytest.raises(model.FitError):
        model_bench.follower_slope(0.125, fb_step)


def test_discharge_is_monotonic_with_a_small_inner_node_and_overshoots_with_a_large_one():
    # linearised, the return is 1 / (1 + s tau + s^2 ratio tau^2), damped below a ratio of 1/4
    grid = np.arange(0.0, 400e-6, 10e-9)
    drop, inner = model.discharge(grid, 0.1, 0.036, 0.05, 36e-6)
    assert drop[0] == 0.1 and inner[0] == 0.0
    assert drop[-1] < 0.01 * drop[0]
    assert np.all(np.diff(drop) <= 1e-15)
    drop, _ = model.discharge(grid, 0.1, 0.036, 1.0, 36e-6)
    assert drop.min() < -0.005


def test_lagged_exponential_recovers_amplitude_time_constant_and_lag():
    times = np.linspace(10e-9, 4e-6, 800)
    tau, lag = 0.85e-6, 50e-9
    values = 0.2 * tau / (tau - lag) * (np.exp(-times / tau) - np.exp(-times / lag))
    amplitude, found_tau, found_lag = model.lagged_exponential(times, values)
    assert amplitude == pytest.approx(0.2, rel=0.01)
    assert found_tau == pytest.approx(tau, rel=0.02)
    assert found_lag == pytest.approx(lag, rel=0.1)


def chain(signal, step, gain, first, second):
    return gain * model.first_order(model.first_order(signal, first, step), second, step)


@pytest.mark.parametrize("tau2, tau3", [(0.9e-6, 0.1e-6), (0.7e-6, 0.04e-6)])
def test_shaper_lags_recover_gain_and_time_constants(tau2, tau3):
    step = 5e-9
    times = np.arange(0.0, 20e-6, step)
    s1 = np.exp(-times / 0.9e-6)
    out = chain(s1, step, 7.4, tau2, tau3)
    gain, first, second = model.shaper_lags(times, s1, out)
    assert gain == pytest.approx(7.4, rel=0.02)
    assert first == pytest.approx(tau2, rel=0.05)
    assert second == pytest.approx(tau3, rel=0.15)


def test_shaper_lags_reject_a_pulse_of_the_other_sign():
    step = 5e-9
    times = np.arange(0.0, 20e-6, step)
    s1 = np.exp(-times / 0.9e-6)
    with pytest.raises(model.FitError):
        model.shaper_lags(times, s1, -chain(s1, step, 2.0, 0.5e-6, 0.1e-6))


@pytest.mark.parametrize("epsilon", [0.02, -0.03])
def test_branch_ratio_keeps_the_sign_of_epsilon(epsilon):
    returned = np.linspace(0.1, 0.9, 30)
    ratio, found = model.branch_ratio(returned, 20.0 * (1.0 + epsilon * returned))
    assert ratio == pytest.approx(20.0)
    assert found == pytest.approx(epsilon)


def test_trim_scaling_in_either_order_of_codes():
    codes = [7, 0, 15]
    capacitances = [1e-12 * (1.0 + 0.026 * code) for code in codes]
    for order in (codes, codes[::-1]):
        values = [capacitances[codes.index(code)] for code in order]
        c1, step = model.trim_scaling(order, values)
        assert c1 == pytest.approx(1e-12)
        assert step == pytest.approx(0.026)


def test_noise_fit_separates_the_three_terms():
    frequencies = np.logspace(1, 8, 141)
    density = 3e-28 / (2 * np.pi * frequencies) ** 2 + 2e-34 + 5e-30 / frequencies
    parallel, series, flicker = model.noise_densities(frequencies, density, np.ones_like(frequencies))
    assert parallel == pytest.approx(3e-28, rel=1e-6)
    assert series == pytest.approx(2e-34, rel=1e-6)
    assert flicker == pytest.approx(5e-30, rel=1e-6)


def test_cr_rc_peak_is_n_q_r1_g_over_e():
    # equal time constants, a fast amplifier and no branch error give the textbook peak
    parameters = nominal(tau_csa=1e-10, tau3=1e-10, trim_step=0.0)
    channel = model.Channel(parameters, code=0)
    peak, time = channel.peak(10.0)
    expected = 20.0 * 10e-15 / channel.c1 * 7.4 / math.e
    assert peak == pytest.approx(expected, rel=0.005)
    assert time == pytest.approx(0.9e-6, rel=0.01)


def test_gain_falls_with_the_code_as_c1_grows():
    low = model.Channel(nominal(), code=0).gain_mv_fc()
    high = model.Channel(nominal(), code=15).gain_mv_fc()
    assert low / high == pytest.approx(1.0 + 15 * 0.026, rel=0.002)


def test_branch_error_raises_the_peak_more_at_high_leakage():
    plain = nominal(epsilon=0.0)
    high = nominal(epsilon=0.05)
    low_change = model.Channel(high, 1e-10).gain_mv_fc() / model.Channel(plain, 1e-10).gain_mv_fc() - 1
    high_change = model.Channel(high, 1e-9).gain_mv_fc() / model.Channel(plain, 1e-9).gain_mv_fc() - 1
    assert 0 < low_change < high_change < 0.05


def test_output_clips_at_its_ceiling():
    channel = model.Channel(nominal(out_max=1.0))
    assert channel.peak(30.0)[0] == pytest.approx(1.0 - channel.baseline, rel=1e-6)


def test_series_noise_scales_its_own_term_only():
    single = model.Channel(nominal()).enc_e()[1]
    quadruple = model.Channel(nominal(noise_series=4e-34)).enc_e()[1]
    assert quadruple["series"] == pytest.approx(2 * single["series"], rel=1e-6)
    assert quadruple["detector"] == pytest.approx(single["detector"], rel=1e-6)


def test_shot_noise_grows_as_the_root_of_leakage():
    low = model.Channel(nominal(), 1e-10).enc_e()[1]["detector"]
    high = model.Channel(nominal(), 1e-9).enc_e()[1]["detector"]
    # the same shaping at both leakages, since the branch error is zero
    assert high / low == pytest.approx(math.sqrt(10), rel=1e-6)


def test_parameters_round_trip_and_reject_a_missing_one(tmp_path):
    path = tmp_path / "parameters.json"
    nominal().save(path)
    assert model.Parameters.load(path) == nominal()
    path.write_text('{"cf": 1e-13}')
    with pytest.raises(model.FitError):
        model.Parameters.load(path)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(model.FitError):
        model_bench.read_waves(str(tmp_path / "model_low.txt"), 3)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "model_low.txt"
    path.write_text("0 1 0 2\n1e-9 nan? 1e-9 3\n")
    with pytest.raises(model.FitError):
        model_bench.read_waves(str(path), 2)


def test_waveform_file_with_too_few_columns_fails(tmp_path):
    path = tmp_path / "model_low.txt"
    path.write_text("".join(f"{k}e-9 0.1 {k}e-9 0.2\n" for k in range(20)))
    with pytest.raises(model.FitError):
        model_bench.read_waves(str(path), 3)


def test_node_lines_must_hold_both_points_and_every_node():
    good = "model_node 1 1 2 3 4 5 6\nmodel_node 2 1 2 3 4 5 6\n"
    assert model_bench.read_nodes(good)[0] == [1, 2, 3, 4, 5, 6]
    with pytest.raises(model.FitError):
        model_bench.read_nodes("model_node 1 1 2 3 4 5 6\n")
    with pytest.raises(model.FitError):
        model_bench.read_nodes("model_node 1 1 2 3\nmodel_node 2 1 2 3 4 5 6\n")
    with pytest.raises(model.FitError):
        model_bench.read_nodes("model_node 1 1 2 x 4 5 6\nmodel_node 2 1 2 3 4 5 6\n")
