import argparse
import datetime
import math
import sys
from pathlib import Path

from . import core, crossings, filtermodel, models, tables
from . import design as design_mod
from . import spec as specfile

F_NOISE_HZ = 10e6           # core_noise's f_noise
F_CM_HZ = 10e3              # core_cm's f_meas
TUNES = core.TUNES
NOISE_MAX_PA_RTHZ = 100.0   # the rows' bounds
CM_MAX_DB = -14.0
RATIO_FLAG = 1.5            # model against bench, listed past this either way
CHECK_REL = 0.01            # on_pa_rthz / h_abs against in_pa_rthz
BUILD = core.BUILD
SIM_OUT = BUILD / "noise_cm_sim"

# Figures each bench must print
NOISE_KEYS = ("in_pa_rthz", "on_pa_rthz", "h_abs")
CM_KEYS = ("gain_db",)


class NoiseError(RuntimeError):
    pass


# MODEL

def check_tune(tune):
    ok = isinstance(tune, (int, float)) and not isinstance(tune, bool) and math.isfinite(tune)
    if not (ok and 0 <= tune <= 1):
        raise NoiseError(f"tune must be a number in [0, 1], got {tune!r}")
    return float(tune)


def node_psds(noises):
    """Differential PSD (A^2/Hz) into each input node and into the filter
    output: each integrator's node noise into its own node, each output
    pair's into the node it feeds."""
    n = len(noises)
    node = [z["node"] for z in noises]
    out = 0.0
    for j, i in filtermodel.output_copies(n):
        if i < n:
            node[i] += noises[j]["output"]
        else:
            out += noises[j]["output"]
    return node, out


def referred_pa_rthz(fig, f_hz=F_NOISE_HZ):
    """Input-referred noise of predict's figures, referred to core_noise's
    floating source. filtermodel's I_in is i_inp - i_inn, as in core_ac;
    the floating source puts its current into INP and out of INN, so I_in
    is twice the source's current and the noise referred to the source is
    half the noise referred to I_in."""
    noises = [models.integ_noise_a2hz(op, s) for op, s in zip(fig["ops"], fig["sizes"])]
    node, out = node_psds(noises)
    per_i_in = filtermodel.input_noise_pa_rthz(fig["taus"], node, out, f_hz, fig["a0s"], fig["fps"])
    return per_i_in / 2


def noise_pa_rthz(spec, corner, design, tune):
    """The filter model's input-referred noise current density at 10 MHz
    (pA/rtHz), as core_noise reads it."""
    fig = core.predict(spec, corner, design, check_tune(tune))
    return referred_pa_rthz(fig)


def cm_gain_db(spec, corner, design, tune):
    """The model's common-mode current gain at 10 kHz (dB): the ideal
    common-mode graph with each integrator's k and predict's taus."""
    fig = core.predict(spec, corner, design, check_tune(tune))
    ks = [s.k for s in fig["sizes"]]
    h = filtermodel.cm_gain(ks, fig["taus"], F_CM_HZ)[0]
    return 20 * math.log10(abs(h))


# SIMULATION
# signoff sim on the extracted netlist, one run a bench over the corners
# and both tune ends, in a folder of its own.

def run_sim(config, bench, corners, tunes=TUNES, out=SIM_OUT):
    try:
        return core.run_extracted(config, bench, ",".join(corners), {"tune": ",".join(str(t) for t in tunes)},
                                  out=Path(out) / bench, jobs=4)
    except core.CoreError as e:
        raise NoiseError(str(e)) from None


def check_figures(fig, bench, corner):
    """Each figure that the table needs present, finite and of the right
    sign; core_noise's output noise over its own AC gain must give its
    input noise again."""
    keys = NOISE_KEYS if bench == "core_noise" else CM_KEYS
    missing = [k for k in keys if k not in fig]
    if missing:
        raise NoiseError(f"{bench} at {corner} printed no {', '.join(missing)}")
    if bench == "core_noise":
        if not all(fig[k] > 0 for k in NOISE_KEYS):
            raise NoiseError(f"{bench} at {corner}: noise and gain must be above 0, got "
                             + ", ".join(f"{k}={fig[k]:g}" for k in NOISE_KEYS))
        again = fig["on_pa_rthz"] / fig["h_abs"]
        if abs(again / fig["in_pa_rthz"] - 1) > CHECK_REL:
            raise NoiseError(f"{bench} at {corner}: on_pa_rthz / h_abs = {again:.5g} against in_pa_rthz "
                             f"{fig['in_pa_rthz']:.5g}")
    return fig


def bench_figures(text, bench, corner):
    """The checked figures of one point's line of signoff sim."""
    return check_figures(crossings.parse_sim(text, bench, corner), bench, corner)


def measure(config, corners):
    """Both benches at each corner and tune end: {(corner, tune): {bench: figures}}."""
    out = {}
    for bench in ("core_noise", "core_cm"):
        for (corner, tune), fig in core.parse_points(run_sim(config, bench, corners), bench, corners).items():
            out.setdefault((corner, tune), {})[bench] = check_figures(fig, bench, corner)
    return out


# TABLE

def points(spec, config, design):
    out = []
    measured = measure(config, [c.name for c in spec.signoff_corners()])
    for corner in spec.signoff_corners():
        for tune in TUNES:
            meas = measured[(corner.name, tune)]
            out.append({"corner": corner.name, "tune": tune,
                        "noise_model": noise_pa_rthz(spec, corner, design, tune),
                        "noise_bench": meas["core_noise"]["in_pa_rthz"],
                        "cm_model": cm_gain_db(spec, corner, design, tune),
                        "cm_bench": meas["core_cm"]["gain_db"]})
    return out


def _number(row, key):
    v = row.get(key) if isinstance(row, dict) else None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise NoiseError(f"point {row!r}: {key} is not a finite number")
    return float(v)


def table(rows, command):
    """Markdown of model beside bench at each point, the points where the
    two differ by more than RATIO_FLAG listed under it, and the rows'
    verdicts on the bench's figures."""
    if not rows:
        raise NoiseError("no points to tabulate")
    lines = [f"Made by `{command}` ({datetime.date.today().isoformat()}), core_noise and core_cm on the "
             "extracted netlist, the model from the device tables.", "",
             "| corner | tune | noise pA/rtHz model / bench | model / bench | cm gain dB model / bench | "
             "model / bench |", "|---|---|---|---|---|---|"]
    flags, misses = [], []
    for r in rows:
        nm, nb = _number(r, "noise_model"), _number(r, "noise_bench")
        cm, cb = _number(r, "cm_model"), _number(r, "cm_bench")
        if nm <= 0 or nb <= 0:
            raise NoiseError(f"point {r!r}: noise must be above 0")
        where = f"{r['corner']}, tune {r['tune']}"
        noise_ratio, cm_ratio = nm / nb, 10 ** ((cm - cb) / 20)
        lines.append(f"| {r['corner']} | {r['tune']} | {nm:.3f} / {nb:.3f} | {noise_ratio:.3f} | "
                     f"{cm:.2f} / {cb:.2f} | {cm_ratio:.3f} |")
        for what, ratio in (("noise", noise_ratio), ("cm gain", cm_ratio)):
            if not 1 / RATIO_FLAG <= ratio <= RATIO_FLAG:
                flags.append(f"- {where}: {what} model / bench {ratio:.3f}")
        if nb > NOISE_MAX_PA_RTHZ:
            misses.append(f"- {where}: core_noise {nb:.3f} pA/rtHz, over {NOISE_MAX_PA_RTHZ:g}")
        if cb > CM_MAX_DB:
            misses.append(f"- {where}: core_cm {cb:.2f} dB, over {CM_MAX_DB:g}")
    lines += ["", f"Points where model and bench differ by more than {RATIO_FLAG}x:", ""]
    lines += flags or ["- none"]
    lines += ["", f"Bench figures past the rows' bounds ({NOISE_MAX_PA_RTHZ:g} pA/rtHz, {CM_MAX_DB:g} dB):", ""]
    lines += misses or ["- none"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m batlad corenoise",
                                 description="the filter model's input noise and common-mode gain beside "
                                             "core_noise and core_cm on the extracted core")
    ap.add_argument("spec")
    ap.add_argument("config")
    ap.add_argument("--design", default=None)
    ap.add_argument("--out", default=str(BUILD / "noise_cm.md"))
    args = ap.parse_args(argv)
    try:
        spec = specfile.load(args.spec)
        design = design_mod.load(args.design) if args.design else design_mod.load()
        text = table(points(spec, args.config, design),
                     f"python3 -m batlad corenoise {args.spec} {args.config}")
    except (NoiseError, core.CoreError, specfile.SpecError, design_mod.DesignError, filtermodel.ModelError,
            models.ModelError, tables.TableError, crossings.CrossingError) as e:
        print(f"batlad corenoise: {e}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
