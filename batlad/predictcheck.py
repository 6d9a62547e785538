import argparse
import csv
import math
import sys
from pathlib import Path

from . import crossings, models, tables, verdicts
from . import design as design_mod
from . import spec as specfile

BUILD = Path("build/predict")

# LIMITS
FU_PCT = 10.0
POWER_PCT = 10.0
VIN_MV = 20.0
A0_DB = 1.0
CM_GAIN_DB = 1.0
MARGIN_MV = 10.0
VERDICT_MV = 10.0         # verdicts are judged where the measured margin is wider
THD_RATIO = 1.5

# Bias points inside each corner's saturation window (the sweep of
# doc/integ.md): every signal device of the schematic saturated at both.
POINTS_UA = {
    "typical": (9.0, 10.0, 18.0),
    "slow_hot": (8.0, 10.0, 12.0),
    "fast_cold": (12.0, 10.0, 28.0),
}
# (corner, IBIAS uA, f_sig Hz, on the schematic)
THD_POINTS = (("typical", 10.0, 25e6, False), ("typical", 10.0, 25e6, True),
              ("typical", 10.0, 1e6, False), ("typical", 10.0, 1e6, True))
SWEEP_UA = (3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 15.0, 20.0, 25.0, 30.0)

# tau at half and twice the bias, from the tables' gm at that current
# (design review V4): fu and its ratio to the base point's
TAU_POINT = ("typical", 10.0, (5.0, 20.0))
TAU_RATIO_PCT = 5.0

# The node's loss split by stack at one point, against the devices' .op
# figures (int_loss, PMOS form)
LOSS_POINT = ("typical", 10.0)
LOSS_PCT = 10.0
LOSS_FORMS = ("pmos",)

# Cases that fail and stay in, each a row of tests/misses.md: printed as
# MISS, they do not set the exit status.
LISTED_MISSES = {
    "integ_nmos.typical.ibias10u.f1MHz.extracted.thd_ratio",
    "integ_nmos.typical.ibias10u.f1MHz.schematic.thd_ratio",
    "integ.typical.ibias5.137u.f1MHz.schematic.thd_ratio",
}


class CheckError(RuntimeError):
    pass


# JUDGING

def judge(name, value, lo, hi, unit):
    if not math.isfinite(value):
        raise CheckError(f"{name}: not a number ({value!r})")
    return {"name": name, "value": float(value), "lo": lo, "hi": hi, "unit": unit,
            "pass": bool(lo <= value <= hi)}


def compare(where, pred, meas):
    """Items of one bias point: model against the benches' figures."""
    for key in ("fu_mhz", "a0_db", "vin_v", "cm_gain_db", "power_uw"):
        if key not in meas:
            raise CheckError(f"{where}: the benches printed no {key}")
    items = [
        judge(f"{where}.fu_err_pct", 100 * (pred["fu_mhz"] - meas["fu_mhz"]) / meas["fu_mhz"],
              -FU_PCT, FU_PCT, "%"),
        judge(f"{where}.power_err_pct", 100 * (pred["power_uw"] - meas["power_uw"]) / meas["power_uw"],
              -POWER_PCT, POWER_PCT, "%"),
        judge(f"{where}.vin_err_mv", 1e3 * (pred["vin_v"] - meas["vin_v"]), -VIN_MV, VIN_MV, "mV"),
        judge(f"{where}.a0_err_db", pred["a0_db"] - meas["a0_db"], -A0_DB, A0_DB, "dB"),
        judge(f"{where}.cm_gain_err_db", pred["cm_gain_db"] - meas["cm_gain_db"],
              -CM_GAIN_DB, CM_GAIN_DB, "dB"),
    ]
    sat = [k for k in meas if k.startswith("sat_") and k.endswith("_mv")]
    if not sat:
        raise CheckError(f"{where}: the benches printed no saturation margin")
    for key in sat:
        if key not in pred:
            raise CheckError(f"{where}: the model gives no {key}")
        dev = key[4:-3]
        items.append(judge(f"{where}.{dev}.margin_err_mv", pred[key] - meas[key],
                           -MARGIN_MV, MARGIN_MV, "mV"))
        if abs(meas[key]) > VERDICT_MV:
            agree = (pred[key] >= 0) == (meas[key] >= 0)
            items.append(judge(f"{where}.{dev}.verdict_differs", 0.0 if agree else 1.0, 0, 0, ""))
    return items


def compare_loss(where, ss, op, sizes, meas):
    """The node's loss split (signal stacks, sinks), each device's gds and
    the conductance of an output pair (the load it puts on a receiving
    node), model against int_loss."""
    for key in ("g_stacks_us", "g_sinks_us", "g_node_us", "gds_mm_us", "gds_mc_us", "gds_mb_us", "gds_mbc_us",
                "g_output_us"):
        if key not in meas:
            raise CheckError(f"{where}: int_loss printed no {key}")
    o, s = op["ops"], sizes
    pred = {"g_stacks_us": 1e6 * ss["g_stacks"], "g_sinks_us": 1e6 * ss["g_bias"],
            "gds_mm_us": 1e6 * s.main_units * o["mm"]["gds"], "gds_mc_us": 1e6 * s.main_units * o["mc"]["gds"],
            "gds_mb_us": 1e6 * s.bias_units * o["mb"]["gds"], "gds_mbc_us": 1e6 * s.bias_units * o["mbc"]["gds"]}
    pred["g_node_us"] = pred["g_stacks_us"] + pred["g_sinks_us"]
    pred["g_output_us"] = 1e6 * models.arriving_load(op, sizes)[0]
    return [judge(f"{where}.{key[:-3]}_err_pct", 100 * (pred[key] - meas[key]) / meas[key],
                  -LOSS_PCT, LOSS_PCT, "%") for key in pred]


def compare_tau(where, pred_base, meas_base, pred, meas):
    """fu at another bias, and its ratio to the base point's."""
    if meas.get("fu_mhz", 0) <= 0 or meas_base.get("fu_mhz", 0) <= 0:
        raise CheckError(f"{where}: int_ac printed no usable fu_mhz")
    ratio_pred = pred["fu_mhz"] / pred_base["fu_mhz"]
    ratio_meas = meas["fu_mhz"] / meas_base["fu_mhz"]
    return [judge(f"{where}.fu_err_pct", 100 * (pred["fu_mhz"] - meas["fu_mhz"]) / meas["fu_mhz"],
                  -FU_PCT, FU_PCT, "%"),
            judge(f"{where}.fu_ratio_err_pct", 100 * (ratio_pred - ratio_meas) / ratio_meas,
                  -TAU_RATIO_PCT, TAU_RATIO_PCT, "%")]


def compare_thd(where, pred, meas):
    if "thd_pct" not in meas or meas["thd_pct"] <= 0:
        raise CheckError(f"{where}: int_thd printed no usable thd_pct")
    return [judge(f"{where}.thd_ratio", pred["thd_pct"] / meas["thd_pct"],
                  1 / THD_RATIO, THD_RATIO, "")]


def verdict(it, listed=LISTED_MISSES):
    return verdicts.verdict(it, listed)


def failed(items, listed=LISTED_MISSES):
    return verdicts.failed(items, listed)


def report(items, listed=LISTED_MISSES):
    if not items:
        raise CheckError("no items to judge")
    lines = [f"{it['name']} = {it['value']:.3f} {it['unit']} (from {it['lo']:g} to {it['hi']:g}) "
             f"{verdict(it, listed)}" for it in items]
    bad = failed(items, listed)
    misses = sum(not it["pass"] and it["name"] in listed for it in items)
    lines.append(f"prediction check: {sum(it['pass'] for it in items)} of {len(items)} items pass, "
                 f"{misses} listed misses, {len(bad)} failures")
    return "\n".join(lines)


# RUNS

def measure(config, corner, ibias_ua, schematic_only=False):
    params = {"ibias": f"{ibias_ua:g}u"}
    meas = {}
    for bench, schematic in (("int_ac", schematic_only), ("int_cm", schematic_only), ("int_op", True)):
        figures = crossings.sim(config, bench, corner, None, schematic, params)
        if bench == "int_cm":
            figures = {"cm_gain_db": figures["gain_db"], "power_uw": figures["power_uw"]}
        if bench == "int_op":
            figures.pop("vin_v", None)
        meas.update(figures)
    return meas


def predict(spec, corner, ibias_ua, design, entry=models.ENTRY, swing=None, f_thd_hz=models.F_THD_HZ):
    sizes = models.IntegSizes.from_design(design, ibias_ua, entry)
    return models.predict_integ(tables.load(corner.name), sizes, corner.cap, spec.vdd, swing, f_thd_hz)


def points_of(design, entry):
    """The bias points of one entry: the fixed ones above; for the lone
    integ of a sized design, whose file gives the filter's bias per unit at
    both tune ends, those two and their geometric mean at every sign-off
    corner, with THD, the node's loss and tau at the integ's own bias."""
    lpf = design.get("lpf3") if isinstance(design, dict) else None
    if entry != "integ" or not isinstance(lpf, dict) or "ibias_ua" not in lpf:
        return POINTS_UA, THD_POINTS, TAU_POINT, LOSS_POINT
    try:
        t0, t1 = float(lpf["ibias_ua"]["tune0"]), float(lpf["ibias_ua"]["tune1"])
        ib = float(design_mod.integ(design, entry)["ibias_ua"])
    except (KeyError, TypeError, ValueError) as e:
        raise CheckError(f"design: lpf3.ibias_ua or integ.ibias_ua garbled: {e}") from None
    if not 0 < t0 < t1:
        raise CheckError(f"design: lpf3.ibias_ua tune0 {t0:g} and tune1 {t1:g} uA are no range")
    three = (round(t0, 3), round(math.sqrt(t0 * t1), 3), round(t1, 3))
    ib = round(ib, 3)
    return ({c: three for c in POINTS_UA}, tuple((c, ib, f, sch) for c, _, f, sch in THD_POINTS),
            (TAU_POINT[0], ib, (round(ib / 2, 3), round(2 * ib, 3))), (LOSS_POINT[0], ib))


def run(spec, config, design, entry=models.ENTRY, schematic_only=False):
    """Every item of one entry, named after it. schematic_only runs every
    bench on the schematic, as the model leaves the wiring out."""
    items = []
    points_ua, thd_points, tau_point, loss_point = points_of(design, entry)
    for name, biases in points_ua.items():
        corner = models.corner_of(spec, name)
        for ibias in biases:
            where = f"{entry}.{name}.ibias{ibias:g}u"
            items += compare(where, predict(spec, corner, ibias, design, entry),
                             measure(config, corner, ibias, schematic_only))
            print(f"{where}: compared", flush=True)
    for name, ibias, f_hz, schematic in thd_points:
        if schematic_only and not schematic:
            continue
        corner = models.corner_of(spec, name)
        # the bench's drive is swing times one unit's current, which the
        # bias lines set; the model's unit current is passed so both sides
        # take one amplitude
        unit_ua = 1e6 * models.integ_op(tables.load(corner.name), models.IntegSizes.from_design(
            design, ibias, entry), spec.vdd)["i_main_a"]
        meas = crossings.sim(config, "int_thd", corner, None, schematic,
                             {"ibias": f"{ibias:g}u", "f_sig": f"{f_hz:g}", "iunit": f"{unit_ua:.6g}u"})
        where = f"{entry}.{name}.ibias{ibias:g}u.f{f_hz / 1e6:g}MHz.{'schematic' if schematic else 'extracted'}"
        items += compare_thd(where, predict(spec, corner, ibias, design, entry, spec.swing, f_hz), meas)
        print(f"{where}: compared", flush=True)

    # tau at other biases
    name, base, others = tau_point
    corner = models.corner_of(spec, name)

    def fu_meas(ib):
        return crossings.sim(config, "int_ac", corner, None, schematic_only, {"ibias": f"{ib:g}u"})

    if others:
        pred_base, meas_base = predict(spec, corner, base, design, entry), fu_meas(base)
    for ib in others:
        where = f"{entry}.{name}.tau.ibias{ib:g}u"
        items += compare_tau(where, pred_base, meas_base, predict(spec, corner, ib, design, entry), fu_meas(ib))
        print(f"{where}: compared", flush=True)

    # the node's loss split
    sizes = models.IntegSizes.from_design(design, None, entry)
    if sizes.signal in LOSS_FORMS:
        name, ib = loss_point
        corner = models.corner_of(spec, name)
        sizes = models.IntegSizes.from_design(design, ib, entry)
        op = models.integ_op(tables.load(corner.name), sizes, spec.vdd)
        ss = models.integ_small_signal(op, sizes, corner.cap, corner.temp_c)
        meas = crossings.sim(config, "int_loss", corner, None, True, {"ibias": f"{ib:g}u"})
        where = f"{entry}.{name}.ibias{ib:g}u.loss"
        items += compare_loss(where, ss, op, sizes, meas)
        print(f"{where}: compared", flush=True)
    return items


# SWEEP OF THE BIAS

def window(rows, key):
    """Lowest and highest bias of the widest run of consecutive biases where
    every margin of key's source is at least zero; None where none is."""
    rows = sorted(rows, key=lambda r: r["ibias_ua"])
    ok = [all(v >= 0 for v in r[key].values()) for r in rows]   # NaN is never >= 0
    return models.widest_run([r["ibias_ua"] for r in rows], ok)


def sweep(spec, config, design, entry=models.ENTRY, out=BUILD, schematic_only=False):
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in spec.signoff_corners():
        for ibias in SWEEP_UA:
            try:
                pred = predict(spec, corner, ibias, design, entry)
            except (models.ModelError, tables.TableError) as e:
                print(f"{corner.name} {ibias:g} uA: model has no operating point: {e}", flush=True)
                pred = {"fu_mhz": math.nan, "a0_db": math.nan, "sat_none_mv": math.nan}
            ac = crossings.sim(config, "int_ac", corner, None, schematic_only, {"ibias": f"{ibias:g}u"})
            op = crossings.sim(config, "int_op", corner, None, True, {"ibias": f"{ibias:g}u"})
            rows.append({
                "corner": corner.name, "ibias_ua": ibias,
                "fu_mhz_model": pred["fu_mhz"], "fu_mhz_sim": ac["fu_mhz"],
                "a0_db_model": pred["a0_db"], "a0_db_sim": ac["a0_db"],
                "margins_model": {k: v for k, v in pred.items() if k.startswith("sat_")},
                "margins_sim": {k: v for k, v in op.items() if k.startswith("sat_")},
            })
            print(f"{corner.name} {ibias:g} uA: fu {pred['fu_mhz']:.2f} model, {ac['fu_mhz']:.2f} ngspice",
                  flush=True)
    with open(out / f"sweep_{entry}.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "ibias_ua", "fu_mhz_model", "fu_mhz_sim", "a0_db_model", "a0_db_sim",
                    "min_margin_mv_model", "min_margin_mv_sim"])
        for r in rows:
            w.writerow([r["corner"], r["ibias_ua"], f"{r['fu_mhz_model']:.4g}", f"{r['fu_mhz_sim']:.4g}",
                        f"{r['a0_db_model']:.4g}", f"{r['a0_db_sim']:.4g}",
                        f"{min(r['margins_model'].values()):.4g}", f"{min(r['margins_sim'].values()):.4g}"])
    for corner in spec.signoff_corners():
        mine = [r for r in rows if r["corner"] == corner.name]
        print(f"{corner.name}: saturated from-to (uA) model {window(mine, 'margins_model')}, "
              f"ngspice {window(mine, 'margins_sim')}")
    return rows


def plot(rows, path, entry=models.ENTRY):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    matplotlib.rcParams["svg.hashsalt"] = "batlad"
    fig, ax = plt.subplots(figsize=(6, 4))
    for corner, color in zip(sorted({r["corner"] for r in rows}), ("C0", "C1", "C2")):
        mine = [r for r in rows if r["corner"] == corner]
        x = [r["ibias_ua"] for r in mine]
        ax.plot(x, [r["fu_mhz_model"] for r in mine], "-", color=color, label=f"{corner} model")
        ax.plot(x, [r["fu_mhz_sim"] for r in mine], "o", color=color, label=f"{corner} ngspice")
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("IBIAS (uA)")
    ax.set_ylabel("fu (MHz)")
    ax.set_title(f"{entry}: unity-gain frequency against bias")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, metadata={"Date": None, "Creator": "batlad.predictcheck"})
    plt.close(fig)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m batlad predictcheck",
        description="the integrator model against signoff sim runs of integ")
    parser.add_argument("what", choices=["check", "sweep"])
    parser.add_argument("spec")
    parser.add_argument("config")
    parser.add_argument("--design", default=str(design_mod.DESIGN))
    parser.add_argument("--entry", default=models.ENTRY,
                        help="the design file's integrator entry that CONFIG builds "
                             f"(default {models.ENTRY})")
    parser.add_argument("--schematic", action="store_true",
                        help="run every bench on the schematic (default: int_ac and int_cm extracted)")
    parser.add_argument("--plot", help="sweep: write the fu plot here (SVG)")
    args = parser.parse_args(argv)
    try:
        spec = specfile.load(args.spec)
        design = design_mod.load(args.design)

        # an entry the model refuses fails here, before any run; the sweep
        # would otherwise read the refusal as no operating point
        models.IntegSizes.from_design(design, None, args.entry)
        if args.what == "sweep":
            rows = sweep(spec, args.config, design, args.entry, schematic_only=args.schematic)
            if args.plot:
                plot(rows, args.plot, args.entry)
            return 0
        items = run(spec, args.config, design, args.entry, args.schematic)
        text = report(items)
    except (CheckError, crossings.CrossingError, models.ModelError, specfile.SpecError,
            tables.TableError, design_mod.DesignError) as e:
        sys.stderr.write(f"error: {e}\n")
        return 1
    print(text)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / f"check_{args.entry}.txt").write_text(text + "\n")
    return 1 if failed(items) else 0


if __name__ == "__main__":
    sys.exit(main())
