import argparse
import math
import os
import sys
from pathlib import Path

from .measure import (
    MeasureError,
    band_rms,
    box_drift_ppm,
    check_live,
    check_live_sweep,
    line_regulation_pct,
    near_tap,
    phase_margin,
    psrr_db,
    supply_current,
    rising_crossing,
    settled_end,
    settling_time,
    spot_density,
    step_settling_time,
    tap_voltage,
    trim_steps_pct,
    vref_error_pct,
    vref_range,
)
from .waveform import DataError, read_scalars, read_table

RAMP_EVENT_V = 1.08 - 0.5e-3
STEP_SETTLE_BAND = 5e-4
TRIM_POINTS = 32
TRIM_RESET = 16
POWER_DOWN_FRACTION = 0.05
NOISE_SPOT_HZ = 1e3
NOISE_BANDS = {
    "int_01_10_uv": (0.1, 10.0),
    "int_10_100k_uv": (10.0, 100e3),
}


class SetupError(ValueError):
    pass


def _env(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise SetupError(f"{name} is not set")
    return value.strip()


def _env_float(name):
    text = _env(name)
    try:
        value = float(text)
    except ValueError:
        raise SetupError(f"{name}='{text}' is not a number") from None
    if not math.isfinite(value):
        raise SetupError(f"{name}='{text}' is not finite")
    return value


def _run_dir():
    path = Path(_env("SIGNOFF_DIR"))
    if not path.is_dir():
        raise SetupError(f"SIGNOFF_DIR {path} is not a folder")
    return path


def _tap():
    text = os.environ.get("SIGNOFF_SEL")
    if text is None:
        return tap_voltage(0)
    try:
        sel = float(text)
    except ValueError:
        sel = None
    if sel not in (0.0, 1.0):
        raise SetupError(f"SIGNOFF_SEL='{text}' must be 0 or 1")
    return tap_voltage(int(sel))


def _live_sweep(path, scale, temp_c=None):
    table = read_table(path, scale, ["vref", "vr1"])
    try:
        check_live_sweep(table["vr1"], table[scale] if temp_c is None else temp_c)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return table


def vref_figures():
    folder = _run_dir()
    temp_c = _env_float("SIGNOFF_TEMP")

    # temperature sweeps are judged at each point's own temperature
    sweeps = {stem: _live_sweep(folder / f"{stem}.dat", "temp-sweep")
              for stem in ("temp_lo", "temp_mid", "temp_hi")}
    supply = _live_sweep(folder / "supply.dat", "v-sweep", temp_c)

    low, high = vref_range(*(table["vref"] for table in sweeps.values()), supply["vref"])
    mid = sweeps["temp_mid"]
    return [
        ("vref_min_v", low),
        ("vref_max_v", high),
        ("drift_ppm_c", box_drift_ppm(mid["temp-sweep"], mid["vref"])),
        ("line_pct", line_regulation_pct(supply["v-sweep"], supply["vref"])),
    ]


def _check_live_point(operating_point, vref_key="vref_dc", vr1_key="vr1_dc"):
    check_live(operating_point[vref_key], operating_point[vr1_key], _tap(),
               _env_float("SIGNOFF_TEMP"))


def _settle_figures(table, operating_point, t_event):
    tap = _tap()
    vref_dc = operating_point["vref_dc"]
    _check_live_point(operating_point)
    print(f"event at {t_event * 1e6:.6g} us, vref_dc {vref_dc:.6g} V", file=sys.stderr)

    # a settled vref far from its tap still gets its error, but no settling time
    end = settled_end(table["time"], table["vref"], vref_dc)
    figures = [("vref_error_pct", vref_error_pct(end, tap))]
    if not near_tap(vref_dc, tap):
        print(f"no settling time: vref_dc {vref_dc:.6g} V is not within 5 % of the {tap} V tap",
              file=sys.stderr)
        return figures
    t_settle = settling_time(table["time"], table["vref"], t_event, vref_dc, tap)
    return [("t_settle_us", t_settle * 1e6)] + figures


def wake_figures():
    folder = _run_dir()
    table = read_table(folder / "wake.dat", "time", ["vref", "en", "vdd"])
    operating_point = read_scalars(folder / "wake_op.txt", ["vref_dc", "vr1_dc"])

    # enable threshold follows vdd at each sample
    t_event = rising_crossing(table["time"], table["en"] - 0.5 * table["vdd"], 0.0)
    return _settle_figures(table, operating_point, t_event)


def ramp_figures():
    folder = _run_dir()
    table = read_table(folder / "ramp.dat", "time", ["vref", "vdd"])
    operating_point = read_scalars(folder / "ramp_op.txt", ["vref_dc", "vr1_dc"])

    # the 1.08 V ramp ends exactly at 1.08 V, so trigger 0.5 mV below it
    t_event = rising_crossing(table["time"], table["vdd"], RAMP_EVENT_V)
    return _settle_figures(table, operating_point, t_event)


def restart_figures():
    folder = _run_dir()
    table = read_table(folder / "restart.dat", "time", ["vref", "vdd"])
    operating_point = read_scalars(folder / "restart_op.txt", ["vref_dc", "vr1_dc"])

    # settling counts from the second supply ramp, after the drop
    first = rising_crossing(table["time"], table["vdd"], RAMP_EVENT_V)
    last = rising_crossing(table["time"], table["vdd"], RAMP_EVENT_V, last=True)
    if not last > first:
        raise MeasureError("the supply crosses 1.08 V only once, no restart in the record")
    return _settle_figures(table, operating_point, last)


def loop_figures():
    folder = _run_dir()
    _check_live_point(read_scalars(folder / "loop_op.txt", ["vref_dc", "vr1_dc"]))
    table = read_table(folder / "loop.dat", "frequency", ["t_re", "t_im"])
    result = phase_margin(table["frequency"], table["t_re"], table["t_im"])
    return [
        ("pm_deg", result.pm_deg),
        ("ugf_hz", result.ugf_hz),
        ("loop_gain_db", result.loop_gain_db),
    ]


def psrr_figures():
    folder = _run_dir()
    point = read_scalars(folder / "psrr.txt", ["vref_dc", "vr1_dc", "gain_1khz"])
    _check_live_point(point)
    return [("psrr_db", psrr_db(point["gain_1khz"]))]


def idd_figures():
    folder = _run_dir()
    point = read_scalars(folder / "idd.txt", ["idd_on_a", "istart_on_a", "vref_on", "vr1_on",
                                              "idd_off_a", "vref_off"])
    _check_live_point(point, "vref_on", "vr1_on")
    tap = _tap()
    if not abs(point["vref_off"]) <= POWER_DOWN_FRACTION * tap:
        raise MeasureError(f"vref {point['vref_off']:.6g} V in power-down, not clamped to vss")

    # the supply delivers current, so its ammeter reads negative
    return [
        ("idd_ua", supply_current(point["idd_on_a"]) * 1e6),
        ("idd_off_na", supply_current(point["idd_off_a"]) * 1e9),
        ("istart_na", supply_current(point["istart_on_a"], allow_zero=True) * 1e9),
    ]


def noise_figures():
    folder = _run_dir()
    _check_live_point(read_scalars(folder / "noise_op.txt", ["vref_dc", "vr1_dc"]))
    table = read_table(folder / "noise.dat", "frequency", ["onoise_spectrum"])
    freq = table["frequency"]
    density = table["onoise_spectrum"]

    figures = [("spot_1khz_nv", spot_density(freq, density, NOISE_SPOT_HZ) * 1e9)]
    for name, (low, high) in NOISE_BANDS.items():
        figures.append((name, band_rms(freq, density, low, high) * 1e6))
    return figures


def trim_steps_figures():
    folder = _run_dir()
    codes = range(TRIM_POINTS)
    point = read_scalars(folder / "steps.txt", [f"vref{code}" for code in codes]
                         + [f"vr1_{code}" for code in codes])
    vref = [point[f"vref{code}"] for code in codes]
    tap = _tap()
    temp_c = _env_float("SIGNOFF_TEMP")
    for code in codes:
        check_live(vref[code], point[f"vr1_{code}"], tap, temp_c)
    steps = trim_steps_pct(vref, TRIM_RESET)
    return [
        ("step_min_pct", float(steps.min())),
        ("step_max_pct", float(steps.max())),
        ("range_low_pct", (vref[0] / vref[TRIM_RESET] - 1) * 100),
        ("range_high_pct", (vref[-1] / vref[TRIM_RESET] - 1) * 100),
        ("vref_reset_v", vref[TRIM_RESET]),
    ]


def trim_settle_figures():
    folder = _run_dir()
    point = read_scalars(folder / "settle_op.txt", ["vref_dc", "vr1_dc", "vref_new_dc"])
    _check_live_point(point)
    table = read_table(folder / "settle.dat", "time", ["vref", "tap8", "tap24"])
    vdd = _env_float("SIGNOFF_VDD")

    # one select line up and the other down, and the record ends on the new code's vref
    if not (table["tap8"][-1] < 0.1 * vdd and table["tap24"][-1] > 0.9 * vdd):
        raise MeasureError("the select lines did not move from code 8 to code 24")
    if not abs(table["vref"][-1] - point["vref_new_dc"]) <= STEP_SETTLE_BAND * point["vref_new_dc"]:
        raise MeasureError(f"vref ends at {table['vref'][-1]:.6g} V, not at the new code's "
                           f"{point['vref_new_dc']:.6g} V")

    # the step counts from the new select line crossing half the supply
    t_event = rising_crossing(table["time"], table["tap24"] - 0.5 * vdd, 0.0)
    return [("t_settle_us", step_settling_time(table["time"], table["vref"], t_event,
                                                STEP_SETTLE_BAND) * 1e6)]


def mux_leak_figures():
    folder = _run_dir()
    keys = [f"leak{window}_code{code}" for window in (0, 1) for code in (0, TRIM_POINTS - 1)]
    point = read_scalars(folder / "leak.txt", keys)
    return [("leak_na", max(abs(point[key]) for key in keys) * 1e9)] + [
        (f"{key}_pa", point[key] * 1e12) for key in keys]


BENCHES = {
    "trim_steps": trim_steps_figures,
    "trim_settle": trim_settle_figures,
    "mux_leak": mux_leak_figures,
    "vref": vref_figures,
    "wake": wake_figures,
    "ramp": ramp_figures,
    "loop": loop_figures,
    "restart": restart_figures,
    "psrr": psrr_figures,
    "idd": idd_figures,
    "noise": noise_figures,
}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m arete_ref.post",
        description="Post-process one arete-ref bench run in SIGNOFF_DIR.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)

    try:
        figures = BENCHES[args.bench]()
    except (DataError, MeasureError, SetupError) as error:
        print(f"{args.bench}: no value: {error}", file=sys.stderr)
        return 1

    # print only once every figure is known and finite
    for name, value in figures:
        if not math.isfinite(value):
            print(f"{args.bench}: no value: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
