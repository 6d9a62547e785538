import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from batlad import mismatch, tablecheck, tables
from batlad.tables import DEVICES, TableError

SLICE = Path(__file__).resolve().parent / "cases" / "tables" / "typical_slice.table"

TERM = {"a": 5.0, "sw": 0.5, "sl": 0.4}
CONSTANTS = {
    dev: {"vt": {"a": 5.0, "sw": 0.5, "sl": 0.4}, "beta": {"a": 1.2, "sw": 0.3, "sl": 0.2},
          "fit_shapes": [{"w_um": 1.0, "l_um": 1.0, "pairs": 200}, {"w_um": 4.0, "l_um": 0.14, "pairs": 200}],
          "check_shapes": [{"w_um": 0.3, "l_um": 0.15, "pairs": 200}, {"w_um": 5.0, "l_um": 0.7, "pairs": 200}]}
    for dev in DEVICES
}
for _dev, _c in CONSTANTS.items():
    for _row in _c["fit_shapes"] + _c["check_shapes"]:
        _row["sigma_vt_mv"] = mismatch.predict(_c["vt"], _row["w_um"], _row["l_um"])
        _row["sigma_beta_pct"] = mismatch.predict(_c["beta"], _row["w_um"], _row["l_um"])


def write_json(tmp_path, data):
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(data))
    return path


# FIT

@pytest.mark.parametrize("term", [
    {"a": 5.0, "sw": 0.5, "sl": 0.4},
    {"a": 3.0, "sw": 0.05, "sl": 0.02},
])
def test_fit_recovers_constants(term):
    rows = [{"w_um": w, "l_um": l, "sigma": mismatch.predict(term, w, l)} for w, l in mismatch.fit_shapes()]
    got = mismatch.fit(rows, "sigma")
    for k in ("a", "sw", "sl"):
        assert got[k] == pytest.approx(term[k], rel=1e-6), k


@pytest.mark.parametrize("zero", ["sw", "sl"])
def test_fit_returns_zero_term_near_zero(zero):
    term = dict(TERM, **{zero: 0.0})
    rows = [{"w_um": w, "l_um": l, "sigma": mismatch.predict(term, w, l)} for w, l in mismatch.fit_shapes()]
    got = mismatch.fit(rows, "sigma")
    assert got[zero] < 1e-4
    for k in ("a", "sw", "sl"):
        if k != zero:
            assert got[k] == pytest.approx(term[k], rel=1e-6), k


def test_predict_hand_figures():
    assert mismatch.predict(TERM, 1.0, 1.0) == pytest.approx(math.sqrt(5.0 ** 2 + 0.5 ** 2 + 0.4 ** 2), rel=1e-12)
    # W 2, L 0.5: area 1, sW / W = 0.25, sL / L = 0.8
    assert mismatch.predict(TERM, 2.0, 0.5) == pytest.approx(math.sqrt(25 + 0.0625 + 0.64), rel=1e-12)


# FIT SHAPES

def test_fit_shapes_areas_and_aspects():
    shapes = mismatch.fit_shapes()
    wanted = [(a, r) for a in mismatch.FIT_AREAS_UM2 for r in mismatch.FIT_ASPECTS]
    assert len(shapes) == len(wanted)
    for (w, l), (area, aspect) in zip(shapes, wanted):
        assert w * l == pytest.approx(area, rel=0.01), (w, l)
        assert w / l == pytest.approx(aspect, rel=0.05), (w, l)
        assert l >= 0.13
        for x in (w, l):
            assert abs(x / 0.005 - round(x / 0.005)) < 1e-6, x
    assert len({a for a in mismatch.FIT_AREAS_UM2 if 0.5 <= a <= 16}) >= 3


# CONSTANTS FILE

def test_load_constants_reads_good_file(tmp_path):
    assert mismatch.load_constants(write_json(tmp_path, CONSTANTS)) == CONSTANTS


def test_load_constants_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read mismatch constants"):
        mismatch.load_constants(tmp_path / "none.json")


def test_load_constants_garbled_json_fails(tmp_path):
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(CONSTANTS)[:-40])
    with pytest.raises(TableError, match="not JSON"):
        mismatch.load_constants(path)


def test_load_constants_without_pmos_beta_fails(tmp_path):
    data = copy.deepcopy(CONSTANTS)
    del data["pmos"]["beta"]
    with pytest.raises(TableError, match="pmos.beta incomplete"):
        mismatch.load_constants(write_json(tmp_path, data))


def test_load_constants_without_a_term_fails(tmp_path):
    data = copy.deepcopy(CONSTANTS)
    del data["nmos"]["vt"]["sl"]
    with pytest.raises(TableError, match="nmos.vt incomplete"):
        mismatch.load_constants(write_json(tmp_path, data))


# A JSON true is a bool, which Python counts as the int 1; spec.py refuses
# bools as numbers.
@pytest.mark.parametrize("value", [-0.5, "0.5", None, float("nan"), float("inf"), [0.5], True],
                         ids=["negative", "string", "null", "nan", "inf", "list", "true"])
def test_load_constants_bad_value_fails(tmp_path, value):
    data = copy.deepcopy(CONSTANTS)
    data["pmos"]["beta"]["sw"] = value
    with pytest.raises(TableError, match="pmos.beta has a value that is not a non-negative number"):
        mismatch.load_constants(write_json(tmp_path, data))


def test_constants_without_check_shapes_fail_as_table_error(tmp_path):
    # load_constants reads only the vt and beta terms; the check's mismatch
    # items then read check_shapes, which nothing has checked
    data = copy.deepcopy(CONSTANTS)
    del data["nmos"]["check_shapes"]
    with pytest.raises(TableError):
        tablecheck.mismatch_items(mismatch.load_constants(write_json(tmp_path, data)))


def test_constants_with_no_check_shape_fail(tmp_path):
    # with no check row a device would give no mismatch item and the check
    # would pass without judging it
    data = copy.deepcopy(CONSTANTS)
    data["nmos"]["check_shapes"] = []
    with pytest.raises(TableError):
        tablecheck.mismatch_items(mismatch.load_constants(write_json(tmp_path, data)))


# CHECK SHAPES AGAINST THE FIT

def test_mismatch_items_on_fit_pass():
    items = tablecheck.mismatch_items(CONSTANTS)
    assert len(items) == 2 * len(DEVICES) * 2
    assert all(it["pass"] and abs(it["value"]) < 1e-9 for it in items)


def test_mismatch_items_measured_off_fit_fails():
    # measured 30 % under the fit: the fit reads 1 / 0.7 - 1 = 42.9 % over
    data = copy.deepcopy(CONSTANTS)
    data["pmos"]["check_shapes"][1]["sigma_vt_mv"] *= 0.7
    items = {it["name"]: it for it in tablecheck.mismatch_items(data)}
    bad = items["mismatch.pmos.w5_l0.7.sigma_vt_err_pct"]
    assert bad["value"] == pytest.approx(100 * (1 / 0.7 - 1), rel=1e-9)
    assert bad["pass"] is False
    assert sum(not it["pass"] for it in items.values()) == 1


# PAIRS RAW FILE

SHAPES = [(1.0, 0.5), (2.0, 0.25)]
PAIRS = 5


def pair_values(dev, seed=7):
    """ids, gm, vth of every instance x{shape}_{k}. The kit's PMOS gives
    them positive too; here its ids and vth are negative, to show that
    pair_sigmas takes magnitudes."""
    rng = np.random.default_rng(seed)
    sign = 1.0 if dev == "nmos" else -1.0
    out = {}
    for si in range(len(SHAPES)):
        for k in range(2 * PAIRS):
            out[(si, k)] = {"ids": sign * 50e-6 * (1 + 0.02 * rng.standard_normal()),
                            "gm": 4e-4 * (1 + 0.02 * rng.standard_normal()),
                            "vth": sign * (0.35 + 0.004 * rng.standard_normal())}
    return out


def write_pairs_raw(path, dev, values, drop=None, seed=7):
    """Binary op raw file with ngspice's header lines less Date and
    Command; ids named i(...), vth v(...), gm bare, as ngspice names them
    in pairs.raw, columns in a shuffled order."""
    model = DEVICES[dev]
    wrap = {"ids": "i({})", "gm": "{}", "vth": "v({})"}
    kind = {"ids": "current", "gm": "admittance", "vth": "voltage"}
    cols = [(wrap[q].format(f"@n.x{si}_{k}.n{model}[{q}]"), kind[q], v[q])
            for (si, k), v in values.items() for q in ("ids", "gm", "vth")]
    cols = [c for c in cols if c[0] != drop]
    order = np.random.default_rng(seed).permutation(len(cols))
    cols = [cols[i] for i in order]
    head = [f"Title: batlad mismatch pairs: device={dev} seed={seed} pairs={PAIRS}",
            "Plotname: Operating Point", "Flags: real",
            f"No. Variables: {len(cols)}", "No. Points: 1", "Variables:"]
    head += [f"\t{i}\t{name}\t{k}" for i, (name, k, _) in enumerate(cols)]
    data = np.array([[v for _, _, v in cols]], dtype="<f8")
    path.write_bytes(("\n".join(head) + "\n").encode() + b"Binary:\n" + data.tobytes())
    return path


@pytest.mark.parametrize("dev", list(DEVICES))
def test_pair_sigmas_equal_own_calculation(tmp_path, dev):
    values = pair_values(dev)
    path = write_pairs_raw(tmp_path / "pairs.raw", dev, values)
    rows = mismatch.pair_sigmas(path, dev, SHAPES, pairs=PAIRS)
    assert len(rows) == len(SHAPES)

    for si, ((w, l), row) in enumerate(zip(SHAPES, rows)):
        dvt, dbeta = [], []
        for p in range(PAIRS):
            a, b = values[(si, 2 * p)], values[(si, 2 * p + 1)]
            ids_a, ids_b = abs(a["ids"]), abs(b["ids"])
            ids_mean = (ids_a + ids_b) / 2
            gm_id = (abs(a["gm"]) + abs(b["gm"])) / 2 / ids_mean
            d = abs(a["vth"]) - abs(b["vth"])
            dvt.append(d)
            dbeta.append((ids_a - ids_b) / ids_mean + gm_id * d)
        assert (row["w_um"], row["l_um"], row["pairs"]) == (w, l, PAIRS)
        assert row["sigma_vt_mv"] == pytest.approx(np.std(dvt, ddof=1) * 1e3, rel=1e-12)
        assert row["sigma_beta_pct"] == pytest.approx(np.std(dbeta, ddof=1) * 100, rel=1e-12)
        assert row["sigma_vt_mv"] > 0 and row["sigma_beta_pct"] > 0


@pytest.mark.parametrize("drop", ["i(@n.x1_3.nsg13_lv_nmos[ids])", "@n.x0_0.nsg13_lv_nmos[gm]",
                                  "v(@n.x1_9.nsg13_lv_nmos[vth])"])
def test_pair_sigmas_missing_vector_fails(tmp_path, drop):
    path = write_pairs_raw(tmp_path / "pairs.raw", "nmos", pair_values("nmos"), drop=drop)
    with pytest.raises(TableError, match="missing"):
        mismatch.pair_sigmas(path, "nmos", SHAPES, pairs=PAIRS)


def test_pair_sigmas_more_pairs_than_written_fails(tmp_path):
    path = write_pairs_raw(tmp_path / "pairs.raw", "nmos", pair_values("nmos"))
    with pytest.raises(TableError, match=f"not a run of {PAIRS + 1} nmos pairs"):
        mismatch.pair_sigmas(path, "nmos", SHAPES, pairs=PAIRS + 1)


def test_pair_sigmas_other_device_fails(tmp_path):
    path = write_pairs_raw(tmp_path / "pairs.raw", "nmos", pair_values("nmos"))
    with pytest.raises(TableError, match="not a run of"):
        mismatch.pair_sigmas(path, "pmos", SHAPES, pairs=PAIRS)


def test_pair_sigmas_extra_vector_fails(tmp_path):
    values = pair_values("nmos")
    values[(len(SHAPES), 0)] = values[(0, 0)]
    path = write_pairs_raw(tmp_path / "pairs.raw", "nmos", values)
    with pytest.raises(TableError, match="vectors"):
        mismatch.pair_sigmas(path, "nmos", SHAPES, pairs=PAIRS)


# SATURATED PAIRS

SAT_POINTS = [
    {"tag": "pmos.w2_l0.5.tune1", "dev": "pmos", "w_um": 2.0, "l_um": 0.5, "vgs_v": 0.5888, "vds_v": 0.3,
     "vdsat_v": 0.2192, "kappa": 0.5},
    {"tag": "nmos.w4_l2.id10ua", "dev": "nmos", "w_um": 4.0, "l_um": 2.0, "vgs_v": 0.3882, "vds_v": 0.3438,
     "vdsat_v": 0.1844, "kappa": 0.7},
]
SAT_PAIRS = 4
# currents (uA) of the four pairs of each point; dID/ID of the PMOS pairs
# is 2 (a - b) / (a + b) = 0.02, 0.04, -0.02, 0: mean 0.01, squares of the
# deviations 1, 9, 9, 1 (x 1e-4), sample variance 20e-4 / 3, sigma 2.582 %;
# of the NMOS pairs 0.01, -0.01, 0.03, -0.03: mean 0, variance 20e-4 / 3
SAT_IDS_UA = [[(10.1, 9.9), (10.2, 9.8), (9.9, 10.1), (10.0, 10.0)],
              [(10.05, 9.95), (9.95, 10.05), (10.15, 9.85), (9.85, 10.15)]]
SAT_GM_ID = (8.0, 10.0)
SAT_SIGMA_PCT = 100 * math.sqrt(20e-4 / 3)
# each device's gm departs from the pair's mean half as far as its current
# (a pair's currents add to 20 uA), so dgm/gm is half of dID/ID
SAT_GM_SHARE = 0.5


def sat_values(vdss=(0.2, 0.18), ids=SAT_IDS_UA):
    """Vectors of a run as ngspice names them, PMOS lines negative and
    PMOS ids, gm and vdss as the kit gives them (magnitudes are taken)."""
    out = {}
    for pi, p in enumerate(SAT_POINTS):
        sign = 1.0 if p["dev"] == "nmos" else -1.0
        model = DEVICES[p["dev"]]
        out[(f"v(g{pi})", "voltage")] = sign * p["vgs_v"]
        out[(f"v(d{pi})", "voltage")] = sign * p["vds_v"]
        for j, pair in enumerate(ids[pi]):
            for h, i_ua in enumerate(pair):
                base = f"@n.xs{pi}_{2 * j + h}.n{model}"
                out[(f"i({base}[ids])", "current")] = sign * i_ua * 1e-6
                out[(f"{base}[gm]", "admittance")] = SAT_GM_ID[pi] * (10 + SAT_GM_SHARE * (i_ua - 10)) * 1e-6
                out[(f"v({base}[vdss])", "voltage")] = vdss[pi]
    return out


def write_sat_raw(path, values, title=None, drop=None, truncate=0):
    cols = [(n, k, v) for (n, k), v in values.items() if n != drop]
    title = title or f"batlad saturated pairs: seed={mismatch.SAT_SEED} pairs={SAT_PAIRS} points={len(SAT_POINTS)}"
    head = [f"Title: {title}", "Plotname: Operating Point", "Flags: real",
            f"No. Variables: {len(cols)}", "No. Points: 1", "Variables:"]
    head += [f"\t{i}\t{n}\t{k}" for i, (n, k, _) in enumerate(cols)]
    data = np.array([[v for _, _, v in cols]], dtype="<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\n").encode() + b"Binary:\n" + data[:len(data) - truncate])
    return path


def test_sat_sigmas_hand_calculation(tmp_path):
    rows = mismatch.sat_sigmas(write_sat_raw(tmp_path / "pairs.raw", sat_values()), SAT_POINTS, pairs=SAT_PAIRS)
    assert [r["tag"] for r in rows] == [p["tag"] for p in SAT_POINTS]
    for r, gm_id, vdss in zip(rows, SAT_GM_ID, (0.2, 0.18)):
        assert r["sigma_id_pct"] == pytest.approx(SAT_SIGMA_PCT, rel=1e-9)
        assert r["sigma_id_pct"] == pytest.approx(2.5820, abs=1e-4)
        assert r["sigma_gm_pct"] == pytest.approx(SAT_GM_SHARE * SAT_SIGMA_PCT, rel=1e-9)
        assert r["sigma_gm_pct"] == pytest.approx(1.2910, abs=1e-4)
        assert r["gm_id"] == pytest.approx(gm_id, rel=1e-12)
        assert r["id_ua"] == pytest.approx(10.0, rel=1e-12)
        assert r["margin_mv"] == pytest.approx(1e3 * (r["vds_v"] - vdss), rel=1e-9)
        assert r["pairs"] == SAT_PAIRS
    assert [r["kappa"] for r in rows] == [0.5, 0.7]


def test_sat_sigma_is_of_pairs_not_of_all_devices(tmp_path):
    # the same eight currents paired otherwise: (10.1, 10.2), (9.9, 9.8), ...
    # gives dID/ID 0.0099, 0.0102, -0.0101, 0, another sigma
    ids = [[(10.1, 10.2), (9.9, 9.8), (9.9, 10.0), (10.1, 10.0)], SAT_IDS_UA[1]]
    rows = mismatch.sat_sigmas(write_sat_raw(tmp_path / "pairs.raw", sat_values(ids=ids)), SAT_POINTS,
                               pairs=SAT_PAIRS)
    d = [2 * (a - b) / (a + b) for a, b in ids[0]]
    assert rows[0]["sigma_id_pct"] == pytest.approx(100 * np.std(d, ddof=1), rel=1e-9)
    assert rows[0]["sigma_id_pct"] < 0.5 * SAT_SIGMA_PCT


def test_sat_fit_hand_figure():
    # W 2, L 0.5: sigma_VT^2 = 25 + 0.25^2 + 0.8^2 = 25.7025 mV^2,
    # sigma_beta^2 = 1.44 + 0.15^2 + 0.4^2 = 1.6225 %^2; at gm/ID 8:
    # (8 x 5.06976 mV)^2 = 16.4496 %^2, with beta 18.0721 %^2, 4.25113 %
    got = mismatch.sat_sigma_fit_pct(CONSTANTS, "pmos", 2.0, 0.5, 8.0)
    assert got == pytest.approx(math.sqrt((8 * math.sqrt(25.7025) / 10) ** 2 + 1.6225), rel=1e-12)
    assert got == pytest.approx(4.25113, abs=1e-5)


def test_sat_gm_fit_hand_figure():
    # the same unit at kappa 0.5: (0.5 x 8 x 5.06976 mV)^2 = 4.11240 %^2,
    # with beta 5.73490 %^2, 2.39477 %
    got = mismatch.sat_gm_sigma_fit_pct(CONSTANTS, "pmos", 2.0, 0.5, 8.0, 0.5)
    assert got == pytest.approx(math.sqrt((0.5 * 8 * math.sqrt(25.7025) / 10) ** 2 + 1.6225), rel=1e-12)
    assert got == pytest.approx(2.39477, abs=1e-5)
    assert mismatch.sat_gm_sigma_fit_pct(CONSTANTS, "pmos", 2.0, 0.5, 8.0, 1.0) == \
        pytest.approx(mismatch.sat_sigma_fit_pct(CONSTANTS, "pmos", 2.0, 0.5, 8.0), rel=1e-12)


def sat_row(id_measured_over_fit, gm_measured_over_fit=1.0):
    p = SAT_POINTS[0]
    fit = mismatch.sat_sigma_fit_pct(CONSTANTS, p["dev"], p["w_um"], p["l_um"], 8.0)
    fit_gm = mismatch.sat_gm_sigma_fit_pct(CONSTANTS, p["dev"], p["w_um"], p["l_um"], 8.0, p["kappa"])
    return dict(p, pairs=200, id_ua=10.0, gm_id=8.0, margin_mv=80.0, sigma_id_pct=fit * id_measured_over_fit,
                sigma_gm_pct=fit_gm * gm_measured_over_fit)


# the item is (fit - measured) / measured: measured = fit / 1.201 reads
# +20.1 %, fit / 0.799 reads -20.1 %
@pytest.mark.parametrize("err_pct, passes", [(20.1, False), (19.9, True), (-20.1, False), (-19.9, True)])
def test_pair_sat_item_just_past_limit(err_pct, passes):
    it, gm = tablecheck.pair_sat_items(CONSTANTS, [sat_row(1 / (1 + err_pct / 100))])
    assert it["name"] == "pair_sat.pmos.w2_l0.5.tune1.sigma_id_err_pct"
    assert it["value"] == pytest.approx(err_pct, rel=1e-9)
    assert it["limit"] == tablecheck.MISMATCH_PCT == 20.0
    assert it["pass"] is passes
    assert it["figures"]["fit_sigma_id_pct"] == pytest.approx(4.25113, abs=1e-5)
    assert gm["value"] == pytest.approx(0.0, abs=1e-9) and gm["pass"]


@pytest.mark.parametrize("err_pct, passes", [(20.1, False), (19.9, True), (-20.1, False), (-19.9, True)])
def test_pair_sat_gm_item_just_past_limit(err_pct, passes):
    it, gm = tablecheck.pair_sat_items(CONSTANTS, [sat_row(1.0, 1 / (1 + err_pct / 100))])
    assert gm["name"] == "pair_sat.pmos.w2_l0.5.tune1.sigma_gm_err_pct"
    assert gm["value"] == pytest.approx(err_pct, rel=1e-9)
    assert gm["limit"] == tablecheck.MISMATCH_PCT
    assert gm["pass"] is passes
    assert gm["figures"]["fit_sigma_gm_pct"] == pytest.approx(2.39477, abs=1e-5)
    assert gm["figures"]["kappa"] == 0.5
    assert it["value"] == pytest.approx(0.0, abs=1e-9) and it["pass"]


def test_pair_sat_items_without_rows_fail():
    with pytest.raises(TableError, match="no point"):
        tablecheck.pair_sat_items(CONSTANTS, [])


def test_pair_sat_figure_lines():
    items = tablecheck.pair_sat_items(CONSTANTS, [sat_row(1.0)])
    lines = tablecheck.figure_lines(items)
    assert "pair_sat.pmos.w2_l0.5.tune1.gm_id = 8" in lines
    assert "pair_sat.pmos.w2_l0.5.tune1.sigma_id_pct = 4.251" in lines
    assert "pair_sat.pmos.w2_l0.5.tune1.kappa = 0.5" in lines
    assert "pair_sat.pmos.w2_l0.5.tune1.sigma_gm_pct = 2.395" in lines
    assert len(lines) == len(set(lines)) == sum(len(it["figures"]) for it in items)


def test_sat_sigmas_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        mismatch.sat_sigmas(tmp_path / "pairs.raw", SAT_POINTS, pairs=SAT_PAIRS)


@pytest.mark.parametrize("case, match", [
    ({"truncate": 8}, "truncated"),
    ({"drop": "v(@n.xs1_5.nsg13_lv_nmos[vdss])"}, "vectors"),
    ({"title": f"batlad saturated pairs: seed={mismatch.SEEDS['pmos']} pairs={SAT_PAIRS} points=2"}, "title"),
    ({"title": f"batlad saturated pairs: seed={mismatch.SAT_SEED} pairs={SAT_PAIRS + 1} points=2"}, "title"),
    ({"title": f"batlad mismatch pairs: seed={mismatch.SAT_SEED} pairs={SAT_PAIRS} points=2"}, "title"),
    ({"title": f"batlad saturated pairs: seed={mismatch.SAT_SEED} pairs={SAT_PAIRS}points=2"}, "title"),
    ({"title": "batlad saturated pairs:"}, "title"),
], ids=["truncated", "vector_missing", "fit_seed", "other_pairs", "other_run", "garbled", "fields_missing"])
def test_sat_sigmas_garbled_file_fails(tmp_path, case, match):
    path = write_sat_raw(tmp_path / "pairs.raw", sat_values(), **case)
    with pytest.raises(TableError, match=match):
        mismatch.sat_sigmas(path, SAT_POINTS, pairs=SAT_PAIRS)


def test_sat_sigmas_without_gm_vectors_fails(tmp_path):
    values = {k: v for k, v in sat_values().items() if not k[0].endswith("[gm]")}
    assert len(values) == len(sat_values()) - 2 * SAT_PAIRS * len(SAT_POINTS)
    with pytest.raises(TableError, match="vectors"):
        mismatch.sat_sigmas(write_sat_raw(tmp_path / "pairs.raw", values), SAT_POINTS, pairs=SAT_PAIRS)


def test_sat_sigmas_gm_vector_in_place_of_another_fails(tmp_path):
    # the count is right, but one device's gm is missing
    values = sat_values()
    values[("@n.xs0_9.nsg13_lv_pmos[gm]", "admittance")] = values.pop(("@n.xs0_3.nsg13_lv_pmos[gm]", "admittance"))
    with pytest.raises(TableError, match=r"@n\.xs0_3\.nsg13_lv_pmos\[gm\] missing"):
        mismatch.sat_sigmas(write_sat_raw(tmp_path / "pairs.raw", values), SAT_POINTS, pairs=SAT_PAIRS)


def test_sat_sigmas_vector_renamed_fails(tmp_path):
    values = sat_values()
    values[("i(@n.xs0_9.nsg13_lv_pmos[ids])", "current")] = values.pop(("i(@n.xs0_3.nsg13_lv_pmos[ids])", "current"))
    with pytest.raises(TableError, match=r"@n\.xs0_3\.nsg13_lv_pmos\[ids\] missing"):
        mismatch.sat_sigmas(write_sat_raw(tmp_path / "pairs.raw", values), SAT_POINTS, pairs=SAT_PAIRS)


@pytest.mark.parametrize("node, value", [("v(d0)", -0.25), ("v(g1)", 0.40), ("v(d1)", -0.3438)])
def test_sat_sigmas_run_at_other_bias_fails(tmp_path, node, value):
    values = sat_values()
    values[(node, "voltage")] = value
    with pytest.raises(TableError, match=rf"{re.escape(node)} is not"):
        mismatch.sat_sigmas(write_sat_raw(tmp_path / "pairs.raw", values), SAT_POINTS, pairs=SAT_PAIRS)


# PMOS |VDS| 0.3 V: vdss 0.2905 V leaves 9.5 mV, under the 10 mV margin;
# 0.2895 V leaves 10.5 mV
@pytest.mark.parametrize("vdss, ok", [(0.2905, False), (0.2895, True)])
def test_sat_sigmas_pair_out_of_saturation_fails(tmp_path, vdss, ok):
    path = write_sat_raw(tmp_path / "pairs.raw", sat_values(vdss=(vdss, 0.18)))
    if ok:
        assert mismatch.sat_sigmas(path, SAT_POINTS, pairs=SAT_PAIRS)[0]["margin_mv"] == pytest.approx(10.5)
    else:
        with pytest.raises(TableError, match="not saturated"):
            mismatch.sat_sigmas(path, SAT_POINTS, pairs=SAT_PAIRS)


@pytest.mark.parametrize("vector, match", [(("i(@n.xs1_2.nsg13_lv_nmos[ids])", "current"), "without current"),
                                           (("@n.xs0_5.nsg13_lv_pmos[gm]", "admittance"), "without gm")])
def test_sat_sigmas_device_without_current_or_gm_fails(tmp_path, vector, match):
    values = sat_values()
    values[vector] = 0.0
    with pytest.raises(TableError, match=match):
        mismatch.sat_sigmas(write_sat_raw(tmp_path / "pairs.raw", values), SAT_POINTS, pairs=SAT_PAIRS)


# SATURATED PAIRS DECK

def deck_lines(monkeypatch):
    monkeypatch.setattr(mismatch, "deck_head",
                        lambda title, process, temp_c, lib_suffix="": (
                            [title, f".lib cornerMOSlv.lib mos_{process}{lib_suffix}", f".temp {temp_c:g}"],
                            {"psp": "psp103.osdi"}))
    return mismatch.sat_deck(SAT_POINTS, pairs=SAT_PAIRS).splitlines()


def test_sat_deck_pairs_share_gate_and_source(monkeypatch):
    lines = deck_lines(monkeypatch)
    for pi, p in enumerate(SAT_POINTS):
        inst = [ln.split() for ln in lines if ln.startswith(f"xs{pi}_")]
        assert [f[0] for f in inst] == [f"xs{pi}_{k}" for k in range(2 * SAT_PAIRS)]
        for f in inst:
            # drain, gate, source, bulk, model
            assert f[1:6] == [f"d{pi}", f"g{pi}", "0", "0", DEVICES[p["dev"]]]
            assert f[6:] == [f"w={p['w_um']:g}u", f"l={p['l_um']:g}u", "ng=1"]


def test_sat_deck_drains_at_stated_vds_in_saturation(monkeypatch):
    lines = deck_lines(monkeypatch)
    for pi, p in enumerate(SAT_POINTS):
        sign = 1 if p["dev"] == "nmos" else -1
        vg, = [float(ln.split()[3]) for ln in lines if ln.startswith(f"Vg{pi} ")]
        vd, = [float(ln.split()[3]) for ln in lines if ln.startswith(f"Vd{pi} ")]
        assert vd == pytest.approx(sign * p["vds_v"], abs=1e-12)
        assert vg == pytest.approx(sign * p["vgs_v"], abs=1e-12)
        note, = [ln for ln in lines if ln.startswith(f"* {p['tag']}: ")]
        vdsat = float(re.search(r"vdsat (\S+) V", note).group(1))
        assert vd * vg > 0 and abs(vd) - vdsat >= mismatch.SAT_MARGIN_V


def test_sat_deck_seed_library_and_thread(monkeypatch):
    lines = deck_lines(monkeypatch)
    assert lines[0] == f"batlad saturated pairs: seed={mismatch.SAT_SEED} pairs={SAT_PAIRS} points=2"
    assert lines[1] == f".option seed={mismatch.SAT_SEED}"
    assert mismatch.SAT_SEED not in mismatch.SEEDS.values()
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in lines and ".temp 27" in lines
    assert "set num_threads=1" in lines and "op" in lines and "write pairs.raw" in lines
    saved = " ".join(ln for ln in lines if ln.startswith("save "))
    for q in mismatch.SAT_VECTORS:
        assert saved.count(f"[{q}]") == 2 * SAT_PAIRS * len(SAT_POINTS)
    assert all(f"v({n}{pi})" in saved.split() for n in "gd" for pi in range(len(SAT_POINTS)))


# SATURATED POINTS

class SquareLaw:
    """id = K/2 (VGS - VT)^2 in saturation, K ((VGS - VT) VDS - VDS^2/2)
    under it, no body effect and no channel-length modulation; vdss is
    the overdrive plus vdsat_extra_v."""

    def __init__(self, k_a_v2, vt_v=0.3, vdsat_extra_v=0.0):
        self.k, self.vt, self.vdsat_extra_v = k_a_v2, vt_v, vdsat_extra_v

    def id_a(self, vgs, vds, vsb=0.0):
        vov = max(vgs - self.vt, 0.0)
        return self.k * (vov * vds - vds ** 2 / 2) if vds < vov else self.k / 2 * vov ** 2

    def op(self, vgs, vds, vsb=0.0):
        vov = max(vgs - self.vt, 0.0)
        return {"id": self.id_a(vgs, vds), "gm": self.k * min(vov, vds), "vdss": vov + self.vdsat_extra_v}


class WeakInversion:
    """id = I0 exp(VGS / (n UT)) with n UT = 40 mV, gm = id / (n UT)."""

    N_UT_V = 0.04

    def op(self, vgs, vds, vsb=0.0):
        i = 1e-9 * math.exp(vgs / self.N_UT_V)
        return {"id": i, "gm": i / self.N_UT_V}


class StubTable:
    grid = {"vgs_v": np.arange(0, 1.2001, 0.025)}


DESIGN = json.loads((Path(__file__).resolve().parent.parent / "design" / "lpf3.json").read_text())
# the design's integ without its bias lines' own keys, as the stubs below size it
ENTRY = {k: v for k, v in DESIGN["integ"].items() if not k.startswith("line_")}
# the line's triode K 1e-4, the cascode unit 2e-4, the sink 5e-4, the PMOS
# main unit 4e-4 A/V^2 with VT 0.30004 V, so its gate is rounded to 0.1 mV
STUBS = {("nmos", ENTRY["bias_triode"]["w_um"], ENTRY["bias_triode"]["l_um"]): SquareLaw(1e-4),
         ("nmos", ENTRY["unit_bias_cascode"]["w_um"], ENTRY["unit_bias_cascode"]["l_um"]): SquareLaw(2e-4),
         ("nmos", ENTRY["unit_bias"]["w_um"], ENTRY["unit_bias"]["l_um"]): SquareLaw(5e-4),
         ("pmos", ENTRY["unit_main"]["w_um"], ENTRY["unit_main"]["l_um"]): SquareLaw(4e-4, 0.30004)}
# unit currents (uA) at the tune ends: overdrives 0.1 and 0.25 V
TUNE_UA = (2.0, 12.5)
# the sink's point as the integrator model gives it: |VGS|, |VDS|, ID (uA)
SINK = (0.5, 0.23149, 10.0)


def stub_entry(**change):
    d = copy.deepcopy(ENTRY)
    d.update(change)
    return d


def test_sat_points_from_design_sizes(monkeypatch):
    monkeypatch.setattr(mismatch, "device", lambda table, dev, w, l: STUBS[(dev, w, l)])
    d = stub_entry(ibias_ua=10.0)
    points = mismatch.sat_points(StubTable(), d, TUNE_UA, SINK)
    main, sink = d["unit_main"], d["unit_bias"]
    assert [p["tag"] for p in points] == [f"pmos.w{main['w_um']:g}_l{main['l_um']:g}.tune0",
                                          f"pmos.w{main['w_um']:g}_l{main['l_um']:g}.tune1",
                                          f"nmos.w{sink['w_um']:g}_l{sink['l_um']:g}.id10ua"]
    assert [(p["w_um"], p["l_um"]) for p in points] == [(main["w_um"], main["l_um"])] * 2 + \
        [(sink["w_um"], sink["l_um"])]
    # voltages to 0.1 mV: 0.30004 + sqrt(2 x 2 uA / 4e-4) is written 0.4
    assert [p["vgs_v"] for p in points] == [0.4, 0.55, 0.5]
    assert [p["vds_v"] for p in points] == [0.3, 0.3, 0.2315]
    assert [p["vdsat_v"] for p in points] == [0.1, 0.25, 0.2]
    assert [p["kappa"] for p in points] == pytest.approx([0.5] * 3, rel=1e-9)


# overdrive 0.25 V at tune 1: a vdsat 0.0405 V above it leaves the 0.3 V
# drain 9.5 mV past it, 0.0395 V leaves 10.5 mV
@pytest.mark.parametrize("extra_v, ok", [(0.0405, False), (0.0395, True)])
def test_sat_points_past_tables_vdsat_only(monkeypatch, extra_v, ok):
    stubs = dict(STUBS)
    stubs[("pmos", ENTRY["unit_main"]["w_um"], ENTRY["unit_main"]["l_um"])] = SquareLaw(4e-4, 0.30004, extra_v)
    monkeypatch.setattr(mismatch, "device", lambda table, dev, w, l: stubs[(dev, w, l)])
    d = stub_entry(ibias_ua=10.0)
    if ok:
        assert mismatch.sat_points(StubTable(), d, TUNE_UA, SINK)[1]["vdsat_v"] == 0.2895
    else:
        with pytest.raises(TableError, match="less than 10 mV past"):
            mismatch.sat_points(StubTable(), d, TUNE_UA, SINK)


def test_sat_points_tune_current_out_of_reach_fails(monkeypatch):
    # 400 uA asks the main unit for an overdrive of 1.41 V
    monkeypatch.setattr(mismatch, "device", lambda table, dev, w, l: STUBS[(dev, w, l)])
    with pytest.raises(TableError, match="main unit's gate at tune1: no solution"):
        mismatch.sat_points(StubTable(), stub_entry(ibias_ua=10.0), (2.0, 400.0), SINK)


# KAPPA

def test_kappa_of_square_law_is_half():
    assert mismatch.kappa(SquareLaw(4e-4), 0.55, 0.3) == pytest.approx(0.5, rel=1e-9)


def test_kappa_in_weak_inversion_is_one():
    # a central difference of an exponential over +-h reads sinh(x) / x,
    # x = h / (n UT) = 0.125: 1.0026
    x = mismatch.KAPPA_STEP_V / WeakInversion.N_UT_V
    got = mismatch.kappa(WeakInversion(), 0.2, 0.3)
    assert got == pytest.approx(math.sinh(x) / x, rel=1e-9)
    assert got == pytest.approx(1.0, abs=0.003)


def test_kappa_of_slice_table_between_weak_and_strong_inversion():
    # W 1, L 1, VDS 0.6: gm/ID 27.7 at VGS 0.21 V, 5.6 at 0.6 V
    unit = tables.Device(tables.Table(SLICE), "nmos", 1.0, 1.0)
    weak, strong = mismatch.kappa(unit, 0.21, 0.6), mismatch.kappa(unit, 0.6, 0.6)
    assert 0.85 < weak < 1.0
    assert 0.45 < strong < 0.55


@pytest.mark.parametrize("vgs", [0.2, 0.8])
def test_kappa_past_the_table_fails(vgs):
    unit = tables.Device(tables.Table(SLICE), "nmos", 1.0, 1.0)
    with pytest.raises(TableError, match="outside the table"):
        mismatch.kappa(unit, vgs, 0.6)


def test_kappa_without_gm_fails():
    # under VT the square law has no current and no gm
    with pytest.raises(TableError, match="not positive"):
        mismatch.kappa(SquareLaw(4e-4), 0.2, 0.3)


def write_design(tmp_path, entry):
    path = tmp_path / "lpf3.json"
    path.write_text(json.dumps({"integ": entry}))
    return path


def test_integ_entry_reads_design(tmp_path):
    assert mismatch.integ_entry(write_design(tmp_path, ENTRY)) == ENTRY


def test_integ_entry_nmos_form_fails(tmp_path):
    with pytest.raises(TableError, match="not the PMOS form"):
        mismatch.integ_entry(write_design(tmp_path, stub_entry(signal="nmos")))


def test_integ_entry_uncascoded_sinks_fail(tmp_path):
    d = stub_entry()
    del d["unit_bias_cascode"], d["bias_triode"]
    with pytest.raises(TableError, match="not the PMOS form with cascoded NMOS sinks"):
        mismatch.integ_entry(write_design(tmp_path, d))


def test_integ_entry_garbled_size_fails(tmp_path):
    with pytest.raises(TableError, match=r"integ\.unit_bias: missing 'l_um'"):
        mismatch.integ_entry(write_design(tmp_path, stub_entry(unit_bias={"w_um": 4.0})))


def test_integ_entry_missing_design_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        mismatch.integ_entry(tmp_path / "none.json")


# TUNE ENDS

def write_full_design(tmp_path, design):
    path = tmp_path / "lpf3.json"
    path.write_text(json.dumps(design))
    return path


def test_tune_ends_ua_reads_design(tmp_path):
    ends = DESIGN["lpf3"]["ibias_ua"]
    assert mismatch.tune_ends_ua(write_full_design(tmp_path, DESIGN)) == (ends["tune0"], ends["tune1"])


def test_tune_ends_ua_core_with_other_main_unit_fails(tmp_path):
    design = copy.deepcopy(DESIGN)
    design["lpf3"]["integrators"][1]["unit_main"]["l_um"] += 0.01
    with pytest.raises(TableError, match="integ2 has main unit"):
        mismatch.tune_ends_ua(write_full_design(tmp_path, design))


@pytest.mark.parametrize("change", ["no_core", "no_tune1"])
def test_tune_ends_ua_garbled_design_fails(tmp_path, change):
    design = copy.deepcopy(DESIGN)
    if change == "no_core":
        del design["lpf3"]
    else:
        del design["lpf3"]["ibias_ua"]["tune1"]
    with pytest.raises(TableError, match="saturated pairs: lpf3"):
        mismatch.tune_ends_ua(write_full_design(tmp_path, design))


