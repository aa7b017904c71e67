# Device fit per corner

package require math::optimize
package require illtoc::ngspice
package require illtoc::pool

namespace eval ::illtoc::fit {
    variable kit ihp-sg13g2
    variable vdd 1.2
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable corners {tt ss ff sf fs}

    # Inverter length and the search's source lengths (um)
    variable lengths {0.13 0.4 0.5 0.6}

    # Lengths of the capacitances alone, for bit 0's keepers (um)
    variable capacitance_lengths {1}

    # Capacitance sets: schematic devices, and extracted ones, which carry
    # pre_layout = 0 because their layout is in the extracted netlist
    variable layouts {{} 1 _layout 0}

    # Widths that are fitted, and the one that is only printed (um)
    variable widths {1 3 5}
    variable printed_widths {0.5}

    variable temps {-20 27 80}
    variable reference_temp 27
    variable sweep_step 0.01

    # Simplex iterations of the short-channel fit, and its tolerance on
    # the rms relative error
    variable iterations 400
    variable tolerance 1e-7

    # Passes of the square law, each with the region of the last
    variable passes 4

    # Error limits on the rms relative error of Id
    variable rms_limit 0.10
    variable rms_note 0.03

    # Region a ring uses: overdrive past Vth, and |Vds| from VDsat
    variable overdrive_floor 0.1

    # Frequency of the capacitance runs (Hz)
    variable ac_frequency 1e7

    # Permittivity of vacuum (F/m)
    variable vacuum 8.8541878128e-12
}

proc ::illtoc::fit::fail {message} {
    return -code error -errorcode {ILLTOC FIT} "fit: $message"
}

# Gate voltages of the output sweeps, evenly from 0.5 V to VDD
proc ::illtoc::fit::gate_levels {} {
    variable vdd
    set levels {}
    for {set k 0} {$k < 4} {incr k} {
        lappend levels [expr {0.5 + $k * ($vdd - 0.5) / 3.0}]
    }
    return $levels
}

# Points of one sweep from 0 to VDD
proc ::illtoc::fit::sweep_points {} {
    variable vdd
    variable sweep_step
    return [expr {round($vdd / $sweep_step) + 1}]
}

proc ::illtoc::fit::all_widths {} {
    variable widths
    variable printed_widths
    return [lsort -real [concat $printed_widths $widths]]
}

# Fitted lengths, then the capacitance lengths
proc ::illtoc::fit::all_lengths {} {
    variable lengths
    variable capacitance_lengths
    return [concat $lengths $capacitance_lengths]
}

# Instance tag of one device: n or p, length index, width index
proc ::illtoc::fit::tag {model length width} {
    set type [expr {$model eq "sg13_lv_nmos" ? "n" : "p"}]
    set li [lsearch -exact -real [all_lengths] $length]
    set wi [lsearch -exact -real [all_widths] $width]
    if {$li < 0 || $wi < 0} {
        fail "no device $model at L $length um, W $width um in the sweep"
    }
    return ${type}_${li}_${wi}
}

# Sweep files of a deck, each with its label
proc ::illtoc::fit::sweep_files {} {
    set files {vgs_half vgs_full}
    for {set k 1} {$k <= 4} {incr k} {
        lappend files vds_$k
    }
    return $files
}

# Current columns of the sweep files
proc ::illtoc::fit::columns {} {
    variable models
    variable lengths
    set result {}
    foreach model $models {
        foreach length $lengths {
            foreach width [all_widths] {
                lappend result "i(v[tag $model $length $width])"
            }
        }
    }
    return $result
}

# Names of the capacitance values a deck prints
proc ::illtoc::fit::capacitance_names {} {
    variable models
    variable layouts
    set result {}
    foreach model $models {
        foreach length [all_lengths] {
            foreach width [all_widths] {
                set tag [tag $model $length $width]
                foreach {suffix pre_layout} $layouts {
                    foreach kind {gate side inversion junction} {
                        lappend result c_$kind${suffix}_$tag
                    }
                }
            }
        }
    }
    return $result
}

# Deck of every device at one corner and temperature. NMOS sit between
# the sweep nodes and ground, PMOS between their mirror images below
# ground, so one sweep drives both at the same |Vgs| and |Vds|.
proc ::illtoc::fit::deck {corner temp} {
    variable layouts
    variable models
    variable lengths
    variable vdd
    variable sweep_step
    variable ac_frequency
    set half [expr {$vdd / 2.0}]
    set lines {}
    lappend lines "* Device sweeps at mos_$corner, $temp C"
    lappend lines ".lib cornerMOSlv.lib mos_$corner"
    lappend lines ".temp $temp"
    lappend lines ""
    lappend lines "* sweep nodes, and their mirror for PMOS"
    lappend lines "vgs gate 0 0"
    lappend lines "vds drain 0 $half"
    lappend lines "egate pgate 0 gate 0 -1"
    lappend lines "edrain pdrain 0 drain 0 -1"

    foreach model $models {
        set nmos [expr {$model eq "sg13_lv_nmos"}]
        set sign [expr {$nmos ? "" : "-"}]
        set gate [expr {$nmos ? "gate" : "pgate"}]
        set drain [expr {$nmos ? "drain" : "pdrain"}]
        lappend lines "" "* $model"
        foreach length [all_lengths] {
            foreach width [all_widths] {
                set tag [tag $model $length $width]
                set size "w=${width}u l=${length}u"

                # DC sweeps
                if {$length in $lengths} {
                    lappend lines "v$tag $drain d$tag 0"
                    lappend lines "x$tag d$tag $gate 0 0 $model $size"
                }

                foreach {suffix pre_layout} $layouts {
                    set copy $tag$suffix
                    set shape "$size pre_layout=$pre_layout"

                    # Gate at the switching point, |Vgs| = |Vds| = VDD/2
                    lappend lines "vcg$copy cg$copy 0 dc ${sign}$half ac 1"
                    lappend lines "vcd$copy cd$copy 0 dc ${sign}$half"
                    lappend lines "xcg$copy cd$copy cg$copy 0 0 $model $shape"

                    # Gate in inversion, |Vgs| = VDD at Vds = 0
                    lappend lines "vci$copy ci$copy 0 dc ${sign}$vdd ac 1"
                    lappend lines "xci$copy 0 ci$copy 0 0 $model $shape"

                    # Drain junction, device off, drain at VDD/2 reverse
                    lappend lines "vjd$copy jd$copy 0 dc ${sign}$half ac 1"
                    lappend lines "vjb$copy jb$copy 0 0"
                    lappend lines "xj$copy jd$copy 0 0 jb$copy $model $shape"
                }
            }
        }
    }

    set currents [join [columns] " "]
    set omega [format %.10g [expr {2 * acos(-1) * $ac_frequency}]]
    lappend lines "" ".control"
    lappend lines "set wr_vecnames"
    lappend lines "set wr_singlescale"
    lappend lines "option numdgt=8"
    lappend lines "dc vgs 0 $vdd $sweep_step"
    lappend lines "wrdata vgs_half.dat $currents"
    lappend lines "alter vds dc=$vdd"
    lappend lines "dc vgs 0 $vdd $sweep_step"
    lappend lines "wrdata vgs_full.dat $currents"
    set k 0
    foreach level [gate_levels] {
        incr k
        lappend lines "alter vgs dc=[format %.6f $level]"
        lappend lines "dc vds 0 $vdd $sweep_step"
        lappend lines "wrdata vds_$k.dat $currents"
    }
    lappend lines "ac lin 1 $ac_frequency $ac_frequency"
    foreach model $models {
        foreach length [all_lengths] {
            foreach width [all_widths] {
                set tag [tag $model $length $width]
                foreach {suffix pre_layout} $layouts {
                    set copy $tag$suffix
                    set names {}
                    foreach {kind sign source} [list gate - vcg side "" vcd inversion - vci junction "" vjb] {
                        lappend lines "let c_$kind${suffix}_$tag = ${sign}imag(i($source$copy)) / $omega"
                        lappend names c_$kind${suffix}_$tag
                    }
                    lappend lines "print $names"
                }
            }
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# One sweep file: a dict from column to list of |I|, and the sweep values.
# A file that is missing, short, or has a field that does not read fails.
proc ::illtoc::fit::read_sweep {path} {
    if {![file readable $path]} {
        fail "no sweep file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set rows [split [string trim $text] \n]
    set header [lindex $rows 0]
    set expected [concat v-sweep [columns]]
    if {$header eq "" || [llength $header] != [llength $expected]
            || [string tolower [join $header " "]] ne [join $expected " "]} {
        fail "$path: header '[string range $header 0 60]' is not the sweep's columns"
    }
    set points [sweep_points]
    set body [lrange $rows 1 end]
    if {[llength $body] != $points} {
        fail "$path: [llength $body] rows, the sweep has $points"
    }
    set sweep {}
    set data [dict create]
    set line 1
    foreach row $body {
        incr line
        if {[llength $row] != [llength $expected]} {
            fail "$path line $line: [llength $row] fields, not [llength $expected]"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                fail "$path line $line: '$value' is not a number"
            }
        }
        lappend sweep [lindex $row 0]
        foreach column [columns] value [lrange $row 1 end] {
            dict lappend data $column [expr {abs($value)}]
        }
    }
    return [list $sweep $data]
}

# Points of one device from a run folder: {vgs vds id} with |V| and |I|
proc ::illtoc::fit::device_points {sweeps model length width} {
    variable vdd
    set column "i(v[tag $model $length $width])"
    set points {}
    foreach name {vgs_half vgs_full} vds [list [expr {$vdd / 2.0}] $vdd] {
        lassign [dict get $sweeps $name] sweep data
        foreach vgs $sweep id [dict get $data $column] {
            lappend points [list $vgs $vds $id]
        }
    }
    set k 0
    foreach level [gate_levels] {
        incr k
        lassign [dict get $sweeps vds_$k] sweep data
        foreach vds $sweep id [dict get $data $column] {
            lappend points [list $level $vds $id]
        }
    }
    return $points
}

# Every sweep file of a finished run folder
proc ::illtoc::fit::read_run {folder} {
    set sweeps [dict create]
    foreach name [sweep_files] {
        dict set sweeps $name [read_sweep [file join $folder $name.dat]]
    }
    return $sweeps
}

# Threshold from the data: the tangent of sqrt(Id) at its steepest,
# taken to zero, on the Id-Vgs sweep at |Vds| = VDD
proc ::illtoc::fit::start_threshold {points} {
    variable vdd
    set curve {}
    foreach point $points {
        lassign $point width vgs vds id
        if {abs($vds - $vdd) < 1e-9} {
            lappend curve [list $vgs [expr {sqrt($id / $width)}]]
        }
    }
    set curve [lsort -real -index 0 -unique $curve]
    if {[llength $curve] < 5} {
        fail "too few points for a threshold"
    }
    set best -1
    set slope 0
    for {set k 1} {$k < [llength $curve] - 1} {incr k} {
        lassign [lindex $curve [expr {$k - 1}]] x0 y0
        lassign [lindex $curve [expr {$k + 1}]] x1 y1
        set here [expr {($y1 - $y0) / ($x1 - $x0)}]
        if {$here > $slope} {
            set slope $here
            set best $k
        }
    }
    if {$best < 0} {
        fail "the current never rises with Vgs"
    }
    lassign [lindex $curve $best] x y
    return [expr {$x - $y / $slope}]
}

# Shift of the threshold with drain voltage from the data: the gate
# voltage at which the |Vds| = VDD/2 sweep reaches the current that the
# |Vds| = VDD sweep gives 0.3 V past the threshold, scaled to the whole VDD
proc ::illtoc::fit::start_shift {points threshold} {
    variable vdd
    set half [expr {$vdd / 2.0}]
    set probe [expr {$threshold + 0.3}]
    set width [lindex [lsort -real -unique [lmap point $points {lindex $point 0}]] end]
    set full {}
    set lower {}
    foreach point $points {
        lassign $point each vgs vds id
        if {$each != $width} continue
        if {abs($vds - $vdd) < 1e-9} {
            lappend full [list $vgs $id]
        } elseif {abs($vds - $half) < 1e-9} {
            lappend lower [list $vgs $id]
        }
    }
    set target {}
    foreach pair [lsort -real -index 0 $full] {
        if {[lindex $pair 0] >= $probe - 1e-9} {
            set target [lindex $pair 1]
            set from [lindex $pair 0]
            break
        }
    }
    if {$target eq ""} {
        return 0.0
    }
    set previous {}
    foreach pair [lsort -real -index 0 $lower] {
        lassign $pair vgs id
        if {$id >= $target && $previous ne ""} {
            lassign $previous x0 y0
            set crossing [expr {$x0 + ($vgs - $x0) * ($target - $y0) / ($id - $y0)}]
            return [expr {($crossing - $from) * $vdd / ($vdd - $half)}]
        }
        set previous $pair
    }
    return 0.0
}

# Points inside the region a ring uses: |Vgs| at least threshold plus the
# floor, and |Vds| at least the saturation voltage that the command gives
# for a point (a command prefix taking vgs)
proc ::illtoc::fit::region {points threshold saturation} {
    variable overdrive_floor
    set inside {}
    foreach point $points {
        lassign $point width vgs vds id
        if {$vgs < $threshold + $overdrive_floor - 1e-9} continue
        if {$vds < [{*}$saturation $vgs] - 1e-9} continue
        if {$id <= 0} {
            fail "a current of $id A in the region"
        }
        lappend inside $point
    }
    return $inside
}

proc ::illtoc::fit::long_saturation {threshold vgs} {
    return [expr {$vgs - $threshold}]
}

# Square law by least squares on sqrt(Id / W) against Vgs. Returns vth
# and k, with Id = W k (Vgs - Vth)^2.
proc ::illtoc::fit::square_line {points} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point width vgs vds id
        set y [expr {sqrt($id / $width)}]
        incr n
        set sx [expr {$sx + $vgs}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $vgs * $vgs}]
        set sxy [expr {$sxy + $vgs * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$n < 3 || $det <= 0} {
        fail "too few points for the square law ($n)"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    if {$slope <= 0} {
        fail "the square law's slope is $slope"
    }
    return [dict create vth [expr {-$offset / $slope}] k [expr {$slope * $slope}]]
}

# Square law over its own saturation region, refitted a fixed number of
# passes as the threshold moves
proc ::illtoc::fit::square {points} {
    variable passes
    set threshold [start_threshold $points]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set inside [region $points $threshold [list [namespace current]::long_saturation $threshold]]
        set fitted [square_line $inside]
        set threshold [dict get $fitted vth]
    }
    return $fitted
}

proc ::illtoc::fit::square_current {fitted width vgs vds} {
    set overdrive [expr {$vgs - [dict get $fitted vth]}]
    if {$overdrive <= 0} {
        return 0.0
    }
    return [expr {$width * [dict get $fitted k] * $overdrive * $overdrive}]
}

# Short-channel current per equation 3.40, in the form
# Id = (W - dW) b Vov^2 / (1 + a Vov), Vov = Vgs - Vth + dVth Vds / VDD
proc ::illtoc::fit::short_current {fitted width vgs vds} {
    variable vdd
    dict with fitted {}
    set overdrive [expr {$vgs - $vth + $dvth * $vds / $vdd}]
    if {$overdrive <= 0} {
        return 0.0
    }
    return [expr {($width - $dw) * $b * $overdrive * $overdrive / (1 + $a * $overdrive)}]
}

# Least squares of b and a for a given Vth, dVth and dW, on the linear
# form b Vov^2 / j - a Vov = 1 with j = Id / (W - dW)
proc ::illtoc::fit::short_inner {points vth dvth dw} {
    variable vdd
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set r1 0.0
    set r2 0.0
    foreach point $points {
        lassign $point width vgs vds id
        set overdrive [expr {$vgs - $vth + $dvth * $vds / $vdd}]
        if {$overdrive <= 0 || $width <= $dw} continue
        set x1 [expr {$overdrive * $overdrive * ($width - $dw) / $id}]
        set x2 [expr {-$overdrive}]
        set s11 [expr {$s11 + $x1 * $x1}]
        set s12 [expr {$s12 + $x1 * $x2}]
        set s22 [expr {$s22 + $x2 * $x2}]
        set r1 [expr {$r1 + $x1}]
        set r2 [expr {$r2 + $x2}]
    }
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    if {$det <= 0} {
        return {}
    }
    set b [expr {($r1 * $s22 - $r2 * $s12) / $det}]
    set a [expr {($s11 * $r2 - $s12 * $r1) / $det}]

    # Hold a at zero where the data would take it below, since mobility
    # degradation and velocity saturation only lower the current
    if {$a < 0} {
        set a 0.0
        set b [expr {$r1 / $s11}]
    }
    return [dict create vth $vth dvth $dvth dw $dw b $b a $a]
}

# rms and largest relative error of a current model over points
proc ::illtoc::fit::errors {points current fitted} {
    set sum 0.0
    set largest 0.0
    set n 0
    foreach point $points {
        lassign $point width vgs vds id
        set model [{*}$current $fitted $width $vgs $vds]
        set error [expr {$model / $id - 1}]
        set sum [expr {$sum + $error * $error}]
        if {abs($error) > abs($largest)} {
            set largest $error
        }
        incr n
    }
    if {$n == 0} {
        fail "no points to take an error over"
    }
    return [dict create rms [expr {sqrt($sum / $n)}] max $largest points $n]
}

proc ::illtoc::fit::short_objective {points vth dvth dw} {
    variable vdd
    set fitted [short_inner $points $vth $dvth $dw]
    if {$fitted eq "" || [dict get $fitted b] <= 0} {
        return 1e3
    }

    # rms of short_current over the points, written out because the
    # simplex calls this a few hundred times a fit
    set b [dict get $fitted b]
    set a [dict get $fitted a]
    set sum 0.0
    foreach point $points {
        lassign $point width vgs vds id
        set overdrive [expr {$vgs - $vth + $dvth * $vds / $vdd}]
        if {$overdrive <= 0} {
            set sum [expr {$sum + 1.0}]
            continue
        }
        set error [expr {($width - $dw) * $b * $overdrive * $overdrive / (1 + $a * $overdrive) / $id - 1}]
        set sum [expr {$sum + $error * $error}]
    }
    return [expr {sqrt($sum / [llength $points])}]
}

# Short-channel fit: a simplex over Vth, dVth and dW, each step solving b
# and a by least squares
proc ::illtoc::fit::short {points start} {
    variable iterations
    variable tolerance
    set result [::math::optimize::nelderMead [list [namespace current]::short_objective $points] \
        [list [dict get $start vth] [dict get $start dvth] [dict get $start dw]] \
        -scale {0.03 0.03 0.03} -maxiter $iterations -ftol $tolerance]
    lassign [dict get $result x] vth dvth dw
    set fitted [short_inner $points $vth $dvth $dw]
    dict set fitted status [dict get $result status]
    dict set fitted iterations [dict get $result nIter]
    return $fitted
}

# Card values of one model at a corner: tox, epsrox, toxov, lov, as the
# kit's parameter file gives them with the corner section's factors and
# pre_layout = 1, the default of the kit's device subcircuits
proc ::illtoc::fit::card {model corner} {
    variable kit
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set models [file join $::env(PDK_ROOT) $kit libs.tech ngspice models]
    set parameters [file join $models sg13g2_moslv_parm.lib]
    set corners [file join $models cornerMOSlv.lib]
    foreach path [list $parameters $corners] {
        if {![file readable $path]} {
            fail "the kit's model file $path is not there"
        }
    }

    # Corner factors of the section
    set channel [open $corners r]
    set text [::read $channel]
    close $channel
    if {![regexp -nocase "\n\\.lib\\s+mos_$corner\\s*\n(.*?)\n\\.endl\\s+mos_$corner" $text -> section]} {
        fail "no section mos_$corner in $corners"
    }
    set factors [dict create pre_layout 1]
    foreach {-> name value} [regexp -all -inline -line {^\s*\.param\s+(\w+)\s*=\s*(\S+)} $section] {
        dict set factors [string tolower $name] $value
    }

    # Model card of the device, up to the next model
    set channel [open $parameters r]
    set text [::read $channel]
    close $channel
    set name [string map {sg13_lv sg13g2_lv} $model]_psp
    if {![regexp -indices "\\.model\\s+$name\\s" $text found]} {
        fail "no model $name in $parameters"
    }
    set card [string range $text [lindex $found 1] end]
    if {[regexp -indices {\n\.model\s} $card next]} {
        set card [string range $card 0 [lindex $next 0]]
    }
    set values [dict create]
    foreach key {toxo epsroxo toxovo lov} {
        if {![regexp -nocase "\[\\s+\]$key\\s*=\\s*('\[^'\]*'|\\S+)" $card -> raw]} {
            fail "model $name in $parameters has no $key"
        }
        set expression [string trim $raw ']
        set expression [regsub -all {[A-Za-z_][A-Za-z_0-9]*} $expression {[symbol {&}]}]
        if {[catch {subst $expression} substituted] || [catch {expr $substituted} value]
                || ![string is double -strict $value]} {
            fail "model $name in $parameters gives $key as '$raw', which does not read"
        }
        dict set values $key $value
    }
    return [dict create tox [dict get $values toxo] epsrox [dict get $values epsroxo] \
        toxov [dict get $values toxovo] lov [dict get $values lov]]
}

# Value of a name in a card expression, from the corner factors
proc ::illtoc::fit::symbol {name} {
    upvar 1 factors factors
    set key [string tolower $name]
    if {[regexp {^[eE]$} $name]} {
        return $name
    }
    if {![dict exists $factors $key]} {
        return -code error "unknown name $name"
    }
    return [dict get $factors $key]
}

# Oxide capacitance per area of the card (F/m2)
proc ::illtoc::fit::oxide {card {extra 0.0}} {
    variable vacuum
    return [expr {[dict get $card epsrox] * $vacuum / ([dict get $card tox] + $extra)}]
}

# Per-width slope by least squares through the origin: pairs of W (m) and C
proc ::illtoc::fit::per_width {pairs} {
    set top 0.0
    set bottom 0.0
    foreach pair $pairs {
        lassign $pair width value
        set top [expr {$top + $width * $value}]
        set bottom [expr {$bottom + $width * $width}]
    }
    if {$bottom <= 0} {
        fail "no widths for a capacitance per width"
    }
    return [expr {$top / $bottom}]
}

# Straight line by least squares: {slope offset} of y = slope x + offset
proc ::illtoc::fit::line {pairs} {
    set n [llength $pairs]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$n < 2 || $det <= 0} {
        fail "too few distinct points for a line"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# Capacitances of one model from a run's values: per width at each length
# (F/m), and the oxide in inversion from the slope against length (F/m2)
proc ::illtoc::fit::capacitances {values model card} {
    variable lengths
    variable widths
    variable vacuum
    variable layouts
    set result [dict create]
    set inversion {}
    foreach length [all_lengths] {
        foreach {suffix pre_layout} $layouts {
            set gate {}
            set side {}
            set junction {}
            foreach width $widths {
                set tag [tag $model $length $width]
                foreach kind {gate side inversion junction} {
                    set key c_$kind${suffix}_$tag
                    if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                        fail "no capacitance $key of $model"
                    }
                    if {[dict get $values $key] <= 0} {
                        fail "$key of $model is [dict get $values $key] F, not positive"
                    }
                }
                set metres [expr {$width * 1e-6}]
                lappend gate [list $metres [dict get $values c_gate${suffix}_$tag]]
                lappend side [list $metres [dict get $values c_side${suffix}_$tag]]
                lappend junction [list $metres [dict get $values c_junction${suffix}_$tag]]
                if {$suffix eq "" && $length in $lengths} {
                    lappend inversion [list [expr {$length * 1e-6}] [expr {[dict get $values c_inversion_$tag] / $metres}]]
                }
            }
            dict set result $length c_gate$suffix [per_width $gate]
            dict set result $length c_side$suffix [per_width $side]
            dict set result $length c_drain$suffix [per_width $junction]
        }
    }
    lassign [line $inversion] slope edge
    if {$slope <= 0} {
        fail "the inversion capacitance of $model does not grow with length"
    }
    dict set result oxide $slope
    dict set result edge $edge
    dict set result dt_dep [expr {[dict get $card epsrox] * $vacuum / $slope - [dict get $card tox]}]
    return $result
}

# Points of one model and length from a run, with W (um) in front. The
# printed widths are kept apart.
proc ::illtoc::fit::length_points {sweeps model length {widths_used {}}} {
    variable widths
    if {$widths_used eq ""} {
        set widths_used $widths
    }
    set points {}
    foreach width $widths_used {
        foreach point [device_points $sweeps $model $length $width] {
            lappend points [list $width {*}$point]
        }
    }
    return $points
}

# Fit of one model and length at one temperature: the square law, and the
# short-channel form over the region a ring uses. The region's |Vgs| starts
# 0.1 V past the square law's threshold and its |Vds| at the short-channel
# saturation voltage, the long-channel one (Vov) on the first pass.
proc ::illtoc::fit::fit_length {points} {
    set square [square $points]
    set threshold [dict get $square vth]
    set inside [region $points $threshold [list [namespace current]::long_saturation $threshold]]
    set start [dict create vth $threshold dvth [start_shift $points $threshold] dw 0.0]
    set short [short $inside $start]
    if {[dict get $short status] ne "ok"} {
        return [dict create square $square short $short converged 0]
    }

    # Second pass on the region of the short-channel saturation voltage
    set inside [region $points $threshold [list [namespace current]::degraded_saturation $short]]
    set square [square_line $inside]
    set short [short $inside $short]
    return [dict create square $square short $short region $inside threshold $threshold \
        converged [expr {[dict get $short status] eq "ok"}]]
}

# Saturation voltage from the fitted degradation a, taken as velocity
# saturation alone: Vov / (1 + a Vov)
proc ::illtoc::fit::degraded_saturation {short vgs} {
    set overdrive [expr {$vgs - [dict get $short vth]}]
    if {$overdrive <= 0} {
        return 0.0
    }
    return [expr {$overdrive / (1 + [dict get $short a] * $overdrive)}]
}

# Mobility from a current factor per um of width (A/V2) at a length (um)
# and an oxide (F/m2): b = mu Cox / (2 L)
proc ::illtoc::fit::mobility {factor length oxide} {
    return [expr {2.0 * $factor * $length / $oxide}]
}

# theta and the velocity-saturation slope 1/vsat shared by the lengths,
# by least squares of a = theta + mu0 / (2 vsat L) with both at zero or
# above. pairs holds {mu0/(2L) a} with L in m.
proc ::illtoc::fit::degradation_split {pairs} {
    set best {}
    set candidates {}
    if {![catch {line $pairs} fitted]} {
        lassign $fitted slope offset
        lappend candidates [list $offset $slope]
    }
    set top 0.0
    set bottom 0.0
    set sum 0.0
    foreach pair $pairs {
        lassign $pair x y
        set top [expr {$top + $x * $y}]
        set bottom [expr {$bottom + $x * $x}]
        set sum [expr {$sum + $y}]
    }
    if {$bottom > 0} {
        lappend candidates [list 0.0 [expr {$top / $bottom}]]
    }
    lappend candidates [list [expr {$sum / [llength $pairs]}] 0.0] [list 0.0 0.0]
    foreach candidate $candidates {
        lassign $candidate theta slowness
        if {$theta < 0 || $slowness < 0} continue
        set residual 0.0
        foreach pair $pairs {
            lassign $pair x y
            set residual [expr {$residual + ($y - $theta - $slowness * $x) ** 2}]
        }
        if {$best eq "" || $residual < [lindex $best 2]} {
            set best [list $theta $slowness $residual]
        }
    }
    return [lrange $best 0 1]
}

# Short-channel parameters of the thesis's form at one length from a fit:
# theta at most a, and vsat from the rest of a (Inf where none is left)
proc ::illtoc::fit::thesis_form {short length oxide dt_dep theta} {
    set mu0 [mobility [dict get $short b] $length $oxide]
    set a [dict get $short a]
    set theta [expr {min($theta, $a)}]
    set rest [expr {$a - $theta}]
    set vsat [expr {$rest > 1e-12 ? $mu0 / (2.0 * $rest * $length * 1e-6) : Inf}]
    return [dict create vth [dict get $short vth] dvth [dict get $short dvth] dw [dict get $short dw] \
        mu0 $mu0 vsat $vsat theta $theta dt_dep $dt_dep]
}

# Short-channel current from the thesis's parameters (equation 3.40):
# Id = mu0 / 2 Cox' (W - dW) / L Vov^2 / (1 + (mu0 / (2 vsat L) + theta) Vov),
# Cox' = epsrox eps0 / (tox + dt_dep), Vov = Vgs - Vth + dVth Vds / VDD.
# parameters holds tox and epsrox as well; W and L in um.
proc ::illtoc::fit::thesis_current {parameters length width vgs vds} {
    variable vdd
    variable vacuum
    dict with parameters {}
    set overdrive [expr {$vgs - $vth + $dvth * $vds / $vdd}]
    if {$overdrive <= 0} {
        return 0.0
    }
    set oxide [expr {$epsrox * $vacuum / ($tox + $dt_dep)}]
    set metres [expr {$length * 1e-6}]
    set degradation [expr {$mu0 / (2.0 * $vsat * $metres) + $theta}]
    return [expr {0.5 * $mu0 * $oxide * ($width - $dw) / $length * $overdrive * $overdrive
        / (1 + $degradation * $overdrive)}]
}

# Current of the temperature model: Vth linear, mu0 as (T / T0)^-exponent
proc ::illtoc::fit::temperature_parameters {parameters slopes temp} {
    variable reference_temp
    set kelvin [expr {$temp + 273.15}]
    set reference [expr {$reference_temp + 273.15}]
    dict set parameters vth [expr {[dict get $parameters vth] + [dict get $slopes vth_slope] * ($temp - $reference_temp)}]
    dict set parameters mu0 [expr {[dict get $parameters mu0] * pow($kelvin / $reference, -[dict get $slopes mu_exponent])}]
    return $parameters
}

# Fit of one corner from the values and sweeps of its runs, a dict from
# temperature to {values sweeps}. Returns the corner's fit dict.
proc ::illtoc::fit::fit_corner {corner runs} {
    variable models
    variable lengths
    variable temps
    variable reference_temp
    variable printed_widths
    variable widths
    set result [dict create corner $corner]
    foreach model $models {
        set card [card $model $corner]
        lassign [dict get $runs $reference_temp] values sweeps
        set capacitance [capacitances $values $model $card]
        set oxide [dict get $capacitance oxide]
        set dt_dep [dict get $capacitance dt_dep]
        dict set result $model card $card
        dict set result $model oxide $oxide
        dict set result $model dt_dep $dt_dep
        dict set result $model capacitance [dict remove $capacitance oxide edge dt_dep]

        # Every length at every temperature
        set fits [dict create]
        foreach temp $temps {
            lassign [dict get $runs $temp] values sweeps
            foreach length $lengths {
                set fitted [fit_length [length_points $sweeps $model $length]]
                if {![dict get $fitted converged]} {
                    fail "the short-channel fit of $model at L $length um, mos_$corner, $temp C did not converge in [dict get $fitted short iterations] iterations"
                }
                dict set fits $temp $length $fitted
            }
        }

        # theta shared by the lengths, at the reference temperature
        set pairs {}
        foreach length $lengths {
            set short [dict get $fits $reference_temp $length short]
            set mu0 [mobility [dict get $short b] $length $oxide]
            lappend pairs [list [expr {$mu0 / (2.0 * $length * 1e-6)}] [dict get $short a]]
        }
        lassign [degradation_split $pairs] theta slowness
        dict set result $model theta $theta
        dict set result $model vsat_shared [expr {$slowness > 0 ? 1.0 / $slowness : Inf}]

        foreach length $lengths {
            set fitted [dict get $fits $reference_temp $length]
            set parameters [thesis_form [dict get $fitted short] $length $oxide $dt_dep $theta]
            set parameters [dict merge $parameters [dict create tox [dict get $card tox] epsrox [dict get $card epsrox]]]
            set square [dict get $fitted square]

            # Temperature slopes of Vth and mu0
            set vth_pairs {}
            set mu_pairs {}
            foreach temp $temps {
                set short [dict get $fits $temp $length short]
                lappend vth_pairs [list $temp [dict get $short vth]]
                lappend mu_pairs [list [expr {log(($temp + 273.15) / ($reference_temp + 273.15))}] \
                    [expr {log([mobility [dict get $short b] $length $oxide])}]]
            }
            set slopes [dict create vth_slope [lindex [line $vth_pairs] 0] mu_exponent [expr {-[lindex [line $mu_pairs] 0]}]]

            set entry [dict create \
                square [dict create vth [dict get $square vth] mu [mobility [dict get $square k] $length [oxide $card]]] \
                short [dict remove $parameters tox epsrox] \
                temperature $slopes]

            # Errors over the region, width by width, at the reference
            # temperature, and of the temperature model at the others
            lassign [dict get $runs $reference_temp] values sweeps
            set threshold [dict get $fitted threshold]
            set short [dict get $fitted short]
            foreach width [concat $printed_widths $widths] {
                set points [length_points $sweeps $model $length [list $width]]
                set inside [region $points $threshold [list [namespace current]::degraded_saturation $short]]
                dict set entry errors $width square [errors $inside [namespace current]::square_current $square]
                dict set entry errors $width short [errors $inside [namespace current]::thesis_length [list $parameters $length]]
            }
            foreach temp $temps {
                if {$temp == $reference_temp} continue
                lassign [dict get $runs $temp] values sweeps
                set fitted_there [dict get $fits $temp $length]
                set points [length_points $sweeps $model $length]
                set inside [region $points [dict get $fitted_there threshold] \
                    [list [namespace current]::degraded_saturation [dict get $fitted_there short]]]
                set moved [temperature_parameters $parameters $slopes $temp]
                dict set entry temperature_errors $temp [errors $inside [namespace current]::thesis_length [list $moved $length]]
            }
            dict set result $model lengths $length $entry
        }
    }
    return $result
}

# Adapter of thesis_current to the argument order of errors
proc ::illtoc::fit::thesis_length {fitted width vgs vds} {
    lassign $fitted parameters length
    return [thesis_current $parameters $length $width $vgs $vds]
}

# Stop on a short-channel fit past the rms limit at a fitted width
proc ::illtoc::fit::check_corner {fit} {
    variable models
    variable lengths
    variable widths
    variable rms_limit
    set corner [dict get $fit corner]
    foreach model $models {
        foreach length $lengths {
            foreach width $widths {
                set error [dict get $fit $model lengths $length errors $width short]
                if {[dict get $error rms] > $rms_limit} {
                    fail [format "the short-channel fit of %s at L %s um, W %s um, mos_%s leaves an rms error of %.2f %% (limit %.0f %%)" \
                        $model $length $width $corner [expr {100 * [dict get $error rms]}] [expr {100 * $rms_limit}]]
                }
            }
        }
    }
}

# Capacitance keys of each length: schematic devices, then extracted ones
proc ::illtoc::fit::capacitance_keys {} {
    variable layouts
    set result {}
    foreach {suffix pre_layout} $layouts {
        foreach kind {gate side drain} {
            lappend result c_$kind$suffix
        }
    }
    return $result
}

# Keys of a fit file, each with whether it may be Inf
proc ::illtoc::fit::keys {} {
    variable models
    variable lengths
    variable temps
    variable reference_temp
    set result {corner 0 vdd 0 reference_temp 0}
    foreach model $models {
        foreach name {tox epsrox toxov lov oxide dt_dep theta} {
            lappend result $model.$name 0
        }
        lappend result $model.vsat_shared 1
        foreach length [all_lengths] {
            foreach name [capacitance_keys] {
                lappend result $model.L$length.$name 0
            }
        }
        foreach length $lengths {
            set prefix $model.L$length
            lappend result $prefix.square.vth 0 $prefix.square.mu 0
            foreach name {vth dvth dw mu0 theta dt_dep} {
                lappend result $prefix.short.$name 0
            }
            lappend result $prefix.short.vsat 1
            lappend result $prefix.temperature.vth_slope 0 $prefix.temperature.mu_exponent 0
            foreach width [all_widths] {
                foreach kind {square short} {
                    lappend result $prefix.error.W$width.$kind.rms 0 $prefix.error.W$width.$kind.max 0
                }
            }
            foreach temp $temps {
                if {$temp == $reference_temp} continue
                lappend result $prefix.error.T$temp.short.rms 0 $prefix.error.T$temp.short.max 0
            }
        }
    }
    return $result
}

# Flat values of a corner's fit, key to number
proc ::illtoc::fit::flatten {fit} {
    variable models
    variable lengths
    variable vdd
    variable reference_temp
    set flat [dict create corner [dict get $fit corner] vdd $vdd reference_temp $reference_temp]
    foreach model $models {
        set card [dict get $fit $model card]
        foreach name {tox epsrox toxov lov} {
            dict set flat $model.$name [dict get $card $name]
        }
        foreach name {oxide dt_dep theta vsat_shared} {
            dict set flat $model.$name [dict get $fit $model $name]
        }
        foreach length [all_lengths] {
            foreach name [capacitance_keys] {
                dict set flat $model.L$length.$name [dict get $fit $model capacitance $length $name]
            }
        }
        foreach length $lengths {
            set entry [dict get $fit $model lengths $length]
            set prefix $model.L$length
            foreach group {square short temperature} {
                dict for {name value} [dict get $entry $group] {
                    dict set flat $prefix.$group.$name $value
                }
            }
            dict for {width kinds} [dict get $entry errors] {
                dict for {kind error} $kinds {
                    dict set flat $prefix.error.W$width.$kind.rms [dict get $error rms]
                    dict set flat $prefix.error.W$width.$kind.max [dict get $error max]
                }
            }
            dict for {temp error} [dict get $entry temperature_errors] {
                dict set flat $prefix.error.T$temp.short.rms [dict get $error rms]
                dict set flat $prefix.error.T$temp.short.max [dict get $error max]
            }
        }
    }
    return $flat
}

# Text of a fit file
proc ::illtoc::fit::file_text {fit run} {
    set flat [flatten $fit]
    set lines [list "# Device fit at mos_[dict get $fit corner]" "# Written by illtoc/fit.tcl, $run. Do not edit." \
        "# Units: V, m2/Vs, m/s, 1/V, m (dw in um), F/m2, F per m of width; errors are relative."]
    foreach {key infinite} [keys] {
        set value [dict get $flat $key]
        if {$key eq "corner"} {
            lappend lines "$key $value"
        } elseif {$value == Inf} {
            lappend lines "$key Inf"
        } else {
            lappend lines [format "%s %.8g" $key $value]
        }
    }
    return "[join $lines \n]\n"
}

# Read a fit file. A missing or repeated key, a line that does not read,
# or a value that is not a number stops the reader.
proc ::illtoc::fit::read {path} {
    if {![file readable $path]} {
        fail "no fit file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set allowed [dict create {*}[keys]]
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {![regexp {^(\S+) (\S+)$} $line -> key value]} {
            fail "$path line $number: '$line' is not a key and a value"
        }
        if {![dict exists $allowed $key]} {
            fail "$path line $number: unknown key $key"
        }
        if {[dict exists $values $key]} {
            fail "$path line $number: $key given twice"
        }
        if {$key eq "corner"} {
            if {![regexp {^(tt|ss|ff|sf|fs)$} $value]} {
                fail "$path line $number: corner '$value' is not one of the kit's"
            }
        } elseif {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            fail "$path line $number: $key is '$value', not a number"
        } elseif {[string match -nocase *inf* $value] && ![dict get $allowed $key]} {
            fail "$path line $number: $key is '$value', not a finite number"
        } elseif {[regexp {(^|\.)(c_\w+|tox|toxov|epsrox|oxide|mu|mu0)$} $key] && $value <= 0} {
            fail "$path line $number: $key is $value, not positive"
        }
        dict set values $key $value
    }
    foreach {key infinite} [keys] {
        if {![dict exists $values $key]} {
            fail "$path: no $key"
        }
    }
    return $values
}

# One value of a read fit
proc ::illtoc::fit::value {fit model length name} {
    if {$length ne ""} {
        set found [lsearch -exact -real [all_lengths] $length]
        if {$found < 0} {
            fail "the fit holds no length $length um of $model"
        }
        set length [lindex [all_lengths] $found]
    }
    set key [expr {$length eq "" ? "$model.$name" : "$model.L$length.$name"}]
    if {![dict exists $fit $key]} {
        fail "the fit holds no $key"
    }
    return [dict get $fit $key]
}

# Run the sweeps of the corners on the job pool and fit them. Writes
# FOLDER/CORNER.tcl for each and returns a dict from corner to its fit.
proc ::illtoc::fit::run {folder chosen run} {
    variable kit
    variable temps
    variable corners
    if {![info exists ::env(PDK)] || $::env(PDK) ne $kit} {
        set found [expr {[info exists ::env(PDK)] ? $::env(PDK) : "none"}]
        fail "the fit runs on $kit, and PDK is $found"
    }
    foreach corner $chosen {
        if {$corner ni $corners} {
            fail "no corner $corner in cornerMOSlv"
        }
    }
    set jobs {}
    foreach corner $chosen {
        foreach temp $temps {
            lappend jobs [dict create name [list $corner $temp] folder [file join $folder runs $corner$temp] \
                deck [deck $corner $temp] expect [capacitance_names]]
        }
    }
    puts "fit: [llength $jobs] sweep decks on the job pool"
    flush stdout
    set results [::illtoc::pool::run $jobs]
    set fits [dict create]
    foreach corner $chosen {
        set runs [dict create]
        foreach temp $temps {
            set values [::illtoc::pool::values $results [list $corner $temp]]
            dict set runs $temp [list $values [read_run [file join $folder runs $corner$temp]]]
        }
        set started [clock milliseconds]
        set fit [fit_corner $corner $runs]
        check_corner $fit
        set path [file join $folder $corner.tcl]
        set channel [open $path w]
        puts -nonewline $channel [file_text $fit $run]
        close $channel
        puts "fit: mos_$corner fitted in [expr {([clock milliseconds] - $started) / 1000}] s, wrote $path"
        flush stdout
        dict set fits $corner $fit
    }
    return $fits
}

# Worst error of a model over the fitted widths of a corner: {rms max model length width}
proc ::illtoc::fit::worst {fit kind} {
    variable models
    variable lengths
    variable widths
    set worst {}
    foreach model $models {
        foreach length $lengths {
            foreach width $widths {
                set error [dict get $fit $model lengths $length errors $width $kind]
                if {$worst eq "" || [dict get $error rms] > [lindex $worst 0]} {
                    set worst [list [dict get $error rms] [dict get $error max] $model $length $width]
                }
            }
        }
    }
    return $worst
}

proc ::illtoc::fit::percent {value} {
    return [format %.2f [expr {100.0 * $value}]]
}

# Generated report of the fits of every corner
proc ::illtoc::fit::report {fits run} {
    variable models
    variable lengths
    variable widths
    variable printed_widths
    variable temps
    variable reference_temp
    variable rms_limit
    variable rms_note
    variable vdd
    set lines {}
    lappend lines "# Device fit" ""
    lappend lines "This page is generated by \`illtoc fit\` (\`illtoc/fit.tcl\`), $run. Don't edit it by hand. CI runs the same fit into \`build/fit/\`." ""
    lappend lines "The fit sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at each corner section of cornerMOSlv, at L 0.13, 0.4, 0.5 and 0.6 um and W 0.5, 1, 3 and 5 um, at -20, 27 and 80 C. The sweeps are Id against |Vgs| at |Vds| of VDD/2 and VDD, and Id against |Vds| at |Vgs| of 0.5, 0.733, 0.967 and 1.2 V, in 10 mV steps. Widths 1, 3 and 5 um are fitted together, and 0.5 um is only printed, to show where the fit stops holding. Each device is one finger with the kit's default diffusions, which are the end diffusions that the stage generator draws (0.34 um long)."
    lappend lines ""
    lappend lines "| Model | Drain current in saturation | Fitted per device, length and corner |"
    lappend lines "|---|---|---|"
    lappend lines "| square law | Id = mu Cox / 2 W / L (Vgs - Vth)^2, with Cox = epsrox eps0 / tox of the model card (equations 3.35 and 3.36 of the reference thesis) | Vth, mu |"
    lappend lines "| minimum inverter | the square law's currents, as Rn and Rp | as the square law |"
    lappend lines "| short channel | Id = mu0 / 2 Cox' (W - dW) / L Vov^2 / (1 + (mu0 / (2 vsat L) + theta) Vov), with Cox' = epsrox eps0 / (tox + dt_dep) and Vov = Vgs - Vth + dVth Vds / VDD (equations 3.39 and 3.40) | Vth, dVth, dW, mu0, vsat, theta, and dt_dep per device and corner |"
    lappend lines ""
    lappend lines "tox, epsrox, the overlap oxide toxov and the overlap lov are read from the kit's model card (sg13g2_moslv_parm.lib, with the corner section's factors and pre_layout = 1). The errors are taken over the region a ring uses: |Vgs| from the square law's Vth + 0.1 V to VDD, and |Vds| from the saturation voltage Vov / (1 + a Vov) to VDD, where a = mu0 / (2 vsat L) + theta is the fitted degradation (equation 3.28 with all of a taken as velocity saturation). Each error is the model's current over ngspice's, less 1. The minimum-inverter model has the square law's currents, so its error is the square law's."
    lappend lines ""
    lappend lines "The short-channel fit is a simplex (tcllib math::optimize nelderMead, at most 400 iterations) over Vth, dVth and dW, each step solving the current factor and a by linear least squares of the relative error. It starts from the square law's Vth, from the shift between the two Id-Vgs sweeps for dVth, and from dW = 0, and is fitted twice, the second time over the region of its own saturation voltage. a is held at zero or above, because mobility degradation and velocity saturation only lower the current. dt_dep comes from the gate capacitance in inversion (|Vgs| = VDD, Vds = 0), whose slope against L over the four lengths is Cox'. mu0 follows from the current factor and Cox'. theta is the intercept of a least-squares line of a against mu0 / (2 L) over the four lengths, both terms held at zero or above, and vsat at each length takes the rest of a (Inf where nothing is left, meaning that the sweeps show no velocity saturation at that length)."
    lappend lines ""
    lappend lines "The temperature slopes come from fits at -20, 27 and 80 C: Vth falls linearly, and mu0 goes as (T / 300.15 K)^-k (equation 4.65 of the reference thesis, with its exponent 3/2 fitted as k). The temperature model holds every other parameter at 27 C, and its error at -20 and 80 C is printed beside the fits."
    lappend lines ""
    lappend lines [format "A short-channel fit that does not converge, or that leaves an rms error above %s %% at a fitted width, stops the tool with the device, length and corner named. The square law is not held to that limit, because the reference thesis's own finding is that it misses short devices badly, and it is printed for the model comparison. Short-channel rms errors above %s %% are listed under each corner." \
        [format %.0f [expr {100 * $rms_limit}]] [format %.0f [expr {100 * $rms_note}]]]
    lappend lines ""
    lappend lines "Capacitances are from an AC run at 10 MHz on the same devices. The gate capacitance is taken at the switching point (|Vgs| = |Vds| = VDD/2), with the gate-drain part of it (overlap and fringe in saturation) from the drain's current, and the drain junction capacitance with the device off and the drain reverse biased by VDD/2, from the bulk's current. Both are per metre of width, the least-squares slope through zero over W 1, 3 and 5 um."

    # Summary of the worst errors
    lappend lines "" "## Worst errors" ""
    lappend lines "The worst rms error of each model over the fitted widths, at 27 C, with the largest error of that device."
    lappend lines ""
    lappend lines "| Corner | square law rms (largest) | at | short channel rms (largest) | at |"
    lappend lines "|---|---|---|---|---|"
    dict for {corner fit} $fits {
        set row "| $corner"
        foreach kind {square short} {
            lassign [worst $fit $kind] rms largest model length width
            append row " | [percent $rms] % ([percent $largest] %) | $model, L $length um, W $width um"
        }
        lappend lines "$row |"
    }

    dict for {corner fit} $fits {
        lappend lines "" "## mos_$corner" ""
        lappend lines "| Device | tox (nm) | Cox of the card (fF/um2) | Cox' in inversion (fF/um2) | dt_dep (nm) | theta (1/V) | vsat over the lengths (km/s) |"
        lappend lines "|---|---|---|---|---|---|---|"
        foreach model $models {
            set card [dict get $fit $model card]
            set vsat [dict get $fit $model vsat_shared]
            lappend lines [format "| %s | %.4f | %.3f | %.3f | %.3f | %.4f | %s |" $model \
                [expr {[dict get $card tox] * 1e9}] [expr {[oxide $card] * 1e3}] [expr {[dict get $fit $model oxide] * 1e3}] \
                [expr {[dict get $fit $model dt_dep] * 1e9}] [dict get $fit $model theta] \
                [expr {$vsat == Inf ? "none seen" : [format %.0f [expr {$vsat / 1e3}]]}]]
        }
        lappend lines ""
        lappend lines "| Device | L (um) | square Vth (V) | square mu (cm2/Vs) | Vth (V) | dVth (V) | dW (um) | mu0 (cm2/Vs) | vsat (km/s) | theta (1/V) | Vth slope (mV/K) | mu exponent |"
        lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
        foreach model $models {
            foreach length $lengths {
                set entry [dict get $fit $model lengths $length]
                set short [dict get $entry short]
                set vsat [dict get $short vsat]
                lappend lines [format "| %s | %s | %.4f | %.1f | %.4f | %.4f | %.4f | %.1f | %s | %.4f | %.3f | %.3f |" \
                    $model $length [dict get $entry square vth] [expr {[dict get $entry square mu] * 1e4}] \
                    [dict get $short vth] [dict get $short dvth] [dict get $short dw] [expr {[dict get $short mu0] * 1e4}] \
                    [expr {$vsat == Inf ? "Inf" : [format %.0f [expr {$vsat / 1e3}]]}] [dict get $short theta] \
                    [expr {[dict get $entry temperature vth_slope] * 1e3}] [dict get $entry temperature mu_exponent]]
            }
        }
        lappend lines ""
        lappend lines "Capacitances per um of width at 27 C. The extracted columns are the same devices with pre_layout = 0, as every device of an extracted netlist carries, and the schematic ones have the kit's default pre_layout = 1, whose allowance for layout an extracted netlist holds in its own wiring. L 1 um is for capacitances only (bit 0's keepers)." ""
        lappend lines "| Device | L (um) | C gate (fF/um) | C gate-drain (fF/um) | C drain (fF/um) | extracted C gate (fF/um) | extracted C gate-drain (fF/um) | extracted C drain (fF/um) |"
        lappend lines "|---|---|---|---|---|---|---|---|"
        foreach model $models {
            foreach length [all_lengths] {
                set row "| $model | $length"
                foreach name [capacitance_keys] {
                    append row [format " | %.3f" [expr {[dict get $fit $model capacitance $length $name] * 1e9}]]
                }
                lappend lines "$row |"
            }
        }
        lappend lines ""
        set header "| Device | L (um)"
        set rule "|---|---"
        foreach width [concat $printed_widths $widths] {
            append header " | W $width square | W $width short"
            append rule "|---|---"
        }
        foreach temp $temps {
            if {$temp == $reference_temp} continue
            append header " | $temp C short"
            append rule "|---"
        }
        lappend lines "Errors in %, rms (largest). W $printed_widths um is printed only." ""
        lappend lines "$header |" "$rule|"
        set notes {}
        foreach model $models {
            foreach length $lengths {
                set entry [dict get $fit $model lengths $length]
                set row "| $model | $length"
                foreach width [concat $printed_widths $widths] {
                    foreach kind {square short} {
                        set error [dict get $entry errors $width $kind]
                        append row " | [percent [dict get $error rms]] ([percent [dict get $error max]])"
                        if {$kind eq "short" && $width in $widths && [dict get $error rms] > $rms_note} {
                            lappend notes "$model at L $length um, W $width um: [percent [dict get $error rms]] %"
                        }
                    }
                }
                dict for {temp error} [dict get $entry temperature_errors] {
                    append row " | [percent [dict get $error rms]] ([percent [dict get $error max]])"
                }
                lappend lines "$row |"
            }
        }
        lappend lines ""
        if {[llength $notes] == 0} {
            lappend lines "Every short-channel rms error at a fitted width is within [format %.0f [expr {100 * $rms_note}]] %."
        } else {
            lappend lines "Short-channel rms errors above [format %.0f [expr {100 * $rms_note}]] % at a fitted width:" ""
            foreach note $notes {
                lappend lines "- $note"
            }
        }
    }
    return "[join $lines \n]\n"
}

package provide illtoc::fit 0.1
