import copy
import math
from pathlib import Path

import numpy as np
import pytest

from batlad import area, circuits, core, crossings, filtermodel, mismatch, models, netlist, tables
from batlad import design as design_mod
from batlad import spec as specfile
from batlad.layout import cells

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "design"
FIXTURE = ROOT / "tests" / "fixtures" / "pmos_k3_unit_output_ngspice.txt"
PLAIN = sorted(p.name for p in CASES.glob("*.json") if "unit_output" not in p.read_text())
LINE_CASE = "pmos_k1p5_unit_output.json"
SIM_CASE = "pmos_k3_unit_output.json"
DB = 20 / math.log(10)

# LIMITS of the model against the fixture's ngspice figures. A factor of 2
# in gm_o or in the copies' current moves fu or the DC error by 50 % or
# more, and the copy sized as the main unit moves mo's margin by 26 mV.
FU_PCT = 10.0
DC_ERROR_PCT = 10.0
MARGIN_MV = 10.0
AOUT_PCT = 10.0
THD_RATIO = 1.5


def load(name):
    return design_mod.load(CASES / name)


def with_output(d, size, name="integ"):
    d = copy.deepcopy(d)
    d[name]["unit_output"] = size
    return d


def without_output(d, name="integ"):
    d = copy.deepcopy(d)
    d[name].pop("unit_output", None)
    return d


def main_size(d, name="integ"):
    return dict(d[name]["unit_main"])


def lines_of(d, name="integ"):
    return netlist.subckt("integ", *circuits.integ(d, name)).splitlines()


def params(line):
    return dict(p.split("=") for p in line.split() if "=" in p)


# DESIGN KEY

@pytest.mark.parametrize("case", PLAIN + ["design:integ", "design:integ_nmos"])
def test_absent_key_is_the_main_unit(case):
    d, name = (design_mod.load(), case.split(":")[1]) if case.startswith("design:") else (load(case), "integ")
    explicit = with_output(d, main_size(d, name), name)
    assert lines_of(d, name) == lines_of(explicit, name)
    e = design_mod.integ(d, name)
    assert design_mod.unit_output(e) == (e["unit_main"]["w_um"], e["unit_main"]["l_um"])


def test_committed_netlists_are_the_fresh_ones(tmp_path):
    # the design file has no unit_output, and its cells stay byte-identical
    assert "unit_output" not in (ROOT / "design" / "lpf3.json").read_text()
    netlist.write_all(tmp_path, design_mod.load(), "integ", core="lpf3")
    for cell in ("integ.spice", "lpf3_core.spice"):
        assert (tmp_path / cell).read_text() == (ROOT / "cells" / cell).read_text(), cell


def test_core_with_explicit_main_size_writes_the_same_core(tmp_path):
    d = design_mod.load()
    explicit = copy.deepcopy(d)
    for e in explicit["lpf3"]["integrators"]:
        e["unit_output"] = dict(e["unit_main"])
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    a, b = netlist.write_core(tmp_path / "a", d), netlist.write_core(tmp_path / "b", explicit)
    assert a.read_text() == b.read_text()


@pytest.mark.parametrize("case", [LINE_CASE, SIM_CASE])
def test_distinct_key_changes_only_the_output_copies(case):
    d = load(case)
    e = design_mod.integ(d)
    size = e["unit_output"]
    assert (size["w_um"], size["l_um"]) != (e["unit_main"]["w_um"], e["unit_main"]["l_um"])
    new, old = lines_of(d), lines_of(without_output(d))
    assert len(new) == len(old)
    changed = [(a, b) for a, b in zip(new, old) if a != b]
    assert len(changed) == 2 * e["outputs"]
    for a, b in changed:
        name = a.split()[0]
        assert name.startswith("Xmo") and not name.startswith("Xmoc"), a
        assert a.split()[:6] == b.split()[:6]
        p = params(a)
        assert float(p["w"][:-1]) == pytest.approx(size["w_um"] * e["output_units"])
        assert float(p["l"][:-1]) == pytest.approx(size["l_um"])
        assert p["ng"] == params(b)["ng"] == str(e["output_units"])


def test_halved_copies_on_the_grid():
    # the layout case: half the main unit's W, its L, on the 5 nm grid
    for case in (LINE_CASE, SIM_CASE):
        e = design_mod.integ(load(case))
        assert e["unit_output"]["w_um"] == e["unit_main"]["w_um"] / 2
        assert e["unit_output"]["l_um"] == e["unit_main"]["l_um"]
        for v in e["unit_output"].values():
            assert round(v * 1000) % 5 == 0 and abs(v * 1000 - round(v * 1000)) < 1e-9


@pytest.mark.parametrize("value,match", [
    ("2u", r"integ\.unit_output: missing 'w_um'"),
    ({"w_um": -2.0, "l_um": 0.5}, r"integ\.unit_output\.w_um: not a positive number"),
    ({"w_um": 2.0, "l_um": 0}, r"integ\.unit_output\.l_um: not a positive number"),
    ({"w_um": 0.0, "l_um": 0.5}, r"integ\.unit_output\.w_um: not a positive number"),
    ({"w_um": 2.0}, r"integ\.unit_output: missing 'l_um'"),
    ({"w_um": "2", "l_um": 0.5}, r"integ\.unit_output\.w_um: not a positive number"),
    ({"w_um": math.nan, "l_um": 0.5}, r"integ\.unit_output\.w_um: not a positive number"),
    ({"w_um": True, "l_um": 0.5}, r"integ\.unit_output\.w_um: not a positive number"),
])
def test_garbled_key_fails_naming_it(value, match):
    d = with_output(load("pmos_k3.json"), value)
    with pytest.raises(design_mod.DesignError, match=match):
        design_mod.integ(d)
    with pytest.raises(design_mod.DesignError, match=match):
        circuits.integ(d)
    with pytest.raises(design_mod.DesignError, match=match):
        models.IntegSizes.from_design(d)


def test_garbled_key_in_the_core_fails_naming_the_integrator():
    d = copy.deepcopy(design_mod.load())
    d["lpf3"]["integrators"][1]["unit_output"] = {"w_um": -1.0, "l_um": 0.33}
    with pytest.raises(design_mod.DesignError, match=r"integ2\.unit_output\.w_um"):
        design_mod.core(d)


def test_off_grid_key_refused_by_the_layout_as_the_other_units():
    # the design entry and the netlist take any size, as the sizer passes
    # sizes off the grid; the layout refuses them (the same for unit_main)
    d = with_output(load("pmos_k3.json"), {"w_um": 2.0013, "l_um": 0.5})
    assert design_mod.integ(d)["unit_output"]["w_um"] == 2.0013
    assert any(ln.startswith("XmoP ") and "w=2.001u" in ln for ln in lines_of(d))
    import klayout.db as db
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        cells.build_integ(db.Layout(), d)
    main_off = copy.deepcopy(load("pmos_k3.json"))
    main_off["integ"]["unit_main"]["w_um"] = 4.0013
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        cells.build_integ(db.Layout(), main_off)


def test_area_model_sees_the_key():
    # a finger's W sets its height, under the row's tallest device here, so
    # the halved copies leave the bounding box as it is; a longer L widens
    # the PMOS row by the copies' fingers (the routing tracks follow the
    # new placement, so the area moves too)
    d = load(LINE_CASE)
    plain = without_output(d)
    explicit = with_output(plain, main_size(d))["integ"]
    assert area.integ_parts(explicit) == area.integ_parts(plain["integ"])
    assert area.integ_parts(d["integ"])["pmos_row_um"] == area.integ_parts(plain["integ"])["pmos_row_um"]
    long_l = with_output(plain, {"w_um": 2.0, "l_um": 2.0})["integ"]
    wider, base = area.integ_parts(long_l), area.integ_parts(plain["integ"])
    assert wider["pmos_row_um"] > base["pmos_row_um"]
    assert wider["nmos_row_um"] == base["nmos_row_um"]
    assert wider["area_um2"] != base["area_um2"]


# MODEL: DEFAULT

@pytest.fixture(scope="module")
def typical():
    return tables.load("typical")


@pytest.fixture(scope="module")
def spec():
    return specfile.load(ROOT / "specs" / "lpf3.toml")


def predict(table, spec, d, name="integ"):
    sizes = models.IntegSizes.from_design(d, name=name)
    c = spec.corners["typical"]
    return models.predict_integ(table, sizes, c.cap, spec.vdd, spec.swing), sizes


@pytest.mark.parametrize("name", ["integ", "integ_nmos"])
def test_explicit_main_size_gives_the_same_figures(typical, spec, name):
    d = design_mod.load()
    explicit = with_output(d, main_size(d, name), name)
    a, sa = predict(typical, spec, d, name)
    b, sb = predict(typical, spec, explicit, name)
    assert sa.unit_output is None and sb.unit_output == sa.unit_main
    assert a == b
    assert a["iout_dc_ua"] == 0.0
    op_a, op_b = models.integ_op(typical, sa), models.integ_op(typical, sb)
    for key in ("power_w", "iout_dc_a", "output_error_a", "i_out_a", "gm_o", "margins_mv"):
        assert op_a[key] == op_b[key], key
    constants = mismatch.load_constants()
    assert models.mismatch_entry(op_a, sa, constants, spec.vdd) == models.mismatch_entry(op_b, sb, constants,
                                                                                         spec.vdd)
    assert models.integ_noise_a2hz(op_a, sa) == models.integ_noise_a2hz(op_b, sb)


def test_core_with_explicit_main_size_gives_the_same_figures(spec):
    d = design_mod.load()
    explicit = copy.deepcopy(d)
    for e in explicit["lpf3"]["integrators"]:
        e["unit_output"] = dict(e["unit_main"])
    constants = mismatch.load_constants()
    c = spec.corners["typical"]
    a, b = core.predict(spec, c, d, 0), core.predict(spec, c, explicit, 0)
    for key in ("gain_db", "f3db_mhz", "atten3x_db", "peaking_db", "power_mw", "taus", "a0s", "margins_mv"):
        assert a[key] == b[key], key
    assert a["dc_shifts"] == b["dc_shifts"] == [0.0, 0.0, 0.0]
    assert core.sigmas(a, constants, spec.vdd) == core.sigmas(b, constants, spec.vdd)


# MODEL: HALVED OUTPUT COPIES

def halved(d, name="integ"):
    size = main_size(d, name)
    return with_output(d, {"w_um": size["w_um"] / 2, "l_um": size["l_um"]}, name)


@pytest.mark.parametrize("case", [SIM_CASE, "nmos_k3.json"])
def test_halved_copies_carry_about_half(typical, spec, case):
    d = load(case) if "unit_output" in (CASES / case).read_text() else halved(load(case))
    plain = without_output(d)
    s, s0 = models.IntegSizes.from_design(d), models.IntegSizes.from_design(plain)
    op, op0 = models.integ_op(typical, s, spec.vdd), models.integ_op(typical, s0, spec.vdd)
    bias = s.output_units * op["i_main_a"]

    # the copy carries about half, the replica as before
    assert 0.4 < op["i_copy_a"] / op["i_main_a"] < 0.6
    assert op["i_replica_a"] == op0["i_replica_a"]
    assert 0.4 < op["output_error_a"] / bias < 0.6

    # int_cm reads the current driven out of the cell: the copies drive in
    # the PMOS form, the replicas in the NMOS form
    sense = -1 if s.signal == "pmos" else 1
    assert op["iout_dc_a"] == pytest.approx(sense * op["output_error_a"], rel=1e-12)
    assert op0["iout_dc_a"] == 0.0

    # gm_o and mo's gate capacitance follow the smaller copy
    assert 0.4 < op["gm_o"] / op0["gm_o"] < 0.7
    assert op["ops"]["mo"]["cgg"] < 0.6 * op0["ops"]["mo"]["cgg"]
    assert op["margins_mv"]["mo"] != op["margins_mv"]["mm"]
    assert op["margins_mv"]["mm"] == op0["margins_mv"]["mm"]

    # the supply feeds the copies in the PMOS form, the replicas in the NMOS
    drop = 2 * s.outputs * op["output_error_a"] * spec.vdd if s.signal == "pmos" else 0.0
    assert op0["power_w"] - op["power_w"] == pytest.approx(drop, rel=1e-6, abs=1e-15)


def test_output_margins_use_the_copy(typical, spec):
    d = load(SIM_CASE)
    s = models.IntegSizes.from_design(d)
    op = models.integ_op(typical, s, spec.vdd)
    # with the drain at its own node the margins are the op's
    out = models.output_margins(op, s, op["u_in"], spec.vdd)
    assert out["mo"] == pytest.approx(op["margins_mv"]["mo"], abs=0.01)
    assert out["moc"] == pytest.approx(op["margins_mv"]["moc"], abs=0.01)


def test_output_line_of_the_copy(typical, spec):
    d = load(SIM_CASE)
    s = models.IntegSizes.from_design(d)
    op = models.integ_op(typical, s, spec.vdd)
    line = models._output_line(op, models.THD_SPAN_V)
    assert float(line(op["u_in"])) == pytest.approx(op["i_copy_a"], rel=1e-6)
    assert float(line(op["u_in"], 1)) * s.output_units == pytest.approx(op["gm_o"], rel=0.02)


# MODEL AGAINST NGSPICE

def fixture_figures():
    text = FIXTURE.read_text()
    out = {}
    for bench in ("int_op", "int_ac", "int_cm", "int_thd"):
        lines = [ln for ln in text.splitlines() if ln.startswith(f"{bench} typical")]
        assert len(lines) == 1, f"{FIXTURE.name}: {len(lines)} lines of {bench}"
        out[bench] = crossings.parse_sim(lines[0], bench, "typical")
    return out


def test_fixture_garbled_line_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_sim("int_op typical ibias=10u: sat_mo_mv=nan", "int_op", "typical")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_sim("int_op typical ibias=10u: sat_mo_mv", "int_op", "typical")


def test_model_against_ngspice_at_one_point(typical, spec):
    sim = fixture_figures()
    d = load(SIM_CASE)
    assert design_mod.integ(d)["ibias_ua"] == 10.0            # the fixture's ibias=10u
    sizes = models.IntegSizes.from_design(d)
    c = spec.corners["typical"]
    fig = models.predict_integ(typical, sizes, c.cap, spec.vdd, spec.swing, 25e6)

    assert fig["sat_mo_mv"] - sim["int_op"]["sat_mo_mv"] == pytest.approx(0, abs=MARGIN_MV)
    assert fig["sat_moc_mv"] - sim["int_op"]["sat_moc_mv"] == pytest.approx(0, abs=MARGIN_MV)
    assert fig["fu_mhz"] == pytest.approx(sim["int_ac"]["fu_mhz"], rel=FU_PCT / 100)
    assert sim["int_cm"]["iout_dc_ua"] < 0
    assert fig["iout_dc_ua"] == pytest.approx(sim["int_cm"]["iout_dc_ua"], rel=DC_ERROR_PCT / 100)
    assert fig["aout_ua"] == pytest.approx(sim["int_thd"]["aout_ua"], rel=AOUT_PCT / 100)
    assert 1 / THD_RATIO < fig["thd_pct"] / sim["int_thd"]["thd_pct"] < THD_RATIO

    # copies taken of the main unit's size miss by far more than the limits
    plain = models.predict_integ(typical, models.IntegSizes.from_design(without_output(d)), c.cap, spec.vdd,
                                 None)
    assert abs(plain["sat_mo_mv"] - sim["int_op"]["sat_mo_mv"]) > 2 * MARGIN_MV
    assert plain["fu_mhz"] / sim["int_ac"]["fu_mhz"] > 1 + 5 * FU_PCT / 100
    assert plain["iout_dc_ua"] == 0.0


# FILTER MODEL

def unit(main=3, nf=1, out=2, **kw):
    return filtermodel.mismatch_units(main, nf, out, 10.0, 0.7, 0.0, 0.0, 12.0, 0.0, 0.0, 0.0, **kw)


def ladder_units(**kw):
    # ends lossy (k_f = main - out), the middle lossless
    return [unit(3, 1, 2, **kw), unit(3, 3, 2, **kw), unit(3, 1, 2, **kw)]


def test_output_dc_shifts_by_hand():
    # M = [[4, 2, 0], [2, 6, 2], [0, 2, 4]] unit currents; integ1's pair
    # feeds node 2: 4 z1 + 2 z2 = 0, 2 z2 + 4 z3 = 0, 2 z1 + 6 z2 + 2 z3 = 1
    z = filtermodel.output_dc_shifts(ladder_units(), [1e-6] * 3, [1e-6, 0.0, 0.0])
    assert z == pytest.approx([-0.125, 0.25, -0.125], rel=1e-12)
    # each column scaled by its gate's unit current: 8 z1 + 2 z2 = 0 gives
    # z1 = -z2 / 4, the rest as before
    z = filtermodel.output_dc_shifts(ladder_units(), [2e-6, 1e-6, 1e-6], [1e-6, 0.0, 0.0])
    assert z == pytest.approx([-0.0625, 0.25, -0.125], rel=1e-12)
    # the last integrator's second pair feeds the filter output, not a node
    z = filtermodel.output_dc_shifts(ladder_units(), [1e-6] * 3, [0.0, 0.0, 1e-6])
    assert z == pytest.approx(np.linalg.solve([[4, 2, 0], [2, 6, 2], [0, 2, 4]], [0, 1, 0]), rel=1e-12)
    assert list(filtermodel.output_dc_shifts(ladder_units(), [1e-6] * 3, [0.0] * 3)) == [0.0] * 3


@pytest.mark.parametrize("sign", [1, -1])
def test_output_dc_shift_sense(sign):
    # more replica than copy current raises the fed node's units, less lowers them
    z = filtermodel.output_dc_shifts(ladder_units(), [1e-6] * 3, [0.0, sign * 1e-7, 0.0])
    assert sign * z[0] > 0 and sign * z[2] > 0


def test_cm_balance_takes_the_copies_gm():
    # copies at half the current and the main unit's gm/ID: q = 0.5
    m = filtermodel.cm_balance(ladder_units(current_output=0.5))
    assert m == pytest.approx(np.array([[4.0, 1.0, 0.0], [1.0, 6.0, 1.0], [0.0, 1.0, 4.0]]))
    m = filtermodel.cm_balance(ladder_units(current_output=0.5, gm_id_output=20.0))
    assert m == pytest.approx(np.array([[4.0, 2.0, 0.0], [2.0, 6.0, 2.0], [0.0, 2.0, 4.0]]))


@pytest.mark.parametrize("call,match", [
    (lambda: filtermodel.output_dc_shifts(ladder_units(), [1e-6] * 3, [0.0, 0.0]), "error_a"),
    (lambda: filtermodel.output_dc_shifts(ladder_units(), [1e-6] * 3, [0.0, math.nan, 0.0]), r"error_a\[2\]"),
    (lambda: filtermodel.output_dc_shifts(ladder_units(), [1e-6] * 3, "0"), "error_a"),
    (lambda: filtermodel.output_dc_shifts(ladder_units(), [1e-6, 0.0, 1e-6], [0.0] * 3), r"i_main_a\[2\]"),
    (lambda: unit(kappa_output=0.0), "kappa_output"),
    (lambda: unit(svt_output_v=-1e-3), "svt_output_v"),
    (lambda: unit(sbeta_output=1.0), "sbeta_output"),
    (lambda: unit(current_output=0.0), "current_output"),
    (lambda: unit(gm_id_output=True), "gm_id_output"),
])
def test_garbled_output_figures_fail(call, match):
    with pytest.raises(filtermodel.ModelError, match=match):
        call()


def test_output_figures_default_to_the_main_units():
    a = filtermodel.mismatch_units(3, 1, 2, 10.0, 0.7, 1e-3, 0.01, 12.0, 2e-3, 0.02, 0.03)
    b = filtermodel.mismatch_units(3, 1, 2, 10.0, 0.7, 1e-3, 0.01, 12.0, 2e-3, 0.02, 0.03, gm_id_output=10.0,
                                   kappa_output=0.7, svt_output_v=1e-3, sbeta_output=0.01, current_output=1.0)
    assert a == b


@pytest.mark.parametrize("current", [1.0, 0.5])
def test_lone_gain_sigma_of_the_copy_alone_by_hand(current):
    # only the copy's beta spreads: its 2 n_o = 2 fingers move ln H by
    # sbeta_o / sqrt(2), whatever the copy's current
    sbeta = 0.01
    u = filtermodel.mismatch_units(3, 1, 1, 10.0, 0.7, 0.0, 0.0, 12.0, 0.0, 0.0, 0.0, sbeta_output=sbeta,
                                   current_output=current)
    got = filtermodel.gain_sigmas([1e-8], [u])
    assert got["gain_db"] == pytest.approx(DB * sbeta / math.sqrt(2), rel=1e-4)


def test_offset_of_an_output_pair_by_hand():
    # the copy's error over its own current, the replica's over the bias
    terms = filtermodel.offset_terms([3.0], [0.02], [0.01], [10e-6], sigma_output=[0.03], io_a=[5e-6])
    pair = [t for t in terms if t[2] == "output pair"]
    assert pair[0][3] == pytest.approx(math.hypot(5e-6 * 0.03, 10e-6 * 0.01), rel=1e-12)
    plain = filtermodel.offset_terms([3.0], [0.02], [0.01], [10e-6])
    assert [t for t in plain if t[2] == "output pair"][0][3] == pytest.approx(10e-6 * math.hypot(0.02, 0.01))


# FILTER NODE

SIZES = models.IntegSizes(main_units=3, feedback_units=1, bias_units=4, output_units=2, outputs=2, ibias_a=1e-5,
                          unit_main=(4.0, 0.5), unit_cascode=(16.0, 0.3), unit_bias=(4.0, 2.0),
                          vb_triode=(0.8, 0.3), cint=(20.0, 20.0))


def small_signal(gm_o):
    return {"gm_o": gm_o, "gm_m": 1e-4, "g_dm": 2e-4 + 1e-6, "c_in_f": 1e-12, "fp_hz": 1e9}


def test_lossy_end_termination_by_hand():
    # copies of the main unit's gm: the termination is the 2 uncancelled
    # main units, the extra loss 1 uS; copies of half: 1 gm_o more loss
    tau, a0, _ = models.in_filter(small_signal(2e-4), SIZES, 0.0, 0.0)
    assert tau == pytest.approx(5e-9) and a0 == pytest.approx(200.0)
    tau, a0, _ = models.in_filter(small_signal(1e-4), SIZES, 0.0, 0.0)
    assert tau == pytest.approx(1e-8) and a0 == pytest.approx(1e-4 / 1.01e-4)


def test_copies_stronger_than_the_termination_fail():
    with pytest.raises(models.ModelError, match="termination"):
        models.in_filter(small_signal(2.1e-4), SIZES, 0.0, 0.0)


def test_shifted_by_hand():
    entry = unit(gm_id_output=12.0, kappa_output=0.9)
    ss = small_signal(2e-4)
    out = models.shifted(ss, SIZES, entry, 0.1)
    assert out["gm_o"] == pytest.approx(2e-4 * (1 + 0.9 * 1.2 * 0.1))
    assert out["gm_m"] == pytest.approx(1e-4 * 1.07)
    assert out["g_dm"] == pytest.approx(2e-4 + 1e-6 + 2 * 1e-4 * 0.07)
    assert models.shifted(ss, SIZES, entry, 0.0) == ss


def test_core_with_halved_copies_moves_its_nodes(spec):
    d = copy.deepcopy(design_mod.load())
    for e in d["lpf3"]["integrators"]:
        e["unit_output"] = {"w_um": e["unit_main"]["w_um"] / 2, "l_um": e["unit_main"]["l_um"]}
    c = spec.corners["typical"]
    fig, base = core.predict(spec, c, d, 0), core.predict(spec, c, design_mod.load(), 0)
    # every node takes the weaker copies' shortfall: its units carry more
    assert all(z > 0.05 for z in fig["dc_shifts"])
    entries = [models.balance_entry(op, s) for op, s in zip(fig["ops"], fig["sizes"])]
    want = filtermodel.output_dc_shifts(entries, [op["i_main_a"] for op in fig["ops"]],
                                        [op["output_error_a"] for op in fig["ops"]])
    assert fig["dc_shifts"] == pytest.approx(list(want), rel=1e-12)
    # the lossy ends keep their main units' loss against weaker copies
    assert fig["a0s"][0] < 0.1 * base["a0s"][0]
    assert fig["f3db_mhz"] < base["f3db_mhz"]


# FILTER CORE AGAINST NGSPICE
# The core's own limits for gain and cut-off; the new figures tighter: a
# power that leaves out what the nodes draw back reads 7-10 % low, a node
# left at its lone level 6-15 mV off, an output current that leaves out its
# node's shift 22 % off, each well past these.

CORE_CASE = ROOT / "tests" / "cases" / "core" / "lpf3_unit_output.json"
CORE_FIXTURE = ROOT / "tests" / "fixtures" / "lpf3_unit_output_core_ngspice.txt"
CORE_F3DB_PCT = 10.0
CORE_ATTEN_DB = 1.0
CORE_POWER_PCT = 5.0
CORE_IOUT_PCT = 10.0
NODE_MV = 2.0


def core_fixture(tune):
    text = CORE_FIXTURE.read_text()
    out = {}
    for bench in ("core_op", "core_ac"):
        lines = [ln for ln in text.splitlines() if ln.startswith(f"{bench} typical tune={tune:.1f}:")]
        assert len(lines) == 1, f"{CORE_FIXTURE.name}: {len(lines)} lines of {bench} at tune {tune}"
        out[bench] = crossings.parse_sim(lines[0], bench, "typical")
    return out


@pytest.mark.parametrize("tune", [0, 1])
def test_core_model_against_ngspice(spec, tune):
    sim = core_fixture(tune)
    ac, op = sim["core_ac"], sim["core_op"]
    d = design_mod.load(CORE_CASE)
    assert all("unit_output" in e for e in d["lpf3"]["integrators"])
    fig = core.predict(spec, spec.corners["typical"], d, tune)

    assert fig["gain_db"] - ac["gain_db"] == pytest.approx(0, abs=core.GAIN_DB)
    assert fig["f3db_mhz"] == pytest.approx(ac["f3db_mhz"], rel=CORE_F3DB_PCT / 100)
    assert fig["atten3x_db"] - ac["atten3x_db"] == pytest.approx(0, abs=CORE_ATTEN_DB)
    assert fig["peaking_db"] - ac["peaking_db"] == pytest.approx(0, abs=core.PEAKING_DB)
    assert fig["power_mw"] == pytest.approx(ac["power_mw"], rel=CORE_POWER_PCT / 100)
    assert ac["iout_dc_ua"] < 0
    assert fig["iout_dc_ua"] == pytest.approx(ac["iout_dc_ua"], rel=CORE_IOUT_PCT / 100)
    for i, v in enumerate(fig["v_nodes_v"], 1):
        assert 1e3 * (v - op[f"v_n{i}_v"]) == pytest.approx(0, abs=NODE_MV), i
    for kind, m in fig["margins_mv"].items():
        assert m - op[f"sat_{kind}_mv"] == pytest.approx(0, abs=MARGIN_MV), kind

    # the same model without the nodes' balance misses each of them
    ops = fig["ops"]
    lone = sum(o["power_w"] for o in ops) * 1e3
    assert abs(lone / ac["power_mw"] - 1) > CORE_POWER_PCT / 100
    assert abs(ops[-1]["iout_dc_a"] * 1e6 / ac["iout_dc_ua"] - 1) > CORE_IOUT_PCT / 100
    assert all(abs(1e3 * (o["vin_v"] - op[f"v_n{i}_v"])) > 2 * NODE_MV for i, o in enumerate(ops, 1))


# MARGINS AT A MOVED NODE

@pytest.mark.parametrize("case", ["pmos_k3.json", "nmos_k3.json", "pmos_k3_uncascoded.json", SIM_CASE])
def test_node_margins_at_own_node_are_the_cells(typical, spec, case):
    s = models.IntegSizes.from_design(load(case))
    op = models.integ_op(typical, s, spec.vdd)
    got = models.node_margins(op, s, op["u_in"], spec.vdd)
    assert got == {k: op["margins_mv"][k] for k in got}
    assert set(got) == {"mm", "mf", "mc", "mfc", "mb"} | ({"mbc"} if s.cascoded else set())


@pytest.mark.parametrize("moved", [0, 2])
def test_core_margins_take_the_least_node_in_either_order(spec, moved):
    fig = core.predict(spec, spec.corners["typical"], design_mod.load(), 0)
    ops, sizes = fig["ops"], fig["sizes"]
    nodes = [op["u_in"] for op in ops]
    nodes[moved] += 0.02                      # more gate drive: a thinner main device
    own = [models.node_margins(op, s, u, spec.vdd) for op, s, u in zip(ops, sizes, nodes)]
    got = core.core_margins(ops, sizes, spec.vdd, nodes)
    assert got["mm"] == min(o["mm"] for o in own) == own[moved]["mm"]
    assert own[moved]["mm"] < own[2 - moved]["mm"]
    # the copies judged with their gates at the moved node
    sent = [models.output_margins(ops[j], sizes[j], nodes[i if i < 3 else 0], spec.vdd, nodes[j])["mo"]
            for j, i in filtermodel.output_copies(3)]
    assert got["mo"] == min(sent)
