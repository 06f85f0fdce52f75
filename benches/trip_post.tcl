# trip_post.tcl: trip figures of a run of benches/trip.sp

lappend auto_path tcl
package require abers

# Judge both ramps against the corner's rail
::abers::por::post_main trip_post ::abers::trip::lines
