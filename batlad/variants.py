import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from batlad import circuits, netlist
from batlad import design as design_mod
from batlad.layout import build as layout_build

BUILD = Path("build/variants")
CONFIG = Path("signoff/lpf3.toml")
CHECKS = "drc,lvs,pex"
WORKERS = 8

# The benches that read device quantities by instance and model name
# differ between the forms (None: the form has no such bench); every other
# bench serves both.
FORM_DECKS = {"nmos": {"int_op": "benches/int_op_nmos.sp", "int_loss": None}}


class VariantError(RuntimeError):
    pass


def _quoted(s):
    return '"' + str(s).replace("\\", "\\\\").replace('"', '\\"') + '"'


def project_benches(config=CONFIG):
    """The project's benches of integ, from its sign-off configuration."""
    try:
        conf = tomllib.loads(Path(config).read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise VariantError(f"{config}: {e}") from None
    benches = [b for b in conf.get("bench", []) if b.get("cell") == "integ"]
    if not benches:
        raise VariantError(f"{config}: no bench of integ")
    return {b["name"]: b["deck"] for b in benches}


def build(design_path, entry, folder=None, config=CONFIG):
    """Writes one integrator entry of a design file as the cell integ into
    its own folder: netlist, layout, and a sign-off configuration with the
    project's limits and benches (the form's own decks where they differ).
    Returns the configuration's path."""
    design = design_mod.load(design_path)
    d = design_mod.integ(design, entry)
    folder = Path(folder or BUILD / f"{Path(design_path).stem}.{entry}")
    ports, _, _ = circuits.integ(design, entry)
    netlist.write_all(folder / "cells", design, entry)
    layout_build.write(folder, ["integ"], design, entry)
    decks = dict(project_benches(config))
    decks.update(FORM_DECKS.get(d["signal"], {}))
    decks = {name: deck for name, deck in decks.items() if deck is not None}
    lines = [
        "# Written by python3 -m batlad variant from " + f"{design_path} ({entry}); not committed.",
        f"include = {_quoted('signoff/lpf3.limits.toml')}",
        f"name = {_quoted('variant.' + folder.name)}",
        "",
        "[library]",
        'cells = ["integ"]',
        f"layout = {_quoted(folder / '{cell}.gds')}",
        f"schematic = {_quoted(folder / 'cells' / '{cell}.spice')}",
        "",
        "[[cell]]",
        'name = "integ"',
        f"ports = {_quoted(' '.join(ports))}",
        'parasitics = "rc"',
    ]
    for name, deck in decks.items():
        lines += ["", "[[bench]]", f"name = {_quoted(name)}", f"deck = {_quoted(deck)}", 'cell = "integ"']
    path = folder / "signoff.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def check(config_path):
    """signoff's drc, lvs and pex on one variant; True when all pass."""
    p = subprocess.run(["signoff", "run", str(config_path), "--only", CHECKS],
                       capture_output=True, text=True)
    last = (p.stdout.strip().splitlines() or ["(no output)"])[-1]
    return p.returncode == 0 and last.startswith("SIGNOFF PARTIAL"), last


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m batlad variant")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="netlist, layout and sign-off configuration of one entry")
    b.add_argument("design")
    b.add_argument("entry")
    c = sub.add_parser("check", help="signoff's drc, lvs and pex on the integ entry of each design file")
    c.add_argument("designs", nargs="+")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "build":
            print(build(args.design, args.entry))
            return 0
        configs = [build(d, "integ") for d in args.designs]
    except (VariantError, design_mod.DesignError, ValueError) as e:
        sys.stderr.write(f"error: {e}\n")
        return 1
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(check, configs))
    for d, (ok, last) in zip(args.designs, results):
        print(f"{d}: {'pass' if ok else 'FAIL'}  {last}")
    failed = sum(not ok for ok, _ in results)
    print(f"variant check: {len(results) - failed} of {len(results)} layouts pass {CHECKS}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
