import re
import sys
from pathlib import Path

from . import circuits
from .design import ROOT
from .netlist import _um

BENCH = ROOT / "benches" / "int_cm.sp"
VERSION = "v {xschem version=3.4.7 file_version=1.2\n* %s\n}\nG {}\nK {%s}\nV {}\nS {}\nE {}"
GENERATED = "written by python3 -m batlad.xschem from design/lpf3.json{}; do not edit."

PITCH_X = 240         # column spacing of the schematic
PITCH_Y = 160         # row spacing of the schematic
STUB = 20             # wire from a device pin to its net label

# pins of the kit's symbols, unflipped
MOS_PINS = {"n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
            "p": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}}
CAP_PINS = {"plus": (0, -30), "minus": (0, 30)}


class XschemError(ValueError):
    pass


def _attr(value):
    # braces and quotes are escaped inside an xschem property block
    text = str(value).replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")
    if re.search(r"[\s\"=]", text) or not text:
        return '"' + text.replace('"', '\\"') + '"'
    return text


def _si(x_um):
    # MIM sizes go in plain numbers: the kit's symbol computes its capacitance
    # text from them and shows the bare formula for 20u
    return f"{x_um:.4g}e-6"


def _props(**kv):
    return " ".join(f"{k}={_attr(v)}" for k, v in kv.items())


class Sheet:
    """Lines of one schematic, with unique names for labels and pins."""

    def __init__(self, title, kind=""):
        self.lines = [VERSION % (title, kind)]
        self.count = {}

    def name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def inst(self, sym, x, y, flip=0, rot=0, **props):
        self.lines.append(f"C {{{sym}}} {x:g} {y:g} {rot} {flip} {{{_props(**props)}}}")

    def wire(self, points, net):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1:g} {y1:g} {x2:g} {y2:g} {{lab={_attr(net)}}}")

    def label(self, x, y, net, text_right):
        self.inst("devices/lab_pin.sym", x, y, flip=int(text_right),
                  name=self.name("l"), sig_type="std_logic", lab=net)

    def text(self, words, x, y, size=0.4):
        self.lines.append(f"T {{{words}}} {x:g} {y:g} 0 0 {size} {size} {{}}")

    def stub(self, x, y, px, py, flip, net):
        """Short wire from a pin at (px, py) of an instance at (x, y), and the
        net label at its end. Gates leave sideways, bulks by a dog-leg that
        clears the symbol's size texts, the rest up or down."""
        sx = -1 if flip else 1
        at = (x + sx * px, y + py)
        if py == 0 and px < 0:
            path = [at, (at[0] - sx * STUB, at[1])]
            right = bool(flip)
        elif py == 0:
            path = [at, (at[0] + sx * 10, at[1]), (at[0] + sx * 10, at[1] + 60)]
            right = not flip
        else:
            path = [at, (at[0], at[1] + (STUB if py > 0 else -STUB))]
            right = bool(flip)
        self.wire(path, net)
        self.label(*path[-1], net, right)

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")


# PLACEMENT

def _half(name):
    m = re.search(r"([PN])\d*$", name)
    return m.group(1) if m else ""


def _stacks(devs):
    """Columns of the schematic, each listed from the bottom up.

    A column starts at an NMOS whose source is its bulk, climbs through the
    NMOS whose source is the drain below, and ends at a PMOS that shares the
    top drain. A device left over stands in a column of its own."""
    used = set()
    cols = []
    for m in devs:
        if m.kind != "n" or m.s != m.b:
            continue
        col = [m]
        used.add(m.name)
        while True:
            up = next((c for c in devs if c.kind == "n" and c.name not in used
                       and c.s == col[-1].d and c.s != c.b), None)
            if up is None:
                break
            col.append(up)
            used.add(up.name)
        top = next((p for p in devs if p.kind == "p" and p.name not in used
                    and p.d == col[-1].d), None)
        if top is not None:
            col.append(top)
            used.add(top.name)
        cols.append(col)
    cols += [[m] for m in devs if m.name not in used]
    return cols


def _level(col, m, nmos_rows):
    return nmos_rows if m.kind == "p" else col.index(m)


# SCHEMATIC

def schematic(ports, devs, caps):
    """integ.sch: PMOS on top, cascodes, main devices at the bottom; the P
    half on the left, the N half mirrored on the right, bias in the middle."""
    sh = Sheet("integ: " + GENERATED.format(""))
    cols = _stacks(devs)
    nmos_rows = max(sum(1 for m in c if m.kind == "n") for c in cols)
    halves = {"P": [], "": [], "N": []}
    for c in cols:
        halves[_half(c[0].name)].append(c)
    capcols = {h: [c for c in caps if _half(c.name) == h] for h in halves}

    # column positions
    left = [("cap", c) for c in capcols["P"]] + [("mos", c) for c in halves["P"]]
    middle = [("cap", c) for c in capcols[""]] + [("mos", c) for c in halves[""]]
    right = [("mos", c) for c in halves["N"]][::-1] + [("cap", c) for c in capcols["N"]][::-1]
    order = [(k, c, 0) for k, c in left + middle] + [(k, c, 1) for k, c in right]

    # devices and their labels
    for i, (what, item, flip) in enumerate(order):
        x = i * PITCH_X
        if what == "cap":
            y = 0
            sh.inst("sg13g2_pr/cap_cmim.sym", x, y, flip=flip, name=item.name,
                    model="cap_cmim", w=_si(item.w_um), l=_si(item.l_um), m=1, spiceprefix="X")
            for pin, net in (("plus", item.plus), ("minus", item.minus)):
                sh.stub(x, y, *CAP_PINS[pin], flip, net)
            continue
        for m in item:
            y = -PITCH_Y * _level(item, m, nmos_rows)
            sh.inst(f"sg13g2_pr/{m.model}.sym", x, y, flip=flip, name=m.name,
                    l=_um(m.l_um), w=_um(m.w_um * m.nf), ng=m.nf, m=1, model=m.model,
                    spiceprefix="X")
            for pin in "dgsb":
                sh.stub(x, y, *MOS_PINS[m.kind][pin], flip, getattr(m, pin))

    # ports, in the cell's order
    px = -PITCH_X
    for j, port in enumerate(ports):
        sym = {"in": "ipin", "out": "opin", "inout": "iopin"}[_direction(port)]
        sh.inst(f"devices/{sym}.sym", px, -PITCH_Y * nmos_rows + 40 * j,
                name=sh.name("p"), lab=port)
    sh.text("integ", px - 40, -PITCH_Y * nmos_rows - 120)
    return sh


# SYMBOL

def _direction(port):
    if port in ("VDD", "VSS"):
        return "inout"
    return "out" if port.startswith("OUT") else "in"


def _side(port):
    if port == "VDD":
        return "top"
    if port == "VSS":
        return "bottom"
    return "right" if port.startswith("OUT") else "left"


def _spread(n, step=40):
    return [(i - (n - 1) / 2) * step for i in range(n)]


def pin_places(ports):
    """End point of each pin of the integ symbol, and the way it points."""
    sides = {s: [p for p in ports if _side(p) == s] for s in ("left", "right", "top", "bottom")}
    half_h = 20 * max(len(sides["left"]), len(sides["right"]), 2) + 20
    half_w = 80
    places = {}
    for s, names in sides.items():
        for p, off in zip(names, _spread(len(names))):
            places[p] = {"left": (-half_w - 20, off, -1, 0), "right": (half_w + 20, off, 1, 0),
                         "top": (off, -half_h - 20, 0, -1), "bottom": (off, half_h + 20, 0, 1)}[s]
    return places, half_w, half_h


def symbol(ports):
    kind = 'type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n'
    lines = [VERSION % ("integ symbol: " + GENERATED.format(""), kind)]
    places, w, h = pin_places(ports)
    lines += [f"L 4 {-w} {-h} {w} {-h} {{}}", f"L 4 {w} {-h} {w} {h} {{}}",
              f"L 4 {w} {h} {-w} {h} {{}}", f"L 4 {-w} {h} {-w} {-h} {{}}"]

    # pins in port order, which is the order of the subcircuit call
    for p in ports:
        x, y, dx, dy = places[p]
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                     f"{{name={p} dir={_direction(p)}}}")
        lines.append(f"L 4 {x:g} {y:g} {x - 20 * dx:g} {y - 20 * dy:g} {{}}")
        if dx:
            tx, flip = x - 25 * dx, int(dx > 0)
            lines.append(f"T {{{p}}} {tx:g} {y - 6:g} 0 {flip} 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{p}}} {x + 4:g} {y - 20 * dy - (16 if dy > 0 else -4):g} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-w + 10} {-h + 6} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {w + 4} {-h - 24} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


# TESTBENCH

def _bench_parts(text):
    """Elements of a plain ngspice deck, and its other dot lines with the
    .control block, as the testbench's code block."""
    elems, code, in_control = [], [], False
    for line in text.splitlines()[1:]:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".control"):
            in_control = True
        if in_control or (low.startswith(".") and low != ".end"):
            code.append(s)
            if low.startswith(".endc"):
                in_control = False
            continue
        if low == ".end":
            continue
        elems.append(s.split())
    if in_control:
        raise XschemError("bench: .control without .endc")
    return elems, code


def testbench(ports, bench_text, bench_name):
    sh = Sheet(f"{bench_name}_tb: " + GENERATED.format(f" and benches/{bench_name}.sp"))
    elems, code = _bench_parts(bench_text)
    places, _, h = pin_places(ports)
    x = 0
    for e in elems:
        kind = e[0][0].upper()

        # the cell under test
        if kind == "X":
            cell, nets = e[-1], e[1:-1]
            if cell != "integ":
                raise XschemError(f"bench: no symbol for cell {cell}")
            if len(nets) != len(ports):
                raise XschemError(f"bench: {e[0]} has {len(nets)} nets, integ has {len(ports)} ports")
            sh.inst("integ.sym", 0, 0, name=e[0])
            for p, net in zip(ports, nets):
                px, py, dx, dy = places[p]
                end = (px + STUB * dx, py + STUB * dy)
                sh.wire([(px, py), end], net)
                sh.label(*end, net, dx > 0)
            continue

        # sources
        if kind not in "VI" or len(e) < 4:
            raise XschemError(f"bench: no symbol for element line: {' '.join(e)}")
        sym = "devices/vsource.sym" if kind == "V" else "devices/isource.sym"
        sx, sy = -360 + x, h + 200
        x += 160
        extra = {"savecurrent": "false"} if kind == "V" else {}
        sh.inst(sym, sx, sy, name=e[0], value=" ".join(e[3:]), **extra)
        for (px, py), net in (((0, -30), e[1]), ((0, 30), e[2])):
            sh.stub(sx, sy, px, py, 0, net)

    # bench parameters and control block
    if not code:
        raise XschemError("bench: no .control block")
    sh.inst("devices/code_shown.sym", max(x - 280, 360), -h - 40, name="BENCH", only_toplevel="false",
            value="\n".join(code))
    sh.text(f"{bench_name} testbench", -360, -h - 120)
    return sh


# ALL VIEWS

def write_all(outdir="xschem", design=None, bench=BENCH):
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    ports, devs, caps = circuits.integ(design)
    bench = Path(bench)
    try:
        bench_text = bench.read_text()
    except OSError as e:
        raise XschemError(f"cannot read {bench}: {e}") from e
    paths = [out / "integ.sch", out / "integ.sym", out / f"{bench.stem}_tb.sch"]
    schematic(ports, devs, caps).write(paths[0])
    paths[1].write_text(symbol(ports))
    testbench(ports, bench_text, bench.stem).write(paths[2])
    return paths


if __name__ == "__main__":
    for p in write_all(*(sys.argv[1:2])):
        print(p)
