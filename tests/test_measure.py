import math

import numpy as np
import pytest

from arete_ref.measure import (
    MeasureError,
    band_rms,
    box_drift_ppm,
    check_live,
    check_live_sweep,
    line_regulation_pct,
    phase_margin,
    rising_crossing,
    settling_time,
    spot_density,
    tap_voltage,
    thermal_voltage,
    vr1_floor,
    vref_error_pct,
    vref_range,
)

TAU = 20e-6
EDGE = 50e-6
VREF_DC = 0.6012


def time_axis(end, edge=EDGE):
    # coarse before the edge, then a growing step like a transient solver
    points = list(np.arange(0.0, edge, 5e-6)) + [edge]
    step = 0.05e-6
    while points[-1] < end:
        step = min(step * 1.04, 2e-6)
        points.append(min(points[-1] + step, end))
    return np.array(points)


def rise(time, final=VREF_DC, start=EDGE, tau=TAU):
    return final * (1.0 - np.exp(-np.clip(time - start, 0.0, None) / tau))


# taps and liveness
def test_taps():
    assert tap_voltage(0) == 0.6
    assert tap_voltage(1) == 0.7
    with pytest.raises(MeasureError):
        tap_voltage(2)


def test_thermal_voltage():
    assert thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)
    assert vr1_floor(0.0) == pytest.approx(0.5 * 23.538e-3 * math.log(8), rel=1e-4)


def test_live():
    check_live(0.6012, 0.0538, 0.6, 27.0)
    check_live(0.52, 0.0538, 0.6, 27.0)
    with pytest.raises(MeasureError, match="20 %"):
        check_live(0.46, 0.0538, 0.6, 27.0)
    with pytest.raises(MeasureError, match="20 %"):
        check_live(0.55, 0.0538, 0.7, 27.0)
    with pytest.raises(MeasureError, match="vr1_dc"):
        check_live(0.6012, 0.002, 0.6, 27.0)
    with pytest.raises(MeasureError, match="vr1_dc"):
        check_live(0.6012, float("nan"), 0.6, 27.0)


def test_live_sweep():
    temps = np.array([0.0, 35.0, 70.0])
    check_live_sweep(0.6 * 2 * vr1_floor(temps), temps)
    with pytest.raises(MeasureError, match="point 2"):
        check_live_sweep([0.054, 0.054, 0.001], temps)


# crossings
def test_rising_crossing():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([1.0, 0.0, 1.0, 0.0, 1.0])
    assert rising_crossing(x, y, 0.25) == pytest.approx(1.25)
    assert rising_crossing(x, y, 1.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        rising_crossing(x, -x, -1.0)


# settling
def test_first_order_settling():
    time = time_axis(EDGE + 600e-6)
    t_settle = settling_time(time, rise(time), EDGE, VREF_DC, 0.6)
    assert t_settle == pytest.approx(TAU * math.log(100), abs=0.2e-6)


def test_settling_from_above():
    time = time_axis(EDGE + 600e-6)
    vref = VREF_DC * (1.0 + 0.5 * np.exp(-np.clip(time - EDGE, 0.0, None) / TAU))
    t_settle = settling_time(time, vref, EDGE, VREF_DC, 0.6)
    assert t_settle == pytest.approx(TAU * math.log(50), abs=0.2e-6)


def test_settling_counts_from_event():
    time = time_axis(EDGE + 600e-6)
    late = settling_time(time, rise(time), EDGE - 30e-6, VREF_DC, 0.6)
    assert late == pytest.approx(TAU * math.log(100) + 30e-6, abs=0.2e-6)


def test_settled_before_event():
    time = time_axis(EDGE + 700e-6)
    assert settling_time(time, rise(time), EDGE + 200e-6, VREF_DC, 0.6) == 0.0


def test_stuck_low():
    time = time_axis(EDGE + 600e-6)
    with pytest.raises(MeasureError, match="final vref"):
        settling_time(time, rise(time, final=0.23), EDGE, VREF_DC, 0.6)


def test_still_rising():
    time = time_axis(EDGE + 600e-6)
    with pytest.raises(MeasureError, match="final vref"):
        settling_time(time, rise(time, tau=200e-6), EDGE, VREF_DC, 0.6)


def test_ringing_at_end():
    time = time_axis(EDGE + 600e-6)
    end = time[-1]
    ring = 0.0015 * VREF_DC * np.sin(2 * math.pi * (time - end) / 20e-6)
    vref = rise(time) + np.where(time > end - 100e-6, ring, 0.0)
    with pytest.raises(MeasureError, match="still moves"):
        settling_time(time, vref, EDGE, VREF_DC, 0.6)


def test_slow_tail():
    time = time_axis(EDGE + 400e-6)
    elapsed = np.clip(time - EDGE, 0.0, None)
    vref = VREF_DC * (1.0 - 0.975 * np.exp(-elapsed / TAU) - 0.025 * np.exp(-elapsed / 1e-3))
    with pytest.raises(MeasureError, match="final vref"):
        settling_time(time, vref, EDGE, VREF_DC, 0.6)

    # measured against its own end value the tail would pass
    assert settling_time(time, vref, EDGE, vref[-1], 0.6) > 0


def test_short_record():
    time = time_axis(EDGE + 399e-6)
    with pytest.raises(MeasureError, match="after the event"):
        settling_time(time, rise(time), EDGE, VREF_DC, 0.6)
    time = time_axis(EDGE + 400e-6)
    assert settling_time(time, rise(time), EDGE, VREF_DC, 0.6) > 0


def test_operating_point_off_tap():
    time = time_axis(EDGE + 600e-6)
    with pytest.raises(MeasureError, match="5 %"):
        settling_time(time, rise(time, final=0.66), EDGE, 0.66, 0.6)


def test_never_leaves_band():
    time = time_axis(EDGE + 600e-6)
    with pytest.raises(MeasureError, match="never leaves"):
        settling_time(time, np.full_like(time, VREF_DC), EDGE, VREF_DC, 0.6)


def test_vref_error_sign():
    assert vref_error_pct(0.594, 0.6) == pytest.approx(-1.0)
    assert vref_error_pct(0.707, 0.7) == pytest.approx(1.0)


# vref sweeps
def test_vref_range_both_orders():
    low = np.array([0.598, 0.597, 0.599])
    high = np.array([0.601, 0.603, 0.602])
    assert vref_range(low, high) == (0.597, 0.603)
    assert vref_range(high, low) == (0.597, 0.603)
    with pytest.raises(MeasureError):
        vref_range(low, np.array([]))


@pytest.mark.parametrize("slope", [6e-6, -6e-6, 12e-6])
def test_box_drift_line(slope):
    temps = np.linspace(0.0, 70.0, 15)
    vref = 0.6 + slope * (temps - 35.0)
    assert box_drift_ppm(temps, vref) == pytest.approx(abs(slope) / 0.6 * 1e6, rel=1e-9)


def test_box_drift_span():
    vref = np.full(15, 0.6)
    box_drift_ppm(np.linspace(0.005, 69.995, 15), vref)
    with pytest.raises(MeasureError, match="must run 0 to 70"):
        box_drift_ppm(np.linspace(0.0, 60.0, 15), vref)
    with pytest.raises(MeasureError, match="must run 0 to 70"):
        box_drift_ppm(np.linspace(-40.0, 125.0, 15), vref)
    with pytest.raises(MeasureError, match="ascending"):
        box_drift_ppm(np.linspace(70.0, 0.0, 15), vref)


def test_line_regulation():
    supplies = np.linspace(1.08, 1.32, 13)
    vref = 0.6 - 2.5e-3 * (supplies - 1.2)
    assert line_regulation_pct(supplies, vref) == pytest.approx(0.1, rel=1e-9)
    with pytest.raises(MeasureError, match="must run"):
        line_regulation_pct(np.linspace(1.08, 1.3, 12), vref[:12])


# loop gain
def poles_gain(freq, dc_gain, poles):
    gain = np.full(len(freq), complex(dc_gain))
    for pole in poles:
        gain = gain / (1.0 + 1j * freq / pole)
    return gain


def test_two_pole_margin():
    freq = np.logspace(0.0, 9.0, 181)
    gain = poles_gain(freq, 1000.0, [100.0, 200e3])
    result = phase_margin(freq, gain.real, gain.imag)

    # |T| = 1 is a quadratic in f squared
    p1, p2 = 100.0, 200e3
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - 1000.0 ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2))

    assert result.ugf_hz == pytest.approx(ugf, rel=2e-3)
    assert result.pm_deg == pytest.approx(margin, abs=0.1)
    assert result.loop_gain_db == pytest.approx(60.0, abs=1e-3)


def test_three_pole_negative_margin():
    freq = np.logspace(0.0, 9.0, 181)
    gain = poles_gain(freq, 1000.0, [10e3] * 3)
    result = phase_margin(freq, gain.real, gain.imag)
    ugf = 10e3 * math.sqrt(99.0)
    assert result.ugf_hz == pytest.approx(ugf, rel=2e-3)
    assert result.pm_deg == pytest.approx(180 - 3 * math.degrees(math.atan(ugf / 10e3)), abs=0.1)


def piecewise(phase_knots):
    log_freq = np.round(np.arange(0.0, 5.0 + 1e-9, 0.05), 10)
    log_magnitude = np.interp(log_freq, [0.0, 2.5, 3.5, 5.0], [2.0, -0.5, 0.5, -1.0])
    phase = np.radians(np.interp(log_freq, *zip(*phase_knots)))
    gain = 10 ** log_magnitude * np.exp(1j * phase)
    return 10 ** log_freq, gain.real, gain.imag


@pytest.mark.parametrize("knots, margin, ugf", [
    ([(0, -5), (2, -120), (3, -100), (4, -150), (5, -170)], 30.0, 1e4),
    ([(0, -5), (2, -150), (3, -100), (4, -120), (5, -170)], 30.0, 1e2),
    ([(0, -5), (2, -120), (3, -170), (4, -150), (5, -170)], 10.0, 1e3),
])
def test_worst_of_several_crossings(knots, margin, ugf):
    result = phase_margin(*piecewise(knots))
    assert result.pm_deg == pytest.approx(margin, abs=1e-4)
    assert result.ugf_hz == pytest.approx(ugf, rel=1e-5)
    assert result.loop_gain_db == pytest.approx(40.0)


def test_loop_sign():
    freq = np.logspace(0.0, 9.0, 181)
    gain = -poles_gain(freq, 1000.0, [100.0, 200e3])
    with pytest.raises(MeasureError, match="sign"):
        phase_margin(freq, gain.real, gain.imag)

    right = -gain
    tilted = right * np.exp(1j * math.radians(50))
    with pytest.raises(MeasureError, match="sign"):
        phase_margin(freq, tilted.real, tilted.imag)

    tilted = right * np.exp(1j * math.radians(-40))
    assert phase_margin(freq, tilted.real, tilted.imag).pm_deg == pytest.approx(
        phase_margin(freq, right.real, right.imag).pm_deg - 40.0, abs=1e-6)


def test_low_gain_and_no_crossing():
    freq = np.logspace(0.0, 9.0, 181)
    gain = poles_gain(freq, 0.5, [100.0])
    with pytest.raises(MeasureError, match="lowest frequency"):
        phase_margin(freq, gain.real, gain.imag)

    freq = np.logspace(0.0, 5.0, 101)
    gain = poles_gain(freq, 1e6, [1.0])
    with pytest.raises(MeasureError, match="does not cross"):
        phase_margin(freq, gain.real, gain.imag)


def test_loop_bad_frequency():
    freq = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="frequency"):
        phase_margin(freq, np.array([10.0, 1.0, 0.1]), np.zeros(3))


# noise density and bands
NOISE_FREQ = np.logspace(-1.0, 6.0, 71)


def test_band_rms_flat():
    density = np.full_like(NOISE_FREQ, 50e-9)
    assert band_rms(NOISE_FREQ, density, 0.1, 10.0) == pytest.approx(50e-9 * math.sqrt(9.9))
    assert band_rms(NOISE_FREQ, density, 0.37, 4.2e5) == pytest.approx(
        50e-9 * math.sqrt(4.2e5 - 0.37))


def test_band_rms_one_over_f():
    density = 2e-6 / np.sqrt(NOISE_FREQ)
    assert band_rms(NOISE_FREQ, density, 0.15, 15.0) == pytest.approx(
        2e-6 * math.sqrt(math.log(100.0)))
    assert spot_density(NOISE_FREQ, density, 1e3) == pytest.approx(2e-6 / math.sqrt(1e3))


def test_band_rms_white_and_flicker():
    freq = np.logspace(-1.0, 6.0, 351)
    density = np.sqrt(1e-14 + 1e-12 / freq)
    exact = math.sqrt(1e-14 * (1e5 - 10.0) + 1e-12 * math.log(1e4))
    assert band_rms(freq, density, 10.0, 1e5) == pytest.approx(exact, rel=2e-3)


def test_band_rms_needs_the_band():
    density = np.full_like(NOISE_FREQ, 50e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        band_rms(NOISE_FREQ[10:], density[10:], 0.1, 10.0)
    with pytest.raises(MeasureError, match="does not cover"):
        band_rms(NOISE_FREQ, density, 10.0, 2e6)
    with pytest.raises(MeasureError, match="does not cover"):
        spot_density(NOISE_FREQ[:30], density[:30], 1e3)
    with pytest.raises(MeasureError, match="ascending"):
        band_rms(NOISE_FREQ, density, 10.0, 1.0)


def test_band_rms_rejects_zero_density():
    density = np.full_like(NOISE_FREQ, 50e-9)
    density[5] = 0.0
    with pytest.raises(MeasureError, match="positive"):
        band_rms(NOISE_FREQ, density, 0.1, 10.0)
