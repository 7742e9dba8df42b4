import os
import sys

import klayout.db as db

TAP = (65, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
POLY = (66, 20)
DIFF = (65, 20)

STAGE_WIDTH = 1800  # nm, as sinv
STAGE_HEIGHT = 3200
RING_WIDTH = 500
MARGIN = 1000  # between the ring and the rows
IMPLANT = 125  # psdm past tap


def draw(cell, layer, *box):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(*box))


def tap(cell, left, bottom, right, top, implant=True):
    draw(cell, TAP, left, bottom, right, top)
    draw(cell, LI, left, bottom, right, top)
    if implant:
        draw(cell, PSDM, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)


def gate(cell, left, bottom, right, top):
    draw(cell, DIFF, left - 300, bottom, right + 300, top)
    draw(cell, POLY, left, bottom - 200, right, top + 200)


# STAGES AND LINES
# Each stage holds two gates on one diff and, with taps, a p+ strip that
# stops short of the cell edges so abutted strips never join.
def stage(layout, taps):
    cell = layout.create_cell("stage")
    draw(cell, DIFF, 300, 400, 1500, 1000)
    for left in (600, 1050):
        draw(cell, POLY, left, 200, left + 150, 1200)
    if taps:
        tap(cell, 200, 1600, 1600, 1900)
        draw(cell, LICON, 800, 1660, 970, 1830)
    return cell


def line(layout, name, stages, taps=False):
    unit = layout.cell("stage") or stage(layout, taps)
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(),
                                 db.Vector(STAGE_WIDTH, 0), db.Vector(0, 0), stages, 1))
    return cell


def ring(cell, left, bottom, right, top, tap_gap=False, implant_gap=False):
    width = RING_WIDTH
    for side in [(left, bottom, right, bottom + width), (left, top - width, right, top),
                 (left, bottom, left + width, top)]:
        tap(cell, *side)

    # RIGHT SIDE
    # A gap is cut halfway up and is 1 dbu tall.
    middle = (bottom + top) // 2
    taps = [(bottom, middle), (middle + 1, top)] if tap_gap else [(bottom, top)]
    implants = [(bottom, middle), (middle + 1, top)] if implant_gap else [(bottom, top)]
    for low, high in taps:
        tap(cell, right - width, low, right, high, implant=False)
    for low, high in implants:
        draw(cell, PSDM, right - width - IMPLANT, low - IMPLANT * (low == bottom),
             right + IMPLANT, high + IMPLANT * (high == top))


def new_pair():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("pair")


# Two rows of stages inside one ring. Returns the layout, the pair cell and
# the ring box (left, bottom, right, top).
def pair(stages=4, taps=False, **gaps):
    layout, cell = new_pair()
    inner = RING_WIDTH + MARGIN
    line_a = line(layout, "line_a", stages, taps)
    line_b = line(layout, "line_b", stages, taps)
    cell.insert(db.CellInstArray(line_a.cell_index(), db.Trans(inner, inner)))
    cell.insert(db.CellInstArray(line_b.cell_index(), db.Trans(inner, inner + STAGE_HEIGHT)))
    box = (0, 0, 2 * inner + stages * STAGE_WIDTH, 2 * inner + 2 * STAGE_HEIGHT)
    ring(cell, *box, **gaps)
    return layout, cell, box


def write(layout, folder, name):
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


# CASES
def closed(folder):
    layout = pair()[0]
    return write(layout, folder, "closed")


def inner_taps(folder):
    layout = pair(taps=True)[0]
    return write(layout, folder, "inner_taps")


def tap_gap(folder):
    layout = pair(tap_gap=True)[0]
    return write(layout, folder, "tap_gap")


def implant_gap(folder):
    layout = pair(implant_gap=True)[0]
    return write(layout, folder, "implant_gap")


# The ring is drawn as two L shapes that meet along an edge at the top left
# and only at one point at the bottom right.
def corner(folder):
    layout, cell = new_pair()
    left, bottom, right, top = 0, 0, 8000, 6000
    width = RING_WIDTH
    tap(cell, left, bottom, left + width, top)
    tap(cell, left, bottom, right - width, bottom + width)
    tap(cell, left + width, top - width, right, top)
    tap(cell, right - width, bottom + width, right, top)
    gate(cell, 3000, 2500, 3150, 3500)
    return write(layout, folder, "corner")


def gate_outside(folder):
    layout, cell, box = pair()
    gate(cell, box[0] - 2000, 1000, box[0] - 1850, 2000)
    return write(layout, folder, "gate_outside")


def gate_across(folder):
    layout, cell, box = pair()
    gate(cell, box[0] - 200, 1000, box[0] + RING_WIDTH + 200, 2000)
    return write(layout, folder, "gate_across")


# The diff of these two is cut back so that only the gate comes near the ring.
def gate_touching(folder):
    layout, cell, box = pair()
    left = box[0] + RING_WIDTH
    draw(cell, DIFF, left, 1000, left + 450, 2000)
    draw(cell, POLY, left, 800, left + 150, 2200)
    return write(layout, folder, "gate_touching")


def gate_near(folder):
    layout, cell, box = pair()
    left = box[0] + RING_WIDTH + 1
    draw(cell, DIFF, left, 1000, left + 450, 2000)
    draw(cell, POLY, left, 800, left + 150, 2200)
    return write(layout, folder, "gate_near")


# A p+ strip runs between the rows from the left side of the ring to the
# right side, so the ring holds one row in each of its two holes.
def bridged(folder):
    layout, cell, box = pair()
    middle = RING_WIDTH + MARGIN + STAGE_HEIGHT - 100
    tap(cell, box[0], middle, box[2], middle + 200)
    return write(layout, folder, "bridged")


# Each line has a ring of its own, and the rings do not touch.
def two_rings(folder, first, second):
    layout, cell = new_pair()
    inner = RING_WIDTH + MARGIN
    bottom = 0
    for name, stages in (("line_a", first), ("line_b", second)):
        cell.insert(db.CellInstArray(line(layout, name, stages).cell_index(),
                                     db.Trans(inner, bottom + inner)))
        top = bottom + 2 * inner + STAGE_HEIGHT
        ring(cell, 0, bottom, 2 * inner + stages * STAGE_WIDTH, top)
        bottom = top + 1000
    return write(layout, folder, "two_rings_%d_%d" % (first, second))


def two_rings_long_first(folder):
    return two_rings(folder, 4, 2)


def two_rings_long_second(folder):
    return two_rings(folder, 2, 4)


def no_gates(folder):
    layout, cell = new_pair()
    ring(cell, 0, 0, 8000, 6000)
    return write(layout, folder, "no_gates")


CASES = [closed, inner_taps, tap_gap, implant_gap, corner, gate_outside, gate_across,
         gate_touching, gate_near, bridged, two_rings_long_first, two_rings_long_second, no_gates]

if __name__ == "__main__":
    cases = {case.__name__: case for case in CASES}
    if len(sys.argv) != 3 or sys.argv[1] not in cases:
        sys.exit("usage: ring_cases.py CASE FOLDER, CASE one of " + " ".join(cases))
    print(cases[sys.argv[1]](sys.argv[2]))
