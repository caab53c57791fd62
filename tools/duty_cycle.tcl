set here [file dirname [file normalize [info script]]]
source [file join $here model_fit.tcl]

# the envelope model, fitted at tt by the model bench, through 100 wake-ups of
# 1 us on and 10 us off: energy and wake-up time of each
set cycles 100
set on 1e-6
set period 11e-6
set edge 10.05e-9
set supply 1.2

proc main {card folder} {
    global cycles on period edge supply
    set root [file dirname $::here]
    set osdi [file join $root build model tinstart.osdi]
    foreach path [list $card $osdi] {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }
    set channel [open $card r]
    set model [string trim [read $channel]]
    close $channel
    if {![string match ".model envelope_card tinstart_envelope *" $model]} {
        error "$card holds no envelope model card"
    }

    set folder [file normalize $folder]
    file mkdir $folder
    set stop [expr {$cycles * $period}]
    set deck [file join $folder duty_cycle.sp]
    set channel [open $deck w]
    puts $channel [join [list \
        "tinstart envelope model through $cycles wake-ups" \
        ".param vdd=$supply" \
        "vsupply vdd 0 {vdd}" \
        "ven enable 0 pulse(0 {vdd} 10n 100p 100p [expr {$on - 100e-12}] $period)" \
        "ren enable en 1k" \
        "nmodel en dp dn envelope vdd 0 envelope_card" \
        $model \
        ".control" \
        "pre_osdi $osdi" \
        "tran 0.5n $stop 0 0.5n" \
        "write duty_cycle.raw v(envelope) i(vsupply)" \
        ".endc" \
        ".end"] "\n"]
    close $channel

    # one thread, and none of the kit's models
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set here [pwd]
    cd $folder
    try {
        exec ngspice -b $deck >duty_cycle.log 2>@1
    } finally {
        cd $here
    }
    lassign [model_fit::load [file join $folder duty_cycle.raw] {v(envelope) i(vsupply)}] time envelope current

    set energies {}
    set wakeups {}
    set count [llength $time]
    set index 0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [expr {$cycle * $period}]
        set rise [expr {$start + $edge}]
        set fall [expr {$rise + $on}]
        set end [expr {$start + $period}]

        # envelope samples of the on time as the measurement's peaks, each
        # period read once from its first sample on
        while {$index < $count && [lindex $time $index] < $start} {
            incr index
        }
        set peaks {}
        set energy 0.0
        set previous {}
        for {set sample $index} {$sample < $count} {incr sample} {
            set moment [lindex $time $sample]
            if {$moment > $end} {
                break
            }
            set drawn [lindex $current $sample]
            if {$moment >= $rise && $moment <= $fall - 1e-9} {
                lappend peaks [list $moment [lindex $envelope $sample]]
            }
            if {$previous ne ""} {
                lassign $previous last_moment last_drawn
                set energy [expr {$energy - $supply * ($moment - $last_moment) * ($drawn + $last_drawn) / 2}]
            }
            set previous [list $moment $drawn]
        }
        set trace [dict create start $rise end [expr {$fall - 1e-9}] peaks $peaks]
        set wakeup [envelope::wakeup $trace $rise [expr {$fall - 1e-9}]]
        lappend wakeups [expr {1e9 * $wakeup}]
        lappend energies [expr {1e12 * $energy}]
        puts [format "cycle %3d: wakeup_ns = %.3f energy_pj = %.2f" [expr {$cycle + 1}] \
            [lindex $wakeups end] [lindex $energies end]]
    }
    puts [format "wakeup_ns: least %.3f, most %.3f" \
        [tcl::mathfunc::min {*}$wakeups] [tcl::mathfunc::max {*}$wakeups]]
    puts [format "energy_pj per wake-up: least %.2f, most %.2f, mean %.2f" \
        [tcl::mathfunc::min {*}$energies] [tcl::mathfunc::max {*}$energies] \
        [expr {[tcl::mathop::+ {*}$energies] / $cycles}]]
}

if {$argc != 2} {
    puts stderr "usage: duty_cycle.tcl MODEL_CARD FOLDER"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    puts stderr "duty_cycle: $message"
    exit 1
}
