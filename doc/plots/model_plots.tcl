# Plots of one corner's model run: DNL and INL from the code edges, and the sine's spectrum
#   tclsh doc/plots/model_plots.tcl RUN_FOLDER OUTPUT_FOLDER [TITLE]
# RUN_FOLDER is the model bench's folder of that corner, for example
# build/run-model-tt/spec/model/tt, which holds linearity.txt and spectrum.txt.

proc plot {script} {
    set channel [open "|gnuplot 2>@1" w]
    puts $channel $script
    close $channel
}

proc main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        error "usage: tclsh doc/plots/model_plots.tcl RUN_FOLDER OUTPUT_FOLDER \[TITLE\]"
    }
    lassign $arguments run output title
    foreach name {linearity.txt spectrum.txt} {
        if {![file readable [file join $run $name]]} {
            error "no $name in $run"
        }
    }
    file mkdir $output
    set linearity [file join $run linearity.txt]
    set spectrum [file join $run spectrum.txt]
    set prefix [expr {$title eq "" ? "" : "$title: "}]

    plot [subst {
        set terminal pngcairo noenhanced size 640,420 font ",9"
        set output "[file join $output model_linearity.png]"
        set datafile commentschars "*"
        set multiplot layout 2,1 title "${prefix}code edges on the model, end-point fit"
        set xrange \[0:1024\]
        set ylabel "DNL (LSB)"
        set grid
        plot "$linearity" using 1:3 with impulses lc rgb "#1f5fa0" notitle
        set xlabel "code"
        set ylabel "INL (LSB)"
        plot "$linearity" using 1:2 with lines lc rgb "#a03020" notitle
        unset multiplot
    }]

    plot [subst {
        set terminal pngcairo noenhanced size 640,360 font ",9"
        set output "[file join $output model_spectrum.png]"
        set datafile commentschars "*"
        set title "${prefix}4096-point spectrum of a -1 dBFS sine on the model, no window"
        set xlabel "frequency (MHz)"
        set ylabel "power (dBFS)"
        set xrange \[0:2\]
        set yrange \[-140:0\]
        set grid
        plot "$spectrum" using (\$2/1e6):(-140):(0):(\$3+140) with vectors nohead \\
            lc rgb "#1f5fa0" notitle
    }]
}

if {[catch {main $argv} message]} {
    puts "Error: $message"
    exit 1
}
