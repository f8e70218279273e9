#!/usr/bin/env bash
# Decimator flow run
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/decimator/base
reports=$work/reports/ihp-sg13g2/decimator/base

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
cd "$root"

# Run the stock flow to the final database
echo "flow: synthesis to final layout in $work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$(nproc)"

# Take slack, antennas and power from the final layout
echo "flow: slack at slow and fast, power at typical"
cat > "$work/figures.tcl" <<TCL
define_corners slow fast typ
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
write_sdc $reports/figures.sdc

foreach corner {slow fast} {
  set scene [sta::find_scene \$corner]
  puts "figure setup_slack_s \$corner [sta::worst_slack_scene \$scene max]"
  puts "figure hold_slack_s \$corner [sta::worst_slack_scene \$scene min]"
  report_checks -path_delay min_max -scenes \$corner -format full_clock_expanded >> $reports/figures_paths.rpt
}

# Toggle dp and dn every fifth clock, hold pd and m_sel
set_power_activity -input -activity 0.2
set_power_activity -input_ports {pd m_sel*} -activity 0
set power [sta::design_power [sta::find_scene typ]]
puts "figure power_w typ [lindex \$power 3]"
report_power -scene typ > $reports/figures_power.rpt

puts "figure antenna_nets final [check_antennas -report_file $reports/figures_antennas.log]"
TCL
openroad -no_init -exit "$work/figures.tcl" | tee "$reports/figures.log"
echo "flow: done"
