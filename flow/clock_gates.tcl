# Gated clock without a tree
# Sourced by ORFS before clock tree synthesis (PRE_CTS_TCL). The clock gate is copied until each copy
# drives at most FANOUT flops, the flops going to the copy nearest them, so that every clock net stays
# within the kit's fanout limit of 8. TritonCTS then skips every clock net: at 1 MHz the few dozen
# flops need no tree, and its buffers only leak in power-down. flow/sta.tcl times hold at the fast
# Liberty on the result.
set fanout 8
set block [ord::get_db_block]

# Find the clock gate
set gates {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "sg13g2_lgcp_1"} {
        lappend gates $inst
    }
}
if {[llength $gates] != 1} {
    error "clock_gates: [llength $gates] clock gates found, 1 expected"
}
set gate [lindex $gates 0]
set master [$gate getMaster]
set gclk [[$gate findITerm GCLK] getNet]
set clk_net [[$gate findITerm CLK] getNet]
set enable_net [[$gate findITerm GATE] getNet]

# Sort the flops along x
set sinks {}
foreach iterm [$gclk getITerms] {
    if {[$iterm isInputSignal]} {
        lassign [[$iterm getInst] getLocation] x y
        lappend sinks [list $x $y $iterm]
    }
}
set sinks [lsort -integer -index 0 $sinks]
set copies [expr {([llength $sinks] + $fanout - 1) / $fanout}]
puts "clock_gates: [llength $sinks] flops on [$gclk getName], $copies gates of at most $fanout"

# Give each group of flops its own gate
for {set k 0} {$k < $copies} {incr k} {
    set group [lrange $sinks [expr {$k * $fanout}] [expr {($k + 1) * $fanout - 1}]]
    if {$k == 0} {
        set inst $gate
        set net $gclk
    } else {
        set inst [odb::dbInst_create $block $master "[$gate getName]_$k"]
        set net [odb::dbNet_create $block "[$gclk getName]_$k"]
        [$inst findITerm CLK] connect $clk_net
        [$inst findITerm GATE] connect $enable_net
        [$inst findITerm GCLK] connect $net
        foreach sink $group {
            set iterm [lindex $sink 2]
            $iterm disconnect
            $iterm connect $net
        }
    }

    # place the gate at its flops' centre; detailed placement legalises it
    set sum_x 0
    set sum_y 0
    foreach sink $group {
        incr sum_x [lindex $sink 0]
        incr sum_y [lindex $sink 1]
    }
    $inst setLocation [expr {$sum_x / [llength $group]}] [expr {$sum_y / [llength $group]}]
    $inst setPlacementStatus PLACED
    lappend clock_nets [$net getName]
}

# Leave every clock net to its driver
lappend clock_nets [$clk_net getName]
set_cts_config -skip_nets $clock_nets
puts "clock_gates: no tree on $clock_nets"
