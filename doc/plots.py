#!/usr/bin/env python3
"""Draws the datasheet curves from the typical-corner runs of `make plots`."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from arete_ref.waveform import read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
OUT = ROOT / "doc"


def vref_against_temperature():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for sel, tap in ((0, 0.6), (1, 0.7)):
        folder = RUNS / "arete_ref.sim.vref" / "spec" / "vref" / f"tt_sel_{sel}"
        for stem, label in (("temp_lo", "1.08 V"), ("temp_mid", "1.2 V"), ("temp_hi", "1.32 V")):
            table = read_table(folder / f"{stem}.dat", "temp-sweep", ["vref"])
            axes.plot(table["temp-sweep"], (table["vref"] / tap - 1) * 100,
                      label=f"{tap} V tap, {label}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF error against tap (%)")
    axes.set_title("VREF over temperature, tt, extracted PTAT core")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(OUT / "vref_temperature.png")


def wake_from_enable():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for sel in (0, 1):
        folder = RUNS / "arete_ref.sim.wake" / "spec" / "wake" / f"tt_sel_{sel}"
        table = read_table(folder / "wake.dat", "time", ["vref", "en"])
        axes.plot(table["time"] * 1e6, table["vref"], label=f"vref, sel = {sel}")
    axes.plot(table["time"] * 1e6, table["en"], "k:", label="en")
    axes.set_xlim(0, 120)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("wake from enable, tt, 1 pF load, extracted PTAT core")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "wake_enable.png")


if __name__ == "__main__":
    vref_against_temperature()
    wake_from_enable()
