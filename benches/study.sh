#!/usr/bin/env bash
# Usage: benches/study.sh CELL   (run by signoff as the command of a study bench)
#
# Runs the study's benches on the netlist that signoff gives, at the corner and
# point that its header sets, and prints the figures as "name = number":
#   LSDCVS_X1, LSDIO_X1: benches/shifter.sp, read by benches/figures.py
#                        (delay_ns, power_uw, pdp_fj, leakage_nw)
#   LSSLP_X1:            benches/shifter_slp.sp, read by benches/figures.py, and
#                        benches/standby_slp.sp, read by benches/standby_figures.py
#                        (standby_nw, y_off_na, wake_ns as well)
# The decks are those that benches/run_bench.sh runs while sizing, and their
# Xdut line is given the cell's name in the same way. Exits 1 at the first run
# or figure that fails, so that signoff counts the point as not measured and
# quotes that failure, and 2 on a wrong call.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/corner.sh"

usage() {
  echo "usage: benches/study.sh CELL   (with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set)" >&2
  exit 2
}

[[ $# -eq 1 && -n $1 ]] || usage
cell=$1

# DECKS
# cell: deck:post ...
declare -A decks=(
  [LSDCVS_X1]="shifter:figures"
  [LSDIO_X1]="shifter:figures"
  [LSSLP_X1]="shifter_slp:figures standby_slp:standby_figures"
)
if [[ -z ${decks[$cell]+set} ]]; then
  echo "study: no study bench for cell '$cell' (known: ${!decks[*]})" >&2
  exit 2
fi

# INPUTS
for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
  if [[ -z ${!name:-} ]]; then
    echo "study: $name is not set" >&2
    exit 2
  fi
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
  if [[ ! -s $file ]]; then
    echo "study: $file is missing or empty" >&2
    exit 1
  fi
done

# The decks run in folders of their own, so the files they include are named from the root.
header=$(realpath -- "$SIGNOFF_HEADER")
netlist=$(realpath -- "$SIGNOFF_NETLIST")
if ! python3 "$root/benches/check_netlist.py" "$cell" "$netlist" --cdl "$root/cells/$cell.cdl" >/dev/null; then
  exit 1
fi

kit_setup study ihp-sg13g2

# RUNS
for entry in ${decks[$cell]}; do
  deck=${entry%%:*}
  post=${entry#*:}
  run=$SIGNOFF_DIR/$deck
  rm -rf "$run"
  mkdir -p "$run"
  cp "$spiceinit" "$run/.spiceinit"
  title=$(head -n 1 "$root/benches/$deck.sp")
  body=$(tail -n +2 "$root/benches/$deck.sp" | awk -v cell="$cell" 'tolower($1) == "xdut" { $NF = cell } { print }')
  printf '%s\n.include %s\n.include %s\n%s\n' "$title" "$header" "$netlist" "$body" >"$run/deck.sp"

  if ! (cd "$run" && ngspice -b deck.sp >run.log 2>&1); then
    echo "study: ngspice exited non-zero on $deck, see $run/run.log" >&2
    exit 1
  fi
  python3 "$root/benches/$post.py" "$run/run.log" || exit 1
done
