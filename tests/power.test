# Tests of benches/measure/power.tcl
package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure power.tcl]
set cases [file join $root tests cases]

proc edges_of {name} {
    set result [power::dec_edges [power::read_trace [file join $::cases $name]] 1.2]
    lassign $result initial edges
    list $initial [lmap edge $edges {
        lassign $edge start end level
        list [format %.4g $start] [format %.4g $end] $level
    }]
}

# Decision trace
test power-1.1 {a rise and a fall become rail-to-rail ramps through 10% and 90%} -body {
    edges_of dec_two_edges.txt
} -result {0 {{1e-09 2e-09 1} {5e-09 5.5e-09 0}}}
test power-1.2 {an excursion that turns back before 90% is no edge} -body {
    edges_of dec_glitch.txt
} -result {0 {}}
test power-1.3 {a rise counts from its last departure from the low rail} -body {
    edges_of dec_false_start.txt
} -result {0 {{2.957e-09 4e-09 1}}}
test power-1.4 {a trace that starts high, with a repeated time point} -body {
    edges_of dec_falling.txt
} -result {1 {{1e-09 3e-09 0}}}
test power-1.5 {edges that run into each other fail} -body {
    edges_of dec_overlap.txt
} -returnCodes error -match glob -result {the edge at * begins before the last one ends}
test power-1.6 {time that goes back fails} -body {
    edges_of dec_backwards.txt
} -returnCodes error -match glob -result {line 3 of *dec_backwards.txt goes back in time*}
test power-1.7 {a level that is no number fails} -body {
    edges_of dec_garbled.txt
} -returnCodes error -match glob -result {line 2 of *dec_garbled.txt does not parse*}
test power-1.8 {a line with one field fails} -body {
    edges_of dec_short_line.txt
} -returnCodes error -match glob -result {line 2 of *dec_short_line.txt is not 'time level'*}
test power-1.9 {a single point fails} -body {
    edges_of dec_one_point.txt
} -returnCodes error -match glob -result {*holds 1 points, too few*}
test power-1.10 {a missing trace fails} -body {
    edges_of dec_none.txt
} -returnCodes error -match glob -result {no decision trace at *}
test power-1.11 {the source holds each level up to the next edge} -body {
    power::pwl_source vdec dec 0 {{1e-9 2e-9 1} {5e-9 5.5e-9 0}} 1.2
} -result "vdec dec 0 pwl(\n+ 0 0.0\n+ 1.000000e-09 0.0\n+ 2.000000e-09 1.2\n+ 5.000000e-09 1.2\n+ 5.500000e-09 0.0\n+ )"

# Loads of the analog lines
proc loads_of {name lines} {
    set result {}
    dict for {line load} [power::line_loads [records::read_text [file join $::cases $name] SDC] \
                              $lines] {
        lappend result $line [format %.3g $load]
    }
    return $result
}
test power-2.1 {loads in pF from lists and variables} -body {
    loads_of sdc_loads.sdc {alpha beta1 beta2 gamma delta0 omega}
} -result {alpha 5e-14 beta1 5e-14 beta2 5e-14 gamma 2e-14 delta0 2e-14 omega 1e-14}
test power-2.2 {a line without a load fails} -body {
    loads_of sdc_loads.sdc {alpha share}
} -returnCodes error -result {the SDC gives share no load}
test power-2.3 {a line loaded twice fails} -body {
    loads_of sdc_twice.sdc {gamma delta0}
} -returnCodes error -result {the SDC loads delta0 twice}
test power-2.4 {a load with a unit fails} -body {
    loads_of sdc_garbled.sdc {gamma omega}
} -returnCodes error -match glob -result {line 2 of the SDC does not parse*}
test power-2.5 {the project's SDC loads the phases, the DAC lines and share} -body {
    set text [records::read_text [file join $root flow sar_logic.sdc] SDC]
    set loads [power::line_loads $text {sample fine_en coarse_p0 coarse_p4 fine_n0 share}]
    lmap line {sample fine_en coarse_p4 fine_n0 share} {format %.3g [dict get $loads $line]}
} -result {5e-14 5e-14 2e-14 2e-14 2e-14}

# Decisions of the codes: a clock of 10 ns from 1 ns, high for 4 ns, dec 1 ns after the fall
set timing {first_edge 1e-9 period 10e-9 high 4e-9 delay 1e-9 rise 0.1e-9}
proc edges_in_ns {result} {
    lassign $result initial edges
    list $initial [lmap edge $edges {
        lassign $edge start end level
        list [format %.4g [expr {1e9 * $start}]] [format %.4g [expr {1e9 * $end}]] $level
    }]
}
test power-3.1 {each trial decides the inverse of its bit, MSB in cycle 5 of the frame} -body {
    edges_in_ns [power::decisions {512} $timing]
} -result {0 {{66 66.1 1}}}
test power-3.2 {code 0 decides 1 in every trial and gives no edge} -body {
    edges_in_ns [power::decisions {0} $timing]
} -result {1 {}}
test power-3.3 {the second frame starts 16 periods later, and its LSB sits in cycle 14} -body {
    edges_in_ns [power::decisions {1023 1} $timing]
} -result {0 {{216 216.1 1} {306 306.1 0}}}
test power-3.4 {the codes in the other order give other edges} -body {
    edges_in_ns [power::decisions {1 1023} $timing]
} -result {1 {{146 146.1 0}}}
test power-3.5 {a code beyond 10 bits fails} -body {
    power::decisions {170 1024} $timing
} -returnCodes error -result {frame 1 has no 10-bit code: 1024}
test power-3.6 {a code that is no number fails} -body {
    power::decisions {17o} $timing
} -returnCodes error -result {frame 0 has no 10-bit code: 17o}
test power-3.7 {a timing without the delay fails} -body {
    power::decisions {170} [dict remove $timing delay]
} -returnCodes error -result {the decision timing gives no delay}
test power-3.8 {a high phase longer than the period fails} -body {
    power::decisions {170} [dict replace $timing high 12e-9]
} -returnCodes error -match glob -result {the decision timing does not fit a clock period*}

test power-3.9 {a shift folds the earlier edges into the initial level} -body {
    edges_in_ns [power::shift_trace {0 {{1e-9 1.1e-9 1} {5e-9 5.1e-9 0} {9e-9 9.1e-9 1}}} 6e-9]
} -result {0 {{3 3.1 1}}}
test power-3.10 {a shift that ends after a rise starts high} -body {
    edges_in_ns [power::shift_trace {0 {{1e-9 1.1e-9 1} {5e-9 5.1e-9 0} {9e-9 9.1e-9 1}}} 2e-9]
} -result {1 {{3 3.1 0} {7 7.1 1}}}
test power-3.11 {an edge over the new time zero fails} -body {
    power::shift_trace {0 {{1e-9 1.1e-9 1}}} 1.05e-9
} -returnCodes error -match glob -result {an edge of dec runs over the start of the run*}

# Converter's dec against the driven one, from 60 ns on with 2 ns of tolerance
set driven {1 {{1e-07 1.01e-07 0} {1.3e-07 1.301e-07 1}}}
test power-4.1 {edges a little apart pass and give the larger difference} -body {
    set read {0 {{5.55e-08 5.6e-08 1} {1.005e-07 1.01e-07 0} {1.302e-07 1.31e-07 1}}}
    format %.4g [power::check_edges $driven $read 60e-9 2e-9]
} -result 5.5e-10
test power-4.2 {the same differences in the other order give the same largest} -body {
    set read {0 {{5.55e-08 5.6e-08 1} {1.006e-07 1.015e-07 0} {1.3e-07 1.306e-07 1}}}
    format %.4g [power::check_edges $driven $read 60e-9 2e-9]
} -result 5.5e-10
test power-4.3 {an edge later than the tolerance fails} -body {
    power::check_edges $driven {1 {{1.04e-07 1.041e-07 0} {1.3e-07 1.301e-07 1}}} 60e-9 2e-9
} -returnCodes error -match glob -result {edge 1 of the converter run's dec lies 3.55e-09 s*}
test power-4.4 {a missing edge fails} -body {
    power::check_edges $driven {1 {{1e-07 1.01e-07 0}}} 60e-9 2e-9
} -returnCodes error -result {the converter run's dec made 1 edges where the codes give 2}
test power-4.5 {another level after the first trial fails} -body {
    power::check_edges $driven {0 {{1e-07 1.01e-07 1} {1.3e-07 1.301e-07 0}}} 60e-9 2e-9
} -returnCodes error -match glob -result {the converter run's dec is at 0 after the first trial*}
test power-4.6 {an edge of the other sign fails} -body {
    power::check_edges {1 {{1e-07 1.01e-07 0} {1.3e-07 1.301e-07 1}}} \
        {1 {{1e-07 1.01e-07 0} {1.2e-07 1.201e-07 1} {1.3e-07 1.301e-07 0}}} 60e-9 2e-9
} -returnCodes error -match glob -result {the converter run's dec made 3 edges*}

# The two runs
proc converter_run {args} {
    dict merge {converter_mw 0.9 buffers_mw 0.05 reference_mw 0.03 window_start_ns 238.375
        window_stop_ns 738.375 code_0 170 code_1 341 code_2 682} $args
}
proc logic_run {args} {
    dict merge {logic_mw 0.11 window_start_ns 238.375 window_stop_ns 738.375 code_0 170
        code_1 341 code_2 682} $args
}
test power-5.1 {the analog share without the buffers, with the logic added} -body {
    set result [power::combine [converter_run] [logic_run]]
    lmap name {analog_mw supply_mw reference_mw total_mw} {format %.4f [dict get $result $name]}
} -result {0.8500 0.9600 0.0300 0.9900}
test power-5.2 {buffers and logic in the other order give another total} -body {
    set result [power::combine [converter_run buffers_mw 0.11] [logic_run logic_mw 0.05]]
    format %.4f [dict get $result total_mw]
} -result 0.8700
test power-5.3 {a missing figure fails} -body {
    power::combine [dict remove [converter_run] buffers_mw] [logic_run]
} -returnCodes error -result {the converter run printed no buffers_mw}
test power-5.4 {a power of the wrong sign fails} -body {
    power::combine [converter_run] [logic_run logic_mw -0.11]
} -returnCodes error -match glob -result {the logic run gives logic_mw = -0.11*}
test power-5.5 {frames that agree pass} -body {
    power::check_frames {170 341 682} 1 [converter_run] [logic_run]
} -result {}
test power-5.6 {another code in the logic run fails} -body {
    power::check_frames {170 341 682} 1 [converter_run] [logic_run code_2 681]
} -returnCodes error -result {frame 2 gave code 681 in the logic run, where the bench set 682}
test power-5.7 {another code in the converter run fails} -body {
    power::check_frames {170 341 682} 1 [converter_run code_1 340] [logic_run]
} -returnCodes error -result {frame 1 gave code 340 in the converter run, where the bench set 341}
test power-5.8 {another window fails} -body {
    power::check_frames {170 341 682} 1 [converter_run] [logic_run window_stop_ns 754.0]
} -returnCodes error -match glob -result {the runs average over different windows*}
test power-5.9 {a frame without its code fails} -body {
    power::check_frames {170 341 682} 1 [dict remove [converter_run] code_1] [logic_run]
} -returnCodes error -result {the converter run printed no code_1}
test power-5.10 {the converter's warm-up frame may give another code, the logic's may not} -body {
    power::check_frames {170 341 682} 1 [converter_run code_0 169] [logic_run]
    power::check_frames {170 341 682} 1 [converter_run] [logic_run code_0 169]
} -returnCodes error -result {frame 0 gave code 169 in the logic run, where the bench set 170}

cleanupTests
