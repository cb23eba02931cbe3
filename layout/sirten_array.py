#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sirten_array.py    tiles the cell into the 16 x 16 array
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sirten_bitcell as bitcell  # noqa: E402

ROWS    = 16
WORDS   = 4
COLUMNS = 16

WIDTH  = bitcell.WIDTH
HEIGHT = bitcell.HEIGHT
CENTRE = bitcell.HALF_WIDTH

# Edge straps and port stubs, in um
LEFT_END    = -1.5
VDD_STRAP   = (-1.2, -0.6)
VSS_STRAP   = (COLUMNS * WIDTH + 0.6, COLUMNS * WIDTH + 1.2)
WCOL_STRAPS = [(-0.55 - 0.55 * word, -0.25 - 0.55 * word) for word in range(WORDS)]


class Array:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, layer, name, x1, y1, x2, y2):
        self.box(bitcell.PIN[layer], x1, y1, x2, y2)
        index = self.layout.layer(*bitcell.TEXT[layer])
        centre = db.DPoint((x1 + x2) / 2, (y1 + y2) / 2)
        self.top.shapes(index).insert(db.DText(name, db.DTrans(centre)))


def row_y(row, y):
    """Cell y in array coordinates; odd rows are mirrored to share rails."""
    if row % 2:
        return (row + 1) * HEIGHT - y
    return row * HEIGHT + y


def draw(layout):
    # Cells inside the array carry no labels, so that the flattened array
    # joins nets only where they are wired.
    cell = bitcell.draw(layout, labels=False)
    top = layout.create_cell("sirten_array")
    a = Array(layout, top)
    width = COLUMNS * WIDTH
    height = ROWS * HEIGHT

    # ------------------------------------------------------------------------
    # Cells
    # ------------------------------------------------------------------------
    for row in range(ROWS):
        for column in range(COLUMNS):
            if row % 2:
                trans = db.DCplxTrans(1, 0, True, column * WIDTH, (row + 1) * HEIGHT)
            else:
                trans = db.DCplxTrans(1, 0, False, column * WIDTH, row * HEIGHT)
            top.insert(db.DCellInstArray(cell.cell_index(), trans))

    # ------------------------------------------------------------------------
    # Row lines: WWL, RWL and the four RWLM tracks
    # ------------------------------------------------------------------------
    # Each cell's RWLM riser meets its word's track with one Via4.
    riser = sum(bitcell.RWLM_RISER_X) / 2
    for row in range(ROWS):
        for net, span in (("WWL", bitcell.WWL_Y), ("RWL", bitcell.RWL_Y)):
            low, high = sorted((row_y(row, span[0]), row_y(row, span[1])))
            a.box(bitcell.METAL5, LEFT_END, low, 0, high)
            a.pin(bitcell.METAL5, f"{net}{row}", LEFT_END, low, LEFT_END + 0.6, high)
        for word, span in enumerate(bitcell.RWLM_TRACKS):
            low, high = sorted((row_y(row, span[0]), row_y(row, span[1])))
            a.box(bitcell.METAL5, LEFT_END, low, width, high)
            a.pin(bitcell.METAL5, f"RWLM{WORDS * row + word}", LEFT_END, low, LEFT_END + 0.6, high)
            for column in range(word, COLUMNS, WORDS):
                a.square(bitcell.VIA4, column * WIDTH + CENTRE + riser, (low + high) / 2, bitcell.VIA)

    # ------------------------------------------------------------------------
    # Supplies: VDD strap on the left, VSSA strap on the right
    # ------------------------------------------------------------------------
    for boundary in range(ROWS + 1):
        y = boundary * HEIGHT
        low, high = max(y - 0.30, 0), min(y + 0.30, height)
        if boundary % 2:
            a.box(bitcell.METAL1, VDD_STRAP[0], low, 0, high)
            a.square(bitcell.VIA1, sum(VDD_STRAP) / 2, (low + high) / 2, bitcell.VIA)
        else:
            a.box(bitcell.METAL1, width, low, VSS_STRAP[1], high)
            a.square(bitcell.VIA1, sum(VSS_STRAP) / 2, (low + high) / 2, bitcell.VIA)
    a.box(bitcell.METAL2, VDD_STRAP[0], 0, VDD_STRAP[1], height)
    a.pin(bitcell.METAL2, "VDD", VDD_STRAP[0], height - 0.6, VDD_STRAP[1], height)
    a.box(bitcell.METAL2, VSS_STRAP[0], 0, VSS_STRAP[1], height)
    a.pin(bitcell.METAL2, "VSSA", VSS_STRAP[0], height - 0.6, VSS_STRAP[1], height)

    # ------------------------------------------------------------------------
    # Word column straps below row 0
    # ------------------------------------------------------------------------
    for word, (low, high) in enumerate(WCOL_STRAPS):
        a.box(bitcell.METAL3, LEFT_END, low, width, high)
        a.pin(bitcell.METAL3, f"WCOL{word}", LEFT_END, low, LEFT_END + 0.6, high)
    for column in range(COLUMNS):
        x = column * WIDTH + CENTRE + bitcell.WCOL_X
        low, high = WCOL_STRAPS[column % WORDS]
        a.box(bitcell.METAL2, x - 0.15, (low + high) / 2 - 0.145, x + 0.15, 0)
        a.square(bitcell.VIA2, x, (low + high) / 2, bitcell.VIA)

    # ------------------------------------------------------------------------
    # Bitline ports at the top edge
    # ------------------------------------------------------------------------
    for column in range(COLUMNS):
        for net, x in (("WBL", bitcell.WBL_X), ("WBLB", bitcell.WBLB_X)):
            x += column * WIDTH + CENTRE
            a.pin(bitcell.METAL2, f"{net}{column}", x - 0.15, height - 0.6, x + 0.15, height)
        x = column * WIDTH + CENTRE + bitcell.RBL_X
        half = bitcell.RBL_WIDTH / 2
        a.pin(bitcell.METAL3, f"RBL{column}", x - half, height - 0.6, x + half, height)
    return top


def main():
    bitcell.write(draw, "build/gds/sirten_array.gds")


if __name__ == "__main__":
    main()
