namespace eval model_fit {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $model_fit::here rawfile.tcl]
source [file join $model_fit::here envelope.tcl]

# tail current after the enable edge, as a share of its settled value, against
# the time since the edge (age)
#   y = share B + (1 - share) C + kick C exp(-(age - delay) / tau_kick)
# B: three lags of tau_rise (replica pre-charge)
# C: a step of width width at delay (reference up, filter bypass)
proc model_fit::tail_shape {params ages} {
    set share [dict get $params share]
    set tau_rise [dict get $params tau_rise]
    set delay [dict get $params delay]
    set width [dict get $params width]
    set kick [dict get $params kick]
    set tau_kick [dict get $params tau_kick]

    set shape {}
    foreach age $ages {
        if {$age <= 0} {
            lappend shape 0.0
            continue
        }
        set u [expr {$age / $tau_rise}]
        set rise [expr {1 - exp(-$u) * (1 + $u + $u * $u / 2)}]
        set step [expr {(1 + tanh(($age - $delay) / $width)) / 2}]
        lappend shape [expr {$share * $rise + (1 - $share) * $step
            + $kick * $step * exp(-($age - $delay) / $tau_kick)}]
    }
    return $shape
}

proc model_fit::simplex {cost start steps {iterations 3000} {tolerance 1e-12}} {
    set size [llength $start]
    set points [list $start]
    for {set axis 0} {$axis < $size} {incr axis} {
        set point $start
        lset point $axis [expr {[lindex $start $axis] + [lindex $steps $axis]}]
        lappend points $point
    }
    set values [lmap point $points {{*}$cost $point}]

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set points [lmap index $order {lindex $points $index}]
        set values [lmap index $order {lindex $values $index}]
        set best [lindex $values 0]
        set worst [lindex $values end]
        if {abs($worst - $best) <= $tolerance * (abs($best) + $tolerance)} {
            break
        }

        set centre [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            set centre [lmap sum $centre value $point {expr {$sum + $value / $size}}]
        }
        set far [lindex $points end]
        set reflected [lmap middle $centre value $far {expr {2 * $middle - $value}}]
        set reflected_value [{*}$cost $reflected]

        if {$reflected_value < $best} {
            set expanded [lmap middle $centre value $far {expr {3 * $middle - 2 * $value}}]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $reflected_value
            }
            continue
        }
        if {$reflected_value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $reflected_value
            continue
        }

        set contracted [lmap middle $centre value $far {expr {($middle + $value) / 2}}]
        set contracted_value [{*}$cost $contracted]
        if {$contracted_value < $worst} {
            lset points end $contracted
            lset values end $contracted_value
            continue
        }

        # shrink towards the best point
        set first [lindex $points 0]
        for {set index 1} {$index <= $size} {incr index} {
            set point [lmap anchor $first value [lindex $points $index] {expr {($anchor + $value) / 2}}]
            lset points $index $point
            lset values $index [{*}$cost $point]
        }
    }
    set index [lsort -real -indices $values]
    return [list [lindex $points [lindex $index 0]] [lindex $values [lindex $index 0]]]
}

# the simplex works in nanoseconds, on logarithms of the time constants
proc model_fit::tail_params {vector} {
    lassign $vector log_rise share delay log_width kick log_kick
    return [dict create tau_rise [expr {1e-9 * exp($log_rise)}] share $share \
        delay [expr {1e-9 * $delay}] width [expr {1e-9 * exp($log_width)}] \
        kick $kick tau_kick [expr {1e-9 * exp($log_kick)}]]
}

# a simplex step into overflow is a poor point, not an error
proc model_fit::tail_cost {times shares vector} {
    set params [model_fit::tail_params $vector]
    set sum 0.0
    if {[catch {
        foreach model [model_fit::tail_shape $params $times] measured $shares {
            set sum [expr {$sum + ($model - $measured) ** 2}]
        }
    }]} {
        return 1e300
    }
    return $sum
}

# linear interpolation of a sampled waveform
proc model_fit::resample {times values grid} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach moment $grid {
        if {$moment < [lindex $times 0] || $moment > [lindex $times end]} {
            error "time $moment s lies outside the data"
        }
        while {$index < $last - 1 && [lindex $times $index+1] < $moment} {
            incr index
        }
        set time0 [lindex $times $index]
        set time1 [lindex $times $index+1]
        set value0 [lindex $values $index]
        set value1 [lindex $values $index+1]
        lappend result [expr {$time1 > $time0
            ? $value0 + ($value1 - $value0) * ($moment - $time0) / ($time1 - $time0) : $value0}]
    }
    return $result
}

proc model_fit::mean {times values start stop} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no samples between $start s and $stop s"
    }
    return [expr {$sum / $count}]
}

# first time after the edge at which the waveform reaches a level
proc model_fit::reach {times values edge level} {
    set previous_time {}
    foreach time $times value $values {
        if {$time < $edge} {
            continue
        }
        if {$value >= $level} {
            if {$previous_time eq ""} {
                return $time
            }
            return [expr {$previous_time + ($time - $previous_time)
                * ($level - $previous_value) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "the waveform never reaches $level after $edge s"
}

# tail current against time: settled value, rise to half of it, and the shape's
# constants fitted over the span after the edge from a few starting points
proc model_fit::tail {times currents edge settled_from settled_to {span 120e-9} {grid 0.25e-9}} {
    set tail [model_fit::mean $times $currents $settled_from $settled_to]
    if {$tail <= 0} {
        error "the settled tail current is not positive ($tail A)"
    }
    set rise [expr {[model_fit::reach $times $currents $edge [expr {$tail / 2}]] - $edge}]

    set offsets {}
    for {set moment $grid} {$moment <= $span} {set moment [expr {$moment + $grid}]} {
        lappend offsets $moment
    }
    set absolute [lmap offset $offsets {expr {$edge + $offset}}]
    set shares [lmap value [model_fit::resample $times $currents $absolute] {expr {$value / $tail}}]

    set best {}
    foreach share {0.6 0.95} {
        foreach delay {5 10 18} {
            set start [list [expr {log(1.5)}] $share $delay [expr {log(1.5)}] 0.3 [expr {log(8)}]]
            lassign [model_fit::simplex [list model_fit::tail_cost $offsets $shares] \
                $start {0.5 0.2 3 0.5 0.2 0.5}] vector value
            if {$best eq "" || $value < [lindex $best 1]} {
                set best [list $vector $value]
            }
        }
    }
    lassign $best vector value
    set params [model_fit::tail_params $vector]
    dict set params tail $tail
    dict set params rise $rise
    dict set params rms [expr {sqrt($value / [llength $offsets])}]
    return $params
}

proc model_fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two or more points"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "a line needs two distinct abscissae"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# exponential rate of the envelope peaks within a window and an amplitude band
proc model_fit::rate {trace start stop low high} {
    set times {}
    set logs {}
    foreach peak [dict get $trace peaks] {
        lassign $peak moment value
        if {$moment >= $start && $moment <= $stop && $value >= $low && $value <= $high} {
            lappend times $moment
            lappend logs [expr {log($value)}]
        }
    }
    if {[llength $times] < 4} {
        error "[llength $times] envelope peaks between $low and $high V from $start to $stop s, need four"
    }
    return [lindex [model_fit::line $times $logs] 0]
}

# peaks within a window, at least one
proc model_fit::peaks {trace start stop} {
    set values [envelope::peaks $trace $start $stop]
    if {[llength $values] == 0} {
        error "no envelope peaks between $start s and $stop s"
    }
    return $values
}

# growth in small signal: from three times the phase's least peak to a tenth of
# its settled amplitude
proc model_fit::growth {trace start stop} {
    set floor [tcl::mathfunc::min {*}[model_fit::peaks $trace $start $stop]]
    set settled [envelope::final $trace $stop]
    return [model_fit::rate $trace $start $stop [expr {3 * $floor}] [expr {$settled / 10}]]
}

# ring-down after the tail is cut: from a third of the phase's first peak to
# three times its least
proc model_fit::decay {trace start stop} {
    set values [model_fit::peaks $trace $start $stop]
    set rate [model_fit::rate $trace $start $stop \
        [expr {3 * [tcl::mathfunc::min {*}$values]}] [expr {[lindex $values 0] / 3}]]
    return [expr {-$rate}]
}

# loop gain n = 1 + growth / decay against the tail share y, as n = gain y^power
proc model_fit::loop_gain {decay shares growths} {
    set logs_y {}
    set logs_n {}
    foreach share $shares growth $growths {
        set gain [expr {1 + $growth / $decay}]
        if {$gain <= 1 || $share <= 0} {
            error "no growth at tail share $share ($growth /s)"
        }
        lappend logs_y [expr {log($share)}]
        lappend logs_n [expr {log($gain)}]
    }
    lassign [model_fit::line $logs_y $logs_n] power intercept
    return [dict create gain [expr {exp($intercept)}] gain_power $power]
}

# settled amplitude A = K sqrt(n^2 - 1) / n with K = limit y^limit_power,
# the balance of a current-limited pair's describing function with the tank
proc model_fit::amplitude_law {gain gain_power shares amplitudes} {
    set logs_y {}
    set logs_k {}
    foreach share $shares amplitude $amplitudes {
        set loop [expr {$gain * $share ** $gain_power}]
        if {$loop <= 1} {
            error "loop gain $loop at tail share $share cannot hold an amplitude"
        }
        lappend logs_y [expr {log($share)}]
        lappend logs_k [expr {log($amplitude * $loop / sqrt($loop * $loop - 1))}]
    }
    lassign [model_fit::line $logs_y $logs_k] power intercept
    return [dict create limit [expr {exp($intercept)}] limit_power $power]
}

proc model_fit::load {path vectors} {
    if {![file isfile $path]} {
        error "$path: no such raw file"
    }
    set raw [rawfile::load $path]
    set result [list [rawfile::real $raw time]]
    foreach vector $vectors {
        lappend result [rawfile::real $raw $vector]
    }
    return $result
}

# differential envelope trace of a raw file
proc model_fit::trace {path positive negative} {
    lassign [model_fit::load $path [list $positive $negative]] time plus minus
    return [list $time [envelope::differential $plus $minus]]
}

# bias blocks alone after the enable edge (the kick deck's raw file): tail
# shape, its settled current, and the supply current before the edge and settled
proc model_fit::bias_run {path edge {settled_from 180e-9} {settled_to 200e-9}} {
    lassign [model_fit::load $path {i(vtailmeter) i(vsupply)}] time tail supply
    if {[lindex $time end] < $settled_to} {
        error "$path ends at [lindex $time end] s, before $settled_to s"
    }
    set params [model_fit::tail $time $tail $edge $settled_from $settled_to]
    set drawn [lmap value $supply {expr {-$value}}]
    dict set params sleep [model_fit::mean $time $drawn [expr {$edge / 20}] [expr {$edge - 0.5e-9}]]
    set settled [model_fit::mean $time $drawn $settled_from $settled_to]
    dict set params rest [expr {$settled - [dict get $params tail]}]
    return $params
}

# the bias run's fitted constants as figures, name value pairs
proc model_fit::bias_figures {bias} {
    list \
        tail_ma [expr {1e3 * [dict get $bias tail]}] \
        rise_ns [expr {1e9 * [dict get $bias rise]}] \
        share [dict get $bias share] \
        tau_rise_ns [expr {1e9 * [dict get $bias tau_rise]}] \
        delay_ns [expr {1e9 * [dict get $bias delay]}] \
        width_ns [expr {1e9 * [dict get $bias width]}] \
        kick [dict get $bias kick] \
        tau_kick_ns [expr {1e9 * [dict get $bias tau_kick]}] \
        tail_fit_rms_pct [expr {100 * [dict get $bias rms]}] \
        idd_rest_ma [expr {1e3 * [dict get $bias rest]}]
}
