# ==============================================================================
# final_timing.tcl   routed design's slack at one corner
# ==============================================================================

read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $::env(CORNER_LIBS) {
  puts "liberty $library"
  read_liberty $library
}
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

puts "corner $::env(CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded

# ------------------------------------------------------------------------------
# Kept cells and supplies
# ------------------------------------------------------------------------------

# A dont_touch cell is skipped by global_connect, so its supply pins are
# listed here with the nets that reach them.
foreach inst [[ord::get_db_block] getInsts] {
  set supplies {}
  foreach iterm [$inst getITerms] {
    set type [$iterm getSigType]
    if { $type == "POWER" || $type == "GROUND" } {
      set net [$iterm getNet]
      set name [expr { $net == "NULL" ? "-" : [$net getName] }]
      lappend supplies "[[$iterm getMTerm] getName]=$name"
    }
  }
  set kept [expr { [$inst isDoNotTouch] ? "kept" : "free" }]
  puts "cell [$inst getName] [[$inst getMaster] getName] $kept [join $supplies ,]"
}
