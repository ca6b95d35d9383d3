"""The model bench (bench `model`): fits the behavioural model's parameters from
block simulations at the run's corner, runs the whole filter on transistors, and
prints the model against the transistors (see doc/design.md, Benches).

    python3 -m forcel.modelbench                      (under signoff, with its environment)
    python3 -m forcel.modelbench --report OUT CORNER  (make model: the table of a run)
"""
from __future__ import annotations

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import model, post, raw, response, trim
from .benchrun import (BENCHES, ROOT, BenchError, git_commit, op_iterations_line, run_deck, run_env,
                       say, search_codes, subckts)

# each mode's nominal fo, at which the decks read capacitance (post.FO_NOMINAL_HZ)
FO = post.FO_NOMINAL_HZ
# mismatch: fixed seeds, by count; each seed a separate ngspice run
CELL_SEEDS = (11, 12, 13)          # 3 x 8 cells x 2 sides = 48 sides of each kind
FILTER_SEEDS = (21, 22, 23, 24, 25, 26)   # whole-filter mode-1 samples
YIELD_DRAWS = 1000
YIELD_SEED = 20261222
WORKERS = 2
# the cubic: an odd fifth-order fit over the input's swing, 0.1 V a side
A3_SPAN_V = 0.1
# the noise density's white and flicker parts are fitted over the filter's band
NOISE_FIT_HZ = (1e4, 3.25e6)
# the excess delay is fitted from the phase of G over the modes' bands
TAU_FIT_HZ = (1e6, 10e6)


# ---- bench fixtures: known I/Q errors, the same element in the deck and in the model
@dataclass(frozen=True)
class Fixture:
    name: str
    about: str
    deck: dict            # fixtures.sp parameters
    elements: tuple       # the model's fixtures
    bites: bool           # large enough to move the rejection by more than the row's 2 dB


# two large errors, each past the row's 2 dB; a small one, 3% of a bank side
FIXTURES = (
    Fixture("cap_i1", "6.4 pF (40% of a mode-1 pole node) on each side of I node 1",
            {"fx_c1p": 6.4e-12, "fx_c1n": 6.4e-12},
            (model.CapFixture("I", 1, "p", 6.4e-12), model.CapFixture("I", 1, "n", 6.4e-12)), True),
    Fixture("gx_p1", "35 uS from Q node 1 into I node 1, cancelling 40% of pole P1's cross pair",
            {"fx_g1": 35e-6},
            (model.GmFixture("Q", 1, "I", 1, 35e-6),), True),
    Fixture("cap_i1p_small", "0.445 pF (3% of a mode-1 bank side) on I node 1's P side alone",
            {"fx_c1p": 0.445e-12},
            (model.CapFixture("I", 1, "p", 0.445e-12),), False),
)


# ---- the top's own node elements, read from the netlists' text
# the filter's node sides, model.NODES order (I1P ... OUTQN)
NODE_NAMES = model.NODES
# the top's elements the model counts on its nodes: a wire load on every node side,
# an equaliser on each side of nodes 2 and 3, one CMFB on each node pair
EXPECT_WIRE = (1, 2, 3)
EXPECT_EQUALISER = (2, 3)
# an equaliser's other pins: the top's supplies and lines, as its lone deck makes them
EQUALISER_NETS = {"VDD": "vdd", "VSS": "0", "VCM": "vcm", "VBN": "vbn", "VBC": "vbc", "VBP": "vbp"}
# the project's cells: their capacitance is the cells', banks' and CMFB's own fit
MODELLED_CELLS = ("forcel_pole", "forcel_gm", "forcel_gmx", "forcel_cmfb", "forcel_bias", "forcel_ctrl")
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


def spice_value(text: str) -> float:
    """A SPICE number: 30f, 1.5p, 2e-15, 4.7meg (units after the scale ignored)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not m:
        raise BenchError(f"not a SPICE value: {text!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def spice_lines(text: str) -> list[list[str]]:
    """Each element or dot line as its tokens: comments dropped, `+` lines joined,
    `name = value` made `name=value`."""
    out: list[str] = []
    for line in text.splitlines():
        line = re.split(r"\$|;", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise BenchError("a netlist opens with a continuation line")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", ln).split() for ln in out]


def subckt_body(text: str, name: str) -> list[list[str]]:
    """The element lines of subcircuit NAME; BenchError if the text holds none."""
    body, inside = None, False
    for t in spice_lines(text):
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == name.lower():
            body, inside = [], True
        elif inside and t[0].lower() == ".ends":
            return body
        elif inside:
            body.append(t)
    raise BenchError(f"the netlist defines no complete .subckt {name}")


def _element(t: list[str]) -> tuple[list[str], str, dict]:
    """An X line's nodes, subcircuit and parameters (upper-case nodes)."""
    pos = [x for x in t[1:] if "=" not in x]
    par = dict(x.lower().split("=", 1) for x in t[1:] if "=" in x)
    return [n.upper() for n in pos[:-1]], pos[-1].lower(), par


@dataclass(frozen=True)
class Equaliser:
    """One kind of node equaliser: a subcircuit or kit device on one filter node
    (NODE) and the top's supplies and lines, with its parameters; each kind is read
    alone at the run's corner (benches/model/equaliser.sp)."""
    sub: str
    pins: tuple
    params: tuple

    def line(self) -> str:
        """Its instance in the lone deck: the filter node is `node`."""
        nets = ["node" if p == "NODE" else EQUALISER_NETS[p] for p in self.pins]
        return " ".join(["xeq", *nets, self.sub, *(f"{k}={v}" for k, v in self.params)])

    def job(self) -> str:
        return "eq_" + re.sub(r"[^a-z0-9]+", "_", "_".join([self.sub.removeprefix("sky130_fd_pr__"),
                                                            *(f"{k}{v}" for k, v in self.params)]))


@dataclass
class TopLoads:
    """The top's own elements on each node side (model.NODES names): wire loads (F),
    equalisers (instance name, Equaliser) and the CMFBs that sense the side."""
    wire: dict
    equalisers: dict
    cmfb: dict

    def kinds(self) -> list[Equaliser]:
        return sorted({e for v in self.equalisers.values() for _, e in v}, key=lambda e: e.job())

    def per_node(self, eq_c: dict) -> tuple[float, float, float]:
        """Wire loads and equalisers a side, nodes 1, 2, 3, with each kind's
        capacitance from eq_c[Equaliser]; the four sides of a node must agree."""
        out = []
        for k in (1, 2, 3):
            sides = [n for i, n in enumerate(NODE_NAMES) if (i % 6) // 2 == k - 1]
            c = [self.wire[n] + sum(eq_c[e] for _, e in self.equalisers[n]) for n in sides]
            if max(c) - min(c) > 1e-6 * max(c):
                raise BenchError(f"node {k}'s sides carry unequal elements ("
                                 + ", ".join(f"{n} {x * 1e15:.3f} fF" for n, x in zip(sides, c))
                                 + "): the model holds one fixed capacitance a node")
            out.append(float(np.mean(c)))
        return tuple(out)


def top_loads(text: str, top: str = "forcel") -> TopLoads:
    """The capacitors and equalisers the top puts on each filter node, and its
    CMFBs; BenchError for an element the model cannot place or an expected one missing."""
    nodes = set(NODE_NAMES)
    wire = {n: 0.0 for n in NODE_NAMES}
    n_wire = {n: 0 for n in NODE_NAMES}
    eqs = {n: [] for n in NODE_NAMES}
    cmfb = {n: 0 for n in NODE_NAMES}
    for t in subckt_body(text, top):
        name, kind = t[0], t[0][0].lower()
        if kind == "c":
            if len(t) < 4:
                raise BenchError(f"{top}: {name} has no value")
            a, b = t[1].upper(), t[2].upper()
            on = [n for n in (a, b) if n in nodes]
            if on and {a, b} - nodes != {"VSS"}:
                raise BenchError(f"{top}: {name} joins {a} and {b}: the model holds capacitance to VSS only")
            if on:
                wire[on[0]] += spice_value(t[3])
                n_wire[on[0]] += 1
            continue
        if kind == "x":
            pins, sub, par = _element(t)
            on = [n for n in pins if n in nodes]
            if not on:
                continue
            if sub == "forcel_cmfb":
                for n in pins[:2]:
                    cmfb[n] = cmfb.get(n, 0) + 1
            elif sub in MODELLED_CELLS:
                pass
            else:
                # an equaliser: one filter node, the rest supplies and lines
                other = [p for p in pins if p not in nodes and p not in EQUALISER_NETS]
                if len(set(on)) != 1 or other:
                    raise BenchError(f"{top}: {name} ({sub} on {' '.join(pins)}): the model reads an "
                                     "element on one filter node and the top's " + ", ".join(EQUALISER_NETS)
                                     + " only")
                roles = tuple("NODE" if p in nodes else p for p in pins)
                eqs[on[0]].append((name, Equaliser(sub, roles, tuple(sorted(par.items())))))
            continue
        if any(x.upper() in nodes for x in t[1:3]):
            raise BenchError(f"{top}: {name} on a filter node is not in the model")
    missing = [f"a wire load on {n}" for i, n in enumerate(NODE_NAMES)
               if (i % 6) // 2 + 1 in EXPECT_WIRE and not n_wire[n]]
    missing += [f"an equaliser on {n}" for i, n in enumerate(NODE_NAMES)
                if (i % 6) // 2 + 1 in EXPECT_EQUALISER and not eqs[n]]
    if missing:
        raise BenchError(f"{top}: the model expects " + ", ".join(missing))
    bad = {n: c for n, c in cmfb.items() if c != 1}
    if bad:
        raise BenchError(f"{top}: the model expects one CMFB on each node side, not {bad}")
    return TopLoads(wire, eqs, cmfb)


def next_stage(text: str) -> dict:
    """The harness's load on each output side (OUTIP ... OUTQN): the forcel_gm
    inputs and the capacitance to ground it puts there."""
    outs = [n for n in NODE_NAMES if n.startswith("OUT")]
    gm = {n: 0 for n in outs}
    cap = {n: 0.0 for n in outs}
    for t in spice_lines(text):
        kind = t[0][0].lower()
        if t[0].startswith("."):
            continue
        if kind == "x":
            pins, sub, _ = _element(t)
            if sub == "forcel":
                continue
            on = [n for n in pins if n in gm]
            if on and sub == "forcel_gm" and not set(on) - set(pins[:2]):
                for n in pins[:2]:
                    if n in gm:
                        gm[n] += 1
            elif on:
                raise BenchError(f"harness: {t[0]} ({sub}) on {', '.join(on)} is not in the model")
        elif kind == "c" and len(t) >= 4:
            a, b = t[1].upper(), t[2].upper()
            if a in cap or b in cap:
                if {a, b} - set(cap) != {"0"}:
                    raise BenchError(f"harness: {t[0]} joins {a} and {b}: the model holds capacitance to ground only")
                cap[a if a in cap else b] += spice_value(t[3])
        elif any(x.upper() in gm for x in t[1:3]):
            raise BenchError(f"harness: {t[0]} on an output is not in the model")
    if len(set(gm.values())) != 1 or not min(gm.values()) or len(set(cap.values())) != 1 or not min(cap.values()):
        raise BenchError(f"harness: the model expects one equal next stage on each output: forcel_gm "
                         f"inputs {gm}, capacitance {cap}")
    return {"gm_inputs": gm[outs[0]], "c": cap[outs[0]]}


def top_text(env: dict) -> str:
    """The top as the run simulates it: the run's netlist's forcel, else the project's."""
    for src in (env["netlist"], ROOT / "spice/forcel.spice"):
        if "forcel" in subckts(src):
            return src.read_text()
    raise BenchError("no netlist defines forcel")


# ---- fits from the block decks
def _cplx(pl, key):
    return np.asarray(pl[key], dtype=complex)


def fit_cmfb(d: Path) -> float:
    """forcel_cmfb's input capacitance a side, Im(Y)/w at mode 1's fo of its sensed
    inputs driven differentially about VCM."""
    pl = raw.read_one(d / "cmfb_y.raw")
    w = 2 * np.pi * float(np.real(pl.scale)[0])
    y_p = -_cplx(pl, "i(vsp)")[0] / 0.5
    y_n = -_cplx(pl, "i(vsn)")[0] / -0.5
    c = float(np.imag((y_p + y_n) / 2) / w)
    if not 0 < c < 1e-12:
        raise BenchError(f"the CMFB's input reads {c * 1e15:g} fF a side")
    say(f"model bench: CMFB input {c * 1e15:.2f} fF a side")
    return c


def fit_pole_inputs(d: Path) -> dict:
    """The drawn pole's input capacitance a side (its forcel_gm's gates and the
    pole's input wiring), Im(Y)/w at mode 1's fo with its nodes held at VCM: the
    I pair (XGI) and the Q pair (XGQ), each driven differentially alone."""
    c = []
    for path in "iq":
        pl = raw.read_one(d / f"polein_{path}.raw")
        w = 2 * np.pi * float(np.real(pl.scale)[0])
        y_p = -_cplx(pl, f"i(va{path}p)")[0] / 0.5
        y_n = -_cplx(pl, f"i(va{path}n)")[0] / -0.5
        c.append(float(np.imag((y_p + y_n) / 2) / w))
    if not all(0 < x < 1e-12 for x in c):
        raise BenchError(f"the drawn pole's inputs read {[x * 1e15 for x in c]} fF a side")
    say(f"model bench: the drawn pole's inputs {c[0] * 1e15:.2f} (I), {c[1] * 1e15:.2f} (Q) fF a side")
    return {"XGI": c[0], "XGQ": c[1]}


def fit_equaliser(d: Path) -> float:
    """One equaliser's capacitance, Im(Y)/w of its node at VCM, at the run's corner."""
    op = raw.read_one(d / "eq_op.raw")
    off = abs(float(post._vec(op, "node")[-1]) - float(post._vec(op, "vcm")[-1]))
    if off > 1e-6:
        raise BenchError(f"{d.name}: the node sits {off * 1e3:.3f} mV off VCM")
    pl = raw.read_one(d / "eq.raw")
    w = 2 * np.pi * float(np.real(pl.scale)[0])
    y = -_cplx(pl, "i(vt)")[0]
    c = float(np.imag(y) / w)
    if not c > 0:
        raise BenchError(f"{d.name}: the equaliser reads {c:g} F")
    return c


def fit_cells(d: Path, c_cmfb: float) -> dict:
    """forcel_gm and forcel_gmx: the model's Transconductor fields of each. The
    deck's outputs carry a CMFB's inputs: its c_cmfb a side is taken off cout."""
    g = raw.read_one(d / "cells_g.raw")
    f = np.real(g.scale)
    w = 2 * np.pi * f
    yo = raw.read_one(d / "cells_yout.raw")
    yi = raw.read_one(d / "cells_yin.raw")
    i_lf = int(np.argmin(np.abs(f - 100e3)))
    band = (f >= TAU_FIT_HZ[0]) & (f <= TAU_FIT_HZ[1])
    out = {}
    for kind, s in (("gm", "g"), ("gmx", "x")):
        # the cell pushes i(v_op) out of its P output and takes i(v_on) into its N
        # output for a unit differential input: g_p = i(v_op), g_n = -i(v_on)
        gp = _cplx(g, f"i(v{s}op)")
        gn = -_cplx(g, f"i(v{s}on)")
        gd = (gp + gn) / 2
        g0 = float(np.real(gd[i_lf]))
        if not g0 > 0:
            raise BenchError(f"{kind}: G reads {g0:g} S")
        # excess delay: the phase of G against w over the bands, least squares
        ph = np.unwrap(np.angle(gd / gd[i_lf]))
        tau = float(-np.sum(ph[band] * w[band]) / np.sum(w[band] ** 2))
        # outputs driven +0.5 / -0.5 V: the current into each output pin over its voltage
        y_p = -_cplx(yo, f"i(v{s}op)") / 0.5
        y_n = -_cplx(yo, f"i(v{s}on)") / -0.5
        y_side = (y_p + y_n) / 2
        gout = float(np.real(y_side[i_lf])) / 2          # two sides in series
        k_fo = int(np.argmin(np.abs(f - FO[1])))
        cout = float(np.imag(y_side[k_fo]) / w[k_fo]) - c_cmfb
        # inputs driven +0.5 / -0.5 V
        src_n = "egin" if s == "g" else "exin"
        yin_p = -_cplx(yi, f"i(v{s}ip)") / 0.5
        yin_n = _cplx(yi, f"i({src_n})") / 0.5
        cin = float(np.imag((yin_p + yin_n)[k_fo] / 2) / w[k_fo])
        # noise: the output current's density over G, against a + b/f
        nz = raw.read_one(d / f"cells_noise_{kind}.raw")
        fn = np.real(nz.scale)
        s_out = np.abs(np.asarray(nz["onoise_spectrum"])) ** 2
        gmag = np.interp(fn, f, np.abs(gd))
        sv = s_out / gmag ** 2
        sel = (fn >= NOISE_FIT_HZ[0]) & (fn <= NOISE_FIT_HZ[1])
        a = np.vstack([np.ones(sel.sum()), 1 / fn[sel]]).T
        # weighted so each point counts by its relative error
        wt = 1 / sv[sel]
        (white, flick), *_ = np.linalg.lstsq(a * wt[:, None], sv[sel] * wt, rcond=None)
        if not white > 0:
            raise BenchError(f"{kind}: the white noise density fits {white:g} V^2/Hz")
        # the cubic: i = c1 v + c3 v^3 + c5 v^5 over the swing
        dc = raw.read_one(d / f"cells_dc_{kind}.raw")
        vd = np.real(dc[f"v({s}ip)"] - dc[f"v({s}in)"])
        idc = (np.real(dc[f"i(v{s}op)"]) - np.real(dc[f"i(v{s}on)"])) / 2
        idc = idc - np.interp(0.0, vd, idc)
        sel = np.abs(vd) <= A3_SPAN_V + 1e-9
        a = np.vstack([vd[sel], vd[sel] ** 3, vd[sel] ** 5]).T
        (c1, c3, _c5), *_ = np.linalg.lstsq(a, idc[sel], rcond=None)
        if not c1 > 0:
            raise BenchError(f"{kind}: the DC sweep gives a slope of {c1:g} S")
        out[kind] = dict(g=g0, gout=gout, tau=tau, cin=cin, cout=cout, a3=float(-c3 / c1),
                         sv_white=float(white), f_corner=float(max(flick, 0.0) / white))
        bad = [k for k, v in out[kind].items() if not np.isfinite(v)]
        if bad:
            raise BenchError(f"{kind}: no finite fit of {', '.join(bad)}")
        say(f"model bench: {kind}: G {g0 * 1e6:.3f} uS (P {np.real(gp[i_lf]) * 1e6:.3f}, "
            f"N {np.real(gn[i_lf]) * 1e6:.3f}), gout {gout * 1e6:.4f} uS, tau {tau * 1e9:.4f} ns, "
            f"cin {cin * 1e15:.2f} fF, cout {cout * 1e15:.2f} fF a side, a3 {-c3 / c1:.3f} /V2, "
            f"noise {np.sqrt(white) * 1e9:.2f} nV/rtHz white, flicker corner {max(flick, 0) / white / 1e3:.1f} kHz")
    return out


def pole_node_caps(pole_dir: Path) -> dict:
    """The drawn pole's node capacitance a side in each mode (the pole bench's Z
    matrix inverted, Im(Y)/w at each mode's fo), after its operating-point check."""
    op = raw.read_one(pole_dir / "pole_op.raw")
    cm = post.common_mode_errors(op, pairs=post.POLE_PAIRS)
    if max(abs(e) for e in cm.values()) > post.CM_TOL_V:
        raise BenchError(f"{pole_dir.name}: the pole's operating point is wrong: common mode off VCM by {cm}")
    node = {}
    for m in post.MODES:
        z = post.z_matrix(pole_dir, f"pole_m{m}", ("idi", "idq"), post.POLE_PAIRS, FO[m])
        node[m] = float(np.mean(post.node_capacitances(z, 2 * np.pi * FO[m])))
    return node


def shares(node: dict) -> tuple[float, float, float]:
    """A pole node's modes split into the bank's shares: the mode-3 node, what
    EN_B adds, what EN_C adds."""
    return node[3], node[2] - node[3], node[1] - node[2]


def fit_pole_and_bank(pole_dirs: dict, bank_dir: Path, cells: dict, c_cmfb: float) -> tuple[dict, float, dict]:
    """The bank's fields from the drawn pole's node capacitance in each mode, less
    the pole's own cells (forcel_gm's output, forcel_gmx's output and input) and
    the bench's CMFB on the pair; each share's step a code from the drawn pole at
    codes 0 and 63 (its parts with their bottom-plate wiring); the switches'
    on-resistance from the lone bank; and the CMFB's conductance. The drawn pole's
    own wiring stays in ca. pole_dirs: the pole bench's run at each code."""
    node_at = {c: pole_node_caps(d) for c, d in pole_dirs.items()}
    node = node_at[trim.UNTRIMMED]
    cells_c = cells["gm"]["cout"] + cells["gmx"]["cout"] + cells["gmx"]["cin"] + c_cmfb
    # switch resistance: the increment each enable adds, Y = jwC/(1 + jwCR)
    w1 = 2 * np.pi * FO[1]
    y = {}
    for st in ("00", "10", "11", "01"):
        pl = raw.read_one(bank_dir / f"bank_{st}.raw")
        y[st] = complex(np.mean([-_cplx(pl, "i(vtp)")[0], -_cplx(pl, "i(vtn)")[0]]))
    zb = 1 / (y["10"] - y["00"])
    zc = 1 / (y["11"] - y["10"])
    rb, rc = float(np.real(zb)), float(np.real(zc))
    if not (rb > 0 and rc > 0):
        raise BenchError(f"the bank's switches read {rb:g} and {rc:g} Ohm")
    # the bank in the model: ca the mode-3 part (the switched capacitors' off-state
    # share included, so cb_off = cc_off = 0), cb and cc what each enable adds
    ca, cb, cc = shares(node)
    ca -= cells_c
    # the on-resistance lowers Im(Y)/w by 1/(1 + (wCR)^2): undo it (a few ppm)
    cb *= 1 + (2 * np.pi * FO[2] * cb * rb) ** 2
    cc *= 1 + (w1 * cc * rc) ** 2
    # the trim array: each share's mean step a code, from the drawn pole at codes 0
    # and 63 (the cells and the CMFB cancel)
    lo, hi = (shares(node_at[c]) for c in POLE_CODES)
    span = POLE_CODES[1] - POLE_CODES[0]
    steps = {k: (h - l) / span for k, l, h in zip(("dca", "dcb", "dcc"), lo, hi)}
    if not all(v > 0 for v in steps.values()):
        raise BenchError(f"the drawn pole's trim steps read {steps}")
    # code 29 against the line through codes 0 and 63: how far the array is from linear
    mid = shares(node)
    bow = [m - (l + (trim.UNTRIMMED - POLE_CODES[0]) * s) for m, l, s in zip(mid, lo, steps.values())]
    say("model bench: the drawn pole's trim steps a code, fF a side: "
        + ", ".join(f"{k} {v * 1e15:.3f}" for k, v in steps.items())
        + "; code 29 off the line through codes 0 and 63 by "
        + ", ".join(f"{b / s:+.3f}" for b, s in zip(bow, steps.values())) + " steps (ca, cb, cc)")
    bank = dict(ca=ca, cb=cb, cc=cc, rb=rb, rc=rc, cb_off=0.0, cc_off=0.0, **steps, code=trim.UNTRIMMED)
    # the CMFB: common-mode current into both sides of the I pair over its common mode
    pl = raw.read_one(pole_dirs[trim.UNTRIMMED] / "pole_cm.raw")
    vcm_ac = (post._vec_c(pl, "oip")[0] + post._vec_c(pl, "oin")[0]) / 2
    g_cm = float(np.real(1 / vcm_ac))
    say("model bench: pole node a side, pF: " + ", ".join(f"mode {m} {node[m] * 1e12:.4f}" for m in node)
        + f"; bank ca {ca * 1e12:.4f}, cb {cb * 1e12:.4f}, cc {cc * 1e12:.4f} pF, "
        f"rb {rb:.2f}, rc {rc:.2f} Ohm; CMFB {g_cm * 1e6:.1f} uS")
    return bank, g_cm, node


def fit_pole_cells(pole_dir: Path) -> dict:
    """The drawn pole's own cells: with Y the pole's node admittance (Z^-1) and H its
    transfer from the inputs, Y H = diag(G_I, G_Q) e^(-jw tau), and Y's off-diagonal
    terms are +Gx (XXI, into the I node) and -Gx (XXQ); each averaged over I and Q
    and the three modes. Their excess phase is read at each mode's fo."""
    g, gx, w = [], [], []
    for m in post.MODES:
        z = post.z_matrix(pole_dir, f"pole_m{m}", ("idi", "idq"), post.POLE_PAIRS, FO[m])
        h = post.z_matrix(pole_dir, f"pole_m{m}", ("a", "b"), post.POLE_PAIRS, FO[m])
        yy = np.linalg.inv(z)
        gh = yy @ h
        g += [gh[0, 0], gh[1, 1]]
        gx += [yy[0, 1], -yy[1, 0]]
        w += [2 * np.pi * FO[m]] * 2
    g, gx, w = np.array(g), np.array(gx), np.array(w)
    out = {"g": float(np.mean(np.real(g))), "gx": float(np.mean(np.real(gx))),
           "tau_g": float(np.mean(-np.angle(g) / w)), "tau_gx": float(np.mean(-np.angle(gx) / w))}
    if not (out["g"] > 0 and out["gx"] > 0):
        raise BenchError(f"the drawn pole's cells read G {out['g']:g} and Gx {out['gx']:g} S")
    say(f"model bench: the drawn pole's cells: G {out['g'] * 1e6:.3f} uS, Gx {out['gx'] * 1e6:.3f} uS "
        f"(Gx/G {out['gx'] / out['g']:.5f}), excess delay {out['tau_g'] * 1e9:.4f} and {out['tau_gx'] * 1e9:.4f} ns")
    return out


def fit_mismatch(dirs: list[Path]) -> dict:
    """Each side's relative spread about its own run's mean (the local mismatch; a
    shift common to the run, the bias's own mismatch, moves every cell alike)."""
    dev = {"gm": [], "gmx": [], "bank": []}
    for d in dirs:
        pl = raw.read_one(d / "mm_g.raw")
        for kind, s in (("gm", "g"), ("gmx", "x")):
            sides = [np.real(_cplx(pl, f"i(v{s}p{k})")[0]) for k in range(1, 9)] + \
                    [-np.real(_cplx(pl, f"i(v{s}n{k})")[0]) for k in range(1, 9)]
            v = np.array(sides)
            dev[kind] += list(v / v.mean() - 1)
        pl = raw.read_one(d / "mm_bank.raw")
        v = np.array([np.imag(-_cplx(pl, f"i(vb{s}{k})")[0]) for k in range(1, 9) for s in "pn"])
        dev["bank"] += list(v / v.mean() - 1)
    out = {}
    for kind, key in (("gm", "sigma_g"), ("gmx", "sigma_gx"), ("bank", "sigma_c")):
        x = np.array(dev[kind])
        # about its own mean, with n - 1 for the mean taken in each run
        n_runs = len(dirs)
        s = float(np.sqrt(np.sum(x ** 2) / (len(x) - n_runs)))
        if not s > 0:
            raise BenchError(f"the {kind} spread over {len(x)} sides is {s:g}: mismatch did not act")
        out[key] = s
        say(f"model bench: mismatch {kind}: sigma {100 * s:.4f}% a side over {len(x)} sides, {n_runs} seeds")
    return out


# ---- the whole filter on transistors: read by the filter benches' own posts
def measured_node_caps(d: Path) -> dict:
    """The filter's node capacitance a side (whole node, both poles of node 2) of
    each of the six pairs in each mode, as the nodecap bench reads it."""
    return {m: post.filter_node_caps(d, m) for m in post.MODES}


# ---- the model's own node capacitance, read as the nodecap bench reads the filter's
NODECAP_ORDER = (("I", 1), ("Q", 1), ("I", 2), ("Q", 2), ("I", 3), ("Q", 3))   # post.NODE_PAIRS


def model_node_caps(params: model.Params, mode: int) -> np.ndarray:
    """Each node pair's capacitance a side in the model, with the other pairs at AC
    ground: a differential current into each pair in turn, the 6 x 6 impedance
    matrix, its inverse's diagonal (post.node_capacitances)."""
    f = FO[mode]
    y, _ = model._network(params, mode, np.array([f]), model.nominal_draw())
    t = np.zeros((model.N_NODES, len(NODECAP_ORDER)))
    for k, (path, node) in enumerate(NODECAP_ORDER):
        t[model.node_index(path, node, "p"), k] = 1.0
        t[model.node_index(path, node, "n"), k] = -1.0
    z = t.T @ np.linalg.solve(y[0, 0], t)
    return post.node_capacitances(z, 2 * np.pi * f)


def fixed_caps(cells: dict, c_cmfb: float, loads: TopLoads, eq_c: dict, stage: dict) -> tuple[tuple, dict]:
    """Each node's fixed capacitance a side, nodes 1, 2, 3, from its parts (F):
    cmfb, the CMFB's sensed input (cmfb.sp), one CMFB a node pair; wire and
    equaliser, the top's capacitors and its node equalisers (spice/forcel.spice),
    each equaliser read alone at the run's corner (equaliser.sp); on node 3 the
    next stage, forcel_gm's cin (cells.sp) and the harness's own capacitors
    (benches/harness.sp). Not here: the model's cells' cin and cout, the drawn
    pole's node wiring, held in the bank's ca, and its input wiring, held in its
    input cells' cin (polein.sp)."""
    wire_only = loads.per_node({k: 0.0 for k in loads.kinds()})
    with_eq = loads.per_node(eq_c)
    parts = {"cmfb": [c_cmfb] * 3, "wire": list(wire_only),
             "equaliser": [t - w for t, w in zip(with_eq, wire_only)],
             "next_stage": [0.0, 0.0, stage["gm_inputs"] * cells["gm"]["cin"] + stage["c"]]}
    fixed = tuple(float(sum(parts[k][i] for k in parts)) for i in range(3))
    return fixed, parts


def node_cap_check(params: model.Params, measured: dict) -> tuple[float, tuple]:
    """The model's node capacitances against the filter's nodecap bench: the worst
    relative residual over the six pairs and three modes, and each node's mean gap a
    side (filter less model, F)."""
    worst = max(float(np.max(np.abs(model_node_caps(params, m) / measured[m] - 1))) for m in post.MODES)
    resid = {m: measured[m] - model_node_caps(params, m) for m in post.MODES}
    gap = tuple(float(np.mean([resid[m][[2 * k, 2 * k + 1]] for m in post.MODES])) for k in range(3))
    return worst, gap


# ---- the run
def pole_netlist_kind(netlist: Path) -> str:
    """Whether the run's forcel_pole is the schematic (it instantiates the project's
    cells) or a flat extraction (only kit devices)."""
    body, inside = [], False
    for line in netlist.read_text().splitlines():
        if re.match(r"\s*\.subckt\s+forcel_pole\b", line, re.I):
            inside = True
        elif inside and re.match(r"\s*\.ends", line, re.I):
            break
        elif inside:
            body.append(line)
    if not body:
        raise BenchError(f"{netlist} has no forcel_pole")
    hier = any(re.search(r"\bforcel_(gm|gmx|bank)\s*$", ln.split("$")[0].strip(), re.I) for ln in body)
    return "schematic" if hier else "extracted (flat)"


# the drawn pole's trim codes beside code 29: each share's step a code
POLE_CODES = (0, 63)
POLE_RAWS = ["pole_op.raw", "pole_cm.raw"] + [f"pole_m{m}_{x}.raw" for m in post.MODES for x in ("idi", "idq", "a", "b")]
# the whole-filter runs: each records its operating points' Newton iterations
FILTER_JOBS = ("ac", "nodecap", "noise", "thd")


def equaliser_extra(eq: Equaliser, netlist: Path) -> list[str]:
    """The lone deck's lines for one equaliser: its cell's file unless the run's
    netlist holds it (a kit device comes with the models), then its instance."""
    inc = []
    if not eq.sub.startswith("sky130_") and eq.sub not in subckts(netlist):
        src = ROOT / "spice" / f"{eq.sub}.spice"
        if not src.is_file():
            raise BenchError(f"no netlist defines the equaliser {eq.sub}")
        inc = [f".include {src}"]
    return inc + [eq.line()]


def simulate_all(env: dict, equalisers=()) -> dict:
    """Every deck of the run, two at a time; returns each run's folder. equalisers:
    the top's node equalisers, one lone run each kind."""
    d = env["dir"]
    jobs = {
        "cmfb": (BENCHES / "model/cmfb.sp", {}, None, ["cmfb_op.raw", "cmfb_y.raw"]),
        "polein": (BENCHES / "model/polein.sp", {}, None, ["polein_op.raw", "polein_i.raw", "polein_q.raw"]),
        "cells": (BENCHES / "model/cells.sp", {}, None,
                  ["cells_g.raw", "cells_yout.raw", "cells_yin.raw", "cells_noise_gm.raw",
                   "cells_noise_gmx.raw", "cells_dc_gm.raw", "cells_dc_gmx.raw"]),
        "pole": (BENCHES / "pole.sp", {}, None, POLE_RAWS),
        "bank": (BENCHES / "model/bank.sp", {}, None, [f"bank_{s}.raw" for s in ("00", "10", "11", "01")]),
        "ac": (BENCHES / "ac.sp", {}, None,
               [f"op_m{m}.raw" for m in post.MODES] + [post.OPITER_FILE]
               + [f"ac_m{m}_{x}.raw" for m in post.MODES for x in "ab"]),
        "nodecap": (BENCHES / "nodecap.sp", {}, None,
                    ["op.raw", post.OPITER_FILE]
                    + [f"nodecap_m{m}_{x}.raw" for m in post.MODES for x in post.NODECAP_DRIVES]),
        "noise": (BENCHES / "noise.sp", {}, None,
                  ["op.raw", post.OPITER_FILE, "noise.raw", "noise_h_a.raw", "noise_h_b.raw"]),
        "thd": (BENCHES / "thd.sp", {}, None, [post.OPITER_FILE, "thd.raw"]),
    }
    for c in POLE_CODES:
        jobs[f"pole_c{c}"] = (BENCHES / "pole.sp", {"trim": c}, None, POLE_RAWS)
    extra = {}
    for eq in equalisers:
        jobs[eq.job()] = (BENCHES / "model/equaliser.sp", {}, None, ["eq_op.raw", "eq.raw"])
        extra[eq.job()] = equaliser_extra(eq, env["netlist"])
    for s in CELL_SEEDS:
        jobs[f"mismatch_{s}"] = (BENCHES / "model/mismatch.sp", {}, s, ["mm_g.raw", "mm_bank.raw"])
    for fx in FIXTURES:
        jobs[f"fixture_{fx.name}"] = (BENCHES / "model/fixtures.sp", fx.deck, None,
                                      ["op.raw", post.OPITER_FILE, "fx_a.raw", "fx_b.raw"])
    for s in FILTER_SEEDS:
        jobs[f"sample_{s}"] = (BENCHES / "model/fixtures.sp", {}, s, ["op.raw", post.OPITER_FILE, "fx_a.raw", "fx_b.raw"])
    # the longest first
    order = ["thd", "ac"] + [k for k in jobs if k not in ("thd", "ac")]
    with ThreadPoolExecutor(WORKERS) as ex:
        futs = {k: ex.submit(run_deck, jobs[k][0], d / k, env, jobs[k][1], jobs[k][2], jobs[k][3], extra.get(k))
                for k in order}
        return {k: fut.result() for k, fut in futs.items()}


def filter_op_iterations(dirs: dict) -> dict:
    """Each whole-filter run's operating points' Newton iterations (opiter.txt)."""
    keys = [k for k in dirs if k in FILTER_JOBS or k.startswith(("fixture_", "sample_"))]
    return {k: post.op_iterations(dirs[k]) for k in keys}


def report(out: Path, corner: str) -> int:
    """make model: the figures of a model run (signoff sim ... model --out OUT) as a
    table of the model beside the transistors, and its parameter file."""
    d = out / "spec" / "model" / corner
    try:
        s = json.loads((d / "model_figures.json").read_text())
        params = model.Params.load(d / "model_params.json")
    except (OSError, ValueError, KeyError) as e:
        print(f"make model: the run left no figures in {d}: {e}", file=sys.stderr)
        return 1
    pv = params.provenance
    rows = [("", "model", "transistors")]
    for m, v in s["modes"].items():
        for k, unit in (("fo_mhz", "MHz"), ("fc_mhz", "MHz"), ("irr_db", "dB")):
            rows.append((f"mode {m} {k.split('_')[0]} ({unit})", f"{v['model'][k]:.4f}", f"{v['transistors'][k]:.4f}"))
    for k, v in s["fixtures"].items():
        rows.append((f"mode 1 image rejection, fixture {k} (dB)", f"{v['model']:.3f}", f"{v['transistors']:.3f}"))
    y = s["yield"]
    rows.append((f"mismatch: image rejection mean (dB)", f"{y['model_mean_db']:.3f}",
                 f"{np.mean(y['transistor_samples_db']):.3f}"))
    rows.append((f"mismatch: sigma (dB)", f"{y['model_sigma_db']:.4f}", f"{y['transistor_sigma_db']:.4f}"))
    rows.append((f"yield at 18 dB, {y['draws']} draws (%)", f"{100 * y['share']:.2f}", "-"))
    rows.append((f"0.1% quantile (dB)", f"{y['q001_db']:.3f}", "-"))
    rows.append(("THD, mode 1, 100 mV peak (dBc)", f"{s['thd_dbc']['model']:.2f}", f"{s['thd_dbc']['transistors']:.2f}"))
    rows.append(("IM3, two tones of 50 mV peak (dBc)", f"{s['im3_dbc']['model']:.2f}", "not run"))
    for m, c in s.get("trim_codes", {}).get("model", {}).items():
        rows.append((f"mode {m} trim code", f"{c}", f"{s['trim_codes']['transistors'][m]}"))
    rows.append(("noise, 0.25 to 3.25 MHz (uVrms)", f"{s['noise_uvrms']['model']:.2f}", f"{s['noise_uvrms']['transistors']:.2f}"))
    w0 = max(len(r[0]) for r in rows)
    print(f"make model: {corner}, run of {pv.get('date_utc', '?')} UTC on commit {pv.get('commit', '?')}; "
          f"forcel_pole {pv.get('forcel_pole', '?')}")
    for r in rows:
        print(f"  {r[0]:<{w0}}  {r[1]:>10}  {r[2]:>12}")
    dest = out.parent / f"forcel_model_{corner}.json"
    dest.write_text(params.to_json() + "\n")
    print(f"make model: the fitted parameters: {dest} (generated by forcel.modelbench; its provenance names the run)")
    return 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--report"]:
        return report(Path(argv[1]), argv[2])
    try:
        env = run_env()
        # the top's own node elements and the harness's next stage, read before any run
        loads = top_loads(top_text(env))
        stage = next_stage((BENCHES / "harness.sp").read_text())
        dirs = simulate_all(env, loads.kinds())
        # every filter run alive first
        for k, d in dirs.items():
            for op in sorted(d.glob("op*.raw")):
                say(f"model bench: {k}: " + post.check_operating_point(raw.read_one(op), label=f"{k} {op.stem}"))
        c_cmfb = fit_cmfb(dirs["cmfb"])
        cells = fit_cells(dirs["cells"], c_cmfb)
        pole_dirs = {trim.UNTRIMMED: dirs["pole"], **{c: dirs[f"pole_c{c}"] for c in POLE_CODES}}
        bank, g_cm, pole_nodes = fit_pole_and_bank(pole_dirs, dirs["bank"], cells, c_cmfb)
        eq_c = {e: fit_equaliser(dirs[e.job()]) for e in loads.kinds()}
        fixed, parts = fixed_caps(cells, c_cmfb, loads, eq_c, stage)
        pole = fit_pole_cells(dirs["pole"])
        c_pole_in = fit_pole_inputs(dirs["polein"])
        # the pole's cells are drawn: their G and delay are the extraction's, and the
        # input cells' cin the drawn pole's inputs (its wiring included); the rest
        # (output conductance, capacitances, cubic, noise) the schematic cell's
        drawn = {"XGI": model.Transconductor(**{**cells["gm"], "g": pole["g"], "tau": pole["tau_g"],
                                                "cin": c_pole_in["XGI"]}),
                 "XGQ": model.Transconductor(**{**cells["gm"], "g": pole["g"], "tau": pole["tau_g"],
                                                "cin": c_pole_in["XGQ"]}),
                 "gmx": model.Transconductor(**{**cells["gmx"], "g": pole["gx"], "tau": pole["tau_gx"]})}
        instances = {c.name: drawn[c.name.split(".")[1] if c.kind == "gm" else "gmx"]
                     for c in model.CELLS if c.name.startswith("XP")}
        sig = fit_mismatch([dirs[f"mismatch_{s}"] for s in CELL_SEEDS])
        params = model.Params(
            gm=model.Transconductor(**cells["gm"]), gmx=model.Transconductor(**cells["gmx"]),
            bank=model.Bank(**bank), c_fixed=fixed, g_cm=g_cm, **sig, instances=instances,
            provenance={
                "made_by": "forcel.modelbench (signoff/forcel.toml, bench model)",
                "corner": env["corner"],
                "temp_c": os.environ.get("SIGNOFF_TEMP", ""), "vdd_v": os.environ.get("SIGNOFF_VDD", ""),
                "netlist": str(env["netlist"]),
                "forcel_pole": pole_netlist_kind(env["netlist"]),
                "commit": git_commit(),
                "date_utc": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M"),
                "instances": "the 16 cells inside the drawn poles (XP*): G and excess delay from "
                             "the extracted pole (pole.sp), XGI and XGQ's cin from the drawn pole's "
                             "inputs (polein.sp), the rest from the schematic cell (cells.sp)",
                "bank": "ca holds the mode-3 node share of the drawn pole's bank (the switched "
                        "capacitors' off-state share and the pole's own wiring included, so cb_off = "
                        "cc_off = 0); cb and cc what EN_B and EN_C add; dca, dcb and dcc each share's "
                        "step a code from the drawn pole at codes 0 and 63 (pole.sp); rb and rc from "
                        "the lone bank",
                "cells": "cout less the cells deck's CMFB input on each output (cmfb.sp)",
                "c_fixed": "a side, nodes 1, 2, 3, fF: " + "; ".join(
                    f"{k} " + ", ".join(f"{v * 1e15:.2f}" for v in parts[k]) for k in parts)
                    + "; from cmfb.sp, spice/forcel.spice (its capacitors, and its node equalisers "
                      "each alone at the run's corner by equaliser.sp), "
                      "cells.sp and benches/harness.sp",
            })
        measured = measured_node_caps(dirs["nodecap"])
        resid, gap = node_cap_check(params, measured)
        say("model bench: fixed node capacitance a side, fF: "
            + ", ".join(f"node {k + 1} {c * 1e15:.1f} (" + ", ".join(f"{n} {parts[n][k] * 1e15:.2f}" for n in parts)
                        + ")" for k, c in enumerate(fixed))
            + "; equalisers " + ", ".join(f"{e.line()} {c * 1e15:.2f} fF" for e, c in eq_c.items())
            + f"; node capacitances within {100 * resid:.3f}% of the filter's nodecap, the filter "
            + "less the model " + ", ".join(f"node {k + 1} {g * 1e15:+.1f}" for k, g in enumerate(gap)) + " fF a side")
        params.save(env["dir"] / "model_params.json")
        lines, summary = compare(params, dirs, resid)
        trim_lines, trim_iters = compare_trim(params, env, summary)
        lines += trim_lines
        iters = {**filter_op_iterations(dirs), **trim_iters}
        summary["op_iterations"] = iters
        lines.append(op_iterations_line(iters))
    except (BenchError, post.CheckError, raw.RawFileError, response.ResponseError,
            OSError, KeyError, ValueError, np.linalg.LinAlgError) as e:
        say(f"model bench: no figure: {type(e).__name__}: {e}")
        return 1
    (env["dir"] / "model_figures.json").write_text(json.dumps(summary, indent=1) + "\n")
    print("\n".join(lines))
    return 0


def compare_trim(params: model.Params, env: dict, summary: dict) -> tuple[list[str], dict]:
    """Each mode's trim code from the model against the transistors' search, both at
    the run's own supply and temperature; and the search sessions' operating-point
    iterations."""
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    codes_t, cand_t, _, iters = search_codes(env, vdd, temp, "trim")
    codes_m, cand_m = model.trim_codes(params)
    summary["trim_codes"] = {"model": codes_m, "transistors": codes_t}
    lines = []
    for m in trim.MODES:
        lines.append(f"mode {m} at {vdd:g} V, {temp:g} C: trim code, model {codes_m[m]} ("
                     + ", ".join(f"{c}: {f / 1e6:.4f}" for c, f in cand_m[m].items()) + " MHz), transistors "
                     f"{codes_t[m]} (" + ", ".join(f"{c}: {f / 1e6:.4f}" for c, f in cand_t[m].items()) + " MHz)")
        lines.append(f"trim_code_error_steps = {codes_m[m] - codes_t[m]}")
    return lines, iters


def compare(params: model.Params, dirs: dict, node_resid: float) -> tuple[list[str], dict]:
    """The model against the transistors: the figure lines and a summary."""
    lines, s = [], {"corner": params.provenance.get("corner"), "modes": {}, "fixtures": {}}
    tran = post.all_mode_figures(dirs["ac"], "ac")
    for m in post.MODES:
        fig = model.figures(params, m)
        fo_t, fc_t, irr_t = tran[m]
        s["modes"][m] = {"model": fig, "transistors": {"fo_mhz": fo_t / 1e6, "fc_mhz": fc_t / 1e6, "irr_db": irr_t}}
        lines.append(f"mode {m}: model fo {fig['fo_mhz']:.4f} MHz fc {fig['fc_mhz']:.4f} MHz image "
                     f"rejection {fig['irr_db']:.2f} dB; transistors {fo_t / 1e6:.4f}, {fc_t / 1e6:.4f}, {irr_t:.2f}")
        lines.append(f"fo_error_pct = {100 * (fig['fo_mhz'] * 1e6 / fo_t - 1):.4f}")
        lines.append(f"fc_error_pct = {100 * (fig['fc_mhz'] * 1e6 / fc_t - 1):.4f}")
    # the locked row: mode-1 image rejection, the plain filter and each fixture
    m1 = s["modes"][1]
    err = m1["model"]["irr_db"] - m1["transistors"]["irr_db"]
    s["fixtures"]["none"] = {"model": m1["model"]["irr_db"], "transistors": m1["transistors"]["irr_db"]}
    lines.append("plain filter, mode 1:")
    lines.append(f"irr_error_db = {err:.3f}")
    for fx in FIXTURES:
        fo_t, fc_t, irr_t = post.mode_figures(dirs[f"fixture_{fx.name}"], "fx")
        fig = model.figures(params, 1, fixtures=fx.elements)
        s["fixtures"][fx.name] = {"about": fx.about, "model": fig["irr_db"], "transistors": irr_t,
                                  "model_fo_mhz": fig["fo_mhz"], "transistors_fo_mhz": fo_t / 1e6}
        lines.append(f"fixture {fx.name} ({fx.about}): model {fig['irr_db']:.2f} dB, transistors {irr_t:.2f} dB")
        lines.append(f"irr_error_db = {fig['irr_db'] - irr_t:.3f}")
        if fx.bites:
            # the fixture must move the transistors' rejection well past the row's
            # 2 dB, or a model that ignores errors would pass
            lines.append(f"fixture_drop_db = {m1['transistors']['irr_db'] - irr_t:.3f}")
    # noise, mode 1
    vn_m = model.input_noise_uvrms(params, 1)
    vn_t = post.input_noise(dirs["noise"])[2] * 1e6
    s["noise_uvrms"] = {"model": vn_m, "transistors": vn_t}
    lines.append(f"noise, mode 1: model {vn_m:.2f} uVrms, transistors {vn_t:.2f} uVrms")
    lines.append(f"noise_error_pct = {100 * (vn_m / vn_t - 1):.3f}")
    # mismatch: the model's image-rejection spread against the transistors' samples
    y = model.irr_yield(params, 1, n=YIELD_DRAWS, seed=YIELD_SEED)
    ok = np.isfinite(y.irr_db)
    sd_m = float(np.std(y.irr_db[ok], ddof=1))
    samples = np.array([post.mode_figures(dirs[f"sample_{k}"], "fx")[2] for k in FILTER_SEEDS])
    sd_t = float(np.std(samples, ddof=1))
    if not sd_t > 0:
        raise BenchError(f"the transistors' {len(samples)} mismatch samples read one image rejection: mismatch did not act")
    s["yield"] = {"draws": YIELD_DRAWS, "seed": YIELD_SEED, "share": y.share, "q001_db": y.q001_db,
                  "undefined": y.undefined, "model_sigma_db": sd_m, "model_mean_db": float(np.mean(y.irr_db[ok])),
                  "transistor_samples_db": samples.tolist(), "transistor_sigma_db": sd_t}
    lines.append(f"mismatch, mode 1: model over {YIELD_DRAWS} draws (seed {YIELD_SEED}) mean "
                 f"{np.mean(y.irr_db[ok]):.3f} dB, sigma {sd_m:.4f} dB; transistors over {len(samples)} "
                 f"samples mean {samples.mean():.3f} dB, sigma {sd_t:.4f} dB")
    lines.append(f"irr_yield_pct = {100 * y.share:.2f}")
    lines.append(f"irr_q001_db = {y.q001_db:.3f}")
    lines.append(f"irr_sigma_ratio = {sd_m / sd_t:.3f}")
    # nonlinearity, mode 1
    thd_m = model.thd_dbc(params, 1)
    thd_t = post.thd_dbc(*post.thd_output(dirs["thd"], "I"), FO[1])
    im3_m = model.im3_dbc(params, 1)
    s["thd_dbc"] = {"model": thd_m, "transistors": thd_t}
    s["im3_dbc"] = {"model": im3_m}
    lines.append(f"THD, mode 1, 100 mV peak: model {thd_m:.2f} dBc, transistors {thd_t:.2f} dBc (I output); "
                 f"model IM3 {im3_m:.2f} dBc (two tones of 50 mV peak, 2^16 samples)")
    lines.append(f"model_thd_dbc = {thd_m:.2f}")
    lines.append(f"tran_thd_dbc = {thd_t:.2f}")
    lines.append(f"model_im3_dbc = {im3_m:.2f}")
    lines.append(f"node_cap_residual_pct = {100 * node_resid:.4f}")
    lines.append(f"sigma_g_pct = {100 * params.sigma_g:.4f}")
    lines.append(f"sigma_gx_pct = {100 * params.sigma_gx:.4f}")
    lines.append(f"sigma_c_pct = {100 * params.sigma_c:.5f}")
    return lines, s


if __name__ == "__main__":
    sys.exit(main())
