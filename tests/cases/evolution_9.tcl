# ------------------------------------------------------------------------------
# evolution_9.tcl : full slewing in both phases
# ------------------------------------------------------------------------------
# 10 uA slews 0.2 V in either window.

set evolution 9

set parameters {
    C         0.5e-12
    V1        1.4
    V2        0.4
    Cp        0.2e-12
    Cl        0.2e-12
    Co        2e-12
    Cn        1e-12
    Vn2       0.4
    gm        0.2e-3
    Io        10e-6
    window_i  20e-9
    window_s  20e-9
}

set state {
    va        0.002
    vo        1.0
}
