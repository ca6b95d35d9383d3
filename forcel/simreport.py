"""`make sim`: one nominal run a bench (acmode, the ac bench in one mode, and thd in
mode 1) of the whole filter at one corner, and its figures in a short table.

    python3 -m forcel.simreport MODE CORNER [OUT [TRIM]]

It runs `signoff sim` once for the benches, with no mismatch samples and
no supply or temperature grid (the corner's own supply and temperature, given
explicitly), in its own output folder. The benches' post steps write their
figures into OUT/figures (FORCEL_FIGURES), so this report never reads
signoff's own run folders. It exits 0 whenever the figures print.
"""
from __future__ import annotations

import os
import subprocess
import sys
import tomllib
from pathlib import Path

from .post import FO_NOMINAL_HZ

CONFIG = "signoff/forcel.toml"
LIMITS = "signoff/forcel.limits.toml"
# the mode's supply current: acmode's operating point
BENCHES = ("acmode", "thd")
# the untrimmed code (benches/harness.sp)
UNTRIMMED = 29
# nominal fc a mode
FC_NOMINAL_MHZ = {1: 1.5, 2: 2.14, 3: 4.28}


def corners() -> dict[str, dict]:
    with open(LIMITS, "rb") as fh:
        return {c["name"]: c for c in tomllib.load(fh)["corner"]}


def _value(line: str) -> str:
    return line.split("=", 1)[1].strip()


def _figures(path: Path) -> list[str]:
    if not path.is_file():
        raise SystemExit(f"simreport: the bench printed no figures ({path} is missing); "
                         f"see the log above")
    return path.read_text().splitlines()


def netlists(out: Path, log: str) -> str:
    """Which netlist the figures ran on: the 'netlist' column of signoff's
    values.csv ('layout' only when every cell is extracted), and signoff's own
    line naming the cells it simulated from their schematics."""
    kinds = set()
    for csv in out.glob("spec/values.csv"):
        rows = csv.read_text().splitlines()
        if rows and "netlist" in rows[0].split(","):
            col = rows[0].split(",").index("netlist")
            kinds |= {r.split(",")[col] for r in rows[1:] if r}
    said = [ln.split("Not a sign-off.", 1)[1].split("; runs in")[0].strip()
            for ln in log.splitlines() if ln.startswith("Not a sign-off.")]
    if not said:
        return f"{', '.join(sorted(kinds)) or 'not stated'} (values.csv); signoff named no netlists"
    # the drawn cells (a layout key in the configuration) that signoff did not
    # name among the schematics ran on their extraction
    with open(CONFIG, "rb") as fh:
        drawn = [c["name"] for c in tomllib.load(fh).get("cell", []) if c.get("layout")]
    schematic = said[-1].split("Schematic of", 1)[1] if "Schematic of" in said[-1] else ""
    extracted = [c for c in drawn if c not in schematic.replace(",", " ").split()]
    return (f"{', '.join(sorted(kinds)) or 'not stated'} (values.csv); signoff: {said[-1]}"
            + (f"; extracted (C-only, from the layout): {', '.join(extracted)}" if extracted else ""))


def main(argv: list[str]) -> int:
    if len(argv) not in (3, 4, 5):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    mode, corner = argv[1], argv[2]
    out = Path(argv[3] if len(argv) >= 4 else "build/sim")
    trim = argv[4] if len(argv) == 5 else str(UNTRIMMED)
    table = corners()
    if mode not in ("1", "2", "3"):
        print(f"make sim: MODE must be 1, 2 or 3 (got '{mode}')", file=sys.stderr)
        return 2
    if corner not in table:
        print(f"make sim: CORNER must be one of {', '.join(table)} (got '{corner}')", file=sys.stderr)
        return 2
    if not (trim.isdigit() and 0 <= int(trim) <= 63):
        print(f"make sim: TRIM must be a code from 0 to 63 (got '{trim}')", file=sys.stderr)
        return 2
    c = table[corner]
    vdd, temp = c["vdd"], c["temp"]
    fig = out / "figures"
    for f in fig.glob("*.txt"):
        f.unlink()
    benches = BENCHES if mode == "1" else BENCHES[:1]
    cmd = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0",
           "--at", f"vdd={vdd}", "--at", f"temp={temp}",
           "--at", f"trim={int(trim)}", "--at", f"mode={mode}", "-j", str(len(benches)), "--out", str(out)]
    env = dict(os.environ, FORCEL_FIGURES=str(fig.resolve()))
    run = subprocess.run(cmd, env=env, capture_output=True, text=True)
    (out / "sim.log").write_text(run.stdout + run.stderr)
    m = int(mode)
    try:
        ac = _figures(fig / "acmode.txt")
        thd = _figures(fig / "thd.txt") if "thd" in benches else []
    except SystemExit as e:
        print(run.stdout + run.stderr)
        print(e)
        return 1
    i = ac.index(f"mode {m}:")
    fo, fc, irr = (_value(x) for x in ac[i + 1:i + 4])
    idd = next(_value(x) for x in ac if x.startswith("op_idd_ma"))
    thd_iq = [_value(x) for x in thd if x.startswith("thd_dbc")]
    print(f"Forcel, mode {m}, corner {corner}: {c.get('process', '?')} process, "
          f"VDD {vdd} V, {temp} C; trim code {int(trim)}"
          + (" (untrimmed)" if int(trim) == UNTRIMMED else f" (untrimmed {UNTRIMMED})") + "; nominal, no mismatch")
    print(f"netlist: {netlists(out, run.stdout + run.stderr)}")
    print(f"  {'figure':34s} {'value':>18s}   specification")
    rows = [
        ("fo", f"{fo} MHz", f"{FO_NOMINAL_HZ[m] / 1e6:g} MHz nominal; ratios and drift bound it"),
        ("fc", f"{fc} MHz", f"{FC_NOMINAL_MHZ[m]} MHz nominal"),
        ("image rejection at -fo", f"{irr} dB", ">= 18 dB"),
        ("THD, 100 mV peak at 1.75 MHz, I/Q" if m == 1 else "THD (mode 1 only)",
         f"{thd_iq[0]} / {thd_iq[1]} dBc" if m == 1 else "see MODE=1",
         "<= -34 dBc" if m == 1 else ""),
        ("supply current (operating point)", f"{idd} mA", "<= 2 mA (tt, 1.8 V)"),
    ]
    for name, val, spec in rows:
        print(f"  {name:34s} {val:>18s}   {spec}")
    print("  " + next((x for x in ac if x.startswith(f"operating point (mode {m})")), ac[0]))
    print("  " + next((x for x in ac if x.startswith("operating points:")), ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
