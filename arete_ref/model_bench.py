import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .measure import MeasureError, box_drift_ppm
from .waveform import DataError, read_table

I_REF = 100e-9
R2_TEST = 100e-9
R3_TEST = 200e-9
UNIT = (1.0, 20.0)  # rhigh unit segment, um
BLOCKS = ("core", "bipolar", "resistors", "loop", "live", "whole")
PLACEHOLDER = re.compile(r"\$([A-Z][A-Z0-9_]*)")

UNITS = model.string_units()
POINTS = UNITS["TRIM_POINTS"]
CODES = {"reset": UNITS["TRIM_RESET"], "lowest": 0, "highest": POINTS - 1}


def ladder_nodes(prefix):
    """The ladder's trim points as nodes of a deck, in the order of its ports."""
    return [f"{prefix}{window}_{point}" for window in (0, 1) for point in range(POINTS)
            if (window, point) != (1, POINTS - 1)]


def whole_instances():
    """One reference a tap and code, its select lines tied to the code."""
    lines, names = [], []
    for label, code in CODES.items():
        taps = " ".join("vdd" if point == code else "0" for point in range(POINTS))
        for tap in (0, 1):
            name = f"x{label}{tap}"
            lines.append(f"{name} vdd 0 vdd {'vdd' if tap else '0'} v{label}{tap}\n+ {taps}\n"
                         "+ arete_ref")
            names.append(name)
    return "\n".join(lines), names


class BenchError(RuntimeError):
    pass


def _env(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def _live_state(root, instance):
    """The live state of the benches, moved onto another instance or the top level."""
    text = (root / "benches" / "live_state.sp").read_text()
    lines = [line for line in text.splitlines() if line.startswith(".nodeset")]
    if not lines:
        raise BenchError("benches/live_state.sp holds no nodeset")
    text = "\n".join(lines)
    if instance:
        return text.replace("xdut.", f"{instance}.")
    return text.replace("xdut.xcore.", "").replace("xdut.", "")


def fill_deck(root, name, header, netlist, params=(), fields=()):
    """A deck of benches/ with its .param values set and its placeholders filled in."""
    path = root / "benches" / f"{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"deck {name}: {error}") from None

    for key, value in params:
        pattern = rf"^(\.param\b.*\s){key}=\S+"
        text, count = re.subn(pattern, lambda match: f"{match.group(1)}{key}={value}", text,
                              flags=re.M)
        if count != 1:
            raise BenchError(f"{path} sets .param {key} {count} times, not once")

    fields = dict(fields)
    values = {"HEADER": header, "NETLIST": netlist, "ROOT": str(root), **fields}
    used = set()

    def field(match):
        if match.group(1) not in values:
            raise BenchError(f"{path}: nothing fills ${match.group(1)}")
        used.add(match.group(1))
        return values[match.group(1)]

    text = PLACEHOLDER.sub(field, text)
    if set(fields) - used:
        raise BenchError(f"{path} has no ${', $'.join(sorted(set(fields) - used))}")
    return text


def write_decks(folder, header, netlist, root):
    references, instances = whole_instances()
    fields = {
        "core": {},
        "bipolar": {},
        "resistors": {"LADDER": " ".join(ladder_nodes("w"))},
        "loop": {"LIVE_STATE": _live_state(root, "")},
        "live": {"LADDER": " ".join(ladder_nodes("w")), "LIVE_STATE": _live_state(root, "")},
        "whole": {"REFERENCES": references,
                  "LIVE_STATES": "\n".join(_live_state(root, name) for name in instances)},
    }
    params = {
        "bipolar": [("i_ref", f"{I_REF:g}")],
        "resistors": [("i_r2", f"{R2_TEST:g}"), ("i_r3", f"{R3_TEST:g}")],
    }
    decks = {}
    for name in BLOCKS:
        text = fill_deck(root, f"model_{name}", header, netlist, params.get(name, ()),
                         fields[name])
        decks[name] = folder / f"{name}.sp"
        decks[name].write_text(text)
    return decks


def print_figures(figures):
    """Every figure as name = value, once all are known and finite."""
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def copy_spiceinit(folder):
    """The kit's ngspice set-up beside the decks, which loads its compiled models."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"{spiceinit} not found")
    shutil.copy(spiceinit, folder / ".spiceinit")


def run(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    # singular-matrix warnings on the extracted rhigh bodies, which float at dc, are
    # recovered by gmin stepping and pass
    for pattern in ("Error:", "error:", "Timestep too small"):
        if pattern in text:
            raise BenchError(f"{deck.name}: '{pattern}' in {log}")
    return text


def kit_mismatch(pdk_root):
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / \
        "resistors_mod_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"kit resistor mismatch file: {error}") from None
    block = re.search(r"\.subckt rhigh\b(.*?)\.ends rhigh", text, re.S | re.I)
    if not block:
        raise BenchError(f"{path}: no rhigh subcircuit")
    values = {}
    for name in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"\+{name}\s*=\s*([0-9.eE+-]+)", block.group(1))
        if not match:
            raise BenchError(f"{path}: rhigh has no {name}")
        values[name] = float(match.group(1))
    return values


def tap_share(resistors, code):
    """Each tap's trim point at the code over R3's top, from the ladder deck."""
    rows = []
    for window in (0, 1):
        node = "v3" if (window, code) == (1, POINTS - 1) else f"w{window}_{code}"
        rows.append(resistors[node] / resistors["v3"])
    return np.array(rows)


def parameters(folder, code=CODES["reset"]):
    core = read_table(folder / "core.dat", "temp-sweep", ["vr1", "ipt"])
    bipolar = read_table(folder / "bipolar.dat", "temp-sweep", ["vbea", "vbeb"])
    resistors = read_table(folder / "resistors.dat", "temp-sweep",
                           ["v2", "v3"] + ladder_nodes("w"))
    loop = read_table(folder / "loop.dat", "temp-sweep", ["ipt", "vbe", "vr2"])
    live = read_table(folder / "live.dat", "temp-sweep",
                      ["ipt", "vr1", "vbe", "vr2", "icopyp", "icopyn"])
    temps = core["temp-sweep"]
    for table in (bipolar, resistors, loop, live):
        if not np.allclose(table["temp-sweep"], temps):
            raise BenchError("block sweeps disagree on temperature")

    # liveness of the blocks
    if np.any(core["vr1"] < 0.03) or np.any(np.abs(core["ipt"]) < 30e-9):
        raise BenchError("ptat core dead: V(R1) under 30 mV or I_PTAT under 30 nA")
    for table in (loop, live):
        if np.any(table["vbe"] < 0.4) or np.any(table["vr2"] < 0.4):
            raise BenchError("ntc branch dead: V_BE or V(R2) under 0.4 V")
    if np.any(live["icopyp"] <= 0) or np.any(live["icopyn"] <= 0):
        raise BenchError("an output copy sources no current at the top of R3")

    r1 = core["vr1"] / np.abs(core["ipt"])
    r2 = resistors["v2"] / R2_TEST
    r3 = resistors["v3"] / R3_TEST
    slope = (bipolar["vbeb"] - bipolar["vbea"]) / math.log(2)
    v_os = loop["vr2"] - loop["vbe"]
    i_ntc = live["vr2"] / r2
    i_q1 = I_REF * np.exp((live["vbe"] - bipolar["vbea"]) / slope)
    return model.Parameters(
        temps=temps,
        v_r1=core["vr1"],
        r1=r1,
        r2=r2,
        r3=r3,
        v_be_ref=bipolar["vbea"],
        i_ref=I_REF,
        v_be_slope=slope,
        v_os=v_os,
        k4=i_q1 / i_ntc,
        k_ptat=live["icopyp"] / np.abs(live["ipt"]),
        k_ntc=live["icopyn"] / i_ntc,
        tap_share=tap_share(resistors, code),
        v_r1_leak=live["vr1"] - core["vr1"],
        v_os_leak=live["vr2"] - live["vbe"] - v_os,
    ).check()


def main():
    folder = Path(_env("SIGNOFF_DIR"))
    header = _env("SIGNOFF_HEADER")
    netlist = _env("SIGNOFF_NETLIST")
    corner_temp = float(_env("SIGNOFF_TEMP"))
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    root = Path.cwd()
    copy_spiceinit(folder)

    for deck in write_decks(folder, header, netlist, root).values():
        run(deck)
    p = parameters(folder)

    columns = [f"v{label}{tap}" for label in CODES for tap in (0, 1)]
    whole = read_table(folder / "whole.dat", "temp-sweep", columns)
    if not np.allclose(whole["temp-sweep"], p.temps):
        raise BenchError("whole-circuit sweep disagrees on temperature")
    transistors = {0: whole["vreset0"], 1: whole["vreset1"]}
    for column in columns:
        target = 0.7 if column.endswith("1") else 0.6
        if np.any(np.abs(whole[column] / target - 1) > 0.2):
            raise BenchError(f"whole reference dead at the {target} V tap ({column})")

    # figures at the corner temperature, and the worst over 0-70 c
    if not p.temps[0] <= corner_temp <= p.temps[-1]:
        raise BenchError(f"corner temperature {corner_temp} C is off the sweep")

    def at(values):
        return float(np.interp(corner_temp, p.temps, values))

    figures = []
    for tap in (0, 1):
        predicted = model.vref(p, tap)
        figures.append(("err_pct", model.worst_error_pct(predicted, transistors[tap])))
        figures.append((f"vref{tap}_model_v", at(predicted)))
        figures.append((f"vref{tap}_transistors_v", at(transistors[tap])))
        figures.append((f"drift{tap}_model_ppm_c", box_drift_ppm(p.temps, predicted)))
        figures.append((f"drift{tap}_transistors_ppm_c",
                        box_drift_ppm(p.temps, transistors[tap])))

    # the same model at the end codes of the trim
    for label in ("lowest", "highest"):
        at_code = parameters(folder, CODES[label])
        for tap in (0, 1):
            predicted = model.vref(at_code, tap)
            figures.append((f"err{tap}_{label}_code_pct",
                            model.worst_error_pct(predicted, whole[f"v{label}{tap}"])))
            figures.append((f"vref{tap}_{label}_code_model_v", at(predicted)))

    terms = model.error_terms(p)
    for name in ("pair_excess", "clamp_ptat", "mirror_ptat", "mirror_ntc", "ota_offset",
                 "clamp_ntc", "v_be_mirror"):
        figures.append((f"term_{name}_pct", at(terms[name])))
    figures.append(("ota_offset_mv", at(p.v_os * 1e3)))
    figures.append(("v_r1_leak_uv", at(p.v_r1_leak * 1e6)))
    figures.append(("ota_offset_leak_mv", at(p.v_os_leak * 1e3)))

    # the same model without the clamps' leakage, for the share of the drift they hold
    alone = model.Parameters(**{**p.__dict__, "v_r1_leak": 0.0, "v_os_leak": 0.0}).check()
    figures.append(("drift0_model_without_leak_ppm_c",
                    box_drift_ppm(p.temps, model.vref(alone, 0))))

    ratio, least = model.optimum_r2_r1(p, 0)
    figures.append(("r2_r1_optimum", ratio))
    figures.append(("drift_at_optimum_ppm_c", least))
    figures.append(("r2_r1_netlist", at(p.r2 / p.r1)))

    kit = kit_mismatch(pdk_root)
    unit = model.unit_sigma_pct(*UNIT, kit["smm_rsh"], kit["smm_w"], kit["smm_l"])
    i_p = p.k_ptat * model.i_ptat(p)
    i_n = p.k_ntc * model.i_ntc(p)
    share_ptat = at(i_p / (i_p + i_n))
    figures.append(("unit_sigma_pct", unit))
    for tap in (0, 1):
        units = model.tap_units(UNITS, tap, CODES["reset"])
        figures.append((f"resistor_sigma{tap}_pct",
                        model.resistor_sigma_pct(unit, share_ptat, units, UNITS["R1_UNITS"],
                                                 UNITS["R2_UNITS"])))
    figures.append(("ptat_share", share_ptat))

    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DataError, MeasureError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
