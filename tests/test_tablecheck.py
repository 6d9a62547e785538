from pathlib import Path

import numpy as np
import pytest

from batlad import mismatch, spec, tablecheck, tables, verdicts
from batlad.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
SLICE = ROOT / "tests" / "cases" / "tables" / "typical_slice.table"
K_B = 1.380649e-23
Q_E = 1.602176634e-19

LIMITS = {
    "ID_PCT": "%", "GM_GDS_PCT": "%", "CAP_PCT": "%", "NOISE_PCT": "%", "VOLT_MV": "mV",
    "MISMATCH_PCT": "%", "TEMP_RATIO_PCT": "%", "WEAK_INVERSION_PCT": "%",
}
TYPICAL = spec.Corner("typical", "tt", 27.0, "typ", True)
SLOW_HOT = spec.Corner("slow_hot", "ss", 85.0, "wcs", True)

# W 1, L 1, VDS 0.6, VSB 0: inside the slice, vector xn_0_1_0
SLICE_DEVICE = {"w_um": 1.0, "l_um": 1.0, "vds": 0.6, "vsb": 0.0}
SLICE_VECTOR = "@n.xn_0_1_0.nsg13_lv_nmos"


@pytest.fixture(scope="module")
def table():
    return tables.Table(SLICE)


def raw_at(vector, quantity, vgs, vds):
    _, names, data = tables.read_raw(SLICE)
    row = [i for i in range(len(data))
           if abs(data[i, names.index("v(g)")] - vgs) < 1e-9 and abs(data[i, names.index("v(d)")] - vds) < 1e-9]
    assert len(row) == 1
    name = next(n for n in (f"{vector}[{quantity}]", f"i({vector}[{quantity}])", f"v({vector}[{quantity}])")
                if n in names)
    return data[row[0], names.index(name)]


# LIMITS JUST PAST

def test_limit_constants_are_the_listed_ones():
    found = {k for k, v in vars(tablecheck).items()
             if k.isupper() and k.endswith(("_PCT", "_MV")) and isinstance(v, float)}
    assert found == set(LIMITS)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("name", sorted(LIMITS))
def test_limit_one_percent_inside_passes_outside_fails(name, sign):
    limit = getattr(tablecheck, name)
    assert limit > 0
    inside = verdicts.item(name.lower(), sign * 0.99 * limit, limit, LIMITS[name])
    outside = verdicts.item(name.lower(), sign * 1.01 * limit, limit, LIMITS[name])
    assert inside["pass"] is True
    assert outside["pass"] is False
    assert outside["value"] == sign * 1.01 * limit


def test_item_nan_fails():
    assert verdicts.item("x", float("nan"), 3.0, "%")["pass"] is False


@pytest.mark.parametrize("value, reference", [
    (1.0, 0.0), (0.0, 0.0), (1.0, float("nan")), (1.0, float("inf")), (float("nan"), 1.0), (float("-inf"), 1.0),
])
def test_error_pct_without_comparable_reference_fails(value, reference):
    with pytest.raises(TableError, match="cannot compare"):
        tablecheck.error_pct(value, reference)


def test_error_pct_sense():
    assert tablecheck.error_pct(103, 100) == 3
    assert tablecheck.error_pct(97, 100) == -3


# WORST ITEM

# first pair: 5 against 3 is 1.67 times its limit, -15 against 10 is 1.5;
# second pair, all passing: 2 against 10 is 0.2, -2 against 3 is 0.67
@pytest.mark.parametrize("a, b, expected", [
    (("a", 5.0, 3.0, "%"), ("b", -15.0, 10.0, "mV"), "a"),
    (("a", 2.0, 10.0, "%"), ("b", -2.0, 3.0, "%"), "b"),
])
@pytest.mark.parametrize("order", [0, 1])
def test_worst_relative_to_own_limit(a, b, expected, order):
    items = [verdicts.item(*a), verdicts.item(*b)]
    items = items if order == 0 else items[::-1]
    assert verdicts.worst(items)["name"] == expected


# a NaN item fails, so the worst line should name it whatever its place
@pytest.mark.parametrize("order", [0, 1])
def test_worst_names_nan_item(order):
    a = verdicts.item("a", float("nan"), 10.0, "mV")
    b = verdicts.item("b", 2.0, 3.0, "%")
    items = [a, b] if order == 0 else [b, a]
    assert verdicts.worst(items)["name"] == "a"


def test_worst_of_nothing_fails():
    with pytest.raises(verdicts.VerdictError, match="no items"):
        verdicts.worst([])


def test_report_with_every_item_listed_fails():
    items = [verdicts.item("a", 1.0, 3.0, "%")]
    with pytest.raises(verdicts.VerdictError, match="no items"):
        tablecheck.report(items, listed={"a"})


# PRINTED VALUES

LOG = """Circuit: batlad table check: corner=typical
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
@n.xn.nsg13_lv_nmos[ids] = 1.234560e-05
@n.xn.nsg13_lv_nmos[gm] = 2.000000e-04
  ac_cgg_n = 3.1e-15
"""


def test_parse_prints_picks_named_values():
    found = tablecheck.parse_prints(LOG, ["@n.xn.nsg13_lv_nmos[ids]", "ac_cgg_n"])
    assert found == {"@n.xn.nsg13_lv_nmos[ids]": 1.23456e-05, "ac_cgg_n": 3.1e-15}


def test_parse_prints_missing_name_fails():
    with pytest.raises(TableError, match=r"no value for @n\.xp\.nsg13_lv_pmos\[ids\]"):
        tablecheck.parse_prints(LOG, ["@n.xn.nsg13_lv_nmos[ids]", "@n.xp.nsg13_lv_pmos[ids]"])


def test_parse_prints_garbled_number_fails():
    with pytest.raises(TableError, match="not a number"):
        tablecheck.parse_prints(LOG + "@x[ids] = 1.2.3\n", ["@x[ids]"])


# REPORT

def test_report_lines():
    items = [verdicts.item("typical.nmos.id_err_pct", 1.0, 3.0, "%"),
             verdicts.item("typical.nmos.vth_err_mv", -12.5, 10.0, "mV"),
             verdicts.item("typical.nmos.cgg_err_pct", -2.9, 3.0, "%")]
    lines = tablecheck.report(items).splitlines()
    assert len(lines) == len(items) + 2
    for it, ln in zip(items, lines):
        assert ln.startswith(it["name"] + " = ")
        assert ln.endswith(" pass" if it["pass"] else " FAIL")
    assert lines[1].endswith(" FAIL")
    assert lines[3].startswith("worst = typical.nmos.vth_err_mv -12.500")
    assert lines[4] == "table check: 2 of 3 items pass, 0 listed misses"


# HAND FIGURE

def test_weak_inversion_peak_at_range_end_fails(table, monkeypatch):
    # the slice's VGS starts at 0.2 V, above the weak-inversion maximum, so
    # its greatest gm/ID lies on its first point and is no maximum at all
    monkeypatch.setattr(tablecheck, "WEAK_INVERSION_DEVICE", SLICE_DEVICE)
    with pytest.raises(TableError, match="not inside the table"):
        tablecheck.weak_inversion(TYPICAL, table, "nmos")


def peaked_table():
    """The slice with a gm/ID curve that rises to a peak at 0.35 V and
    falls, in place of its own, which only falls."""
    t = tables.Table(SLICE)
    vg = t.grid["vgs_v"]
    bump = 5.0 + 25.0 * np.exp(-((vg - 0.35) / 0.15) ** 2)
    t.forms["nmos"]["gm_id"] = np.broadcast_to(bump, t.forms["nmos"]["gm_id"].shape).copy()
    return t


def test_weak_inversion_hand_figure(monkeypatch):
    monkeypatch.setattr(tablecheck, "WEAK_INVERSION_DEVICE", SLICE_DEVICE)
    t = peaked_table()
    f = tablecheck.weak_inversion(TYPICAL, t, "nmos")
    assert f["vgs_v"] == pytest.approx(0.35)
    assert f["table_gm_id"] == pytest.approx(30.0, rel=1e-9)

    c = t.curves("nmos", **SLICE_DEVICE)
    i = int(np.argmin(abs(t.grid["vgs_v"] - 0.35)))
    assert f["n"] == pytest.approx(1 + c["gmb_id"][i] / 30.0, rel=1e-9)
    hand = 1 / (f["n"] * K_B * 300.15 / Q_E)
    assert f["hand_gm_id"] == pytest.approx(hand, rel=1e-9)


def test_table_at_wrong_temperature_fails_ratio(monkeypatch):
    # one table (27 C) stands in for slow_hot at 85 C too: the table's ratio
    # is 1 where the hand figures' ratio is 358.15 / 300.15 with the same n
    monkeypatch.setattr(tablecheck, "WEAK_INVERSION_DEVICE", SLICE_DEVICE)
    monkeypatch.setattr(tablecheck, "DEVICES", {"nmos": tables.DEVICES["nmos"]})
    t = peaked_table()
    items = tablecheck.weak_inversion_items([TYPICAL, SLOW_HOT], {"typical": t, "slow_hot": t})
    ratio = {it["name"]: it for it in items}["slow_hot_over_typical.nmos.weak_inversion_ratio_err_pct"]
    assert ratio["value"] == pytest.approx(100 * (358.15 / 300.15 - 1), rel=1e-9)
    assert ratio["limit"] == tablecheck.TEMP_RATIO_PCT
    assert ratio["pass"] is False
    assert len(items) == 3


# LISTED MISSES

def test_listed_miss_does_not_fail_the_check():
    items = [verdicts.item("a", 1.0, 3.0, "%"), verdicts.item("b", 30.0, 20.0, "%")]
    assert verdicts.failed(items, listed={"b"}) == []
    assert verdicts.verdict(items[1], listed={"b"}) == "MISS (listed)"
    assert tablecheck.report(items, listed={"b"}).splitlines()[-1] == \
        "table check: 1 of 1 items pass, 1 listed misses"


def test_unlisted_failure_fails_the_check():
    items = [verdicts.item("a", 1.0, 3.0, "%"), verdicts.item("b", 30.0, 20.0, "%")]
    assert [it["name"] for it in verdicts.failed(items, listed={"a"})] == ["b"]
    assert verdicts.verdict(items[1], listed={"a"}) == "FAIL"


def test_listed_miss_that_passes_says_so():
    it = verdicts.item("b", 10.0, 20.0, "%")
    assert verdicts.verdict(it, listed={"b"}) == "pass (listed miss passes now)"


def test_listed_misses_are_mismatch_check_items():
    # every listed name is one the check makes, so a renamed item cannot
    # leave a stale entry that hides nothing
    names = {f"mismatch.{dev}.w{w:g}_l{l:g}.{k}" for dev in tables.DEVICES
             for w, l in mismatch.CHECK_SHAPES
             for k in ("sigma_vt_err_pct", "sigma_beta_err_pct")}
    assert tablecheck.LISTED_MISSES <= names


def test_table_of_other_temperature_than_spec_fails(tmp_path, monkeypatch):
    # a table built before the spec file's corner changed
    (tmp_path / "typical").mkdir()
    (tmp_path / "typical" / "table.raw").write_bytes(SLICE.read_bytes())
    warm = spec.Corner("typical", "tt", 40.0, "typ", True)

    class OneCorner:
        path = "specs/x.toml"

        def signoff_corners(self):
            return [warm]

    with pytest.raises(TableError, match="run make tables"):
        tablecheck.run(OneCorner(), folder=tmp_path)


# SATURATED PAIRS RUN

POINT = {"tag": "pmos.w4_l0.5.tune1", "dev": "pmos", "w_um": 4.0, "l_um": 0.5, "vgs_v": 0.5888,
         "vds_v": 0.3, "vdsat_v": 0.2192, "kappa": 0.5}


def test_pair_sat_run_without_raw_file_fails(tmp_path, monkeypatch):
    # ngspice that ends without writing pairs.raw
    runs = []
    monkeypatch.setattr(mismatch, "sat_points", lambda table, entry, tune_ua, sink: [POINT])
    monkeypatch.setattr(tables, "run_ngspice", lambda deck, folder: runs.append(Path(folder)) or "")
    with pytest.raises(TableError, match="cannot read"):
        tablecheck.pair_sat_run(None, {}, (1.0, 10.0), (0.5, 0.2, 10.0), folder=tmp_path)
    assert runs == [tmp_path / "check" / "pair_sat"]


def test_pair_sat_run_garbled_raw_file_fails(tmp_path, monkeypatch):
    def run(deck, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "pairs.raw").write_text("Title: batlad saturated pairs: seed=1003 pairs=200 points=1\n"
                                                "No. Variables: 1203\nBinary:\n")
        return ""

    monkeypatch.setattr(mismatch, "sat_points", lambda table, entry, tune_ua, sink: [POINT])
    monkeypatch.setattr(tables, "run_ngspice", run)
    with pytest.raises(TableError, match="header lacks"):
        tablecheck.pair_sat_run(None, {}, (1.0, 10.0), (0.5, 0.2, 10.0), folder=tmp_path)


def test_sink_point_is_the_integrator_models():
    # the saturated sink pair sits where models.integ_op puts integ's sink
    from batlad import design as design_mod
    from batlad import models, tables
    table = tables.load(mismatch.SAT_CORNER)
    entry = mismatch.integ_entry()
    tune, sink = tablecheck.unit_currents(table, entry, mismatch.tune_ends_ua())
    op = models.integ_op(table, models.IntegSizes.from_design(design_mod.load()))
    assert sink == (*op["sink_bias_v"], 1e6 * op["i_bias_a"])
    first = models.IntegSizes.from_design(design_mod.core(design_mod.load()), mismatch.tune_ends_ua()[0], "integ1")
    assert tune[0] == 1e6 * models.integ_op(table, first)["i_main_a"]
    # the unit carries what the op's own sink stack gives at that point
    p, _ = op["sinks"]
    assert p.id_a(*op["sink_bias_v"]) == pytest.approx(op["i_bias_a"], rel=1e-6)
