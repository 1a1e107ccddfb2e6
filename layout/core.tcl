# ALLIF core: pole 1 and the tuning ring as four matched node tiles, from the kit's generators
# make layout; LAYOUT_TOP names one cell to draw alone

set out [file normalize [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]]
set top [expr {[info exists env(LAYOUT_TOP)] ? $env(LAYOUT_TOP) : "core"}]
file mkdir $out
# Start from an empty folder: load takes a cell from disk if one is there, and the paint adds to it.
file delete -force {*}[glob -nocomplain -directory $out *.mag *.gds]
cd $out
units internal
snap internal
drc off

# Everything below is in um on Magic's 5 nm grid. Tracks are 0.3 um wide on a 0.6 um pitch.
proc i {x} { return [expr {int(round($x * 200.0))}] }
proc r {x} { return [expr {round($x * 200.0) / 200.0}] }
set pitch 0.6

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# via stack from metal a to metal b at x y
proc via {x y a b} {
    for {set n $a} {$n < $b} {incr n} {
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$n > $a} { rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    }
}

# a track of one pad is stretched to Metal3's minimum area
proc hline {layer y x1 x2} {
    if {abs($x2 - $x1) < 0.2} {
        set xc [expr {($x1 + $x2) / 2}]
        set x1 [expr {$xc - 0.1}]
        set x2 [expr {$xc + 0.1}]
    }
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc vline {layer x y1 y2} { rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}] }

proc pin {net layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $net c $layer
    select area label
    port make
    select clear
}

proc place {cell x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell
}

proc bounds {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# Generated devices

array set devices {}

# a generated cell's via1 boxes, merged where they touch, split into gate and source/drain pads
proc pads {cell} {
    save $cell
    set f [open $cell.mag]
    set layer ""
    set vias {}
    set polys {}
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set box [list [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}]]
            if {$layer eq "via1"} { lappend vias $box }
            if {$layer eq "polycont"} { lappend polys $box }
        }
    }
    close $f
    set gates [merge $polys]
    set sd {}
    foreach v [merge $vias] {
        set gate 0
        foreach p $gates { if {[touch $v $p]} { set gate 1 } }
        if {!$gate} { lappend sd $v }
    }
    return [list [lsort -real -index 0 $sd] [lsort -real -index 0 $gates]]
}

proc touch {a b} {
    lassign $a a1 b1 a2 b2
    lassign $b c1 d1 c2 d2
    return [expr {$c1 <= $a2 && $a1 <= $c2 && $d1 <= $b2 && $b1 <= $d2}]
}

proc merge {boxes} {
    set groups {}
    foreach b $boxes {
        set kept {}
        foreach g $groups {
            if {[touch $b $g]} {
                set b [list [expr {min([lindex $b 0], [lindex $g 0])}] [expr {min([lindex $b 1], [lindex $g 1])}] \
                            [expr {max([lindex $b 2], [lindex $g 2])}] [expr {max([lindex $b 3], [lindex $g 3])}]]
            } else {
                lappend kept $g
            }
        }
        set groups [lappend kept $b]
    }
    return $groups
}

# model w l fingers, gate contact on the side away from the channel
proc device {model w l nf side} {
    global devices
    set key "$model $w $l $nf $side"
    if {![info exists devices($key)]} {
        if {$side eq "top"} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
        # A narrow device's gate contact, drawn full length, comes within 0.18 um of its drain pads
        if {$w < 0.5 && $l >= 1} { lappend contacts polycov 50 viagate 50 }
        # A short device's gate via comes within 0.21 um of its drain vias, so it is moved out
        if {$l < 0.3} { lappend contacts viagate 0 }
        set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf {*}$contacts]
        set devices($key) [list $cell [bounds $cell] {*}[pads $cell]]
    }
    return $devices($key)
}

proc resistor {w l} {
    global devices
    set key "rhigh $w $l"
    if {![info exists devices($key)]} {
        set cell [magic::gencell_makecell sg13g2::rhigh w $w l $l guard 0 bar 0]
        set box [bounds $cell]
        set devices($key) [list $cell $box [lsort -real -index 1 [lindex [pads $cell] 1]]]
    }
    return $devices($key)
}

proc capacitor {w} {
    global devices
    set key "cap $w"
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
    }
    return $devices($key)
}

# cap_cmim with its plates brought to metal4 beyond its lower edge, or its upper one with up: the
# bottom plate at x + 1 from a Metal5 tab, the top plate at the middle through TopMetal1 and
# TopVia1 to a Metal5 island. Returns the two points {x y} on metal4, top plate first.
proc cap {w x y {up 0}} {
    set cell [capacitor $w]
    place $cell $x $y
    set side [expr {$w + 1.2}]
    set edge [expr {$up ? $y + $side : $y}]
    set s [expr {$up ? 1.0 : -1.0}]
    set xb [r [expr {$x + 1.0}]]
    set xt [r [expr {$x + $side / 2}]]
    rect metal5 [expr {$xb - 0.5}] [expr {$edge - $s * 0.1}] [expr {$xb + 0.5}] [expr {$edge + $s * 1.0}]
    via $xb [expr {$edge + $s * 0.6}] 4 5
    rect metal6 [expr {$xt - 0.82}] [expr {$y + $side / 2}] [expr {$xt + 0.82}] [expr {$edge + $s * 2.9}]
    rect metal5 [expr {$xt - 0.6}] [expr {$edge + $s * 1.5}] [expr {$xt + 0.6}] [expr {$edge + $s * 2.7}]
    rect via5 [expr {$xt - 0.35}] [expr {$edge + $s * 1.75}] [expr {$xt + 0.35}] [expr {$edge + $s * 2.45}]
    via $xt [expr {$edge + $s * 2.1}] 4 5
    return [list [list $xt [expr {$edge + $s * 2.1}]] [list $xb [expr {$edge + $s * 0.6}]]]
}

# Leaf cells
#
# A leaf cell is an nmos row with its gates below and a pmos row with its gates above, around
# one channel. Each device is {model w l nf gate pads}, pads naming the net of each source or
# drain pad from the left; {rhigh w l n a b} is n series segments from a to b. The tracks are
# given by hand, nearest the row first; a track is a list of nets whose pads lie apart, so
# they share it. Nets in full run edge to edge, so cells placed side by side join them; the
# nets in columns leave the cell on metal4 columns in its left margin, which run its full
# height. vss and vdd join their ties on metal2 at the margin's edge.

proc row_width {specs} {
    set width 0
    foreach spec $specs {
        lassign $spec model w l nf
        if {$model eq "rhigh"} {
            lassign [resistor $w $l] cell box
            set width [expr {$width + $nf * ([lindex $box 2] - [lindex $box 0] + 0.5) - 0.5 + 0.42}]
        } else {
            lassign [device $model $w $l $nf bottom] cell box
            set width [expr {$width + [lindex $box 2] - [lindex $box 0] + 0.42}]
        }
    }
    return [expr {$width - 0.42}]
}

proc row_height {specs side} {
    set height 0
    foreach spec $specs {
        lassign $spec model w l nf
        if {$model eq "rhigh"} { set box [lindex [resistor $w $l] 1] } else { set box [lindex [device $model $w $l $nf $side] 1] }
        set height [expr {max($height, [lindex $box 3] - [lindex $box 1])}]
    }
    return $height
}

# places one row, its bottom at y0 (side bottom) or its top at y0 (side top); returns its pins {net x y kind}
proc row {specs x y0 side} {
    set pins {}
    foreach spec $specs {
        lassign $spec model w l nf gate nets
        if {$model eq "rhigh"} {
            lassign [chain $w $l $nf $x $y0 $side $gate $nets] x more
            lappend pins {*}$more
            set x [expr {$x + 0.42}]
            continue
        }
        lassign [device $model $w $l $nf $side] cell box sd gates
        lassign $box x1 y1 x2 y2
        set px [r $x]
        set py [expr {$side eq "bottom" ? $y0 : $y0 - ($y2 - $y1)}]
        place $cell $px $py
        set dx [expr {$px - $x1}]
        set dy [expr {$py - $y1}]
        if {[llength $nets] != [llength $sd]} { error "$spec: [llength $sd] pads, [llength $nets] nets" }
        foreach p $sd net $nets {
            lassign $p a1 b1 a2 b2
            set xc [expr {($a1 + $a2) / 2 + $dx}]
            # the pads of a narrow device are under Metal1's minimum area
            # and a short device's gate pad comes within 0.18 um of their edge, so they grow away from it
            if {$b2 - $b1 < 0.3} {
                set grow [expr {$l < 0.3 ? 0.005 : 0.05}]
                if {$side eq "bottom"} {
                    rect metal1 [expr {$xc - 0.15}] [expr {$b1 + $dy - $grow}] [expr {$xc + 0.15}] [expr {$b1 + $dy + 0.35 - $grow}]
                } else {
                    rect metal1 [expr {$xc - 0.15}] [expr {$b2 + $dy - 0.35 + $grow}] [expr {$xc + 0.15}] [expr {$b2 + $dy + $grow}]
                }
            }
            lappend pins [list $net $xc [expr {$side eq "bottom" ? $b2 + $dy : $b1 + $dy}] sd]
        }
        foreach p $gates {
            lassign $p a1 b1 a2 b2
            set xc [expr {($a1 + $a2) / 2 + $dx}]
            set yg [expr {$side eq "bottom" ? $b1 + $dy : $b2 + $dy}]
            if {$l < 0.3} {
                # out past the pads' reach, on metal2
                set yc [expr {$side eq "bottom" ? $yg - 0.3 : $yg + 0.3}]
                rect metal1 [expr {$xc - 0.15}] [expr {min($yg, $yc) - 0.15}] [expr {$xc + 0.15}] [expr {max($yg, $yc) + 0.15}]
                via $xc $yc 1 2
                set yg $yc
            }
            lappend pins [list $gate $xc $yg gate]
        }
        set x [expr {$px + $x2 - $x1 + 0.42}]
    }
    return $pins
}

# rhigh segments side by side, heads bridged in turn at the far and near ends, so both ends of
# an even chain face the channel; returns its right edge and its two pins
proc chain {w l n x y0 side first last} {
    lassign [resistor $w $l] cell box heads
    lassign $box x1 y1 x2 y2
    set y [expr {$side eq "bottom" ? $y0 : $y0 - ($y2 - $y1)}]
    set dy [expr {$y - $y1}]
    set step [expr {$x2 - $x1 + 0.5}]
    set near [lindex $heads [expr {$side eq "bottom" ? 1 : 0}]]
    set far [lindex $heads [expr {$side eq "bottom" ? 0 : 1}]]
    set pins {}
    for {set k 0} {$k < $n} {incr k} {
        set xk [r [expr {$x + $k * $step}]]
        place $cell $xk $y
        set xc [expr {$xk - $x1 + ([lindex $near 0] + [lindex $near 2]) / 2}]
        if {$k < $n - 1} {
            lassign [expr {$k % 2 ? $near : $far}] a1 b1 a2 b2
            # metal2 too, as the heads' own metal2 pads are under its minimum area
            foreach layer {metal1 metal2} {
                rect $layer [expr {$xc - 0.23}] [expr {$b1 + $dy - 0.05}] [expr {$xc + $step + 0.23}] [expr {$b2 + $dy + 0.05}]
            }
        }
        if {$k == 0 || $k == $n - 1} {
            lassign $near a1 b1 a2 b2
            lappend pins [list [expr {$k ? $last : $first}] $xc [expr {$side eq "bottom" ? $b2 + $dy : $b1 + $dy}] sd]
        }
    }
    return [list [expr {$x + $n * $step - 0.5}] $pins]
}

proc tie {kind x1 x2 y} {
    if {$kind eq "sub"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y $x2 [expr {$y + 0.46}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.39}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y + 0.07}] [expr {$x2 - 0.02}] [expr {$y + 0.39}]
}

# the y of each net on a list of tracks from y0, step +1 or -1 pitch
proc tracks {list y0 step} {
    global pitch
    set y [dict create]
    set k 0
    foreach track $list {
        foreach net $track { dict set y $net [expr {$y0 + $step * $k * $pitch}] }
        incr k
    }
    return $y
}

# Cells record their width, height, the y of every track and the x of every column.
array set span {}
array set track_y {}
array set column_x {}

proc strip {name nrow prow ngates nsd psd pgates columns full {jump {}} {caps {}} {spacing 0.6}} {
    global pitch span track_y column_x
    # every device generated before the cell is opened
    set margin [expr {1.6 + $spacing * [llength $columns]}]
    set width [r [expr {max([row_width $nrow], [row_width $prow]) + $margin + 0.6}]]
    set nheight [row_height $nrow bottom]
    set pheight [row_height $prow top]
    load $name

    # heights from the bottom
    set tie_low 0.3
    set ng [tracks $ngates [expr {$tie_low + 1.1 + $pitch * ([llength $ngates] - 1)}] -1]
    set nbase [expr {$tie_low + 1.4 + $pitch * [llength $ngates]}]
    set channel [expr {$nbase + $nheight + 0.8}]
    set ns [tracks $nsd $channel 1]
    set ps [tracks $psd [expr {$channel + $pitch * [llength $nsd]}] 1]
    set base [expr {$channel + $pitch * ([llength $nsd] + [llength $psd] - 1) + 0.8}]
    set ptop [expr {$base + $pheight}]
    set tie_high [expr {$ptop + 1.0}]
    set pg [tracks $pgates [expr {$tie_high + 1.2}] 1]
    set height [r [expr {$tie_high + 1.3 + $pitch * [llength $pgates]}]]
    set groups [dict create ng $ng ns $ns ps $ps pg $pg]

    # columns: vss and vdd on metal2 at the edge, the ports on metal4
    set xs [dict create vss 0.5 vdd 1.1]
    set k 0
    foreach net $columns {
        dict set xs $net [r [expr {1.7 + $k * $spacing}]]
        incr k
    }

    # devices, each pad dropped on metal2 to its track
    set reach [dict create]
    foreach pin [row $nrow $margin $nbase bottom] {
        set group [expr {[lindex $pin 3] eq "gate" ? "ng" : "ns"}]
        drop $pin [dict get $groups $group]
        dict lappend reach $group:[lindex $pin 0] [lindex $pin 1]
    }
    foreach pin [row $prow $margin $ptop top] {
        set group [expr {[lindex $pin 3] eq "gate" ? "pg" : "ps"}]
        drop $pin [dict get $groups $group]
        dict lappend reach $group:[lindex $pin 0] [lindex $pin 1]
    }

    # capacitors {w top bottom x} along the top, their plates down on metal4 to the n-side tracks
    set capx {}
    foreach spec $caps {
        lassign $spec w topnet bottomnet x
        set y [expr {$height - $w - 1.7}]
        foreach point [cap $w $x $y] net [list $topnet $bottomnet] {
            lassign $point xp yp
            set yt [dict get $ns $net]
            vline metal4 $xp $yp $yt
            via $xp $yt 3 4
            dict lappend reach ns:$net $xp
            lappend capx $xp
        }
    }

    # A net in jump joins its tracks on metal4 at its first p-side pad, or n-side pad if it has
    # none: an inner net found in several groups, or a port whose p-side track is shared.
    set inner {}
    foreach net $jump {
        set x {}
        foreach group {ps ns pg ng} {
            if {$x eq {} && [dict exists $reach $group:$net]} { set x [tcl::mathfunc::min {*}[dict get $reach $group:$net]] }
        }
        set ys {}
        dict for {group tracks} $groups {
            if {[dict exists $tracks $net]} {
                lappend ys [dict get $tracks $net]
                via $x [dict get $tracks $net] 3 4
                dict lappend reach $group:$net $x
            }
        }
        vline metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        lappend inner $x
    }

    # wells and ties
    rect nwell 0.0 [expr {$base - 0.4}] $width [expr {$tie_high + 0.76}]
    tie sub 0.3 [expr {$width - 0.3}] $tie_low
    tie well 0.3 [expr {$width - 0.3}] $tie_high

    foreach net {vss vdd} y [list [expr {$tie_low + 0.23}] [expr {$tie_high + 0.23}]] {
        set x [dict get $xs $net]
        via $x $y 1 2
        set ys [list $y]
        dict for {group tracks} $groups {
            if {[dict exists $tracks $net]} {
                lappend ys [dict get $tracks $net]
                dict lappend reach $group:$net $x
                via $x [dict get $tracks $net] 2 3
            }
        }
        vline metal2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
    foreach net $columns {
        set x [dict get $xs $net]
        rect metal4 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] $height
        dict for {group tracks} $groups {
            if {[dict exists $tracks $net] && !($group eq "ps" && $net in $jump)} {
                dict lappend reach $group:$net $x
                via $x [dict get $tracks $net] 3 4
            }
        }
    }

    # tracks, over the x that their pads and columns reach; nets that share a track must not meet
    set all {}
    dict for {group tracks} $groups {
        set taken {}
        dict for {net y} $tracks {
            if {$net in $full} {
                set a 0.15
                set b [expr {$width - 0.15}]
            } else {
                set x [dict get $reach $group:$net]
                set a [tcl::mathfunc::min {*}$x]
                set b [tcl::mathfunc::max {*}$x]
            }
            foreach other $taken {
                lassign $other y2 a2 b2 net2
                if {$y2 == $y && $a < $b2 + 0.8 && $a2 < $b + 0.8} { error "$name: $net meets $net2 on its track" }
            }
            lappend taken [list $y $a $b $net]
            hline metal3 $y $a $b
            lappend all $group:$net $y
        }
    }
    set span($name) [list $width $height]
    set track_y($name) $all
    set column_x($name) $xs
    set ::full_of($name) $full
    # metal4 inside the cell, for the check of columns that pass over it
    set ::inner_of($name) [concat $inner $capx [lmap net $columns { dict get $xs $net }]]
    set ::columns_of($name) $columns
}

# a pin's drop on metal2 to its net's track
proc drop {pin tracks} {
    lassign $pin net x y
    if {![dict exists $tracks $net]} { error "no track for $net" }
    set yt [dict get $tracks $net]
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $yt) + 0.15}]
    via $x $yt 2 3
}

# gm cell: unit A and unit B, each triode between its own pair's sources. wt as in the schematic.
proc gm {name wt} {
    set wb [expr {max(0.15, floor($wt / 0.05 + 0.5) * 0.01)}]
    set lb [expr {floor(40 * $wb / $wt / 0.01 + 0.5) * 0.01}]
    set nrow [list \
        {sg13_lv_nmos 6 2 1 nba {vss sa1}} \
        {sg13_lv_nmos 8 0.5 2 inp {sa1 outn sa1}} \
        [list sg13_lv_nmos $wt 8 1 vtune {sa1 sa2}] \
        {sg13_lv_nmos 8 0.5 2 inn {sa2 outp sa2}} \
        {sg13_lv_nmos 6 2 1 nba {sa2 vss}} \
        {sg13_lv_nmos 1.2 2 1 nbb {vss sb1}} \
        {sg13_lv_nmos 3.2 0.5 1 inp {sb1 outn}} \
        [list sg13_lv_nmos $wb $lb 1 vtune {sb1 sb2}] \
        {sg13_lv_nmos 3.2 0.5 1 inn {sb2 outp}} \
        {sg13_lv_nmos 1.2 2 1 nbb {sb2 vss}}]
    set prow {
        {sg13_lv_pmos 3 2 1 pba {vdd outn}}
        {sg13_lv_pmos 1 2 1 cmc {outn vdd}}
        {sg13_lv_pmos 0.6 2 1 pbb {vdd outn}}
        {sg13_lv_pmos 0.2 2 1 cmc {outn vdd}}
        {sg13_lv_pmos 0.2 2 1 cmc {vdd outp}}
        {sg13_lv_pmos 0.6 2 1 pbb {outp vdd}}
        {sg13_lv_pmos 1 2 1 cmc {vdd outp}}
        {sg13_lv_pmos 3 2 1 pba {outp vdd}}
    }
    strip $name $nrow $prow {inp vtune inn nba nbb} {{sa1 sa2 sb1 sb2} outn vss outp} {{outn outp} vdd} {pba cmc pbb} \
        {inp inn outp outn} {vtune nba nbb pba pbb cmc vss vdd} {outn outp} {} 1.2
}

# cmfb, sense pairs either side of the tails
proc cmfb {} {
    set nrow {
        {sg13_lv_nmos 5.6 1.6 1 inp {vdd t1}}
        {sg13_lv_nmos 5.6 1.6 1 vcm {t1 cmc}}
        {sg13_lv_nmos 6 2 3 nbc {t1 foot t1 foot}}
        {sg13_lv_nmos 4 0.13 1 pdb {foot vss}}
        {sg13_lv_nmos 6 2 3 nbc {foot t2 foot t2}}
        {sg13_lv_nmos 5.6 1.6 1 vcm {cmc t2}}
        {sg13_lv_nmos 5.6 1.6 1 inn {t2 vdd}}
    }
    set prow {
        {sg13_lv_pmos 2 2 3 cmc {vdd cmc vdd cmc}}
        {sg13_lv_pmos 0.5 0.13 1 pdb {cmc vdd}}
    }
    strip cmfb $nrow $prow {inp inn vcm nbc pdb} {{t1 t2} foot cmc vdd vss} {cmc vdd} {cmc pdb} \
        {inp inn vcm cmc nbc pdb vss vdd} {} {cmc}
}

# negcell: cross-coupled pair between its tails, detector, mirror, loss and loop filter
proc negcell {} {
    set nrow {
        {sg13_lv_nmos 1 2 1 nba {vss s1}}
        {sg13_lv_nmos 2 0.5 1 inp {s1 inn}}
        {sg13_lv_nmos 0.5 1 1 ctl {s1 s2}}
        {sg13_lv_nmos 2 0.5 1 inn {inp s2}}
        {sg13_lv_nmos 1 2 1 nba {s2 vss}}
        {sg13_lv_nmos 4 2 1 nbc {vss ot}}
        {sg13_lv_nmos 2 2 1 inp {ot da}}
        {sg13_lv_nmos 2 2 1 inn {da ot}}
        {sg13_lv_nmos 2.5 2 1 cm {ot ob}}
        {sg13_lv_nmos 2.5 2 1 cm {ob ot}}
        {sg13_lv_nmos 4 4 1 dm {ctl vss}}
        {sg13_lv_nmos 4 4 1 dm {vss dm}}
        {rhigh 0.5 20.445 18 inp cm}
        {rhigh 0.5 20.445 18 cm inn}
        {rhigh 0.5 22 8 ctl cz}
    }
    set prow {
        {sg13_lv_pmos 0.73 2 1 pba {vdd inn}}
        {sg13_lv_pmos 0.73 2 1 pba {inp vdd}}
        {sg13_lv_pmos 8 4 1 da {vdd da}}
        {sg13_lv_pmos 8 4 1 da {dm vdd}}
        {sg13_lv_pmos 8 4 1 ob {vdd ob}}
        {sg13_lv_pmos 8 4 1 ob {ctl vdd}}
        {sg13_lv_pmos 0.5 0.13 1 pdb {vdd ctl}}
    }
    strip negcell $nrow $prow {inp inn ctl nba nbc cm dm} {{s1 s2 da ob} ot inp inn cm ctl cz dm vss} {{inn inp} da ob dm ctl vdd} {pba da ob pdb} \
        {inp inn ctl nba nbc pba pdb vss vdd} {} {inp inn da ob dm cm} {{26 cz vss 44} {10 ctl vss 73}}
}

# Pole 1's replica of the ring node's squarer input, detector inputs and loss resistors
proc replica {} {
    set nrow {
        {sg13_lv_nmos 4 2 1 nbc {vss st}}
        {sg13_lv_nmos 2 0.5 1 inp {st sx}}
        {sg13_lv_nmos 2 0.5 1 inn {sx st}}
        {sg13_lv_nmos 4 2 1 nbc {vss dt}}
        {sg13_lv_nmos 2 2 1 inp {dt vdd}}
        {sg13_lv_nmos 2 2 1 inn {vdd dt}}
        {sg13_lv_nmos 2.5 2 1 vcm {dt vdd}}
        {sg13_lv_nmos 2.5 2 1 vcm {vdd dt}}
        {rhigh 0.5 20.445 18 inp inp}
        {rhigh 0.5 20.445 18 inn inn}
    }
    set prow {
        {sg13_lv_pmos 2 0.5 1 sx {vdd sx}}
    }
    strip replica $nrow $prow {inp inn nbc vcm} {{st dt} sx inp inn vdd vss} {sx vdd} {sx} \
        {inp inn nbc vcm vss vdd} {} {sx}
}

# node B's replica of the squarer's input, and its pull-apart devices for the start
proc sqrep {} {
    set nrow {
        {sg13_lv_nmos 4 2 1 nbc {vss st}}
        {sg13_lv_nmos 2 0.5 1 inp {st sx}}
        {sg13_lv_nmos 2 0.5 1 inn {sx st}}
        {sg13_lv_nmos 0.3 0.13 1 kp {inn vss}}
    }
    set prow {
        {sg13_lv_pmos 2 0.5 1 sx {vdd sx}}
        {sg13_lv_pmos 0.3 0.13 1 kn {inp vdd}}
    }
    strip sqrep $nrow $prow {inp inn nbc kp} {st sx inn vss} {sx inp vdd} {sx kn} \
        {inp inn nbc kn kp vss vdd} {} {sx}
}

# the ring's cmfb reference divider and its start-up window
proc startup {} {
    set nrow {
        {sg13_lv_nmos 0.5 0.13 1 kd {vss kdb}}
        {sg13_lv_nmos 1 0.13 1 pdb {kn kx}}
        {sg13_lv_nmos 1 0.13 1 kdb {kx vss}}
        {sg13_lv_nmos 0.5 0.13 1 kn {vss kp}}
        {rhigh 0.5 18.3 2 vcm vcmr}
        {rhigh 0.5 20.445 72 vcmr vss}
        {rhigh 0.5 20.445 36 pdb kd}
    }
    set prow {
        {sg13_lv_pmos 1 0.13 1 kd {kdb vdd}}
        {sg13_lv_pmos 1 0.13 1 pdb {vdd kn}}
        {sg13_lv_pmos 1 0.13 1 kdb {kn vdd}}
        {sg13_lv_pmos 1 0.13 1 kn {vdd kp}}
        {sg13_lv_pmos 0.5 0.13 1 kn {vdd ctl}}
    }
    strip startup $nrow $prow {kd pdb kdb kn} {kn kdb kx kp vcm vcmr pdb kd vss} {kdb kn kp ctl vdd} {kd pdb kdb kn} \
        {vcm vcmr pdb ctl kn kp vss vdd} {} {kd kdb kn kp pdb} {{18.3 kd vss 10}}
}

# The core
#
# The core is two halves, the ring's (its end, ring A, ring B) and pole 1's (its end, pole 1 I,
# pole 1 Q), drawn by the same steps and placed mirrored about the middle, so each pole 1 node's
# wiring is the mirror image of the ring node's that stands for it. In a half one channel of
# metal3 tracks runs between two rows of cells; each cell's port columns come down or up on
# metal4 to the tracks of their nets, and a run of gm cells, which share their bias, cmc and
# vtune tracks by abutment, has them taken to the channel by a tap of columns at its left.
# Pole 1's nodes run out of the core at its outer end to pole 2, and the ring's nodes to their
# end dummies, which stand for pole 2's input cells.

# A node's track has an empty track either side, which cuts its coupling to its neighbours to a
# third: the first drawing, with the nodes between other tracks, put 300 to 450 fF on each node.
set bus_tracks {
    vss {} {ringp v1ip} {} {vtc vtf} {} {ringn v1in} {} nba {} {bp v1qp} {} nbb {} {bn v1qn} {} pba {xip ha2} pbb
    {xin hb2} nbc {xqp ha1} vcm {xqn hb1} vcmr v2ip {cma cmci} v2in {cmb cmcq} v2qp pdb v2qn ctl kn kp vdd
}
set bus [tracks $bus_tracks 0.6 1]
set channel_top [expr {$pitch * ([llength $bus_tracks] + 1)}]
set here ""
array set landing {}
array set verticals {}

# a metal4 column from y to its net's track
proc land {net x y what} {
    global bus landing verticals here
    if {![dict exists $bus $net]} { error "no channel track for $net" }
    set yb [dict get $bus $net]
    vline metal4 $x $y $yb
    via $x $yb 3 4
    lappend landing($here,$net) $x
    lappend verticals($here) [list $x [expr {min($y, $yb)}] [expr {max($y, $yb)}] $what]
}

# the y of a cell's origin in a row
proc row_y {cell row} {
    global span
    lassign $span($cell) width height
    return [expr {$row eq "lower" ? [edge_y lower] - $height : [edge_y $row]}]
}

# the bottom of the upper row, the top of the lower, and the bottom of the top row over the
# upper row's gm cells, whose columns pass down through them
proc edge_y {row} {
    global channel_top span
    switch $row {
        lower { return -0.6 }
        upper { return [expr {$channel_top + 0.6}] }
        top { return [expr {$channel_top + 1.2 + [lindex $span(gm1000) 1]}] }
    }
}

# a strip cell whose ports all leave on columns; map takes its ports to channel nets
proc put {cell x row map} {
    global column_x columns_of span here verticals inner_of
    load $here
    set y [row_y $cell $row]
    place $cell $x $y
    foreach xi $inner_of($cell) {
        lappend verticals($here) [list [expr {$x + $xi}] $y [expr {$y + [lindex $span($cell) 1]}] "$cell@$x"]
    }
    foreach port $columns_of($cell) {
        land [dict get $map $port] [expr {$x + [dict get $column_x($cell) $port]}] [edge_y $row] "$cell@$x $port"
    }
    return [expr {$x + [lindex $span($cell) 0]}]
}

# A run of gm cells at x with its tap, {variant map} each. The tap takes the run's shared tracks,
# with the nets in tap, to the channel.
proc run {x row tap cells} {
    global column_x columns_of span track_y pitch here
    set group {vtune ng nba ng nbb ng pba pg pbb pg cmc pg vss ns vdd ps}
    set first [lindex $cells 0 0]
    set y0 [row_y $first $row]
    set cx [expr {$x + $pitch * ([dict size $tap] + 1)}]
    load $here
    set k 0
    dict for {port net} $tap {
        set xt [expr {$x + 0.3 + $k * $pitch}]
        set yt [expr {$y0 + [dict get $track_y($first) [dict get $group $port]:$port]}]
        hline metal3 $yt $xt [expr {$cx + 0.3}]
        via $xt $yt 3 4
        land $net $xt $yt "tap@$x $port"
        incr k
    }
    foreach item $cells {
        lassign $item cell map
        put $cell $cx $row $map
        set cx [expr {$cx + [lindex $span($cell) 0]}]
    }
    return $cx
}

# gm cell ports on the channel: inputs, then outputs
proc io {inp inn outp outn} { return [list inp $inp inn $inn outp $outp outn $outn] }
proc bias {vtune cmc} { return [list vtune $vtune nba nba nbb nbb pba pba pbb pbb cmc $cmc vss vss vdd vdd] }
set off {vtune vss nba vss nbb vss pba vdd pbb vdd cmc vdd vss vss vdd vdd}

# The node capacitors over the lower row, {w top bottom dx} from the tile's left, each with its
# plates brought up on metal4 to the channel.
proc nodecaps {x caps} {
    global here
    load $here
    foreach spec $caps {
        lassign $spec w top bottom dx
        lassign [cap $w [expr {$x + $dx}] [expr {-0.6 - 3.0 - 18.5}] 1] plate tab
        land $top {*}$plate "cap@[lindex $tab 0] $top"
        land $bottom {*}$tab "cap@[lindex $tab 0] $bottom"
    }
}

# substrate guard ring round x1..x2 and both rows, tied to the vss track where it crosses it
proc guard {x1 x2 y1 y2} {
    global bus here
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 [expr {$y1 + 0.46}] $x1 [expr {$y2 - 0.46}] $x2 $y2 \
                              $x1 $y1 [expr {$x1 + 0.46}] $y2 [expr {$x2 - 0.46}] $y1 $x2 $y2] {
        rect psd $a1 $b1 $a2 $b2
        rect psc [expr {$a1 + 0.07}] [expr {$b1 + 0.07}] [expr {$a2 - 0.07}] [expr {$b2 - 0.07}]
        rect metal1 [expr {$a1 + 0.02}] [expr {$b1 + 0.02}] [expr {$a2 - 0.02}] [expr {$b2 - 0.02}]
    }
    set yv [dict get $bus vss]
    foreach x [list [expr {$x1 + 0.23}] [expr {$x2 - 0.23}]] {
        via $x $yv 1 3
        lappend ::landing($here,vss) $x
    }
}

# Node capacitors: C1 less the devices' and the extracted wiring's share, each cross capacitor
# once each way so both sides carry the same bottom plate, and a grounded part for the
# common-mode loop, sized for each node as the schematic's core and ring hold them.
set cross 8.12
array set ground {A 14.35 B 13.53 I 14.67 Q 14.35}

# where the top row starts in a tile, clear of the metal4 of the gyrator cells below it and of
# the lower row's columns
set over 27.5

# The cells of one half. The ring's tiles carry their node's dummy outputs where pole 1 has its
# input, termination and node 2 cells, the gyrator pair in the same slots, a dummy input for the
# termination's input where pole 1 has a dummy cell, and the negative cell (with, on node B, the
# squarer's input replica) where pole 1 has the replica of both. Returns the right end.
proc half_cells {name} {
    global here off cross ground
    set here $name
    load $name
    set ring [expr {$name eq "ring_half"}]

    # the end: dummy inputs for pole 2's readers on the ring, one in each row, dummies alike on pole 1
    if {$ring} {
        set x [run 2.0 lower [bias vtc ha2] [list [list gm1083 [io ringp ringn ha2 ha2]]]]
        set x [expr {max($x, [run 14.0 upper [bias vtc hb2] [list [list gm1083 [io bp bn hb2 hb2]]]])}]
    } else {
        set x [run 2.0 lower $off [list [list gm1083 [io vss vss vss vss]]]]
        set x [expr {max($x, [run 14.0 upper $off [list [list gm1083 [io vss vss vss vss]]]])}]
    }
    set x [expr {$x + 1.0}]

    set nodes [expr {$ring ? {A ringp ringn cma vtc bn bp ha1 B bp bn cmb vtc ringp ringn hb1} :
                             {I v1ip v1in cmci vtf v1qn v1qp {} Q v1qp v1qn cmcq vtf v1ip v1in {}}}]
    foreach {node p n cm vt from fromn held} $nodes {
        set x0 $x
        if {$ring} {
            set lower [list [list gm1083 [io vss vss $p $n]] [list gm1083 [io vss vss $p $n]] \
                           [list gm0635 [io vss vss $p $n]] [list gm1083 [io vss vss $p $n]]]
            set xl [run $x0 lower $off $lower]
        } else {
            set r [string tolower $node]
            set lower [list [list gm1083 [io x${r}p x${r}n $p $n]] [list gm1083 [io x${r}p x${r}n $p $n]] \
                           [list gm0635 [io $n $p $p $n]] [list gm1083 [io v2${r}n v2${r}p $p $n]]]
            set xl [run $x0 lower [bias $vt $cm] $lower]
        }
        if {$node eq "B"} {
            set xl [put sqrep [expr {$xl + 1.0}] lower {inp bp inn bn nbc nbc kn kn kp kp vss vss vdd vdd}]
        }
        nodecaps $x0 [list [list $cross $p $n 104.0] [list $cross $n $p 117.0] [list $ground($node) $p vss 128.0] [list $ground($node) $n vss 150.0]]

        # The upper row starts 12 um in, so its columns pass between the lower row's. Over its
        # gyrator pair a top row holds the termination's dummy and the cmfb, their columns passing
        # down through the gyrator cells where these have no metal4.
        set gyrators [list [list gm1000 [io $from $fromn $p $n]] [list gm1000 [io $from $fromn $p $n]]]
        set xu [run [expr {$x0 + 12.0}] upper [bias $vt $cm] $gyrators]
        if {$ring} {
            set xu [put negcell [expr {$xu + 1.0}] upper [list inp $p inn $n ctl ctl nba nba nbc nbc pba pba pdb pdb vss vss vdd vdd]]
            set xt [run [expr {$x0 + $::over}] top [bias $vt $held] [list [list gm0635 [io $p $n $held $held]]]]
        } else {
            # 6 um clear of the gyrators, so the top row's cmfb ends over the gap
            set xu [put replica [expr {$xu + 7.0}] upper [list inp $p inn $n nbc nbc vcm vcm vss vss vdd vdd]]
            set xt [run [expr {$x0 + $::over}] top $off [list [list gm0635 [io vss vss vss vss]]]]
        }
        put cmfb [expr {$x0 + $::over + 52.0}] top [list inp $p inn $n vcm [expr {$ring ? "vcmr" : "vcm"}] cmc $cm nbc nbc pdb pdb vss vss vdd vdd]
        set x [expr {max($xl, $xu) + 1.0}]
    }

    # the ring's cmfb reference and start-up window beyond its tiles
    if {$ring} {
        set x [expr {[put startup [expr {$x + 20.0}] upper {vcm vcm vcmr vcmr pdb pdb ctl ctl kn kn kp kp vss vss vdd vdd}] + 1.0}]
    }
    return $x
}

# The channel tracks of one half, over the columns that land on them, the shared ones out to the
# inner edge at width, and its guard ring
proc half_tracks {name width} {
    global bus landing verticals span here
    set here $name
    load $name
    set low [row_y gm1000 lower]
    set high 0.0
    foreach cell {gm1000 negcell replica startup} {
        set high [expr {max($high, [row_y $cell upper] + [lindex $span($cell) 1])}]
    }
    guard 0.5 [expr {$width - 1.0}] [expr {$low - 2.0}] [expr {$high + 2.0}]

    foreach net {ringp ringn bp bn v1ip v1in v1qp v1qn xip xin xqp xqn v2ip v2in v2qp v2qn vtc vtf} {
        if {[info exists landing($name,$net)]} { lappend landing($name,$net) 0.15 }
    }
    foreach net {nba nbb pba pbb nbc vcm pdb vdd vss} { lappend landing($name,$net) 0.15 $width }
    set runs {}
    dict for {net y} $bus {
        if {![info exists landing($name,$net)]} continue
        set a [tcl::mathfunc::min {*}$landing($name,$net)]
        set b [tcl::mathfunc::max {*}$landing($name,$net)]
        foreach other $runs {
            lassign $other y2 a2 b2 net2
            if {$y2 == $y && $a < $b2 + 1.0 && $a2 < $b + 1.0} { error "$name: $net meets $net2 on its track" }
        }
        lappend runs [list $y $a $b $net]
        hline metal3 $y $a $b
    }

    # no two metal4 columns may meet
    set sorted [lsort -real -index 0 $verticals($name)]
    for {set k 0} {$k < [llength $sorted]} {incr k} {
        lassign [lindex $sorted $k] x1 a1 b1 w1
        for {set j [expr {$k + 1}]} {$j < [llength $sorted]} {incr j} {
            lassign [lindex $sorted $j] x2 a2 b2 w2
            if {$x2 - $x1 > 0.55} break
            if {[lindex $w1 0] eq [lindex $w2 0]} continue
            if {$a1 < $b2 + 0.6 && $a2 < $b1 + 0.6} { error "$name: columns of $w1 ($x1 $a1 $b1) and $w2 ($x2 $a2 $b2) meet" }
        }
    }
    return [list [expr {$low - 2.0}] [expr {$high + 2.0}]]
}

proc core {} {
    global bus channel_top span
    gm gm1000 1.0
    gm gm1083 1.083
    gm gm0635 0.635
    cmfb
    negcell
    replica
    sqrep
    startup

    set ring_width [expr {[half_cells ring_half] + 1.0}]
    set pole_width [expr {[half_cells pole_half] + 1.0}]
    lassign [half_tracks ring_half $ring_width] ybot ytop
    half_tracks pole_half $pole_width

    # the ring's half from the left, pole 1's mirrored to its right
    set edge [expr {$ring_width + $pole_width}]
    load core
    getcell ring_half child 0 0 parent 0 0
    getcell pole_half h child 0 0 parent [i $edge] 0

    # ports on their tracks at the outer ends, pd on a stub of its own, since it reaches no device
    foreach net {ringp ringn bp bn vtc nba nbb pba pbb nbc vcm pdb vdd vss} {
        set y [dict get $bus $net]
        pin $net metal3 0.0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    }
    foreach net {v1ip v1in v1qp v1qn xip xin xqp xqn v2ip v2in v2qp v2qn vtf} {
        set y [dict get $bus $net]
        pin $net metal3 [expr {$edge - 0.3}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
    }
    rect metal3 0.0 [expr {$channel_top - 0.15}] 0.6 [expr {$channel_top + 0.15}]
    pin pd metal3 0.0 [expr {$channel_top - 0.15}] 0.6 [expr {$channel_top + 0.15}]
    puts "CORE $edge by [expr {$ytop - $ybot}] um"
}

# a cell drawn alone gets its ports labelled, for its own match
proc label_ports {name} {
    global track_y column_x span
    load $name
    lassign $span($name) width height
    dict for {net x} $column_x($name) {
        if {$net ni $::columns_of($name)} continue
        pin $net metal4 [expr {$x - 0.15}] [expr {$height - 0.3}] [expr {$x + 0.15}] $height
    }
    foreach {key y} $track_y($name) {
        set net [lindex [split $key :] 1]
        if {$net ni $::full_of($name)} continue
        pin $net metal3 0.0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    }
}

switch $top {
    gm_cell { gm gm_cell 1.0; label_ports gm_cell }
    cmfb { cmfb; label_ports cmfb }
    negcell { negcell; label_ports negcell }
    replica { replica; label_ports replica }
    sqrep { sqrep; label_ports sqrep }
    startup { startup; label_ports startup }
    core { core }
}

load $top
select top cell
save $top
gds write $top.gds
puts "WROTE $out/$top.gds"
quit -noprompt
