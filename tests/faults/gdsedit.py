"""Edits of a copy of the integ GDS for the planted faults and the ring check's own cases
(tests/faults/*.gds.py import it). Coordinates in database units (1 nm); the guard ring is
the p-tap loop drawn in the top cell, its contacts (Cont 6/0) and Metal1 (8/0) in the top cell."""
import klayout.db as db

ACTIV, CONT, M1 = (1, 0), (6, 0), (8, 0)


def load(path):
    ly = db.Layout()
    ly.read(path)
    return ly, ly.top_cell()


def ring_strip(ly, cell, side):
    """Box of the ring's diffusion on one side (top, bottom, left, right)."""
    act = db.Region(cell.shapes(ly.layer(*ACTIV))).merged()
    ring = max(act.each(), key=lambda p: p.bbox().area())
    if ring.holes() < 1:
        raise SystemExit("gdsedit: the largest Activ polygon of the top cell has no hole (no ring)")
    b = ring.bbox()
    h = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return {"top": db.Box(b.left, h.top, b.right, b.top), "bottom": db.Box(b.left, b.bottom, b.right, h.bottom),
            "left": db.Box(b.left, b.bottom, h.left, b.top), "right": db.Box(h.right, b.bottom, b.right, b.top)}[side]


def contacts(ly, cell, strip, along):
    """Contact shapes whose centre lies in the strip, sorted along x or y."""
    li = ly.layer(*CONT)
    got = [s for s in cell.shapes(li).each() if strip.contains(s.bbox().center())]
    return sorted(got, key=lambda s: s.bbox().left if along == "x" else s.bbox().bottom)


def gap(path, side, gap_um, span_um=5.0):
    """Leave one stretch of the ring side with exactly gap_um between two contacts' edges."""
    ly, cell = load(path)
    strip = ring_strip(ly, cell, side)
    along = "x" if side in ("top", "bottom") else "y"
    cs = contacts(ly, cell, strip, along)
    mid = cs[len(cs) // 2].bbox()
    lo = mid.right if along == "x" else mid.top
    g, span = int(round(gap_um / ly.dbu)), int(round(span_um / ly.dbu))
    gone = 0
    for s in cs:
        b = s.bbox()
        a = b.left if along == "x" else b.bottom
        if lo < a <= lo + span:
            s.delete()
            gone += 1
    size = mid.width()
    if along == "x":
        new = db.Box(lo + g, mid.bottom, lo + g + size, mid.top)
    else:
        new = db.Box(mid.left, lo + g, mid.right, lo + g + size)
    cell.shapes(ly.layer(*CONT)).insert(new)
    ly.write(path)
    print("gdsedit: %s side: %d contacts removed after %.3f um, one put back %.3f um on: a %.3f um gap" %
          (side, gone, lo * ly.dbu, gap_um, gap_um))


def m1_break(path, side, cut_um=1.0):
    """Cut the ring's Metal1 across one side (and the contacts under the cut); diffusion stays."""
    ly, cell = load(path)
    strip = ring_strip(ly, cell, side)
    along = "x" if side in ("top", "bottom") else "y"
    c = strip.center()
    n = int(round(cut_um / ly.dbu))
    cut = db.Box(c.x, strip.bottom - 50, c.x + n, strip.top + 50) if along == "x" else db.Box(strip.left - 50, c.y, strip.right + 50, c.y + n)
    lm = ly.layer(*M1)
    hit = [s for s in cell.shapes(lm).each() if s.bbox().overlaps(cut)]
    for s in hit:
        rest = db.Region(s.polygon) - db.Region(cut)
        s.delete()
        cell.shapes(lm).insert(rest)
    near = cut.enlarged(100, 100)
    gone = 0
    for s in contacts(ly, cell, strip, along):
        if s.bbox().overlaps(near):
            s.delete()
            gone += 1
    ly.write(path)
    print("gdsedit: %s side: Metal1 cut over %.2f um at (%.2f,%.2f) um, %d contacts under it removed" % (side, cut_um, c.x * ly.dbu, c.y * ly.dbu, gone))


def thin(path, side, keep_every):
    """Keep one contact in keep_every along a whole ring side."""
    ly, cell = load(path)
    strip = ring_strip(ly, cell, side)
    along = "x" if side in ("top", "bottom") else "y"
    cs = contacts(ly, cell, strip, along)
    gone = 0
    for i, s in enumerate(cs):
        if i % keep_every:
            s.delete()
            gone += 1
    ly.write(path)
    print("gdsedit: %s side: %d of %d contacts removed (one in %d kept)" % (side, gone, len(cs), keep_every))
