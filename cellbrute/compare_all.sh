#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/.."

CELLGEN=build/cellgen/cellgen
CELLBRUTE=build/cellgen/cellbrute
OUT=build/widths
MISSES=tests/cases/widths_misses.txt

# name, schematic
CASES=(
	"brute_inv tests/cases/brute_inv.cdl"
	"brute_share tests/cases/brute_share.cdl"
	"brute_hwell tests/cases/brute_hwell.cdl"
	"brute_hvstack tests/cases/brute_hvstack.cdl"
	"brute_route tests/cases/brute_route.cdl"
	"brute_hvchain tests/cases/brute_hvchain.cdl"
	"wells_lh_min tests/cases/wells_lh_min.cdl"
	"brute_dcvs tests/cases/brute_dcvs.cdl"
	"brute_longload tests/cases/brute_longload.cdl"
	"brute_gatevddh tests/cases/brute_gatevddh.cdl"
	"gate_on_vdd tests/cases/gate_on_vdd.cdl"
)

# Library cells are solved once, by `make cells`; their report is compared, and
# cellbrute gets the folds that their solution names.
LIBRARY=(LSDCVS_X1)

[[ -f $MISSES ]] || { echo "missing $MISSES"; exit 1; }
mkdir -p "$OUT/cellgen" "$OUT/cellbrute"
passed=0 failed=0 listed=0

for entry in "${CASES[@]}" "${LIBRARY[@]}"; do
	read -r name cdl <<<"$entry"
	rm -f "$OUT/cellgen/$name.txt" "$OUT/cellbrute/$name.txt" "$OUT/cellgen/$name.log"
	folds=()
	start=$SECONDS
	if [[ -z ${cdl:-} ]]; then
		cdl=cells/$name.cdl
		solution=build/solution/$name.sol
		[[ -f build/report/$name.txt && -f $solution ]] || { echo "FAIL $name: run make cells first"; exit 1; }
		cp "build/report/$name.txt" "$OUT/cellgen/$name.txt"
		echo "report of make cells" >"$OUT/cellgen/$name.log"
		gen_time="cellgen's report from make cells"
		while read -r key device count; do
			folds+=(--fold "$device=$count")
		done < <(grep '^fold ' "$solution")
	else
		"$CELLGEN" --cdl "$cdl" \
			--gds "$OUT/cellgen/$name.gds" --lef "$OUT/cellgen/$name.lef" \
			--report "$OUT/cellgen/$name.txt" --solution-out "$OUT/cellgen/$name.sol" \
			>"$OUT/cellgen/$name.log" 2>&1 || true
		gen_time="cellgen $((SECONDS - start)) s"
	fi
	start=$SECONDS
	"$CELLBRUTE" --cdl "$cdl" "${folds[@]}" \
		--report "$OUT/cellbrute/$name.txt" --solution "$OUT/cellbrute/$name.sol" \
		>"$OUT/cellbrute/$name.log" 2>&1 || true
	brute_seconds=$((SECONDS - start))

	if verdict=$(python3 cellbrute/compare_widths.py "$OUT/cellgen/$name.txt" "$OUT/cellbrute/$name.txt" 2>&1); then
		ok=1
	else
		ok=0
	fi
	echo "$verdict (${gen_time}, cellbrute ${brute_seconds} s)"
	if grep -qx "$name" <(grep -v '^#' "$MISSES" | awk '{print $1}'); then
		if ((ok)); then
			echo "FAIL $name is listed as a miss in $MISSES but now passes; take it off the list"
			failed=$((failed + 1))
		else
			echo "MISS $name (listed in $MISSES): $(tail -n 1 "$OUT/cellgen/$name.log")"
			listed=$((listed + 1))
		fi
	elif ((ok)); then
		passed=$((passed + 1))
	else
		echo "FAIL $name: $(tail -n 1 "$OUT/cellgen/$name.log")"
		failed=$((failed + 1))
	fi
done

echo "widths: $passed passed, $failed failed, $listed listed misses"
((failed == 0))
