#-------------------------------------------------------------------------------
# timer.tcl  timer settings for every flow step
#-------------------------------------------------------------------------------

# timing through preset and clear arcs, as in constraint.sdc
set ::sta_preset_clear_arcs_enabled 1
