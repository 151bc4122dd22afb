# ==============================================================================
# ota1.tcl : Magic layout of ota1, the first folded-cascode OTA
# ==============================================================================

namespace eval ota1 {

    # --------------------------------------------------------------------------
    # Device sizes
    # --------------------------------------------------------------------------
    # Sizes of the schematic, with W the total over all fingers in um

    variable device
    array set device {
        MT1   {sky130_fd_pr__pfet_01v8       20    2   10}
        MT2   {sky130_fd_pr__pfet_01v8       20    1   10}
        MP1   {sky130_fd_pr__pfet_01v8_lvt   40    2    8}
        MP2   {sky130_fd_pr__pfet_01v8_lvt   40    2    8}
        MS1   {sky130_fd_pr__pfet_01v8       60    6    5}
        MS2   {sky130_fd_pr__pfet_01v8       60    6    5}
        MQ1   {sky130_fd_pr__pfet_01v8       10    1    5}
        MQ2   {sky130_fd_pr__pfet_01v8       10    1    5}
        MC1   {sky130_fd_pr__nfet_01v8       10    2    5}
        MC2   {sky130_fd_pr__nfet_01v8       10    2    5}
        MN1   {sky130_fd_pr__nfet_01v8       60   10   10}
        MN2   {sky130_fd_pr__nfet_01v8       60   10   10}
    }

    # --------------------------------------------------------------------------
    # Layout constants, um
    # --------------------------------------------------------------------------

    variable sink_rows   4      ;# rows of the MN1/MN2 block, at least 2
    variable track       0.30   ;# metal2 track width
    variable riser       0.40   ;# metal3 riser width
    variable ring_metal  0.30   ;# metal1 over a tap ring
    variable margin      0.60   ;# device edge to tap ring centre line
    variable well_gap    2.20   ;# tap ring to tap ring across a well edge
    variable rail        0.90   ;# supply rail height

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

# Tap ring on a centre-line box, metal1 on sides b r t l
proc ota1::ring {kind x1 y1 x2 y2 sides} {
    variable ring_metal
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "nwell"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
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

# Substrate tap bar across a ring
proc ota1::tap_bar {y x1 x2} {
    horizontal psd $y $x1 $x2 0.17
    horizontal li $y $x1 $x2 0.17
    horizontal psc $y [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] 0.17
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

# ==============================================================================
# Floorplan
# ==============================================================================
# The cell is symmetric about x = 0 and is built up from the vss rail at y = 0.
# Half A is fed by inp (MP1, fn, sn, outn) and half B by inn.

proc ota1::floorplan {} {
    variable device
    variable sink_rows
    variable margin
    variable well_gap
    variable rail
    variable plan
    array unset plan

    foreach {a b} {MP1 MP2 MS1 MS2 MQ1 MQ2 MC1 MC2 MN1 MN2} {
        if {$device($a) ne $device($b)} {
            error "ota1: $a and $b differ, but are drawn as one matched pair"
        }
    }
    lassign [size MN1] - wSink lSink nfSink
    lassign [size MC1] - wCascodeN lCascodeN nfCascodeN
    lassign [size MQ1] - wCascodeP lCascodeP nfCascodeP
    lassign [size MS1] - wSource lSource nfSource
    lassign [size MP1] - wInput lInput nfInput
    lassign [size MT1] - wTail lTail nfTail
    lassign [size MT2] - wTailCascode lTailCascode nfTailCascode

    if {$sink_rows < 2 || (2 * $nfSink) % $sink_rows != 0} {
        error "ota1: MN1 and MN2 fingers do not fill $sink_rows rows"
    }
    if {$nfInput % 4 != 0} {
        error "ota1: the input quad needs a multiple of 4 fingers per device"
    }
    if {$nfCascodeN != $nfCascodeP} {
        error "ota1: MC and MQ are drawn in columns and need equal fingers"
    }
    foreach {key least} {MN1 1.8 MC1 1.05 MQ1 1.05 MP1 1.3 MS1 2.2} {
        if {[lindex [size $key] 1] < $least} {
            error "ota1: $key fingers are narrower than the $least um its tracks need"
        }
    }
    set plan(sink_fingers) [expr {2 * $nfSink / $sink_rows}]
    set plan(quad_fingers) [expr {$nfInput + 2}]
    set plan(columns) [expr {2 * $nfCascodeN}]

    # Widths and x positions

    set halfSinks [grid [expr {$plan(sink_fingers) * ($lSink + 0.29) / 2.0 + 0.145}]]
    set halfSources [grid [expr {$nfSource * ($lSource + 0.29) + 0.145}]]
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

    # MS drains, alternating sn and sp
    set plan(source_a) {}
    set plan(source_b) {}
    for {set j 0} {$j <= 2 * $nfSource} {incr j 2} {
        if {($j / 2) % 2 == 0} {lappend plan(source_a) $j} else {lappend plan(source_b) $j}
    }

    set plan(half_sinks)   $halfSinks
    set plan(half_sources) $halfSources
    set plan(half_columns) $halfColumns
    set plan(sink_ring)    [grid [expr {$halfSinks + 1.25}]]
    set plan(cmc)          [grid [expr {$halfSinks + 0.5}]]
    set plan(quad_ring)    [grid [expr {$halfQuad + 0.9}]]
    set plan(tail_ring)    [grid [expr {$halfTail + $margin}]]
    set plan(bias)         [grid [expr {[max $plan(quad_ring) $plan(tail_ring)] + 2.5}]]
    set plan(source_ring)  [grid [expr {[max $halfSources $halfColumns \
                               [expr {$plan(bias) + 0.5}]] + $margin}]]
    set plan(side)         [grid [expr {$plan(source_ring) + 1.3}]]
    set plan(edge)         [expr {ceil(10.0 * ([max [expr {$plan(sink_ring) + 0.2}] \
                               [expr {$plan(side) + 1.0}] $halfColumns] + 0.5)) / 10.0}]
    set plan(riser_x)      [grid [expr {($plan(quad_fingers) / 2.0 - 1.5) * ($lInput + 0.29)}]]
    set plan(link)         [grid [expr {($plan(riser_x) + $plan(bias)) / 2.0}]]
    if {$plan(link) > $halfSources - 0.5} {
        error "ota1: MS is too short for the sn and sp links"
    }

    # Heights and y positions

    # A tap bar between the middle sink rows keeps every diffusion within
    # 15 um of a tap (latch-up rule LU.2).
    set plan(sink_ring_bottom) [expr {$rail / 2.0}]
    set pitch [expr {$wSink + 0.44 + 0.13 + 0.5}]
    set bar [expr {$sink_rows / 2}]
    set plan(sink_rows) {}
    for {set k 0} {$k < $sink_rows} {incr k} {
        set y [expr {$plan(sink_ring_bottom) + 0.65 + $wSink / 2.0 + $k * $pitch}]
        if {$k >= $bar} {set y [expr {$y + 0.7}]}
        lappend plan(sink_rows) $y
    }
    set plan(bar) [expr {[lindex $plan(sink_rows) $bar-1] + $wSink / 2.0 + 0.44 + 0.6}]

    set plan(cascode_n) [expr {[lindex $plan(sink_rows) end] + $wSink / 2.0 + 1.38 + $wCascodeN / 2.0}]
    set plan(sink_ring_top) [expr {$plan(cascode_n) + $wCascodeN / 2.0 + $margin}]
    set plan(outn) [expr {$plan(sink_ring_top) + 0.7}]
    set plan(outp) [expr {$plan(outn) + 0.6}]
    set plan(source_ring_bottom) [expr {$plan(outp) + 0.7}]
    set plan(cascode_p) [expr {$plan(source_ring_bottom) + $margin + $wCascodeP / 2.0}]
    set plan(source) [expr {$plan(cascode_p) + $wCascodeP / 2.0 + 1.42 + $wSource / 2.0}]
    set plan(source_ring_top) [expr {$plan(source) + $wSource / 2.0 + $margin}]

    set plan(quad_ring_bottom) [expr {$plan(source_ring_top) + $well_gap}]
    set plan(quad_lower) [expr {$plan(quad_ring_bottom) + 1.0 + $wInput / 2.0}]
    set plan(middle) [expr {$plan(quad_lower) + $wInput / 2.0 + 1.2}]
    set plan(quad_upper) [expr {$plan(middle) + 1.2 + $wInput / 2.0}]
    set plan(quad_ring_top) [expr {$plan(quad_upper) + $wInput / 2.0 + 1.0}]

    set plan(tail_ring_bottom) [expr {$plan(quad_ring_top) + $well_gap}]
    set plan(tail_cascode) [expr {$plan(tail_ring_bottom) + $margin + $wTailCascode / 2.0}]
    set plan(tail_source) [expr {$plan(tail_cascode) + $wTailCascode / 2.0 + 1.42 + $wTail / 2.0}]
    set plan(tail_ring_top) [expr {$plan(tail_source) + $wTail / 2.0 + $margin}]
    set plan(top) [expr {$plan(tail_ring_top) - 0.3 + $rail}]

    foreach key [array names plan] {
        if {[string is double -strict $plan($key)]} {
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
    foreach {y1 y2} [list 0 $rail [expr {$plan(top) - $rail}] $plan(top)] {
        rect m1 -$edge $y1 $edge $y2
        rect m2 -$edge $y1 $edge $y2
        horizontal via1 [expr {($y1 + $y2) / 2.0}] [expr {-$edge + 0.3}] [expr {$edge - 0.3}] 0.26
    }
}

# ------------------------------------------------------------------------------
# Sinks MN1/MN2 and cascodes MC1/MC2
# ------------------------------------------------------------------------------

proc ota1::draw_sinks {} {
    variable plan
    variable track
    variable sink_rows
    set ring $plan(sink_ring)
    set xRiser $plan(riser_x)

    ring psub -$ring $plan(sink_ring_bottom) $ring $plan(sink_ring_top) {b l r}
    tap_bar $plan(bar) [expr {-$ring + 0.085}] [expr {$ring - 0.085}]

    # Sink rows in a b b a order
    set plan(sinks) {}
    set k 0
    foreach y $plan(sink_rows) {
        set dev [mos MN1 $plan(sink_fingers) 1 0 0 $y MN_$k]
        set offset [min 0.85 [expr {[dict get $dev w] / 2.0 - 0.45}]]
        dict set dev offset $offset
        set swap [expr {($k == 0 || $k == $sink_rows - 1) ? 0 : 1}]
        set fn [list -$xRiser]
        set fp [list $xRiser]
        set index 0
        for {set j 0} {$j <= $plan(sink_fingers)} {incr j} {
            set x [contact_x $dev $j]
            if {$j % 2 == 1} {
                via1 $x $y
            } elseif {($index + $swap) % 2 == 0} {
                via1 $x [expr {$y + $offset}]
                lappend fn $x
                incr index
            } else {
                via1 $x [expr {$y - $offset}]
                lappend fp $x
                incr index
            }
        }
        set low [expr {[min {*}$fn {*}$fp] - 0.25}]
        set high [expr {[max {*}$fn {*}$fp] + 0.25}]
        horizontal m2 [expr {$y + $offset}] $low $high $track
        horizontal m2 [expr {$y - $offset}] $low $high $track
        horizontal m2 $y -$ring $ring $track
        via1 -$ring $y
        via1 $ring $y
        strap $dev t [expr {-$plan(cmc) - 0.15}] [expr {$plan(cmc) + 0.15}]
        lappend plan(sinks) $dev
        incr k
    }

    # cmc straps and pin
    set plan(cmc_y) [gate [lindex $plan(sinks) end] t]
    set low [gate [lindex $plan(sinks) 0] t]
    foreach x [list -$plan(cmc) $plan(cmc)] {
        vertical m1 $x [expr {$low - 0.115}] [expr {$plan(cmc_y) + 0.115}] 0.3
    }
    via1 $plan(cmc) $plan(cmc_y)
    horizontal m2 $plan(cmc_y) $plan(cmc) $plan(edge) $track

    # MC columns, A and B alternating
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
# Each MQ drain runs straight down on metal1 to its MC drain. The two tap
# rings between them carry no metal1 on these sides.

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
# Sources MS1/MS2 and cascodes MQ1/MQ2
# ------------------------------------------------------------------------------

proc ota1::draw_sources {} {
    variable plan
    variable track
    variable riser
    set ring $plan(source_ring)
    set link $plan(link)

    ring nwell -$ring $plan(source_ring_bottom) $ring $plan(source_ring_top) {t}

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
    foreach x $sn {via1 $x [expr {$y + $offset}]}
    foreach x $sp {via1 $x [expr {$y - $offset}]}
    horizontal m2 [expr {$y + $offset}] [expr {min(-$link, [lindex $sn 0]) - 0.25}] \
        [expr {[lindex $sn end] + 0.25}] $track
    horizontal m2 [expr {$y - $offset}] [expr {[lindex $sp 0] - 0.25}] \
        [expr {max($link, [lindex $sp end]) + 0.25}] $track
    set reach [max $plan(half_columns) [expr {$plan(bias) + 0.3}]]
    strap $dev t -$reach $reach
    set plan(cascode_p_bottom) [edge $dev b]
    set plan(vbpc_low) [gate $dev t]

    # MS as one shared diffusion
    set ms [mos MS1 [expr {2 * [lindex [size MS1] 3]}] 0 1 0 $plan(source) MS]
    set bus [expr {$plan(source_ring_top) - 0.3}]
    set ySn [expr {[edge $ms b] + 0.7}]
    set ySp [expr {[edge $ms b] + 1.5}]
    for {set j 1} {$j < [dict get $ms nf]} {incr j 2} {
        stripe $ms $j [expr {$bus + 0.1}]
    }
    foreach j $plan(source_a) {via1 [contact_x $ms $j] $ySn}
    foreach j $plan(source_b) {via1 [contact_x $ms $j] $ySp}
    set half $plan(half_sources)
    horizontal m2 $ySn [expr {-$half + 0.1}] [expr {[contact_x $ms [lindex $plan(source_a) end]] + 0.25}] $track
    horizontal m2 $ySp [expr {[contact_x $ms [lindex $plan(source_b) 0]] - 0.25}] [expr {$half - 0.1}] $track
    strap $ms b [expr {-$half + 0.165}] [expr {$half - 0.165}]
    set plan(vbp_low) [gate $ms b]

    # sn and sp links
    foreach {x low high} [list -$link [expr {$y + $offset}] $ySn $link [expr {$y - $offset}] $ySp] {
        via2 $x $low
        via2 $x $high
        vertical m3 $x $low $high $riser
    }

    # vdd bus and side straps
    set side $plan(side)
    rect m1 [expr {-$side - 1.0}] $bus [expr {$side + 1.0}] [expr {$plan(source_ring_top) + 0.4}]
    rect m1 -$side $bus [expr {-$side - 1.0}] $plan(top)
    rect m1 $side $bus [expr {$side + 1.0}] $plan(top)
}

# ------------------------------------------------------------------------------
# Input quad MP1/MP2
# ------------------------------------------------------------------------------
# The upper row holds MP1 then MP2 with gates on top, the lower row MP2 then
# MP1 with gates below. Each row ends in a dummy finger tied to tail. The tail
# well has a ring of its own, in metal1 all round.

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
    set fn [concat $plan(quad_fn) $plan(cascode_n_fn)]
    set fp [concat $plan(quad_fp) $plan(cascode_n_fp)]
    foreach dev $plan(sinks) {
        lappend fn [expr {[dict get $dev y] + [dict get $dev offset]}]
        lappend fp [expr {[dict get $dev y] - [dict get $dev offset]}]
    }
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
    variable rail
    set ring $plan(tail_ring)
    set bias $plan(bias)
    set edge $plan(edge)

    ring nwell -$ring $plan(tail_ring_bottom) $ring $plan(tail_ring_top) {t}
    set cascode [mos MT2 [lindex [size MT2] 3] 1 0 0 $plan(tail_cascode) MT2]
    set source [mos MT1 [lindex [size MT1] 3] 0 1 0 $plan(tail_source) MT1]
    set nfCascode [dict get $cascode nf]
    set nfSource [dict get $source nf]

    # MT2 drains onto the tail ring
    for {set j 0} {$j <= $nfCascode} {incr j} {
        if {$j % 2 == 0} {
            stripe $cascode $j $plan(quad_ring_top)
        } else {
            via1 [contact_x $cascode $j] $plan(tail_cascode)
        }
    }
    for {set j 0} {$j <= $nfSource} {incr j} {
        if {$j % 2 == 1} {
            stripe $source $j [expr {$plan(top) - $rail + 0.1}]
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
    pin vdd 1 inout power  m1 $left [expr {$plan(top) - $rail}] [expr {$left + 0.3}] $plan(top)
    pin vss 2 inout ground m1 $left 0 [expr {$left + 0.3}] $rail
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
    draw_sinks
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
