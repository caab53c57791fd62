set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here tone.tcl]

# five vtune steps of a quarter of vdd, codes 0 and 7
proc main {} {
    set folder [tone::run_folder]
    set ranges {}
    set rises {}
    set gate_bulk {}
    foreach code {0 7} {
        set frequencies {}
        for {set step 0} {$step <= 4} {incr step} {
            set raw [rawfile::load [file join $folder tune_${code}_$step.raw]]
            set frequency [lindex [tone::measure $raw v(xdut.dp) v(xdut.dn) 20e-9] 0]
            tone::figure [format "freq_code%d_step%d_ghz = %.6g" $code $step [expr {1e-9 * $frequency}]]
            lappend frequencies $frequency
            foreach gate {v(xdut.xcore.vgp) v(xdut.xcore.vgn)} {
                lappend gate_bulk [tone::peak $raw {gate tune} {expr {abs($gate - $tune)}} \
                    [list $gate v(vtune)] 20e-9]
            }
        }

        # a step that lowers the frequency counts as negative
        set steps [tone::steps $frequencies]
        set range [expr {1e-6 * ([lindex $frequencies end] - [lindex $frequencies 0])}]
        tone::figure [format "range_code%d_mhz = %.6g" $code $range]
        tone::figure [format "min_rise_code%d_mhz = %.6g" $code [tcl::mathfunc::min {*}$steps]]
        lappend ranges $range
        lappend rises {*}$steps
    }
    tone::figure [format "min_range_mhz = %.6g" [tcl::mathfunc::min {*}$ranges]]
    tone::figure [format "min_rise_mhz = %.6g" [tcl::mathfunc::min {*}$rises]]
    tone::figure [format "varactor_vgb_peak_v = %.4g" [tcl::mathfunc::max {*}$gate_bulk]]
}

if {[catch main message]} {
    puts stderr "post_tune: $message"
    exit 1
}
tone::report
