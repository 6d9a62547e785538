import math

import numpy as np
from scipy.optimize import brentq

from . import ladder

F_REF_HZ = 10e3             # gain read here, as the ac bench does
DROP_DB = 3.01
ATTEN_AT = ladder.ATTEN_AT
F_STOP_HZ = 10e9            # default end of the -3 dB search
POINTS_PER_DECADE = 50
FD_STEP = 1e-4              # coefficient step of the sensitivities
SINGULAR_REL = 1e-9         # a leading minor this small against its diagonal is zero
NOISE_F_HZ = 10e6


class ModelError(ValueError):
    pass


# INPUT CHECKS

def _is_number(v):
    return (isinstance(v, (int, float, np.integer, np.floating)) and not isinstance(v, bool)
            and math.isfinite(v))


def check_number(name, v, low=0.0, strict=True, high=None):
    """v as a float, or a ModelError; low None takes any sign."""
    ok = (_is_number(v) and (low is None or (v > low if strict else v >= low))
          and (high is None or v < high))
    if not ok:
        bound = "" if low is None else (f" above {low:g}" if strict else f" at least {low:g}")
        if high is not None:
            bound += f"{' and' if bound else ''} below {high:g}"
        raise ModelError(f"{name} must be a finite number{bound}, got {v!r}")
    return float(v)


def check_values(name, values, count, low=0.0, strict=True, high=None):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ModelError(f"{name} must be a list of {count} numbers, got {values!r}")
    if len(values) != count:
        raise ModelError(f"{name} has {len(values)} values, the ladder has {count} integrators")
    return [check_number(f"{name}[{i}]", v, low, strict, high) for i, v in enumerate(values, 1)]


def order_of(values):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ModelError(f"expected one value an integrator, got {values!r}")
    try:
        ladder.check_order(len(values))
    except ladder.LadderError as e:
        raise ModelError(f"{len(values)} integrators: {e}") from None
    return len(values)


def own_losses(n):
    """The termination loss each integrator of the graph carries (1 at the
    ends, 2 for a lone integrator, 0 in the middle)."""
    a, _ = ladder.graph(n)
    return [-a[i, i] for i in range(n)]


def feedback_units(ks):
    """Units of the feedback copies: k less the integrator's termination
    loss, so the differential loss is exactly that termination."""
    n = order_of(ks)
    ks = check_values("ks", ks, n, low=1.0, strict=False)
    out = []
    for i, (k, loss) in enumerate(zip(ks, own_losses(n)), 1):
        if k - loss < 0:
            raise ModelError(f"integrator {i} carries a loss of {loss:g} units and needs k of at "
                             f"least {loss:g} for its feedback copies, got {k:g}")
        out.append(k - loss)
    return ks, out


def output_copies(n):
    """Output pairs as (integrator, node), one to each neighbouring node of
    the graph and the last integrator's to the filter output (node n)."""
    a, _ = ladder.graph(n)
    out = [(j, i) for j in range(n) for i in range(n) if i != j and a[i, j] != 0]
    return out + [(n - 1, n)]


def arriving_pairs(n):
    """Output pairs that arrive at each integrator's input node."""
    arrive = [0] * n
    for _, i in output_copies(n):
        if i < n:
            arrive[i] += 1
    return arrive


def output_pairs(n):
    pairs = [0] * n
    for j, _ in output_copies(n):
        pairs[j] += 1
    return pairs


# REAL INTEGRATORS

def real_integrators(taus, a0s=None, fps_hz=None):
    """Time constants, extra loss 1/a0 and lag 1/(2 pi fp) of each
    integrator; None stands for an ideal integrator."""
    n = order_of(taus)
    taus = np.array(check_values("taus", taus, n))
    loss = np.zeros(n) if a0s is None else 1 / np.array(check_values("a0s", a0s, n))
    lag = np.zeros(n) if fps_hz is None else 1 / (2 * math.pi * np.array(check_values("fps_hz", fps_hz, n)))
    return taus, loss, lag


def inverse(integ, s):
    """1 / transfer of each integrator, (s tau + 1/a0)(1 + s / (2 pi fp)),
    shape (frequencies, integrators)."""
    taus, loss, lag = integ
    s = np.atleast_1d(np.asarray(s, dtype=complex))[:, None]
    return (s * taus + loss) * (1 + s * lag)


def transfers(inv, a, c):
    """Transfer from a current into each node to the output c.x, where
    diag(inv) x - a x = injection: row f is c^T (diag(inv_f) - a)^-1."""
    n = a.shape[0]
    m = inv[:, :, None] * np.eye(n) - a
    rhs = np.broadcast_to(np.asarray(c, dtype=complex), (inv.shape[0], n))[..., None]
    try:
        return np.linalg.solve(np.swapaxes(m, 1, 2), rhs)[..., 0]
    except np.linalg.LinAlgError:
        raise ModelError("the graph is singular: the loop has no finite solution") from None


def filter_response(taus, f_hz, a0s=None, fps_hz=None):
    """I_out / I_in at f_hz (above 0) with real integrators: integrator i is
    1 / (s tau_i + 1/a0_i) / (1 + s / (2 pi fp_i)). The lossy ends already
    subtract their unit loss in the graph, so a finite a0 there adds the
    loss 1/a0 on top of it; for the lossless middle a0 is its own A0."""
    taus, loss, lag = real_integrators(taus, a0s, fps_hz)
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    if not (np.all(np.isfinite(f)) and np.all(f > 0)):
        raise ModelError(f"frequencies must be finite and above 0 Hz, got {f_hz!r}")

    def integrator(i, s):
        return 1 / ((s * taus[i] + loss[i]) * (1 + s * lag[i]))

    return ladder.response(list(taus), 2j * math.pi * f, integrator=integrator)


# AC FIGURES

def level_db(h_of_hz, f_hz):
    mag = np.abs(np.asarray(h_of_hz(np.asarray(f_hz, dtype=float))))
    if not (np.all(np.isfinite(mag)) and np.all(mag > 0)):
        raise ModelError("the response is zero or not finite")
    return 20 * np.log10(mag)


def log_grid(f_stop_hz):
    """The frequencies the figures are read on: from 10 kHz to f_stop_hz,
    POINTS_PER_DECADE a decade."""
    f_stop_hz = check_number("f_stop_hz", f_stop_hz, low=F_REF_HZ)
    count = int(math.ceil(POINTS_PER_DECADE * math.log10(f_stop_hz / F_REF_HZ))) + 1
    return np.logspace(math.log10(F_REF_HZ), math.log10(f_stop_hz), count)


def ac_figures(h_of_hz, f_stop_hz=F_STOP_HZ):
    """gain_db at 10 kHz, f3db_mhz at the highest crossing 3.01 dB below it
    and atten3x_db = gain_db less the gain at 3 x f3db, as the ac bench
    prints them. h_of_hz takes an array of frequencies. The search steps
    through a log grid, so a dip narrower than one step is not seen."""
    f = log_grid(f_stop_hz)
    count = len(f)
    mag_db = level_db(h_of_hz, f)
    gain_db = float(mag_db[0])
    level = gain_db - DROP_DB

    last = np.nonzero(mag_db >= level)[0][-1]
    if last == count - 1:
        raise ModelError(f"no crossing {DROP_DB} dB under the 10 kHz gain up to "
                         f"{f_stop_hz / 1e6:g} MHz")

    def excess(log_f):
        return level_db(h_of_hz, [10 ** log_f])[0] - level

    log_f3db = brentq(excess, math.log10(f[last]), math.log10(f[last + 1]), xtol=1e-14, maxiter=200)
    f3db = 10 ** log_f3db
    atten = gain_db - level_db(h_of_hz, [ATTEN_AT * f3db])[0]
    return {"gain_db": gain_db, "f3db_mhz": f3db / 1e6, "atten3x_db": float(atten)}


def poles_hz(taus, a0s=None, fps_hz=None):
    """Poles of the filter with real integrators, s / (2 pi) in Hz: roots of
    det(diag(1 / integrator_i(s)) - A) by the tridiagonal recursion, in s
    scaled by the mean tau to keep the coefficients near 1."""
    taus, loss, lag = real_integrators(taus, a0s, fps_hz)
    n = len(taus)
    a, _ = ladder.graph(n)
    w0 = 1 / float(np.mean(taus))
    prev, cur = np.array([1.0]), np.array([1.0])
    for k in range(n):
        diag = np.polysub(np.polymul([taus[k] * w0, loss[k]], [lag[k] * w0, 1.0]), [a[k, k]])
        coupling = a[k, k - 1] * a[k - 1, k] if k > 0 else 0.0
        prev, cur = cur, np.polysub(np.polymul(diag, cur), coupling * prev)
    return np.roots(np.trim_zeros(cur, "f")) * w0 / (2 * math.pi)


def check_stable(taus, a0s=None, fps_hz=None):
    """An unstable filter still has an AC response; refuse it before its
    figures are read."""
    right = [p for p in poles_hz(taus, a0s, fps_hz) if p.real >= 0]
    if right:
        listed = ", ".join(f"{p.real / 1e6:.4g}{p.imag / 1e6:+.4g}j MHz" for p in right)
        raise ModelError(f"the filter is unstable: pole at {listed}")


def peaking_db(taus, a0s=None, fps_hz=None, f_stop_hz=F_STOP_HZ):
    """Highest gain over the 10 kHz gain on the log grid of ac_figures, 0
    for a response that never rises; read as the ac bench reads it."""
    mag_db = level_db(lambda x: filter_response(taus, x, a0s, fps_hz), log_grid(f_stop_hz))
    return float(np.max(mag_db) - mag_db[0])


def filter_figures(taus, a0s=None, fps_hz=None, f_stop_hz=F_STOP_HZ):
    check_stable(taus, a0s, fps_hz)
    return ac_figures(lambda f: filter_response(taus, f, a0s, fps_hz), f_stop_hz)


# COMMON MODE
# Crossed wires negate differential signals only, so every coupling of the
# common-mode graph is +1 and the feedback copies add to the main device.

def cm_graph(ks):
    """Common-mode graph s T I = A I + b I_in: loss k + k_f on the diagonal
    (2k in the middle, 2k - 1 at the ends), +1 to each neighbour."""
    ks, kf = feedback_units(ks)
    n = len(ks)
    a = np.zeros((n, n))
    for i in range(n):
        a[i, i] = -(ks[i] + kf[i])
        if i > 0:
            a[i, i - 1] = 1.0
        if i < n - 1:
            a[i, i + 1] = 1.0
    b = np.zeros(n)
    b[0] = 1.0
    return a, b


def cm_leading_minors(ks):
    """Leading minors of -A at DC by the tridiagonal recursion; the last is
    the loop's DC determinant."""
    a, _ = cm_graph(ks)
    minors = []
    prev, cur = 1.0, 1.0
    for i in range(a.shape[0]):
        nxt = -a[i, i] * cur - (a[i, i - 1] * a[i - 1, i] * prev if i > 0 else 0.0)
        prev, cur = cur, nxt
        minors.append(cur)
    return minors


def cm_dc_determinant(ks):
    return cm_leading_minors(ks)[-1]


def check_cm_loop(ks):
    """The common-mode DC loop has a finite, stable operating point only if
    -A is positive definite: every leading minor above zero."""
    a, _ = cm_graph(ks)
    scale = 1.0
    for i, minor in enumerate(cm_leading_minors(ks)):
        scale *= -a[i, i]
        if minor <= SINGULAR_REL * scale:
            raise ModelError(f"common-mode DC loop has no finite operating point: leading minor "
                             f"{i + 1} of its determinant is {minor:.3g} at k = "
                             f"{', '.join(f'{k:g}' for k in ks)}")


def cm_gain(ks, taus, f_hz):
    """I_out,c / I_in,c at f_hz (0 allowed) with ideal integrators."""
    check_cm_loop(ks)
    n = len(ks)
    taus = np.array(check_values("taus", taus, n))
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    if not (np.all(np.isfinite(f)) and np.all(f >= 0)):
        raise ModelError(f"frequencies must be finite and at least 0 Hz, got {f_hz!r}")
    a, _ = cm_graph(ks)
    c = np.zeros(n)
    c[-1] = 1.0
    inv = 2j * math.pi * f[:, None] * taus
    return transfers(inv, a, c)[:, 0]


def cm_dc_gain(ks):
    return float(np.real(cm_gain(ks, [1.0] * len(ks), 0.0)[0]))


# MISMATCH OF GAIN, ATTENUATION AND CUT-OFF
# Each integrator's mismatch is described by its unit counts and its
# units' figures (mismatch_units): fingers a half of the main device (n_m),
# of each feedback copy (n_f), of the input node's sinks (n_b = n_m + n_f)
# and of each output copy and its replica (n_o); the signal units' gm/ID and
# kappa = d ln gm / d ln ID; one finger's own sigma of VT (V) and of beta
# (fraction), signal and sink units; and the relative sigma of the unit bias
# that the integrator's bias line sets for all its sinks at once.
#
# A group of N fingers (over both halves) moves by its mean, sigma / sqrt(N)
# in VT and in beta, each an independent variable. At the group's own gate
# voltage a VT step dVT moves its current by -gm/ID dVT and its gm by
# -kappa gm/ID dVT; a beta step moves both by dbeta. The differential graph
# sees the mean of the two halves:
# - gm errors of the main and feedback devices move the integrator's loss
#   by (n_m gm_m - n_f gm_f) / n_o in output-copy units, and each output
#   copy's its coupling;
# - current errors of every device on a node, the sinks' and the bias
#   line's included, move the node's common-mode DC, which the
#   common-mode balance M z = r spreads over the nodes: z_j is the relative
#   current shift of the units on gate j, M = n_b on the diagonal and n_o
#   from each sender, r_j the node's excess of sink current. A shift z_j
#   scales every gm on gate j by kappa z_j, which moves that integrator's
#   tau and so the cut-off.
# The bias lines are common to both halves, so they add nothing to the
# differential offset (offset_terms).
#
# The output copies may be of a unit of their own (unit_output), with their
# own gm/ID, kappa and sigmas and a current of current_output main-unit
# currents each. A gate step that moves the main units' current by z moves
# the copies' by t z (t their gm/ID over the main units'), and one copy
# unit's gm is q = t x current_output main units' gm. So M takes n_o q
# from each sender, and the loss (n_m - n_f) / (n_o q) in the coupling's
# units. Of the main unit's size all three ratios are 1.

UNIT_FIELDS = ("main_units", "feedback_units", "output_units", "gm_id_main", "kappa_main", "svt_main_v",
               "sbeta_main", "gm_id_bias", "svt_bias_v", "sbeta_bias", "sigma_line", "gm_id_output",
               "kappa_output", "svt_output_v", "sbeta_output", "current_output")


def mismatch_units(main_units, feedback_units, output_units, gm_id_main, kappa_main, svt_main_v, sbeta_main,
                   gm_id_bias, svt_bias_v, sbeta_bias, sigma_line=0.0, gm_id_output=None, kappa_output=None,
                   svt_output_v=None, sbeta_output=None, current_output=1.0):
    """One integrator's entry of mismatch_basis, checked. The output
    copies' figures are the main unit's where they are not given."""
    out = {}
    for name, v in (("main_units", main_units), ("output_units", output_units)):
        out[name] = check_number(name, v)
    out["feedback_units"] = check_number("feedback_units", feedback_units, strict=False)
    for name, v in (("gm_id_main", gm_id_main), ("kappa_main", kappa_main), ("gm_id_bias", gm_id_bias)):
        out[name] = check_number(name, v)
    for name, v in (("svt_main_v", svt_main_v), ("svt_bias_v", svt_bias_v)):
        out[name] = check_number(name, v, strict=False, high=0.1)
    for name, v in (("sbeta_main", sbeta_main), ("sbeta_bias", sbeta_bias), ("sigma_line", sigma_line)):
        out[name] = check_number(name, v, strict=False, high=1.0)
    own = {"gm_id_output": (gm_id_output, "gm_id_main", {}),
           "kappa_output": (kappa_output, "kappa_main", {}),
           "svt_output_v": (svt_output_v, "svt_main_v", {"strict": False, "high": 0.1}),
           "sbeta_output": (sbeta_output, "sbeta_main", {"strict": False, "high": 1.0})}
    for name, (v, main, bounds) in own.items():
        out[name] = out[main] if v is None else check_number(name, v, **bounds)
    out["current_output"] = check_number("current_output", current_output)
    return out


def output_ratios(u):
    """(t, q) of one entry: the output copy's gm/ID over the main unit's,
    and one copy unit's gm over one main unit's."""
    t = u["gm_id_output"] / u["gm_id_main"]
    return t, t * u["current_output"]


def _check_units(units, n):
    if isinstance(units, (str, bytes, dict)) or not hasattr(units, "__len__"):
        raise ModelError(f"units must be a list of one entry an integrator, got {units!r}")
    if len(units) != n:
        raise ModelError(f"units has {len(units)} entries, the ladder has {n} integrators")
    for i, u in enumerate(units, 1):
        if not isinstance(u, dict) or set(u) != set(UNIT_FIELDS):
            raise ModelError(f"units[{i}] is not an entry of mismatch_units")
    return units


def cm_balance(units):
    """M of the common-mode DC balance: n_b on the diagonal, n_o q from each
    integrator that sends an output pair to the node."""
    n = len(units)
    m = np.diag([u["main_units"] + u["feedback_units"] for u in units]).astype(float)
    for j, i in output_copies(n):
        if i < n:
            m[i, j] += units[j]["output_units"] * output_ratios(units[j])[1]
    return m


def output_dc_shifts(units, i_main_a, error_a):
    """Relative shift z of the main units' current on each gate when each
    integrator's output pairs carry a DC error into the nodes they feed:
    M z = r of the common-mode balance, each column of M scaled by its
    gate's main-unit current i_main_a (A). error_a[j] is each of
    integrator j's outputs' excess of replica current over copy current
    (A, one half of a pair); a positive error raises the current of the
    units on the fed node's gate."""
    n = order_of(units)
    units = _check_units(units, n)
    i_main_a = check_values("i_main_a", i_main_a, n)
    error_a = check_values("error_a", error_a, n, low=None)
    r = np.zeros(n)
    for j, i in output_copies(n):
        if i < n:
            r[i] += error_a[j]
    try:
        return np.linalg.solve(cm_balance(units) * np.asarray(i_main_a)[None, :], r)
    except np.linalg.LinAlgError:
        raise ModelError("the common-mode DC balance is singular") from None


def mismatch_basis(units):
    """Independent unit-normal mismatch variables of the differential graph
    as (sigma, d_a, d_c): one sigma of a variable moves the coupling matrix
    by sigma * d_a and the output vector by sigma * d_c."""
    n = order_of(units)
    units = _check_units(units, n)
    a, _ = ladder.graph(n)
    copies = output_copies(n)
    ratios = [output_ratios(u) for u in units]
    try:
        m_inv = np.linalg.inv(cm_balance(units))
    except np.linalg.LinAlgError:
        raise ModelError("the common-mode DC balance is singular") from None
    out = []

    def add(sigma, r, loss, copy):
        """r: excess sink current at each node in unit currents; loss and
        copy: gm errors of the loss (in the copies' gm) and of each copy."""
        if sigma == 0.0:
            return
        z = m_inv @ np.asarray(r, dtype=float)
        d_a = np.zeros((n, n))
        d_c = np.zeros(n)
        for j, u in enumerate(units):
            shift = u["kappa_main"] * z[j]
            own_loss = (u["main_units"] - u["feedback_units"]) / (u["output_units"] * ratios[j][1])
            d_a[j, j] -= loss.get(j, 0.0) + own_loss * shift
        for j, i in copies:
            step = copy.get((j, i), 0.0) + units[j]["kappa_output"] * ratios[j][0] * z[j]
            if i == n:
                d_c[j] += step
            else:
                d_a[i, j] += a[i, j] * step
        out.append((sigma, d_a, d_c))

    def steps(u, kind):
        """(sigma, current step, gm step) of one finger's VT and beta
        variables, unit-normal."""
        gm_id = u[f"gm_id_{kind}"]
        kappa = u[f"kappa_{kind}"] if kind in ("main", "output") else 1.0
        return ((u[f"svt_{kind}_v"], -gm_id, -kappa * gm_id), (u[f"sbeta_{kind}"], 1.0, 1.0))

    zero = [0.0] * n
    for j, u in enumerate(units):
        nm, nf, no = u["main_units"], u["feedback_units"], u["output_units"]
        nb = nm + nf
        no_gm = no * ratios[j][1]           # the copies' gm in main units
        targets = [i for jj, i in copies if jj == j]
        for (sigma, cur, gm), (sigma_o, cur_o, gm_o) in zip(steps(u, "main"), steps(u, "output")):
            # main device: 2 n_m fingers
            s = sigma / math.sqrt(2 * nm)
            r = list(zero)
            r[j] = -nm * cur
            add(s, r, {j: nm / no_gm * gm}, {})
            # feedback copies: 2 n_f fingers
            if nf > 0:
                s = sigma / math.sqrt(2 * nf)
                r = list(zero)
                r[j] = -nf * cur
                add(s, r, {j: -nf / no_gm * gm}, {})
            # each output copy: 2 n_o fingers
            for i in targets:
                r = list(zero)
                if i < n:
                    r[i] = -no * u["current_output"] * cur_o
                add(sigma_o / math.sqrt(2 * no), r, {}, {(j, i): gm_o})
        for sigma, cur, _ in steps(u, "bias"):
            # the node's sinks and each output pair's replicas
            r = list(zero)
            r[j] = nb * cur
            add(sigma / math.sqrt(2 * nb), r, {}, {})
            for i in targets:
                if i < n:
                    r = list(zero)
                    r[i] = no * cur
                    add(sigma / math.sqrt(2 * no), r, {}, {})
        # the bias line: every sink and replica of the integrator
        r = list(zero)
        r[j] = nb
        for i in targets:
            if i < n:
                r[i] += no
        add(u["sigma_line"], r, {}, {})
    return out


def perturbed_figures(integ, d_a, d_c, f_stop_hz=F_STOP_HZ):
    """ac figures of the graph with its couplings moved by d_a and the
    output copy by d_c."""
    n = len(integ[0])
    a, _ = ladder.graph(n)
    c = np.zeros(n)
    c[-1] = 1.0
    a, c = a + d_a, c + d_c

    def h(f):
        return transfers(inverse(integ, 2j * math.pi * np.asarray(f)), a, c)[:, 0]

    return ac_figures(h, f_stop_hz)


SIGMA_FIGURES = ("gain_db", "atten3x_db", "f3db_mhz")


def gain_sigmas(taus, units, a0s=None, fps_hz=None, f_stop_hz=F_STOP_HZ):
    """First-order sigma of gain_db, atten3x_db and f3db_mhz: each figure's
    central differences against every coupling and loss the basis moves,
    combined over the variables of mismatch_basis and summed in power."""
    integ = real_integrators(taus, a0s, fps_hz)
    n = len(integ[0])
    basis = mismatch_basis(_check_units(units, n))
    places = [("a", j, j) for j in range(n)] + [("a", i, j) for j, i in output_copies(n) if i < n] \
        + [("c", j, None) for j, i in output_copies(n) if i == n]
    slope = []
    for kind, i, j in places:
        d_a, d_c = np.zeros((n, n)), np.zeros(n)
        if kind == "a":
            d_a[i, j] = FD_STEP
        else:
            d_c[i] = FD_STEP
        up = perturbed_figures(integ, d_a, d_c, f_stop_hz)
        down = perturbed_figures(integ, -d_a, -d_c, f_stop_hz)
        slope.append({key: (up[key] - down[key]) / (2 * FD_STEP) for key in SIGMA_FIGURES})
    var = dict.fromkeys(SIGMA_FIGURES, 0.0)
    for sigma, d_a, d_c in basis:
        move = [d_a[i, j] if kind == "a" else d_c[i] for kind, i, j in places]
        for key in SIGMA_FIGURES:
            var[key] += (sigma * sum(m * s[key] for m, s in zip(move, slope))) ** 2
    return {key: math.sqrt(v) for key, v in var.items()}


# OUTPUT OFFSET
# Two kinds of DC error enter the graph as currents. An output copy against
# its replica mbo enters the node it feeds (the filter output for the last
# integrator's outputs). An integrator's own bias units mb against its main
# and feedback units enter its own input node; that node carries k + k_f
# units a side.

def offset_terms(ks, sigma_main, sigma_bias, ib_a, sigma_output=None, io_a=None):
    """DC errors as (integrator, node, kind, sigma of the differential
    error current in A). A unit is off by sigma / sqrt(2) (sigma one unit
    against another) and the two sides are independent, so an error over u
    main-device units and u bias units has a differential sigma of
    I_B sqrt(u (sigma_main^2 + sigma_bias^2)). An output pair's copy has
    sigma_output and carries io_a where they are given (an output copy of
    its own size), the main unit's sigma and ib_a where not."""
    ks, kf = feedback_units(ks)
    n = len(ks)
    sigma_main = check_values("sigma_main", sigma_main, n, strict=False, high=1.0)
    sigma_bias = check_values("sigma_bias", sigma_bias, n, strict=False, high=1.0)
    ib_a = check_values("ib_a", ib_a, n)
    sigma_output = sigma_main if sigma_output is None else \
        check_values("sigma_output", sigma_output, n, strict=False, high=1.0)
    io_a = ib_a if io_a is None else check_values("io_a", io_a, n)
    out = []
    for j, node in output_copies(n):
        copy = sigma_output[j] * (io_a[j] / ib_a[j])
        out.append((j, node, "output pair", ib_a[j] * math.hypot(copy, sigma_bias[j])))
    for i in range(n):
        units = ks[i] + kf[i]
        spread = math.hypot(sigma_main[i], sigma_bias[i])
        out.append((i, i, "node source", ib_a[i] * math.sqrt(units) * spread))
    return out


def dc_transfers(n, a0s=None):
    """Transfer from a DC current into each node to the output, and 1 for
    the output itself."""
    loss = np.zeros(n) if a0s is None else 1 / np.array(check_values("a0s", a0s, n))
    a, _ = ladder.graph(n)
    c = np.zeros(n)
    c[-1] = 1.0
    h = np.real(transfers(loss[None, :].astype(complex), a, c)[0])
    return list(h) + [1.0]


def offset_sigma_ua(ks, sigma_main, sigma_bias, ib_a, a0s=None, sigma_output=None, io_a=None):
    """sigma of the differential output offset current in uA."""
    terms = offset_terms(ks, sigma_main, sigma_bias, ib_a, sigma_output, io_a)
    h = dc_transfers(len(ks), a0s)
    return math.sqrt(sum((h[node] * sigma) ** 2 for _, node, _, sigma in terms)) * 1e6


# NOISE

def input_noise_pa_rthz(taus, node_psd_a2hz, output_psd_a2hz, f_hz=NOISE_F_HZ,
                        a0s=None, fps_hz=None):
    """Input-referred noise current: node_psd_a2hz (A^2/Hz, differential)
    enters each integrator's input node and output_psd_a2hz the output;
    sqrt(sum |H_node|^2 S_node + S_out) / |H_in|."""
    integ = real_integrators(taus, a0s, fps_hz)
    n = len(taus)
    psd = np.array(check_values("node_psd_a2hz", node_psd_a2hz, n, strict=False))
    out_psd = check_number("output_psd_a2hz", output_psd_a2hz, strict=False)
    f_hz = check_number("f_hz", f_hz)
    a, _ = ladder.graph(n)
    c = np.zeros(n)
    c[-1] = 1.0
    h = transfers(inverse(integ, 2j * math.pi * f_hz), a, c)[0]
    out = float(np.sum(np.abs(h) ** 2 * psd)) + out_psd
    return math.sqrt(out) / abs(h[0]) * 1e12


# POWER

def power_w(vdd_v, integrators, bias_budget_a):
    """Supply power: integrator (I_B per unit, k, output pairs[, k_f]) draws
    I_B for each of its 2 (k + k_f) input-node bias units mb (k_f = k unless
    given; k - 1 at a lossy end), 2 replicas mbo an output pair, and I_B
    each in IBIAS (mcr) and in the BG line (mcr2, mbr); the bias block draws
    bias_budget_a."""
    vdd_v = check_number("vdd_v", vdd_v)
    current = check_number("bias_budget_a", bias_budget_a, strict=False)
    if isinstance(integrators, (str, bytes)) or not hasattr(integrators, "__len__") or not integrators:
        raise ModelError(f"integrators must be a list of (I_B, k, outputs[, k_f]), got {integrators!r}")
    for i, item in enumerate(integrators, 1):
        if isinstance(item, (str, bytes)) or not hasattr(item, "__len__") or len(item) not in (3, 4):
            raise ModelError(f"integrator {i} must be (I_B in A, k, output pairs[, k_f]), got {item!r}")
        ib = check_number(f"integrator {i} I_B", item[0])
        k = check_number(f"integrator {i} k", item[1], low=1.0, strict=False)
        kf = k if len(item) == 3 else check_number(f"integrator {i} k_f", item[3], strict=False)
        outputs = item[2]
        if isinstance(outputs, bool) or not isinstance(outputs, (int, np.integer)) or outputs < 1:
            raise ModelError(f"integrator {i} output pairs must be a whole number of at least 1, "
                             f"got {outputs!r}")
        current += ib * (2 * (k + kf) + 2 * outputs + 2)
    return vdd_v * current
