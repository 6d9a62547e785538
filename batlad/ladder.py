import argparse
import math
import sys

import numpy as np
from scipy.optimize import brentq

ORDERS = (1, 3, 5, 7, 9)
RESPONSES = ("butterworth", "chebyshev")
ATTEN_AT = 3.0  # attenuation read at 3x the cut-off


class LadderError(ValueError):
    pass


# PROTOTYPE ELEMENTS
# Doubly and equally terminated (R = 1 at both ends), shunt C first, so an
# odd order ends on a shunt C into the load. An even Chebyshev needs unequal
# terminations and an even leapfrog ends on a series L, so only odd orders
# are built.

def check_order(order):
    if isinstance(order, bool) or not isinstance(order, int):
        raise LadderError(f"order must be an integer, got {order!r}")
    if order not in ORDERS:
        raise LadderError(
            f"order {order} can't be built: the equally terminated leapfrog "
            f"of shunt-C integrators takes odd orders 1 to 9 only")


def check_ripple(response, ripple_db):
    if response not in RESPONSES:
        raise LadderError(f"response must be one of {', '.join(RESPONSES)}, got {response!r}")
    if response == "butterworth":
        if ripple_db is not None:
            raise LadderError("a Butterworth ladder takes no ripple")
        return
    if ripple_db is None:
        raise LadderError("a Chebyshev ladder needs its ripple in dB")
    if not (isinstance(ripple_db, (int, float)) and 0 < ripple_db <= 3.0):
        raise LadderError(f"ripple must be above 0 and at most 3 dB, got {ripple_db!r}")


def g_values(order, response, ripple_db=None):
    """Element values, normalised to 1 rad/s at the -3 dB point (Butterworth)
    or at the ripple edge (Chebyshev)."""
    check_order(order)
    check_ripple(response, ripple_db)
    n = order
    a = [math.sin((2 * k - 1) * math.pi / (2 * n)) for k in range(1, n + 1)]
    if response == "butterworth":
        return [2 * ak for ak in a]

    beta = math.log(1 / math.tanh(ripple_db / (40 / math.log(10))))
    gamma = math.sinh(beta / (2 * n))
    b = [gamma ** 2 + math.sin(k * math.pi / n) ** 2 for k in range(1, n + 1)]
    g = [2 * a[0] / gamma]
    for k in range(1, n):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    return g


def edge_to_3db(order, response, ripple_db=None):
    """-3 dB frequency over the ripple edge (1 for Butterworth)."""
    if response == "butterworth":
        return 1.0
    eps = math.sqrt(10 ** (ripple_db / 10) - 1)
    return math.cosh(math.acosh(1 / eps) / order)


def taus_norm(order, response, ripple_db=None):
    """Integrator time constants for a -3 dB point at 1 rad/s."""
    scale = edge_to_3db(order, response, ripple_db)
    return [g * scale for g in g_values(order, response, ripple_db)]


def time_constants(order, response, ripple_db, f3db_hz):
    """tau_i = g_i / omega_c in seconds, omega_c the -3 dB point."""
    if not f3db_hz > 0:
        raise LadderError(f"cut-off must be positive, got {f3db_hz!r}")
    omega_c = 2 * math.pi * f3db_hz
    return [t / omega_c for t in taus_norm(order, response, ripple_db)]


# LEAPFROG GRAPH
# Integrator i takes (I_{i-1} - I_{i+1}) / (s tau_i); the first adds the
# input and its own loss (-I_1), the last its own loss (-I_n): eq. 4.22 to
# 4.24 of the reference for order 3. Written as s T I = A I + b I_in with
# I_out = I_n.

def graph(n):
    a = np.zeros((n, n))
    for i in range(n):
        if i > 0:
            a[i, i - 1] = 1.0
        if i < n - 1:
            a[i, i + 1] = -1.0
    a[0, 0] -= 1.0
    a[n - 1, n - 1] -= 1.0
    b = np.zeros(n)
    b[0] = 1.0
    return a, b


def polynomial(taus):
    """Numerator and denominator of I_out / I_in from the graph, highest
    power first. det(s T - A) by the tridiagonal recursion; the numerator is
    the product of the forward couplings from the input to the output."""
    n = len(taus)
    a, b = graph(n)
    prev = np.array([1.0])
    cur = np.array([taus[0], -a[0, 0]])
    for k in range(1, n):
        diag = np.array([taus[k], -a[k, k]])
        nxt = np.polysub(np.polymul(diag, cur), a[k, k - 1] * a[k - 1, k] * prev)
        prev, cur = cur, nxt
    num = b[0] * np.prod([a[k, k - 1] for k in range(1, n)])
    return np.array([num]), cur


def response(taus, s, integrator=None):
    """I_out / I_in at the complex frequencies s by solving the graph.
    integrator(i, s) gives integrator i's transfer in place of the ideal
    1 / (s tau_i), so lossy or slow integrators can be put in."""
    n = len(taus)
    a, b = graph(n)
    s = np.atleast_1d(np.asarray(s, dtype=complex))
    out = np.empty(s.shape, dtype=complex)
    for j, sj in enumerate(s):
        if integrator is None:
            inv = np.array([sj * t for t in taus])
        else:
            inv = np.array([1 / integrator(i, sj) for i in range(n)])
        m = np.diag(inv) - a
        out[j] = np.linalg.solve(m, b)[n - 1]
    return out


# FIGURES

def f3db_norm(taus):
    """-3 dB point against the DC gain, in rad/s for taus in seconds."""
    h0 = abs(response(taus, 0.0)[0])

    def excess(w):
        return abs(response(taus, 1j * w)[0]) / h0 - 1 / math.sqrt(2)

    hi = 1.0 / min(taus)
    while excess(hi) > 0:
        hi *= 2
    lo = hi
    while excess(lo) < 0:
        lo /= 2
    return brentq(excess, lo, hi, xtol=1e-14, rtol=1e-13, maxiter=200)


def figures(order, response_name, ripple_db=None):
    g = g_values(order, response_name, ripple_db)
    taus = taus_norm(order, response_name, ripple_db)
    h0 = abs(response(taus, 0.0)[0])
    h3 = abs(response(taus, 1j * ATTEN_AT)[0])
    return {
        "g": g,
        "taus": taus,
        "dc_gain_db": 20 * math.log10(h0),
        "f3db_norm": f3db_norm(taus),
        "atten3x_db": 20 * math.log10(h0 / h3),
    }


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m batlad ladder",
        description="element values and figures of the leapfrog ladder prototype")
    parser.add_argument("order", type=int)
    parser.add_argument("response", choices=RESPONSES)
    parser.add_argument("--ripple-db", type=float)
    parser.add_argument("--f3db-mhz", type=float,
                        help="also print the integrators' time constants for this cut-off")
    args = parser.parse_args(argv)
    try:
        fig = figures(args.order, args.response, args.ripple_db)
        taus = (time_constants(args.order, args.response, args.ripple_db, args.f3db_mhz * 1e6)
                if args.f3db_mhz is not None else None)
    except LadderError as e:
        sys.stderr.write(f"error: {e}\n")
        return 1
    for i, g in enumerate(fig["g"], 1):
        print(f"g{i} = {g:.6f}")
    if taus is not None:
        for i, t in enumerate(taus, 1):
            print(f"tau{i}_ns = {t * 1e9:.6f}")
    print(f"dc_gain_db = {fig['dc_gain_db']:.4f}")
    print(f"f3db_norm = {fig['f3db_norm']:.6f}")
    print(f"atten3x_db = {fig['atten3x_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
