import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from mobius_vane.netlist import NetlistError, instances, spice_number  # noqa: E402
TEE_CELLS = ("tee45", "tee11", "tee22")
PI_CELLS = ("pi180", "pi90")
OUTPUT = ROOT / "build" / "gds"

GRID = 0.005    # um
FINGER_GRID = 0.01

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# via layer, size, space, enclosure below, enclosure above
VIAS = (
    ("Via1", 0.19, 0.29, 0.05, 0.05),
    ("Via2", 0.19, 0.29, 0.05, 0.05),
    ("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Via4", 0.19, 0.29, 0.05, 0.05),
    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    ("TopVia2", 0.90, 1.06, 0.50, 0.50),
)

BUS = 1.8           # height of an RF pad on TopMetal1
PAD = 2.0           # its length
WIRE = 0.3          # control wires on Metal2 and Metal3
POLY_BAR = 0.2
COLLECTOR = 0.8     # Metal1 and Metal5 bars that join the rails of one net
POST = 0.3          # via posts between them
POST_PITCH = 1.0
RING = 1.0          # width of a substrate-tap ring
RING_GAP = 1.0      # clear space inside a ring
SPACE = 2.0         # between blocks
ROW_SPACE = 1.0     # between the tap rings of two stacked switches
PI_GAP = 9.8        # between the pi columns: two gate resistors and two trunks


def snap(value):
    return round(value / GRID) * GRID


def dbu(value):
    return int(round(snap(value) * 1000))


# NETLIST

def read_leaf(cell):
    """Device lines of a leaf subcircuit, keyed by instance name."""
    devices = instances(ROOT / "circuits" / f"{cell}.spice").get(cell)
    if not devices:
        raise NetlistError(f"circuits/{cell}.spice holds no subcircuit {cell}")
    return devices


def device(devices, name, model, cell):
    if name not in devices:
        raise NetlistError(f"{cell}: device {name} not found in circuits/{cell}.spice")
    entry = devices[name]
    if entry["model"] != model:
        raise NetlistError(f"{cell}: {name} is a {entry['model']}, {model} was expected")
    unknown = set(entry["parameters"]) - {"w", "l", "ng", "rfmode", "m"}
    if unknown or spice_number(entry["parameters"].get("m", "1")) != 1:
        raise NetlistError(f"{cell}: {name} has parameters this layout does not draw: {entry['parameters']}")
    return entry


def mos_size(entry):
    parameters = entry["parameters"]
    width = spice_number(parameters["w"]) * 1e6
    length = spice_number(parameters["l"]) * 1e6
    fingers = int(spice_number(parameters.get("ng", "1")))
    # The PCell draws no contacts on a finger off the 10 nm grid, so each finger is rounded to it.
    finger = round(width / fingers / FINGER_GRID) * FINGER_GRID
    return {"finger": finger, "length": length, "fingers": fingers}


def square_size(entry):
    parameters = entry["parameters"]
    return {name: spice_number(parameters[name]) * 1e6 for name in ("w", "l")}


# DRAWING

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        pin = self.layout.layer(number, 2)
        self.cell.shapes(pin).insert(db.Text(text, db.Trans(db.Point(dbu(x), dbu(y)))))

    def pin(self, layer, text, x1, y1, x2, y2):
        number, _ = LAYERS[layer]
        pin = self.layout.layer(number, 2)
        self.cell.shapes(pin).insert(db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))
        self.label(layer, text, (x1 + x2) / 2, (y1 + y2) / 2)

    def pcell(self, name, parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            variant = self.layout.create_cell(name, "SG13_dev", parameters)
            if variant is None:
                raise RuntimeError(f"PCell {name} is not available, check KLAYOUT_PATH")
            self.pcells[key] = variant
        return self.pcells[key]

    def place(self, variant, x, y):
        transform = db.Trans(db.Point(dbu(x), dbu(y)))
        self.cell.insert(db.CellInstArray(variant.cell_index(), transform))

    def shapes_of(self, variant, layer):
        """Boxes of a PCell variant on one layer, in um."""
        boxes = []
        for shape in variant.shapes(self.index[layer]).each():
            if shape.is_box() or shape.is_polygon():
                box = shape.bbox()
                boxes.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        return boxes

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal on every level from bottom to top over the box, with via arrays between."""
        left, right = sorted((x1, x2))
        low, high = sorted((y1, y2))
        first, last = METALS.index(bottom), METALS.index(top)
        for metal in METALS[first:last + 1]:
            self.box(metal, left, low, right, high)
        for level in range(first, last):
            self.via_array(VIAS[level], left, low, right, high)

    def collector(self, x1, x2, bar, pad=None):
        """Metal1 to Metal5 on a collector bar, with an optional TopMetal1 pad (x1, y1, x2, y2) over part of it."""
        # Metal2 to Metal4 only as posts between the two bars
        self.box("Metal1", x1, bar[0], x2, bar[1])
        self.box("Metal5", x1, bar[0], x2, bar[1])
        count = max(2, int((x2 - x1 - POST) // POST_PITCH) + 1)
        pitch = (x2 - x1 - POST) / (count - 1)
        for index in range(count):
            left = snap(x1 + index * pitch)
            self.stack("Metal1", "Metal5", left, bar[0], left + POST, bar[1])
        if pad:
            self.box("TopMetal1", *pad)
            layer, size, space, below, above = VIAS[METALS.index("Metal5")]
            self.via_array((layer, size, space, below, 0.0), max(x1, pad[0] + above), bar[0],
                           min(x2, pad[2] - above), bar[1])

    def via_array(self, rule, x1, y1, x2, y2):
        layer, size, space, below, above = rule
        margin = max(below, above)
        columns = int((x2 - x1 - 2 * margin + space) // (size + space))
        rows = int((y2 - y1 - 2 * margin + space) // (size + space))
        if columns < 1 or rows < 1:
            raise RuntimeError(f"{layer}: no room for a via in ({x1}, {y1}; {x2}, {y2})")
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        start_x = snap((x1 + x2 - span_x) / 2)
        start_y = snap((y1 + y2 - span_y) / 2)
        for column in range(columns):
            for row in range(rows):
                x = start_x + column * (size + space)
                y = start_y + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def wire(self, layer, points, width=WIRE):
        """Manhattan path of boxes through the points."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if abs(xa - xb) > 1e-6 and abs(ya - yb) > 1e-6:
                raise RuntimeError(f"wire segment ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def route(self, points):
        """Control route, horizontal runs on Metal3 and vertical runs on Metal2."""
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.wire("Metal3" if abs(ya - yb) < 1e-6 else "Metal2", [(xa, ya), (xb, yb)])
        for x, y in points[1:-1]:
            self.stack("Metal2", "Metal3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def ring(self, x1, y1, x2, y2):
        """Substrate-tap ring whose outer edge is the box."""
        # drawn by hand, because abutted ptap1 PCells put contacts too close at the corners
        sides = [
            (x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
            (x1, y1 + RING, x1 + RING, y2 - RING), (x2 - RING, y1 + RING, x2, y2 - RING),
        ]
        for left, bottom, right, top in sides:
            self.box("Activ", left, bottom, right, top)
            self.contacts(left + 0.12, bottom + 0.12, right - 0.12, top - 0.12)
        self.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y1 + RING + 0.03)
        self.box("pSD", x1 - 0.03, y2 - RING - 0.03, x2 + 0.03, y2 + 0.03)
        self.box("pSD", x1 - 0.03, y1 - 0.03, x1 + RING + 0.03, y2 + 0.03)
        self.box("pSD", x2 - RING - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        inset = 0.07
        self.box("Metal1", x1 + inset, y1 + inset, x2 - inset, y1 + RING - inset)
        self.box("Metal1", x1 + inset, y2 - RING + inset, x2 - inset, y2 - inset)
        self.box("Metal1", x1 + inset, y1 + inset, x1 + RING - inset, y2 - inset)
        self.box("Metal1", x2 - RING + inset, y1 + inset, x2 - inset, y2 - inset)

    def contacts(self, x1, y1, x2, y2):
        size, space = 0.16, 0.18
        columns = int((x2 - x1 + space) // (size + space))
        rows = int((y2 - y1 + space) // (size + space))
        start_x = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        start_y = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = start_x + column * (size + space)
                y = start_y + row * (size + space)
                self.box("Cont", x, y, x + size, y + size)


# SWITCH

def rails(canvas, variant):
    """Centre of each source and drain rail, left to right, with the active extent."""
    active = max(canvas.shapes_of(variant, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    height = active[3] - active[1]
    centres = sorted((box[0] + box[2]) / 2 for box in canvas.shapes_of(variant, "Metal1")
                     if box[3] - box[1] >= 0.9 * height)
    return sorted(set(round(centre, 4) for centre in centres)), active


def draw_switch(canvas, x0, y0, size, symmetric, upper_net, lower_net, outer_net):
    """A multi-finger nMOS in its tap ring.

    Rails of upper_net rise on Metal1 to a collector bar above the device, rails
    of lower_net fall to one below, and outer_net takes the first rail. Returns
    the geometry that the cell wires to.
    """
    fingers, finger, length = size["fingers"], size["finger"], size["length"]

    # split an even device in two so that both nets get the same number of rails
    if symmetric and fingers % 2 == 0:
        units = [fingers // 2, fingers // 2]
    else:
        units = [fingers]

    inner = x0 + RING + RING_GAP + 0.8    # left edge of the first active
    lower_bus = (y0 + RING + RING_GAP, y0 + RING + RING_GAP + BUS)
    active_y = lower_bus[1] + 0.5
    rail_list, x = [], inner
    for number, count in enumerate(units):
        variant = canvas.pcell("nmos", {"w": f"{finger * count:.3f}u", "l": f"{length:.3f}u", "ng": str(count)})
        canvas.place(variant, x, active_y)
        centres, active = rails(canvas, variant)
        if len(centres) != count + 1:
            raise RuntimeError(f"nmos PCell with {count} fingers drew {len(centres)} rails")
        inner_net = lower_net if outer_net == upper_net else upper_net
        nets = [outer_net if index % 2 == 0 else inner_net for index in range(count + 1)]
        if number == 1:
            # second half is the first turned end for end, with the nets exchanged
            first = rail_list[-(count + 1):]
            nets = [lower_net if net == upper_net else upper_net for _, net in reversed(first)]
        rail_list += [(x + centre, net) for centre, net in zip(centres, nets)]
        right = x + active[2]
        x = right + 0.6
    active_top = active_y + finger
    left_edge, right_edge = inner, right

    # poly bars join every gate at both ends, the fingers join the bars
    outer = (left_edge - 0.18 - POLY_BAR, active_y - 0.18 - POLY_BAR, right_edge + 0.18 + POLY_BAR, active_top + 0.18 + POLY_BAR)
    canvas.box("GatPoly", outer[0], outer[1], outer[2], outer[1] + POLY_BAR)
    canvas.box("GatPoly", outer[0], outer[3] - POLY_BAR, outer[2], outer[3])

    # one gate contact at the left end of the upper bar; more poly only adds capacitance
    gate_y = outer[3] - POLY_BAR / 2
    contact_x = outer[0] - 0.2
    canvas.box("GatPoly", contact_x - 0.25, gate_y - 0.25, outer[0] + POLY_BAR, gate_y + 0.25)
    canvas.box("Cont", contact_x - 0.08, gate_y - 0.08, contact_x + 0.08, gate_y + 0.08)
    canvas.stack("Metal1", "Metal3", contact_x - 0.25, gate_y - 0.25, contact_x + 0.25, gate_y + 0.25)
    gate_pad = contact_x

    # rails leave the active on bare Metal1 only, because any parallel
    # Metal2 along them adds to the capacitance across the switch
    upper_bus = (outer[3] + 0.5, outer[3] + 0.5 + BUS)
    upper_bar = ((upper_bus[0] + upper_bus[1]) / 2 - COLLECTOR / 2, (upper_bus[0] + upper_bus[1]) / 2 + COLLECTOR / 2)
    lower_bar = ((lower_bus[0] + lower_bus[1]) / 2 - COLLECTOR / 2, (lower_bus[0] + lower_bus[1]) / 2 + COLLECTOR / 2)
    for centre, net in rail_list:
        if net == upper_net:
            canvas.box("Metal1", centre - 0.08, active_top - 0.1, centre + 0.08, upper_bar[1])
        else:
            canvas.box("Metal1", centre - 0.08, lower_bar[0], centre + 0.08, active_y + 0.1)
    span = (rail_list[0][0] - 0.3, rail_list[-1][0] + 0.3)
    canvas.box("Metal1", span[0], upper_bar[0], span[1], upper_bar[1])
    canvas.box("Metal1", span[0], lower_bar[0], span[1], lower_bar[1])

    ring_right = right_edge + 0.8 + RING_GAP + RING
    ring_top = upper_bus[1] + RING_GAP + RING
    canvas.ring(x0, y0, ring_right, ring_top)
    return {
        "box": (x0, y0, ring_right, ring_top),
        "span": span,
        "upper": upper_bus,
        "lower": lower_bus,
        "upper_bar": upper_bar,
        "lower_bar": lower_bar,
        "gate": (gate_pad, gate_y),
    }


def place_resistor(canvas, size, x, y, up, draw=True):
    """An rppd with its gate terminal at (x, y), running up or down from it; returns its far terminal."""
    variant = canvas.pcell("rppd", {"w": f"{size['w']:.3f}u", "l": f"{size['l']:.3f}u"})
    contacts = sorted(canvas.shapes_of(variant, "Metal1"), key=lambda box: box[1])
    near, far = (contacts[0], contacts[-1]) if up else (contacts[-1], contacts[0])
    origin_x = x - (near[0] + near[2]) / 2
    origin_y = y - (near[1] + near[3]) / 2
    far_centre = (origin_x + (far[0] + far[2]) / 2, origin_y + (far[1] + far[3]) / 2)
    if not draw:
        return far_centre

    # pads grow away from the body to meet the minimum Metal3 area
    outward = 1 if up else -1
    canvas.place(variant, origin_x, origin_y)
    canvas.stack("Metal1", "Metal2", x - 0.23, y - 0.15 - 0.1 * (outward > 0), x + 0.23, y + 0.15 + 0.1 * (outward < 0))
    fx, fy = far_centre
    canvas.stack("Metal1", "Metal3", fx - 0.23, fy - 0.15 - 0.1 * (outward < 0), fx + 0.23, fy + 0.15 + 0.1 * (outward > 0))
    return far_centre


def place_cap(canvas, size, centre_x, edge_y, above):
    """A cmim centred on centre_x with its outline starting at edge_y, going up (above) or down.

    Returns its outline and its top plate, both in um.
    """
    variant = canvas.pcell("cmim", {"w": f"{size['w']:.3f}u", "l": f"{size['l']:.3f}u"})
    box = variant.bbox()
    x = snap(centre_x - (box.left + box.right) / 2000)
    y = snap(edge_y - box.bottom / 1000) if above else snap(edge_y - box.top / 1000)
    canvas.place(variant, x, y)
    outline = (x + box.left / 1000, y + box.bottom / 1000, x + box.right / 1000, y + box.top / 1000)
    plate = canvas.shapes_of(variant, "TopMetal1")[0]
    plate = (x + plate[0], y + plate[1], x + plate[2], y + plate[3])

    # the PCell draws the top plate narrower than TopMetal1 allows below about 2.4 um
    centre = ((plate[0] + plate[2]) / 2, (plate[1] + plate[3]) / 2)
    half_x = max(plate[2] - plate[0], 1.7) / 2
    half_y = max(plate[3] - plate[1], 1.7) / 2
    plate = (centre[0] - half_x, centre[1] - half_y, centre[0] + half_x, centre[1] + half_y)
    canvas.box("TopMetal1", *plate)
    return outline, plate


# DRIVER

def inverter_device(canvas, kind, size, x, y, source_to, drain_to):
    """One inverter device at (x, y): sources run to source_to, drains to drain_to,
    and the gates join on a poly bar on the source side with a contact at its left end."""
    variant = canvas.pcell(kind, {"w": f"{size['finger'] * size['fingers']:.3f}u",
                                  "l": f"{size['length']:.3f}u", "ng": str(size["fingers"])})
    canvas.place(variant, x, y)
    centres, active = rails(canvas, variant)
    top = y + size["finger"]
    centres = [x + centre for centre in centres]
    for index, centre in enumerate(centres):
        target = source_to if index % 2 == 0 else drain_to
        if target < y:
            canvas.box("Metal1", centre - 0.08, target, centre + 0.08, y + 0.1)
        else:
            canvas.box("Metal1", centre - 0.08, top - 0.1, centre + 0.08, target)

    left = x + active[0] - 0.18 - POLY_BAR
    right = x + active[2] + 0.18 + POLY_BAR
    if source_to < y:
        bar = (y - 0.18 - POLY_BAR, y - 0.18)
    else:
        bar = (top + 0.18, top + 0.18 + POLY_BAR)
    canvas.box("GatPoly", left, bar[0], right, bar[1])
    gate_y = (bar[0] + bar[1]) / 2
    contact_x = left - 0.2
    canvas.box("GatPoly", contact_x - 0.25, gate_y - 0.25, left + POLY_BAR, gate_y + 0.25)
    canvas.box("Cont", contact_x - 0.08, gate_y - 0.08, contact_x + 0.08, gate_y + 0.08)
    canvas.stack("Metal1", "Metal3", contact_x - 0.25, gate_y - 0.25, contact_x + 0.25, gate_y + 0.25)
    return {"sources": centres[0::2], "drains": centres[1::2], "gate": (contact_x, gate_y),
            "right": x + active[2], "top": top}


def draw_inverter(canvas, n_size, p_size):
    """Bit inverter with its taps, n device left and p device right; returns its connection points."""
    n_height, p_height = n_size["finger"], p_size["finger"]
    ground_y = -2.2
    n_drain_y = n_height + 0.6
    p_drain_y = -1.2
    supply_y = p_height + 1.2

    # n device, sources down to ground, drains up; substrate tap on its left
    tap_x, n_x = -2.2, 0.0
    canvas.place(canvas.pcell("ptap1", {"w": "1.0u", "l": f"{max(n_height, 2.0):.3f}u"}), tap_x, 0.0)
    canvas.box("Metal1", tap_x + 0.08, ground_y, tap_x + 0.92, 0.5)
    n = inverter_device(canvas, "nmos", n_size, n_x, 0.0, ground_y, n_drain_y)
    canvas.box("Metal1", tap_x + 0.08, ground_y - 0.3, n["sources"][-1] + 0.08, ground_y + 0.3)
    n_drain_bar = (n["drains"][0] - 0.3, n["drains"][-1] + 0.3)
    canvas.box("Metal1", n_drain_bar[0], n_drain_y - 0.2, n_drain_bar[1], n_drain_y + 0.2)

    # p device, sources up to the supply bar, drains down; n-well tap on its right
    bit_n_track = n["right"] + 0.9
    bit_track = bit_n_track + 1.2
    p_x = bit_track + 1.4
    p = inverter_device(canvas, "pmos", p_size, p_x, 0.0, supply_y, p_drain_y)
    p_drain_bar = (p["drains"][0] - 0.3, p["drains"][-1] + 0.3)
    canvas.box("Metal1", p_drain_bar[0], p_drain_y - 0.2, p_drain_bar[1], p_drain_y + 0.2)
    ntap_x = p["right"] + 1.0
    ntap_height = max(min(p_height, 4.0), 2.0)
    canvas.place(canvas.pcell("ntap1", {"w": "1.0u", "l": f"{ntap_height:.3f}u"}), ntap_x, p_height - ntap_height)
    canvas.box("NWell", p_x - 0.31, -0.31, ntap_x + 1.0 + 0.31, p_height + 0.31)
    canvas.box("Metal1", p["sources"][0] - 0.08, supply_y - 0.3, ntap_x + 0.92, supply_y + 0.3)
    canvas.box("Metal1", ntap_x + 0.08, p_height - ntap_height + 0.5, ntap_x + 0.92, supply_y + 0.3)

    # gates and drains joined across the gap on their own Metal2 tracks
    n_drain_end = (n_drain_bar[1] - 0.25, n_drain_y)
    p_drain_end = (p_drain_bar[0] + 0.25, p_drain_y)
    for point in (n_drain_end, p_drain_end):
        canvas.stack("Metal1", "Metal3", point[0] - 0.25, point[1] - 0.2, point[0] + 0.25, point[1] + 0.2)
    canvas.route([n["gate"], (bit_track, n["gate"][1]), (bit_track, p["gate"][1]), p["gate"]])
    canvas.route([n_drain_end, (bit_n_track, n_drain_y), (bit_n_track, p_drain_y), p_drain_end])

    return {
        "bit": n["gate"],
        "bit_n": n_drain_end,
        "ground": (tap_x + 0.08, ground_y),
        "supply": (ntap_x + 0.5, supply_y),
        "right": ntap_x + 1.0 + 0.31,
        "top": max(supply_y + 0.3, n_drain_y + 0.2, p["gate"][1] + 0.25, n_height + 0.5),
    }


# CELL

def start_cell(cell):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(cell)
    return layout, top, Canvas(layout, top)


def new_driver(layout, cell, devices):
    """Bit inverter drawn in its own cell, to be dropped in place once the gate resistors are placed."""
    inverter_n = mos_size(device(devices, "xinv_n", "sg13_lv_nmos", cell))
    inverter_p = mos_size(device(devices, "xinv_p", "sg13_lv_pmos", cell))
    block = layout.create_cell(f"{cell}_driver")
    return block, draw_inverter(Canvas(layout, block), inverter_n, inverter_p)


def drop_driver(canvas, block, driver, offset, shift=0.0):
    """Place the driver cell moved down by offset and across by shift, and label bit, vdd and vss on it."""
    canvas.cell.insert(db.CellInstArray(block.cell_index(), db.Trans(db.Point(dbu(shift), dbu(offset)))))
    bit = (driver["bit"][0] + shift, driver["bit"][1] + offset)
    bit_n = (driver["bit_n"][0] + shift, driver["bit_n"][1] + offset)
    supply = (driver["supply"][0] + shift, driver["supply"][1] + offset)
    ground = (driver["ground"][0] + shift, driver["ground"][1] + offset)
    canvas.pin("Metal1", "bit", bit[0] - 0.2, bit[1] - 0.2, bit[0] + 0.2, bit[1] + 0.2)
    canvas.pin("Metal1", "vdd", supply[0] - 0.4, supply[1] - 0.3, supply[0] + 0.4, supply[1] + 0.3)
    canvas.pin("Metal1", "vss", ground[0] + 0.1, ground[1] - 0.3, ground[0] + 0.9, ground[1] + 0.3)
    return {"bit": bit, "bit_n": bit_n, "ground": ground}


def finish_cell(layout, top, cell):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT / f"{cell}.gds"))
    return top.bbox()


def draw_tee(cell):
    devices = read_leaf(cell)
    bypass = mos_size(device(devices, "xbypass", "sg13_lv_nmos", cell))
    shunt = mos_size(device(devices, "xshunt", "sg13_lv_nmos", cell))
    cap = square_size(device(devices, "xcap", "cap_cmim", cell))
    r_bypass = square_size(device(devices, "xr_bypass", "rppd", cell))
    r_shunt = square_size(device(devices, "xr_shunt", "rppd", cell))
    layout, top, canvas = start_cell(cell)
    block, driver = new_driver(layout, cell, devices)
    control_right = driver["right"]

    # RF COLUMN
    resistor_x = control_right + SPACE + 1.0
    column_x = resistor_x + 0.7 + SPACE
    # ground takes the outer rails, so the tank carries the least junction
    shunt_block = draw_switch(canvas, column_x, 0.0, shunt, False, "tank", "vss", "vss")

    # shunt sources to the ring on Metal1, drains up to the tank collector
    box = shunt_block["box"]
    low, high = shunt_block["lower_bar"]
    canvas.box("Metal1", box[0] + 0.5, low, box[2] - 0.5, high)
    upper = shunt_block["upper_bar"]
    span = shunt_block["span"]
    canvas.collector(span[0], span[1], upper)

    # shunt cap above the shunt switch, bottom plate on the tank collector
    tank_x = (span[0] + span[1]) / 2
    outline, plate = place_cap(canvas, cap, tank_x, box[3] + SPACE, above=True)
    canvas.box("Metal5", tank_x - 0.5, upper[0], tank_x + 0.5, outline[1] + 0.5)
    cap_top = outline[3]

    # bypass switch above the cap
    bypass_y = cap_top + SPACE + 1.0
    bypass_block = draw_switch(canvas, column_x, bypass_y, bypass, True, "in", "out", "in")
    span = bypass_block["span"]
    upper, lower = bypass_block["upper"], bypass_block["lower"]
    # TopMetal1 only on a pad at the far end of each collector, because a
    # full-length TopMetal1 bus added more capacitance than the Metal5 bar below it
    in_pad = (span[0], upper[0], span[0] + PAD, upper[1])
    out_pad = (span[1] - PAD, lower[0], span[1], lower[1])
    canvas.collector(span[0], span[1], bypass_block["upper_bar"], in_pad)
    canvas.collector(span[0], span[1], bypass_block["lower_bar"], out_pad)
    ring_box = bypass_block["box"]

    # rings joined on Metal1 along their left sides
    canvas.box("Metal1", box[0] + 0.08, box[3] - 0.5, box[0] + RING - 0.08, ring_box[1] + 0.5)

    # GATE RESISTORS
    # Each rppd sits right beside its switch, so that the long control wires
    # hang on the driver side and add no capacitance to the RF gate.
    shunt_gate = shunt_block["gate"]
    bypass_gate = bypass_block["gate"]
    bit_end = place_resistor(canvas, r_shunt, resistor_x, shunt_gate[1], up=True)
    bypass_down = place_resistor(canvas, r_bypass, resistor_x, bypass_gate[1], up=False, draw=False)
    fits_below = bypass_down[1] - 0.5 > bit_end[1] + 1.5
    bit_n_end = place_resistor(canvas, r_bypass, resistor_x, bypass_gate[1], up=not fits_below)
    canvas.wire("Metal2", [(resistor_x, shunt_gate[1]), shunt_gate])
    canvas.wire("Metal2", [(resistor_x, bypass_gate[1]), bypass_gate])

    # driver below both resistor ends, so its routes rise clear of its own wiring
    offset = min(bit_end[1], bit_n_end[1]) - 1.5 - driver["top"]
    placed = drop_driver(canvas, block, driver, offset)

    # ground from the driver to the shunt ring, under the whole cell and clear of the resistor ends
    ground_x, ground_y = driver["ground"][0], driver["ground"][1] + offset
    link_y = min(ground_y, box[1]) - 1.0
    canvas.box("Metal1", ground_x, link_y - 0.3, ground_x + 0.84, ground_y)
    canvas.box("Metal1", ground_x, link_y - 0.3, box[0] + 0.5, link_y + 0.3)
    canvas.box("Metal1", box[0] + 0.08, link_y - 0.3, box[0] + RING - 0.08, box[1] + 0.5)

    # CONTROL ROUTES
    if abs(bit_end[1] - bit_n_end[1]) < 1.0:
        raise RuntimeError(f"{cell}: bit and bit_n routes meet at y = {bit_end[1]:.2f}")
    bit, bit_n = placed["bit"], placed["bit_n"]
    canvas.route([bit, (bit[0], bit_end[1]), bit_end])
    canvas.route([bit_n, (bit_n[0], bit_n_end[1]), bit_n_end])

    # PINS
    canvas.pin("TopMetal1", "in", *in_pad)
    canvas.pin("TopMetal1", "out", *out_pad)
    canvas.pin("TopMetal1", "mid", *plate)
    canvas.pin("Metal5", "tank", tank_x - 0.5, box[3] - 0.5, tank_x + 0.5, box[3] + 0.5)
    return finish_cell(layout, top, cell)


def place_switch(canvas, name, size, x_edge, y0, upper_net, lower_net, mirrored):
    """A symmetric switch drawn in its own cell and placed with its ring's outer edge at x_edge.

    A mirrored switch lies to the left of x_edge with its gate contact on the
    right, an unmirrored one to the right with its gate on the left. Returns
    the switch geometry in the parent's coordinates.
    """
    cell = canvas.layout.create_cell(name)
    own = Canvas(canvas.layout, cell)
    own.pcells = canvas.pcells
    shape = draw_switch(own, 0.0, y0, size, True, upper_net, lower_net, upper_net)
    if mirrored:
        transform = db.Trans(db.Trans.M90, dbu(x_edge), 0)

        def x(value):
            return x_edge - value
    else:
        transform = db.Trans(db.Trans.R0, dbu(x_edge), 0)

        def x(value):
            return x_edge + value
    canvas.cell.insert(db.CellInstArray(cell.cell_index(), transform))

    def across(pair):
        return tuple(sorted((x(pair[0]), x(pair[1]))))

    left, right = across((shape["box"][0], shape["box"][2]))
    return {
        "box": (left, shape["box"][1], right, shape["box"][3]),
        "span": across(shape["span"]),
        "upper_bar": shape["upper_bar"],
        "lower_bar": shape["lower_bar"],
        "gate": (x(shape["gate"][0]), shape["gate"][1]),
    }


def draw_pi(cell):
    devices = read_leaf(cell)
    sizes = {name: mos_size(device(devices, name, "sg13_lv_nmos", cell))
             for name in ("xhp_in", "xhp_out", "xlp_in", "xlp_out")}
    hp_cap = square_size(device(devices, "xhp_cap", "cap_cmim", cell))
    lp_caps = [square_size(device(devices, name, "cap_cmim", cell)) for name in ("xlp_cap_a", "xlp_cap_b")]
    bleeds = [square_size(device(devices, name, "rppd", cell)) for name in ("xbleed_a", "xbleed_b")]
    gate_resistors = {name: square_size(device(devices, f"xr_{name}", "rppd", cell))
                      for name in ("hp_in", "hp_out", "lp_in", "lp_out")}
    layout, top, canvas = start_cell(cell)
    block, driver = new_driver(layout, cell, devices)

    # SWITCHES
    # The input switches (column a) are mirrored and the output switches
    # (column b) are not, so that all four gates face the gap between the
    # columns, where the gate resistors and the control routes stay.
    lp_height = RING + RING_GAP + BUS + 0.5 + max(sizes["xlp_in"]["finger"], sizes["xlp_out"]["finger"]) \
        + 0.18 + POLY_BAR + 0.5 + BUS + RING_GAP + RING
    hp_y = snap(lp_height + ROW_SPACE)
    column_a = 0.0
    hp_in = place_switch(canvas, f"{cell}_hp_in", sizes["xhp_in"], column_a, hp_y, "hp_a", "in", True)
    lp_in = place_switch(canvas, f"{cell}_lp_in", sizes["xlp_in"], column_a, 0.0, "in", "lp_a", True)
    column_b = column_a + PI_GAP
    hp_out = place_switch(canvas, f"{cell}_hp_out", sizes["xhp_out"], column_b, hp_y, "hp_b", "out", False)
    lp_out = place_switch(canvas, f"{cell}_lp_out", sizes["xlp_out"], column_b, 0.0, "out", "lp_b", False)
    outer_a = min(hp_in["box"][0], lp_in["box"][0])
    outer_b = max(hp_out["box"][2], lp_out["box"][2])

    # RF PADS
    # in and out each join the facing collectors of their two switches with
    # one TopMetal1 strip at the outer end, so the junction stays short.
    layer, size, space, below, above = VIAS[METALS.index("Metal5")]

    def strip(switch_high, switch_low, outer_left):
        low, high = switch_low["upper_bar"][0] - above, switch_high["lower_bar"][1] + above
        if outer_left:
            x1 = min(switch_high["span"][0], switch_low["span"][0])
            return (x1, low, x1 + PAD, high)
        x2 = max(switch_high["span"][1], switch_low["span"][1])
        return (x2 - PAD, low, x2, high)

    in_pad = strip(hp_in, lp_in, True)
    out_pad = strip(hp_out, lp_out, False)
    canvas.collector(*hp_in["span"], hp_in["lower_bar"], in_pad)
    canvas.collector(*lp_in["span"], lp_in["upper_bar"], in_pad)
    canvas.collector(*hp_out["span"], hp_out["lower_bar"], out_pad)
    canvas.collector(*lp_out["span"], lp_out["upper_bar"], out_pad)

    # HIGH-PASS CAP
    # above the gap, top plate (hp_a) on TopMetal1 from the inner end of the
    # input switch's collector, bottom plate (hp_b) on Metal5 from the output's.
    # The pads of both sit at those inner ends.
    ring_top = max(hp_in["box"][3], hp_out["box"][3])
    centre_x = (hp_in["box"][2] + hp_out["box"][0]) / 2
    bottom_plate, plate = place_cap(canvas, hp_cap, centre_x, ring_top + SPACE, above=True)
    inner_a = hp_in["span"][1]
    hp_a_pad = (inner_a - PAD, hp_in["upper_bar"][0] - above, inner_a, hp_in["upper_bar"][1] + above)
    canvas.collector(*hp_in["span"], hp_in["upper_bar"], hp_a_pad)
    canvas.box("TopMetal1", inner_a - PAD, hp_a_pad[1], inner_a, plate[1] + PAD)
    canvas.box("TopMetal1", inner_a - PAD, plate[1], plate[0] + 0.5, plate[1] + PAD)
    inner_b = hp_out["span"][0]
    hp_b_pad = (inner_b, hp_out["upper_bar"][0] - above, inner_b + PAD, hp_out["upper_bar"][1] + above)
    canvas.collector(*hp_out["span"], hp_out["upper_bar"], hp_b_pad)
    canvas.box("Metal5", inner_b, hp_out["upper_bar"][0], inner_b + 1.0, bottom_plate[1] + 1.0)
    canvas.box("Metal5", bottom_plate[2] - 0.5, bottom_plate[1], inner_b + 1.0, bottom_plate[1] + 1.0)

    # LOW-PASS CAPS AND BLEEDS
    # Each shunt cap sits below its switch with its top plate on the collector's
    # TopMetal1 strap. The bleed runs up beside the outer side of its column,
    # lp_a end low, and its vss end lands on the upper ring of the column.
    lp_plates, cap_bottoms = [], []
    for switch, size, bleed, outer in ((lp_in, lp_caps[0], bleeds[0], "left"), (lp_out, lp_caps[1], bleeds[1], "right")):
        centre = (switch["span"][0] + switch["span"][1]) / 2
        outline, top_plate = place_cap(canvas, size, centre, switch["box"][1] - SPACE, above=False)
        lp_plates.append(top_plate)
        strap = (centre - PAD / 2, top_plate[3] - 0.5, centre + PAD / 2, switch["lower_bar"][1] + above)
        canvas.collector(*switch["span"], switch["lower_bar"], strap)
        cap_bottoms.append((outline[0], outline[1], outline[2]))

        bar_y = (switch["lower_bar"][0] + switch["lower_bar"][1]) / 2
        if outer == "left":
            bleed_x = switch["box"][0] - 0.7 - SPACE / 2
            post = switch["span"][0] + POST
        else:
            bleed_x = switch["box"][2] + 0.7 + SPACE / 2
            post = switch["span"][1] - POST
        far = place_resistor(canvas, bleed, bleed_x, bar_y, up=True)
        canvas.wire("Metal2", [(bleed_x, bar_y), (post, bar_y)])
        canvas.box("Metal2", post - POST / 2 - 0.25, switch["lower_bar"][0], post + POST / 2 + 0.25, switch["lower_bar"][1])
        upper = hp_in if outer == "left" else hp_out
        if not upper["box"][1] + 0.5 < far[1] < upper["box"][3] - 0.5:
            raise RuntimeError(f"{cell}: bleed end at y = {far[1]:.2f} misses the upper ring")
        ring_x = upper["box"][0] + 0.5 if outer == "left" else upper["box"][2] - 0.5
        canvas.box("Metal1", min(bleed_x, ring_x), far[1] - 0.3, max(bleed_x, ring_x), far[1] + 0.3)

    # rings of one column joined on Metal1 at their outer sides
    for upper, lower, side in ((hp_in, lp_in, 0), (hp_out, lp_out, 2)):
        x = upper["box"][side]
        inward = 1 if side == 0 else -1
        canvas.box("Metal1", x + inward * 0.08, lower["box"][3] - 0.5, x + inward * (RING - 0.08), upper["box"][1] + 0.5)

    # GATE RESISTORS
    # in two columns in the gap, each beside its own gate and running down
    resistor_a = snap(hp_in["box"][2] + 0.7 + SPACE)
    resistor_b = snap(hp_out["box"][0] - 0.7 - SPACE)
    ends = {}
    for name, switch, x in (("hp_in", hp_in, resistor_a), ("lp_in", lp_in, resistor_a),
                            ("hp_out", hp_out, resistor_b), ("lp_out", lp_out, resistor_b)):
        gate = switch["gate"]
        ends[name] = place_resistor(canvas, gate_resistors[name], x, gate[1], up=False)
        canvas.wire("Metal2", [(x, gate[1]), gate])
    if ends["hp_in"][1] - 1.5 < lp_in["gate"][1] + 0.5:
        raise RuntimeError(f"{cell}: the high-pass gate resistors reach the low-pass gates")

    # DRIVER AND GROUND
    # The driver sits under the gap, below the low-pass resistor ends, with its
    # bit and bit_n points centred in the gap as the two trunks. It drops below
    # the low-pass caps too if it is wider than the room between them.
    shift_x = snap(centre_x - (driver["bit"][0] + driver["bit_n"][0]) / 2)
    driver_span = (shift_x + driver["ground"][0], shift_x + driver["right"])
    drop = min(ends["lp_in"][1], ends["lp_out"][1]) - 1.5
    for left, bottom, right in cap_bottoms:
        if left < driver_span[1] and right > driver_span[0]:
            drop = min(drop, bottom - SPACE)
    placed = drop_driver(canvas, block, driver, drop - driver["top"], shift_x)

    # vss bus under the whole cell joins the driver, both columns and the low-pass caps
    ground_x, ground_y = placed["ground"]
    bus_y = min(ground_y, min(bottom for _, bottom, _ in cap_bottoms)) - 1.5
    canvas.box("Metal1", outer_a + 0.08, bus_y - 0.4, outer_b - 0.08, bus_y + 0.4)
    canvas.box("Metal1", ground_x, bus_y, ground_x + 0.84, ground_y)
    for x in (outer_a + 0.08, outer_b - RING + 0.08):
        canvas.box("Metal1", x, bus_y, x + RING - 0.16, lp_in["box"][1] + 0.5)
    for left, bottom, right in cap_bottoms:
        middle = (left + right) / 2
        canvas.box("Metal5", middle - 0.5, bus_y - 0.4, middle + 0.5, bottom + 0.6)
        canvas.stack("Metal1", "Metal5", middle - 0.5, bus_y - 0.4, middle + 0.5, bus_y + 0.4)

    # CONTROL ROUTES
    # bit_n feeds the high-pass resistors and bit the low-pass ones, each
    # straight up from the driver and then across the gap on Metal3
    for point, names in ((placed["bit"], ("lp_in", "lp_out")), (placed["bit_n"], ("hp_in", "hp_out"))):
        level = ends[names[0]][1]
        if abs(ends[names[1]][1] - level) > 1e-6:
            raise RuntimeError(f"{cell}: the ends of {names[0]} and {names[1]} are not level")
        if not resistor_a + 0.6 < point[0] < resistor_b - 0.6:
            raise RuntimeError(f"{cell}: the trunk at x = {point[0]:.2f} meets a gate resistor")
        canvas.wire("Metal2", [point, (point[0], level)])
        canvas.stack("Metal2", "Metal3", point[0] - 0.25, level - 0.25, point[0] + 0.25, level + 0.25)
        canvas.wire("Metal3", [ends[names[0]], ends[names[1]]])

    # PINS
    canvas.pin("TopMetal1", "in", *in_pad)
    canvas.pin("TopMetal1", "out", *out_pad)
    canvas.pin("TopMetal1", "hp_a", *hp_a_pad)
    canvas.pin("TopMetal1", "hp_b", *hp_b_pad)
    canvas.pin("TopMetal1", "lp_a", *lp_plates[0])
    canvas.pin("TopMetal1", "lp_b", *lp_plates[1])
    return finish_cell(layout, top, cell)


def main():
    for cell, draw in [(cell, draw_tee) for cell in TEE_CELLS] + [(cell, draw_pi) for cell in PI_CELLS]:
        bbox = draw(cell)
        print(f"{cell}: {bbox.width() / 1000:.2f} x {bbox.height() / 1000:.2f} um -> build/gds/{cell}.gds")


try:
    main()
except NetlistError as error:
    print(f"layout: {error}", file=sys.stderr)
    sys.exit(1)
