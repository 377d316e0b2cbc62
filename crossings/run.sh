#!/usr/bin/env bash
# Crossing runs outside the sign-off corners
set -uo pipefail
cd "$(dirname "$0")/.."

corners="ss_cold ff_hot_low ss_cold_passive_fast ff_hot_passive_slow"
benches="${BENCHES:-comparator bias follower injection rise loop startup hits recovery config}"
jobs="${JOBS:-4}"
out=build/crossings
mkdir -p "$out"

# run every bench at every crossing, a few at a time
for corner in $corners; do
  for bench in $benches; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -n 2 sh -c '
  echo "crossings: $0 at $1"
  signoff sim crossings/pixel.toml "$0" --corner "$1" --out "build/crossings/$0.$1" > "build/crossings/$0.$1.log" 2>&1
  echo "crossings: $0 at $1 exited $?"
'

# collect the figure lines
for corner in $corners; do
  for bench in $benches; do
    log="$out/$bench.$corner.log"
    line=$(grep -E "^$bench $corner[ :]" "$log" || true)
    if [ -z "$line" ]; then
      echo "$bench $corner: no figures, see $log"
    else
      echo "$line"
    fi
  done
done | tee "$out/results.txt"
grep -q "no figures" "$out/results.txt" && exit 1
exit 0
