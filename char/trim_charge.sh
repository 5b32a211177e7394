#!/usr/bin/env bash
# Charges that size the trim DAC (src/sizing/trim.rs), from the comparator's schematic at each corner.
# One run a corner at code +17 (bits 4 and 0 of the active side). In the second clock cycle, from the clock's rising
# 50 % point until the branch nodes' mean has fallen by the latch NMOS's threshold from its value at that point, it
# integrates the current that the units of bits 0 and 4 (both halves of bit 4) draw from their branch node on each
# side, and the
# differential drain current of a replica of the input pair and its tail, whose drains follow the branch nodes' mean
# and whose gates sit 1 mV apart about vcm. A unit's charge is the active side's less the idle side's, so that the
# charge of the drain capacitance, alike on both sides, cancels; the replica keeps the latch's regeneration out of
# the pair's charge. It prints, per corner, the charge of one unit finger, the pair's charge per mV, their ratio (the
# hand figure of the step), the bit-4 to bit-0 charge ratio and the window, and fails on a charge that is not
# positive. Run from the project's root after `make build CELL=comparator`.
#
#     bash char/trim_charge.sh [WIRING]
#
# WIRING is the output of `renvik wiring` on an extracted netlist. Its capacitance on the branch nodes and the tails
# is then added to vss, which lengthens the integration window as the layout does: the units' current grows as the
# tails fall, so a longer window raises the step.
set -euo pipefail
cd "$(dirname "$0")/.."

netlist=build/comparator/comparator.spice
out=build/studies/trim_charge
models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice
vt_latch=${VT_LATCH:-0.43}
[ -f "$netlist" ] || { echo "trim_charge: $netlist is missing; run make build CELL=comparator" >&2; exit 1; }

# Wiring capacitance of the nets that set the window
wiring=""
if [ $# -gt 0 ]; then
  [ -f "$1" ] || { echo "trim_charge: wiring file $1 is missing" >&2; exit 1; }
  for net in b1 b2 tail_in tail_ref; do
    value=$(awk -v n="$net" '$1 == n && NF == 2 { print $2 }' "$1")
    [[ "$value" =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "trim_charge: $1 gives no capacitance for $net" >&2; exit 1; }
    wiring+="Cwiring_$net $net vss ${value}f\n"
  done
fi
for device in XMDU1_0a XMDU1_4a XMDU1_4b XMDU2_0a XMDU2_4a XMDU2_4b XXIN XMTI; do
  grep -q "^$device " "$netlist" || { echo "trim_charge: $netlist has no $device" >&2; exit 1; }
done
rm -rf "$out"
mkdir -p "$out"

# Probes in the units' drains, and the replica pair inside the comparator
replica=$(sed -n 's/^XXIN [^ ]* [^ ]* [^ ]* [^ ]* [^ ]* \(.*\)$/XREPLICA replica_a replica_b replica_ga replica_gb replica_tail \1/p' "$netlist")
tail=$(sed -n 's/^XMTI [^ ]* \(.*\)$/XREPLICA_TAIL replica_tail \1/p' "$netlist")
awk -v replica="$replica" -v tail="$tail" -v wiring="$wiring" '
  /^XMDU[12]_(0a|4a|4b) / { unit = substr($1, 2); drain[unit] = $2; $2 = "probe_" unit }
  /^\.ends comparator$/ {
    printf "%s", wiring
    for (u in drain) print "V" u " " drain[u] " probe_" u " 0"
    print "Bbranch_mean branch_mean vss V=(v(b1) + v(b2)) / 2"
    print "Vreplica_a branch_mean replica_a 0"
    print "Vreplica_b branch_mean replica_b 0"
    print "Vreplica_ga replica_ga vss {vcm + 0.5m}"
    print "Vreplica_gb replica_gb vss {vcm - 0.5m}"
    print replica
    print tail
  }
  { print }' "$netlist" > "$out/cells.spice"
for unit in MDU1_0a MDU1_4a MDU1_4b MDU2_0a MDU2_4a MDU2_4b; do
  grep -q "^V$unit b${unit:3:1} probe_$unit 0$" "$out/cells.spice" || { echo "trim_charge: the drain of $unit is not its branch node" >&2; exit 1; }
done
[ -n "$replica" ] && [ -n "$tail" ] || { echo "trim_charge: no input pair or tail to copy" >&2; exit 1; }
cat > "$out/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
osdi $models/osdi/psp103.osdi
INIT

echo "corner unit_charge_fc pair_charge_fc_per_mv step_mv bit4_over_bit0 window_ps"
for spec in "tt tt 27" "ss_hot ss 125" "ff_cold ff -40"; do
  set -- $spec
  cat > "$out/$1.sp" <<DECK
* trim_charge at $1
.lib $models/models/cornerMOSlv.lib mos_$2
.temp $3
.include cells.spice
.param vdd=1.2 vcm=0.6 per=2n
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} {per / 2 - 10p} 20p 20p {per / 2 - 20p} {per})
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}
Vrefp refp 0 {vcm}
Vrefn refn 0 {vcm}
Vneg trim_neg 0 0
V4 trim4 0 {vdd}
V3 trim3 0 0
V2 trim2 0 0
V1 trim1 0 0
V0 trim0 0 {vdd}
Cp outp 0 10f
Cn outn 0 10f
XDUT vdd 0 clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0 comparator
.control
tran 1p 4.2n 0 5p
meas tran t_start when v(clk)=0.6 rise=2
let branch_mean = (v(xdut.b1) + v(xdut.b2)) / 2
meas tran start_level find branch_mean at=t_start
let end_level = start_level - $vt_latch
meas tran t_end when branch_mean=end_level fall=2
* A probe's current is positive from its + node, the branch, into the device
let i_10 = i(v.xdut.vmdu1_0a)
let i_14 = i(v.xdut.vmdu1_4a) + i(v.xdut.vmdu1_4b)
let i_20 = i(v.xdut.vmdu2_0a)
let i_24 = i(v.xdut.vmdu2_4a) + i(v.xdut.vmdu2_4b)
let i_pair = i(v.xdut.vreplica_a) - i(v.xdut.vreplica_b)
meas tran q_10 integ i_10 from=t_start to=t_end
meas tran q_14 integ i_14 from=t_start to=t_end
meas tran q_20 integ i_20 from=t_start to=t_end
meas tran q_24 integ i_24 from=t_start to=t_end
meas tran q_pair integ i_pair from=t_start to=t_end
let window = t_end - t_start
echo "result window=\$&window q_10=\$&q_10 q_14=\$&q_14 q_20=\$&q_20 q_24=\$&q_24 q_pair=\$&q_pair"
.endc
.end
DECK
  (cd "$out" && ngspice -b "$1.sp" > "$1.log" 2>&1) || { echo "trim_charge: ngspice failed at $1" >&2; exit 1; }
  line=$(grep '^result window=[0-9]' "$out/$1.log" | tail -n 1) || true
  [ -n "$line" ] || { echo "trim_charge: $1 measured nothing (see $out/$1.log)" >&2; exit 1; }
  echo "$line" | awk -v c="$1" '{
    for (i = 2; i <= NF; i++) { split($i, kv, "="); v[kv[1]] = kv[2] + 0 }
    # Side 1 is the active side at trim_neg = 0
    q0 = v["q_10"] - v["q_20"]; q4 = v["q_14"] - v["q_24"]
    unit = q4 / 16 * 1e15; pair = v["q_pair"] * 1e15
    if (!(unit > 0) || !(pair > 0) || !(q0 > 0)) { print "trim_charge: " c ": charges must be positive: " $0 > "/dev/stderr"; exit 1 }
    printf "%s %.4f %.4f %.3f %.2f %.0f\n", c, unit, pair, unit / pair, q4 / q0, v["window"] * 1e12 }'
done
