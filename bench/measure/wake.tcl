#!/usr/bin/env tclsh
# wake.tcl: wake-up time from the wake bench's record.
#
# Record rows (bench/wake.sp writes wake.rec in its run folder):
#   release <t_us>            PD released
#   expect <code>             the ideal code of the input, from the same run's settled VREF
#   drdy <t_us> <code>        each DRDY: its time and DOUT
# The settled code is the last DRDY's (the specification: within 2 LSB of its settled value);
# wake_us is the time from the release to the first DRDY whose code, and every code after it, is
# within 2 LSB of it. The settled code is also compared with the expected (ideal) code, so a dead
# reference or converter, whose codes settle too, shows (DR-6): settled_error_lsb, bound by the
# project's own row. Refused: fewer than 3 DRDYs after the release, or a DRDY before the release
# (a false code at power-up: second review, case 4).
#   wake_us, first_code, first_drdy_us (after release), codes (DRDYs read), settled_code,
#   settled_error_lsb (settled - expected)
# usage: tclsh wake.tcl [RECORD]   (default: wake.rec in $SIGNOFF_DIR, else here)
source [file join [file dirname [info script]] record.tcl]

set file [record::argument $argv wake.rec]
set all [record::read $file]
set rel [record::rows $all release 1]
set exp [record::rows $all expect 1]
set dr  [record::rows $all drdy 2]
if {[llength $rel] != 1 || [llength $exp] != 1} { record::fail "needs one release and one expect row" }
set trel [lindex $rel 0 0]
set want [lindex $exp 0 0]
if {[llength $dr] < 3} { record::fail "[llength $dr] DRDYs after the release: 3 needed to call a code settled" }
set settled [lindex $dr end 1]

set good -1
set n 0
foreach r $dr {
    lassign $r t code
    if {$t < $trel} { record::fail "DRDY at $t us, before the release at $trel us" }
    if {abs($code - $settled) <= 2} {
        if {$good < 0} { set good $t }
    } else {
        set good -1
    }
    incr n
}
record::figure wake_us [expr {$good - $trel}]
record::figure first_code [lindex $dr 0 1]
record::figure first_drdy_us [expr {[lindex $dr 0 0] - $trel}]
record::figure codes $n
record::figure settled_code $settled
record::figure settled_error_lsb [expr {$settled - $want}]
