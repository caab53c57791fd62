source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $tools rawfile.tcl]
source [file join $tools zport.tcl]

set folder [scratch]
foreach deck {series_rl.sp parallel_rlc.sp tank.sp} {
    simulate $deck $folder
}
file mkdir $synthetic

proc port {path} {
    set raw [rawfile::load $path]
    list [rawfile::real $raw frequency] [rawfile::vector $raw v(p)]
}

proc swapped {impedances} {
    lmap impedance $impedances {lreverse $impedance}
}

# q, inductance in nH and self-resonance in GHz of a winding across its capacitance
proc winding {resistance inductance capacitance} {
    set omega [expr {2 * acos(-1) * 2.4e9}]
    set real [expr {1 - $omega * $omega * $inductance * $capacitance}]
    set imaginary [expr {$omega * $resistance * $capacitance}]
    set magnitude [expr {$real * $real + $imaginary * $imaginary}]
    set z_real [expr {($resistance * $real + $omega * $inductance * $imaginary) / $magnitude}]
    set z_imaginary [expr {($omega * $inductance * $real - $resistance * $imaginary) / $magnitude}]
    set resonance [expr {sqrt((1 - $resistance ** 2 * $capacitance / $inductance)
        / ($inductance * $capacitance)) / (2 * acos(-1))}]
    list [expr {$z_imaginary / $z_real}] [expr {1e9 * $z_imaginary / $omega}] [expr {1e-9 * $resonance}]
}

# series rl, 4.4 nH with a q of 10 at 2.4 GHz
test zport-1.1 "inductance, binary" -body {
    zport::inductance {*}[port [file join $folder series_rl.raw]] 2.4e9
} -match within -result {4.4e-9 1e-3}

test zport-1.2 "q, binary" -body {
    zport::quality {*}[port [file join $folder series_rl.raw]] 2.4e9
} -match within -result {10.0 5e-3}

test zport-1.3 "inductance, ascii" -body {
    zport::inductance {*}[port [file join $folder series_rl_ascii.raw]] 2.4e9
} -match within -result {4.4e-9 1e-3}

test zport-1.4 "q, ascii" -body {
    zport::quality {*}[port [file join $folder series_rl_ascii.raw]] 2.4e9
} -match within -result {10.0 5e-3}

test zport-1.5 "swapped real and imaginary parts give 0.1" -body {
    lassign [port [file join $folder series_rl.raw]] frequencies impedances
    zport::quality $frequencies [swapped $impedances] 2.4e9
} -match within -result {0.1 5e-3}

test zport-1.6 "swapped parts are told apart" -body {
    lassign [port [file join $folder series_rl.raw]] frequencies impedances
    list \
        [expr {abs([zport::quality $frequencies [swapped $impedances] 2.4e9] - 10) > 1}] \
        [expr {abs([zport::inductance $frequencies [swapped $impedances] 2.4e9] - 4.4e-9) > 1e-9}]
} -result {1 1}

test zport-1.7 "interpolation between points" -body {
    zport::sample {1e9 2e9} {{1 2} {3 6}} 1.25e9
} -result {1.5 3.0}

test zport-1.8 "frequency outside the sweep" -body {
    zport::quality {*}[port [file join $folder series_rl.raw]] 5e9
} -returnCodes error -match glob -result {*outside the sweep*}

# self-resonance
test zport-2.1 "parallel rlc at 8 GHz" -body {
    zport::self_resonance {*}[port [file join $folder parallel_rlc.raw]]
} -match within -result {8e9 5e-3}

test zport-2.2 "series rl never resonates" -body {
    zport::self_resonance {*}[port [file join $folder series_rl.raw]]
} -returnCodes error -match glob -result {*never turns from positive to negative*}

# broken raw files
test zport-3.1 "missing file" -body {
    zport::quality {*}[port [file join $folder absent.raw]] 2.4e9
} -returnCodes error -match glob -result {couldn't open*}

test zport-3.2 "binary cut in half" -body {
    copy_head [file join $folder series_rl.raw] [file join $synthetic series_rl_half.raw] 0.5
    zport::quality {*}[port [file join $synthetic series_rl_half.raw]] 2.4e9
} -returnCodes error -match glob -result {*truncated*}

test zport-3.3 "ascii cut mid-line" -body {
    cut_line [file join $folder series_rl_ascii.raw] [file join $synthetic series_rl_cut.raw]
    zport::quality {*}[port [file join $synthetic series_rl_cut.raw]] 2.4e9
} -returnCodes error -match glob -result {*truncated*}

# post script
test zport-4.1 "post_tank figures" -body {
    lassign [post post_tank.tcl $folder] status output
    set figures [figures $output]
    set errors {}
    foreach side {drain gate} values {{6.5 4.4e-9 60e-15} {9.5 6.267e-9 40e-15}} {
        foreach name [list q_$side l_${side}_nh srf_${side}_ghz] expected [winding {*}$values] {
            if {![dict exists $figures $name] || ![within [list $expected 1e-3] [dict get $figures $name]]} {
                lappend errors "$name expected $expected"
            }
        }
    }
    list $status [dict size $figures] $errors
} -result {0 6 {}}

test zport-4.2 "post_tank on an empty folder" -body {
    file mkdir [file join $synthetic empty]
    lindex [post post_tank.tcl [file join $synthetic empty]] 0
} -result 1

test zport-4.3 "post_tank with the gate sweep cut in half" -body {
    file mkdir [file join $synthetic tank]
    file copy -force [file join $folder tank_drain.raw] [file join $synthetic tank]
    copy_head [file join $folder tank_gate.raw] [file join $synthetic tank tank_gate.raw] 0.5
    post post_tank.tcl [file join $synthetic tank]
} -match glob -result {1 {post_tank: *truncated*}}

file delete -force $folder $synthetic
cleanupTests
