import math

import pytest

from batlad import crossings, models
from batlad import design as design_mod
from batlad import predictcheck as pc
from batlad import spec as specfile

SPEC = "specs/lpf3.toml"
CONFIG = "build/variants/lpf3.integ_nmos/signoff.toml"
MEAS = {"fu_mhz": 26.20, "a0_db": 28.04, "vin_v": 0.413, "cm_gain_db": -15.60, "power_uw": 190.3,
        "sat_mm_mv": 15.9, "sat_mc_mv": 70.4, "sat_mb_mv": 498.6, "sat_mbo_mv": 498.6}


def pred(**change):
    p = dict(MEAS)
    p.update(change)
    return p


def by_name(items, suffix):
    return next(it for it in items if it["name"].endswith(suffix))


# LIMITS JUST PAST AND JUST INSIDE

@pytest.mark.parametrize("key,inside,outside,suffix", [
    ("fu_mhz", 26.20 * 1.0999, 26.20 * 1.1001, "fu_err_pct"),
    ("fu_mhz", 26.20 * 0.9001, 26.20 * 0.8999, "fu_err_pct"),
    ("power_uw", 190.3 * 1.0999, 190.3 * 1.1001, "power_err_pct"),
    ("vin_v", 0.413 + 0.0199, 0.413 + 0.0201, "vin_err_mv"),
    ("vin_v", 0.413 - 0.0199, 0.413 - 0.0201, "vin_err_mv"),
    ("a0_db", 28.04 + 0.99, 28.04 + 1.01, "a0_err_db"),
    ("cm_gain_db", -15.60 - 0.99, -15.60 - 1.01, "cm_gain_err_db"),
    ("sat_mm_mv", 15.9 + 9.9, 15.9 + 10.1, "mm.margin_err_mv"),
    ("sat_mb_mv", 498.6 - 9.9, 498.6 - 10.1, "mb.margin_err_mv"),
    ("sat_mbo_mv", 498.6 + 9.9, 498.6 + 10.1, "mbo.margin_err_mv"),
])
def test_limit_inside_passes_outside_fails(key, inside, outside, suffix):
    assert by_name(pc.compare("p", pred(**{key: inside}), MEAS), suffix)["pass"]
    assert not by_name(pc.compare("p", pred(**{key: outside}), MEAS), suffix)["pass"]


def test_factor_two_in_fu_fails():
    assert not by_name(pc.compare("p", pred(fu_mhz=2 * 26.20), MEAS), "fu_err_pct")["pass"]


def test_error_sense():
    assert by_name(pc.compare("p", pred(fu_mhz=27.0), MEAS), "fu_err_pct")["value"] > 0
    assert by_name(pc.compare("p", pred(vin_v=0.403), MEAS), "vin_err_mv")["value"] == pytest.approx(-10.0)


# VERDICTS

def test_verdict_judged_only_beyond_ten_mv():
    meas = dict(MEAS, sat_mm_mv=9.9)
    items = pc.compare("p", pred(sat_mm_mv=-0.05), meas)
    assert not any(it["name"] == "p.mm.verdict_differs" for it in items)
    meas = dict(MEAS, sat_mm_mv=10.1)
    items = pc.compare("p", pred(sat_mm_mv=-0.05), meas)
    assert not by_name(items, "mm.verdict_differs")["pass"]


def test_verdict_agrees_in_triode():
    meas = dict(MEAS, sat_mc_mv=-70.6)
    items = pc.compare("p", pred(sat_mc_mv=-70.3), meas)
    assert by_name(items, "mc.verdict_differs")["pass"]


# THD

@pytest.mark.parametrize("model,bench,ok", [
    (0.42, 0.42 / 1.49, True), (0.42, 0.42 / 1.51, False),
    (0.42, 0.42 * 1.49, True), (0.42, 0.42 * 1.51, False),
])
def test_thd_ratio_both_sides(model, bench, ok):
    assert pc.compare_thd("t", {"thd_pct": model}, {"thd_pct": bench})[0]["pass"] is ok


@pytest.mark.parametrize("meas", [{}, {"thd_pct": 0.0}])
def test_thd_missing_fails(meas):
    with pytest.raises(pc.CheckError):
        pc.compare_thd("t", {"thd_pct": 0.4}, meas)


# GARBLED OR MISSING FIGURES

@pytest.mark.parametrize("key", ["fu_mhz", "a0_db", "vin_v", "cm_gain_db", "power_uw"])
def test_missing_bench_figure_fails(key):
    meas = {k: v for k, v in MEAS.items() if k != key}
    with pytest.raises(pc.CheckError, match=key):
        pc.compare("p", pred(), meas)


def test_no_margins_fails():
    meas = {k: v for k, v in MEAS.items() if not k.startswith("sat_")}
    with pytest.raises(pc.CheckError, match="saturation"):
        pc.compare("p", pred(), meas)


def test_model_without_margin_fails():
    p = {k: v for k, v in MEAS.items() if k != "sat_mc_mv"}
    with pytest.raises(pc.CheckError, match="sat_mc_mv"):
        pc.compare("p", p, MEAS)


def test_bias_cascode_margin_of_the_pmos_deck_fails():
    # int_op of the PMOS form prints the bias cascodes, which the model lacks
    with pytest.raises(pc.CheckError, match="sat_mbc_mv"):
        pc.compare("p", pred(), dict(MEAS, sat_mbc_mv=120.0))


@pytest.mark.parametrize("entry,devices", [
    ("integ_nmos", ("mm", "mc", "mf", "mfc", "mo", "moc", "mb", "mbo", "mcr", "mcr2", "mbr")),
    ("integ", ("mm", "mc", "mf", "mfc", "mo", "moc", "mb", "mbo", "mbc", "mboc",
               "mbcd", "mbcd2", "mbcr", "mbr", "mcr", "mcr2")),
])
def test_model_margins_under_the_decks_names(entry, devices):
    spec = specfile.load(SPEC)
    got = pc.predict(spec, spec.corners["typical"], 10.0, design_mod.load(), entry)
    margins = sorted(k for k in got if k.startswith("sat_"))
    assert margins == sorted(f"sat_{d}_mv" for d in devices)


# ENTRY

@pytest.mark.parametrize("what", ["check", "sweep"])
def test_default_entry_is_the_signed_off_integ(monkeypatch, tmp_path, what):
    seen = []
    monkeypatch.setattr(pc, "BUILD", tmp_path)
    monkeypatch.setattr(pc, "run", lambda spec, config, design, entry, schematic: seen.append((entry, schematic)) or [])
    monkeypatch.setattr(pc, "sweep", lambda spec, config, design, entry, schematic_only: seen.append(
        (entry, schematic_only)) or [])
    monkeypatch.setattr(pc, "report", lambda items: "")
    pc.main([what, SPEC, CONFIG])
    pc.main([what, SPEC, CONFIG, "--entry", "integ_nmos", "--schematic"])
    assert seen == [("integ", False), ("integ_nmos", True)]
    assert models.ENTRY == "integ"


@pytest.mark.parametrize("what", ["check", "sweep"])
def test_unknown_entry_fails_before_any_run(monkeypatch, capsys, what):
    def sim(*args, **kwargs):
        raise AssertionError("signoff sim was run")
    monkeypatch.setattr(crossings, "sim", sim)
    assert pc.main([what, SPEC, CONFIG, "--entry", "integ_noentry"]) == 1
    assert "integ_noentry" in capsys.readouterr().err


def test_items_named_after_their_entry(monkeypatch):
    # every item carries its entry, so the two forms' listed misses differ
    monkeypatch.setattr(pc, "POINTS_UA", {"typical": (10.0,)})
    monkeypatch.setattr(pc, "THD_POINTS", ())
    monkeypatch.setattr(pc, "TAU_POINT", ("typical", 10.0, ()))
    monkeypatch.setattr(pc, "LOSS_FORMS", ())
    spec = specfile.load(SPEC)
    pred = pc.predict(spec, spec.corners["typical"], 10.0, design_mod.load(), "integ")
    meas = {k: v for k, v in pred.items() if k in MEAS or k.startswith("sat_")}
    monkeypatch.setattr(pc, "measure", lambda config, corner, ib, schematic_only: meas)

    def sim(*args, **kwargs):
        raise AssertionError("signoff sim was run")
    monkeypatch.setattr(crossings, "sim", sim)
    items = pc.run(spec, CONFIG, unsized(), "integ", True)
    assert items and all(it["name"].startswith("integ.typical.ibias10u.") for it in items)
    assert all(name.split(".")[0] in ("integ", "integ_nmos") for name in pc.LISTED_MISSES)


# TAU AT ANOTHER BIAS

@pytest.mark.parametrize("ratio,ok", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_tau_ratio_limit_both_senses(ratio, ok):
    base, meas_base = {"fu_mhz": 18.0}, {"fu_mhz": 18.0}
    meas = {"fu_mhz": 25.0}
    items = pc.compare_tau("t", base, meas_base, {"fu_mhz": 25.0 * ratio}, meas)
    assert by_name(items, "fu_ratio_err_pct")["pass"] is ok


def test_tau_proportional_to_bias_fails():
    # gm taken proportional to bias: twice the bias, twice fu, where the
    # integ measures 1.36x (int_ac, typical, 10 and 20 uA)
    items = pc.compare_tau("t", {"fu_mhz": 18.6}, {"fu_mhz": 18.64}, {"fu_mhz": 2 * 18.6}, {"fu_mhz": 25.30})
    assert not by_name(items, "fu_ratio_err_pct")["pass"]
    assert not by_name(items, "fu_err_pct")["pass"]


def test_tau_without_fu_fails():
    with pytest.raises(pc.CheckError, match="fu_mhz"):
        pc.compare_tau("t", {"fu_mhz": 18.0}, {"fu_mhz": 18.0}, {"fu_mhz": 25.0}, {})


# LOSS SPLIT

@pytest.fixture(scope="module")
def pmos_point():
    spec = specfile.load(SPEC)
    sizes = models.IntegSizes.from_design(design_mod.load(), 10.0, "integ")
    from batlad import tables
    op = models.integ_op(tables.load("typical"), sizes, spec.vdd)
    return sizes, op, models.integ_small_signal(op, sizes)


def loss_meas(sizes, op, ss, scale=None):
    o = op["ops"]
    m = {"g_stacks_us": 1e6 * ss["g_stacks"], "g_sinks_us": 1e6 * ss["g_bias"],
         "gds_mm_us": 1e6 * 3 * o["mm"]["gds"], "gds_mc_us": 1e6 * 3 * o["mc"]["gds"],
         "gds_mb_us": 1e6 * 6 * o["mb"]["gds"], "gds_mbc_us": 1e6 * 6 * o["mbc"]["gds"],
         "g_output_us": 1e6 * models.arriving_load(op, sizes)[0]}
    m["g_node_us"] = m["g_stacks_us"] + m["g_sinks_us"]
    for key, f in (scale or {}).items():
        m[key] *= f
    return m


def test_loss_split_of_the_model_itself_passes(pmos_point):
    items = pc.compare_loss("l", pmos_point[2], pmos_point[1], pmos_point[0], loss_meas(*pmos_point))
    assert len(items) == 8 and all(it["pass"] for it in items)
    assert all(abs(it["value"]) < 1e-9 for it in items)


@pytest.mark.parametrize("key", ["g_sinks_us", "gds_mbc_us", "g_output_us"])
@pytest.mark.parametrize("factor,ok", [(1 / 1.0999, True), (1 / 1.1001, False), (1 / 0.9001, True),
                                       (1 / 0.8999, False)])
def test_loss_split_limits_both_senses(pmos_point, key, factor, ok):
    items = pc.compare_loss("l", pmos_point[2], pmos_point[1], pmos_point[0],
                            loss_meas(*pmos_point, scale={key: factor}))
    assert by_name(items, f"{key[:-3]}_err_pct")["pass"] is ok


def test_loss_split_missing_figure_fails(pmos_point):
    meas = loss_meas(*pmos_point)
    del meas["g_output_us"]
    with pytest.raises(pc.CheckError, match="g_output_us"):
        pc.compare_loss("l", pmos_point[2], pmos_point[1], pmos_point[0], meas)


def test_nan_fails():
    with pytest.raises(pc.CheckError, match="not a number"):
        pc.compare("p", pred(a0_db=math.nan), MEAS)


def test_report_of_nothing_fails():
    with pytest.raises(pc.CheckError):
        pc.report([])


def test_listed_miss_does_not_fail():
    items = pc.compare("p", pred(fu_mhz=40.0), MEAS)
    bad = by_name(items, "fu_err_pct")
    assert pc.failed(items, listed=set()) == [bad]
    assert pc.failed(items, listed={bad["name"]}) == []
    text = pc.report(items, listed={bad["name"]})
    assert "MISS (listed)" in text
    assert text.endswith(f"{len(items) - 1} of {len(items)} items pass, 1 listed misses, 0 failures")


# WINDOW OF THE SWEEP

@pytest.mark.parametrize("order", [1, -1])
def test_window_both_orders(order):
    rows = [{"ibias_ua": b, "m": {"sat_mm_mv": mm, "sat_mc_mv": mc}}
            for b, mm, mc in ((6, -3.2, 64.6), (8, 14.9, 47.8), (12, 45.6, 15.7), (15, 67.7, -9.3))]
    assert pc.window(rows[::order], "m") == (8, 12)


def test_window_empty():
    rows = [{"ibias_ua": 3, "m": {"sat_mm_mv": -37.0}}]
    assert pc.window(rows, "m") is None


def test_window_takes_one_contiguous_run():
    # saturated at 6 and at 10-15 uA, not at 8: the window is 10-15
    rows = [{"ibias_ua": b, "m": {"sat_mm_mv": v}} for b, v in ((6, 2.0), (8, -1.0), (10, 5.0), (15, 9.0))]
    assert pc.window(rows, "m") == (10, 15)


# POINTS OF A SIZED DESIGN

def unsized():
    """The design file without the sizer's lpf3 block, as a hand-started one."""
    return {k: v for k, v in design_mod.load().items() if k != "lpf3"}


def test_points_of_a_hand_started_entry_are_the_fixed_ones():
    assert pc.points_of(unsized(), "integ") == (pc.POINTS_UA, pc.THD_POINTS, pc.TAU_POINT, pc.LOSS_POINT)


def test_points_of_the_committed_design_follow_its_tune_ends():
    d = design_mod.load()
    points = pc.points_of(d, "integ")[0]
    t0, t1 = d["lpf3"]["ibias_ua"]["tune0"], d["lpf3"]["ibias_ua"]["tune1"]
    assert all(v[0] == pytest.approx(t0, abs=1e-3) and v[2] == pytest.approx(t1, abs=1e-3)
               for v in points.values())


def test_points_of_a_sized_design():
    d = dict(design_mod.load())
    d["lpf3"] = {"ibias_ua": {"tune0": 4.0, "tune1": 25.0}}
    d["integ"] = dict(d["integ"], ibias_ua=10.0)
    points, thd, tau, loss = pc.points_of(d, "integ")
    assert set(points) == set(pc.POINTS_UA) and all(v == (4.0, 10.0, 25.0) for v in points.values())
    assert tau == ("typical", 10.0, (5.0, 20.0)) and loss == ("typical", 10.0)
    assert all(t[1] == 10.0 for t in thd)
    # the NMOS entry keeps the fixed points
    assert pc.points_of(d, "integ_nmos")[0] == pc.POINTS_UA


@pytest.mark.parametrize("ibias", [{"tune0": 25.0, "tune1": 4.0}, {"tune0": 4.0}, {"tune0": "x", "tune1": 2.0}])
def test_points_of_a_garbled_range_fail(ibias):
    d = dict(design_mod.load())
    d["lpf3"] = {"ibias_ua": ibias}
    with pytest.raises(pc.CheckError):
        pc.points_of(d, "integ")
