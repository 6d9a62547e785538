import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import design as design_mod
from . import mismatch, models, tables
from .tables import BUILD, DEVICES, K_Q, TableError
from .verdicts import failed, item, verdict, worst

# LIMITS
ID_PCT = 3.0              # currents, gm/ID, ratios of conductances
GM_GDS_PCT = 10.0
CAP_PCT = 3.0
NOISE_PCT = 5.0
VOLT_MV = 10.0
MISMATCH_PCT = 20.0
TEMP_RATIO_PCT = 3.0

# The hand figure takes n = 1 + gmb/gm, which leaves out the share of the
# subthreshold slope that interface states add in PSP, so the kit's NMOS
# reads 5-7.5 % under it. Absolute agreement is held at 10 %; the ratio of
# two temperatures cancels that share and is held at 3 %. A table built at
# the wrong temperature (27 against -40 C) moves both by 29 %.
WEAK_INVERSION_PCT = 10.0

# Cases that fail and stay in, each a row of tests/misses.md: printed as
# MISS, they do not set the exit status; one that passes says so.
LISTED_MISSES = {
    "mismatch.nmos.w8_l0.13.sigma_beta_err_pct",
    "mismatch.pmos.w8_l0.13.sigma_beta_err_pct",
}

# Off the grid in every coordinate: W between 2 and 4, L between 0.6 and
# 0.8, VDS between grid steps, VSB between 0 and 0.3, VGS between steps.
DIRECT_POINTS = {
    "nmos": {"w_um": 3.0, "l_um": 0.7, "vds": 0.575, "vsb": 0.15, "vgs": 0.5125},
    "pmos": {"w_um": 3.0, "l_um": 0.7, "vds": 0.575, "vsb": 0.15, "vgs": 0.6125},
}
DIRECT_QUANTITIES = ("ids", "gm", "gds", "gmb", "vth", "vdss", "sid", "sfl")
AC_HZ = 1e6
WEAK_INVERSION_DEVICE = {"w_um": 2.0, "l_um": 3.0, "vds": 0.6, "vsb": 0.0}


def error_pct(value, reference):
    if reference == 0 or not np.isfinite(value) or not np.isfinite(reference):
        raise TableError(f"cannot compare {value!r} with {reference!r}")
    return 100.0 * (value - reference) / abs(reference)


# DIRECT NGSPICE

def direct_deck(corner):
    """Both devices at their points: op for currents, conductances,
    voltages and noise; then AC at 1 MHz, first on the gate (gate
    capacitance), then on the drain (gate-drain and drain capacitance),
    a second simulation of the capacitances the table builds from op
    outputs."""
    lines, kit = tables.deck_head(f"batlad table check: corner={corner.name}", corner.process, corner.temp_c)
    prints, acs = [], []
    for dev, p in DIRECT_POINTS.items():
        s = 1 if dev == "nmos" else -1
        t = dev[0]
        lines += [f"Vg{t} g{t} 0 dc {s * p['vgs']:g} ac 1", f"Vd{t} d{t} 0 dc {s * p['vds']:g} ac 0",
                  f"Vb{t} b{t} 0 {-s * p['vsb']:g}",
                  f"x{t} d{t} g{t} 0 b{t} {DEVICES[dev]} w={p['w_um']:g}u l={p['l_um']:g}u ng=1"]
        prints += [f"@n.x{t}.n{DEVICES[dev]}[{q}]" for q in DIRECT_QUANTITIES]
        acs.append(t)
    w = 2 * math.pi * AC_HZ
    lines += [".control", f"pre_osdi {kit['psp']}", "set num_threads=1", "op"]
    lines += [f"print {p}" for p in prints]
    lines.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
    for t in acs:
        lines += [f"let ac_cgg_{t} = -imag(i(vg{t}))/{w:.9g}", f"print ac_cgg_{t}"]
    for t in acs:
        lines += [f"alter @vg{t}[acmag] = 0", f"alter @vd{t}[acmag] = 1"]
    lines.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
    for t in acs:
        lines += [f"let ac_cgd_{t} = imag(i(vg{t}))/{w:.9g}", f"let ac_cdd_{t} = -imag(i(vd{t}))/{w:.9g}",
                  f"print ac_cgd_{t}", f"print ac_cdd_{t}"]
    ac_names = [f"ac_{c}_{t}" for t in acs for c in ("cgg", "cgd", "cdd")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", prints + ac_names


def parse_prints(text, names):
    """Values printed as 'name = number'; a missing or garbled one fails."""
    found = {}
    for ln in text.splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", ln)
        if m and m.group(1) in names:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError as e:
                raise TableError(f"printed value not a number: {ln.strip()!r}") from e
            if not np.isfinite(found[m.group(1)]):
                raise TableError(f"printed value not finite: {ln.strip()!r}")
    missing = [n for n in names if n not in found]
    if missing:
        raise TableError(f"ngspice printed no value for {missing[0]}")
    return found


def direct_items(corner, table, folder=BUILD):
    deck, prints = direct_deck(corner)
    log = tables.run_ngspice(deck, Path(folder) / "check" / corner.name)
    vals = parse_prints(log, prints)
    out = []
    for dev, p in DIRECT_POINTS.items():
        key = f"@n.x{dev[0]}.n{DEVICES[dev]}"
        d = {q: abs(vals[f"{key}[{q}]"]) for q in DIRECT_QUANTITIES}
        d.update({c: vals[f"ac_{c}_{dev[0]}"] for c in ("cgg", "cgd", "cdd")})
        w = p["w_um"]
        look = table.point(dev, w, p["l_um"], p["vds"], p["vsb"], vgs=p["vgs"])
        back = table.point(dev, w, p["l_um"], p["vds"], p["vsb"], gm_id=d["gm"] / d["ids"])
        pre = f"{corner.name}.{dev}"
        pairs = [
            ("id", look["id_w_ua_um"] * w, d["ids"] * 1e6, ID_PCT),
            ("gm_id", look["gm_id"], d["gm"] / d["ids"], ID_PCT),
            ("gm_gds", look["gm_gds"], d["gm"] / d["gds"], GM_GDS_PCT),
            ("gmb_gm", look["gmb_gm"], d["gmb"] / d["gm"], ID_PCT),
            ("ft", look["ft_ghz"], d["gm"] / (2 * np.pi * d["cgg"]) / 1e9, ID_PCT + CAP_PCT),
            ("cgg", look["cgg_w_ff_um"] * w, d["cgg"] * 1e15, CAP_PCT),
            ("cgd", look["cgd_w_ff_um"] * w, d["cgd"] * 1e15, CAP_PCT),
            ("cdd", look["cdd_w_ff_um"] * w, d["cdd"] * 1e15, CAP_PCT),
            ("sid", look["sid_w_a2hz_um"] * w, d["sid"], NOISE_PCT),
            ("sfl", look["sfl_1hz_w_a2hz_um"] * w, d["sfl"], NOISE_PCT),
        ]
        out += [item(f"{pre}.{name}_err_pct", error_pct(a, b), lim, "%") for name, a, b, lim in pairs]
        out += [
            item(f"{pre}.vth_err_mv", 1e3 * (look["vth_v"] - d["vth"]), VOLT_MV, "mV"),
            item(f"{pre}.vdsat_err_mv", 1e3 * (look["vdsat_v"] - d["vdss"]), VOLT_MV, "mV"),
            item(f"{pre}.vgs_at_gm_id_err_mv", 1e3 * (back["vgs_v"] - p["vgs"]), VOLT_MV, "mV"),
        ]
    return out


# HAND FIGURE

def weak_inversion(corner, table, dev):
    """Greatest gm/ID of a long device and q/(n k T) with n = 1 + gmb/gm
    read where that greatest value lies."""
    p = WEAK_INVERSION_DEVICE
    c = table.curves(dev, p["w_um"], p["l_um"], p["vds"], p["vsb"])
    i, peak = tables.weak_inversion_max(c["gm_id"])
    if i in (0, len(c["gm_id"]) - 1):
        raise TableError(f"{corner.name}: {dev} gm/ID has its greatest value at the end of the "
                         f"table's VGS range; the weak-inversion maximum is not inside the table")
    n = 1.0 + c["gmb_id"][i] / c["gm_id"][i]
    hand = 1.0 / (n * K_Q * (corner.temp_c + 273.15))
    return {"table_gm_id": peak, "hand_gm_id": float(hand), "n": float(n),
            "vgs_v": float(table.grid["vgs_v"][i])}


def weak_inversion_items(corners, loaded):
    """Each corner against the hand figure, and each corner's ratio to the
    first corner against the ratio of the hand figures."""
    out = []
    for dev in DEVICES:
        figs = [weak_inversion(c, loaded[c.name], dev) for c in corners]
        for c, f in zip(corners, figs):
            out.append(item(f"{c.name}.{dev}.weak_inversion_gm_id_err_pct",
                            error_pct(f["table_gm_id"], f["hand_gm_id"]), WEAK_INVERSION_PCT, "%"))
            out[-1].update(f)
        ref_c, ref = corners[0], figs[0]
        for c, f in zip(corners[1:], figs[1:]):
            ratio = f["table_gm_id"] / ref["table_gm_id"]
            hand = f["hand_gm_id"] / ref["hand_gm_id"]
            out.append(item(f"{c.name}_over_{ref_c.name}.{dev}.weak_inversion_ratio_err_pct",
                            error_pct(ratio, hand), TEMP_RATIO_PCT, "%"))
    return out


def mismatch_items(constants):
    out = []
    for dev in DEVICES:
        for row in constants[dev]["check_shapes"]:
            w, l = row["w_um"], row["l_um"]
            tag = f"mismatch.{dev}.w{w:g}_l{l:g}"
            out.append(item(f"{tag}.sigma_vt_err_pct",
                            error_pct(mismatch.sigma_vt_mv(constants, dev, w, l), row["sigma_vt_mv"]),
                            MISMATCH_PCT, "%"))
            out.append(item(f"{tag}.sigma_beta_err_pct",
                            error_pct(mismatch.sigma_beta_pct(constants, dev, w, l), row["sigma_beta_pct"]),
                            MISMATCH_PCT, "%"))
    return out


# SATURATED PAIRS

def unit_currents(table, entry, tune_ua, design_path=None):
    """The main unit's current (uA) at each tune end's IBIAS in the core's
    first integrator, and one sink unit's operating point in integ at its
    design bias, (|VGS| V, |VDS| V, ID uA), from the integrator model on
    table: the bias lines set them, 1:1 only where the lines' devices are
    the units."""
    try:
        design = design_mod.load(design_path or design_mod.DESIGN)
        first = design_mod.core(design)
    except design_mod.DesignError as e:
        raise TableError(f"saturated pairs: {e}") from e
    try:
        tune = tuple(1e6 * models.integ_op(table, models.IntegSizes.from_design(first, ib, "integ1"))["i_main_a"]
                     for ib in tune_ua)
        op = models.integ_op(table, models.IntegSizes.from_design({"integ": entry}))
        sink = (*op["sink_bias_v"], 1e6 * op["i_bias_a"])
    except models.ModelError as e:
        raise TableError(f"saturated pairs: {e}") from e
    return tune, sink


def pair_sat_run(table, entry, tune_ua, sink, folder=BUILD):
    """The integ's units in saturation on the kit's mismatch library, one
    run in its own folder."""
    points = mismatch.sat_points(table, entry, tune_ua, sink)
    run_folder = Path(folder) / "check" / "pair_sat"
    tables.run_ngspice(mismatch.sat_deck(points), run_folder)
    return mismatch.sat_sigmas(run_folder / "pairs.raw", points)


def pair_sat_items(constants, rows):
    """The fit's sigmas of dID/ID and of dgm/gm at each pair's own mean
    gm/ID, the latter with the tables' kappa at the point, against the
    pairs' measured sigmas."""
    if not rows:
        raise TableError("saturated pairs: no point measured")
    out = []
    for r in rows:
        fit = mismatch.sat_sigma_fit_pct(constants, r["dev"], r["w_um"], r["l_um"], r["gm_id"])
        out.append(item(f"pair_sat.{r['tag']}.sigma_id_err_pct", error_pct(fit, r["sigma_id_pct"]),
                        MISMATCH_PCT, "%"))
        out[-1]["figures"] = {"vgs_v": r["vgs_v"], "vds_v": r["vds_v"], "id_ua": r["id_ua"],
                              "gm_id": r["gm_id"], "sigma_id_pct": r["sigma_id_pct"],
                              "fit_sigma_id_pct": fit, "sat_margin_mv": r["margin_mv"]}

        fit_gm = mismatch.sat_gm_sigma_fit_pct(constants, r["dev"], r["w_um"], r["l_um"], r["gm_id"],
                                               r["kappa"])
        out.append(item(f"pair_sat.{r['tag']}.sigma_gm_err_pct", error_pct(fit_gm, r["sigma_gm_pct"]),
                        MISMATCH_PCT, "%"))
        out[-1]["figures"] = {"kappa": r["kappa"], "sigma_gm_pct": r["sigma_gm_pct"],
                              "fit_sigma_gm_pct": fit_gm}
    return out


def figure_lines(items):
    """Figures that items carry beside their judged value, as name = value."""
    return [f"{it['name'].rsplit('.', 1)[0]}.{k} = {v:.4g}"
            for it in items for k, v in it.get("figures", {}).items()]


# RUN ALL

def run(spec, folder=BUILD, design_path=None):
    corners = spec.signoff_corners()
    if not corners:
        raise TableError(f"{spec.path}: no sign-off corner to check")
    loaded = {c.name: tables.load(c.name, folder) for c in corners}
    for c in corners:
        t = loaded[c.name]
        if (t.process, t.temp_c) != (c.process, c.temp_c):
            raise TableError(f"{t.path}: built at {t.process} {t.temp_c:g} C, the spec file's {c.name} is "
                             f"{c.process} {c.temp_c:g} C; run make tables")
    constants = mismatch.load_constants(Path(folder) / "mismatch.json")
    sat_table = tables.load(mismatch.SAT_CORNER, folder)
    if (sat_table.process, sat_table.temp_c) != ("tt", 27.0):
        raise TableError(f"{sat_table.path}: built at {sat_table.process} {sat_table.temp_c:g} C, the "
                         f"mismatch library is tt 27 C")
    entry = mismatch.integ_entry(design_path)
    tune_ua, sink = unit_currents(sat_table, entry, mismatch.tune_ends_ua(design_path), design_path)
    with ThreadPoolExecutor(max_workers=len(corners) + 1) as pool:
        sat = pool.submit(pair_sat_run, sat_table, entry, tune_ua, sink, folder)
        direct = list(pool.map(lambda c: direct_items(c, loaded[c.name], folder), corners))
        sat_rows = sat.result()
    items = [it for d in direct for it in d]
    items += weak_inversion_items(corners, loaded)
    items += mismatch_items(constants)
    items += pair_sat_items(constants, sat_rows)
    return items


def report(items, listed=LISTED_MISSES):
    lines = [f"{it['name']} = {it['value']:.3f}  (limit +-{it['limit']:g} {it['unit']}) {verdict(it, listed)}"
             for it in items]
    judged = [it for it in items if it["name"] not in listed]
    w = worst(judged)
    lines.append(f"worst = {w['name']} {w['value']:.3f} {w['unit']}")
    misses = sum(not it["pass"] for it in items if it["name"] in listed)
    lines.append(f"table check: {len(judged) - len(failed(items, listed))} of {len(judged)} items pass, "
                 f"{misses} listed misses")
    return "\n".join(lines)


def main(spec):
    items = run(spec)
    text = "\n".join(figure_lines(items) + [report(items)])
    print(text)
    (BUILD / "check.txt").write_text(text + "\n")
    return 1 if failed(items, LISTED_MISSES) else 0
