set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# one interpreter per file, so that no file sees another's state
foreach path [lsort [glob -nocomplain -directory $folder *.test]] {
    set status [catch {exec -ignorestderr [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> file_passed file_failed]} {
        puts "[file tail $path]: ended without a summary"
        set file_passed 0
        set file_failed 1
    } elseif {$status && $file_failed == 0} {
        puts "[file tail $path]: exited abnormally"
        set file_failed 1
    }
    incr passed $file_passed
    incr failed $file_failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
