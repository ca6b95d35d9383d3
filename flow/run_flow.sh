#!/usr/bin/env bash
# Runs forcel_ctrl through the stock OpenROAD-flow-scripts flow on sky130hd
# (flow/config.mk, flow/constraint.sdc), reads its figures (flow/flow_report.py),
# writes its gate netlist as SPICE of kit cells (flow/netlist_to_spice.py) and
# compares that with the committed spice/forcel_ctrl.spice.
#
# Usage: flow/run_flow.sh [--write] [WORKDIR]    (from any folder; default
#        WORKDIR is build/flow under the project's root)
#   --write   copy the generated netlist over spice/forcel_ctrl.spice
#
# Prints, only when every step ran and every figure was read:
#   flow_wall_s, the figures of flow/flow_report.py, and
#   spice_stale = 0|1      the committed spice/forcel_ctrl.spice differs from
#                          what the generator writes from this run's 6_final.v
#   netlist_differs = 0|1  (under signoff only) the forcel_ctrl subcircuit in
#                          $SIGNOFF_NETLIST, the one signoff simulates, differs
#                          from the generated one (comments and spacing aside)
# Exits non-zero with no figure if a tool is missing or any step fails.
set -u -o pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
die() { echo "run_flow: $*" >&2; exit 1; }

write=0
if [ "${1:-}" = "--write" ]; then write=1; shift; fi
work=${1:-$root/build/flow}
mkdir -p "$work" || die "cannot make $work"
work=$(cd "$work" && pwd)

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME is not the flow (no \$FLOW_HOME/Makefile)"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || die "PDK_ROOT has no sky130_fd_sc_hd"
for t in make yosys openroad klayout python3 cmp; do
  command -v "$t" >/dev/null || die "$t not found"
done

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long
export TERM=xterm
tmp=$(mktemp -d /tmp/fcf.XXXXXX) || die "no temporary folder"
trap 'rm -rf "$tmp"' EXIT
export TMPDIR=$tmp

# a fresh work folder for the flow each run: no stage is reused
orfs=$work/orfs
rm -rf "$orfs"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
  NUM_CORES=2 >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; die "the flow failed (log: $work/flow.log)"; }
wall=$(( $(date +%s) - start ))

figs=$(python3 "$root/flow/flow_report.py" "$orfs") || die "the flow's reports were not read"

gen=$work/forcel_ctrl.spice
python3 "$root/flow/netlist_to_spice.py" "$orfs" "$gen" || die "the netlist was not converted"
committed=$root/spice/forcel_ctrl.spice
[ -f "$committed" ] || die "no $committed"
if [ $write = 1 ]; then
  cp "$gen" "$committed" || die "cannot write $committed"
  echo "run_flow: wrote $committed" >&2
fi
if cmp -s "$gen" "$committed"; then stale=0; else stale=1; diff "$committed" "$gen" >&2; fi

differs=""
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
  differs=$(python3 - "$SIGNOFF_NETLIST" "$gen" <<'EOF'
import re, sys
def subckt(path):
    lines, inside = [], False
    for line in open(path):
        w = line.split("*", 1)[0].split()          # comments and spacing aside
        if not w:
            continue
        if w[0].lower() == ".subckt" and w[1] == "forcel_ctrl":
            inside = True
        if inside and w[0].startswith("+") and lines:     # continuation lines joined
            lines[-1] += " " + " ".join([w[0][1:]] + w[1:] if w[0] != "+" else w[1:])
        elif inside:
            lines.append(" ".join(w))
            if w[0].lower() == ".ends":
                return lines
    sys.exit(f"run_flow: no complete .subckt forcel_ctrl in {path}")
a, b = subckt(sys.argv[1]), subckt(sys.argv[2])
print(0 if a == b else 1)
EOF
) || die "the netlist under sign-off was not read"
fi

echo "flow_wall_s = $wall"
echo "$figs"
echo "spice_stale = $stale"
[ -z "$differs" ] || echo "netlist_differs = $differs"
