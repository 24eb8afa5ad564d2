# ------------------------------------------------------------------------------
# stops.tcl : raises an error after one line of output
# ------------------------------------------------------------------------------
puts "BEFORE"
error "stopped on purpose"
