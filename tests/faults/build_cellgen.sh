#!/usr/bin/env bash
# Builds the patched cellgen of a fault's copy and regenerates LSDCVS_X1 and LSDIO_X1 with it.
set -euo pipefail

name=$1
start=$SECONDS
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release >/dev/null
cmake --build build/fault -j2 --target cellgen >/dev/null
rm -f build/gds/LSDCVS_X1.gds build/gds/LSDIO_X1.gds
make --no-print-directory CELLGEN=build/fault/cellgen build/gds/LSDCVS_X1.gds build/gds/LSDIO_X1.gds
echo "== fault $name build: $((SECONDS - start)) s"
