import sys

TAP = (65, 44)
PSDM = (94, 20)
POLY = (66, 20)
DIFF = (65, 20)
GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record, the first of every GDS stream


def flat(db, layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# Returns (passed, reason) for one cell.
def check(db, layout, name):
    cell = layout.cell(name)
    if cell is None:
        return False, "not in the file"

    # Merge with minimum coherence so that tap meeting only at a corner
    # point does not close the ring.
    tap = flat(db, layout, cell, TAP) & flat(db, layout, cell, PSDM)
    ring = tap.merged(True, 0)
    gates = (flat(db, layout, cell, POLY) & flat(db, layout, cell, DIFF)).merged()
    total = gates.count()
    if total == 0:
        return False, "no gates (poly 66/20 over diff 65/20)"
    if ring.is_empty():
        return False, "no p+ tap (tap 65/44 over psdm 94/20)"

    # A gate is enclosed by a loop when it lies within the loop's hull and
    # does not touch the loop itself, which puts it in one of the holes.
    best = None
    for polygon in ring.each():
        if polygon.holes() == 0:
            continue
        loop = db.Region(polygon)
        inside = gates.not_interacting(loop).inside(loop.hulls()).count()
        on = gates.interacting(loop).count()
        if best is None or inside > best[0]:
            best = (inside, on)
    if best is None:
        return False, "the guard ring is open (no tap over psdm closes around an area)"

    inside, on = best
    if inside == total:
        return True, "%d gates inside the guard ring" % total
    return False, "%d of %d gates not inside the guard ring (%d on it, %d outside)" % (
        total - inside, total, on, total - inside - on)


def main(arguments):
    if len(arguments) < 2:
        print("usage: ring_check.py GDS CELL [CELL ...]", file=sys.stderr)
        return 1
    path, names = arguments[0], arguments[1:]

    # READ
    layout = None
    try:
        import klayout.db as db
        with open(path, "rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise ValueError("%s is not a GDS file" % path)
        layout = db.Layout()
        layout.read(path)
        problem = None
    except Exception as error:
        problem = "cannot read the layout: %s" % error

    # CELLS
    failed = 0
    for name in names:
        if problem is None:
            try:
                passed, reason = check(db, layout, name)
            except Exception as error:
                passed, reason = False, "check stopped: %s" % error
        else:
            passed, reason = False, problem
        reason = " ".join(str(reason).split())
        print("%s %s: %s" % ("PASS" if passed else "FAIL", name, reason))
        failed += not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
