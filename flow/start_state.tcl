# Start state of the routed sar_logic at the end of its start-up hold, as .ic lines, for
# benches that start the kit-cell logic there instead of simulating the 12 hold frames.
# Usage: tclsh flow/start_state.tcl ROUTED.spice OUT.ic

source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure records.tcl]

namespace eval start_state {
    # Registers of rtl/sar_logic.sv: width, reset value and value at the end of the hold.
    # The hold ends at the edge that takes held to 12 and cycle to 15, where every other
    # register still has its reset value, except type_b, cleared at the end of the first
    # hold frame. trial resets to START and null_code to MID.
    variable registers {
        cycle      {4  0   15}
        trial      {10 512 512}
        held       {4  0   12}
        sample     {1  1   1}
        track      {1  1   1}
        fine_en    {1  0   0}
        share      {1  0   0}
        comp_en    {1  0   0}
        code       {10 0   0}
        valid      {1  0   0}
        testing    {1  0   0}
        type_b     {1  1   0}
        stepped    {1  0   0}
        null_code  {5  16  16}
        test_bit   {1  0   0}
        test_phase {1  0   0}
    }

    # Reset-low flops of the kit and the node of their slave latch, which equals Q
    variable storage {sg13g2_dfrbpq_1 net5 sg13g2_dfrbpq_2 net5}
}

# Register and bit of a flop instance name such as x229_held_2__DFFE_PN0P, with its reset
# value from the name: {register bit reset}
proc start_state::register_bit {instance} {
    variable registers
    if {![regexp {^x\d+_(\w+)__DFFE?_PN([01])P?$} $instance -> name reset]} {
        error "flop $instance does not name its register"
    }
    if {[regexp {^(\w+)_(\d+)$} $name -> base bit] && [dict exists $registers $base]
            && [lindex [dict get $registers $base] 0] > 1} {
        set name $base
    } else {
        set bit 0
    }
    if {![dict exists $registers $name]} {
        error "flop $instance holds $name, which is no register of sar_logic"
    }
    set width [lindex [dict get $registers $name] 0]
    if {$bit >= $width} {
        error "flop $instance is bit $bit of $name, which has $width bits"
    }
    return [list $name $bit $reset]
}

# Lines of "instance node level": the level (0 or 1) of each flop's storage node at the end
# of the hold, or with the registers that values (a dict of register and value) names at
# those values instead
proc start_state::from_netlist {text {values {}}} {
    variable registers
    variable storage
    dict for {name value} $values {
        if {![dict exists $registers $name]} {
            error "$name is no register of sar_logic"
        }
        set width [lindex [dict get $registers $name] 0]
        if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $width)} {
            error "$name has $width bits and cannot hold $value"
        }
    }
    set lines {}
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(x\S+)\s.*\s(sg13g2_\w+)\s*$} $line -> instance cell]} {
            continue
        }
        if {![regexp {^sg13g2_(df|dl[hl]|sdf|sighold)} $cell]} {
            continue
        }
        if {![dict exists $storage $cell]} {
            error "$instance is a $cell, which has no known storage node"
        }
        lassign [start_state::register_bit $instance] name bit reset
        lassign [dict get $registers $name] width reset_value start_value
        if {[dict exists $values $name]} {
            set start_value [dict get $values $name]
        }
        if {(($reset_value >> $bit) & 1) != $reset} {
            error "$instance resets to $reset, but bit $bit of $name resets to\
                   [expr {($reset_value >> $bit) & 1}] in the RTL"
        }
        if {[dict exists $found $name.$bit]} {
            error "bit $bit of $name is held by [dict get $found $name.$bit] and $instance"
        }
        dict set found $name.$bit $instance

        # A register that resets high sits inverted in a reset-low flop
        set level [expr {(($start_value >> $bit) & 1) ^ $reset}]
        lappend lines "$instance [dict get $storage $cell] $level"
    }
    dict for {name register} $registers {
        for {set bit 0} {$bit < [lindex $register 0]} {incr bit} {
            if {![dict exists $found $name.$bit]} {
                error "no flop holds bit $bit of $name"
            }
        }
    }
    return $lines
}

# Registers that differ from the end of the hold in cycle 14 of the first frame, the last
# trial, when that frame converts to code: bits 9 to 1 decided, bit 0 under trial, and the
# trial phases of cycle 13's edge
proc start_state::last_trial {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
        error "no 10-bit code: $code"
    }
    return [dict create cycle 14 trial [expr {($code & 0x3fe) | 1}] \
                sample 0 track 0 fine_en 1 share 1 comp_en 1]
}

# .ic lines of the storage nodes under the logic's instance path, high at the supply
proc start_state::ic_lines {lines prefix} {
    set result {}
    foreach line $lines {
        lassign $line instance node level
        lappend result ".ic v($prefix.$instance.$node)=[expr {$level ? {{vdd}} : 0}]"
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv netlist out
    if {$out eq ""} {
        puts stderr "usage: tclsh flow/start_state.tcl ROUTED.spice OUT.ic"
        exit 2
    }
    if {[catch {start_state::from_netlist [records::read_text $netlist "routed netlist"]} lines]} {
        puts stderr "Error: $lines"
        exit 1
    }
    set channel [open $out w]
    puts $channel "* sar_logic in the whole converter (xdut.xlogic) at the end of its start-up hold,"
    puts $channel "* written by flow/start_state.tcl from $netlist"
    puts $channel [join [start_state::ic_lines $lines xdut.xlogic] \n]
    close $channel
    puts "[llength $lines] flops written to $out"
}
