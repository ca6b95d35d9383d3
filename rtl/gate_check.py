#!/usr/bin/env python3
"""Apply the RTL bench's tables to forcel_ctrl's gate netlist in ngspice.

Usage: gate_check.py BENCH_LOG HEADER NETLIST WORKDIR

BENCH_LOG is the Icarus log of rtl/tb_forcel_ctrl.sv, whose "want" lines give
each code of S1 S2 TRIM[5:0] and its 40 wanted outputs. HEADER and NETLIST are
signoff's ($SIGNOFF_HEADER, $SIGNOFF_NETLIST). One DC sweep steps a single
forcel_ctrl through all 256 codes (each point a static operating point) and
reads every output: within 10% of a rail is 0 or 1, anything between fails.
Prints "netlist_codes_checked = N" and "netlist_failures = N"; exits non-zero
with no figure if the deck fails or a level is not read.
"""
import os
import re
import subprocess
import sys

BUSES = ["TA", "TAB", "TB", "TBB", "TC", "TCB"]
# the bench's output order: scalars, then each bus from bit 5 to bit 0
OUTS = ["EN_B", "EN_BB", "EN_C", "EN_CB"] + [f"{b}{k}" for b in BUSES for k in range(5, -1, -1)]
INS = ["S1", "S2"] + [f"TRIM{k}" for k in range(5, -1, -1)]  # code bits 7 to 0
PORTS = (["S1", "S2"] + [f"TRIM{k}" for k in range(6)] + ["EN_B", "EN_BB", "EN_C", "EN_CB"]
         + [f"{b}{k}" for b in BUSES for k in range(6)])


def wants(log):
    table = {}
    for line in open(log):
        m = re.fullmatch(r"want ([01]{2}) ([01]{6}): ([01]{40})", line.strip())
        if m:
            table[int(m.group(1) + m.group(2), 2)] = [int(c) for c in m.group(3)]
    if sorted(table) != list(range(256)):
        sys.exit(f"gate_check: {log} gives {len(table)} codes, not all 256")
    return table


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__.strip().splitlines()[2])
    log, header, netlist, work = argv[1], *(os.path.abspath(a) for a in argv[2:])
    table = wants(log)
    os.makedirs(work, exist_ok=True)
    data = os.path.join(work, "gate_check.txt")
    if os.path.exists(data):
        os.remove(data)
    deck = ["forcel_ctrl gate check: every code of S1 S2 TRIM as one DC sweep",
            f".include {header}", f".include {netlist}", "VDD VDD 0 {vdd}", "VCODE CODE 0 0"]
    # code bit b at full level; 0.5 keeps floor() off the sweep's rounding
    for b, name in zip(range(7, -1, -1), INS):
        deck.append(f"B{name} {name} 0 V = V(VDD)*(floor((V(CODE)+0.5)/{2**b})"
                    f" - 2*floor((V(CODE)+0.5)/{2**(b + 1)}))")
    deck.append("XDUT " + " ".join(PORTS) + " VDD 0 forcel_ctrl")
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "dc VCODE 0 255 1",
             f"wrdata {data} v(vdd) " + " ".join(f"v({n.lower()})" for n in INS + OUTS),
             ".endc", ".end"]
    path = os.path.join(work, "gate_check.sp")
    with open(path, "w") as f:
        f.write("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "gate_check.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.exists(data):
        sys.exit(f"gate_check: ngspice exit {r.returncode}, no data (see {work}/gate_check.log)")
    rows = [ln.split() for ln in open(data) if ln.strip()]
    names = [n.lower() for n in rows[0]]
    want_names = ["v-sweep", "v(vdd)"] + [f"v({n.lower()})" for n in INS + OUTS]
    if names != want_names or len(rows) != 257:
        sys.exit(f"gate_check: {data}: {len(rows) - 1} points of {names[:3]}..., not 256 of the deck's outputs")
    failures = 0
    for row in rows[1:]:
        vals = [float(x) for x in row]
        code, vdd = int(round(vals[0])), vals[1]
        if not 1.0 < vdd < 2.5:
            sys.exit(f"gate_check: VDD read as {vdd} V at code {code}")
        level = [1 if v >= 0.9 * vdd else 0 if v <= 0.1 * vdd else None for v in vals[2:]]
        ins, outs = level[:8], level[8:]
        if ins != [int(c) for c in format(code, "08b")]:
            sys.exit(f"gate_check: inputs {ins} at code {code}: the sweep did not set the code")
        bad = [n for n, g, w in zip(OUTS, outs, table[code]) if g != w]
        failures += len(bad)
        if bad:
            c = format(code, "08b")
            print(f"netlist: FAIL {c[:2]} {c[2:]}: wrong or between rails: {' '.join(bad)}")
    print(f"netlist_codes_checked = {len(rows) - 1}")
    print(f"netlist_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
