# SAR switches layout

set pitch 0.6
set tile_width 22.2
set top_track 9.1
set passing_top 8.5
set buffer_width 10.4
set row_height 32.6

# rails and routing channels, from the vss rail up
set rail_vss {0.0 1.2}
set rail_vdd {31.4 32.6}
set channel_base {c1 1.6 c2 9.7 c3 20.4 c4 28.5}

# bars under the main switch: the other side's middle node, top plate, middle node
dict set channel_base cm 13.8

# nets joined by short wires of their own, not by tracks
set local_nets {late_bar late}

# rows: lower diffusion edge, gate contact side, channels of sources and drains, and of gates
set rows {
    n {5.2 bottom c2 c1}
    iso {15.6 top c2 c3}
    p {23.9 bottom c4 c3}
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layers x y {half 0.15}} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc track_y {channel index} {
    global channel_base pitch
    return [expr {[dict get $channel_base $channel] + $index * $pitch}]
}

# draw the rails of one cell across its width
proc rails {width} {
    global rail_vss rail_vdd
    foreach {y1 y2} $rail_vss {}
    rect metal1 0 $y1 $width $y2
    rect psd 0 $y1 $width [expr {$y1 + 0.45}]
    rect psc 0.1 [expr {$y1 + 0.1}] [expr {$width - 0.1}] [expr {$y1 + 0.35}]
    rect metal2 0 $y1 $width $y2
    rect metal3 0 $y1 $width $y2
    rect via1 0.1 [expr {$y1 + 0.5}] [expr {$width - 0.1}] [expr {$y1 + 0.8}]
    rect via2 0.1 [expr {$y1 + 0.85}] [expr {$width - 0.1}] [expr {$y1 + 1.15}]
    foreach {y1 y2} $rail_vdd {}
    rect metal1 0 $y1 $width $y2
    rect metal2 0 $y1 $width $y2
    rect metal3 0 $y1 $width $y2
    rect via1 0.1 [expr {$y1 + 0.1}] [expr {$width - 0.1}] [expr {$y1 + 0.4}]
    rect via2 0.1 [expr {$y1 + 0.8}] [expr {$width - 0.1}] [expr {$y1 + 1.1}]
}

# draw the horizontal tracks of one cell
proc tracks {table x1 x2} {
    foreach {channel names} $table {
        set index 0
        foreach name $names {
            if {$name ne "-"} {
                set y [track_y $channel $index]
                rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
            }
            incr index
        }
    }
}

# place one transistor and run its terminals to their tracks
proc mos {name type w l nf x row nets gate table} {
    global rows rail_vdd local_nets channel_base
    foreach {edge side sd_channel gate_channel} [dict get $rows $row] {}
    if {$side eq "top"} {
        set y [expr {$edge + $w / 2.0 + 0.095}]
        set options {topc 1 botc 0}
        set gate_y [expr {$edge + $w + 0.22}]
    } else {
        set y [expr {$edge + $w / 2.0 - 0.095}]
        set options {topc 0 botc 1}
        set gate_y [expr {$edge - 0.22}]
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf guard 0 \
        viagate 0 conn_gates 1 {*}$options]
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $name

    # sources and drains
    set finger [expr {$l + 0.38}]
    set top [expr {$edge + $w}]
    set k 0
    foreach net $nets {
        set sx [expr {$x + ($k - $nf / 2.0) * $finger}]
        if {$net in $local_nets} {
            if {[dict get $channel_base $sd_channel] > $top} {
                rect metal1 [expr {$sx - 0.15}] [expr {$top - 0.2}] [expr {$sx + 0.15}] [expr {$top + 0.25}]
            } else {
                rect metal1 [expr {$sx - 0.15}] [expr {$edge - 0.25}] [expr {$sx + 0.15}] [expr {$edge + 0.2}]
            }
            incr k
            continue
        }
        set channel_y [net_y $table $sd_channel $net]
        if {$channel_y eq "rail"} {
            set channel_y [expr {[lindex $rail_vdd 0] + 0.5}]
        }
        if {$channel_y > $top} {
            rect metal1 [expr {$sx - 0.15}] [expr {$top - 0.2}] [expr {$sx + 0.15}] [expr {$top + 0.25}]
            rect metal2 [expr {$sx - 0.1}] [expr {$top - 0.2}] [expr {$sx + 0.1}] [expr {$channel_y + 0.15}]
        } else {
            rect metal1 [expr {$sx - 0.15}] [expr {$edge - 0.25}] [expr {$sx + 0.15}] [expr {$edge + 0.2}]
            rect metal2 [expr {$sx - 0.1}] [expr {$channel_y - 0.15}] [expr {$sx + 0.1}] [expr {$edge + 0.2}]
        }
        if {$channel_y < [lindex $rail_vdd 0]} {
            via via2 $sx $channel_y
        }
        incr k
    }

    # gate, unless it is wired by hand
    if {$gate in $local_nets || $gate eq "-"} {
        return
    }
    set channel_y [net_y $table $gate_channel $gate]
    rect metal1 [expr {$x - 0.15}] [expr {min($gate_y, $channel_y)}] [expr {$x + 0.15}] [expr {max($gate_y, $channel_y)}]
    via {via1 via2} $x $channel_y
    rect metal2 [expr {$x - 0.25}] [expr {$channel_y - 0.15}] [expr {$x + 0.25}] [expr {$channel_y + 0.15}]
}

proc net_y {table channel net} {
    if {$net eq "vdd" && $channel eq "c4"} {
        return rail
    }
    set index [lsearch -exact [dict get $table $channel] $net]
    if {$index < 0 && [dict exists $table cm]} {
        set channel cm
        set index [lsearch -exact [dict get $table cm] $net]
    }
    if {$index < 0} {
        error "net $net has no track in $channel"
    }
    return [track_y $channel $index]
}

# vertical Metal4 link through the tracks of one net
proc link {table net x {from {}} {to {}}} {
    set ys {}
    foreach {channel names} $table {
        set index [lsearch -exact $names $net]
        if {$index >= 0} {
            lappend ys [track_y $channel $index]
        }
    }
    foreach y [concat $from $to] {
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
    foreach {channel names} $table {
        set index [lsearch -exact $names $net]
        if {$index >= 0} {
            via via3 $x [track_y $channel $index]
        }
    }
}

# nwell with a tap column on its right
proc nwell_tap {x1 y1 x2 y2 tap_x} {
    rect nwell $x1 $y1 $x2 $y2
    rect nsd [expr {$tap_x - 0.25}] [expr {$y1 + 0.3}] [expr {$tap_x + 0.25}] [expr {$y2 - 0.3}]
    rect nsc [expr {$tap_x - 0.15}] [expr {$y1 + 0.4}] [expr {$tap_x + 0.15}] [expr {$y2 - 0.4}]
}

# one bootstrapped switch
proc draw_tile {} {
    global tile_width rail_vss rail_vdd top_track
    set table {
        c1 {phi_reset phi_buf phi_bar}
        c2 {vss well pull pgate boost_bottom gate}
        c3 {gate vdd phi_buf pgate}
        c4 {pgate boost_top gate}
        cm {cross top mid}
    }
    rails $tile_width
    tracks {c1 {phi_reset phi_buf phi_bar}} 0 $tile_width
    tracks [dict create c2 [dict get $table c2]] 5.9 [expr {$tile_width - 0.3}]
    tracks [dict remove $table c1 c2 cm] 0.3 [expr {$tile_width - 0.3}]

    # isolated p-well under the body-switched devices
    rect dnwell 0.1 14.0 12.3 21.2
    rect nwell 0.1 14.0 12.3 15.2
    rect nwell 0.1 20.0 12.3 21.2
    rect nwell 0.1 14.0 1.3 21.2
    rect nwell 11.1 14.0 12.3 21.2
    rect pwell 1.3 15.2 11.1 20.0
    rect nsd 0.35 14.35 11.95 14.95
    rect nsd 0.35 14.35 0.95 19.8
    rect nsd 11.35 14.35 11.95 19.8
    rect nsc 0.45 14.45 11.85 14.85
    rect nsc 0.45 14.85 0.85 19.7
    rect nsc 11.45 14.85 11.85 19.7
    via {via1 via2 via3} 11.65 18.0
    rect metal2 11.5 17.7 11.8 18.3
    rect metal3 11.5 17.7 11.8 18.3

    # well tie of the isolated p-well
    rect psd 10.15 15.6 10.7 16.8
    rect psc 10.25 15.7 10.6 16.7
    rect metal1 10.25 15.25 10.6 16.7
    via via1 10.425 15.4
    rect metal2 10.325 [expr {[track_y c2 1] - 0.15}] 10.525 15.55
    via via2 10.425 [track_y c2 1]

    # switch, input follower, pgate clamp, turn-off pair, well follower
    mos ms nmos 2.5 0.13 6 3.5 iso {mid top mid top mid top mid} gate $table
    mos mi nmos 4 0.13 1 6.2 iso {mid boost_bottom} gate $table
    mos ma nmos 0.5 0.13 1 7.3 iso {pgate boost_bottom} gate $table
    mos md nmos 3 0.13 1 8.4 iso {gate pull} vdd $table
    mos mw nmos 1 0.13 1 9.5 iso {mid well} gate $table

    # plate reset, pgate pull-down, turn-off, well reset
    mos mn nmos 4 0.13 1 11.8 n {boost_bottom vss} phi_reset $table
    mos mk nmos 1 0.13 1 12.9 n {pgate boost_bottom} phi_buf $table
    mos me nmos 3 0.13 1 14.0 n {pull vss} phi_bar $table
    mos mv nmos 0.5 0.13 1 15.1 n {well vss} phi_reset $table

    # middle and top plate bars under the switch
    set y_cross [track_y cm 0]
    set y_top [track_y cm 1]
    set y_mid [track_y cm 2]
    rect metal3 0 [expr {$y_mid - 0.15}] 9.45 [expr {$y_mid + 0.15}]
    rect metal3 0 [expr {$y_cross - 0.15}] 5.18 [expr {$y_cross + 0.15}]
    rect metal3 1.82 [expr {$y_top - 0.15}] 5.85 [expr {$y_top + 0.15}]

    # top plate down to its own track, clear of every middle-node wire
    rect metal4 5.55 [expr {$top_track - 0.15}] 5.85 [expr {$y_top + 0.15}]
    via via3 5.7 $y_top
    via via3 5.7 $top_track
    rect metal3 5.55 [expr {$top_track - 0.15}] [expr {$tile_width - 0.3}] [expr {$top_track + 0.15}]

    # metal copy of the switch's source and drain strips, mirrored about the top bar,
    # with its middle strips on the other side's middle node. The copy gives each top
    # plate the same coupling from both middle nodes, so a differential step on them
    # cancels on the held plates.
    set axis $y_top
    set k 0
    foreach net {cross top cross top cross top cross} {
        set sx [expr {3.5 + ($k - 3) * 0.51}]
        rect metal1 [expr {$sx - 0.15}] [expr {2 * $axis - 18.03}] [expr {$sx + 0.15}] [expr {2 * $axis - 15.35}]
        rect metal2 [expr {$sx - 0.1}] [expr {2 * $axis - 18.07}] [expr {$sx + 0.1}] [expr {2 * $axis - 15.63}]
        via via1 $sx [expr {2 * $axis - 15.6 - 0.7 * ($k % 2)}]
        set bar_y [track_y cm [lsearch -exact {cross top} $net]]
        rect metal2 [expr {$sx - 0.1}] [expr {2 * $axis - 15.8}] [expr {$sx + 0.1}] [expr {$bar_y + 0.15}]
        via via2 $sx $bar_y
        incr k
    }

    # pgate pull-up, then the boost well with recharge and gate drive
    nwell_tap 10.8 23.5 13.0 28.3 12.5
    mos mp pmos 0.3 0.13 1 11.6 p {pgate vdd} phi_buf $table
    rect metal2 12.4 27.6 12.6 [lindex $rail_vdd 1]
    via via1 12.5 27.75
    rect metal1 12.35 23.9 12.65 27.9
    nwell_tap 13.7 23.5 16.9 28.3 16.4
    mos mc pmos 2 0.13 1 14.4 p {vdd boost_top} gate $table
    mos mg pmos 4 0.13 1 15.5 p {gate boost_top} pgate $table
    rect metal1 16.25 23.9 16.55 28.05
    via via1 16.4 28.05
    rect metal2 16.3 28.05 16.5 [track_y c4 1]
    via via2 16.4 [track_y c4 1]

    # links between channels
    link $table boost_bottom 17.2 {} 13.2
    via via4 17.2 13.2 0.2
    link $table gate 17.8
    link $table pgate 18.4
    link $table phi_buf 19.0
    link $table vdd 19.6 {} [expr {[lindex $rail_vdd 0] + 0.6}]
    via via3 19.6 [expr {[lindex $rail_vdd 0] + 0.6}]
    link $table vss 20.2 [expr {[lindex $rail_vss 0] + 0.6}]
    via via3 20.2 [expr {[lindex $rail_vss 0] + 0.6}]
    link $table boost_top 20.8 {} 26.5

    # ring tie to vdd
    rect metal4 11.5 17.85 11.8 [lindex $rail_vdd 1]
    via via3 11.65 [expr {[lindex $rail_vdd 0] + 0.6}]

    # boost capacitor over the tile, top plate out to a stack on the right
    set cap [magic::gencell_makecell sg13g2::cap_cmim w 16.2 l 16.2]
    box values 9.3 16.0 9.3 16.0
    getcell $cap child 0 0 parent 9.3 16.0
    identify cb
    rect metal6 15.0 22.9 21.9 27.4
    rect metal5 20.0 25.5 21.9 27.4
    via via5 20.95 26.45 0.5
    via via4 20.8 26.5 0.2
}

# clock buffer of one channel: phi, bar, buf, late_bar, late, reset
proc draw_buffer {} {
    global buffer_width rail_vdd rows
    set table {
        c1 {phi_reset phi_buf phi_bar phi}
        c2 {vss phi_bar phi_buf - - phi_reset}
        c3 {phi phi_bar phi_buf}
        c4 {phi_bar phi_buf - - phi_reset}
    }
    rails $buffer_width
    tracks {c1 {phi_reset phi_buf phi_bar}} 0 $buffer_width
    tracks {c1 {- - - phi}} 0.3 [expr {$buffer_width - 0.3}]
    tracks [dict remove $table c1] 0.3 [expr {$buffer_width - 0.3}]

    mos mn1 nmos 2 0.13 1 0.8 n {phi_bar vss} phi $table
    mos mn2 nmos 1 0.13 1 1.9 n {phi_buf vss} phi_bar $table

    # delayed reset chain in the middle row, each stage wired to the next within
    # a micron because MN5 and MP4 are deliberately weak
    mos mn4 nmos 0.5 0.13 1 3.0 iso {vss late_bar} - $table
    mos mn5 nmos 0.3 0.2 1 4.1 iso {vss late} late_bar $table
    mos mn3 nmos 1 0.13 1 5.2 iso {vss phi_reset} late $table

    rect nwell 0.1 23.5 6.6 28.3
    rect nsd 5.85 23.8 6.35 28.0
    rect nsc 5.95 23.9 6.25 27.9
    rect metal1 5.95 23.9 6.25 27.9
    via via1 6.1 27.75
    rect metal2 6.0 27.6 6.2 [lindex $rail_vdd 1]
    mos mp1 pmos 4 0.13 1 0.8 p {phi_bar vdd} phi $table
    mos mp2 pmos 2 0.13 1 1.9 p {phi_buf vdd} phi_bar $table
    mos mp4 pmos 0.3 0.2 1 3.0 p {vdd late_bar} - $table
    mos mp5 pmos 1 0.13 1 4.1 p {vdd late} late_bar $table
    mos mp3 pmos 2 0.13 1 5.2 p {vdd phi_reset} late $table

    # gate columns of the chain, n gate contact up to p gate contact
    set n_edge [lindex [dict get $rows iso] 0]
    set p_gate [expr {[lindex [dict get $rows p] 0] - 0.22}]
    foreach {x w} {3.0 0.5 4.1 0.3 5.2 1} {
        rect metal1 [expr {$x - 0.15}] [expr {$n_edge + $w + 0.22}] [expr {$x + 0.15}] $p_gate
    }

    # phi_buf into the first stage beside its column
    set y [track_y c3 2]
    rect metal1 2.25 [expr {$y - 0.15}] 3.15 [expr {$y + 0.15}]
    via {via1 via2} 2.4 $y
    rect metal2 2.15 [expr {$y - 0.15}] 2.65 [expr {$y + 0.15}]

    # each stage output straight up to its p drain, then into the next gate column
    foreach {x n_length p_length next y} {3.0 0.13 0.2 4.1 19.0 4.1 0.2 0.13 5.2 19.6} {
        set n_drain [expr {$x + ($n_length + 0.38) / 2.0}]
        set p_drain [expr {$x + ($p_length + 0.38) / 2.0}]
        rect metal2 [expr {min($n_drain, $p_drain) - 0.1}] [expr {$n_edge + 0.1}] \
            [expr {max($n_drain, $p_drain) + 0.1}] [expr {[lindex [dict get $rows p] 0] + 0.15}]
        rect metal1 [expr {$next - 0.75}] [expr {$y - 0.15}] $next [expr {$y + 0.15}]
        via via1 [expr {$next - 0.6}] $y
    }

    link $table phi 6.9
    link $table phi_bar 7.5
    link $table phi_buf 8.1
    link $table phi_reset 9.9
    link $table vss 6.3 0.6
    via via3 6.3 0.6
}

# one channel: buffer, p tile, n tile, and its middle and top plate wires
proc draw_half {} {
    global buffer_width tile_width top_track passing_top
    set right [expr {$buffer_width + 2 * $tile_width}]
    set tile_n [expr {$buffer_width + $tile_width}]
    box values 0 0 0 0
    getcell sar_switches_buffer child 0 0 parent 0 0
    identify buffer
    getcell sar_switches_tile child 0 0 parent $buffer_width 0
    identify tile_p
    getcell sar_switches_tile child 0 0 parent $tile_n 0
    identify tile_n

    # middle nodes into the p tile's bars from the left
    foreach {index x} {2 -1.15 0 -1.75} {
        set y [track_y cm $index]
        rect metal3 $x [expr {$y - 0.15}] [expr {$buffer_width + 0.3}] [expr {$y + 0.15}]
    }

    # the same middle nodes, swapped, into the n tile over the clock rows
    foreach {y x down_x index} {22.8 -1.75 31.8 2 23.4 -1.15 32.4 0} {
        set bar_y [track_y cm $index]
        rect metal3 $x [expr {$y - 0.15}] [expr {$down_x + 0.15}] [expr {$y + 0.15}]
        rect metal4 [expr {$down_x - 0.15}] [expr {$bar_y - 0.15}] [expr {$down_x + 0.15}] [expr {$y + 0.15}]
        via via3 $down_x $y
        via via3 $down_x $bar_y
        rect metal3 [expr {$down_x - 0.15}] [expr {$bar_y - 0.15}] [expr {$tile_n + 0.3}] [expr {$bar_y + 0.15}]
    }

    # top plates leave on the right, the p tile's under the n tile
    set x [expr {$tile_n - 0.6}]
    rect metal4 [expr {$x - 0.15}] [expr {$passing_top - 0.15}] [expr {$x + 0.15}] [expr {$top_track + 0.15}]
    via via3 $x $top_track
    via via3 $x $passing_top
    rect metal3 [expr {$x - 0.15}] [expr {$passing_top - 0.15}] [expr {$right + 1.0}] [expr {$passing_top + 0.15}]
    rect metal3 [expr {$right - 0.6}] [expr {$top_track - 0.15}] [expr {$right + 1.0}] [expr {$top_track + 0.15}]
}

# build the cells
foreach {cell body} {
    sar_switches_tile draw_tile
    sar_switches_buffer draw_buffer
    sar_switches_half draw_half
} {
    load $cell
    box values 0 0 0 0
    $body
    save $cell
}

load sar_switches
box values 0 0 0 0

# channel A above the vss rail, channel B below as its mirror image
getcell sar_switches_half child 0 0 parent 0 0
identify half_a
getcell sar_switches_half child 0 0 parent 0 -100
identify half_b
select cell half_b
upsidedown
select cell half_b
set bounds [box values]
move to [lindex $bounds 0] [expr {[lindex $bounds 1] - [lindex $bounds 3]}]
select clear

# middle nodes reach both channels by mirrored paths
foreach {net x ys} [list mid_p -1.0 [list [track_y cm 2] 23.4] mid_n -1.6 [list [track_y cm 0] 22.8]] {
    set y [lindex $ys 1]
    rect metal4 [expr {$x - 0.15}] [expr {-$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    foreach y $ys {
        via via3 $x $y
        via via3 $x [expr {-$y}]
    }
    box values $x -0.1 $x 0.1
    label $net FreeSans 0.3 0 0 0 c metal4
}

# vdd rails of both channels joined on the left
set y [expr {[lindex $rail_vdd 0] + 0.6}]
rect metal3 -2.8 [expr {$y - 0.6}] 0 [expr {$y + 0.6}]
rect metal3 -2.8 [expr {-$y - 0.6}] 0 [expr {-$y + 0.6}]
rect metal4 -2.55 [expr {-$y - 0.25}] -2.05 [expr {$y + 0.25}]
via via3 -2.3 $y 0.2
via via3 -2.3 [expr {-$y}] 0.2

# port labels
set right [expr {$buffer_width + 2 * $tile_width}]
foreach {net layer x y} [list \
    top_ap metal3 [expr {$right + 0.8}] $passing_top \
    top_an metal3 [expr {$right + 0.8}] $top_track \
    top_bp metal3 [expr {$right + 0.8}] [expr {-$passing_top}] \
    top_bn metal3 [expr {$right + 0.8}] [expr {-$top_track}] \
    phi_a metal4 6.9 [expr {[track_y c2 0] + 0.3}] \
    phi_b metal4 6.9 [expr {-[track_y c2 0] - 0.3}] \
    vdd metal3 -2.0 [expr {[lindex $rail_vdd 0] + 0.6}] \
    vss metal3 1.0 0 \
] {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values $x $y $x $y
    label $net FreeSans 0.3 0 0 0 c $layer
}
set index 1
foreach net {mid_p mid_n top_ap top_an top_bp top_bn phi_a phi_b vdd vss} {
    select clear
    findlabel $net
    port make $index
    incr index
}

save sar_switches
gds write sar_switches.gds
quit -noprompt
