source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $tools model_fit.tcl]

set edge 10.05e-9
set tail 1.2e-3
set rest 0.3e-3
set sleep 2e-9
set shape {share 0.7 tau_rise 1.2e-9 delay 14e-9 width 2.5e-9 kick 0.35 tau_kick 6e-9}

# bias blocks of three devices in place of the kick deck's cells
set bias_cells {.subckt bias_ref vdd vss ena enb iref
xa iref ena vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt bias_mirror vdd vss en ena enb sleep awake iref vtail vbuf
xb vtail vbuf mid vss sg13_lv_nmos w=1u l=0.13u
xc mid en vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
}

# node voltages of those cells. after the edge, mid dips to -0.2 V at 12 ns,
# which puts 1.4 V across xc's drain-source and gate-drain; vtail at 1.6 V
# puts 1.6 V only on xb's drain-bulk, which the figure leaves out. mid at
# -0.5 V before the edge would give 1.7 V if it counted
proc bias_node {name moment} {
    set ns [expr {$moment * 1e9}]
    switch -- $name {
        v(vdd) {return 1.2}
        v(en) {expr {$moment >= $::edge - 0.05e-9 ? 1.2 : 0.0}}
        v(vtail) {expr {$ns >= 50 && $ns < 51 ? 1.6 : 0.8}}
        v(vbuf) {return 0.8}
        v(xmirror.mid) {expr {$ns >= 12 && $ns < 13 ? -0.2 : $ns >= 5 && $ns < 6 ? -0.5 : 0.8}}
        default {return 0.3}
    }
}

# a kick deck's raw file from a known tail shape, and its cells
proc kick_raw {path shape {dropped {}}} {
    set time {}
    for {set index 0} {$index <= 2000} {incr index} {
        lappend time [expr {$index * 0.1e-9}]
    }
    set shares [model_fit::tail_shape $shape [lmap moment $time {expr {$moment - $::edge}}]]
    set tail [lmap share $shares {expr {$::tail * $share}}]
    set supply [lmap current $tail moment $time {expr {
        $moment < $::edge ? -$::sleep : -($current + $::rest)}}]
    set names {time i(vtailmeter) i(vsupply)}
    set columns [list $time $tail $supply]
    foreach name {v(vdd) v(en) v(awake) v(iref) v(vtail) v(vbuf) v(xmirror.mid)} {
        if {$name ne $dropped} {
            lappend names $name
            lappend columns [lmap moment $time {bias_node $name $moment}]
        }
    }
    write_raw $path binary $names $columns
    set channel [open [file join [file dirname $path] cells.spice] w]
    puts -nonewline $channel $::bias_cells
    close $channel
}

# an oscillation at 2.4 GHz whose envelope is a lambda of time
proc swing {envelope start stop} {
    set step [expr {1 / (2.4e9 * 64)}]
    set time {}
    set values {}
    set count [expr {round(($stop - $start) / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set moment [expr {$start + $index * ($stop - $start) / $count}]
        lappend time $moment
        lappend values [expr {[apply $envelope $moment] * sin(2 * acos(-1) * 2.4e9 * $moment)}]
    }
    envelope::trace $time $values
}

set run [file join [scratch] kick]
file mkdir $run
kick_raw [file join $run kick.raw] $shape

# one fit of the synthetic kick serves the tests that read its constants
set fitted [model_fit::bias_run [file join $run kick.raw] $edge]

test model_fit-1.1 "tail shape constants come back from a synthetic kick" -body {
    set errors {}
    foreach name [dict keys $shape] {
        set expected [dict get $shape $name]
        if {abs([dict get $fitted $name] - $expected) > 0.1 * abs($expected)} {
            lappend errors "$name = [dict get $fitted $name], expected $expected"
        }
    }
    set errors
} -result {}

test model_fit-1.2 "settled tail, the rest of the supply and power-down current" -body {
    list [within [list $tail 1e-3] [dict get $fitted tail]] \
        [within [list $rest 1e-3] [dict get $fitted rest]] \
        [within [list $sleep 1e-3] [dict get $fitted sleep]]
} -result {1 1 1}

test model_fit-1.3 "rise to half the settled tail" -body {
    set shares [model_fit::tail_shape $shape [list [dict get $fitted rise]]]
    expr {abs([lindex $shares 0] - 0.5) < 0.01}
} -result 1

test model_fit-1.4 "a kick twice as long is told apart" -body {
    set slow [file join [scratch] slow]
    file mkdir $slow
    kick_raw [file join $slow kick.raw] [dict replace $shape tau_kick 12e-9]
    set slow_fit [model_fit::bias_run [file join $slow kick.raw] $edge]
    list [within {12e-9 0.1} [dict get $slow_fit tau_kick]] [within {6e-9 0.1} [dict get $slow_fit tau_kick]]
} -result {1 0}

test model_fit-1.5 "post script prints the fitted shape" -body {
    lassign [post post_kick.tcl $run] status output
    set figures [figures $output]
    list $status [within {1.2 1e-3} [dict get $figures tail_ma]] \
        [within {6 0.1} [dict get $figures tau_kick_ns]] [within {14 0.1} [dict get $figures delay_ns]]
} -result {0 1 1 1}

test model_fit-1.9 "bias stress peak from the edge on, oxide and drain-source pairs only" -body {
    lassign [post post_kick.tcl $run] status output
    list $status [dict get [figures $output] bias_stress_peak_v] \
        [string match "*xmirror.xc V*" $output]
} -result {0 1.4 1}

test model_fit-1.10 "a bias node missing from the raw file fails" -body {
    set missing [file join [scratch] missing_node]
    file mkdir $missing
    kick_raw [file join $missing kick.raw] $shape v(xmirror.mid)
    lassign [post post_kick.tcl $missing] status output
    list $status [string match "*xmirror.xb s v(xmirror.mid)*" $output] [dict exists [figures $output] tail_ma]
} -result {1 1 0}

test model_fit-1.11 "a run without its cells fails" -body {
    set bare [file join [scratch] bare]
    file mkdir $bare
    kick_raw [file join $bare kick.raw] $shape
    file delete [file join $bare cells.spice]
    lassign [post post_kick.tcl $bare] status output
    list $status [string match "*cells.spice: no such netlist*" $output]
} -result {1 1}

test model_fit-1.6 "missing raw file fails" -body {
    set empty [file join [scratch] empty]
    file mkdir $empty
    lindex [post post_kick.tcl $empty] 0
} -result 1

test model_fit-1.7 "truncated raw file fails" -body {
    set cut [file join [scratch] cut]
    file mkdir $cut
    copy_head [file join $run kick.raw] [file join $cut kick.raw] 0.6
    lindex [post post_kick.tcl $cut] 0
} -result 1

test model_fit-1.8 "a run that ends before the settled window fails" -body {
    set short [file join [scratch] short]
    file mkdir $short
    set time {0 50e-9 100e-9}
    write_raw [file join $short kick.raw] binary {time i(vtailmeter) i(vsupply)} \
        [list $time {0 1e-3 1e-3} {0 -1e-3 -1e-3}]
    lindex [post post_kick.tcl $short] 0
} -result 1

# growth of 1 /ns from 100 uV to a 0.6 V limit
set growing [swing {moment {expr {1e-4 * exp(1e9 * $moment) / sqrt(1 + (1e-4 * exp(1e9 * $moment) / 0.6) ** 2)}}} 0 40e-9]

test model_fit-2.1 "growth rate of an exponential start" -body {
    model_fit::growth $growing 0 40e-9
} -match within -result {1e9 0.03}

test model_fit-2.2 "half the growth rate is told apart" -body {
    set slow [swing {moment {expr {1e-4 * exp(0.5e9 * $moment) / sqrt(1 + (1e-4 * exp(0.5e9 * $moment) / 0.6) ** 2)}}} 0 60e-9]
    set rate [model_fit::growth $slow 0 60e-9]
    list [within {0.5e9 0.03} $rate] [within {1e9 0.03} $rate]
} -result {1 0}

test model_fit-2.3 "ring-down rate" -body {
    model_fit::decay [swing {moment {expr {0.6 * exp(-0.85e9 * $moment)}}} 0 10e-9] 0 10e-9
} -match within -result {0.85e9 0.03}

test model_fit-2.4 "too few peaks in the band fail" -body {
    model_fit::growth [swing {moment {expr {0.6}}} 0 5e-9] 0 5e-9
} -returnCodes error -match glob -result {*need four*}

test model_fit-3.1 "loop gain and its power of the tail share" -body {
    set decay 0.8e9
    set growths [lmap share {1 0.7} {expr {$decay * (2.5 * $share ** 0.7 - 1)}}]
    set gain [model_fit::loop_gain $decay {1 0.7} $growths]
    list [within {2.5 1e-6} [dict get $gain gain]] [within {0.7 1e-6} [dict get $gain gain_power]]
} -result {1 1}

test model_fit-3.2 "current-limited amplitude against the tail share" -body {
    set shares {1 1.3 0.7}
    set amplitudes [lmap share $shares {
        set loop [expr {2.5 * $share ** 0.7}]
        expr {0.8 * $share ** 0.9 * sqrt($loop * $loop - 1) / $loop}
    }]
    set law [model_fit::amplitude_law 2.5 0.7 $shares $amplitudes]
    list [within {0.8 1e-6} [dict get $law limit]] [within {0.9 1e-6} [dict get $law limit_power]]
} -result {1 1}

test model_fit-3.3 "no growth at a share is an error" -body {
    model_fit::loop_gain 0.8e9 {1 0.5} {0.8e9 -0.1e9}
} -returnCodes error -match glob -result {no growth*}

cleanupTests
