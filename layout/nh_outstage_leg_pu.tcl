# Pull-up leg of the output stage

namespace eval leg_pu {
    variable width 40.0
    variable height 19.4

    # Strips, bottom to top
    variable strips {
        VCP     1.2  2.0
        RNGP_B0 2.6  3.4
        RNGP_B1 4.0  4.8
        RNGP_B2 5.4  6.2
        RNGP_B3 6.8  7.6
        VDD     8.2  10.2
        RNGP_B4 10.8 11.6
        VSS     12.2 14.2
        PAD     16.2 18.2
    }
    variable ports {PAD PU_B VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS}
    variable pu_b_square {19.8 14.7 20.8 15.7}

    # Top node bar along the bottom
    variable top_bar {1.05 1.45}

    # Range switches: bit, finger width, centre x, landing x on the branch
    variable switches {
        4 9.71 23.0 23.75
        3 4.85 26.0 27.92
        2 2.43 28.2 29.58
        1 1.22 30.4 31.24
        0 0.61 32.6 32.07
    }
    variable switch_bottom 2.0
    variable jog {7.9 8.2}

    # Poly units: name, centre x, the net on each head
    variable resistor_bottom 9.0
    variable units {
        xu4_0 24.6  br4   PAD
        xu4_1 25.43 br4   PAD
        xu4_2 26.26 br4   PAD
        xu4_3 27.09 br4   PAD
        xu3_0 27.92 br3   PAD
        xu3_1 28.75 br3   PAD
        xu2_0 29.58 br2   PAD
        xu1_1 30.41 br1_1 PAD
        xu1_0 31.24 br1_1 br1
        xu0_0 32.07 br0_1 br0
        xu0_1 32.9  br0_1 br0_2
        xu0_2 33.73 br0_3 br0_2
        xu0_3 34.56 br0_3 PAD
    }
    variable fixed_x 35.335
}

proc leg_pu::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc leg_pu::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Paint a via with 0.06 um of metal around it on both sides
proc leg_pu::via {via x1 y1 x2 y2} {
    set layers [dict get {mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3}} $via]
    foreach layer $layers {
        rect $layer [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $via $x1 $y1 $x2 $y2
}

proc leg_pu::device {device name x y args} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sky130::$device $name {*}$args
}

# Tap up to met2, or to met3 when it lies under its strip
proc leg_pu::tap {diffusion contact x1 y1 x2 y2 {to_met3 0}} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect metal2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect via1 [expr {$x1 + 0.11}] [expr {$y1 + 0.11}] [expr {$x2 - 0.11}] [expr {$y2 - 0.11}]
    if {$to_met3} {
        rect via2 [expr {$x1 + 0.11}] [expr {$y1 + 0.11}] [expr {$x2 - 0.11}] [expr {$y2 - 0.11}]
    }
}

proc leg_pu::strip_centre {name} {
    variable strips
    foreach {net y1 y2} $strips {
        if {$net eq $name} {
            return [expr {($y1 + $y2) / 2.0}]
        }
    }
    error "no strip $name"
}

proc leg_pu::to_strip {name x} {
    set y [strip_centre $name]
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc leg_pu::draw_wells {} {
    puts "nh_outstage_leg_pu: wells and taps"

    # N-well under the control device, switch and range switches, covering the
    # bit 4 switch's own well, which would otherwise leave a notch
    rect nwell 1.2 1.0 22.3 13.3
    rect nwell 22.0 1.0 23.9 12.3
    rect nwell 22.0 1.0 37.2 7.4

    # Tie the well above the control device and right of the range switches
    tap nsubdiff nsubdiffcont 1.7 12.45 17.3 13.05
    tap nsubdiff nsubdiffcont 34.4 2.0 37.0 2.6
    rect metal2 35.6 2.0 36.0 8.84
    via via2 35.66 8.5 35.94 8.78

    # Tie the substrate under VSS
    tap psubdiff psubdiffcont 2.0 13.45 14.0 14.05 1
}

proc leg_pu::draw_control {} {
    puts "nh_outstage_leg_pu: control device"

    # Place the control device
    set x0 1.5
    set y0 1.2
    device sky130_fd_pr__pfet_01v8_lvt xctl $x0 $y0 w 10 l 0.35 nf 24 guard 0
    set cx [expr {$x0 + 8.005}]
    set cy [expr {$y0 + 5.5}]
    set first [expr {$cx - 7.68}]
    set last [expr {$cx + 7.68}]

    # Join the sources under VDD
    for {set j 0} {$j <= 24} {incr j 2} {
        set x [expr {$first + 0.64 * $j}]
        via via1 [expr {$x - 0.13}] 8.5 [expr {$x + 0.13}] 9.9
    }
    rect metal2 [expr {$first - 0.19}] 8.44 [expr {$last + 0.19}] 12.95
    for {set j 1} {$j <= 24} {incr j 4} {
        set x [expr {$first + 0.64 * $j}]
        via via2 [expr {$x - 0.14}] 8.9 [expr {$x + 0.14}] 9.5
    }

    # Join the drains toward the switch
    for {set j 1} {$j <= 24} {incr j 2} {
        set x [expr {$first + 0.64 * $j}]
        via via1 [expr {$x - 0.13}] 3.06 [expr {$x + 0.13}] 3.94
    }

    # Join the gates, top and bottom, and take the bottom row to VCP
    set y [expr {$cy + 5.205}]
    rect metal1 [expr {$cx - 7.515}] $y [expr {$cx + 7.515}] [expr {$y + 0.23}]
    set y [expr {$cy - 5.435}]
    rect metal1 [expr {$cx - 7.515}] [expr {$y - 0.165}] [expr {$cx + 7.515}] [expr {$y + 0.23}]
    foreach i {2 8 14 20} {
        set x [expr {$cx - 7.36 + 0.64 * $i}]
        via via1 [expr {$x - 0.13}] [expr {$y - 0.095}] [expr {$x + 0.13}] [expr {$y + 0.165}]
        via via2 [expr {$x + 0.45}] 1.3 [expr {$x + 0.73}] 1.58
        rect metal2 [expr {$x - 0.19}] [expr {$y - 0.155}] [expr {$x + 0.79}] 1.64
    }

    return [expr {$first + 0.64}]
}

proc leg_pu::draw_switch {ctl_drain} {
    variable pu_b_square
    variable top_bar
    puts "nh_outstage_leg_pu: data switch"

    # Place the switch
    set x0 18.3
    set y0 1.3
    device sky130_fd_pr__pfet_01v8 xsw $x0 $y0 w 8 l 0.15 nf 6 guard 0
    set cx [expr {$x0 + 1.765}]
    set cy [expr {$y0 + 4.5}]

    # Sources to the control device, drains down to the top node
    for {set j 0} {$j <= 6} {incr j} {
        set x [expr {$cx - 1.44 + 0.48 * $j}]
        if {$j % 2 == 0} {
            via via1 [expr {$x - 0.13}] 3.06 [expr {$x + 0.13}] 3.94
        } else {
            via via1 [expr {$x - 0.13}] 2.0 [expr {$x + 0.13}] 2.4
            rect metal2 [expr {$x - 0.19}] [lindex $top_bar 0] [expr {$x + 0.19}] 2.46
        }
    }
    rect metal2 [expr {$ctl_drain - 0.19}] 3.0 [expr {$cx + 1.44 + 0.19}] 4.0

    # Join the gate contacts, top and bottom, down the left side
    set join 17.85
    set top [expr {$cy + 4.205}]
    set bottom [expr {$cy - 4.435}]
    rect metal1 $join $top [expr {$cx + 1.345}] [expr {$top + 0.395}]
    rect metal1 $join $bottom [expr {$cx + 0.865}] [expr {$bottom + 0.23}]
    rect metal1 $join $bottom [expr {$join + 0.3}] [expr {$top + 0.395}]

    # Bring the gate up to the PU_B square
    set x [expr {$cx + 0.24}]
    via via1 [expr {$x - 0.13}] [expr {$top + 0.06}] [expr {$x + 0.13}] [expr {$top + 0.32}]
    rect metal2 [expr {$x - 0.19}] $top [expr {$x + 0.19}] [lindex $pu_b_square 1]
    rect metal2 {*}$pu_b_square

    return [expr {$cx - 0.96 - 0.19}]
}

proc leg_pu::draw_range {top_left} {
    variable switches
    variable switch_bottom
    variable resistor_bottom
    variable jog
    variable top_bar
    puts "nh_outstage_leg_pu: range switches"
    set d0 $switch_bottom
    set r0 $resistor_bottom
    lassign $jog jog1 jog2

    foreach {bit w x land} $switches {
        set t [expr {$d0 + $w}]

        # Place the switch and give its unused bottom gate contact some area
        device sky130_fd_pr__pfet_01v8 xr$bit [expr {$x - 0.545}] [expr {$d0 - 0.5}] w $w l 0.15 nf 1 guard 0
        rect metal1 [expr {$x - 0.145}] [expr {$d0 - 0.52}] [expr {$x + 0.145}] [expr {$d0 - 0.205}]

        # Source tab down to the top node
        rect metal1 [expr {$x - 0.94}] [expr {$d0 - 0.03}] [expr {$x - 0.22}] [expr {$d0 + 0.38}]
        via via1 [expr {$x - 0.88}] [expr {$d0 + 0.06}] [expr {$x - 0.62}] [expr {$d0 + 0.32}]
        rect metal2 [expr {$x - 0.94}] [lindex $top_bar 0] [expr {$x - 0.56}] [expr {$d0 + 0.38}]

        # Gate to its range strip
        via via1 [expr {$x - 0.13}] [expr {$t + 0.265}] [expr {$x + 0.13}] [expr {$t + 0.525}]
        set y [strip_centre RNGP_B$bit]
        rect metal2 [expr {$x - 0.2}] [expr {min($t + 0.205, $y - 0.2)}] \
            [expr {$x + 0.2}] [expr {max($t + 0.585, $y + 0.2)}]
        to_strip RNGP_B$bit $x

        # Drain tab and its run to the branch
        set d [expr {$x + 0.75}]
        rect metal1 [expr {$x + 0.22}] [expr {$t - 0.38}] [expr {$x + 0.94}] [expr {$t + 0.03}]
        via via1 [expr {$x + 0.62}] [expr {$t - 0.32}] [expr {$x + 0.88}] [expr {$t - 0.06}]
        if {$bit == 4} {
            rect metal2 [expr {$d - 0.15}] [expr {$r0 + 0.1}] [expr {$d + 0.15}] $t
            continue
        }
        rect metal2 [expr {$d - 0.15}] [expr {$t - 0.38}] [expr {$d + 0.15}] $jog2
        rect metal2 [expr {min($d, $land) - 0.15}] $jog1 [expr {max($d, $land) + 0.15}] $jog2
        if {$bit >= 2} {
            set y2 [expr {$r0 + 0.42}]
        } else {
            set y2 [expr {$r0 + 7.62}]
        }
        rect metal2 [expr {$land - 0.15}] $jog1 [expr {$land + 0.15}] $y2
    }

    # Top node bar
    lassign $top_bar y1 y2
    rect metal2 $top_left $y1 37.8 $y2
}

# Via1 onto a resistor head, widening its met1
proc leg_pu::head_via {x y} {
    via via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.26}]
}

proc leg_pu::draw_resistors {} {
    variable resistor_bottom
    variable units
    variable fixed_x
    variable top_bar
    variable switches
    puts "nh_outstage_leg_pu: poly network"
    set r0 $resistor_bottom

    # Place the units with the switch end at the bottom
    foreach {name x bottom top} $units {
        device sky130_fd_pr__res_high_po_0p35 $name [expr {$x - 0.175}] $r0 l 5.02 guard 0
    }

    # Fixed path, its top head level with the units
    set fy [expr {$r0 + 0.52}]
    device sky130_fd_pr__res_high_po_2p85 xrf $fixed_x $fy l 4.5 guard 0
    set fc [expr {$fixed_x + 1.425}]

    # Find the span of each head net, the bit 4 bar reaching out to its switch
    set land [dict create]
    foreach {bit w x landing} $switches {
        dict set land $bit $landing
    }
    set span [dict create br4 [list [dict get $land 4] [dict get $land 4]]]
    foreach {name x bottom top} $units {
        foreach {net end} [list $bottom bottom $top top] {
            if {$net eq "PAD"} continue
            set x1 $x
            set x2 $x
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] x1 x2
            }
            dict set span $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}] $end]
        }
    }

    # Join the heads of each net
    dict for {net extent} $span {
        lassign $extent x1 x2 end
        if {$x1 == $x2} continue
        if {$end eq "bottom"} {
            rect metal1 [expr {$x1 - 0.125}] [expr {$r0 + 0.03}] [expr {$x2 + 0.125}] [expr {$r0 + 0.43}]
        } else {
            rect metal1 [expr {$x1 - 0.125}] [expr {$r0 + 8.75}] [expr {$x2 + 0.125}] [expr {$r0 + 9.15}]
        }
    }

    # Land the range switches' drains, bits 0 and 1 on their top heads
    dict for {bit x} $land {
        head_via $x [expr {$r0 + ($bit >= 2 ? 0.1 : 7.3)}]
    }

    # Take every PAD head up to the strip
    foreach {name x bottom top} $units {
        if {$top ne "PAD"} continue
        rect metal1 [expr {$x - 0.19}] [expr {$r0 + 7.1}] [expr {$x + 0.19}] [expr {$r0 + 9.1}]
        rect metal2 [expr {$x - 0.19}] [expr {$r0 + 7.1}] [expr {$x + 0.19}] [expr {$r0 + 9.1}]
        rect via1 [expr {$x - 0.13}] [expr {$r0 + 7.2}] [expr {$x + 0.13}] [expr {$r0 + 7.9}]
        rect via2 [expr {$x - 0.14}] [expr {$r0 + 8.2}] [expr {$x + 0.14}] [expr {$r0 + 8.96}]
    }
    rect metal2 [expr {$fc - 1.3}] [expr {$r0 + 7.1}] [expr {$fc + 1.3}] [expr {$r0 + 9.1}]
    rect via1 [expr {$fc - 1.2}] [expr {$r0 + 7.2}] [expr {$fc + 1.2}] [expr {$r0 + 7.9}]
    rect via2 [expr {$fc - 1.2}] [expr {$r0 + 8.2}] [expr {$fc + 1.2}] [expr {$r0 + 8.96}]

    # Bring the top node up into the fixed path
    rect metal2 37.4 [lindex $top_bar 0] 37.8 [expr {$fy + 0.9}]
    via via1 37.47 [expr {$fy + 0.38}] 37.73 [expr {$fy + 0.64}]
}

proc leg_pu::draw_strips {} {
    variable width
    variable strips
    foreach {net y1 y2} $strips {
        rect metal3 0 $y1 $width $y2
    }
}

proc leg_pu::label_ports {} {
    variable width
    variable strips
    variable ports
    variable pu_b_square
    variable height
    set shapes [dict create height $height]
    foreach {net y1 y2} $strips {
        dict set shapes $net [list met3 0 $y1 $width $y2]
    }
    dict set shapes PU_B [list met2 {*}$pu_b_square]

    # Label in the subcircuit's order
    foreach net $ports {
        lassign [dict get $shapes $net] layer x1 y1 x2 y2
        box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
        label $net c [dict get {met2 metal2 met3 metal3} $layer]
        port make
    }
    return $shapes
}

proc draw_leg_pu {} {
    puts "nh_outstage_leg_pu: drawing"
    file delete -force nh_outstage_leg_pu.mag
    load nh_outstage_leg_pu

    # Clear an earlier drawing in this session
    box values -100um -100um 100um 100um
    select area
    delete
    select clear

    leg_pu::draw_wells
    set ctl_drain [leg_pu::draw_control]
    set top_left [leg_pu::draw_switch $ctl_drain]
    leg_pu::draw_range $top_left
    leg_pu::draw_resistors
    leg_pu::draw_strips
    set shapes [leg_pu::label_ports]

    select clear
    save nh_outstage_leg_pu
    puts "nh_outstage_leg_pu: saved, height [dict get $shapes height]"
    return $shapes
}
