namespace eval worst {}

# largest of {name value ...}, returned as {value name}, the first one on a tie
proc worst::pick {figures} {
    if {[llength $figures] == 0 || [llength $figures] % 2} {
        error "need name and value pairs, got \"$figures\""
    }
    set worst {}
    foreach {name value} $figures {
        if {![string is double -strict $value] || $value != $value} {
            error "figure $name is not a number: \"$value\""
        }
        if {$worst eq {} || $value > [lindex $worst 0]} {
            set worst [list $value $name]
        }
    }
    return $worst
}
