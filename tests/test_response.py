"""Tests of the product code that turns Forcel's simulations into figures."""
import numpy as np
import pytest

from forcel import raw, response

F = np.geomspace(20e3, 40e6, 2000)


def _seq(fo, fc):
    hp, hn = response.complex_bandpass(F, fo, fc)
    return response.Sequences(f=F, hp=hp, hn=hn, m=np.zeros_like(hp))


@pytest.mark.parametrize("fo, fc", [(1.75e6, 1.5e6), (2.5e6, 2.14e6), (5e6, 4.28e6)])
def test_analytic_complex_butterworth_gives_22_1_db(fo, fc):
    seq = _seq(fo, fc)
    fo_m, fc_m = response.fo_fc(seq.f, seq.hp)
    assert fo_m == pytest.approx(fo, rel=1e-3)
    assert fc_m == pytest.approx(fc, rel=1e-3)
    # |H_LP(j 2 fo/fc)| with fo/fc = 7/6: 10 log10(1 + (7/3)^6) = 22.1 dB
    assert response.image_rejection_db(seq, fo_m) == pytest.approx(22.1, abs=0.05)


def test_swapping_i_and_q_mirrors_the_response():
    fo, fc = 1.75e6, 1.5e6
    hp, hn = response.complex_bandpass(F, fo, fc)
    # the outputs of the unit runs of an ideal complex filter (superposition):
    # run a (I alone): V_I = (H+ + H-)/2, V_Q = -j (H+ - H-)/2; run b (Q alone):
    # V_I = j (H+ - H-)/2, V_Q = (H+ + H-)/2
    vi_a, vq_a = (hp + hn) / 2, -1j * (hp - hn) / 2
    vi_b, vq_b = -vq_a, vi_a
    seq = response.sequences_from_unit_runs(F, vi_a, vq_a, vi_b, vq_b)
    assert np.allclose(seq.hp, hp) and np.allclose(seq.hn, hn)
    assert np.allclose(seq.m, 0, atol=1e-12)
    # I and Q swapped at input and output: the filter now passes -fo
    sw = response.sequences_from_unit_runs(F, vq_b, vi_b, vq_a, vi_a)
    assert np.allclose(sw.hp, seq.hn) and np.allclose(sw.hn, seq.hp)
    # its passband now sits at -fo: |H+| of the swapped filter is |H+| mirrored in frequency
    hp_mirror, _ = response.complex_bandpass(F, -fo, fc)
    assert np.allclose(np.abs(sw.hp), np.abs(hp_mirror))


def test_white_source_at_both_inputs_comes_back_as_itself():
    """Equal independent white sources e on I and Q, through an analytic
    complex filter, refer back to e (not e/sqrt(2))."""
    fo, fc, e2 = 1.75e6, 1.5e6, (40e-9) ** 2
    hp, hn = response.complex_bandpass(F, fo, fc)
    h_ii, h_iq = (hp + hn) / 2, (hn - hp) / 2j      # I input and Q input to the I output
    s_out_i = e2 * (np.abs(h_ii) ** 2 + np.abs(h_iq) ** 2)
    f1, f2 = 0.25e6, 3.25e6
    vn = response.input_referred_noise_vrms(F, s_out_i, hp, hn, f1, f2)
    assert vn == pytest.approx(np.sqrt(e2 * (f2 - f1)), rel=1e-3)


def test_mismatch_mirror_lowers_the_rejection():
    seq = _seq(1.75e6, 1.5e6)
    seq.m = seq.hp * 10 ** (-25 / 20)
    fo, _ = response.fo_fc(seq.f, seq.hp)
    assert response.image_rejection_db(seq, fo) < 22.1 - 1.0


def test_no_crossing_is_an_error():
    f = np.geomspace(1e6, 2e6, 50)
    hp, _ = response.complex_bandpass(f, 1.75e6, 1.5e6)
    with pytest.raises(response.ResponseError):
        response.fo_fc(f, hp)


def _write_raw(path, names, rows, complex_=True, binary=True):
    head = ["Title: test", "Date: today", "Plotname: AC Analysis",
            "Flags: complex" if complex_ else "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'frequency' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    if binary:
        data = np.array(rows, dtype=complex if complex_ else float)
        if complex_:
            arr = np.stack([data.real, data.imag], axis=-1).astype("<f8")
        else:
            arr = data.astype("<f8")
        path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + arr.tobytes())
    else:
        lines = head + ["Values:"]
        for p, row in enumerate(rows):
            for i, v in enumerate(row):
                txt = f"{v.real!r},{v.imag!r}" if complex_ else repr(v)
                lines.append(f"{p}\t{txt}" if i == 0 else f"\t{txt}")
        path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    rows = [[1e3 + 0j, 1 + 2j], [2e3 + 0j, 3 - 1j], [4e3 + 0j, -1 + 0.5j]]
    p = tmp_path / "a.raw"
    _write_raw(p, ["frequency", "v(out)"], rows, binary=binary)
    pl = raw.read_one(p)
    assert pl.is_complex
    assert np.allclose(pl["v(out)"], [1 + 2j, 3 - 1j, -1 + 0.5j])
    assert np.allclose(pl.scale.real, [1e3, 2e3, 4e3])


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_file_fails(tmp_path, binary):
    rows = [[1e3 + 0j, 1 + 2j], [2e3 + 0j, 3 - 1j], [4e3 + 0j, -1 + 0.5j]]
    p = tmp_path / "a.raw"
    _write_raw(p, ["frequency", "v(out)"], rows, binary=binary)
    full = p.read_bytes()
    p.write_bytes(full[: len(full) - 20])
    with pytest.raises(raw.RawFileError):
        raw.read(p)


def test_truncated_header_fails(tmp_path):
    p = tmp_path / "a.raw"
    p.write_text("Title: test\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\n")
    with pytest.raises(raw.RawFileError):
        raw.read(p)


def test_empty_and_missing_files_fail(tmp_path):
    p = tmp_path / "a.raw"
    p.write_bytes(b"")
    with pytest.raises(raw.RawFileError):
        raw.read(p)
    with pytest.raises(raw.RawFileError):
        raw.read(tmp_path / "none.raw")
