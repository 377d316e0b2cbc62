#!/usr/bin/env bash
# Crossing runs outside the sign-off corners
set -uo pipefail
cd "$(dirname "$0")/.."

corners="ss_cold ff_hot_low ss_cold_passive_fast ff_hot_passive_slow"
# a bench may carry one parameter after @, as in startup@ramp=100u
benches="${BENCHES:-comparator bias follower injection rise loop startup startup@ramp=10n startup@ramp=100u hits recovery config}"
jobs="${JOBS:-4}"
out=build/crossings
mkdir -p "$out"
rm -f "$out"/*.status

# run every bench at every crossing, a few at a time
for corner in $corners; do
  for bench in $benches; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -n 2 sh -c '
  bench=${0%%@*}
  name=$(echo "$0" | tr "@=" "..")
  set -- "$1"
  [ "$bench" != "$0" ] && set -- "$1" --at "${0#*@}"
  echo "crossings: $name at $1"
  signoff sim crossings/pixel.toml "$bench" --corner "$@" --out "build/crossings/$name.$1" > "build/crossings/$name.$1.log" 2>&1
  status=$?
  echo $status > "build/crossings/$name.$1.status"
  echo "crossings: $name at $1 exited $status"
'

# collect the figure lines
for corner in $corners; do
  for case in $benches; do
    bench=${case%%@*}
    log="$out/$(echo "$case" | tr "@=" "..").$corner.log"
    line=$(grep -m1 -E "^$bench $corner[ :]" "$log" || true)
    if [ -z "$line" ]; then
      echo "$case $corner: no figures, see $log"
    else
      echo "$line"
    fi
  done
done | tee "$out/results.txt"

# fail on a run without figures or one that signoff sim failed
for corner in $corners; do
  for case in $benches; do
    name=$(echo "$case" | tr "@=" "..")
    status=$(cat "$out/$name.$corner.status" 2>/dev/null || echo missing)
    [ "$status" = 0 ] || echo "$case $corner: signoff sim exit $status, see $out/$name.$corner.log"
  done
done > "$out/failed.txt"
cat "$out/failed.txt" >&2
if grep -q "no figures" "$out/results.txt" || [ -s "$out/failed.txt" ]; then
  echo "crossings: some runs failed" >&2
  exit 1
fi
echo "crossings: every run passed"
exit 0
