import copy
import json
import math

import numpy as np
import pytest

from batlad import mismatch, tablecheck
from batlad.tables import DEVICES, TableError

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
