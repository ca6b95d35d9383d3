"""Tests of the start-up benches' inrush figures: the peak supply
current over the settled one and the 1% settling time, for the 1 us ramp
(startup) and the 1 ms ramp (startup_slow)."""
import re

import numpy as np
import pytest

from forcel import post, raw

R_STRING = 12.6e3  # an arbitrary string resistance for the synthetic plots
IU = 4.0e-6
IDLE = post.IDD_OVER_IU * IU


def _plot(t, idd, vcm=1.07):
    """A start-up plot of a working filter whose supply current is idd(t)."""
    names = ["time", "i(vdd)", "vcm", "xf.xbias.sr0", "rlu"] + [n for pair in post.NODE_PAIRS for n in pair]
    pl = raw.Plot(title="", name="Transient Analysis", flags="real", names=names)
    ones = np.ones_like(t)
    pl.data["time"] = t
    pl.data["i(vdd)"] = -np.asarray(idd, dtype=float)
    pl.data["vcm"] = vcm * ones
    pl.data["xf.xbias.sr0"] = IU * R_STRING * ones
    pl.data["rlu"] = post.LONE_STRING_A * R_STRING * ones
    for p, n in post.NODE_PAIRS:
        pl.data[p] = (vcm + 0.05) * ones
        pl.data[n] = (vcm - 0.05) * ones
    return pl


def _figures(lines):
    """The `name = number` lines, as signoff reads them."""
    figs = (re.fullmatch(r"(\w+) = (\S+)", l) for l in lines)
    return {m[1]: float(m[2]) for m in figs if m}


def _inrush_current(t, t_end_bump=6e-6, t_tail=12e-6):
    # off during the ramp, 1.8 x idle up to t_end_bump, then 2% high up to t_tail
    i = np.full_like(t, IDLE)
    i[t < 1e-6] = 0.0
    i[(t >= 1e-6) & (t < t_end_bump)] = 1.8 * IDLE
    i[(t >= t_end_bump) & (t < t_tail)] = 1.02 * IDLE
    return i


def test_inrush_of_a_known_waveform():
    t = np.linspace(0, 90e-6, 9001)
    peak, settle = post.startup_inrush(t, _inrush_current(t), IDLE)
    assert peak == pytest.approx(1.8)
    # the first sample from which the current stays within 1%
    assert settle == pytest.approx(12e-6, abs=0.011e-6)


def test_inrush_within_one_percent_is_settled():
    t = np.linspace(0, 90e-6, 901)
    i = IDLE * (1 + 0.009 * np.sin(t / 3e-6))
    peak, settle = post.startup_inrush(t, i, IDLE)
    assert peak == pytest.approx(1.009, abs=1e-4)
    assert settle == 0.0


def test_inrush_not_settled_at_the_end_fails():
    t = np.linspace(0, 90e-6, 901)
    i = np.full_like(t, IDLE)
    i[-1] = 1.05 * IDLE
    with pytest.raises(post.CheckError):
        post.startup_inrush(t, i, IDLE)


def test_inrush_settling_inside_the_idle_window_fails():
    # a current that settles only inside the last 20 us, over which the settled
    # value is taken, gives no settling figure
    t = np.linspace(0, 90e-6, 901)
    with pytest.raises(post.CheckError):
        post.startup_inrush(t, _inrush_current(t, t_tail=75e-6), IDLE)


def test_inrush_of_no_current_fails():
    t = np.linspace(0, 90e-6, 901)
    with pytest.raises(post.CheckError):
        post.startup_inrush(t, np.zeros_like(t), 0.0)


def test_fast_ramp_figures_from_its_raw_file(monkeypatch):
    t = np.linspace(0, 90e-6, 9001)
    read = []
    monkeypatch.setattr(post.raw, "read_one", lambda path: read.append(path.name) or _plot(t, _inrush_current(t)))
    figs = _figures(post.post_startup(post.Path(".")))
    assert read == ["startup.raw"]
    assert figs["startup_idd_over_iu"] == pytest.approx(post.IDD_OVER_IU, rel=1e-3)
    assert figs["startup_peak_over_idle"] == pytest.approx(1.8, rel=1e-3)
    assert figs["startup_settle_us"] == pytest.approx(12.0, abs=0.011)


def test_slow_ramp_figures_from_its_raw_file(monkeypatch):
    # the 1 ms ramp runs to 1.09 ms; its settled current is the mean of the last
    # 20 us, not of a fixed time after the start
    t = np.linspace(0, 1.09e-3, 10901)
    i = np.where(t < 1.0e-3, IDLE * t / 1.0e-3, IDLE)
    read = []
    monkeypatch.setattr(post.raw, "read_one", lambda path: read.append(path.name) or _plot(t, i))
    figs = _figures(post.post_startup(post.Path("."), "startup_slow"))
    assert read == ["startup_slow.raw"]
    assert figs["startup_idd_ma"] == pytest.approx(IDLE * 1e3, rel=1e-4)
    assert figs["startup_peak_over_idle"] == pytest.approx(1.0)
    # within 1% from 0.99 ms on the ramp
    assert figs["startup_settle_us"] == pytest.approx(990.0, abs=0.2)


def test_a_stuck_slow_start_prints_no_inrush(monkeypatch):
    # half the current at the end: the alive figure prints and fails its row; the
    # inrush figures are not printed
    t = np.linspace(0, 1.09e-3, 1091)
    monkeypatch.setattr(post.raw, "read_one", lambda path: _plot(t, np.full_like(t, 0.5 * IDLE)))
    figs = _figures(post.post_startup(post.Path("."), "startup_slow"))
    assert figs["startup_idd_over_iu"] == pytest.approx(0.5 * post.IDD_OVER_IU, rel=1e-3)
    assert "startup_peak_over_idle" not in figs
    assert "startup_settle_us" not in figs


def test_main_runs_the_slow_bench(monkeypatch, capsys):
    t = np.linspace(0, 1.09e-3, 1091)
    monkeypatch.setattr(post.raw, "read_one", lambda path: _plot(t, np.full_like(t, IDLE)))
    assert post.main(["forcel.post", "startup_slow", "."]) == 0
    assert "startup_peak_over_idle = 1.0000" in capsys.readouterr().out
