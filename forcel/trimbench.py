"""The trim bench: finds each mode's trim code at 27 C and 1.8 V, then holds the
codes over temperature and supply, with and without the temperature table.

    python3 -m forcel.trimbench                      (under signoff: bench trim)
    python3 -m forcel.trimbench --table              (under signoff: design the table)
    python3 -m forcel.trimbench --report OUT CORNER  (make trim: the table of a run)

One ngspice session a mode, three at once, runs benches/trim.sp (through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST) in pipe mode; this module sets mode, code,
supply and temperature by `alter` and `option`, and reads each sweep's raw file.
The search, the choice of codes and the table are forcel.trim's.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from concurrent.futures import ThreadPoolExecutor

from . import post, raw, response, slots, trim
from .modelbench import BenchError, ROOT, _env, write_deck

DECK = ROOT / "benches" / "trim.sp"
FO = trim.FO_HZ
MODES = trim.MODES
# sweeps about fo: both -3 dB points and the passband (image rejection, 60 a
# decade); fo alone from 120 a decade (one operating point a sweep costs most)
SWEEP = (0.06, 2.6, 60)
FO_SWEEP = (0.09, 2.2, 120)
WIDE = (0.02, 5.0, 60)
# the temperature sweep: with the table, and without it
TEMPS = tuple(range(-40, 126, 15))
TEMPS_PLAIN = (-40, 27, 125)
SUPPLIES = (1.62, 1.98)
# the ends of the code range, beside the search's own codes: fo against code
CURVE_ENDS = (trim.CODES[0], trim.CODES[-1])
MODE_PINS = {1: (1, 1), 2: (1, 0), 3: (0, 0)}
OUTS = "outip outin outqp outqn"


def say(*a):
    print(*a, file=sys.stderr)


class Session:
    """One ngspice in pipe mode on one deck; each command waits for its echo mark."""

    def __init__(self, deck: Path, folder: Path):
        self.folder = folder
        self.n = 0
        self.log = open(folder / "session.log", "w")
        self.slot = slots.acquire()
        self.p = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.mode = self.code = self.vdd = self.temp = None
        self.drive = None
        self.cmd("set num_threads=1")

    def cmd(self, c: str) -> str:
        self.n += 1
        mark = f"@@trim{self.n}@@"
        self.p.stdin.write(f"{c}\necho {mark}\n")
        self.p.stdin.flush()
        out = []
        while True:
            ln = self.p.stdout.readline()
            if not ln:
                raise BenchError(f"ngspice ended during '{c}': " + "".join(out[-5:]))
            if mark in ln and "echo" not in ln:
                break
            out.append(ln)
        text = "".join(out)
        self.log.write(f">>> {c}\n{text}")
        bad = [ln for ln in out if re.search(r"\berror\b|fatal|aborted|singular|not found", ln, re.I)]
        if bad:
            raise BenchError(f"ngspice: '{c}': " + "; ".join(b.strip() for b in bad[:3]))
        return text

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.close()
            self.p.wait(timeout=60)
        finally:
            self.log.close()
            self.slot.close()

    # ---- state
    def set_mode(self, m: int):
        if m != self.mode:
            s1, s2 = MODE_PINS[m]
            self.cmd(f"alter es1 gain = {s1}")
            self.cmd(f"alter es2 gain = {s2}")
            self.mode = m

    def set_code(self, code: int):
        if code not in trim.CODES:
            raise BenchError(f"code {code} is outside 0 to {trim.CODES[-1]}")
        if code != self.code:
            for k, b in enumerate(trim.bits(code)):
                self.cmd(f"alter et{k} gain = {b}")
            self.code = code

    def set_drive(self, kind: str):
        """pos: a positive-sequence input (Q lagging I); a: I alone; b: Q alone; none."""
        if kind == self.drive:
            return
        i_ac, q_ac, q_ph = {"pos": (0.5, 0.5, -90), "a": (0.5, 0, 0), "b": (0, 0.5, 0),
                            "none": (0, 0, 0)}[kind]
        for s in ("vip", "vin"):
            self.cmd(f"alter {s} acmag = {i_ac}")
        for s in ("vqp", "vqn"):
            self.cmd(f"alter {s} acmag = {q_ac}")
            self.cmd(f"alter {s} acphase = {q_ph}")
        self.drive = kind

    def set_state(self, vdd: float, temp: float, name: str) -> raw.Plot:
        """Supply by alter, temperature by option; the operating point is checked and
        its supply and lone resistor written, to prove the state."""
        self.cmd(f"alter vdd dc = {vdd}")
        self.cmd(f"option temp = {temp}")
        self.vdd, self.temp = vdd, temp
        self.cmd("op")
        f = f"op_{name}.raw"
        self.cmd(f"write {f} i(vdd) vdd vcm rlone xf.xbias.sr0 rlu " + " ".join(
            f"{p} {n}" for p, n in post.NODE_PAIRS))
        pl = raw.read_one(self.folder / f)
        self.cmd("destroy all")
        post.check_operating_point(pl, label=name)
        v = float(post._vec(pl, "vdd")[-1])
        if abs(v - vdd) > 1e-3:
            raise BenchError(f"{name}: supply reads {v:.4f} V, set {vdd} V")
        return pl

    # ---- measurements
    def sweep(self, name: str, fo_guess: float, span=SWEEP) -> raw.Plot:
        lo, hi, n = span
        self.cmd(f"ac dec {n} {lo * fo_guess:.6g} {hi * fo_guess:.6g}")
        self.cmd(f"write {name}.raw {OUTS}")
        pl = raw.read_one(self.folder / f"{name}.raw")
        self.cmd("destroy all")
        return pl

    def fo(self, m: int, code: int, guess: float | None = None) -> tuple[float, float]:
        """fo and fc of mode m at code, from a positive-sequence input swept about fo."""
        self.set_mode(m)
        self.set_code(code)
        self.set_drive("pos")
        guess = guess or FO[m]
        for span in (FO_SWEEP, WIDE):
            f, hp = self._hp(self.sweep("fo", guess, span))
            try:
                return response.fo_fc(f, hp)
            except response.ResponseError:
                continue
        raise BenchError(f"mode {m} code {code}: no fo in 0.02 to 5 times {guess:g} Hz")

    @staticmethod
    def _hp(pl: raw.Plot) -> tuple[np.ndarray, np.ndarray]:
        vi = post._vec_c(pl, "outip") - post._vec_c(pl, "outin")
        vq = post._vec_c(pl, "outqp") - post._vec_c(pl, "outqn")
        return np.real(pl.scale), response.pos_seq(vi, vq)

    def image_rejection(self, m: int, code: int, guess: float) -> tuple[float, float, float]:
        """fo, fc and image rejection at code: two sweeps, I alone and Q alone."""
        self.set_mode(m)
        self.set_code(code)
        for d in "ab":
            self.set_drive(d)
            self.sweep(f"irr_m{m}_{d}", guess)
        return post.mode_figures(self.folder, f"irr_m{m}")

    def node_match(self, m: int, code: int) -> float:
        """The largest departure of a node pair's capacitance per pole and side from
        the six pairs' mean, at mode m's nominal fo: each pair driven in turn, the
        impedance matrix inverted (the other pairs at AC ground)."""
        self.set_mode(m)
        self.set_code(code)
        self.set_drive("none")
        f = FO[m]
        for d in post.NODECAP_DRIVES:
            self.cmd(f"alter {d} acmag = 1")
            self.cmd(f"ac lin 1 {f:g} {f:g}")
            self.cmd(f"write nodecap_m{m}_{d}.raw " + " ".join(f"{p} {n}" for p, n in post.NODE_PAIRS))
            self.cmd("destroy all")
            self.cmd(f"alter {d} acmag = 0")
        c = post.filter_node_caps(self.folder, m) / np.array(post.NODECAP_POLES)
        return float(np.abs(c / c.mean() - 1).max())


def open_session(env: dict, name: str) -> "Session":
    d = env["dir"] / name
    d.mkdir(parents=True, exist_ok=True)
    write_deck(DECK, d, env)
    return Session(d / "run.sp", d)


def trim_point(s: Session, m: int, vdd: float, temp: float, ends: bool) -> dict:
    """Mode m at (vdd, temp): its two codes about nominal and their fo; with ends,
    fo at codes 0 and 63 too."""
    ref = s.set_state(vdd, temp, "trim_point")
    meas = {}

    def fo(c):
        if c not in meas:
            near = min(meas, key=lambda k: abs(k - c)) if meas else None
            meas[c] = s.fo(m, c, meas[near][0] if near is not None else FO[m])
        return meas[c][0]

    pair = trim.search(fo, FO[m])
    for c in pair + (list(CURVE_ENDS) if ends else []):
        fo(c)
    return {"r_ref": float(post._vec(ref, "rlone")[-1]), "meas": meas, "pair": pair}


def hold(s: Session, m: int, code: int, fo_t: float) -> dict:
    """Mode m at its code: image rejection and node match at the trim point, then
    fo over temperature and supply with the table's offsets and without them."""
    ref = s.set_state(trim.TRIM_VDD, trim.TRIM_TEMP, "trim_point")
    r_ref = float(post._vec(ref, "rlone")[-1])
    _, _, irr = s.image_rejection(m, code, fo_t)
    nm = s.node_match(m, code)
    sweeps = {"table": {}, "plain": {}}
    for vdd in SUPPLIES:
        for kind, temps in (("table", TEMPS), ("plain", TEMPS_PLAIN)):
            for t in temps:
                pl = s.set_state(vdd, t, f"{kind}_{vdd}_{t}")
                ratio = float(post._vec(pl, "rlone")[-1]) / r_ref
                want = post.expected_res_ratio(t, trim.TRIM_TEMP)
                if abs(ratio - want) > 0.1 * abs(want - 1) + 2e-4:
                    raise BenchError(f"{kind} {vdd} V {t} C: lone resistor ratio {ratio:.5f}, "
                                     f"expected {want:.5f}: the temperature did not take")
                c = trim.with_offset(code, m, t) if kind == "table" else code
                f, _ = s.fo(m, c, fo_t)
                sweeps[kind][f"{vdd} {t}"] = (c, 100 * (f / FO[m] - 1))
    return {"irr_db": irr, "node_match_pct": 100 * nm, "sweeps": sweeps}


def design(s: Session, m: int, code: int, fo_t: float) -> dict:
    """The table's offsets for mode m: at each band centre and 1.8 V, the offset
    from the code that brings fo nearest its value at the trim point."""
    row = {}
    for t in TEMPS:
        s.set_state(trim.TRIM_VDD, t, f"design_{t}")
        f0, _ = s.fo(m, code, fo_t)
        # a step moves fo by about 1.1%: start there, then the neighbours
        k = int(round(100 * (f0 / fo_t - 1) / 1.1))
        best = None
        for off in (k - 1, k, k + 1):
            c = min(max(code + off, trim.CODES[0]), trim.CODES[-1])
            f, _ = s.fo(m, c, f0)
            if best is None or abs(f / fo_t - 1) < abs(best[1] / fo_t - 1):
                best = (off, f)
        row[t] = best[0]
    return row


def in_session(env: dict, name: str, work):
    """work(session) in a session of its own, closed after: a thread holds at most
    one ngspice slot, and only while it runs."""
    s = open_session(env, name)
    try:
        return work(s)
    finally:
        s.close()


def search_codes(env: dict, vdd: float, temp: float, name: str = "search", ends: bool = False):
    """Each mode's code at (vdd, temp), a session a mode; and the candidates' fo."""
    with ThreadPoolExecutor(len(MODES)) as ex:
        tp = dict(zip(MODES, ex.map(
            lambda m: in_session(env, f"{name}_mode{m}", lambda s: trim_point(s, m, vdd, temp, ends)), MODES)))
    cand = {m: {c: tp[m]["meas"][c][0] for c in tp[m]["pair"]} for m in MODES}
    return trim.choose(cand), cand, tp


def run_corner(env: dict, design_table: bool = False) -> tuple[list[str], dict]:
    """The search at the trim point, the choice, then the codes held; a session a
    mode in each phase, three at once."""
    codes, cand, tp = search_codes(env, trim.TRIM_VDD, trim.TRIM_TEMP, ends=True)
    fo_t = {m: tp[m]["meas"][codes[m]][0] for m in MODES}
    lines = [f"mode {m}: search " + ", ".join(f"{c}: {tp[m]['meas'][c][0] / 1e6:.5f}"
                                              for c in sorted(tp[m]["meas"])) + " MHz" for m in MODES]
    out = {"corner": env["corner"], "codes": codes, "fo_mhz": {m: fo_t[m] / 1e6 for m in MODES},
           "curve_mhz": {m: {c: tp[m]["meas"][c][0] / 1e6 for c in sorted(tp[m]["meas"])} for m in MODES}}
    for m in MODES:
        lines.append(f"mode {m}: code {codes[m]}, fo {fo_t[m] / 1e6:.5f} MHz at 27 C and 1.8 V")
        lines.append(f"trim_code = {codes[m]}")
        lines.append(f"trim_fo_err_pct = {100 * (fo_t[m] / FO[m] - 1):.3f}")
    out.update(ratio2=fo_t[2] / fo_t[1], ratio3=fo_t[3] / fo_t[1])
    lines.append(f"trim_fo2_over_fo1 = {out['ratio2']:.5f}")
    lines.append(f"trim_fo3_over_fo1 = {out['ratio3']:.5f}")
    with ThreadPoolExecutor(len(MODES)) as ex:
        if design_table:
            rows = dict(zip(MODES, ex.map(lambda m: in_session(
                env, f"table_mode{m}", lambda s: design(s, m, codes[m], fo_t[m])), MODES)))
            return lines + [f"table {t}: ({', '.join(str(rows[m][t]) for m in MODES)})" for t in TEMPS], out
        held = dict(zip(MODES, ex.map(lambda m: in_session(
            env, f"hold_mode{m}", lambda s: hold(s, m, codes[m], fo_t[m])), MODES)))
    out["irr_db"] = {m: held[m]["irr_db"] for m in MODES}
    out["node_match_pct"] = {m: held[m]["node_match_pct"] for m in MODES}
    out["sweeps"] = {kind: {f"{m} {k}": v for m in MODES for k, v in held[m]["sweeps"][kind].items()}
                     for kind in ("table", "plain")}
    for m in MODES:
        lines.append(f"mode {m} at code {codes[m]}: image rejection {held[m]['irr_db']:.3f} dB, "
                     f"node match {held[m]['node_match_pct']:.3f}%")
        lines.append(f"trim_irr_db = {held[m]['irr_db']:.3f}")
        lines.append(f"trim_node_match_pct = {held[m]['node_match_pct']:.3f}")
    for kind, name in (("table", "trim_fo_table_err_pct"), ("plain", "trim_fo_plain_err_pct")):
        for m in MODES:
            for vdd in SUPPLIES:
                pts = {float(k.split()[1]): v for k, v in held[m]["sweeps"][kind].items()
                       if float(k.split()[0]) == vdd}
                worst = max(pts, key=lambda t: abs(pts[t][1]))
                lines.append(f"mode {m}, {vdd} V, {'with' if kind == 'table' else 'without'} the table: "
                             + ", ".join(f"{t:g} C {pts[t][1]:+.2f}% (code {pts[t][0]})" for t in sorted(pts)))
                lines.append(f"{name} = {pts[worst][1]:.3f}")
    return lines, out


def report(out: Path, corner: str) -> int:
    d = out / "spec" / "trim" / corner
    try:
        r = json.loads((d / "trim_figures.json").read_text())
    except (OSError, ValueError) as e:
        print(f"make trim: the run left no figures in {d}: {e}", file=sys.stderr)
        return 1
    print(f"make trim: {corner} process, codes found at 27 C and 1.8 V; temperature table of {trim.TABLE_RUN}")
    print(f"  {'mode':6s} {'code':>5s} {'fo (MHz)':>10s} {'fo error':>9s} {'image rej.':>11s} {'node match':>11s}")
    for m in map(str, MODES):
        fo = r["fo_mhz"][m]
        print(f"  {m:6s} {r['codes'][m]:>5d} {fo:>10.5f} {100 * (fo * 1e6 / FO[int(m)] - 1):>+8.2f}% "
              f"{r['irr_db'][m]:>9.2f} dB {r['node_match_pct'][m]:>10.3f}%")
    print(f"  trimmed fo2/fo1 {r['ratio2']:.5f} (1.42857), fo3/fo1 {r['ratio3']:.5f} (2.85714)")
    for kind, words in (("table", "with the table's offsets, -40 to 125 C"),
                        ("plain", "without offsets, -40, 27, 125 C")):
        pts = r["sweeps"][kind]
        worst = max(pts.items(), key=lambda kv: abs(kv[1][1]))
        m, v, t = worst[0].split()
        print(f"  worst fo error {words}, 1.62 and 1.98 V: {worst[1][1]:+.2f}% (mode {m}, {v} V, {t} C, code {worst[1][0]})")
    return 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--report"]:
        return report(Path(argv[1]), argv[2])
    try:
        env = _env()
        lines, out = run_corner(env, design_table=argv[:1] == ["--table"])
    except (BenchError, post.CheckError, raw.RawFileError, response.ResponseError, OSError,
            KeyError, ValueError) as e:
        say(f"trim bench: no figure: {type(e).__name__}: {e}")
        return 1
    (env["dir"] / "trim_figures.json").write_text(json.dumps(out, indent=1) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
