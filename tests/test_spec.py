import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from batlad import spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spec"
LPF3 = ROOT / "specs" / "lpf3.toml"
LIMITS = ROOT / "signoff" / "lpf3.limits.toml"
GOOD = {"chebyshev_ok"}

# bad case -> key its message must name
KEYS = {
    "missing_key": "swing",
    "unknown_key": "bandwidth_mhz",
    "order_garbled": "order",
    "order_zero": "order",
    "order_fraction": "order",
    "order_even": "order",
    "response_unknown": "response",
    "chebyshev_without_ripple": "ripple_db",
    "ripple_with_butterworth": "ripple_db",
    "cutoff_reversed": "f3db_low_mhz",
    "cutoff_equal": "f3db_low_mhz",
    "swing_zero": "swing",
    "swing_one": "swing",
    "swing_over_one": "swing",
    "locked_corner_missing": "corners.slow_hot",
    "locked_corner_changed": "corners.slow_hot.temp_c",
    "limits_missing": "limits",
    "kit_nokit": "kit",
    "corner_unknown_key": "corners.typical.vdd",
    "toml_syntax": "line 8",
    "f3db_looser_than_limits": "f3db_high_mhz",
}
BAD = sorted(p.stem for p in CASES.glob("*.toml") if p.stem not in GOOD)


# specs/lpf3.toml (or text) with one line changed, written into tmp_path
def variant(tmp_path, old, new, text=None, name="variant.toml"):
    text = LPF3.read_text() if text is None else text
    assert text.count(old) == 1, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def listing(top):
    skip = {"__pycache__", ".pytest_cache"}
    return sorted(str(p.relative_to(top)) for p in top.rglob("*")
                  if not skip & set(p.relative_to(top).parts))


# the parts of the project that the reader needs, to run the command line in
@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    top = tmp_path_factory.mktemp("project")
    shutil.copytree(ROOT / "batlad", top / "batlad",
                    ignore=shutil.ignore_patterns("__pycache__"))
    for part in ("specs", "tests/cases/spec"):
        shutil.copytree(ROOT / part, top / part)
    (top / "signoff").mkdir()
    shutil.copy(LIMITS, top / "signoff")
    return top


def run(cwd, *args):
    return subprocess.run([sys.executable, "-m", "batlad", "spec", *args],
                          cwd=cwd, capture_output=True, text=True)


# LPF3
def test_lpf3_loads(monkeypatch):
    monkeypatch.chdir(ROOT)
    s = spec.load("specs/lpf3.toml")
    assert s.path == Path("specs/lpf3.toml")
    assert s.order == 3
    assert s.response == "butterworth"
    assert s.ripple_db is None
    assert (s.f3db_low_mhz, s.f3db_high_mhz) == (25, 50)
    assert s.swing == 0.3
    assert s.kit == "ihp-sg13g2"
    assert s.limits == Path("signoff/lpf3.limits.toml")
    assert s.vdd == 1.2


def test_lpf3_corners(monkeypatch):
    monkeypatch.chdir(ROOT)
    s = spec.load(LPF3)
    assert list(s.corners) == ["typical", "slow_hot", "fast_cold", "slow_cold", "fast_hot"]
    assert s.signoff_corners() == [
        spec.Corner("typical", "tt", 27.0, "typ", True),
        spec.Corner("slow_hot", "ss", 85.0, "wcs", True),
        spec.Corner("fast_cold", "ff", -40.0, "bcs", True),
    ]
    assert s.crossing_corners() == [
        spec.Corner("slow_cold", "ss", -40.0, "wcs", False),
        spec.Corner("fast_hot", "ff", 85.0, "bcs", False),
    ]


def test_chebyshev_ok(monkeypatch):
    monkeypatch.chdir(ROOT)
    s = spec.load(CASES / "chebyshev_ok.toml")
    assert (s.response, s.ripple_db) == ("chebyshev", 1.0)


# BAD CASES
def test_every_case_has_a_key():
    assert set(BAD) == set(KEYS)


def test_toml_syntax_line():
    lines = (CASES / "toml_syntax.toml").read_text().splitlines()
    assert KEYS["toml_syntax"] == f"line {lines.index('swing is thirty percent') + 1}"


@pytest.mark.parametrize("case", BAD)
def test_bad_case_load(case, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = f"tests/cases/spec/{case}.toml"
    with pytest.raises(spec.SpecError) as e:
        spec.load(path)
    assert str(e.value).startswith(path + ": ")
    assert KEYS[case] in str(e.value)


@pytest.mark.parametrize("case", BAD)
def test_bad_case_command_line(case, copy):
    path = f"tests/cases/spec/{case}.toml"
    before = listing(copy)
    r = run(copy, path)
    assert r.returncode == 1, r.stderr
    assert r.stdout == ""
    assert r.stderr.startswith(f"error: {path}: ")
    assert KEYS[case] in r.stderr
    assert listing(copy) == before


# LIMITS
@pytest.mark.parametrize("text, ok", [
    ("swing = 0.999", True), ("swing = 1.0", False),
    ("swing = 1e-6", True), ("swing = 0", False),
    ("f3db_high_mhz = 50", True), ("f3db_high_mhz = 49.99", False),
    ("f3db_low_mhz = 25", True), ("f3db_low_mhz = 25.01", False),
])
def test_just_past_limit(text, ok, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    key = text.split()[0]
    old = re.search(rf"^{key} = .*$", LPF3.read_text(), re.M).group(0)
    path = variant(tmp_path, old, text)
    if ok:
        assert getattr(spec.load(path), key) == float(text.split()[-1])
    else:
        with pytest.raises(spec.SpecError, match=rf"{re.escape(str(path))}: {key}: "):
            spec.load(path)


@pytest.mark.parametrize("low, ok", [("39.99", True), ("40", False)])
def test_cutoff_low_just_under_high(low, ok, tmp_path, monkeypatch):
    # lpf3's limits keep low and high 25 MHz apart, so a copy with both at
    # 40 MHz lets the spec's own order check be met or missed alone
    monkeypatch.chdir(ROOT)
    limits = LIMITS.read_text()
    limits = limits.replace("max = 25\nunit = \"MHz\"", "max = 40\nunit = \"MHz\"")
    limits = limits.replace("min = 50\nunit = \"MHz\"", "min = 40\nunit = \"MHz\"")
    (tmp_path / "limits.toml").write_text(limits)
    text = LPF3.read_text().replace('"signoff/lpf3.limits.toml"', f'"{tmp_path / "limits.toml"}"')
    text = text.replace("f3db_low_mhz = 25", f"f3db_low_mhz = {low}")
    path = variant(tmp_path, "f3db_high_mhz = 50", "f3db_high_mhz = 40", text)
    if ok:
        assert spec.load(path).f3db_low_mhz == float(low)
    else:
        with pytest.raises(spec.SpecError, match="f3db_low_mhz: 40 is not below"):
            spec.load(path)


def test_kit_differs_from_limits(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    limits = variant(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "other"',
                     LIMITS.read_text(), "limits.toml")
    path = variant(tmp_path, '"signoff/lpf3.limits.toml"', f'"{limits}"')
    with pytest.raises(spec.SpecError, match=r"variant\.toml: kit: 'ihp-sg13g2' differs"):
        spec.load(path)


def test_limits_not_toml(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    limits = tmp_path / "limits.toml"
    limits.write_text("kit is ihp-sg13g2\n")
    path = variant(tmp_path, '"signoff/lpf3.limits.toml"', f'"{limits}"')
    with pytest.raises(spec.SpecError, match=r"variant\.toml: limits: .*not TOML: .*line 1"):
        spec.load(path)


def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match=r"nothing\.toml: cannot read"):
        spec.load(tmp_path / "nothing.toml")


def test_boolean_is_not_a_number(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = variant(tmp_path, "swing = 0.3", "swing = true")
    with pytest.raises(spec.SpecError, match=r"swing: not a number: True"):
        spec.load(path)


# COMMAND LINE
def test_command_line_lines():
    r = run(ROOT, "specs/lpf3.toml")
    assert r.returncode == 0, r.stderr
    assert r.stderr == ""
    assert r.stdout.splitlines() == [
        "spec = specs/lpf3.toml",
        "order = 3",
        "response = butterworth",
        "f3db_low_mhz = 25",
        "f3db_high_mhz = 50",
        "swing = 0.3",
        "kit = ihp-sg13g2",
        "limits = signoff/lpf3.limits.toml",
        "vdd = 1.2",
        "corner.typical = tt 27 C cap typ sign-off",
        "corner.slow_hot = ss 85 C cap wcs sign-off",
        "corner.fast_cold = ff -40 C cap bcs sign-off",
        "corner.slow_cold = ss -40 C cap wcs crossing",
        "corner.fast_hot = ff 85 C cap bcs crossing",
    ]


def test_command_line_chebyshev_ripple():
    r = run(ROOT, "tests/cases/spec/chebyshev_ok.toml")
    assert r.returncode == 0, r.stderr
    assert "ripple_db = 1" in r.stdout.splitlines()


@pytest.mark.parametrize("args", [(), ("specs/lpf3.toml", "specs/lpf3.toml")])
def test_command_line_usage(args):
    r = run(ROOT, *args)
    assert r.returncode == 2
    assert r.stdout == ""
    assert r.stderr.startswith("usage:")
