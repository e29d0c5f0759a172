# Writes the routed sar_logic (the flow's 6_final.v) as a SPICE subcircuit of kit cells, with the
# port order of spice/sar_logic_cosim.spice so that either view drops into spice/hingeref_sar.spice.
# Usage: tclsh flow/netlist_spice.tcl NETLIST.v NETLIST.spef KIT_CELLS.spice OUT.spice
#
# Fill cells are left out of 6_final.v by the flow. The kit's fill subcircuits are empty, so the
# SPICE view loses nothing. Antenna diodes stay in the netlist and come from the kit's SPICE.
# Each routed net gets its extracted wire capacitance from the SPEF, lumped to vss, so that the
# power bench switches the wires as well as the cells' pins.

set ports {
    vdd vss clk rst_n test_mode dec sample track comp_en
    coarse_p4 coarse_p3 coarse_p2 coarse_p1 coarse_p0
    coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
    fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
    fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0 fine_en share
    code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
    valid test_bit test_phase
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Pin order of every kit cell
proc cell_pins {path} {
    set pins [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            dict set pins $cell [string trim $rest]
        }
    }
    return $pins
}

# Bus bits become plain names (code[3] and \trial[3] give code3 and trial3), other nets keep theirs.
# Two Verilog names that would meet on one SPICE node stop the conversion.
set seen [dict create]
proc spice_net {name} {
    set name [string trimleft [string trim $name] \\]
    if {[regexp {^(\w+)\[(\d+)\]$} $name -> base index]} {
        set node $base$index
    } elseif {[regexp {^\w+$} $name]} {
        set node $name
    } else {
        error "net name not understood: $name"
    }
    if {[dict exists $::seen $node] && [dict get $::seen $node] ne $name} {
        error "nets [dict get $::seen $node] and $name would both become $node"
    }
    dict set ::seen $node $name
    return $node
}

lassign $argv netlist spef kit out
if {$out eq ""} {
    puts stderr "usage: tclsh flow/netlist_spice.tcl NETLIST.v NETLIST.spef KIT_CELLS.spice OUT.spice"
    exit 2
}
set pins [cell_pins $kit]
set text [read_text $netlist]

# Module ports, buses bit by bit, must be exactly the subcircuit's
if {![regexp {module\s+sar_logic\s*\(([^;]*)\);(.*)endmodule} $text -> header body]} {
    error "no module sar_logic in $netlist"
}
set module_ports {}
foreach {match direction msb lsb name} [regexp -all -inline {(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;} $body] {
    if {$msb eq ""} {
        lappend module_ports [spice_net $name]
        continue
    }
    for {set bit $msb} {$bit >= $lsb} {incr bit -1} {
        lappend module_ports [spice_net "$name\[$bit\]"]
    }
}
set expected [lrange $ports 2 end]
if {[lsort $module_ports] ne [lsort $expected]} {
    error "ports of $netlist differ from the subcircuit's: $module_ports"
}

# Output pins of the kit cells
set outputs {X Y Q Q_N L_HI L_LO GCLK}

# Instances: cell name, instance name, then .PIN(net) pairs
set lines {}
set count 0
foreach {match cell instance connections} [regexp -all -inline {(sg13g2_\w+)\s+(\S+)\s*\(([^;]*)\);} $body] {
    if {![dict exists $pins $cell]} {
        error "cell $cell is not in $kit"
    }
    set connection [dict create VDD vdd VSS vss]
    foreach {pin_match pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $connections] {
        if {[string trim $net] eq ""} {
            error "pin $pin of $instance ($cell) is left open"
        }
        dict set connection $pin [spice_net $net]
    }
    incr count
    regsub -all {[^A-Za-z0-9_]+} [string trimleft $instance \\] _ name
    set name [string trim $name _]

    # Clock tree load cells leave their output open, which gets a node of its own
    set nodes {}
    foreach pin [dict get $pins $cell] {
        if {[dict exists $connection $pin]} {
            lappend nodes [dict get $connection $pin]
        } elseif {$pin in $outputs} {
            lappend nodes open_${count}_$pin
        } else {
            error "pin $pin of $instance ($cell) is not connected"
        }
    }
    lappend lines "x${count}_$name $nodes $cell"
}
if {$count == 0} {
    error "no kit cells in $netlist"
}

# Wire capacitance of every net, in the SPEF's unit
set used [dict create]
foreach node $expected {
    dict set used $node 1
}
foreach line $lines {
    foreach node [lrange $line 1 end-1] {
        dict set used $node 1
    }
}
set names [dict create]
set capacitors {}
set unit ""
foreach line [split [read_text $spef] \n] {
    if {[regexp {^\*C_UNIT\s+1\s+(PF|FF)\s*$} $line -> unit]} {
        continue
    }
    if {[regexp {^\*(\d+)\s+(\S+)\s*$} $line -> index name]} {
        dict set names $index [string map {\\ {}} $name]
        continue
    }
    if {[regexp {^\*D_NET\s+(\S+)\s+(\S+)} $line -> net total]} {
        if {[regexp {^\*(\d+)$} $net -> index]} {
            if {![dict exists $names $index]} {
                error "net $net of $spef is not in its name map"
            }
            set net [dict get $names $index]
        }
        set node [spice_net $net]
        if {![dict exists $used $node]} {
            error "net $net of $spef is not in $netlist"
        }
        if {![string is double -strict $total]} {
            error "net $net of $spef has a capacitance of \"$total\""
        }
        lappend capacitors [list $node $total]
    }
}
if {$unit eq "" || ![llength $capacitors]} {
    error "no capacitance unit or no nets in $spef"
}
set scale [expr {$unit eq "PF" ? "p" : "f"}]
set wires 0
foreach capacitor $capacitors {
    lassign $capacitor node total
    incr wires
    lappend lines "cwire$wires $node vss $total$scale"
}

set channel [open $out w]
puts $channel "* sar_logic on kit cells as placed and routed, written by flow/netlist_spice.tcl from $netlist"
puts $channel ".subckt sar_logic [regsub -all {\s+} [string trim $ports] { }]"
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends sar_logic"
close $channel
puts "$count cells and $wires wire capacitances written to $out"
