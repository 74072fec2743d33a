# Gated clock without a tree
# Sourced by ORFS before clock tree synthesis (PRE_CTS_TCL). The clock gate drives one buf_1 for each
# group of at most 8 flops, the flops grouped along x, so that every clock net stays within the kit's
# fanout limit of 8. TritonCTS then skips every clock net: at 1 MHz the few dozen flops need no
# balanced tree, and a tree's buffers and dummy loads only leak in power-down. flow/sta.tcl times hold
# at the fast Liberty on the result.
set fanout 8
set buffer_cell sg13g2_buf_1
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
set gclk [[$gate findITerm GCLK] getNet]
set clk_net [[$gate findITerm CLK] getNet]
set buffer_master [[ord::get_db] findMaster $buffer_cell]
if {$buffer_master eq "NULL"} {
    error "clock_gates: no $buffer_cell"
}

# Sort the flops along x
set sinks {}
foreach iterm [$gclk getITerms] {
    if {[$iterm isInputSignal]} {
        lassign [[$iterm getInst] getLocation] x y
        lappend sinks [list $x $y $iterm]
    }
}
set sinks [lsort -integer -index 0 $sinks]
set groups [expr {([llength $sinks] + $fanout - 1) / $fanout}]
if {$groups > $fanout} {
    error "clock_gates: [llength $sinks] flops need more than $fanout buffers"
}
puts "clock_gates: [llength $sinks] flops on [$gclk getName], $groups buffers of at most $fanout"

# Give each group of flops its own buffer
set clock_nets [list [$clk_net getName] [$gclk getName]]
set sum_x 0
set sum_y 0
for {set k 0} {$k < $groups} {incr k} {
    set group [lrange $sinks [expr {$k * $fanout}] [expr {($k + 1) * $fanout - 1}]]
    set buffer [odb::dbInst_create $block $buffer_master "clock_gate_buffer_$k"]
    set net [odb::dbNet_create $block "[$gclk getName]_$k"]
    [$buffer findITerm A] connect $gclk
    [$buffer findITerm X] connect $net
    set group_x 0
    set group_y 0
    foreach sink $group {
        lassign $sink x y iterm
        $iterm disconnect
        $iterm connect $net
        incr group_x $x
        incr group_y $y
    }

    # place the buffer at its flops' centre; detailed placement legalises it
    set group_x [expr {$group_x / [llength $group]}]
    set group_y [expr {$group_y / [llength $group]}]
    $buffer setLocation $group_x $group_y
    $buffer setPlacementStatus PLACED
    incr sum_x $group_x
    incr sum_y $group_y
    lappend clock_nets [$net getName]
}

# Centre the gate among its buffers
$gate setLocation [expr {$sum_x / $groups}] [expr {$sum_y / $groups}]

# Leave every clock net to its driver
set_cts_config -skip_nets $clock_nets
puts "clock_gates: no tree on $clock_nets"
