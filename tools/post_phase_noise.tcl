set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here tone.tcl]

namespace eval phase_noise {
    variable offset 1e6
    variable span 10e-9
}

# name = number lines of the deck's log, each once
proc phase_noise::printed {path names} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $found] == 0} {
            error "$path: $name not printed"
        }
        if {[llength $found] > 2} {
            error "$path: $name printed more than once"
        }
        set value [lindex $found 1]
        if {![regexp {^-?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?$} $value]} {
            error "$path: $name = $value is not a number"
        }
        dict set values $name $value
    }
    return $values
}

# narrow-band FM of a noise density on a node that tunes the frequency:
# L = (gain density)^2 / (2 offset^2), in dBc/Hz
proc phase_noise::fm_dbc {gain density offset} {
    if {!($gain > 0) || !($density > 0) || !($offset > 0)} {
        error "gain $gain Hz/V, density $density V/rtHz and offset $offset Hz must be positive"
    }
    expr {10.0 * log10(pow($gain * $density, 2) / (2.0 * $offset * $offset))}
}

# two uncorrelated sidebands in dBc/Hz, added as powers
proc phase_noise::sum_dbc {first second} {
    expr {10.0 * log10(pow(10.0, $first / 10.0) + pow(10.0, $second / 10.0))}
}

# frequency and mean gate level of one gate run
proc phase_noise::gate_run {path} {
    variable span
    set raw [rawfile::load $path]
    set frequency [lindex [tone::measure $raw v(xdut.dp) v(xdut.dn) $span] 0]
    set level [expr {([tone::mean $raw v(xdut.xcore.vgp) $span] + [tone::mean $raw v(xdut.xcore.vgn) $span]) / 2.0}]
    list $frequency $level
}

proc phase_noise::main {} {
    variable offset
    set folder [tone::run_folder]
    set printed [printed [file join $folder run.log] {pn_leeson_dbc gate_noise_nv}]

    # gain from the gates' common level to the frequency, from the running oscillator with the
    # gates pulled down by a small current
    lassign [gate_run [file join $folder pn_gate_low.raw]] low_frequency low_level
    lassign [gate_run [file join $folder pn_gate_high.raw]] high_frequency high_level
    set shift [expr {$high_level - $low_level}]
    if {abs($shift) < 1e-3} {
        error "the gate level moved by [format %.3g $shift] V, too little for a gain"
    }
    set gain [expr {abs(($high_frequency - $low_frequency) / $shift)}]

    set fm [fm_dbc $gain [expr {1e-9 * [dict get $printed gate_noise_nv]}] $offset]
    set total [sum_dbc [dict get $printed pn_leeson_dbc] $fm]
    tone::figure [format "gate_shift_mv = %.4g" [expr {1e3 * $shift}]]
    tone::figure [format "gate_gain_mhz_per_v = %.5g" [expr {1e-6 * $gain}]]
    tone::figure [format "pn_fm_dbc = %.5g" $fm]
    tone::figure [format "pn_1mhz_dbc = %.5g" $total]
}

# sourced by the tests, run by signoff
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch phase_noise::main message]} {
        puts stderr "post_phase_noise: $message"
        exit 1
    }
    tone::report
}
