import copy
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from batlad import circuits, design, netlist, xschem

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
RCFILE = KIT / "xschem" / "xschemrc"
SETUP = ROOT / "tests" / "cases" / "xschem" / "netgen_setup.tcl"


def tool(name):
    # Debian's netgen-lvs package installs netgen as netgen-lvs
    names = [name, "netgen-lvs"] if name == "netgen" else [name]
    path = next((shutil.which(n) for n in names if shutil.which(n)), None)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def run_xschem(sch, work):
    """SPICE netlist of a schematic from xschem in batch mode, with the kit's
    rc file, its own HOME and the schematic's folder on the symbol path."""
    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), PDK_ROOT=str(KIT.parent.parent), PDK="ihp-sg13g2",
               XSCHEM_USER_LIBRARY_PATH=str(Path(sch).resolve().parent))
    name = Path(sch).stem + "_x.spice"
    cmd = [tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE),
           "-o", str(work), "-N", name, str(Path(sch).resolve())]
    p = subprocess.run(cmd, cwd=work, env=env, capture_output=True, text=True, timeout=120)
    out = work / name
    assert p.returncode == 0, p.stdout + p.stderr
    assert out.exists(), p.stdout + p.stderr

    # xschem exits 0 with a missing symbol, and writes this instead
    text = out.read_text()
    assert "IS MISSING" not in text, text
    return out


def as_subckt(netlist_path):
    """The top cell as a .subckt. xschem writes its port list as the comment
    **.subckt; the option that makes it a real one differs between xschem
    3.4.4 (lvs_netlist) and 3.4.7 (top_is_subckt), so it is uncommented here."""
    text = netlist_path.read_text()
    assert re.search(r"^\*\*\.subckt integ ", text, re.M) and re.search(r"^\*\*\.ends$", text, re.M), text
    text = re.sub(r"^\*\*\.subckt ", ".subckt ", text, flags=re.M)
    text = re.sub(r"^\*\*\.ends$", ".ends", text, flags=re.M)
    out = netlist_path.with_suffix(".sub.spice")
    out.write_text(text)
    return out


def lvs(a, b, work):
    report = work / "lvs.out"
    p = subprocess.run([tool("netgen"), "-batch", "lvs", f"{Path(a).resolve()} integ", f"{Path(b).resolve()} integ",
                        str(SETUP), str(report)],
                       cwd=work, capture_output=True, text=True, timeout=120)
    # netgen exits 0 even when it cannot read a netlist, and writes no report
    assert p.returncode == 0 and report.exists(), p.stdout + p.stderr
    return report.read_text()


def matched(report):
    """netgen's verdict on the top cell, whose summary comes last. netgen 1.5.321
    closes with a "Final result:" line, Debian's 1.5.133 without one."""
    top = report.rsplit("Subcircuit summary:", 1)
    if len(top) != 2:
        return False
    tail = top[1].lower()
    bad = ("do not match", "property error", "failed pin matching", "mismatch")
    return "circuits match uniquely." in tail and not any(b in tail for b in bad)


def counts(report):
    """Device classes, device and net counts of both circuits, from netgen's
    last subcircuit summary (the top cell's)."""
    block = report.rsplit("Subcircuit summary:", 1)[1].split("Final result")[0]
    classes = dict(((a, int(n1)), (b, int(n2))) for a, n1, b, n2 in
                   re.findall(r"^(\S+) \((\d+)\)\s*\|(\S+) \((\d+)\)", block, re.M))
    devs = re.search(r"Number of devices: (\d+)\s*\|Number of devices: (\d+)", block).groups()
    nets = re.search(r"Number of nets: (\d+)\s*\|Number of nets: (\d+)", block).groups()
    return classes, tuple(map(int, devs)), tuple(map(int, nets))


def by_model(devs, caps):
    n = {}
    for m in devs:
        n[m.model] = n.get(m.model, 0) + 1
    if caps:
        n["cap_cmim"] = len(caps)
    return n


def subckt_ports(text):
    return re.search(r"^\.subckt integ (.*)$", text, re.M).group(1).split()


@pytest.fixture(scope="module")
def integ_netlist(tmp_path_factory):
    work = tmp_path_factory.mktemp("xschem")
    return as_subckt(run_xschem(ROOT / "xschem" / "integ.sch", work))


# SCHEMATIC AGAINST NETLIST

def test_schematic_matches_netlist(integ_netlist):
    ports, devs, caps = circuits.integ()
    ref = ROOT / "cells" / "integ.spice"
    report = lvs(integ_netlist, ref, integ_netlist.parent)
    assert matched(report), report[-3000:]
    classes, (d1, d2), (n1, n2) = counts(report)
    want = by_model(devs, caps)
    assert {a: n for (a, n), _ in classes.items()} == want
    assert {b: n for _, (b, n) in classes.items()} == want
    assert d1 == d2 == len(devs) + len(caps)
    nets = {n for m in devs for n in (m.d, m.g, m.s, m.b)} | {n for c in caps for n in (c.plus, c.minus)}
    assert n1 == n2 == len(nets)
    assert subckt_ports(integ_netlist.read_text()) == subckt_ports(ref.read_text()) == ports


def test_device_names_and_sizes(integ_netlist):
    # the schematic's instances carry the description's names and sizes
    lines = {ln.split()[0]: ln.split() for ln in integ_netlist.read_text().splitlines()
             if ln.startswith("X")}
    ref = {ln.split()[0]: ln.split() for ln in (ROOT / "cells" / "integ.spice").read_text().splitlines()
           if ln.startswith("X")}
    assert lines.keys() == ref.keys()
    for name in ref:
        assert [t for t in lines[name] if "=" not in t] == [t for t in ref[name] if "=" not in t]
        if any(t.startswith("sg13_lv_") for t in ref[name]):
            assert lines[name] == ref[name]


def edit_instance(text, name, fn):
    out = []
    for line in text.splitlines():
        if line.startswith("C ") and re.search(rf"\bname={name}\b", line):
            line = fn(line)
        out.append(line)
    return "\n".join(out) + "\n"


def gate_label(text, name, net):
    """Moves the net label on the gate of one device to another net."""
    inst = next(ln for ln in text.splitlines()
                if ln.startswith("C ") and re.search(rf"\bname={name}\b", ln))
    x, y, _, flip = (float(v) for v in inst.split("}")[1].split()[:4])
    gx = x + 40 if flip else x - 40
    out, moved = [], 0
    for line in text.splitlines():
        if line.startswith("C {devices/lab_pin.sym}"):
            lx, ly = (float(v) for v in line.split("}")[1].split()[:2])
            if (lx, ly) == (gx, y):
                line = re.sub(r"lab=\S+}", f"lab={net}}}", line)
                moved += 1
        out.append(line)
    assert moved == 1
    return "\n".join(out) + "\n"


def widen(text, name, factor):
    def wider(line):
        w = float(re.search(r" w=([0-9.]+)u", line).group(1))
        return re.sub(r" w=[0-9.]+u", f" w={w * factor:.6g}u", line)
    return edit_instance(text, name, wider)


def lvs_edited(tmp_path, edited):
    sch = tmp_path / "integ.sch"
    sch.write_text(edited)
    out = as_subckt(run_xschem(sch, tmp_path))
    ref = ROOT / "cells" / "integ.spice"
    return lvs(out, ref, tmp_path), lvs(ref, out, tmp_path)


@pytest.mark.parametrize("case", ["width_1pct", "width_just_past", "gates_swapped"])
def test_edited_schematic_mismatches(tmp_path, case):
    text = (ROOT / "xschem" / "integ.sch").read_text()
    if case == "width_1pct":
        edited = widen(text, "mmP", 1.01)
    elif case == "width_just_past":
        # 0.2 %, past the setup's 0.1 % tolerance
        edited = widen(text, "mpaN", 1.002)
    else:
        # the feedback copies' gates uncrossed
        edited = gate_label(gate_label(text, "mfP", "INP"), "mfN", "INN")
    assert edited != text

    # in both orders of the two circuits
    for report in lvs_edited(tmp_path, edited):
        assert not matched(report)
        assert "Netlists do not match" in report or "Property errors were found" in report


def test_width_within_tolerance_matches(tmp_path):
    text = (ROOT / "xschem" / "integ.sch").read_text()
    edited = widen(text, "mpaN", 1.0005)
    assert edited != text
    for report in lvs_edited(tmp_path, edited):
        assert matched(report), report[-3000:]


def test_design_changes_follow(tmp_path):
    # other sizes, another ratio and two output copies: views and netlist agree
    d = copy.deepcopy(design.load())
    d["integ"]["k"] = 4
    d["integ"]["outputs"] = 2
    d["integ"]["unit_n"]["w_um"] = 3.0
    d["integ"]["unit_p"]["l_um"] = 1.5
    ports, devs, caps = circuits.integ(d)
    xschem.schematic(ports, devs, caps).write(tmp_path / "integ.sch")
    (tmp_path / "ref.spice").write_text(netlist.subckt("integ", ports, devs, caps))
    out = as_subckt(run_xschem(tmp_path / "integ.sch", tmp_path))
    report = lvs(out, tmp_path / "ref.spice", tmp_path)
    assert matched(report), report[-3000:]
    assert counts(report)[1] == (len(devs) + len(caps),) * 2
    assert subckt_ports(out.read_text()) == ports
    assert "OUTP2" in ports


# SYMBOL AND TESTBENCH

def bench_lines(text):
    lines = []
    for ln in text.splitlines()[1:]:
        s = " ".join(ln.split())
        if s and not s.startswith("*") and not s.startswith("**") and s.lower() != ".end":
            lines.append(s)
    return lines


def test_testbench_netlists_as_bench(tmp_path):
    out = run_xschem(ROOT / "xschem" / "int_cm_tb.sch", tmp_path)
    text = out.read_text()
    got = [s for s in bench_lines(text) if not s.startswith(".subckt") and not s.startswith(".ends")]
    want = bench_lines((ROOT / "benches" / "int_cm.sp").read_text())
    ports, _, _ = circuits.integ()

    # every bench line once, the cell called in port order
    tb_part = got[:got.index(".endc") + 1] if ".endc" in got else got
    assert sorted(tb_part) == sorted(want)
    call = next(s for s in want if s.startswith("X"))
    assert call.split()[-1] == "integ" and call in got
    assert subckt_ports(text) == ports
    assert text.rstrip().endswith(".end")


def test_symbol_pins_in_port_order():
    ports, _, _ = circuits.integ()
    sym = (ROOT / "xschem" / "integ.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\S+) dir=", sym, re.M) == ports


def test_generated_views_committed_and_stable(tmp_path):
    a = xschem.write_all(tmp_path / "a")
    b = xschem.write_all(tmp_path / "b")
    for pa, pb in zip(a, b):
        assert pa.read_bytes() == pb.read_bytes()
        assert pa.read_text() == (ROOT / "xschem" / pa.name).read_text(), pa.name
        assert "written by python3 -m batlad.xschem from design/lpf3.json" in pa.read_text()


# GARBLED INPUT AND MISSING TOOLS

@pytest.mark.parametrize("bench,match", [
    ("t\nXdut a b c integ\n.control\nop\n.endc\n", "integ has 7 ports"),
    ("t\nR1 a b 1k\n.control\nop\n.endc\n", "no symbol for element"),
    ("t\nXdut vdd vss inp inn outp outn ibias other\n.control\nop\n.endc\n", "no symbol for cell"),
    ("t\nVdd vdd 0 1.2\n.control\nop\n", ".endc"),
    ("t\nVdd vdd 0 1.2\n", "no .control"),
])
def test_garbled_bench_fails(tmp_path, bench, match):
    ports, _, _ = circuits.integ()
    with pytest.raises(xschem.XschemError, match=re.escape(match)):
        xschem.testbench(ports, bench, "t")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(xschem.XschemError):
        xschem.write_all(tmp_path, bench=tmp_path / "none.sp")


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    for name in ("xschem", "netgen"):
        with pytest.raises(pytest.fail.Exception, match=f"{name} not found"):
            tool(name)
