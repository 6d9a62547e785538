import argparse
import functools
import json
import math
import numbers
import sys
from pathlib import Path

import klayout.db as db

from batlad import circuits, tablecheck
from batlad import design as design_mod
from batlad import spec as specfile
from batlad.layout import cells, mos, tap
from batlad.layout import mim as mim_mod
from batlad.layout import route as r
from batlad.layout import tech as t

MISS_PCT = 3.0                  # total area, model against drawn, either sense
FIGURE = "integ.area_um2"
LISTED_MISSES = set()


class AreaError(ValueError):
    pass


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
    """Bounding box of mos.draw_mos's cell, the gate bar's centre x and the
    source bar's left edge, in nm from the Activ's lower-left corner."""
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

    # Metal2 drain bar
    m2_lo, m2_hi = mos._grow_to(first_drn + (c - mos._V1) // 2 - mos._M2_END,
                                last_drn + (c - mos._V1) // 2 + mos._V1 + mos._M2_END,
                                mos._min_area_len(t.MN_D, mos._M2_BAR))
    m2y = vy + (mos._V1 - mos._M2_BAR) // 2
    boxes.append((m2_lo, m2y, m2_hi, m2y + mos._M2_BAR))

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
    boxes.append((gb_lo, gcy - end, gb_hi, gcy + c + end))

    # pSD of a PMOS
    if kind == "p":
        boxes.append(_enlarged((0, 0, x_act, w_act), max(t.nm(t.PSD_I), t.nm(t.PSD_C))))
    return {"bbox": _union(boxes), "gate_x": (gb_lo + gb_hi) // 2, "source_left": ce - m1_off}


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
    """Bounding box of mim.draw_cmim's cell, its MINUS pad and the centre x
    of its PLUS pad, in nm from the MIM's lower-left corner."""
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
    return {"bbox": bbox, "minus": minus, "plus_x": (plus[0] + plus[2]) // 2}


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


def tap_bbox(kind, w_nm, h_nm):
    """Bounding box of tap.draw_tap's cell in nm from the Activ's lower-left corner."""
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
    return _union([act, m1, implant])


def tap_area_um2(kind, w_um, h_um):
    return _um2(tap_bbox(kind, _size("w_um", w_um, tap.TAP_MIN), _size("h_um", h_um, tap.TAP_MIN)))


# INTEG
def integ_parts(integ):
    """The cell integ as cells.build_integ places it, from the design's integ
    entry (the shape of design/lpf3.json's "integ"). Lengths in um, areas in
    um2, the bounding box in nm."""
    _, devs, caps = circuits.integ({"integ": integ})
    by_name = {m.name: m for m in devs}
    missing = set(by_name) - set(cells.NMOS_ORDER) - set(cells.PMOS_ORDER)
    if missing:
        raise ValueError(f"integ layout has no place for {sorted(missing)}")
    gap, margin = cells.GAP, cells.MARGIN
    shapes = []
    spans_a, spans_b = {}, {}

    def stub(spans, net, x):
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))

    # NMOS ROW
    x, n_boxes = 0, []
    for name in [n for n in cells.NMOS_ORDER if n in by_name]:
        m = by_name[name]
        g = mos_geometry(m.kind, m.w_um, m.l_um, m.nf)
        bb = g["bbox"]
        dx = x - bb[0]
        placed = _moved(bb, dx, 0)
        n_boxes.append(placed)
        stub(spans_a, m.g, dx + g["gate_x"])
        stub(spans_b if m.d in cells.CHANNEL_B else spans_a, m.d, placed[2] + gap // 2)
        shapes.append((placed[2], placed[1], placed[2] + gap // 2 + r.PAD // 2, placed[3]))
        if m.s != "VSS":
            stub(spans_b, m.s, dx + g["source_left"] + r.WIRE // 2)
        x = placed[2] + gap
    n_right = x - gap
    n_bot = min(b[1] for b in n_boxes)
    n_top = max(b[3] for b in n_boxes)
    shapes += n_boxes

    # PMOS ROW, x
    pm = [(by_name[n], mos_geometry("p", by_name[n].w_um, by_name[n].l_um, by_name[n].nf))
          for n in cells.PMOS_ORDER if n in by_name]
    p_width = sum(g["bbox"][2] - g["bbox"][0] for _, g in pm) + gap * (len(pm) - 1)
    px0 = (n_right - p_width) // 2
    x, p_x = px0, []
    for m, g in pm:
        bb = g["bbox"]
        p_x.append((x, x + bb[2] - bb[0], bb[3] - bb[1]))
        stub(spans_a, m.g, x - bb[0] + g["gate_x"])
        stub(spans_a, m.d, x + bb[2] - bb[0] + gap // 2)
        x += bb[2] - bb[0] + gap

    # CAPACITORS, x
    by_cap = {c.name: c for c in caps}
    cP, cN = by_cap["cintP"], by_cap["cintN"]
    gP, gN = cmim_geometry(cP.w_um, cP.l_um), cmim_geometry(cN.w_um, cN.l_um)
    bP, bN = gP["bbox"], gN["bbox"]
    capP_x = -cells.CAP_GAP - bP[2]
    capN_x = n_right + cells.CAP_GAP + bN[2]
    stub(spans_a, cP.plus, capP_x + gP["plus_x"])
    stub(spans_a, cN.plus, capN_x - gN["plus_x"])

    # CHANNELS
    tracks_a = r.pack_tracks(spans_a)
    tracks_b = r.pack_tracks(spans_b)
    n_a = max(tracks_a.values()) + 1
    n_b = max(tracks_b.values()) + 1 if tracks_b else 0
    ya0 = n_top + margin
    yb0 = n_bot - margin
    for spans, tracks, y0, step in ((spans_a, tracks_a, ya0, r.TRACK_PITCH),
                                    (spans_b, tracks_b, yb0, -r.TRACK_PITCH)):
        for net, (lo, hi) in spans.items():
            y = y0 + tracks[net] * step
            shapes.append((lo - r.PAD // 2, y - r.WIRE // 2, hi + r.PAD // 2, y + r.WIRE // 2))

    # PMOS ROW, y
    p_base = ya0 + (n_a - 1) * r.TRACK_PITCH + margin
    p_boxes = [(x1, p_base, x2, p_base + h) for x1, x2, h in p_x]
    p_top = max(b[3] for b in p_boxes)
    shapes += p_boxes
    shapes += [(b[2], p_base, b[2] + gap // 2 + r.PAD // 2, p_base) for b in p_boxes]

    # CAPACITORS, y
    low_track = yb0 - (n_b - 1) * r.TRACK_PITCH if n_b else yb0
    tie_top = low_track - margin
    cap_y = tie_top + margin - min(bP[1], bN[1])
    shapes.append((capP_x + bP[0], cap_y + bP[1], capP_x + bP[2], cap_y + bP[3]))
    shapes.append((capN_x - bN[2], cap_y + bN[1], capN_x - bN[0], cap_y + bN[3]))

    # TIES AND NWELL
    h_tie = t.nm(cells.TIE_H)
    x_lo = min(capP_x + bP[0], capP_x + gP["minus"][0]) - margin
    x_hi = max(capN_x - bN[0], capN_x - gN["minus"][0]) + margin
    sub = tap_bbox("p", t.snap_down(x_hi - x_lo), h_tie)
    shapes.append(_moved(sub, x_lo, tie_top - sub[3]))
    p_lo = min(b[0] for b in p_boxes) - margin
    p_hi = max(b[2] for b in p_boxes) + gap // 2 + margin
    well = tap_bbox("n", t.snap_down(p_hi - p_lo), h_tie)
    shapes.append(_moved(well, p_lo, p_top + margin - well[1]))
    shapes.append(_enlarged(_union(p_boxes), t.nm(t.NW_C)))

    bbox = _union(shapes)
    mim_um2 = sum(mim_plate_um2(c.w_um, c.l_um) for c in caps)
    return {
        "bbox_nm": bbox,
        "width_um": (bbox[2] - bbox[0]) / 1000.0,
        "height_um": (bbox[3] - bbox[1]) / 1000.0,
        "area_um2": _um2(bbox),
        "mim_um2": mim_um2,
        "nmos_row_um": n_right / 1000.0,
        "pmos_row_um": p_width / 1000.0,
        "tracks_a": n_a,
        "tracks_b": n_b,
        "cap_um2": _um2(bP) + _um2(bN),
    }


def integ_area_um2(integ):
    return integ_parts(integ)["area_um2"]


# CHECK AGAINST SIGNOFF
def read_figure(path, name=FIGURE):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as e:
        raise AreaError(f"{path}: cannot read: {e.strerror or e}") from e
    except UnicodeDecodeError as e:
        raise AreaError(f"{path}: not UTF-8 text") from e
    try:
        report = json.loads(text)
    except json.JSONDecodeError as e:
        raise AreaError(f"{path}: not JSON: {e}") from e
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise AreaError(f"{path}: no 'figures' table")
    if name not in figures:
        raise AreaError(f"{path}: figures hold no '{name}'")
    v = figures[name]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
        raise AreaError(f"{path}: figures.{name} is not a positive number: {v!r}")
    return float(v)


def compare(drawn_um2, model_um2, name=FIGURE):
    miss = (model_um2 - drawn_um2) / drawn_um2 * 100.0
    return {"name": name, "drawn_um2": drawn_um2, "model_um2": model_um2, "miss_pct": miss,
            "pass": abs(miss) <= MISS_PCT}


def verdict(item, listed=LISTED_MISSES):
    return tablecheck.verdict(item, listed)


def check(report_path, model_um2, listed=LISTED_MISSES):
    item = compare(read_figure(report_path), model_um2)
    failed = not item["pass"] and item["name"] not in listed
    return item, failed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m batlad area",
        description="the area model of integ against the drawn area in signoff's report")
    parser.add_argument("what", choices=["check"])
    parser.add_argument("spec")
    parser.add_argument("report")
    parser.add_argument("--design", default=str(design_mod.DESIGN))
    args = parser.parse_args(argv)
    try:
        specfile.load(args.spec)
        integ = design_mod.integ(design_mod.load(args.design))
        parts = integ_parts(integ)
        print(f"integ model: {parts['width_um']:.3f} x {parts['height_um']:.3f} um, "
              f"MIM plates {parts['mim_um2']:.3f} um2 ({args.design})")
        item, failed = check(args.report, parts["area_um2"])
    except (AreaError, specfile.SpecError, design_mod.DesignError, ValueError) as e:
        sys.stderr.write(f"error: {e}\n")
        return 1
    print(f"{FIGURE} drawn = {item['drawn_um2']:.3f}  ({args.report})")
    print(f"{FIGURE} model = {item['model_um2']:.3f}")
    print(f"miss = {item['miss_pct']:+.3f} %  (limit +-{MISS_PCT:g} %) {verdict(item)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
