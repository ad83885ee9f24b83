# run in klayout -zz -r layout/ntc_gen.py -rd output=FILE.gds, with KLAYOUT_PATH set to
# the kit's klayout folder so that the SG13_dev library is loaded
import os
import runpy
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import (DBU, RES_LENGTH, RES_PITCH, TRACK_WIDTH, VIA, Drawing,
                  draw_leaf, dummy, mos, nwell, place_rows, tie)
import pya

PORTS = ["vdd", "vss", "pg", "pcas", "ng", "go", "gn", "vbe", "vr2"]

# ota pair split into two fingers each, abba between dummies; tail beside it
PAIR = (2.0, 4.0)
TAIL = (1.06, 5.8)


def mnoa(suffix):
    return mos("mnoa" + suffix, "nmos", *PAIR, "tail", "vr2", "oa")


def mnob(suffix):
    return mos("mnob" + suffix, "nmos", *PAIR, "tail", "vbe", "go")


LOAD = (1.0, 4.0)
MIRROR = (4.0, 8.0)
PCAS = (4.0, 2.0)

MP3A = mos("mp3a", "pmos", *MIRROR, "vdd", "gn", "p3a")
MP3B = mos("mp3b", "pmos", *MIRROR, "p3a", "gn", "p3")
MP4A = mos("mp4a", "pmos", *MIRROR, "vdd", "gn", "p4a")
MP4B = mos("mp4b", "pmos", *MIRROR, "p4a", "gn", "vbe")

ROWS = [
    [tie("ptap1", PAIR[0]), dummy("nmos", *PAIR), mnoa("1"), mnob("1"), mnob("2"),
     mnoa("2"), dummy("nmos", *PAIR), tie("ptap1", PAIR[0]),
     mos("mnt", "nmos", *TAIL, "vss", "ng", "tail"), tie("ptap1", PAIR[0])],
    [tie("ntap1", LOAD[0]), dummy("pmos", *LOAD),
     mos("mpoa", "pmos", *LOAD, "vdd", "oa", "oa"),
     mos("mpob", "pmos", *LOAD, "vdd", "oa", "go"),
     dummy("pmos", *LOAD), tie("ntap1", LOAD[0])],
    [tie("ntap1", MIRROR[0]), dummy("pmos", *MIRROR), MP3A, MP4A,
     dummy("pmos", *MIRROR), tie("ntap1", MIRROR[0])],
    [tie("ntap1", MIRROR[0]), dummy("pmos", *MIRROR), MP4B, MP3B,
     dummy("pmos", *MIRROR), tie("ntap1", MIRROR[0])],
    [tie("ntap1", PCAS[0]), dummy("pmos", *PCAS),
     mos("mpc3", "pmos", *PCAS, "p3", "pcas", "vr2"),
     dummy("pmos", *PCAS), tie("ntap1", PCAS[0])],
]
MIRROR_ROWS = (2, 3)

# q1 in one row, rings shared, a dummy at each end
Q1 = ["dummy", "q1a", "q1b", "q1c", "q1d", "dummy"]
NPN_PITCH = 5.8
NPN_RING = (-3.15, -3.13, 3.15, 3.58)
NPN_TIE_Y = -2.88
NPN_RAIL_Y = 4.3

# r2 folded into three rows, the serpentine entering at vr2 in the top row; inner rows
# hold an odd count so that each row leaves on the side where the next one starts.
# The unit count is the strings script's, so that schematic and drawing keep one count.
STRINGS = runpy.run_path(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..",
                                      "cells", "rhigh_strings.py"))
R2_INNER = round(STRINGS["R2_UNITS"] / 3) | 1
R2_ROWS = [R2_INNER, R2_INNER, STRINGS["R2_UNITS"] - 2 * R2_INNER]
ROW_PITCH = 23.0
PAD_TOP = (RES_LENGTH + 0.15, RES_LENGTH + 0.41)
PAD_BOTTOM = (-0.41, -0.15)

CC_SIZE = 40.0

EXTRA_LAYERS = {"Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
                "TopMetal1": (126, 0)}


def track(draw, y, x1, x2):
    draw.box("Metal2", min(x1, x2) - 0.15, y - TRACK_WIDTH / 2, max(x1, x2) + 0.15,
             y + TRACK_WIDTH / 2)


def q1_row(draw, left, y):
    """The npn13G2 row centred on y; returns where vbe and vss leave it."""
    xs = [left + 3.35 + k * NPN_PITCH for k in range(len(Q1))]
    for name, x in zip(Q1, xs):
        draw.pcell("npn13G2", {}, x, y)

        # collector and base joined on the left
        draw.box("Metal1", x - 0.975, y - 1.26, x - 0.715, y + 1.25)

        # emitter down to the ring on metal2
        draw.box("Metal2", x - 0.3, y + NPN_TIE_Y - 0.2, x + 0.3, y - 0.7)
        draw.square("Via1", x, y + NPN_TIE_Y, VIA)

        if name == "dummy":
            draw.box("Metal1", x - 0.975, y + NPN_TIE_Y, x - 0.715, y - 1.0)
        else:
            draw.box("Metal1", x - 0.2, y + 1.01, x + 0.2, y + NPN_RAIL_Y + 0.15)

    # ring contacts along the bottom of every ring
    x1 = xs[0] + NPN_RING[0]
    x2 = xs[-1] + NPN_RING[2]
    count = int((x2 - x1 - 0.3) / 0.36)
    start = (x1 + x2) / 2 - (count - 1) * 0.36 / 2
    ring_y = y + NPN_TIE_Y
    for index in range(count):
        draw.square("Cont", start + index * 0.36, ring_y, 0.16)
    draw.box("Metal1", x1 + 0.05, ring_y - 0.22, x2 - 0.05, ring_y + 0.22)

    # vbe rail over the active devices
    active = [x for name, x in zip(Q1, xs) if name != "dummy"]
    draw.box("Metal1", active[0] - 0.2, y + NPN_RAIL_Y - 0.15, x2 + 1.0, y + NPN_RAIL_Y + 0.15)
    return {"vbe": (x2 + 0.8, y + NPN_RAIL_Y), "vss": (x2 - 0.3, ring_y)}


def r2_array(draw, left, top):
    """The folded string below top; returns its ends and its vss combs."""
    strips = max(R2_ROWS) + 2
    xs = [left + k * RES_PITCH for k in range(strips)]
    rows_y = [top - RES_LENGTH - 0.61 - k * ROW_PITCH for k in range(len(R2_ROWS))]
    comb_left = (xs[0] - 0.6, xs[0] - 0.3)
    comb_right = (xs[-1] + 1.3, xs[-1] + 1.6)
    rail_y = rows_y[-1] - 1.5

    def pad(x, y, side):
        span = PAD_TOP if side == "top" else PAD_BOTTOM
        return (x + 0.02, y + span[0], x + 0.98, y + span[1])

    entry = None
    for number, (count, y) in enumerate(zip(R2_ROWS, rows_y)):
        for k in range(count + 2):
            draw.pcell("rhigh", {"w": "1u", "l": f"{RES_LENGTH:g}u", "b": "0"}, xs[k], y)

        # units in order of the string, alternating direction from row to row
        units = list(range(1, count + 1))
        if number % 2:
            units = [strips - 1 - k for k in range(1, count + 1)]
        for index in range(count - 1):
            side = "bottom" if index % 2 == 0 else "top"
            a, b = sorted((units[index], units[index + 1]))
            x1, y1, _, y2 = pad(xs[a], y, side)
            draw.box("Metal1", x1, y1, xs[b] + 0.98, y2)
        if number == 0:
            entry = xs[units[0]]
        else:
            # link from the last unit of the row above, bottom pad to top pad
            x = xs[units[0]]
            draw.box("Metal1", x + 0.02, y + PAD_TOP[0], x + 0.98, rows_y[number - 1] + PAD_BOTTOM[1])
        last_side = "bottom" if (count - 1) % 2 == 0 else "top"
        exit_unit = units[-1]

        # dummies, both heads to the combs
        for side in ("top", "bottom"):
            x1, y1, x2, y2 = pad(xs[0], y, side)
            draw.box("Metal1", comb_left[0], y1, x2, y2)
            x1, y1, x2, y2 = pad(xs[count + 1], y, side)
            draw.box("Metal1", x1, y1, comb_right[1], y2)

    # the string's vss end runs over the last row's right dummy into the comb
    x1, y1, _, y2 = pad(xs[exit_unit], rows_y[-1], last_side)
    if last_side != "top" or exit_unit != R2_ROWS[-1]:
        raise RuntimeError("r2's vss end must be the top of the last row's last unit")
    draw.box("Metal1", x1, y1, comb_right[1], y2)

    comb_top = rows_y[0] + PAD_TOP[1]
    for x1, x2 in (comb_left, comb_right):
        draw.box("Metal1", x1, rail_y - 0.15, x2, comb_top)
        draw.via((x1 + x2) / 2, rail_y, 1)
    draw.box("Metal2", comb_left[0], rail_y - 0.15, comb_right[1], rail_y + 0.15)

    return {"vr2": (entry + 0.5, rows_y[0] + (PAD_TOP[0] + PAD_TOP[1]) / 2),
            "comb_x": sum(comb_left) / 2, "rows_y": rows_y, "left": xs[0],
            "right": comb_right[1], "bottom": rail_y}


def draw(layout, cell):
    draw = Drawing(layout, cell)
    for name, spec in EXTRA_LAYERS.items():
        draw.layers[name] = layout.layer(*spec)

    row_ports = [net for net in PORTS if net != "pg"]
    drawn = place_rows(draw, ROWS, row_ports)
    placed, channels, spans, bus_x = (drawn["placed"], drawn["channels"], drawn["spans"],
                                      drawn["bus_x"])
    nwell(draw, placed)
    bus_x["pg"] = max(bus_x.values()) + 1.2
    low = {net: min(spans[net]) for net in row_ports}
    stack_top = max(channels[-1]["tracks"].values()) + 0.5

    # q1 under the ota
    q1 = q1_row(draw, 0.0, -5.2)
    for net, (x, y) in q1.items():
        draw.via(x, y, 1)
        track(draw, y, x, bus_x[net])
        draw.via(bus_x[net], y, 2)
        low[net] = min(low[net], y)

    # r2 to the right of the buses, its top row level with the cascode row
    r2 = r2_array(draw, bus_x["pg"] + 3.0, stack_top)

    # vr2 from the string's entry along vr2's upper track
    vx, vy = r2["vr2"]
    vr2_track = max(spans["vr2"])
    draw.box("Metal2", vx - 0.2, vr2_track, vx + 0.2, vy + 0.2)
    draw.square("Via1", vx, vy, VIA)
    track(draw, vr2_track, bus_x["vr2"], vx)

    # vss from the left comb along vss's lowest track
    vss_track = min(spans["vss"])
    track(draw, vss_track, bus_x["vss"], r2["comb_x"])
    draw.square("Via1", r2["comb_x"], vss_track, VIA)

    # cc over the lower rows of r2, bottom plate (metal5) to go, top plate (topmetal1)
    # to vdd
    cx = r2["left"] + 1.0
    cy = r2["rows_y"][-1]
    draw.pcell("cmim", {"w": f"{CC_SIZE:g}u", "l": f"{CC_SIZE:g}u"}, cx, cy)
    go_y = min(spans["go"])
    draw.box("Metal5", bus_x["go"] - 0.3, go_y - 0.5, cx, go_y + 0.5)
    draw.stack(bus_x["go"], go_y, 3, 5)
    vdd_y = go_y + 3.0
    draw.box("TopMetal1", bus_x["vdd"] - 1.0, vdd_y - 1.0, cx + 2.0, vdd_y + 1.0)
    draw.box("Metal5", bus_x["vdd"] - 0.5, vdd_y - 0.5, bus_x["vdd"] + 0.5, vdd_y + 0.5)
    draw.square("TopVia1", bus_x["vdd"], vdd_y, 0.42)
    draw.stack(bus_x["vdd"], vdd_y, 3, 5)
    low["vdd"] = min(low["vdd"], vdd_y)

    # pg passes the block on its own bus
    pg_y = (placed[MIRROR_ROWS[0]]["y"] + placed[MIRROR_ROWS[0]]["top"]) / 2
    draw.stack(bus_x["pg"], pg_y, 1, 3)
    draw.label(bus_x["pg"], pg_y, "pg")
    low["pg"] = pg_y

    # every port bus from its lowest connection up to the top edge
    top = cell.bbox().top * DBU
    for net in PORTS:
        draw.box("Metal3", bus_x[net] - 0.3, low[net] - 0.3, bus_x[net] + 0.3, top)

    # lower left corner at the origin
    box = cell.bbox()
    cell.transform(pya.Trans(-box.left, -box.bottom))
    shift_x, shift_y = -box.left * DBU, -box.bottom * DBU
    print(f"bbox {box.width() * DBU:.2f} x {box.height() * DBU:.2f} um")
    for net in PORTS:
        print(f"port {net} x = {bus_x[net] + shift_x:.2f}")
    rows_y = [placed[k]["y"] + shift_y for k in MIRROR_ROWS]
    tops = [placed[k]["top"] + shift_y for k in MIRROR_ROWS]
    print(f"mirror rows y = {min(rows_y):.2f} to {max(tops):.2f}")


def main():
    draw_leaf("ntc_gen", globals().get("output"), draw)


main()
