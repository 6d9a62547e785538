import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import design as design_mod
from . import filtermodel, ladder, tables
from . import spec as specfile

CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}   # cap_carea of the kit's cap corners
CMIM_AREA_F_UM2 = 1.5e-15                           # cmim_core CJ at cap_typ
CMIM_EDGE_F_UM = 40e-18                             # cmim_core CJSW
CMIM_TC1 = 3.6e-6                                   # per K from 27 C
F_CM_HZ = 10e3                                      # int_cm's f_meas
F_DC_HZ = 1e3                                       # int_ac's f_dc
THD_POINTS = 128                                    # samples a period
# The lone integrator's THD is predicted near its fu, where the input node's
# admittance is its capacitor's, as a filter node's is its couplings'. At
# 1 MHz the residual differential loss, a difference of nearly equal
# currents, sets it, and the tables cannot resolve that.
F_THD_HZ = 25e6
THD_HARMONICS = 9
VSB_MAX = tables.VSB_V[-1]                          # the tables' last VSB

# The reference current spreads 1.4x between corners until the bias block
# is chosen (design review R4, R5): at each extreme (fastest or slowest
# sign-off corner, tune end) it sits sqrt(1.4) off nominal, on the side
# worse for the row judged there.
BIAS_SPREAD = 1.4
BIAS_BUDGET_A = 50e-6                               # reference and start-up branches
EXTREMES = {
    ("fast", 0): ("f3db_low", +1),
    ("fast", 1): ("power", +1),
    ("slow", 0): ("saturation", -1),
    ("slow", 1): ("f3db_high", -1),
}


class ModelError(ValueError):
    pass


# CAPACITOR

def cmim_f(w_um, l_um, cap="typ", temp_c=27.0):
    """cap_cmim as the kit models it: area and edge terms, cap corner on the
    area term only, first-order temperature coefficient."""
    if cap not in CAP_FACTOR:
        raise ModelError(f"cap corner {cap!r} unknown")
    c = CMIM_AREA_F_UM2 * CAP_FACTOR[cap] * w_um * l_um + CMIM_EDGE_F_UM * 2 * (w_um + l_um)
    return c * (1 + CMIM_TC1 * (temp_c - 27.0))


# INTEGRATOR OPERATING POINT
# The half circuit at DC with both outputs held at V(IN), as in the benches.
# Every signal branch is built from unit fingers, so each is solved per unit.
# The model covers the NMOS form with uncascoded PMOS bias devices.

ENTRY = "integ_nmos"                                # the design entry the model covers


@dataclass
class IntegSizes:
    main_units: int         # units of mm; k = main_units / output_units
    feedback_units: int     # units of mf
    bias_units: int         # units of mb into IN, main_units + feedback_units
    output_units: int       # units of each output copy mo and replica mbo
    outputs: int
    ibias_a: float          # current of one unit
    unit_main: tuple        # (w_um, l_um) of main devices and copies
    unit_cascode: tuple     # cascodes and their replicas
    unit_bias: tuple
    vb_triode: tuple
    cint: tuple
    signal: str = "nmos"

    @property
    def k(self):
        return self.main_units / self.output_units

    @classmethod
    def from_design(cls, design, ibias_ua=None, name="integ"):
        d = design_mod.integ(design, name)
        if d["signal"] != "nmos":
            raise ModelError(f"{name} is the {d['signal'].upper()} form; the integrator model covers "
                             "the NMOS form only")
        if design_mod.bias_cascoded(d):
            raise ModelError(f"{name} has cascoded bias devices; the integrator model covers "
                             "uncascoded PMOS bias devices only")
        main, fb = d["main_units"], design_mod.feedback_units(d)

        def unit(part):
            return (d[part]["w_um"], d[part]["l_um"])

        return cls(main_units=main, feedback_units=fb, bias_units=main + fb,
                   output_units=d["output_units"], outputs=d["outputs"],
                   ibias_a=(d["ibias_ua"] if ibias_ua is None else ibias_ua) * 1e-6,
                   unit_main=unit("unit_main"), unit_cascode=unit("unit_cascode"),
                   unit_bias=unit("unit_bias"), vb_triode=unit("vb_triode"), cint=unit("cint"),
                   signal=d["signal"])


def _root(f, lo, hi, what):
    try:
        flo, fhi = f(lo), f(hi)
    except tables.TableError as e:
        raise ModelError(f"{what}: {e}") from None
    if flo * fhi > 0:
        raise ModelError(f"{what}: no solution between {lo:.3g} and {hi:.3g} V")
    return brentq(f, lo, hi, xtol=1e-7, maxiter=200)


def _scan_root(f, lo, hi, step, what):
    """Root of f where it first changes sign on a grid from lo to hi; grid
    points where f cannot be evaluated are passed over."""
    prev = None
    for x in np.arange(lo, hi + step / 2, step):
        try:
            y = f(float(x))
        except (ModelError, tables.TableError):
            prev = None
            continue
        if prev is not None and prev[1] * y <= 0:
            return _root(f, prev[0], float(x), what)
        prev = (float(x), y)
    raise ModelError(f"{what}: no solution between {lo:.3g} and {hi:.3g} V")


def _stack(n, c, vg_main, vg_casc, vd):
    """A unit main device n under its cascode c: the middle node where both
    carry one current, and that current."""
    vx = _root(lambda vx: n.id_a(vg_main, vx) - c.id_a(vg_casc - vx, vd - vx, vx),
               0.002, min(vg_casc - 0.01, vd - 0.002, VSB_MAX), "cascode middle node")
    return vg_main, vx, n.id_a(vg_main, vx)


def integ_op(table, sizes, vdd=1.2):
    s = sizes
    if s.signal != "nmos":
        raise ModelError(f"the integrator model covers the NMOS form only, not the {s.signal.upper()} form")
    n = tables.device(table, "nmos", *s.unit_main)
    c = tables.device(table, "nmos", *s.unit_cascode)
    p = tables.device(table, "pmos", *s.unit_bias)
    t = tables.device(table, "nmos", *s.vb_triode)
    ib = s.ibias_a

    # V_B replica: mcr (diode) over mtr (gate at V_B)
    def diode_gate(vtr):
        return vtr + _root(lambda v: c.id_a(v, v, vtr) - ib, 0.1, vdd - vtr, "replica diode")

    vtr = _scan_root(lambda v: t.id_a(diode_gate(v), v) - ib, 0.005, VSB_MAX, 0.025, "replica's lower node")
    vb = diode_gate(vtr)

    # BG line: mcr2 over mtr2 into the diode mbr
    def copy_current(vbg):
        v2 = _root(lambda v: t.id_a(vb, v) - c.id_a(vb - v, vbg - v, v), 0.002,
                   min(vb - 0.01, vbg - 0.002, VSB_MAX), "copy's lower node")
        return t.id_a(vb, v2)

    vbg = _scan_root(lambda v: p.id_a(vdd - v, vdd - v) - copy_current(v), 0.05, vdd - 0.15, 0.025,
                     "BG line")
    i_bg = copy_current(vbg)
    vsg = vdd - vbg

    # input node: bias units mb feed the main and feedback stacks
    def excess(vin):
        _, _, i_m = _stack(n, c, vin, vb, vin)
        return s.bias_units * p.id_a(vsg, vdd - vin) - (s.main_units + s.feedback_units) * i_m

    vin = _scan_root(excess, 0.15, vdd - 0.05, 0.025, "input node")
    _, vx, i_m = _stack(n, c, vin, vb, vin)

    # output copy under its cascode: its drain is held at V(IN), as the main
    # device's cascode drain is, so the two stacks sit alike
    vy = vx
    i_b = p.id_a(vsg, vdd - vin)
    i_o, i_bo = s.output_units * i_m, s.output_units * i_b

    ops = {
        "mm": n.op(vin, vx), "mc": c.op(vb - vx, vin - vx, vx),
        "mo": n.op(vin, vy), "moc": c.op(vb - vy, vin - vy, vy),
        "mb": p.op(vsg, vdd - vin), "mbo": p.op(vsg, vdd - vin),
    }
    ops["mf"], ops["mfc"] = ops["mm"], ops["mc"]
    vds = {"mm": vx, "mf": vx, "mc": vin - vx, "mfc": vin - vx, "mo": vy, "moc": vin - vy,
           "mb": vdd - vin, "mbo": vdd - vin}
    margins_mv = {d: 1e3 * (vds[d] - ops[d]["vdss"]) for d in vds}
    supply = ib + i_bg + 2 * (s.bias_units * i_b + s.outputs * i_bo)
    gm_o = s.output_units * stack_gm(ops["mo"], ops["moc"])[0]
    return {
        "vb_v": vb, "vtr_v": vtr, "vbg_v": vbg, "vsg_v": vsg, "vdd_v": vdd, "gm_o": gm_o,
        "vin_v": vin, "vx_v": vx, "vy_v": vy,
        "i_main_a": i_m, "i_bias_a": i_b, "i_out_a": i_o, "i_replica_a": i_bo,
        "iout_dc_a": i_bo - i_o, "power_w": vdd * supply,
        "ops": ops, "margins_mv": margins_mv, "devices": (n, p, t, c),
    }


# INTEGRATOR SMALL SIGNAL

def stack_gm(main, casc):
    """Transconductance into the cascode's drain at AC ground, and the
    stack's output conductance."""
    gc = casc["gm"] + casc["gmb"] + casc["gds"]
    return main["gm"] * gc / (gc + main["gds"]), main["gds"] * casc["gds"] / (gc + main["gds"])


def integ_small_signal(op, sizes, cap="typ", temp_c=27.0):
    s, o = sizes, op["ops"]
    stacks = s.main_units + s.feedback_units
    gm_m, g_stack = stack_gm(o["mm"], o["mc"])
    gm_o = s.output_units * stack_gm(o["mo"], o["moc"])[0]
    g_out = stacks * g_stack + s.bias_units * o["mb"]["gds"]
    g_dm = (s.main_units - s.feedback_units) * gm_m + g_out
    g_cm = stacks * gm_m + g_out
    c_mim = cmim_f(*s.cint, cap=cap, temp_c=temp_c)
    c_dev = (stacks * o["mm"]["cgg"] + s.outputs * s.output_units * o["mo"]["cgg"]
             + stacks * o["mc"]["cdd"] + s.bias_units * o["mb"]["cdd"])
    c_in = c_mim + c_dev
    # per unit of the output copy, which has as many units of each device
    c_y = o["mo"]["cdd"] + o["moc"]["cgs"] + o["moc"]["cdd"]
    fp_hz = (o["moc"]["gm"] + o["moc"]["gmb"]) / (2 * math.pi * c_y)
    return {"gm_o": gm_o, "gm_m": gm_m, "g_dm": g_dm, "g_cm": g_cm, "c_mim_f": c_mim,
            "c_dev_f": c_dev, "c_in_f": c_in, "fp_hz": fp_hz}


def h_dm(ss, f_hz):
    """Differential gain as int_ac defines it: output current leaving the
    cell, so -gm_o / (s C) for an ideal integrator."""
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    return -ss["gm_o"] / (ss["g_dm"] + s * ss["c_in_f"]) / (1 + s / (2 * math.pi * ss["fp_hz"]))


def unity_hz(ss):
    def excess(logf):
        return abs(h_dm(ss, 10 ** logf)) - 1

    return 10 ** _root(excess, 3.0, 11.0, "unity-gain frequency")


# THD
# Harmonic balance of the two input nodes over one period: C dV/dt plus the
# stacks' and sources' currents equals the drive, at every sample. The
# stacks (a unit main device under its cascode) are tabulated against gate
# and drain once, so both the even loss currents, which move the common-mode
# level, and the residual differential loss of the cascodes' drains are
# kept; at 1 MHz the latter is as large as the capacitor's admittance. The
# outputs read the output stacks with their drains held. The drive is the
# bench's: swing I_B / |H| at f_thd, from the small-signal gain, with I_B
# the current of one unit.

THD_SPAN_V = 0.07                                   # least stack grid around V(IN)
THD_STEP_V = 0.005


def _stack_grid(op, span_v=THD_SPAN_V):
    from scipy.interpolate import CubicSpline, RectBivariateSpline

    n, p, c = op["devices"][0], op["devices"][1], op["devices"][-1]
    vin, vb, vsg, vdd = op["vin_v"], op["vb_v"], op["vsg_v"], op["vdd_v"]
    axis = vin + np.arange(-span_v, span_v + THD_STEP_V / 2, THD_STEP_V)
    grid = np.array([[_stack(n, c, g, vb, d)[2] for d in axis] for g in axis])
    stack = RectBivariateSpline(axis, axis, grid, kx=3, ky=3)
    source = CubicSpline(axis, [p.id_a(vsg, vdd - v) for v in axis])
    return stack, source, (axis[0], axis[-1])


def thd_pct(op, sizes, swing, points=THD_POINTS, f_hz=1e6, c_in_f=None, h_abs=None):
    s = sizes
    km, kf, kb = s.main_units, s.feedback_units, s.bias_units
    vin = op["vin_v"]
    # the grid spans twice the linear swing and its common-mode shift
    span = max(THD_SPAN_V, 2 * swing * op["i_main_a"] / op["gm_o"] + 0.03)
    stack, source, (lo, hi) = _stack_grid(op, span)
    w = 2 * math.pi * f_hz
    k = np.fft.rfftfreq(points, 1.0 / points)
    t = np.arange(points) / points
    a_in = swing * op["i_main_a"] / h_abs
    drive = a_in * np.sin(2 * math.pi * t)

    def ddt(x):
        return np.fft.irfft(1j * w * k * np.fft.rfft(x), points)

    eye = np.eye(points)
    dmat = np.array([ddt(col) for col in eye]).T

    def currents(vp, vn):
        sink_p = km * stack.ev(vp, vp) + kf * stack.ev(vn, vp)
        sink_n = km * stack.ev(vn, vn) + kf * stack.ev(vp, vn)
        return kb * source(vp) - sink_p, kb * source(vn) - sink_n

    v_start = -a_in / (w * c_in_f) * np.cos(2 * math.pi * t)
    x = np.concatenate([vin + v_start, vin - v_start])
    for _ in range(50):
        vp, vn = x[:points], x[points:]
        if vp.min() < lo or vp.max() > hi or vn.min() < lo or vn.max() > hi:
            raise ModelError("THD: the input nodes swing outside the tabulated stack")
        net_p, net_n = currents(vp, vn)
        res = np.concatenate([c_in_f * ddt(vp) - net_p - drive, c_in_f * ddt(vn) - net_n + drive])
        # Jacobian from the splines' own derivatives
        d_src_p, d_src_n = kb * source(vp, 1), kb * source(vn, 1)
        dpp = d_src_p - km * (stack.ev(vp, vp, dx=1) + stack.ev(vp, vp, dy=1)) - kf * stack.ev(vn, vp, dy=1)
        dpn = -kf * stack.ev(vn, vp, dx=1)
        dnn = d_src_n - km * (stack.ev(vn, vn, dx=1) + stack.ev(vn, vn, dy=1)) - kf * stack.ev(vp, vn, dy=1)
        dnp = -kf * stack.ev(vp, vn, dx=1)
        jac = np.block([[c_in_f * dmat - np.diag(dpp), -np.diag(dpn)],
                        [-np.diag(dnp), c_in_f * dmat - np.diag(dnn)]])
        step = np.linalg.solve(jac, -res)
        x = x + step
        if np.max(np.abs(step)) < 1e-9:
            break
    else:
        raise ModelError("THD: harmonic balance did not settle in 50 steps")
    vp, vn = x[:points], x[points:]
    out = s.output_units * (stack.ev(vp, vin) - stack.ev(vn, vin)) / 2
    sp = np.abs(np.fft.rfft(out)) * 2 / points
    harm = sp[2:THD_HARMONICS + 1]
    return {"thd_pct": 100 * math.sqrt(float(np.sum(harm ** 2))) / sp[1],
            "hd3_pct": 100 * sp[3] / sp[1], "aout_ua": 1e6 * sp[1], "a_in_ua": 1e6 * a_in,
            "swing_mv": 1e3 * (vp.max() - vp.min()) / 2}


# NOISE

def integ_noise_a2hz(op, sizes):
    """Differential current-noise PSD at an input node (both halves): the
    bias units mb and the main and feedback devices, whose noise passes
    their cascodes; and at each output pair (output copy and replica)."""
    s, o = sizes, op["ops"]
    node = s.bias_units * o["mb"]["sid"] + (s.main_units + s.feedback_units) * o["mm"]["sid"]
    output = s.output_units * (o["mo"]["sid"] + o["mbo"]["sid"])
    return {"node": 2 * node, "output": 2 * output}


# BIAS REFERENCE

def reference_factor(role, tune):
    """Reference current over nominal at one of the four extremes (role
    "fast" or "slow" corner, tune 0 or 1), and the row that sets its side."""
    if (role, tune) not in EXTREMES:
        raise ModelError(f"({role}, tune {tune}) is not one of the four extremes")
    row, side = EXTREMES[(role, tune)]
    return math.sqrt(BIAS_SPREAD) ** side, row


def spread_ends():
    """Lowest and highest reference current over nominal at any corner."""
    return 1 / math.sqrt(BIAS_SPREAD), math.sqrt(BIAS_SPREAD)


# FILTER FLOOR ON A0

def a0_floor_db(order, response, ripple_db, gain_min_db):
    """Smallest A0 (the same in every integrator, all else ideal) at which
    the filter's DC gain reaches gain_min_db."""
    taus = ladder.time_constants(order, response, ripple_db, 1e9)

    def excess(a0_db):
        a0 = 10 ** (a0_db / 20)
        return 20 * math.log10(abs(filtermodel.filter_response(taus, 1e3, [a0] * order)[0])) - gain_min_db

    return _root(excess, 10.0, 80.0, "A0 floor")


# PREDICTIONS UNDER THE BENCHES' NAMES

def predict_integ(table, sizes, cap="typ", vdd=1.2, swing=0.3, f_thd_hz=F_THD_HZ):
    op = integ_op(table, sizes, vdd)
    ss = integ_small_signal(op, sizes, cap, table.temp_c)
    fu = unity_hz(ss)
    h_cm = ss["gm_o"] / abs(ss["g_cm"] + 2j * math.pi * F_CM_HZ * ss["c_in_f"])
    phase = math.degrees(np.angle(h_dm(ss, fu)))
    out = {
        "vin_v": op["vin_v"],
        "a0_db": 20 * math.log10(abs(h_dm(ss, F_DC_HZ))),
        "fu_mhz": fu / 1e6,
        "phase_fu_deg": phase + 360 if phase < 0 else phase,
        "cm_gain_db": 20 * math.log10(h_cm),
        "power_uw": op["power_w"] * 1e6,
        "iout_dc_ua": op["iout_dc_a"] * 1e6,
    }
    for dev, m in op["margins_mv"].items():
        out[f"sat_{dev}_mv"] = m
    if swing is not None:
        out.update(thd_pct(op, sizes, swing, f_hz=f_thd_hz, c_in_f=ss["c_in_f"],
                           h_abs=abs(h_dm(ss, f_thd_hz))))
        out["f_thd_mhz"] = f_thd_hz / 1e6
    out["c_in_ff"] = ss["c_in_f"] * 1e15
    out["fp_mhz"] = ss["fp_hz"] / 1e6
    return out


def widest_run(points, ok):
    """(first, last) of the widest run, by ratio, of consecutive points
    where ok holds; None where it holds nowhere."""
    best, run = None, []
    for x, good in zip(points, ok):
        run = run + [x] if good else []
        if run and (best is None or run[-1] / run[0] > best[1] / best[0]):
            best = (run[0], run[-1])
    return best


def corner_of(spec, name):
    if name not in spec.corners:
        raise ModelError(f"corner {name!r} is not in {spec.path} ({', '.join(spec.corners)})")
    return spec.corners[name]


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m batlad predict",
        description="the model's figures of a cell, under the benches' names")
    parser.add_argument("cell", choices=["integ"])
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--spec", default="specs/lpf3.toml")
    parser.add_argument("--design", default=str(design_mod.DESIGN))
    parser.add_argument("--entry", default=ENTRY,
                        help=f"the design file's integrator entry (default {ENTRY})")
    parser.add_argument("--ibias-ua", type=float)
    parser.add_argument("--f-thd-mhz", type=float, default=F_THD_HZ / 1e6)
    args = parser.parse_args(argv)
    try:
        spec = specfile.load(args.spec)
        corner = corner_of(spec, args.corner)
        sizes = IntegSizes.from_design(design_mod.load(args.design), args.ibias_ua, args.entry)
        table = tables.load(corner.name)
        fig = predict_integ(table, sizes, corner.cap, spec.vdd, spec.swing, args.f_thd_mhz * 1e6)
    except (ModelError, specfile.SpecError, tables.TableError, design_mod.DesignError) as e:
        sys.stderr.write(f"error: {e}\n")
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
