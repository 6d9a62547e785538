import pytest

from batlad import crossings
from batlad import spec as specfile

SPEC = "specs/lpf3.toml"
VARIANT = "build/variants/lpf3.integ_nmos/signoff.toml"
LINE = "int_ac slow_hot temp=-40.0: vin_v=0.49368, a0_db=28.448, fu_mhz=27.573\n"


@pytest.fixture
def spec():
    return specfile.load(SPEC)


# CORNER MAPPING

def test_crossings_run_from_signoff_corner_of_same_process_and_cap(spec):
    plan = {c.name: (host.name, temp) for c, host, temp in crossings.runs(spec)}
    assert plan["slow_cold"] == ("slow_hot", -40)
    assert plan["fast_hot"] == ("fast_cold", 85)
    assert plan["typical"] == ("typical", None)


def test_crossing_without_host_fails(spec):
    odd = specfile.Corner("odd", "sf", 85.0, "typ", False)
    with pytest.raises(crossings.CrossingError, match="odd"):
        crossings.host_corner(odd, spec.signoff_corners())


# OUTPUT OF SIGNOFF SIM

def test_parse_figures():
    got = crossings.parse_sim(LINE + "Not a sign-off.\n", "int_ac", "slow_hot")
    assert got == {"vin_v": 0.49368, "a0_db": 28.448, "fu_mhz": 27.573}


@pytest.mark.parametrize("text,match", [
    ("", "no figure line"),
    ("int_cm slow_hot: gain_db=-15.6\n", "no figure line"),
    ("int_ac slow_hot: vin_v=0.49, a0_db 28.4\n", "unparsed"),
    ("int_ac slow_hot: vin_v=0.49, a0_db=abc\n", "not a number"),
    ("int_ac slow_hot: vin_v=0.49, a0_db=nan\n", "a0_db = nan"),
    ("int_ac slow_hot: \n", "unparsed"),
])
def test_garbled_output_fails(text, match):
    with pytest.raises(crossings.CrossingError, match=match):
        crossings.parse_sim(text, "int_ac", "slow_hot")


# RANGE MARKS

@pytest.mark.parametrize("values", [[26.49, 28.69, 28.04], [28.69, 26.49, 28.04]])
def test_outside_both_orders(values):
    assert crossings.outside(26.48, values) == "low"
    assert crossings.outside(26.49, values) == ""
    assert crossings.outside(28.69, values) == ""
    assert crossings.outside(28.70, values) == "high"


# SATURATION VERDICTS

def test_triode_just_past_zero():
    got = crossings.triode({"vin_v": 0.33, "sat_mm_mv": 0.0, "sat_mc_mv": -0.4, "sat_mo_mv": 22.9})
    assert got == ["mc (-0.4 mV)"]


def test_triode_lists_every_device_in_order():
    got = crossings.triode({"sat_moc_mv": -70.6, "sat_mc_mv": -5.0})
    assert got == ["moc (-70.6 mV)", "mc (-5.0 mV)"]


def test_triode_names_the_bias_devices():
    got = crossings.triode({"sat_mb_mv": -3.1, "sat_mbc_mv": 70.8, "sat_mbo_mv": -0.2, "sat_mboc_mv": 0.0})
    assert got == ["mb (-3.1 mV)", "mbo (-0.2 mV)"]


# COMMAND

A0_DB = {("typical", None): 28.0, ("slow_hot", None): 26.5, ("fast_cold", None): 28.7,
         ("slow_hot", -40): 28.4, ("fast_cold", 85): 18.2}


def fake_sim(config, bench, host, temp_c, schematic=False, params=None):
    return {"vin_v": 0.4, "a0_db": A0_DB[(host.name, temp_c)]}


def test_command_writes_report(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "sim", fake_sim)
    out = tmp_path / "report.md"
    assert crossings.main([SPEC, "signoff/lpf3.toml", "int_ac", "--out", str(out)]) == 0
    text = out.read_text()
    assert "| fast_hot (ff, 85 C, cap bcs) | crossing | 0.4 | 18.2 (low) |" in text
    assert "| slow_cold (ss, -40 C, cap wcs) | crossing | 0.4 | 28.4 |" in text


def test_command_fails_when_a_run_fails(monkeypatch, tmp_path):
    def broken(config, bench, host, temp_c, schematic=False, params=None):
        raise crossings.CrossingError("signoff sim failed (1)")
    monkeypatch.setattr(crossings, "sim", broken)
    out = tmp_path / "report.md"
    assert crossings.main([SPEC, "signoff/lpf3.toml", "int_ac", "--out", str(out)]) == 1
    assert not out.exists()


def test_command_fails_when_corners_print_other_figures(monkeypatch, tmp_path):
    def uneven(config, bench, host, temp_c, schematic=False, params=None):
        return {"vin_v": 0.4} if temp_c is None else {"vin_v": 0.4, "a0_db": 18.0}
    monkeypatch.setattr(crossings, "sim", uneven)
    out = tmp_path / "report.md"
    assert crossings.main([SPEC, "signoff/lpf3.toml", "int_ac", "--out", str(out)]) == 1
    assert not out.exists()


class Done:
    def __init__(self, code, out):
        self.returncode, self.stdout, self.stderr = code, out, ""


def test_sim_runs_a_variant_config_with_its_parameters(monkeypatch, spec):
    seen = []

    def run(cmd, capture_output, text):
        seen.append(cmd)
        return Done(0, "int_op typical: vin_v=0.4093, sat_mb_mv=498.56, sat_mbo_mv=498.56\n")
    monkeypatch.setattr(crossings.subprocess, "run", run)
    got = crossings.sim(VARIANT, "int_op", spec.corners["typical"], None, True, {"ibias": "10u"})
    assert seen == [["signoff", "sim", VARIANT, "int_op", "--corner", "typical", "--at", "ibias=10u",
                     "--schematic"]]
    assert got == {"vin_v": 0.4093, "sat_mb_mv": 498.56, "sat_mbo_mv": 498.56}


def test_sim_that_fails_raises(monkeypatch, spec):
    monkeypatch.setattr(crossings.subprocess, "run", lambda cmd, capture_output, text: Done(1, "no such bench"))
    with pytest.raises(crossings.CrossingError, match="no such bench"):
        crossings.sim(VARIANT, "int_op", spec.corners["typical"], None, True)


def test_missing_signoff_fails(monkeypatch, spec):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(crossings.CrossingError, match="not on PATH"):
        crossings.sim("signoff/lpf3.toml", "int_ac", spec.corners["typical"], None)


def test_command_reports_devices_out_of_saturation(monkeypatch, tmp_path):
    seen = []

    def op(config, bench, host, temp_c, schematic=False, params=None):
        seen.append(schematic)
        return {"sat_mm_mv": 23.0, "sat_mc_mv": -70.6 if temp_c == 85 else 31.5}
    monkeypatch.setattr(crossings, "sim", op)
    out = tmp_path / "report.md"
    assert crossings.main([SPEC, "signoff/lpf3.toml", "int_op", "--schematic", "int_op",
                           "--out", str(out)]) == 0
    text = out.read_text()
    assert "- fast_hot: out of saturation: mc (-70.6 mV)" in text
    assert "- slow_cold: every device saturated" in text
    assert seen == [True] * 5


def test_command_schematic_bench_not_run_fails(tmp_path):
    out = tmp_path / "report.md"
    assert crossings.main([SPEC, "signoff/lpf3.toml", "int_ac", "--schematic", "int_op",
                           "--out", str(out)]) == 1
    assert not out.exists()


# A ROW MISSED AWAY FROM ITS BIAS

MISSED = ("int_ac typical ibias=25u: vin_v=0.58434, a0_db=19.681, fu_mhz=25.028\n"
          "row integ_a0, missed on the schematic: 19.68051 dB (at least 28.66) at typical ibias=25u\n"
          "Not a sign-off. Schematic of integ; runs in build/signoff/lpf3.sim.int_ac/spec\n")


def test_missed_row_keeps_the_figures():
    assert crossings.rows_missed_only(1, MISSED, "")
    assert crossings.parse_sim(MISSED, "int_ac", "typical")["a0_db"] == 19.681


# the core's rows at one tune end: rows met beside the row of the other end
MET = "row integ_fu, met on the schematic: 25.028 MHz (at least 20) at typical ibias=25u\n"


def test_met_rows_beside_a_missed_one_keep_the_figures():
    assert crossings.rows_missed_only(1, MET + MISSED, "")
    assert crossings.rows_missed_only(1, MISSED + MET, "")


@pytest.mark.parametrize("rc,out,err", [
    (1, MISSED.replace(", missed", ", met"), ""),          # a row line of another kind
    (1, "int_ac typical: ngspice: vector vin_v is not available\n", ""),
    (2, MISSED, ""),                                        # a configuration error
    (1, MISSED, "Traceback (most recent call last)"),
    (1, MISSED + MET.replace(", met", ", judged"), ""),      # a row line neither met nor missed
])
def test_other_failures_are_not_a_missed_row(rc, out, err):
    assert not crossings.rows_missed_only(rc, out, err)


def test_command_passes_the_bias_to_every_run(monkeypatch, tmp_path):
    seen = []

    def sim(config, bench, host, temp_c, schematic=False, params=None):
        seen.append(params)
        return fake_sim(config, bench, host, temp_c, schematic)
    monkeypatch.setattr(crossings, "sim", sim)
    out = tmp_path / "report.md"
    assert crossings.main([SPEC, "signoff/lpf3.toml", "int_ac", "--ibias", "12.5u", "--out", str(out)]) == 0
    assert seen and all(p == {"ibias": "12.5u"} for p in seen)
    assert "IBIAS 12.5u at every run." in out.read_text()
