import argparse
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, differential_evolution

from . import area, filtermodel, ladder, mismatch, models, reference, tables
from . import design as design_mod
from . import spec as specfile

# SEARCH
# Differential evolution with a fixed seed and a fixed count of
# generations: the same spec and tables give the same design.
SEED = 1
POPSIZE = 8               # candidates a variable
GENERATIONS = 12
WORKERS = 8

# Variables: (name, low, high); W, L and C searched on a log scale. The
# bias devices are cascoded in both forms (design review V1).
VARIABLES = (
    ("unit_main.w_um", 0.5, 16.0), ("unit_main.l_um", 0.13, 4.0),
    ("unit_cascode.w_um", 0.5, 16.0), ("unit_cascode.l_um", 0.13, 2.0),
    ("unit_bias.w_um", 0.5, 16.0), ("unit_bias.l_um", 0.13, 4.0),
    ("unit_bias_cascode.w_um", 0.5, 16.0), ("unit_bias_cascode.l_um", 0.13, 2.0),
    ("vb_triode.w_um", 0.5, 8.0), ("vb_triode.l_um", 0.13, 10.0),
    ("bias_triode.w_um", 0.5, 8.0), ("bias_triode.l_um", 0.13, 10.0),
    ("c1_pf", 0.05, 2.0),
    ("line_bias.w_um", 0.5, 16.0), ("line_bias.l_um", 0.13, 4.0),
    ("line_bias_cascode.w_um", 0.5, 16.0), ("line_bias_cascode.l_um", 0.13, 2.0),
    ("line_cascode.w_um", 0.5, 16.0), ("line_cascode.l_um", 0.13, 2.0),
)
# the bias lines' own devices (models.LINE_PARTS); the triodes of the lines
# are vb_triode and bias_triode above
LINE_PARTS = ("line_bias", "line_bias_cascode", "line_cascode")
FORMS = ("pmos", "nmos")
# k as (main units, units of each output copy): 1.5, 2 and 3 (k >= 1.5,
# design review R2); k = 1.5 is three main units over two-unit copies
K_SHAPES = {"1.5": (3, 2), "2": (2, 1), "3": (3, 1)}
# An integrator's feedback by the termination loss it carries, in output
# copies: the lossless middle and the lossy ends. A lone integrator carries
# both terminations, which no design entry describes.
FEEDBACK = {0: "lossless", 1: "lossy"}
GRID_UM = 0.01            # sizes snap to this grid
IB_RANGE_UA = (0.3, 200.0)

# MARGINS
F3DB_MARGIN = 0.05        # f3db inside its row by 5 % (model fu within 3.1 % of ngspice)
POWER_MARGIN = 0.05
GAIN_MARGIN_DB = 0.1      # beyond 3 sigma of mismatch
ATTEN_MARGIN_DB = 0.5
SIGMAS = 2.9              # the two 30-sample rows: all 30 pass with 90 % probability
SAT_MARGIN_MV = 10.0      # every signal device, both tune ends, every corner
THD_MARGIN_PCT = 0.2
AREA_MARGIN = 0.10
BIAS_BLOCK_UM2 = 3000.0   # the bias block's area, stated until it is drawn

REPORT_DIR = Path("build/size")


class SizeError(RuntimeError):
    pass


# ROWS OF THE LIMITS FILE

ROWS = {"dc_gain": ("min", "max"), "attenuation": ("min",), "thd": ("max",), "power": ("max",),
        "area": ("max",)}


def row_limits(spec):
    """The binding rows the sizer holds, from the spec's limits file; the
    cut-off rows come from the spec file, which may be tighter."""
    import tomllib
    try:
        lim = tomllib.loads(Path(spec.limits).read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SizeError(f"{spec.limits}: cannot read: {e}") from None
    rows = {r.get("name"): r for r in lim.get("spec", []) if isinstance(r, dict) and not r.get("stretch")}
    out = {}
    for name, bounds in ROWS.items():
        if name not in rows:
            raise SizeError(f"{spec.limits}: no {name} row")
        for b in bounds:
            v = rows[name].get(b)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise SizeError(f"{spec.limits}: {name} has no numeric {b}")
            out[f"{name}.{b}"] = float(v)
    out["f3db_low.max"] = spec.f3db_low_mhz
    out["f3db_high.min"] = spec.f3db_high_mhz
    return out


# DESIGN POINT

def decode(x, shape):
    """The design point of a search vector; shape is (form, main units,
    units of each output copy)."""
    out = {}
    for (name, lo, hi), v in zip(VARIABLES, x):
        val = math.exp(math.log(lo) + v * (math.log(hi) - math.log(lo)))
        if name.endswith("_um"):
            val = max(lo, round(val / GRID_UM) * GRID_UM)
        out[name] = round(val, 6)
    out["signal"], out["main_units"], out["output_units"] = shape
    return out


def encode(point):
    """The search vector of a design point, decode's inverse up to the
    grid."""
    x = []
    for name, lo, hi in VARIABLES:
        v = min(max(float(point[name]), lo), hi)
        x.append((math.log(v) - math.log(lo)) / (math.log(hi) - math.log(lo)))
    return x


def point_of(entry):
    """The design point of an integrator's design entry: its units, its
    MIM capacitance as C1 and its bias lines, which copy the units where
    the entry has none."""
    point = {}
    for name, _, _ in VARIABLES:
        if name == "c1_pf":
            point[name] = models.cmim_f(entry["cint"]["w_um"], entry["cint"]["l_um"]) * 1e12
            continue
        part, key = name.split(".")
        size = design_mod.line_unit(entry, part) if part in design_mod.LINE_UNITS else \
            (entry[part]["w_um"], entry[part]["l_um"])
        point[name] = size[0] if key == "w_um" else size[1]
    point["signal"], point["main_units"], point["output_units"] = (entry["signal"], entry["main_units"],
                                                                   entry["output_units"])
    return point


def unit(point, part):
    return (point[f"{part}.w_um"], point[f"{part}.l_um"])


def line_unit(point, part):
    """A bias-line size of the point, None where the point has none (a
    point of an earlier search, whose lines copy the units)."""
    return unit(point, part) if f"{part}.w_um" in point else None


def feedback_kinds(n):
    """The feedback of each integrator of an n-th order ladder."""
    kinds = []
    for i, loss in enumerate(filtermodel.own_losses(n), 1):
        if int(round(loss)) not in FEEDBACK:
            raise SizeError(f"integrator {i} of order {n} carries a loss of {loss:g} output copies; "
                            "a design entry's feedback is lossless or lossy (one copy)")
        kinds.append(FEEDBACK[int(round(loss))])
    return kinds


def cint_side_um(c_f, cap="typ"):
    """Side of a square cap_cmim of c_f at the typical cap corner."""
    a, e = models.CMIM_AREA_F_UM2, models.CMIM_EDGE_F_UM
    side = (-4 * e + math.sqrt(16 * e * e + 4 * a * c_f)) / (2 * a)
    return max(round(round(side / 0.1) * 0.1, 1), 2.0)


class Filter:
    """The ladder of the spec with one design point. All integrators share
    the unit devices and the bias per unit, so their operating points are
    alike at every corner; each capacitor is chosen so that its input node's
    whole capacitance, devices included, stands to the first one's as the
    ladder's g-values do (at typical, 10 uA a unit)."""

    def __init__(self, spec, point):
        self.spec, self.point = spec, point
        n = spec.order
        self.n = n
        g = ladder.taus_norm(n, spec.response, spec.ripple_db)
        self.c_ratio = [gi / g[0] for gi in g]
        self.k = point["main_units"] / point["output_units"]
        self.feedback = feedback_kinds(n)
        self.kf = [design_mod.feedback_units({"main_units": point["main_units"],
                                              "output_units": point["output_units"], "feedback": fb})
                   for fb in self.feedback]
        self.outputs = filtermodel.output_pairs(n)
        self.arriving = filtermodel.arriving_pairs(n)
        self._ops = {}
        self.sides = [cint_side_um(point["c1_pf"] * 1e-12)] * n
        corner = spec.corners["typical"] if "typical" in spec.corners else spec.signoff_corners()[0]
        op = self.op(corner, 10e-6)
        c_dev = [models.integ_small_signal(op, self.sizes(i, 10e-6), corner.cap, corner.temp_c)["c_dev_f"]
                 + self.arriving[i] * models.arriving_load(op, self.sizes(i, 10e-6))[1] for i in range(n)]
        c_in1 = point["c1_pf"] * 1e-12 + c_dev[0]
        for i in range(1, n):
            c_mim = self.c_ratio[i] * c_in1 - c_dev[i]
            if c_mim <= 0:
                raise SizeError(f"integrator {i + 1}'s devices alone exceed its capacitance")
            self.sides[i] = cint_side_um(c_mim)

    def sizes(self, i, ib_a):
        p = self.point
        main = p["main_units"]
        return models.IntegSizes(main_units=main, feedback_units=self.kf[i], bias_units=main + self.kf[i],
                                 output_units=p["output_units"], outputs=self.outputs[i], ibias_a=ib_a,
                                 unit_main=unit(p, "unit_main"), unit_cascode=unit(p, "unit_cascode"),
                                 unit_bias=unit(p, "unit_bias"), vb_triode=unit(p, "vb_triode"),
                                 cint=(self.sides[i], self.sides[i]), signal=p["signal"],
                                 unit_bias_cascode=unit(p, "unit_bias_cascode"),
                                 bias_triode=unit(p, "bias_triode"), line_bias=line_unit(p, "line_bias"),
                                 line_bias_cascode=line_unit(p, "line_bias_cascode"),
                                 line_cascode=line_unit(p, "line_cascode"))

    def op(self, corner, ib_a):
        """The operating point of a unit branch: the same in every integrator,
        as each input node's bias units match its main and feedback units."""
        key = (corner.name, round(ib_a * 1e12))
        if key not in self._ops:
            self._ops[key] = models.integ_op(tables.load(corner.name), self.sizes(self.n // 2, ib_a),
                                             self.spec.vdd)
        return self._ops[key]

    def small_signal(self, corner, op):
        taus, a0s, fps = [], [], []
        for i in range(self.n):
            s = self.sizes(i, op["i_main_a"])
            ss = models.integ_small_signal(op, s, corner.cap, corner.temp_c)
            # the outputs that arrive at the node load it too
            g_arrive, c_arrive = models.arriving_load(op, s)
            tau, a0, fp = models.in_filter(ss, s, self.arriving[i] * g_arrive, self.arriving[i] * c_arrive)
            taus.append(tau)
            a0s.append(a0)
            fps.append(fp)
        return taus, a0s, fps

    def units(self, corner, op, constants):
        """Each integrator's entry of the mismatch basis at op: they share
        it, and so their bias line's sigma."""
        key = ("units", corner.name, round(op["i_main_a"] * 1e15))
        if key not in self._ops:
            s = self.sizes(0, op["i_main_a"])
            line = models.line_sigma(op, s, constants, self.spec.vdd)[0]
            self._ops[key] = [models.mismatch_entry(op, self.sizes(i, op["i_main_a"]), constants, self.spec.vdd,
                                                    line) for i in range(self.n)]
        return self._ops[key]

    def sigmas(self, corner, fig, constants):
        """sigma of gain_db, atten3x_db and f3db_mhz at a point of figures."""
        return filtermodel.gain_sigmas(fig["taus"], self.units(corner, fig["op"], constants), fig["a0s"],
                                       fig["fps"])

    def f3db_ideal_hz(self, corner, ib_a):
        """-3 dB point from the integrators' taus, ideal otherwise: the
        first tau over its normalised value."""
        taus, _, _ = self.small_signal(corner, self.op(corner, ib_a))
        norm = ladder.taus_norm(self.n, self.spec.response, self.spec.ripple_db)
        return norm[0] / taus[0] / (2 * math.pi)

    def figures(self, corner, ib_a):
        op = self.op(corner, ib_a)
        taus, a0s, fps = self.small_signal(corner, op)
        fig = filtermodel.filter_figures(taus, a0s, fps)
        fig["op"], fig["taus"], fig["a0s"], fig["fps"] = op, taus, a0s, fps
        return fig

    def power_w(self, corner, ib_a, reference_a):
        """Supply power of the core at a bias per unit, the reference's own
        branches drawing reference_a, and the stated start-up branch."""
        op = self.op(corner, ib_a)
        main, out_u = self.point["main_units"], self.point["output_units"]
        core = sum(op["i_bias_a"] * (2 * (main + kf) + 2 * o * out_u) + sum(op["branches_a"])
                   for kf, o in zip(self.kf, self.outputs))
        return self.spec.vdd * (core + reference_a + models.STARTUP_BUDGET_A)

    def area_parts_um2(self):
        """The core as the layout places and routes it (area.core_parts):
        each integrator from its own design entry, its output pairs and its
        feedback copies included, and the rest of the core's box, the gaps,
        the rails and the channel; the bias block as stated."""
        try:
            core = area.core_parts({"lpf3": {"integrators": [self.integ_dict(i, 10.0) for i in range(self.n)]}})
        except ValueError as e:
            raise SizeError(f"the core's layout plan: {e}") from None
        parts = {}
        for name, a in core["integrators"].items():
            parts[name] = a["area_um2"]
            parts[f"{name}.mim"] = a["mim_um2"]
        parts["core wiring (gaps, rails, channel)"] = core["area_um2"] - core["integrators_um2"]
        parts["bias block (stated)"] = BIAS_BLOCK_UM2
        return parts

    def integ_dict(self, i, ibias_ua):
        """The design entry of integrator i."""
        p = self.point

        def size(part):
            return {"w_um": p[f"{part}.w_um"], "l_um": p[f"{part}.l_um"]}

        return {"signal": p["signal"], "main_units": p["main_units"], "output_units": p["output_units"],
                "outputs": self.outputs[i], "feedback": self.feedback[i], "ibias_ua": round(ibias_ua, 4),
                "unit_main": size("unit_main"), "unit_cascode": size("unit_cascode"),
                "unit_bias": size("unit_bias"), "unit_bias_cascode": size("unit_bias_cascode"),
                "vb_triode": size("vb_triode"), "bias_triode": size("bias_triode"),
                "cint": {"w_um": self.sides[i], "l_um": self.sides[i]},
                **{part: size(part) for part in LINE_PARTS if f"{part}.w_um" in p}}


# BIAS REFERENCE

def reference_figures(spec, constants):
    """The bias reference of the design file at every corner of the spec
    file: its current, its supply current, its current over the typical
    corner's and sigma of its current over its value."""
    figs = reference.corner_figures(spec, constants=constants)
    return {name: {k: f[k] for k in ("i_ref_a", "supply_a", "ratio", "sigma_rel")} for name, f in figs.items()}


# CONSTRAINTS
# Each is (name, value, limit, sense, unit, note): sense "max" holds value
# <= limit, "min" value >= limit. The limits already carry their margins.

def extremes(f, spec):
    """Fastest and slowest sign-off corners: highest and lowest f3db of the
    ideal ladder at one bias."""
    ranked = sorted(spec.signoff_corners(), key=lambda c: f.f3db_ideal_hz(c, 10e-6))
    return ranked[-1], ranked[0]


def reference_ends(ref, corner):
    fig = ref[corner.name]
    return models.reference_ends(fig["ratio"], fig["sigma_rel"])


def reference_at(roles, corner, tune, ref):
    """The reference current over its typical current at a corner and tune
    end: at the four extremes the end of its range worse for the row judged
    there, elsewhere the modelled ratio."""
    for role, c in roles.items():
        if c.name == corner.name:
            return models.reference_factor(role, tune, reference_ends(ref, corner))[0]
    return ref[corner.name]["ratio"]


def bias_at(roles, corner, tune, ib0, ib1, ref):
    """Bias per unit at a corner and tune end, and the reference's own
    supply current there: both follow the reference current."""
    factor = reference_at(roles, corner, tune, ref)
    fig = ref[corner.name]
    return (ib0 if tune == 0 else ib1) * factor, fig["supply_a"] * factor / fig["ratio"]


def solve_bias(f, spec, roles, ref, constants=None):
    """Bias per unit at tune 0 and 1: f3db_low at (fastest corner, tune 0)
    and f3db_high at (slowest corner, tune 1) met with their margins, the
    reference current at the end of its range worse for each; with
    constants, also with SIGMAS of mismatch at the reference's modelled
    current, whichever asks the more."""
    # aimed 0.2 % inside the margins, as the root is found to 0.1 % in bias
    lo_hz = spec.f3db_low_mhz * 1e6 * (1 - F3DB_MARGIN) * 0.998
    hi_hz = spec.f3db_high_mhz * 1e6 * (1 + F3DB_MARGIN) * 1.002

    def at(role, tune, target, factor=None):
        corner = roles[role]
        if factor is None:
            factor = models.reference_factor(role, tune, reference_ends(ref, corner))[0]

        def excess(log_ib):
            return math.log(f.f3db_ideal_hz(corner, math.exp(log_ib) * factor) / target)

        def excess_full(log_ib):
            return math.log(f.figures(corner, math.exp(log_ib) * factor)["f3db_mhz"] * 1e6 / target)

        # where no bias reaches the target, the nearest valid end is taken
        # and the f3db item carries the miss
        grid = np.linspace(*(math.log(v * 1e-6) for v in IB_RANGE_UA), 11)
        valid = []
        for x in grid:
            try:
                valid.append((float(x), excess(float(x))))
            except (models.ModelError, tables.TableError):
                continue
        if not valid:
            raise SizeError(f"no operating point at {corner.name} between {IB_RANGE_UA[0]:g} and "
                            f"{IB_RANGE_UA[1]:g} uA")
        for (x0, y0), (x1, y1) in zip(valid, valid[1:]):
            if y0 * y1 <= 0:
                try:
                    x = brentq(excess, x0, x1, xtol=1e-3)
                    # the whole filter's f3db, A0 and parasitic poles included
                    return math.exp(brentq(excess_full, x - 0.3, x + 0.3, xtol=1e-3))
                except (ValueError, models.ModelError, tables.TableError, filtermodel.ModelError):
                    return math.exp(x0)
        best = min(valid, key=lambda p: abs(p[1]))
        # the operating points end between grid points: find the edge
        step = grid[1] - grid[0]
        side = 1 if best[1] < 0 else -1
        good, bad = best[0], best[0] + side * step
        for _ in range(8):
            mid = (good + bad) / 2
            try:
                y = excess(mid)
            except (models.ModelError, tables.TableError):
                bad = mid
                continue
            if abs(y) < abs(best[1]):
                best = (mid, y)
            good = mid
        notes.append(f"no bias from {IB_RANGE_UA[0]:g} to {IB_RANGE_UA[1]:g} uA gives "
                     f"{target / 1e6:.3g} MHz at ({corner.name}, tune {tune}) with an operating point; "
                     f"{math.exp(best[0]) * 1e6:.3g} uA, the nearest, is taken")
        return math.exp(best[0])

    def under_mismatch(role, tune, ib, target, sign):
        """The bias at which the cut-off with SIGMAS of mismatch, on the
        side sign, meets target: its relative sigma read at ib and taken
        to hold near it."""
        corner = roles[role]
        ratio = ref[corner.name]["ratio"]
        # twice: the sigma grows as the bias falls
        for _ in range(2):
            try:
                fig = f.figures(corner, ib * ratio)
                rel = f.sigmas(corner, fig, constants)["f3db_mhz"] / fig["f3db_mhz"]
            except (filtermodel.ModelError, models.ModelError, tables.TableError):
                return ib
            if sign < 0 and SIGMAS * rel >= 1:
                return ib
            ib = at(role, tune, target / (1 + sign * SIGMAS * rel), ratio)
        return ib

    notes = []
    ib0, ib1 = at("fast", 0, lo_hz), at("slow", 1, hi_hz)
    if constants is not None:
        ib0 = min(ib0, under_mismatch("fast", 0, ib0, lo_hz, +1))
        ib1 = max(ib1, under_mismatch("slow", 1, ib1, hi_hz, -1))
    return ib0, ib1, notes


CROSSING = "crossing corner"


def evaluate(spec, point, constants, limits, ref, with_thd=False, with_crossings=True):
    items = []
    try:
        f = Filter(spec, point)
        filtermodel.check_cm_loop([f.k] * f.n)
        roles = dict(zip(("fast", "slow"), extremes(f, spec)))
        ib0, ib1, notes = solve_bias(f, spec, roles, ref, constants)
    except (SizeError, filtermodel.ModelError, models.ModelError, tables.TableError) as e:
        return {"point": point, "items": [("operating point", -100.0, 0.0, "min", "", str(e))],
                "area_um2": math.inf}

    # ROWS AT THE SIGN-OFF CORNERS AND BOTH TUNE ENDS
    # The gain and the attenuation are held with SIGMAS of mismatch at
    # every point, so the gain's centre is held with its spread.
    def with_sigmas(corner, ib, item):
        """Figures and their sigmas at one bias, or None with a failed item."""
        try:
            fig = f.figures(corner, ib)
            return fig, f.sigmas(corner, fig, constants)
        except (filtermodel.ModelError, models.ModelError, tables.TableError) as e:
            items.append((item, -100.0, 0.0, "min", "", str(e)))
            return None, None

    matching = {}
    for corner in spec.signoff_corners():
        for tune in (0, 1):
            ib, ref_a = bias_at(roles, corner, tune, ib0, ib1, ref)
            where = f"{corner.name}.tune{tune}"
            fig, sg = with_sigmas(corner, ib, f"{where}.figures")
            if fig is None:
                continue
            if tune == 0:
                items.append((f"{where}.f3db_mhz", fig["f3db_mhz"],
                              limits["f3db_low.max"] * (1 - F3DB_MARGIN), "max", "MHz", "f3db_low"))
            else:
                items.append((f"{where}.f3db_mhz", fig["f3db_mhz"],
                              limits["f3db_high.min"] * (1 + F3DB_MARGIN), "min", "MHz", "f3db_high"))
            items.append((f"{where}.power_mw", f.power_w(corner, ib, ref_a) * 1e3,
                          limits["power.max"] * (1 - POWER_MARGIN), "max", "mW", "power"))
            note = f" with {SIGMAS:g} sigma of mismatch"
            items.append((f"{where}.gain_db_lo", fig["gain_db"] - SIGMAS * sg["gain_db"],
                          limits["dc_gain.min"] + GAIN_MARGIN_DB, "min", "dB", "dc_gain" + note))
            items.append((f"{where}.gain_db_hi", fig["gain_db"] + SIGMAS * sg["gain_db"],
                          limits["dc_gain.max"] - GAIN_MARGIN_DB, "max", "dB", "dc_gain" + note))
            items.append((f"{where}.atten3x_db", fig["atten3x_db"] - SIGMAS * sg["atten3x_db"],
                          limits["attenuation.min"] + ATTEN_MARGIN_DB, "min", "dB", "attenuation" + note))
            if corner.name == "typical":
                op = fig["op"]
                unit0 = f.units(corner, op, constants)[0]
                matching[tune] = {"gm_id": unit0["gm_id_main"], "kappa": unit0["kappa_main"],
                                  "sigma_line_pct": 100 * unit0["sigma_line"], "gain_db": fig["gain_db"],
                                  "gain_sigma_db": sg["gain_db"], "atten_sigma_db": sg["atten3x_db"],
                                  "f3db_sigma_mhz": sg["f3db_mhz"]}

    # CUT-OFF UNDER MISMATCH
    # At the fastest corner, tune 0, and the slowest, tune 1 (extremes),
    # with the reference at its modelled current there: the reference's
    # random part is held by the cut-off items above.
    for role, tune in (("fast", 0), ("slow", 1)):
        corner = roles[role]
        where = f"{corner.name}.tune{tune}"
        ib = (ib0 if tune == 0 else ib1) * ref[corner.name]["ratio"]
        fig, sg = with_sigmas(corner, ib, f"{where}.f3db_mismatch")
        if fig is None:
            continue
        note = f" with {SIGMAS:g} sigma of mismatch, the reference at its modelled current"
        if tune == 0:
            items.append((f"{where}.f3db_mhz_hi", fig["f3db_mhz"] + SIGMAS * sg["f3db_mhz"],
                          limits["f3db_low.max"] * (1 - F3DB_MARGIN), "max", "MHz", "f3db_low" + note))
        else:
            items.append((f"{where}.f3db_mhz_lo", fig["f3db_mhz"] - SIGMAS * sg["f3db_mhz"],
                          limits["f3db_high.min"] * (1 + F3DB_MARGIN), "min", "MHz", "f3db_high" + note))

    # SATURATION AT EVERY CORNER OF THE SPEC FILE
    # The reference may sit anywhere in its range at a corner, so the tune
    # ends are taken at the far ends of that corner's range. The crossing
    # corners' items say so, and are dropped only when they alone leave no
    # design (search's second pass).
    signoff = {c.name for c in spec.signoff_corners()}
    crossing_a0 = {}
    for corner in spec.corners.values():
        if corner.name not in signoff and not with_crossings:
            continue
        lo_f, hi_f = reference_ends(ref, corner)
        kind = "sign-off corner" if corner.name in signoff else CROSSING
        for tune, ib in ((0, ib0 * lo_f), (1, ib1 * hi_f)):
            where = f"{corner.name}.tune{tune}"
            try:
                op = f.op(corner, ib)
                dev = min(op["margins_mv"], key=op["margins_mv"].get)
                items.append((f"{where}.sat_{dev}_mv", op["margins_mv"][dev], SAT_MARGIN_MV, "min", "mV",
                              f"saturation of every device, {kind}"))
                if corner.name not in signoff:
                    crossing_a0[where] = min(f.small_signal(corner, op)[1])
            except (models.ModelError, tables.TableError) as e:
                items.append((f"{where}.sat_mv", -1000.0, SAT_MARGIN_MV, "min", "mV",
                              f"no operating point, {kind}: {e}"))

    # THD
    if with_thd:
        corner = spec.corners["typical"] if "typical" in spec.corners else spec.signoff_corners()[0]
        for tune, ib in ((0, ib0), (1, ib1)):
            try:
                op = f.op(corner, ib)
                s = f.sizes(0, ib)
                ss = models.integ_small_signal(op, s, corner.cap, corner.temp_c)
                fu = ss["gm_o"] / (2 * math.pi * ss["c_in_f"])
                # the row's drive: swing x I_B1 on each input, I_B1 the DC
                # current of integ1's input-node sink
                drive = spec.swing * s.bias_units * op["i_bias_a"]
                thd = models.thd_pct(op, s, spec.swing, f_hz=fu, c_in_f=ss["c_in_f"],
                                     h_abs=abs(models.h_dm(ss, fu)), drive_a=drive)["thd_pct"]
                why = ""
            except (models.ModelError, tables.TableError) as e:
                thd, why = 1e9, f"; the THD model found no solution ({e}), printed as 1e9"
            items.append((f"{corner.name}.tune{tune}.thd_pct", thd, limits["thd.max"] - THD_MARGIN_PCT,
                          "max", "%", "thd (the first integrator near gm_o / (2 pi C), the spec's swing of I_B1 on each "
                          "input)" + why))

    try:
        parts = f.area_parts_um2()
        total = sum(v for k, v in parts.items() if not k.endswith(".mim"))
        items.append(("area_um2", total, limits["area.max"] * (1 - AREA_MARGIN), "max", "um2", "area"))
    except SizeError as e:
        # a point the core's layout can't be planned for has no area
        parts, total = {}, math.inf
        items.append(("layout plan", -100.0, 0.0, "min", "", str(e)))
    return {"point": point, "items": items, "area_um2": total, "parts": parts, "notes": notes,
            "ib_ua": (ib0 * 1e6, ib1 * 1e6), "roles": {r: c.name for r, c in roles.items()}, "reference": ref,
            "matching": matching, "crossing_a0": crossing_a0, "with_crossings": with_crossings}


def violation(items):
    total = 0.0
    for name, value, limit, sense, unit_name, note in items:
        scale = max(abs(limit), 1.0)
        slack = (limit - value) if sense == "max" else (value - limit)
        if slack < 0:
            total += -slack / scale
    return total


# SEARCH

_CTX = {}


def _init(spec_path, ref):
    spec = specfile.load(spec_path)
    _CTX.update(spec=spec, constants=mismatch.load_constants(), limits=row_limits(spec), ref=ref)


class Cost:
    """Area of a feasible point; above every feasible area, the summed
    relative violation of an infeasible one."""

    def __init__(self, shape, with_crossings=True):
        self.shape, self.with_crossings = shape, with_crossings

    def __call__(self, x):
        r = evaluate(_CTX["spec"], decode(x, self.shape), _CTX["constants"], _CTX["limits"], _CTX["ref"],
                     with_crossings=self.with_crossings)
        v = violation(r["items"])
        return 1e9 * (1 + v) if v > 0 else r["area_um2"]


def shapes_of(forms=FORMS, ks=tuple(K_SHAPES)):
    """(form, main units, output-copy units) of every searched shape."""
    return [(form, *K_SHAPES[k]) for form in forms for k in ks]


def search(spec_path, ref, popsize=POPSIZE, generations=GENERATIONS, workers=WORKERS, shapes=None,
           with_crossings=True, start=None):
    """The best (cost, x) of each shape, in the order given; evaluations:
    for each shape, popsize x variables x (generations + 1)."""
    out = []
    with ProcessPoolExecutor(workers, initializer=_init, initargs=(spec_path, ref)) as pool:
        for shape in shapes or shapes_of():
            res = differential_evolution(
                Cost(shape, with_crossings), [(0.0, 1.0)] * len(VARIABLES), seed=SEED, popsize=popsize,
                maxiter=generations, polish=False, updating="deferred",
                workers=lambda fn, xs: list(pool.map(fn, xs)),
                tol=0.0, init="sobol", x0=start.get(shape) if start else None)
            out.append((shape, float(res.fun), [float(v) for v in res.x]))
            state = "area" if res.fun < 1e9 else "violation"
            value = res.fun if res.fun < 1e9 else res.fun / 1e9 - 1
            print(f"searched {shape[0]} k = {shape[1] / shape[2]:g}"
                  f"{'' if with_crossings else ' (crossings not held)'}: best {state} {value:.4g}",
                  file=sys.stderr, flush=True)
    return out


def best_of(results):
    return min(results, key=lambda r: r[1])


# SATURATION WINDOW
# The bias range, at each corner, over which every signal device of a unit
# branch keeps its margin: what the tuning range must fit into.

WINDOW_UA = np.geomspace(0.5, 80.0, 31)


def saturation_window(spec, point):
    """At each corner: the window the cell's replicas keep (every device of
    a unit branch SAT_MARGIN_MV past its vdsat), and the ideal window, with
    each stack's middle node at its lower device's vdsat + 10 mV."""
    try:
        f = Filter(spec, point)
    except (SizeError, models.ModelError, tables.TableError):
        return {c: {"replicas": None, "ideal": None} for c in spec.corners}
    out = {}
    for corner in spec.corners.values():
        table = tables.load(corner.name)
        real, ideal = [], []
        for ib in WINDOW_UA:
            try:
                real.append(min(f.op(corner, ib * 1e-6)["margins_mv"].values()) >= SAT_MARGIN_MV)
            except (models.ModelError, tables.TableError):
                real.append(False)
            try:
                m = models.ideal_margins(table, f.sizes(f.n // 2, ib * 1e-6), spec.vdd)
                ideal.append(min(m.values()) >= SAT_MARGIN_MV)
            except (models.ModelError, tables.TableError):
                ideal.append(False)
        out[corner.name] = {"replicas": models.widest_run(WINDOW_UA, real),
                            "ideal": models.widest_run(WINDOW_UA, ideal)}
    return out


# OUTPUT

ACTIVE_REL = 0.02         # a constraint within 2 % of its limit is active


def slack(item):
    name, value, limit, sense, unit_name, note = item
    return (limit - value) if sense == "max" else (value - limit)


def report_lines(spec, result, command, evaluations, feasible):
    lines = [f"# Sizing of {spec.path.stem}", "",
             f"Command: `{command}`. Spec file `{spec.path}`, limits `{spec.limits}`. "
             f"{evaluations} evaluations, seed {SEED}.", ""]
    lines.append("Result: " + ("a design that meets every constraint." if feasible else
                               "no design met every constraint; the best point found is below."))
    lines += ["", "## Point", "", "| variable | value |", "|---|---|"]
    for key, v in result["point"].items():
        lines.append(f"| {key} | {v if isinstance(v, str) else format(v, 'g')} |")
    if "ib_ua" in result:
        lines.append(f"| IBIAS per unit at tune 0, tune 1 (uA) | {result['ib_ua'][0]:.4g}, "
                     f"{result['ib_ua'][1]:.4g} |")
        lines.append(f"| fastest, slowest corner | {result['roles']['fast']}, {result['roles']['slow']} |")
    if result.get("notes"):
        lines += ["", "Bias: " + " ".join(n + "." for n in result["notes"])]
    if "reference" in result:
        ref = result["reference"]
        lines += ["", "## Bias reference", "",
                  f"The design's reference at each corner (batlad/reference.py), its random part at "
                  f"{models.REFERENCE_SIGMAS:g} sigma on either side.", "",
                  "| corner | I_ref (uA) | over typical | sigma (%) | low end | high end | supply (uA) |",
                  "|---|---|---|---|---|---|---|"]
        for name, fig in ref.items():
            lo, hi = models.reference_ends(fig["ratio"], fig["sigma_rel"])
            lines.append(f"| {name} | {fig['i_ref_a'] * 1e6:.4g} | {fig['ratio']:.4f} | {fig['sigma_rel'] * 100:.3g} "
                         f"| {lo:.4f} | {hi:.4f} | {fig['supply_a'] * 1e6:.4g} |")
        lines += ["", "| extreme | row | reference over typical |", "|---|---|---|"]
        corners = {c.name: c for c in spec.corners.values()}
        for (role, tune) in models.EXTREMES:
            c = corners[result["roles"][role]]
            factor, row = models.reference_factor(role, tune, reference_ends(ref, c))
            lines.append(f"| {c.name}, tune {tune} | {row} | {factor:.4f} |")
    lines += ["", "## Constraints", "",
              "Limits carry their margins (batlad/sizer.py). Slack is positive when met.", "",
              "| constraint | predicted | limit | slack | state | row |", "|---|---|---|---|---|---|"]
    for it in result["items"]:
        sl = slack(it)
        state = "MISSED" if sl < 0 else ("active" if abs(sl) <= ACTIVE_REL * max(abs(it[2]), 1.0) else "")
        lines.append(f"| {it[0]} | {it[1]:.4g} {it[4]} | {it[3]} {it[2]:.4g} | {sl:+.4g} | {state} | {it[5]} |")
    if result.get("crossings_dropped"):
        lines += ["", "The crossing corners alone left no design: the first pass, which held them, found "
                  "none, so this point comes from a second pass without them. Their saturation items "
                  "above are measured, not held."]
    elif result.get("second_pass"):
        lines += ["", "Neither pass found a design, so the crossing corners stay held. This point comes "
                  "from the second pass, without the crossings, and has the least violation of the two "
                  "passes' best points with them held."]
    if result.get("crossing_a0"):
        lines += ["", "## At the crossing corners", "",
                  "Least A0 of the three integrators, with the arriving outputs' load, at the tune ends "
                  "taken for saturation.", "", "| where | least A0 (dB) |", "|---|---|"]
        for where, a0 in result["crossing_a0"].items():
            lines.append(f"| {where} | {20 * math.log10(a0):.2f} |")
    if result.get("matching"):
        lines += ["", "## Matching at the tune ends (typical)", "",
                  "| tune | main unit gm/ID (1/V) | kappa | sigma of the unit bias from the bias line (%) | "
                  "gain (dB) | sigma of gain (dB) | sigma of attenuation (dB) | sigma of f3db (MHz) |",
                  "|---|---|---|---|---|---|---|---|"]
        for tune, m in sorted(result["matching"].items()):
            lines.append(f"| {tune} | {m['gm_id']:.2f} | {m['kappa']:.3f} | {m['sigma_line_pct']:.3f} | "
                         f"{m['gain_db']:.3f} | {m['gain_sigma_db']:.4f} | {m['atten_sigma_db']:.4f} | "
                         f"{m['f3db_sigma_mhz']:.3f} |")
    if "window" in result:
        lines += ["", "## Saturation window", "",
                  f"Bias per unit over which every device of a unit branch keeps {SAT_MARGIN_MV:g} mV, on a "
                  f"grid of {len(WINDOW_UA)} points from {WINDOW_UA[0]:g} to {WINDOW_UA[-1]:g} uA: with the "
                  "cell's replicas making the cascode lines, and with ideal lines that put every stack's "
                  "middle node at its lower device's vdsat + 10 mV.", "",
                  "| corner | replicas from (uA) | to | ratio | ideal from (uA) | to | ratio |",
                  "|---|---|---|---|---|---|---|"]

        def cells(w):
            return f"{w[0]:.3g} | {w[1]:.3g} | {w[1] / w[0]:.2f}" if w else "none | none | 0"

        for name, w in result["window"].items():
            lines.append(f"| {name} | {cells(w['replicas'])} | {cells(w['ideal'])} |")
    if result.get("shapes"):
        lines += ["", "## Best point of each form and k", "",
                  "| form | k | area (um2) | most power (mW) | missed | worst constraint | slack |",
                  "|---|---|---|---|---|---|---|"]
        for r in result["shapes"]:
            form, main, out_u = r["shape"]
            missed = [it for it in r["items"] if slack(it) < 0]
            powers = [it[1] for it in r["items"] if it[0].endswith("power_mw")]
            worst = min(r["items"], key=lambda it: slack(it) / max(abs(it[2]), 1.0))
            lines.append(f"| {form} | {main / out_u:g} | {r['area_um2']:.0f} | "
                         f"{max(powers) if powers else math.nan:.3f} | {len(missed)} | {worst[0]} | "
                         f"{slack(worst):+.4g} |")
    if "parts" in result:
        lines += ["", "## Area", "", "| part | um2 |", "|---|---|"]
        for k, v in result["parts"].items():
            lines.append(f"| {k} | {v:.1f} |")
        lines.append(f"| total (without the .mim lines, which are inside their integrators) | "
                     f"{result['area_um2']:.1f} |")
    return lines


def write_search(path, passes, results, second):
    """The searches' results: each shape's best cost and vector, per pass."""
    def rows(rs):
        return None if rs is None else [{"shape": list(sh), "cost": c, "x": x} for sh, c, x in rs]
    Path(path).write_text(json.dumps({"passes": passes, "crossings_held": rows(results),
                                      "crossings_dropped": rows(second)}, indent=1) + "\n")


def read_search(path, shapes):
    """What write_search wrote, for the shapes asked; a missing file, a
    garbled one or one of other shapes fails."""
    try:
        data = json.loads(Path(path).read_text())
        passes = int(data["passes"])

        def rows(rs):
            return None if rs is None else [(tuple(r["shape"]), float(r["cost"]), [float(v) for v in r["x"]])
                                            for r in rs]
        results, second = rows(data["crossings_held"]), rows(data["crossings_dropped"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise SizeError(f"{path}: no search results to reuse: {e}") from None
    if [r[0] for r in results] != [tuple(sh) for sh in shapes] or any(len(r[2]) != len(VARIABLES) for r in results):
        raise SizeError(f"{path}: its searches are of other shapes or variables than asked")
    return passes, results, second


def design_file(spec, result, command, kept=None, missed=()):
    """The design file: lpf3's integrators and the lone integ from the
    point, the entries kept from the file it replaces, and each missed
    constraint with its predicted value."""
    try:
        f = Filter(spec, result["point"])
    except (models.ModelError, tables.TableError) as e:
        raise SizeError(f"the point has no operating point to write: {e}") from None
    ib0, ib1 = result["ib_ua"]
    first = f.integ_dict(0, math.sqrt(ib0 * ib1))
    first.update(main_units=3, output_units=1, outputs=1, feedback="lossless")
    integrators = [f.integ_dict(i, ib0) for i in range(f.n)]

    # every entry as the netlist and the layout will read it
    for i, entry in enumerate(integrators + [first]):
        name = "integ" if i == f.n else f"lpf3.integrators[{i}]"
        try:
            design_mod.integ({name: entry}, name)
        except design_mod.DesignError as e:
            raise SizeError(f"the design file would not be read back: {e}") from None
    kept = {k: v for k, v in (kept or {}).items() if k not in ("_about", "lpf3", "integ", "missed")}
    about = (f"integ and lpf3 written by `{command}` (batlad.sizer) from {spec.path}; do not edit them. The "
             "lone integ keeps k = 3 (lossless) for eq. 3.90 with the first integrator's units, capacitor and "
             "the geometric mean of its bias at the two tune ends.")
    if kept:
        about += " Kept as they were: " + ", ".join(sorted(kept)) + "."
    if missed:
        about += (" No point met every constraint; this is the best point found, and 'missed' lists the "
                  "constraints it is predicted to miss.")
    out = {"_about": about,
           "lpf3": {"signal": result["point"]["signal"], "main_units": result["point"]["main_units"],
                    "output_units": result["point"]["output_units"],
                    "ibias_ua": {"tune0": round(ib0, 4), "tune1": round(ib1, 4)},
                    "integrators": integrators},
           "integ": first}
    out.update(kept)
    if missed:
        out["missed"] = [{"constraint": it[0], "predicted": round(float(it[1]), 6), "limit": it[2],
                          "sense": it[3], "unit": it[4], "row": it[5]} for it in missed]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batlad size",
                                     description="area-minimising sizing of the filter in a spec file")
    parser.add_argument("spec")
    parser.add_argument("--out", help="design file (default design/NAME.json)")
    parser.add_argument("--generations", type=int, default=GENERATIONS)
    parser.add_argument("--popsize", type=int, default=POPSIZE)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--form", action="append", choices=FORMS, help="search only these forms")
    parser.add_argument("--k", action="append", choices=list(K_SHAPES), help="search only these mirror ratios")
    parser.add_argument("--best", action="store_true",
                        help="when no point meets every constraint, write the best one with its misses "
                             "(exit 1 all the same)")
    parser.add_argument("--report-dir", default=str(REPORT_DIR))
    parser.add_argument("--start", metavar="DESIGN",
                        help="put the first integrator of DESIGN's lpf3 entry among the first candidates of "
                             "the search of its form and k")
    parser.add_argument("--reuse", action="store_true",
                        help="take the searches' results from the report folder's NAME.search.json, which "
                             "every search writes, and search nothing")
    args = parser.parse_args(argv)
    command = "python3 -m batlad size " + " ".join(argv if argv is not None else sys.argv[1:])
    out = Path(args.out) if args.out else Path("design") / f"{Path(args.spec).stem}.json"
    try:
        spec = specfile.load(args.spec)
        feedback_kinds(spec.order)
        limits = row_limits(spec)
        constants = mismatch.load_constants()
        for c in spec.corners:
            tables.load(c)
        ref = reference_figures(spec, constants)
        kept = design_mod.load(out) if out.exists() else {}
        shapes = shapes_of(tuple(args.form or FORMS), tuple(args.k or K_SHAPES))
        report_dir = Path(args.report_dir)
        report_dir.mkdir(parents=True, exist_ok=True)
        found = report_dir / f"{spec.path.stem}.search.json"
        start = None
        if args.start:
            entries = design_mod.core(design_mod.load(args.start))
            own = [name for name, d in entries.items()
                   if design_mod.unit_output(d) != (d["unit_main"]["w_um"], d["unit_main"]["l_um"])]
            if own:
                raise SizeError(f"{args.start}: {', '.join(own)} size the output copies apart from the main "
                                f"unit (unit_output), which the sizer has no variable for")
            first = entries["integ1"]
            point = point_of(first)
            start = {(point["signal"], point["main_units"], point["output_units"]): encode(point)}
        if args.reuse:
            passes, results, second = read_search(found, shapes)
        else:
            results = search(str(spec.path), ref, args.popsize, args.generations, args.workers, shapes,
                             start=start)
            passes, second = 1, None
            if best_of(results)[1] >= 1e9 and len(spec.corners) > len(spec.signoff_corners()):
                # the crossings held as well unless they alone leave no design
                second = search(str(spec.path), ref, args.popsize, args.generations, args.workers, shapes,
                                with_crossings=False, start=start)
                passes = 2
            write_search(found, passes, results, second)
        dropped = False
        if second is not None and best_of(second)[1] < 1e9:
            results, dropped = second, True
        elif second is not None:
            # neither pass found a design, so the crossings stay held: the
            # best point is the one with the least violation, crossings included
            def held(r):
                return violation(evaluate(spec, decode(r[2], r[0]), constants, limits, ref)["items"])
            if held(best_of(second)) < held(best_of(results)):
                results = second
        shape, _, x = best_of(results)
        best = evaluate(spec, decode(x, shape), constants, limits, ref, with_thd=True)
        best["second_pass"] = second is not None and results is second
        best["window"] = saturation_window(spec, best["point"])
        best["crossings_dropped"] = dropped
        best["shapes"] = [evaluate(spec, decode(xx, sh), constants, limits, ref) for sh, _, xx in results]
        for r, (sh, _, _) in zip(best["shapes"], results):
            r["shape"] = sh
    except (SizeError, specfile.SpecError, tables.TableError, reference.ReferenceModelError,
            design_mod.DesignError) as e:
        sys.stderr.write(f"error: {e}\n")
        return 1
    evaluations = passes * len(shapes) * args.popsize * len(VARIABLES) * (args.generations + 1)
    missed = [it for it in best["items"] if slack(it) < 0 and not (dropped and CROSSING in it[5])]
    report = report_dir / f"{spec.path.stem}.md"
    report.write_text("\n".join(report_lines(spec, best, command, evaluations, not missed)) + "\n")
    if missed and not args.best:
        worst = sorted(missed, key=slack)[:8]
        sys.stderr.write(
            f"error: no design meets {spec.path} after {evaluations} evaluations; nothing written to "
            f"design/. Missed at the best point found (area {best['area_um2']:.0f} um2):\n"
            + "".join(f"  {it[0]} = {it[1]:.4g} {it[4]}, limit {it[3]} {it[2]:.4g} ({it[5]})\n" for it in worst)
            + "best point: " + ", ".join(f"{k}={v}" for k, v in best["point"].items())
            + f"\nreport: {report}\n")
        return 1
    try:
        design = design_file(spec, best, command, kept, missed)
    except SizeError as e:
        sys.stderr.write(f"error: {e}\n")
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(design, indent=2) + "\n")
    print(f"design: {out}\nreport: {report}\narea: {best['area_um2']:.0f} um2")
    if missed:
        sys.stderr.write(f"error: no design meets {spec.path} after {evaluations} evaluations; the best point "
                         f"is written to {out} with {len(missed)} missed constraints:\n"
                         + "".join(f"  {it[0]} = {it[1]:.4g} {it[4]}, limit {it[3]} {it[2]:.4g} ({it[5]})\n"
                                   for it in missed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
