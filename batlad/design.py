import json
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "lpf3.json"

SIGNALS = ("nmos", "pmos")
FEEDBACK = ("lossless", "lossy")
UNITS = ("unit_main", "unit_cascode", "unit_bias", "vb_triode", "cint")
BIAS_CASCODE = ("unit_bias_cascode", "bias_triode")   # both or neither
# A bias line's own sizes, each optional, and the unit it defaults to
LINE_UNITS = {"line_bias": "unit_bias", "line_bias_cascode": "unit_bias_cascode",
              "line_cascode": "unit_cascode"}
OUTPUT_UNIT = "unit_output"                            # the output copies' own size, unit_main by default
K_MIN = 1.5                                            # design review R2


class DesignError(ValueError):
    pass


def _size(block, key, where):
    if not isinstance(block, dict) or key not in block:
        raise DesignError(f"{where}: missing '{key}'")
    v = block[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
        raise DesignError(f"{where}.{key}: not a positive number: {v!r}")
    return float(v)


def _count(d, key, where, choices=None):
    v = d.get(key)
    if isinstance(v, bool) or not isinstance(v, int) or v < 1:
        raise DesignError(f"{where}.{key}: not a positive integer: {v!r}")
    if choices and v not in choices:
        raise DesignError(f"{where}.{key}: {v} is not one of {list(choices)}")
    return v


def _choice(d, key, where, choices):
    v = d.get(key)
    if v not in choices:
        raise DesignError(f"{where}.{key}: {v!r} is not one of {list(choices)}")
    return v


def load(path=DESIGN):
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise DesignError(f"cannot read {path}: {e}") from e
    try:
        return json.loads(text)
    except json.JSONDecodeError as e:
        raise DesignError(f"{path}: not JSON: {e}") from e


def integ(design, name="integ"):
    """The entry of one integrator, checked. Mirror ratios are counts of
    equal units: k = main_units / output_units."""
    if not isinstance(design, dict) or name not in design:
        raise DesignError(f"design: missing '{name}'")
    d = design[name]
    if not isinstance(d, dict):
        raise DesignError(f"{name}: not a table")
    _choice(d, "signal", name, SIGNALS)
    _choice(d, "feedback", name, FEEDBACK)
    main = _count(d, "main_units", name)
    out = _count(d, "output_units", name, (1, 2))
    _count(d, "outputs", name, (1, 2))
    if main < K_MIN * out:
        raise DesignError(f"{name}: k = main_units / output_units = {main}/{out} is under {K_MIN}")
    for part in UNITS:
        if part not in d:
            raise DesignError(f"{name}: missing '{part}'")
        _size(d[part], "w_um", f"{name}.{part}")
        _size(d[part], "l_um", f"{name}.{part}")
    given = [p for p in BIAS_CASCODE if p in d]
    if given and len(given) != len(BIAS_CASCODE):
        raise DesignError(f"{name}: a bias cascode needs both {' and '.join(BIAS_CASCODE)}, "
                          f"only '{given[0]}' is given")
    for part in given:
        _size(d[part], "w_um", f"{name}.{part}")
        _size(d[part], "l_um", f"{name}.{part}")
    for part in [p for p in LINE_UNITS if p in d]:
        if part == "line_bias_cascode" and not given:
            raise DesignError(f"{name}.{part}: the bias devices have no cascode "
                              f"(no '{BIAS_CASCODE[0]}'), so there is no line cascode to size")
        _size(d[part], "w_um", f"{name}.{part}")
        _size(d[part], "l_um", f"{name}.{part}")
    if OUTPUT_UNIT in d:
        _size(d[OUTPUT_UNIT], "w_um", f"{name}.{OUTPUT_UNIT}")
        _size(d[OUTPUT_UNIT], "l_um", f"{name}.{OUTPUT_UNIT}")
    _size(d, "ibias_ua", name)
    return d


def k_of(d):
    return d["main_units"] / d["output_units"]


def feedback_units(d):
    """Units of each feedback copy: k units of loss cancelled, or one
    output copy's worth left as loss (the ladder's lossy ends)."""
    if d["feedback"] == "lossless":
        return d["main_units"]
    return d["main_units"] - d["output_units"]


def bias_cascoded(d):
    return BIAS_CASCODE[0] in d


def line_unit(d, part):
    """The size of a bias line's devices, (w_um, l_um): the entry's own
    key, or the unit it copies."""
    s = d.get(part, d[LINE_UNITS[part]])
    return s["w_um"], s["l_um"]


def unit_output(d):
    """The size of the output copies mo, (w_um, l_um): the entry's own
    key, or the main unit."""
    s = d.get(OUTPUT_UNIT, d["unit_main"])
    return s["w_um"], s["l_um"]


def core(design, name="lpf3"):
    """The filter core's integrators, checked, as entries integ1 to integN
    that `integ` reads. The ends are lossy and the middle lossless; the
    first has one output pair and every other two (one to each neighbour,
    the last's second to the filter output)."""
    if not isinstance(design, dict) or name not in design:
        raise DesignError(f"design: missing '{name}'")
    block = design[name]
    if not isinstance(block, dict) or not isinstance(block.get("integrators"), list):
        raise DesignError(f"{name}: no list 'integrators'")
    entries = {f"integ{i}": d for i, d in enumerate(block["integrators"], 1)}
    n = len(entries)
    if n < 3 or n % 2 == 0:
        raise DesignError(f"{name}: {n} integrators; the leapfrog core takes an odd count of 3 or more")
    signals = set()
    for i, key in enumerate(entries, 1):
        d = integ(entries, key)
        end = i in (1, n)
        want = ("lossy" if end else "lossless", 1 if i == 1 else 2)
        if (d["feedback"], d["outputs"]) != want:
            raise DesignError(f"{name}.integrators[{i - 1}]: feedback {d['feedback']!r} with "
                              f"{d['outputs']} output pairs, the ladder needs {want[0]!r} with {want[1]}")
        signals.add(d["signal"])
    if len(signals) != 1:
        raise DesignError(f"{name}: integrators of both forms ({', '.join(sorted(signals))})")
    return entries


def tune_ends(design, name="lpf3"):
    """One unit's bias at the core's tune ends, (tune0, tune1) in uA."""
    block = design.get(name) if isinstance(design, dict) else None
    ib = block.get("ibias_ua") if isinstance(block, dict) else None
    if not isinstance(ib, dict) or not all(isinstance(ib.get(t), (int, float)) and not isinstance(ib.get(t), bool)
                                           and ib[t] > 0 for t in ("tune0", "tune1")):
        raise DesignError(f"{name}.ibias_ua: needs positive tune0 and tune1 values, got {ib!r}")
    return ib["tune0"], ib["tune1"]
