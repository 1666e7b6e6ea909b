#!/usr/bin/env bash
# Usage: benches/run_bench.sh --deck FILE --cell NAME [--cdl FILE | --netlist FILE | --spice FILE] [--jobs N] [--out DIR] [--post FILE] [POINT...]   (default: every point)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/corner.sh"
kit=ihp-sg13g2
parallel=3

usage() {
  echo "usage: benches/run_bench.sh --deck FILE --cell NAME [--cdl FILE | --netlist FILE | --spice FILE] [--jobs N] [--out DIR] [--post FILE] [POINT...]" >&2
  exit 2
}

# POINTS
# name: models temperature vdd vddh
declare -A points=(
  [tt]="mos_tt 25 1.2 3.3"
  [ss]="mos_ss 125 1.08 3.0"
  [tt_1v0]="mos_tt 25 1.0 3.3"
  [tt_0v9]="mos_tt 25 0.9 3.3"
  [tt_0v7]="mos_tt 25 0.7 3.3"
  [ss_m40_1v0]="mos_ss -40 1.0 3.3"
  [ss_m40_0v9]="mos_ss -40 0.9 3.3"
  [ss_m40_0v7]="mos_ss -40 0.7 3.3"
  [ss_25_1v0]="mos_ss 25 1.0 3.3"
  [ss_25_0v9]="mos_ss 25 0.9 3.3"
  [ss_25_0v7]="mos_ss 25 0.7 3.3"
  [ss_125_1v0]="mos_ss 125 1.0 3.3"
  [ss_125_0v9]="mos_ss 125 0.9 3.3"
  [ss_125_0v7]="mos_ss 125 0.7 3.3"
)
order=(tt ss tt_1v0 tt_0v9 tt_0v7 ss_m40_1v0 ss_m40_0v9 ss_m40_0v7
       ss_25_1v0 ss_25_0v9 ss_25_0v7 ss_125_1v0 ss_125_0v9 ss_125_0v7)

# OPTIONS
deck= cell= cdl= netlist_in= spice_in= out= post=$root/benches/figures.py
while [[ $# -gt 0 && $1 == --* ]]; do
  [[ $# -ge 2 ]] || { echo "run_bench: $1 needs a value" >&2; usage; }
  case $1 in
    --deck) deck=$(realpath -m -- "$2") ;;
    --cell) cell=$2 ;;
    --cdl) cdl=$(realpath -m -- "$2") ;;
    --netlist) netlist_in=$(realpath -m -- "$2") ;;
    --spice) spice_in=$(realpath -m -- "$2") ;;
    --jobs) parallel=$2 ;;
    --out) out=$(realpath -m -- "$2") ;;
    --post) post=$(realpath -m -- "$2") ;;
    *) echo "run_bench: unknown option $1" >&2; usage ;;
  esac
  shift 2
done
[[ -n $deck && -n $cell ]] || usage
if [[ ! $parallel =~ ^[1-3]$ ]]; then
  echo "run_bench: --jobs takes 1 to 3, not '$parallel'" >&2
  exit 2
fi
sources=0
for source in "$cdl" "$netlist_in" "$spice_in"; do
  [[ -z $source ]] || sources=$((sources + 1))
done
if [[ $sources -gt 1 ]]; then
  echo "run_bench: --cdl, --netlist and --spice exclude each other" >&2
  exit 2
fi
if [[ ! $cell =~ ^[A-Za-z][A-Za-z0-9_]*$ ]]; then
  echo "run_bench: '$cell' is not a cell name" >&2
  exit 2
fi

if [[ $# -eq 0 ]]; then
  set -- "${order[@]}"
fi
declare -A asked=()
for point in "$@"; do
  if [[ -z ${points[$point]+set} ]]; then
    echo "run_bench: unknown point $point (known: ${order[*]})" >&2
    exit 2
  fi
  if [[ -n ${asked[$point]+set} ]]; then
    echo "run_bench: point $point is given twice" >&2
    exit 2
  fi
  asked[$point]=1
done

for file in "$deck" "$post" ${cdl:+"$cdl"} ${netlist_in:+"$netlist_in"} ${spice_in:+"$spice_in"}; do
  if [[ ! -f $file ]]; then
    echo "run_bench: $file not found" >&2
    exit 2
  fi
done

# KIT AND TOOLS
kit_setup run_bench "$kit"

# RUN FOLDERS
# Runs of another schematic go to a folder named after it, so they never
# replace the results of cells/NAME.cdl.
if [[ -z $out ]]; then
  out=$root/build/bench/$(basename "$deck" .sp)/$cell
  [[ -z $cdl ]] || out+=-$(basename "$cdl" .cdl)
  [[ -z $netlist_in ]] || out+=-extracted
  [[ -z $spice_in ]] || out+=-spice
fi
mkdir -p "$out"

# A refused netlist must not leave an earlier run's figures behind.
for point in "$@"; do
  rm -rf "${out:?}/$point"
done

# NETLIST
# An extracted netlist is used as it is, once its subcircuit is known to carry
# the schematic's ports in the schematic's order. A --spice netlist, such as a
# wrapper around a kit cell, is used as it is and must be checked by its caller.
netlist=$out/$cell.spice
rm -f "$netlist"
if [[ -n $netlist_in ]]; then
  if ! python3 "$root/benches/check_netlist.py" "$cell" "$netlist_in" --cdl "$root/cells/$cell.cdl" >/dev/null; then
    exit 1
  fi
  cp "$netlist_in" "$netlist"
elif [[ -n $spice_in ]]; then
  cp "$spice_in" "$netlist"
elif ! python3 "$root/benches/cdl2spice.py" "$cell" ${cdl:+--cdl "$cdl"} --out "$netlist" >/dev/null; then
  exit 1
fi
if ! grep -qi "^\.subckt $cell " "$netlist"; then
  echo "run_bench: ${spice_in:-${cdl:-cells/$cell.cdl}} does not define $cell" >&2
  exit 1
fi

# DECK
# The deck names one cell on its Xdut line. That name is replaced by --cell,
# so one deck serves every shifter with the same ports.
title=$(head -n 1 "$deck")
if [[ $(grep -ci '^xdut[[:space:]]' "$deck") -ne 1 ]]; then
  echo "run_bench: $deck has no single Xdut line" >&2
  exit 2
fi
body=$(tail -n +2 "$deck" | awk -v cell="$cell" 'tolower($1) == "xdut" { $NF = cell } { print }')

# RUNS
run_point() {
  local point=$1 run=$out/$1 models temperature vdd vddh
  read -r models temperature vdd vddh <<<"${points[$point]}"
  rm -rf "$run"
  mkdir -p "$run"
  cp "$spiceinit" "$run/.spiceinit"
  cp "$netlist" "$run/cell.spice"
  write_corner "$run/corner.spice" "$models" "$temperature" "$vdd" "$vddh" "benches/run_bench.sh for point $point"
  printf '%s\n.include corner.spice\n.include cell.spice\n%s\n' "$title" "$body" >"$run/deck.sp"

  if ! (cd "$run" && ngspice -b deck.sp >run.log 2>&1); then
    echo "ngspice exited non-zero, see $run/run.log" >"$run/figures.err"
    return 1
  fi
  python3 "$post" "$run/run.log" >"$run/figures.txt" 2>"$run/figures.err"
}

running=0
for point in "$@"; do
  if [[ $running -ge $parallel ]]; then
    wait -n || true
    running=$((running - 1))
  fi
  run_point "$point" &
  running=$((running + 1))
done
wait || true

# FIGURES
status=0
for point in "$@"; do
  run=$out/$point
  if [[ -s $run/figures.err || ! -s $run/figures.txt ]]; then
    echo "$point FAILED: $(head -n 1 "$run/figures.err" 2>/dev/null || echo "no figures, see $run")" >&2
    status=1
    continue
  fi
  echo "$point $(sed 's/ = /=/' "$run/figures.txt" | paste -sd ' ')"
done

exit $status
