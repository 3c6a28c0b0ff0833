# Gated ring core layout

import os
import sys

import klayout.db as db

OUTPUT = sys.argv[-1] if len(sys.argv) > 1 and sys.argv[-1].endswith(".gds") else "build/gds/gated_ring.gds"

# device widths per stage (um)
# Stage 0 is the NAND. Its enables are wider for the three-high pull-down,
# and every enable pair is sized so that EN and ENB inject equal and opposite
# charge into x and h.
SIZES = {
    0: {"p_in": 2.0, "p_run": 2.0, "p_en": 3.4, "tg_p": 0.82, "n_in": 2.0, "n_run": 2.0, "n_en": 2.0, "tg_n": 0.78},
    1: {"p_in": 2.0, "p_en": 2.5, "tg_p": 0.82, "n_in": 1.4, "n_en": 1.4, "tg_n": 0.78},
    2: {"p_in": 2.0, "p_en": 2.5, "tg_p": 0.82, "n_in": 1.4, "n_en": 1.4, "tg_n": 0.78},
}

# grid (um)
SLOT = 2.2
SLOTS = 12
CELL_WIDTH = SLOTS * SLOT
GAP = 3.6
PITCH = CELL_WIDTH + GAP
CENTRE = CELL_WIDTH / 2
PIN_OFFSET = 1.2
ROW = PITCH / 2 + 4 * PIN_OFFSET
TRACK_WIDTH = 0.26
SUPPLY_WIDTH = 0.8
TRACK_SPACE = 0.3
TRACK_BASE = 4.4

TRACKS = ["VSS", "EN", "in", "vn", "s0", "RUN", "x", "h", "tvn", "tvp", "vp", "ENB",
          "tx", "lvp", "lvn", "ty", "tz", "fvp", "fvn", "TAP", "VRAIL"]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0), "pSD": (14, 0),
}
PIN_LAYERS = {"Metal3": (30, 2), "Metal4": (50, 2)}
TEXT_LAYERS = {"Metal3": (30, 25), "Metal4": (50, 25)}


def track_centres():
    """Centre of every track, wide supply tracks included."""
    centres, top = {}, TRACK_BASE
    for name in TRACKS:
        width = SUPPLY_WIDTH if name in ("VSS", "VRAIL") else TRACK_WIDTH
        centres[name] = top + width / 2
        top += width + TRACK_SPACE
    return centres


TRACK_Y = track_centres()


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

    def pcell(self, kind, width):
        key = (kind, width)
        if key not in self.pcells:
            params = {"w": f"{width:g}u", "l": "0.13u", "ng": "1"}
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.pcells[key]

    def place(self, kind, width, x, y):
        cell = self.pcell(kind, width)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def via(self, layer, x, y):
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def track(self, name, left, right, y0):
        width = SUPPLY_WIDTH if name in ("VSS", "VRAIL") else TRACK_WIDTH
        y = y0 + TRACK_Y[name]
        self.box("Metal3", left, y - width / 2, right, y + width / 2)

    def rise(self, x, bottom, name, y0):
        """M2 riser from a device terminal up to its Metal3 track."""
        y = y0 + TRACK_Y[name]
        self.box("Metal2", x - 0.1, bottom, x + 0.1, y + 0.145)
        self.via("Via2", x, y)

    def device(self, kind, width, x, y0, source, gate, drain):
        """One finger, with its gate contact above and all three terminals raised to tracks."""
        self.place(kind, width, x, y0)

        # Below 0.3 um the PCell draws a dogbone, which moves the gate and the drain stripe
        narrow = width < 0.3
        gate_x = x + (0.435 if narrow else 0.405)
        drain_x = x + (0.72 if narrow else 0.66)

        # gate contact
        top = y0 + width
        self.box("GatPoly", gate_x - 0.065, top, gate_x + 0.065, top + 0.35)
        self.box("GatPoly", gate_x - 0.15, top + 0.3, gate_x + 0.15, top + 0.6)
        self.box("Cont", gate_x - 0.08, top + 0.37, gate_x + 0.08, top + 0.53)
        self.box("Metal1", gate_x - 0.155, top + 0.295, gate_x + 0.155, top + 0.605)
        self.via("Via1", gate_x, top + 0.45)
        self.rise(gate_x, top + 0.305, gate, y0)

        # source and drain taps, jogged out to their risers
        middle = y0 + width / 2 - 0.03
        for stripe, riser, net in ((x + 0.15, x - 0.4, source), (drain_x, x + 1.21, drain)):
            self.box("Metal1", stripe - 0.15, middle - 0.165, stripe + 0.15, middle + 0.165)
            self.via("Via1", stripe, middle)
            self.box("Metal2", min(stripe, riser) - 0.145, middle - 0.145, max(stripe, riser) + 0.145, middle + 0.145)
            self.rise(riser, middle - 0.145, net, y0)

    def tie(self, kind, x, y0):
        """Substrate or well tie, 2 x 2 contacts, raised to its supply track."""
        self.box("Activ", x, y0, x + 0.7, y0 + 0.7)
        if kind == "ptap":
            self.box("pSD", x - 0.18, y0 - 0.18, x + 0.88, y0 + 0.88)
        for dx in (0.1, 0.44):
            for dy in (0.1, 0.44):
                self.box("Cont", x + dx, y0 + dy, x + dx + 0.16, y0 + dy + 0.16)
        self.box("Metal1", x + 0.05, y0 + 0.05, x + 0.65, y0 + 0.65)
        self.via("Via1", x + 0.35, y0 + 0.35)
        self.rise(x + 0.35, y0 + 0.205, "VRAIL" if kind == "ntap" else "VSS", y0)

    def row(self, devices, x0, y0):
        """Devices in slots, PMOS in one well at the left, NMOS to the right, ties at both ends."""
        pmos_slots = [slot for slot, entry in enumerate(devices) if entry and entry[0] == "pmos"]
        well_right = x0 + (max(pmos_slots) + 1) * SLOT + 0.6 + 0.81 + 0.31 - SLOT
        tallest = max(entry[1] for entry in devices if entry and entry[0] == "pmos")
        self.box("NWell", x0 + 0.1, y0 - 0.31, well_right, y0 + tallest + 0.9)
        self.tie("ntap", x0 + 0.6, y0)
        for slot, entry in enumerate(devices):
            if entry:
                kind, width, source, gate, drain = entry
                self.device(kind, width, x0 + slot * SLOT + 0.6, y0, source, gate, drain)
        self.tie("ptap", x0 + len(devices) * SLOT + 0.6, y0)


def stage_devices(index):
    """Slots of one ring stage: PMOS then NMOS, the reader input or its dummy last in each group."""
    size = SIZES[index]
    if index == 0:
        pmos = [("pmos", size["p_in"], "VRAIL", "in", "vp"), ("pmos", size["p_run"], "VRAIL", "RUN", "vp")]
        nmos = [("nmos", size["n_in"], "vn", "in", "s0"), ("nmos", size["n_run"], "VSS", "RUN", "vn")]
        nmos_enable = ("nmos", size["n_en"], "s0", "EN", "x")
    else:
        pmos = [("pmos", size["p_in"], "VRAIL", "in", "vp"), None]
        nmos = [("nmos", size["n_in"], "VSS", "in", "vn"), None]
        nmos_enable = ("nmos", size["n_en"], "vn", "EN", "x")
    reader_p = ("pmos", 0.3, "VRAIL", "h", "tvp" if index == 2 else "VRAIL")
    reader_n = ("nmos", 0.2, "VSS", "h", "tvn" if index == 2 else "VSS")
    return ([None] + pmos + [("pmos", size["p_en"], "vp", "ENB", "x"), ("pmos", size["tg_p"], "x", "ENB", "h"), reader_p]
            + nmos + [nmos_enable, ("nmos", size["tg_n"], "x", "EN", "h"), reader_n])


READER = [None,
          ("pmos", 0.3, "tvp", "ENB", "tx"), ("pmos", 1.2, "VRAIL", "tx", "lvp"), ("pmos", 1.2, "lvp", "ENB", "ty"),
          ("pmos", 0.6, "VRAIL", "ty", "tz"), ("pmos", 0.3, "VRAIL", "tz", "fvp"), ("pmos", 0.3, "fvp", "EN", "ty"),
          ("pmos", 1.5, "VRAIL", "tz", "TAP"),
          ("nmos", 0.2, "tvn", "EN", "tx"), ("nmos", 0.8, "VSS", "tx", "lvn"), ("nmos", 0.8, "lvn", "EN", "ty"),
          ("nmos", 0.4, "VSS", "ty", "tz"), ("nmos", 0.2, "VSS", "tz", "fvn"), ("nmos", 0.2, "fvn", "ENB", "ty"),
          ("nmos", 1.0, "VSS", "tz", "TAP")]


def used_tracks(devices, x0):
    """Span of every track that a row's risers reach."""
    spans = {}
    for slot, entry in enumerate(devices):
        if entry:
            x = x0 + slot * SLOT + 0.6
            for net, riser in ((entry[2], x - 0.4), (entry[3], x + 0.405), (entry[4], x + 1.21)):
                low, high = spans.get(net, (riser, riser))
                spans[net] = (min(low, riser), max(high, riser))
    spans["VRAIL"] = (min(spans["VRAIL"][0], x0 + 1.1), spans["VRAIL"][1])
    tie = x0 + len(devices) * SLOT + 0.6 + 0.39
    spans["VSS"] = (spans["VSS"][0], max(spans["VSS"][1], tie))
    return spans


def main():
    drawing = Drawing()
    origins = [(0.0, 0.0), (PITCH, 0.0), (PITCH / 2, ROW)]
    reader_x = PITCH + CENTRE - PIN_OFFSET + 2.0
    names = {"in": None, "x": "x", "h": "h", "vp": "vp", "vn": "vn"}

    # place the three stages and the reader
    for index, (x0, y0) in enumerate(origins):
        devices = stage_devices(index)
        drawing.row(devices, x0, y0)
        spans = used_tracks(devices, x0)
        for net, (left, right) in spans.items():
            if net in ("EN", "ENB", "VRAIL", "VSS"):
                left, right = x0, x0 + CELL_WIDTH
            if net in ("in", "h"):
                left, right = min(left, x0 + CENTRE - PIN_OFFSET - 0.2), max(right, x0 + CENTRE + PIN_OFFSET + 0.2)
            if net == "RUN":
                left = x0 - 1.0
            drawing.track(net, left - 0.2, right + 0.2, y0)
        for net in ("x", "h"):
            drawing.label("Metal3", f"{net}{index}", spans[net][0], y0 + TRACK_Y[net])
    drawing.row(READER, reader_x, ROW)
    for net, (left, right) in used_tracks(READER, reader_x).items():
        if net in ("EN", "ENB", "VRAIL", "VSS"):
            left, right = reader_x, reader_x + len(READER) * SLOT + 1.6
        drawing.track(net, left - 0.2, right + 0.2, ROW)
    reader_right = reader_x + len(READER) * SLOT + 1.8

    # join neighbouring rows' shared tracks
    for net in ("EN", "ENB", "VRAIL", "VSS"):
        drawing.track(net, CELL_WIDTH - 0.2, PITCH + 0.2, 0.0)
        drawing.track(net, PITCH / 2 + CELL_WIDTH - 0.2, reader_x + 0.2, ROW)
    for net in ("tvn", "tvp"):
        stage_end = used_tracks(stage_devices(2), PITCH / 2)[net][1]
        reader_start = used_tracks(READER, reader_x)[net][0]
        drawing.track(net, stage_end - 0.2, reader_start + 0.2, ROW)

    # stage wires of equal length
    # Each wire leaves at the output pin (h track, centre - offset) and lands at
    # the next input pin (h track height, centre + offset); with the top stage
    # centred, every wire is PITCH + 2 offsets long.
    out_x = CENTRE - PIN_OFFSET
    in_x = CENTRE + PIN_OFFSET
    pin_y = TRACK_Y["h"]
    in_y = TRACK_Y["in"]

    def stack(x, y, lower, upper):
        if lower:
            drawing.via("Via3", x, y)
        drawing.box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if upper:
            drawing.via("Via4", x, y)
            drawing.box("Metal5", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def input_stub(x, y0):
        drawing.box("Metal4", x - 0.1, y0 + in_y - 0.15, x + 0.1, y0 + pin_y + 0.15)
        drawing.via("Via3", x, y0 + in_y)

    for x0, y0 in origins:
        input_stub(x0 + in_x, y0)

    # stage 0 to stage 1 along the bottom row on Metal5
    stack(out_x, pin_y, True, True)
    stack(PITCH + in_x, pin_y, False, True)
    drawing.box("Metal5", out_x - 0.15, pin_y - 0.15, PITCH + in_x + 0.15, pin_y + 0.15)

    # stage 1 up to stage 2
    stack(PITCH + out_x, pin_y, True, False)
    drawing.box("Metal4", PITCH + out_x - 0.1, pin_y - 0.15, PITCH + out_x + 0.1, ROW + pin_y + 0.15)
    stack(PITCH + out_x, ROW + pin_y, False, True)
    stack(PITCH / 2 + in_x, ROW + pin_y, False, True)
    drawing.box("Metal5", PITCH / 2 + in_x - 0.15, ROW + pin_y - 0.15, PITCH + out_x + 0.15, ROW + pin_y + 0.15)

    # stage 2 down to stage 0
    stack(PITCH / 2 + out_x, ROW + pin_y, True, True)
    stack(in_x, ROW + pin_y, False, True)
    drawing.box("Metal5", in_x - 0.15, ROW + pin_y - 0.15, PITCH / 2 + out_x + 0.15, ROW + pin_y + 0.15)
    drawing.box("Metal4", in_x - 0.1, pin_y - 0.15, in_x + 0.1, ROW + pin_y + 0.15)

    # centre-fed EN and ENB spine
    spine_x = PITCH / 2 + CENTRE
    for net, x in (("EN", spine_x - 0.4), ("ENB", spine_x + 0.4)):
        bottom, top = TRACK_Y[net], ROW + TRACK_Y[net]
        drawing.box("Metal4", x - 0.1, bottom - 0.15, x + 0.1, top + 0.15)
        drawing.via("Via3", x, bottom)
        drawing.via("Via3", x, top)
        drawing.label("Metal4", net, x, (bottom + top) / 2, pin=True)

    # supply straps at both ends
    for net, x in (("VSS", -1.5), ("VRAIL", -2.8), ("VSS", reader_right + 1.5), ("VRAIL", reader_right + 2.8)):
        drawing.track(net, min(x, 0.0) - 0.6, max(x, PITCH + CELL_WIDTH) + 0.6, 0.0)
        drawing.track(net, min(x, PITCH / 2) - 0.6, max(x, reader_right) + 0.6, ROW)
        bottom, top = TRACK_Y[net], ROW + TRACK_Y[net]
        drawing.box("Metal4", x - 0.4, bottom - 0.4, x + 0.4, top + 0.4)
        for y in (bottom, top):
            for dx in (-0.21, 0.21):
                for dy in (-0.21, 0.21):
                    drawing.via("Via3", x + dx, y + dy)
    for net, x in (("VSS", -1.5), ("VRAIL", -2.8)):
        drawing.label("Metal4", net, x, ROW / 2 + TRACK_Y[net], pin=True)

    # remaining ports
    drawing.label("Metal3", "RUN", -1.0, TRACK_Y["RUN"], pin=True)
    tap_right = used_tracks(READER, reader_x)["TAP"][1]
    drawing.label("Metal3", "TAP", tap_right, ROW + TRACK_Y["TAP"], pin=True)

    # flatten, and drop the PCells' own pin shapes so that only the ports are pins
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
