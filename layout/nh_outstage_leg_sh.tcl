# Shunt leg of the output stage

namespace eval leg_sh {
    variable mirror 0
    variable width 40.0
    variable height 60.6
    variable base 0.1
}

# Paint in the current half, mirrored about x = 20 for the B half
proc leg_sh::paint_box {layer x1 y1 x2 y2} {
    variable mirror
    variable width
    variable base
    if {$mirror} {
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    }
    set y1 [expr {$y1 + $base}]
    set y2 [expr {$y2 + $base}]
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc leg_sh::wire {layer x1 y1 x2 y2} {
    paint_box $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# Draw a vertical or horizontal wire of the given width along a centre line
proc leg_sh::track {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        wire $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        wire $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Drop contacts between metal layers
proc leg_sh::via1 {x y} {
    wire metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    wire metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    wire via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc leg_sh::via2 {x y} {
    wire metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    wire metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    wire via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc leg_sh::stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc leg_sh::mcon {x y} {
    wire locali [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    wire metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    wire mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Draw a substrate or well tap row with its local interconnect
proc leg_sh::tap {kind x1 y1 x2 y2} {
    wire $kind $x1 $y1 $x2 $y2
    set contact [expr {$kind eq "psubdiff" ? "psubdiffcont" : "nsubdiffcont"}]
    set ymid [expr {($y1 + $y2) / 2.0}]
    wire $contact [expr {$x1 + 0.12}] [expr {$ymid - 0.085}] [expr {$x2 - 0.12}] [expr {$ymid + 0.085}]
    wire locali [expr {$x1 + 0.04}] [expr {$ymid - 0.13}] [expr {$x2 - 0.04}] [expr {$ymid + 0.13}]
}

# Read the rectangles of a generated device back from its saved cell.
# The generator returns no geometry, so terminals are found in the file.
proc leg_sh::read_cell {def} {
    writeall force $def
    set handle [open $def.mag]
    set layer ""
    set rects {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            if {$layer eq "checkpaint"} continue
            lappend rects [list $layer [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $handle
    return $rects
}

proc leg_sh::bounds {rects {layers {}}} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect layer a b c d
        if {[llength $layers] && [lsearch -exact $layers $layer] < 0} continue
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Merge touching metal1 rectangles into terminal boxes
proc leg_sh::terminals {rects} {
    set boxes {}
    foreach rect $rects {
        if {[lindex $rect 0] ne "metal1"} continue
        lappend boxes [lrange $rect 1 4]
    }
    set merged 1
    while {$merged} {
        set merged 0
        set result {}
        foreach b $boxes {
            set joined 0
            for {set i 0} {$i < [llength $result]} {incr i} {
                lassign [lindex $result $i] a1 b1 a2 b2
                lassign $b c1 d1 c2 d2
                if {$c1 <= $a2 && $a1 <= $c2 && $d1 <= $b2 && $b1 <= $d2} {
                    lset result $i [list [expr {min($a1, $c1)}] [expr {min($b1, $d1)}] \
                        [expr {max($a2, $c2)}] [expr {max($b2, $d2)}]]
                    set joined 1
                    set merged 1
                    break
                }
            }
            if {!$joined} { lappend result $b }
        }
        set boxes $result
    }
    return [lsort -real -index 0 $boxes]
}

# Place a generated device with its anchor (diffusion or body) at x centre and y bottom
proc leg_sh::device {type name params xc yb} {
    variable mirror
    variable width
    variable base
    box values 0um 0um 0um 0um
    magic::gencell sky130::$type $name {*}$params
    set def [instance list celldef $name]
    set rects [read_cell $def]
    lassign [bounds $rects] ex1 ey1 ex2 ey2
    set anchor [bounds $rects {pdiff ndiff ppolyres}]
    lassign $anchor ax1 ay1 ax2 ay2
    set acx [expr {($ax1 + $ax2) / 2.0}]
    set dx [expr {$mirror ? ($width - $xc) - $acx : $xc - $acx}]
    set dy [expr {$yb - $ay1}]
    select cell $name
    move to [format %.3fum [expr {$ex1 + $dx}]] [format %.3fum [expr {$ey1 + $dy + $base}]]
    select clear

    # Report terminals in the coordinates of the A half
    set boxes {}
    foreach b [terminals $rects] {
        lassign $b a b2 c d
        set a [expr {$a + $dx}]; set c [expr {$c + $dx}]
        if {$mirror} { lassign [list [expr {$width - $c}] [expr {$width - $a}]] a c }
        lappend boxes [list $a [expr {$b2 + $dy}] $c [expr {$d + $dy}]]
    }
    set ax1 [expr {$ax1 + $dx}]; set ax2 [expr {$ax2 + $dx}]
    if {$mirror} { lassign [list [expr {$width - $ax2}] [expr {$width - $ax1}]] ax1 ax2 }
    set body [list $ax1 [expr {$ay1 + $dy}] $ax2 [expr {$ay2 + $dy}]]
    set columns {}
    set top {}
    set bottom {}
    foreach b [lsort -real -index 0 $boxes] {
        lassign $b a b2 c d
        if {$b2 >= [lindex $body 3] - 0.001} {
            lappend top $b
        } elseif {$d <= [lindex $body 1] + 0.001} {
            lappend bottom $b
        } else {
            lappend columns $b
        }
    }
    return [dict create body $body columns $columns top $top bottom $bottom]
}

proc leg_sh::cx {b} {
    lassign $b x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# Label a port on its metal and return its shape for the caller
proc leg_sh::port_shape {name layer x1 y1 x2 y2} {
    variable base
    set y1 [expr {round(($y1 + $base) * 1000) / 1000.0}]
    set y2 [expr {round(($y2 + $base) * 1000) / 1000.0}]
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
    label $name c $layer
    return [list [expr {$layer eq "metal3" ? "met3" : "met2"}] $x1 $y1 $x2 $y2]
}

# Draw one half: fixed path, range units, range switches and their gate resistors
proc leg_sh::draw_half {side} {
    variable mirror
    set mirror [expr {$side eq "B"}]
    set prefix [expr {$mirror ? "b" : "a"}]

    # Raise the B units onto their own strip, so the A strip never covers a B head
    set lift [expr {$mirror ? 2.5 : 0.0}]
    set low_via [expr {2.95 + $lift}]
    set high_via [expr {7.2 + $lift}]

    # Place the fixed path and the units
    set unit_bottom [expr {3.26 + $lift}]
    set fixed [device sky130_fd_pr__res_high_po_2p85 xrf$prefix \
        {w 2.85 l 4.452 guard 0} 2.725 $unit_bottom]
    set order {0_0 0_1 0_2 0_3 4_0 4_1 4_2 4_3 3_0 3_1 1_0 1_1 2_0}
    set index 0
    foreach unit $order {
        device sky130_fd_pr__res_high_po_0p35 xu$prefix$unit \
            {w 0.35 l 2.71 guard 0} [expr {4.925 + 0.8 * $index}] $unit_bottom
        incr index
    }

    # Join the unit chains at their heads
    foreach {first last end} {0 1 top 1 2 bottom 2 3 top 4 7 top 8 9 top 10 11 top 3 9 bottom 11 12 bottom} {
        set y [expr {$end eq "top" ? $high_via : $low_via - 1.1}]
        wire metal1 [expr {4.925 + 0.8 * $first - 0.16}] [expr {$y - 0.16}] \
            [expr {4.925 + 0.8 * $last + 0.16}] [expr {$y + 0.16}]
    }

    # Connect the pad ends to the pad strip
    foreach x [list 2.725 [expr {4.925 + 0.8 * 3}] [expr {4.925 + 0.8 * 5}] \
        [expr {4.925 + 0.8 * 7}] [expr {4.925 + 0.8 * 9}] [expr {4.925 + 0.8 * 11}]] {
        stack $x [expr {2.6 + 1.12 * $lift}]
    }

    # Tie the inner node to its spine
    lassign [lindex [dict get $fixed top] 0] hx1 hy1 hx2 hy2
    set spine_top [expr {$mirror ? 38.0 : 44.0}]
    wire metal1 1.3 [expr {$hy1 + 0.5}] 1.6 $spine_top

    # Tap the substrate under the VSS strip
    set tap_y [expr {$mirror ? 11.0 : 10.2}]
    tap psubdiff 5.4 $tap_y 14.4 [expr {$tap_y + 0.41}]
    mcon 6.4 [expr {$tap_y + 0.205}]
    stack 6.4 [expr {$tap_y + 0.205}]

    # Place the range nfets and run their gates to the RNGS strips
    set drops {0 4.925 4 8.925 3 11.325 1 12.925 2 14.525}
    set drop_end {0 bottom 4 top 3 top 1 bottom 2 top}
    set rngs_y {0 18.0 1 16.6 2 15.2 3 13.8 4 12.4}
    foreach {bit x} $drops {
        set nfet [device sky130_fd_pr__nfet_01v8 xn$prefix$bit \
            {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1} [expr {$x - 0.22}] 19.1]
        lassign [lindex [dict get $nfet columns] 0] sx1 sy1 sx2 sy2
        wire metal1 $sx1 $sy2 $sx2 20.1
        via1 $x 19.31
        lassign [lindex [dict get $nfet bottom] 0] gx1 gy1 gx2 gy2
        set stub [expr {$x - 0.22 - 0.75}]
        wire metal1 [expr {$stub - 0.15}] $gy1 $gx2 $gy2
        set y [dict get $rngs_y $bit]
        wire metal1 [expr {$stub - 0.15}] $y [expr {$stub + 0.15}] $gy2
        stack $stub $y
    }

    # Step the range well down to the pfets it holds
    # The well rides on an inner node, so every um2 of it loads a pad through the poly.
    wire nwell 3.96 19.86 14.85 23.36
    wire nwell 6.635 23.36 11.865 29.52
    wire nwell 11.865 23.36 14.85 25.41
    wire nwell 13.56 25.41 14.85 29.52

    # Share one source bar between the nfets and pfets, with the n-well tap under it
    wire metal1 1.3 20.1 14.2 20.44
    tap nsubdiff 4.2 20.1 14.2 20.44
    # Take the B well tap past the source bar to mid, since the B pfets' body is not their source
    if {$mirror} {
        wire locali 14.1 20.14 15.2 20.4
        mcon 15.05 20.27
        wire metal1 14.9 20.27 15.2 37.85
    } else {
        foreach x {4.6 6.4 9.6 11.9 13.6} { mcon $x 20.27 }
    }

    # Place the range pfets
    set pfets {0 4.605 1 4 8.24 4 3 10.9 2 1 12.605 1 2 14.205 1}
    set widths {0 2.06 1 4.11 2 8.22 3 8.22 4 8.22}
    set band_pos {2 0 1 1 3 2 4 3 0 4}
    foreach {bit xc fingers} $pfets {
        set w [dict get $widths $bit]
        set pfet [device sky130_fd_pr__pfet_01v8_lvt xp$prefix$bit \
            [list w $w l 0.35 nf $fingers guard 0 topc 1 botc 0] $xc 20.8]
        set columns [dict get $pfet columns]
        set drop [dict get $drops $bit]

        # Join sources below and drains on metal2
        set dbar_y [expr {min(24.9, 20.8 + $w / 2.0)}]
        set dxs {}
        for {set i 0} {$i < [llength $columns]} {incr i} {
            lassign [lindex $columns $i] cx1 cy1 cx2 cy2
            if {$i % 2 == 0} {
                wire metal1 $cx1 20.3 $cx2 $cy1
            } else {
                via1 [expr {($cx1 + $cx2) / 2.0}] $dbar_y
                lappend dxs [expr {($cx1 + $cx2) / 2.0}]
            }
        }
        lappend dxs $drop
        track metal2 0.3 [tcl::mathfunc::min {*}$dxs] $dbar_y [tcl::mathfunc::max {*}$dxs] $dbar_y

        # Drop the drain to its units and its nfet
        set land [expr {[dict get $drop_end $bit] eq "top" ? $high_via : $low_via}]
        via1 $drop $land
        track metal2 0.2 $drop $land $drop $dbar_y

        # Run the gate to its resistor in the band
        set pads [dict get $pfet top]
        lassign [lindex $pads 0] px1 py1 px2 py2
        lassign [lindex $pads end] qx1 qy1 qx2 qy2
        wire metal1 $px1 $py1 $qx2 $py2
        set p [dict get $band_pos $bit]
        set track_y [expr {30.0 + 0.6 * $p}]
        set stub_x [expr {($px1 + $px2) / 2.0}]
        wire metal1 [expr {$stub_x - 0.13}] $py1 [expr {$stub_x + 0.13}] $track_y
        via1 $stub_x $track_y
        set rx [expr {16.0 + 0.8 * $p}]
        track metal2 0.3 $stub_x $track_y $rx $track_y
        device sky130_fd_pr__res_high_po_0p35 xrg$prefix$bit \
            {w 0.35 l 54 guard 0} $rx 3.26
        via1 $rx 2.95
        track metal2 0.2 $rx 2.95 $rx [expr {$track_y + 0.15}]

        # Tie the far end to its RNGS_B strip
        set strip [expr {50.9 + 1.4 * $bit + 0.4}]
        via1 $rx 58.2
        track metal2 0.3 $rx 58.2 $rx $strip
        via2 $rx $strip
    }
}

# Draw the switch, the well switches and the SH pin in the A half
proc leg_sh::draw_switch {} {
    variable mirror
    set mirror 0

    # Place the switch pfet in the switched well
    set switch [device sky130_fd_pr__pfet_01v8_lvt xtgp \
        {w 8 l 0.35 nf 12 guard 0 topc 1 botc 0} 6.185 33.7]
    wire nwell 2.02 33.39 10.35 42.2
    wire nwell 2.12 42.2 10.08 45.02
    wire metal1 1.3 33.0 12.9 33.34
    set columns [dict get $switch columns]
    for {set i 0} {$i < [llength $columns]} {incr i} {
        lassign [lindex $columns $i] cx1 cy1 cx2 cy2
        if {$i % 2 == 0} {
            wire metal1 $cx1 33.2 $cx2 $cy1
        } else {
            via1 [expr {($cx1 + $cx2) / 2.0}] 37.7
        }
    }
    track metal2 0.3 2.3 37.7 15.35 37.7

    # Carry mid across the band on metal1, under the metal2 riser of gctl
    via1 15.2 37.7
    track metal1 0.3 15.05 37.7 27.8 37.7

    # Join the switch gates and bring out SH_B
    set pads [dict get $switch top]
    lassign [lindex $pads 0] px1 py1 px2 py2
    lassign [lindex $pads end] qx1 qy1 qx2 qy2
    wire metal1 $px1 $py1 $qx2 $py2
    set gate_y [expr {($py1 + $py2) / 2.0}]
    via1 9.4 $gate_y
    set sh_b [list metal2 8.9 [expr {$gate_y - 0.5}] 9.9 [expr {$gate_y + 0.5}]]

    # Place the three well switches above it
    set wb [device sky130_fd_pr__pfet_01v8_lvt xwb {w 1 l 0.35 nf 1 guard 0 topc 0 botc 1} 2.8 43.1]
    set wa [device sky130_fd_pr__pfet_01v8_lvt xwa {w 1 l 0.35 nf 1 guard 0 topc 0 botc 1} 4.3 43.1]
    set wc [device sky130_fd_pr__pfet_01v8_lvt xwc {w 1 l 0.35 nf 1 guard 0 topc 0 botc 1} 5.8 43.1]
    tap nsubdiff 2.3 44.5 9.9 44.84
    wire metal1 2.3 44.45 9.9 44.89
    foreach x {2.6 4.0 7.0 8.5 9.6} { mcon $x 44.67 }
    foreach device [list $wa $wb $wc] {
        lassign [lindex [dict get $device columns] 1] cx1 cy1 cx2 cy2
        wire metal1 $cx1 $cy2 $cx2 44.5
    }

    # Wire the well switch gates and sources
    lassign [lindex [dict get $wb bottom] 0] gx1 gy1 gx2 gy2
    wire metal1 1.3 $gy1 $gx2 $gy2
    set s [cx [lindex [dict get $wb columns] 0]]
    via1 $s 43.35
    track metal2 0.3 $s 43.35 $s 37.7

    lassign [lindex [dict get $wa bottom] 0] gx1 gy1 gx2 gy2
    set g [expr {($gx1 + $gx2) / 2.0}]
    via1 $g [expr {($gy1 + $gy2) / 2.0}]
    track metal2 0.3 $g [expr {($gy1 + $gy2) / 2.0}] $g 37.7
    set s [cx [lindex [dict get $wa columns] 0]]
    via1 $s 43.85
    track metal2 0.3 $s 43.85 1.45 43.85
    via1 1.45 43.85

    lassign [lindex [dict get $wc bottom] 0] gx1 gy1 gx2 gy2
    set g [expr {($gx1 + $gx2) / 2.0}]
    wire metal1 [expr {$g - 0.13}] $py1 [expr {$g + 0.13}] $gy2
    set s [cx [lindex [dict get $wc columns] 0]]
    via1 $s 43.35
    track metal2 0.3 $s 43.35 $s 37.7

    # Place the helper nfet with its gate looped round to the SH pin
    set helper [device sky130_fd_pr__nfet_01v8 xtgn {w 4 l 0.15 nf 2 guard 0 topc 1 botc 1} 12.2 35.7]
    lassign [dict get $helper columns] left middle right
    via1 [cx $middle] 37.7
    via1 [cx $left] 36.2
    via1 [cx $right] 36.2
    track metal2 0.3 [cx $left] 36.2 [cx $right] 36.2
    track metal2 0.3 [cx $right] 36.2 [cx $right] 33.17
    via1 [cx $right] 33.17
    lassign [lindex [dict get $helper top] 0] tx1 ty1 tx2 ty2
    lassign [lindex [dict get $helper bottom] 0] bx1 by1 bx2 by2
    wire metal1 $tx1 $ty1 13.75 $ty2
    wire metal1 $bx1 $by1 13.75 $by2
    wire metal1 13.45 $by1 13.75 $ty2
    via1 13.6 36.4
    set sh [list metal2 13.1 35.9 14.1 36.9]

    # Tap the substrate beside it
    tap psubdiff 14.2 34.5 14.65 39.5
    return [list $sh $sh_b]
}

# Draw the control device, its resistor and the mid-rail links in the B half
proc leg_sh::draw_control {} {
    variable mirror
    set mirror 1

    # Place the control pfet in its own mid well
    set control [device sky130_fd_pr__pfet_01v8_lvt xctl \
        {w 8 l 0.35 nf 4 guard 0 topc 1 botc 0} 3.625 33.7]
    wire nwell 2.02 32.82 5.23 42.2
    wire metal1 2.0 33.0 12.5 33.34
    tap nsubdiff 2.2 33.0 5.0 33.34
    foreach x {2.6 3.6 4.6} { mcon $x 33.17 }
    set columns [dict get $control columns]
    for {set i 0} {$i < [llength $columns]} {incr i} {
        lassign [lindex $columns $i] cx1 cy1 cx2 cy2
        if {$i % 2 == 0} {
            wire metal1 $cx1 33.2 $cx2 $cy1
        } else {
            via1 [expr {($cx1 + $cx2) / 2.0}] 37.7
        }
    }
    track metal2 0.3 1.45 37.7 8.2 37.7
    via1 1.45 37.7

    # Place the trim resistor across it
    set trim [device sky130_fd_pr__res_high_po_5p73 xrc {w 5.73 l 2.975 guard 0} 8.865 38.86]
    via1 8.0 37.7
    lassign [lindex [dict get $trim top] 0] hx1 hy1 hx2 hy2
    wire metal1 $hx2 [expr {$hy1 + 0.4}] 12.5 [expr {$hy1 + 0.8}]
    wire metal1 12.2 33.0 12.5 [expr {$hy1 + 0.8}]

    # Run the gate to its resistor in the middle of the band
    set pads [dict get $control top]
    lassign [lindex $pads 0] px1 py1 px2 py2
    lassign [lindex $pads end] qx1 qy1 qx2 qy2
    wire metal1 $px1 $py1 $qx2 $py2
    set gate_y [expr {($py1 + $py2) / 2.0}]
    via1 3.625 $gate_y
    track metal2 0.3 3.625 $gate_y 20.0 $gate_y
    set mirror 0
    device sky130_fd_pr__res_high_po_0p35 xrgctl {w 0.35 l 54 guard 0} 20.0 3.26
    via1 20.0 2.95
    track metal2 0.2 20.0 2.95 20.0 [expr {$gate_y + 0.15}]
    via1 20.0 58.2
    track metal2 0.3 20.0 58.2 20.0 49.9
    via2 20.0 49.9
}

proc draw_leg_sh {} {
    set cell nh_outstage_leg_sh
    units microns
    file delete -force $cell.mag
    load $cell
    select top cell
    puts "$cell: drawing the A half"
    leg_sh::draw_half A
    puts "$cell: drawing the B half"
    leg_sh::draw_half B
    puts "$cell: drawing the switch and control device"
    lassign [leg_sh::draw_switch] sh sh_b
    leg_sh::draw_control
    set leg_sh::mirror 0

    # Draw the strips
    set shapes [dict create height $leg_sh::height]
    set strips {
        A 1.1 3.1  B 5.1 7.1  VSS 9.4 11.4
        RNGS4 12.0 12.8  RNGS3 13.4 14.2  RNGS2 14.8 15.6  RNGS1 16.2 17.0  RNGS0 17.6 18.4
        VCS 49.5 50.3  RNGS_B0 50.9 51.7  RNGS_B1 52.3 53.1  RNGS_B2 53.7 54.5
        RNGS_B3 55.1 55.9  RNGS_B4 56.5 57.3  VDD 57.9 59.9
    }
    foreach {name y1 y2} $strips {
        dict set shapes $name [leg_sh::port_shape $name metal3 0.0 $y1 $leg_sh::width $y2]
    }
    dict set shapes SH [leg_sh::port_shape SH {*}$sh]
    dict set shapes SH_B [leg_sh::port_shape SH_B {*}$sh_b]

    # Number the ports in the subcircuit's order
    set index 1
    foreach name {A B SH SH_B VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4
                  RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4 VDD VSS} {
        lassign [dict get $shapes $name] layer x1 y1 x2 y2
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        port make $index
        incr index
    }
    select clear
    save $cell
    puts "$cell: saved, height $leg_sh::height um"
    return $shapes
}
