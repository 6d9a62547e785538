import copy
import re

import numpy as np
import pytest

from batlad import circuits, core, filtermodel, ladder, netlist
from batlad import design as design_mod

DESIGN = design_mod.load()
TUNE0, TUNE1 = design_mod.tune_ends(DESIGN)


def with_change(change):
    d = copy.deepcopy(DESIGN)
    change(d)
    return d


# THE CORE'S ENTRIES

def test_core_entries_of_the_design():
    entries = design_mod.core(DESIGN)
    assert list(entries) == ["integ1", "integ2", "integ3"]
    assert [e["feedback"] for e in entries.values()] == ["lossy", "lossless", "lossy"]
    assert [e["outputs"] for e in entries.values()] == [1, 2, 2]


@pytest.mark.parametrize("change,says", [
    (lambda d: d.pop("lpf3"), "missing 'lpf3'"),
    (lambda d: d["lpf3"].pop("integrators"), "no list 'integrators'"),
    (lambda d: d["lpf3"].update(integrators="three"), "no list 'integrators'"),
    (lambda d: d["lpf3"]["integrators"].pop(), "2 integrators"),
    (lambda d: d["lpf3"].update(integrators=d["lpf3"]["integrators"][:1]), "1 integrators"),
    (lambda d: d["lpf3"]["integrators"][1].update(feedback="lossy"), "the ladder needs 'lossless' with 2"),
    (lambda d: d["lpf3"]["integrators"][0].update(feedback="lossless"), "the ladder needs 'lossy' with 1"),
    (lambda d: d["lpf3"]["integrators"][0].update(outputs=2), "the ladder needs 'lossy' with 1"),
    (lambda d: d["lpf3"]["integrators"][2].update(outputs=1), "the ladder needs 'lossy' with 2"),
    (lambda d: d["lpf3"]["integrators"][2].update(signal="nmos"), "both forms"),
    (lambda d: d["lpf3"]["integrators"][1].pop("cint"), "missing 'cint'"),
    (lambda d: d["lpf3"]["integrators"][1]["unit_main"].update(w_um="wide"), "unit_main"),
])
def test_bad_core_fails(change, says):
    with pytest.raises(design_mod.DesignError, match=re.escape(says)):
        design_mod.core(with_change(change))


def test_five_integrators_are_taken():
    def five(d):
        m = d["lpf3"]["integrators"]
        d["lpf3"]["integrators"] = [m[0], m[1], copy.deepcopy(m[2]), m[1], m[2]]
        d["lpf3"]["integrators"][2].update(feedback="lossless")
    assert len(design_mod.core(with_change(five))) == 5


# SIGNS AND WIRING

def test_signs_by_hand():
    # integ1's output into node 2 straight, integ2's back into node 1
    # crossed and on into node 3 crossed, integ3's back into node 2 and out
    # straight: each loop of neighbours has one crossed pair
    wire = circuits.core_signs(3)
    assert wire == {(0, 1): 1, (1, 0): -1, (1, 2): -1, (2, 1): 1, (2, 3): 1}
    for j, i in ((0, 1), (1, 2)):
        assert wire[(j, i)] * wire[(i, j)] == -1


def test_every_loop_negative_at_order_five():
    wire = circuits.core_signs(5)
    a, _ = ladder.graph(5)
    for j in range(4):
        assert wire[(j, j + 1)] * wire[(j + 1, j)] == -1
        assert a[j + 1, j] * a[j, j + 1] < 0


def test_core_instances():
    ports, cells, insts = circuits.lpf3_core(DESIGN)
    assert ports == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IB1", "IB2", "IB3"]
    assert sorted(cells) == ["integ1", "integ2", "integ3"]
    nodes = {x.name: x.nodes for x in insts}
    assert nodes["Xinteg1"] == ("VDD", "VSS", "INP", "INN", "N2P", "N2N", "IB1")
    assert nodes["Xinteg2"] == ("VDD", "VSS", "N2P", "N2N", "INN", "INP", "N3N", "N3P", "IB2")
    assert nodes["Xinteg3"] == ("VDD", "VSS", "N3P", "N3N", "N2P", "N2N", "OUTP", "OUTN", "IB3")
    assert [x.cell for x in insts] == ["integ1", "integ2", "integ3"]


def test_each_node_gets_its_arriving_pairs():
    _, cells, insts = circuits.lpf3_core(DESIGN)
    driven = {}
    for x in insts:
        ports = cells[x.cell][0]
        for port, node in zip(ports, x.nodes):
            if port.startswith("OUT"):
                driven[node] = driven.get(node, 0) + 1
    assert driven == {"INP": 1, "INN": 1, "N2P": 2, "N2N": 2, "N3P": 1, "N3N": 1, "OUTP": 1, "OUTN": 1}


# NETLIST AND BIAS INCLUDE

def test_core_netlist(tmp_path):
    text = netlist.write_core(tmp_path, DESIGN).read_text()
    subckts = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert subckts == ["integ1", "integ2", "integ3", "lpf3_core"]
    assert re.search(r"^\.subckt lpf3_core VDD VSS INP INN OUTP OUTN IB1 IB2 IB3$", text, re.M)
    # integ2's capacitor is its own
    side = DESIGN["lpf3"]["integrators"][1]["cint"]["w_um"]
    assert f"XcintP INP VDD cap_cmim w={side:g}u l={side:g}u m=1" in text


def test_core_bias_include(tmp_path):
    text = netlist.write_core_bias(tmp_path, DESIGN).read_text()
    assert f".param ib_tune0 = {TUNE0:g}u" in text
    assert f".param ib_tune1 = {TUNE1:g}u" in text
    assert ".param ib2_ratio = 1" in text
    assert ".param out_units = 2" in text


@pytest.mark.parametrize("ib", [None, {"tune0": 1.0}, {"tune0": 0, "tune1": 2.0}, {"tune0": "1", "tune1": 2.0}])
def test_core_bias_needs_both_ends(tmp_path, ib):
    def change(d):
        if ib is None:
            d["lpf3"].pop("ibias_ua")
        else:
            d["lpf3"]["ibias_ua"] = ib
    with pytest.raises(design_mod.DesignError, match="tune0 and tune1"):
        netlist.write_core_bias(tmp_path, with_change(change))


@pytest.mark.parametrize("name,kind", [("mmP", "mm"), ("moN2", "mo"), ("mbcd2", "mbcd2"), ("mtr", "mtr"),
                                       ("mbocP1", "mboc")])
def test_device_kind(name, kind):
    assert circuits.device_kind(name) == kind


# THE MODEL'S FIGURES

@pytest.mark.parametrize("tune,scale,expected", [(0, 1, TUNE0), (1, 1, TUNE1), (0.25, 2, 2 * (TUNE0 + 0.25 * (TUNE1 - TUNE0)))])
def test_bias_ua(tune, scale, expected):
    assert core.bias_ua(DESIGN, tune, scale=scale) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("tune", [-0.01, 1.01])
def test_bias_outside_the_tune_range_fails(tune):
    with pytest.raises(core.CoreError):
        core.bias_ua(DESIGN, tune)


def test_peaking_of_the_butterworth_is_zero():
    taus = ladder.time_constants(3, "butterworth", None, 20e6)
    assert filtermodel.peaking_db(taus) == pytest.approx(0.0, abs=1e-9)


def test_peaking_against_a_dense_grid():
    # a parasitic pole at 10 x the cut-off in each integrator: the response
    # rises before the cut-off
    taus = ladder.time_constants(3, "butterworth", None, 20e6)
    fps = [200e6] * 3
    f = np.logspace(4, 10, 60001)
    mag = 20 * np.log10(np.abs(filtermodel.filter_response(taus, f, None, fps)))
    dense = float(np.max(mag) - mag[0])
    assert dense > 0.5
    assert filtermodel.peaking_db(taus, None, fps) == pytest.approx(dense, abs=0.01)


# COMPARISON LIMITS

MEAS = {"gain_db": -6.15, "f3db_mhz": 18.73, "atten3x_db": 30.4, "peaking_db": 0.31, "power_mw": 0.127}


def by_name(items, suffix):
    return next(it for it in items if it["name"].endswith(suffix))


@pytest.mark.parametrize("key,inside,outside,suffix", [
    ("gain_db", -6.15 + 0.49, -6.15 + 0.51, "gain_err_db"),
    ("gain_db", -6.15 - 0.49, -6.15 - 0.51, "gain_err_db"),
    ("f3db_mhz", 18.73 * 1.149, 18.73 * 1.151, "f3db_err_pct"),
    ("f3db_mhz", 18.73 * 0.851, 18.73 * 0.849, "f3db_err_pct"),
    ("atten3x_db", 30.4 + 2.99, 30.4 + 3.01, "atten_err_db"),
    ("atten3x_db", 30.4 - 2.99, 30.4 - 3.01, "atten_err_db"),
    ("peaking_db", 0.31 + 0.49, 0.31 + 0.51, "peaking_err_db"),
    ("power_mw", 0.127 * 1.099, 0.127 * 1.101, "power_err_pct"),
    ("power_mw", 0.127 * 0.901, 0.127 * 0.899, "power_err_pct"),
])
def test_limit_inside_passes_outside_fails(key, inside, outside, suffix):
    ok = core.compare("w", dict(MEAS, **{key: inside}), MEAS)
    bad = core.compare("w", dict(MEAS, **{key: outside}), MEAS)
    assert by_name(ok, suffix)["pass"]
    assert not by_name(bad, suffix)["pass"]


def test_factor_of_two_and_swapped_sense_fail():
    # half the cut-off, twice the gain, attenuation read as a rise
    assert not by_name(core.compare("w", dict(MEAS, f3db_mhz=18.73 / 2), MEAS), "f3db_err_pct")["pass"]
    assert not by_name(core.compare("w", dict(MEAS, gain_db=-6.15 + 6.02), MEAS), "gain_err_db")["pass"]
    assert not by_name(core.compare("w", dict(MEAS, atten3x_db=-30.4), MEAS), "atten_err_db")["pass"]


@pytest.mark.parametrize("meas", [{k: v for k, v in MEAS.items() if k != "peaking_db"},
                                  dict(MEAS, f3db_mhz=-1), dict(MEAS, power_mw=0)])
def test_missing_or_dead_measurement_fails(meas):
    with pytest.raises(core.CoreError):
        core.compare("w", MEAS, meas)


@pytest.mark.parametrize("model,ok", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_sigma_bar_just_past(model, ok):
    assert core.sigma_ratio(model, 1.0)[1] is ok


@pytest.mark.parametrize("model,measured", [(1.0, 0.0), (float("nan"), 1.0), (1.0, -1.0)])
def test_sigma_without_samples_fails(model, measured):
    with pytest.raises(core.CoreError):
        core.sigma_ratio(model, measured)


# SIGNOFF SIM'S MISMATCH LINE

LINE = ("core_ac typical tune=0.0: vin_v=0.76831, gain_db=-6.154\n"
        "core_ac typical tune=0.0 mismatch: vin_v=0.75253..0.79625(sigma 0.0106), ib_ua=1.7781, "
        "gain_db=-6.6675..-5.7301(sigma 0.262), f3db_mhz=15.893..22.406(sigma 1.42)\n"
        "row core_dc_gain, met on the schematic: -6.154046 dB\n")


def test_mismatch_line_read():
    got = core.parse_samples(LINE, "core_ac", "typical")
    assert got["gain_db"] == {"lo": -6.6675, "hi": -5.7301, "sigma": 0.262}
    assert got["f3db_mhz"]["sigma"] == 1.42
    assert "ib_ua" not in got


@pytest.mark.parametrize("text", [
    LINE.replace(" mismatch:", ":"),
    LINE.replace("(sigma 0.262)", "(sigma x)"),
    LINE.replace("(sigma 0.262)", "(sigma -0.2)"),
    LINE.replace("gain_db=-6.6675..-5.7301(sigma 0.262)", "gain_db -6.6"),
    LINE + LINE.splitlines()[1] + "\n",
    "",
])
def test_garbled_mismatch_line_fails(text):
    with pytest.raises(core.CoreError):
        core.parse_samples(text, "core_ac", "typical")


# DEVICE MARGINS AGAINST CORE_OP

OP_SIM = {"sat_mo_mv": 20.0, "sat_mbcd2_mv": -27.6, "sat_mbt_mv": -300.0, "sat_mbr_mv": 2.6, "vin_v": 0.8}
OP_MODEL = {"margins_mv": {"mo": 20.0, "mbcd2": -27.6, "mbr": 2.6}}


def with_margin(kind, value):
    return {"margins_mv": dict(OP_MODEL["margins_mv"], **{kind: value})}


@pytest.mark.parametrize("kind,inside,outside", [
    ("mo", 20.0 + 9.99, 20.0 + 10.01), ("mo", 20.0 - 9.99, 20.0 - 10.01), ("mbr", 2.6 + 9.99, 2.6 + 10.01),
])
def test_margin_error_just_past(kind, inside, outside):
    assert by_name(core.compare_op("w", with_margin(kind, inside), OP_SIM), f"{kind}.margin_err_mv")["pass"]
    assert not by_name(core.compare_op("w", with_margin(kind, outside), OP_SIM), f"{kind}.margin_err_mv")["pass"]


def test_margin_verdicts_judged_where_the_bench_is_clear():
    # mbcd2 reads -27.6 mV in core_op: a model past zero on the other side
    # differs; mbr at 2.6 mV is too close to judge
    items = core.compare_op("w", with_margin("mbcd2", 1.0), OP_SIM)
    assert not by_name(items, "mbcd2.verdict_differs")["pass"]
    items = core.compare_op("w", with_margin("mbr", -1.0), OP_SIM)
    assert not any(it["name"].endswith("mbr.verdict_differs") for it in items)
    assert by_name(items, "mbr.margin_err_mv")["pass"]


def test_triodes_are_not_judged():
    items = core.compare_op("w", OP_MODEL, OP_SIM)
    assert not any(".mbt." in it["name"] for it in items)
    assert all(it["pass"] for it in items)


@pytest.mark.parametrize("pred,meas", [
    ({"margins_mv": {"mo": 20.0, "mbcd2": -27.6}}, OP_SIM),
    (OP_MODEL, {k: v for k, v in OP_SIM.items() if k != "sat_mbr_mv"}),
    (OP_MODEL, {"vin_v": 0.8}),
])
def test_margins_missing_on_either_side_fail(pred, meas):
    with pytest.raises(core.CoreError):
        core.compare_op("w", pred, meas)


# THD BENCH AGAINST core_op AND FOURIER

THD_MEAS = {"ib1_ua": 5.475, "thd_pct": 0.2344, "thd_fourier_pct": 0.2344, "a_in_ua": 1.6425, "aout_ua": 1.613}


def thd_verdicts(ib1_ua=5.475, sink_ua=5.439, thd_pct=0.2344, fourier_pct=0.2344):
    meas = dict(THD_MEAS, ib1_ua=ib1_ua, thd_pct=thd_pct, thd_fourier_pct=fourier_pct)
    return [it["pass"] for it in core.thd_items("x", meas, {"i_sink1_ua": sink_ua})]


@pytest.mark.parametrize("ib1, ok", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_drive_against_core_op_just_past(ib1, ok):
    assert thd_verdicts(ib1_ua=10 * ib1, sink_ua=10.0)[0] == ok


@pytest.mark.parametrize("thd, ok", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_thd_against_fourier_just_past(thd, ok):
    assert thd_verdicts(thd_pct=0.5 * thd, fourier_pct=0.5)[1] == ok


def test_one_unit_as_drive_fails():
    # one of integ1's four sink units in place of the whole sink
    assert not thd_verdicts(ib1_ua=5.439 / 4, sink_ua=5.439)[0]


@pytest.mark.parametrize("op, fourier", [({}, 0.23), ({"i_sink1_ua": 0.0}, 0.23), ({"i_sink1_ua": 5.4}, 0.0),
                                         ({"i_sink1_ua": float("nan")}, 0.23)])
def test_missing_or_dead_thd_figures_fail(op, fourier):
    with pytest.raises(core.CoreError):
        core.thd_items("x", dict(THD_MEAS, thd_fourier_pct=fourier), op)


POINT_LINES = """core_thd typical tune=0: ib1_ua=5.475, thd_pct=0.2344
core_thd typical tune=1.0: ib1_ua=31.6, thd_pct=0.0531
Not a sign-off. Extracted netlists; runs in build/core/sim.core_thd/spec
"""


def test_points_read_at_either_spelling_of_tune():
    got = core.parse_points(POINT_LINES, "core_thd", ["typical"])
    assert got[("typical", 0)]["ib1_ua"] == 5.475 and got[("typical", 1)]["ib1_ua"] == 31.6


@pytest.mark.parametrize("text", [POINT_LINES.replace("tune=1.0", "tune=0.5"),
                                  POINT_LINES + "core_thd typical tune=1: ib1_ua=31.6, thd_pct=0.0531\n",
                                  POINT_LINES.replace("thd_pct=0.0531", "thd_pct=x"),
                                  POINT_LINES.replace("tune=0:", "tune=zero:"), ""])
def test_missing_doubled_or_garbled_point_fails(text):
    with pytest.raises((core.CoreError, core.crossings.CrossingError)):
        core.parse_points(text, "core_thd", ["typical"])


def test_thd_model_reads_the_specifications_drive(monkeypatch):
    # the model's drive is swing x the whole sink, not one unit's current
    import types
    seen = {}

    def fake_thd(op, s, swing, **kw):
        seen.update(kw)
        return {"thd_pct": 1.0}

    s = types.SimpleNamespace(bias_units=4)
    fig = {"ops": [{"i_bias_a": 2e-6}], "sizes": [s]}
    monkeypatch.setattr(core, "predict", lambda *a, **k: fig)
    monkeypatch.setattr(core.models, "integ_small_signal", lambda *a: {"gm_o": 1e-4, "c_in_f": 1e-12})
    monkeypatch.setattr(core.models, "h_dm", lambda ss, f: 0.5)
    monkeypatch.setattr(core.models, "thd_pct", fake_thd)
    spec = types.SimpleNamespace(swing=0.3)
    corner = types.SimpleNamespace(cap="typ", temp_c=27)
    out = core.thd_model(spec, corner, None, 0)
    assert seen["drive_a"] == pytest.approx(0.3 * 4 * 2e-6)
    assert out["ib1_ua"] == pytest.approx(8.0)


# BENCH-SIDE COPIES

def test_sink_copies_are_the_cells_devices(tmp_path):
    text = netlist.write_core_sink(tmp_path).read_text()
    ports, cells, insts = circuits.lpf3_core()
    devs = {m.name: m for m in cells["integ1"][1]}
    for side, label in (("P", "sink1p"), ("N", "sink1n")):
        m = devs[f"mb{side}"]
        assert f"E{label}g {label}_g 0 xdut.xinteg1.{m.g.lower()} 0 1" in text
        assert f"E{label}d {label}_d0 0 xdut.xinteg1.{m.d.lower()} 0 1" in text
        assert re.search(rf"^X{label} {label}_d {label}_g vss vss {m.model} w={m.w_um * m.nf:.4g}u "
                         rf"l={m.l_um:.4g}u ng={m.nf} m=1$", text, re.M)
    # the replicas of the pair wired to OUTP and OUTN: integ3's second pair
    out = {m.name: m for m in cells["integ3"][1]}
    assert insts[2].nodes.index("OUTP") == circuits.integ_ports(design_mod.core(design_mod.load(), "lpf3")
                                                                ["integ3"]).index("OUTP2")
    for side, label in (("P", "out3p"), ("N", "out3n")):
        m = out[f"mbo{side}2"]
        assert f"E{label}d {label}_d0 0 xdut.xinteg3.z{side.lower()}2 0 1" in text
        assert re.search(rf"^X{label} {label}_d {label}_g vss vss {m.model} w={m.w_um * m.nf:.4g}u ", text, re.M)


def test_missing_replica_reads_no_current():
    ports, cells, insts = circuits.lpf3_core()
    ports3, devs, caps = cells["integ3"]
    kept = [m for m in devs if circuits.device_kind(m.name) not in ("mbo", "mboc")]
    lines = netlist._output_replicas((ports3, kept, caps), insts[2])
    assert lines == ["* integ3 has no replica on OUTP2: its copy reads no current", "Vout3p out3p_d0 0 0",
                     "* integ3 has no replica on OUTN2: its copy reads no current", "Vout3n out3n_d0 0 0"]


def test_two_replicas_on_one_output_fail():
    ports, cells, insts = circuits.lpf3_core()
    ports3, devs, caps = cells["integ3"]
    extra = [m for m in devs if m.name == "mboP2"][0]
    with pytest.raises(ValueError, match="replicas on OUTP2"):
        netlist._output_replicas((ports3, devs + [extra], caps), insts[2])
