"""The trim bench: finds each mode's trim code at 27 C and 1.8 V, then holds the
codes over temperature and supply, with and without the temperature table.

    python3 -m forcel.trimbench                      (under signoff: bench trim)
    python3 -m forcel.trimbench --table              (under signoff: design the table)
    python3 -m forcel.trimbench --report OUT CORNER  (make trim: the table of a run)

One ngspice session a corner runs benches/trim.sp (through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST) in pipe mode; this module sets mode, code, supply and
temperature by `alter` and `option`, and reads each sweep's raw file.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import post, raw, response
from .modelbench import BenchError, ROOT, _env, write_deck

DECK = ROOT / "benches" / "trim.sp"
FO = post.FO_NOMINAL_HZ
MODES = post.MODES
BITS = 6
CODES = range(2 ** BITS)
UNTRIMMED = 29
# the trim point
TRIM_VDD, TRIM_TEMP = 1.8, 27.0
# mode and ratio targets
RATIO = {2: 2.5 / 1.75, 3: 5.0 / 1.75}
FO_WINDOW = 0.015
# sweep about fo: both -3 dB points and the passband, 60 points a decade
SWEEP = (0.06, 2.6, 60)
# the temperature sweep: with the table, and without it
TEMPS = tuple(range(-40, 126, 15))
TEMPS_PLAIN = (-40, 27, 125)
SUPPLIES = (1.62, 1.98)
# code offsets a temperature band (centre, C) and mode, added to each mode's
# code by the SoC; from `--table` at tt_1v80_27 (see TABLE_RUN)
TABLE = {
    -40: (3, 3, 3), -25: (2, 2, 2), -10: (2, 2, 2), 5: (1, 1, 1), 20: (0, 0, 0), 35: (0, 0, 0),
    50: (-1, -1, -1), 65: (-2, -2, -2), 80: (-2, -3, -3), 95: (-3, -3, -4), 110: (-4, -4, -4),
    125: (-4, -5, -5),
}
TABLE_RUN = "not yet set from a run"
MODE_PINS = {1: (1, 1), 2: (1, 0), 3: (0, 0)}
OUTS = "outip outin outqp outqn"


def say(*a):
    print(*a, file=sys.stderr)


def bits(code: int) -> list[int]:
    return [(code >> k) & 1 for k in range(BITS)]


def band(temp: float) -> int:
    """The table's band whose centre is nearest temp."""
    return min(TABLE, key=lambda t: abs(t - temp))


class Session:
    """One ngspice in pipe mode on one deck; each command waits for its echo mark."""

    def __init__(self, deck: Path, folder: Path):
        self.folder = folder
        self.n = 0
        self.log = open(folder / "session.log", "w")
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

    # ---- state
    def set_mode(self, m: int):
        if m != self.mode:
            s1, s2 = MODE_PINS[m]
            self.cmd(f"alter es1 gain = {s1}")
            self.cmd(f"alter es2 gain = {s2}")
            self.mode = m

    def set_code(self, code: int):
        if code not in CODES:
            raise BenchError(f"code {code} is outside 0 to {CODES[-1]}")
        if code != self.code:
            for k, b in enumerate(bits(code)):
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
        return raw.read_one(self.folder / f"{name}.raw")

    def fo(self, m: int, code: int, guess: float | None = None) -> tuple[float, float]:
        """fo and fc of mode m at code, from a positive-sequence sweep about fo."""
        self.set_mode(m)
        self.set_code(code)
        self.set_drive("pos")
        guess = guess or FO[m]
        for span in (SWEEP, (0.02, 5.0, 40)):
            pl = self.sweep("fo", guess, span)
            vi = post._vec_c(pl, "outip") - post._vec_c(pl, "outin")
            vq = post._vec_c(pl, "outqp") - post._vec_c(pl, "outqn")
            try:
                return response.fo_fc(np.real(pl.scale), response.pos_seq(vi, vq))
            except response.ResponseError:
                continue
        raise BenchError(f"mode {m} code {code}: no fo in 0.02 to 5 times {guess:g} Hz")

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
        the six pairs' mean, at mode m's nominal fo."""
        self.set_mode(m)
        self.set_code(code)
        self.set_drive("none")
        f = FO[m]
        for d in post.NODECAP_DRIVES:
            self.cmd(f"alter {d} acmag = 1")
            self.cmd(f"ac lin 1 {f:g} {f:g}")
            self.cmd(f"write nodecap_m{m}_{d}.raw " + " ".join(f"{p} {n}" for p, n in post.NODE_PAIRS))
            self.cmd(f"alter {d} acmag = 0")
        c = post.filter_node_caps(self.folder, m) / np.array(post.NODECAP_POLES)
        return float(np.abs(c / c.mean() - 1).max())


def search(s: Session, log: list) -> dict:
    """Each mode's code at the present state: a successive approximation over the six
    bits (a larger code is more capacitance, a lower fo), then the two codes about
    nominal. Mode 1 takes the nearer; modes 2 and 3 the one whose ratio to the
    trimmed fo1 is nearer its target, while fo stays within the window."""
    meas = {m: {} for m in MODES}

    def fo(m, c):
        if c not in meas[m]:
            near = [k for k in meas[m]]
            guess = meas[m][min(near, key=lambda k: abs(k - c))][0] if near else FO[m]
            meas[m][c] = s.fo(m, c, guess)
        return meas[m][c][0]

    pair = {}
    for m in MODES:
        code = 0
        for b in reversed(range(BITS)):
            t = code | (1 << b)
            if fo(m, t) >= FO[m]:
                code = t
        pair[m] = [c for c in (code, code + 1) if c in CODES]
        for c in pair[m]:
            fo(m, c)
        log.append(f"mode {m}: search " + ", ".join(f"{c}: {meas[m][c][0] / 1e6:.5f}" for c in sorted(meas[m]))
                   + " MHz")
    err = {m: {c: meas[m][c][0] / FO[m] - 1 for c in pair[m]} for m in MODES}
    codes = {1: min(pair[1], key=lambda c: abs(err[1][c]))}
    fo1 = meas[1][codes[1]][0]
    for m in (2, 3):
        ok = [c for c in pair[m] if abs(err[m][c]) <= FO_WINDOW] or pair[m]
        codes[m] = min(ok, key=lambda c: abs(meas[m][c][0] / fo1 / RATIO[m] - 1))
    return {"codes": codes, "fo": {m: meas[m][codes[m]][0] for m in MODES},
            "fc": {m: meas[m][codes[m]][1] for m in MODES}, "all": meas}


def run_corner(env: dict, design_table: bool = False) -> tuple[list[str], dict]:
    d = env["dir"] / "trim"
    d.mkdir(parents=True, exist_ok=True)
    write_deck(DECK, d, env)
    s = Session(d / "run.sp", d)
    lines, log = [], []
    out = {"corner": env["corner"], "trim_point": {"vdd": TRIM_VDD, "temp": TRIM_TEMP}}
    try:
        ref = s.set_state(TRIM_VDD, TRIM_TEMP, "trim_point")
        r_ref = float(post._vec(ref, "rlone")[-1])
        found = search(s, log)
        codes, fo_t = found["codes"], found["fo"]
        out.update(codes=codes, fo_mhz={m: fo_t[m] / 1e6 for m in MODES})
        for m in MODES:
            lines.append(f"mode {m}: code {codes[m]}, fo {fo_t[m] / 1e6:.5f} MHz at 27 C and 1.8 V")
            lines.append(f"trim_code = {codes[m]}")
            lines.append(f"trim_fo_err_pct = {100 * (fo_t[m] / FO[m] - 1):.3f}")
        r2, r3 = fo_t[2] / fo_t[1], fo_t[3] / fo_t[1]
        out.update(ratio2=r2, ratio3=r3)
        lines.append(f"trim_fo2_over_fo1 = {r2:.5f}")
        lines.append(f"trim_fo3_over_fo1 = {r3:.5f}")
        if design_table:
            return lines + design(s, codes, fo_t, r_ref), out
        out["irr_db"], out["node_match_pct"] = {}, {}
        for m in MODES:
            _, _, irr = s.image_rejection(m, codes[m], fo_t[m])
            nm = s.node_match(m, codes[m])
            out["irr_db"][m], out["node_match_pct"][m] = irr, 100 * nm
            lines.append(f"mode {m} at code {codes[m]}: image rejection {irr:.3f} dB, node match {100 * nm:.3f}%")
            lines.append(f"trim_irr_db = {irr:.3f}")
            lines.append(f"trim_node_match_pct = {100 * nm:.3f}")
        # the codes held over temperature and supply, with the table and without
        sweeps = {"table": {}, "plain": {}}
        for vdd in SUPPLIES:
            for kind, temps in (("table", TEMPS), ("plain", TEMPS_PLAIN)):
                for t in temps:
                    pl = s.set_state(vdd, t, f"{kind}_{vdd}_{t}")
                    ratio = float(post._vec(pl, "rlone")[-1]) / r_ref
                    want = post.expected_res_ratio(t, TRIM_TEMP)
                    if abs(ratio - want) > 0.1 * abs(want - 1) + 2e-4:
                        raise BenchError(f"{kind} {vdd} V {t} C: lone resistor ratio {ratio:.5f}, "
                                         f"expected {want:.5f}: the temperature did not take")
                    for m in MODES:
                        off = TABLE[band(t)][m - 1] if kind == "table" else 0
                        c = min(max(codes[m] + off, 0), CODES[-1])
                        f, _ = s.fo(m, c, fo_t[m])
                        sweeps[kind][(m, vdd, t)] = (c, 100 * (f / FO[m] - 1))
        out["sweeps"] = {k: {f"{m} {v} {t}": x for (m, v, t), x in sw.items()} for k, sw in sweeps.items()}
        for kind, name in (("table", "trim_fo_table_err_pct"), ("plain", "trim_fo_plain_err_pct")):
            for m in MODES:
                for vdd in SUPPLIES:
                    pts = {t: x for (mm, v, t), x in sweeps[kind].items() if mm == m and v == vdd}
                    worst_t = max(pts, key=lambda t: abs(pts[t][1]))
                    lines.append(f"mode {m}, {vdd} V, {'with' if kind == 'table' else 'without'} the table: "
                                 + ", ".join(f"{t} C {pts[t][1]:+.2f}% (code {pts[t][0]})" for t in sorted(pts)))
                    lines.append(f"{name} = {pts[worst_t][1]:.3f}")
    finally:
        s.close()
    out["search"] = log
    return log + lines, out


def design(s: Session, codes: dict, fo_t: dict, r_ref: float) -> list[str]:
    """The table's offsets: at each band centre and 1.8 V, the offset from each mode's
    code that puts fo nearest nominal."""
    lines = []
    for t in TEMPS:
        s.set_state(TRIM_VDD, t, f"design_{t}")
        row = []
        for m in MODES:
            f0, _ = s.fo(m, codes[m], fo_t[m])
            # a step moves fo by about 1.1%: start from that, then the neighbours
            k = int(round(100 * (f0 / FO[m] - 1) / 1.1))
            best = None
            for off in (k - 1, k, k + 1):
                c = min(max(codes[m] + off, 0), CODES[-1])
                f, _ = s.fo(m, c, f0)
                if best is None or abs(f / FO[m] - 1) < abs(best[1] / FO[m] - 1):
                    best = (off, f)
            row.append(best[0])
        lines.append(f"table {t}: {tuple(row)}")
    return lines


def report(out: Path, corner: str) -> int:
    d = out / "spec" / "trim" / corner
    try:
        r = json.loads((d / "trim_figures.json").read_text())
    except (OSError, ValueError) as e:
        print(f"make trim: the run left no figures in {d}: {e}", file=sys.stderr)
        return 1
    print(f"make trim: {corner}, codes found at 27 C and 1.8 V ({r['corner']})")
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
