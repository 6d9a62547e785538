import klayout.db as db

from batlad import circuits
from batlad.layout import geometry as geo
from batlad.layout import mim, mos, tap
from batlad.layout import route as r
from batlad.layout import tech as t

GAP = 1200            # space between device bounding boxes in a row (nm)
MARGIN = 700          # row edge to the nearest track, strip to the nearest shape (nm)
CAP_GAP = 2000        # capacitor to the nearest row (nm)
TIE_H = 0.5           # height of the tie strips (um)

# Mirror of a placed cell: "" none, "x" in x (M90), "y" in y (M0), "xy" both
TRANS = {"": db.Trans.R0, "x": db.Trans.M90, "y": db.Trans.M0, "xy": db.Trans.R180}


def moved(b, mirror, dx, dy):
    x1, y1, x2, y2 = b
    if "x" in mirror:
        x1, x2 = -x2, -x1
    if "y" in mirror:
        y1, y2 = -y2, -y1
    return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


def _cx(b):
    return (b[0] + b[2]) / 2


def _cy(b):
    return (b[1] + b[3]) / 2


def _union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def _inner_y(bar, centre_y):
    """y of a via pad on a bar, flush with the bar's edge nearer centre_y.

    The pad then sticks out only away from the device's middle."""
    if centre_y > _cy(bar):
        return bar[3] - r.PAD // 2
    return bar[1] + r.PAD // 2


def row_order(devs, kind):
    """One row, left to right: the P half, the shared bias devices, then the
    N half mirrored."""
    row = [m for m in devs if m.kind == kind]
    by_half = {h: [m for m in row if circuits.half(m.name) == h] for h in ("P", "", "N")}
    return by_half["P"] + by_half[""] + by_half["N"][::-1]


class Placed:
    """A placed primitive: its device, geometry, mirror and offset, and its
    bounding box and ports in nm of the top cell."""

    def __init__(self, dev, geom, mirror, dx, dy, key=None):
        self.dev, self.geom, self.mirror, self.dx, self.dy, self.key = dev, geom, mirror, dx, dy, key
        self.bbox = moved(geom["bbox"], mirror, dx, dy)
        self.ports = {k: moved(v, mirror, dx, dy) for k, v in geom.items() if k != "bbox"}


def _row(devs, x0):
    out, x = [], x0
    for m in devs:
        g = geo.mos_geometry(m.kind, m.w_um, m.l_um, m.nf)
        out.append((m, g, x - g["bbox"][0]))
        x += g["bbox"][2] - g["bbox"][0] + GAP
    return out


def _width(devs):
    boxes = [geo.mos_geometry(m.kind, m.w_um, m.l_um, m.nf)["bbox"] for m in devs]
    return sum(b[2] - b[0] for b in boxes) + GAP * (len(devs) - 1)


def _spans(stubs, channel, extra=()):
    spans = {}
    for net, sx, _, ch, _ in stubs:
        if ch == channel:
            lo, hi = spans.get(net, (sx, sx))
            spans[net] = (min(lo, sx), max(hi, sx))
    for net, sx in extra:
        lo, hi = spans.get(net, (sx, sx))
        spans[net] = (min(lo, sx), max(hi, sx))
    return spans


def plan_integ(ports, devs, caps, labels=True):
    """Places integ from the primitives' arithmetic geometry and draws its
    wires, in nm. build_integ draws the plan; the area model measures it.
    Without labels the cell is a part of a larger one, whose own labels
    name the nets.

    From the bottom up: substrate tie, channel B, NMOS row, channel A, PMOS
    row, channel C, N-well tie. Channel A holds the Metal3 tracks of the
    nets at gates and of every port, channels B and C those of the nets
    inside each row's stacks (an off-rail source and the drain below it).
    Each cint stands beside the rows, hung from the tie of its minus plate's
    rail, with its top plate towards them."""
    dr = r.Drawer()
    rows = {k: row_order(devs, k) for k in ("n", "p")}
    inner = {k: {m.s for m in rows[k] if m.s != circuits.RAIL[k]} for k in rows}
    gates = {m.g for m in devs}
    if gates & (inner["n"] | inner["p"]):
        raise ValueError(f"integ layout: nets {sorted(gates & (inner['n'] | inner['p']))} "
                         "are gates and stack middles at once")

    # ROWS, x
    width = max(_width(rows["n"]), _width(rows["p"]))
    x0 = {k: t.snap_down((width - _width(rows[k])) // 2) for k in rows}
    row_x = {k: _row(rows[k], x0[k]) for k in rows}

    # NMOS ROW
    # Activ bottom at y = 0, gates towards channel A
    placed_n = [Placed(m, g, "", dx, 0) for m, g, dx in row_x["n"]]
    n_top = max(p.bbox[3] for p in placed_n)
    n_bot = min(p.bbox[1] for p in placed_n)

    # STUBS
    # Each stub is (net, x, y_from, channel, kind). NMOS stubs run on Metal2
    # and land by Via2, PMOS stubs into channel A on Metal4 and land by
    # Via3, so stubs of the two rows never meet. kind: "m2" (Via1 at a
    # Metal1 port, Metal2 stub), "m2bar" (Metal2 port), "m4m1" (Metal1 port,
    # stack to Metal4), "m4m2" (Metal2 port). Sources on a rail reach its tie
    # on Metal1 straps.
    stubs, straps = [], {"VSS": [], "VDD": []}

    def row_stubs(placed, kind, mid, outer, gate_kind, drain_kind_a):
        for p in placed:
            m = p.dev
            g, d, s = p.ports["G"], p.ports["D"], p.ports["S"]
            stubs.append((m.g, _cx(g), _inner_y(g, mid), "A", gate_kind))

            # the drain comes on Metal2 into the gap right of the device, so
            # a device's gate and drain stubs never share a column
            gx = p.bbox[2] + GAP // 2
            dy = _cy(d)
            dr.hwire(2, dy, d[2] - r.PAD // 2, gx, width=d[3] - d[1])
            if m.d in inner[kind]:
                stubs.append((m.d, gx, dy, outer, "m2bar"))
            else:
                stubs.append((m.d, gx, dy, "A", drain_kind_a))

            sx = s[0] + r.WIRE // 2
            if m.s == circuits.RAIL[kind]:
                straps[m.s].append((sx, _inner_y(s, mid)))
            else:
                stubs.append((m.s, sx, _inner_y(s, mid), outer, "m2"))

    row_stubs(placed_n, "n", (n_top + n_bot) / 2, "B", "m2", "m2bar")

    # CAPACITORS, x
    # mirrored in x on the right, and in y where they hang from the N-well tie
    rail = {c.minus for c in caps}
    if len(rail) != 1 or not rail <= {"VSS", "VDD"}:
        raise ValueError(f"integ layout: capacitors' minus plates must share one rail, got {sorted(rail)}")
    cap_rail = rail.pop()
    flip = "y" if cap_rail == "VDD" else ""
    by_cap = {c.name: c for c in caps}
    cP, cN = by_cap["cintP"], by_cap["cintN"]
    gP, gN = geo.cmim_geometry(cP.w_um, cP.l_um), geo.cmim_geometry(cN.w_um, cN.l_um)
    capP_dx = -CAP_GAP - gP["bbox"][2]
    capN_dx = width + CAP_GAP + gN["bbox"][2]
    plusP_x = _cx(moved(gP["PLUS"], flip, capP_dx, 0))
    plusN_x = _cx(moved(gN["PLUS"], "x" + flip, capN_dx, 0))

    # PMOS ROW, x and stub columns
    # mirrored in y, gates towards channel A and sources towards the tie;
    # placed at y 0 first, since the spans need only x
    probe = [Placed(m, g, "y", dx, 0) for m, g, dx in row_x["p"]]
    p_columns = []
    for p in probe:
        p_columns.append((p.dev.g, _cx(p.ports["G"])))
        if p.dev.d not in inner["p"]:
            p_columns.append((p.dev.d, p.bbox[2] + GAP // 2))

    # CHANNEL A
    spans_a = _spans(stubs, "A", p_columns + [(cP.plus, plusP_x), (cN.plus, plusN_x)])
    tracks_a = r.pack_tracks(spans_a)
    n_a = max(tracks_a.values()) + 1
    ya0 = n_top + MARGIN
    track_y = {("A", net): ya0 + i * r.TRACK_PITCH for net, i in tracks_a.items()}

    # CHANNEL B
    spans_b = _spans(stubs, "B")
    tracks_b = r.pack_tracks(spans_b)
    n_b = max(tracks_b.values()) + 1 if tracks_b else 0
    yb0 = n_bot - MARGIN
    track_y.update({("B", net): yb0 - i * r.TRACK_PITCH for net, i in tracks_b.items()})

    # PMOS ROW
    p_base = ya0 + (n_a - 1) * r.TRACK_PITCH + MARGIN
    placed_p = [Placed(m, g, "y", dx, p_base + g["bbox"][3]) for m, g, dx in row_x["p"]]
    p_top = max(p.bbox[3] for p in placed_p)
    row_stubs(placed_p, "p", (p_base + p_top) / 2, "C", "m4m1", "m4m2")

    # CHANNEL C
    spans_c = _spans(stubs, "C")
    tracks_c = r.pack_tracks(spans_c)
    n_c = max(tracks_c.values()) + 1 if tracks_c else 0
    yc0 = p_top + MARGIN
    track_y.update({("C", net): yc0 + i * r.TRACK_PITCH for net, i in tracks_c.items()})

    # STUB WIRES
    for net, sx, sy, ch, kind in stubs:
        ty = track_y[(ch, net)]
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
    for ch, spans in (("A", spans_a), ("B", spans_b), ("C", spans_c)):
        for net, (lo, hi) in spans.items():
            dr.hwire(3, track_y[(ch, net)], lo, hi)

    # TIES
    # The tie of the capacitors' rail spans them, the other its own row.
    h_tie = t.nm(TIE_H)
    low = yb0 - (n_b - 1) * r.TRACK_PITCH if n_b else n_bot
    high = yc0 + (n_c - 1) * r.TRACK_PITCH if n_c else p_top
    placed_caps = []

    def cap_at(dy):
        return [Placed(cP, gP, flip, capP_dx, dy), Placed(cN, gN, "x" + flip, capN_dx, dy)]

    def row_span(placed):
        return (min(p.bbox[0] for p in placed) - MARGIN,
                max(p.bbox[2] for p in placed) + GAP // 2 + MARGIN)

    def caps_span(placed):
        # the drawn MINUS pads sit inside each capacitor's box
        bb = _union([p.bbox for p in placed])
        return bb[0] - MARGIN, bb[2] + MARGIN

    ties = {}
    if cap_rail == "VSS":
        tie_top = low - MARGIN
        placed_caps = cap_at(tie_top + MARGIN - min(gP["bbox"][1], gN["bbox"][1]))
        ties["VSS"] = ("p", caps_span(placed_caps + placed_n), tie_top, "top")
        ties["VDD"] = ("n", row_span(placed_p), high + MARGIN, "bottom")
    else:
        tie_bottom = high + MARGIN
        placed_caps = cap_at(tie_bottom - MARGIN + min(gP["bbox"][1], gN["bbox"][1]))
        ties["VDD"] = ("n", caps_span(placed_caps + placed_p), tie_bottom, "bottom")
        ties["VSS"] = ("p", row_span(placed_n), low - MARGIN, "top")

    placed_ties = {}
    for net, (kind, (lo, hi), y, edge) in ties.items():
        w = t.snap_down(hi - lo)
        g = geo.tap_geometry(kind, w, h_tie)
        dy = y - g["bbox"][3] if edge == "top" else y - g["bbox"][1]
        placed_ties[net] = Placed(None, g, "", lo, dy, key=(kind, w, h_tie))

    # RAIL STRAPS AND CAPACITOR WIRES
    for net, points in straps.items():
        port_y = _cy(placed_ties[net].ports["port"])
        for sx, sy in points:
            dr.vwire(1, sx, sy, port_y)
    for p in placed_caps:
        plus, minus = p.ports["PLUS"], p.ports["MINUS"]
        dr.vwire(2, _cx(plus), _cy(plus), track_y[("A", p.dev.plus)])
        dr.via(2, _cx(plus), track_y[("A", p.dev.plus)])
        dr.vwire(1, _cx(minus), _cy(minus), _cy(placed_ties[cap_rail].ports["port"]))

    # NWELL
    # one NWell over the PMOS row and on into its tie, NW.c beyond every
    # P+ Activ; the tie's own NWell covers the rest of the strip
    p_box = _union([p.bbox for p in placed_p])
    ntie = placed_ties["VDD"].bbox
    dr.add(t.NWELL, (p_box[0] - t.nm(t.NW_C), p_box[1] - t.nm(t.NW_C),
                     p_box[2] + t.nm(t.NW_C), max(p_box[3] + t.nm(t.NW_C), ntie[3])))

    # PORT LABELS
    port_tracks = {net: (track_y[("A", net)],) + spans_a[net] for net in ports if net not in ("VDD", "VSS")}
    if labels:
        for net, p in placed_ties.items():
            port = p.ports["port"]
            dr.label(1, net, _cx(port) // 5 * 5, _cy(port), half=(port[3] - port[1]) // 2 // 5 * 5)
        for net, (y, lo, hi) in port_tracks.items():
            dr.label(3, net, (lo + hi) // 2 // 5 * 5, y)

    cells = placed_n + placed_p + placed_caps + list(placed_ties.values())
    bbox = _union([p.bbox for p in cells] + [dr.bbox()])
    return {"drawer": dr, "mos": placed_n + placed_p, "caps": placed_caps, "ties": placed_ties,
            "bbox": bbox, "tracks": {"A": n_a, "B": n_b, "C": n_c}, "port_tracks": port_tracks,
            "metal4_nets": {sx: net for net, sx, _, _, kind in stubs if kind.startswith("m4")},
            "row_um": {k: _width(rows[k]) / 1000.0 for k in rows}}


def build_integ(layout, design=None, name="integ", entry="integ", labels=True, prims=None):
    """Draws integ from the design's entry of that name into a new cell.
    prims holds the primitive cells already drawn in this layout, by size,
    so that the integrators of a core share them."""
    ports, devs, caps = circuits.integ(design, entry)
    plan = plan_integ(ports, devs, caps, labels)
    top = layout.create_cell(name)
    prims = {} if prims is None else prims

    def insert(key, draw, p):
        if key not in prims:
            prims[key] = draw()
        top.insert(db.CellInstArray(prims[key].cell_index(),
                                    db.Trans(TRANS[p.mirror], db.Vector(int(p.dx), int(p.dy)))))

    for p in plan["mos"]:
        m = p.dev
        cname = f"{m.model}_w{m.w_um:g}_l{m.l_um:g}_nf{m.nf}".replace(".", "p")
        insert((m.kind, m.w_um, m.l_um, m.nf),
               lambda: mos.draw_mos(layout, cname, m.kind, m.w_um, m.l_um, m.nf, well=False)[0], p)
    for p in plan["caps"]:
        c = p.dev
        cname = f"cap_cmim_w{c.w_um:g}_l{c.l_um:g}".replace(".", "p") + f"_{c.name}"
        insert(("cap", c.name, c.w_um, c.l_um), lambda: mim.draw_cmim(layout, cname, c.w_um, c.l_um)[0], p)
    for net, p in plan["ties"].items():
        kind, w, h = p.key
        cname = f"tie_{'sub' if kind == 'p' else 'nwell'}_w{w / 1000.0:g}".replace(".", "p")
        insert(("tie", kind, w, h), lambda: tap.draw_tap(layout, cname, kind, w / 1000.0, h / 1000.0)[0], p)
    plan["drawer"].write(layout, top)
    return top
