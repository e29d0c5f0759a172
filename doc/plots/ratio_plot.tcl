# Ratio error over the corners with its mismatch spread, from a `make mismatch` record
# Usage: tclsh doc/plots/ratio_plot.tcl runs/mismatch/ratio.txt doc/plots/ratio_corners.png

lassign $argv record image
if {$record eq "" || $image eq ""} {
    puts stderr "usage: tclsh doc/plots/ratio_plot.tcl RECORD PNG"
    exit 1
}

set channel [open $record r]
set text [read $channel]
close $channel

# One line of nominal figures and one of the 16 samples a corner
set rows {}
foreach corner {tt ss_cold ss_hot ff_hot} {
    if {![regexp -line "^ratio $corner: error_pct=(\\S+)," $text -> nominal]
            || ![regexp -line "^ratio $corner mismatch: error_pct=(\\S+)\\.\\.(\\S+)\\(sigma (\\S+)\\)" \
                    $text -> low high sigma]} {
        puts stderr "Error: $record has no ratio lines for $corner"
        exit 1
    }
    lappend rows [list $corner $nominal $low $high $sigma]
}

set data [file rootname $image].dat
set channel [open $data w]
set index 0
foreach row $rows {
    lassign $row corner nominal low high sigma
    puts $channel [format "%d %s %s %s %s %s" $index $corner $nominal $low $high $sigma]
    incr index
}
close $channel

set script [string map [list @DATA@ $data @IMAGE@ $image] {
set terminal pngcairo size 640,400 font ",10" noenhanced
set output "@IMAGE@"
set ylabel "fine-to-full ratio error (%)"
set yrange [-0.6:0.9]
set xrange [-0.5:3.5]
set grid ytics
set key top left
set arrow from -0.5,0.5 to 3.5,0.5 nohead dashtype 2 linecolor rgb "red"
set arrow from -0.5,-0.5 to 3.5,-0.5 nohead dashtype 2 linecolor rgb "red"
plot "@DATA@" using 1:3:(3*$6) with yerrorbars title "nominal, bars 3 sigma of 16 samples" pointtype 7, \
     "@DATA@" using 1:4:xtic(2) with points pointtype 6 title "lowest sample", \
     "@DATA@" using 1:5 with points pointtype 6 title "highest sample"
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "Error: gnuplot failed: $message"
    exit 1
}
file delete $data
