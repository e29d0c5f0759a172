# Tests of benches/measure/linearity.tcl
package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure linearity.tcl]
set cases [file join $root tests cases]
set lsb [expr {1.6 / 1024}]

# Ideal edges of codes 1 to 1023; the DNL list starts at code 1, so code k is index k - 1
proc ideal_edges {} {
    global lsb
    set edges {}
    for {set k 1} {$k < 1024} {incr k} {
        lappend edges [expr {($k - 512) * $lsb}]
    }
    return $edges
}

proc rounded {values} {
    lmap x $values {format %.3f [expr {abs($x) < 5e-4 ? 0.0 : $x}]}
}

# Known answers
test linearity-1.1 {ideal edges give zero DNL and INL} -body {
    set result [linearity::from_edges [ideal_edges]]
    list [rounded [lindex [linearity::largest [dict get $result dnl]] 0]] \
        [rounded [lindex [linearity::largest [dict get $result inl]] 0]]
} -result {0.000 0.000}
test linearity-1.2 {missing code 100: DNL -1 there and +1 at code 99} -body {
    set edges [ideal_edges]
    lset edges 99 [lindex $edges 100]
    set dnl [dict get [linearity::from_edges $edges] dnl]
    list [rounded [lrange $dnl 98 100]] [rounded [linearity::largest $dnl]]
} -result {{1.000 -1.000 0.000} {1.000 98.000}}
test linearity-1.3 {code 300 half an LSB wide, code 301 half an LSB narrow} -body {
    set edges [ideal_edges]
    lset edges 300 [expr {[lindex $edges 300] + 0.5 * $lsb}]
    set result [linearity::from_edges $edges]
    list [rounded [lrange [dict get $result dnl] 298 301]] \
        [rounded [lrange [dict get $result inl] 299 301]]
} -result {{0.000 0.500 -0.500 0.000} {0.000 0.500 0.000}}
test linearity-1.4 {a gain error leaves the end-point fit exact} -body {
    set edges [lmap x [ideal_edges] {expr {2.0 * $x + 0.01}}]
    set result [linearity::from_edges $edges]
    list [format %.6f [expr {[dict get $result lsb] / $lsb}]] \
        [rounded [lindex [linearity::largest [dict get $result dnl]] 0]]
} -result {2.000000 0.000}
test linearity-1.5 {a bow of the middle edge is INL, with its sign} -body {
    set edges [ideal_edges]
    lset edges 511 [expr {[lindex $edges 511] - 0.25 * $lsb}]
    set inl [dict get [linearity::from_edges $edges] inl]
    list [rounded [linearity::largest $inl]] [format %.3f [lindex $inl 511]]
} -result {{-0.250 511.000} -0.250}
test linearity-1.6 {edges from a file} -body {
    set result [linearity::from_edges [linearity::read_edges [file join $cases edges_four.txt]]]
    list [format %.6f [dict get $result lsb]] [rounded [dict get $result dnl]]
} -result {0.100000 {0.000 0.000 0.000}}

# Largest magnitude and code difference, unequal values in both orders
test linearity-2.1 {largest magnitude keeps its sign, both orders} -body {
    list [linearity::largest {0.2 -0.7 0.5}] [linearity::largest {0.5 0.7 -0.2}]
} -result {{-0.7 1} {0.7 1}}
test linearity-2.2 {code difference takes the largest magnitude, both orders} -body {
    list [linearity::code_difference {129 257 341} {129 259 340}] \
        [linearity::code_difference {129 259 340} {129 257 341}]
} -result {2 2}
test linearity-2.3 {equal codes differ by zero} -body {
    linearity::code_difference {0 512 1023} {0 512 1023}
} -result 0

# Inputs that must fail
test linearity-3.1 {missing conversions} -body {
    linearity::read_conversions [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {no conversions at *}
test linearity-3.2 {empty conversions} -body {
    linearity::read_conversions [file join $cases conversions_empty.txt]
} -returnCodes error -match glob -result {no conversions in *}
test linearity-3.3 {garbled code} -body {
    linearity::read_conversions [file join $cases conversions_garbled.txt]
} -returnCodes error -match glob -result {line 2 of * does not parse: *}
test linearity-3.4 {code out of range} -body {
    linearity::read_conversions [file join $cases conversions_out_of_range.txt]
} -returnCodes error -match glob -result {line 2 of * has code 1024, outside 0 to 1023}
test linearity-3.5 {missing edges} -body {
    linearity::read_edges [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {no edges at *}
test linearity-3.6 {an edge left out} -body {
    linearity::read_edges [file join $cases edges_gap.txt]
} -returnCodes error -match glob -result {line 3 of * gives code 4 where 3 belongs}
test linearity-3.7 {short edge line} -body {
    linearity::read_edges [file join $cases edges_short_line.txt]
} -returnCodes error -match glob -result {line 2 of * is not *}
test linearity-3.8 {garbled edge} -body {
    linearity::read_edges [file join $cases edges_garbled.txt]
} -returnCodes error -match glob -result {line 3 of * does not parse: *}
test linearity-3.9 {empty edges} -body {
    linearity::read_edges [file join $cases conversions_empty.txt]
} -returnCodes error -match glob -result {* holds 0 edges, too few for DNL}
test linearity-3.10 {codes of unequal count} -body {
    linearity::code_difference {1 2 3} {1 2}
} -returnCodes error -result {3 codes against 2}

cleanupTests
