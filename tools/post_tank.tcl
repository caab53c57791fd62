set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here zport.tcl]

# q, inductance in nH at 2.4 GHz and self-resonance in GHz of one port
proc port {path} {
    set raw [rawfile::load $path]
    if {![dict get $raw complex]} {
        error "$path: not an AC sweep"
    }
    set frequencies [rawfile::real $raw frequency]
    set impedances [rawfile::vector $raw v(p)]
    return [list \
        [zport::quality $frequencies $impedances 2.4e9] \
        [expr {1e9 * [zport::inductance $frequencies $impedances 2.4e9]}] \
        [expr {1e-9 * [zport::self_resonance $frequencies $impedances]}]]
}

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    lassign [port [file join $::env(SIGNOFF_DIR) tank_drain.raw]] q_drain l_drain_nh srf_drain_ghz
    lassign [port [file join $::env(SIGNOFF_DIR) tank_gate.raw]] q_gate l_gate_nh srf_gate_ghz

    foreach name {q_drain q_gate l_drain_nh l_gate_nh srf_drain_ghz srf_gate_ghz} {
        puts [format "%s = %.6g" $name [set $name]]
    }
}

if {[catch main message]} {
    puts stderr "post_tank: $message"
    exit 1
}
