import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

from batlad import spec as specfile

REPORT = Path("build/crossings/report.md")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


class CrossingError(RuntimeError):
    pass


# CORNER MAPPING
# signoff sim runs only the corners of the limits file, but can change their
# temperature (--at temp=T). A crossing corner is run as the sign-off corner
# of the same process and capacitor corner at the crossing's temperature.

def host_corner(corner, signoff_corners):
    for c in signoff_corners:
        if c.process == corner.process and c.cap == corner.cap:
            return c
    raise CrossingError(
        f"crossing corner {corner.name} ({corner.process}, cap {corner.cap}) has no "
        f"sign-off corner of the same process and cap to be run from")


def runs(spec):
    out = [(c, c, None) for c in spec.signoff_corners()]
    for c in spec.crossing_corners():
        out.append((c, host_corner(c, spec.signoff_corners()), c.temp_c))
    return out


# SIGNOFF SIM
# The first line reads "BENCH CORNER[ temp=T]: name=value, name=value".

def parse_sim(text, bench, corner_name):
    first = text.splitlines()[0] if text.strip() else ""
    head = f"{bench} {corner_name}"
    if not first.startswith(head) or ": " not in first:
        raise CrossingError(f"{bench} at {corner_name}: no figure line in signoff sim's output: {first!r}")
    figures = {}
    for item in first.split(": ", 1)[1].split(", "):
        m = FIGURE.match(item.strip())
        if not m:
            raise CrossingError(f"{bench} at {corner_name}: unparsed figure {item!r}")
        try:
            value = float(m.group(2))
        except ValueError:
            raise CrossingError(f"{bench} at {corner_name}: {m.group(1)} is not a number: {m.group(2)!r}") from None
        if not math.isfinite(value):
            raise CrossingError(f"{bench} at {corner_name}: {m.group(1)} = {m.group(2)}")
        figures[m.group(1)] = value
    if not figures:
        raise CrossingError(f"{bench} at {corner_name}: no figures")
    return figures


def sim(config, bench, host, temp_c, schematic=False, params=None):
    """One signoff sim run at a sign-off corner, optionally at another
    temperature and bench parameters (name: value as the deck reads it)."""
    at = [] if temp_c is None else [f"temp={temp_c:g}"]
    at += [f"{k}={v}" for k, v in (params or {}).items()]
    cmd = ["signoff", "sim", config, bench, "--corner", host.name]
    for a in at:
        cmd += ["--at", a]
    if schematic:
        cmd.append("--schematic")
    try:
        p = subprocess.run(cmd, capture_output=True, text=True)
    except FileNotFoundError:
        raise CrossingError("signoff is not on PATH") from None
    if p.returncode != 0 and not rows_missed_only(p.returncode, p.stdout, p.stderr):
        raise CrossingError(f"{' '.join(cmd)} failed ({p.returncode}): {(p.stderr or p.stdout).strip()[-400:]}")
    return parse_sim(p.stdout, bench, host.name)


def rows_missed_only(returncode, stdout, stderr):
    """signoff sim exits 1 when a row that the run judges is missed, as the
    project's rows of integ are away from their bias, or a core row of the
    other tune end is judged on a run at one end; its figures still stand.
    Every row line must say met or missed and one at least missed; any
    other failure is not that."""
    rows = [ln for ln in stdout.splitlines() if ln.startswith("row ")]
    kinds = [", missed" in ln or ", met" in ln for ln in rows]
    return (returncode == 1 and not stderr.strip() and bool(rows) and all(kinds)
            and any(", missed" in ln for ln in rows))


# REPORT

def outside(value, signoff_values):
    """'low' or 'high' when a crossing figure lies outside the range of the
    sign-off corners, else ''."""
    if value < min(signoff_values):
        return "low"
    if value > max(signoff_values):
        return "high"
    return ""


def triode(figures):
    """Devices whose saturation margin (a figure sat_DEV_mv) is negative."""
    return [f"{k[4:-3]} ({v:+.1f} mV)" for k, v in figures.items()
            if k.startswith("sat_") and k.endswith("_mv") and v < 0]


def report(spec, table, benches, names, schematic=(), ibias=None):
    lines = [
        "# Benches at the crossing corners",
        "",
        f"Run: `make crossings` ({datetime.date.today().isoformat()}), `signoff sim` on the "
        f"extracted netlists, spec file `{spec.path}`. Crossing corners are run as the "
        "sign-off corner of the same process and cap at the crossing's temperature. "
        "A figure outside the range of the sign-off corners is marked low or high. "
        "Benches run on the schematic: " + (", ".join(schematic) or "none") + ". "
        + (f"IBIAS {ibias} at every run." if ibias else "IBIAS at each deck's default."),
        "",
    ]
    signoff = [c.name for c in spec.signoff_corners()]
    for bench in benches:
        cols = names[bench]
        lines.append(f"## {bench}")
        lines.append("")
        lines.append("| corner | kind | " + " | ".join(cols) + " |")
        lines.append("|---|---|" + "---|" * len(cols))
        for corner, _, temp in runs(spec):
            cells = []
            for name in cols:
                value = table[bench][corner.name][name]
                mark = ""
                if temp is not None:
                    mark = outside(value, [table[bench][s][name] for s in signoff])
                cells.append(f"{value:.4g}" + (f" ({mark})" if mark else ""))
            kind = "sign-off" if temp is None else "crossing"
            where = f"{corner.process}, {corner.temp_c:g} C, cap {corner.cap}"
            lines.append(f"| {corner.name} ({where}) | {kind} | " + " | ".join(cells) + " |")
        lines.append("")
        if any(c.startswith("sat_") for c in cols):
            for corner, _, _ in runs(spec):
                out = triode(table[bench][corner.name])
                verdict = "out of saturation: " + ", ".join(out) if out else "every device saturated"
                lines.append(f"- {corner.name}: {verdict}")
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m batlad crossings",
        description="run benches at every corner of the spec file, crossings included")
    parser.add_argument("spec")
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--schematic", action="append", default=[], metavar="BENCH",
                        help="run this bench on the schematic (device quantities by name)")
    parser.add_argument("--ibias", metavar="VALUE", help="bench parameter ibias at every run, as 12.5u")
    parser.add_argument("--out", default=str(REPORT))
    args = parser.parse_args(argv)
    params = {"ibias": args.ibias} if args.ibias else None
    try:
        spec = specfile.load(args.spec)
        plan = runs(spec)
        stray = [b for b in args.schematic if b not in args.benches]
        if stray:
            raise CrossingError(f"--schematic names a bench not run: {', '.join(stray)}")
        table, names = {}, {}
        for bench in args.benches:
            table[bench] = {}
            for corner, host, temp in plan:
                figures = sim(args.config, bench, host, temp, bench in args.schematic, params)
                table[bench][corner.name] = figures
                print(f"{bench} {corner.name}: " + ", ".join(f"{k}={v:.5g}" for k, v in figures.items()), flush=True)
            names[bench] = list(table[bench][plan[0][0].name])
            for corner, _, _ in plan:
                if list(table[bench][corner.name]) != names[bench]:
                    raise CrossingError(f"{bench}: {corner.name} printed other figures than {plan[0][0].name}")
    except (specfile.SpecError, CrossingError) as e:
        sys.stderr.write(f"error: {e}\n")
        return 1
    text = report(spec, table, args.benches, names, args.schematic, args.ibias)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n", encoding="utf-8")
    print(f"report: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
