#!/usr/bin/env python3
"""Metal-only connectivity and finger check of a block GDS (IHP SG13G2 layers).

usage: $PYTHON_EXE flow/conncheck.py <gds> <schematic_lvs_netlist> <variant> [topcell]

Nets are extracted through conductors and vias only: diffusion (S/D and taps) ->
Cont -> Metal1 -> Via1 ... TopMetal1, GatPoly -> Cont, MIM -> Vmim -> TopMetal1.
Nothing joins through the substrate or an n-well (the kit LVS does, so a cut supply
via or ring tie still matches there). Nets are named by the GDS text labels.
Checks (each failure is one line after the verdict):
  a) supplies: every tap and every MOS S/D and gate sits on a labelled net; p-taps
     on the NMOS bulk net (vss), the n-taps of each well on the bulk net of the
     PMOS in that well; no net carries two different labels (short).
  b) fingers: each layout device (one contiguous Activ with its gates) is matched
     to the schematic MOS by type + gate net + S/D nets; per matched group the
     finger count (gates), width per finger and L must agree. A schematic device
     may be drawn as several layout pieces (e.g. 24 fingers as 12 + 12) as long
     as each schematic device gets pieces of its ng and finger width.
  c) a metal net with no label, no device terminal and no tap (floating island).
Prints "CONN <variant>: ok ..." (exit 0) or "CONN <variant>: FAIL <n> problems"
plus the reasons (exit 1); 2 on bad input.
"""
import re
import sys
import time
from collections import defaultdict

try:
    import klayout.db as db
    from gdsload import load_top
except ImportError:
    print("CONN: klayout python module missing (run with $PYTHON_EXE)")
    sys.exit(2)

# IHP SG13G2 GDS layers
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METALS = [("m1", (8, 0)), ("v1", (19, 0)), ("m2", (10, 0)), ("v2", (29, 0)), ("m3", (30, 0)),
          ("v3", (49, 0)), ("m4", (50, 0)), ("v4", (66, 0)), ("m5", (67, 0)),
          ("tv1", (125, 0)), ("tm1", (126, 0))]
MIM, VMIM = (36, 0), (129, 0)
# label (text) datatype 25 on each metal; Magic writes net labels there
TEXTS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}
TOL = 0.01  # um, width / length comparison


def num(v):
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", v)
    if not m:
        raise ValueError(v)
    x = float(m.group(1))
    sfx = m.group(2).lower()
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    if sfx not in scale:
        raise ValueError(v)
    return x * scale[sfx]


def read_spice(path):
    """subckt name -> (ports, [lines]) from an LVS netlist (continuations joined)."""
    lines = []
    for raw in open(path):
        s = raw.rstrip("\n")
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    subs, cur = {}, None
    for s in lines:
        t = s.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt":
            cur = t[1]
            subs[cur] = (t[2:], [])
        elif k == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append(t)
    return subs


def flatten(subs, top):
    """flat MOS list: dicts name type d g s b w l ng (w total, per device of m=1)."""
    count = defaultdict(int)
    for _, body in subs.values():
        for t in body:
            if t[0][0] in "xX":
                count[t[-1]] += 1
    out = []

    def walk(cell, nmap, prefix):
        ports, body = subs[cell]
        for t in body:
            kind = t[0][0].upper()
            pos = [x for x in t[1:] if "=" not in x]
            prm = {x.split("=", 1)[0].lower(): x.split("=", 1)[1] for x in t[1:] if "=" in x}

            def net(n):
                if n in nmap:
                    return nmap[n]
                # internal net: bare name when the cell is placed once (as Magic labels it)
                return n if count[cell] <= 1 else prefix + n
            if kind == "X" and pos[-1] in subs:
                sub = pos[-1]
                walk(sub, dict(zip(subs[sub][0], [net(n) for n in pos[:-1]])), prefix + t[0] + "/")
            elif kind == "M":
                model = pos[4].lower()
                typ = "n" if "nmos" in model else "p" if "pmos" in model else None
                if typ is None:
                    continue
                name = t[0][1:] if t[0][:2].upper() == "MM" else t[0]  # xschem adds an M prefix
                pfx = prefix if count[cell] > 1 else ""
                ng = int(round(num(prm.get("ng", "1"))))
                m = int(round(num(prm.get("m", "1"))))
                for k in range(m):
                    out.append(dict(name=pfx + name + (f"[{k}]" if m > 1 else ""), type=typ,
                                    d=net(pos[0]), g=net(pos[1]), s=net(pos[2]), b=net(pos[3]),
                                    w=num(prm["w"]) * 1e6, l=num(prm["l"]) * 1e6, ng=ng))
    walk(top, {p: p for p in subs[top][0]}, "")
    return out


def fmt(x):
    return ("%.3f" % x).rstrip("0").rstrip(".") + "u"


def split_ok(sch, lay):
    """assign layout pieces (ng, wf, l) to schematic devices (ng, wf, l): each schematic
    device must get pieces of its wf and l whose gate counts sum to its ng."""
    lay = sorted(lay, key=lambda d: -d[0])
    need = [list(d) for d in sch]

    def rec(i):
        if i == len(lay):
            return all(n[0] == 0 for n in need)
        g, wf, l = lay[i]
        seen = set()
        for n in need:
            key = tuple(n)
            if key in seen:
                continue
            seen.add(key)
            if n[0] >= g and abs(n[1] - wf) < TOL and abs(n[2] - l) < TOL:
                n[0] -= g
                if rec(i + 1):
                    return True
                n[0] += g
        return False
    return rec(0)


def main():
    if len(sys.argv) < 4:
        print(__doc__)
        return 2
    gds, netf, variant = sys.argv[1:4]
    top = sys.argv[4] if len(sys.argv) > 4 else "integ"
    t0 = time.time()
    try:
        subs = read_spice(netf)
        sch = flatten(subs, top)
    except Exception as e:  # noqa
        print(f"CONN {variant}: FAIL cannot read schematic netlist {netf}: {e!r}")
        return 2
    if not sch:
        print(f"CONN {variant}: FAIL no MOS in schematic {netf} ({top})")
        return 2
    got = load_top(gds, top, "CONN", variant)
    if got is None:
        return 2
    ly, cell = got
    cell.flatten(-1, True)
    dbu = ly.dbu

    def li(ln):
        i = ly.find_layer(*ln)
        return i if i is not None else ly.insert_layer(db.LayerInfo(*ln))

    def flat(ln):
        return db.Region(cell.begin_shapes_rec(li(ln))).merged()

    activ, gat, nwell, psd = flat(ACTIV), flat(GATPOLY), flat(NWELL), flat(PSD)
    gates = activ & gat
    diff = activ - gat  # S/D pieces and taps; split at every gate

    # ---- metal-only connectivity (flat layout, so no hierarchy subtleties)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    L = {}
    la = l2n.make_layer(li(ACTIV), "activ")
    lg = l2n.make_layer(li(GATPOLY), "poly")
    ld = la - lg
    l2n.register(ld, "diff")
    lc = l2n.make_layer(li(CONT), "cont")
    for nm, ln in METALS:
        L[nm] = l2n.make_layer(li(ln), nm)
    lmim = l2n.make_layer(li(MIM), "mim")
    lvmim = l2n.make_layer(li(VMIM), "vmim")
    for x in [ld, lg, lc, lmim, lvmim] + [L[nm] for nm, _ in METALS]:
        l2n.connect(x)
    l2n.connect(ld, lc)
    l2n.connect(lg, lc)
    l2n.connect(lc, L["m1"])
    chain = [nm for nm, _ in METALS]
    for a, b in zip(chain, chain[1:]):
        l2n.connect(L[a], L[b])
    l2n.connect(lmim, lvmim)
    l2n.connect(lvmim, L["tm1"])
    for nm, ln in TEXTS.items():
        if ly.find_layer(*ln) is not None:
            t = l2n.make_text_layer(li(ln), nm + "_txt")
            l2n.connect(L[nm], t)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top) or next(l2n.netlist().each_circuit_top_down())

    def netname(n):
        return n.name if n is not None and n.name else None

    def probe(layer, poly):
        # a point inside the polygon: the centre of its first trapezoid (a ring's bbox centre is in its hole)
        p = poly.bbox().center()
        if not poly.inside(p):
            p = poly.decompose_trapezoids()[0].bbox().center()
        return l2n.probe_net(layer, p)

    problems = []

    def at(b):
        c = b.center()
        return f"({c.x*dbu:.2f},{c.y*dbu:.2f})"

    # short: a net carrying two different labels shows as "a,b"
    for n in circ.each_net():
        if n.name and "," in n.name:
            problems.append(f"short: labels {n.name} on one metal net")

    # ---- layout devices: Activ regions with gates; taps: Activ regions without
    nwells = list(nwell.each())
    devs, ptaps, ntaps = [], [], []
    term_ids = set()  # nets touching a device terminal or a tap
    for a in activ.each():
        ar = db.Region(a)
        g = gates & ar
        inw = not (ar & nwell).is_empty()
        if g.is_empty():
            net = probe(ld, next(iter((diff & ar).each())))
            tap = dict(box=a.bbox(), net=netname(net), obj=net, well=inw)
            # p-tap: pSD outside NWell; n-tap: no pSD inside NWell; anything else is stray diffusion
            isp = not (ar & psd).is_empty()
            if isp == inw:
                problems.append(f"diffusion without gate at {at(a.bbox())} um is neither a p-tap nor an n-tap")
            (ntaps if inw else ptaps).append(tap)
            if inw:
                tap["wellidx"] = next((i for i, w in enumerate(nwells) if w.bbox().contains(a.bbox().center())), -1)
            continue
        typ = "p" if inw else "n"
        gl = []
        for gp in g.each():
            b = gp.bbox()
            # S/D on the left/right of the gate -> L along x, W along y
            side = db.Region(db.Box(b.left - 2, b.bottom + 1, b.left, b.top - 1)) & diff
            if not side.is_empty():
                ll, ww = b.width(), b.height()
            else:
                ll, ww = b.height(), b.width()
            n = probe(lg, gp)
            gl.append((ll * dbu, ww * dbu, netname(n), b))
            if n is not None:
                term_ids.add(n.cluster_id)
        sd = []
        for p in (diff & ar).each():
            n = probe(ld, p)
            sd.append((netname(n), p.bbox()))
            if n is not None:
                term_ids.add(n.cluster_id)
        wellidx = next((i for i, w in enumerate(nwells) if w.bbox().contains(a.bbox().center())), -1) if inw else -1
        devs.append(dict(type=typ, box=a.bbox(), gates=gl, sd=sd, wellidx=wellidx))

    # ---- a) every terminal on a labelled net
    for d in devs:
        kind = "NMOS" if d["type"] == "n" else "PMOS"
        # the schematic devices this one can be: same type and gate, its labelled S/D nets among d/s
        gn = {g[2] for g in d["gates"]}
        named = {n for n, _ in d["sd"] if n}
        cand = [m["name"] for m in sch if m["type"] == d["type"] and {m["g"]} == gn and named <= {m["d"], m["s"]}]
        who = f"{'/'.join(cand)} at {at(d['box'])}" if cand else f"device at {at(d['box'])}"
        for n, b in d["sd"]:
            if n is None:
                # the open terminal: which schematic net(s) it should be
                want = sorted({x for m in sch if m["name"] in cand for x in (m["d"], m["s"])} - named)
                problems.append(f"supply/net: {kind} S/D at {at(b)} um of {who} on an unlabelled metal net"
                                + (f" (schematic: {'/'.join(want)})" if want else ""))
        for _, _, n, b in d["gates"]:
            if n is None:
                problems.append(f"net: {kind} gate at {at(b)} um on an unlabelled metal net")
    nbulk = sorted({m["b"] for m in sch if m["type"] == "n"})
    for t in ptaps:
        if t["net"] is None:
            problems.append(f"supply: p-tap at {at(t['box'])} um (size {t['box'].width()*dbu:.1f} x {t['box'].height()*dbu:.1f}) on an unlabelled metal net, not on {'/'.join(nbulk)}")
        elif len(nbulk) == 1 and t["net"] != nbulk[0]:
            problems.append(f"supply: p-tap at {at(t['box'])} um on {t['net']}, schematic NMOS bulk is {nbulk[0]}")
    for t in ntaps:
        if t["net"] is None:
            problems.append(f"supply: n-tap at {at(t['box'])} um on an unlabelled metal net")

    # ---- b) match devices to the schematic by type + gate net + S/D nets
    def key_l(d):
        gn = sorted({g[2] for g in d["gates"]}, key=str)
        return (d["type"], ",".join(map(str, gn)), tuple(sorted({str(n) for n, _ in d["sd"]})))

    def key_s(m):
        return (m["type"], m["g"], tuple(sorted({m["d"], m["s"]})))
    lg_ = defaultdict(list)
    for d in devs:
        lg_[key_l(d)].append(d)
    sg_ = defaultdict(list)
    for m in sch:
        sg_[key_s(m)].append(m)
    nfing = 0
    for k in sorted(set(lg_) | set(sg_), key=str):
        S, Lg = sg_.get(k, []), lg_.get(k, [])
        what = f"{'NMOS' if k[0]=='n' else 'PMOS'} gate {k[1]} S/D {'/'.join(k[2])}"
        if not S:
            for d in Lg:
                problems.append(f"device: layout {what} at {at(d['box'])} um ({len(d['gates'])} gates) has no schematic device")
            continue
        if not Lg:
            for m in S:
                problems.append(f"device {m['name']}: not found in layout ({what})")
            continue
        pieces = []
        for d in Lg:
            wfs = sorted({round(g[1], 3) for g in d["gates"]})
            ls = sorted({round(g[0], 3) for g in d["gates"]})
            if len(wfs) > 1 or len(ls) > 1:
                problems.append(f"finger: layout device at {at(d['box'])} um has unequal fingers (w {wfs}, l {ls})")
            pieces.append((len(d["gates"]), wfs[0], ls[0], d))
        need = [(m["ng"], m["w"] / m["ng"], m["l"]) for m in S]
        nfing += sum(p[0] for p in pieces)
        # the well of a PMOS must be tapped to its schematic bulk
        for m in S:
            if m["type"] == "p":
                for p in pieces:
                    for t in ntaps:
                        if t["wellidx"] == p[3]["wellidx"] and t["net"] is not None and t["net"] != m["b"]:
                            problems.append(f"supply: n-tap at {at(t['box'])} um on {t['net']}, well of {m['name']} (bulk {m['b']})")
        if split_ok(need, [p[:3] for p in pieces]):
            continue
        # mismatch: pair schematic and layout devices in order for readable lines
        Ss = sorted(S, key=lambda m: (m["w"] / m["ng"], m["ng"], m["name"]))
        Ps = sorted(pieces, key=lambda p: (p[1], p[0]))
        if len(Ss) == len(Ps):
            for m, p in zip(Ss, Ps):
                wf = m["w"] / m["ng"]
                if m["ng"] != p[0] or abs(wf - p[1]) > TOL or abs(m["l"] - p[2]) > TOL:
                    problems.append(f"finger {m['name']}: schematic ng={m['ng']} wf={fmt(wf)} l={fmt(m['l'])}, "
                                    f"layout {p[0]} gates wf={fmt(p[1])} l={fmt(p[2])} at {at(p[3]['box'])} um"
                                    + (f" (group {'/'.join(x['name'] for x in Ss)}: identical nets)" if len(Ss) > 1 else ""))
        else:
            sdesc = " + ".join(f"{m['name']} ng={m['ng']} wf={fmt(m['w']/m['ng'])} l={fmt(m['l'])}" for m in Ss)
            ldesc = " + ".join(f"{p[0]} gates wf={fmt(p[1])} l={fmt(p[2])}" for p in Ps)
            problems.append(f"finger {'/'.join(m['name'] for m in Ss)}: schematic {sdesc}, layout {ldesc}")

    # ---- c) floating metal: no label, no terminal, no tap
    for t in ptaps + ntaps:
        if t["obj"] is not None:
            term_ids.add(t["obj"].cluster_id)
    for n in circ.each_net():
        if n.name or n.cluster_id in term_ids:
            continue
        b = None
        for nm, _ in METALS + [("mim", None)]:
            lay = L[nm] if nm in L else lmim
            r = l2n.shapes_of_net(n, lay, True)
            if not r.is_empty():
                b = r.bbox()
                where = nm
                break
        if b is None:
            continue
        problems.append(f"island: floating metal ({where}) {b.width()*dbu:.2f} x {b.height()*dbu:.2f} um at {at(b)} um, no label, no device, no tap")

    dt = time.time() - t0
    if problems:
        print(f"CONN {variant}: FAIL {len(problems)} problems ({dt:.1f} s)")
        for p in problems:
            print("  " + p)
        return 1
    print(f"CONN {variant}: ok ({len(devs)} devices / {nfing} gates matched to {len(sch)} schematic MOS, "
          f"{len(ptaps)} p-taps, {len(ntaps)} n-taps on their nets, no floating metal; {dt:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
