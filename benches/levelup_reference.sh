#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/corner.sh"
bench=sizing_lsdcvs_x1
kit=ihp-sg13g2
run=$root/build/bench/levelup_reference

# STATED FIGURES
# Kit's sg13g2_LevelUp on its schematic, typical corner, 10 fF load
stated_rise_ns=0.56
stated_fall_ns=0.64
tolerance_percent=15
models=mos_tt
temperature=27
vdd=1.2
vddh=3.3

# KIT AND TOOLS
: "${PDK_ROOT:?levelup_reference: PDK_ROOT is not set}"
spiceinit=$PDK_ROOT/$kit/libs.tech/ngspice/.spiceinit
schematic=$PDK_ROOT/$kit/libs.ref/sg13g2_io/cdl/sg13g2_io.cdl
for file in "$spiceinit" "$schematic"; do
  if [[ ! -f $file ]]; then
    echo "levelup_reference: $file not found" >&2
    exit 2
  fi
done
command -v ngspice >/dev/null || { echo "levelup_reference: ngspice not found" >&2; exit 2; }

export PDK=$kit
export OMP_NUM_THREADS=1

rm -rf "$run"
mkdir -p "$run"
cp "$spiceinit" "$run/.spiceinit"

# NETLIST
# The sizing deck instantiates LSDCVS_X1 (A Y VDD VDDH VSS), so the kit's cell
# is placed inside a subcircuit of that name and the deck runs unchanged.
# The substrate node sub! is joined to vss and its ptap1 tie resistor left
# out, because only junction leakage flows through it.
awk '
  toupper($1) == ".SUBCKT" && $2 == "sg13g2_LevelUp" { inside = 1 }
  inside { print }
  inside && toupper($1) == ".ENDS" { exit }
' "$schematic" >"$run/sg13g2_LevelUp.cdl"
if ! grep -q '^\.ENDS' "$run/sg13g2_LevelUp.cdl"; then
  echo "levelup_reference: no complete sg13g2_LevelUp in $schematic" >&2
  exit 1
fi
if [[ $(grep -c '^XR0 vss sub! / ptap1 ' "$run/sg13g2_LevelUp.cdl") -ne 1 ]]; then
  echo "levelup_reference: sg13g2_LevelUp has no single substrate tie XR0, see $run/sg13g2_LevelUp.cdl" >&2
  exit 1
fi
sed -i -e '/^XR0 /d' -e 's/ sub! / vss /' "$run/sg13g2_LevelUp.cdl"
python3 "$root/benches/cdl2spice.py" sg13g2_LevelUp --cdl "$run/sg13g2_LevelUp.cdl" \
  --out "$run/sg13g2_LevelUp.spice" >/dev/null

{
  cat "$run/sg13g2_LevelUp.spice"
  echo ".SUBCKT LSDCVS_X1 A Y VDD VDDH VSS"
  echo "Xlevelup A VDDH Y VDD VSS sg13g2_LevelUp"
  echo ".ENDS"
} >"$run/cell.spice"

write_corner "$run/corner.spice" "$models" "$temperature" "$vdd" "$vddh" "benches/levelup_reference.sh"

# RUN
if ! (cd "$run" && ngspice -b "$root/benches/$bench.sp" >ngspice.log 2>&1); then
  echo "levelup_reference FAILED: ngspice exited non-zero, see $run/ngspice.log" >&2
  exit 1
fi
result=$(grep '^RESULT ' "$run/ngspice.log" || true)
if [[ $(grep -c . <<<"$result") -ne 1 ]]; then
  echo "levelup_reference FAILED: no single RESULT line, see $run/ngspice.log" >&2
  exit 1
fi

declare -A value=()
for field in ${result#RESULT }; do
  value[${field%%=*}]=${field#*=}
done
number='^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$'
for key in tpLH_ns tpHL_ns y_high_ok y_low_ok; do
  if [[ ! ${value[$key]:-} =~ $number ]]; then
    echo "levelup_reference FAILED: $key is '${value[$key]:-}' (a measure failed), see $run/ngspice.log" >&2
    exit 1
  fi
done

# COMPARISON
status=0
report() {
  local edge=$1 simulated=$2 stated=$3
  awk -v edge="$edge" -v simulated="$simulated" -v stated="$stated" -v tolerance="$tolerance_percent" 'BEGIN {
    difference = 100 * (simulated - stated) / stated
    printf "%s simulated_ns=%.3f stated_ns=%.2f difference=%+.1f%%\n", edge, simulated, stated, difference
    exit !(difference <= tolerance && difference >= -tolerance)
  }'
}
report rise "${value[tpLH_ns]}" $stated_rise_ns || status=1
report fall "${value[tpHL_ns]}" $stated_fall_ns || status=1

if [[ $status -ne 0 ]]; then
  echo "levelup_reference FAILED: a delay differs from its stated figure by more than $tolerance_percent%" >&2
fi
if ! awk -v rise="${value[tpLH_ns]}" -v fall="${value[tpHL_ns]}" \
    -v stated_rise=$stated_rise_ns -v stated_fall=$stated_fall_ns \
    'BEGIN { exit !((rise < fall) == (stated_rise < stated_fall)) }'; then
  echo "levelup_reference FAILED: rising and falling delays are in the opposite order to the stated ones" >&2
  status=1
fi
if [[ ${value[y_high_ok]} != 1 || ${value[y_low_ok]} != 1 ]]; then
  echo "levelup_reference FAILED: Y does not reach both rails (y_high_ok=${value[y_high_ok]} y_low_ok=${value[y_low_ok]})" >&2
  status=1
fi

exit $status
