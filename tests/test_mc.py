import math
import shutil
import subprocess
from pathlib import Path

import pytest

from batlad import __main__ as cli
from batlad import mc

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mc"
CONFIG = "tests/cases/mc/config.toml"
LABEL = "typical tune=0.0"
OFFSET_UA = [0.1, -0.2, 0.3, 0.0]          # the samples behind run/'s 3sigma lines

GAIN = {"name": "gain", "figure": "core_ac.gain_db", "min": -6.5, "max": -5.5, "unit": "dB"}
ATTEN = {"name": "atten", "figure": "core_ac.atten3x_db", "min": 24, "unit": "dB"}
F3DB = {"name": "f3db", "figure": "core_ac.f3db_mhz", "max": 25, "unit": "MHz"}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def rows_of(config=CONFIG):
    return {row["name"]: row for row in mc.load_config(config)["spec"]}


def run_folder(tmp_path, case="run", offsets=OFFSET_UA):
    """A copy of a case's run folder with the offset row's run logs."""
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    for k, value in enumerate(offsets, 1):
        log = folder / "spec" / "core_ac" / f"typical_tune_0.0_sample_{k}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"No. of Data Rows : 1\ngain_db = -6.2\noffset_ua = {value!r}\n")
    return folder


# N

@pytest.mark.parametrize("text", [None, "", " ", "abc", "3.5", "0", "-1", "-5", " 5", "5 ", "+5", "1e2",
                                  "0x10", "1_000", "\u0663"])
def test_bad_count_fails(text):
    with pytest.raises(mc.McError, match="N "):
        mc.sample_count(text)


@pytest.mark.parametrize("text,count", [("1", 1), ("300", 300)])
def test_count(text, count):
    assert mc.sample_count(text) == count


@pytest.mark.parametrize("argv", [[CONFIG], [CONFIG, ""], [CONFIG, "abc"], [CONFIG, "3.5"], [CONFIG, "0"],
                                  [CONFIG, "-3"], [CONFIG, "1"]])
def test_bad_count_stops_before_any_run(argv, monkeypatch, capsys, tmp_path):
    def no_run(*a, **k):
        raise AssertionError("signoff sim ran")
    monkeypatch.setattr(mc.core.subprocess, "run", no_run)
    assert mc.main(argv + ["--out", str(tmp_path / "mc")]) == 1
    assert "batlad mc: N" in capsys.readouterr().err
    assert not (tmp_path / "mc").exists()


def test_command_is_registered():
    assert cli.COMMANDS["mc"] == "batlad.mc"
    assert "  mc CONFIG N " in cli.USAGE


# WORST SAMPLE

@pytest.mark.parametrize("row,samples,worst,sample", [
    (ATTEN, [27.1, 28.5], 27.1, 1),           # min row: the least
    (ATTEN, [28.5, 27.1], 27.1, 2),
    (F3DB, [16.1, 18.4], 18.4, 2),            # max row: the greatest
    (F3DB, [18.4, 16.1], 18.4, 1),
    (GAIN, [-6.4, -5.7], -6.4, 1),            # both inside: nearest to a bound
    (GAIN, [-5.7, -6.4], -6.4, 2),
    (GAIN, [-6.0, -6.7], -6.7, 2),            # one outside
    (GAIN, [-6.7, -6.0], -6.7, 1),
    (GAIN, [-6.8, -5.3], -6.8, 1),            # both outside: the farthest
    (GAIN, [-5.3, -6.8], -6.8, 2),
    (GAIN, [-5.6, -6.3], -5.6, 1),            # nearest to the max
    (GAIN, [-6.3, -5.6], -5.6, 2),
])
def test_worst_sample(row, samples, worst, sample):
    s = mc.summarise(row, samples)
    assert (s["worst"], s["worst_sample"]) == (worst, sample)


def test_tie_goes_to_the_first_sample():
    assert mc.summarise(ATTEN, [28.5, 27.1, 27.1])["worst_sample"] == 2


# OUTSIDE

def test_outside_min_and_max_row():
    s = mc.summarise(GAIN, [-6.5001, -6.4999, -6.5, -5.5, -5.5001, -5.4999])
    assert s["outside"] == 2 and not s["met"]


def test_all_inside_is_met():
    s = mc.summarise(GAIN, [-6.4999, -6.5, -5.5, -5.5001])
    assert s["outside"] == 0 and s["met"]


@pytest.mark.parametrize("row,samples,outside", [
    (ATTEN, [23.9999, 24.0001, 24.0], 1),
    (F3DB, [25.0001, 24.9999, 25.0], 1),
])
def test_outside_one_bound(row, samples, outside):
    assert mc.summarise(row, samples)["outside"] == outside


def test_mean_and_sigma_by_hand():
    # deviations from -6.2 are 0, -0.4, 0.3, 0.1: (0.16 + 0.09 + 0.01) / 3
    s = mc.summarise(GAIN, [-6.2, -6.6, -5.9, -6.1])
    assert s["mean"] == pytest.approx(-6.2, abs=1e-12)
    assert s["sigma"] == pytest.approx(math.sqrt(0.26 / 3), rel=1e-12)


# 3SIGMA
# Samples 0, 0.2, 0.4: mean 0.2, sigma 0.2, so mean + 3 sigma = 0.8 and
# mean - 3 sigma = -0.4, though every sample lies within 0 to 0.4.

def three_sigma(**bounds):
    return {"name": "offset", "figure": "core_ac.offset_ua", "unit": "uA", "statistic": "3sigma"} | bounds


@pytest.mark.parametrize("row,met", [
    (three_sigma(max=0.800001), True),
    (three_sigma(max=0.799999), False),
    (three_sigma(min=-0.400001), True),
    (three_sigma(min=-0.399999), False),
    (three_sigma(min=-0.400001, max=0.799999), False),
    (three_sigma(min=-0.399999, max=0.800001), False),
    (three_sigma(min=-0.400001, max=0.800001), True),
])
def test_three_sigma(row, met):
    s = mc.summarise(row, [0.0, 0.2, 0.4])
    assert s["values"] == pytest.approx([-0.4, 0.8])
    assert s["met"] is met
    assert s["outside"] == 0


def test_three_sigma_verdict_says_so():
    s = mc.summarise(three_sigma(max=0.799999), [0.0, 0.2, 0.4])
    assert mc.verdict(s) == "3sigma: mean - 3 sigma = -0.4, mean + 3 sigma = 0.8, missed as signoff judges it"


# VALUES FILE

def test_samples_in_order():
    path = CASES / "run" / "spec" / "values.csv"
    lines = mc.read_values(path)
    rows = rows_of()
    assert mc.samples_from_values(lines, path, rows["core_gain_mismatch"], LABEL, 4) == [-6.2, -6.6, -5.9, -6.1]
    assert mc.samples_from_values(lines, path, rows["core_f3db_mismatch"], LABEL, 4) == [17.3, 16.1, 18.4, 17.0]


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(mc.McError, match="no values file"):
        mc.read_values(tmp_path / "spec" / "values.csv")


def test_garbled_value_fails():
    path = CASES / "garbled" / "spec" / "values.csv"
    with pytest.raises(mc.McError, match=r"sample 2: not a number: '-6.6x'"):
        mc.samples_from_values(mc.read_values(path), path, rows_of()["core_gain_mismatch"], LABEL, 4)


def test_short_file_fails():
    path = CASES / "short" / "spec" / "values.csv"
    with pytest.raises(mc.McError, match="3 samples of 4, sample 4 is missing"):
        mc.samples_from_values(mc.read_values(path), path, rows_of()["core_gain_mismatch"], LABEL, 4)


def test_more_samples_than_asked_fail():
    path = CASES / "run" / "spec" / "values.csv"
    with pytest.raises(mc.McError, match="sample 4 beyond the 3"):
        mc.samples_from_values(mc.read_values(path), path, rows_of()["core_gain_mismatch"], LABEL, 3)


@pytest.mark.parametrize("old,new,says", [
    ("sample 3,-5.9,dB,layout", "sample 3,-5.9,dB,schematic", "schematic netlist"),
    ("sample 3,-5.9,dB,layout", "sample 2,-5.9,dB,layout", "sample 2 twice"),
    ("sample 3,-5.9,dB,layout", "sample 3,-5.9,mdB,layout", "is in 'mdB'"),
    ("sample 3,-5.9,dB,layout", "sample 3,nan,dB,layout", "not a number: 'nan'"),
    ("sample 3,-5.9,dB,layout", "sample 3,-5.9,dB", "4 fields"),
    ("typical tune=0.0 sample 3", "typical tune=1.0 sample 3", "not a sample at typical tune=0.0"),
    ("row,where,value,unit,netlist", "row,where,value,unit", "first line"),
])
def test_bad_values_line_fails(tmp_path, old, new, says):
    text = (CASES / "run" / "spec" / "values.csv").read_text()
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(mc.McError, match=says):
        mc.samples_from_values(mc.read_values(path), path, rows_of()["core_gain_mismatch"], LABEL, 4)


# RUN LOGS OF A ROW WITH A STATISTIC

def test_three_sigma_row_from_run_logs(tmp_path):
    folder = run_folder(tmp_path)
    s = mc.read_run(folder, (folder / "sim.txt").read_text(), rows_of()["core_offset"], "typical", (("tune", 0),), 4)
    assert s["values"] == pytest.approx([0.05 - 3 * math.sqrt(0.13 / 3), 0.05 + 3 * math.sqrt(0.13 / 3)])
    assert s["met"] and s["samples"] == OFFSET_UA


def test_missing_run_log_fails(tmp_path):
    folder = run_folder(tmp_path, offsets=OFFSET_UA[:3])
    with pytest.raises(mc.McError, match="has 3 samples of 4"):
        mc.read_run(folder, (folder / "sim.txt").read_text(), rows_of()["core_offset"], "typical", (("tune", 0),), 4)


def test_garbled_run_log_fails(tmp_path):
    folder = run_folder(tmp_path)
    log = folder / "spec" / "core_ac" / "typical_tune_0.0_sample_2" / "run.log"
    log.write_text(log.read_text().replace("offset_ua = -0.2", "offset_ua = -0.2e"))
    with pytest.raises(mc.McError, match="offset_ua: not a number: '-0.2e'"):
        mc.read_run(folder, (folder / "sim.txt").read_text(), rows_of()["core_offset"], "typical", (("tune", 0),), 4)


def test_run_log_without_the_figure_fails(tmp_path):
    folder = run_folder(tmp_path)
    log = folder / "spec" / "core_ac" / "typical_tune_0.0_sample_4" / "run.log"
    log.write_text(log.read_text().replace("offset_ua = 0.0", "offset = 0.0"))
    with pytest.raises(mc.McError, match="sample_4/run.log: no line 'offset_ua = value'"):
        mc.read_run(folder, (folder / "sim.txt").read_text(), rows_of()["core_offset"], "typical", (("tune", 0),), 4)


def test_statistic_other_than_signoff_fails(tmp_path):
    folder = run_folder(tmp_path, offsets=[0.1, -0.2, 0.3, 0.01])
    with pytest.raises(mc.McError, match="signoff's 3sigma"):
        mc.read_run(folder, (folder / "sim.txt").read_text(), rows_of()["core_offset"], "typical", (("tune", 0),), 4)


# AGAINST SIGNOFF'S LINES

@pytest.mark.parametrize("name", ["core_gain_mismatch", "core_atten_mismatch", "core_f3db_mismatch"])
def test_signoff_lines_agree(tmp_path, name):
    folder = run_folder(tmp_path)
    s = mc.read_run(folder, (folder / "sim.txt").read_text(), rows_of()[name], "typical", (("tune", 0),), 4)
    assert s["count"] == 4


@pytest.mark.parametrize("old,new,says", [
    ("-5.9, 1 outside", "-5.9, 2 outside", "outside 2 against 1"),
    ("-5.9, 1 outside", "-5.9", "outside None against 1"),
    ("at typical tune=0.0 sample 2;", "at typical tune=0.0 sample 3;", "where"),
    ("gain_db=-6.6..-5.9(sigma 0.294)", "gain_db=-6.6..-5.9(sigma 0.295)", "sigma 0.294"),
    ("gain_db=-6.6..-5.9(sigma 0.294)", "gain_db=-6.6", "no spread of gain_db"),
    ("row core_gain_mismatch, missed:", "row core_gain_mismatch, met:", "status met against missed"),
    ("row core_gain_mismatch, missed: -6.6 dB", "row core_gain_mismatch, missed: -6.6 dB -", "unit dB - against dB"),
    ("(at least -6.5, at most -5.5) at typical tune=0.0 sample 2", "(at least -6.5) at typical tune=0.0 sample 2",
     "limits at least -6.5 against"),
    ("-5.5) at typical tune=0.0 sample 2;", "-5.5) typical tune=0.0 sample 2;", "unparsed"),
    ("row core_gain_mismatch,", "row other,", "0 lines of row core_gain_mismatch"),
    ("row core_gain_mismatch, missed:", "row core_gain_mismatch, missed on the schematic:", "on the schematic"),
])
def test_signoff_lines_differ(tmp_path, old, new, says):
    folder = run_folder(tmp_path)
    text = (folder / "sim.txt").read_text()
    assert old in text
    with pytest.raises(mc.McError, match=says):
        mc.read_run(folder, text.replace(old, new, 1), rows_of()["core_gain_mismatch"], "typical", (("tune", 0),), 4)


# ROW SELECTION

def test_row_selection():
    chosen, skipped = mc.select(mc.load_config(CONFIG))
    assert [r["name"] for r in chosen] == ["core_gain_mismatch", "core_atten_mismatch", "core_f3db_mismatch",
                                           "core_offset"]
    assert [(r["name"], why) for r, why in skipped] == [
        ("dc_gain_mismatch", "row of the whole block lpf3, not of lpf3_core, and bench ac is not in the configuration"),
        ("integ_a0_mismatch", "row of cell integ, not of lpf3_core"),
    ]


def test_rows_of_a_point_share_a_run():
    config = mc.load_config(CONFIG)
    chosen, _ = mc.select(config)
    runs = mc.plan(chosen, config["corner"])
    assert list(runs) == [("core_ac", "typical", (("tune", 0),))]
    assert [r["name"] for r in runs["core_ac", "typical", (("tune", 0),)]] == [r["name"] for r in chosen]


def test_points_of_rows():
    corners = mc.load_config(CONFIG)["corner"]
    both = GAIN | {"at": {"tune": [0, 1]}}
    assert mc.points(both, corners) == [("typical", (("tune", 0),)), ("typical", (("tune", 1),))]
    own = F3DB | {"corners": ["fast_cold", "slow_hot"], "at": {"tune": 0}}
    assert mc.points(own, corners) == [("fast_cold", (("tune", 0),)), ("slow_hot", (("tune", 0),))]
    assert mc.points(ATTEN, corners) == [("typical", ())]
    runs = mc.plan([both, own, ATTEN | {"at": {"tune": 1}}], corners)
    assert [r["name"] for r in runs["core_ac", "typical", (("tune", 1),)]] == ["gain", "atten"]
    assert len(runs) == 4


def test_unknown_corner_fails():
    with pytest.raises(mc.McError, match="no corner nokit_hot"):
        mc.points(GAIN | {"corners": ["nokit_hot"]}, mc.load_config(CONFIG)["corner"])


def test_no_typical_corner_fails():
    with pytest.raises(mc.McError, match="no typical corner"):
        mc.points(GAIN, [{"name": "slow_hot", "process": "ss", "cap": "wcs"}])


@pytest.mark.parametrize("change,says", [
    ({"figure": "nokit_ac.gain_db"}, "no \\[\\[bench\\]\\] nokit_ac"),
    ({"figure": "gain_db"}, "not BENCH.NAME"),
    ({"min": None, "max": None}, "neither min nor max"),
    ({"statistic": "median"}, "unknown statistic"),
])
def test_bad_core_row_fails(change, says):
    config = mc.load_config(CONFIG)
    row = config["spec"][2]
    assert row["name"] == "core_gain_mismatch"
    row.update(change)
    with pytest.raises(mc.McError, match=says):
        mc.select(config)


def test_signoff_configuration():
    chosen, skipped = mc.select(mc.load_config("signoff/lpf3.toml"))
    assert chosen and all(r["cell"] == "lpf3_core" and r["samples"] for r in chosen)
    assert "dc_gain_mismatch" in [r["name"] for r, _ in skipped]
    assert all("cell" not in r or r["cell"] != "lpf3_core" for r, _ in skipped)


# WHOLE COMMAND, SIGNOFF SIM STOOD IN FOR

def fake_signoff(tmp_path, case="run", calls=None):
    def run(cmd, **kw):
        folder = Path(cmd[cmd.index("--out") + 1])
        made = run_folder(tmp_path / "made", case)
        shutil.copytree(made, folder)
        if calls is not None:
            calls.append(cmd)
        return subprocess.CompletedProcess(cmd, 1, (made / "sim.txt").read_text(), "")
    return run


def test_report(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(mc.core.subprocess, "run", fake_signoff(tmp_path, calls=calls))
    out = tmp_path / "mc"
    assert mc.main([CONFIG, "4", "-j", "2", "--out", str(out)]) == 0
    assert calls == [["signoff", "sim", CONFIG, "core_ac", "--corner", "typical", "--at", "tune=0", "--samples", "4",
                      "--out", str(out / "core_ac_typical_tune_0"), "-j", "2"]]
    text = (out / "report.md").read_text()
    assert text.startswith(f"Made by `python3 -m batlad mc {CONFIG} 4 -j 2 --out {out}` on ")
    assert ("| core_gain_mismatch | typical | tune=0 | 4 | -6.2 | 0.2944 | -6.6 (2) | dB | "
            "at least -6.5, at most -5.5 | 1 | missed |") in text
    assert "| core_f3db_mismatch | typical | tune=0 | 4 | 17.2 | 0.9487 | 18.4 (3) | MHz | at most 25 | 0 | met |" in text
    assert "| core_offset | typical | tune=0 | 4 | 0.05 | 0.2082 | 0.3 (3) | uA | at most 1 | 0 | 3sigma" in text
    assert "| dc_gain_mismatch | ac.gain_db | row of the whole block lpf3" in text
    assert text in capsys.readouterr().out


def test_report_without_values_fails(tmp_path, monkeypatch, capsys):
    run = fake_signoff(tmp_path)

    def without_values(cmd, **kw):
        done = run(cmd, **kw)
        (Path(cmd[cmd.index("--out") + 1]) / "spec" / "values.csv").unlink()
        return done
    monkeypatch.setattr(mc.core.subprocess, "run", without_values)
    assert mc.main([CONFIG, "4", "--out", str(tmp_path / "mc")]) == 1
    assert "no values file" in capsys.readouterr().err
    assert not (tmp_path / "mc" / "report.md").exists()


def test_failed_signoff_sim_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(mc.core.subprocess, "run",
                        lambda cmd, **kw: subprocess.CompletedProcess(cmd, 2, "", "SIGNOFF ERROR: no bench"))
    assert mc.main([CONFIG, "4", "--out", str(tmp_path / "mc")]) == 1
    assert "SIGNOFF ERROR: no bench" in capsys.readouterr().err


def test_earlier_run_is_not_read(tmp_path, monkeypatch, capsys):
    stale = tmp_path / "mc" / "core_ac_typical_tune_0"
    shutil.copytree(run_folder(tmp_path / "old"), stale)
    (tmp_path / "mc" / "report.md").write_text("an earlier report\n")
    monkeypatch.setattr(mc.core.subprocess, "run", lambda cmd, **kw: subprocess.CompletedProcess(cmd, 0, "", ""))
    assert mc.main([CONFIG, "4", "--out", str(tmp_path / "mc")]) == 1
    assert "no values file" in capsys.readouterr().err
    assert not (tmp_path / "mc" / "report.md").exists()
