#!/usr/bin/env python3
# ============================================================================
# sokvar_core.py  Layout of the Sokvar bandgap core
# ============================================================================
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cuts import (LICON_RULE, MCON_RULE, VIA1_RULE, VIA2_RULE, cut_boxes,  # noqa: E402
                  snap)
from wire_ohm import path_ohm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Sizes and counts, as in spice/sokvar_core.spice
# ----------------------------------------------------------------------------
# PMOS fingers: count and width of each, all at PMOS_L
PMOS_L       = 14.0
PMOS_FINGERS = {"P0": (2, 7.5), "P1": (4, 7.5), "P2": (4, 7.5), "P3": (4, 7.5)}
PMOS_DRAIN   = {"P0": "gl", "P1": "d1", "P2": "d2", "P3": "r2_top"}

# res_high_po unit and the strings, each from its first net to its last in
# steps of (slots in series, units in parallel in each slot)
RES_W   = 1.0
RES_L   = 10.0
STRINGS = {
    "R1":  ("vb",   "ve2", [(5, 1)]),
    "R2":  ("r2_2", "vbe", [(43, 1), (1, 2), (1, 4), (1, 6)]),
    "Rd1": ("d1",   "va",  [(46, 1)]),
    "Rd2": ("d2",   "vb",  [(46, 1)]),
}

# Slope trim span of R2, from r2_top to r2_2: SPAN_COUNT coarse units in
# series, each beside SPAN_FINE fine units in series. Fine node k counts
# from r2_top (k = 0) and is tap 38 - k, so vbg is node 22.
SPAN_FINE  = 11
SPAN_COUNT = 4
TAP_NODE   = 38

# Both halves of the row repeat HALF_PERIOD from their outer end inwards.
# What a string has beyond its share of the halves (its tail: the last
# series units and the parallel slots) sits in the centre with R1, in CENTRE
# order; blocks from R1 rightwards run right to left. Each string starts at
# the outer end of FIRST_HALF (R2 at its inner end, beside the trim span)
# and jumps to the other half's outer end on a lane above the row.
HALF_PERIOD = ["R2", "Rd1", "Rd2", "Rd2", "Rd1", "R2"]
CENTRE      = ["R2", "Rd1", "trim_above", "R1", "Rd2", "trim_below"]
FIRST_HALF  = {"R2": "right", "Rd1": "right", "Rd2": "left"}
INNER_START = {"R2"}

# Lanes of one metal stack upwards in this order. R2's lane spans the whole
# row, so it lies above Rd1's, whose risers would otherwise cross it.
JUMP_LANE   = {"Rd1": ("met3", 1.5), "R2": ("met3", 3.0), "Rd2": ("met2", 1.5)}

# Trim blocks of two spans each, above and below vbg: the first span's fine
# units leftwards, both coarse units, the second span's fine units
# rightwards. Each coarse pair shares a head, and every span node in more
# than one piece is strapped on met2 over the heads between.
TRIM_BLOCKS = {"trim_above": (0, 1), "trim_below": (2, 3)}

# Long junctions of these strings run on met2 over the heads between, so
# the other strings' heads on that side carry no via1.
PAD_STRAPPED = {"R2"}

# Ncorr, one nfet_01v8 from ve2 to vss, gate on the divider's tap
NCORR_W = 8.5
NCORR_L = 5.0

# Divider of r2_top, DIVIDER_UNITS in series from r2_top to vss with the tap
# DIVIDER_TAP units above vss, then Ncorr's source unit, one dummy at each end
DIVIDER_W     = 0.35
DIVIDER_L     = 100.0
DIVIDER_UNITS = 57
DIVIDER_TAP   = 21

# PNP array, 5 x 5 from the bottom left; Q2 rings Q1, Q3 on the outer ring
PNP_ROLES = [
    "D  D  D  D  D",
    "D  Q2 Q2 Q2 D",
    "Q3 Q2 Q1 Q2 D",
    "D  Q2 Q2 Q2 D",
    "D  D  D  D  D",
]
PNP_CELL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
PSDM, NSDM       = (94, 20), (93, 44)
POLY, POLYRES    = (66, 20), (66, 13)
RPM, NPC         = (86, 20), (95, 20)
LICON, LI, MCON  = (66, 44), (67, 20), (67, 44)
MET1, VIA1       = (68, 20), (68, 44)
MET2, VIA2       = (69, 20), (69, 44)
MET3             = (70, 20)
LABEL            = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
METAL            = {"met1": MET1, "met2": MET2, "met3": MET3}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
RES_X0      = 3.0      # left edge of the left dummy resistor
RES_PITCH   = 1.4
# Two slots along each head, as Magic cuts a head contact longer than one
# slot, give 36 mcons a pad. With the 18 of a one-slot head the mcons alone
# would put 51 ohm in series with R2.
SLOT_L      = 2.0      # licon slot of a head, the kit's fixed length
SLOT_GAP    = 0.35
HEAD_SLOTS  = 2
HEAD        = 0.1 + HEAD_SLOTS * SLOT_L + (HEAD_SLOTS - 1) * SLOT_GAP
PAD         = HEAD + 0.1   # head pad on li and met1, 0.1 over the body
TRACK_W     = 1.0
TRACK_GAP   = 0.3
TRACK_PITCH = 1.3
LANE_GAP    = 0.5
PNP_PITCH   = 7.0
PNP_SIZE    = 6.7
PMOS_RISE   = 2.4      # gl track to the PMOS gates
PMOS_GAP    = 0.6
PMOS_END    = 1.2
SD          = 0.5      # source and drain strip of a MOS

DIVIDER_PITCH = 0.75
DIVIDER_HEAD  = 2.2    # one 2 um slot, 0.18 of poly beyond it
DIVIDER_GAP   = 3.25   # divider's heads to the PNP array

def other_side(side):
    return "bottom" if side == "top" else "top"


def other_side_end(end):
    return "right" if end == "left" else "left"


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sokvar_core")
        self.paths = {"r1": [], "r2": []}
        self.straps = []
        self.via1_heads = {}

    # ------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------
    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes(layer).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.shapes(LABEL[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    # Cut arrays with the kit's enclosures, inside a box of both metals;
    # draw=False only counts them
    def cuts(self, layer, rule, x0, y0, x1, y1, draw=True):
        boxes = cut_boxes(rule, x0, y0, x1, y1, str(layer))
        if draw:
            for box in boxes:
                self.box(layer, *box)
        return len(boxes)

    def mcons(self, x0, y0, x1, y1):
        return self.cuts(MCON, MCON_RULE, x0, y0, x1, y1)

    def via1s(self, x0, y0, x1, y1, draw=True):
        return self.cuts(VIA1, VIA1_RULE, x0, y0, x1, y1, draw)

    def via2s(self, x0, y0, x1, y1, draw=True):
        return self.cuts(VIA2, VIA2_RULE, x0, y0, x1, y1, draw)

    def licons(self, x0, y0, x1, y1):
        return self.cuts(LICON, LICON_RULE, x0, y0, x1, y1)

    def stack(self, x0, y0, x1, y1):
        """met1 to met3 on one box; returns the via1 and via2 counts."""
        self.box(MET1, x0, y0, x1, y1)
        self.box(MET2, x0, y0, x1, y1)
        self.box(MET3, x0, y0, x1, y1)
        return self.via1s(x0, y0, x1, y1), self.via2s(x0, y0, x1, y1)

    # ------------------------------------------------------------------------
    # Resistor row: order and chains
    # ------------------------------------------------------------------------
    def plan_row(self):
        """Places every unit and lays each string out as a chain of slots."""
        slots = {}
        for name, (_, _, steps) in STRINGS.items():
            slots[name] = [units for count, units in steps for _ in range(count)]
        halved = [name for name in STRINGS if name in HALF_PERIOD]
        periods = min(len([units for units in slots[name] if units == 1]) // 2 // HALF_PERIOD.count(name)
                      for name in halved)
        left = HALF_PERIOD * periods
        half = len(left)

        order = ["dummy"] + left
        blocks = {}
        for index, name in enumerate(CENTRE):
            start = len(order)
            if name in TRIM_BLOCKS:
                order += [name] * (2 * SPAN_FINE + 2)
                blocks[name] = list(range(start, len(order)))
                continue
            shared = 2 * periods * HALF_PERIOD.count(name) if name in halved else 0
            tail = slots[name][shared:]
            mirrored = index >= CENTRE.index("R1")
            order += [name] * sum(tail)
            blocks[name] = (tail, list(range(start, len(order))), mirrored)
        centre_end = len(order)
        order += left[::-1] + ["dummy"]
        self.order = order
        self.net_of = {}
        self.plan_trim(blocks)

        # chains of slots, each slot a list of positions
        self.chains = {}
        self.jump_after = {}
        for name in STRINGS:
            chain = []
            if name in halved:
                in_left = [p for p in range(1, 1 + half) if order[p] == name]
                in_right = [p for p in range(centre_end, centre_end + half) if order[p] == name]
                if name not in INNER_START:
                    in_right = in_right[::-1]
                parts = [in_left, in_right] if FIRST_HALF[name] == "left" else [in_right, in_left]
                chain += [[p] for p in parts[0]]
                self.jump_after[name] = len(chain) - 1
                chain += [[p] for p in parts[1]]
            tail, positions, mirrored = blocks[name]
            if mirrored:
                positions = positions[::-1]
            for units in tail:
                chain.append(sorted(positions[:units]))
                positions = positions[units:]
            self.chains[name] = chain

        # nets of the heads; a chain starts on the top heads unless its
        # first net already sits beside it
        self.nodes = {}
        self.chain_nets = {}
        self.ends = {}
        for name in sorted(STRINGS, key=lambda n: n == "R1"):
            first, last, _ = STRINGS[name]
            chain = self.chains[name]
            side = "top"
            for candidate in ("top", "bottom"):
                beside = [self.net_of.get((p + d, candidate)) for p in chain[0] for d in (-1, 1)]
                if first in beside:
                    side = candidate
            start_side = side
            prefix = name.lower()
            offset = int(first.split("_")[1]) if first.startswith(prefix + "_") else 0
            nets = [first] + [f"{prefix}_{offset + k}" for k in range(1, len(chain))] + [last]
            self.chain_nets[name] = nets[1:-1]
            for k, slot in enumerate(chain):
                for position in slot:
                    self.place_net(position, side, nets[k])
                    self.place_net(position, other_side(side), nets[k + 1])
                if k + 1 < len(chain):
                    self.nodes[nets[k + 1]] = (name, other_side(side), slot, chain[k + 1])
                side = other_side(side)
            self.ends[name] = ((chain[0], start_side), (chain[-1], side))

    def trim_net(self, node):
        """Net of fine node k of the trim span."""
        if node == 0:
            return "r2_top"
        if node == SPAN_COUNT * SPAN_FINE:
            return STRINGS["R2"][0]
        tap = TAP_NODE - node
        if tap == 16:
            return "vbg"
        return f"tap{tap}" if 0 <= tap <= 31 else f"trim_{node}"

    def plan_trim(self, blocks):
        """Nets of the trim units; each unit's even node is on its top head."""
        self.coarse = {}
        for name, spans in TRIM_BLOCKS.items():
            first, second = spans
            fine = [("fine", first * SPAN_FINE + k) for k in range(SPAN_FINE, 0, -1)]
            fine_after = [("fine", second * SPAN_FINE + k) for k in range(1, SPAN_FINE + 1)]
            units = fine + [("coarse", first), ("coarse", second)] + fine_after
            for position, (kind, index) in zip(blocks[name], units):
                if kind == "fine":
                    ends = (index - 1, index)
                else:
                    ends = (index * SPAN_FINE, (index + 1) * SPAN_FINE)
                    self.coarse[index] = position
                top = min(ends, key=lambda node: node % 2)
                bottom = max(ends, key=lambda node: node % 2)
                self.place_net(position, "top", self.trim_net(top))
                self.place_net(position, "bottom", self.trim_net(bottom))

    def place_net(self, position, side, net):
        key = (position, side)
        if self.net_of.get(key, net) != net:
            raise ValueError(f"head {key} is both {self.net_of[key]} and {net}")
        self.net_of[key] = net

    # ------------------------------------------------------------------------
    # Resistor row: drawing
    # ------------------------------------------------------------------------
    def unit_x(self, position):
        return RES_X0 + position * RES_PITCH

    def centre_x(self, positions):
        return sum(self.unit_x(p) for p in positions) / len(positions) + RES_W / 2

    def pad_y(self, side):
        if side == "top":
            return RES_L - 0.1, RES_L + HEAD
        return -HEAD, 0.1

    def resistor_unit(self, position, dummy):
        x = self.unit_x(position)
        self.box(POLY, x, -HEAD, x + RES_W, RES_L + HEAD)
        self.box(POLYRES, x, 0, x + RES_W, RES_L)

        # 0.19 x 2.0 slots, two across and HEAD_SLOTS along each head
        for column in (0.05, RES_W - 0.24):
            for row in range(HEAD_SLOTS):
                rise = 0.02 + row * (SLOT_L + SLOT_GAP)
                self.box(LICON, x + column, RES_L + rise, x + column + 0.19, RES_L + rise + SLOT_L)
                self.box(LICON, x + column, -rise - SLOT_L, x + column + 0.19, -rise)

        for side in ("bottom", "top"):
            y0, y1 = self.pad_y(side)
            self.box(LI, x, y0, x + RES_W, y1)
            if not dummy:
                self.pad_mcons = self.mcons(x, y0, x + RES_W, y1)

    def resistor_tap(self, x_tap, x_pad):
        """Ties a dummy's heads to the substrate through a tap beside it."""
        self.box(TAP, x_tap, -HEAD, x_tap + 0.5, RES_L + HEAD)
        self.box(PSDM, x_tap - 0.125, -HEAD - 0.125, x_tap + 0.625, RES_L + HEAD + 0.125)
        self.box(LI, x_tap, -HEAD, x_tap + 0.5, RES_L + HEAD)
        self.licons(x_tap + 0.165, -HEAD + 0.1, x_tap + 0.335, RES_L + HEAD - 0.1)
        for side in ("bottom", "top"):
            y0, y1 = self.pad_y(side)
            self.box(LI, min(x_tap, x_pad), y0, max(x_tap + 0.5, x_pad + RES_W), y1)

    def track_y(self, side, level):
        offset = TRACK_GAP + (level - 1) * (TRACK_W + TRACK_GAP)
        if side == "top":
            y0 = RES_L + HEAD + offset
            return y0, y0 + TRACK_W
        y1 = -HEAD - offset
        return y1 - TRACK_W, y1

    def head_runs(self):
        """Heads of one net side by side, as (net, side, positions)."""
        runs = []
        for side in ("top", "bottom"):
            run = []
            for position in range(len(self.order) + 1):
                net = self.net_of.get((position, side))
                if run and position == run[-1] + 1 and net == self.net_of[(run[-1], side)]:
                    run.append(position)
                    continue
                if run:
                    runs.append((self.net_of[(run[-1], side)], side, run))
                run = [position] if net else []
        return runs

    def resistors(self):
        last = len(self.order) - 1
        for position, name in enumerate(self.order):
            self.resistor_unit(position, name == "dummy")
        self.resistor_tap(RES_X0 - 2.1, self.unit_x(0))
        self.resistor_tap(self.unit_x(last) + RES_W + 1.6, self.unit_x(last))
        self.res_right = self.unit_x(last) + RES_W + 2.1

        # implants over the whole row
        x0, x1 = self.unit_x(0), self.unit_x(last) + RES_W
        self.box(RPM, x0 - 0.2, -HEAD - 0.2, x1 + 0.2, RES_L + HEAD + 0.2)
        self.box(PSDM, x0 - 0.11, -HEAD - 0.11, x1 + 0.11, RES_L + HEAD + 0.11)
        self.box(NPC, x0 - 0.095, -HEAD - 0.095, x1 + 0.095, RES_L + HEAD + 0.095)

        # met1 over every run of heads of one net
        runs_of = {}
        for net, side, run in self.head_runs():
            y0, y1 = self.pad_y(side)
            self.box(MET1, self.unit_x(run[0]), y0, self.unit_x(run[-1]) + RES_W, y1)
            runs_of.setdefault(net, []).append((side, run))
        self.runs_of = runs_of
        y0, y1 = self.pad_y("top")
        self.pad_via1 = self.via1s(0, y0, RES_W, y1, draw=False)

        # nodes: one run, or two joined on met2 over the heads, on a met1
        # track beside the heads or across a lane
        self.node_metal = {}
        tracks = []
        for net, (name, side, first, second) in self.nodes.items():
            runs = runs_of[net]
            if len(runs) == 1:
                middle = [("wire", "met1", abs(self.centre_x(second) - self.centre_x(first)), PAD)]
            elif len(runs) != 2:
                raise ValueError(f"{net} is in {len(runs)} pieces")
            elif self.jump_after.get(name) is not None and \
                    self.chains[name][self.jump_after[name]] == first:
                self.node_metal[net] = None
                continue
            elif name in PAD_STRAPPED:
                middle = self.pad_strap(side, first, second)
            else:
                tracks.append((net, side, first[-1], second[0]))
                continue
            self.node_metal[net] = self.node_cuts(first, middle, second)
        self.tracks(tracks)
        self.trim_straps()

    def node_cuts(self, first, middle, second):
        return ([("cut", "mcon", len(first) * self.pad_mcons)] + middle
                + [("cut", "mcon", len(second) * self.pad_mcons)])

    def pad_strap(self, side, first, second, runs=None):
        """met2 over the heads from first to second, with via1 on every head
        of runs (first and second unless given); returns the path between."""
        y0, y1 = self.pad_y(side)
        heads = [position for run in (runs or [first, second]) for position in run]
        net = self.net_of[(first[0], side)]
        self.box(MET2, self.unit_x(min(heads)), y0, self.unit_x(max(heads)) + RES_W, y1)
        self.straps.append((side, min(heads), max(heads), net))
        for position in heads:
            x = self.unit_x(position)
            self.via1s(x, y0, x + RES_W, y1)
            self.via1_heads[(position, side)] = net
        return [("cut", "via1", len(first) * self.pad_via1),
                ("wire", "met2", abs(self.centre_x(second) - self.centre_x(first)), PAD),
                ("cut", "via1", len(second) * self.pad_via1)]

    def trim_straps(self):
        """Joins the pieces of each span node on one strap and sums the
        metal between coarse units, which carry 11/12 of the current."""
        self.trim_path = [("cut", "mcon", self.pad_mcons)]
        for span in range(1, SPAN_COUNT + 1):
            net = self.trim_net(span * SPAN_FINE)
            runs = self.runs_of[net]
            if len({side for side, _ in runs}) != 1:
                raise ValueError(f"{net} has heads on both sides")
            side = runs[0][0]
            pieces = [run for _, run in runs]
            if len(pieces) > 1:
                self.pad_strap(side, pieces[0], pieces[-1], pieces)
            after = self.coarse[span] if span < SPAN_COUNT else self.chains["R2"][0][0]
            first, second = [self.coarse[span - 1]], [after]
            if any(first[0] in run and second[0] in run for run in pieces):
                middle = [("wire", "met1", abs(self.centre_x(second) - self.centre_x(first)), PAD)]
            else:
                middle = [("cut", "via1", self.pad_via1),
                          ("wire", "met2", abs(self.centre_x(second) - self.centre_x(first)), PAD),
                          ("cut", "via1", self.pad_via1)]
            self.trim_path += self.node_cuts(first, middle, second)

    def tracks(self, tracks):
        """met1 tracks, each one level above every track nested inside it."""
        level = {}
        for net, side, a, b in sorted(tracks, key=lambda t: abs(t[3] - t[2])):
            inner = [level[n] for n, s, p, q in tracks
                     if n in level and s == side and min(a, b) < min(p, q) and max(p, q) < max(a, b)]
            level[net] = 1 + max(inner, default=0)
        for net, side, a, b in tracks:
            for other, s, p, q in tracks:
                if other == net or s != side:
                    continue
                lo, hi = min(p, q), max(p, q)
                if level[other] == level[net] and not (max(a, b) < lo or min(a, b) > hi):
                    raise ValueError(f"tracks of {net} and {other} overlap")
                if level[other] < level[net] and any(lo < x < hi for x in (a, b)):
                    raise ValueError(f"a stub of {net} crosses the track of {other}")
        self.track_levels = {side: max([level[n] for n, s, _, _ in tracks if s == side], default=0)
                             for side in ("top", "bottom")}
        self.track_spans = tracks

        for net, side, a, b in tracks:
            t0, t1 = self.track_y(side, level[net])
            y0, y1 = self.pad_y(side)
            xa, xb = sorted((self.unit_x(a), self.unit_x(b)))
            for x in (xa, xb):
                self.box(MET1, x, min(y0, t0), x + RES_W, max(y1, t1))
            self.box(MET1, xa, t0, xb + RES_W, t1)
            stub = abs((t0 + t1) / 2 - (y0 + y1) / 2)
            middle = [("wire", "met1", stub, RES_W), ("wire", "met1", xb - xa, TRACK_W),
                      ("wire", "met1", stub, RES_W)]
            self.node_metal[net] = self.node_cuts([a], middle, [b])

    def outer_top(self):
        return RES_L + HEAD + TRACK_GAP + self.track_levels["top"] * (TRACK_W + TRACK_GAP)

    def outer_bottom(self):
        return -HEAD - TRACK_GAP - self.track_levels["bottom"] * (TRACK_W + TRACK_GAP)

    def head_stack(self, positions, side, top=MET3):
        """Cuts from the head pads up to met2 or met3; returns their path."""
        y0, y1 = self.pad_y(side)
        x0, x1 = self.unit_x(positions[0]), self.unit_x(positions[-1]) + RES_W
        self.box(MET2, x0, y0, x1, y1)
        path = [("cut", "mcon", len(positions) * self.pad_mcons)]
        via1 = sum(self.via1s(self.unit_x(p), y0, self.unit_x(p) + RES_W, y1) for p in positions)
        for position in positions:
            self.via1_heads[(position, side)] = self.net_of[(position, side)]
        path.append(("cut", "via1", via1))
        if top == MET3:
            self.box(MET3, x0, y0, x1, y1)
            via2 = sum(self.via2s(self.unit_x(p), y0, self.unit_x(p) + RES_W, y1) for p in positions)
            path.append(("cut", "via2", via2))
        return path

    def jumps(self):
        """Lanes above the row from one half's end to the other's start."""
        base = self.outer_top() + LANE_GAP
        lanes = {}
        height = {"met2": base, "met3": base}
        for name, (layer, width) in JUMP_LANE.items():
            first = self.chains[name][self.jump_after[name]][0]
            second = self.chains[name][self.jump_after[name] + 1][0]
            y0 = height[layer]
            height[layer] = y0 + width + LANE_GAP
            lanes[name] = (layer, y0, y0 + width, sorted((self.unit_x(first), self.unit_x(second))),
                           first, second)

        for name, (layer, y0, y1, (xa, xb), first, second) in lanes.items():
            ends = []
            for position in (first, second):
                x = self.unit_x(position)
                below = [other_layer for other, (other_layer, o0, _, (oa, ob), _, _) in lanes.items()
                         if other != name and o0 < y0 and oa < x < ob + RES_W]
                riser = "met2" if layer == "met3" and "met3" in below else layer
                if riser in below:
                    raise ValueError(f"a riser of the {name} lane crosses another lane")
                path = self.head_stack([position], "top", MET3 if riser == "met3" else MET2)
                p0, p1 = self.pad_y("top")
                self.box(METAL[riser], x, p0, x + RES_W, y1)
                path.append(("wire", riser, (y0 + y1) / 2 - (p0 + p1) / 2, RES_W))
                if riser != layer:
                    self.box(MET3, x, y0, x + RES_W, y1)
                    path.append(("cut", "via2", self.via2s(x, y0, x + RES_W, y1)))
                ends.append(path)
            self.box(METAL[layer], xa, y0, xb + RES_W, y1)
            net = self.chain_nets[name][self.jump_after[name]]
            self.node_metal[net] = ends[0] + [("wire", layer, xb - xa, y1 - y0)] + ends[1][::-1]
        return max(height.values())
    # ------------------------------------------------------------------------
    # PMOS row
    # ------------------------------------------------------------------------
    def pmos_order(self):
        """Fingers interleaved left of the centre and mirrored right of it."""
        names = list(PMOS_FINGERS)
        counts = {name: PMOS_FINGERS[name][0] // 2 for name in names}
        left = []
        while any(counts.values()):
            for name in names:
                if counts[name]:
                    left.append(name)
                    counts[name] -= 1
        return left + left[::-1]

    def mos_strip(self, x0, x1, y0, y1, metal=True):
        """Contacted source or drain strip of a MOS."""
        self.box(LI, x0, y0, x1, y1)
        self.licons(x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
        if metal:
            self.box(MET1, x0, y0, x1, y1)
            self.mcons(x0, y0, x1, y1)

    def poly_contacts(self, x0, x1, y0, y1):
        """Column of gate contacts on li, 0.08 of poly beyond each licon."""
        self.box(NPC, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.box(LI, x0 - 0.04, y0 - 0.08, x1 + 0.04, y1 + 0.08)
        self.licons(x0, y0, x1, y1)

    def pmos(self, base):
        fingers = self.pmos_order()
        width = max(w for _, w in PMOS_FINGERS.values())
        nets = ["r2_top", "d2", "d1", "gl"]
        self.pmos_track = {}
        for index, net in enumerate(nets):
            y0 = base + index * TRACK_PITCH
            self.pmos_track[net] = (y0, y0 + TRACK_W)
        g0 = base + (len(nets) - 1) * TRACK_PITCH + TRACK_W + PMOS_RISE
        g1 = g0 + PMOS_L
        left = 2.0
        islands = [("dummy", left, width)]
        x = left + width + PMOS_END
        for name in fingers:
            w = PMOS_FINGERS[name][1]
            islands.append((name, x + (width - w) / 2, w))
            x += width + PMOS_GAP
        x += PMOS_END - PMOS_GAP
        islands.append(("dummy", x, width))
        right = x + width
        first, last = islands[1][1], islands[-2][1] + islands[-2][2]

        # diffusion, implants, well and tap
        for name, x0, w in islands:
            self.box(DIFF, x0, g0 - SD, x0 + w, g1 + SD)
        # A 14 um gate puts the drains 15.4 um from a tap above the sources,
        # past the 15 um latch-up limit, so a second tap runs under the drains.
        tap0 = g1 + SD + 0.4
        low0 = g0 - SD - 0.9
        self.box(PSDM, left - 0.125, g0 - SD - 0.2, right + 0.125, g1 + SD + 0.2)
        self.box(NWELL, left - 1.1, low0 - 0.4, right + 1.1, tap0 + 0.9)
        for y0, n0, n1 in ((tap0, g1 + SD + 0.2, tap0 + 0.625), (low0, low0 - 0.125, g0 - SD - 0.2)):
            self.box(TAP, left, y0, right, y0 + 0.5)
            self.box(NSDM, left - 0.125, n0, right + 0.125, n1)
            self.box(LI, left, y0, right, y0 + 0.5)
            self.licons(left + 0.1, y0 + 0.165, right - 0.1, y0 + 0.335)
        self.mcons(left, tap0, right, tap0 + 0.5)

        # gate of the devices, contacted in both end gaps
        self.box(POLY, first - 0.62, g0, last + 0.62, g1)
        gate_x = [(first - 0.52, first - 0.35), (last + 0.35, last + 0.52)]
        for x0, x1 in gate_x:
            self.poly_contacts(x0, x1, g0 + 0.2, g1 - 0.2)

        # dummies: gate contacted outside, every terminal on vdd through li
        for x0, w, outer in ((left, width, -1), (islands[-1][1], width, 1)):
            c0 = x0 - 0.52 if outer < 0 else x0 + w + 0.35
            self.box(POLY, min(x0 - 0.13, c0 - 0.1), g0, max(x0 + w + 0.13, c0 + 0.27), g1)
            self.poly_contacts(c0, c0 + 0.17, g0 + 0.2, g1 - 0.2)
            self.box(LI, min(x0, c0 - 0.04), low0, max(x0 + w, c0 + 0.21), g1 + SD)
            self.licons(x0 + 0.06, g0 - SD + 0.165, x0 + w - 0.06, g0 - 0.165)
            self.licons(x0 + 0.06, g1 + 0.165, x0 + w - 0.06, g1 + SD - 0.165)
            self.mcons(x0, g1, x0 + w, g1 + SD)

        # sources and tap on one vdd strip
        for name, x0, w in islands[1:-1]:
            self.mos_strip(x0, x0 + w, g1, g1 + SD)
        self.box(MET1, left - 0.62, g1, right + 0.62, tap0 + 0.5)
        self.label(MET1, "vdd", (left + right) / 2, tap0 + 0.25)

        # drains down to one met2 track a net
        drop = {net: [] for net in nets}
        for name, x0, w in islands[1:-1]:
            self.mos_strip(x0, x0 + w, g0 - SD, g0)
            net = PMOS_DRAIN[name]
            t0, t1 = self.pmos_track[net]
            xc = x0 + w / 2
            self.box(MET1, xc - 0.5, t0, xc + 0.5, g0)
            self.via1s(xc - 0.5, t0, xc + 0.5, t1)
            drop[net].append(xc)

        # gate contacts down to the gl track
        t0, t1 = self.pmos_track["gl"]
        for (x0, x1), outer in zip(gate_x, (-1, 1)):
            self.box(MET1, x0 - 0.06, g0 + 0.2, x1 + 0.06, g1 - 0.2)
            self.mcons(x0 - 0.06, g0 + 0.2, x1 + 0.06, g1 - 0.2)
            wide = (x0 - 0.6, x1 + 0.06) if outer < 0 else (x0 - 0.06, x1 + 0.6)
            self.box(MET1, wide[0], t0, wide[1], g0 + 0.2)
            self.via1s(wide[0], t0, wide[1], t1)
            drop["gl"].append((wide[0] + wide[1]) / 2)
        self.pmos_drop = drop
        self.pmos_box = (left - 1.1, right + 1.1)

    def pmos_tracks(self, extra):
        """Draws the PMOS tracks over every stub that lands on them."""
        for net, (t0, t1) in self.pmos_track.items():
            xs = self.pmos_drop[net] + extra.get(net, [])
            self.box(MET2, min(xs) - 0.5, t0, max(xs) + 0.5, t1)
        t0, t1 = self.pmos_track["gl"]
        self.label(MET2, "gl", min(self.pmos_drop["gl"]), (t0 + t1) / 2)

    # ------------------------------------------------------------------------
    # PNP array
    # ------------------------------------------------------------------------
    def pnp_cell(self):
        path = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/pymacros/cells/"
                            "fixed_devices/bjt/pnp", PNP_CELL + ".gds")
        kit = db.Layout()
        kit.read(path)
        source = kit.cell(PNP_CELL)
        if source is None:
            raise ValueError(f"{path} has no cell {PNP_CELL}")
        cell = self.layout.create_cell(PNP_CELL)
        cell.copy_tree(source)

        # The kit's labels would name every emitter alike once flattened.
        for layer in self.layout.layer_indexes():
            texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(layer).erase(shape)
        return cell

    def pnps(self, centre_x, top):
        cell = self.pnp_cell()
        x0 = centre_x - (5 * PNP_PITCH - (PNP_PITCH - PNP_SIZE)) / 2
        y0 = top - (5 * PNP_PITCH - (PNP_PITCH - PNP_SIZE))
        self.pnp_origin = (x0, y0)
        roles = {}
        for row, line in enumerate(reversed(PNP_ROLES)):
            for column, role in enumerate(line.split()):
                roles[(row, column)] = role
        self.pnp_roles = roles

        size = 5 * PNP_PITCH - (PNP_PITCH - PNP_SIZE)
        full = db.Region(db.Box(*[round(v / 0.001) for v in (x0, y0, x0 + size, y0 + size)]))
        holes = db.Region()
        wells = db.Region()
        for (row, column), role in roles.items():
            cx, cy = x0 + column * PNP_PITCH, y0 + row * PNP_PITCH
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(cx, cy))))
            wells.insert(db.Box(*[round(v / 0.001) for v in
                                  (cx + 0.765, cy + 0.765, cx + 5.935, cy + 5.935)]))
            holes.insert(db.Box(*[round(v / 0.001) for v in
                                  (cx + 1.305, cy + 1.305, cx + 5.395, cy + 5.395)]))
            if role == "D":
                self.dummy_emitter(cx, cy, row, column)

            # mcons on the collector and base rings
            for offset in (0.38, 1.125):
                low, high = offset, PNP_SIZE - offset
                steps = int((high - low - 0.8) // 0.72) + 1
                for step in range(steps):
                    along = low + 0.4 + step * 0.72
                    for px, py in ((along, low), (along, high), (low, along), (high, along)):
                        self.box(MCON, cx + px - 0.085, cy + py - 0.085,
                                 cx + px + 0.085, cy + py + 0.085)

        # vss on met1 over every ring, psdm between the cells. A solid plane
        # over the dummies would be wide metal, whose 0.28 um spacing rule
        # trips at the corners of the emitter holes.
        self.shapes(MET1).insert(full.sized(-130) - holes)
        self.shapes(PSDM).insert(full - wells)
        self.label(MET1, "vss", x0 + 0.4, y0 + 0.4)

    def dummy_emitter(self, cx, cy, row, column):
        """Emitter to the outer collector ring through met2."""
        e0, e1 = cx + 1.825, cx + 4.875
        f0, f1 = cy + 1.825, cy + 4.875
        self.via1s(e0, f0, e1, f1)
        if row == 0:
            ring = (e0, cy + 0.13, e1, cy + 1.305)
        elif row == 4:
            ring = (e0, cy + 5.395, e1, cy + 6.57)
        elif column == 0:
            ring = (cx + 0.13, f0, cx + 1.305, f1)
        else:
            ring = (cx + 5.395, f0, cx + 6.57, f1)
        self.via1s(*ring)
        self.box(MET2, min(e0, ring[0]), min(f0, ring[1]), max(e1, ring[2]), max(f1, ring[3]))

    def emitter(self, row, column):
        x0, y0 = self.pnp_origin
        cx, cy = x0 + column * PNP_PITCH, y0 + row * PNP_PITCH
        return cx + 1.825, cy + 1.825, cx + 4.875, cy + 4.875

    def emitter_stack(self, row, column, top=MET3):
        """Emitter met1 up to met2 or met3; returns the path to the emitter."""
        x0, y0, x1, y1 = self.emitter(row, column)
        self.box(MET2, x0, y0, x1, y1)
        path = [("cut", "via1", self.via1s(x0, y0, x1, y1)),
                ("cut", "mcon", 36)]  # the kit cell's own mcons on the emitter
        if top == MET3:
            self.box(MET3, x0, y0, x1, y1)
            path.insert(0, ("cut", "via2", self.via2s(x0, y0, x1, y1)))
        return path

    # ------------------------------------------------------------------------
    # Ncorr
    # ------------------------------------------------------------------------
    def ncorr(self, x0, y):
        """Source at x0 on the left, drain at the right; returns the drain pad."""
        x1 = x0 + SD + NCORR_L + SD
        self.box(DIFF, x0, y, x1, y + NCORR_W)
        self.box(NSDM, x0 - 0.125, y - 0.125, x1 + 0.125, y + NCORR_W + 0.125)
        g0 = x0 + SD
        self.box(POLY, g0, y - 0.73, g0 + NCORR_L, y + NCORR_W + 0.13)
        self.mos_strip(x0, x0 + SD, y, y + NCORR_W)
        self.mos_strip(x1 - SD, x1, y, y + NCORR_W)

        # drain pad up to met3 beside the drain strip
        middle = y + NCORR_W / 2
        pad = (x1, middle - 0.6, x1 + 1.2, middle + 0.6)
        self.box(MET1, x1 - SD, pad[1], pad[2], pad[3])
        self.stack(*pad)

        # substrate tap above the device
        t0, t1 = y + NCORR_W + 0.4, y + NCORR_W + 0.9
        self.box(TAP, x0, t0, x1, t1)
        self.box(PSDM, x0 - 0.125, t0 - 0.125, x1 + 0.125, t1 + 0.125)
        self.box(LI, x0, t0, x1, t1)
        self.licons(x0 + 0.1, t0 + 0.165, x1 - 0.1, t1 - 0.165)
        self.box(MET1, x0, t0, x1, t1)
        self.mcons(x0, t0, x1, t1)
        self.ncorr_tap = (t0, t1)

        # source up to met3 at its lower end
        self.stack(x0, y, x0 + SD, y + 1.0)
        self.ncorr_gate = (g0 + NCORR_L / 2, y - 0.43)
        return pad

    # ------------------------------------------------------------------------
    # Divider of vbg
    # ------------------------------------------------------------------------
    def divider_y(self, top, unit):
        """Bottom and top of a divider unit, counted down from the top dummy."""
        y1 = top - unit * DIVIDER_PITCH
        return y1 - DIVIDER_W, y1

    def divider_pad(self, top, unit, end):
        x0 = self.divider_x0 if end == "left" else self.divider_x0 + DIVIDER_HEAD + DIVIDER_L - 0.1
        y0, y1 = self.divider_y(top, unit)
        return x0, y0, x0 + DIVIDER_HEAD + 0.1, y1

    def divider_tap(self, top, unit, y0, y1):
        """Ties a dummy's heads to the substrate through a tap along it."""
        x0 = self.divider_x0
        x1 = x0 + 2 * DIVIDER_HEAD + DIVIDER_L
        self.box(TAP, x0, y0, x1, y1)
        self.box(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.box(LI, x0, y0, x1, y1)
        self.licons(x0 + 0.1, y0 + 0.165, x1 - 0.1, y1 - 0.165)
        for end in ("left", "right"):
            p0, q0, p1, q1 = self.divider_pad(top, unit, end)
            self.box(LI, p0, min(q0, y0), p1, max(q1, y1))

    def divider(self, top):
        """Units along x, the chain folding at alternate ends from the top."""
        source = DIVIDER_UNITS + 1
        last = source + 1
        x0 = self.divider_x0
        x1 = x0 + 2 * DIVIDER_HEAD + DIVIDER_L
        for unit in range(last + 1):
            y0, y1 = self.divider_y(top, unit)
            self.box(POLY, x0, y0, x1, y1)
            self.box(POLYRES, x0 + DIVIDER_HEAD, y0, x1 - DIVIDER_HEAD, y1)
            edge = (DIVIDER_W - 0.19) / 2
            self.box(LICON, x0 + DIVIDER_HEAD - 2.02, y0 + edge, x0 + DIVIDER_HEAD - 0.02, y1 - edge)
            self.box(LICON, x1 - DIVIDER_HEAD + 0.02, y0 + edge, x1 - DIVIDER_HEAD + 2.02, y1 - edge)
            for end in ("left", "right"):
                self.box(LI, *self.divider_pad(top, unit, end))
        bottom = self.divider_y(top, last)[0]
        self.box(RPM, x0 - 0.2, bottom - 0.2, x1 + 0.2, top + 0.2)
        self.box(PSDM, x0 - 0.11, bottom - 0.11, x1 + 0.11, top + 0.11)
        self.box(NPC, x0 - 0.095, bottom - 0.095, x1 + 0.095, top + 0.095)
        self.divider_tap(top, 0, top + 1.6, top + 2.1)
        self.divider_tap(top, last, bottom - 2.1, bottom - 1.6)

        # The feed enters the first unit at the end that leaves the last unit
        # ending on the left, so that the source unit's free end is on the
        # right beside Ncorr. Units k and k + 1 join at the far end of k.
        flip = DIVIDER_UNITS % 2
        joins = {}
        for unit in range(1, DIVIDER_UNITS):
            end = "right" if (unit + flip) % 2 else "left"
            a0, b0, a1, _ = self.divider_pad(top, unit + 1, end)
            _, _, _, b1 = self.divider_pad(top, unit, end)
            self.box(LI, a0, b0, a1, b1)
            joins[unit] = (a0, b0, a1, b1)
        # the divider's last unit and the source unit meet on vss at one
        # end, joined to the bottom dummy there
        end = "left"
        a0, _, a1, b1 = self.divider_pad(top, DIVIDER_UNITS, end)
        self.box(LI, a0, self.divider_y(top, last)[0], a1, b1)

        # source unit's free end out to a landing beside the heads
        a0, b0, a1, b1 = self.divider_pad(top, source, other_side_end(end))
        land = (a1 + 0.4, b1 - 0.75, a1 + 1.4, b1 + 0.25)
        self.box(LI, a1 - 0.1, b0, land[0], b1)
        self.box(LI, *land)
        self.mcons(*land)
        self.stack(*land)
        self.divider_source = land

        # r2_top on met2 into the first unit, the tap on met2 out of its join
        feed = self.divider_pad(top, 1, "right" if flip else "left")
        tap = joins[DIVIDER_UNITS - DIVIDER_TAP]
        for box in (feed, tap):
            self.box(MET1, *box)
            self.mcons(*box)
            self.box(MET2, *box)
            self.via1s(*box)
        self.divider_feed = feed
        self.divider_tapbox = tap

        # vss strap along the bottom tap
        t0, t1 = bottom - 2.1, bottom - 1.6
        self.box(MET1, x0, t0, x1, t1)
        self.mcons(x0, t0, x1, t1)
        self.divider_vss = (x0, t0, x1, t1)

    def gate_contact(self, x, y):
        """Poly contact at (x, y) up to met2."""
        self.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(LI, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(MET1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET2, x - 0.4, y - 0.4, x + 0.4, y + 0.4)

    # ------------------------------------------------------------------------
    # Whole core
    # ------------------------------------------------------------------------
    def string_path(self, name):
        """Start head, every inner node of the string, in order."""
        path = [("cut", "mcon", self.pad_mcons)]
        for net in self.chain_nets[name]:
            path += self.node_metal[net]
        return path

    def check_straps(self):
        """No strap may pass over another net's via1."""
        for side, low, high, net in self.straps:
            for (position, head_side), other in self.via1_heads.items():
                if head_side == side and low <= position <= high and other != net:
                    raise ValueError(f"the {net} strap passes over a via1 of {other} at {position}")

    def build(self):
        self.plan_row()
        self.resistors()
        self.pmos(self.jumps() + LANE_GAP)

        # starts of R2 (its first coarse unit), Rd1 and Rd2 up to the PMOS
        # tracks, on met1 across the lanes
        extra = {}
        starts = {name: self.ends[name][0] for name in ("Rd1", "Rd2")}
        starts["R2"] = ([self.coarse[0]], "top")
        for name, (slot, side) in starts.items():
            if side != "top":
                raise ValueError(f"{name} must start on a top head")
            net = self.net_of[(slot[0], side)]
            if any(s == "top" and min(a, b) < slot[0] < max(a, b) for _, s, a, b in self.track_spans):
                raise ValueError(f"the riser of {name} crosses a track")
            x = self.unit_x(slot[0])
            t0, t1 = self.pmos_track[net]
            self.box(MET1, x, RES_L - 0.1, x + RES_W, t1)
            self.via1s(x, t0, x + RES_W, t1)
            extra[net] = [x + RES_W / 2]

        # divider below the row's left half, its right end a fixed gap from
        # the PNP array, fed on met2 down the row's left edge and along its top
        r1 = [position for slot in self.chains["R1"] for position in slot]
        centre = (self.unit_x(min(r1)) + self.unit_x(max(r1)) + RES_W) / 2
        array_x0 = centre - (5 * PNP_PITCH - (PNP_PITCH - PNP_SIZE)) / 2
        self.divider_x0 = snap(array_x0 - DIVIDER_GAP - 2 * DIVIDER_HEAD - DIVIDER_L)
        divider_top = self.outer_bottom() - 3.5
        self.divider(divider_top)
        riser = (RES_X0 - 2.5, RES_X0 - 1.5)
        v0, v1, v2, v3 = self.divider_feed
        self.box(MET2, riser[0], v1, v0 + 1.0, v3)
        self.box(MET2, riser[0], v1, riser[1], self.pmos_track["r2_top"][1])
        extra["r2_top"].append(sum(riser) / 2)
        self.pmos_tracks(extra)

        # vbg and every tap of the trim span as pins on their heads
        for node in range(1, SPAN_COUNT * SPAN_FINE):
            net = self.trim_net(node)
            if not net.startswith(("tap", "vbg")):
                continue
            side = "top" if node % 2 == 0 else "bottom"
            y0, y1 = self.pad_y(side)
            position = self.coarse[1] if net == "vbg" else \
                min(p for p in range(len(self.order)) if self.net_of.get((p, side)) == net)
            self.label(MET1, net, self.centre_x([position]), (y0 + y1) / 2)

        # PNP array under R1, below the va run
        r1 = [position for slot in self.chains["R1"] for position in slot]
        r1_x0, r1_x1 = self.unit_x(min(r1)), self.unit_x(max(r1)) + RES_W
        centre = (r1_x0 + r1_x1) / 2
        va_y = (self.outer_bottom() - 1.5, self.outer_bottom() - 0.5)
        self.pnps(centre, va_y[0] - 1.5)
        px0, py0 = self.pnp_origin
        size = 5 * PNP_PITCH - (PNP_PITCH - PNP_SIZE)

        # vb: R1's first head, in one run with Rd2's last slot
        (vb_slot, vb_side), _ = self.ends["R1"]
        y0, y1 = self.pad_y(vb_side)
        self.label(MET1, "vb", self.centre_x(vb_slot), (y0 + y1) / 2)

        # R1 path: vb head, its nodes, then down on met3 over R1 to the ve2 plate
        r1_path = self.string_path("R1")
        _, (ve2_slot, ve2_side) = self.ends["R1"]
        r1_path += self.head_stack(ve2_slot, ve2_side)
        plate = (px0 + PNP_PITCH + 1.525, py0 + PNP_PITCH + 1.525,
                 px0 + 3 * PNP_PITCH + 5.175, py0 + 3 * PNP_PITCH + 5.175)
        self.box(MET3, *plate)
        pad0, pad1 = self.pad_y(ve2_side)
        self.box(MET3, r1_x0, plate[3] - 0.5, r1_x1, pad1)
        r1_path.append(("wire", "met3", (pad0 + pad1) / 2 - plate[3], r1_x1 - r1_x0))
        r1_path.append(("wire", "met3", plate[2] - plate[0], plate[3] - plate[1]))
        branches = [self.emitter_stack(row, column)
                    for (row, column), role in sorted(self.pnp_roles.items()) if role == "Q2"]
        r1_path.append(("parallel", branches))
        self.label(MET3, "ve2", (plate[0] + plate[2]) / 2, plate[1] + 1.0)
        self.paths["r1"] = r1_path

        # va: Rd1's last slot down to a run below the row, right of the
        # array, down to the gap row above Q1, then left to Q1's emitter
        q1 = next(key for key, role in self.pnp_roles.items() if role == "Q1")
        q3 = next(key for key, role in self.pnp_roles.items() if role == "Q3")
        self.emitter_stack(*q1, top=MET2)
        e0, e1, e2, e3 = self.emitter(*q1)
        gap0 = e3 + 1.575
        gap1 = gap0 + 0.8
        self.box(MET2, (e0 + e2) / 2 - 0.5, e3 - 0.5, (e0 + e2) / 2 + 0.5, gap1)
        self.label(MET2, "va", (e0 + e2) / 2, (e1 + e3) / 2)
        _, (va_slot, va_side) = self.ends["Rd1"]
        self.head_stack(va_slot, va_side, top=MET2)
        pad0, pad1 = self.pad_y(va_side)
        va_x = (px0 + size + 1.0, px0 + size + 2.0)
        slot_x0 = self.unit_x(va_slot[0])
        self.box(MET2, slot_x0, va_y[0], self.unit_x(va_slot[-1]) + RES_W, pad1)
        self.box(MET2, slot_x0, va_y[0], va_x[1], va_y[1])
        self.box(MET2, va_x[0], gap0, va_x[1], va_y[1])
        self.box(MET2, (e0 + e2) / 2 - 0.5, gap0, va_x[1], gap1)

        # Ncorr right of the array, tap on the array's vss, drain on met3
        # into the ve2 plate, gate on met2 below the array from the tap
        ncorr_y = plate[1] - 0.5
        ncorr_x = px0 + size + 1.2
        pad = self.ncorr(ncorr_x, ncorr_y)
        tap0, tap1 = self.ncorr_tap
        self.box(MET1, px0 + size - 1.0, tap0, ncorr_x + SD, tap1)
        middle = (pad[1] + pad[3]) / 2
        self.box(MET3, plate[2] - 0.5, middle - 0.5, pad[2], middle + 0.5)
        gate_x, gate_y = self.ncorr_gate
        self.gate_contact(gate_x, gate_y)
        bus = (py0 - 3.0, py0 - 2.2)
        t0, t1, t2, t3 = self.divider_tapbox
        self.box(MET2, t0, t1, px0 - 1.2, t3)
        self.box(MET2, px0 - 2.0, bus[0], px0 - 1.2, t3)
        self.box(MET2, px0 - 2.0, bus[0], gate_x + 0.4, bus[1])
        self.box(MET2, gate_x - 0.4, bus[0], gate_x + 0.4, gate_y)

        # Ncorr's source on met3 below the array to the source unit
        s0, s1, s2, s3 = self.divider_source
        self.box(MET3, ncorr_x, s1, ncorr_x + 1.0, ncorr_y + 1.0)
        self.box(MET3, s0, s1, ncorr_x + 1.0, s3)

        # divider's vss strap up to the array's bottom left ring
        d0, d1, d2, d3 = self.divider_vss
        self.box(MET1, d0, d1, px0 + 1.0, d3)
        self.box(MET1, px0, d1, px0 + 1.0, py0 + 0.3)

        # vbe: R2's parallel slot down on met3, left of the plate, to Q3.
        # The R2 path runs from r2_top through the coarse units of the trim
        # span, past vbg, then through every node of R2 to the Q3 emitter.
        r2_path = self.trim_path + self.string_path("R2")[1:]
        _, (vbe_slot, vbe_side) = self.ends["R2"]
        r2_path += self.head_stack(vbe_slot, vbe_side)
        q0, q1_, q2, q3_ = self.emitter(*q3)
        qy = (q1_ + q3_) / 2
        v0, v1 = self.unit_x(vbe_slot[0]), self.unit_x(vbe_slot[-1]) + RES_W
        pad0, pad1 = self.pad_y(vbe_side)
        self.box(MET3, v0, qy - 1.5, v1, pad1)
        self.box(MET3, min(v0, q0), qy - 1.5, max(v1, q2), qy + 1.5)
        r2_path += [("wire", "met3", (pad0 + pad1) / 2 - qy, v1 - v0),
                    ("wire", "met3", abs((v0 + v1) / 2 - (q0 + q2) / 2), 3.0)]
        r2_path += self.emitter_stack(*q3)
        self.label(MET3, "vbe", (q0 + q2) / 2, qy)
        self.paths["r2"] = r2_path
        self.check_straps()

    def area_um2(self):
        box = self.top.dbbox()
        return box.width() * box.height()


def resistor_units(netlist):
    """Counts the unit resistors in an extracted netlist."""
    count = 0
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if not words or not words[0].startswith("x") or "sky130_fd_pr__res_high_po" not in words:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            if abs(float(sizes["w"]) - RES_W) < 1e-6 and abs(float(sizes["l"]) - RES_L) < 1e-6:
                count += 1
        except (KeyError, ValueError):
            continue
    return count


def main():
    parser = argparse.ArgumentParser(description="Draws the Sokvar core and sums its path metal.")
    parser.add_argument("--gds", default=str(ROOT / "build/layout/sokvar_core.gds"))
    parser.add_argument("--figures", metavar="NETLIST",
                        help="print the path resistances as figures and write no GDS, once "
                             "NETLIST (the extracted core) shows the resistor units drawn here")
    args = parser.parse_args()

    core = Core()
    core.build()
    r1 = path_ohm(core.paths["r1"])
    r2 = path_ohm(core.paths["r2"])
    if args.figures:
        drawn = len(core.order)
        found = resistor_units(args.figures)
        if found != drawn:
            print(f"{args.figures} holds {found} res_high_po units of w={RES_W:g} l={RES_L:g}, "
                  f"and this script draws {drawn}: the figures would not be its layout's")
            return 1
        print(f"r1_path_ohm = {r1:.4f}")
        print(f"r2_path_ohm = {r2:.4f}")
        return 0

    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(args.gds)
    print(f"wrote {args.gds}: {core.area_um2():.0f} um2")
    print(f"metal in the R1 path {r1:.2f} ohm, in the R2 path {r2:.2f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
