namespace eval kit_rules {
    variable here [file dirname [file normalize [info script]]]
    source [file join $here netlist.tcl]
    variable figures {
        lub_nplus lub_ties lub_far_um2 lub_worst_um
        wide_space_m1 wide_space_m2to5 wide_space_10um wide_space_tm2
    }
}

proc kit_rules::check_gds {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[file size $path] == 0} {
        error "$path: empty file"
    }
    set channel [open $path rb]
    set head [read $channel 4]
    close $channel
    if {$head ne "\x00\x06\x00\x02"} {
        error "$path: not a GDSII stream"
    }
}


# name = number lines of the report, every one of them
proc kit_rules::read_report {path} {
    variable figures
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    set values [dict create]
    foreach line $lines {
        if {![regexp {^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$} $line -> name value]
                || $name ni $figures || ![string is double -strict $value]} {
            error "unreadable report line: $line"
        }
        if {[dict exists $values $name]} {
            error "figure $name reported twice"
        }
        dict set values $name $value
    }
    foreach name $figures {
        if {$name ne "lub_worst_um" && ![dict exists $values $name]} {
            error "figure $name missing from the report"
        }
    }

    # a worst distance exists once there is N+ and a tie
    set measured [expr {[dict get $values lub_nplus] > 0 && [dict get $values lub_ties] > 0}]
    if {$measured != [dict exists $values lub_worst_um]} {
        error "lub_worst_um does not match the N+ and tie counts"
    }
    return $values
}

proc kit_rules::measure {gds {top ""}} {
    variable here
    set gds [file normalize $gds]
    check_gds $gds
    check_netlist $top

    close [file tempfile report /tmp/kit_rules.txt]
    try {
        set status [catch {
            exec timeout 1800 klayout -b -r [file join $here kit_rules.drc] \
                -rd gds=$gds -rd top=$top -rd report=$report 2>@1
        } output]
        if {$status} {
            error "klayout failed: [string trim $output]"
        }
        return [read_report $report]
    } finally {
        file delete $report
    }
}

proc kit_rules::main {arguments} {
    variable figures
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh layout/kit_rules.tcl GDS ?TOPCELL?"
    }
    set values [measure {*}$arguments]
    foreach name $figures {
        if {[dict exists $values $name]} {
            puts "$name = [dict get $values $name]"
        }
    }
}

# sourced by the tests, run by signoff
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {kit_rules::main $argv} message]} {
        puts stderr "kit_rules: $message"
        exit 1
    }
}
