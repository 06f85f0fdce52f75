# zin.test: the input impedance and the L-match study (tcl/abers/zin.tcl)

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*
if {[namespace which ::abers::zin::admittance] eq ""} {
    source [root tcl abers zin.tcl]
}

set tmp [scratch zin]
set pi [expr {acos(-1)}]

# Write the four source columns of a differential R parallel C, as wrdata does
# Each source is +-amp sin(wt); the differential current is V/R + C dV/dt,
# and a source's branch current is minus what it drives. extra adds terms of
# the current in t and w (harmonics, a DC); sign -1 turns the current round.
proc waves {path freq periods rp cp {amp 0.3} {extra 0} {sign 1} {steps 200}} {
    global pi
    set w [expr {2 * $pi * $freq}]
    set lines [list " time v(rfp) i(vrfp) v(rfn) i(vrfn)"]
    set n [expr {int(round($periods * $steps))}]
    for {set k 0} {$k <= $n} {incr k} {
        # uneven steps, as the solver takes them
        set t [expr {($k + 0.3 * sin(7.0 * $k) * ($k > 0 && $k < $n)) / double($steps) / $freq}]
        set vd [expr {2 * $amp * sin($w * $t)}]
        set dvd [expr {2 * $amp * $w * cos($w * $t)}]
        set id [expr {$sign * ($vd / $rp + $cp * $dvd) + [expr $extra]}]
        lappend lines [format " %.12e %.12e %.12e %.12e %.12e" $t [expr {$vd / 2}] [expr {-$id}] [expr {-$vd / 2}] $id]
    }
    spit $path [join $lines \n]\n
    return $path
}

proc figures_of {y} {
    list [format %.1f [dict get $y rp_ohm]] [format %.1f [dict get $y cp_ff]] [format %.3f [dict get $y q]]
}

# --- admittance by hand -------------------------------------------------------

# Q = 2 pi 953 MHz x 5300 Ohm x 463 fF = 5.98788e9 x 2.45390e-9 = 14.694
test zin-hand {5.3 kOhm parallel 463 fF at 953 MHz: R_p, C_p and Q by hand} -body {
    figures_of [abers::zin::admittance [waves [file join $tmp hand] 953e6 3 5300 463e-15] 953e6]
} -result {5300.0 463.0 14.694}

# 1/2 (2 x 0.3 V)^2 / 5300 Ohm = 33.962 uW
test zin-power-hand {the power at the fundamental is 1/2 V^2 / R_p} -body {
    set y [abers::zin::admittance [file join $tmp hand] 953e6]
    list [format %.3f [expr {1e6 * [dict get $y power_w]}]] [format %.4f [dict get $y vd_v]] [dict get $y periods]
} -result {33.962 0.6000 3}

test zin-hand-2g {457 Ohm parallel 692 fF at 2 GHz: Q = 3.974 by hand} -body {
    figures_of [abers::zin::admittance [waves [file join $tmp hand2g] 2e9 4 457 692e-15] 2e9]
} -result {457.0 692.0 3.974}

test zin-harmonics {a DC, a second and a third harmonic in the current leave R_p and C_p} -body {
    set extra {2e-4 + 3e-4 * sin(2 * $w * $t + 0.4) + 1e-4 * cos(3 * $w * $t)}
    figures_of [abers::zin::admittance [waves [file join $tmp harm] 953e6 3 5300 463e-15 0.3 $extra] 953e6]
} -result {5300.0 463.0 14.694}

test zin-sign {a current of the wrong sign gives power back and is refused} -body {
    abers::zin::admittance [waves [file join $tmp sign] 953e6 3 5300 463e-15 0.3 0 -1] 953e6
} -returnCodes error -match glob -result {*input conductance -0.0001887 S is not above 0, so the current's sign is wrong}

# A current that lags the voltage by 90 degrees more than it should: the
# capacitor's term with its sign turned, an inductor.
test zin-phase {a current whose reactive part lags reads inductive and is refused} -body {
    set extra {-2 * 463e-15 * 2 * 0.3 * $w * cos($w * $t)}
    abers::zin::admittance [waves [file join $tmp phase] 953e6 3 5300 463e-15 0.3 $extra] 953e6
} -returnCodes error -match glob -result {*input susceptance -0.00277* S is not above 0 (inductive)*}

test zin-half-period {a window of 2.5 periods is refused} -body {
    abers::zin::admittance [waves [file join $tmp half] 953e6 2.5 5300 463e-15] 953e6
} -returnCodes error -match glob -result {*the window holds 2.50* periods, not a whole number}

test zin-wrong-freq {the 2 GHz waveform read at 953 MHz is not whole periods and is refused} -body {
    abers::zin::admittance [file join $tmp hand2g] 953e6
} -returnCodes error -match glob -result {*periods, not a whole number}

test zin-bad-freq {a frequency of 0 is refused} -body {
    abers::zin::admittance [file join $tmp hand] 0
} -returnCodes error -result {zin: frequency '0' is not a positive number}

test zin-garbled {a word among the numbers is refused} -body {
    set lines [split [slurp [file join $tmp hand]] \n]
    lset lines 40 " 1.2e-10 0.1 x 0.1 0.1"
    spit [file join $tmp garbled] [join $lines \n]
    abers::zin::admittance [file join $tmp garbled] 953e6
} -returnCodes error -match glob -result {*line 41: 'x' is not a number}

test zin-cut {a row cut short is refused} -body {
    set text [slurp [file join $tmp hand]]
    spit [file join $tmp cut] [string range $text 0 end-30]
    abers::zin::admittance [file join $tmp cut] 953e6
} -returnCodes error -match glob -result {*columns, not 5}

test zin-header {columns in another order are refused} -body {
    set text [slurp [file join $tmp hand]]
    spit [file join $tmp header] [string map {"v(rfp) i(vrfp)" "i(vrfp) v(rfp)"} $text]
    abers::zin::admittance [file join $tmp header] 953e6
} -returnCodes error -match glob -result {*header 'time i(vrfp) v(rfp) v(rfn) i(vrfn)' is not*}

test zin-missing {a missing file is refused} -body {
    abers::zin::admittance [file join $tmp none] 953e6
} -returnCodes error -match glob -result {no file *none}

test zin-silent {a window with no voltage is refused} -body {
    abers::zin::admittance [waves [file join $tmp silent] 953e6 3 5300 463e-15 0.0] 953e6
} -returnCodes error -match glob -result {*no voltage at 9.53e+08 Hz}

# --- a run folder -------------------------------------------------------------

# Write a run folder of the five zin curves, one point each
# ratios sets 1/2 V^2 / R_p over the deck's P_rcv of each point.
proc run_folder {name ratios {unsettled {}}} {
    global tmp
    set dir [file join $tmp $name]
    file mkdir $dir
    set spec [abers::sim::bench zin [root signoff rect.toml]]
    set out {}
    set figures [dict create]
    set curve 0
    foreach {point record} [dict get $spec zin] ratio $ratios {r_load window} {50e3 150 10e3 30 10e3 30 2e3 13 2e3 13} {
        set freq [dict get $record freq]
        set path [waves [file join $dir [dict get $record file]] $freq 3 5300 463e-15]
        set wave_power [dict get [abers::zin::admittance $path $freq] power_w]
        set prcv [expr {$wave_power / $ratio}]
        lappend out "curve $curve: freq $freq Hz, r_load $r_load Ohm, window $window periods, cap 600 periods, step T/100" \
            "window 1 vdc 0.6 prcv $prcv periods $window" \
            "point $curve curve $curve phase 4 va 0.3 vdc 0.6 vmid 0.3 prcv $prcv dbm -15 pce 20 periods $window settled 1" \
            "curve $curve: peak_ok 0 peak_pct 0 peak_dbm 0 bis_ok 0 bis_vdc 0 bis_dbm 0"
        if {$point ni $unsettled} {
            lappend out "prcv_${point}_w = $prcv"
            dict set figures prcv_${point}_w $prcv
        }
        incr curve
    }
    spit [file join $dir stdout.log] [join $out \n]\n
    return [list $dir $spec $figures]
}

proc report_of {name ratios {unsettled {}}} {
    lassign [run_folder $name $ratios $unsettled] dir spec figures
    set options [dict create corners tt netlist ext bias ldcf cell rect]
    abers::zin::report $options $spec [dict create {ext tt zin.sp} $dir] [dict create {ext tt zin.sp} $figures]
}

test zin-report-met {a power from R_p 1.99 % over and under the deck's passes} -body {
    lassign [report_of met {1.0 1.0199 0.9801 1.0 1.0}] text failed
    list $failed [regexp -all -line {^ext\s+tt\s+\S+\s+0.3\s+0.6\s+\S+\s+5300.0\s+463.0\s} $text] \
        [regexp -all {FAIL} $text]
} -result {0 5 0}

test zin-report-lines {zin.txt holds four name = value lines a point, and its header} -body {
    set text [slurp [file join $tmp met zin.txt]]
    set lines [split [string trim $text] \n]
    list [lindex $lines 0] [llength $lines] [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] \
        [string match "prcv_0v6_953m_50k_dbm = *" [lindex $lines 4]] \
        [dict size [abers::spice::figures $text {rp_peak_2g_2k_ohm cp_m5dbm_2g_2k_ff}]]
} -result {{# generated by abers sim rect -bench zin from met} 21 {rp_0v6_953m_50k_ohm = 5299.99} {cp_0v6_953m_50k_ff = 463} {q_0v6_953m_50k = 14.6936} 1 20}

test zin-report-past-over {a power from R_p 2.01 % over the deck's fails} -body {
    lassign [report_of over {1.0 1.0201 1.0 1.0 1.0}] text failed
    list $failed [regexp -all -line {^FAIL over m5dbm_953m_10k: P_rcv from R_p is 1.0201 of the deck's, past 2 %$} $text]
} -result {1 1}

test zin-report-past-under {a power from R_p 2.01 % under the deck's fails} -body {
    lassign [report_of under {1.0 1.0 1.0 1.0 0.9799}] text failed
    list $failed [regexp -all -line {^FAIL under m5dbm_2g_2k: P_rcv from R_p is 0.9799 of the deck's} $text]
} -result {1 1}

test zin-report-unsettled {a point the deck left unprinted fails and keeps the others} -body {
    lassign [report_of unsettled {1 1 1 1 1} 0v6_953m_50k] text failed
    list $failed [regexp -all -line {^FAIL unsettled 0v6_953m_50k: the deck printed no prcv_0v6_953m_50k_w} $text] \
        [llength [split [string trim [slurp [file join $tmp unsettled zin.txt]]] \n]]
} -result {1 1 17}

test zin-report-missing-wave {a point whose waveform is missing fails} -body {
    lassign [run_folder nowave {1 1 1 1 1}] dir spec figures
    file delete [file join $dir wave_curve3]
    set options [dict create corners tt netlist ext bias ldcf cell rect]
    lassign [abers::zin::report $options $spec [dict create {ext tt zin.sp} $dir] [dict create {ext tt zin.sp} $figures]] text failed
    list $failed [regexp -all -line {^FAIL nowave peak_2g_2k: no file .*wave_curve3$} $text]
} -result {1 1}

test zin-report-garbled-log {a point line that does not parse is refused} -body {
    lassign [run_folder garbled_log {1 1 1 1 1}] dir spec figures
    set text [slurp [file join $dir stdout.log]]
    spit [file join $dir stdout.log] [string map {"va 0.3 vdc" "va x vdc"} $text]
    set options [dict create corners tt netlist ext bias ldcf cell rect]
    abers::zin::report $options $spec [dict create {ext tt zin.sp} $dir] [dict create {ext tt zin.sp} $figures]
} -returnCodes error -match glob -result {*'x' is not a number}

test zin-report-short-log {a run that stopped before a curve is refused} -body {
    lassign [run_folder short_log {1 1 1 1 1}] dir spec figures
    set lines [split [slurp [file join $dir stdout.log]] \n]
    spit [file join $dir stdout.log] [join [lrange $lines 0 15] \n]\n
    set options [dict create corners tt netlist ext bias ldcf cell rect]
    abers::zin::report $options $spec [dict create {ext tt zin.sp} $dir] [dict create {ext tt zin.sp} $figures]
} -returnCodes error -match glob -result {*curve 3 has no peak line, so the run did not finish}

# --- L-match design -----------------------------------------------------------

# Without loss the series form is the textbook one: the load 5300 || 463 fF is
# a = 24.43 Ohm in series with b = -359.0 Ohm, so x = |b| + sqrt(a (50 - a)) =
# 359.0 + 25.0 and the share is 1.
test zin-lmatch-lossless {a Q of 1e6 gives the textbook series form} -body {
    set d [abers::zin::lmatch_design 5300 463e-15 953e6 1e6]
    set omega [expr {2 * $pi * 953e6}]
    set qp [expr {$omega * 5300 * 463e-15}]
    set a [expr {5300 / (1 + $qp * $qp)}]
    set b [expr {5300 * $qp / (1 + $qp * $qp)}]
    list [dict get $d form] [format %.2f [expr {$omega * [dict get $d l_h]}]] \
        [format %.2f [expr {$b + sqrt($a * (50 - $a))}]] [format %.4f [dict get $d share]]
} -result {series 384.03 384.03 1.0000}

test zin-lmatch-q10 {at Q 10 the series form cannot reach 50 Ohm and the shunt form is kept} -body {
    set d [abers::zin::lmatch_design 5300 463e-15 953e6 10]
    list [dict get $d form] [format %.2f [expr {1e9 * [dict get $d l_h]}]] [format %.1f [expr {1e15 * [dict get $d c_f]}]] \
        [format %.4f [dict get $d share]]
} -result {shunt 24.09 714.4 0.2156}

test zin-lmatch-q30 {at Q 30 the series form sends more than the shunt form} -body {
    set d [abers::zin::lmatch_design 5300 463e-15 953e6 30]
    list [dict get $d form] [format %.2f [expr {1e9 * [dict get $d l_h]}]] [format %.1f [expr {1e15 * [dict get $d c_f]}]] \
        [format %.4f [dict get $d share]]
} -result {series 63.61 1966.3 0.6581}

test zin-lmatch-bad {an R_p of 0 and a garbled Q are refused} -body {
    list [catch {abers::zin::lmatch_design 0 463e-15 953e6 10} a] $a \
        [catch {abers::zin::lmatch_design 5300 463e-15 953e6 x} b] $b
} -result {1 {lmatch: R_p '0' is not above 0} 1 {lmatch: Q 'x' is not above 0}}

# At Q 0.1 the series form's loss alone passes 50 Ohm before its reactance
# cancels the load's, and the shunt form's conductance stays over 1/50 S.
test zin-lmatch-none {a load that no form of Q 0.1 matches is refused} -body {
    abers::zin::lmatch_design 5300 463e-15 953e6 0.1
} -returnCodes error -match glob -result {lmatch: no L-match of Q 0.1 reaches 50.0 Ohm*}

# The deck's values, as its comment says, are lmatch_design's at its rp_design and cp_design
test zin-lmatch-deck {benches/lmatch.sp holds lmatch_design's series form and values at its R_p and C_p} -body {
    set params [dict create]
    foreach {- body} [regexp -all -inline -line {^\.param\s+(.*)$} [slurp [root benches lmatch.sp]]] {
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $body] {
            dict set params $key [abers::units::parse $value]
        }
    }
    set found {}
    foreach q {10 30} {
        set d [abers::zin::lmatch_design [dict get $params rp_design] [dict get $params cp_design] 953e6 $q]
        lappend found [dict get $d form]
        foreach {key name} [list l_h l$q r_loss_ohm r$q c_f c$q] {
            lappend found [expr {abs([dict get $params $name] / [dict get $d $key] - 1) < 1e-5}]
        }
    }
    set found
} -result {series 1 1 1 series 1 1 1}

# --- ngspice ------------------------------------------------------------------

# One ngspice run holds two checks. Its transient of a linear R || C block,
# read through the phasors, is set against its own AC; and the match networks
# of benches/lmatch.sp, copied from the deck with a linear R_p || C_p for the
# block, pass the share of the available power that lmatch_design gives.
test zin-ngspice {ngspice: R || C against its AC within 0.5 %, and each match's share of P_av within 0.5 %} -body {
    set dir [file join $tmp ngspice]
    file mkdir $dir
    set deck [slurp [root benches lmatch.sp]]
    regexp {\* Sources of 50 Ohm\n(.*?)\n\* Start state} $deck -> network
    set network [regsub -all -line {^(VRFP_sb|VRFN_sb|RL_sb) .*$} $network ""]
    set network [regsub -all {\m(rfp|rfn)(_sb)?\M} $network {s\1\2}]
    set params [regexp -all -inline -line {^\.param (?:rp_design|l10|l30|rs)=.*$} $deck]
    regexp {rp_design=(\S+) cp_design=(\S+)} $deck -> rp cp
    set rp [abers::units::parse $rp]
    set cp [abers::units::parse $cp]
    spit [file join $dir deck.sp] [join [list \
        "* zin.test: a linear R || C and the match networks of benches/lmatch.sp" \
        "VRFP rfp 0 sin(0 0.3 953e6) ac 0.3" \
        "VRFN rfn 0 sin(0 -0.3 953e6) ac 0.3 180" \
        "R1 rfp rfn 5300" "C1 rfp rfn 463f" "C2 rfp 0 200f" "C3 rfn 0 200f" \
        {*}$params \
        ".subckt rect p n vdd vmid vss" "RP p n {rp_design}" "CP p n {cp_design}" "RD vdd vss 1k" "RM vmid vss 1k" ".ends" \
        "XDUT xp xn vdd vmid 0 rect" "XDUT_sb xp_sb xn_sb vdd_sb vmid_sb 0 rect" \
        "VSP srfp 0 ac 1" "VSN srfn 0 ac 1 180" "VSP_sb srfp_sb 0 ac 1" "VSN_sb srfn_sb 0 ac 1 180" \
        ".param r_load=50k" \
        $network \
        ".control" \
        "tran 10p 3.147954n 0 10p" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata wave v(rfp) i(vrfp) v(rfn) i(vrfn)" \
        "ac lin 1 953e6 953e6" \
        "let yd = (i(vrfn) - i(vrfp))/2/(v(rfp) - v(rfn))" \
        "let g_ac_us = 1e6*real(yd)" "let c_ac_ff = 1e15*imag(yd)/(2*pi*953e6)" \
        "let share_q10 = real(mag(v(xp) - v(xn))^2/(2*$rp)/(4/(8*50)))" \
        "let share_q30 = real(mag(v(xp_sb) - v(xn_sb))^2/(2*$rp)/(4/(8*50)))" \
        "print g_ac_us" "print c_ac_ff" "print share_q10" "print share_q30" \
        ".endc" ".end"] \n]\n
    set here [pwd]
    cd $dir
    set failed [catch {exec env PDK=ihp-sg13g2 timeout 60 ngspice -b deck.sp 2>@1} out]
    cd $here
    if {$failed} {
        error "ngspice: $out"
    }
    set ac [abers::spice::figures $out {g_ac_us c_ac_ff share_q10 share_q30}]
    set y [abers::zin::admittance [file join $dir wave] 953e6]
    set found [list [format %.2f [dict get $ac g_ac_us]] [format %.1f [dict get $ac c_ac_ff]] \
        [expr {abs(1e6 / [dict get $y rp_ohm] / [dict get $ac g_ac_us] - 1) < 0.005}] \
        [expr {abs([dict get $y cp_ff] / [dict get $ac c_ac_ff] - 1) < 0.005}]]
    foreach q {10 30} {
        set d [abers::zin::lmatch_design $rp $cp 953e6 $q]
        lappend found [expr {abs([dict get $ac share_q$q] / [dict get $d share] - 1) < 0.005}]
    }
    set found
} -result {188.68 563.0 1 1 1 1}

# --- the row's P_rcv for lmatch -----------------------------------------------

test zin-row-prcv {the zin run of the same commit is taken before a newer one} -body {
    set saved [array get env ABERS_BUILD]
    set env(ABERS_BUILD) [file join $tmp build]
    set runs [file join $tmp build runs]
    spit [file join $runs rect-zin-ext-tt-0-aaaa zin.txt] "prcv_0v6_953m_50k_dbm = -15.6\n"
    after 1100
    spit [file join $runs rect-zin-ext-tt-0-bbbb zin.txt] "prcv_0v6_953m_50k_dbm = -15.0\n"
    set same [abers::zin::row_prcv rect ext tt aaaa]
    set newest [abers::zin::row_prcv rect ext tt cccc]
    unset env(ABERS_BUILD)
    array set env $saved
    list [format %.3f [expr {1e6 * [lindex $same 0]}]] [lindex $same 1] [format %.3f [expr {1e6 * [lindex $newest 0]}]] [lindex $newest 1]
} -result {27.542 rect-zin-ext-tt-0-aaaa 31.623 rect-zin-ext-tt-0-bbbb}

test zin-row-prcv-none {no zin run of the corner is refused} -body {
    set saved [array get env ABERS_BUILD]
    set env(ABERS_BUILD) [file join $tmp build]
    set failed [catch {abers::zin::row_prcv rect ext ss aaaa} msg]
    unset env(ABERS_BUILD)
    array set env $saved
    list $failed $msg
} -match glob -result {1 {lmatch: no zin run of rect, ext, ss in *}}

test zin-row-prcv-garbled {a zin.txt without the figure is refused} -body {
    set saved [array get env ABERS_BUILD]
    set env(ABERS_BUILD) [file join $tmp build]
    spit [file join $tmp build runs rect-zin-ext-ff-0-aaaa zin.txt] "prcv_0v6_953m_50k_dbm = x\n"
    set failed [catch {abers::zin::row_prcv rect ext ff aaaa} msg]
    unset env(ABERS_BUILD)
    array set env $saved
    list $failed $msg
} -match glob -result {1 {*figure prcv_0v6_953m_50k_dbm does not parse*}}

# 83.306 uW over 27.426 uW (-15.6184 dBm) is 3.0375, 4.8252 dB; 46.24 uW is 2.269 dB
test zin-lmatch-report {the loss of each Q against the zin run's P_rcv, by hand} -body {
    set saved [array get env ABERS_BUILD]
    set env(ABERS_BUILD) [file join $tmp build]
    spit [file join $tmp build runs rect-zin-ext-tt-0-abcd zin.txt] "prcv_0v6_953m_50k_dbm = -15.6184\n"
    set dir [file join $tmp build runs rect-lmatch-ext-tt-0-abcd]
    file mkdir $dir
    set got [dict create pav_q10_uw 83.306 va_q10_v 0.0913 vdc_q10_v 0.6005 pav_q30_uw 46.24 va_q30_v 0.068 vdc_q30_v 0.5999]
    set options [dict create corners tt netlist ext bias ldcf cell rect]
    set spec [abers::sim::bench lmatch [root signoff rect.toml]]
    set text [abers::zin::lmatch_report $options $spec [dict create {ext tt lmatch.sp} $dir] [dict create {ext tt lmatch.sp} $got]]
    dict unset got vdc_q30_v
    set failed [catch {abers::zin::lmatch_report $options $spec [dict create {ext tt lmatch.sp} $dir] [dict create {ext tt lmatch.sp} $got]} msg]
    unset env(ABERS_BUILD)
    array set env $saved
    list [regexp -all -line {^ext\s+tt\s+10\s+0.0913\s+83.306\s+27.426\s+4.83\s+0.6005\s+rect-zin-ext-tt-0-abcd$} $text] \
        [regexp -all -line {^ext\s+tt\s+30\s+0.0680\s+46.240\s+27.426\s+2.27\s} $text] \
        [dict get [abers::spice::figures [slurp [file join $dir lmatch.txt]] {}] loss_q10_db] $failed $msg
} -result {1 1 4.8252 1 {lmatch: rect-lmatch-ext-tt-0-abcd has no figure vdc_q30_v above 0}}

cleanupTests
