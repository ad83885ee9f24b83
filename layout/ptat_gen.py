# run in klayout -zz -r layout/ptat_gen.py -rd output=FILE.gds, with KLAYOUT_PATH set to
# the kit's klayout folder so that the SG13_dev library is loaded
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import (RES_LENGTH, RES_PITCH, STACK_PAD, VIA, Drawing, draw_leaf, dummy,
                  mos, nwell, place_rows, raise_buses, tie)

PORTS = ["vdd", "vss", "pg", "pcas", "ncas", "ng", "dc2", "sb1", "ncas2"]


# pair in common centroid, mn1 in the middle of the eight mn2 units, ringed by dummies
PAIR = (8.5, 5.8)
CAS = (4.25, 5.8)


def pair_row(units):
    return ([tie("ptap1", PAIR[0]), dummy("nmos", *PAIR)] + units
            + [dummy("nmos", *PAIR), tie("ptap1", PAIR[0])])


def mn2(suffix):
    return mos("mn2" + suffix, "nmos", *PAIR, "ns", "ng", "d2")


MN1 = mos("mn1", "nmos", *PAIR, "vss", "ng", "ng")
EDGE = [dummy("nmos", *PAIR) for _ in range(3)]

# cascodes, each diode in the middle of the six units it biases
CASCODES = [mos("mnc2" + suffix, "nmos", *CAS, "d2", "ncas", "dc2b") for suffix in "abcdef"]
MNX = mos("mnx", "nmos", 3.8, CAS[1], "ng", "ncas", "ncas")
UPPER = [mos("mnd2" + suffix, "nmos", *CAS, "dc2b", "ncas2", "dc2") for suffix in "abcdef"]
MNX2 = mos("mnx2", "nmos", 3.0, CAS[1], "ncas", "ncas2", "ncas2")

# pmos mirror, the two stacks crossed over two rows
MIRROR = (4.0, 8.0)
MP1A = mos("mp1a", "pmos", *MIRROR, "vdd", "pg", "pa1")
MP1B = mos("mp1b", "pmos", *MIRROR, "pa1", "pg", "pa")
MP2A = mos("mp2a", "pmos", *MIRROR, "vdd", "pg", "pb1")
MP2B = mos("mp2b", "pmos", *MIRROR, "pb1", "pg", "pb")

PCAS = (4.0, 2.0)
BIAS = (1.0, 10.0)
MPB1 = ["vdd", "pb1a", "pb1b", "pb1c", "pb1d", "pb1e", "pcas"]

ROWS = [
    pair_row(EDGE),
    pair_row([mn2("a"), mn2("b"), mn2("c")]),
    pair_row([mn2("d"), MN1, mn2("e")]),
    pair_row([mn2("f"), mn2("g"), mn2("h")]),
    pair_row(EDGE),
    [tie("ptap1", CAS[0]), dummy("nmos", *CAS)] + CASCODES[:3] + [MNX] + CASCODES[3:]
    + [dummy("nmos", *CAS), tie("ptap1", CAS[0]),
       mos("mnb1", "nmos", 4.25, 5.8, "sb1", "ng", "pcas"), tie("ptap1", CAS[0])],
    [tie("ptap1", CAS[0]), dummy("nmos", *CAS)] + UPPER[:3]
    + [tie("ptap1", CAS[0]), MNX2, tie("ptap1", CAS[0])] + UPPER[3:]
    + [dummy("nmos", *CAS), tie("ptap1", CAS[0])],
    [tie("ntap1", MIRROR[0]), dummy("pmos", *MIRROR), MP1A, MP2A,
     dummy("pmos", *MIRROR), tie("ntap1", MIRROR[0])],
    [tie("ntap1", MIRROR[0]), dummy("pmos", *MIRROR), MP2B, MP1B,
     dummy("pmos", *MIRROR), tie("ntap1", MIRROR[0])],
    [tie("ntap1", PCAS[0]), dummy("pmos", *PCAS),
     mos("mpc1", "pmos", *PCAS, "pa", "pcas", "pg"),
     mos("mpc2", "pmos", *PCAS, "pb", "pcas", "ncas2"),
     dummy("pmos", *PCAS), tie("ntap1", PCAS[0])],
    [tie("ntap1", BIAS[0])]
    + [mos(f"mpb1{suffix}", "pmos", *BIAS, MPB1[index], "pcas", MPB1[index + 1])
       for index, suffix in enumerate("abc")] + [tie("ntap1", BIAS[0])],
    [tie("ntap1", BIAS[0])]
    + [mos(f"mpb1{suffix}", "pmos", *BIAS, MPB1[index + 3], "pcas", MPB1[index + 4])
       for index, suffix in enumerate("def")] + [tie("ntap1", BIAS[0])],
]

R1_UNITS = 21


def draw(layout, cell):
    draw = Drawing(layout, cell)
    drawn = place_rows(draw, ROWS, PORTS, extra_buses=["ns"])
    placed, spans, bus_x = drawn["placed"], drawn["spans"], drawn["bus_x"]
    nwell(draw, placed)

    # r1 string beside the buses, one dummy unit at each end
    r1_x = max(bus_x.values()) + 3.0
    r1_y = placed[1]["y"]
    strip_x = [r1_x + k * RES_PITCH for k in range(R1_UNITS + 2)]
    for sx in strip_x:
        draw.pcell("rhigh", {"w": "1u", "l": f"{RES_LENGTH:g}u", "b": "0"}, sx, r1_y)
    top_pad = (r1_y + RES_LENGTH + 0.15, r1_y + RES_LENGTH + 0.41)
    bottom_pad = (r1_y - 0.41, r1_y - 0.15)
    units = strip_x[1:-1]
    for k in range(R1_UNITS - 1):
        pads = top_pad if k % 2 == 0 else bottom_pad
        draw.box("Metal1", units[k] + 0.02, pads[0], units[k + 1] + 0.98, pads[1])

    # dummies shorted to vss by a metal1 loop beside each
    first, last = strip_x[0], strip_x[-1]
    loop = r1_y - 1.5
    draw.box("Metal1", first - 0.6, loop - 0.15, first - 0.3, top_pad[1])
    draw.box("Metal1", first - 0.6, top_pad[0], first + 0.98, top_pad[1])
    draw.box("Metal1", first - 0.6, bottom_pad[0], units[0] + 0.98, bottom_pad[1])
    draw.box("Metal1", last + 1.3, loop - 0.15, last + 1.6, top_pad[1])
    draw.box("Metal1", last + 0.02, top_pad[0], last + 1.6, top_pad[1])
    draw.box("Metal1", last + 0.02, bottom_pad[0], last + 1.6, bottom_pad[1])
    draw.via(first - 0.45, loop, 1)
    draw.via(last + 1.45, loop, 1)
    draw.box("Metal2", first - 0.6, loop - 0.15, last + 1.6, loop + 0.15)

    # r1's two ends to their buses on metal4
    ends = {"vss": (first - 0.45, loop), "ns": (units[-1] + 0.5, r1_y + RES_LENGTH + 1.2)}
    nx, ny = ends["ns"]
    draw.box("Metal1", nx - 0.3, top_pad[0], nx + 0.3, ny + 0.15)
    draw.via(nx, ny, 1)
    for net, (ex, ey) in ends.items():
        draw.stack(ex, ey, 2, 4)
        # vss lands on its lowest track, ns on its highest, so the two never cross
        by = spans[net][0] if net == "vss" else spans[net][-1]
        draw.box("Metal4", ex - 0.3, min(ey, by) - 0.3, ex + 0.3, max(ey, by) + 0.3)
        draw.box("Metal4", bus_x[net] - 0.3, by - 0.3, ex + 0.3, by + 0.3)
        draw.square("Via3", bus_x[net], by, VIA)
        draw.square("Metal3", bus_x[net], by, STACK_PAD)

    raise_buses(draw, drawn, PORTS)


def main():
    draw_leaf("ptat_gen", globals().get("output"), draw)


main()
