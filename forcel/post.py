"""Post steps of Forcel's benches: read what a deck wrote in $SIGNOFF_DIR and print
its figures as `name = value` lines.

Every step first checks the operating point (see doc/design.md, Benches): on
a dead or shifted circuit it prints why, no figure, and exits non-zero.

    python3 -m forcel.post ac|acmode|drift|current|startup|startup_slow|thd|noise|nodecap|pole [DIR]
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from . import raw, response

# supply current over I_U: 5 sigma of its spread each side, every corner
# (signoff sim ac --samples 30, three corners, 2026-12-22)
IDD_OVER_IU = 339.6
IDD_OVER_IU_TOL = 0.066
# the lone copy of the bias string in the harness is fed this current
LONE_STRING_A = 4.1667e-6
CM_TOL_V = 0.020
NODE_PAIRS = (("xf.i1p", "xf.i1n"), ("xf.q1p", "xf.q1n"), ("xf.i2p", "xf.i2n"),
              ("xf.q2p", "xf.q2n"), ("outip", "outin"), ("outqp", "outqn"))
MODES = (1, 2, 3)
FO_NOMINAL_HZ = {1: 1.75e6, 2: 2.5e6, 3: 5.0e6}
NOISE_BAND_HZ = (0.25e6, 3.25e6)
THD_PERIODS = 2
THD_HARMONICS = (2, 3, 4, 5)

# res_high_po's temperature coefficients (the kit's models_resistors.spice)
RES_TC1 = 0.514e-3
RES_TC2 = 0.122e-5
RES_TNOM = 30.0


class CheckError(RuntimeError):
    """An operating-point or state check failed: no figure may be printed."""


def _vec(plot: raw.Plot, node: str) -> np.ndarray:
    for key in (node, f"v({node})"):
        if key in plot:
            return np.real(plot[key])
    raise CheckError(f"node {node} was not saved in {plot.name!r}")


def _idd(plot: raw.Plot, src: str = "vdd") -> np.ndarray:
    for key in (f"i({src})", f"{src}#branch"):
        if key in plot:
            return -np.real(plot[key])
    raise CheckError(f"the current of {src} was not saved in {plot.name!r}")


def unit_current(plot: raw.Plot, index: int = -1) -> float:
    """The bias unit current I_U of this run: the drop across forcel_bias's
    resistor string over the resistance of the harness's lone copy of it."""
    v_str = float(_vec(plot, "xf.xbias.sr0")[index])
    r_str = float(_vec(plot, "rlu")[index]) / LONE_STRING_A
    if r_str <= 0:
        raise CheckError(f"the lone bias string reads {r_str:g} Ohm")
    return v_str / r_str


def common_mode_errors(plot: raw.Plot, index: int = -1, pairs=NODE_PAIRS) -> dict[str, float]:
    """Each node pair's common mode less VCM, in volts, keyed 'p/n' (the filter's
    six node pairs unless other pairs are given)."""
    vcm = float(_vec(plot, "vcm")[index])
    return {f"{p}/{n}": (float(_vec(plot, p)[index]) + float(_vec(plot, n)[index])) / 2 - vcm
            for p, n in pairs}


def check_operating_point(plot: raw.Plot, index: int = -1, label: str = "") -> str:
    """Raise CheckError unless the filter is alive; return a one-line summary."""
    idd = float(_idd(plot)[index])
    iu = unit_current(plot, index)
    vcm = float(_vec(plot, "vcm")[index])
    bad = []
    ratio = idd / iu if iu > 0 else float("inf")
    if iu <= 0 or abs(ratio / IDD_OVER_IU - 1) > IDD_OVER_IU_TOL:
        bad.append(f"supply current {idd * 1e3:.4f} mA is {ratio:.1f} times I_U = {iu * 1e6:.4f} uA, "
                   f"against {IDD_OVER_IU:g} +/-{100 * IDD_OVER_IU_TOL:g}%")
    errs = common_mode_errors(plot, index)
    worst = max(abs(e) for e in errs.values())
    bad += [f"common mode of {pair} is {e * 1e3:+.1f} mV off VCM"
            for pair, e in errs.items() if abs(e) > CM_TOL_V]
    where = f" ({label})" if label else ""
    if bad:
        raise CheckError("operating point wrong" + where + ": " + "; ".join(bad))
    return (f"operating point{where}: idd {idd * 1e3:.4f} mA = {ratio:.2f} I_U "
            f"(I_U {iu * 1e6:.4f} uA), VCM {vcm:.4f} V, "
            f"worst node common mode {worst * 1e3:.2f} mV off VCM")


# Newton iterations of each operating point: the deck appends ngspice's
# `rusage totiter` (and after a transient `rusage traniter`) to this file
OPITER_FILE = "opiter.txt"


def op_iterations(d: Path) -> list[int]:
    """The Newton iterations of each operating point of the run, in order, from
    the cumulative totals in OPITER_FILE; a transient's own steps (its
    'Transient iterations' line) are taken off its count."""
    path = d / OPITER_FILE
    if not path.is_file():
        raise CheckError(f"{path} is missing: the deck wrote no operating-point iteration counts")
    counts, prev_total, prev_tran = [], 0, 0
    for ln in path.read_text().splitlines():
        if not ln.strip():
            continue
        key, _, val = ln.partition("=")
        try:
            n = int(val.strip())
        except ValueError:
            raise CheckError(f"{path}: unread line {ln!r}") from None
        if key.strip() == "Total iterations":
            counts.append(n - prev_total)
            prev_total = n
        elif key.strip() == "Transient iterations" and counts:
            counts[-1] -= n - prev_tran
            prev_tran = n
        else:
            raise CheckError(f"{path}: unread line {ln!r}")
    # ngspice's `option temp` (the drift bench's second state) leaves the
    # following op's count at 0; a negative count is an unread file
    if not counts or min(counts) < 0:
        raise CheckError(f"{path}: no operating point counted ({counts})")
    return counts


def op_iteration_lines(d: Path) -> list[str]:
    n = op_iterations(d)
    return [f"operating points: {len(n)}, Newton iterations {' '.join(map(str, n))}",
            f"op_iterations_max = {max(n)}"]


def peak_size_mb(d: Path, log: str = "run.log") -> float:
    """ngspice's peak program size in MB, from `rusage all` in the run's log."""
    path = d / log
    text = path.read_text(errors="replace") if path.is_file() else ""
    for ln in text.splitlines():
        if ln.startswith("Maximum ngspice program size"):
            return float(ln.split("=")[1].split()[0])
    raise CheckError(f"{path} has no 'Maximum ngspice program size' line (rusage all)")


def _sequences(d: Path, stem: str) -> response.Sequences:
    a = raw.read_one(d / f"{stem}_a.raw")
    b = raw.read_one(d / f"{stem}_b.raw")
    f = np.real(a.scale)
    if len(f) != len(b.scale) or not np.allclose(f, np.real(b.scale)):
        raise CheckError(f"{stem}: the two AC runs have different frequency grids")

    def diff(pl, p, n):
        return _vec_c(pl, p) - _vec_c(pl, n)

    return response.sequences_from_unit_runs(
        f, diff(a, "outip", "outin"), diff(a, "outqp", "outqn"),
        diff(b, "outip", "outin"), diff(b, "outqp", "outqn"))


def _vec_c(plot: raw.Plot, node: str) -> np.ndarray:
    for key in (node, f"v({node})"):
        if key in plot:
            return np.asarray(plot[key], dtype=complex)
    raise CheckError(f"node {node} was not saved in {plot.name!r}")


def mode_figures(d: Path, stem: str) -> tuple[float, float, float]:
    """fo, fc (Hz) and the image rejection (dB) of one pair of unit AC runs,
    STEM_a.raw and STEM_b.raw."""
    seq = _sequences(d, stem)
    fo, fc = response.fo_fc(seq.f, seq.hp)
    return fo, fc, response.image_rejection_db(seq, fo)


def all_mode_figures(d: Path, stem: str) -> dict:
    return {m: mode_figures(d, f"{stem}_m{m}") for m in MODES}


def mode_lines(m: int, fig: tuple[float, float, float], op: raw.Plot) -> list[str]:
    """One mode's figures: fo, fc, image rejection, fo's error and the supply
    current of the mode's operating point."""
    fo, fc, irr = fig
    return [f"mode {m}:", f"fo_mhz = {fo / 1e6:.5f}", f"fc_mhz = {fc / 1e6:.5f}",
            f"irr_db = {irr:.3f}", f"fo_abs_err_pct = {100 * (fo / FO_NOMINAL_HZ[m] - 1):.3f}",
            f"op_idd_ma = {float(_idd(op)[-1]) * 1e3:.5f}"]


def post_ac(d: Path) -> list[str]:
    ops = {m: raw.read_one(d / f"op_m{m}.raw") for m in MODES}
    lines = [check_operating_point(ops[m], label=f"mode {m}") for m in MODES]
    lines += op_iteration_lines(d)
    lines.append(f"ngspice_peak_mb = {peak_size_mb(d):.0f}")
    figs = all_mode_figures(d, "ac")
    for m, fig in figs.items():
        lines += mode_lines(m, fig, ops[m])
    lines.append(f"fo2_over_fo1 = {figs[2][0] / figs[1][0]:.5f}")
    lines.append(f"fo3_over_fo1 = {figs[3][0] / figs[1][0]:.5f}")
    return lines


def deck_mode(op: raw.Plot) -> int:
    """The mode a one-mode deck ran in, from its S1 and S2 levels (11, 10, 00)."""
    s1, s2 = (float(_vec(op, n)[-1]) for n in ("s1", "s2"))
    # a level at VDD (1.62 V or more) or at VSS
    hi = tuple(v > 0.8 for v in (s1, s2))
    modes = {(True, True): 1, (True, False): 2, (False, False): 3}
    if hi not in modes:
        raise CheckError(f"S1 {s1:.3f} V and S2 {s2:.3f} V name no mode")
    return modes[hi]


def post_acmode(d: Path) -> list[str]:
    """make sim's one-mode ac deck: the mode's operating point and figures."""
    op = raw.read_one(d / "op.raw")
    m = deck_mode(op)
    return [check_operating_point(op, label=f"mode {m}"), *op_iteration_lines(d),
            *mode_lines(m, mode_figures(d, "ac"), op)]


def expected_res_ratio(t: float, t_ref: float) -> float:
    def body(x):
        return 1 + RES_TC1 * (x - RES_TNOM) + RES_TC2 * (x - RES_TNOM) ** 2
    return body(t) / body(t_ref)


def post_drift(d: Path, temp: float, vdd: float) -> list[str]:
    """fo at the corner's state against fo at 27 C and 1.8 V, each mode, with both
    states proved by a lone res_high_po and a supply read-back."""
    st = raw.read_one(d / "drift_s_op.raw")
    rf = raw.read_one(d / "drift_r_op.raw")
    lines = [check_operating_point(st, label="corner state"),
             check_operating_point(rf, label="27 C, 1.8 V")]
    lines += op_iteration_lines(d)
    vs, vr = float(_vec(st, "vdd")[-1]), float(_vec(rf, "vdd")[-1])
    if abs(vs - vdd) > 1e-3 or abs(vr - 1.8) > 1e-3:
        raise CheckError(f"supply read-back {vs:.4f} V and {vr:.4f} V, "
                         f"expected {vdd:.4f} V and 1.8000 V")
    ratio = float(_vec(st, "rlone")[-1]) / float(_vec(rf, "rlone")[-1])
    want = expected_res_ratio(temp, 27.0)
    # the head (about 1%, no coefficient) stays well inside 10% of the shift
    tol = 0.1 * abs(want - 1) + 2e-4
    if abs(ratio - want) > tol:
        raise CheckError(f"lone resistor ratio {ratio:.5f} does not match {temp:g} C "
                         f"against 27 C (expected {want:.5f} +/- {tol:.5f})")
    lines.append(f"states proved: supply {vs:.3f} V and {vr:.3f} V; lone resistor ratio "
                 f"{ratio:.5f} (expected {want:.5f} for {temp:g} C against 27 C)")
    fs, fr = all_mode_figures(d, "drift_s"), all_mode_figures(d, "drift_r")
    for m in MODES:
        lines.append(f"mode {m}: fo {fs[m][0] / 1e6:.4f} MHz against {fr[m][0] / 1e6:.4f} MHz")
        lines.append(f"fo_drift_pct = {100 * (fs[m][0] / fr[m][0] - 1):.3f}")
    return lines


def _idle_current(plot: raw.Plot, t_from: float, t_to: float = np.inf) -> float:
    """The mean supply current from t_from to t_to (the end of the run by default)."""
    t = np.real(plot.scale)
    sel = (t >= t_from) & (t <= t_to)
    if sel.sum() < 2:
        raise CheckError("the transient is shorter than its settling time")
    i = _idd(plot)
    tt, ii = t[sel], i[sel]
    return float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2 / (tt[-1] - tt[0]))


# each mode's last 10 us in the current bench
CURRENT_WINDOWS_S = {1: (40e-6, 50e-6), 2: (60e-6, 70e-6), 3: (80e-6, 90e-6)}


def post_current(d: Path) -> list[str]:
    pl = raw.read_one(d / "cur.raw")
    t = np.real(pl.scale)
    lines, idd = [], {}
    for m in MODES:
        t0, t1 = CURRENT_WINDOWS_S[m]
        if t[-1] < t1 * (1 - 1e-6):
            raise CheckError(f"the transient ends at {t[-1] * 1e6:.1f} us, before mode {m}'s window")
        # the operating point at the last time step of the mode
        last = int(np.searchsorted(t, t1 * (1 + 1e-6), side="right")) - 1
        lines.append(check_operating_point(pl, index=last, label=f"mode {m}, at {t[last] * 1e6:.1f} us"))
        idd[m] = _idle_current(pl, t0, t1)
        lines.append(f"idd_ma = {idd[m] * 1e3:.5f}")
    vals = np.array(list(idd.values()))
    lines.append(f"idd_mode_delta_pct = {100 * (vals.max() - vals.min()) / vals.mean():.4f}")
    return lines


# settled current: the mean over the run's last 20 us
STARTUP_IDLE_WINDOW_S = 20e-6
# settled: within 1% of the idle current
STARTUP_SETTLE_TOL = 0.01
# start-up raw files: 1 us and 1 ms ramps
STARTUP_RAWS = {"startup": "startup.raw", "startup_slow": "startup_slow.raw"}


def startup_inrush(t: np.ndarray, i: np.ndarray, idle: float) -> tuple[float, float]:
    """The peak supply current over the settled one, and the time from the start
    of the ramp after which the current stays within STARTUP_SETTLE_TOL of it.
    Raises CheckError when the current has not settled before the window over
    which the settled current is averaged."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if not idle > 0:
        raise CheckError(f"settled supply current {idle:g} A: no inrush figure")
    outside = np.nonzero(np.abs(i / idle - 1) > STARTUP_SETTLE_TOL)[0]
    if len(outside) and outside[-1] + 1 >= len(t):
        raise CheckError("the supply current is still outside 1% of its settled value at the end")
    settle = float(t[outside[-1] + 1]) if len(outside) else float(t[0])
    if settle > t[-1] - STARTUP_IDLE_WINDOW_S:
        raise CheckError(f"the supply current settles only at {settle * 1e6:.3f} us, inside the "
                         f"last {STARTUP_IDLE_WINDOW_S * 1e6:g} us over which its settled value is taken")
    return float(np.max(i)) / idle, settle


def post_startup(d: Path, bench: str = "startup") -> list[str]:
    """The start-up benches' figures: the settled supply current over I_U and
    the worst node common mode, whatever the state, so a dead or stuck bias fails
    the startup rows (0 with no unit current; with the start-up removed, leakage
    reads about 125 at tt_1v80_27 and 6060 at ss_1v62_m40). For a working state
    also the peak supply current over the settled one and the 1% settling time.
    `bench` is startup (1 us ramp) or startup_slow (1 ms ramp)."""
    pl = raw.read_one(d / STARTUP_RAWS[bench])
    t_end = float(np.real(pl.scale)[-1])
    idd = _idle_current(pl, t_end - STARTUP_IDLE_WINDOW_S)
    iu = unit_current(pl)
    cm_worst = max(abs(e) for e in common_mode_errors(pl).values())
    lines = []
    try:
        lines.append(check_operating_point(pl, label="end of the VDD ramp"))
        alive = True
    except CheckError as e:
        lines.append(f"no working state: {e}")
        alive = False
    lines.append(f"startup_idd_ma = {idd * 1e3:.5f}")
    lines.append(f"startup_idd_over_iu = {idd / iu if iu > 0 else 0.0:.3f}")
    lines.append(f"startup_cm_worst_mv = {cm_worst * 1e3:.3f}")
    if not alive:
        return lines
    peak, settle = startup_inrush(np.real(pl.scale), _idd(pl), idd)
    lines.append(f"startup_peak_over_idle = {peak:.4f}")
    lines.append(f"startup_settle_us = {settle * 1e6:.3f}")
    return lines


def thd_power_spectrum(t, v, f0: float, periods: int = THD_PERIODS) -> np.ndarray:
    """The power spectrum of v over the last whole periods of the record,
    resampled on a uniform grid of 64 points a period: bin k * periods is
    harmonic k of f0."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    span = periods / f0
    if t[-1] - t[0] < span:
        raise CheckError("the transient is shorter than the analysed periods")
    n = 64 * periods
    grid = t[-1] - span + np.arange(n) * (span / n)
    y = np.interp(grid, t, v)
    spec = np.abs(np.fft.rfft(y - y.mean())) ** 2
    if spec[periods] <= 0:
        raise CheckError("no fundamental in the output")
    return spec


def thd_dbc(t, v, f0: float, periods: int = THD_PERIODS, harmonics=THD_HARMONICS) -> float:
    """THD of v over the last whole periods of the record, from harmonics 2 to 5
    (thd_power_spectrum)."""
    spec = thd_power_spectrum(t, v, f0, periods)
    harm = sum(spec[h * periods] for h in harmonics)
    return float(10 * np.log10(harm / spec[periods]))


OUTPUTS = {"I": ("outip", "outin"), "Q": ("outqp", "outqn")}


def thd_output(d: Path, side: str) -> tuple[np.ndarray, np.ndarray]:
    """The thd bench's record of one output (I or Q), differential: time and voltage."""
    pl = raw.read_one(d / "thd.raw")
    p, n = OUTPUTS[side]
    return np.real(pl.scale), _vec(pl, p) - _vec(pl, n)


def post_thd(d: Path) -> list[str]:
    rec = raw.read_one(d / "thd.raw")
    # t = 0: the transient's operating point, every source at DC
    lines = [check_operating_point(rec, index=0, label="idle, t = 0")]
    lines += op_iteration_lines(d)
    for side in OUTPUTS:
        lines.append(f"output {side}:")
        lines.append(f"thd_dbc = {thd_dbc(*thd_output(d, side), FO_NOMINAL_HZ[1]):.3f}")
    return lines


def input_noise(d: Path) -> tuple[np.ndarray, np.ndarray, float]:
    """The noise bench's input-referred noise: the grid, the density (V/sqrt(Hz))
    sqrt(2 S_out,I / (|H+|^2 + |H-|^2)), and its integral over the band (Vrms)."""
    nz = raw.read_one(d / "noise.raw")
    f = np.real(nz.scale)
    s_out = np.abs(nz["onoise_spectrum"]) ** 2
    seq = _sequences(d, "noise_h")
    if len(seq.f) != len(f) or not np.allclose(seq.f, f):
        raise CheckError("the noise and AC sweeps have different frequency grids")
    dens = 2 * s_out / (np.abs(seq.hp) ** 2 + np.abs(seq.hn) ** 2)
    vn = response.input_referred_noise_vrms(f, s_out, seq.hp, seq.hn, *NOISE_BAND_HZ)
    return f, np.sqrt(dens), vn


def post_noise(d: Path) -> list[str]:
    lines = [check_operating_point(raw.read_one(d / "op.raw"))]
    lines += op_iteration_lines(d)
    lines.append(f"vn_in_uvrms = {input_noise(d)[2] * 1e6:.3f}")
    return lines


# nodecap drives, in NODE_PAIRS order, and poles a pair (node 2: two)
NODECAP_DRIVES = ("id1i", "id1q", "id2i", "id2q", "id3i", "id3q")
NODECAP_POLES = (1, 1, 2, 2, 1, 1)
# mode totals 20 : 14 : 7 units
CAP_RATIO_21 = 20 / 14
CAP_RATIO_31 = 20 / 7


def node_capacitances(z: np.ndarray, w: float) -> np.ndarray:
    """Each node pair's capacitance per side from the differential impedance matrix
    z (z[k, j]: pair k's voltage for a unit current into pair j): the pair's own
    admittance with every other pair at AC ground is the diagonal of z's inverse,
    and one side is twice the differential capacitance."""
    y = np.linalg.inv(z)
    return 2 * np.imag(np.diag(y)) / w


def z_matrix(d: Path, stem: str, drives, pairs, f_want: float | None = None) -> np.ndarray:
    """The differential transfer matrix of single-point AC runs STEM_DRIVE.raw, one
    a drive: z[k, j] is pair k's differential voltage for drive j; each run must
    be at f_want when it is given."""
    z = np.zeros((len(pairs), len(drives)), dtype=complex)
    for j, drv in enumerate(drives):
        pl = raw.read_one(d / f"{stem}_{drv}.raw")
        f = float(np.real(pl.scale)[0])
        if f_want is not None and abs(f / f_want - 1) > 1e-6:
            raise CheckError(f"{stem}_{drv}: ran at {f:g} Hz, not at {f_want:g} Hz")
        for k, (p, n) in enumerate(pairs):
            z[k, j] = _vec_c(pl, p)[0] - _vec_c(pl, n)[0]
    return z


def filter_node_caps(d: Path, m: int) -> np.ndarray:
    """The nodecap bench's six node pairs' capacitance a side in mode m, whole
    nodes (node 2's two poles together)."""
    w = 2 * np.pi * FO_NOMINAL_HZ[m]
    return node_capacitances(z_matrix(d, f"nodecap_m{m}", NODECAP_DRIVES, NODE_PAIRS, FO_NOMINAL_HZ[m]), w)


def post_nodecap(d: Path) -> list[str]:
    lines = [check_operating_point(raw.read_one(d / "op.raw"))]
    lines += op_iteration_lines(d)
    per_pole, bank = {}, {}
    for m in MODES:
        w = 2 * np.pi * FO_NOMINAL_HZ[m]
        pl = raw.read_one(d / f"nodecap_m{m}_{NODECAP_DRIVES[0]}.raw")
        vb = _vec_c(pl, "lbp")[0] - _vec_c(pl, "lbn")[0]
        bank[m] = 2 * float(np.imag(1 / vb)) / w
        per_pole[m] = filter_node_caps(d, m) / np.array(NODECAP_POLES)
        lines.append(f"mode {m}: per pole and side, pF: "
                     + ", ".join(f"{p.split('.')[-1]} {c * 1e12:.4f}"
                                 for (p, _), c in zip(NODE_PAIRS, per_pole[m]))
                     + f"; the lone bank {bank[m] * 1e12:.4f}")
        for k, node in enumerate(("n1", "n2", "n3")):
            fixed = per_pole[m][2 * k:2 * k + 2] - bank[m]
            lines.append(f"fixed_{node}_ff = {1e15 * fixed.mean():.2f}")
        spread = np.abs(per_pole[m] / per_pole[m].mean() - 1).max()
        lines.append(f"node_cap_spread_pct = {100 * spread:.3f}")
    t = {m: per_pole[m].mean() for m in MODES}
    lines.append(f"cap_ratio_21 = {t[1] / t[2]:.5f}")
    lines.append(f"cap_ratio_31 = {t[1] / t[3]:.5f}")
    lines.append(f"cap_ratio_21_err_pct = {100 * (t[1] / t[2] / CAP_RATIO_21 - 1):.3f}")
    lines.append(f"cap_ratio_31_err_pct = {100 * (t[1] / t[3] / CAP_RATIO_31 - 1):.3f}")
    lines.append(f"bank alone: ratios {bank[1] / bank[2]:.5f} and {bank[1] / bank[3]:.5f}")
    return lines


def pole_figures(h: np.ndarray, f: float) -> tuple[float, float, float]:
    """From the pole's 2 x 2 transfer h (h[k, j]: node pair k for a unit input on
    j, I then Q) at frequency f: H^-1 = Y/G, so Gx/G of the cross pair into the I
    node is +H^-1[0, 1], that into the Q node -H^-1[1, 0], and the pole frequency
    Gx/(2 pi C) is f * (Gx/G) / Im(Y_kk/G), averaged over the two nodes."""
    m = np.linalg.inv(h)
    gx_i, gx_q = float(np.real(m[0, 1])), float(-np.real(m[1, 0]))
    wc_over_g = float(np.imag(m[0, 0] + m[1, 1])) / 2
    if wc_over_g <= 0:
        raise CheckError(f"the pole's nodes read no capacitance ({wc_over_g:g})")
    return gx_i, gx_q, f * (gx_i + gx_q) / 2 / wc_over_g


# the pole bench's node pairs, I then Q
POLE_PAIRS = (("oip", "oin"), ("oqp", "oqn"))


def post_pole(d: Path) -> list[str]:
    """The pole bench (signoff/forcel_pole.toml): its two node pairs' common mode,
    then Gx/G of each cross pair and the pole frequency in each mode."""
    op = raw.read_one(d / "pole_op.raw")
    vcm = float(_vec(op, "vcm")[-1])
    pairs = POLE_PAIRS
    cm = common_mode_errors(op, pairs=pairs)
    bad = [f"common mode of {k} is {e * 1e3:+.1f} mV off VCM" for k, e in cm.items() if abs(e) > CM_TOL_V]
    if bad:
        raise CheckError("operating point wrong: " + "; ".join(bad))
    lines = [f"operating point: VCM {vcm:.4f} V, worst node common mode "
             f"{max(abs(e) for e in cm.values()) * 1e3:.2f} mV off VCM"]
    for m in MODES:
        f = FO_NOMINAL_HZ[m]
        gx_i, gx_q, fo = pole_figures(z_matrix(d, f"pole_m{m}", "ab", pairs, f), f)
        lines.append(f"mode {m}: Gx/G {gx_i:.5f} (I node) and {gx_q:.5f} (Q node); "
                     f"pole frequency Gx/(2 pi C) {fo / 1e6:.4f} MHz")
        lines.append(f"pole_gx_over_g = {gx_i:.5f}")
        lines.append(f"pole_gx_over_g = {gx_q:.5f}")
        lines.append(f"pole_fo_mhz = {fo / 1e6:.5f}")
    return lines


def main(argv: list[str]) -> int:
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    bench = argv[1]
    d = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        if bench == "ac":
            lines = post_ac(d)
        elif bench == "acmode":
            lines = post_acmode(d)
        elif bench == "drift":
            lines = post_drift(d, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
        elif bench == "current":
            lines = post_current(d)
        elif bench in STARTUP_RAWS:
            lines = post_startup(d, bench)
        elif bench == "thd":
            lines = post_thd(d)
        elif bench == "noise":
            lines = post_noise(d)
        elif bench == "nodecap":
            lines = post_nodecap(d)
        elif bench == "pole":
            lines = post_pole(d)
        else:
            print(f"forcel.post: unknown bench {bench!r}", file=sys.stderr)
            return 2
    except (CheckError, raw.RawFileError, response.ResponseError, KeyError,
            np.linalg.LinAlgError) as e:
        print(f"forcel.post {bench}: no figure: {e}")
        return 1
    print("\n".join(lines))
    # `make sim`'s own figures folder
    keep = os.environ.get("FORCEL_FIGURES")
    if keep:
        Path(keep).mkdir(parents=True, exist_ok=True)
        (Path(keep) / f"{bench}.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
