import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from batlad import __main__ as cli
from batlad import area
from batlad import design as design_mod
from batlad.layout import cells, mim, mos, tap
from batlad.layout import geometry as geo
from batlad.layout import tech as t

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area"
DESIGN_CASES = ROOT / "tests" / "cases" / "design"
SPEC = ROOT / "specs" / "lpf3.toml"
MODEL_UM2 = 1000.0          # model area the report cases are written against


def layout():
    ly = db.Layout()
    ly.dbu = t.DBU_UM
    return ly


def sizes(**change):
    d = copy.deepcopy(design_mod.load(CASES / "design_k2.json")["integ"])
    d.update(change)
    return d


# Sets drawn against the model: the committed sizes of both forms, the
# k = 2 set of design_k2.json (rows set the height), narrow dog-bone fingers
# off the 10 nm grid with a small capacitor, a large capacitor that sets the
# height, and every shape of tests/cases/design (two output pairs, two-unit
# copies, lossy feedback, bias cascodes in either form).
SIZE_SETS = {
    "design": lambda: design_mod.integ(design_mod.load()),
    "design_nmos": lambda: design_mod.integ(design_mod.load(), "integ_nmos"),
    "k2": sizes,
    "k4_narrow": lambda: sizes(main_units=4, unit_main={"w_um": 0.15, "l_um": 0.13},
                               unit_cascode={"w_um": 0.25, "l_um": 0.135},
                               unit_bias={"w_um": 0.155, "l_um": 0.13},
                               vb_triode={"w_um": 0.2, "l_um": 1.005},
                               cint={"w_um": 3.0, "l_um": 2.5}),
    "k2_large_cap": lambda: sizes(main_units=2, unit_main={"w_um": 10.0, "l_um": 1.0},
                                  unit_cascode={"w_um": 5.0, "l_um": 0.3},
                                  unit_bias={"w_um": 20.0, "l_um": 3.0},
                                  vb_triode={"w_um": 0.5, "l_um": 10.0},
                                  cint={"w_um": 60.0, "l_um": 45.0}),
    "pmos_large_cap": lambda: dict(design_mod.integ(design_mod.load()), cint={"w_um": 60.0, "l_um": 45.0}),
}
for _case in sorted(DESIGN_CASES.glob("*.json")):
    SIZE_SETS[_case.stem] = (lambda p: lambda: design_mod.integ(design_mod.load(p)))(_case)


def nm_box(dbox):
    return (t.nm(dbox.left), t.nm(dbox.bottom), t.nm(dbox.right), t.nm(dbox.top))


# HAND CALCULATIONS

def test_mos_one_finger_by_hand():
    # NMOS W 2 um, L 0.5 um, one finger, in nm from the Activ's corner.
    # Cont 160 (Cnt.a), space 180 (Cnt.b), Activ enclosure 70 (Cnt.c), Cont to
    # gate 110 (Cnt.f): pitch 160 + 2 x 110 + 500 = 880, Activ 2 x 70 + 160 +
    # 880 = 1180 long. Six contacts a column (2000 - 140 + 180) // 340, array
    # 1860 from y 70 to 1930, Metal1 columns 50 beyond (M1.c1): 20 to 1980.
    # Source bar 220 (M1.e) below the columns, 260 high: bottom -460.
    # Drain Via1 at x 935 (column at 950), Metal2 bar 885 to 1175 grown to
    # its M2.d length 144000 / 300 = 480: 790 to 1270, past the Activ.
    # Gate bar 220 above the columns (2200), strap from 2200 + 50 - 70 =
    # 2180 (and 2000 + 180 for Gat.c), 160 + 2 x 70 high: top 2480.
    # Gate contact at 510, bar 460 to 720 grown to 350 (M1.d 90000 / 260):
    # 415 to 765, centre 590. Box 1270 x 2940 nm = 3.7338 um2.
    g = area.mos_geometry("n", 2.0, 0.5, 1)
    assert g["bbox"] == (0, -460, 1270, 2480)
    assert (g["G"][0] + g["G"][2]) // 2 == 590
    assert area.mos_area_um2("n", 2.0, 0.5, 1) == pytest.approx(3.7338, abs=1e-9)
    _, ports, bbox = mos.draw_mos(layout(), "m", "n", 2.0, 0.5, 1)
    assert nm_box(bbox) == g["bbox"]
    assert t.nm(ports["G"].center().x) == 590


def test_cmim_by_hand():
    # cap_cmim 10 x 10 um, in nm from the MIM's corner. Metal5 plate 600
    # beyond the MIM (MIM.c): -600 to 10600 both ways. MINUS pad of a 2 x 2
    # via stack, 2 x 190 + 220 + 2 x 50 = 700 wide, left of the plate: from
    # -1300. PLUS island 600 (M5.f) right of the plate at 11200, TopVia1 420
    # centred on it (11340 to 11760), TopMetal1 strip 420 beyond it (TV1.d):
    # right edge 12180. Box 13480 x 11200 nm = 150.976 um2, plates 100 um2.
    g = area.cmim_geometry(10.0, 10.0)
    assert g["bbox"] == (-1300, -600, 12180, 10600)
    assert (g["PLUS"][0] + g["PLUS"][2]) // 2 == 11550
    assert area.cmim_area_um2(10.0, 10.0) == pytest.approx(150.976, abs=1e-9)
    assert area.mim_plate_um2(10.0, 10.0) == pytest.approx(100.0)
    _, ports, bbox = mim.draw_cmim(layout(), "c", 10.0, 10.0)
    assert nm_box(bbox) == g["bbox"]
    assert mim.cmim_area_um2(10.0, 10.0) == pytest.approx(150.976, abs=1e-9)


# PRIMITIVES AGAINST THEIR DRAWINGS

@pytest.mark.parametrize("kind,w,l,nf", [
    ("n", 2.0, 0.5, 3), ("n", 0.15, 0.13, 1), ("n", 0.25, 0.135, 4), ("n", 0.3, 5.5, 1),
    ("n", 8.0, 0.35, 6), ("p", 4.0, 2.0, 6), ("p", 0.155, 0.13, 2), ("p", 20.0, 3.0, 1),
])
def test_mos_against_drawn(kind, w, l, nf):
    g = area.mos_geometry(kind, w, l, nf)
    _, ports, bbox = mos.draw_mos(layout(), "m", kind, w, l, nf, well=False)
    assert nm_box(bbox) == g["bbox"]
    for name in ("G", "D", "S"):
        assert nm_box(ports[name]) == g[name], name


@pytest.mark.parametrize("w,l", [(1.2, 1.2), (3.0, 2.5), (12.0, 12.0), (60.0, 45.0), (2.0, 75.0)])
def test_cmim_against_drawn(w, l):
    g = area.cmim_geometry(w, l)
    _, ports, bbox = mim.draw_cmim(layout(), "c", w, l)
    assert nm_box(bbox) == g["bbox"]
    assert nm_box(ports["MINUS"]) == g["MINUS"]
    assert nm_box(ports["PLUS"]) == g["PLUS"]


@pytest.mark.parametrize("kind,w,h", [("p", 0.3, 0.41), ("n", 0.3, 0.41), ("p", 111.1, 0.5),
                                      ("n", 2.0, 2.0), ("p", 2.0, 2.0)])
def test_tap_against_drawn(kind, w, h):
    _, port, bbox = tap.draw_tap(layout(), "tie", kind, w, h)
    g = geo.tap_geometry(kind, t.nm(w), t.nm(h))
    assert nm_box(bbox) == g["bbox"]
    assert nm_box(port) == g["port"]


def test_sizes_under_the_kit_minimum_fail():
    with pytest.raises(ValueError):
        area.mos_geometry("n", 0.1, 0.5, 1)
    with pytest.raises(ValueError):
        area.mos_geometry("p", 1.0, 0.12, 1)
    with pytest.raises(ValueError):
        area.cmim_geometry(1.14, 1.14)       # 1.2996 um2, under MIM.f


# INTEG AGAINST ITS DRAWING

@pytest.mark.parametrize("name", sorted(SIZE_SETS))
def test_integ_against_drawn(name):
    # the model measures the plan that the layout draws, so the two agree
    # to the nanometre; the MIM is compared with the drawn MIM layer
    integ = SIZE_SETS[name]()
    ly = layout()
    top = cells.build_integ(ly, {"integ": integ})
    b = top.bbox()
    drawn_mim = db.Region(top.begin_shapes_rec(ly.layer(*t.MIM))).area() * 1e-6
    parts = area.integ_parts(integ)
    assert parts["bbox_nm"] == (b.left, b.bottom, b.right, b.top)
    assert parts["area_um2"] == pytest.approx(b.width() * b.height() * 1e-6, rel=1e-12)
    assert parts["mim_um2"] == pytest.approx(drawn_mim, rel=1e-12)
    assert area.integ_area_um2(integ) == parts["area_um2"]


def test_off_grid_sizes_measured():
    # the sizer passes sizes off the 5 nm grid, which the layout refuses
    integ = sizes(unit_main={"w_um": 1.0013, "l_um": 2.0007})
    with pytest.raises(ValueError, match="grid"):
        cells.build_integ(layout(), {"integ": integ})
    on = area.integ_area_um2(sizes())
    off = area.integ_area_um2(integ)
    assert 0 < off - on < 0.01 * on


def test_more_units_more_area():
    two, three = area.integ_area_um2(sizes(main_units=2)), area.integ_area_um2(sizes(main_units=3))
    assert three > two


def test_line_sizes_in_the_rows():
    # pmos_k1p5_line_units is pmos_k1p5_two_outputs_lossy with the bias
    # lines' own sizes: NMOS mbr 4/2 to 4/1.5 and mbcd, mbcd2, mbcr 4/0.5
    # to 6/0.8, PMOS mcr, mcr2 16/0.3 to 3/1 (um)
    def width_um(kind, w, l):
        b = area.mos_geometry(kind, w, l, 1)["bbox"]
        return (b[2] - b[0]) / 1000.0

    plain = area.integ_parts(design_mod.integ(design_mod.load(DESIGN_CASES / "pmos_k1p5_two_outputs_lossy.json")))
    lines = area.integ_parts(design_mod.integ(design_mod.load(DESIGN_CASES / "pmos_k1p5_line_units.json")))
    n = width_um("n", 4.0, 1.5) - width_um("n", 4.0, 2.0) + 3 * (width_um("n", 6.0, 0.8) - width_um("n", 4.0, 0.5))
    p = 2 * (width_um("p", 3.0, 1.0) - width_um("p", 16.0, 0.3))
    assert lines["nmos_row_um"] - plain["nmos_row_um"] == pytest.approx(n, abs=1e-9)
    assert lines["pmos_row_um"] - plain["pmos_row_um"] == pytest.approx(p, abs=1e-9)
    assert n != 0 and p != 0


# CHECK LIMITS

@pytest.mark.parametrize("case,miss,passes", [
    ("good", 0.0, True),
    ("model_over_past", 3.008, False),
    ("model_under_past", -3.007, False),
    ("model_over_inside", 2.997, True),
    ("model_under_inside", -2.988, True),
])
def test_limit_cases(case, miss, passes):
    item, failed = area.check(CASES / f"{case}.json", MODEL_UM2)
    assert item["miss_pct"] == pytest.approx(miss, abs=1e-3)
    assert item["pass"] is passes
    assert failed is not passes


@pytest.mark.parametrize("case", ["no_figure.json", "garbled.json", "figure_text.json", "no_such_report.json"])
def test_bad_report_fails(case):
    with pytest.raises(area.AreaError):
        area.check(CASES / case, MODEL_UM2)


def test_listed_miss_does_not_fail():
    item, failed = area.check(CASES / "model_over_past.json", MODEL_UM2, listed={area.FIGURE})
    assert not failed
    assert area.verdict(item, listed={area.FIGURE}) == "MISS (listed)"


# COMMAND

def run(*args):
    return cli.main(["area", "check", str(SPEC), *map(str, args)])


def test_command_fails_without_a_core(tmp_path, capsys):
    # design_k2.json holds integ alone, drawn right; the core's figure
    # cannot be modelled, so the command fails (it passes on both figures
    # in tests/test_core_layout.py)
    ly = layout()
    b = cells.build_integ(ly, design_mod.load(CASES / "design_k2.json")).bbox()
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {area.FIGURE: b.width() * b.height() * 1e-6}}))
    assert run(report, "--design", CASES / "design_k2.json") == 1
    assert "missing 'lpf3'" in capsys.readouterr().err


@pytest.mark.parametrize("report,design", [
    ("good.json", "design_k2.json"),            # 1000 um2 against the model's 2627
    ("no_figure.json", "design_k2.json"),
    ("garbled.json", "design_k2.json"),
    ("no_such_report.json", "design_k2.json"),
    ("good.json", "design_garbled.json"),
    ("good.json", "no_such_design.json"),
])
def test_command_fails(report, design):
    assert run(CASES / report, "--design", CASES / design) == 1
