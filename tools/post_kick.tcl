set here [file dirname [info script]]
source [file join $here model_fit.tcl]
source [file join $here stress.tcl]

# enable edge of the kick deck
set edge 10e-9

# largest gate-source, gate-drain, gate-bulk or drain-source voltage of any
# bias block device from the edge to the end, with the device and pair
proc bias_stress {folder} {
    set deck [file join $stress::root tb kick.sp]
    set netlists [concat [lsort [glob -directory [file join $stress::root spice] *.sp]] \
        [list [file join $folder cells.spice]]]
    set devices [stress::load $deck $netlists {bias_ref bias_mirror}]
    set raw [rawfile::load [file join $folder kick.raw]]
    stress::check_nodes $raw $devices
    set time [rawfile::real $raw time]
    set peaks [stress::peaks $raw $devices [stress::span $time $::edge [lindex $time end]]]
    return [stress::worst $peaks {gs gd gb ds}]
}

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    set bias [model_fit::bias_run [file join $folder kick.raw] [expr {$::edge + 0.05e-9}]]
    set figures [model_fit::bias_figures $bias]
    lassign [bias_stress $folder] stress device pair
    lappend figures bias_stress_peak_v $stress
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    puts stderr "bias_stress_peak_v: $device V$pair"
}

if {[catch main message]} {
    puts stderr "post_kick: $message"
    exit 1
}
