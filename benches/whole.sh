#!/usr/bin/env bash
# usage: benches/whole.sh DECK NAME[:PARAM=VALUE,...] ... -- MEASURE COMMAND
# One folder a run under $SIGNOFF_DIR, one ngspice thread each, side by side; NAME/vout.txt (or
# NAME/impulse.txt) is what the deck writes, and the measure command runs in the project root once
# every run has ended well.
# A deck may also write its own figures to NAME/figures.txt (lines "name = number"): they are
# printed before the measure command's.
set -euo pipefail
deck=$1; shift
runs=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do runs+=("$1"); shift; done
[ "${1:-}" = "--" ] || { echo "whole.sh: no measure command after --" >&2; exit 2; }
shift
root=$PWD
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${PDK_ROOT:?}"

pids=()
for run in "${runs[@]}"; do
  name=${run%%:*}
  dir=$SIGNOFF_DIR/$name
  mkdir -p "$dir"
  {
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for model in psp103 psp103_nqs r3_cmc mosvar; do
      echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    done
  } > "$dir/.spiceinit"
  {
    head -n 1 "$deck"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    # an include under $ROOT is written out in place, since ngspice does not read $ROOT inside it
    tail -n +2 "$deck" | while IFS= read -r line; do
      case "$line" in
        ".include \$ROOT/"*) sed "s|\$ROOT|$root|g" "$root/${line#.include \$ROOT/}" ;;
        *) printf '%s\n' "$line" | sed "s|\$ROOT|$root|g" ;;
      esac
    done
    if [ "$run" != "$name" ]; then
      echo "${run#*:}" | tr ',' '\n' | sed 's/^/.param /'
    fi
    # signoff's --at loose=N, for the tolerance study
    if [ -n "${SIGNOFF_LOOSE:-}" ]; then echo ".param loose=$SIGNOFF_LOOSE"; fi
  } > "$dir/run.sp"
  (cd "$dir" && t0=$(date +%s) && ngspice -b run.sp > run.log 2>&1 && echo "$(( $(date +%s) - t0 ))" > seconds) &
  pids+=($!)
done

status=0
for i in "${!pids[@]}"; do
  name=${runs[$i]%%:*}
  if ! wait "${pids[$i]}"; then
    echo "whole.sh: ngspice failed in $name" >&2; status=1
  elif grep -qiE 'timestep too small|error' "$SIGNOFF_DIR/$name/run.log"; then
    grep -iE 'timestep too small|error' "$SIGNOFF_DIR/$name/run.log" | head -3 >&2; status=1
  elif [ ! -s "$SIGNOFF_DIR/$name/vout.txt" ] && [ ! -s "$SIGNOFF_DIR/$name/impulse.txt" ]; then
    echo "whole.sh: $name wrote no vout.txt or impulse.txt" >&2; status=1
  fi
done
[ $status -eq 0 ] || exit $status
# figures a deck wrote itself (name = number), then the measure command's
for run in "${runs[@]}"; do
  name=${run%%:*}
  echo "whole.sh: $name took $(cat "$SIGNOFF_DIR/$name/seconds") s" >&2
  if [ -f "$SIGNOFF_DIR/$name/figures.txt" ]; then cat "$SIGNOFF_DIR/$name/figures.txt"; fi
done
exec "$@"
