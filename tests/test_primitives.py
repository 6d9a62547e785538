import math

import klayout.db as db
import pytest

from batlad.layout import tech as t
from batlad.layout.mim import cmim_area_um2, draw_cmim, top_plate_link_vias, cmim_plan
from batlad.layout.mos import draw_mos
from batlad.layout.tap import draw_tap


@pytest.fixture
def ly():
    layout = db.Layout()
    layout.dbu = t.DBU_UM
    return layout


def region(ly, cell, layer):
    return db.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged()


def on_grid(ly, cell):
    for li in ly.layer_indexes():
        for poly in db.Region(cell.begin_shapes_rec(li)).each():
            for pt in poly.each_point_hull():
                assert pt.x % t.GRID_NM == 0 and pt.y % t.GRID_NM == 0, (ly.get_info(li), pt)


@pytest.mark.parametrize("kind,w,l,nf", [("n", 1.0, 0.5, 3), ("p", 2.0, 2.0, 2),
                                         ("n", 0.15, 0.13, 1), ("p", 0.2, 0.13, 4)])
def test_mos_gates_measured(ly, kind, w, l, nf):
    cell, ports, bbox = draw_mos(ly, "m", kind, w, l, nf)
    gates = region(ly, cell, t.GATPOLY) & region(ly, cell, t.ACTIV)
    boxes = [g.bbox() for g in gates.each()]
    assert len(boxes) == nf
    for b in boxes:
        assert b.width() == t.nm(l) and b.height() == t.nm(w)
    assert gates.area() == nf * t.nm(w) * t.nm(l)
    for name, layer in (("S", t.METAL1), ("D", t.METAL2), ("G", t.METAL1)):
        box = ports[name].to_itype(ly.dbu)
        assert region(ly, cell, layer).interacting(db.Region(box)).count() == 1, name
    assert bbox == cell.dbbox()
    assert (region(ly, cell, t.NWELL).count() == 1) == (kind == "p")
    assert (region(ly, cell, t.PSD).count() == 1) == (kind == "p")
    on_grid(ly, cell)


def test_pmos_without_well(ly):
    cell, _, _ = draw_mos(ly, "m", "p", 1.0, 0.5, 2, well=False)
    assert region(ly, cell, t.NWELL).is_empty()
    assert not region(ly, cell, t.PSD).is_empty()


def test_cmim_measured(ly):
    cell, ports, bbox = draw_cmim(ly, "c", 10.0, 12.5)
    mim = region(ly, cell, t.MIM)
    assert mim.count() == 1 and mim.area() == 10_000 * 12_500
    assert mim.bbox().width() == 10_000 and mim.bbox().height() == 12_500
    assert math.isclose(cmim_area_um2(10.0, 12.5), bbox.width() * bbox.height(), rel_tol=1e-9)
    for name in ("PLUS", "MINUS"):
        pad = ports[name].to_itype(ly.dbu)
        assert region(ly, cell, t.METAL1).interacting(db.Region(pad)).count() == 1
    link = {layer for layer, _ in top_plate_link_vias(cmim_plan(10.0, 12.5))}
    assert t.TOPVIA1 in link and t.VIA1 in link
    on_grid(ly, cell)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_tap_measured(ly, kind):
    cell, port, bbox = draw_tap(ly, "t", kind, 0.5, 1.0)
    act = region(ly, cell, t.ACTIV)
    assert act.count() == 1 and act.bbox() == db.Box(0, 0, 500, 1000)
    assert (region(ly, cell, t.NWELL).count() == 1) == (kind == "n")
    assert (region(ly, cell, t.PSD).count() == 1) == (kind == "p")
    assert region(ly, cell, t.METAL1).bbox() == port.to_itype(ly.dbu)
    on_grid(ly, cell)


@pytest.mark.parametrize("args", [
    ("n", 1.0, 0.125, 1),      # L under Gat.a1
    ("p", 1.0, 0.125, 1),      # L under Gat.a2
    ("n", 0.145, 0.5, 1),      # W under Act.a
    ("n", 1.0, 0.5, 0),        # no finger
    ("n", 1.0, 0.5, 2.5),      # fingers not whole
    ("n", "abc", 0.5, 1),
    ("n", 1.0, None, 1),
    ("n", float("nan"), 0.5, 1),
    ("n", float("inf"), 0.5, 1),
    ("n", -1.0, 0.5, 1),
    ("n", 1.0, 0.502, 1),      # off the 5 nm grid
    ("x", 1.0, 0.5, 1),
])
def test_mos_refuses(ly, args):
    with pytest.raises(ValueError):
        draw_mos(ly, "m", *args)


@pytest.mark.parametrize("w,l", [(1.135, 5.0), (1.14, 1.14), ("abc", 5.0),
                                 (5.0, float("nan")), (5.0, 5.001), (80.0, 80.0)])
def test_cmim_refuses(ly, w, l):
    with pytest.raises(ValueError):
        draw_cmim(ly, "c", w, l)
    with pytest.raises(ValueError):
        cmim_area_um2(w, l)


@pytest.mark.parametrize("kind,w,h", [("p", 0.295, 1.0), ("n", 0.3, 0.3), ("p", "abc", 1.0),
                                      ("q", 1.0, 1.0)])
def test_tap_refuses(ly, kind, w, h):
    with pytest.raises(ValueError):
        draw_tap(ly, "t", kind, w, h)
