import math
import re

import pytest

from batlad import circuits, netlist, reference, tables
from batlad import design as design_mod
from batlad import spec as specfile
from batlad.__main__ import main as batlad_main


def entry(pair="pmos", k_fingers=4, size=1.0):
    unit = {"w_um": size, "l_um": size, "fingers": 1}
    return {"pair": pair, "diode": dict(unit), "degenerated": dict(unit, fingers=k_fingers),
            "triode": dict(unit), "mirror_diode": dict(unit), "mirror_copy": dict(unit)}


def devices(e):
    return circuits.reference({"reference": e}, "reference")[1]


# SQUARE-LAW DEVICES
# Every device a square-law MOS of VT 0.4 V and 100 uA/V^2 a square,
# without body effect or output conductance, and the triode an ideal 50 kOhm
# resistor: the beta multiplier then carries 2 / (beta R^2) (1 - 1/sqrt K)^2
# = 2 uA with K = 4, at an overdrive of 0.2 V on the diode.
VT_V = 0.4
BETA_A_V2 = 100e-6
R_OHM = 50e3
SMOOTH_V = 0.002          # subthreshold tail, so that no current is exactly zero


def square_law(table, mos, vgs, vds, vsb=0.0, beta=1.0):
    if mos.name.endswith("r"):
        return beta * vds / R_OHM
    b = beta * BETA_A_V2 * mos.nf * mos.w_um / mos.l_um
    vov = SMOOTH_V * math.log1p(math.exp((vgs - VT_V) / SMOOTH_V))
    if vds < vov:
        return b * (vov * vds - vds * vds / 2)
    return b / 2 * vov * vov


class Table:
    corner = "typical"
    grid = {"vgs_v": [0.0, 1.2]}


@pytest.fixture
def squared(monkeypatch):
    monkeypatch.setattr(reference, "current_a", square_law)


@pytest.mark.parametrize("pair", ["pmos", "nmos"])
def test_solver_by_hand_on_square_law(squared, pair):
    op = reference.solve(Table(), devices(entry(pair)))
    assert op["i_ref_a"] == pytest.approx(2e-6, rel=1e-4)
    assert op["ug"] == pytest.approx(VT_V + 0.2, abs=1e-4)
    # the mirror copies the degenerated branch into the diode one to one
    assert op["supply_a"] == pytest.approx(4e-6, rel=1e-4)
    # the triode drops I R = 0.1 V
    vs = op["vs_v"] if pair == "nmos" else 1.2 - op["vs_v"]
    assert vs == pytest.approx(0.1, abs=1e-5)


def test_solver_without_an_operating_point_fails(squared):
    # K = 1: the degenerated branch never carries more than the diode's
    with pytest.raises(reference.ReferenceModelError, match="0 operating points"):
        reference.solve(Table(), devices(entry(k_fingers=1)))


def constants(vt_mv_um=0.0, beta_pct_um=0.0):
    terms = {"vt": {"a": vt_mv_um, "sw": 0.0, "sl": 0.0}, "beta": {"a": beta_pct_um, "sw": 0.0, "sl": 0.0}}
    return {"nmos": terms, "pmos": terms}


# d ln I / d ln beta of each device on the square law: -2 diode, +1
# degenerated, +2 triode, -2 and +2 for the mirror's diode and copy; gm/ID
# 2/Vov: 10/V at 0.2 V, 20/V on the degenerated device at 0.1 V, 0 on the
# resistor. One unit of 1 um2 gets sigma/sqrt(2) of the pair constant, the
# degenerated device of 4 um2 half that.
def test_random_part_by_hand_beta(squared):
    s, parts = reference.sigma(Table(), devices(entry()), constants(beta_pct_um=math.sqrt(2)))
    assert s == pytest.approx(math.sqrt(4 + 0.25 + 4 + 4 + 4) / 100, rel=1e-3)
    assert parts["degenerated"]["beta"] == pytest.approx(0.005, rel=1e-3)
    assert parts["triode"]["beta"] == pytest.approx(0.02, rel=1e-3)


def test_random_part_by_hand_threshold(squared):
    s, parts = reference.sigma(Table(), devices(entry()), constants(vt_mv_um=math.sqrt(2)))
    assert s == pytest.approx(math.sqrt(4 + 1 + 0 + 4 + 4) / 100, rel=2e-3)
    assert parts["diode"]["gm_id"] == pytest.approx(10.0, rel=1e-3)
    assert parts["degenerated"]["gm_id"] == pytest.approx(20.0, rel=1e-3)


# ON THE TABLES

@pytest.fixture(scope="module")
def typical():
    return tables.load("typical")


def test_current_at_grid_points_is_the_tables(typical):
    m = devices(entry(size=2.0))[1]
    d = tables.device(typical, "pmos", 2.0, 2.0)
    for vds, vsb in ((0.3, 0.0), (0.45, 0.3), (0.05, 0.6)):
        got = reference.current_a(typical, m, 0.7, vds, vsb)
        assert got == pytest.approx(4 * d.id_a(0.7, vds, vsb), rel=1e-9)


def test_cubic_through_four_points_is_exact():
    xs, f = [0.0, 0.05, 0.1, 0.15], (lambda x: 2 - 3 * x + 5 * x ** 2 - 7 * x ** 3)
    assert reference._lagrange(xs, [f(x) for x in xs], 0.083) == pytest.approx(f(0.083), rel=1e-12)


def test_design_point_carries_one_current_in_each_branch(typical):
    devs = circuits.reference()[1]
    op = reference.solve(typical, devs)
    dev = reference.roles(devs)
    i = {part: reference.current_a(typical, dev[part], *op["biases"][part]) for part in dev}
    for part in ("degenerated", "mirror_diode"):
        assert i[part] == pytest.approx(op["i_ref_a"], rel=1e-6)
    assert i["mirror_copy"] == pytest.approx(op["i_diode_a"], rel=1e-6)
    assert 0.5e-6 < op["i_ref_a"] < 5e-6


# MODEL AGAINST NGSPICE

def fig(i_ref, supply):
    return {"i_ref_a": i_ref, "supply_a": supply}


def run(i_ref, supply):
    return {"i_ref": i_ref, "i_vdd": supply}


@pytest.mark.parametrize("ratio,ok", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_current_just_past_the_limit(ratio, ok):
    items = reference.judge(["typical"], {"typical": fig(ratio * 1e-6, 2e-6)}, {"typical": run(1e-6, 2e-6)})
    by = {it["name"]: it["pass"] for it in items}
    assert by == {"typical.i_ref_err_pct": ok, "typical.supply_err_pct": True}


@pytest.mark.parametrize("ratio,ok", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_supply_just_past_the_limit(ratio, ok):
    items = reference.judge(["typical"], {"typical": fig(1e-6, ratio * 2e-6)}, {"typical": run(1e-6, 2e-6)})
    assert [it["pass"] for it in items] == [True, ok]


def test_missing_corner_fails():
    model = {"typical": fig(1e-6, 2e-6), "slow_hot": fig(1e-6, 2e-6)}
    items = reference.judge(["typical", "slow_hot"], model, {"typical": run(1e-6, 2e-6)})
    bad = [it for it in items if not it["pass"]]
    assert [it["name"] for it in bad] == ["slow_hot.i_ref_err_pct", "slow_hot.supply_err_pct"]
    assert all(it["why"] == "no ngspice run" for it in bad)


def test_ngspice_error_fails():
    err = tables.TableError("ngspice failed in build/reference/check/typical (exit 1): Error: no such model")
    items = reference.judge(["typical"], {"typical": fig(1e-6, 2e-6)}, {"typical": err})
    assert not any(it["pass"] for it in items) and "no such model" in items[0]["why"]


def test_zero_current_state_fails():
    items = reference.judge(["typical"], {"typical": fig(1e-6, 2e-6)}, {"typical": run(0.0, 1e-12)})
    assert not any(it["pass"] for it in items)


NAMES = {"i_ref": "@n.xref.xmpr.nsg13_lv_pmos[ids]", "i_diode": "@n.xref.xmpd.nsg13_lv_pmos[ids]",
         "i_vdd": "i(vdd)", "vx": "v(x)", "vy": "v(y)", "vs": "v(xref.s)"}
GOOD = """@n.xref.xmpr.nsg13_lv_pmos[ids] = 1.557924e-06
@n.xref.xmpd.nsg13_lv_pmos[ids] = 1.611348e-06
i(vdd) = -3.16942e-06
v(x) = 5.046e-01
v(y) = 8.579e-01
v(xref.s) = 1.1177e+00
"""


def test_ngspice_output_read():
    got = reference.read_op(GOOD, NAMES)
    assert got["i_vdd"] == pytest.approx(3.16942e-06) and got["vy"] == pytest.approx(0.8579)


@pytest.mark.parametrize("text", [GOOD.replace("i(vdd) = -3.16942e-06", "i(vdd) = -3.1694z-06"),
                                  GOOD.replace("v(y) = 8.579e-01\n", ""),
                                  GOOD.replace("1.557924e-06", "nan"), ""])
def test_garbled_ngspice_output_fails(text):
    with pytest.raises(tables.TableError):
        reference.read_op(text, NAMES)


def test_command_exits_1_on_a_missing_corner(monkeypatch, capsys, tmp_path):
    spec = specfile.load("specs/lpf3.toml")
    model = {c: dict(fig(1e-6, 2e-6), sigma_rel=0.01) for c in spec.corners}
    measured = {c: dict(run(1e-6, 2e-6), i_diode=1e-6, vx=0.5, vy=0.8, vs=1.1) for c in spec.corners
                if c != "fast_hot"}
    monkeypatch.setattr(reference, "check", lambda spec, design: (model, measured))
    monkeypatch.setattr(reference, "BUILD", tmp_path)
    assert batlad_main(["reference", "check", "specs/lpf3.toml"]) == 1
    out = capsys.readouterr().out
    assert re.search(r"^fast_hot\.i_ref_err_pct = inf \(limit \+-5 %\) FAIL", out, re.M)
    assert re.search(r"^typical\.i_ref_err_pct = 0\.000 \(limit \+-5 %\) pass$", out, re.M)
    assert "8 of 10 items pass" in out


def test_command_with_a_garbled_design_fails(tmp_path, capsys):
    bad = tmp_path / "bad.json"
    bad.write_text('{"reference": {"pair": "pmos"}}')
    assert batlad_main(["reference", "check", "specs/lpf3.toml", "--design", str(bad)]) == 1
    assert "missing 'diode'" in capsys.readouterr().err


# CELL

def test_netlist_has_no_ideal_element(tmp_path):
    path = netlist.write_reference(tmp_path)
    lines = [ln for ln in path.read_text().splitlines() if ln and not ln.startswith("*")]
    assert lines[0] == ".subckt reference VDD VSS X Y" and lines[-1] == ".ends reference"
    body = lines[1:-1]
    assert len(body) == 5
    for ln in body:
        assert re.match(r"^X\S+ \S+ \S+ \S+ \S+ sg13_lv_(nmos|pmos) w=\S+ l=\S+ ng=\d+ m=1$", ln), ln


def test_reference_is_not_written_among_the_cells(tmp_path):
    netlist.write_all(tmp_path)
    assert [p.name for p in tmp_path.iterdir()] == ["integ.spice"]


def test_cell_nodes_of_the_pmos_pair():
    devs = {m.name: (m.d, m.g, m.s, m.b) for m in circuits.reference({"reference": entry()}, "reference")[1]}
    assert devs == {"mpd": ("Y", "Y", "VDD", "VDD"), "mpk": ("X", "Y", "S", "VDD"),
                    "mpr": ("S", "VSS", "VDD", "VDD"), "mnd": ("X", "X", "VSS", "VSS"),
                    "mnc": ("Y", "X", "VSS", "VSS")}


@pytest.mark.parametrize("change,match", [
    (lambda e: e.update(pair="nokit"), "pair"),
    (lambda e: e.pop("triode"), "missing 'triode'"),
    (lambda e: e["diode"].update(w_um=8.0025), "off the 5 nm grid"),
    (lambda e: e["mirror_copy"].update(fingers=0), "fingers"),
    (lambda e: e["degenerated"].update(l_um=-1.0), "not a positive number"),
])
def test_entry_errors(change, match):
    e = entry()
    change(e)
    with pytest.raises(design_mod.DesignError, match=match):
        circuits.reference({"reference": e}, "reference")
