import math

import numpy as np
import pytest
from scipy import signal

from batlad import filtermodel as fm
from batlad import ladder

FC_HZ = 20e6
TAUS = ladder.time_constants(3, "butterworth", None, FC_HZ)
DB = 20 / math.log(10)          # dB per unit of relative error


def order3_closed_form(taus, a0s, fps_hz, f_hz):
    # eq. 4.25 with x_i = 1 / integrator_i: 1 / ((x1 + 1)(x2 (x3 + 1) + 1) + x3 + 1)
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    x = [(s * t + 1 / a) * (1 + s / (2 * math.pi * fp)) for t, a, fp in zip(taus, a0s, fps_hz)]
    return 1 / ((x[0] + 1) * (x[1] * (x[2] + 1) + 1) + x[2] + 1)


def interp_db(points):
    # synthetic response: gain in dB linear in log10 f between (log10 f, dB) points
    lf, db = np.array(points, dtype=float).T
    return lambda f: 10 ** (np.interp(np.log10(f), lf, db) / 20)


# RESPONSE WITH REAL INTEGRATORS

@pytest.mark.parametrize("a0s,fps_hz", [(None, None), ([1e12] * 3, [1e18] * 3)])
def test_ideal_integrators_give_butterworth(a0s, fps_hz):
    # |H|^2 = 1 / (4 (1 + w^6)): 3.01 dB down at w^6 = 10^0.301 - 1, 10 log10(730) at 3x
    fig = fm.filter_figures(TAUS, a0s, fps_hz)
    assert fig["gain_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert fig["f3db_mhz"] * 1e6 == pytest.approx(FC_HZ * (10 ** 0.301 - 1) ** (1 / 6), rel=1e-6)
    assert fig["f3db_mhz"] == pytest.approx(20.0, rel=1e-4)
    assert fig["atten3x_db"] == pytest.approx(10 * math.log10(1 + 3 ** 6 * (10 ** 0.301 - 1)), abs=1e-3)
    assert fig["atten3x_db"] == pytest.approx(28.63, abs=0.01)


@pytest.mark.parametrize("a0s", [[20.0, 50.0, 30.0], [50.0, 20.0, 30.0], [30.0, 20.0, 50.0]])
def test_finite_a0_lowers_gain_by_hand(a0s):
    # At DC with e_i = 1/a0_i: I2 = (1 + e3) I3, I1 = e2 I2 + I3,
    # Iin = (1 + e1) I1 + I2, so H(0) = 1 / ((1 + e1)(1 + e2 (1 + e3)) + 1 + e3)
    e1, e2, e3 = (1 / a for a in a0s)
    h0 = 1 / ((1 + e1) * (1 + e2 * (1 + e3)) + 1 + e3)
    fig = fm.filter_figures(TAUS, a0s)
    ideal = fm.filter_figures(TAUS)
    assert fig["gain_db"] == pytest.approx(DB * math.log(h0), abs=1e-4)
    assert fig["gain_db"] < ideal["gain_db"] - 0.3


def test_response_against_closed_form():
    a0s, fps_hz = [40.0, 25.0, 60.0], [5 * FC_HZ, 8 * FC_HZ, 3 * FC_HZ]
    f = np.array([1e4, 3e6, 2e7, 7e7])
    direct = order3_closed_form(TAUS, a0s, fps_hz, f)
    assert np.allclose(fm.filter_response(TAUS, f, a0s, fps_hz), direct, rtol=1e-12)


def test_parasitic_pole_raises_peaking_and_f3db():
    a0s, fps_hz = [1e12] * 3, [10 * FC_HZ] * 3
    fig = fm.filter_figures(TAUS, None, fps_hz)

    # direct evaluation of eq. 4.25 with the lagging integrators
    f = np.logspace(4, 9, 5001)
    mag_db = DB * np.log(np.abs(order3_closed_form(TAUS, a0s, fps_hz, f)))
    level = mag_db[0] - 3.01
    above = f[mag_db >= level]
    assert fig["gain_db"] == pytest.approx(mag_db[0], abs=1e-6)
    assert fig["f3db_mhz"] == pytest.approx(above[-1] / 1e6, rel=2.5e-3)
    assert np.max(mag_db) - mag_db[0] > 0.5       # the ideal Butterworth has none
    assert fig["f3db_mhz"] > 1.1 * FC_HZ / 1e6


def test_own_graph_agrees_with_ladder_response():
    a0s, fps_hz = [40.0, 25.0, 60.0], [5 * FC_HZ, 8 * FC_HZ, 3 * FC_HZ]
    integ = fm.real_integrators(TAUS, a0s, fps_hz)
    ours = fm.perturbed_figures(integ, np.zeros((3, 3)), np.zeros(3))
    theirs = fm.filter_figures(TAUS, a0s, fps_hz)
    for key in theirs:
        assert ours[key] == pytest.approx(theirs[key], rel=1e-9)


def test_ideal_poles_are_butterworth():
    ours = np.sort_complex(fm.poles_hz(TAUS) / FC_HZ)
    ref = np.sort_complex(signal.buttap(3)[1])
    assert np.allclose(ours, ref, atol=1e-9)


def test_lagging_integrators_against_closed_form_poles():
    # roots of the denominator of eq. 4.25 with x_i = s tau_i (1 + s / wp)
    fps_hz = [3 * FC_HZ, 5 * FC_HZ, 2 * FC_HZ]
    w0 = 2 * math.pi * FC_HZ
    x = [np.polymul([t * w0, 0.0], [w0 / (2 * math.pi * fp), 1.0]) for t, fp in zip(TAUS, fps_hz)]
    one = np.array([1.0])
    den = np.polyadd(np.polymul(np.polyadd(x[0], one), np.polyadd(np.polymul(x[1], np.polyadd(x[2], one)), one)),
                     np.polyadd(x[2], one))
    ref = np.sort_complex(np.roots(den) * FC_HZ)
    assert np.allclose(np.sort_complex(fm.poles_hz(TAUS, None, fps_hz)), ref, rtol=1e-9)


@pytest.mark.parametrize("ratio,ok", [(1.55, True), (1.45, False)])
def test_unstable_filter_refused(ratio, ok):
    # equal lags go unstable near fp = 1.5 fc
    if ok:
        assert fm.filter_figures(TAUS, fps_hz=[ratio * FC_HZ] * 3)["gain_db"] == pytest.approx(-6.02, abs=0.01)
    else:
        with pytest.raises(fm.ModelError, match="unstable"):
            fm.filter_figures(TAUS, fps_hz=[ratio * FC_HZ] * 3)


# CROSSING SEARCH

@pytest.mark.parametrize("f_stop_hz,ok", [(1.01 * FC_HZ, True), (0.99 * FC_HZ, False), (5e6, False)])
def test_crossing_must_lie_before_search_end(f_stop_hz, ok):
    if ok:
        assert fm.filter_figures(TAUS, f_stop_hz=f_stop_hz)["f3db_mhz"] == pytest.approx(20.0, rel=1e-4)
    else:
        with pytest.raises(fm.ModelError, match="no crossing 3.01 dB under"):
            fm.filter_figures(TAUS, f_stop_hz=f_stop_hz)


@pytest.mark.parametrize("dips", [(-12.0, -4.0), (-4.0, -12.0)])
def test_highest_crossing_is_taken(dips):
    # two dips under the level, deeper first and deeper second, then the
    # roll-off from 0 dB at 10 MHz to -10 dB at 100 MHz crosses at
    # 10^(7 + 0.301) Hz; attenuation read on the same line at 3x
    h = interp_db([(4, 0), (5.5, 0), (5.7, dips[0]), (5.9, 0), (6.3, 0), (6.5, dips[1]),
                   (6.7, 0), (7, 0), (8, -10), (9, -20), (10, -30)])
    fig = fm.ac_figures(h)
    assert fig["gain_db"] == pytest.approx(0.0, abs=1e-12)
    assert fig["f3db_mhz"] == pytest.approx(10 ** 7.301 / 1e6, rel=1e-9)
    assert fig["atten3x_db"] == pytest.approx(3.01 + 10 * math.log10(3), abs=1e-9)


def test_search_end_not_above_reference_refused():
    with pytest.raises(fm.ModelError, match="f_stop_hz"):
        fm.ac_figures(interp_db([(4, 0), (9, -50)]), f_stop_hz=10e3)


def test_zero_response_refused():
    with pytest.raises(fm.ModelError, match="zero or not finite"):
        fm.ac_figures(lambda f: np.zeros(len(f)))


# COMMON MODE

@pytest.mark.parametrize("k,review_db", [(1.5, -18.06), (2.0, -29.54), (3.0, -42.92)])
def test_cm_dc_gain_against_review(k, review_db):
    closed_form = 1 / ((2 * k - 1) * (2 * k * (2 * k - 1) - 2))
    assert fm.cm_dc_gain([k] * 3) == pytest.approx(closed_form, rel=1e-12)
    assert DB * math.log(fm.cm_dc_gain([k] * 3)) == pytest.approx(review_db, abs=0.005)


@pytest.mark.parametrize("order", [3, 5, 7, 9])
def test_cm_determinant_zero_and_refused_at_k_one(order):
    assert fm.cm_dc_determinant([1.0] * order) == 0.0
    with pytest.raises(fm.ModelError, match="no finite operating point"):
        fm.cm_dc_gain([1.0] * order)


def test_cm_just_past_k_one():
    # k = 1 + d: a = 1 + 2d, b = 2 + 2d, det = a (ab - 2) = (1 + 2d)(6d + 4d^2)
    d = 0.01
    det = (1 + 2 * d) * (6 * d + 4 * d ** 2)
    assert fm.cm_dc_determinant([1 + d] * 3) == pytest.approx(det, rel=1e-9)
    assert fm.cm_dc_gain([1 + d] * 3) == pytest.approx(1 / det, rel=1e-9)


@pytest.mark.parametrize("ks", [[1.0, 1.5, 2.0], [2.0, 1.5, 1.0], [1.5, 1.0, 3.0]])
def test_cm_unequal_k_by_hand(ks):
    # losses a1 = 2k1 - 1, b = 2k2, a3 = 2k3 - 1: det = a1 (b a3 - 1) - a3
    a1, b, a3 = 2 * ks[0] - 1, 2 * ks[1], 2 * ks[2] - 1
    det = a1 * (b * a3 - 1) - a3
    assert fm.cm_dc_determinant(ks) == pytest.approx(det, rel=1e-12)
    assert fm.cm_dc_gain(ks) == pytest.approx(1 / det, rel=1e-12)


def test_cm_order_five_determinant():
    ks = [2.0, 1.5, 3.0, 2.5, 1.2]
    a, _ = fm.cm_graph(ks)
    assert fm.cm_dc_determinant(ks) == pytest.approx(np.linalg.det(-a), rel=1e-12)
    assert np.diag(-a) == pytest.approx([3.0, 3.0, 6.0, 5.0, 1.4])


def test_cm_gain_at_frequency_lone_integrator():
    # order 1, k = 3: loss k + k_f = 3 + 1, so 1 / (s tau + 4)
    tau = 1e-9
    f = np.array([0.0, 1e8, 1e9])
    expected = 1 / (2j * math.pi * f * tau + 4)
    assert np.allclose(fm.cm_gain([3.0], [tau], f), expected, rtol=1e-12)


# MISMATCH OF GAIN, ATTENUATION AND CUT-OFF

def units_of(n, main=3, out=1, feedback=None, svt=0.0, sbeta=0.0, gm_id=10.0, kappa=1.0, svt_bias=0.0,
             sbeta_bias=0.0, line=0.0):
    # a ladder's units: lossy ends (feedback main - out), lossless middle
    # (feedback main), or one feedback count for every integrator
    ends = main - out if n > 1 else main - 2 * out
    out_units = []
    for j in range(n):
        nf = feedback if feedback is not None else (ends if j in (0, n - 1) else main)
        out_units.append(fm.mismatch_units(main, nf, out, gm_id, kappa, svt, sbeta, 12.0, svt_bias, sbeta_bias,
                                           line))
    return out_units


@pytest.mark.parametrize("k", [2, 3, 5])
def test_gain_sigma_lone_integrator_beta_by_hand(k):
    # H(0) = g_o / (g_m - g_f) over 2 net units: a beta step of the main
    # device's k units moves ln H by -k/2 whatever the common-mode shift,
    # the k - 2 feedback units' by (k - 2)/2, the copy's by 1; each group's
    # mean over both halves: sigma^2 (k/8 + (k - 2)/8 + 1/2) = sigma^2 (k + 1) / 4
    sbeta = 0.01
    got = fm.gain_sigmas([1e-8], units_of(1, main=k, sbeta=sbeta, kappa=0.7))
    assert got["gain_db"] == pytest.approx(DB * sbeta * math.sqrt((k + 1) / 4), rel=1e-4)


@pytest.mark.parametrize("kappa", [0.5, 1.0])
def test_gain_sigma_follows_gm_not_current(kappa):
    # a VT step moves gm by kappa gm/ID dVT: the lone integrator's gain
    # spreads kappa x the current's figure
    svt, g, k = 2e-3, 15.0, 3
    got = fm.gain_sigmas([1e-8], units_of(1, main=k, svt=svt, gm_id=g, kappa=kappa))
    assert got["gain_db"] == pytest.approx(DB * kappa * g * svt * math.sqrt((k + 1) / 4), rel=1e-4)


def test_sinks_and_line_leave_the_lone_gain():
    # a sink or bias-line step scales every gm on the gate alike
    got = fm.gain_sigmas([1e-8], units_of(1, svt_bias=3e-3, sbeta_bias=0.01, line=0.05, kappa=0.6))
    assert got["gain_db"] < 1e-6
    assert got["f3db_mhz"] > 0


def test_line_moves_only_its_own_tau():
    # a line step r = n_b at its node and n_o at each node it feeds is the
    # column of the balance, so z is the unit vector: tau_j scales by
    # 1 / (1 + kappa sigma) and nothing else moves
    sigma, kappa = 0.04, 0.7
    got = fm.gain_sigmas(TAUS, units_of(3, main=3, out=2, line=sigma, kappa=kappa))
    h = 1e-4
    var = {"gain_db": 0.0, "f3db_mhz": 0.0, "atten3x_db": 0.0}
    for j in range(3):
        up = list(TAUS)
        down = list(TAUS)
        up[j], down[j] = TAUS[j] / (1 + h), TAUS[j] / (1 - h)
        fu, fd = fm.filter_figures(up), fm.filter_figures(down)
        for key in var:
            var[key] += ((fu[key] - fd[key]) / (2 * h) * kappa * sigma) ** 2
    for key in var:
        assert got[key] == pytest.approx(math.sqrt(var[key]), rel=1e-3, abs=1e-6), key


def test_cm_balance_by_hand():
    units = units_of(3, main=3, out=2)
    m = fm.cm_balance(units)
    assert m == pytest.approx(np.array([[4.0, 2.0, 0.0], [2.0, 6.0, 2.0], [0.0, 2.0, 4.0]]))


def test_gain_sigma_scales_with_unit_sigma():
    one = fm.gain_sigmas(TAUS, units_of(3, svt=1e-3, sbeta=0.01, svt_bias=1e-3, sbeta_bias=0.01, line=0.02))
    two = fm.gain_sigmas(TAUS, units_of(3, svt=2e-3, sbeta=0.02, svt_bias=2e-3, sbeta_bias=0.02, line=0.04))
    for key in one:
        assert two[key] == pytest.approx(2 * one[key], rel=1e-6)


def test_gain_sigma_against_monte_carlo():
    units = units_of(3, main=3, out=2, svt=2e-3, sbeta=0.01, kappa=0.7, svt_bias=2e-3, sbeta_bias=0.01,
                     line=0.03)
    integ = fm.real_integrators(TAUS)
    basis = fm.mismatch_basis(units)
    sigmas = np.array([s for s, _, _ in basis])
    d_a = np.array([d for _, d, _ in basis])
    d_c = np.array([d for _, _, d in basis])
    rng = np.random.default_rng(1)
    draws = {"gain_db": [], "atten3x_db": [], "f3db_mhz": []}
    for _ in range(4000):
        z = rng.standard_normal(len(basis)) * sigmas
        fig = fm.perturbed_figures(integ, np.tensordot(z, d_a, 1), np.tensordot(z, d_c, 1))
        for key in draws:
            draws[key].append(fig[key])
    linear = fm.gain_sigmas(TAUS, units)
    for key in draws:
        assert np.std(draws[key], ddof=1) == pytest.approx(linear[key], rel=0.10), key


@pytest.mark.parametrize("field,value,match", [
    ("svt_main_v", -1e-3, "svt_main_v"), ("sbeta_bias", 1.0, "sbeta_bias"), ("kappa_main", 0.0, "kappa_main"),
    ("sigma_line", math.nan, "sigma_line"), ("main_units", 0, "main_units"), ("gm_id_bias", True, "gm_id_bias"),
])
def test_mismatch_units_refuse_garbled_fields(field, value, match):
    args = dict(main_units=3, feedback_units=1, output_units=2, gm_id_main=10.0, kappa_main=0.7,
                svt_main_v=1e-3, sbeta_main=0.01, gm_id_bias=10.0, svt_bias_v=1e-3, sbeta_bias=0.01,
                sigma_line=0.02)
    args[field] = value
    with pytest.raises(fm.ModelError, match=match):
        fm.mismatch_units(**args)


def test_gain_sigmas_refuse_units_of_another_count_or_shape():
    with pytest.raises(fm.ModelError, match="2 entries"):
        fm.gain_sigmas(TAUS, units_of(3)[:2])
    bad = units_of(3)
    bad[1] = dict(bad[1])
    del bad[1]["sigma_line"]
    with pytest.raises(fm.ModelError, match=r"units\[2\]"):
        fm.gain_sigmas(TAUS, bad)


# OUTPUT OFFSET

@pytest.mark.parametrize("k", [2.0, 3.0])
def test_offset_lone_integrator_by_hand(k):
    # output pair straight to the output: I_B sqrt(sn^2 + sp^2); node sources
    # of k + k_f = 2k - 2 units through H(0) = 1/2
    ib, sn, sp = 10e-6, 0.01, 0.02
    pair = ib * math.hypot(sn, sp)
    node = ib * math.sqrt(2 * k - 2) * math.hypot(sn, sp) / 2
    assert fm.offset_sigma_ua([k], [sn], [sp], [ib]) == pytest.approx(math.hypot(pair, node) * 1e6, rel=1e-12)


def test_offset_order_three_by_hand():
    # every node reaches the output with |H(0)| = 1/2; int3's output pair
    # enters the output itself; node sources of 5, 6 and 5 units
    ib, sn, sp = [10e-6, 20e-6, 10e-6], [0.01, 0.02, 0.01], [0.01, 0.01, 0.01]
    r = [math.hypot(a, b) for a, b in zip(sn, sp)]
    pairs = [ib[0] * r[0] / 2, ib[1] * r[1] / 2, ib[1] * r[1] / 2, ib[2] * r[2] / 2, ib[2] * r[2]]
    nodes = [ib[0] * math.sqrt(5) * r[0] / 2, ib[1] * math.sqrt(6) * r[1] / 2, ib[2] * math.sqrt(5) * r[2] / 2]
    expected = math.sqrt(sum(x ** 2 for x in pairs + nodes)) * 1e6
    assert fm.dc_transfers(3) == pytest.approx([0.5, 0.5, 0.5, 1.0], abs=1e-12)
    assert fm.offset_sigma_ua([3.0] * 3, sn, sp, ib) == pytest.approx(expected, rel=1e-12)


# NOISE

def test_noise_at_first_node_refers_one_to_one():
    a0s, fps_hz = [40.0, 25.0, 60.0], [5 * FC_HZ, 8 * FC_HZ, 3 * FC_HZ]
    for f_hz in (1e4, 10e6, 60e6):
        got = fm.input_noise_pa_rthz(TAUS, [4e-22, 0.0, 0.0], 0.0, f_hz, a0s, fps_hz)
        assert got == pytest.approx(20.0, rel=1e-9)


def test_noise_at_output_and_middle_by_hand():
    # |H(0)| = 1/2 from every node, so at 10 kHz output noise refers x2 and
    # middle-node noise 1:1; at 10 MHz the output term is 1/|H| (Butterworth)
    assert fm.input_noise_pa_rthz(TAUS, [0.0] * 3, 1e-22, 1e4) == pytest.approx(20.0, rel=1e-5)
    assert fm.input_noise_pa_rthz(TAUS, [0.0, 1e-22, 0.0], 0.0, 1e4) == pytest.approx(10.0, rel=1e-4)
    h = 0.5 / math.sqrt(1 + 0.5 ** 6)
    assert fm.input_noise_pa_rthz(TAUS, [0.0] * 3, 1e-22, 10e6) == pytest.approx(10.0 / h, rel=1e-9)


# POWER

def test_power_lone_integ_by_hand():
    # 1.2 V x 10 uA x (4k + 2 outputs + 2 bias branches) = 1.2 x 10u x 16
    assert fm.power_w(1.2, [(10e-6, 3, 1)], 0.0) == pytest.approx(192e-6, rel=1e-12)


def test_power_filter_by_hand():
    # pairs 1, 2, 2: (12 + 2 + 2) + 2 x (12 + 4 + 2) = 52 units of 10 uA, and 30 uA of bias
    pairs = fm.output_pairs(3)
    assert pairs == [1, 2, 2]
    got = fm.power_w(1.2, [(10e-6, 3, p) for p in pairs], 30e-6)
    assert got == pytest.approx(1.2 * (52 * 10e-6 + 30e-6), rel=1e-12)


@pytest.mark.parametrize("args,match", [
    ((0.0, [(10e-6, 3, 1)], 0.0), "vdd_v"),
    ((1.2, [(10e-6, 0.99, 1)], 0.0), "k"),
    ((1.2, [(-1e-6, 3, 1)], 0.0), "I_B"),
    ((1.2, [(10e-6, 3, 0)], 0.0), "output pairs"),
    ((1.2, [(10e-6, 3, 1.5)], 0.0), "output pairs"),
    ((1.2, [(10e-6, 3)], 0.0), r"\(I_B in A, k, output pairs\[, k_f\]\)"),
    ((1.2, [(10e-6, 3, 1, -1)], 0.0), "k_f"),
    ((1.2, [], 0.0), "list"),
    ((1.2, [(10e-6, 3, 1)], -1e-6), "bias_budget_a"),
    ((1.2, [(float("nan"), 3, 1)], 0.0), "I_B"),
])
def test_power_bad_input_refused(args, match):
    with pytest.raises(fm.ModelError, match=match):
        fm.power_w(*args)


def test_power_lossy_ends_by_hand():
    # k_f = k - 1 at the ends: 2 (3 + 2) + 2 + 2 = 14, 2 x 6 + 4 + 2 = 18 and
    # 2 (3 + 2) + 4 + 2 = 16 units, 48 in all
    got = fm.power_w(1.2, [(10e-6, 3, 1, 2), (10e-6, 3, 2, 3), (10e-6, 3, 2, 2)], 0.0)
    assert got == pytest.approx(1.2 * 48 * 10e-6, rel=1e-12)


def test_power_k_at_limit_accepted():
    assert fm.power_w(1.2, [(10e-6, 1.0, 1)], 0.0) == pytest.approx(1.2 * 10e-6 * 8)


# BAD INPUT

NAN = float("nan")


@pytest.mark.parametrize("call,match", [
    (lambda: fm.filter_figures([1e-8, -2e-8, 1e-8]), r"taus\[2\]"),
    (lambda: fm.filter_figures([1e-8, NAN, 1e-8]), r"taus\[2\]"),
    (lambda: fm.filter_figures([1e-8, 2e-8]), "order 2"),
    (lambda: fm.filter_figures(TAUS, a0s=[10.0, 0.0, 10.0]), r"a0s\[2\]"),
    (lambda: fm.filter_figures(TAUS, a0s=[10.0, -5.0, 10.0]), r"a0s\[2\]"),
    (lambda: fm.filter_figures(TAUS, a0s=[10.0, 10.0]), "2 values"),
    (lambda: fm.filter_figures(TAUS, fps_hz=[1e9, NAN, 1e9]), r"fps_hz\[2\]"),
    (lambda: fm.filter_figures(TAUS, a0s="100"), "list"),
    (lambda: fm.filter_response(TAUS, [0.0]), "above 0 Hz"),
    (lambda: fm.cm_dc_gain([3.0, 0.99, 3.0]), r"ks\[2\]"),
    (lambda: fm.cm_dc_gain([3.0, NAN, 3.0]), r"ks\[2\]"),
    (lambda: fm.cm_dc_gain([3.0, True, 3.0]), r"ks\[2\]"),
    (lambda: fm.cm_gain([3.0] * 3, TAUS[:2], 0.0), "2 values"),
    (lambda: fm.cm_gain([3.0] * 3, TAUS, -1.0), "at least 0 Hz"),
    (lambda: fm.offset_sigma_ua([3.0] * 3, [0.01] * 3, [0.01] * 3, [10e-6, 0.0, 10e-6]), r"ib_a\[2\]"),
    (lambda: fm.offset_sigma_ua([3.0] * 3, [0.01] * 3, [NAN] * 3, [10e-6] * 3), r"sigma_bias\[1\]"),
    (lambda: fm.input_noise_pa_rthz(TAUS, [1e-22, -1e-22, 0.0], 0.0), r"node_psd_a2hz\[2\]"),
    (lambda: fm.input_noise_pa_rthz(TAUS, [1e-22] * 3, NAN), "output_psd_a2hz"),
    (lambda: fm.input_noise_pa_rthz(TAUS, [1e-22] * 3, 0.0, 0.0), "f_hz"),
])
def test_garbled_input_refused(call, match):
    with pytest.raises(fm.ModelError, match=match):
        call()


@pytest.mark.parametrize("k,ok", [(2.0, True), (1.99, False)])
def test_lone_integrator_needs_two_units(k, ok):
    # a lone integrator carries both terminations, a loss of 2 units
    if ok:
        assert fm.feedback_units([k])[1] == [0.0]
    else:
        with pytest.raises(fm.ModelError, match="at least 2"):
            fm.feedback_units([k])


def test_sigma_just_under_one_accepted():
    assert fm.check_values("sigma_main", [0.99], 1, strict=False, high=1.0) == [0.99]
