# Layout build entry for Magic

proc build_cell {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root illtoc record.tcl]
    foreach part {paint devices columns tracks ring_stage ring_bias tspc_toggle ring_timebase} {
        source [file join $root layout $part.tcl]
    }

    # Read the job from the environment, since Magic takes no script arguments
    set cell $::env(ILLTOC_CELL)
    set generator $::env(ILLTOC_GENERATOR)
    set gds $::env(ILLTOC_GDS)

    drc off
    snap internal
    switch -- $generator {
        ring_stage {
            set record [::illtoc::record::read $::env(ILLTOC_RECORD)]
            set size [ring_stage $cell $record $::env(ILLTOC_PARK)]
        }
        ring_bias {

            # Take the height of the stage that the bias abuts
            set record [::illtoc::record::read $::env(ILLTOC_RECORD)]
            set stage [ring_stage ring_stage_low $record low]
            set size [ring_bias $cell $record [dict get $stage height]]
        }
        ring_timebase {
            set record [::illtoc::record::read $::env(ILLTOC_RECORD)]
            set size [ring_timebase $cell $record]
        }
        tspc_toggle {
            set size [tspc_toggle $cell]
        }
        default {
            error "no generator $generator"
        }
    }
    puts "layout: $cell is [format %.2f [dict get $size width]] um by [format %.2f [dict get $size height]] um"
    dict for {net track} [dict get $size tracks] {
        puts "layout: $cell track $net at y [format %.3f [lindex $track 1]] um"
    }

    # Check with Magic's own rules before the kit's deck sees it
    load $cell
    select top cell
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "layout: Magic DRC finds $errors errors in $cell"
    if {$errors > 0} {
        drc why
    }

    file mkdir [file dirname $gds]
    gds write $gds
}

if {[catch {build_cell} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
