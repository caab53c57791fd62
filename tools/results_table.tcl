# writes the README's results tables, in markdown, from the run folder of a
# whole signoff run: tclsh tools/results_table.tcl build/signoff/tinstart

set corners {tt_1p20V_27C ss_1p08V_m40C ff_1p32V_85C}

# other figures that the design review asks to see at every corner
set reported {
    wakeup.tail_ma wakeup.amp_final_mv wakeup.freq_ghz wakeup.seed_floor_uv
    band.tail_code0_ma band.tail_code7_ma band.vds_peak_v band.varactor_vgb_peak_v
    tune.range_code0_mhz tune.range_code7_mhz
    codes.max_step_mhz
    phase_noise.ql phase_noise.noise_factor phase_noise.amp_mv
}

# [[spec]] blocks of the project's configuration files, key = value lines only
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
    foreach log {run.log post.log} {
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

proc value {run figure corner} {
    lassign [split $figure .] bench name
    set folder [file join $run spec $bench $corner]
    if {![file isdirectory $folder]} {
        return {}
    }
    set figures [read_figures $folder]
    if {![dict exists $figures $name]} {
        error "no figure $name in $folder"
    }
    return [format %.4g [dict get $figures $name]]
}

# least and greatest over the mismatch samples
proc spread {run figure corner} {
    lassign [split $figure .] bench name
    set values {}
    foreach folder [glob -nocomplain -directory [file join $run spec $bench] ${corner}_sample_*] {
        set figures [read_figures $folder]
        if {![dict exists $figures $name]} {
            error "no figure $name in $folder"
        }
        lappend values [dict get $figures $name]
    }
    if {[llength $values] == 0} {
        return {}
    }
    format "%.4g to %.4g (%d samples)" [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] [llength $values]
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

proc main {run} {
    if {![file isdirectory [file join $run spec]]} {
        error "no run folder at $run"
    }
    set rows [read_rows {signoff/tinstart.limits.toml signoff/tinstart.toml}]
    puts "| row | limit | [join $::corners { | }] | source |"
    puts "|---|---|[string repeat ---| [llength $::corners]]---|"
    foreach row $rows {
        set cells {}
        foreach corner $::corners {
            if {[dict exists $row samples]} {
                set cell [spread $run [dict get $row figure] $corner]
            } else {
                set cell [value $run [dict get $row figure] $corner]
            }
            lappend cells [expr {$cell eq {} ? "not run" : $cell}]
        }
        set source [expr {[lsearch -exact -not $cells "not run"] < 0 ? "not built" : "schematic"}]
        puts "| [dict get $row name] | [limit $row] | [join $cells { | }] | $source |"
    }

    puts ""
    puts "| figure | [join $::corners { | }] |"
    puts "|---|[string repeat ---| [llength $::corners]]"
    foreach figure $::reported {
        set cells {}
        foreach corner $::corners {
            set cell [value $run $figure $corner]
            lappend cells [expr {$cell eq {} ? "not run" : $cell}]
        }
        puts "| $figure | [join $cells { | }] |"
    }
}

if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "results_table: $message"
    exit 1
}
