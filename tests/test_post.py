"""Tests of the benches' post steps: a dead circuit prints no figure, the
drift bench's state proof, and THD from a known waveform."""
import numpy as np
import pytest

from forcel import post, raw



R_STRING = 12.6e3  # an arbitrary string resistance for the synthetic plots


def _op_plot(idd, iu=4.0e-6, vcm=1.1, cm_off=0.0):
    names = ["i(vdd)", "vcm", "xf.xbias.sr0", "rlu"] + [n for pair in post.NODE_PAIRS for n in pair]
    pl = raw.Plot(title="", name="op", flags="real", names=names)
    pl.data["i(vdd)"] = np.array([-idd])
    pl.data["vcm"] = np.array([vcm])
    pl.data["xf.xbias.sr0"] = np.array([iu * R_STRING])
    pl.data["rlu"] = np.array([post.LONE_STRING_A * R_STRING])
    for p, n in post.NODE_PAIRS:
        pl.data[p] = np.array([vcm + cm_off + 0.05])
        pl.data[n] = np.array([vcm + cm_off - 0.05])
    return pl


@pytest.mark.parametrize("iu", [2.9e-6, 4.0e-6, 5.8e-6])
def test_live_operating_point_passes_at_any_unit_current(iu):
    # a constant-gm bias moves I_U by -30% and +45% over the corners: the
    # supply current is judged against the I_U of the same run
    assert "operating point" in post.check_operating_point(_op_plot(post.IDD_OVER_IU * iu, iu=iu))


def test_unit_current_is_read_from_the_string():
    assert post.unit_current(_op_plot(1e-3, iu=3.3e-6)) == pytest.approx(3.3e-6)


@pytest.mark.parametrize("idd, iu, off", [
    (0.0, 4.0e-6, 0.0),                              # no supply current
    (post.IDD_OVER_IU * 4.0e-6, 0.0, 0.0),           # dead bias string
    (0.7 * post.IDD_OVER_IU * 4.0e-6, 4.0e-6, 0.0),  # half-started: cells starved
    (1.3 * post.IDD_OVER_IU * 4.0e-6, 4.0e-6, 0.0),  # start-up left on
    (post.IDD_OVER_IU * 4.0e-6, 4.0e-6, 0.05)])      # nodes 50 mV off VCM
def test_dead_or_shifted_circuit_fails(idd, iu, off):
    with pytest.raises(post.CheckError):
        post.check_operating_point(_op_plot(idd, iu=iu, cm_off=off))


def test_resistor_ratio_follows_its_coefficients():
    assert post.expected_res_ratio(27, 27) == pytest.approx(1.0)
    assert post.expected_res_ratio(125, 27) > 1.04
    assert post.expected_res_ratio(-40, 27) < 0.975


def test_thd_of_a_known_waveform():
    f0 = 1.75e6
    t = np.linspace(0, 10 / f0, 20001)
    v = np.sin(2 * np.pi * f0 * t) + 0.01 * np.sin(3 * 2 * np.pi * f0 * t)
    assert post.thd_dbc(t, v, f0) == pytest.approx(-40.0, abs=0.05)


def _startup_plot(idd, iu, cm_off=0.0, vcm=1.07):
    t = np.linspace(0, 90e-6, 901)
    pl = _op_plot(idd, iu=iu, vcm=vcm, cm_off=cm_off)
    pl.names = ["time"] + pl.names
    pl.data = {k: np.full_like(t, float(v[0])) for k, v in pl.data.items()}
    pl.data["time"] = t
    return pl


def test_startup_prints_its_state_even_when_dead(monkeypatch):
    # the start-up bench's figure is the working state itself: a dead bias must
    # print a figure that fails the startup row, not merely no figure
    monkeypatch.setattr(post.raw, "read_one", lambda path: _startup_plot(1e-9, 0.0, cm_off=0.03))
    lines = post.post_startup(post.Path("."))
    figs = dict(l.split(" = ") for l in lines if " = " in l)
    assert float(figs["startup_idd_over_iu"]) == 0.0
    assert float(figs["startup_cm_worst_mv"]) == pytest.approx(30.0)
    assert "startup_settle_us" not in figs


def test_startup_of_a_working_filter(monkeypatch):
    monkeypatch.setattr(post.raw, "read_one", lambda path: _startup_plot(post.IDD_OVER_IU * 4e-6, 4e-6))
    figs = dict(l.split(" = ") for l in post.post_startup(post.Path(".")) if " = " in l)
    assert float(figs["startup_idd_over_iu"]) == pytest.approx(post.IDD_OVER_IU, rel=1e-3)
    assert float(figs["startup_peak_over_idle"]) == pytest.approx(1.0)
