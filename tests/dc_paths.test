source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root layout dc_paths.tcl]

set folder [file join [scratch] dc_paths]
file mkdir $folder

# a layout log as layout/core.tcl writes it, with the dc lines given
proc layout_log {lines {finished 1}} {
    set path [file join $::folder core.log]
    set channel [open $path w]
    puts $channel "wire_dp_ohm = 0.2245"
    puts $channel [join $lines "\n"]
    if {$finished} {
        puts $channel "core size: 60.80 x 237.42 um"
        puts $channel "magic_drc_total = 0"
    }
    close $channel
    return $path
}

# every figure with a distinct value, its index
proc whole {} {
    set lines {}
    set index 0
    foreach name $dc_paths::figures {
        lappend lines "dc_density_m1: worst m1 on tail" "$name = [incr index].5"
    }
    return $lines
}

test dc_paths-1.1 "whole log, figures read by name" -body {
    set values [dc_paths::read_log [layout_log [whole]]]
    list [dict get $values dc_tail_return_ohm] [dict get $values dc_density_topmetal2_ratio] [dict size $values]
} -result {1.5 18.5 18}

test dc_paths-1.2 "detail lines with a colon are passed over" -body {
    dict get [dc_paths::read_log [layout_log [linsert [whole] 0 "dc_tail_return: collector, straps"]]] dc_vdd_ohm
} -result 10.5

test dc_paths-2.1 "missing log" -body {
    dc_paths::read_log [file join $folder absent.log]
} -returnCodes error -match glob -result {*absent.log: no such file}

test dc_paths-2.2 "log of a script that stopped before the rule check" -body {
    dc_paths::read_log [layout_log [whole] 0]
} -returnCodes error -match glob -result {*did not finish}

test dc_paths-2.3 "figure missing" -body {
    dc_paths::read_log [layout_log [lsearch -all -inline -not -glob [whole] dc_iref_ohm*]]
} -returnCodes error -match glob -result {figure dc_iref_ohm missing from *}

test dc_paths-2.4 "figure that is not a number" -body {
    dc_paths::read_log [layout_log [lreplace [whole] 1 1 "dc_tail_return_ohm = nan"]]
} -returnCodes error -result {unreadable line: dc_tail_return_ohm = nan}

test dc_paths-2.5 "figure printed twice" -body {
    dc_paths::read_log [layout_log [concat [whole] {"dc_dp_ohm = 1.0"}]]
} -returnCodes error -result {figure dc_dp_ohm reported twice}

test dc_paths-2.6 "unknown dc figure" -body {
    dc_paths::read_log [layout_log [concat [whole] {"dc_gate_ohm = 1.0"}]]
} -returnCodes error -result {unreadable line: dc_gate_ohm = 1.0}

file delete -force $folder
cleanupTests
