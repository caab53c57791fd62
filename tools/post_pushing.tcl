set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here tone.tcl]

proc main {} {
    set folder [tone::run_folder]
    set frequencies {}
    foreach side {low high} {
        set raw [rawfile::load [file join $folder pushing_$side.raw]]
        lappend frequencies [lindex [tone::measure $raw v(xdut.dp) v(xdut.dn)] 0]
    }
    lassign $frequencies low high
    tone::figure [format "freq_low_ghz = %.6g" [expr {1e-9 * $low}]]
    tone::figure [format "freq_high_ghz = %.6g" [expr {1e-9 * $high}]]
    tone::figure [format "pushing_mhz_per_v = %.6g" [expr {1e-6 * abs($high - $low) / (1.26 - 1.14)}]]
}

if {[catch main message]} {
    puts stderr "post_pushing: $message"
    exit 1
}
tone::report
