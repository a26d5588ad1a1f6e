# ============================================================================
# wdriver.py  write driver leaf of the column slice
# ============================================================================
import klayout.db as db

from common import KIT_ROW, SLICE_W, MID_X, BL_X, rect, via, label, grid, kit_cell


BLB_X     = SLICE_W - BL_X
HEIGHT    = 24.75

# rows from the bottom: inv D, nor BL, pull-down band, nor BLB, inv WE
ROW0      = 0.62                   # VSS
ROW1      = ROW0 + KIT_ROW         # VDD, shared
ROW1_TOP  = ROW1 + KIT_ROW         # VSS
ROW2      = 15.90                  # VDD
ROW2_TOP  = ROW2 + KIT_ROW         # VSS, shared
ROW3_TOP  = ROW2_TOP + KIT_ROW     # VDD

# pull-down band
FOOT_Y    = 9.17                   # footer active, bottom
FOOT_X    = 0.42
FOOT_H    = 4.00
PD_Y      = 14.05                  # thin pull-downs' active, bottom
PD_X      = 0.37
GATE_Y    = 15.38                  # pull-down gate contacts
FOOT_BAR  = 13.705
BL_JOG    = 14.55

# vertical Metal3 lanes and the WE track
LANE_PULL = 0.96
LANE_D    = MID_X
LANE_WEB  = MID_X
LANE_DB   = 1.84
WE_Y      = 22.40


def via12(cell, x, y, metal1=(0.01, 0.05)):
    """Via1 and Via2 stacked at (x, y), Metal1 to Metal3."""
    # the Metal2 pad is stretched along the lane to meet its minimum area
    via(cell, "Via1", x, y, below=metal1, above=(0.005, 0.265))
    via(cell, "Via2", x, y, below=(None, None), above=(0.005, 0.05))


def pin_via(cell, x, y, metal1=(0.01, 0.05)):
    via(cell, "Via1", x, y, below=metal1, above=(0.005, 0.05))


def m2_jog(cell, x1, x2, y):
    """Metal2 from a Via1 at x1 to a Via2 at x2, both at y."""
    low, high = sorted((x1, x2))
    half = grid(max(0.145, 0.075 / (high - low + 0.2)) + 0.0025)
    rect(cell, "Metal2", low - 0.1, y - half, high + 0.1, y + half)


def lane(cell, x, y1, y2):
    low, high = sorted((y1, y2))
    rect(cell, "Metal3", x - 0.1, low - 0.145, x + 0.1, high + 0.145)


def place(cell, master, x, y, mirror_x=False, flip=False):
    """A kit cell with its bottom-left corner at (x, y) before any mirroring."""
    width = master.dbbox().width() - 0.48
    code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
            (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(mirror_x, flip)]
    origin = db.DVector(x + (width if mirror_x else 0.0), y + (KIT_ROW if flip else 0.0))
    trans = db.DTrans(code, origin)
    cell.insert(db.DCellInstArray(master.cell_index(), trans))
    return trans


def device(cell, layout, kind, params, trans):
    pcell = layout.create_cell(kind, "SG13_dev", params)
    cell.insert(db.DCellInstArray(pcell.cell_index(), trans))


def draw_wdriver(layout):
    cell = layout.create_cell("wdriver")
    inv = kit_cell(layout, "sg13g2_inv_1")
    nor = kit_cell(layout, "sg13g2_nor2_1")

    # ------------------------------------------------------------------------
    # kit rows
    # ------------------------------------------------------------------------
    # kit cells on one 0.48 um grid, so that the tap contacts of rows that
    # share a rail coincide (Cnt.b)
    inv_d = place(cell, inv, 0.92, ROW0)
    gate_bl = place(cell, nor, 0.44, ROW1, mirror_x=True, flip=True)
    gate_blb = place(cell, nor, 0.44, ROW2, flip=True)
    inv_we = place(cell, inv, 0.44, ROW2_TOP)

    # rails over the full width, wells joined across the slice
    for y in (ROW0, ROW1, ROW1_TOP, ROW2, ROW2_TOP, ROW3_TOP):
        rect(cell, "Metal1", 0, y - 0.22, SLICE_W, y + 0.22)
    rect(cell, "NWell", 0, ROW0 + 1.75, SLICE_W, ROW1_TOP - 1.75)
    rect(cell, "NWell", 0, ROW2_TOP - 4.17, SLICE_W, ROW2_TOP - 1.75)
    rect(cell, "NWell", 0, ROW2_TOP + 1.75, SLICE_W, ROW3_TOP + 0.39)

    # ------------------------------------------------------------------------
    # pull-down band
    # ------------------------------------------------------------------------
    # Thick-oxide footer, drain in the middle. The marker runs over the full
    # width so that it merges with the mirrored neighbour's (TGO.e).
    device(cell, layout, "nmosHV", {"w": "8u", "l": "0.45u", "ng": "2"},
           db.DTrans(FOOT_X, FOOT_Y))
    foot_top = FOOT_Y + FOOT_H
    rect(cell, "ThickGateOx", 0, FOOT_Y - 0.52, SLICE_W, foot_top + 0.52)
    middle = FOOT_X + 0.98
    rect(cell, "Metal1", middle - 0.08, ROW1_TOP + 0.22, middle + 0.08, FOOT_Y)

    # footer gate strap, tied up to the VDD rail of the row above
    rect(cell, "GatPoly", FOOT_X + 0.34, foot_top + 0.18, FOOT_X + 1.62, foot_top + 0.48)
    strap_y = foot_top + 0.33
    via(cell, "Cont", middle, strap_y, below=(None, None), above=(0.0, 0.05))
    rect(cell, "Metal1", middle - 0.08, strap_y - 0.13, middle + 0.08, ROW2)

    # thin pull-downs, sources outside over the footer's outer stripes
    device(cell, layout, "nmos", {"w": "1.0u", "l": "0.13u", "ng": "1"},
           db.DTrans(PD_X, PD_Y))
    device(cell, layout, "nmos", {"w": "1.0u", "l": "0.13u", "ng": "1"},
           db.DTrans(db.DTrans.M90, SLICE_W - PD_X, PD_Y))

    for side in (1, -1):
        def at(x):
            return x if side == 1 else SLICE_W - x

        # FOOT: outer stripe up to the source, joined across on Metal2
        low, high = sorted((at(PD_X + 0.07), at(FOOT_X + 0.23)))
        rect(cell, "Metal1", low, foot_top, high, PD_Y)
        low, high = sorted((at(PD_X + 0.07), at(1.005)))
        rect(cell, "Metal1", low, FOOT_BAR - 0.145, high, FOOT_BAR + 0.145)
        pin_via(cell, at(0.86), FOOT_BAR)

        # drain to the bitline
        drain = at(PD_X + 0.66)
        rect(cell, "Metal1", drain - 0.105, BL_JOG - 0.145, drain + 0.105, BL_JOG + 0.145)
        pin_via(cell, drain, BL_JOG)
        low, high = sorted((at(BL_X), at(PD_X + 0.66 + 0.145)))
        rect(cell, "Metal2", low, BL_JOG - 0.1, high, BL_JOG + 0.1)

        # gate contact above the active
        poly = at(PD_X + 0.405)
        rect(cell, "GatPoly", poly - 0.15, GATE_Y - 0.15, poly + 0.15, GATE_Y + 0.15)
        via(cell, "Cont", poly, GATE_Y, below=(None, None), above=(None, None))
        low, high = sorted((at(PD_X + 0.275), at(1.11)))
        rect(cell, "Metal1", low, GATE_Y - 0.105, high, GATE_Y + 0.105)
    rect(cell, "Metal2", 0.715, FOOT_BAR - 0.105, SLICE_W - 0.715, FOOT_BAR + 0.105)

    # ------------------------------------------------------------------------
    # signal routing
    # ------------------------------------------------------------------------
    def pin(trans, x, y):
        point = trans * db.DPoint(x, y)
        return round(point.x, 2), round(point.y, 2)

    # D from the bottom edge to inv D and the BL gate
    d_inv = pin(inv_d, 0.4675, 1.685)
    d_nor = pin(gate_bl, 1.4125, 1.685)
    rect(cell, "Metal3", LANE_D - 0.1, 0, LANE_D + 0.1, d_nor[1] + 0.145)
    via12(cell, LANE_D, d_inv[1])
    pin_via(cell, d_nor[0], d_nor[1])
    via(cell, "Via2", LANE_D, d_nor[1], below=(0.005, 0.05), above=(0.005, 0.05))
    m2_jog(cell, d_nor[0], LANE_D, d_nor[1])

    # DB from inv D to the BLB gate
    db_out = pin(inv_d, 0.97, 2.68)
    db_in = pin(gate_blb, 1.4125, 1.685)
    via12(cell, LANE_DB, db_out[1])
    via12(cell, LANE_DB, db_in[1])
    lane(cell, LANE_DB, db_out[1], db_in[1])

    # WEB from inv WE down to both gates
    web_out = pin(inv_we, 0.97, 1.02)
    web_blb = pin(gate_blb, 0.515, 1.685)
    web_bl = pin(gate_bl, 0.515, 1.685)
    web_turn = web_bl[1] + 0.705
    via12(cell, LANE_WEB, web_out[1])
    pin_via(cell, web_blb[0], web_blb[1])
    via(cell, "Via2", LANE_WEB, web_blb[1], below=(0.005, 0.05), above=(0.005, 0.05))
    m2_jog(cell, web_blb[0], LANE_WEB, web_blb[1])
    pin_via(cell, web_bl[0], web_bl[1])
    via(cell, "Via2", LANE_WEB, web_turn, below=(0.005, 0.05), above=(0.005, 0.05))
    m2_jog(cell, web_bl[0], LANE_WEB, web_turn)
    rect(cell, "Metal2", web_bl[0] - 0.1, web_bl[1] - 0.145, web_bl[0] + 0.1, web_turn)
    lane(cell, LANE_WEB, web_turn, web_out[1])

    # PULLBL from the BL gate up to its pull-down
    pull_bl = pin(gate_bl, 1.41, 2.88)
    via12(cell, LANE_PULL, pull_bl[1])
    via12(cell, LANE_PULL, GATE_Y, metal1=(0.05, 0.01))
    lane(cell, LANE_PULL, pull_bl[1], GATE_Y)

    # PULLBLB down to its pull-down on Metal2
    pull_blb = pin(gate_blb, 1.41, 2.78)
    pin_via(cell, SLICE_W - LANE_PULL, GATE_Y, metal1=(0.05, 0.01))
    pin_via(cell, SLICE_W - LANE_PULL, pull_blb[1])
    rect(cell, "Metal2", SLICE_W - LANE_PULL - 0.1, GATE_Y - 0.145,
         SLICE_W - LANE_PULL + 0.1, pull_blb[1] + 0.145)

    # WE track and its drop to inv WE
    we_in = pin(inv_we, 0.4675, 1.685)
    pin_via(cell, we_in[0], we_in[1])
    via(cell, "Via2", we_in[0], WE_Y, below=(0.005, 0.05), above=(0.005, 0.05))
    rect(cell, "Metal2", we_in[0] - 0.1, we_in[1] - 0.145, we_in[0] + 0.1, WE_Y + 0.145)
    rect(cell, "Metal3", 0, WE_Y - 0.15, SLICE_W, WE_Y + 0.15)

    # bitlines
    for x in (BL_X, BLB_X):
        rect(cell, "Metal2", x - 0.1, 0, x + 0.1, HEIGHT)

    # ------------------------------------------------------------------------
    # ports
    # ------------------------------------------------------------------------
    label(cell, "Metal2", "BL", BL_X, HEIGHT / 2)
    label(cell, "Metal2", "BLB", BLB_X, HEIGHT / 2)
    label(cell, "Metal3", "D", LANE_D, 0.2)
    label(cell, "Metal3", "WE", 0.2, WE_Y)
    for y in (ROW1, ROW2, ROW3_TOP):
        label(cell, "Metal1", "VDD", 0.2, y)
    for y in (ROW0, ROW1_TOP, ROW2_TOP):
        label(cell, "Metal1", "VSS", 0.2, y)
    return cell
