import math

import numpy as np
import pytest

from batlad import design as design_mod
from batlad import models, tables
from batlad.__main__ import main as batlad_main

CASES = "tests/cases/design"


@pytest.fixture(scope="module")
def typical():
    return tables.load("typical")


@pytest.fixture(scope="module")
def sizes():
    return models.IntegSizes.from_design(design_mod.load(), name="integ_nmos")


@pytest.fixture(scope="module")
def integ_typical(typical, sizes):
    op = models.integ_op(typical, sizes)
    return op, models.integ_small_signal(op, sizes, "typ", typical.temp_c)


# CAPACITOR

def test_cmim_by_hand():
    # 1.5 fF/um2 x 400 um2 + 40 aF/um x 80 um = 603.2 fF at cap_typ
    assert models.cmim_f(20, 20) == pytest.approx(603.2e-15, rel=1e-9)
    assert models.cmim_f(20, 20, "wcs") == pytest.approx(663.2e-15, rel=1e-9)
    assert models.cmim_f(20, 20, "bcs") == pytest.approx(543.2e-15, rel=1e-9)


def test_cmim_unknown_corner_fails():
    with pytest.raises(models.ModelError, match="cap corner"):
        models.cmim_f(20, 20, "nocap")


# INTEGRATOR AGAINST CLOSED FORMS

def test_bias_currents_copy_the_unit(integ_typical, sizes):
    op, _ = integ_typical
    # every signal branch is built of units at IBIAS each
    assert op["i_main_a"] == pytest.approx(sizes.ibias_a, rel=0.05)
    assert op["i_replica_a"] == pytest.approx(sizes.ibias_a, rel=0.05)


def test_power_by_hand(integ_typical, sizes):
    op, _ = integ_typical
    # IBIAS, the BG line and 2 x (2k + 1) bias units, each about IBIAS
    units = 2 + 2 * (sizes.bias_units + sizes.outputs * sizes.output_units)
    assert op["power_w"] == pytest.approx(1.2 * units * sizes.ibias_a, rel=0.03)


def test_unity_frequency_by_hand(integ_typical):
    _, ss = integ_typical
    # A0 above 20 dB and a pole far above: fu ~ gm_o / (2 pi C)
    hand = ss["gm_o"] / (2 * math.pi * ss["c_in_f"])
    assert models.unity_hz(ss) == pytest.approx(hand, rel=0.01)


def test_dc_gain_and_sense_by_hand(integ_typical):
    _, ss = integ_typical
    h = models.h_dm(ss, 1.0)
    assert abs(h) == pytest.approx(ss["gm_o"] / ss["g_dm"], rel=1e-6)
    assert h.real < 0  # output current leaving the cell falls as the input rises


def test_cm_gain_near_one_over_2k(integ_typical, sizes):
    _, ss = integ_typical
    # eq. 3.90: gm_o / (gm_m + gm_f) = 1 / (2k), -15.56 dB for k = 3
    cm = 20 * math.log10(ss["gm_o"] / ss["g_cm"])
    assert cm == pytest.approx(20 * math.log10(1 / (2 * sizes.k)), abs=0.2)


def test_margins_are_vds_minus_vdsat(integ_typical):
    op, _ = integ_typical
    o = op["ops"]
    assert op["margins_mv"]["mm"] == pytest.approx(1e3 * (op["vx_u"] - o["mm"]["vdss"]))
    assert op["margins_mv"]["mc"] == pytest.approx(1e3 * (op["vin_v"] - op["vx_u"] - o["mc"]["vdss"]))
    assert op["margins_mv"]["mb"] == pytest.approx(1e3 * (1.2 - op["vin_v"] - o["mb"]["vdss"]))
    assert op["margins_mv"]["mbo"] == op["margins_mv"]["mb"]


def test_low_bias_puts_main_device_in_triode(typical):
    low = models.IntegSizes.from_design(design_mod.load(), ibias_ua=3.0, name="integ_nmos")
    op = models.integ_op(typical, low)
    assert op["margins_mv"]["mm"] < 0
    assert op["margins_mv"]["mc"] > 0


def test_high_bias_puts_cascode_in_triode(typical):
    high = models.IntegSizes.from_design(design_mod.load(), ibias_ua=30.0, name="integ_nmos")
    op = models.integ_op(typical, high)
    assert op["margins_mv"]["mc"] < 0
    assert op["margins_mv"]["mm"] > 0


# FORMS THE MODEL COVERS

def entry_of(path, name="integ"):
    return models.IntegSizes.from_design(design_mod.load(path), name=name)


@pytest.fixture(scope="module")
def pmos(typical):
    sizes = models.IntegSizes.from_design(design_mod.load(), name="integ")
    op = models.integ_op(typical, sizes)
    return sizes, op, models.integ_small_signal(op, sizes, "typ", typical.temp_c)


@pytest.mark.parametrize("case", ["nmos_k3", "nmos_k3_cascoded", "pmos_k3", "pmos_k3_uncascoded"])
def test_every_form_solves(typical, case):
    sizes = entry_of(f"{CASES}/{case}.json")
    op = models.integ_op(typical, sizes)
    if case == "pmos_k3_uncascoded":
        # the plain sinks' drains sit at V(IN), above the diode mbr whose
        # drain is at its own gate, so each unit carries more than IBIAS
        assert sizes.ibias_a < op["i_bias_a"] < 1.15 * sizes.ibias_a
    else:
        assert op["i_bias_a"] == pytest.approx(sizes.ibias_a, rel=0.05)
    assert op["i_main_a"] == pytest.approx(op["i_bias_a"], rel=1e-6)
    cascoded = {"mbc", "mboc"} <= set(op["margins_mv"])
    assert cascoded is sizes.cascoded


def test_pmos_node_sits_below_vdd_by_its_stack(pmos):
    # u is the distance from VDD in the PMOS form: V(IN) = VDD - u
    sizes, op, _ = pmos
    assert op["vin_v"] == pytest.approx(op["vdd_v"] - op["u_in"])
    o = op["ops"]
    assert op["margins_mv"]["mm"] == pytest.approx(1e3 * (op["vx_u"] - o["mm"]["vdss"]))
    # the sink stack's drain is at V(IN) from VSS
    assert op["margins_mv"]["mbc"] + 1e3 * o["mbc"]["vdss"] + op["margins_mv"]["mb"] + 1e3 * o["mb"]["vdss"] \
        == pytest.approx(1e3 * op["vin_v"])


@pytest.fixture(scope="module")
def pmos_plain_lines(typical):
    # a PMOS integ whose bias lines are built of its units, as the hand
    # figures below take them
    sizes = entry_of(f"{CASES}/pmos_k3.json")
    op = models.integ_op(typical, sizes)
    return sizes, op, models.integ_small_signal(op, sizes, "typ", typical.temp_c)


def test_pmos_power_by_hand(pmos_plain_lines):
    sizes, op, _ = pmos_plain_lines
    # IBIAS, the V_B and BG branches and 2 x (2k + 1) sink units, each about IBIAS
    units = 3 + 2 * (sizes.bias_units + sizes.outputs * sizes.output_units)
    assert len(op["branches_a"]) == 3
    assert op["power_w"] == pytest.approx(1.2 * units * sizes.ibias_a, rel=0.03)


def test_sink_cascode_divides_the_sinks_loss(typical, pmos):
    sizes, op, ss = pmos
    o = op["ops"]
    gc = o["mbc"]["gm"] + o["mbc"]["gmb"] + o["mbc"]["gds"]
    one = o["mb"]["gds"] * o["mbc"]["gds"] / (gc + o["mb"]["gds"])
    assert ss["g_bias"] == pytest.approx(sizes.bias_units * one, rel=1e-12)
    plain = entry_of(f"{CASES}/pmos_k3_uncascoded.json")
    op_plain = models.integ_op(typical, plain)
    ss_plain = models.integ_small_signal(op_plain, plain, "typ", typical.temp_c)
    # the cascode's gain, about gm/gds, divides it
    assert ss_plain["g_bias"] / ss["g_bias"] > 10
    assert ss["g_dm"] < ss_plain["g_dm"]


def test_arriving_load_by_hand(pmos):
    sizes, op, _ = pmos
    o = op["ops"]

    def stack(m, c):
        return o[m]["gds"] * o[c]["gds"] / (o[c]["gm"] + o[c]["gmb"] + o[c]["gds"] + o[m]["gds"])

    g, c = models.arriving_load(op, sizes)
    assert g == pytest.approx(stack("mo", "moc") + stack("mbo", "mboc"), rel=1e-12)
    assert c == pytest.approx(o["moc"]["cdd"] + o["mboc"]["cdd"], rel=1e-12)


def test_entry_units(sizes):
    assert (sizes.main_units, sizes.feedback_units, sizes.bias_units, sizes.output_units) == (3, 3, 6, 1)
    lossy = entry_of(f"{CASES}/nmos_k4_two_outputs_lossy.json")
    assert (lossy.main_units, lossy.feedback_units, lossy.bias_units, lossy.outputs) == (4, 3, 7, 2)


def test_lossy_feedback_leaves_one_unit_of_loss(typical):
    lossy = entry_of(f"{CASES}/nmos_k4_two_outputs_lossy.json")
    op = models.integ_op(typical, lossy)
    ss = models.integ_small_signal(op, lossy, "typ", typical.temp_c)
    # g_cm - g_dm = 2 k_f gm_m, and the loss (k - k_f) gm_m is one output copy's gm
    assert ss["g_cm"] - ss["g_dm"] == pytest.approx(2 * 3 * ss["gm_m"], rel=1e-9)
    assert ss["g_dm"] > ss["gm_o"]


def test_two_unit_copies_are_twice_a_one_unit_copy(typical, sizes):
    design = design_mod.load()
    two = dict(design["integ_nmos"], main_units=6, output_units=2)
    double = models.IntegSizes.from_design({"two": two}, name="two")
    assert (double.main_units, double.feedback_units, double.bias_units, double.k) == (6, 6, 12, 3.0)
    op1, op2 = models.integ_op(typical, sizes), models.integ_op(typical, double)
    assert op2["vin_v"] == pytest.approx(op1["vin_v"], abs=1e-9)
    for dev, margin in op1["margins_mv"].items():
        assert op2["margins_mv"][dev] == pytest.approx(margin, abs=1e-6)
    assert op2["gm_o"] == pytest.approx(2 * op1["gm_o"], rel=1e-9)
    assert op2["i_out_a"] == pytest.approx(2 * op1["i_out_a"], rel=1e-9)
    # 2 x (12 + 2) bias units against 2 x (6 + 1), IBIAS and the BG line alike
    assert op2["power_w"] - op1["power_w"] == pytest.approx(1.2 * 14 * op1["i_bias_a"], rel=1e-9)
    ss1 = models.integ_small_signal(op1, sizes, "typ", typical.temp_c)
    ss2 = models.integ_small_signal(op2, double, "typ", typical.temp_c)
    for key in ("gm_o", "g_dm", "g_cm"):
        assert ss2[key] == pytest.approx(2 * ss1[key], rel=1e-9)
    assert ss2["c_dev_f"] == pytest.approx(2 * ss1["c_dev_f"], rel=1e-9)
    assert ss2["fp_hz"] == pytest.approx(ss1["fp_hz"], rel=1e-12)


# THD

class SquareLaw:
    """I = K (VGS - VT)^2 above VT, no VDS dependence."""
    K, VT = 1e-3, 0.3
    _vds = np.array([0.0, 0.05])

    def id_a(self, vgs, vds, vsb=0.0):
        return self.K * max(vgs - self.VT, 0.0) ** 2


class FixedSource:
    """A PMOS source with a small output conductance, so the differential
    operating point is defined."""

    def __init__(self, i_a):
        self.i_a = i_a

    def id_a(self, vsg, vsd, vsb=0.0):
        return self.i_a * (1 + 1e-4 * vsd)


def test_thd_of_square_law_by_hand():
    # Square-law stacks with ideal cascodes: the common-mode level c holds
    # (Vov + c + v)^2 + (Vov + c - v)^2 = 2 Vov^2, so each output carries
    # 2 K v sqrt(Vov^2 - v^2), a third harmonic of about a^2 / 8 for
    # a = v / Vov; v = swing I / gm_o with a capacitive node.
    vov, k = 0.2, SquareLaw.K
    i0, gm = k * vov ** 2, 2 * k * vov
    sizes = models.IntegSizes(main_units=3, feedback_units=3, bias_units=6, output_units=1, outputs=1,
                              ibias_a=i0, unit_main=(2, 0.5), unit_cascode=(2, 0.5), unit_bias=(4, 2),
                              vb_triode=(2, 4), cint=(20, 20))
    source = FixedSource(i0)
    op = {"devices": (SquareLaw(), SquareLaw()), "u_in": SquareLaw.VT + vov, "u_vb": 0.7, "vdd_v": 1.2,
          "bias_unit": lambda u: source.id_a(0.6, 1.2 - u), "i_main_a": i0, "gm_o": gm}
    c, f = 1e-12, 1e6
    got = models.thd_pct(op, sizes, 0.3, points=128, f_hz=f, c_in_f=c, h_abs=gm / (2 * math.pi * f * c))
    v1 = 0.3 * i0 / gm
    theta = 2 * np.pi * np.arange(4096) / 4096
    v = v1 * np.sin(theta)
    sp = np.abs(np.fft.rfft(2 * k * v * np.sqrt(vov ** 2 - v ** 2)))
    hand = 100 * np.sqrt(np.sum(sp[2:10] ** 2)) / sp[1]
    assert got["thd_pct"] == pytest.approx(hand, rel=0.02)
    assert hand == pytest.approx(100 * (v1 / vov) ** 2 / 8, rel=0.1)
    assert got["swing_mv"] == pytest.approx(1e3 * v1, rel=0.01)


def test_thd_grows_with_swing(integ_typical, sizes):
    op, ss = integ_typical
    h = abs(models.h_dm(ss, models.F_THD_HZ))
    kw = {"f_hz": models.F_THD_HZ, "c_in_f": ss["c_in_f"], "h_abs": h}
    small = models.thd_pct(op, sizes, 0.1, **kw)["thd_pct"]
    large = models.thd_pct(op, sizes, 0.3, **kw)["thd_pct"]
    assert large > 4 * small  # third order: about 9x for 3x the swing


# NOISE AND BIAS

def test_node_noise_by_hand(integ_typical, sizes):
    op, _ = integ_typical
    o = op["ops"]
    got = models.integ_noise_a2hz(op, sizes)
    # 4 k T gamma gm with the table's gamma, both halves
    assert got["node"] == pytest.approx(2 * (6 * o["mb"]["sid"] + 6 * o["mm"]["sid"]))
    assert got["output"] == pytest.approx(2 * (o["mo"]["sid"] + o["mbo"]["sid"]))
    kt4 = 4 * 1.380649e-23 * 300.15
    assert o["mm"]["sid"] == pytest.approx(kt4 * o["mm"]["gm"], rel=0.5)


def test_reference_spread_sides():
    # a corner at 1.05x typical with 2 % sigma: 0.987 to 1.113 at 3 sigma
    ends = models.reference_ends(1.05, 0.02)
    assert ends == pytest.approx((1.05 * 0.94, 1.05 * 1.06))
    hi, row = models.reference_factor("fast", 1, ends)
    lo, row_lo = models.reference_factor("slow", 1, ends)
    assert (row, row_lo) == ("power", "f3db_high")
    assert hi == pytest.approx(1.113) and lo == pytest.approx(0.987)
    assert hi / lo == pytest.approx(1.06 / 0.94)


def test_reference_not_an_extreme_fails():
    with pytest.raises(models.ModelError, match="extremes"):
        models.reference_factor("typical", 1, (0.9, 1.1))


@pytest.mark.parametrize("role,tune,row,want", [
    ("fast", 0, "f3db_low", 1.2), ("fast", 1, "power", 1.2),
    ("slow", 0, "saturation", 0.9), ("slow", 1, "f3db_high", 0.9),
])
@pytest.mark.parametrize("ends", [(0.9, 1.2), (1.2, 0.9)])
def test_reference_worse_end_at_each_extreme_in_either_order(role, tune, row, want, ends):
    assert models.reference_factor(role, tune, ends) == (want, row)


@pytest.mark.parametrize("sigma_rel,ok", [(0.3333, True), (0.3334, False)])
def test_reference_ends_just_past_no_current(sigma_rel, ok):
    if ok:
        assert models.reference_ends(1.0, sigma_rel)[0] > 0
    else:
        with pytest.raises(models.ModelError, match="no current range"):
            models.reference_ends(1.0, sigma_rel)


def test_reference_ends_without_a_current_fail():
    with pytest.raises(models.ModelError):
        models.reference_ends(0.0, 0.01)


def test_a0_floor_for_the_gain_row():
    # order 3 with 1/a0 in every integrator: H(0) = 1 / ((1 + e)(1 + e(1 + e)) + 1 + e)
    floor = models.a0_floor_db(3, "butterworth", None, -6.5)
    e = 10 ** (-floor / 20)
    h0 = 1 / ((1 + e) * (1 + e * (1 + e)) + 1 + e)
    assert 20 * math.log10(h0) == pytest.approx(-6.5, abs=1e-6)
    assert floor == pytest.approx(28.66, abs=0.01)


# COMMAND

def test_predict_prints_bench_names(capsys):
    assert batlad_main(["predict", "integ", "--corner", "typical"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for key in ("a0_db", "fu_mhz", "vin_v", "cm_gain_db", "power_uw", "thd_pct", "sat_mm_mv",
                "sat_mb_mv", "sat_mbo_mv"):
        assert key in out
    assert not [k for k in out if k in ("sat_mpa_mv", "sat_mpo_mv")]
    assert 15 < float(out["fu_mhz"]) < 40


def test_predict_default_entry_is_the_signed_off_integ(capsys):
    assert batlad_main(["predict", "integ"]) == 0
    default = capsys.readouterr().out
    assert batlad_main(["predict", "integ", "--entry", "integ"]) == 0
    assert capsys.readouterr().out == default
    assert "sat_mbc_mv" in default


def test_predict_nmos_entry(capsys):
    assert batlad_main(["predict", "integ", "--entry", "integ_nmos"]) == 0
    out = capsys.readouterr().out
    assert "sat_mb_mv" in out and "sat_mbc_mv" not in out


def test_predict_unknown_entry_fails(capsys):
    assert batlad_main(["predict", "integ", "--entry", "integ_noentry"]) == 1
    assert "integ_noentry" in capsys.readouterr().err


def test_predict_unknown_corner_fails(capsys):
    assert batlad_main(["predict", "integ", "--corner", "nocorner"]) == 1
    assert "nocorner" in capsys.readouterr().err


def test_predict_garbled_design_fails(tmp_path, capsys):
    bad = tmp_path / "design.json"
    bad.write_text('{"integ_nmos": {"main_units": 3}}')
    assert batlad_main(["predict", "integ", "--design", str(bad)]) == 1
    assert "integ" in capsys.readouterr().err


def test_predict_missing_table_fails(tmp_path, capsys, monkeypatch):
    load = tables.load
    monkeypatch.setattr(tables, "load", lambda corner, folder=None: load(corner, folder=tmp_path))
    assert batlad_main(["predict", "integ"]) == 1
    assert "make tables" in capsys.readouterr().err


# DEVICE LOOK-UPS UNDER THE GRID'S FIRST VDS

def test_drain_current_linear_under_first_vds(typical):
    d = tables.Device(typical, "nmos", 2.0, 0.5)
    assert d.id_a(0.6, 0.025) == pytest.approx(0.5 * d.id_a(0.6, 0.05), rel=1e-12)
    assert d.id_a(0.6, 0.0) == 0.0
    with pytest.raises(tables.TableError):
        d.id_a(0.6, -0.01)
    with pytest.raises(tables.TableError):
        d.op(0.6, 0.025)


def test_cascode_above_old_vsb_limit(typical):
    # a cascode source at 0.75 V, beyond the 0.6 V the grid once ended at
    d = tables.Device(typical, "nmos", 5.8, 0.86)
    assert d.op(1.0, 0.3, 0.75)["id"] > 0


# IDEAL CASCODE BIAS

def test_ideal_margins_put_the_lower_devices_ten_mv_past(typical):
    sizes = models.IntegSizes.from_design(design_mod.load(), 10.0, "integ")
    m = models.ideal_margins(typical, sizes)
    assert m["mm"] == m["mb"] == pytest.approx(1e3 * models.IDEAL_MARGIN_V)
    # the cell's own lines leave the cascodes less than the ideal ones at
    # this bias, and both positive
    op = models.integ_op(typical, sizes)
    assert 0 < op["margins_mv"]["mc"] < m["mc"]
    assert m["mbc"] > 0


def test_ideal_margin_of_a_stack_at_vdsat(typical):
    n = tables.device(typical, "pmos", 4.0, 0.5)
    vgs, vds = models._at_vdsat(n, 10e-6, 1.2)
    assert n.id_a(vgs, vds) == pytest.approx(10e-6, rel=1e-6)
    assert vds - n.op(vgs, vds)["vdss"] == pytest.approx(models.IDEAL_MARGIN_V, abs=1e-5)


def test_ideal_margins_refuse_plain_bias_devices(typical):
    with pytest.raises(models.ModelError, match="no cascode"):
        models.ideal_margins(typical, entry_of(f"{CASES}/pmos_k3_uncascoded.json"))


# BIAS LINES

def test_line_devices_take_their_own_sizes(typical):
    d = design_mod.load(f"{CASES}/pmos_k1p5_line_units.json")
    sizes = models.IntegSizes.from_design(d, name="integ")
    got = models.line_sizes(sizes)
    assert got["mbr"] == ("nmos", (4.0, 1.5))
    assert got["mbcd2"] == got["mbcr"] == got["mbcd"] == ("nmos", (6.0, 0.8))
    assert got["mcr"] == got["mcr2"] == ("pmos", (3.0, 1.0))
    assert got["mbt"][1] == sizes.bias_triode and got["mtr"][1] == sizes.vb_triode
    plain = models.line_sizes(models.IntegSizes.from_design(design_mod.load(f"{CASES}/pmos_k3.json"), name="integ"))
    unit = models.IntegSizes.from_design(design_mod.load(f"{CASES}/pmos_k3.json"), name="integ")
    assert plain["mbr"][1] == unit.unit_bias and plain["mcr2"][1] == unit.unit_cascode
    assert models.integ_op(typical, sizes)["i_bias_a"] > 0


def test_line_margins_are_vds_minus_vdsat(typical, pmos):
    sizes, op, _ = pmos
    for name, (vgs, vds, vsb) in op["lines"]["terminals"].items():
        if name in models.TRIODES:
            assert name not in op["margins_mv"]
            continue
        dev = op["line"][name]
        assert op["margins_mv"][name] == pytest.approx(1e3 * (vds - dev.op(vgs, vds, vsb)["vdss"]), abs=1e-9)
    # the diodes sit at VDS = VGS
    for diode in ("mbcd", "mcr"):
        vgs, vds, _ = op["lines"]["terminals"][diode]
        assert vgs == pytest.approx(vds)


@pytest.mark.parametrize("case", ["nmos_k3", "nmos_k3_cascoded", "pmos_k3", "pmos_k3_uncascoded"])
def test_every_form_has_its_line_margins(typical, case):
    sizes = entry_of(f"{CASES}/{case}.json")
    op = models.integ_op(typical, sizes)
    want = set(models.LINE_PARTS[(sizes.signal, sizes.cascoded)]) - set(models.TRIODES)
    assert want <= set(op["margins_mv"])
    assert set(op["lines"]["terminals"]) == want | (set(op["lines"]["terminals"]) & set(models.TRIODES))


def test_line_sensitivity_of_mbr_is_the_sinks_gm_over_id(typical, pmos_plain_lines):
    # mbr is a sink unit: a VT step of it raises BG by dVT, so each sink
    # carries gm/ID dVT more; a beta step lowers BG by the same share
    sizes, op, _ = pmos_plain_lines
    sens = models.line_sensitivities(op, sizes, 1.2)
    gm_id = op["ops"]["mb"]["gm"] / op["ops"]["mb"]["id"]
    assert sens["mbr"][0] == pytest.approx(gm_id, rel=0.05)
    assert sens["mbr"][1] == pytest.approx(-1.0, rel=0.08)
    # the two triodes of the IBIAS copy pull opposite ways by equal amounts
    assert sens["mbt"][0] == pytest.approx(-sens["mbt2"][0], rel=0.05)


def test_line_sigma_adds_the_devices_in_power(typical, pmos):
    sizes, op, _ = pmos
    from batlad import mismatch
    constants = mismatch.load_constants()
    sigma, shares = models.line_sigma(op, sizes, constants, 1.2)
    sens = models.line_sensitivities(op, sizes, 1.2)
    kinds = models.line_sizes(sizes)
    total = 0.0
    for name, (s_vt, s_beta) in sens.items():
        svt, sb = models.finger_sigmas(constants, *kinds[name])
        total += (s_vt * svt) ** 2 + (s_beta * sb) ** 2
    assert sigma == pytest.approx(math.sqrt(total), rel=1e-9)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_shifted_device_moves_threshold_and_beta(typical):
    dev = tables.device(typical, "nmos", 2.0, 0.5)
    moved = models.Shifted(dev, 0.01, 0.02)
    assert moved.id_a(0.6, 0.3) == pytest.approx(1.02 * dev.id_a(0.59, 0.3), rel=1e-12)


def test_output_margins_at_own_node_are_the_cells(pmos):
    sizes, op, _ = pmos
    got = models.output_margins(op, sizes, op["u_in"], 1.2)
    for kind in ("mo", "moc", "mbo", "mboc"):
        assert got[kind] == pytest.approx(op["margins_mv"][kind], abs=1e-6)


def test_output_margins_follow_the_receiving_node(pmos):
    # a receiving node farther from the signal rail widens moc and narrows
    # mboc, and the other way
    sizes, op, _ = pmos
    up = models.output_margins(op, sizes, op["u_in"] + 0.05, 1.2)
    down = models.output_margins(op, sizes, op["u_in"] - 0.05, 1.2)
    assert down["moc"] < op["margins_mv"]["moc"] < up["moc"]
    assert up["mboc"] < op["margins_mv"]["mboc"] < down["mboc"]


def test_thd_drive_given_on_each_input(pmos):
    # the same amplitude given as drive_a or through swing reads the same
    sizes, op, ss = pmos
    f = 25e6
    h = abs(models.h_dm(ss, f))
    by_swing = models.thd_pct(op, sizes, 0.3, f_hz=f, c_in_f=ss["c_in_f"], h_abs=h)
    by_drive = models.thd_pct(op, sizes, 0.3, f_hz=f, c_in_f=ss["c_in_f"], h_abs=h,
                              drive_a=0.3 * op["i_main_a"] / h)
    assert by_drive["thd_pct"] == pytest.approx(by_swing["thd_pct"], rel=1e-9)
    assert by_drive["a_in_ua"] == pytest.approx(1e6 * 0.3 * op["i_main_a"] / h)
    bigger = models.thd_pct(op, sizes, 0.3, f_hz=f, c_in_f=ss["c_in_f"], h_abs=h,
                            drive_a=2 * 0.3 * op["i_main_a"] / h)
    assert bigger["thd_pct"] > by_drive["thd_pct"]


@pytest.mark.parametrize("case", ["nmos_k3", "nmos_k3_cascoded", "pmos_k3", "pmos_k3_uncascoded",
                                  "pmos_k1p5_line_units"])
def test_line_map_matches_the_cell(case):
    # models.LINE_PARTS repeats the cell's bias lines: the same devices,
    # polarities and sizes as circuits.integ draws
    from batlad import circuits
    design = design_mod.load(f"{CASES}/{case}.json")
    _, devs, _ = circuits.integ(design)
    drawn = {m.name: ({"n": "nmos", "p": "pmos"}[m.kind], (m.w_um, m.l_um)) for m in devs
             if not circuits.half(m.name)}
    assert models.line_sizes(entry_of(f"{CASES}/{case}.json")) == drawn
