import json
import math
import os

import pytest

from batlad import area, models, sizer
from batlad import design as design_mod
from batlad import spec as specfile
from batlad.__main__ import main as batlad_main

CASES = "tests/cases/size"
# The search's workers spread over the cores this process may use, up to 8
# (each loads the tables); the candidates are mapped in order, so the result
# does not depend on the count (power_tiny with --best wrote the same design
# with 2 and with 8 workers, 2026-12-24).
WORKERS = str(min(8, len(os.sched_getaffinity(0))))
QUICK = ["--popsize", "4", "--generations", "3", "--form", "nmos", "--k", "2", "--workers", WORKERS]
# the infeasible cases fail at any budget: one candidate a variable, one
# generation
TINY = ["--popsize", "1", "--generations", "1", "--form", "nmos", "--k", "2", "--workers", WORKERS]


def run(capsys, spec, out, report_dir, *more, budget=TINY):
    code = batlad_main(["size", spec, *budget, "--out", str(out), "--report-dir", str(report_dir), *more])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# WHOLE RUNS

def test_narrow_case_writes_a_design_and_its_report(capsys, tmp_path):
    out = tmp_path / "narrow.json"
    code, stdout, err = run(capsys, f"{CASES}/narrow.toml", out, tmp_path, budget=QUICK)
    assert code == 0, err
    design = json.loads(out.read_text())
    assert "batlad.sizer" in design["_about"] and "narrow.toml" in design["_about"]
    assert design["integ"]["main_units"] == 3 and design["integ"]["feedback"] == "lossless"
    assert len(design["lpf3"]["integrators"]) == 3
    report = (tmp_path / "narrow.md").read_text()
    assert "a design that meets every constraint" in report and "## Area" in report

    # entries in the design file's format, each integrator in its own shape
    entries = design["lpf3"]["integrators"]
    shapes = [(e["signal"], e["output_units"], e["outputs"], e["feedback"]) for e in entries]
    assert shapes == [("nmos", 1, 1, "lossy"), ("nmos", 1, 2, "lossless"), ("nmos", 1, 2, "lossy")]
    assert all(design_mod.bias_cascoded(e) for e in entries) and "missed" not in design
    assert "## Best point of each form and k" in report and "## Matching at the tune ends" in report
    assert "| typical | " in report.split("## Saturation window")[1]
    main = design["lpf3"]["main_units"]
    checked = [design_mod.integ({"e": e}, "e") for e in entries]
    assert [design_mod.feedback_units(e) for e in checked] == [main - 1, main, main - 1]
    design_mod.integ(design, "integ")

    # the area table measures those very entries
    for i, e in enumerate(entries, 1):
        assert f"| integ{i} | {area.integ_parts(e)['area_um2']:.1f} |" in report


def test_the_same_search_writes_the_same_file_twice(capsys, tmp_path):
    # the best point of an infeasible case, written with --best: the same
    # spec and tables give the same bytes
    out = tmp_path / "power_tiny.json"
    files = []
    for _ in range(2):
        code, _, _ = run(capsys, f"{CASES}/power_tiny.toml", out, tmp_path, "--best")
        assert code == 1
        files.append(out.read_bytes())
        out.unlink()
    assert files[0] == files[1] and b"missed" in files[0]


# A range too wide for one tuning map shows as saturation missed at the tune
# ends: the bias reaches both cut-offs only outside the window.
@pytest.mark.parametrize("case,binding", [("power_tiny", "power_mw"), ("range_wide", "sat_")])
def test_infeasible_case_fails_and_writes_no_design(capsys, tmp_path, case, binding):
    out = tmp_path / f"{case}.json"
    code, stdout, err = run(capsys, f"{CASES}/{case}.toml", out, tmp_path)
    assert code == 1
    assert "no design meets" in err and "nothing written" in err
    assert binding in err
    assert "best point:" in err
    assert not out.exists()


def test_best_point_written_with_its_misses(capsys, tmp_path):
    # an infeasible case with --best: the design file holds the best point
    # and each missed constraint, the entries it does not size are kept,
    # and the command still fails
    out = tmp_path / "power_tiny.json"
    kept = {"integ_nmos": {"signal": "nmos"}, "reference": {"pair": "pmos"}}
    out.write_text(json.dumps(dict(kept, integ={"signal": "pmos"})))
    code, stdout, err = run(capsys, f"{CASES}/power_tiny.toml", out, tmp_path, "--best")
    assert code == 1
    design = json.loads(out.read_text())
    assert design["missed"] and all(set(m) == {"constraint", "predicted", "limit", "sense", "unit", "row"}
                                    for m in design["missed"])
    assert any(m["constraint"].endswith("power_mw") for m in design["missed"])
    assert any(m["constraint"] in err for m in design["missed"]) and "best point is written" in err
    assert design["integ_nmos"] == kept["integ_nmos"] and design["reference"] == kept["reference"]
    assert design["integ"]["signal"] == "nmos" and "Kept as they were" in design["_about"]
    design_mod.integ(design, "integ")


def test_without_best_an_infeasible_case_leaves_the_file(capsys, tmp_path):
    out = tmp_path / "power_tiny.json"
    out.write_text('{"integ_nmos": {}}')
    code, _, _ = run(capsys, f"{CASES}/power_tiny.toml", out, tmp_path)
    assert code == 1 and out.read_text() == '{"integ_nmos": {}}'


def test_order_one_fails_before_the_search(capsys, tmp_path):
    out = tmp_path / "order_one.json"
    code, _, err = run(capsys, f"{CASES}/order_one.toml", out, tmp_path)
    assert code == 1
    assert "loss of 2 output copies" in err and "lossless or lossy" in err
    assert not out.exists() and not (tmp_path / "order_one.md").exists()


def test_missing_spec_fails(capsys, tmp_path):
    code, _, err = run(capsys, f"{CASES}/none.toml", tmp_path / "x.json", tmp_path)
    assert code == 1 and "none.toml" in err


# PARTS

def test_limits_read_from_the_spec(tmp_path):
    spec = specfile.load(f"{CASES}/narrow.toml")
    lim = sizer.row_limits(spec)
    assert lim["power.max"] == 2.0 and lim["dc_gain.min"] == -8.0 and lim["f3db_high.min"] == 28


def test_limits_without_a_row_fail(tmp_path):
    spec = specfile.load(f"{CASES}/narrow.toml")
    text = open(spec.limits).read().replace('name = "thd"', 'name = "thd_other"')
    bad = tmp_path / "bad.limits.toml"
    bad.write_text(text)
    object.__setattr__(spec, "limits", bad)
    with pytest.raises(sizer.SizeError, match="no thd row"):
        sizer.row_limits(spec)


def test_garbled_limits_fail(tmp_path):
    spec = specfile.load(f"{CASES}/narrow.toml")
    bad = tmp_path / "bad.limits.toml"
    bad.write_text("[[spec]\nname = ")
    object.__setattr__(spec, "limits", bad)
    with pytest.raises(sizer.SizeError, match="cannot read"):
        sizer.row_limits(spec)


@pytest.mark.parametrize("sense,value,limit,ok", [
    ("max", 1.199, 1.2, True), ("max", 1.201, 1.2, False),
    ("min", 24.01, 24.0, True), ("min", 23.99, 24.0, False),
])
def test_slack_and_violation_just_past(sense, value, limit, ok):
    item = ("x", value, limit, sense, "", "")
    assert (sizer.slack(item) >= 0) is ok
    assert (sizer.violation([item]) == 0) is ok


def test_violation_adds_relative_misses_in_any_order():
    a = ("a", 1.3, 1.2, "max", "", "")
    b = ("b", 20.0, 24.0, "min", "", "")
    want = 0.1 / 1.2 + 4.0 / 24.0
    assert sizer.violation([a, b]) == pytest.approx(want)
    assert sizer.violation([b, a]) == pytest.approx(want)


@pytest.mark.parametrize("order,want", [
    (3, ["lossy", "lossless", "lossy"]),
    (5, ["lossy", "lossless", "lossless", "lossless", "lossy"]),
])
def test_feedback_of_each_integrator(order, want):
    assert sizer.feedback_kinds(order) == want


def test_feedback_of_a_lone_integrator_fails():
    with pytest.raises(sizer.SizeError, match="integrator 1 of order 1"):
        sizer.feedback_kinds(1)


def test_cint_side_by_hand():
    # 1.5 fF/um2 x 20 x 20 um + 40 aF/um x 80 um = 603.2 fF
    assert sizer.cint_side_um(603.2e-15) == pytest.approx(20.0)


def test_decode_snaps_and_holds_bounds():
    low = sizer.decode([0.0] * len(sizer.VARIABLES), ("nmos", 2, 1))
    high = sizer.decode([1.0] * len(sizer.VARIABLES), ("pmos", 3, 2))
    for name, lo, hi in sizer.VARIABLES:
        assert low[name] == pytest.approx(lo, abs=sizer.GRID_UM)
        assert high[name] == pytest.approx(hi, abs=sizer.GRID_UM)
    mid = sizer.decode([0.5] * len(sizer.VARIABLES), ("nmos", 2, 1))
    assert mid["unit_main.w_um"] == pytest.approx(round(math.sqrt(0.5 * 16.0), 2))
    assert (low["main_units"], high["main_units"], high["output_units"], high["signal"]) == (2, 3, 2, "pmos")


def test_shapes_both_forms_and_three_ratios():
    shapes = sizer.shapes_of()
    assert len(shapes) == 6 and {f for f, _, _ in shapes} == {"pmos", "nmos"}
    assert sorted({m / o for _, m, o in shapes}) == [1.5, 2.0, 3.0]
    assert ("pmos", 3, 2) in shapes      # k = 1.5: three main units over two-unit copies
    assert sizer.shapes_of(("nmos",), ("3",)) == [("nmos", 3, 1)]


def test_best_of_takes_the_least_cost_in_any_order():
    a, b = (("pmos", 3, 2), 5000.0, [0.1]), (("nmos", 2, 1), 1e9 * 1.2, [0.2])
    assert sizer.best_of([a, b]) == a and sizer.best_of([b, a]) == a


# PICKS

@pytest.mark.parametrize("ok,want", [
    ([False, True, True, False, True, True, True], (2, 3)),
    ([True, True, True, False, True, True, False], (1, 3)),
    ([False] * 7, None),
])
def test_widest_run(ok, want):
    assert models.widest_run([1, 2, 3, 4, 5, 6, 7], ok) == want


def test_widest_run_by_ratio_not_count():
    # 1-3 spans 3x in three points, 10-20 spans 2x in four
    assert models.widest_run([1, 2, 3, 5, 10, 14, 17, 20],
                            [True, True, True, False, True, True, True, True]) == (1, 3)


class FakeFilter:
    def __init__(self, f3db):
        self.f3db = f3db

    def f3db_ideal_hz(self, corner, ib):
        return self.f3db[corner.name]


@pytest.mark.parametrize("values", [(20.5, 34.6, 26.7), (34.6, 26.7, 20.5)])
def test_extremes_both_orders(values):
    spec = specfile.load("specs/lpf3.toml")
    names = ["slow_hot", "fast_cold", "typical"] if values[0] == 20.5 else ["fast_cold", "typical", "slow_hot"]
    fast, slow = sizer.extremes(FakeFilter(dict(zip(names, values))), spec)
    assert (fast.name, slow.name) == ("fast_cold", "slow_hot")


# BIAS REFERENCE AT THE EXTREMES

class Corner:
    def __init__(self, name):
        self.name = name


REF = {"fast_cold": {"ratio": 1.2, "sigma_rel": 0.02, "supply_a": 4.0e-6},
       "slow_hot": {"ratio": 0.8, "sigma_rel": 0.01, "supply_a": 2.5e-6},
       "typical": {"ratio": 1.0, "sigma_rel": 0.015, "supply_a": 3.0e-6}}


@pytest.mark.parametrize("swap", [False, True])
def test_reference_at_each_extreme_takes_the_worse_end(swap):
    # fast_cold spans 1.128-1.272, slow_hot 0.776-0.824; the roles swapped
    # swap the ends each extreme takes
    fast, slow = ("slow_hot", "fast_cold") if swap else ("fast_cold", "slow_hot")
    roles = {"fast": Corner(fast), "slow": Corner(slow)}
    ends = {"fast_cold": (1.128, 1.272), "slow_hot": (0.776, 0.824)}
    want = {(fast, 0): max(ends[fast]), (fast, 1): max(ends[fast]),
            (slow, 0): min(ends[slow]), (slow, 1): min(ends[slow])}
    for (name, tune), w in want.items():
        assert sizer.reference_at(roles, Corner(name), tune, REF) == pytest.approx(w)


def test_reference_elsewhere_is_its_ratio():
    roles = {"fast": Corner("fast_cold"), "slow": Corner("slow_hot")}
    assert sizer.reference_at(roles, Corner("typical"), 1, REF) == 1.0


def test_bias_and_reference_supply_follow_the_reference():
    roles = {"fast": Corner("fast_cold"), "slow": Corner("slow_hot")}
    ib, supply = sizer.bias_at(roles, Corner("fast_cold"), 1, 5e-6, 20e-6, REF)
    assert ib == pytest.approx(20e-6 * 1.272)
    assert supply == pytest.approx(4.0e-6 * 1.272 / 1.2)
    ib, supply = sizer.bias_at(roles, Corner("slow_hot"), 0, 5e-6, 20e-6, REF)
    assert ib == pytest.approx(5e-6 * 0.776) and supply == pytest.approx(2.5e-6 * 0.776 / 0.8)


# SEARCH RESULTS KEPT FOR A REPORT

def test_search_results_round_trip(tmp_path):
    shapes = [("pmos", 3, 2), ("nmos", 2, 1)]
    x = [0.5] * len(sizer.VARIABLES)
    first = [(shapes[0], 1.3e9, x), (shapes[1], 2.0e9, x)]
    second = [(shapes[0], 9000.0, x), (shapes[1], 1.1e9, x)]
    path = tmp_path / "lpf3.search.json"
    sizer.write_search(path, 2, first, second)
    assert sizer.read_search(path, shapes) == (2, first, second)
    sizer.write_search(path, 1, first, None)
    assert sizer.read_search(path, shapes) == (1, first, None)


def test_search_results_of_other_shapes_or_garbled_fail(tmp_path):
    path = tmp_path / "lpf3.search.json"
    x = [0.5] * len(sizer.VARIABLES)
    sizer.write_search(path, 1, [(("pmos", 3, 2), 1.0, x)], None)
    with pytest.raises(sizer.SizeError, match="other shapes"):
        sizer.read_search(path, [("nmos", 3, 2)])
    sizer.write_search(path, 1, [(("pmos", 3, 2), 1.0, x[:-1])], None)
    with pytest.raises(sizer.SizeError, match="other shapes or variables"):
        sizer.read_search(path, [("pmos", 3, 2)])
    path.write_text("{ not json")
    with pytest.raises(sizer.SizeError, match="no search results"):
        sizer.read_search(path, [("pmos", 3, 2)])
    with pytest.raises(sizer.SizeError, match="no search results"):
        sizer.read_search(tmp_path / "none.json", [("pmos", 3, 2)])


# STARTING POINT AND THE CUT-OFF UNDER MISMATCH

def test_point_of_the_design_round_trips_through_the_search_vector():
    first = design_mod.core(design_mod.load())["integ1"]
    point = sizer.point_of(first)
    shape = (point["signal"], point["main_units"], point["output_units"])
    assert sizer.decode(sizer.encode(point), shape) == point
    # an entry without its own bias lines copies the units into them
    if "line_bias" not in first:
        assert point["line_bias.w_um"] == first["unit_bias"]["w_um"]
        assert point["line_cascode.l_um"] == first["unit_cascode"]["l_um"]
    assert point["c1_pf"] == pytest.approx(models.cmim_f(first["cint"]["w_um"], first["cint"]["l_um"]) * 1e12)


def test_encode_clips_to_the_bounds():
    point = sizer.point_of(design_mod.core(design_mod.load())["integ1"])
    point["unit_main.w_um"] = 1e3
    point["unit_main.l_um"] = 1e-3
    x = sizer.encode(point)
    assert x[0] == pytest.approx(1.0) and x[1] == pytest.approx(0.0)


@pytest.fixture(scope="module")
def attempt5():
    from batlad import mismatch
    spec = specfile.load("specs/lpf3.toml")
    constants = mismatch.load_constants()
    point = sizer.point_of(design_mod.core(design_mod.load())["integ1"])
    return spec, constants, point, sizer.reference_figures(spec, constants)


def test_cut_off_under_mismatch_asks_more_of_the_tune_ends(attempt5):
    # holding f3db with 2.9 sigma of mismatch can only lower the tune-0 bias
    # and raise the tune-1 bias
    spec, constants, point, ref = attempt5
    f = sizer.Filter(spec, point)
    roles = dict(zip(("fast", "slow"), sizer.extremes(f, spec)))
    ib0, ib1, _ = sizer.solve_bias(f, spec, roles, ref)
    mm0, mm1, _ = sizer.solve_bias(f, spec, roles, ref, constants)
    assert mm0 < ib0 and mm1 >= ib1


def test_every_point_holds_gain_and_attenuation_with_mismatch(attempt5):
    spec, constants, point, ref = attempt5
    r = sizer.evaluate(spec, point, constants, sizer.row_limits(spec), ref, with_crossings=False)
    names = [it[0] for it in r["items"]]
    for corner in spec.signoff_corners():
        for tune in (0, 1):
            for what in ("gain_db_lo", "gain_db_hi", "atten3x_db"):
                item = next(it for it in r["items"] if it[0] == f"{corner.name}.tune{tune}.{what}")
                assert "sigma of mismatch" in item[5]
    assert sum(n.endswith(("f3db_mhz_hi", "f3db_mhz_lo")) for n in names) == 2
    # every device's margin, the bias lines' included
    assert any(".sat_mb" in n or ".sat_mc" in n for n in names)


def test_start_design_with_own_output_copies_fails(capsys, tmp_path):
    # the sizer has no variable for unit_output, so a start design that
    # sets it is refused, not sized with copies of the main unit
    d = design_mod.load()
    d["lpf3"]["integrators"][1]["unit_output"] = {"w_um": 3.565, "l_um": 0.33}
    start = tmp_path / "start.json"
    start.write_text(json.dumps(d))
    code, _, err = run(capsys, f"{CASES}/narrow.toml", tmp_path / "out.json", tmp_path, "--start", str(start))
    assert code == 1
    assert "integ2" in err and "unit_output" in err
    assert not (tmp_path / "out.json").exists()


# AREA

def test_area_is_the_drawn_core_and_the_stated_bias_block(attempt5):
    # attempt 7's point: the core's box as signoff measured it on the drawn
    # layout (lpf3_core.area_um2 = 17178.219 um2, signoff run of
    # 2026-12-23), its integrators' own boxes 13327.264 um2 of it, and the
    # bias block's stated area
    spec, _, point, _ = attempt5
    parts = sizer.Filter(spec, point).area_parts_um2()
    total = sum(v for k, v in parts.items() if not k.endswith(".mim"))
    assert total == pytest.approx(17178.219 + sizer.BIAS_BLOCK_UM2, abs=0.01)
    assert parts["core wiring (gaps, rails, channel)"] == pytest.approx(17178.219 - 13327.264, abs=0.01)
    assert total == pytest.approx(area.core_parts(design_mod.load())["area_um2"] + sizer.BIAS_BLOCK_UM2)


def test_point_whose_core_cannot_be_planned_is_infeasible(attempt5, monkeypatch):
    spec, constants, point, ref = attempt5

    def refuse(design, entry="lpf3"):
        raise ValueError("core layout: no room for a drop on integ2's port OUTP1")

    monkeypatch.setattr(area, "core_parts", refuse)
    r = sizer.evaluate(spec, point, constants, sizer.row_limits(spec), ref, with_crossings=False)
    assert r["area_um2"] == math.inf and sizer.violation(r["items"]) >= 100
    plan = [it for it in r["items"] if it[0] == "layout plan"]
    assert len(plan) == 1 and "no room for a drop" in plan[0][5]
    assert not [it for it in r["items"] if it[0] == "area_um2"]
