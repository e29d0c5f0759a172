# Ramp bench: code error of each scored frame against the input at its sampling instant
namespace eval ramp {}

# Ideal code of a differential input, offset binary, clipped to the code range
proc ramp::expected_code {vin vrefp vrefn} {
    set span [expr {double($vrefp) - double($vrefn)}]
    if {$span <= 0} {
        error "reference span must be positive, got $vrefp - $vrefn"
    }
    set lsb [expr {2.0 * $span / 1024}]
    set code [expr {int(floor(($vin + $span) / $lsb))}]
    return [expr {min(max($code, 0), 1023)}]
}

source [file join [file dirname [info script]] records.tcl]

# Lines of "frame input_v code valid"
proc ramp::read_samples {path} {
    set samples {}
    foreach record [records::load $path "ramp samples" {frame input_v code valid}] {
        lassign $record number line
        lassign $line frame vin code valid
        if {![string is integer -strict $frame] || ![string is double -strict $vin]
                || ![string is double -strict $code] || ![string is double -strict $valid]} {
            error "line $number of $path does not parse: $line"
        }
        if {$code != round($code) || $code < 0 || $code > 1023} {
            error "frame $frame has no valid code: $code"
        }
        if {$valid != 1} {
            error "frame $frame was read while valid was low"
        }
        lappend samples [list $frame $vin [expr {int(round($code))}]]
    }
    if {[llength $samples] == 0} {
        error "no scored frames in $path"
    }
    return $samples
}

# Signed error of every frame, and the largest magnitude
proc ramp::errors {samples vrefp vrefn} {
    set result {}
    foreach sample $samples {
        lassign $sample frame vin code
        set expected [ramp::expected_code $vin $vrefp $vrefn]
        lappend result [list $frame $code $expected [expr {$code - $expected}]]
    }
    return $result
}

proc ramp::worst {errors} {
    set worst 0
    foreach entry $errors {
        set worst [expr {max($worst, abs([lindex $entry 3]))}]
    }
    return $worst
}

proc ramp::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_VREFP SIGNOFF_VREFN} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set samples [ramp::read_samples [file join $env(SIGNOFF_DIR) ramp_samples.txt]]
    set errors [ramp::errors $samples $env(SIGNOFF_VREFP) $env(SIGNOFF_VREFN)]
    foreach entry $errors {
        lassign $entry frame code expected
        puts "code_$frame = $code"
        puts "expected_$frame = $expected"
    }
    puts "error_lsb = [ramp::worst $errors]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ramp::main} message]} {
        puts "Error: $message"
        exit 1
    }
}
