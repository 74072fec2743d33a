#!/usr/bin/env tclsh
# drift.tcl: gain and offset over temperature from the drift bench's record.
#
# Record rows (bench/drift.sp writes drift.rec in its run folder):
#   rec <temp_C> <current_A> <code> <reading_LSB>
# code is DOUT; reading is the same conversion read below one LSB (the trial code plus the top-plate
# residue referred to the input with alpha from the same conversion; architecture section 7).
# Needs -4, 0 and +4 A at -40, 27 and 85 C.
#
# Gain G(T) = (r(+4 A) - r(-4 A)) / 8 A, in LSB per A; offset O(T) = r(0 A) - 512.
# The one-point correction from the 27 C codes divides by G(27) and subtracts O(27); what is left at
# -40 and 85 C is the drift:
#   gain_drift_pct        worst |G(T)/G(27) - 1| of -40 and 85 C, from the readings, in %
#   gain_drift_codes_pct  the same from the codes alone (the customer's procedure)
#   gain_m40_pct, gain_85_pct   signed, from the readings
#   offset_shift_lsb      worst |O(T) - O(27)|, from the readings
#   gain_27_lsb_per_a     G(27) from the codes: about 93 LSB/A; negative if the gain is inverted
#   code_p4_27, code_0_27, code_m4_27   the 27 C codes
#   decision_spread_lsb   at each temperature, the spread over -4, 0 and +4 A of (reading - code):
#                         a comparator offset moves all three alike, a wrong decision moves one;
#                         above 1.5 LSB a decision was wrong and the reading hid it (second review,
#                         case 1)
# usage: tclsh drift.tcl [RECORD]   (default: drift.rec in $SIGNOFF_DIR, else here)
source [file join [file dirname [info script]] record.tcl]

set file [record::argument $argv drift.rec]
set rows [record::rows [record::read $file] rec 4]

foreach r $rows {
    lassign $r t i code reading
    set key [format "%g/%g" $t $i]
    if {[info exists seen($key)]} { record::fail "two rows for $t C, $i A" }
    set seen($key) 1
    set C($key) $code
    set R($key) $reading
}
foreach t {-40 27 85} {
    foreach i {-4 0 4} {
        if {![info exists C([format "%g/%g" $t $i])]} { record::fail "no row for $t C, $i A" }
    }
}
proc at {arr t i} { upvar $arr a; return $a([format "%g/%g" $t $i]) }

foreach t {-40 27 85} {
    set G($t)  [expr {([at R $t 4] - [at R $t -4]) / 8.0}]
    set Gc($t) [expr {([at C $t 4] - [at C $t -4]) / 8.0}]
    set O($t)  [expr {[at R $t 0] - 512.0}]
}
if {$G(27) == 0 || $Gc(27) == 0} { record::fail "zero gain at 27 C: the converter does not convert" }

set worst 0.0; set worstc 0.0; set oshift 0.0
foreach t {-40 85} {
    set d($t) [expr {100.0 * ($G($t) / $G(27) - 1.0)}]
    set dc    [expr {100.0 * ($Gc($t) / $Gc(27) - 1.0)}]
    set worst  [expr {max($worst, abs($d($t)))}]
    set worstc [expr {max($worstc, abs($dc))}]
    set oshift [expr {max($oshift, abs($O($t) - $O(27)))}]
}
set spread 0.0
foreach t {-40 27 85} {
    set e {}
    foreach i {-4 0 4} { lappend e [expr {[at R $t $i] - [at C $t $i]}] }
    set spread [expr {max($spread, [tcl::mathfunc::max {*}$e] - [tcl::mathfunc::min {*}$e])}]
}

record::figure gain_drift_pct $worst
record::figure gain_drift_codes_pct $worstc
record::figure gain_m40_pct $d(-40)
record::figure gain_85_pct $d(85)
record::figure offset_shift_lsb $oshift
record::figure gain_27_lsb_per_a $Gc(27)
record::figure code_p4_27 [at C 27 4]
record::figure code_0_27 [at C 27 0]
record::figure code_m4_27 [at C 27 -4]
record::figure decision_spread_lsb $spread
