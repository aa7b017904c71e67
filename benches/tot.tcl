# ToT figures from the tot bench's log

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root illtoc]
package require illtoc::tot

# Read the log that the deck's run left
if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "tot: SIGNOFF_DIR is not set"
    exit 1
}
set log [file join $::env(SIGNOFF_DIR) run.log]
if {![file readable $log]} {
    puts stderr "tot: $log is missing"
    exit 1
}
set channel [open $log r]
set text [read $channel]
close $channel

# Print the figures, or fail on a log that does not give them
if {[catch {::illtoc::tot::report $text} figures]} {
    puts stderr $figures
    exit 1
}
puts $figures
