import klayout.db as db

from batlad.layout import tech as t

_V = t.nm(t.VN_A)               # Via1..Via4 size (V1.a = V2.a = V3.a = V4.a)
_VS = t.nm(t.VN_B)              # Via1..Via4 space
_VE = t.nm(t.VN_C1)             # metal endcap enclosure of Via1..Via4 on all sides
_PAD = 2 * _V + _VS + 2 * _VE   # square landing of a 2 x 2 via stack (700 nm)
_TV = t.nm(t.TV1_A)
_M5_GAP = t.nm(t.MN_F)          # bottom plate to island, the wide-line Metal5 space

_STACK_METALS = (t.METAL1, t.METAL2, t.METAL3, t.METAL4, t.METAL5)
_STACK_VIAS = (t.VIA1, t.VIA2, t.VIA3, t.VIA4)


def _check(w_um, l_um):
    w = t.size_nm("w_um", w_um, t.MIM_A, "MIM side (MIM.a)")
    l = t.size_nm("l_um", l_um, t.MIM_A, "MIM side (MIM.a)")
    area = w * l * 1e-6
    if area < t.MIM_F - 1e-9:
        raise ValueError(f"MIM area {area:.4f} um2 is under the kit's minimum {t.MIM_F} um2 (MIM.f)")
    if area > t.MIM_G + 1e-9:
        raise ValueError(f"MIM area {area:.1f} um2 is over the kit's maximum {t.MIM_G} um2 (MIM.g)")
    return w, l


def _array(lo, hi, size, space, enc):
    span = hi - lo - 2 * enc
    n = max(1, (span + space) // (size + space))
    arr = n * size + (n - 1) * space
    x0 = lo + enc + t.snap_down((span - arr) // 2)
    return [x0 + k * (size + space) for k in range(n)]


def _stack_vias(x0, y0):
    out = []
    for layer in _STACK_VIAS:
        for dx in (0, _V + _VS):
            for dy in (0, _V + _VS):
                x, y = x0 + _VE + dx, y0 + _VE + dy
                out.append((layer, db.Box(x, y, x + _V, y + _V)))
    return out


def cmim_plan(w_um, l_um):
    """Named boxes and lists in nm, w along x and l along y."""
    w, l = _check(w_um, l_um)
    p = {"w": w, "l": l}

    # MIM and Metal5 bottom plate
    p["mim"] = db.Box(0, 0, w, l)
    enc = t.nm(t.MIM_C)
    p["m5_plate"] = p["mim"].enlarged(enc)

    # Vmim array and TopMetal1 top plate
    vx = _array(0, w, _TV, t.nm(t.VMIM_B), t.nm(t.MIM_D))
    vy = _array(0, l, _TV, t.nm(t.VMIM_B), t.nm(t.MIM_D))
    p["vmim"] = [db.Box(x, y, x + _TV, y + _TV) for x in vx for y in vy]
    tm = db.Box(vx[0], vy[0], vx[-1] + _TV, vy[-1] + _TV).enlarged(t.nm(t.TV1_D))
    tm_min = t.nm(t.TM1_A)
    if tm.width() < tm_min:
        extra = tm_min - tm.width()
        left = t.snap_down(extra // 2)
        tm = db.Box(tm.left - left, tm.bottom, tm.right + extra - left, tm.top)
    if tm.height() < tm_min:
        extra = tm_min - tm.height()
        low = t.snap_down(extra // 2)
        tm = db.Box(tm.left, tm.bottom - low, tm.right, tm.top + extra - low)
    p["tm1_plate"] = tm

    # bottom plate: Metal5 tab left of the plate, stack to Metal1 (MINUS)
    mx0 = p["m5_plate"].left - _PAD
    my0 = p["m5_plate"].bottom
    p["minus_pad"] = db.Box(mx0, my0, mx0 + _PAD, my0 + _PAD)
    p["minus_vias"] = _stack_vias(mx0, my0)

    # top plate: Metal5 island right of the plate, stack to Metal1 (PLUS)
    ix0 = p["m5_plate"].right + _M5_GAP
    iy0 = t.snap_down(l // 2 - _PAD // 2)
    p["plus_pad"] = db.Box(ix0, iy0, ix0 + _PAD, iy0 + _PAD)
    tvx = ix0 + (_PAD - _TV) // 2
    tvy = iy0 + (_PAD - _TV) // 2
    p["topvia1"] = db.Box(tvx, tvy, tvx + _TV, tvy + _TV)
    p["plus_vias"] = _stack_vias(ix0, iy0)
    # TopMetal1 strip, TM1.a wide, from the plate over TopVia1 (TV1.d beyond it)
    sy0 = t.snap_down(tvy + _TV // 2 - tm_min // 2)
    p["tm1_strip"] = db.Box(tm.left, sy0, tvx + _TV + t.nm(t.TV1_D), sy0 + tm_min)
    return p


def top_plate_link_vias(plan):
    """TopVia1 onto the Metal5 island and the island's Via4..Via1 stack.

    Only this function draws the vias between the top plate and PLUS, and
    the top plate is open without them."""
    return [(t.TOPVIA1, plan["topvia1"])] + list(plan["plus_vias"])


def _shapes(plan):
    s = [(t.MIM, plan["mim"]), (t.METAL5, plan["m5_plate"]),
         (t.TOPMETAL1, plan["tm1_plate"]), (t.TOPMETAL1, plan["tm1_strip"])]
    s += [(t.VMIM, b) for b in plan["vmim"]]
    for m in _STACK_METALS:
        s.append((m, plan["minus_pad"]))
        s.append((m, plan["plus_pad"]))
    s += list(plan["minus_vias"])
    return s


def cmim_area_um2(w_um, l_um):
    """Drawn footprint in um2, the island and the via landings included."""
    plan = cmim_plan(w_um, l_um)
    bb = db.Box()
    for _, b in _shapes(plan) + top_plate_link_vias(plan):
        bb += b
    return bb.width() * bb.height() * 1e-6


def draw_cmim(layout, name, w_um, l_um):
    """Returns (cell, ports, bbox) in um, with the origin at the lower-left
    corner of the MIM. Both plates come out on Metal1 pads, PLUS the top
    plate and MINUS the bottom plate."""
    t.check_layout(layout)
    plan = cmim_plan(w_um, l_um)
    cell = layout.create_cell(name)
    for (ln, dt), b in _shapes(plan):
        cell.shapes(layout.layer(ln, dt)).insert(b)
    for (ln, dt), b in top_plate_link_vias(plan):
        cell.shapes(layout.layer(ln, dt)).insert(b)
    for lay in {lay for lay, _ in _shapes(plan)}:
        li = layout.layer(*lay)
        merged = db.Region(cell.shapes(li)).merged()
        cell.shapes(li).clear()
        cell.shapes(li).insert(merged)
    ports = {"PLUS": plan["plus_pad"].to_dtype(layout.dbu),
             "MINUS": plan["minus_pad"].to_dtype(layout.dbu)}
    return cell, ports, cell.dbbox()
