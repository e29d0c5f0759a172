# Tests of benches/measure/trip_point.tcl
package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure trip_point.tcl]
set cases [file join $root tests cases]

proc trip_case {name} {
    trip::point [trip::read_trials [file join $::cases $name]]
}

# the decision turns between 0.25 and 0.5 mV
test trip-positive {a positive offset, halfway between the last 0 and the first 1} -body {
    format %.4f [trip_case trip_positive.txt]
} -result 0.3750

test trip-negative {a negative offset keeps its sign} -body {
    format %.4f [trip_case trip_negative.txt]
} -result -0.6250

test trip-falls-back {a decision that falls back to 0 fails} -body {
    trip_case trip_falls_back.txt
} -returnCodes error -match glob -result {*falls back to 0*}

test trip-never {a ramp that never trips fails} -body {
    trip_case trip_never.txt
} -returnCodes error -match glob -result {*stays at 0 over the whole ramp}

test trip-falling-input {an input that does not rise fails} -body {
    trip_case trip_falling_input.txt
} -returnCodes error -match glob -result {the input does not rise*}

test trip-garbled {a field that is not a number fails} -body {
    trip_case trip_garbled.txt
} -returnCodes error -match glob -result {line 3 of * does not parse*}

test trip-short-line {a line with a missing field fails} -body {
    trip_case trip_short_line.txt
} -returnCodes error -match glob -result {line 3 of * is not*}

test trip-not-binary {a decision other than 0 or 1 fails} -body {
    trip_case trip_not_binary.txt
} -returnCodes error -match glob -result {*decision 2, not 0 or 1}

test trip-empty {a file with no trials fails} -body {
    trip_case trip_empty.txt
} -returnCodes error -match glob -result {*fewer than two trials}

test trip-missing {a missing file fails} -body {
    trip_case no_such_file.txt
} -returnCodes error -match glob -result {no trials at *}

cleanupTests
