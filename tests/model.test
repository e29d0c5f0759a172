# Tests of the arithmetic and log reading in benches/model.tcl
package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
set cases [file join $root tests cases]

proc header {lines} {
    set path [makeFile [join $lines \n] model_header.spice]
    return $path
}

# Numbers and logs
test model-1.1 {SPICE numbers with scale suffixes and units} -body {
    lmap text {150f 1.5pF 2meg 1m 10 -3.3e-2u 47kOhm} {
        format %.4g [model::spice_number $text]
    }
} -result {1.5e-13 1.5e-12 2e+06 0.001 10 -3.3e-08 4.7e+04}
test model-1.2 {not a SPICE number} -body {
    model::spice_number f150
} -returnCodes error -result {not a SPICE number: f150}
test model-1.3 {figures from echo, print and meas lines, the last of a name} -body {
    model::log_figures [join {
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
        "input_uv            =  1.019956e+02"
        "span_mean           =  7.993108e-01 from=  3.33e-07 to=  1.58e-06"
        "residue_lsb = 0.07"
        "residue_lsb = 0.0537688"
    } \n]
} -result {input_uv 1.019956e+02 span_mean 7.993108e-01 residue_lsb 0.0537688}
test model-1.4 {failed simulations are seen} -body {
    lmap line {
        "Error: the reference did not reach its working point"
        "doAnalyses: TRAN:  Timestep too small; time = 1e-07"
        "tran simulation(s) aborted"
        "error_pct = 0.0023"
        "OSDI(debug) n.xbias.xr1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax"
    } {expr {[model::log_failure $line] ne ""}}
} -result {1 1 1 0 0}
test model-1.5 {a missing figure names the run} -body {
    model::figure {error_pct 0.1} vfp_v ratio
} -returnCodes error -result {the ratio run printed no vfp_v}

# Ratio spread and the scaled reference
test model-2.1 {sample standard deviation, not that of the population} -body {
    format %.4f [model::sigma {1 2 3 4}]
} -result 1.2910
test model-2.2 {one value has no sigma} -body {
    model::sigma {0.1}
} -returnCodes error -result {a sigma needs at least two values, got 1}
test model-2.3 {a ratio 1 % high widens the span about its midpoint} -body {
    lmap value [model::scaled_reference 0.5625 0.5375 1.0 0.2 1.0] {format %.6f $value}
} -result {0.562625 0.537375}
test model-2.4 {a ratio 1 % low narrows it} -body {
    lmap value [model::scaled_reference 0.5625 0.5375 1.0 0.2 -1.0] {format %.6f $value}
} -result {0.562375 0.537625}

# Mismatch header
test model-3.1 {sections with a mismatch variant get it, and the seed is set} -body {
    set path [header [list "* tt" \
        ".lib [file join $cases corner_with_mismatch.lib] cap_typ" \
        ".lib [file join $cases corner_without_mismatch.lib] dio_tt" \
        ".option seed=1" ".param vdd=1.2"]]
    set result [model::read_text [model::mismatch_header $path 7 [makeFile {} sampled.spice]]]
    lmap line [split [string trim $result] \n] {lindex $line end}
} -result {tt cap_typ_mismatch dio_tt seed=7 vdd=1.2}
test model-3.2 {a header without any mismatch variant fails} -body {
    set path [header [list ".lib [file join $cases corner_without_mismatch.lib] dio_tt"]]
    model::mismatch_header $path 7 [makeFile {} sampled.spice]
} -returnCodes error -match glob -result {no section of * has a mismatch variant}
test model-3.3 {a header library that cannot be read fails} -body {
    set path [header [list ".lib [file join $cases no_such.lib] cap_typ"]]
    model::mismatch_header $path 7 [makeFile {} sampled.spice]
} -returnCodes error -match glob -result {no file at *no_such.lib}

# Deck edits
test model-4.1 {an edit found once is made} -body {
    model::edit_deck "a\n.param trials=48\nwhile trial < 48" \
        {{.param trials=48} {.param trials=24} {while trial < 48} {while trial < 24}} deck.sp
} -result "a\n.param trials=24\nwhile trial < 24"
test model-4.2 {an edit missing from the deck fails} -body {
    model::edit_deck "a\n.param trials=36" {{.param trials=48} {.param trials=24}} deck.sp
} -returnCodes error -result {deck.sp holds ".param trials=48" 0 times, once expected}
test model-4.3 {an edit found twice fails} -body {
    model::edit_deck "x=48 x=48" {x=48 x=24} deck.sp
} -returnCodes error -result {deck.sp holds "x=48" 2 times, once expected}
test model-4.4 {control lines go ahead of the last .endc} -body {
    set text [model::read_text [file join $cases deck_control.sp]]
    lrange [split [model::insert_control $text {echo "w = 2"} deck.sp] \n] 4 6
} -result {{echo "v = $&v(a)"} {echo "w = 2"} .endc}
test model-4.5 {a deck without .endc fails} -body {
    model::insert_control "v1 a 0 1\n.end" {echo x} deck.sp
} -returnCodes error -result {deck.sp has no .endc to put the model's lines before}

# Span errors and offset bounds
test model-5.1 {span errors of the five fine trials} -body {
    model::span_errors {span_error_6 -2e-3 span_error_7 1e-3 span_error_8 0 span_error_9 4e-4
        span_error_10 -1e-4 residue_lsb 0.03} fine_settle
} -result {span_error_6 -2e-3 span_error_7 1e-3 span_error_8 0 span_error_9 4e-4 span_error_10 -1e-4}
test model-5.2 {a missing span error names the run} -body {
    model::span_errors {span_error_6 0 span_error_7 0 span_error_8 0 span_error_9 0} fine_settle
} -returnCodes error -result {the fine_settle run printed no span_error_10}
test model-5.3 {a span error in percent is refused} -body {
    model::span_errors {span_error_6 0 span_error_7 0 span_error_8 1.5 span_error_9 0
        span_error_10 0} fine_settle
} -returnCodes error -result {span_error_8 of the fine_settle run is 1.5, not a small relative error}
test model-5.4 {offset bounds sit three sample sigmas either side of the nominal offset} -body {
    lmap value [model::offset_bounds -20e-6 {100e-6 -100e-6 300e-6 -300e-6}] {
        format %.1f [expr {1e6 * $value}]
    }
} -result {258.2 754.6 -794.6}

# Latch records
test model-6.1 {the last frame of ten trials is read} -body {
    lindex [model::read_latches [file join $cases latch_two_frames.txt] latches \
                {trial difference}] 9
} -result 0.00009765625
test model-6.2 {a frame cut short fails} -body {
    model::read_latches [file join $cases latch_short_frame.txt] latches {trial difference}
} -returnCodes error -match glob -result {*latch_short_frame.txt ends with 5 trials, not a frame of 10}
test model-6.3 {a skipped trial fails} -body {
    model::read_latches [file join $cases latch_skipped_trial.txt] latches {trial difference}
} -returnCodes error -match glob -result {line 19 of *gives trial 9 after 7 trials}
test model-6.4 {a garbled number fails} -body {
    model::read_latches [file join $cases latch_garbled.txt] latches {trial difference}
} -returnCodes error -match glob -result {line 18 of * does not parse: 7 -0.0007x8125}
test model-6.5 {a missing file fails} -body {
    model::read_latches [file join $cases no_such.txt] latches {trial difference}
} -returnCodes error -match glob -result {no latches at *no_such.txt}
test model-6.6 {a model line without its attenuation fails} -body {
    model::read_latches [file join $cases latch_two_frames.txt] latches \
        {trial difference attenuation}
} -returnCodes error -match glob -result {line 2 of * is not 'trial difference attenuation': 1 0.1}

# Attenuations, boundary step and top-plate agreement
test model-7.1 {coarse and fine attenuations in that order} -body {
    model::attenuations [model::read_latches [file join $cases latch_model.txt] latches \
                             {trial difference attenuation}]
} -result {5.0e-01 4.0e-01}
test model-7.2 {an attenuation that changes within the fine trials fails} -body {
    model::attenuations [model::read_latches [file join $cases latch_model_uneven.txt] \
                             latches {trial difference attenuation}]
} -returnCodes error -result {the model's attenuation in trial 9 is 4.1e-01, not 0.4}
test model-7.3 {boundary step of a 1 mV offset through 0.5 and 0.4} -body {
    list [format %.4f [model::boundary_step 1e-3 0.5 0.4]] \
        [format %.4f [model::boundary_step -1e-3 0.4 0.5]] \
        [format %.4f [model::boundary_step 1e-3 0.5 0.5]]
} -result {0.3200 0.3200 0.0000}
test model-7.4 {no attenuation, no step} -body {
    model::boundary_step 1e-3 0.5 0
} -returnCodes error -result {attenuations must be positive, got 0.5 and 0}
test model-7.5 {the worst trial late, referred through the fine attenuation} -body {
    set model [model::read_latches [file join $cases latch_model.txt] model \
                   {trial difference attenuation}]
    set measured [model::read_latches [file join $cases latch_late_worst.txt] transistors \
                      {trial difference}]
    lassign [model::top_difference $measured $model] value trial
    list [format %.4f $value] $trial
} -result {0.4000 8}
test model-7.6 {the worst trial early} -body {
    set model [model::read_latches [file join $cases latch_model.txt] model \
                   {trial difference attenuation}]
    set measured [model::read_latches [file join $cases latch_early_worst.txt] transistors \
                      {trial difference}]
    lassign [model::top_difference $measured $model] value trial
    list [format %.4f $value] $trial
} -result {0.5120 3}
test model-7.7 {the same frame gives no difference} -body {
    set model [model::read_latches [file join $cases latch_model.txt] model \
                   {trial difference attenuation}]
    set measured [lmap values $model {lindex $values 0}]
    format %.4f [lindex [model::top_difference $measured $model] 0]
} -result 0.0000
test model-7.8 {a short frame is refused} -body {
    model::top_difference {0.1 0.2} {{0.1 0.5} {0.2 0.5}}
} -returnCodes error -result {top-plate differences need ten trials from each side}

# Comparator input charge
proc charge_figures {slope values} {
    set figures [dict create input_slope_ff $slope]
    set k 1
    foreach value $values {
        dict set figures input_charge_$k $value
        incr k
    }
    return $figures
}
proc charge_table {step} {
    lmap k [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
                    28 29 30 31 32 33 34 35 36 37 38 39 40} 1 end] {expr {$step * $k}}
}

test model-8.1 {the table goes over in C under the model's names} -body {
    set result [model::input_charges [charge_figures 55.0 [charge_table 0.05]] comparator_charge]
    list [dict size $result] [format %.3e [dict get $result input_charge_1]] \
        [format %.3e [dict get $result input_charge_40]]
} -result {40 5.000e-17 2.000e-15}
test model-8.2 {negative points stay negative} -body {
    set result [model::input_charges [charge_figures 55.0 [charge_table -0.05]] comparator_charge]
    format %.3e [dict get $result input_charge_12]
} -result -6.000e-16
test model-8.3 {a missing point names the run} -body {
    model::input_charges [charge_figures 55.0 [lrange [charge_table 0.05] 0 end-1]] \
        comparator_charge
} -returnCodes error -result {the comparator_charge run printed no input_charge_40}
test model-8.4 {no slope, no table} -body {
    model::input_charges [charge_figures 0 [charge_table 0.05]] comparator_charge
} -returnCodes error -result {the comparator_charge run gives a small-signal slope of 0 fF}
test model-8.5 {a charge far above the linear one is refused} -body {
    model::input_charges [charge_figures 55.0 [lreplace [charge_table 0.05] 11 11 2120]] \
        comparator_charge
} -returnCodes error -result {input_charge_12 of the comparator_charge run is 2120 fC, more than three times the linear 6.6 fC}

# The compiled model with an input charge table. A table linear in the difference, Cx times
# it, takes Cx (v_p - v_n) / 2 from each side, so the top-plate difference must equal that of
# a model with Cx more on each top plate.
set model_vvp [file join [makeDirectory model_build] model.vvp]
set compiled [expr {![catch {
    exec iverilog -g2012 -I [file join $root model] -o $model_vvp \
        [file join $root rtl sar_logic.sv] [file join $root model sar_analog.sv] \
        [file join $root model hingeref_sar_model.sv] [file join $root model model_bench.sv]
}]}]

proc model_params {name changes} {
    global cases
    set lines {}
    foreach line [split [string trim [model::read_text [file join $cases model_ideal.params]]] \n] {
        set key [lindex $line 0]
        if {[dict exists $changes $key]} {
            set value [dict get $changes $key]
            if {$value eq "drop"} {
                continue
            }
            set line "$key $value"
        }
        lappend lines $line
    }
    return [makeFile [join $lines \n] $name.params]
}
proc model_latches {params} {
    global model_vvp compiled
    if {!$compiled} {
        error "the model did not compile"
    }
    set inputs [makeFile "-0.45\n0.31\n-0.2664\n" model_inputs.txt]
    set output [makeDirectory model_output]
    set latches [file join $output latches.txt]
    try {
        exec vvp -n $model_vvp +params=$params +inputs=$inputs +codes=[file join $output codes.txt] \
            +latches=$latches
        return [lmap line [split [string trim [model::read_text $latches]] \n] {lindex $line 1}]
    } finally {
        removeDirectory model_output
    }
}
proc linear_table {capacitance} {
    set changes [dict create]
    for {set k 1} {$k <= 40} {incr k} {
        dict set changes input_charge_$k [expr {$capacitance * 0.01 * $k}]
    }
    return $changes
}

test model-9.1 {a linear table acts as that capacitance on each top plate} -body {
    set table [model_latches [model_params table [linear_table 40e-15]]]
    set wider [model_latches [model_params wider {ctop_p 2.4e-13 ctop_n 2.4e-13}]]
    set plain [model_latches [model_params plain {}]]
    set largest 0.0
    set moved 0.0
    foreach a $table b $wider c $plain {
        set largest [expr {max($largest, abs($a - $b))}]
        set moved [expr {max($moved, abs($a - $c))}]
    }
    list [llength $table] [expr {$largest < 1e-9}] [expr {$moved > 1e-3}]
} -result {40 1 1}
test model-9.2 {a table that takes more charge than the plates hold does not settle} -body {
    model_latches [model_params unsettled [linear_table -6e-12]]
} -returnCodes error -match glob -result {*did not settle with the comparator's input charge*}
test model-9.3 {a table cut short is refused} -body {
    model_latches [model_params short {input_charge_40 drop}]
} -returnCodes error -match glob -result {*model parameters in *expected*}

cleanupTests
