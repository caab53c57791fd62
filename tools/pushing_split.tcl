# frequency pushing at tt split by supply group: tclsh tools/pushing_split.tcl
set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here tone.tcl]

namespace eval pushing_split {
    variable out build/pushing_split
    variable corner tt_1p20V_27C

    # part number of the deck, name, stepped net and what it feeds
    variable parts {
        0 all {} {every group together}
        1 varactor vdd_var {varactor gate resistors}
        2 tank vdd_tank {transformer centre taps, so the pair's drain and gate levels}
        3 bank vdd_bank {bank mid-supply divider, code drivers and code inputs}
        4 bias vdd_bias {bias_ref and bias_mirror, with the enable input}
        5 buffer vdd_buffer {buffer followers}
    }
    variable nets {vdd_var vdd_tank vdd_bank vdd_bias vdd_buffer}

    # netlist copies with a net for each group, as {selected lines} {pattern}
    # {replacement}, applied to every match on the selected lines
    variable core_edits {
        {^\.subckt core } {vdd vss$} {vdd_var vdd_bank vss}
        {^\.subckt core } {^\.subckt core } {.subckt core_split }
        {^\.ends core$} {core$} {core_split}
        {^xv\dr } {\mvdd\M} {vdd_var}
        {^x(midp|[de]\dp|o\du) } {\mvdd\M} {vdd_bank}
    }
    variable top_edits {
        {^\.subckt tinstart } {^\.subckt tinstart vdd } {.subckt tinstart_split vdd_tank vdd_var vdd_bank vdd_bias vdd_buffer }
        {^\.ends tinstart$} {tinstart$} {tinstart_split}
        {^xt[pn] } {\mvdd\M} {vdd_tank}
        {^xcore } {vdd (\S+) core$} {vdd_var vdd_bank \1 core_split}
        {^x(ref|mirror) } {\mvdd\M} {vdd_bias}
        {^xbuffer } {\mvdd\M} {vdd_buffer}
    }
}

proc pushing_split::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# every edit must change a line, and no device line may keep a plain vdd,
# so a supply connection added to the product netlist is never left behind
proc pushing_split::edit {path edits} {
    set lines {}
    set counts [lrepeat [expr {[llength $edits] / 3}] 0]
    foreach line [split [read_text $path] "\n"] {
        set index 0
        foreach {select pattern replacement} $edits {
            if {[regexp -- $select $line] && [regsub -all -- $pattern $line $replacement line]} {
                lset counts $index [expr {[lindex $counts $index] + 1}]
            }
            incr index
        }
        if {![string match {[*.]*} $line] && [regexp {\mvdd\M} $line]} {
            error "$path: no supply group for \"$line\""
        }
        lappend lines $line
    }
    foreach count $counts {select pattern replacement} $edits {
        if {$count == 0} {
            error "$path: no line matched $select with $pattern"
        }
    }
    return [join $lines "\n"]
}

proc pushing_split::write_netlists {} {
    variable out
    variable core_edits
    variable top_edits
    file mkdir $out
    foreach {source copy edits} [list spice/core.sp core_split.sp $core_edits \
            spice/tinstart.sp tinstart_split.sp $top_edits] {
        set channel [open [file join $out $copy] w]
        puts -nonewline $channel [edit $source $edits]
        close $channel
    }
}

proc pushing_split::simulate {} {
    variable out
    variable corner
    variable parts
    set numbers {}
    foreach {number name stepped about} $parts {
        lappend numbers $number
    }
    exec signoff sim signoff/review/pushing_split.toml pushing_split --corner $corner --schematic \
        --at part=[join $numbers ,] -j 2 --out [file join $out run] >@ stdout 2>@ stderr
}

proc pushing_split::folder {number} {
    variable out
    set folders {}
    foreach folder [glob -nocomplain -types d -directory [file join $out run spec pushing_split] *_part_*] {
        if {[regexp {_part_([0-9.]+)$} $folder -> value] && $value == $number} {
            lappend folders $folder
        }
    }
    if {[llength $folders] != 1} {
        error "part $number: expected one run folder, found [llength $folders]"
    }
    return [lindex $folders 0]
}

# frequency, amplitude and the level of every group's net, for one side
proc pushing_split::side {folder side} {
    variable nets
    set raw [rawfile::load [file join $folder pushing_$side.raw]]
    lassign [tone::measure $raw v(xdut.dp) v(xdut.dn)] frequency amplitude
    set levels {}
    foreach net $nets {
        dict set levels $net [tone::mean $raw v($net)]
    }
    return [list $frequency $amplitude $levels]
}

# the supply step is read back from the run, and a group that moved when it
# should have held stops the script, because the split would then be wrong
proc pushing_split::measure {number stepped} {
    variable nets
    set folder [folder $number]
    lassign [side $folder low] frequency_low amplitude_low levels_low
    lassign [side $folder high] frequency_high amplitude_high levels_high
    set step {}
    foreach net $nets {
        set change [expr {[dict get $levels_high $net] - [dict get $levels_low $net]}]
        set moves [expr {$stepped eq {} || $net eq $stepped}]
        if {$moves && $change < 0.1} {
            error "part $number: $net moved by $change V, not by the step"
        }
        if {!$moves && abs($change) > 1e-4} {
            error "part $number: $net moved by $change V while held"
        }
        if {$moves} {
            set step $change
        }
    }
    return [dict create \
        low $frequency_low \
        high $frequency_high \
        slope [expr {($frequency_high - $frequency_low) / $step}] \
        amplitude_slope [expr {($amplitude_high - $amplitude_low) / $step}]]
}

proc pushing_split::table {results} {
    variable parts
    set whole [dict get $results all slope]
    set rows {}
    lappend rows "| contributor | stepped | f at 1.14 V (GHz) | f at 1.26 V (GHz) | df/dvdd (MHz/V) | share | amplitude slope (mV/V) |"
    lappend rows "|---|---|---|---|---|---|---|"
    set sum 0.0
    foreach {number name stepped about} $parts {
        set result [dict get $results $name]
        set slope [dict get $result slope]
        if {$name ne "all"} {
            set sum [expr {$sum + $slope}]
        }
        lappend rows [format "| %s | %s | %.5f | %.5f | %.1f | %.1f %% | %.0f |" \
            $name $about [expr {1e-9 * [dict get $result low]}] [expr {1e-9 * [dict get $result high]}] \
            [expr {1e-6 * $slope}] [expr {100.0 * $slope / $whole}] \
            [expr {1e3 * [dict get $result amplitude_slope]}]]
    }
    lappend rows ""
    lappend rows [format "sum of the groups %.1f MHz/V, all together %.1f MHz/V, difference %.1f MHz/V (%.1f %%)" \
        [expr {1e-6 * $sum}] [expr {1e-6 * $whole}] [expr {1e-6 * ($whole - $sum)}] \
        [expr {100.0 * ($whole - $sum) / $whole}]]
    return [join $rows "\n"]
}

proc pushing_split::main {} {
    variable out
    variable parts
    write_netlists
    simulate
    set results {}
    foreach {number name stepped about} $parts {
        dict set results $name [measure $number $stepped]
    }
    set text [table $results]
    set channel [open [file join $out table.md] w]
    puts $channel $text
    close $channel
    puts ""
    puts $text
}

if {[info script] eq $argv0} {
    if {[catch pushing_split::main message]} {
        puts stderr "pushing_split: $message"
        exit 1
    }
}
