#!/usr/bin/env bash
# Run it in a checkout of each commit to be compared, on the same machine and cores, and
# compare the sums.
set -euo pipefail
export LC_ALL=C

if [ $# -ne 2 ]; then
  echo "usage: scripts/speed.sh CORES OUTPUT, for example scripts/speed.sh 6,7 speed.txt" >&2
  exit 2
fi

for tool in cargo taskset awk realpath mktemp; do
  command -v "$tool" >/dev/null || { echo "speed.sh: $tool is not on PATH" >&2; exit 1; }
done

cores=$1
output=$(realpath -m -- "$2")
cd "$(dirname "$0")/.."
cargo build --release --locked

# A build folder of its own, so that every run starts from an empty cache and the shared
# build/cache stays as it is
scratch=$(mktemp -d)
trap 'rm -rf -- "$scratch"' EXIT

# bash's time keyword counts the ngspice processes too, since uxtc waits for each one
TIMEFORMAT='%R %U %S'
: > "$output"
for point in tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80; do
  for cell in a21oi_1 nand3_4; do
    { time taskset -c "$cores" target/release/uxtc characterize --point "$point" --cell "$cell" \
        -j 2 --build "$scratch/build" >> "$output" 2>&3; } 3>&2 2> "$scratch/time"
    wall='' user='' system=''
    read -r wall user system < "$scratch/time" || true
    for value in "$wall" "$user" "$system"; do
      [[ $value =~ ^[0-9]+\.[0-9]+$ ]] || { echo "speed.sh: no timing for $cell at $point" >&2; exit 1; }
    done
    echo "TIME $cell $point wall $wall user $user sys $system" >> "$output"
  done
done

awk '/^TIME/ { wall += $5; cpu += $7 + $9 } END { printf "six cell points: %.1f s wall, %.1f s CPU\n", wall, cpu }' "$output" | tee -a "$output"
