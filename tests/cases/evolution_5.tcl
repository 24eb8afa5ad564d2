# ------------------------------------------------------------------------------
# evolution_5.tcl : partial slewing in both phases
# ------------------------------------------------------------------------------
# The sizing point of the plan, gm 0.6 mS and Io 80 uA in 22 ns windows.

set evolution 5

set parameters {
    C         0.5e-12
    V1        1.4
    V2        0.4
    Cp        0.2e-12
    Cl        0.2e-12
    Co        2e-12
    Cn        1e-12
    Vn2       0.4
    gm        0.6e-3
    Io        80e-6
    window_i  22e-9
    window_s  22e-9
}

set state {
    va        0
    vo        1.0
}
