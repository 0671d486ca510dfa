foreach name {FINAL_ODB FINAL_SPEF MARCH_SDC_FILE SLOW_LIB FAST_LIB} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    puts stderr "slack.tcl: $name names no file"
    exit 1
  }
}

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)
set ::clock_tree_built 1
source $::env(MARCH_SDC_FILE)

# The SDC sets the loads after the first read, so the parasitics are read again.
read_spef $::env(FINAL_SPEF)

foreach corner {slow fast} {
  puts [format "slack %s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "slack %s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
