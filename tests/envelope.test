source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $tools rawfile.tcl]
source [file join $tools envelope.tcl]

file mkdir $synthetic

# synthetic oscillation: 2.4 GHz, 64 samples a cycle, silent before the edge
set frequency 2.4e9
set edge 10.05e-9
set final 500e-9
set swing 0.6
set seed 100e-6
set initial 1e-6
set ring 1.3e-9

# time and differential voltage for an envelope given as a lambda of time
proc oscillation {envelope stop} {
    set step [expr {1 / ($::frequency * 64)}]
    set time {}
    set values {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set moment [expr {$index * $step}]
        lappend time $moment
        lappend values [expr {[apply $envelope $moment] * sin(2 * acos(-1) * $::frequency * $moment)}]
    }
    list $time $values
}

# seed ringing down under a logistic start-up from a smaller start
proc logistic {edge growth} {
    list [list moment [list edge $edge] [list growth $growth]] {
        if {$moment < $edge} {
            return 0.0
        }
        set delay [expr {$moment - $edge}]
        set ratio [expr {$::swing / $::initial - 1}]
        expr {$::seed * exp(-$delay / $::ring) + $::swing / (1 + $ratio * exp(-$delay / $growth))}
    }
}

# time from the edge to 90 % of the value at the final time
proc logistic_wakeup {edge growth final} {
    set ratio [expr {$::swing / $::initial - 1}]
    set excess [expr {$ratio * exp(-($final - $edge) / $growth)}]
    expr {$growth * log($ratio / ((1 + $excess) / 0.9 - 1))}
}

# minimum of the ringing seed plus the early, exponential part of the start-up
proc logistic_floor {growth} {
    set delay [expr {log($::seed * $growth / ($::initial * $::ring)) / (1 / $::ring + 1 / $growth)}]
    expr {$::seed * exp(-$delay / $::ring) + $::initial * exp($delay / $growth)}
}

proc pair {values scale} {
    list [lmap value $values {expr {$scale * $value / 2}}] [lmap value $values {expr {-$scale * $value / 2}}]
}

proc wakeup_from {path} {
    set raw [rawfile::load $path]
    set time [rawfile::real $raw time]
    set tank [envelope::differential [rawfile::real $raw v(dp)] [rawfile::real $raw v(dn)]]
    envelope::wakeup [envelope::trace $time $tank] $::edge $::final
}

lassign [oscillation [logistic $edge 8e-9] 510e-9] time values
set trace [envelope::trace $time $values]
write_raw [file join $synthetic wakeup_binary.raw] binary {time v(dp) v(dn)} [list $time {*}[pair $values 1]]
write_raw [file join $synthetic wakeup_ascii.raw] ascii {time v(dp) v(dn)} [list $time {*}[pair $values 1]]

# logistic start-up, growth constant 8 ns
test envelope-1.1 "wake-up" -body {
    envelope::wakeup $trace $edge $final
} -match within -result [list [logistic_wakeup $edge 8e-9 $final] 0.02]

test envelope-1.2 "final amplitude" -body {
    envelope::final $trace $final
} -match within -result [list $swing 5e-3]

test envelope-1.3 "frequency" -body {
    envelope::frequency $time $values 450e-9 500e-9
} -match within -result [list $frequency 1e-3]

test envelope-1.4 "seed floor" -body {
    envelope::seed_floor $trace $edge $final
} -match within -result [list [logistic_floor 8e-9] 0.02]

test envelope-1.5 "wake-up from a binary raw file" -body {
    wakeup_from [file join $synthetic wakeup_binary.raw]
} -match within -result [list [logistic_wakeup $edge 8e-9 $final] 0.02]

test envelope-1.6 "wake-up from an ascii raw file" -body {
    wakeup_from [file join $synthetic wakeup_ascii.raw]
} -match within -result [list [logistic_wakeup $edge 8e-9 $final] 0.02]

test envelope-1.7 "twice the growth constant is told apart" -body {
    lassign [oscillation [logistic $edge 16e-9] 510e-9] slow_time slow_values
    set slow [envelope::wakeup [envelope::trace $slow_time $slow_values] $edge $final]
    list [within [list [logistic_wakeup $edge 16e-9 $final] 0.02] $slow] \
        [within [list [logistic_wakeup $edge 8e-9 $final] 0.02] $slow]
} -result {1 0}

test envelope-1.8 "wrong edge is told apart" -body {
    within [list [logistic_wakeup $edge 8e-9 $final] 0.02] [envelope::wakeup $trace 2e-9 $final]
} -result 0

# exponential approach, time constant 20 ns
test envelope-2.1 "wake-up" -body {
    set envelope {moment {
        if {$moment < $::edge} {
            return 0.0
        }
        expr {$::swing - ($::swing - $::seed) * exp(-($moment - $::edge) / 20e-9)}
    }}
    lassign [oscillation $envelope 510e-9] other_time other_values
    envelope::wakeup [envelope::trace $other_time $other_values] $edge $final
} -match within -result [list [expr {20e-9 * log(($swing - $seed) / (0.1 * $swing))}] 0.02]

test envelope-2.2 "steady oscillation wakes at the edge" -body {
    lassign [oscillation {moment {expr {$::swing}}} 510e-9] other_time other_values
    envelope::wakeup [envelope::trace $other_time $other_values] $edge $final
} -result 0.0

# envelopes that cannot be measured
test envelope-3.1 "squegging never settles" -body {
    set envelope {moment {
        expr {$::swing * (1 + 0.3 * sin(2 * acos(-1) * $moment / 30e-9))}
    }}
    lassign [oscillation $envelope 510e-9] other_time other_values
    envelope::wakeup [envelope::trace $other_time $other_values] $edge $final
} -returnCodes error -match glob -result {*never settles*}

test envelope-3.2 "no oscillation, too few peaks" -body {
    set other_time {}
    for {set index 0} {$index < 600} {incr index} {
        lappend other_time [expr {$index * 1e-9}]
    }
    set other_values [lrepeat 600 0.3]
    envelope::wakeup [envelope::trace $other_time $other_values] $edge $final
} -returnCodes error -match glob -result {*no envelope peaks*}

test envelope-3.3 "final time beyond the data" -body {
    envelope::wakeup $trace $edge 600e-9
} -returnCodes error -match glob -result {*outside the data*}

test envelope-3.4 "missing file" -body {
    wakeup_from [file join $synthetic absent.raw]
} -returnCodes error -match glob -result {couldn't open*}

test envelope-3.5 "binary cut in half" -body {
    copy_head [file join $synthetic wakeup_binary.raw] [file join $synthetic wakeup_half.raw] 0.5
    wakeup_from [file join $synthetic wakeup_half.raw]
} -returnCodes error -match glob -result {*truncated*}

test envelope-3.6 "ascii cut mid-line" -body {
    cut_line [file join $synthetic wakeup_ascii.raw] [file join $synthetic wakeup_cut.raw]
    wakeup_from [file join $synthetic wakeup_cut.raw]
} -returnCodes error -match glob -result {*truncated*}

# post scripts
set run [file join $synthetic run]
set broken [file join $synthetic broken]
set empty [file join $synthetic empty]
file mkdir $run $broken $empty
set names {time v(xdut.dp) v(xdut.dn) v(xdut.outp) v(xdut.outn)}
write_raw [file join $run wakeup.raw] binary $names [list $time {*}[pair $values 1] {*}[pair $values 0.8]]
copy_head [file join $run wakeup.raw] [file join $broken wakeup.raw] 0.5
set nodes {-dp v(xdut.dp) -dn v(xdut.dn) -outp v(xdut.outp) -outn v(xdut.outn)}

test envelope-4.1 "post_wakeup figures" -body {
    lassign [post post_wakeup.tcl $run {*}$nodes] status output
    set figures [figures $output]
    set errors {}
    foreach {name expected tolerance} [list \
            wakeup_ns [expr {1e9 * [logistic_wakeup $edge 8e-9 $final]}] 0.02 \
            amp_final_mv [expr {1e3 * $swing}] 5e-3 \
            out_amp_mv [expr {0.8e3 * $swing}] 5e-3 \
            freq_ghz 2.4 1e-3 \
            seed_floor_uv [expr {1e6 * [logistic_floor 8e-9]}] 0.02 \
            freq_settle_ns 0.21 1.0] {
        if {![dict exists $figures $name] || ![within [list $expected $tolerance] [dict get $figures $name]]} {
            lappend errors "$name expected $expected"
        }
    }
    list $status [dict size $figures] $errors
} -result {0 6 {}}

test envelope-4.2 "post_wakeup with an absent node" -body {
    post post_wakeup.tcl $run
} -match glob -result {1 {post_wakeup: *no vector "v(dp)"*}}

test envelope-4.3 "post_wakeup on a file cut in half" -body {
    post post_wakeup.tcl $broken {*}$nodes
} -match glob -result {1 {post_wakeup: *truncated*}}

test envelope-4.4 "post_wakeup on an empty folder" -body {
    lindex [post post_wakeup.tcl $empty {*}$nodes] 0
} -result 1

# three start-ups, each ringing down after its final time
set rewakes {
    short 10.05e-9 250e-9 6e-9
    middle 310.05e-9 550e-9 10e-9
    long 610.05e-9 850e-9 8e-9
}
set pieces [lmap {name onset stop growth} $rewakes {list [logistic $onset $growth] [expr {$stop + 10e-9}]}]
set envelope [list [list moment [list pieces $pieces]] {
    set sum 0.0
    foreach piece $pieces {
        lassign $piece lambda off
        if {$moment < $off} {
            set sum [expr {$sum + [apply $lambda $moment]}]
        } else {
            set sum [expr {$sum + [apply $lambda $off] * exp(-($moment - $off) / $::ring)}]
        }
    }
    return $sum
}]
lassign [oscillation $envelope 870e-9] rewake_time rewake_values

# enable rises at each onset and falls 1 ns after each stop, with 0.1 ns edges
set rewake_enable [lmap moment $rewake_time {
    set level 0.0
    foreach {name onset stop growth} $rewakes {
        set up [expr {min(1.0, max(0.0, ($moment - $onset + 0.05e-9) / 0.1e-9))}]
        set down [expr {min(1.0, max(0.0, ($stop + 1e-9 - $moment) / 0.1e-9))}]
        set level [expr {max($level, 1.2 * min($up, $down))}]
    }
    set level
}]
write_raw [file join $run rewake.raw] binary {time v(dp) v(dn) v(enable)} \
    [list $rewake_time {*}[pair $rewake_values 1] $rewake_enable]
copy_head [file join $run rewake.raw] [file join $broken rewake.raw] 0.5

test envelope-5.1 "post_rewake figures and the worst" -body {
    lassign [post post_rewake.tcl $run] status output
    set figures [figures $output]
    set errors {}
    set count 0
    foreach {name onset stop growth} $rewakes {
        set expected [expr {1e9 * [logistic_wakeup $onset $growth $stop]}]
        set figure rewake_[incr count]_ns
        if {![dict exists $figures $figure] || ![within [list $expected 0.02] [dict get $figures $figure]]} {
            lappend errors "$name expected $expected"
        }
    }
    list $status [lsort [dict keys $figures]] $errors \
        [expr {[dict get $figures rewake_ns] == [dict get $figures rewake_2_ns]}]
} -result {0 {rewake_1_ns rewake_2_ns rewake_3_ns rewake_ns} {} 1}

test envelope-5.2 "post_rewake on a file cut in half" -body {
    post post_rewake.tcl $broken
} -match glob -result {1 {post_rewake: *truncated*}}

test envelope-5.3 "post_rewake on an empty folder" -body {
    lindex [post post_rewake.tcl $empty] 0
} -result 1

test envelope-5.4 "post_rewake with an enable that never switches" -body {
    set flat [file join $synthetic flat]
    file mkdir $flat
    write_raw [file join $flat rewake.raw] binary {time v(dp) v(dn) v(enable)} \
        [list $rewake_time {*}[pair $rewake_values 1] [lmap moment $rewake_time {expr {1.2}}]]
    post post_rewake.tcl $flat
} -match glob -result {1 {post_rewake: the enable trace does not switch*}}

test envelope-5.5 "post_rewake without an enable trace" -body {
    post post_rewake.tcl $run -enable v(missing)
} -match glob -result {1 {post_rewake: *no vector "v(missing)"*}}

file delete -force $synthetic
# frequency that settles as f + df exp(-(t - edge) / tau), 64 samples a cycle
proc chirp {edge stop df tau} {
    set step [expr {1 / ($::frequency * 64)}]
    set time {}
    set values {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set moment [expr {$index * $step}]
        set since [expr {max(0.0, $moment - $edge)}]
        set phase [expr {$::frequency * $moment + $df * $tau * (1 - exp(-$since / $tau))}]
        lappend time $moment
        lappend values [expr {sin(2 * acos(-1) * $phase)}]
    }
    list $time $values
}

# a ten-cycle window reads the frequency at its centre, half a window W = 10 / f
# before its end, and the final frequency is read over the last 50 ns, where
# the chirp still has df exp(-(final - 25 ns - edge) / tau) left
proc chirp_settle {df tau error final {edge 10e-9}} {
    set window [expr {10 / $::frequency}]
    set left [expr {$df * exp(-($final - 25e-9 - $edge) / $tau)}]
    expr {$tau * log($df / ($error + $left)) + $window / 2}
}

lassign [chirp 10e-9 200e-9 20e6 30e-9] chirp_time chirp_values

test envelope-6.1 "frequency settling of a chirp" -body {
    envelope::frequency_settle $chirp_time $chirp_values 10e-9 200e-9 1e6
} -match within -result [list [chirp_settle 20e6 30e-9 1e6 200e-9] 0.03]

test envelope-6.2 "a later edge is told apart" -body {
    set settle [envelope::frequency_settle $chirp_time $chirp_values 30e-9 200e-9 1e6]
    within [list [chirp_settle 20e6 30e-9 1e6 200e-9] 0.03] $settle
} -result 0

test envelope-6.3 "twice the time constant is told apart" -body {
    lassign [chirp 10e-9 300e-9 20e6 60e-9] time values
    list [within [list [chirp_settle 20e6 30e-9 1e6 300e-9] 0.03] \
        [envelope::frequency_settle $time $values 10e-9 300e-9 1e6]] \
        [within [list [chirp_settle 20e6 60e-9 1e6 300e-9] 0.03] \
        [envelope::frequency_settle $time $values 10e-9 300e-9 1e6]]
} -result {0 1}

test envelope-6.4 "steady oscillation settles at its first crossing" -body {
    lassign [chirp 10e-9 200e-9 0 30e-9] time values
    envelope::frequency_settle $time $values 10e-9 200e-9 1e6
} -match within -result {0.21e-9 1.0}

test envelope-6.5 "never settles" -body {
    lassign [chirp 10e-9 200e-9 200e6 300e-9] time values
    envelope::frequency_settle $time $values 10e-9 200e-9 1e6 10 20e-9
} -returnCodes error -match glob -result {frequency never settles*}

cleanupTests
