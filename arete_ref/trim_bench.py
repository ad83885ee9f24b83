import os
import shutil
import sys
from pathlib import Path

import numpy as np

from . import model
from .model_bench import BenchError, _env, copy_spiceinit, fill_deck, print_figures
from .model_bench import run as run_deck
from .measure import MeasureError, check_live, check_live_sweep, tap_voltage, vref_range
from .trim import TrimError, search
from .waveform import DataError, read_scalars, read_table

# the search runs at 27 c unless a row or a run sets search_temp (SIGNOFF_SEARCH_TEMP)
SEARCH_TEMP = float(os.environ.get("SIGNOFF_SEARCH_TEMP", "27"))
# v(r1) does not depend on the code; another mismatch draw moves it by about half a
# millivolt, and echo prints it to 0.1 uV
SAME_SAMPLE_V = 2e-6
UNITS = model.string_units()
POINTS = UNITS["TRIM_POINTS"]
RESET = UNITS["TRIM_RESET"]
WIDTH = POINTS.bit_length() - 1


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    run_deck(path)


def table_deck(header, netlist, root):
    params = [("code", RESET), ("search_temp", f"{SEARCH_TEMP:g}")]
    return fill_deck(root, "trim_table", header, netlist, params)


def found_deck(header, netlist, root, codes):
    params = [("code", RESET), ("search_temp", f"{SEARCH_TEMP:g}"),
              ("code0", codes[0]), ("code1", codes[1])]
    return fill_deck(root, "trim_found", header, netlist, params)


def main():
    folder = Path(_env("SIGNOFF_DIR"))
    header = _env("SIGNOFF_HEADER")
    netlist = _env("SIGNOFF_NETLIST")
    root = Path.cwd()
    copy_spiceinit(folder)

    # vref of every code of both taps at 27 c and the corner's supply
    names = [f"p{window}_{code}" for window in (0, 1) for code in range(POINTS)]
    run(folder, "table", table_deck(header, netlist, root))
    table = read_scalars(folder / "table.txt", ["vr1"] + names)
    tables = {tap: [table[f"p{tap}_{code}"] for code in range(POINTS)] for tap in (0, 1)}

    # the controller's search at each tap
    codes = {}
    for tap in (0, 1):
        target = tap_voltage(tap)
        check_live(tables[tap][RESET], table["vr1"], target, SEARCH_TEMP)
        codes[tap], trials = search(tables[tap], target, width=WIDTH)
        print(f"tap {tap}: trials {trials}, code {codes[tap]}", file=sys.stderr)

    # each code through the mux, over temperature and supply
    run(folder, "found", found_deck(header, netlist, root, codes))
    found = read_scalars(folder / "found.txt",
                         [f"{key}{tap}" for tap in (0, 1) for key in ("vref", "vr1", "point")])

    figures = []
    for tap in (0, 1):
        target = tap_voltage(tap)
        code = codes[tap]
        if abs(found[f"vr1{tap}"] - table["vr1"]) > SAME_SAMPLE_V:
            raise BenchError(f"tap {tap}: V(R1) reads {found[f'vr1{tap}']:.7g} V after the "
                             f"search and {table['vr1']:.7g} V before, so the two decks did "
                             "not simulate one sample")
        check_live(found[f"vref{tap}"], found[f"vr1{tap}"], target, SEARCH_TEMP)
        sweeps = []
        for end in ("lo", "hi"):
            sweep = read_table(folder / f"tap{tap}_{end}.dat", "temp-sweep", ["vref", "vr1"])
            check_live_sweep(sweep["vr1"], sweep["temp-sweep"])
            sweeps.append(sweep["vref"])
        low, high = vref_range(*sweeps)
        figures += [
            (f"code{tap}", code),
            (f"err_min{tap}_pct", (low / target - 1) * 100),
            (f"err_max{tap}_pct", (high / target - 1) * 100),
            (f"untrimmed{tap}_pct", (tables[tap][RESET] / target - 1) * 100),
            (f"mux_offset{tap}_pct", (found[f"vref{tap}"] - tables[tap][code]) / target * 100),
            (f"point_shift{tap}_pct", (found[f"point{tap}"] - tables[tap][code]) / target * 100),
            (f"searched{tap}_pct", (tables[tap][code] / target - 1) * 100),
        ]
    print_figures(figures)


# event times of the mixed deck
TIMES = {
    "t_rst_up": 5e-6, "t_en_up": 20e-6, "t_start": 150e-6, "t_en_down": 380e-6,
    "t_rst_down": 385e-6, "t_rst_up2": 395e-6, "t_load": 400e-6, "t_en_up2": 410e-6,
    "t_stop": 650e-6, "t_edge": 1e-9, "t_pulse": 30e-9,
}
CODE_TOLERANCE = 0.1
SETTLED_BITS = 1e-6


def mixed_deck(header, netlist, root, target):
    params = [("target", f"{target:g}")]
    params += [(key, f"{value:.9g}") for key, value in TIMES.items()]
    fields = {
        "TAP_BITS": " ".join(f"t{point}" for point in reversed(range(POINTS))),
        "TAP_OUTPUTS": " ".join(f"tap_out{point}" for point in reversed(range(POINTS))),
        "TAP_RESISTORS": "\n".join(f"rtap{point} tap_out{point} tap{point} 1k"
                                    for point in range(POINTS)),
    }
    return fill_deck(root, "trim_mixed", header, netlist, params, fields)


def code_at(table, index, vdd):
    bits = [table[f"code{bit}_a"][index] / vdd for bit in range(WIDTH)]
    if any(min(abs(bit), abs(bit - 1)) > CODE_TOLERANCE for bit in bits):
        raise BenchError(f"code bits {bits} are not logic levels")
    return sum(round(bit) << position for position, bit in enumerate(bits))


def mixed_main():
    folder = Path(_env("SIGNOFF_DIR"))
    header = _env("SIGNOFF_HEADER")
    netlist = _env("SIGNOFF_NETLIST")
    vdd = float(_env("SIGNOFF_VDD"))
    root = Path.cwd()
    tap = 0
    target = tap_voltage(tap)
    vvp = root / "build" / "rtl" / "trim_ctrl.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} not found: run make rtl")
    copy_spiceinit(folder)
    shutil.copy(vvp, folder / "trim_ctrl.vvp")

    # the dc search at the same corner
    names = [f"p{tap}_{code}" for code in range(POINTS)]
    run(folder, "table", table_deck(header, netlist, root))
    table = read_scalars(folder / "table.txt", ["vr1"] + names)
    vref_table = [table[name] for name in names]
    check_live(vref_table[RESET], table["vr1"], target, SEARCH_TEMP)
    dc_code, trials = search(vref_table, target, width=WIDTH)
    print(f"dc search: trials {trials}, code {dc_code}", file=sys.stderr)

    # the same search by the logic, on the transistors
    run(folder, "mixed", mixed_deck(header, netlist, root, target))
    record = read_table(folder / "mixed.dat", "time",
                        ["vref", "en", "busy_a", "done_a"] + [f"code{bit}_a" for bit in range(WIDTH)])
    time = record["time"]
    start = int(np.searchsorted(time, TIMES["t_start"]))
    busy = record["busy_a"] > vdd / 2
    done = record["done_a"] > vdd / 2
    if not busy[start + 1:].any() or not done.any():
        raise BenchError("the search never ran: busy or done never rose")
    finished = start + 1 + int(np.argmax(done[start + 1:]))
    searched = code_at(record, int(np.searchsorted(time, time[finished] + SETTLED_BITS)), vdd)
    final = code_at(record, -1, vdd)
    restored_from = int(np.searchsorted(time, TIMES["t_load"] + SETTLED_BITS))
    if code_at(record, int(np.searchsorted(time, TIMES["t_rst_up2"])), vdd) != RESET:
        raise BenchError("the logic's reset did not return the code to its reset value")
    if code_at(record, restored_from, vdd) != searched:
        raise BenchError("load did not restore the searched code")
    end = float(record["vref"][-1])
    figures = [
        ("dc_code", dc_code),
        ("searched_code", searched),
        ("final_code", final),
        ("code_difference", final - dc_code),
        ("search_us", (time[finished] - TIMES["t_start"]) * 1e6),
        ("final_error_pct", (end / target - 1) * 100),
        ("final_against_dc_pct", (end - vref_table[final]) / target * 100),
    ]
    print_figures(figures)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["mixed"]:
            mixed_main()
        elif sys.argv[1:]:
            raise BenchError(f"unknown mode {' '.join(sys.argv[1:])}")
        else:
            main()
    except (BenchError, DataError, MeasureError, TrimError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
