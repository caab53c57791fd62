source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $tools worst.tcl]

test worst-1.1 "larger value second" -body {
    worst::pick {fast 40.5 slow 120.25}
} -result {120.25 slow}

test worst-1.2 "larger value first" -body {
    worst::pick {slow 120.25 fast 40.5}
} -result {120.25 slow}

test worst-1.3 "three cases, largest in the middle" -body {
    list [worst::pick {a 3 b 7 c 5}] [worst::pick {c 5 b 7 a 3}]
} -result {{7 b} {7 b}}

test worst-1.4 "negative values" -body {
    worst::pick {a -3 b -1.5}
} -result {-1.5 b}

test worst-2.1 "no figures" -body {
    worst::pick {}
} -returnCodes error -match glob -result {need name and value pairs*}

test worst-2.2 "value that is not a number" -body {
    worst::pick {a 3 b failed}
} -returnCodes error -match glob -result {figure b is not a number*}

cleanupTests
