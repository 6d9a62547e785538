import klayout.db as db
import pytest

from batlad import circuits
from batlad.layout import cells
from batlad.layout import tech as t


@pytest.fixture(scope="module")
def integ():
    ly = db.Layout()
    ly.dbu = t.DBU_UM
    top = cells.build_integ(ly)
    return ly, top


def test_ports_labelled_in_top_cell(integ):
    ly, top = integ
    names = set()
    for level in (1, 2, 3):
        for shape in top.shapes(ly.layer(*t.PIN[level])).each():
            if shape.is_text():
                names.add(shape.text.string)
    ports, _, _ = circuits.integ()
    assert names == set(ports)


def test_device_counts(integ):
    ly, top = integ
    _, devs, caps = circuits.integ()
    act = db.Region(top.begin_shapes_rec(ly.layer(*t.ACTIV)))
    gates = db.Region(top.begin_shapes_rec(ly.layer(*t.GATPOLY))) & act
    assert gates.count() == sum(m.nf for m in devs)
    mim = db.Region(top.begin_shapes_rec(ly.layer(*t.MIM))).merged()
    assert mim.count() == len(caps)
    for poly in mim.each():
        b = poly.bbox()
        assert (b.width(), b.height()) == (t.nm(caps[0].w_um), t.nm(caps[0].l_um))


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit):
        cells.write(tmp_path, ["no_such_cell"])
