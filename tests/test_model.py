"""Tests of Forcel's behavioural model (forcel.model): the ideal design gives the
analytic complex Butterworth, the model's mechanisms (mismatch, fixtures, noise,
nonlinearity) give what their equations say."""
import json
from dataclasses import replace

import numpy as np
import pytest

from forcel import model, response

G = 75e-6
SPEC = {1: (1.75e6, 1.5e6), 2: (2.5e6, 2.14e6), 3: (5.0e6, 4.28e6)}
INPUT_CELLS = ("XP1.XGI", "XP1.XGQ", "XG1I", "XG1Q")


def _analytic(mode):
    """fo and fc of the ideal design: fc = G / (2 pi C), fo = 7/6 fc."""
    fc = G / (2 * np.pi * model.C_POLE_DIFF[mode])
    return 7 / 6 * fc, fc


def _errors():
    """A model with the budgeted errors: finite output
    conductance (A0 = 100), excess delay, cell and switch parasitics, wiring."""
    p = model.ideal_params()
    p.gm = replace(p.gm, gout=G / 100, tau=0.08e-9, cin=60e-15, cout=40e-15)
    p.gmx = replace(p.gmx, gout=7 / 6 * G / 100, tau=0.08e-9, cin=70e-15, cout=45e-15)
    p.bank = replace(p.bank, rb=27.0, rc=31.5, cb_off=19e-15, cc_off=16e-15)
    p.c_fixed = (30e-15, 250e-15, 60e-15)
    p.sigma_g = p.sigma_gx = 0.01
    p.sigma_c = 0.003
    return p


def _one_draw(p, seed=7):
    return model.draw_mismatch(p, np.random.default_rng(seed), 1)


# ---- topology

def test_topology_reads_like_the_netlist():
    kinds = [c.kind for c in model.CELLS]
    assert kinds.count("gm") == 16 and kinds.count("gmx") == 8
    assert len(model.BANKS) == 8 and len(set(model.CELL_NAMES)) == 24
    # cell outputs a node pair: node 1 carries five, node 2 four, node 3 three
    outs = [c.outp for c in model.CELLS]
    assert [outs.count(n) for n in ("I1P", "I2P", "OUTIP", "Q1P", "Q2P", "OUTQP")] == [5, 4, 3, 5, 4, 3]
    # node 2 holds two poles: two banks a path
    assert sum(b.tp == "I2P" for b in model.BANKS) == 2


# ---- the ideal design

@pytest.mark.parametrize("mode", [1, 2, 3])
def test_ideal_params_give_the_analytic_complex_butterworth(mode):
    p = model.ideal_params()
    fig = model.figures(p, mode)
    fo, fc = _analytic(mode)
    assert fig["irr_db"] == pytest.approx(22.1, abs=0.05)
    assert fig["fo_mhz"] * 1e6 == pytest.approx(fo, rel=1e-4)
    assert fig["fc_mhz"] * 1e6 == pytest.approx(fc, rel=1e-4)
    # and the specification's centres and cutoffs, to 0.2%
    assert fig["fo_mhz"] * 1e6 == pytest.approx(SPEC[mode][0], rel=2e-3)
    assert fig["fc_mhz"] * 1e6 == pytest.approx(SPEC[mode][1], rel=2e-3)
    f = np.geomspace(0.02 * fo, 5 * fo, 400)
    seq = model.ac(p, mode, f)
    hp, hn = response.complex_bandpass(f, fo, fc)
    assert np.allclose(seq.hp, hp, rtol=0, atol=1e-9)
    assert np.allclose(np.abs(seq.hn), np.abs(hn), rtol=0, atol=1e-9)
    assert np.max(np.abs(seq.m)) < 1e-12


# ---- mirror

def test_swapping_i_and_q_mirrors_the_response_with_mismatch_and_fixtures():
    p = _errors()
    d = _one_draw(p)
    fx = (model.CapFixture("I", 1, "p", 0.5e-12), model.GmFixture("I", 3, "Q", 2, 2e-6))
    f = np.geomspace(0.1e6, 10e6, 300)
    seq = model.ac(p, 1, f, draw=d, fixtures=fx)
    sw = model.ac(p, 1, f, draw=d, fixtures=fx, swap_iq=True)
    assert np.max(np.abs(seq.m)) > 1e-3          # the mismatch and fixtures act
    assert np.allclose(sw.hp, seq.hn, rtol=1e-9, atol=1e-12)
    assert np.allclose(sw.hn, seq.hp, rtol=1e-9, atol=1e-12)
    # the swapped filter's passband sits at -fo: its |H-| has the original's fo and fc
    assert response.fo_fc(f, sw.hn) == pytest.approx(response.fo_fc(f, seq.hp), rel=1e-12)


# ---- mismatch

def _sigma(s):
    p = model.ideal_params()
    p.sigma_g = p.sigma_gx = s
    p.sigma_c = s / 3
    return p


def test_larger_mismatch_lowers_the_yield():
    small = model.irr_yield(_sigma(0.02), n=300)
    large = model.irr_yield(_sigma(0.08), n=300)
    assert small.share == 1.0 and small.undefined == 0
    assert large.share < small.share
    assert large.q001_db < small.q001_db < 22.1
    assert np.median(large.irr_db) < np.median(small.irr_db)


def test_zero_sigma_gives_every_draw_the_nominal_figure():
    p = _errors()
    p.sigma_g = p.sigma_gx = p.sigma_c = 0.0
    y = model.irr_yield(p, n=50)
    nominal = model.figures(p, 1)["irr_db"]
    assert np.allclose(y.irr_db, nominal, rtol=0, atol=1e-9)
    assert y.share == 1.0 and y.q001_db == pytest.approx(nominal, abs=1e-9)


def test_mismatch_draws_scale_with_sigma_for_one_seed():
    a = model.draw_mismatch(_sigma(0.01), np.random.default_rng(3), 5)
    b = model.draw_mismatch(_sigma(0.03), np.random.default_rng(3), 5)
    assert np.allclose(b.e_cell, 3 * a.e_cell) and np.allclose(b.e_bank, 3 * a.e_bank)


# ---- fixtures and parameter errors

def test_cap_fixture_equals_the_same_bank_draw_and_moves_the_rejection():
    p = model.ideal_params()
    c_side = p.bank.ca + p.bank.cb + p.bank.cc            # one bank side, mode 1
    fx = (model.CapFixture("I", 1, "p", 0.03 * c_side),)
    d = model.nominal_draw()
    d.e_bank[0, model.BANK_NAMES.index("XP1.XBI"), 0] = 0.03
    f = model.figure_grid(p, 1)
    a = model.ac(p, 1, f, fixtures=fx)
    b = model.ac(p, 1, f, draw=d)
    assert np.allclose(a.hp, b.hp, atol=1e-12) and np.allclose(a.m, b.m, atol=1e-12)
    ideal = model.figures(p, 1)
    moved = model.figures(p, 1, fixtures=fx)
    assert abs(moved["irr_db"] - ideal["irr_db"]) > 1e-3
    fo = moved["fo_mhz"] * 1e6
    assert np.abs(np.interp(fo, f, np.abs(a.m))) > 10 ** (-60 / 20)   # the mirror appears


def test_gm_fixture_equals_the_same_cell_draw():
    # XF2I puts -G * V2 into node 1: a fixture of -1% G from I2 to I1 is XF2I 1% strong
    p = model.ideal_params()
    fx = (model.GmFixture("I", 2, "I", 1, -0.01 * G),)
    d = model.nominal_draw()
    d.e_cell[0, model.CELL_NAMES.index("XF2I"), :] = 0.01
    f = np.geomspace(0.1e6, 10e6, 200)
    a, b = model.ac(p, 1, f, fixtures=fx), model.ac(p, 1, f, draw=d)
    assert np.allclose(a.hp, b.hp, atol=1e-12) and np.allclose(a.m, b.m, atol=1e-12)


def test_parameter_errors_lower_the_rejection_by_the_budget():
    p = model.ideal_params()
    ideal = model.figures(p, 1)["irr_db"]
    # Gx/G 1% low: 0.26 dB per 1% of fo/fc
    low_gx = replace(p, gmx=replace(p.gmx, g=p.gmx.g * 0.99))
    assert ideal - model.figures(low_gx, 1)["irr_db"] == pytest.approx(0.26, abs=0.02)
    # cell DC gain 100: about 0.4 dB
    a0 = replace(p, gm=replace(p.gm, gout=G / 100), gmx=replace(p.gmx, gout=7 / 6 * G / 100))
    assert ideal - model.figures(a0, 1)["irr_db"] == pytest.approx(0.4, abs=0.05)
    # all the budgeted errors together, with a mismatch draw
    e = _errors()
    assert model.figures(e, 1, draw=_one_draw(e))["irr_db"] < 22.1 - 0.3


def test_excess_delay_raises_fo3_over_fo1_as_budgeted():
    # fo3/fo1 moves 0.6% per 0.1 ns
    p = model.ideal_params()
    d = replace(p, gm=replace(p.gm, tau=0.1e-9), gmx=replace(p.gmx, tau=0.1e-9))
    r0 = model.figures(p, 3)["fo_mhz"] / model.figures(p, 1)["fo_mhz"]
    r1 = model.figures(d, 3)["fo_mhz"] / model.figures(d, 1)["fo_mhz"]
    assert 100 * (r1 / r0 - 1) == pytest.approx(0.6, abs=0.1)


# ---- noise

def _noisy_inputs(e2, f_corner=0.0):
    """Only the four input cells noisy. Two cells of g each carry the 2G input of a
    path, so each cell's S_v refers to the input as S_v / 2: S_v = 2 e^2."""
    p = model.ideal_params()
    cell = replace(p.gm, sv_white=2 * e2, f_corner=f_corner)
    p.instances = {name: cell for name in INPUT_CELLS}
    return p


def test_input_cell_noise_comes_back_through_the_referral():
    e2 = (40e-9) ** 2
    f1, f2 = model.NOISE_BAND_HZ
    p = _noisy_inputs(e2)
    assert model.input_noise_uvrms(p) == pytest.approx(1e6 * np.sqrt(e2 * (f2 - f1)), rel=1e-6)
    f = np.geomspace(f1, f2, 50)
    assert np.allclose(model.input_noise_density(p, 1, f), e2, rtol=1e-9)
    contrib = model.noise_contributions(p, 1, f)
    assert all(np.all(v == 0) for k, v in contrib.items() if k not in INPUT_CELLS)


def test_flicker_corner_adds_its_integral():
    e2, fk = (40e-9) ** 2, 100e3
    f1, f2 = model.NOISE_BAND_HZ
    p = _noisy_inputs(e2, fk)
    want = e2 * ((f2 - f1) + fk * np.log(f2 / f1))
    assert model.input_noise_uvrms(p) == pytest.approx(1e6 * np.sqrt(want), rel=1e-5)


@pytest.mark.parametrize("cell", ["XG1I", "XT1I", "XF2I", "XP1.XXI"])
def test_a_cell_on_node_1_reaches_the_output_like_the_input(cell):
    """Every cell whose output is node I1 injects where the 2G input does: its
    noise S_v g^2 reaches the I output through the same impedance Z, and a unit
    INI drive gives V_I = 2 G Z = (H+ + H-)/2, so S_out = S_v g^2 |V_I / 2G|^2."""
    p = model.ideal_params()
    tc = p.gm if cell != "XP1.XXI" else p.gmx
    p.instances = {cell: replace(tc, sv_white=1e-15)}
    f = np.geomspace(0.1e6, 10e6, 60)
    seq = model.ac(p, 1, f)
    v_i = (seq.hp + seq.hn) / 2
    want = 1e-15 * tc.g ** 2 * np.abs(v_i / (2 * G)) ** 2
    assert np.allclose(model.output_noise_density(p, 1, f), want, rtol=1e-9)


# ---- the transient reduction and nonlinearity

def test_transient_reduction_agrees_with_the_ac():
    """The 6-state transient against the 12-node AC on a model with every error:
    within 0.05 dB in mode 1 (the switches' resistance, left out of the
    transient, costs about 0.02 dB there) and 1e-4 dB in mode 3 (switches off)."""
    p = _errors()
    d = _one_draw(p)
    f0 = 1.75e6
    for mode, tol in ((1, 0.05), (3, 1e-4)):
        red = model.reduce(p, mode, d)
        per = int(np.ceil(model.settling_time(red) * f0)) + 2
        out = model.simulate(red, [(f0, 1.0, 0.0)], 1 / (256 * f0), 256 * per, 256)
        amp = np.abs(np.fft.rfft(out[:, :, 0], axis=0)[1]) * 2 / 256
        y, b = model._network(p, mode, np.array([f0]), d)
        vi, vq = model._outputs(np.linalg.solve(y, b))
        want = np.abs([vi[0, 0, 0] - 1j * vi[0, 0, 1], vq[0, 0, 0] - 1j * vq[0, 0, 1]])
        assert np.all(np.abs(20 * np.log10(amp / want)) < tol)


def test_linear_model_thd_is_at_the_numerical_floor():
    assert model.thd_dbc(model.ideal_params()) < -100
    assert model.thd_dbc(_errors()) < -100


def _cubic_inputs(a3):
    p = model.ideal_params()
    cell = replace(p.gm, a3=a3)
    p.instances = {name: cell for name in INPUT_CELLS}
    return p


def test_hd3_of_the_input_cells_comes_back():
    """Only the input cells cubic: their current's HD3 is a3 v^2/4 (over the
    compressed fundamental, 1 - 3 a3 v^2/4); on I and Q in quadrature it is a
    negative-sequence tone at 3 fo, so the I output carries it through |H-(3 f0)|
    against the fundamental's |H+(f0)|."""
    a3, amp, f0 = 4.0, 0.1, 1.75e6
    x = a3 * amp ** 2 / 4
    seq = model.ac(model.ideal_params(), 1, np.array([f0, 3 * f0]))
    want = 20 * np.log10(x / (1 - 3 * x) * abs(seq.hn[1]) / abs(seq.hp[0]))
    assert model.thd_dbc(_cubic_inputs(a3), amp=amp) == pytest.approx(want, abs=1.0)


def test_im3_of_the_input_cells_comes_back_and_grows_3_db_a_db():
    """Two positive-sequence tones of a each: the cubic's product at 2 f1 - f2 is
    3 a3 a^2/4 of a tone (over the compressed tone, 1 - 9 a3 a^2/4), in the
    passband, through |H+|. One dB more of each tone: the product 3 dB, IM3 2 dBc."""
    a3, amp = 4.0, 0.05
    levels = [amp, amp * 10 ** (1 / 20)]
    r = model.two_tone(_cubic_inputs(a3), 1, amp=levels)
    x = a3 * amp ** 2
    seq = model.ac(model.ideal_params(), 1, np.array([r.f1, 2 * r.f1 - r.f2]))
    want = 20 * np.log10(0.75 * x / (1 - 2.25 * x) * abs(seq.hp[1]) / abs(seq.hp[0]))
    assert r.im3_dbc[0] == pytest.approx(want, abs=1.0)
    assert r.im3_db[0, 1] - r.im3_db[0, 0] == pytest.approx(3.0, abs=0.1)
    assert r.im3_dbc[1] - r.im3_dbc[0] == pytest.approx(2.0, abs=0.1)


def test_im3_of_every_cell_cubic_grows_about_3_db_a_db():
    # HD3 of a cell -50 dBc at 100 mV peak: a3 (0.1)^2 / 4 = 10^-2.5
    p = _errors()
    p.gm = replace(p.gm, a3=4 * 10 ** -2.5 / 0.01)
    p.gmx = replace(p.gmx, a3=4 * 10 ** -2.5 / 0.01)
    amp = 0.05
    r = model.two_tone(p, 1, amp=[amp, amp * 10 ** (1 / 20)])
    assert np.all(r.im3_dbc < -30)
    assert np.max(r.im3_db[:, 1] - r.im3_db[:, 0]) == pytest.approx(3.0, abs=0.3)


def test_an_unstable_model_gives_no_transient():
    p = model.ideal_params()
    p.gm = replace(p.gm, gout=-0.5 * G)       # negative output conductance: growing modes
    with pytest.raises(ValueError):
        model.thd_dbc(p)


# ---- parameters and the command line

def test_params_json_round_trip_and_strict_keys(tmp_path):
    p = _errors()
    p.instances = {"XT3I": replace(p.gm, a3=1.0)}
    p.provenance = {"gm": "forcel_gm block bench, tt_1v80_27"}
    q = model.Params.from_json(p.to_json())
    assert q == p
    d = json.loads(p.to_json())
    del d["gm"]["tau"]
    with pytest.raises(ValueError):
        model.Params.from_json(json.dumps(d))
    d = json.loads(p.to_json())
    d["bank"]["cd"] = 1e-12
    with pytest.raises(ValueError):
        model.Params.from_json(json.dumps(d))
    d = json.loads(p.to_json())
    d["c_fixed"] = [0.0, 0.0]
    with pytest.raises(ValueError):
        model.Params.from_json(json.dumps(d))
    d = json.loads(p.to_json())
    d["instances"] = {"XNOPE": d["gm"]}
    with pytest.raises(ValueError):
        model.Params.from_json(json.dumps(d))


def test_command_line_prints_the_figures(tmp_path, capsys):
    p = _errors()
    p.gm = replace(p.gm, a3=1.26, sv_white=(30e-9) ** 2, f_corner=50e3)
    p.gmx = replace(p.gmx, a3=1.26, sv_white=(28e-9) ** 2, f_corner=50e3)
    path = tmp_path / "params.json"
    p.save(path)
    assert model.main([str(path), "--mode", "1"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    for name in ("fo_mhz", "fc_mhz", "irr_db", "irr_yield_pct", "irr_q001_db", "thd_dbc",
                 "im3_dbc", "vn_in_uvrms"):
        assert np.isfinite(float(out[name])), name
    assert model.main([str(tmp_path / "none.json")]) == 1
