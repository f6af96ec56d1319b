# ==============================================================================
# pdn.tcl   platform power grid with the kept cells connected
# ==============================================================================

# global_connect skips every dont_touch instance, which would leave the output
# stage without supply pins. The flag is lifted while the platform's grid
# connects them, then set again.
set kept_cells {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend kept_cells $inst
    $inst setDoNotTouch 0
  }
}

source $::env(PLATFORM_DIR)/pdn.tcl

foreach inst $kept_cells {
  $inst setDoNotTouch 1
}
