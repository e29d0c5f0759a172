# Route violations and worst slack of the placed and routed sar_logic, from the flow's reports

source [file join [file dirname [info script]] records.tcl]

namespace eval flow_report {
    variable corners {slow fast}
}

proc flow_report::read_text {path} {
    return [records::read_text $path "flow report"]
}

# Corner slack report of flow/corner_slack.tcl: a line "corner NAME", then "setup NS" and
# "hold NS" for that corner. Returns a dict of corner to {setup NS hold NS}.
proc flow_report::read_slack {path} {
    variable corners
    set slack [dict create]
    set corner ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 2} {
            error "line $number of $path is not understood: [string trim $line]"
        }
        lassign $fields key value
        if {$key eq "corner"} {
            if {[dict exists $slack $value]} {
                error "corner $value appears twice in $path"
            }
            set corner $value
            dict set slack $corner {}
            continue
        }
        if {$key ni {setup hold}} {
            error "line $number of $path is not understood: [string trim $line]"
        }
        if {$corner eq ""} {
            error "line $number of $path comes before any corner"
        }
        if {![string is double -strict $value]} {
            error "line $number of $path holds \"$value\", not a slack"
        }
        dict set slack $corner $key $value
    }
    foreach name $corners {
        if {![dict exists $slack $name]} {
            error "no $name corner in $path"
        }
        foreach key {setup hold} {
            if {![dict exists $slack $name $key]} {
                error "no $key slack for the $name corner in $path"
            }
        }
    }
    return $slack
}

# Worst setup and hold slack over the corners
proc flow_report::worst_slack {slack} {
    variable corners
    set worst [dict create]
    foreach name $corners {
        foreach key {setup hold} {
            set value [dict get $slack $name $key]
            if {![dict exists $worst $key] || $value < [dict get $worst $key]} {
                dict set worst $key $value
            }
        }
    }
    return $worst
}

# The detailed router ends every run with "Number of violations = N." and runs again
# after an antenna repair, so the last count is the one left in the layout
proc flow_report::read_violations {path} {
    set count ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {![string match "*Number of violations*" $line]} {
            continue
        }
        if {![regexp {Number of violations = (\d+)\.?\s*$} $line -> value]} {
            error "line $number of $path is not understood: [string trim $line]"
        }
        set count $value
    }
    if {$count eq ""} {
        error "no violation count in $path, so detailed routing did not finish"
    }
    return [scan $count %d]
}

proc flow_report::main {slack_path route_log} {
    set worst [worst_slack [read_slack $slack_path]]
    puts "route_violations = [read_violations $route_log]"
    puts [format "setup_slack_ns = %.4f" [dict get $worst setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $worst hold]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts "Error: usage: tclsh benches/measure/flow_report.tcl CORNER_SLACK.rpt ROUTE.log"
        exit 1
    }
    if {[catch {flow_report::main {*}$argv} message]} {
        puts "Error: $message"
        exit 1
    }
}
