# record.tcl: reading the code records that the benches write (shared by the measurement scripts).
#
# A record is a text file written by a deck's control block:
#   # any comment
#   <kind> <field> ...        one row per measurement (kind: rec, drdy, expect, ...)
#   end <rows>                the number of rows above; a record without it, or with another
#                             count, is truncated and is refused
# Every row must have the fields its script asks for, each a number.

namespace eval record {}

proc record::fail {msg} {
    puts stderr "measure: $msg"
    exit 1
}

# Read FILE; return a list of rows (each a list: kind and numbers). Refuse a truncated record.
proc record::read {file} {
    if {![file readable $file]} { record::fail "no record $file" }
    set f [open $file r]
    set rows {}
    set ended -1
    set lineno 0
    while {[gets $f line] >= 0} {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$ended >= 0} { record::fail "$file:$lineno: a row after the end line" }
        set kind [lindex $line 0]
        if {$kind eq "end"} {
            if {[llength $line] != 2 || ![string is integer -strict [lindex $line 1]]} {
                record::fail "$file:$lineno: unreadable end line"
            }
            set ended [lindex $line 1]
            continue
        }
        foreach v [lrange $line 1 end] {
            if {![string is double -strict $v]} { record::fail "$file:$lineno: '$v' is not a number" }
        }
        lappend rows $line
    }
    close $f
    if {$ended < 0} { record::fail "$file: truncated (no end line)" }
    if {$ended != [llength $rows]} {
        record::fail "$file: truncated ($ended rows announced, [llength $rows] read)"
    }
    return $rows
}

# The rows of one kind, each with exactly N numbers after the kind.
proc record::rows {rows kind n} {
    set out {}
    foreach r $rows {
        if {[lindex $r 0] ne $kind} continue
        if {[llength $r] != $n + 1} { record::fail "a '$kind' row needs $n numbers: $r" }
        lappend out [lrange $r 1 end]
    }
    return $out
}

# Print a figure as the benches do: name = number
proc record::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# The record a script reads: its first argument, else NAME in the run folder that signoff names in
# SIGNOFF_DIR (a post script starts in the project's root), else NAME in the current folder.
proc record::argument {argv name} {
    if {[llength $argv]} { return [lindex $argv 0] }
    if {[info exists ::env(SIGNOFF_DIR)]} { return [file join $::env(SIGNOFF_DIR) $name] }
    return $name
}
