# Output stage top cell

set here [file dirname [file normalize [info script]]]

# Columns and rows
set pitch 40.0
set slices 12
set row_gap 3.0

# Rows bottom to top: name, leg, pad net
set rows {
    {pdn pd TXN}
    {pdp pd TXP}
    {sh sh {}}
    {pun pu TXN}
    {pup pu TXP}
}

# Gate pins of each row: leg port, top port prefix
set gate_ports {
    pdn {PD PD_N}
    pdp {PD PD_P}
    sh {SH SH SH_B SH_B}
    pun {PU_B PU_N_B}
    pup {PU_B PU_P_B}
}

# Strap zone
set edge_clearance 2.0
set narrow_columns 6
set narrow_width 0.8
set narrow_pitch 1.6
set wide_width 4.0
set wide_pitch 5.5
set group_space 1.5
set met4_space 0.3
set wide_nets {VDD TXP VSS TXN}
set narrow_groups {
    {VCN RNGN0 RNGN1 RNGN2 RNGN3 RNGN4}
    {VCP RNGP_B0 RNGP_B1 RNGP_B2 RNGP_B3 RNGP_B4}
    {VCS RNGS0 RNGS1 RNGS2 RNGS3 RNGS4 RNGS_B0 RNGS_B1 RNGS_B2 RNGS_B3 RNGS_B4}
}

# Keepers from the lowest row gap up: name, left net, right net
set keeper_device sky130::sky130_fd_pr__res_high_po_0p69
set keeper_width 0.69
set keeper_length 41.35
set keepers {
    {xkln VSS TXN}
    {xklp TXP VSS}
    {xkhn VDD TXN}
    {xkhp VDD TXP}
}
set keeper_clearance 1.0
set stub_height 1.0

proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc cell_tree {cell} {
    set cells [list $cell]
    foreach child [cellname list children $cell] {
        lappend cells {*}[cell_tree $child]
    }
    return [lsort -unique $cells]
}

proc subckt_ports {path cell} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set ports {}
    set inside 0
    foreach line $lines {
        if {$inside} {
            if {[string index $line 0] ne "+"} break
            lappend ports {*}[lrange $line 1 end]
        } elseif {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            set inside 1
            lappend ports {*}[lrange $line 2 end]
        }
    }
    if {![llength $ports]} {
        error "no port list of $cell in $path"
    }
    return $ports
}

proc build_outstage {} {
    global here pitch slices row_gap rows gate_ports
    global edge_clearance narrow_columns narrow_width narrow_pitch wide_width wide_pitch group_space
    global met4_space wide_nets narrow_groups
    global keeper_device keeper_width keeper_length keepers keeper_clearance stub_height

    # Read the leg scripts and the port order
    foreach leg {pu pd sh} {
        uplevel #0 [list source [file join $here nh_outstage_leg_$leg.tcl]]
    }
    set ports [subckt_ports [file join $here .. spice nh_outstage.spice] nh_outstage]
    puts "nh_outstage: [llength $ports] ports in spice/nh_outstage.spice"

    # Draw the legs
    set legs [dict create]
    foreach leg {pu pd sh} {
        puts "nh_outstage: drawing nh_outstage_leg_$leg"
        dict set legs $leg [draw_leg_$leg]
    }
    units microns

    # Check each leg against its column
    dict for {leg shapes} $legs {
        load nh_outstage_leg_$leg
        select top cell
        lassign [box values] x1 y1 x2 y2
        set height [dict get $shapes height]
        puts "nh_outstage: nh_outstage_leg_$leg spans $x1 $y1 $x2 $y2, height $height"
        if {$x1 < -0.001 || $x2 > $pitch + 0.001 || $y1 < -0.001 || $y2 > $height + 0.001} {
            error "nh_outstage_leg_$leg reaches out of 0 0 $pitch $height"
        }
    }

    # Start the top cell
    file delete -force nh_outstage.mag
    load nh_outstage

    # Measure the keeper device
    box values 0um 0um 0um 0um
    magic::gencell $keeper_device [lindex $keepers 0 0] w $keeper_width l $keeper_length
    set device [instance list celldef [lindex $keepers 0 0]]
    select cell [lindex $keepers 0 0]
    delete
    load $device
    select top cell
    lassign [box values] x1 y1 x2 device_half
    box values -10um 0um 10um [grid $device_half]um
    select area metal1
    lassign [select bbox] x1 head_low x2 head_high
    set head_offset [expr {($head_low + $head_high) / 2}]
    set head_length [expr {$head_high - $head_low}]
    load nh_outstage
    puts "nh_outstage: keeper $device, half length $device_half, heads at $head_offset"

    # Place the rows
    set base [dict create]
    set gaps {}
    set y 0.0
    foreach row $rows {
        lassign $row name leg
        dict set base $name $y
        puts [format "nh_outstage: row %s at y %.3f" $name $y]
        for {set k 0} {$k < $slices} {incr k} {
            box values 0um 0um 0um 0um
            getcell nh_outstage_leg_$leg child 0 0 parent [grid [expr {$k * $pitch}]]um [grid $y]um
            identify x$name$k
        }
        set y [expr {$y + [dict get $legs $leg height]}]
        lappend gaps [expr {$y + $row_gap / 2}]
        set y [expr {$y + $row_gap}]
    }
    set gaps [lrange $gaps 0 end-1]

    # Collect the strips under their top nets
    set strips [dict create]
    foreach row $rows {
        lassign $row name leg pad
        set y0 [dict get $base $name]
        dict for {port shape} [dict get $legs $leg] {
            if {$port eq "height" || [lindex $shape 0] ne "met3"} continue
            switch -- $port {
                PAD {set net $pad}
                A {set net TXP}
                B {set net TXN}
                default {set net $port}
            }
            lassign $shape layer x1 y1 x2 y2
            if {abs($x1) > 0.001 || abs($x2 - $pitch) > 0.001} {
                error "strip $port of nh_outstage_leg_$leg does not span 0 to $pitch"
            }
            dict lappend strips $net [list [expr {$y0 + $y1}] [expr {$y0 + $y2}]]
        }
    }

    # Assign the strap columns
    # The pd straps reach only the pd rows and the pu straps only the pu rows, so the two groups
    # share six narrow columns, and every sh net gets a short pad in one of them.
    set columns [dict create]
    foreach group $narrow_groups {
        set index 0
        foreach net $group {
            set x2 [expr {-$edge_clearance - ($index % $narrow_columns) * $narrow_pitch}]
            dict set columns $net [list [expr {$x2 - $narrow_width}] $x2]
            incr index
        }
    }
    set narrow_left [expr {-$edge_clearance - ($narrow_columns - 1) * $narrow_pitch - $narrow_width}]
    set last [expr {[llength $wide_nets] - 1}]
    set strap_first [expr {$narrow_left - $group_space - $wide_width / 2 - $last * $wide_pitch}]
    set keeper_first [expr {-$keeper_clearance - $device_half - $head_offset}]
    set first [expr {min($strap_first, $keeper_first)}]
    set index 0
    foreach net $wide_nets {
        set center [expr {$first + $index * $wide_pitch}]
        dict set columns $net [list [expr {$center - $wide_width / 2}] [expr {$center + $wide_width / 2}]]
        incr index
    }

    # Place the keepers in the row gaps
    # No strip is extended through a gap, so the keepers' met3 stubs can cross the strap zone there.
    set reach $strips
    foreach keeper $keepers gap $gaps {
        lassign $keeper name left right
        puts [format "nh_outstage: keeper %s from %s to %s at y %.3f" $name $left $right $gap]
        set origin [expr {$first + $head_offset}]
        box values 0um 0um 0um 0um
        getcell $device 90 child 0 0 parent [grid $origin]um [grid $gap]um
        identify $name
        set y1 [expr {$gap - $stub_height / 2}]
        set y2 [expr {$gap + $stub_height / 2}]
        foreach net [list $left $right] side {-1 1} {
            set head [expr {$origin + $side * $head_offset}]
            set hx1 [expr {$head - $head_length / 2 + 0.1}]
            set hx2 [expr {$head + $head_length / 2 - 0.1}]
            lassign [dict get $columns $net] sx1 sx2
            rect via1 $hx1 [expr {$gap - 0.2}] $hx2 [expr {$gap + 0.2}]
            rect via2 $hx1 [expr {$gap - 0.2}] $hx2 [expr {$gap + 0.2}]
            rect met3 [expr {min($hx1 - 0.1, $sx1)}] $y1 [expr {max($hx2 + 0.1, $sx2)}] $y2
            rect via3 $sx1 $y1 $sx2 $y2
            dict lappend reach $net [list $y1 $y2]
        }
    }

    # Extend the strips into the strap zone
    dict for {net spans} $strips {
        lassign [dict get $columns $net] sx1 sx2
        foreach span $spans {
            lassign $span y1 y2
            rect met3 $sx1 $y1 0 $y2
            rect via3 $sx1 $y1 $sx2 $y2
        }
    }

    # Draw the straps
    set straps [dict create]
    dict for {net spans} $reach {
        lassign [dict get $columns $net] sx1 sx2
        set low [lindex $spans 0 0]
        set high [lindex $spans 0 1]
        foreach span $spans {
            set low [expr {min($low, [lindex $span 0])}]
            set high [expr {max($high, [lindex $span 1])}]
        }
        rect met4 $sx1 $low $sx2 $high
        dict set straps $net [list $sx1 $low $sx2 $high]
    }

    # Check the straps that share a column
    dict for {net strap} $straps {
        lassign $strap ax1 ay1 ax2 ay2
        dict for {other shape} $straps {
            if {$other eq $net} continue
            lassign $shape bx1 by1 bx2 by2
            if {$bx1 < $ax2 && $ax1 < $bx2 && $by1 < $ay2 + $met4_space && $ay1 < $by2 + $met4_space} {
                error "straps $net and $other collide"
            }
        }
    }

    # Gather the port shapes
    set pins [dict create]
    foreach row $rows {
        lassign $row name leg
        set y0 [dict get $base $name]
        foreach {port prefix} [dict get $gate_ports $name] {
            lassign [dict get $legs $leg $port] layer x1 y1 x2 y2
            for {set k 0} {$k < $slices} {incr k} {
                set x0 [expr {$k * $pitch}]
                dict set pins $prefix$k [list $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] \
                    [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
            }
        }
    }
    dict for {net strap} $straps {
        lassign $strap x1 y1 x2 y2
        dict set pins $net [list met4 $x1 $y1 $x2 [expr {min($y2, $y1 + ($x2 - $x1))}]]
    }

    # Label the ports in the subcircuit's order
    foreach port $ports {
        if {![dict exists $pins $port]} {
            error "port $port has no shape"
        }
        lassign [dict get $pins $port] layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
        label $port c $layer
        port make
        dict unset pins $port
    }
    if {[dict size $pins]} {
        error "shapes of no port: [dict keys $pins]"
    }
    puts "nh_outstage: labelled [llength $ports] ports"

    # Report the size
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    puts [format "nh_outstage: %.3f x %.3f um from (%.3f, %.3f), area %.0f um2" \
        $width $height $x1 $y1 [expr {$width * $height}]]

    # Write the cell
    select clear
    writeall force {*}[cell_tree nh_outstage]
    gds write nh_outstage
    puts "nh_outstage: wrote nh_outstage.mag and nh_outstage.gds"
}

if {[catch build_outstage message]} {
    puts stderr "nh_outstage: $message"
    exit 1
}
quit -noprompt
