# run in klayout -zz -r layout/arete_ref.py -rd folder=build/layout, once every leaf is
# drawn there; writes arete_ref.gds and its abstract arete_ref.lef into the same folder
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import DBU, LAYERS, STACK_PAD, VIA, Drawing  # noqa: E402
import pya  # noqa: E402

TAPS = [f"tap{point}" for point in range(32)]
PINS = ["vdd", "vss", "en", "sel", "vref"] + TAPS

# leaf ports on the macro's nets, as arete_ref and arete_ref_core join them; the start-up's
# own supply and the ota output are vdd and gn here
WIRING = {
    "ptat_gen": {"vdd": "vdd", "vss": "vss", "pg": "pg", "pcas": "pcas", "ncas": "ncas",
                 "ng": "ng", "dc2": "dc2", "sb1": "sb1", "ncas2": "ncas2"},
    "ntc_gen": {"vdd": "vdd", "vss": "vss", "pg": "pg", "pcas": "pcas", "ng": "ng",
                "go": "gn", "gn": "gn", "vr2": "vr2"},
    "sum_out": {"vdd": "vdd", "vss": "vss", "pg": "pg", "pcas": "pcas", "gn": "gn",
                "top": "top"},
    "trim_ladder": {"vdd": "vdd", "vss": "vss", "en": "en", "top": "top", "sel": "sel",
                    "vref": "vref", **{tap: tap for tap in TAPS}},
    "startup": {"vdd": "vdd", "vss": "vss", "en": "en", "pg": "pg", "ncas2": "ncas2",
                "gn": "gn", "vr2": "vr2"},
    "pwrdn": {"vdd": "vdd", "vss": "vss", "en": "en", "pg": "pg", "pcas": "pcas",
              "ncas": "ncas", "ng": "ng", "gn": "gn", "dc2": "dc2", "sb1": "sb1"},
}

# floorplan: a row of leaves, each lifted so that the pmos mirror rows of ptat_gen, ntc_gen
# and sum_out (MP1-MP6) share one band, with sum_out between the two that it copies; the
# start-up and the power-down clamps stand on leaves lower than the ladder, left of their
# hosts' ports. MIRROR_Y is the y of each leaf's lower mirror row in its own cell.
ROW = ["ptat_gen", "sum_out", "ntc_gen", "trim_ladder"]
ABOVE = {"startup": "ptat_gen", "pwrdn": "sum_out"}
ORDER = ROW + list(ABOVE)
MIRROR_Y = {"ptat_gen": 81.13, "ntc_gen": 44.64, "sum_out": 5.09}
LEAF_GAP = 2.0

# channel above the leaves: metal4 tracks, metal3 risers from the leaves' ports
CHANNEL_GAP = 2.0
TRACK_PITCH = 1.2
TRACK_WIDTH = 0.4
RAIL_WIDTH = 2.0
RAIL_PITCH = 3.0
RISER_WIDTH = 0.6
# a riser keeps this far from any leaf that it passes (metal3 space is 0.21 um)
RISER_CLEAR = 1.0
PIN_DEPTH = 2.0
EDGE_GAP = 1.0
RAILS = ["vss", "vdd"]

EXTRA = {"Metal5": (67, 0), "TopMetal1": (126, 0), "Metal3.text": (30, 25)}
LEF_LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
              "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}


def port_columns(layout, cell):
    """Each labelled net of a leaf and the x spans of its metal3 that reach the leaf's top."""
    top = cell.bbox().top
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        layers[name] = l2n.make_layer(layout.layer(*LAYERS[name]), name)
    text = l2n.make_text_layer(layout.layer(*LAYERS["Metal1.text"]), "Metal1.text")
    for lower, via, upper in (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")):
        l2n.connect(layers[lower])
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    l2n.connect(layers["Metal3"])
    l2n.connect(layers["Metal1"], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    columns = {}
    for net in circuit.each_net():
        if not net.name:
            continue
        shapes = l2n.shapes_of_net(net, layers["Metal3"], True)
        reaching = [box for box in (shape.bbox() for shape in shapes.each()) if box.top == top]
        if not reaching:
            raise RuntimeError(f"{cell.name}: port {net.name} has no metal3 end at the top edge")
        columns[net.name.lower()] = sorted((box.left * DBU, box.right * DBU) for box in reaching)
    return columns


def read_leaves(layout, folder):
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
    leaves = {}
    for name in ORDER:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.exists(path):
            raise RuntimeError(f"{path} is missing: draw the leaves first")
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(path, options)
        tops = [cell for cell in layout.top_cells()
                if cell.cell_index() not in before and cell.name.startswith(name)]
        if len(tops) != 1:
            raise RuntimeError(f"{path}: expected one top cell {name}")
        leaves[name] = tops[0]
    return leaves


def draw(layout, macro, folder):
    leaves = read_leaves(layout, folder)
    draw = Drawing(layout, macro)
    for name, spec in EXTRA.items():
        draw.layers[name] = layout.layer(*spec)

    # leaves in one row, mirror rows in one band, two small leaves on top, each left of its
    # host's port columns by a riser's clearance
    own = {name: port_columns(layout, leaves[name]) for name in ORDER}
    for name in ORDER:
        missing = set(WIRING[name]) - set(own[name])
        if missing:
            raise RuntimeError(f"{name}: no metal3 port end for {sorted(missing)}")
    band = max(MIRROR_Y[name] - leaves[name].dbbox().bottom for name in MIRROR_Y)
    x = 0.0
    origin = {}
    for name in ROW:
        box = leaves[name].dbbox()
        lift = band - MIRROR_Y[name] if name in MIRROR_Y else -box.bottom
        origin[name] = (x - box.left, lift)
        x = box.right + origin[name][0] + LEAF_GAP
    for name, host in ABOVE.items():
        box, hx, hy = leaves[name].dbbox(), *origin[host]
        first = min(left for spans in own[host].values() for left, _ in spans) + hx
        # 10 nm more than the clearance, so that rounding never puts the leaf's edge on
        # the host's first riser's clearance line
        origin[name] = (first - RISER_CLEAR - 0.01 - box.right,
                        leaves[host].dbbox().top + hy + LEAF_GAP - box.bottom)
    shift = -min(leaves[name].dbbox().left + dx for name, (dx, _) in origin.items())
    origin = {name: (dx + max(shift, 0.0), dy) for name, (dx, dy) in origin.items()}

    columns, boxes = {}, {}
    for name in ORDER:
        dx, dy = origin[name]
        macro.insert(pya.CellInstArray(leaves[name].cell_index(),
                                       pya.Trans(round(dx / DBU), round(dy / DBU))))
        boxes[name] = leaves[name].dbbox().moved(dx, dy)
        columns[name] = {port: [(left + dx, right + dx) for left, right in spans]
                         for port, spans in own[name].items()}

    # tracks: the rails first, then every net that joins two leaves
    risers = {}
    for name in ORDER:
        for port, net in WIRING[name].items():
            for left, right in columns[name][port]:
                risers.setdefault(net, []).append(((left + right) / 2, boxes[name].top))
    joined = [net for net in risers if net not in RAILS and len(risers[net]) > 1]
    floor = max(box.top for box in boxes.values()) + CHANNEL_GAP
    tracks = {}
    for k, net in enumerate(RAILS):
        tracks[net] = floor + RAIL_WIDTH / 2 + k * RAIL_PITCH
    floor += len(RAILS) * RAIL_PITCH
    for k, net in enumerate(sorted(joined)):
        tracks[net] = floor + k * TRACK_PITCH
    roof = max(tracks.values()) + EDGE_GAP + PIN_DEPTH
    right = max(box.right for box in boxes.values())

    for net, ends in risers.items():
        xs = [rx for rx, _ in ends]
        if net in tracks:
            width = RAIL_WIDTH if net in RAILS else TRACK_WIDTH
            ty = tracks[net]
            draw.box("Metal4", min(xs) - RISER_WIDTH / 2, ty - width / 2,
                     max(xs) + RISER_WIDTH / 2, ty + width / 2)
        for k, (rx, ry) in enumerate(ends):
            # a pin rises on to the macro's top edge from its first riser
            high = roof if net in PINS and k == 0 else tracks[net] + 0.3
            reach = pya.DBox(rx - RISER_WIDTH / 2 - RISER_CLEAR, ry + 0.01,
                             rx + RISER_WIDTH / 2 + RISER_CLEAR, high)
            crossed = [name for name, box in boxes.items() if box.overlaps(reach)]
            if crossed:
                raise RuntimeError(f"the riser of {net} at x = {rx:.2f} comes within "
                                   f"{RISER_CLEAR} um of {crossed}")
            draw.box("Metal3", rx - RISER_WIDTH / 2, ry, rx + RISER_WIDTH / 2, high)
            if net in tracks:
                draw.square("Via3", rx, tracks[net], VIA)
                draw.square("Metal4", rx, tracks[net], STACK_PAD)
            if net in PINS and k == 0:
                trans = pya.Trans(round(rx / DBU), round((roof - PIN_DEPTH / 2) / DBU))
                macro.shapes(draw.layers["Metal3.text"]).insert(pya.Text(net, trans))
    pins = {net: (ends[0][0] - RISER_WIDTH / 2, roof - PIN_DEPTH, ends[0][0] + RISER_WIDTH / 2, roof)
            for net, ends in risers.items() if net in PINS}
    return {"width": right, "height": roof, "pins": pins, "origin": origin}


def write_lef(path, layout, macro, drawn):
    width, height = drawn["width"], drawn["height"]
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO arete_ref", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN arete_ref 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for net in PINS:
        direction = {"vdd": "INOUT", "vss": "INOUT", "vref": "OUTPUT"}.get(net, "INPUT")
        use = {"vdd": "POWER", "vss": "GROUND"}.get(net, "SIGNAL")
        x1, y1, x2, y2 = drawn["pins"][net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  "      LAYER Metal3 ;", f"        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;",
                  "    END", f"  END {net}"]
    lines.append("  OBS")
    for name, spec in LEF_LAYERS.items():
        index = layout.find_layer(*spec)
        if index is None or pya.Region(macro.begin_shapes_rec(index)).is_empty():
            continue
        box = pya.Region(macro.begin_shapes_rec(index)).bbox().to_dtype(DBU)
        # metal3 reaches up to the pins' feet: the pins stand alone at the top edge
        top = min(box.top, height - PIN_DEPTH) if name == "Metal3" else box.top
        lines += [f"    LAYER {name} ;",
                  f"      RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {top:.3f} ;"]
    lines += ["  END", "END arete_ref", "", "END LIBRARY", ""]
    with open(path, "w") as lef:
        lef.write("\n".join(lines))


def main():
    folder = globals().get("folder")
    if not folder:
        raise RuntimeError("usage: klayout -zz -r layout/arete_ref.py -rd folder=build/layout")
    layout = pya.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    macro = layout.create_cell("arete_ref")
    drawn = draw(layout, macro, folder)
    box = macro.dbbox()
    if box.left < 0 or box.bottom < 0:
        raise RuntimeError(f"the macro's shapes start below its origin: {box}")
    layout.write(os.path.join(folder, "arete_ref.gds"))
    write_lef(os.path.join(folder, "arete_ref.lef"), layout, macro, drawn)
    print(f"arete_ref: {drawn['width']:.2f} x {drawn['height']:.2f} um, "
          f"{drawn['width'] * drawn['height'] / 1e6:.4f} mm2")


main()
