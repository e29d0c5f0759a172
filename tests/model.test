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

cleanupTests
