# lowrail_post.tcl: low-rail figures of a run of benches/lowrail.sp

lappend auto_path tcl
package require abers

# Judge both sweeps against the corner's rail and the three rises
::abers::por::post_main lowrail_post ::abers::lowrail::lines
