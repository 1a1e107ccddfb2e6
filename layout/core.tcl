# ALLIF core: pole 1 of both rails and the tuning ring, drawn from the kit's generators
# make layout; LAYOUT_TOP names one block to draw alone

set out [file normalize [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]]
set top [expr {[info exists env(LAYOUT_TOP)] ? $env(LAYOUT_TOP) : "core"}]
file mkdir $out
# Start from an empty folder: load takes a cell from disk if one is there, and the paint adds to it.
file delete -force {*}[glob -nocomplain -directory $out *.mag *.gds]
cd $out
units internal
snap internal
drc off

# Everything below is in um; Magic's internal grid is 5 nm.
proc i {x} { return [expr {int(round($x * 200.0))}] }
proc r {x} { return [expr {round($x * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

# metal pitch of the channels, wires 0.3 um wide
set pitch 0.6
set half 0.15

# via stack from metal n to metal m, centred on x y
proc via {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$n > $from} {
            rect metal$n [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    }
}

# Generated devices

array set devices {}
array set tracks_of {}
array set metal4 {}
array set span {}

proc merge_boxes {boxes} {
    set groups {}
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        set kept {}
        foreach g $groups {
            lassign $g a1 b1 a2 b2
            if {$a1 <= $x2 && $x1 <= $a2 && $b1 <= $y2 && $y1 <= $b2} {
                set x1 [expr {min($x1, $a1)}]; set y1 [expr {min($y1, $b1)}]
                set x2 [expr {max($x2, $a2)}]; set y2 [expr {max($y2, $b2)}]
            } else {
                lappend kept $g
            }
        }
        set groups [lappend kept [list $x1 $y1 $x2 $y2]]
    }
    return [lsort -real -index 0 $groups]
}

# A generated cell's via1 pads, split into source/drain and gate pads, in um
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
    set gates [merge_boxes $polys]
    set sd {}
    foreach v [merge_boxes $vias] {
        lassign $v x1 y1 x2 y2
        set gate 0
        foreach p $gates {
            lassign $p a1 b1 a2 b2
            if {$a1 <= $x2 && $x1 <= $a2 && $b1 <= $y2 && $y1 <= $b2} { set gate 1 }
        }
        if {!$gate} { lappend sd $v }
    }
    return [list $sd $gates]
}

# model w l fingers, gate contact on the side away from the channel: the bottom of a bottom row
proc device {model w l nf align} {
    global devices
    set key "$model $w $l $nf $align"
    if {![info exists devices($key)]} {
        if {$align eq "top"} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
        # A narrow device's gate contact, drawn full length, comes within 0.18 um of its drain pads
        if {$w < 0.5 && $l >= 1} { lappend contacts polycov 50 viagate 50 }
        # A short device's gate via comes within 0.21 um of its drain vias, so it is moved out
        if {$l < 0.3} { lappend contacts viagate 0 }
        set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf {*}$contacts]
        load $cell
        select top cell
        lassign [box values] x1 y1 x2 y2
        set devices($key) [list $cell [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]] {*}[pads $cell]]
    }
    return $devices($key)
}

proc resistor {w l} {
    global devices
    set key "rhigh $w $l"
    if {![info exists devices($key)]} {
        set cell [magic::gencell_makecell sg13g2::rhigh w $w l $l guard 0 bar 0]
        load $cell
        select top cell
        lassign [box values] x1 y1 x2 y2
        set heads [lsort -real -index 1 [lindex [pads $cell] 1]]
        set devices($key) [list $cell [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]] $heads]
    }
    return $devices($key)
}

proc place {cell x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell
}

# Rows of devices: each is {model w l nf even gate odd}, where even and odd are the nets of the
# source/drain pads counted from the left. Returns the row's width and its pins, {net x y1 y2 kind}.
proc row_size {specs gap align} {
    set width 0
    set height 0
    foreach spec $specs {
        lassign $spec model w l nf
        if {$model eq "rhigh"} {
            lassign [resistor $w $l] cell box
            lassign $box x1 y1 x2 y2
            set width [expr {$width + $nf * ($x2 - $x1 + 0.5) - 0.5 + $gap}]
        } else {
            lassign [device $model $w $l $nf $align] cell box
            lassign $box x1 y1 x2 y2
            set width [expr {$width + $x2 - $x1 + $gap}]
        }
        set height [expr {max($height, $y2 - $y1)}]
    }
    return [list [expr {$width - $gap}] $height]
}

# With step set, devices are centred on that pitch rather than packed.
proc row {specs x0 y0 gap align {step 0}} {
    set pins {}
    set x $x0
    lassign [row_size $specs $gap $align] width height
    foreach spec $specs {
        lassign $spec model w l nf even gate odd
        if {$model eq "rhigh"} {
            lassign [chain $w $l $nf $x $y0 $height $align $even $gate] right chain_pins
            lappend pins {*}$chain_pins
            set x [expr {$right + $gap}]
            continue
        }
        lassign [device $model $w $l $nf $align] cell box sd gates
        lassign $box x1 y1 x2 y2
        set y [expr {$align eq "bottom" ? $y0 : $y0 + $height - ($y2 - $y1)}]
        set here $x
        if {$step} { set x [expr {$x + ($step - ($x2 - $x1)) / 2}] }
        set x [r $x]
        place $cell $x $y
        set dx [expr {$x - $x1}]
        set dy [expr {$y - $y1}]
        set n 0
        foreach p $sd {
            lassign $p a1 b1 a2 b2
            # the pads of a narrow device are under Metal1's minimum area
            if {$b2 - $b1 < 0.3} {
                set xc [expr {($a1 + $a2) / 2 + $dx}]
                if {$l < 0.3} {
                    # Grow away from the gate side, where a short device's gate pad comes within
                    # 0.18 um of its own pads' edge.
                    if {$align eq "bottom"} {
                        rect metal1 [expr {$xc - 0.15}] [expr {$b1 + $dy - 0.005}] [expr {$xc + 0.15}] [expr {$b1 + $dy + 0.345}]
                    } else {
                        rect metal1 [expr {$xc - 0.15}] [expr {$b2 + $dy - 0.345}] [expr {$xc + 0.15}] [expr {$b2 + $dy + 0.005}]
                    }
                } elseif {$align eq "bottom"} {
                    rect metal1 [expr {$xc - 0.15}] [expr {$b1 + $dy - 0.05}] [expr {$xc + 0.15}] [expr {$b1 + $dy + 0.3}]
                } else {
                    rect metal1 [expr {$xc - 0.15}] [expr {$b2 + $dy - 0.3}] [expr {$xc + 0.15}] [expr {$b2 + $dy + 0.05}]
                }
            }
            lappend pins [list [expr {$n % 2 ? $odd : $even}] [expr {($a1 + $a2) / 2 + $dx}] [expr {$b1 + $dy}] [expr {$b2 + $dy}] sd]
            incr n
        }
        foreach p $gates {
            lassign $p a1 b1 a2 b2
            set xc [expr {($a1 + $a2) / 2 + $dx}]
            set b1 [expr {$b1 + $dy}]
            set b2 [expr {$b2 + $dy}]
            if {$l < 0.3} {
                set yc [expr {$align eq "bottom" ? $b1 - 0.3 : $b2 + 0.3}]
                rect metal1 [expr {$xc - 0.15}] [expr {min($b1, $yc - 0.15)}] [expr {$xc + 0.15}] [expr {max($b2, $yc + 0.15)}]
                via $xc $yc 1 2
                set b1 [expr {$yc - 0.15}]
                set b2 [expr {$yc + 0.15}]
            }
            lappend pins [list $gate $xc $b1 $b2 gate]
        }
        set x [expr {$step ? $here + $step : $x + $x2 - $x1 + $gap}]
    }
    return $pins
}

# n segments of rhigh in series, heads bridged in metal1 in turn at the far and near ends,
# so both ends of an even chain face the channel. Returns its right edge and its two pins.
proc chain {w l n x y0 height align first last} {
    lassign [resistor $w $l] cell box heads
    lassign $box x1 y1 x2 y2
    set y [expr {$align eq "bottom" ? $y0 : $y0 + $height - ($y2 - $y1)}]
    set dy [expr {$y - $y1}]
    set step [expr {$x2 - $x1 + 0.5}]
    # near end faces the channel: the top heads of an nmos row
    set near [lindex $heads [expr {$align eq "bottom" ? 1 : 0}]]
    set far [lindex $heads [expr {$align eq "bottom" ? 0 : 1}]]
    set pins {}
    for {set k 0} {$k < $n} {incr k} {
        set xk [r [expr {$x + $k * $step}]]
        place $cell $xk $y
        set xc [expr {$xk - $x1 + ([lindex $near 0] + [lindex $near 2]) / 2}]
        if {$k < $n - 1} {
            set head [expr {$k % 2 ? $near : $far}]
            lassign $head a1 b1 a2 b2
            # metal2 too, as the heads' own metal2 pads are under its minimum area
            foreach layer {metal1 metal2} {
                rect $layer [expr {$xc - 0.23}] [expr {$b1 + $dy - 0.05}] [expr {$xc + $step + 0.23}] [expr {$b2 + $dy + 0.05}]
            }
        }
        if {$k == 0 || $k == $n - 1} {
            lassign $near a1 b1 a2 b2
            lappend pins [list [expr {$k ? $last : $first}] $xc [expr {$b1 + $dy}] [expr {$b2 + $dy}] sd]
        }
    }
    return [list [expr {$x + $n * $step - 0.5}] $pins]
}

# cap_cmim with its plates brought down in metal4 to the tracks of its nets: the bottom plate
# from a Metal5 tab, the top plate through TopMetal1 and TopVia1 to a Metal5 island.
proc capacitor {w l x y top bottom tracks} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    load [lindex [uplevel {set name}] 0]
    place $cell $x $y
    set side [expr {$w + 1.2}]
    set xb [expr {$x + 1.0}]
    set xt [r [expr {$x + $side / 2}]]
    rect metal5 [expr {$xb - 0.5}] [expr {$y - 1.0}] [expr {$xb + 0.5}] [expr {$y + 0.1}]
    via $xb [expr {$y - 0.6}] 4 5
    rect metal6 [expr {$xt - 0.82}] [expr {$y - 2.9}] [expr {$xt + 0.82}] [expr {$y + $side / 2}]
    rect metal5 [expr {$xt - 0.6}] [expr {$y - 2.7}] [expr {$xt + 0.6}] [expr {$y - 1.5}]
    rect via5 [expr {$xt - 0.35}] [expr {$y - 2.45}] [expr {$xt + 0.35}] [expr {$y - 1.75}]
    via $xt [expr {$y - 2.1}] 4 5
    lappend ::metal4([uplevel {set name}]) $xb $xt
    foreach {xv yv net} [list $xb [expr {$y - 0.6}] $bottom $xt [expr {$y - 2.1}] $top] {
        set yt [dict get $tracks $net]
        rect metal4 [expr {$xv - 0.15}] [expr {min($yt, $yv) - 0.15}] [expr {$xv + 0.15}] [expr {max($yt, $yv) + 0.15}]
        via $xv $yt 3 4
    }
    return [expr {$x + $side}]
}

# Channels: metal3 tracks, one per net, fed by metal2 drops from the pins
proc drop {pin tracks} {
    global half
    lassign $pin net x y1 y2
    if {![dict exists $tracks $net]} return
    set y [dict get $tracks $net]
    if {$y > $y2} {
        rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y + $half}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$y - $half}] [expr {$x + 0.1}] $y2
    }
    via $x $y 2 3
}

proc tracks {nets y0 step} {
    global pitch
    set tracks {}
    set n 0
    foreach net $nets {
        dict set tracks $net [expr {$y0 + $n * $step * $pitch}]
        incr n
    }
    return $tracks
}

proc track {y x1 x2} {
    global half
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc pin {net layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $net c $layer
    select area label
    port make
    select clear
}

# tie strip: tap diffusion with contacts and metal1, fed at x by metal2 from a track at y
proc tie {kind x1 x2 y} {
    if {$kind eq "sub"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y $x2 [expr {$y + 0.46}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.39}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y + 0.07}] [expr {$x2 - 0.02}] [expr {$y + 0.39}]
}

proc column {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

# One block of nmos and pmos rows around a shared channel. Nets listed in shared run the whole
# width, so the same nets of blocks placed side by side join. The pmos side of the channel has
# its own tracks, so no drop crosses another; a net found in several channels is joined by a
# metal2 column in the left margin, as are the ties.
proc block {name nrow prow ngates sd pgates psd shared ports {caps {}}} {
    global pitch
    set gap 0.42
    lassign [row_size $nrow $gap bottom] nwidth nheight
    lassign [row_size $prow $gap top] pwidth pheight
    load $name

    set ngate_tracks [tracks $ngates [expr {$pitch * [llength $ngates]}] -1]
    set tie_low [expr {$pitch * [llength $ngates] + 0.5}]
    set nbase [expr {$tie_low + 1.0}]
    set channel [expr {$nbase + $nheight + 0.8}]
    set sd_tracks [tracks $sd $channel 1]
    set p_tracks [tracks $psd [expr {$channel + $pitch * [llength $sd]}] 1]
    set pbase [expr {$channel + $pitch * ([llength $sd] + [llength $psd]) + 0.5}]
    set tie_high [expr {$pbase + $pheight + 1.0}]
    set pgate_tracks [tracks $pgates [expr {$tie_high + 1.2}] 1]
    set height [expr {$tie_high + 1.2 + $pitch * [llength $pgates]}]

    # every place of each net: {y via}
    set places [dict create vss [list [list [expr {$tie_low + 0.23}] 1]] vdd [list [list [expr {$tie_high + 0.23}] 1]]]
    foreach channel [list $ngate_tracks $sd_tracks $p_tracks $pgate_tracks] {
        dict for {net y} $channel { dict lappend places $net [list $y 2] }
    }
    set columns {}
    dict for {net list} $places {
        if {[llength $list] > 1} { lappend columns $net }
    }
    set margin [expr {1.0 + $pitch * [llength $columns]}]
    set width [r [expr {max($nwidth, $pwidth) + $margin + 0.8}]]

    set npins [row $nrow $margin $nbase $gap bottom]
    set ppins [row $prow $margin $pbase $gap top]
    foreach pin $npins {
        drop $pin [expr {[lindex $pin 4] eq "gate" ? $ngate_tracks : $sd_tracks}]
    }
    foreach pin $ppins {
        drop $pin [expr {[lindex $pin 4] eq "gate" ? $pgate_tracks : $p_tracks}]
    }

    # nwell and ties
    rect nwell 0.0 [expr {$pbase - 0.4}] $width [expr {$tie_high + 0.7}]
    tie sub 0.3 [expr {$width - 0.3}] $tie_low
    tie well 0.3 [expr {$width - 0.3}] $tie_high

    # tracks, each port labelled once at its left end
    set labelled {}
    foreach channel [list $ngate_tracks $sd_tracks $p_tracks $pgate_tracks] {
        dict for {net y} $channel {
            if {$net in $shared} { track $y 0.0 $width } else { track $y 0.3 [expr {$width - 0.3}] }
            if {$net in $ports && $net ni $labelled} {
                pin $net metal3 0.3 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
                lappend labelled $net
            }
        }
    }

    # margin columns
    set x 1.0
    foreach net $columns {
        set ys {}
        foreach place [dict get $places $net] {
            lassign $place y level
            via $x $y $level [expr {$level + 1}]
            lappend ys $y
        }
        column $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        set x [expr {$x + $pitch}]
    }

    set ::span($name) $width

    # Capacitors over the block, their bottom plates on vss shielding the devices below. Their
    # plates come down in metal4, which nothing else in a block uses.
    set x $margin
    set all [dict merge $pgate_tracks $p_tracks $ngate_tracks $sd_tracks]
    set ::metal4($name) {}
    foreach cap $caps {
        lassign $cap w l top bottom
        set x [expr {[capacitor $w $l $x 3.0 $top $bottom $all] + 1.0}]
        if {$x > $width || $l + 4.2 > $height} { error "$name: no room for its capacitors" }
    }
    set ::tracks_of($name) $all
    return [list $width $height]
}

# gm_cell without its two triode devices, which sit in the common array; their ends are pins
proc gm_body {} {
    set nrow {
        {sg13_lv_nmos 6 2 1 vss nba sa1}
        {sg13_lv_nmos 8 0.5 1 outn inp sa1}
        {sg13_lv_nmos 8 0.5 1 outp inn sa2}
        {sg13_lv_nmos 8 0.5 1 outp inn sa2}
        {sg13_lv_nmos 8 0.5 1 outn inp sa1}
        {sg13_lv_nmos 6 2 1 sa2 nba vss}
        {sg13_lv_nmos 1.2 2 1 vss nbb sb1}
        {sg13_lv_nmos 1.6 0.5 1 outn inp sb1}
        {sg13_lv_nmos 1.6 0.5 1 outp inn sb2}
        {sg13_lv_nmos 1.6 0.5 1 outp inn sb2}
        {sg13_lv_nmos 1.6 0.5 1 outn inp sb1}
        {sg13_lv_nmos 1.2 2 1 sb2 nbb vss}
    }
    set prow {
        {sg13_lv_pmos 3 2 1 vdd pba outn}
        {sg13_lv_pmos 1 2 1 vdd cmc outn}
        {sg13_lv_pmos 1 2 1 outp cmc vdd}
        {sg13_lv_pmos 3 2 1 outp pba vdd}
        {sg13_lv_pmos 0.6 2 1 vdd pbb outn}
        {sg13_lv_pmos 0.2 2 1 vdd cmc outn}
        {sg13_lv_pmos 0.2 2 1 outp cmc vdd}
        {sg13_lv_pmos 0.6 2 1 outp pbb vdd}
    }
    block gm_body $nrow $prow {inp inn nba nbb} {vss sa1 sa2 sb1 sb2 outp outn} {pba pbb cmc} {outp outn vdd} \
        {nba nbb pba pbb cmc vdd vss outp outn} {inp inn outp outn nba nbb pba pbb cmc vdd vss sa1 sa2 sb1 sb2}
}

# cmfb, sense pairs interdigitated
proc cmfb {} {
    set nrow {
        {sg13_lv_nmos 6 2 1 t1 nbc foot}
        {sg13_lv_nmos 4 2 1 vdd inp t1}
        {sg13_lv_nmos 4 2 1 cmc vcm t1}
        {sg13_lv_nmos 4 2 1 cmc vcm t2}
        {sg13_lv_nmos 4 2 1 vdd inn t2}
        {sg13_lv_nmos 6 2 1 foot nbc t2}
        {sg13_lv_nmos 4 0.13 1 foot pdb vss}
    }
    set prow {
        {sg13_lv_pmos 2 2 1 cmc cmc vdd}
        {sg13_lv_pmos 0.5 0.13 1 vdd pdb cmc}
    }
    block cmfb $nrow $prow {inp inn vcm nbc pdb} {vss foot t1 t2 cmc vdd} {cmc pdb} {cmc vdd} \
        {nbc pdb vcm vdd vss} {inp inn vcm cmc nbc pdb vdd vss}
}

# negcell: cross-coupled pair, amplitude detector, loss and loop filter
proc negcell {} {
    set nrow {
        {sg13_lv_nmos 1 2 1 vss nba s1}
        {sg13_lv_nmos 0.5 0.5 1 inn inp s1}
        {sg13_lv_nmos 0.5 6 1 s1 ctl s2}
        {sg13_lv_nmos 0.5 0.5 1 s2 inn inp}
        {sg13_lv_nmos 1 2 1 s2 nba vss}
        {sg13_lv_nmos 4 2 1 vss nbc ot}
        {sg13_lv_nmos 2 2 1 ctl inp ot}
        {sg13_lv_nmos 2.2 2 1 ob cm ot}
        {sg13_lv_nmos 2.2 2 1 ot cm ob}
        {sg13_lv_nmos 2 2 1 ot inn ctl}
        {rhigh 0.5 20.445 18 inp cm}
        {rhigh 0.5 20.445 18 cm inn}
        {rhigh 0.5 22 8 ctl cz}
    }
    set prow {
        {sg13_lv_pmos 0.73 2 1 vdd pba inn}
        {sg13_lv_pmos 0.73 2 1 inp pba vdd}
        {sg13_lv_pmos 4 2 1 vdd ob ob}
        {sg13_lv_pmos 4 2 1 ctl ob vdd}
        {sg13_lv_pmos 0.5 0.13 1 vdd pdb ctl}
    }
    block negcell $nrow $prow {inp inn ctl nba nbc cm} {vss s1 s2 ot ob cm cz ctl inp inn} {pba ob pdb} {inn inp ob ctl vdd} \
        {nba nbc pba pdb vdd vss} {inp inn ctl nba nbc pba pdb vdd vss} {{26 26 cz vss} {10 10 ctl vss}}
}

# the ring's own devices: dummy outputs, squarer replica, vcm divider and start-up window
proc ring_devices {} {
    set nrow {
        {sg13_lv_nmos 8 0.5 8 fa1 vss ringp}
        {sg13_lv_nmos 8 0.5 8 fa2 vss ringn}
        {sg13_lv_nmos 12.8 0.5 1 fa3 vss ringp}
        {sg13_lv_nmos 12.8 0.5 1 fa4 vss ringn}
        {sg13_lv_nmos 2 0.5 1 sx bp st}
        {sg13_lv_nmos 2 0.5 1 st bn sx}
        {sg13_lv_nmos 4 2 1 st nbc vss}
        {sg13_lv_nmos 12.8 0.5 1 fb3 vss bp}
        {sg13_lv_nmos 12.8 0.5 1 fb4 vss bn}
        {sg13_lv_nmos 8 0.5 8 fb1 vss bp}
        {sg13_lv_nmos 8 0.5 8 fb2 vss bn}
        {sg13_lv_nmos 0.5 0.13 1 kdb kd vss}
        {sg13_lv_nmos 1 0.13 1 kn pdb kx}
        {sg13_lv_nmos 1 0.13 1 kx kdb vss}
        {sg13_lv_nmos 0.5 0.13 1 kp kn vss}
        {sg13_lv_nmos 0.3 0.13 1 bn kp vss}
        {rhigh 0.5 15.8 2 vcm vcmr}
        {rhigh 0.5 20.445 72 vcmr vss}
        {rhigh 0.5 20.445 36 pdb kd}
    }
    set prow {
        {sg13_lv_pmos 12 2 1 fa5 vdd ringp}
        {sg13_lv_pmos 12 2 1 fa6 vdd ringn}
        {sg13_lv_pmos 4 2 1 fa7 vdd ringp}
        {sg13_lv_pmos 4 2 1 fa8 vdd ringn}
        {sg13_lv_pmos 2.4 2 1 fa9 vdd ringp}
        {sg13_lv_pmos 2.4 2 1 fa10 vdd ringn}
        {sg13_lv_pmos 0.8 2 1 fa11 vdd ringp}
        {sg13_lv_pmos 0.8 2 1 fa12 vdd ringn}
        {sg13_lv_pmos 2 0.5 1 sx sx vdd}
        {sg13_lv_pmos 0.8 2 1 fb11 vdd bp}
        {sg13_lv_pmos 0.8 2 1 fb12 vdd bn}
        {sg13_lv_pmos 2.4 2 1 fb9 vdd bp}
        {sg13_lv_pmos 2.4 2 1 fb10 vdd bn}
        {sg13_lv_pmos 4 2 1 fb7 vdd bp}
        {sg13_lv_pmos 4 2 1 fb8 vdd bn}
        {sg13_lv_pmos 12 2 1 fb5 vdd bp}
        {sg13_lv_pmos 12 2 1 fb6 vdd bn}
        {sg13_lv_pmos 1 0.13 1 kdb kd vdd}
        {sg13_lv_pmos 1 0.13 1 vdd pdb kn}
        {sg13_lv_pmos 1 0.13 1 kn kdb vdd}
        {sg13_lv_pmos 1 0.13 1 vdd kn kp}
        {sg13_lv_pmos 0.3 0.13 1 bp kn vdd}
        {sg13_lv_pmos 0.5 0.13 1 vdd kn ctl}
    }
    block ring_devices $nrow $prow {vss bp bn nbc kd pdb kdb kn kp} \
        {vss fa1 fa2 fb1 fb2 ringp ringn bp bn sx st kdb kn kx kp vcm vcmr pdb kd} {vdd sx kd pdb kdb kn} \
        {vdd ringp ringn bp bn sx kdb kn kp ctl} {} {ringp ringn bp bn vcm vcmr nbc pdb ctl vdd vss} \
        {{18.3 18.3 kd vss}}
}

# Triode devices of every gm cell, unit A's split in halves: the halves and the unit B devices
# of matched cells sit point-symmetric about the array's centre, two rows around one channel,
# with a dummy at each end of a row; the upper row's shift moves every centroid alike. wt is the cell's unit A width; the ring's cells are tuned
# on vtc, pole 1's on vtf.
# Track of each net, given its span {a b}: in order of start, each takes the lowest track
# whose last span ends a pitch before it begins
proc pack {spans} {
    global pitch
    set order [lsort -real -index 1 [lmap net [dict keys $spans] { list $net {*}[dict get $spans $net] }]]
    set ends {}
    set slot [dict create]
    foreach item $order {
        lassign $item net a b
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + $pitch > $a} { incr k }
        if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
        dict set slot $net $k
    }
    return $slot
}

proc triodes {cells pairs ring} {
    global pitch tracks_of metal4
    # wide enough a gap that a pad of the upper row fits between two of the lower
    set gap 0.72
    set shift 0.51
    set dummy {sg13_lv_nmos 0.5 8 1 vss vss vss}
    set halves {}
    dict for {cell wt} $cells {
        set gate [expr {$cell in $ring ? "vtc" : "vtf"}]
        lappend halves [list sg13_lv_nmos [r [expr {$wt / 2.0}]] 8 1 ${cell}a1 $gate ${cell}a2]
    }
    set first {}
    set second {}
    foreach {a b} $pairs {
        foreach cell [list $a $b] list {first second} {
            # unit B as three in series at 0.6 of unit A's width
            set w [r [expr {0.6 * [dict get $cells $cell]}]]
            set gate [expr {$cell in $ring ? "vtc" : "vtf"}]
            foreach from {b1 t1 t2} to {t1 t2 b2} {
                lappend $list [list sg13_lv_nmos $w 8 1 $cell$from $gate $cell$to]
            }
        }
    }
    set lower [list $dummy {*}$halves {*}$first $dummy]
    set upper [list $dummy {*}[lreverse $second] {*}[lreverse $halves] $dummy]
    lassign [row_size $lower $gap bottom] lwidth lheight
    lassign [row_size $upper $gap top] uwidth uheight
    set step 0
    foreach spec [concat $lower $upper] {
        lassign [device {*}[lrange $spec 0 3] bottom] cell box
        set step [expr {max($step, [lindex $box 2] - [lindex $box 0] + $gap)}]
    }
    set margin [expr {1.0 + 3 * $pitch}]
    set width [r [expr {[llength $lower] * $step + $margin + $shift + 0.8}]]

    # Both rows' pads drop onto one set of channel tracks; the upper row sits half a pad
    # spacing to the right, so no drop from above meets one from below. The rows are drawn
    # once in a scratch cell for the pads' x.
    load triodes_probe
    set spans [dict create]
    foreach pin [concat [row $lower $margin 0.0 $gap bottom $step] [row $upper [expr {$margin + $shift}] 0.0 $gap top $step]] {
        lassign $pin net x y1 y2 kind
        if {$kind eq "gate"} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x - 0.3)}] [expr {max($b, $x + 0.3)}]]
        } else {
            dict set spans $net [list [expr {$x - 0.3}] [expr {$x + 0.3}]]
        }
    }
    # 8 um more each way, so a column from above finds room between those of the parts below
    dict for {net span} $spans {
        lassign $span a b
        dict set spans $net [list [expr {max(0.3, $a - 8.0)}] [expr {min($width - 0.3, $b + 8.0)}]]
    }
    dict set spans vss [list 0.3 [expr {$width - 0.3}]]
    set slot [pack $spans]

    load triodes
    set low_gates [tracks {vtf vtc vss} 1.8 -1]
    set tie_low 2.3
    set lbase [expr {$tie_low + 1.0}]
    set channel [expr {$lbase + $lheight + 0.8}]
    set tracks [dict create]
    dict for {net k} $slot { dict set tracks $net [expr {$channel + $k * $pitch}] }
    set count [expr {[tcl::mathfunc::max {*}[dict values $slot]] + 1}]
    set ubase [expr {$channel + $pitch * $count + 0.5}]
    set tie_high [expr {$ubase + $uheight + 1.0}]
    set up_gates [tracks {vtf vtc vss} [expr {$tie_high + 1.2}] 1]

    foreach pin [row $lower $margin $lbase $gap bottom $step] {
        drop $pin [expr {[lindex $pin 4] eq "gate" ? $low_gates : $tracks}]
    }
    foreach pin [row $upper [expr {$margin + $shift}] $ubase $gap top $step] {
        drop $pin [expr {[lindex $pin 4] eq "gate" ? $up_gates : $tracks}]
    }
    tie sub 0.3 [expr {$width - 0.3}] $tie_low
    tie sub 0.3 [expr {$width - 0.3}] $tie_high

    foreach channel [list $low_gates $up_gates] {
        dict for {net y} $channel { track $y 0.3 [expr {$width - 0.3}] }
    }
    dict for {net y} $low_gates {
        pin $net metal3 0.3 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
    }
    dict for {net y} $tracks {
        lassign [dict get $spans $net] a b
        track $y $a $b
        if {$net ne "vss"} {
            pin $net metal3 $a [expr {$y - 0.15}] [expr {$a + 0.3}] [expr {$y + 0.15}]
            set ::reach(triodes,$net) [list $a $b]
        }
    }
    # gate nets of both rows joined in the margin, vss with the channel and the ties
    set x 1.0
    foreach net {vtf vtc vss} {
        set ys [list [dict get $low_gates $net] [dict get $up_gates $net]]
        foreach y $ys { via $x $y 2 3 }
        if {$net eq "vss"} {
            via $x [dict get $tracks vss] 2 3
            foreach y [list [expr {$tie_low + 0.23}] [expr {$tie_high + 0.23}]] {
                via $x $y 1 2
                lappend ys $y
            }
        }
        column $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        set x [expr {$x + $pitch}]
    }
    set tracks_of(triodes) [dict merge $tracks $low_gates]
    set ::span(triodes) $width
    set metal4(triodes) {}
}

# Node capacitors of pole 1 and the ring, in unit cap_cmim cells: each row one node's top plate
# under a TopMetal1 strip, with its cross capacitor's units at one end and its grounded ones at
# the other, the bottom plates of a group abutting. A node's two rows lie point-symmetric about
# the centre; rows of dummies above and below and a dummy at each row end, shorted plate to plate.
# rows: {top cross ground} from the top down, the cross units on the left in every other row
proc cap_array {rows cross ground} {
    global pitch half tracks_of metal4
    set unit 4.34
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit]
    load caps
    set plate [expr {$unit + 1.2}]
    set rise 6.0
    set count [expr {$cross + $ground}]
    set nets {}
    foreach row $rows {
        foreach net $row { if {$net ni $nets} { lappend nets $net } }
    }
    set bus [tracks $nets [expr {-1.0 - $pitch * ([llength $nets] - 1)}] 1]
    set margin [expr {4.0 + $pitch * [llength $rows]}]
    set lines {}
    set all [list {} {*}$rows {}]
    set n [llength $all]
    for {set k 0} {$k < $n} {incr k} {
        set row [lindex $all [expr {$n - 1 - $k}]]
        set y [expr {$k * $rise}]
        set yc [expr {$y + $plate / 2}]
        # unit x: dummy, first group, second group, dummy, a 1 um gap between them
        set first [expr {$k % 2 ? $cross : $ground}]
        set xs {}
        set x $margin
        foreach size [list 1 $first [expr {$count - $first}] 1] {
            set group {}
            for {set u 0} {$u < $size} {incr u} {
                lappend group [r $x]
                set x [expr {$x + $plate}]
            }
            lappend xs $group
            set x [expr {$x + 1.0}]
        }
        set left [lindex $xs 0 0]
        set right [expr {[lindex $xs 3 0] + $plate}]
        foreach group $xs {
            foreach xu $group { place $cell $xu $y }
        }
        rect metal6 [expr {$left - 1.15}] [expr {$yc - 2.0}] [expr {$right + 1.15}] [expr {$yc + 2.0}]
        foreach xv [list [expr {$left - 0.45}] [expr {$right + 0.45}]] {
            rect metal5 [expr {$xv - 0.5}] [expr {$yc - 0.5}] [expr {$xv + 0.5}] [expr {$yc + 0.5}]
            rect via5 [expr {$xv - 0.35}] [expr {$yc - 0.35}] [expr {$xv + 0.35}] [expr {$yc + 0.35}]
        }
        if {$row eq {}} {
            rect metal5 $left $y $right [expr {$y + $plate}]
            continue
        }
        lassign $row top crossnet groundnet
        set bottoms [expr {$k % 2 ? [list $crossnet $groundnet] : [list $groundnet $crossnet]}]
        # top plate: from the left dummy's via down to metal4, out to a line of its own
        set rank [expr {$k - 1}]
        set xl [expr {$margin - 3.0 - $rank * $pitch}]
        via [expr {$left - 0.45}] $yc 4 5
        rect metal4 [expr {$xl - $half}] [expr {$yc - $half}] [expr {$left - 0.45 + $half}] [expr {$yc + $half}]
        lappend lines [list $xl $yc $top]
        foreach group [lrange $xs 1 2] net $bottoms {
            set xv [expr {[lindex $group 0] + 1.0 + $rank * $pitch}]
            via $xv $yc 4 5
            lappend lines [list $xv $yc $net]
        }
    }
    set used {}
    foreach line $lines {
        lassign $line x y net
        set yb [dict get $bus $net]
        rect metal4 [expr {$x - $half}] [expr {$yb - $half}] [expr {$x + $half}] [expr {$y + $half}]
        via $x $yb 3 4
        lappend used $x
    }
    set width [expr {$right + 1.0}]
    dict for {net y} $bus {
        track $y 0.0 $width
        pin $net metal3 0.3 [expr {$y - $half}] 0.6 [expr {$y + $half}]
    }
    set tracks_of(caps) $bus
    set ::span(caps) $width
    set metal4(caps) $used
}

# Assemblies: cells in a row, some over others, above a bus of metal3 tracks for the nets that
# join two ports, each port brought down to it by a metal4 column of its own. Every cell keeps its tracks,
# their length and the x of the metal4 it holds, so an assembly can be a part of the next.
proc bounds {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# the stretch of a cell's track that a column from above may land on
proc reach {cell net} {
    if {[info exists ::reach($cell,$net)]} { return $::reach($cell,$net) }
    return [list 0.3 [expr {$::span($cell) - 0.3}]]
}

proc clear {x taken} {
    foreach m $taken {
        if {abs($m - $x) < 0.55} { return 0 }
    }
    return 1
}

# where a net's next column should go: by its columns so far, else anywhere
proc toward {columns net} {
    set xs [lmap column $columns { expr {[lindex $column 0] eq $net ? [lindex $column 1] : [continue]} }]
    if {$xs eq {}} { return {} }
    return [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
}

# the free column place between lo and hi nearest the target, on the channel pitch from lo
proc slot {lo hi target taken} {
    global pitch
    set lo [r $lo]
    set count [expr {int(floor(($hi - $lo) / $pitch))}]
    set near 0
    if {$target ne {}} { set near [expr {max(0, min($count, int(round(($target - $lo) / $pitch))))}] }
    set order [list $near]
    for {set d 1} {$d <= $count} {incr d} {
        if {$near + $d <= $count} { lappend order [expr {$near + $d}] }
        if {$near - $d >= 0} { lappend order [expr {$near - $d}] }
    }
    foreach k $order {
        set x [r [expr {$lo + $k * $pitch}]]
        if {[clear $x $taken]} { return $x }
    }
    return {}
}

# open: the top cell, whose ports need no room for a column from above
proc assemble {name parts ports {open 0}} {
    global pitch half tracks_of metal4
    set gap 1.0
    set boxes {}
    foreach part $parts { lappend boxes [bounds [lindex $part 0]] }
    set uses [dict create]
    foreach part $parts {
        dict for {port net} [lindex $part 1] { dict incr uses $net }
    }
    load $name

    # Parts and their columns, {net x y}. A part given {first last} sits over the parts of
    # those places in the row instead, from the first one's left, its columns passing down
    # between theirs.
    set columns {}
    set used {}
    set placed {}
    set x 0.0
    foreach part $parts box $boxes {
        lassign $part cell map over
        lassign $box x1 y1 x2 y2
        if {$over ne {}} {
            lassign $over first last
            set below [lrange $placed $first $last]
            set top [tcl::mathfunc::max {*}[lmap item $below { lindex $item 3 }]]
            set dx [r [expr {[lindex $below 0 0] - $x1}]]
            set dy [r [expr {$top + 1.5 - $y1}]]
            place $cell [expr {$dx + $x1}] [expr {$dy + $y1}]
        } else {
            set x [r $x]
            place $cell $x $y1
            set dx [expr {$x - $x1}]
            set dy 0.0
        }
        set own {}
        foreach m $metal4($cell) { lappend own [expr {$m + $dx}] }
        lappend used {*}$own
        set taken [expr {$over ne {} ? $used : $own}]
        # the narrowest reach first, before the others take its room
        set wanted {}
        dict for {port net} $map {
            if {[dict get $uses $net] < 2 && $net ni $ports} continue
            lassign [reach $cell $port] a b
            lappend wanted [list $port $net $a $b [expr {$b - $a}]]
        }
        foreach item [lsort -real -index 4 $wanted] {
            lassign $item port net a b
            set xc [slot [expr {$dx + $a + $half}] [expr {$dx + $b - $half}] [toward $columns $net] $taken]
            if {$xc eq {}} { error "$name: no room for the column of $cell $port" }
            lappend columns [list $net $xc [expr {[dict get $tracks_of($cell) $port] + $dy}]]
            lappend used $xc
            lappend taken $xc
        }
        lappend placed [list [expr {$dx + $x1}] [expr {$dy + $y1}] [expr {$dx + $x2}] [expr {$dy + $y2}]]
        if {$over eq {}} { set x [expr {$x + $x2 - $x1 + $gap}] }
    }
    set width [expr {$x - $gap}]

    # Tracks run only between their columns, sharing a track where they do not overlap. A port's
    # runs 12 um further each way, so the next level finds room for its own column.
    set spans [dict create]
    foreach column $columns {
        lassign $column net xc
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $xc - 2 * $half)}] [expr {max($b, $xc + 2 * $half)}]]
        } else {
            dict set spans $net [list [expr {$xc - 2 * $half}] [expr {$xc + 2 * $half}]]
        }
    }
    if {!$open} {
        foreach net $ports {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {max(0.0, $a - 12.0)}] [expr {min($width, $b + 12.0)}]]
        }
    }
    set slot [pack $spans]
    # below the lowest part, which may be an assembly with its own bus
    set floor 0.0
    foreach item $placed { set floor [expr {min($floor, [lindex $item 1])}] }
    set bus [dict create]
    dict for {net k} $slot { dict set bus $net [expr {$floor - 1.2 - $k * $pitch}] }

    foreach column $columns {
        lassign $column net xc yp
        set yb [dict get $bus $net]
        rect metal4 [expr {$xc - $half}] [expr {$yb - $half}] [expr {$xc + $half}] [expr {$yp + $half}]
        via $xc $yp 3 4
        via $xc $yb 3 4
    }
    set own [dict create]
    dict for {net y} $bus {
        lassign [dict get $spans $net] a b
        track $y $a $b
        if {$net in $ports} {
            pin $net metal3 $a [expr {$y - $half}] [expr {$a + 0.3}] [expr {$y + $half}]
            dict set own $net $y
            set ::reach($name,$net) [list $a $b]
        }
    }
    set tracks_of($name) $own
    set ::span($name) $width
    set metal4($name) $used
}

# substrate ring 1 um around a cell, tied to its vss track at the left
proc guard {name} {
    global tracks_of
    lassign [bounds $name] x1 y1 x2 y2
    load $name
    set x1 [expr {$x1 - 1.46}]
    set y1 [expr {$y1 - 1.46}]
    set x2 [expr {$x2 + 1.46}]
    set y2 [expr {$y2 + 1.46}]
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 [expr {$y1 + 0.46}] $x1 [expr {$y2 - 0.46}] $x2 $y2 \
                              $x1 $y1 [expr {$x1 + 0.46}] $y2 [expr {$x2 - 0.46}] $y1 $x2 $y2] {
        rect psd $a1 $b1 $a2 $b2
        rect psc [expr {$a1 + 0.07}] [expr {$b1 + 0.07}] [expr {$a2 - 0.07}] [expr {$b2 - 0.07}]
        rect metal1 [expr {$a1 + 0.02}] [expr {$b1 + 0.02}] [expr {$a2 - 0.02}] [expr {$b2 - 0.02}]
    }
    set y [dict get $tracks_of($name) vss]
    track $y [expr {$x1 + 0.08}] [expr {[lindex [reach $name vss] 0] + 0.3}]
    via [expr {$x1 + 0.23}] $y 1 3
    rect metal2 [expr {$x1 + 0.08}] [expr {$y - 0.3}] [expr {$x1 + 0.38}] [expr {$y + 0.3}]
}

# pole 1 nodes of the ring's gm cells: triode ends are ports, for the common array
proc gm_ports {prefix inp inn outp outn cmc} {
    return [list inp $inp inn $inn outp $outp outn $outn nba nba nbb nbb pba pba pbb pbb cmc $cmc \
        vdd vdd vss vss sa1 ${prefix}a1 sa2 ${prefix}a2 sb1 ${prefix}b1 sb2 ${prefix}b2]
}

# the ring without its triode devices and node capacitors
proc ring_body {} {
    foreach cell {gm_body cmfb negcell ring_devices} { $cell }
    set parts [list \
        [list gm_body [gm_ports dia1 ringp ringn ha1 ha1 ha1]] \
        [list gm_body [gm_ports dia2 ringp ringn ha2 ha2 ha2]] \
        [list gm_body [gm_ports ga1 bn bp ringp ringn cma]] \
        [list gm_body [gm_ports ga2 bn bp ringp ringn cma]] \
        [list ring_devices {ringp ringp ringn ringn bp bp bn bn vcm vcm vcmr vcmr nbc nbc pdb pdb ctl ctl vdd vdd vss vss}] \
        [list gm_body [gm_ports gb1 ringp ringn bp bn cmb]] \
        [list gm_body [gm_ports gb2 ringp ringn bp bn cmb]] \
        [list gm_body [gm_ports dib1 bp bn hb1 hb1 hb1]] \
        [list gm_body [gm_ports dib2 bp bn hb2 hb2 hb2]] \
    ]
    # each node's negative cell and cmfb over its gm cells
    lappend parts \
        [list negcell {inp ringp inn ringn ctl ctl nba nba nbc nbc pba pba pdb pdb vdd vdd vss vss} {0 2}] \
        [list cmfb {inp ringp inn ringn vcm vcmr cmc cma nbc nbc pdb pdb vdd vdd vss vss} {3 3}] \
        [list negcell {inp bp inn bn ctl ctl nba nba nbc nbc pba pba pdb pdb vdd vdd vss vss} {5 7}] \
        [list cmfb {inp bp inn bn vcm vcmr cmc cmb nbc nbc pdb pdb vdd vdd vss vss} {8 8}]
    set ports {ringp ringn bp bn nba nbb pba pbb nbc vcm pdb vdd vss}
    foreach prefix {dia1 dia2 ga1 ga2 gb1 gb2 dib1 dib2} {
        foreach end {a1 a2 b1 b2} { lappend ports $prefix$end }
    }
    assemble ring_body $parts $ports
    guard ring_body
}

# pole 1's cells and the ring's, with their unit A widths
set triode_cells {
    i0a 1.083 q0a 1.083 ga1 1 i0b 1.083 q0b 1.083 gb1 1 it 0.635 qt 0.635 dia1 0.635 dib1 0.635
    i2 1.083 q2 1.083 dia2 1.083 dib2 1.083 ig1 1 qg1 1 ga2 1 ig2 1 qg2 1 gb2 1
}
set triode_pairs {i0a q0a i0b q0b it qt i2 q2 ig1 qg1 ig2 qg2 ga1 gb1 ga2 gb2 dia1 dib1 dia2 dib2}
set ring_cells {ga1 ga2 gb1 gb2 dia1 dia2 dib1 dib2}

# node rows from the top: each pair's rows point-symmetric about the centre
set cap_rows {
    {v1ip v1in vss} {v1qn v1qp vss} {ringp ringn vss} {bn bp vss}
    {bp bn vss} {ringn ringp vss} {v1qp v1qn vss} {v1in v1ip vss}
}

# squarer and detector input replicas on pole 1's nodes, as the ring nodes carry them
proc replicas {} {
    set nrow {
        {sg13_lv_nmos 2 0.5 1 isx v1ip ist}
        {sg13_lv_nmos 2 0.5 1 ist v1in isx}
        {sg13_lv_nmos 4 2 1 ist nbc vss}
        {sg13_lv_nmos 2 2 1 vdd v1ip idt}
        {sg13_lv_nmos 2 2 1 idt v1in vdd}
        {sg13_lv_nmos 2.2 2 1 vdd vcm idt}
        {sg13_lv_nmos 2.2 2 1 idt vcm vdd}
        {sg13_lv_nmos 4 2 1 idt nbc vss}
        {rhigh 0.5 20.445 18 v1ip v1ip}
        {rhigh 0.5 20.445 18 v1in v1in}
        {rhigh 0.5 20.445 18 v1qp v1qp}
        {rhigh 0.5 20.445 18 v1qn v1qn}
        {sg13_lv_nmos 4 2 1 qdt nbc vss}
        {sg13_lv_nmos 2.2 2 1 vdd vcm qdt}
        {sg13_lv_nmos 2.2 2 1 qdt vcm vdd}
        {sg13_lv_nmos 2 2 1 vdd v1qp qdt}
        {sg13_lv_nmos 2 2 1 qdt v1qn vdd}
        {sg13_lv_nmos 4 2 1 qst nbc vss}
        {sg13_lv_nmos 2 0.5 1 qsx v1qp qst}
        {sg13_lv_nmos 2 0.5 1 qst v1qn qsx}
    }
    set prow {
        {sg13_lv_pmos 2 0.5 1 isx isx vdd}
        {sg13_lv_pmos 2 0.5 1 vdd qsx qsx}
    }
    block replicas $nrow $prow {v1ip v1in v1qp v1qn nbc vcm} {vss isx ist idt qsx qst qdt vdd v1ip v1in v1qp v1qn} \
        {isx qsx} {isx qsx vdd} {} {v1ip v1in v1qp v1qn nbc vcm vdd vss}
}

# one rail's pole 1 node: its six gm cells and its cmfb; gyp and gyn feed its gyrator cells
proc rail {r gyp gyn cm} {
    set parts {}
    foreach {name inp inn} [list 0a x${r}p x${r}n 0b x${r}p x${r}n t v1${r}n v1${r}p 2 v2${r}n v2${r}p \
                                g1 $gyp $gyn g2 $gyp $gyn] {
        lappend parts [list gm_body [gm_ports $r$name $inp $inn v1${r}p v1${r}n $cm]]
    }
    lappend parts [list cmfb [list inp v1${r}p inn v1${r}n vcm vcm cmc $cm nbc nbc pdb pdb vdd vdd vss vss]]
    return $parts
}

proc core {cells pairs ring rows} {
    foreach cell {gm_body cmfb negcell ring_devices replicas} { $cell }
    ring_body
    triodes $cells $pairs $ring
    cap_array $rows 5 16
    # the triode array over the rails, so few of its nets run past another part
    set map {ringp ringp ringn ringn bp bp bn bn nba nba nbb nbb pba pba pbb pbb nbc nbc vcm vcm pdb pdb vdd vdd vss vss}
    foreach cell $ring {
        foreach end {a1 a2 b1 b2} { lappend map $cell$end $cell$end }
    }
    set parts [list [list ring_body $map]]
    lappend parts {*}[rail i v1qn v1qp cmci]
    lappend parts {*}[rail q v1ip v1in cmcq]
    lappend parts [list replicas {v1ip v1ip v1in v1in v1qp v1qp v1qn v1qn nbc nbc vcm vcm vdd vdd vss vss}]
    lappend parts [list caps {v1ip v1ip v1in v1in v1qp v1qp v1qn v1qn ringp ringp ringn ringn bp bp bn bn vss vss}]
    set map {vtf vtf vtc vtc vss vss}
    dict for {cell wt} $cells {
        foreach end {a1 a2 b1 b2} { lappend map $cell$end $cell$end }
    }
    # The triode array over the rails and the replicas. With unit B in three devices it is wider
    # than the rails, so the replicas sit in the row rather than over the Q rail.
    lappend parts [list triodes $map {1 15}]
    set ports {xip xin xqp xqn v2ip v2in v2qp v2qn v1ip v1in v1qp v1qn vtf vtc ringp ringn nba nbb pba pbb nbc vcm pdb vdd vss}
    assemble core $parts $ports 1
    # pd reaches no device of the core: its port is a labelled stub
    lassign [bounds core] x1 y1 x2 y2
    rect metal3 0.0 [expr {$y1 - 1.0}] 0.6 [expr {$y1 - 0.7}]
    pin pd metal3 0.0 [expr {$y1 - 1.0}] 0.6 [expr {$y1 - 0.7}]
}

switch $top {
    gm_body { gm_body }
    cmfb { cmfb }
    negcell { negcell }
    ring_devices { ring_devices }
    ring_body { ring_body }
    triodes { triodes $triode_cells $triode_pairs $ring_cells }
    caps { cap_array $cap_rows 5 16 }
    replicas { replicas }
    core { core $triode_cells $triode_pairs $ring_cells $cap_rows }
}

load $top
select top cell
save $top
gds write $top.gds
puts "WROTE $out/$top.gds"
quit -noprompt
