set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here tone.tcl]

proc main {} {
    set folder [tone::run_folder]
    set frequencies {}
    for {set code 0} {$code < 8} {incr code} {
        set raw [rawfile::load [file join $folder codes_$code.raw]]
        set frequency [lindex [tone::measure $raw v(xdut.dp) v(xdut.dn)] 0]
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
