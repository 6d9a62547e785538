import copy
import dataclasses
import re
from pathlib import Path

import pytest

from batlad import circuits, design, netlist

CASES = Path(__file__).resolve().parent / "cases" / "design"
FORMS = sorted(p.name for p in CASES.glob("*.json"))


def parse(text):
    # instance name -> (nodes, model, params)
    sub = re.search(r"^\.subckt (\S+) (.*)$", text, re.M)
    devs = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        parts = line.split()
        params = dict(p.split("=") for p in parts if "=" in p)
        plain = [p for p in parts[1:] if "=" not in p]
        devs[parts[0][1:]] = (plain[:-1], plain[-1], params)
    return sub.group(1), sub.group(2).split(), devs


def um(s):
    assert s.endswith("u"), s
    return float(s[:-1])


def text_of(tmp_path, d, entry="integ"):
    netlist.write_all(tmp_path, d, entry)
    return (tmp_path / "integ.spice").read_text()


@pytest.fixture
def integ_text(tmp_path):
    return text_of(tmp_path, design.load())


# THE SIGNED-OFF INTEG (PMOS FORM)

def test_ports_and_counts(integ_text):
    name, ports, devs = parse(integ_text)
    assert name == "integ"
    assert ports == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IBIAS"]
    models = [m for _, m, _ in devs.values()]
    # per half 6 PMOS signal devices and 4 NMOS sinks, cascodes and replicas;
    # bias lines 6 NMOS and 4 PMOS
    assert models.count("sg13_lv_pmos") == 16
    assert models.count("sg13_lv_nmos") == 14
    assert models.count("cap_cmim") == 2
    # no ideal element, no V_B pin
    assert not re.search(r"^[RVIEFGHLBC]", integ_text, re.M)
    assert "VB" not in ports


def test_mirror_ratio_and_sizes(integ_text):
    d = design.integ(design.load())
    k, um_, ub = d["main_units"], d["unit_main"], d["unit_bias"]
    _, _, devs = parse(integ_text)
    for h in "PN":
        for name in ("mm", "mf"):
            nodes, model, p = devs[name + h]
            assert model == "sg13_lv_pmos"
            assert int(p["ng"]) == k
            assert um(p["w"]) == pytest.approx(k * um_["w_um"])
            assert um(p["l"]) == pytest.approx(um_["l_um"])
        for name in ("mc", "mfc"):
            assert um(devs[name + h][2]["w"]) == pytest.approx(k * d["unit_cascode"]["w_um"])
        for name in ("mo", "moc", "mbo", "mboc"):
            assert int(devs[name + h][2]["ng"]) == 1
        assert um(devs["mo" + h][2]["w"]) == pytest.approx(um_["w_um"])
        assert int(devs["mb" + h][2]["ng"]) == 2 * k
        assert devs["mb" + h][1] == "sg13_lv_nmos"
        assert um(devs["mb" + h][2]["l"]) == pytest.approx(ub["l_um"])
        assert um(devs["mbc" + h][2]["l"]) == pytest.approx(d["unit_bias_cascode"]["l_um"])
        assert um(devs["cint" + h][2]["w"]) == pytest.approx(d["cint"]["w_um"])


def test_connections(integ_text):
    _, _, devs = parse(integ_text)
    # d g s b
    assert devs["mmP"][0] == ["XP", "INP", "VDD", "VDD"]
    assert devs["mcP"][0] == ["INP", "VB", "XP", "VDD"]
    # cross-coupled feedback copies
    assert devs["mfP"][0][1] == "INN" and devs["mfcP"][0][0] == "INP"
    assert devs["mfN"][0][1] == "INP" and devs["mfcN"][0][0] == "INN"
    # output copy and its cascoded replica
    assert devs["moP"][0][1] == "INP" and devs["mocP"][0][0] == "OUTP"
    assert devs["mbocP"][0][0] == "OUTP" and devs["mboP"][0][0] == "ZP"
    # cascoded sink into the node
    assert devs["mbcP"][0] == ["INP", "IBIAS", "SP", "VSS"]
    assert devs["mbP"][0] == ["SP", "BG", "VSS", "VSS"]
    # cascode gates on the V_B replica, sink cascodes on the IBIAS replica
    for name in ("mcP", "mfcP", "mocP", "mcN", "mfcN", "mocN"):
        assert devs[name][0][1] == "VB"
    assert devs["mcr"][0][:2] == ["VB", "VB"]
    assert devs["mbcd"][0][:2] == ["IBIAS", "IBIAS"]
    assert devs["cintP"][0] == ["INP", "VDD"]      # top plate on the node, bottom on the main devices' rail


# BOTH FORMS

@pytest.mark.parametrize("case", FORMS)
def test_every_form_builds(case, tmp_path):
    d = design.load(CASES / case)
    e = design.integ(d)
    name, ports, devs = parse(text_of(tmp_path, d))
    sig = "sg13_lv_" + e["signal"]
    main, out_u, fb = e["main_units"], e["output_units"], design.feedback_units(e)
    assert int(devs["mmP"][2]["ng"]) == main
    assert int(devs["mfP"][2]["ng"]) == fb
    assert int(devs["mbP"][2]["ng"]) == main + fb
    rail = "VSS" if e["signal"] == "nmos" else "VDD"
    assert devs["cintN"][0] == ["INN", rail]
    outs = [p for p in ports if p.startswith("OUT")]
    assert len(outs) == 2 * e["outputs"]
    for out in outs:
        sfx = out[3:]
        assert devs["moc" + sfx][0][0] == out and devs["moc" + sfx][1] == sig
        assert int(devs["mo" + sfx][2]["ng"]) == out_u
        assert int(devs["mbo" + sfx][2]["ng"]) == out_u
    # every net but the ports meets at least two device terminals
    count = {}
    for nodes, _, _ in devs.values():
        for n in nodes:
            count[n] = count.get(n, 0) + 1
    assert [n for n, c in count.items() if c < 2 and n not in ports] == []


def test_lossy_feedback_and_two_unit_copies(tmp_path):
    d = design.load(CASES / "pmos_k1p5_two_outputs_lossy.json")
    _, ports, devs = parse(text_of(tmp_path, d))
    assert ports == ["VDD", "VSS", "INP", "INN", "OUTP1", "OUTN1", "OUTP2", "OUTN2", "IBIAS"]
    # k = 1.5 as three main units over two-unit copies, loss of one copy
    assert [int(devs[n][2]["ng"]) for n in ("mmP", "mfP", "moP1", "moP2", "mbP")] == [3, 1, 2, 2, 4]


def test_nmos_form_without_bias_cascode(tmp_path):
    d = design.load(CASES / "nmos_k3.json")
    _, _, devs = parse(text_of(tmp_path, d))
    assert devs["mmP"][0] == ["XP", "INP", "VSS", "VSS"]
    assert devs["mcP"][0] == ["INP", "IBIAS", "XP", "VSS"]
    assert devs["mbP"][0] == ["INP", "BG", "VDD", "VDD"] and devs["mbP"][1] == "sg13_lv_pmos"
    assert devs["mbr"][0] == ["BG", "BG", "VDD", "VDD"]
    assert "mbcP" not in devs and "mbocP" not in devs


def test_design_entry_by_name(tmp_path):
    _, _, devs = parse(text_of(tmp_path, design.load(), "integ_nmos"))
    assert devs["mmP"][1] == "sg13_lv_nmos"


# BIAS LINES' OWN SIZES

# the devices each key sizes, by signal path and bias cascode
LINE_DEVICES = {
    ("pmos", True): {"line_bias": {"mbr"}, "line_bias_cascode": {"mbcd", "mbcd2", "mbcr"},
                     "line_cascode": {"mcr", "mcr2"}},
    ("pmos", False): {"line_bias": {"mbr", "mbr2"}, "line_cascode": {"mcr"}},
    ("nmos", True): {"line_bias": {"mbr"}, "line_bias_cascode": {"mbcd", "mbcr"},
                     "line_cascode": {"mcr", "mcr2", "mcr3"}},
    ("nmos", False): {"line_bias": {"mbr"}, "line_cascode": {"mcr", "mcr2"}},
}
LINE_SIZES = {"line_bias": (3.5, 1.5), "line_bias_cascode": (6.0, 0.8),
              "line_cascode": (3.0, 1.0)}        # unlike each other and every unit of the cases
LINE_FORMS = ["pmos_k3.json", "pmos_k3_uncascoded.json", "nmos_k3_cascoded.json", "nmos_k3.json"]


def with_lines(case, keys):
    d = copy.deepcopy(design.load(CASES / case))
    d["integ"].update({k: {"w_um": w, "l_um": l} for k, (w, l) in keys.items()})
    return d


@pytest.mark.parametrize("case", LINE_FORMS)
def test_line_sizes_on_their_devices(case):
    plain = design.load(CASES / case)
    e = design.integ(plain)
    named = LINE_DEVICES[(e["signal"], design.bias_cascoded(e))]
    keys = {k: LINE_SIZES[k] for k in named}
    _, before, _ = circuits.integ(plain)
    _, after, _ = circuits.integ(with_lines(case, keys))
    assert [m.name for m in after] == [m.name for m in before]
    assert set().union(*named.values()) <= {m.name for m in before}
    for old, new in zip(before, after):
        key = next((k for k, names in named.items() if old.name in names), None)
        if key is None:
            assert new == old
            continue

        # without the key the unit's size, with it the key's, nothing else moved
        unit = e[design.LINE_UNITS[key]]
        assert (old.w_um, old.l_um) == (unit["w_um"], unit["l_um"]), old.name
        assert new == dataclasses.replace(old, w_um=keys[key][0], l_um=keys[key][1]), old.name


@pytest.mark.parametrize("key", sorted(LINE_SIZES))
def test_one_line_key_alone(key):
    plain = design.load(CASES / "pmos_k3.json")
    _, before, _ = circuits.integ(plain)
    _, after, _ = circuits.integ(with_lines("pmos_k3.json", {key: LINE_SIZES[key]}))
    moved = {new.name for old, new in zip(before, after) if new != old}
    assert moved == LINE_DEVICES[("pmos", True)][key]


def test_line_units_case_netlist(tmp_path):
    _, _, devs = parse(text_of(tmp_path, design.load(CASES / "pmos_k1p5_line_units.json")))
    sizes = {n: (um(p["w"]), um(p["l"]), int(p["ng"])) for n, (_, model, p) in devs.items() if model != "cap_cmim"}
    assert sizes["mbr"] == (4.0, 1.5, 1)
    assert sizes["mbcd"] == sizes["mbcd2"] == sizes["mbcr"] == (6.0, 0.8, 1)
    assert sizes["mcr"] == sizes["mcr2"] == (3.0, 1.0, 1)
    # the signal path's sinks and cascodes keep the units
    assert sizes["mbP"] == (4 * 4.0, 2.0, 4) and sizes["mbcP"] == (4 * 4.0, 0.5, 4)
    assert sizes["mcP"] == (3 * 16.0, 0.3, 3)


def test_line_sizes_per_core_integrator():
    d = copy.deepcopy(design.load())
    d["lpf3"]["integrators"][1]["line_bias"] = {"w_um": 3.5, "l_um": 1.5}
    _, cells, _ = circuits.lpf3_core(d)
    mbr = {cell: next((m.w_um, m.l_um) for m in devs if m.name == "mbr") for cell, (_, devs, _) in cells.items()}
    units = [design.line_unit(e, "line_bias") for e in d["lpf3"]["integrators"]]
    assert mbr == {"integ1": units[0], "integ2": (3.5, 1.5), "integ3": units[2]}
    d["lpf3"]["integrators"][2]["line_cascode"] = {"w_um": 3.0, "l_um": 0}
    with pytest.raises(design.DesignError, match=r"integ3\.line_cascode\.l_um"):
        circuits.lpf3_core(d)


def test_line_sizes_accepted():
    d = design.integ(design.load(CASES / "pmos_k1p5_line_units.json"))
    assert design.line_unit(d, "line_bias") == (4.0, 1.5)
    assert design.line_unit(d, "line_bias_cascode") == (6.0, 0.8)
    assert design.line_unit(d, "line_cascode") == (3.0, 1.0)
    e = design.integ(design.load(CASES / "pmos_k3.json"))
    assert design.line_unit(e, "line_bias") == (4.0, 2.0)          # the unit's without the key
    # just above zero passes the design check (the layout has its own floor)
    design.integ(with_lines("pmos_k3.json", {"line_bias": (0.005, 0.005)}))


@pytest.mark.parametrize("key,value,match", [
    ("line_bias", {"w_um": 0, "l_um": 1.5}, r"line_bias\.w_um: not a positive"),
    ("line_bias", {"w_um": 4.0, "l_um": -1.5}, r"line_bias\.l_um: not a positive"),
    ("line_bias_cascode", {"w_um": 6.0, "l_um": 0.0}, r"line_bias_cascode\.l_um: not a positive"),
    ("line_cascode", {"w_um": -3.0, "l_um": 1.0}, r"line_cascode\.w_um: not a positive"),
    ("line_cascode", {"w_um": 3.0}, r"line_cascode: missing 'l_um'"),
    ("line_cascode", {"w_um": "3", "l_um": 1.0}, r"line_cascode\.w_um: not a positive"),
    ("line_bias", 4.0, r"line_bias: missing 'w_um'"),
])
def test_garbled_line_size_fails(key, value, match):
    d = copy.deepcopy(design.load(CASES / "pmos_k3.json"))
    d["integ"][key] = value
    with pytest.raises(design.DesignError, match=match):
        design.integ(d)
    with pytest.raises(design.DesignError, match=match):
        circuits.integ(d)


@pytest.mark.parametrize("case", ["pmos_k3_uncascoded.json", "nmos_k3.json"])
def test_line_bias_cascode_without_bias_cascode_fails(case):
    d = with_lines(case, {"line_bias_cascode": (6.0, 0.8)})
    with pytest.raises(design.DesignError, match="line_bias_cascode: the bias devices have no cascode"):
        circuits.integ(d)


# BAD DESIGNS

@pytest.mark.parametrize("path,value", [
    (("integ", "unit_main", "l_um"), "abc"),
    (("integ", "unit_main", "w_um"), -1.0),
    (("integ", "cint", "w_um"), 0),
    (("integ", "main_units"), 2.5),
    (("integ", "main_units"), 0),
    (("integ", "main_units"), 1),          # k = 1, under 1.5 (design review R2)
    (("integ", "output_units"), 3),
    (("integ", "outputs"), 3),
    (("integ", "signal"), "cmos"),
    (("integ", "feedback"), "half"),
])
def test_garbled_sizes_fail(path, value):
    d = copy.deepcopy(design.load())
    node = d
    for key in path[:-1]:
        node = node[key]
    node[path[-1]] = value
    with pytest.raises(design.DesignError):
        circuits.integ(d)


def test_k_just_past_its_floor():
    d = copy.deepcopy(design.load())
    d["integ"].update(main_units=3, output_units=2)        # k = 1.5 builds
    circuits.integ(d)
    d["integ"].update(main_units=2, output_units=2)        # k = 1 fails
    with pytest.raises(design.DesignError, match="under 1.5"):
        circuits.integ(d)


@pytest.mark.parametrize("key", ["unit_bias", "signal", "feedback", "output_units"])
def test_missing_key_fails(key):
    d = copy.deepcopy(design.load())
    del d["integ"][key]
    with pytest.raises(design.DesignError, match=key):
        circuits.integ(d)


def test_half_a_bias_cascode_fails():
    d = copy.deepcopy(design.load())
    del d["integ"]["bias_triode"]
    with pytest.raises(design.DesignError, match="bias_triode"):
        circuits.integ(d)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(design.DesignError):
        design.load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    with pytest.raises(design.DesignError):
        design.load(bad)
    with pytest.raises(design.DesignError, match="no_entry"):
        design.integ(design.load(), "no_entry")
