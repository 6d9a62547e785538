import math

import numpy as np
import pytest
from scipy import signal

from batlad import ladder
from batlad.__main__ import main as batlad_main

RIPPLES = (0.1, 0.5, 1.0, 3.0)
CASES = ([(n, "butterworth", None) for n in ladder.ORDERS]
         + [(n, "chebyshev", r) for n in ladder.ORDERS for r in RIPPLES])


def prototype_poles(order, response, ripple_db):
    if response == "butterworth":
        _, p, _ = signal.buttap(order)
        return p
    _, p, _ = signal.cheb1ap(order, ripple_db)
    return p / ladder.edge_to_3db(order, response, ripple_db)


# AGAINST SCIPY

@pytest.mark.parametrize("order,response,ripple_db", CASES)
def test_denominator_matches_scipy_prototype(order, response, ripple_db):
    taus = ladder.taus_norm(order, response, ripple_db)
    _, den = ladder.polynomial(taus)
    ours = den / den[0]
    ref = np.real(np.poly(prototype_poles(order, response, ripple_db)))
    assert len(ours) == order + 1
    assert np.max(np.abs(ours - ref) / np.abs(ref)) < 1e-9


@pytest.mark.parametrize("order,ripple_db",
                         [(n, r) for n in ladder.ORDERS for r in RIPPLES])
def test_chebyshev_3db_point_at_cutoff(order, ripple_db):
    taus = ladder.taus_norm(order, "chebyshev", ripple_db)
    assert abs(ladder.f3db_norm(taus) - 1.0) < 1e-6


@pytest.mark.parametrize("order,response,ripple_db", CASES)
def test_dc_gain_half(order, response, ripple_db):
    taus = ladder.taus_norm(order, response, ripple_db)
    assert abs(ladder.response(taus, 0.0)[0] - 0.5) < 1e-12


@pytest.mark.parametrize("order,response,ripple_db", [CASES[1], CASES[-1]])
def test_polynomial_agrees_with_solved_graph(order, response, ripple_db):
    taus = ladder.taus_norm(order, response, ripple_db)
    num, den = ladder.polynomial(taus)
    s = 1j * np.array([0.1, 0.7, 1.0, 2.5])
    direct = ladder.response(taus, s)
    assert np.allclose(np.polyval(num, s) / np.polyval(den, s), direct, rtol=1e-12)


# HAND POINTS

def test_third_order_butterworth_by_hand():
    # g_k = 2 sin((2k - 1) pi / 6): 1, 2, 1; |H|^2 = 1 / (1 + w^6) at 3x:
    # 10 log10(730) = 28.633 dB
    fig = ladder.figures(3, "butterworth")
    assert fig["g"] == pytest.approx([1.0, 2.0, 1.0], abs=1e-12)
    assert fig["atten3x_db"] == pytest.approx(28.633, abs=0.001)
    assert fig["dc_gain_db"] == pytest.approx(-6.0206, abs=1e-4)


def test_eq_4_25_order_three():
    # the reference's eq. 4.25: s^3 t1 t2 t3 + s^2 (t1 t2 + t2 t3)
    # + s (t1 + t2 + t3) + 2, numerator 1, for unequal time constants
    t1, t2, t3 = 1.3, 0.7, 2.1
    num, den = ladder.polynomial([t1, t2, t3])
    assert num == pytest.approx([1.0])
    assert den == pytest.approx([t1 * t2 * t3, t1 * t2 + t2 * t3, t1 + t2 + t3, 2.0])


def test_chebyshev_one_db_table_values():
    # Chebyshev 1 dB, order 3, ripple-edge normalised: 2.0236, 0.9941, 2.0236
    assert ladder.g_values(3, "chebyshev", 1.0) == pytest.approx(
        [2.0236, 0.9941, 2.0236], abs=1e-4)


def test_time_constants_scale_with_cutoff():
    taus = ladder.time_constants(3, "butterworth", None, 10e6)
    omega_c = 2 * math.pi * 10e6
    assert taus == pytest.approx([1 / omega_c, 2 / omega_c, 1 / omega_c], rel=1e-12)


def test_lossy_integrators_lower_the_dc_gain():
    taus = ladder.taus_norm(3, "butterworth")
    ideal = ladder.response(taus, 0.01j)[0]
    lossy = ladder.response(taus, 0.01j, integrator=lambda i, s: 1 / (s * taus[i] + 0.05))
    assert abs(lossy) < abs(ideal)


# BAD INPUT

@pytest.mark.parametrize("order", [0, 2, 4, 8, 10, 11, -3])
def test_order_refused(order):
    with pytest.raises(ladder.LadderError, match="order"):
        ladder.g_values(order, "butterworth")


@pytest.mark.parametrize("order", [True, 3.0, "3"])
def test_order_wrong_type_refused(order):
    with pytest.raises(ladder.LadderError, match="integer"):
        ladder.g_values(order, "butterworth")


@pytest.mark.parametrize("response,ripple_db,match", [
    ("chebyshev", None, "needs its ripple"),
    ("butterworth", 1.0, "no ripple"),
    ("chebyshev", 0.0, "above 0"),
    ("chebyshev", -1.0, "above 0"),
    ("chebyshev", 3.01, "at most 3"),
    ("bessel", None, "response"),
])
def test_ripple_and_response_refused(response, ripple_db, match):
    with pytest.raises(ladder.LadderError, match=match):
        ladder.g_values(3, response, ripple_db)


def test_cutoff_not_positive_refused():
    with pytest.raises(ladder.LadderError, match="cut-off"):
        ladder.time_constants(3, "butterworth", None, 0.0)


# COMMAND

def test_command_butterworth(capsys):
    assert batlad_main(["ladder", "3", "butterworth"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(out) == ["g1", "g2", "g3", "dc_gain_db", "f3db_norm", "atten3x_db"]
    assert float(out["g2"]) == pytest.approx(2.0)
    assert float(out["atten3x_db"]) == pytest.approx(28.63, abs=0.01)
    assert float(out["f3db_norm"]) == pytest.approx(1.0, abs=1e-6)


def test_command_chebyshev(capsys):
    assert batlad_main(["ladder", "3", "chebyshev", "--ripple-db", "1"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["g1"]) == pytest.approx(2.0236, abs=1e-4)
    assert float(out["f3db_norm"]) == pytest.approx(1.0, abs=1e-6)


def test_command_even_order_fails(capsys):
    assert batlad_main(["ladder", "4", "butterworth"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "order 4" in captured.err


def test_command_garbled_order_fails():
    with pytest.raises(SystemExit) as e:
        batlad_main(["ladder", "three", "butterworth"])
    assert e.value.code == 2
