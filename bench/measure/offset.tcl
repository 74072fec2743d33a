#!/usr/bin/env tclsh
# offset.tcl: the converter's offset at 0 A from the offset bench's search record, and its shift after
# the 27 C zero reading as the customer reads it (FR-1).
#
# Record rows (bench/offset.sp writes offset.rec in its run folder):
#   step <temp_C> <vcm_V> <vin_uV> <decision>
#   vref <temp_C> <mV>
# A step row is one MSB decision of the search: the differential input applied and the decision (1: the
# converter read the input as above mid-scale). The offset at (temp, vcm) is the input where the
# decision changes: midway between the highest input decided 0 and the lowest decided 1. Decisions
# that cross (a 1 below a 0), or a search with no 0 or no 1, are refused: the bracket is not found.
# A vref row is VREF = V(VREFP) - V(VREFN) over that temperature's run.
# Needs -40, 27 and 85 C, each at common modes 0 and 0.2 V, and VREF at each temperature.
#
# The customer zeroes the converter with a code read at 0 A at 27 C, and a code is VREF(T)/512 wide,
# with VREF following the shunt's law. So an offset is carried in codes, off(T)/VREF(T), and what is
# left after the zero reading is, referred to the input with the 27 C LSB (the customer's scale):
#   shift(T, b; a) = ( off(T, b)/VREF(T) - off(27, a)/VREF(27) ) x VREF(27)
# An offset constant in volts leaves 0.29x itself at -40 C (VREF x 0.776) and 0.16x at 85 C; one that
# scales with VREF leaves nothing.
#   offset_uv              worst |offset| of all six, before any trim (uV)
#   offset_shift_uv        worst |shift(T, b; a)|: zeroed at 27 C at either common mode and used at
#                          either (second review, case 3), in uV at the input with the 27 C LSB
#   offset_shift_lsb       the same in 27 C LSB (VREF(27)/512)
#   offset_shift_volts_uv  worst |off(T, b) - off(27, a)| in volts: printed, not the customer's reading
#   offset_27_uv           at 27 C, vcm 0 V (signed)
#   bracket_uv             widest bracket of the six: the search's resolution
#   vref_m40_mv, vref_27_mv, vref_85_mv   VREF at each temperature, from the record
# usage: tclsh offset.tcl [RECORD]   (default: offset.rec in $SIGNOFF_DIR, else here)
source [file join [file dirname [info script]] record.tcl]

set file [record::argument $argv offset.rec]
set all  [record::read $file]
set rows [record::rows $all step 4]
foreach r [record::rows $all vref 2] {
    lassign $r t mv
    set key [format "%g" $t]
    if {[info exists vref($key)]} { record::fail "two VREF rows for $t C" }
    if {$mv <= 0} { record::fail "VREF at $t C is $mv mV: no reference" }
    set vref($key) $mv
}
foreach t {-40 27 85} {
    if {![info exists vref($t)]} { record::fail "no VREF row for $t C" }
}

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
set shift 0.0; set shiftv 0.0
foreach a {0 0.2} {
    set zero $off([format "%g/%g" 27 $a])
    foreach t {-40 27 85} {
        foreach b {0 0.2} {
            set o $off([format "%g/%g" $t $b])
            set s [expr {($o / $vref($t) - $zero / $vref(27)) * $vref(27)}]
            set shift  [expr {max($shift, abs($s))}]
            set shiftv [expr {max($shiftv, abs($o - $zero))}]
        }
    }
}
record::figure offset_uv $worst
record::figure offset_shift_uv $shift
record::figure offset_shift_lsb [expr {$shift / ($vref(27) * 1000.0 / 512.0)}]
record::figure offset_shift_volts_uv $shiftv
record::figure offset_27_uv $off(27/0)
record::figure bracket_uv $bracket
record::figure vref_m40_mv $vref(-40)
record::figure vref_27_mv $vref(27)
record::figure vref_85_mv $vref(85)
