# Comparator trip point from a rising input ramp, one decision a trial
namespace eval trip {}

source [file join [file dirname [info script]] records.tcl]

# Lines of "trial input_mv decision"
proc trip::read_trials {path} {
    set trials {}
    foreach record [records::load $path trials {trial input_mv decision}] {
        lassign $record number line
        lassign $line trial input decision
        if {![string is integer -strict $trial] || ![string is double -strict $input]
                || ![string is double -strict $decision]} {
            error "line $number of $path does not parse: $line"
        }
        if {$decision != 0 && $decision != 1} {
            error "line $number of $path has decision $decision, not 0 or 1"
        }
        lappend trials [list $input [expr {int($decision)}]]
    }
    if {[llength $trials] < 2} {
        error "$path holds fewer than two trials"
    }
    return $trials
}

# Input halfway between the last 0 and the first 1 of a rising ramp. The ramp
# must rise, start below the trip point and end above it, and never fall back.
proc trip::point {trials} {
    set previous {}
    set crossing {}
    foreach entry $trials {
        lassign $entry input decision
        if {$previous ne ""} {
            lassign $previous last_input last_decision
            if {$input <= $last_input} {
                error "the input does not rise: $last_input then $input mV"
            }
            if {$decision != $last_decision} {
                if {$decision == 0} {
                    error "the decision falls back to 0 at $input mV"
                }
                set crossing [expr {($last_input + $input) / 2.0}]
            }
        }
        set previous $entry
    }
    if {$crossing eq ""} {
        set level [lindex $trials 0 1]
        error "the decision stays at $level over the whole ramp"
    }
    return $crossing
}

proc trip::main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set trials [trip::read_trials [file join $env(SIGNOFF_DIR) offset_trials.txt]]
    set crossing [trip::point $trials]
    puts "offset_uv = [format %.1f [expr {1e3 * $crossing}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trip::main} message]} {
        puts "Error: $message"
        exit 1
    }
}
