import numbers

import klayout.db as db

from batlad.layout import tech as t

# DERIVED SPACINGS (nm)
_C = t.nm(t.CNT_A)
_CS = t.nm(t.CNT_B)
_CE = t.nm(t.CNT_C)
_M1_COL = 260                 # Metal1 column width: Via1 plus 2 x 35 nm (>= V1.c)
_M1_END = t.nm(t.M1_C1)       # Metal1 endcap over Cont (M1.c1), also over Via1 (V1.c1)
_M1_SP = t.nm(t.M1_E)         # Metal1 space kept between columns, bars and bars
_V1 = t.nm(t.V1_A)
_M2_BAR = _V1 + 2 * 55        # Metal2 drain bar height: Via1 plus 55 nm each side
_M2_END = t.nm(t.MN_C1)       # Metal2 endcap over Via1 (M2.c1)
_CONT_PAD = _C + 2 * _CE      # Activ needed around one contact (Cnt.a + 2 Cnt.c)


def _box(x1, y1, x2, y2):
    return db.Box(int(x1), int(y1), int(x2), int(y2))


def _min_area_len(area_um2, other_nm):
    return t.snap_up(-(-int(round(area_um2 * 1e6)) // other_nm))


def _grow_to(lo, hi, length):
    if hi - lo >= length:
        return lo, hi
    extra = length - (hi - lo)
    left = t.snap_down(extra // 2)
    return lo - left, hi + (extra - left)


def _check_nf(nf):
    if isinstance(nf, bool) or not isinstance(nf, numbers.Integral):
        raise ValueError(f"nf must be a whole number of fingers, got {nf!r}")
    if nf < 1:
        raise ValueError(f"nf must be at least 1, got {nf}")
    return int(nf)


def mos_plan(kind, w_um, l_um, nf, well=True):
    """Shapes {layer: [db.Box]} and ports {"S", "D", "G"}, both in nm, with x
    along the channel length and y along the finger width."""
    if kind not in t.MODEL:
        raise ValueError(f"kind must be 'n' or 'p', got {kind!r}")
    w = t.size_nm("w_um", w_um, t.W_MIN, "finger width")
    l = t.size_nm("l_um", l_um, t.L_MIN[kind], f"channel length of {t.MODEL[kind]}")
    nf = _check_nf(nf)

    # A finger narrower than one contact with its Activ enclosure (0.30 um)
    # gets Activ pads around its contacts (dog bone), kept Gat.d from the poly.
    dog = w < _CONT_PAD
    w_act = max(w, _CONT_PAD)                     # Activ height at the contacts
    y_ch = t.snap_down((w_act - w) // 2)          # channel bottom
    # contact to gate: Cnt.f, or with dog-bone pads Gat.d + Cnt.c
    cg = max(t.nm(t.CNT_F), t.nm(t.GAT_D) + _CE) if dog else t.nm(t.CNT_F)
    pitch = _C + 2 * cg + l
    x_act = 2 * _CE + _C + nf * pitch

    shapes = {k: [] for k in (t.ACTIV, t.GATPOLY, t.CONT, t.METAL1, t.VIA1, t.METAL2,
                              t.PSD, t.NWELL)}

    # Activ
    shapes[t.ACTIV].append(_box(0, y_ch, x_act, y_ch + w))
    cont_x = [_CE + i * pitch for i in range(nf + 1)]       # left edge of each column
    if dog:
        for cx in cont_x:
            shapes[t.ACTIV].append(_box(cx - _CE, 0, cx + _C + _CE, w_act))

    # contacts in every strip
    n_c = max(1, (w_act - 2 * _CE + _CS) // (_C + _CS))
    arr = n_c * _C + (n_c - 1) * _CS
    cy0 = t.snap_down((w_act - arr) // 2)
    cont_y = [cy0 + k * (_C + _CS) for k in range(n_c)]
    for cx in cont_x:
        for cy in cont_y:
            shapes[t.CONT].append(_box(cx, cy, cx + _C, cy + _C))

    # Metal1 columns, one Via1 on each drain
    vy = t.snap_down((w_act - _V1) // 2)
    col_lo = cont_y[0] - _M1_END
    col_hi = cont_y[-1] + _C + _M1_END
    d_lo = min(col_lo, vy - _M1_END)
    d_hi = max(col_hi, vy + _V1 + _M1_END)
    col_len = _min_area_len(t.M1_D, _M1_COL)                  # M1.d
    col_lo, col_hi = _grow_to(col_lo, col_hi, col_len)
    d_lo, d_hi = _grow_to(d_lo, d_hi, col_len)
    m1_off = (_M1_COL - _C) // 2
    src = cont_x[0::2]                  # strips 0, 2, ...
    drn = cont_x[1::2]                  # strips 1, 3, ...

    # source bar below the Activ, clear of the drain columns' lower ends
    s_hi = min(d_lo, col_lo) - _M1_SP
    s_lo = s_hi - _M1_COL
    for cx in src:
        shapes[t.METAL1].append(_box(cx - m1_off, s_lo, cx + _C + m1_off, col_hi))
    s_bar = _box(src[0] - m1_off, s_lo, src[-1] + _C + m1_off, s_hi)
    shapes[t.METAL1].append(s_bar)
    for cx in drn:
        shapes[t.METAL1].append(_box(cx - m1_off, d_lo, cx + _C + m1_off, d_hi))
        vx = cx + (_C - _V1) // 2
        shapes[t.VIA1].append(_box(vx, vy, vx + _V1, vy + _V1))

    # Metal2 drain bar over the Activ
    vx_first = drn[0] + (_C - _V1) // 2
    vx_last = drn[-1] + (_C - _V1) // 2 + _V1
    m2_lo, m2_hi = _grow_to(vx_first - _M2_END, vx_last + _M2_END,
                            _min_area_len(t.MN_D, _M2_BAR))           # M2.d
    m2y = vy + (_V1 - _M2_BAR) // 2
    d_bar = _box(m2_lo, m2y, m2_hi, m2y + _M2_BAR)
    shapes[t.METAL2].append(d_bar)

    # GatPoly fingers and strap above the Activ
    col_top = max(col_hi, d_hi)
    g_bar_lo = col_top + _M1_SP                                # Metal1 gate bar bottom
    strap_lo = max(y_ch + w + t.nm(t.GAT_C),                   # Gat.c end cap
                   w_act + t.nm(t.GAT_D),                      # Gat.d
                   w_act + t.nm(t.CNT_E) - t.nm(t.CNT_D),      # Cnt.e
                   g_bar_lo + _M1_END - t.nm(t.CNT_D))         # Metal1 space below
    strap_hi = strap_lo + _C + 2 * t.nm(t.CNT_D)
    gx = [_CE + _C + cg + i * pitch for i in range(nf)]
    for x in gx:
        shapes[t.GATPOLY].append(_box(x, y_ch - t.nm(t.GAT_C), x + l, strap_hi))
    sx_lo, sx_hi = _grow_to(gx[0], gx[-1] + l, _C + 2 * t.nm(t.CNT_D))
    shapes[t.GATPOLY].append(_box(sx_lo, strap_lo, sx_hi, strap_hi))
    span = sx_hi - sx_lo - 2 * t.nm(t.CNT_D)
    n_g = max(1, (span + _CS) // (_C + _CS))
    garr = n_g * _C + (n_g - 1) * _CS
    gx0 = sx_lo + t.nm(t.CNT_D) + t.snap_down((span - garr) // 2)
    gcy = strap_lo + t.nm(t.CNT_D)
    for k in range(n_g):
        x = gx0 + k * (_C + _CS)
        shapes[t.CONT].append(_box(x, gcy, x + _C, gcy + _C))
    gb_lo, gb_hi = _grow_to(gx0 - _M1_END, gx0 + garr + _M1_END,
                            _min_area_len(t.M1_D, _C + 2 * _M1_END))  # M1.d
    g_bar = _box(gb_lo, gcy - _M1_END, gb_hi, gcy + _C + _M1_END)
    shapes[t.METAL1].append(g_bar)

    # implants and well
    # An NMOS gets no implant layer, since N+ Activ is Activ outside pSD
    # ("SG13G2 Layout Rules", section 4.2).
    act_bb = _box(0, 0, x_act, w_act)
    if kind == "p":
        shapes[t.PSD].append(act_bb.enlarged(max(t.nm(t.PSD_I), t.nm(t.PSD_C))))
        if well:
            shapes[t.NWELL].append(act_bb.enlarged(t.nm(t.NW_C)))

    ports = {"S": s_bar, "D": d_bar, "G": g_bar}
    return shapes, ports


def draw_mos(layout, name, kind, w_um, l_um, nf, well=True):
    """w_um is the width of one finger, so the total W is nf * w_um.

    Returns (cell, ports, bbox) in um, with the origin at the lower-left corner
    of the Activ's bounding box. The gate bar G is above the Activ on Metal1, the source bar S
    below it on Metal1, the drain bar D across it on Metal2. No body tie is
    drawn, and well=False leaves a PMOS's NWell to the caller.
    """
    t.check_layout(layout)
    shapes, ports = mos_plan(kind, w_um, l_um, nf, well)
    cell = layout.create_cell(name)
    for (ln, dt), boxes in shapes.items():
        if not boxes:
            continue
        li = layout.layer(ln, dt)
        region = db.Region()
        for b in boxes:
            region.insert(b)
        cell.shapes(li).insert(region.merged())
    dports = {k: b.to_dtype(layout.dbu) for k, b in ports.items()}
    return cell, dports, cell.dbbox()
