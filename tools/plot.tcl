# doc/plots/*.png are generated files, written by make plots
set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root doc plots]
set width 640
set height 400

proc need {path {from {}}} {
    if {![file exists $path]} {
        set message "missing input $path"
        if {$from ne {}} {
            append message " (made by $from)"
        }
        error $message
    }
    return $path
}

proc read_lines {path} {
    set channel [open [need $path]]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    return $lines
}

# gnuplot

proc terminal {} {
    if {[auto_execok gnuplot] eq {}} {
        error "gnuplot is not installed (make plots installs it)"
    }
    set font "Sans,9"
    if {[catch {exec -ignorestderr gnuplot -e "set terminal pngcairo" 2>@1}]} {
        return "png size $::width,$::height font \"$font\""
    }
    return "pngcairo size $::width,$::height font \"$font\""
}

# rows of numbers or words as an inline data block
proc block {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] "\n"
    }
    append text "EOD\n"
    return $text
}

proc gnuplot {png script} {
    file mkdir [file dirname $png]
    set header "set terminal $::terminal\nset output \"$png\"\nset termoption noenhanced\n"
    exec -ignorestderr gnuplot << "$header$script\nunset output\n"
    puts "wrote $png ([file size $png] bytes)"
}

# signoff configurations and tables

# simple key = value pairs of every [[table]] entry in a TOML file, as dicts
proc toml_entries {path table} {
    set entries {}
    set entry {}
    set inside 0
    foreach line [read_lines $path] {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {$inside} {
                lappend entries $entry
            }
            set inside [expr {$name eq $table}]
            set entry [dict create]
        } elseif {[string match {\[*} $line]} {
            if {$inside} {
                lappend entries $entry
            }
            set inside 0
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(?:"([^"]*)"|([^#]*?))\s*(#.*)?$} $line -> key quoted bare]} {
            dict set entry $key [expr {$quoted ne {} ? $quoted : $bare}]
        }
    }
    if {$inside} {
        lappend entries $entry
    }
    return $entries
}

proc spec_limit {path row key} {
    foreach entry [toml_entries $path spec] {
        if {[dict get $entry name] eq $row} {
            if {![dict exists $entry $key]} {
                error "$path: row $row has no $key"
            }
            return [dict get $entry $key]
        }
    }
    error "$path: no spec row $row"
}

proc corner_names {path} {
    lmap entry [toml_entries $path corner] {dict get $entry name}
}

# value of one row at one corner from a values.csv table
proc table_value {path row corner} {
    foreach line [lrange [read_lines $path] 1 end] {
        lassign [split $line ,] name where value
        if {$name eq $row && $where eq $corner} {
            return $value
        }
    }
    error "$path: no value of $row at $corner"
}

# frequency against vtune, all eight codes

# every run folder is named after its corner and the msb it ran
proc tune_table {folder} {
    set pattern [file join $folder spec tune_curves * freq.tsv]
    set files [lsort [glob -nocomplain $pattern]]
    if {[llength $files] == 0} {
        error "missing input $pattern (made by make tune-curves)"
    }
    set corners {}
    set curves [dict create]
    foreach path $files {
        set run [file tail [file dirname $path]]
        if {![regexp {^(.+)_msb_} $run -> corner]} {
            error "$path: run folder $run does not name its corner"
        }
        if {$corner ni $corners} {
            lappend corners $corner
        }
        foreach line [lrange [read_lines $path] 1 end] {
            lassign [split $line "\t"] code vtune frequency
            dict lappend curves $code [list $vtune $frequency]
        }
    }
    if {[llength $corners] != 1} {
        error "$pattern: runs from more than one corner ([join $corners {, }])"
    }
    for {set code 0} {$code < 8} {incr code} {
        if {![dict exists $curves $code] || [llength [dict get $curves $code]] < 2} {
            error "$pattern: code $code has fewer than two vtune levels"
        }
        dict set curves $code [lsort -real -index 0 [dict get $curves $code]]
    }
    return [list $corners $curves]
}

proc plot_tune_curves {png folder} {
    lassign [tune_table $folder] corner curves

    set script {}
    set spans {}
    set labels {}
    set all {}
    for {set code 0} {$code < 8} {incr code} {
        set points [dict get $curves $code]
        append script [block code$code $points]
        set frequencies [lmap point $points {lindex $point 1}]
        set low [tcl::mathfunc::min {*}$frequencies]
        set high [tcl::mathfunc::max {*}$frequencies]
        lappend spans [list $code $low [expr {$high - $low}]]
        lappend labels [list {*}[lindex $points end] $code]
        lappend all $low $high
    }
    append script [block spans $spans]
    append script [block labels $labels]

    # coverage needs the top of each code above the bottom of the code before
    set smallest {}
    foreach before [lrange $spans 0 end-1] after [lrange $spans 1 end] {
        lassign $before code low
        lassign $after next next_low next_range
        set overlap [expr {1e3 * ($next_low + $next_range - $low)}]
        puts [format "tune curves: codes %d and %d overlap by %.1f MHz" $code $next $overlap]
        if {$smallest eq {} || $overlap < [lindex $smallest 0]} {
            set smallest [list $overlap $code $next]
        }
    }
    lassign $smallest overlap code next

    set bottom [expr {[tcl::mathfunc::min {*}$all] - 0.02}]
    set top [expr {[tcl::mathfunc::max {*}$all] + 0.02}]
    append script "set multiplot title \"Frequency against vtune at $corner, smallest overlap [format %.0f $overlap] MHz (codes $code and $next)\"\n"
    append script "set yrange \[$bottom:$top\]\nset grid\nunset key\n"
    append script "set tmargin at screen 0.9\nset bmargin at screen 0.12\n"

    append script "set origin 0,0\nset size 0.72,1\nset offsets 0,0.12,0,0\n"
    append script "set xlabel \"vtune (V)\"\nset ylabel \"frequency (GHz)\"\n"
    set plots {}
    for {set code 0} {$code < 8} {incr code} {
        lappend plots "\$code$code using 1:2 with linespoints pointtype 7 pointsize 0.6 linetype [expr {$code + 1}]"
    }
    lappend plots "\$labels using 1:2:(sprintf(\"  code %d\", \$3)) with labels left"
    append script "plot [join $plots {, }]\n"

    append script "set origin 0.7,0\nset size 0.3,1\nset offsets 0,0,0,0\n"
    append script "set xlabel \"range of each code\"\nunset ylabel\nset format y \"\"\n"
    append script "set xrange \[-0.7:7.7\]\nset xtics 1\n"
    append script "plot \$spans using 1:2:(0):3:(\$1 + 1) with vectors nohead linewidth 6 linecolor variable\n"
    append script "unset multiplot\n"
    gnuplot $png $script
}

# band edges over corners and crossings

proc plot_band {png run} {
    set sources [list \
        [file join $::root signoff tinstart.limits.toml] [file join $run tinstart spec values.csv] band_high band_low \
        [file join $::root signoff crossings.toml] [file join $run crossings spec values.csv] band_high_crossing band_low_crossing]

    set rows {}
    set index 0
    set groups {}
    foreach {config table high low} $sources {
        need $table "a whole signoff run"
        set high_limit [spec_limit $config $high min]
        set low_limit [spec_limit $config $low max]
        foreach corner [corner_names $config] {
            lappend rows [list $index $corner \
                [table_value $table $high $corner] [table_value $table $low $corner] \
                $high_limit $low_limit]
            incr index
        }
        lappend groups $index
    }

    set script [block band $rows]
    foreach end [lrange $groups 0 end-1] {
        append script "set arrow from [expr {$end - 0.5}], graph 0 to [expr {$end - 0.5}], graph 1 nohead dashtype 3\n"
    }
    append script "set title \"Band edges at mid vtune over corners and crossings\"\n"
    append script "set ylabel \"frequency (GHz)\"\nset grid ytics\n"
    append script "set xrange \[-0.6:[expr {$index - 0.4}]\]\nset xtics rotate by 20 right\n"
    append script "set offsets 0,0,0.05,0.05\nset bmargin 7\nset key below horizontal\n"
    append script "plot \$band using 1:4:(0):(\$3 - \$4):xtic(2) with vectors nohead linewidth 2 linecolor \"gray60\" notitle, "
    append script "\$band using 1:3 with points pointtype 7 linecolor 1 title \"code 0\", "
    append script "\$band using 1:4 with points pointtype 7 linecolor 2 title \"code 7\", "
    append script "\$band using (\$1 - 0.35):5:(0.7):(0) with vectors nohead dashtype 2 linecolor 1 title \"code 0 at least\", "
    append script "\$band using (\$1 - 0.35):6:(0.7):(0) with vectors nohead dashtype 2 linecolor 2 title \"code 7 at most\"\n"
    gnuplot $png $script
}

# wake-up envelopes

# every set is {title raw positive negative}, drawn in the colour of its
# corner, transistors solid and model dashed, over the first 60 ns, where
# the start-up and settling lie, with the wake-up limit in the title
proc plot_wakeup {png transistor_sets {model_sets {}}} {
    set limit [spec_limit [file join $::root signoff tinstart.limits.toml] wakeup max]
    set span 60
    set script {}
    set plots {}
    set index 0
    foreach {style sets} [list 1 $transistor_sets 2 $model_sets] {
        set colour 0
        foreach entry $sets {
            lassign $entry title path positive negative
            set raw [rawfile::load [need $path]]
            set time [rawfile::real $raw time]
            set signal [envelope::differential [rawfile::real $raw $positive] [rawfile::real $raw $negative]]
            set peaks {}
            foreach peak [dict get [envelope::trace $time $signal] peaks] {
                lassign $peak moment value
                if {$value > 0} {
                    lappend peaks [list [expr {1e9 * $moment}] [expr {1e3 * $value}]]
                }
            }
            if {[llength $peaks] == 0} {
                error "$path: no envelope peaks in $positive - $negative"
            }
            append script [block envelope$index $peaks]
            incr colour
            lappend plots "\$envelope$index using 1:2 with lines linetype $colour dashtype $style title \"$title\""
            incr index
        }
    }
    append script "set title \"Wake-up envelope, v(dp) - v(dn) peaks, limit $limit ns\"\n"
    append script "set xlabel \"time (ns)\"\nset ylabel \"amplitude (mV)\"\n"
    append script "set xrange \[0:$span\]\nset yrange \[1e-3:*\]\n"
    append script "set logscale y\nset format y \"%g\"\nset grid\nset key bottom right\n"
    append script "plot [join $plots {, }]\n"
    gnuplot $png $script
}

# the whole-circuit wake-up runs of a signoff run, one set per corner
proc transistor_sets {run} {
    lmap corner [corner_names [file join $::root signoff tinstart.limits.toml]] {
        list "$corner transistors" [file join $run tinstart spec wakeup $corner wakeup.raw] v(xdut.dp) v(xdut.dn)
    }
}

# the envelope model's wake-up runs, one set per corner in the order of
# transistor_sets
proc model_sets {run} {
    lmap corner [corner_names [file join $::root signoff tinstart.limits.toml]] {
        list "$corner model" [file join $run tinstart spec model $corner model_envelope.raw] v(dp) v(dn)
    }
}

proc main {arguments} {
    lassign $arguments run tune
    if {$run eq {}} {
        set run [file join $::root build signoff]
    }
    if {$tune eq {}} {
        set tune [file join $::root build tune_curves]
    }
    set ::terminal [terminal]
    plot_tune_curves [file join $::output tune_curves.png] $tune
    plot_band [file join $::output band_corners.png] $run
    plot_wakeup [file join $::output wakeup_envelope.png] [transistor_sets $run] [model_sets $run]
}

if {[catch {main $argv} message]} {
    puts stderr "plot: $message"
    exit 1
}
