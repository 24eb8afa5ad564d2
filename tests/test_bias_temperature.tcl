# ------------------------------------------------------------------------------
# test_bias_temperature.tcl : extracted cgm_bias check on libs.tech
# ------------------------------------------------------------------------------
source [file join $harness::root tools check_bias_temperature.tcl]

set bias_scratch [file join [harness::scratch] bias_temperature]
file mkdir $bias_scratch

# ==============================================================================
# Band
# ==============================================================================

harness::test "a figure just inside the band passes, both signs" {
    expr {[lindex [biastemp::judge i 11.99 10.0] 1] && [lindex [biastemp::judge i 8.01 10.0] 1]}
}
harness::test "a figure just past the band fails, both signs" {
    expr {![lindex [biastemp::judge i 12.01 10.0] 1] && ![lindex [biastemp::judge i 7.99 10.0] 1]}
}
harness::test "the deviation keeps its sign" {
    expr {abs([lindex [biastemp::judge i 9.0 10.0] 0] + 0.1) < 1e-12
          && abs([lindex [biastemp::judge i 11.0 10.0] 0] - 0.1) < 1e-12}
}
harness::test_error "a garbled measured figure fails" "*is not a number ('NaN')*" {
    biastemp::judge i NaN 10.0
}

# ==============================================================================
# Netlist mapping
# ==============================================================================

set netlist [file join $bias_scratch cell.spice]
study::write_text $netlist ".subckt cell a b s\nX1 a b s sky130_fd_pr__res_xhigh_po_1p41 l=10\nX2 b s s sky130_fd_pr__res_xhigh_po_0p35 l=2\n.ends\n"
harness::test "every fixed-width res_xhigh_po becomes the generic device with its width" {
    set text [biastemp::mapped $netlist]
    expr {[string match "*X1 a b s sky130_fd_pr__res_xhigh_po w=1.41 l=10*" $text]
          && [string match "*X2 b s s sky130_fd_pr__res_xhigh_po w=0.35 l=2*" $text]
          && ![string match "*_1p41*" $text]}
}
set plain [file join $bias_scratch plain.spice]
study::write_text $plain ".subckt cell a b\nX1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
harness::test_error "a netlist without the resistor fails" "*holds no res_xhigh_po*" {
    biastemp::mapped $plain
}
harness::test_error "a missing netlist fails" "*no extracted netlist*" {
    biastemp::mapped [file join $bias_scratch none.spice]
}

# ==============================================================================
# Extracted cell
# ==============================================================================

# The make target extracts the drawn cell with signoff and runs it at
# ss_cold_low and both fast corners.
harness::test "make check-bias-temperature holds the extracted cell to the sizing" {
    lassign [harness::run make -C $harness::root --no-print-directory check-bias-temperature] code output
    puts [join [lrange [split $output \n] end-5 end] \n]
    expr {$code == 0 && [string match "*check-bias-temperature: pass*" $output]}
}
