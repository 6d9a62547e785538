import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import mismatch, tablecheck, tables
from . import spec as spec_mod
from .tables import BUILD, DEVICES, TableError
from .verdicts import VerdictError


# BUILD

def build(spec, folder=BUILD, workers=None):
    """Tables of every corner and the mismatch pairs of both devices side
    by side, then the mismatch fit."""
    workers = workers or int(os.environ.get("BATLAD_JOBS", len(os.sched_getaffinity(0))))
    jobs = [(tables.build_corner, (c, folder, spec.vdd)) for c in spec.corners.values()]
    jobs += [(mismatch.build_device, (dev, folder)) for dev in DEVICES]
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(f, *a) for f, a in jobs]
        results = [fu.result() for fu in futures]
    mismatch.fit_all(folder)
    return results, time.monotonic() - t0, workers


# COMMAND LINE

def _print(figures):
    for k, v in figures.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


def parser():
    ap = argparse.ArgumentParser(prog="python3 -m batlad tables")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="tables of every corner of a spec file, and mismatch constants")
    b.add_argument("spec")
    b.add_argument("--jobs", type=int, default=None)
    q = sub.add_parser("query", help="figures of one device at one bias")
    q.add_argument("device", choices=list(DEVICES))
    q.add_argument("corner")
    q.add_argument("--w", type=float, required=True, help="finger width (um)")
    q.add_argument("--l", type=float, required=True, help="length (um)")
    q.add_argument("--vds", type=float, required=True)
    q.add_argument("--vsb", type=float, default=0.0)
    g = q.add_mutually_exclusive_group(required=True)
    g.add_argument("--gm-id", type=float)
    g.add_argument("--vgs", type=float)
    sub.add_parser("pelgrom", help="mismatch constants of both devices")
    c = sub.add_parser("check", help="tables against direct ngspice runs and hand figures")
    c.add_argument("spec")
    r = sub.add_parser("note", help="markdown figures of the tables for the note")
    r.add_argument("spec")
    s = sub.add_parser("slice", help="write the small test table")
    s.add_argument("out")
    return ap


def main(argv):
    args = parser().parse_args(argv)
    try:
        if args.cmd == "build":
            sp = spec_mod.load(args.spec)
            paths, secs, workers = build(sp, workers=args.jobs)
            for p in paths:
                print(f"built {p}")
            print(f"tables_build_s = {secs:.1f}  ({len(paths)} ngspice runs on {workers} workers)")
        elif args.cmd == "query":
            t = tables.load(args.corner)
            _print(t.point(args.device, args.w, args.l, args.vds, args.vsb, vgs=args.vgs, gm_id=args.gm_id))
        elif args.cmd == "pelgrom":
            _print(mismatch.constants_figures(mismatch.load_constants()))
        elif args.cmd == "check":
            return tablecheck.main(spec_mod.load(args.spec))
        elif args.cmd == "note":
            print(tables.note_tables(spec_mod.load(args.spec)))
            print(mismatch.note_tables(mismatch.load_constants()))
        elif args.cmd == "slice":
            tables.write_slice(args.out)
    except (TableError, VerdictError, spec_mod.SpecError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0
