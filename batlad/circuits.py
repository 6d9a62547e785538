"""Circuit descriptions: devices and nets of each cell, in circuit terms.

Both the SPICE writer (netlist.py) and the layout builder (layout/cells.py)
read these lists; the layout draws its own wires between the named nets, so
LVS compares two independent drawings of the same description.
"""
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
    """Differential lossless integrator (reference: "A Low Voltage Tunable
    CMOS Current Mode Filter", section 3.2, with the mirror ratio of
    eq. 3.90).

    Per half h (P, N; o is the other half):
      mm  main device, gate at the integrating node IN_h (cint to VSS),
          k unit fingers; mc its cascode, gate at V_B.
      mf  feedback copy, gate at IN_o, drain (through cascode mfc) at IN_h:
          cancels mm's loss in differential mode; k unit fingers.
      mo  output copy, gate at IN_h, drain (through cascode moc) at OUT_h;
          one unit finger: the integrator's gm device, tau = C/gm_o.
      mpa PMOS bias source of IN_h, 2k unit fingers (mm and mf each k).
      mpo PMOS replica at OUT_h, one unit finger: supplies the DC that mo
          sinks, so OUT_h carries signal current only.
    Bias, fed by the current into IBIAS (the port's node is V_B):
      mcr diode-connected replica of mc over mtr, a long device with its
      gate at V_B that holds mm's drain-source voltage in the replica; V_B
      therefore tracks V_T and the bias (design review R3). mcr2/mtr2 copy
      the current into mpb, the diode that sets the PMOS gate line PG.
    """
    if design is None:
        design = design_mod.load()
    d = design_mod.integ(design)
    k = d["k"]
    un, up, ut = d["unit_n"], d["unit_p"], d["vb_triode"]
    wn, ln = un["w_um"], un["l_um"]
    wp, lp = up["w_um"], up["l_um"]
    devs = [
        Mos("mcr", "n", "IBIAS", "IBIAS", "TR", "VSS", wn, ln, 1),
        Mos("mtr", "n", "TR", "IBIAS", "VSS", "VSS", ut["w_um"], ut["l_um"], 1),
        Mos("mcr2", "n", "PG", "IBIAS", "TR2", "VSS", wn, ln, 1),
        Mos("mtr2", "n", "TR2", "IBIAS", "VSS", "VSS", ut["w_um"], ut["l_um"], 1),
        Mos("mpb", "p", "PG", "PG", "VDD", "VDD", wp, lp, 1),
    ]
    caps = []
    for h, o in (("P", "N"), ("N", "P")):
        inh, ino = "IN" + h, "IN" + o
        devs += [
            Mos("mm" + h, "n", "X" + h, inh, "VSS", "VSS", wn, ln, k),
            Mos("mc" + h, "n", inh, "IBIAS", "X" + h, "VSS", wn, ln, k),
            Mos("mf" + h, "n", "F" + h, ino, "VSS", "VSS", wn, ln, k),
            Mos("mfc" + h, "n", inh, "IBIAS", "F" + h, "VSS", wn, ln, k),
            Mos("mpa" + h, "p", inh, "PG", "VDD", "VDD", wp, lp, 2 * k),
        ]
        for j in range(d["outputs"]):
            sfx = h if d["outputs"] == 1 else f"{h}{j + 1}"
            out = "OUT" + sfx
            devs += [
                Mos("mo" + sfx, "n", "Y" + sfx, inh, "VSS", "VSS", wn, ln, 1),
                Mos("moc" + sfx, "n", out, "IBIAS", "Y" + sfx, "VSS", wn, ln, 1),
                Mos("mpo" + sfx, "p", out, "PG", "VDD", "VDD", wp, lp, 1),
            ]
        caps.append(Cmim("cint" + h, inh, "VSS", d["cint"]["w_um"], d["cint"]["l_um"]))
    ports = list(INTEG_PORTS)
    if d["outputs"] != 1:
        ports = ports[:4] + [f"OUT{h}{j + 1}" for j in range(d["outputs"]) for h in "PN"] + ["IBIAS"]
    return ports, devs, caps
