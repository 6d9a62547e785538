import argparse
import csv
import datetime
import itertools
import math
import os
import re
import shutil
import statistics
import sys
import tomllib
from pathlib import Path

from . import core

CELL = "lpf3_core"
OUT = Path("build/mc")
HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
COUNT = re.compile(r"[0-9]+")

# Statistics of a row's samples, each giving the values that signoff judges
STATISTICS = {
    "mean": lambda mean, sigma: [mean],
    "sigma": lambda mean, sigma: [sigma],
    "sigma/mean": lambda mean, sigma: [sigma / abs(mean) if mean else math.inf],
    "3sigma": lambda mean, sigma: [mean - 3 * sigma, mean + 3 * sigma],
}
JUDGED = {"mean": ["mean"], "sigma": ["sigma"], "sigma/mean": ["sigma over mean"],
          "3sigma": ["mean - 3 sigma", "mean + 3 sigma"]}

# signoff sim's line of a row: worst value, limits, where, and its spread
# when it judged more than one value
ROW_LINE = re.compile(r"row (\S+), (met|missed)( on the schematic)?: (\S+?)(?: (.*?))? \(([^)]*)\) at (.+?)"
                      r"(?:; (\d+) values from (\S+) to (\S+?)(?:, (\d+) outside)?)?")


class McError(RuntimeError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise McError(message)


# COMMAND LINE

def sample_count(text):
    """N of the command line: a whole number, 1 or more."""
    if text is None or not text.strip():
        raise McError("N is missing: give the number of samples, as in make mc N=300")
    if not COUNT.fullmatch(text) or int(text) < 1:
        raise McError(f"N must be a whole number of samples, 1 or more, not {text!r}")
    return int(text)


def core_count(text):
    if text is None:
        text = os.environ.get("BATLAD_JOBS", str(len(os.sched_getaffinity(0))))
    if not COUNT.fullmatch(text) or int(text) < 1:
        raise McError(f"the core count must be a whole number, 1 or more, not {text!r}")
    return int(text)


# CONFIGURATION

def load_config(path, parents=()):
    """[[spec]], [[corner]] and [[bench]] entries of a sign-off configuration
    and the files it includes, the included ones first, and its name."""
    path = Path(path)
    if path.resolve() in parents:
        raise McError(f"{path} includes itself")
    try:
        config = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        raise McError(f"{path}: {e}") from None
    out = {"name": config.get("name", path.stem), "spec": [], "corner": [], "bench": []}
    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        part = load_config(other, (*parents, path.resolve()))
        for key in ("spec", "corner", "bench"):
            out[key] += part[key]
    for key in ("spec", "corner", "bench"):
        out[key] += config.get(key, [])
    return out


def typical(corners):
    """The corner that a row with samples and no corners runs at, as in
    signoff: typical process, resistors, capacitors and bipolars."""
    for c in corners:
        if c.get("process") == "tt" and all(c.get(k, "typ") == "typ" for k in ("res", "cap", "hbt")):
            return c["name"]
    raise McError("the configuration has no typical corner (process tt, the rest typ)")


def select(config):
    """The core's rows with samples, and the other rows with samples, each
    with the reason it is not run."""
    benches = {b.get("name") for b in config["bench"]}
    chosen, skipped = [], []
    for row in config["spec"]:
        if "samples" not in row:
            continue
        name, figure = row.get("name", "?"), row.get("figure", "")
        bench, _, quantity = figure.rpartition(".")
        if row.get("cell") != CELL:
            reason = f"row of cell {row['cell']}" if "cell" in row else f"row of the whole block {config['name']}"
            reason += f", not of {CELL}"
            if bench not in benches:
                reason += f", and bench {bench or '?'} is not in the configuration"
            skipped.append((row, reason))
            continue
        if not bench or not quantity:
            raise McError(f"row {name}: its figure {figure!r} is not BENCH.NAME")
        if bench not in benches:
            raise McError(f"row {name}: there is no [[bench]] {bench} in the configuration")
        if row.get("min") is None and row.get("max") is None:
            raise McError(f"row {name} has neither min nor max")
        if row.get("statistic", "worst") not in ("worst", *STATISTICS):
            raise McError(f"row {name}: unknown statistic {row['statistic']!r}")
        chosen.append(row)
    if not chosen:
        raise McError(f"no row with samples and cell = {CELL!r} in the configuration")
    return chosen, skipped


def points(row, corners):
    """(corner, ((name, value), ...)) of a row: each of its corners, or the
    typical one, by every combination of its at values."""
    names = {c["name"] for c in corners}
    chosen = row.get("corners") or [typical(corners)]
    unknown = [c for c in chosen if c not in names]
    if unknown:
        raise McError(f"row {row['name']}: no corner {', '.join(unknown)} in the configuration")
    at = {str(k).lower(): v if isinstance(v, list) else [v] for k, v in sorted(row.get("at", {}).items())}
    return [(c, tuple(zip(at, values))) for c in dict.fromkeys(chosen) for values in itertools.product(*at.values())]


def plan(rows, corners):
    """{(bench, corner, at): [rows]}. Rows sharing a bench, corner and at
    point share one run."""
    runs = {}
    for row in rows:
        bench = row["figure"].rpartition(".")[0]
        for corner, at in points(row, corners):
            runs.setdefault((bench, corner, at), []).append(row)
    return runs


# SIGNOFF SIM

def where_label(corner, at):
    """The point as signoff writes it: --at numbers come back as floats."""
    words = [f"{k}={float(str(v)) if NUMBER.fullmatch(str(v)) else v}" for k, v in at]
    return " ".join([corner, *words])


def run_name(bench, corner, at):
    return re.sub(r"[^\w.+-]", "_", "_".join([bench, corner, *(f"{k}_{v}" for k, v in at)]))


def sim_command(config, bench, corner, at, count, folder, cores):
    cmd = ["signoff", "sim", str(config), bench, "--corner", corner]
    for k, v in at:
        cmd += ["--at", f"{k}={v}"]
    return cmd + ["--samples", str(count), "--out", str(folder), "-j", str(cores)]


def simulate(cmd, folder):
    """signoff sim's output; it is kept as sim.txt in the run folder."""
    # Empty the folder first: signoff empties it only once it has started,
    # and an earlier run's values must never be read as this one's.
    if folder.exists():
        shutil.rmtree(folder)
    print("$ " + " ".join(cmd), flush=True)
    try:
        text = core.signoff_sim(cmd)
    except core.CoreError as e:
        raise McError(str(e)) from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.txt").write_text(text)
    return text


# VALUES OF A RUN

def number(text, where):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise McError(f"{where}: not a number: {text!r}")
    return float(text)


def read_values(path):
    """Lines of signoff sim's spec/values.csv as (line number, fields)."""
    if not path.is_file():
        raise McError(f"{path}: no values file, so signoff sim left no values")
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as e:
        raise McError(f"{path}: {e}") from None
    if not lines or lines[0] != HEADER:
        raise McError(f"{path}: the first line is not {','.join(HEADER)}")
    for n, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise McError(f"{path} line {n}: {len(fields)} fields, not {len(HEADER)}")
    return list(enumerate(lines[1:], 2))


def own_lines(lines, path, row):
    """A row's lines, each on the extracted netlist and in the row's unit."""
    out = []
    for n, (name, where, value, unit, netlist) in lines:
        if name != row["name"]:
            continue
        if netlist != "layout":
            raise McError(f"{path} line {n}: row {name} ran on the {netlist} netlist, not the extracted one")
        if unit != row.get("unit", ""):
            raise McError(f"{path} line {n}: row {name} is in {unit!r}, not {row.get('unit', '')!r}")
        out.append((n, where, value))
    return out


def check_count(found, count, what):
    missing = [k for k in range(1, count + 1) if k not in found]
    extra = sorted(k for k in found if k > count)
    if missing:
        raise McError(f"{what}: {len(found)} samples of {count}, sample {missing[0]} is missing")
    if extra:
        raise McError(f"{what}: sample {extra[0]} beyond the {count} asked for")


def samples_from_values(lines, path, row, label, count):
    """The row's value of each sample at a point, in sample order."""
    found = {}
    pattern = re.compile(re.escape(label) + r" sample ([0-9]+)")
    for n, where, value in own_lines(lines, path, row):
        m = pattern.fullmatch(where)
        if not m:
            raise McError(f"{path} line {n}: row {row['name']} at {where!r}, not a sample at {label}")
        k = int(m.group(1))
        if k in found:
            raise McError(f"{path} line {n}: row {row['name']} has sample {k} twice")
        found[k] = number(value, f"{path} line {n}: row {row['name']} sample {k}")
    check_count(found, count, f"{path}: row {row['name']} at {label}")
    return [found[k] for k in range(1, count + 1)]


def samples_from_logs(folder, row, label, count):
    """For a row with a statistic, values.csv holds the statistic only, so
    each sample is read from its run's log (the deck's 'name = value')."""
    quantity = row["figure"].rpartition(".")[2]
    line = re.compile(rf"\s*{re.escape(quantity)}\s*=\s*(\S*)", re.I)
    out = []
    for k in range(1, count + 1):
        log = folder / re.sub(r"[^\w.+-]", "_", f"{label} sample {k}") / "run.log"
        if not log.is_file():
            raise McError(f"{log}: missing, so row {row['name']} at {label} has {k - 1} samples of {count}")
        printed = {m.group(1) for m in map(line.match, log.read_text(errors="replace").splitlines()) if m}
        if not printed:
            raise McError(f"{log}: no line '{quantity} = value'")
        if len(printed) > 1:
            raise McError(f"{log}: {quantity} printed with {len(printed)} values, not one")
        out.append(number(printed.pop(), f"{log}: {quantity}"))
    return out


def statistic_from_values(lines, path, row, label, count):
    """The values that signoff judged for a row with a statistic."""
    where = f"{label}, {row['statistic']} of {count} samples"
    found = []
    for n, got, value in own_lines(lines, path, row):
        if got != where:
            raise McError(f"{path} line {n}: row {row['name']} at {got!r}, not {where!r}")
        found.append(number(value, f"{path} line {n}: row {row['name']}"))
    if not found:
        raise McError(f"{path}: no line of row {row['name']} at {where!r}")
    return found


# STATISTICS

def margin(row, value):
    """How far a value lies inside the nearer bound, negative outside."""
    return min(sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if row.get(key) is not None)


def summarise(row, samples):
    # The worst sample is the one of least margin: the least for a min row,
    # the greatest for a max row, and for a min-and-max row the one farthest
    # outside a bound or, with all inside, nearest to one. A tie goes to the
    # first sample, as in signoff.
    worst = min(range(len(samples)), key=lambda i: margin(row, samples[i]))
    out = {"count": len(samples), "samples": samples, "mean": statistics.fmean(samples),
           "sigma": statistics.stdev(samples), "worst": samples[worst], "worst_sample": worst + 1,
           "outside": sum(margin(row, v) < 0 for v in samples)}
    statistic = row.get("statistic", "worst")
    if statistic == "worst":
        out["met"] = out["outside"] == 0
        return out

    # Judged as signoff does: the statistic's values against the bounds
    found = STATISTICS[statistic](out["mean"], out["sigma"])
    judged = min(found, key=lambda v: margin(row, v))
    out.update(statistic=statistic, values=found, judged=judged,
               met=math.isfinite(judged) and margin(row, judged) >= 0)
    return out


# AGAINST SIGNOFF'S OWN LINES

def check_signoff(stdout, row, bench, label, summary):
    """The worst value, count and outside count against signoff sim's row
    line, and min, max and sigma against its mismatch line."""
    name = row["name"]
    lines = [ln for ln in stdout.splitlines() if ln.startswith(f"row {name}, ")]
    if len(lines) != 1:
        raise McError(f"signoff sim printed {len(lines)} lines of row {name}, not one")
    m = ROW_LINE.fullmatch(lines[0])
    if not m:
        raise McError(f"unparsed row line of signoff sim: {lines[0]!r}")
    if m.group(3):
        raise McError(f"row {name} ran on the schematic: {lines[0]!r}")
    if "statistic" in summary:
        numbers, where = summary["values"], f"{label}, {summary['statistic']} of {summary['count']} samples"
        value = summary["judged"]
    else:
        numbers, where = summary["samples"], f"{label} sample {summary['worst_sample']}"
        value = summary["worst"]
    outside = sum(margin(row, v) < 0 for v in numbers)
    want = {"status": "met" if summary["met"] else "missed", "value": f"{value:.7g}", "unit": row.get("unit") or None,
            "limits": limits(row), "where": where}
    got = dict(zip(want, m.group(2, 4, 5, 6, 7)))
    if len(numbers) > 1:
        want |= {"count": str(len(numbers)), "least": f"{min(numbers):.5g}", "greatest": f"{max(numbers):.5g}",
                 "outside": str(outside) if outside else None}
        got |= dict(zip(("count", "least", "greatest", "outside"), m.group(8, 9, 10, 11)))
    differ = [f"{k} {got[k]} against {want[k]}" for k in want if got[k] != want[k]]
    if differ:
        raise McError(f"row {name} at {label}: signoff's row line differs from the samples read "
                      f"({', '.join(differ)}): {lines[0]!r}")

    head = f"{bench} {label} mismatch: "
    lines = [ln for ln in stdout.splitlines() if ln.startswith(head)]
    if len(lines) != 1:
        raise McError(f"signoff sim printed {len(lines)} mismatch lines of {bench} at {label}, not one")
    quantity = row["figure"].rpartition(".")[2].lower()
    items = [i for i in lines[0][len(head):].split(", ") if i.startswith(f"{quantity}=")]
    spread = re.fullmatch(rf"{re.escape(quantity)}=(\S+?)\.\.(\S+?)\(sigma (\S+)\)", items[0]) if len(items) == 1 else None
    if not spread:
        raise McError(f"no spread of {quantity} in signoff sim's mismatch line: {lines[0]!r}")
    samples = summary["samples"]
    want = (f"{min(samples):.5g}", f"{max(samples):.5g}", f"{summary['sigma']:.3g}")
    if spread.groups() != want:
        raise McError(f"row {name} at {label}: signoff's {items[0]} differs from the samples read "
                      f"({want[0]}..{want[1]}, sigma {want[2]})")


def read_run(folder, stdout, row, corner, at, count):
    bench = row["figure"].rpartition(".")[0]
    label = where_label(corner, at)
    path = folder / "spec" / "values.csv"
    lines = read_values(path)
    if row.get("statistic", "worst") == "worst":
        summary = summarise(row, samples_from_values(lines, path, row, label, count))
    else:
        summary = summarise(row, samples_from_logs(folder / "spec" / bench, row, label, count))
        judged = statistic_from_values(lines, path, row, label, count)
        if len(judged) != len(summary["values"]) or not all(
                math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15) for a, b in zip(judged, summary["values"])):
            raise McError(f"row {row['name']} at {label}: signoff's {row['statistic']} {judged} differs from "
                          f"{summary['values']} of the samples read")
    check_signoff(stdout, row, bench, label, summary)
    return summary


# REPORT

def limits(row):
    return ", ".join(f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max"))
                     if row.get(key) is not None)


def verdict(summary):
    if "statistic" not in summary:
        return "met" if summary["met"] else "missed"
    values = ", ".join(f"{word} = {v:.5g}" for word, v in zip(JUDGED[summary["statistic"]], summary["values"]))
    return f"{summary['statistic']}: {values}, {'met' if summary['met'] else 'missed'} as signoff judges it"


def report(results, skipped, command, runs, date):
    lines = [f"Made by `{command}` on {date}.", "",
             f"The rows with samples on {CELL}, each run at its own corners and at each of its at points, "
             "on the extracted netlist. "
             "Worst is the least sample of a min row, the greatest of a max row, and for a min-and-max row "
             "the sample farthest outside a bound or nearest to one. Outside counts the samples past a bound. "
             "A row with a statistic is judged on the statistic against the bounds, as signoff does.",
             "", "| row | corner | at | samples | mean | sigma | worst (sample) | unit | limits | outside | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row, corner, at, s in results:
        where = " ".join(f"{k}={v}" for k, v in at) or "-"
        lines.append(f"| {row['name']} | {corner} | {where} | {s['count']} | {s['mean']:.5g} | {s['sigma']:.4g} | "
                     f"{s['worst']:.5g} ({s['worst_sample']}) | {row.get('unit', '')} | {limits(row)} | "
                     f"{s['outside']} | {verdict(s)} |")
    lines += ["", "## Rows not run", ""]
    if skipped:
        lines += ["| row | figure | reason |", "|---|---|---|"]
        lines += [f"| {row.get('name', '?')} | {row.get('figure', '')} | {reason} |" for row, reason in skipped]
    else:
        lines.append("Every row with samples was run.")
    lines += ["", "## Runs", "", "| run | command |", "|---|---|"]
    lines += [f"| {name} | `{' '.join(cmd)}` |" for name, cmd in runs]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = Parser(prog="python3 -m batlad mc",
                description=f"the mismatch rows of {CELL} with N fixed-seed samples, on the extracted netlist")
    ap.add_argument("config")
    ap.add_argument("count", nargs="?", metavar="N")
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("-j", dest="cores", metavar="CORES", help="cores of each signoff sim (default BATLAD_JOBS or all)")
    try:
        args = ap.parse_args(argv)
        count = sample_count(args.count)
        if count < 2:
            raise McError(f"N = {count}: signoff sim draws 2 samples or more, and a sigma needs two")
        cores = core_count(args.cores)
        config = load_config(args.config)
        rows, skipped = select(config)
        runs = plan(rows, config["corner"])
        out = Path(args.out)

        # RUNS
        (out / "report.md").unlink(missing_ok=True)
        summaries, commands = {}, []
        for (bench, corner, at), members in runs.items():
            folder = out / run_name(bench, corner, at)
            cmd = sim_command(args.config, bench, corner, at, count, folder, cores)
            stdout = simulate(cmd, folder)
            commands.append((folder.name, cmd))
            for row in members:
                summaries[row["name"], corner, at] = read_run(folder, stdout, row, corner, at, count)

        # REPORT
        results = [(row, corner, at, summaries[row["name"], corner, at])
                   for row in rows for corner, at in points(row, config["corner"])]
        command = f"python3 -m batlad mc {args.config} {count} -j {cores}"
        if out != OUT:
            command += f" --out {out}"
        text = report(results, skipped, command, commands, datetime.date.today().isoformat())
        out.mkdir(parents=True, exist_ok=True)
        (out / "report.md").write_text(text)
    except McError as e:
        print(f"batlad mc: {e}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"report: {out / 'report.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
