#!/usr/bin/env bash
# Usage: benches/run_sizing.sh [--cdl FILE] [CORNER...]   (default: cells/LSDCVS_X1.cdl, tt ss)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/corner.sh"
bench=sizing_lsdcvs_x1
cell=LSDCVS_X1
kit=ihp-sg13g2

# OPTIONS
# Another schematic of the cell, given with --cdl, must define the subcircuit
# LSDCVS_X1 with the same ports. Its runs go to build/bench/sizing_lsdcvs_x1-STEM,
# so they never replace the results of cells/LSDCVS_X1.cdl.
cdl=
if [[ ${1:-} == --cdl ]]; then
  if [[ $# -lt 2 ]]; then
    echo "run_sizing: --cdl needs a file" >&2
    exit 2
  fi
  cdl=$(realpath -m -- "$2")
  shift 2
fi

# CORNERS
# name: models temperature vdd vddh
declare -A corners=(
  [tt]="mos_tt 25 1.2 3.3"
  [ss]="mos_ss 125 1.08 3.0"
  [ss_1v0]="mos_ss 125 1.0 3.0"
  [ss_1v0_cold]="mos_ss -40 1.0 3.0"
)

if [[ $# -eq 0 ]]; then
  set -- tt ss
fi

for corner in "$@"; do
  if [[ -z ${corners[$corner]+set} ]]; then
    echo "run_sizing: unknown corner $corner (known: ${!corners[*]})" >&2
    exit 2
  fi
done

# KIT AND TOOLS
kit_setup run_sizing "$kit"

# NETLIST
if [[ -z $cdl ]]; then
  runs=$root/build/bench/$bench
  netlist=$root/build/spice/$cell.spice
  python3 "$root/benches/cdl2spice.py" "$cell" >/dev/null
else
  if [[ ! -f $cdl ]]; then
    echo "run_sizing: $cdl not found" >&2
    exit 2
  fi
  stem=$(basename "$cdl" .cdl)
  runs=$root/build/bench/$bench-$stem
  netlist=$runs/$cell.spice
  rm -rf "$runs"
  mkdir -p "$runs"
  python3 "$root/benches/cdl2spice.py" "$cell" --cdl "$cdl" --out "$netlist" >/dev/null
fi

# RUNS
status=0
number='^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$'

for corner in "$@"; do
  read -r models temperature vdd vddh <<<"${corners[$corner]}"
  run=$runs/$corner
  rm -rf "$run"
  mkdir -p "$run"
  cp "$spiceinit" "$run/.spiceinit"
  cp "$netlist" "$run/cell.spice"
  write_corner "$run/corner.spice" "$models" "$temperature" "$vdd" "$vddh" "benches/run_sizing.sh for corner $corner"

  if ! (cd "$run" && ngspice -b "$root/benches/$bench.sp" >ngspice.log 2>&1); then
    echo "$corner FAILED: ngspice exited non-zero, see $run/ngspice.log" >&2
    status=1
    continue
  fi

  result=$(grep '^RESULT ' "$run/ngspice.log" || true)
  if [[ $(grep -c . <<<"$result") -ne 1 ]]; then
    echo "$corner FAILED: no single RESULT line, see $run/ngspice.log" >&2
    status=1
    continue
  fi

  declare -A value=()
  for field in ${result#RESULT }; do
    value[${field%%=*}]=${field#*=}
  done
  # A cell that never switches also fails its delay measures, so the rail
  # checks are reported first and every failed field is named after them.
  if [[ ${value[y_high_ok]:-} =~ $number && ${value[y_high_ok]} != 1 ]]; then
    echo "$corner FAILED: y_high_ok=${value[y_high_ok]}, Y stays below 90% of VDDH" >&2
    status=1
  fi
  if [[ ${value[y_low_ok]:-} =~ $number && ${value[y_low_ok]} != 1 ]]; then
    echo "$corner FAILED: y_low_ok=${value[y_low_ok]}, Y stays above 10% of VDDH" >&2
    status=1
  fi

  measured=1
  for key in y_high_ok y_low_ok tpLH_ns tpHL_ns; do
    if [[ ! ${value[$key]:-} =~ $number ]]; then
      echo "$corner FAILED: $key is '${value[$key]:-}' (a measure failed), see $run/ngspice.log" >&2
      status=1
      measured=0
    fi
  done
  if [[ $measured == 1 ]]; then
    echo "$corner tpLH_ns=${value[tpLH_ns]} tpHL_ns=${value[tpHL_ns]} y_high_ok=${value[y_high_ok]} y_low_ok=${value[y_low_ok]}"
  fi
  unset value
done

exit $status
