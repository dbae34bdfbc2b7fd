# SETUP
# The flow's variables name the results and each corner's Liberty, so only one corner is loaded here.
source $::env(TIMING_VARS)
set corner $::env(TIMING_CORNER)
set report $::env(TIMING_REPORT)
set results $::env(RESULTS_DIR)

read_db $results/6_final.odb
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# UNCLOCKED REGISTERS
# A register that no clock reaches has no setup or hold check, so its slack would be missing unseen.
set unclocked 0
foreach pin [all_registers -clock_pins] {
  if { [llength [get_property $pin clocks]] == 0 } {
    incr unclocked
  }
}
if { $unclocked > 0 } {
  error "$unclocked register clock pins have no clock at the $corner corner"
}

# REPORTS
report_checks -path_delay max -format full_clock_expanded -digits 4 > $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
