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

# frequency and amplitude of a settled oscillation over the span that ends at
# stop, by default the end of the run
proc tone::measure {raw positive negative {span 20e-9} {stop {}}} {
    set time [rawfile::real $raw time]
    set signal [envelope::differential [rawfile::real $raw $positive] [rawfile::real $raw $negative]]
    set stop [tone::stop $time $stop]
    set frequency [envelope::frequency $time $signal [expr {$stop - $span}] $stop]
    set amplitude [envelope::final [envelope::trace $time $signal] $stop]
    return [list $frequency $amplitude]
}

proc tone::stop {time stop} {
    if {$stop eq {}} {
        return [lindex $time end]
    }
    if {$stop > [lindex $time end]} {
        error "window end $stop s lies after the end of the run ([lindex $time end] s)"
    }
    return $stop
}

# largest value of an expression over the span that ends at stop, its
# arguments bound to vectors
proc tone::peak {raw arguments body vectors {span 20e-9} {stop {}}} {
    set time [rawfile::real $raw time]
    set stop [tone::stop $time $stop]
    set start [expr {$stop - $span}]
    set columns {}
    foreach vector $vectors {
        lappend columns [rawfile::real $raw $vector]
    }
    set largest {}
    set index 0
    foreach moment $time {
        if {$moment >= $start && $moment <= $stop} {
            set values [lmap column $columns {lindex $column $index}]
            set value [apply [list $arguments $body] {*}$values]
            if {$largest eq {} || $value > $largest} {
                set largest $value
            }
        }
        incr index
    }
    if {$largest eq {}} {
        error "no samples between $start s and $stop s"
    }
    return $largest
}

# mean of a vector over the span that ends at stop
# the intervals that hold the window's ends are cut there, by interpolation
proc tone::mean {raw name {span 20e-9} {stop {}}} {
    set time [rawfile::real $raw time]
    set values [rawfile::real $raw $name]
    set stop [tone::stop $time $stop]
    set start [expr {$stop - $span}]
    if {$start < [lindex $time 0]} {
        error "span of $span s is longer than the run"
    }
    set area 0.0
    foreach time0 [lrange $time 0 end-1] time1 [lrange $time 1 end] \
            value0 [lrange $values 0 end-1] value1 [lrange $values 1 end] {
        if {$time1 <= $start || $time0 >= $stop} {
            continue
        }
        if {$time0 < $start} {
            set value0 [expr {$value0 + ($value1 - $value0) * ($start - $time0) / ($time1 - $time0)}]
            set time0 $start
        }
        if {$time1 > $stop} {
            set value1 [expr {$value0 + ($value1 - $value0) * ($stop - $time0) / ($time1 - $time0)}]
            set time1 $stop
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

# span from a moment to the end of the run, for the peak and mean windows
proc tone::since {raw moment} {
    set stop [lindex [rawfile::real $raw time] end]
    if {$moment >= $stop} {
        error "time $moment s lies at or after the end of the run ($stop s)"
    }
    return [expr {$stop - $moment}]
}
