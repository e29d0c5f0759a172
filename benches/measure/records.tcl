# Whitespace-separated records written by a bench, one a line; comments start with *
namespace eval records {}

# Whole text of a file; a missing one fails with "no WHAT at PATH"
proc records::read_text {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Returns a list of {line_number fields}. Every record must have the named fields, and a
# missing file fails with "no WHAT at PATH".
proc records::load {path what names} {
    set text [records::read_text $path $what]

    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "line $number of $path is not '[join $names]': $line"
        }
        lappend result [list $number $line]
    }
    return $result
}
