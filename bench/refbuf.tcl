#!/usr/bin/env tclsh
# refbuf bench driver

source [file join [file dirname [info script]] deck.tcl]
set deck::tag refbuf
foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($var)]} { deck::fail "$var is not set (run it through signoff)" }
}
set dir [file join $env(SIGNOFF_DIR) refbuf]
file delete -force $dir
file mkdir $dir
cd $dir
set text [deck::inline bench/refbuf.sp]

# Start both reference chains from zero
# The bench's own circuit with the supplies ramped, its analyses replaced by the start-up transient;
# wrnodev writes every node's last value as an .ic line.
set first [string first "\n.control\n" $text]
set last [string first "\n.endc\n" $text]
if {$first < 0 || $last < $first} { deck::fail "bench/refbuf.sp has no control block" }
set start "[string range $text 0 $first].control\ntran 20n 12u uic\nwrnodev state.ic\n[string range $text $last+1 end]"
deck::write $start refbuf_start.sp {{.param ramp=0 tpd=1.2u} {.param ramp=1 tpd=1.2u}}
deck::spice refbuf_start

# Take the last state as nodesets
if {![file readable state.ic]} { deck::fail "the start-up run wrote no state" }
set f [open state.ic]; set lines [split [read $f] \n]; close $f
set nodesets {}
foreach line $lines {
    if {[regexp {^\.ic v\((\S+)\) = (\S+)$} $line -> node value]} {
        lappend nodesets ".nodeset v($node)=$value"
        set state($node) $value
    }
}
foreach node {vpa vna vpb vnb} {
    if {![info exists state($node)]} { deck::fail "the start-up state has no $node" }
}
puts [format "refbuf: start-up state of %d nodes, VP %.6f / %.6f V, VN %.6f / %.6f V (copies a / b)" \
    [llength $nodesets] $state(vpa) $state(vpb) $state(vna) $state(vnb)]

# Run the analyses from the running state
set at [string first "\n.control\n" $text]
deck::write "[string range $text 0 $at][join $nodesets \n]\n[string range $text $at+1 end]" refbuf_main.sp
set log [deck::spice refbuf_main]
set figs [deck::figures $log]
foreach line [split $log \n] {
    if {[regexp {^\w+ = \S+$} $line]} { puts $line }
}

# Compare the operating point with the start-up's last point
set worst 0.0
foreach {figure node} {vp_a_v vpa vn_a_v vna vp_b_v vpb vn_b_v vnb} {
    set worst [expr {max($worst, abs([deck::need $figs $figure refbuf_main.sp] - $state($node)))}]
}
record::figure op_start_uv [expr {$worst * 1e6}]
