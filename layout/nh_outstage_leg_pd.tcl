# Pull-down leg of the output stage

proc draw_leg_pd {} {
    set cell nh_outstage_leg_pd
    set width 40.0
    set height 17.4

    # Paint a box in microns on the 5 nm grid
    set rect {{layer x1 y1 x2 y2} {
        set coords {}
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend coords [format %.3fum [expr {round($value * 200.0) / 200.0}]]
        }
        box values {*}$coords
        paint $layer
    }}

    # Stack via1 on a box, with metal1 and metal2 around it
    set via1 {{x1 y1 x2 y2} {
        upvar 1 rect rect
        apply $rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
        apply $rect metal2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
        apply $rect via1 $x1 $y1 $x2 $y2
    }}

    # Stack via2 on a box, with metal2 and metal3 around it
    set via2 {{x1 y1 x2 y2} {
        upvar 1 rect rect
        apply $rect metal2 [expr {$x1 - 0.045}] [expr {$y1 - 0.045}] [expr {$x2 + 0.045}] [expr {$y2 + 0.045}]
        apply $rect metal3 [expr {$x1 - 0.025}] [expr {$y1 - 0.025}] [expr {$x2 + 0.025}] [expr {$y2 + 0.025}]
        apply $rect via2 $x1 $y1 $x2 $y2
    }}

    # Place a generated device with its origin at x y
    set device {{name type x y args} {
        box values 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
        select cell $name
        set def [instance list celldef $name]
        delete
        box values 0um 0um 0um 0um
        getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        identify $name
        select clear
    }}

    # Start an empty cell
    # Delete a stale .mag first, because load would read it back.
    puts "$cell: drawing"
    file delete -force $cell.mag
    load $cell
    select clear
    set saved_snap [snap]
    snap internal

    # Draw the strips, bottom to top
    # The gap under PAD holds the PD pin and keeps the PAD strip 1.8 um from VDD.
    puts "$cell: strips"
    set strips {
        VSS   0.3  2.3
        RNGN0 2.9  3.7
        RNGN1 4.3  5.1
        RNGN2 5.7  6.5
        RNGN3 7.1  7.9
        RNGN4 8.5  9.3
        VCN   9.9  10.7
        VDD   11.3 13.3
        PAD   15.1 17.1
    }
    foreach {net y1 y2} $strips {
        apply $rect metal3 0.0 $y1 $width $y2
        dict set band $net [list $y1 $y2]
    }

    # Place the devices
    # Offsets further down are the generators' own terminal positions around each device origin.
    puts "$cell: devices"
    set control_x 8.0
    set control_y 7.28
    set switch_x 11.5
    set switch_y 6.0
    set shunt_x 4.2
    set shunt_y 6.2
    set unit_y 12.025
    set unit_drop 1.8
    set fixed_x 31.0
    set fixed_y 11.8
    apply $device xrc res_high_po_5p73 $shunt_x $shunt_y w 5.73 l 2.8 guard 0
    apply $device xctl nfet_01v8 $control_x $control_y w 6 l 0.15 nf 1 guard 0 botc 0
    apply $device xsw nfet_01v8 $switch_x $switch_y w 4 l 0.15 nf 8 guard 0
    apply $device xrf res_high_po_2p85 $fixed_x $fixed_y w 2.85 l 4.64 guard 0

    # Place the range switches (name, width, fingers, x, y)
    # Each drain lines up under the units of its branch.
    set switches {
        xr0 0.42  1 15.78 3.6
        xr1 0.85  1 19.38 3.9
        xr2 1.69  1 21.78 4.3
        xr3 3.39  1 23.8  5.15
        xr4 3.385 2 27.0  5.2
    }
    foreach {name w nf x y} $switches {
        if {$nf == 1} {
            apply $device $name nfet_01v8 $x $y w $w l 0.15 nf 1 guard 0 botc 0
        } else {
            apply $device $name nfet_01v8 $x $y w $w l 0.15 nf $nf guard 0
        }
    }

    # Place the range units (name, x, tier, bottom net, top net)
    # The units whose top heads are not on PAD sit one tier lower, out from under the PAD strip.
    set units {
        xu0_0 16.0  1 br0_1 br0
        xu0_1 16.83 1 br0_1 br0_2
        xu0_2 17.66 1 br0_3 br0_2
        xu0_3 18.49 0 br0_3 PAD
        xu1_0 19.6  1 br1_1 br1
        xu1_1 20.43 0 br1_1 PAD
        xu2_0 22.0  0 br2   PAD
        xu3_0 23.6  0 br3   PAD
        xu3_1 24.43 0 br3   PAD
        xu4_0 26.0  0 br4   PAD
        xu4_1 26.83 0 br4   PAD
        xu4_2 27.66 0 br4   PAD
        xu4_3 28.49 0 br4   PAD
    }
    foreach {name x tier bottom top} $units {
        set y [expr {$unit_y - $tier * $unit_drop}]
        dict set unit_at $name $y
        apply $device $name res_high_po_0p35 $x $y w 0.35 l 4.185 guard 0
    }

    # Tap the substrate under the VSS strip
    puts "$cell: wiring"
    apply $rect psubdiff 1.2 1.13 32.5 1.55
    apply $rect locali 1.245 1.255 32.455 1.425
    apply $rect psubdiffcont 1.325 1.255 32.375 1.425
    apply $rect mcon 1.325 1.255 32.375 1.425
    apply $rect metal1 1.2 1.13 32.5 2.2
    foreach {x1 x2} {1.5 6.5 8.5 13.5 15.5 31.5} {
        apply $via1 $x1 1.23 $x2 1.55
        apply $via2 $x1 1.7 $x2 2.05
        apply $rect metal2 [expr {$x1 - 0.045}] 1.2 [expr {$x2 + 0.045}] 2.095
    }

    # Tie the shunt resistor and control device to VSS and VCN
    set head_bottom [expr {$shunt_y - 3.42}]
    apply $rect metal1 [expr {$shunt_x - 2.7}] 2.2 [expr {$shunt_x + 2.7}] [expr {$head_bottom + 0.1}]
    apply $rect metal1 [expr {$control_x - 0.335}] 2.2 [expr {$control_x - 0.105}] [expr {$control_y - 3.1}]
    set pad_low [expr {$control_y + 3.005}]
    apply $via1 [expr {$control_x - 0.13}] [expr {$pad_low + 0.03}] [expr {$control_x + 0.13}] [expr {$pad_low + 0.29}]
    apply $via2 [expr {$control_x - 0.14}] [expr {$pad_low + 0.02}] [expr {$control_x + 0.14}] [expr {$pad_low + 0.3}]

    # Join net ctl on metal2
    apply $rect metal2 [expr {$shunt_x - 2.7}] 7.25 [expr {$switch_x + 2.08}] 8.0
    apply $via1 [expr {$shunt_x - 2.6}] 7.64 [expr {$shunt_x + 2.6}] 7.94
    apply $via1 [expr {$control_x + 0.09}] 7.45 [expr {$control_x + 0.35}] 7.71
    for {set i 0} {$i <= 8} {incr i 2} {
        set x [expr {$switch_x - 1.92 + 0.48 * $i}]
        apply $via1 [expr {$x - 0.13}] 7.4 [expr {$x + 0.13}] 7.66
    }

    # Loop the switch gates round the right side and up to the PD pin
    set top_pad [expr {$switch_y + 2.16}]
    set bottom_pad [expr {$switch_y - 2.39}]
    set loop_x [expr {$switch_x + 2.3}]
    apply $rect metal1 [expr {$switch_x - 1.345}] $top_pad [expr {$loop_x + 0.25}] [expr {$top_pad + 0.23}]
    apply $rect metal1 [expr {$switch_x - 1.825}] $bottom_pad [expr {$loop_x + 0.25}] [expr {$bottom_pad + 0.23}]
    apply $rect metal1 $loop_x $bottom_pad [expr {$loop_x + 0.25}] [expr {$top_pad + 0.23}]
    set pin_x [expr {$loop_x + 0.125}]
    apply $via1 [expr {$pin_x - 0.13}] [expr {$switch_y - 0.13}] [expr {$pin_x + 0.13}] [expr {$switch_y + 0.13}]
    apply $rect metal2 [expr {$pin_x - 0.16}] [expr {$switch_y - 0.16}] [expr {$pin_x + 0.16}] 14.7
    set pd_pin [list met2 [expr {$pin_x - 0.5}] 13.7 [expr {$pin_x + 0.5}] 14.7]
    apply $rect metal2 {*}[lrange $pd_pin 1 end]

    # Run net top from the switch drains to the range switches and the fixed resistor
    for {set i 1} {$i <= 7} {incr i 2} {
        set x [expr {$switch_x - 1.92 + 0.48 * $i}]
        apply $via1 [expr {$x - 0.13}] 4.3 [expr {$x + 0.13}] 4.56
    }
    apply $rect metal2 [expr {$switch_x - 1.6}] 4.15 14.7 4.75
    apply $rect metal2 14.3 2.59 14.7 4.75
    apply $via1 14.37 2.62 14.63 2.88
    apply $rect metal1 14.2 2.55 [expr {$fixed_x + 1.0}] 2.95
    apply $rect metal1 [expr {$fixed_x - 1.0}] 2.55 [expr {$fixed_x + 1.0}] [expr {$fixed_y - 4.2}]

    # Wire the range switch sources, drains and gates
    foreach {name w nf x y} $switches {
        set k [string index $name end]
        set band_low [lindex [dict get $band RNGN$k] 0]
        if {$nf == 1} {
            set strip_low [expr {$y - $w / 2.0 - 0.155}]
            set pad_low [expr {$y + $w / 2.0 + 0.005}]
            apply $rect metal1 [expr {$x - 0.335}] 2.9 [expr {$x - 0.105}] [expr {$strip_low + 0.1}]
            apply $via1 [expr {$x + 0.09}] [expr {$strip_low + 0.08}] [expr {$x + 0.35}] [expr {$strip_low + 0.34}]
            set drain_x [expr {$x + 0.22}]
            set drain_low [expr {$strip_low + 0.05}]
            apply $rect metal1 [expr {$x - 0.86}] $pad_low [expr {$x + 0.145}] [expr {$pad_low + 0.23}]
            set gate_x [expr {$x - 0.7}]
            set gate_y [expr {$pad_low + 0.16}]
        } else {
            # Join the two gates in a loop on the left, because their contacts sit at opposite ends.
            set loop_low [expr {$y - 2.085}]
            set loop_high [expr {$y + 2.085}]
            apply $rect metal1 [expr {$x - 1.15}] [expr {$loop_high - 0.23}] [expr {$x + 0.385}] $loop_high
            apply $rect metal1 [expr {$x - 1.15}] $loop_low [expr {$x - 0.095}] [expr {$loop_low + 0.23}]
            apply $rect metal1 [expr {$x - 1.15}] $loop_low [expr {$x - 0.9}] $loop_high
            apply $rect metal1 [expr {$x + 0.365}] 2.9 [expr {$x + 0.595}] [expr {$y - 1.6}]
            apply $via1 [expr {$x - 0.61}] [expr {$y - 0.3}] [expr {$x - 0.35}] [expr {$y - 0.04}]
            apply $rect metal2 [expr {$x - 0.61}] 2.59 [expr {$x - 0.35}] [expr {$y - 0.04}]
            apply $via1 [expr {$x - 0.61}] 2.62 [expr {$x - 0.35}] 2.88
            apply $via1 [expr {$x - 0.13}] [expr {$y + 0.3}] [expr {$x + 0.13}] [expr {$y + 0.56}]
            set drain_x $x
            set drain_low [expr {$y + 0.27}]
            set gate_x [expr {$x - 1.025}]
            set gate_y [expr {$y + 1.5}]
        }

        # Take the gate up or down to its strip
        apply $via1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.13}] [expr {$gate_x + 0.13}] [expr {$gate_y + 0.13}]
        set via_low [expr {$band_low + 0.2}]
        apply $via2 [expr {$gate_x - 0.14}] $via_low [expr {$gate_x + 0.14}] [expr {$via_low + 0.28}]
        set low [expr {min($gate_y - 0.16, $via_low - 0.045)}]
        set high [expr {max($gate_y + 0.16, $via_low + 0.325)}]
        apply $rect metal2 [expr {$gate_x - 0.16}] $low [expr {$gate_x + 0.16}] $high

        # Take the drain up to its units
        if {$k < 2} {
            set drain_high [expr {[dict get $unit_at xu${k}_0] + 2.1}]
        } else {
            set drain_high [expr {$unit_y - 4.115}]
        }
        apply $rect metal2 [expr {$drain_x - 0.13}] $drain_low [expr {$drain_x + 0.13}] [expr {$drain_high + 0.29}]
        apply $via1 [expr {$drain_x - 0.13}] $drain_high [expr {$drain_x + 0.13}] [expr {$drain_high + 0.26}]
    }

    # Link the units on metal1 and stack vias up to PAD
    set pad_via_low [expr {[lindex [dict get $band PAD] 0] + 0.1}]
    set pad_via_high [expr {$unit_y + 4.145 - 0.1}]
    set previous {}
    foreach {name x tier bottom top} $units {
        set y [dict get $unit_at $name]
        if {$previous ne {}} {
            lassign $previous last_x last_y last_bottom last_top
            set low [expr {max($y, $last_y) - 4.145}]
            set high [expr {min($y, $last_y) - 2.04}]
            if {$last_bottom eq $bottom} {
                apply $rect metal1 [expr {$last_x - 0.125}] $low [expr {$x + 0.125}] [expr {min($high, $low + 0.32)}]
            }
            if {$last_top eq $top && $top ne "PAD"} {
                apply $rect metal1 [expr {$last_x - 0.125}] [expr {$y + 3.825}] [expr {$x + 0.125}] [expr {$y + 4.145}]
            }
        }
        if {$top eq "PAD"} {
            apply $via1 [expr {$x - 0.13}] $pad_via_low [expr {$x + 0.13}] $pad_via_high
            apply $via2 [expr {$x - 0.14}] $pad_via_low [expr {$x + 0.14}] $pad_via_high
        }
        set previous [list $x $y $bottom $top]
    }
    apply $via1 [expr {$fixed_x - 1.3}] $pad_via_low [expr {$fixed_x + 1.3}] $pad_via_high
    apply $via2 [expr {$fixed_x - 1.3}] $pad_via_low [expr {$fixed_x + 1.3}] $pad_via_high

    # Label the ports in the subcircuit's order
    set result [dict create height $height]
    foreach {net y1 y2} $strips {
        dict set result $net [list met3 0.0 $y1 $width $y2]
    }
    dict set result PD $pd_pin
    set index 0
    foreach net {PAD PD VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4 VDD VSS} {
        lassign [dict get $result $net] layer x1 y1 x2 y2
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $net c $layer
        port make [incr index]
    }

    select clear
    snap $saved_snap
    save $cell
    puts "$cell: saved, height $height"
    return $result
}
