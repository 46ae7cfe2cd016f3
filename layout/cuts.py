#!/usr/bin/env python3
# ============================================================================
# cuts.py  Cut arrays of the kit's contacts and vias, for the layout scripts
# ============================================================================
"""Grid, snap and centred cut arrays shared by sokvar_core.py and
sokvar_trim.py. Each rule gives the cut's inset from a box of both layers
(x, y), its size and its spacing, from the sky130 rules."""

GRID = 0.005

# inset x, inset y, size, space (um)
MCON_RULE  = (0.03, 0.06, 0.17, 0.19)
VIA1_RULE  = (0.085, 0.085, 0.15, 0.17)
VIA2_RULE  = (0.085, 0.085, 0.2, 0.2)
LICON_RULE = (0.0, 0.0, 0.17, 0.17)


def snap(value):
    return round(value / GRID) * GRID


def cut_boxes(rule, x0, y0, x1, y1, name="cut"):
    """Boxes of the cuts that fit in (x0, y0, x1, y1) under rule, centred and
    rounded down to the grid so that no enclosure shrinks."""
    inset_x, inset_y, size, space = rule
    x0, y0, x1, y1 = x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y
    columns = int((x1 - x0 + space + 1e-9) // (size + space))
    rows = int((y1 - y0 + space + 1e-9) // (size + space))
    if columns < 1 or rows < 1:
        raise ValueError(f"no {name} cut fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    slack_x = x1 - x0 - columns * size - (columns - 1) * space
    slack_y = y1 - y0 - rows * size - (rows - 1) * space
    left = snap(x0) + int(slack_x / 2 / GRID + 1e-6) * GRID
    bottom = snap(y0) + int(slack_y / 2 / GRID + 1e-6) * GRID
    boxes = []
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * (size + space))
            y = snap(bottom + row * (size + space))
            boxes.append((x, y, x + size, y + size))
    return boxes
