# Test frames: P top-plate move of each ratio frame against its prediction, and the null codes
namespace eval testframe {}

source [file join [file dirname [info script]] records.tcl]

# Lines of "frame phase_before phase_after bit4 bit3 bit2 bit1 bit0 move_uv null_step_uv
# full_span_uv fine_span_uv vrefp_drift_uv vrefn_drift_uv vfp_drift_uv vfn_drift_uv", one a
# test frame. Returns a dict per frame with its type (A or B), null code, P move, the top-plate
# step of one fine unit, the reference spans after the step and each line's drift across it.
proc testframe::read_frames {path} {
    set names {frame phase_before phase_after bit4 bit3 bit2 bit1 bit0
        move_uv null_step_uv full_span_uv fine_span_uv
        vrefp_drift_uv vrefn_drift_uv vfp_drift_uv vfn_drift_uv}
    set frames {}
    foreach record [records::load $path "test frames" $names] {
        lassign $record number line
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "line $number of $path does not parse: $line"
            }
            set field($name) $value
        }
        set frame $field(frame)
        foreach name {phase_before phase_after bit4 bit3 bit2 bit1 bit0} {
            if {$field($name) != 0 && $field($name) != 1} {
                error "frame $frame has $name $field($name), not a logic level"
            }
        }

        # test_phase takes the frame type with the first decision, so it must change there
        if {$field(phase_before) == $field(phase_after)} {
            error "test_phase did not change at the first decision of frame $frame"
        }
        if {$field(full_span_uv) <= 0 || $field(fine_span_uv) <= 0} {
            error "frame $frame has a reference span that is not positive"
        }

        # The first N step is 8 fine units against the P plate, upward when the first
        # decision kept bit 4
        set step $field(null_step_uv)
        if {$step == 0 || ($step > 0) != ($field(bit4) == 1)} {
            error "frame $frame: the first null step of $step uV does not follow bit 4"
        }

        set null 0
        foreach name {bit4 bit3 bit2 bit1 bit0} {
            set null [expr {2 * $null + int($field($name))}]
        }
        lappend frames [dict create frame $frame \
            type [expr {$field(phase_after) == 1 ? "A" : "B"}] null $null \
            move $field(move_uv) unit [expr {abs($step) / 8.0}] \
            full $field(full_span_uv) fine $field(fine_span_uv) \
            drift [dict create vrefp $field(vrefp_drift_uv) vrefn $field(vrefn_drift_uv) \
                vfp $field(vfp_drift_uv) vfn $field(vfn_drift_uv)]]
    }
    if {[llength $frames] == 0} {
        error "no test frames in $path"
    }
    return $frames
}

# Settled P move in fine steps. Each P bottom plate goes from the level of its line before
# the step to the level of its line after it: in type A the 32 fine units from vfn to vfp and
# the coarse LSB from vrefp to vrefn, in type B the reverse, while the other 31 coarse units
# stay on vrefn. Spans are taken after the step, so a line's drift across it adds in.
proc testframe::predicted_steps {type full fine drift} {
    set full [expr {double($full)}]
    dict with drift {
        if {$type eq "A"} {
            set sum [expr {32 * ($fine + $vfn) + ($vrefp - $full) + 31 * $vrefn}]
        } else {
            set sum [expr {32 * ($vfp - $fine) + ($full + $vrefn) + 31 * $vrefn}]
        }
    }
    return [expr {$sum / $fine}]
}

# Per frame: measured and predicted move in uV, and their difference in fine steps
proc testframe::errors {frames} {
    set result {}
    foreach record $frames {
        set unit [dict get $record unit]
        set type [dict get $record type]
        set move [dict get $record move]
        set steps [testframe::predicted_steps $type [dict get $record full] \
            [dict get $record fine] [dict get $record drift]]
        set predicted [expr {$unit * $steps}]
        lappend result [list [dict get $record frame] $type $move $predicted \
            [expr {($move - $predicted) / $unit}]]
    }
    return $result
}

proc testframe::worst {errors} {
    set worst 0
    foreach entry $errors {
        set worst [expr {max($worst, abs([lindex $entry 4]))}]
    }
    return $worst
}

# Ratio error from the null codes. Type A moves the P top plate by m fine steps and type B by
# -m, and each search nulls that move plus the same comparator offset, so A - B = 2m. With
# (vfp - vfn) / (vrefp - vrefn) = (1 + e) / 32, m = 32 - 32 / (1 + e) = 32 e / (1 + e), which
# gives e = (A - B) / (64 - (A - B)).
proc testframe::ratio_error_pct {null_a null_b} {
    set difference [expr {$null_a - $null_b}]
    return [expr {100.0 * $difference / (64 - $difference)}]
}

# First frame of a type
proc testframe::first {frames type} {
    foreach record $frames {
        if {[dict get $record type] eq $type} {
            return $record
        }
    }
    error "no type $type frame"
}

proc testframe::main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set frames [testframe::read_frames [file join $env(SIGNOFF_DIR) test_frames.txt]]
    set a [testframe::first $frames A]
    set b [testframe::first $frames B]
    set errors [testframe::errors $frames]
    foreach entry $errors {
        lassign $entry frame type move predicted
        if {$frame == [dict get $a frame] || $frame == [dict get $b frame]} {
            set name [string tolower $type]
            puts "move_${name}_uv = $move"
            puts "predicted_${name}_uv = $predicted"
        }
    }
    puts "unit_uv = [dict get $a unit]"
    puts "attenuation = [expr {[dict get $a unit] / [dict get $a fine]}]"
    puts "null_a = [dict get $a null]"
    puts "null_b = [dict get $b null]"
    puts "null_ratio_error_pct = [testframe::ratio_error_pct [dict get $a null] [dict get $b null]]"
    puts "ratio_error_pct = [expr {100.0 * (32.0 * [dict get $a fine] / [dict get $a full] - 1)}]"
    puts "move_error_units = [testframe::worst $errors]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {testframe::main} message]} {
        puts "Error: $message"
        exit 1
    }
}
