import ast
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from batlad import __main__ as cli
from batlad import tables, tablescmd
from batlad.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
SLICE = ROOT / "tests" / "cases" / "tables" / "typical_slice.table"

# Vector xn_{w}_{l}_{vsb} of the slice is the nmos at those grid indices:
# W (1, 2) um, L (0.5, 1) um, VSB (0, 0.3) V.
BASE = {"w_um": 1.0, "l_um": 0.5, "vds": 0.6, "vsb": 0.0}


@pytest.fixture(scope="module")
def table():
    return tables.Table(SLICE)


@pytest.fixture(scope="module")
def raw():
    return tables.read_raw(SLICE)


# HELPERS

def column(names, data, name):
    for n in (name, f"i({name})", f"v({name})"):
        if n in names:
            return data[:, names.index(n)]
    raise KeyError(name)


def grid_row(names, data, vgs, vds):
    hit = np.nonzero((np.abs(column(names, data, "v(g)") - vgs) < 1e-9)
                     & (np.abs(column(names, data, "v(d)") - vds) < 1e-9))[0]
    assert hit.size == 1, (vgs, vds)
    return int(hit[0])


def slice_parts():
    """Header lines before the counts, (name, kind) of each variable, data."""
    text = SLICE.read_text()
    head, _, rest = text.partition("No. Variables:")
    variables = rest.partition("Variables:\n")[2].partition("Values:\n")[0]
    kinds = [ln.split()[1:] for ln in variables.splitlines()]
    _, names, data = tables.read_raw(SLICE)
    assert [k[0] for k in kinds] == names
    return head.splitlines(), kinds, data


def write_raw(path, head, kinds, data, binary=False):
    """An ngspice raw file: ascii as ngspice writes it, or binary with
    float64 little-endian points one after another."""
    npoints, nvars = data.shape
    lines = head + [f"No. Variables: {nvars}", f"No. Points: {npoints}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(kinds)]
    text = "\n".join(lines) + "\n"
    if binary:
        path.write_bytes(text.encode() + b"Binary:\n" + data.astype("<f8").tobytes())
        return path
    values = []
    for p, row in enumerate(data):
        values.append(f" {p}\t{row[0]:.15e}\n" + "".join(f"\t{v:.15e}\n" for v in row[1:]))
    path.write_text(text + "Values:\n" + "\n".join(values) + "\n")
    return path


def edited(tmp_path, part, old, new):
    """The slice with one change in its header, or with the first value of
    its Values section replaced."""
    text = SLICE.read_text()
    head, sep, values = text.partition("Values:\n")
    if part == "head":
        assert head.count(old) == 1, old
        head = head.replace(old, new)
    else:
        # the first value of point 0 (line 0 holds its index and v(v-sweep))
        lines = values.split("\n")
        assert lines[1].startswith("\t"), lines[1]
        lines[1] = "\t" + new
        values = "\n".join(lines)
    path = tmp_path / "edited.table"
    path.write_text(head + sep + values)
    return path


# READER

def test_slice_loads(table):
    assert (table.corner, table.process, table.temp_c, table.devices) == ("typical", "tt", 27.0, ["nmos"])
    assert list(table.grid["w_um"]) == [1.0, 2.0]
    assert list(table.grid["l_um"]) == [0.5, 1.0]
    assert list(table.grid["vsb_v"]) == [0.0, 0.3]
    assert len(table.grid["vgs_v"]) == 25 and len(table.grid["vds_v"]) == 5


@pytest.mark.parametrize("w_um, l_um, vsb, vds, vgs, vector", [
    (1.0, 0.5, 0.0, 0.6, 0.5, "@n.xn_0_0_0.nsg13_lv_nmos"),
    (2.0, 1.0, 0.3, 0.7, 0.8, "@n.xn_1_1_1.nsg13_lv_nmos"),
])
def test_point_at_grid_point_equals_raw(table, raw, w_um, l_um, vsb, vds, vgs, vector):
    _, names, data = raw
    row = grid_row(names, data, vgs, vds)
    ids = column(names, data, vector + "[ids]")[row]
    gm = column(names, data, vector + "[gm]")[row]

    p = table.point("nmos", w_um, l_um, vds, vsb, vgs=vgs)
    assert p["id_w_ua_um"] == pytest.approx(ids / w_um * 1e6, rel=1e-9)
    assert p["gm_id"] == pytest.approx(gm / ids, rel=1e-9)
    assert p["vgs_v"] == vgs


def test_rewritten_slice_loads_the_same(tmp_path, table):
    # control for the rewritten bad files
    head, kinds, data = slice_parts()
    again = tables.Table(write_raw(tmp_path / "again.table", head, kinds, data))
    for vgs in (0.3, 0.5125):
        a = table.point("nmos", **BASE, vgs=vgs)
        b = again.point("nmos", **BASE, vgs=vgs)
        for k in a:
            assert b[k] == pytest.approx(a[k], rel=1e-12), k


def test_binary_raw_gives_the_ascii_numbers(tmp_path, table, raw):
    head, kinds, data = slice_parts()
    path = write_raw(tmp_path / "binary.raw", head, kinds, data, binary=True)
    assert b"\nBinary:\n" in path.read_bytes()

    fields, names, back = tables.read_raw(path)
    assert names == raw[1]
    assert fields["No. Points"] == "125"
    assert np.array_equal(back, raw[2])

    binary = tables.Table(path)
    for point in (dict(BASE, vgs=0.5), dict(w_um=1.5, l_um=0.7, vds=0.575, vsb=0.15, vgs=0.4125)):
        a = table.point("nmos", **point)
        b = binary.point("nmos", **point)
        assert a == b


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read table"):
        tables.Table(tmp_path / "none.table")


def test_ascii_cut_in_half_fails(tmp_path):
    blob = SLICE.read_bytes()
    path = tmp_path / "half.table"
    path.write_bytes(blob[:len(blob) // 2])
    with pytest.raises(TableError, match="truncated"):
        tables.Table(path)


@pytest.mark.parametrize("cut", [1, 5, 8])
def test_binary_with_bytes_cut_fails(tmp_path, cut):
    head, kinds, data = slice_parts()
    path = write_raw(tmp_path / "binary.raw", head, kinds, data, binary=True)
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(TableError, match="truncated"):
        tables.Table(path)


# one change to the slice text -> part of the message it must give
EDITS = {
    "points_garbled": ("head", "No. Points: 125", "No. Points: 12x5", "point count"),
    "flags_complex": ("head", "Flags: real", "Flags: complex", "expected real"),
    "value_garbled": ("values", None, "abc", "unparsed value"),
    "value_nan": ("values", None, "nan", "non-finite"),
    "vector_garbled": ("head", "@n.xn_0_0_0.nsg13_lv_nmos[cjd]", "@n.xn_0_0_0.cjd", "not understood"),
    "title_wrong": ("head", "Title: batlad device table, slice written by python3 -m batlad tables slice:",
                    "Title: dc sweep:", "not a batlad device table"),
    "title_lacks_vds": ("head", " vds_v=0.5:0.7", "", "lacks vds_v"),
    "title_lacks_l": ("head", " l_um=0.5,1", "", "lacks l_um"),
    "title_grid_garbled": ("head", "w_um=1,2", "w_um=1,two", "grid not understood"),
    "title_vgs_other_grid": ("head", "vgs_v=0.2:0.8", "vgs_v=0.25:0.85", "differ from the title's grid"),
    "vector_w_outside": ("head", "@n.xn_1_1_1.nsg13_lv_nmos[cdd]", "@n.xn_2_1_1.nsg13_lv_nmos[cdd]",
                         "outside the title's grid"),
    "vector_vsb_outside": ("head", "@n.xn_1_1_1.nsg13_lv_nmos[cdd]", "@n.xn_1_1_2.nsg13_lv_nmos[cdd]",
                           "outside the title's grid"),
    "vector_quantity_outside": ("head", "@n.xn_1_1_1.nsg13_lv_nmos[cdd]", "@n.xn_1_1_1.nsg13_lv_nmos[cxx]",
                                "outside the title's grid"),
    "vector_pmos_outside": ("head", "@n.xn_1_1_1.nsg13_lv_nmos[cdd]", "@n.xp_1_1_1.nsg13_lv_pmos[cdd]",
                            "outside the title's grid"),
}


@pytest.mark.parametrize("case", sorted(EDITS))
def test_edited_slice_fails(tmp_path, case):
    part, old, new, message = EDITS[case]
    path = edited(tmp_path, part, old, new)
    with pytest.raises(TableError, match=message):
        tables.Table(path)


@pytest.mark.parametrize("change", ["short", "index", "kind_split"])
def test_garbled_variable_line_fails(tmp_path, change):
    _, kinds, _ = slice_parts()
    names = [k[0] for k in kinds]
    i = names.index("@n.xn_0_0_0.nsg13_lv_nmos[cjd]")
    line = f"\t{i}\t{names[i]}\t{kinds[i][1]}\n"
    new = {"short": f"\t{i}\t{names[i]}\n",
           "index": f"\t{i + 40}\t{names[i]}\t{kinds[i][1]}\n",
           "kind_split": f"\t{i}\t{names[i]}\tcapa citance\n"}[change]
    path = edited(tmp_path, "head", line, new)
    with pytest.raises(TableError, match=f"variable line {i} not understood"):
        tables.Table(path)


@pytest.mark.parametrize("drop, message", [
    ("@n.xn_1_0_1.nsg13_lv_nmos[gmb]", "nmos gmb missing"),
    ("i(@n.xn_0_1_0.nsg13_lv_nmos[ids])", "nmos ids missing"),
    ("v(g)", "sweep vectors"),
])
def test_missing_vector_fails(tmp_path, drop, message):
    head, kinds, data = slice_parts()
    names = [k[0] for k in kinds]
    keep = [i for i, n in enumerate(names) if n != drop]
    assert len(keep) == len(names) - 1
    path = write_raw(tmp_path / "dropped.table", head, [kinds[i] for i in keep], data[:, keep])
    assert tables.read_raw(path)[2].shape == (125, len(names) - 1)
    with pytest.raises(TableError, match=message):
        tables.Table(path)


def test_vector_written_twice_fails(tmp_path):
    # a second gm column of xn_0_0_0 with other values: the reader keeps
    # whichever comes last unless it refuses the file
    head, kinds, data = slice_parts()
    names = [k[0] for k in kinds]
    i = names.index("@n.xn_0_0_0.nsg13_lv_nmos[gm]")
    path = write_raw(tmp_path / "twice.table", head, kinds + [kinds[i]],
                     np.column_stack([data, 2 * data[:, i]]))
    with pytest.raises(TableError, match="written twice"):
        tables.Table(path)


def test_vector_naming_two_devices_fails(tmp_path):
    head, kinds, data = slice_parts()
    names = [k[0] for k in kinds]
    i = names.index("@n.xn_0_0_0.nsg13_lv_nmos[gm]")
    kinds = list(kinds)
    kinds[i] = ("@n.xn_0_0_0.nsg13_lv_pmos[gm]",) + tuple(kinds[i][1:])
    path = write_raw(tmp_path / "two.table", head, kinds, data)
    with pytest.raises(TableError, match="names two devices"):
        tables.Table(path)


# LOOK-UPS OUTSIDE THE TABLE

@pytest.mark.parametrize("change", [
    {"l_um": 0.4}, {"l_um": 0.499}, {"l_um": 1.1},
    {"w_um": 3.0}, {"w_um": 0.9},
    {"vsb": 0.5}, {"vsb": -0.1},
    {"vds": 0.45}, {"vds": 0.75},
    {"vgs": 0.1}, {"vgs": 0.9}, {"vgs": 0.801},
], ids=lambda c: "_".join(f"{k}{v:g}" for k, v in c.items()))
def test_look_up_outside_table_fails(table, change):
    bias = dict(BASE, vgs=0.5)
    bias.update(change)
    with pytest.raises(TableError, match="outside the table|below the table"):
        table.point("nmos", **bias)


def test_gm_id_above_weak_inversion_maximum_fails(table):
    peak = table.curves("nmos", **BASE)["gm_id"].max()
    with pytest.raises(TableError, match="above the weak-inversion maximum"):
        table.point("nmos", **BASE, gm_id=peak + 0.1)


def test_gm_id_under_strong_inversion_end_fails(table):
    end = table.curves("nmos", **BASE)["gm_id"][-1]
    with pytest.raises(TableError, match="under the table's strong-inversion end"):
        table.point("nmos", **BASE, gm_id=end - 0.1)


@pytest.mark.parametrize("given", [{"vgs": 0.5, "gm_id": 10.0}, {}])
def test_vgs_and_gm_id_both_or_neither_fail(table, given):
    with pytest.raises(TableError, match="not both or neither"):
        table.point("nmos", **BASE, **given)


def test_device_not_in_table_fails(table):
    with pytest.raises(TableError, match="no pmos in this table"):
        table.point("pmos", **BASE, vgs=0.5)


def test_corner_not_built_fails(tmp_path):
    with pytest.raises(TableError, match="no table for corner 'nocorner'"):
        tables.load("nocorner", folder=tmp_path)


def test_load_finds_corner_folder(tmp_path):
    (tmp_path / "typical").mkdir()
    (tmp_path / "typical" / "table.raw").write_bytes(SLICE.read_bytes())
    t = tables.load("typical", folder=tmp_path)
    assert t.corner == "typical"
    assert tables.load("typical", folder=tmp_path) is t


def test_load_of_another_corners_table_fails(tmp_path):
    (tmp_path / "slow_hot").mkdir()
    (tmp_path / "slow_hot" / "table.raw").write_bytes(SLICE.read_bytes())
    with pytest.raises(TableError, match="holds corner 'typical', not 'slow_hot'"):
        tables.load("slow_hot", folder=tmp_path)


# LOOK-UPS BETWEEN GRID POINTS

@pytest.mark.parametrize("axis, low, mid, high", [
    ("l_um", 0.5, 0.7, 1.0),
    ("w_um", 1.0, 1.5, 2.0),
    ("vsb", 0.0, 0.15, 0.3),
    ("vds", 0.55, 0.575, 0.6),
    ("vgs", 0.5, 0.5125, 0.525),
])
def test_between_grid_points_lies_between(table, axis, low, mid, high):
    def id_w(x):
        bias = dict(BASE, vgs=0.5)
        bias[axis] = x
        return table.point("nmos", **bias)["id_w_ua_um"]

    a, m, b = id_w(low), id_w(mid), id_w(high)
    assert min(a, b) <= m <= max(a, b)


def test_id_w_falls_with_length(table):
    at = [table.point("nmos", **dict(BASE, l_um=l), vgs=0.5)["id_w_ua_um"] for l in (0.5, 0.7, 1.0)]
    assert at[0] > at[1] > at[2]


# ROUND TRIP

@pytest.mark.parametrize("bias", [BASE, {"w_um": 1.5, "l_um": 0.7, "vds": 0.575, "vsb": 0.15}],
                         ids=["grid", "between"])
@pytest.mark.parametrize("gm_id", [4.0, 10.0, 20.0, 27.0])
def test_gm_id_round_trip(table, bias, gm_id):
    vgs = table.point("nmos", **bias, gm_id=gm_id)["vgs_v"]
    assert table.point("nmos", **bias, vgs=vgs)["gm_id"] == pytest.approx(gm_id, abs=1e-4)


def test_gm_id_look_up_on_strong_inversion_side():
    # the slice starts at VGS 0.2 V, above the weak-inversion maximum, so its
    # gm/ID only falls; a rising-then-falling curve is put in its place to
    # give the look-up a side to choose
    t = tables.Table(SLICE)
    vg = t.grid["vgs_v"]
    bump = 5.0 + 25.0 * np.exp(-((vg - 0.35) / 0.15) ** 2)
    t.forms["nmos"]["gm_id"] = np.broadcast_to(bump, t.forms["nmos"]["gm_id"].shape).copy()

    vgs = t.point("nmos", **BASE, gm_id=20.0)["vgs_v"]
    assert vgs > 0.35
    assert CubicSpline(vg, bump)(vgs) == pytest.approx(20.0, abs=1e-4)
    assert t.point("nmos", **BASE, vgs=vgs)["gm_id"] == pytest.approx(20.0, abs=1e-4)


def test_slice_gm_id_look_up_above_peak_vgs(table):
    c = table.curves("nmos", **BASE)
    ipk, _ = tables.weak_inversion_max(c["gm_id"])
    assert table.point("nmos", **BASE, gm_id=15.0)["vgs_v"] > table.grid["vgs_v"][ipk]


# GREATEST VALUE AND ROOT

@pytest.mark.parametrize("curve, index, value", [
    ([1.0, 2.0, 3.0], 2, 3.0),
    ([3.0, 2.0, 1.0], 0, 3.0),
    ([1.0, 3.0, 2.0], 1, 3.0),
    ([np.nan, 1.0, 3.0, np.nan, 2.0], 2, 3.0),
    ([3.0, np.nan, 1.0], 0, 3.0),
])
def test_weak_inversion_max_picks_greatest(curve, index, value):
    assert tables.weak_inversion_max(np.array(curve)) == (index, value)


@pytest.mark.parametrize("curve", [[], [np.nan, np.nan]])
def test_weak_inversion_max_without_finite_point_fails(curve):
    with pytest.raises(TableError, match="no finite point"):
        tables.weak_inversion_max(np.array(curve))


# gm/ID = 30 exp(-((v - 0.3) / 0.2)^2): peak 30 at 0.3 V, 1.4e-4 at 1 V
BUMP_VG = np.linspace(0.0, 1.0, 41)
BUMP = 30.0 * np.exp(-((BUMP_VG - 0.3) / 0.2) ** 2)


@pytest.mark.parametrize("target", [15.0, 29.0, 1.0, 0.01])
def test_vgs_at_gm_id_root_on_falling_side(target):
    spline = CubicSpline(BUMP_VG, BUMP)
    vgs = tables.vgs_at_gm_id(BUMP_VG, BUMP, spline, target)
    exact = 0.3 + 0.2 * math.sqrt(math.log(30.0 / target))
    assert vgs > 0.3
    assert float(spline(vgs)) == pytest.approx(target, rel=1e-5)
    assert vgs == pytest.approx(exact, abs=1e-3)


def test_vgs_at_gm_id_at_grid_value():
    vg = np.array([0.0, 0.1, 0.2, 0.3])
    g = np.array([10.0, 20.0, 15.0, 5.0])
    assert tables.vgs_at_gm_id(vg, g, CubicSpline(vg, g), 15.0) == pytest.approx(0.2, abs=1e-6)
    assert tables.vgs_at_gm_id(vg, g, CubicSpline(vg, g), 20.0) == 0.1


@pytest.mark.parametrize("target, message", [
    (30.5, "above the weak-inversion maximum"),
    (1e-5, "under the table's strong-inversion end"),
])
def test_vgs_at_gm_id_out_of_curve_fails(target, message):
    with pytest.raises(TableError, match=message):
        tables.vgs_at_gm_id(BUMP_VG, BUMP, CubicSpline(BUMP_VG, BUMP), target)


# MODULE IMPORTS

def imported(module):
    """Modules a batlad file imports anywhere, function bodies included;
    batlad's own by their short names."""
    tree = ast.parse((ROOT / "batlad" / f"{module}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found |= {a.name.removeprefix("batlad.") for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            own = node.level > 0 or node.module == "batlad" or node.module.startswith("batlad.")
            if own and node.module in (None, "batlad"):
                found |= {a.name for a in node.names}
            elif own:
                found.add(node.module.removeprefix("batlad."))
            else:
                found.add(node.module)
    return found


def test_tables_imports_neither_mismatch_nor_tablecheck():
    found = imported("tables")
    assert "numpy" in found
    assert not found & {"mismatch", "tablecheck", "tablescmd"}


def test_verdicts_imports_nothing_of_batlad():
    found = imported("verdicts")
    assert found == {"math"}


def test_no_module_imports_the_tables_command():
    names = [p.stem for p in (ROOT / "batlad").glob("*.py") if p.stem != "tablescmd"]
    assert "tables" in names and "mismatch" in names
    assert not [n for n in names if "tablescmd" in imported(n)]


# COMMAND LINE

SUBCOMMANDS = {
    "build": ["specs/lpf3.toml", "--jobs", "2"],
    "query": ["nmos", "typical", "--w", "4", "--l", "0.5", "--gm-id", "8", "--vds", "0.6"],
    "pelgrom": [],
    "check": ["specs/lpf3.toml"],
    "note": ["specs/lpf3.toml"],
    "slice": ["out.table"],
}


def test_tables_help_lists_every_subcommand(capsys):
    with pytest.raises(SystemExit) as e:
        cli.main(["tables", "-h"])
    assert e.value.code == 0
    assert "{build,query,pelgrom,check,note,slice}" in capsys.readouterr().out


@pytest.mark.parametrize("cmd", sorted(SUBCOMMANDS))
def test_tables_command_reaches_subcommand(cmd, capsys):
    with pytest.raises(SystemExit) as e:
        cli.main(["tables", cmd, "-h"])
    assert e.value.code == 0
    assert capsys.readouterr().out.startswith(f"usage: python3 -m batlad tables {cmd}")
    assert tablescmd.parser().parse_args([cmd] + SUBCOMMANDS[cmd]).cmd == cmd


def test_query_arguments_parse():
    args = tablescmd.parser().parse_args(["query"] + SUBCOMMANDS["query"])
    assert (args.device, args.corner, args.w, args.l, args.vds, args.vsb, args.gm_id, args.vgs) == \
        ("nmos", "typical", 4.0, 0.5, 0.6, 0.0, 8.0, None)


@pytest.mark.parametrize("argv", [
    [],
    ["bogus"],
    ["query", "nmos", "typical", "--w", "4", "--l", "0.5", "--vds", "0.6"],
    ["query", "nmos", "typical", "--w", "4", "--l", "0.5", "--vds", "0.6", "--gm-id", "8", "--vgs", "0.5"],
    ["query", "nfet", "typical", "--w", "4", "--l", "0.5", "--vds", "0.6", "--gm-id", "8"],
    ["query", "nmos", "typical", "--w", "four", "--l", "0.5", "--vds", "0.6", "--gm-id", "8"],
    ["build"],
])
def test_tables_command_bad_arguments_fail(argv):
    with pytest.raises(SystemExit) as e:
        cli.main(["tables"] + argv)
    assert e.value.code == 2
