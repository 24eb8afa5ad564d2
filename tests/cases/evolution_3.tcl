# ------------------------------------------------------------------------------
# evolution_3.tcl : full slewing, then linear sampling
# ------------------------------------------------------------------------------
# The sampling jump cancels the summing-node voltage left by slewing.

set evolution 3

set parameters {
    C         0.5e-12
    V1        1.4
    V2        0.4
    Cp        0.2e-12
    Cl        0.2e-12
    Co        2e-12
    Cn        1e-12
    Vn2       1.21
    gm        0.1e-3
    Io        10e-6
    window_i  20e-9
    window_s  20e-9
}

set state {
    va        0
    vo        0.9
}
