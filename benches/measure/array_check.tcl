# Own check of the array_ratio row on the extracted array, in plain ngspice at the three
# corners of the array's limits. It stands in while signoff cannot judge that row.
namespace eval array_check {
    variable corners {
        tt      cap_typ 27
        ss_cold cap_wcs -40
        ff_hot  cap_bcs 85
    }
    variable limit_pct 0.5
}

# Figure from ngspice output, or an error when it is missing or not a number
proc array_check::figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
        error "no $name in the output"
    }
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        error "$name is \"$value\", not a number"
    }
    return $value
}

proc array_check::within {value limit} {
    expr {abs($value) <= $limit}
}

proc array_check::deck {bench netlist library temperature} {
    set channel [open $bench r]
    set lines [split [read $channel] \n]
    close $channel
    set header [list \
        ".lib cornerCAP.lib $library" \
        ".include [file normalize $netlist]" \
        ".param vrefp=1.0 vrefn=0.2" \
        ".temp $temperature"]
    join [linsert $lines 1 {*}$header] \n
}

proc array_check::main {bench netlist folder} {
    variable corners
    variable limit_pct
    global env
    foreach path [list $bench $netlist] {
        if {![file readable $path]} {
            error "no file at $path"
        }
    }
    file mkdir $folder
    # The kit's start-up file finds its models through PDK, whatever the shell holds
    set env(PDK) ihp-sg13g2
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $init [file join $folder .spiceinit]

    set failed 0
    foreach {corner library temperature} $corners {
        set deck [file join $folder $corner.sp]
        set channel [open $deck w]
        puts $channel [array_check::deck $bench $netlist $library $temperature]
        close $channel
        set output [exec sh -c "cd [list $folder] && ngspice -b $corner.sp 2>&1"]
        set value [array_check::figure $output ratio_error_pct]
        set verdict [expr {[array_check::within $value $limit_pct] ? "met" : "missed"}]
        puts "array_ratio $corner: $value % ($verdict, limit ±$limit_pct %)"
        if {$verdict eq "missed"} {
            incr failed
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts "Error: usage: tclsh array_check.tcl BENCH NETLIST FOLDER"
        exit 2
    }
    if {[catch {array_check::main {*}$argv} result]} {
        puts "Error: $result"
        exit 1
    }
    exit [expr {$result > 0}]
}
