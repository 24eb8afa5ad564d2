# ------------------------------------------------------------------------------
# evolution_2.tcl : partial slewing, then linear sampling
# ------------------------------------------------------------------------------
# The next-stage reference sits near vo, so the sampling jump stays below Io/gm.
# Cp and Cl are larger than the integrator's, and the summing node starts charged.

set evolution 2

set parameters {
    C         0.5e-12
    V1        1.4
    V2        0.4
    Cp        0.35e-12
    Cl        0.6e-12
    Co        2e-12
    Cn        1e-12
    Vn2       1.1
    gm        0.4e-3
    Io        80e-6
    window_i  15e-9
    window_s  12e-9
}

set state {
    va        0.04
    vo        1.0
}
