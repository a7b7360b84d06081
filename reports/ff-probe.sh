#!/bin/sh
# Generates the runs of reports/ff-probe.md, then its table through reports/ff-probe.tcl.
#   sh reports/ff-probe.sh SCRATCH REVISION ...
# Each revision is checked out as a worktree under SCRATCH and characterises inv_1 and inv_8 at
# ff_n40C_1v95 with an empty HOME on cores 4 and 5, and signoff judges the library with
# reports/ff_n40C_1v95.toml, copied into the worktree because signoff reads paths from there.
set -eu
here=$(cd "$(dirname "$0")/.." && pwd)
scratch=$1
shift
pairs=""
for revision in "$@"; do
    tree=$scratch/wt-$revision
    [ -d "$tree" ] || git -C "$here" worktree add --detach "$tree" "$revision"
    mkdir -p "$tree/reports"
    cp "$here/reports/ff_n40C_1v95.toml" "$tree/reports/"
    (
        cd "$tree"
        HOME=$(mktemp -d) taskset -c 4,5 bin/whet anchor ff_n40C_1v95 -cells inv_1,inv_8 -jobs 2
        HOME=$(mktemp -d) taskset -c 4,5 signoff run reports/ff_n40C_1v95.toml
    ) > "$scratch/ff-$revision.log" 2>&1
    pairs="$pairs $revision=$tree"
done
tclsh "$here/reports/ff-probe.tcl" $pairs
