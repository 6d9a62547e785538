import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "tables"
KIT = "ihp-sg13g2"
K_B = 1.380649e-23                        # J/K
K_Q = K_B / 1.602176634e-19               # k/q (V/K)

# GRID
W_UM = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)    # finger widths
L_UM = (0.13, 0.15, 0.18, 0.22, 0.28, 0.35, 0.45, 0.6, 0.8, 1.0,
        1.3, 1.7, 2.2, 3.0, 4.0, 5.5, 7.5, 10.0)
VSB_V = (0.0, 0.3, 0.6, 0.9)
VGS_STEP = 0.025
VDS_STEP = 0.05

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd",
              "vth", "vdss", "sid", "sfl")
MOS_LIB = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class TableError(ValueError):
    pass


def kit_paths():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice"
    paths = {"models": root / "models", "psp": root / "osdi" / "psp103.osdi"}
    for what, p in paths.items():
        if not p.exists():
            raise TableError(f"kit {KIT}: {what} not found at {p}")
    return paths


def _axis(start, stop, step):
    n = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(n), 9)


def _fmt(values):
    return ",".join(f"{v:g}" for v in values)


# NGSPICE RUNS

def run_ngspice(deck, folder):
    """Runs one deck in its own emptied folder, one thread; any error fails.
    HOME is the run folder, so a user's ~/.spiceinit cannot change the
    models or options of a table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    try:
        with open(folder / "ngspice.log", "w") as log:
            proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                  stdout=log, stderr=subprocess.STDOUT)
    except OSError as e:
        raise TableError(f"cannot run ngspice: {e}") from e
    text = (folder / "ngspice.log").read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if re.match(r"\s*(error|fatal)", ln, re.I)]
    if proc.returncode != 0 or bad:
        raise TableError(f"ngspice failed in {folder} (exit {proc.returncode}): "
                         + (bad[0].strip() if bad else "see ngspice.log"))
    return text


def deck_head(title, process, temp_c, lib_suffix=""):
    kit = kit_paths()
    return [title,
            f".lib {kit['models'] / 'cornerMOSlv.lib'} {MOS_LIB[process]}{lib_suffix}",
            f".temp {temp_c:g}"], kit


# SWEEP DECK

def sweep_deck(title_head, title_fields, process, temp_c, devices, w_um, l_um, vsb_v,
               vgs_v, vds_v, ascii_out=False):
    """One deck for every device of the grid: all share gate, drain and
    source, so one dc sweep of VGS inside VDS covers them; each VSB value
    has its own bulk line. PMOS nodes are the mirrored NMOS ones."""
    title = title_head + ": " + " ".join(f"{k}={v}" for k, v in title_fields.items())
    lines, kit = deck_head(title, process, temp_c)
    lines += ["Vg g 0 0", "Vd d 0 0", "Egp gp 0 g 0 -1", "Edp dp 0 d 0 -1"]
    for bi, vsb in enumerate(vsb_v):
        lines += [f"Vbn{bi} bn{bi} 0 {-vsb:g}", f"Vbp{bi} bp{bi} 0 {vsb:g}"]
    saves = []
    for dev in devices:
        t = dev[0]
        d, g, b = ("d", "g", "bn") if t == "n" else ("dp", "gp", "bp")
        for wi, w in enumerate(w_um):
            for li, l in enumerate(l_um):
                for bi in range(len(vsb_v)):
                    name = f"x{t}_{wi}_{li}_{bi}"
                    lines.append(f"{name} {d} {g} 0 {b}{bi} {DEVICES[dev]} w={w:g}u l={l:g}u ng=1")
                    saves += [f"@n.{name}.n{DEVICES[dev]}[{q}]" for q in QUANTITIES]
    lines += [".control", f"pre_osdi {kit['psp']}", "set num_threads=1"]
    lines += ["save v(g) v(d)"] + ["save " + " ".join(saves[i:i + 16]) for i in range(0, len(saves), 16)]
    lines.append(f"dc Vg {vgs_v[0]:g} {vgs_v[-1]:g} {VGS_STEP:g} Vd {vds_v[0]:g} {vds_v[-1]:g} {VDS_STEP:g}")
    lines.append("set filetype=" + ("ascii" if ascii_out else "binary"))
    lines.append("write table.raw")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RAW FILE READER

def read_raw(path):
    """Header fields, vector names and data (points x vectors) of an
    ngspice raw file with one real plot, binary or ascii. A short, long or
    unparsed file fails."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as e:
        raise TableError(f"{path}: cannot read table: {e.strerror}") from e
    for marker in (b"Binary:\n", b"Values:\n"):
        at = blob.find(marker)
        if at >= 0:
            break
    else:
        raise TableError(f"{path}: no Binary: or Values: section")
    lines = blob[:at].decode("ascii", errors="replace").splitlines()
    fields, names, i = {}, [], 0
    while i < len(lines):
        ln = lines[i]
        if ln == "Variables:":
            i += 1
            break
        key, sep, val = ln.partition(":")
        if not sep:
            raise TableError(f"{path}: header line {i + 1} not understood: {ln!r}")
        fields[key.strip()] = val.strip()
        i += 1
    try:
        nvars = int(fields["No. Variables"])
        npoints = int(fields["No. Points"])
    except (KeyError, ValueError) as e:
        raise TableError(f"{path}: header lacks a readable variable or point count") from e
    if fields.get("Flags", "").split() != ["real"]:
        raise TableError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    for k in range(nvars):
        parts = lines[i + k].split() if i + k < len(lines) else []
        if len(parts) != 3 or parts[0] != str(k):
            raise TableError(f"{path}: variable line {k} not understood: "
                             f"{lines[i + k] if i + k < len(lines) else 'missing'!r}")
        names.append(parts[1])
    if i + nvars != len(lines):
        raise TableError(f"{path}: {len(lines) - i - nvars} unexpected lines after the variables")
    body = blob[at + len(marker):]
    if marker == b"Binary:\n":
        if len(body) != 8 * nvars * npoints:
            raise TableError(f"{path}: {len(body)} data bytes, expected {8 * nvars * npoints} (truncated?)")
        data = np.frombuffer(body, dtype="<f8").reshape(npoints, nvars)
    else:
        tokens = body.split()
        if len(tokens) != (nvars + 1) * npoints:
            raise TableError(f"{path}: {len(tokens)} values, expected {(nvars + 1) * npoints} (truncated?)")
        try:
            arr = np.array(tokens, dtype=float).reshape(npoints, nvars + 1)
        except ValueError as e:
            raise TableError(f"{path}: unparsed value: {e}") from e
        if not np.array_equal(arr[:, 0], np.arange(npoints)):
            raise TableError(f"{path}: point indices out of order")
        data = arr[:, 1:]
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite values")
    return fields, names, data


def parse_title(path, title):
    head, sep, rest = title.partition(":")
    if not head.startswith("batlad device table") or not sep:
        raise TableError(f"{path}: title {title!r} is not a batlad device table")
    fields = {}
    for tok in rest.split():
        k, eq, v = tok.partition("=")
        if not eq:
            raise TableError(f"{path}: title field {tok!r} not understood")
        fields[k] = v
    need = ("corner", "process", "temp_c", "devices", "w_um", "l_um", "vsb_v", "vgs_v", "vds_v")
    missing = [k for k in need if k not in fields]
    if missing:
        raise TableError(f"{path}: title lacks {', '.join(missing)}")
    try:
        grid = {k: np.array([float(x) for x in fields[k].split(",")]) for k in ("w_um", "l_um", "vsb_v")}
        for k in ("vgs_v", "vds_v"):
            a, b = (float(x) for x in fields[k].split(":"))
            grid[k] = _axis(a, b, VGS_STEP if k == "vgs_v" else VDS_STEP)
        temp_c = float(fields["temp_c"])
    except ValueError as e:
        raise TableError(f"{path}: title grid not understood: {e}") from e
    devices = fields["devices"].split(",")
    if not set(devices) <= set(DEVICES):
        raise TableError(f"{path}: unknown device in {devices}")
    return fields["corner"], fields["process"], temp_c, devices, grid


# TABLE

_VEC = re.compile(r"^(?:[iv]\()?@n\.x([np])_(\d+)_(\d+)_(\d+)\.nsg13_lv_(nmos|pmos)\[(\w+)\]\)?$")


class Table:
    """Device quantities of one corner on the grid
    [w, l, vsb, vds, vgs], PMOS as magnitudes."""

    def __init__(self, path):
        self.path = Path(path)
        fields, names, data = read_raw(self.path)
        (self.corner, self.process, self.temp_c, self.devices, self.grid) = parse_title(
            self.path, fields.get("Title", ""))
        g = self.grid
        nvgs, nvds = len(g["vgs_v"]), len(g["vds_v"])
        if data.shape[0] != nvgs * nvds:
            raise TableError(f"{self.path}: {data.shape[0]} points, grid needs {nvgs * nvds}")
        try:
            vg = data[:, names.index("v(g)")].reshape(nvds, nvgs)
            vd = data[:, names.index("v(d)")].reshape(nvds, nvgs)
        except ValueError as e:
            raise TableError(f"{self.path}: sweep vectors v(g), v(d) missing") from e
        if (np.abs(vg - g["vgs_v"][None, :]).max() > 1e-6
                or np.abs(vd - g["vds_v"][:, None]).max() > 1e-6):
            raise TableError(f"{self.path}: sweep points differ from the title's grid")
        shape = (len(g["w_um"]), len(g["l_um"]), len(g["vsb_v"]), nvds, nvgs)
        self.raw = {d: {q: np.full(shape, np.nan) for q in QUANTITIES} for d in self.devices}
        for col, name in enumerate(names):
            if name in ("v(g)", "v(d)", "v(v-sweep)"):
                continue
            m = _VEC.match(name)
            if not m:
                raise TableError(f"{self.path}: vector {name!r} not understood")
            dev = {"n": "nmos", "p": "pmos"}[m.group(1)]
            wi, li, bi, q = int(m.group(2)), int(m.group(3)), int(m.group(4)), m.group(6)
            if m.group(5) != dev:
                raise TableError(f"{self.path}: vector {name!r} names two devices")
            if dev not in self.raw or q not in QUANTITIES or wi >= shape[0] or li >= shape[1] or bi >= shape[2]:
                raise TableError(f"{self.path}: vector {name!r} outside the title's grid")
            if not np.isnan(self.raw[dev][q][wi, li, bi]).all():
                raise TableError(f"{self.path}: vector {name!r} written twice")
            self.raw[dev][q][wi, li, bi] = data[:, col].reshape(nvds, nvgs)
        for dev, qs in self.raw.items():
            for q, a in qs.items():
                if np.isnan(a).any():
                    raise TableError(f"{self.path}: {dev} {q} missing at some grid points")
        self._prepare()

    def _prepare(self):
        """Quantities in the forms that interpolate smoothly: logs of
        currents and conductances per width or per current, capacitances
        per width. PSP's cgg, cgs, cgd and cdd leave out the overlap and
        junction capacitances (cgsol, cgdol, cjd), which are added here:
        at L = 0.13 um the overlaps are three times the intrinsic cgg."""
        w = self.grid["w_um"][:, None, None, None, None]
        tiny = 1e-30
        self.forms = {}
        for dev, r in self.raw.items():
            ids = np.maximum(r["ids"], tiny)
            self.forms[dev] = {
                "log_id_w": np.log(ids / w),
                "gm_id": r["gm"] / ids,
                "log_gds_id": np.log(np.maximum(r["gds"], tiny) / ids),
                "gmb_id": r["gmb"] / ids,
                "cgg_w": (r["cgg"] + r["cgsol"] + r["cgdol"]) / w,
                "cgs_w": (r["cgs"] + r["cgsol"]) / w,
                "cgd_w": (r["cgd"] + r["cgdol"]) / w,
                "cdd_w": (r["cdd"] + r["cgdol"] + r["cjd"]) / w,
                "vth": r["vth"], "vdss": r["vdss"],
                "log_sid_w": np.log(np.maximum(r["sid"], tiny) / w),
                "log_sfl_w": np.log(np.maximum(r["sfl"], tiny) / w),
            }

    # LOOK-UPS

    def _bracket(self, axis_name, x, logscale):
        axis = self.grid[axis_name]
        lo, hi = axis[0], axis[-1]
        if not (lo - 1e-9 <= x <= hi + 1e-9):
            raise TableError(f"{self.corner}: {axis_name} = {x:g} outside the table ({lo:g} to {hi:g})")
        if len(axis) == 1:
            return [(0, 1.0)]
        a = np.log(axis) if logscale else axis
        xv = math.log(x) if logscale else x
        i = int(np.clip(np.searchsorted(a, xv, side="right") - 1, 0, len(a) - 2))
        f = float(np.clip((xv - a[i]) / (a[i + 1] - a[i]), 0.0, 1.0))
        return [(i, 1.0 - f), (i + 1, f)]

    def curves(self, dev, w_um, l_um, vds, vsb=0.0):
        """Each form against VGS at one W, L, VDS and VSB: multilinear in
        log W, log L, VSB and VDS between grid points."""
        if dev not in self.forms:
            raise TableError(f"{self.path}: no {dev} in this table")
        vds_axis = self.grid["vds_v"]
        vds_lo = vds_axis[1] if vds_axis[0] <= 0 else vds_axis[0]
        if vds < vds_lo - 1e-9:
            raise TableError(f"{self.corner}: vds = {vds:g} below the table's first non-zero value {vds_lo:g}")
        brackets = [self._bracket("w_um", w_um, True), self._bracket("l_um", l_um, True),
                    self._bracket("vsb_v", vsb, False), self._bracket("vds_v", vds, False)]
        out = {}
        for form, arr in self.forms[dev].items():
            acc = 0.0
            for wi, fw in brackets[0]:
                for li, fl in brackets[1]:
                    for bi, fb in brackets[2]:
                        for di, fd in brackets[3]:
                            wt = fw * fl * fb * fd
                            if wt:
                                acc = acc + wt * arr[wi, li, bi, di]
            out[form] = acc
        return out

    def point(self, dev, w_um, l_um, vds, vsb=0.0, vgs=None, gm_id=None):
        """Figures at one bias, given VGS or gm/ID (one of the two)."""
        if (vgs is None) == (gm_id is None):
            raise TableError("give vgs or gm_id, not both or neither")
        c = self.curves(dev, w_um, l_um, vds, vsb)
        vg = self.grid["vgs_v"]
        splines = {k: CubicSpline(vg, v) for k, v in c.items()}
        if gm_id is not None:
            vgs = vgs_at_gm_id(vg, c["gm_id"], splines["gm_id"], gm_id, self.corner)
        elif not (vg[0] - 1e-9 <= vgs <= vg[-1] + 1e-9):
            raise TableError(f"{self.corner}: vgs = {vgs:g} outside the table ({vg[0]:g} to {vg[-1]:g})")
        f = {k: float(s(vgs)) for k, s in splines.items()}
        id_w = math.exp(f["log_id_w"])
        gm = f["gm_id"] * id_w
        kt4 = 4 * K_B * (self.temp_c + 273.15)
        return {
            "id_w_ua_um": id_w * 1e6,
            "vgs_v": float(vgs),
            "gm_id": f["gm_id"],
            "gm_gds": f["gm_id"] / math.exp(f["log_gds_id"]),
            "ft_ghz": gm / (2 * math.pi * f["cgg_w"]) / 1e9,
            "cgg_w_ff_um": f["cgg_w"] * 1e15,
            "vdsat_v": f["vdss"],
            "vth_v": f["vth"],
            "gmb_gm": f["gmb_id"] / f["gm_id"],
            "cgd_w_ff_um": f["cgd_w"] * 1e15,
            "cdd_w_ff_um": f["cdd_w"] * 1e15,
            "gamma": math.exp(f["log_sid_w"]) / (kt4 * gm),
            "sid_w_a2hz_um": math.exp(f["log_sid_w"]),
            "sfl_1hz_w_a2hz_um": math.exp(f["log_sfl_w"]),
        }


class Device:
    """One device at one finger W and L, for repeated look-ups at any bias:
    the forms are reduced over W and L once, cubic in VGS, linear in VDS
    and VSB. Currents, conductances and capacitances are per finger."""

    FORMS = ("log_id_w", "gm_id", "log_gds_id", "gmb_id", "cgg_w", "cgs_w", "cgd_w",
             "cdd_w", "vdss", "log_sid_w", "log_sfl_w")

    def __init__(self, table, dev, w_um, l_um):
        if dev not in table.forms:
            raise TableError(f"{table.path}: no {dev} in this table")
        self.table, self.dev, self.w_um, self.l_um = table, dev, w_um, l_um
        g = table.grid
        bw = table._bracket("w_um", w_um, True)
        bl = table._bracket("l_um", l_um, True)
        stack = []
        for form in self.FORMS:
            arr = table.forms[dev][form]
            acc = sum(fw * fl * arr[wi, li] for wi, fw in bw for li, fl in bl if fw * fl)
            stack.append(acc)
        self._vsb = g["vsb_v"]
        self._vds = g["vds_v"]
        self._vgs = g["vgs_v"]
        self._stack = np.array(stack)
        self._spline = None                                       # built on the first forms()
        sp = CubicSpline(self._vgs, stack[0], axis=-1)
        self._id_c = np.moveaxis(sp.c, (0, 1), (-2, -1)).tolist()   # [vsb][vds][order][segment]
        self._vgs0, self._vgs_h = float(self._vgs[0]), float(self._vgs[1] - self._vgs[0])
        self._vsb_u = self._uniform(self._vsb, 0)
        self._vds_u = self._uniform(self._vds, 1)

    @staticmethod
    def _uniform(axis, first):
        """(first allowed value, start, step, count) of an evenly spaced axis."""
        step = float(axis[1] - axis[0]) if len(axis) > 1 else 1.0
        if len(axis) > 2 and np.abs(np.diff(axis) - step).max() > 1e-9:
            raise TableError("the table's VDS and VSB axes must be evenly spaced")
        lo = float(axis[first]) if axis[0] <= 0 and first else float(axis[0])
        return lo, float(axis[0]), step, len(axis)

    def _ulin(self, u, x, name):
        lo, start, step, count = u
        if not (lo - 1e-9 <= x <= start + step * (count - 1) + 1e-9):
            raise TableError(f"{self.table.corner}: {self.dev} {name} = {x:.4g} outside the table "
                             f"({lo:g} to {start + step * (count - 1):g})")
        if count == 1:
            return 0, 0, 0.0
        i = min(max(int((x - start) / step), 0), count - 2)
        f = min(max((x - start - i * step) / step, 0.0), 1.0)
        return i, i + 1, f

    def forms(self, vgs, vds, vsb=0.0):
        if not (self._vgs[0] - 1e-9 <= vgs <= self._vgs[-1] + 1e-9):
            raise TableError(f"{self.table.corner}: {self.dev} vgs = {vgs:.4g} outside the table")
        b0, b1, fb = self._ulin(self._vsb_u, vsb, "vsb")
        d0, d1, fd = self._ulin(self._vds_u, vds, "vds")
        if self._spline is None:
            self._spline = CubicSpline(self._vgs, self._stack, axis=-1)
        a = self._spline(vgs)
        v = ((1 - fb) * ((1 - fd) * a[:, b0, d0] + fd * a[:, b0, d1])
             + fb * ((1 - fd) * a[:, b1, d0] + fd * a[:, b1, d1]))
        return dict(zip(self.FORMS, v))

    def id_a(self, vgs, vds, vsb=0.0):
        """Drain current alone, from its own spline (the sizer's inner loop).
        Under the first non-zero VDS of the grid the current is taken
        proportional to VDS (deep triode), so bias devices that sit there can
        be solved; small-signal figures are not given there."""
        lo = self._vds_u[0]
        if 0.0 <= vds < lo:
            return self.id_a(vgs, lo, vsb) * vds / lo
        if not (self._vgs[0] - 1e-9 <= vgs <= self._vgs[-1] + 1e-9):
            raise TableError(f"{self.table.corner}: {self.dev} vgs = {vgs:.4g} outside the table")
        b0, b1, fb = self._ulin(self._vsb_u, vsb, "vsb")
        d0, d1, fd = self._ulin(self._vds_u, vds, "vds")
        seg = min(max(int((vgs - self._vgs0) / self._vgs_h), 0), len(self._vgs) - 2)
        x = vgs - (self._vgs0 + seg * self._vgs_h)
        c = self._id_c

        def at(b, d):
            k = c[b][d]
            return ((k[0][seg] * x + k[1][seg]) * x + k[2][seg]) * x + k[3][seg]

        v = ((1 - fb) * ((1 - fd) * at(b0, d0) + fd * at(b0, d1))
             + fb * ((1 - fd) * at(b1, d0) + fd * at(b1, d1)))
        return math.exp(v) * self.w_um

    def op(self, vgs, vds, vsb=0.0):
        """Small-signal figures of one finger: A, S, F, V, A^2/Hz."""
        f = self.forms(vgs, vds, vsb)
        w = self.w_um
        i = math.exp(f["log_id_w"]) * w
        return {
            "id": i, "gm": f["gm_id"] * i, "gds": math.exp(f["log_gds_id"]) * i,
            "gmb": f["gmb_id"] * i,
            "cgg": f["cgg_w"] * w, "cgs": f["cgs_w"] * w, "cgd": f["cgd_w"] * w,
            "cdd": f["cdd_w"] * w, "vdss": f["vdss"],
            "sid": math.exp(f["log_sid_w"]) * w, "sfl": math.exp(f["log_sfl_w"]) * w,
        }


_DEVICES = {}


def device(table, dev, w_um, l_um):
    """A Device, kept for the next call with the same table and size."""
    key = (id(table), dev, round(w_um, 6), round(l_um, 6))
    if key not in _DEVICES:
        if len(_DEVICES) > 64:
            _DEVICES.clear()
        _DEVICES[key] = Device(table, dev, w_um, l_um)
    return _DEVICES[key]


def weak_inversion_max(gm_id):
    """Index and value of the greatest gm/ID of a curve (the weak-inversion
    maximum); a curve with no finite point fails."""
    a = np.asarray(gm_id, dtype=float)
    if a.size == 0 or not np.isfinite(a).any():
        raise TableError("gm/ID curve has no finite point")
    i = int(np.nanargmax(a))
    return i, float(a[i])


def vgs_at_gm_id(vg, gm_id_grid, spline, target, corner=""):
    """VGS on the strong-inversion side of the gm/ID peak where gm/ID
    equals the target; above the peak or below the curve's end fails."""
    ipk, peak = weak_inversion_max(gm_id_grid)
    if target > peak:
        raise TableError(f"{corner}: gm/ID = {target:g} above the weak-inversion maximum {peak:.3f}")
    tail = gm_id_grid[ipk:]
    below = np.nonzero(tail <= target)[0]
    if below.size == 0:
        raise TableError(f"{corner}: gm/ID = {target:g} under the table's strong-inversion end "
                         f"{gm_id_grid[-1]:.3f}")
    j = ipk + int(below[0])
    if j == ipk:
        return float(vg[j])
    return brentq(lambda v: float(spline(v)) - target, vg[j - 1], vg[j], xtol=1e-7)


_CACHE = {}


def table_path(corner, folder=BUILD):
    return Path(folder) / corner / "table.raw"


def load(corner, folder=BUILD):
    path = table_path(corner, folder)
    if not path.exists():
        raise TableError(f"no table for corner {corner!r} ({path} missing; run make tables)")
    key = (str(path), path.stat().st_mtime_ns)
    if key not in _CACHE:
        t = Table(path)
        if t.corner != corner:
            raise TableError(f"{path}: holds corner {t.corner!r}, not {corner!r}")
        _CACHE[key] = t
    return _CACHE[key]


# BUILD

def build_corner(corner, folder=BUILD, vdd=1.2):
    fields = {"corner": corner.name, "process": corner.process, "temp_c": f"{corner.temp_c:g}",
              "devices": "nmos,pmos", "w_um": _fmt(W_UM), "l_um": _fmt(L_UM), "vsb_v": _fmt(VSB_V),
              "vgs_v": f"0:{vdd:g}", "vds_v": f"0:{vdd:g}"}
    run = Path(folder) / corner.name
    deck = sweep_deck("batlad device table", fields, corner.process, corner.temp_c, list(DEVICES),
                      W_UM, L_UM, VSB_V, _axis(0, vdd, VGS_STEP), _axis(0, vdd, VDS_STEP))
    run_ngspice(deck, run)
    Table(run / "table.raw")
    return run / "table.raw"


# NOTE FIGURES

NOTE_GM_ID = (5.0, 10.0, 15.0, 20.0)
NOTE_L_UM = (0.13, 0.5, 2.0)
NOTE_BIAS = {"w_um": 2.0, "vds": 0.6, "vsb": 0.0}


def note_tables(spec, folder=BUILD):
    """Markdown tables of ID/W, gm/gds and fT against gm/ID at three
    lengths, for each corner and device."""
    out = []
    for c in spec.corners.values():
        t = load(c.name, folder)
        for dev in DEVICES:
            out.append(f"{c.name} ({c.process}, {c.temp_c:g} C), {dev}:\n")
            head = ["gm/ID (1/V)"] + [f"ID/W (uA/um) L={l:g}" for l in NOTE_L_UM] \
                + [f"gm/gds L={l:g}" for l in NOTE_L_UM] + [f"fT (GHz) L={l:g}" for l in NOTE_L_UM]
            out.append("| " + " | ".join(head) + " |")
            out.append("|" + "---|" * len(head))
            for g in NOTE_GM_ID:
                pts = [t.point(dev, NOTE_BIAS["w_um"], l, NOTE_BIAS["vds"], NOTE_BIAS["vsb"], gm_id=g)
                       for l in NOTE_L_UM]
                cells = [f"{g:g}"] + [f"{p['id_w_ua_um']:.3g}" for p in pts] \
                    + [f"{p['gm_gds']:.3g}" for p in pts] + [f"{p['ft_ghz']:.3g}" for p in pts]
                out.append("| " + " | ".join(cells) + " |")
            out.append("")
    return "\n".join(out)


# TEST SLICE

SLICE = {"w_um": (1.0, 2.0), "l_um": (0.5, 1.0), "vsb_v": (0.0, 0.3), "vgs_v": (0.2, 0.8), "vds_v": (0.5, 0.7)}


def write_slice(out):
    """Small ascii table of the typical corner for fast look-up tests."""
    fields = {"corner": "typical", "process": "tt", "temp_c": "27", "devices": "nmos",
              "w_um": _fmt(SLICE["w_um"]), "l_um": _fmt(SLICE["l_um"]), "vsb_v": _fmt(SLICE["vsb_v"]),
              "vgs_v": "{:g}:{:g}".format(*SLICE["vgs_v"]), "vds_v": "{:g}:{:g}".format(*SLICE["vds_v"])}
    run = BUILD / "slice"
    deck = sweep_deck("batlad device table, slice written by python3 -m batlad tables slice",
                      fields, "tt", 27.0, ["nmos"], SLICE["w_um"], SLICE["l_um"], SLICE["vsb_v"],
                      _axis(*SLICE["vgs_v"], VGS_STEP), _axis(*SLICE["vds_v"], VDS_STEP), ascii_out=True)
    run_ngspice(deck, run)
    Table(run / "table.raw")
    Path(out).write_bytes((run / "table.raw").read_bytes())
