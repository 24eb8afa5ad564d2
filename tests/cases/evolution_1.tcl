# ------------------------------------------------------------------------------
# evolution_1.tcl : linear integration, linear sampling
# ------------------------------------------------------------------------------
# Io/gm of 2.9 V lies far above both jumps.

set evolution 1

set parameters {
    C         0.5e-12
    V1        1.4
    V2        0.4
    Cp        0.2e-12
    Cl        0.2e-12
    Co        2e-12
    Cn        1e-12
    Vn2       0.4
    gm        0.35e-3
    Io        1e-3
    window_i  15e-9
    window_s  15e-9
}

set state {
    va        0.004
    vo        1.0
}
