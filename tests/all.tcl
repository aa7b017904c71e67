# Illtoc test suite

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Read the listed misses
#
# A failing test listed as illtoc:miss:NAME in signoff/pending does not fail
# the suite. A listed miss that passes does, so the list stays true.
set misses {}
set pending [file join $root signoff pending]
if {![file readable $pending]} {
    puts "tests: signoff/pending is missing"
    exit 1
}
set channel [open $pending r]
foreach line [split [read $channel] \n] {
    if {[regexp {^illtoc:miss:(\S+)} $line -> name]} {
        lappend misses $name
    }
}
close $channel

set passed 0
set failed 0
set failures {}
set broken {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "tests: no test files in $here"
    exit 1
}

# Run only the files named on the command line, if any
if {[llength $argv] > 0} {
    set chosen {}
    foreach name $argv {
        set path [file join $here $name]
        if {$path ni $files} {
            puts "tests: no test file $name in $here"
            exit 1
        }
        lappend chosen $path
    }
    set files $chosen
}
set ran {}

# Have tcltest name each test as it starts, besides the failures
set ::env(TCLTEST_OPTIONS) {-verbose {body start}}

foreach file $files {
    set name [file tail $file]
    puts "tests: running $name"
    flush stdout

    # Stream the file's output while keeping it for the summary
    set output ""
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    while {[gets $channel line] >= 0} {
        append output $line \n
        if {[regexp {^---- (\S+) start$} $line -> test]} {
            lappend ran $test
            puts "tests: $name: $test"
        } else {
            puts $line
        }
        flush stdout
    }
    catch {close $channel}

    set summary [regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]
    foreach {-> test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        lappend failures $test
    }
    if {!$summary} {
        puts "tests: $name ended without a summary"
        lappend broken $name
        continue
    }
    if {$skipped > 0} {
        puts "tests: $name skipped $skipped tests, which counts as a failure"
        lappend broken $name
    }
    incr passed $ok
    incr failed $bad
    puts "tests: $name: $ok passed, $bad failed"
}

# Sort failures into listed misses and real ones
set unlisted {}
foreach test $failures {
    if {$test in $misses} {
        puts "tests: $test fails and is listed as illtoc:miss:$test"
    } else {
        lappend unlisted $test
    }
}
set stale {}
foreach test $misses {
    if {([llength $argv] == 0 || $test in $ran) && $test ni $failures} {
        lappend stale $test
    }
}
foreach test $stale {
    puts "tests: illtoc:miss:$test is listed but did not fail; remove its row"
}
foreach test $unlisted {
    puts "tests: $test FAILED"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] + [llength $stale] + [llength $broken] > 0}]
