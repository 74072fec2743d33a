#!/usr/bin/env tclsh
# drift.tcl: gain and offset over temperature from the drift bench's record.
#
# Record rows (bench/drift.sp writes drift.rec in its run folder):
#   rec <temp_C> <vcm_V> <current_A> <code> <reading_LSB>
# code is DOUT; reading is the same conversion read below one LSB (the trial code plus the top-plate
# residue referred to the input with the differential alpha of the same conversion; architecture
# section 7, FR-3). Needs, at each of -40, 27 and 85 C: -4, 0 and +4 A at a common mode of 0 V, and
# -4 and +4 A at 0.2 V (second review, case 3).
#
# Gain G(T, cm) = (r(+4 A) - r(-4 A)) / 8 A, in LSB per A; offset O(T) = r(0 A, 0 V) - 512.
# The one-point correction from the 27 C codes divides by G(27, a) and subtracts O(27); the customer
# may take it at either common mode and use it at either (as the offset bench does), so what is left is
# G(T, b) / G(27, a) - 1 for every a, b, and T of -40, 27 and 85 C:
#   gain_drift_pct        worst |G(T, b)/G(27, a) - 1|, from the readings, in %
#   gain_drift_codes_pct  the same from the codes alone (the customer's procedure)
#   gain_m40_pct, gain_85_pct   signed G(T, 0)/G(27, 0) - 1 at a common mode of 0 V, from the readings
#   gain_cm_27_pct        G(27, 0.2)/G(27, 0) - 1: the common mode's own part, from the readings
#   offset_shift_lsb      worst |O(T) - O(27)|, from the readings
#   gain_27_lsb_per_a     G(27, 0) from the codes: about 76 LSB/A; negative if the gain is inverted
#   code_p4_27, code_0_27, code_m4_27   the 27 C codes at 0 V
#   decision_spread_lsb   at each temperature, the spread over the five conversions of (reading -
#                         code): a comparator offset moves all alike, a wrong decision moves one; above
#                         1.5 LSB a decision was wrong and the reading hid it (second review, case 1)
# usage: tclsh drift.tcl [RECORD]   (default: drift.rec in $SIGNOFF_DIR, else here)
source [file join [file dirname [info script]] record.tcl]

set file [record::argument $argv drift.rec]
set rows [record::rows [record::read $file] rec 5]

proc key {t cm i} { format "%g/%g/%g" $t $cm $i }
foreach r $rows {
    lassign $r t cm i code reading
    set k [key $t $cm $i]
    if {[info exists seen($k)]} { record::fail "two rows for $t C, $cm V, $i A" }
    set seen($k) 1
    set C($k) $code
    set R($k) $reading
}
set need {{0 -4} {0 0} {0 4} {0.2 -4} {0.2 4}}
foreach t {-40 27 85} {
    foreach p $need {
        lassign $p cm i
        if {![info exists C([key $t $cm $i])]} { record::fail "no row for $t C, $cm V, $i A" }
    }
}
proc at {arr t cm i} { upvar $arr a; return $a([key $t $cm $i]) }

foreach t {-40 27 85} {
    foreach cm {0 0.2} {
        set G($t/$cm)  [expr {([at R $t $cm 4] - [at R $t $cm -4]) / 8.0}]
        set Gc($t/$cm) [expr {([at C $t $cm 4] - [at C $t $cm -4]) / 8.0}]
    }
    set O($t) [expr {[at R $t 0 0] - 512.0}]
}
foreach cm {0 0.2} {
    if {$G(27/$cm) == 0 || $Gc(27/$cm) == 0} {
        record::fail "zero gain at 27 C, $cm V: the converter does not convert"
    }
}

set worst 0.0; set worstc 0.0
foreach a {0 0.2} {
    foreach t {-40 27 85} {
        foreach b {0 0.2} {
            set worst  [expr {max($worst,  abs(100.0 * ($G($t/$b)  / $G(27/$a)  - 1.0)))}]
            set worstc [expr {max($worstc, abs(100.0 * ($Gc($t/$b) / $Gc(27/$a) - 1.0)))}]
        }
    }
}
set oshift 0.0
foreach t {-40 85} { set oshift [expr {max($oshift, abs($O($t) - $O(27)))}] }
set spread 0.0
foreach t {-40 27 85} {
    set e {}
    foreach p $need {
        lassign $p cm i
        lappend e [expr {[at R $t $cm $i] - [at C $t $cm $i]}]
    }
    set spread [expr {max($spread, [tcl::mathfunc::max {*}$e] - [tcl::mathfunc::min {*}$e])}]
}

record::figure gain_drift_pct $worst
record::figure gain_drift_codes_pct $worstc
record::figure gain_m40_pct [expr {100.0 * ($G(-40/0) / $G(27/0) - 1.0)}]
record::figure gain_85_pct  [expr {100.0 * ($G(85/0)  / $G(27/0) - 1.0)}]
record::figure gain_cm_27_pct [expr {100.0 * ($G(27/0.2) / $G(27/0) - 1.0)}]
record::figure offset_shift_lsb $oshift
record::figure gain_27_lsb_per_a $Gc(27/0)
record::figure code_p4_27 [at C 27 0 4]
record::figure code_0_27 [at C 27 0 0]
record::figure code_m4_27 [at C 27 0 -4]
record::figure decision_spread_lsb $spread
