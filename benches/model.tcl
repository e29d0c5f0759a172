# model: the corner's parameters from block runs on transistors, then the real-number model
set here [file dirname [file normalize [info script]]]
source [file join $here measure records.tcl]
source [file join $here measure trip_point.tcl]
source [file join $here measure ramp_error.tcl]
source [file join $here measure spectrum.tcl]
source [file join $here measure linearity.tcl]

namespace eval model {
    variable points 4096
    variable cycles 1949
    variable level_dbfs -1.0
    variable ratio_samples 16
    variable array_seed 1
    variable model_seed 1
    variable units 64
    variable unit_ff 38.0
    variable groups {16 8 4 2 1 t}
    variable weights {16 8 4 2 1 1}
    variable offset_samples 16
    variable offset_trials 16
    variable offset_span 2.0m
    variable latch_frame 3
    variable fine_trials {6 7 8 9 10}
    variable charge_points 40
    variable charge_step 0.01
    variable lsb [expr {1.6 / 1024}]
}

proc model::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc model::read_text {path} {
    return [records::read_text $path file]
}

proc model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SPICE number with an optional scale suffix and unit (150f, 1.5p, 2meg, 10kOhm)
proc model::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $text -> mantissa suffix]} {
        error "not a SPICE number: $text"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    foreach {prefix factor} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9
                             p 1e-12 f 1e-15 a 1e-18} {
        if {[string match $prefix* $suffix]} {
            set scale $factor
            break
        }
    }
    return [expr {$mantissa * $scale}]
}

# Figures of an ngspice log: every "name = number" line, the last one of each name
proc model::log_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# First line of a log that shows a failed simulation, or an empty string
proc model::log_failure {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|aborted|timestep too small|interrupted due to error} \
                $line]} {
            return [string trim $line]
        }
    }
    return ""
}

proc model::figure {figures name bench} {
    if {![dict exists $figures $name]} {
        error "the $bench run printed no $name"
    }
    return [dict get $figures $name]
}

# Sample standard deviation
proc model::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs at least two values, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Fine reference with its ratio to the full span moved by shift_pct of 1/32, the span
# scaled about its midpoint
proc model::scaled_reference {vfp vfn vrefp vrefn shift_pct} {
    set middle [expr {($vfp + $vfn) / 2.0}]
    set span [expr {$vfp - $vfn + $shift_pct / 100.0 * ($vrefp - $vrefn) / 32.0}]
    if {$span <= 0.0} {
        error "a shift of $shift_pct % leaves no fine span"
    }
    return [list [expr {$middle + $span / 2.0}] [expr {$middle - $span / 2.0}]]
}

# Header with each model section's mismatch variant and the given seed, as a sampled run has
proc model::mismatch_header {header seed path} {
    set lines {}
    set changed 0
    set seeded 0
    foreach line [split [model::read_text $header] \n] {
        if {[regexp -nocase {^\.lib\s+(\S+)\s+(\S+)\s*$} $line -> library section]} {
            set variant ${section}_mismatch
            if {[regexp -nocase -line "^\\.lib\\s+$variant\\s*\$" [model::read_text $library]]} {
                set line ".lib $library $variant"
                incr changed
            }
        } elseif {[regexp -nocase {^\.option\s+seed\s*=} $line]} {
            set line ".option seed=$seed"
            set seeded 1
        }
        lappend lines $line
    }
    if {$changed == 0} {
        error "no section of $header has a mismatch variant"
    }
    if {!$seeded} {
        lappend lines ".option seed=$seed"
    }
    model::write_text $path [join $lines \n]
    return $path
}

# Writes a deck of the project into its own folder under the run folder, on the given header
# and the cells of the run, with the corner's parameters after the deck's own as signoff sets
# them. Each pair of edits is a text of the deck and its replacement, each found exactly once;
# control lines go in ahead of the deck's last .endc. Returns the folder.
proc model::prepare {name deck header {includes {}} {edits {}} {control {}}} {
    variable root
    variable folder
    set netlist [model::environment SIGNOFF_NETLIST]
    set lines [split [string trimright [model::read_text [file join $root $deck]]] \n]
    set body [lrange $lines 1 end]
    if {[string tolower [string trim [lindex $body end]]] eq ".end"} {
        set body [lrange $body 0 end-1]
    }
    set parameters [lsearch -all -inline -regexp [split [model::read_text $header] \n] \
                        {(?i)^\.param\s}]

    set directory [file join $folder $name]
    file mkdir $directory

    # ngspice lowercases the deck, so a file that the deck names through $ROOT is copied into
    # the run folder and named relative to it, as signoff does for its own decks
    set body [join $body \n]
    foreach {match path} [regexp -all -inline {\$ROOT/([^"\s\]]+)} $body] {
        set local [string tolower [file tail $path]]
        file copy -force [file join $root $path] [file join $directory $local]
        set body [string map [list $match ./$local] $body]
    }
    set body [model::edit_deck $body $edits $deck]
    if {$control ne ""} {
        set body [model::insert_control $body $control $deck]
    }

    set text [lindex $lines 0]\n
    foreach include [list $header $netlist {*}$includes] {
        append text ".include $include\n"
    }
    append text $body\n
    append text [join $parameters \n]\n.end\n

    model::write_text [file join $directory run.sp] $text
    return $directory
}

# Each edit's text must stand in the deck exactly once
proc model::edit_deck {text edits deck} {
    foreach {old new} $edits {
        set count [llength [regexp -all -inline -indices ***=$old $text]]
        if {$count != 1} {
            error "$deck holds \"$old\" $count times, once expected"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

proc model::insert_control {text control deck} {
    set position [string last "\n.endc" [string tolower $text]]
    if {$position < 0} {
        error "$deck has no .endc to put the model's lines before"
    }
    return "[string range $text 0 $position]$control\n[string range $text [expr {$position + 1}] end]"
}

# Figures of a run that went through ngspice, or an error naming its log
proc model::finish {name directory {message ""}} {
    set log [file join $directory run.log]
    if {![file readable $log]} {
        error "ngspice wrote no log for $name: $message"
    }
    set text [model::read_text $log]
    set failure [model::log_failure $text]
    if {$failure eq "" && $message ne ""} {
        set failure [string trim $message]
    }
    if {$failure ne ""} {
        error "the $name simulation failed ($failure), see $log"
    }
    return [model::log_figures $text]
}

proc model::simulate {name deck header {includes {}} {edits {}} {control {}}} {
    set directory [model::prepare $name $deck $header $includes $edits $control]
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh \
                           $directory} message]
    if {$status == 0} {
        set message ""
    } elseif {$message eq ""} {
        set message "ngspice stopped"
    }
    return [model::finish $name $directory $message]
}

# Runs prepared folders one after another in a second process, beside the caller's own runs.
# Returns the channel that model::collect waits on.
proc model::start_queue {directories} {
    variable folder
    set script [file join $folder queue.sh]
    set lines [list {trap 'kill $run 2>/dev/null; exit 1' TERM}]
    foreach directory $directories {
        lappend lines "(cd '$directory' && exec ngspice -b run.sp > run.log 2>&1) &" \
            {run=$!} "wait \$run || echo '$directory'"
    }
    model::write_text $script [join $lines \n]\n
    return [open [list | sh $script 2>@1] r]
}

# Ends the queue and its running simulation, when the bench stops before it has collected it
proc model::stop_queue {channel} {
    catch {exec kill -TERM {*}[pid $channel]}
    catch {close $channel}
}

# Waits for the queue; a folder that it names is a run that ngspice stopped
proc model::collect {channel} {
    set stopped [string trim [read $channel]]
    if {[catch {close $channel} message]} {
        error "the queue of background runs failed: $message"
    }
    return $stopped
}

# Capacitances of both arrays in F, keyed as the model's parameters
proc model::array_parameters {figures bench} {
    variable groups
    variable weights
    variable units
    variable unit_ff
    set result [dict create]
    foreach side {p n} {
        set total 0.0
        foreach kind {c f} {
            foreach group $groups {
                set value [model::figure $figures $kind$side${group}_ff $bench]
                dict set result $kind$side$group [expr {1e-15 * $value}]
                set total [expr {$total + $value}]
            }
        }
        set unit [expr {$total / $units}]
        if {abs($unit / $unit_ff - 1.0) > 0.2} {
            error "the $side array holds [format %.1f $total] fF, not $units units of about $unit_ff fF"
        }
        foreach kind {c f} {
            foreach group $groups weight $weights {
                set value [expr {1e15 * [dict get $result $kind$side$group]}]
                if {abs($value / ($weight * $unit) - 1.0) > 0.03} {
                    error "group $kind$side$group is [format %.2f $value] fF, not $weight units"
                }
            }
        }
        set value [model::figure $figures bc${side}t_ff $bench]
        if {$value <= 0.0} {
            error "the $side coarse termination has no bottom-plate capacitance ($value fF)"
        }
        dict set result bc${side}t [expr {1e-15 * $value}]
        set top [model::figure $figures ctop_${side}_ff $bench]
        if {$top <= 0.0} {
            error "the $side top plate has no capacitance to ground ($top fF)"
        }
        dict set result array_top_$side [expr {1e-15 * $top}]
        dict set result unit_$side [expr {1e-15 * $unit}]
    }
    return $result
}

# The model's array parameters, with the capacitance that the top plates see beyond the array
proc model::array_keys {capacitances extra_p extra_n} {
    variable groups
    set result [dict create]
    foreach side {p n} extra [list $extra_p $extra_n] {
        foreach kind {c f} {
            foreach group $groups {
                dict set result $kind$side$group [dict get $capacitances $kind$side$group]
            }
        }
        dict set result bc${side}t [dict get $capacitances bc${side}t]
        dict set result ctop_$side [expr {[dict get $capacitances array_top_$side] + $extra}]
    }
    return $result
}

# Top-plate wiring estimate of the converter top, in F
proc model::wiring_estimate {side} {
    variable root
    set path [file join $root spice hingeref_sar.spice]
    foreach line [split [model::read_text $path] \n] {
        if {[regexp -nocase "^ctop_$side\\s+top_$side\\s+\\S+\\s+(\\S+)" $line -> value]} {
            return [model::spice_number $value]
        }
    }
    error "no ctop_$side in $path"
}

# Span errors of the fine trials, keyed as the model's parameters
proc model::span_errors {figures bench} {
    variable fine_trials
    set result [dict create]
    foreach trial $fine_trials {
        set value [model::figure $figures span_error_$trial $bench]
        if {abs($value) >= 0.5} {
            error "span_error_$trial of the $bench run is $value, not a small relative error"
        }
        dict set result span_error_$trial $value
    }
    return $result
}

# Comparator charge beyond its small-signal slope, keyed as the model's parameters in C. Each
# point must stay within three times the linear charge at its level, which a charge in the
# wrong unit or a drifting integral would not.
proc model::input_charges {figures bench} {
    variable charge_points
    variable charge_step
    set slope [model::figure $figures input_slope_ff $bench]
    if {$slope <= 0.0} {
        error "the $bench run gives a small-signal slope of $slope fF"
    }
    set result [dict create]
    for {set k 1} {$k <= $charge_points} {incr k} {
        set value [model::figure $figures input_charge_$k $bench]
        set limit [expr {3.0 * $slope * $k * $charge_step}]
        if {abs($value) > $limit} {
            error "input_charge_$k of the $bench run is $value fC, more than three times\
                   the linear [format %.3g [expr {$limit / 3.0}]] fC"
        }
        dict set result input_charge_$k [expr {1e-15 * $value}]
    }
    return $result
}

# Offsets in V with the spread of the sampled trip points about the nominal one:
# {sigma high low}, high and low being the nominal offset plus and minus three sigma
proc model::offset_bounds {nominal sampled} {
    set sigma [model::sigma $sampled]
    return [list $sigma [expr {$nominal + 3.0 * $sigma}] [expr {$nominal - 3.0 * $sigma}]]
}

# Lines of "trial difference_v" from the transistors or "trial difference_v attenuation" from
# the model; returns the last complete frame of ten trials numbered 1 to 10
proc model::read_latches {path what fields} {
    set records [records::load $path $what $fields]
    set frame {}
    foreach record $records {
        lassign $record number line
        set trial [lindex $line 0]
        set values [lrange $line 1 end]
        if {![string is integer -strict $trial]} {
            error "line $number of $path does not parse: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "line $number of $path does not parse: $line"
            }
        }
        if {$trial == 1} {
            set frame {}
        } elseif {$trial != [llength $frame] + 1} {
            error "line $number of $path gives trial $trial after [llength $frame] trials"
        }
        lappend frame $values
    }
    if {[llength $frame] != 10} {
        error "$path ends with [llength $frame] trials, not a frame of 10"
    }
    return $frame
}

# Coarse-trial and fine-trial attenuations of a model frame; each must hold over its trials
proc model::attenuations {frame} {
    set coarse [lindex $frame 0 1]
    set fine [lindex $frame 5 1]
    foreach values $frame trial {1 2 3 4 5 6 7 8 9 10} {
        set expected [expr {$trial <= 5 ? $coarse : $fine}]
        set gain [lindex $values 1]
        if {$gain eq "" || $gain <= 0.0 || abs($gain / $expected - 1.0) > 1e-9} {
            error "the model's attenuation in trial $trial is $gain, not $expected"
        }
    }
    return [list $coarse $fine]
}

# Step at a coarse boundary from an offset at the top plates, in LSB: the coarse trials refer
# it to the input through their attenuation and the fine trials through theirs
proc model::boundary_step {offset coarse fine} {
    variable lsb
    if {$coarse <= 0.0 || $fine <= 0.0} {
        error "attenuations must be positive, got $coarse and $fine"
    }
    return [expr {abs($offset * (1.0 / $coarse - 1.0 / $fine)) / $lsb}]
}

# Largest difference between the transistors' top-plate difference and the model's at the
# ten latch instants of one frame, referred to the input, in LSB: {difference trial}
proc model::top_difference {transistors model} {
    variable lsb
    if {[llength $transistors] != 10 || [llength $model] != 10} {
        error "top-plate differences need ten trials from each side"
    }
    set worst -1.0
    set worst_trial 0
    set trial 1
    foreach measured $transistors modelled $model {
        lassign $modelled difference gain
        if {$gain eq "" || $gain <= 0.0} {
            error "the model gives no attenuation in trial $trial"
        }
        set error [expr {abs(([lindex $measured 0] - $difference) / $gain) / $lsb}]
        if {$error > $worst} {
            set worst $error
            set worst_trial $trial
        }
        incr trial
    }
    return [list $worst $worst_trial]
}

proc model::write_parameters {path parameters} {
    set text ""
    dict for {name value} $parameters {
        if {[string is integer -strict $value]} {
            append text "$name $value\n"
        } else {
            append text "$name [format %.9e $value]\n"
        }
    }
    model::write_text $path $text
}

# Runs the compiled model; the mode is a list of plusargs
proc model::run_model {name parameters mode} {
    variable root
    variable folder
    set params [file join $folder $name.params]
    model::write_parameters $params $parameters
    set log [file join $folder $name.log]
    set vvp [file join $root build model model.vvp]
    if {[catch {exec vvp -n $vvp +params=$params {*}$mode > $log 2>@1}]} {
        set reason [lsearch -inline -regexp [split [model::read_text $log] \n] {Error}]
        error "the model failed in the $name run ([string trim $reason]), see $log"
    }
}

# Runs of the compiled model side by side, given as name, parameters and mode in turn
proc model::run_models {runs} {
    variable root
    variable folder
    set vvp [file join $root build model model.vvp]
    set started {}
    foreach {name parameters mode} $runs {
        set params [file join $folder $name.params]
        model::write_parameters $params $parameters
        set log [file join $folder $name.log]
        lappend started $name $log [open [list | vvp -n $vvp +params=$params {*}$mode \
                                              > $log 2>@1] w]
    }
    set failures {}
    foreach {name log channel} $started {
        if {[catch {close $channel}]} {
            set reason [lsearch -inline -regexp [split [model::read_text $log] \n] {Error}]
            lappend failures "the model failed in the $name run ([string trim $reason]), see $log"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
}

proc model::main {} {
    variable root
    variable folder
    variable points
    variable cycles
    variable level_dbfs
    variable ratio_samples
    variable array_seed
    variable model_seed
    variable offset_samples
    variable offset_trials
    variable offset_span
    variable latch_frame

    set root [pwd]
    set folder [model::environment SIGNOFF_DIR]
    set header [model::environment SIGNOFF_HEADER]
    set temperature [model::environment SIGNOFF_TEMP]
    set standard_cells [file join [model::environment PDK_ROOT] ihp-sg13g2 libs.ref \
                            sg13g2_stdcell spice sg13g2_stdcell.spice]
    foreach path [list build/model/model.vvp build/logic/sar_logic_started.vvp $standard_cells] {
        if {![file readable $path]} {
            error "$path is missing (make all builds the project's part)"
        }
    }

    set start [clock seconds]

    # The offset bench with a third of its trials over a shorter ramp, nominal and on the
    # sampled headers, the sampling bench and fine_settle, queued beside the runs below
    set shortened [list {.param trials=48} ".param trials=$offset_trials" \
                        {while trial < 48} "while trial < $offset_trials" \
                        {.param span=3.2m} ".param span=$offset_span"]
    set queued [list [model::prepare comparator_offset benches/comparator_offset.sp $header {} \
                          $shortened]]
    for {set seed 1} {$seed <= $offset_samples} {incr seed} {
        set sampled [model::mismatch_header $header $seed \
                         [file join $folder header_seed$seed.spice]]
        lappend queued [model::prepare offset_seed$seed benches/comparator_offset.sp $sampled {} \
                            $shortened]
    }
    lappend queued [model::prepare comparator_charge benches/comparator_charge.sp $header]
    lappend queued [model::prepare sampling benches/sampling.sp $header [list $standard_cells]]
    lappend queued [model::prepare fine_settle benches/fine_settle.sp $header \
                        [list $standard_cells]]
    set queue [model::start_queue $queued]
    if {[catch {model::after_queue $queue $queued $header $temperature $standard_cells $start} \
             message options]} {
        model::stop_queue $queue
        return -options $options $message
    }
}

# Everything after the queue has started; the queue is collected once the ramp is done
proc model::after_queue {queue queued header temperature standard_cells start} {
    variable root
    variable folder
    variable points
    variable cycles
    variable level_dbfs
    variable ratio_samples
    variable array_seed
    variable model_seed
    variable latch_frame

    # Scaled reference, nominal and over the mismatch seeds
    set figures [model::simulate ratio benches/ratio.sp $header {} \
                     {{save vrefp vrefn vfp vfn } {save vrefp vrefn vfp vfn vfm }} \
                     {echo "vfm_v = $&v(vfm)"}]
    foreach name {vrefp vrefn vfp vfn vfm vcm} {
        set reference($name) [model::figure $figures ${name}_v ratio]
    }
    set ratio_error [model::figure $figures error_pct ratio]
    set errors {}
    for {set seed 1} {$seed <= $ratio_samples} {incr seed} {
        set figures [model::simulate ratio_seed$seed benches/ratio.sp \
                         [file join $folder header_seed$seed.spice]]
        lappend errors [model::figure $figures error_pct ratio_seed$seed]
    }
    set ratio_sigma [model::sigma $errors]

    # Arrays, nominal for the agreement and one mismatch draw for the record
    set nominal [model::array_parameters \
                     [model::simulate array benches/model_array.sp $header] array]
    set sampled [model::mismatch_header $header $array_seed \
                     [file join $folder array_header_seed$array_seed.spice]]
    set drawn [model::array_parameters \
                   [model::simulate array_drawn benches/model_array.sp $sampled] array_drawn]

    # Comparator noise
    set figures [model::simulate comparator_noise benches/comparator_noise.sp $header]
    set noise [expr {1e-6 * [model::figure $figures input_uv comparator_noise]}]
    set input_capacitance [expr {1e-15 * [model::figure $figures input_ff comparator_noise]}]

    set blocks [clock seconds]

    # Whole converter on transistors, with the top-plate difference at the ten latch instants
    # of one frame: the clock's falling edges after that frame's sample falls
    set control [join [list \
        "let model_difference = v(xdut.top_p) - v(xdut.top_n)" \
        "meas tran model_sampled when v(xdut.sample)=\$&half fall=[expr {$latch_frame + 1}]" \
        {echo "* trial difference_v" > latch_difference.txt} \
        "foreach model_trial 1 2 3 4 5 6 7 8 9 10" \
        "  meas tran model_latch\$model_trial when v(clk)=\$&half fall=\$model_trial td=\$&model_sampled" \
        "  let model_at = model_latch\$model_trial" \
        "  meas tran model_top\$model_trial find model_difference at=\$&model_at" \
        "  let model_value = model_top\$model_trial" \
        {  echo "$model_trial $&model_value" >> latch_difference.txt} \
        "end"] \n]
    model::simulate ramp benches/ramp.sp $header [list $standard_cells] \
        [list .control ".save v(xdut.top_p) v(xdut.top_n) v(clk)\n.control"] $control
    set samples [ramp::read_samples [file join $folder ramp ramp_samples.txt]]
    set measured [model::read_latches [file join $folder ramp latch_difference.txt] \
                      "latch differences" {trial difference}]
    set transistors [clock seconds]

    # Queued runs
    set stopped [model::collect $queue]
    set offsets {}
    foreach directory $queued {
        set name [file tail $directory]
        set message [expr {$directory in $stopped ? "ngspice stopped" : ""}]
        set queued_figures($name) [model::finish $name $directory $message]
        if {$name in {sampling comparator_charge fine_settle}} {
            continue
        }
        set point [expr {1e-3 * [trip::point \
                                     [trip::read_trials [file join $directory offset_trials.txt]]]}]
        if {$name eq "comparator_offset"} {
            set offset $point
        } else {
            lappend offsets $point
        }
    }
    lassign [model::offset_bounds $offset $offsets] offset_sigma offset_high offset_low
    set span_errors [model::span_errors $queued_figures(fine_settle) fine_settle]
    set residue [model::figure $queued_figures(fine_settle) residue_lsb fine_settle]
    set fine_shift [model::figure $queued_figures(sampling) fine_shift_lsb sampling]
    set sampled_coarse_gain [model::figure $queued_figures(sampling) attenuation sampling]
    set sampled_fine_gain [model::figure $queued_figures(sampling) fine_attenuation sampling]
    set input_charges [model::input_charges $queued_figures(comparator_charge) comparator_charge]
    set input_slope [model::figure $queued_figures(comparator_charge) input_slope_ff \
                         comparator_charge]

    # Parameters shared by every model run. The model decides 1 when top_p - top_n is above
    # offset_v, and the offset bench's trip point is that same top-plate difference.
    set common [dict merge [dict create \
        vrefp $reference(vrefp) vrefn $reference(vrefn) vfm $reference(vfm) \
        vcm $reference(vcm) temp $temperature fine_shift_lsb $fine_shift seed $model_seed] \
        $span_errors $input_charges]
    foreach side {p n} {
        set extra($side) [expr {[model::wiring_estimate $side] + $input_capacitance}]
    }
    set nominal_array [model::array_keys $nominal $extra(p) $extra(n)]
    set drawn_array [model::array_keys $drawn $extra(p) $extra(n)]
    set ideal_fine [dict create vfp $reference(vfp) vfn $reference(vfn)]

    # Agreement: the ramp's sampled inputs, nominal array, ratio and offset
    set inputs [file join $folder agreement_inputs.txt]
    model::write_text $inputs [join [lmap sample $samples {lindex $sample 1}] \n]\n
    set parameters [dict merge $common $nominal_array $ideal_fine \
                        [dict create offset_v $offset noise_v $noise ktc 1]]
    set codes [file join $folder agreement_codes.txt]
    model::run_model agreement $parameters [list +inputs=$inputs +codes=$codes]
    set conversions [linearity::read_conversions $codes]
    if {[llength $conversions] != [llength $samples]} {
        error "the model gave [llength $conversions] codes for [llength $samples] ramp inputs"
    }
    set difference [linearity::code_difference \
                        [lmap sample $samples {lindex $sample 2}] \
                        [lmap conversion $conversions {lindex $conversion 1}]]

    # Top plates of the same frame, without noise and kT/C, which the transistors lack
    set frame_input [lindex [lsearch -index 0 -inline -integer $samples $latch_frame] 1]
    if {$frame_input eq ""} {
        error "the ramp scored no frame $latch_frame"
    }
    set inputs [file join $folder latch_inputs.txt]
    model::write_text $inputs $frame_input\n
    set parameters [dict merge $common $nominal_array $ideal_fine \
                        [dict create offset_v $offset noise_v 0 ktc 0]]
    set latches [file join $folder latch_model.txt]
    model::run_model latches $parameters [list +inputs=$inputs \
        +codes=[file join $folder latch_codes.txt] +latches=$latches]
    set modelled [model::read_latches $latches "model latches" {trial difference attenuation}]
    lassign [model::top_difference $measured $modelled] top_difference top_trial

    # Record: the drawn array with the ratio and the offset at either 3-sigma bound
    set amplitude [expr {0.8 * 10 ** ($level_dbfs / 20.0)}]
    set pi [expr {acos(-1.0)}]
    set sine {}
    for {set n 0} {$n < $points} {incr n} {
        set phase [expr {2.0 * $pi * $cycles * $n / $points}]
        lappend sine [format %.12e [expr {$amplitude * sin($phase)}]]
    }
    set inputs [file join $folder sine_inputs.txt]
    model::write_text $inputs [join $sine \n]\n
    set edge_runs {}
    set sine_results {}
    foreach ratio_bound {high low} ratio_sign {1 -1} {
        lassign [model::scaled_reference $reference(vfp) $reference(vfn) $reference(vrefp) \
                     $reference(vrefn) [expr {$ratio_sign * 3.0 * $ratio_sigma}]] vfp vfn
        set runs {}
        foreach offset_bound {high low} offset_value [list $offset_high $offset_low] {
            set case ${ratio_bound}_$offset_bound
            set record($case) [dict merge $common $drawn_array \
                                   [dict create vfp $vfp vfn $vfn offset_v $offset_value]]
            set parameters [dict merge $record($case) [dict create noise_v $noise ktc 1]]
            lappend runs sine_$case $parameters \
                [list +inputs=$inputs +codes=[file join $folder sine_${case}_codes.txt]]
        }
        model::run_models $runs
        foreach offset_bound {high low} {
            set case ${ratio_bound}_$offset_bound
            set conversions [linearity::read_conversions \
                                 [file join $folder sine_${case}_codes.txt]]
            if {[llength $conversions] != $points} {
                error "the model gave [llength $conversions] codes for $points sine samples"
            }
            set spectrum($case) [spectrum::analyse \
                                     [lmap conversion $conversions {lindex $conversion 1}] $cycles]
            lappend sine_results [list $case [dict get $spectrum($case) sndr_db]]
        }
    }
    set cases [lmap result $sine_results {lindex $result 0}]
    set worst [lindex [spectrum::lowest $sine_results] 0]
    set sfdr_case [lindex [spectrum::lowest [lmap case $cases {
        list $case [dict get $spectrum($case) sfdr_db]
    }]] 0]

    # Spectrum of the lowest-SNDR case in dBFS, a full-scale sine being 512 LSB peak
    set lines {}
    set bin 0
    foreach power [dict get $spectrum($worst) bins] {
        set frequency [expr {4e6 * $bin / $points}]
        lappend lines "$bin $frequency [format %.3f [expr {10.0 * log10(max($power, 1e-30)
                                                                  / (512.0 ** 2 / 2.0))}]]"
        incr bin
    }
    model::write_text [file join $folder spectrum.txt] \
        "* bin frequency_hz power_dbfs\n[join $lines \n]\n"

    # Code edges without noise at both offset bounds with the ratio bound of the lower SNDR;
    # the larger |DNL| is the record
    set ratio_bound [lindex [split $worst _] 0]
    set dnl_results {}
    set runs {}
    foreach offset_bound {high low} {
        set case ${ratio_bound}_$offset_bound
        set parameters [dict merge $record($case) [dict create noise_v 0 ktc 0]]
        lappend runs edges_$case $parameters [list +edges=[file join $folder edges_$case.txt]]
    }
    model::run_models $runs
    foreach offset_bound {high low} {
        set case ${ratio_bound}_$offset_bound
        set edges [file join $folder edges_$case.txt]
        set linearity($case) [linearity::from_edges [linearity::read_edges $edges]]
        lassign [linearity::largest [dict get $linearity($case) dnl]] dnl
        lappend dnl_results [list $case [expr {-abs($dnl)}]]
    }
    set dnl_case [lindex [spectrum::lowest $dnl_results] 0]
    lassign [linearity::largest [dict get $linearity($dnl_case) dnl]] dnl dnl_index
    lassign [linearity::largest [dict get $linearity($dnl_case) inl]] inl inl_index
    set lines {}
    set code 1
    foreach value_inl [dict get $linearity($dnl_case) inl] {
        set value_dnl [lindex [dict get $linearity($dnl_case) dnl] [expr {$code - 1}]]
        if {$value_dnl eq ""} {
            lappend lines "$code [format %.4f $value_inl]"
        } else {
            lappend lines "$code [format %.4f $value_inl] [format %.4f $value_dnl]"
        }
        incr code
    }
    model::write_text [file join $folder linearity.txt] \
        "* code inl_lsb dnl_lsb\n[join $lines \n]\n"

    # Attenuations of the record's array, and the step that the offset at its larger bound
    # leaves at a coarse boundary
    set inputs [file join $folder gain_inputs.txt]
    model::write_text $inputs "0\n"
    set gains [file join $folder gain_latches.txt]
    model::run_model gains [dict merge $record($dnl_case) [dict create noise_v 0 ktc 0]] \
        [list +inputs=$inputs +codes=[file join $folder gain_codes.txt] +latches=$gains]
    lassign [model::attenuations [model::read_latches $gains "model latches" \
                                      {trial difference attenuation}]] coarse_gain fine_gain
    set offset_bound [expr {max(abs($offset_high), abs($offset_low))}]
    set step [model::boundary_step $offset_bound $coarse_gain $fine_gain]
    set sampled_step [model::boundary_step $offset_bound $sampled_coarse_gain $sampled_fine_gain]

    set end [clock seconds]
    puts "Block runs took [expr {$blocks - $start}] s, the ramp [expr {$transistors - $blocks}] s\
          and the model [expr {$end - $transistors}] s."
    puts "Figures from the real-number model, on parameters from transistor runs of this corner"
    puts "sndr_db = [format %.2f [dict get $spectrum($worst) sndr_db]]"
    foreach case $cases {
        puts "sndr_${case}_db = [format %.2f [dict get $spectrum($case) sndr_db]]"
    }
    puts "sfdr_db = [format %.2f [dict get $spectrum($sfdr_case) sfdr_db]]"
    puts "dnl_lsb = [format %.3f [expr {abs($dnl)}]]"
    puts "dnl_code = [expr {$dnl_index + 1}]"
    puts "inl_lsb = [format %.3f [expr {abs($inl)}]]"
    puts "inl_code = [expr {$inl_index + 1}]"
    puts "code_difference_lsb = $difference"
    puts "top_difference_lsb = [format %.4f $top_difference]"
    puts "top_difference_trial = $top_trial"
    puts "boundary_step_lsb = [format %.4f $step]"
    puts "coarse_attenuation = [format %.5f $coarse_gain]"
    puts "fine_attenuation = [format %.5f $fine_gain]"
    puts "Figures from the transistors: the sampling bench's attenuations and the step they give"
    puts "sampling_coarse_attenuation = [format %.5f $sampled_coarse_gain]"
    puts "sampling_fine_attenuation = [format %.5f $sampled_fine_gain]"
    puts "sampling_boundary_step_lsb = [format %.4f $sampled_step]"
    puts "ratio_error_pct = [format %.4f $ratio_error]"
    puts "ratio_sigma_pct = [format %.4f $ratio_sigma]"
    puts "offset_uv = [format %.1f [expr {1e6 * $offset}]]"
    puts "offset_sigma_uv = [format %.1f [expr {1e6 * $offset_sigma}]]"
    puts "offset_bound_uv = [format %.1f [expr {1e6 * $offset_bound}]]"
    puts "noise_uv = [format %.1f [expr {1e6 * $noise}]]"
    puts "residue_lsb = [format %.4f $residue]"
    foreach name [dict keys $span_errors] {
        puts "$name = [format %.3e [dict get $span_errors $name]]"
    }
    puts "fine_shift_lsb = [format %.4f $fine_shift]"
    puts "input_slope_ff = [format %.2f $input_slope]"
    set excess [dict get $input_charges input_charge_12]
    puts "input_charge_120mv_fc = [format %.3f [expr {1e15 * $excess}]]"
    puts "unit_ff = [format %.3f [expr {1e15 * [dict get $nominal unit_p]}]]"
    puts "top_ff = [format %.1f [expr {1e15 * ([dict get $nominal array_top_p] + $extra(p))}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts "Error: $message"
        exit 1
    }
}
