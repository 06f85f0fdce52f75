# dip_post.tcl: fast-fall figures of a run of benches/dip.sp

lappend auto_path tcl
package require abers

# Judge every case against the corner's rail
::abers::por::post_main dip_post ::abers::dip::lines
