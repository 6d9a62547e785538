import math
import re
import subprocess
from pathlib import Path

import pytest

from batlad import design as design_mod
from batlad import netlist

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "core" / "butterworth_standin.sp"
SINK_STANDIN = ROOT / "tests" / "cases" / "core" / "sink_standin.inc"
SINK_INCLUDE = ".include $ROOT/benches/core_sink.inc"
LINE = re.compile(r"^(\w+) = (\S+)$")
# IB at the tune ends, as benches/core_bias.inc writes them from the design
TUNE0, TUNE1 = design_mod.tune_ends(design_mod.load())



def with_sink_standin(tmp_path, deck, sink_params=None):
    """The deck with the stand-in's meters in place of core_sink.inc."""
    sinks = SINK_STANDIN.read_text()
    for k, v in (sink_params or {}).items():
        sinks, n = re.subn(rf"^\.param {k} = .*$", f".param {k} = {v}", sinks, flags=re.M)
        assert n == 1, k
    (tmp_path / "sinks.inc").write_text(sinks)
    assert "core_sink" not in deck or SINK_INCLUDE in deck, "core_sink.inc included in another way"
    return deck.replace(SINK_INCLUDE, f".include {tmp_path / 'sinks.inc'}")


def run_deck(tmp_path, deck, standin_params=None, deck_params=None, sink_params=None):
    """core_ac (or another deck) against the ideal stand-in, in plain
    ngspice, with some of the stand-in's or the deck's .param lines set.
    The bench-side copies of the core's devices become the stand-in's
    fixed meters (tests/cases/core/sink_standin.inc)."""
    text = STANDIN.read_text()
    for k, v in (standin_params or {}).items():
        text, n = re.subn(rf"^\.param {k} = .*$", f".param {k} = {v}", text, flags=re.M)
        assert n == 1, k
    (tmp_path / "standin.sp").write_text(text)
    body = with_sink_standin(tmp_path, deck, sink_params).replace("$ROOT", str(ROOT))
    for k, v in (deck_params or {}).items():
        body, n = re.subn(rf"^\.param {k} = .*$", f".param {k} = {v}", body, flags=re.M)
        assert n == 1, k
    body = body.replace("\n.control\n", f"\n.include {tmp_path / 'standin.sp'}\n.control\n", 1)
    (tmp_path / "run.sp").write_text(body)
    p = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert p.returncode == 0, p.stderr[-400:]
    out = {}
    for line in p.stdout.splitlines():
        m = LINE.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2).split(",")[0])
    return out


def core_ac(tmp_path, **kw):
    return run_deck(tmp_path, (ROOT / "benches" / "core_ac.sp").read_text(), **kw)


BUTTERWORTH_ATTEN = 10 * math.log10(1 + 3 ** 6)


# CORE_AC AGAINST HAND FIGURES

def test_butterworth_by_hand(tmp_path):
    f = core_ac(tmp_path)
    assert f["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert f["f3db_mhz"] == pytest.approx(20.0, rel=2e-3)
    assert f["atten3x_db"] == pytest.approx(BUTTERWORTH_ATTEN, abs=0.02)
    assert f["peaking_db"] == pytest.approx(0.0, abs=1e-9)
    assert f["vin_v"] == pytest.approx(0.6, abs=1e-9)


def test_power_counts_the_bias_sources(tmp_path):
    # the stand-in draws only the three ideal IB sources: 1.2 V x 3 x IB
    f = core_ac(tmp_path)
    assert f["power_mw"] == pytest.approx(1.2 * 3 * TUNE0 * 1e-6 * 1e3, rel=1e-3)


def test_cutoff_follows_the_ladder(tmp_path):
    # capacitors and inductor halved: the cut-off doubles, the rest stays
    f = core_ac(tmp_path, standin_params={"c1": "3.97885p", "l2": "7.9575u", "c3": "3.97885p"})
    assert f["f3db_mhz"] == pytest.approx(40.0, rel=2e-3)
    assert f["atten3x_db"] == pytest.approx(BUTTERWORTH_ATTEN, abs=0.02)


def test_highest_crossing_is_taken(tmp_path):
    # the trap dips far under the -3 dB level near 1 MHz and the response
    # comes back; the cut-off is the crossing near 20 MHz
    f = core_ac(tmp_path, standin_params={"rt": "10"})
    assert 15 < f["f3db_mhz"] < 25


def test_no_crossing_fails_both_cutoff_rows(tmp_path):
    # a cut-off past the sweep's 10 GHz end: printed as -1 (under the
    # tune-1 row's minimum and negative against the tune-0 row's maximum)
    f = core_ac(tmp_path, standin_params={"c1": "7.9577f", "l2": "15.915n", "c3": "7.9577f"})
    assert f["f3db_mhz"] == -1
    assert f["atten3x_db"] == 0


def test_crossing_with_three_times_past_the_sweep(tmp_path):
    # cut-off at 5 GHz: f3db read, 15 GHz lies past the sweep, attenuation 0
    f = core_ac(tmp_path, standin_params={"c1": "31.831f", "l2": "63.66n", "c3": "31.831f"})
    assert f["f3db_mhz"] == pytest.approx(5000, rel=5e-3)
    assert f["atten3x_db"] == 0


def test_dead_core_prints_numbers(tmp_path):
    f = core_ac(tmp_path, standin_params={"gout": "0"})
    for key in ("gain_db", "f3db_mhz", "atten3x_db", "peaking_db", "power_mw", "iout_dc_pct"):
        assert math.isfinite(f[key]), key
    assert f["gain_db"] < -500
    assert f["f3db_mhz"] == -1


def test_output_dc_in_both_orders(tmp_path):
    # 0.3 uA out of OUTP and 0.1 uA out of OUTN: mean 0.2 uA over the
    # replicas' mean bias of 3 uA, difference OUTP - OUTN
    a = core_ac(tmp_path, standin_params={"iop": "0.3u", "ion": "0.1u"})
    assert a["iout_dc_ua"] == pytest.approx(0.2, rel=1e-6)
    assert a["iout_bias_ua"] == pytest.approx(3.0, rel=1e-6)
    assert a["iout_dc_pct"] == pytest.approx(100 * 0.2 / 3.0, rel=1e-6)
    assert a["offset_ua"] == pytest.approx(0.2, rel=1e-6)
    b = core_ac(tmp_path, standin_params={"iop": "0.1u", "ion": "0.3u"})
    assert b["offset_ua"] == pytest.approx(-0.2, rel=1e-6)
    assert b["iout_dc_ua"] == pytest.approx(0.2, rel=1e-6)


def test_dead_bias_keeps_the_output_dc_finite(tmp_path):
    f = core_ac(tmp_path, deck_params={"ib_scale": "0"})
    assert f["ib_ua"] == 0
    assert math.isfinite(f["iout_dc_pct"])


def test_replicas_with_no_current_keep_the_figure_finite_and_failing(tmp_path):
    # a core whose output replicas are missing: its copies read no current
    f = core_ac(tmp_path, standin_params={"iop": "0.3u", "ion": "0.1u"},
                sink_params={"out_bias_p": "0", "out_bias_n": "0"})
    assert math.isfinite(f["iout_dc_pct"]) and f["iout_dc_pct"] > 5


@pytest.mark.parametrize("tune,scale,expected", [
    (0, 1, TUNE0), (1, 1, TUNE1), (0.5, 1, (TUNE0 + TUNE1) / 2), (1, 0.5, TUNE1 / 2)])
def test_bias_at_tune_and_scale(tmp_path, tune, scale, expected):
    f = core_ac(tmp_path, deck_params={"tune": tune, "ib_scale": scale})
    assert f["ib_ua"] == pytest.approx(expected, rel=1e-6)


# CORE_OP'S LEAST

def test_lesser_picks_the_least_in_both_orders(tmp_path):
    deck = (ROOT / "benches" / "core_op.sp").read_text()
    define = next(ln for ln in deck.splitlines() if ln.startswith("define lesser"))
    lines = ["* lesser", "V1 a 0 1", ".control", define]
    for name, (x, y) in {"one": (3, 5), "two": (5, 3), "three": (-2, 1), "four": (1, -2)}.items():
        lines += [f"let {name} = lesser({x}, {y})", f"print {name}"]
    lines += [".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    got = {m.group(1): float(m.group(2)) for m in map(LINE.match, map(str.strip, p.stdout.splitlines())) if m}
    assert got == {"one": 3, "two": 3, "three": -2, "four": -2}


def test_core_op_reads_every_device_kind(tmp_path):
    path = netlist.write_core_op(tmp_path)
    text = path.read_text()
    assert text.splitlines()[0] == "* core_op: operating point of the filter core lpf3_core"
    for kind in ("mm", "mc", "mf", "mfc", "mo", "moc", "mb", "mbc", "mbo", "mboc", "mbr", "mbcr", "mbcd",
                 "mbcd2", "mcr", "mcr2", "mtr", "mbt"):
        assert re.search(rf"^print sat_{kind}_mv$", text, re.M), kind
    # each kind's probes cover all three integrators and both halves
    assert text.count("xinteg2.xmop2.nsg13_lv_pmos[vds]") == 1
    assert text.count("xinteg3.xmon1.nsg13_lv_pmos[vds]") == 1
    assert text.count("xinteg1.xmbcd2.nsg13_lv_nmos[vds]") == 1
    for i, units in ((1, 8), (2, 12), (3, 8)):
        assert f"/ {units} / ib_line{i} - 1)" in text


# THE GENERATED WIRING WITH IDEAL INTEGRATORS

IDEAL = ROOT / "tests" / "cases" / "core" / "ideal_integrators.sp"


def core_top(tmp_path):
    text = netlist.write_core(tmp_path).read_text()
    start = text.index(".subckt lpf3_core")
    return text[start:]


def run_wired(tmp_path, top):
    (tmp_path / "standin.sp").write_text(IDEAL.read_text() + top)
    body = with_sink_standin(tmp_path, (ROOT / "benches" / "core_ac.sp").read_text()).replace("$ROOT", str(ROOT))
    body = body.replace("\n.control\n", f"\n.include {tmp_path / 'standin.sp'}\n.control\n", 1)
    (tmp_path / "run.sp").write_text(body)
    p = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert p.returncode == 0, p.stderr[-400:]
    return {m.group(1): float(m.group(2)) for m in map(LINE.match, map(str.strip, p.stdout.splitlines())) if m}


def test_generated_wiring_makes_the_butterworth(tmp_path):
    f = run_wired(tmp_path, core_top(tmp_path))
    assert f["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert f["f3db_mhz"] == pytest.approx(20.0, rel=2e-3)
    assert f["atten3x_db"] == pytest.approx(BUTTERWORTH_ATTEN, abs=0.02)
    assert f["peaking_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("inst,pair", [("Xinteg1", 0), ("Xinteg2", 0), ("Xinteg2", 1), ("Xinteg3", 0),
                                       ("Xinteg3", 1)])
def test_a_flipped_pair_is_seen(tmp_path, inst, pair):
    # one output pair crossed the other way: a loop turns positive or the
    # output changes sign, and the response is no longer the Butterworth
    lines = core_top(tmp_path).splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(inst + " "))
    nodes = lines[i].split()
    p = 5 + 2 * pair
    nodes[p], nodes[p + 1] = nodes[p + 1], nodes[p]
    lines[i] = " ".join(nodes)
    f = run_wired(tmp_path, "\n".join(lines) + "\n")
    butterworth = (abs(f["gain_db"] - 20 * math.log10(0.5)) < 0.1 and abs(f["f3db_mhz"] - 20) < 1
                   and abs(f["atten3x_db"] - BUTTERWORTH_ATTEN) < 0.5 and f["peaking_db"] < 0.1)
    if inst == "Xinteg3" and pair == 1:
        # the output pair alone: same magnitude, the output's sign turns
        assert butterworth
    else:
        assert not butterworth, f
