#!/usr/bin/env tclsh
# model bench

source [file join [file dirname [info script]] .. bench measure record.tcl]
set root [pwd]
foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($var)]} { record::fail "model: $var is not set (run it through signoff)" }
}
set dir [file join $env(SIGNOFF_DIR) model]
file delete -force $dir
file mkdir $dir
# MODEL_RECORDS=long (make model-sndr) lengthens the tone and the ramp
set long [expr {[info exists env(MODEL_RECORDS)] && $env(MODEL_RECORDS) eq "long"}]

# Write a deck with signoff's header and cells
# The project's own includes are written in, with $ROOT made absolute, as signoff does for a deck.
# Each edit is a pair {old new} that must match exactly once.
proc inline {path} {
    global root
    set f [open [file join $root $path]]; set text [read $f]; close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+([^/$"\s]\S*)\s*$} $line -> inc]} {
            lappend out "* ---- $inc" [inline $inc]
            continue
        }
        lappend out [string map [list {$ROOT} $root] $line]
    }
    return [join $out \n]
}
proc compose {src dst {edits {}}} {
    global env
    set text [inline $src]
    foreach {old new} $edits {
        if {[regexp -all -- "***=$old" $text] != 1} {
            record::fail "model: '$old' is not in $src exactly once"
        }
        set text [string map [list $old $new] $text]
    }
    set lines [split $text \n]
    set out [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set f [open $dst w]; puts $f [join [concat $out [lrange $lines 1 end]] \n]; close $f
}

# Run a deck in the model's folder
# ngspice's own errors void the run, as they do a bench's.
proc spice {name} {
    global dir
    puts "model: ngspice $name.sp"
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} msg]} {
        record::fail "model: ngspice $name.sp stopped: $msg"
    }
    set f [open [file join $dir $name.log]]; set log [read $f]; close $f
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M|timestep too small|simulation\(s\) aborted|cannot open|failed to load} $line]} {
            record::fail "model: $name.sp: $line"
        }
    }
    puts [format "model: %s.sp took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $log
}
proc figures {log} {
    set figs [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v] && [string is double -strict $v]} { dict set figs $k $v }
    }
    return $figs
}
proc need {figs name deck} {
    if {![dict exists $figs $name]} { record::fail "model: $deck printed no $name" }
    return [dict get $figs $name]
}
# Gain from the -4 and +4 A readings under KEY, in LSB per A, and a gain against another in %
proc gain {readings key source} {
    foreach i {-4 4} {
        if {![dict exists $readings $key/$i]} { record::fail "model: $source has no $i A at $key" }
    }
    return [expr {([dict get $readings $key/4] - [dict get $readings $key/-4]) / 8.0}]
}
proc pct {g g0} { expr {100.0 * ($g / $g0 - 1.0)} }
# Print a parameter the model takes, with the run that gave it
proc param {name value source} {
    record::figure $name $value
    puts "#   $name from $source"
}
cd $dir

# Run the reference chain and the shunt
compose bench/model_ref.sp model_ref.sp
spice model_ref
set temps {-40 27 85}
foreach r [record::rows [record::read model_ref.rec] ref 6] {
    lassign $r t vref dvbe offp offn rsh
    set REF($t) [list $vref $dvbe $offp $offn $rsh]
}
foreach t $temps { if {![info exists REF($t)]} { record::fail "model: model_ref.rec has no row at $t C" } }

# Run the DAC's capacitances
compose bench/model_dac.sp model_dac.sp
spice model_dac
set rows [record::read model_dac.rec]
lassign [lindex [record::rows $rows side 2] 0] cside_p cside_n
foreach r [record::rows $rows bit 3] {
    lassign $r bit cp cn
    set C([expr {int($bit)}]) [expr {($cp + $cn) / 2.0}]
}
set cbit {}
foreach k {0 1 2 3 4 5 6 7 8 9} {
    if {![info exists C($k)]} { record::fail "model: model_dac.rec has no bit $k" }
    lappend cbit $C($k)
}
set cside [expr {($cside_p + $cside_n) / 2.0}]

# Run the noise estimate at the corner
compose bench/noise.sp noise.sp
set nf [figures [spice noise]]
foreach n {alpha ktc_uv stored_uv preamp_uv latch_over_gain_uv ref_uv temp_c} { set N($n) [need $nf $n noise.sp] }
set ctot [expr {$cside / $N(alpha)}]
set sig_ktc [expr {hypot($N(ktc_uv), $N(stored_uv) / $N(alpha)) * 1e-6}]
set sig_cmp [expr {hypot($N(preamp_uv), $N(latch_over_gain_uv)) / $N(alpha) * 1e-6}]
set sig_ref [expr {$N(ref_uv) * 1e-6}]

# Run the transistor drift deck
# The drift bench's own deck, cut to its first two conversions (-4 and +4 A at a common mode of 0 V).
compose bench/drift.sp transistor_drift.sp {
    {.param i1=-4 i2=0 i3=4 i5=-4 nconv=5} {.param i1=-4 i2=4 i3=4 i5=-4 nconv=2}
    {tran 20n 67.8u uic} {tran 20n 31.8u uic}
}
spice transistor_drift
set TR [dict create]
foreach r [record::rows [record::read drift.rec] rec 5] {
    lassign $r t cm i code reading
    dict set TR $t/$i $reading
}
foreach t $temps { set GT($t) [gain $TR $t "the transistor drift run"] }
set offset_lsb [expr {([dict get $TR 27/4] + [dict get $TR 27/-4]) / 2.0 - 512.0}]

# Print what the model takes
puts "model: parameters"
foreach t $temps i {0 1 2} {
    lassign $REF($t) vref dvbe offp offn rsh
    param p_vref_[string map {- m} $t]_mv [expr {$vref * 1e3}] "model_ref.sp, VREFP - VREFN at $t C"
    param p_bufoff_[string map {- m} $t]_uv [expr {($offp - $offn) * 1e6}] "model_ref.sp, the buffers' offsets (P less N) at $t C"
    param p_rsh_[string map {- m} $t]_mohm [expr {$rsh * 1e3}] "model_ref.sp, the fixture's shunt at $t C"
    lappend plus +vref$i=$vref +rsh$i=$rsh
}
foreach k {0 1 2 3 4 5 6 7 8 9} c $cbit {
    param p_c${k}_ff [expr {$c * 1e15}] "model_dac.sp, bit $k, mean of P and N"
    lappend plus +c$k=$c
}
param p_c_side_pf [expr {$cside * 1e12}] "model_dac.sp, every bottom plate of a side"
param p_alpha [expr {$cside / $ctot}] "noise.sp, C_side / C_tot with the preamp's input"
param p_sig_ktc_uv [expr {$sig_ktc * 1e6}] "noise.sp at $N(temp_c) C, kT/C and the stored sample"
param p_sig_cmp_uv [expr {$sig_cmp * 1e6}] "noise.sp at $N(temp_c) C, preamp and latch"
param p_sig_ref_uv [expr {$sig_ref * 1e6}] "noise.sp at $N(temp_c) C, the reference chain's .noise on VREF through the preamp's pole"
lappend plus +c_side=$cside +c_tot=$ctot +sig_ktc=$sig_ktc +sig_cmp=$sig_cmp +sig_ref=$sig_ref
param p_offset_lsb $offset_lsb "transistor_drift.sp, the mean of the -4 and +4 A readings less 512 at 27 C"
lappend plus +offset_lsb=$offset_lsb

# Build and run the model
puts "model: building model/model_tb.sv (Verilator)"
set vl {verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-BLKSEQ -Wno-PROCASSINIT --top-module model_tb}
if {[catch {exec {*}$vl -Mdir [file join $dir build] -o model_tb \
        [file join $root rtl sar_ctrl.sv] [file join $root model sar_analog.sv] \
        [file join $root model model_tb.sv] > build.log 2>@1} msg]} {
    record::fail "model: the model did not build (model/build.log): $msg"
}
set n_sine [expr {$long ? 65536 : 8192}]
set per_lsb [expr {$long ? 256 : 64}]
lappend plus +n_sine=$n_sine +cycles=[expr {$long ? 1031 : 67}] +ramp_per_lsb=$per_lsb +seed=1 +out=$dir
if {[catch {exec [file join $dir build model_tb] {*}$plus > model.log 2>@1} msg]} {
    record::fail "model: the model stopped: $msg"
}
puts "model: ran"

# Read the model's drift
set MR [dict create]
foreach r [record::rows [record::read model_drift.rec] rec 5] {
    lassign $r t dt i code reading
    dict set MR $t/$dt/$i $reading
}
foreach t $temps { set GM($t) [gain $MR $t/0 "the model's drift record"] }
set gm_dt [gain $MR 27/1 "the model's drift record"]
if {$GM(27) <= 0} { record::fail "model: the model's gain at 27 C is $GM(27) LSB/A" }
set worst 0.0
foreach t {-40 85} {
    set d($t) [pct $GM($t) $GM(27)]
    set worst [expr {max($worst, abs($d($t)))}]
}
record::figure model_gain_m40_pct $d(-40)
record::figure model_gain_85_pct $d(85)
record::figure model_drift_pct $worst
record::figure model_gain_27_lsb_per_a $GM(27)
# CR-8: the gain error for a shunt 1 C warmer than the core
record::figure shunt_dt_pct_per_c [pct $gm_dt $GM(27)]
if {$GT(27) <= 0} { record::fail "model: the transistors' gain at 27 C is $GT(27) LSB/A" }
set agree 0.0
foreach t {-40 85} {
    set dtr($t) [pct $GT($t) $GT(27)]
    set agree [expr {max($agree, abs($d($t) - $dtr($t)))}]
}
record::figure transistor_gain_m40_pct $dtr(-40)
record::figure transistor_gain_85_pct $dtr(85)
record::figure transistor_gain_27_lsb_per_a $GT(27)
record::figure drift_agreement_pp $agree

# Measure the long records
foreach {script rec out} {sndr.tcl sine.rec spectrum.dat inl.tcl ramp.rec inl.dat} {
    puts "model: $script on $rec"
    if {[catch {exec tclsh [file join $root bench measure $script] $rec $out 2>@1} msg]} {
        record::fail "model: $script failed: $msg"
    }
    puts $msg
}
