import math

import numpy as np
import pytest

from arete_ref import model, model_bench
from arete_ref.waveform import DataError

TEMPS = np.arange(0.0, 75.0, 5.0)
R_UNIT = 27e3
R3_TOP = 121.75


def params(**changes):
    values = dict(
        temps=TEMPS,
        v_r1=model.thermal_voltage(TEMPS) * math.log(8),
        r1=np.full(TEMPS.shape, 21 * R_UNIT),
        r2=np.full(TEMPS.shape, 182 * R_UNIT),
        r3=np.full(TEMPS.shape, R3_TOP * R_UNIT),
        v_be_ref=np.full(TEMPS.shape, 0.6),
        i_ref=100e-9,
        v_be_slope=np.zeros(TEMPS.shape) + 1e-12,
        v_os=np.zeros(TEMPS.shape),
        k4=np.ones(TEMPS.shape),
        k_ptat=np.ones(TEMPS.shape),
        k_ntc=np.ones(TEMPS.shape),
        tap_share=np.array([[101 / R3_TOP], [118 / R3_TOP]]),
    )
    values.update(changes)
    return model.Parameters(**values).check()


# known answers
def test_pure_ptat_term():
    p = params(k_ntc=np.full(TEMPS.shape, 1e-12))
    expected = (101 / 118) * 118 / 21 * model.thermal_voltage(TEMPS) * math.log(8)
    assert np.allclose(model.vref(p, 0), expected, rtol=1e-9)


def test_pure_v_be_term():
    p = params(k_ptat=np.full(TEMPS.shape, 1e-12))
    expected = 118 / 182 * 0.6
    assert np.allclose(model.vref(p, 1), expected, rtol=1e-9)


def test_ota_offset_adds_to_v_be():
    p = params(k_ptat=np.full(TEMPS.shape, 1e-12), v_os=np.full(TEMPS.shape, 6e-3))
    assert np.allclose(model.vref(p, 1), 118 / 182 * 0.606, rtol=1e-9)


def test_mirror_ratio_error_of_known_size():
    base = params()
    shifted = params(k_ptat=np.full(TEMPS.shape, 1.01))
    share = model.i_ptat(base) / (model.i_ptat(base) + model.i_ntc(base))
    assert np.allclose(model.vref(shifted, 0) / model.vref(base, 0) - 1, 0.01 * share, rtol=1e-6)
    assert np.allclose(model.error_terms(shifted)["mirror_ptat"],
                       100 * 0.01 * model.i_ptat(shifted) / (
                           1.01 * model.i_ptat(shifted) + model.i_ntc(shifted)), rtol=1e-9)


def test_clamp_leak_shifts_v_r1_and_the_offset():
    leak = -0.5e-3 * TEMPS / 70
    base = params()
    p = params(v_r1_leak=leak, v_os_leak=np.full(TEMPS.shape, -1e-3))
    assert np.allclose(model.i_ptat(p) / model.i_ptat(base), 1 + leak / base.v_r1, rtol=1e-9)
    assert np.allclose(model.i_ntc(p) * 182 * R_UNIT, 0.6 - 1e-3, rtol=1e-9)
    terms = model.error_terms(p)
    share_ptat = model.i_ptat(p) / (model.i_ptat(p) + model.i_ntc(p))
    assert np.allclose(terms["clamp_ptat"], share_ptat * leak / model.v_r1(p) * 100, rtol=1e-9)
    assert np.allclose(terms["clamp_ntc"], (1 - share_ptat) * -1e-3 / 0.599 * 100, rtol=1e-9)
    assert np.allclose(terms["pair_excess"] + terms["clamp_ptat"],
                       share_ptat * (model.v_r1(p) - base.v_r1) / model.v_r1(p) * 100, atol=1e-12)


def test_v_be_follows_its_own_current():
    slope = np.full(TEMPS.shape, 0.026)
    p = params(k_ptat=np.full(TEMPS.shape, 1e-12), v_be_slope=slope,
               k4=np.full(TEMPS.shape, 2.0))
    current = model.i_ntc(p)
    v_be = 0.6 + 0.026 * np.log(2 * current / 100e-9)
    assert np.allclose(current * 182 * R_UNIT, v_be, rtol=1e-9)


def test_taps_share_one_current():
    p = params()
    assert np.allclose(model.vref(p, 0) / model.vref(p, 1), 101 / 118)


# worst picks, both orders
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_error_either_side(sign):
    transistors = np.full(TEMPS.shape, 0.6)
    predicted = transistors * (1 + sign * 0.002 * TEMPS / 70)
    assert model.worst_error_pct(predicted, transistors) == pytest.approx(0.2, rel=1e-9)


def test_worst_error_needs_matching_sweeps():
    with pytest.raises(model.ModelError):
        model.worst_error_pct(np.full(3, 0.6), np.full(4, 0.6))


@pytest.mark.parametrize("slope_ptat, slope_ntc", [(0.18e-3, -1.6e-3), (0.25e-3, -1.2e-3)])
def test_optimum_r2_r1_of_linear_terms(slope_ptat, slope_ntc):
    p = params(v_r1=0.05 + slope_ptat * TEMPS, v_be_ref=0.65 + slope_ntc * TEMPS,
               v_be_slope=np.full(TEMPS.shape, 1e-12))
    ratio, drift = model.optimum_r2_r1(p, 0)
    assert ratio == pytest.approx(-slope_ntc / slope_ptat, rel=2e-3)
    assert drift < 0.5


def test_optimum_at_the_bound_fails():
    p = params(v_r1=0.05 + 1e-3 * TEMPS, v_be_ref=0.65 - 0.1e-3 * TEMPS)
    with pytest.raises(model.ModelError):
        model.optimum_r2_r1(p, 0)


# resistor budget
def test_unit_sigma_of_sheet_term_alone():
    assert model.unit_sigma_pct(1.0, 20.0, 5.0, 0.0, 0.0) == pytest.approx(5 / math.sqrt(20))


def test_unit_sigma_of_width_term_alone():
    assert model.unit_sigma_pct(1.0, 20.0, 0.0, 0.01, 0.0) == pytest.approx(
        0.01 / math.sqrt(20) * 100)


def test_resistor_sigma_of_ntc_only():
    assert model.resistor_sigma_pct(1.0, 0.0, 101, 21, 182) == pytest.approx(
        math.sqrt(1 / 101 + 1 / 182))


# missing or garbled inputs
@pytest.mark.parametrize("changes", [
    {"v_r1": np.full(TEMPS.shape, np.nan)},
    {"r2": np.full(TEMPS.shape, -1.0)},
    {"temps": TEMPS[::-1]},
    {"temps": TEMPS[:1], "v_r1": [0.05]},
    {"tap_share": np.full(TEMPS.shape, 1.2)},
    {"tap_share": np.full((3, TEMPS.size), 0.8)},
    {"i_ref": 0.0},
])
def test_bad_parameters_fail(changes):
    with pytest.raises(model.ModelError):
        params(**changes)


def test_tap_share_follows_the_code():
    low = params(tap_share=np.array([[97 / R3_TOP], [114 / R3_TOP]]))
    assert np.allclose(model.vref(low, 0) / model.vref(params(), 0), 97 / 101)
    assert np.allclose(model.vref(low, 1) / model.vref(params(), 1), 114 / 118)


# independent units under a trim point: whole units count one, a quarter of four
# parallel units 1 / 64
def test_tap_units_at_the_reset_code():
    units = model.string_units()
    assert model.tap_units(units, 0, 16) == pytest.approx(102.25 ** 2 / (98 + 17 / 64))
    assert model.tap_units(units, 1, 16) == pytest.approx(120 ** 2 / (98 + 10 + 48 / 64))


def test_tap_units_at_the_end_codes():
    units = model.string_units()
    assert model.tap_units(units, 0, 0) == pytest.approx(98.25 ** 2 / (98 + 1 / 64))
    assert model.tap_units(units, 1, 31) == pytest.approx(123.75 ** 2 / (108 + 63 / 64))


def test_wrong_tap_fails():
    with pytest.raises(model.ModelError):
        model.vref(params(), 2)


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(DataError):
        model_bench.parameters(tmp_path)


def test_garbled_block_file_fails(tmp_path):
    (tmp_path / "core.dat").write_text(" temp-sweep vr1 ipt\n 0 0.05 abc\n")
    with pytest.raises(DataError):
        model_bench.parameters(tmp_path)


def test_kit_without_rhigh_mismatch_fails(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    (folder / "resistors_mod_mismatch.lib").write_text(".subckt rhigh 1 2 bn\n+smm_w=0.01\n.ends rhigh\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.kit_mismatch(tmp_path)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.kit_mismatch(tmp_path / "nokit")
