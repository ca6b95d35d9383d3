#!/usr/bin/env python3
"""Apply the RTL bench's mode table to forcel_ctrl's gate netlist in ngspice.

Usage: gate_check.py BENCH_LOG HEADER NETLIST WORKDIR

BENCH_LOG is the Icarus log of rtl/tb_forcel_ctrl.sv, whose "want" lines give
each code of S1 S2 and the outputs that the architecture's mode table asks
for. HEADER and NETLIST are signoff's ($SIGNOFF_HEADER: models, corner,
.param vdd; $SIGNOFF_NETLIST: forcel_ctrl as SPICE of kit cells). One deck
holds one forcel_ctrl for each code, its inputs held at the code, and reads
every output after 50 ns: a level within 10% of a rail is 0 or 1, anything
between is a failure. Prints "netlist_codes_checked = N" and
"netlist_failures = N"; exits non-zero with no figure if the deck fails or a
level is not read.
"""
import os
import re
import subprocess
import sys

OUTS = ["EN_B", "EN_BB", "EN_C", "EN_CB"]


def wants(log):
    table = {}
    for line in open(log):
        m = re.fullmatch(r"want S1 S2 = ([01]{2}): EN_B EN_BB EN_C EN_CB = ([01]{4})", line.strip())
        if m:
            table[m.group(1)] = dict(zip(OUTS, (int(c) for c in m.group(2))))
    if sorted(table) != ["00", "01", "10", "11"]:
        sys.exit(f"gate_check: {log} gives codes {sorted(table)}, not all four")
    return table


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__.strip().splitlines()[2])
    log, header, netlist, work = argv[1], *(os.path.abspath(a) for a in argv[2:])
    table = wants(log)
    os.makedirs(work, exist_ok=True)
    deck = ["forcel_ctrl gate check: each code of S1 S2 held on its own copy",
            f".include {header}", f".include {netlist}", "VDD VDD 0 {vdd}"]
    meas, names = [], []
    for code in sorted(table):
        s1, s2 = code
        deck.append(f"VS1_{code} S1_{code} 0 {'{vdd}' if s1 == '1' else 0}")
        deck.append(f"VS2_{code} S2_{code} 0 {'{vdd}' if s2 == '1' else 0}")
        deck.append(f"X{code} S1_{code} S2_{code} " + " ".join(f"{o}_{code}" for o in OUTS)
                    + " VDD 0 forcel_ctrl")
        for o in OUTS:
            n = f"l_{code}_{o.lower()}"
            names.append((code, o, n))
            meas.append(f"meas tran {n} find v({o.lower()}_{code}) at=50n")
    deck += [".control", "set num_threads=1", "tran 0.1n 50n",
             "meas tran l_vdd find v(vdd) at=50n", *meas,
             "print l_vdd " + " ".join(n for _, _, n in names), ".endc", ".end"]
    path = os.path.join(work, "gate_check.sp")
    with open(path, "w") as f:
        f.write("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "gate_check.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        sys.exit(f"gate_check: ngspice exit {r.returncode} (see {work}/gate_check.log)")
    vals = {}
    for line in r.stdout.splitlines():
        m = re.fullmatch(r"\s*(l_\w+)\s*=\s*(\S+)\s*", line)
        if m:
            try:
                vals[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    missing = [n for n in ["l_vdd"] + [n for _, _, n in names] if n not in vals]
    if missing:
        sys.exit(f"gate_check: not read: {' '.join(missing)} (see {work}/gate_check.log)")
    vdd = vals["l_vdd"]
    if not 1.0 < vdd < 2.5:
        sys.exit(f"gate_check: VDD read as {vdd} V")
    failures = 0
    for code in sorted(table):
        got = []
        for o in OUTS:
            v = vals[f"l_{code}_{o.lower()}"]
            level = 1 if v >= 0.9 * vdd else 0 if v <= 0.1 * vdd else None
            got.append("X" if level is None else str(level))
            if level != table[code][o]:
                failures += 1
        want = "".join(str(table[code][o]) for o in OUTS)
        ok = "ok  " if "".join(got) == want else "FAIL"
        print(f"netlist: {ok} S1 S2 = {code}: EN_B EN_BB EN_C EN_CB = {''.join(got)}, want {want}")
    print(f"netlist_codes_checked = {len(table)}")
    print(f"netlist_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
