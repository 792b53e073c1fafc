# comparator layout

# drawing helpers, lengths in um
proc f {v} { return [format %.3f $v] }

proc rect {layer x0 y0 x1 y1} {
    box [f [expr {min($x0, $x1)}]]um [f [expr {min($y0, $y1)}]]um \
        [f [expr {max($x0, $x1)}]]um [f [expr {max($y0, $y1)}]]um
    paint $layer
}

proc via {layer x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Wires of metal2 to metal4 are 0.2 wide. Tracks sit on a 0.42 pitch and
# keep 0.8 apart end to end, so that a later extension has room.
set pitch 0.42
set track_gap 0.8
set gap 0.45

# capacitor array: 1.15 um MIM units on 2.36 um bottom plates
set cap_unit 1.15
set plate 2.36
set cap_pitch 2.6
set cap_columns 6
set axis_gap 1.0
set outer_shift 0.7

set pins {}
set tracks {}

# Place one kit MOS and register its pins; nets are {even_stripes odd_stripes
# gate}. Single fingers up to 0.5 um wide get their gate contact drawn here,
# further out than the kit's, because the kit's own contact and via sit
# closer than the metal1, metal2 and via1 spacing to the drain contacts.
proc mos {name model w l nf nets x y dir} {
    global pins drawing
    lassign $nets even odd gate
    set narrow [expr {$nf == 1 && $w <= 0.5}]
    set side [expr {$dir eq "up" ? -1 : 1}]
    # Wide stripes get one via1 at the end their stub leaves from, not a
    # metal2 strip along the whole stripe, which would double the coupling
    # between neighbouring source and drain stripes.
    if {$narrow} {
        set options {topc 0 botc 0}
    } elseif {$dir eq "up"} {
        set options {topc 0 botc 1 viasrc -1 viadrn -1}
    } else {
        set options {topc 1 botc 0 viasrc +1 viadrn +1}
    }
    box [f $x]um [f $y]um [f $x]um [f $y]um
    magic::gencell sg13g2::$model $name w $w l $l nf $nf guard 0 {*}$options
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] ix0 iy0
    load $drawing
    set cx [expr {$x0 - $ix0}]
    set cy [expr {$y0 - $iy0}]

    # Source and drain stripes; their stubs start at the far half of the
    # stripe to keep clear of the gate's. Narrow stripes get more metal1
    # than the kit draws, for the minimum metal1 area.
    set finger [expr {$l + 0.38}]
    set contact [expr {$l / 2.0 + ($narrow && $w < 0.3 ? 0.22 : 0.19)}]
    if {$narrow} {
        set centre $cy
    } elseif {$dir eq "up"} {
        set centre [expr {$y0 + 0.15 + $w / 2.0 + 0.22}]
    } else {
        set centre [expr {$y1 - 0.15 - $w / 2.0 - 0.22}]
    }
    set sy [expr {$centre - $side * max(0, $w / 2.0 - 0.15)}]
    for {set i 0} {$i <= $nf} {incr i} {
        if {$nf == 1} {
            set sx [expr {$cx + ($i ? $contact : -$contact)}]
        } else {
            set sx [expr {$cx + ($i - $nf / 2.0) * $finger}]
        }
        if {$narrow} {
            rect metal1 [expr {$sx - 0.15}] [expr {$cy + $side * 0.105}] [expr {$sx + 0.15}] [expr {$cy - $side * 0.27}]
        }
        set net [expr {$i % 2 ? $odd : $even}]
        lappend pins [list $net $sx $sy $dir]
    }

    # gate contacts on the side away from the stripes' channel
    set other [expr {$dir eq "up" ? "down" : "up"}]
    if {$narrow} {
        set reach [expr {max(0.105, $w / 2.0) + 0.42}]
        set gy [expr {$cy + $side * $reach}]
        rect poly [expr {$cx - $l / 2.0}] [expr {$cy + $side * $w / 2.0}] [expr {$cx + $l / 2.0}] $gy
        rect poly [expr {$cx - 0.15}] [expr {$gy - 0.15}] [expr {$cx + 0.15}] [expr {$gy + 0.15}]
        rect polycont [expr {$cx - 0.08}] [expr {$gy - 0.08}] [expr {$cx + 0.08}] [expr {$gy + 0.08}]
        rect metal1 [expr {$cx - 0.15}] [expr {$gy - $side * 0.15}] [expr {$cx + 0.15}] [expr {$gy + $side * 0.21}]
        via via1 $cx $gy
        rect metal2 [expr {$cx - 0.1}] [expr {$gy - 0.15}] [expr {$cx + 0.1}] [expr {$gy + 0.15}]
        lappend pins [list $gate $cx $gy $other]
    } else {
        set gy [expr {$dir eq "up" ? $y0 + 0.15 : $y1 - 0.15}]
        set first [expr {$cx + (0.5 - $nf / 2.0) * $finger}]
        set last [expr {$cx + ($nf / 2.0 - 0.5) * $finger}]
        # one bar over the contacts of every finger
        if {$nf > 1} {
            rect metal1 [expr {$first - 0.2}] [expr {$gy - 0.105}] [expr {$last + 0.2}] [expr {$gy + 0.105}]
        }
        for {set i 0} {$i < $nf} {incr i} {
            lappend pins [list $gate [expr {$first + $i * $finger}] $gy $other]
        }
    }
    return [list $x1 [expr {max($y1, $gy + 0.25)}] [expr {min($y0, $gy - 0.25)}]]
}

# substrate or well tie with a metal2 pad
proc tap {kind net x y dir} {
    global pins
    set cx [expr {$x + 0.25}]
    set cy [expr {$y + 0.5}]
    rect $kind $x $y [expr {$x + 0.5}] [expr {$y + 1.0}]
    rect ${kind}c [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
    rect metal1 [expr {$cx - 0.15}] [expr {$cy - 0.35}] [expr {$cx + 0.15}] [expr {$cy + 0.35}]
    via via1 $cx $cy
    rect metal2 [expr {$cx - 0.1}] [expr {$cy - 0.15}] [expr {$cx + 0.1}] [expr {$cy + 0.15}]
    lappend pins [list $net $cx $cy $dir]
    return [list [expr {$x + 0.5}] [expr {$y + 1.0}] $y]
}

# Re-arm timer resistor in four straight segments joined in metal2, both
# ends facing the channel below. The kit's snaked rppd is not used because
# Magic extracts it with its two ends shorted.
proc resistor {name nets x y} {
    global pins
    lassign $nets head tail
    set heads {}
    for {set i 0} {$i < 4} {incr i} {
        set sx [expr {$x + $i * 1.2}]
        box [f $sx]um [f $y]um [f $sx]um [f $y]um
        magic::gencell sg13g2::rppd ${name}_$i w 0.5 l 14 nx 1 bar 0 guard 0
        select cell ${name}_$i
        lassign [box values] x0 y0 x1 y1
        lappend heads [list [expr {($x0 + $x1) / 2.0}] [expr {$y0 + 0.15}] [expr {$y1 - 0.15}]]
    }
    foreach {a b end} {0 1 top 1 2 bottom 2 3 top} {
        lassign [lindex $heads $a] ax abottom atop
        lassign [lindex $heads $b] bx
        set hy [expr {$end eq "top" ? $atop : $abottom}]
        rect metal2 [expr {$ax - 0.18}] [expr {$hy - 0.18}] [expr {$bx + 0.18}] [expr {$hy + 0.18}]
    }
    lassign [lindex $heads 0] hx hy
    lappend pins [list $head $hx $hy down]
    lassign [lindex $heads 3] hx hy
    lappend pins [list $tail $hx $hy down]
    return [list $x1 $y1 $y0]
}

# Rows of devices, bottom to top. Each row sends its source and drain pins
# to the channel on its "dir" side and its gates to the other side.
set widths {}
proc item_width {item} {
    global widths
    lassign $item kind name model w l nf
    if {[dict exists $widths $name]} {return [dict get $widths $name]}
    switch $kind {
        tap {return 0.5}
        res {return 4.1}
        default {
            set width [expr {$nf * ($l + 0.38) + 0.36}]
            if {[string match *pmos $model]} {set width [expr {$width + 0.62}]}
            return $width
        }
    }
}

proc place_row {kind dir items y} {
    global gap widths
    set total 0
    foreach item $items {set total [expr {$total + [item_width $item] + $gap}]}
    set x [expr {-($total - $gap) / 2.0}]
    set top $y
    set bottom $y
    set xmin $x
    foreach item $items {
        lassign $item type name model w l nf nets turn
        set side [expr {$turn eq "" ? $dir : $turn}]
        switch $type {
            tap {
                set tie [expr {$kind eq "P" ? "ntap" : "ptap"}]
                set net [expr {$kind eq "P" ? "vdd" : "vss"}]
                lassign [tap $tie $net $x $y $dir] x1 y1 y0
            }
            res {lassign [resistor $name $nets $x $y] x1 y1 y0}
            default {lassign [mos $name $model $w $l $nf $nets $x $y $side] x1 y1 y0}
        }
        set top [expr {max($top, $y1)}]
        set bottom [expr {min($bottom, $y0)}]
        if {$type ne "tap"} {dict set widths $name [expr {$x1 - $x}]}
        set x [expr {$x1 + $gap}]
    }
    if {$kind eq "P"} {
        rect nwell [expr {$xmin - 0.4}] [expr {$y - 0.4}] [expr {$x - $gap + 0.4}] [expr {$top + 0.4}]
    }
    return [list $bottom $top]
}

proc n {name w l nf nets {turn ""}} {return [list mos $name sg13_lv_nmos $w $l $nf $nets $turn]}
proc p {name w l nf nets {turn ""}} {return [list mos $name sg13_lv_pmos $w $l $nf $nets $turn]}
set T {tap}

set rows {}

# trim pull-downs, the resets of xp and xn at the ends, start buffer in
# the middle
lappend rows [list N up [list $T \
    [n M84 0.3 0.13 1 {xp vss sb}] \
    [n M70 0.15 0.13 1 {tp0 trim0 startd}] [n M71 0.2 0.13 1 {tp0 vss s1b}] \
    [n M73 0.2 0.13 1 {tp1 trim1 startd}] [n M74 0.4 0.13 1 {tp1 vss s1b}] \
    [n M76 0.4 0.13 1 {tp2 trim2 startd}] [n M77 0.8 0.13 1 {tp2 vss s1b}] \
    [n M79 0.8 0.13 1 {tp3 trim3 startd}] [n M80 1.6 0.13 1 {tp3 vss s1b}] \
    [n M63 3.2 0.13 1 {tp4 vss s1b}] [n M64 3.2 0.13 1 {tp4 vss trim4}] \
    [n M38 0.3 0.13 1 {sb vss start}] [n M40 0.6 0.13 1 {s1 vss sb}] \
    [n M42 2 0.13 1 {s1b vss s1}] [n M44 2 0.13 1 {startd vss s1b}] \
    [n M47 0.2 0.13 1 {tn0 vss s1b}] [n M48 0.2 0.13 1 {tn0 vss trim0}] \
    [n M51 0.4 0.13 1 {tn1 vss s1b}] [n M52 0.4 0.13 1 {tn1 vss trim1}] \
    [n M55 0.8 0.13 1 {tn2 vss s1b}] [n M56 0.8 0.13 1 {tn2 vss trim2}] \
    [n M59 1.6 0.13 1 {tn3 vss s1b}] [n M60 1.6 0.13 1 {tn3 vss trim3}] \
    [n M82 1.6 0.13 1 {tn4 trim4 startd}] [n M83 3.2 0.13 1 {tn4 vss s1b}] \
    [n M67 0.2 0.13 1 {tn5 vss s1b}] [n M68 0.2 0.13 1 {tn5 vss tm}] \
    [n M85 0.3 0.13 1 {xn vss sb}] $T]]

# trim pull-ups, start buffer in the middle
lappend rows [list P up [list $T \
    [p M69 0.4 0.13 1 {tp0 trim0 s1b}] [p M72 0.8 0.13 1 {tp1 trim1 s1b}] \
    [p M75 1.6 0.13 1 {tp2 trim2 s1b}] [p M78 3.2 0.13 1 {tp3 trim3 s1b}] \
    [p M61 2.13 0.13 3 {tp4a vdd trim4}] [p M62 2.13 0.13 3 {tp4a tp4 s1b}] \
    [p M37 0.6 0.13 1 {sb vdd start}] [p M39 1.2 0.13 1 {s1 vdd sb}] $T \
    [p M41 4 0.13 1 {s1b vdd s1}] [p M43 4 0.13 1 {startd vdd s1b}] \
    [p M45 0.4 0.13 1 {tn0a vdd trim0}] [p M46 0.4 0.13 1 {tn0 tn0a s1b}] \
    [p M49 0.8 0.13 1 {tn1a vdd trim1}] [p M50 0.8 0.13 1 {tn1 tn1a s1b}] \
    [p M53 1.6 0.13 1 {tn2a vdd trim2}] [p M54 1.6 0.13 1 {tn2 tn2a s1b}] \
    [p M57 3.2 0.13 1 {tn3a vdd trim3}] [p M58 3.2 0.13 1 {tn3 tn3a s1b}] \
    [p M81 2.13 0.13 3 {tn4 trim4 s1b}] \
    [p M65 0.4 0.13 1 {tn5a vdd tm}] [p M66 0.4 0.13 1 {tn5 tn5a s1b}] $T]]

# the capacitor arrays go between rows 1 and 2
set cap_row 2

# input pair in units of two fingers, B A A B repeated three times, with a
# shorted dummy at each end
set A {tail dp inp}
set B {tail dn inn}
set pair [list $T [n D0 2 0.45 1 {vss vss vss}]]
foreach {side index} {B 0 A 1 A 2 B 3 B 4 A 5 A 6 B 7 B 8 A 9 A 10 B 11} {
    lappend pair [n U$index 2 0.45 2 [set $side]]
}
lappend pair [n D1 2 0.45 1 {vss vss vss}] $T
lappend rows [list N up $pair]

# Latch, tail and output pull-downs in one row, mirrored about the axis.
# The tail alone faces the pair's tracks with its drains; the others put
# their gates there and their drains into the channel shared with the
# latch loads above. The tail is drawn as ten 1 um fingers rather than
# five of 2 um, so that its stripes are symmetric too. Each output
# inverter stands on the side of the latch device whose gate it shares.
lappend rows [list N up [list $T \
    [n M14 2 0.13 1 {outn vss lb}] [n D2 3 0.3 1 {vss vss vss}] \
    [n M3 3 0.3 1 {dp la lb}] [n M2 1 0.13 10 {vss tail ck} down] \
    [n M4 3 0.3 1 {lb dn la}] [n D3 3 0.3 1 {vss vss vss}] \
    [n M12 2 0.13 1 {vss outp la}] $T]]

# latch loads, resets and output pull-ups, the right half mirrored
lappend rows [list P down [list $T \
    [p M13 1.5 0.13 1 {outn vdd lb}] [p M9 2.5 0.13 1 {dp vdd ck}] \
    [p M7 1.5 0.13 1 {la vdd ck}] [p D4 1 0.13 1 {vdd vdd vdd}] \
    [p M5 1 0.13 1 {vdd la lb}] [p M6 1 0.13 1 {lb vdd la}] \
    [p D5 1 0.13 1 {vdd vdd vdd}] [p M8 1.5 0.13 1 {vdd lb ck}] \
    [p M10 2.5 0.13 1 {vdd dn ck}] [p M11 1.5 0.13 1 {vdd outp la}] $T]]

# valid and re-arm pull-downs, the outn side on the left
lappend rows [list N up [list $T \
    [n M101 0.22 0.3 1 {outn vss nv}] [n M103 0.3 0.13 1 {outn vss outp}] \
    [n M18 0.5 0.13 1 {nv vss outn}] [n M90 0.5 0.13 1 {pre vss outn}] \
    [n M91 0.5 0.13 1 {vss pre ckb}] [n M89 0.5 0.13 1 {vss pre outp}] \
    [n M17 0.5 0.13 1 {vss nv outp}] [n M102 0.3 0.13 1 {vss outp outn}] \
    [n M100 0.22 0.3 1 {vss outp nv}] $T]]

# clock driver, valid and re-arm pull-ups
lappend rows [list P up [list $T \
    [p M23 0.3 0.13 1 {nstop vdd stop}] [p M25 2 0.13 1 {ckb vdd startd}] \
    [p M26 2 0.13 1 {ckb vdd nstop}] [p M27 2 0.13 1 {ckb vdd nvd}] \
    [p M33 1 0.13 1 {g4 vdd ready}] [p M34 1 0.13 1 {ckb g4 ck}] \
    [p M35 2 0.13 4 {vdd ck ckb}] [p M15 2 0.13 1 {nv1 vdd outp}] \
    [p M16 2 0.13 1 {nv nv1 outn}] [p M86 1 0.13 1 {pq1 vdd outp}] \
    [p M87 1 0.13 1 {pq2 pq1 outn}] [p M88 1 0.13 1 {pre pq2 ckb}] \
    [p M92 2 0.13 1 {preb vdd pre}] [p M94 4 0.13 1 {tmr vdd preb}] \
    [p M97 1 0.13 1 {ready vdd tmr}] [p M19 0.36 0.38 1 {dly1 vdd nv}] \
    [p M21 1 0.13 1 {nvd vdd dly1}] $T]]

# clock gate, valid delay and re-arm timer
lappend rows [list N down [list $T \
    [n M24 0.15 0.13 1 {nstop vss stop}] [n M28 2 0.13 2 {g1 ckb nvd}] \
    [n M29 2 0.13 2 {g2 g1 nstop}] [n M30 2 0.13 2 {g3 g2 startd}] \
    [n M31 2 0.13 2 {g3 vss ready}] [n M32 2 0.13 2 {g3 vss ck}] \
    [n M36 1 0.13 4 {vss ck ckb}] [n M20 1 0.13 1 {dly1 vss nv}] \
    [n M22 0.36 0.38 1 {nvd vss dly1}] [n M93 1 0.13 1 {preb vss pre}] \
    [n M95 2 0.13 1 {tmrq vss preb}] [list res R1 rppd 0 0 0 {tmr tmrq}] \
    [n M96 2 1 1 {vss vss tmr}] [n M98 0.5 0.13 1 {ready vss tmr}] \
    [n M99 0.3 0.13 1 {tmr vss ready}] $T]]

# Pins of each row are found by drawing it in a scratch cell, because the
# channel heights depend on where the pins land. The second pass places
# each device by its true width, learnt in the first, as the final drawing
# will.
set nrows [llength $rows]
foreach pass {1 2} {
    set drawing comparator_plan$pass
    load $drawing
    for {set k 0} {$k < $nrows} {incr k} {
        lassign [lindex $rows $k] kind dir items
        set pins {}
        set y [expr {100.0 * $k}]
        lassign [place_row $kind $dir $items $y] bottom top
        set row_pins($k) $pins
        set row_below($k) [expr {$y - $bottom}]
        set row_above($k) [expr {$top - $y}]
    }
}
set drawing comparator
load $drawing
set pins {}

# Trim and coupling capacitors: two arrays mirrored about the axis, xp on
# the left. Units are drawn here because the kit's generator stops at 2 um.
proc mirror_net {net} {
    set map {xp xn inp inn vss tn5 tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4}
    return [dict get $map $net]
}

proc column_x {sign c} {
    global axis_gap plate cap_pitch outer_shift
    set x [expr {$axis_gap / 2.0 + $plate / 2.0 + $c * $cap_pitch}]
    if {$c >= 4} {set x [expr {$x + $outer_shift}]}
    return [expr {$sign * $x}]
}

# Trim units of one side by row, the row next to the coupling units first;
# bits 4 to 0 and the test-mode half step (5) spread over the array.
# The units on the array's edges see more of the xp sheet. Their bits are
# chosen so that, at code 0, bit 4 on one side and bits 0 to 3 and 5 on
# the other move the same edge capacitance.
set trim_rows {
    {4 3 4 2 4 3}
    {4 4 1 4 3 4}
    {4 2 4 0 4 2}
    {3 4 1 4 3 4}
    {3 4 2 5 4 3}
}
set coupling_trim {3 4}
set trim_net {tp0 tp1 tp2 tp3 tp4 vss}

# Units of both arrays as {net_of_bottom_plate x y bus_slot}, y from the
# array's lower edge. The coupling row holds four units on inp and, past a
# wider gap for the TopMetal1 spacing, two more trim units of bit 4.
set coupling_y [expr {4 * $cap_pitch + 3.4 + $plate / 2.0}]
set units {}
set stacks {}
foreach sign {-1 1} {
    for {set r 0} {$r < 5} {incr r} {
        set cy [expr {$coupling_y - 3.4 - $r * $cap_pitch}]
        set bus {}
        foreach bit [lindex $trim_rows $r] {
            set net [lindex $trim_net $bit]
            if {$sign > 0} {set net [mirror_net $net]}
            if {$net ni $bus} {lappend bus $net}
        }
        for {set c 0} {$c < $cap_columns} {incr c} {
            set net [lindex $trim_net [lindex $trim_rows $r $c]]
            if {$sign > 0} {set net [mirror_net $net]}
            set slot_y [expr {$cy - $plate / 2.0 + 0.3 + [lsearch $bus $net] * $pitch}]
            lappend units [list $net [column_x $sign $c] $cy $slot_y]
        }
    }
    set pick [expr {$sign < 0 ? "xp" : "xn"}]
    set plate_y [expr {$coupling_y - $plate / 2.0 + 0.3}]
    for {set c 0} {$c < $cap_columns} {incr c} {
        if {$c < 4} {
            lappend units [list $pick [column_x $sign $c] $coupling_y $plate_y]
        } else {
            # bit 4 two slots above the xp bus, bit 3 three, so that no trim
            # bus runs beside xp's
            set bit [lindex $coupling_trim [expr {$c - 4}]]
            set net [lindex $trim_net $bit]
            if {$sign > 0} {set net [mirror_net $net]}
            lappend units [list $net [column_x $sign $c] $coupling_y [expr {$plate_y + (6 - $bit) * $pitch}]]
        }
    }
    set outer [column_x $sign [expr {$cap_columns - 1}]]
    lappend stacks [list $pick [expr {$outer + $sign * ($plate / 2.0 + 0.55)}] $plate_y]
}
set cap_edge [expr {[column_x 1 [expr {$cap_columns - 1}]] + $plate / 2.0 + 0.55 + 0.82}]

# Ports and the edge each leaves by; the first channel that carries a port
# runs its track out to that edge.
set left_ports {inp inn start stop trim4 trim3 trim2 trim1 trim0 tm}
set right_ports {outp outn}
set edge 1000.0

# The outputs leave from the channel above the valid pull-downs (row 5),
# away from the latch's own tracks.
set output_level [expr {2 * 5 + 2}]
proc port_level {net level} {
    global output_level
    if {$net ni {outp outn}} {return 1}
    return [expr {$level == $output_level}]
}

# Levels order the channel halves from the bottom: channel k has 2k below
# and 2k+1 above; the arrays sit at 2k+0.5 of their channel.
# The latch loads' drains join the tracks of the latch's drains below
# them, so that each latch node has one track in their channel. No other
# stub reaches past those tracks, which are the channel half's last.
set latch_row 3
proc pin_level {k side net} {
    global latch_row
    if {$side eq "up"} {return [expr {2 * $k + 2}]}
    if {$k == $latch_row + 1 && $net in {la lb}} {return [expr {2 * $k}]}
    return [expr {2 * $k + 1}]
}

set spans {}
proc add_span {level net x} {
    global spans
    set key [list $level $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] a b
        dict set spans $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}
for {set k 0} {$k < $nrows} {incr k} {
    foreach pin $row_pins($k) {
        lassign $pin net px py side
        add_span [pin_level $k $side $net] $net $px
    }
}
set cap_level [expr {2 * $cap_row + 0.5}]
foreach unit [concat $units $stacks] {
    lassign $unit net x
    add_span $cap_level $net $x
}
add_span -1 vss 0

add_span [expr {2 * $nrows + 2}] vdd 0

# Trunks: one metal4 column for each net on more than one level, as near
# the middle of its pins as the columns already planned allow. None crosses
# the arrays or the input channel; nets with units run down the side of
# their array, the rest down the right, away from the input tracks.
set keep_levels [list $cap_level [expr {2 * $cap_row + 1}]]
set levels_of {}
dict for {key span} $spans {
    lassign $key level net
    dict lappend levels_of $net $level
}
# Mirrored nets are planned together, so that their trunks stand at x and
# -x, and the reset nodes of the coupling units keep their neighbouring
# columns empty.
set mirrored {xp xn dp dn la lb outp outn tp4 tn4 tp3 tn3 tp2 tn2 tp1 tn1 tp0 tn0}
set quiet {xp xn}
set planned {}
set trunk_x {}

proc trunk_range {net} {
    global levels_of spans keep_levels units pitch
    set levels [dict get $levels_of $net]
    set xs {}
    foreach level $levels {lappend xs {*}[dict get $spans [list $level $net]]}
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    set crossing [expr {$low <= [lindex $keep_levels 1] && $high >= [lindex $keep_levels 0]}]
    set side 1
    foreach unit $units {if {[lindex $unit 0] eq $net} {set side [expr {[lindex $unit 1] < 0 ? -1 : 1}]}}
    return [list [expr {round($centre / $pitch) * $pitch}] $low $high $crossing $side]
}

proc trunk_free {net x} {
    global planned quiet cap_edge
    lassign [trunk_range $net] centre low high crossing side
    if {$crossing && ($x * $side < $cap_edge + 0.4)} {return 0}
    set clearance [expr {$net in $quiet ? 2.53 : 0.41}]
    foreach other $planned {
        lassign $other onet ox olow ohigh
        set need [expr {$onet in $quiet ? max($clearance, 2.53) : $clearance}]
        if {abs($ox - $x) < $need && $olow <= $high && $ohigh >= $low} {return 0}
    }
    return 1
}

proc plan_trunk {nets} {
    global planned trunk_x levels_of spans pitch
    lassign $nets first second
    lassign [trunk_range $first] centre

    # A latch node's trunk stands on its drains' side of the axis, so that
    # its tracks cross the other node's only where the gates are.
    if {$first eq "la"} {set centre [expr {-abs($centre)}]}

    # lean to the side where most of the net's wiring lies
    set lean 0
    foreach level [dict get $levels_of $first] {
        lassign [dict get $spans [list $level $first]] a b
        set lean [expr {$lean + $a + $b}]
    }
    set sense [expr {$lean < 0 ? -1 : 1}]
    for {set step 0} {$step < 400} {incr step} {
        foreach x [list [expr {$centre + $sense * $step * $pitch}] [expr {$centre - $sense * $step * $pitch}]] {
            if {![trunk_free $first $x]} continue
            if {$second ne ""} {
                if {abs($x) < 0.3 || ![trunk_free $second [expr {-$x}]]} continue
            }
            set places [list $first $x]
            if {$second ne ""} {lappend places $second [expr {-$x}]}
            foreach {net column} $places {
                lassign [trunk_range $net] centre low high
                lappend planned [list $net $column $low $high]
                dict set trunk_x $net $column
                foreach level [dict get $levels_of $net] {add_span $level $net $column}
            }
            return
        }
    }
    error "no trunk column for $nets"
}

foreach {a b} $mirrored {
    if {[llength [dict get $levels_of $a]] > 1} {plan_trunk [list $a $b]}
}
dict for {net levels} $levels_of {
    if {[llength $levels] < 2 || $net in $mirrored} continue
    plan_trunk [list $net]
}

# The latch's nets and the supplies get mirrored track extents on every
# level, so that both halves see the same neighbours.
set balanced {dp dn la lb outp outn}
set mirrored_spans $spans
dict for {key span} $spans {
    lassign $key level net
    lassign $span a b
    if {$net in {vss vdd}} {
        set m [expr {max(abs($a), abs($b))}]
        dict set mirrored_spans $key [list [expr {-$m}] $m]
    } elseif {[set i [lsearch $balanced $net]] >= 0} {
        set mate [list $level [lindex $balanced [expr {$i ^ 1}]]]
        if {[dict exists $spans $mate]} {
            lassign [dict get $spans $mate] ma mb
            dict set mirrored_spans $key [list [expr {min($a, -$mb)}] [expr {max($b, -$ma)}]]
        }
    }
}
set spans $mirrored_spans

# Each half of a channel is packed: nets whose spans are apart share a track.
proc opposed {lower upper} {
    foreach a $lower {
        foreach b $upper {
            lassign $a an a0 a1
            lassign $b bn b0 b1
            set pair [lsort [list $an $bn]]
            if {$pair ni {{la outp} {lb outn} {la outn} {lb outp}}} continue
            if {$a0 < $b1 && $b0 < $a1} {return 1}
        }
    }
    return 0
}

# Mirrored nets that do not overlap take one track together. The latch
# nodes and the outputs go last, each pair with empty tracks on either
# side. Where a pair crosses, its nets get one between them too, and the
# lower one alternates from level to level. Crossing latch nodes have vss
# guards beyond, so that each has the same neighbours.
proc pack {entries base level} {
    global pitch track_gap balanced
    set spans {}
    set crossing {}
    foreach entry $entries {dict set spans [lindex $entry 0] [lrange $entry 1 2]}
    foreach {a b} $balanced {
        if {![dict exists $spans $a] || ![dict exists $spans $b]} continue
        lassign [dict get $spans $a] a0 a1
        lassign [dict get $spans $b] b0 b1
        if {$a in {la outp}} {
            dict unset spans $a
            dict unset spans $b
            if {$level % 2} {set pair [list $a $b]} else {set pair [list $b $a]}
            if {$a1 + 0.6 < $b0 || $b1 + 0.6 < $a0} {
                lappend crossing empty_$a [list $a $b]
            } elseif {$a eq "la"} {
                lappend crossing guard_below empty_$a [lindex $pair 0] empty_mid \
                    [lindex $pair 1] empty_high guard_above
            } else {
                lappend crossing empty_$a [lindex $pair 0] empty_between [lindex $pair 1]
            }
        } elseif {$a1 + 0.6 < $b0 || $b1 + 0.6 < $a0} {
            dict unset spans $a
            dict unset spans $b
            dict set spans [list $a $b] [list [expr {min($a0, $b0)}] [expr {max($a1, $b1)}]]
        }
    }
    set entries {}
    dict for {nets span} $spans {lappend entries [list $nets {*}$span]}
    set ends {}
    set slots {}
    foreach entry [lsort -real -index 1 $entries] {
        lassign $entry nets x0 x1
        set placed -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + $track_gap < $x0} {set placed $t; break}
        }
        if {$placed < 0} {
            lappend ends $x1
            set placed [expr {[llength $ends] - 1}]
        } else {
            lset ends $placed $x1
        }
        foreach net $nets {lappend held($placed) [list $net $x0 $x1]}
    }

    # An empty track parts the latch nodes from the outputs, which swing the
    # other way while the latch regenerates.
    set count [llength $ends]
    set shift 0
    for {set t 0} {$t < $count} {incr t} {
        if {$t > 0 && [opposed $held([expr {$t - 1}]) $held($t)]} {incr shift}
        foreach entry $held($t) {
            dict set slots [lindex $entry 0] [expr {$base + ($t + $shift) * $pitch}]
        }
    }
    incr count $shift
    if {[llength $crossing]} {
        foreach nets [list {*}$crossing empty_last] {
            foreach net $nets {dict set slots $net [expr {$base + $count * $pitch}]}
            incr count
        }
    }
    return [list $slots $count]
}

set ported {}
proc level_entries {level} {
    global spans left_ports right_ports edge ported
    set entries {}
    dict for {key span} $spans {
        lassign $key l net
        if {$l != $level} continue
        lassign $span a b
        if {$net ni $ported && [port_level $net $level]} {
            if {$net in $left_ports} {set a -$edge; lappend ported $net}
            if {$net in $right_ports} {set b $edge; lappend ported $net}
        }
        lappend entries [list $net $a $b]
    }
    return $entries
}

# The input channel and the pair's drain channel are ordered by hand, with
# vss tracks as long as the signals on either side. The drain tracks keep
# an empty track between them and their neighbours, and a second tail
# track above dn gives it the neighbour that dp has below.
set input_level [expr {2 * $cap_row + 1}]
set fixed_levels [dict create $input_level {vss inp inn shield} \
    [expr {$input_level + 1}] {vss gap tail gap dp gap dn gap tail_above}]

proc place_level {level base} {
    global fixed_levels pitch
    if {![dict exists $fixed_levels $level]} {return [pack [level_entries $level] $base $level]}
    set slots {}
    set i 0
    foreach net [dict get $fixed_levels $level] {
        dict set slots $net [expr {$base + $i * $pitch}]
        incr i
    }
    return [list $slots $i]
}

# stack the channels, the arrays and the rows from the bottom
set rail_vss 0.0
set y 0.6
for {set k 0} {$k <= $nrows} {incr k} {
    lassign [place_level [expr {2 * $k}] $y] slots count
    set slot([expr {2 * $k}]) $slots
    set y [expr {$y + $count * $pitch + 0.1}]

    if {$k == $cap_row} {
        set cap_base [expr {$y + 0.3}]
        set y [expr {$cap_base + $coupling_y + $plate / 2.0 + 0.5}]
    }
    lassign [place_level [expr {2 * $k + 1}] $y] slots count
    set slot([expr {2 * $k + 1}]) $slots
    set y [expr {$y + $count * $pitch}]
    if {$k < $nrows} {
        set y [expr {$y + 0.4 + $row_below($k)}]
        set row_y($k) $y
        set y [expr {$y + $row_above($k) + 0.5}]
    }
}
set rail_vdd [expr {$y + 0.2}]

# Each metal3 track is {net y x0 x1}.
set track_of {}
proc join_track {net ty px} {
    global tracks track_of
    set key "$net [f $ty]"
    if {![dict exists $track_of $key]} {
        lappend tracks [list $net $ty $px $px]
        dict set track_of $key [expr {[llength $tracks] - 1}]
    }
    set index [dict get $track_of $key]
    lassign [lindex $tracks $index] tnet tyy tx0 tx1
    lset tracks $index [list $net $ty [expr {min($tx0, $px)}] [expr {max($tx1, $px)}]]
    return $index
}

# draw the rows where the channels put them; pins join their tracks through
# a metal2 stub and a via2
proc stub {net px py ty} {
    join_track $net $ty $px
    set y0 [expr {min($py, $ty) - 0.15}]
    set y1 [expr {max($py, $ty) + 0.15}]
    rect metal2 [expr {$px - 0.1}] $y0 [expr {$px + 0.1}] $y1
    via via2 $px $ty
}

for {set k 0} {$k < $nrows} {incr k} {
    lassign [lindex $rows $k] kind dir items
    set pins {}
    puts "row $k at [f $row_y($k)] um"
    place_row $kind $dir $items $row_y($k)
    foreach pin $pins {
        lassign $pin net px py side
        set level [pin_level $k $side $net]
        stub $net $px $py [dict get $slot($level) $net]
    }
}

proc cap_unit {cx cy} {
    global cap_unit plate
    set h [expr {$cap_unit / 2.0}]
    set m [expr {$plate / 2.0}]
    rect metal5 [expr {$cx - $m}] [expr {$cy - $m}] [expr {$cx + $m}] [expr {$cy + $m}]
    rect mimcc [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
}

# metal4 landing pads are 0.4 square for the minimum metal4 area
proc m4_pad {x y} {
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# bottom plate down to its metal3 bus
proc plate_stack {net x y} {
    via via4 $x $y
    via via3 $x $y
    m4_pad $x $y
    join_track $net $y $x
}

# top plate down to a metal3 track through TopVia1
proc top_stack {net x y} {
    via via5 $x $y 0.62
    rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    plate_stack $net $x $y
}

# capacitor units, their bottom plates on the bus of their row
foreach unit $units {
    lassign $unit net cx cy sy
    set sign [expr {$cx < 0 ? -1 : 1}]
    cap_unit $cx [expr {$cap_base + $cy}]
    plate_stack $net [expr {$cx - $sign * 0.88}] [expr {$cap_base + $sy}]
}

foreach sign {-1 1} stack $stacks {
    lassign $stack pick stack_x sy
    set cy [expr {$cap_base + $coupling_y}]

    # xp sheet over the trim units, down to the xp bus past the outer unit
    top_stack $pick $stack_x [expr {$cap_base + $sy}]
    set inner [expr {[column_x $sign 0] - $sign * 0.82}]
    set reach [expr {$stack_x + $sign * 0.82}]
    set low [expr {$cy - 3.4 - 4 * $cap_pitch - 0.82}]
    set high [expr {$cy - 3.4 + 0.82}]
    rect metal6 $inner $low $reach $high
    rect metal6 [expr {[column_x $sign 4] - $sign * 0.82}] $high $reach [expr {$cy + 0.82}]

    # inp strap over the coupling units, down onto the input track
    set top_net [expr {$sign < 0 ? "inp" : "inn"}]
    set input_y [dict get $slot([expr {2 * $cap_row + 1}]) $top_net]
    set first_x [column_x $sign 0]
    rect metal6 [expr {$first_x - $sign * 0.82}] [expr {$cy - 0.82}] \
        [expr {[column_x $sign 3] + $sign * 0.82}] [expr {$input_y + 0.82}]
    top_stack $top_net $first_x $input_y
}

# vss and tail tracks beside the input and first-stage drain tracks, as
# long as they are
dict for {level names} $fixed_levels {
    set span_x0 1e9
    set span_x1 -1e9
    foreach t $tracks {
        lassign $t net ty tx0 tx1
        if {$net in $names && $net ni {vss shield}} {
            set span_x0 [expr {min($span_x0, $tx0)}]
            set span_x1 [expr {max($span_x1, $tx1)}]
        }
    }
    foreach name $names {
        if {$name ni {vss shield tail_above}} continue
        set net [expr {$name eq "tail_above" ? "tail" : "vss"}]
        set sy [dict get $slot($level) $name]
        join_track $net $sy $span_x0
        join_track $net $sy $span_x1
    }
}

dict for {key span} $spans {
    lassign $key level net
    if {$level != int($level) || $level < 0 || $level > 2 * $nrows + 1} continue
    if {$net ni {vss vdd} && $net ni $balanced} continue
    if {![dict exists $slot($level) $net]} continue
    foreach x $span {
        if {abs($x) < $edge} {join_track $net [dict get $slot($level) $net] $x}
    }
}

# vss guards on either side of crossing latch nodes, as long as they are
for {set level 0} {$level <= 2 * $nrows + 1} {incr level} {
    if {![info exists slot($level)] || ![dict exists $slot($level) guard_below]} continue
    foreach net {la lb} {
        foreach x [dict get $spans [list $level $net]] {
            foreach guard {guard_below guard_above} {join_track vss [dict get $slot($level) $guard] $x}
        }
    }
}

# supply rails along the bottom and top edges
join_track vss $rail_vss 0
join_track vdd $rail_vdd 0

# trunks where they were planned, with a via3 on every track of their net
set net_tracks {}
set i 0
foreach t $tracks {dict lappend net_tracks [lindex $t 0] $i; incr i}
dict for {net x} $trunk_x {
    set ys {}
    foreach index [dict get $net_tracks $net] {
        lassign [lindex $tracks $index] tnet ty tx0 tx1
        lappend ys $ty
        lset tracks $index [list $tnet $ty [expr {min($tx0, $x)}] [expr {max($tx1, $x)}]]
        via via3 $x $ty
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    rect metal4 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

# ports: inputs at the left edge, outputs at the right, supplies on their rails
set left 1e9
set right -1e9
foreach t $tracks {
    lassign $t net ty tx0 tx1
    set left [expr {min($left, $tx0)}]
    set right [expr {max($right, $tx1)}]
}
set left [expr {$left - 1.0}]
set right [expr {$right + 1.0}]

set ports {inp inn start stop outp outn trim4 trim3 trim2 trim1 trim0 tm vdd vss}
set labels {}
foreach port $ports {
    if {$port eq "vss"} {
        set index [dict get $track_of "vss [f $rail_vss]"]
    } elseif {$port eq "vdd"} {
        set index [dict get $track_of "vdd [f $rail_vdd]"]
    } elseif {$port in $right_ports} {
        set index [dict get $track_of "$port [f [dict get $slot($output_level) $port]]"]
    } else {
        set index -1
        set best 1e9
        set i 0
        foreach t $tracks {
            lassign $t net ty tx0 tx1
            if {$net eq $port && $ty < $best} {set best $ty; set index $i}
            incr i
        }
    }
    if {$index < 0} {error "port $port has no track"}
    lassign [lindex $tracks $index] net ty tx0 tx1
    if {$port in $right_ports} {
        lset tracks $index [list $net $ty $tx0 $right]
        set lx [expr {$right - 0.2}]
    } elseif {$port in {vdd vss}} {
        lset tracks $index [list $net $ty $left $right]
        set lx 0
    } else {
        lset tracks $index [list $net $ty $left $tx1]
        set lx [expr {$left + 0.2}]
    }
    lappend labels [list $port $lx $ty]
}

# metal3 tracks, none shorter than the minimum metal3 area allows
foreach t $tracks {
    lassign $t net ty tx0 tx1
    if {$tx1 - $tx0 < 0.45} {
        set mid [expr {($tx0 + $tx1) / 2.0}]
        set tx0 [expr {$mid - 0.225}]
        set tx1 [expr {$mid + 0.225}]
    }
    rect metal3 [expr {$tx0 - 0.15}] [expr {$ty - 0.1}] [expr {$tx1 + 0.15}] [expr {$ty + 0.1}]
}

# port labels in the schematic's order
set number 1
foreach entry $labels {
    lassign $entry port lx ty
    box [f $lx]um [f $ty]um [f $lx]um [f $ty]um
    label $port center metal3
    port make $number
    incr number
}

save comparator
gds write comparator.gds
quit -noprompt
