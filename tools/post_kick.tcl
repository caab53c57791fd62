set here [file dirname [info script]]
source [file join $here model_fit.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set bias [model_fit::bias_run [file join $::env(SIGNOFF_DIR) kick.raw] 10.05e-9]
    set figures [list \
        tail_ma [expr {1e3 * [dict get $bias tail]}] \
        rise_ns [expr {1e9 * [dict get $bias rise]}] \
        share [dict get $bias share] \
        tau_rise_ns [expr {1e9 * [dict get $bias tau_rise]}] \
        delay_ns [expr {1e9 * [dict get $bias delay]}] \
        kick [dict get $bias kick] \
        tau_kick_ns [expr {1e9 * [dict get $bias tau_kick]}] \
        tail_fit_rms_pct [expr {100 * [dict get $bias rms]}] \
        idd_rest_ma [expr {1e3 * [dict get $bias rest]}]]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch main message]} {
    puts stderr "post_kick: $message"
    exit 1
}
