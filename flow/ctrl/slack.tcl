# Worst setup and hold slack of the routed ctrl at one Liberty corner (SLACK_CORNER = slow or fast)
set root [file normalize [file join [file dirname [info script]] .. ..]]
set results [file join $root build/flow/results/sky130hd/ctrl/base]
set liberty_dir [file join $::env(PDK_ROOT) sky130A/libs.ref/sky130_fd_sc_hd/lib]

set views {slow ss_n40C_1v60 fast ff_n40C_1v95}
if {![info exists ::env(SLACK_CORNER)] || ![dict exists $views $::env(SLACK_CORNER)]} {
  puts stderr "SLACK_CORNER must be slow or fast"
  exit 1
}
set liberty [file join $liberty_dir sky130_fd_sc_hd__[dict get $views $::env(SLACK_CORNER)].lib]

# routed block
read_liberty $liberty
read_db [file join $results 6_final.odb]
read_sdc [file join $root flow/ctrl/ctrl.sdc]
read_spef [file join $results 6_final.spef]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
