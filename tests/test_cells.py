from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from batlad import circuits
from batlad import design as design_mod
from batlad.layout import build as layout_build
from batlad.layout import cells
from batlad.layout import tech as t

CASES = Path(__file__).resolve().parent / "cases" / "design"
FORMS = sorted(p.name for p in CASES.glob("*.json"))


def build(design=None):
    ly = db.Layout()
    ly.dbu = t.DBU_UM
    top = cells.build_integ(ly, design)
    return ly, top


def region(ly, top, layer):
    return db.Region(top.begin_shapes_rec(ly.layer(*layer))).merged()


@pytest.fixture(scope="module", params=["design"] + FORMS)
def drawn(request):
    d = design_mod.load() if request.param == "design" else design_mod.load(CASES / request.param)
    ly, top = build(d)
    return d, ly, top


def test_ports_labelled_in_top_cell(drawn):
    d, ly, top = drawn
    names = set()
    for level in (1, 2, 3):
        for shape in top.shapes(ly.layer(*t.PIN[level])).each():
            if shape.is_text():
                names.add(shape.text.string)
    ports, _, _ = circuits.integ(d)
    assert names == set(ports)


def test_device_counts(drawn):
    d, ly, top = drawn
    _, devs, caps = circuits.integ(d)
    act = region(ly, top, t.ACTIV)
    gates = region(ly, top, t.GATPOLY) & act
    assert gates.count() == sum(m.nf for m in devs)
    mim = region(ly, top, t.MIM)
    assert mim.count() == len(caps)
    for poly in mim.each():
        b = poly.bbox()
        assert (b.width(), b.height()) == (t.nm(caps[0].w_um), t.nm(caps[0].l_um))


def test_one_nwell_over_every_pmos(drawn):
    d, ly, top = drawn
    nwell = region(ly, top, t.NWELL)
    assert nwell.count() == 1
    # P+ Activ under a gate (the substrate tie is P+ Activ without one)
    p_act = (region(ly, top, t.ACTIV) & region(ly, top, t.PSD)).interacting(region(ly, top, t.GATPOLY))
    p_gates = region(ly, top, t.GATPOLY) & p_act
    _, devs, _ = circuits.integ(d)
    assert p_gates.count() == sum(m.nf for m in devs if m.kind == "p")
    assert (p_act - nwell).is_empty()


def test_gates_drawn_at_the_devices_sizes(drawn):
    # each device's own W and L, the bias lines' included, finger by finger
    d, ly, top = drawn
    _, devs, _ = circuits.integ(d)
    want = Counter()
    for m in devs:
        want[(t.nm(m.l_um), t.nm(m.w_um))] += m.nf
    gates = (region(ly, top, t.GATPOLY) & region(ly, top, t.ACTIV)).each()
    assert Counter((g.bbox().width(), g.bbox().height()) for g in gates) == want


def test_line_units_drawn():
    d = design_mod.load(CASES / "pmos_k1p5_line_units.json")
    ports, devs, caps = circuits.integ(d)
    sizes = {p.dev.name: (p.dev.w_um, p.dev.l_um) for p in cells.plan_integ(ports, devs, caps)["mos"]}
    assert sizes["mbr"] == (4.0, 1.5)
    assert sizes["mbcd"] == sizes["mbcd2"] == sizes["mbcr"] == (6.0, 0.8)
    assert sizes["mcr"] == sizes["mcr2"] == (3.0, 1.0)
    assert sizes["mbP"] == (4.0, 2.0) and sizes["mcP"] == (16.0, 0.3)


def test_capacitors_hang_from_their_rail():
    # the bottom plates reach the tie of the main devices' rail: the N-well
    # tie on top in the PMOS form, the substrate tie below in the NMOS form
    for entry, above in (("integ", True), ("integ_nmos", False)):
        ports, devs, caps = circuits.integ(design_mod.load(), entry)
        plan = cells.plan_integ(ports, devs, caps)
        rows = [p.bbox for p in plan["mos"]]
        mid_rows = (min(b[1] for b in rows) + max(b[3] for b in rows)) / 2
        tie = plan["ties"]["VDD" if above else "VSS"].bbox
        assert ((tie[1] + tie[3]) / 2 > mid_rows) == above
        for c in plan["caps"]:
            gap = tie[1] - c.bbox[3] if above else c.bbox[1] - tie[3]
            assert gap == cells.MARGIN


def test_gate_on_a_stack_middle_refused():
    ports, devs, caps = circuits.integ(design_mod.load())
    bad = [m if m.name != "mmP" else circuits.Mos("mmP", m.kind, m.d, "XN", m.s, m.b, m.w_um, m.l_um, m.nf)
           for m in devs]
    with pytest.raises(ValueError, match="gates and stack middles"):
        cells.plan_integ(ports, bad, caps)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit):
        layout_build.write(tmp_path, ["no_such_cell"])


def layout_imports():
    """The layout package's modules and the package modules each imports."""
    import ast
    folder = Path(cells.__file__).parent
    graph = {}
    for path in folder.glob("*.py"):
        names = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.module == "batlad.layout":
                names |= {a.name for a in node.names}
            elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("batlad.layout."):
                names.add(node.module.split(".")[2])
            elif isinstance(node, ast.Import):
                names |= {a.name.split(".")[2] for a in node.names if a.name.startswith("batlad.layout.")}
        graph[path.stem] = names
    return graph


def cycle_in(graph):
    state = {}

    def visit(name, path):
        if state.get(name) == "open":
            return path[path.index(name):] + [name]
        if state.get(name) == "done":
            return None
        state[name] = "open"
        for nxt in sorted(graph.get(name, ())):
            found = visit(nxt, path + [name])
            if found:
                return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        found = visit(name, [])
        if found:
            return found
    return None


def test_layout_package_has_no_import_circle():
    graph = layout_imports()
    assert {"cells", "core", "build"} <= set(graph)
    assert cycle_in(graph) is None, " -> ".join(cycle_in(graph))


def test_import_circle_is_found():
    assert cycle_in({"cells": {"core"}, "core": {"cells"}}) == ["cells", "core", "cells"]
    assert cycle_in({"cells": set(), "core": {"cells"}, "build": {"cells", "core"}}) is None
