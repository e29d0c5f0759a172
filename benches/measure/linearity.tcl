# DNL and INL from code edges, and code differences between two converters
namespace eval linearity {}

source [file join [file dirname [info script]] records.tcl]

# Lines of "input code" as the model writes them
proc linearity::read_conversions {path} {
    set result {}
    foreach record [records::load $path conversions {input code}] {
        lassign $record number line
        lassign $line input code
        if {![string is double -strict $input] || ![string is integer -strict $code]} {
            error "line $number of $path does not parse: $line"
        }
        if {$code < 0 || $code > 1023} {
            error "line $number of $path has code $code, outside 0 to 1023"
        }
        lappend result [list $input $code]
    }
    if {[llength $result] == 0} {
        error "no conversions in $path"
    }
    return $result
}

# Lines of "k edge_volts" for k = 1, 2, ... in order; returns the edges
proc linearity::read_edges {path} {
    set edges {}
    foreach record [records::load $path edges {code edge}] {
        lassign $record number line
        lassign $line code edge
        if {![string is integer -strict $code] || ![string is double -strict $edge]} {
            error "line $number of $path does not parse: $line"
        }
        if {$code != [llength $edges] + 1} {
            error "line $number of $path gives code $code where [expr {[llength $edges] + 1}] belongs"
        }
        lappend edges $edge
    }
    if {[llength $edges] < 3} {
        error "$path holds [llength $edges] edges, too few for DNL"
    }
    return $edges
}

# DNL of codes 1 to K-1 and INL of codes 1 to K from the edges of codes 1 to K, in LSB of
# the end-point fit. The edge of code k is the smallest input that converts to k or more.
proc linearity::from_edges {edges} {
    set last [expr {[llength $edges] - 1}]
    set first_edge [lindex $edges 0]
    set lsb [expr {([lindex $edges end] - $first_edge) / double($last)}]
    if {$lsb <= 0.0} {
        error "the last edge is not above the first"
    }
    set dnl {}
    set inl {}
    for {set i 0} {$i <= $last} {incr i} {
        set edge [lindex $edges $i]
        lappend inl [expr {($edge - $first_edge) / $lsb - $i}]
        if {$i < $last} {
            lappend dnl [expr {([lindex $edges [expr {$i + 1}]] - $edge) / $lsb - 1.0}]
        }
    }
    return [dict create lsb $lsb dnl $dnl inl $inl]
}

# Value of largest magnitude and its index
proc linearity::largest {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set index 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {abs([lindex $values $i]) > abs([lindex $values $index])} {
            set index $i
        }
    }
    return [list [lindex $values $index] $index]
}

# Largest |a - b| over two code lists of equal length
proc linearity::code_difference {codes other} {
    if {[llength $codes] != [llength $other]} {
        error "[llength $codes] codes against [llength $other]"
    }
    if {[llength $codes] == 0} {
        error "no codes to compare"
    }
    set worst 0
    foreach a $codes b $other {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}
