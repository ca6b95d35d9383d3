"""The node-capacitance read-out (review FC3): from the differential impedance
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
