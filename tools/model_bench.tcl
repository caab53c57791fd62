set here [file dirname [file normalize [info script]]]
source [file join $here model_fit.tcl]

namespace eval model_bench {
    variable root [file dirname $::here]
    variable edge 10.05e-9
    variable final 100e-9

    # tail device over the mirror's input device (16 fingers against 3)
    variable mirror [expr {16.0 / 3}]

    # held-current run: settled share to t_high, 1.3 times to t_off, then cut
    variable t_high 22e-9
    variable t_off 32e-9
    variable t_stop 40e-9
    variable low_share 0.7
}

proc model_bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the model bench runs under signoff"
    }
    return $::env($name)
}

# a block run's deck: its title, the corner's header, the cells when asked,
# parameter lines, then the deck with its includes made absolute
proc model_bench::compose {deck name lines {cells 1}} {
    variable root
    set path [file join $root tb $deck]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set body [lassign [split $text "\n"] title]

    set output [list $title ".include [model_bench::environment SIGNOFF_HEADER]"]
    if {$cells} {
        lappend output ".include [model_bench::environment SIGNOFF_NETLIST]"
    }
    lappend output {*}$lines
    foreach line $body {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> include]} {
            set include [file normalize [file join [file dirname $path] $include]]
            if {![file isfile $include]} {
                error "$deck includes $include, which does not exist"
            }
            set line ".include $include"
        }
        lappend output $line
    }

    set target [file join [model_bench::environment SIGNOFF_DIR] $name.sp]
    set channel [open $target w]
    puts $channel [join $output "\n"]
    close $channel
    return $target
}

proc model_bench::simulate {deck name lines {cells 1}} {
    set folder [model_bench::environment SIGNOFF_DIR]
    set path [model_bench::compose $deck $name $lines $cells]
    set log [file join $folder $name.log]

    # each deck writes a raw file named after it, kept under the run's name
    set written [file join $folder [file rootname $deck].raw]
    set raw [file join $folder $name.raw]
    file delete $written $raw
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b $path >$log 2>@1}]
    } finally {
        cd $here
    }
    if {$status || ![file isfile $written]} {
        error "ngspice failed on $name (see $log)"
    }
    if {$written ne $raw} {
        file rename $written $raw
    }
    return $raw
}

proc model_bench::tail_current {raw start stop} {
    lassign [model_fit::load $raw {i(l.xtp.l1) i(l.xtn.l1)}] time drain_p drain_n
    set tail [lmap plus $drain_p minus $drain_n {expr {-$plus - $minus}}]
    return [model_fit::mean $time $tail $start $stop]
}

# bias blocks alone: the tail's share against time, and the supply current
proc model_bench::bias {} {
    variable edge
    set raw [model_bench::simulate kick.sp kick {}]
    return [model_fit::bias_run $raw $edge]
}

# core and tank at held tail currents: ring-down, growth and swing
proc model_bench::core {tail} {
    variable mirror
    variable t_high
    variable t_off
    variable t_stop
    variable low_share

    set settled [expr {$tail / $mirror}]
    set raw [model_bench::simulate model_core.sp model_core [list \
        ".param idiode=$settled start=1 t_high=$t_high t_off=$t_off"]]
    lassign [model_fit::trace $raw v(dp) v(dn)] time swing
    set trace [envelope::trace $time $swing]
    set window 8e-9
    set result [dict create \
        decay [model_fit::decay $trace [expr {$t_off + 1.5e-9}] $t_stop] \
        freq [envelope::frequency $time $swing [expr {$t_high - $window}] $t_high]]
    set shares [list \
        [expr {[model_bench::tail_current $raw [expr {$t_high - $window}] $t_high] / $tail}] \
        [expr {[model_bench::tail_current $raw [expr {$t_off - 5e-9}] $t_off] / $tail}]]
    set amplitudes [list [envelope::final $trace $t_high] [envelope::final $trace $t_off]]
    set growths [list [model_fit::growth $trace 2.1e-9 $t_high]]

    set raw [model_bench::simulate model_core.sp model_core_low [list \
        ".param idiode=$settled start=$low_share t_high=1 t_off=2"]]
    lassign [model_fit::trace $raw v(dp) v(dn)] time swing
    set trace [envelope::trace $time $swing]
    lappend shares [expr {[model_bench::tail_current $raw [expr {$t_stop - $window}] $t_stop] / $tail}]
    lappend amplitudes [envelope::final $trace $t_stop]
    lappend growths [model_fit::growth $trace 2.1e-9 $t_stop]

    set gain [model_fit::loop_gain [dict get $result decay] \
        [lmap index {0 2} {lindex $shares $index}] $growths]
    set law [model_fit::amplitude_law [dict get $gain gain] [dict get $gain gain_power] $shares $amplitudes]
    return [dict merge $result $gain $law [dict create shares $shares amplitudes $amplitudes growths $growths]]
}

proc model_bench::card {bias core} {
    set names {share tau_rise delay width kick tau_kick}
    set params [list freq [dict get $core freq] decay [dict get $core decay]]
    foreach name $names {
        lappend params $name [dict get $bias $name]
    }
    foreach name {gain gain_power limit limit_power} {
        lappend params $name [dict get $core $name]
    }
    lappend params tail [dict get $bias tail] rest [dict get $bias rest] sleep [dict get $bias sleep]
    set card ".model envelope_card tinstart_envelope"
    foreach {name value} $params {
        append card [format " %s=%.6g" $name $value]
    }
    return $card
}

proc model_bench::wakeup {raw positive negative} {
    variable edge
    variable final
    lassign [model_fit::trace $raw $positive $negative] time swing
    set trace [envelope::trace $time $swing]
    return [list [envelope::wakeup $trace $edge $final] [envelope::final $trace $final]]
}

proc model_bench::main {} {
    variable root
    set osdi [file join $root build model tinstart.osdi]
    if {![file isfile $osdi]} {
        error "$osdi is missing; make model builds it"
    }
    set bias [model_bench::bias]
    set core [model_bench::core [dict get $bias tail]]
    set card [model_bench::card $bias $core]
    set channel [open [file join [model_bench::environment SIGNOFF_DIR] model_card.sp] w]
    puts $channel $card
    close $channel

    set raw [model_bench::simulate model_envelope.sp model_envelope [list $card] 0]
    lassign [model_bench::wakeup $raw v(dp) v(dn)] wakeup amplitude

    set figures [model_fit::bias_figures $bias]
    lappend figures \
        decay_per_ns [expr {1e-9 * [dict get $core decay]}] \
        growth_per_ns [expr {1e-9 * [lindex [dict get $core growths] 0]}] \
        growth_low_per_ns [expr {1e-9 * [lindex [dict get $core growths] 1]}] \
        gain [dict get $core gain] \
        gain_power [dict get $core gain_power] \
        limit_v [dict get $core limit] \
        limit_power [dict get $core limit_power] \
        freq_ghz [expr {1e-9 * [dict get $core freq]}] \
        amp_mv [expr {1e3 * $amplitude}] \
        wakeup_ns [expr {1e9 * $wakeup}]

    set raw [model_bench::simulate model_wakeup.sp model_wakeup {}]
    lassign [model_bench::wakeup $raw v(xdut.dp) v(xdut.dn)] measured measured_amplitude
    lappend figures \
        wakeup_transistor_ns [expr {1e9 * $measured}] \
        amp_transistor_mv [expr {1e3 * $measured_amplitude}] \
        wakeup_error_pct [expr {100 * abs($wakeup - $measured) / $measured}]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch {model_bench::main} message]} {
    puts stderr "model_bench: $message"
    exit 1
}
