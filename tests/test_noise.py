import math

import pytest

from arete_ref import noise
from arete_ref.noise import Device, Mos, OperatingPoint

KT4_27C = 4 * 1.380649e-23 * 300.15
SILENT_NMOS = Device(Mos(nfalw=0.0, tox=2e-9), 10e-6, 10e-6)


def test_unit_resistance():
    assert noise.R_UNIT == pytest.approx(1360 * 20 / 0.92 + 160)


def test_single_resistor_is_4kt_over_r():
    # no current, no 1/f term
    assert noise.string_noise(1, 0.0, 1e3, 27.0) == pytest.approx(KT4_27C / noise.R_UNIT)
    assert noise.string_noise(10, 0.0, 1.0, 27.0) == pytest.approx(
        KT4_27C / (10 * noise.R_UNIT))


def test_resistor_flicker():
    # 1 uA in a 0.96 um wide, 20 um long unit
    at_1hz = 5.205e-10 * (1e-6 / 0.96) ** 1.935 * 0.96 / 20
    assert noise.rhigh_flicker(1e-6, 1.0) == pytest.approx(at_1hz)
    assert noise.rhigh_flicker(-1e-6, 10.0) == pytest.approx(at_1hz / 10 ** 0.9086)


def test_single_current_source_is_2qi():
    op = OperatingPoint()
    for current in (1e-9, 100e-9):
        assert noise.drain_noise(SILENT_NMOS, current, 1.0, op) == pytest.approx(
            2 * 1.602176634e-19 * current)


def test_gate_flicker():
    device = Device(Mos(nfalw=1e25, tox=2e-9), 2e-6, 5e-6)
    q_over_cox = 1.602176634e-19 * 2e-9 / (3.9 * 8.8541878128e-12)
    u_t = 8.617333262e-5 * 300.15
    expected = 1e25 / 10 * q_over_cox ** 2 * u_t
    assert noise.gate_flicker(device, 27.0) == pytest.approx(expected)
    assert noise.gate_flicker(device, 27.0, 8) == pytest.approx(expected / 8)


def test_output_pole(monkeypatch):
    r_tap = noise.R3_TAP_UNITS[0] * noise.R_UNIT
    pole = 1 / (2 * math.pi * r_tap * noise.C_VREF)
    loaded = noise.vref_density(pole, 0)
    monkeypatch.setattr(noise, "C_VREF", 1e-30)
    assert loaded / noise.vref_density(pole, 0) == pytest.approx(1 / math.sqrt(2))


def test_estimate_figures():
    names = [name for name, _ in noise.estimate(0)]
    assert names == ["spot_1khz_nv", "int_01_10_uv", "int_10_100k_uv"]
    low, high = (dict(noise.estimate(sel))["spot_1khz_nv"] for sel in (0, 1))
    assert high > low > 0
