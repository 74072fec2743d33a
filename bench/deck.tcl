# deck.tcl: writing and running decks from a command bench (shared by its drivers)
#
# A driver sets deck::tag (its name, for messages) and runs in its own folder under SIGNOFF_DIR.

source [file join [file dirname [info script]] measure record.tcl]

namespace eval deck {
    variable tag deck
    variable root [pwd]
}

proc deck::fail {msg} {
    variable tag
    record::fail "$tag: $msg"
}

# Read a deck with the project's own includes written in and $ROOT made absolute, as signoff does
proc deck::inline {path} {
    variable root
    set f [open [file join $root $path]]; set text [read $f]; close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+([^/$"\s]\S*)\s*$} $line -> inc]} {
            lappend out "* ---- $inc" [deck::inline $inc]
            continue
        }
        lappend out [string map [list {$ROOT} $root] $line]
    }
    return [join $out \n]
}

# Write DST from the text of a deck with signoff's header and cells after its title line
# Each edit is a pair {old new} that must match exactly once.
proc deck::write {text dst {edits {}}} {
    global env
    foreach {old new} $edits {
        if {[regexp -all -- "***=$old" $text] != 1} { deck::fail "'$old' is not in the deck exactly once" }
        set text [string map [list $old $new] $text]
    }
    set lines [split $text \n]
    set out [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set f [open $dst w]; puts $f [join [concat $out [lrange $lines 1 end]] \n]; close $f
}
proc deck::compose {src dst {edits {}}} {
    deck::write [deck::inline $src] $dst $edits
}

# Run NAME.sp in the current folder; ngspice's own errors void the run, as they do a bench's
proc deck::spice {name} {
    variable tag
    puts "$tag: ngspice $name.sp"
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} msg]} {
        deck::fail "ngspice $name.sp stopped: $msg"
    }
    set f [open $name.log]; set log [read $f]; close $f
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M|timestep too small|simulation\(s\) aborted|cannot open|failed to load} $line]} {
            deck::fail "$name.sp: $line"
        }
    }
    puts [format "%s: %s.sp took %.1f s" $tag $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $log
}

# The figures a deck printed as "name = number"
proc deck::figures {log} {
    set figs [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v] && [string is double -strict $v]} { dict set figs $k $v }
    }
    return $figs
}
proc deck::need {figs name deck} {
    if {![dict exists $figs $name]} { deck::fail "$deck printed no $name" }
    return [dict get $figs $name]
}
