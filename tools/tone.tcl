namespace eval tone {
    variable figures {}
}

# figures are held back until every measurement has passed, so a script that
# fails part way prints none of them
proc tone::figure {line} {
    variable figures
    lappend figures $line
}

proc tone::report {} {
    variable figures
    foreach line $figures {
        puts $line
    }
}

# frequency and amplitude of a settled oscillation over its last span
proc tone::measure {raw positive negative {span 20e-9}} {
    set time [rawfile::real $raw time]
    set signal [envelope::differential [rawfile::real $raw $positive] [rawfile::real $raw $negative]]
    set stop [lindex $time end]
    set frequency [envelope::frequency $time $signal [expr {$stop - $span}] $stop]
    set amplitude [envelope::final [envelope::trace $time $signal] $stop]
    return [list $frequency $amplitude]
}

# largest value of an expression over the last span, its arguments bound to vectors
proc tone::peak {raw arguments body vectors {span 20e-9}} {
    set time [rawfile::real $raw time]
    set start [expr {[lindex $time end] - $span}]
    set columns {}
    foreach vector $vectors {
        lappend columns [rawfile::real $raw $vector]
    }
    set largest {}
    set index 0
    foreach moment $time {
        if {$moment >= $start} {
            set values [lmap column $columns {lindex $column $index}]
            set value [apply [list $arguments $body] {*}$values]
            if {$largest eq {} || $value > $largest} {
                set largest $value
            }
        }
        incr index
    }
    if {$largest eq {}} {
        error "no samples in the last $span s"
    }
    return $largest
}

# mean of a vector over the last span
# the interval that holds the window's start is cut there, by interpolation
proc tone::mean {raw name {span 20e-9}} {
    set time [rawfile::real $raw time]
    set values [rawfile::real $raw $name]
    set stop [lindex $time end]
    set start [expr {$stop - $span}]
    if {$start < [lindex $time 0]} {
        error "span of $span s is longer than the run"
    }
    set area 0.0
    foreach time0 [lrange $time 0 end-1] time1 [lrange $time 1 end] \
            value0 [lrange $values 0 end-1] value1 [lrange $values 1 end] {
        if {$time1 <= $start} {
            continue
        }
        if {$time0 < $start} {
            set value0 [expr {$value0 + ($value1 - $value0) * ($start - $time0) / ($time1 - $time0)}]
            set time0 $start
        }
        set area [expr {$area + ($time1 - $time0) * ($value0 + $value1) / 2.0}]
    }
    return [expr {$area / $span}]
}

# successive differences of a frequency list, in MHz, later minus earlier
proc tone::steps {frequencies} {
    lmap earlier [lrange $frequencies 0 end-1] later [lrange $frequencies 1 end] {
        expr {1e-6 * ($later - $earlier)}
    }
}

proc tone::run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}
