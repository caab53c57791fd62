set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here tone.tcl]

# the tune_curves deck: first level ends at 30 ns, then one every 20 ns
set levels 20
set first_end 30e-9
set level_length 20e-9
set window 10e-9

# code and vtune are read back from the run rather than from the schedule,
# because vtune still trails its source by up to 16 mV at the end of a level
proc level {raw end} {
    set vdd [tone::mean $raw v(vdd) $::window $end]
    set code 0
    foreach bit {v(code2) v(code1) v(code0)} {
        set low [tone::mean $raw $bit 1e-9 [expr {$end - $::window + 1e-9}]]
        set high [tone::mean $raw $bit 1e-9 $end]
        if {($low > $vdd / 2) != ($high > $vdd / 2)} {
            error "$bit changes within the window that ends at $end s"
        }
        set code [expr {2 * $code + ($high > $vdd / 2)}]
    }
    set vtune [tone::mean $raw v(vtune) $::window $end]
    return [list $code $vtune]
}

proc main {} {
    set folder [tone::run_folder]
    set raw [rawfile::load [file join $folder tune_curves.raw]]
    set time [rawfile::real $raw time]
    set tank [envelope::differential [rawfile::real $raw v(xdut.dp)] [rawfile::real $raw v(xdut.dn)]]

    set rows {}
    set curves [dict create]
    for {set index 0} {$index < $::levels} {incr index} {
        set end [expr {$::first_end + $index * $::level_length}]
        lassign [level $raw $end] code vtune
        set frequency [envelope::frequency $time $tank [expr {$end - $::window}] $end]
        lappend rows [format "%d\t%.4f\t%.6f" $code $vtune [expr {1e-9 * $frequency}]]
        dict lappend curves $code $frequency
    }

    # lowest and highest frequency of each code
    set codes [lsort -integer [dict keys $curves]]
    set ends [dict create]
    foreach code $codes {
        set frequencies [dict get $curves $code]
        set low [tcl::mathfunc::min {*}$frequencies]
        set high [tcl::mathfunc::max {*}$frequencies]
        dict set ends $code [list $low $high]
        tone::figure [format "low_code%d_ghz = %.6g" $code [expr {1e-9 * $low}]]
        tone::figure [format "high_code%d_ghz = %.6g" $code [expr {1e-9 * $high}]]
    }

    # each higher code sits lower in frequency, and its top must pass the
    # bottom of the code before for the band to have no gap
    foreach lower [lrange $codes 0 end-1] higher [lrange $codes 1 end] {
        set overlap [expr {1e-6 * ([lindex [dict get $ends $higher] 1] - [lindex [dict get $ends $lower] 0])}]
        tone::figure [format "overlap_code%d_%d_mhz = %.6g" $lower $higher $overlap]
    }

    set channel [open [file join $folder freq.tsv] w]
    puts $channel "code\tvtune_v\tfreq_ghz"
    puts $channel [join $rows "\n"]
    close $channel
}

if {[catch main message]} {
    puts stderr "post_tune_curves: $message"
    exit 1
}
tone::report
