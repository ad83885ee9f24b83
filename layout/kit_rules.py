#!/usr/bin/env python3
import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# layer numbers of the kit layer map and layer properties
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "Metal1")
LATCHUP_INPUTS = ("pSD", "NWell", "nSD.block", "PWell.block", "DigiSub")

TIE_DISTANCE = 20.0
DISK_SIDES = 512
GDS_HEADER = b"\x00\x06\x00\x02"


Spacing = namedtuple("Spacing", "name layer space width run")

SPACINGS = [Spacing("M1.e", "Metal1", 0.22, 0.3, 1.0),
            Spacing("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACINGS += [Spacing(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                 Spacing(f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
SPACINGS.append(Spacing("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class RuleError(Exception):
    pass


class Result:
    def __init__(self, rule, count=0, worst=None, place=None, note=""):
        self.rule = rule
        self.count = count
        self.worst = worst
        self.place = place
        self.note = note

    def line(self, path):
        words = [str(path), self.rule]
        if self.count is None:
            words.append("no shapes")
        else:
            words.append(f"{self.count} violation" + ("" if self.count == 1 else "s"))
        if self.worst is not None:
            x, y = self.place
            words.append(f"worst {self.worst:.3f} um at ({x:.3f}, {y:.3f})")
        if self.note:
            words.append(self.note)
        return " ".join(words)


# reading
def read_layout(path):
    if not path.is_file():
        raise RuleError("file not found")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise RuleError(f"cannot open: {error}")
    if head != GDS_HEADER:
        raise RuleError("not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read: {error}")

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"needs exactly one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def flat_regions(layout, top):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(top.begin_shapes_rec(index))
    for name in REQUIRED:
        if regions[name].is_empty():
            number, datatype = LAYERS[name]
            raise RuleError(f"no shapes on {name} ({number}/{datatype}), a required layer")
    return regions


def to_dbu(value, dbu):
    return int(round(value / dbu))


def center(box, dbu):
    point = box.center()
    return point.x * dbu, point.y * dbu


# latch-up
def disk(radius):
    # Vertices are truncated toward the center so the polygon lies inside the circle. Growth by
    # it never covers a point beyond the radius, and flags at most 2 nm too much at 20 um.
    points = []
    for step in range(DISK_SIDES):
        angle = 2.0 * math.pi * step / DISK_SIDES
        points.append(db.Point(math.trunc(radius * math.cos(angle)),
                               math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    # ties out of reach of every N+ piece are left out, which speeds up the search
    near = ties.interacting(nplus.sized(radius))
    return nplus - near.minkowski_sum(disk(radius))


def farthest(nplus, ties, limit):
    low, high, rest = 0, limit, nplus - ties
    while True:
        part = beyond(rest, ties, high)
        if part.is_empty():
            break
        low, high, rest = high, 2 * high, part
    while high - low > 1:
        middle = (low + high) // 2
        part = beyond(rest, ties, middle)
        if part.is_empty():
            high = middle
        else:
            low, rest = middle, part
    return high, rest


def latchup(regions, top, dbu):
    empty = [name for name in LATCHUP_INPUTS if regions[name].is_empty()]
    note = "(no shapes: " + ", ".join(empty) + ")" if empty else ""

    # pwell, N+ and ties as the kit deck derives them
    chip = db.Region(top.bbox())
    digisub = regions["DigiSub"]
    digisub_edge = digisub - digisub.sized(-1)
    pwell = chip - regions["PWell.block"] - regions["NWell"] - digisub_edge
    activ = regions["Activ"]
    nplus = (activ - (regions["pSD"] + regions["nSD.block"])) & pwell
    ties = (activ & regions["pSD"]) & pwell

    if nplus.is_empty():
        return Result("LU.b", None, note=f"(N+ active outside NWell) {note}".strip())
    if ties.is_empty():
        pieces = nplus.merged().count()
        return Result("LU.b", pieces, note=f"no substrate tie {note}".strip())

    # The kit deck grows ties as octagons and passes an N+ shape once any part of it is in reach.
    # Round growth and the N+ area left outside it are used here, which is never more lenient.
    limit = to_dbu(TIE_DISTANCE, dbu)
    pieces = beyond(nplus, ties, limit).merged().count()
    distance, rest = farthest(nplus, ties, limit)
    place = center(next(rest.merged().each()).bbox(), dbu)
    return Result("LU.b", pieces, distance * dbu, place, note)


# wide-metal spacing
def spacing_pairs(metal, wide, rule, distance, dbu):
    least_run = to_dbu(rule.run, dbu) + 1
    return metal.separation_check(wide, to_dbu(distance, dbu), False, db.Region.Euclidian,
                                  None, least_run, None)


def wide_spacing(regions, rule, dbu):
    metal = regions[rule.layer]
    if metal.is_empty():
        return Result(rule.name, None, note=f"({rule.layer})")

    # the kit leaves TopMetal2 under IND out of the wide lines
    source = metal - regions["IND"] if rule.layer == "TopMetal2" else metal
    half = to_dbu(rule.width / 2.0, dbu)
    wide = source.sized(-half).sized(half)

    note = "(no shapes: IND)" if rule.layer == "TopMetal2" and regions["IND"].is_empty() else ""

    # closest space within twice the limit, so a clean line still shows its margin
    violations = spacing_pairs(metal, wide, rule, rule.space, dbu).count()
    window = 2.0 * rule.space
    pairs = list(spacing_pairs(metal, wide, rule, window, dbu).each())
    if not pairs:
        note = f"(no wide-line space under {window:g} um) {note}".strip()
        return Result(rule.name, violations, note=note)
    closest = min(pairs, key=lambda pair: pair.distance())
    return Result(rule.name, violations, closest.distance() * dbu, center(closest.bbox(), dbu), note)


def check_file(path):
    layout, top = read_layout(path)
    regions = flat_regions(layout, top)
    results = [latchup(regions, top, layout.dbu)]
    results += [wide_spacing(regions, rule, layout.dbu) for rule in SPACINGS]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="kit_rules", description="Latch-up tie distance and wide-metal spacing of GDS files")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    violations = 0
    errors = 0
    for path in args.gds:
        try:
            results = check_file(path)
        except RuleError as error:
            print(f"kit_rules: {path}: {error}", file=sys.stderr)
            errors += 1
            continue
        for result in results:
            print(result.line(path))
            violations += result.count or 0

    print("kit_rules: PASS" if violations == 0 and errors == 0 else "kit_rules: FAIL")
    if errors:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
