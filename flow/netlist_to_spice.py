#!/usr/bin/env python3
"""Write the flow's gate netlist of forcel_ctrl as SPICE of kit cells.

Reads the OpenROAD flow's 6_final.v (structural Verilog of sky130_fd_sc_hd
cells) and writes

    .subckt forcel_ctrl S1 S2 TRIM0 .. TRIM5 EN_B EN_BB EN_C EN_CB
    + TA0 .. TA5 TAB0 .. TAB5 TB0 .. TB5 TBB0 .. TBB5 TC0 .. TC5 TCB0 .. TCB5 VDD VSS
    xNAME pins... sky130_fd_sc_hd__CELL
    .ends forcel_ctrl

with bus bits named without brackets (TRIM[0] -> TRIM0), each instance's pins in the order of the kit's own SPICE subcircuit
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice) and
the supplies tied as the flow's grid ties them: VGND and VNB to VSS, VPWR and
VPB to VDD. Physical-only cells are dropped: tap cells, fill cells and decap
cells (supply pins only; the flow's fill list holds no decaps, so none are
placed in this flow). Antenna diodes, if the router adds any, are kept: they
load their nets.

The header names the script and the flow's sources (with their SHA-256), and
nothing that changes from run to run of the same sources (no dates, no
paths), so that a rerun can be compared with the committed file.

Usage: netlist_to_spice.py FLOW_WORK_HOME OUT.spice
"""
import hashlib
import os
import re
import sys
from collections import Counter

SUBCKT = "forcel_ctrl"
BUSES = ["TA", "TAB", "TB", "TBB", "TC", "TCB"]
# Verilog port bit -> SPICE port, in the subcircuit's order (then VDD VSS)
PORT_BITS = ([("S1", "S1"), ("S2", "S2")] + [(f"TRIM[{k}]", f"TRIM{k}") for k in range(6)]
             + [(p, p) for p in ("EN_B", "EN_BB", "EN_C", "EN_CB")]
             + [(f"{b}[{k}]", f"{b}{k}") for b in BUSES for k in range(6)])
PORTS = [sp for _, sp in PORT_BITS]
SPICE_PORT = dict(PORT_BITS)
SUPPLY = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
PHYSICAL_ONLY = re.compile(r"^sky130_fd_sc_hd__(tapvpwrvgnd_\d+|tap_\d+|fill_\d+|decap_\d+)$")
# the kit's output pin names, for the comments only
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ["rtl/forcel_ctrl.sv", "flow/config.mk", "flow/constraint.sdc", "flow/corner_slack.tcl"]


class NetlistError(Exception):
    pass


def kit_pins(path):
    """Pin order of every subcircuit in the kit's SPICE library."""
    pins = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                words += lines[j][1:].split()
                j += 1
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
            i = j
        else:
            i += 1
    if not pins:
        raise NetlistError(f"no .subckt in {path}")
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


IDENT = r"(?:\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*(?:\s*\[\d+\])?)"


def ident(tok):
    tok = tok.strip()
    if tok.startswith("\\"):
        return tok[1:]
    return re.sub(r"\s+", "", tok)


def parse_verilog(path, top):
    """Ports, nets, instances [(cell, name, {pin: net})] and assigns of module top."""
    text = strip_comments(open(path).read())
    m = re.search(r"\bmodule\s+" + re.escape(top) + r"\b(.*?)\bendmodule\b", text, flags=re.S)
    if not m:
        raise NetlistError(f"no module {top} in {path}")
    body = m.group(1)
    # split into statements at ';' (escaped identifiers end at white space)
    stmts = [s.strip() for s in body.split(";") if s.strip()]
    header, stmts = stmts[0], stmts[1:]
    ports, instances, assigns = {}, [], []
    for s in stmts:
        kw = s.split(None, 1)[0]
        if kw in ("input", "output", "inout"):
            rest = s.split(None, 1)[1]
            bm = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)", rest, flags=re.S)
            for name in (bm.group(3) if bm else rest).split(","):
                if bm:
                    hi, lo = int(bm.group(1)), int(bm.group(2))
                    for k in range(min(hi, lo), max(hi, lo) + 1):
                        ports[f"{ident(name)}[{k}]"] = kw
                else:
                    ports[ident(name)] = kw
        elif kw == "wire":
            pass  # nets are named by the connections
        elif kw == "assign":
            am = re.fullmatch(r"assign\s+(" + IDENT + r")\s*=\s*(" + IDENT + r")\s*", s + " ", flags=re.S)
            if not am:
                raise NetlistError(f"assign not handled (only net = net): {s}")
            assigns.append((ident(am.group(1)), ident(am.group(2))))
        else:
            im = re.fullmatch(r"(" + IDENT + r")\s*(" + IDENT + r")\s*\((.*)\)", s, flags=re.S)
            if not im:
                raise NetlistError(f"statement not understood: {s[:80]}")
            cell, name, conns = ident(im.group(1)), ident(im.group(2)), im.group(3)
            pins = {}
            for pm in re.finditer(r"\.(" + IDENT + r")\s*\(\s*(" + IDENT + r"|[^)]*?)\s*\)", conns):
                net = pm.group(2).strip()
                if re.fullmatch(r"\d+'[bh][01xzXZ]+", net):
                    raise NetlistError(f"{name}: constant {net} on pin {pm.group(1)}: needs a tie cell")
                pins[ident(pm.group(1))] = ident(net) if net else None
            if conns.count(".") != len(pins):
                raise NetlistError(f"{name}: connections not understood: {conns}")
            instances.append((cell, name, pins))
    if sorted(ports) != sorted(SPICE_PORT):
        raise NetlistError(f"ports {sorted(ports)} are not {sorted(SPICE_PORT)}")
    return ports, instances, assigns


def spice_name(name, used):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    out, k = base, 1
    while out.lower() in used:
        out, k = f"{base}_{k}", k + 1
    used.add(out.lower())
    return out


def convert(work, out_path):
    verilog = os.path.join(work, "results", "sky130hd", SUBCKT, "base", "6_final.v")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    pins_of = kit_pins(kit)
    ports, instances, assigns = parse_verilog(verilog, SUBCKT)

    # nets joined by assign statements: one name, a port's where there is one
    alias = {}

    def find(n):
        while n in alias:
            n = alias[n]
        return n
    for a, b in assigns:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra in ports and rb in ports:
            raise NetlistError(f"assign joins two ports {a} and {b}: not a plain subcircuit")
        if rb in ports:
            alias[ra] = rb
        else:
            alias[rb] = ra

    used = {p.lower() for p in PORTS} | {"vdd", "vss"}
    net_names = dict(SPICE_PORT)
    dropped, kept = Counter(), Counter()
    lines = []
    inst_used = set()
    for cell, name, pins in instances:
        if PHYSICAL_ONLY.match(cell):
            dropped[cell] += 1
            continue
        if cell not in pins_of:
            raise NetlistError(f"{name}: cell {cell} is not in the kit's SPICE library")
        order = pins_of[cell]
        nodes, outs = [], []
        for pin in order:
            if pin in SUPPLY:
                if pin in pins and pins[pin] is not None:
                    raise NetlistError(f"{name}: supply pin {pin} is wired in the netlist")
                nodes.append(SUPPLY[pin])
                continue
            if pin not in pins or pins[pin] is None:
                if pin in OUTPUT_PINS:
                    net = spice_name(f"nc_{name}_{pin}", used)  # an unused output
                    nodes.append(net)
                    continue
                raise NetlistError(f"{name} ({cell}): input pin {pin} is not connected")
            net = find(pins[pin])
            if net not in net_names:
                net_names[net] = spice_name(net, used)
            nodes.append(net_names[net])
            if pin in OUTPUT_PINS:
                outs.append(net_names[net])
        extra = set(pins) - set(order)
        if extra:
            raise NetlistError(f"{name} ({cell}): pins {sorted(extra)} are not in the kit's subcircuit")
        kept[cell] += 1
        short = cell.replace("sky130_fd_sc_hd__", "")
        drives = ", ".join(o for o in outs)
        lines.append(f"* {name}: {short}, drives {drives}" if outs else f"* {name}: {short}")
        lines.append(f"x{spice_name(name, inst_used)} {' '.join(nodes)} {cell}")

    if not kept:
        raise NetlistError(f"no logic cell in {verilog}")
    # every port must reach a cell pin
    reached = {n for ln in lines if not ln.startswith("*") for n in ln.split()[1:-1]}
    for p in PORTS:
        if p not in reached:
            raise NetlistError(f"port {p} reaches no cell")

    digests = []
    for s in SOURCES:
        with open(os.path.join(ROOT, s), "rb") as f:
            digests.append(f"*   {s}  sha256 {hashlib.sha256(f.read()).hexdigest()[:16]}")
    cells = ", ".join(f"{n} {c.replace('sky130_fd_sc_hd__', '')}" for c, n in sorted(kept.items()))
    drop = ", ".join(f"{n} {c.replace('sky130_fd_sc_hd__', '')}" for c, n in sorted(dropped.items())) or "none"
    ports = [PORTS[:8], PORTS[8:12], PORTS[12:24], PORTS[24:36], PORTS[36:48] + ["VDD", "VSS"]]
    head = [
        f"* {SUBCKT}: Forcel's mode and trim decode, the gate netlist of its OpenROAD flow",
        "* GENERATED FILE, do not edit: written by flow/netlist_to_spice.py (make ctrl CTRL_WRITE=1)",
        "* from the flow's 6_final.v, on these sources:",
        *digests,
        f"* logic cells: {sum(kept.values())} ({cells}); physical-only dropped: {drop}",
        "",
        f".subckt {SUBCKT} {' '.join(ports[0])}",
        *(f"+ {' '.join(p)}" for p in ports[1:]),
        *lines,
        f".ends {SUBCKT}",
    ]
    with open(out_path, "w") as f:
        f.write("\n".join(head) + "\n")
    return sum(kept.values()), dropped


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        n, dropped = convert(argv[1], argv[2])
    except (NetlistError, OSError) as e:
        print(f"netlist_to_spice: {e}", file=sys.stderr)
        return 1
    print(f"netlist_to_spice: {argv[2]}: {n} logic cells, {sum(dropped.values())} physical-only cells dropped",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
