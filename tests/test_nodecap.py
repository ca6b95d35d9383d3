"""The node-capacitance read-out: from the differential impedance
matrix of coupled node pairs, each pair's capacitance with the others at AC ground."""
import numpy as np
import pytest

from forcel import post


def test_node_capacitances_from_a_coupled_network():
    w = 2 * np.pi * 1.75e6
    c_side = np.array([16.0, 16.1, 32.2, 32.0, 15.9, 16.05]) * 1e-12
    g = 75e-6
    # admittance matrix: each pair's own conductance and capacitance (differential:
    # half a side's), plus transconductances between pairs as in the leapfrog
    y = np.diag(g + 1j * w * c_side / 2)
    y[0, 2] = y[2, 4] = g
    y[2, 0] = y[4, 2] = -g
    y[0, 1] = 87.5e-6
    y[1, 0] = -87.5e-6
    z = np.linalg.inv(y)
    assert post.node_capacitances(z, w) == pytest.approx(c_side, rel=1e-9)


def test_a_singular_matrix_is_no_figure():
    with pytest.raises(np.linalg.LinAlgError):
        post.node_capacitances(np.zeros((6, 6), dtype=complex), 1.0)


def test_pole_figures_from_its_two_by_two_transfer():
    # the pole's own equations with known G, Gx, C and g; H = Y^-1 * G
    g_unit, gx, c, gl, f = 75e-6, 87.5e-6, 7.958e-12, 19e-6, 1.75e6
    w = 2 * np.pi * f
    y = np.array([[1j * w * c + gl, gx], [-gx, 1j * w * c + gl]])
    h = np.linalg.inv(y) * g_unit
    gx_i, gx_q, fo = post.pole_figures(h, f)
    assert gx_i == pytest.approx(7 / 6, rel=1e-9)
    assert gx_q == pytest.approx(7 / 6, rel=1e-9)
    assert fo == pytest.approx(gx / (2 * np.pi * c), rel=1e-9)
