set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here tone.tcl]

proc main {} {
    set raw [rawfile::load [file join [tone::run_folder] core_swing.raw]]
    lassign [tone::measure $raw v(dp) v(dn)] frequency amplitude
    tone::figure [format "amp_code7_mv = %.6g" [expr {1e3 * $amplitude}]]
    tone::figure [format "freq_code7_ghz = %.6g" [expr {1e-9 * $frequency}]]
}

if {[catch main message]} {
    puts stderr "post_core_swing: $message"
    exit 1
}
tone::report
