#!/usr/bin/env python3
"""Write the GDS cases of the layout rule check into the folder given as argument."""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from kit_rules import LAYERS  # noqa: E402

# rule, layer, least space, width and run limits, width of the narrow neighbor
SPACINGS = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0, 0.16),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0, 0.2),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0, 0.2),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0, 0.2),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0, 0.16),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0, 0.2),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, 2.0),
]
MARGIN = 0.01
TIE_RIGHT = 4.0


def write(layout, path):
    # the stream header carries the write time unless told otherwise
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name.upper())

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, folder, name):
        write(self.layout, folder / f"{name}.gds")


def file_stem(rule):
    return rule.lower().replace(".", "")


# one N+ device with its tie and a Metal1 strip
def device(case, tie=True, metal=True, activ=True):
    if activ:
        case.box("Activ", 0.0, 0.0, 2.0, 1.0)
    if activ and tie:
        case.box("Activ", 3.0, 0.0, TIE_RIGHT, 1.0)
        case.box("pSD", 2.9, -0.1, TIE_RIGHT + 0.1, 1.1)
    if metal:
        case.box("Metal1", 0.0, -3.0, 4.0, -2.84)


# N+ box whose far side lies the given distance from the tie
def nplus_at(case, distance, cell=None):
    case.box("Activ", TIE_RIGHT + distance - 1.0, 0.2, TIE_RIGHT + distance, 0.8, cell)


# wide line along x with a narrow neighbor above it
def wide_pair(case, rule, space, width, run, y, cell=None):
    _, layer, _, _, _, narrow = rule
    case.box(layer, 0.0, y, run + 10.0, y + width, cell)
    bottom = y + width + space
    case.box(layer, 5.0, bottom, 5.0 + run, bottom + narrow, cell)


def spacing_cases():
    cases = {}
    for rule in SPACINGS:
        name, _, space, width, run, _ = rule
        variants = {
            "at_limit": (space, width + MARGIN, run + MARGIN),
            "under": (space - MARGIN, width + MARGIN, run + MARGIN),
            "short_run": (space - MARGIN, width + MARGIN, run - MARGIN),
            "narrow": (space - MARGIN, width - MARGIN, run + MARGIN),
        }
        for variant, figures in variants.items():
            case = Case(f"{file_stem(name)}_{variant}")
            device(case)
            wide_pair(case, rule, *figures, y=20.0)
            cases[f"{file_stem(name)}_{variant}"] = case
    return cases


def latchup_cases():
    cases = {}
    for name, distance in (("lu_inside", 20.0 - MARGIN), ("lu_at_limit", 20.0),
                           ("lu_outside", 20.0 + MARGIN)):
        case = Case(name)
        device(case)
        nplus_at(case, distance)
        cases[name] = case

    # strip that starts near the tie and ends 30 um from it
    case = Case("lu_partial")
    device(case)
    case.box("Activ", TIE_RIGHT + 10.0, 0.2, TIE_RIGHT + 30.0, 0.8)
    cases["lu_partial"] = case

    # far N+ corner 30 degrees off the tie corner, just past and just short of 20 um
    for name, dx, dy in (("lu_corner_outside", 17.33, 10.01), ("lu_corner_inside", 17.32, 9.99)):
        case = Case(name)
        device(case)
        case.box("Activ", TIE_RIGHT + dx - 1.0, 1.0 + dy - 1.0, TIE_RIGHT + dx, 1.0 + dy)
        cases[name] = case

    case = Case("lu_in_nwell")
    device(case)
    nplus_at(case, 40.0)
    case.box("NWell", TIE_RIGHT + 38.0, -2.0, TIE_RIGHT + 43.0, 3.0)
    cases["lu_in_nwell"] = case

    # P+ inside NWell is no substrate tie
    case = Case("lu_nwell_tie")
    device(case, tie=False)
    case.box("Activ", 6.0, 0.0, 7.0, 1.0)
    case.box("pSD", 5.9, -0.1, 7.1, 1.1)
    case.box("NWell", 5.0, -1.0, 8.0, 2.0)
    cases["lu_nwell_tie"] = case
    return cases


def clean_case():
    case = Case("clean")
    device(case)
    child = case.layout.create_cell("PARTS")
    nplus_at(case, 15.0, child)
    nplus_at(case, 40.0, child)
    case.box("NWell", TIE_RIGHT + 38.0, -2.0, TIE_RIGHT + 43.0, 3.0, child)
    case.box("Activ", TIE_RIGHT + 39.0, 1.5, TIE_RIGHT + 40.0, 2.5, child)
    case.box("pSD", TIE_RIGHT + 38.9, 1.4, TIE_RIGHT + 40.1, 2.6, child)

    y = 20.0
    for rule in SPACINGS:
        _, _, space, width, run, _ = rule
        wide_pair(case, rule, space, width + MARGIN, run + MARGIN, y, child)
        y += width + space + 20.0
    case.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0.0, 0.0)))
    return case


def broken_cases(folder):
    case = Case("no_activ")
    device(case, activ=False)
    case.write(folder, "no_activ")

    case = Case("no_metal1")
    device(case, metal=False)
    case.write(folder, "no_metal1")

    empty = db.Layout()
    empty.dbu = 0.001
    write(empty, folder / "no_top.gds")

    case = Case("first")
    device(case)
    second = case.layout.create_cell("SECOND")
    case.box("Metal1", 0.0, 10.0, 1.0, 10.16, second)
    case.write(folder, "two_tops")

    (folder / "garbled.gds").write_bytes(b"HEADER 600\nBGNLIB\x00\x01\x02 not a stream file\n" * 4)

    clean = (folder / "clean.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(clean[: len(clean) // 2])


def main(argv):
    if len(argv) != 2:
        print("usage: make_rule_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    cases = {"clean": clean_case()}
    cases.update(latchup_cases())
    cases.update(spacing_cases())
    for name, case in cases.items():
        case.write(folder, name)
    broken_cases(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
