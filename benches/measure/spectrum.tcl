# Spectrum of a coherent record: SNDR and SFDR without a window
namespace eval spectrum {}

# Radix-2 FFT, returns the lists of real and imaginary parts
proc spectrum::fft {values} {
    set count [llength $values]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "the FFT needs a power of two of samples, got $count"
    }
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }

    # bit-reversed order
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        set k $i
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | ($k & 1)}]
            set k [expr {$k >> 1}]
        }
        lset real $reversed [expr {double([lindex $values $i])}]
    }

    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        for {set j 0} {$j < $half} {incr j} {
            set angle [expr {-2.0 * $pi * $j / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set top $j} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set xr [lindex $real $bottom]
                set xi [lindex $imaginary $bottom]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $top]
                set ui [lindex $imaginary $top]
                lset real $top [expr {$ur + $tr}]
                lset imaginary $top [expr {$ui + $ti}]
                lset real $bottom [expr {$ur - $tr}]
                lset imaginary $bottom [expr {$ui - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# One-sided power of bins 0 to N/2, scaled so that a sine of amplitude A in bin k gives
# A^2/2 and a tone at Nyquist of amplitude A gives A^2
proc spectrum::power {values} {
    lassign [spectrum::fft $values] real imaginary
    set count [llength $values]
    set half [expr {$count / 2}]
    set result {}
    for {set k 0} {$k <= $half} {incr k} {
        set magnitude [expr {([lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2)
                             / double($count) ** 2}]
        if {$k != 0 && $k != $half} {
            set magnitude [expr {2.0 * $magnitude}]
        }
        lappend result $magnitude
    }
    return $result
}

# SNDR and SFDR of a record with the signal exactly in bin cycles. DC is left out; every
# other bin counts as noise and distortion.
proc spectrum::analyse {values cycles} {
    set count [llength $values]
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        error "signal bin $cycles is outside 1 to [expr {$count / 2 - 1}]"
    }
    set bins [spectrum::power $values]
    set signal [lindex $bins $cycles]
    set rest 0.0
    set spur 0.0
    set spur_bin 0
    for {set k 1} {$k < [llength $bins]} {incr k} {
        if {$k == $cycles} {
            continue
        }
        set bin [lindex $bins $k]
        set rest [expr {$rest + $bin}]
        if {$bin > $spur} {
            set spur $bin
            set spur_bin $k
        }
    }
    if {$signal <= 0.0} {
        error "no signal in bin $cycles"
    }
    if {$rest <= 0.0} {
        error "no noise or distortion in the record, so SNDR is unbounded"
    }
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / $rest)}] \
        sfdr_db [expr {10.0 * log10($signal / $spur)}] \
        spur_bin $spur_bin \
        bins $bins]
}

# The entry of {label value} pairs with the lowest value
proc spectrum::lowest {entries} {
    if {[llength $entries] == 0} {
        error "nothing to choose from"
    }
    set worst [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry 1] < [lindex $worst 1]} {
            set worst $entry
        }
    }
    return $worst
}
