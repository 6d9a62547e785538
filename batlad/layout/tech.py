import math
import numbers

# GRID
DBU_UM = 0.001  # database unit the primitives write in (1 nm)
GRID_NM = 5     # "SG13G2 Layout Rules", section 3.1, Grid Rules

# LAYERS
# (GDS layer, datatype), "SG13G2 Layout Rules", section 2, Layer Table
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
# The primitives do not draw nSD. "SG13G2 Layout Rules", section 4.2, derives
# nSD = NOT (pSD OR nSD:block) and allows nSD:drawing only where it equals
# pSD (Rhigh, note 1), so N+ Activ is Activ outside pSD.
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)    # used instead of TopVia1 within MIM, section 6.11
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# pin and text layers by metal
PIN = {1: METAL1_PIN, 2: METAL2_PIN, 3: METAL3_PIN, 4: METAL4_PIN}
TEXT = {1: METAL1_TEXT, 2: METAL2_TEXT, 3: METAL3_TEXT, 4: METAL4_TEXT}

# RULE VALUES
# In um, areas in um2, from "SG13G2 Layout Rules" (IHP SG13G2 Open Source,
# Rev. 0.4), cited by section and rule name. The spaces between primitives
# (NW.d, NW.f, pSD.d, pSD.j, M1.b, MIM.b and others) are for callers that
# place primitives side by side. The primitives draw no marker layer.

# NWell, section 5.1
NW_A = 0.62   # NW.a, min. NWell width
NW_B = 0.62   # NW.b, min. NWell space or notch (same net)
NW_C = 0.31   # NW.c, min. NWell enclosure of P+Activ (thin oxide)
NW_D = 0.31   # NW.d, min. NWell space to external N+Activ
NW_E = 0.24   # NW.e, min. NWell enclosure of NWell tie
NW_F = 0.24   # NW.f, min. NWell space to substrate tie

# Activ, section 5.5
ACT_A = 0.15  # Act.a, min. Activ width (min. gate width W)
ACT_B = 0.21  # Act.b, min. Activ space or notch
ACT_C = 0.23  # Act.c, min. Activ drain/source extension
ACT_D = 0.122  # Act.d, min. Activ area (um2)

# GatPoly, section 5.8
GAT_A1 = 0.13  # Gat.a1, min. GatPoly width for L of 1.2 V NFET
GAT_A2 = 0.13  # Gat.a2, min. GatPoly width for L of 1.2 V PFET
GAT_B = 0.18   # Gat.b, min. GatPoly space or notch
GAT_C = 0.18   # Gat.c, min. GatPoly extension over Activ (end cap)
GAT_D = 0.07   # Gat.d, min. GatPoly space to Activ
GAT_E = 0.09   # Gat.e, min. GatPoly area (um2)

# pSD, section 5.10
PSD_A = 0.31   # pSD.a, min. pSD width
PSD_C = 0.18   # pSD.c, min. pSD enclosure of P+Activ in NWell
PSD_C1 = 0.03  # pSD.c1, min. pSD enclosure of P+Activ in PWell
PSD_D = 0.18   # pSD.d, min. pSD space to unrelated N+Activ in PWell
PSD_D1 = 0.03  # pSD.d1, min. pSD space to N+Activ in NWell
PSD_I = 0.30   # pSD.i, min. pSD enclosure of PFET gate
PSD_J = 0.30   # pSD.j, min. pSD space to NFET gate
PSD_K = 0.25   # pSD.k, min. pSD area (um2)

# Cont, section 5.14
CNT_A = 0.16   # Cnt.a, min. and max. Cont width
CNT_B = 0.18   # Cnt.b, min. Cont space
CNT_B1 = 0.20  # Cnt.b1, min. Cont space in an array > 4 x 4
CNT_C = 0.07   # Cnt.c, min. Activ enclosure of Cont
CNT_D = 0.07   # Cnt.d, min. GatPoly enclosure of Cont
CNT_E = 0.14   # Cnt.e, min. Cont on GatPoly space to Activ
CNT_F = 0.11   # Cnt.f, min. Cont on Activ space to GatPoly
CNT_G2 = 0.09  # Cnt.g2, min. pSD overlap of Cont on pSD-Activ

# Metal1, section 5.16
M1_A = 0.16    # M1.a, min. Metal1 width
M1_B = 0.18    # M1.b, min. Metal1 space or notch
M1_C1 = 0.05   # M1.c1, min. Metal1 endcap enclosure of Cont
M1_D = 0.09    # M1.d, min. Metal1 area (um2)
M1_E = 0.22    # M1.e, min. Metal1 space, a line wider than 0.3 um

# Via1..Via4 and Metal2..Metal5, sections 5.17, 5.19, 5.20
V1_A = 0.19    # V1.a, min. and max. Via1 width
V1_B = 0.22    # V1.b, min. Via1 space
V1_C = 0.01    # V1.c, min. Metal1 enclosure of Via1
V1_C1 = 0.05   # V1.c1, min. Metal1 endcap enclosure of Via1
VN_A = 0.19    # V2.a / V3.a / V4.a, min. and max. Via2..Via4 width
VN_B = 0.22    # V2.b / V3.b / V4.b, min. Via2..Via4 space
VN_C1 = 0.05   # V2.c1 / V3.c1 / V4.c1, min. lower-metal endcap enclosure
MN_A = 0.20    # M2.a .. M5.a, min. Metal2..Metal5 width
MN_C1 = 0.05   # M2.c1 .. M5.c1, min. endcap enclosure of the via below
MN_D = 0.144   # M2.d .. M5.d, min. Metal2..Metal5 area (um2)
MN_E = 0.24    # M2.e .. M5.e, min. space, a line wider than 0.39 um
MN_F = 0.60    # M2.f .. M5.f, min. space, a line wider than 10 um

# TopVia1 and TopMetal1, sections 5.21, 5.22
TV1_A = 0.42   # TV1.a, min. and max. TopVia1 width
TV1_B = 0.42   # TV1.b, min. TopVia1 space
TV1_C = 0.10   # TV1.c, min. Metal5 enclosure of TopVia1
TV1_D = 0.42   # TV1.d, min. TopMetal1 enclosure of TopVia1
TM1_A = 1.64   # TM1.a, min. TopMetal1 width
TM1_B = 1.64   # TM1.b, min. TopMetal1 space or notch

# MIM, section 6.11
# Vmim takes the TopVia1 values, as it stands in for TopVia1 within MIM.
MIM_A = 1.14     # MIM.a, min. MIM width
MIM_B = 0.60     # MIM.b, min. MIM space
MIM_C = 0.60     # MIM.c, min. Metal5 enclosure of MIM
MIM_D = 0.36     # MIM.d, min. MIM enclosure of TopVia1
MIM_E = 0.60     # MIM.e, min. TopMetal1 space to MIM
MIM_F = 1.30     # MIM.f, min. MIM area per device (um2)
MIM_G = 5625.0   # MIM.g, max. MIM area per device (um2)
VMIM_A = TV1_A   # TV1.a, Vmim for TopVia1
VMIM_B = TV1_B   # TV1.b, Vmim for TopVia1

# DEVICE LIMITS (um)
L_MIN = {"n": GAT_A1, "p": GAT_A2}   # sg13_lv_nmos / sg13_lv_pmos channel length
W_MIN = ACT_A                         # width of one finger
MODEL = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


def nm(um):
    return int(round(um * 1000.0))


def snap_down(v_nm):
    return (v_nm // GRID_NM) * GRID_NM


def snap_up(v_nm):
    return -((-v_nm) // GRID_NM) * GRID_NM


def size_nm(name, value, minimum_um=None, what="size"):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number in um, got {value!r}")
    v = float(value)
    if not math.isfinite(v) or v <= 0.0:
        raise ValueError(f"{name} must be a finite positive number in um, got {value!r}")
    n = v * 1000.0
    r = int(round(n))
    if abs(n - r) > 1e-6 or r % GRID_NM:
        raise ValueError(f"{name} = {v} um is off the {GRID_NM} nm grid")
    if minimum_um is not None and r < nm(minimum_um):
        raise ValueError(f"{name} = {v} um is under the kit's minimum {what} of {minimum_um} um")
    return r


def check_layout(layout):
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise ValueError(f"layout.dbu must be {DBU_UM} um, got {layout.dbu}")
