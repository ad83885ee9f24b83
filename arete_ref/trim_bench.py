import shutil
import sys
from pathlib import Path

import numpy as np

from . import model
from .model_bench import BenchError, _env, copy_spiceinit, print_figures
from .model_bench import run as run_deck
from .measure import MeasureError, check_live, check_live_sweep, tap_voltage, vref_range
from .trim import TrimError, search
from .waveform import DataError, read_scalars, read_table

SEARCH_TEMP = 27.0
TEMPS = "0 70 17.5"
SUPPLY_ENDS = (1.08, 1.32)
# v(r1) does not depend on the code; another mismatch draw moves it by about half a
# millivolt, and echo prints it to 0.1 uV
SAME_SAMPLE_V = 2e-6
UNITS = model.string_units()
POINTS = UNITS["TRIM_POINTS"]
RESET = UNITS["TRIM_RESET"]
WIDTH = POINTS.bit_length() - 1

# the reference as the radio wires it, its select lines from a static code; the
# controller's target and comparison are the bench's own, outside the ip
CIRCUIT = """vsup vdd 0 dc {vdd}
een en_src 0 vdd 0 1
ren en_src en 10k
esel sel_src 0 vdd 0 {sel}
rsel sel_src sel 10k
xdut vdd 0 en sel vref
+ TAPS
+ arete_ref
cload vref 0 1p
.include ROOT/benches/trim_code.sp
.param sel=0 code=RESET
.include ROOT/benches/live_state.sp
"""

# the mux carries no dc current, so one operating point gives every trim point of both
# windows, which is the vref that each code would select at each tap
TABLE = """trim: trim points of both windows at 27 c
CIRCUIT
.control
set num_threads=1
dc temp SEARCH SEARCH 1
let vr1 = v(xdut.xcore.xptat.ns)
echo "vr1 = $&vr1" > table.txt
POINTS
.endc
.end
"""

# VREF through the mux at each tap's code: at 27 c, then over temperature at both supply
# ends, each sweep from a reset circuit as in the vref bench
FOUND_TAP = """alterparam sel = SEL
alterparam code = CODE
reset
dc temp SEARCH SEARCH 1
let vr1 = v(xdut.xcore.xptat.ns)
let point = POINT
echo "vrefSEL = $&vref" >> found.txt
echo "vr1SEL = $&vr1" >> found.txt
echo "pointSEL = $&point" >> found.txt
reset
alter vsup dc = LOW
dc temp TEMPS
let vr1 = v(xdut.xcore.xptat.ns)
wrdata tapSEL_lo.dat vref vr1
reset
alter vsup dc = HIGH
dc temp TEMPS
let vr1 = v(xdut.xcore.xptat.ns)
wrdata tapSEL_hi.dat vref vr1
"""

FOUND = """trim: vref at each tap's code found, over temperature and supply
CIRCUIT
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
echo "" > found.txt
TAPS_FOUND
.endc
.end
"""


def point_node(window, code):
    if (window, code) == (1, POINTS - 1):
        return "v(xdut.xcore.top)"
    return f"v(xdut.xcore.xtrim.w{window}_{code})"


def deck(template, header, netlist, root, extra=()):
    taps = " ".join(f"tap{point}" for point in range(POINTS))
    circuit = (CIRCUIT.replace("TAPS", taps).replace("ROOT", str(root))
               .replace("RESET", str(RESET)))
    text = template.replace("CIRCUIT", circuit)
    for key, value in extra:
        text = text.replace(key, value)
    text = text.replace("SEARCH", f"{SEARCH_TEMP:g}")
    title, rest = text.split("\n", 1)
    includes = [f".include {header}", f".include {netlist}",
                f".include {root / 'cells' / 'arete_ref.sp'}"]
    return "\n".join([title] + includes + [rest])


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    run_deck(path)


def main():
    folder = Path(_env("SIGNOFF_DIR"))
    header = _env("SIGNOFF_HEADER")
    netlist = _env("SIGNOFF_NETLIST")
    root = Path.cwd()
    copy_spiceinit(folder)

    # vref of every code of both taps at 27 c and the corner's supply
    names = [f"p{window}_{code}" for window in (0, 1) for code in range(POINTS)]
    points = "\n".join(f"let p{window}_{code} = {point_node(window, code)}\n"
                       f"echo \"p{window}_{code} = $&p{window}_{code}\" >> table.txt"
                       for window in (0, 1) for code in range(POINTS))
    run(folder, "table", deck(TABLE, header, netlist, root, [("POINTS", points)]))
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
    blocks = "\n".join(FOUND_TAP.replace("SEL", str(tap)).replace("CODE", str(codes[tap]))
                       .replace("POINT", point_node(tap, codes[tap])) for tap in (0, 1))
    run(folder, "found", deck(FOUND, header, netlist, root, [
        ("TAPS_FOUND", blocks), ("TEMPS", TEMPS),
        ("LOW", f"{SUPPLY_ENDS[0]:g}"), ("HIGH", f"{SUPPLY_ENDS[1]:g}")]))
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


# trim_ctrl in icarus through d_cosim drives the mux of the whole reference: wake with
# the reset code, a search against the controller's comparison, the code stored when done
# rises, then power-down, a reset of the logic, a restore by load and a second wake
MIXED = """trim: trim_ctrl driving the reference through a wake, a search and a restore
.include HEADER
.include NETLIST
.include ROOT/cells/arete_ref.sp
* the compiled logic sits beside the deck, because ngspice lowercases the model line and
* with it any path in sim_args
.model trim_logic d_cosim simulation="ivlng" sim_args=["trim_ctrl.vvp"]
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model clock d_osc cntl_array=[-1 1] freq_array=[50meg 50meg]
.model store d_dff

vsup vdd 0 dc {vdd}
ven en_src 0 pwl(0 0 EN_UP 0 EN_UP1 {vdd} EN_DOWN {vdd} EN_DOWN1 0 EN_UP2 0 EN_UP21 {vdd})
ren en_src en 10k
rsel sel 0 10k
xdut vdd 0 en sel vref
+ TAP_PINS
+ arete_ref
cload vref 0 1p

* the radio controller: clock, reset, start and load pulses, its comparison of vref
* against the target, and the code it stores when done rises
aclock 0 clk clock
vrst rst_src 0 pwl(0 0 RST_UP 0 RST_UP1 {vdd} RST_DOWN {vdd} RST_DOWN1 0 RST_UP2 0 RST_UP21 {vdd})
vstart start_src 0 pwl(0 0 START 0 START1 {vdd} START2 {vdd} START3 0)
vload load_src 0 pwl(0 0 LOAD 0 LOAD1 {vdd} LOAD2 {vdd} LOAD3 0)
bcompare above_src 0 v = {vdd} * (0.5 + 0.5 * tanh((v(vref) - TARGET) / 20u))
abridge [rst_src start_src load_src above_src] [rst_n start load above] to_digital
astore4 code4 done zero zero stored4 stored4b store
astore3 code3 done zero zero stored3 stored3b store
astore2 code2 done zero zero stored2 stored2b store
astore1 code1 done zero zero stored1 stored1b store
astore0 code0 done zero zero stored0 stored0b store
azero zero pulldown
.model pulldown d_pulldown

atrim [clk rst_n load stored4 stored3 stored2 stored1 stored0 start above]
+ [busy done code4 code3 code2 code1 code0 TAP_BITS] trim_logic

* select lines through the logic's output resistance
atap [TAP_BITS] [TAP_LINES] to_analog
TAP_RESISTORS
astate [busy done code4 code3 code2 code1 code0] [busy_a done_a code4_a code3_a code2_a code1_a code0_a] to_analog

.include ROOT/benches/live_state.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vref en busy_a done_a code4_a code3_a code2_a code1_a code0_a
* gmin stays on every internal node of the kit's compiled resistors in a transient, and at
* the default 1e-12 S the 358 units of r3 lose 0.4 nA at 70 c, so the record would end
* 0.1 % below the operating point; the operating points keep the default, which converges
option gmin=1e-15
tran 0.1u STOP 0 0.2u

* event breakpoints repeat time points, so the record goes out on an even grid
linearize vref en busy_a done_a code4_a code3_a code2_a code1_a code0_a
wrdata mixed.dat vref en busy_a done_a code4_a code3_a code2_a code1_a code0_a
.endc
.end
"""

TIMES = {
    "RST_UP": 5e-6, "EN_UP": 20e-6, "START": 150e-6, "EN_DOWN": 380e-6, "RST_DOWN": 385e-6,
    "RST_UP2": 395e-6, "LOAD": 400e-6, "EN_UP2": 410e-6, "STOP": 650e-6,
}
EDGE = 1e-9
PULSE = 30e-9
CODE_TOLERANCE = 0.1
SETTLED_BITS = 1e-6


def mixed_deck(header, netlist, root, target):
    taps = [f"tap{point}" for point in range(POINTS)]
    bits = " ".join(f"t{point}" for point in reversed(range(POINTS)))
    lines = " ".join(f"tap_out{point}" for point in reversed(range(POINTS)))
    resistors = "\n".join(f"rtap{point} tap_out{point} tap{point} 1k" for point in range(POINTS))
    text = (MIXED.replace("HEADER", header).replace("NETLIST", netlist)
            .replace("ROOT", str(root)).replace("TAP_PINS", " ".join(taps))
            .replace("TAP_BITS", bits).replace("TAP_LINES", lines)
            .replace("TAP_RESISTORS", resistors).replace("TARGET", f"{target:g}"))
    times = dict(TIMES)
    for key in ("RST_UP", "EN_UP", "EN_DOWN", "RST_DOWN", "RST_UP2", "EN_UP2"):
        times[key + "1"] = times[key] + EDGE
    for key in ("START", "LOAD"):
        times[key + "1"] = times[key] + EDGE
        times[key + "2"] = times[key] + PULSE
        times[key + "3"] = times[key] + PULSE + EDGE
    for key in sorted(times, key=len, reverse=True):
        text = text.replace(key, f"{times[key]:.9g}")
    return text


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
    points = "\n".join(f"let p{tap}_{code} = {point_node(tap, code)}\n"
                       f"echo \"p{tap}_{code} = $&p{tap}_{code}\" >> table.txt"
                       for code in range(POINTS))
    run(folder, "table", deck(TABLE, header, netlist, root, [("POINTS", points)]))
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
    start = int(np.searchsorted(time, TIMES["START"]))
    busy = record["busy_a"] > vdd / 2
    done = record["done_a"] > vdd / 2
    if not busy[start + 1:].any() or not done.any():
        raise BenchError("the search never ran: busy or done never rose")
    finished = start + 1 + int(np.argmax(done[start + 1:]))
    searched = code_at(record, int(np.searchsorted(time, time[finished] + SETTLED_BITS)), vdd)
    final = code_at(record, -1, vdd)
    restored_from = int(np.searchsorted(time, TIMES["LOAD"] + SETTLED_BITS))
    if code_at(record, int(np.searchsorted(time, TIMES["RST_UP2"])), vdd) != RESET:
        raise BenchError("the logic's reset did not return the code to its reset value")
    if code_at(record, restored_from, vdd) != searched:
        raise BenchError("load did not restore the searched code")
    end = float(record["vref"][-1])
    figures = [
        ("dc_code", dc_code),
        ("searched_code", searched),
        ("final_code", final),
        ("code_difference", final - dc_code),
        ("search_us", (time[finished] - TIMES["START"]) * 1e6),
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
