#!/bin/sh
# Generates the figures of reports/refactor-identity.md: CI's two corners are characterised
# again at the current revision from the cache of an earlier revision's CI run, and the
# libraries and effort files are compared with that run's.
# usage: reports/refactor-identity.sh EARLIER_BUILD SCRATCH
set -eu
earlier=$1
scratch=$2
project=$(cd "$(dirname "$0")/.." && pwd)
rm -rf "$scratch"
git clone -q "$project" "$scratch"
mkdir -p "$scratch/build"
cp -a "$earlier/cache" "$scratch/build/cache"
cd "$scratch"
cells=inv_1,inv_2,inv_4,inv_6,inv_8,nand3_1,nor2_4,a221oi_1
./bin/whet anchor tt_025C_1v80 -cells $cells > anchor.out
./bin/whet characterise sf_025C_1v80 -cells $cells > corner.out
echo "sessions: $(grep -c '^session ' anchor.out corner.out | awk -F: '{s += $2} END {print s}')," \
    "with no transient and no model load: $(grep -c ' 0 transients, 0 model loads' anchor.out corner.out | awk -F: '{s += $2} END {print s}')"
for file in anchor/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib lib/plain/sky130_fd_sc_hd__sf_025C_1v80.lib \
        anchor/effort/plain/tt_025C_1v80.json effort/plain/sf_025C_1v80.json; do
    echo "== $file"
    diff "$earlier/$file" "build/$file" || true
done
