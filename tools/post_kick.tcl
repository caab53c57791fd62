set here [file dirname [info script]]
source [file join $here model_fit.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set bias [model_fit::bias_run [file join $::env(SIGNOFF_DIR) kick.raw] 10.05e-9]
    set figures [model_fit::bias_figures $bias]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch main message]} {
    puts stderr "post_kick: $message"
    exit 1
}
