# run in klayout -zz -r layout/trim_ladder.py -rd output=FILE.gds, with KLAYOUT_PATH set to
# the kit's klayout folder so that the SG13_dev library is loaded
import os
import re
import runpy
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import RES_LENGTH, RES_PITCH, VIA, Drawing, draw_leaf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the trim point count and the quarter are the strings script's, as the schematic's
STRINGS = runpy.run_path(os.path.join(ROOT, "cells", "rhigh_strings.py"))
POINTS = STRINGS["TRIM_POINTS"]
QUARTER = STRINGS["QUARTER"]


def ladder_segments():
    """R3's segments from vss up, as (low, high, units), read from the generated string."""
    text = open(os.path.join(ROOT, "cells", "rhigh_strings.sp")).read()
    body = text.split(".subckt r3_ladder", 1)[1].split(".ends", 1)[0]
    segments = {}
    for name, high, low in re.findall(r"^xs(\d+)(?:p\d+)? (\S+) (\S+) bn", body, re.M):
        low_node, high_node, units = segments.get(int(name), (low, high, 0))
        segments[int(name)] = (low_node, high_node, units + 1)
    return [segments[index] for index in sorted(segments)]


def fitting(widths, room):
    """How many of the first segments fit in room positions."""
    count = 0
    while count < len(widths) and sum(widths[:count + 1]) <= room:
        count += 1
    return count


def ladder_rows(segments, start):
    """Each row's first position, direction and segment count, both windows from start, or
    None where the segments below them do not fit. Each window rises in one row and falls in
    the next; the segments below window 0 rise and fall in the two rows under it and end its
    rising row, those below window 1 fill the end of window 0's falling row and end its own."""
    widths = [units for _, _, units in segments]
    highs = [high for _, high, _ in segments]
    half = POINTS // 2
    top = start + QUARTER * half - 1
    first = [highs.index(f"w{window}_0") for window in (0, 1)]
    windows = widths[first[0] + 1:first[0] + POINTS] + widths[first[1] + 1:]
    if windows != [QUARTER] * (2 * POINTS - 2):
        raise RuntimeError("r3's windows are not quarters from point to point")
    foot = widths[:first[0] + 1]
    gap = widths[first[0] + POINTS:first[1] + 1]
    foot_tail = fitting(foot[::-1], start)
    head = foot[:len(foot) - foot_tail]
    gap_head = fitting(gap, start + QUARTER)
    lower = next(count for count in range(len(head) + 1) if 2 * sum(head[:count]) >= sum(head))
    reach = sum(head[:lower])
    if sum(gap[gap_head:]) > start or reach > top:
        return None
    return [(0, 1, lower), (reach - 1, -1, len(head) - lower),
            (start - sum(foot[len(head):]), 1, foot_tail + half),
            (top, -1, half - 1 + gap_head),
            (start - sum(gap[gap_head:]), 1, len(gap) - gap_head + half),
            (top, -1, half - 1)]


# r3 array: unit positions 2 um apart, rows 23 um apart, serpentine from the bottom row;
# both windows start at WINDOW_START, so that point k of either window lands under the
# same mux column, five positions in, or further where the segments below them need the room
ARRAY_X = 4.0
ARRAY_Y = 1.0
ROW_PITCH = 23.0
PITCH = RES_PITCH
SEGMENTS = ladder_segments()
WINDOW_START = next((start for start in range(5, 21) if ladder_rows(SEGMENTS, start)), None)
if WINDOW_START is None:
    raise RuntimeError("the segments below r3's windows fit at no window start")
ROWS = ladder_rows(SEGMENTS, WINDOW_START)
ROW_SPAN = (-1, WINDOW_START + QUARTER * (POINTS // 2) + 1)

# mux band above the array
PTAP_Y = 137.4
VIA_Y = 139.2
FOOT_Y = 139.8
N_Y = 140.4
P_Y = N_Y + 1.6
OUT_Y = (P_Y + 0.8, P_Y + 2.6)
I_Y = P_Y + 3.2
NTAP_Y = I_Y + 1.3
TOP_Y = NTAP_Y + 1.7
COLUMN = 4.0
MUX_X = ARRAY_X + PITCH * WINDOW_START
TAP_X = ARRAY_X + PITCH * ROW_SPAN[1] + 2.0


def column_point(column):
    """Trim point under each mux column: 0, 1, 31, 2, 30, ..., 15, 17, 16."""
    if column == 0:
        return 0
    return (column + 1) // 2 if column % 2 else POINTS - column // 2


def unit_x(position):
    return ARRAY_X + PITCH * position


def row_y(row):
    return ARRAY_Y + ROW_PITCH * row


def pad_y(row, side):
    base = row_y(row)
    return (base + RES_LENGTH + 0.15, base + RES_LENGTH + 0.41) if side == "top" \
        else (base - 0.41, base - 0.15)


def place_array(draw):
    segments = SEGMENTS
    if sum(count for _, _, count in ROWS) != len(segments):
        raise RuntimeError("r3 segments do not match the rows")
    bars = {}
    used = {}
    index = 0
    for row, (start, step, count) in enumerate(ROWS):
        position = start
        for order in range(count):
            low, high, units = segments[index]
            index += 1
            places = [position + step * k for k in range(units)]
            position += step * units
            # a row leaves its right end on its top side and enters there from its bottom
            turn = count - 1 - order if step > 0 else order
            sides = ("bottom", "top") if turn % 2 == 0 else ("top", "bottom")
            for node, side in zip((low, high), sides):
                bars.setdefault((row, node, side), []).extend(places)
            for place in places:
                used.setdefault(row, set()).add(place)

    # units, and the dummies that end every row and fill its gaps
    dummies = []
    for row in range(len(ROWS)):
        low, high = min(used[row]), max(used[row])
        for place in range(low - 1, high + 2):
            draw.pcell("rhigh", {"w": "1u", "l": f"{RES_LENGTH:g}u", "b": "0"},
                       unit_x(place), row_y(row))
            if place not in used[row]:
                dummies.append((row, place))

    # node bars on metal1 over the unit heads
    spans = {}
    for (row, node, side), places in bars.items():
        y1, y2 = pad_y(row, side)
        x1, x2 = unit_x(min(places)) + 0.02, unit_x(max(places)) + 0.98
        draw.box("Metal1", x1, y1, x2, y2)
        spans.setdefault(node, []).append((row, side, x1, x2))

    # row ends: straight across the channel, or around the dummies on metal2 (left ends only)
    for node, places in spans.items():
        if len(places) != 2:
            continue
        (row_a, side_a, a1, a2), (row_b, side_b, b1, b2) = sorted(places)
        if side_a == "top" and side_b == "bottom" and max(a1, b1) < min(a2, b2):
            x1, x2 = max(a1, b1), min(a2, b2)
            draw.box("Metal1", x1, pad_y(row_a, "top")[0], x2, pad_y(row_b, "bottom")[1])
        else:
            if max(a1, b1) > MUX_X + 0.5:
                raise RuntimeError(f"r3's rows turn at {node} away from their left ends")
            ya = sum(pad_y(row_a, side_a)) / 2
            yb = sum(pad_y(row_b, side_b)) / 2
            side_x = unit_x(ROW_SPAN[0]) - 1.0
            draw.via(a1 + 0.3, ya, 1)
            draw.via(b1 + 0.3, yb, 1)
            draw.box("Metal2", side_x - 0.15, ya - 0.15, a1 + 0.5, ya + 0.15)
            draw.box("Metal2", side_x - 0.15, yb - 0.15, b1 + 0.5, yb + 0.15)
            draw.box("Metal2", side_x - 0.15, ya - 0.15, side_x + 0.15, yb + 0.15)

    # dummies shorted to vss: a strip over each, joined at mid height to the side buses
    left_bus = unit_x(ROW_SPAN[0]) + 0.5
    right_bus = unit_x(ROW_SPAN[1] - 1) + 0.5
    for row, place in dummies:
        x = unit_x(place)
        low, high = pad_y(row, "bottom"), pad_y(row, "top")
        draw.box("Metal1", x + 0.02, low[0], x + 0.98, low[1])
        draw.box("Metal1", x + 0.02, high[0], x + 0.98, high[1])
        draw.box("Metal1", x + 0.35, low[0], x + 0.65, high[1])
    for row in range(len(ROWS)):
        middle = row_y(row) + RES_LENGTH / 2
        ends = [unit_x(place) + 0.5 for r, place in dummies if r == row and unit_x(place) + 0.5 != right_bus]
        draw.box("Metal1", left_bus - 0.15, middle - 0.15, max(ends) + 0.15, middle + 0.15)
        draw.stack(left_bus, middle, 1, 3)
        if (row, ROW_SPAN[1] - 1) in dummies:
            draw.stack(right_bus, middle, 1, 3)

    # the ladder's foot onto the first dummy
    (_, side, x1, _), = spans["bottom"]
    draw.box("Metal1", x1 - PITCH, pad_y(0, side)[0], x1 + 0.5, pad_y(0, side)[1])
    return spans


def node_via(draw, spans, node, x):
    """Via from a node's bar up to its metal2 line at x; returns the bar's y."""
    for row, side, x1, x2 in sorted(spans[node], reverse=True):
        if x1 - 0.8 <= x <= x2 + 0.8:
            y = sum(pad_y(row, side)) / 2
            # the last column's line sits in the gap beside its bar
            draw.box("Metal1", min(x1, x - 0.2), y - 0.13, max(x2, x + 0.2), y + 0.13)
            draw.square("Via1", x, y, VIA)
            draw.square("Metal2", x, y, 0.4)
            return y
    raise RuntimeError(f"no bar of {node} under x = {x}")


def device(draw, kind, w, l, x, y):
    draw.pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}, x, y)


def poly_contact(draw, x, y):
    """Gate contact at (x, y), a metal1 pad reaching up to a via1 0.29 um above."""
    draw.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    draw.square("Cont", x, y, 0.16)
    draw.box("Metal1", x - 0.105, y - 0.13, x + 0.105, y + 0.45)
    return y + 0.305


def landing(draw, x, y, top=3):
    """Via stack from a metal1 pad at (x, y) to metal `top`."""
    draw.square("Via1", x, y, VIA)
    draw.square("Metal2", x, y, 0.4)
    if top == 3:
        draw.square("Via2", x, y, VIA)
        draw.square("Metal3", x, y, 0.4)


def inverter(draw, x):
    """Select inverter: nmos in the switch row, pmos in the row above the outputs.
    Returns the metal1 pad of its input (for the label) and the output line x."""
    device(draw, "nmos", 0.15, 0.13, x + 0.1, N_Y)
    device(draw, "pmos", 0.15, 0.5, x + 0.67, I_Y)
    out_x = x + 0.82
    draw.box("Metal1", out_x - 0.08, N_Y + 0.1, out_x + 0.08, I_Y + 0.2)

    # input: gate line below, pad on the left, and the pmos gate above
    gate_n = x + 0.535
    draw.box("GatPoly", gate_n - 0.065, N_Y + 0.3, gate_n + 0.065, N_Y + 0.9)
    pad = poly_contact(draw, x + 0.3, N_Y + 0.75)
    draw.box("GatPoly", x + 0.15, N_Y + 0.6, gate_n + 0.065, N_Y + 0.9)
    gate_p = x + 0.67 + 0.37
    draw.box("GatPoly", gate_p, I_Y + 0.3, gate_p + 0.5, I_Y + 0.7)
    draw.box("GatPoly", x + 0.15, I_Y + 0.4, gate_p + 0.5, I_Y + 0.7)
    upper = poly_contact(draw, x + 0.3, I_Y + 0.55)
    landing(draw, x + 0.3, pad)
    landing(draw, x + 0.3, upper)

    # pmos source up into the ntap strip
    vdd_x = x + 0.67 + 1.09
    draw.box("Metal1", vdd_x - 0.08, I_Y + 0.1, vdd_x + 0.08, NTAP_Y + 0.5)

    # output to the pmos switches' gate line
    draw.box("GatPoly", x + 0.89, N_Y + 1.2, x + 1.19, N_Y + 1.5)
    draw.square("Cont", x + 1.04, N_Y + 1.35, 0.16)
    draw.box("Metal1", out_x - 0.08, N_Y + 1.27, x + 1.17, N_Y + 1.43)
    return pad, out_x


def mux_column(draw, column, spans):
    x = MUX_X + COLUMN * column
    point = column_point(column)
    pad, _ = inverter(draw, x)
    draw.box("Metal1", x + 0.17, FOOT_Y, x + 0.33, N_Y + 0.2)
    draw.via(x + 0.25, FOOT_Y, 1)

    # switches: window 0 left, window 1 right (mirrored), each a transmission gate
    for window, (sx, point_x, out_x) in enumerate(((x + 1.35, x + 1.5, x + 2.07),
                                                   (x + 2.78, x + 3.5, x + 2.93))):
        device(draw, "nmos", 0.15, 0.13, sx, N_Y)
        device(draw, "pmos", 0.15, 0.13, sx, P_Y)
        gate = sx + 0.37
        draw.box("GatPoly", gate, N_Y + 0.3, gate + 0.13, N_Y + 0.9)
        draw.box("GatPoly", gate, N_Y + 1.2, gate + 0.13, P_Y)

        # trim point up from its bar on metal2, then metal1 across both heads
        node = "top" if (window, point) == (1, POINTS - 1) else f"w{window}_{point}"
        bar_y = node_via(draw, spans, node, point_x)
        draw.box("Metal2", point_x - 0.15, bar_y, point_x + 0.15, VIA_Y)
        draw.via(point_x, VIA_Y, 1)
        draw.box("Metal1", point_x - 0.08, VIA_Y, point_x + 0.08, P_Y + 0.2)
        if node == "top":
            draw.square("Via2", point_x, VIA_Y, VIA)
            draw.box("Metal3", point_x - 0.4, VIA_Y - 0.2, point_x + 0.2, TOP_Y)
            draw.label(point_x, bar_y, "top")

        # window output up to its track
        track = OUT_Y[window]
        draw.box("Metal1", out_x - 0.08, N_Y + 0.1, out_x + 0.08, track)
        draw.via(out_x, track, 1)

    draw.box("GatPoly", x + 0.15, N_Y + 0.6, x + 2.78 + 0.5, N_Y + 0.9)
    draw.box("GatPoly", x + 0.89, N_Y + 1.2, x + 2.78 + 0.5, N_Y + 1.5)

    # select bus to the top edge
    draw.box("Metal3", x, pad - 0.2, x + 0.6, TOP_Y)
    draw.label(x + 0.3, pad, f"tap{point}")
    return x + 0.3


def tap_switch(draw):
    x = TAP_X
    pad, selb_x = inverter(draw, x)

    # inverter nmos source down into the ptap strip
    draw.box("Metal1", x + 0.17, PTAP_Y + 0.5, x + 0.33, N_Y + 0.2)

    # high tap: n on sel, p on selb, as in the mux; low tap: n on selb, p on sel
    for sx, track in ((x + 1.35, OUT_Y[1]), (x + 3.0, OUT_Y[0])):
        device(draw, "nmos", 0.5, 0.5, sx, N_Y)
        device(draw, "pmos", 0.5, 0.5, sx, P_Y)
        draw.box("Metal1", sx + 0.07, N_Y, sx + 0.23, P_Y + 0.5)
        draw.box("Metal1", sx + 0.95, N_Y, sx + 1.11, track)
        draw.via(sx + 1.03, track, 1)
    draw.box("GatPoly", x + 0.15, N_Y + 0.6, x + 1.35 + 0.84, N_Y + 0.9)
    draw.box("GatPoly", x + 0.89, N_Y + 1.2, x + 1.35 + 0.84, N_Y + 1.5)
    draw.box("GatPoly", x + 1.69, N_Y + 1.2, x + 2.19, P_Y)

    # low nmos gate from selb below the row
    gate = x + 3.0 + 0.34
    draw.box("GatPoly", gate, N_Y - 0.8, gate + 0.5, N_Y)
    draw.square("Cont", gate + 0.25, N_Y - 0.6, 0.16)
    draw.box("Metal1", selb_x - 0.08, N_Y - 0.68, gate + 0.46, N_Y - 0.52)
    draw.box("Metal1", selb_x - 0.08, N_Y - 0.68, selb_x + 0.08, N_Y + 0.2)

    # low pmos gate up to sel beside the inverter's upper landing
    draw.box("GatPoly", gate, P_Y + 0.5, gate + 0.5, I_Y + 0.7)
    lift = poly_contact(draw, gate + 0.25, I_Y + 0.55)
    draw.square("Via1", gate + 0.25, lift, VIA)
    draw.box("Metal2", x + 0.1, lift - 0.2, gate + 0.45, lift + 0.2)

    # vref between the two gates' left heads, and its bus
    vref_y = N_Y + 0.95
    for sx in (x + 1.35, x + 3.0):
        draw.via(sx + 0.15, vref_y, 1)
    draw.box("Metal2", x + 1.35, vref_y - 0.15, x + 3.3, vref_y + 0.15)
    vref_x = x + 2.4
    draw.square("Via2", vref_x, vref_y, VIA)
    draw.box("Metal3", vref_x - 0.3, vref_y - 0.2, vref_x + 0.3, TOP_Y)
    draw.label(x + 1.5, N_Y + 0.25, "vref")

    draw.box("Metal3", x, pad - 0.2, x + 0.6, TOP_Y)
    draw.label(x + 0.3, pad, "sel")
    return x + 0.3, vref_x, x + 4.4


def draw_cell(layout, cell):
    draw = Drawing(layout, cell)
    spans = place_array(draw)
    left_bus = unit_x(ROW_SPAN[0]) + 0.5
    right_bus = unit_x(ROW_SPAN[1] - 1) + 0.5
    buses = {"vss": left_bus}

    for column in range(POINTS):
        buses[f"tap{column_point(column)}"] = mux_column(draw, column, spans)
    buses["sel"], buses["vref"], right = tap_switch(draw)
    buses["top"] = MUX_X + COLUMN * 2 + 3.4

    # footer, cut by en, under the inverters' sources
    fx = MUX_X - 4.0
    device(draw, "nmos", 0.5, 0.13, fx, N_Y)
    draw.box("Metal1", fx + 0.07, PTAP_Y + 0.5, fx + 0.23, N_Y + 0.5)
    draw.box("Metal1", fx + 0.58, FOOT_Y, fx + 0.74, N_Y + 0.5)
    draw.via(fx + 0.66, FOOT_Y, 1)
    draw.box("Metal2", fx + 0.46, FOOT_Y - 0.15, MUX_X + COLUMN * (POINTS - 1) + 0.45, FOOT_Y + 0.15)
    gate = fx + 0.405
    draw.box("GatPoly", gate - 0.065, N_Y + 0.5, gate + 0.065, N_Y + 0.8)
    en_pad = poly_contact(draw, gate, N_Y + 0.85)
    landing(draw, gate, en_pad)
    draw.box("Metal3", gate - 0.3, en_pad - 0.2, gate + 0.3, TOP_Y)
    draw.label(gate, en_pad, "en")
    buses["en"] = gate

    # window outputs across the band, narrow and far apart because their load sets the
    # trim's settling
    for track in OUT_Y:
        draw.box("Metal2", MUX_X + 1.8, track - 0.1, right - 0.2, track + 0.1)

    # ties: a ptap strip under the band, an ntap strip in its well, both to the buses
    left = left_bus - 0.5
    draw.pcell("ptap1", {"w": f"{right - left:.2f}u", "l": "1u"}, left, PTAP_Y)
    draw.pcell("ntap1", {"w": f"{right - left:.2f}u", "l": "1u"}, left, NTAP_Y)
    for bus in (left_bus, right_bus):
        draw.stack(bus, PTAP_Y + 0.5, 1, 3)
        draw.box("Metal3", bus - 0.3, ARRAY_Y + ROW_PITCH * (0 if bus == left_bus else 2),
                 bus + 0.3, TOP_Y)
    vdd_x = left_bus + 3.5
    draw.stack(vdd_x, NTAP_Y + 0.5, 1, 3)
    draw.box("Metal3", vdd_x - 0.3, NTAP_Y + 0.3, vdd_x + 0.3, TOP_Y)
    draw.label(vdd_x, NTAP_Y + 0.5, "vdd")
    draw.label(left_bus + 1.5, PTAP_Y + 0.5, "vss")
    buses["vdd"] = vdd_x
    buses["vss_right"] = right_bus

    # one well over the pmos rows and the ntap strip, one psd over each pmos row
    draw.box("NWell", left - 0.5, N_Y + 1.0, right + 0.5, TOP_Y - 0.2)
    draw.box("pSD", MUX_X - 0.5, P_Y - 0.3, right - 0.2, P_Y + 0.8)
    return buses


def main():
    buses = draw_leaf("trim_ladder", globals().get("output"), draw_cell)
    for name, x in sorted(buses.items(), key=lambda item: item[1]):
        print(f"bus {name} {x:.2f}")


main()
