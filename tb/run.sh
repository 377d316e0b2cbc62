#!/usr/bin/env bash
# Pixel logic bench
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
cells=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
strict=0

fail() {
  echo "logic: $*" >&2
  exit 1
}

# Let --strict (make logic) exit 1 on any failure. Sign-off runs the bench
# without it, so that its failures stand as a figure.
if [ "${1:-}" = --strict ]; then
  strict=1
  shift
fi

# Take the RTL, or a gate-level netlist given as the argument
# (build/logic/pixel_logic.v) on the kit's Verilog cell models.
if [ $# -gt 0 ]; then
  netlist=$1
  [ -f "$netlist" ] || fail "no netlist $netlist"
  [ -f "$cells/sg13g2_stdcell.v" ] || fail "no kit cell models under $cells"
  sources=("$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")
  flags=(-gspecify)
  echo "logic: gate-level bench on $netlist"
else
  sources=("$root/rtl/pixel_logic.sv")
  flags=()
  echo "logic: RTL bench on rtl/pixel_logic.sv"
fi
command -v iverilog > /dev/null || fail "iverilog is not on PATH"
command -v vvp > /dev/null || fail "vvp is not on PATH"
mkdir -p "$work" || fail "cannot create $work"

# compile
iverilog -g2012 "${flags[@]}" -Wall -Wno-timescale -o "$work/pixel_logic_tb.vvp" \
  -s pixel_logic_tb "$root/tb/pixel_logic_tb.sv" "${sources[@]}" \
  || fail "compilation failed"

# simulate
vvp -n "$work/pixel_logic_tb.vvp" | tee "$work/pixel_logic_tb.log"
status=${PIPESTATUS[0]}
[ "$status" -eq 0 ] || fail "vvp exited with $status"

# report the summary
summary=$(grep -E '^failures = [0-9]+$' "$work/pixel_logic_tb.log" | tail -n 1)
[ -n "$summary" ] || fail "no summary line in $work/pixel_logic_tb.log"
echo "logic: $summary"
if [ $strict -eq 1 ] && [ "$summary" != "failures = 0" ]; then
  fail "the bench failed, see $work/pixel_logic_tb.log"
fi
exit 0
