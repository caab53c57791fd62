# writes the results tables, in markdown for the README or reStructuredText for
# the datasheet, from the run folders of a whole signoff run:
# tclsh tools/results_table.tcl build/signoff ?markdown|rst?

# configuration, its files, and its corners in column order
set configurations {
    tinstart {signoff/tinstart.limits.toml signoff/tinstart.toml}
        {tt_1p20V_27C ss_1p08V_m40C ff_1p32V_85C}
    tinstart_core {signoff/tinstart_core.limits.toml signoff/tinstart_core.toml}
        {tt_1p20V_27C ss_1p08V_m40C ff_1p32V_85C}
    crossings {signoff/crossings.toml}
        {ss_1p08V_m40C_bcs ff_1p32V_85C_wcs ff_1p32V_m40C}
}

# other figures that the design review asks to see at every corner
set reported {
    wakeup.tail_ma wakeup.amp_final_mv wakeup.freq_ghz wakeup.seed_floor_uv
    band.tail_code0_ma band.tail_code7_ma band.out_amp_code7_mv band.vds_peak_v
    tune.range_code0_mhz tune.range_code7_mhz tune.step_mhz tune.varactor_vgb_peak_v
    codes.max_step_mhz
    phase_noise.ql phase_noise.noise_factor phase_noise.amp_mv
    model.wakeup_ns model.wakeup_transistor_ns model.tail_ma model.share model.tau_rise_ns
    model.delay_ns model.width_ns model.kick model.tau_kick_ns model.tail_fit_rms_pct
    model.decay_per_ns model.growth_per_ns model.growth_low_per_ns model.gain model.gain_power
    model.limit_v model.limit_power model.freq_ghz
}

# [[spec]] blocks of a configuration's files, key = value lines only
proc read_rows {paths} {
    set rows {}
    foreach path $paths {
        set channel [open $path]
        set inside 0
        foreach line [split [read $channel] "\n"] {
            set line [string trim $line]
            if {[string index $line 0] eq "\["} {
                if {$inside} {
                    lappend rows $row
                }
                set inside [expr {$line eq {[[spec]]}}]
                set row [dict create]
            } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                dict set row $key [string trim $value {"}]
            }
        }
        if {$inside} {
            lappend rows $row
        }
        close $channel
    }
    return $rows
}

# last "name = number" of each name in a run's logs
proc read_figures {folder} {
    set figures [dict create]
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file exists $path]} {
            continue
        }
        set channel [open $path]
        foreach line [split [read $channel] "\n"] {
            if {[regexp {^(\w+)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$)} $line -> name value]} {
                dict set figures $name $value
            }
        }
        close $channel
    }
    return $figures
}

# run folders of one bench at one corner: the corner's own, one per mismatch
# sample, or one per case of a row's at key, given as {key values}
proc folders {run bench corner kind {cases {}}} {
    set base [file join $run spec $bench]
    switch $kind {
        plain { return [glob -nocomplain -types d -directory $base $corner] }
        samples { return [glob -nocomplain -types d -directory $base ${corner}_sample_*] }
        at {
            lassign $cases key values
            set found {}
            foreach value $values {
                lappend found {*}[glob -nocomplain -types d -directory $base ${corner}_${key}_$value]
            }
            return $found
        }
    }
}

# the key and values of an at = {key = ["a", "b"]} row
proc cases {row} {
    if {![regexp {^\{\s*(\w+)\s*=\s*\[(.*)\]\s*\}$} [dict get $row at] -> key list]} {
        error "row [dict get $row name]: cannot read its at key \"[dict get $row at]\""
    }
    return [list $key [regexp -all -inline {[^",\s]+} $list]]
}

proc values {run figure corner kind {cases {}}} {
    lassign [split $figure .] bench name
    set values {}
    foreach folder [folders $run $bench $corner $kind $cases] {
        set figures [read_figures $folder]
        if {![dict exists $figures $name]} {
            error "no figure $name in $folder"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# extracted when the bench's netlist holds the core as Magic extracted it
proc source_of {run figure corners} {
    lassign [split $figure .] bench
    if {$bench eq "model"} {
        return model
    }
    set seen {}
    foreach folder [glob -nocomplain -types d -directory [file join $run spec $bench] *] {
        set path [file join $folder cells.spice]
        if {[file exists [file join $folder command.log]]} {
            lappend seen layout
        } elseif {[file exists $path]} {
            set channel [open $path]
            set text [read $channel]
            close $channel
            lappend seen [expr {[string match "*, extracted by Magic*" $text] ? "extracted" : "schematic"}]
        }
    }
    if {[llength $seen] == 0} {
        return [expr {[file isdirectory [file join $run spec $bench]] ? "script" : "not built"}]
    }
    return [lindex [lsort -unique $seen] 0]
}

# a row's values at one corner: every sample or case, none where it does not run
proc row_values {row run corner} {
    set figure [dict get $row figure]
    if {[dict exists $row corners] && [string first \"$corner\" [dict get $row corners]] < 0} {
        return {}
    }
    if {[dict exists $row samples]} {
        return [values $run $figure $corner samples]
    }
    if {[dict exists $row at]} {
        return [values $run $figure $corner at [cases $row]]
    }
    return [values $run $figure $corner plain]
}

proc cell {row run corner} {
    set values [row_values $row $run $corner]
    if {[llength $values] == 0} {
        return "not run"
    }
    if {[dict exists $row samples]} {
        return [format "%.4g to %.4g (%d samples)" [tcl::mathfunc::min {*}$values] \
            [tcl::mathfunc::max {*}$values] [llength $values]]
    }
    # the worst against the row's bound, for a row that runs several cases
    set worst [expr {[dict exists $row max] ? [tcl::mathfunc::max {*}$values] : [tcl::mathfunc::min {*}$values]}]
    return [format %.4g $worst][expr {[llength $values] > 1 ? " (worst of [llength $values])" : ""}]
}

# least distance to a bound over every corner, sample and case; negative when unmet
proc margin {row run corners} {
    set values {}
    foreach corner $corners {
        lappend values {*}[row_values $row $run $corner]
    }
    if {[llength $values] == 0} {
        return ""
    }
    set distances {}
    if {[dict exists $row min]} {
        lappend distances [expr {[tcl::mathfunc::min {*}$values] - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend distances [expr {[dict get $row max] - [tcl::mathfunc::max {*}$values]}]
    }
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    return "[format %.3g [tcl::mathfunc::min {*}$distances]]$unit"
}

proc limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]$unit"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]$unit"
    }
    set text [join $parts ", "]
    if {[dict exists $row corners]} {
        append text ", at [string map {\" "" [ "" ] ""} [dict get $row corners]] only"
    }
    if {[dict exists $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

proc table {name files corners run format} {
    if {![file isdirectory [file join $run spec]]} {
        error "no run folder at $run"
    }
    set header [list "$name row" limit {*}$corners margin source]
    set lines {}
    foreach row [read_rows $files] {
        lappend lines [list [dict get $row name] [limit $row] \
            {*}[lmap corner $corners {cell $row $run $corner}] \
            [margin $row $run $corners] [source_of $run [dict get $row figure] $corners]]
    }
    write_table $format $header $lines
}

proc write_table {format header lines} {
    if {$format eq "rst"} {
        puts ".. list-table::"
        puts "   :header-rows: 1"
        puts ""
        foreach line [list $header {*}$lines] {
            set first "   * -"
            foreach item $line {
                puts "$first [expr {$item eq "" ? "\\" : $item}]"
                set first "     -"
            }
        }
    } else {
        puts "| [join $header { | }] |"
        puts "|[string repeat ---| [llength $header]]"
        foreach line $lines {
            puts "| [join $line { | }] |"
        }
    }
    puts ""
}

proc main {root {format markdown}} {
    if {$format ni {markdown rst}} {
        error "format is markdown or rst, not $format"
    }
    foreach {name files corners} $::configurations {
        table $name $files $corners [file join $root $name] $format
    }
    set run [file join $root tinstart]
    set corners [lindex $::configurations 2]
    set lines {}
    foreach figure $::reported {
        lappend lines [list $figure {*}[lmap corner $corners {
            set values [values $run $figure $corner plain]
            expr {[llength $values] ? [format %.4g [lindex $values 0]] : "not run"}
        }]]
    }
    write_table $format [list figure {*}$corners] $lines
}

if {[catch {main {*}$argv} message]} {
    puts stderr "results_table: $message"
    exit 1
}
