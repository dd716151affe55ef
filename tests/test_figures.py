"""Figures from bench results."""

import math

import pytest

from citrel import figures


def test_inl_of_a_straight_line_is_zero():
    charges = [0.5, 1, 2, 4, 8, 15]
    assert figures.inl_pct(charges, [0.06 * q for q in charges]) == pytest.approx(0.0, abs=1e-9)


def test_inl_finds_a_bent_point():
    charges = [0, 5, 10, 15]
    amplitudes = [0.0, 0.3, 0.6 + 0.009, 0.9]
    # the fit is 0.0009 + 0.06018 q, so the residuals are -0.9, -1.8, +6.3 and -3.6 mV on 0.9036 V
    assert figures.inl_pct(charges, amplitudes) == pytest.approx(100 * 0.0063 / 0.9036, rel=1e-6)


def test_inl_sign_of_the_bend_does_not_matter():
    charges = [0, 5, 10, 15]
    up = figures.inl_pct(charges, [0.0, 0.3, 0.609, 0.9])
    down = figures.inl_pct(charges, [0.0, 0.3, 0.591, 0.9])
    assert up == pytest.approx(down, rel=0.05)
    assert up > 0.5


@pytest.mark.parametrize("charges, amplitudes", [([1, 2], [1, 2]), ([1, 1, 1], [1, 2, 3]), ([1, 2, 3], [1, 2])])
def test_inl_rejects_too_little(charges, amplitudes):
    with pytest.raises(figures.FigureError):
        figures.inl_pct(charges, amplitudes)


def test_gain_change_in_both_orders():
    assert figures.gain_change_pct(60.0, 58.2) == pytest.approx(3.0)
    assert figures.gain_change_pct(58.2, 60.0) == pytest.approx(100 * 1.8 / 58.2)


def test_gain_change_rejects_nonpositive_gain():
    with pytest.raises(figures.FigureError):
        figures.gain_change_pct(0.0, 60.0)


def test_trim_steps_of_a_geometric_table():
    gains = [60.0 / (1 + 0.026 * code) for code in range(16)]
    span, step_max, step_min = figures.trim_steps(gains)
    assert span == pytest.approx(100 * 0.026 * 15)
    assert step_max == pytest.approx(100 * 0.026 / 1.0)
    assert step_min == pytest.approx(100 * 0.026 / (1 + 0.026 * 14))


def test_trim_steps_report_a_reversed_step_as_negative():
    span, step_max, step_min = figures.trim_steps([70.0, 68.0, 69.0, 60.0])
    assert step_min == pytest.approx(100 * (68.0 / 69.0 - 1))
    assert step_max == pytest.approx(100 * (69.0 / 60.0 - 1))
    assert span == pytest.approx(100 * (70.0 / 60.0 - 1))


def test_rms_of_a_flat_spectrum():
    frequencies = [0.0, 1e6, 2e6]
    assert figures.rms_from_spectrum(frequencies, [1e-8] * 3) == pytest.approx(1e-8 * math.sqrt(2e6))


def test_rms_rejects_falling_frequencies():
    with pytest.raises(figures.FigureError):
        figures.rms_from_spectrum([1.0, 3.0, 2.0], [1.0, 1.0, 1.0])


def test_enc_of_one_millivolt_on_sixty_millivolts_per_femtocoulomb():
    # 60 mV/fC is 9.613 uV per electron, so 1 mV rms is 104.0 electrons
    enc = figures.enc_electrons(1e-3, 0.6, 10e-15)
    assert enc == pytest.approx(1e-3 / (0.6 / 10e-15 * figures.ELECTRON), rel=1e-9)
    assert enc == pytest.approx(104.0, rel=1e-3)


def test_parabolic_peak_recovers_a_vertex_between_samples():
    times = [k * 0.1 for k in range(30)]
    values = [1.0 - (t - 1.234) ** 2 for t in times]
    when, top = figures.parabolic_peak(times, values, 0.5, 2.5)
    assert when == pytest.approx(1.234, abs=1e-9)
    assert top == pytest.approx(1.0, abs=1e-9)


def test_parabolic_peak_refuses_a_peak_on_the_edge():
    times = [k * 0.1 for k in range(30)]
    with pytest.raises(figures.FigureError):
        figures.parabolic_peak(times, times, 0.5, 2.5)


def _train(enable, pulses, amplitude_of, baseline_of, step=50e-9):
    """Piecewise CR-RC pulses on a moving baseline, sampled every step."""
    tau = 1e-6
    end = pulses[-1] + 10e-6
    times = [k * step for k in range(int(end / step) + 1)]
    values = []
    for t in times:
        value = baseline_of(t)
        for start in pulses:
            if t > start:
                x = (t - start) / tau
                value += amplitude_of(start) * x * math.exp(1 - x)
        values.append(value)
    return times, values


ENABLE = 10e-6
PULSES = [100e-6, 300e-6, 500e-6, 700e-6]


def _settling(start, step, tau):
    """Baseline of 0.3 V with an offset `step` decaying from `start`."""
    return lambda t: 0.3 + (step if t < start else step * math.exp(-(t - start) / tau))


def test_wake_time_of_a_settling_baseline():
    # 50 mV decaying with 20 us from 100 us enters the 5 mV band at 100 + 20 ln 10 us,
    # and the pulse tail after 100 us is left out of the baseline
    times, values = _train(ENABLE, PULSES, lambda start: 0.6, _settling(100e-6, 0.05, 20e-6))
    expected = 100e-6 + 20e-6 * math.log(10) - ENABLE
    assert figures.wake_time(times, values, ENABLE, PULSES) == pytest.approx(expected, abs=60e-9)


def test_wake_time_of_a_small_first_pulse():
    amplitude = lambda start: 0.6 * (0.985 if start < 300e-6 else 1.0)
    times, values = _train(ENABLE, PULSES, amplitude, lambda t: 0.3)
    assert figures.wake_time(times, values, ENABLE, PULSES) == pytest.approx(300e-6 - ENABLE)


@pytest.mark.parametrize("late_pulse, late_base, expected", [
    (500e-6, 150e-6, 500e-6),
    (300e-6, 420e-6, 420e-6),
])
def test_wake_time_takes_the_later_criterion(late_pulse, late_base, expected):
    amplitude = lambda start: 0.6 * (1.02 if start < late_pulse else 1.0)
    baseline = lambda t: 0.3 + (0.008 if t < late_base else 0.0)
    times, values = _train(ENABLE, PULSES, amplitude, baseline)
    assert figures.wake_time(times, values, ENABLE, PULSES) == pytest.approx(expected - ENABLE, abs=60e-9)


@pytest.mark.parametrize("error, settled", [(0.004, True), (-0.004, True), (0.006, False), (-0.006, False)])
def test_wake_time_baseline_band_in_both_directions(error, settled):
    baseline = lambda t: 0.3 + (error if t < 250e-6 else 0.0)
    times, values = _train(ENABLE, PULSES, lambda start: 0.6, baseline)
    wake = figures.wake_time(times, values, ENABLE, PULSES)
    assert wake == pytest.approx(100e-6 - ENABLE if settled else 250e-6 - ENABLE, abs=60e-9)


@pytest.mark.parametrize("share, settled", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_wake_time_pulse_band_in_both_directions(share, settled):
    amplitude = lambda start: 0.6 * (share if start < 300e-6 else 1.0)
    times, values = _train(ENABLE, PULSES, amplitude, lambda t: 0.3)
    wake = figures.wake_time(times, values, ENABLE, PULSES)
    assert wake == pytest.approx(100e-6 - ENABLE if settled else 300e-6 - ENABLE)


def test_wake_time_rejects_pulses_before_enable():
    with pytest.raises(figures.FigureError):
        figures.wake_time([0, 1e-3], [0, 0], 5e-6, [1e-6, 2e-6])


def test_wake_time_rejects_a_waveform_that_stops_before_the_reference():
    times, values = _train(ENABLE, PULSES, lambda start: 0.6, lambda t: 0.3)
    cut = [k for k, t in enumerate(times) if t < 600e-6]
    with pytest.raises(figures.FigureError):
        figures.wake_time([times[k] for k in cut], [values[k] for k in cut], ENABLE, PULSES)


def test_wake_time_rejects_a_flat_reference():
    times, values = _train(ENABLE, PULSES, lambda start: 0.6 if start < 700e-6 else 0.0, lambda t: 0.3)
    with pytest.raises(figures.FigureError):
        figures.wake_time(times, values, ENABLE, PULSES)


def test_core_aliases_name_extracted_devices_by_their_nets():
    aliases = figures.core_aliases("tests/cases/extracted_core/core.spice")
    assert aliases["xdut.xcore.x0"] == "xdut.xcore.xm1_x0"
    assert aliases["xdut.xcore.x3"] == "xdut.xcore.xmf_x3"
    assert "xdut.xcore.x2" not in aliases
    assert figures.noise_group(aliases["xdut.xcore.x0"]) == "m1"
    assert figures.noise_group(aliases["xdut.xcore.x3"]) == "mf"


def test_core_aliases_follow_mf_down_its_four_segments(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt citrel_core IN CSAOUT SUM VGF FOLD VDD VSS\n"
                       "X5 nfs2 VGF nfs3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8\n"
                       "X6 nfs3 VGF fb VSS sky130_fd_pr__nfet_01v8 w=2 l=8\n"
                       "X7 a_1_2# VGF fb VSS sky130_fd_pr__nfet_01v8 w=2 l=8\n"
                       ".ends citrel_core\n")
    aliases = figures.core_aliases(str(netlist))
    assert aliases["xdut.xcore.x5"] == "xdut.xcore.xmf_x5"
    assert aliases["xdut.xcore.x6"] == "xdut.xcore.xmf_x6"
    assert aliases["xdut.xcore.x7"] == "xdut.xcore.xmb_x7"


def test_core_aliases_of_a_schematic_are_empty(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt citrel_core IN VGF FB VSS\n"
                       "XMB1A SUM VGF NB1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5\n.ends citrel_core\n")
    assert figures.core_aliases(str(netlist)) == {}
