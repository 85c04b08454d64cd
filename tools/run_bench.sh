#!/usr/bin/env bash
# Run one bench at one corner, outside sign-off
#
# usage: tools/run_bench.sh [--extracted] BENCH PROCESS VDD TEMP [CAP [RES [NAME=VALUE ...]]]
# for example: tools/run_bench.sh --extracted calibration ff 1.08 85 wcs bcs
set -euo pipefail

# With --extracted, every block in build/extracted (from `signoff extract`)
# replaces its schematic
extracted=no
if [ "${1:-}" = "--extracted" ]; then
    extracted=yes
    shift
fi
if [ "$#" -lt 4 ]; then
    sed -n 4,5p "$0" | cut -c3-
    exit 2
fi
bench=$1 process=$2 vdd=$3 temp=$4 cap=${5:-typ} res=${6:-typ}
shift $(( $# < 6 ? $# : 6 ))
root=$(cd "$(dirname "$0")/.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
deck=$root/benches/$bench.sp
test -f "$deck" || { echo "run_bench: no deck $deck"; exit 1; }

# Name the folder after the corner and every changed parameter
label="${process}_${vdd}V_${temp}C_cap${cap}_res${res}"
[ "$extracted" = yes ] && label="${label}_extracted"
for setting in "$@"; do label="${label}_${setting//=/}"; done
folder=$root/build/benches/$bench/$label
rm -rf "$folder"
mkdir -p "$folder"
echo "run_bench: $bench at $label in $folder"

# Write ngspice's start-up file
cat > "$folder/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
$(for model in "$pdk"/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $model"; done)
setcs sourcepath = ( \$sourcepath $pdk/libs.tech/ngspice/models $pdk/libs.ref/sg13g2_stdcell/spice )
INIT

# With --extracted, run in a copy of the tree whose cells/ holds the extracted
# blocks in place of their schematics. Every other folder links to the
# project's own, so decks that reach the cells through benches/fixture.spice
# see the extracted blocks too.
tree=$root
if [ "$extracted" = yes ]; then
    tree=$folder/tree
    mkdir -p "$tree/cells"
    for entry in "$root"/*; do
        [ "$(basename "$entry")" = cells ] || ln -s "$entry" "$tree/$(basename "$entry")"
    done
    cp "$root"/cells/*.spice "$tree/cells/"
    found=0
    for netlist in "$root"/build/extracted/*.spice; do
        [ -f "$netlist" ] || continue
        cp "$netlist" "$tree/cells/$(basename "$netlist")"
        echo "run_bench: extracted $(basename "$netlist" .spice)"
        found=1
    done
    [ "$found" = 1 ] || { echo "run_bench: no extracted netlist in build/extracted"; exit 1; }
fi

# Swap the corner's models in, and set its supply, temperature and parameters last
{
    sed -e "s|\$ROOT|$tree|g" -e "s|mos_tt\$|mos_$process|" -e "s|cap_typ\$|cap_$cap|" -e "s|res_typ\$|res_$res|" \
        -e '/^\.end$/d' "$deck"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    for setting in "$@"; do echo ".param $setting"; done
    echo ".end"
} > "$folder/$bench.sp"

cd "$folder"
export ROOT="$tree"
ngspice -b "$bench.sp" > run.log 2>&1 || { tail -n 30 run.log; echo "run_bench: ngspice failed"; exit 1; }
if grep -qE '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted' run.log; then
    grep -E '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted' run.log | head -n 5
    echo "run_bench: ngspice reported an error"
    exit 1
fi

# Print the figures, and fit the periods of the linearity bench
grep -E '^[a-z_0-9]+ += +[-+0-9.eE]+$' run.log || true
if [ -f periods.txt ]; then
    python3 "$root/tools/linearity.py" periods.txt --points 11
fi
