# A register that no clock reaches has no setup or hold check, so its slack would be missing from the
# flow's report unseen. The flow stops here instead.
set unclocked 0
foreach pin [all_registers -clock_pins] {
  if { [llength [get_property $pin clocks]] == 0 } {
    incr unclocked
  }
}
if { $unclocked > 0 } {
  error "$unclocked register clock pins have no clock"
}
