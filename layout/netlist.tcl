# the layout checks' common guard: under signoff, the netlist extracted
# from the layout must hold the cell that a check measures
proc check_netlist {top} {
    if {![info exists ::env(SIGNOFF_NETLIST)]} {
        return
    }
    set path $::env(SIGNOFF_NETLIST)
    if {$top eq ""} {
        error "name the top cell, to find it in $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && $name eq $top} {
            return
        }
    }
    error "$path holds no cell $top"
}
