#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------------------
# run_logic.sh: Icarus runs of the sram_ctrl benches
# ---------------------------------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# RTL, or a mapped netlist with the kit's cell models (--gates FILE)
SRC=(rtl/sram_ctrl.sv)
if [[ ${1:-} == --gates ]]; then
  [[ -n ${2:-} ]] || { echo "run_logic: --gates needs a netlist" >&2; exit 2; }
  CELLS=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
  SRC=(-DFUNCTIONAL -DUNIT_DELAY=#1 "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v" "$2")
fi
for f in "${SRC[@]}" tb/tb_sram_ctrl.sv tb/tb_reset.sv; do
  [[ $f == -* || -f $f ]] || { echo "run_logic: missing $f" >&2; exit 2; }
done
if [[ -n ${SIGNOFF_DIR:-} ]]; then work=$SIGNOFF_DIR; else work=$(mktemp -d); trap 'rm -rf "$work"' EXIT; fi

# Compile, simulate, print the one figure line
run() {
  local top=$1 figure=$2 out
  iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" "${SRC[@]}" "tb/$top.sv"
  out=$(vvp -n "$work/$top.vvp")
  grep -E "^$figure = [0-9]+$" <<<"$out" || { echo "run_logic: $top printed no '$figure = N'" >&2; exit 3; }
}

run tb_sram_ctrl failures
run tb_reset     unknown_outputs
