set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here worst.tcl]
source [file join $here options.tcl]

proc options {arguments} {
    parse_options [dict create -dp v(dp) -dn v(dn) -enable v(enable)] $arguments
}

# crossings of half the enable's swing, interpolated
proc edges {time enable direction} {
    set low [tcl::mathfunc::min {*}$enable]
    set high [tcl::mathfunc::max {*}$enable]
    if {$high - $low < 0.1} {
        error "the enable trace does not switch (from $low V to $high V)"
    }
    set half [expr {($low + $high) / 2.0}]
    set sign [expr {$direction eq "rising" ? 1 : -1}]
    set shifted [lmap value $enable {expr {$sign * ($value - $half)}}]
    return [envelope::crossings $time $shifted [lindex $time 0] [lindex $time end]]
}

# every rising edge of enable is a re-wake, read until 1 ns before the next
# falling edge or the end of the run; the figure is the worst of them
proc main {arguments} {
    set options [options $arguments]
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set raw [rawfile::load [file join $::env(SIGNOFF_DIR) rewake.raw]]
    set time [rawfile::real $raw time]
    set enable [rawfile::real $raw [dict get $options -enable]]
    set tank [envelope::differential \
        [rawfile::real $raw [dict get $options -dp]] [rawfile::real $raw [dict get $options -dn]]]
    set trace [envelope::trace $time $tank]

    set rising [edges $time $enable rising]
    set falling [edges $time $enable falling]
    if {[llength $rising] == 0} {
        error "no rising edge of enable in the run"
    }

    set figures {}
    set count 0
    foreach edge $rising {
        set stop [lindex $time end]
        foreach moment $falling {
            if {$moment > $edge} {
                set stop $moment
                break
            }
        }
        lappend figures rewake_[incr count]_ns [expr {1e9 * [envelope::wakeup $trace $edge [expr {$stop - 1e-9}]]}]
    }
    lassign [worst::pick $figures] worst
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "rewake_ns = %.6g" $worst]
}

if {[catch {main $argv} message]} {
    puts stderr "post_rewake: $message"
    exit 1
}
