# ------------------------------------------------------------------------------
# bad_samples.tcl : a sample table whose cell must not be written
# ------------------------------------------------------------------------------
namespace eval samples {
    variable cells {
        bad_mirror {
            mirror type sky130_fd_pr__nfet_01v8 w 2.0 l 0.1 ratio {1 4}
                   gate g source vss drains {da db}
        }
    }
}
