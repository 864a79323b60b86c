#!/usr/bin/env bash
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
gds=$root/build/gds
mag=$root/build/mag
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failed=0

for tool in magic "${PYTHON_EXE:-}"; do
    [ -n "$tool" ] && command -v "$tool" > /dev/null || { echo "mag_views: missing tool ${tool:-PYTHON_EXE}"; exit 1; }
done

xor() {
    "$PYTHON_EXE" "$root/tests/mag/xor.py" "$@"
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

plant() {
    local name=$1 script=$2
    mkdir "$scratch/$name"
    sed "$script" "$mag/rep_lvt_x8.mag" > "$scratch/$name/rep_lvt_x8.mag"
    if cmp -s "$mag/rep_lvt_x8.mag" "$scratch/$name/rep_lvt_x8.mag"; then
        echo "mag_views: $name: $script changes nothing in rep_lvt_x8.mag"
        failed=1
    fi
}

# every built cell
if ! xor --gds "$gds" --mag "$mag"; then
    echo "mag_views: Magic's GDS of the .mag views differs from the GDS"
    failed=1
fi

# deliberate test bugs, each in a copy of rep_lvt_x8.mag: a met1 rectangle more, the first viali
# dropped, the lvtn hints dropped and the input label renamed
plant extra_met1 '/^<< metal1 >>$/a rect -400 -400 -300 -300'
plant dropped_mcon '/^<< viali >>$/{n;d}'
plant dropped_lvtn '/^string MASKHINTS_LVTN /d'
plant renamed_label '/^flabel locali /s/ A$/ Z/'
refused extra_met1 "rep_lvt_x8: met1 differs" --gds "$gds" --mag "$scratch/extra_met1" rep_lvt_x8
refused dropped_mcon "rep_lvt_x8: mcon differs" --gds "$gds" --mag "$scratch/dropped_mcon" rep_lvt_x8
refused dropped_lvtn "rep_lvt_x8: lvtn differs" --gds "$gds" --mag "$scratch/dropped_lvtn" rep_lvt_x8
refused renamed_label "rep_lvt_x8: li1.label differs" --gds "$gds" --mag "$scratch/renamed_label" rep_lvt_x8

# a missing .mag and a truncated GDS
mkdir "$scratch/missing" "$scratch/truncated"
head -c 1000 "$gds/rep_lvt_x8.gds" > "$scratch/truncated/rep_lvt_x8.gds"
refused missing "rep_lvt_x8: missing" --gds "$gds" --mag "$scratch/missing" rep_lvt_x8
refused truncated "rep_lvt_x8: cannot read" --gds "$scratch/truncated" --mag "$mag" rep_lvt_x8

[ "$failed" -eq 0 ] || exit 1
echo "mag_views: a met1 rectangle more, a dropped mcon, dropped lvtn hints, a renamed label, a missing .mag and a truncated GDS are named"
