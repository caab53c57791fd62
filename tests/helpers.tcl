package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tools [file join $root tools]
set cases [file join $root tests cases]
set synthetic [file join $cases synthetic]

# value within a relative tolerance, written as -result {value tolerance}
proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}
}
customMatch within within

# simulator outputs go to a scratch folder under /tmp
proc scratch {} {
    set folder [file join /tmp tinstart-tests-[pid]]
    file mkdir $folder
    return $folder
}

proc simulate {deck folder} {
    set here [pwd]
    cd $folder
    try {
        exec -ignorestderr ngspice -b [file join $::cases $deck]
    } finally {
        cd $here
    }
}

# exit status and combined output of one post script
proc post {script folder args} {
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {
        exec -ignorestderr [info nameofexecutable] [file join $::tools $script] {*}$args 2>@1
    } output options]
    unset ::env(SIGNOFF_DIR)
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# name = number lines as a dict
proc figures {output} {
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc copy_head {source target fraction} {
    set channel [open $source rb]
    set data [read $channel]
    close $channel
    set channel [open $target wb]
    puts -nonewline $channel [string range $data 0 [expr {int([string length $data] * $fraction) - 1}]]
    close $channel
}

# cut an ascii raw file in the middle of a line about halfway through
proc cut_line {source target} {
    set channel [open $source rb]
    set data [read $channel]
    close $channel
    set middle [expr {[string length $data] / 2}]
    set start [string last "\n" $data $middle]
    set end [string first "\n" $data $middle]
    set channel [open $target wb]
    puts -nonewline $channel [string range $data 0 [expr {($start + $end) / 2}]]
    close $channel
}

# whole points removed, every line complete
proc drop_points {source target} {
    set channel [open $source rb]
    set data [read $channel]
    close $channel
    set end [string first "\n\n" $data [expr {[string length $data] / 2}]]
    set channel [open $target wb]
    puts -nonewline $channel [string range $data 0 [expr {$end + 1}]]
    close $channel
}

# run folder for a post script, holding each source file under the name the script reads
proc stage {folder files} {
    file delete -force $folder
    file mkdir $folder
    dict for {name source} $files {
        file copy $source [file join $folder $name]
    }
    return $folder
}

# figures that are absent or off, checked against name, expected value and tolerance triples
proc mismatches {figures expectations} {
    set errors {}
    foreach {name expected tolerance} $expectations {
        if {![dict exists $figures $name]} {
            lappend errors "$name absent"
        } elseif {![within [list $expected $tolerance] [dict get $figures $name]]} {
            lappend errors "$name = [dict get $figures $name], expected $expected"
        }
    }
    return $errors
}

# ngspice raw file of real vectors, the first one time
proc write_raw {path format names columns} {
    set points [llength [lindex $columns 0]]
    set header "Title: synthetic oscillation\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\t[expr {$index ? "voltage" : "time"}]\n"
        incr index
    }

    set channel [open $path wb]
    if {$format eq "binary"} {
        puts -nonewline $channel "${header}Binary:\n"
        set flat {}
        for {set point 0} {$point < $points} {incr point} {
            foreach column $columns {
                lappend flat [lindex $column $point]
            }
        }
        puts -nonewline $channel [binary format q* $flat]
    } else {
        puts -nonewline $channel "${header}Values:\n"
        for {set point 0} {$point < $points} {incr point} {
            set prefix " $point"
            foreach column $columns {
                puts $channel [format "%s\t%.15e" $prefix [lindex $column $point]]
                set prefix ""
            }
            puts $channel ""
        }
    }
    close $channel
}
