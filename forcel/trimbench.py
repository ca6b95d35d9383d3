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
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import post, raw, response, trim
from .benchrun import (BenchError, Session, in_session, op_iterations_line, run_env, say,
                       search_codes)

FO = trim.FO_HZ
MODES = trim.MODES
# the temperature sweep: with the table, and without it
TEMPS = tuple(range(-40, 126, 15))
TEMPS_PLAIN = (-40, 27, 125)
SUPPLIES = (1.62, 1.98)


def image_rejection(s: Session, m: int, code: int, guess: float) -> tuple[float, float, float]:
    """fo, fc and image rejection at code: two sweeps, I alone and Q alone."""
    s.set_mode(m)
    s.set_code(code)
    for d in "ab":
        s.set_drive(d)
        s.sweep(f"irr_m{m}_{d}", guess)
    return post.mode_figures(s.folder, f"irr_m{m}")


def node_match(s: Session, m: int, code: int) -> float:
    """The largest departure of a node pair's capacitance per pole and side from
    the six pairs' mean, at mode m's nominal fo: each pair driven in turn, the
    impedance matrix inverted (the other pairs at AC ground)."""
    s.set_mode(m)
    s.set_code(code)
    s.set_drive("none")
    f = FO[m]
    for d in post.NODECAP_DRIVES:
        s.cmd(f"alter {d} acmag = 1")
        s.analyse(f"ac lin 1 {f:g} {f:g}")
        s.cmd(f"write nodecap_m{m}_{d}.raw " + " ".join(f"{p} {n}" for p, n in post.NODE_PAIRS))
        s.cmd("destroy all")
        s.cmd(f"alter {d} acmag = 0")
    c = post.filter_node_caps(s.folder, m) / np.array(post.NODECAP_POLES)
    return float(np.abs(c / c.mean() - 1).max())


def hold(s: Session, m: int, code: int, fo_t: float) -> dict:
    """Mode m at its code: image rejection and node match at the trim point, then
    fo over temperature and supply with the table's offsets and without them."""
    ref = s.set_state(trim.TRIM_VDD, trim.TRIM_TEMP, "trim_point")
    r_ref = float(post._vec(ref, "rlone")[-1])
    _, _, irr = image_rejection(s, m, code, fo_t)
    nm = node_match(s, m, code)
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


def run_corner(env: dict, design_table: bool = False) -> tuple[list[str], dict]:
    """The search at the trim point, the choice, then the codes held; a session a
    mode in each phase, three at once."""
    codes, cand, tp, iters = search_codes(env, trim.TRIM_VDD, trim.TRIM_TEMP, ends=True)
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
            res = dict(zip(MODES, ex.map(lambda m: in_session(
                env, f"table_mode{m}", lambda s: design(s, m, codes[m], fo_t[m])), MODES)))
            rows = {m: r[0] for m, r in res.items()}
            iters.update({f"table_mode{m}": r[1] for m, r in res.items()})
            return lines + [f"table {t}: ({', '.join(str(rows[m][t]) for m in MODES)})" for t in TEMPS] \
                + [op_iterations_line(iters)], out
        res = dict(zip(MODES, ex.map(lambda m: in_session(
            env, f"hold_mode{m}", lambda s: hold(s, m, codes[m], fo_t[m])), MODES)))
    held = {m: r[0] for m, r in res.items()}
    iters.update({f"hold_mode{m}": r[1] for m, r in res.items()})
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
    lines.append(op_iterations_line(iters))
    out["op_iterations"] = iters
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
        env = run_env()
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
