#!/usr/bin/env python3
# ============================================================================
# sokvar_trim.py  Layout of the slope trim's switch tree
# ============================================================================
import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cuts import LICON_RULE, MCON_RULE, VIA1_RULE, cut_boxes, snap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Tree, as in spice/sokvar_trim.spice
# ----------------------------------------------------------------------------
# Level k holds 2**(5 - k) switches. Switch d of level k joins its source
# (tap d at level 0, node n(k-1)_d above it) to node nk_(d // 2), vsel at
# level 4. GATES gives the gate of the even and of the odd switch of a pair.
LEVELS = 5
GATES  = [("tr0", "trb0"), ("tr1", "trb1"), ("tr2", "trb2"), ("tr3", "trb3"), ("trb4", "tr4")]
TAPS   = 2 ** LEVELS

# Pull-down of tap16 (vbg) in power-down, nfet_01v8 W=1 L=1
PULL_TAP = 16

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
PSDM, NSDM, LVTN = (94, 20), (93, 44), (125, 44)
POLY, NPC        = (66, 20), (95, 20)
LICON, LI, MCON  = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2 = (68, 20), (68, 44), (69, 20)
LABEL            = {MET1: (68, 5), MET2: (69, 5)}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Every switch is a column, W across and its gate a horizontal poly line.
# A switch on the row's lower gate line A has its drain below line B, one on
# the upper line B its source above line A, each 0.2 um clear of the other
# line. Both drains of a pair join along the top of the row.
W          = 1.0      # switch width
L          = 0.5      # switch length, the poly line's height
SD         = 0.42     # one licon row, 0.125 from the gate
CLEAR      = 0.2      # diffusion to the other pair member's gate line
PITCH      = 1.4      # level-0 column pitch; level k has 2**k of it
WIRE       = 0.4      # vertical met1 between levels and down to the taps
TAP_GAP    = 0.4      # row diffusion to the n-tap strip
TAP_H      = 0.5
GATE_X     = -1.2     # left edge of every gate contact
GATE_PAD   = 0.5
PIN_DROP   = 2.5      # tap wires below the first row
PULL_W     = 1.0
PULL_L     = 1.0

# Heights inside a row, from the bottom of a line-A switch's diffusion
A_SOURCE  = (0.0, SD)
LINE_A    = (SD, SD + L)
A_DRAIN   = (SD + L, SD + L + SD)
B_SOURCE  = (SD + L + CLEAR, SD + L + CLEAR + SD)
LINE_B    = (B_SOURCE[1], B_SOURCE[1] + L)
B_DRAIN   = (LINE_B[1], LINE_B[1] + SD)
ROW_H     = B_DRAIN[1]
ROW_PITCH = ROW_H + 2 * TAP_GAP + TAP_H


def column_x(level, index):
    """Left edge of switch index of level, midway over its two children."""
    return PITCH * (2 ** level * index + (2 ** level - 1) / 2)


class Tree:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sokvar_trim")

    # ------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def cuts(self, layer, rule, x0, y0, x1, y1):
        """Centred cut array inside a box of both layers; returns the count."""
        boxes = cut_boxes(rule, x0, y0, x1, y1, str(layer))
        for box in boxes:
            self.box(layer, *box)
        return len(boxes)

    def mcons(self, x0, y0, x1, y1):
        return self.cuts(MCON, MCON_RULE, x0, y0, x1, y1)

    def via1s(self, x0, y0, x1, y1):
        return self.cuts(VIA1, VIA1_RULE, x0, y0, x1, y1)

    def licons(self, x0, y0, x1, y1):
        return self.cuts(LICON, LICON_RULE, x0, y0, x1, y1)

    def contact(self, x0, y0, x1, y1):
        """Source or drain strip from diffusion up to met1."""
        self.box(LI, x0, y0, x1, y1)
        self.licons(x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
        self.box(MET1, x0, y0, x1, y1)
        self.mcons(x0, y0, x1, y1)

    def poly_contact(self, x0, y0, x1, y1):
        """Poly pad with one licon, up to met1."""
        xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
        self.box(POLY, x0, y0, x1, y1)
        self.box(NPC, xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        self.box(LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        self.box(LI, xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
        self.box(MCON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        self.box(MET1, x0, y0, x1, y1)

    def ntap(self, x0, y0, x1, y1):
        """n-tap strip on li, in the well."""
        self.box(TAP, x0, y0, x1, y1)
        self.box(LI, x0, y0, x1, y1)
        self.licons(x0 + 0.1, y0 + 0.165, x1 - 0.1, y1 - 0.165)

    # ------------------------------------------------------------------------
    # One level of switches
    # ------------------------------------------------------------------------
    def row(self, level, base):
        count = TAPS >> level
        columns = [column_x(level, index) for index in range(count)]
        left, right = columns[0], columns[-1] + W

        even_gate, odd_gate = GATES[level]
        for index, x in enumerate(columns):
            gate = even_gate if index % 2 == 0 else odd_gate
            if gate == even_gate:
                source, drain = A_SOURCE, A_DRAIN
            else:
                source, drain = B_SOURCE, B_DRAIN
            self.box(DIFF, x, base + source[0], x + W, base + drain[1])
            self.contact(x, base + source[0], x + W, base + source[1])
            self.contact(x, base + drain[0], x + W, base + drain[1])

            # source wire down to the node below, or to the tap pin
            middle = x + W / 2
            bottom = base - PIN_DROP if level == 0 else base - TAP_GAP - TAP_H - TAP_GAP - SD
            self.box(MET1, middle - WIRE / 2, bottom, middle + WIRE / 2, base + source[1])
            if level == 0:
                self.label(MET1, f"tap{index}", middle, bottom + 0.2)

            # drain up to the pair's node along the top
            self.box(MET1, x, base + drain[0], x + W, base + B_DRAIN[1])
            if index % 2:
                even = columns[index - 1]
                self.box(MET1, even, base + B_DRAIN[0], x + W, base + B_DRAIN[1])
                if level == LEVELS - 1:
                    self.label(MET1, "vsel", (even + x + W) / 2, base + (B_DRAIN[0] + B_DRAIN[1]) / 2)

        # gate lines across the row, contacted at the left
        for (g0, g1), gate in ((LINE_A, even_gate), (LINE_B, odd_gate)):
            self.box(POLY, GATE_X, base + g0, right + 0.3, base + g1)
            self.poly_contact(GATE_X, base + g0, GATE_X + GATE_PAD, base + g1)
            self.label(MET1, gate, GATE_X + GATE_PAD / 2, base + (g0 + g1) / 2)

        # implants of the row
        self.box(LVTN, left - 0.18, base - 0.18, right + 0.18, base + ROW_H + 0.18)
        self.box(PSDM, left - 0.125, base - TAP_GAP / 2, right + 0.125, base + ROW_H + TAP_GAP / 2)

    # ------------------------------------------------------------------------
    # Whole tree
    # ------------------------------------------------------------------------
    def build(self):
        right = column_x(0, TAPS - 1) + W
        strap = (right + 1.0, right + 2.0)
        for level in range(LEVELS):
            self.row(level, level * ROW_PITCH)

        # n-tap strips above every row, on li to the vdd strap at the right
        for level in range(LEVELS):
            y0 = level * ROW_PITCH + ROW_H + TAP_GAP
            self.ntap(-0.5, y0, strap[1], y0 + TAP_H)
            self.box(NSDM, -0.625, y0 - TAP_GAP / 2, strap[1] + 0.125, y0 + TAP_H + TAP_GAP / 2)
            self.mcons(strap[0], y0, strap[1], y0 + TAP_H)
        top = (LEVELS - 1) * ROW_PITCH + ROW_H + TAP_GAP + TAP_H
        self.box(MET1, strap[0], ROW_H + TAP_GAP, strap[1], top)
        self.label(MET1, "vdd", (strap[0] + strap[1]) / 2, top - TAP_H / 2)
        self.box(NWELL, GATE_X - 0.8, -1.0, strap[1] + 0.6, top + 0.6)

        self.pull_down()

    def pull_down(self):
        """XMPG left of the well, drain on met2 to the tap16 wire."""
        x0, y0 = GATE_X - 0.8 - 3.0, 0.0
        gate = (x0 + SD, x0 + SD + PULL_L)
        x1 = gate[1] + SD
        self.box(DIFF, x0, y0, x1, y0 + PULL_W)
        self.box(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + PULL_W + 0.125)
        self.contact(x0, y0, gate[0], y0 + PULL_W)
        self.contact(gate[1], y0, x1, y0 + PULL_W)

        # gate up to its contact above the diffusion
        self.box(POLY, gate[0], y0 - 0.13, gate[1], y0 + PULL_W + 0.75)
        self.poly_contact(gate[0], y0 + PULL_W + 0.25, gate[1], y0 + PULL_W + 0.75)
        self.label(MET1, "pd", (gate[0] + gate[1]) / 2, y0 + PULL_W + 0.5)

        # source and substrate tap on one vss pad, tap left of the source
        t0 = x0 - 0.4 - 0.5
        self.box(TAP, t0, y0, t0 + 0.5, y0 + PULL_W)
        self.box(PSDM, t0 - 0.125, y0 - 0.125, x0 - 0.125, y0 + PULL_W + 0.125)
        self.box(LI, t0, y0, t0 + 0.5, y0 + PULL_W)
        self.licons(t0 + 0.165, y0 + 0.12, t0 + 0.335, y0 + PULL_W - 0.12)
        self.box(LI, t0, y0, x0 + 0.1, y0 + PULL_W)
        self.box(MET1, t0, y0, t0 + 0.5, y0 + PULL_W)
        self.mcons(t0, y0, t0 + 0.5, y0 + PULL_W)
        self.label(MET1, "vss", t0 + 0.25, y0 + PULL_W / 2)

        # drain on met2 below the well to the tap16 wire
        tap = column_x(0, PULL_TAP) + W / 2
        y = -1.6
        self.box(MET1, gate[1], y - 0.2, x1, y0 + PULL_W)
        self.via1s(gate[1], y - 0.2, x1, y + 0.2)
        self.box(MET2, gate[1], y - 0.2, tap + WIRE / 2, y + 0.2)
        self.box(MET1, tap - WIRE / 2, y - 0.2, tap + WIRE / 2, y + 0.2)
        self.via1s(tap - WIRE / 2, y - 0.2, tap + WIRE / 2, y + 0.2)

    def area_um2(self):
        box = self.top.dbbox()
        return box.width() * box.height()


def main():
    parser = argparse.ArgumentParser(description="Draws the slope trim's switch tree.")
    parser.add_argument("--gds", default=str(ROOT / "build/layout/sokvar_trim.gds"))
    args = parser.parse_args()

    tree = Tree()
    tree.build()
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    tree.layout.write(args.gds)
    print(f"wrote {args.gds}: {tree.area_um2():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
