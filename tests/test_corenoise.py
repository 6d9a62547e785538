import dataclasses
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from batlad import core, corenoise, crossings, tables
from batlad import design as design_mod
from batlad import spec as specfile

ROOT = Path(__file__).resolve().parent.parent
SPEC = specfile.load(ROOT / "specs" / "lpf3.toml")
DESIGN = design_mod.load()
TYPICAL = SPEC.corners["typical"]
STANDIN = ROOT / "tests" / "cases" / "core" / "butterworth_standin.sp"
LINE = re.compile(r"^(\w+) = (\S+)$")
Q = 1.602176634e-19
K_B = 1.380649e-23

# Output pairs arriving at each node of the third-order ladder, read off
# the core's wiring table: integ2's first pair into node 1, integ1's and
# integ3's first into node 2, integ2's second into node 3
ARRIVING = {0: [1], 1: [0, 2], 2: [1]}


# HAND FIGURE OF THE NOISE

def ladder_transfers(taus, f_hz):
    """Output over a current into each node of the ideal ladder, by the
    cofactors of s T - A: 1 / D, (s t1 + 1) / D and ((s t1 + 1) s t2 + 1) / D."""
    t1, t2, t3 = taus
    s = 2j * math.pi * f_hz
    d = (s * t1 + 1) * (s * t2 * (s * t3 + 1) + 1) + (s * t3 + 1)
    return [1 / d, (s * t1 + 1) / d, ((s * t1 + 1) * s * t2 + 1) / d]


def hand_noise_pa_rthz(fig, noise_of):
    """Noise referred to the floating source: each half's devices summed
    with the unit counts of the design file, both halves' noise in the
    differential node current (twice one half's PSD), each node through
    the ideal ladder to the output, back through node 1's transfer, and
    halved, as the source's current is half of i_inp - i_inn."""
    entries = list(design_mod.core(DESIGN).values())

    def pair(j):
        o = fig["ops"][j]["ops"]
        return entries[j]["output_units"] * (noise_of(o["mo"]) + noise_of(o["mbo"]))

    half = []
    for i, e in enumerate(entries):
        o = fig["ops"][i]["ops"]
        stacks = e["main_units"] + design_mod.feedback_units(e)
        half.append(stacks * noise_of(o["mb"]) + stacks * noise_of(o["mm"]) + sum(pair(j) for j in ARRIVING[i]))
    h = ladder_transfers(fig["taus"], 10e6)
    out = sum(abs(hi) ** 2 * 2 * si for hi, si in zip(h, half)) + 2 * pair(2)
    return 1e12 * math.sqrt(out) / abs(h[0]) / 2


@pytest.fixture(scope="module")
def typical_tune0():
    return core.predict(SPEC, TYPICAL, DESIGN, 0)


def test_noise_against_hand_figure_from_the_tables(typical_tune0):
    # the devices' own PSD as the tables give it; the model adds A0 and the
    # cascode pole, about 2 % here. A factor of 2 in the PSD moves the
    # figure by 41 % or 29 %, one in the current by 100 % or 50 %.
    hand = hand_noise_pa_rthz(typical_tune0, lambda d: d["sid"])
    model = corenoise.noise_pa_rthz(SPEC, TYPICAL, DESIGN, 0)
    assert model == pytest.approx(hand, rel=0.10)


def test_noise_against_shot_noise_of_each_device(typical_tune0):
    # 2qI of each device's current, the weak-inversion channel noise; the
    # tables put the PMOS units 1.55x and the NMOS sinks 0.85x over it
    hand = hand_noise_pa_rthz(typical_tune0, lambda d: 2 * Q * d["id"])
    model = corenoise.noise_pa_rthz(SPEC, TYPICAL, DESIGN, 0)
    assert model == pytest.approx(hand, rel=0.25)


def test_pairs_reach_the_nodes_they_feed():
    noises = [{"node": 1.0, "output": 10.0}, {"node": 2.0, "output": 100.0}, {"node": 3.0, "output": 1000.0}]
    node, out = corenoise.node_psds(noises)
    assert node == [1.0 + 100.0, 2.0 + 10.0 + 1000.0, 3.0 + 100.0]
    assert out == 1000.0


# COMMON MODE

def test_cm_gain_against_the_closed_form():
    # ideal common-mode graph at DC, k = 1.5 at every integrator: the ends
    # lose 2k - 1, the middle 2k, the couplings are +1, so
    # I3 / I_in = 1 / (d_end (d_mid d_end - 2)) = 1 / 8
    k = 1.5
    d_end, d_mid = 2 * k - 1, 2 * k
    closed = 20 * math.log10(1 / (d_end * (d_mid * d_end - 2)))
    assert closed == pytest.approx(-18.062, abs=1e-3)
    assert corenoise.cm_gain_db(SPEC, TYPICAL, DESIGN, 0) == pytest.approx(closed, abs=0.01)


# GARBLED INPUTS

@pytest.mark.parametrize("tune", [-0.01, 1.01, float("nan"), "0", True, None])
@pytest.mark.parametrize("figure", [corenoise.noise_pa_rthz, corenoise.cm_gain_db])
def test_tune_outside_the_range_fails(figure, tune):
    with pytest.raises(corenoise.NoiseError, match="tune"):
        figure(SPEC, TYPICAL, DESIGN, tune)


@pytest.mark.parametrize("figure", [corenoise.noise_pa_rthz, corenoise.cm_gain_db])
def test_missing_table_fails(figure):
    corner = dataclasses.replace(TYPICAL, name="nokit_corner")
    with pytest.raises(tables.TableError, match="no table"):
        figure(SPEC, corner, DESIGN, 0)


# BENCH FIGURES AND TABLE

NOISE_LINE = "core_noise typical tune=0.0: vin_v=0.83648, h_abs=1.0014, in_pa_rthz=4.4032, on_pa_rthz=4.4094\n"
CM_LINE = "core_cm typical tune=0.0: vin_v=0.83648, h_dm=0.49104, gain_db=-18.235\n"


def test_bench_lines_read():
    assert corenoise.bench_figures(NOISE_LINE, "core_noise", "typical")["in_pa_rthz"] == 4.4032
    assert corenoise.bench_figures(CM_LINE, "core_cm", "typical")["gain_db"] == -18.235


@pytest.mark.parametrize("text,bench,error", [
    ("", "core_noise", crossings.CrossingError),
    (NOISE_LINE.replace("4.4032", "abc"), "core_noise", crossings.CrossingError),
    (NOISE_LINE.replace("4.4032", "nan"), "core_noise", crossings.CrossingError),
    (NOISE_LINE.replace("in_pa_rthz=4.4032, ", "in_pa_rthz 4.4032, "), "core_noise", crossings.CrossingError),
    (NOISE_LINE.replace("core_noise typical", "core_noise slow_hot"), "core_noise", crossings.CrossingError),
    (NOISE_LINE.replace(", h_abs=1.0014", ""), "core_noise", corenoise.NoiseError),
    (NOISE_LINE.replace(", in_pa_rthz=4.4032", ""), "core_noise", corenoise.NoiseError),
    (NOISE_LINE.replace("h_abs=1.0014", "h_abs=0"), "core_noise", corenoise.NoiseError),
    (NOISE_LINE.replace("on_pa_rthz=4.4094", "on_pa_rthz=-4.4094"), "core_noise", corenoise.NoiseError),
    (CM_LINE.replace(", gain_db=-18.235", ""), "core_cm", corenoise.NoiseError),
    (CM_LINE.replace("-18.235", "-18.2.35"), "core_cm", crossings.CrossingError),
])
def test_garbled_or_missing_figure_fails(text, bench, error):
    with pytest.raises(error):
        corenoise.bench_figures(text, bench, "typical")


@pytest.mark.parametrize("factor,ok", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_output_noise_over_gain_just_past(factor, ok):
    # in_pa_rthz against on_pa_rthz / h_abs, either way
    text = f"core_noise typical tune=0.0: h_abs=1.0, in_pa_rthz={5.0 * factor:.6g}, on_pa_rthz=5.0\n"
    if ok:
        corenoise.bench_figures(text, "core_noise", "typical")
    else:
        with pytest.raises(corenoise.NoiseError, match="on_pa_rthz / h_abs"):
            corenoise.bench_figures(text, "core_noise", "typical")


def point(**kw):
    row = {"corner": "typical", "tune": 0, "noise_model": 4.29, "noise_bench": 4.40, "cm_model": -18.06,
           "cm_bench": -18.23}
    row.update(kw)
    return row


def flagged(text):
    part = text.split("more than 1.5x:", 1)[1].split("Bench figures", 1)[0]
    return [ln for ln in part.splitlines() if ln.startswith("- ") and ln != "- none"]


def missed(text):
    part = text.split("bounds (100 pA/rtHz, -14 dB):", 1)[1]
    return [ln for ln in part.splitlines() if ln.startswith("- ") and ln != "- none"]


def test_table_of_a_clean_point():
    text = corenoise.table([point()], "cmd")
    assert "| typical | 0 | 4.290 / 4.400 | 0.975 | -18.06 / -18.23 | 1.020 |" in text
    assert flagged(text) == [] and missed(text) == []


@pytest.mark.parametrize("model,bench,flag", [
    (4.0 * 1.49, 4.0, False), (4.0 * 1.51, 4.0, True), (4.0, 4.0 * 1.49, False), (4.0, 4.0 * 1.51, True)])
def test_noise_ratio_flag_both_orders(model, bench, flag):
    text = corenoise.table([point(noise_model=model, noise_bench=bench)], "cmd")
    assert len(flagged(text)) == (1 if flag else 0)


@pytest.mark.parametrize("model_db,bench_db,flag", [
    (-18.0 + 20 * math.log10(1.49), -18.0, False), (-18.0 + 20 * math.log10(1.51), -18.0, True),
    (-18.0, -18.0 + 20 * math.log10(1.49), False), (-18.0, -18.0 + 20 * math.log10(1.51), True)])
def test_cm_ratio_flag_both_orders(model_db, bench_db, flag):
    text = corenoise.table([point(cm_model=model_db, cm_bench=bench_db)], "cmd")
    assert len(flagged(text)) == (1 if flag else 0)


@pytest.mark.parametrize("kw,count", [
    ({"noise_bench": 99.99, "noise_model": 99.99}, 0), ({"noise_bench": 100.01, "noise_model": 100.01}, 1),
    ({"cm_bench": -14.01, "cm_model": -14.01}, 0), ({"cm_bench": -13.99, "cm_model": -13.99}, 1)])
def test_bound_just_past_is_listed(kw, count):
    assert len(missed(corenoise.table([point(**kw)], "cmd"))) == count


@pytest.mark.parametrize("rows", [
    [], [point(noise_bench=None)], [point(cm_model=float("nan"))], [point(noise_model="4.3")],
    [{k: v for k, v in point().items() if k != "cm_bench"}], [point(noise_bench=0.0)], ["typical"]])
def test_garbled_point_fails_the_table(rows):
    with pytest.raises(corenoise.NoiseError):
        corenoise.table(rows, "cmd")


def test_missing_signoff_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(corenoise.NoiseError, match="not on PATH"):
        corenoise.run_sim("signoff/lpf3.toml", "core_noise", ["typical"])


def test_main_fails_on_a_missing_spec(tmp_path, capsys):
    assert corenoise.main([str(tmp_path / "none.toml"), "signoff/lpf3.toml", "--out",
                           str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


# THE BENCHES ON THE IDEAL STAND-IN
# Each half of the stand-in is the 1k-terminated LC ladder; its noise is
# the two resistors' 4kT/R, and its output copies gout times the load
# voltage without noise.

def run_deck(tmp_path, name, standin_params=None):
    text = STANDIN.read_text()
    for k, v in (standin_params or {}).items():
        text, n = re.subn(rf"^\.param {k} = .*$", f".param {k} = {v}", text, flags=re.M)
        assert n == 1, k
    (tmp_path / "standin.sp").write_text(text)
    body = (ROOT / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    body = body.replace("\n.control\n", f"\n.include {tmp_path / 'standin.sp'}\n.control\n", 1)
    (tmp_path / "run.sp").write_text(body)
    p = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert p.returncode == 0, p.stderr[-400:]
    assert not re.search(r"^\s*error", p.stdout + p.stderr, re.I | re.M), (p.stdout + p.stderr)[-400:]
    out = {}
    for line in p.stdout.splitlines():
        m = LINE.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def standin_figures(f_hz=10e6, r=1e3, c=7.9577e-12, l=15.915e-6, gout=1e-3, temp_k=300.15):
    """|H| over the floating source, output and input noise (pA/rtHz) of
    the stand-in by a nodal solve of one half."""
    s = 2j * math.pi * f_hz
    y = np.array([[1 / r + s * c + 1 / (s * l), -1 / (s * l)], [-1 / (s * l), 1 / r + s * c + 1 / (s * l)]])
    z = np.linalg.inv(y)
    h = 2 * gout * abs(z[1, 0])
    on = gout * math.sqrt(2 * (abs(z[1, 0]) ** 2 + abs(z[1, 1]) ** 2) * 4 * K_B * temp_k / r)
    return h, 1e12 * on, 1e12 * on / h


def test_noise_bench_on_the_standin(tmp_path):
    f = run_deck(tmp_path, "core_noise")
    h, on, inoise = standin_figures()
    assert f["h_abs"] == pytest.approx(h, rel=1e-4)
    assert f["on_pa_rthz"] == pytest.approx(on, rel=5e-3)
    assert f["in_pa_rthz"] == pytest.approx(inoise, rel=5e-3)
    # at DC both resistors reach the output alike: 4kT/R referred to the
    # source, sqrt(2 halves x 2 resistors) x 500 ohm x gout over 2 x 500 ohm x gout
    _, _, dc = standin_figures(f_hz=1.0)
    assert dc == pytest.approx(1e12 * math.sqrt(4 * K_B * 300.15 / 1e3), rel=1e-3)


def test_noise_bench_on_a_dead_standin(tmp_path):
    f = run_deck(tmp_path, "core_noise", {"gout": "0"})
    assert f["in_pa_rthz"] == 1e6
    assert f["h_abs"] == 0


def test_cm_bench_on_the_standin(tmp_path):
    # the halves are alike and apart: common-mode gain is each half's 1/2
    f = run_deck(tmp_path, "core_cm")
    assert f["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert f["h_dm"] == pytest.approx(0.5, rel=1e-4)


def test_cm_bench_on_a_dead_standin(tmp_path):
    f = run_deck(tmp_path, "core_cm", {"gout": "0"})
    assert f["gain_db"] == 0
