"""Tests of the benches' post steps: a dead circuit prints no figure (DR6), the
drift bench's state proof, and THD from a known waveform."""
import numpy as np
import pytest

from forcel import post, raw



def _op_plot(idd, vcm=1.1, cm_off=0.0):
    names = ["i(vdd)", "vcm"] + [n for pair in post.NODE_PAIRS for n in pair]
    pl = raw.Plot(title="", name="op", flags="real", names=names)
    pl.data["i(vdd)"] = np.array([-idd])
    pl.data["vcm"] = np.array([vcm])
    for p, n in post.NODE_PAIRS:
        pl.data[p] = np.array([vcm + cm_off + 0.05])
        pl.data[n] = np.array([vcm + cm_off - 0.05])
    return pl


def test_live_operating_point_passes():
    assert "operating point" in post.check_operating_point(_op_plot(post.IDD_DESIGN_A))


@pytest.mark.parametrize("idd, off", [(0.0, 0.0), (0.5 * post.IDD_DESIGN_A, 0.0),
                                      (post.IDD_DESIGN_A, 0.05)])
def test_dead_or_shifted_circuit_fails(idd, off):
    with pytest.raises(post.CheckError):
        post.check_operating_point(_op_plot(idd, cm_off=off))


def test_resistor_ratio_follows_its_coefficients():
    assert post.expected_res_ratio(27, 27) == pytest.approx(1.0)
    assert post.expected_res_ratio(125, 27) > 1.04
    assert post.expected_res_ratio(-40, 27) < 0.975


def test_thd_of_a_known_waveform():
    f0 = 1.75e6
    t = np.linspace(0, 10 / f0, 20001)
    v = np.sin(2 * np.pi * f0 * t) + 0.01 * np.sin(3 * 2 * np.pi * f0 * t)
    assert post.thd_dbc(t, v, f0) == pytest.approx(-40.0, abs=0.05)
