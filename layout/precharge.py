# ============================================================================
# precharge.py  column precharge, equaliser and retention clamps
# ============================================================================
import klayout.db as db

from common import LAYERS, SLICE_W, MID_X, BL_X, rect, via, label

# ----------------------------------------------------------------------------
# geometry (um)
# ----------------------------------------------------------------------------
DEVICE_X    = 0.31             # left edge of the outer devices' active area
NTAP_X      = (0.24, 0.78)     # left well tap, mirrored on the right

# rows, bottom of each active area
Y_EQ        = 1.21
Y_PRE       = Y_EQ + 0.78
Y_CLAMP     = Y_PRE + 1.12
Y_PTAP      = Y_CLAMP + 0.63
HEIGHT      = round(Y_PTAP + 0.73, 2)

# poly bars, bottom edge
BAR_PREB    = Y_EQ + 0.41
BAR_CLAMP   = Y_PRE + 0.86

# Metal1 rails (bottom, top)
RAIL_VNW    = (0.83, 1.03)
RAIL_VSS    = (Y_PTAP + 0.07, Y_PTAP + 0.27)

# Metal3 tracks (centre)
TRACK_PREB  = Y_PRE - 0.10
TRACK_VDD   = Y_PRE + 0.31
TRACK_CLAMP = Y_PRE + 0.80
TRACK_VSSH  = Y_CLAMP + 0.15

WELL        = (0.90, Y_PRE + 0.81)


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
def _device(cell, kind, w, x, y, mirror=False):
    """A kit transistor with its active area's lower-left corner at (x, y), or
    mirrored about its own centre line; returns the placed Metal1 stripes."""
    layout = cell.layout()
    pcell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": "0.13u", "ng": "1"})
    active = db.Region(pcell.shapes(layout.layer(*LAYERS["Activ"]))).merged().bbox().to_dtype(layout.dbu)
    if mirror:
        place = db.DTrans(db.DTrans.M90, db.DVector(x + active.right, y))
    else:
        place = db.DTrans(db.DVector(x, y))
    cell.insert(db.DCellInstArray(pcell.cell_index(), place))
    metal = db.Region(pcell.shapes(layout.layer(*LAYERS["Metal1"]))).merged()
    stripes = [place * polygon.bbox().to_dtype(layout.dbu) for polygon in metal.each()]
    return sorted(stripes, key=lambda box: box.left)


def _substrate_tap(cell, y):
    rect(cell, "Activ", 0.30, y, SLICE_W - 0.30, y + 0.30)
    rect(cell, "pSD", 0.27, y - 0.03, SLICE_W - 0.27, y + 0.33)
    rect(cell, "Substrate", 0.30, y, SLICE_W - 0.30, y + 0.30)
    for x in (0.50, 0.95, 1.40, 1.85, 2.30):
        rect(cell, "Cont", x - 0.08, y + 0.07, x + 0.08, y + 0.23)


def _gate_bar(cell, gates, y, height, pad_y):
    """Poly bar across the gate fingers, with its contact pad at the centre
    line from pad_y to pad_y + 0.30."""
    rect(cell, "GatPoly", gates[0], y, gates[1], y + height)
    rect(cell, "GatPoly", MID_X - 0.15, pad_y, MID_X + 0.15, pad_y + 0.30)
    rect(cell, "Cont", MID_X - 0.08, pad_y + 0.07, MID_X + 0.08, pad_y + 0.23)


def _stack(cell, x, y1, y2, pad):
    """Via1 at y1 and Via2 at y2 on one Metal2 pad (bottom, top)."""
    via(cell, "Via1", x, y1, below=(None, None), above=(None, None))
    via(cell, "Via2", x, y2, below=(None, None), above=(None, None))
    rect(cell, "Metal2", x - 0.10, pad[0], x + 0.10, pad[1])


# ----------------------------------------------------------------------------
# precharge leaf
# ----------------------------------------------------------------------------
def draw_precharge(layout):
    cell = layout.create_cell("precharge")
    blb_x = SLICE_W - BL_X
    right_x = SLICE_W - DEVICE_X - 0.81
    gates = (DEVICE_X + 0.34, SLICE_W - DEVICE_X - 0.34)

    # devices
    equaliser = _device(cell, "pmos", "0.3u", MID_X - 0.405, Y_EQ)
    pre_bl = _device(cell, "pmos", "0.5u", DEVICE_X, Y_PRE)
    pre_blb = _device(cell, "pmos", "0.5u", right_x, Y_PRE, mirror=True)
    clamp_bl = _device(cell, "nmos", "0.3u", DEVICE_X, Y_CLAMP)
    clamp_blb = _device(cell, "nmos", "0.3u", right_x, Y_CLAMP, mirror=True)

    # wells and implant
    # One pSD over the precharge row, because the gaps between the devices'
    # own pSD are narrower than pSD.b allows. It stops short of the well taps.
    rect(cell, "NWell", 0, WELL[0], SLICE_W, WELL[1])
    rect(cell, "pSD", DEVICE_X - 0.18, Y_PRE - 0.30, SLICE_W - DEVICE_X + 0.18, Y_PRE + 0.80)

    # taps and Metal1 rails
    # The well taps sit beside the equaliser, so the well needs no tap row.
    for x1, x2 in (NTAP_X, (SLICE_W - NTAP_X[1], SLICE_W - NTAP_X[0])):
        x = (x1 + x2) / 2
        rect(cell, "Activ", x1, Y_EQ, x2, Y_EQ + 0.30)
        rect(cell, "Cont", x - 0.08, Y_EQ + 0.07, x + 0.08, Y_EQ + 0.23)
        rect(cell, "Metal1", x - 0.08, RAIL_VNW[0], x + 0.08, Y_EQ + 0.28)
    _substrate_tap(cell, Y_PTAP)
    for low, high in (RAIL_VNW, RAIL_VSS):
        rect(cell, "Metal1", 0, low, SLICE_W, high)

    # bitlines
    # The clamp drains reach down into the well gap to meet the Metal1 area rule.
    for stripes, x, outer, reach in ((pre_bl, BL_X, 0, 0), (pre_blb, blb_x, -1, 0),
                                     (clamp_bl, BL_X, 0, 0.12), (clamp_blb, blb_x, -1, 0.12)):
        stripe = stripes[outer]
        rect(cell, "Metal1", min(stripe.left, x - 0.105), stripe.bottom - reach, max(stripe.right, x + 0.105), stripe.top)
        via(cell, "Via1", x, stripe.center().y, below=(None, None), above=(None, None))

    # equaliser drains out to the bitline tracks on Metal2, clear of the taps
    for stripe, x in ((equaliser[0], BL_X), (equaliser[-1], blb_x)):
        drain = stripe.center()
        outward = 0.295 if x < drain.x else 0.105
        rect(cell, "Metal1", drain.x - outward, stripe.bottom, drain.x + 0.40 - outward, stripe.top)
        via(cell, "Via1", drain.x, drain.y, below=(None, None), above=(None, None))
        if x < drain.x:
            rect(cell, "Metal2", x, drain.y - 0.10, drain.x + 0.145, drain.y + 0.10)
        else:
            rect(cell, "Metal2", drain.x - 0.145, drain.y - 0.10, x, drain.y + 0.10)

    for x in (BL_X, blb_x):
        rect(cell, "Metal2", x - 0.10, 0, x + 0.10, HEIGHT)

    # PREB: one bar under the precharge row, shared with the equaliser
    _gate_bar(cell, gates, BAR_PREB, 0.22, BAR_PREB)
    rect(cell, "Metal1", MID_X - 0.145, Y_EQ + 0.48, MID_X + 0.145, Y_PRE + 0.10)
    _stack(cell, MID_X, TRACK_PREB, TRACK_PREB, (Y_PRE - 0.32, Y_PRE + 0.40))

    # VDD: precharge sources up to Metal3
    for stripe in (pre_bl[1], pre_blb[0]):
        x = stripe.center().x
        rect(cell, "Metal1", x - 0.105, stripe.bottom, x + 0.105, stripe.top)
        _stack(cell, x, Y_PRE + 0.25, TRACK_VDD, (Y_PRE - 0.05, Y_PRE + 0.67))

    # CLAMP: one bar in the well gap
    _gate_bar(cell, gates, BAR_CLAMP, 0.13, Y_PRE + 0.75)
    rect(cell, "Metal1", MID_X - 0.145, Y_PRE + 0.77, MID_X + 0.145, Y_CLAMP)
    _stack(cell, MID_X, Y_PRE + 0.90, TRACK_CLAMP, (Y_PRE + 0.61, Y_PRE + 1.33))

    # VSSH: clamp sources up to Metal3
    for stripe in (clamp_bl[1], clamp_blb[0]):
        x = stripe.center().x
        rect(cell, "Metal1", x - 0.105, stripe.bottom - 0.13, x + 0.105, stripe.top)
        _stack(cell, x, TRACK_VSSH, TRACK_VSSH, (Y_CLAMP - 0.21, Y_CLAMP + 0.51))

    # Metal3 tracks
    for y in (TRACK_PREB, TRACK_VDD, TRACK_CLAMP, TRACK_VSSH):
        rect(cell, "Metal3", 0, y - 0.10, SLICE_W, y + 0.10)

    # ports
    label(cell, "Metal2", "BL", BL_X, HEIGHT / 2)
    label(cell, "Metal2", "BLB", blb_x, HEIGHT / 2)
    label(cell, "Metal3", "PREB", 0.20, TRACK_PREB)
    label(cell, "Metal3", "VDD", 0.20, TRACK_VDD)
    label(cell, "Metal3", "CLAMP", 0.20, TRACK_CLAMP)
    label(cell, "Metal3", "VSSH", 0.20, TRACK_VSSH)
    label(cell, "Metal1", "VNW", 0.20, sum(RAIL_VNW) / 2)
    label(cell, "Metal1", "VSS", 0.20, sum(RAIL_VSS) / 2)
    return cell
