# tank-loss breakdown at one corner: tclsh tools/tank_loss.tcl CORNER OUT
# each contributor is taken out in a copy of the project, the open-loop tank
# resistance is read by the tank_ac bench on the schematic core, and the
# contributor's conductance is the difference from the whole
namespace eval tank_loss {}

# variants: name, what is taken out, and the edit as a deck parameter or as
# line substitutions on spice/core.sp. a resistor is taken out of the tank by
# an ideal one of its value behind a 1 mH choke, which keeps its dc bias
set variants {
    all {nothing} {}
    wires {wire resistance of the drawn core} {at wire=0}
    buffer {buffer followers and their load} {at followers=0}
    resistors {bank bias and varactor gate resistors (rppd)} {core {
        {^(xb\d[rq]\d) (\S+) (\S+) vss rppd .*$} {r\1 \2 \1_choke 40k
l\1 \1_choke \3 1m}
        {^(xv\dr) (\S+) (\S+) vss rppd .*$} {r\1 \2 \1_choke 5k
l\1 \1_choke \3 1m}}}
    switches {on-resistance of the bank switches} {core {
        {^(xb\d)s(\d) (\S+) \S+ (\S+) (vss sg13_lv_nmos .*)$} {&
r\1s\2 \3 \4 1m}}}
    varactor {rf model of the varactor (gate, bulk and well resistance)} {core {
        {^(xv\d_\d+ .*) rfmode=1(.*)$} {\1\2}}}
    pair {rf model of the pair (gate, bulk and well resistance)} {core {
        {^(xm\d_\d+ .*) rfmode=1(.*)$} {\1\2}}}
}

proc tank_loss::edit {text substitutions} {
    set lines {}
    set count 0
    foreach line [split $text "\n"] {
        foreach {pattern replacement} $substitutions {
            if {[regsub -- $pattern $line $replacement line]} {
                incr count
            }
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "no line of core.sp matched [join [dict keys $substitutions] {, }]"
    }
    return [join $lines "\n"]
}

# conductance in siemens that each variant took out, from the whole's and the
# variants' resistances in ohms; the rest is what no variant took out
proc tank_loss::conductances {whole resistances} {
    set result {}
    set taken 0.0
    dict for {name resistance} $resistances {
        if {$resistance <= 0 || $whole <= 0} {
            error "resistance of $name or of the whole is not positive"
        }
        set conductance [expr {1.0 / $whole - 1.0 / $resistance}]
        dict set result $name $conductance
        set taken [expr {$taken + $conductance}]
    }
    dict set result rest [expr {1.0 / $whole - $taken}]
    return $result
}

proc tank_loss::figure {log name} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "$log: no figure $name"
    }
    return $value
}

proc tank_loss::run {corner out name edit} {
    set copy [file join $out $name]
    file delete -force $copy
    file mkdir $copy
    foreach folder {spice tb tools signoff} {
        file copy $folder $copy
    }
    set arguments {}
    switch [lindex $edit 0] {
        at { set arguments [list --at [lindex $edit 1]] }
        core {
            set path [file join $copy spice core.sp]
            set channel [open $path]
            set text [read $channel]
            close $channel
            set channel [open $path w]
            puts -nonewline $channel [tank_loss::edit $text [lindex $edit 1]]
            close $channel
        }
    }
    set here [pwd]
    cd $copy
    try {
        exec signoff sim signoff/tinstart.toml tank_ac --corner $corner --schematic \
            --out [file join $copy run] {*}$arguments 2>@1
    } finally {
        cd $here
    }
    set logs [glob -directory [file join $copy run spec tank_ac] */run.log]
    if {[llength $logs] != 1} {
        error "$name: expected one run log, found [llength $logs]"
    }
    return [list [tank_loss::figure [lindex $logs 0] rp_ohm] [tank_loss::figure [lindex $logs 0] f0_ghz]]
}

proc tank_loss::main {corner out} {
    set out [file normalize $out]
    set resistances {}
    set texts {}
    foreach {name text edit} $::variants {
        lassign [tank_loss::run $corner $out $name $edit] resistance frequency
        puts [format "%-10s %9.1f ohm  %.4f GHz  without %s" $name $resistance $frequency $text]
        if {$name eq "all"} {
            set whole $resistance
        } else {
            dict set resistances $name $resistance
        }
    }
    puts ""
    dict for {name conductance} [tank_loss::conductances $whole $resistances] {
        puts [format "%-10s %7.3f mS  %5.1f %%" $name [expr {1e3 * $conductance}] [expr {100.0 * $conductance * $whole}]]
    }
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/tank_loss.tcl CORNER OUT"
        exit 2
    }
    if {[catch {tank_loss::main {*}$argv} message]} {
        puts stderr "tank_loss: $message"
        exit 1
    }
}
