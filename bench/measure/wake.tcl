#!/usr/bin/env tclsh
# wake.tcl: wake-up time from the wake bench's record, over both supply orders.
#
# Record rows (bench/wake.sp writes wake.rec in its run folder); <order> is the power-up sequence
# (1: VDDA first, 2: VDDD first):
#   release <order> <t_us>            PD released
#   expect <order> <code>             the ideal code of the input, from the same run's settled VREF
#   drdy <order> <t_us> <code>        each DRDY: its time and DOUT
# For each order the settled code is the last DRDY's (the specification: within 2 LSB of its settled
# value); its wake time is from the release to the first DRDY whose code, and every code after it, is
# within 2 LSB of it. The settled code is also compared with the expected (ideal) code, so a dead
# reference or converter, whose codes settle too, shows (DR-6). Refused: an order with fewer than 3
# DRDYs, a DRDY before its order's release (a false code at power-up: second review, case 4), an
# order with no release or no expected code.
#   wake_us               the worse of the orders
#   wake_us_<order>       each order's
#   first_code, first_drdy_us   of the order with the worse wake (first DRDY after release)
#   codes                 DRDYs read, all orders
#   settled_code          of the order with the worse wake
#   settled_error_lsb     settled - expected of the order where it is largest in magnitude (signed)
#   orders                how many supply orders the record holds
# usage: tclsh wake.tcl [RECORD]   (default: wake.rec in $SIGNOFF_DIR, else here)
source [file join [file dirname [info script]] record.tcl]

set file [record::argument $argv wake.rec]
set all [record::read $file]
foreach r [record::rows $all release 2] {
    lassign $r o t
    if {[info exists rel($o)]} { record::fail "two releases in order $o" }
    set rel($o) $t
}
foreach r [record::rows $all expect 2] {
    lassign $r o c
    if {[info exists exp($o)]} { record::fail "two expected codes in order $o" }
    set exp($o) $c
}
foreach r [record::rows $all drdy 3] {
    lassign $r o t c
    lappend dr($o) [list $t $c]
}
if {![array size rel]} { record::fail "no release row" }
foreach o [array names dr] {
    if {![info exists rel($o)]} { record::fail "DRDYs in order $o, which has no release" }
}

set worst -1; set worsto ""; set n 0
set serr 0; set serrmag -1
foreach o [lsort [array names rel]] {
    if {![info exists exp($o)]} { record::fail "order $o has no expected code" }
    if {![info exists dr($o)] || [llength $dr($o)] < 3} {
        record::fail "order $o: [expr {[info exists dr($o)] ? [llength $dr($o)] : 0}] DRDYs after the release: 3 needed to call a code settled"
    }
    set settled [lindex $dr($o) end 1]
    set good -1
    foreach r $dr($o) {
        lassign $r t code
        if {$t < $rel($o)} { record::fail "order $o: DRDY at $t us, before the release at $rel($o) us" }
        if {abs($code - $settled) <= 2} {
            if {$good < 0} { set good $t }
        } else {
            set good -1
        }
        incr n
    }
    set w($o) [expr {$good - $rel($o)}]
    if {$w($o) > $worst} { set worst $w($o); set worsto $o }
    set e [expr {$settled - $exp($o)}]
    if {abs($e) > $serrmag} { set serrmag [expr {abs($e)}]; set serr $e }
}
record::figure wake_us $worst
foreach o [lsort [array names w]] { record::figure wake_us_$o $w($o) }
record::figure first_code [lindex $dr($worsto) 0 1]
record::figure first_drdy_us [expr {[lindex $dr($worsto) 0 0] - $rel($worsto)}]
record::figure codes $n
record::figure settled_code [lindex $dr($worsto) end 1]
record::figure settled_error_lsb $serr
record::figure orders [array size rel]
