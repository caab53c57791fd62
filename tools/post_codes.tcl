set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here tone.tcl]

# the codes deck: code 0 until 30 ns, then each code for 20 ns
proc window_end {code} {
    expr {30e-9 + 20e-9 * $code}
}

proc main {} {
    set raw [rawfile::load [file join [tone::run_folder] codes.raw]]
    set time [rawfile::real $raw time]
    set tank [envelope::differential [rawfile::real $raw v(xdut.dp)] [rawfile::real $raw v(xdut.dn)]]
    set frequencies {}
    for {set code 0} {$code < 8} {incr code} {
        set end [window_end $code]
        set frequency [envelope::frequency $time $tank [expr {$end - 10e-9}] $end]
        tone::figure [format "freq_code%d_ghz = %.6g" $code [expr {1e-9 * $frequency}]]
        lappend frequencies $frequency
    }

    # a step that raises the frequency counts as negative
    set steps [lmap step [tone::steps $frequencies] {expr {-$step}}]
    tone::figure [format "min_step_mhz = %.6g" [tcl::mathfunc::min {*}$steps]]
    tone::figure [format "max_step_mhz = %.6g" [tcl::mathfunc::max {*}$steps]]
}

if {[catch main message]} {
    puts stderr "post_codes: $message"
    exit 1
}
tone::report
