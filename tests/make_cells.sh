#!/usr/bin/env bash
# make cells builds layout and LEF only: any call to an extraction, simulation or sign-off tool fails
# the test, so that a fault's rebuild can never re-extract or re-characterise.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
shims=$(mktemp -d)
trap 'rm -rf "$shims"' EXIT

for tool in signoff ngspice magic netgen klayout openroad; do
    printf '#!/bin/sh\necho "%s $*" >> "%s/called"\nexit 1\n' "$tool" "$shims" > "$shims/$tool"
    chmod +x "$shims/$tool"
done

if ! PATH="$shims:$PATH" make -C "$root" --no-print-directory cells > "$shims/make.out" 2>&1; then
    cat "$shims/make.out"
    echo "make_cells: make cells failed"
    exit 1
fi
if [ -s "$shims/called" ]; then
    echo "make_cells: make cells called:"
    cat "$shims/called"
    exit 1
fi
for cell in rep_hvt_x8 rep_lvt_x8 envat_tap; do
    for view in "build/gds/$cell.gds" "build/lef/$cell.lef" "build/mag/$cell.mag"; do
        [ -s "$root/$view" ] || { echo "make_cells: $view missing"; exit 1; }
    done
done
echo "make_cells: layout only"
