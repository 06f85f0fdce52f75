# pkgIndex.tcl: the abers package (Tcl 8.6), for tclsh and the Magic console.
package ifneeded abers 0.1 [list source [file join $dir abers.tcl]]
# Helpers of the tcltest files (tests/*.test); not loaded by abers itself.
package ifneeded abers::testkit 0.1 [list source [file join $dir testkit.tcl]]
