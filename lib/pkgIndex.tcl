# ------------------------------------------------------------------------------
# pkgIndex.tcl : package index of the wigsettle generators
# ------------------------------------------------------------------------------
package ifneeded wigsettle 0.1 [list source [file join $dir wigsettle.tcl]]
