# Front sampler layout

load front_sampler
set width 93.0
set row 13.8
set mirror 0
set side p
set tracks [dict create]

# Metal3 track levels (name, centre, width): drains and sources drop to the
# channel below the device row, gates rise to the one above it. The drains
# that drive the boosted gate rise too, so that net stays on the lowest
# track above the row. The n side is the mirror of the p side about the
# vertical axis.
set levels {
    L0 1.9 0.6   L1 2.8 0.6   L2 3.6 0.26  L3 4.3 0.26  L4 5.0 0.26
    L5 5.7 0.26  L6 6.4 0.26  L7 7.1 0.26  L8 7.85 0.5
    U4 16.9 0.26 U1 17.6 0.26 U2 18.3 0.26 U3 19.0 0.26 U5 19.7 0.26
    U6 20.4 0.26
}
foreach {name y w} $levels {
    set level_y($name) $y
    set level_w($name) $w
}

# snap to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

# map a p-side x to the side being drawn
proc at {x} {
    global mirror width
    if {$mirror} {
        return [expr {$width - $x}]
    }
    return $x
}

proc rect {layer x0 y0 x1 y1} {
    set a [at $x0]
    set b [at $x1]
    if {$a > $b} {
        lassign [list $b $a] a b
    }
    box [snap $a]um [snap $y0]um [snap $b]um [snap $y1]um
    paint $layer
}

# ring of one layer, inset from the outer edge
proc ring {layer x0 y0 x1 y1 inset thickness} {
    set a [expr {$x0 + $inset}]
    set b [expr {$y0 + $inset}]
    set c [expr {$x1 - $inset}]
    set d [expr {$y1 - $inset}]
    rect $layer $a $b $c [expr {$b + $thickness}]
    rect $layer $a [expr {$d - $thickness}] $c $d
    rect $layer $a $b [expr {$a + $thickness}] $d
    rect $layer [expr {$c - $thickness}] $b $c $d
}

# record a connection of net to a track, for the track's extent
proc use {net level x} {
    global tracks
    dict lappend tracks "$net $level" [at $x]
}

proc via_on_track {layer level x} {
    global level_y
    set y $level_y($level)
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 from a terminal at (x, y) to its track, above or below
proc drop {net level x y} {
    global level_y
    set track $level_y($level)
    if {$track < $y} {
        rect metal2 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] $y
    } else {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$track + 0.15}]
    }
    via_on_track via2 $level $x
    use $net $level $x
}

# Metal2 from a terminal straight into the vss rail
proc to_vss {x y} {
    rect metal2 [expr {$x - 0.1}] 0.6 [expr {$x + 0.1}] $y
}

# Metal4 riser joining a net's tracks
proc riser {net x half levels} {
    global level_y
    set ys {}
    foreach level $levels {
        lappend ys $level_y($level)
        via_on_track via3 $level $x
        use $net $level $x
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# kit device centred on (x, row); the n side gets the mirror image
proc mos {name type w l x {nf 1}} {
    global row mirror side
    box 0 0 0 0
    magic::gencell sg13g2::$type $name$side w $w l $l nf $nf guard 0 viagate 0
    select cell $name$side
    lassign [box values] x0 y0 x1 y1
    move to [snap [expr {[at $x] - ($x1 - $x0) / 2}]]um [snap [expr {$row - ($y1 - $y0) / 2}]]um
    if {$mirror} {
        sideways
    }
    select clear
}

# one device and its terminals: drain and source go down, the gate up
proc fet {name type w l x drain source gate} {
    global row
    mos $name $type $w $l $x
    set offset [expr {$l / 2 + 0.19}]
    foreach {net dx} [list $drain -$offset $source $offset] {
        set pin [expr {$x + $dx}]
        lassign $net node level
        if {$node eq "vss"} {
            to_vss $pin $row
        } else {
            drop $node $level $pin $row
        }
    }
    set top [expr {$row + $w / 2 + 0.22}]
    set bottom [expr {$row - $w / 2 - 0.22}]
    gate_via $x $top
    rect metal1 [expr {$x - 0.14}] [expr {$bottom - 0.27}] [expr {$x + 0.14}] [expr {$bottom + 0.08}]
    drop {*}$gate $x [expr {$top + 0.02}]

    # widen the small contacts of a 0.3 um device outward to the Metal1 area
    if {$w < 0.5} {
        rect metal1 [expr {$x - $offset - 0.3}] [expr {$row - 0.105}] [expr {$x - $offset + 0.15}] [expr {$row + 0.105}]
        rect metal1 [expr {$x + $offset - 0.15}] [expr {$row - 0.105}] [expr {$x + $offset + 0.3}] [expr {$row + 0.105}]
    }
}

# a device whose drain drives a net on the gate tracks: the drain rises,
# the source drops and the gate leaves from the bottom contact, its via
# set below the device and to the drain side to clear the source drop
proc fet_up {name type w l x drain source gate} {
    global row
    mos $name $type $w $l $x
    set offset [expr {$l / 2 + 0.19}]
    set pin [expr {$x - $offset}]
    drop {*}$drain $pin $row
    drop {*}$source [expr {$x + $offset}] $row
    set top [expr {$row + $w / 2 + 0.22}]
    set bottom [expr {$row - $w / 2 - 0.22}]
    rect metal1 [expr {$x - 0.14}] [expr {$top - 0.08}] [expr {$x + 0.14}] [expr {$top + 0.27}]
    rect metal1 [expr {$x - 0.14}] [expr {$bottom - 0.8}] [expr {$x + 0.14}] [expr {$bottom + 0.08}]
    rect metal1 [expr {$x - 0.33}] [expr {$bottom - 0.8}] [expr {$x + 0.14}] [expr {$bottom - 0.5}]
    rect via1 [expr {$x - 0.275}] [expr {$bottom - 0.75}] [expr {$x - 0.075}] [expr {$bottom - 0.55}]
    drop {*}$gate [expr {$x - 0.175}] [expr {$bottom - 0.5}]
}

# via on a gate contact, set 0.17 um outward to clear the drain and
# source vias, which reach closer to the gate when the kit draws no
# gate via
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.14}] [expr {$y - 0.08}] [expr {$x + 0.14}] [expr {$y + 0.32}]
    rect via1 [expr {$x - 0.1}] [expr {$y + 0.07}] [expr {$x + 0.1}] [expr {$y + 0.27}]
}

# tap contact at (x, y) taken to a track
proc tap_drop {net level x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    drop $net $level $x [expr {$y + 0.145}]
}

# tap strip of one type with its contacts
proc tap {type x0 y0 x1 y1} {
    rect $type $x0 $y0 $x1 $y1
    rect ${type}c [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

# one side of the sampler
proc half {} {
    global row side level_y tracks
    set s $side
    set in [expr {$s eq "p" ? "inp" : "inn"}]

    # isolated p-well: nBuLay, nwell ring with its vdd tie, well tie
    set d [list 1.0 [expr {$row - 4.87}] 17.6 [expr {$row + 4.87}]]
    lassign $d x0 y0 x1 y1
    rect dnwell {*}$d
    ring nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] 0 2.0
    ring ntap {*}$d 0.25 1.0
    ring ntapc {*}$d 0.45 0.6
    rect pwell [expr {$x0 + 1.5}] [expr {$y0 + 1.5}] [expr {$x1 - 1.5}] [expr {$y1 - 1.5}]
    tap_drop vdd L8 1.75 [expr {$y0 + 0.75}]
    tap ptap 14.3 [expr {$row - 1.5}] 15.1 [expr {$row + 1.5}]
    tap_drop well_$s L3 14.7 [expr {$row - 1.0}]

    # main switch: eight fingers, drains to the input and sources to the middle node
    mos MS sg13_lv_nmos 2.5 0.13 5.7 8
    for {set j 0} {$j <= 8} {incr j} {
        set x [expr {5.7 + ($j - 4) * 0.51}]
        if {$j % 2 == 0} {
            drop $in L1 $x $row
        } else {
            drop mid_$s L0 $x $row
        }
    }
    set y [expr {$row + 1.47}]
    rect metal1 3.7 [expr {$y - 0.105}] 7.7 [expr {$y + 0.32}]
    rect metal1 3.7 [expr {$row - 1.575}] 7.7 [expr {$row - 1.365}]
    foreach k {1 6} {
        set x [expr {5.7 + ($k - 3.5) * 0.51}]
        gate_via $x $y
        drop gate_$s U4 $x [expr {$y + 0.02}]
    }

    # body-switched devices in the isolated well
    fet MW sg13_lv_nmos 1.0 0.13 9.1 [list $in L1] [list well_$s L3] [list gate_$s U4]
    fet MI sg13_lv_nmos 4.0 0.13 10.5 [list $in L1] [list boost_bottom_$s L2] [list gate_$s U4]
    fet MA sg13_lv_nmos 0.5 0.13 11.9 [list pgate_$s L6] [list boost_bottom_$s L2] [list gate_$s U4]
    fet_up MD sg13_lv_nmos 4.0 0.13 13.3 [list gate_$s U4] [list pull_$s L4] [list vdd L8]

    # boost nwell next to the switch: recharge and gate devices, tied to
    # the capacitor top
    rect nwell 20.4 [expr {$row - 2.6}] 25.8 [expr {$row + 2.6}]
    tap ntap 20.9 [expr {$row - 1.5}] 21.9 [expr {$row + 1.5}]
    tap_drop boost_top_$s L7 21.4 [expr {$row - 1.0}]
    fet MC sg13_lv_pmos 2.0 0.13 23.2 [list vdd L8] [list boost_top_$s L7] [list gate_$s U4]
    fet_up MG sg13_lv_pmos 4.0 0.13 24.6 [list gate_$s U4] [list boost_top_$s L7] [list pgate_$s L6]

    # substrate devices
    fet MN sg13_lv_nmos 4.0 0.13 27.3 [list boost_bottom_$s L2] [list vss] [list clk_reset U1]
    fet MK sg13_lv_nmos 1.0 0.13 28.7 [list pgate_$s L6] [list boost_bottom_$s L2] [list clk_buf U2]
    fet ME sg13_lv_nmos 4.0 0.13 30.1 [list pull_$s L4] [list vss] [list clk_bar U3]
    fet MV sg13_lv_nmos 0.5 0.13 31.5 [list well_$s L3] [list vss] [list clk_reset U1]

    # vdd nwell: pull-up that parks the gate device
    rect nwell 33.2 [expr {$row - 2.0}] 36.6 [expr {$row + 2.0}]
    tap ntap 33.7 [expr {$row - 1.5}] 34.7 [expr {$row + 1.5}]
    tap_drop vdd L8 34.2 [expr {$row - 1.0}]
    fet MP sg13_lv_pmos 0.3 0.13 35.6 [list pgate_$s L6] [list vdd L8] [list clk_buf U2]

    # boost capacitor above the channels, bottom plate on a Metal5 tab
    # and top plate brought down on TopMetal1 to a Metal5 pad
    set cap_x 7.0
    set cap_y 25.1
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim CB$s w 18.4 l 18.4
    select cell CB$s
    move to [snap [expr {min([at $cap_x], [at [expr {$cap_x + 19.6}]])}]]um [snap $cap_y]um
    select clear
    set y [expr {$cap_y - 1.6}]
    rect metal5 17.5 $y 18.5 [expr {$y + 1.65}]
    rect via4 17.7 [expr {$y + 0.2}] 18.3 [expr {$y + 0.8}]
    riser boost_bottom_$s 18.0 0.15 {L2}
    rect metal4 17.85 3.45 18.15 [expr {$y + 0.2}]
    rect metal4 17.7 [expr {$y + 0.1}] 18.3 [expr {$y + 0.9}]
    set y [expr {$cap_y - 3.1}]
    rect metal6 21.5 $y 23.5 [expr {$y + 4.6}]
    rect metal5 21.5 $y 23.5 [expr {$y + 2.1}]
    rect via5 21.8 [expr {$y + 1.0}] 23.2 [expr {$y + 1.9}]
    rect via4 22.2 [expr {$y + 0.1}] 22.8 [expr {$y + 0.7}]
    riser boost_top_$s 22.5 0.15 {L7}
    rect metal4 22.35 6.95 22.65 [expr {$y + 0.1}]
    rect metal4 22.2 $y 22.8 [expr {$y + 0.8}]
}

# both sides
foreach {side mirror} {p 0 n 1} {
    half
}
set side p
set mirror 0

# pins of the signal paths at the outer edges
use inp L1 0
use mid_p L0 0
use inn L1 $width
use mid_n L0 $width

# clock buffer: fclk inverted twice, and a slow pair delaying the plate reset
set x 38.1
foreach {name w l drain gate} {
    MN1 2.0 0.13 {clk_bar L2} {fclk U4}
    MN2 1.0 0.13 {clk_buf L3} {clk_bar U3}
    MN3 1.0 0.13 {clk_reset L6} {clk_late U5}
    MN4 0.5 0.13 {clk_late_bar L4} {clk_buf U2}
    MN5 0.3 0.2 {clk_late L5} {clk_late_bar U6}
} {
    set side ""
    fet $name sg13_lv_nmos $w $l $x $drain {vss} $gate
    set x [expr {$x + 1.4}]
}
rect nwell 45.3 [expr {$row - 2.6}] 54.8 [expr {$row + 2.6}]
tap ntap 45.8 [expr {$row - 1.5}] 46.8 [expr {$row + 1.5}]
tap_drop vdd L8 46.3 [expr {$row - 1.0}]
set x 48.1
foreach {name w l drain gate} {
    MP1 4.0 0.13 {clk_bar L2} {fclk U4}
    MP2 2.0 0.13 {clk_buf L3} {clk_bar U3}
    MP3 2.0 0.13 {clk_reset L6} {clk_late U5}
    MP4 0.3 0.2 {clk_late_bar L4} {clk_buf U2}
    MP5 1.0 0.13 {clk_late L5} {clk_late_bar U6}
} {
    set side ""
    fet $name sg13_lv_pmos $w $l $x $drain {vdd L8} $gate
    set x [expr {$x + 1.4}]
}
riser clk_bar 38.8 0.15 {L2 U3}
riser clk_buf 40.2 0.15 {L3 U2}
riser clk_late_bar 41.6 0.15 {L4 U6}
riser clk_late 43.0 0.15 {L5 U5}
riser clk_reset 44.4 0.15 {L6 U1}

# supply rails: vss on a tap strip at the bottom, vdd at the top,
# joined to the vdd track by risers at the edges and on the axis
set top 45.3
tap ptap 0.1 0.1 [expr {$width - 0.1}] 1.1
rect metal1 0 0 $width 1.2
rect via1 0.2 0.2 [expr {$width - 0.2}] 1.0
rect metal2 0 0 $width 1.2
rect metal3 0 $top $width [expr {$top + 1.2}]
foreach x [list 0.6 [expr {$width / 2}] [expr {$width - 0.6}]] {
    riser vdd $x 0.3 {L8}
    rect metal4 [expr {$x - 0.3}] 7.7 [expr {$x + 0.3}] [expr {$top + 1.0}]
    rect via3 [expr {$x - 0.2}] [expr {$top + 0.4}] [expr {$x + 0.2}] [expr {$top + 0.8}]
}

# Metal3 tracks over the extent of their connections
dict for {key xs} $tracks {
    lassign $key net level
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    set low [expr {max($low, 0)}]
    set high [expr {min($high, $width)}]
    set y $level_y($level)
    set h [expr {$level_w($level) / 2}]
    rect metal3 $low [expr {$y - $h}] $high [expr {$y + $h}]
}

# labels of each side's inner nets
foreach {side mirror} {p 0 n 1} {
    foreach {net level} {gate U4 boost_top L7 boost_bottom L2 well L3 pgate L6 pull L4} {
        set xs [dict get $tracks "${net}_$side $level"]
        set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2 + 0.35}]
        box [snap $x]um [snap $level_y($level)]um [snap $x]um [snap $level_y($level)]um
        label ${net}_$side c metal3
    }
}

# ports in the schematic's order
set pins [list \
    inp 0.05 $level_y(L1) metal3 \
    inn [expr {$width - 0.05}] $level_y(L1) metal3 \
    mid_p 0.05 $level_y(L0) metal3 \
    mid_n [expr {$width - 0.05}] $level_y(L0) metal3 \
    fclk 45.0 $level_y(U4) metal3 \
    vdd [expr {$width / 2 - 2}] [expr {$top + 0.6}] metal3 \
    vss [expr {$width / 2}] 0.1 metal2]
set index 1
foreach {name x y layer} $pins {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make $index
    incr index
}

save front_sampler
gds write front_sampler.gds
quit -noprompt
