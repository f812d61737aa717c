# Code decoder final checks

source $::env(SCRIPTS_DIR)/util.tcl

# Load the routed block
# The slow and fast views come from CORNERS, and the constraints from the project's own SDC,
# so that the derate is certain to be applied.
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(DECODER_SDC)

# Annotate the extracted wiring
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

set lines [list "outputs [llength [all_outputs]]"]

# Worst slack at each corner
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set paths [find_timing_paths -corner $corner -path_delay $delay \
      -group_path_count 1000 -endpoint_path_count 1]
    set worst none
    set endpoints [list]
    foreach path $paths {
      set slack [get_property $path slack]
      lappend endpoints [get_full_name [get_property $path endpoint]]
      if { $worst == "none" || $slack < $worst } {
        set worst $slack
      }
    }
    lappend lines "slack $corner $delay $worst endpoints [llength [lsort -unique $endpoints]]"
  }
}

# Antenna check of the routed nets
lappend lines "antenna_nets [check_antennas]"

# Write the report last
# A run that stops early leaves no report.
set report [open $::env(DECODER_CHECKS) w]
puts $report [join $lines "\n"]
close $report
