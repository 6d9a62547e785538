import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HARMONICS = 9              # harmonics 2 to 9, as the specification's THD
GRID_REL = 1e-3            # largest step error on the grid, of one step
SETTLE_REL = 1e-4          # largest change from the window's first period to its last, of the fundamental
FUND_FLOOR_A = 1e-12       # a fundamental under 1 pA is no fundamental
DEAD_PCT = 1e9             # printed where the window holds no fundamental

WAVE = "core_thd_wave.txt"
SETUP = "core_thd_setup.txt"
FOURIER = "core_thd_fourier.txt"
SETUP_KEYS = ("f_sig", "t_start", "periods")


class ThdError(ValueError):
    pass


class UnsettledError(ThdError):
    pass


# READERS

def _floats(fields, where):
    try:
        values = [float(f) for f in fields]
    except ValueError:
        raise ThdError(f"{where}: not a number in {' '.join(fields)!r}") from None
    if not all(math.isfinite(v) for v in values):
        raise ThdError(f"{where}: a value is not finite in {' '.join(fields)!r}")
    return values


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ThdError(f"{path}: no such file")
    return path.read_text()


def read_wave(path):
    """Time and value columns of an ngspice wrdata file of one vector."""
    t, y = [], []
    for i, line in enumerate(_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ThdError(f"{path}, line {i}: {len(fields)} columns, expected time and value")
        a, b = _floats(fields, f"{path}, line {i}")
        t.append(a)
        y.append(b)
    if len(t) < 2:
        raise ThdError(f"{path}: {len(t)} points, no waveform")
    return np.array(t), np.array(y)


def read_setup(path):
    """f_sig, t_start and periods as the deck wrote them."""
    fields = _text(path).split()
    if len(fields) != 2 * len(SETUP_KEYS) or tuple(fields[::2]) != SETUP_KEYS:
        raise ThdError(f"{path}: expected '{' X '.join(SETUP_KEYS)} X', got {' '.join(fields)!r}")
    f_sig, t_start, periods = _floats(fields[1::2], str(path))
    if f_sig <= 0 or t_start < 0 or periods != int(periods) or periods < 2:
        raise ThdError(f"{path}: f_sig {f_sig:g}, t_start {t_start:g} and periods {periods:g} give no window "
                       f"of two or more whole periods")
    return {"f_sig": f_sig, "t_start": t_start, "periods": int(periods)}


FOURIER_THD = re.compile(r"THD:\s*(\S+)\s*%")


def read_fourier_thd(path):
    """THD in % from the table of ngspice's fourier command."""
    found = FOURIER_THD.findall(_text(path))
    if len(found) != 1:
        raise ThdError(f"{path}: {len(found)} THD figures in ngspice's fourier table")
    return _floats(found, str(path))[0]


# WINDOW AND HARMONICS

def window(t, y, f_hz, t_start, periods):
    """The samples of whole periods from t_start on, and the points a
    period. The grid must be uniform and hold a whole number of points a
    period, its first point at t_start."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if len(t) != len(y) or len(t) < 2:
        raise ThdError("time and value must be of the same length, two points or more")
    steps = np.diff(t)
    dt = float(np.median(steps))
    if dt <= 0 or np.max(np.abs(steps - dt)) > GRID_REL * dt:
        raise ThdError("the waveform is not on a uniform, rising time grid")
    period = 1.0 / f_hz
    points = round(period / dt)
    if points < 2 * (HARMONICS + 1) or abs(points * dt - period) > GRID_REL * dt:
        raise ThdError(f"the grid's step {dt:.4g} s holds no whole number of points in a period of {period:.4g} s "
                       f"enough for harmonic {HARMONICS}")
    first = int(np.searchsorted(t, t_start - dt / 2))
    if first >= len(t) or abs(t[first] - t_start) > dt / 2:
        raise ThdError(f"the waveform has no point at the window's start {t_start:.4g} s")
    last = first + periods * points
    if last > len(t):
        raise ThdError(f"the waveform ends at {t[-1]:.4g} s, inside the window of {periods} periods "
                       f"from {t_start:.4g} s")
    return y[first:last], points


def spectrum(y_win, periods, harmonics=HARMONICS):
    """Amplitude of the DC part and of harmonics 1 to `harmonics` of a
    window of whole periods."""
    n = len(y_win)
    if harmonics * periods >= n // 2:
        raise ThdError(f"{n} points in {periods} periods can't resolve harmonic {harmonics}")
    bins = np.fft.rfft(y_win) / n
    amp = 2 * np.abs(bins[[k * periods for k in range(harmonics + 1)]])
    amp[0] /= 2
    return amp


def thd(t, y, f_hz, t_start, periods):
    """THD of harmonics 2 to 9 over the fundamental of the window, after a
    check that the waveform has settled: its last period may differ from
    its first by SETTLE_REL of the fundamental at most, or the start lies
    inside the settling time. A window without a fundamental (under 1 pA,
    or under half the window's AC power) gives DEAD_PCT."""
    if not (f_hz > 0 and periods == int(periods) and periods >= 2):
        raise ThdError(f"f {f_hz!r} Hz and {periods!r} periods give no window of two whole periods or more")
    periods = int(periods)
    y_win, points = window(t, y, f_hz, t_start, periods)
    amp = spectrum(y_win, periods)
    fund = float(amp[1])
    ac_power = float(np.mean((y_win - np.mean(y_win)) ** 2))
    if fund < FUND_FLOOR_A or fund ** 2 < ac_power:
        return {"thd_pct": DEAD_PCT, "hd2_pct": DEAD_PCT, "hd3_pct": DEAD_PCT, "aout_ua": 1e6 * fund}
    drift = float(np.max(np.abs(y_win[-points:] - y_win[:points])))
    if drift > SETTLE_REL * fund:
        raise UnsettledError(f"the window is not settled: its last period differs from its first by "
                       f"{drift / fund:.3g} of the fundamental (at most {SETTLE_REL:g})")
    harm = amp[2:]
    return {"thd_pct": 100 * math.sqrt(float(np.sum(harm ** 2))) / fund,
            "hd2_pct": 100 * float(amp[2]) / fund, "hd3_pct": 100 * float(amp[3]) / fund,
            "aout_ua": 1e6 * fund}


# POST SCRIPT OF core_thd

def post(folder):
    """Figures of one core_thd run from the files its deck wrote."""
    folder = Path(folder)
    setup = read_setup(folder / SETUP)
    t, y = read_wave(folder / WAVE)
    fourier = read_fourier_thd(folder / FOURIER)
    try:
        out = thd(t, y, setup["f_sig"], setup["t_start"], setup["periods"])
    except UnsettledError as e:
        # a figure that fails the row, so that a broken core fails it
        print(f"thd: {e}; thd_pct printed as {DEAD_PCT:g}", file=sys.stderr)
        out = {"thd_pct": DEAD_PCT, "hd2_pct": DEAD_PCT, "hd3_pct": DEAD_PCT, "aout_ua": 0.0}
    out["thd_fourier_pct"] = fourier
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("batlad.thd: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        out = post(folder)
    except ThdError as e:
        print(f"batlad.thd: {e}", file=sys.stderr)
        return 1
    for key in ("thd_pct", "hd2_pct", "hd3_pct", "aout_ua", "thd_fourier_pct"):
        print(f"{key} = {out[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
