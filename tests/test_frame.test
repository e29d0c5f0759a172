# Tests of benches/measure/test_frame.tcl
package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure test_frame.tcl]
set cases [file join $root tests cases]

proc frames_case {name} {
    testframe::read_frames [file join $::cases $name]
}

proc worst_case {name} {
    format %.3f [testframe::worst [testframe::errors [frames_case $name]]]
}

# Runs main on a case file copied into a scratch run folder
proc main_case {name} {
    set folder [makeDirectory test_frame_run]
    file copy -force [file join $::cases $name] [file join $folder test_frames.txt]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {testframe::main} message]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory test_frame_run
    if {$code} {
        return -code error $message
    }
}

# Known answers: 360 uV a fine step, spans of exactly 32 to 1
test testframe-1.1 {frame types, null codes and the step from the null search} -body {
    lmap frame [frames_case tf_exact.txt] {
        list [dict get $frame type] [dict get $frame null] [dict get $frame unit]
    }
} -result {{A 18 360.0} {B 14 360.0}}
test testframe-1.2 {an exact ratio predicts no move, so the moves are the errors} -body {
    lmap entry [testframe::errors [frames_case tf_exact.txt]] {
        format %.3f [lindex $entry 4]
    }
} -result {0.100 -0.200}
test testframe-1.3 {a fine termination left at vfn is one fine step off in both frames} -body {
    worst_case tf_termination.txt
} -result 1.000
set still {vrefp 0 vrefn 0 vfp 0 vfn 0}
test testframe-1.4 {a ratio 1% high moves A up and B down by 0.317 steps} -body {
    list [format %.4f [testframe::predicted_steps A 800000 25250 $still]] \
        [format %.4f [testframe::predicted_steps B 800000 25250 $still]] [worst_case tf_ratio.txt]
} -result {0.3168 -0.3168 0.000}
test testframe-1.5 {frame types swapped on test_phase are caught} -body {
    worst_case tf_ratio_swapped.txt
} -result 0.634
test testframe-1.6 {each line's drift counts with the units on it, A then B} -body {
    lmap line {vrefp vrefn vfp vfn} {
        set drift [dict replace $::still $line 10]
        list [format %.4f [testframe::predicted_steps A 800000 25000 $drift]] \
            [format %.4f [testframe::predicted_steps B 800000 25000 $drift]]
    }
} -result {{0.0004 0.0000} {0.0124 0.0128} {0.0000 0.0128} {0.0128 0.0000}}
test testframe-1.7 {drift of vfn in A and of vfp in B, read from a file} -body {
    worst_case tf_drift.txt
} -result 0.000
test testframe-1.8 {ratio error from the null codes, both orders} -body {
    list [format %.4f [testframe::ratio_error_pct 18 14]] \
        [format %.4f [testframe::ratio_error_pct 14 18]] [testframe::ratio_error_pct 16 16]
} -result {6.6667 -5.8824 0.0}
test testframe-1.9 {worst of unequal errors in both orders} -body {
    list [testframe::worst {{1 A 0 0 0.3} {2 B 0 0 -0.7}}] \
        [testframe::worst {{1 A 0 0 -0.7} {2 B 0 0 0.3}}]
} -result {0.7 0.7}
test testframe-1.10 {main prints every figure} -body {
    main_case tf_exact.txt
} -output {move_a_uv = 36
predicted_a_uv = 0.0
move_b_uv = -72
predicted_b_uv = 0.0
unit_uv = 360.0
attenuation = 0.0144
null_a = 18
null_b = 14
null_ratio_error_pct = 6.666666666666667
ratio_error_pct = 0.0
move_error_units = 0.2
}

# Inputs that must fail
test testframe-2.1 {missing file} -body {
    frames_case no_such_file.txt
} -returnCodes error -match glob -result {no test frames at *}
test testframe-2.2 {garbled field} -body {
    frames_case tf_garbled.txt
} -returnCodes error -match glob -result {line 3 of * does not parse: *}
test testframe-2.3 {short line} -body {
    frames_case tf_short_line.txt
} -returnCodes error -match glob -result {line 2 of * is not *}
test testframe-2.4 {test_phase that keeps its level} -body {
    frames_case tf_phase_stuck.txt
} -returnCodes error -result {test_phase did not change at the first decision of frame 2}
test testframe-2.5 {a bit that is not a logic level} -body {
    frames_case tf_not_binary.txt
} -returnCodes error -result {frame 1 has bit2 2, not a logic level}
test testframe-2.6 {a null step against its decision} -body {
    frames_case tf_step_wrong_way.txt
} -returnCodes error -match glob -result {frame 1: the first null step of -2880 uV does not follow bit 4}
test testframe-2.7 {no frame} -body {
    frames_case tf_empty.txt
} -returnCodes error -match glob -result {no test frames in *}
test testframe-2.8 {no type B frame} -body {
    main_case tf_only_a.txt
} -returnCodes error -result {no type B frame}
test testframe-2.9 {main fails without the run folder} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    set code [catch {testframe::main} message]
    array set ::env $saved
    list $code $message
} -result {1 {SIGNOFF_DIR is not set}}

cleanupTests
