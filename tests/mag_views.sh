#!/usr/bin/env bash
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failed=0

for tool in magic "${PYTHON_EXE:-}"; do
    [ -n "$tool" ] && command -v "$tool" > /dev/null || { echo "mag_views: missing tool ${tool:-PYTHON_EXE}"; exit 1; }
done

xor() {
    "$PYTHON_EXE" "$root/tests/mag/xor.py" --gds "$root/build/gds" "$@"
}

refused() {
    local name=$1 named=$2
    shift 2
    if xor "$@" > "$scratch/$name.out" 2>&1; then
        cat "$scratch/$name.out"
        echo "mag_views: $name: passed"
        failed=1
    elif ! grep -q -F -- "$named" "$scratch/$name.out"; then
        cat "$scratch/$name.out"
        echo "mag_views: $name: failed without naming $named"
        failed=1
    fi
}

# every built cell
if ! xor --mag "$root/build/mag"; then
    echo "mag_views: Magic's GDS of the .mag views differs from the GDS"
    exit 1
fi

# one rectangle of met1 more, in a copy
mkdir "$scratch/planted" "$scratch/missing"
sed '/^<< metal1 >>$/a rect -400 -400 -300 -300' "$root/build/mag/rep_lvt_x8.mag" > "$scratch/planted/rep_lvt_x8.mag"
if cmp -s "$root/build/mag/rep_lvt_x8.mag" "$scratch/planted/rep_lvt_x8.mag"; then
    echo "mag_views: planted: rep_lvt_x8.mag has no metal1 section to plant in"
    failed=1
fi
refused planted "rep_lvt_x8: met1 differs" --mag "$scratch/planted" rep_lvt_x8
refused missing "rep_lvt_x8: missing" --mag "$scratch/missing" rep_lvt_x8

[ "$failed" -eq 0 ] || exit 1
echo "mag_views: a planted rectangle and a missing .mag are named"
