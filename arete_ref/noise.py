import argparse
import math
from typing import NamedTuple

import numpy as np

from .measure import band_rms, thermal_voltage
from .model import PAIR_RATIO, string_units

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_OX = 3.9 * 8.8541878128e-12

# rhigh unit segment (w = 1u, l = 20u) at res_typ, from the kit's R3_CMC card
RHIGH_SHEET = 1360.0
RHIGH_WIDTH = 0.96e-6
RHIGH_LENGTH = 20e-6
RHIGH_WIDTH_OFFSET = -0.04e-6
RHIGH_CONTACT = 80.0
RHIGH_KFN = 5.205e-10
RHIGH_AFN = 1.935
RHIGH_BFN = 0.9086
R_UNIT = RHIGH_SHEET * RHIGH_LENGTH / (RHIGH_WIDTH + RHIGH_WIDTH_OFFSET) + 2 * RHIGH_CONTACT

UNITS = string_units()
R1_UNITS = UNITS["R1_UNITS"]
R2_UNITS = UNITS["R2_UNITS"]
R3_TAP_UNITS = {0: UNITS["R3_TAP_LOW"], 1: UNITS["R3_TAP_HIGH"]}
C_VREF = 1e-12 + 15e-15


class Mos(NamedTuple):
    nfalw: float
    tox: float


# flicker coefficient and oxide of the kit's PSP cards at tt
NMOS = Mos(nfalw=7.616e25, tox=2.2404e-9)
PMOS = Mos(nfalw=2.209e26, tox=1.9704e-9)


class Device(NamedTuple):
    mos: Mos
    width: float
    length: float


PAIR_UNIT = Device(NMOS, 8.5e-6, 5.8e-6)
OTA_INPUT = Device(NMOS, 4e-6, 4e-6)
OTA_LOAD = Device(PMOS, 1e-6, 4e-6)
# two 4u/8u devices in series, taken as one 4u/16u device
MIRROR = Device(PMOS, 4e-6, 16e-6)


class OperatingPoint(NamedTuple):
    temp_c: float = 27.0
    i_ptat: float = 95e-9
    i_ntc: float = 104e-9
    i_tail: float = 6e-9
    slope: float = 1.3


TYPICAL = OperatingPoint()


def rhigh_flicker(current, freq):
    """Body 1/f current density of one rhigh unit, A^2/Hz (R3_CMC, drawn geometry)."""
    width_um = RHIGH_WIDTH * 1e6
    length_um = RHIGH_LENGTH * 1e6
    return (RHIGH_KFN * abs(current / width_um) ** RHIGH_AFN * width_um / length_um
            / freq ** RHIGH_BFN)


def string_noise(units, current, freq, temp_c):
    """Current noise of a string of units in series carrying current, A^2/Hz."""
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    return (kt4 / R_UNIT + rhigh_flicker(current, freq)) / units


def gate_flicker(device, temp_c, area_count=1):
    """Gate-referred 1/f density at 1 Hz, V^2/Hz.

    PSP's number-fluctuation term in weak inversion, where the NFB and NFC terms cancel:
    S_vg = NFA (q / Cox)^2 U_T, with NFA = NFALW (1 um)^2 / (W L).
    """
    area = device.width * device.length * area_count
    q_over_cox = CHARGE * device.mos.tox / EPSILON_OX
    return device.mos.nfalw * 1e-12 / area * q_over_cox ** 2 * thermal_voltage(temp_c)


def gate_noise(device, current, freq, op, area_count=1):
    """Gate-referred noise of a device in weak inversion, V^2/Hz."""
    u_t = thermal_voltage(op.temp_c)
    gm = current / (op.slope * u_t)
    return 2 * CHARGE * current / gm ** 2 + gate_flicker(device, op.temp_c, area_count) / freq


def drain_noise(device, current, freq, op):
    u_t = thermal_voltage(op.temp_c)
    gm = current / (op.slope * u_t)
    return gm ** 2 * gate_noise(device, current, freq, op)


def ptat_noise(freq, op=TYPICAL):
    """Noise of the PTAT copy into R3, A^2/Hz."""
    r1 = R1_UNITS * R_UNIT
    v_r1 = op.i_ptat * r1

    # mirror error e moves V(R1) by n U_T e
    loop = op.slope * thermal_voltage(op.temp_c) / v_r1

    resistor = string_noise(R1_UNITS, op.i_ptat, freq, op.temp_c)
    pair = (gate_noise(PAIR_UNIT, op.i_ptat, freq, op)
            + gate_noise(PAIR_UNIT, op.i_ptat, freq, op, PAIR_RATIO)) / r1 ** 2

    # mp2 through the loop, mp1 through the loop and its own copy, mp5 direct
    mirror = (loop ** 2 + (1 + loop) ** 2 + 1) * drain_noise(MIRROR, op.i_ptat, freq, op)
    return resistor + pair + mirror


def ntc_noise(freq, op=TYPICAL):
    """Noise of the NTC copy into R3, A^2/Hz."""
    r2 = R2_UNITS * R_UNIT
    half = op.i_tail / 2

    # input pair and mirror load, equal gm in weak inversion
    ota = 2 * (gate_noise(OTA_INPUT, half, freq, op) + gate_noise(OTA_LOAD, half, freq, op))

    resistor = string_noise(R2_UNITS, op.i_ntc, freq, op.temp_c)
    mirror = 2 * drain_noise(MIRROR, op.i_ntc, freq, op)
    return resistor + ota / r2 ** 2 + mirror


# VREF = R_tap (I_PTAT + I_NTC), so both noise currents add in power on the tap resistance,
# with R3's own noise, under the pole of the tap resistance and the load on vref.
# neglected: cascodes, ota tail, the v_be branch, loop bandwidths, moderate inversion
def vref_density(freq, sel, op=TYPICAL):
    """Output noise density of VREF, V/sqrt(Hz)."""
    freq = np.asarray(freq, dtype=float)
    units = R3_TAP_UNITS[sel]
    r_tap = units * R_UNIT
    i_sum = op.i_ptat + op.i_ntc

    currents = r_tap ** 2 * (ptat_noise(freq, op) + ntc_noise(freq, op))
    r3 = r_tap ** 2 * string_noise(units, i_sum, freq, op.temp_c)
    pole = 1 / (2 * math.pi * r_tap * C_VREF)
    return np.sqrt((currents + r3) / (1 + (freq / pole) ** 2))


def estimate(sel, op=TYPICAL):
    freq = np.logspace(-1.0, 6.0, 701)
    density = vref_density(freq, sel, op)
    return [
        ("spot_1khz_nv", float(vref_density(1e3, sel, op)) * 1e9),
        ("int_01_10_uv", band_rms(freq, density, 0.1, 10.0) * 1e6),
        ("int_10_100k_uv", band_rms(freq, density, 10.0, 100e3) * 1e6),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m arete_ref.noise",
        description="Print the hand estimate of VREF's output noise at typical.")
    parser.add_argument("--sel", type=int, choices=sorted(R3_TAP_UNITS), default=0)
    args = parser.parse_args(argv)
    for name, value in estimate(args.sel):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
