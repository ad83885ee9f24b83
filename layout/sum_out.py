# run in klayout -zz -r layout/sum_out.py -rd output=FILE.gds, with KLAYOUT_PATH set to
# the kit's klayout folder so that the SG13_dev library is loaded
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import Drawing, draw_leaf, dummy, mos, nwell, place_rows, raise_buses, tie

PORTS = ["vdd", "vss", "pg", "pcas", "gn", "top"]

# mirror stacks crossed over two rows, as mp1 and mp2 in ptat_gen
MIRROR = (4.0, 8.0)
MP5A = mos("mp5a", "pmos", *MIRROR, "vdd", "pg", "p5a")
MP5B = mos("mp5b", "pmos", *MIRROR, "p5a", "pg", "p5")
MP6A = mos("mp6a", "pmos", *MIRROR, "vdd", "gn", "p6a")
MP6B = mos("mp6b", "pmos", *MIRROR, "p6a", "gn", "p6")

PCAS = (4.0, 2.0)

ROWS = [
    [tie("ptap1", 1.0)],
    [tie("ntap1", MIRROR[0]), dummy("pmos", *MIRROR), MP5A, MP6A,
     dummy("pmos", *MIRROR), tie("ntap1", MIRROR[0])],
    [tie("ntap1", MIRROR[0]), dummy("pmos", *MIRROR), MP6B, MP5B,
     dummy("pmos", *MIRROR), tie("ntap1", MIRROR[0])],
    [tie("ntap1", PCAS[0]), dummy("pmos", *PCAS),
     mos("mpc5", "pmos", *PCAS, "p5", "pcas", "top"),
     mos("mpc6", "pmos", *PCAS, "p6", "pcas", "top"),
     dummy("pmos", *PCAS), tie("ntap1", PCAS[0])],
]


def draw(layout, cell):
    draw = Drawing(layout, cell)
    drawn = place_rows(draw, ROWS, PORTS)
    nwell(draw, drawn["placed"])
    edge = raise_buses(draw, drawn, PORTS)
    mirror = drawn["placed"][1]["y"], drawn["placed"][2]["top"]
    print("mirror rows y %.2f to %.2f" % mirror)
    print("ports at the top edge: " + ", ".join(f"{net} x={x:.2f}" for net, x in edge.items()))


def main():
    draw_leaf("sum_out", globals().get("output"), draw)


main()
