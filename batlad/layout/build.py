import sys
from pathlib import Path

import klayout.db as db

from batlad import design as design_mod
from batlad.layout import cells, core
from batlad.layout import tech as t


def builders():
    """Each cell's builder and the design entry it draws by default."""
    return {"integ": (cells.build_integ, "integ"), "lpf3_core": (core.build_core, "lpf3")}


def write(outdir, names, design=None, entry=None):
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    known = builders()
    paths = []
    for name in names:
        if name not in known:
            raise SystemExit(f"no layout builder for cell '{name}'")
        build, default = known[name]
        layout = db.Layout()
        layout.dbu = t.DBU_UM
        build(layout, design, name, entry or default)
        path = out / f"{name}.gds"
        layout.write(str(path))
        paths.append(path)
    return paths


def main(argv):
    # python3 -m batlad.layout.build OUTDIR [CELL ...] [--design FILE]
    design = None
    if "--design" in argv:
        i = argv.index("--design")
        if i + 1 >= len(argv):
            raise SystemExit("--design needs a file")
        design = design_mod.load(argv[i + 1])
        argv = argv[:i] + argv[i + 2:]
    if not argv:
        raise SystemExit("usage: python3 -m batlad.layout.build OUTDIR [CELL ...] [--design FILE]")
    for p in write(argv[0], argv[1:] or list(builders()), design):
        print(p)


if __name__ == "__main__":
    main(sys.argv[1:])
