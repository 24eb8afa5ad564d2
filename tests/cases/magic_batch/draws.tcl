# ------------------------------------------------------------------------------
# draws.tcl : paints one box and prints the arguments
# ------------------------------------------------------------------------------
load magic_batch_case -silent
box 0 0 10 10
paint metal1
puts "ARGS $::argv"
