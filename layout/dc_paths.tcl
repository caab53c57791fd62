namespace eval dc_paths {
    variable here [file dirname [file normalize [info script]]]
    source [file join $here netlist.tcl]
    variable figures {
        dc_tail_return_ohm dc_tail_ohm dc_tail_outer_ohm dc_tail_sources_ohm dc_dp_ohm dc_dn_ohm dc_iref_ohm dc_vtail_ohm
        dc_vss_ohm dc_vdd_ohm dc_varactor_drop_ohm
        dc_density_m1_ratio dc_density_m2to5_ratio dc_density_via1to4_ratio dc_density_topvia1_ratio
        dc_density_topmetal1_ratio dc_density_topvia2_ratio dc_density_topmetal2_ratio
    }
}

# the dc lines of the layout script's log: every figure once, each a number. A log without the
# closing rule-check count is from a script that stopped early.
proc dc_paths::read_log {path} {
    variable figures
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^magic_drc_total = \d+$} $text]} {
        error "$path: the layout script did not finish"
    }
    set values [dict create]
    foreach line [split $text "\n"] {
        if {![string match dc_* $line] || [regexp {^dc_\w+: } $line]} {
            continue
        }
        if {![regexp {^(dc_\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$} $line -> name value]
                || ![string is double -strict $value] || $name ni $figures} {
            error "unreadable line: $line"
        }
        if {[dict exists $values $name]} {
            error "figure $name reported twice"
        }
        dict set values $name $value
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "figure $name missing from $path"
        }
    }
    return $values
}

proc dc_paths::main {arguments} {
    variable figures
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh layout/dc_paths.tcl LOG ?TOPCELL?"
    }
    lassign $arguments log top
    check_netlist $top
    set values [read_log [file normalize $log]]
    foreach name $figures {
        puts "$name = [dict get $values $name]"
    }
}

# sourced by the tests, run by signoff
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {dc_paths::main $argv} message]} {
        puts stderr "dc_paths: $message"
        exit 1
    }
}
