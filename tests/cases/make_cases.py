#!/usr/bin/env python3
"""Regenerate the measurement test cases in this folder from closed-form signals."""
import math
import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

TAU = 20e-6
EDGE = 50e-6
VREF_DC = 0.6012
VR1_27C = 8.617333262e-5 * 300.15 * math.log(8.0)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    # same layout as wrdata with numdgt=7
    lines = [" " + "".join(f"{name:<15s}" for name in names)]
    for row in data:
        lines.append("".join(f"{value: .7e} " for value in row))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_scalars(path, values):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{key} = {value:g}\n" for key, value in values.items()))


def ptat(temp_c):
    return 8.617333262e-5 * (np.asarray(temp_c) + 273.15) * math.log(8.0)


# vref bench
def vref_folder(name, lo_offset, hi_offset, mid_top=70.0, dead=False):
    folder = HERE / name
    temps = np.arange(0.0, 70.0 + 1e-9, 5.0)
    for stem, offset in (("temp_lo", lo_offset), ("temp_mid", 0.0), ("temp_hi", hi_offset)):
        sweep = temps if stem != "temp_mid" else np.arange(0.0, mid_top + 1e-9, 5.0)
        vref = 0.6 + offset + 6e-6 * (sweep - 35.0)
        vr1 = ptat(sweep)
        if dead and stem == "temp_hi":
            vref = np.full_like(sweep, 0.05)
            vr1 = np.full_like(sweep, 1e-5)
        write_table(folder / f"{stem}.dat", {"temp-sweep": sweep, "vref": vref, "vr1": vr1})
    supplies = np.linspace(1.08, 1.32, 13)
    write_table(folder / "supply.dat", {
        "v-sweep": supplies,
        "vref": 0.6 + 2.5e-3 * (supplies - 1.2),
        "vr1": np.full_like(supplies, VR1_27C),
    })


# transients
def wake_time(end):
    before = list(np.arange(0.0, 45e-6 + 1e-12, 5e-6)) + [EDGE - 50e-9]
    after = [EDGE + 50e-9]
    step = 0.1e-6
    while after[-1] < end:
        step = min(step * 1.05, 3e-6)
        after.append(min(after[-1] + step, end))
    return np.array(before + after)


def first_order(time, start, final, tau=TAU):
    elapsed = np.clip(time - start, 0.0, None)
    return final * (1.0 - np.exp(-elapsed / tau))


def wake_folder(name, vref_fn, end=650e-6, vref_dc=VREF_DC, vr1_dc=VR1_27C):
    time = wake_time(end)
    en = np.interp(time, [0.0, EDGE - 50e-9, EDGE + 50e-9, end], [0.0, 0.0, 1.2, 1.2])
    vref = vref_fn(time)
    write_table(HERE / name / "wake.dat", {
        "time": time,
        "vref": vref,
        "en": en,
        "vdd": np.full_like(time, 1.2),
        "vr1": VR1_27C * vref / vref_dc,
    })
    write_scalars(HERE / name / "wake_op.txt", {"vref_dc": vref_dc, "vr1_dc": vr1_dc})


def ringing_end(time, end):
    ring = 0.0015 * VREF_DC * np.sin(2 * math.pi * (time - end) / 20e-6)
    return first_order(time, EDGE, VREF_DC) + np.where(time > end - 100e-6, ring, 0.0)


def slow_tail(time):
    elapsed = np.clip(time - EDGE, 0.0, None)
    return VREF_DC * (1.0 - 0.975 * np.exp(-elapsed / TAU) - 0.025 * np.exp(-elapsed / 1e-3))


def ramp_time(end, longest_step):
    time = list(np.linspace(0.0, 10e-6, 41))
    step = 0.25e-6
    while time[-1] < end:
        step = min(step * 1.05, longest_step)
        time.append(min(time[-1] + step, end))
    return np.array(time)


def write_supply_record(folder, stem, time, vref, vdd):
    write_table(folder / f"{stem}.dat", {
        "time": time,
        "vref": vref,
        "vdd": vdd,
        "vr1": VR1_27C * vref / VREF_DC,
    })
    write_scalars(folder / f"{stem}_op.txt", {"vref_dc": VREF_DC, "vr1_dc": VR1_27C})


def ramp_folder(name, vdd_final, end=450e-6):
    time = ramp_time(end, 3e-6)
    vdd = vdd_final * np.clip(time / 10e-6, 0.0, 1.0)
    event = (1.08 - 0.5e-3) / vdd_final * 10e-6
    vref = first_order(time, event, VREF_DC)
    write_supply_record(HERE / name, "ramp", time, vref, vdd)


def restart_folder(name, drop=True, end=700e-6):
    time = ramp_time(end, 1e-6)

    # ramp, hold, drop to 0 V for 2 us, ramp again
    if drop:
        knots = ([0.0, 10e-6, 200e-6, 201e-6, 203e-6, 213e-6, end],
                 [0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    else:
        knots = ([0.0, 10e-6, end], [0.0, 1.2, 1.2])
    vdd = np.interp(time, *knots)
    first = (1.08 - 0.5e-3) / 1.2 * 10e-6
    second = 203e-6 + first
    vref = first_order(time, first, VREF_DC)
    if drop:
        vref = np.where(time < 201e-6, vref, first_order(time, second, VREF_DC))
    write_supply_record(HERE / name, "restart", time, vref, vdd)


# loop gain
def loop_freq():
    return np.logspace(0.0, 9.0, 181)


def poles_gain(freq, dc_gain, poles):
    gain = np.full(len(freq), complex(dc_gain))
    for pole in poles:
        gain = gain / (1.0 + 1j * freq / pole)
    return gain


def loop_folder(name, freq, gain, vr1_dc=VR1_27C):
    write_table(HERE / name / "loop.dat", {
        "frequency": freq,
        "t_re": gain.real,
        "t_im": gain.imag,
    })
    write_scalars(HERE / name / "loop_op.txt", {"vref_dc": VREF_DC, "vr1_dc": vr1_dc})


# psrr and supply current
def psrr_folder(name, gain, vref_dc=VREF_DC):
    write_scalars(HERE / name / "psrr.txt",
                  {"vref_dc": vref_dc, "vr1_dc": VR1_27C, "gain_1khz": gain})


def idd_folder(name, idd_on=-0.82e-6, istart=-4.5e-9, idd_off=-3.5e-9, vref_on=VREF_DC,
               vref_off=1e-6):
    write_scalars(HERE / name / "idd.txt", {
        "idd_on_a": idd_on, "istart_on_a": istart, "vref_on": vref_on, "vr1_on": VR1_27C,
        "idd_off_a": idd_off, "vref_off": vref_off,
    })


# output noise
def noise_folder(name, density, start=0.1, stop=1e6, per_decade=10, vref_dc=VREF_DC):
    count = round(math.log10(stop / start) * per_decade) + 1
    freq = start * 10 ** (np.arange(count) / per_decade)
    write_table(HERE / name / "noise.dat", {"frequency": freq, "onoise_spectrum": density(freq)})
    write_scalars(HERE / name / "noise_op.txt", {"vref_dc": vref_dc, "vr1_dc": VR1_27C})


def flat_noise(freq):
    return np.full_like(freq, 100e-9)


def one_over_f_noise(freq):
    return 1e-6 / np.sqrt(freq)


def piecewise_gain(magnitude_knots, phase_knots):
    log_freq = np.round(np.arange(0.0, 5.0 + 1e-9, 0.05), 10)
    log_magnitude = np.interp(log_freq, *zip(*magnitude_knots))
    phase = np.radians(np.interp(log_freq, *zip(*phase_knots)))
    return 10 ** log_freq, 10 ** log_magnitude * np.exp(1j * phase)


TWO_CROSSING_MAGNITUDE = [(0.0, 2.0), (2.5, -0.5), (3.5, 0.5), (5.0, -1.0)]


def garbled_folder():
    folder = HERE / "garbled"
    good_rows = [" 0.0000000e+00  6.0000000e-01  5.4000000e-02 ",
                 " 3.5000000e+01  6.0100000e-01  5.4000000e-02 ",
                 " 7.0000000e+01  6.0200000e-01  5.4000000e-02 "]
    header = " temp-sweep     vref           vr1           "
    texts = {
        "empty.dat": "",
        "header_only.dat": header + "\n",
        "no_column.dat": " temp-sweep     vout           vr1           \n" + "\n".join(good_rows) + "\n",
        "wrong_scale.dat": " v-sweep        vref           vr1           \n" + "\n".join(good_rows) + "\n",
        "short_row.dat": header + "\n" + good_rows[0] + "\n" + " 3.5000000e+01  6.0100000e-01\n",
        "long_row.dat": header + "\n" + good_rows[0] + "\n" + good_rows[1] + " 1.0\n",
        "text_field.dat": header + "\n" + good_rows[0] + "\n" + " 3.5000000e+01  6.01e-0x  5.4000000e-02 \n",
        "nan.dat": header + "\n" + good_rows[0] + "\n" + " 3.5000000e+01  nan  5.4000000e-02 \n",
        "inf.dat": header + "\n" + good_rows[0] + "\n" + " 3.5000000e+01  inf  5.4000000e-02 \n",
        "repeat_scale.dat": header + "\n" + good_rows[0] + "\n" + good_rows[1] + "\n" + good_rows[1] + "\n",
        "descending.dat": header + "\n" + "\n".join(reversed(good_rows)) + "\n",
        "one_row.dat": header + "\n" + good_rows[0] + "\n",
        "inner_blank.dat": header + "\n" + good_rows[0] + "\n\n" + good_rows[1] + "\n",
        "good.dat": header + "\n" + "\n".join(good_rows) + "\n\n",
        "op_good.txt": "vref_dc = 0.6012\nvr1_dc = 5.38e-02\n",
        "op_missing_key.txt": "vref_dc = 0.6012\n",
        "op_repeated_key.txt": "vref_dc = 0.6012\nvr1_dc = 0.0538\nvref_dc = 0.6\n",
        "op_bad_line.txt": "vref_dc = 0.6012\nvr1_dc 0.0538\n",
        "op_bad_value.txt": "vref_dc = 0.6012\nvr1_dc = v(r1)\n",
        "op_nan.txt": "vref_dc = nan\nvr1_dc = 0.0538\n",
    }
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / name).write_text(text)

    time = np.linspace(0.0, 9e-6, 10)
    write_table(folder / "nine_rows.dat", {"time": time[:9], "vref": np.full(9, 0.6)})
    write_table(folder / "ten_rows.dat", {"time": time, "vref": np.full(10, 0.6)})


def main():
    # trim/ has its own generator and tables from other benches
    for child in HERE.iterdir():
        if child.is_dir() and child.name not in ("__pycache__", "trim"):
            shutil.rmtree(child)

    vref_folder("vref_a", lo_offset=-2e-3, hi_offset=1e-3)
    vref_folder("vref_b", lo_offset=2e-3, hi_offset=-3e-3)
    vref_folder("vref_dead", lo_offset=0.0, hi_offset=0.0, dead=True)
    vref_folder("vref_short_sweep", lo_offset=0.0, hi_offset=0.0, mid_top=60.0)

    wake_folder("wake_first_order", lambda t: first_order(t, EDGE, VREF_DC))
    wake_folder("wake_sel1", lambda t: first_order(t, EDGE, 0.6995), vref_dc=0.6995)
    wake_folder("wake_stuck_low", lambda t: first_order(t, EDGE, 0.23))
    wake_folder("wake_moving", lambda t: ringing_end(t, 650e-6))
    wake_folder("wake_slow_tail", slow_tail, end=EDGE + 400e-6)
    wake_folder("wake_short", lambda t: first_order(t, EDGE, VREF_DC), end=EDGE + 350e-6)
    wake_folder("wake_dead_vr1", lambda t: first_order(t, EDGE, VREF_DC), vr1_dc=2e-3)
    wake_folder("wake_no_wake", lambda t: np.full_like(t, VREF_DC))
    wake_folder("wake_garbled", lambda t: first_order(t, EDGE, VREF_DC))
    path = HERE / "wake_garbled" / "wake.dat"
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1][:30]
    path.write_text("\n".join(lines) + "\n")

    ramp_folder("ramp_first_order", 1.2)
    ramp_folder("ramp_low_corner", 1.08)

    restart_folder("restart_first_order")
    restart_folder("restart_no_drop", drop=False)

    freq = loop_freq()
    loop_folder("loop_two_pole", freq, poles_gain(freq, 1000.0, [100.0, 200e3]))
    loop_folder("loop_three_pole", freq, poles_gain(freq, 1000.0, [10e3, 10e3, 10e3]))
    loop_folder("loop_wrong_sign", freq, -poles_gain(freq, 1000.0, [100.0, 200e3]))
    loop_folder("loop_low_gain", freq, poles_gain(freq, 0.5, [100.0, 200e3]))
    short_freq = np.logspace(0.0, 5.0, 101)
    loop_folder("loop_no_crossing", short_freq, poles_gain(short_freq, 1e6, [1.0]))
    loop_folder("loop_crossings_a", *piecewise_gain(
        TWO_CROSSING_MAGNITUDE, [(0, -5), (2, -120), (3, -100), (4, -150), (5, -170)]))
    loop_folder("loop_crossings_b", *piecewise_gain(
        TWO_CROSSING_MAGNITUDE, [(0, -5), (2, -150), (3, -100), (4, -120), (5, -170)]))

    loop_folder("loop_dead", freq, poles_gain(freq, 1000.0, [100.0, 200e3]), vr1_dc=1e-4)

    psrr_folder("psrr_40db", 0.01)
    psrr_folder("psrr_dead", 1e-6, vref_dc=0.02)
    psrr_folder("psrr_zero_gain", 0.0)
    idd_folder("idd_live")
    idd_folder("idd_off_high", idd_off=-42e-9, istart=-30e-9)
    idd_folder("idd_dead", idd_on=-0.05e-6, vref_on=0.01)
    idd_folder("idd_wrong_sign", idd_on=0.82e-6)
    idd_folder("idd_not_clamped", vref_off=0.59)

    noise_folder("noise_flat", flat_noise)
    noise_folder("noise_one_over_f", one_over_f_noise, start=0.07, stop=0.07 * 10 ** 7.5,
                 per_decade=7)
    noise_folder("noise_short_sweep", flat_noise, start=1.0)
    noise_folder("noise_dead", flat_noise, vref_dc=0.02)

    garbled_folder()


if __name__ == "__main__":
    main()
