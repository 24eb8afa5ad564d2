# ------------------------------------------------------------------------------
# caps_samples.tcl : sample cells of the capacitor array generator
# ------------------------------------------------------------------------------

# A unit of 15.66 um gives 0.500 pF with the kit's area formula at nominal.
namespace eval samples {
    variable cells
    set cells [dict merge $cells {
        caps_14 {
            caparray w 10.0 l 10.0 counts {1 4}
                     tops {ta tb} bottoms {ba bb} shield shield
        }
        caps_142 {
            caparray w 15.66 l 15.66 counts {1 4 2}
                     tops {t1 to tn} bottoms {b1 bo bn} shield shield
        }
    }]
}
