# port inductance and Q after "An equivalent lumped circuit model for on-chip
# helical transformers", Section 3, equation (2)
namespace eval zport {}

# impedance at one frequency, {real imaginary}, linear between the bracketing points
proc zport::sample {frequencies impedances frequency} {
    if {[llength $frequencies] != [llength $impedances] || [llength $frequencies] < 2} {
        error "need matching frequency and impedance lists of two points or more"
    }
    set index 0
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] {
        if {$low <= $frequency && $frequency <= $high && $high > $low} {
            set weight [expr {($frequency - $low) / ($high - $low)}]
            lassign [lindex $impedances $index] real0 imaginary0
            lassign [lindex $impedances $index+1] real1 imaginary1
            return [list [expr {$real0 + $weight * ($real1 - $real0)}] \
                [expr {$imaginary0 + $weight * ($imaginary1 - $imaginary0)}]]
        }
        incr index
    }
    error "frequency $frequency Hz lies outside the sweep"
}

proc zport::inductance {frequencies impedances frequency} {
    lassign [zport::sample $frequencies $impedances $frequency] real imaginary
    return [expr {$imaginary / (2 * acos(-1) * $frequency)}]
}

proc zport::quality {frequencies impedances frequency} {
    lassign [zport::sample $frequencies $impedances $frequency] real imaginary
    if {$real == 0} {
        error "lossless port at $frequency Hz, Q is unbounded"
    }
    return [expr {$imaginary / $real}]
}

# lowest frequency where Im(Z) turns from positive to negative
proc zport::self_resonance {frequencies impedances} {
    if {[llength $frequencies] != [llength $impedances]} {
        error "frequency and impedance lists differ in length"
    }
    set previous {}
    foreach frequency $frequencies impedance $impedances {
        set imaginary [lindex $impedance 1]
        if {$previous ne {} && $last > 0 && $imaginary <= 0} {
            return [expr {$previous + ($frequency - $previous) * $last / ($last - $imaginary)}]
        }
        set previous $frequency
        set last $imaginary
    }
    error "Im(Z) never turns from positive to negative within the sweep"
}
