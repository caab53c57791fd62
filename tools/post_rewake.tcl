set here [file dirname [info script]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here worst.tcl]

# options first, then cases as name, edge and final time
proc arguments {arguments} {
    set options [dict create -dp v(dp) -dn v(dn)]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments key value]
        if {![dict exists $options $key]} {
            error "unknown option \"$key\", known are [dict keys $options]"
        }
        dict set options $key $value
    }
    if {[llength $arguments] == 0 || [llength $arguments] % 3} {
        error "cases come as name, edge time and final time, got \"$arguments\""
    }
    foreach {name edge final} $arguments {
        if {![string is wordchar -strict $name]
                || ![string is double -strict $edge] || ![string is double -strict $final]} {
            error "bad case \"$name $edge $final\""
        }
    }
    return [list $options $arguments]
}

proc main {arguments} {
    lassign [arguments $arguments] options cases
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set raw [rawfile::load [file join $::env(SIGNOFF_DIR) rewake.raw]]
    set time [rawfile::real $raw time]
    set tank [envelope::differential \
        [rawfile::real $raw [dict get $options -dp]] [rawfile::real $raw [dict get $options -dn]]]
    set trace [envelope::trace $time $tank]

    set figures {}
    foreach {name edge final} $cases {
        lappend figures $name [expr {1e9 * [envelope::wakeup $trace $edge $final]}]
    }
    lassign [worst::pick $figures] worst

    foreach {name value} $figures {
        puts [format "rewake_%s_ns = %.6g" $name $value]
    }
    puts [format "rewake_ns = %.6g" $worst]
}

if {[catch {main $argv} message]} {
    puts stderr "post_rewake: $message"
    exit 1
}
