#!/bin/sh
# Generates the figures of reports/refactor-identity.md: CI's two corners are characterised
# again from the cache of an earlier revision's CI run, once at that revision and once at the
# current one, and the libraries, effort files and printed lines of the current revision are
# compared with the earlier run's outputs and the earlier revision's lines. The cell lists
# and the batch are read from .ci/run, so the run is the one that CI makes.
# usage: reports/refactor-identity.sh EARLIER_BUILD EARLIER_REVISION SCRATCH
set -eu
earlier=$1
revision=$2
scratch=$3
project=$(cd "$(dirname "$0")/.." && pwd)
rm -rf "$scratch"
mkdir -p "$scratch"

# one clone per revision, each with its own copy of the earlier cache
characterise() {
    git clone -q "$project" "$scratch/$1"
    git -C "$scratch/$1" checkout -q "$2"
    mkdir -p "$scratch/$1/build"
    cp -a "$earlier/cache" "$scratch/$1/build/cache"
    cd "$scratch/$1"
    anchor=$(sed -n 's/^anchor=//p' .ci/run)
    sample=$(sed -n 's/^sample=//p' .ci/run)
    [ -n "$anchor" ] && [ -n "$sample" ] || { echo "no cell lists in $1's .ci/run"; exit 1; }
    status=0
    ./bin/whet batch "anchor tt_025C_1v80 -cells $anchor" "characterise sf_025C_1v80 -cells $sample" > batch.out || status=$?
    echo "$1: whet batch status $status"
    cd - > /dev/null
}
characterise earlier "$revision"
characterise current "$(git -C "$project" rev-parse HEAD)"

# every pass from the cache
cd "$scratch/current"
echo "sessions: $(grep -c '^session ' batch.out)," \
    "with no transient and no model load: $(grep -c ' 0 transients, 0 model loads' batch.out)"
echo "passes: $(sed -n 's/^session .*: \([0-9]*\) passes (\([0-9]*\) from the cache).*/\1 \2/p' batch.out |
    awk '{p += $1; c += $2} END {print p ", from the cache " c}')"
echo "cache entries: $(find build/cache -type f | wc -l) after the run, $(find "$earlier/cache" -type f | wc -l) in the earlier build"

# outputs against the earlier CI run's
for file in anchor/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib lib/plain/sky130_fd_sc_hd__sf_025C_1v80.lib \
        anchor/effort/plain/tt_025C_1v80.json effort/plain/sf_025C_1v80.json; do
    echo "== $file"
    diff "$earlier/$file" "build/$file" || true
done

# printed lines against the earlier revision's, with seconds and the times file's name left out
lines() {
    sed -E 's/[0-9]+\.[0-9]+ s\b/T s/g' "$1" | grep -v '^times in'
}
lines "$scratch/earlier/batch.out" > "$scratch/earlier.lines"
lines batch.out > "$scratch/current.lines"
echo "== printed lines"
diff "$scratch/earlier.lines" "$scratch/current.lines" && echo "the same $(wc -l < batch.out) lines" || true
