# ==============================================================================
# integrator1.tcl : Magic layout of the first integrator
# ==============================================================================

if {![file exists layout/ota1.tcl]} {
    error "integrator1: layout/ota1.tcl is missing; run from the project root"
}
source layout/ota1.tcl

namespace eval int1 {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # --------------------------------------------------------------------------
    # Capacitor array, um
    # --------------------------------------------------------------------------
    # Unit of Cs1 and Ci1. Columns run from C0 at the left to C9, with a dummy
    # column on each side and a dummy row above and below.

    variable unit_w      15.7
    variable pitch_x     19.0
    variable row_gap     1.6     ;# plate to plate between rows
    variable channel     14.0    ;# plate to plate across a routing channel
    variable cs_columns  {2 7}

    # spine: distance of each line from the centre line, width and layer
    variable spine {
        sum  1.6  1.6  m4
        out  3.2  0.8  m3
        top  4.8  1.6  m4
        bot  6.4  0.8  m3
    }
    variable spine_gap   1.0     ;# outer spine line to the next plate

    # channel track levels from the channel centre: metal5 for top plates,
    # metal2 for bottom plates
    variable level5 {A 4.8 B 1.6 C -1.6 D -4.8}
    variable level2 {a 3.2 b 0.0 c -3.2 d -6.2}

    # --------------------------------------------------------------------------
    # Assembly, um
    # --------------------------------------------------------------------------

    variable track4      0.6     ;# signal channel track width, metal4
    variable pitch4      1.2
    variable track1      0.3     ;# control channel track width, metal1
    variable pitch1      0.8
    variable riser       0.3     ;# metal3 riser width
    variable switch_pitch 5.0
    variable corridor    1.2     ;# OTA edge to the first corridor line, and line pitch
    variable bank_inset  6.0     ;# OTA edge to the switch bank
    variable strap_w     3.0     ;# supply strap width

    # ports in the order of the schematic's .subckt line
    variable ports {
        vdd vss inp inn vrefp vrefn vcm vcmi outp outn
        p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb vbp vbpc vbnc vbn
    }
}

# ==============================================================================
# Drawing primitives
# ==============================================================================

proc int1::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc int1::um {value} {
    return [format %.3fum [grid $value]]
}

proc int1::rect {layer x1 y1 x2 y2} {
    box values [um [min $x1 $x2]] [um [min $y1 $y2]] [um [max $x1 $x2]] [um [max $y1 $y2]]
    paint $layer
}

proc int1::hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc int1::vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc int1::pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Contacts with the kit's enclosures. dir is the side (h or v) on which the
# lower metal of via1 and via2 gets its wider enclosure; the upper metal gets
# it on the other side, or on the same side where dir is hh.
proc int1::via {kind x y {dir h}} {
    set across [expr {$dir eq "v" ? "v" : "h"}]
    set along  [expr {$dir eq "h" ? "v" : "h"}]
    switch $kind {
        via1 {
            pad m1 $x $y {*}[enclosed 0.26 0.1 $across]
            pad m2 $x $y {*}[enclosed 0.26 0.1 $along]
            pad via1 $x $y 0.26 0.26
        }
        via2 {
            pad m2 $x $y {*}[enclosed 0.28 0.1 $across]
            pad m3 $x $y {*}[enclosed 0.33 0.05 $along]
            pad via2 $x $y 0.28 0.28
        }
        via3 {
            pad m3 $x $y {*}[enclosed 0.32 0.1 $across]
            pad m4 $x $y 0.33 0.33
            pad via3 $x $y 0.32 0.32
        }
        via4 {
            pad m5 $x $y 1.42 1.42
            pad via4 $x $y 1.18 1.18
        }
    }
}

# width and height of a pad of side size, longer by more along dir
proc int1::enclosed {size more dir} {
    set long [expr {$size + $more}]
    return [expr {$dir eq "h" ? [list $long $size] : [list $size $long]}]
}

proc int1::label_at {name layer x y {w 0.3} {h 0.3}} {
    pad $layer $x $y $w $h
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

proc int1::port_label {name layer x y {w 0.3} {h 0.3}} {
    variable ports
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        error "integrator1: $name is no port"
    }
    label_at $name $layer $x $y $w $h
    port make [expr {$index + 1}]
}

proc int1::place {cell x y {orient 0} {name ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    set instance [getcell $cell $orient child 0 0]
    if {$name ne ""} {
        identify $name
    }
    return $instance
}

# point of a cell placed at (x0, y0) with the given orientation
proc int1::at {x0 y0 orient x y} {
    switch $orient {
        0   {return [list [grid [+ $x0 $x]] [grid [+ $y0 $y]]]}
        h   {return [list [grid [- $x0 $x]] [grid [+ $y0 $y]]]}
        v   {return [list [grid [+ $x0 $x]] [grid [- $y0 $y]]]}
        180 {return [list [grid [- $x0 $x]] [grid [- $y0 $y]]]}
    }
}

proc int1::device {model args} {
    set params [magic::gencell_defaults $model sky130 [dict create {*}$args]]
    set cell ${model}_[magic::get_gencell_hash $params]
    if {[cellname list exists $cell] == 0} {
        magic::gencell_makecell sky130::$model {*}$params
    }
    return $cell
}

# bounding box, um, of one layer of a cell
proc int1::extent {cell layer} {
    pushstack $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layer
    set found [select bbox]
    select clear
    popstack
    box values 0 0 0 0
    return [lmap v $found {grid [expr {double($v) / [per_um]}]}]
}

proc int1::per_um {} {
    box values 0 0 1um 1um
    set scale [lindex [box values] 2]
    box values 0 0 0 0
    return $scale
}

proc int1::bbox {cell} {
    load $cell
    select top cell
    set found [box values]
    select clear
    return [lmap v $found {grid [expr {double($v) / [per_um]}]}]
}

# ==============================================================================
# Switches
# ==============================================================================
# A switch cell has its nfet channel at the origin, the pfet to its right and
# both gates contacted below. a and b leave upward on metal3, en and enb
# downward on metal2; vss is the nfet ring below, vdd the pfet ring above.

# One transistor with its diffusion centred on (x, y). The generator centres
# a cell on its poly, and the gate contact below adds to that side.
proc int1::mos_at {model w l x y} {
    if {[string match *pfet* $model]} {
        set cell [device $model w $w l $l nf 1 topc 0 botc 1 viagt 100]
        set shift [expr {(0.32 + 0.165 - 0.13) / 2.0}]
    } else {
        set cell [device $model w $w l $l nf 1 topc 0 botc 1 viagb 100]
        set shift [expr {(0.275 + 0.165 - 0.13) / 2.0}]
    }
    place $cell $x [grid [expr {$y - $shift}]]
}

proc int1::draw_tgate {name wn ln wp lp} {
    cellname create $name
    pushstack $name

    set xp [grid [expr {$ln / 2.0 + 0.8 + 0.4 + $lp / 2.0 + 0.98}]]
    mos_at sky130_fd_pr__nfet_01v8_lvt $wn $ln 0 0
    mos_at sky130_fd_pr__pfet_01v8_lvt $wp $lp $xp 0

    set sn [grid [expr {$ln / 2.0 + 0.145}]]
    set sp [grid [expr {$lp / 2.0 + 0.145}]]
    set xb [grid [expr {($sn + $xp - $sp) / 2.0}]]
    set yb [grid [expr {max($wn, 0.6) / 2.0 + 0.45}]]
    set yen  [grid [expr {-$wn / 2.0 - 0.275}]]
    set yenb [grid [expr {-$wp / 2.0 - 0.32}]]

    # a: left nfet contact to right pfet contact
    via via1 -$sn 0 hh
    via via1 [expr {$xp + $sp}] 0 hh
    hwire m2 0 -$sn [expr {$xp + $sp}] 0.26
    via via2 -$sn 0

    # b: right nfet contact to left pfet contact
    hwire m1 0 $sn [expr {$xp - $sp}] 0.23
    vwire m1 $xb 0 $yb 0.26
    via via1 $xb $yb
    via via2 $xb $yb

    # gates
    via via1 0 $yen hh
    via via1 $xp $yenb hh

    popstack
    return [dict create xa -$sn ya 0 xb $xb yb $yb xen 0 yen $yen xenb $xp yenb $yenb \
        yvss [grid [expr {-$wn / 2.0 - 0.785}]] yvdd [grid [expr {$wp / 2.0 + 0.475}]] \
        xp $xp right [grid [expr {$xp + $lp / 2.0 + 0.98}]]]
}

proc int1::draw_nswitch {name wn ln} {
    cellname create $name
    pushstack $name

    mos_at sky130_fd_pr__nfet_01v8_lvt $wn $ln 0 0
    set sn [grid [expr {$ln / 2.0 + 0.145}]]
    set xb 0.8
    set yen [grid [expr {-$wn / 2.0 - 0.275}]]

    via via1 -$sn 0 hh
    via via2 -$sn 0
    hwire m1 0 $sn $xb 0.23
    via via1 $xb 0 hh
    via via2 $xb 0
    via via1 0 $yen hh

    popstack
    return [dict create xa -$sn ya 0 xb $xb yb 0 xen 0 yen $yen \
        yvss [grid [expr {-$wn / 2.0 - 0.785}]]]
}

# ==============================================================================
# Capacitor cells
# ==============================================================================
# Plate geometry of one generator MIM, in its own coordinates: capacitor,
# bottom plate (metal3), top plate contact and the bottom plate's via3 column.

proc int1::mim {w} {
    set cell [device sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    return [dict create cell $cell capm [extent $cell mimcap] m3 [extent $cell m3] \
        top [extent $cell mimcc] column [extent $cell via3]]
}

# x of a point of a MIM placed at x0, flipped or not
proc int1::mx {x0 flip x} {
    return [grid [expr {$flip ? $x0 - $x : $x0 + $x}]]
}

# both plates of a dummy on one net: top plate to the bottom plate's column
proc int1::tie_dummy {geometry x0 y0 flip} {
    set top [dict get $geometry top]
    set column [dict get $geometry column]
    set a [mx $x0 $flip [expr {[lindex $top 2] - 0.5}]]
    set b [mx $x0 $flip [expr {[lindex $column 2] + 0.08}]]
    rect m4 $a [expr {$y0 - 1.0}] $b [expr {$y0 + 1.0}]
}

# ==============================================================================
# Capacitor array
# ==============================================================================
# Cs1 and Ci1 of both sides, 40 units in four rows of ten, in a ring of
# dummies. The p side fills the top right and bottom left quadrants, the n
# side the others, so that every group has its centroid at the array centre.
# Cs1 takes columns C2 and C7. Each top plate faces the summing-node side,
# as the schematic orders the MIM's terminals.
#
# Rows R0 and R1 share the channel between them, as do R2 and R3. In a
# channel a column's two plates are joined by a metal4 strap (top plates)
# and a metal3 strap (bottom plates), which meet horizontal tracks on metal5
# and metal2. The tracks run to the spine, a set of vertical lines on the
# centre line that carries the eight nets out of the bottom of the array.

proc int1::group {row column} {
    set upper [expr {$row < 2}]
    set left  [expr {$column < 5}]
    set side [expr {$upper == $left ? "n" : "p"}]
    variable cs_columns
    set kind [expr {$column in $cs_columns ? "cs" : "ci"}]
    return [list $side $kind]
}

proc int1::nets {side kind} {
    if {$kind eq "ci"} {
        return [list sum_$side out$side]
    }
    return [list top_$side bot_$side]
}

proc int1::draw_array {} {
    variable unit_w
    variable pitch_x
    variable row_gap
    variable channel
    variable spine
    variable spine_gap
    variable level5
    variable level2

    set unit [mim $unit_w]
    lassign [dict get $unit m3] m3x0 m3y0 m3x1 m3y1
    lassign [dict get $unit capm] cx0 cy0 cx1 cy1
    lassign [dict get $unit top] tx0 ty0 tx1 ty1
    lassign [dict get $unit column] vx0 vy0 vx1 vy1
    set half_h [expr {($m3y1 - $m3y0) / 2.0}]
    set capm_mid [expr {($cx0 + $cx1) / 2.0}]

    # columns: dummy, C0..C4 | C5..C9, dummy; the left half is not flipped
    set spine_edge 0
    foreach {name offset width layer} $spine {
        set spine_edge [max $spine_edge [expr {$offset + $width / 2.0}]]
    }
    set x4 [grid [expr {$spine_edge + $spine_gap + $m3x1}]]
    set xs {}
    for {set c -1} {$c < 11} {incr c} {
        if {$c < 5} {
            lappend xs [grid [expr {-$x4 - (4 - $c) * $pitch_x}]]
        } else {
            lappend xs [grid [expr {$x4 + ($c - 5) * $pitch_x}]]
        }
    }

    # rows, from the top: dummy, R0, channel, R1, R2, channel, R3, dummy
    set near [expr {2 * $half_h + $row_gap}]
    set far  [expr {2 * $half_h + $channel}]
    set y1 [grid [expr {$near / 2.0}]]
    set y0 [grid [expr {$y1 + $far}]]
    set ys [list [grid [expr {$y0 + $near}]] $y0 $y1 -$y1 -$y0 [grid [expr {-$y0 - $near}]]]
    set channels [list [grid [expr {($y0 + $y1) / 2.0}]] [grid [expr {-($y0 + $y1) / 2.0}]]]

    cellname create capacitor_array
    pushstack capacitor_array

    # --------------------------------------------------------------------------
    # Units
    # --------------------------------------------------------------------------

    set cell [dict get $unit cell]
    for {set r -1} {$r < 5} {incr r} {
        for {set c -1} {$c < 11} {incr c} {
            set x [lindex $xs [expr {$c + 1}]]
            set y [lindex $ys [expr {$r + 1}]]
            set flip [expr {$c >= 5}]
            place $cell $x $y [expr {$flip ? "h" : "0"}]
            if {$r < 0 || $r > 3 || $c < 0 || $c > 9} {
                tie_dummy $unit $x $y $flip
            }
        }
    }

    # --------------------------------------------------------------------------
    # Dummy ring
    # --------------------------------------------------------------------------
    # Dummy plates are joined into one ring on metal3, and the top row also
    # bridges the spine, since no spine line reaches it.

    set left  [expr {[lindex $xs 0] + $m3x0}]
    set right [expr {[lindex $xs end] + $m3x1}]
    foreach y [list [lindex $ys 0] [lindex $ys end]] {
        if {$y > 0} {
            rect m3 $left [expr {$y + $m3y0}] $right [expr {$y + $m3y1}]
        } else {
            rect m3 $left [expr {$y + $m3y0}] [expr {-$x4 + $m3x1}] [expr {$y + $m3y1}]
            rect m3 [expr {$x4 - $m3x1}] [expr {$y + $m3y0}] $right [expr {$y + $m3y1}]
        }
    }
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        set flip [expr {$x > 0}]
        rect m3 [mx $x $flip $m3x0] [expr {[lindex $ys end] + $m3y0}] \
                [mx $x $flip $m3x1] [expr {[lindex $ys 0] + $m3y1}]
    }

    # --------------------------------------------------------------------------
    # Channel straps
    # --------------------------------------------------------------------------

    set strap_top_x  $capm_mid
    set strap_bot_x  [grid [expr {($cx1 + $vx0) / 2.0}]]
    set used {}
    foreach pair {{0 1} {2 3}} ch $channels k {0 1} {
        lassign $pair ra rb
        set ya [lindex $ys [expr {$ra + 1}]]
        set yb [lindex $ys [expr {$rb + 1}]]
        for {set c 0} {$c < 10} {incr c} {
            set x [lindex $xs [expr {$c + 1}]]
            set flip [expr {$c >= 5}]
            lassign [group $ra $c] side kind
            lassign [nets $side $kind] top_net bot_net

            set xt [mx $x $flip $strap_top_x]
            set xb [mx $x $flip $strap_bot_x]
            rect m4 [expr {$xt - 0.8}] [expr {$yb + $ty1 - 0.5}] [expr {$xt + 0.8}] [expr {$ya + $ty0 + 0.5}]
            rect m3 [expr {$xb - 0.4}] [expr {$yb + $m3y1 - 0.1}] [expr {$xb + 0.4}] [expr {$ya + $m3y0 + 0.1}]

            set lt [level $k $top_net]
            set lb [level $k $bot_net]
            via via4 $xt [expr {$ch + [dict get $level5 $lt]}]
            via via2 $xb [expr {$ch + [dict get $level2 $lb]}] v
            dict lappend used "$k $top_net" $xt
            dict lappend used "$k $bot_net" $xb
        }
    }

    # --------------------------------------------------------------------------
    # Channel tracks and the spine
    # --------------------------------------------------------------------------

    set spine_top [expr {[lindex $channels 0] + 2.6}]
    set spine_bottom [expr {[lindex $ys end] + $m3y0}]
    foreach {name offset width layer} $spine {
        foreach side {n p} sign {-1 1} {
            set x [grid [expr {$sign * $offset}]]
            vwire $layer $x $spine_bottom $spine_top $width
        }
    }

    dict for {key places} $used {
        lassign $key k net
        set ch [lindex $channels $k]
        set x [spine_x $net]
        set ends [concat $places [list $x]]
        set x1 [min {*}$ends]
        set x2 [max {*}$ends]
        if {[string match sum* $net] || [string match top* $net]} {
            set y [expr {$ch + [dict get $level5 [level $k $net]]}]
            hwire m5 $y [expr {$x1 - 0.71}] [expr {$x2 + 0.71}] 1.6
            via via4 $x $y
        } else {
            set y [expr {$ch + [dict get $level2 [level $k $net]]}]
            hwire m2 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.5
            via via2 $x $y v
        }
    }

    popstack
    return [dict create bottom $spine_bottom right $right dummy_y [lindex $ys end]]
}

# Track level of a net in channel k (0: R0 and R1, 1: R2 and R3). In the
# lower channel the two sides cross on the centre line, so there each net
# takes a level of its own; elsewhere the routing of one side is the mirror
# image of the other's.
proc int1::level {k net} {
    if {$k == 0} {
        return [dict get {sum_n B sum_p B top_n C top_p C outn b outp b bot_n c bot_p c} $net]
    }
    return [dict get {sum_p A sum_n B top_p C top_n D outp a outn b bot_p c bot_n d} $net]
}

proc int1::spine_x {net} {
    variable spine
    regexp {^(sum|out|top|bot)_?([np])$} $net -> kind side
    foreach {name offset width layer} $spine {
        if {$name eq $kind} {
            return [grid [expr {$side eq "n" ? -$offset : $offset}]]
        }
    }
}

proc int1::spine_layer {net} {
    variable spine
    regexp {^(sum|out|top|bot)_?([np])$} $net -> kind side
    foreach {name offset width layer} $spine {
        if {$name eq $kind} {
            return [list $layer $width]
        }
    }
}

# ==============================================================================
# Common-mode feedback
# ==============================================================================
# Switch row on top, turned upside down so that the gates face the control
# channel above; a local channel of metal2 tracks; the four MIMs below. The
# n half is drawn at the left and mirrored into the p half. Each top plate
# sits on the sensitive side (cmc, rcn, rcp), so that the bottom plate's
# coupling to the substrate lands on a driven node.

proc int1::draw_cmfb {} {
    variable riser

    set small [draw_tgate cmfb_tgate 0.42 0.15 0.84 0.35]
    set single [draw_nswitch cmfb_nswitch 0.42 0.15]
    set cs [mim 9.85]
    set cr [mim 6.92]

    cellname create cmfb
    pushstack cmfb

    set y_vss   1.8
    set y_vdd  -1.775
    set tracks {vcm -2.45 out -3.25 r -4.05 cmc -4.85 rc -5.65 vbn -6.45}
    set y_via3 -7.25

    # --------------------------------------------------------------------------
    # Switches
    # --------------------------------------------------------------------------
    # name, cell, x of the n-half copy, a, b, en, enb

    set switches {
        A cmfb_tgate   -6.0  r  out p1 p1b
        C cmfb_tgate  -11.0  r  vcm p2 p2b
        B cmfb_nswitch -15.5 rc cmc p1 {}
        D cmfb_nswitch -19.0 rc vbn p2 {}
    }
    set drops {}
    set gates {}
    set vss_x {}
    set vdd_x {}
    foreach {key cell x0 a b en enb} $switches {
        set pins [expr {$cell eq "cmfb_tgate" ? $small : $single}]
        foreach side {n p} orient {v 180} {
            set x [expr {$side eq "n" ? $x0 : -$x0}]
            place $cell $x 0 $orient
            lassign [at $x 0 $orient [dict get $pins xa] [dict get $pins ya]] xa ya
            lassign [at $x 0 $orient [dict get $pins xb] [dict get $pins yb]] xb yb
            lappend drops [net_of $a $side] $xa $ya [net_of $b $side] $xb $yb
            lassign [at $x 0 $orient [dict get $pins xen] [dict get $pins yen]] xe ye
            lappend gates $en $xe $ye
            if {$enb ne ""} {
                lassign [at $x 0 $orient [dict get $pins xenb] [dict get $pins yenb]] xe ye
                lappend gates $enb $xe $ye
                lassign [at $x 0 $orient [dict get $pins xp] [dict get $pins yvdd]] xv yv
                lappend vdd_x $xv $yv
            }
            lassign [at $x 0 $orient 0 [dict get $pins yvss]] xs ys
            lappend vss_x $xs $ys
        }
    }

    # rails: nfet rings up to vss, pfet rings down to vdd
    set reach 20.5
    hwire m1 $y_vss -$reach $reach 0.4
    hwire m1 $y_vdd -$reach $reach 0.45
    foreach {x y} $vss_x {
        rect m1 [expr {$x - 0.6}] [expr {$y - 0.1}] [expr {$x - 0.3}] $y_vss
    }
    foreach {x y} $vdd_x {
        rect m1 [expr {$x - 0.4}] $y_vdd [expr {$x + 0.4}] [expr {$y + 0.1}]
    }

    # --------------------------------------------------------------------------
    # Capacitors
    # --------------------------------------------------------------------------
    # Every capacitor's top edge lies at y_capm, low enough that a top plate
    # can change to metal3 above its own bottom plate.

    set y_capm [grid [expr {$y_via3 - 0.21 - 1.34 - 0.05}]]
    set xs_m3 [lindex [dict get $cs m3] 2]
    set xr_m3 [lindex [dict get $cr m3] 2]
    set x_cs [grid [expr {-$xs_m3 - 0.6}]]
    set x_cr [grid [expr {$x_cs + [lindex [dict get $cs m3] 0] - 1.5 - $xr_m3}]]

    # name, geometry, x of the n copy, top plate net and x, bottom plate net
    # and x; the x of each plate's line is clear of the switch risers
    set caps [list \
        CS $cs $x_cs cmc  -8.0  out -1.2 \
        CR $cr $x_cr rc  -21.2  r   -16.9]
    foreach {key geometry x0 top_net top_x bot_net bot_x} $caps {
        set y0 [grid [expr {$y_capm - [lindex [dict get $geometry capm] 3]}]]
        set plate_top [expr {$y0 + [lindex [dict get $geometry m3] 3]}]
        set m4_top [expr {$y0 + [lindex [dict get $geometry top] 3]}]
        foreach side {n p} sign {1 -1} {
            set x [expr {$sign * $x0}]
            place [dict get $geometry cell] $x $y0 [expr {$side eq "n" ? "0" : "h"}]
            set xt [expr {$sign * $top_x}]
            set xb [expr {$sign * $bot_x}]
            rect m4 [expr {$xt - 0.4}] [expr {$m4_top - 0.5}] [expr {$xt + 0.4}] [expr {$y_via3 + 0.3}]
            via via3 $xt $y_via3 v
            lappend drops [net_of $top_net $side] $xt $y_via3
            rect m3 [expr {$xb - 0.2}] [expr {$plate_top - 0.1}] [expr {$xb + 0.2}] [expr {$plate_top + 0.3}]
            lappend drops [net_of $bot_net $side] $xb $plate_top
        }
    }

    # --------------------------------------------------------------------------
    # Local channel
    # --------------------------------------------------------------------------
    # outn, outp, cmc and vbn reach the cell edges for the level above.

    set edge [expr {$reach + 2.0}]
    set ends [list outn -$edge outp $edge cmc $edge vbn $edge]
    set levels {}
    foreach {key y} $tracks {
        foreach side {n p} {
            dict set levels [net_of $key $side] $y
        }
    }
    set spans [dict create]
    foreach {net x y} $drops {
        set yt [dict get $levels $net]
        vwire m3 $x $yt $y $riser
        via via2 $x $yt
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        if {[dict exists $ends $net]} {
            lappend xs [dict get $ends $net]
        }
        hwire m2 [dict get $levels $net] [expr {[min {*}$xs] - 0.2}] [expr {[max {*}$xs] + 0.2}] 0.3
    }
    # the vcm drop from above lands on the centre line
    hwire m2 [dict get $levels vcm] -0.3 0.3 0.3

    popstack
    return [dict create gates $gates levels $levels y_vss $y_vss y_vdd $y_vdd reach $reach edge $edge]
}

# net of a local key on one side of the cmfb
proc int1::net_of {key side} {
    switch $key {
        r    {return r$side}
        rc   {return rc$side}
        out  {return out$side}
        default {return $key}
    }
}

# ==============================================================================
# Assembly
# ==============================================================================
# From the bottom: ota1 with its pins on its two sides, the cmfb, the control
# channel (metal1), the switch banks (n at the left, p at the right), the
# signal channel (metal4) and the capacitor array. Lines beside ota1 on
# metal3 carry sum, out and cmc. Supplies run in straps at both outer edges.

proc int1::ota_pins {} {
    load ota1
    set s [per_um]
    set pins {}
    foreach name {vdd vss inp inn outp outn cmc vbp vbpc vbnc} {
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        dict set pins $name [list [grid [expr {($x1 + $x2) / 2.0 / $s}]] [grid [expr {($y1 + $y2) / 2.0 / $s}]]]
    }
    return $pins
}

proc int1::draw_top {} {
    variable track4
    variable pitch4
    variable track1
    variable pitch1
    variable riser
    variable switch_pitch
    variable corridor
    variable bank_inset
    variable strap_w

    set tg [draw_tgate tgate 1 0.15 2 0.35]
    set cm [draw_cmfb]
    draw_ota1
    set array [draw_array]
    set pins [ota_pins]
    lassign [bbox ota1] ox0 oy0 ox1 oy1
    set cmfb_bottom [lindex [bbox cmfb] 1]

    cellname create integrator1
    load integrator1

    # --------------------------------------------------------------------------
    # Floorplan in y
    # --------------------------------------------------------------------------

    set y_cmfb [grid [expr {$oy1 + 3.0 - $cmfb_bottom}]]
    set controls {p1 p1b p2 p2b p1d p1db dp dpb dn dnb rst rstb p2d p2db}
    set y_control0 [grid [expr {$y_cmfb + [dict get $cm y_vss] + 1.0}]]
    set y_bank [grid [expr {$y_control0 + ([llength $controls] - 1) * $pitch1 + 3.3}]]
    set signals {bot top out sum vcmi vcm vrefp vrefn}
    set y_signal8 [grid [expr {$y_bank + [dict get $tg yvdd] + 1.8}]]
    set y_signal1 [grid [expr {$y_signal8 + 7 * $pitch4}]]
    set y_array [grid [expr {$y_signal1 + 2.0 - [dict get $array bottom]}]]

    set level {}
    foreach name $signals k {0 1 2 3 4 5 6 7} {
        dict set level $name [grid [expr {$y_signal1 - $k * $pitch4}]]
    }
    set control {}
    foreach name $controls k {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {
        dict set control $name [grid [expr {$y_control0 + $k * $pitch1}]]
    }

    # --------------------------------------------------------------------------
    # Blocks
    # --------------------------------------------------------------------------

    place ota1 0 0 0 xota
    place cmfb 0 $y_cmfb 0 xcmfb
    place capacitor_array 0 $y_array 0 xcaps

    # --------------------------------------------------------------------------
    # Switch banks
    # --------------------------------------------------------------------------
    # name, a, b, en, enb; the first switch is nearest to ota1

    set bank {
        rout out  vcm  rst  rstb
        rsum sum  vcmi rst  rstb
        top2 top  sum  p2   p2b
        top1 top  vcmi p1   p1b
        bot1 bot  in   p1d  p1db
        dacp bot  refp dp   dpb
        dacn bot  refn dn   dnb
    }
    set x_bank [grid [expr {$ox1 + $bank_inset + [dict get $tg right]}]]
    set risers {}
    set drops {}
    foreach side {n p} sign {-1 1} orient {0 h} {
        set k 0
        foreach {name a b en enb} $bank {
            set x [grid [expr {$sign * ($x_bank + $k * $switch_pitch)}]]
            place tgate $x $y_bank $orient x${name}_$side
            foreach key {a b} net [list $a $b] {
                lassign [at $x $y_bank $orient [dict get $tg x$key] [dict get $tg y$key]] xr yr
                lappend risers [signal_net $net $side] $xr $yr
            }
            foreach key {en enb} net [list $en $enb] {
                lassign [at $x $y_bank $orient [dict get $tg x$key] [dict get $tg y$key]] xd yd
                lappend drops $net $xd $yd
            }
            incr k
        }
    }

    # rails
    set x_inner [grid [expr {$ox1 + $bank_inset - 0.5}]]
    set y_bank_vss [grid [expr {$y_bank - 2.1}]]
    set y_bank_vdd [grid [expr {$y_bank + [dict get $tg yvdd] + 0.1}]]
    set x_vss [grid [expr {[dict get $array right] + 1.5 + $strap_w / 2.0}]]
    set x_vdd [grid [expr {$x_vss + $strap_w + 1.0}]]
    foreach sign {-1 1} {
        hwire m1 $y_bank_vss [expr {$sign * $x_inner}] [expr {$sign * $x_vdd}] 0.4
        hwire m1 $y_bank_vdd [expr {$sign * $x_inner}] [expr {$sign * $x_vdd}] 0.4
    }
    foreach side {n p} sign {-1 1} orient {0 h} {
        for {set k 0} {$k < 7} {incr k} {
            set x [grid [expr {$sign * ($x_bank + $k * $switch_pitch)}]]
            lassign [at $x $y_bank $orient -0.45 [dict get $tg yvss]] xs ys
            vwire m1 $xs $y_bank_vss [expr {$ys + 0.1}] 0.3
        }
    }

    # --------------------------------------------------------------------------
    # cmfb reset switch, beside the cmfb
    # --------------------------------------------------------------------------

    set x_rcmc [grid [expr {[dict get $cm reach] + 1.0 + 1.055}]]
    place tgate $x_rcmc $y_cmfb v xrcmc
    foreach key {a b} net {cmc vbn} {
        lassign [at $x_rcmc $y_cmfb v [dict get $tg x$key] [dict get $tg y$key]] xr yr
        set yt [expr {$y_cmfb + [dict get $cm levels $net]}]
        vwire m3 $xr $yt $yr $riser
        via via2 $xr $yt
    }
    foreach key {en enb} net {rst rstb} {
        lassign [at $x_rcmc $y_cmfb v [dict get $tg x$key] [dict get $tg y$key]] xd yd
        lappend drops $net $xd $yd
    }

    # cmfb rails out to the straps, through the reset switch
    foreach key {y_vss y_vdd} {
        set y [expr {$y_cmfb + [dict get $cm $key]}]
        hwire m1 $y -$x_vdd [expr {-[dict get $cm reach]}] 0.4
        hwire m1 $y [dict get $cm reach] $x_vdd 0.4
    }

    # cmfb gates up to the control channel
    foreach {net x y} [dict get $cm gates] {
        lappend drops $net $x [expr {$y_cmfb + $y}]
    }

    # --------------------------------------------------------------------------
    # Control channel
    # --------------------------------------------------------------------------

    set spans {}
    foreach {net x y} $drops {
        set yt [dict get $control $net]
        vwire m2 $x $yt $y 0.26
        via via1 $x $yt
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        hwire m1 [dict get $control $net] [expr {[min {*}$xs] - 0.3}] [expr {[max {*}$xs] + 0.3}] $track1
    }
    set x_label [grid [expr {-$x_bank - 7 * $switch_pitch - 2.0}]]
    foreach net $controls {
        set y [dict get $control $net]
        if {![dict exists $spans $net]} {
            hwire m1 $y [expr {$x_label - 0.5}] [expr {$x_label + 1.5}] $track1
        } else {
            hwire m1 $y $x_label [expr {[min {*}[dict get $spans $net]]}] $track1
        }
        port_label $net m1 $x_label $y
    }

    # --------------------------------------------------------------------------
    # Lines beside ota1
    # --------------------------------------------------------------------------
    # pin, net, distance from the OTA edge in corridor pitches, top of the line;
    # cmc keeps its distance from outp, whose twin outn has no such neighbour

    set lines {
        inn  sum_p 1 sum
        outp outp  2 out
        cmc  cmc   4 {}
        inp  sum_n 1 sum
        outn outn  2 out
    }
    foreach {pin net step top} $lines {
        lassign [dict get $pins $pin] xp yp
        set sign [expr {$xp > 0 ? 1 : -1}]
        set x [grid [expr {$sign * ($ox1 + $step * $corridor)}]]
        hwire m2 $yp $xp $x 0.3
        via via2 $x $yp
        if {$top ne ""} {
            set yt [dict get $level $top]
            via via3 $x $yt v
        } else {
            set yt [expr {$y_cmfb + [dict get $cm levels $net]}]
            via via2 $x $yt
        }
        vwire m3 $x $yp $yt 0.4
        set line($net) $x
    }
    set edge [dict get $cm edge]
    foreach net {outp outn} sign {1 -1} {
        set y [expr {$y_cmfb + [dict get $cm levels $net]}]
        hwire m2 $y [expr {$sign * $edge}] $line($net) 0.3
        via via2 $line($net) $y
    }
    hwire m2 [expr {$y_cmfb + [dict get $cm levels cmc]}] $edge $line(cmc) 0.3
    hwire m2 [expr {$y_cmfb + [dict get $cm levels vbn]}] $edge [expr {$x_rcmc + 4.0}] 0.3
    port_label vbn m2 [expr {$x_rcmc + 3.8}] [expr {$y_cmfb + [dict get $cm levels vbn]}]
    label_at cmc m3 $line(cmc) [expr {$y_cmfb + [dict get $cm levels cmc] - 2.0}] 0.4 0.4

    # bias pins: a labelled stub each
    foreach pin {vbp vbpc vbnc} {
        lassign [dict get $pins $pin] xp yp
        set sign [expr {$xp > 0 ? 1 : -1}]
        set x [grid [expr {$sign * ($ox1 + 6.5)}]]
        hwire m2 $yp $xp $x 0.3
        port_label $pin m2 [expr {$x - $sign * 0.2}] $yp
    }

    # --------------------------------------------------------------------------
    # Signal channel
    # --------------------------------------------------------------------------

    set spans {}
    set y_bottom [expr {$y_array + [dict get $array bottom]}]
    foreach net {bot_n top_n outn sum_n bot_p top_p outp sum_p} {
        set x [spine_x $net]
        lassign [spine_layer $net] layer width
        regexp {^(sum|out|top|bot)} $net kind
        set y [dict get $level $kind]
        if {$layer eq "m3"} {
            vwire m3 $x $y $y_bottom $width
            via via3 $x $y v
        } else {
            vwire m4 $x [expr {$y - $track4 / 2.0}] $y_bottom $width
        }
        dict lappend spans $net $x
    }
    foreach net {sum_p outp sum_n outn} {
        dict lappend spans $net $line($net)
    }
    foreach {net x y} $risers {
        if {$net in {inp inn}} {
            set yt [grid [expr {[dict get $level vrefn] - 1.0}]]
            vwire m3 $x $y $yt $riser
            port_label $net m3 $x [expr {$yt - 0.3}] $riser 0.3
            continue
        }
        regexp {^(sum|out|top|bot|vcmi|vcm|vrefp|vrefn)} $net kind
        set yt [dict get $level $kind]
        vwire m3 $x $y $yt $riser
        via via3 $x $yt v
        dict lappend spans $net $x
    }
    dict lappend spans vcm 0
    set yt [expr {$y_cmfb + [dict get $cm levels vcm]}]
    vwire m3 0 $yt [dict get $level vcm] 0.4
    via via3 0 [dict get $level vcm] v
    via via2 0 $yt
    dict for {net xs} $spans {
        regexp {^(sum|out|top|bot|vcmi|vcm|vrefp|vrefn)} $net kind
        set y [dict get $level $kind]
        hwire m4 $y [expr {[min {*}$xs] - 0.3}] [expr {[max {*}$xs] + 0.3}] $track4
    }

    # labels on the channel tracks
    foreach net {vcmi vcm vrefp vrefn} {
        set xs [dict get $spans $net]
        port_label $net m4 [expr {[min {*}$xs] - 0.1}] [dict get $level $net] 0.4 $track4
    }
    foreach net {outp outn} {
        set xs [dict get $spans $net]
        set x [expr {$net eq "outp" ? [max {*}$xs] + 0.1 : [min {*}$xs] - 0.1}]
        port_label $net m4 $x [dict get $level out] 0.4 $track4
    }
    foreach net {sum_p sum_n top_p top_n bot_p bot_n} {
        set xs [dict get $spans $net]
        regexp {^(sum|top|bot)} $net kind
        set x [expr {[string match *_p $net] ? [max {*}$xs] + 0.1 : [min {*}$xs] - 0.1}]
        label_at $net m4 $x [dict get $level $kind] 0.4 $track4
    }

    # --------------------------------------------------------------------------
    # Supplies
    # --------------------------------------------------------------------------
    # vss on metal3 and vdd on metal4 at both edges, joined below by the rails
    # of ota1. The dummy ring of the array is tied to vss.

    set y_dummy [expr {$y_array + [dict get $array dummy_y]}]
    set rail $::ota1::rail
    lassign [dict get $pins vss] - y_ota_vss
    lassign [dict get $pins vdd] - y_ota_vdd
    foreach sign {-1 1} {
        set xs [expr {$sign * $x_vss}]
        set xd [expr {$sign * $x_vdd}]
        vwire m3 $xs $oy0 [expr {$y_dummy + 2.0}] $strap_w
        vwire m4 $xd $oy0 $y_bank_vdd $strap_w
        rect m3 $xs [expr {$y_dummy - 2.0}] [expr {$sign * [dict get $array right]}] [expr {$y_dummy + 2.0}]

        hwire m2 $y_ota_vss [expr {$sign * $ox1}] $xs $rail
        hwire m2 $y_ota_vdd [expr {$sign * $ox1}] $xd $rail
        via_row via2 $xs $y_ota_vss
        via_row via2 $xd $y_ota_vdd
        via_row via3 $xd $y_ota_vdd

        foreach y [list $y_bank_vss [expr {$y_cmfb + [dict get $cm y_vss]}]] {
            via_row via1 $xs $y
            via_row via2 $xs $y
        }
        foreach y [list $y_bank_vdd [expr {$y_cmfb + [dict get $cm y_vdd]}]] {
            via_row via1 $xd $y
            via_row via2 $xd $y
            via_row via3 $xd $y
        }
    }
    port_label vss m3 -$x_vss [expr {$oy0 + 2.0}] 1.0 1.0
    port_label vdd m4 -$x_vdd [expr {$oy0 + 2.0}] 1.0 1.0
}

# three contacts across a supply strap, on bars of the metals between
proc int1::via_row {kind x y} {
    set bars {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
    foreach layer [dict get $bars $kind] {
        pad $layer $x $y 2.4 0.5
    }
    foreach dx {-0.9 0 0.9} {
        via $kind [expr {$x + $dx}] $y
    }
}

# net of a bank key on one side; the DAC references cross on the n side
proc int1::signal_net {key side} {
    switch $key {
        out  {return out$side}
        sum  {return sum_$side}
        top  {return top_$side}
        bot  {return bot_$side}
        in   {return [expr {$side eq "p" ? "inp" : "inn"}]}
        refp {return [expr {$side eq "p" ? "vrefp" : "vrefn"}]}
        refn {return [expr {$side eq "p" ? "vrefn" : "vrefp"}]}
        default {return $key}
    }
}

# ==============================================================================
# Run
# ==============================================================================

proc int1::write {} {
    file mkdir build/layout
    load integrator1
    select top cell
    expand
    gds write build/layout/integrator1.gds

    # every cell as .mag
    set here [pwd]
    cd build/layout
    load integrator1
    writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    cd $here
}

drc off
snap internal
int1::draw_top
int1::write
quit -noprompt
