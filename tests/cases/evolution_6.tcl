# ------------------------------------------------------------------------------
# evolution_6.tcl : full slewing, then partial slewing in sampling
# ------------------------------------------------------------------------------
# A short integration window and a long sampling window.

set evolution 6

set parameters {
    C         0.5e-12
    V1        0.4
    V2        1.4
    Cp        0.2e-12
    Cl        0.2e-12
    Co        2e-12
    Cn        1e-12
    Vn2       0.4
    gm        0.5e-3
    Io        40e-6
    window_i  8e-9
    window_s  22e-9
}

set state {
    va        0
    vo        1.0
}
