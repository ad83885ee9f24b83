import math

import numpy as np
import pytest

from arete_ref import trim_bench
from arete_ref.measure import MeasureError, step_settling_time, trim_steps_pct

TAU = 8e-6
T_EVENT = 20e-6
BAND = 5e-4


def exponential_step(start, final, tau=TAU, stop=240e-6):
    time = np.arange(0.0, stop, 0.1e-6)
    value = np.where(time < T_EVENT, start,
                     final + (start - final) * np.exp(-(time - T_EVENT) / tau))
    return time, value


# step settling: known answers both ways
@pytest.mark.parametrize("start, final", [(0.68, 0.70), (0.70, 0.68)])
def test_step_settling_of_an_exponential(start, final):
    time, value = exponential_step(start, final)
    expected = TAU * math.log(abs(final - start) / (BAND * final))
    assert step_settling_time(time, value, T_EVENT, BAND) == pytest.approx(expected, abs=0.05e-6)


def test_step_settling_scales_with_tau():
    time, value = exponential_step(0.68, 0.70, tau=2 * TAU)
    expected = 2 * TAU * math.log(0.02 / (BAND * 0.70))
    assert step_settling_time(time, value, T_EVENT, BAND) == pytest.approx(expected, abs=0.05e-6)


def test_step_settling_without_a_step_fails():
    time = np.arange(0.0, 240e-6, 0.1e-6)
    with pytest.raises(MeasureError, match="no step"):
        step_settling_time(time, np.full(time.shape, 0.7), T_EVENT, BAND)


def test_step_settling_still_moving_fails():
    time, value = exponential_step(0.68, 0.70, tau=60e-6)
    with pytest.raises(MeasureError, match="still moves"):
        step_settling_time(time, value, T_EVENT, BAND)


def test_step_settling_event_off_the_record_fails():
    time, value = exponential_step(0.68, 0.70)
    with pytest.raises(MeasureError, match="outside"):
        step_settling_time(time, value, 300e-6, BAND)


# steps of a table
def test_trim_steps_of_a_linear_table():
    vref = 0.6 * (1 + 0.0025 * (np.arange(32) - 16))
    steps = trim_steps_pct(vref, 16)
    assert steps.min() == pytest.approx(0.25) and steps.max() == pytest.approx(0.25)


def test_trim_steps_show_a_swapped_pair():
    vref = list(0.6 * (1 + 0.0025 * (np.arange(32) - 16)))
    vref[20], vref[21] = vref[21], vref[20]
    steps = trim_steps_pct(vref, 16)
    assert steps.min() == pytest.approx(-0.25) and steps.max() == pytest.approx(0.5)


@pytest.mark.parametrize("vref, reset", [([0.6], 0), ([0.6, float("nan")], 0),
                                         ([0.6, 0.61], 2), ([0.0, 0.61], 0)])
def test_trim_steps_bad_tables_fail(vref, reset):
    with pytest.raises(MeasureError):
        trim_steps_pct(vref, reset)


# posts
def write_steps(path, vref):
    lines = []
    for code, value in enumerate(vref):
        lines += [f"vref{code} = {value:.7g}", f"vr1_{code} = 0.059"]
    path.write_text("\n".join(lines) + "\n")


def test_trim_steps_post(run_post, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    write_steps(run / "steps.txt", 0.6 * (1 + 0.0025 * (np.arange(32) - 16)))
    result = run_post("trim_steps", SIGNOFF_SEL="0")
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["step_min_pct"]) == pytest.approx(0.25, rel=1e-4)
    assert float(values["range_low_pct"]) == pytest.approx(-4.0, rel=1e-4)
    assert float(values["range_high_pct"]) == pytest.approx(3.75, rel=1e-4)


def test_trim_steps_post_short_table_fails(run_post, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    write_steps(run / "steps.txt", [0.6] * 16)
    result = run_post("trim_steps", SIGNOFF_SEL="0")
    assert result.returncode != 0 and "missing key" in result.stderr


@pytest.mark.parametrize("leaks, worst", [((3e-12, -40e-12, 5e-12, 1e-12), 0.04),
                                          ((-40e-12, 3e-12, 1e-12, 39e-12), 0.04)])
def test_mux_leak_takes_the_largest_magnitude(run_post, tmp_path, leaks, worst):
    run = tmp_path / "run"
    run.mkdir()
    keys = ["leak0_code0", "leak0_code31", "leak1_code0", "leak1_code31"]
    (run / "leak.txt").write_text("".join(f"{key} = {value}\n" for key, value in zip(keys, leaks)))
    result = run_post("mux_leak")
    assert result.returncode == 0, result.stderr
    assert f"leak_na = {worst:g}" in result.stdout


def test_mux_leak_missing_code_fails(run_post, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "leak.txt").write_text("leak0_code0 = 1e-12\n")
    assert run_post("mux_leak").returncode != 0


# code bits of the mixed-signal record
def test_code_from_bits():
    record = {f"code{bit}_a": np.array([1.2 * ((18 >> bit) & 1)]) for bit in range(5)}
    assert trim_bench.code_at(record, 0, 1.2) == 18


def test_code_from_unknown_bits_fails():
    record = {f"code{bit}_a": np.array([0.6]) for bit in range(5)}
    with pytest.raises(trim_bench.BenchError):
        trim_bench.code_at(record, 0, 1.2)
