source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $tools post_phase_noise.tcl]

set folder [file join [scratch] phase_noise]
file mkdir $folder $synthetic [file join $synthetic empty]

# a running oscillator at mhz with its gates at level, a gate swing in antiphase on top
proc gate_raw {path mhz level} {
    set time {}
    set dp {}
    set dn {}
    set vgp {}
    set vgn {}
    for {set point 0} {$point <= 6000} {incr point} {
        set moment [expr {$point * 5e-12}]
        set phase [expr {2.0 * acos(-1) * $mhz * 1e6 * $moment}]
        lappend time $moment
        lappend dp [expr {0.9 + 0.25 * sin($phase)}]
        lappend dn [expr {0.9 - 0.25 * sin($phase)}]
        lappend vgp [expr {$level + 0.1 * sin($phase)}]
        lappend vgn [expr {$level - 0.1 * sin($phase)}]
    }
    write_raw $path binary {time v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn)} \
        [list $time $dp $dn $vgp $vgn]
}

gate_raw [file join $folder g2410_1200.raw] 2410 1.20
gate_raw [file join $folder g2405_1150.raw] 2405 1.15
gate_raw [file join $folder g2400_1150.raw] 2400 1.15
gate_raw [file join $folder g2405_1200.raw] 2405 1.20

proc deck_log {path lines} {
    set channel [open $path w]
    puts $channel "f0_ghz = 2.41\nql = 6.4"
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}
set log [deck_log [file join $folder run.log] {"pn_leeson_dbc = -115" "gate_noise_nv = 20"}]

proc run {name low high {log {}}} {
    if {$log eq {}} {
        set log $::log
    }
    stage [file join $::synthetic phase_noise_$name] [dict create run.log $log \
        pn_gate_low.raw [file join $::folder $low.raw] pn_gate_high.raw [file join $::folder $high.raw]]
}
set pulled [run pulled g2410_1200 g2405_1150]

# copy of a run folder with one raw file removed or cut in half
proc damaged {run name how} {
    set damaged [file join $::synthetic [file tail $run]_[file rootname $name]_$how]
    file delete -force $damaged
    file copy $run $damaged
    switch $how {
        missing {file delete [file join $damaged $name]}
        half {copy_head [file join $run $name] [file join $damaged $name] 0.5}
    }
    return $damaged
}

test phase_noise-1.1 "FM sideband of a known gain and density" -body {
    phase_noise::fm_dbc 100e6 20e-9 1e6
} -match within -result {-116.9897 1e-6}

test phase_noise-1.2 "equal sidebands add to 3 dB more" -body {
    phase_noise::sum_dbc -115 -115
} -match within -result {-111.9897 1e-6}

test phase_noise-1.3 "sum of unequal sidebands, both orders" -body {
    list [phase_noise::sum_dbc -115 -116.9897] [phase_noise::sum_dbc -116.9897 -115]
} -match glob -result {-112.87* -112.87*}

test phase_noise-1.4 "a gain that is not positive is refused" -body {
    phase_noise::fm_dbc 0 20e-9 1e6
} -returnCodes error -match glob -result {*must be positive}

test phase_noise-2.1 "post_phase_noise figures" -body {
    lassign [post post_phase_noise.tcl $pulled] status output
    set figures [figures $output]
    list $status [dict size $figures] [mismatches $figures {gate_shift_mv -50 1e-3
        gate_gain_mhz_per_v 100 1e-3 pn_fm_dbc -116.9897 1e-4 pn_1mhz_dbc -112.872 1e-4}]
} -result {0 4 {}}

test phase_noise-2.2 "runs in the other order give the same gain" -body {
    lassign [post post_phase_noise.tcl [run swapped g2405_1150 g2410_1200]] status output
    list $status [mismatches [figures $output] {gate_shift_mv 50 1e-3 gate_gain_mhz_per_v 100 1e-3
        pn_1mhz_dbc -112.872 1e-4}]
} -result {0 {}}

test phase_noise-2.3 "twice the gain is told apart" -body {
    lassign [post post_phase_noise.tcl [run steep g2410_1200 g2400_1150]] status output
    list $status [mismatches [figures $output] {gate_gain_mhz_per_v 200 1e-3 pn_fm_dbc -110.9691 1e-4}]
} -result {0 {}}

test phase_noise-3.1 "empty folder" -body {
    post post_phase_noise.tcl [file join $synthetic empty]
} -match glob -result {1 {*post_phase_noise: *run.log: no such file*}}

test phase_noise-3.2 "log without the gate noise" -body {
    post post_phase_noise.tcl [run unnoted g2410_1200 g2405_1150 \
        [deck_log [file join $folder unnoted.log] {"pn_leeson_dbc = -115"}]]
} -match glob -result {1 {*post_phase_noise: *gate_noise_nv not printed*}}

test phase_noise-3.3 "gate noise that is not a number" -body {
    post post_phase_noise.tcl [run garbled g2410_1200 g2405_1150 \
        [deck_log [file join $folder garbled.log] {"pn_leeson_dbc = -115" "gate_noise_nv = nan"}]]
} -match glob -result {1 {*post_phase_noise: *gate_noise_nv = nan is not a number*}}

test phase_noise-3.4 "Leeson figure printed twice" -body {
    post post_phase_noise.tcl [run twice g2410_1200 g2405_1150 \
        [deck_log [file join $folder twice.log] {"pn_leeson_dbc = -115" "gate_noise_nv = 20" "pn_leeson_dbc = -114"}]]
} -match glob -result {1 {*post_phase_noise: *pn_leeson_dbc printed more than once*}}

test phase_noise-3.5 "second gate run missing" -body {
    post post_phase_noise.tcl [damaged $pulled pn_gate_high.raw missing]
} -match glob -result {1 {*post_phase_noise: couldn't open "*pn_gate_high.raw"*}}

test phase_noise-3.6 "first gate run cut in half" -body {
    post post_phase_noise.tcl [damaged $pulled pn_gate_low.raw half]
} -match glob -result {1 {*post_phase_noise: *pn_gate_low.raw: truncated*}}

test phase_noise-3.7 "gates that did not move" -body {
    post post_phase_noise.tcl [run still g2410_1200 g2405_1200]
} -match glob -result {1 {*post_phase_noise: the gate level moved by * V, too little for a gain*}}

cleanupTests
