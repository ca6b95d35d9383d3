"""The VCM loop bench: forcel_bias's VCM regulator opened in the whole filter."""
from __future__ import annotations

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import raw
from .benchrun import BENCHES, BenchError, run_deck, run_env, say

DECK = BENCHES / "vcm_loop.sp"
# the largest capacitance on the VCM pin (the datasheet's VCM row)
CPIN_MAX = 20e-12
LOADS = {"own": 1e-18, "pin": CPIN_MAX}


def open_vcm_loop(netlist: str) -> str:
    """The netlist with forcel_bias's VCM loop broken at XA's gate."""
    m = re.search(r"(?ims)^\.subckt\s+forcel_bias\s.*?^\.ends\b", netlist)
    if not m:
        raise BenchError("the netlist holds no forcel_bias")
    body = m.group(0).splitlines()
    hits = [i for i, ln in enumerate(body) if ln.split()[:1] and ln.split()[0].upper() == "XXA"]
    if len(hits) != 1 or len(body[hits[0]].split()) < 5 or body[hits[0]].split()[2].upper() != "GA":
        raise BenchError("forcel_bias has no single XXA with its gate on GA")
    tok = body[hits[0]].split()
    tok[2] = "GAX"
    body[hits[0]] = " ".join(tok)
    body[-1:-1] = ["* the bench's break: GA | GAX",
                   "VZ GA GAX dc 0 ac 0",
                   "IZ VSS GA dc 0 ac 0"]
    return netlist[:m.start()] + "\n".join(body) + netlist[m.end():]


def loop_gain(v_ga: np.ndarray, v_gax: np.ndarray, i_vz: np.ndarray) -> np.ndarray:
    """T from the two injections: Tv = -V(GA)/V(GAX) with the voltage source,
    Ti from the current through VZ with the current source."""
    tv = -v_ga / v_gax
    ti = (1 - i_vz) / i_vz
    return (tv * ti - 1) / (tv + ti + 2)


def margins(f: np.ndarray, t: np.ndarray) -> dict:
    """Phase margin at the crossing of |T| = 1 with the least of it, its
    frequency, the DC and peak loop gain."""
    db = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    if abs(ph[0]) > 90:
        raise BenchError(f"T is not positive at {f[0]:g} Hz (phase {ph[0]:.1f} deg)")
    k = np.nonzero((db[:-1] >= 0) & (db[1:] < 0) | (db[:-1] < 0) & (db[1:] >= 0))[0]
    if not len(k):
        raise BenchError(f"|T| never crosses 1 (DC {db[0]:.1f} dB)")
    w = db[k] / (db[k] - db[k + 1])
    pm = 180 + ph[k] + (ph[k + 1] - ph[k]) * w
    fx = f[k] * (f[k + 1] / f[k]) ** w
    j = int(np.argmin(pm))
    return {"phase_margin_deg": pm[j], "ugf_mhz": fx[j] / 1e6, "dc_db": db[0], "peak_db": db.max()}


def run_load(env: dict, name: str, cpin: float) -> dict:
    folder = run_deck(DECK, env["dir"] / f"vcm_{name}", env, params={"cpin": cpin},
                      expect=("loop_v.raw", "loop_i.raw"))
    v = raw.read_one(folder / "loop_v.raw")
    i = raw.read_one(folder / "loop_i.raw")
    f = np.real(v.scale)
    if not np.allclose(f, np.real(i.scale)):
        raise BenchError(f"{name}: the two injections' frequencies differ")
    t = loop_gain(v["v(xf.xbias.ga)"], v["v(xf.xbias.gax)"], i["i(v.xf.xbias.vz)"])
    return margins(f, t)


def main() -> int:
    try:
        env = run_env()
        text = open_vcm_loop(env["netlist"].read_text())
        opened = env["dir"] / "netlist_vcm_open.spice"
        opened.write_text(text)
        env = dict(env, netlist=opened)
        with ThreadPoolExecutor(len(LOADS)) as ex:
            res = dict(zip(LOADS, ex.map(lambda kv: run_load(env, *kv), LOADS.items())))
    except (BenchError, raw.RawFileError, OSError, KeyError, ValueError) as e:
        say(f"vcm loop bench: no figure: {type(e).__name__}: {e}")
        return 1
    print(f"pin_cap_pf = {CPIN_MAX * 1e12:g}")
    for name, r in res.items():
        for k, x in r.items():
            print(f"{name}_{k} = {x:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
