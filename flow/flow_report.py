#!/usr/bin/env python3
"""Read forcel_ctrl's figures from one run of the OpenROAD flow.

Usage: flow_report.py FLOW_WORK_HOME

Prints, as "name = number" lines, only when every one was read:
  setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns,
  hold_slack_fast_ns   worst slack at each corner, from the flow's final
                       timing with its extracted parasitics
                       (reports/.../6_corner_slack.rpt, by flow/corner_slack.tcl)
  setup_slack_ns, hold_slack_ns   the worst of the two corners; each must equal
                       the flow's own final metric (6_report.json) within 1 ps
  derate_setup_ns, derate_hold_ns   what the 5% derate took off the worst
                       setup and hold slack; the final report's SDC
                       (6_1_fill.sdc) must hold -late 1.05 and -early 0.95, and
                       each corner's slack must be lower with it than without
  drc_violations       the detailed router's count (5_2_route.json), equal to
                       the entries of its DRC report (5_route_drc.rpt) and to
                       the last count in its log
  antenna_violations   nets that break the antenna rule after routing
                       (check_antennas: 5_2_route.json, equal to the log's last
                       ANT-0002 line); antenna_violating_pins beside it
  slew_violations, cap_violations   the final report's max slew and max
                       capacitance violations (6_report.json)
  cell_count           logic cells in the gate netlist (6_final.v; no tap, fill
                       or decap cells)
Anything missing, unread or disagreeing is an error exit with no figure.
"""
import json
import os
import re
import sys

DESIGN = "forcel_ctrl"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path, errors="replace") as f:
            return f.read()
    except OSError as e:
        raise ReportError(f"cannot read {path}: {e}")


def metrics(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as e:
        raise ReportError(f"{path}: not JSON: {e}")


def metric(m, key, path):
    if key not in m:
        raise ReportError(f"{path}: no metric {key}")
    v = m[key]
    if not isinstance(v, (int, float)) or isinstance(v, bool):
        raise ReportError(f"{path}: metric {key} = {v!r} is not a number")
    return v


def last_int(text, pattern, path, what):
    found = re.findall(pattern, text)
    if not found:
        raise ReportError(f"{path}: no {what}")
    return int(found[-1])


def figures(work):
    base = os.path.join(DESIGN, "base")
    logs = os.path.join(work, "logs", "sky130hd", base)
    reports = os.path.join(work, "reports", "sky130hd", base)
    out = {}

    # timing at each corner
    p = os.path.join(reports, "6_corner_slack.rpt")
    slack, plain = {}, {}
    for line in read(p).splitlines():
        m = re.fullmatch(r"(corner|underated) (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)", line.strip())
        if not m:
            raise ReportError(f"{p}: line not understood: {line!r}")
        try:
            (slack if m.group(1) == "corner" else plain)[m.group(2)] = (float(m.group(3)), float(m.group(4)))
        except ValueError:
            raise ReportError(f"{p}: not numbers: {line!r}")
    for d in (slack, plain):
        if sorted(d) != sorted(CORNERS):
            raise ReportError(f"{p}: corners {sorted(d)}, not {sorted(CORNERS)}")
    for c in CORNERS:
        for v in slack[c] + plain[c]:
            if v != v or abs(v) > 1e6:
                raise ReportError(f"{p}: corner {c} slack {v} (unconstrained or not timed)")
        for i, what in enumerate(("setup", "hold")):
            if not slack[c][i] < plain[c][i]:
                raise ReportError(f"{p}: corner {c} {what} slack {slack[c][i]} with the derate, "
                                  f"{plain[c][i]} without: the derate did not act")
        out[f"setup_slack_{c}_ns"] = slack[c][0]
        out[f"hold_slack_{c}_ns"] = slack[c][1]
    out["setup_slack_ns"] = min(slack[c][0] for c in CORNERS)
    out["hold_slack_ns"] = min(slack[c][1] for c in CORNERS)
    out["derate_setup_ns"] = min(plain[c][0] for c in CORNERS) - out["setup_slack_ns"]
    out["derate_hold_ns"] = min(plain[c][1] for c in CORNERS) - out["hold_slack_ns"]

    # the derate in the SDC that the final report read
    p = os.path.join(work, "results", "sky130hd", base, "6_1_fill.sdc")
    derate = re.findall(r"^\s*set_timing_derate\s+(.*?)\s*$", read(p), flags=re.M)
    if sorted(" ".join(d.split()) for d in derate) != ["-early 0.9500", "-late 1.0500"]:
        raise ReportError(f"{p}: derate {derate}, not -late 1.05 and -early 0.95 alone")

    p = os.path.join(logs, "6_report.json")
    fin = metrics(p)
    for name, key in (("setup_slack_ns", "finish__timing__setup__ws"),
                      ("hold_slack_ns", "finish__timing__hold__ws")):
        v = metric(fin, key, p)
        if abs(v - out[name]) > 1e-3:
            raise ReportError(f"{p}: {key} = {v} but the corners' worst is {out[name]}")
    out["slew_violations"] = int(metric(fin, "finish__timing__drv__max_slew", p))
    out["cap_violations"] = int(metric(fin, "finish__timing__drv__max_cap", p))
    v = os.path.join(work, "results", "sky130hd", base, "6_final.v")
    masters = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", read(v), flags=re.M)
    logic = [c for c in masters if not re.search(r"__(tapvpwrvgnd|tap|fill|decap)_\d+$", c)]
    if not logic:
        raise ReportError(f"{v}: no logic cell")
    out["cell_count"] = len(logic)

    # detailed routing: DRC
    p = os.path.join(logs, "5_2_route.json")
    route = metrics(p)
    drc = int(metric(route, "detailedroute__route__drc_errors", p))
    rpt = os.path.join(reports, "5_route_drc.rpt")
    entries = len(re.findall(r"^\s*violation type:", read(rpt), flags=re.M))
    log_path = os.path.join(logs, "5_2_route.log")
    log = read(log_path)
    in_log = last_int(log, r"Number of violations = (\d+)", log_path, "violation count")
    if not (drc == entries == in_log):
        raise ReportError(f"DRC counts disagree: metric {drc}, {rpt} {entries}, log {in_log}")
    out["drc_violations"] = drc

    # antennas after routing (check_antennas in the detailed route step)
    nets = int(metric(route, "detailedroute__antenna__violating__nets", p))
    pins = int(metric(route, "detailedroute__antenna__violating__pins", p))
    nets_log = last_int(log, r"ANT-0002\] Found (\d+) net violations", log_path, "ANT-0002 line")
    pins_log = last_int(log, r"ANT-0001\] Found (\d+) pin violations", log_path, "ANT-0001 line")
    if (nets, pins) != (nets_log, pins_log):
        raise ReportError(f"antenna counts disagree: metric {nets} nets {pins} pins, log {nets_log} {pins_log}")
    read(os.path.join(reports, "drt_antennas.log"))  # the check's report exists
    out["antenna_violations"] = nets
    out["antenna_violating_pins"] = pins
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py FLOW_WORK_HOME", file=sys.stderr)
        return 2
    try:
        out = figures(argv[1])
    except ReportError as e:
        print(f"flow_report: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
