import math
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    pass


BOLTZMANN_OVER_Q = 8.617333262e-5
TAPS = {0: 0.6, 1: 0.7}

LIVE_TAP_FRACTION = 0.20
SETTLED_TAP_FRACTION = 0.05
SETTLE_BAND = 0.01
END_MATCH = 1e-3
QUIET_FRACTION = 1e-3
QUIET_WINDOW = 50e-6
MIN_RECORD = 400e-6
TIME_SLACK = 1e-9

BOX_TEMPS = (0.0, 70.0)
BOX_TEMP_TOLERANCE = 0.01
LINE_SUPPLIES = (1.08, 1.32)
LINE_SUPPLY_TOLERANCE = 1e-3

LOOP_SIGN_LIMIT = 45.0

BAND_EDGE_SLACK = 1e-6


class LoopResult(NamedTuple):
    pm_deg: float
    ugf_hz: float
    loop_gain_db: float


def _arrays(*arrays):
    result = [np.asarray(array, dtype=float) for array in arrays]
    length = len(result[0])
    for array in result:
        if array.ndim != 1 or len(array) != length:
            raise MeasureError("arrays must be one-dimensional and of equal length")
        if not np.all(np.isfinite(array)):
            raise MeasureError("non-finite sample")
    if length < 2:
        raise MeasureError("fewer than 2 samples")
    return result


def tap_voltage(sel):
    try:
        return TAPS[int(sel)]
    except (KeyError, ValueError, TypeError):
        raise MeasureError(f"tap select must be 0 or 1, got {sel!r}") from None


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def vr1_floor(temp_c):
    return 0.5 * thermal_voltage(temp_c) * math.log(8.0)


def check_live(vref_dc, vr1_dc, tap, temp_c):
    if not abs(vref_dc - tap) <= LIVE_TAP_FRACTION * tap:
        raise MeasureError(
            f"dead reference: vref_dc {vref_dc:.6g} V is not within 20 % of the {tap} V tap")
    floor = vr1_floor(temp_c)
    if not vr1_dc > floor:
        raise MeasureError(
            f"dead reference: vr1_dc {vr1_dc:.6g} V is not above {floor:.6g} V")


def check_live_sweep(vr1, temp_c):
    vr1, temp_c = np.broadcast_arrays(np.asarray(vr1, dtype=float),
                                      np.asarray(temp_c, dtype=float))
    floor = vr1_floor(temp_c)
    dead = ~(vr1 > floor)
    if np.any(dead):
        index = int(np.argmax(dead))
        raise MeasureError(
            f"dead reference at point {index}: vr1 {vr1[index]:.6g} V is not above "
            f"{floor[index]:.6g} V")


def rising_crossing(x, y, level, last=False):
    """First (or last) upward crossing of level by y, linearly interpolated in x."""
    x, y = _arrays(x, y)
    below = y < level
    hits = np.nonzero(below[:-1] & ~below[1:])[0]
    if len(hits) == 0:
        raise MeasureError(f"no upward crossing of {level:.6g}")
    index = hits[-1] if last else hits[0]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return x[index] + fraction * (x[index + 1] - x[index])


def settling_time(time, vref, t_event, vref_dc, tap):
    """Time from the event until vref stays within 1 % of the DC operating point."""
    time, vref = _arrays(time, vref)

    # guards, with slack for the rounding of the written time scale
    if time[-1] - t_event < MIN_RECORD - TIME_SLACK:
        raise MeasureError(
            f"record ends {(time[-1] - t_event) * 1e6:.6g} us after the event, "
            f"need {MIN_RECORD * 1e6:.0f} us")
    if not near_tap(vref_dc, tap):
        raise MeasureError(f"vref_dc {vref_dc:.6g} V is not within 5 % of the {tap} V tap")
    settled_end(time, vref, vref_dc)

    band = SETTLE_BAND * vref_dc
    outside = np.abs(vref - vref_dc) > band
    if not np.any(outside):
        raise MeasureError("vref never leaves the 1 % band, no wake-up in the record")

    # last exit from the band
    index = int(np.nonzero(outside)[0][-1])
    edge = vref_dc + math.copysign(band, vref[index] - vref_dc)
    fraction = (edge - vref[index]) / (vref[index + 1] - vref[index])
    t_settled = time[index] + fraction * (time[index + 1] - time[index])
    return max(t_settled - t_event, 0.0)


def settled_end(time, vref, vref_dc):
    """The end of the record, once it matches the DC point and no longer moves."""
    time, vref = _arrays(time, vref)
    if not abs(vref[-1] - vref_dc) <= END_MATCH * vref_dc:
        raise MeasureError(
            f"final vref {vref[-1]:.6g} V is not within 0.1 % of vref_dc {vref_dc:.6g} V")
    window_start = time[-1] - QUIET_WINDOW
    tail = np.concatenate(([np.interp(window_start, time, vref)],
                           vref[time > window_start]))
    movement = tail.max() - tail.min()
    if not movement < QUIET_FRACTION * vref_dc:
        raise MeasureError(
            f"vref still moves {movement * 1e3:.4g} mV over the last 50 us")
    return float(vref[-1])


def step_settling_time(time, value, t_event, band):
    """Time from the event until value stays within band (a fraction) of its settled end."""
    time, value = _arrays(time, value)
    if not time[0] < t_event < time[-1]:
        raise MeasureError(f"event at {t_event:.6g} s lies outside the record")
    final = value[-1]
    window_start = time[-1] - QUIET_WINDOW
    if window_start <= t_event:
        raise MeasureError("record too short to judge its settled end")
    tail = value[time > window_start]
    if not tail.max() - tail.min() < 0.2 * band * abs(final):
        raise MeasureError(f"value still moves {(tail.max() - tail.min()):.4g} over the last 50 us")
    after = time > t_event
    outside = after & (np.abs(value - final) > band * abs(final))
    if not np.any(outside):
        raise MeasureError("value never leaves the band after the event, no step in the record")

    # last exit from the band
    index = int(np.nonzero(outside)[0][-1])
    edge = final + math.copysign(band * abs(final), value[index] - final)
    fraction = (edge - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index]) - t_event


def trim_steps_pct(vref, reset):
    """Each step of a VREF-per-code table, in percent of VREF at the reset code."""
    vref = np.asarray(vref, dtype=float)
    if vref.ndim != 1 or vref.size < 2 or not np.all(np.isfinite(vref)):
        raise MeasureError("a trim table needs two or more finite values")
    if not 0 <= reset < vref.size or not vref[reset] > 0:
        raise MeasureError(f"reset code {reset} has no positive VREF")
    return np.diff(vref) / vref[reset] * 100.0


def near_tap(vref_dc, tap):
    return abs(vref_dc - tap) <= SETTLED_TAP_FRACTION * tap


def vref_error_pct(vref_end, tap):
    return (vref_end - tap) / tap * 100.0


def vref_range(*sweeps):
    values = [np.asarray(sweep, dtype=float) for sweep in sweeps]
    if not values or any(len(value) == 0 for value in values):
        raise MeasureError("no vref samples")
    joined = np.concatenate(values)
    if not np.all(np.isfinite(joined)):
        raise MeasureError("non-finite vref sample")
    return float(joined.min()), float(joined.max())


def _check_span(scale, low, high, tolerance, label):
    if abs(scale[0] - low) > tolerance or abs(scale[-1] - high) > tolerance:
        raise MeasureError(
            f"{label} sweep runs {scale[0]:.6g} to {scale[-1]:.6g}, "
            f"must run {low:g} to {high:g}")


def box_drift_ppm(temp, vref):
    temp, vref = _arrays(temp, vref)
    if np.any(np.diff(temp) <= 0):
        raise MeasureError("temperature sweep is not ascending")
    _check_span(temp, *BOX_TEMPS, BOX_TEMP_TOLERANCE, "temperature")
    mean = vref.mean()
    if not mean > 0:
        raise MeasureError(f"mean vref {mean:.6g} V is not positive")
    return (vref.max() - vref.min()) / (mean * (temp[-1] - temp[0])) * 1e6


def line_regulation_pct(vdd, vref):
    vdd, vref = _arrays(vdd, vref)
    if np.any(np.diff(vdd) <= 0):
        raise MeasureError("supply sweep is not ascending")
    _check_span(vdd, *LINE_SUPPLIES, LINE_SUPPLY_TOLERANCE, "supply")
    mean = vref.mean()
    if not mean > 0:
        raise MeasureError(f"mean vref {mean:.6g} V is not positive")
    return (vref.max() - vref.min()) / mean * 100.0


def phase_margin(freq, t_re, t_im):
    """Worst phase margin over every unity crossing of the loop gain T."""
    freq, t_re, t_im = _arrays(freq, t_re, t_im)
    if not np.all(freq > 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")

    gain = t_re + 1j * t_im
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise MeasureError(f"|T| = {magnitude[0]:.6g} at the lowest frequency, not above 1")
    if np.any(magnitude == 0):
        raise MeasureError("|T| is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > LOOP_SIGN_LIMIT:
        raise MeasureError(
            f"phase of T is {phase[0]:.4g} deg at the lowest frequency, loop sign is wrong")

    # unity crossings, log|T| against log f
    log_freq = np.log10(freq)
    log_gain = np.log10(magnitude)
    above = log_gain > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise MeasureError("|T| does not cross 1 in the record")

    worst = None
    for index in crossings:
        fraction = -log_gain[index] / (log_gain[index + 1] - log_gain[index])
        ugf = 10 ** (log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))
        margin = 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[0]:
            worst = (margin, ugf)

    return LoopResult(float(worst[0]), float(worst[1]), float(20 * log_gain[0]))


def psrr_db(gain):
    """Supply rejection from the magnitude of vref over vdd."""
    if not (math.isfinite(gain) and gain > 0):
        raise MeasureError(f"supply gain {gain!r} is not a positive number")
    return -20.0 * math.log10(gain)


def supply_current(ammeter_a, allow_zero=False):
    """Current drawn from a supply, from an ammeter that reads negative while it delivers."""
    if not math.isfinite(ammeter_a):
        raise MeasureError(f"supply current {ammeter_a!r} is not finite")
    drawn = -ammeter_a
    if drawn < 0 or (drawn == 0 and not allow_zero):
        raise MeasureError(f"supply reads {ammeter_a:.6g} A, it must deliver current")
    return drawn


def _noise_arrays(freq, density):
    freq, density = _arrays(freq, density)
    if not np.all(freq > 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")
    if not np.all(density > 0):
        raise MeasureError("noise density must be positive")
    return freq, density


def _check_cover(freq, low, high):
    # slack for the rounding of the written frequency scale
    if freq[0] > low * (1 + BAND_EDGE_SLACK) or freq[-1] < high * (1 - BAND_EDGE_SLACK):
        raise MeasureError(
            f"noise sweep runs {freq[0]:.6g} to {freq[-1]:.6g} Hz, "
            f"does not cover {low:g} to {high:g} Hz")
    return max(low, freq[0]), min(high, freq[-1])


def _log_interp(at, freq, density):
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(density)))


def spot_density(freq, density, at):
    """Noise density at one frequency, interpolated in log-log."""
    freq, density = _noise_arrays(freq, density)
    at, _ = _check_cover(freq, at, at)
    return float(_log_interp(at, freq, density))


def band_rms(freq, density, low, high):
    """rms over exactly low to high of a density in V/sqrt(Hz).

    The squared density is taken as a power law between points, which integrates a flat
    or 1/f density exactly, and is interpolated in log-log at the band edges.
    """
    if not 0 < low < high:
        raise MeasureError(f"band {low!r} to {high!r} Hz is not ascending and positive")
    freq, density = _noise_arrays(freq, density)
    low, high = _check_cover(freq, low, high)

    inside = (freq > low) & (freq < high)
    edges = np.concatenate(([low], freq[inside], [high]))
    power = _log_interp(edges, freq, density) ** 2

    # segment integral of s1 (f / f1)^slope, a logarithm where slope = -1
    span = np.log(edges[1:] / edges[:-1])
    exponent = np.log(power[1:] / power[:-1]) / span + 1.0
    flat = exponent == 0.0
    growth = np.where(flat, span, np.expm1(exponent * span) / np.where(flat, 1.0, exponent))
    area = power[:-1] * edges[:-1] * growth
    return float(math.sqrt(area.sum()))
