"""The trim over a spread of parts, on the behavioural model: parts drawn between
the three process corners' fitted parameters, each trimmed by forcel.trim's search
and choice of codes at 27 C and 1.8 V, then held over temperature with the table
(see doc/design.md, The behavioural model).

    python3 -m forcel.spread DIR    (DIR/forcel_model_CORNER.json for the three corners)
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import model, post, trim

CORNERS = ("tt_1v80_27", "ss_1v62_m40", "ff_1v98_125")
PARTS = 1000
SEED = 20261223
# each process draw N(0, 1/3), clipped: the corners at 3 sigma, no part beyond them
SIGMA = 1 / 3
# the trim's limits: fo and ratios at the trim point, fo over temperature
FO_TOL, RATIO_TOL, TEMP_TOL = 0.015, 0.01, 0.025
TEMPS = tuple(range(-40, 126, 15))
# the grid that brackets fo's -3 dB points, then bisection in log f
GRID = np.geomspace(0.05, 3.0, 20)
BISECT = 7
CHUNK = 1000


class SpreadError(RuntimeError):
    pass


def corner_temp(p: model.Params) -> float:
    t = p.provenance.get("temp_c", "")
    try:
        return float(t)
    except (TypeError, ValueError):
        raise SpreadError(f"the parameters of {p.provenance.get('corner', '?')} name no temperature") from None


def load(folder: Path) -> dict[str, model.Params]:
    """The three corners' fitted parameters (make model writes them); every one
    must be there, from the corner it names."""
    out, missing = {}, []
    for c in CORNERS:
        f = Path(folder) / f"forcel_model_{c}.json"
        if not f.is_file():
            missing.append(str(f))
            continue
        out[c] = model.Params.load(f)
        if out[c].provenance.get("corner") != c:
            raise SpreadError(f"{f} holds the parameters of {out[c].provenance.get('corner')!r}")
    if missing:
        raise SpreadError("no parameters of " + ", ".join(missing) + " (make model CORNER=... writes them)")
    return out


# ---- which parameter follows which draw
# res: every transconductance G (the constant-gm bias sets G as 1/R of res_high_po),
# its corner value first brought to 27 C by res_high_po's own temperature law;
# cap: the banks' shares and steps and each node's fixed capacitance;
# MOS: the cells' output conductance, capacitances and delay, the CMFB's
# conductance and the switches' resistance. The rest (cubic, noise, mismatch
# sigmas) stays at tt: no figure here reads it.
TC_MOS = ("gout", "tau", "cin", "cout")
BANK_CAP = ("ca", "cb", "cc", "cb_off", "cc_off", "dca", "dcb", "dcc")
BANK_MOS = ("rb", "rc")


def _between(tt: float, ss: float, ff: float, u: float) -> float:
    """tt at u = 0, the ss corner's value at u = +1, ff's at u = -1, straight between."""
    return tt + u * (ss - tt) if u >= 0 else tt - u * (ff - tt)


def g_at(g: float, temp_from: float, temp_to: float) -> float:
    """G moved from one temperature to another as 1/R of res_high_po."""
    return g * post.expected_res_ratio(temp_from, temp_to)


def part(corners: dict, u_mos: float, u_res: float, u_cap: float) -> model.Params:
    """One part's parameters at 27 C from its three process draws (each -1 to 1:
    ff to ss)."""
    tt, ss, ff = (corners[c] for c in CORNERS)
    t = {c: corner_temp(corners[c]) for c in CORNERS}

    def tc(a: model.Transconductor, b: model.Transconductor, c: model.Transconductor) -> model.Transconductor:
        g = _between(g_at(a.g, t[CORNERS[0]], trim.TRIM_TEMP), g_at(b.g, t[CORNERS[1]], trim.TRIM_TEMP),
                     g_at(c.g, t[CORNERS[2]], trim.TRIM_TEMP), u_res)
        return replace(a, g=g, **{k: _between(getattr(a, k), getattr(b, k), getattr(c, k), u_mos) for k in TC_MOS})

    bank = replace(tt.bank, **{k: _between(getattr(tt.bank, k), getattr(ss.bank, k), getattr(ff.bank, k), u_cap)
                               for k in BANK_CAP},
                   **{k: _between(getattr(tt.bank, k), getattr(ss.bank, k), getattr(ff.bank, k), u_mos)
                      for k in BANK_MOS})
    if set(tt.instances) != set(ss.instances) or set(tt.instances) != set(ff.instances):
        raise SpreadError("the corners' parameters replace different instances")
    return replace(tt, gm=tc(tt.gm, ss.gm, ff.gm), gmx=tc(tt.gmx, ss.gmx, ff.gmx), bank=bank,
                   c_fixed=tuple(_between(a, b, c, u_cap) for a, b, c in zip(tt.c_fixed, ss.c_fixed, ff.c_fixed)),
                   g_cm=_between(tt.g_cm, ss.g_cm, ff.g_cm, u_mos),
                   instances={k: tc(tt.instances[k], ss.instances[k], ff.instances[k]) for k in tt.instances},
                   provenance={"source": "forcel.spread: a part between the corners"})


def draws(n: int = PARTS, seed: int = SEED) -> np.ndarray:
    """(n, 3): each part's MOS, res and cap draw, N(0, SIGMA) clipped to -1..1."""
    return np.clip(np.random.default_rng(seed).normal(0.0, SIGMA, (n, 3)), -1.0, 1.0)


# ---- many parts in one batch: the model's node equations, H+ alone
_BANK_KEYS = BANK_CAP + BANK_MOS
# a positive-sequence input: INI = 1, INQ = -j
_SRC = {"INIP": 0.5, "ININ": -0.5, "INQP": -0.5j, "INQN": 0.5j}
# each bank side onto its node (node 2 holds two banks a side)
_BANK_NODES = np.zeros((2 * len(model.BANKS), model.N_NODES))
for _j, _name in enumerate(name for site in model.BANKS for name in (site.tp, site.tn)):
    _BANK_NODES[_j, model._INDEX[_name]] = 1.0


@dataclass
class Batch:
    """n parts' node equations outside frequency: Y = j w C + Gmat + banks
    - sum over delay groups of exp(-j w tau) T, and the input likewise."""
    c: np.ndarray        # (n, 12) node capacitance outside the banks
    gmat: np.ndarray     # (n, 12, 12) conductances
    tau: np.ndarray      # (n, groups) each delay group's excess delay
    t: np.ndarray        # (groups, n, 12, 12) the cells' transconductances, mismatch in
    src: np.ndarray      # (groups, n, 12) the input cells' current per positive-sequence input
    bank: dict           # each Bank field, (n,)
    k_bank: np.ndarray   # (n, 16) each bank side's mismatch scale, BANKS order, p then n


def batch(parts: list[model.Params], draw: model.Draw) -> Batch:
    n = len(parts)
    st = [model._static(p) for p in parts]
    g = np.array([[p.cell(c).g for c in model.CELLS] for p in parts])
    tau = np.array([[p.cell(c).tau for c in model.CELLS] for p in parts])
    gside = (g * (1 + draw.e_cell[:, :, 0]), -g * (1 + draw.e_cell[:, :, 1]))
    # cells whose delay is the same in every part share one group
    keys = [tuple(tau[:, k]) for k in range(len(model.CELLS))]
    groups = list(dict.fromkeys(keys))
    gi = [groups.index(key) for key in keys]
    tm = np.zeros((len(groups), n, model.N_NODES, model.N_NODES))
    src = np.zeros((len(groups), n, model.N_NODES), dtype=complex)
    for k, cell in enumerate(model.CELLS):
        for out, side in ((cell.outp, 0), (cell.outn, 1)):
            o = model._INDEX[out]
            for name, sign in ((cell.inp, 1.0), (cell.inn, -1.0)):
                if name in _SRC:
                    src[gi[k], :, o] += sign * gside[side][:, k] * _SRC[name]
                else:
                    tm[gi[k], :, o, model._INDEX[name]] += sign * gside[side][:, k]
    return Batch(c=np.array([s[0] for s in st]), gmat=np.array([s[1] for s in st]),
                 tau=np.stack([tau[:, keys.index(gr)] for gr in groups], 1),
                 t=tm, src=src, bank={k: np.array([getattr(p.bank, k) for p in parts]) for k in _BANK_KEYS},
                 k_bank=(1 + draw.e_bank).reshape(n, -1))


def hp(b: Batch, sl: slice, mode: int, code: np.ndarray, f: np.ndarray, gscale: np.ndarray) -> np.ndarray:
    """H+ of parts sl at their codes (n,), on frequencies f (n, nf), with every G
    scaled by gscale (n,)."""
    en_b, en_c = model._mode(mode)
    s = 2j * np.pi * f                                   # (n, nf)
    n, nf = f.shape
    idx = np.arange(model.N_NODES)
    y = np.broadcast_to(b.gmat[sl][:, None], (n, nf, model.N_NODES, model.N_NODES)).astype(complex)
    y[:, :, idx, idx] += s[:, :, None] * b.c[sl][:, None, :]
    bk = {k: v[sl][:, None, None] for k, v in b.bank.items()}
    kc = (code - trim.UNTRIMMED)[:, None, None]
    ca, cb, cc = (bk[x] + kc * bk["d" + x] for x in ("ca", "cb", "cc"))
    k = b.k_bank[sl][:, None, :]                         # (n, 1, 16)
    sb = s[:, :, None]
    yb = sb * ca * k
    yb = yb + (sb * cb * k / (1 + sb * cb * k * bk["rb"]) if en_b else sb * bk["cb_off"] * k)
    yb = yb + (sb * cc * k / (1 + sb * cc * k * bk["rc"]) if en_c else sb * bk["cc_off"] * k)
    y[:, :, idx, idx] += yb @ _BANK_NODES
    rhs = np.zeros((n, nf, model.N_NODES), dtype=complex)
    for gi in range(len(b.t)):
        d = np.exp(-s * b.tau[sl][:, gi, None]) * gscale[:, None]        # (n, nf)
        y -= d[:, :, None, None] * b.t[gi][sl][:, None]
        rhs += d[:, :, None] * b.src[gi][sl][:, None]
    v = np.linalg.solve(y, rhs[..., None])[..., 0]
    vi = v[..., model.OUT_I[0]] - v[..., model.OUT_I[1]]
    vq = v[..., model.OUT_Q[0]] - v[..., model.OUT_Q[1]]
    return (vi + 1j * vq) / 2


def fo(b: Batch, mode: int, code, gscale=None) -> np.ndarray:
    """fo (Hz) of |H+| of every part at its code: the midpoint of the -3 dB points
    against the peak (forcel.response.fo_fc's definition), bracketed on a coarse
    grid, bisected in log frequency, then read by straight interpolation in dB;
    nan where a point is missing."""
    n = len(b.c)
    code = np.broadcast_to(np.asarray(code), (n,))
    gscale = np.ones(n) if gscale is None else np.asarray(gscale, dtype=float)
    out = np.full(n, np.nan)
    grid = GRID * trim.FO_HZ[mode]
    ng = len(grid)
    for i0 in range(0, n, CHUNK):
        sl = slice(i0, min(i0 + CHUNK, n))
        m = sl.stop - sl.start
        rows = np.arange(m)
        db = 20 * np.log10(np.abs(hp(b, sl, mode, code[sl], np.broadcast_to(grid, (m, ng)), gscale[sl])))
        k = np.argmax(db, axis=1)
        level = db[rows, k] - 3.0103
        below = db < level[:, None]
        j = np.arange(ng)[None, :]
        lo = np.where(below & (j < k[:, None]), j, -1).max(axis=1)
        hi = np.where(below & (j > k[:, None]), j, ng).min(axis=1)
        good = (lo >= 0) & (hi < ng)
        lo, hi = np.clip(lo, 0, ng - 2), np.clip(hi, 1, ng - 1)
        # each edge: (a below the level, c above it), in log f, and their dB
        a = np.log(np.stack([grid[lo], grid[hi]], 1))
        c = np.log(np.stack([grid[lo + 1], grid[hi - 1]], 1))
        da, dc = np.stack([db[rows, lo], db[rows, hi]], 1), np.stack([db[rows, lo + 1], db[rows, hi - 1]], 1)
        for _ in range(BISECT):
            mid = (a + c) / 2
            d = 20 * np.log10(np.abs(hp(b, sl, mode, code[sl], np.exp(mid), gscale[sl])))
            low = d < level[:, None]
            a, da = np.where(low, mid, a), np.where(low, d, da)
            c, dc = np.where(low, c, mid), np.where(low, dc, d)
        x = a + (level[:, None] - da) * (c - a) / (dc - da)
        edge = np.exp(x)
        out[sl] = np.where(good, edge.mean(axis=1), np.nan)
    return out


@dataclass
class Result:
    u: np.ndarray          # (n, 3) the draws
    codes: np.ndarray      # (n, 3) each mode's code
    fo_err: np.ndarray     # (n, 3) trimmed fo against nominal at 27 C
    ratio_err: np.ndarray  # (n, 2) trimmed fo2/fo1, fo3/fo1 against 1.4286, 2.8571
    temp_err: np.ndarray   # (n, 3, temps) fo against nominal with the table's offsets
    share_trim: float      # fo within FO_TOL and ratios within RATIO_TOL
    share_temp: float      # fo within TEMP_TOL at every temperature, every mode


def run(corners: dict, n: int = PARTS, seed: int = SEED) -> Result:
    u = draws(n, seed)
    parts = [part(corners, *row) for row in u]
    mm = model.draw_mismatch(corners[CORNERS[0]], np.random.default_rng(seed + 1), n)
    b = batch(parts, mm)
    codes = np.zeros((n, 3), dtype=int)
    fo_t = np.zeros((n, 3))
    cand = []
    for mi, m in enumerate(trim.MODES):
        c0 = trim.approximate(lambda c: fo(b, m, c), trim.FO_HZ[m], np.zeros(n, dtype=int))
        c1 = np.minimum(c0 + 1, trim.CODES[-1])
        cand.append((c0, fo(b, m, c0), c1, fo(b, m, c1)))
    for i in range(n):
        fos = {m: ({int(cand[mi][0][i]): cand[mi][1][i]} | ({int(cand[mi][2][i]): cand[mi][3][i]}
                                                             if cand[mi][0][i] < trim.CODES[-1] else {}))
               for mi, m in enumerate(trim.MODES)}
        ch = trim.choose(fos)
        for mi, m in enumerate(trim.MODES):
            codes[i, mi], fo_t[i, mi] = ch[m], fos[m][ch[m]]
    nominal = np.array([trim.FO_HZ[m] for m in trim.MODES])
    fo_err = fo_t / nominal - 1
    ratio_err = np.stack([fo_t[:, 1] / fo_t[:, 0] / trim.RATIO[2] - 1, fo_t[:, 2] / fo_t[:, 0] / trim.RATIO[3] - 1], 1)
    temp_err = np.zeros((n, 3, len(TEMPS)))
    for ti, t in enumerate(TEMPS):
        gscale = np.full(n, 1 / post.expected_res_ratio(t, trim.TRIM_TEMP))
        for mi, m in enumerate(trim.MODES):
            c = np.array([trim.with_offset(int(x), m, t) for x in codes[:, mi]])
            temp_err[:, mi, ti] = fo(b, m, c, gscale) / trim.FO_HZ[m] - 1
    ok_trim = np.all(np.abs(fo_err) <= FO_TOL, 1) & np.all(np.abs(ratio_err) <= RATIO_TOL, 1)
    ok_temp = np.all(np.abs(temp_err) <= TEMP_TOL, (1, 2))
    return Result(u, codes, fo_err, ratio_err, temp_err, float(np.mean(ok_trim)), float(np.mean(ok_temp)))


def runs_named(corners: dict) -> list[str]:
    return [f"{c}: model bench run of {p.provenance.get('date_utc', '?')} UTC on commit "
            f"{p.provenance.get('commit', '?')} (forcel_pole {p.provenance.get('forcel_pole', '?')})"
            for c, p in corners.items()]


def lines(r: Result) -> list[str]:
    n = len(r.u)
    worst_t = np.nanmax(np.abs(r.temp_err), axis=(1, 2))
    return [
        f"the model's trim over {n} parts drawn between the corners (seed {SEED}; MOS, res and cap each "
        f"N(0, 1/3) of the way to ss or ff, clipped at the corners; with mismatch):",
        f"  at 27 C and 1.8 V: {100 * r.share_trim:.1f}% of parts with trimmed fo within "
        f"{100 * FO_TOL:g}% and trimmed fo2/fo1, fo3/fo1 within {100 * RATIO_TOL:g}% "
        f"(worst fo {100 * np.nanmax(np.abs(r.fo_err)):.2f}%, worst ratio {100 * np.nanmax(np.abs(r.ratio_err)):.2f}%)",
        f"  -40 to 125 C at 1.8 V with the temperature table: {100 * r.share_temp:.1f}% of parts with fo within "
        f"{100 * TEMP_TOL:g}% (worst {100 * np.nanmax(worst_t):.2f}%, median part {100 * np.nanmedian(worst_t):.2f}%)",
        f"  codes {r.codes.min()} to {r.codes.max()}; parts at the ends of the range: "
        f"{int(np.sum(np.any((r.codes == 0) | (r.codes == trim.CODES[-1]), 1)))}",
    ]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m forcel.spread",
                                 description="The trim over a spread of parts, on the behavioural model.")
    ap.add_argument("folder", help="the folder of forcel_model_CORNER.json (make model writes them)")
    ap.add_argument("--parts", type=int, default=PARTS)
    a = ap.parse_args(argv)
    try:
        corners = load(Path(a.folder))
        print("make model: the spread of parts, a figure of the behavioural model, from")
        print("\n".join("  " + s for s in runs_named(corners)))
        r = run(corners, a.parts)
    except (SpreadError, OSError, ValueError, KeyError) as e:
        print(f"forcel.spread: no figure: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines(r)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
