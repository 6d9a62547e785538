import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path("benches/int_thd.sp")
KNOWN = Path("tests/cases/thd/known_thd.sp")
FIRST = "* THD OF THE DIFFERENTIAL OUTPUT"
LAST = "* END OF THD"
FIGURES = ("thd_pct", "hd2_pct", "hd3_pct", "aout_ua")
NONE_PCT = 1e9  # what the deck prints when there is no fundamental


def thd_lines(path):
    lines = path.read_text().splitlines()
    assert lines.count(FIRST) == 1 and lines.count(LAST) == 1, f"{path}: THD markers"
    return lines[lines.index(FIRST):lines.index(LAST) + 1]


def known_deck(**params):
    text = KNOWN.read_text()
    for name, value in params.items():
        text, hits = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", text,
                             flags=re.M)
        assert hits == 1, f"no .param {name} in {KNOWN}"
    return text


def run(deck, folder):
    """Runs a deck with ngspice in its own folder, one thread, HOME there;
    returns the figures it printed. A missing ngspice, an error or a figure
    printed other than once fails."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    proc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env, timeout=120,
                          capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out[-2000:]
    assert not re.search(r"^\s*error", out, re.I | re.M), out[-2000:]
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", out, re.M)
        assert len(found) == 1, f"{name} printed {len(found)} times"
        figures[name] = float(found[0])
    return figures


def hand_thd_pct(a1, *harmonics):
    return 100 * math.sqrt(sum(a * a for a in harmonics)) / a1


# SAME LINES IN BOTH DECKS

def test_thd_lines_equal_in_bench_and_known_deck():
    bench = thd_lines(BENCH)
    assert len(bench) > 20
    assert bench == thd_lines(KNOWN)


def test_missing_marker_fails(tmp_path):
    cut = tmp_path / "cut.sp"
    cut.write_text(KNOWN.read_text().replace(LAST + "\n", ""))
    with pytest.raises(AssertionError, match="markers"):
        thd_lines(cut)


# KNOWN HARMONICS

def test_known_thd(tmp_path):
    got = run(known_deck(), tmp_path)
    assert got["thd_pct"] == pytest.approx(2.236, rel=0.005)
    assert got["hd3_pct"] == pytest.approx(2.0, rel=0.005)
    assert got["aout_ua"] == pytest.approx(3.0, rel=0.001)
    # the common-mode second harmonic (10 %) cancels in the difference
    assert got["hd2_pct"] < 1e-3


def test_third_and_fifth_swapped(tmp_path):
    got = run(known_deck(a3="30n", a5="60n"), tmp_path)
    assert got["thd_pct"] == pytest.approx(2.236, rel=0.005)
    assert got["hd3_pct"] == pytest.approx(1.0, rel=0.005)


def test_second_harmonic_counted(tmp_path):
    got = run(known_deck(a2="15n"), tmp_path)
    assert got["thd_pct"] == pytest.approx(hand_thd_pct(3e-6, 60e-9, 30e-9, 15e-9), rel=0.005)
    assert got["hd2_pct"] == pytest.approx(0.5, rel=0.005)


def test_ninth_harmonic_counted(tmp_path):
    got = run(known_deck(a9="30n"), tmp_path)
    assert got["thd_pct"] == pytest.approx(hand_thd_pct(3e-6, 60e-9, 30e-9, 30e-9), rel=0.005)


def test_tenth_harmonic_left_out(tmp_path):
    got = run(known_deck(a10="30n"), tmp_path)
    assert got["thd_pct"] == pytest.approx(2.236, rel=0.005)


def test_amplitude_scales(tmp_path):
    got = run(known_deck(a1="1.5u"), tmp_path)
    assert got["aout_ua"] == pytest.approx(1.5, rel=0.001)
    assert got["thd_pct"] == pytest.approx(4.472, rel=0.005)


# NO FUNDAMENTAL

@pytest.mark.parametrize("params", [
    {"a1": "0"},
    {"a1": "0", "a3": "0", "a5": "0", "a2_cm": "0"},
    {"a1": "0.45p", "a3": "0", "a5": "0", "a2_cm": "0"},
])
def test_no_fundamental_never_passes(tmp_path, params):
    got = run(known_deck(**params), tmp_path)
    assert got["thd_pct"] == NONE_PCT
    assert got["hd3_pct"] == NONE_PCT


def test_fundamental_just_over_floor(tmp_path):
    # 0.55 pA an output is 1.1 pA in the difference, the floor being 1 pA
    got = run(known_deck(a1="0.55p", a3="0", a5="0", a2_cm="0"), tmp_path)
    assert got["thd_pct"] < 1e-3


@pytest.mark.parametrize("a10,none", [("2.94u", False), ("3.06u", True)])
def test_fundamental_share_of_ac_power(tmp_path, a10, none):
    # the fundamental must carry half the AC power: a1^2 >= a3^2 + a5^2 + a10^2
    got = run(known_deck(a10=a10), tmp_path)
    if none:
        assert got["thd_pct"] == NONE_PCT
    else:
        assert got["thd_pct"] == pytest.approx(2.236, rel=0.005)


# GARBLED DECK

def test_missing_output_source_fails(tmp_path):
    deck = known_deck().replace("Von outn vss 0\n", "")
    with pytest.raises(AssertionError):
        run(deck, tmp_path)
