import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from . import design as design_mod
from . import filtermodel, ladder, mismatch, tables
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

# The bias reference's current at each corner over its typical current
# comes from its model (batlad/reference.py), with its random part at
# REFERENCE_SIGMAS on either side. At each extreme (fastest or slowest
# sign-off corner, tune end) the end worse for the row judged there is taken.
REFERENCE_SIGMAS = 3.0
STARTUP_BUDGET_A = 2e-6                             # start-up branch, stated until it is built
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
# Both forms are solved in one frame: u is a node's distance from the
# signal devices' source rail (V in the NMOS form, VDD - V in the PMOS
# form), so the signal devices see u as an NMOS sees V, and the bias devices
# see VDD - u.

ENTRY = "integ"                                     # the design entry predicted by default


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
    unit_bias_cascode: tuple = None     # the bias devices' cascode, None without one
    bias_triode: tuple = None           # the triode of its line
    line_bias: tuple = None             # the bias lines' own sizes, None for the unit they copy
    line_bias_cascode: tuple = None
    line_cascode: tuple = None
    unit_output: tuple = None           # the output copies mo, None for unit_main

    @property
    def output_unit(self):
        return self.unit_main if self.unit_output is None else self.unit_output

    @property
    def k(self):
        return self.main_units / self.output_units

    @property
    def cascoded(self):
        return self.unit_bias_cascode is not None

    @classmethod
    def from_design(cls, design, ibias_ua=None, name="integ"):
        d = design_mod.integ(design, name)
        main, fb = d["main_units"], design_mod.feedback_units(d)

        def unit(part):
            return (d[part]["w_um"], d[part]["l_um"]) if part in d else None

        return cls(main_units=main, feedback_units=fb, bias_units=main + fb,
                   output_units=d["output_units"], outputs=d["outputs"],
                   ibias_a=(d["ibias_ua"] if ibias_ua is None else ibias_ua) * 1e-6,
                   unit_main=unit("unit_main"), unit_cascode=unit("unit_cascode"),
                   unit_bias=unit("unit_bias"), vb_triode=unit("vb_triode"), cint=unit("cint"),
                   signal=d["signal"], unit_bias_cascode=unit("unit_bias_cascode"),
                   bias_triode=unit("bias_triode"), line_bias=unit("line_bias"),
                   line_bias_cascode=unit("line_bias_cascode"), line_cascode=unit("line_cascode"),
                   unit_output=unit("unit_output"))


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


def _copy_node(t, c, vg, vd):
    """A triode unit t under a cascode unit c, both gates at vg, drain at
    vd: the lower node and the current of a replica's copy (a
    diode-connected replica when vd = vg)."""
    v2 = _root(lambda v: t.id_a(vg, v) - c.id_a(vg - v, vd - v, v), 0.002,
               min(vg - 0.01, vd - 0.002, VSB_MAX), "copy's lower node")
    return v2, t.id_a(vg, v2)


def _copy(t, c, vg, vd):
    return _copy_node(t, c, vg, vd)[1]


def _window(near, lo, hi, step):
    """The scan of a line: the whole range, or NEAR_V either side of a
    nominal solution when one is given (a mismatched copy of the line)."""
    if near is None:
        return lo, hi, step
    return max(lo, near - NEAR_V), min(hi, near + NEAR_V), NEAR_STEP_V


def _replica(t, c, i_a, vdd, near=None):
    """Gate and lower node of a diode-connected cascode unit c over a triode
    unit t whose gate is on the same line, carrying i_a."""
    def diode_gate(vtr):
        return vtr + _root(lambda v: c.id_a(v, v, vtr) - i_a, 0.1, vdd - vtr, "replica diode")

    lo, hi, step = _window(near, 0.005, VSB_MAX, 0.025)
    vtr = _scan_root(lambda v: t.id_a(diode_gate(v), v) - i_a, lo, hi, step, "replica's lower node")
    return diode_gate(vtr), vtr


def _line(f, what, vdd, near=None):
    """A bias line where a branch's two devices carry one current: f(u) is
    zero there, u from the signal rail."""
    return _scan_root(f, *_window(near, 0.05, vdd - 0.15, 0.025), what)


# The bias lines' devices of each form, by their names in the cell, and
# the part of the design entry each is sized by: its line_* key where the
# entry has one, else the unit it copies (design.LINE_UNITS). "sig" devices are of the signal
# path's polarity, "bias" of the sinks' (or sources').
LINE_PARTS = {
    ("pmos", True): {"mbt": ("bias", "bias_triode"), "mbcd": ("bias", "line_bias_cascode"),
                     "mbcd2": ("bias", "line_bias_cascode"), "mbt2": ("bias", "bias_triode"),
                     "mbcr": ("bias", "line_bias_cascode"), "mbr": ("bias", "line_bias"),
                     "mtr": ("sig", "vb_triode"), "mcr": ("sig", "line_cascode"),
                     "mcr2": ("sig", "line_cascode"), "mtr2": ("sig", "vb_triode")},
    ("pmos", False): {"mbr": ("bias", "line_bias"), "mbr2": ("bias", "line_bias"),
                      "mtr": ("sig", "vb_triode"), "mcr": ("sig", "line_cascode")},
    ("nmos", True): {"mtr": ("sig", "vb_triode"), "mcr": ("sig", "line_cascode"),
                     "mcr2": ("sig", "line_cascode"), "mtr2": ("sig", "vb_triode"),
                     "mcr3": ("sig", "line_cascode"), "mtr3": ("sig", "vb_triode"),
                     "mbt": ("bias", "bias_triode"), "mbcd": ("bias", "line_bias_cascode"),
                     "mbcr": ("bias", "line_bias_cascode"), "mbr": ("bias", "line_bias")},
    ("nmos", False): {"mtr": ("sig", "vb_triode"), "mcr": ("sig", "line_cascode"),
                      "mcr2": ("sig", "line_cascode"), "mtr2": ("sig", "vb_triode"),
                      "mbr": ("bias", "line_bias")},
}
TRIODES = ("mtr", "mtr2", "mtr3", "mbt", "mbt2")     # in triode by design, no margin
NEAR_V = 0.02
NEAR_STEP_V = 0.02


def line_sizes(sizes):
    """(polarity, (w_um, l_um)) of each bias-line device of the cell."""
    s = sizes
    kinds = {"sig": s.signal, "bias": "nmos" if s.signal == "pmos" else "pmos"}
    out = {}
    for name, (pol, part) in LINE_PARTS[(s.signal, s.cascoded)].items():
        size = getattr(s, part)
        if size is None and part in design_mod.LINE_UNITS:
            size = getattr(s, design_mod.LINE_UNITS[part])
        out[name] = (kinds[pol], size)
    return out


def line_devices(table, sizes):
    return {name: tables.device(table, kind, *size) for name, (kind, size) in line_sizes(sizes).items()}


def bias_lines(sizes, line, vdd, near=None):
    """V_B and the bias devices' lines of either form, in u from the signal
    rail, the current each bias branch draws from the supply, and each
    line device's terminal voltages (vgs, vds, vsb) as it sees them. line
    holds the devices by name (line_devices); near, the nominal lines of
    the same cell, narrows every scan to a window around them."""
    s, ib = sizes, sizes.ibias_a
    near = near or {}
    d = line
    if s.signal == "nmos":
        # IBIAS into the V_B replica mcr over mtr; copies feed the bias lines
        vb, vtr = _replica(d["mtr"], d["mcr"], ib, vdd, near.get("u_vb_tr"))
        term = {"mcr": (vb - vtr, vb - vtr, vtr)}
        if not s.cascoded:
            # BG: mcr2 over mtr2 into the diode mbr
            u_bg = _line(lambda u: d["mbr"].id_a(vdd - u, vdd - u) - _copy(d["mtr2"], d["mcr2"], vb, u),
                         "BG line", vdd, near.get("u_bg"))
            tr2, i_bg = _copy_node(d["mtr2"], d["mcr2"], vb, u_bg)
            term.update(mcr2=(vb - tr2, u_bg - tr2, tr2), mbr=(vdd - u_bg, vdd - u_bg, 0.0))
            return {"u_vb": vb, "u_tr": vtr, "u_bg": u_bg, "u_bc": None, "u_vb_tr": vtr,
                    "branches_a": [ib, i_bg], "terminals": term}
        # BC: mcr2 over mtr2 into mbcd over mbt; BG: mcr3 over mtr3 into mbcr over mbr
        u_bc = _line(lambda u: _copy(d["mbt"], d["mbcd"], vdd - u, vdd - u) - _copy(d["mtr2"], d["mcr2"], vb, u),
                     "BC line", vdd, near.get("u_bc"))
        w_bc = vdd - u_bc
        u_bg = _line(lambda u: _stack(d["mbr"], d["mbcr"], vdd - u, w_bc, vdd - u)[2]
                     - _copy(d["mtr3"], d["mcr3"], vb, u), "BG line", vdd, near.get("u_bg"))
        w_bg = vdd - u_bg
        tr2, i_bc = _copy_node(d["mtr2"], d["mcr2"], vb, u_bc)
        tr3, i_bg = _copy_node(d["mtr3"], d["mcr3"], vb, u_bg)
        bt, _ = _copy_node(d["mbt"], d["mbcd"], w_bc, w_bc)
        _, ws, _ = _stack(d["mbr"], d["mbcr"], w_bg, w_bc, w_bg)
        term.update(mcr2=(vb - tr2, u_bc - tr2, tr2), mcr3=(vb - tr3, u_bg - tr3, tr3),
                    mbcd=(w_bc - bt, w_bc - bt, bt), mbcr=(w_bc - ws, w_bg - ws, ws), mbr=(w_bg, ws, 0.0))
        return {"u_vb": vb, "u_tr": vtr, "u_bg": u_bg, "u_bc": u_bc, "u_vb_tr": vtr,
                "branches_a": [ib, i_bc, i_bg], "terminals": term}
    if not s.cascoded:
        # IBIAS into the diode mbr (BG); mbr2 draws the V_B replica's current
        w_bg = _root(lambda w: d["mbr"].id_a(w, w) - ib, 0.05, vdd - 0.05, "BG diode")
        vb = _line(lambda u: _copy(d["mtr"], d["mcr"], u, u) - d["mbr2"].id_a(w_bg, vdd - u), "V_B line", vdd,
                   near.get("u_vb"))
        tr, i_vb = _copy_node(d["mtr"], d["mcr"], vb, vb)
        term = {"mbr": (w_bg, w_bg, 0.0), "mbr2": (w_bg, vdd - vb, 0.0), "mcr": (vb - tr, vb - tr, tr)}
        return {"u_vb": vb, "u_tr": None, "u_bg": vdd - w_bg, "u_bc": None,
                "branches_a": [ib, i_vb], "terminals": term}
    # IBIAS into mbcd over mbt (BC); mbcd2 over mbt2 draws the V_B replica's
    # current; mcr2 over mtr2 feed mbcr over mbr (BG)
    w_bc, bt = _replica(d["mbt"], d["mbcd"], ib, vdd, near.get("w_bc_bt"))
    vb = _line(lambda u: _copy(d["mtr"], d["mcr"], u, u) - _copy(d["mbt2"], d["mbcd2"], w_bc, vdd - u),
               "V_B line", vdd, near.get("u_vb"))
    u_bg = _line(lambda u: _stack(d["mbr"], d["mbcr"], vdd - u, w_bc, vdd - u)[2] - _copy(d["mtr2"], d["mcr2"], vb, u),
                 "BG line", vdd, near.get("u_bg"))
    w_bg = vdd - u_bg
    tr, i_vb = _copy_node(d["mtr"], d["mcr"], vb, vb)
    bt2, _ = _copy_node(d["mbt2"], d["mbcd2"], w_bc, vdd - vb)
    tr2, i_bg = _copy_node(d["mtr2"], d["mcr2"], vb, u_bg)
    _, ws, _ = _stack(d["mbr"], d["mbcr"], w_bg, w_bc, w_bg)
    term = {"mbcd": (w_bc - bt, w_bc - bt, bt), "mbcd2": (w_bc - bt2, vdd - vb - bt2, bt2),
            "mcr": (vb - tr, vb - tr, tr), "mcr2": (vb - tr2, u_bg - tr2, tr2),
            "mbcr": (w_bc - ws, w_bg - ws, ws), "mbr": (w_bg, ws, 0.0)}
    return {"u_vb": vb, "u_tr": None, "u_bg": u_bg, "u_bc": vdd - w_bc, "w_bc_bt": bt,
            "branches_a": [ib, i_vb, i_bg], "terminals": term}


def line_margins_mv(line, lines):
    """|VDS| past vdss of each line device that must be saturated: all but
    the triodes, which are in triode by design."""
    out = {}
    for name, (vgs, vds, vsb) in lines["terminals"].items():
        if name not in TRIODES:
            # vdss barely moves with VDS: in deep triode, under the tables'
            # first VDS, it is read there
            out[name] = 1e3 * (vds - line[name].op(vgs, max(vds, tables.VDS_STEP), vsb)["vdss"])
    return out


def integ_op(table, sizes, vdd=1.2):
    s = sizes
    sig, bia = ("nmos", "pmos") if s.signal == "nmos" else ("pmos", "nmos")
    n = tables.device(table, sig, *s.unit_main)
    c = tables.device(table, sig, *s.unit_cascode)
    m_o = tables.device(table, sig, *s.output_unit)
    p = tables.device(table, bia, *s.unit_bias)
    pc = tables.device(table, bia, *s.unit_bias_cascode) if s.cascoded else None
    line = line_devices(table, s)
    lines = bias_lines(s, line, vdd)
    vb, w_bg = lines["u_vb"], vdd - lines["u_bg"]
    w_bc = None if lines["u_bc"] is None else vdd - lines["u_bc"]

    def bias_unit(u):
        """Current of one bias unit into a node at u, its middle node."""
        if not s.cascoded:
            return p.id_a(w_bg, vdd - u), None
        _, ws, i = _stack(p, pc, w_bg, w_bc, vdd - u)
        return i, ws

    # input node: bias units mb feed the main and feedback stacks
    def excess(u):
        _, _, i_m = _stack(n, c, u, vb, u)
        return s.bias_units * bias_unit(u)[0] - (s.main_units + s.feedback_units) * i_m

    vin = _scan_root(excess, 0.15, vdd - 0.05, 0.025, "input node")
    _, vx, i_m = _stack(n, c, vin, vb, vin)

    # output copy under its cascode, its drain held at V(IN) as the main
    # device's cascode drain is: of the main unit's size the two stacks sit
    # alike. The output replicas sit as the bias units do.
    _, vy, i_mo = _stack(m_o, c, vin, vb, vin)
    i_b, ws = bias_unit(vin)
    i_o, i_bo = s.output_units * i_mo, s.output_units * i_b
    w_in = vdd - vin

    ops = {
        "mm": n.op(vin, vx), "mc": c.op(vb - vx, vin - vx, vx),
        "mo": m_o.op(vin, vy), "moc": c.op(vb - vy, vin - vy, vy),
    }
    ops["mf"], ops["mfc"] = ops["mm"], ops["mc"]
    vds = {"mm": vx, "mf": vx, "mc": vin - vx, "mfc": vin - vx, "mo": vy, "moc": vin - vy}
    if s.cascoded:
        ops["mb"] = ops["mbo"] = p.op(w_bg, ws)
        ops["mbc"] = ops["mboc"] = pc.op(w_bc - ws, w_in - ws, ws)
        vds.update({"mb": ws, "mbo": ws, "mbc": w_in - ws, "mboc": w_in - ws})
    else:
        ops["mb"] = ops["mbo"] = p.op(w_bg, w_in)
        vds.update({"mb": w_in, "mbo": w_in})
    margins_mv = {d: 1e3 * (vds[d] - ops[d]["vdss"]) for d in vds}
    margins_mv.update(line_margins_mv(line, lines))
    # The output DC error of each output, its replicas' current less its
    # copies'. The replicas carry the bias units' current, which at the
    # solved node is the main units', so the error is taken against that
    # and leaves out the node's root residual: zero for copies of the main
    # unit's size. int_cm reads the current driven out of the cell into
    # OUT, which the bench holds at a fixed level: driven by the copies in
    # the PMOS form and by the replicas in the NMOS.
    i_match = s.output_units * i_m
    error = i_match - i_o
    iout_dc = i_o - i_match if s.signal == "pmos" else error

    # The supply feeds the signal side in the PMOS form, the bias side in
    # the NMOS form, and the bench's source on OUT takes the difference.
    # held_pair_w is
    # what one held pair leaves out against its replicas; a filter node
    # balances it instead and draws it back.
    i_supply_out = i_bo - error if s.signal == "pmos" else i_bo
    supply = sum(lines["branches_a"]) + 2 * (s.bias_units * i_b + s.outputs * i_supply_out)
    held_pair_w = 2 * vdd * (i_bo - i_supply_out)
    gm_o = s.output_units * stack_gm(ops["mo"], ops["moc"])[0]

    def volts(u):
        return u if s.signal == "nmos" else vdd - u

    return {
        "vb_v": volts(vb), "vbg_v": volts(lines["u_bg"]), "vdd_v": vdd, "gm_o": gm_o,
        "vbc_v": None if lines["u_bc"] is None else volts(lines["u_bc"]),
        "vin_v": volts(vin), "u_in": vin, "u_vb": vb, "vx_u": vx, "vy_u": vy,
        "i_main_a": i_m, "i_bias_a": i_b, "i_copy_a": i_mo, "i_out_a": i_o, "i_replica_a": i_bo,
        "output_error_a": error, "iout_dc_a": iout_dc, "power_w": vdd * supply, "held_pair_w": held_pair_w,
        "branches_a": lines["branches_a"], "ops": ops, "margins_mv": margins_mv, "devices": (n, c),
        "output_devices": (m_o, c), "bias_unit": lambda u: bias_unit(u)[0],
        "sinks": (p, pc), "line": line, "lines": lines, "ibias_a": s.ibias_a,
        # one sink unit's |VGS| and |VDS|
        "sink_bias_v": (w_bg, ws if s.cascoded else w_in),
    }


# MISMATCH OF ONE INTEGRATOR
# The sigmas of mismatch_units from the tables and the fitted constants.
# A finger's own sigma is the fitted pair sigma over sqrt(2). The bias
# line's sigma comes from moving each line device's VT and beta in turn and
# solving the lines again: the relative change of one sink unit's current,
# its node held, summed in power over the devices.

LINE_VT_STEP_V = 1e-3
LINE_BETA_STEP = 0.01


class Shifted:
    """A tables device with its threshold raised by dvt_v and its current
    scaled by 1 + dbeta: one mismatched instance."""

    def __init__(self, dev, dvt_v=0.0, dbeta=0.0):
        self.dev, self.dvt_v, self.dbeta = dev, dvt_v, dbeta

    def id_a(self, vgs, vds, vsb=0.0):
        return (1 + self.dbeta) * self.dev.id_a(vgs - self.dvt_v, vds, vsb)


def sink_current(op, sizes, lines, vdd):
    """One sink unit's current into the input node as op holds it, on the
    lines given."""
    p, pc = op["sinks"]
    w_bg = vdd - lines["u_bg"]
    if not sizes.cascoded:
        return p.id_a(w_bg, vdd - op["u_in"])
    return _stack(p, pc, w_bg, vdd - lines["u_bc"], vdd - op["u_in"])[2]


def line_sensitivities(op, sizes, vdd):
    """d ln I / d VT (1/V) and d ln I / d beta of one sink unit's current I
    against each line device, by forward differences (the sizer's inner
    loop)."""
    line, nominal = op["line"], op["lines"]
    sizes = replace(sizes, ibias_a=op["ibias_a"])
    i0 = sink_current(op, sizes, nominal, vdd)
    out = {}
    for name, dev in line.items():
        slopes = []
        for dvt, db, step in ((LINE_VT_STEP_V, 0.0, LINE_VT_STEP_V), (0.0, LINE_BETA_STEP, LINE_BETA_STEP)):
            other = dict(line, **{name: Shifted(dev, dvt, db)})
            try:
                lines = bias_lines(sizes, other, vdd, near=nominal)
            except ModelError:
                # a line that moves by more than NEAR_V: the whole scan
                lines = bias_lines(sizes, other, vdd)
            moved = sink_current(op, sizes, lines, vdd)
            slopes.append((moved - i0) / (step * i0))
        out[name] = tuple(slopes)
    return out


def finger_sigmas(constants, kind, size):
    """One finger's own sigma of VT (V) and of beta (fraction)."""
    w, l = size
    return (mismatch.sigma_vt_mv(constants, kind, w, l) * 1e-3 / math.sqrt(2),
            mismatch.sigma_beta_pct(constants, kind, w, l) * 1e-2 / math.sqrt(2))


def line_sigma(op, sizes, constants, vdd):
    """Relative sigma of the unit bias that the bias line sets, and each
    device's share of its variance."""
    kinds = line_sizes(sizes)
    shares = {}
    for name, (s_vt, s_beta) in line_sensitivities(op, sizes, vdd).items():
        svt, sb = finger_sigmas(constants, *kinds[name])
        shares[name] = (s_vt * svt) ** 2 + (s_beta * sb) ** 2
    total = sum(shares.values())
    return math.sqrt(total), {k: v / total for k, v in shares.items()} if total > 0 else shares


def unit_figures(op):
    """gm/ID and kappa of the main, bias and output units at op, and one
    output copy unit's current over one main unit's, as
    filtermodel.mismatch_units names them."""
    o = op["ops"]
    n, _ = op["devices"]
    m_o, _ = op["output_devices"]
    return {"gm_id_main": o["mm"]["gm"] / o["mm"]["id"], "kappa_main": mismatch.kappa(n, op["u_in"], op["vx_u"]),
            "gm_id_bias": o["mb"]["gm"] / o["mb"]["id"], "gm_id_output": o["mo"]["gm"] / o["mo"]["id"],
            "kappa_output": mismatch.kappa(m_o, op["u_in"], op["vy_u"]),
            "current_output": op["i_copy_a"] / op["i_main_a"]}


def mismatch_entry(op, sizes, constants, vdd, sigma_line=None):
    """The integrator's entry of filtermodel.mismatch_basis at op; a
    sigma_line given (integrators sharing one operating point) is taken in
    place of line_sigma's. The output copies take their own unit's sigmas."""
    s = sizes
    sig, bia = ("nmos", "pmos") if s.signal == "nmos" else ("pmos", "nmos")
    svt_m, sb_m = finger_sigmas(constants, sig, s.unit_main)
    svt_b, sb_b = finger_sigmas(constants, bia, s.unit_bias)
    svt_o, sb_o = finger_sigmas(constants, sig, s.output_unit)
    line = line_sigma(op, s, constants, vdd)[0] if sigma_line is None else sigma_line
    return filtermodel.mismatch_units(
        s.main_units, s.feedback_units, s.output_units, svt_main_v=svt_m, sbeta_main=sb_m, svt_bias_v=svt_b,
        sbeta_bias=sb_b, sigma_line=line, svt_output_v=svt_o, sbeta_output=sb_o, **unit_figures(op))


def balance_entry(op, sizes):
    """The integrator's entry of the common-mode DC balance
    (filtermodel.output_dc_shifts): its unit counts and figures at op,
    with no mismatch."""
    s = sizes
    return filtermodel.mismatch_units(s.main_units, s.feedback_units, s.output_units, svt_main_v=0.0,
                                      sbeta_main=0.0, svt_bias_v=0.0, sbeta_bias=0.0, **unit_figures(op))


def shifted(ss, sizes, entry, z):
    """integ_small_signal's figures with the main units' current on the
    gate moved by the fraction z: every gm on the gate by kappa times its
    own current's shift, the copies' by kappa_output t z."""
    s = sizes
    t, _ = filtermodel.output_ratios(entry)
    gm_m = ss["gm_m"] * (1 + entry["kappa_main"] * z)
    out = dict(ss, gm_m=gm_m, gm_o=ss["gm_o"] * (1 + entry["kappa_output"] * t * z))
    out["g_dm"] = ss["g_dm"] + (s.main_units - s.feedback_units) * (gm_m - ss["gm_m"])
    return out


# IDEAL CASCODE BIAS
# The window a perfect cascode line would keep: each stack's middle node at
# its lower device's vdsat + 10 mV, whatever the bias. Against it the
# replicas' window shows what the bias lines of the cell give away.

IDEAL_MARGIN_V = 0.01


def _at_vdsat(dev, i_a, vdd, vsb=0.0):
    """Gate-source voltage at which dev carries i_a with its drain
    IDEAL_MARGIN_V past its own vdsat, and that drain voltage."""
    def vds_of(vgs):
        vds = 0.2
        for _ in range(20):
            nxt = dev.op(vgs, vds, vsb)["vdss"] + IDEAL_MARGIN_V
            if abs(nxt - vds) < 1e-6:
                break
            vds = nxt
        return vds

    vgs = _root(lambda v: dev.id_a(v, vds_of(v), vsb) - i_a, 0.1, vdd - 0.05, "ideal stack's gate")
    return vgs, vds_of(vgs)


def ideal_margins(table, sizes, vdd=1.2):
    """Margins (mV) of the cascodes when every stack's lower device sits
    IDEAL_MARGIN_V past its vdsat: the main stack and the bias stack into
    the node, both carrying one unit's current."""
    s = sizes
    if not s.cascoded:
        raise ModelError("the ideal window is for stacks on both sides; the bias devices have no cascode")
    sig, bia = ("nmos", "pmos") if s.signal == "nmos" else ("pmos", "nmos")
    n = tables.device(table, sig, *s.unit_main)
    c = tables.device(table, sig, *s.unit_cascode)
    p = tables.device(table, bia, *s.unit_bias)
    pc = tables.device(table, bia, *s.unit_bias_cascode)
    ib = s.ibias_a
    u_in, vx = _at_vdsat(n, ib, vdd)
    w_in = vdd - u_in
    _, ws = _at_vdsat(p, ib, vdd)
    out = {"mm": 1e3 * IDEAL_MARGIN_V, "mb": 1e3 * IDEAL_MARGIN_V}
    for name, dev, vs, vd in (("mc", c, vx, u_in), ("mbc", pc, ws, w_in)):
        if vd - vs <= 0:
            out[name] = 1e3 * (vd - vs)
            continue
        vgs = _root(lambda v: dev.id_a(v, vd - vs, vs) - ib, 0.05, vdd, "ideal cascode's gate")
        out[name] = 1e3 * (vd - vs - dev.op(vgs, vd - vs, vs)["vdss"])
    return out


def _sink_margins(op, sizes, u_node, vdd):
    """Margins (mV) of a bias unit with its drain at u_node, and of its
    cascode: (lower device, cascode or None)."""
    p, pc = op["sinks"]
    lines = op["lines"]
    w_bg, w_node = vdd - lines["u_bg"], vdd - u_node
    if not sizes.cascoded:
        return 1e3 * (w_node - p.op(w_bg, w_node)["vdss"]), None
    w_bc = vdd - lines["u_bc"]
    _, ws, _ = _stack(p, pc, w_bg, w_bc, w_node)
    return (1e3 * (ws - p.op(w_bg, ws)["vdss"]),
            1e3 * (w_node - ws - pc.op(w_bc - ws, w_node - ws, ws)["vdss"]))


def output_margins(op, sizes, u_node, vdd, u_gate=None):
    """Margins (mV) of one output pair's devices with their drains at a
    receiving node u_node (u from the signal rail) in place of the
    sender's own V(IN), and their gates at u_gate where it is given: the
    copy mo under moc, and the replica mbo under mboc (or mbo alone)."""
    m_o, c = op["output_devices"]
    gate = op["u_in"] if u_gate is None else u_gate
    _, vy, _ = _stack(m_o, c, gate, op["u_vb"], u_node)
    out = {"mo": 1e3 * (vy - m_o.op(gate, vy)["vdss"]),
           "moc": 1e3 * (u_node - vy - c.op(op["u_vb"] - vy, u_node - vy, vy)["vdss"])}
    out["mbo"], cascode = _sink_margins(op, sizes, u_node, vdd)
    if cascode is not None:
        out["mboc"] = cascode
    return out


def node_margins(op, sizes, u_node, vdd):
    """Margins (mV) of an integrator's own stacks with its input node at
    u_node in place of its solved V(IN): the main and feedback devices
    under their cascodes, and the bias units under theirs (or alone)."""
    n, c = op["devices"]
    vb = op["u_vb"]
    _, vx, _ = _stack(n, c, u_node, vb, u_node)
    main = 1e3 * (vx - n.op(u_node, vx)["vdss"])
    cascode = 1e3 * (u_node - vx - c.op(vb - vx, u_node - vx, vx)["vdss"])
    out = {"mm": main, "mf": main, "mc": cascode, "mfc": cascode}
    out["mb"], sink_cascode = _sink_margins(op, sizes, u_node, vdd)
    if sink_cascode is not None:
        out["mbc"] = sink_cascode
    return out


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
    g_bias = stack_gm(o["mb"], o["mbc"])[1] if s.cascoded else o["mb"]["gds"]
    g_out = stacks * g_stack + s.bias_units * g_bias
    g_dm = (s.main_units - s.feedback_units) * gm_m + g_out
    g_cm = stacks * gm_m + g_out
    c_mim = cmim_f(*s.cint, cap=cap, temp_c=temp_c)
    c_dev = (stacks * o["mm"]["cgg"] + s.outputs * s.output_units * o["mo"]["cgg"]
             + stacks * o["mc"]["cdd"] + s.bias_units * o["mbc" if s.cascoded else "mb"]["cdd"])
    c_in = c_mim + c_dev
    # per unit of the output copy, which has as many units of each device
    c_y = o["mo"]["cdd"] + o["moc"]["cgs"] + o["moc"]["cdd"]
    fp_hz = (o["moc"]["gm"] + o["moc"]["gmb"]) / (2 * math.pi * c_y)
    return {"gm_o": gm_o, "gm_m": gm_m, "g_dm": g_dm, "g_cm": g_cm, "c_mim_f": c_mim,
            "c_dev_f": c_dev, "c_in_f": c_in, "fp_hz": fp_hz,
            "g_stacks": stacks * g_stack, "g_bias": s.bias_units * g_bias}


def arriving_load(op, sizes):
    """Conductance and capacitance that one arriving output pair puts on each
    half of a receiving node in the filter: the sender's output copy under
    its cascode and the replica that carries its DC, output_units units
    each, with their drains at the node. The lone integ's benches hold the
    outputs, so int_ac does not see them."""
    s, o = sizes, op["ops"]
    g_copy = stack_gm(o["mo"], o["moc"])[1]
    g_replica = stack_gm(o["mbo"], o["mboc"])[1] if s.cascoded else o["mbo"]["gds"]
    c_drains = o["moc"]["cdd"] + o["mboc" if s.cascoded else "mbo"]["cdd"]
    return s.output_units * (g_copy + g_replica), s.output_units * c_drains


def in_filter(ss, sizes, g_arrive, c_arrive):
    """An integrator on a filter node: tau, the A0 of the loss beyond its
    designed termination and its cascode pole, from integ_small_signal. The
    loss is the node's own conductances and the arriving outputs' load
    g_arrive with the main devices' share not cancelled by the feedback
    copies; the termination is (n_m - n_f) / n_o output copies' gm, which
    that share is while the copies are of the main unit's size."""
    s = sizes
    tau = (ss["c_in_f"] + c_arrive) / ss["gm_o"]
    termination = (s.main_units - s.feedback_units) / s.output_units * ss["gm_o"]
    extra = ss["g_dm"] - termination + g_arrive
    if extra <= 0:
        raise ModelError(f"the node loses {extra:.3g} S beyond its designed termination: output copies "
                         f"stronger than the main units leave the ladder's lossy ends short of loss")
    return tau, ss["gm_o"] / extra, ss["fp_hz"]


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

    n, c = op["devices"]
    vin, vb = op["u_in"], op["u_vb"]
    axis = vin + np.arange(-span_v, span_v + THD_STEP_V / 2, THD_STEP_V)
    grid = np.array([[_stack(n, c, g, vb, d)[2] for d in axis] for g in axis])
    stack = RectBivariateSpline(axis, axis, grid, kx=3, ky=3)
    source = CubicSpline(axis, [op["bias_unit"](v) for v in axis])
    return stack, source, (axis[0], axis[-1])


def _output_line(op, span_v):
    """One output copy under its cascode against its gate, its drain held at
    V(IN), over the span of _stack_grid: for an output copy of its own size."""
    from scipy.interpolate import CubicSpline

    m_o, c = op["output_devices"]
    vin, vb = op["u_in"], op["u_vb"]
    axis = vin + np.arange(-span_v, span_v + THD_STEP_V / 2, THD_STEP_V)
    return CubicSpline(axis, [_stack(m_o, c, g, vb, vin)[2] for g in axis])


def thd_pct(op, sizes, swing, points=THD_POINTS, f_hz=1e6, c_in_f=None, h_abs=None, drive_a=None):
    """THD of the output pair. The amplitude on each input is drive_a, or
    where it is not given swing I_B / |H| (int_thd's drive, I_B one unit's
    current)."""
    s = sizes
    km, kf, kb = s.main_units, s.feedback_units, s.bias_units
    vin = op["u_in"]
    # the grid spans twice the linear swing and its common-mode shift
    out_a = swing * op["i_main_a"] if drive_a is None else drive_a * h_abs
    span = max(THD_SPAN_V, 2 * out_a / op["gm_o"] + 0.03)
    stack, source, (lo, hi) = _stack_grid(op, span)
    if tuple(s.output_unit) == tuple(s.unit_main):
        def output(v):
            return stack.ev(v, vin)
    else:
        output = _output_line(op, span)
    w = 2 * math.pi * f_hz
    k = np.fft.rfftfreq(points, 1.0 / points)
    t = np.arange(points) / points
    a_in = swing * op["i_main_a"] / h_abs if drive_a is None else drive_a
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
    out = s.output_units * (output(vp) - output(vn)) / 2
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

def reference_ends(ratio, sigma_rel, sigmas=REFERENCE_SIGMAS):
    """Lowest and highest reference current over its typical current at
    one corner: the modelled ratio with the random part on either side."""
    if not (ratio > 0 and sigma_rel >= 0 and sigmas * sigma_rel < 1):
        raise ModelError(f"reference ratio {ratio!r} with sigma {sigma_rel!r} gives no current range")
    return ratio * (1 - sigmas * sigma_rel), ratio * (1 + sigmas * sigma_rel)


def reference_factor(role, tune, ends):
    """Reference current over typical at one of the four extremes (role
    "fast" or "slow" corner, tune 0 or 1), and the row that sets its side:
    the higher of that corner's two ends where more current is worse for
    the row, the lower elsewhere."""
    if (role, tune) not in EXTREMES:
        raise ModelError(f"({role}, tune {tune}) is not one of the four extremes")
    row, side = EXTREMES[(role, tune)]
    return (max(ends) if side > 0 else min(ends)), row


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
