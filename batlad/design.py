import json
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "lpf3.json"


class DesignError(ValueError):
    pass


def _size(block, key, where):
    if not isinstance(block, dict) or key not in block:
        raise DesignError(f"{where}: missing '{key}'")
    v = block[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
        raise DesignError(f"{where}.{key}: not a positive number: {v!r}")
    return float(v)


def load(path=DESIGN):
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise DesignError(f"cannot read {path}: {e}") from e
    try:
        return json.loads(text)
    except json.JSONDecodeError as e:
        raise DesignError(f"{path}: not JSON: {e}") from e


def integ(design):
    if "integ" not in design:
        raise DesignError("design: missing 'integ'")
    d = design["integ"]
    for key in ("k", "outputs"):
        v = d.get(key)
        if isinstance(v, bool) or not isinstance(v, int) or v < 1:
            raise DesignError(f"integ.{key}: not a positive integer: {v!r}")
    for part in ("unit_n", "unit_c", "unit_p", "vb_triode", "cint"):
        if part not in d:
            raise DesignError(f"integ: missing '{part}'")
        _size(d[part], "w_um", f"integ.{part}")
        _size(d[part], "l_um", f"integ.{part}")
    _size(d, "ibias_ua", "integ")
    return d
