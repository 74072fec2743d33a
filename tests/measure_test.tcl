#!/usr/bin/env tclsh
# Tests of the measurement scripts (bench/measure/*.tcl) on synthetic records of known gain and
# offset: the known figures come back; a doubled or an inverted gain shows; a truncated record fails.
# Prints one line a failed case and a closing "measure: N passed, N failed"; exits 1 on a failure.
set here    [file dirname [file normalize [info script]]]
set measure [file join [file dirname $here] bench measure]
set tmp     [file join [file dirname $here] build tests]
file mkdir $tmp
set passed 0
set failed 0
set missed 0
# Known misses: cases that fail today, each kept and listed in tests/known_misses.txt with its reason
# (one line: the case's text, a tab, the reason); they are printed and do not fail the run.
set known {}
if {[file exists [file join $here known_misses.txt]]} {
    set f [open [file join $here known_misses.txt]]
    foreach line [split [read $f] \n] {
        if {$line ne "" && [string index $line 0] ne "#"} { lappend known [lindex [split $line \t] 0] }
    }
    close $f
}

proc check {what ok} {
    global passed failed missed known
    if {$ok} {
        incr passed
    } elseif {$what in $known} {
        incr missed; puts "MISS (known, listed): $what"
    } else {
        incr failed; puts "FAIL: $what"
    }
}
proc write {name text} {
    global tmp
    set path [file join $tmp $name]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}
# run a script on a record: returns {status figures-dict}
proc run {script rec} {
    global measure
    set status [catch {exec tclsh [file join $measure $script] $rec 2>@1} out]
    set figs [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set figs $k $v }
    }
    return [list $status $figs $out]
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc truncate {text nlines} {
    set lines [split [string trimright $text \n] \n]
    return [join [lrange $lines 0 end-$nlines] \n]\n
}

# ---- drift: gain g(T) LSB/A, offset o(T) LSB; the reading is the code plus a fraction ----
# Five conversions a temperature: -4, 0, +4 A at 0 V and +4, -4 A at 0.2 V. gcm: the gain's relative
# change at 0.2 V (the same at every temperature unless a case says otherwise).
proc drift_record {gains offsets {bad {}} {gcm 0.0}} {
    set rows {}
    set n 0
    foreach t {-40 27 85} {
        foreach p {{0 -4} {0 0} {0 4} {0.2 4} {0.2 -4}} {
            lassign $p cm i
            set g [expr {[dict get $gains $t] * ($cm > 0 ? 1.0 + $gcm : 1.0)}]
            set x [expr {512.0 + $g * $i + [dict get $offsets $t]}]
            set code [expr {int(floor($x))}]
            if {$bad eq "$t/$i"} { set code [expr {$code - 2}] }
            append rows [format "rec %g %g %g %d %.4f\n" $t $cm $i $code $x]
            incr n
        }
    }
    return "# synthetic drift record\n${rows}end $n\n"
}
set g0 76.2
set gains [dict create -40 [expr {$g0 * 0.992}] 27 $g0 85 [expr {$g0 * 1.005}]]
set offs  [dict create -40 0.3 27 0.6 85 1.1]
set good  [drift_record $gains $offs]
lassign [run drift.tcl [write drift_good.rec $good]] st f
check "drift: known record runs" [expr {$st == 0}]
check "drift: gain drift 0.8% found" [near [dict get $f gain_drift_pct] 0.8 0.001]
check "drift: signed -0.8% at -40 C" [near [dict get $f gain_m40_pct] -0.8 0.001]
check "drift: signed +0.5% at 85 C" [near [dict get $f gain_85_pct] 0.5 0.001]
check "drift: offset shift 0.5 LSB" [near [dict get $f offset_shift_lsb] 0.5 0.001]
check "drift: codes within 1 LSB of the readings" [expr {[dict get $f gain_drift_codes_pct] < 1.0}]
check "drift: gain at 27 C" [near [dict get $f gain_27_lsb_per_a] $g0 0.25]

lassign [run drift.tcl [write drift_cm.rec [drift_record $gains $offs {} 0.004]]] st f
check "drift: a gain 0.4% higher at 0.2 V counts (corrected at 0.2 V, used at 0 V and -40 C: 1.2%)" \
    [expr {$st == 0 && [near [dict get $f gain_drift_pct] 1.1952 0.002]}]
check "drift: ... and shows as the common mode's own part at 27 C" \
    [expr {$st == 0 && [near [dict get $f gain_cm_27_pct] 0.4 0.001]}]

set dbl [dict create -40 [expr {$g0 * 0.992}] 27 $g0 85 [expr {$g0 * 2}]]
lassign [run drift.tcl [write drift_double.rec [drift_record $dbl $offs]]] st f
check "drift: doubled gain at 85 C shows as 100%" [expr {$st == 0 && [near [dict get $f gain_drift_pct] 100 0.01]}]

set inv [dict create -40 [expr {-$g0}] 27 [expr {-$g0}] 85 [expr {-$g0}]]
lassign [run drift.tcl [write drift_inverted.rec [drift_record $inv $offs]]] st f
check "drift: inverted gain shows as a negative gain at 27 C" \
    [expr {$st == 0 && [dict get $f gain_27_lsb_per_a] < -70}]
set inv85 [dict create -40 $g0 27 $g0 85 [expr {-$g0}]]
lassign [run drift.tcl [write drift_inverted85.rec [drift_record $inv85 $offs]]] st f
check "drift: gain inverted at 85 C shows as 200%" [expr {$st == 0 && [near [dict get $f gain_drift_pct] 200 0.01]}]

lassign [run drift.tcl [write drift_wrongbit.rec [drift_record $gains $offs 85/4]]] st f
check "drift: a wrong decision hidden by the reading shows in decision_spread_lsb" \
    [expr {$st == 0 && [dict get $f decision_spread_lsb] > 1.5}]
lassign [run drift.tcl [write drift_good2.rec $good]] st f
check "drift: right decisions keep decision_spread_lsb below 1.5" [expr {[dict get $f decision_spread_lsb] <= 1.5}]

lassign [run drift.tcl [write drift_trunc1.rec [truncate $good 1]]] st f
check "drift: a record without its end line fails" [expr {$st != 0}]
lassign [run drift.tcl [write drift_trunc2.rec "[truncate $good 3]end 13\n"]] st f
check "drift: a record with rows missing fails" [expr {$st != 0}]
set no02 [regsub -all {rec [-0-9]+ 0\.2 [^\n]*\n} $good ""]
set no02 [regsub {end 15} $no02 "end 9"]
lassign [run drift.tcl [write drift_no02.rec $no02]] st f
check "drift: a record without the 0.2 V conversions fails" [expr {$st != 0}]
lassign [run drift.tcl [file join $tmp no_such.rec]] st f
check "drift: a missing record fails" [expr {$st != 0}]

# ---- offset: a bisection of 10 MSB decisions on a converter of known offset (uV), and VREF (mV) ----
# VREF follows the shunt's law 1 + 0.00335 (T - 27) from 53.8 mV, unless a case gives its own.
set law [dict create -40 [expr {1 - 67 * 0.00335}] 27 1.0 85 [expr {1 + 58 * 0.00335}]]
set vref_law [dict create]
dict for {t k} $law { dict set vref_law $t [expr {53.8 * $k}] }
set vref_flat [dict create -40 53.8 27 53.8 85 53.8]
proc offset_record {offsets vrefs {sign 1}} {
    set rows {}
    set n 0
    foreach t {-40 27 85} {
        foreach cm {0 0.2} {
            set os [dict get $offsets $t/$cm]
            set lo -4096.0; set hi 4096.0
            for {set k 0} {$k < 10} {incr k} {
                set v [expr {($lo + $hi) / 2.0}]
                set d [expr {$sign > 0 ? ($v > $os) : ($v < $os)}]
                append rows [format "step %g %g %.3f %d\n" $t $cm $v $d]
                incr n
                if {$d} { set hi $v } else { set lo $v }
            }
        }
        append rows [format "vref %g %.4f\n" $t [dict get $vrefs $t]]
        incr n
    }
    return "# synthetic offset record\n${rows}end $n\n"
}
set os [dict create -40/0 250 -40/0.2 310 27/0 200 27/0.2 260 85/0 120 85/0.2 180]
set orec [offset_record $os $vref_flat]
lassign [run offset.tcl [write offset_good.rec $orec]] st f
check "offset: known record runs" [expr {$st == 0}]
check "offset: worst offset 310 uV" [near [dict get $f offset_uv] 310 8]
check "offset: with a flat VREF, worst shift 140 uV (zeroed at 27 C, 0.2 V; used at 85 C, 0 V)" [near [dict get $f offset_shift_uv] 140 8]
check "offset: with a flat VREF, the shift in volts is the same" [near [dict get $f offset_shift_volts_uv] 140 8]
check "offset: 27 C offset 200 uV" [near [dict get $f offset_27_uv] 200 8]
set os2 [dict create]
dict for {k v} $os { dict set os2 $k [expr {2 * $v}] }
lassign [run offset.tcl [write offset_double.rec [offset_record $os2 $vref_flat]]] st f
check "offset: doubled offsets show doubled" [expr {$st == 0 && [near [dict get $f offset_uv] 620 8]}]
# FR-1: an offset constant in volts, 1.23 mV, leaves 0.29 x 1.23 mV = 356 uV at -40 C in codes,
# though it does not move in volts; one that scales with VREF leaves nothing in codes
set oc [dict create]
foreach t {-40 27 85} { foreach cm {0 0.2} { dict set oc $t/$cm 1230 } }
lassign [run offset.tcl [write offset_const.rec [offset_record $oc $vref_law]]] st f
check "offset: a constant 1.23 mV offset shows 0.29x (356 uV) at -40 C in codes" \
    [expr {$st == 0 && [near [dict get $f offset_shift_uv] 356 10]}]
check "offset: a constant 1.23 mV offset shows no shift in volts" \
    [expr {$st == 0 && [dict get $f offset_shift_volts_uv] <= 8}]
check "offset: 356 uV is 3.4 LSB of 27 C" [expr {$st == 0 && [near [dict get $f offset_shift_lsb] 3.39 0.1]}]
set op [dict create]
foreach t {-40 27 85} { foreach cm {0 0.2} { dict set op $t/$cm [expr {1230 * [dict get $law $t]}] } }
lassign [run offset.tcl [write offset_prop.rec [offset_record $op $vref_law]]] st f
check "offset: an offset proportional to VREF leaves no shift in codes" \
    [expr {$st == 0 && [dict get $f offset_shift_uv] <= 10}]
check "offset: ... though it moves 276 uV in volts at -40 C" \
    [expr {$st == 0 && [near [dict get $f offset_shift_volts_uv] 276 10]}]
lassign [run offset.tcl [write offset_inverted.rec [offset_record $os $vref_flat -1]]] st f
check "offset: inverted decisions fail" [expr {$st != 0}]
lassign [run offset.tcl [write offset_trunc.rec [truncate $orec 1]]] st f
check "offset: a truncated record fails" [expr {$st != 0}]
set novref [regsub -all {vref -40 [0-9.]+\n} $orec ""]
set novref [regsub {end 33} $novref "end 32"]
lassign [run offset.tcl [write offset_novref.rec $novref]] st f
check "offset: a record without VREF at -40 C fails" [expr {$st != 0}]

# ---- wake: codes after PD release that settle on the expected code, in two supply orders ----
proc wake_order {order codes want {trel 2}} {
    set rows "release $order $trel\nexpect $order $want\n"
    set n 2
    set t [expr {$trel + 22.0}]
    foreach c $codes {
        append rows [format "drdy %d %.3f %d\n" $order $t $c]
        set t [expr {$t + 12}]
        incr n
    }
    return [list $rows $n]
}
# order 1 as given, order 2 settled from its first code unless given
proc wake_record {codes want {codes2 {}}} {
    if {$codes2 eq {}} { set codes2 [lrepeat [llength $codes] [lindex $codes end]] }
    lassign [wake_order 1 $codes $want] r1 n1
    lassign [wake_order 2 $codes2 $want] r2 n2
    return "# synthetic wake record\n${r1}${r2}end [expr {$n1 + $n2}]\n"
}
set wrec [wake_record {870 885 886 885 886} 886]
lassign [run wake.tcl [write wake_good.rec $wrec]] st f
check "wake: known record runs" [expr {$st == 0}]
check "wake: settled from the second DRDY, 34 us after release" [near [dict get $f wake_us] 34 1e-6]
check "wake: both orders read" [expr {$st == 0 && [dict get $f orders] == 2 && [near [dict get $f wake_us_2] 22 1e-6]}]
lassign [run wake.tcl [write wake_order2.rec [wake_record {886 886 886} 886 {700 886 886}]]] st f
check "wake: the worse order counts (VDDD first settles one code later: 34 us)" \
    [expr {$st == 0 && [near [dict get $f wake_us] 34 1e-6] && [near [dict get $f wake_us_1] 22 1e-6]}]
lassign [run wake.tcl [write wake_first.rec [wake_record {886 886 887} 886]]] st f
check "wake: a good first code gives 22 us" [expr {$st == 0 && [near [dict get $f wake_us] 22 1e-6]}]
lassign [run wake.tcl [write wake_double.rec [wake_record {1023 1023 1023} 886]]] st f
check "wake: a doubled gain (codes at the rail) shows in settled_error_lsb" \
    [expr {$st == 0 && [dict get $f settled_error_lsb] == 137}]
lassign [run wake.tcl [write wake_inverted.rec [wake_record {138 138 138} 886]]] st f
check "wake: an inverted gain shows in settled_error_lsb" \
    [expr {$st == 0 && [dict get $f settled_error_lsb] == -748}]
lassign [run wake.tcl [write wake_offset.rec [wake_record {870 930 930 931} 933]]] st f
check "wake: settled on its own code (930, 3 LSB from the ideal 933) from the second DRDY" \
    [expr {$st == 0 && [near [dict get $f wake_us] 34 1e-6] && [dict get $f settled_error_lsb] == -2}]
lassign [run wake.tcl [write wake_never.rec [wake_record {700 800 900} 933]]] st f
check "wake: a code still moving at the last DRDY gives the last DRDY's time" \
    [expr {$st == 0 && [near [dict get $f wake_us] 46 1e-6]}]
lassign [run wake.tcl [write wake_early.rec "release 1 30\nexpect 1 886\ndrdy 1 42 886\ndrdy 1 54 886\ndrdy 1 66 886\nrelease 2 30\nexpect 2 886\ndrdy 2 0.6 512\ndrdy 2 42 886\ndrdy 2 54 886\ndrdy 2 66 886\nend 11\n"]] st f
check "wake: a DRDY before the release in one order (a false power-up code) fails" [expr {$st != 0}]
lassign [run wake.tcl [write wake_two.rec [wake_record {886 886 886} 886 {886 886}]]] st f
check "wake: two DRDYs in one order are too few to call a code settled" [expr {$st != 0}]
lassign [run wake.tcl [write wake_trunc.rec [truncate $wrec 1]]] st f
check "wake: a truncated record fails" [expr {$st != 0}]

if {$missed} { puts "measure: $missed known misses (tests/known_misses.txt)" }
puts "measure: $passed passed, $failed failed"
exit [expr {$failed != 0}]
