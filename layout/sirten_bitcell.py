#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sirten_bitcell.py    draws the 10T cell in SG13G2
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
VIA3    = (49, 0)
METAL4  = (50, 0)
VIA4    = (66, 0)
METAL5  = (67, 0)
PIN     = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL5: (67, 2)}
TEXT    = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL5: (67, 25)}

# ----------------------------------------------------------------------------
# Cell frame and tracks, in um
# ----------------------------------------------------------------------------
# x is drawn about the cell centre and shifted by HALF_WIDTH at the end.
HALF_WIDTH = 2.75
WIDTH      = 2 * HALF_WIDTH
HEIGHT     = 6.01

CONTACT = 0.16
VIA     = 0.19

# M2 columns, and RBL alone on M3
WBL_X     = -2.48
WBLB_X    = 2.48
WCOL_X    = -0.86
RBL_X     = 0.86
RWLM_X    = 1.74
RBL_WIDTH = 0.21

# M5 rows. The four RWLM tracks, drawn by the array, lie over the latch on
# an even pitch that includes the gap to the mirrored row, and the cell's
# RWLM rises to them on M4 at RWLM_RISER_X.
RWL_Y        = (0.525, 0.825)
WCOL_Y       = (1.985, 2.285)
WWL_Y        = (2.495, 2.795)
RWLM_TRACKS  = [(3.325, 3.535), (4.060, 4.270), (4.795, 5.005), (5.530, 5.740)]
RWLM_STUB_Y  = (1.045, 1.775)
RWLM_VIA_Y   = 1.405
RWLM_RISER_X = (2.20, 2.41)

# Devices
PASS_BOTTOM  = 2.87
PASS_TOP     = 4.07
PULLDOWN_W   = 0.30
READ_Y       = (0.90, 1.90)
PMOS_BOTTOM  = 5.01
PMOS_W       = 0.15
NWELL_BOTTOM = 4.54


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.labels = True

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(
            min(x1, x2) + HALF_WIDTH, min(y1, y2), max(x1, x2) + HALF_WIDTH, max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y):
        self.square(CONT, x, y, CONTACT)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)

    def via3(self, x, y):
        self.square(VIA3, x, y, VIA)

    def via4(self, x, y):
        self.square(VIA4, x, y, VIA)

    def poly_contact(self, x, y):
        self.square(GATPOLY, x, y, 0.30)
        self.contact(x, y)
        self.square(METAL1, x, y, 0.30)

    def stack_to_m3(self, x, y):
        # Every landing is 0.5 x 0.3 um to meet the 0.144 um2 minimum (Mn.d).
        self.via1(x, y)
        self.box(METAL2, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
        self.via2(x, y)

    def stack_to_m5(self, x, y):
        self.stack_to_m3(x, y)
        self.box(METAL3, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
        self.via3(x, y)
        self.box(METAL4, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
        self.via4(x, y)

    def pin(self, layer, name, x1, y1, x2, y2):
        if not self.labels:
            return
        self.box(PIN[layer], x1, y1, x2, y2)
        index = self.layout.layer(*TEXT[layer])
        centre = db.DPoint((x1 + x2) / 2 + HALF_WIDTH, (y1 + y2) / 2)
        self.cell.shapes(index).insert(db.DText(name, db.DTrans(centre)))


def draw(layout, name="sirten_bitcell", labels=True):
    cell = layout.create_cell(name)
    d = Drawing(layout, cell)
    d.labels = labels
    h = HEIGHT
    yn0, yn1 = PASS_BOTTOM, PASS_TOP
    yp0, yp1 = PMOS_BOTTOM, PMOS_BOTTOM + PMOS_W

    # ------------------------------------------------------------------------
    # Substrate and well ties
    # ------------------------------------------------------------------------
    # Tie contacts sit 0.19 um from the cell edge, so that they keep their
    # spacing to the contacts of the mirrored row next door.
    d.box(ACTIV, -HALF_WIDTH, 0, HALF_WIDTH, 0.34)
    d.box(PSD, -HALF_WIDTH - 0.03, -0.03, HALF_WIDTH + 0.03, 0.37)
    d.box(METAL1, -HALF_WIDTH, 0, HALF_WIDTH, 0.30)
    d.box(ACTIV, -HALF_WIDTH, h - 0.34, HALF_WIDTH, h)
    d.box(METAL1, -HALF_WIDTH, h - 0.30, HALF_WIDTH, h)
    d.box(NWELL, -HALF_WIDTH - 0.24, NWELL_BOTTOM, HALF_WIDTH + 0.24, h + 0.24)
    for k in range(-6, 7):
        d.contact(0.42 * k, 0.19)
        d.contact(0.42 * k, h - 0.19)

    # ------------------------------------------------------------------------
    # Write and latch NMOS, mirrored about the centre
    # ------------------------------------------------------------------------
    d.box(ACTIV, -1.32, yn1 - PULLDOWN_W, 1.32, yn1)
    d.box(ACTIV, -0.15, yn1 - 0.46, 0.15, yn1)
    d.contact(0, yn1 - 0.31)
    d.box(METAL1, -0.13, 0, 0.13, yn1 - 0.31 + 0.08)
    for side in (-1, 1):
        d.box(ACTIV, side * 1.32, yn0, side * 2.63, yn1)

        # gates: pull-down, row pass, column pass
        # Both pull-down polys run down past the read stack, where only the
        # q poly gates a device, so that q and qb carry the same poly.
        d.box(GATPOLY, side * 1.10, READ_Y[0] - 0.18, side * 1.23, yn1 + 0.08)
        d.box(GATPOLY, side * 1.67, WWL_Y[0], side * 1.80, yn1 + 0.18)
        d.box(GATPOLY, side * 2.15, WCOL_Y[0], side * 2.28, yn1 + 0.18)

        # storage node and bitline contacts
        for y in (yn0 + 0.15, yn0 + 0.60, yn0 + 1.05):
            d.contact(side * 2.48, y)
            d.via1(side * 2.48, y)
        d.box(METAL1, side * 2.35, yn0 + 0.005, side * 2.61, yn0 + 1.195)

        # The storage node takes two contacts, so that its M1 stays clear of
        # the row gate's landing below the active.
        for y in (yn0 + 0.60, yn0 + 1.05):
            d.contact(side * 1.47, y)
        d.box(METAL1, side * 1.34, yn0 + 0.52, side * 1.60, yp0 + 0.23)

        # row gate contacts up to M5, column gate contacts up to M3
        d.poly_contact(side * 1.735, sum(WWL_Y) / 2)
        d.stack_to_m5(side * 1.735, sum(WWL_Y) / 2)
        d.poly_contact(side * 2.215, sum(WCOL_Y) / 2)
        d.box(METAL1, side * 1.35, WCOL_Y[0], side * 2.365, WCOL_Y[1])
        d.stack_to_m3(side * 1.50, sum(WCOL_Y) / 2)

    # ------------------------------------------------------------------------
    # Pull-ups, gates on the storage nodes' wide poly
    # ------------------------------------------------------------------------
    # The pull-down and pull-up of each side share one poly, narrow over the
    # NMOS and 1 um long over the PMOS; the wide part starts 0.08 um above the
    # NMOS active so that the pull-down keeps its 0.13 um length.
    d.box(ACTIV, -1.62, yp0, 1.62, yp1)
    for x in (-1.47, 0, 1.47):
        d.box(ACTIV, x - 0.15, yp0, x + 0.15, yp0 + 0.30)
        d.contact(x, yp0 + 0.15)
    d.box(PSD, -1.80, yp0 - 0.30, 1.80, yp0 + 0.48)
    d.box(METAL1, -0.13, yp0 + 0.07, 0.13, h)
    for side in (-1, 1):
        d.box(GATPOLY, side * 0.23, yn1 + 0.08, side * 1.23, yp1 + 0.18)

    # ------------------------------------------------------------------------
    # Cross-coupling in the gap
    # ------------------------------------------------------------------------
    q_y, qb_y = yn1 + 0.23, yn1 + 0.67
    d.contact(0.38, q_y)
    d.box(METAL1, -1.60, q_y - 0.13, 0.51, q_y + 0.13)
    d.contact(-0.38, qb_y)
    d.box(METAL1, -0.51, qb_y - 0.13, 1.60, qb_y + 0.13)

    # ------------------------------------------------------------------------
    # Read stack: RBL, data gate on q, word gate on RWL, RWLM
    # ------------------------------------------------------------------------
    d.box(ACTIV, 0.71, READ_Y[0], 1.89, READ_Y[1])
    d.box(GATPOLY, 1.41, RWL_Y[0], 1.54, READ_Y[1] + 0.18)
    d.box(GATPOLY, 1.41, RWL_Y[0], 1.71, RWL_Y[1])
    d.contact(1.56, sum(RWL_Y) / 2)
    d.box(METAL1, 1.41, RWL_Y[0], 1.71, RWL_Y[1])
    d.stack_to_m5(1.56, sum(RWL_Y) / 2)
    for y in (1.05, 1.39, 1.73):
        d.contact(RBL_X, y)
    for y in (1.05, 1.73):
        d.via1(RBL_X, y)
    d.box(METAL1, RBL_X - 0.13, 0.90, RBL_X + 0.13, 1.88)
    d.box(METAL2, RBL_X - 0.15, 0.90, RBL_X + 0.15, 1.88)
    d.via2(RBL_X, 1.39)
    for y in (1.18, 1.63):
        d.contact(RWLM_X, y)
        d.via1(RWLM_X, y)
    d.box(METAL1, RWLM_X - 0.13, 1.035, RWLM_X + 0.13, 1.775)

    # ------------------------------------------------------------------------
    # Routing layers and ports
    # ------------------------------------------------------------------------
    for x, net in ((WBL_X, "WBL"), (WBLB_X, "WBLB"), (WCOL_X, "WCOL")):
        d.box(METAL2, x - 0.15, 0, x + 0.15, h)
        d.pin(METAL2, net, x - 0.15, h - 0.60, x + 0.15, h)

    # RBL runs alone on M3, clear of the M2 columns beside it, and every row
    # line crosses it on M5 over an empty M4.
    half = RBL_WIDTH / 2
    d.box(METAL3, RBL_X - half, 0, RBL_X + half, h)
    d.pin(METAL3, "RBL", RBL_X - half, h - 0.60, RBL_X + half, h)
    d.box(METAL2, RWLM_X - 0.15, RWLM_STUB_Y[0], RWLM_X + 0.15, RWLM_STUB_Y[1])
    d.pin(METAL2, "RWLM", RWLM_X - 0.15, RWLM_STUB_Y[0], RWLM_X + 0.15, RWLM_STUB_Y[1])

    # RWLM riser to the tracks over the latch, clear of the gate landings
    d.via2(RWLM_X, RWLM_VIA_Y)
    d.box(METAL3, RWLM_X - 0.25, RWLM_VIA_Y - 0.15, RWLM_X + 0.25, RWLM_VIA_Y + 0.15)
    d.via3(RWLM_X, RWLM_VIA_Y)
    d.box(METAL4, RWLM_X - 0.15, RWLM_VIA_Y - 0.105, RWLM_RISER_X[1], RWLM_VIA_Y + 0.105)
    d.box(METAL4, RWLM_RISER_X[0], RWLM_VIA_Y - 0.105, RWLM_RISER_X[1], RWLM_TRACKS[-1][1] + 0.05)

    # WCOL joins its left gate on M3 and crosses RBL on M5 to the right one.
    d.via2(WCOL_X, sum(WCOL_Y) / 2)
    d.box(METAL3, -1.75, WCOL_Y[0], WCOL_X + 0.25, WCOL_Y[1])
    d.via3(-1.18, sum(WCOL_Y) / 2)
    d.box(METAL4, -1.43, WCOL_Y[0], -0.93, WCOL_Y[1])
    d.via4(-1.18, sum(WCOL_Y) / 2)
    d.box(METAL5, -1.43, WCOL_Y[0], 1.75, WCOL_Y[1])
    d.box(METAL3, 1.25, WCOL_Y[0], 1.75, WCOL_Y[1])
    d.via3(1.50, sum(WCOL_Y) / 2)
    d.box(METAL4, 1.25, WCOL_Y[0], 1.75, WCOL_Y[1])
    d.via4(1.50, sum(WCOL_Y) / 2)
    for y, net in ((WWL_Y, "WWL"), (RWL_Y, "RWL")):
        d.box(METAL5, -HALF_WIDTH, y[0], HALF_WIDTH, y[1])
        d.pin(METAL5, net, -HALF_WIDTH, y[0], -HALF_WIDTH + 0.60, y[1])
    d.pin(METAL1, "VSS", -HALF_WIDTH, 0, -HALF_WIDTH + 0.60, 0.30)
    d.pin(METAL1, "VDD", -HALF_WIDTH, h - 0.30, -HALF_WIDTH + 0.60, h)
    return cell


def write(draw_top, default):
    """Draws a top cell into a new 1 nm layout and writes it to the file named
    on the command line (default: DEFAULT)."""
    out = Path(sys.argv[1] if len(sys.argv) > 1 else default)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    draw_top(layout)
    layout.write(str(out))


def main():
    write(draw, "build/gds/sirten_bitcell.gds")


if __name__ == "__main__":
    main()
