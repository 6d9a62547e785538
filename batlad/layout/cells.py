import sys
from pathlib import Path

import klayout.db as db

from batlad import circuits
from batlad.layout import mim, mos, tap
from batlad.layout import route as r
from batlad.layout import tech as t

GAP = 1200            # space between device bounding boxes in a row (nm)
MARGIN = 700          # row edge to the nearest track, strip to the nearest shape (nm)
CAP_GAP = 2000        # capacitor to the nearest row (nm)
TIE_H = 0.5           # height of the tie strips (um)

# left to right, the N half mirrors the P half
NMOS_ORDER = ["moP", "mocP", "mfP", "mfcP", "mmP", "mcP",
              "mtr", "mcr", "mcr2", "mtr2",
              "mcN", "mmN", "mfcN", "mfN", "mocN", "moN"]
PMOS_ORDER = ["mpoP", "mpaP", "mpb", "mpaN", "mpoN"]
CHANNEL_B = {"XP", "XN", "FP", "FN", "YP", "YN", "TR", "TR2"}   # nets at NMOS sources
LABELLED = ["INP", "INN", "OUTP", "OUTN", "IBIAS"]   # on Metal3 tracks, VDD and VSS on the ties


def _nm_box(dbox):
    return db.Box(t.nm(dbox.left), t.nm(dbox.bottom), t.nm(dbox.right), t.nm(dbox.top))


class _Placed:
    """Ports and bounding box of a placed primitive, in nm of the top cell."""

    def __init__(self, dev, ports, bbox, trans):
        self.dev = dev
        self.ports = {k: trans * _nm_box(v) for k, v in ports.items()}
        self.bbox = trans * _nm_box(bbox)


def _inner_y(bar, centre_y):
    """y of a via pad on a bar, flush with the bar's edge nearer centre_y.

    The pad then sticks out only away from the device's middle."""
    c = (bar.bottom + bar.top) // 2
    if centre_y > c:
        return bar.top - r.PAD // 2
    return bar.bottom + r.PAD // 2


def _gate_drain_stubs(dr, p, mid, gate_kind, drain_kind, drain_channel):
    """The drain is brought on Metal2 into the gap right of the device and its
    stub leaves from there, so a device's gate and drain stubs never share a
    column."""
    g, d = p.ports["G"], p.ports["D"]
    gx = p.bbox.right + GAP // 2
    dy = d.center().y
    dr.hwire(2, dy, d.right - r.PAD // 2, gx, width=d.height())
    return [(p.dev.g, g.center().x, _inner_y(g, mid), "A", gate_kind),
            (p.dev.d, gx, dy, drain_channel, drain_kind)]


def build_integ(layout, design=None, name="integ"):
    # From the bottom up: substrate tie, channel B, NMOS row, channel A, PMOS
    # row, N-well tie. Channel B holds the Metal3 tracks of the nets at NMOS
    # sources, channel A those of IN, OUT, IBIAS and PG. Each cint stands
    # beside the rows with its top plate towards them.
    ports, devs, caps = circuits.integ(design)
    by_name = {m.name: m for m in devs}
    missing = set(by_name) - set(NMOS_ORDER) - set(PMOS_ORDER)
    if missing:
        raise ValueError(f"integ layout has no place for {sorted(missing)}")
    top = layout.create_cell(name)
    dr = r.Drawer(layout, top)
    prims = {}

    def prim(m):
        key = (m.kind, m.w_um, m.l_um, m.nf)
        if key not in prims:
            cname = f"{m.model}_w{m.w_um:g}_l{m.l_um:g}_nf{m.nf}".replace(".", "p")
            prims[key] = mos.draw_mos(layout, cname, m.kind, m.w_um, m.l_um, m.nf,
                                      well=False)
        return prims[key]

    # NMOS ROW
    # Activ bottom at y = 0
    placed_n, x = [], 0
    for nm_ in [n for n in NMOS_ORDER if n in by_name]:
        m = by_name[nm_]
        cell, pp, bb = prim(m)
        left = t.nm(bb.left)
        tr = db.Trans(x - left, 0)
        top.insert(db.CellInstArray(cell.cell_index(), tr))
        placed_n.append(_Placed(m, pp, bb, tr))
        x += t.nm(bb.width()) + GAP
    n_right = x - GAP
    n_top = max(p.bbox.top for p in placed_n)
    n_bot = min(p.bbox.bottom for p in placed_n)
    n_mid = (n_top + n_bot) // 2

    # STUBS
    # Each stub is (net, x, y_from, channel, kind). NMOS stubs run on Metal2
    # and land by Via2, PMOS stubs on Metal4 and land by Via3, so stubs of the
    # two rows never meet. kind: "m2" (Via1 at a Metal1 port, Metal2 stub),
    # "m2bar" (Metal2 port), "m4m1" (Metal1 port, stack to Metal4), "m4m2"
    # (Metal2 port). Sources on VSS and VDD reach their ties on Metal1 straps.
    stubs = []
    straps_vss, straps_vdd = [], []
    for p in placed_n:
        m, s = p.dev, p.ports["S"]
        stubs += _gate_drain_stubs(dr, p, n_mid, "m2", "m2bar",
                                   "B" if m.d in CHANNEL_B else "A")
        sx = s.left + r.WIRE // 2
        if m.s == "VSS":
            straps_vss.append((sx, s.top - r.PAD // 2))
        else:
            stubs.append((m.s, sx, _inner_y(s, n_mid), "B", "m2"))

    # CHANNEL A
    # The spans need the PMOS row, so its x positions come first, centred over
    # the NMOS row, and its y after the tracks.
    pm = [(by_name[n], prim(by_name[n])) for n in PMOS_ORDER if n in by_name]
    p_width = sum(t.nm(bb.width()) for _, (_, _, bb) in pm) + GAP * (len(pm) - 1)
    px0 = (n_right - p_width) // 2

    def place_pmos(y_base):
        # mirrored in y, gates towards channel A and sources towards the tie,
        # y_base the lowest point of the row
        out, x = [], px0
        for m, (cell, pp, bb) in pm:
            tr = db.Trans(db.Trans.M0, db.Vector(x - t.nm(bb.left), y_base + t.nm(bb.top)))
            out.append((_Placed(m, pp, bb, tr), cell, tr))
            x += t.nm(bb.width()) + GAP
        return out

    probe = place_pmos(0)
    p_stubs_x = []
    for p, _, _ in probe:
        m = p.dev
        p_stubs_x.append((m.g, p.ports["G"].center().x))
        p_stubs_x.append((m.d, p.bbox.right + GAP // 2))

    # capacitors: x now, y after the tracks are known
    cap_cells = {c.name: (c, mim.draw_cmim(layout, f"cap_cmim_w{c.w_um:g}_l{c.l_um:g}"
                                            .replace(".", "p") + f"_{c.name}", c.w_um, c.l_um))
                 for c in caps}
    cP, (cellP, ppP, bbP) = cap_cells["cintP"]
    cN, (cellN, ppN, bbN) = cap_cells["cintN"]
    capP_x = -CAP_GAP - t.nm(bbP.right)              # origin so its right edge is CAP_GAP left of x=0
    capN_x = n_right + CAP_GAP + t.nm(bbN.right)     # mirrored in x: right edge becomes left
    plusP_x = capP_x + _nm_box(ppP["PLUS"]).center().x
    plusN_x = capN_x - _nm_box(ppN["PLUS"]).center().x

    spans = {}
    for net, sx, _, ch, _ in stubs:
        if ch == "A":
            lo, hi = spans.get(net, (sx, sx))
            spans[net] = (min(lo, sx), max(hi, sx))
    for net, sx in p_stubs_x + [(cP.plus, plusP_x), (cN.plus, plusN_x)]:
        lo, hi = spans.get(net, (sx, sx))
        spans[net] = (min(lo, sx), max(hi, sx))
    tracks_a = r.pack_tracks(spans)
    n_a = max(tracks_a.values()) + 1
    ya0 = n_top + MARGIN
    y_track_a = {net: ya0 + i * r.TRACK_PITCH for net, i in tracks_a.items()}

    # CHANNEL B
    spans_b = {}
    for net, sx, _, ch, _ in stubs:
        if ch == "B":
            lo, hi = spans_b.get(net, (sx, sx))
            spans_b[net] = (min(lo, sx), max(hi, sx))
    tracks_b = r.pack_tracks(spans_b)
    n_b = max(tracks_b.values()) + 1 if tracks_b else 0
    yb0 = n_bot - MARGIN
    y_track_b = {net: yb0 - i * r.TRACK_PITCH for net, i in tracks_b.items()}

    # PMOS ROW
    p_base = ya0 + (n_a - 1) * r.TRACK_PITCH + MARGIN
    placed_p = []
    for p, cell, tr in place_pmos(p_base):
        top.insert(db.CellInstArray(cell.cell_index(), tr))
        placed_p.append(p)
    p_top = max(p.bbox.top for p in placed_p)
    p_mid = (p_base + p_top) // 2
    for p in placed_p:
        m, s = p.dev, p.ports["S"]
        stubs += _gate_drain_stubs(dr, p, p_mid, "m4m1", "m4m2", "A")
        if m.s != "VDD":
            raise ValueError(f"{m.name}: PMOS source off VDD is not drawn by this layout")
        straps_vdd.append((s.left + r.WIRE // 2, s.bottom + r.PAD // 2))

    # STUB WIRES
    for net, sx, sy, ch, kind in stubs:
        ty = y_track_a[net] if ch == "A" else y_track_b[net]
        if kind == "m2":
            dr.via(1, sx, sy)
            dr.vwire(2, sx, sy, ty)
            dr.via(2, sx, ty)
        elif kind == "m2bar":
            dr.vwire(2, sx, sy, ty)
            dr.via(2, sx, ty)
        elif kind == "m4m1":
            dr.stack(1, 4, sx, sy)
            dr.vwire(4, sx, sy, ty)
            dr.via(3, sx, ty)
        elif kind == "m4m2":
            dr.stack(2, 4, sx, sy)
            dr.vwire(4, sx, sy, ty)
            dr.via(3, sx, ty)

    # TRACKS
    for net, (lo, hi) in spans.items():
        dr.hwire(3, y_track_a[net], lo, hi)
    for net, (lo, hi) in spans_b.items():
        dr.hwire(3, y_track_b[net], lo, hi)

    # CAPACITORS
    # bottom edge MARGIN above the substrate tie
    low_track = yb0 - (n_b - 1) * r.TRACK_PITCH if n_b else yb0
    cap_bottom = min(t.nm(bbP.bottom), t.nm(bbN.bottom))
    tie_top = low_track - MARGIN
    cap_y = tie_top + MARGIN - cap_bottom
    top.insert(db.CellInstArray(cellP.cell_index(), db.Trans(capP_x, cap_y)))
    top.insert(db.CellInstArray(cellN.cell_index(), db.Trans(db.Trans.M90, db.Vector(capN_x, cap_y))))
    plusP = db.Trans(capP_x, cap_y) * _nm_box(ppP["PLUS"])
    plusN = db.Trans(db.Trans.M90, db.Vector(capN_x, cap_y)) * _nm_box(ppN["PLUS"])
    minusP = db.Trans(capP_x, cap_y) * _nm_box(ppP["MINUS"])
    minusN = db.Trans(db.Trans.M90, db.Vector(capN_x, cap_y)) * _nm_box(ppN["MINUS"])
    for cap, pad in ((cP, plusP), (cN, plusN)):
        c = pad.center()
        dr.vwire(2, c.x, c.y, y_track_a[cap.plus])
        dr.via(2, c.x, y_track_a[cap.plus])

    # TIES
    # substrate tie
    x_lo = min(capP_x + t.nm(bbP.left), minusP.left) - MARGIN
    x_hi = max(capN_x - t.nm(bbN.left), minusN.right) + MARGIN
    tie_w = t.snap_down(x_hi - x_lo) / 1000.0
    ptap, pport, pbb = tap.draw_tap(layout, "tie_sub", "p", tie_w, TIE_H)
    ptr = db.Trans(x_lo, tie_top - t.nm(pbb.top))
    top.insert(db.CellInstArray(ptap.cell_index(), ptr))
    pport = ptr * _nm_box(pport)
    for sx, sy in straps_vss:
        dr.vwire(1, sx, sy, pport.center().y)
    for pad in (minusP, minusN):
        c = pad.center()
        dr.vwire(1, c.x, c.y, pport.center().y)
    dr.label(1, "VSS", pport.center().x, pport.center().y, half=pport.height() // 2 // 5 * 5)

    # N-well tie
    p_lo = min(p.bbox.left for p in placed_p) - MARGIN
    p_hi = max(p.bbox.right for p in placed_p) + GAP // 2 + MARGIN
    ntap, nport, nbb = tap.draw_tap(layout, "tie_nwell", "n",
                                    t.snap_down(p_hi - p_lo) / 1000.0, TIE_H)
    ntr = db.Trans(p_lo, p_top + MARGIN - t.nm(nbb.bottom))
    top.insert(db.CellInstArray(ntap.cell_index(), ntr))
    nport = ntr * _nm_box(nport)
    for sx, sy in straps_vdd:
        dr.vwire(1, sx, sy, nport.center().y)
    dr.label(1, "VDD", nport.center().x, nport.center().y, half=nport.height() // 2 // 5 * 5)

    # one NWell over the PMOS row and its tie, NW.c beyond every P+ Activ
    act = db.Region()
    for p in placed_p:
        act.insert(p.bbox)
    nw = act.bbox().enlarged(t.nm(t.NW_C))
    nw += (ntr * _nm_box(nbb))
    dr.add(t.NWELL, nw)

    # PORT LABELS
    for net in LABELLED:
        lo, hi = spans[net]
        dr.label(3, net, (lo + hi) // 2 // 5 * 5, y_track_a[net])
    dr.write()
    return top


BUILDERS = {"integ": build_integ}


def write(outdir, names):
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in names:
        if name not in BUILDERS:
            raise SystemExit(f"no layout builder for cell '{name}'")
        layout = db.Layout()
        layout.dbu = t.DBU_UM
        BUILDERS[name](layout)
        path = out / f"{name}.gds"
        layout.write(str(path))
        paths.append(path)
    return paths


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: python3 -m batlad.layout.cells OUTDIR [CELL ...]")
    for p in write(sys.argv[1], sys.argv[2:] or list(BUILDERS)):
        print(p)
