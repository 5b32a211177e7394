#!/usr/bin/env bash
# Cost of a clock cycle and the trip points against the maximum step: the memory bench at tt, code 0.
# Runs `signoff sim` once on the extracted netlist and once on the schematic, then reruns each deck that it wrote
# with a maximum step of an 800th, a 200th and a 100th of the period, one ngspice thread each, and prints the CPU
# seconds a cycle and both conditioned trip points: once with the bench's own bisection (8 and 5 trials, 26
# cycles, 0.14 mV) and once with a finer one (12 and 10 trials, 44 cycles, 0.008 mV), so that the steps' trip
# points can be told apart; the cycle budget is raised with the trials. Run from the project's root after
# `make build CELL=comparator`.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/studies/step
rm -rf "$out"
mkdir -p "$out"
sims=build/signoff/comparator.sim.memory
export PDK=ihp-sg13g2

echo "netlist bisection steps cpu_s cycles s_per_cycle trip_after_outp_mv trip_after_outn_mv"
for netlist in extracted schematic; do
  flag=""
  [ "$netlist" = schematic ] && flag="--schematic"
  signoff sim signoff/comparator.toml memory --corner tt $flag > "$out/$netlist.txt"
  run=$(dirname "$(find "$sims/spec/memory" -name run.sp | head -n 1)")
  [ -f "$run/run.sp" ] || { echo "step_study: signoff left no run deck in $sims" >&2; exit 1; }
  grep -q '^let t_max = cont_per / 100$' "$run/run.sp" || { echo "step_study: the deck has no step line" >&2; exit 1; }
  grep -q '^compose item_trials values 8 5 0$' "$run/run.sp" || { echo "step_study: the deck has no trials line" >&2; exit 1; }
  grep -q '^let cycle_budget = 26$' "$run/run.sp" || { echo "step_study: the deck has no cycle budget line" >&2; exit 1; }
  for bisection in own fine; do
    for steps in 800 200 100; do
      folder="$out/$netlist-$bisection-$steps"
      mkdir -p "$folder"
      cp "$run/cells.spice" "$folder/"
      trials="8 5"
      budget=26
      [ "$bisection" = fine ] && trials="12 10" && budget=44
      sed -e "s|^let t_max = cont_per / 100$|let t_max = cont_per / $steps|" \
          -e "s|^compose item_trials values 8 5 0$|compose item_trials values $trials 0|" \
          -e "s|^let cycle_budget = 26$|let cycle_budget = $budget|" "$run/run.sp" > "$folder/run.sp"
      (cd "$folder" && SPICE_USERINIT_DIR="$(cd ../../../.. && pwd)/$sims/spice" \
        /usr/bin/time -f %U -o cpu.txt ngspice -b run.sp > run.log 2>&1)
      cpu=$(tail -n 1 "$folder/cpu.txt")
      value() { sed -n "s/^$1 *= *\([-0-9.e+]*\).*/\1/p" "$folder/run.log" | tail -n 1; }
      cycles=$(value cycles)
      outp=$(value trip_after_outp_mv)
      outn=$(value trip_after_outn_mv)
      [ -n "$cycles" ] && [ -n "$outp" ] && [ -n "$outn" ] || { echo "step_study: $folder printed no trip points" >&2; exit 1; }
      awk -v n="$netlist" -v b="$bisection" -v s="$steps" -v c="$cpu" -v k="$cycles" -v p="$outp" -v q="$outn" \
        'BEGIN { printf "%s %s 1/%s %.1f %d %.3f %.4f %.4f\n", n, b, s, c, k, c / k, p, q }'
    done
  done
done
