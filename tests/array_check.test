# Tests of benches/measure/array_check.tcl
package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure array_check.tcl]
set cases [file join $root tests cases]

test array-figure {a printed figure is read with its sign and exponent} -body {
    array_check::figure "c1_charge_fc = 31.2\nratio_error_pct = -1.94070E-02\n" ratio_error_pct
} -result -1.94070E-02

test array-figure-missing {output without the figure fails} -body {
    array_check::figure "c1_charge_fc = 31.2\n" ratio_error_pct
} -returnCodes error -result {no ratio_error_pct in the output}

test array-figure-garbled {a figure that is not a number fails} -body {
    array_check::figure "ratio_error_pct = nan\n" ratio_error_pct
} -returnCodes error -match glob -result {*not a number}

test array-within {the limit holds on both sides} -body {
    list [array_check::within 0.4 0.5] [array_check::within -0.4 0.5] \
        [array_check::within 0.6 0.5] [array_check::within -0.6 0.5]
} -result {1 1 0 0}

test array-deck {the corner's lines follow the title line} -body {
    set deck [array_check::deck [file join $::cases array_title.sp] /nowhere/cdac.spice cap_wcs -40]
    lrange [split $deck \n] 0 4
} -result {{* title} {.lib cornerCAP.lib cap_wcs} {.include /nowhere/cdac.spice} {.param vrefp=1.0 vrefn=0.2} {.temp -40}}

test array-missing-file {a missing bench fails} -body {
    array_check::main /nowhere/array.sp /nowhere/cdac.spice /tmp
} -returnCodes error -result {no file at /nowhere/array.sp}

cleanupTests
