import functools
import math
import numbers

import klayout.db as db

from batlad.layout import mos, tap
from batlad.layout import mim as mim_mod
from batlad.layout import tech as t


# SIZES
# Boxes are (x1, y1, x2, y2) in nm. A size off the 5 nm grid, which the
# layout refuses, is kept as a float and goes through the same arithmetic,
# so the sizer may pass any size; on the grid the boxes are the drawn ones.
def _size(name, v_um, minimum_um):
    if isinstance(v_um, bool) or not isinstance(v_um, numbers.Real) or not math.isfinite(v_um) or v_um <= 0:
        raise ValueError(f"{name} must be a finite positive number in um, got {v_um!r}")
    v = float(v_um) * 1000.0
    if v < t.nm(minimum_um) - 1e-6:
        raise ValueError(f"{name} = {v_um} um is under the kit's minimum of {minimum_um} um")
    n = round(v)
    return n if abs(v - n) < 1e-6 else v


def _union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def _enlarged(b, e):
    return (b[0] - e, b[1] - e, b[2] + e, b[3] + e)


def _moved(b, dx, dy):
    return (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)


def _um2(b):
    return (b[2] - b[0]) * (b[3] - b[1]) * 1e-6


# MOS
@functools.lru_cache(maxsize=4096)
def mos_geometry(kind, w_um, l_um, nf):
    """Bounding box and ports (gate bar G, drain bar D, source bar S) of
    mos.draw_mos's cell, in nm from the Activ's lower-left corner."""
    if kind not in t.MODEL:
        raise ValueError(f"kind must be 'n' or 'p', got {kind!r}")
    if isinstance(nf, bool) or not isinstance(nf, numbers.Integral) or nf < 1:
        raise ValueError(f"nf must be a whole number of fingers from 1, got {nf!r}")
    w = _size("w_um", w_um, t.W_MIN)
    l = _size("l_um", l_um, t.L_MIN[kind])
    c, cs, ce, end = mos._C, mos._CS, mos._CE, mos._M1_END
    cnt_d = t.nm(t.CNT_D)

    # Activ and finger pitch
    dog = w < mos._CONT_PAD
    w_act = max(w, mos._CONT_PAD)
    y_ch = t.snap_down((w_act - w) // 2)
    cg = max(t.nm(t.CNT_F), t.nm(t.GAT_D) + ce) if dog else t.nm(t.CNT_F)
    pitch = c + 2 * cg + l
    x_act = 2 * ce + c + nf * pitch
    boxes = [(0, 0, x_act, w_act)]

    # contact column and Metal1 columns
    n_c = max(1, (w_act - 2 * ce + cs) // (c + cs))
    cy0 = t.snap_down((w_act - (n_c * c + (n_c - 1) * cs)) // 2)
    cy1 = cy0 + n_c * c + (n_c - 1) * cs
    vy = t.snap_down((w_act - mos._V1) // 2)
    col_lo, col_hi = cy0 - end, cy1 + end
    d_lo, d_hi = min(col_lo, vy - end), max(col_hi, vy + mos._V1 + end)
    col_len = mos._min_area_len(t.M1_D, mos._M1_COL)
    col_lo, col_hi = mos._grow_to(col_lo, col_hi, col_len)
    d_lo, d_hi = mos._grow_to(d_lo, d_hi, col_len)
    m1_off = (mos._M1_COL - c) // 2
    s_hi = min(d_lo, col_lo) - mos._M1_SP
    s_lo = s_hi - mos._M1_COL
    last_src = ce + 2 * (nf // 2) * pitch
    first_drn, last_drn = ce + pitch, ce + (nf if nf % 2 else nf - 1) * pitch
    boxes.append((ce - m1_off, s_lo, last_src + c + m1_off, col_hi))
    boxes.append((first_drn - m1_off, d_lo, last_drn + c + m1_off, d_hi))
    s_bar = (ce - m1_off, s_lo, last_src + c + m1_off, s_hi)

    # Metal2 drain bar
    m2_lo, m2_hi = mos._grow_to(first_drn + (c - mos._V1) // 2 - mos._M2_END,
                                last_drn + (c - mos._V1) // 2 + mos._V1 + mos._M2_END,
                                mos._min_area_len(t.MN_D, mos._M2_BAR))
    m2y = vy + (mos._V1 - mos._M2_BAR) // 2
    d_bar = (m2_lo, m2y, m2_hi, m2y + mos._M2_BAR)
    boxes.append(d_bar)

    # GatPoly and Metal1 gate bar
    g_bar_lo = max(col_hi, d_hi) + mos._M1_SP
    strap_lo = max(y_ch + w + t.nm(t.GAT_C), w_act + t.nm(t.GAT_D),
                   w_act + t.nm(t.CNT_E) - cnt_d, g_bar_lo + end - cnt_d)
    strap_hi = strap_lo + c + 2 * cnt_d
    gx0 = ce + c + cg
    gx1 = gx0 + (nf - 1) * pitch + l
    sx_lo, sx_hi = mos._grow_to(gx0, gx1, c + 2 * cnt_d)
    boxes.append((min(gx0, sx_lo), y_ch - t.nm(t.GAT_C), max(gx1, sx_hi), strap_hi))
    span = sx_hi - sx_lo - 2 * cnt_d
    n_g = max(1, (span + cs) // (c + cs))
    garr = n_g * c + (n_g - 1) * cs
    gcx = sx_lo + cnt_d + t.snap_down((span - garr) // 2)
    gb_lo, gb_hi = mos._grow_to(gcx - end, gcx + garr + end, mos._min_area_len(t.M1_D, c + 2 * end))
    gcy = strap_lo + cnt_d
    g_bar = (gb_lo, gcy - end, gb_hi, gcy + c + end)
    boxes.append(g_bar)

    # pSD of a PMOS
    if kind == "p":
        boxes.append(_enlarged((0, 0, x_act, w_act), max(t.nm(t.PSD_I), t.nm(t.PSD_C))))
    return {"bbox": _union(boxes), "G": g_bar, "D": d_bar, "S": s_bar}


def mos_area_um2(kind, w_um, l_um, nf):
    return _um2(mos_geometry(kind, w_um, l_um, nf)["bbox"])


# CAP_CMIM
def _array_ends(lo, hi, size, space, enc):
    span = hi - lo - 2 * enc
    n = max(1, (span + space) // (size + space))
    x0 = lo + enc + t.snap_down((span - (n * size + (n - 1) * space)) // 2)
    return x0, x0 + (n - 1) * (size + space)


@functools.lru_cache(maxsize=1024)
def cmim_geometry(w_um, l_um):
    """Bounding box and the PLUS and MINUS pads of mim.draw_cmim's cell, in
    nm from the MIM's lower-left corner."""
    w = _size("w_um", w_um, t.MIM_A)
    l = _size("l_um", l_um, t.MIM_A)
    if w * l * 1e-6 < t.MIM_F - 1e-9 or w * l * 1e-6 > t.MIM_G + 1e-9:
        raise ValueError(f"MIM area {w * l * 1e-6:.4f} um2 is outside the kit's {t.MIM_F} to {t.MIM_G} um2")
    pad, tv, tv_d, tm_min = mim_mod._PAD, mim_mod._TV, t.nm(t.TV1_D), t.nm(t.TM1_A)

    # Metal5 plate and TopMetal1 plate
    m5 = _enlarged((0, 0, w, l), t.nm(t.MIM_C))
    vx = _array_ends(0, w, tv, t.nm(t.VMIM_B), t.nm(t.MIM_D))
    vy = _array_ends(0, l, tv, t.nm(t.VMIM_B), t.nm(t.MIM_D))
    tm = [vx[0] - tv_d, vy[0] - tv_d, vx[1] + tv + tv_d, vy[1] + tv + tv_d]
    for lo, hi in ((0, 2), (1, 3)):
        if tm[hi] - tm[lo] < tm_min:
            extra = tm_min - (tm[hi] - tm[lo])
            tm[lo] -= t.snap_down(extra // 2)
            tm[hi] = tm[lo] + tm_min

    # MINUS pad left, PLUS island and TopMetal1 strip right
    minus = (m5[0] - pad, m5[1], m5[0], m5[1] + pad)
    ix0 = m5[2] + mim_mod._M5_GAP
    iy0 = t.snap_down(l // 2 - pad // 2)
    plus = (ix0, iy0, ix0 + pad, iy0 + pad)
    tvx = ix0 + (pad - tv) // 2
    tvy = iy0 + (pad - tv) // 2
    sy0 = t.snap_down(tvy + tv // 2 - tm_min // 2)
    strip = (tm[0], sy0, tvx + tv + tv_d, sy0 + tm_min)
    bbox = _union([m5, tuple(tm), minus, plus, strip])
    return {"bbox": bbox, "MINUS": minus, "PLUS": plus}


def cmim_area_um2(w_um, l_um):
    """Footprint with the Metal5 enclosure, the pads and the island."""
    return _um2(cmim_geometry(w_um, l_um)["bbox"])


def mim_plate_um2(w_um, l_um):
    return w_um * l_um


# TIE STRIPS
def _grow_area(b, min_side, min_area_nm2):
    g = tap._grow_area(db.Box(*b), min_side, min_area_nm2)
    return (g.left, g.bottom, g.right, g.top)


def _line_ends(length, spacing):
    n = max(1, (length - 2 * tap._CE + spacing) // (tap._C + spacing))
    x0 = t.snap_down((length - (n * tap._C + (n - 1) * spacing)) // 2)
    return n, x0, x0 + (n - 1) * (tap._C + spacing)


def tap_geometry(kind, w_nm, h_nm):
    """Bounding box and Metal1 port of tap.draw_tap's cell in nm from the
    Activ's lower-left corner."""
    act = (0, 0, w_nm, h_nm)
    nx, x0, x1 = _line_ends(w_nm, t.nm(t.CNT_B))
    ny, y0, y1 = _line_ends(h_nm, t.nm(t.CNT_B))
    if nx > 4 and ny > 4:
        nx, x0, x1 = _line_ends(w_nm, t.nm(t.CNT_B1))
    end = tap._M1_END
    m1 = _grow_area((x0 - end, y0 - end, x1 + tap._C + end, y1 + tap._C + end),
                    t.nm(t.M1_A), int(round(t.M1_D * 1e6)))
    if kind == "p":
        psd = _enlarged(act, max(t.nm(t.PSD_C1), t.nm(t.CNT_G2) - tap._CE))
        implant = _grow_area(psd, t.nm(t.PSD_A), int(round(t.PSD_K * 1e6)))
    else:
        implant = _grow_area(_enlarged(act, t.nm(t.NW_E)), t.nm(t.NW_A), 0)
    return {"bbox": _union([act, m1, implant]), "port": m1}


def tap_area_um2(kind, w_um, h_um):
    w, h = _size("w_um", w_um, tap.TAP_MIN), _size("h_um", h_um, tap.TAP_MIN)
    return _um2(tap_geometry(kind, w, h)["bbox"])


