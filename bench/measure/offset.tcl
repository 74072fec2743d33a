#!/usr/bin/env tclsh
# offset.tcl: the converter's offset at 0 A from the offset bench's search record.
#
# Record rows (bench/offset.sp writes offset.rec in its run folder):
#   step <temp_C> <vcm_V> <vin_uV> <decision>
# one row per MSB decision of the search: the differential input applied and the decision (1: the
# converter read the input as above mid-scale). The offset at (temp, vcm) is the input where the
# decision changes: midway between the highest input decided 0 and the lowest decided 1. Decisions
# that cross (a 1 below a 0), or a search with no 0 or no 1, are refused: the bracket is not found.
# Needs -40, 27 and 85 C, each at common modes 0 and 0.2 V.
#   offset_uv         worst |offset| of all six, before any trim (uV)
#   offset_shift_uv   worst |offset(T, vcm_b) - offset(27 C, vcm_a)|: zeroed at 27 C at either
#                     common mode and used at either (second review, case 3)
#   offset_27_uv      at 27 C, vcm 0 V (signed)
#   bracket_uv        widest bracket of the six: the search's resolution
# usage: tclsh offset.tcl [RECORD]   (default: offset.rec in $SIGNOFF_DIR, else here)
source [file join [file dirname [info script]] record.tcl]

set file [record::argument $argv offset.rec]
set rows [record::rows [record::read $file] step 4]

foreach r $rows {
    lassign $r t cm vin dec
    set key [format "%g/%g" $t $cm]
    if {$dec != 0 && $dec != 1} { record::fail "decision $dec is neither 0 nor 1" }
    if {![info exists lo1($key)]} { set lo1($key) Inf; set hi0($key) -Inf }
    if {$dec == 1} { set lo1($key) [expr {min($lo1($key), $vin)}] } \
    else           { set hi0($key) [expr {max($hi0($key), $vin)}] }
}
set worst 0.0; set bracket 0.0
foreach t {-40 27 85} {
    foreach cm {0 0.2} {
        set key [format "%g/%g" $t $cm]
        if {![info exists lo1($key)]} { record::fail "no search at $t C, $cm V" }
        if {$lo1($key) == Inf || $hi0($key) == -Inf} {
            record::fail "no bracket at $t C, $cm V: every decision was the same"
        }
        if {$lo1($key) < $hi0($key)} {
            record::fail "decisions cross at $t C, $cm V: 1 at $lo1($key) uV below 0 at $hi0($key) uV"
        }
        set off($key) [expr {($lo1($key) + $hi0($key)) / 2.0}]
        set worst   [expr {max($worst, abs($off($key)))}]
        set bracket [expr {max($bracket, $lo1($key) - $hi0($key))}]
    }
}
set shift 0.0
foreach a {0 0.2} {
    set zero $off([format "%g/%g" 27 $a])
    foreach t {-40 27 85} {
        foreach b {0 0.2} {
            set shift [expr {max($shift, abs($off([format "%g/%g" $t $b]) - $zero))}]
        }
    }
}
record::figure offset_uv $worst
record::figure offset_shift_uv $shift
record::figure offset_27_uv $off(27/0)
record::figure bracket_uv $bracket
