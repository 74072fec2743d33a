# Noise against the input current
source [file join [file dirname [info script]] plot.tcl]

lassign [plot::arguments $argv noise_current] spec png

# Read each corner's parts at 85 C
# A decision compares the held input with the fraction |code - 512|/512 of VREF, so the reference's
# noise enters in proportion to the current: k(I) = (|I| / 4 A) (VIN at +4 A) / VREF.
set script [plot::terminal $png]
set traces {}
foreach where {typ slow fast} {
    set log [file join [plot::run $spec noise ${where}_temp_85] run.log]
    puts "noise_current: reading $log"
    set figures [plot::figures $log]
    set converter [plot::figure $figures noise_uv $log]
    set reference [plot::figure $figures ref_uv $log]
    set vin [plot::figure $figures vin_p4_mv $log]
    set vref [plot::figure $figures vref_mv $log]
    if {$vref <= 0} { plot::fail "$log: VREF $vref mV" }
    set points {}
    for {set i -40} {$i <= 40} {incr i} {
        set current [expr {$i / 10.0}]
        set k [expr {abs($current) / 4.0 * $vin / $vref}]
        lappend points [list $current [expr {sqrt($converter**2 + ($k * $reference)**2)}]]
    }
    append script [plot::block $where $points]
    lappend traces $where
}

# Draw each corner with the limit
append script {
set title "Converter noise at 85 C against the shunt current (bench noise)"
set xlabel "Shunt current (A)"
set ylabel "Input-referred noise (uV rms)"
set xrange [-4:4]
set yrange [0:100]
set key bottom center
set arrow from graph 0, first 70 to graph 1, first 70 nohead dt 2 lc rgb 'black'
set label "limit 70 uV" at graph 0.02, first 73
}
set colours {typ '#2ca02c' slow '#1f77b4' fast '#d62728'}
set terms {}
foreach where $traces {
    lappend terms "\$$where using 1:2 with lines lw 2 lc rgb [dict get $colours $where] title '$where'"
}
append script "plot [join $terms {, }]\n"
plot::draw $script $png
