import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import circuits, mismatch, netlist, tables
from . import design as design_mod
from . import spec as specfile
from .tablecheck import parse_prints
from .tables import TableError
from .verdicts import failed, item, verdict

BUILD = tables.ROOT / "build" / "reference"
ENTRY = "reference"
CURRENT_PCT = 5.0         # model against ngspice, reference and supply current
UG_STEP_V = 0.01          # scan of the pair's gate
UG_EDGE_V = 0.05          # scan kept this far inside the supply
BETA_STEP = 1e-3          # relative step of the mismatch sensitivities
GM_STEP_V = 2e-3

# Other sizes of the same topology, solved beside the design's entry: the
# NMOS pair with a 1/4 um triode NMOS in strong inversion (9 uA), the NMOS
# pair in weak inversion, and the PMOS pair in strong inversion.
CANDIDATES = {
    "nmos_strong": {"pair": "nmos",
                    "diode": {"w_um": 2.0, "l_um": 2.0, "fingers": 1},
                    "degenerated": {"w_um": 2.0, "l_um": 2.0, "fingers": 4},
                    "triode": {"w_um": 1.0, "l_um": 4.0, "fingers": 1},
                    "mirror_diode": {"w_um": 2.0, "l_um": 2.0, "fingers": 1},
                    "mirror_copy": {"w_um": 2.0, "l_um": 2.0, "fingers": 1}},
    "nmos_weak": {"pair": "nmos",
                  "diode": {"w_um": 8.0, "l_um": 0.5, "fingers": 2},
                  "degenerated": {"w_um": 8.0, "l_um": 0.5, "fingers": 32},
                  "triode": {"w_um": 1.0, "l_um": 10.0, "fingers": 1},
                  "mirror_diode": {"w_um": 8.0, "l_um": 2.2, "fingers": 1},
                  "mirror_copy": {"w_um": 8.0, "l_um": 2.2, "fingers": 1}},
    "pmos_strong": {"pair": "pmos",
                    "diode": {"w_um": 2.0, "l_um": 2.0, "fingers": 1},
                    "degenerated": {"w_um": 2.0, "l_um": 2.0, "fingers": 4},
                    "triode": {"w_um": 2.0, "l_um": 3.0, "fingers": 1},
                    "mirror_diode": {"w_um": 2.0, "l_um": 2.0, "fingers": 1},
                    "mirror_copy": {"w_um": 2.0, "l_um": 2.0, "fingers": 1}},
}


class ReferenceModelError(ValueError):
    pass


# DEVICES

def roles(devs):
    """The cell's devices by their part in the loop."""
    by_name = {m.name: m for m in devs}
    p = devs[0].kind
    q = circuits.OTHER[p]
    names = {"diode": f"m{p}d", "degenerated": f"m{p}k", "triode": f"m{p}r",
             "mirror_diode": f"m{q}d", "mirror_copy": f"m{q}c"}
    missing = [n for n in names.values() if n not in by_name]
    if missing:
        raise ReferenceModelError(f"reference cell has no {missing[0]}")
    return {part: by_name[n] for part, n in names.items()}


def _lagrange(xs, ys, x):
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        term = yi
        for j, xj in enumerate(xs):
            if j != i:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


def _nearest(axis, x, count=4):
    a = list(axis)
    i = int(np.clip(np.searchsorted(a, x) - count // 2, 0, len(a) - count))
    return a[i:i + count]


def current_a(table, mos, vgs, vds, vsb=0.0, beta=1.0):
    """Drain current of a device of the cell (all its fingers), magnitudes.
    The tables' grid values are taken cubic in VDS and in VSB: the triode
    sits between VDS grid points, where the tables' linear form reads low,
    and the loop passes a device's error on enlarged. Under the first
    non-zero VDS the current is taken proportional to VDS, as in the
    tables."""
    dev = tables.device(table, "nmos" if mos.kind == "n" else "pmos", mos.w_um, mos.l_um)
    vds_axis = table.grid["vds_v"]
    first = float(vds_axis[1] if vds_axis[0] <= 0 else vds_axis[0])
    if vds < first:
        return current_a(table, mos, vgs, first, vsb, beta) * max(vds, 0.0) / first
    vd = _nearest(vds_axis, vds)

    def at(b):
        return _lagrange(vd, [dev.id_a(vgs, v, b) for v in vd], vds)

    vsb_axis = table.grid["vsb_v"]
    if np.min(np.abs(vsb_axis - vsb)) < 1e-12:
        i = at(vsb)
    else:
        vb = _nearest(vsb_axis, vsb)
        currents = [at(b) for b in vb]
        if min(currents) <= 0:
            raise TableError(f"{table.corner}: no current at vsb = {vsb:.4g} V")
        i = math.exp(_lagrange(vb, [math.log(c) for c in currents], vsb))
    if not i > 0:
        raise TableError(f"{table.corner}: no current at vgs = {vgs:.4g}, vds = {vds:.4g} V")
    return beta * mos.nf * i


# OPERATING POINT
# Voltages are magnitudes from each device's own rail: ug is the pair's
# gate (its diode's VGS), wm the mirror's gate, us the degenerated
# device's source (the triode's VDS).

def _biases(ug, wm, us, vdd):
    return {"diode": (ug, ug, 0.0), "degenerated": (ug - us, vdd - wm - us, us), "triode": (vdd, us, 0.0),
            "mirror_diode": (wm, wm, 0.0), "mirror_copy": (wm, vdd - ug, 0.0)}


def _branch(table, dev, ug, vdd, beta):
    """Given the pair's gate: the mirror's gate that carries the diode's
    current, the degenerated branch's current, and what the mirror's diode
    takes at that gate."""
    def i(part, vgs, vds, vsb=0.0):
        return current_a(table, dev[part], vgs, vds, vsb, beta.get(part, 1.0))

    i_diode = i("diode", ug, ug)
    wm = brentq(lambda w: math.log(i("mirror_copy", w, vdd - ug) / i_diode), 0.0, vdd, xtol=1e-10)
    top = min(ug, vdd - wm, tables.VSB_V[-1])

    def balance(us):
        return math.log(i("degenerated", ug - us, vdd - wm - us, us) / i("triode", vdd, us))

    us = brentq(balance, 1e-6, top - 1e-6, xtol=1e-10)
    return {"i_diode": i_diode, "i_ref": i("triode", vdd, us), "i_mirror": i("mirror_diode", wm, wm),
            "ug": ug, "wm": wm, "us": us}


def _residual(table, dev, ug, vdd, beta):
    b = _branch(table, dev, ug, vdd, beta)
    return math.log(b["i_ref"] / b["i_mirror"])


def solve(table, devs, vdd=1.2, beta=None, near=None):
    """Operating point of the reference at one corner: the pair's gate
    where the degenerated branch carries what the mirror's diode takes. The
    loop carries more in the degenerated branch at low current and less at
    high, so the point is a crossing from plus to minus along the gate
    scan; none or more than one fails. near is a gate voltage to look
    around first."""
    dev = roles(devs)
    beta = beta or {}

    def r(ug):
        return _residual(table, dev, ug, vdd, beta)

    if near is not None:
        lo, hi = near - 0.02, near + 0.02
        try:
            if r(lo) > 0 > r(hi):
                return _point(table, dev, brentq(r, lo, hi, xtol=1e-9), vdd, beta)
        except (ValueError, TableError):
            pass
    crossings, prev = [], None
    for ug in np.arange(UG_EDGE_V, vdd - UG_EDGE_V + 1e-9, UG_STEP_V):
        try:
            val = (float(ug), r(float(ug)))
        except (ValueError, TableError):
            prev = None
            continue
        if prev is not None and prev[1] > 0 >= val[1]:
            crossings.append((prev[0], val[0]))
        prev = val
    if len(crossings) != 1:
        raise ReferenceModelError(f"{table.corner}: {len(crossings)} operating points of the reference "
                                  f"between {UG_EDGE_V:g} and {vdd - UG_EDGE_V:g} V, expected one")
    return _point(table, dev, brentq(r, *crossings[0], xtol=1e-9), vdd, beta)


def _point(table, dev, ug, vdd, beta):
    b = _branch(table, dev, ug, vdd, beta)
    p = dev["diode"].kind
    if p == "n":
        vx, vy, vs = ug, vdd - b["wm"], b["us"]
    else:
        vx, vy, vs = b["wm"], vdd - ug, vdd - b["us"]
    return {"i_ref_a": b["i_ref"], "i_diode_a": b["i_diode"], "supply_a": b["i_ref"] + b["i_diode"],
            "vx_v": vx, "vy_v": vy, "vs_v": vs, "ug": ug,
            "biases": _biases(ug, b["wm"], b["us"], vdd)}


# RANDOM PART

def gm_id(table, mos, vgs, vds, vsb):
    """gm/ID of a device at its bias, by a central difference in VGS kept
    inside the tables' VGS range (one-sided at its end)."""
    top = float(table.grid["vgs_v"][-1])
    a, b = max(vgs - GM_STEP_V, 0.0), min(vgs + GM_STEP_V, top)
    return (math.log(current_a(table, mos, b, vds, vsb))
            - math.log(current_a(table, mos, a, vds, vsb))) / (b - a)


def sigma(table, devs, constants, op=None, vdd=1.2):
    """sigma of the reference current over its value from each device's
    own sigma_VT and sigma_beta (the pair constants over sqrt 2, at the
    device's whole width): the sensitivity to each device's beta by a
    central difference of the solved loop, and to its threshold as that
    times -gm/ID at the device's bias."""
    op = op or solve(table, devs, vdd)
    dev = roles(devs)
    parts, total = {}, 0.0
    for part, mos in dev.items():
        kind = "nmos" if mos.kind == "n" else "pmos"
        w, l = mos.w_um * mos.nf, mos.l_um
        s_vt = mismatch.sigma_vt_mv(constants, kind, w, l) * 1e-3 / math.sqrt(2)
        s_beta = mismatch.sigma_beta_pct(constants, kind, w, l) * 1e-2 / math.sqrt(2)
        up = solve(table, devs, vdd, {part: 1 + BETA_STEP}, near=op["ug"])["i_ref_a"]
        down = solve(table, devs, vdd, {part: 1 - BETA_STEP}, near=op["ug"])["i_ref_a"]
        sens = (up - down) / (2 * BETA_STEP) / op["i_ref_a"]
        g = gm_id(table, mos, *op["biases"][part])
        parts[part] = {"vt": -g * sens * s_vt, "beta": sens * s_beta, "gm_id": g}
        total += (g * sens * s_vt) ** 2 + (sens * s_beta) ** 2
    return math.sqrt(total), parts


# CORNERS

def typical_corner(spec):
    return spec.corners["typical"] if "typical" in spec.corners else spec.signoff_corners()[0]


def corner_figures(spec, design=None, name=ENTRY, constants=None, folder=tables.BUILD):
    """The reference at every corner of the spec file: its current and
    supply current, its current over the typical corner's, and sigma of its
    current over its value."""
    design = design_mod.load() if design is None else design
    constants = mismatch.load_constants() if constants is None else constants
    try:
        _, devs, _ = circuits.reference(design, name)
    except design_mod.DesignError as e:
        raise ReferenceModelError(str(e)) from e
    out = {}
    for c in spec.corners.values():
        table = tables.load(c.name, folder)
        op = solve(table, devs, spec.vdd)
        s, parts = sigma(table, devs, constants, op, spec.vdd)
        out[c.name] = dict(op, sigma_rel=s, sigma_parts=parts)
    typ = out[typical_corner(spec).name]["i_ref_a"]
    for fig in out.values():
        fig["ratio"] = fig["i_ref_a"] / typ
    return out


# NGSPICE

def deck(corner, cell_path, devs, vdd=1.2):
    """The cell at one corner, .op with one thread and no nodeset: a
    reference that settles in its state with no current reads far from the
    model and fails."""
    lines, kit = tables.deck_head(f"batlad reference check: corner={corner.name}", corner.process,
                                  corner.temp_c)
    dev = roles(devs)
    names = {"i_ref": f"@n.xref.x{dev['triode'].name}.n{dev['triode'].model}[ids]",
             "i_diode": f"@n.xref.x{dev['diode'].name}.n{dev['diode'].model}[ids]",
             "i_vdd": "i(vdd)", "vx": "v(x)", "vy": "v(y)", "vs": "v(xref.s)"}
    lines += [f".include {cell_path}", f"Vdd vdd 0 {vdd:g}", "Xref vdd 0 x y reference",
              ".control", f"pre_osdi {kit['psp']}", "set num_threads=1", "op"]
    lines += [f"print {n}" for n in names.values()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def read_op(text, names):
    """ngspice's printed values by their short names, magnitudes of the
    currents; a missing, garbled or non-finite value fails."""
    vals = parse_prints(text, list(names.values()))
    out = {k: vals[n] for k, n in names.items()}
    for k in ("i_ref", "i_diode", "i_vdd"):
        out[k] = abs(out[k])
    return out


def run_corner(corner, cell_path, devs, folder, vdd=1.2):
    text, names = deck(corner, cell_path, devs, vdd)
    log = tables.run_ngspice(text, Path(folder) / corner.name)
    return read_op(log, names)


def error_pct(model, measured):
    if not (measured > 0 and math.isfinite(model)):
        raise ReferenceModelError(f"cannot compare {model!r} with {measured!r}")
    return 100.0 * (model - measured) / measured


def judge(corners, model, measured):
    """Items of the model against ngspice at every corner: the reference
    current and the supply current within CURRENT_PCT. A corner without a
    model figure or an ngspice run (an exception in its place) fails."""
    items = []
    for name in corners:
        m, g = model.get(name), measured.get(name)
        for what, mk, gk in (("i_ref", "i_ref_a", "i_ref"), ("supply", "supply_a", "i_vdd")):
            tag = f"{name}.{what}_err_pct"
            if m is None or g is None:
                why = "no model figure" if m is None else "no ngspice run"
            elif not isinstance(m, dict) or not isinstance(g, dict):
                why = str(m if not isinstance(m, dict) else g)
            else:
                try:
                    items.append(item(tag, error_pct(m[mk], g[gk]), CURRENT_PCT, "%"))
                    continue
                except (KeyError, ReferenceModelError) as e:
                    why = f"unreadable figure: {e}"
            it = item(tag, math.inf, CURRENT_PCT, "%")
            it["why"] = why
            items.append(it)
    return items


def check(spec, design=None, name=ENTRY, folder=BUILD):
    """The design's reference, model and ngspice, at every corner of the
    spec file; each corner's failure is kept in its place."""
    design = design_mod.load() if design is None else design
    cell = netlist.write_reference(folder, design, name)
    _, devs, _ = circuits.reference(design, name)
    constants = mismatch.load_constants()
    model, measured = {}, {}
    for c in spec.corners.values():
        try:
            table = tables.load(c.name)
            op = solve(table, devs, spec.vdd)
            model[c.name] = dict(op, sigma_rel=sigma(table, devs, constants, op, spec.vdd)[0])
        except (ReferenceModelError, TableError, ValueError) as e:
            model[c.name] = e

    def one(c):
        try:
            return c.name, run_corner(c, cell.resolve(), devs, Path(folder) / "check", spec.vdd)
        except (ReferenceModelError, TableError) as e:
            return c.name, e

    with ThreadPoolExecutor(max_workers=len(spec.corners)) as pool:
        measured = dict(pool.map(one, spec.corners.values()))
    return model, measured


def report(corners, model, measured, items):
    lines = []
    for name in corners:
        m, g = model.get(name), measured.get(name)
        if isinstance(m, dict):
            lines += [f"{name}.model.i_ref_ua = {m['i_ref_a'] * 1e6:.4f}",
                      f"{name}.model.i_diode_ua = {(m['supply_a'] - m['i_ref_a']) * 1e6:.4f}",
                      f"{name}.model.supply_ua = {m['supply_a'] * 1e6:.4f}",
                      f"{name}.model.sigma_pct = {m['sigma_rel'] * 100:.3f}"]
        if isinstance(g, dict):
            lines += [f"{name}.ngspice.i_ref_ua = {g['i_ref'] * 1e6:.4f}",
                      f"{name}.ngspice.i_diode_ua = {g['i_diode'] * 1e6:.4f}",
                      f"{name}.ngspice.supply_ua = {g['i_vdd'] * 1e6:.4f}",
                      f"{name}.ngspice.vx_v = {g['vx']:.4f}", f"{name}.ngspice.vy_v = {g['vy']:.4f}",
                      f"{name}.ngspice.vs_v = {g['vs']:.4f}"]
    for it in items:
        why = f"  ({it['why']})" if "why" in it else ""
        lines.append(f"{it['name']} = {it['value']:.3f} (limit +-{it['limit']:g} {it['unit']}) "
                     f"{verdict(it, set())}{why}")
    bad = failed(items, set())
    lines.append(f"reference check: {len(items) - len(bad)} of {len(items)} items pass")
    return "\n".join(lines)


# CANDIDATES

def compare(spec, folder=BUILD):
    """Every candidate and the design's entry: model and ngspice current at
    each corner, sigma at the typical corner."""
    entries = dict(CANDIDATES)
    entries["design"] = circuits.reference_entry(design_mod.load(), ENTRY)
    constants = mismatch.load_constants()
    rows = {}
    for cand, entry in entries.items():
        ports, devs, caps = circuits.reference({ENTRY: entry}, ENTRY)
        run = Path(folder) / "compare" / cand
        run.mkdir(parents=True, exist_ok=True)
        cell = run / "reference.spice"
        body = netlist.subckt("reference", ports, devs, caps).split("\n", 1)[1]
        cell.write_text(f"* reference candidate {cand}: generated by batlad.reference; do not edit.\n" + body)
        model = {c.name: solve(tables.load(c.name), devs, spec.vdd) for c in spec.corners.values()}
        typ = typical_corner(spec)
        s, parts = sigma(tables.load(typ.name), devs, constants, model[typ.name], spec.vdd)
        with ThreadPoolExecutor(max_workers=len(spec.corners)) as pool:
            measured = dict(zip(spec.corners, pool.map(
                lambda c: run_corner(c, cell.resolve(), devs, run, spec.vdd), spec.corners.values())))
        area = sum(m.w_um * m.nf * m.l_um for m in devs)
        rows[cand] = {"model": model, "ngspice": measured, "sigma_rel": s, "gate_area_um2": area,
                      "sigma_parts": {roles(devs)[part].name: p for part, p in parts.items()}}
    return rows


def compare_lines(spec, rows):
    typ = typical_corner(spec).name
    lines = []
    for cand, r in rows.items():
        base = r["model"][typ]["i_ref_a"]
        for name in spec.corners:
            m, g = r["model"][name]["i_ref_a"], r["ngspice"][name]["i_ref"]
            lines += [f"{cand}.{name}.model.i_ref_ua = {m * 1e6:.4f}",
                      f"{cand}.{name}.ratio = {m / base:.4f}",
                      f"{cand}.{name}.ngspice.i_ref_ua = {g * 1e6:.4f}",
                      f"{cand}.{name}.err_pct = {error_pct(m, g):.3f}"]
        if "fast_cold" in r["model"] and "slow_hot" in r["model"]:
            lines.append(f"{cand}.fast_cold_over_slow_hot = "
                         f"{r['model']['fast_cold']['i_ref_a'] / r['model']['slow_hot']['i_ref_a']:.4f}")
        lines.append(f"{cand}.{typ}.sigma_pct = {r['sigma_rel'] * 100:.3f}")
        for dev, p in r["sigma_parts"].items():
            lines += [f"{cand}.{typ}.sigma.{dev}.vt_pct = {p['vt'] * 100:.3f}",
                      f"{cand}.{typ}.sigma.{dev}.beta_pct = {p['beta'] * 100:.3f}"]
        lines.append(f"{cand}.gate_area_um2 = {r['gate_area_um2']:.1f}")
    return lines


# COMMAND LINE

def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m batlad reference")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check", help="the design's reference, model against ngspice .op at every corner")
    c.add_argument("spec")
    c.add_argument("--design", default=str(design_mod.DESIGN))
    k = sub.add_parser("compare", help="the candidate references and the design's, model and ngspice")
    k.add_argument("spec")
    args = ap.parse_args(argv)
    try:
        spec = specfile.load(args.spec)
        if args.cmd == "compare":
            print("\n".join(compare_lines(spec, compare(spec))))
            return 0
        model, measured = check(spec, design_mod.load(args.design))
    except (specfile.SpecError, design_mod.DesignError, ReferenceModelError, TableError) as e:
        sys.stderr.write(f"error: {e}\n")
        return 1
    items = judge(list(spec.corners), model, measured)
    text = report(list(spec.corners), model, measured, items)
    print(text)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "check.txt").write_text(text + "\n")
    return 1 if failed(items, set()) else 0


if __name__ == "__main__":
    sys.exit(main())
