# ============================================================================
# senseamp.py  column sense amplifier and output latch
# ============================================================================
import klayout.db as db

from common import LAYERS, KIT_ROW, SLICE_W, MID_X, BL_X, draw, rect, via, label, kit_cell


INT_X = 0.81                   # INTL on Metal2, mirrored for INTR
OUT_X = 0.91                   # OUTL on Metal2, mirrored for OUTR
DEV_LIB = "SG13_dev"
KIT_X = 0.44                   # kit cells on the 0.48 um site grid, symmetric about the centre

# kit rows, bottom up
Y_NANDQB = 1.30
Y_NANDQ = Y_NANDQB + KIT_ROW
Y_INVR = Y_NANDQ + KIT_ROW
Y_INVL = Y_INVR + KIT_ROW
Y_RAIL_LOW = Y_INVL + KIT_ROW  # VDD under the latch

# amplifier rows, bottom of each active area
Y_TOP = Y_RAIL_LOW + 0.90
Y_P = Y_TOP + 1.00 + 0.80
Y_N = Y_P + 2.00 + 1.30
Y_REL = Y_N + 0.50 + 0.70
Y_RAIL_VSS = Y_REL + 2.00 + 0.80
Y_TAIL = 27.17
Y_IN = Y_TAIL + 0.30 + 0.85
Y_RST = Y_IN + 2.00 + 0.90
Y_RAIL_HIGH = Y_RST + 0.50 + 0.60   # VDD over the reset pair, bottom rail of the SAEB rows
Y_RAIL_TOP = Y_RAIL_HIGH + 2 * KIT_ROW
HEIGHT = Y_RAIL_TOP + 1.29              # NWell 0.39 over the top rail, then 0.90 to the edge

# cross-coupling wires in the gap between the latch pMOS and nMOS
Y_CROSS_OUTL = Y_P + 2.00 + 0.40
Y_CROSS_OUTR = Y_P + 2.00 + 0.90
CROSS_CONT_X = 1.25            # OUTR contact on the left gate line, mirrored for OUTL


def mirror_x(x):
    return SLICE_W - x


def both(x):
    return (x, mirror_x(x))


def pair(cell, layer, x1, y1, x2, y2):
    """A left-half box and its mirror image about the centre line."""
    rect(cell, layer, x1, y1, x2, y2)
    rect(cell, layer, mirror_x(x2), y1, mirror_x(x1), y2)


def shapes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()),
                  key=lambda box: box.left)


# ----------------------------------------------------------------------------
# device rows
# ----------------------------------------------------------------------------
def pair_row(cell, kind, w, l, y):
    """A two-finger device centred on the slice, its active area's bottom at y.

    The outer stripes are the two drains, the middle stripe the shared source,
    and each gate is a device of its own.
    """
    layout = cell.layout()
    device = layout.create_cell(kind, DEV_LIB, {"w": w, "l": l, "ng": "2"})
    active = shapes(device, "Activ")
    body = db.DBox()
    for box in active:
        body += box
    place = db.DTrans(MID_X - body.center().x, y - body.bottom)
    cell.insert(db.DCellInstArray(device.cell_index(), place))

    gates = [place * box for box in shapes(device, "GatPoly")]
    stripes = [place * box for box in shapes(device, "Metal1") if box.height() > box.width()]
    body = place * body

    # field poly dummies at both ends of the row
    length = gates[0].width()
    for x in (body.left - 0.07 - length, body.right + 0.07):
        rect(cell, "GatPoly", x, gates[0].bottom, x + length, gates[0].top)
    return {"gates": gates, "stripes": stripes, "active": body}


def gate_contact(cell, x, y, pad=(0.30, 0.30), metal=(0.16, 0.26)):
    """Poly pad, contact and Metal1 landing centred on (x, y)."""
    rect(cell, "GatPoly", x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "Metal1", x - metal[0] / 2, y - metal[1] / 2, x + metal[0] / 2, y + metal[1] / 2)


def strap(cell, row, y):
    """Poly strap joining both gates of a row below its active area, contacted at the centre."""
    gates = row["gates"]
    rect(cell, "GatPoly", gates[0].left, y - 0.15, gates[-1].right, y + 0.15)
    for gate in gates:
        rect(cell, "GatPoly", gate.left, y, gate.right, gate.bottom + 0.01)
    gate_contact(cell, MID_X, y, metal=(0.36, 0.26))


def stripe_to(cell, stripe, y):
    """Extend a source or drain stripe on Metal1 to height y."""
    rect(cell, "Metal1", stripe.left, min(y, stripe.bottom), stripe.right, max(y, stripe.top))


def track_via(cell, x, y, below=(0.05, 0.01)):
    """Via1 from a Metal1 landing onto a Metal2 track."""
    via(cell, "Via1", x, y, below=below, above=(0.005, 0.05))


def stack(cell, x, y, leave="v"):
    """Via1 and Via2 from Metal1 up to a Metal3 track leaving vertically or horizontally."""
    via(cell, "Via1", x, y, below=(0.05, 0.01), above=(0.035, 0.185))
    via(cell, "Via2", x, y, below=(None, None), above=(0.005, 0.05) if leave == "v" else (0.05, 0.005))


def vtrack(cell, layer, x, y1, y2, width=0.20):
    low, high = sorted((y1, y2))
    rect(cell, layer, x - width / 2, low - 0.145, x + width / 2, high + 0.145)


def htrack(cell, layer, y, x1, x2, width=0.20):
    low, high = sorted((x1, x2))
    rect(cell, layer, low - 0.145, y - width / 2, high + 0.145, y + width / 2)


# ----------------------------------------------------------------------------
# kit rows
# ----------------------------------------------------------------------------
def place_kit(cell, name, x, y, flip=False, mirror=False):
    """Place a kit cell with its boundary's lower left at (x, y) in slice units.

    flip puts VDD at the bottom of the row, mirror reflects the cell about the
    slice's centre line.
    """
    kit = kit_cell(cell.layout(), name)
    width = kit.dbbox_per_layer(cell.layout().layer(189, 4)).width()
    code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
            (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[(flip, mirror)]
    origin_x = mirror_x(x) if mirror else x
    origin_y = y + KIT_ROW if flip else y
    place = db.DTrans(code, db.DVector(origin_x, origin_y))
    cell.insert(db.DCellInstArray(kit.cell_index(), place))

    def pin(local_x, local_y):
        return place * db.DPoint(local_x, local_y)
    return pin, width


def kit_rail(cell, y):
    rect(cell, "Metal1", 0, y - 0.22, SLICE_W, y + 0.22)


def substrate_rail(cell, y):
    rect(cell, "Metal1", 0, y - 0.13, SLICE_W, y + 0.13)
    rect(cell, "Activ", 0.2, y - 0.15, SLICE_W - 0.2, y + 0.15)
    rect(cell, "Substrate", 0.2, y - 0.15, SLICE_W - 0.2, y + 0.15)
    rect(cell, "pSD", 0.17, y - 0.18, SLICE_W - 0.17, y + 0.18)
    for x in (0.4, 0.9, 1.4, 1.9, 2.4):
        rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# ----------------------------------------------------------------------------
# senseamp
# ----------------------------------------------------------------------------
def draw_senseamp(layout):
    cell = layout.create_cell("senseamp")

    # device rows, top down
    reset = pair_row(cell, "pmos", "1.0u", "0.13u", Y_RST)
    inputs = pair_row(cell, "nmos", "4.0u", "0.26u", Y_IN)
    tail = pair_row(cell, "nmos", "0.5u", "0.26u", Y_TAIL)
    release = pair_row(cell, "nmos", "4.0u", "0.26u", Y_REL)
    latch_n = pair_row(cell, "nmos", "1.0u", "0.13u", Y_N)
    latch_p = pair_row(cell, "pmos", "4.0u", "0.26u", Y_P)
    top = pair_row(cell, "pmos", "2.0u", "0.13u", Y_TOP)

    # rails and wells
    for y in (Y_NANDQB, Y_NANDQ, Y_INVR, Y_INVL, Y_RAIL_LOW, Y_RAIL_HIGH, Y_RAIL_HIGH + KIT_ROW, Y_RAIL_TOP):
        kit_rail(cell, y)
    substrate_rail(cell, Y_RAIL_VSS)
    wells = [(Y_NANDQB - 0.39, Y_NANDQB + 2.03),
             (Y_NANDQ + 1.75, Y_INVR + 2.03),
             (Y_INVL + 1.75, latch_p["active"].top + 0.31),
             (reset["active"].bottom - 0.31, Y_RAIL_HIGH + 2.03),
             (Y_RAIL_HIGH + KIT_ROW + 1.75, Y_RAIL_TOP + 0.39)]
    for low, high in wells:
        rect(cell, "NWell", 0, low, SLICE_W, high)

    # bitlines
    for x in both(BL_X):
        rect(cell, "Metal2", x - 0.1, 0, x + 0.1, HEIGHT)

    # ------------------------------------------------------------------
    # integrating stage
    # ------------------------------------------------------------------
    # reset pair: VDD up to the rail, SAE strap below
    stripe_to(cell, reset["stripes"][1], Y_RAIL_HIGH)
    y_reset_strap = reset["active"].bottom - 0.33
    strap(cell, reset, y_reset_strap)

    # INTL and INTR from the reset drains to the input drains
    upper, lower = reset["stripes"][0], inputs["stripes"][0]
    pair(cell, "Metal1", lower.left, lower.top - 0.01, upper.right, upper.bottom + 0.01)

    # input gates to the bitlines
    y_bitline = inputs["active"].bottom - 0.33
    gate = inputs["gates"][0]
    pair(cell, "GatPoly", gate.left, y_bitline, gate.right, gate.bottom + 0.01)
    for x in both(1.06):
        gate_contact(cell, x, y_bitline)
    pair(cell, "Metal1", BL_X - 0.145, y_bitline - 0.13, 1.14, y_bitline + 0.13)
    for x in both(BL_X):
        via(cell, "Via1", x, y_bitline, below=(None, None), above=(None, None))

    # TAIL between the input pair and the tail device
    stripe_to(cell, inputs["stripes"][1], tail["stripes"][1].center().y)
    y_tail_strap = tail["active"].bottom - 0.155 - 0.15
    strap(cell, tail, y_tail_strap)
    for outer in tail["stripes"][::2]:
        stripe_to(cell, outer, Y_RAIL_VSS)

    # SAE spur down the centre line to both straps
    for y in (y_reset_strap, y_tail_strap):
        track_via(cell, MID_X, y)

    # INTL and INTR down to the release gates on Metal2
    y_intl_top = inputs["active"].bottom + 0.30
    y_release_gate = release["active"].top + 0.33
    outer = inputs["stripes"][0]
    pair(cell, "Metal1", outer.center().x - 0.105, y_intl_top - 0.145, INT_X + 0.105, y_intl_top + 0.145)
    gate = release["gates"][0]
    pair(cell, "GatPoly", gate.left, gate.top - 0.01, gate.right, y_release_gate)
    pair(cell, "Metal1", INT_X - 0.145, y_release_gate - 0.13, 1.14, y_release_gate + 0.13)
    for x in both(INT_X):
        track_via(cell, x, y_intl_top)
        vtrack(cell, "Metal2", x, y_intl_top, y_release_gate)
        track_via(cell, x, y_release_gate)
    for x in both(1.06):
        gate_contact(cell, x, y_release_gate)

    # ------------------------------------------------------------------
    # latch
    # ------------------------------------------------------------------
    # one pSD over both pMOS rows, which would leave a notch under 0.31 um
    rect(cell, "pSD", latch_p["active"].left - 0.18, top["active"].bottom - 0.30,
         latch_p["active"].right + 0.18, latch_p["active"].top + 0.30)

    # VSS of the release and latch nMOS up to the rail
    stripe_to(cell, release["stripes"][1], Y_RAIL_VSS)
    stripe_to(cell, latch_n["stripes"][1], release["active"].bottom)

    # OUTL and OUTR columns from the release drains down to the latch pMOS drains
    pair(cell, "Metal1", release["stripes"][0].left, latch_p["stripes"][0].top - 0.01,
         latch_n["stripes"][0].right, release["stripes"][0].bottom + 0.01)

    # common gate lines of each latch inverter
    for lower, upper in zip(latch_p["gates"], latch_n["gates"]):
        rect(cell, "GatPoly", min(lower.left, upper.left), lower.top - 0.01,
             max(lower.right, upper.right), upper.bottom + 0.01)

    # Cross-coupling. OUTL and OUTR must cross the centre line at different
    # heights, so the two wires are mirror images except for their height.
    left_column = latch_n["stripes"][0].right
    right_column = latch_n["stripes"][2].left
    gate_contact(cell, mirror_x(CROSS_CONT_X), Y_CROSS_OUTL)
    rect(cell, "Metal1", left_column - 0.01, Y_CROSS_OUTL - 0.13, mirror_x(CROSS_CONT_X) + 0.08, Y_CROSS_OUTL + 0.13)
    gate_contact(cell, CROSS_CONT_X, Y_CROSS_OUTR)
    rect(cell, "Metal1", CROSS_CONT_X - 0.08, Y_CROSS_OUTR - 0.13, right_column + 0.01, Y_CROSS_OUTR + 0.13)

    # TOP between the latch pMOS and the supply switch, VDD down to the rail
    stripe_to(cell, latch_p["stripes"][1], top["active"].top)
    for outer in top["stripes"][::2]:
        stripe_to(cell, outer, Y_RAIL_LOW)
    y_top_strap = top["active"].bottom - 0.33
    strap(cell, top, y_top_strap)
    stack(cell, MID_X, y_top_strap)

    # OUTL and OUTR onto their Metal2 tracks
    y_out_via = top["active"].top + 0.40
    outer = latch_p["stripes"][0]
    pair(cell, "Metal1", outer.left, y_out_via, outer.right, outer.bottom + 0.01)
    pair(cell, "Metal1", outer.center().x - 0.105, y_out_via - 0.145, OUT_X + 0.105, y_out_via + 0.145)
    for x in both(OUT_X):
        track_via(cell, x, y_out_via)

    # ------------------------------------------------------------------
    # SAEB inverters over the reset pair
    # ------------------------------------------------------------------
    # SAEB comes from two mirrored inverters in their own rows, because one
    # inv_2 puts SAE near BL and SAEB near BLB, and their edges then kick
    # the bitlines apart as the amplifier starts to integrate.
    lower_pin, _ = place_kit(cell, "sg13g2_inv_1", KIT_X, Y_RAIL_HIGH, flip=True)
    upper_pin, _ = place_kit(cell, "sg13g2_inv_1", KIT_X, Y_RAIL_HIGH + KIT_ROW, mirror=True)
    y_sae_track = Y_RAIL_TOP + 0.30

    # SAE down both sides to the reset strap, then the centre line to the tail strap
    rect(cell, "Metal3", 0, y_sae_track - 0.15, SLICE_W, y_sae_track + 0.15)
    for pin in (lower_pin(0.47, 1.685), upper_pin(0.47, 1.685)):
        via(cell, "Via2", pin.x, y_sae_track, below=(0.005, 0.05), above=(None, None))
        vtrack(cell, "Metal2", pin.x, y_sae_track, y_reset_strap)
        track_via(cell, pin.x, pin.y)
    htrack(cell, "Metal2", y_reset_strap, OUT_X, mirror_x(OUT_X))
    vtrack(cell, "Metal2", MID_X, y_reset_strap, y_tail_strap)

    # SAEB down the centre line on Metal3
    saeb_top = upper_pin(0.96, 2.90)
    for pin in (lower_pin(0.96, 2.90), saeb_top):
        stack(cell, pin.x, pin.y)
    vtrack(cell, "Metal3", MID_X, saeb_top.y, y_top_strap)

    # ------------------------------------------------------------------
    # output latch
    # ------------------------------------------------------------------
    # Each inverter sits in its own row. OUTL and OUTR run on mirrored
    # Metal2 tracks of equal length, so both end at the lower row.
    invl_pin, _ = place_kit(cell, "sg13g2_inv_1", KIT_X, Y_INVL)
    invr_pin, _ = place_kit(cell, "sg13g2_inv_1", KIT_X, Y_INVR, flip=True, mirror=True)
    outl_in = invl_pin(0.47, 1.685)
    outr_in = invr_pin(0.47, 1.685)
    y_out_end = outr_in.y
    for x, pin in ((OUT_X, outl_in), (mirror_x(OUT_X), outr_in)):
        vtrack(cell, "Metal2", x, y_out_via, y_out_end)
        track_via(cell, x, pin.y)

    nandq_pin, _ = place_kit(cell, "sg13g2_nand2_1", KIT_X, Y_NANDQ)
    nandqb_pin, _ = place_kit(cell, "sg13g2_nand2_1", KIT_X, Y_NANDQB, flip=True, mirror=True)

    # SETB and RESETB on mirrored Metal3 tracks of equal length, which the
    # stubs above RESETB and below SETB make up; both load OUTL and OUTR alike
    setb = invl_pin(0.97, 1.0)
    setb_end = nandq_pin(1.435, 1.685)
    resetb = invr_pin(0.97, 1.0)
    resetb_end = nandqb_pin(1.435, 1.685)
    for start, end in ((setb, setb_end), (resetb, resetb_end)):
        stack(cell, start.x, start.y, leave="h")
        htrack(cell, "Metal3", start.y, start.x, end.x)
        vtrack(cell, "Metal3", end.x, setb.y, resetb_end.y)
        stack(cell, end.x, end.y)

    # Q and QB between the NAND rows, each the mirror image of the other
    q_out = nandq_pin(0.96, 1.52)
    q_in = nandqb_pin(0.475, 1.685)
    qb_out = nandqb_pin(0.96, 1.52)
    qb_in = nandq_pin(0.475, 1.685)
    y_q_jog = Y_NANDQ + 0.32
    y_qb_jog = Y_NANDQ - 0.32
    for out, jog, end in ((q_out, y_q_jog, q_in), (qb_out, y_qb_jog, qb_in)):
        track_via(cell, out.x, out.y, below=(0.01, 0.05))
        vtrack(cell, "Metal2", out.x, out.y, jog)
        htrack(cell, "Metal2", jog, out.x, end.x)
        vtrack(cell, "Metal2", end.x, jog, end.y)
        track_via(cell, end.x, end.y)

    # Q down the centre line to the edge, on Metal3 past QB
    y_q_pin = Y_NANDQB - 0.40
    via(cell, "Via2", MID_X, y_q_jog, below=(None, None), above=(0.005, 0.05))
    vtrack(cell, "Metal3", MID_X, y_q_jog, y_q_pin)
    via(cell, "Via2", MID_X, y_q_pin, below=(0.005, 0.05), above=(None, None))
    rect(cell, "Metal2", MID_X - 0.1, 0, MID_X + 0.1, y_q_pin + 0.145)

    # ports
    label(cell, "Metal2", "BL", BL_X, HEIGHT / 2)
    label(cell, "Metal2", "BLB", mirror_x(BL_X), HEIGHT / 2)
    label(cell, "Metal3", "SAE", 0.30, y_sae_track)
    label(cell, "Metal2", "Q", MID_X, 0.10)
    for y in (Y_NANDQB, Y_INVR, Y_RAIL_LOW, Y_RAIL_HIGH, Y_RAIL_TOP):
        label(cell, "Metal1", "VDD", 0.30, y)
    for y in (Y_NANDQ, Y_INVL, Y_RAIL_VSS, Y_RAIL_HIGH + KIT_ROW):
        label(cell, "Metal1", "VSS", 0.30, y)
    return cell
