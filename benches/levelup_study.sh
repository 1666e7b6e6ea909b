#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
kit=ihp-sg13g2
config=signoff/levelup.toml
extracted=build/extracted/sg13g2_LevelUp.spice
wrapper=kit_levelup
run=$root/build/bench/levelup_study
figures=$run/figures.txt

# KIT AND TOOLS
: "${PDK_ROOT:?levelup_study: PDK_ROOT is not set}"
schematic=$PDK_ROOT/$kit/libs.ref/sg13g2_io/cdl/sg13g2_io.cdl
if [[ ! -f $schematic ]]; then
  echo "levelup_study: $schematic not found" >&2
  exit 2
fi
command -v signoff >/dev/null || { echo "levelup_study: signoff not found" >&2; exit 2; }

rm -rf "$run"
mkdir -p "$run"

# EXTRACTION
# signoff extracts the kit's own layout with the same rc settings as our cells.
cd "$root"
rm -f "$extracted"
if ! signoff extract "$config" sg13g2_LevelUp >"$run/extract.log" 2>&1; then
  echo "levelup_study: signoff extract failed, see $run/extract.log" >&2
  exit 1
fi
if ! python3 benches/check_netlist.py sg13g2_LevelUp "$extracted" --cdl "$schematic" >"$run/check.log" 2>&1; then
  cat "$run/check.log" >&2
  exit 1
fi
version=$(signoff --version)

# WRAPPER
# The bench instantiates A Y VDD VDDH VSS, and the kit's cell has i iovdd o vdd vss.
{
  cat "$extracted"
  echo ".subckt $wrapper A Y VDD VDDH VSS"
  echo "Xlevelup A VDDH Y VDD VSS sg13g2_LevelUp"
  echo ".ends"
} >"$run/$wrapper.spice"

# RUNS
status=0
bash benches/run_bench.sh --deck benches/shifter.sp --cell "$wrapper" --spice "$run/$wrapper.spice" \
  --out "$run/points" >"$run/points.out" 2>"$run/points.err" || status=$?
if [[ $status -gt 1 ]]; then
  cat "$run/points.err" >&2
  exit "$status"
fi

# FIGURES
# One line for every point that run_bench.sh knows, with the corner it wrote.
points=$(find "$run/points" -mindepth 1 -maxdepth 1 -type d -printf '%f\n' 2>/dev/null | sort || true)
if [[ -z $points ]]; then
  echo "levelup_study: run_bench.sh ran no point, see $run/points.err" >&2
  exit 1
fi
{
  echo "# command: bash benches/levelup_study.sh"
  echo "# netlist: $extracted, written by $version extract $config from" \
    "\$PDK_ROOT/$kit/libs.ref/sg13g2_io/gds/sg13g2_io.gds, sha256 $(sha256sum "$extracted" | cut -d ' ' -f 1)"
  echo "# bench: benches/shifter.sp through benches/run_bench.sh, cell $wrapper"
  for point in $points; do
    corner=$run/points/$point/corner.spice
    models=$(awk '$1 == ".lib" && $2 == "cornerMOSlv.lib" { print $3 }' "$corner")
    temperature=$(awk '$1 == ".temp" { print $2 }' "$corner")
    supplies=$(awk '$1 == ".param" { print $2, $3 }' "$corner")
    line=$(grep "^$point " "$run/points.out" || true)
    failure=$(grep "^$point FAILED: " "$run/points.err" || true)
    if [[ -n $line ]]; then
      echo "$point models=$models temp=$temperature $supplies ${line#"$point "}"
    elif [[ -n $failure ]]; then
      echo "$point models=$models temp=$temperature $supplies failed: ${failure#"$point FAILED: "}"
    else
      echo "levelup_study: run_bench.sh printed nothing for point $point, see $run/points.err" >&2
      rm -f "$figures.tmp"
      exit 1
    fi
  done
} >"$figures.tmp"
mv "$figures.tmp" "$figures"
cat "$figures"
if [[ $status -ne 0 ]]; then
  echo "levelup_study: $(grep -c ' failed: ' "$figures") points gave no figures, as $figures records" >&2
fi

exit $status
