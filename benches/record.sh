#!/usr/bin/env bash
# ==============================================================================
# record.sh  One signoff sim run of a record outside CI, kept beside its log
# ==============================================================================
# usage: benches/record.sh CONFIG BENCH CORNER STEM [more signoff sim arguments]
#
# Writes STEM.log with the wall time at its end and copies the run folder to
# STEM.run, because the next run of the same bench empties it. Exits non-zero
# when the run failed or left no folder.
set -u
if [ $# -lt 4 ]; then
  echo "usage: benches/record.sh CONFIG BENCH CORNER STEM [signoff sim arguments]" >&2
  exit 2
fi
config=$1 bench=$2 corner=$3 stem=$4
shift 4
start=$(date +%s)
signoff sim "$config" "$bench" --corner "$corner" "$@" > "$stem.log" 2>&1
status=$?
echo "wall $(( $(date +%s) - start )) s" >> "$stem.log"
rm -rf "$stem.run"
cp -r "build/signoff/$(basename "$config" .toml).sim.$bench" "$stem.run" || status=1
grep -E "^$bench |^row |wall" "$stem.log" || status=1
exit $status
