# ============================================================================
# common.py  layers, rules and placing helpers shared by the drawn blocks
# ============================================================================
# Imported by layout/draw.py and the column slice's leaves under KLayout.
import os

import klayout.db as db


LAYERS = {
    "Activ":   (1, 0),  "GatPoly": (5, 0),  "Cont":    (6, 0),
    "Metal1":  (8, 0),  "Metal2":  (10, 0), "Metal3":  (30, 0),
    "Metal4":  (50, 0), "Via1":    (19, 0), "Via2":    (29, 0),
    "Via3":    (49, 0), "pSD":     (14, 0), "NWell":   (31, 0),
    "Substrate": (40, 0), "ThickGateOx": (44, 0),
}
# the array's column pitch, which every column slice leaf keeps, and the
# bitline track on Metal2 (BLB at SLICE_W - BL_X)
SLICE_W = 2.80
MID_X = SLICE_W / 2
BL_X = 0.40

PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# cut below and metal above of each via level
VIAS = {"Cont": ("GatPoly", "Metal1"), "Via1": ("Metal1", "Metal2"),
        "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4")}
CUT = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19}


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def draw(cell, layer, box):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)


def rect(cell, layer, x1, y1, x2, y2):
    draw(cell, layer, db.DBox(x1, y1, x2, y2))


def via(cell, cut, x, y, below=(0.05, 0.05), above=(0.05, 0.05)):
    """One cut at (x, y) with its enclosures (x, y) in the layers below and above."""
    half = CUT[cut] / 2
    rect(cell, cut, x - half, y - half, x + half, y + half)
    for layer, (ex, ey) in zip(VIAS[cut], (below, above)):
        if ex is not None:
            rect(cell, layer, x - half - ex, y - half - ey, x + half + ex, y + half + ey)


def label(cell, metal, text, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.DText(text, db.DTrans(x, y)))
    cell.shapes(layout.layer(*PIN[metal])).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))


# -----------------------------------------------------------------------------
# power switches and CTRL driver: technology
# -----------------------------------------------------------------------------

VIA         = 0.19
PITCH       = 0.62     # channel track pitch
TRACK       = 0.30     # channel track width
ROW_GAP     = 1.20     # channel edge to the nearest active
THICK_GATE  = {"nmosHV", "pmosHV"}


def grid(value):
    return round(value / 0.005) * 0.005


def track_label(cell, layer, x, y, text):
    layout = cell.layout()
    pin = layout.layer(*PIN[layer])
    cell.shapes(pin).insert(db.DBox(x - 0.15, y - 0.1, x + 0.15, y + 0.1))
    cell.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def via_stack(cell, x, y, bottom, top):
    """Vias and landing pads from bottom to top metal, centred on (x, y)."""
    names = ["Metal1", "Metal2", "Metal3"]
    half = VIA / 2
    for level in range(names.index(bottom), names.index(top)):
        draw(cell, "Via1" if level == 0 else "Via2", db.DBox(x - half, y - half, x + half, y + half))
    for name in names[names.index(bottom):names.index(top) + 1]:
        # pads 0.5 by 0.3 meet both the endcap and the minimum area of each metal
        draw(cell, name, db.DBox(x - 0.25, y - 0.15, x + 0.25, y + 0.15))


# -----------------------------------------------------------------------------
# Channel and rows
# -----------------------------------------------------------------------------
# Every block is a row of pMOS above a channel of horizontal Metal2 tracks and
# a row of nMOS below it, mirrored about the channel. Drains and sources drop
# to their tracks on Metal1, gates on Metal3. Nets of the pMOS row alone keep
# the top tracks and nets of the nMOS row alone the bottom ones, so that two
# Metal1 drops at one x never cross unless they are the same net.

class Channel:
    def __init__(self, cell, nets):
        self.cell = cell
        self.track = {net: -(ROW_GAP + index * PITCH) for index, net in enumerate(nets)}
        self.bottom = -(2 * ROW_GAP + (len(nets) - 1) * PITCH)
        self.span = {}
        self.wells = {}
        self.landed = {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def land(self, layer, point):
        """A via onto a track, unless one of the same net already lands within reach."""
        # The kit's 0.15 um nMOS has its drain 30 nm off the pMOS drain above
        # it, and two overlapping vias would break V1.a.
        landed = self.landed.setdefault((layer, round(point.y, 3)), [])
        if all(abs(point.x - x) >= 0.41 for x in landed):
            landed.append(point.x)
            draw(self.cell, layer, db.DBox(point.x - VIA / 2, point.y - VIA / 2, point.x + VIA / 2, point.y + VIA / 2))

    def row(self, side):
        """Placement origin and mirror of the pMOS ("p") or nMOS ("n") row."""
        return (0.0, False) if side == "p" else (self.bottom, True)

    def finish(self, ports):
        for net, y in self.track.items():
            low, high = self.span[net]
            draw(self.cell, "Metal2", db.DBox(low - 0.4, y - TRACK / 2, high + 0.4, y + TRACK / 2))
            if net in ports:
                track_label(self.cell, "Metal2", low - 0.2, y, net)
        for boxes in self.wells.values():
            well = db.DBox()
            for box in boxes:
                well += box
            draw(self.cell, "NWell", well)


def shapes_of(pcell, layer):
    layout = pcell.layout()
    merged = db.Region(pcell.shapes(layout.layer(*LAYERS[layer]))).merged()
    return sorted(polygon.bbox().to_dtype(layout.dbu) for polygon in merged.each())


def row_transistor(channel, side, kind, w, l, ng, x, gate, nets, well=None, mirror=False, drop=None):
    """One kit transistor at x on its row, gate strapped and every finger dropped to its track.

    nets names the terminal of each Metal1 stripe in turn, repeated across the
    fingers. drop moves the gate's Metal3 drop along the strap (device units).
    """
    cell = channel.cell
    layout = cell.layout()
    pcell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
    origin, flip = channel.row(side)
    active = db.DBox()
    for box in shapes_of(pcell, "Activ"):
        active += box
    code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
            (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[(flip, mirror)]
    place = db.DTrans(code, db.DVector(x + (active.left + active.right if mirror else 0.0), origin))
    cell.insert(db.DCellInstArray(pcell.cell_index(), place))

    def local_y(y):
        return (origin - y) if flip else (y - origin)

    # gate strap above the fingers
    stripes = [box for box in shapes_of(pcell, "Metal1") if box.height() > box.width()]
    fingers = [box for box in shapes_of(pcell, "GatPoly")]
    top = max([box.top for box in stripes] + [box.top for box in shapes_of(pcell, "Activ")])
    strap = grid(top + 0.18)
    centre = [finger.center().x for finger in fingers]
    drop_x = grid(drop if drop is not None else (centre[0] + centre[-1]) / 2)
    local = []
    local.append(("GatPoly", db.DBox(centre[0] - 0.15, strap, centre[-1] + 0.15, strap + 0.3)))
    for finger, xc in zip(fingers, centre):
        if finger.top < strap:
            local.append(("GatPoly", db.DBox(finger.left, finger.top - 0.05, finger.right, strap + 0.05)))
        local.append(("Cont", db.DBox(xc - 0.08, strap + 0.07, xc + 0.08, strap + 0.23)))
    left = min(stripes[0].left, centre[0] - 0.13, drop_x - 0.25)
    right = max(stripes[-1].right, centre[-1] + 0.13, drop_x + 0.25)
    local.append(("Metal1", db.DBox(left, strap, right, strap + 0.3)))

    # thick-oxide marker over the whole device and its strap
    if kind in THICK_GATE:
        body = pcell.dbbox()
        local.append(("ThickGateOx", db.DBox(body.left - 0.3, body.bottom, body.right + 0.3, strap + 0.75)))

    # drains and sources down to their tracks
    for index, stripe in enumerate(stripes):
        net = nets[index % len(nets)]
        y = local_y(channel.track[net])
        xc = stripe.center().x
        local.append(("Metal1", db.DBox(stripe.left, y - 0.15, stripe.right, stripe.bottom)))
        local.append(("Metal1", db.DBox(xc - 0.145, y - 0.105, xc + 0.145, y + 0.105)))
        channel.land("Via1", place * db.DPoint(xc, y))
        channel.reach(net, (place * db.DPoint(xc, 0)).x)

    for layer, box in local:
        draw(cell, layer, place * box)

    # gate down to its track on Metal3
    gate_x = (place * db.DPoint(drop_x, 0)).x
    strap_y = (place * db.DPoint(0, strap + 0.15)).y
    track_y = channel.track[gate]
    via_stack(cell, gate_x, strap_y, "Metal1", "Metal3")
    channel.land("Via2", db.DPoint(gate_x, track_y))
    low, high = sorted((strap_y, track_y))
    draw(cell, "Metal3", db.DBox(gate_x - 0.1, low - 0.15, gate_x + 0.1, high + 0.15))
    channel.reach(gate, gate_x)

    if well:
        channel.wells.setdefault(well, []).append(place * pcell.dbbox())
    return place * active


def tap(channel, side, kind, x, net):
    """A well or substrate tap at x, dropped to its track on Metal1."""
    cell = channel.cell
    layout = cell.layout()
    size = "1u" if kind == "ntap1" else "0.78u"
    pcell = layout.create_cell(kind, "SG13_dev", {"w": size, "l": size})
    origin, flip = channel.row(side)
    sign = -1.0 if flip else 1.0
    place = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, origin + sign))
    cell.insert(db.DCellInstArray(pcell.cell_index(), place))
    metal = shapes_of(pcell, "Metal1")[0]
    y = sign * (channel.track[net] - origin) - 1.0
    xc = metal.center().x
    draw(cell, "Metal1", place * db.DBox(xc - 0.15, y - 0.15, xc + 0.15, metal.bottom + 0.1))
    draw(cell, "Metal1", place * db.DBox(xc - 0.145, y - 0.105, xc + 0.145, y + 0.105))
    channel.land("Via1", place * db.DPoint(xc, y))
    channel.reach(net, (place * db.DPoint(xc, 0)).x)
    # The kit deck grows nBuLay under any well wider than 3 um. The well
    # reaches 1.3 um past the tap so that the tap's own nBuLay lies inside
    # the grown one, which would otherwise leave slivers under 1 um (NBL.a).
    if kind == "ntap1":
        active = shapes_of(pcell, "Activ")[0].enlarged(1.3, 1.3)
        channel.wells.setdefault(net, []).append(place * active)


# ----------------------------------------------------------------------------
# kit standard cells, placed from the kit's own layout
# ----------------------------------------------------------------------------
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
KIT_ROW = 3.78                 # the kit's row height
_kit = []


def kit_cell(layout, name):
    """The kit's own drawing of standard cell NAME, copied once into LAYOUT."""
    # Looked up by name in the layout itself: a cache keyed on the layout's
    # id would hand a freed layout's cell to a new one at the same address.
    placed = layout.cell(name)
    if placed is not None:
        return placed
    if not _kit:
        library = db.Layout()
        library.read(KIT_GDS)
        _kit.append(library)
    source = _kit[0].cell(name)
    if source is None:
        raise SystemExit(f"draw: the kit has no standard cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(source)
    return target
