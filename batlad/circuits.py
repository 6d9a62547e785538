import re
from dataclasses import dataclass

from . import design as design_mod
from . import ladder


@dataclass(frozen=True)
class Mos:
    name: str       # instance name in circuit terms, e.g. "mmP"
    kind: str       # "n" (sg13_lv_nmos) or "p" (sg13_lv_pmos)
    d: str
    g: str
    s: str
    b: str
    w_um: float     # width of one finger
    l_um: float
    nf: int         # fingers; a ratio is a count of equal unit fingers

    @property
    def model(self):
        return "sg13_lv_nmos" if self.kind == "n" else "sg13_lv_pmos"


@dataclass(frozen=True)
class Cmim:
    name: str
    plus: str       # top plate
    minus: str      # bottom plate
    w_um: float
    l_um: float


INTEG_PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IBIAS"]
RAIL = {"n": "VSS", "p": "VDD"}
OTHER = {"n": "p", "p": "n"}


HALF = re.compile(r"([PN])\d*$")


def half(name):
    """'P' or 'N' for a device of one half (mmP, moN2), '' for the shared
    bias devices."""
    m = HALF.search(name)
    return m.group(1) if m else ""


def device_kind(name):
    """A device's name less its half and output pair: moP2 is a mo, mbcd2
    a kind of its own."""
    return HALF.sub("", name)


def integ_ports(d):
    if d["outputs"] == 1:
        return list(INTEG_PORTS)
    return INTEG_PORTS[:4] + [f"OUT{h}{j + 1}" for j in range(d["outputs"]) for h in "PN"] + ["IBIAS"]


def integ(design=None, name="integ"):
    """Differential lossless integrator of "A Low Voltage Tunable CMOS Current
    Mode Filter", section 3.2, in either polarity of its signal path.

    The netlist writer and the layout builder both read these lists. The
    layout draws its own wires between the named nets, so LVS compares two
    independent drawings of one description.
    """
    if design is None:
        design = design_mod.load()
    d = design_mod.integ(design, name)
    sig = d["signal"][0]                  # "n" or "p"
    bia = OTHER[sig]
    rs, rb = RAIL[sig], RAIL[bia]
    main, out_u, fb = d["main_units"], d["output_units"], design_mod.feedback_units(d)
    cascoded = design_mod.bias_cascoded(d)

    def unit(part):
        return d[part]["w_um"], d[part]["l_um"]

    um, uc, ub, ut = unit("unit_main"), unit("unit_cascode"), unit("unit_bias"), unit("vb_triode")
    ubc, ubt = (unit("unit_bias_cascode"), unit("bias_triode")) if cascoded else (None, None)
    uo = design_mod.unit_output(d)
    lb, lc = design_mod.line_unit(d, "line_bias"), design_mod.line_unit(d, "line_cascode")
    lbc = design_mod.line_unit(d, "line_bias_cascode") if cascoded else None

    def mos(nm_, kind, dn, g, s, size, nf):
        return Mos(nm_, kind, dn, g, s, RAIL[kind], size[0], size[1], nf)

    # BIAS LINES
    # IBIAS flows into the cell in both forms and into an NMOS stack. V_B
    # comes from a replica of the cascode unit, diode-connected over a long
    # triode device whose gate is at V_B, so the replica's lower node sits
    # where the main device's drain sits in the signal path (design review
    # R3). The bias devices' cascode line BC is made the same way from their
    # own units, and their gate line BG by a low-voltage cascode reference.
    # The lines' diodes, copies and cascodes may take sizes of their own
    # (line_bias, line_bias_cascode, line_cascode), the units' by default.
    vb = "IBIAS" if sig == "n" else "VB"
    bc = ("IBIAS" if sig == "p" else "BC") if cascoded else None
    bg = "IBIAS" if (sig == "p" and not cascoded) else "BG"
    bias = []
    if sig == "n":
        bias += [mos("mtr", sig, "TR", vb, rs, ut, 1), mos("mcr", sig, vb, vb, "TR", lc, 1)]
        if cascoded:
            bias += [mos("mcr2", sig, bc, vb, "TR2", lc, 1), mos("mtr2", sig, "TR2", vb, rs, ut, 1),
                     mos("mcr3", sig, bg, vb, "TR3", lc, 1), mos("mtr3", sig, "TR3", vb, rs, ut, 1),
                     mos("mbt", bia, "BT", bc, rb, ubt, 1), mos("mbcd", bia, bc, bc, "BT", lbc, 1),
                     mos("mbcr", bia, bg, bc, "BS", lbc, 1), mos("mbr", bia, "BS", bg, rb, lb, 1)]
        else:
            bias += [mos("mcr2", sig, bg, vb, "TR2", lc, 1), mos("mtr2", sig, "TR2", vb, rs, ut, 1),
                     mos("mbr", bia, bg, bg, rb, lb, 1)]
    elif cascoded:
        bias += [mos("mbt", bia, "BT", bc, rb, ubt, 1), mos("mbcd", bia, bc, bc, "BT", lbc, 1),
                 mos("mbcd2", bia, vb, bc, "BT2", lbc, 1), mos("mbt2", bia, "BT2", bc, rb, ubt, 1),
                 mos("mbcr", bia, bg, bc, "BS", lbc, 1), mos("mbr", bia, "BS", bg, rb, lb, 1),
                 mos("mtr", sig, "TR", vb, rs, ut, 1), mos("mcr", sig, vb, vb, "TR", lc, 1),
                 mos("mcr2", sig, bg, vb, "TR2", lc, 1), mos("mtr2", sig, "TR2", vb, rs, ut, 1)]
    else:
        bias += [mos("mbr", bia, bg, bg, rb, lb, 1), mos("mbr2", bia, vb, bg, rb, lb, 1),
                 mos("mtr", sig, "TR", vb, rs, ut, 1), mos("mcr", sig, vb, vb, "TR", lc, 1)]

    # SIGNAL PATH
    # Per half: output copies first, then the feedback copy and the main
    # device, each under its cascode. mf takes its gate from the other half
    # and cancels mm's loss in differential mode. mo is the integrator's gm
    # device, tau = C/gm_o; the bias replicas mbo supply the DC that mo
    # carries, so OUT carries signal current only. mo takes the unit_output
    # size, the main unit's by default, and its replicas and cascode keep
    # theirs, so an mo of another size leaves a DC error at OUT.
    halves = {}
    caps = []
    for h, o in (("P", "N"), ("N", "P")):
        inh, ino = "IN" + h, "IN" + o
        sig_devs, bias_devs = [], []
        for j in range(d["outputs"]):
            sfx = h if d["outputs"] == 1 else f"{h}{j + 1}"
            out = "OUT" + sfx
            sig_devs += [mos("mo" + sfx, sig, "Y" + sfx, inh, rs, uo, out_u),
                         mos("moc" + sfx, sig, out, vb, "Y" + sfx, uc, out_u)]
            if cascoded:
                bias_devs += [mos("mbo" + sfx, bia, "Z" + sfx, bg, rb, ub, out_u),
                              mos("mboc" + sfx, bia, out, bc, "Z" + sfx, ubc, out_u)]
            else:
                bias_devs.append(mos("mbo" + sfx, bia, out, bg, rb, ub, out_u))
        sig_devs += [mos("mf" + h, sig, "F" + h, ino, rs, um, fb),
                     mos("mfc" + h, sig, inh, vb, "F" + h, uc, fb),
                     mos("mm" + h, sig, "X" + h, inh, rs, um, main),
                     mos("mc" + h, sig, inh, vb, "X" + h, uc, main)]
        if cascoded:
            bias_devs += [mos("mb" + h, bia, "S" + h, bg, rb, ub, main + fb),
                          mos("mbc" + h, bia, inh, bc, "S" + h, ubc, main + fb)]
        else:
            bias_devs.append(mos("mb" + h, bia, inh, bg, rb, ub, main + fb))
        halves[h] = sig_devs + bias_devs
        caps.append(Cmim("cint" + h, inh, rs, d["cint"]["w_um"], d["cint"]["l_um"]))
    return integ_ports(d), halves["P"] + bias + halves["N"], caps


REFERENCE_PORTS = ["VDD", "VSS", "X", "Y"]
REFERENCE_PAIRS = ("nmos", "pmos")
REFERENCE_PARTS = ("diode", "degenerated", "triode", "mirror_diode", "mirror_copy")
GRID_UM = 0.005


def reference_entry(design, name="reference"):
    """The entry of a beta-multiplier reference, checked: the pair's
    polarity and each device's finger W, L (on the 5 nm grid) and finger
    count."""
    if not isinstance(design, dict) or name not in design:
        raise design_mod.DesignError(f"design: missing '{name}'")
    d = design[name]
    if not isinstance(d, dict):
        raise design_mod.DesignError(f"{name}: not a table")
    if d.get("pair") not in REFERENCE_PAIRS:
        raise design_mod.DesignError(f"{name}.pair: {d.get('pair')!r} is not one of {list(REFERENCE_PAIRS)}")
    for part in REFERENCE_PARTS:
        p = d.get(part)
        if not isinstance(p, dict):
            raise design_mod.DesignError(f"{name}: missing '{part}'")
        for key in ("w_um", "l_um"):
            v = p.get(key)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
                raise design_mod.DesignError(f"{name}.{part}.{key}: not a positive number: {v!r}")
            if abs(v / GRID_UM - round(v / GRID_UM)) > 1e-6:
                raise design_mod.DesignError(f"{name}.{part}.{key}: {v:g} is off the 5 nm grid")
        n = p.get("fingers")
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise design_mod.DesignError(f"{name}.{part}.fingers: not a positive integer: {n!r}")
    return d


def reference(design=None, name="reference"):
    """Self-biased beta-multiplier current reference, MOS only. The pair's
    diode sets the gate of the degenerated device, K times wider, whose
    source sits on a triode device of the pair's polarity with its gate at
    the other rail; a mirror of the other polarity closes the loop. X is
    the NMOS diode's node, where the start-up of "A Low Voltage Tunable CMOS
    Current Mode Filter", appendix D, injects, and Y the PMOS diode's."""
    if design is None:
        design = design_mod.load()
    d = reference_entry(design, name)
    p = d["pair"][0]
    q = OTHER[p]
    gp, gq = ("X", "Y") if p == "n" else ("Y", "X")       # the pair's diode node, the mirror's

    def mos(nm_, kind, dn, g, s, part):
        return Mos(nm_, kind, dn, g, s, RAIL[kind], d[part]["w_um"], d[part]["l_um"], d[part]["fingers"])

    devs = [mos(f"m{p}d", p, gp, gp, RAIL[p], "diode"),
            mos(f"m{p}k", p, gq, gp, "S", "degenerated"),
            mos(f"m{p}r", p, "S", RAIL[q], RAIL[p], "triode"),
            mos(f"m{q}d", q, gq, gq, RAIL[q], "mirror_diode"),
            mos(f"m{q}c", q, gp, gq, RAIL[q], "mirror_copy")]
    return list(REFERENCE_PORTS), devs, []


# FILTER CORE

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nodes: tuple


def node_of(i):
    """The input node pair of integrator i (0-based): integ1's are the
    core's inputs."""
    return ("INP", "INN") if i == 0 else (f"N{i + 1}P", f"N{i + 1}N")


def core_signs(n):
    """Whether each coupling of the leapfrog graph is wired straight (+1) or
    crossed (-1), and the output's. Each integrator inverts, so with I_i =
    sign_i x (its output current) the coupling a_ij of the graph needs
    -sign_i sign_j a_ij; the input enters integ1 straight, which makes
    sign_1 = -1, and the rest are +1. Every loop then closes negative."""
    a, _ = ladder.graph(n)
    sign = [-1] + [1] * (n - 1)
    wire = {(j, i): int(-sign[i] * sign[j] * a[i, j]) for j in range(n) for i in range(n)
            if i != j and a[i, j] != 0}
    wire[(n - 1, n)] = sign[n - 1]
    return wire


CORE_PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN"]


def lpf3_core(design=None, name="lpf3"):
    """The leapfrog core of "A Low Voltage Tunable CMOS Current Mode Filter",
    section 4.2.1: integrator i of the design's list is the cell integ<i>,
    its output pairs wired to its neighbours' input nodes (the lower one
    first) and the last one's second pair to OUTP and OUTN. Each integrator
    has its own bias port IB<i>. Returns the ports, each cell's (ports,
    devices, capacitors) and the instances."""
    if design is None:
        design = design_mod.load()
    entries = design_mod.core(design, name)
    n = len(entries)
    wire = core_signs(n)
    cells, insts = {}, []
    for j, cell in enumerate(entries):
        cells[cell] = integ(entries, cell)
        pairs = sorted(i for jj, i in wire if jj == j)
        outs = []
        for i in pairs:
            p, q = ("OUTP", "OUTN") if i == n else node_of(i)
            outs += [p, q] if wire[(j, i)] > 0 else [q, p]
        insts.append(Instance("X" + cell, cell, ("VDD", "VSS") + node_of(j) + tuple(outs) + (f"IB{j + 1}",)))
    ports = CORE_PORTS + [f"IB{i + 1}" for i in range(n)]
    return ports, cells, insts
