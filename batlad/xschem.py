import argparse
import re
import sys
from pathlib import Path

from . import circuits
from . import design as design_mod
from .design import ROOT
from .netlist import _um

BENCH = ROOT / "benches" / "int_cm.sp"
VERSION = "v {xschem version=3.4.7 file_version=1.2\n* %s\n}\nG {}\nK {%s}\nV {}\nS {}\nE {}"
GENERATED = "written by python3 -m batlad.xschem from {}; do not edit."
DEFAULT_SOURCE = "design/lpf3.json"

PITCH_X = 240         # column spacing of the schematic
PITCH_Y = 200         # row spacing of the schematic
GROUP_GAP = 120       # more space between a half and the bias columns
STUB = 20             # wire from a device pin to its net label
RAIL_GAP = 70         # from a rail device's source pin to its rail
CAP_LEAD = 40         # from cint's top plate to the wire to the integrating node
RAILS = {"p": "VDD", "n": "VSS"}

# pins of the kit's symbols, unflipped and unrotated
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
# A stack is a chain of devices of one kind drawn from its rail: PMOS hang
# from VDD at the top of the sheet, NMOS stand on VSS at the bottom. A column
# holds a PMOS stack over an NMOS stack whose last drains are one net, the
# node between them (OUTP, INP, VB); in the PMOS form the signal path is the
# upper stack, in the NMOS form the lower one, so one drawing serves both.

def _chains(devs):
    """Stacks of devices, each listed from its rail: a device whose source
    is its bulk, then each device of its kind whose source is the drain
    before. A device left over is a stack of its own."""
    used, chains = set(), []
    for m in devs:
        if m.s != m.b or m.name in used:
            continue
        chain = [m]
        used.add(m.name)
        while True:
            up = next((c for c in devs if c.kind == m.kind and c.name not in used
                       and c.s == chain[-1].d and c.s != c.b), None)
            if up is None:
                break
            chain.append(up)
            used.add(up.name)
        chains.append(chain)
    return chains + [[m] for m in devs if m.name not in used]


# columns of one half, from cint inwards: the main device, the feedback copy,
# the output copies; stacks of other devices after them
_HALF_ORDER = {"mm": 0, "mf": 1, "mo": 2}


def _rank(chain):
    m = re.match(r"^(m[mfo])[PN](\d*)$", chain[0].name)
    if not m:
        return (len(_HALF_ORDER), 0)
    return (_HALF_ORDER[m.group(1)], int(m.group(2) or 0))


def _columns(devs):
    """Columns (PMOS stack or None, NMOS stack or None) of each half, 'P',
    '' (the bias lines) and 'N', in drawing order from the left: the N half
    is the P half's mirror image."""
    chains = _chains(devs)
    groups = {"P": [], "": [], "N": []}
    for h in groups:
        own = [c for c in chains if circuits.half(c[0].name) == h]
        if h:
            own = sorted(own, key=_rank)
        used = set()
        for c in own:
            if id(c) in used:
                continue
            used.add(id(c))
            mate = None
            if c[0].s == c[0].b:
                mate = next((o for o in own if id(o) not in used and o[0].kind != c[0].kind
                             and o[0].s == o[0].b and o[-1].d == c[-1].d), None)
            if mate is not None:
                used.add(id(mate))
            pair = (c, mate) if c[0].kind == "p" else (mate, c)
            groups[h].append(pair)
    groups["N"].reverse()
    return groups


# SCHEMATIC

def _caption(devs):
    """The form drawn, from the main device's kind."""
    main = next((m for m in devs if m.name.startswith("mm")), None)
    if main is None:
        return ""
    sig = main.kind
    bias = "n" if sig == "p" else "p"
    names = {"p": "PMOS", "n": "NMOS"}
    return (f"signal path in {names[sig]} from {RAILS[sig]} (mm, mc, mf, mfc, mo, moc), "
            f"bias in {names[bias]} from {RAILS[bias]}; cint to {RAILS[sig]}")


class _Drawing:
    """Places the columns of integ.sch and draws them."""

    def __init__(self, sh, groups):
        self.sh = sh
        self.top = max((len(t) for g in groups.values() for t, _ in g if t), default=0)
        self.bottom = max((len(b) for g in groups.values() for _, b in g if b), default=0)
        self.rows = self.top + self.bottom
        self.y_top = -30 - RAIL_GAP
        self.y_bottom = (self.rows - 1) * PITCH_Y + 30 + RAIL_GAP
        # the line of the nodes between the upper and the lower stacks
        self.y_node = (self.top - 0.5) * PITCH_Y
        self.drops = {"VDD": [], "VSS": []}

    def row_y(self, kind, i):
        """Height of the i-th device of a stack, counted from its rail."""
        return i * PITCH_Y if kind == "p" else (self.rows - 1 - i) * PITCH_Y

    def device(self, m, x, y, flip):
        self.sh.inst(f"sg13g2_pr/{m.model}.sym", x, y, flip=flip, name=m.name,
                     l=_um(m.l_um), w=_um(m.w_um * m.nf), ng=m.nf, m=1, model=m.model,
                     spiceprefix="X")
        for pin in "gb":
            self.sh.stub(x, y, *MOS_PINS[m.kind][pin], flip, getattr(m, pin))

    def link(self, x, y1, y2, net, flip, label_at=None):
        """A vertical wire between two pins of a column, split where its
        label sits; the label's text on the side away from the gates."""
        ym = (y1 + y2) / 2 if label_at is None else label_at
        self.sh.wire([(x, y1), (x, ym)], net)
        self.sh.wire([(x, ym), (x, y2)], net)
        self.sh.label(x, ym, net, not flip)

    def to_rail(self, x, y, net):
        rail = self.y_top if net == "VDD" else self.y_bottom
        self.sh.wire([(x, y), (x, rail)], net)
        self.drops[net].append(x)

    def stack(self, chain, x, flip):
        """One stack from its rail: its first source on the rail wire, each
        drain on the next source. Returns the pin of its last drain."""
        sx = -1 if flip else 1
        xs = x + sx * 20
        up = chain[0].kind == "p"          # a PMOS stack hangs from VDD
        away = 30 if up else -30           # from a device's centre to its drain
        for i, m in enumerate(chain):
            y = self.row_y(m.kind, i)
            self.device(m, x, y, flip)
            if i == 0 and m.s == m.b == RAILS[m.kind]:
                self.to_rail(xs, y - away, m.s)
            elif i == 0:
                self.sh.stub(x, y, *MOS_PINS[m.kind]["s"], flip, m.s)
            if i > 0:
                self.link(xs, self.row_y(m.kind, i - 1) + away, y - away, m.s, flip)
        return xs, self.row_y(chain[-1].kind, len(chain) - 1) + away

    def column(self, pair, x, flip):
        """Returns the point of the column's node on the node line."""
        upper, lower = pair
        ends = [self.stack(c, x, flip) for c in (upper, lower) if c]
        net = (upper or lower)[-1].d
        xs = ends[0][0]
        ys = [y for _, y in ends]
        if len(ys) == 2:
            self.link(xs, ys[0], ys[1], net, flip, label_at=self.y_node)
        else:
            self.sh.wire([(xs, ys[0]), (xs, self.y_node)], net)
            self.sh.label(xs, self.y_node, net, not flip)
        return net, (xs, self.y_node)

    def cap(self, c, x, flip, node=None):
        """cint with its bottom plate on its rail wire and its top plate on
        the node of the column beside it, when that is the top plate's net."""
        on_top = c.minus == "VDD"
        rot = 2 if on_top else 0
        sgn = -1 if on_top else 1
        y = self.y_node + sgn * (30 + CAP_LEAD)
        self.sh.inst("sg13g2_pr/cap_cmim.sym", x, y, flip=flip, rot=rot, name=c.name,
                     model="cap_cmim", w=_si(c.w_um), l=_si(c.l_um), m=1, spiceprefix="X")
        plus, minus = (x, y - sgn * 30), (x, y + sgn * 30)
        if c.minus in self.drops:
            self.to_rail(*minus, c.minus)
        else:
            self.sh.wire([minus, (minus[0], minus[1] + sgn * STUB)], c.minus)
            self.sh.label(minus[0], minus[1] + sgn * STUB, c.minus, bool(flip))
        if node is not None and node[0] == c.plus:
            self.sh.wire([plus, (x, self.y_node), node[1]], c.plus)
        else:
            self.sh.wire([plus, (x, plus[1] - sgn * STUB)], c.plus)
            self.sh.label(x, plus[1] - sgn * STUB, c.plus, bool(flip))

    def rails(self, x0):
        """VDD across the top and VSS across the bottom, from the port pins at
        x0, split at every drop so that each drop ends on a wire's end."""
        for net, y in (("VDD", self.y_top), ("VSS", self.y_bottom)):
            xs = sorted(set([x0] + self.drops[net]))
            for a, b in zip(xs, xs[1:]):
                self.sh.wire([(a, y), (b, y)], net)


def schematic(ports, devs, caps, source=DEFAULT_SOURCE):
    """integ.sch: each stack drawn from its rail, PMOS from VDD at the top
    and NMOS from VSS at the bottom, so the signal path starts at the top in
    the PMOS form and at the bottom in the NMOS form; the P half on the left
    with cintP at its outer edge, the N half mirrored on the right, the bias
    lines in the middle."""
    sh = Sheet("integ: " + GENERATED.format(source))
    groups = _columns(devs)
    capcols = {h: [c for c in caps if circuits.half(c.name) == h] for h in groups}
    dr = _Drawing(sh, groups)

    # ports, in the cell's order (the order of the netlist's .subckt line):
    # the rails' pins at the ends of the rails, the others between them
    px = -PITCH_X
    inner = [p for p in ports if p not in ("VDD", "VSS")]
    y_in = dr.y_node - 40 * (len(inner) - 1) / 2
    for p in ports:
        sym = {"in": "ipin", "out": "opin", "inout": "iopin"}[_direction(p)]
        if p == "VDD":
            y = dr.y_top
        elif p == "VSS":
            y = dr.y_bottom
        else:
            y = y_in + 40 * inner.index(p)
        sh.inst(f"devices/{sym}.sym", px, y, flip=int(sym != "ipin"), name=sh.name("p"), lab=p)

    # columns from the left, a gap between the groups
    slots = [("cap", c, 0) for c in capcols["P"]] + [("mos", pair, 0) for pair in groups["P"]]
    slots += [("gap", None, 0)] + [("mos", pair, 0) for pair in groups[""]]
    slots += [("cap", c, 0) for c in capcols[""]] + [("gap", None, 0)]
    slots += [("mos", pair, 1) for pair in groups["N"]] + [("cap", c, 1) for c in capcols["N"]]
    x = 0
    nodes = {}
    placed = []
    for what, item, flip in slots:
        if what == "gap":
            x += GROUP_GAP
            continue
        placed.append((what, item, flip, x))
        if what == "mos":
            nodes[x] = dr.column(item, x, flip)
        x += PITCH_X

    # each cint to the node of the column beside it
    for i, (what, item, flip, cx) in enumerate(placed):
        if what != "cap":
            continue
        j = i - 1 if flip else i + 1
        nb = placed[j] if 0 <= j < len(placed) else None
        node = nodes.get(nb[3]) if nb and nb[0] == "mos" else None
        dr.cap(item, cx, flip, node)

    dr.rails(px)
    sh.text("integ", px - 40, dr.y_top - 140)
    cap = _caption(devs)
    if cap:
        sh.text(cap, px - 40, dr.y_top - 90, size=0.3)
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


def symbol(ports, source=DEFAULT_SOURCE):
    kind = 'type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n'
    lines = [VERSION % ("integ symbol: " + GENERATED.format(source), kind)]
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


def testbench(ports, bench_text, bench_name, source=DEFAULT_SOURCE):
    sh = Sheet(f"{bench_name}_tb: " + GENERATED.format(f"{source} and benches/{bench_name}.sp"))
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

def _source_name(path, entry):
    """The design file as the views' header names it: relative to the
    project when it is inside it, and its entry when that is not integ."""
    p = Path(path).resolve()
    try:
        text = str(p.relative_to(ROOT))
    except ValueError:
        text = str(p)
    return text if entry == "integ" else f"{text}, entry {entry}"


def bench_misfit(ports, bench_text):
    """Why the bench cannot be drawn for this cell, when its call of integ
    has another number of nets than the cell has ports (a cell with two
    output pairs under the one-pair int_cm bench); None when it fits. Other
    faults of the bench are left to testbench()."""
    elems, _ = _bench_parts(bench_text)
    for e in elems:
        if e[0][0].upper() == "X" and e[-1] == "integ" and len(e) - 2 != len(ports):
            return f"the bench calls integ with {len(e) - 2} nets, this integ has {len(ports)} ports"
    return None


def write_all(outdir="xschem", design=None, bench=BENCH, entry="integ", source=None, notes=None):
    """Writes integ.sch, integ.sym and the bench's testbench for one entry of
    a design: design is a design table, a design file's path, or None for
    design/lpf3.json. source names the design in the views' headers (the
    file's path by default). A bench that does not fit the cell's ports is
    not drawn: any testbench of it left in outdir is removed, and the reason
    is appended to notes."""
    out = Path(outdir)
    if design is None or isinstance(design, (str, Path)):
        path = design_mod.DESIGN if design is None else Path(design)
        design = design_mod.load(path)
        source = source or _source_name(path, entry)
    elif source is None:
        source = "a design table" if entry == "integ" else f"a design table, entry {entry}"
    ports, devs, caps = circuits.integ(design, entry)
    bench = Path(bench)
    try:
        bench_text = bench.read_text()
    except OSError as e:
        raise XschemError(f"cannot read {bench}: {e}") from e
    misfit = bench_misfit(ports, bench_text)
    tb = testbench(ports, bench_text, bench.stem, source) if misfit is None else None

    out.mkdir(parents=True, exist_ok=True)
    paths = [out / "integ.sch", out / "integ.sym"]
    schematic(ports, devs, caps, source).write(paths[0])
    paths[1].write_text(symbol(ports, source))
    tb_path = out / f"{bench.stem}_tb.sch"
    if tb is not None:
        tb.write(tb_path)
        paths.append(tb_path)
    else:
        if tb_path.exists() and "written by python3 -m batlad.xschem" in tb_path.read_text():
            tb_path.unlink()
        if notes is not None:
            notes.append(f"{tb_path.name} not written: {misfit}")
    return paths


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m batlad.xschem",
        description="Writes the xschem schematic and symbol of integ and a testbench of a bench.")
    ap.add_argument("outdir", nargs="?", default="xschem", help="folder of the views (default: xschem)")
    ap.add_argument("--design", default=str(design_mod.DESIGN),
                    help="design file (default: design/lpf3.json)")
    ap.add_argument("--entry", default="integ", help="the design file's entry to draw (default: integ)")
    ap.add_argument("--bench", default=str(BENCH), help="bench drawn as a testbench (default: benches/int_cm.sp)")
    args = ap.parse_args(argv)
    notes = []
    try:
        paths = write_all(args.outdir, args.design, args.bench, args.entry, notes=notes)
    except (XschemError, design_mod.DesignError) as e:
        print(f"batlad.xschem: {e}", file=sys.stderr)
        return 1
    for p in paths:
        print(p)
    for n in notes:
        print(f"batlad.xschem: {n}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
