from dataclasses import dataclass

from . import design as design_mod


@dataclass(frozen=True)
class Mos:
    name: str       # instance name in circuit terms, e.g. "mmp"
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


def integ(design=None):
    """Differential lossless integrator of "A Low Voltage Tunable CMOS Current
    Mode Filter", section 3.2, with the mirror ratio k of eq. 3.90.

    The netlist writer and the layout builder both read these lists. The
    layout draws its own wires between the named nets, so LVS compares two
    independent drawings of one description.
    """
    if design is None:
        design = design_mod.load()
    d = design_mod.integ(design)
    k = d["k"]
    un, uc, up, ut = d["unit_n"], d["unit_c"], d["unit_p"], d["vb_triode"]
    wn, ln = un["w_um"], un["l_um"]
    wc, lc = uc["w_um"], uc["l_um"]
    wp, lp = up["w_um"], up["l_um"]
    # V_B replica and PMOS gate line
    # mtr, a long device with its gate at V_B, holds mm's drain-source voltage
    # in the replica, so V_B on IBIAS tracks V_T and the bias.
    devs = [
        Mos("mcr", "n", "IBIAS", "IBIAS", "TR", "VSS", wc, lc, 1),
        Mos("mtr", "n", "TR", "IBIAS", "VSS", "VSS", ut["w_um"], ut["l_um"], 1),
        Mos("mcr2", "n", "PG", "IBIAS", "TR2", "VSS", wc, lc, 1),
        Mos("mtr2", "n", "TR2", "IBIAS", "VSS", "VSS", ut["w_um"], ut["l_um"], 1),
        Mos("mpb", "p", "PG", "PG", "VDD", "VDD", wp, lp, 1),
    ]

    # main devices, cascodes and feedback copies
    # mf takes its gate from the other half and cancels mm's loss in
    # differential mode. mpa feeds mm and mf, k units each.
    caps = []
    for h, o in (("P", "N"), ("N", "P")):
        inh, ino = "IN" + h, "IN" + o
        devs += [
            Mos("mm" + h, "n", "X" + h, inh, "VSS", "VSS", wn, ln, k),
            Mos("mc" + h, "n", inh, "IBIAS", "X" + h, "VSS", wc, lc, k),
            Mos("mf" + h, "n", "F" + h, ino, "VSS", "VSS", wn, ln, k),
            Mos("mfc" + h, "n", inh, "IBIAS", "F" + h, "VSS", wc, lc, k),
            Mos("mpa" + h, "p", inh, "PG", "VDD", "VDD", wp, lp, 2 * k),
        ]

        # output copies and replicas
        # mo is the integrator's gm device, tau = C/gm_o. mpo supplies the DC
        # that mo sinks, so OUT carries signal current only.
        for j in range(d["outputs"]):
            sfx = h if d["outputs"] == 1 else f"{h}{j + 1}"
            out = "OUT" + sfx
            devs += [
                Mos("mo" + sfx, "n", "Y" + sfx, inh, "VSS", "VSS", wn, ln, 1),
                Mos("moc" + sfx, "n", out, "IBIAS", "Y" + sfx, "VSS", wc, lc, 1),
                Mos("mpo" + sfx, "p", out, "PG", "VDD", "VDD", wp, lp, 1),
            ]
        caps.append(Cmim("cint" + h, inh, "VSS", d["cint"]["w_um"], d["cint"]["l_um"]))
    ports = list(INTEG_PORTS)
    if d["outputs"] != 1:
        ports = ports[:4] + [f"OUT{h}{j + 1}" for j in range(d["outputs"]) for h in "PN"] + ["IBIAS"]
    return ports, devs, caps
