# the cases are written as plain GDSII in 1 nm units, so that every box lands on the layer that the
# kit's deck reads, with no layer map of Magic's in between

namespace eval kit_rule_cases {
    variable layers {
        activ {1 0} psd {14 0} nwell {31 0} ind {27 0}
        metal1 {8 0} metal2 {10 0} metal3 {30 0} metal4 {50 0} metal5 {67 0}
        topmetal2 {134 0}
    }
}

# gds records
proc kit_rule_cases::record {type datatype {data ""}} {
    set length [expr {4 + [string length $data]}]
    return [binary format Scc $length $type $datatype]$data
}

proc kit_rule_cases::ascii {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

# excess-64 base-16 real with a 56-bit mantissa
proc kit_rule_cases::real8 {value} {
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {round($value * 2.0 ** 56)}]
    return [binary format W [expr {(($exponent + 64) << 56) | $mantissa}]]
}

proc kit_rule_cases::boundary {layer datatype x1 y1 x2 y2} {
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    set element [record 0x08 0x00]
    append element [record 0x0D 0x02 [binary format S $layer]] [record 0x0E 0x02 [binary format S $datatype]]
    append element [record 0x10 0x03 [binary format I* $points]] [record 0x11 0x00]
    return $element
}

# boxes are {layer x1 y1 x2 y2} in um
proc kit_rule_cases::write {path cell boxes} {
    variable layers
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [record 0x00 0x02 [binary format S 600]]
    append data [record 0x01 0x02 $stamp] [record 0x02 0x06 [ascii cases]]
    append data [record 0x03 0x05 [real8 1e-3][real8 1e-9]]
    append data [record 0x05 0x02 $stamp] [record 0x06 0x06 [ascii $cell]]
    foreach box $boxes {
        lassign $box name x1 y1 x2 y2
        append data [boundary {*}[dict get $layers $name] $x1 $y1 $x2 $y2]
    }
    append data [record 0x07 0x00] [record 0x04 0x00]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# a tie is Activ under pSD, and N+ is Activ alone
proc kit_rule_cases::tie {x y} {
    list [list activ $x $y [expr {$x + 2}] [expr {$y + 2}]] \
        [list psd [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 2.2}] [expr {$y + 2.2}]]
}

# one wide line with a neighbour above it, on one layer
proc kit_rule_cases::beside {layer y width length neighbour space} {
    set top [expr {$y + $width}]
    set bottom [expr {$top + $space}]
    list [list $layer 0 $y $length $top] [list $layer 0 $bottom $length [expr {$bottom + $neighbour}]]
}

# two 0.5 um lines 0.2 um apart over 5 um, joined by a 0.2 um bridge every 0.9 um
proc kit_rule_cases::bridged {layer y} {
    set boxes [beside $layer $y 0.5 5 0.5 0.2]
    for {set x 0.0} {$x < 5} {set x [expr {$x + 0.9}]} {
        lappend boxes [list $layer $x [expr {$y + 0.5}] [expr {$x + 0.2}] [expr {$y + 0.7}]]
    }
    return $boxes
}

proc kit_rule_cases::boxes {name} {
    switch $name {
        lub_near {
            # 2 um N+ 10 um right of a 2 um tie, so its far edge is 12 um away; an N+ and a P+
            # area inside an NWell 43 um away are neither N+ outside a well nor a tie
            concat [tie 0 0] {
                {activ 12 0 14 2}
                {nwell 40 -5 60 15} {activ 45 0 47 2}
                {activ 50 0 52 2} {psd 49.8 -0.2 52.2 2.2}
            }
        }
        lub_far {
            # N+ from 10 to 30 um right of the tie, so 10 um by 2 um of it lies beyond 20 um; a P+
            # area in an NWell 4 um above the far end is no tie, and an N+ area in a second NWell
            # is not counted
            concat [tie 0 0] {
                {activ 12 0 32 2}
                {nwell 24 4 36 14} {activ 26 6 34 12} {psd 25.8 5.8 34.2 12.2}
                {nwell 40 -5 50 10} {activ 44 0 46 2}
            }
        }
        metal1_pass {
            # two 0.5 um lines 0.23 um apart over 5 um; a 0.8 um stub 0.2 um from a wide line; two
            # lines 0.2 um apart, of which the wider is exactly 0.3 um; two bridged 0.5 um lines
            # 0.2 um apart, whose gaps run 0.7 um at most
            concat [beside metal1 0 0.5 5 0.5 0.23] {
                {metal1 0 3 5 3.5} {metal1 2 3.7 2.8 3.9}
            } [beside metal1 6 0.3 5 0.2 0.2] [bridged metal1 10]
        }
        metal1_fail {
            # as metal1_pass with the first two lines 0.2 um apart, one place where both are wide
            concat [beside metal1 0 0.5 5 0.5 0.2] {
                {metal1 0 3 5 3.5} {metal1 2 3.7 2.8 3.9}
            } [beside metal1 6 0.3 5 0.2 0.2] [bridged metal1 10]
        }
        metal2to5_pass {
            # on each of Metal2 to Metal5, a 0.5 um line with a 0.2 um line 0.25 um above it over
            # 5 um, and a line of exactly 0.39 um 0.22 um from another; on Metal1 the same pair
            # 0.23 um apart, which only the Metal2 to Metal5 space would refuse
            set boxes [beside metal1 20 0.5 5 0.2 0.23]
            foreach layer {metal2 metal3 metal4 metal5} {
                lappend boxes {*}[beside $layer 0 0.5 5 0.2 0.25] {*}[beside $layer 6 0.39 5 0.2 0.22]
            }
            return $boxes
        }
        metal2to5_fail {
            # as metal2to5_pass with each first space at 0.22 um, one error a layer
            set boxes [beside metal1 20 0.5 5 0.2 0.23]
            foreach layer {metal2 metal3 metal4 metal5} {
                lappend boxes {*}[beside $layer 0 0.5 5 0.2 0.22] {*}[beside $layer 6 0.39 5 0.2 0.22]
            }
            return $boxes
        }
        wide10_pass {
            # 12 um wide lines on Metal1 and Metal5 with a 1 um line 0.65 um away over 20 um; on
            # Metal3 a neighbour 0.5 um away over only 8 um; on Metal2 a line of exactly 10 um
            # with a neighbour 0.5 um away over 20 um
            concat [beside metal1 0 12 20 1 0.65] [beside metal5 0 12 20 1 0.65] {
                {metal3 0 0 20 12} {metal3 0 12.5 8 13.5}
            } [beside metal2 0 10 20 1 0.5]
        }
        wide10_fail {
            # as wide10_pass with the Metal1 and Metal5 spaces at 0.5 um
            concat [beside metal1 0 12 20 1 0.5] [beside metal5 0 12 20 1 0.5] {
                {metal3 0 0 20 12} {metal3 0 12.5 8 13.5}
            } [beside metal2 0 10 20 1 0.5]
        }
        topmetal2_pass {
            # 6 um TopMetal2 line with a 2 um line 5.5 um away over 60 um; a neighbour 4 um away
            # over only 40 um; a pair 4 um apart over 60 um inside IND
            concat [beside topmetal2 0 6 60 2 5.5] {
                {topmetal2 0 30 60 36} {topmetal2 10 40 50 42}
            } [beside topmetal2 60 6 60 2 4] {{ind -5 55 65 77}}
        }
        topmetal2_fail {
            # as topmetal2_pass with the first space at 4 um
            concat [beside topmetal2 0 6 60 2 4] {
                {topmetal2 0 30 60 36} {topmetal2 10 40 50 42}
            } [beside topmetal2 60 6 60 2 4] {{ind -5 55 65 77}}
        }
        empty {
            # a top cell with no shapes
            return {}
        }
        default {
            error "no case $name"
        }
    }
}

# metal boxes as a magic cell, in its units of 10 nm
proc kit_rule_cases::write_mag {path boxes} {
    set text "magic\ntech ihp-sg13g2\ntimestamp 0\n"
    foreach layer [lsort -unique [lmap box $boxes {lindex $box 0}]] {
        append text "<< $layer >>\n"
        foreach box $boxes {
            lassign $box name x1 y1 x2 y2
            if {$name eq $layer} {
                append text "rect [join [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 100)}}]]\n"
            }
        }
    }
    append text "<< end >>\n"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# every case into folder, as NAME.gds with top cell case
proc kit_rule_cases::draw {folder} {
    file mkdir $folder
    foreach name {
        lub_near lub_far metal1_pass metal1_fail metal2to5_pass metal2to5_fail
        wide10_pass wide10_fail topmetal2_pass topmetal2_fail empty
    } {
        write [file join $folder $name.gds] case [boxes $name]
    }
    foreach name {metal1_pass metal1_fail} {
        write_mag [file join $folder $name.mag] [boxes $name]
    }
    return $folder
}
