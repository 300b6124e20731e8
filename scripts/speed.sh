#!/usr/bin/env bash
# Times the six 1.80 V cell points of a21oi_1 and nand3_4, one after another with two
# workers each, from an empty build folder. Run it in a checkout of each commit to be
# compared, on the same machine and cores, and compare the sums.
#
#   scripts/speed.sh CORES OUTPUT      for example: scripts/speed.sh 6,7 /tmp/speed.txt
set -euo pipefail
cores=$1
output=$2
cd "$(dirname "$0")/.."
cargo build --release --locked
rm -rf build
: > "$output"
for point in tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80; do
  for cell in a21oi_1 nand3_4; do
    /usr/bin/time -f "TIME $cell $point wall %e user %U sys %S" -a -o "$output" \
      taskset -c "$cores" target/release/uxtc characterize --point "$point" --cell "$cell" -j 2 >> "$output"
  done
done
awk '/^TIME/ { wall += $5; cpu += $7 + $9 } END { printf "six cell points: %.1f s wall, %.1f s CPU\n", wall, cpu }' "$output" | tee -a "$output"
