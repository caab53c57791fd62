source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $tools rawfile.tcl]

set folder [scratch]
simulate rc_formats.sp $folder
file mkdir $synthetic

proc load {name} {
    rawfile::load [file join $::folder $name]
}

proc largest_difference {first second} {
    set largest 0.0
    foreach a [concat {*}$first] b [concat {*}$second] {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

# formats
test rawfile-1.1 "transient names, in order and lower case" -body {
    dict get [load rc_tran.raw] names
} -result {time v(in) v(out)}

test rawfile-1.2 "rc charge at 5 ns, binary" -body {
    lindex [rawfile::real [load rc_tran.raw] V(OUT)] end
} -match within -result [list [expr {1 - exp(-5)}] 1e-3]

test rawfile-1.3 "ascii and binary transients agree" -body {
    set binary [load rc_tran.raw]
    set ascii [load rc_tran_ascii.raw]
    list [dict get $ascii points] [expr {[dict get $ascii points] == [dict get $binary points]}] \
        [expr {[largest_difference [rawfile::vector $binary v(out)] [rawfile::vector $ascii v(out)]] < 1e-14}] \
        [expr {[largest_difference [rawfile::vector $binary TIME] [rawfile::vector $ascii time]] < 1e-22}]
} -match glob -result {* 1 1 1}

test rawfile-1.4 "sweep is complex" -body {
    dict get [load rc_ac.raw] complex
} -result 1

test rawfile-1.5 "real part at the first point, binary" -body {
    lindex [rawfile::vector [load rc_ac.raw] v(out)] 0 0
} -match within -result [list [expr {1 / (1 + pow(2 * acos(-1) * 1e8 * 1e-9, 2))}] 1e-9]

test rawfile-1.6 "imaginary part at the first point, ascii" -body {
    lindex [rawfile::vector [load rc_ac_ascii.raw] v(out)] 0 1
} -match within -result [list [expr {-(2 * acos(-1) * 0.1) / (1 + pow(2 * acos(-1) * 0.1, 2))}] 1e-9]

test rawfile-1.7 "real part of the frequency scale" -body {
    lrange [rawfile::real [load rc_ac_ascii.raw] frequency] 0 1
} -result {1.000000000000000e+08 1.900000000000000e+08}

test rawfile-1.8 "ascii and binary sweeps agree" -body {
    expr {[largest_difference [rawfile::vector [load rc_ac.raw] v(out)] [rawfile::vector [load rc_ac_ascii.raw] v(out)]] < 1e-14}
} -result 1

# failures
test rawfile-2.1 "missing file" -body {
    rawfile::load [file join $folder absent.raw]
} -returnCodes error -match glob -result {couldn't open*}

test rawfile-2.2 "absent vector" -body {
    rawfile::vector [load rc_tran.raw] v(mid)
} -returnCodes error -match glob -result {*no vector "v(mid)"*}

test rawfile-2.3 "binary cut in half" -body {
    copy_head [file join $folder rc_tran.raw] [file join $synthetic half.raw] 0.5
    rawfile::load [file join $synthetic half.raw]
} -returnCodes error -match glob -result {*truncated*}

test rawfile-2.4 "ascii cut mid-line" -body {
    cut_line [file join $folder rc_tran_ascii.raw] [file join $synthetic cut.raw]
    rawfile::load [file join $synthetic cut.raw]
} -returnCodes error -match glob -result {*truncated*}

test rawfile-2.5 "ascii short of points" -body {
    drop_points [file join $folder rc_tran_ascii.raw] [file join $synthetic short.raw]
    rawfile::load [file join $synthetic short.raw]
} -returnCodes error -match glob -result {*truncated, holds*}

test rawfile-2.6 "ascii sweep cut mid-line" -body {
    cut_line [file join $folder rc_ac_ascii.raw] [file join $synthetic cut_ac.raw]
    rawfile::load [file join $synthetic cut_ac.raw]
} -returnCodes error -match glob -result {*truncated*}

test rawfile-2.7 "not a raw file" -body {
    set channel [open [file join $synthetic text.raw] w]
    puts $channel "some notes\nwithout a header"
    close $channel
    rawfile::load [file join $synthetic text.raw]
} -returnCodes error -match glob -result {*cannot parse header line*}

test rawfile-2.8 "header without a point count" -body {
    set channel [open [file join $folder rc_tran_ascii.raw] rb]
    set text [regsub {No. Points: \d+\n} [read $channel] {}]
    close $channel
    set channel [open [file join $synthetic nocount.raw] wb]
    puts -nonewline $channel $text
    close $channel
    rawfile::load [file join $synthetic nocount.raw]
} -returnCodes error -match glob -result {*no "no. points" line*}

test rawfile-2.9 "header cut before the data" -body {
    copy_head [file join $folder rc_tran.raw] [file join $synthetic header.raw] 0.01
    rawfile::load [file join $synthetic header.raw]
} -returnCodes error -match glob -result {*header ends before the data section*}

file delete -force $folder $synthetic
cleanupTests
