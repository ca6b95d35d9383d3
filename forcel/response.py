"""Figures of a complex (I/Q) filter from its AC responses.

With (V_I, V_Q) the output phasors, the positive-sequence part is (V_I + j V_Q)/2
and the negative-sequence part (V_I - j V_Q)/2. A positive-sequence input (Q
lagging I by 90 degrees, V_Q = -j V_I) is the wanted signal at +f; a
negative-sequence input (V_Q = +j V_I) is the signal at -f, the image.

  H+(f)  positive-sequence output for a positive-sequence input (the filter)
  H-(f)  negative-sequence output for a negative-sequence input (the image
         through the filter)
  M(f)   positive-sequence output for a negative-sequence input (the image
         mirrored onto +f by I/Q mismatch)

fo is the midpoint and fc the half-width of the -3 dB points of |H+|. The image
rejection at fo is |H+(fo)| over the root-sum-square of |H-(fo)| and |M(fo)|.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class ResponseError(ValueError):
    """The response does not allow the figure (no -3 dB crossing, a bad grid)."""


def pos_seq(vi, vq):
    return (np.asarray(vi) + 1j * np.asarray(vq)) / 2


def neg_seq(vi, vq):
    return (np.asarray(vi) - 1j * np.asarray(vq)) / 2


@dataclass
class Sequences:
    f: np.ndarray
    hp: np.ndarray   # H+
    hn: np.ndarray   # H-
    m: np.ndarray    # M


def sequences_from_unit_runs(f, vi_a, vq_a, vi_b, vq_b) -> Sequences:
    """H+, H- and M from two AC runs of a linear I/Q circuit: run a drives the I
    input alone with a unit differential source, run b the Q input alone.

    By superposition a positive-sequence input (1, -j) gives V = V_a - j V_b and
    a negative-sequence input (1, +j) gives V = V_a + j V_b.
    """
    vi_a, vq_a, vi_b, vq_b = (np.asarray(x, dtype=complex) for x in (vi_a, vq_a, vi_b, vq_b))
    vi_p, vq_p = vi_a - 1j * vi_b, vq_a - 1j * vq_b
    vi_n, vq_n = vi_a + 1j * vi_b, vq_a + 1j * vq_b
    return Sequences(f=np.asarray(f, dtype=float), hp=pos_seq(vi_p, vq_p),
                     hn=neg_seq(vi_n, vq_n), m=pos_seq(vi_n, vq_n))


def _check_grid(f):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or len(f) < 3 or np.any(np.diff(f) <= 0):
        raise ResponseError("the frequency grid must rise strictly and hold at least 3 points")
    return f


def _crossing(f, db, i0, i1, level):
    """Frequency where db crosses level between samples i0 and i1 (adjacent),
    interpolated linearly in dB over log frequency."""
    x0, x1 = np.log(f[i0]), np.log(f[i1])
    y0, y1 = db[i0], db[i1]
    t = (level - y0) / (y1 - y0)
    return float(np.exp(x0 + t * (x1 - x0)))


def fo_fc(f, hp) -> tuple[float, float]:
    """fo (midpoint) and fc (half-width) of the -3 dB points of |H+|, taken
    against the peak of |H+|; both crossings must lie inside the sweep."""
    f = _check_grid(f)
    db = 20 * np.log10(np.maximum(np.abs(np.asarray(hp)), 1e-300))
    k = int(np.argmax(db))
    level = db[k] - 3.0103
    lo = None
    for i in range(k, 0, -1):
        if db[i - 1] < level <= db[i]:
            lo = _crossing(f, db, i - 1, i, level)
            break
    hi = None
    for i in range(k, len(f) - 1):
        if db[i + 1] < level <= db[i]:
            hi = _crossing(f, db, i, i + 1, level)
            break
    if lo is None or hi is None:
        raise ResponseError("|H+| has no -3 dB point on one side of its peak inside the sweep")
    return (lo + hi) / 2, (hi - lo) / 2


def _at(f, y, f0):
    """|y|^2 at f0, interpolated over log frequency."""
    f = _check_grid(f)
    if not f[0] <= f0 <= f[-1]:
        raise ResponseError(f"{f0:g} Hz lies outside the sweep")
    return float(np.interp(np.log(f0), np.log(f), np.abs(np.asarray(y)) ** 2))


def image_rejection_db(seq: Sequences, fo: float) -> float:
    """|H+(fo)| over the root-sum-square of |H-(fo)| and |M(fo)|, in dB."""
    p = _at(seq.f, seq.hp, fo)
    q = _at(seq.f, seq.hn, fo) + _at(seq.f, seq.m, fo)
    if q <= 0:
        raise ResponseError("no image at all: the image response is exactly zero")
    return 10 * np.log10(p / q)


def input_referred_noise_vrms(f, s_out_i, hp, hn, f1, f2) -> float:
    """Input-referred noise of an I/Q filter, for equal independent sources on
    the I and Q inputs:

        vn = sqrt( integral from f1 to f2 of 2 S_out,I / (|H+|^2 + |H-|^2) df )

    s_out_i is the noise power density at the I output (V^2/Hz). A white source
    of density e^2 at both inputs gives S_out,I = e^2 (|H+|^2 + |H-|^2) / 2, so
    vn^2 = e^2 (f2 - f1): the source comes back as itself.
    """
    f = _check_grid(f)
    if not (f[0] <= f1 < f2 <= f[-1]):
        raise ResponseError(f"the band {f1:g} to {f2:g} Hz is not inside the sweep")
    g2 = np.abs(np.asarray(hp)) ** 2 + np.abs(np.asarray(hn)) ** 2
    dens = 2 * np.asarray(s_out_i, dtype=float) / g2
    grid = np.concatenate(([f1], f[(f > f1) & (f < f2)], [f2]))
    vals = np.interp(grid, f, dens)
    area = float(np.sum((vals[1:] + vals[:-1]) * np.diff(grid)) / 2)
    return float(np.sqrt(area))


def butterworth3_lp(s):
    """The normalised third-order Butterworth low-pass, H(s) = 1/((s+1)(s^2+s+1))."""
    s = np.asarray(s, dtype=complex)
    return 1.0 / ((s + 1) * (s * s + s + 1))


def complex_bandpass(f, fo, fc):
    """The ideal complex filter H(f) = H_LP(j (f - fo)/fc), passband at +fo.
    Returns (H+, H-): its response at +f and at -f."""
    f = np.asarray(f, dtype=float)
    return butterworth3_lp(1j * (f - fo) / fc), butterworth3_lp(1j * (-f - fo) / fc)
