"""The command benches' ngspice runs: decks written with the run's header and netlist,
batch runs, pipe-mode sessions and the trim search on transistors. The model bench
and the trim bench both stand on this module."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import post, raw, response, slots, trim

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TRIM_DECK = BENCHES / "trim.sp"


class BenchError(RuntimeError):
    """A simulation failed or gave no usable result: no figure is printed."""


def say(*a):
    print(*a, file=sys.stderr)


def run_env() -> dict:
    """The run's header, netlist, folder and corner, as signoff gives them."""
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError("not run under signoff: " + ", ".join(missing) + " unset")
    env = {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
           "dir": Path(os.environ["SIGNOFF_DIR"]), "corner": os.environ["SIGNOFF_CORNER"]}
    for k in ("header", "netlist"):
        if not env[k].is_file():
            raise BenchError(f"{env[k]} is missing")
    return env


def git_commit() -> str:
    try:
        r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
        return r.stdout.strip() + (" with uncommitted changes" if d.stdout.strip() else "")
    except OSError:
        return "unknown (no git)"


# ---- decks
def subckts(netlist: Path) -> set[str]:
    """The subcircuits a netlist defines, lower case."""
    return {m.group(1).lower() for m in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text())}


def inline(path: Path, cells: set[str], seen=()) -> list[str]:
    """The deck's lines with each `.include` of a project file put in place (paths
    from the project's root), and, as signoff does with its own decks, the deck's
    own copy of a cell that the run's netlist holds (spice/CELL.spice) dropped."""
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m and not Path(m.group(1)).is_absolute():
            inc = ROOT / m.group(1)
            if inc.parent == ROOT / "spice" and inc.stem.lower() in cells:
                out.append(f"* ---- {m.group(1)}: the run's netlist holds {inc.stem}")
                continue
            if inc in seen:
                raise BenchError(f"{path}: {inc} includes itself")
            out += [f"* ---- {m.group(1)}"] + inline(inc, cells, seen + (inc,))
        else:
            out.append(line)
    return out


def header_text(header: Path, mismatch_seed: int | None = None) -> str:
    """The run's header; with a seed, the kit's mismatch switched on and that seed."""
    text = header.read_text()
    if mismatch_seed is None:
        return text
    text, n1 = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    text, n2 = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S*\s*$", f".option seed={mismatch_seed}", text)
    if n1 != 1 or n2 != 1:
        raise BenchError("the header has no single MC_MM_SWITCH=0 and seed line to set mismatch on")
    return text


def write_deck(deck: Path, folder: Path, env: dict, params: dict | None = None,
               mismatch_seed: int | None = None, extra: list[str] | None = None) -> Path:
    """run.sp in folder: the run's header and netlist, then the deck with its
    includes in place; each of params replaces its one default in the deck's
    `.param` lines (fixtures, the trim code); extra lines go before `.control`."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* command bench: {deck.relative_to(ROOT)}"
             + (f", mismatch seed {mismatch_seed}" if mismatch_seed is not None else "")]
    lines += header_text(env["header"], mismatch_seed).splitlines()
    lines.append(f".include {env['netlist']}")
    body = inline(deck, subckts(env["netlist"]))[1:]     # its title line is replaced by ours
    for k, v in (params or {}).items():
        pat = r"(?i)(\b" + re.escape(k) + r"=)[^\s{}]+"
        hits = [i for i, ln in enumerate(body) if re.match(r"(?i)\s*\.param\b", ln) and re.search(pat, ln)]
        if len(hits) != 1:
            raise BenchError(f"{deck.name}: no single default .param {k} to set")
        body[hits[0]] = re.sub(pat, lambda m: f"{m.group(1)}{v:.6g}", body[hits[0]])
    if extra:
        at = next((i for i, ln in enumerate(body) if re.match(r"(?i)\s*\.control\b", ln)), None)
        if at is None:
            raise BenchError(f"{deck.name}: no .control to put the extra lines before")
        body[at:at] = list(extra)
    lines += body
    out = folder / "run.sp"
    out.write_text("\n".join(lines) + "\n")
    return out


def run_deck(deck: Path, folder: Path, env: dict, params: dict | None = None,
             mismatch_seed: int | None = None, expect=(), extra: list[str] | None = None) -> Path:
    """Write and run one deck in its own folder; raise unless ngspice ran clean and
    wrote every file in expect."""
    sp = write_deck(deck, folder, env, params, mismatch_seed, extra)
    for f in expect:
        (folder / f).unlink(missing_ok=True)
    with slots.slot():
        r = subprocess.run(["ngspice", "-b", sp.name, "-o", "run.log"], cwd=folder,
                           stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                           stderr=subprocess.PIPE, text=True)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    bad = [ln for ln in log.splitlines() if re.search(r"\berror\b|fatal|aborted|not found", ln, re.I)
           and "no error" not in ln.lower()]
    if r.returncode != 0 or bad:
        raise BenchError(f"{folder.name}: ngspice exit {r.returncode}: "
                         + "; ".join((bad or [r.stderr.strip()])[:3]))
    missing = [f for f in expect if not (folder / f).exists()]
    if missing:
        raise BenchError(f"{folder.name}: ngspice wrote no {', '.join(missing)}")
    return folder


# ---- operating points' Newton iterations
_TOTITER = re.compile(r"Total iterations\s*=\s*(\d+)")


def op_iterations_line(counts: dict) -> str:
    """The figure op_iterations_max: the largest count of Newton iterations of
    any operating point of the bench's whole-filter runs, counts[run] = list."""
    runs = {k: v for k, v in counts.items() if v}
    if not runs:
        raise BenchError("no whole-filter run counted its operating points' iterations")
    worst = max(runs, key=lambda k: max(runs[k]))
    say(f"operating points: {sum(map(len, runs.values()))} in {len(runs)} whole-filter runs, "
        f"Newton iterations {min(map(min, runs.values()))} to {max(runs[worst])} ({worst})")
    return f"op_iterations_max = {max(runs[worst])}"


# ---- the filter in pipe mode (benches/trim.sp)
MODE_PINS = {1: (1, 1), 2: (1, 0), 3: (0, 0)}
OUTS = "outip outin outqp outqn"
# sweeps about fo: both -3 dB points and the passband (image rejection, 60 a
# decade); fo alone from 120 a decade (one operating point a sweep costs most)
SWEEP = (0.06, 2.6, 60)
FO_SWEEP = (0.09, 2.2, 120)
WIDE = (0.02, 5.0, 60)
# the ends of the code range, beside the search's own codes: fo against code
CURVE_ENDS = (trim.CODES[0], trim.CODES[-1])


class Session:
    """One ngspice in pipe mode on one deck; each command waits for its echo mark.
    Every operating point (op, and each ac's own) is followed by `rusage totiter`:
    op_iters holds each one's Newton iterations."""

    def __init__(self, deck: Path, folder: Path):
        self.folder = folder
        self.n = 0
        self.log = open(folder / "session.log", "w")
        self.slot = slots.acquire()
        self.p = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.mode = self.code = self.vdd = self.temp = None
        self.drive = None
        self.op_iters: list[int] = []
        self._totiter = 0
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

    def analyse(self, c: str) -> str:
        """An op or ac, then its operating point's Newton iterations."""
        text = self.cmd(c)
        m = _TOTITER.findall(self.cmd("rusage totiter"))
        if not m:
            raise BenchError(f"ngspice: 'rusage totiter' after '{c}' printed no total")
        total = int(m[-1])
        if total <= self._totiter:
            raise BenchError(f"'{c}': the Newton iterations did not grow ({self._totiter} -> {total})")
        self.op_iters.append(total - self._totiter)
        self._totiter = total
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
        self.analyse("op")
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
        self.analyse(f"ac dec {n} {lo * fo_guess:.6g} {hi * fo_guess:.6g}")
        self.cmd(f"write {name}.raw {OUTS}")
        pl = raw.read_one(self.folder / f"{name}.raw")
        self.cmd("destroy all")
        return pl

    def fo(self, m: int, code: int, guess: float | None = None) -> tuple[float, float]:
        """fo and fc of mode m at code, from a positive-sequence input swept about fo."""
        self.set_mode(m)
        self.set_code(code)
        self.set_drive("pos")
        guess = guess or trim.FO_HZ[m]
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


def open_session(env: dict, name: str) -> Session:
    d = env["dir"] / name
    d.mkdir(parents=True, exist_ok=True)
    write_deck(TRIM_DECK, d, env)
    return Session(d / "run.sp", d)


def in_session(env: dict, name: str, work):
    """work(session) in a session of its own, closed after: a thread holds at most
    one ngspice slot, and only while it runs. Returns work's result and the
    session's operating-point iterations."""
    s = open_session(env, name)
    try:
        return work(s), s.op_iters
    finally:
        s.close()


def trim_point(s: Session, m: int, vdd: float, temp: float, ends: bool) -> dict:
    """Mode m at (vdd, temp): its two codes about nominal and their fo; with ends,
    fo at codes 0 and 63 too."""
    ref = s.set_state(vdd, temp, "trim_point")
    meas = {}

    def fo(c):
        if c not in meas:
            near = min(meas, key=lambda k: abs(k - c)) if meas else None
            meas[c] = s.fo(m, c, meas[near][0] if near is not None else trim.FO_HZ[m])
        return meas[c][0]

    pair = trim.search(fo, trim.FO_HZ[m])
    for c in pair + (list(CURVE_ENDS) if ends else []):
        fo(c)
    return {"r_ref": float(post._vec(ref, "rlone")[-1]), "meas": meas, "pair": pair}


def search_codes(env: dict, vdd: float, temp: float, name: str = "search", ends: bool = False):
    """Each mode's code at (vdd, temp) on transistors, a session a mode, three at
    once: the codes, the candidates' fo, each mode's search and each session's
    operating-point iterations."""
    modes = trim.MODES
    with ThreadPoolExecutor(len(modes)) as ex:
        res = dict(zip(modes, ex.map(
            lambda m: in_session(env, f"{name}_mode{m}", lambda s: trim_point(s, m, vdd, temp, ends)), modes)))
    tp = {m: r[0] for m, r in res.items()}
    iters = {f"{name}_mode{m}": r[1] for m, r in res.items()}
    cand = {m: {c: tp[m]["meas"][c][0] for c in tp[m]["pair"]} for m in modes}
    return trim.choose(cand), cand, tp, iters
