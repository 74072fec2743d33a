#!/usr/bin/env tclsh
# model over the DAC's mismatch

source [file join [file dirname [info script]] .. bench deck.tcl]
set deck::tag model_mismatch
set root [pwd]
foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($var)]} { deck::fail "$var is not set (run it through signoff)" }
}
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : "none"}]
set dir [file join $env(SIGNOFF_DIR) model_mismatch]
file delete -force $dir
file mkdir $dir
cd $dir
puts "model_mismatch: sample seed $seed"

proc param {name value source} {
    record::figure $name $value
    puts "#   $name from $source"
}

# Write the typical header without the mismatch sections
# Only the DAC's capacitances change between samples: VREF comes from the typical models.
set f [open $env(SIGNOFF_HEADER)]; set header [read $f]; close $f
set nominal [regsub -all -line {^(\.lib\s+\S+\s+\S+)_mismatch\s*$} $header {\1}]
set f [open typical.spice w]; puts -nonewline $f $nominal; close $f

# Run the DAC's capacitances at this sample
# Each bit is one cap_cmim with the area and perimeter of its 2^k units, so the kit draws it once,
# with the spread (1%/sqrt(area in um2)) that the sum of its units would have. A binary DAC's
# transfer depends on each bit's total alone, so the INL and DNL over these samples are those of the
# unit array under the kit's random mismatch. Gradients across the array are not in the kit's model,
# and ten samples show the spread, not a yield.
deck::compose bench/model_dac.sp model_dac.sp
deck::spice model_dac
set rows [record::read model_dac.rec]
lassign [lindex [record::rows $rows side 2] 0] cside_p cside_n
foreach r [record::rows $rows bit 3] {
    lassign $r bit cp cn
    set C([expr {int($bit)}]) [expr {($cp + $cn) / 2.0}]
}
set cbit {}
foreach k {0 1 2 3 4 5 6 7 8 9} {
    if {![info exists C($k)]} { deck::fail "model_dac.rec has no bit $k" }
    lappend cbit $C($k)
}
set cside [expr {($cside_p + $cside_n) / 2.0}]

# Run VREF at 27 C, typical
# The model bench's reference deck cut to 27 C, the only temperature of the ramp.
set env(SIGNOFF_HEADER) [file join $dir typical.spice]
deck::compose bench/model_ref.sp model_ref.sp {{foreach tc -40 27 85} {foreach tc 27}}
deck::spice model_ref
set ref [record::rows [record::read model_ref.rec] ref 6]
if {[llength $ref] != 1 || [lindex $ref 0 0] != 27} { deck::fail "model_ref.rec has no single row at 27 C" }
set vref [lindex $ref 0 1]

# Leave the noise out
# The ramp reads the capacitor mismatch alone, so every noise source is 0 (the inl row reads the ramp
# with noise at the corner). Without noise a decision is the sign of the top plates' difference,
# which C_tot only scales, so C_tot is given as C_side and no code depends on it.
set ctot $cside

# Print what the model takes
# Bit 9's error is its capacitance less half of C_side, in LSB of C_side / 1024: the samples must
# differ there.
puts "model_mismatch: parameters"
foreach k {0 1 2 3 4 5 6 7 8 9} c $cbit {
    param p_c${k}_ff [expr {$c * 1e15}] "model_dac.sp at the sample, bit $k, mean of P and N"
    lappend plus +c$k=$c
}
param p_c_side_pf [expr {$cside * 1e12}] "model_dac.sp at the sample, every bottom plate of a side"
record::figure bit9_error_lsb [expr {([lindex $cbit 9] - $cside / 2.0) / ($cside / 1024.0)}]
param p_vref_27_mv [expr {$vref * 1e3}] "model_ref.sp, typical, VREFP - VREFN at 27 C"
lappend plus +vref1=$vref +c_side=$cside +c_tot=$ctot +sig_ktc=0 +sig_cmp=0 +sig_ref=0

# Build and run the model's ramp
# 64 conversions a code with the noise off. No offset is given: the INL is
# read against the end points, and the offset comes from the drift deck, which this bench leaves out.
puts "model_mismatch: building model/model_tb.sv (Verilator)"
set vl {verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-BLKSEQ -Wno-PROCASSINIT --top-module model_tb}
if {[catch {exec {*}$vl -Mdir [file join $dir build] -o model_tb \
        [file join $root rtl sar_ctrl.sv] [file join $root model sar_analog.sv] \
        [file join $root model model_tb.sv] > build.log 2>@1} msg]} {
    deck::fail "the model did not build (build.log): $msg"
}
lappend plus +records=ramp +ramp_per_lsb=64 +seed=1 +out=$dir
set start [clock milliseconds]
if {[catch {exec [file join $dir build model_tb] {*}$plus > model.log 2>@1} msg]} {
    deck::fail "the model stopped: $msg"
}
puts [format "model_mismatch: the ramp took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

# Measure the ramp
puts "model_mismatch: inl.tcl on ramp.rec"
if {[catch {exec tclsh [file join $root bench measure inl.tcl] ramp.rec inl.dat 2>@1} msg]} {
    deck::fail "inl.tcl failed: $msg"
}
puts $msg
