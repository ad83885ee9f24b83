# additions to rows.py for the leaves drawn after ptat_gen: devices narrower than 0.3 um,
# gates of minimum length, one implant over each run of pmos, and port buses raised to
# the top edge for the macro's wiring
import rows

NARROW = 0.3
SHORT = 0.3

_gate_contacts = rows.gate_contacts


def narrow(element):
    return element["kind"] not in rows.TIES and element["w"] < NARROW


def gate_left(element):
    # the pcell moves the gate 30 nm further from its contacts below 0.3 um of width
    return 0.37 if narrow(element) else 0.34


def element_width(element):
    if element["kind"] in rows.TIES:
        return element["w"]
    return element["l"] + 2 * gate_left(element)


def element_height(element):
    if element["kind"] in rows.TIES:
        return element["l"]
    # a narrow device's diffusion widens to 0.3 um at its contacts
    return max(element["w"], NARROW)


def terminals(element, x):
    if element["kind"] in rows.TIES:
        return [("t", x + element["w"] / 2, "down")]
    width = element_width(element)
    return [("s", x + 0.15, "down"), ("d", x + width - 0.15, "down"),
            ("g", x + gate_left(element) + element["l"] / 2, "up")]


def gate_contacts(draw, element, x, y):
    top = y + element_height(element)
    if element["l"] >= SHORT:
        shift = gate_left(element) - 0.34
        _gate_contacts(draw, dict(element, w=element_height(element)), x + shift, y)
        return

    # one contact on a poly head above a gate too short to hold it
    middle = x + gate_left(element) + element["l"] / 2
    half = element["l"] / 2
    draw.box("GatPoly", middle - half, top, middle + half, top + 0.2)
    draw.box("GatPoly", middle - 0.15, top + 0.15, middle + 0.15, top + 0.45)
    draw.box("Cont", middle - 0.08, top + 0.22, middle + 0.08, top + 0.38)
    draw.box("Metal1", middle - 0.08, top + 0.17, middle + 0.08, top + 0.43)


# rows.py sizes every device as if it were 0.3 um wide or more and contacts every gate
# on its strap; its geometry functions are replaced here so that place_rows draws both
# cases, until they move into rows.py
rows.element_width = element_width
rows.element_height = element_height
rows.terminals = terminals
rows.gate_contacts = gate_contacts


def implant(draw, placed):
    """One pSD over each run of neighbouring pmos, whose own implants differ in height
    between narrow and wide devices and would leave notches."""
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


def raise_buses(draw, drawn, ports):
    """Every port's metal3 bus carried up to the cell's top edge, which it alone sets, so
    that no inner bus ends on that edge."""
    top = draw.cell.dbbox().top + 0.6
    edge = {}
    for net in ports:
        x = drawn["bus_x"][net]
        low = min(drawn["spans"][net])
        draw.box("Metal3", x - rows.BUS_WIDTH / 2, low - 0.3, x + rows.BUS_WIDTH / 2, top)
        edge[net] = x
    return edge
