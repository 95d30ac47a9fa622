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
    if {![dict exists $tracks $channel $net]} {
        error "net $net has no track in the $channel channel of this row"
    }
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

# Make a kit transistor cell, or reuse the one made with the same sizes
proc fet_cell {type w l nf} {
    global kit_cells
    set key [list $type $w $l $nf]
    if {![dict exists $kit_cells $key]} {
        regsub {^([np]fet)} $type {\1_01v8} model
        dict set kit_cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 1 viagl 100]
    }
    return [dict get $kit_cells $key]
}

# Place a kit transistor at the cursor and drop its terminals on the tracks
# The type is nfet or pfet with an optional flavour (pfet_lvt), and w is the width of one finger.
# Terminals are given as drain, gate, source and bulk, and fingers alternate drain and source.
# The strip and poly contact offsets are those that the kit generator draws with a guard ring.
proc device {name type w l nf terminals {gap 1.0}} {
    global cursor
    lassign $terminals drain gate source bulk
    set cell [fet_cell $type $w $l $nf]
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

# Make a resistor bank cell, or reuse the one made with the same sizes
proc resistor_cell {l count} {
    global kit_cells
    set key [list res $l $count]
    if {![dict exists $kit_cells $key]} {
        dict set kit_cells $key [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
            l $l nx $count guard 1 viagl 100]
    }
    return [dict get $kit_cells $key]
}

# Place a bank of high-resistance poly segments at the cursor, each from a top track to a bottom track
# The heads are those that the kit generator draws for the 0.35 um body, on a 0.83 um pitch.
proc resistors {name l count terminals {gap 1.0}} {
    global cursor
    lassign $terminals upper lower bulk
    set cell [resistor_cell $l $count]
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

# Read the instances of one subcircuit from a SPICE netlist
# Every line in the subcircuit must be an instance with plain numeric parameters, so that no size
# is drawn from a line that was read only in part.
proc read_netlist {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set ports {}
    set devices {}
    set state outside
    foreach line [split $text \n] {
        set line [string tolower [string trim [lindex [split $line "\$"] 0]]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$state eq "outside"} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
                set ports [lrange $words 2 end]
                set state inside
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set state done
            break
        }
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} {
            error "$path: can't read this line of $cell: $line"
        }
        set nets {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z]+)=([-+0-9.e]+)$} $word -> key value] && [string is double -strict $value]} {
                dict set parameters $key $value
            } elseif {[string first = $word] >= 0 || [dict size $parameters]} {
                error "$path: $name: can't read '$word'"
            } else {
                lappend nets $word
            }
        }
        if {[dict exists $devices $name]} {
            error "$path: $name is given twice"
        }
        dict set devices $name [dict create model [lindex $nets end] nets [lrange $nets 0 end-1] \
            parameters $parameters]
    }
    if {$state ne "done"} {
        error "$path holds no complete subcircuit $cell"
    }
    return [list $ports $devices]
}

# Look up an instance of the netlist, check its kind and mark it drawn
proc instance {name kind} {
    global netlist drawn
    lassign $netlist path ports devices
    if {![dict exists $devices $name]} {
        error "$name is missing from $path"
    }
    if {[dict exists $drawn $name]} {
        error "$name of $path is drawn twice"
    }
    set device [dict get $devices $name]
    set model [dict get $device model]
    set nets [dict get $device nets]
    set parameters [dict get $device parameters]
    switch $kind {
        fet {
            set pattern {^sky130_fd_pr__[np]fet_01v8(_lvt)?$}
            set count 4
            set allowed {w l nf ad as pd ps}
            set needed {w l}
        }
        resistor {
            set pattern {^sky130_fd_pr__res_high_po_0p35$}
            set count 3
            set allowed {l}
            set needed {l}
        }
        mim {
            set pattern {^sky130_fd_pr__cap_mim_m3_1$}
            set count 2
            set allowed {w l}
            set needed {w l}
        }
    }
    if {![regexp $pattern $model]} {
        error "$name of $path is a $model, where the script draws a $kind"
    }
    if {[llength $nets] != $count} {
        error "$name of $path has [llength $nets] nets, where a $kind has $count"
    }
    dict for {key value} $parameters {
        if {$key ni $allowed} {
            error "$name of $path has $key=$value, which the script does not draw"
        }
    }
    foreach key $needed {
        if {![dict exists $parameters $key]} {
            error "$name of $path has no $key"
        }
    }
    dict set drawn $name 1
    return $device
}

# Check that a size in um is a whole number of 0.01 um, so that its half lies on the 5 nm grid
proc on_grid {name what value} {
    set steps [expr {$value * 100.0}]
    if {$value <= 0 || abs($steps - round($steps)) > 1e-6} {
        error "$name: [format {%s of %.6g um} $what $value] is not a positive whole number of 0.01 um"
    }
    return [expr {round($steps) / 100.0}]
}

# Finger count of a transistor in the netlist
proc fingers {name} {
    global netlist
    lassign $netlist path ports devices
    if {![dict exists $devices $name]} {
        error "$name is missing from $path"
    }
    set parameters [dict get $devices $name parameters]
    return [expr {[dict exists $parameters nf] ? [dict get $parameters nf] : 1}]
}

# Type, finger width, length, fingers a unit and terminals of a transistor drawn as equal units
proc fet {name {units 1}} {
    set device [instance $name fet]
    regexp {^sky130_fd_pr__([np]fet)_01v8(_lvt)?$} [dict get $device model] -> type flavour
    set parameters [dict get $device parameters]
    set nf [fingers $name]
    if {![string is integer -strict $nf] || $nf < 1} {
        error "$name: nf=$nf is not a whole number of fingers"
    }
    if {$nf % $units} {
        error "$name: its $nf fingers do not split into $units equal units"
    }
    set finger [on_grid $name "finger width w/nf" [expr {double([dict get $parameters w]) / $nf}]]
    set l [on_grid $name length [dict get $parameters l]]
    return [list $type$flavour $finger $l [expr {$nf / $units}] [dict get $device nets]]
}

# Length, segment count and terminals of the bank of resistor segments whose names match the pattern
# Swap puts the second net on the upper heads.
proc bank {pattern {swap 0}} {
    global netlist
    lassign $netlist path ports devices
    set names [lsort -dictionary [lsearch -all -inline -regexp [dict keys $devices] "^($pattern)\$"]]
    if {![llength $names]} {
        error "no resistor of $path matches $pattern"
    }
    set sizes {}
    foreach name $names {
        set device [instance $name resistor]
        lappend sizes [list [dict get $device parameters l] [dict get $device nets]]
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "the segments [join $names {, }] of $path differ in length or nets"
    }
    lassign [lindex $sizes 0] l nets
    set l [on_grid [lindex $names 0] length $l]
    if {$swap} {
        set nets [list [lindex $nets 1] [lindex $nets 0] [lindex $nets 2]]
    }
    return [list $l [llength $names] $nets]
}

# Side and plates of a square MIM capacitor
proc mim {name} {
    set device [instance $name mim]
    set parameters [dict get $device parameters]
    if {[dict get $parameters w] != [dict get $parameters l]} {
        error "$name: w and l differ, where the script draws a square"
    }
    return [list [on_grid $name side [dict get $parameters w]] {*}[dict get $device nets]]
}

# Half height of a row that holds the given transistors and resistor banks, with margin for the wells
proc band {args} {
    set half 0.0
    foreach spec $args {
        if {[llength $spec] == 5} {
            set cell [fet_cell {*}[lrange $spec 0 3]]
        } else {
            set cell [resistor_cell {*}[lrange $spec 0 1]]
        }
        lassign [cellname list property $cell FIXED_BBOX] left bottom
        set half [expr {max($half, -$bottom / 200.0)}]
    }
    return [expr {ceil(($half + 0.25) * 20.0 - 1e-6) / 20.0}]
}

# Order two devices' one-finger units as ABAB.. followed by its mirror image
# An odd count mirrors the swapped half, so that both devices keep their count of units.
proc interdigitated {first second} {
    set count [fingers $first]
    if {[fingers $second] != $count} {
        error "$first and $second have different finger counts, so they can't be interdigitated"
    }
    set half {}
    for {set unit 0} {$unit < $count} {incr unit} {
        lappend half [expr {$unit % 2 ? $second : $first}]
    }
    set rest [lreverse $half]
    if {$count % 2} {
        set rest [lreverse [string map [list $first $second $second $first] $half]]
    }
    return [concat $half $rest]
}

# Order two devices' units as ABBA repeated, common-centroid
proc common_centroid {first second units} {
    if {$units % 2} {
        error "$first and $second need an even number of units for a common centroid"
    }
    set order {}
    for {set pair 0} {$pair < $units / 2} {incr pair} {
        lappend order $first $second $second $first
    }
    return $order
}

# Place matched units in the given order between two shorted dummies
# Each spec gives the unit's type, finger width, length, fingers and terminals, and the dummies tie
# all four terminals to the rail.
proc matched {group dummy_nf rail order specs} {
    set sizes [lsort -unique [lmap {name spec} $specs {lrange $spec 0 3}]]
    if {[llength $sizes] != 1} {
        error "[join [dict keys $specs] { and }] differ in size, so they can't be matched"
    }
    lassign [lindex $sizes 0] type w l nf
    set shorted [list $rail $rail $rail $rail]
    set units {}
    device xdummy_${group}_left $type $w $l $dummy_nf $shorted 0.5
    foreach name $order {
        dict incr units $name
        device ${name}_[dict get $units $name] {*}[dict get $specs $name] 0.5
    }
    device xdummy_${group}_right $type $w $l $dummy_nf $shorted 0.5
}

# Place the equal units of one device side by side
proc units {name spec count first_gap} {
    set gap $first_gap
    for {set unit 1} {$unit <= $count} {incr unit} {
        device ${name}_$unit {*}$spec $gap
        set gap 0.5
    }
}

# Make a MIM capacitor cell, or reuse the one made with the same side
proc mim_cell {side} {
    global kit_cells
    set key [list mim $side]
    if {![dict exists $kit_cells $key]} {
        dict set kit_cells $key [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    }
    return [dict get $kit_cells $key]
}

# Place a MIM capacitor with its left edge on the plate line, centred at y, its top plate taken to
# a spine on metal4 and its bottom plate to another spine through a metal3 tab 2 um lower; returns
# the right, bottom and top edges of the capacitor
proc place_mim {name side y top_net bottom_net} {
    global spines reach
    set plate 0.5
    set cell [mim_cell $side]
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
    return [list [expr {$x + $right / 200.0}] [expr {$y + $bottom / 200.0}] [expr {$y + $top / 200.0}]]
}

proc draw_ota {} {
    global cursor tracks taps origin floor spines reach row_width output netlist drawn root
    puts "ota: drawing"
    set path [file join $root spice ota.spice]
    set netlist [list $path {*}[read_netlist $path ota]]
    set drawn {}
    puts "ota: sizes from $path"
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
    foreach net {vss vdd first mirror tail ibias inp inn fast ready out zero zeros g8} {
        dict set spines $net $x
        set x [expr {$x - 0.6}]
    }

    # Interdigitate the mirror, one finger a unit, between shorted dummies
    # The degeneration switches and resistors sit beside it in matched pairs.
    set m3 [fet xm3 [fingers xm3]]
    set m4 [fet xm4 [fingers xm4]]
    set md3 [fet xmd3]
    set md4 [fet xmd4]
    set rd3 [bank {xrd3(_[0-9]+)?} 1]
    set rd4 [bank {xrd4(_[0-9]+)?} 1]
    start_row [band $m3 $md3 $md4 $rd3 $rd4] \
        {first 0.5 mirror 0.5 s3 0.5 s4 0.5 vss 0.8} {mirror 0.5 fast 0.5 vss 0.5}
    matched mirror 1 vss [interdigitated xm3 xm4] [list xm3 $m3 xm4 $m4]
    device xmd3 {*}$md3
    device xmd4 {*}$md4 0.5
    resistors xrd3 {*}$rd3
    resistors xrd4 {*}$rd4 0.5
    finish_row

    # Place the output device, the nulling resistors and the slow-mode Miller switch with its inverter
    set output_row $floor
    set m7 [fet xm7]
    set rz [bank {xrz[0-9]+}]
    set mcs [fet xmcs]
    set fast_n [fet xfast_n]
    set fast_p [fet xfast_p]
    start_row [band $m7 $rz $mcs $fast_n $fast_p] \
        {out 0.8 zero 0.5 zeros 0.5 fastb 0.5 vdd 0.8 vss 0.8} {first 0.5 fast 0.5 fastb 0.5}
    device xm7 {*}$m7
    resistors xrz {*}$rz
    device xmcs {*}$mcs
    jumper fastb
    device xfast_n {*}$fast_n 0.5
    device xfast_p {*}$fast_p 2.0
    finish_row
    set output_top $floor

    # Place the input pair common-centroid, four units each, between shorted dummies
    set m1 [fet xm1 4]
    set m2 [fet xm2 4]
    start_row [band $m1] {tail 0.8 first 0.5 mirror 0.5 vdd 0.8} {inp 0.5 inn 0.5 vdd 0.5}
    matched pair 2 vdd [common_centroid xm1 xm2 4] [list xm1 $m1 xm2 $m2]
    finish_row

    # Place the reference diode between the tail and the output load
    # Keep the out drops off the ibias track, with vdd between them, because ibias is stiff only
    # through the reference diode and a few femtofarads from out upset settle_fast at ss_hot.
    # The gate capacitor is split so that no diffusion lies 15 um from its own ring.
    set sources $floor
    set m5 [fet xm5]
    set m6 [fet xm6]
    set m8 [fet xm8]
    set cap [fet xcap 4]
    start_row [band $m5 $m6 $m8 $cap] {out 0.8 tail 0.8 vdd 0.8 ibias 0.5} {ibias 0.5 g8 0.5}
    device xm5 {*}$m5 0.5
    device xm6 {*}$m6 0.5
    device xm8 {*}$m8 0.5
    units xcap $cap 4 0.5
    finish_row
    set sources_top $floor

    # Place M8's own bias, its fast charge and its gate capacitor
    # M8's current need not follow xm9 closely, so the diode sits a row away from M8. The fast
    # diode lies beside xm9 and the fast leg beside the NMOS pair that copies the reference, and
    # the regular and lvt devices and the NMOS are kept 2 um apart.
    set m10 [fet xm10]
    set m9 [fet xm9]
    set m9f [fet xm9f]
    set join [fet xmjoin]
    set ready_p [fet xready_p]
    set cap8 [fet xcap8 4]
    set m11 [fet xm11]
    set m12 [fet xm12]
    set m12f [fet xm12f]
    set kill [fet xmkill]
    set ready_n [fet xready_n]
    set join_n [fet xmjoin_n]
    start_row [band $m10 $m9 $m9f $join $ready_p $cap8 $m11 $m12 $m12f $kill $ready_n $join_n] \
        {n8 0.5 g8 0.5 g8f 0.5 readyb 0.5 kill 0.5 vdd 0.8 vss 0.8} \
        {ibias 0.5 g8 0.5 n8 0.5 g8f 0.5 ready 0.5 readyb 0.5}
    device xm10 {*}$m10 0.5
    device xm9 {*}$m9 0.5
    device xm9f {*}$m9f 0.5
    jumper g8f
    device xmjoin {*}$join 2.0
    device xready_p {*}$ready_p 2.0
    units xcap8 $cap8 4 2.0
    device xm11 {*}$m11 2.0
    device xm12 {*}$m12 0.5
    device xm12f {*}$m12f 0.5
    jumper n8
    device xmkill {*}$kill 0.5
    device xready_n {*}$ready_n 0.5
    device xmjoin_n {*}$join_n 2.0
    jumper readyb
    finish_row
    set origin {0.0 0.0}

    # Place the capacitors over the rows, each centred on its rows and moved up to keep 2 um from the one below
    # The switched part of Cc lies over the output device, Cc over the current sources and the
    # output capacitor over M8's bias. Cc's bottom plate faces the ibias gates below, so it is put
    # on the quiet zero node. On out it coupled 90 fF of the output step onto ibias, whose slow
    # recovery missed settle_fast at ss_hot.
    set mim_right 0.0
    set mim_bottom 0.0
    set mim_top [expr {-1e9}]
    foreach {name low high} [list xccs $output_row $output_top xcc $sources $sources_top xcout $sources_top $floor] {
        lassign [mim $name] side top_net bottom_net
        lassign [cellname list property [mim_cell $side] FIXED_BBOX] left bottom
        set y [expr {max(($low + $high - 1.0) / 2.0, $mim_top + 2.0 - $bottom / 200.0)}]
        lassign [place_mim $name $side $y $top_net $bottom_net] right lowest mim_top
        set mim_right [expr {max($mim_right, $right)}]
        set mim_bottom [expr {min($mim_bottom, $lowest)}]
    }

    # Check that every device of the netlist is drawn
    set missing {}
    foreach name [dict keys [lindex $netlist 2]] {
        if {![dict exists $drawn $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "the script draws no [join $missing {, }] of $path"
    }

    # Enclose the block in a substrate guard ring on vss
    set ring_left [expr {[tcl::mathfunc::min {*}[dict values $spines]] - 1.5}]
    set ring_right [expr {max($row_width, $mim_right) + 1.5}]
    set ring_bottom [expr {$mim_bottom - 1.5}]
    set ring_top [expr {max($floor - 1.0, $mim_top) + 1.5}]
    ring p $ring_left $ring_bottom $ring_right $ring_top
    via1 [dict get $spines vss] $ring_bottom
    dict lappend reach vss $ring_bottom

    # Draw the spines and label the ports on them in the netlist's order
    dict for {net x} $spines {
        if {![dict exists $reach $net]} {
            error "the spine of $net reaches no device"
        }
        set ys [lsort -real [dict get $reach $net]]
        rect metal2 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.2}]
    }
    set index 1
    foreach net [lindex $netlist 1] {
        if {![dict exists $spines $net]} {
            error "port $net of $path has no spine"
        }
        set x [dict get $spines $net]
        set y [expr {[lindex [lsort -real [dict get $reach $net]] end] + 1.0}]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 1.0}] [expr {$x + 0.15}] [expr {$y + 0.2}]
        area $x $y $x $y
        label $net c metal2
        port make $index
        incr index
    }
    puts [format "ota: %.2f um by %.2f um inside the guard ring" \
        [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}]]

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
set kit_cells {}
foreach block {draw_bootswitch draw_ota} {
    if {[catch {$block} problem]} {
        puts stderr "core.tcl: $block: $problem"
        exit 1
    }
}
quit -noprompt
