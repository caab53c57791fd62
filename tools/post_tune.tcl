set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here tone.tcl]

# the tune deck: end of each vtune level's window, in steps of vdd/4, and
# the vdd/8 step whose settling is timed
set levels {0 {25e-9 50e-9 75e-9 160e-9 185e-9} 7 {315e-9 290e-9 265e-9 240e-9 215e-9}}
set step 75.05e-9
set step_end 135e-9

proc main {} {
    set raw [rawfile::load [file join [tone::run_folder] tune.raw]]
    set time [rawfile::real $raw time]
    set tank [envelope::differential [rawfile::real $raw v(xdut.dp)] [rawfile::real $raw v(xdut.dn)]]

    # frequencies over the last 10 ns of each level, vtune 0 to vdd; a step
    # that lowers the frequency counts as negative
    set ranges {}
    set rises {}
    foreach {code ends} $::levels {
        set frequencies {}
        set index 0
        foreach end $ends {
            set frequency [envelope::frequency $time $tank [expr {$end - 10e-9}] $end]
            tone::figure [format "freq_code%d_step%d_ghz = %.6g" $code $index [expr {1e-9 * $frequency}]]
            lappend frequencies $frequency
            incr index
        }
        set steps [tone::steps $frequencies]
        set range [expr {1e-6 * ([lindex $frequencies end] - [lindex $frequencies 0])}]
        tone::figure [format "range_code%d_mhz = %.6g" $code $range]
        tone::figure [format "min_rise_code%d_mhz = %.6g" $code [tcl::mathfunc::min {*}$steps]]
        lappend ranges $range
        lappend rises {*}$steps
    }
    tone::figure [format "min_range_mhz = %.6g" [tcl::mathfunc::min {*}$ranges]]
    tone::figure [format "min_rise_mhz = %.6g" [tcl::mathfunc::min {*}$rises]]

    # the vdd/8 step at code 0: the ten-cycle frequency against the last 20 ns
    set before [envelope::frequency $time $tank [expr {$::step - 10e-9}] $::step]
    set after [envelope::frequency $time $tank [expr {$::step_end - 20e-9}] $::step_end]
    set settle [envelope::frequency_settle $time $tank $::step $::step_end 1e6 10 20e-9]
    tone::figure [format "step_mhz = %.6g" [expr {1e-6 * ($after - $before)}]]
    tone::figure [format "settle_ns = %.6g" [expr {1e9 * $settle}]]

    set gate_bulk {}
    foreach gate {v(xdut.xcore.vgp) v(xdut.xcore.vgn)} {
        lappend gate_bulk [tone::peak $raw {gate tune} {expr {abs($gate - $tune)}} \
            [list $gate v(vtune)] [tone::since $raw 0]]
    }
    tone::figure [format "varactor_vgb_peak_v = %.4g" [tcl::mathfunc::max {*}$gate_bulk]]
}

if {[catch main message]} {
    puts stderr "post_tune: $message"
    exit 1
}
tone::report
