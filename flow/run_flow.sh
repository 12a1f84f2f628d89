#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------------------
# run_flow.sh: stock OpenROAD flow and OpenSTA on sram_ctrl
# ---------------------------------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
PROJ=$PWD
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long (as in the Makefile).
export TMPDIR=/tmp TERM=xterm
LIBS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Liberty corner and the timing block latencies that go with it
CORNERS=(ss_n40C_1v40 ss_100C_1v40 ff_n40C_1v95)
declare -A LATENCIES=([ss_n40C_1v40]=slow [ss_100C_1v40]=slow [ff_n40C_1v95]=fast)

fail() { echo "run_flow: $*" >&2; exit 3; }
for tool in make openroad yosys klayout; do command -v $tool >/dev/null || fail "$tool is not on PATH"; done
[[ -f $FLOW_HOME/Makefile ]] || fail "no ORFS at FLOW_HOME=$FLOW_HOME"
for f in rtl/sram_ctrl.sv flow/config.mk flow/sram_ctrl.sdc flow/post_cts.tcl flow/sta.tcl; do
  [[ -f $f ]] || fail "missing $f"
done
for c in "${CORNERS[@]}"; do [[ -f $LIBS/sky130_fd_sc_hd__$c.lib ]] || fail "missing Liberty $c"; done

# Run folder: the argument, else signoff's, else build/flow
out=${1:-${SIGNOFF_DIR:-$PROJ/build/flow}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/orfs"
work=$out/orfs
R=$work/results/sky130hd/sram_ctrl/base
REP=$work/reports/sky130hd/sram_ctrl/base
LOG=$work/logs/sky130hd/sram_ctrl/base

# The whole flow and its DRC, timed (wall and CPU of make and every child).
t0=$(date +%s.%N)
cpu0=$(awk '{print $14+$15+$16+$17}' /proc/$$/stat)
make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJ/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish drc \
  > "$out/flow.log" 2>&1 || { tail -30 "$out/flow.log" >&2; fail "the stock flow failed ($out/flow.log)"; }
t1=$(date +%s.%N)
ticks=$(getconf CLK_TCK)
cpu1=$(awk '{print $14+$15+$16+$17}' /proc/$$/stat)
wall=$(awk -v a="$t0" -v b="$t1" 'BEGIN{printf "%.1f", b-a}')
cpu=$(awk -v a="$cpu0" -v b="$cpu1" -v t="$ticks" 'BEGIN{printf "%.1f", (b-a)/t}')

for f in "$R/6_final.odb" "$R/6_final.spef" "$R/6_final.v" "$REP/6_drc_count.rpt" "$LOG/5_2_route.json"; do
  [[ -s $f ]] || fail "missing or empty $f"
done

# Violations: the detailed router's DRC count and antenna-violating nets (its check_antennas after
# routing and repair) from its metrics, and the KLayout DRC count of the final GDS.
metric() {  # metric NAME: one integer from the routing step's metrics, or fail
  local v
  v=$(python3 -c "import json,sys; print(int(json.load(open(sys.argv[1]))[sys.argv[2]]))" "$LOG/5_2_route.json" "$1") \
    || fail "no metric $1 in $LOG/5_2_route.json"
  echo "$v"
}
drt=$(metric detailedroute__route__drc_errors)
ant=$(metric detailedroute__antenna__violating__nets)
drc=$(tr -d '[:space:]' < "$REP/6_drc_count.rpt")
[[ $drc =~ ^[0-9]+$ ]] || fail "unreadable KLayout DRC count in $REP/6_drc_count.rpt"

# OpenSTA, one session per corner.
setup="" hold="" lines=()
for c in "${CORNERS[@]}"; do
  rpt=$out/sta_$c.rpt
  rm -f "$rpt"
  STA_ODB=$R/6_final.odb STA_SPEF=$R/6_final.spef STA_SDC=$PROJ/flow/sram_ctrl.sdc \
    STA_LIB=$LIBS/sky130_fd_sc_hd__$c.lib STA_OUT=$rpt SRAM_CTRL_CORNER=${LATENCIES[$c]} \
    openroad -no_init -exit flow/sta.tcl > "$out/sta_$c.log" 2>&1 || fail "OpenSTA at $c failed ($out/sta_$c.log)"
  s=$(awk '$1=="setup_slack_ns"{print $2}' "$rpt" 2>/dev/null)
  h=$(awk '$1=="hold_slack_ns"{print $2}' "$rpt" 2>/dev/null)
  u=$(awk '$1=="unconstrained"{print $2}' "$rpt" 2>/dev/null)
  num='^-?[0-9]+(\.[0-9]+)?$'
  [[ $s =~ $num && $h =~ $num && $u =~ ^[0-9]+$ ]] || fail "no slack or endpoint count in $rpt"
  [[ $u == 0 ]] || fail "$u endpoint(s) unconstrained at $c ($rpt): the SDC must cover every latch input"
  lines+=("$c setup_slack_ns $s hold_slack_ns $h")
  setup=$(awk -v a="$setup" -v b="$s" 'BEGIN{print (a=="" || b+0<a+0) ? b : a}')
  hold=$(awk -v a="$hold" -v b="$h" 'BEGIN{print (a=="" || b+0<a+0) ? b : a}')
done

{
  echo "# flow/run_flow.sh on $(date -u +%Y-%m-%dT%H:%MZ): stock flow $FLOW_HOME, sky130hd, NUM_CORES=2"
  echo "flow wall ${wall} s, CPU ${cpu} s (ORFS to the routed design and its KLayout DRC)"
  echo "routing DRC errors $drt, antenna-violating nets $ant, KLayout DRC $drc"
  printf '%s\n' "${lines[@]}"
  echo "cells: $(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' "$R/6_final.v" | sort | uniq -c | awk '{printf "%s x %s, ", $1, $2}')"
} > "$out/summary.txt"
cat "$out/summary.txt" >&2

echo "violations = $((drt + ant + drc))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
