# shared drawing of the leaf cells: the kit's device pcells placed in rows, each row with
# a metal2 channel below it and metal3 buses to the right
import pya

DBU = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal1.text": (8, 25),
}

# pitches and gaps
DEVICE_GAP = 0.6
TIE_GAP = 0.8
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
PAD = 0.31
STACK_PAD = 0.4
VIA = 0.19
STUB = 0.16
BUS_PITCH = 1.2
BUS_WIDTH = 0.6
STRAP_TOP = 0.49
RES_PITCH = 2.0
RES_LENGTH = 20.0

TIES = {"ptap1", "ntap1"}


def mos(name, kind, w, l, source, gate, drain):
    return {"name": name, "kind": kind, "w": w, "l": l,
            "nets": {"s": source, "g": gate, "d": drain}}


def dummy(kind, w, l):
    rail = "vss" if kind == "nmos" else "vdd"
    return mos("dummy", kind, w, l, rail, rail, rail)


def tie(kind, height):
    rail = "vss" if kind == "ptap1" else "vdd"
    return {"name": kind, "kind": kind, "w": 1.0, "l": height, "nets": {"t": rail}}


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = pya.Box(round(x1 / 0.005) * 5, round(y1 / 0.005) * 5,
                      round(x2 / 0.005) * 5, round(y2 / 0.005) * 5)
        self.cell.shapes(self.layers[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower):
        # lower is 1 to 4 (4 where the leaf registers Via4 and Metal5); lone pads above
        # metal1 need 0.144 um2
        self.square(f"Metal{lower}", x, y, PAD if lower == 1 else STACK_PAD)
        self.square(f"Via{lower}", x, y, VIA)
        self.square(f"Metal{lower + 1}", x, y, STACK_PAD)

    def stack(self, x, y, lower, upper):
        """Vias from metal lower up to metal upper at one point; above metal3 the leaf
        registers Via4 and Metal5 itself."""
        for level in range(lower, upper):
            self.via(x, y, level)

    def label(self, x, y, text):
        trans = pya.Trans(round(x / DBU), round(y / DBU))
        self.cell.shapes(self.layers["Metal1.text"]).insert(pya.Text(text, trans))

    def pcell(self, kind, params, x, y):
        device = self.layout.create_cell(kind, "SG13_dev", params)
        if device is None:
            raise RuntimeError(f"no pcell {kind} in SG13_dev")
        trans = pya.Trans(round(x / DBU), round(y / DBU))
        self.cell.insert(pya.CellInstArray(device.cell_index(), trans))


NARROW = 0.3
SHORT = 0.3


def narrow(element):
    return element["kind"] not in TIES and element["w"] < NARROW


def gate_left(element):
    # the pcell moves the gate 30 nm further from its contacts below 0.3 um of width
    return 0.37 if narrow(element) else 0.34


def element_width(element):
    if element["kind"] in TIES:
        return element["w"]
    return element["l"] + 2 * gate_left(element)


def element_height(element):
    if element["kind"] in TIES:
        return element["l"]
    # a narrow device's diffusion widens to 0.3 um at its contacts
    return max(element["w"], NARROW)


def terminals(element, x):
    """x of each terminal's stub and whether it leaves downwards."""
    if element["kind"] in TIES:
        return [("t", x + element["w"] / 2, "down")]
    width = element_width(element)
    return [("s", x + 0.15, "down"), ("d", x + width - 0.15, "down"),
            ("g", x + gate_left(element) + element["l"] / 2, "up")]


def gate_contacts(draw, element, x, y):
    top = y + element_height(element)
    middle = x + gate_left(element) + element["l"] / 2
    if element["l"] < SHORT:
        # one contact on a poly head above a gate too short to hold it
        half = element["l"] / 2
        draw.box("GatPoly", middle - half, top, middle + half, top + 0.2)
        draw.box("GatPoly", middle - 0.15, top + 0.15, middle + 0.15, top + 0.45)
        draw.box("Cont", middle - 0.08, top + 0.22, middle + 0.08, top + 0.38)
        draw.box("Metal1", middle - 0.08, top + 0.17, middle + 0.08, top + 0.43)
        return
    left = middle - element["l"] / 2
    right = left + element["l"]
    draw.box("GatPoly", left, top, right, top + STRAP_TOP)
    count = int((element["l"] - 0.14 + 0.18) / 0.34)
    span = count * 0.34 - 0.18
    start = middle - span / 2
    for index in range(count):
        cx = start + index * 0.34
        draw.box("Cont", cx, top + 0.26, cx + 0.16, top + 0.42)
    draw.box("Metal1", start - 0.05, top + 0.21, start + span + 0.05, top + 0.47)


def place_rows(draw, rows, ports, extra_buses=()):
    """Rows of devices from the bottom, each with a routing channel below it; ports and
    nets that span channels meet on metal3 buses to the right."""

    # rows and their channels, from the bottom
    placed = []
    y = 0.0
    below = None
    channels = []
    for row in rows + [None]:
        up_nets, down_nets = set(), set()
        if below is not None:
            for element, x in below["elements"]:
                for term, _, way in terminals(element, x):
                    if way == "up":
                        up_nets.add(element["nets"][term])
        if row is not None:
            for element in row:
                for term in element["nets"]:
                    if term != "g":
                        down_nets.add(element["nets"][term])
        order = (sorted(up_nets - down_nets) + sorted(up_nets & down_nets)
                 + sorted(down_nets - up_nets))
        bottom = y if below is None else below["top"] + STRAP_TOP
        tracks = {net: bottom + 0.5 + k * TRACK_PITCH for k, net in enumerate(order)}
        channel_top = bottom + 0.5 + max(len(order) - 1, 0) * TRACK_PITCH + 0.5
        channels.append({"tracks": tracks, "pads": {net: [] for net in order}})
        if row is None:
            break

        height = max(element_height(element) for element in row)
        x = 0.0
        elements = []
        for position, element in enumerate(row):
            if position:
                previous = row[position - 1]
                gap = TIE_GAP if TIES & {previous["kind"], element["kind"]} else DEVICE_GAP
                x += gap
            elements.append((element, x))
            x += element_width(element)
        row_y = channel_top
        below = {"elements": elements, "y": row_y, "top": row_y + height}
        placed.append(below)
        y = row_y + height

    # devices, stubs and pads
    for number, row in enumerate(placed):
        lower = channels[number]
        upper = channels[number + 1]
        for element, x in row["elements"]:
            kind = element["kind"]
            if kind in TIES:
                draw.pcell(kind, {"w": "1u", "l": f"{element['l']:g}u"}, x, row["y"])
            else:
                draw.pcell(kind, {"w": f"{element['w']:g}u", "l": f"{element['l']:g}u",
                                  "ng": "1"}, x, row["y"])
                gate_contacts(draw, element, x, row["y"])
            for term, sx, way in terminals(element, x):
                net = element["nets"][term]
                channel = lower if way == "down" else upper
                ty = channel["tracks"][net]
                if way == "down":
                    draw.box("Metal1", sx - STUB / 2, ty, sx + STUB / 2, row["y"] + 0.3)
                else:
                    top = row["y"] + element["w"]
                    draw.box("Metal1", sx - STUB / 2, top + 0.3, sx + STUB / 2, ty)
                pads = channel["pads"][net]
                pads.append(sx)
                near = [px for px in pads[:-1] if abs(px - sx) < 0.6]
                if near:
                    # two stubs of one net side by side share one via
                    draw.box("Metal1", min(near[0], sx) - PAD / 2, ty - PAD / 2,
                             max(near[0], sx) + PAD / 2, ty + PAD / 2)
                    pads.pop()
                else:
                    draw.square("Metal1", sx, ty, PAD)
                    draw.square("Via1", sx, ty, VIA)

    # one psd over each run of neighbouring pmos, whose own implants differ in height
    # between narrow and wide devices and would leave notches
    for row in placed:
        run = []
        for element, x in row["elements"] + [(None, 0.0)]:
            if element is not None and element["kind"] == "pmos":
                run.append((element, x))
                continue
            if len(run) > 1:
                high = max(0.525 if narrow(item) else item["w"] + 0.3 for item, _ in run)
                left = run[0][1] - 0.18
                right = run[-1][1] + element_width(run[-1][0]) + 0.18
                draw.box("pSD", left, row["y"] - 0.3, right, row["y"] + high)
            run = []

    # buses on metal3 to the right of the rows
    right = max(x + element_width(element) for row in placed for element, x in row["elements"])
    spans = {}
    for channel in channels:
        for net, pads in channel["pads"].items():
            if pads:
                spans.setdefault(net, []).append(channel["tracks"][net])
    bus_nets = [net for net in ports + sorted(spans) if net in spans
                and (net in ports or len(spans[net]) > 1)]
    bus_nets = list(dict.fromkeys(bus_nets + list(extra_buses)))
    bus_x = {net: right + 1.5 + k * BUS_PITCH for k, net in enumerate(bus_nets)}

    for channel in channels:
        for net, pads in channel["pads"].items():
            if not pads:
                continue
            ty = channel["tracks"][net]
            xs = list(pads)
            if net in bus_x:
                xs.append(bus_x[net])
                draw.square("Via2", bus_x[net], ty, VIA)
            draw.box("Metal2", min(xs) - 0.15, ty - TRACK_WIDTH / 2,
                     max(xs) + 0.15, ty + TRACK_WIDTH / 2)

    for net in bus_nets:
        low, high = min(spans[net]), max(spans[net])
        draw.box("Metal3", bus_x[net] - BUS_WIDTH / 2, low - 0.3,
                 bus_x[net] + BUS_WIDTH / 2, high + 0.3)
        if net in ports:
            lx = bus_x[net] - BUS_PITCH / 2
            draw.square("Via1", lx, low, VIA)
            draw.square("Metal1", lx, low, PAD)
            draw.label(lx, low, net)

    return {"placed": placed, "channels": channels, "spans": spans, "bus_x": bus_x}


def nwell(draw, placed):
    """One NWell over every pmos row and its ties."""
    pmos_rows = [row for row in placed
                 if any(element["kind"] == "pmos" for element, _ in row["elements"])]
    left = min(x for row in pmos_rows for _, x in row["elements"])
    wide = max(x + element_width(element) for row in pmos_rows
               for element, x in row["elements"])
    draw.box("NWell", left - 1.0, pmos_rows[0]["y"] - 1.0,
             wide + 1.0, pmos_rows[-1]["top"] + STRAP_TOP + 1.0)


def raise_buses(draw, drawn, ports):
    """Every port's metal3 bus carried up to the cell's top edge, which it alone sets, so
    that no inner bus ends on that edge and the macro can join it there."""
    top = draw.cell.dbbox().top + 0.6
    edge = {}
    for net in ports:
        x = drawn["bus_x"][net]
        low = min(drawn["spans"][net])
        draw.box("Metal3", x - BUS_WIDTH / 2, low - 0.3, x + BUS_WIDTH / 2, top)
        edge[net] = x
    return edge


def draw_leaf(name, output, draw):
    """Draws a leaf into output.gds by draw(layout, cell), after the checks that every
    leaf script makes; returns what draw returned."""
    if not output:
        raise RuntimeError(f"usage: klayout -zz -r layout/{name}.py -rd output=FILE.gds")
    if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
        raise RuntimeError("SG13_dev library not found: set KLAYOUT_PATH to the kit's klayout folder")
    layout = pya.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name)
    drawn = draw(layout, cell)
    layout.write(output)
    box = cell.dbbox()
    print(f"bounding box {box.width():.2f} x {box.height():.2f} um")
    return drawn
