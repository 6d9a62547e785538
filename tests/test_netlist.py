import copy
import re

import pytest

from batlad import circuits, design, netlist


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


@pytest.fixture
def integ_text(tmp_path):
    netlist.write_all(tmp_path)
    return (tmp_path / "integ.spice").read_text()


def test_ports_and_counts(integ_text):
    name, ports, devs = parse(integ_text)
    assert name == "integ"
    assert ports == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IBIAS"]
    models = [m for _, m, _ in devs.values()]
    assert models.count("sg13_lv_nmos") == 16
    assert models.count("sg13_lv_pmos") == 5
    assert models.count("cap_cmim") == 2
    # no ideal element, no V_B pin
    assert not re.search(r"^[RVIEFGHLBC]", integ_text, re.M)
    assert "VB" not in ports


def test_mirror_ratio_and_sizes(integ_text):
    d = design.integ(design.load())
    k, un, up = d["k"], d["unit_n"], d["unit_p"]
    _, _, devs = parse(integ_text)
    for h in "PN":
        for name in ("mm", "mc", "mf", "mfc"):
            nodes, model, p = devs[name + h]
            assert int(p["ng"]) == k
            assert um(p["w"]) == pytest.approx(k * un["w_um"])
            assert um(p["l"]) == pytest.approx(un["l_um"])
        for name in ("mo", "moc"):
            assert int(devs[name + h][2]["ng"]) == 1
            assert um(devs[name + h][2]["w"]) == pytest.approx(un["w_um"])
        assert int(devs["mpa" + h][2]["ng"]) == 2 * k
        assert um(devs["mpa" + h][2]["l"]) == pytest.approx(up["l_um"])
        assert um(devs["cint" + h][2]["w"]) == pytest.approx(d["cint"]["w_um"])


def test_connections(integ_text):
    _, _, devs = parse(integ_text)
    # d g s b
    assert devs["mmP"][0] == ["XP", "INP", "VSS", "VSS"]
    assert devs["mcP"][0] == ["INP", "IBIAS", "XP", "VSS"]
    # cross-coupled feedback copies
    assert devs["mfP"][0][1] == "INN" and devs["mfcP"][0][0] == "INP"
    assert devs["mfN"][0][1] == "INP" and devs["mfcN"][0][0] == "INN"
    # output copy and its replica
    assert devs["moP"][0][1] == "INP" and devs["mocP"][0][0] == "OUTP"
    assert devs["mpoP"][0][0] == "OUTP"
    # cascode gates on the V_B replica
    for name in ("mcP", "mfcP", "mocP", "mcN", "mfcN", "mocN"):
        assert devs[name][0][1] == "IBIAS"
    assert devs["mcr"][0][:2] == ["IBIAS", "IBIAS"]
    assert devs["cintP"][0] == ["INP", "VSS"]      # top plate on the node


@pytest.mark.parametrize("path,value", [
    (("integ", "unit_n", "l_um"), "abc"),
    (("integ", "unit_n", "w_um"), -1.0),
    (("integ", "cint", "w_um"), 0),
    (("integ", "k"), 2.5),
    (("integ", "k"), 0),
])
def test_garbled_sizes_fail(path, value):
    d = copy.deepcopy(design.load())
    node = d
    for key in path[:-1]:
        node = node[key]
    node[path[-1]] = value
    with pytest.raises(design.DesignError):
        circuits.integ(d)


def test_missing_key_fails():
    d = copy.deepcopy(design.load())
    del d["integ"]["unit_p"]
    with pytest.raises(design.DesignError, match="unit_p"):
        circuits.integ(d)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(design.DesignError):
        design.load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    with pytest.raises(design.DesignError):
        design.load(bad)
