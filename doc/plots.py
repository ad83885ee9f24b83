#!/usr/bin/env python3
"""Draws the datasheet curves from the runs of `make plots` (its folder is the argument)."""
import csv
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from arete_ref.waveform import read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LEAVES = {"ptat_gen", "ntc_gen", "sum_out", "trim_ladder", "startup", "pwrdn"}
TAPS = ((0, 0.6, "-"), (1, 0.7, "--"))
SIZE = (5, 3.2)
DPI = 100


class PlotError(RuntimeError):
    pass


def _git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def revision():
    commit = _git("rev-parse", "--short", "HEAD")

    # the plots themselves are rewritten by this script, so they don't mark the tree
    changes = _git("status", "--porcelain", "--untracked-files=no", "--", ".",
                   ":(exclude)doc/*.png")
    return f"{commit}, tree with changes" if changes else commit


def netlist(run):
    """What was simulated, from the header of a run's cell file."""
    cells = sorted(run.glob("spec/*/*/cells.spice"))
    if not cells:
        raise PlotError(f"{run}: no cells.spice, the run did not simulate")
    extracted = set()
    for path in cells:
        with open(path, encoding="ascii") as handle:
            for line in handle:
                if line.startswith("*") and line.rstrip().endswith(", extracted by Magic"):
                    extracted.add(line[1:].split(",")[0].strip())
    if extracted == LEAVES:
        return "every block extracted"
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(sorted(extracted))}, other blocks schematic"


def figures(run, row):
    """Values of one row of a run, keyed by sel."""
    values = {}
    with open(run / "spec" / "values.csv", encoding="ascii", newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] != row:
                continue
            corner, _, setting = entry["where"].partition(" ")
            if not setting.startswith("sel="):
                continue
            values[int(setting[4:])] = float(entry["value"])
    if set(values) != {0, 1}:
        raise PlotError(f"{run}: row {row} lacks a tap, found sel {sorted(values)}")
    return values


def variant(runs, bench, corner, sel):
    folder = runs / f"{bench}.{corner}" / "spec" / bench / f"{corner}_sel_{sel}"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run, make plots runs it")
    return folder


def source(runs, benches):
    labels = {netlist(runs / f"{bench}.{corner}") for bench in benches for corner in CORNERS}
    if len(labels) != 1:
        raise PlotError(f"runs of {', '.join(benches)} differ in netlist: {sorted(labels)}")
    return labels.pop()


def tap_handles(axes, prefix=""):
    """The corners' legend entries, then one black line style a tap."""
    handles, _ = axes.get_legend_handles_labels()
    return handles + [Line2D([], [], color="k", linestyle=style, label=f"{prefix}{tap} V tap")
                      for _, tap, style in TAPS]


def footer(figure, text):
    figure.text(0.01, 0.012, text, fontsize=6, color="0.35", ha="left", va="bottom")


def finish(figure, name, text):
    footer(figure, text)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(OUT / name)
    plt.close(figure)


def vref_at_typical(runs, stamp):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for sel, tap, style in TAPS:
        folder = variant(runs, "vref", "tt", sel)
        for stem, label in (("temp_lo", "1.08 V"), ("temp_mid", "1.2 V"), ("temp_hi", "1.32 V")):
            table = read_table(folder / f"{stem}.dat", "temp-sweep", ["vref"])
            axes.plot(table["temp-sweep"], (table["vref"] / tap - 1) * 100, linestyle=style,
                      label=f"{tap} V tap, {label}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF error against tap (%)")
    axes.set_title("VREF over temperature and supply, tt", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    finish(figure, "vref_temperature.png", stamp(("vref",)))


def vref_at_corners(runs, stamp):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        drift = figures(runs / f"vref.{corner}", "drift")
        for sel, tap, style in TAPS:
            table = read_table(variant(runs, "vref", corner, sel) / "temp_mid.dat",
                               "temp-sweep", ["vref"])
            axes.plot(table["temp-sweep"], (table["vref"] / tap - 1) * 100,
                      color=COLORS[corner], linestyle=style)
        axes.plot([], [], color=COLORS[corner],
                  label=f"{corner}, {drift[0]:.1f} / {drift[1]:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF error against tap (%)")
    axes.set_title("VREF over temperature at each corner's supply", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(handles=tap_handles(axes), fontsize=6, ncol=2)
    finish(figure, "vref_corners.png", stamp(("vref",)))


def transient(runs, stamp, bench, row, trigger, title, name):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        settle = figures(runs / f"{bench}.{corner}", row)
        for sel, _, style in TAPS:
            table = read_table(variant(runs, bench, corner, sel) / f"{bench}.dat", "time",
                               ["vref", trigger])
            axes.plot(table["time"] * 1e6, table["vref"], color=COLORS[corner],
                      linestyle=style)
        axes.plot(table["time"] * 1e6, table[trigger], color=COLORS[corner], linestyle=":",
                  linewidth=0.8)
        axes.plot([], [], color=COLORS[corner],
                  label=f"{corner}, settles in {settle[0]:.1f} / {settle[1]:.1f} us")
    axes.set_xlim(0, 100)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"{title}, 1 pF load", fontsize=9)
    axes.grid(True, alpha=0.3)
    handles = tap_handles(axes, "vref, ")
    handles.append(Line2D([], [], color="k", linestyle=":", linewidth=0.8, label=trigger))
    axes.legend(handles=handles, fontsize=6, loc="lower right")
    finish(figure, name, stamp((bench,)))


def psrr_against_frequency(runs, stamp):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        at_1khz = figures(runs / f"psrr.{corner}", "psrr")
        for sel, _, style in TAPS:
            table = read_table(variant(runs, "psrr", corner, sel) / "psrr_sweep.dat",
                               "frequency", ["gain"])
            axes.semilogx(table["frequency"], -20 * np.log10(table["gain"]),
                          color=COLORS[corner], linestyle=style)
        axes.plot([], [], color=COLORS[corner],
                  label=f"{corner}, {at_1khz[0]:.1f} / {at_1khz[1]:.1f} dB at 1 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection, 1 pF load", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(handles=tap_handles(axes), fontsize=6)
    finish(figure, "psrr.png", stamp(("psrr",)))


def noise_density(runs, commit):
    run = runs / "noise.tt"
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for sel, tap, style in TAPS:
        # --at names the folder by the value as given, 0 or 0.0
        found = [run / "spec" / "noise" / f"tt_sel_{sel}{suffix}" for suffix in ("", ".0")]
        found = [folder for folder in found if folder.is_dir()]
        if len(found) != 1:
            raise PlotError(f"{run}: no single noise run at sel {sel}, make plots runs it")
        folder = found[0]
        table = read_table(folder / "noise.dat", "frequency", ["onoise_spectrum"])
        axes.loglog(table["frequency"], table["onoise_spectrum"] * 1e9, color="k",
                    linestyle=style, label=f"{tap} V tap")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.set_title("Output noise density, tt, 1 pF load", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6)
    finish(figure, "noise.png", f"make plots on revision {commit}: {netlist(run)}")


def layout(runs, commit):
    image = plt.imread(runs / "arete_ref_layout.png")
    height, width = image.shape[:2]
    # twice the width of the other plots, so that the leaves' names can be read
    figure = plt.figure(figsize=(2 * SIZE[0], 2 * SIZE[0] * height / width), dpi=DPI)
    axes = figure.add_axes((0, 0.04, 1, 0.96))
    axes.imshow(image, interpolation="antialiased")
    axes.set_axis_off()
    footer(figure, f"make floorplan on revision {commit}: build/layout/arete_ref.gds drawn by make layout")
    figure.savefig(OUT / "arete_ref_layout.png")
    plt.close(figure)


def main(argv):
    if len(argv) not in (2, 3) or argv[2:] not in ([], ["layout"]):
        raise SystemExit("usage: doc/plots.py RUNS [layout] (the folder of make plots)")
    runs = Path(argv[1])
    commit = revision()
    if argv[2:] == ["layout"]:
        layout(runs, commit)
        return

    def stamp(benches):
        return f"make plots on revision {commit}: {source(runs, benches)}"

    vref_at_typical(runs, stamp)
    vref_at_corners(runs, stamp)
    transient(runs, stamp, "wake", "wake_enable", "en", "Wake from enable", "wake_enable.png")
    transient(runs, stamp, "ramp", "wake_supply", "vdd", "Wake from the supply ramp",
              "wake_supply.png")
    psrr_against_frequency(runs, stamp)
    noise_density(runs, commit)


if __name__ == "__main__":
    main(sys.argv)
