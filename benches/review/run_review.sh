#!/usr/bin/env bash
# ==============================================================================
# run_review.sh    review decks at the three corners, with a table
# ==============================================================================

set -u

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
kit="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined"
logs="$(mktemp -d "${TMPDIR:-/tmp}/review.XXXXXX")"
status=0

# ------------------------------------------------------------------------------
# Corner header from the kit
# ------------------------------------------------------------------------------

write_corner() {
    local fet=$1 res=$2 cap=$3 rescap=$4 temp=$5 vdd=$6
    local header="$here/corner.spice"
    local file

    # A link left from a hand run would carry the write into its target.
    rm -f "$header"
    {
        echo "* corner header from the kit, fet $fet, res $res, cap $cap"
        echo ".param MC_MM_SWITCH=0"
        echo ".param MC_PR_SWITCH=0"
        echo ".param corner_factor=1"
        echo ".param process_mc_factor=1"
        echo ".param mismatch_factor=1"
        for file in \
            "continuous/parameters_fet_$fet.spice" \
            "continuous/parameters_res_$res.spice" \
            "continuous/parameters_cap_$cap.spice" \
            continuous/models_global.spice \
            continuous/models_fet.spice \
            continuous/models_bjt.spice \
            continuous/models_diodes.spice \
            continuous/models_resistors.spice \
            continuous/models_capacitors.spice \
            "corners/$fet.spice" \
            "corners/$fet/specialized_cells.spice" \
            "rescap/$rescap.spice" \
            "rescap/${rescap}__lin.spice"; do
            if [[ ! -f "$kit/$file" ]]; then
                echo "missing kit file $kit/$file" >&2
                return 1
            fi
            echo ".include $kit/$file"
        done
        echo ".option seed=1"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        echo ".param vref=0.9"
        echo ".param vcm=$(awk -v v="$vdd" 'BEGIN { printf "%g", v / 2 }')"
    } > "$header"
}

# ------------------------------------------------------------------------------
# One deck
# ------------------------------------------------------------------------------

# Prints one table row; a deck that stops before its pass line counts as failed.
run_deck() {
    local corner=$1 deck=$2
    shift 2
    local log="$logs/${deck%.sp}_$corner.log"
    local figures="" name value verdict

    (cd "$here" && ngspice -b "$deck") > "$log" 2>&1
    for name in "$@"; do
        value="$(awk -v n="$name" '$1 == n && $2 == "=" { v = $3 } END { print v }' "$log")"
        figures+="$name=${value:-none}  "
    done
    verdict="$(awk '$1 == "pass" && $2 == "=" { v = $3 } END { print v }' "$log")"
    case "$verdict" in
        1) verdict=pass ;;
        0) verdict=FAIL; status=1 ;;
        *) verdict=ERROR; status=1 ;;
    esac
    printf '%-8s %-16s %-6s %s\n' "$corner" "$deck" "$verdict" "$figures"
}

skip_deck() {
    printf '%-8s %-16s %-6s %s\n' "$1" "$2" skip "$3"
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

printf '%-8s %-16s %-6s %s\n' corner deck result figures
for corner in tt ss_cold ff_hot; do
    case $corner in
        tt)      write_corner tt nom  nom  res_typical__cap_typical 27  1.8  ;;
        ss_cold) write_corner ss high high res_high__cap_high       -20 1.62 ;;
        ff_hot)  write_corner ff low  low  res_low__cap_low         85  1.98 ;;
    esac || { echo "no header for $corner" >&2; status=1; continue; }

    run_deck "$corner" assist_sweep.sp assist_err_pct ota1_out_change_na rin_kohm
    run_deck "$corner" dac_op.sp servo_headroom_mv dac_cell_err_pct dac_copy_err_pct

    if [[ $corner == ff_hot ]]; then
        run_deck "$corner" copy_swing.sp copy_err_pct x1_peak_mv
    else
        skip_deck "$corner" copy_swing.sp "x1 peaks are set for ff_hot only"
    fi

    if [[ $corner == tt ]]; then
        run_deck "$corner" lc_break.sp pm_lc_deg pm_tian_deg f_lc_mhz f_tian_mhz
    else
        skip_deck "$corner" lc_break.sp "compared once, at tt"
    fi
done

echo "logs in $logs"
exit $status
