# ------------------------------------------------------------------------------
# evolution_8.tcl : partial slewing, then full slewing in sampling
# ------------------------------------------------------------------------------
# 30 uA ends slewing at 16 ns of 22 ns, and cannot cross the sampling step in 15 ns.

set evolution 8

set parameters {
    C         0.5e-12
    V1        1.4
    V2        0.4
    Cp        0.2e-12
    Cl        0.2e-12
    Co        2e-12
    Cn        1e-12
    Vn2       0.4
    gm        0.4e-3
    Io        30e-6
    window_i  22e-9
    window_s  15e-9
}

set state {
    va        0
    vo        1.0
}
