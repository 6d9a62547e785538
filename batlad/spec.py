import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
RESPONSES = ("butterworth", "chebyshev")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CAPS = ("typ", "wcs", "bcs")
ORDERS = (1, 3, 5, 7, 9)
KEYS = ("order", "response", "ripple_db", "f3db_low_mhz", "f3db_high_mhz",
        "swing", "kit", "limits", "corners")
OPTIONAL = ("ripple_db",)
CORNER_KEYS = ("process", "temp_c", "cap")
USAGE = "usage: python3 -m batlad spec FILE\n"


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    cap: str
    signoff: bool  # named by the limits file


@dataclass(frozen=True)
class Spec:
    path: Path
    order: int
    response: str
    ripple_db: float | None
    f3db_low_mhz: float
    f3db_high_mhz: float
    swing: float
    kit: str
    limits: Path
    vdd: float
    corners: dict

    def signoff_corners(self):
        return [c for c in self.corners.values() if c.signoff]

    def crossing_corners(self):
        return [c for c in self.corners.values() if not c.signoff]


# VALUE CHECKS
def _toml(path, where):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as e:
        raise SpecError(f"{where}: cannot read: {e.strerror or e}") from e
    except UnicodeDecodeError as e:
        raise SpecError(f"{where}: not UTF-8 text") from e
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{where}: not TOML: {e}") from e


def _number(where, v):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise SpecError(f"{where}: not a number: {v!r}")
    return float(v)


def _positive(where, v):
    x = _number(where, v)
    if x <= 0:
        raise SpecError(f"{where}: not above 0: {v!r}")
    return x


def _choice(where, v, choices, what):
    if not isinstance(v, str):
        raise SpecError(f"{where}: not a string: {v!r}")
    if v not in choices:
        raise SpecError(f"{where}: unknown {what} {v!r}; batlad knows {', '.join(choices)}")
    return v


def _table(path, prefix, v, keys, optional=()):
    if not isinstance(v, dict):
        raise SpecError(f"{path}: {prefix.rstrip('.')}: not a table: {v!r}")
    for key in v:
        if key not in keys:
            raise SpecError(f"{path}: {prefix}{key}: unknown key")
    for key in keys:
        if key not in v and key not in optional:
            raise SpecError(f"{path}: {prefix}{key}: missing")
    return v


# SPEC FILE
def _corners(path, v):
    if not isinstance(v, dict) or not v:
        raise SpecError(f"{path}: corners: not a table of named corners: {v!r}")
    corners = {}
    for name, c in v.items():
        _table(path, f"corners.{name}.", c, CORNER_KEYS)
        where = f"{path}: corners.{name}"
        corners[name] = (
            _choice(f"{where}.process", c["process"], PROCESSES, "process"),
            _number(f"{where}.temp_c", c["temp_c"]),
            _choice(f"{where}.cap", c["cap"], CAPS, "cap corner"),
        )
    return corners


# LIMITS FILE
def _limits(path, lpath, kit):
    where = f"{path}: limits: {lpath}"
    if not lpath.is_file():
        raise SpecError(f"{where}: no such file")
    lim = _toml(lpath, where)

    # kit
    if lim.get("kit") != kit:
        raise SpecError(f"{path}: kit: {kit!r} differs from the kit of {lpath}: {lim.get('kit')!r}")

    # corners
    rows = lim.get("corner")
    if not isinstance(rows, list) or not rows:
        raise SpecError(f"{where}: no [[corner]] entries")
    locked = {}
    for i, row in enumerate(rows, 1):
        here = f"{where}: corner {i}"
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            raise SpecError(f"{here}: no name")
        if row["name"] in locked:
            raise SpecError(f"{here}: {row['name']} named twice")
        for key in ("process", "vdd", "temp"):
            if key not in row:
                raise SpecError(f"{here}: no {key}")
        locked[row["name"]] = (
            row["process"],
            _number(f"{here}.temp", row["temp"]),
            row.get("cap", "typ"),
            _positive(f"{here}.vdd", row["vdd"]),
        )
    vdds = {c[3] for c in locked.values()}
    if len(vdds) > 1:
        raise SpecError(f"{where}: corners disagree on vdd: {sorted(vdds)}")

    # cut-off rows
    specs = {r.get("name"): r for r in lim.get("spec", []) if isinstance(r, dict)}
    bounds = {}
    for row, bound in (("f3db_low", "max"), ("f3db_high", "min")):
        r = specs.get(row, {})
        if bound not in r:
            raise SpecError(f"{where}: no {row} row with a {bound}")
        if r.get("unit", "MHz") != "MHz":
            raise SpecError(f"{where}: {row}: unit {r['unit']!r}, not MHz")
        bounds[row] = _number(f"{where}: {row}.{bound}", r[bound])
    return locked, vdds.pop(), bounds


def load(path):
    path = Path(path)
    data = _toml(path, path)
    _table(path, "", data, KEYS, OPTIONAL)

    def where(key):
        return f"{path}: {key}"

    # order and response
    order = data["order"]
    if isinstance(order, bool) or not isinstance(order, int):
        raise SpecError(f"{where('order')}: not an integer: {order!r}")
    if order not in ORDERS:
        raise SpecError(
            f"{where('order')}: {order} is not an odd order from 1 to 9; the ladder's equal "
            "terminations are realised for odd orders only")
    response = _choice(where("response"), data["response"], RESPONSES, "response")
    ripple_db = None
    if response == "chebyshev":
        if "ripple_db" not in data:
            raise SpecError(
                f"{where('ripple_db')}: missing; a chebyshev response needs its pass-band ripple")
        ripple_db = _positive(where("ripple_db"), data["ripple_db"])
    elif "ripple_db" in data:
        raise SpecError(
            f"{where('ripple_db')}: given for a {response} response, which has no ripple")

    # cut-off range and swing
    low = _positive(where("f3db_low_mhz"), data["f3db_low_mhz"])
    high = _positive(where("f3db_high_mhz"), data["f3db_high_mhz"])
    if low >= high:
        raise SpecError(f"{where('f3db_low_mhz')}: {low:g} is not below f3db_high_mhz {high:g}")
    swing = _number(where("swing"), data["swing"])
    if not 0 < swing < 1:
        raise SpecError(f"{where('swing')}: {swing:g} is not between 0 and 1 (both excluded)")

    # kit, limits file and corners
    kit = _choice(where("kit"), data["kit"], (KIT,), "kit")
    if not isinstance(data["limits"], str) or not data["limits"]:
        raise SpecError(f"{where('limits')}: not a path: {data['limits']!r}")
    limits = Path(data["limits"])
    corners = _corners(path, data["corners"])
    locked, vdd, bounds = _limits(path, limits, kit)

    # sign-off corners as locked
    for name, (process, temp, cap, _) in locked.items():
        if name not in corners:
            raise SpecError(
                f"{where('corners.' + name)}: missing; {limits} signs off at it "
                f"({process} {temp:g} C cap {cap})")
        for field, mine, theirs in zip(CORNER_KEYS, corners[name], (process, temp, cap)):
            if mine != theirs:
                if field == "temp_c":
                    shown = f"{mine:g}, not {theirs:g}"
                else:
                    shown = f"{mine!r}, not {theirs!r}"
                raise SpecError(f"{where(f'corners.{name}.{field}')}: {shown} as in {limits}")

    # cut-off range within the limits
    if low > bounds["f3db_low"]:
        raise SpecError(
            f"{where('f3db_low_mhz')}: {low:g} is above the f3db_low max of "
            f"{bounds['f3db_low']:g} MHz in {limits}")
    if high < bounds["f3db_high"]:
        raise SpecError(
            f"{where('f3db_high_mhz')}: {high:g} is under the f3db_high min of "
            f"{bounds['f3db_high']:g} MHz in {limits}")

    return Spec(
        path=path, order=order, response=response, ripple_db=ripple_db,
        f3db_low_mhz=low, f3db_high_mhz=high, swing=swing, kit=kit, limits=limits, vdd=vdd,
        corners={name: Corner(name, *c, signoff=name in locked) for name, c in corners.items()})


# COMMAND LINE
def lines(spec):
    out = [("spec", spec.path), ("order", spec.order), ("response", spec.response)]
    if spec.ripple_db is not None:
        out.append(("ripple_db", f"{spec.ripple_db:g}"))
    out += [
        ("f3db_low_mhz", f"{spec.f3db_low_mhz:g}"),
        ("f3db_high_mhz", f"{spec.f3db_high_mhz:g}"),
        ("swing", f"{spec.swing:g}"),
        ("kit", spec.kit),
        ("limits", spec.limits),
        ("vdd", f"{spec.vdd:g}"),
    ]
    for c in spec.corners.values():
        role = "sign-off" if c.signoff else "crossing"
        out.append((f"corner.{c.name}", f"{c.process} {c.temp_c:g} C cap {c.cap} {role}"))
    return [f"{name} = {value}" for name, value in out]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0].startswith("-"):
        sys.stderr.write(USAGE)
        return 2
    try:
        spec = load(argv[0])
    except SpecError as e:
        sys.stderr.write(f"error: {e}\n")
        return 1
    print("\n".join(lines(spec)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
