# cdac: one side of the capacitor DAC in Magic, written to build/layout

file mkdir build/layout
cd build/layout

# Magic would load and add to an old copy
file delete -force cdac.mag cmim_unit.mag cdac.gds

# Unit cell from the kit's generator (guard 0 keeps it a cap_cmim)
load cmim_unit
box values 0 0 0 0
set unit [sg13g2::cap_cmim_defaults]
dict set unit w 5.0
dict set unit l 5.0
dict set unit guard 0
dict set unit doports 0
sg13g2::cap_cmim_draw $unit

# Plate tab west into the routing channel, where the via stack of the unit
# lands. Every unit carries the same tab, so the units stay alike.
box values -9.2um -0.6um -3.1um 0.6um
paint m5
save cmim_unit

load cdac
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Unit outline: 5 um MIM, plate (Metal5) 3.1 um and top patch (TopMetal1) 2.3 um from the centre
set plate 3.1
set patch 2.3

# The column pitch leaves room for ten tracks at 0.7 um in each channel
set pitch_x 13.4
set pitch_y 8.2

# Placement, south row first; rows 0 and 9 and columns 0 and 9 are dummies.
# Fine units, c1, c2 and ct fill the inner 6 x 6, so every fine unit and c1
# has the same active neighbours and the same strip running through it.
set plan {
    {d   d   d   d   d   d   d   d   d   d}
    {d   c16 c8  c16 c4  c16 c16 c8  c16 d}
    {d   c8  f16 f16 f8  f16 f16 f16 c8  d}
    {d   c16 f16 c2  f8  f2  f8  f16 c16 d}
    {d   c4  f16 f4  c1  ft  f4  f8  c16 d}
    {d   c16 f8  f4  ct  f1  f4  f16 c4  d}
    {d   c16 f16 f8  f2  f8  c2  f16 c16 d}
    {d   c8  f16 f16 f16 f8  f16 f16 c8  d}
    {d   c16 c8  c16 c16 c4  c16 c8  c16 d}
    {d   d   d   d   d   d   d   d   d   d}
}
set nets {c16 c8 c4 c2 c1 ct f16 f8 f4 f2 f1 ft}

proc x_of {column} { expr {$column * $::pitch_x} }
proc y_of {row} { expr {$row * $::pitch_y} }

# Units
for {set row 0} {$row < 10} {incr row} {
    for {set column 0} {$column < 10} {incr column} {
        set x [x_of $column]
        set y [y_of $row]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell cmim_unit child 0 0
    }
}

# Track slots under the tab, nearest the column first. The first signal
# slot keeps its Via4 0.85 um from the MIM.
set track_first 2.95
set track_step 0.7
set track_width 0.2

# Bottom-plate buses south of the dummy row, one per net and only as long
# as its tracks need, to keep their load small. A vss bus lies between the
# coarse and the fine buses.
set bus_top [expr {[y_of 0] - $plate - 1.5}]
set bus_step 0.8
set bus_width 0.4
set bus_order {c16 c8 c4 c2 c1 ct vss f16 f8 f4 f2 f1 ft}
foreach net $bus_order {
    set bus_y($net) [expr {$bus_top - $bus_step * [lsearch $bus_order $net]}]
    set bus_west($net) 1e9
    set bus_east($net) -1e9
}
set bus_bottom [expr {$bus_y(ft) - 0.5}]

# Bottom-plate routes: a via stack drops each tab onto its net's Metal2
# track, which runs south to the net's Metal3 bus. A Metal3 sheet on vss
# lies over the tracks, so they couple neither to the top strips nor to the
# plates of other groups that they pass under.
set shield_south [expr {[y_of 0] - 3.95}]
set shield_north [expr {[y_of 9] + 3.95}]
set drops {}
set stacks {}
for {set column 1} {$column <= 8} {incr column} {
    set x [x_of $column]
    rect m3 [expr {$x - 9.65}] $shield_south [expr {$x - 2.8}] $shield_north
    lappend stacks [expr {$x - 5.0}] [y_of 9] vss

    # Coarse tracks nearest the column, then the fine ones, with vss guards
    # between the two kinds and at both ends. The guards keep coarse from
    # fine and give every track a neighbour on each side.
    set here {}
    for {set row 8} {$row >= 1} {incr row -1} {
        set net [lindex $plan $row $column]
        if {[lsearch $here $net] < 0} {
            lappend here $net
            set north($net) [y_of $row]
        }
    }
    set coarse {}
    set fine {}
    foreach net $nets {
        if {[lsearch $here $net] < 0} continue
        if {[string index $net 0] eq "c"} { lappend coarse $net } else { lappend fine $net }
    }
    set slots [concat guard $coarse]
    if {[llength $coarse] && [llength $fine]} { lappend slots guard }
    set slots [concat $slots $fine guard]
    for {set slot 0} {$slot < [llength $slots]} {incr slot} {
        if {[lindex $slots $slot] ne "guard"} continue
        set guard_x [expr {$x - $track_first - $track_step * $slot}]
        rect m2 [expr {$guard_x - 0.1}] $bus_bottom [expr {$guard_x + 0.1}] $shield_north
        rect via2 [expr {$guard_x - 0.1}] [expr {[y_of 9] + 1.9}] [expr {$guard_x + 0.1}] [expr {[y_of 9] + 2.1}]
        lappend drops $guard_x $bus_y(vss)
        set bus_west(vss) [expr {min($bus_west(vss), $guard_x - 0.6)}]
        set bus_east(vss) [expr {max($bus_east(vss), $guard_x + 0.6)}]
    }
    foreach net $slots {
        if {$net eq "guard"} continue
        set track_x [expr {$x - $track_first - $track_step * [lsearch $slots $net]}]
        set half [expr {$track_width / 2.0}]
        rect m2 [expr {$track_x - $half}] [expr {$bus_y($net) - 0.15}] \
            [expr {$track_x + $half}] [expr {$north($net) + 0.15}]
        lappend drops $track_x $bus_y($net)
        set bus_west($net) [expr {min($bus_west($net), $track_x - 0.6)}]
        set bus_east($net) [expr {max($bus_east($net), $track_x + 0.6)}]
        set track($column,$net) $track_x
    }
    for {set row 1} {$row <= 8} {incr row} {
        set net [lindex $plan $row $column]
        lappend stacks $track($column,$net) [y_of $row] $net
    }
}

# Via stacks: Via4, Metal4 pad, Via3 and Via2 through a hole in the sheet.
# Pads are 0.3 x 0.5 um for the minimum metal area.
# The 0.7 um slot pitch keeps the next tracks under the sheet beside a hole
# and their side coupling, which loads the fine reference, low.
foreach {stack_x stack_y net} $stacks {
    if {$net ne "vss"} {
        box values [expr {$stack_x - 0.37}]um [expr {$stack_y - 0.47}]um \
            [expr {$stack_x + 0.37}]um [expr {$stack_y + 0.47}]um
        erase m3
        rect m3 [expr {$stack_x - 0.15}] [expr {$stack_y - 0.25}] [expr {$stack_x + 0.15}] [expr {$stack_y + 0.25}]
        rect via2 [expr {$stack_x - 0.1}] [expr {$stack_y - 0.1}] [expr {$stack_x + 0.1}] [expr {$stack_y + 0.1}]
    }
    rect m4 [expr {$stack_x - 0.15}] [expr {$stack_y - 0.25}] [expr {$stack_x + 0.15}] [expr {$stack_y + 0.25}]
    rect via3 [expr {$stack_x - 0.1}] [expr {$stack_y - 0.1}] [expr {$stack_x + 0.1}] [expr {$stack_y + 0.1}]
    rect via4 [expr {$stack_x - 0.1}] [expr {$stack_y - 0.1}] [expr {$stack_x + 0.1}] [expr {$stack_y + 0.1}]
}

foreach net $bus_order {
    if {$bus_east($net) < $bus_west($net)} continue
    set half [expr {$bus_width / 2.0}]
    rect m3 $bus_west($net) [expr {$bus_y($net) - $half}] $bus_east($net) [expr {$bus_y($net) + $half}]
}
foreach {track_x bus} $drops {
    rect via2 [expr {$track_x - 0.1}] [expr {$bus - 0.1}] [expr {$track_x + 0.1}] [expr {$bus + 0.1}]
}

# Top plate: a TopMetal1 strip over each active column. It runs 1 um past
# the end rows, so those units see the same strip over their plate edge as
# the rest. TopMetal2 takes every strip north to the top bus.
set strip_south [expr {[y_of 1] - $plate - 1.0}]
set strip_north [expr {[y_of 8] + $plate + 1.0}]
set top_bus [expr {[y_of 9] + $plate + 2.0}]
for {set column 1} {$column <= 8} {incr column} {
    set x [x_of $column]
    rect m6 [expr {$x - $patch}] $strip_south [expr {$x + $patch}] $strip_north
    rect m7 [expr {$x - 1.5}] [expr {[y_of 8] - 1.5}] [expr {$x + 1.5}] [expr {$top_bus + 1.5}]
    rect via6 [expr {$x - 0.95}] [expr {[y_of 8] - 0.95}] [expr {$x + 0.95}] [expr {[y_of 8] + 0.95}]
}
rect m7 [expr {[x_of 1] - 1.5}] $top_bus [expr {[x_of 8] + 1.5}] [expr {$top_bus + 3.0}]

# Dummy ring: plates joined on Metal5 and top patches on TopMetal1, both tied
# to vss, so a dummy is shorted and adds no charge to any signal.
set ring {}
for {set column 0} {$column <= 9} {incr column} { lappend ring [list 0 $column] [list 9 $column] }
for {set row 1} {$row <= 8} {incr row} { lappend ring [list $row 0] [list $row 9] }
foreach place $ring {
    lassign $place row column
    set x [x_of $column]
    set y [y_of $row]
    if {$column < 9 && ($row == 0 || $row == 9)} {
        rect m5 $x [expr {$y - 0.5}] [x_of [expr {$column + 1}]] [expr {$y + 0.5}]
        rect m6 $x [expr {$y - 0.82}] [x_of [expr {$column + 1}]] [expr {$y + 0.82}]
    }
    if {$row < 9 && ($column == 0 || $column == 9)} {
        rect m5 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [y_of [expr {$row + 1}]]
        rect m6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [y_of [expr {$row + 1}]]
    }
}

# Top-to-bottom tie of the ring, kept 2 um clear of the nearest MIM contact
set tie_x [expr {[x_of 0] - $plate - 2.0}]
set tie_y [y_of 0]
rect m5 [expr {$tie_x - 1.0}] [expr {$tie_y - 1.0}] [x_of 0] [expr {$tie_y + 1.0}]
rect m6 [expr {$tie_x - 1.0}] [expr {$tie_y - 1.0}] [x_of 0] [expr {$tie_y + 1.0}]
rect via5 [expr {$tie_x - 0.63}] [expr {$tie_y - 0.63}] [expr {$tie_x + 0.63}] [expr {$tie_y + 0.63}]

# Ports in the schematic's order
pin top m7 [expr {[x_of 1] - 1.5}] $top_bus [expr {[x_of 1]}] [expr {$top_bus + 3.0}] 1
set index 2
foreach net $nets {
    set half [expr {$bus_width / 2.0}]
    if {$bus_east($net) < $bus_west($net)} continue
    pin $net m3 $bus_west($net) [expr {$bus_y($net) - $half}] [expr {$bus_west($net) + 1.0}] [expr {$bus_y($net) + $half}] $index
    incr index
}
pin vss m5 [expr {$tie_x - 1.0}] [expr {$tie_y - 1.0}] [expr {$tie_x}] [expr {$tie_y + 1.0}] $index

select top cell
save cdac
gds write cdac.gds
quit -noprompt
