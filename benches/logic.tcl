# logic: the self-checking testbench of sar_logic around the model, and the reset test, in Icarus
# Prints failures and unknown_outputs; any build or run error prints an Error line and exits 1.

set root [pwd]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic-bench]}]
file mkdir $work

set model [list rtl/sar_logic.sv model/sar_analog.sv model/hingeref_sar_model.sv]
set runs [list \
    logic_bench [concat $model model/logic_bench.sv] \
        [list +params=[file join $root tests cases model_ideal.params]] failures \
    reset_bench [list rtl/sar_logic.sv model/reset_bench.sv] {} unknown_outputs]

proc fail {message} {
    puts "Error: $message"
    exit 1
}

foreach {bench sources arguments figure} $runs {
    set image [file join $work $bench.vvp]
    if {[catch {exec iverilog -g2012 -I model -o $image {*}$sources 2>@1} output]} {
        fail "$bench does not compile: $output"
    }
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        fail "$bench stopped: $output"
    }
    set log [open [file join $work $bench.log] w]
    puts $log $output
    close $log

    # The figure must come exactly once, as the bench's last word
    set values [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
    if {[llength $values] != 2} {
        fail "$bench printed [expr {[llength $values] / 2}] lines of $figure, one expected"
    }
    foreach line [split $output \n] {
        if {[regexp {^(FAIL|unknown after reset|test mode:)} $line]} {
            puts $line
        }
    }
    puts "$figure = [lindex $values 1]"
}
