# ==============================================================================
# ota1.tcl : Magic layout of ota1, the first folded-cascode OTA
# ==============================================================================

namespace eval ota1 {

    # --------------------------------------------------------------------------
    # Device sizes
    # --------------------------------------------------------------------------
    # Sizes of the schematic: W the total over all fingers, in um; for a
    # resistor W, L and the count 1

    variable device
    array set device {
        MT1   {sky130_fd_pr__pfet_01v8       20     2    10}
        MT2   {sky130_fd_pr__pfet_01v8       20     1    10}
        MP1   {sky130_fd_pr__pfet_01v8_lvt  120     2    24}
        MP2   {sky130_fd_pr__pfet_01v8_lvt  120     2    24}
        MS1a  {sky130_fd_pr__pfet_01v8       36     2    18}
        MS1b  {sky130_fd_pr__pfet_01v8       36     2    18}
        MS1c  {sky130_fd_pr__pfet_01v8       36     2    18}
        MS2a  {sky130_fd_pr__pfet_01v8       36     2    18}
        MS2b  {sky130_fd_pr__pfet_01v8       36     2    18}
        MS2c  {sky130_fd_pr__pfet_01v8       36     2    18}
        MQ1   {sky130_fd_pr__pfet_01v8       12     1     6}
        MQ2   {sky130_fd_pr__pfet_01v8       12     1     6}
        MC1   {sky130_fd_pr__nfet_01v8       12     2     6}
        MC2   {sky130_fd_pr__nfet_01v8       12     2     6}
        MN1   {sky130_fd_pr__nfet_01v8       66    10    11}
        MN2   {sky130_fd_pr__nfet_01v8       66    10    11}
        RN1   {sky130_fd_pr__res_high_po      0.35 12     1}
        RN2   {sky130_fd_pr__res_high_po      0.35 12     1}
    }

    # --------------------------------------------------------------------------
    # Layout constants, um
    # --------------------------------------------------------------------------

    variable track        0.30   ;# metal2 track width
    variable track_pitch  0.60   ;# metal2 tracks beside a source row
    variable riser        0.40   ;# metal3 riser width
    variable ring_metal   0.30   ;# metal1 over a tap ring
    variable margin       0.60   ;# device edge to tap ring centre line
    variable well_gap     2.20   ;# tap ring to tap ring across a well edge
    variable moat         1.40   ;# input pair well to the vdd well
    variable island_gap   0.27   ;# diffusion to diffusion between sink islands
    variable resistor_gap 1.20   ;# resistor strip edge to a tap centre line
    variable rail         0.90   ;# supply rail height

    variable plan
    namespace path ::tcl::mathfunc
}

# ==============================================================================
# Drawing primitives
# ==============================================================================

proc ota1::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ota1::um {value} {
    return [format %.3fum [grid $value]]
}

proc ota1::rect {layer x1 y1 x2 y2} {
    box values [um [min $x1 $x2]] [um [min $y1 $y2]] [um [max $x1 $x2]] [um [max $y1 $y2]]
    paint $layer
}

proc ota1::horizontal {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc ota1::vertical {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc ota1::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 to metal2
proc ota1::via1 {x y} {
    square m1 $x $y 0.36
    square m2 $x $y 0.36
    square via1 $x $y 0.26
}

# metal2 to metal3
proc ota1::via2 {x y} {
    square m2 $x $y 0.38
    square m3 $x $y 0.40
    square via2 $x $y 0.28
}

proc ota1::via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Tap ring on a centre-line box, metal1 on sides b r t l. An nwell ring fills
# its box with nwell; an ntap ring is the taps alone, in a well drawn apart.
proc ota1::ring {kind x1 y1 x2 y2 sides} {
    variable ring_metal
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    switch $kind {
        nwell {sky130::nwell_draw}
        psub  {sky130::subconn_guard_draw}
        ntap {
            suspendall
            tech unlock *
            pushbox
            sky130::guard_ring_draw nsc nsd
            popbox
            tech revert
            resumeall
        }
    }

    set half [expr {$ring_metal / 2.0}]
    foreach side $sides {
        switch $side {
            b {set line [list $x1 $y1 $x2 $y1]}
            t {set line [list $x1 $y2 $x2 $y2]}
            l {set line [list $x1 $y1 $x1 $y2]}
            r {set line [list $x2 $y1 $x2 $y2]}
        }
        lassign $line ax ay bx by
        if {$ay == $by} {
            rect m1 [expr {$ax - $half}] [expr {$ay - $half}] [expr {$bx + $half}] [expr {$ay + $half}]
            rect mcon [expr {$ax + 0.3}] [expr {$ay - 0.085}] [expr {$bx - 0.3}] [expr {$ay + 0.085}]
        } else {
            rect m1 [expr {$ax - $half}] [expr {$ay - $half}] [expr {$ax + $half}] [expr {$by + $half}]
            rect mcon [expr {$ax - 0.085}] [expr {$ay + 0.3}] [expr {$ax + 0.085}] [expr {$by - 0.3}]
        }
    }
}

# Substrate tap bar across a ring, with metal1 where asked
proc ota1::tap_bar {y x1 x2 {metal 0}} {
    horizontal psd $y $x1 $x2 0.17
    horizontal li $y $x1 $x2 0.17
    horizontal psc $y [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] 0.17
    if {$metal} {
        horizontal m1 $y $x1 $x2 0.3
        horizontal mcon $y [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] 0.17
    }
}

proc ota1::pin {name index direction use layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port class $direction
    port use $use
}

# ==============================================================================
# Devices
# ==============================================================================
# A device is a dict of its diffusion centre (x, y), finger width w, length l,
# fingers nf, contact pitch dx, gate contact offset gpc and the poly extents
# above and below the diffusion (top, bottom).

proc ota1::size {key} {
    variable device
    lassign $device($key) model width length fingers
    set w [expr {double($width) / $fingers}]
    if {abs($w * 200.0 - round($w * 200.0)) > 1e-6} {
        error "ota1: finger width of $key is off the 5 nm grid"
    }
    return [list $model [grid $w] $length $fingers]
}

# The generator centres a cell on its poly, not on its diffusion. A device with
# gate contacts on one side only is moved by half the difference of its two
# poly extents, which the generator rounds away from zero.
proc ota1::mos {key nf topc botc x y name} {
    lassign [size $key] model w l
    set gpc [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set params [magic::gencell_defaults $model sky130 \
        [dict create w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc]]
    set cell ${model}_[magic::get_gencell_hash $params]
    if {[cellname list exists $cell] == 0} {
        magic::gencell_makecell sky130::$model {*}$params
    }

    set top    [expr {$topc ? $gpc + 0.165 : 0.13}]
    set bottom [expr {$botc ? $gpc + 0.165 : 0.13}]
    set shift  [expr {($bottom - $top) / 2.0}]
    set shift  [expr {round($shift * 200.0 + ($shift < 0 ? -1e-6 : 1e-6)) / 200.0}]
    box values [um $x] [um [expr {$y - $shift}]] [um $x] [um [expr {$y - $shift}]]
    getcell $cell child 0 0
    identify $name

    return [dict create x $x y $y w $w l $l nf $nf \
        dx [expr {$l + 0.29}] gpc $gpc top $top bottom $bottom]
}

proc ota1::contact_x {dev j} {
    dict with dev {return [grid [expr {$x + ($j - $nf / 2.0) * $dx}]]}
}

proc ota1::finger_x {dev i} {
    dict with dev {return [grid [expr {$x + ($i + 0.5 - $nf / 2.0) * $dx}]]}
}

proc ota1::half_width {dev} {
    dict with dev {return [grid [expr {$nf * $dx / 2.0 + 0.145}]]}
}

proc ota1::edge {dev side} {
    dict with dev {
        if {$side eq "t"} {return [grid [expr {$y + $w / 2.0}]]}
        return [grid [expr {$y - $w / 2.0}]]
    }
}

proc ota1::gate {dev side} {
    dict with dev {
        if {$side eq "t"} {return [grid [expr {$y + $w / 2.0 + $gpc}]]}
        return [grid [expr {$y - $w / 2.0 - $gpc}]]
    }
}

proc ota1::strap {dev side x1 x2} {
    horizontal m1 [gate $dev $side] $x1 $x2 0.23
}

# One strap over fingers first to last
proc ota1::fingers {dev side first last} {
    set reach [expr {[dict get $dev l] / 2.0 - 0.02}]
    strap $dev $side [expr {[finger_x $dev $first] - $reach}] [expr {[finger_x $dev $last] + $reach}]
}

# Contact j carried on metal1 to height y
proc ota1::stripe {dev j y} {
    set x [contact_x $dev $j]
    if {$y > [edge $dev t]} {
        vertical m1 $x [edge $dev t] $y 0.23
    } else {
        vertical m1 $x $y [edge $dev b] 0.23
    }
}

# A set of strips of one resistor size, turned to run along x and centred on
# (x, y). The generator spaces its strips by the width plus 0.48 um and puts
# the metal1 of each end 1 um beyond half the length; strip k lies at
# y + (k - (count - 1) / 2) pitch.
proc ota1::resistors {key count x y name} {
    lassign [size $key] model w l
    set generator ${model}_[string map {. p} [format %.2f $w]]
    set params [magic::gencell_defaults $generator sky130 \
        [dict create w $w l $l nx $count m 1 guard 0]]
    set cell ${generator}_[magic::get_gencell_hash $params]
    if {[cellname list exists $cell] == 0} {
        magic::gencell_makecell sky130::$generator {*}$params
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell 90 child 0 0
    identify $name

    return [dict create x $x y $y count $count pitch [grid [expr {$w + 0.48}]] \
        head [grid [expr {$l / 2.0 + 1.0}]]]
}

proc ota1::strip_y {bank k} {
    dict with bank {return [grid [expr {$y + ($k - ($count - 1) / 2.0) * $pitch}]]}
}

# ==============================================================================
# Floorplan
# ==============================================================================
# The cell is symmetric about x = 0 and is built up from the vss rail at y = 0.
# Half A is fed by inp (MP1, fn, sn, outn, dn). Where the halves are drawn
# apart it lies at the left; the sinks and sources mix both in their rows.
#
# From the bottom: the resistor strips, two rows of sink islands, the MC
# columns, the outputs, then the vdd well with the MQ columns, two rows of
# source units with a band of tracks beyond each, the input quad in a well
# of its own, and the tail. A substrate ring holds it all, and an ntap ring
# holds the vdd well.

proc ota1::floorplan {} {
    variable device
    variable margin
    variable well_gap
    variable moat
    variable island_gap
    variable resistor_gap
    variable track_pitch
    variable rail
    variable plan
    array unset plan

    foreach {a b} {MP1 MP2 MS1a MS2a MS1b MS2b MS1c MS2c MQ1 MQ2 MC1 MC2 MN1 MN2 RN1 RN2
                   MS1a MS1b MS1a MS1c} {
        if {$device($a) ne $device($b)} {
            error "ota1: $a and $b differ, but are drawn alike"
        }
    }
    lassign [size MN1] - wSink lSink nfSink
    lassign [size MC1] - wCascodeN lCascodeN nfCascodeN
    lassign [size MQ1] - wCascodeP lCascodeP nfCascodeP
    lassign [size MS1a] - wSource lSource nfSource
    lassign [size MP1] - wInput lInput nfInput
    lassign [size MT1] - wTail lTail nfTail
    lassign [size MT2] - wTailCascode lTailCascode nfTailCascode
    lassign [size RN1] - wResistor lResistor

    if {$nfSource % 2 != 0} {
        error "ota1: a source unit holds two fingers of each MS device"
    }
    if {$nfInput % 4 != 0} {
        error "ota1: the input quad needs a multiple of 4 fingers per device"
    }
    if {$nfCascodeN != $nfCascodeP} {
        error "ota1: MC and MQ are drawn in columns and need equal fingers"
    }
    foreach {key least} {MN1 4.2 MC1 1.05 MQ1 1.05 MP1 1.3 MS1a 1.0} {
        if {[lindex [size $key] 1] < $least} {
            error "ota1: $key fingers are narrower than the $least um its tracks need"
        }
    }

    # A source unit is vdd a x1 b x2 c x c x2 b x1 a vdd: two fingers of each
    # MS device of one half. Each half has nf / 2 units, and each of the two
    # rows holds as many, the halves alternating, between end dummies.
    set plan(units)          [expr {$nfSource / 2}]
    set plan(source_fingers) [expr {6 * $plan(units) + 2}]
    set plan(islands)        [expr {$nfSink + 2}]
    set plan(quad_fingers)   [expr {$nfInput + 2}]
    set plan(columns)        [expr {2 * $nfCascodeN}]

    # Widths and x positions

    set plan(sink_pitch) [grid [expr {$lSink + 0.58 + $island_gap}]]
    set halfSinks [grid [expr {($plan(islands) - 1) * $plan(sink_pitch) / 2.0 + $lSink / 2.0 + 0.29}]]
    set halfSources [grid [expr {$plan(source_fingers) * ($lSource + 0.29) / 2.0 + 0.145}]]
    set halfQuad [grid [expr {$plan(quad_fingers) * ($lInput + 0.29) / 2.0 + 0.145}]]
    set halfTail [max [expr {$nfTail * ($lTail + 0.29) / 2.0 + 0.145}] \
                      [expr {$nfTailCascode * ($lTailCascode + 0.29) / 2.0 + 0.145}]]

    # MC and MQ columns sharing drain positions
    set plan(drain_n) [expr {$lCascodeN / 2.0 + 0.145}]
    set plan(drain_p) [expr {$lCascodeP / 2.0 + 0.145}]
    set plan(shift_p) [expr {$plan(drain_n) - $plan(drain_p)}]
    set reachN [expr {$plan(drain_n) + 0.145}]
    set reachP [expr {$plan(drain_p) + 0.145 + abs($plan(shift_p))}]
    set plan(pitch) [expr {ceil(100.0 * ([max [expr {2 * $reachN}] [expr {2 * $reachP}]] + 0.42)) / 100.0}]
    set halfColumns [grid [expr {($plan(columns) - 1) * $plan(pitch) / 2.0 + [max $reachN $reachP]}]]

    set plan(half_columns) $halfColumns
    set plan(quad_ring)    [grid [expr {$halfQuad + 0.9}]]
    set plan(bias)         [grid [expr {[max $plan(quad_ring) [expr {$halfTail + $margin}]] + 2.5}]]
    set plan(riser_x)      [grid [expr {($plan(quad_fingers) / 2.0 - 1.5) * ($lInput + 0.29)}]]
    set plan(link)         [grid [expr {($plan(riser_x) + $plan(bias)) / 2.0}]]
    set plan(connect)      [list [grid [expr {$plan(bias) + 2.0}]] [grid [expr {$plan(bias) + 3.0}]]]
    set plan(n_ring)       [grid [expr {[max $halfSources $halfColumns \
                               [expr {$plan(quad_ring) + 0.265 + $moat + 1.0}]] + $margin}]]
    set plan(outer)        [grid [max [expr {$halfSinks + $margin}] [expr {$plan(n_ring) + $well_gap}]]]
    set plan(edge)         [expr {ceil(10.0 * ($plan(outer) + 0.65)) / 10.0}]
    if {[lindex $plan(connect) end] > $halfSources - 0.5} {
        error "ota1: MS is too short for the source links"
    }
    if {$lResistor / 2.0 + 2.5 > $plan(outer)} {
        error "ota1: RN1 and RN2 are longer than the sink rows"
    }

    # Heights and y positions

    # Resistor strips from the bottom: dummy, RN2, RN1, dummy
    set pitchResistor [expr {$wResistor + 0.48}]
    set plan(resistors) [expr {$rail / 2.0 + $resistor_gap + $wResistor / 2.0 + 1.5 * $pitchResistor}]
    set plan(bar_low) [expr {$plan(resistors) + 1.5 * $pitchResistor + $wResistor / 2.0 + $resistor_gap}]

    # A tap bar between the sink rows keeps every diffusion within 15 um of a
    # tap (latch-up rule LU.2).
    set y0 [expr {$plan(bar_low) + 0.65 + $wSink / 2.0}]
    set y1 [expr {$y0 + $wSink + 0.44 + 0.13 + 0.5 + 0.7}]
    set plan(sink_rows) [list $y0 $y1]
    set plan(bar_mid) [expr {$y0 + $wSink / 2.0 + 0.44 + 0.6}]
    set plan(cascode_n) [expr {$y1 + $wSink / 2.0 + 1.38 + $wCascodeN / 2.0}]
    set plan(bar_top) [expr {$plan(cascode_n) + $wCascodeN / 2.0 + $margin}]
    set plan(outn) [expr {$plan(bar_top) + 0.7}]
    set plan(outp) [expr {$plan(outn) + 0.6}]

    set plan(n_bottom) [expr {$plan(outp) + 0.7}]
    set plan(cascode_p) [expr {$plan(n_bottom) + $margin + $wCascodeP / 2.0}]
    set bandLow [expr {$plan(cascode_p) + $wCascodeP / 2.0 + 0.32 + 0.7}]
    set plan(source_low) [expr {$bandLow + 6 * $track_pitch + 0.45 + $wSource / 2.0}]
    set plan(source_high) [expr {$plan(source_low) + $wSource + 2 * 0.32 + 0.8}]
    set bandHigh [expr {$plan(source_high) + $wSource / 2.0 + 0.45 + 6 * $track_pitch}]

    set plan(quad_ring_bottom) [expr {$bandHigh + 1.2}]
    set plan(quad_lower) [expr {$plan(quad_ring_bottom) + 1.0 + $wInput / 2.0}]
    set plan(middle) [expr {$plan(quad_lower) + $wInput / 2.0 + 1.2}]
    set plan(quad_upper) [expr {$plan(middle) + 1.2 + $wInput / 2.0}]
    set plan(quad_ring_top) [expr {$plan(quad_upper) + $wInput / 2.0 + 1.0}]

    set plan(tail_cascode) [expr {$plan(quad_ring_top) + $well_gap + $margin + $wTailCascode / 2.0}]
    set plan(tail_source) [expr {$plan(tail_cascode) + $wTailCascode / 2.0 + 1.42 + $wTail / 2.0}]
    set plan(n_top) [expr {$plan(tail_source) + $wTail / 2.0 + $margin}]
    set plan(vdd_low) [expr {$plan(n_top) - 0.3}]
    set plan(outer_top) [expr {$plan(n_top) + $well_gap}]

    foreach key [array names plan] {
        if {[string is double -strict $plan($key)] && ![string is integer -strict $plan($key)]} {
            set plan($key) [grid $plan($key)]
        }
    }
    set plan(sink_rows) [lmap y $plan(sink_rows) {grid $y}]
}

# ==============================================================================
# Blocks
# ==============================================================================

proc ota1::draw_rails {} {
    variable plan
    variable rail
    set edge $plan(edge)
    set inner [expr {$plan(n_ring) + 0.15}]
    set low $plan(vdd_low)
    set high [expr {$low + $rail}]

    rect m1 -$edge 0 $edge $rail
    rect m2 -$edge 0 $edge $rail
    horizontal via1 [expr {$rail / 2.0}] [expr {-$edge + 0.3}] [expr {$edge - 0.3}] 0.26

    # vdd keeps its metal1 inside the substrate ring
    rect m1 -$inner $low $inner $high
    rect m2 -$edge $low $edge $high
    horizontal via1 [expr {($low + $high) / 2.0}] [expr {-$inner + 0.3}] [expr {$inner - 0.3}] 0.26
}

# ------------------------------------------------------------------------------
# Guard rings, wells and tap bars
# ------------------------------------------------------------------------------
# The vdd well fills the ntap ring but for a moat round the well of the input
# pair, which is at tail.

proc ota1::draw_wells {} {
    variable plan
    variable moat
    variable rail
    set outer $plan(outer)
    set ring $plan(n_ring)

    ring psub -$outer [expr {$rail / 2.0}] $outer $plan(outer_top) {b r t l}

    set grow 0.265
    rect nwell [expr {-$ring - $grow}] [expr {$plan(n_bottom) - $grow}] \
               [expr {$ring + $grow}] [expr {$plan(n_top) + $grow}]
    set x [expr {$plan(quad_ring) + $grow + $moat}]
    box values [um -$x] [um [expr {$plan(quad_ring_bottom) - $grow - $moat}]] \
               [um $x] [um [expr {$plan(quad_ring_top) + $grow + $moat}]]
    erase nwell
    ring ntap -$ring $plan(n_bottom) $ring $plan(n_top) {l r t}

    # the top bar carries no metal1, as the outputs cross it
    set x1 [expr {-$outer + 0.085}]
    set x2 [expr {$outer - 0.085}]
    tap_bar $plan(bar_low) $x1 $x2 1
    tap_bar $plan(bar_mid) $x1 $x2
    tap_bar $plan(bar_top) $x1 $x2
}

# ------------------------------------------------------------------------------
# Sinks MN1/MN2
# ------------------------------------------------------------------------------
# Each finger is an island of its own, since the halves share no source or
# drain net. Row 0 starts with half A and row 1 with half B, so that each
# half is centred in x. The end islands are dummies tied to vss.

proc ota1::draw_sinks {} {
    variable plan
    variable track
    set outer $plan(outer)
    set last [expr {$plan(islands) - 1}]
    set offsets {fn 1.8 dn 0.6 dp -0.6 fp -1.8}
    set ends [dict create fn -$plan(riser_x) fp $plan(riser_x)]

    foreach key {fn dn dp fp} {set plan(sink_$key) {}}
    set plan(sinks) {}
    set plan(cmc_straps) {}
    foreach y $plan(sink_rows) row {0 1} {
        set spans [dict create]
        for {set k 0} {$k <= $last} {incr k} {
            set x [grid [expr {($k - $last / 2.0) * $plan(sink_pitch)}]]
            set dev [mos MN1 1 1 0 $x $y MN_${row}_$k]
            if {$k == 0 || $k == $last} {
                set side [expr {$k == 0 ? -$outer : $outer}]
                set inner [contact_x $dev [expr {$k == 0 ? 1 : 0}]]
                horizontal m1 $y $side $inner 0.4
                horizontal m1 [gate $dev t] $side [finger_x $dev 0] 0.23
                continue
            }
            set half [expr {($k + $row) % 2 ? "n" : "p"}]
            foreach key [list d$half f$half] j {0 1} {
                set xc [contact_x $dev $j]
                via1 $xc [expr {$y + [dict get $offsets $key]}]
                dict lappend spans $key $xc
            }
            lappend plan(sinks) $dev
        }
        dict for {key xs} $spans {
            if {[dict exists $ends $key]} {lappend xs [dict get $ends $key]}
            set yt [expr {$y + [dict get $offsets $key]}]
            horizontal m2 $yt [expr {[min {*}$xs] - 0.25}] [expr {[max {*}$xs] + 0.25}] $track
            lappend plan(sink_$key) $yt
        }

        set first [lindex $plan(sinks) end-[expr {$last - 2}]]
        set final [lindex $plan(sinks) end]
        set reach [expr {[dict get $first l] / 2.0 - 0.02}]
        strap $first t [expr {[finger_x $first 0] - $reach}] [expr {[finger_x $final 0] + $reach}]
        lappend plan(cmc_straps) [gate $first t]
    }

    # cmc on the centre line
    lassign $plan(cmc_straps) low high
    via12 0 $low
    via12 0 $high
    vertical m3 0 $low $high 0.4
    set plan(cmc_y) $high
    horizontal m2 $high 0 $plan(edge) $track
}

# ------------------------------------------------------------------------------
# Degeneration resistors RN1/RN2
# ------------------------------------------------------------------------------
# Four strips under the sinks; the outer two are dummies on vss. Each
# resistor has its sink end at its own half's side and its vss end at the
# other, so that the two are mirror images.

proc ota1::draw_resistors {} {
    variable plan
    variable rail
    variable riser
    set bank [resistors RN1 4 0 $plan(resistors) RN]
    set head [dict get $bank head]
    foreach k {0 1 2 3} {set y$k [strip_y $bank $k]}

    # vss ends, down to the rail and up to the tap bar
    vertical m1 -$head [expr {$rail - 0.1}] [expr {$y1 + 0.15}] 0.3
    vertical m1 $head [expr {$rail - 0.1}] [expr {$y0 + 0.15}] 0.3
    vertical m1 -$head [expr {$y3 - 0.15}] $plan(bar_low) 0.3
    vertical m1 $head [expr {$y2 - 0.15}] $plan(bar_low) 0.3

    # dn and dp risers to the sink rows
    foreach x [list -$head $head] y [list $y2 $y1] key {dn dp} {
        via12 $x $y
        vertical m3 $x $y [max {*}$plan(sink_$key)] $riser
        foreach yt $plan(sink_$key) {via2 $x $yt}
    }
}

# ------------------------------------------------------------------------------
# Cascodes MC1/MC2
# ------------------------------------------------------------------------------

proc ota1::draw_cascodes {} {
    variable plan
    variable track
    set xRiser $plan(riser_x)
    set y $plan(cascode_n)
    set drain $plan(drain_n)
    set plan(out_a) {}
    set plan(out_b) {}
    set fn {}
    set fp {}
    for {set i 0} {$i < $plan(columns)} {incr i} {
        set x [grid [expr {($i - ($plan(columns) - 1) / 2.0) * $plan(pitch)}]]
        set dev [mos MC1 1 0 1 $x $y MC_$i]
        if {$i % 2 == 0} {
            lappend plan(out_a) [grid [expr {$x + $drain}]]
            lappend fn [grid [expr {$x - $drain}]]
        } else {
            lappend plan(out_b) [grid [expr {$x - $drain}]]
            lappend fp [grid [expr {$x + $drain}]]
        }
    }
    set offset [min 0.45 [expr {[dict get $dev w] / 2.0 - 0.3}]]
    set plan(cascode_n_fn) [expr {$y + $offset}]
    set plan(cascode_n_fp) [expr {$y - $offset}]
    foreach x $fn {via1 $x $plan(cascode_n_fn)}
    foreach x $fp {via1 $x $plan(cascode_n_fp)}
    horizontal m2 $plan(cascode_n_fn) [expr {min(-$xRiser, [lindex $fn 0]) - 0.25}] \
        [expr {[lindex $fn end] + 0.25}] $track
    horizontal m2 $plan(cascode_n_fp) [expr {[lindex $fp 0] - 0.25}] \
        [expr {max($xRiser, [lindex $fp end]) + 0.25}] $track
    set plan(cascode_n_top) [edge $dev t]

    # vbnc strap and pin
    set plan(vbnc_y) [gate $dev b]
    set x [grid [expr {$plan(half_columns) + 0.6}]]
    strap $dev b -$x $plan(half_columns)
    via1 -$x $plan(vbnc_y)
    horizontal m2 $plan(vbnc_y) -$plan(edge) -$x $track
}

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Each MQ drain runs straight down on metal1 to its MC drain. The tap bar and
# the ntap ring between them carry no metal1 there.

proc ota1::draw_outputs {} {
    variable plan
    variable track
    foreach x $plan(out_a) {
        vertical m1 $x $plan(cascode_n_top) $plan(cascode_p_bottom) 0.23
        via1 $x $plan(outn)
    }
    foreach x $plan(out_b) {
        vertical m1 $x $plan(cascode_n_top) $plan(cascode_p_bottom) 0.23
        via1 $x $plan(outp)
    }
    horizontal m2 $plan(outn) -$plan(edge) [expr {[lindex $plan(out_a) end] + 0.25}] $track
    horizontal m2 $plan(outp) [expr {[lindex $plan(out_b) 0] - 0.25}] $plan(edge) $track
}

# ------------------------------------------------------------------------------
# Sources MS and cascodes MQ1/MQ2
# ------------------------------------------------------------------------------
# Two rows of source units share their vbp gates between them. Each row has
# a band of tracks on its far side, vdd nearest, and metal3 lines join the
# bands and take sn and sp down to the MQ sources.

proc ota1::source_net {row j} {
    variable plan
    set p [expr {($j - 1) % 6}]
    if {$j == 0 || $j == $plan(source_fingers) || $p == 0} {
        return vdd
    }
    set half [expr {(($j - 1) / 6 + $row) % 2 ? "p" : "n"}]
    return s$half[lindex {{} 1 2 {} 2 1} $p]
}

proc ota1::draw_sources {} {
    variable plan
    variable track
    variable track_pitch
    variable riser
    set link $plan(link)

    # MQ columns over the MC drains
    set y $plan(cascode_p)
    set sn {}
    set sp {}
    for {set i 0} {$i < $plan(columns)} {incr i} {
        set x [grid [expr {($i - ($plan(columns) - 1) / 2.0) * $plan(pitch)}]]
        if {$i % 2 == 0} {
            set dev [mos MQ1 1 1 0 [grid [expr {$x + $plan(shift_p)}]] $y MQ_$i]
            lappend sn [contact_x $dev 0]
        } else {
            set dev [mos MQ1 1 1 0 [grid [expr {$x - $plan(shift_p)}]] $y MQ_$i]
            lappend sp [contact_x $dev 1]
        }
    }
    set offset [min 0.45 [expr {[dict get $dev w] / 2.0 - 0.3}]]
    set ySn [expr {$y + $offset}]
    set ySp [expr {$y - $offset}]
    foreach x $sn {via1 $x $ySn}
    foreach x $sp {via1 $x $ySp}
    horizontal m2 $ySn [expr {min(-$link, [lindex $sn 0]) - 0.25}] [expr {[lindex $sn end] + 0.25}] $track
    horizontal m2 $ySp [expr {[lindex $sp 0] - 0.25}] [expr {max($link, [lindex $sp end]) + 0.25}] $track
    set reach [max $plan(half_columns) [expr {$plan(bias) + 0.3}]]
    strap $dev t -$reach $reach
    set plan(cascode_p_bottom) [edge $dev b]
    set plan(vbpc_low) [gate $dev t]

    # MS rows, gates facing
    set nf $plan(source_fingers)
    set lower [mos MS1a $nf 1 0 0 $plan(source_low) MS_lower]
    set upper [mos MS1a $nf 0 1 0 $plan(source_high) MS_upper]
    set order {vdd sn1 sp1 sn2 sp2 sn sp}
    set ends [dict create vdd [list -$plan(n_ring) $plan(n_ring)] sn -$link sp $link]
    foreach net {sn1 sn2} x $plan(connect) {
        dict set ends $net -$x
        dict set ends [string map {n p} $net] $x
    }
    foreach dev [list $lower $upper] row {0 1} {
        set tracks [dict create]
        foreach net $order {
            set k [lsearch $order $net]
            if {$row == 0} {
                dict set tracks $net [grid [expr {[edge $dev b] - 0.45 - $k * $track_pitch}]]
            } else {
                dict set tracks $net [grid [expr {[edge $dev t] + 0.45 + $k * $track_pitch}]]
            }
        }
        set spans [dict create]
        for {set j 0} {$j <= $nf} {incr j} {
            set net [source_net $row $j]
            set yt [dict get $tracks $net]
            stripe $dev $j $yt
            via1 [contact_x $dev $j] $yt
            dict lappend spans $net [contact_x $dev $j]
        }
        dict for {net xs} $spans {
            set xs [concat $xs [dict get $ends $net]]
            set yt [dict get $tracks $net]
            horizontal m2 $yt [expr {[min {*}$xs] - 0.25}] [expr {[max {*}$xs] + 0.25}] $track
        }
        foreach x [dict get $ends vdd] {
            via1 $x [dict get $tracks vdd]
        }
        set band($row) $tracks
    }

    # Gate strap; the dummies' gates go to the vdd ring
    set reach [expr {[dict get $lower l] / 2.0 - 0.02}]
    set low [expr {[gate $lower t] - 0.115}]
    set high [expr {[gate $upper b] + 0.115}]
    rect m1 [expr {[finger_x $lower 1] - $reach}] $low [expr {[finger_x $lower [expr {$nf - 2}]] + $reach}] $high
    rect m1 -$plan(n_ring) $low [expr {[finger_x $lower 0] + $reach}] $high
    rect m1 [expr {[finger_x $lower [expr {$nf - 1}]] - $reach}] $low $plan(n_ring) $high
    set plan(vbp_low) [grid [expr {($low + $high) / 2.0}]]

    # Band to band, and sn and sp down to MQ
    dict for {net x} $ends {
        if {$net eq "vdd"} {
            continue
        }
        set ys [list [dict get $band(0) $net] [dict get $band(1) $net]]
        if {$net eq "sn"} {lappend ys $ySn}
        if {$net eq "sp"} {lappend ys $ySp}
        vertical m3 $x [min {*}$ys] [max {*}$ys] $riser
        foreach yt $ys {via2 $x $yt}
    }
}

# ------------------------------------------------------------------------------
# Input quad MP1/MP2
# ------------------------------------------------------------------------------
# The upper row holds MP1 then MP2 with gates on top, the lower row MP2 then
# MP1 with gates below. Each row ends in a dummy finger tied to tail. The
# quad's well is at tail, in a ring of its own with metal1 all round.

proc ota1::draw_quad {} {
    variable plan
    variable track
    variable riser
    set ring $plan(quad_ring)
    set middle $plan(middle)
    set edge $plan(edge)
    set nf $plan(quad_fingers)
    set halfFingers [expr {($nf - 2) / 2}]

    ring nwell -$ring $plan(quad_ring_bottom) $ring $plan(quad_ring_top) {b r t l}
    rect m1 -$ring [expr {$middle - 0.2}] $ring [expr {$middle + 0.2}]

    set upper [mos MP1 $nf 1 0 0 $plan(quad_upper) MP_upper]
    set lower [mos MP1 $nf 0 1 0 $plan(quad_lower) MP_lower]
    set plan(quad_fn) [list [expr {$plan(quad_upper) + 0.4}] [expr {$plan(quad_lower) - 0.4}]]
    set plan(quad_fp) [list [expr {$plan(quad_upper) - 0.4}] [expr {$plan(quad_lower) + 0.4}]]
    lassign $plan(quad_fn) fnUpper fnLower
    lassign $plan(quad_fp) fpUpper fpLower

    # Sources and drains
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j % 2 == 1 || $j == 0 || $j == $nf} {
            stripe $upper $j [expr {$middle - 0.1}]
            stripe $lower $j [expr {$middle + 0.1}]
        } elseif {$j <= $halfFingers} {
            via1 [contact_x $upper $j] $fnUpper
            via1 [contact_x $lower $j] $fpLower
        } else {
            via1 [contact_x $upper $j] $fpUpper
            via1 [contact_x $lower $j] $fnLower
        }
    }
    set first [expr {[contact_x $upper 2] - 0.25}]
    set last [expr {[contact_x $upper [expr {$nf - 2}]] + 0.25}]
    foreach y $plan(quad_fn) {horizontal m2 $y [expr {-$plan(riser_x) - 0.25}] $last $track}
    foreach y $plan(quad_fp) {horizontal m2 $y $first [expr {$plan(riser_x) + 0.25}] $track}

    # Gate straps and dummies
    fingers $upper t 1 $halfFingers
    fingers $upper t [expr {$halfFingers + 1}] [expr {2 * $halfFingers}]
    fingers $lower b 1 $halfFingers
    fingers $lower b [expr {$halfFingers + 1}] [expr {2 * $halfFingers}]
    foreach i [list 0 [expr {$nf - 1}]] {
        vertical m1 [finger_x $upper $i] [gate $upper t] $plan(quad_ring_top) 0.3
        vertical m1 [finger_x $lower $i] $plan(quad_ring_bottom) [gate $lower b] 0.3
    }

    # Input crossing between the rows
    set yInp [expr {$middle + 0.65}]
    set yInn [expr {$middle - 0.65}]
    set xInp [finger_x $lower [expr {$halfFingers + 2}]]
    set xInn [finger_x $lower [expr {$halfFingers - 1}]]
    foreach {x y1 y2} [list \
            [finger_x $upper $halfFingers]              [gate $upper t]  $yInp \
            [finger_x $upper [expr {$halfFingers + 1}]]  [gate $upper t]  $yInn \
            $xInp                                       [gate $lower b]  $yInp \
            $xInn                                       [gate $lower b]  $yInn] {
        via12 $x $y1
        via2 $x $y2
        vertical m3 $x $y1 $y2 $riser
    }
    horizontal m2 $yInp -$edge [expr {$xInp + 0.25}] $track
    horizontal m2 $yInn [expr {$xInn - 0.25}] $edge $track
    set plan(inp_y) $yInp
    set plan(inn_y) $yInn
}

# fn and fp risers
proc ota1::draw_risers {} {
    variable plan
    variable riser
    set x $plan(riser_x)
    set fn [concat $plan(quad_fn) $plan(cascode_n_fn) $plan(sink_fn)]
    set fp [concat $plan(quad_fp) $plan(cascode_n_fp) $plan(sink_fp)]
    vertical m3 -$x [min {*}$fn] [max {*}$fn] $riser
    vertical m3 $x [min {*}$fp] [max {*}$fp] $riser
    foreach y $fn {via2 -$x $y}
    foreach y $fp {via2 $x $y}
}

# ------------------------------------------------------------------------------
# Tail source MT1 and cascode MT2
# ------------------------------------------------------------------------------

proc ota1::draw_tail {} {
    variable plan
    variable track
    variable riser
    set bias $plan(bias)
    set edge $plan(edge)

    set cascode [mos MT2 [lindex [size MT2] 3] 1 0 0 $plan(tail_cascode) MT2]
    set source [mos MT1 [lindex [size MT1] 3] 0 1 0 $plan(tail_source) MT1]
    set nfCascode [dict get $cascode nf]
    set nfSource [dict get $source nf]

    # MT2 drains onto the quad ring, MT1 sources onto the vdd rail
    for {set j 0} {$j <= $nfCascode} {incr j} {
        if {$j % 2 == 0} {
            stripe $cascode $j $plan(quad_ring_top)
        } else {
            via1 [contact_x $cascode $j] $plan(tail_cascode)
        }
    }
    for {set j 0} {$j <= $nfSource} {incr j} {
        if {$j % 2 == 1} {
            stripe $source $j [expr {$plan(vdd_low) + 0.1}]
        } else {
            via1 [contact_x $source $j] $plan(tail_source)
        }
    }
    set last [expr {$nfCascode % 2 == 1 ? $nfCascode : $nfCascode - 1}]
    horizontal m2 $plan(tail_cascode) [expr {[contact_x $cascode 1] - 0.25}] \
        [expr {[contact_x $cascode $last] + 0.25}] $track
    horizontal m2 $plan(tail_source) [expr {[contact_x $source 0] - 0.25}] \
        [expr {[contact_x $source $nfSource] + 0.25}] $track
    vertical m2 0 $plan(tail_cascode) $plan(tail_source) $track

    # Bias straps, risers and pins
    set plan(vbp_y) [gate $source b]
    set plan(vbpc_y) [gate $cascode t]
    strap $source b [expr {-$bias - 0.3}] [expr {[half_width $source] - 0.165}]
    strap $cascode t [expr {-[half_width $cascode] + 0.165}] [expr {$bias + 0.3}]
    foreach {x high low} [list -$bias $plan(vbp_y) $plan(vbp_low) $bias $plan(vbpc_y) $plan(vbpc_low)] {
        via12 $x $high
        via12 $x $low
        vertical m3 $x $low $high $riser
    }
    horizontal m2 $plan(vbp_y) -$edge -$bias $track
    horizontal m2 $plan(vbpc_y) $bias $edge $track
}

proc ota1::draw_ports {} {
    variable plan
    variable track
    variable rail
    set h [expr {$track / 2.0}]
    set left [expr {-$plan(edge)}]
    set right $plan(edge)
    set inside 0.5
    pin vdd 1 inout power  m2 $left $plan(vdd_low) [expr {$left + 0.3}] [expr {$plan(vdd_low) + $rail}]
    pin vss 2 inout ground m2 $left 0 [expr {$left + 0.3}] $rail
    foreach {name index direction side y} [list \
            inp   3  input   $left   $plan(inp_y) \
            inn   4  input   $right  $plan(inn_y) \
            outp  5  output  $right  $plan(outp) \
            outn  6  output  $left   $plan(outn) \
            cmc   7  input   $right  $plan(cmc_y) \
            vbp   8  input   $left   $plan(vbp_y) \
            vbpc  9  input   $right  $plan(vbpc_y) \
            vbnc  10 input   $left   $plan(vbnc_y)] {
        set inner [expr {$side < 0 ? $side + $inside : $side - $inside}]
        pin $name $index $direction signal m2 $side [expr {$y - $h}] $inner [expr {$y + $h}]
    }
}

# ==============================================================================
# Cell
# ==============================================================================

proc ota1::draw {} {
    floorplan
    if {[cellname list exists ota1] != 0} {
        cellname delete ota1
    }
    cellname create ota1
    pushbox
    pushstack ota1
    set saved [snap]

    draw_rails
    draw_wells
    draw_sinks
    draw_resistors
    draw_cascodes
    draw_sources
    draw_outputs
    draw_quad
    draw_risers
    draw_tail
    draw_ports

    snap $saved
    popstack
    popbox
}

# The caller's edit cell and box are restored on return, because integrator1
# calls this while it edits its own cell.
proc draw_ota1 {} {
    ota1::draw
}
