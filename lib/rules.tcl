# ------------------------------------------------------------------------------
# rules.tcl : sky130A layout rules used by the generators
# ------------------------------------------------------------------------------
# Values in um, taken from the drc section of the kit's sky130A.tech. Where
# a generator keeps a margin above a rule, the margin is in the generator.

namespace eval wigsettle {
    variable rules
    array set rules {
        grid            0.005
        diff.width      0.15
        diff.space      0.27
        poly.width      0.15
        poly.space      0.21
        poly.diff       0.075
        poly.overhang   0.13
        diff.overhang   0.25
        licon.size      0.17
        licon.space     0.17
        licon.diff      0.04
        licon.diff.dir  0.06
        licon.tap.dir   0.12
        licon.gate      0.055
        licon.poly      0.05
        licon.poly.dir  0.08
        pc.diff         0.19
        pc.pdiff        0.235
        li.width        0.17
        li.space        0.17
        li.licon.dir    0.08
        mcon.size       0.17
        mcon.space      0.19
        m1.mcon         0.03
        m1.mcon.dir     0.06
        m1.width        0.14
        m1.space        0.14
        via.size        0.15
        via.space       0.17
        m1.via          0.055
        m1.via.dir      0.085
        m2.via          0.055
        m2.via.dir      0.085
        m2.width        0.14
        m2.space        0.14
        via2.size       0.2
        m2.via2         0.04
        m2.via2.dir     0.085
        m3.via2         0.065
        m3.width        0.3
        nwell.width     0.84
        nwell.space     1.27
        nwell.pdiff     0.18
        nwell.ndiff     0.34
        tap.diff        0.27
        m3.space        0.3
        via3.size       0.2
        m3.via3         0.06
        m4.space        0.3
        capm.m3.space   1.34
        res.head        2.16
        res.space       0.21
        res.diff        0.48
    }
    # rule names of the kit's deck for each value, in the same order
    variable rule_names
    array set rule_names {
        diff.width      difftap.1
        diff.space      difftap.3
        poly.width      poly.1a
        poly.space      poly.2
        poly.diff       poly.4
        poly.overhang   poly.8
        diff.overhang   poly.7
        licon.size      licon.1
        licon.space     licon.2
        licon.diff      licon.5a
        licon.diff.dir  licon.5c
        licon.tap.dir   licon.7
        licon.gate      licon.11
        licon.poly      licon.8
        licon.poly.dir  licon.8a
        pc.diff         licon.14
        pc.pdiff        licon.9 + psdm.5a
        li.width        li.1
        li.space        li.3
        li.licon.dir    li.5
        mcon.size       ct.1
        mcon.space      ct.2
        m1.mcon         ct.4
        m1.mcon.dir     m1.5
        m1.width        m1.1
        m1.space        m1.2
        via.size        via.1a
        via.space       via.2
        m1.via          via.4a
        m1.via.dir      via.5a
        m2.via          m2.4
        m2.via.dir      m2.5
        m2.width        m2.1
        m2.space        m2.2
        via2.size       via2.1a
        m2.via2         via2.4
        m2.via2.dir     via2.4a
        m3.via2         met3.4
        m3.width        met3.1
        nwell.width     nwell.1
        nwell.space     nwell.2a
        nwell.pdiff     nwell.5
        nwell.ndiff     diff/tap.9
        tap.diff        difftap.3
        m3.space        met3.2
        via3.size       via3.1
        m3.via3         via3.4
        m4.space        met4.2
        capm.m3.space   capm.11
        res.head        licon.1c + li.5
        res.space       poly.2
        res.diff        poly.9
    }

    proc rule {name} {
        variable rules
        if {![info exists rules($name)]} {
            error "wigsettle: no rule named $name"
        }
        return $rules($name)
    }
}
