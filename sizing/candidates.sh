#!/bin/sh
# Run the primitives' benches on candidate sizes at the corners that set each size

cd "$(dirname "$0")/.." || exit 1
list=${1:-sizing/candidates.txt}
[ -f "$list" ] || { echo "candidates: no list $list" >&2; exit 1; }
work=$PWD/build/candidates
rm -rf "$work"
mkdir -p "$work"

# Corner, supply and figure of each run of a cell, the corners named as in signoff/primitives_spec.toml
runs() {
    case $1 in
        summing_switch|parking_switch) printf '%s\n' "fs_60 0.9 ioff_na" "ss_0 0.9 ron_vr_kohm" \
            "sf_0 0.9 ron_vr_kohm" "fs_0 0.9 ron_vr_kohm" "ss_0 0.7 ron_vr_kohm" ;;
        plate_switch) printf '%s\n' "ff_60 0.9 ioff_na" "fs_60 0.9 ioff_na" "ss_0 0.9 ron_max_kohm" \
            "sf_0 0.9 ron_max_kohm" "ss_0 0.7 ron_max_kohm" ;;
        inverter) printf '%s\n' "sf_0 0.9 trip_v" "fs_60 0.9 trip_v" "ss_0 0.9 gbp_khz" \
            "ss_0 0.7 gbp_khz" "ff_60 0.9 idd_na" ;;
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
    # A switch's bench takes a copy of the inverter, whose trip point sets V_R.
    netlists=$folder/netlist/$cell.spice
    [ "$cell" = inverter ] || netlists="$netlists $folder/netlist/inverter.spice"
    line="$cell $keys"
    while read -r corner supply figure; do
        run=$folder/${corner}_$supply
        mkdir -p "$run"
        printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$run/.spiceinit"
        value=
        if tclsh sizing/deck.tcl -bench "benches/$cell.sp" -corner "$corner" -vdd "$supply" \
                -netlists "$netlists" > "$run/run.sp"; then
            (cd "$run" && ngspice -b run.sp > run.log 2>&1 < /dev/null)
            value=$(awk -v name="$figure" '$1 == name && $2 == "=" { print $3 }' "$run/run.log" | tail -n 1)
        fi
        if [ -z "$value" ]; then
            echo "candidates: $cell $keys: no $figure at $corner and $supply V, see $run" >&2
            status=1
            value=none
        fi
        line="$line | $figure $corner $supply V = $value"
    done <<EOF
$(runs "$cell")
EOF
    echo "$line"
done < "$list"
exit $status
