#!/bin/sh
# Runs the primitives' benches on candidate sizes at the corners that set each size.
# Each candidate's schematic is exported by xschem from a sizes file that changes only its
# keys, and the bench runs with the kit's combined models, the set that signoff's decks include.

cd "$(dirname "$0")/.." || exit 1
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
list=${1:-sizing/candidates.txt}
[ -f "$list" ] || { echo "candidates: no list $list" >&2; exit 1; }
work=build/candidates
rm -rf "$work"
mkdir -p "$work"

# Corners and figures of each cell: process, temperature, supply, figure
corners() {
    case $1 in
        summing_switch|parking_switch) printf '%s\n' "fs 60 0.9 ioff_na" "ss 0 0.9 ron_vr_kohm" \
            "sf 0 0.9 ron_vr_kohm" "fs 0 0.9 ron_vr_kohm" "ss 0 0.7 ron_vr_kohm" ;;
        plate_switch) printf '%s\n' "ff 60 0.9 ioff_na" "fs 60 0.9 ioff_na" "ss 0 0.9 ron_max_kohm" \
            "sf 0 0.9 ron_max_kohm" "ss 0 0.7 ron_max_kohm" ;;
        inverter) printf '%s\n' "sf 0 0.9 trip_v" "fs 60 0.9 trip_v" "ss 0 0.9 gbp_khz" \
            "ss 0 0.7 gbp_khz" "ff 60 0.9 idd_na" ;;
    esac
}

index=0
status=0
while read -r cell keys; do
    case $cell in
        ''|'#'*) continue ;;
    esac
    index=$((index + 1))
    folder=$work/$index

    # Sizes file of the candidate
    mkdir -p "$folder"
    {
        echo "source [file normalize design/sizes.tcl]"
        echo "namespace eval tilsa::size {"
        for pair in $keys; do
            echo "    dict set $cell ${pair%%=*} ${pair#*=}"
        done
        echo "}"
    } > "$folder/sizes.tcl"
    if ! TILSA_SIZES=$folder/sizes.tcl TILSA_BUILD=$folder sh xschem/netlist.sh > "$folder/netlist.log" 2>&1; then
        echo "candidates: $cell $keys: no netlist, see $folder/netlist.log" >&2
        status=1
        continue
    fi

    # Bench at each corner
    line="$cell $keys"
    for corner in $(corners "$cell" | tr ' ' ':'); do
        set -- $(echo "$corner" | tr ':' ' ')
        run=$folder/$1_$2_$3
        mkdir -p "$run"
        # A switch's bench takes in the common switch measures, which hold the supply, and a
        # copy of the inverter
        {
            head -n 1 "benches/$cell.sp"
            echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $1"
            echo ".temp $2"
            echo ".include $PWD/$folder/netlist/$cell.spice"
            [ "$cell" = inverter ] || echo ".include $PWD/$folder/netlist/inverter.spice"
            tail -n +2 "benches/$cell.sp" | sed -e '/^\.include switch\.sp$/{r benches/switch.sp' -e 'd}'
        } | sed "s/^\.param vdd=.*/.param vdd=$3/" > "$run/run.sp"
        printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$run/.spiceinit"
        (cd "$run" && ngspice -b run.sp > run.log 2>&1)
        value=$(awk -v name="$4" '$1 == name && $2 == "=" { print $3 }' "$run/run.log" | tail -n 1)
        if [ -z "$value" ]; then
            echo "candidates: $cell $keys: no $4 at $1 $2 C $3 V, see $run/run.log" >&2
            status=1
            value=none
        fi
        line="$line | $4 $1_$2 $3 V = $value"
    done
    echo "$line"
done < "$list"
exit $status
