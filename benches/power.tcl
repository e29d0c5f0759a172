# power: the converter with RTL logic and the routed logic alone, side by side on the same frames
set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]
source [file join $here measure power.tcl]
source [file join [file dirname $here] flow start_state.tcl]

namespace eval power_bench {
    # Frame 0 is the converter run's first conversion from its operating point, which read
    # 169 for 170.5 LSB once, so we set it just above mid-scale and check frames 1 and 2 there
    variable codes {512 341 682}
    variable first_checked 1

    # Clock of benches/clock_supply.inc, edges taken at their middles. dec settled 0.74 to
    # 1.13 ns after the falling edge at tt (doc/notes/power-bench.md).
    variable timing {first_edge 4.05e-9 period 15.625e-9 high 7.8125e-9 delay 0.9e-9 rise 50e-12}

    # Half of the low phase, the comparator's share in the SDC
    variable tolerance 3.9e-9

    variable sdc flow/sar_logic.sdc
    variable analog_lines {
        sample track comp_en
        coarse_p4 coarse_p3 coarse_p2 coarse_p1 coarse_p0
        coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
        fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
        fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0 fine_en share
    }
}

proc power_bench::setup {} {
    set ::model::root [pwd]
    set ::model::folder [model::environment SIGNOFF_DIR]
    set header [model::environment SIGNOFF_HEADER]
    set supply [model::environment SIGNOFF_VDD]
    set standard_cells [file join [model::environment PDK_ROOT] ihp-sg13g2 libs.ref \
                            sg13g2_stdcell spice sg13g2_stdcell.spice]
    foreach path [list build/logic/sar_logic_started.vvp build/flow/sar_logic.spice \
                      $standard_cells] {
        if {![file readable $path]} {
            error "$path is missing (make all builds the project's part)"
        }
    }
    return [list $header $supply $standard_cells]
}

proc power_bench::write_include {name text} {
    set path [file join $::model::folder $name]
    model::write_text $path $text\n
    return $path
}

# The frames' codes as the parameters that the decks read
proc power_bench::frames_include {} {
    variable codes
    set lines [list "* Codes of the power frames (benches/power.tcl)"]
    set frame 0
    foreach code $codes {
        lappend lines ".param frame_code$frame=$code"
        incr frame
    }
    return [power_bench::write_include frames.inc [join $lines \n]]
}

proc power_bench::split {} {
    variable codes
    variable first_checked
    variable timing
    variable tolerance
    variable sdc
    variable analog_lines
    lassign [power_bench::setup] header supply standard_cells
    set frames [power_bench::frames_include]

    # The logic run starts in the last trial of frame 0, 15 periods into the converter's time,
    # so that its first clock edge starts the window (start_state::last_trial). dec holds the
    # decision of bit 0, which that edge takes.
    set shift [expr {15 * [dict get $timing period]}]
    set flops [start_state::from_netlist \
                   [records::read_text build/flow/sar_logic.spice "routed netlist"] \
                   [start_state::last_trial [lindex $codes 0]]]

    # Drive of the logic run: dec from the codes, the analog lines' loads and the start state
    set driven [power::decisions $codes $timing]
    lassign [power::shift_trace $driven $shift] initial edges
    set lines [list "* Comparator decisions of the codes $codes, [format %.6g $shift] s earlier" \
                   [power::pwl_source vdec dec $initial $edges $supply] \
                   "* Analog inputs, from the estimate of $sdc"]
    dict for {line load} [power::line_loads [model::read_text $sdc] $analog_lines] {
        lappend lines "cload_$line $line vss [format %.4g $load]"
    }
    lappend lines ".param time_shift=$shift" "* Flops in the last trial of frame 0" \
        {*}[start_state::ic_lines $flops xdut.xlogic]
    set drive [power_bench::write_include logic_drive.inc [join $lines \n]]

    # The two runs side by side, one ngspice process each
    set start [clock seconds]
    set converter_folder [model::prepare converter benches/power.sp $header \
                              [list $standard_cells $frames]]
    set queue [model::start_queue [list $converter_folder]]
    if {[catch {model::simulate logic benches/power_logic.sp $header \
                    [list $standard_cells $frames $drive]} logic options]} {
        model::stop_queue $queue
        return -options $options $logic
    }
    set stopped [model::collect $queue]
    set converter [model::finish converter $converter_folder \
                       [expr {$converter_folder in $stopped ? "ngspice stopped" : ""}]]
    foreach run {converter logic} {
        set log [file join $::model::folder $run run.log]
        set ${run}_seconds [expr {[file mtime $log] - $start}]
    }

    # The converter made the checked frames' codes and decisions, the logic run every code
    power::check_frames $codes $first_checked $converter $logic
    set trace [power::read_trace [file join $converter_folder dec_trace.txt]]
    set from [expr {[dict get $timing first_edge] + (16 * $first_checked + 5) \
                        * [dict get $timing period] + [dict get $timing high] + $tolerance}]
    set offset [power::check_edges $driven [power::dec_edges $trace $supply] $from $tolerance]
    set result [power::combine $converter $logic]

    puts "Side by side, the converter run ended after $converter_seconds s and the logic run\
          after $logic_seconds s; the logic run's dec made [llength $edges] edges."
    puts "Analog on transistors with the extracted array, logic on kit cells as placed and routed"
    foreach name {supply_mw reference_mw analog_mw logic_mw buffers_mw total_mw} {
        puts "$name = [format %.5f [dict get $result $name]]"
    }
    puts "dec_offset_ns = [format %.3f [expr {1e9 * $offset}]]"
    foreach frame {0 1 2} {
        puts "code_$frame = [format %.0f [power::figure $converter code_$frame converter]]"
    }
}

# The whole converter with the routed logic in one run, on the same frames
proc power_bench::whole {} {
    lassign [power_bench::setup] header supply standard_cells
    if {![file readable build/flow/sar_logic_start.ic]} {
        error "build/flow/sar_logic_start.ic is missing (make all builds the project's part)"
    }
    set frames [power_bench::frames_include]
    set start [clock seconds]
    set figures [model::simulate whole benches/power_whole.sp $header \
                     [list $standard_cells $frames]]
    puts "The whole run took [expr {[clock seconds] - $start}] s."
    foreach name {supply_mw reference_mw total_mw} {
        puts "$name = [format %.5f [power::figure $figures $name whole]]"
    }
    foreach frame {0 1 2} {
        puts "code_$frame = [format %.0f [power::figure $figures code_$frame whole]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {$mode ni {"" whole}} {
        puts "Error: unknown mode $mode"
        exit 1
    }
    if {[catch {power_bench::[expr {$mode eq "" ? "split" : "whole"}]} message]} {
        puts "Error: $message"
        exit 1
    }
}
