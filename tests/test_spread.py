"""The trim over a spread of parts on the behavioural model (forcel.spread)."""
from dataclasses import replace

import numpy as np
import pytest

from forcel import model, post, spread, trim


def corner(name, temp, kg, kc):
    """The ideal design with parasitics, its G scaled by kg and its capacitors by kc."""
    p = model.ideal_params()
    b = replace(p.bank, **{k: getattr(p.bank, k) * kc for k in ("ca", "cb", "cc")}, rb=300.0, rc=300.0)
    b = replace(b, dca=0.0129 * b.ca, dcb=0.0129 * b.cb, dcc=0.0129 * b.cc)
    extra = dict(tau=0.1e-9, cout=20e-15, cin=10e-15, gout=0.5e-6)
    return replace(p, gm=replace(p.gm, g=p.gm.g * kg, **extra), gmx=replace(p.gmx, g=p.gmx.g * kg, **extra),
                   bank=b, c_fixed=(50e-15 * kc, 500e-15 * kc, 100e-15 * kc),
                   sigma_g=0.005, sigma_gx=0.005, sigma_c=0.002,
                   provenance={"corner": name, "temp_c": str(temp), "date_utc": "2026-12-23 00:00", "commit": "x"})


CORNERS = {"tt_1v80_27": corner("tt_1v80_27", 27, 1.0, 1.0),
           "ss_1v62_m40": corner("ss_1v62_m40", -40, 0.85, 1.12),
           "ff_1v98_125": corner("ff_1v98_125", 125, 1.1, 0.88)}


def test_the_typical_part_is_tt_and_the_ends_are_the_corners():
    tt, ss = CORNERS["tt_1v80_27"], CORNERS["ss_1v62_m40"]
    p = spread.part(CORNERS, 0.0, 0.0, 0.0)
    assert p.gm.g == pytest.approx(tt.gm.g) and p.bank.ca == pytest.approx(tt.bank.ca)
    p = spread.part(CORNERS, 1.0, 1.0, 1.0)
    # G at 27 C: the ss corner's G at -40 C moved by res_high_po's law
    assert p.gm.g == pytest.approx(ss.gm.g * post.expected_res_ratio(-40, 27))
    assert p.gm.g > ss.gm.g * 0.96
    assert p.bank.dca == pytest.approx(ss.bank.dca) and p.c_fixed[1] == pytest.approx(ss.c_fixed[1])
    # each draw moves its own parameters only
    p = spread.part(CORNERS, 0.0, 0.0, -1.0)
    assert p.gm.g == pytest.approx(tt.gm.g) and p.bank.cb == pytest.approx(CORNERS["ff_1v98_125"].bank.cb)


def test_the_batch_reads_the_models_own_fo():
    u = np.array([[0, 0, 0], [0.5, -0.3, 0.8], [-1, 1, -1]])
    parts = [spread.part(CORNERS, *r) for r in u]
    mm = model.draw_mismatch(parts[0], np.random.default_rng(3), 3)
    b = spread.batch(parts, mm)
    codes = np.array([29, 40, 10])
    for m in trim.MODES:
        ref = [model.figures(model.at_code(p, c), m, draw=mm[i])["fo_mhz"] * 1e6
               for i, (p, c) in enumerate(zip(parts, codes))]
        assert np.allclose(spread.fo(b, m, codes), ref, rtol=2e-4)


def test_the_spread_trims_and_counts_its_parts():
    r = spread.run(CORNERS, n=24)
    assert r.codes.shape == (24, 3) and r.temp_err.shape == (24, 3, len(spread.TEMPS))
    assert 0 <= r.share_temp <= 1 and 0 <= r.share_trim <= 1
    # fo at the chosen codes lies within a step or so of nominal
    assert np.nanmax(np.abs(r.fo_err)) < 0.02
    assert r.share_trim == np.mean(np.all(np.abs(r.fo_err) <= spread.FO_TOL, 1)
                                   & np.all(np.abs(r.ratio_err) <= spread.RATIO_TOL, 1))


def test_each_corners_file_must_be_there(tmp_path):
    for c, p in CORNERS.items():
        p.save(tmp_path / f"forcel_model_{c}.json")
    assert set(spread.load(tmp_path)) == set(spread.CORNERS)
    (tmp_path / "forcel_model_ff_1v98_125.json").unlink()
    with pytest.raises(spread.SpreadError, match="ff_1v98_125"):
        spread.load(tmp_path)
    CORNERS["tt_1v80_27"].save(tmp_path / "forcel_model_ff_1v98_125.json")
    with pytest.raises(spread.SpreadError, match="holds the parameters"):
        spread.load(tmp_path)
    assert spread.main([str(tmp_path / "none")]) == 1
