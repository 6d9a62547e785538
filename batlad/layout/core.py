import klayout.db as db

from batlad import circuits
from batlad import design as design_mod
from batlad.layout import cells
from batlad.layout import route as r
from batlad.layout import tech as t

CELL_GAP = 2000       # between the integrators' boxes: TM1.b 1.64 um between top plates
RAIL_W = 2000         # VDD and VSS rails on Metal1
RAIL_GAP = 700        # a cell's box to a rail, a rail to the first track
DROP_SPACE = 300      # Metal4 around a drop's landing (M4.b 0.21, 0.24 by a wide line)
DROP_PITCH = 600      # least distance between two drops of one cell (Metal5, 300 nm lines)
PIN_HALF = 1000       # a lone net's track runs this far each side of its drop
STEP = 5              # drop positions are searched on the grid


def _union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def _shift(b, dx, dy):
    return (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)


def pairs_of(insts):
    """The core's differential nets as (P, N): each integrator's input
    node, then the output."""
    return [circuits.node_of(i) for i in range(len(insts))] + [("OUTP", "OUTN")]


def _free(lo, hi, banned):
    """Intervals of [lo, hi] outside every banned (a, b), in order."""
    out, x = [], lo
    for a, b in sorted(banned):
        if b < x or a > hi:
            continue
        if a > x:
            out.append((x, min(a, hi)))
        x = max(x, b)
    if x <= hi:
        out.append((x, hi))
    return [(a, b) for a, b in out if b >= a]


def _inside(x, intervals):
    return any(a <= x <= b for a, b in intervals)


def _grid_points(intervals):
    for a, b in intervals:
        x = -(-int(a) // STEP) * STEP
        while x <= b:
            yield x
            x += STEP


class Cell:
    """One integrator as placed in the core: its plan, offset, centre line
    and the free positions for a drop on each port's track, in core nm."""

    def __init__(self, inst, ports, plan, dx, dy):
        self.inst, self.plan, self.dx, self.dy = inst, plan, dx, dy
        self.net = dict(zip(ports, inst.nodes))
        self.bbox = _shift(plan["bbox"], dx, dy)
        width = 1000 * max(plan["row_um"].values())
        self.axis = dx + width / 2
        self.drops = {}                 # port: x

        # METAL4 AND METAL5 IN THE CELL
        # A drop lands on its port's Metal3 track by Via3, Via4 and a Metal4
        # pad, and goes down on Metal5 past the cell's bottom.
        # Every Metal4 shape of integ belongs to a PMOS gate or drain stub,
        # centred on its column; a drop may land on a stub of its own net.
        pad = r.MID_PAD // 2 + DROP_SPACE
        m4 = []
        for b in plan["drawer"].shapes.get(t.METAL4, []):
            nets = {n for sx, n in plan["metal4_nets"].items() if abs(sx - (b[0] + b[2]) / 2) < 1}
            if len(nets) != 1:
                raise ValueError(f"core layout: a Metal4 shape of {inst.cell} at x {b[0]}-{b[2]} "
                                 f"belongs to {len(nets)} stubs")
            m4.append((_shift(b, dx, dy), nets.pop()))
        m5 = [_shift(p.bbox, dx, dy) for p in plan["caps"]]
        self.tracks, self.free = {}, {}
        for port, (y, lo, hi) in plan["port_tracks"].items():
            y += dy
            banned = [(b[0] - pad, b[2] + pad) for b, net in m4
                      if net != port and b[1] - pad < y < b[3] + pad]
            banned += [(b[0] - r.WIRE // 2 - DROP_SPACE, b[2] + r.WIRE // 2 + DROP_SPACE) for b in m5 if b[1] < y]
            self.tracks[port] = y
            self.free[port] = _free(lo + dx, hi + dx, banned)

    def open_at(self, port, x):
        return _inside(x, self.free[port]) and all(abs(x - o) >= DROP_PITCH for o in self.drops.values())

    def nearest(self, port, x0):
        best = None
        for x in _grid_points(self.free[port]):
            if self.open_at(port, x) and (best is None or abs(x - x0) < abs(best - x0)):
                best = x
        if best is None:
            raise ValueError(f"core layout: no room for a drop on {self.inst.cell}'s port {port}")
        return best


def plan_core(design=None, entry="lpf3"):
    """Places the core's integrators side by side and routes them, in nm.

    From the top down: the VDD rail, the integrators in the design's order
    left to right with their bottoms aligned, the VSS rail, and a channel of
    Metal4 tracks. Each port leaves its integrator on Metal5, dropped from
    its Metal3 track between the rows. The two nets of each differential
    pair lie on neighbouring tracks: the outputs' and the bias's drops at
    the free points nearest each integrator's centre line, each input's
    nearest the middle of its net's other drops; the shorter net is
    lengthened at its end until both have the same drawn length. Returns the drawer, the integrators'
    placements and the box."""
    if design is None:
        design = design_mod.load()
    ports, cell_parts, insts = circuits.lpf3_core(design, entry)
    dr = r.Drawer()

    # PLACEMENT
    placed, x = [], 0
    for inst in insts:
        plan = cells.plan_integ(*cell_parts[inst.cell], labels=False)
        bb = plan["bbox"]
        if bb[0] % t.GRID_NM or bb[1] % t.GRID_NM:
            raise ValueError(f"core layout: {inst.cell}'s box {bb} is off the grid")
        placed.append(Cell(inst, cell_parts[inst.cell][0], plan, x - bb[0], -bb[1]))
        x += bb[2] - bb[0] + CELL_GAP
    top = max(c.bbox[3] for c in placed)
    left, right = placed[0].bbox[0], placed[-1].bbox[2]

    # DROPS
    # outputs and bias at the inner end of their tracks; then each input
    # port at the point of its track nearest the middle of its net's other
    # drops, so that it adds little to the net's track
    for c in placed:
        for port in sorted(c.net):
            if port.startswith("OUT") or port == "IBIAS":
                c.drops[port] = c.nearest(port, c.axis)
    for c in placed:
        for port in ("INP", "INN"):
            others = [x for o in placed if o is not c for q, x in o.drops.items() if o.net[q] == c.net[port]]
            c.drops[port] = c.nearest(port, sum(others) / len(others) if others else c.axis)

    pairs = pairs_of(insts)
    order = [net for pair in pairs for net in pair]
    track_y = {}
    y0 = -RAIL_GAP - RAIL_W - RAIL_GAP
    for i, net in enumerate(order):
        track_y[net] = y0 - i * r.TRACK_PITCH
    ib_y = y0 - len(order) * r.TRACK_PITCH
    for c in placed:
        track_y[c.net["IBIAS"]] = ib_y

    nd = {}
    for c in placed:
        for port, x in c.drops.items():
            nd.setdefault(c.net[port], []).append((c, port, x, c.tracks[port]))

    # TRACK SPANS AND EQUAL LENGTHS
    spans = {}
    for net, drops in nd.items():
        xs = [x for _, _, x, _ in drops]
        spans[net] = [min(xs), max(xs)]
    for net in [c.net["IBIAS"] for c in placed]:
        spans[net] = [spans[net][0] - PIN_HALF, spans[net][1] + PIN_HALF]

    # the input pins at the core's left edge, the output's at its right
    for net in pairs[0]:
        spans[net][0] = left
    for net in pairs[-1]:
        spans[net][1] = right
    lengths = {net: spans[net][1] - spans[net][0] + sum(y - track_y[net] for _, _, _, y in drops)
               for net, drops in nd.items()}
    for p_net, n_net in pairs:
        short, long_ = sorted((p_net, n_net), key=lambda n: lengths[n])
        extra = lengths[long_] - lengths[short]
        lo, hi = spans[short]
        grow = min(extra, max(0, right - hi))
        spans[short] = [lo - (extra - grow), hi + grow]
        lengths[short] += extra
    ib_spans = sorted(spans[c.net["IBIAS"]] for c in placed)
    for (_, hi), (lo, _) in zip(ib_spans, ib_spans[1:]):
        if lo - hi < r.PAD + r.STUB_SPACE:
            raise ValueError("core layout: two bias nets' tracks meet")

    # WIRES
    for net, drops in nd.items():
        for c, port, x, y in drops:
            dr.stack(3, 5, x, y)
            dr.vwire(5, x, y, track_y[net])
            dr.via(4, x, track_y[net])
        lo, hi = spans[net]
        dr.hwire(4, track_y[net], lo, hi)

    # RAILS
    # Metal1 over each integrator's tie port, across its rows, out to a rail
    # that spans the core
    rows = {}
    for c in placed:
        mos = [_shift(p.bbox, c.dx, c.dy) for p in c.plan["mos"]]
        rows[c.inst.name] = (min(b[0] for b in mos), max(b[2] for b in mos))
    vss_rail = (left, -RAIL_GAP - RAIL_W, right, -RAIL_GAP)
    vdd_rail = (left, top + RAIL_GAP, right, top + RAIL_GAP + RAIL_W)
    dr.add(t.METAL1, vss_rail)
    dr.add(t.METAL1, vdd_rail)
    for c in placed:
        lo, hi = rows[c.inst.name]
        vss = _shift(c.plan["ties"]["VSS"].ports["port"], c.dx, c.dy)
        vdd = _shift(c.plan["ties"]["VDD"].ports["port"], c.dx, c.dy)
        dr.add(t.METAL1, (max(lo, vss[0]), vss_rail[1], min(hi, vss[2]), vss[3]))
        dr.add(t.METAL1, (max(lo, vdd[0]), vdd[1], min(hi, vdd[2]), vdd_rail[3]))

    # PIN LABELS
    half = 500
    dr.label(1, "VSS", (left + right) // 2 // 5 * 5, (vss_rail[1] + vss_rail[3]) // 2, half=half)
    dr.label(1, "VDD", (left + right) // 2 // 5 * 5, (vdd_rail[1] + vdd_rail[3]) // 2, half=half)
    for net in ports:
        if net in ("VDD", "VSS"):
            continue
        lo, hi = spans[net]
        dr.label(4, net, (lo + hi) // 2 // 5 * 5, track_y[net])

    bbox = _union([c.bbox for c in placed] + [dr.bbox()])
    return {"drawer": dr, "cells": placed, "bbox": bbox, "lengths": lengths, "spans": spans,
            "track_y": track_y, "ports": ports, "pairs": pairs}


def build_core(layout, design=None, name="lpf3_core", entry="lpf3"):
    """Draws the core from the design's entry of that name: each integrator
    a cell of its own, without labels, and the core's wires and pins."""
    if design is None:
        design = design_mod.load()
    plan = plan_core(design, entry)
    entries = design_mod.core(design, entry)
    prims = {}
    subcells = {c.inst.cell: cells.build_integ(layout, entries, c.inst.cell, c.inst.cell, labels=False, prims=prims)
                for c in plan["cells"]}
    top = layout.create_cell(name)
    for c in plan["cells"]:
        top.insert(db.CellInstArray(subcells[c.inst.cell].cell_index(),
                                    db.Trans(db.Vector(int(c.dx), int(c.dy)))))
    plan["drawer"].write(layout, top)
    return top
