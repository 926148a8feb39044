# ==============================================================================
# report.tcl : slack and power of the routed sequencer at one corner
# ==============================================================================

set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rcx     $::env(PDK_ROOT)/sky130A/libs.tech/openlane
set results $::env(KURTAU_RESULTS)

# Corner views
#       corner    Liberty                                 extraction rules
array set views {
        slow      {sky130_fd_sc_hd__ss_100C_1v60.lib      rules.openrcx.sky130A.max.calibre}
        fast      {sky130_fd_sc_hd__ff_n40C_1v95.lib      rules.openrcx.sky130A.min.calibre}
        typical   {sky130_fd_sc_hd__tt_025C_1v80.lib      rules.openrcx.sky130A.nom.calibre}
}
set corner $::env(KURTAU_CORNER)
lassign $views($corner) liberty rules

# Routed design
read_liberty $kit_lib/$liberty
read_db $results/5_route.odb
if {$corner eq "slow"} {
  write_verilog $results/5_route.v
}

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx/$rules
write_spef $results/5_route_$corner.spef
read_spef $results/5_route_$corner.spef

# Constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(KURTAU_SDC)
set_propagated_clock [all_clocks]

# Timing
puts "corner $corner: $kit_lib/$liberty $rcx/$rules"
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
report_tns -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Power
# Every pin's activity comes from the testbench's run of the routed netlist
# over the counting window, so no pin may be left to a default activity.
if {$corner eq "typical"} {
  read_vcd -scope kurtau_seq_tb/dut $::env(KURTAU_VCD)
  report_activity_annotation
  report_power -digits 6
}
