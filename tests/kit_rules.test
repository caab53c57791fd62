source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $cases kit_rule_cases.tcl]
source [file join $root layout kit_rules.tcl]

set folder [kit_rule_cases::draw [file join [scratch] kit_rules]]

# exit status and combined output of one layout script
proc layout_script {script args} {
    set status [catch {
        exec -ignorestderr [info nameofexecutable] [file join $::root layout $script] {*}$args 2>@1
    } output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# each case is measured once, because klayout takes seconds to start
set runs [dict create]
proc run_case {name} {
    if {![dict exists $::runs $name]} {
        dict set ::runs $name [layout_script kit_rules.tcl [file join $::folder $name.gds]]
    }
    dict get $::runs $name
}

# status, then every figure that is absent or off
proc measured {name expectations} {
    lassign [run_case $name] status output
    list $status [mismatches [figures $output] $expectations]
}

# wide-metal counts, all zero but those given
proc counts {args} {
    set triples {}
    dict for {name value} [dict merge {
        wide_space_m1 0 wide_space_m2to5 0 wide_space_10um 0 wide_space_tm2 0
    } $args] {
        lappend triples $name $value 0
    }
    return $triples
}

# a layout script run as signoff runs it, beside a netlist holding one subcircuit
proc beside_netlist {cell script args} {
    set path [file join $::folder cells.spice]
    set channel [open $path w]
    puts $channel "* extracted\n.subckt $cell a b\nr1 a b 1k\n.ends"
    close $channel
    set ::env(SIGNOFF_NETLIST) $path
    try {
        layout_script $script {*}$args
    } finally {
        unset ::env(SIGNOFF_NETLIST)
    }
}

# a report as kit_rules.drc writes it
proc report {lines} {
    set path [file join $::folder report.txt]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

# LU.b
test kit_rules-1.1 "N+ whose far edge is 12 um from the tie" -body {
    measured lub_near [concat {
        lub_nplus 1 0 lub_ties 1 0 lub_far_um2 0 0 lub_worst_um 12.0 1e-3
    } [counts]]
} -result {0 {}}

test kit_rules-1.2 "N+ reaching 30 um from the tie, 20 um2 of it beyond 20 um" -body {
    measured lub_far [concat {
        lub_nplus 1 0 lub_ties 1 0 lub_far_um2 20.0 1e-3 lub_worst_um 30.0 1e-3
    } [counts]]
} -result {0 {}}

# wide-metal spacing
test kit_rules-2.1 "two 0.5 um Metal1 lines 0.23 um apart" -body {
    measured metal1_pass [counts]
} -result {0 {}}

test kit_rules-2.2 "two 0.5 um Metal1 lines 0.2 um apart" -body {
    measured metal1_fail [counts wide_space_m1 1]
} -result {0 {}}

test kit_rules-2.3 "Metal2 to Metal5 at 0.25 um beside 0.5 um lines" -body {
    measured metal2to5_pass [counts]
} -result {0 {}}

test kit_rules-2.4 "Metal2 to Metal5 at 0.22 um, one place on each layer" -body {
    measured metal2to5_fail [counts wide_space_m2to5 4]
} -result {0 {}}

test kit_rules-2.5 "12 um lines at 0.65 um over 20 um" -body {
    measured wide10_pass [counts]
} -result {0 {}}

test kit_rules-2.6 "12 um lines at 0.5 um over 20 um on Metal1 and Metal5" -body {
    measured wide10_fail [counts wide_space_10um 2]
} -result {0 {}}

test kit_rules-2.7 "TopMetal2 at 5.5 um beside a 6 um line over 60 um" -body {
    measured topmetal2_pass [counts]
} -result {0 {}}

test kit_rules-2.8 "TopMetal2 at 4 um beside a 6 um line over 60 um" -body {
    measured topmetal2_fail [counts wide_space_tm2 1]
} -result {0 {}}

test kit_rules-2.9 "no worst distance without N+ or ties" -body {
    lassign [run_case metal1_pass] status output
    list $status [dict exists [figures $output] lub_worst_um] [dict get [figures $output] lub_nplus]
} -result {0 0 0}

# broken layouts
test kit_rules-3.1 "missing GDS" -body {
    layout_script kit_rules.tcl [file join $folder absent.gds]
} -match glob -result {1 {*no such file*}}

test kit_rules-3.2 "GDS cut in half" -body {
    copy_head [file join $folder lub_far.gds] [file join $folder half.gds] 0.5
    layout_script kit_rules.tcl [file join $folder half.gds]
} -match glob -result {1 {*klayout failed*}}

test kit_rules-3.3 "empty file" -body {
    close [open [file join $folder zero.gds] w]
    layout_script kit_rules.tcl [file join $folder zero.gds]
} -match glob -result {1 {*empty file*}}

test kit_rules-3.4 "text in place of a GDS" -body {
    file copy -force [file join $cases kit_rule_cases.tcl] [file join $folder text.gds]
    layout_script kit_rules.tcl [file join $folder text.gds]
} -match glob -result {1 {*not a GDSII stream*}}

test kit_rules-3.5 "top cell with no shapes" -body {
    layout_script kit_rules.tcl [file join $folder empty.gds]
} -match glob -result {1 {*holds no shapes*}}

test kit_rules-3.6 "top cell not in the GDS" -body {
    layout_script kit_rules.tcl [file join $folder lub_far.gds] core
} -match glob -result {1 {*no cell core*}}

test kit_rules-3.7 "netlist without the cell measured" -body {
    beside_netlist core kit_rules.tcl [file join $folder lub_far.gds] case
} -match glob -result {1 {*holds no cell case*}}

test kit_rules-3.8 "netlist holding the cell measured" -body {
    set path [file join $folder cells.spice]
    set channel [open $path w]
    puts $channel "* extracted\n.SUBCKT other a\n.ends\n.subckt case a b\n.ends"
    close $channel
    set env(SIGNOFF_NETLIST) $path
    try {
        kit_rules::check_netlist case
    } finally {
        unset env(SIGNOFF_NETLIST)
    }
} -result {}

test kit_rules-3.9 "netlist but no top cell named" -body {
    beside_netlist case kit_rules.tcl [file join $folder lub_far.gds]
} -match glob -result {1 {*name the top cell*}}

# report lines
test kit_rules-4.1 "whole report" -body {
    dict get [kit_rules::read_report [report {
        "lub_nplus = 3" "lub_ties = 2" "lub_far_um2 = 0" "lub_worst_um = 14.25"
        "wide_space_m1 = 0" "wide_space_m2to5 = 1" "wide_space_10um = 0" "wide_space_tm2 = 0"
    }]] lub_worst_um
} -result 14.25

test kit_rules-4.2 "line that is not a figure" -body {
    kit_rules::read_report [report {
        "lub_nplus = 3" "lub_ties = 2" "lub_far_um2 = nan" "lub_worst_um = 14.25"
        "wide_space_m1 = 0" "wide_space_m2to5 = 1" "wide_space_10um = 0" "wide_space_tm2 = 0"
    }]
} -returnCodes error -match glob -result {unreadable report line: lub_far_um2 = nan}

test kit_rules-4.3 "figure missing" -body {
    kit_rules::read_report [report {
        "lub_nplus = 3" "lub_ties = 2" "lub_far_um2 = 0" "lub_worst_um = 14.25"
        "wide_space_m1 = 0" "wide_space_10um = 0" "wide_space_tm2 = 0"
    }]
} -returnCodes error -result {figure wide_space_m2to5 missing from the report}

test kit_rules-4.4 "worst distance missing where N+ and ties exist" -body {
    kit_rules::read_report [report {
        "lub_nplus = 3" "lub_ties = 2" "lub_far_um2 = 0"
        "wide_space_m1 = 0" "wide_space_m2to5 = 1" "wide_space_10um = 0" "wide_space_tm2 = 0"
    }]
} -returnCodes error -match glob -result {lub_worst_um does not match*}

# magic
test kit_rules-5.1 "clean GDS" -body {
    layout_script magic_drc.tcl [file join $folder metal1_pass.gds]
} -result {0 {magic_drc_errors = 0}}

# magic marks a gap between two wide lines on both of them
test kit_rules-5.2 "GDS with two wide Metal1 lines too close" -body {
    layout_script magic_drc.tcl [file join $folder metal1_fail.gds]
} -result {0 {magic_drc_errors = 2}}

test kit_rules-5.3 "magic cell with two wide Metal1 lines too close" -body {
    layout_script magic_drc.tcl [file join $folder metal1_fail.mag]
} -result {0 {magic_drc_errors = 2}}

test kit_rules-5.4 "missing magic cell" -body {
    layout_script magic_drc.tcl [file join $folder absent.mag]
} -match glob -result {1 {*no such file*}}

test kit_rules-5.5 "GDS cut in half" -body {
    copy_head [file join $folder metal1_fail.gds] [file join $folder half_metal1.gds] 0.5
    layout_script magic_drc.tcl [file join $folder half_metal1.gds]
} -match glob -result {1 {*Error while reading*}}

test kit_rules-5.6 "top cell with no shapes" -body {
    layout_script magic_drc.tcl [file join $folder empty.gds]
} -match glob -result {1 {*holds no shapes*}}

test kit_rules-5.7 "magic cell cut short" -body {
    copy_head [file join $folder metal1_fail.mag] [file join $folder cut.mag] 0.5
    layout_script magic_drc.tcl [file join $folder cut.mag]
} -match glob -result {1 {*not a whole magic file*}}

test kit_rules-5.8 "netlist without the cell checked" -body {
    beside_netlist core magic_drc.tcl [file join $folder metal1_fail.mag]
} -match glob -result {1 {*holds no cell metal1_fail*}}

test kit_rules-5.9 "netlist holding the cell checked" -body {
    beside_netlist metal1_pass magic_drc.tcl [file join $folder metal1_pass.mag]
} -result {0 {magic_drc_errors = 0}}

file delete -force [scratch]
cleanupTests
