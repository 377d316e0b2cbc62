#!/usr/bin/env bash
# Pixel logic flow
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
logic=$root/build/logic
update=0

fail() {
  echo "flow: $*" >&2
  exit 1
}

# work in the sign-off's run folder, else in build/flow
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work" || fail "cannot create $work"
work=$(cd "$work" && pwd)
[ -n "$work" ] && [ "$work" != / ] || fail "no work folder"

# Let --update (make flow) replace the netlist of the transistor benches,
# which every other run compares with its own.
case "${1:-}" in
  "") ;;
  --update) update=1 ;;
  *) fail "unknown argument $1" ;;
esac

# check the tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make openroad yosys python3; do
  command -v $tool > /dev/null || fail "$tool is not on PATH"
done
if [ $update -eq 0 ] && [ ! -f "$logic/pixel_logic.v" ]; then
  fail "no $logic/pixel_logic.v to compare with (run make flow)"
fi

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/pixel_logic/base
logs=$work/logs/ihp-sg13g2/pixel_logic/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# run the flow afresh
echo "flow: ORFS in $work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
start=$(date +%s)
"${orfs[@]}" finish > "$work/orfs.log" 2>&1 || {
  tail -n 40 "$work/orfs.log"
  fail "ORFS failed, see $work/orfs.log"
}
echo "flow: routed in $(( $(date +%s) - start )) s"
for file in 1_2_yosys.v 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "ORFS wrote no $file"
done

# report timing one corner at a time
for corner in slow fast; do
  case $corner in
    slow) libs=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) libs=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  PIXEL_RESULTS=$results PIXEL_CORNER=$corner PIXEL_LIBS=$libs PIXEL_SDC=$root/flow/constraint.sdc \
    openroad -exit -no_init "$root/flow/report.tcl" > "$work/timing_$corner.log" 2>&1 \
    || fail "OpenSTA failed at the $corner corner, see $work/timing_$corner.log"
  echo "flow: $corner corner timed"
done

# collect the figures
python3 "$root/flow/figures.py" "$work" "$logs" || fail "the reports could not be read"

# convert the synthesised netlist
cp "$results/1_2_yosys.v" "$work/pixel_logic.v" || fail "cannot copy the netlist"
python3 "$root/flow/to_spice.py" "$work/pixel_logic.v" \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
  "$work/pixel_logic.spice" || fail "the netlist could not be converted"

# compare with the netlist of the transistor benches, or replace it
if [ $update -eq 1 ]; then
  mkdir -p "$logic" || fail "cannot create $logic"
  cp "$work/pixel_logic.v" "$work/pixel_logic.spice" "$logic/" || fail "cannot copy into $logic"
  echo "flow: netlist copied to build/logic"
else
  [ -f "$logic/pixel_logic.v" ] || fail "no $logic/pixel_logic.v to compare with"
  # Ignore the src attributes, because they hold the checkout's path.
  strip='s/\(\* src = "[^"]*" \*\)//'
  if cmp -s <(sed -E "$strip" "$work/pixel_logic.v") <(sed -E "$strip" "$logic/pixel_logic.v"); then
    echo "netlist_differs = 0"
  else
    echo "netlist_differs = 1"
  fi
fi
