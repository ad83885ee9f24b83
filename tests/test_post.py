import math

import pytest

SETTLE_US = 20.0 * math.log(100)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, sign, text = line.partition("=")
        assert sign, line
        assert name.strip() not in values
        values[name.strip()] = float(text)
    return values


def assert_no_value(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# vref bench
@pytest.mark.parametrize("case, low, high", [
    ("vref_a", 0.59779, 0.60121),
    ("vref_b", 0.59679, 0.60221),
])
def test_vref(run_post, case, low, high):
    values = figures(run_post("vref", case))
    assert list(values) == ["vref_min_v", "vref_max_v", "drift_ppm_c", "line_pct"]
    assert values["vref_min_v"] == pytest.approx(low, abs=1e-7)
    assert values["vref_max_v"] == pytest.approx(high, abs=1e-7)
    assert values["drift_ppm_c"] == pytest.approx(10.0, rel=1e-4)
    assert values["line_pct"] == pytest.approx(0.1, rel=1e-4)


def test_vref_dead(run_post):
    assert_no_value(run_post("vref", "vref_dead"), "dead reference")


def test_vref_short_sweep(run_post):
    assert_no_value(run_post("vref", "vref_short_sweep"), "must run 0 to 70")


def test_vref_missing_file(run_post):
    assert_no_value(run_post("vref", "vref_a", remove=["supply.dat"]), "not found")


def test_vref_needs_temperature(run_post):
    assert_no_value(run_post("vref", "vref_a", SIGNOFF_TEMP=None), "SIGNOFF_TEMP")


# wake and ramp benches
def test_wake(run_post):
    values = figures(run_post("wake", "wake_first_order"))
    assert list(values) == ["t_settle_us", "vref_error_pct"]
    assert values["t_settle_us"] == pytest.approx(SETTLE_US, abs=0.3)
    assert values["vref_error_pct"] == pytest.approx(0.2, abs=1e-4)


def test_wake_upper_tap(run_post):
    values = figures(run_post("wake", "wake_sel1", SIGNOFF_SEL="1"))
    assert values["t_settle_us"] == pytest.approx(SETTLE_US, abs=0.3)
    assert values["vref_error_pct"] == pytest.approx(-0.5 / 7, abs=1e-4)


def test_wake_upper_tap_as_float(run_post):
    values = figures(run_post("wake", "wake_sel1", SIGNOFF_SEL="1.0"))
    assert values["vref_error_pct"] == pytest.approx(-0.5 / 7, abs=1e-4)


def test_wake_tap_defaults_to_lower(run_post):
    # read against the 0.6 V tap, the 0.7 V record is 16.6 % high and has no settling time
    result = run_post("wake", "wake_sel1", SIGNOFF_SEL=None)
    values = figures(result)
    assert "t_settle_us" not in values
    assert values["vref_error_pct"] == pytest.approx((0.6995 / 0.6 - 1) * 100, abs=1e-3)
    assert "5 %" in result.stderr


@pytest.mark.parametrize("setting", ["2", "", "one", "0.5", "nan"])
def test_wake_bad_select(run_post, setting):
    assert_no_value(run_post("wake", "wake_first_order", SIGNOFF_SEL=setting), "SIGNOFF_SEL")


@pytest.mark.parametrize("case, message", [
    ("wake_stuck_low", "final vref"),
    ("wake_moving", "still moves"),
    ("wake_slow_tail", "final vref"),
    ("wake_short", "after the event"),
    ("wake_dead_vr1", "vr1_dc"),
    ("wake_no_wake", "never leaves"),
    ("wake_garbled", "fields"),
])
def test_wake_guards(run_post, case, message):
    assert_no_value(run_post("wake", case), message)


@pytest.mark.parametrize("missing", ["wake.dat", "wake_op.txt"])
def test_wake_missing_file(run_post, missing):
    assert_no_value(run_post("wake", "wake_first_order", remove=[missing]), "not found")


@pytest.mark.parametrize("case", ["ramp_first_order", "ramp_low_corner"])
def test_ramp(run_post, case):
    values = figures(run_post("ramp", case))
    assert list(values) == ["t_settle_us", "vref_error_pct"]
    assert values["t_settle_us"] == pytest.approx(SETTLE_US, abs=0.3)
    assert values["vref_error_pct"] == pytest.approx(0.2, abs=1e-4)


def test_ramp_reads_its_own_files(run_post):
    assert_no_value(run_post("ramp", "wake_first_order"), "ramp.dat")


# restart bench, timed from the second crossing
def test_restart(run_post):
    values = figures(run_post("restart", "restart_first_order"))
    assert list(values) == ["t_settle_us", "vref_error_pct"]
    assert values["t_settle_us"] == pytest.approx(SETTLE_US, abs=0.3)


def test_restart_needs_a_drop(run_post):
    assert_no_value(run_post("restart", "restart_no_drop"), "only once")


# loop bench
@pytest.mark.parametrize("case, margin, ugf, gain_db", [
    ("loop_two_pole", 65.58, 90996.0, 60.0),
    ("loop_three_pole", -72.78, 99499.0, 60.0),
    ("loop_crossings_a", 30.0, 1e4, 40.0),
    ("loop_crossings_b", 30.0, 1e2, 40.0),
])
def test_loop(run_post, case, margin, ugf, gain_db):
    values = figures(run_post("loop", case))
    assert list(values) == ["pm_deg", "ugf_hz", "loop_gain_db"]
    assert values["pm_deg"] == pytest.approx(margin, abs=0.02)
    assert values["ugf_hz"] == pytest.approx(ugf, rel=1e-4)
    assert values["loop_gain_db"] == pytest.approx(gain_db, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("loop_wrong_sign", "sign"),
    ("loop_low_gain", "lowest frequency"),
    ("loop_no_crossing", "does not cross"),
])
def test_loop_guards(run_post, case, message):
    assert_no_value(run_post("loop", case), message)


def test_loop_dead(run_post):
    assert_no_value(run_post("loop", "loop_dead"), "dead reference")


def test_loop_needs_operating_point(run_post):
    assert_no_value(run_post("loop", "loop_two_pole", remove=["loop_op.txt"]), "loop_op.txt")


# psrr bench
def test_psrr(run_post):
    values = figures(run_post("psrr", "psrr_40db"))
    assert list(values) == ["psrr_db"]
    assert values["psrr_db"] == pytest.approx(40.0, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("psrr_dead", "dead reference"),
    ("psrr_zero_gain", "not a positive number"),
])
def test_psrr_guards(run_post, case, message):
    assert_no_value(run_post("psrr", case), message)


def test_psrr_missing_file(run_post):
    assert_no_value(run_post("psrr", "loop_two_pole"), "psrr.txt")


# idd bench
@pytest.mark.parametrize("case, idd_ua, off_na, start_na", [
    ("idd_live", 0.82, 3.5, 4.5),
    ("idd_off_high", 0.82, 42.0, 30.0),
])
def test_idd(run_post, case, idd_ua, off_na, start_na):
    values = figures(run_post("idd", case))
    assert list(values) == ["idd_ua", "idd_off_na", "istart_na"]
    assert values["idd_ua"] == pytest.approx(idd_ua, rel=1e-5)
    assert values["idd_off_na"] == pytest.approx(off_na, rel=1e-5)
    assert values["istart_na"] == pytest.approx(start_na, rel=1e-5)


@pytest.mark.parametrize("case, message", [
    ("idd_dead", "dead reference"),
    ("idd_wrong_sign", "must deliver current"),
    ("idd_not_clamped", "not clamped"),
])
def test_idd_guards(run_post, case, message):
    assert_no_value(run_post("idd", case), message)


# setup
def test_missing_run_folder(run_post):
    assert_no_value(run_post("loop", "loop_two_pole", SIGNOFF_DIR=None), "SIGNOFF_DIR")
    assert_no_value(run_post("loop", "loop_two_pole", SIGNOFF_DIR="/nonexistent/run"),
                    "not a folder")


def test_unknown_bench(run_post):
    result = run_post("trim")
    assert result.returncode != 0
    assert result.stdout == ""


# noise bench
@pytest.mark.parametrize("case, spot_nv, low_uv, high_uv", [
    ("noise_flat", 100.0, 0.1 * math.sqrt(9.9), 0.1 * math.sqrt(99990.0)),
    ("noise_one_over_f", 1e3 / math.sqrt(1e3), math.sqrt(math.log(100.0)),
     math.sqrt(math.log(1e4))),
])
def test_noise(run_post, case, spot_nv, low_uv, high_uv):
    values = figures(run_post("noise", case))
    assert list(values) == ["spot_1khz_nv", "int_01_10_uv", "int_10_100k_uv"]
    assert values["spot_1khz_nv"] == pytest.approx(spot_nv, rel=1e-5)
    assert values["int_01_10_uv"] == pytest.approx(low_uv, rel=1e-5)
    assert values["int_10_100k_uv"] == pytest.approx(high_uv, rel=1e-5)


@pytest.mark.parametrize("case, message", [
    ("noise_short_sweep", "does not cover 0.1 to 10 Hz"),
    ("noise_dead", "dead reference"),
])
def test_noise_guards(run_post, case, message):
    assert_no_value(run_post("noise", case), message)


def test_noise_missing_file(run_post):
    assert_no_value(run_post("noise", "noise_flat", remove=["noise.dat"]), "not found")
