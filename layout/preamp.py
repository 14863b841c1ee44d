# Preamplifier layout

import os
import sys

import klayout.db as db

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path.append(KIT + "/python")
sys.path.append(KIT + "/python/pycell4klayout-api/source/python")
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/preamp.gds"

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("preamp")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "nwell": (31, 0), "thickox": (44, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def cut(name, x, y, size):
    """A square cut centred on the grid, so its width stays exact."""
    x, y = snap(x), snap(y)
    top.shapes(layer[name]).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                           snap(max(x1, x2)), snap(max(y1, y2))))


def label(metal, text, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, snap(x), snap(y)))
    top.shapes(layout.layer(number, 2)).insert(db.DBox(snap(x) - 0.1, snap(y) - 0.1,
                                                       snap(x) + 0.1, snap(y) + 0.1))


def pcell(name, x, y, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
    return cell


# Via stacks
# Every cut gets a 0.05 um enclosure on all sides, so no end-of-line rule applies.
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
CUTS = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}


def via(lower, x, y):
    """One 0.19 um cut from lower to the metal above, with 0.4 um pads."""
    upper = METALS[METALS.index(lower) + 1]
    cut(CUTS[lower], x, y, 0.19)
    box(lower, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(upper, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(lower, upper, x, y):
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        via(metal, x, y)


def topvia1(x, y):
    """Metal5 to TopMetal1 at one point."""
    cut("topvia1", x, y, 0.42)
    box("metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    box("topmetal1", x - 0.85, y - 0.85, x + 0.85, y + 0.85)


def shapes(cell, name):
    found = []
    for item in cell.begin_shapes_rec(layer[name]):
        shape = item.shape().dbbox().transformed(item.dtrans())
        if shape.width() > 0 and shape.height() > 0:
            found.append(shape)
    return found


# Transistor rows
# A row is a line of PCells with a tap strip under it and a routing channel under that. Every
# terminal drops on Metal2 to its net's Metal3 track in the channel, and every track runs right
# to its net's Metal4 spine, so no two nets ever cross on one layer.
class Row:
    def __init__(self, name, kind, y):
        self.name, self.kind, self.y = name, kind, y
        self.x = 2.0
        self.pins = []          # (x, y_top, net)
        self.height = 0.0

    def device(self, w, l, ng, drain, gate, source, gap=1.2):
        """Place one PCell, contact its gates on the right and list its terminals."""
        finger = w / ng
        cell = pcell("pmosHV" if self.kind == "p" else "nmosHV", self.x, self.y,
                     w=f"{w:.3f}u", l=f"{l:.3f}u", ng=ng)
        strips = sorted(shapes(cell, "metal1"), key=lambda b: b.left)
        active = cell.dbbox_per_layer(layer["activ"])
        right = self.x + active.right
        for index, strip in enumerate(strips):
            centre = snap(self.x + strip.center().x)
            height = max(finger, 0.4)
            low = self.y + finger / 2 - height / 2
            box("metal1", centre - 0.15, low, centre + 0.15, low + height)
            count = max(1, int((height - 0.1) / 0.6))
            for k in range(count):
                yv = low + height * (k + 0.5) / count
                cut("via1", centre, yv, 0.19)
            box("metal2", centre - 0.15, low, centre + 0.15, low + height)
            self.pins.append((centre, low + height, source if index % 2 == 0 else drain))

        # join the gate fingers under the active area and contact them at its right
        polys = shapes(cell, "poly")
        first = self.x + min(p.left for p in polys)
        pad = snap(right + 0.45)
        box("poly", first, self.y - 0.48, pad + 0.15, self.y - 0.18)
        cut("cont", pad, self.y - 0.33, 0.16)
        box("metal1", pad - 0.15, self.y - 0.48, pad + 0.15, self.y - 0.18)
        cut("via1", pad, self.y - 0.33, 0.19)
        box("metal2", pad - 0.15, self.y - 0.48, pad + 0.15, self.y - 0.18)
        self.pins.append((pad, self.y - 0.18, gate))

        self.height = max(self.height, finger)
        self.x = pad + 0.15 + gap + 0.3
        return cell

    def cap(self, w, l, top_net, bottom_net):
        """A lone cap_cmim in the row, both plates brought down to the channel."""
        x0 = self.x + 0.6
        pcell("cmim", x0, self.y, w=f"{w}u", l=f"{l}u")
        # bottom plate on a Metal5 tab below the cap
        box("metal5", x0 + 1.0, self.y - 2.5, x0 + 3.0, self.y - 0.6)
        stack("metal2", "metal5", x0 + 2.0, self.y - 1.6)
        self.pins.append((x0 + 2.0, self.y - 1.6, bottom_net))
        # top plate over its own Metal5 island, clear of the bottom plate by 1.2 um
        box("topmetal1", x0 + 5.0, self.y - 2.5, x0 + 7.0, self.y + 1.0)
        box("metal5", x0 + 5.4, self.y - 2.5, x0 + 6.6, self.y - 1.8)
        topvia1(x0 + 6.0, self.y - 1.7)
        stack("metal2", "metal5", x0 + 6.0, self.y - 1.7)
        self.pins.append((x0 + 6.0, self.y - 1.7, top_net))
        self.height = max(self.height, l)
        self.x = x0 + w + 0.6 + 1.5

    def strip(self, top_edge):
        """One tap strip from the row's left end to its right end."""
        left, right = 1.0, self.x
        box("activ", left, top_edge - 0.5, right, top_edge)
        if self.kind == "n":
            box("psd", left - 0.03, top_edge - 0.53, right + 0.03, top_edge + 0.03)
        x = left + 0.2
        while x + 0.16 < right - 0.1:
            box("cont", x, top_edge - 0.33, x + 0.16, top_edge - 0.17)
            x += 0.4
        box("metal1", left, top_edge - 0.5, right, top_edge)

    def taps(self, net):
        """Tap strip along the row, 1.2 um under the gate contacts."""
        top_edge = self.y - 1.3
        left = 1.0
        self.strip(top_edge)
        cut("via1", left + 0.3, top_edge - 0.25, 0.19)
        box("metal2", left + 0.15, top_edge - 0.4, left + 0.45, top_edge - 0.1)
        self.pins.append((left + 0.3, top_edge - 0.1, net))

        # tie tall rows along their top edge too
        # No part of a P+ active may lie more than 20 um from an NWell tie (LU.a), nor of an N+
        # active outside the NWell from a substrate tie (LU.b), so fingers over 18 um get a second
        # strip above them, joined to the first by a Metal1 strap at the row's left end.
        well_top = self.y + self.height + 1.0
        if self.height > 18:
            upper = self.y + self.height + 1.8
            self.strip(upper)
            box("metal1", left, top_edge - 0.5, left + 0.4, upper)
            well_top = upper + 1.0
            self.height += 1.8
        if self.kind == "p":
            box("nwell", left - 1.0, top_edge - 1.5, self.x + 1.0, well_top)


# Floorplan, bottom to top
# NMOS rows sit on the substrate (vss). PMOS rows each have an NWell tied to vdd, and the input
# pair its own well on tail, so its bulk follows its sources. The pair sits next to the capacitor
# array because vn and vp are the most sensitive nets.
# finger of the input pair, um
PAIR_FINGER = 30


def pair_units(pattern):
    """One row of the pair: units of 60/1.2 in two fingers, a one-finger dummy at each end."""
    nets = {"A": ("fold_out", "vn"), "B": ("fold_ref", "vp")}
    dummy = ("mos", PAIR_FINGER, 1.2, 1, "tail", "tail", "tail")
    units = [("mos", 2 * PAIR_FINGER, 1.2, 2) + nets[unit] + ("tail",) for unit in pattern]
    return [dummy] + units + [dummy]


ROWS = {
    # overload window, then the pseudo-resistor replica and its gate capacitor
    "window": ("n", "vss", [
        ("mos", 0.6, 15, 1, "wtail", "nbias", "vss"),
        ("mos", 0.5, 4, 1, "wa", "out", "wtail"),
        ("mos", 0.5, 4, 1, "wb", "vcm", "wtail"),
        ("mos", 0.48, 15, 1, "ovl", "nbias", "vss"),
        ("mos", 10, 1, 1, "ovl", "ovl", "vss"),
        # 25 um fingers, so the tap strips under and over the row reach every part of them (LU.b)
        ("mos", 800, 2, 32, "prgate", "prgate", "vcm"),
        ("cap", 26, 26, "prgate", "vss"),
    ]),
    "nmos": ("n", "vss", [
        ("mos", 1.2, 15, 1, "nbias", "nbias", "vss"),
        ("mos", 0.5, 15, 1, "pcasc", "nbias", "vss"),
        ("mos", 1, 4, 1, "nstack", "nstack", "vss"),
        ("mos", 2, 4, 1, "ncasc", "ncasc", "nstack"),
        # folding sinks and their cascodes, whole and side by side
        # The OTA's offset reaches out at unity gain through the pseudo-resistors, a few millivolts
        # on its DC level, so these and the mirror loads are neither split nor flanked by dummies.
        ("mos", 10, 15, 1, "fold_ref", "nbias", "vss"),
        ("mos", 10, 15, 1, "fold_out", "nbias", "vss"),
        ("mos", 4, 2, 1, "mirror", "ncasc", "fold_ref"),
        ("mos", 4, 2, 1, "out", "ncasc", "fold_out"),
        # clamp, pseudo-resistors and fast-settle switches, vp side first and out at the far end
        ("mos", 0.3, 15, 1, "vp", "ovl", "vss"),
        ("mos", 1, 0.5, 1, "vp", "por", "vcm"),
        ("mos", 0.3, 42, 1, "vp", "prgate", "vcm"),
        ("mos", 0.3, 42, 1, "vn", "prgate", "out"),
        ("mos", 1, 0.5, 1, "vn", "por", "out"),
    ]),
    # window loads, then the replica's current chain
    "chain": ("p", "vdd", [
        ("mos", 1, 8, 1, "wa", "wa", "vdd"),
        ("mos", 1, 8, 1, "wb", "wb", "vdd"),
        ("mos", 1, 8, 1, "ovl", "wa", "vdd"),
        ("mos", 0.5, 32, 1, "prs1", "ibias", "vdd"),
        ("mos", 0.5, 32, 1, "prs2", "ibias", "prs1"),
        ("mos", 0.5, 32, 1, "prs3", "ibias", "prs2"),
        ("mos", 0.5, 32, 1, "prgate", "ibias", "prs3"),
    ]),
    "pmos": ("p", "vdd", [
        ("mos", 2, 8, 1, "ibias", "ibias", "vdd"),
        ("mos", 17.6, 8, 1, "tail", "ibias", "vdd"),
        ("mos", 1, 8, 1, "nbias", "ibias", "vdd"),
        ("mos", 0.5, 8, 1, "ncasc", "ibias", "vdd"),
        ("mos", 1, 4, 1, "pstack", "pstack", "vdd"),
        ("mos", 4, 2, 1, "pcasc", "pcasc", "pstack"),
        # mirror loads and their cascodes, whole and side by side
        ("mos", 3, 12, 1, "load_ref", "mirror", "vdd"),
        ("mos", 3, 12, 1, "load_out", "mirror", "vdd"),
        ("mos", 4, 2, 1, "mirror", "pcasc", "load_ref"),
        ("mos", 4, 2, 1, "out", "pcasc", "load_out"),
    ]),
    # the pair in two rows, ABBA over BAAB, for a common centroid in both directions
    "pair_lower": ("p", "tail", pair_units("BAAB")),
    "pair_upper": ("p", "tail", pair_units("ABBA")),
}

# Spine order keeps vss between vn and out, and vp next to vn for symmetry
NETS = ["vp", "vn", "vss", "out", "vdd", "vcm", "por", "ibias", "prgate", "tail", "fold_out",
        "fold_ref", "nbias", "ncasc", "nstack", "pcasc", "pstack", "mirror", "load_ref",
        "load_out", "prs1", "prs2", "prs3", "wtail", "wa", "wb", "ovl"]


def row_nets(tap_net, specs):
    nets = {tap_net}
    for spec in specs:
        nets.update(n for n in spec if isinstance(n, str) and n not in ("mos", "cap"))
    nets = sorted(nets, key=NETS.index)
    # keep a vss track between vn and out
    if "vn" in nets and "out" in nets:
        nets.remove("vss")
        nets.insert(nets.index("vn") + 1, "vss")
    return nets


TRACK = 1.0
channels = []                   # (row, {net: track_y})
cursor = 0.0
for name, (kind, tap_net, specs) in ROWS.items():
    nets = row_nets(tap_net, specs)
    top_track = cursor + 1.0 + (len(nets) - 1) * TRACK
    row = Row(name, kind, top_track + 3.0)
    for spec in specs:
        if spec[0] == "mos":
            row.device(*spec[1:], gap=0.9 if name.startswith("pair") else 1.2)
        else:
            row.cap(*spec[1:])
    row.taps(tap_net)
    print(f"preamp: placed row {name}, {len(specs)} devices, {len(nets)} tracks, "
          f"{row.x:.1f} x {row.height:.1f} um")
    channels.append((row, {net: top_track - index * TRACK for index, net in enumerate(nets)}))
    cursor = row.y + row.height + (3.0 if kind == "p" else 2.0)
ota_top = cursor
ota_right = max(row.x for row, _ in channels)

# Capacitor array
# Columns alternate ABBA, so both inputs' 100 units share one centroid. A columns hold XCinn
# (top inp, bottom vn), B columns XCinp (top inn, bottom vp); the bottom plates face the
# pseudo-resistor nodes. Units of a column abut on Metal5, which joins their bottom plates.
# Cfn and Cfp sit in the bottom dummy row, under an A and a B column, next to the OTA.
UNIT = 8.2
PLATE = UNIT + 1.2
PITCH_X = PLATE + 1.0
PITCH_Y = PLATE
COLUMNS = 22
CF_COLUMNS = {9: "n", 10: "p"}

array_x = 0.6
array_y = ota_top + 8.0


def unit_origin(column, row):
    if row == 0:
        y0 = array_y
    elif row == 11:
        y0 = array_y + PLATE + 1.0 + 9 * PITCH_Y + PLATE + 1.0
    else:
        y0 = array_y + PLATE + 1.0 + (row - 1) * PITCH_Y
    return array_x + column * PITCH_X, y0


def column_net(column):
    return "ABBA"[(column - 1) % 4]


for column in range(COLUMNS):
    for row in range(12):
        x0, y0 = unit_origin(column, row)
        pcell("cmim", x0, y0, w=f"{UNIT}u", l=f"{UNIT}u")

print(f"preamp: placed the capacitor array, {COLUMNS * 12} units")

# join each column's top plates
for column in range(1, COLUMNS - 1):
    x0, y1 = unit_origin(column, 1)
    _, y10 = unit_origin(column, 10)
    box("topmetal1", x0 + 3.0, y1 + 0.32, x0 + 5.2, y10 + UNIT - 0.32)

# bring vp down to a Metal3 bus under row 1 and vn to a Metal4 bus under row 2
_, band_vp = unit_origin(0, 1)
_, band_vn = unit_origin(0, 2)
band_vp += UNIT / 2
band_vn += UNIT / 2
for column in range(1, COLUMNS - 1):
    x0, _ = unit_origin(column, 1)
    for dx in (3.6, 4.6):
        for dy in (-0.5, 0.5):
            if column_net(column) == "B":
                via("metal4", x0 + dx, band_vp + dy)
                via("metal3", x0 + dx, band_vp + dy)
            else:
                via("metal4", x0 + dx, band_vn + dy)
    if column_net(column) == "B":
        box("metal4", x0 + 3.0, band_vp - 1.0, x0 + 5.2, band_vp + 1.0)

# join the inputs' top plates on TopMetal2, inp over row 10 and inn over row 9
_, band_inp = unit_origin(0, 10)
_, band_inn = unit_origin(0, 9)
band_inp += UNIT / 2
band_inn += UNIT / 2
left_column, _ = unit_origin(1, 1)
right_column, _ = unit_origin(COLUMNS - 2, 1)
for band, kind in ((band_inp, "A"), (band_inn, "B")):
    box("topmetal2", left_column, band - 1.5, right_column + UNIT, band + 1.5)
    for column in range(1, COLUMNS - 1):
        if column_net(column) == kind:
            x0, _ = unit_origin(column, 1)
            cut("topvia2", x0 + 4.1, band, 0.9)
label("topmetal2", "inp", left_column + 2.0, band_inp)
label("topmetal2", "inn", left_column + 2.0, band_inn)

# ring of dummies on vss, plates joined on Metal5 and TopMetal1
ring = ([(c, 0) for c in range(COLUMNS)] + [(COLUMNS - 1, r) for r in range(1, 12)]
        + [(c, 11) for c in range(COLUMNS - 2, -1, -1)] + [(0, r) for r in range(10, 0, -1)])
for (c1, r1), (c2, r2) in zip(ring, ring[1:]):
    xa, ya = unit_origin(c1, r1)
    xb, yb = unit_origin(c2, r2)
    cf_ends = {CF_COLUMNS.get(c1) if r1 == 0 else None, CF_COLUMNS.get(c2) if r2 == 0 else None}
    if "n" in cf_ends:
        continue
    if "p" not in cf_ends:
        box("metal5", xa + 3.0, ya + 3.0, xb + 5.2, yb + 5.2)
    box("topmetal1", xa + 3.0, ya + 3.0, xb + 5.2, yb + 5.2)

array_pins = []
for column in (0, COLUMNS - 1):
    x0, y0 = unit_origin(column, 0)
    box("metal5", x0 + 2.0, y0 - 4.0, x0 + 6.2, y0)
    box("topmetal1", x0 + 3.25, y0 - 3.0, x0 + 4.95, y0 + 1.0)
    topvia1(x0 + 4.1, y0 - 2.2)
    stack("metal2", "metal5", x0 + 4.1, y0 - 3.4)
    array_pins.append((x0 + 4.1, y0 - 3.4, "vss"))

# Cfn: bottom plate joined to its A column, top plate (out) led down past a vss shield
for column, side in CF_COLUMNS.items():
    x0, y0 = unit_origin(column, 0)
    box("metal5", x0 + 1.0, y0 + UNIT, x0 + UNIT - 1.0, y0 + PLATE + 1.0)
    if side == "n":
        box("topmetal1", x0 + 3.25, y0 - 5.0, x0 + 4.95, y0 + 1.0)
        box("metal5", x0 + 3.3, y0 - 5.2, x0 + 4.9, y0 - 3.6)
        topvia1(x0 + 4.1, y0 - 4.4)
        stack("metal2", "metal5", x0 + 4.1, y0 - 4.4)
        array_pins.append((x0 + 4.1, y0 - 4.4, "out"))
        # shield on Metal5 between the out island and both Cf bottom plates
        xl, _ = unit_origin(column - 1, 0)
        xr, _ = unit_origin(column + 2, 0)
        box("metal5", xl + 3.0, y0 - 2.4, xr + 5.2, y0 - 1.6)
        box("metal5", xl + 3.0, y0 - 2.4, xl + 5.2, y0)
        box("metal5", xr + 3.0, y0 - 2.4, xr + 5.2, y0)

array_right = unit_origin(COLUMNS - 1, 0)[0] + UNIT + 0.6

# Channel under the array, for out and the ring's vss
array_channel = {"out": ota_top + 2.0, "vss": ota_top + 1.0}

# Spines
# Every net has one vertical Metal4 spine right of the OTA and the array.
spine_x0 = max(ota_right, array_right) + 3.0
all_channels = channels + [(None, array_channel)]
used = [net for net in NETS if any(net in tracks for _, tracks in all_channels)]
spine_x = {net: spine_x0 + index * 1.4 for index, net in enumerate(used)}
spine_span = {}


def drop(x, y_top, net, tracks):
    track = tracks[net]
    box("metal2", x - 0.15, track - 0.2, x + 0.15, y_top)
    cut("via2", x, track, 0.19)


print(f"preamp: wiring {len(used)} nets")
for row, tracks in all_channels:
    pins = row.pins if row else array_pins
    for x, y_pin, net in pins:
        drop(x, y_pin, net, tracks)
    for net, track in tracks.items():
        left = min(x for x, _, n in pins if n == net)
        box("metal3", left - 0.2, track - 0.2, spine_x[net] + 0.2, track + 0.2)
        via("metal3", spine_x[net], track)
        low, high = spine_span.get(net, (track, track))
        spine_span[net] = (min(low, track), max(high, track))

# join the array's buses to their spines
box("metal3", array_x + PITCH_X + 3.0, band_vp - 1.0, spine_x["vp"] + 0.5, band_vp + 1.0)
via("metal3", spine_x["vp"], band_vp)
box("metal4", array_x + PITCH_X + 3.0, band_vn - 1.0, spine_x["vn"] + 0.5, band_vn + 1.0)
spine_span["vp"] = (spine_span["vp"][0], band_vp)
spine_span["vn"] = (spine_span["vn"][0], band_vn)

# Guard ring of substrate taps around the OTA, joined to the vss spine beside the replica row
ring_left, ring_bottom = -1.5, -1.0
ring_right, ring_top = ota_right + 2.5, ota_top - 0.5
for x1, y1, x2, y2 in ((ring_left, ring_bottom, ring_right, ring_bottom + 0.5),
                       (ring_left, ring_top - 0.5, ring_right, ring_top),
                       (ring_left, ring_bottom, ring_left + 0.5, ring_top),
                       (ring_right - 0.5, ring_bottom, ring_right, ring_top)):
    box("activ", x1, y1, x2, y2)
    box("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    box("metal1", x1, y1, x2, y2)
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    # the sides leave the corners to the top and bottom, so no two contacts meet
    margin = 0.2 if horizontal else 0.8
    for step in range(int((length - 2 * margin) / 0.4)):
        offset = margin + step * 0.4 + 0.08
        if horizontal:
            cut("cont", x1 + offset, (y1 + y2) / 2, 0.16)
        else:
            cut("cont", (x1 + x2) / 2, y1 + offset, 0.16)
ring_join = channels[0][0].y + 1.0
box("metal1", ring_right - 0.5, ring_join - 0.2, spine_x["vss"] + 0.2, ring_join + 0.2)
stack("metal1", "metal4", spine_x["vss"], ring_join)
spine_span["vss"] = (min(spine_span["vss"][0], ring_join), spine_span["vss"][1])

for net, (low, high) in spine_span.items():
    box("metal4", spine_x[net] - 0.3, low - 0.3, spine_x[net] + 0.3, high + 0.3)
for net in ("out", "vcm", "por", "ibias", "vdd", "vss"):
    label("metal4", net, spine_x[net], spine_span[net][0])

# Thick oxide over the whole OTA and its ring, so device edges never leave a sliver
box("thickox", ring_left - 1.0, ring_bottom - 1.0, ring_right + 1.0, ring_top + 1.0)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"preamp: wrote {OUTPUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
