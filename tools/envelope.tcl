namespace eval envelope {}

proc envelope::differential {positive negative} {
    if {[llength $positive] != [llength $negative]} {
        error "differential pair vectors differ in length"
    }
    return [lmap plus $positive minus $negative {expr {$plus - $minus}}]
}

# peaks of |v|, one per complete half-cycle, as {time value} pairs
proc envelope::trace {time values} {
    if {[llength $time] != [llength $values] || [llength $time] < 3} {
        error "need matching time and value vectors of three points or more"
    }
    set peaks {}
    set sign [expr {[lindex $values 0] >= 0}]
    set open 0
    set best 0
    set largest 0.0
    set index 0
    foreach value $values {
        set magnitude [expr {abs($value)}]
        if {($value >= 0) != $sign} {
            if {$open} {
                lappend peaks [envelope::peak $time $values $best $sign]
            }
            set sign [expr {!$sign}]
            set open 1
            set best $index
            set largest $magnitude
        } elseif {$magnitude > $largest} {
            set best $index
            set largest $magnitude
        }
        incr index
    }
    return [dict create start [lindex $time 0] end [lindex $time end] peaks $peaks]
}

# refine the largest sample with a parabola through its neighbours of the same sign
proc envelope::peak {time values index sign} {
    set centre [lindex $values $index]
    set before [lindex $values $index-1]
    set after [lindex $values $index+1]
    if {($before >= 0) != $sign || ($after >= 0) != $sign} {
        return [list [lindex $time $index] [expr {abs($centre)}]]
    }
    return [envelope::vertex \
        [lindex $time $index-1] [expr {abs($before)}] \
        [lindex $time $index] [expr {abs($centre)}] \
        [lindex $time $index+1] [expr {abs($after)}]]
}

proc envelope::vertex {time0 value0 time1 value1 time2 value2} {
    set slope01 [expr {($value1 - $value0) / ($time1 - $time0)}]
    set slope12 [expr {($value2 - $value1) / ($time2 - $time1)}]
    set curvature [expr {($slope12 - $slope01) / ($time2 - $time0)}]
    if {$curvature >= 0} {
        return [list $time1 $value1]
    }
    set time [expr {($time0 + $time1) / 2.0 - $slope01 / (2 * $curvature)}]
    set value [expr {$value0 + ($time - $time0) * ($slope01 + $curvature * ($time - $time1))}]
    return [list $time $value]
}

proc envelope::check_time {trace moment} {
    if {$moment < [dict get $trace start] || $moment > [dict get $trace end]} {
        error "time $moment s lies outside the data ([dict get $trace start] to [dict get $trace end] s)"
    }
}

# values of the peaks from start to stop
proc envelope::peaks {trace start stop} {
    set values {}
    foreach peak [dict get $trace peaks] {
        lassign $peak moment value
        if {$moment >= $start && $moment <= $stop} {
            lappend values $value
        }
    }
    return $values
}

# mean of the peaks in the span that ends at the final time
proc envelope::final {trace final {span 5e-9}} {
    envelope::check_time $trace $final
    set values [envelope::peaks $trace [expr {$final - $span}] $final]
    if {[llength $values] == 0} {
        error "no envelope peaks within $span s before $final s"
    }
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# time after which the envelope stays within the band around its final value
proc envelope::settle {trace edge final {band 0.1}} {
    envelope::check_time $trace $edge
    set target [envelope::final $trace $final]
    set low [expr {(1 - $band) * $target}]
    set high [expr {(1 + $band) * $target}]

    set peaks {}
    foreach peak [dict get $trace peaks] {
        set moment [lindex $peak 0]
        if {$moment >= $edge && $moment <= $final} {
            lappend peaks $peak
        }
    }
    if {[llength $peaks] < 2} {
        error "too few envelope peaks between $edge s and $final s"
    }

    set outside -1
    set index 0
    foreach peak $peaks {
        set value [lindex $peak 1]
        if {$value < $low || $value > $high} {
            set outside $index
        }
        incr index
    }

    # an oscillation that never left the band, as after a short glitch, counts as awake at the edge
    if {$outside < 0} {
        return $edge
    }
    if {$outside == [llength $peaks] - 1} {
        error "envelope never settles within [expr {100 * $band}] % of $target before $final s"
    }

    lassign [lindex $peaks $outside] time0 value0
    lassign [lindex $peaks $outside+1] time1 value1
    set limit [expr {$value0 < $low ? $low : $high}]
    return [expr {$time0 + ($time1 - $time0) * ($limit - $value0) / ($value1 - $value0)}]
}

proc envelope::wakeup {trace edge final} {
    return [expr {[envelope::settle $trace $edge $final] - $edge}]
}

# smallest peak between the edge and the wake-up
proc envelope::seed_floor {trace edge final} {
    set settled [envelope::settle $trace $edge $final]
    set values [envelope::peaks $trace $edge $settled]
    if {[llength $values] == 0} {
        error "no envelope peaks between the edge at $edge s and the wake-up at $settled s"
    }
    return [tcl::mathfunc::min {*}$values]
}

# rising zero crossings within the window, interpolated
proc envelope::crossings {time values start stop} {
    set crossings {}
    foreach time0 [lrange $time 0 end-1] time1 [lrange $time 1 end] \
            value0 [lrange $values 0 end-1] value1 [lrange $values 1 end] {
        if {$value0 < 0 && $value1 >= 0} {
            set moment [expr {$time0 + ($time1 - $time0) * $value0 / ($value0 - $value1)}]
            if {$moment >= $start && $moment <= $stop} {
                lappend crossings $moment
            }
        }
    }
    return $crossings
}

# from rising zero crossings within the window
proc envelope::frequency {time values start stop} {
    if {$stop > [lindex $time end] || $start < [lindex $time 0]} {
        error "window $start to $stop s lies outside the data"
    }
    set crossings [envelope::crossings $time $values $start $stop]
    if {[llength $crossings] < 2} {
        error "fewer than two rising zero crossings between $start s and $stop s"
    }
    return [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
}

# time from the edge until the frequency over every run of cycles stays within
# error (Hz) of the frequency over the last span before the final time
proc envelope::frequency_settle {time values edge final error {cycles 10} {span 50e-9}} {
    if {$final > [lindex $time end] || $edge < [lindex $time 0]} {
        error "edge $edge s to final $final s lies outside the data"
    }
    set target [envelope::frequency $time $values [expr {$final - $span}] $final]
    set crossings [envelope::crossings $time $values $edge $final]
    set count [llength $crossings]
    if {$count <= $cycles} {
        error "fewer than [expr {$cycles + 1}] rising zero crossings between $edge s and $final s"
    }

    # no sooner than the first crossing, so a late start is never on frequency
    set settled [lindex $crossings 0]
    for {set index 0} {$index + $cycles < $count} {incr index} {
        set stop [lindex $crossings $index+$cycles]
        set frequency [expr {$cycles / ($stop - [lindex $crossings $index])}]
        if {abs($frequency - $target) > $error} {
            set settled $stop
        }
    }
    if {$settled >= [lindex $crossings end]} {
        error "frequency never settles within $error Hz of $target Hz before $final s"
    }
    return [expr {$settled - $edge}]
}
