#!/usr/bin/env bash
# Runs tb_forcel_ctrl.sv on forcel_ctrl.sv in Icarus (iverilog -g2012) and in
# Verilator (--binary), each on all 256 codes of S1 S2 TRIM[5:0], and prints
#   codes_checked = N   (codes each simulator checked; both must agree)
#   rtl_failures = N    (codes wrong or unknown against the bench's tables, both simulators)
#   failures = N        (all mismatches)
# With --netlist (under signoff), the same tables are applied to the gate netlist
# that signoff simulates ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) by rtl/gate_check.py,
# all 256 codes as static levels in one DC sweep:
#   netlist_codes_checked = N, netlist_failures = N (outputs wrong or between rails)
# and failures counts those too.
# Usage: rtl/run_tb.sh [--netlist] [WORKDIR]   (default build/rtl under the root)
# Exits non-zero, printing no figure, if a simulator is missing, fails to
# compile or run, or prints no count.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
netlist=0
if [ "${1:-}" = "--netlist" ]; then netlist=1; shift; fi
work=${1:-$root/build/rtl}
mkdir -p "$work" && work=$(cd "$work" && pwd)
src="$root/rtl/forcel_ctrl.sv"
tb="$root/rtl/tb_forcel_ctrl.sv"
die() { echo "run_tb: $*" >&2; exit 1; }

tools="iverilog vvp verilator"
[ $netlist = 0 ] || tools="$tools ngspice python3"
for t in $tools; do
  command -v "$t" >/dev/null || die "$t not found"
done

# Icarus
iverilog -g2012 -Wall -o "$work/tb_icarus.vvp" -s tb_forcel_ctrl "$src" "$tb" \
  >"$work/icarus_build.log" 2>&1 || { cat "$work/icarus_build.log" >&2; die "iverilog failed"; }
vvp -n "$work/tb_icarus.vvp" >"$work/icarus.log" 2>&1 || { cat "$work/icarus.log" >&2; die "vvp failed"; }

# Verilator
verilator --binary -Wall -Wno-DECLFILENAME --timing -j 1 --top-module tb_forcel_ctrl \
  --Mdir "$work/obj_verilator" -o tb_verilator "$src" "$tb" \
  >"$work/verilator_build.log" 2>&1 || { cat "$work/verilator_build.log" >&2; die "verilator failed"; }
"$work/obj_verilator/tb_verilator" >"$work/verilator.log" 2>&1 || { cat "$work/verilator.log" >&2; die "verilated bench failed"; }

# each log must hold exactly one count of each kind, as integers
total_fail=0
codes=""
for sim in icarus verilator; do
  log="$work/$sim.log"
  sed "s/^/$sim: /" "$log" | grep -E ': (ok|FAIL) ' >&2 || true
  n_codes=$(grep -cE '^codes_checked = [0-9]+$' "$log")
  n_fail=$(grep -cE '^failures = [0-9]+$' "$log")
  [ "$n_codes" = 1 ] && [ "$n_fail" = 1 ] || die "$sim printed no single codes_checked and failures line (see $log)"
  c=$(sed -nE 's/^codes_checked = ([0-9]+)$/\1/p' "$log")
  f=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$log")
  [ "$c" -eq 256 ] || die "$sim checked $c codes, not 256"
  [ -z "$codes" ] || [ "$codes" = "$c" ] || die "the simulators checked $codes and $c codes"
  codes=$c
  total_fail=$((total_fail + f))
done
rtl_fail=$total_fail
gate=""
if [ $netlist = 1 ]; then
  [ -n "${SIGNOFF_HEADER:-}" ] && [ -n "${SIGNOFF_NETLIST:-}" ] || die "--netlist needs SIGNOFF_HEADER and SIGNOFF_NETLIST"
  gate=$(python3 "$root/rtl/gate_check.py" "$work/icarus.log" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$work/gate") \
    || die "the gate netlist check failed"
  echo "$gate" | grep -E '^netlist: ' >&2 || true
  gc=$(echo "$gate" | sed -nE 's/^netlist_codes_checked = ([0-9]+)$/\1/p')
  gf=$(echo "$gate" | sed -nE 's/^netlist_failures = ([0-9]+)$/\1/p')
  [ "$gc" = 256 ] && [ -n "$gf" ] || die "the gate netlist check printed no counts"
  total_fail=$((total_fail + gf))
fi
echo "codes_checked = $codes"
echo "rtl_failures = $rtl_fail"
if [ $netlist = 1 ]; then
  echo "netlist_codes_checked = $gc"
  echo "netlist_failures = $gf"
fi
echo "failures = $total_fail"
