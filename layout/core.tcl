# ibahold drawn core

set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build layout]
file mkdir $output
drc off

# Set the box in um from the origin, snapped to the 5 nm grid
proc area {x1 y1 x2 y2} {
    global origin
    lassign $origin dx dy
    set corners {}
    foreach value [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]] {
        lappend corners [format %.3fum [expr {round($value * 200) / 200.0}]]
    }
    box values {*}$corners
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Via from metal1 to metal2, with the end enclosure along y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Vertical metal2 wire from a device terminal to the track of its net
proc drop {channel net x y} {
    global tracks taps
    lassign [dict get $tracks $channel $net] track width
    via1 $x $y
    via1 $x $track
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $track)}] [expr {$x + 0.13}] [expr {max($y, $track)}]
    dict lappend taps "$channel $net" $x
}

# Tap ring on its centre line: p or n, with contacts up to metal1
proc ring {kind x1 y1 x2 y2} {
    set sides [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        foreach {layer half} [list ${kind}subdiff 0.205 ${kind}subdiffcont 0.085 locali 0.165 viali 0.085 metal1 0.15] {
            rect $layer [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
        }
    }
}

# Place a kit transistor at the cursor and drop its terminals on the tracks
# The type is nfet or pfet with an optional flavour (pfet_lvt), and w is the width of one finger.
# Terminals are given as drain, gate, source and bulk, and fingers alternate drain and source.
# The strip and poly contact offsets are those that the kit generator draws with a guard ring.
proc device {name type w l nf terminals {gap 1.0}} {
    global cursor
    lassign $terminals drain gate source bulk
    regsub {^([np]fet)} $type {\1_01v8} model
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf guard 1 viagl 100]
    lassign [cellname list property $cell FIXED_BBOX] left bottom
    set half_x [expr {-$left / 200.0}]
    set half_y [expr {-$bottom / 200.0}]
    set x [expr {$cursor + $gap + $half_x}]
    set cursor [expr {$x + $half_x}]
    area [expr {$x - $half_x}] [expr {-$half_y}] [expr {$x - $half_x}] [expr {-$half_y}]
    getcell $cell
    identify $name
    puts [format "  %s at x = %.3f um" $name $x]

    # Drop the source and drain strips and the guard ring
    # Strips are 0.29 um wide, and 0.33 um at the shortest length where poly contacts sit between gates.
    set pitch [expr {max($l + 0.29, 0.48)}]
    if {$nf == 1} {
        set offset [expr {$l / 2.0 + 0.145}]
        drop bottom $drain [expr {$x - $offset}] 0
        drop bottom $source [expr {$x + $offset}] 0
    } else {
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set net [expr {$strip % 2 ? $source : $drain}]
            drop bottom $net [expr {$x + ($strip - $nf / 2.0) * $pitch}] 0
        }
    }
    drop bottom $bulk [expr {$x - $half_x}] 0

    # Take the gate up from the first upper poly contact
    set pad [expr {$half_y - 0.51}]
    set first [expr {$nf == 1 ? $x : $x + (1 - ($nf - 1) / 2.0) * $pitch}]
    rect metal1 [expr {$first - 0.13}] [expr {$pad - 0.115}] [expr {$first + 0.13}] [expr {$pad + 0.205}]
    drop top $gate $first [expr {$pad + 0.045}]

    # Give the unused lower poly contact its minimum metal1 area
    if {$nf == 1} {
        rect metal1 [expr {$x - 0.13}] [expr {-$pad - 0.205}] [expr {$x + 0.13}] [expr {-$pad + 0.115}]
    }

    # Join the poly contacts of a multi-finger gate, which alternate between top and bottom
    if {$nf > 1} {
        set column [expr {$x + $nf / 2.0 * $pitch + 0.3}]
        set lowest [expr {$x - ($nf - 1) / 2.0 * $pitch - 0.145}]
        rect metal1 [expr {$first - 0.145}] [expr {$pad - 0.115}] [expr {$column + 0.23}] [expr {$pad + 0.115}]
        rect metal1 $lowest [expr {-$pad - 0.115}] [expr {$column + 0.23}] [expr {-$pad + 0.115}]
        rect metal1 $column [expr {-$pad - 0.115}] [expr {$column + 0.23}] [expr {$pad + 0.115}]
    }
}

# Metal2 link between the same net's tracks above and below the devices
proc jumper {net} {
    global cursor tracks taps
    set cursor [expr {$cursor + 0.6}]
    drop bottom $net $cursor [lindex [dict get $tracks top $net] 0]
    dict lappend taps "top $net" $cursor
    set cursor [expr {$cursor + 0.6}]
}

# Isolated p-well over deep n-well, tied to vdd through its n-well ring
proc isolated_well {x1 x2 height} {
    set y [expr {$height / 2.0}]
    rect nwell $x1 [expr {-$y}] $x2 $y
    rect dnwell [expr {$x1 + 0.5}] [expr {-$y + 0.5}] [expr {$x2 - 0.5}] [expr {$y - 0.5}]
    area [expr {$x1 + 2.0}] [expr {-$y + 2.0}] [expr {$x2 - 2.0}] [expr {$y - 2.0}]
    erase nwell
    paint pwell
    ring n [expr {$x1 + 1.0}] [expr {-$y + 1.0}] [expr {$x2 - 1.0}] [expr {$y - 1.0}]
    drop bottom vdd [expr {$x1 + 1.0}] [expr {-$y + 1.0}]
}

# Track heights of one channel, growing away from the devices
proc channel {start direction nets} {
    set result {}
    set edge $start
    foreach {net width} $nets {
        set centre [expr {$edge + $direction * $width / 2.0}]
        dict set result $net [list $centre $width]
        set edge [expr {$edge + $direction * ($width + 0.4)}]
    }
    return $result
}

# Draw every track from its first to its last tap
proc draw_tracks {} {
    global tracks taps
    dict for {key xs} $taps {
        lassign $key channel net
        lassign [dict get $tracks $channel $net] y width
        set xs [lsort -real $xs]
        rect metal1 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $width / 2.0}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$y + $width / 2.0}]
    }
}

# Label a port on its track at the track's left end
proc port_label {channel net index} {
    global tracks taps
    lassign [dict get $tracks $channel $net] y width
    set x [expr {[lindex [lsort -real [dict get $taps "$channel $net"]] 0]}]
    area [expr {$x + 0.15}] $y [expr {$x + 0.15}] $y
    label $net c metal1
    port make $index
}

proc draw_bootswitch {} {
    global cursor tracks taps output
    puts "bootswitch: drawing"
    cellname create bootswitch
    load bootswitch
    cellname delete (UNNAMED)
    area 0 0 0 0
    set cursor 0.0
    set taps {}
    # Set the metal1 tracks below and above the device row, whose wells reach 4.6 um
    set band 4.6
    dict set tracks bottom [channel [expr {-$band - 0.6}] -1 {
        in 0.8 out 0.8 gate 0.4 bottom 0.4 top 0.4 pass_gate 0.4 hold 0.4 delay 0.4 vdd 0.6 vss 0.6}]
    dict set tracks top [channel [expr {$band + 0.6}] 1 {
        gate 0.4 pass_gate 0.4 hold 0.4 delay 0.4 clk 0.4 clkb 0.4}]

    # Place the main switch on the substrate
    device xswitch nfet 5.82 0.15 4 {out gate in vss} 0.0
    jumper gate

    # Place the boosted-gate devices, whose body is the bottom plate, in the isolated well
    set well_start [expr {$cursor + 1.0}]
    set cursor [expr {$well_start + 2.0}]
    device xinput nfet 2 0.15 1 {in gate bottom bottom}
    device xdischarge nfet 2 0.15 1 {gate pass_gate bottom bottom}
    device xfollow nfet 0.42 1 1 {pass_gate gate bottom bottom}
    set cursor [expr {$cursor + 3.0}]
    isolated_well $well_start $cursor [expr {2 * $band}]
    jumper pass_gate

    # Place the bottom-plate pull-down and its delay on the substrate
    device xstart nfet 0.5 0.15 1 {pass_gate clk bottom vss} 1.5
    device xbottom nfet 1.5 0.15 2 {bottom hold vss vss}
    device xdelay_n nfet 1 0.15 1 {delay clkb vss vss}
    device xhold_n nfet 0.42 0.3 1 {hold delay vss vss}
    jumper hold
    jumper delay

    # Place the p-channel devices with their n-wells on vdd
    device xrelease pfet 1 0.15 1 {pass_gate clk vdd vdd} 2.0
    device xdelay_p pfet 0.42 0.5 1 {delay clkb vdd vdd} 2.0
    device xhold_p pfet 2 0.15 1 {hold delay vdd vdd} 2.0

    # Place the p-channel devices with their n-wells on the top plate
    device xpass pfet 3 0.15 1 {gate pass_gate top top} 2.0
    device xcharge pfet 2 0.5 1 {vdd gate top top} 2.0

    # Place the bootstrap capacitor beside the devices, centred on the channels
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20.89 l 20.89]
    lassign [cellname list property $cell FIXED_BBOX] left bottom right top
    set mim_x [expr {$cursor + 4.0 - $left / 200.0}]
    set mim_y -1.5
    set plate [expr {$mim_x + $left / 200.0}]
    area $plate [expr {$mim_y + $bottom / 200.0}] $plate [expr {$mim_y + $bottom / 200.0}]
    getcell $cell
    identify xboot
    puts [format "  xboot at x = %.3f um" $mim_x]

    # Step the top plate down from metal4 well clear of the bottom plate
    set stack [expr {$plate - 2.4}]
    rect metal4 [expr {$stack - 0.3}] [expr {$mim_y - 0.4}] [expr {$plate + 0.6}] [expr {$mim_y + 0.4}]
    rect metal3 [expr {$stack - 0.3}] [expr {$mim_y - 0.3}] [expr {$stack + 0.3}] [expr {$mim_y + 0.3}]
    rect via3 [expr {$stack - 0.16}] [expr {$mim_y - 0.16}] [expr {$stack + 0.16}] [expr {$mim_y + 0.16}]
    rect via2 [expr {$stack - 0.14}] [expr {$mim_y - 0.14}] [expr {$stack + 0.14}] [expr {$mim_y + 0.14}]
    rect metal2 [expr {$stack - 0.15}] [expr {$mim_y - 0.2}] [expr {$stack + 0.15}] [expr {$mim_y + 0.2}]
    drop bottom top $stack $mim_y

    # Reach the bottom plate through a metal3 tab on its edge
    set tab_y [expr {$mim_y - 2.0}]
    rect metal3 [expr {$plate - 0.8}] [expr {$tab_y - 0.3}] [expr {$plate + 0.2}] [expr {$tab_y + 0.3}]
    rect via2 [expr {$plate - 0.64}] [expr {$tab_y - 0.14}] [expr {$plate - 0.36}] [expr {$tab_y + 0.14}]
    rect metal2 [expr {$plate - 0.65}] [expr {$tab_y - 0.2}] [expr {$plate - 0.35}] [expr {$tab_y + 0.2}]
    drop bottom bottom [expr {$plate - 0.5}] $tab_y

    # Enclose the block in a substrate guard ring on vss
    set ring_left -1.5
    set ring_right [expr {$mim_x + $right / 200.0 + 1.5}]
    set ring_bottom [expr {min([lindex [dict get $tracks bottom vss] 0] - 1.5, $mim_y + $bottom / 200.0 - 1.5)}]
    set ring_top [expr {max([lindex [dict get $tracks top clkb] 0] + 1.5, $mim_y + $top / 200.0 + 1.5)}]
    ring p $ring_left $ring_bottom $ring_right $ring_top
    drop bottom vss 0.0 $ring_bottom
    drop bottom vss [expr {$cursor - 1.0}] $ring_bottom

    # Draw the tracks and label the ports on them
    draw_tracks
    set index 1
    foreach {channel net} {bottom in bottom out top clk top clkb bottom vdd bottom vss} {
        port_label $channel $net $index
        incr index
    }

    # Write the cells and the GDS
    puts "bootswitch: writing $output/bootswitch.mag and bootswitch.gds"
    set here [pwd]
    cd $output
    writeall force
    gds write bootswitch.gds
    cd $here
}

# Place a bank of high-resistance poly segments at the cursor, each from a top track to a bottom track
# The heads are those that the kit generator draws for the 0.35 um body, on a 0.83 um pitch.
proc resistors {name l count terminals {gap 1.0}} {
    global cursor
    lassign $terminals upper lower bulk
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        l $l nx $count guard 1 viagl 100]
    lassign [cellname list property $cell FIXED_BBOX] left bottom
    set half_x [expr {-$left / 200.0}]
    set half_y [expr {-$bottom / 200.0}]
    set x [expr {$cursor + $gap + $half_x}]
    set cursor [expr {$x + $half_x}]
    area [expr {$x - $half_x}] [expr {-$half_y}] [expr {$x - $half_x}] [expr {-$half_y}]
    getcell $cell
    identify $name
    puts [format "  %s at x = %.3f um" $name $x]

    # Drop both heads of every segment and the guard ring
    set head [expr {$l / 2.0 + 1.0}]
    for {set segment 0} {$segment < $count} {incr segment} {
        set column [expr {$x + ($segment - ($count - 1) / 2.0) * 0.83}]
        drop top $upper $column $head
        drop bottom $lower $column [expr {-$head}]
    }
    drop bottom $bulk [expr {$x - $half_x}] 0
}

# Find the outer edges of the current row's tracks
proc row_edges {} {
    global tracks
    set low 0.0
    set high 0.0
    dict for {channel nets} $tracks {
        dict for {net place} $nets {
            lassign $place y width
            set low [expr {min($low, $y - $width / 2.0)}]
            set high [expr {max($high, $y + $width / 2.0)}]
        }
    }
    return [list $low $high]
}

# Start a row of devices above the rows drawn so far
# The band is the half height that its devices and wells take around their centre line.
proc start_row {band bottom top} {
    global cursor tracks taps origin floor
    set tracks {}
    dict set tracks bottom [channel [expr {-$band - 0.6}] -1 $bottom]
    dict set tracks top [channel [expr {$band + 0.6}] 1 $top]
    set origin [list 0.0 [expr {$floor - [lindex [row_edges] 0]}]]
    set cursor 0.0
    set taps {}
}

# Take the row's tracks to the spines of their nets, draw them and raise the floor
proc finish_row {} {
    global cursor tracks taps origin floor spines reach row_width
    set base [lindex $origin 1]
    dict for {channel nets} $tracks {
        dict for {net place} $nets {
            if {![dict exists $spines $net]} {
                continue
            }
            set x [dict get $spines $net]
            set y [lindex $place 0]
            via1 $x $y
            dict lappend taps "$channel $net" $x
            dict lappend reach $net [expr {$base + $y}]
        }
    }
    draw_tracks
    set floor [expr {$base + [lindex [row_edges] 1] + 1.0}]
    set row_width [expr {max($row_width, $cursor)}]
}

# Place matched units in the given order between two shorted dummies
# Terminals map each device to its drain, gate, source and bulk, and the dummies tie all four to the rail.
proc matched {group type w l nf dummy_nf rail terminals order} {
    set shorted [list $rail $rail $rail $rail]
    set units {}
    device xdummy_${group}_left $type $w $l $dummy_nf $shorted 0.5
    foreach name $order {
        dict incr units $name
        device ${name}_[dict get $units $name] $type $w $l $nf [dict get $terminals $name] 0.5
    }
    device xdummy_${group}_right $type $w $l $dummy_nf $shorted 0.5
}

# Place a MIM capacitor with its left edge on the plate line, centred at y, its top plate taken to
# a spine on metal4 and its bottom plate to another spine through a metal3 tab 2 um lower; returns
# the right and top edges of the capacitor
proc place_mim {name side y top_net bottom_net} {
    global spines reach
    set plate 0.5
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    lassign [cellname list property $cell FIXED_BBOX] left bottom right top
    set x [expr {$plate - $left / 200.0}]
    area $plate [expr {$y + $bottom / 200.0}] $plate [expr {$y + $bottom / 200.0}]
    getcell $cell
    identify $name
    puts [format "  %s at x = %.3f um, y = %.3f um" $name $x $y]

    set stack [dict get $spines $top_net]
    rect metal4 [expr {$stack - 0.3}] [expr {$y - 0.4}] [expr {$plate + 0.6}] [expr {$y + 0.4}]
    rect metal3 [expr {$stack - 0.3}] [expr {$y - 0.3}] [expr {$stack + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$stack - 0.16}] [expr {$y - 0.16}] [expr {$stack + 0.16}] [expr {$y + 0.16}]
    rect via2 [expr {$stack - 0.14}] [expr {$y - 0.14}] [expr {$stack + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$stack - 0.15}] [expr {$y - 0.2}] [expr {$stack + 0.15}] [expr {$y + 0.2}]
    dict lappend reach $top_net $y

    set tab_x [dict get $spines $bottom_net]
    set tab_y [expr {$y - 2.0}]
    rect metal3 [expr {$tab_x - 0.3}] [expr {$tab_y - 0.3}] [expr {$plate + 0.2}] [expr {$tab_y + 0.3}]
    rect via2 [expr {$tab_x - 0.14}] [expr {$tab_y - 0.14}] [expr {$tab_x + 0.14}] [expr {$tab_y + 0.14}]
    rect metal2 [expr {$tab_x - 0.15}] [expr {$tab_y - 0.2}] [expr {$tab_x + 0.15}] [expr {$tab_y + 0.2}]
    dict lappend reach $bottom_net $tab_y
    return [list [expr {$x + $right / 200.0}] [expr {$y + $top / 200.0}]]
}

proc draw_ota {} {
    global cursor tracks taps origin floor spines reach row_width output
    puts "ota: drawing"
    cellname create ota
    load ota
    set origin {0.0 0.0}
    area 0 0 0 0
    set floor 0.0
    set row_width 0.0
    set reach {}

    # Set the metal2 spines that join the rows, left of the devices
    set spines {}
    set x -1.0
    foreach net {vss vdd first mirror tail ibias inp inn fast out zero g8} {
        dict set spines $net $x
        set x [expr {$x - 0.6}]
    }

    # Interdigitate the mirror, one finger a unit, between shorted dummies
    start_row 8.0 {first 0.5 mirror 0.5 vss 0.8} {mirror 0.5 vss 0.5}
    matched mirror nfet_lvt 8.75 3 1 1 vss {xm3 {mirror mirror vss vss} xm4 {first mirror vss vss}} \
        {xm3 xm4 xm3 xm4 xm4 xm3 xm4 xm3}
    finish_row

    # Place the output device, the slow-mode switch and the nulling resistors
    start_row 12.7 {out 0.8 mid 0.5 zero 0.5 vss 0.8} {first 0.5 fast 0.5 zero 0.5}
    device xm7 nfet 23.14 1 12 {out first vss vss}
    device xms nfet_lvt 10 0.15 4 {mid fast zero vss}
    resistors xrz 0.52 6 {first mid vss}
    # Draw the slow-mode segments as long as the nulling ones, because 0.5 um and less fails P+poly.1a
    resistors xrs 0.52 2 {zero mid vss}
    finish_row

    # Place the input pair common-centroid, four units each, between shorted dummies
    start_row 9.05 {tail 0.8 first 0.5 mirror 0.5 vdd 0.8} {inp 0.5 inn 0.5 vdd 0.5}
    matched pair pfet_lvt 15.91 0.52 4 2 vdd {xm1 {first inp tail vdd} xm2 {mirror inn tail vdd}} \
        {xm1 xm2 xm2 xm1 xm1 xm2 xm2 xm1}
    finish_row

    # Place the reference diode between the tail and the output load
    set sources $floor
    # Keep the out drops off the ibias track, with vdd between them, because ibias is stiff only
    # through the reference diode and a few femtofarads from out upset settle_fast at ss_hot
    start_row 28.9 {out 0.8 tail 0.8 vdd 0.8 ibias 0.5} {ibias 0.5 g8 0.5}
    device xm5 pfet_lvt 55.68 2 8 {tail ibias vdd vdd} 0.5
    device xm6 pfet_lvt 48 2 1 {ibias ibias vdd vdd} 0.5
    device xm8 pfet_lvt 47.16 2 11 {out g8 vdd vdd} 0.5
    # Split the gate capacitor so that no diffusion lies 15 um from its own ring
    foreach unit {1 2 3 4} {
        device xcap_$unit pfet_lvt 45 8 2 {vdd ibias vdd vdd} 0.5
    }
    finish_row
    set sources_top $floor

    # Place M8's own bias and its gate capacitor, the NMOS pair after a wider gap from the wells
    # M8's current need not follow xm9 closely, so the diode sits a row away from M8; the NMOS pair
    # that copies the reference current is placed side by side.
    # M8's current need not follow xm9 closely, so the diode sits a row away from M8; the NMOS pair
    # that copies the reference current is placed side by side.
    start_row 23.6 {n8 0.5 g8 0.5 vdd 0.8 vss 0.8} {ibias 0.5 g8 0.5 n8 0.5}
    device xm10 pfet_lvt 12 2 1 {n8 ibias vdd vdd} 0.5
    device xm9 pfet_lvt 7.2 2 1 {g8 g8 vdd vdd} 0.5
    foreach unit {1 2 3 4} {
        device xcap8_$unit pfet_lvt 45 8 2 {vdd g8 vdd vdd} 0.5
    }
    device xm11 nfet 4 4 1 {n8 n8 vss vss} 2.0
    device xm12 nfet 4 4 1 {g8 n8 vss vss} 0.5
    jumper n8
    finish_row
    set origin {0.0 0.0}

    # Place Cc over the current sources
    # The bottom plate faces the ibias gates below, so it is put on the quiet zero node. On out it
    # coupled 90 fF of the output step onto ibias, whose slow recovery missed settle_fast at ss_hot.
    lassign [place_mim xcc 60 [expr {($sources + $sources_top - 1.0) / 2.0}] out zero] cc_right cc_top

    # Place the output capacitor over M8's bias, its top plate on out and its bottom plate on vss
    lassign [place_mim xcout 50 [expr {($sources_top + $floor - 1.0) / 2.0}] out vss] out_right out_top

    # Enclose the block in a substrate guard ring on vss
    set ring_left [expr {[dict get $spines g8] - 1.5}]
    set ring_right [expr {max($row_width, $cc_right, $out_right) + 1.5}]
    set ring_bottom -1.5
    set ring_top [expr {max($floor - 1.0, $cc_top, $out_top) + 1.5}]
    ring p $ring_left $ring_bottom $ring_right $ring_top
    via1 [dict get $spines vss] $ring_bottom
    dict lappend reach vss $ring_bottom

    # Draw the spines and label the ports on them
    dict for {net x} $spines {
        set ys [lsort -real [dict get $reach $net]]
        rect metal2 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.2}]
    }
    set index 1
    foreach net {inp inn out ibias fast vdd vss} {
        set x [dict get $spines $net]
        set y [expr {[lindex [lsort -real [dict get $reach $net]] end] + 1.0}]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 1.0}] [expr {$x + 0.15}] [expr {$y + 0.2}]
        area $x $y $x $y
        label $net c metal2
        port make $index
        incr index
    }

    # Write the cells and the GDS
    puts "ota: writing $output/ota.mag and ota.gds"
    set here [pwd]
    cd $output
    writeall force
    gds write ota.gds
    cd $here
}

# Stop with an error status if any block fails to draw
set tracks {}
set origin {0.0 0.0}
foreach block {draw_bootswitch draw_ota} {
    if {[catch {$block} problem]} {
        puts stderr "core.tcl: $block: $problem"
        exit 1
    }
}
quit -noprompt
