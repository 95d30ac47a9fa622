#!/usr/bin/env bash
# ibahold_ctrl through the stock flow

set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$flow_dir/../../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl/flow}
design_path=sky130hd/ibahold_ctrl/base
start=$SECONDS

fail() {
    echo "ctrl_flow: $*" >&2
    exit 1
}

# Check the tools and the kit
: "${FLOW_HOME:?ctrl_flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?ctrl_flow: PDK_ROOT is not set}"
[[ -f $FLOW_HOME/Makefile ]] || fail "no stock flow Makefile under $FLOW_HOME"
for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[[ -f $flow_dir/figures.py ]] || fail "missing $flow_dir/figures.py"

# Point the flow at the work folder
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work")

# Take each corner's Liberty from the flow settings
rcx_dir=$PDK_ROOT/sky130A/libs.tech/openlane
declare -A rules=([slow]=$rcx_dir/rules.openrcx.sky130A.max.calibre [fast]=$rcx_dir/rules.openrcx.sky130A.min.calibre)
declare -A liberty
for corner in slow fast; do
    key=${corner^^}_LIB_FILES
    liberty[$corner]=$("${flow[@]}" -s "print-$key" | sed -n "s/^$key: *//p") \
        || fail "cannot read $key from the flow settings"
    [[ -n ${liberty[$corner]} ]] || fail "the flow settings give no $key"
    for file in ${liberty[$corner]}; do
        [[ -f $file ]] || fail "missing Liberty $file"
    done
    [[ -f ${rules[$corner]} ]] || fail "missing extraction rules ${rules[$corner]}"
done

# Start from an empty work folder
rm -rf "$work"/{results,logs,reports,objects} "$work"/sta_*
echo "ctrl_flow: running the stock flow in $work"

# Run RTL to a finished layout
if ! "${flow[@]}" finish >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
[[ -f $work/results/$design_path/6_final.odb ]] || fail "the flow left no 6_final.odb"
echo "ctrl_flow: flow finished in $((SECONDS - start)) s"

# Time the routed design at each corner
# Each corner gets its own session, because OpenRCX takes one rule set a run (max RC with the slow cells, min RC with the fast ones).
cat >"$work/sta.tcl" <<'EOF'
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
foreach library $::env(CTRL_LIBERTY) {
    read_liberty $library
}
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CTRL_RULES)
write_spef $::env(CTRL_SPEF)
read_spef $::env(CTRL_SPEF)

check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -fields {slew cap}
report_checks -path_delay min -fields {slew cap}
puts "ctrl_sta setup [worst_slack -max]"
puts "ctrl_sta hold [worst_slack -min]"
EOF
for corner in slow fast; do
    log=$work/sta_$corner.log
    if ! CTRL_LIBERTY=${liberty[$corner]} CTRL_RULES=${rules[$corner]} CTRL_ODB=$work/results/$design_path/6_final.odb \
            CTRL_SDC=$flow_dir/constraint.sdc CTRL_SPEF=$work/sta_$corner.spef \
            openroad -no_init -exit -threads 1 "$work/sta.tcl" >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at the $corner corner failed, see $log"
    fi
    echo "ctrl_flow: timed the $corner corner, see $log"
done

# Read the figures
python3 "$flow_dir/figures.py" "$work" "$design_path"
echo "ctrl_flow: done in $((SECONDS - start)) s"
