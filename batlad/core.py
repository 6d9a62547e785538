import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from . import crossings, filtermodel, mismatch, models, predictcheck, reference, tables
from . import design as design_mod
from . import spec as specfile

ENTRY = "lpf3"
TUNES = (0, 1)
SAMPLES = 30
BUILD = Path("build/core")

# LIMITS of the nominal figures against core_ac on the schematic. Each is
# well under what a factor of 2 in a gain or frequency (6 dB, 100 %) or a
# swapped sense of attenuation or peaking would move.
GAIN_DB = 0.5
F3DB_PCT = 15.0
ATTEN_DB = 3.0
PEAKING_DB = 0.5
POWER_PCT = 10.0
SIGMA_PCT = 30.0          # the note's bar for a model sigma
IB1_PCT = 5.0             # core_thd's I_B1 against core_op's sink current
FOURIER_PCT = 1.0         # the project's THD against ngspice's fourier on the same run
THD_RATIO = 1.5           # the THD model against core_thd: off by more is listed, not judged

# Cases that fail and stay in, each a row of tests/misses.md
LISTED_MISSES = set()

SIGMA_KEYS = ("gain_db", "atten3x_db", "f3db_mhz", "offset_ua")


class CoreError(RuntimeError):
    pass


# DESIGN

def bias_ua(design, tune, entry=ENTRY, scale=1.0):
    """One unit's bias at a tune setting, linear between the design's ends
    as core_ac reads it."""
    tune0, tune1 = design_mod.tune_ends(design, entry)
    if not 0 <= tune <= 1:
        raise CoreError(f"tune must lie in [0, 1], got {tune!r}")
    return scale * (tune0 + tune * (tune1 - tune0))


def integ_sizes(design, ib_ua, entry=ENTRY):
    """Each integrator's sizes at a unit bias of ib_ua on integ1, the others
    at their design ratio to it."""
    entries = design_mod.core(design, entry)
    first = entries["integ1"]["ibias_ua"]
    return [models.IntegSizes.from_design(entries, ib_ua * d["ibias_ua"] / first, key)
            for key, d in entries.items()]


# MODEL

def predict(spec, corner, design, tune, entry=ENTRY, scale=1.0):
    """The filter model at one corner and tune setting: each integrator's
    operating point and small signal from the tables, the load of the
    output pairs arriving at its node from their senders, and the ladder's
    figures with these real integrators. The output pairs' DC errors move
    the nodes they feed (first order, in the common-mode balance), and
    with them the gm on each gate."""
    table = tables.load(corner.name)
    sizes = integ_sizes(design, bias_ua(design, tune, entry, scale), entry)
    n = len(sizes)
    ops = [models.integ_op(table, s, spec.vdd) for s in sizes]
    sss = [models.integ_small_signal(op, s, corner.cap, corner.temp_c) for op, s in zip(ops, sizes)]

    # output DC errors into the nodes they feed
    entries = [models.balance_entry(op, s) for op, s in zip(ops, sizes)]
    shifts = filtermodel.output_dc_shifts(entries, [op["i_main_a"] for op in ops],
                                          [op["output_error_a"] for op in ops])
    sss = [models.shifted(ss, s, e, float(z)) for ss, s, e, z in zip(sss, sizes, entries, shifts)]

    g_arrive, c_arrive = [0.0] * n, [0.0] * n
    for j, i in filtermodel.output_copies(n):
        if i < n:
            g, c = models.arriving_load(ops[j], sizes[j])
            g_arrive[i] += g
            c_arrive[i] += c
    taus, a0s, fps = zip(*(models.in_filter(ss, s, g_arrive[i], c_arrive[i])
                           for i, (s, ss) in enumerate(zip(sizes, sss))))
    taus, a0s, fps = list(taus), list(a0s), list(fps)
    fig = filtermodel.filter_figures(taus, a0s, fps)
    fig["peaking_db"] = filtermodel.peaking_db(taus, a0s, fps)

    # each node draws back what its arriving pairs' copies leave out; the
    # pair at the filter output is held by the bench
    held = sum(ops[j]["held_pair_w"] for j, i in filtermodel.output_copies(n) if i < n)
    fig["power_mw"] = 1e3 * (sum(op["power_w"] for op in ops) + held)

    # the filter output's DC current as core_ac reads it: the last
    # integrator's, its copies moved with its node
    last, (t_last, _) = ops[-1], filtermodel.output_ratios(entries[-1])
    moved = last["i_out_a"] * t_last * float(shifts[-1])
    fig["iout_dc_ua"] = 1e6 * (last["iout_dc_a"] + (moved if sizes[-1].signal == "pmos" else -moved))

    # each node moved by its units' shift, z / (gm/ID) from the signal rail
    nodes = [op["u_in"] + float(z) / e["gm_id_main"] for op, e, z in zip(ops, entries, shifts)]
    fig["v_nodes_v"] = [u if s.signal == "nmos" else spec.vdd - u for u, s in zip(nodes, sizes)]
    fig["vin_v"] = fig["v_nodes_v"][0]
    fig["margins_mv"] = core_margins(ops, sizes, spec.vdd, nodes)
    fig["dc_shifts"] = [float(z) for z in shifts]
    fig.update(taus=taus, a0s=a0s, fps=fps, ops=ops, sizes=sizes)
    return fig


def core_margins(ops, sizes, vdd, nodes=None):
    """Least margin (mV) of each device kind over the integrators, each
    integrator's stacks at its node (nodes, u from the signal rail; each
    solved V(IN) where not given), the output pairs judged with their gates
    at the sender's node and their drains at the node each feeds: a
    neighbour's input node, or for the filter output the level core_op
    holds it at, integ1's input node."""
    n = len(ops)
    nodes = [op["u_in"] for op in ops] if nodes is None else nodes
    out = {}

    def take(margins):
        for kind, m in margins.items():
            out[kind] = min(out.get(kind, math.inf), float(m))

    for op, s, u in zip(ops, sizes, nodes):
        own = models.node_margins(op, s, u, vdd)
        take({kind: own.get(kind, m) for kind, m in op["margins_mv"].items()
              if kind not in ("mo", "moc", "mbo", "mboc")})
    for j, i in filtermodel.output_copies(n):
        take(models.output_margins(ops[j], sizes[j], nodes[i if i < n else 0], vdd, nodes[j]))
    return out


def sigmas(fig, constants, vdd):
    """The model's sigma of gain, attenuation and f3db (first order in each
    unit's gm and current mismatch and in each integrator's bias line) and
    of the differential output offset (uA), from the figures of predict."""
    sizes, ops = fig["sizes"], fig["ops"]
    units = [models.mismatch_entry(op, s, constants, vdd) for s, op in zip(sizes, ops)]
    out = filtermodel.gain_sigmas(fig["taus"], units, fig["a0s"], fig["fps"])
    ks, sig_main, sig_bias, sig_output, ib_copy, io_copy = [], [], [], [], [], []
    for s, op in zip(sizes, ops):
        o = op["ops"]
        bia = "nmos" if s.signal == "pmos" else "pmos"
        # pair sigma of one unit's current in saturation, as a fraction
        main = mismatch.sat_sigma_fit_pct(constants, s.signal, *s.unit_main, o["mm"]["gm"] / o["mm"]["id"]) / 100
        bias = mismatch.sat_sigma_fit_pct(constants, bia, *s.unit_bias, o["mb"]["gm"] / o["mb"]["id"]) / 100
        output = mismatch.sat_sigma_fit_pct(constants, s.signal, *s.output_unit,
                                            o["mo"]["gm"] / o["mo"]["id"]) / 100
        ks.append(s.k)
        sig_main.append(main / math.sqrt(s.output_units))
        sig_bias.append(bias / math.sqrt(s.output_units))
        sig_output.append(output / math.sqrt(s.output_units))
        ib_copy.append(s.output_units * op["i_bias_a"])
        io_copy.append(ib_copy[-1] - op["output_error_a"])
    out["offset_ua"] = filtermodel.offset_sigma_ua(ks, sig_main, sig_bias, ib_copy, fig["a0s"], sig_output,
                                                   io_copy)
    if not set(SIGMA_KEYS) <= set(out):
        raise CoreError(f"the model gave sigmas of {sorted(out)}")
    return out


# SIMULATION

MISMATCH = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+?)\.\.(\S+?)\(sigma (\S+)\)$")


def signoff_sim(cmd):
    """One signoff sim call; a run whose rows are only met or missed
    passes, any other failure is an error."""
    try:
        p = subprocess.run(cmd, capture_output=True, text=True)
    except FileNotFoundError:
        raise CoreError("signoff is not on PATH") from None
    if p.returncode != 0 and not crossings.rows_missed_only(p.returncode, p.stdout, p.stderr):
        raise CoreError(f"{' '.join(cmd)} failed ({p.returncode}): {(p.stderr or p.stdout).strip()[-400:]}")
    return p.stdout


def run_sim(config, bench, corner, params, samples=0):
    cmd = ["signoff", "sim", str(config), bench, "--corner", corner, "--schematic"]
    for k, v in params.items():
        cmd += ["--at", f"{k}={v}"]
    if samples:
        cmd += ["--samples", str(samples)]
    return signoff_sim(cmd)


def run_extracted(config, bench, corners, params, out=None, jobs=None):
    """signoff sim of a bench on the extracted netlist, at the corners
    given (commas between them) and each parameter's values, in a folder of
    its own: the default one is signoff run's, and each run empties it."""
    cmd = ["signoff", "sim", str(config), bench, "--corner", corners, "--out", str(out or BUILD / f"sim.{bench}")]
    for k, v in params.items():
        cmd += ["--at", f"{k}={v}"]
    if jobs:
        cmd += ["-j", str(jobs)]
    return signoff_sim(cmd)


def parse_samples(text, bench, corner):
    """Sigma of each figure from signoff sim's mismatch line."""
    lines = [ln for ln in text.splitlines() if ln.startswith(f"{bench} {corner}") and " mismatch: " in ln]
    if len(lines) != 1:
        raise CoreError(f"{bench} at {corner}: {len(lines)} mismatch lines in signoff sim's output")
    out = {}
    for item in lines[0].split(" mismatch: ", 1)[1].split(", "):
        item = item.strip()
        m = MISMATCH.match(item)
        if m:
            try:
                lo, hi, sigma = float(m.group(2)), float(m.group(3)), float(m.group(4))
            except ValueError:
                raise CoreError(f"{bench} at {corner}: unparsed figure {item!r}") from None
            if not all(math.isfinite(v) for v in (lo, hi, sigma)) or sigma < 0 or lo > hi:
                raise CoreError(f"{bench} at {corner}: unparsed figure {item!r}")
            out[m.group(1)] = {"lo": lo, "hi": hi, "sigma": sigma}
        elif not re.match(r"^[A-Za-z_][A-Za-z0-9_]*=\S+$", item):
            raise CoreError(f"{bench} at {corner}: unparsed figure {item!r}")
    if not out:
        raise CoreError(f"{bench} at {corner}: no spread in the mismatch line")
    return out


POINT = re.compile(r"^(\S+) (\S+) tune=(\S+):")


def _at_tune(line, bench, corner):
    """The tune of a figure line of this bench and corner, or None."""
    m = POINT.match(line)
    if not m or m.group(1) != bench or m.group(2) != corner:
        return None
    try:
        return float(m.group(3))
    except ValueError:
        raise CoreError(f"{bench} at {corner}: unparsed tune in {line[:60]!r}") from None


def parse_points(text, bench, corners, tunes=TUNES):
    """The figures of each (corner, tune) point from signoff sim's lines;
    each point must be printed once."""
    out = {}
    for corner in corners:
        for tune in tunes:
            lines = [ln for ln in text.splitlines() if _at_tune(ln, bench, corner) == tune]
            if len(lines) != 1:
                raise CoreError(f"{bench} at {corner}, tune {tune}: {len(lines)} figure lines in signoff sim's output")
            out[(corner, tune)] = crossings.parse_sim(lines[0], bench, corner)
    return out


def measure(config, corner, tune, scale=None):
    params = {"tune": tune} if scale is None else {"tune": tune, "ib_scale": f"{scale:.6g}"}
    return crossings.parse_sim(run_sim(config, "core_ac", corner, params), "core_ac", corner)


def measure_op(config, corner, tune):
    return crossings.parse_sim(run_sim(config, "core_op", corner, {"tune": tune}), "core_op", corner)


def measure_samples(config, corner, tune, samples=SAMPLES):
    return parse_samples(run_sim(config, "core_ac", corner, {"tune": tune}, samples), "core_ac", corner)


THD_KEYS = ("ib1_ua", "thd_pct", "thd_fourier_pct", "a_in_ua", "aout_ua")


def measure_thd(config, corners, tunes=TUNES):
    """core_thd on the extracted netlist at each corner and tune, in one run
    spread over the cores."""
    text = run_extracted(config, "core_thd", ",".join(corners), {"tune": ",".join(str(t) for t in tunes)})
    points = parse_points(text, "core_thd", corners, tunes)
    for (corner, tune), meas in points.items():
        missing = [k for k in THD_KEYS if k not in meas]
        if missing:
            raise CoreError(f"core_thd at {corner}, tune {tune} printed no {', '.join(missing)}")
    return points


def measure_ops(config, corners, tunes=TUNES):
    """core_op on the schematic at each corner and tune, in one run."""
    text = run_sim(config, "core_op", ",".join(corners), {"tune": ",".join(str(t) for t in tunes)})
    return parse_points(text, "core_op", corners, tunes)


# COMPARISON

def compare(where, pred, meas):
    for key in ("gain_db", "f3db_mhz", "atten3x_db", "peaking_db", "power_mw"):
        if key not in meas:
            raise CoreError(f"{where}: core_ac printed no {key}")
    if meas["f3db_mhz"] <= 0 or meas["power_mw"] <= 0:
        raise CoreError(f"{where}: core_ac found no cut-off or no supply current")
    judge = predictcheck.judge
    return [
        judge(f"{where}.gain_err_db", pred["gain_db"] - meas["gain_db"], -GAIN_DB, GAIN_DB, "dB"),
        judge(f"{where}.f3db_err_pct", 100 * (pred["f3db_mhz"] - meas["f3db_mhz"]) / meas["f3db_mhz"],
              -F3DB_PCT, F3DB_PCT, "%"),
        judge(f"{where}.atten_err_db", pred["atten3x_db"] - meas["atten3x_db"], -ATTEN_DB, ATTEN_DB, "dB"),
        judge(f"{where}.peaking_err_db", pred["peaking_db"] - meas["peaking_db"], -PEAKING_DB, PEAKING_DB,
              "dB"),
        judge(f"{where}.power_err_pct", 100 * (pred["power_mw"] - meas["power_mw"]) / meas["power_mw"],
              -POWER_PCT, POWER_PCT, "%"),
    ]


def sigma_ratio(model, measured):
    """Model sigma over the samples' sigma, and whether it lies within
    SIGMA_PCT of it."""
    if not (math.isfinite(model) and math.isfinite(measured)) or measured <= 0:
        raise CoreError(f"no sigma to compare: model {model!r}, samples {measured!r}")
    ratio = model / measured
    return ratio, abs(ratio - 1) <= SIGMA_PCT / 100


def compare_op(where, pred, meas):
    """Each device kind's least margin, model against core_op, and where
    core_op reads a margin wider than predictcheck.VERDICT_MV either way,
    whether both agree on saturation. The bias lines' triodes are in triode
    by design and not judged."""
    kinds = [k[4:-3] for k in meas if k.startswith("sat_") and k.endswith("_mv")]
    if not kinds:
        raise CoreError(f"{where}: core_op printed no saturation margin")
    items = []
    for kind in kinds:
        if kind in models.TRIODES:
            continue
        if kind not in pred["margins_mv"]:
            raise CoreError(f"{where}: the model gives no margin of {kind}")
        m, s = pred["margins_mv"][kind], meas[f"sat_{kind}_mv"]
        items.append(predictcheck.judge(f"{where}.{kind}.margin_err_mv", m - s, -predictcheck.MARGIN_MV,
                                        predictcheck.MARGIN_MV, "mV"))
        if abs(s) > predictcheck.VERDICT_MV:
            items.append(predictcheck.judge(f"{where}.{kind}.verdict_differs", float((m >= 0) != (s >= 0)),
                                            0, 0, ""))
    missing = set(pred["margins_mv"]) - set(kinds)
    if missing:
        raise CoreError(f"{where}: core_op printed no margin of {', '.join(sorted(missing))}")
    return items


def check(spec, config, design, entry=ENTRY):
    items = []
    for corner in spec.signoff_corners():
        for tune in TUNES:
            where = f"{entry}.{corner.name}.tune{tune}"
            pred = predict(spec, corner, design, tune, entry)
            items += compare(where, pred, measure(config, corner.name, tune))
            items += compare_op(where, pred, measure_op(config, corner.name, tune))
    return items


# THD

def thd_model(spec, corner, design, tune, entry=ENTRY):
    """The sizer's THD item at one point: the first integrator alone near
    its unity-gain frequency gm_o / (2 pi C), driven by the specification's
    swing of I_B1 on each input (I_B1 its input node's sink current), with
    the operating point that the filter model gives it in the core."""
    fig = predict(spec, corner, design, tune, entry)
    op, s = fig["ops"][0], fig["sizes"][0]
    ss = models.integ_small_signal(op, s, corner.cap, corner.temp_c)
    fu = ss["gm_o"] / (2 * math.pi * ss["c_in_f"])
    ib1 = s.bias_units * op["i_bias_a"]
    out = models.thd_pct(op, s, spec.swing, f_hz=fu, c_in_f=ss["c_in_f"], h_abs=abs(models.h_dm(ss, fu)),
                         drive_a=spec.swing * ib1)
    return {"thd_pct": out["thd_pct"], "ib1_ua": 1e6 * ib1, "fu_mhz": fu / 1e6}


def thd_items(where, thd_meas, op_meas):
    """core_thd's drive against core_op's sink current, and the project's
    THD against ngspice's fourier of the same run."""
    if "i_sink1_ua" not in op_meas:
        raise CoreError(f"{where}: core_op printed no i_sink1_ua")
    sink = op_meas["i_sink1_ua"]
    if not (math.isfinite(sink) and sink > 0):
        raise CoreError(f"{where}: core_op's sink current is {sink!r}")
    fourier = thd_meas["thd_fourier_pct"]
    if not (math.isfinite(fourier) and fourier > 0):
        raise CoreError(f"{where}: ngspice's fourier gave THD {fourier!r}")
    judge = predictcheck.judge
    return [judge(f"{where}.ib1_err_pct", 100 * (thd_meas["ib1_ua"] - sink) / sink, -IB1_PCT, IB1_PCT, "%"),
            judge(f"{where}.thd_vs_fourier_pct", 100 * (thd_meas["thd_pct"] - fourier) / fourier,
                  -FOURIER_PCT, FOURIER_PCT, "%")]


def thd_check(spec, config, design, entry=ENTRY):
    """core_thd on the extracted core at the sign-off corners and tune ends,
    its I_B1 against core_op's on the schematic, its THD against ngspice's
    fourier, and the sizer's THD model beside it (listed where off by more
    than THD_RATIO, not judged)."""
    corners = [c.name for c in spec.signoff_corners()]
    thd_points, op_points = measure_thd(config, corners), measure_ops(config, corners)
    items, rows = [], []
    for corner in spec.signoff_corners():
        for tune in TUNES:
            where = f"{entry}.{corner.name}.tune{tune}"
            meas, op = thd_points[(corner.name, tune)], op_points[(corner.name, tune)]
            items += thd_items(where, meas, op)
            model = thd_model(spec, corner, design, tune, entry)
            ratio = model["thd_pct"] / meas["thd_pct"] if meas["thd_pct"] > 0 else math.inf
            rows.append({"corner": corner.name, "tune": tune, "core_thd": meas, "sink_ua": op["i_sink1_ua"],
                         "model": model, "ratio": ratio, "off": not 1 / THD_RATIO <= ratio <= THD_RATIO})
    return items, rows


def thd_report(rows, command):
    lines = [f"Made by `{command}`.", "",
             "| corner | tune | I_B1 uA core_thd / core_op | a_in uA | THD % core_thd | fourier % | "
             "model % | model / bench |", "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        m = r["core_thd"]
        lines.append(f"| {r['corner']} | {r['tune']} | {m['ib1_ua']:.3f} / {r['sink_ua']:.3f} | {m['a_in_ua']:.3f} | "
                     f"{m['thd_pct']:.4f} | {m['thd_fourier_pct']:.4f} | {r['model']['thd_pct']:.4f} | "
                     f"{r['ratio']:.2f}{f' (off by more than {THD_RATIO:g}x)' if r['off'] else ''} |")
    return "\n".join(lines) + "\n"


# STUDY

def study(spec, config, design, entry=ENTRY, samples=SAMPLES):
    """Everything doc/core.md gives: model and core_ac at the sign-off
    corners and tune ends, the sigmas at typical against the samples,
    core_op at the same points, and the cut-off rows at the reference's
    modelled ratio."""
    constants = mismatch.load_constants()
    out = {"nominal": [], "sigmas": [], "op": [], "reference": []}
    for corner in spec.signoff_corners():
        for tune in TUNES:
            pred = predict(spec, corner, design, tune, entry)
            meas = measure(config, corner.name, tune)
            out["nominal"].append({"corner": corner.name, "tune": tune, "model": pred, "core_ac": meas})
            out["op"].append({"corner": corner.name, "tune": tune, "core_op": measure_op(config, corner.name, tune)})
    typ = reference.typical_corner(spec)
    for tune in TUNES:
        pred = predict(spec, typ, design, tune, entry)
        model = sigmas(pred, constants, spec.vdd)
        meas = measure_samples(config, typ.name, tune, samples)
        for key in SIGMA_KEYS:
            if key not in meas:
                raise CoreError(f"core_ac's {samples} samples give no spread of {key}")
        out["sigmas"].append({"tune": tune, "model": model, "samples": {k: meas[k] for k in SIGMA_KEYS}})
    ref = reference.corner_figures(spec, design)
    rows = (("core_f3db_low", "fast_cold", 0, "max", spec.f3db_low_mhz),
            ("core_f3db_high", "slow_hot", 1, "min", spec.f3db_high_mhz))
    for row, corner, tune, sense, bound in rows:
        fig = ref[corner]
        low, high = models.reference_ends(fig["ratio"], fig["sigma_rel"])
        for label, scale in (("ratio", fig["ratio"]), ("3 sigma", high if sense == "max" else low)):
            meas = measure(config, corner, tune, scale)
            margin = bound - meas["f3db_mhz"] if sense == "max" else meas["f3db_mhz"] - bound
            out["reference"].append({"row": row, "corner": corner, "tune": tune, "at": label, "scale": scale,
                                     "f3db_mhz": meas["f3db_mhz"], "margin_mhz": margin,
                                     "margin_pct": 100 * margin / bound})
    return out


def _f(v, digits=3):
    return f"{v:.{digits}g}" if abs(v) < 1e4 else f"{v:.0f}"


def report(result, command):
    """Markdown tables of a study."""
    lines = [f"Made by `{command}`.", "", "## Model and core_ac (schematic)", "",
             "| corner | tune | gain dB model / sim | f3db MHz | atten3x dB | peaking dB | power mW |",
             "|---|---|---|---|---|---|---|"]
    for r in result["nominal"]:
        m, s = r["model"], r["core_ac"]
        cells = [f"{m[k]:.3f} / {s[k]:.3f}" if k in ("gain_db", "peaking_db", "power_mw")
                 else f"{m[k]:.2f} / {s[k]:.2f}"
                 for k in ("gain_db", "f3db_mhz", "atten3x_db", "peaking_db", "power_mw")]
        lines.append(f"| {r['corner']} | {r['tune']} | " + " | ".join(cells) + " |")
    lines += ["", f"## Sigma at typical: model and {SAMPLES} samples", "",
              "| tune | figure | model | samples | model / samples |", "|---|---|---|---|---|"]
    for r in result["sigmas"]:
        for key in SIGMA_KEYS:
            ratio, ok = sigma_ratio(r["model"][key], r["samples"][key]["sigma"])
            lines.append(f"| {r['tune']} | {key} | {_f(r['model'][key])} | {_f(r['samples'][key]['sigma'])} | "
                         f"{ratio:.2f}{'' if ok else ' (off by more than 30 %)'} |")
    lines += ["", "## core_op (schematic): least margin past vdss, mV", ""]
    points = [f"{r['corner']} t{r['tune']}" for r in result["op"]]
    lines += ["| figure | " + " | ".join(points) + " |", "|---|" + "---|" * len(points)]
    keys = list(result["op"][0]["core_op"])
    for key in keys:
        lines.append(f"| {key} | " + " | ".join(_f(r["core_op"][key], 4) for r in result["op"]) + " |")
    lines += ["", "## Cut-off rows at the reference's modelled current", "",
              "| row | corner | tune | bias over design | f3db MHz | margin MHz | margin % |",
              "|---|---|---|---|---|---|---|"]
    for r in result["reference"]:
        lines.append(f"| {r['row']} | {r['corner']} | {r['tune']} | {r['scale']:.4f} ({r['at']}) | "
                     f"{r['f3db_mhz']:.2f} | {r['margin_mhz']:.2f} | {r['margin_pct']:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="batlad core",
                                 description="the filter core's model against its benches on the schematic")
    ap.add_argument("action", choices=("check", "study", "predict", "thd"))
    ap.add_argument("spec")
    ap.add_argument("config", nargs="?")
    ap.add_argument("--design", default=None)
    ap.add_argument("--entry", default=ENTRY)
    ap.add_argument("--out", default=str(BUILD / "report.md"))
    args = ap.parse_args(argv)
    try:
        spec = specfile.load(args.spec)
        design = design_mod.load(args.design) if args.design else design_mod.load()
        if args.action == "predict":
            for corner in spec.signoff_corners():
                for tune in TUNES:
                    f = predict(spec, corner, design, tune, args.entry)
                    print(f"{corner.name} tune={tune}: " + ", ".join(
                        f"{k}={f[k]:.5g}" for k in ("gain_db", "f3db_mhz", "atten3x_db", "peaking_db",
                                                    "power_mw", "vin_v")))
            return 0
        if not args.config:
            raise CoreError(f"core {args.action} needs the sign-off configuration")
        if args.action == "check":
            items = check(spec, args.config, design, args.entry)
            print(predictcheck.report(items, LISTED_MISSES))
            return 1 if predictcheck.failed(items, LISTED_MISSES) else 0
        if args.action == "thd":
            items, rows = thd_check(spec, args.config, design, args.entry)
            text = thd_report(rows, f"python3 -m batlad core thd {args.spec} {args.config}")
            out = BUILD / "thd.md"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            print(text, end="")
            print(predictcheck.report(items, LISTED_MISSES))
            return 1 if predictcheck.failed(items, LISTED_MISSES) else 0
        result = study(spec, args.config, design, args.entry)
        text = report(result, f"python3 -m batlad core study {args.spec} {args.config}")
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(text, end="")
        return 0
    except (CoreError, specfile.SpecError, design_mod.DesignError, filtermodel.ModelError, models.ModelError,
            tables.TableError, crossings.CrossingError, predictcheck.CheckError,
            reference.ReferenceModelError) as e:
        print(f"batlad core: {e}", file=sys.stderr)
        return 1
