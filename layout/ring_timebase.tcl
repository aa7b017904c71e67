# Gated ring time base block

namespace eval ::block {
    variable kit_gds $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

    # Kit cells: height, and the pin points that vias land on (um, cell frame)
    variable row_height 3.78
    variable pins [dict create \
        sg13g2_inv_1   {A {0.47 1.685} Y {0.97 2.6}} \
        sg13g2_inv_2   {A {0.445 1.685} Y {1.23 1.685}} \
        sg13g2_nand2_2 {A {1.92 2.1} B {0.96 1.67} Y {2.01 1.2}} \
        sg13g2_dfrbp_1 {D {0.43 1.2} D_UP {0.43 1.75} CLK {6.72 1.68} RESET_B {2.45 1.74} Q {13.35 2.62} QB {11.53 1.2} QB_UP {11.53 2.7}}]
    variable widths [dict create sg13g2_inv_1 1.44 sg13g2_inv_2 1.92 sg13g2_nand2_2 2.88 sg13g2_dfrbp_1 13.92]

    # Half height of the kit cells' rails
    variable rail_half 0.22

    # Lift of the kit row off the ring row. The kit row stands upright, so its
    # VSS rail faces the ring's VDDA rail, and its substrate ties must keep
    # 0.24 um from the ring's NWell (NW.f), which reaches 0.3 um above the
    # ring row, while the inverters' ties reach 0.15 um below theirs. Its NWell, on VDD, then lies 2.14 um above the ring's, on
    # VDDA (NW.b1 asks 1.8 um between NWells of different nets).
    variable row_lift 0.7

    # Wires and via landings
    variable wire 0.3
    variable landing_long 0.48
    variable metal1_space 0.18

    # Gap between the ring row and bit 0, which holds the VSS strap. The
    # bias NWell is on VDDA and bit 0's on VDD, which asks 1.8 um (NW.b1).
    variable strap_gap 1.8

    # Heights in the kit cells' frame of the metal 3 runs along the kit row
    variable run_ck 0.9
    variable run_reset 1.74
    variable run_chain 2.7
    variable run_bit0 3.35

    # Heights in the kit cells' frame of the runs between the stop gate and
    # the hold flop: GATE on metal 4, HOLD_B on metal 3 and R2_B on metal 2
    variable run_gate 2.6
    variable run_hold 3.35
    variable run_clock 2.6
}

# Place a cell with its origin at (x, y), mirrored top to bottom if flip is set
proc ::block::place {cell name x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell child 0 0 parent [::columns::snap $x]um [::columns::snap $y]um v
    } else {
        getcell $cell child 0 0 parent [::columns::snap $x]um [::columns::snap $y]um
    }
    identify $name
    select clear
    return $name
}

# Wire on one metal from (x1, y1) to (x2, y2), straight along x or y
proc ::block::wire {layer x1 y1 x2 y2} {
    variable wire
    set half [expr {$wire / 2.0}]
    ::columns::paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Wire on one metal from (x1, y1) up or down to a run at height y, along it
# and on to (x2, y2)
proc ::block::bridge {layer x1 y1 y x2 y2} {
    wire $layer $x1 $y1 $x1 $y
    wire $layer $x1 $y $x2 $y
    wire $layer $x2 $y $x2 $y2
}

# Via stack at (x, y) from one metal up to another
#
# The lowest metal gets no landing, since it is a kit pin or a wire already
# drawn. Each metal above it gets a landing long enough for the minimum area.
proc ::block::stack {x y lower upper {along y}} {
    variable wire
    variable landing_long
    set metals {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    set from [lsearch -exact $metals $lower]
    set to [lsearch -exact $metals $upper]
    if {$from < 0 || $to <= $from} {
        return -code error "no via stack from $lower to $upper"
    }
    for {set level $from} {$level < $to} {incr level} {
        ::columns::square [lindex $cuts $level] $x $y $::columns::via
        set across [expr {($along eq "y" ? $wire : $landing_long) / 2.0}]
        set length [expr {($along eq "y" ? $landing_long : $wire) / 2.0}]
        ::columns::paint_box [lindex $metals [expr {$level + 1}]] [expr {$x - $across}] [expr {$y - $length}] \
            [expr {$x + $across}] [expr {$y + $length}]
    }
}

# Point of a kit cell pin in the block, for an upright cell placed at (x, y0)
proc ::block::pin {cell name x y0} {
    variable pins
    lassign [dict get $pins $cell $name] px py
    return [list [expr {$x + $px}] [expr {$y0 + $py}]]
}

proc ::block::tag {name layer x y {port 0}} {
    box values [::columns::snap [expr {$x - 0.1}]]um [::columns::snap [expr {$y - 0.1}]]um \
        [::columns::snap [expr {$x + 0.1}]]um [::columns::snap [expr {$y + 0.1}]]um
    label $name c $layer
    if {$port} {
        port make
    }
}

proc ring_timebase {cell record} {
    variable ::block::kit_gds
    variable ::block::row_height
    variable ::block::widths
    variable ::block::row_lift
    variable ::block::rail_half
    variable ::block::strap_gap
    variable ::block::metal1_space
    variable ::block::run_ck
    variable ::block::run_reset
    variable ::block::run_chain
    variable ::block::run_bit0
    variable ::block::run_gate
    variable ::block::run_hold
    variable ::block::run_clock
    set stages [dict get $record N]

    # Draw the cells of the row and bit 0
    set low [ring_stage ring_stage_low $record low]
    set high [ring_stage ring_stage_high $record high]
    set height [dict get $low height]
    set bias [ring_bias ring_bias $record $height]
    set bit0 [tspc_toggle tspc_toggle]
    foreach {net} {GATE VCTRL IN VBP GATE_B} {
        set track($net) [lindex [dict get $low tracks $net] 1]
        if {abs([lindex [dict get $high tracks $net] 1] - $track($net)) > 1e-6} {
            return -code error "the stages' $net tracks are not at one height"
        }
    }
    foreach net {VCTRL VBP} {
        if {abs([lindex [dict get $bias tracks $net] 1] - $track($net)) > 1e-6} {
            return -code error "the bias's $net track misses the stages' track"
        }
    }

    # Read the kit cells, keeping their layers as drawn
    gds readonly true
    gds read $kit_gds

    load $cell
    box values 0 0 0 0

    # Place the stages, R0 parked low, then the bias
    set x 0.0
    set edges {}
    for {set k 0} {$k < $stages} {incr k} {
        set stage [expr {$k % 2 == 0 ? "ring_stage_low" : "ring_stage_high"}]
        set size [expr {$k % 2 == 0 ? $low : $high}]
        ::block::place $stage stage$k $x 0
        lappend edges $x
        set x [expr {$x + [dict get $size width]}]
    }
    set ring_end $x
    ::block::place ring_bias bias $x 0
    set row_end [expr {$x + [dict get $bias width]}]

    # Place the kit row upright above the ring row: the gate driver, GATE's
    # inverter and the stop gate, the tap buffer over stage 1, R2's inverter,
    # the hold flop and bits 1 to 4
    set base [expr {$height + $row_lift}]
    set top [expr {$base + $row_height}]
    set gate_x 1.0
    set gate_n_x [expr {$gate_x + [dict get $widths sg13g2_inv_2]}]
    set stop_x [expr {$gate_n_x + [dict get $widths sg13g2_inv_1]}]
    set tap_x [expr {[lindex $edges 1] - 0.47}]
    set buffer_x [expr {$tap_x + [dict get $widths sg13g2_inv_1]}]
    set clock_x [expr {$buffer_x + [dict get $widths sg13g2_inv_2]}]
    set hold_x [expr {$clock_x + [dict get $widths sg13g2_inv_1]}]
    set flop_x [expr {$hold_x + [dict get $widths sg13g2_dfrbp_1]}]
    if {$stop_x + [dict get $widths sg13g2_nand2_2] > $tap_x} {
        return -code error "the stop gate runs into the tap buffer"
    }
    ::block::place sg13g2_inv_2 gate_driver $gate_x $base
    ::block::place sg13g2_inv_1 gate_inverter $gate_n_x $base
    ::block::place sg13g2_nand2_2 stop_gate $stop_x $base
    ::block::place sg13g2_inv_1 tap_buffer1 $tap_x $base
    ::block::place sg13g2_inv_2 tap_buffer2 $buffer_x $base
    ::block::place sg13g2_inv_1 clock_inverter $clock_x $base
    ::block::place sg13g2_dfrbp_1 hold_flop $hold_x $base
    set flops {}
    for {set bit 1} {$bit <= 4} {incr bit} {
        set fx [expr {$flop_x + ($bit - 1) * [dict get $widths sg13g2_dfrbp_1]}]
        ::block::place sg13g2_dfrbp_1 bit$bit $fx $base
        lappend flops $fx
    }
    set row_right [expr {[lindex $flops end] + [dict get $widths sg13g2_dfrbp_1]}]

    # Place bit 0 beyond the strap gap, on the same VSS rail, and far enough
    # out that the kit row ends before bit 0's VDD strap
    set bit0_x [expr {max($row_end + $strap_gap, $row_right + 0.6 + 2 * $metal1_space - [dict get $bit0 width])}]
    set bit0_x [::columns::snap $bit0_x]
    ::block::place tspc_toggle bit0 $bit0_x 0
    set width [expr {$bit0_x + [dict get $bit0 width]}]
    foreach net {CK RESET_B Q QB} {
        set bit0_track($net) [lindex [dict get $bit0 tracks $net] 1]
    }
    if {$row_right > $width} {
        set width $row_right
    }

    # Join the rails: VSS under both rows, VDDA along the ring and the bias,
    # the kit row's VSS under its cells and its VDD across the block
    if {$row_right > $width - 0.6 - $metal1_space} {
        return -code error "the kit row runs into bit 0's VDD strap"
    }
    ::columns::paint_box metal1 0 0 $width 0.5
    ::columns::paint_box metal1 0 [expr {$height - 0.5}] $row_end $height
    ::columns::paint_box metal1 0 [expr {$base - $rail_half}] $row_right [expr {$base + $rail_half}]
    ::columns::paint_box metal1 0 [expr {$top - $rail_half}] $width [expr {$top + $rail_half}]

    # Tie the kit row's VSS to the ring's in the strap gap, on metal 4
    # because the flop above the gap has metal 2 and 3 across it
    set strap_x [::columns::snap [expr {($row_end + $bit0_x) / 2.0}]]
    ::block::wire metal4 $strap_x 0.25 $strap_x $base
    ::block::stack $strap_x 0.25 metal1 metal4
    ::block::stack $strap_x $base metal1 metal4

    # Tie bit 0's VDD rail to a bar above it, and the bar to the kit row's
    # VDD rail past the end of the kit row's VSS rail
    set bit0_height [dict get $bit0 height]
    foreach strap_left [list $bit0_x [expr {$width - 0.6}]] {
        ::columns::paint_box metal1 $strap_left [expr {$bit0_height - 0.5}] [expr {$strap_left + 0.6}] $height
    }
    ::columns::paint_box metal1 $bit0_x [expr {$height - 0.5}] $width $height
    ::columns::paint_box metal1 [expr {$width - 0.6}] $height $width $top

    # Close the ring under the row, over the VSS rail
    set return_y 0.25
    set left_x 0.35
    set right_x [expr {$ring_end - 0.35}]
    ::block::stack $left_x $track(IN) metal3 metal4
    ::block::stack $right_x $track(IN) metal3 metal4
    ::block::wire metal4 $left_x $track(IN) $left_x $return_y
    ::block::wire metal4 $left_x $return_y $right_x $return_y
    ::block::wire metal4 $right_x $return_y $right_x $track(IN)

    # Drive GATE_B from EN
    lassign [::block::pin sg13g2_inv_2 A $gate_x $base] ax ay
    lassign [::block::pin sg13g2_inv_2 Y $gate_x $base] yx yy
    ::block::stack $ax $track(GATE) metal3 metal4
    ::block::wire metal4 $ax $track(GATE) $ax $ay
    ::block::stack $ax $ay metal1 metal4
    ::block::stack $yx $track(GATE_B) metal3 metal4
    ::block::wire metal4 $yx $track(GATE_B) $yx $yy
    ::block::stack $yx $yy metal1 metal4

    # Drive EN, the stages' enable track, from the stop gate
    lassign [::block::pin sg13g2_nand2_2 Y $stop_x $base] ex ey
    ::block::stack $ex $track(GATE) metal3 metal4
    ::block::wire metal4 $ex $track(GATE) $ex $ey
    ::block::stack $ex $ey metal1 metal4

    # Take GATE from its inverter to the hold flop's D on metal 4, above the
    # tap buffer's pins
    set gate_run [expr {$base + $run_gate}]
    lassign [::block::pin sg13g2_inv_1 A $gate_n_x $base] gx gy
    lassign [::block::pin sg13g2_dfrbp_1 D_UP $hold_x $base] hx hy
    ::block::stack $gx $gy metal1 metal4
    ::block::bridge metal4 $gx $gy $gate_run $hx $hy
    ::block::stack $hx $hy metal1 metal4

    # Join GATE_N to the stop gate on metal 2
    lassign [::block::pin sg13g2_inv_1 Y $gate_n_x $base] nx ny
    lassign [::block::pin sg13g2_nand2_2 A $stop_x $base] sx sy
    ::block::stack $nx $ny metal1 metal2
    ::block::stack $sx $sy metal1 metal2
    ::block::wire metal2 $nx $ny $sx $ny
    ::block::wire metal2 $sx $ny $sx $sy

    # Take HOLD_B from the hold flop back to the stop gate on metal 3
    set hold_run [expr {$base + $run_hold}]
    lassign [::block::pin sg13g2_nand2_2 B $stop_x $base] bx by
    lassign [::block::pin sg13g2_dfrbp_1 QB_UP $hold_x $base] qx qy
    ::block::stack $bx $by metal1 metal3 x
    ::block::bridge metal3 $bx $by $hold_run $qx $qy
    ::block::stack $qx $qy metal1 metal3

    # Take R2 from the return wire up to its inverter, and R2_B along
    # metal 2 to the hold flop's clock
    lassign [::block::pin sg13g2_inv_1 A $clock_x $base] ax ay
    ::block::wire metal4 $ax $return_y $ax $ay
    ::block::stack $ax $ay metal1 metal4
    set clock_run [expr {$base + $run_clock}]
    lassign [::block::pin sg13g2_inv_1 Y $clock_x $base] yx yy
    lassign [::block::pin sg13g2_dfrbp_1 CLK $hold_x $base] kx ky
    ::block::stack $yx $yy metal1 metal2
    ::block::wire metal2 $yx $clock_run $kx $clock_run
    ::block::wire metal2 $kx $clock_run $kx $ky
    ::columns::square via1 $kx $ky $::columns::via

    # Buffer the tap R0 into CK
    lassign [::block::pin sg13g2_inv_1 A $tap_x $base] ax ay
    ::block::stack $ax $track(IN) metal3 metal4
    ::block::wire metal4 $ax $track(IN) $ax $ay
    ::block::stack $ax $ay metal1 metal4
    lassign [::block::pin sg13g2_inv_1 Y $tap_x $base] yx yy
    lassign [::block::pin sg13g2_inv_2 A $buffer_x $base] bx by
    ::block::stack $yx $yy metal1 metal2
    ::block::stack $bx $by metal1 metal2
    ::block::wire metal2 $yx $yy $bx $yy
    ::block::wire metal2 $bx $yy $bx $by

    # Take CK along the kit row and down to bit 0
    lassign [::block::pin sg13g2_inv_2 Y $buffer_x $base] cx cy
    set ck_run [expr {$base + $run_ck}]
    set ck_x [expr {$bit0_x + 0.35}]
    ::block::stack $cx $cy metal1 metal3
    ::block::wire metal3 $cx $cy $cx $ck_run
    ::block::wire metal3 $cx $ck_run $ck_x $ck_run
    ::block::stack $ck_x $ck_run metal3 metal4
    ::block::wire metal4 $ck_x $ck_run $ck_x $bit0_track(CK)
    ::block::stack $ck_x $bit0_track(CK) metal3 metal4

    # Chain bits 1 to 4, each clocked by the bit before
    set reset_run [expr {$base + $run_reset}]
    set chain_run [expr {$base + $run_chain}]
    set bit0_run [expr {$base + $run_bit0}]
    set bit 1
    foreach fx $flops {
        lassign [::block::pin sg13g2_dfrbp_1 D $fx $base] dx dy
        lassign [::block::pin sg13g2_dfrbp_1 QB $fx $base] nx ny
        ::block::stack $dx $dy metal1 metal2
        ::block::stack $nx $ny metal1 metal2
        ::block::wire metal2 $dx $dy $nx $ny

        lassign [::block::pin sg13g2_dfrbp_1 RESET_B $fx $base] rx ry
        ::block::stack $rx $ry metal1 metal3 x

        lassign [::block::pin sg13g2_dfrbp_1 CLK $fx $base] kx ky
        set run [expr {$bit == 1 ? $bit0_run : $chain_run}]
        ::columns::square via1 $kx $ky $::columns::via
        ::columns::paint_box metal2 [expr {$kx - 0.15}] [expr {$ky - 0.105}] [expr {$kx + 0.15}] [expr {$run + 0.15}]
        ::block::stack $kx $run metal2 metal3
        if {$bit > 1} {
            ::block::wire metal3 $previous $chain_run $kx $chain_run
        }
        lassign [::block::pin sg13g2_dfrbp_1 QB_UP $fx $base] previous py
        ::block::stack $previous $py metal1 metal3

        lassign [::block::pin sg13g2_dfrbp_1 Q $fx $base] qx qy
        ::block::stack $qx $qy metal1 metal2
        ::block::tag Q$bit metal2 $qx $qy 1
        incr bit
    }

    # Reset the hold flop from the RESET_B run
    lassign [::block::pin sg13g2_dfrbp_1 RESET_B $hold_x $base] rx ry
    ::block::stack $rx $ry metal1 metal3 x

    # Take RESET_B along the kit row and down to bit 0
    set reset_x [expr {$bit0_x + 0.95}]
    lassign [::block::pin sg13g2_dfrbp_1 RESET_B $hold_x $base] first_x ry
    lassign [::block::pin sg13g2_dfrbp_1 RESET_B [lindex $flops end] $base] last_x ry
    ::block::wire metal3 $first_x $reset_run [expr {max($last_x, $reset_x)}] $reset_run
    ::block::stack $reset_x $reset_run metal3 metal4
    ::block::wire metal4 $reset_x $reset_run $reset_x $bit0_track(RESET_B)
    ::block::stack $reset_x $bit0_track(RESET_B) metal3 metal4

    # Clock bit 1 from bit 0's QB
    set qb_x [expr {$width - 0.35}]
    lassign [::block::pin sg13g2_dfrbp_1 CLK [lindex $flops 0] $base] kx ky
    ::block::stack $qb_x $bit0_track(QB) metal3 metal4
    ::block::wire metal4 $qb_x $bit0_track(QB) $qb_x $bit0_run
    ::block::stack $qb_x $bit0_run metal3 metal4
    ::block::wire metal3 $kx $bit0_run $qb_x $bit0_run

    # Label ports and probe nets on metal drawn here
    ::columns::paint_box metal3 [expr {$width - 0.6}] [expr {$bit0_track(Q) - 0.15}] $width [expr {$bit0_track(Q) + 0.15}]
    ::block::tag Q0 metal3 [expr {$width - 0.3}] $bit0_track(Q) 1
    set vctrl_x [expr {$row_end - 0.3}]
    ::columns::paint_box metal3 [expr {$vctrl_x - 0.3}] [expr {$track(VCTRL) - 0.15}] [expr {$vctrl_x + 0.3}] [expr {$track(VCTRL) + 0.15}]
    ::block::tag VCTRL metal3 $vctrl_x $track(VCTRL) 1
    lassign [::block::pin sg13g2_inv_2 A $gate_x $base] ax ay
    ::block::tag EN metal4 $ax [expr {($track(GATE) + $ay) / 2.0}]
    ::block::tag GATE metal4 [expr {($gx + $hx) / 2.0}] $gate_run 1
    ::block::tag RESET_B metal3 $first_x $reset_run 1
    ::block::tag VSS metal1 0.3 0.25 1
    ::block::tag VDDA metal1 0.3 [expr {$height - 0.2}] 1
    ::block::tag VDD metal1 0.3 $top 1
    for {set k 0} {$k < $stages} {incr k} {
        set node_x [expr {$k + 1 < $stages ? [lindex $edges [expr {$k + 1}]] : $right_x}]
        ::columns::paint_box metal3 [expr {$node_x - 0.3}] [expr {$track(IN) - 0.15}] [expr {$node_x + 0.3}] [expr {$track(IN) + 0.15}]
        ::block::tag R$k metal3 [expr {$k + 1 < $stages ? $node_x : $node_x - 0.5}] $track(IN)
    }
    set vbp_x [expr {$row_end - 0.3}]
    ::columns::paint_box metal3 [expr {$vbp_x - 0.3}] [expr {$track(VBP) - 0.15}] [expr {$vbp_x + 0.3}] [expr {$track(VBP) + 0.15}]
    ::block::tag VBP metal3 $vbp_x $track(VBP)
    ::block::tag CK metal3 [expr {($cx + $ck_x) / 2.0}] $ck_run

    return [dict create width $width height [expr {$top + $rail_half}] tracks {}]
}
