#!/usr/bin/env python3
"""Write the flow's gate netlist of forcel_ctrl as SPICE of kit cells.

Reads the OpenROAD flow's 6_final.v (structural Verilog of sky130_fd_sc_hd
cells) and writes

    .subckt forcel_ctrl S1 S2 EN_B EN_BB EN_C EN_CB VDD VSS
    xNAME pins... sky130_fd_sc_hd__CELL
    .ends forcel_ctrl

with each instance's pins in the order of the kit's own SPICE subcircuit
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice) and
the supplies tied as the flow's grid ties them: VGND and VNB to VSS, VPWR and
VPB to VDD. Physical-only cells are dropped: tap cells, fill cells and decap
cells (supply pins only; the flow's fill list holds no decaps, so none are
placed in this flow). Antenna diodes, if the router adds any, are kept: they
load their nets.

The header names the script, the flow's sources (with their SHA-256) and the
tools that ran, read from the flow's logs, and nothing that changes from run
to run of the same sources (no dates, no paths), so that a rerun can be
compared with the committed file.

Usage: netlist_to_spice.py FLOW_WORK_HOME OUT.spice
"""
import hashlib
import os
import re
import sys
from collections import Counter

SUBCKT = "forcel_ctrl"
PORTS = ["S1", "S2", "EN_B", "EN_BB", "EN_C", "EN_CB"]  # then VDD VSS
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


IDENT = r"(?:\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*)"


def ident(tok):
    tok = tok.strip()
    return tok[1:] if tok.startswith("\\") else tok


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
            if "[" in s:
                raise NetlistError(f"bus port not handled: {s}")
            for name in s.split(None, 1)[1].split(","):
                ports[ident(name)] = kw
        elif kw == "wire":
            if "[" in s.split(None, 1)[1].split()[0]:
                raise NetlistError(f"bus wire not handled: {s}")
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
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports {sorted(ports)} are not {sorted(PORTS)}")
    return ports, instances, assigns


def spice_name(name, used):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    out, k = base, 1
    while out.lower() in used:
        out, k = f"{base}_{k}", k + 1
    used.add(out.lower())
    return out


def flow_tools(work):
    """The tools' versions, read from the flow's logs."""
    logs = os.path.join(work, "logs", "sky130hd", SUBCKT, "base")
    tools = []
    for log, pat in (("1_2_yosys.log", r"(Yosys \S+)"), ("6_report.log", r"(OpenROAD \S+)")):
        p = os.path.join(logs, log)
        try:
            m = re.search(pat, open(p, errors="replace").read())
        except OSError as e:
            raise NetlistError(f"cannot read {p}: {e}")
        if not m:
            raise NetlistError(f"no tool version in {p}")
        tools.append(m.group(1))
    tools.append("OpenROAD-flow-scripts ($FLOW_HOME)")
    return tools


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
    net_names = {p: p for p in PORTS}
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
    head = [
        f"* {SUBCKT}: Forcel's mode decode, the gate netlist of its OpenROAD flow as SPICE of kit cells.",
        "* GENERATED FILE, do not edit: written by flow/netlist_to_spice.py (make ctrl, or",
        "* flow/run_flow.sh --write) from the flow's 6_final.v, that is from the stock",
        "* OpenROAD-flow-scripts flow on sky130hd run by flow/run_flow.sh on these sources:",
        *digests,
        "* tools: " + "; ".join(flow_tools(work)),
        "* Decode (rtl/forcel_ctrl.sv): EN_B = S1 | S2, EN_BB = !EN_B, EN_C = S2, EN_CB = !EN_C;",
        "* the unspecified code 01 maps to mode 1. The drivers were sized by the flow's",
        "* resizer for the loads in flow/constraint.sdc (0.8 pF on EN_B and EN_C, 30 fF",
        "* on EN_BB and EN_CB: the banks' switch gates).",
        f"* logic cells: {sum(kept.values())} ({cells}).",
        "* Physical-only cells (tap, fill, decap) are left out: the flow writes 6_final.v",
        f"* without them, and any found there are dropped (found: {drop}); the flow's fill",
        "* list holds no decap, so none is placed. Supplies as the flow's grid ties them:",
        "* VGND, VNB -> VSS; VPWR, VPB -> VDD. Pin order: the kit's SPICE subcircuits.",
        "",
        f".subckt {SUBCKT} {' '.join(PORTS)} VDD VSS",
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
