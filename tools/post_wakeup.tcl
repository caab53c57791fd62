set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here options.tcl]

proc options {arguments} {
    set options [dict create -dp v(dp) -dn v(dn) -outp v(outp) -outn v(outn) \
        -edge 10.05e-9 -final 500e-9]
    set options [parse_options $options $arguments]
    foreach key {-edge -final} {
        if {![string is double -strict [dict get $options $key]]} {
            error "$key needs a time in seconds"
        }
    }
    return $options
}

proc main {arguments} {
    set options [options $arguments]
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set raw [rawfile::load [file join $::env(SIGNOFF_DIR) wakeup.raw]]
    set time [rawfile::real $raw time]
    set tank [envelope::differential \
        [rawfile::real $raw [dict get $options -dp]] [rawfile::real $raw [dict get $options -dn]]]
    set output [envelope::differential \
        [rawfile::real $raw [dict get $options -outp]] [rawfile::real $raw [dict get $options -outn]]]
    set edge [dict get $options -edge]
    set final [dict get $options -final]

    set trace [envelope::trace $time $tank]
    set wakeup_ns [expr {1e9 * [envelope::wakeup $trace $edge $final]}]
    set amp_final_mv [expr {1e3 * [envelope::final $trace $final]}]
    set out_amp_mv [expr {1e3 * [envelope::final [envelope::trace $time $output] $final]}]

    # frequency over the 50 ns before the final time, the window of the power figure
    set freq_ghz [expr {1e-9 * [envelope::frequency $time $tank [expr {$final - 50e-9}] $final]}]
    set seed_floor_uv [expr {1e6 * [envelope::seed_floor $trace $edge $final]}]

    # on frequency: ten cycles at a time within 1 MHz of the final frequency
    set freq_settle_ns [expr {1e9 * [envelope::frequency_settle $time $tank $edge $final 1e6]}]

    foreach name {wakeup_ns amp_final_mv out_amp_mv freq_ghz seed_floor_uv freq_settle_ns} {
        puts [format "%s = %.6g" $name [set $name]]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "post_wakeup: $message"
    exit 1
}
