# Tests of benches/measure/flow_report.tcl
package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches measure flow_report.tcl]
source $script
set cases [file join $root tests cases]

proc case {name} {
    file join $::cases $name
}

# The script as the bench runs it: printed lines and exit status
proc run_script {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    } else {
        set code 0
    }
    list $output $code
}

test flow-known {every figure read from the reports, as printed} -body {
    run_script [case flow_slack_slow_first.rpt] [case flow_route_left.log]
} -result [list "route_violations = 3\nsetup_slack_ns = 0.2500\nhold_slack_ns = 0.1200" 0]

test flow-slow-first {worst setup in the first corner, worst hold in the second} -body {
    flow_report::worst_slack [flow_report::read_slack [case flow_slack_slow_first.rpt]]
} -result {setup 0.2500 hold 0.1200}

test flow-fast-first {worst setup in the second corner, worst hold in the first} -body {
    flow_report::worst_slack [flow_report::read_slack [case flow_slack_fast_first.rpt]]
} -result {setup 0.2500 hold 0.1200}

test flow-negative {negative setup slack keeps its sign} -body {
    run_script [case flow_slack_negative.rpt] [case flow_route_clean.log]
} -result [list "route_violations = 0\nsetup_slack_ns = -0.0185\nhold_slack_ns = 0.0914" 0]

test flow-last-count {the last count of the router is taken, not the first} -body {
    list [flow_report::read_violations [case flow_route_clean.log]] \
        [flow_report::read_violations [case flow_route_left.log]]
} -result {0 3}

test flow-missing-file {a missing report fails with an Error line} -body {
    run_script [case flow_slack_absent.rpt] [case flow_route_clean.log]
} -match glob -result [list "Error: no flow report at *flow_slack_absent.rpt" 1]

test flow-missing-corner {a report without the fast corner fails} -body {
    run_script [case flow_slack_no_fast.rpt] [case flow_route_clean.log]
} -match glob -result [list "Error: no fast corner in *flow_slack_no_fast.rpt" 1]

test flow-garbled-slack {a slack that is not a number fails} -body {
    flow_report::read_slack [case flow_slack_garbled.rpt]
} -returnCodes error -match glob -result "line 5 of * holds \"1.1O00\", not a slack"

test flow-unfinished-route {a router log without its count fails} -body {
    run_script [case flow_slack_slow_first.rpt] [case flow_route_unfinished.log]
} -match glob -result [list "Error: no violation count in *flow_route_unfinished.log, so detailed routing did not finish" 1]

test flow-garbled-count {a count that is not a number fails} -body {
    flow_report::read_violations [case flow_route_garbled.log]
} -returnCodes error -match glob -result "line 3 of * is not understood: *"

test flow-usage {the script needs both reports} -body {
    run_script [case flow_slack_slow_first.rpt]
} -match glob -result [list "Error: usage: * CORNER_SLACK.rpt ROUTE.log" 1]

cleanupTests
