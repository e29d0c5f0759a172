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

# Runs a deck of the project in its own folder under the run folder, on the given header and
# the cells of the run, with the corner's parameters after the deck's own as signoff sets them.
# Returns the printed figures.
proc model::simulate {name deck header {includes {}}} {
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

    set text [lindex $lines 0]\n
    foreach include [list $header $netlist {*}$includes] {
        append text ".include $include\n"
    }
    append text $body\n
    append text [join $parameters \n]\n.end\n

    model::write_text [file join $directory run.sp] $text
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh \
                           $directory} message]
    set log [file join $directory run.log]
    if {![file readable $log]} {
        error "ngspice wrote no log for $name: $message"
    }
    set text [model::read_text $log]
    set failure [model::log_failure $text]
    if {$status != 0 || $failure ne ""} {
        if {$failure eq ""} {
            set failure [string trim $message]
        }
        error "the $name simulation failed ($failure), see $log"
    }
    return [model::log_figures $text]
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
        foreach group $groups {
            set value [model::figure $figures bf$side${group}_ff $bench]
            if {$value <= 0.0} {
                error "fine group $side$group has no bottom-plate capacitance ($value fF)"
            }
            dict set result bf$side$group [expr {1e-15 * $value}]
        }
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
        foreach kind {c f bf} {
            foreach group $groups {
                dict set result $kind$side$group [dict get $capacitances $kind$side$group]
            }
        }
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

proc model::main {} {
    variable root
    variable folder
    variable points
    variable cycles
    variable level_dbfs
    variable ratio_samples
    variable array_seed
    variable model_seed

    set root [pwd]
    set folder [model::environment SIGNOFF_DIR]
    set header [model::environment SIGNOFF_HEADER]
    set temperature [model::environment SIGNOFF_TEMP]
    set standard_cells [file join [model::environment PDK_ROOT] ihp-sg13g2 libs.ref \
                            sg13g2_stdcell spice sg13g2_stdcell.spice]
    foreach path [list build/model/model.vvp build/logic/sar_logic.vvp $standard_cells] {
        if {![file readable $path]} {
            error "$path is missing (make all builds the project's part)"
        }
    }

    set start [clock seconds]

    # Scaled reference, nominal and over the mismatch seeds
    set figures [model::simulate ratio benches/ratio.sp $header]
    foreach name {vrefp vrefn vfp vfn vcm} {
        set reference($name) [model::figure $figures ${name}_v ratio]
    }
    set ratio_error [model::figure $figures error_pct ratio]
    set errors {}
    for {set seed 1} {$seed <= $ratio_samples} {incr seed} {
        set sampled [model::mismatch_header $header $seed \
                         [file join $folder header_seed$seed.spice]]
        set figures [model::simulate ratio_seed$seed benches/ratio.sp $sampled]
        lappend errors [model::figure $figures error_pct ratio_seed$seed]
    }
    set ratio_sigma [model::sigma $errors]

    # Arrays, nominal for the agreement and one mismatch draw for the linearity
    set nominal [model::array_parameters \
                     [model::simulate array benches/model_array.sp $header] array]
    set sampled [model::mismatch_header $header $array_seed \
                     [file join $folder header_seed$array_seed.spice]]
    set drawn [model::array_parameters \
                   [model::simulate array_drawn benches/model_array.sp $sampled] array_drawn]

    # Comparator
    model::simulate comparator_offset benches/comparator_offset.sp $header
    set trials [trip::read_trials [file join $folder comparator_offset offset_trials.txt]]
    set offset [expr {1e-3 * [trip::point $trials]}]
    set figures [model::simulate comparator_noise benches/comparator_noise.sp $header]
    set noise [expr {1e-6 * [model::figure $figures input_uv comparator_noise]}]
    set input_capacitance [expr {1e-15 * [model::figure $figures input_ff comparator_noise]}]

    # Scaled reference after a coarse step
    set figures [model::simulate fine_settle benches/fine_settle.sp $header \
                     [list $standard_cells]]
    set residue [model::figure $figures residue_lsb fine_settle]

    set blocks [clock seconds]

    # Whole converter on transistors
    model::simulate ramp benches/ramp.sp $header [list $standard_cells]
    set samples [ramp::read_samples [file join $folder ramp ramp_samples.txt]]
    set transistors [clock seconds]

    # Parameters shared by every model run. The model decides 1 when top_p - top_n is above
    # offset_v, and the offset bench's trip point is that same top-plate difference.
    set common [dict create \
        vrefp $reference(vrefp) vrefn $reference(vrefn) vcm $reference(vcm) \
        temp $temperature offset_v $offset residue_lsb $residue seed $model_seed]
    foreach side {p n} {
        set extra($side) [expr {[model::wiring_estimate $side] + $input_capacitance}]
    }
    set nominal_array [model::array_keys $nominal $extra(p) $extra(n)]
    set drawn_array [model::array_keys $drawn $extra(p) $extra(n)]

    # Agreement: the ramp's sampled inputs, nominal array and ratio
    set inputs [file join $folder agreement_inputs.txt]
    model::write_text $inputs [join [lmap sample $samples {lindex $sample 1}] \n]\n
    set parameters [dict merge $common $nominal_array [dict create \
        vfp $reference(vfp) vfn $reference(vfn) noise_v $noise ktc 1]]
    set codes [file join $folder agreement_codes.txt]
    model::run_model agreement $parameters [list +inputs=$inputs +codes=$codes]
    set conversions [linearity::read_conversions $codes]
    if {[llength $conversions] != [llength $samples]} {
        error "the model gave [llength $conversions] codes for [llength $samples] ramp inputs"
    }
    set difference [linearity::code_difference \
                        [lmap sample $samples {lindex $sample 2}] \
                        [lmap conversion $conversions {lindex $conversion 1}]]

    # Sine on the drawn array with the ratio at either 3-sigma bound
    set amplitude [expr {0.8 * 10 ** ($level_dbfs / 20.0)}]
    set pi [expr {acos(-1.0)}]
    set sine {}
    for {set n 0} {$n < $points} {incr n} {
        set phase [expr {2.0 * $pi * $cycles * $n / $points}]
        lappend sine [format %.12e [expr {$amplitude * sin($phase)}]]
    }
    set inputs [file join $folder sine_inputs.txt]
    model::write_text $inputs [join $sine \n]\n
    set results {}
    foreach bound {high low} sign {1 -1} {
        lassign [model::scaled_reference $reference(vfp) $reference(vfn) $reference(vrefp) \
                     $reference(vrefn) [expr {$sign * 3.0 * $ratio_sigma}]] vfp vfn
        set fine($bound) [dict create vfp $vfp vfn $vfn]
        set parameters [dict merge $common $drawn_array $fine($bound) \
                            [dict create noise_v $noise ktc 1]]
        set codes [file join $folder sine_${bound}_codes.txt]
        model::run_model sine_$bound $parameters [list +inputs=$inputs +codes=$codes]
        set conversions [linearity::read_conversions $codes]
        if {[llength $conversions] != $points} {
            error "the model gave [llength $conversions] codes for $points sine samples"
        }
        set spectrum($bound) [spectrum::analyse \
                                  [lmap conversion $conversions {lindex $conversion 1}] $cycles]
        lappend results [list $bound [dict get $spectrum($bound) sndr_db]]
    }
    set worst [lindex [spectrum::lowest $results] 0]
    set sfdr [lindex [spectrum::lowest [lmap bound {high low} {
        list $bound [dict get $spectrum($bound) sfdr_db]
    }]] 1]

    # Spectrum of the worse bound in dBFS, a full-scale sine being 512 LSB peak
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

    # Code edges at the bound that lowers SNDR, without noise
    set parameters [dict merge $common $drawn_array $fine($worst) \
                        [dict create noise_v 0 ktc 0]]
    set edges [file join $folder edges.txt]
    model::run_model edges $parameters [list +edges=$edges]
    set linearity [linearity::from_edges [linearity::read_edges $edges]]
    lassign [linearity::largest [dict get $linearity dnl]] dnl dnl_index
    lassign [linearity::largest [dict get $linearity inl]] inl inl_index
    set lines {}
    set code 1
    foreach value_inl [dict get $linearity inl] {
        set value_dnl [lindex [dict get $linearity dnl] [expr {$code - 1}]]
        if {$value_dnl eq ""} {
            lappend lines "$code [format %.4f $value_inl]"
        } else {
            lappend lines "$code [format %.4f $value_inl] [format %.4f $value_dnl]"
        }
        incr code
    }
    model::write_text [file join $folder linearity.txt] \
        "* code inl_lsb dnl_lsb\n[join $lines \n]\n"

    set end [clock seconds]
    puts "Block runs took [expr {$blocks - $start}] s, the ramp [expr {$transistors - $blocks}] s\
          and the model [expr {$end - $transistors}] s."
    puts "Figures from the real-number model, on parameters from transistor runs of this corner"
    puts "sndr_db = [format %.2f [dict get $spectrum($worst) sndr_db]]"
    puts "sndr_high_db = [format %.2f [dict get $spectrum(high) sndr_db]]"
    puts "sndr_low_db = [format %.2f [dict get $spectrum(low) sndr_db]]"
    puts "sfdr_db = [format %.2f $sfdr]"
    puts "dnl_lsb = [format %.3f [expr {abs($dnl)}]]"
    puts "dnl_code = [expr {$dnl_index + 1}]"
    puts "inl_lsb = [format %.3f [expr {abs($inl)}]]"
    puts "inl_code = [expr {$inl_index + 1}]"
    puts "code_difference_lsb = $difference"
    puts "ratio_error_pct = [format %.4f $ratio_error]"
    puts "ratio_sigma_pct = [format %.4f $ratio_sigma]"
    puts "offset_uv = [format %.1f [expr {1e6 * $offset}]]"
    puts "noise_uv = [format %.1f [expr {1e6 * $noise}]]"
    puts "residue_lsb = [format %.4f $residue]"
    puts "unit_ff = [format %.3f [expr {1e15 * [dict get $nominal unit_p]}]]"
    puts "top_ff = [format %.1f [expr {1e15 * ([dict get $nominal array_top_p] + $extra(p))}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts "Error: $message"
        exit 1
    }
}
