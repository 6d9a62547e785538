import json
import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

from . import design as design_mod
from .tables import BUILD, DEVICES, TableError, deck_head, device, kit_paths, read_raw, run_ngspice

SEEDS = {"nmos": 1001, "pmos": 1002}
PAIRS = 200                 # pairs a shape
VGS_V = 0.8                 # bias of every pair (linear region)
VDS_V = 0.1
FIT_AREAS_UM2 = (0.6, 1.5, 4.0, 10.0)
FIT_ASPECTS = (0.1, 1.0, 30.0)      # W/L
CHECK_SHAPES = ((0.3, 0.15), (5.0, 0.7), (8.0, 0.13))   # (W, L) um, outside the fit


def _grid5(x_um):
    return round(x_um / 0.005) * 0.005


def fit_shapes():
    shapes = []
    for a in FIT_AREAS_UM2:
        for r in FIT_ASPECTS:
            shapes.append((_grid5(math.sqrt(a * r)), _grid5(math.sqrt(a / r))))
    return shapes


# DECK

def deck(dev, shapes, pairs=PAIRS, seed=None):
    """Every pair of every shape in one deck on the kit's mismatch library:
    each instance draws its own W, L, VT and mobility."""
    seed = SEEDS[dev] if seed is None else seed
    lines, kit = deck_head(f"batlad mismatch pairs: device={dev} seed={seed} pairs={pairs}", "tt", 27.0,
                           lib_suffix="_mismatch")
    lines.insert(1, f".option seed={seed}")
    sign = 1 if dev == "nmos" else -1
    lines += [f"Vg g 0 {sign * VGS_V:g}", f"Vd d 0 {sign * VDS_V:g}"]
    saves = []
    for si, (w, l) in enumerate(shapes):
        for k in range(2 * pairs):
            name = f"x{si}_{k}"
            lines.append(f"{name} d g 0 0 {DEVICES[dev]} w={w:g}u l={l:g}u ng=1")
            saves += [f"@n.{name}.n{DEVICES[dev]}[{q}]" for q in ("ids", "gm", "vth")]
    lines += [".control", f"pre_osdi {kit['psp']}", "set num_threads=1"]
    lines += ["save " + " ".join(saves[i:i + 16]) for i in range(0, len(saves), 16)]
    lines += ["op", "set filetype=binary", "write pairs.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_sigmas(raw_path, dev, shapes, pairs=PAIRS):
    """sigma of delta VT (mV) and of delta beta / beta (%) of the pairs of
    each shape. delta beta / beta = delta ID / ID + gm/ID x delta VT at the
    common bias, first order."""
    fields, names, data = read_raw(raw_path)
    title = fields.get("Title", "")
    if f"device={dev} " not in title + " " or f"pairs={pairs}" not in title.split():
        raise TableError(f"{raw_path}: title {title!r} is not a run of {pairs} {dev} pairs a shape")
    if len(names) != 3 * 2 * pairs * len(shapes) or data.shape[0] != 1:
        raise TableError(f"{raw_path}: {len(names)} vectors and {data.shape[0]} points, expected "
                         f"{3 * 2 * pairs * len(shapes)} and 1")
    col = {n: i for i, n in enumerate(names)}
    row = data[0]
    out = []
    for si, (w, l) in enumerate(shapes):
        q = {}
        for what in ("ids", "gm", "vth"):
            cols = []
            for k in range(2 * pairs):
                base = f"@n.x{si}_{k}.n{DEVICES[dev]}[{what}]"
                found = [c for c in (base, f"i({base})", f"v({base})") if c in col]
                if not found:
                    raise TableError(f"{raw_path}: {base} missing")
                cols.append(col[found[0]])
            q[what] = np.abs(row[cols]).reshape(pairs, 2)
        dvt = q["vth"][:, 0] - q["vth"][:, 1]
        ids_mean = q["ids"].mean(axis=1)
        gm_id = q["gm"].mean(axis=1) / ids_mean
        dbeta = (q["ids"][:, 0] - q["ids"][:, 1]) / ids_mean + gm_id * dvt
        out.append({"w_um": w, "l_um": l, "pairs": pairs,
                    "sigma_vt_mv": float(np.std(dvt, ddof=1) * 1e3),
                    "sigma_beta_pct": float(np.std(dbeta, ddof=1) * 100)})
    return out


# FIT

def fit(rows, key):
    """sigma^2 = A^2/(WL) + (sW/W)^2 + (sL/L)^2, non-negative terms,
    least squares in relative error."""
    w = np.array([r["w_um"] for r in rows])
    l = np.array([r["l_um"] for r in rows])
    s2 = np.array([r[key] for r in rows]) ** 2
    m = np.column_stack([1 / (w * l), 1 / w ** 2, 1 / l ** 2]) / s2[:, None]
    coef, _ = nnls(m, np.ones_like(s2))
    return {"a": math.sqrt(coef[0]), "sw": math.sqrt(coef[1]), "sl": math.sqrt(coef[2])}


def predict(term, w_um, l_um):
    return math.sqrt(term["a"] ** 2 / (w_um * l_um) + (term["sw"] / w_um) ** 2 + (term["sl"] / l_um) ** 2)


def sigma_vt_mv(constants, dev, w_um, l_um):
    return predict(constants[dev]["vt"], w_um, l_um)


def sigma_beta_pct(constants, dev, w_um, l_um):
    return predict(constants[dev]["beta"], w_um, l_um)


# BUILD AND STORE

def build_device(dev, folder=BUILD):
    run = Path(folder) / f"mismatch_{dev}"
    shapes = fit_shapes() + list(CHECK_SHAPES)
    run_ngspice(deck(dev, shapes), run)
    return run / "pairs.raw"


def fit_all(folder=BUILD):
    shapes = fit_shapes()
    out = {}
    for dev in DEVICES:
        rows = pair_sigmas(Path(folder) / f"mismatch_{dev}" / "pairs.raw", dev,
                           shapes + list(CHECK_SHAPES))
        fit_rows, check_rows = rows[:len(shapes)], rows[len(shapes):]
        out[dev] = {"seed": SEEDS[dev], "pairs": PAIRS, "vgs_v": VGS_V, "vds_v": VDS_V,
                    "vt": fit(fit_rows, "sigma_vt_mv"), "beta": fit(fit_rows, "sigma_beta_pct"),
                    "fit_shapes": fit_rows, "check_shapes": check_rows}
    path = Path(folder) / "mismatch.json"
    path.write_text(json.dumps(out, indent=1) + "\n")
    return path


def _is_number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def load_constants(path=None):
    """Constants and the shapes they were fitted on and checked at; every
    value a finite number, at least one check shape a device."""
    path = Path(path) if path else BUILD / "mismatch.json"
    try:
        data = json.loads(path.read_text())
    except OSError as e:
        raise TableError(f"{path}: cannot read mismatch constants ({e.strerror}); run make tables") from e
    except json.JSONDecodeError as e:
        raise TableError(f"{path}: not JSON: {e}") from e
    for dev in DEVICES:
        for term in ("vt", "beta"):
            try:
                vals = [data[dev][term][k] for k in ("a", "sw", "sl")]
            except (KeyError, TypeError) as e:
                raise TableError(f"{path}: {dev}.{term} incomplete") from e
            if not all(_is_number(v) and v >= 0 for v in vals):
                raise TableError(f"{path}: {dev}.{term} has a value that is not a non-negative number")
        for group in ("fit_shapes", "check_shapes"):
            rows = data[dev].get(group)
            if not isinstance(rows, list) or not rows:
                raise TableError(f"{path}: {dev}.{group} missing or empty")
            for r in rows:
                keys = ("w_um", "l_um", "sigma_vt_mv", "sigma_beta_pct")
                if not isinstance(r, dict) or not all(_is_number(r.get(k)) and r[k] > 0 for k in keys):
                    raise TableError(f"{path}: {dev}.{group} has a row without positive {', '.join(keys)}")
    return data


def constants_figures(constants):
    fig = {}
    for dev in DEVICES:
        c = constants[dev]
        fig[f"{dev}_avt_mv_um"] = c["vt"]["a"]
        fig[f"{dev}_vt_sw_mv_um"] = c["vt"]["sw"]
        fig[f"{dev}_vt_sl_mv_um"] = c["vt"]["sl"]
        fig[f"{dev}_abeta_pct_um"] = c["beta"]["a"]
        fig[f"{dev}_beta_sw_pct_um"] = c["beta"]["sw"]
        fig[f"{dev}_beta_sl_pct_um"] = c["beta"]["sl"]
    return fig


# SATURATED PAIRS

SAT_SEED = 1003                     # none of the fit's seeds
SAT_CORNER = "typical"              # the mismatch library's tt, 27 C
SAT_TUNE_ENDS = ("tune0", "tune1")
SAT_PMOS_VDS_V = 0.3
SAT_MARGIN_V = 0.010                # |VDS| past PSP's vdss, as the sizer holds saturation
SAT_VECTORS = ("ids", "gm", "vdss")
KAPPA_STEP_V = 0.005                # a fifth of the tables' VGS step


def _solve(f, lo, hi, what):
    flo, fhi = f(lo), f(hi)
    if flo * fhi > 0:
        raise TableError(f"{what}: no solution between {lo:.3g} and {hi:.3g} V")
    return brentq(f, lo, hi, xtol=1e-7, maxiter=200)


def integ_entry(path=None):
    """The design's integ, checked, in the PMOS form with cascoded sinks."""
    try:
        d = design_mod.integ(design_mod.load(path or design_mod.DESIGN))
    except design_mod.DesignError as e:
        raise TableError(f"saturated pairs: {e}") from e
    if d["signal"] != "pmos" or not design_mod.bias_cascoded(d):
        raise TableError("saturated pairs: integ is not the PMOS form with cascoded NMOS sinks")
    return d


def tune_ends_ua(path=None):
    """IBIAS at the core's tune ends, (tune0, tune1) in uA. The points take
    integ's main unit for the core's, so a core whose integrators have
    another main unit fails."""
    try:
        design = design_mod.load(path or design_mod.DESIGN)
        ends = design_mod.tune_ends(design)
        entries = design_mod.core(design)
        main = design_mod.integ(design)["unit_main"]
    except design_mod.DesignError as e:
        raise TableError(f"saturated pairs: {e}") from e
    for name, d in entries.items():
        if (d["unit_main"]["w_um"], d["unit_main"]["l_um"]) != (main["w_um"], main["l_um"]):
            raise TableError(f"saturated pairs: the core's {name} has main unit {d['unit_main']}, "
                             f"integ has {main}")
    return ends


def kappa(unit, vgs, vds, vsb=0.0, step_v=KAPPA_STEP_V):
    """d ln gm / d ln ID of one device from the tables, (dgm/dVGS)/gm over
    gm/ID by a central difference of gm in VGS: 1 in weak inversion, 0.5
    for a square law."""
    lo, mid, hi = (unit.op(vgs + s, vds, vsb) for s in (-step_v, 0.0, step_v))
    if not all(o["gm"] > 0 and o["id"] > 0 for o in (lo, mid, hi)):
        raise TableError(f"kappa at |VGS| {vgs:g} V, |VDS| {vds:g} V: gm or ID not positive")
    return float((hi["gm"] - lo["gm"]) / (2 * step_v) * mid["id"] / mid["gm"] ** 2)


def sat_points(table, d, tune_ua, sink):
    """The integ's PMOS main unit at |VDS| SAT_PMOS_VDS_V carrying the unit
    current of each tune end (tune_ua, tune0 then tune1), and its NMOS sink
    unit at its operating point in integ, sink = (|VGS| V, |VDS| V, ID uA)
    from the integrator model. Voltages to 0.1 mV as the deck writes them,
    each with the tables' vdsat and kappa there; a point less than
    SAT_MARGIN_V past vdsat fails."""
    w, l = d["unit_main"]["w_um"], d["unit_main"]["l_um"]
    main = device(table, "pmos", w, l)
    vgs_max = float(table.grid["vgs_v"][-1])
    points = []
    for end, i_ua in zip(SAT_TUNE_ENDS, tune_ua):
        vgs = round(_solve(lambda v: main.id_a(v, SAT_PMOS_VDS_V) - i_ua * 1e-6, 0.05, vgs_max,
                           f"main unit's gate at {end}"), 4)
        points.append({"tag": f"pmos.w{w:g}_l{l:g}.{end}", "dev": "pmos", "w_um": w, "l_um": l,
                       "vgs_v": vgs, "vds_v": SAT_PMOS_VDS_V,
                       "vdsat_v": round(float(main.op(vgs, SAT_PMOS_VDS_V)["vdss"]), 4),
                       "kappa": kappa(main, vgs, SAT_PMOS_VDS_V)})

    wb, lb = d["unit_bias"]["w_um"], d["unit_bias"]["l_um"]
    sink_dev = device(table, "nmos", wb, lb)
    vgs, vds, i_ua = round(sink[0], 4), round(sink[1], 4), round(sink[2], 3)
    points.append({"tag": f"nmos.w{wb:g}_l{lb:g}.id{i_ua:g}ua", "dev": "nmos", "w_um": wb,
                   "l_um": lb, "vgs_v": vgs, "vds_v": vds, "vdsat_v": round(float(sink_dev.op(vgs, vds)["vdss"]), 4),
                   "kappa": kappa(sink_dev, vgs, vds)})
    for p in points:
        if p["vds_v"] - p["vdsat_v"] < SAT_MARGIN_V:
            raise TableError(f"saturated pairs: {p['tag']} at |VDS| {p['vds_v']:g} V is less than "
                             f"{1e3 * SAT_MARGIN_V:g} mV past the tables' vdsat {p['vdsat_v']:g} V")
    return points


def sat_deck(points, pairs=PAIRS, seed=SAT_SEED):
    """The pairs of every point on the kit's mismatch library: the 2 x pairs
    instances of a point share its gate and drain lines, source and bulk at
    ground; PMOS lines are negative."""
    lines, kit = deck_head(f"batlad saturated pairs: seed={seed} pairs={pairs} points={len(points)}", "tt",
                           27.0, lib_suffix="_mismatch")
    lines.insert(1, f".option seed={seed}")
    saves = []
    for pi, p in enumerate(points):
        sign = 1 if p["dev"] == "nmos" else -1
        lines += [f"* {p['tag']}: |VGS| {p['vgs_v']:g} V, |VDS| {p['vds_v']:g} V, vdsat {p['vdsat_v']:g} V "
                  "in the tables",
                  f"Vg{pi} g{pi} 0 {sign * p['vgs_v']:g}", f"Vd{pi} d{pi} 0 {sign * p['vds_v']:g}"]
        saves += [f"v(g{pi})", f"v(d{pi})"]
        for k in range(2 * pairs):
            name = f"xs{pi}_{k}"
            lines.append(f"{name} d{pi} g{pi} 0 0 {DEVICES[p['dev']]} w={p['w_um']:g}u l={p['l_um']:g}u ng=1")
            saves += [f"@n.{name}.n{DEVICES[p['dev']]}[{q}]" for q in SAT_VECTORS]
    lines += [".control", f"pre_osdi {kit['psp']}", "set num_threads=1"]
    lines += ["save " + " ".join(saves[i:i + 16]) for i in range(0, len(saves), 16)]
    lines += ["op", "set filetype=binary", "write pairs.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sat_sigmas(raw_path, points, pairs=PAIRS, seed=SAT_SEED):
    """sigma of dID/ID and of dgm/gm (%) of the pairs of each point, sample
    standard deviations, with the pairs' mean gm/ID and current. A run at
    another bias, or a pair with a device less than SAT_MARGIN_V past its
    vdss, fails."""
    fields, names, data = read_raw(raw_path)
    title = fields.get("Title", "").split()
    want = [f"seed={seed}", f"pairs={pairs}", f"points={len(points)}"]
    if title[:3] != ["batlad", "saturated", "pairs:"] or title[3:] != want:
        raise TableError(f"{raw_path}: title {fields.get('Title', '')!r} is not a run of "
                         f"{' '.join(want)}")
    expected = len(points) * (2 + len(SAT_VECTORS) * 2 * pairs)
    if len(names) != expected or data.shape[0] != 1:
        raise TableError(f"{raw_path}: {len(names)} vectors and {data.shape[0]} points, expected {expected} and 1")
    col = {n: i for i, n in enumerate(names)}
    row = data[0]

    def column(base):
        found = [c for c in (base, f"i({base})", f"v({base})") if c in col]
        if not found:
            raise TableError(f"{raw_path}: {base} missing")
        return col[found[0]]

    out = []
    for pi, p in enumerate(points):
        sign = 1 if p["dev"] == "nmos" else -1
        for node, v in ((f"v(g{pi})", p["vgs_v"]), (f"v(d{pi})", p["vds_v"])):
            if node not in col or abs(row[col[node]] - sign * v) > 1e-6:
                raise TableError(f"{raw_path}: {node} is not {sign * v:g} V")
        q = {}
        for what in SAT_VECTORS:
            cols = [column(f"@n.xs{pi}_{k}.n{DEVICES[p['dev']]}[{what}]") for k in range(2 * pairs)]
            q[what] = np.abs(row[cols]).reshape(pairs, 2)
        if not (q["ids"] > 0).all():
            raise TableError(f"{raw_path}: point {p['tag']} has a device without current")
        if not (q["gm"] > 0).all():
            raise TableError(f"{raw_path}: point {p['tag']} has a device without gm")
        margin = p["vds_v"] - q["vdss"].min()
        if margin < SAT_MARGIN_V:
            raise TableError(f"{raw_path}: point {p['tag']} has a device {1e3 * margin:.1f} mV past its "
                             f"vdss, under {1e3 * SAT_MARGIN_V:g} mV: not saturated")
        ids_sum, gm_sum = q["ids"].sum(axis=1), q["gm"].sum(axis=1)
        did = 2 * (q["ids"][:, 0] - q["ids"][:, 1]) / ids_sum
        dgm = 2 * (q["gm"][:, 0] - q["gm"][:, 1]) / gm_sum
        out.append(dict(p, pairs=pairs, id_ua=float(q["ids"].mean() * 1e6),
                        gm_id=float((gm_sum / ids_sum).mean()),
                        sigma_id_pct=float(np.std(did, ddof=1) * 100),
                        sigma_gm_pct=float(np.std(dgm, ddof=1) * 100), margin_mv=float(1e3 * margin)))
    return out


def sat_sigma_fit_pct(constants, dev, w_um, l_um, gm_id):
    """The fit's sigma of dID/ID in saturation (%): gm/ID sigma_VT and
    sigma_beta added in quadrature."""
    svt = sigma_vt_mv(constants, dev, w_um, l_um) * 1e-3
    sb = sigma_beta_pct(constants, dev, w_um, l_um) * 1e-2
    return 100 * math.hypot(gm_id * svt, sb)


def sat_gm_sigma_fit_pct(constants, dev, w_um, l_um, gm_id, kappa):
    """The fit's sigma of dgm/gm in saturation (%). At a fixed gate dVT
    moves gm by (dgm/dVGS)/gm = kappa x gm/ID, and dbeta/beta moves it
    fully."""
    svt = sigma_vt_mv(constants, dev, w_um, l_um) * 1e-3
    sb = sigma_beta_pct(constants, dev, w_um, l_um) * 1e-2
    return 100 * math.hypot(kappa * gm_id * svt, sb)


# NOTE FIGURES

def kit_sigmas(dev):
    """The kit's own one-device sigmas (mismatch library parameters):
    delvto in V, factuo as a fraction, dw and dl in m."""
    text = (kit_paths()["models"] / "sg13g2_moslv_mismatch.lib").read_text()
    out = {}
    for key in ("delvto", "factuo", "dw", "dl"):
        m = re.search(rf"sg13g2_lv_{dev}_{key}_mm\s*=\s*(\S+)", text)
        if not m:
            raise TableError(f"kit mismatch library has no {dev} {key}")
        out[key] = float(m.group(1))
    return out


def note_tables(constants):
    out = ["Fitted pair constants, sigma^2 = A^2/(WL) + (sW/W)^2 + (sL/L)^2, with the kit's "
           "one-device parameters times sqrt(2) beside them:\n",
           "| device | A_VT (mV um) | sW VT (mV um) | sL VT (mV um) | A_beta (% um) | sW beta (% um) "
           "| sL beta (% um) | kit delvto x sqrt2 (mV um) | kit factuo x sqrt2 (% um) "
           "| kit dW x sqrt2 (% um) | kit dL x sqrt2 (% um) |",
           "|" + "---|" * 11]
    for dev in DEVICES:
        c, k = constants[dev], kit_sigmas(dev)
        r2 = math.sqrt(2)
        out.append(f"| {dev} | {c['vt']['a']:.3g} | {c['vt']['sw']:.3g} | {c['vt']['sl']:.3g} "
                   f"| {c['beta']['a']:.3g} | {c['beta']['sw']:.3g} | {c['beta']['sl']:.3g} "
                   f"| {k['delvto'] * 1e3 * r2:.3g} | {k['factuo'] * 100 * r2:.3g} "
                   f"| {k['dw'] * 1e8 * r2:.3g} | {k['dl'] * 1e8 * r2:.3g} |")
    out += ["", "Pairs of each shape, measured sigma against the fit (check shapes are not in the fit):\n",
            "| device | W (um) | L (um) | W/L | area (um2) | sigma dVT (mV) | fit | "
            "sigma dbeta/beta (%) | fit | used |",
            "|" + "---|" * 10]
    for dev in DEVICES:
        c = constants[dev]
        for used, rows in (("fit", c["fit_shapes"]), ("check", c["check_shapes"])):
            for r in rows:
                w, l = r["w_um"], r["l_um"]
                out.append(f"| {dev} | {w:g} | {l:g} | {w / l:.3g} | {w * l:.3g} "
                           f"| {r['sigma_vt_mv']:.3g} | {sigma_vt_mv(constants, dev, w, l):.3g} "
                           f"| {r['sigma_beta_pct']:.3g} | {sigma_beta_pct(constants, dev, w, l):.3g} | {used} |")
    return "\n".join(out)
