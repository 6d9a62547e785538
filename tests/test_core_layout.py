import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from batlad import __main__ as cli
from batlad import area
from batlad import design as design_mod
from batlad.layout import cells, core
from batlad.layout import route as r
from batlad.layout import tech as t

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "lpf3.toml"
CASES = ROOT / "tests" / "cases" / "area"


@pytest.fixture(scope="module")
def design():
    return design_mod.load()


@pytest.fixture(scope="module")
def plan(design):
    return core.plan_core(design)


@pytest.fixture(scope="module")
def drawn(design):
    ly = db.Layout()
    ly.dbu = t.DBU_UM
    top = core.build_core(ly, design)
    return ly, top


# PLAN AGAINST ITS DRAWING

def test_box_is_the_drawn_one(plan, drawn):
    ly, top = drawn
    b = top.bbox()
    assert plan["bbox"] == (b.left, b.bottom, b.right, b.top)


def test_area_model_is_the_drawn_box(design, drawn):
    ly, top = drawn
    b = top.bbox()
    parts = area.core_parts(design)
    assert parts["area_um2"] == pytest.approx(b.width() * b.height() * 1e-6, rel=1e-12)
    drawn_mim = db.Region(top.begin_shapes_rec(ly.layer(*t.MIM))).area() * 1e-6
    assert parts["mim_um2"] == pytest.approx(drawn_mim, rel=1e-12)


def test_integrators_summed_are_less_than_the_box(design):
    # the integrators' own boxes, less than the routed core's box by the
    # gaps, rails and channel
    parts = area.core_parts(design)
    own = sum(area.integ_parts(d)["area_um2"] for d in design_mod.core(design).values())
    assert parts["integrators_um2"] == pytest.approx(own)
    assert own < parts["area_um2"]


def test_integrators_share_their_primitives(drawn):
    ly, top = drawn
    names = [ly.cell(i).name for i in top.each_child_cell()]
    assert sorted(names) == ["integ1", "integ2", "integ3"]
    assert not [c.name for c in ly.each_cell() if "$" in c.name]


# PINS AND RAILS

def test_every_port_labelled_once_in_the_top_cell(plan, drawn):
    ly, top = drawn
    found = {}
    for level, lay in t.TEXT.items():
        for s in top.shapes(ly.layer(*lay)).each():
            found.setdefault(s.text.string, []).append(level)
    assert found == {p: [1 if p in ("VDD", "VSS") else 4] for p in plan["ports"]}


def test_integrators_carry_no_labels(drawn):
    ly, top = drawn
    for i in top.each_child_cell():
        cell = ly.cell(i)
        for lay in t.TEXT.values():
            assert cell.shapes(ly.layer(*lay)).is_empty(), cell.name


def test_one_vss_rail_below_and_one_vdd_rail_above(plan):
    m1 = plan["drawer"].shapes[t.METAL1]
    cells_box = (min(c.bbox[0] for c in plan["cells"]), min(c.bbox[1] for c in plan["cells"]),
                 max(c.bbox[2] for c in plan["cells"]), max(c.bbox[3] for c in plan["cells"]))
    rails = [b for b in m1 if b[0] == cells_box[0] and b[2] == cells_box[2]]
    assert len(rails) == 2
    below, above = sorted(rails, key=lambda b: b[1])
    assert below[3] < cells_box[1] and above[1] > cells_box[3]


# ROUTING

def test_halves_have_equal_lengths(plan):
    # each differential pair's top-level wire, its track and its drops,
    # measured again from the spans and drops the plan gives
    lengths = {}
    for c in plan["cells"]:
        for port, x in c.drops.items():
            net = c.net[port]
            lengths[net] = lengths.get(net, 0) + c.tracks[port] - plan["track_y"][net]
    for net, (lo, hi) in plan["spans"].items():
        lengths[net] += hi - lo
    for p, n in plan["pairs"]:
        assert lengths[p] == pytest.approx(lengths[n], abs=1e-6), (p, n)
        assert lengths[p] == pytest.approx(plan["lengths"][p], abs=1e-6)


def test_pairs_sit_on_neighbouring_tracks(plan):
    for p, n in plan["pairs"]:
        assert plan["track_y"][p] - plan["track_y"][n] == r.TRACK_PITCH


def test_drops_keep_their_pitch_and_clear_the_cells_metal4(plan):
    reach = r.MID_PAD // 2 + core.DROP_SPACE
    for c in plan["cells"]:
        xs = sorted(c.drops.values())
        assert all(b - a >= core.DROP_PITCH for a, b in zip(xs, xs[1:])), c.inst.cell
        # a Metal4 shape is a stub's, on its column
        nets = c.plan["metal4_nets"]
        m4 = [(core._shift(b, c.dx, c.dy), nets[(b[0] + b[2]) / 2])
              for b in c.plan["drawer"].shapes.get(t.METAL4, [])]
        for port, x in c.drops.items():
            y = c.tracks[port]
            lo, hi = c.plan["port_tracks"][port][1:]
            assert lo + c.dx <= x <= hi + c.dx
            for b, net in m4:
                if net != port:
                    assert not (b[0] - reach < x < b[2] + reach and b[1] - reach < y < b[3] + reach), \
                        (c.inst.cell, port, net)


def test_input_and_output_pins_at_the_core_edges(plan):
    left, right = plan["cells"][0].bbox[0], plan["cells"][-1].bbox[2]
    for net in plan["pairs"][0]:
        assert plan["spans"][net][0] == left
    for net in plan["pairs"][-1]:
        assert plan["spans"][net][1] == right


def test_free_intervals():
    assert core._free(0, 100, [(10, 20), (15, 30), (90, 120)]) == [(0, 10), (30, 90)]
    assert core._free(0, 100, [(90, 120), (10, 20)]) == [(0, 10), (20, 90)]
    assert core._free(0, 100, [(-5, 105)]) == []


# BAD INPUT

def test_missing_core_entry_fails(design):
    with pytest.raises(design_mod.DesignError):
        core.plan_core({"integ": design["integ"]})


def test_off_grid_size_fails(design):
    d = copy.deepcopy(design)
    d["lpf3"]["integrators"][1]["unit_bias"]["w_um"] = 1.5513
    with pytest.raises(ValueError, match="grid"):
        core.build_core(db.Layout(), d)


def test_no_room_for_a_drop_fails(design, monkeypatch):
    monkeypatch.setattr(core, "DROP_PITCH", 10 ** 6)
    with pytest.raises(ValueError, match="no room"):
        core.plan_core(design)


# AREA CHECK OF THE CORE

@pytest.mark.parametrize("case,miss,passes", [
    ("core_over_past", 3.004, False),
    ("core_under_past", -3.004, False),
    ("core_under_inside", -2.996, True),
])
def test_core_limit_cases(case, miss, passes):
    item, failed = area.check(CASES / f"{case}.json", 1000.0, name=area.CORE_FIGURE)
    assert item["miss_pct"] == pytest.approx(miss, abs=1e-3)
    assert item["pass"] is passes
    assert failed is not passes


def test_command_checks_both_figures(tmp_path, design, drawn):
    ly, top = drawn
    b = top.bbox()
    integ = area.integ_parts(design_mod.integ(design))["area_um2"]
    core_um2 = b.width() * b.height() * 1e-6
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {area.FIGURE: integ, area.CORE_FIGURE: core_um2}}))
    assert cli.main(["area", "check", str(SPEC), str(report)]) == 0
    report.write_text(json.dumps({"figures": {area.FIGURE: integ, area.CORE_FIGURE: core_um2 * 1.04}}))
    assert cli.main(["area", "check", str(SPEC), str(report)]) == 1
    report.write_text(json.dumps({"figures": {area.FIGURE: integ}}))
    assert cli.main(["area", "check", str(SPEC), str(report)]) == 1
