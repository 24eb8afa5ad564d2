# ------------------------------------------------------------------------------
# evolution_4.tcl : linear integration, partial slewing in sampling
# ------------------------------------------------------------------------------
# A 0.1 V input step against an 0.8 V sampling step. Cp and Cl are larger than
# the integrator's, and the summing node starts charged.

set evolution 4

set parameters {
    C         0.5e-12
    V1        0.9
    V2        0.8
    Cp        0.35e-12
    Cl        0.6e-12
    Co        2e-12
    Cn        1e-12
    Vn2       0.4
    gm        0.4e-3
    Io        60e-6
    window_i  20e-9
    window_s  20e-9
}

set state {
    va        -0.03
    vo        1.2
}
