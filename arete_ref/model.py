import math
import runpy
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from .measure import box_drift_ppm, thermal_voltage

PAIR_RATIO = 8
STRINGS = Path(__file__).resolve().parents[1] / "cells" / "rhigh_strings.py"


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """Block figures at one corner, each an array over temps (C) unless scalar."""

    temps: np.ndarray
    v_r1: np.ndarray          # V(R1) of the core alone
    r1: np.ndarray            # V(R1) / I_PTAT of the core alone
    r2: np.ndarray
    r3: np.ndarray            # top to vss
    v_be_ref: np.ndarray      # V_BE of Q1 at i_ref
    i_ref: float
    v_be_slope: np.ndarray    # dV_BE / d ln(I), n U_T
    v_os: np.ndarray          # OTA offset, V(R2) - V_BE
    k4: np.ndarray            # I(Q1) / I(R2), MP4 against MP3
    k_ptat: np.ndarray        # I_PTAT copy into R3, MP5 against MN2's branch
    k_ntc: np.ndarray         # I_NTC copy into R3, MP6 against MP3
    tap_share: np.ndarray     # V(tap) / V(top) of R3 at the code in force, one row a tap
    v_r1_leak: np.ndarray = 0.0   # V(R1) with the enabled pwrdn and startup, less the core's
    v_os_leak: np.ndarray = 0.0   # V(R2) - V_BE with the enabled pwrdn and startup, less v_os

    def check(self):
        temps = np.asarray(self.temps, dtype=float)
        if temps.ndim != 1 or temps.size < 2 or np.any(np.diff(temps) <= 0):
            raise ModelError("temps must rise and hold at least two points")
        for name in ("v_r1", "r1", "r2", "r3", "v_be_ref", "v_be_slope", "v_os", "k4",
                     "k_ptat", "k_ntc", "tap_share", "v_r1_leak", "v_os_leak"):
            shape = (2,) + temps.shape if name == "tap_share" else temps.shape
            try:
                value = np.broadcast_to(np.asarray(getattr(self, name), dtype=float), shape)
            except ValueError:
                raise ModelError(f"{name} does not fit {shape}") from None
            if not np.all(np.isfinite(value)):
                raise ModelError(f"{name} is not finite")
            setattr(self, name, value)
        self.temps = temps
        for name in ("v_r1", "r1", "r2", "r3", "v_be_ref", "v_be_slope", "k4", "k_ptat",
                     "k_ntc", "tap_share"):
            if np.any(getattr(self, name) <= 0):
                raise ModelError(f"{name} must be positive")
        if not self.i_ref > 0:
            raise ModelError("i_ref must be positive")
        if np.any(self.tap_share > 1):
            raise ModelError("tap_share above one")
        return self


def string_units():
    """Unit counts of R1 and R2, R3's taps at the reset code and the trim windows, from the
    script that types out the strings."""
    names = runpy.run_path(str(STRINGS))
    units = {key: names[key] for key in ("R1_UNITS", "R2_UNITS", "R3_TAP_LOW", "R3_TAP_HIGH",
                                         "TRIM_POINTS", "TRIM_RESET", "QUARTER")}
    units["positions"] = names["trim_positions"]()
    return units


def tap_units(units, tap, code):
    """Independent units that give the trim point's height its variance. As the ladder is
    built, each section between points is whole units, each counting one, then quarters of
    parallel units, each counting 1 / QUARTER ** 3."""
    quarter = units["QUARTER"]
    points = sorted(units["positions"][0] + units["positions"][1])
    target = units["positions"][tap][code]
    variance, height = 0.0, 0
    for position in points:
        if position > target:
            break
        steps = position - height
        variance += steps // quarter + (steps % quarter) / quarter ** 3
        height = position
    return (target / quarter) ** 2 / variance


# currents
def v_r1(p):
    """V(R1) in the whole: the core's, shifted by the current that the off clamps draw
    from MN1's branch."""
    return p.v_r1 + p.v_r1_leak


def i_ptat(p):
    return v_r1(p) / p.r1


def v_be(p, current, index):
    return p.v_be_ref[index] + p.v_be_slope[index] * math.log(current / p.i_ref)


def i_ntc(p):
    """I(R2) = (V_BE at k4 I(R2) + offset + clamp offset) / R2, solved at each
    temperature."""
    r2 = p.r2
    currents = np.empty_like(p.temps)
    for index in range(p.temps.size):
        def balance(current):
            return (current * r2[index] - v_be(p, p.k4[index] * current, index)
                    - p.v_os[index] - p.v_os_leak[index])
        low, high = p.i_ref * 1e-3, p.i_ref * 1e3
        if balance(low) * balance(high) > 0:
            raise ModelError(f"no NTC current between {low:g} and {high:g} A at {p.temps[index]:g} C")
        currents[index] = brentq(balance, low, high, xtol=1e-18, rtol=1e-12)
    return currents


# output
def vref(p, tap):
    """VREF at the 0.6 V tap (0) or the 0.7 V tap (1)."""
    if tap not in (0, 1):
        raise ModelError(f"tap must be 0 or 1, not {tap}")
    return p.tap_share[tap] * p.r3 * (p.k_ptat * i_ptat(p) + p.k_ntc * i_ntc(p))


def worst_error_pct(predicted, transistors):
    """The model's largest deviation from the transistors, in percent of the latter."""
    predicted = np.asarray(predicted, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if predicted.shape != transistors.shape or not np.all(transistors > 0):
        raise ModelError("the model and the transistors need one positive value a temperature")
    return float(np.max(np.abs(predicted / transistors - 1)) * 100)


# error terms, each as VREF's share in percent at every temperature
def error_terms(p):
    u_t = thermal_voltage(p.temps)
    current_ptat = i_ptat(p)
    current_ntc = i_ntc(p)
    total = p.k_ptat * current_ptat + p.k_ntc * current_ntc
    share_ptat = p.k_ptat * current_ptat / total
    share_ntc = 1 - share_ptat
    r2 = p.r2
    v_r1_whole = v_r1(p)
    return {
        "pair_excess": share_ptat * (p.v_r1 - u_t * math.log(PAIR_RATIO)) / v_r1_whole * 100,
        "clamp_ptat": share_ptat * p.v_r1_leak / v_r1_whole * 100,
        "mirror_ptat": (p.k_ptat - 1) * current_ptat / total * 100,
        "mirror_ntc": (p.k_ntc - 1) * current_ntc / total * 100,
        "ota_offset": share_ntc * p.v_os / (current_ntc * r2) * 100,
        "clamp_ntc": share_ntc * p.v_os_leak / (current_ntc * r2) * 100,
        "v_be_mirror": share_ntc * p.v_be_slope * np.log(p.k4) / (current_ntc * r2) * 100,
    }


# resistor-ratio budget
def unit_sigma_pct(width_um, length_um, sigma_rsh, sigma_w, sigma_l):
    """rhigh unit mismatch, as the kit's resistor model scales its three local terms."""
    rsh = sigma_rsh / math.sqrt(width_um * length_um)
    width = sigma_w / math.sqrt(length_um) / width_um * 100
    length = sigma_l / math.sqrt(width_um) / length_um * 100
    return math.sqrt(rsh ** 2 + width ** 2 + length ** 2)


def resistor_sigma_pct(unit_pct, share_ptat, tap_units, r1_units, r2_units):
    """VREF's sigma from independent units: R3's part at the tap over R1 and over R2."""
    if not 0 <= share_ptat <= 1:
        raise ModelError("share_ptat must lie between 0 and 1")
    share_ntc = 1 - share_ptat
    return unit_pct * math.sqrt(1 / tap_units + share_ptat ** 2 / r1_units
                                + share_ntc ** 2 / r2_units)


# optimum r2/r1
def optimum_r2_r1(p, tap=0, low=4.0, high=16.0):
    """R2/R1 of least box drift, R1 and R3 kept and R2 scaled."""
    def drift(ratio):
        scaled = Parameters(**{**p.__dict__, "r2": ratio * p.r1})
        return box_drift_ppm(p.temps, vref(scaled, tap))
    result = minimize_scalar(drift, bounds=(low, high), method="bounded",
                             options={"xatol": 1e-3})
    if not result.success:
        raise ModelError("no optimum R2/R1 found")
    if min(result.x - low, high - result.x) < 1e-2:
        raise ModelError(f"optimum R2/R1 at the search bound ({result.x:.2f})")
    return result.x, result.fun
