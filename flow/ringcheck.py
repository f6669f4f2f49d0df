#!/usr/bin/env python3
"""Guard-ring check for a block GDS (IHP SG13G2 layer numbers).

usage: $PYTHON_EXE flow/ringcheck.py <gds> <variant> [topcell]

Passes ("RING <variant>: ok", exit 0) only if
  1. present : there is a p-tap ring (Activ and pSD, outside NWell) around the block,
  2. closed  : one merged p-tap polygon has a hole that encloses the bounding box of
               every device (gates, MIM, n-wells) - a gap breaks the hole,
  3. contacted: Metal1 covers the ring's centre line without a break (the Metal1
               over the ring is itself a closed loop) and Cont sits along the whole
               ring (no ring stretch further than MAXGAP from a contact).
Otherwise prints "RING <variant>: FAIL <reason>" and exits 1 (2 on bad input).
The kit DRC deck only checks tap distance, so a ring gap is DRC clean; this check
catches it.
"""
import sys

try:
    import klayout.db as db
    from gdsload import load_top
except ImportError:
    print("RING: klayout python module missing (run with $PYTHON_EXE)")
    sys.exit(2)

L_ACTIV, L_GATPOLY, L_CONT, L_NWELL, L_PSD, L_M1, L_MIM = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (8, 0), (36, 0)
MAXGAP = 3.0  # um: max ring stretch without a contact (each side)


def main():
    if len(sys.argv) < 3:
        print(__doc__)
        return 2
    gds, variant = sys.argv[1], sys.argv[2]
    top = sys.argv[3] if len(sys.argv) > 3 else "integ"
    got = load_top(gds, top, "RING", variant)
    if got is None:
        return 2
    ly, cell = got
    dbu = ly.dbu

    def reg(ln):
        li = ly.find_layer(*ln)
        if li is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(li)).merged()

    activ, gat, cont, nwell, psd, m1, mim = (reg(x) for x in (L_ACTIV, L_GATPOLY, L_CONT, L_NWELL, L_PSD, L_M1, L_MIM))
    gates = gat & activ
    devs = gates + mim + nwell
    if devs.is_empty():
        print(f"RING {variant}: FAIL no devices found")
        return 1
    dbox = devs.bbox()
    ptap = ((activ & psd) - nwell).merged()

    # 1+2: a ptap polygon with a hole enclosing all devices
    ring = None
    around = False
    for p in ptap.each():
        if p.bbox().contains(dbox.p1) and p.bbox().contains(dbox.p2):
            around = True
            for h in range(p.holes()):
                hole = db.Polygon(list(p.each_point_hole(h)))
                if (db.Region(dbox) - db.Region(hole)).is_empty():
                    ring = p
                    break
        if ring is not None:
            break
    if ring is None:
        if around:
            print(f"RING {variant}: FAIL ring open (p-tap around the block has a gap; no closed loop)")
        else:
            print(f"RING {variant}: FAIL ring missing (no p-tap structure around the devices)")
        return 1
    rr = db.Region(ring)
    w_um = 0
    # ring width estimate: area / (outer perimeter)
    outer = db.Polygon(list(ring.each_point_hull()))
    w_um = ring.area() / max(outer.perimeter(), 1) * dbu
    # 3a: metal1 continuous along the ring centre line
    shrink = int(max(w_um * 0.35, 0.05) / dbu)
    core = rr.sized(-shrink)
    if core.is_empty():
        core = rr
    m1_gap = core - m1
    if not m1_gap.is_empty():
        b = m1_gap.bbox()
        print(f"RING {variant}: FAIL Metal1 on the ring is broken near ({b.center().x*dbu:.2f},{b.center().y*dbu:.2f}) um")
        return 1
    m1ring = (m1 & rr).merged()
    if not any(p.holes() > 0 for p in m1ring.each()):
        print(f"RING {variant}: FAIL Metal1 on the ring is not a closed loop")
        return 1
    # 3b: contacts along the whole ring
    c_in = cont & rr
    if c_in.is_empty():
        print(f"RING {variant}: FAIL no contacts on the ring")
        return 1
    reach = c_in.sized(int(MAXGAP / 2 / dbu))
    uncov = core - reach
    if not uncov.is_empty():
        b = uncov.bbox()
        print(f"RING {variant}: FAIL ring stretch without contacts near ({b.center().x*dbu:.2f},{b.center().y*dbu:.2f}) um")
        return 1
    ob = ring.bbox()
    print(f"RING {variant}: ok (closed p-tap ring {ob.width()*dbu:.2f} x {ob.height()*dbu:.2f} um, "
          f"width {w_um:.2f} um, {c_in.count()} contacts, encloses devices bbox "
          f"{dbox.width()*dbu:.1f} x {dbox.height()*dbu:.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
