import klayout.db as db

from batlad.layout import tech as t

_C = t.nm(t.CNT_A)
_CE = t.nm(t.CNT_C)
_M1_END = t.nm(t.M1_C1)
TAP_MIN = t.CNT_A + 2 * t.CNT_C   # Activ side that holds one contact (um)


def _line(length, spacing):
    n = max(1, (length - 2 * _CE + spacing) // (_C + spacing))
    arr = n * _C + (n - 1) * spacing
    x0 = t.snap_down((length - arr) // 2)
    return [x0 + k * (_C + spacing) for k in range(n)]


def _grow_area(box, min_side, min_area_nm2):
    def widen(lo, hi, length):
        if hi - lo >= length:
            return lo, hi
        extra = t.snap_up(length - (hi - lo))
        left = t.snap_down(extra // 2)
        return lo - left, hi + extra - left
    x1, x2 = widen(box.left, box.right, min_side)
    y1, y2 = widen(box.bottom, box.top, min_side)
    while (x2 - x1) * (y2 - y1) < min_area_nm2:
        x1, x2 = x1 - t.GRID_NM, x2 + t.GRID_NM
        y1, y2 = y1 - t.GRID_NM, y2 + t.GRID_NM
    return db.Box(x1, y1, x2, y2)


def tap_plan(kind, w_um, h_um):
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be 'n' (N-well tie) or 'p' (substrate tie), got {kind!r}")
    w = t.size_nm("w_um", w_um, TAP_MIN, "tie width (one contact)")
    h = t.size_nm("h_um", h_um, TAP_MIN, "tie height (one contact)")
    if w * h < t.ACT_D * 1e6 - 0.5:
        raise ValueError(f"tie Activ {w / 1000} x {h / 1000} um is under the kit's "
                         f"minimum Activ area of {t.ACT_D} um2 (Act.d)")

    # Activ and contacts
    xs = _line(w, t.nm(t.CNT_B))
    ys = _line(h, t.nm(t.CNT_B))
    if len(xs) > 4 and len(ys) > 4:          # Cnt.b1, needed in one direction
        xs = _line(w, t.nm(t.CNT_B1))
    act = db.Box(0, 0, w, h)
    shapes = {t.ACTIV: [act], t.CONT: [], t.METAL1: [], t.PSD: [], t.NWELL: []}
    for x in xs:
        for y in ys:
            shapes[t.CONT].append(db.Box(x, y, x + _C, y + _C))

    # Metal1 over the contacts
    m1 = db.Box(xs[0] - _M1_END, ys[0] - _M1_END, xs[-1] + _C + _M1_END, ys[-1] + _C + _M1_END)
    m1 = _grow_area(m1, t.nm(t.M1_A), int(round(t.M1_D * 1e6)))               # M1.a, M1.d
    shapes[t.METAL1].append(m1)

    # substrate tie in pSD, or N-well tie in an NWell
    # The N-well tie gets no implant layer, since N+ Activ is Activ outside pSD
    # ("SG13G2 Layout Rules", section 4.2).
    if kind == "p":
        psd = act.enlarged(max(t.nm(t.PSD_C1), t.nm(t.CNT_G2) - _CE))          # pSD.c1, Cnt.g2
        shapes[t.PSD].append(_grow_area(psd, t.nm(t.PSD_A), int(round(t.PSD_K * 1e6))))
    else:
        shapes[t.NWELL].append(_grow_area(act.enlarged(t.nm(t.NW_E)), t.nm(t.NW_A), 0))
    return shapes, m1


def draw_tap(layout, name, kind, w_um, h_um):
    """Returns (cell, port, bbox) in um, with the origin at the lower-left
    corner of the Activ. The port is the Metal1 box."""
    t.check_layout(layout)
    shapes, m1 = tap_plan(kind, w_um, h_um)
    cell = layout.create_cell(name)
    for (ln, dt), boxes in shapes.items():
        li = layout.layer(ln, dt)
        for b in boxes:
            cell.shapes(li).insert(b)
    return cell, m1.to_dtype(layout.dbu), cell.dbbox()
