"""Forcel's behavioural model: the filter's node equations with both sides of every
node explicit, solved in AC and in time (see doc/design.md, The behavioural model).

    python3 -m forcel.model PARAMS.json [--mode 1]
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import asdict, dataclass, field, fields
from typing import NamedTuple

import numpy as np

from . import post, response, trim

# ---------------------------------------------------------------------------
# Topology (the netlist of the top, forcel, and of forcel_pole)

# node index: path I = 0, Q = 1; node k = 1..3; side p = 0, n = 1
PATHS = ("I", "Q")
SIDES = ("p", "n")


def node_index(path: str, node: int, side: str) -> int:
    return 6 * PATHS.index(path) + 2 * (node - 1) + SIDES.index(side)


NODES = tuple(f"{path}{node}{side.upper()}" if node < 3 else f"OUT{path}{side.upper()}"
              for path in PATHS for node in (1, 2, 3) for side in SIDES)
# the filter's inputs: ideal differential sources, not states
INPUTS = ("INIP", "ININ", "INQP", "INQN")
_INDEX = {name: i for i, name in enumerate(NODES + INPUTS)}
N_NODES = len(NODES)


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str      # "gm" (forcel_gm) or "gmx" (forcel_gmx)
    inp: str
    inn: str
    outp: str
    outn: str


@dataclass(frozen=True)
class BankSite:
    name: str
    tp: str
    tn: str


def _pole(x: str, aip: str, ain: str, aqp: str, aqn: str, oip: str, oin: str, oqp: str,
          oqn: str) -> tuple[list[Cell], list[BankSite]]:
    """forcel_pole AIP AIN AQP AQN OIP OIN OQP OQN: C dVI/dt = G*(AIP-AIN) - Gx*VQ,
    C dVQ/dt = G*(AQP-AQN) + Gx*VI."""
    cells = [
        Cell(f"{x}.XGI", "gm", aip, ain, oip, oin),
        Cell(f"{x}.XGQ", "gm", aqp, aqn, oqp, oqn),
        Cell(f"{x}.XXI", "gmx", oqn, oqp, oip, oin),   # -Gx*VQ into the I node (inputs crossed)
        Cell(f"{x}.XXQ", "gmx", oip, oin, oqp, oqn),   # +Gx*VI into the Q node
    ]
    banks = [BankSite(f"{x}.XBI", oip, oin), BankSite(f"{x}.XBQ", oqp, oqn)]
    return cells, banks


def _topology() -> tuple[tuple[Cell, ...], tuple[BankSite, ...]]:
    cells: list[Cell] = []
    banks: list[BankSite] = []
    for pole in (
        # node 1: pole P1 takes one G of the 2G input
        ("XP1", "INIP", "ININ", "INQP", "INQN", "I1P", "I1N", "Q1P", "Q1N"),
        # node 2: poles P2a (from V1) and P2b (from -V3) in parallel
        ("XP2A", "I1P", "I1N", "Q1P", "Q1N", "I2P", "I2N", "Q2P", "Q2N"),
        ("XP2B", "OUTIN", "OUTIP", "OUTQN", "OUTQP", "I2P", "I2N", "Q2P", "Q2N"),
        # node 3 (the output): pole P3 from V2
        ("XP3", "I2P", "I2N", "Q2P", "Q2N", "OUTIP", "OUTIN", "OUTQP", "OUTQN"),
    ):
        c, b = _pole(*pole)
        cells += c
        banks += b
    cells += [
        # node 1: the second input unit, the termination, -G from V2
        Cell("XG1I", "gm", "INIP", "ININ", "I1P", "I1N"),
        Cell("XG1Q", "gm", "INQP", "INQN", "Q1P", "Q1N"),
        Cell("XT1I", "gm", "I1N", "I1P", "I1P", "I1N"),
        Cell("XT1Q", "gm", "Q1N", "Q1P", "Q1P", "Q1N"),
        Cell("XF2I", "gm", "I2N", "I2P", "I1P", "I1N"),
        Cell("XF2Q", "gm", "Q2N", "Q2P", "Q1P", "Q1N"),
        # node 3: the termination
        Cell("XT3I", "gm", "OUTIN", "OUTIP", "OUTIP", "OUTIN"),
        Cell("XT3Q", "gm", "OUTQN", "OUTQP", "OUTQP", "OUTQN"),
    ]
    return tuple(cells), tuple(banks)


CELLS, BANKS = _topology()
CELL_NAMES = tuple(c.name for c in CELLS)
BANK_NAMES = tuple(b.name for b in BANKS)
# mode -> (EN_B, EN_C): S1 S2 = 11, 10, 00 (forcel_ctrl)
MODES = {1: (True, True), 2: (True, False), 3: (False, False)}
# the outputs: node 3 of each path
OUT_I = (_INDEX["OUTIP"], _INDEX["OUTIN"])
OUT_Q = (_INDEX["OUTQP"], _INDEX["OUTQN"])


# ---------------------------------------------------------------------------
# Parameters

@dataclass
class Transconductor:
    g: float            # differential transconductance, S
    gout: float         # differential output conductance, S (2*gout to ground a side)
    tau: float          # excess delay, s
    cin: float          # input capacitance to ground, each input side, F
    cout: float         # output capacitance to ground, each output side, F
    a3: float           # third-order coefficient: i = g (v - a3 v^3), 1/V^2
    sv_white: float     # input-referred differential noise, white part, V^2/Hz
    f_corner: float     # flicker corner, Hz: S_v = sv_white (1 + f_corner/f)

    def sv(self, f):
        f = np.asarray(f, dtype=float)
        return self.sv_white * (1 + self.f_corner / f)


@dataclass
class Bank:
    """One bank's capacitors, per side to ground (F), at the untrimmed code; its
    switches (Ohm); each share's step a trim code (F); the code it runs at."""
    ca: float
    cb: float
    cc: float
    rb: float
    rc: float
    cb_off: float
    cc_off: float
    dca: float = 0.0
    dcb: float = 0.0
    dcc: float = 0.0
    code: float = trim.UNTRIMMED

    def shares(self) -> tuple[float, float, float]:
        """ca, cb, cc at the bank's code: each share moves by its step a code."""
        n = self.code - trim.UNTRIMMED
        return self.ca + n * self.dca, self.cb + n * self.dcb, self.cc + n * self.dcc


@dataclass
class Params:
    gm: Transconductor
    gmx: Transconductor
    bank: Bank
    c_fixed: tuple          # per side, nodes 1, 2, 3, F
    g_cm: float             # common-mode conductance of each node pair, S
    sigma_g: float          # relative, each output side of each forcel_gm
    sigma_gx: float         # relative, each output side of each forcel_gmx
    sigma_c: float          # relative, each bank side
    provenance: dict = field(default_factory=dict)
    # replacements of one instance's parameters by name (e.g. "XP1.XGI"): the model
    # bench gives the cells inside the drawn poles their extracted G and delay; the
    # tests use it to isolate a cell
    instances: dict = field(default_factory=dict)

    def cell(self, c: Cell) -> Transconductor:
        if c.name in self.instances:
            return self.instances[c.name]
        return self.gm if c.kind == "gm" else self.gmx

    def sigma(self, c: Cell) -> float:
        return self.sigma_g if c.kind == "gm" else self.sigma_gx

    # JSON: plain keys, SI units
    def to_json(self) -> str:
        d = asdict(self)
        d["c_fixed"] = list(self.c_fixed)
        return json.dumps(d, indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text: str) -> "Params":
        d = json.loads(text)
        if not isinstance(d, dict):
            raise ValueError("model parameters: the JSON is not an object")
        d.setdefault("instances", {})
        _keys(d, cls, "model parameters")
        c_fixed = d["c_fixed"]
        if not isinstance(c_fixed, list) or len(c_fixed) != 3:
            raise ValueError("model parameters: c_fixed must hold 3 values (nodes 1, 2, 3)")
        p = cls(gm=_tc(d["gm"], "gm"), gmx=_tc(d["gmx"], "gmx"), bank=_bank(d["bank"]),
                c_fixed=tuple(_num(x, "c_fixed") for x in c_fixed),
                g_cm=_num(d["g_cm"], "g_cm"), sigma_g=_num(d["sigma_g"], "sigma_g"),
                sigma_gx=_num(d["sigma_gx"], "sigma_gx"), sigma_c=_num(d["sigma_c"], "sigma_c"),
                provenance=dict(d["provenance"]),
                instances={k: _tc(v, f"instances.{k}") for k, v in d["instances"].items()})
        unknown = set(p.instances) - set(CELL_NAMES)
        if unknown:
            raise ValueError(f"model parameters: no such instance {sorted(unknown)}")
        return p

    def save(self, path) -> None:
        with open(path, "w") as fh:
            fh.write(self.to_json() + "\n")

    @classmethod
    def load(cls, path) -> "Params":
        with open(path) as fh:
            return cls.from_json(fh.read())


def _keys(d: dict, cls, what: str) -> None:
    want = {f.name for f in fields(cls)}
    missing, extra = want - set(d), set(d) - want
    if missing or extra:
        raise ValueError(f"{what}: missing keys {sorted(missing)}, unknown keys {sorted(extra)}")


def _num(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not np.isfinite(x):
        raise ValueError(f"model parameters: {what} is not a finite number: {x!r}")
    return float(x)


def _tc(d: dict, what: str) -> Transconductor:
    _keys(d, Transconductor, what)
    return Transconductor(**{k: _num(v, f"{what}.{k}") for k, v in d.items()})


def _bank(d: dict) -> Bank:
    _keys(d, Bank, "bank")
    if d["code"] not in trim.CODES:
        raise ValueError(f"model parameters: bank.code {d['code']!r} is not a trim code")
    return Bank(**{k: _num(v, f"bank.{k}") for k, v in d.items()})


# ideal capacitance a pole, differential: modes 1, 2, 3
C_POLE_DIFF = {1: 7.958e-12, 2: 5.578e-12, 3: 2.789e-12}


def ideal_params(G: float = 75e-6) -> Params:
    """The ideal design: Gx = 7/6 G, banks giving 7.958, 5.578 and
    2.789 pF differential a pole (twice that a side) in modes 1, 2, 3; no output
    conductance, delay, parasitic, switch resistance, mismatch, nonlinearity or
    noise. g_cm = 100 G holds the common mode."""
    def cell(g):
        return Transconductor(g=g, gout=0.0, tau=0.0, cin=0.0, cout=0.0, a3=0.0,
                              sv_white=0.0, f_corner=0.0)
    c3, c2, c1 = (2 * C_POLE_DIFF[m] for m in (3, 2, 1))
    bank = Bank(ca=c3, cb=c2 - c3, cc=c1 - c2, rb=0.0, rc=0.0, cb_off=0.0, cc_off=0.0)
    return Params(gm=cell(G), gmx=cell(G * 7 / 6), bank=bank, c_fixed=(0.0, 0.0, 0.0),
                  g_cm=100 * G, sigma_g=0.0, sigma_gx=0.0, sigma_c=0.0,
                  provenance={"source": "ideal_params: the ideal design of doc/design.md"})


# ---------------------------------------------------------------------------
# Bench fixtures (added identically to the transistor deck; never in the product)

@dataclass(frozen=True)
class CapFixture:
    """Capacitance c (F) to ground on one side of one node: path "I" or "Q",
    node 1..3, side "p" or "n"."""
    path: str
    node: int
    side: str
    c: float


@dataclass(frozen=True)
class GmFixture:
    """An ideal differential transconductance g (S): g (v_from,p - v_from,n) flows
    into to,p and out of to,n."""
    from_path: str
    from_node: int
    to_path: str
    to_node: int
    g: float


# ---------------------------------------------------------------------------
# Mismatch

@dataclass
class Draw:
    """Mismatch draws: e_cell[d, c, s] of cell c (CELLS order) on output side s,
    e_bank[d, b, s] of bank b (BANKS order) on side s; d counts draws."""
    e_cell: np.ndarray
    e_bank: np.ndarray

    def __len__(self):
        return self.e_cell.shape[0]

    def __getitem__(self, i) -> "Draw":
        i = np.atleast_1d(np.arange(len(self))[i])
        return Draw(self.e_cell[i], self.e_bank[i])


def nominal_draw(n: int = 1) -> Draw:
    return Draw(np.zeros((n, len(CELLS), 2)), np.zeros((n, len(BANKS), 2)))


def draw_mismatch(params: Params, rng: np.random.Generator, n: int = 1) -> Draw:
    """n independent draws: each output side of each cell N(0, sigma_g or
    sigma_gx), each bank side N(0, sigma_c). The normal deviates are taken in a
    fixed order and then scaled, so the same seed with a larger sigma scales
    every draw."""
    z_cell = rng.standard_normal((n, len(CELLS), 2))
    z_bank = rng.standard_normal((n, len(BANKS), 2))
    s_cell = np.array([params.sigma(c) for c in CELLS])[None, :, None]
    return Draw(z_cell * s_cell, z_bank * params.sigma_c)


# ---------------------------------------------------------------------------
# The linear network

def _mode(mode: int) -> tuple[bool, bool]:
    if mode not in MODES:
        raise ValueError(f"mode {mode!r}: the modes are 1, 2, 3")
    return MODES[mode]


def _static(params: Params, fixtures=()) -> tuple[np.ndarray, np.ndarray]:
    """Node capacitance to ground (12,) outside the banks, and the conductance
    matrix (12, 12): cells' gout, g_cm, GmFixtures (a fixture enters as -T)."""
    c = np.zeros(N_NODES)
    gmat = np.zeros((N_NODES, N_NODES))
    for path in PATHS:
        for k in (1, 2, 3):
            for s in SIDES:
                c[node_index(path, k, s)] += params.c_fixed[k - 1]
            p, n = node_index(path, k, "p"), node_index(path, k, "n")
            for i in (p, n):
                gmat[i, p] += params.g_cm / 2
                gmat[i, n] += params.g_cm / 2
    for cell in CELLS:
        tc = params.cell(cell)
        for name in (cell.inp, cell.inn):
            if name not in INPUTS:
                c[_INDEX[name]] += tc.cin
        for name in (cell.outp, cell.outn):
            c[_INDEX[name]] += tc.cout
            gmat[_INDEX[name], _INDEX[name]] += 2 * tc.gout
    for fx in fixtures:
        if isinstance(fx, CapFixture):
            c[node_index(fx.path, fx.node, fx.side)] += fx.c
        elif isinstance(fx, GmFixture):
            ap, an = node_index(fx.from_path, fx.from_node, "p"), node_index(fx.from_path, fx.from_node, "n")
            op, on = node_index(fx.to_path, fx.to_node, "p"), node_index(fx.to_path, fx.to_node, "n")
            gmat[op, ap] -= fx.g
            gmat[op, an] += fx.g
            gmat[on, ap] += fx.g
            gmat[on, an] -= fx.g
        else:
            raise TypeError(f"not a fixture: {fx!r}")
    return c, gmat


def _cell_gains(params: Params, draw: Draw) -> tuple[np.ndarray, np.ndarray]:
    """g_p, g_n of every cell for every draw: (d, cells)."""
    g = np.array([params.cell(c).g for c in CELLS])
    return g * (1 + draw.e_cell[:, :, 0]), g * (1 + draw.e_cell[:, :, 1])


def _bank_admittance(bank: Bank, en_b: bool, en_c: bool, w: np.ndarray, scale: np.ndarray):
    """One bank side's admittance, (d, f), its capacitors scaled by `scale` (d,)."""
    s = 1j * w[None, :]
    k = scale[:, None]

    def switched(c, r):
        return s * c * k / (1 + s * c * k * r)
    ca, cb, cc = bank.shares()
    y = s * ca * k
    y = y + (switched(cb, bank.rb) if en_b else s * bank.cb_off * k)
    y = y + (switched(cc, bank.rc) if en_c else s * bank.cc_off * k)
    return y


def _network(params: Params, mode: int, f, draw: Draw, fixtures=()):
    """Y (d, f, 12, 12) and the input matrix B (d, f, 12, 2) for a unit
    differential voltage on INI (column 0) and INQ (column 1)."""
    en_b, en_c = _mode(mode)
    w = 2 * np.pi * np.asarray(f, dtype=float)
    nd, nf = len(draw), len(w)
    c, gmat = _static(params, fixtures)
    y = np.zeros((nd, nf, N_NODES, N_NODES), dtype=complex)
    idx = np.arange(N_NODES)
    y[:, :, idx, idx] += 1j * w[None, :, None] * c[None, None, :]
    y += gmat[None, None]
    for b, site in enumerate(BANKS):
        for s, name in enumerate((site.tp, site.tn)):
            i = _INDEX[name]
            y[:, :, i, i] += _bank_admittance(params.bank, en_b, en_c, w, 1 + draw.e_bank[:, b, s])
    bmat = np.zeros((nd, nf, N_NODES, 2), dtype=complex)
    gp, gn = _cell_gains(params, draw)
    # the input sources: INIP = +1/2, ININ = -1/2 for INI; likewise INQ
    src = {"INIP": (0, 0.5), "ININ": (0, -0.5), "INQP": (1, 0.5), "INQN": (1, -0.5)}
    for k, cell in enumerate(CELLS):
        delay = np.exp(-1j * w * params.cell(cell).tau)[None, :]
        for out, gain in ((cell.outp, gp[:, k:k + 1]), (cell.outn, -gn[:, k:k + 1])):
            o = _INDEX[out]
            for name, sign in ((cell.inp, 1.0), (cell.inn, -1.0)):
                t = sign * gain * delay          # current into `out` per volt at `name`
                if name in src:
                    col, v = src[name]
                    bmat[:, :, o, col] += t * v
                else:
                    y[:, :, o, _INDEX[name]] -= t
    return y, bmat


def _as_draw(draw) -> Draw:
    return nominal_draw() if draw is None else draw


def _outputs(v):
    """Differential I and Q outputs of node voltages v (..., 12, cols)."""
    return v[..., OUT_I[0], :] - v[..., OUT_I[1], :], v[..., OUT_Q[0], :] - v[..., OUT_Q[1], :]


def ac(params: Params, mode: int, f, draw: Draw | None = None, fixtures=(), swap_iq: bool = False,
       chunk: int = 64) -> response.Sequences:
    """H+, H- and M of the model (response.Sequences) on the grid f (Hz).

    Two unit runs, INI alone and INQ alone, as on the transistor bench. With a
    Draw of several draws, hp, hn and m have shape (draws, f). swap_iq swaps I
    and Q at the input and at the output (the I source drives INQ, and OUTQ is
    read as the I output): the same circuit seen mirrored in frequency.
    """
    f = np.asarray(f, dtype=float)
    draw = _as_draw(draw)
    vi = np.empty((len(draw), len(f), 2), dtype=complex)
    vq = np.empty_like(vi)
    for i0 in range(0, len(draw), chunk):
        d = draw[i0:i0 + chunk]
        y, b = _network(params, mode, f, d, fixtures)
        v = np.linalg.solve(y, b)
        vi[i0:i0 + chunk], vq[i0:i0 + chunk] = _outputs(v)
    if swap_iq:
        # run a' drives the I source into INQ (old run b), read OUTQ as I
        vi_a, vq_a, vi_b, vq_b = vq[..., 1], vi[..., 1], vq[..., 0], vi[..., 0]
    else:
        vi_a, vq_a, vi_b, vq_b = vi[..., 0], vq[..., 0], vi[..., 1], vq[..., 1]
    seq = response.sequences_from_unit_runs(f, vi_a, vq_a, vi_b, vq_b)
    if len(draw) == 1:
        seq.hp, seq.hn, seq.m = seq.hp[0], seq.hn[0], seq.m[0]
    return seq


# ---------------------------------------------------------------------------
# Figures: fo, fc, image rejection

def _coarse_grid(mode: int) -> np.ndarray:
    _mode(mode)
    fo = post.FO_NOMINAL_HZ[mode]
    return np.geomspace(fo / 50, 5 * fo, 600)


def _fine_grid(fo: float, fc: float) -> np.ndarray:
    """A grid for fo, fc and the rejection at fo: dense (0.1% of fc) within
    FINE_HALF_WIDTH fc about each -3 dB point and about fo, moderate between and
    beyond."""
    lo, hi = fo - fc, fo + fc
    if lo <= 0:
        raise response.ResponseError(f"the passband reaches 0 Hz (fo {fo:g}, fc {fc:g})")
    h = FINE_HALF_WIDTH * fc
    parts = [np.linspace(lo - 0.6 * fc, lo - h, 13), [lo / 3],
             np.linspace(lo - h, lo + h, 81),
             np.linspace(lo + h, fo - h, 25),
             np.linspace(fo - h, fo + h, 41),
             np.linspace(fo + h, hi - h, 25),
             np.linspace(hi - h, hi + h, 81),
             np.linspace(hi + h, hi + 0.6 * fc, 13)]
    f = np.unique(np.concatenate(parts))
    return f[f >= lo / 3]     # a low edge near 0 Hz: the grid stays positive


FINE_HALF_WIDTH = 0.04


def figure_grid(params: Params, mode: int, fixtures=(), draw: Draw | None = None) -> np.ndarray:
    """The fine grid about the model's own passband (found on a coarse
    logarithmic sweep first); figures and irr_yield use it."""
    f = _coarse_grid(mode)
    seq = ac(params, mode, f, draw=draw, fixtures=fixtures)
    return _fine_grid(*response.fo_fc(f, seq.hp))


def _figures_of(seq: response.Sequences) -> dict:
    fo, fc = response.fo_fc(seq.f, seq.hp)
    return {"fo_mhz": fo / 1e6, "fc_mhz": fc / 1e6, "irr_db": float(response.image_rejection_db(seq, fo))}


def figures(params: Params, mode: int, draw: Draw | None = None, fixtures=(), grid=None) -> dict:
    """fo and fc (MHz) of |H+| and the image rejection at fo (dB), the
    definitions of forcel.response, on a fine grid about the passband."""
    f = figure_grid(params, mode, fixtures, draw) if grid is None else grid
    return _figures_of(ac(params, mode, f, draw=draw, fixtures=fixtures))


def at_code(params: Params, code: int) -> Params:
    """The same parameters with every bank at trim code `code`."""
    return Params(**{**params.__dict__, "bank": Bank(**{**params.bank.__dict__, "code": code})})


def trim_codes(params: Params) -> tuple[dict[int, int], dict[int, dict[int, float]]]:
    """Each mode's trim code as the trim bench finds it, on the model: the search
    over the bits, then the choice of forcel.trim; and the fo (Hz) of the
    candidates."""
    cand = {}
    for m in trim.MODES:
        seen = {}

        def fo(c, m=m, seen=seen):
            if c not in seen:
                seen[c] = figures(at_code(params, c), m)["fo_mhz"] * 1e6
            return seen[c]
        cand[m] = {c: fo(c) for c in trim.search(fo, trim.FO_HZ[m])}
    return trim.choose(cand), cand


class Yield(NamedTuple):
    share: float         # draws at or above the limit (a draw with no figure counts below)
    q001_db: float       # the 0.1% quantile of the image rejection (the lower order statistic)
    irr_db: np.ndarray   # each draw's image rejection at its own fo; nan where it has none
    undefined: int       # draws whose |H+| has no -3 dB point on a side: no fo, no figure


def irr_yield(params: Params, mode: int = 1, n: int = 1000, seed: int = 20261222,
              limit_db: float = 18.0, fixtures=()) -> Yield:
    """Image rejection of n mismatch draws (a fixed seed), each at its own fo.

    All draws run on the nominal model's fine grid; a draw whose -3 dB points
    fall outside that grid's dense windows is run again on a grid of its own. A
    draw with no -3 dB point on one side even there (a filter broken by its
    mismatch) has no fo and no figure: it counts as failing, with irr nan, and
    the quantile takes it as -inf."""
    grid = figure_grid(params, mode, fixtures)
    fo0, fc0 = response.fo_fc(grid, ac(params, mode, grid, fixtures=fixtures).hp)
    draw = draw_mismatch(params, np.random.default_rng(seed), n)
    seq = ac(params, mode, grid, draw=draw, fixtures=fixtures)
    hp, hn, m = (np.atleast_2d(x) for x in (seq.hp, seq.hn, seq.m))
    irr = np.empty(n)
    tol = FINE_HALF_WIDTH * fc0
    for i in range(n):
        s = response.Sequences(grid, hp[i], hn[i], m[i])
        try:
            fo, fc = response.fo_fc(grid, s.hp)
            dense = abs(fo - fc - (fo0 - fc0)) < tol and abs(fo + fc - (fo0 + fc0)) < tol
        except response.ResponseError:
            dense = False
        if dense:
            irr[i] = response.image_rejection_db(s, fo)
            continue
        try:
            irr[i] = figures(params, mode, draw=draw[i], fixtures=fixtures)["irr_db"]
        except response.ResponseError:
            irr[i] = np.nan
    bad = np.isnan(irr)
    q = float(np.quantile(np.where(bad, -np.inf, irr), 0.001, method="lower"))
    return Yield(float(np.mean(irr >= limit_db)), q, irr, int(np.sum(bad)))


# ---------------------------------------------------------------------------
# Noise

NOISE_BAND_HZ = post.NOISE_BAND_HZ


def _nominal_band(mode: int) -> tuple[float, float]:
    """fo -/+ fc of the specification's mode (fc = 6/7 fo)."""
    fo = post.FO_NOMINAL_HZ[mode]
    return fo - fo * 6 / 7, fo + fo * 6 / 7


def noise_contributions(params: Params, mode: int, f, draw: Draw | None = None, fixtures=()) -> dict:
    """Each cell's share of the I output's differential noise density (V^2/Hz):
    its S_v g^2, injected as a differential current at its output pair
    (+g_p vn into OUTP, -g_n vn into OUTN), through the model's transfer
    impedance to the I output (an adjoint solve)."""
    f = np.asarray(f, dtype=float)
    draw = _as_draw(draw)
    if len(draw) != 1:
        raise ValueError("noise takes one draw at a time")
    y, _ = _network(params, mode, f, draw, fixtures)
    e = np.zeros((len(f), N_NODES, 1))
    e[:, OUT_I[0], 0], e[:, OUT_I[1], 0] = 1.0, -1.0
    z = np.linalg.solve(np.swapaxes(y[0], -1, -2), e)[..., 0]      # (f, 12)
    gp, gn = _cell_gains(params, draw)
    w = 2 * np.pi * f
    out = {}
    for k, cell in enumerate(CELLS):
        tc = params.cell(cell)
        h = (gp[0, k] * z[:, _INDEX[cell.outp]] - gn[0, k] * z[:, _INDEX[cell.outn]]) \
            * np.exp(-1j * w * tc.tau)
        out[cell.name] = tc.sv(f) * np.abs(h) ** 2
    return out


def output_noise_density(params: Params, mode: int, f, draw: Draw | None = None, fixtures=()):
    """The I output's differential noise density (V^2/Hz), all cells summed in power."""
    return sum(noise_contributions(params, mode, f, draw, fixtures).values())


def input_noise_density(params: Params, mode: int, f, draw: Draw | None = None, fixtures=()):
    """Input-referred density per frequency (V^2/Hz), the noise bench's referral:
    2 S_out,I / (|H+|^2 + |H-|^2) (equal independent sources on I and Q)."""
    seq = ac(params, mode, f, draw=draw, fixtures=fixtures)
    s = output_noise_density(params, mode, f, draw, fixtures)
    return 2 * s / (np.abs(seq.hp) ** 2 + np.abs(seq.hn) ** 2)


def input_noise_uvrms(params: Params, mode: int = 1, f1: float = NOISE_BAND_HZ[0],
                      f2: float = NOISE_BAND_HZ[1], n: int = 2001, draw: Draw | None = None,
                      fixtures=()) -> float:
    """Input-referred noise integrated from f1 to f2 (uVrms), with
    response.input_referred_noise_vrms on a logarithmic grid of n points."""
    f = np.geomspace(f1, f2, n)
    seq = ac(params, mode, f, draw=draw, fixtures=fixtures)
    s = output_noise_density(params, mode, f, draw, fixtures)
    return 1e6 * response.input_referred_noise_vrms(f, s, seq.hp, seq.hn, f1, f2)


# ---------------------------------------------------------------------------
# Transients: the 6 differential states

@dataclass
class Reduced:
    """dx/dt = K x + W(t) - Ba (vc^3), vc = Dx x + Du u(t), on the differential
    node voltages x (I1, I2, I3, Q1, Q2, Q3); u = (v_INI, v_INQ)."""
    m: np.ndarray      # (6, 6) the capacitance, with the delays' first-order term
    k: np.ndarray      # (6, 6)
    dx: np.ndarray     # (cells, 6)
    du: np.ndarray     # (cells, 2)
    a: np.ndarray      # (6, cells): M^-1 Gr, the cells' currents to dx/dt
    a3: np.ndarray     # (cells,)
    e: np.ndarray      # (6, 2): dx/dt per du/dt (the input cells' delay)


def reduce(params: Params, mode: int, draw: Draw | None = None, fixtures=()) -> Reduced:
    """The 6-state differential model: common mode held exactly, banks as pure
    capacitors, delays to first order (see the module's text)."""
    en_b, en_c = _mode(mode)
    draw = _as_draw(draw)
    if len(draw) != 1:
        raise ValueError("a transient takes one draw")
    c, gmat = _static(params, fixtures)
    bk = params.bank
    ca, cb, cc = bk.shares()
    c_on = ca + (cb if en_b else bk.cb_off) + (cc if en_c else bk.cc_off)
    for b, site in enumerate(BANKS):
        for s, name in enumerate((site.tp, site.tn)):
            c[_INDEX[name]] += c_on * (1 + draw.e_bank[0, b, s])
    # P: differential states to node voltages (v_p = x/2, v_n = -x/2); its
    # transpose projects each pair's KCL on its differential part
    p = np.zeros((N_NODES, 6))
    for j in range(6):
        p[2 * j, j], p[2 * j + 1, j] = 0.5, -0.5
    pu = np.array([[0.5, 0], [-0.5, 0], [0, 0.5], [0, -0.5]])     # (INIP, ININ, INQP, INQN)
    gp, gn = _cell_gains(params, draw)
    nc = len(CELLS)
    din = np.zeros((nc, N_NODES + 4))
    gcell = np.zeros((N_NODES, nc))
    for k, cell in enumerate(CELLS):
        din[k, _INDEX[cell.inp]] += 1
        din[k, _INDEX[cell.inn]] -= 1
        gcell[_INDEX[cell.outp], k] += gp[0, k]
        gcell[_INDEX[cell.outn], k] -= gn[0, k]
    dx, du = din[:, :N_NODES] @ p, din[:, N_NODES:] @ pu
    cr, lr, gr = p.T @ np.diag(c) @ p, p.T @ gmat @ p, p.T @ gcell
    tau = np.diag([params.cell(cl).tau for cl in CELLS])
    m = cr + gr @ tau @ dx
    minv = np.linalg.inv(m)
    a = minv @ gr
    return Reduced(m=m, k=a @ dx - minv @ lr, dx=dx, du=du, a=a,
                   a3=np.array([params.cell(cl).a3 for cl in CELLS]), e=-minv @ gr @ tau @ du)


def settling_time(red: Reduced, decades: float = 17.0) -> float:
    """The time for the slowest linear mode to decay to 10^-decades, from the
    eigenvalues of K; an unstable model fails."""
    rate = -np.max(np.linalg.eigvals(red.k).real)
    if not rate > 0:
        raise ValueError("the model is not stable: a transient would not settle")
    return decades * np.log(10) / rate


def _tones_iq(t, tones):
    """I = sum a cos(2 pi f t + ph), Q = sum a sin(2 pi f t + ph) (Q lagging I:
    positive sequence), and their time derivatives. tones: (f, a, ph) with a
    of shape (batch,). Returns u, du of shape (len(t), 2, batch)."""
    t = np.asarray(t)[:, None]
    u = 0.0
    du = 0.0
    for f, a, ph in tones:
        a = np.atleast_1d(np.asarray(a, dtype=float))[None, :]
        w = 2 * np.pi * f
        th = w * t + ph
        u = u + a[:, None, :] * np.stack([np.cos(th), np.sin(th)], axis=1)
        du = du + a[:, None, :] * w * np.stack([-np.sin(th), np.cos(th)], axis=1)
    return u, du


def simulate(red: Reduced, tones, dt: float, n_steps: int, keep: int) -> np.ndarray:
    """Fixed-step RK4 from rest; returns the last `keep` samples of the I and Q
    outputs, shape (keep, 2, batch), sample i at time (n_steps - keep + 1 + i) dt."""
    t_half = np.arange(2 * n_steps + 1) * (dt / 2)
    u, du = _tones_iq(t_half, tones)
    nb = u.shape[-1]
    uc = np.einsum("cj,tjb->tcb", red.du, u)                        # the input cells' vc
    w = np.einsum("sc,tcb->tsb", red.a, uc) + np.einsum("sj,tjb->tsb", red.e, du)
    nl = np.flatnonzero(red.a3)                                     # the nonlinear cells
    dxn, ucn, ba = red.dx[nl], uc[:, nl], red.a[:, nl] * red.a3[nl]
    k = red.k

    def deriv(x, i):
        y = k @ x + w[i]
        if nl.size:
            vc = dxn @ x + ucn[i]
            y -= ba @ (vc * vc * vc)
        return y

    x = np.zeros((6, nb))
    out = np.empty((keep, 2, nb))
    first = n_steps - keep
    h = dt
    for n in range(n_steps):
        i = 2 * n
        k1 = deriv(x, i)
        k2 = deriv(x + (h / 2) * k1, i + 1)
        k3 = deriv(x + (h / 2) * k2, i + 1)
        k4 = deriv(x + h * k3, i + 2)
        x = x + (h / 6) * (k1 + 2 * k2 + 2 * k3 + k4)
        if n >= first:
            out[n - first, 0] = x[2]
            out[n - first, 1] = x[5]
    return out


THD_STEPS_A_PERIOD = 256


def thd_dbc(params: Params, mode: int = 1, amp: float = 0.1, f0: float | None = None,
            draw: Draw | None = None, fixtures=()) -> float:
    """THD of the model (dBc) as the transistor bench takes it: amp V peak
    differential on I and on Q in quadrature (positive sequence) at f0 (the
    bench's tone, nominal fo, by default), harmonics 2 to 5 over the last whole
    periods after settling (forcel.post.thd_dbc). Returns the worse of the I and
    Q outputs."""
    f0 = post.FO_NOMINAL_HZ[mode] if f0 is None else f0
    red = reduce(params, mode, draw, fixtures)
    period = 1 / f0
    dt = period / THD_STEPS_A_PERIOD
    n_settle = int(np.ceil(settling_time(red) / period))
    n_per = n_settle + post.THD_PERIODS + 1
    n_steps = n_per * THD_STEPS_A_PERIOD
    keep = (post.THD_PERIODS + 1) * THD_STEPS_A_PERIOD
    out = simulate(red, [(f0, amp, 0.0)], dt, n_steps, keep)
    t = (n_steps - keep + 1 + np.arange(keep)) * dt
    return max(post.thd_dbc(t, out[:, j, 0], f0) for j in (0, 1))


IM3_SAMPLES = 2 ** 16
# the command line's levels, peak differential: THD at the specification's 100 mV;
# each of the two tones at half of it, so the two-tone peak is the same 100 mV
THD_AMP_V = 0.1
IM3_AMP_V = 0.05


class TwoTone(NamedTuple):
    f1: float
    f2: float
    tone_db: np.ndarray     # output tone at f1 and at f2, dBV peak: (2, batch)
    im3_db: np.ndarray      # products at 2 f1 - f2 and 2 f2 - f1, dBV peak: (2, batch)
    im3_dbc: np.ndarray     # the larger product against the tone next to it: (batch,)


def two_tone(params: Params, mode: int = 1, amp=IM3_AMP_V, spacing: float | None = None,
             samples: int = IM3_SAMPLES, draw: Draw | None = None, fixtures=()) -> TwoTone:
    """A two-tone record on the I output. Each tone is amp V peak differential,
    on I and Q in quadrature (positive sequence), at f1, f2 = fo -/+ spacing/2
    (nominal fo; spacing fc/4 by default, so both products lie in the passband),
    on coherent bins of a record of `samples` samples at 256/7 fo after
    settling. amp may be a list: the levels run together, one column each."""
    fo = post.FO_NOMINAL_HZ[mode]
    fc = fo * 6 / 7
    spacing = fc / 4 if spacing is None else spacing
    fs = fo * 256 / 7
    df = fs / samples
    k1, k2 = int(round((fo - spacing / 2) / df)), int(round((fo + spacing / 2) / df))
    f1, f2 = k1 * df, k2 * df
    red = reduce(params, mode, draw, fixtures)
    n_settle = int(np.ceil(settling_time(red) * fs))
    out = simulate(red, [(f1, amp, 0.0), (f2, amp, 0.0)], 1 / fs, n_settle + samples, samples)
    spec = np.fft.rfft(out[:, 0, :], axis=0) * (2 / samples)       # peak amplitudes
    db = 20 * np.log10(np.maximum(np.abs(spec), 1e-300))
    tone = db[[k1, k2]]
    im3 = db[[2 * k1 - k2, 2 * k2 - k1]]
    # the larger product against the tone next to it (2 f1 - f2 lies by f1)
    low = im3[0] >= im3[1]
    dbc = np.where(low, im3[0] - tone[0], im3[1] - tone[1])
    return TwoTone(f1, f2, tone, im3, dbc)


def im3_dbc(params: Params, mode: int = 1, amp=IM3_AMP_V, spacing: float | None = None,
            draw: Draw | None = None, fixtures=()):
    """IM3 (dBc) of a two-tone record (see two_tone): a float, or an array for a
    list of levels."""
    r = two_tone(params, mode, amp, spacing, draw=draw, fixtures=fixtures)
    return float(r.im3_dbc[0]) if np.ndim(amp) == 0 else r.im3_dbc


# ---------------------------------------------------------------------------
# Command line

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m forcel.model",
                                 description="Figures of Forcel's behavioural model from a parameter file.")
    ap.add_argument("params", help="the model's parameters (JSON, as Params.to_json writes them)")
    ap.add_argument("--mode", type=int, default=1, choices=sorted(MODES))
    a = ap.parse_args(argv)
    try:
        params = Params.load(a.params)
    except (OSError, ValueError, KeyError, TypeError) as e:
        print(f"forcel.model: no figure: {e}", file=sys.stderr)
        return 1
    lines = [f"mode = {a.mode}"]
    try:
        fig = figures(params, a.mode)
        lines += [f"fo_mhz = {fig['fo_mhz']:.5f}", f"fc_mhz = {fig['fc_mhz']:.5f}",
                  f"irr_db = {fig['irr_db']:.3f}"]
        y = irr_yield(params, a.mode)
        lines += [f"irr_yield_pct = {100 * y.share:.2f}", f"irr_q001_db = {y.q001_db:.3f}",
                  f"irr_draws = {len(y.irr_db)}", f"irr_undefined_draws = {y.undefined}"]
        lines.append(f"thd_dbc = {thd_dbc(params, a.mode, amp=THD_AMP_V):.2f}")
        lines.append(f"im3_dbc = {im3_dbc(params, a.mode, amp=IM3_AMP_V):.2f}")
        # the specification's band in mode 1; in modes 2 and 3 the nominal passband
        f1, f2 = NOISE_BAND_HZ if a.mode == 1 else _nominal_band(a.mode)
        lines += [f"vn_f1_mhz = {f1 / 1e6:.3f}", f"vn_f2_mhz = {f2 / 1e6:.3f}",
                  f"vn_in_uvrms = {input_noise_uvrms(params, a.mode, f1, f2):.3f}"]
    except (response.ResponseError, post.CheckError, ValueError, np.linalg.LinAlgError) as e:
        print("\n".join(lines))
        print(f"forcel.model: no figure: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
