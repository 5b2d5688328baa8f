"""Drawn core of one slice: nbl_gen, write_driver and column_mux."""

import os
import sys
from pathlib import Path

import klayout.db as db

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
import pya  # noqa: E402,F401  the kit's PCells are written against pya
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

# PLACEMENT
SLOT = 1.8            # one device or tap along the row
TRACK = 0.7           # Metal3 channel pitch, 0.2 um lines
CHANNEL_GAP = 0.45    # from the last via of a row to the nearest track
UNIT = 1.15           # boost and ballast MIM square
UNIT_PITCH = 2.6      # 2.35 um Metal5 plates, 0.25 um apart (wide-line space 0.24 um)
BALLAST_UNITS = 4     # ballast units in parallel, set from the extracted node


class Sheet:
    """One cell being drawn, with its Metal2 stubs and Metal3 tracks."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.stubs = []     # (net, x, y where the stub starts)
        self.risers = []    # (net, x, y where the Metal4 riser starts)

    def box(self, layer, x1, y1, x2, y2, trans=db.DTrans()):
        shape = trans * db.DBox(x1, y1, x2, y2)
        self.cell.shapes(self.layers[layer]).insert(shape)

    def pcell(self, name, params, trans):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        return variant

    def extent(self, variant, layer):
        return [box.to_dtype(self.layout.dbu) for box in
                db.Region(variant.begin_shapes_rec(self.layers[layer])).merged().each()]

    def mos(self, kind, width, trans, source, gate, drain):
        """A one-finger device in slot coordinates: active above y = 0, gate pad below."""
        variant = self.pcell(kind, {"w": f"{width:g}u", "l": "0.13u", "ng": 1}, trans)
        poly = self.extent(variant, "GatPoly")[0].bbox()
        stripes = sorted(shape.bbox().center().x for shape in self.extent(variant, "Metal1"))
        top = max(shape.bbox().top for shape in self.extent(variant, "Activ"))
        middle = poly.center().x
        # The gate column sits beside the source, which is mostly a supply: beside the drain
        # the two stubs ran 0.21 um apart through the channel and slowed the kick chain.
        gate_x = stripes[0] - 0.41

        # gate pad below the active, strapped out to the gate column
        self.box("GatPoly", poly.left, -0.30, poly.right, poly.bottom + 0.01, trans)
        self.box("GatPoly", middle - 0.15, -0.54, middle + 0.15, -0.24, trans)
        self.box("Cont", middle - 0.08, -0.47, middle + 0.08, -0.31, trans)
        self.box("Metal1", gate_x - 0.145, -0.50, middle + 0.13, -0.28, trans)
        self.box("Via1", gate_x - 0.095, -0.485, gate_x + 0.095, -0.295, trans)
        self.stubs.append((gate, trans * db.DPoint(gate_x, -0.535)))

        # source and drain vias just past the active
        for net, x in zip((source, drain), stripes):
            self.box("Metal1", x - 0.105, top - 0.10, x + 0.105, top + 0.27, trans)
            self.box("Via1", x - 0.095, top + 0.03, x + 0.095, top + 0.22, trans)
            self.stubs.append((net, trans * db.DPoint(x, top - 0.02)))

    def tap(self, kind, size, trans, net):
        self.pcell(kind, {"w": f"{size:g}u", "l": f"{size:g}u"}, trans)
        middle = size / 2
        self.box("Metal1", middle - 0.25, middle - 0.25, middle + 0.25, middle + 0.25, trans)
        self.box("Via1", middle - 0.095, middle - 0.095, middle + 0.095, middle + 0.095, trans)
        self.stubs.append((net, trans * db.DPoint(middle, middle - 0.145)))

    def channel(self, order, bottom, labels):
        """Metal3 tracks from bottom up, one net each (or a mirrored pair on one line)."""
        heights = {}
        for index, nets in enumerate(order):
            for net in (nets if isinstance(nets, tuple) else (nets,)):
                heights[net] = bottom + index * TRACK

        for net, y in heights.items():
            xs = [point.x for name, point in self.stubs if name == net]
            xs += [point.x for name, point in self.risers if name == net]
            if not xs:
                raise ValueError(f"{self.cell.name}: net {net} has no terminal")
            left, right = min(xs) - 0.145, max(xs) + 0.145
            if right - left < 0.8:
                right = left + 0.8
            self.box("Metal3", left, y - 0.1, right, y + 0.1)
            if net in labels:
                self.label(net, round((left + right) / 2, 2), y)

        for net, point in self.stubs:
            y = heights[net]
            low, high = sorted((point.y, y + (0.145 if y > point.y else -0.145)))
            self.box("Metal2", point.x - 0.1, low, point.x + 0.1, high)
            self.box("Via2", point.x - 0.095, y - 0.095, point.x + 0.095, y + 0.095)

        for net, point in self.risers:
            y = heights[net]
            self.box("Metal4", point.x - 0.15, y - 0.145, point.x + 0.15, point.y)
            self.box("Via3", point.x - 0.095, y - 0.095, point.x + 0.095, y + 0.095)
        return heights

    def label(self, net, x, y):
        self.box("Metal3.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        text = db.DText(net, db.DTrans(db.DVector(x, y)))
        self.cell.shapes(self.layers["Metal3.text"]).insert(text)
        self.cell.shapes(self.layers["Metal3"]).insert(text)

    def place(self, slots, x0, y_p, mirror_about=None, net_map=None):
        for index, (row, width, *nets) in enumerate(slots):
            x = x0 + index * SLOT + 0.5
            if row == "n":
                trans = db.DTrans(x, 0.0)
            else:
                trans = db.DTrans(db.DTrans.M0, x, y_p)
            if mirror_about is not None:
                trans = db.DTrans(db.DTrans.M90, 2 * mirror_about, 0.0) * trans
                nets = [net_map.get(net, net) for net in nets]
            if width == "tap":
                kind, size = ("ptap1", 0.78) if row == "n" else ("ntap1", 1.0)
                self.tap(kind, size, trans, nets[0])
            else:
                self.mos("nmos" if row == "n" else "pmos", width, trans, *nets)

    def nwell(self, left, right, y_p, depth):
        self.box("NWell", left, y_p - depth - 0.35, right, y_p + 0.31)

    def write(self, folder):
        self.cell.flatten(-1, True)
        self.layout.write(str(Path(folder) / f"{self.cell.name}.gds"))


def slice_rows(sheet, order, slots, centre=(), net_map=None):
    """Row of NMOS below the channel and PMOS above it, mirrored when net_map is given."""
    halves = 2 if net_map is not None else 1
    width = (len(slots) * halves + len(centre)) * SLOT
    n_top = max([w for row, w, *_ in (*slots, *centre) if row == "n" and w != "tap"] + [0.78]) + 0.27
    p_depth = max([w for row, w, *_ in (*slots, *centre) if row == "p" and w != "tap"] + [1.0])
    bottom = n_top + CHANNEL_GAP
    y_p = bottom + (len(order) - 1) * TRACK + CHANNEL_GAP + p_depth + 0.27

    sheet.place(slots, 0.0, y_p)
    if net_map is not None:
        sheet.place(centre, len(slots) * SLOT, y_p)
        sheet.place(slots, 0.0, y_p, mirror_about=width / 2, net_map=net_map)
    sheet.nwell(-0.4, width + 0.4, y_p, p_depth)
    return bottom, y_p, width


# CELLS

def nbl_gen(folder):
    sheet = Sheet("nbl_gen")
    slots = [
        ("n", "tap", "vss"),
        ("p", "tap", "vdd"),
        # clamp, beside the nbl riser to keep the boosted track short
        ("n", 3.00, "vss", "cg", "nbl"),
        # clamp gate buffer
        ("n", 0.30, "vss", "clamp", "cgb"),
        ("p", 1.00, "vdd", "clamp", "cgb"),
        ("n", 2.00, "vss", "cgb", "cg"),
        ("p", 2.00, "vdd", "cgb", "cg"),
        # kick timing
        ("n", 1.60, "vss", "cg", "k1"),
        ("p", 0.80, "vdd", "cg", "k1"),
        ("n", 0.80, "vss", "k1", "k2"),
        ("p", 1.60, "vdd", "k1", "k2"),
        ("n", 1.60, "vss", "k2", "kick"),
        ("p", 3.20, "vdd", "k2", "kick"),
        ("n", "tap", "vss"),
        # kick drivers, one NAND2 a unit group
        ("n", 1.20, "ma", "kick", "ba"),
        ("n", 1.20, "vss", "kick_en0", "ma"),
        ("p", 0.60, "vdd", "kick", "ba"),
        ("p", 0.60, "vdd", "kick_en0", "ba"),
        ("n", 1.20, "mb", "kick", "bb"),
        ("n", 1.20, "vss", "kick_en1", "mb"),
        ("p", 0.60, "vdd", "kick", "bb"),
        ("p", 0.60, "vdd", "kick_en1", "bb"),
        ("n", 1.20, "mc", "kick", "bc"),
        ("n", 1.20, "vss", "kick_en2", "mc"),
        ("p", 0.60, "vdd", "kick", "bc"),
        ("p", 0.60, "vdd", "kick_en2", "bc"),
        ("n", "tap", "vss"),
        ("p", "tap", "vdd"),
    ]
    # nets that never overlap along the row share a track, to keep the stubs short
    order = ["vss", ("nbl", "k1", "kick_en0", "kick_en2"), ("clamp", "k2", "kick_en1", "mc"),
             ("cgb", "ma", "mb"), ("cg", "bc"), "kick", "ba", "bb", "vdd"]
    bottom, y_p, width = slice_rows(sheet, order, slots)

    # MIM ROW
    # Every unit is the same 1.15 um square with its bottom plate strapped down from a tab
    # at the same place, so the code steps track. The ballast is split about the boost
    # units, and a dummy at each end (both plates on nbl) gives the end units the same
    # surroundings as the rest.
    half = BALLAST_UNITS // 2
    row = (["dummy"] + ["vss"] * half + ["ba", "bb", "bc", "bb", "ba"]
           + ["vss"] * (BALLAST_UNITS - half) + ["dummy"])
    y_m = y_p + 2.4
    x_m = (width - len(row) * UNIT_PITCH) / 2 + 0.6
    for index, bottom_net in enumerate(row):
        x = x_m + index * UNIT_PITCH
        sheet.pcell("cmim", {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"}, db.DTrans(x, y_m))
        sheet.box("Metal5", x + 0.425, y_m - 1.1, x + 0.725, y_m - 0.6)
        if bottom_net == "dummy" and index > 0:
            continue    # one riser takes nbl down, beside the clamp
        sheet.box("Via4", x + 0.48, y_m - 1.0, x + 0.67, y_m - 0.81)
        sheet.risers.append(("nbl" if bottom_net == "dummy" else bottom_net,
                             db.DPoint(x + 0.575, y_m - 0.76)))

    # top plates on one TopMetal1 strip, down to the dummies' plates beyond the row
    first, last = x_m, x_m + (len(row) - 1) * UNIT_PITCH
    middle = y_m + UNIT / 2
    for via_x, plate_edge in ((first - 1.1, first - 0.5), (last + UNIT + 1.1, last + UNIT + 0.5)):
        sheet.box("Metal5", min(via_x - 0.31, plate_edge), middle - 0.31,
                  max(via_x + 0.31, plate_edge), middle + 0.31)
        sheet.box("TopVia1", via_x - 0.21, middle - 0.21, via_x + 0.21, middle + 0.21)
    sheet.box("TopMetal1", first - 1.73, middle - 0.82, last + UNIT + 1.73, middle + 0.82)

    sheet.channel(order, bottom, labels=["vss", "nbl", "clamp", "kick_en0", "kick_en1",
                                         "kick_en2", "vdd", "cg", "kick", "ba", "bb", "bc"])
    sheet.write(folder)


def write_driver(folder):
    sheet = Sheet("write_driver")
    # true side from the outside in, line drivers beside the centre so that nbl stays short;
    # the complement side is its mirror image
    slots = [
        ("n", "tap", "vss"),
        ("p", "tap", "vdd"),
        ("n", 0.60, "mt", "wen", "gt"),
        ("n", 0.60, "vss", "db", "mt"),
        ("p", 0.80, "vdd", "wen", "gt"),
        ("p", 0.40, "vdd", "db", "gt"),
        ("n", 1.00, "vss", "gt", "ht"),
        ("p", 1.00, "vdd", "gt", "ht"),
        ("n", 1.60, "nbl", "ht", "wt"),
        ("p", 0.80, "vdd", "ht", "wt"),
    ]
    centre = [
        ("n", 0.20, "vss", "d", "db"),
        ("p", 0.40, "vdd", "d", "db"),
    ]
    complement = {"wt": "wc", "ht": "hc", "gt": "gc", "mt": "mc", "db": "d"}
    order = ["vss", "nbl", ("wt", "wc"), ("ht", "hc"), ("gt", "gc"), ("mt", "mc"), "wen", "db",
             "d", "vdd"]
    bottom, y_p, width = slice_rows(sheet, order, slots, centre, complement)
    sheet.channel(order, bottom, labels=["vss", "nbl", "wt", "wc", "wen", "d", "vdd", "ht", "gt"])
    sheet.write(folder)


def column_mux(folder):
    sheet = Sheet("column_mux")
    # true side from the outside in; the complement side is its mirror image
    slots = [("n", "tap", "vss"), ("p", "tap", "vdda")]
    for column in range(4):
        slots += [
            ("n", 0.80, "wt", f"wsel{column}", f"bl{column}"),
            ("p", 0.40, "rlt", f"rsel_b{column}", f"bl{column}"),
        ]
    slots.append(("p", 0.30, "vdda", "rd", "rlt"))
    centre = [("p", 0.30, "rlt", "rd", "rlc")]
    complement = {"wt": "wc", "rlt": "rlc"} | {f"bl{column}": f"blb{column}" for column in range(4)}
    order = (["vss", ("wt", "wc")] + [(f"bl{c}", f"blb{c}") for c in range(4)]
             + [f"wsel{c}" for c in range(4)] + [f"rsel_b{c}" for c in range(4)]
             + ["rd", ("rlt", "rlc"), "vdda"])
    bottom, y_p, width = slice_rows(sheet, order, slots, centre, complement)
    ports = ["vss", "wt", "wc", "rlt", "rlc", "rd", "vdda"]
    ports += [f"{name}{c}" for name in ("bl", "blb", "wsel", "rsel_b") for c in range(4)]
    sheet.channel(order, bottom, labels=ports)
    sheet.write(folder)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    for draw in (nbl_gen, write_driver, column_mux):
        draw(out)
