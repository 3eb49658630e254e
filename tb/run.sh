#!/bin/sh
# tatsi_vccsel's logic bench (signoff bench "logic"), from the project's root:
#   sh tb/run.sh [RTL] [FOLDER]          rtl/tatsi_vccsel.sv, and $SIGNOFF_DIR or build/logic
#   sh tb/run.sh -g NETLIST FOLDER       a netlist of kit cells (the flow's), figures gate_*
# The RTL must pass Verilator's lint (-Wall); the Icarus bench must reach its end and print each
# figure once. A tool that fails, or a bench cut short, exits non-zero.
set -u
gates=0
if [ "${1:-}" = "-g" ]; then
  gates=1
  shift
  [ $# -eq 2 ] || { echo "usage: tb/run.sh -g NETLIST FOLDER" >&2; exit 2; }
fi
rtl=${1:-rtl/tatsi_vccsel.sv}
out=${2:-${SIGNOFF_DIR:-build/logic}}
mkdir -p "$out" || exit 1

fail() { echo "logic bench: $*" >&2; exit 1; }

[ -f "$rtl" ] || fail "no design at $rtl"
if [ $gates -eq 1 ]; then
  # kit cells as functional models, one time unit (1 ns) a cell
  models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
  [ -f "$models/sky130_fd_sc_hd.v" ] || fail "no kit cell models in $models"
  src="-DFUNCTIONAL -DUNIT_DELAY=#1 $rtl $models/primitives.v $models/sky130_fd_sc_hd.v"
  prefix=gate_
else
  verilator --lint-only -Wall "$rtl" >"$out/lint.log" 2>&1 || { cat "$out/lint.log" >&2; fail "verilator lint failed"; }
  src=$rtl
  prefix=
fi
# shellcheck disable=SC2086
iverilog -g2012 -o "$out/tatsi_vccsel_tb.vvp" tb/tatsi_vccsel_tb.sv $src >"$out/iverilog.log" 2>&1 \
  || { grep -v "warning:" "$out/iverilog.log" | head -20 >&2; fail "iverilog failed"; }
vvp -n "$out/tatsi_vccsel_tb.vvp" >"$out/tb.log" 2>&1 || { tail -20 "$out/tb.log" >&2; fail "vvp failed"; }

# the bench's own lines: its end, and each figure exactly once as a whole number
grep -qx "logic bench done" "$out/tb.log" || { tail -20 "$out/tb.log" >&2; fail "bench did not reach its end"; }
for f in failures unknown_outputs; do
  n=$(grep -c "^$f = " "$out/tb.log")
  [ "$n" -eq 1 ] || fail "$f printed $n times"
  grep -Eqx "$f = [0-9]+" "$out/tb.log" || fail "$f not a whole number"
done
grep -E "^(mismatch|unknown|model|block|bubbled) " "$out/tb.log" | head -20 >&2
grep -E "^logic: " "$out/tb.log"
grep -E "^(failures|unknown_outputs) = " "$out/tb.log" | sed "s/^/$prefix/"
