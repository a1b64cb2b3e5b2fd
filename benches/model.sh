#!/usr/bin/env bash
set -euo pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
dir=$SIGNOFF_DIR

# --at transistors=0 leaves out the whole-circuit impulse, and with it peak_err_db
transistors=${SIGNOFF_TRANSISTORS:-1}
transistors=${transistors%%.*}   # signoff passes --at values as 0.0

# Path retention: 8 of A's active clocks after the step, an even count because the loss alternates
# with the read sign c. A line through ln D over 8 clocks read mu 11 % under the line over 30 at
# tt, as the loss still grows over the first 30 clocks, and 18 % under with 2 clocks. So 8 clocks
# (about 0.9 dB of peak gain) at about 10 minutes of CPU a run at tt
# (doc/notes/model-path-retention.md).
steps=8
# the impulse's own level, both signs, and the baseline; the path bench's own row has +-0.05 V too
levels="0.2 -0.2 0"
period=5e-6
lead=0.2e-6
first=5
count=200   # the model's own record, read over as many clocks as the transistors' states

# WHOLE-CIRCUIT IMPULSE
# the impulse bench's deck over 207 clocks, read as that bench reads it (review V17: a 64-clock
# record can't fix 1 - r^2 to the 12 % that 1 dB allows)
if [ "$transistors" != 0 ]; then
  mkdir -p "$dir/impulse"
  SIGNOFF_DIR=$dir/impulse setsid -w benches/whole.sh benches/impulse.sp record -- \
    python3 model/measure.py states --record "$dir/impulse/record/impulse.txt" --period $period \
    --first-edge 37.505e-6 --lead $lead --pulse 0.2 --clocks 207 \
    > "$dir/impulse/figures.log" 2> "$dir/impulse/whole.log" &
  impulse=$!
  # its own process group, stopped with this script if a block run fails
  trap 'kill -- -$impulse 2> /dev/null || true' EXIT
  slots=1
else
  echo "model.sh: transistors=0: the whole-circuit impulse is not run, so no peak_err_db" >&2
  slots=3
fi

# BLOCK RUNS
# each through whole.sh in its own folder, one ngspice thread, at most three threads in all
mkdir -p "$dir/blocks"
{
  echo "benches/ota_noise.sp noise"
  for u in $levels; do echo "benches/path_retention.sp u$u:u=$u,steps=$steps"; done
} | SIGNOFF_DIR=$dir/blocks xargs -P $slots -L 1 sh -c 'benches/whole.sh "$0" "$1" -- true > /dev/null 2>> "$SIGNOFF_DIR/whole.log"' \
  || { cat "$dir/blocks/whole.log" >&2; exit 1; }

if [ "$transistors" != 0 ]; then
  wait $impulse || { cat "$dir/impulse/whole.log" >&2; exit 1; }
  trap - EXIT
fi

# PARAMETERS, NOISE AND THE MODEL
retention=()
for u in $levels; do retention+=(--retention "$dir/blocks/u$u" "$u"); done
python3 model/model_bench.py "${retention[@]}" --steps $steps --noise "$dir/blocks/noise" \
  --period $period --first-edge 37.5e-6 --lead $lead --first $first --count $count \
  ${impulse:+--transistors "$dir/impulse/figures.log"}
