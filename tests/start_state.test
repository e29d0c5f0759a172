# Tests of flow/start_state.tcl
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root flow start_state.tcl]

# Flops of the routed netlist
test start-1.1 {register, bit and reset type from instance names} -body {
    lmap name {x240_null_code_4__DFFE_PN1P x325_type_b__DFFE_PN1P x221_comp_en__DFF_PN0} {
        start_state::register_bit $name
    }
} -result {{null_code 4 1} {type_b 0 1} {comp_en 0 0}}
test start-1.2 {a bit beyond the register fails} -body {
    start_state::register_bit x3_held_7__DFFE_PN0P
} -returnCodes error -result {flop x3_held_7__DFFE_PN0P is bit 7 of held, which has 4 bits}
test start-1.3 {an unknown register fails} -body {
    start_state::register_bit x4_counter__DFF_PN0
} -returnCodes error -match glob -result {*counter, which is no register of sar_logic}

proc state_of {edit {values {}}} {
    set text [records::read_text [file join $::cases start_netlist.spice] "routed netlist"]
    set lines [start_state::from_netlist [string map $edit $text] $values]
    set result {}
    foreach line $lines {
        if {[regexp {_(cycle_\d|held_\d|type_b|trial_9|trial_8|sample|valid)__} $line -> name]} {
            lappend result $name [lindex $line 2]
        }
    }
    list [llength $lines] $result
}
test start-1.4 {the end of the hold: cycle 15, held 12, type_b 0, inverted PN1 storage} -body {
    state_of {}
} -result {44 {cycle_0 1 cycle_1 1 cycle_2 1 cycle_3 1 trial_8 0 trial_9 0 held_0 0 held_1 0 held_2 1 held_3 1 sample 0 valid 0 type_b 1}}
test start-1.9 {given values replace the end of the hold: cycle 14, trial 513, sample 0} -body {
    state_of {} {cycle 14 trial 513 sample 0 valid 1}
} -result {44 {cycle_0 0 cycle_1 1 cycle_2 1 cycle_3 1 trial_8 0 trial_9 0 held_0 0 held_1 0 held_2 1 held_3 1 sample 1 valid 1 type_b 1}}
test start-1.10 {trial 256, the other of the two top bits, gives their other levels} -body {
    state_of {} {trial 256}
} -result {44 {cycle_0 1 cycle_1 1 cycle_2 1 cycle_3 1 trial_8 1 trial_9 1 held_0 0 held_1 0 held_2 1 held_3 1 sample 0 valid 0 type_b 1}}
test start-1.11 {a value too wide for its register fails} -body {
    state_of {} {cycle 16}
} -returnCodes error -result {cycle has 4 bits and cannot hold 16}
test start-1.12 {a value for no register fails} -body {
    state_of {} {counter 1}
} -returnCodes error -result {counter is no register of sar_logic}
test start-1.13 {a value that is no number fails} -body {
    state_of {} {cycle 1x}
} -returnCodes error -result {cycle has 4 bits and cannot hold 1x}
test start-1.14 {the last trial of a frame converting 512 and of one converting 171} -body {
    list [start_state::last_trial 512] [dict get [start_state::last_trial 171] trial]
} -result {{cycle 14 trial 513 sample 0 track 0 fine_en 1 share 1 comp_en 1} 171}
test start-1.15 {a code beyond 10 bits fails} -body {
    start_state::last_trial 1024
} -returnCodes error -result {no 10-bit code: 1024}
test start-1.5 {a flop whose reset type differs from the RTL fails} -body {
    state_of {held_2__DFFE_PN0P held_2__DFFE_PN1P}
} -returnCodes error -match glob -result {*resets to 1, but bit 2 of held resets to 0*}
test start-1.6 {a missing flop fails} -body {
    state_of {sg13g2_dfrbpq_1\n sg13g2_inv_1\n}
} -returnCodes error -match glob -result {no flop holds bit * of *}
test start-1.7 {a latch fails} -body {
    state_of {sg13g2_dlygate4sd3_1 sg13g2_dlhq_1}
} -returnCodes error -match glob -result {*is a sg13g2_dlhq_1, which has no known storage node}
test start-1.8 {a flop without its register name fails} -body {
    state_of {x100_abc_1 x100_abc_1 sg13g2_nand2_1 sg13g2_dfrbpq_1}
} -returnCodes error -result {flop x100_abc_1 does not name its register}

test start-2.1 {.ic lines under the instance path, high at the supply} -body {
    start_state::ic_lines {{x1_held_2__DFFE_PN0P net5 1} {x2_type_b__DFFE_PN1P net5 0}} xdut.xlogic
} -result {{.ic v(xdut.xlogic.x1_held_2__DFFE_PN0P.net5)={vdd}} {.ic v(xdut.xlogic.x2_type_b__DFFE_PN1P.net5)=0}}
test start-2.2 {a missing netlist fails} -body {
    records::read_text [file join $::cases no_such_netlist.spice] "routed netlist"
} -returnCodes error -match glob -result {no routed netlist at *}

cleanupTests
