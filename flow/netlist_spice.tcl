# Writes the synthesised sar_logic as a SPICE subcircuit of kit cells, with the port order of
# spice/sar_logic_cosim.spice so that either view drops into spice/hingeref_sar.spice.
# Usage: tclsh flow/netlist_spice.tcl NETLIST.v KIT_CELLS.spice OUT.spice

set ports {
    vdd vss clk rst_n test_mode dec sample track comp_en
    coarse_p4 coarse_p3 coarse_p2 coarse_p1 coarse_p0
    coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
    fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
    fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0 fine_en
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

# Bus bits become plain names (\code[3] gives code3), inner nets keep theirs
proc spice_net {name} {
    set name [string trim $name]
    set name [string trimleft $name \\]
    if {[regexp {^(\w+)\[(\d+)\]$} $name -> base index]} {
        return $base$index
    }
    if {[regexp {^_(\d+)_$} $name -> number]} {
        return net$number
    }
    if {![regexp {^\w+$} $name]} {
        error "net name not understood: $name"
    }
    return $name
}

lassign $argv netlist kit out
if {$out eq ""} {
    puts stderr "usage: tclsh flow/netlist_spice.tcl NETLIST.v KIT_CELLS.spice OUT.spice"
    exit 2
}
set pins [cell_pins $kit]
set text [read_text $netlist]

# Module ports must be exactly the subcircuit's
if {![regexp {module\s+sar_logic\s*\(([^;]*)\);} $text -> header]} {
    error "no module sar_logic in $netlist"
}
set module_ports {}
foreach name [split $header ,] {
    lappend module_ports [spice_net $name]
}
set expected [lrange $ports 2 end]
if {[lsort $module_ports] ne [lsort $expected]} {
    error "ports of $netlist differ from the subcircuit's: $module_ports"
}

# Instances: cell name, instance name, then .PIN(net) pairs
set lines {}
set count 0
foreach {match cell instance body} [regexp -all -inline {(sg13g2_\w+)\s+(\S+)\s*\(([^;]*)\);} $text] {
    if {![dict exists $pins $cell]} {
        error "cell $cell is not in $kit"
    }
    set connection [dict create VDD vdd VSS vss]
    foreach {pin_match pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $body] {
        dict set connection $pin [spice_net $net]
    }
    set nodes {}
    foreach pin [dict get $pins $cell] {
        if {![dict exists $connection $pin]} {
            error "pin $pin of $instance ($cell) is not connected"
        }
        lappend nodes [dict get $connection $pin]
    }
    incr count
    lappend lines "x[string trim $instance _]_$count $nodes $cell"
}
if {$count == 0} {
    error "no kit cells in $netlist"
}

set channel [open $out w]
puts $channel "* sar_logic on kit cells, written by flow/netlist_spice.tcl from $netlist"
puts $channel ".subckt sar_logic [regsub -all {\s+} [string trim $ports] { }]"
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends sar_logic"
close $channel
puts "$count cells written to $out"
