# defaults overridden by -key value pairs, every key known beforehand
proc parse_options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options come in pairs: [dict keys $defaults]"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option \"$key\", known are [dict keys $defaults]"
        }
        dict set defaults $key $value
    }
    return $defaults
}
