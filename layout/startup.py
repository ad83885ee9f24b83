# run in klayout -zz -r layout/startup.py -rd output=FILE.gds, with KLAYOUT_PATH set to
# the kit's klayout folder so that the SG13_dev library is loaded
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import STACK_PAD, VIA, Drawing, draw_leaf, mos, nwell, place_rows, raise_buses, tie

PORTS = ["vdd", "vss", "en", "pg", "ncas2", "gn", "vr2"]

LONG = (0.15, 10.0)
STACK = ["vdd", "e5", "e4", "e3", "e2", "e1", "e"]
MPE = [mos(f"mpe{suffix}", "pmos", *LONG, STACK[index], "pg", STACK[index + 1])
       for index, suffix in enumerate("fedcba")]

ROWS = [
    [tie("ptap1", 1.0),
     mos("mni", "nmos", 0.15, 0.13, "vss", "en", "enb"),
     mos("mnc", "nmos", 0.15, 0.13, "vss", "enb", "live"),
     mos("mnd", "nmos", 0.15, 0.13, "vss", "e", "live"),
     mos("mne", "nmos", 0.3, 0.13, "vss", "vr2", "e"),
     tie("ptap1", 1.0)],
    [tie("ntap1", 1.0),
     mos("mpi", "pmos", 0.15, 0.5, "vdd", "en", "enb"),
     mos("mpj2", "pmos", 0.5, 0.5, "j1", "enb", "ncas2"),
     mos("mpj1", "pmos", 0.15, 4.0, "vdd", "live", "j1"),
     mos("mpt", "pmos", 1.0, 0.5, "pg", "live", "gn"),
     mos("mpub", "pmos", 1.0, 8.0, "vdd", "pg", "u1"),
     mos("mpua", "pmos", 1.0, 8.0, "u1", "pg", "live"),
     tie("ntap1", 1.0)],
    [tie("ntap1", 1.0)] + MPE[:3] + [tie("ntap1", 1.0)],
    [tie("ntap1", 1.0)] + MPE[3:] + [tie("ntap1", 1.0)],
]

# cl, a 10u x 10u cmim; its first terminal in the schematic, live, is the top plate
CAP = 10.0
PLATE = 0.6
EXTRA_LAYERS = {"Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}


def capacitor(draw, drawn, x, y):
    for name, spec in EXTRA_LAYERS.items():
        draw.layers[name] = draw.layout.layer(*spec)
    draw.pcell("cmim", {"w": f"{CAP:g}u", "l": f"{CAP:g}u"}, x, y)
    bus_x, spans = drawn["bus_x"], drawn["spans"]
    right = x + CAP + PLATE

    # bottom plate to the vss bus on metal5
    low = y + 1.0
    assert min(spans["vss"]) - 0.3 < low - 0.3
    draw.box("Metal5", right - 0.5, low - 0.6, bus_x["vss"] + 0.3, low + 0.6)

    # top plate over the plate's edge to an island of metal5, then to the live bus
    high = y + CAP / 2
    assert min(spans["live"]) < high < max(spans["live"])
    island = right + 1.2
    draw.box("TopMetal1", x - 0.04, y - 0.04, island + 0.9, y + CAP + 0.04)
    draw.square("TopVia1", island, high, 0.42)
    draw.box("Metal5", island - 0.5, high - 0.5, bus_x["live"] + 0.3, high + 0.5)

    for net, ty in (("vss", low), ("live", high)):
        draw.stack(bus_x[net], ty, 3, 5)


def draw(layout, cell):
    draw = Drawing(layout, cell)
    drawn = place_rows(draw, ROWS, PORTS, extra_buses=["live"])
    nwell(draw, drawn["placed"])
    capacitor(draw, drawn, 2.0, drawn["placed"][1]["y"] - 4.0)
    edge = raise_buses(draw, drawn, PORTS)
    print("ports at the top edge: " + ", ".join(f"{net} x={x:.2f}" for net, x in edge.items()))


def main():
    draw_leaf("startup", globals().get("output"), draw)


main()
