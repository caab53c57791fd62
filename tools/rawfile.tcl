namespace eval rawfile {}

# whole file, first plot only
proc rawfile::load {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set header [rawfile::header $path $data]
    set names [dict get $header names]
    set points [dict get $header points]
    set complex [dict get $header complex]
    if {[dict get $header format] eq "binary"} {
        set columns [rawfile::binary_columns $path $data $header]
    } else {
        set columns [rawfile::ascii_columns $path $data $header]
    }

    set vectors [dict create]
    foreach name $names column $columns {
        dict set vectors $name $column
    }
    return [dict create path $path plot [dict get $header plot] \
        complex $complex points $points names $names vectors $vectors]
}

proc rawfile::header {path data} {
    set fields [dict create]
    set names {}
    set position 0
    while 1 {
        set end [string first "\n" $data $position]
        if {$end < 0} {
            error "$path: header ends before the data section"
        }
        set line [string trimright [string range $data $position [expr {$end - 1}]] "\r"]
        set position [expr {$end + 1}]

        if {$line in {Binary: Values:}} break
        if {[regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            if {$index != [llength $names]} {
                error "$path: variable $index out of order"
            }
            lappend names [string tolower $name]
        } elseif {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            dict set fields [string tolower $key] $value
        } else {
            error "$path: cannot parse header line \"$line\""
        }
    }

    foreach key {flags {no. variables} {no. points}} {
        if {![dict exists $fields $key]} {
            error "$path: header has no \"$key\" line"
        }
    }
    set flags [string tolower [dict get $fields flags]]
    if {"complex" in $flags} {
        set complex 1
    } elseif {"real" in $flags} {
        set complex 0
    } else {
        error "$path: unknown flags \"$flags\""
    }
    set count [dict get $fields {no. variables}]
    set points [dict get $fields {no. points}]
    if {![string is integer -strict $count] || $count != [llength $names] || $count < 1} {
        error "$path: header gives $count variables and lists [llength $names]"
    }
    if {![string is integer -strict $points] || $points < 1} {
        error "$path: bad point count \"$points\""
    }

    set plot [expr {[dict exists $fields plotname] ? [dict get $fields plotname] : ""}]
    set format [expr {$line eq "Binary:" ? "binary" : "ascii"}]
    return [dict create names $names points $points complex $complex \
        plot $plot format $format start $position]
}

proc rawfile::binary_columns {path data header} {
    set count [llength [dict get $header names]]
    set points [dict get $header points]
    set start [dict get $header start]
    set width [expr {[dict get $header complex] ? 2 : 1}]
    set stride [expr {$count * $width}]
    set total [expr {$points * $stride}]

    set available [expr {([string length $data] - $start) / 8}]
    if {$available < $total} {
        error "$path: truncated, holds [expr {$available / $stride}] of $points points"
    }
    binary scan $data @${start}q$total flat

    set columns {}
    for {set offset 0} {$offset < $stride} {incr offset $width} {
        set column {}
        for {set index $offset} {$index < $total} {incr index $stride} {
            if {$width == 1} {
                lappend column [lindex $flat $index]
            } else {
                lappend column [lrange $flat $index [expr {$index + 1}]]
            }
        }
        lappend columns $column
    }
    return $columns
}

# ascii points are an index and the first value on one line, then one line per further value
proc rawfile::ascii_columns {path data header} {
    set count [llength [dict get $header names]]
    set points [dict get $header points]
    set complex [dict get $header complex]
    set lines [split [string range $data [dict get $header start] end] "\n"]
    set last [expr {[llength $lines] - 1}]

    set columns [lrepeat $count {}]
    set point 0
    set variable 0
    for {set number 0} {$number <= $last && $point < $points} {incr number} {
        set line [lindex $lines $number]
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {$number == $last} {
            error "$path: truncated, last line cut at point $point"
        }

        if {$variable == 0} {
            if {[llength $fields] != 2 || [lindex $fields 0] ne $point} {
                error "$path: bad line \"$line\" at point $point"
            }
            set fields [lrange $fields 1 end]
        } elseif {[llength $fields] != 1} {
            error "$path: bad line \"$line\" at point $point"
        }
        lset columns $variable end+1 [rawfile::ascii_value $path [lindex $fields 0] $complex]

        incr variable
        if {$variable == $count} {
            set variable 0
            incr point
        }
    }
    if {$point < $points} {
        error "$path: truncated, holds $point of $points points"
    }
    return $columns
}

proc rawfile::ascii_value {path text complex} {
    set parts [split $text ","]
    if {[llength $parts] != ($complex ? 2 : 1)} {
        error "$path: bad value \"$text\""
    }
    foreach part $parts {
        if {![string is double -strict $part]} {
            error "$path: bad value \"$text\""
        }
    }
    return [expr {$complex ? $parts : [lindex $parts 0]}]
}

# values as stored, complex ones as {real imaginary} pairs
proc rawfile::vector {raw name} {
    set key [string tolower $name]
    if {![dict exists $raw vectors $key]} {
        error "[dict get $raw path]: no vector \"$name\" (has [join [dict get $raw names] {, }])"
    }
    return [dict get $raw vectors $key]
}

proc rawfile::real {raw name} {
    set values [rawfile::vector $raw $name]
    if {![dict get $raw complex]} {
        return $values
    }
    return [lmap value $values {lindex $value 0}]
}
