# Tests of benches/measure/spectrum.tcl
package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure spectrum.tcl]

# Coherent record of 4096 samples with 1949 cycles, amplitude of -1 dBFS on a 0.8 V peak
set points 4096
set cycles 1949
set amplitude [expr {0.8 * 10 ** (-1 / 20.0)}]
set lsb [expr {1.6 / 1024}]
set pi [expr {acos(-1.0)}]

proc tone {harmonic level} {
    global points cycles amplitude pi
    set result {}
    for {set n 0} {$n < $points} {incr n} {
        lappend result [expr {$level * $amplitude * sin(2 * $pi * $harmonic * $cycles * $n / $points)}]
    }
    return $result
}

proc add {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

proc decibels {value} {
    format %.3f $value
}

# Known answers
test spectrum-1.1 {ideal 10-bit quantizer, -1 dBFS: SNDR near 6.02 N + 1.76 - 1 dB} -body {
    set codes [lmap x [tone 1 1.0] {
        expr {min(max(int(floor(($x + 0.8) / $lsb)), 0), 1023)}
    }]
    set sndr [dict get [spectrum::analyse $codes $cycles] sndr_db]
    expr {abs($sndr - 60.96) < 0.3}
} -result 1
test spectrum-1.2 {third harmonic 60 dB down gives SFDR and SNDR of 60 dB at bin 1751} -body {
    set result [spectrum::analyse [add [tone 1 1.0] [tone 3 1e-3]] $cycles]
    list [decibels [dict get $result sfdr_db]] [decibels [dict get $result sndr_db]] \
        [dict get $result spur_bin]
} -result {60.000 60.000 1751}
test spectrum-1.3 {spurs at -60 and -66 dB add in power for SNDR, SFDR takes the larger} -body {
    set signal [add [add [tone 1 1.0] [tone 3 1e-3]] [tone 2 5e-4]]
    set result [spectrum::analyse $signal $cycles]
    list [decibels [dict get $result sfdr_db]] [decibels [dict get $result sndr_db]]
} -result {60.000 59.031}
test spectrum-1.4 {a tone at Nyquist counts with its whole power} -body {
    set nyquist {}
    set n 0
    foreach x [tone 1 1.0] {
        lappend nyquist [expr {$x + 1e-3 * $amplitude * (($n % 2) ? -1 : 1)}]
        incr n
    }
    decibels [dict get [spectrum::analyse $nyquist $cycles] sndr_db]
} -result 56.990
test spectrum-1.5 {DC is left out} -body {
    set shifted [lmap x [add [tone 1 1.0] [tone 3 1e-3]] {expr {$x + 0.3}}]
    decibels [dict get [spectrum::analyse $shifted $cycles] sndr_db]
} -result 60.000
test spectrum-1.6 {FFT of a known short record} -body {
    lassign [spectrum::fft {1 2 3 4}] real imaginary
    list [lmap x $real {format %.1f $x}] [lmap x $imaginary {format %.1f $x}]
} -result {{10.0 -2.0 -2.0 -2.0} {0.0 2.0 0.0 -2.0}}

# Worst of two sides
test spectrum-2.1 {lowest of unequal values in both orders} -body {
    list [spectrum::lowest {{high 58.2} {low 57.1}}] [spectrum::lowest {{low 57.1} {high 58.2}}]
} -result {{low 57.1} {low 57.1}}

# Inputs that must fail
test spectrum-3.1 {a record that is not a power of two} -body {
    spectrum::analyse [lrepeat 4095 0.0] 7
} -returnCodes error -result {the FFT needs a power of two of samples, got 4095}
test spectrum-3.2 {signal bin beyond Nyquist} -body {
    spectrum::analyse [tone 1 1.0] 2048
} -returnCodes error -match glob -result {signal bin 2048 is outside 1 to 2047}
test spectrum-3.3 {a record with nothing but the signal} -body {
    spectrum::analyse {0 1 0 -1} 1
} -returnCodes error -match glob -result {no noise or distortion*}
test spectrum-3.4 {nothing to choose from} -body {
    spectrum::lowest {}
} -returnCodes error -result {nothing to choose from}

cleanupTests
