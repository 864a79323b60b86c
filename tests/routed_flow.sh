#!/usr/bin/env bash
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failed=0

refused() {
    local name=$1 named=$2
    shift 2
    if (cd "$root" && "$@") > "$scratch/$name.out" 2>&1; then
        cat "$scratch/$name.out"
        echo "routed_flow: $name: passed"
        failed=1
    elif ! grep -q -F -- "$named" "$scratch/$name.out"; then
        cat "$scratch/$name.out"
        echo "routed_flow: $name: failed without naming $named"
        failed=1
    fi
}

cat > "$scratch/no_gds.def" <<'END'
VERSION 5.8 ;
DESIGN envat_routed ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10120 10880 ) ;
COMPONENTS 2 ;
    - tap envat_tap + PLACED ( 0 0 ) N ;
    - lone rep_nogds_x8 + PLACED ( 460 0 ) N ;
END COMPONENTS
END DESIGN
END

# the row, tap and fill procedures on blocks built from build/lef
for tool in openroad "${PYTHON_EXE:-}"; do
    [ -n "$tool" ] && command -v "$tool" > /dev/null || { echo "routed_flow: missing tool ${tool:-PYTHON_EXE}"; exit 1; }
done
if ! ROUTED_PROCS=$root/flow/routed/procs.tcl ROUTED_VIEWS=$root/build ROUTED_CASE=$root/tests/cases/routed_empty.v \
    openroad -no_init -no_splash -exit "$root/tests/routed/procs_test.tcl" > "$scratch/procs.out" 2>&1 \
    || ! tail -n 1 "$scratch/procs.out" | grep -q '^routed_procs: [0-9]* cases$'; then
    grep -v -E '^\[INFO|^\[WARNING|LEFPARS|NOWIREEXTENSIONATPIN|^$' "$scratch/procs.out"
    echo "routed_flow: the row, tap and fill procedures failed their cases"
    failed=1
fi

# each planted fault in a copy of the procedures must fail the case its header names first
for patch in "$root"/tests/routed/*.patch; do
    name=$(basename "$patch" .patch)
    case=$(grep -o -m 1 '"[^"]*"' "$patch" | head -n 1 | tr -d '"')
    mkdir -p "$scratch/$name/flow/routed"
    cp "$root/flow/routed/procs.tcl" "$scratch/$name/flow/routed/"
    if [ -z "$case" ] || ! patch -s -p1 -d "$scratch/$name" < "$patch"; then
        echo "routed_flow: $name: the patch names no case or does not apply"
        failed=1
        continue
    fi
    refused "$name" "routed_procs: failed: $case:" env ROUTED_PROCS="$scratch/$name/flow/routed/procs.tcl" \
        ROUTED_VIEWS="$root/build" ROUTED_CASE=tests/cases/routed_empty.v \
        openroad -no_init -no_splash -exit tests/routed/procs_test.tcl
done

mkdir "$scratch/no_views"
refused no_views "missing input $scratch/no_views/lef/envat_site.lef" env ROUTED_PROCS=flow/routed/procs.tcl \
    ROUTED_VIEWS="$scratch/no_views" ROUTED_CASE=tests/cases/routed_empty.v \
    openroad -no_init -no_splash -exit tests/routed/procs_test.tcl
refused no_lef rep_nolef_x8 flow/routed/run.sh tests/cases/routed_no_lef.v "$scratch/no_lef"
refused no_netlist tests/cases/routed_missing.v flow/routed/run.sh tests/cases/routed_missing.v "$scratch/no_netlist"
refused no_gds rep_nogds_x8 "$PYTHON_EXE" flow/routed/merge.py "$scratch/no_gds.def" "$scratch/no_gds.gds"
mkdir "$scratch/no_liberty"
touch "$scratch/no_liberty/envat_routed.odb"
refused no_liberty "sta: inputs failed: missing input $scratch/missing.lib" env ROUTED_RESULTS="$scratch/no_liberty" \
    ROUTED_LIBERTY="$scratch/missing.lib" openroad -no_init -no_splash -exit flow/routed/sta.tcl

[ "$failed" -eq 0 ] || exit 1
echo "routed_flow: the row, tap and fill cases pass, each planted fault fails its case, and missing views, a cell without LEF or GDS, a missing netlist and a missing Liberty are named"
