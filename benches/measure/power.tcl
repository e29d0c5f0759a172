# Pieces of the power bench: the comparator decisions that the frames' codes give, as a PWL
# source, the same decisions read back from the converter run, the loads of the analog lines
# and the sum of the two runs
source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval power {}

# Time and level of every point that ngspice's wrdata wrote, times rising
proc power::read_trace {path} {
    set points {}
    set previous ""
    foreach record [records::load $path "decision trace" {time level}] {
        lassign $record number line
        lassign $line time level
        if {![string is double -strict $time] || ![string is double -strict $level]} {
            error "line $number of $path does not parse: $line"
        }
        if {$previous ne "" && $time < $previous} {
            error "line $number of $path goes back in time: $line"
        }
        if {$time == $previous} {
            continue
        }
        lappend points [list $time $level]
        set previous $time
    }
    if {[llength $points] < 2} {
        error "$path holds [llength $points] points, too few for a trace"
    }
    return $points
}

# Time at which the segment from point a to point b crosses level
proc power::crossing {a b level} {
    lassign $a ta va
    lassign $b tb vb
    return [expr {$ta + ($level - $va) * ($tb - $ta) / ($vb - $va)}]
}

# Full swings of a logic trace between 10% and 90% of the supply. Each edge becomes a straight
# ramp from rail to rail through its 10% and 90% crossings, so it keeps its slope. An
# excursion that turns back before the far threshold is no edge. Returns {initial edges},
# the initial level 0 or 1 and each edge as {start end level}.
proc power::dec_edges {points supply} {
    if {$supply <= 0.0} {
        error "a supply of $supply V gives no logic levels"
    }
    set low [expr {0.1 * $supply}]
    set high [expr {0.9 * $supply}]
    set initial [expr {[lindex $points 0 1] > 0.5 * $supply}]
    set state $initial
    set leave ""
    set edges {}
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        set before [lindex $previous 1]
        set now [lindex $point 1]

        # Leaving the present rail, and coming back to it
        set near [expr {$state ? $high : $low}]
        set far [expr {$state ? $low : $high}]
        if {$state ? ($before >= $near && $now < $near) : ($before <= $near && $now > $near)} {
            set leave [power::crossing $previous $point $near]
        }
        if {$state ? ($now >= $near) : ($now <= $near)} {
            set leave ""
        }

        if {$state ? ($before > $far && $now <= $far) : ($before < $far && $now >= $far)} {
            if {$leave eq ""} {
                set leave [power::crossing $previous $point $near]
            }
            set arrive [power::crossing $previous $point $far]
            set margin [expr {($arrive - $leave) / 8.0}]
            set start [expr {$leave - $margin}]
            if {[llength $edges] && $start <= [lindex $edges end 1]} {
                error "the edge at [format %.4g $arrive] s begins before the last one ends"
            }
            set state [expr {!$state}]
            lappend edges [list $start [expr {$arrive + $margin}] $state]
            set leave ""
        }
        set previous $point
    }
    return [list $initial $edges]
}

# Voltage source NAME on NODE that repeats the edges
proc power::pwl_source {name node initial edges supply} {
    set level [expr {$initial * $supply}]
    set points [list 0 $level]
    foreach edge $edges {
        lassign $edge start end state
        if {$start <= 0.0} {
            error "an edge starts at $start s, not after time zero"
        }
        lappend points [format %.6e $start] $level
        set level [expr {$state * $supply}]
        lappend points [format %.6e $end] $level
    }
    set lines [list "$name $node 0 pwl("]
    foreach {time value} $points {
        lappend lines "+ $time $value"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# Load in F of every line from the set_load commands of an SDC, in pF as the kit's Liberty
# has them, on get_ports lists written out or set to a variable before. A line without a
# load, or with two, fails.
proc power::line_loads {text lines} {
    set ports {\[get_ports\s+(?:\{([^\}]*)\}|([^\s\]]+))\]}
    set groups [dict create]
    set loads [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp "^\\s*set\\s+(\\w+)\\s+$ports\\s*\$" $line -> name listed single]} {
            dict set groups $name [concat $listed $single]
            continue
        }
        if {![regexp {^\s*set_load\M} $line]} {
            continue
        }
        if {[regexp "^\\s*set_load\\s+(\\S+)\\s+$ports\\s*\$" $line -> value listed single]} {
            set patterns [concat $listed $single]
        } elseif {[regexp {^\s*set_load\s+(\S+)\s+\$(\w+)\s*$} $line -> value name]
                  && [dict exists $groups $name]} {
            set patterns [dict get $groups $name]
        } else {
            error "line $number of the SDC does not parse: $line"
        }
        if {![string is double -strict $value] || $value < 0.0} {
            error "line $number of the SDC does not parse: $line"
        }
        foreach pattern $patterns {
            foreach name [lsearch -all -inline -glob $lines $pattern] {
                if {[dict exists $loads $name]} {
                    error "the SDC loads $name twice"
                }
                dict set loads $name [expr {1e-12 * $value}]
            }
        }
    }
    set result [dict create]
    foreach name $lines {
        if {![dict exists $loads $name]} {
            error "the SDC gives $name no load"
        }
        dict set result $name [dict get $loads $name]
    }
    return $result
}


# Comparator decisions that the frames' codes give. In sar_logic the trial of bit b fills
# cycle 14 - b of its frame, the latch fires at that cycle's falling clock edge, and dec = 1
# (top_p above top_n) clears the bit, so each trial decides the inverse of its code bit. dec
# holds between latches (sr_latch). Cycle c of frame f starts at the rising edge at
# first_edge + (16 f + c) period. Each change of dec becomes an edge that starts delay after
# the falling edge and lasts rise. Returns {initial edges}, as power::dec_edges does.
proc power::decisions {codes timing} {
    foreach name {first_edge period high delay rise} {
        if {![dict exists $timing $name]} {
            error "the decision timing gives no $name"
        }
        set $name [dict get $timing $name]
    }
    if {$period <= 0.0 || $high <= 0.0 || $high >= $period || $rise <= 0.0
        || $delay + $rise >= $period} {
        error "the decision timing does not fit a clock period: $timing"
    }
    set frame 0
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "frame $frame has no 10-bit code: $code"
        }
        incr frame
    }
    if {![llength $codes]} {
        error "no frame to decide"
    }
    set initial [expr {1 - (([lindex $codes 0] >> 9) & 1)}]
    set level $initial
    set edges {}
    set frame 0
    foreach code $codes {
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            set decision [expr {1 - (($code >> $bit) & 1)}]
            if {$decision != $level} {
                set start [expr {$first_edge + (16 * $frame + 14 - $bit) * $period + $high \
                                     + $delay}]
                lappend edges [list $start [expr {$start + $rise}] $decision]
                set level $decision
            }
        }
        incr frame
    }
    return [list $initial $edges]
}

# The trace {initial edges} moved earlier by shift seconds. Edges that end before time zero
# set the initial level; an edge that runs over time zero fails.
proc power::shift_trace {trace shift} {
    lassign $trace level edges
    set result {}
    foreach edge $edges {
        lassign $edge start end state
        set start [expr {$start - $shift}]
        set end [expr {$end - $shift}]
        if {$end <= 0.0} {
            set level $state
        } elseif {$start <= 0.0} {
            error "an edge of dec runs over the start of the run, from $start s to $end s"
        } else {
            lappend result [list $start $end $state]
        }
    }
    return [list $level $result]
}

# Compares the converter run's dec with the driven one from time "from" on, a time after the
# first latch and before the second (before the first latch dec holds the level of the
# operating point, on which no trial depends). Each is {initial edges}. At "from" both must
# hold the same level, and after it make the same edges in the same order, each pair of
# midpoints within tolerance seconds. Returns the largest difference between midpoints in s.
proc power::check_edges {driven converter from tolerance} {
    set levels {}
    set lists {}
    foreach trace [list $driven $converter] {
        lassign $trace level edges
        set later {}
        foreach edge $edges {
            lassign $edge start end state
            if {($start + $end) / 2.0 < $from} {
                set level $state
            } else {
                lappend later $edge
            }
        }
        lappend levels $level
        lappend lists $later
    }
    lassign $levels driven_level converter_level
    lassign $lists driven_edges converter_edges
    if {$driven_level != $converter_level} {
        error "the converter run's dec is at $converter_level after the first trial, the codes\
               give $driven_level"
    }
    if {[llength $converter_edges] != [llength $driven_edges]} {
        error "the converter run's dec made [llength $converter_edges] edges where the codes\
               give [llength $driven_edges]"
    }
    set largest 0.0
    set number 0
    foreach a $driven_edges b $converter_edges {
        incr number
        if {[lindex $a 2] != [lindex $b 2]} {
            error "edge $number of the converter run's dec goes to [lindex $b 2], the codes\
                   give [lindex $a 2]"
        }
        set difference [expr {abs(([lindex $a 0] + [lindex $a 1]) / 2.0
                                  - ([lindex $b 0] + [lindex $b 1]) / 2.0)}]
        if {$difference > $tolerance} {
            error "edge $number of the converter run's dec lies [format %.3g $difference] s\
                   from the driven one, more than [format %.3g $tolerance] s"
        }
        set largest [expr {max($largest, $difference)}]
    }
    return $largest
}

proc power::figure {figures name run} {
    if {![dict exists $figures $name]} {
        error "the $run run printed no $name"
    }
    return [dict get $figures $name]
}

# Both runs must have averaged over the same window. The logic run must have converted every
# frame's code, and the converter run every code from frame "first" on (frame 0 warms the
# converter up from its operating point).
proc power::check_frames {codes first converter logic} {
    foreach name {window_start_ns window_stop_ns} {
        set one [power::figure $converter $name converter]
        set two [power::figure $logic $name logic]
        if {abs($one - $two) > 1e-6} {
            error "the runs average over different windows ($name $one and $two)"
        }
    }
    set frame 0
    foreach code $codes {
        foreach figures [list $converter $logic] run {converter logic} {
            if {$run eq "converter" && $frame < $first} {
                continue
            }
            set value [power::figure $figures code_$frame $run]
            if {$value != $code} {
                error "frame $frame gave code $value in the $run run, where the bench set $code"
            }
        }
        incr frame
    }
}

# Figures of the bench in mW: the converter run's supply without its stand-in buffers is the
# analog's share, and the routed logic's own supply is added to it
proc power::combine {converter logic} {
    set values [dict create]
    foreach {name figures run} [list converter_mw $converter converter buffers_mw $converter \
                                    converter reference_mw $converter converter \
                                    logic_mw $logic logic] {
        set value [power::figure $figures $name $run]
        if {$value <= 0.0} {
            error "the $run run gives $name = $value, not a power drawn"
        }
        dict set values $name $value
    }
    set analog [expr {[dict get $values converter_mw] - [dict get $values buffers_mw]}]
    if {$analog <= 0.0} {
        error "the stand-in buffers draw more than the whole converter run"
    }
    set supply [expr {$analog + [dict get $values logic_mw]}]
    set reference [dict get $values reference_mw]
    return [dict create supply_mw $supply reference_mw $reference analog_mw $analog \
                logic_mw [dict get $values logic_mw] buffers_mw [dict get $values buffers_mw] \
                total_mw [expr {$supply + $reference}]]
}
