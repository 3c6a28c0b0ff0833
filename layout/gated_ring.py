# Gated ring core layout

import os

import klayout.db as db

OUTPUT = "build/gds/gated_ring.gds"

# device widths per stage (um)
# Stage 0 is the NAND, whose enables are wider for its three-high pull-down.
# In every stage the enable pair and the transmission gate are sized so that
# EN and ENB put equal and opposite charge on x and h at a window edge.
SIZES = {
    0: {"p_in": 2.0, "p_run": 2.0, "p_en": 2.8, "tg_p": 0.82, "n_in": 2.0, "n_run": 2.0, "n_en": 1.6, "tg_n": 0.78},
    1: {"p_in": 2.0, "p_en": 2.2, "tg_p": 0.82, "n_in": 1.4, "n_en": 1.2, "tg_n": 0.78},
    2: {"p_in": 2.0, "p_en": 2.2, "tg_p": 0.82, "n_in": 1.4, "n_en": 1.2, "tg_n": 0.78},
}

# grid (um)
# Each cell has an NMOS row on the VSS rail, a channel of Metal3 tracks, and a
# PMOS row under the VRAIL rail; every PMOS sits above an NMOS in one column.
SLOT = 1.4
EDGE = 0.6
RAIL_WIDTH = 0.6
RAIL_SPACE = 0.5
NMOS_Y = 1.2
NMOS_TALLEST = 2.0
PMOS_TALLEST = 3.0
TRACK_WIDTH = 0.26
CELL_WIDTH = 2 * EDGE + 6 * SLOT
CENTRE = CELL_WIDTH / 2

# tracks from the bottom of the channel: stage net, reader net, space above (um)
# The stages and the reader sit side by side, so their own nets share heights.
# EN and ENB lie at the two edges of the channel, away from each other and
# from the held nodes, since their coupling is charge injected at every edge.
TRACKS = [("EN", "EN", 0.8), ("x", "tx", 0.5), ("h", "ty", 0.5), ("in", "tz", 0.4), ("RUN", "fvn", 0.4),
          ("vp", "TAP", 0.4), ("tvn", "tvn", 0.4), ("tvp", "tvp", 0.8), ("ENB", "ENB", 0.0)]
CHANNEL_Y = NMOS_Y + NMOS_TALLEST + 1.0

# With the top stage centred and pins a quarter pitch either side of centre,
# all three stage wires are 1.5 pitches long. The pitch is the least at which
# the rows clear each other.
PITCH = 11.4
PIN_OFFSET = PITCH / 4
ROW = 1.5 * PITCH

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0), "pSD": (14, 0),
}
PIN_LAYERS = {"Metal3": (30, 2), "Metal4": (50, 2)}
TEXT_LAYERS = {"Metal3": (30, 25), "Metal4": (50, 25)}
PORTS = ("EN", "ENB", "RUN", "TAP")
SUPPLIES = ("VRAIL", "VSS")


def track_heights():
    """Centre of every track, for stage cells and for the reader."""
    heights = {"stage": {}, "reader": {}}
    bottom = CHANNEL_Y
    for stage_net, reader_net, space in TRACKS:
        heights["stage"][stage_net] = bottom + TRACK_WIDTH / 2
        heights["reader"][reader_net] = bottom + TRACK_WIDTH / 2
        bottom += TRACK_WIDTH + space
    return heights, bottom


HEIGHTS, CHANNEL_TOP = track_heights()
PMOS_Y = CHANNEL_TOP + 1.0
VSS_RAIL = (NMOS_Y - RAIL_SPACE - RAIL_WIDTH, NMOS_Y - RAIL_SPACE)
VRAIL_RAIL = (PMOS_Y + PMOS_TALLEST + RAIL_SPACE, PMOS_Y + PMOS_TALLEST + RAIL_SPACE + RAIL_WIDTH)
CELL_HEIGHT = VRAIL_RAIL[1]
assert ROW > CELL_HEIGHT + 1.0, "rows overlap"


def terminals(x, entry, slot):
    """Riser positions of a device's source, gate and drain, the same in every column."""
    # Beside the tie column the source riser moves further out, which keeps
    # the TAP reader's tvn and tvp off h2.
    return ((entry[2], x - (0.45 if slot == 1 else 0.01)), (entry[3], x + 0.42), (entry[4], x + 0.88))


def plan(devices, cell):
    """Route of every diffusion: a rail for the supplies, an M1 bridge to a neighbour on the same net, else a riser."""
    routes = {slot: ["riser", "riser"] for slot, entry in enumerate(devices) if entry}
    bridges = []
    for slot, entry in enumerate(devices):
        if not entry:
            continue
        for side, net in ((0, entry[2]), (1, entry[4])):
            if net in SUPPLIES:
                routes[slot][side] = "rail"
        following = devices[slot + 1] if slot + 1 < len(devices) else None
        if following and entry[4] == following[2] and entry[4] not in SUPPLIES:
            bridges.append(slot)

    # A bridged pair needs a riser only where its net reaches other terminals
    for slot in bridges:
        net = devices[slot][4]
        others = sum(1 for row in cell for index, entry in enumerate(row) if entry
                     for side, name in ((2, entry[2]), (3, entry[3]), (4, entry[4]))
                     if name == net and (row is not devices or (index, side) not in ((slot, 4), (slot + 1, 2))))
        routes[slot + 1][0] = "none"
        if not others and net not in PORTS:
            routes[slot][1] = "none"
    return routes, bridges


def risers(row, x0, cell):
    """Every riser of one device row as (net, x)."""
    routes, _ = plan(row, cell)
    found = []
    for slot, entry in enumerate(row):
        if entry:
            x = x0 + EDGE + slot * SLOT
            (source, source_x), gate_point, (drain, drain_x) = terminals(x, entry, slot)
            found.append(gate_point)
            if routes[slot][0] == "riser":
                found.append((source, source_x))
            if routes[slot][1] == "riser":
                found.append((drain, drain_x))
    return found


def spans(cell, x0):
    """Left and right end of every net's risers in a cell's two rows."""
    found = {}
    for row in cell:
        for net, x in risers(row, x0, cell):
            low, high = found.get(net, (x, x))
            found[net] = (min(low, x), max(high, x))
    return found


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("gated_ring")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y, pin=False):
        if pin:
            self.top.shapes(self.layout.layer(*PIN_LAYERS[layer])).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(self.layout.layer(*TEXT_LAYERS[layer])).insert(db.DText(text, x, y))

    def place(self, kind, width, x, y):
        key = (kind, width)
        if key not in self.pcells:
            params = {"w": f"{width:g}u", "l": "0.13u", "ng": "1"}
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(self.pcells[key].cell_index(), db.DTrans(x, y)))

    def via(self, layer, x, y):
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def track(self, block, net, left, right, y0):
        """A Metal3 track, at least long enough for the minimum area."""
        y = y0 + HEIGHTS[block][net]
        if right - left < 0.8:
            left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
        self.box("Metal3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

    def rise(self, block, x, start, net, y0):
        """M2 riser from a device terminal to its Metal3 track, up from NMOS or down from PMOS."""
        y = y0 + HEIGHTS[block][net]
        self.box("Metal2", x - 0.1, min(start, y - 0.145), x + 0.1, max(start, y + 0.145))
        self.via("Via2", x, y)

    def device(self, block, entry, slot, x, y0, routes):
        """One finger with its gate contact toward the channel; each diffusion goes to a rail, a riser or a bridge."""
        kind, width = entry[0], entry[1]
        upward = kind == "nmos"
        bottom = y0 + (NMOS_Y if upward else PMOS_Y)
        self.place(kind, width, x, bottom)
        (source, source_x), (gate, riser_x), (drain, drain_x) = terminals(x, entry, slot)

        # Below 0.3 um the PCell draws a dogbone, which moves the gate and the drain stripe
        gate_x = x + (0.435 if width < 0.3 else 0.405)
        drain_stripe = x + (0.72 if width < 0.3 else 0.66)

        # gate contact, above an NMOS and below a PMOS
        edge, sign = (bottom + width, 1) if upward else (bottom, -1)
        pad = edge + sign * 0.45
        self.box("GatPoly", gate_x - 0.065, min(edge, edge + sign * 0.35), gate_x + 0.065, max(edge, edge + sign * 0.35))
        self.box("GatPoly", gate_x - 0.15, pad - 0.15, gate_x + 0.15, pad + 0.15)
        self.box("Cont", gate_x - 0.08, pad - 0.08, gate_x + 0.08, pad + 0.08)
        self.box("Metal1", gate_x - 0.155, pad - 0.155, gate_x + 0.155, pad + 0.155)
        self.via("Via1", riser_x, pad)
        self.rise(block, riser_x, pad - sign * 0.145, gate, y0)

        # source and drain, to the rail, or jogged out to a riser
        middle = bottom + width / 2 - 0.03
        rail = y0 + (sum(VSS_RAIL) if upward else sum(VRAIL_RAIL)) / 2
        for stripe, riser, net, route in ((x + 0.15, source_x, source, routes[0]), (drain_stripe, drain_x, drain, routes[1])):
            if route == "rail":
                self.box("Metal1", stripe - 0.08, min(rail, bottom + 0.1), stripe + 0.08, max(rail, bottom + width - 0.1))
            elif route == "riser":
                self.box("Metal1", stripe - 0.15, middle - 0.165, stripe + 0.15, middle + 0.165)
                self.via("Via1", stripe, middle)
                self.box("Metal2", min(stripe, riser) - 0.145, middle - 0.145, max(stripe, riser) + 0.145, middle + 0.145)
                self.rise(block, riser, middle - sign * 0.145, net, y0)

    def tie(self, kind, x, y0):
        """Substrate or well tie, 2 x 2 contacts, on its rail."""
        bottom = y0 + (NMOS_Y if kind == "ptap" else PMOS_Y)
        rail = y0 + (sum(VSS_RAIL) if kind == "ptap" else sum(VRAIL_RAIL)) / 2
        self.box("Activ", x, bottom, x + 0.7, bottom + 0.7)
        if kind == "ptap":
            self.box("pSD", x - 0.18, bottom - 0.18, x + 0.88, bottom + 0.88)
        for dx in (0.1, 0.44):
            for dy in (0.1, 0.44):
                self.box("Cont", x + dx, bottom + dy, x + dx + 0.16, bottom + dy + 0.16)
        self.box("Metal1", x + 0.05, bottom + 0.05, x + 0.65, bottom + 0.65)
        self.box("Metal1", x + 0.2, min(rail, bottom + 0.3), x + 0.5, max(rail, bottom + 0.3))

    def cell(self, block, cell, x0, y0, right):
        """A tie column, the device columns, the rails, the well and the PMOS implant."""
        nmos_row, pmos_row = cell
        self.box("Metal1", x0, y0 + VSS_RAIL[0], right, y0 + VSS_RAIL[1])
        self.box("Metal1", x0, y0 + VRAIL_RAIL[0], right, y0 + VRAIL_RAIL[1])
        self.box("NWell", x0 + 0.1, y0 + PMOS_Y - 0.6, right - 0.1, y0 + PMOS_Y + PMOS_TALLEST + 0.31)
        pmos_x = [x0 + EDGE + slot * SLOT for slot, entry in enumerate(pmos_row) if entry]
        self.box("pSD", min(pmos_x) - 0.18, y0 + PMOS_Y - 0.3, max(pmos_x) + 0.99, y0 + PMOS_Y + PMOS_TALLEST + 0.3)
        self.tie("ptap", x0 + EDGE, y0)
        self.tie("ntap", x0 + EDGE, y0)
        for row in cell:
            routes, bridges = plan(row, cell)
            for slot, entry in enumerate(row):
                if entry:
                    self.device(block, entry, slot, x0 + EDGE + slot * SLOT, y0, routes[slot])

            # M1 bridges between neighbours that share a diffusion net
            for slot in bridges:
                left = x0 + EDGE + slot * SLOT + (0.72 if row[slot][1] < 0.3 else 0.66)
                right_stripe = x0 + EDGE + (slot + 1) * SLOT + 0.15
                # at the left device's riser height, which lies within the right device in every cell here
                middle = row[slot][1] / 2 - 0.03
                assert middle + 0.165 <= row[slot + 1][1] + 0.1, "bridge leaves the right device"
                middle += y0 + (NMOS_Y if row[slot][0] == "nmos" else PMOS_Y)
                self.box("Metal1", left - 0.08, middle - 0.165, right_stripe + 0.08, middle + 0.165)


def stage_cell(index):
    """NMOS and PMOS rows of one stage: tie column, reader input, gate, enable, input, RUN."""
    # Stage 2 carries the TAP reader's input pair where stages 0 and 1 carry its dummies
    size = SIZES[index]
    reader_n = ("nmos", 0.4, "tvn" if index == 2 else "VSS", "h", "VSS")
    reader_p = ("pmos", 0.6, "tvp" if index == 2 else "VRAIL", "h", "VRAIL")
    if index == 0:
        nmos_stack = [("nmos", size["n_en"], "x", "EN", "s0"), ("nmos", size["n_in"], "s0", "in", "vn"),
                      ("nmos", size["n_run"], "vn", "RUN", "VSS")]
        pmos_run = ("pmos", size["p_run"], "VRAIL", "RUN", "vp")
    else:
        nmos_stack = [("nmos", size["n_en"], "x", "EN", "vn"), ("nmos", size["n_in"], "vn", "in", "VSS"), None]
        pmos_run = None
    nmos = [None, reader_n, ("nmos", size["tg_n"], "h", "EN", "x")] + nmos_stack
    pmos = [None, reader_p, ("pmos", size["tg_p"], "h", "ENB", "x"), ("pmos", size["p_en"], "x", "ENB", "vp"),
            ("pmos", size["p_in"], "vp", "in", "VRAIL"), pmos_run]
    return nmos, pmos


# TAP reader: clocked inverter into tx, latch, output
# Each column pairs devices whose gates share a net, or EN under ENB, so that
# the risers of a column never cross.
READER = (
    [None, ("nmos", 0.4, "tvn", "EN", "tx"), ("nmos", 2.0, "VSS", "tx", "lvn"), ("nmos", 2.0, "lvn", "EN", "ty"),
     ("nmos", 1.2, "VSS", "ty", "tz"), ("nmos", 0.2, "VSS", "tz", "fvn"), None, ("nmos", 0.2, "fvn", "ENB", "ty"),
     ("nmos", 1.0, "VSS", "tz", "TAP")],
    [None, ("pmos", 0.6, "tvp", "ENB", "tx"), ("pmos", 3.0, "VRAIL", "tx", "lvp"), ("pmos", 3.0, "lvp", "ENB", "ty"),
     ("pmos", 1.8, "VRAIL", "ty", "tz"), ("pmos", 0.3, "VRAIL", "tz", "fvp"), ("pmos", 0.3, "fvp", "EN", "ty"), None,
     ("pmos", 1.5, "VRAIL", "tz", "TAP")],
)
READER_WIDTH = 2 * EDGE + len(READER[0]) * SLOT


def main():
    drawing = Drawing()
    origins = [(0.0, 0.0), (PITCH, 0.0), (PITCH / 2, ROW)]
    out_x = CENTRE - PIN_OFFSET
    in_x = CENTRE + PIN_OFFSET
    reader_x = PITCH / 2 + CELL_WIDTH + 1.0
    reader_right = reader_x + READER_WIDTH

    # place the three stages and the reader
    for index, (x0, y0) in enumerate(origins):
        cell = stage_cell(index)
        drawing.cell("stage", cell, x0, y0, x0 + CELL_WIDTH)
        found = spans(cell, x0)
        for net, (left, right) in found.items():
            if net in SUPPLIES:
                continue
            if net == "h":
                left = min(left, x0 + out_x)
            if net == "in":
                right = max(right, x0 + in_x)
            if net == "RUN":
                left = x0 - 0.8
            drawing.track("stage", net, left - 0.2, right + 0.2, y0)
        for net in ("x", "h"):
            drawing.label("Metal3", f"{net}{index}", found[net][1], y0 + HEIGHTS["stage"][net])
    drawing.cell("reader", READER, reader_x, ROW, reader_right)
    reader = spans(READER, reader_x)
    for net, (left, right) in reader.items():
        if net not in SUPPLIES:
            drawing.track("reader", net, left - 0.2, right + 0.2, ROW)

    # join the rails and the shared tracks along each row
    for rail in (VSS_RAIL, VRAIL_RAIL):
        drawing.box("Metal1", CELL_WIDTH - 0.1, rail[0], PITCH + 0.1, rail[1])
        drawing.box("Metal1", PITCH / 2 + CELL_WIDTH - 0.1, ROW + rail[0], reader_x + 0.1, ROW + rail[1])
    stage_two = spans(stage_cell(2), PITCH / 2)
    for net in ("EN", "ENB"):
        drawing.track("stage", net, spans(stage_cell(0), 0.0)[net][0] - 0.2, spans(stage_cell(1), PITCH)[net][1] + 0.2, 0.0)
        drawing.track("stage", net, min(stage_two[net][0], PITCH / 2 + CENTRE - 0.6) - 0.2, reader[net][1] + 0.2, ROW)
    for net in ("tvn", "tvp"):
        drawing.track("stage", net, stage_two[net][0] - 0.2, reader[net][1] + 0.2, ROW)

    # stage wires
    # Every input is raised inside its cell to the height of the output pin.
    # Stage 0 feeds stage 1 along the bottom row on Metal5; stage 1 rises
    # straight into stage 2's input and stage 2 drops straight into stage 0's.
    pin_y = HEIGHTS["stage"]["h"]
    in_y = HEIGHTS["stage"]["in"]
    for x0, y0 in origins:
        drawing.via("Via3", x0 + out_x, y0 + pin_y)
        drawing.box("Metal4", x0 + out_x - 0.2, y0 + pin_y - 0.2, x0 + out_x + 0.2, y0 + pin_y + 0.2)
        drawing.via("Via3", x0 + in_x, y0 + in_y)
        drawing.box("Metal4", x0 + in_x - 0.2, y0 + in_y - 0.2, x0 + in_x + 0.2, y0 + in_y + 0.2)
        drawing.box("Metal4", x0 + in_x - 0.1, y0 + pin_y - 0.1, x0 + in_x + 0.1, y0 + in_y)
    for x in (out_x, PITCH + in_x):
        drawing.via("Via4", x, pin_y)
        drawing.box("Metal4", x - 0.2, pin_y - 0.2, x + 0.2, pin_y + 0.2)
        drawing.box("Metal5", x - 0.2, pin_y - 0.2, x + 0.2, pin_y + 0.2)
    drawing.box("Metal5", out_x - 0.15, pin_y - 0.15, PITCH + in_x + 0.15, pin_y + 0.15)
    drawing.box("Metal4", PITCH + out_x - 0.1, pin_y, PITCH + out_x + 0.1, ROW + pin_y)
    drawing.box("Metal4", in_x - 0.1, pin_y, in_x + 0.1, ROW + pin_y)

    # centre-fed EN and ENB spine
    spine_x = PITCH / 2 + CENTRE
    for net, x in (("EN", spine_x - 0.4), ("ENB", spine_x + 0.4)):
        bottom, top = HEIGHTS["stage"][net], ROW + HEIGHTS["stage"][net]
        drawing.box("Metal4", x - 0.1, bottom - 0.15, x + 0.1, top + 0.15)
        drawing.via("Via3", x, bottom)
        drawing.via("Via3", x, top)
        drawing.label("Metal4", net, x, (bottom + top) / 2, pin=True)

    # supply straps at both ends, from the rails up to Metal4
    left_end, right_end = -1.2, max(reader_right, PITCH + CELL_WIDTH) + 1.2
    for net, rail, x in (("VSS", VSS_RAIL, left_end), ("VRAIL", VRAIL_RAIL, left_end - 1.6),
                         ("VSS", VSS_RAIL, right_end), ("VRAIL", VRAIL_RAIL, right_end + 1.6)):
        for y0, start, end in ((0.0, 0.0, PITCH + CELL_WIDTH), (ROW, PITCH / 2, reader_right)):
            drawing.box("Metal1", min(x - 0.3, start), y0 + rail[0], max(x + 0.3, end), y0 + rail[1])
            centre = y0 + sum(rail) / 2
            for layer, via in (("Metal2", "Via1"), ("Metal3", "Via2"), ("Metal4", "Via3")):
                drawing.box(layer, x - 0.3, centre - 0.3, x + 0.3, centre + 0.3)
                drawing.via(via, x, centre)
        drawing.box("Metal4", x - 0.3, sum(rail) / 2 - 0.3, x + 0.3, ROW + sum(rail) / 2 + 0.3)
        if x < 0:
            drawing.label("Metal4", net, x, ROW / 2 + sum(rail) / 2, pin=True)

    # remaining ports
    drawing.label("Metal3", "RUN", -0.8, HEIGHTS["stage"]["RUN"], pin=True)
    drawing.label("Metal3", "TAP", reader["TAP"][1], ROW + HEIGHTS["reader"]["TAP"], pin=True)

    # flatten, and keep only the ports as pins
    drawing.top.flatten(True)
    for layer, datatype in ((8, 2), (5, 2), (31, 2), (1, 2), (63, 0)):
        index = drawing.layout.find_layer(layer, datatype)
        if index is not None:
            drawing.top.shapes(index).clear()
    for cell in list(drawing.layout.each_cell()):
        if cell.cell_index() != drawing.top.cell_index() and cell.parent_cells() == 0:
            cell.delete()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    box = drawing.top.dbbox()
    print(f"gated_ring: wrote {OUTPUT}, {box.width():.1f} x {box.height():.1f} um")


main()
