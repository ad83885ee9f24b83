# run in klayout -zz -r layout/pwrdn.py -rd output=FILE.gds, with KLAYOUT_PATH set to
# the kit's klayout folder so that the SG13_dev library is loaded
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import Drawing, draw_leaf, mos, nwell, place_rows, raise_buses, tie

PORTS = ["vdd", "vss", "en", "pg", "pcas", "ncas", "ng", "gn", "dc2", "sb1"]

CLAMP = (0.5, 0.5)

ROWS = [
    [tie("ptap1", 1.0),
     mos("mni", "nmos", 0.15, 0.13, "vss", "en", "enb"),
     mos("mncng", "nmos", 0.15, 0.13, "vss", "enb", "ng"),
     mos("mncnc", "nmos", 0.15, 0.13, "vss", "enb", "ncas"),
     mos("mnsw", "nmos", 1.0, 0.13, "vss", "en", "sb1"),
     tie("ptap1", 1.0)],
    [tie("ntap1", 1.0),
     mos("mpi", "pmos", 0.15, 0.5, "vdd", "en", "enb"),
     mos("mpcpg", "pmos", *CLAMP, "vdd", "en", "pg"),
     mos("mpcpc", "pmos", *CLAMP, "vdd", "en", "pcas"),
     mos("mpcgn", "pmos", *CLAMP, "vdd", "en", "gn"),
     mos("mpsw", "pmos", 0.5, 0.5, "pg", "enb", "dc2"),
     tie("ntap1", 1.0)],
]


def draw(layout, cell):
    draw = Drawing(layout, cell)
    drawn = place_rows(draw, ROWS, PORTS)
    nwell(draw, drawn["placed"])
    edge = raise_buses(draw, drawn, PORTS)
    print("ports at the top edge: " + ", ".join(f"{net} x={x:.2f}" for net, x in edge.items()))


def main():
    draw_leaf("pwrdn", globals().get("output"), draw)


main()
