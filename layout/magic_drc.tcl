source [file join [file dirname [file normalize [info script]]] netlist.tcl]

# commands for magic
set commands {
    proc run {layout top} {
        if {[file extension $layout] eq ".gds"} {
            gds read $layout
            if {$top eq ""} {
                set tops [lsearch -all -inline -not -exact [cellname list topcells] (UNNAMED)]
                if {[llength $tops] != 1} {
                    error "[llength $tops] top cells ($tops), name one"
                }
                set top [lindex $tops 0]
            }
            if {$top ni [cellname list allcells]} {
                error "no cell $top in $layout"
            }
            load $top
        } else {
            load $layout
        }
        select top cell
        select area
        if {[join [what -list] ""] eq ""} {
            error "cell $top holds no shapes"
        }

        # magic checks each cell alone, so a tie or wire that the core adds to a device cell
        # would be an error there; the flattened layout is checked instead
        flatten ${top}__flat
        load ${top}__flat
        select top cell

        drc style drc(full)
        drc check
        drc catchup
        puts "magic_drc_errors = [drc listall count total]"
    }

    if {[catch {run $layout $top} message]} {
        puts "magic_drc_failed: $message"
    }
    quit -noprompt
}


proc check_layout {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[file size $path] == 0} {
        error "$path: empty file"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    switch [file extension $path] {
        .gds {
            if {[string range $data 0 3] ne "\x00\x06\x00\x02"} {
                error "$path: not a GDSII stream"
            }
        }
        .mag {
            if {![string match "magic\n*" $data] || ![string match "*<< end >>\n" $data]} {
                error "$path: not a whole magic file"
            }
        }
        default {
            error "$path: neither .gds nor .mag"
        }
    }
}

proc main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh layout/magic_drc.tcl LAYOUT.mag|LAYOUT.gds ?TOPCELL?"
    }
    lassign $arguments layout top
    set layout [file normalize $layout]
    check_layout $layout
    if {[file extension $layout] eq ".mag"} {
        set name [file rootname [file tail $layout]]
        if {$top ni [list "" $name]} {
            error "$layout holds cell $name, not $top"
        }
        set top $name
    }
    check_netlist $top
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $magicrc]} {
        error "$magicrc: no such file"
    }

    set channel [file tempfile script /tmp/magic_drc.tcl]
    puts $channel [list set layout $layout]
    puts $channel [list set top $top]
    puts $channel $::commands
    close $channel
    try {
        set status [catch {
            exec timeout 1800 magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1
        } output]
    } finally {
        file delete $script
    }

    # magic goes on after a bad read, so its messages decide
    if {$status} {
        error "magic failed: [string trim $output]"
    }
    set bad [regexp -all -line -inline {^(?:Error|magic_drc_failed|.*couldn't be read).*$} $output]
    if {[llength $bad]} {
        error "magic: [join $bad "; "]"
    }
    set counts [regexp -all -line -inline {^magic_drc_errors = (\d+)$} $output]
    if {[llength $counts] != 2} {
        error "magic printed no error count"
    }
    puts "magic_drc_errors = [lindex $counts 1]"
}

if {[catch {main $argv} message]} {
    puts stderr "magic_drc: $message"
    exit 1
}
