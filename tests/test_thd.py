import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from batlad import thd

BENCH = Path("benches/core_thd.sp")
KNOWN = Path("tests/cases/thd/core_thd_known.sp")
FIRST = "* WAVEFORM FOR THE POST SCRIPT"
LAST = "* END OF WAVEFORM"
F_HZ = 1e6
POINTS = 1000


def sine(a1=4e-6, harmonics=(), periods=4, start=2e-6, extra=None, before=0):
    """A waveform on the deck's grid from start - before points on:
    harmonics as (k, amplitude, phase)."""
    n = periods * POINTS + 1 + before
    t = start + (np.arange(n) - before) / (POINTS * F_HZ)
    w = 2 * math.pi * F_HZ
    y = 1e-6 + a1 * np.sin(w * t)
    for k, a, ph in harmonics:
        y = y + a * np.sin(k * w * t + ph)
    if extra is not None:
        y = y + extra(t)
    return t, y


def write_run(folder, t, y, setup="f_sig 1e+06 t_start 2e-06 periods 4", fourier_thd="2.06153"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / thd.WAVE).write_text("".join(f" {a:.8e}  {b:.8e} \n" for a, b in zip(t, y)))
    (folder / thd.SETUP).write_text(setup + "\n")
    (folder / thd.FOURIER).write_text(
        "Fourier analysis for iout_diff:\n"
        f"  No. Harmonics: 10, THD: {fourier_thd} %, Gridsize: 200, Interpolation Degree: 1\n")
    return folder


# KNOWN WAVEFORMS

def test_pure_sine_has_no_distortion():
    t, y = sine()
    out = thd.thd(t, y, F_HZ, 2e-6, 4)
    assert out["thd_pct"] < 1e-6
    assert out["aout_ua"] == pytest.approx(4.0, rel=1e-6)


def test_known_second_and_third_harmonics():
    t, y = sine(harmonics=((2, 80e-9, 1.2), (3, 20e-9, 0.7)))
    out = thd.thd(t, y, F_HZ, 2e-6, 4)
    assert out["hd2_pct"] == pytest.approx(2.0, rel=0.01)
    assert out["hd3_pct"] == pytest.approx(0.5, rel=0.01)
    assert out["thd_pct"] == pytest.approx(math.hypot(2.0, 0.5), rel=0.01)


def test_ninth_counted_tenth_left_out():
    t, y = sine(harmonics=((9, 40e-9, 0.3),))
    assert thd.thd(t, y, F_HZ, 2e-6, 4)["thd_pct"] == pytest.approx(1.0, rel=0.01)
    t, y = sine(harmonics=((10, 40e-9, 0.3),))
    assert thd.thd(t, y, F_HZ, 2e-6, 4)["thd_pct"] < 1e-6


def test_third_and_second_not_swapped():
    t, y = sine(harmonics=((3, 80e-9, 0.0),))
    out = thd.thd(t, y, F_HZ, 2e-6, 4)
    assert out["hd3_pct"] == pytest.approx(2.0, rel=0.01) and out["hd2_pct"] < 1e-6


def test_window_starts_at_its_start_not_at_the_file_start():
    # points before the window carry a large step, which must be left out
    t, y = sine(before=500, extra=lambda t: np.where(t < 2e-6 - 1e-12, 1e-6, 0.0))
    assert thd.thd(t, y, F_HZ, 2e-6, 4)["thd_pct"] < 1e-6


# SETTLING

def test_start_inside_the_settling_time_fails():
    t, y = sine(extra=lambda t: 1e-6 * np.exp(-(t - 2e-6) / 1e-6))
    with pytest.raises(thd.ThdError, match="not settled"):
        thd.thd(t, y, F_HZ, 2e-6, 4)


@pytest.mark.parametrize("scale, settled", [(1.05, False), (0.95, True)])
def test_settling_bound_either_side(scale, settled):
    # a ramp that changes the last period against the first by scale x the bound
    a1 = 4e-6
    slope = scale * thd.SETTLE_REL * a1 / 3e-6

    def ramp(t):
        return slope * (t - 2e-6)

    t, y = sine(a1=a1, extra=ramp)
    if settled:
        thd.thd(t, y, F_HZ, 2e-6, 4)
    else:
        with pytest.raises(thd.ThdError, match="not settled"):
            thd.thd(t, y, F_HZ, 2e-6, 4)


# NO FUNDAMENTAL

def test_dead_output_prints_a_failing_figure():
    t = 2e-6 + np.arange(4 * POINTS + 1) / (POINTS * F_HZ)
    out = thd.thd(t, np.full_like(t, 1e-6), F_HZ, 2e-6, 4)
    assert out["thd_pct"] == thd.DEAD_PCT


@pytest.mark.parametrize("a1, dead", [(0.9e-12, True), (1.1e-12, False)])
def test_fundamental_floor_either_side(a1, dead):
    t, y = sine(a1=a1)
    got = thd.thd(t, y, F_HZ, 2e-6, 4)["thd_pct"]
    assert (got == thd.DEAD_PCT) == dead


def test_noise_larger_than_the_fundamental_is_dead():
    t, y = sine(a1=1e-9, harmonics=((7, 2e-9, 0.0),))
    assert thd.thd(t, y, F_HZ, 2e-6, 4)["thd_pct"] == thd.DEAD_PCT


# GRID AND WINDOW

def test_window_past_the_end_fails():
    t, y = sine(periods=3)
    with pytest.raises(thd.ThdError, match="ends at"):
        thd.thd(t, y, F_HZ, 2e-6, 4)


def test_start_off_the_grid_fails():
    t, y = sine()
    with pytest.raises(thd.ThdError, match="no point at the window's start"):
        thd.thd(t, y, F_HZ, 1.5e-6, 2)


def test_uneven_grid_fails():
    t, y = sine()
    t = t.copy()
    t[100] += 0.3e-9
    with pytest.raises(thd.ThdError, match="uniform"):
        thd.thd(t, y, F_HZ, 2e-6, 4)


def test_period_not_whole_on_the_grid_fails():
    t, y = sine()
    with pytest.raises(thd.ThdError, match="whole number of points"):
        thd.thd(t, y, 1.0005e6, 2e-6, 3)


@pytest.mark.parametrize("periods", [1, 2.5, 0])
def test_fewer_than_two_whole_periods_fail(periods):
    t, y = sine()
    with pytest.raises(thd.ThdError):
        thd.thd(t, y, F_HZ, 2e-6, periods)


# FILES OF ONE RUN

def test_post_reads_a_run(tmp_path):
    t, y = sine(harmonics=((2, 80e-9, 1.2), (3, 20e-9, 0.7)))
    out = thd.post(write_run(tmp_path, t, y))
    assert out["thd_pct"] == pytest.approx(math.hypot(2.0, 0.5), rel=0.01)
    assert out["thd_fourier_pct"] == pytest.approx(2.06153)


@pytest.mark.parametrize("name", [thd.WAVE, thd.SETUP, thd.FOURIER])
def test_missing_file_fails(tmp_path, name):
    t, y = sine()
    folder = write_run(tmp_path, t, y)
    (folder / name).unlink()
    with pytest.raises(thd.ThdError, match="no such file"):
        thd.post(folder)
    assert thd.main([str(folder)]) == 1


@pytest.mark.parametrize("line", [" 2.0e-06 abc \n", " 2.0e-06 \n", " 2.0e-06 1e-6 3 \n", " nan 1e-6 \n"])
def test_garbled_wave_line_fails(tmp_path, line):
    t, y = sine()
    folder = write_run(tmp_path, t, y)
    text = (folder / thd.WAVE).read_text().splitlines(keepends=True)
    text[10] = line
    (folder / thd.WAVE).write_text("".join(text))
    with pytest.raises(thd.ThdError):
        thd.post(folder)


def test_empty_wave_fails(tmp_path):
    t, y = sine()
    folder = write_run(tmp_path, t, y)
    (folder / thd.WAVE).write_text("")
    with pytest.raises(thd.ThdError, match="no waveform"):
        thd.post(folder)


@pytest.mark.parametrize("setup", ["f_sig 1e+06 t_start 2e-06", "f_sig 1e+06 t_start 2e-06 periods four",
                                   "f_sig 1e+06 t_begin 2e-06 periods 4", "f_sig 1e+06 t_start 2e-06 periods 1",
                                   "f_sig -1e+06 t_start 2e-06 periods 4"])
def test_garbled_setup_fails(tmp_path, setup):
    t, y = sine()
    with pytest.raises(thd.ThdError):
        thd.post(write_run(tmp_path, t, y, setup=setup))


@pytest.mark.parametrize("value", ["", "x"])
def test_garbled_fourier_fails(tmp_path, value):
    t, y = sine()
    folder = write_run(tmp_path, t, y, fourier_thd=value)
    with pytest.raises(thd.ThdError):
        thd.post(folder)


def test_unsettled_run_prints_a_failing_figure(tmp_path, capsys):
    t, y = sine(extra=lambda t: 1e-6 * np.exp(-(t - 2e-6) / 1e-6))
    assert thd.main([str(write_run(tmp_path, t, y))]) == 0
    out = capsys.readouterr()
    assert re.search(r"^thd_pct = 1e\+09$", out.out, re.M)
    assert "not settled" in out.err


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert thd.main([]) == 1


# AGAINST NGSPICE'S FOURIER ON THE SAME RUN

def waveform_lines(path):
    lines = path.read_text().splitlines()
    assert lines.count(FIRST) == 1 and lines.count(LAST) == 1, f"{path}: waveform markers"
    return lines[lines.index(FIRST):lines.index(LAST) + 1]


def test_waveform_lines_equal_in_bench_and_known_deck():
    assert waveform_lines(BENCH) == waveform_lines(KNOWN)


def run_known(folder, **params):
    """Runs the known deck with ngspice in its own folder, one thread, HOME
    there, and returns the folder with the files it wrote."""
    text = KNOWN.read_text()
    for name, value in params.items():
        text, hits = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", text, flags=re.M)
        assert hits == 1, f"no .param {name} in {KNOWN}"
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    proc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    assert proc.returncode == 0, (proc.stdout + proc.stderr)[-2000:]
    return folder


def test_known_deck_against_fourier_and_hand(tmp_path):
    out = thd.post(run_known(tmp_path))
    assert out["thd_pct"] == pytest.approx(math.hypot(2.0, 0.5), rel=0.01)
    assert out["hd2_pct"] == pytest.approx(2.0, rel=0.01)
    assert out["hd3_pct"] == pytest.approx(0.5, rel=0.01)
    assert out["aout_ua"] == pytest.approx(4.0, rel=0.01)
    assert out["thd_pct"] == pytest.approx(out["thd_fourier_pct"], rel=0.01)


def test_known_deck_with_its_start_in_the_decay_fails(tmp_path, capsys):
    # a decay of 1 us still moves the window's first period against its last
    folder = run_known(tmp_path, a_decay="1u", tau_decay="1u")
    assert thd.post(folder)["thd_pct"] == thd.DEAD_PCT
    assert "not settled" in capsys.readouterr().err
