# Runs every test file in a child interpreter and closes with one count line.
set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set files [lsort [glob -directory $folder *.test]]

foreach path $files {
    set code [catch {exec [info nameofexecutable] $path {*}$argv 2>@1} text]
    puts $text
    if {![regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $text -> good bad]} {
        puts "[file tail $path]: no summary line, counted as failed"
        incr failed
        continue
    }
    incr passed $good
    incr failed $bad
    if {$code && $bad == 0} {
        puts "[file tail $path]: exited with an error, counted as failed"
        incr failed
    }
}

puts "meas: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
