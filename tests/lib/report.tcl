# Case count of the project's own test scripts
# A script sets report_prefix, sources this file, calls report once per case and ends with
# report_summary, which exits nonzero if any case failed.

set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed report_prefix
    if {$ok} {
        incr passed
        puts "$report_prefix: $name passed"
    } else {
        incr failed
        puts "$report_prefix: $name FAILED: $detail"
    }
}

proc report_summary {} {
    global passed failed report_prefix
    puts "$report_prefix: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
