# Sequencer timing at one corner

foreach name {TIMING_ODB TIMING_LIBERTY TIMING_RULES TIMING_SDC TIMING_CORNER TIMING_OUT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}
set corner $::env(TIMING_CORNER)
set out $::env(TIMING_OUT)

# Load one corner's Liberty and the routed design
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)

# Extract parasitics with the corner's own RC rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# Apply the constraints with the tree built
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Set the 5% derate again, so that the figures never depend on the SDC keeping it
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Write the worst path of each group
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4 > $out/setup_$corner.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4 > $out/hold_$corner.rpt
puts "timing.tcl: wrote $out/setup_$corner.rpt and $out/hold_$corner.rpt"
