# Input-referred noise over corners
source [file join [file dirname [info script]] plot.tcl]

lassign [plot::arguments $argv noise] spec png

# Read the estimate and its parts from each corner's log
set points {}
set n 0
foreach where [plot::runs $spec noise _temp_85] {
    set log [file join [plot::run $spec noise $where] run.log]
    puts "noise: reading $log"
    set figures [plot::figures $log]
    set row [list $n [plot::label $where]]
    foreach name {ktc_uv comparator_at_dac_uv noise_uv noise_p4_uv} {
        lappend row [plot::figure $figures $name $log]
    }
    lappend points $row
    incr n
}

# Draw the parts beside the estimate
set script [plot::terminal $png]
append script [plot::block noise $points]
append script {
set title "Noise bench at 85 C: input-referred estimate (.noise and the DAC's kT/C)"
set style data histogram
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set yrange [0:100]
set ylabel "Noise at the DAC input (uV rms)"
set key top left
set arrow from graph 0, first 70 to graph 1, first 70 nohead dt 2 lc rgb 'black'
set label "limit 70 uV" at graph 0.82, first 73
plot $noise using 3:xtic(2) lc rgb '#aec7e8' title "DAC kT/C", \
     '' using 4 lc rgb '#98df8a' title "comparator (preamp, stored sample, latch)", \
     '' using 5 lc rgb '#1f77b4' title "estimate", \
     '' using 6 lc rgb '#cccccc' title "estimate at +4 A, the reference chain included"
}
plot::draw $script $png
