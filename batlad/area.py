import argparse
import json
import math
import sys
from pathlib import Path

from batlad import circuits, verdicts
from batlad import design as design_mod
from batlad import spec as specfile
from batlad.layout import cells
from batlad.layout import geometry as geo

MISS_PCT = 3.0                  # total area, model against drawn, either sense
FIGURE = "integ.area_um2"
CORE_FIGURE = "lpf3_core.area_um2"
LISTED_MISSES = set()


class AreaError(ValueError):
    pass


# PRIMITIVES
# The arithmetic geometry of the layout's primitives (batlad/layout/
# geometry.py) takes sizes off the 5 nm grid too, so the sizer may pass any
# size; on the grid the boxes are the drawn ones.
mos_geometry = geo.mos_geometry
mos_area_um2 = geo.mos_area_um2
cmim_geometry = geo.cmim_geometry
cmim_area_um2 = geo.cmim_area_um2
mim_plate_um2 = geo.mim_plate_um2
tap_area_um2 = geo.tap_area_um2


# INTEG
def integ_parts(integ):
    """The cell integ as the layout places it (cells.plan_integ), from one
    integrator's design entry (the shape of design/lpf3.json's "integ").
    Lengths in um, areas in um2, the bounding box in nm."""
    ports, devs, caps = circuits.integ({"integ": integ})
    plan = cells.plan_integ(ports, devs, caps)
    bbox = plan["bbox"]
    return {
        "bbox_nm": bbox,
        "width_um": (bbox[2] - bbox[0]) / 1000.0,
        "height_um": (bbox[3] - bbox[1]) / 1000.0,
        "area_um2": (bbox[2] - bbox[0]) * (bbox[3] - bbox[1]) * 1e-6,
        "mim_um2": sum(mim_plate_um2(c.w_um, c.l_um) for c in caps),
        "nmos_row_um": plan["row_um"]["n"],
        "pmos_row_um": plan["row_um"]["p"],
        "tracks": plan["tracks"],
        "cap_um2": sum(cmim_area_um2(c.w_um, c.l_um) for c in caps),
    }


def integ_area_um2(integ):
    return integ_parts(integ)["area_um2"]


# FILTER CORE
def core_parts(design, entry="lpf3"):
    """The filter core as the layout places and routes it (batlad/layout/
    core.py), with each integrator's own parts and their boxes summed;
    the rest of the box is the gaps, the rails and the channel."""
    from batlad.layout import core
    plan = core.plan_core(design, entry)
    bbox = plan["bbox"]
    entries = design_mod.core(design, entry)
    own = {name: integ_parts(d) for name, d in entries.items()}
    return {
        "integrators": own,
        "bbox_nm": bbox,
        "width_um": (bbox[2] - bbox[0]) / 1000.0,
        "height_um": (bbox[3] - bbox[1]) / 1000.0,
        "area_um2": (bbox[2] - bbox[0]) * (bbox[3] - bbox[1]) * 1e-6,
        "integrators_um2": sum(p["area_um2"] for p in own.values()),
        "mim_um2": sum(p["mim_um2"] for p in own.values()),
    }


# CHECK AGAINST SIGNOFF
def read_figure(path, name=FIGURE):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as e:
        raise AreaError(f"{path}: cannot read: {e.strerror or e}") from e
    except UnicodeDecodeError as e:
        raise AreaError(f"{path}: not UTF-8 text") from e
    try:
        report = json.loads(text)
    except json.JSONDecodeError as e:
        raise AreaError(f"{path}: not JSON: {e}") from e
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise AreaError(f"{path}: no 'figures' table")
    if name not in figures:
        raise AreaError(f"{path}: figures hold no '{name}'")
    v = figures[name]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
        raise AreaError(f"{path}: figures.{name} is not a positive number: {v!r}")
    return float(v)


def compare(drawn_um2, model_um2, name=FIGURE):
    miss = (model_um2 - drawn_um2) / drawn_um2 * 100.0
    return {"name": name, "drawn_um2": drawn_um2, "model_um2": model_um2, "miss_pct": miss,
            "pass": abs(miss) <= MISS_PCT}


def verdict(item, listed=LISTED_MISSES):
    return verdicts.verdict(item, listed)


def check(report_path, model_um2, listed=LISTED_MISSES, name=FIGURE):
    item = compare(read_figure(report_path, name), model_um2, name)
    failed = not item["pass"] and item["name"] not in listed
    return item, failed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m batlad area",
        description="the area model of integ and of the filter core against the drawn areas in signoff's report")
    parser.add_argument("what", choices=["check"])
    parser.add_argument("spec")
    parser.add_argument("report")
    parser.add_argument("--design", default=str(design_mod.DESIGN))
    args = parser.parse_args(argv)
    failed = False
    try:
        specfile.load(args.spec)
        design = design_mod.load(args.design)
        parts = integ_parts(design_mod.integ(design))
        core = core_parts(design)
        print(f"integ model: {parts['width_um']:.3f} x {parts['height_um']:.3f} um, "
              f"MIM plates {parts['mim_um2']:.3f} um2 ({args.design})")
        print(f"lpf3_core model: {core['width_um']:.3f} x {core['height_um']:.3f} um, "
              f"MIM plates {core['mim_um2']:.3f} um2; its integrators' boxes summed: "
              f"{core['integrators_um2']:.1f} um2")
        items = [check(args.report, parts["area_um2"]),
                 check(args.report, core["area_um2"], name=CORE_FIGURE)]
    except (AreaError, specfile.SpecError, design_mod.DesignError, ValueError) as e:
        sys.stderr.write(f"error: {e}\n")
        return 1
    for item, item_failed in items:
        # drawn: the bounding box in signoff's report; model: the layout's plan
        print(f"{item['name']} drawn = {item['drawn_um2']:.3f}  ({args.report})")
        print(f"{item['name']} model = {item['model_um2']:.3f}")
        print(f"miss = {item['miss_pct']:+.3f} %  (limit +-{MISS_PCT:g} %) {verdict(item)}")
        failed = failed or item_failed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
