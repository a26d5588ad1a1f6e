# ============================================================================
# draw.py  drawn blocks of SAWRAM with the kit's PCells
# ============================================================================
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import (LAYERS, PIN, TEXT, SLICE_W, MID_X, BL_X, new_layout, draw, rect, via, label, grid,  # noqa: E402
                    track_label, via_stack, Channel, shapes_of, row_transistor, tap)
from precharge import draw_precharge  # noqa: E402
from wdriver import draw_wdriver  # noqa: E402
from senseamp import draw_senseamp  # noqa: E402

OUT = "build/layout"
DEV_LIB = "SG13_dev"

layout = new_layout()
_variants = {}


def transistor(cell, kind, w, l, x, y):
    """Place one nmos or pmos PCell with its gate's left edge at x and its
    active area's bottom at y; return the placed gate, source and drain boxes."""
    key = (kind, w, l)
    if key not in _variants:
        _variants[key] = layout.create_cell(kind, DEV_LIB, {"w": w, "l": l, "ng": 1})
    device = _variants[key]
    gate = next(device.each_shape(layout.layer(*LAYERS["GatPoly"]))).dbox
    metal = sorted((shape.dbox for shape in device.each_shape(layout.layer(*LAYERS["Metal1"]))), key=lambda box: box.left)
    shift = db.DTrans(x - gate.left, y)
    cell.insert(db.DCellInstArray(device.cell_index(), shift))
    return {"gate": shift * gate, "source": shift * metal[0], "drain": shift * metal[-1]}


# ----------------------------------------------------------------------------
# tile2x4
# ----------------------------------------------------------------------------
# One cell is 2.80 um along the wordline by 5.02 um along the bitline. Its
# left half holds Q (pass gate to BL), its right half is the same drawing
# mirrored about the cell's centre line. Rows share the n-well band at the
# cell's top edge and the substrate rail at its bottom edge; both are drawn
# centred on the edge, so that a mirrored neighbour lays the same shapes.
CELL_W = SLICE_W
CELL_H = 5.02
GATE_X = 0.55                  # left edge of the inverter's gate line
Q_X = GATE_X + 0.36            # storage node track on Metal2

Y_PASS = 0.72
Y_DRVU = 1.485
Y_DRVL = 2.195
Y_FB = 3.415
Y_LOAD = 3.925
Y_WL = 0.455
Y_CROSS_Q = 2.76               # Q to the right gate line
Y_CROSS_QB = 3.15              # QB to the left gate line
Y_WELL = 2.805
Y_VDDV = (4.41, 4.67)
Y_VSSV = Y_DRVL + 0.15
Y_VFB = Y_FB + 0.15
STRAP_VSSV_X = 0.80
STRAP_VFB_X = 2.00


def tile_half():
    half = layout.create_cell("sram10t_half")

    pass_gate = transistor(half, "nmos", "0.15u", "0.18u", GATE_X, Y_PASS)
    upper = transistor(half, "nmos", "0.5u", "0.13u", GATE_X, Y_DRVU)
    lower = transistor(half, "nmos", "0.25u", "0.13u", GATE_X, Y_DRVL)
    feedback = transistor(half, "pmos", "0.15u", "0.13u", GATE_X, Y_FB)
    load = transistor(half, "pmos", "0.15u", "0.13u", GATE_X, Y_LOAD)

    # inverter gate line
    rect(half, "GatPoly", GATE_X, upper["gate"].bottom, GATE_X + 0.13, load["gate"].top)

    # pass gate down to the wordline
    centre = pass_gate["gate"].center().x
    rect(half, "GatPoly", pass_gate["gate"].left, Y_WL, pass_gate["gate"].right, pass_gate["gate"].bottom + 0.05)
    rect(half, "GatPoly", centre - 0.15, Y_WL - 0.15, centre + 0.15, Y_WL + 0.15)
    via(half, "Cont", centre, Y_WL, below=(None, None), above=(None, None))

    # Q: pass gate and upper driver, then Metal2 up to the load
    drain = pass_gate["drain"]
    rect(half, "Metal1", upper["drain"].left, drain.bottom, drain.right, upper["drain"].top)
    via(half, "Via1", Q_X, upper["drain"].center().y, above=(None, None))
    via(half, "Via1", Q_X, load["drain"].center().y, below=(0.12, 0.01), above=(None, None))
    rect(half, "Metal2", Q_X - 0.1, upper["drain"].center().y - 0.145, Q_X + 0.1, load["drain"].center().y + 0.145)

    # stack node
    rect(half, "Metal1", lower["source"].left, upper["source"].bottom, upper["source"].right, feedback["source"].top)

    # load source up to VDDV
    rect(half, "Metal1", load["source"].left, load["source"].bottom, load["source"].right, Y_VDDV[1])

    # pass gate source over to the bitline
    source = pass_gate["source"]
    rect(half, "Metal1", min(BL_X - 0.145, source.left), source.bottom, max(BL_X + 0.145, source.right), source.top + 0.06)
    via(half, "Via1", BL_X, source.center().y, below=(None, None), above=(None, None))

    # VSSV and VFB to the centre line
    for device in (lower, feedback):
        rect(half, "Metal1", device["drain"].left, device["drain"].bottom, MID_X, device["drain"].top)
    return half


def tile_cell(half):
    cell = layout.create_cell("sram10t")
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(0, 0)))
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, CELL_W, 0)))

    # cross coupling: each output to the other half's gate line
    right_gate = CELL_W - GATE_X
    rect(cell, "GatPoly", right_gate - 0.40, Y_CROSS_Q - 0.15, right_gate, Y_CROSS_Q + 0.15)
    via(cell, "Cont", right_gate - 0.25, Y_CROSS_Q, below=(None, None), above=(None, None))
    via(cell, "Via1", Q_X, Y_CROSS_Q, below=(None, None), above=(None, None))
    rect(cell, "Metal1", Q_X - 0.145, Y_CROSS_Q - 0.105, right_gate - 0.12, Y_CROSS_Q + 0.105)

    rect(cell, "GatPoly", GATE_X, Y_CROSS_QB - 0.15, GATE_X + 0.40, Y_CROSS_QB + 0.15)
    via(cell, "Cont", GATE_X + 0.25, Y_CROSS_QB, below=(None, None), above=(None, None))
    via(cell, "Via1", CELL_W - Q_X, Y_CROSS_QB, below=(None, None), above=(None, None))
    rect(cell, "Metal1", GATE_X + 0.12, Y_CROSS_QB - 0.105, CELL_W - Q_X + 0.145, Y_CROSS_QB + 0.105)

    # VSSV and VFB up to their Metal3 rails, and on to the Metal4 straps
    # that join the two rows of a tile
    for y, strap in ((Y_VSSV, STRAP_VSSV_X), (Y_VFB, STRAP_VFB_X)):
        via(cell, "Via1", MID_X, y, below=(0.05, 0.01), above=(0.05, 0.155))
        via(cell, "Via2", MID_X, y, below=(None, None), above=(None, None))
        rect(cell, "Metal3", 0, y - 0.15, CELL_W, y + 0.15)
        via(cell, "Via3", strap, y, below=(None, None), above=(0.005, 0.05))
        rect(cell, "Metal4", strap - 0.1, y - 0.145, strap + 0.1, CELL_H)

    # substrate rail and taps
    rect(cell, "Metal1", 0, -0.13, CELL_W, 0.13)
    rect(cell, "Activ", 0.2, -0.15, CELL_W - 0.2, 0.15)
    rect(cell, "Substrate", 0.2, -0.15, CELL_W - 0.2, 0.15)
    rect(cell, "pSD", 0.17, -0.18, CELL_W - 0.17, 0.18)

    # wordline
    rect(cell, "Metal1", 0, Y_WL - 0.105, CELL_W, Y_WL + 0.105)

    # VDDV rail, joined to the mirrored row on Metal2
    rect(cell, "Metal1", 0, Y_VDDV[0], CELL_W, Y_VDDV[1])
    vddv = sum(Y_VDDV) / 2
    via(cell, "Via1", MID_X, vddv, below=(None, None), above=(None, None))
    rect(cell, "Metal2", MID_X - 0.1, vddv - 0.145, MID_X + 0.1, CELL_H)

    # n-well band and its taps
    rect(cell, "NWell", -0.2, Y_WELL, CELL_W + 0.2, CELL_H + 0.4)
    rect(cell, "Activ", 0.2, CELL_H - 0.15, CELL_W - 0.2, CELL_H + 0.15)
    rect(cell, "Metal1", 0, CELL_H - 0.13, CELL_W, CELL_H + 0.13)

    for x in (0.4, 0.9, 1.4, 1.9, 2.4):
        for y in (0, CELL_H):
            rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    # bitlines
    for x in (BL_X, CELL_W - BL_X):
        rect(cell, "Metal2", x - 0.1, 0, x + 0.1, CELL_H)
    return cell


def tile2x4():
    tile = layout.create_cell("tile2x4")
    cell = tile_cell(tile_half())

    # columns and rows mirrored, so neighbours share wells and rails
    for row in range(2):
        for col in range(4):
            mirror_x, mirror_y = col % 2 == 1, row == 1
            x = (col + 1) * CELL_W if mirror_x else col * CELL_W
            y = 2 * CELL_H if mirror_y else 0
            rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                        (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(mirror_x, mirror_y)]
            tile.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, x, y)))

    # ports
    mid = CELL_H
    for col in range(4):
        left, right = col * CELL_W + BL_X, (col + 1) * CELL_W - BL_X
        bl, blb = (right, left) if col % 2 else (left, right)
        label(tile, "Metal2", f"BL{col}", bl, mid)
        label(tile, "Metal2", f"BLB{col}", blb, mid)
    label(tile, "Metal1", "WL0", 0.1, Y_WL)
    label(tile, "Metal1", "WL1", 0.1, 2 * CELL_H - Y_WL)
    label(tile, "Metal1", "VDDV", 0.1, sum(Y_VDDV) / 2)
    label(tile, "Metal3", "VSSV", 0.1, Y_VSSV)
    label(tile, "Metal3", "VFB", 0.1, Y_VFB)
    label(tile, "Metal1", "VNW", 0.1, CELL_H)
    label(tile, "Metal1", "VSUB", 0.1, 0)
    return tile


# -----------------------------------------------------------------------------
# Power switches
# -----------------------------------------------------------------------------

def draw_pswitch(layout):
    cell = layout.create_cell("pswitch")
    tracks = ["VDD", "VDDAO", "VDDA", "S1", "S2", "S3", "S4", "G1", "G2B", "G2", "G3B", "G3", "G4B", "G4",
              "VDDV", "VDDL", "VSSV", "VSSH", "VSS"]
    channel = Channel(cell, tracks)

    # Gate drivers on VDDAO. Each nMOS sits 1.6 um right of its pMOS, because
    # thin and thick devices of one column would put their drains at
    # different x, too close for two Metal1 drops.
    x = 1.6
    tap(channel, "p", "ntap1", 0.0, "VDDAO")
    tap(channel, "n", "ptap1", 0.0, "VSS")
    drivers = [(("pmosHV", "1.0u", "0.4u"), ("nmos", "0.15u", "0.13u"), "S2", "G2B"),
               (("pmos", "0.3u", "0.13u"), ("nmosHV", "0.5u", "0.45u"), "G2B", "G2"),
               (("pmosHV", "2.0u", "0.4u"), ("nmosHV", "4.0u", "0.45u"), "S1", "G1"),
               (("pmos", "0.5u", "0.13u"), ("nmosHV", "1.0u", "0.45u"), "S3", "G3B"),
               (("pmosHV", "1.0u", "0.4u"), ("nmos", "0.15u", "0.13u"), "S4", "G4B"),
               (("pmos", "0.3u", "0.13u"), ("nmosHV", "0.5u", "0.45u"), "G4B", "G4")]
    for (pkind, wp, lp), (nkind, wn, ln), gate, out in drivers:
        row_transistor(channel, "p", pkind, wp, lp, 1, x, gate, ["VDDAO", out], well="VDDAO")
        row_transistor(channel, "n", nkind, wn, ln, 1, x + 1.6, gate, ["VSS", out])
        x += 3.6

    # PS3 output stage on VDD, its well 1.8 um clear of the others (NW.b1)
    tap(channel, "p", "ntap1", 24.0, "VDD")
    row_transistor(channel, "p", "pmos", "4.0u", "0.13u", 1, 25.6, "G3B", ["VDD", "G3"], well="VDD")
    row_transistor(channel, "n", "nmosHV", "2.0u", "0.45u", 1, 27.2, "G3B", ["VSS", "G3"])

    # retention switches, PS2 as a transmission gate beside PS4
    tap(channel, "p", "ntap1", 30.0, "VDDA")
    tap(channel, "n", "ptap1", 30.0, "VSS")
    row_transistor(channel, "p", "pmos", "4u", "0.13u", 2, 31.6, "G2B", ["VDDV", "VDDL"], well="VDDA", drop=0.1)
    row_transistor(channel, "n", "nmos", "2u", "0.13u", 1, 31.6, "G2", ["VDDV", "VDDL"], drop=1.3)
    row_transistor(channel, "n", "nmos", "2u", "0.13u", 1, 33.8, "G4", ["VSSV", "VSSH"])

    # PS1 over PS3, each in two halves mirrored about its middle
    x = 36.4
    for mirror in (False, True):
        half = row_transistor(channel, "p", "pmosHV", "20u", "0.4u", 4, x, "G1", ["VDDA", "VDDV"],
                          well="VDDA", mirror=mirror)
        x = half.right + 1.0
    x = 36.0
    for mirror in (False, True):
        half = row_transistor(channel, "n", "nmosHV", "60u", "0.45u", 12, x, "G3", ["VSS", "VSSV"], mirror=mirror)
        x = half.right + 0.6
    tap(channel, "n", "ptap1", x + 0.8, "VSS")

    channel.finish(["VDDA", "VDDAO", "VDD", "VDDL", "VSSH", "VSS", "VDDV", "VSSV", "S1", "S2", "S3", "S4"])
    return cell


# -----------------------------------------------------------------------------
# CTRL driver
# -----------------------------------------------------------------------------

def draw_ctrldrv(layout):
    cell = layout.create_cell("ctrldrv")
    tracks = ["VDDAO", "VNW", "IN", "INB", "INBF", "VFB", "VDDL", "VSS"]
    channel = Channel(cell, tracks)

    # gate drive on VDDAO, thick oxide where off in retention, each nMOS
    # beside its pMOS as in the switches
    tap(channel, "p", "ntap1", 0.0, "VDDAO")
    tap(channel, "n", "ptap1", 0.0, "VSS")
    row_transistor(channel, "p", "pmosHV", "1.5u", "0.4u", 1, 1.6, "IN", ["VDDAO", "INB"], well="VDDAO")
    row_transistor(channel, "n", "nmos", "0.3u", "0.13u", 1, 3.2, "IN", ["VSS", "INB"])
    row_transistor(channel, "p", "pmos", "0.5u", "0.13u", 1, 5.2, "INB", ["VDDAO", "INBF"], well="VDDAO")
    row_transistor(channel, "n", "nmosHV", "1.0u", "0.45u", 1, 6.8, "INB", ["VSS", "INBF"])

    # CTRL inverter over its thick-oxide pull-down, then the boost
    tap(channel, "p", "ntap1", 9.6, "VNW")
    row_transistor(channel, "p", "pmos", "4u", "0.13u", 2, 11.6, "INB", ["VFB", "VDDL"], well="VNW", drop=0.4)
    row_transistor(channel, "n", "nmosHV", "1.0u", "0.45u", 1, 11.6, "INB", ["VFB", "VSS"], drop=0.4)
    row_transistor(channel, "n", "nmos", "2u", "0.13u", 1, 14.2, "INBF", ["VFB", "VDDL"])

    channel.finish(["IN", "VFB", "VDDL", "VDDAO", "VSS", "VNW"])
    return cell


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
os.makedirs(OUT, exist_ok=True)
tile = tile2x4()
tile.write(f"{OUT}/tile2x4.gds")

for draw_block in (draw_pswitch, draw_ctrldrv, draw_precharge, draw_wdriver, draw_senseamp):
    block_layout = new_layout()
    block = draw_block(block_layout)
    block.write(os.path.join(OUT, block.name + ".gds"))

# The column slice's three leaves stacked as the core places them, for its
# picture and size. No configuration reads this file.
slice_layout = new_layout()
column = slice_layout.create_cell("column_slice")
bottom = 0.0
for draw_block in (draw_senseamp, draw_wdriver, draw_precharge):
    leaf = draw_block(slice_layout)
    column.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(0, bottom)))

    # the leaf's port labels and pins, repeated in the top cell
    for layers in (PIN, TEXT):
        for index in (slice_layout.layer(*layer) for layer in layers.values()):
            column.shapes(index).insert(leaf.shapes(index), db.DTrans(0, bottom).to_itype(slice_layout.dbu))
    # each leaf's bitlines run over exactly its height
    bottom += leaf.dbbox_per_layer(slice_layout.layer(*LAYERS["Metal2"])).height()
column.write(os.path.join(OUT, "column_slice.gds"))
print(f"draw: column slice {column.dbbox().width():.2f} by {bottom:.2f} um")
