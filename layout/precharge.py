# ============================================================================
# precharge.py  column precharge, equaliser and retention clamps
# ============================================================================
import klayout.db as db

from common import LAYERS, rect, via, label

SLICE_W = 2.80
MID_X = SLICE_W / 2
BL_X = 0.40                    # bitline tracks on Metal2, BLB at SLICE_W - BL_X

# rows, bottom of each active area
Y_EQ = 1.21
Y_PRE = Y_EQ + 0.86
Y_CLAMP = Y_PRE + 1.12
Y_PTAP = Y_CLAMP + 0.74
HEIGHT = round(Y_PTAP + 0.73, 2)

# supply rails on Metal1 (bottom, top)
RAIL_VNW = (0.83, 1.03)
RAIL_VDD = (Y_EQ + 0.48, Y_EQ + 0.68)
RAIL_VSS = (Y_PTAP + 0.07, Y_PTAP + 0.27)

# signal and supply tracks on Metal3 (centre)
TRACK_PREB = Y_PRE + 0.72
TRACK_VSSH = Y_CLAMP + 0.15
TRACK_CLAMP = Y_CLAMP + 0.56

WELL = (0.90, Y_PRE + 0.81)
DEVICE_X = 0.31                # left edge of the outer devices' active area
NTAP_X = (0.24, 0.78)          # left well tap, mirrored on the right


def _device(cell, kind, w, ng, x, y, mirror=False):
    """A kit transistor with its active area's lower-left corner at (x, y), or
    mirrored about its own centre line; returns the placed Metal1 stripes."""
    layout = cell.layout()
    pcell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": "0.13u", "ng": str(ng)})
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
    """A p+ tap row across the slice with a contact every 0.45 um."""
    rect(cell, "Activ", 0.30, y, SLICE_W - 0.30, y + 0.30)
    rect(cell, "pSD", 0.27, y - 0.03, SLICE_W - 0.27, y + 0.33)
    rect(cell, "Substrate", 0.30, y, SLICE_W - 0.30, y + 0.30)
    for x in (0.50, 0.95, 1.40, 1.85, 2.30):
        rect(cell, "Cont", x - 0.08, y + 0.07, x + 0.08, y + 0.23)


def _gate_bar(cell, gates, y):
    """Poly bar joining the gate fingers at y, with one contact at the centre
    line and a Via1 above it."""
    rect(cell, "GatPoly", gates[0], y, gates[1], y + 0.13)
    rect(cell, "GatPoly", MID_X - 0.15, y, MID_X + 0.15, y + 0.30)
    rect(cell, "Cont", MID_X - 0.08, y + 0.07, MID_X + 0.08, y + 0.23)


def _stack(cell, x, y1, y2, pad):
    """Via1 at y1 and Via2 at y2 on one Metal2 pad (bottom, top)."""
    via(cell, "Via1", x, y1, below=(None, None), above=(None, None))
    via(cell, "Via2", x, y2, below=(None, None), above=(None, None))
    rect(cell, "Metal2", x - 0.10, pad[0], x + 0.10, pad[1])


def draw_precharge(layout):
    cell = layout.create_cell("precharge")
    blb_x = SLICE_W - BL_X

    # ------------------------------------------------------------------------
    # devices
    # ------------------------------------------------------------------------
    right_x = SLICE_W - DEVICE_X - 0.81
    pre_bl = _device(cell, "pmos", "0.5u", 1, DEVICE_X, Y_PRE)
    pre_blb = _device(cell, "pmos", "0.5u", 1, right_x, Y_PRE, mirror=True)
    equaliser = _device(cell, "pmos", "0.3u", 1, MID_X - 0.405, Y_EQ)
    clamp_bl = _device(cell, "nmos", "0.3u", 1, DEVICE_X, Y_CLAMP)
    clamp_blb = _device(cell, "nmos", "0.3u", 1, right_x, Y_CLAMP, mirror=True)

    # ------------------------------------------------------------------------
    # wells and implant
    # ------------------------------------------------------------------------
    # One pSD over the precharge row, because the gaps between the devices'
    # own pSD are narrower than pSD.b allows. It stops short of the well taps.
    rect(cell, "NWell", 0, WELL[0], SLICE_W, WELL[1])
    rect(cell, "pSD", DEVICE_X - 0.18, Y_PRE - 0.30, SLICE_W - DEVICE_X + 0.18, Y_PRE + 0.80)

    # ------------------------------------------------------------------------
    # taps and Metal1 rails
    # ------------------------------------------------------------------------
    # The well taps sit beside the equaliser, so the well needs no tap row.
    for x1, x2 in (NTAP_X, (SLICE_W - NTAP_X[1], SLICE_W - NTAP_X[0])):
        x = (x1 + x2) / 2
        rect(cell, "Activ", x1, Y_EQ, x2, Y_EQ + 0.30)
        rect(cell, "Cont", x - 0.08, Y_EQ + 0.07, x + 0.08, Y_EQ + 0.23)
        rect(cell, "Metal1", x - 0.08, RAIL_VNW[0], x + 0.08, Y_EQ + 0.28)
    _substrate_tap(cell, Y_PTAP)
    for low, high in (RAIL_VNW, RAIL_VDD, RAIL_VSS):
        rect(cell, "Metal1", 0, low, SLICE_W, high)

    # precharge sources down to VDD
    for stripe in (pre_bl[1], pre_blb[0]):
        rect(cell, "Metal1", stripe.left, RAIL_VDD[1] - 0.05, stripe.right, stripe.bottom + 0.05)

    # ------------------------------------------------------------------------
    # bitlines
    # ------------------------------------------------------------------------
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

    # ------------------------------------------------------------------------
    # PREB: precharge gates on a bar, equaliser gate up between them
    # ------------------------------------------------------------------------
    pre_gates = (DEVICE_X + 0.34, SLICE_W - DEVICE_X - 0.34)
    bar_preb = Y_PRE + 0.57
    _gate_bar(cell, pre_gates, bar_preb)
    rect(cell, "GatPoly", MID_X - 0.065, Y_EQ + 0.30, MID_X + 0.065, bar_preb + 0.13)
    rect(cell, "Metal1", MID_X - 0.145, bar_preb, MID_X + 0.145, bar_preb + 0.32)
    _stack(cell, MID_X, TRACK_PREB, TRACK_PREB, (Y_PRE + 0.17, Y_PRE + 0.89))

    # ------------------------------------------------------------------------
    # CLAMP: clamp gates on a bar above the nMOS row
    # ------------------------------------------------------------------------
    bar_clamp = Y_CLAMP + 0.37
    _gate_bar(cell, pre_gates, bar_clamp)
    rect(cell, "Metal1", MID_X - 0.145, Y_CLAMP + 0.31, MID_X + 0.145, bar_clamp + 0.255)
    _stack(cell, MID_X, bar_clamp + 0.15, TRACK_CLAMP, (Y_CLAMP + 0.05, Y_CLAMP + 0.77))

    # ------------------------------------------------------------------------
    # VSSH: clamp sources up to Metal3
    # ------------------------------------------------------------------------
    for stripe in (clamp_bl[1], clamp_blb[0]):
        x = stripe.center().x
        rect(cell, "Metal1", x - 0.105, stripe.bottom - 0.13, x + 0.105, stripe.top)
        _stack(cell, x, TRACK_VSSH, TRACK_VSSH, (Y_CLAMP - 0.21, Y_CLAMP + 0.51))

    # ------------------------------------------------------------------------
    # Metal3 tracks
    # ------------------------------------------------------------------------
    for y in (TRACK_PREB, TRACK_VSSH, TRACK_CLAMP):
        rect(cell, "Metal3", 0, y - 0.10, SLICE_W, y + 0.10)

    # ------------------------------------------------------------------------
    # ports
    # ------------------------------------------------------------------------
    label(cell, "Metal2", "BL", BL_X, HEIGHT / 2)
    label(cell, "Metal2", "BLB", blb_x, HEIGHT / 2)
    label(cell, "Metal3", "PREB", 0.20, TRACK_PREB)
    label(cell, "Metal3", "CLAMP", 0.20, TRACK_CLAMP)
    label(cell, "Metal3", "VSSH", 0.20, TRACK_VSSH)
    label(cell, "Metal1", "VDD", 0.20, sum(RAIL_VDD) / 2)
    label(cell, "Metal1", "VNW", 0.20, sum(RAIL_VNW) / 2)
    label(cell, "Metal1", "VSS", 0.20, sum(RAIL_VSS) / 2)
    return cell
