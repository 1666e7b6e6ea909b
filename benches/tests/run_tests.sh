#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases
bench=$root/benches/run_sizing.sh
runs=$root/build/bench/sizing_lsdcvs_x1
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

passed=0
failed=0

# HELPERS
pass() {
  echo "PASS $1${2:+ ($2)}"
  passed=$((passed + 1))
}

fail() {
  echo "FAIL $1: $2"
  failed=$((failed + 1))
}

# Runs the bench and leaves its exit status, stdout and stderr in rc, out and err.
sizing() {
  rc=0
  bash "$bench" "$@" >"$scratch/out" 2>"$scratch/err" || rc=$?
  out=$(<"$scratch/out")
  err=$(<"$scratch/err")
}

# Prints the value of one measure from a run's ngspice log, or fails.
measure() {
  local log=$1 name=$2 value
  value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "$log")
  if [[ $(grep -c . <<<"$value") -ne 1 ]]; then
    echo "no single $name in $log" >&2
    return 1
  fi
  echo "$value"
}

# Prints where Y landed relative to its rail limit at tt, as "VOLTS LIMIT PERCENT",
# the percentage being signed so that positive is on the passing side.
landing() {
  local stem=$1 rail=$2 vddh value
  local run=$root/build/bench/sizing_lsdcvs_x1-$stem/tt
  vddh=$(sed -n 's/^\.param .*vddh=\([0-9.eE+-]*\).*/\1/p' "$run/corner.spice")
  [[ -n $vddh ]] || { echo "no vddh in $run/corner.spice" >&2; return 1; }
  value=$(measure "$run/ngspice.log" "y_$rail") || return 1
  awk -v y="$value" -v vddh="$vddh" -v rail="$rail" 'BEGIN {
    limit = (rail == "high") ? 0.9 * vddh : 0.1 * vddh
    margin = (rail == "high") ? (y - limit) / limit : (limit - y) / limit
    printf "%.4f %.4f %.2f\n", y, limit, 100 * margin
  }'
}

# CASES
missing_cdl() {
  local name=sizing_missing_cdl cdl=$cases/sizing_missing.cdl
  if [[ -e $cdl ]]; then
    fail $name "$cdl exists"
    return
  fi
  sizing --cdl "$cdl" tt
  if [[ $rc -eq 0 ]]; then
    fail $name "bench exited 0"
  elif [[ $err != *"$cdl not found"* ]]; then
    fail $name "no message naming the file: $err"
  else
    pass $name "exit $rc"
  fi
}

garbled_cdl() {
  local stem=$1 line=$2
  local name=$stem cdl=$cases/$stem.cdl
  sizing --cdl "$cdl" tt
  if [[ $rc -eq 0 ]]; then
    fail $name "bench exited 0"
  elif [[ $err != *"cdl2spice: "*"$stem.cdl:$line: "* ]]; then
    fail $name "cdl2spice did not refuse line $line: $err"
  elif [[ -e $root/build/bench/sizing_lsdcvs_x1-$stem/tt ]]; then
    fail $name "ngspice ran on a refused netlist"
  else
    pass $name "refused at line $line"
  fi
}

no_switch() {
  local name=sizing_no_switch
  sizing --cdl "$cases/$name.cdl" tt
  if [[ $rc -eq 0 ]]; then
    fail $name "bench exited 0"
  elif ! grep -Eq '^tt FAILED: y_(high|low)_ok=0' <<<"$err"; then
    fail $name "no rail check named: $err"
  else
    pass $name "$(grep -Eo 'y_(high|low)_ok=0' <<<"$err" | paste -sd ' ')"
  fi
}

# Each limit case must also land within 3% of the limit, or it no longer tests the limit.
rail_limit() {
  local rail=$1 side=$2
  local name=sizing_y_${rail}_$side where volts limit percent
  sizing --cdl "$cases/$name.cdl" tt
  if ! where=$(landing "$name" "$rail"); then
    fail $name "no landing measured"
    return
  fi
  read -r volts limit percent <<<"$where"
  if [[ $percent == -* ]]; then
    where="Y $rail $volts V, ${percent#-}% outside the $limit V limit"
  else
    where="Y $rail $volts V, $percent% inside the $limit V limit"
  fi
  if [[ $side == inside ]] && ! awk -v p="$percent" 'BEGIN { exit !(p > 0 && p <= 3) }'; then
    fail $name "$where, expected 0 to 3%"
  elif [[ $side == outside ]] && ! awk -v p="$percent" 'BEGIN { exit !(p < 0 && p >= -3) }'; then
    fail $name "$where, expected 0 to -3%"
  elif [[ $side == inside && ( $rc -ne 0 || $out != "tt "*"y_${rail}_ok=1"* ) ]]; then
    fail $name "$where, bench rejected it: $err"
  elif [[ $side == outside && ( $rc -eq 0 || $err != *"tt FAILED: y_${rail}_ok=0"* ) ]]; then
    fail $name "$where, bench did not name y_${rail}_ok=0 (exit $rc)"
  else
    pass $name "$where"
  fi
}

good_cell() {
  local name=sizing_good_lsdcvs_x1 corner line
  local result='^(tt|ss) tpLH_ns=[0-9.]+ tpHL_ns=[0-9.]+ y_high_ok=1 y_low_ok=1$'
  sizing
  if [[ $rc -ne 0 ]]; then
    fail $name "bench exited $rc: $err"
    return
  fi
  for corner in tt ss; do
    line=$(grep "^$corner " <<<"$out" || true)
    if [[ ! $line =~ $result ]]; then
      fail $name "corner $corner printed '$line'"
      return
    fi
    if [[ ! -f $runs/$corner/ngspice.log ]]; then
      fail $name "no log in $runs/$corner"
      return
    fi
  done
  pass $name "$(paste -sd ';' <<<"$out")"
}

# EXTRACTED NETLISTS
# The good netlist is the rc extraction of the 29-site LSDIO_X1 of commit 86b67fb.
extracted=$root/tests/cases/bench/extracted_lsdio_x1.spice

# Runs benches/shifter.sp on a netlist and leaves rc, out and err as sizing does.
bench_netlist() {
  local netlist=$1
  shift
  rc=0
  bash "$root/benches/run_bench.sh" --deck "$root/benches/shifter.sp" --cell LSDIO_X1 --netlist "$netlist" \
    --out "$scratch/bench" "$@" >"$scratch/out" 2>"$scratch/err" || rc=$?
  out=$(<"$scratch/out")
  err=$(<"$scratch/err")
}

missing_netlist() {
  local name=netlist_missing netlist=$scratch/nokit.spice
  bench_netlist "$netlist" tt
  if [[ $rc -eq 0 ]]; then
    fail $name "bench exited 0"
  elif [[ $err != *"$netlist not found"* ]]; then
    fail $name "no message naming the file: $err"
  else
    pass $name "exit $rc"
  fi
}

# Each garbled netlist is made from the good one and must be refused before ngspice runs.
garbled_netlist() {
  local name=netlist_$1 edit=$2 expect=$3
  local netlist=$scratch/$1.spice
  rm -rf "$scratch/bench"
  mkdir -p "$scratch/bench/tt"
  sed -e "$edit" "$extracted" >"$netlist"
  bench_netlist "$netlist" tt
  if [[ $rc -eq 0 ]]; then
    fail $name "bench exited 0"
  elif [[ $err != *"check_netlist: "*"$expect"* ]]; then
    fail $name "no refusal naming '$expect': $err"
  elif [[ -e $scratch/bench/tt ]]; then
    fail $name "a run folder is left beside a refused netlist"
  else
    pass $name "${err%%$'\n'*}"
  fi
}

# Two netlist sources given together are refused.
both_sources() {
  local name=$1
  shift
  bench_netlist "$extracted" "$@" tt
  if [[ $rc -ne 2 || $err != *"exclude each other"* ]]; then
    fail $name "exit $rc: $err"
  else
    pass $name "exit $rc"
  fi
}

# A --spice netlist is used as it is, so only the cell's name stands between it and ngspice.
spice_without_cell() {
  local name=spice_without_cell
  rm -rf "$scratch/bench"
  rc=0
  bash "$root/benches/run_bench.sh" --deck "$root/benches/shifter.sp" --cell kit_levelup --spice "$extracted" \
    --out "$scratch/bench" tt >"$scratch/out" 2>"$scratch/err" || rc=$?
  err=$(<"$scratch/err")
  if [[ $rc -eq 0 ]]; then
    fail $name "bench exited 0"
  elif [[ $err != *"does not define kit_levelup"* ]]; then
    fail $name "no refusal naming the cell: $err"
  elif [[ -e $scratch/bench/tt ]]; then
    fail $name "a run folder is left beside a refused netlist"
  else
    pass $name "exit $rc"
  fi
}


good_netlist() {
  local name=netlist_good
  local result='^tt delay_ns=[0-9.]+ power_uw=[0-9.]+ pdp_fj=[0-9.]+ leakage_nw=[0-9.]+$'
  bench_netlist "$extracted" tt
  if [[ $rc -ne 0 ]]; then
    fail $name "bench exited $rc: $err"
  elif [[ ! $out =~ $result ]]; then
    fail $name "printed '$out'"
  elif ! cmp -s "$extracted" "$scratch/bench/tt/cell.spice"; then
    fail $name "the run did not use the netlist as it is"
  else
    pass $name "$out"
  fi
}

# MAIN
missing_netlist
garbled_netlist empty '1,$d' "no .subckt LSDIO_X1"
garbled_netlist cut '/^Cw100 /,$d' "has no .ends"
garbled_netlist swapped_ports 's/^\.subckt LSDIO_X1 A Y /.subckt LSDIO_X1 Y A /' "are not the schematic's"
garbled_netlist other_cell 's/^\.subckt LSDIO_X1 /.subckt LSDCVS_X1 /' "subcircuit is not LSDIO_X1"
garbled_netlist no_devices '/^X/d' "has no devices"
garbled_netlist bad_value 's/^\(Cw0 [^ ]* [^ ]*\) .*/\1 1.5e-1x7/' "is not a number"
garbled_netlist zero_value 's/^\(Rw0 [^ ]* [^ ]*\) .*/\1 0/' "is not positive"
garbled_netlist stray_continuation '1i + 1.5e-15' "continuation without a line"
garbled_netlist unknown_model 's/^\(X0 .*\) sg13_hv_nmos /\1 nokit_nmos /' "not a kit MOS device"
both_sources netlist_and_cdl --cdl "$root/cells/LSDIO_X1.cdl"
spice_without_cell
both_sources spice_and_netlist --spice "$extracted"
good_netlist
missing_cdl
garbled_cdl sizing_garbled_cut_line 6
garbled_cdl sizing_garbled_empty_value 6
no_switch
rail_limit high inside
rail_limit high outside
rail_limit low inside
rail_limit low outside
good_cell

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
