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
CASES = ROOT / "tests" / "cases" / "design"


def tool(name):
    # Debian's netgen-lvs package installs netgen as netgen-lvs
    names = [name, "netgen-lvs"] if name == "netgen" else [name]
    path = next((shutil.which(n) for n in names if shutil.which(n)), None)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def run_xschem(sch, work):
    """SPICE netlist of a schematic from xschem in batch mode, with the kit's
    rc file, its own HOME and the schematic's folder on the symbol path.
    xschem runs that start together (signoff's jobs) clash on undo files
    kept on disk, so undo is kept in memory; xschem also wants ~/.xschem to
    exist, which a CI run with an empty HOME lacks."""
    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), PDK_ROOT=str(KIT.parent.parent), PDK="ihp-sg13g2",
               XSCHEM_USER_LIBRARY_PATH=str(Path(sch).resolve().parent))
    name = Path(sch).stem + "_x.spice"
    cmd = [tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE), "--tcl", "set undo_type memory",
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
    report.unlink(missing_ok=True)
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


def reference(work, d, entry="integ"):
    """The netlist writer's subcircuit of one entry of a design table."""
    ports, devs, caps = circuits.integ(d, entry)
    out = work / "ref.spice"
    out.write_text(netlist.subckt("integ", ports, devs, caps))
    return out


def x_lines(path):
    return {ln.split()[0]: ln.split() for ln in Path(path).read_text().splitlines() if ln.startswith("X")}


# the committed views are of design/lpf3.json's integ, compared here with a
# fresh netlist of it; the committed cells/integ.spice is held to the fresh
# one by signoff's rebuilt check
@pytest.fixture(scope="module")
def integ_netlist(tmp_path_factory):
    work = tmp_path_factory.mktemp("xschem")
    return as_subckt(run_xschem(ROOT / "xschem" / "integ.sch", work))


@pytest.fixture(scope="module")
def lpf3_ref(tmp_path_factory):
    return reference(tmp_path_factory.mktemp("ref"), design.load())


# design files drawn, and the entry of each: both forms, with and without
# bias cascodes, one and two output pairs, one- and two-unit output copies,
# output copies of their own size
DESIGNS = [(CASES / f"{n}.json", "integ") for n in
           ("pmos_k3", "nmos_k3", "pmos_k1p5_two_outputs_lossy", "nmos_k3_cascoded",
            "pmos_k3_uncascoded", "nmos_k4_two_outputs_lossy", "pmos_k1p5_unit_output", "pmos_k3_unit_output")]
DESIGNS += [(design.DESIGN, "integ"), (design.DESIGN, "integ_nmos")]
DESIGN_IDS = [f"{p.stem}:{e}" if p == design.DESIGN else p.stem for p, e in DESIGNS]


# SCHEMATIC AGAINST NETLIST

def check_match(sch_netlist, ref, ports, devs, caps):
    report = lvs(sch_netlist, ref, sch_netlist.parent)
    assert matched(report), report[-3000:]
    classes, (d1, d2), (n1, n2) = counts(report)
    want = by_model(devs, caps)
    assert {a: n for (a, n), _ in classes.items()} == want
    assert {b: n for _, (b, n) in classes.items()} == want
    assert d1 == d2 == len(devs) + len(caps)
    nets = {n for m in devs for n in (m.d, m.g, m.s, m.b)} | {n for c in caps for n in (c.plus, c.minus)}
    assert n1 == n2 == len(nets)
    assert subckt_ports(sch_netlist.read_text()) == subckt_ports(ref.read_text()) == ports


def check_names_and_sizes(sch_netlist, ref):
    # the schematic's instances carry the description's names, nets and
    # sizes (MIM sizes are written in other units, and compared in netgen)
    lines, want = x_lines(sch_netlist), x_lines(ref)
    assert lines.keys() == want.keys()
    for name in want:
        assert [t for t in lines[name] if "=" not in t] == [t for t in want[name] if "=" not in t]
        if any(t.startswith("sg13_lv_") for t in want[name]):
            assert lines[name] == want[name]


def test_schematic_matches_netlist(integ_netlist, lpf3_ref):
    check_match(integ_netlist, lpf3_ref, *circuits.integ())


def test_device_names_and_sizes(integ_netlist, lpf3_ref):
    check_names_and_sizes(integ_netlist, lpf3_ref)


@pytest.mark.parametrize("path,entry", DESIGNS, ids=DESIGN_IDS)
def test_views_of_each_form_match_netlist(tmp_path, path, entry):
    d = design.load(path)
    xschem.write_all(tmp_path / "views", path, entry=entry)
    out = as_subckt(run_xschem(tmp_path / "views" / "integ.sch", tmp_path))
    ref = reference(tmp_path, d, entry)
    check_match(out, ref, *circuits.integ(d, entry))
    check_names_and_sizes(out, ref)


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


def lvs_edited(tmp_path, edited, ref):
    sch = tmp_path / "integ.sch"
    sch.write_text(edited)
    out = as_subckt(run_xschem(sch, tmp_path))
    return lvs(out, ref, tmp_path), lvs(ref, out, tmp_path)


# the committed PMOS form, and the NMOS form written from a design file
FORMS = {"pmos": None, "nmos": CASES / "nmos_k3.json"}


def form_views(tmp_path, form):
    """The form's schematic text and the netlist it must match."""
    if FORMS[form] is None:
        return (ROOT / "xschem" / "integ.sch").read_text(), reference(tmp_path, design.load())
    xschem.write_all(tmp_path / "views", FORMS[form])
    return (tmp_path / "views" / "integ.sch").read_text(), reference(tmp_path, design.load(FORMS[form]))


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("case", ["width_1pct", "width_just_past", "gates_swapped"])
def test_edited_schematic_mismatches(tmp_path, case, form):
    text, ref = form_views(tmp_path, form)
    if case == "width_1pct":
        edited = widen(text, "mmP", 1.01)
    elif case == "width_just_past":
        # 0.2 %, past the setup's 0.1 %, on the N half's bias sink
        edited = widen(text, "mbN", 1.002)
    else:
        # the feedback copies' gates uncrossed
        edited = gate_label(gate_label(text, "mfP", "INP"), "mfN", "INN")
    assert edited != text

    # in both orders of the two circuits. netgen resolves the two halves'
    # symmetry by property value, so a widened device either fails there
    # ("do not match") or is paired with its twin in the other half and
    # reported as a property error, with the halves' pins swapped
    for report in lvs_edited(tmp_path, edited, ref):
        assert not matched(report)
        if case == "gates_swapped":
            assert "Netlists do not match" in report
        else:
            assert "Netlists do not match" in report or "property errors" in report.lower()


def test_width_within_tolerance_matches(tmp_path):
    text, ref = form_views(tmp_path, "pmos")
    edited = widen(text, "mbN", 1.0005)
    assert edited != text
    for report in lvs_edited(tmp_path, edited, ref):
        assert matched(report), report[-3000:]


def test_design_changes_follow(tmp_path):
    # other sizes, another ratio and two output copies: views and netlist agree
    d = copy.deepcopy(design.load())
    d["integ"]["main_units"] = 4
    d["integ"]["outputs"] = 2
    d["integ"]["unit_main"]["w_um"] = 3.0
    d["integ"]["unit_bias"]["l_um"] = 1.5
    ports, devs, caps = circuits.integ(d)
    xschem.schematic(ports, devs, caps).write(tmp_path / "integ.sch")
    (tmp_path / "ref.spice").write_text(netlist.subckt("integ", ports, devs, caps))
    out = as_subckt(run_xschem(tmp_path / "integ.sch", tmp_path))
    report = lvs(out, tmp_path / "ref.spice", tmp_path)
    assert matched(report), report[-3000:]
    assert counts(report)[1] == (len(devs) + len(caps),) * 2
    assert subckt_ports(out.read_text()) == ports
    assert "OUTP2" in ports


# DRAWING

def placed(text):
    """Instances of a schematic: name -> (symbol, x, y, rotation, flip)."""
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^C \{([^}]*)\} (\S+) (\S+) (\d) (\d) \{.*\bname=(\S+?)[\s}]", ln)
        if m:
            sym, x, y, rot, flip, name = m.groups()
            out[name] = (sym, float(x), float(y), int(rot), int(flip))
    return out


@pytest.mark.parametrize("path,entry", DESIGNS, ids=DESIGN_IDS)
def test_stacks_drawn_from_their_rails(path, entry):
    d = design.load(path)
    ports, devs, caps = circuits.integ(d, entry)
    at = placed("\n".join(xschem.schematic(ports, devs, caps).lines))
    pmos = d[entry]["signal"] == "pmos"
    cascoded = design.bias_cascoded(d[entry])
    sfx = [""] if d[entry]["outputs"] == 1 else ["1", "2"]

    # each signal path from its rail down (PMOS) or up (NMOS), with its bias
    # stack beyond the node, in one column
    for h in "PN":
        stacks = [["mm", "mc"] + (["mbc", "mb"] if cascoded else ["mb"]), ["mf", "mfc"]]
        stacks += [["mo", "moc"] + (["mboc", "mbo"] if cascoded else ["mbo"])]
        for st in stacks:
            for j in sfx if st[0] == "mo" else [""]:
                names = [n + h + j for n in st]
                xs = {at[n][1] for n in names}
                ys = [at[n][2] for n in names]
                assert len(xs) == 1, names
                assert ys == sorted(ys, reverse=not pmos) and len(set(ys)) == len(ys), names
                assert at[names[0]][0].endswith("sg13_lv_pmos.sym" if pmos else "sg13_lv_nmos.sym")

    # P half on the left with cintP outside it, the bias lines in the middle,
    # the N half its mirror image on the right
    x = {h: [at[m.name][1] for m in devs if circuits.half(m.name) == h] for h in ("P", "", "N")}
    assert at["cintP"][1] < min(x["P"]) and max(x["P"]) < min(x[""])
    assert max(x[""]) < min(x["N"]) and max(x["N"]) < at["cintN"][1]
    axis = at["mmP"][1] + at["mmN"][1]
    for m in devs:
        h = circuits.half(m.name)
        assert at[m.name][4] == (1 if h == "N" else 0), m.name
        if h == "P":
            twin = at[re.sub(r"P(\d*)$", r"N\1", m.name)]
            assert (twin[1], twin[2]) == (axis - at[m.name][1], at[m.name][2]), m.name

    # cint's bottom plate towards the signal rail: turned over in the PMOS form
    assert at["cintP"][3] == at["cintN"][3] == (2 if pmos else 0)


# SYMBOL AND TESTBENCH

def bench_lines(text):
    lines = []
    for ln in text.splitlines()[1:]:
        s = " ".join(ln.split())
        if s and not s.startswith("*") and not s.startswith("**") and s.lower() != ".end":
            lines.append(s)
    return lines


@pytest.mark.parametrize("form", FORMS)
def test_testbench_netlists_as_bench(tmp_path, form):
    folder = ROOT / "xschem"
    if FORMS[form] is not None:
        folder = tmp_path / "views"
        xschem.write_all(folder, FORMS[form])
    out = run_xschem(folder / "int_cm_tb.sch", tmp_path)
    text = out.read_text()
    got = [s for s in bench_lines(text) if not s.startswith(".subckt") and not s.startswith(".ends")]
    want = bench_lines((ROOT / "benches" / "int_cm.sp").read_text())
    ports, devs, _ = circuits.integ(design.load(FORMS[form] or design.DESIGN))

    # every bench line once, the cell called in port order
    tb_part = got[:got.index(".endc") + 1] if ".endc" in got else got
    assert sorted(tb_part) == sorted(want)
    call = next(s for s in want if s.startswith("X"))
    assert call.split()[-1] == "integ" and call in got
    assert subckt_ports(text) == ports
    assert text.rstrip().endswith(".end")

    # and the cell under it is the form drawn
    assert f"XmmP XP INP {'VDD' if form == 'pmos' else 'VSS'} " in text


def test_symbol_pins_in_port_order():
    ports, _, _ = circuits.integ()
    sym = (ROOT / "xschem" / "integ.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\S+) dir=", sym, re.M) == ports
    two, _, _ = circuits.integ(design.load(CASES / "pmos_k1p5_two_outputs_lossy.json"))
    assert re.findall(r"^B 5 .*\{name=(\S+) dir=", xschem.symbol(two), re.M) == two
    assert two[4:8] == ["OUTP1", "OUTN1", "OUTP2", "OUTN2"]


def test_generated_views_committed_and_stable(tmp_path):
    a = xschem.write_all(tmp_path / "a")
    assert xschem.main([str(tmp_path / "b")]) == 0     # as make schematics runs it
    assert [p.name for p in a] == ["integ.sch", "integ.sym", "int_cm_tb.sch"]
    for pa in a:
        pb = tmp_path / "b" / pa.name
        assert pa.read_bytes() == pb.read_bytes()
        assert pa.read_text() == (ROOT / "xschem" / pa.name).read_text(), pa.name
        assert "written by python3 -m batlad.xschem from design/lpf3.json" in pa.read_text()


def test_command_draws_any_design(tmp_path, capsys):
    one = CASES / "nmos_k3.json"
    assert xschem.main([str(tmp_path / "v"), "--design", str(one)]) == 0
    names = sorted(p.name for p in (tmp_path / "v").iterdir())
    assert names == ["int_cm_tb.sch", "integ.sch", "integ.sym"]
    for n in names:
        assert "from tests/cases/design/nmos_k3.json" in (tmp_path / "v" / n).read_text()
    assert capsys.readouterr().out.split() == [str(tmp_path / "v" / n) for n in
                                               ("integ.sch", "integ.sym", "int_cm_tb.sch")]

    # another entry of a file
    assert xschem.main([str(tmp_path / "e"), "--entry", "integ_nmos"]) == 0
    assert "from design/lpf3.json, entry integ_nmos;" in (tmp_path / "e" / "integ.sch").read_text()
    capsys.readouterr()

    # two output pairs: the one-pair bench is not drawn, and a testbench
    # left from another design is removed, with a word on stderr
    two = CASES / "pmos_k1p5_two_outputs_lossy.json"
    assert xschem.main([str(tmp_path / "v"), "--design", str(two)]) == 0
    assert sorted(p.name for p in (tmp_path / "v").iterdir()) == ["integ.sch", "integ.sym"]
    err = capsys.readouterr().err
    assert "int_cm_tb.sch not written: the bench calls integ with 7 nets, this integ has 9 ports" in err

    # a design file that is missing or wrong
    assert xschem.main([str(tmp_path / "m"), "--design", str(tmp_path / "none.json")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert xschem.main([str(tmp_path / "m"), "--entry", "integ3"]) == 1
    assert "missing 'integ3'" in capsys.readouterr().err
    assert not (tmp_path / "m").exists()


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
