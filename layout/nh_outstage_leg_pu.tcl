# Pull-up leg of the output stage

namespace eval leg_pu {
    variable width 40.0
    variable height 24.2

    # Strips, bottom to top
    variable strips {
        VCP     1.2  2.0
        RNGP_B0 4.2  5.0
        RNGP_B1 5.6  6.4
        RNGP_B2 7.0  7.8
        RNGP_B3 8.4  9.2
        VDD     11.6 13.6
        RNGP_B4 14.2 15.0
        VSS     15.6 17.6
        PAD     20.9 22.9
    }
    variable ports {PAD PU_B VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4 VDD VSS}
    variable pu_b_square {19.8 9.8 20.8 10.8}

    # Range switches: bit, finger width, centre x
    variable switches {
        4 9.71 23.0
        3 4.85 25.2
        2 2.43 27.4
        1 1.22 29.6
        0 0.61 31.8
    }
    variable switch_bottom 2.9

    # Resistor row
    variable resistor_bottom 13.8
    variable unit_pitch 0.83
}

proc leg_pu::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc leg_pu::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Paint a via with its metal pads, 0.06 um of metal around the cut area
proc leg_pu::via {via x1 y1 x2 y2} {
    set layers [dict get {mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3}} $via]
    foreach layer $layers {
        rect $layer [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $via $x1 $y1 $x2 $y2
}

proc leg_pu::device {device name x y args} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sky130::$device $name {*}$args
}

# Tie a tap of the given diffusion to met3 with mcon, via1 and via2 side by side
proc leg_pu::tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    set third [expr {($x2 - $x1) / 3.0}]
    set a [expr {$x1 + $third}]
    set b [expr {$x1 + 2 * $third}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$b - 0.05}] [expr {$y2 - 0.05}]
    rect metal2 [expr {$a + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$a - 0.12}] [expr {$y2 - 0.12}]
    rect via1 [expr {$a + 0.11}] [expr {$y1 + 0.11}] [expr {$b - 0.11}] [expr {$y2 - 0.11}]
    rect via2 [expr {$b + 0.11}] [expr {$y1 + 0.11}] [expr {$x2 - 0.11}] [expr {$y2 - 0.11}]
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

# Drop a via2 from a met2 column onto a strip
proc leg_pu::to_strip {name x} {
    set y [strip_centre $name]
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc leg_pu::draw_control {} {
    puts "nh_outstage_leg_pu: control device"

    # Place the control device
    set x0 1.5
    set y0 1.2
    device sky130_fd_pr__pfet_01v8_lvt xctl $x0 $y0 w 10 l 0.35 nf 24 guard 0
    set cx [expr {$x0 + 8.005}]
    set cy [expr {$y0 + 5.5}]

    # Join the sources to VDD
    for {set j 0} {$j <= 24} {incr j 2} {
        set x [expr {$cx - 7.68 + 0.64 * $j}]
        via via1 [expr {$x - 0.13}] 10.8 [expr {$x + 0.13}] 11.5
    }
    rect metal2 [expr {$cx - 7.68 - 0.19}] 10.74 [expr {$cx + 7.68 + 0.19}] 12.0
    for {set j 1} {$j <= 24} {incr j 4} {
        set x [expr {$cx - 7.68 + 0.64 * $j}]
        via via2 [expr {$x - 0.14}] 11.66 [expr {$x + 0.14}] 11.94
    }

    # Join the drains to the switch
    for {set j 1} {$j <= 24} {incr j 2} {
        set x [expr {$cx - 7.68 + 0.64 * $j}]
        via via1 [expr {$x - 0.13}] 4.06 [expr {$x + 0.13}] 4.94
    }

    # Join the gates, top and bottom, and take the bottom row to VCP
    set y [expr {$cy + 5.205}]
    rect metal1 [expr {$cx - 7.36 - 0.155}] $y [expr {$cx + 7.36 + 0.155}] [expr {$y + 0.23}]
    set y [expr {$cy - 5.435}]
    rect metal1 [expr {$cx - 7.36 - 0.155}] [expr {$y - 0.165}] [expr {$cx + 7.36 + 0.155}] [expr {$y + 0.23}]
    foreach i {2 8 14 20} {
        set x [expr {$cx - 7.36 + 0.64 * $i}]
        via via1 [expr {$x - 0.13}] [expr {$y - 0.095}] [expr {$x + 0.13}] [expr {$y + 0.165}]
        via via2 [expr {$x + 0.45}] 1.3 [expr {$x + 0.73}] 1.58
        rect metal2 [expr {$x - 0.19}] [expr {$y - 0.155}] [expr {$x + 0.79}] 1.64
    }

    return [expr {$cx - 7.68 + 0.64}]
}

proc leg_pu::draw_switch {ctl_left} {
    variable pu_b_square
    puts "nh_outstage_leg_pu: data switch"

    # Place the switch
    set x0 18.3
    set y0 1.3
    device sky130_fd_pr__pfet_01v8 xsw $x0 $y0 w 8 l 0.15 nf 6 guard 0
    set cx [expr {$x0 + 1.765}]
    set cy [expr {$y0 + 4.5}]

    # Sources to the control device, drains to the top node
    for {set j 0} {$j <= 6} {incr j} {
        set x [expr {$cx - 1.44 + 0.48 * $j}]
        if {$j % 2 == 0} {
            via via1 [expr {$x - 0.13}] 4.06 [expr {$x + 0.13}] 4.94
        } else {
            via via1 [expr {$x - 0.13}] 2.06 [expr {$x + 0.13}] 2.54
        }
    }
    rect metal2 [expr {$ctl_left - 0.19}] 4.0 [expr {$cx + 1.44 + 0.19}] 5.0

    # Join the gate contacts, top and bottom, down the left side
    set join 17.85
    set top [expr {$cy + 4.205}]
    set bottom [expr {$cy - 4.435}]
    rect metal1 $join $top [expr {$cx + 1.2 + 0.145}] [expr {$top + 0.395}]
    rect metal1 $join $bottom [expr {$cx + 0.72 + 0.145}] [expr {$bottom + 0.23}]
    rect metal1 $join $bottom [expr {$join + 0.3}] [expr {$top + 0.395}]

    # Bring the gate up to the PU_B square
    set x [expr {$cx + 0.24}]
    via via1 [expr {$x - 0.13}] [expr {$top + 0.06}] [expr {$x + 0.13}] [expr {$top + 0.32}]
    rect metal2 {*}$pu_b_square

    return [expr {$cx - 1.44 + 0.48 - 0.19}]
}

proc leg_pu::draw_range {top_left} {
    variable switches
    variable switch_bottom
    variable resistor_bottom
    variable unit_pitch
    puts "nh_outstage_leg_pu: range switches"
    set d0 $switch_bottom
    set r0 $resistor_bottom

    # Place each switch, source tab to the left, drain tab to the right
    foreach {bit w x} $switches {
        device sky130_fd_pr__pfet_01v8 xr$bit [expr {$x - 0.545}] [expr {$d0 - 0.5}] w $w l 0.15 nf 1 guard 0
        rect metal1 [expr {$x - 0.145}] [expr {$d0 - 0.52}] [expr {$x + 0.145}] [expr {$d0 - 0.205}]
        rect metal1 [expr {$x - 0.94}] [expr {$d0 - 0.03}] [expr {$x - 0.22}] [expr {$d0 + 0.38}]
        via via1 [expr {$x - 0.88}] [expr {$d0 + 0.06}] [expr {$x - 0.62}] [expr {$d0 + 0.32}]
        rect metal2 [expr {$x - 0.94}] 2.0 [expr {$x - 0.56}] [expr {$d0 + 0.38}]
        set t [expr {$d0 + $w}]
        rect metal1 [expr {$x + 0.22}] [expr {$t - 0.38}] [expr {$x + 0.94}] [expr {$t + 0.03}]
        via via1 [expr {$x + 0.62}] [expr {$t - 0.32}] [expr {$x + 0.88}] [expr {$t - 0.06}]

        # Gate up to its range strip
        via via1 [expr {$x - 0.13}] [expr {$t + 0.265}] [expr {$x + 0.13}] [expr {$t + 0.525}]
        set y [strip_centre RNGP_B$bit]
        rect metal2 [expr {$x - 0.15}] [expr {$t + 0.205}] [expr {$x + 0.15}] [expr {$y + 0.2}]
        to_strip RNGP_B$bit $x

        # Drain up to its branch
        set d [expr {$x + 0.75}]
        if {$bit >= 2} {
            set y2 [expr {$r0 + 0.62}]
        } else {
            set y2 [expr {$r0 + 7.62}]
        }
        rect metal2 [expr {$d - 0.15}] [expr {$t - 0.38}] [expr {$d + 0.15}] $y2
    }

    # Top node along the bottom
    set last [lindex $switches end]
    rect metal2 $top_left 2.0 [expr {$last - 0.56}] 2.6
}

proc leg_pu::draw_taps {} {
    puts "nh_outstage_leg_pu: taps"

    # N-well over every pfet, tied to VDD above the control device and right of the switches
    rect nwell 1.2 1.0 38.0 13.3
    tap nsubdiff nsubdiffcont 1.7 12.45 21.6 13.05
    tap nsubdiff nsubdiffcont 34.0 12.45 37.6 13.05

    # Substrate tie to VSS
    tap psubdiff psubdiffcont 2.0 16.0 14.0 17.2
}

proc leg_pu::unit {name x} {
    variable resistor_bottom
    device sky130_fd_pr__res_high_po_0p35 $name [expr {$x - 0.175}] $resistor_bottom l 5.02 guard 0
}

# Via1 onto a resistor head, widening its met1
proc leg_pu::head_via {x y} {
    via via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.26}]
}

proc leg_pu::draw_resistors {} {
    variable resistor_bottom
    variable unit_pitch
    puts "nh_outstage_leg_pu: poly network"
    set r0 $resistor_bottom
    set p $unit_pitch

    # Fixed path, top aligned with the units
    set fx 18.4
    set fy [expr {$r0 + 0.52}]
    device sky130_fd_pr__res_high_po_2p85 xrf $fx $fy l 4.5 guard 0
    set fc [expr {$fx + 1.425}]

    # Branch units, each PAD end at the top
    set centres [dict create]
    set x 22.09
    foreach name {xu4_0 xu4_1 xu4_2 xu4_3} {
        unit $name $x
        dict set centres $name $x
        set x [expr {$x + $p}]
    }
    set x 25.95
    foreach name {xu3_0 xu3_1} {
        unit $name $x
        dict set centres $name $x
        set x [expr {$x + $p}]
    }
    unit xu2_0 28.15
    dict set centres xu2_0 28.15
    set x 30.35
    foreach name {xu1_0 xu1_1} {
        unit $name $x
        dict set centres $name $x
        set x [expr {$x + $p}]
    }
    set x 32.55
    foreach name {xu0_0 xu0_1 xu0_2 xu0_3} {
        unit $name $x
        dict set centres $name $x
        set x [expr {$x + $p}]
    }

    # Bottom bars and jumpers
    foreach {a b} {xu4_0 xu4_3 xu3_0 xu3_1 xu1_0 xu1_1 xu0_0 xu0_1 xu0_2 xu0_3} {
        rect metal1 [expr {[dict get $centres $a] - 0.125}] [expr {$r0 + 0.03}] \
            [expr {[dict get $centres $b] + 0.125}] [expr {$r0 + 0.33}]
    }

    # Top jumper of bit 0
    rect metal1 [expr {[dict get $centres xu0_1] - 0.125}] [expr {$r0 + 8.85}] \
        [expr {[dict get $centres xu0_2] + 0.125}] [expr {$r0 + 9.15}]

    # Branch drains onto their heads
    foreach name {xu4_2 xu3_0 xu2_0} {
        head_via [dict get $centres $name] [expr {$r0 + 0.3}]
    }
    foreach name {xu1_0 xu0_0} {
        head_via [dict get $centres $name] [expr {$r0 + 7.3}]
    }

    # PAD heads up to the strip
    set pad_y1 [expr {$r0 + 7.2}]
    set pad_y2 [expr {$r0 + 8.9}]
    foreach name {xu4_0 xu4_1 xu4_2 xu4_3 xu3_0 xu3_1 xu2_0 xu1_1 xu0_3} {
        set x [dict get $centres $name]
        rect metal1 [expr {$x - 0.19}] [expr {$r0 + 7.1}] [expr {$x + 0.19}] [expr {$r0 + 9.1}]
        rect metal2 [expr {$x - 0.19}] [expr {$r0 + 7.1}] [expr {$x + 0.19}] [expr {$r0 + 9.1}]
        rect via1 [expr {$x - 0.13}] [expr {$r0 + 7.2}] [expr {$x + 0.13}] [expr {$r0 + 7.9}]
        rect via2 [expr {$x - 0.14}] [expr {$r0 + 8.2}] [expr {$x + 0.14}] [expr {$r0 + 8.96}]
    }
    rect metal2 [expr {$fc - 1.3}] [expr {$r0 + 7.1}] [expr {$fc + 1.3}] [expr {$r0 + 9.1}]
    rect via1 [expr {$fc - 1.2}] [expr {$r0 + 7.2}] [expr {$fc + 1.2}] [expr {$r0 + 7.9}]
    rect via2 [expr {$fc - 1.2}] [expr {$r0 + 8.2}] [expr {$fc + 1.2}] [expr {$r0 + 8.96}]

    # Top node up the left of the switches and into the fixed path
    set x 22.25
    set y [expr {$fy + 1.0}]
    rect metal2 [expr {$x - 0.19}] 2.0 [expr {$x + 0.19}] [expr {$y + 0.4}]
    rect metal2 [expr {$fc + 0.5}] $y [expr {$x + 0.19}] [expr {$y + 0.4}]
    via via1 [expr {$fc + 0.6}] [expr {$y + 0.07}] [expr {$fc + 1.2}] [expr {$y + 0.33}]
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
        box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
        label $net c [dict get {met2 metal2 met3 metal3} $layer]
        port make
        port use [expr {$net in {VDD VSS} ? ($net eq "VDD" ? "power" : "ground") : "signal"}]
    }
    return $shapes
}

proc draw_leg_pu {} {
    puts "nh_outstage_leg_pu: drawing"
    file delete -force nh_outstage_leg_pu.mag
    load nh_outstage_leg_pu

    leg_pu::draw_taps
    set ctl_left [leg_pu::draw_control]
    set top_left [leg_pu::draw_switch $ctl_left]
    leg_pu::draw_range $top_left
    leg_pu::draw_resistors
    leg_pu::draw_strips
    set shapes [leg_pu::label_ports]

    select clear
    save nh_outstage_leg_pu
    puts "nh_outstage_leg_pu: saved, height [dict get $shapes height]"
    return $shapes
}
