# kapwake ring, drawn in Magic on sky130A

set gds_out build/layout/ring.gds
file mkdir [file dirname $gds_out]

drc off
load ring
box values 0 0 0 0

# geometry helpers, in um
proc u {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc hwire {layer y x1 x2 {height 0.26}} {
    rect $layer $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# via1 on a source or drain strip (metal1 pad upright), or on a gate pad
# (metal1 pad lying along the gate contact)
proc via1 {x y {m1_width 0.26} {m1_height 0.32}} {
    pad metal1 $x $y $m1_width $m1_height
    pad metal2 $x $y 0.32 0.26
    pad via1 $x $y 0.26 0.26
}

proc via1g {x y} {
    via1 $x $y 0.32 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.37 0.28
    pad metal3 $x $y 0.34 0.34
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad metal3 $x $y 0.32 0.38
    pad metal4 $x $y 0.34 0.34
    pad via3 $x $y 0.32 0.32
}

# kit devices, each in its own guard ring, placed by centre
array set cells {}
array set devices {}

#   contact: 1 or -1 draws only the top or bottom gate contact of one finger,
#   which takes about 0.15 fF off the gate, or joins two short fingers on that
#   side; y is always the centre of the channel
#   fill: side to which the gate contact is widened, away from a rail
proc device {name model w l nf x y args} {
    global cells devices
    set options [dict merge {fill 0 contact 0} $args]
    set fill [dict get $options fill]
    set contact [dict get $options contact]
    set args [dict remove $options fill contact]
    set sides [expr {$contact == 0 ? {1 -1} : $contact}]
    set top [expr {$contact >= 0 || $nf > 1}]
    set bottom [expr {$contact <= 0 || $nf > 1}]
    set key [list $model $w $l $nf $top $bottom {*}$args]
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 1 topc $top botc $bottom {*}$args]
    }

    # with one contact the kit centres the cell, not the channel
    set shift [expr {[string match p* $model] ? 0.18 : 0.155}]
    set y_cell [expr {$nf > 1 ? $y : $y + $contact * $shift}]
    box values [u $x] [u $y_cell] [u $x] [u $y_cell]
    getcell $cells($key) child 0 0
    identify $name
    set devices($name) [list $model $w $l $nf $x $y]

    # the kit's gate contacts are under metal1's minimum area
    if {$nf == 1} {
        set x1 [expr {$x - 0.185 + 0.04 * $fill}]
        foreach side $sides {
            set yg [gate_y $name $side]
            rect metal1 $x1 [expr {$yg - 0.115}] [expr {$x1 + 0.37}] [expr {$yg + 0.115}]
        }
        return
    }

    # The kit staggers the contacts of two short fingers, one at each end, so
    # we join the gates in poly on the wired side and widen both pads.
    set offset [expr {[string match p* $model] ? 0.32 : 0.275}]
    if {$l < 0.2} {
        foreach side {1 -1} {
            set x1 [expr {[gate_x $name $side] - 0.185 + 0.04 * $fill}]
            set yg [gate_y $name $side]
            rect metal1 $x1 [expr {$yg - 0.115}] [expr {$x1 + 0.37}] [expr {$yg + 0.115}]
        }
        foreach side $sides {
            rect poly [expr {$x - 0.315}] [expr {$y + $side * ($w / 2.0 + 0.11)}] \
                [expr {$x + 0.315}] [expr {$y + $side * ($w / 2.0 + $offset + 0.165)}]
        }
        return
    }

    # longer fingers have a contact at both ends, strapped in metal1
    set half [expr {($nf - 1) / 2.0 * ($l + 0.29) + 0.145}]
    foreach side {1 -1} {
        set yg [gate_y $name $side]
        rect metal1 [expr {$x - $half}] [expr {$yg - 0.115}] [expr {$x + $half}] [expr {$yg + 0.115}]
    }
}

# x of strip i, counted from the left, of a placed device; short fingers sit
# 0.48 um apart to make room for their staggered contacts
proc strip {name i} {
    global devices
    lassign $devices($name) model w l nf x y
    set pitch [expr {$nf > 1 && $l < 0.2 ? 0.48 : $l + 0.29}]
    return [expr {$x + ($i - $nf / 2.0) * $pitch}]
}

# x of the gate contact on one side; two short fingers have theirs staggered
proc gate_x {name side} {
    global devices
    lassign $devices($name) model w l nf x y
    if {$nf == 2 && $l < 0.2} {
        return [expr {$x + $side * 0.24}]
    }
    return $x
}

# y of the top (+1) or bottom (-1) gate contact
proc gate_y {name side} {
    global devices
    lassign $devices($name) model w l nf x y
    set offset [expr {[string match p* $model] ? 0.32 : 0.275}]
    return [expr {$y + $side * ($w / 2.0 + $offset)}]
}

proc dev_x {name} { global devices; return [lindex $devices($name) 4] }
proc dev_y {name} { global devices; return [lindex $devices($name) 5] }

# column geometry
set pitch 14.31
set yc 0.0
set sp_dx 1.75
set p_dx 5.05
set n_dx 9.86
set sn_dx 12.57
set vss_dx 13.73
set trunk_dx {6.65 7.3 7.95 8.6}
set trunk_width 0.34
set jumper_dy 9.4

# rows, as distances from the stage centre
set y_outer 6.08
set y_inner 1.5
set latch_dy 0.21
set y_slot 10.99
set y_hold_p 14.32
set y_hold_n 14.23
set y_buffer 17.9
set y_vss 20.5
set y_vreg 21.4
set y_bias 22.3
set y_edge 23.1

proc trunk {x0 index} {
    global trunk_dx
    return [expr {$x0 + [lindex $trunk_dx [expr {$index - 1}]]}]
}

# stub from a device pin on metal2 to a metal3 trunk
proc stub {x y x_trunk} {
    hwire metal2 $y $x $x_trunk
    via2 $x_trunk $y
}

# metal1 bridges between neighbouring guard rings
proc ring_tie {x1 x2 ys} {
    foreach y $ys {
        hwire metal1 $y $x1 $x2 0.3
    }
}

# replica loads: the next stage's input devices, channels shorted
proc loads {tag x0} {
    global yc p_dx n_dx vss_dx y_outer
    set px [expr {$x0 + $p_dx}]
    set nx [expr {$x0 + $n_dx}]
    set t1 [trunk $x0 1]
    foreach {half side} {a 1 b -1} {
        set y [expr {$yc + $side * $y_outer}]
        device xlp$half$tag pfet_01v8 4 0.15 2 $px $y viagl 100 fill 1 contact $side
        device xln$half$tag nfet_01v8 2 0.15 2 $nx $y viagr 100 fill -1 contact $side
        foreach name [list xlp$half$tag xln$half$tag] {
            set x [gate_x $name $side]
            via1g $x [gate_y $name $side]
            stub $x [gate_y $name $side] $t1
        }
        hwire metal1 $y $x0 [expr {$px + 0.595}]
        hwire metal1 $y [expr {$nx - 0.595}] [expr {$x0 + $vss_dx}]
    }
}

# stage: pa/na, pla/nla, plb/nlb, pb/nb stacked, sp and sn beside them
proc stage {tag x0} {
    global yc p_dx n_dx sp_dx sn_dx vss_dx y_outer y_inner latch_dy y_bias
    set px [expr {$x0 + $p_dx}]
    set nx [expr {$x0 + $n_dx}]
    set plx [expr {$px - 0.22}]
    set nlx [expr {$nx + 0.22}]
    set t1 [trunk $x0 1]
    set t4 [trunk $x0 4]

    # input pairs and P latch in two fingers on a middle drain, latch drains in line
    foreach {half side} {a 1 b -1} {
        set latch [expr {$half eq "a" ? "la" : "lb"}]
        set y_o [expr {$yc + $side * $y_outer}]
        set y_i [expr {$yc + $side * $y_inner}]
        device xp$half$tag pfet_01v8 4 0.15 2 $px $y_o viagl 100 fill 1 contact $side
        device xp$latch$tag pfet_01v8 0.84 0.15 2 $px $y_i viagl 100 fill 1 contact $side
        device xn$half$tag nfet_01v8 2 0.15 2 $nx $y_o viagr 100 fill -1 contact $side
        device xn$latch$tag nfet_01v8 0.84 0.15 1 $nlx $y_i viagr 100 fill -1 contact $side
    }
    set spx [expr {$x0 + $sp_dx}]
    set snx [expr {$x0 + $sn_dx}]
    device xsp$tag pfet_01v8 16 0.3 4 $spx $yc viagl 100 viagr 100
    device xsn$tag nfet_01v8 8 0.3 2 $snx $yc viagl 100 viagr 100

    # top and bot rails over the outer strips
    set reach [expr {$y_outer + 2.0}]
    rect metal1 [expr {$plx - 0.50}] [expr {$yc - $reach}] [expr {$plx - 0.31}] [expr {$yc + $reach}]
    set reach [expr {$y_outer + 1.0}]
    rect metal1 [expr {$nlx + 0.31}] [expr {$yc - $reach}] [expr {$nlx + 0.50}] [expr {$yc + $reach}]

    # far source strips, strapped back to their rail
    # The P latch's strips are short, so its strap sits below centre and the drain strap above.
    foreach {half side} {a 1 b -1} {
        set latch [expr {$half eq "a" ? "la" : "lb"}]
        foreach {name dy} [list xp$half$tag [expr {$y_outer + 0.6}] xn$half$tag [expr {$y_outer + 0.6}] \
                xp$latch$tag [expr {$y_inner - $latch_dy}]] {
            set y [expr {$yc + $side * $dy}]
            via1 [strip $name 0] $y
            via1 [strip $name 2] $y
            hwire metal2 $y [strip $name 0] [strip $name 2]
        }
    }

    # guard rings: stack rings bridged to the rings of sp and sn
    set ys {}
    foreach dy [list $y_outer $y_inner -$y_inner -$y_outer] {
        lappend ys [expr {$yc + $dy}]
    }
    ring_tie [expr {$spx + 1.635}] [expr {$plx - 0.675}] $ys
    ring_tie [expr {$nlx + 0.675}] [expr {$snx - 1.045}] [list [expr {$yc + $y_inner}] [expr {$yc - $y_inner}]]
    ring_tie [expr {$nlx + 0.675}] [expr {$x0 + $vss_dx}] [list [expr {$yc + $y_outer}] [expr {$yc - $y_outer}]]

    # drains across the channel, one strap per pair
    set y_drain [expr {$y_inner + $latch_dy}]
    foreach {dy trunk_x} [list $y_outer $t4 $y_drain $t1 -$y_drain $t4 -$y_outer $t4] {
        set y [expr {$yc + $dy}]
        via1 $px $y
        via1 $nx $y
        hwire metal2 $y $px $nx
        via2 $trunk_x $y
    }

    # gates: inputs on the outer pairs, latch on the inner pairs
    foreach {half side in_trunk cross_trunk} [list a 1 $t1 $t4 b -1 $t1 $t1] {
        set latch [expr {$half eq "a" ? "la" : "lb"}]

        # the P latch's via leans right to clear the top rail beside its lower contact
        set latch_x [expr {[gate_x xp$latch$tag $side] + 0.04}]
        foreach {name x trunk_x} [list xp$half$tag [gate_x xp$half$tag $side] $in_trunk \
                xn$half$tag [gate_x xn$half$tag $side] $in_trunk xp$latch$tag $latch_x $cross_trunk] {
            set y [gate_y $name $side]
            via1g $x $y
            stub $x $y $trunk_x
        }

        # the N latch gate sits close under the P one, so both share a via
        set y [gate_y xn$latch$tag $side]
        via1g $nlx $y
        hwire metal2 $y $cross_trunk $nlx
        rect metal2 [expr {$cross_trunk - 0.185}] $y [expr {$cross_trunk + 0.185}] [gate_y xp$latch$tag $side]
    }

    # sp: drain strips to top, source strips to vreg
    foreach dy [list 0 $y_outer -$y_outer] {
        set y [expr {$yc + $dy}]
        via1 [strip xsp$tag 1] $y
        via1 [strip xsp$tag 3] $y
        via1 [expr {$plx - 0.405}] $y
        hwire metal2 $y [strip xsp$tag 1] [expr {$plx - 0.405}]
    }
    foreach dy {0 4.0 -4.0} {
        set y [expr {$yc + $dy}]
        hwire metal1 $y $x0 [expr {[strip xsp$tag 0] + 0.115}]
        hwire metal1 $y [expr {[strip xsp$tag 4] - 0.115}] [expr {$spx + 1.75}]
    }
    foreach dy {2.0 -2.0} {
        set y [expr {$yc + $dy}]
        foreach i {0 2 4} {
            via1 [strip xsp$tag $i] $y
        }
        hwire metal2 $y [strip xsp$tag 0] [strip xsp$tag 4]
    }

    # sn: middle strip to bot on metal2 over the ring bridge, outer strips to vss
    foreach dy [list 0 3.0 -3.0] {
        set y [expr {$yc + $dy}]
        via1 [expr {$nlx + 0.405}] $y
        via1 [strip xsn$tag 1] $y
        hwire metal2 $y [expr {$nlx + 0.405}] [strip xsn$tag 1]
        hwire metal1 $y [expr {[strip xsn$tag 2] - 0.115}] [expr {$x0 + $vss_dx}]
    }
    foreach dy {2.0 -2.0} {
        set y [expr {$yc + $dy}]
        via1 [strip xsn$tag 0] $y
        via1 [strip xsn$tag 2] $y
        hwire metal2 $y [strip xsn$tag 0] [strip xsn$tag 2]
    }

    # bias gates: vp from the top contacts, vn from the bottom one
    set y [gate_y xsp$tag 1]
    hwire metal1 $y [expr {$spx - 0.44}] [expr {$spx + 0.44}] 0.23
    set y_low [gate_y xsp$tag -1]
    hwire metal1 $y_low [expr {$spx - 0.44}] [expr {$spx + 0.44}] 0.23
    via1g $spx [expr {$y - 0.02}]
    via2 $spx [expr {$y - 0.02}]
    vwire metal3 $spx [expr {$y - 0.02}] [expr {$yc + $y_bias}]
    via2 $spx [expr {$yc + $y_bias}]
    set y [gate_y xsn$tag -1]
    rect metal1 [expr {$snx - 0.185}] [expr {[gate_y xsn$tag 1] - 0.115}] [expr {$snx + 0.185}] [expr {[gate_y xsn$tag 1] + 0.115}]
    via1g $snx $y
    via2 $snx $y
    vwire metal3 $snx [expr {$yc - $y_bias}] $y
    via2 $snx [expr {$yc - $y_bias}]
}

# slot above (side 1) or below (side -1) the stage: dummies of the stage
# before, or the start and hold switches
proc dummies {tag x0 side trunk_x} {
    global yc p_dx n_dx vss_dx y_slot
    set px [expr {$x0 + $p_dx}]
    set nx [expr {$x0 + $n_dx}]
    set y [expr {$yc + $side * $y_slot}]
    device xdp$tag pfet_01v8 1.5 0.15 1 $px $y viagl 100 contact $side
    device xdn$tag nfet_01v8 1.5 0.15 1 $nx $y viagr 100 contact $side

    # drains on the phase, as the real switch has only its drain on yb4 or ya4
    set ys [expr {$yc + $side * ($y_slot + 0.3)}]
    via1 [expr {$px + 0.22}] $ys
    via1 [expr {$nx - 0.22}] $ys
    hwire metal2 $ys [expr {$px + 0.22}] [expr {$nx - 0.22}]
    via2 $trunk_x $ys

    # sources and gates on the rails
    hwire metal1 $y $x0 [expr {$px - 0.105}]
    hwire metal1 $y [expr {$nx + 0.105}] [expr {$x0 + $vss_dx}]
    hwire metal1 [gate_y xdp$tag $side] $x0 [expr {$px + 0.145}] 0.23
    hwire metal1 [gate_y xdn$tag $side] [expr {$nx - 0.145}] [expr {$x0 + $vss_dx}] 0.23
}

# start switches of stage 1, and the replica's copy of them
#   gates: {P switch, N switch, hold} as {net direction}, direction l or r
proc switches {tag x0 side inner_x outer_x hold_model gates} {
    global yc p_dx n_dx vss_dx y_slot y_hold_p y_hold_n
    set px [expr {$x0 + $p_dx}]
    set nx [expr {$x0 + $n_dx}]
    set y [expr {$yc + $side * $y_slot}]
    device xswp$tag pfet_01v8 1.5 0.15 1 $px $y viagl 100 contact $side
    device xswn$tag nfet_01v8 1.5 0.15 1 $nx $y viagr 100 contact [expr {-$side}]
    hwire metal1 $y $x0 [expr {$px - 0.675}]
    hwire metal1 $y [expr {$nx + 0.675}] [expr {$x0 + $vss_dx}]

    # inner node on the outer strips, outer node on the channel side
    set y_in [expr {$yc + $side * ($y_slot + 0.3)}]
    set y_out [expr {$yc + $side * ($y_slot - 0.3)}]
    via1 [expr {$px - 0.22}] $y_in
    via1 [expr {$nx + 0.22}] $y_in
    hwire metal2 $y_in [expr {$px - 0.22}] [expr {$nx + 0.22}]
    via2 $inner_x $y_in
    via1 [expr {$px + 0.22}] $y_out
    via1 [expr {$nx - 0.22}] $y_out
    hwire metal2 $y_out [expr {$px + 0.22}] [expr {$nx - 0.22}]
    via2 $outer_x $y_out

    # hold device on the far side of the switch
    if {$hold_model eq "pfet_01v8"} {
        set y [expr {$yc + $side * $y_hold_p}]
        device xhd$tag pfet_01v8 0.84 0.15 1 $px $y viagl 100 contact [expr {-$side}]
        via1 [expr {$px + 0.22}] $y
        stub [expr {$px + 0.22}] $y $inner_x
        hwire metal1 $y $x0 [expr {$px - 0.105}]
        set hold_gate [list $px [gate_y xhd$tag [expr {-$side}]]]
    } else {
        set y [expr {$yc + $side * $y_hold_n}]
        device xhd$tag nfet_01v8 0.84 0.15 1 $nx $y viagr 100 contact [expr {-$side}]
        via1 [expr {$nx - 0.22}] $y
        hwire metal2 $y $inner_x [expr {$nx - 0.22}]
        via2 $inner_x $y
        hwire metal1 $y [expr {$nx + 0.105}] [expr {$x0 + $vss_dx}]
        set hold_gate [list $nx [gate_y xhd$tag [expr {-$side}]]]
    }

    # gate lines, run from the left edge or tied to a rail
    set pins [list [list $px [gate_y xswp$tag $side]] \
                  [list $nx [gate_y xswn$tag [expr {-$side}]]] $hold_gate]
    set ends {}
    foreach pin $pins gate $gates {
        lassign $pin x y
        lassign $gate net direction
        via1g $x $y
        if {$direction eq "r"} {
            set x_end [expr {$x0 + $vss_dx}]
        } elseif {$net eq "vreg"} {
            set x_end $x0
        } else {
            set x_end [expr {$x0 - ($net eq "run" ? 1.0 : 1.6)}]
        }
        hwire metal2 $y $x $x_end
        via1 $x_end $y
        lappend ends $net $y
    }
    return $ends
}

# phase buffer: a on the trunk, y strapped across the channel
proc buffer {tag x0 side a_x exit_x exit_y} {
    global yc p_dx n_dx vss_dx y_buffer
    set px [expr {$x0 + $p_dx}]
    set nx [expr {$x0 + $n_dx}]
    set y [expr {$yc + $side * $y_buffer}]
    device xbp$tag pfet_01v8 2 0.15 1 $px $y viagl 100 contact [expr {-$side}]
    device xbn$tag nfet_01v8_lvt 1 0.15 1 $nx $y viagr 100 contact [expr {-$side}]
    via1g $px [gate_y xbp$tag [expr {-$side}]]
    stub $px [gate_y xbp$tag [expr {-$side}]] $a_x
    via1g $nx [gate_y xbn$tag [expr {-$side}]]
    stub $nx [gate_y xbn$tag [expr {-$side}]] $a_x
    hwire metal1 $y $x0 [expr {$px - 0.105}]
    hwire metal1 $y [expr {$nx + 0.105}] [expr {$x0 + $vss_dx}]
    via1 [expr {$px + 0.22}] $y
    via1 [expr {$nx - 0.22}] $y
    hwire metal2 $y [expr {$px + 0.22}] [expr {$nx - 0.22}]
    if {$exit_y ne ""} {
        via2 $exit_x $y
        vwire metal3 $exit_x $y $exit_y $::trunk_width
    }
}

# trunks of one column, from pin to pin
proc trunks {x0 spans} {
    global trunk_width
    foreach {index y1 y2} $spans {
        vwire metal3 [trunk $x0 $index] $y1 $y2 $trunk_width
    }
}

# one n-well under the P devices of a column, reaching y_top either way
proc column_well {x0 y_top} {
    global yc p_dx
    set px [expr {$x0 + $p_dx}]
    rect nwell [expr {$px - 1.315}] [expr {$yc - $y_top}] [expr {$px + 1.315}] [expr {$yc + $y_top}]
}

# rails of one column
proc column_rails {x0} {
    global yc vss_dx y_vss y_vreg
    vwire metal1 $x0 [expr {$yc - $y_vreg}] [expr {$yc + $y_vreg}]
    vwire metal1 [expr {$x0 + $vss_dx}] [expr {$yc - $y_vss}] [expr {$yc + $y_vss}]
    foreach side {1 -1} {
        via1 $x0 [expr {$yc + $side * $y_vreg}]
        via1 [expr {$x0 + $vss_dx}] [expr {$yc + $side * $y_vss}]
    }
}

# stage-to-stage jumper on metal4, the same for every link
proc jumper {from_x to_x y} {
    via3 $from_x $y
    via3 $to_x $y
    hwire metal4 $y [expr {$from_x - 0.15}] [expr {$to_x + 0.15}] 0.3
}

set x1 0.0
set x2 [expr {$x1 + $pitch}]
set x3 [expr {$x2 + $pitch}]
set x4 [expr {$x3 + $pitch}]
set xr [expr {$x4 + $pitch}]
set xl [expr {$xr + $pitch}]
set xb [expr {$xl + $pitch}]
set top_edge [expr {$yc + $y_edge}]
set bottom_edge [expr {$yc - $y_edge}]

# four stages and the replica
foreach {tag x0} [list 1 $x1 2 $x2 3 $x3 4 $x4 r $xr] {
    stage $tag $x0
    column_rails $x0
    column_well $x0 [expr {$y_buffer - 0.18 + 1.655 + 0.265}]
}
loads l $xl
column_rails $xl
column_well $xl [expr {$y_slot + 0.18 + 1.405 + 0.265}]

# dummies of stages 1 to 3 and of the replica, in the next column
foreach {tag x0} [list 1 $x2 2 $x3 3 $x4 r $xl] {
    dummies ${tag}a $x0 1 [trunk $x0 1]
    dummies ${tag}b $x0 -1 [trunk $x0 1]
}

# start and hold switches of stage 1 and of the replica, outer node fed
# from beside the P devices
set x_land 6.0
set control [concat \
    [switches 1a $x1 1 [trunk $x1 1] [expr {$x1 + $x_land}] pfet_01v8 {{runb l} {run l} {run l}}] \
    [switches 1b $x1 -1 [trunk $x1 1] [expr {$x1 + $x_land}] nfet_01v8 {{runb l} {run l} {runb l}}]]
switches ra $xr 1 [trunk $xr 1] [expr {$xr + $x_land}] pfet_01v8 {{vss r} {vreg l} {vreg l}}
switches rb $xr -1 [trunk $xr 1] [expr {$xr + $x_land}] nfet_01v8 {{vss r} {vreg l} {vss r}}

# run and runb straps at the left edge
set run_y {}
set runb_y {}
foreach {net y} $control { lappend ${net}_y $y }
vwire metal1 [expr {$x1 - 1.0}] [expr {[tcl::mathfunc::min {*}$run_y] - 0.16}] [expr {[tcl::mathfunc::max {*}$run_y] + 0.16}]
vwire metal1 [expr {$x1 - 1.6}] [expr {[tcl::mathfunc::min {*}$runb_y] - 0.16}] [expr {[tcl::mathfunc::max {*}$runb_y] + 0.16}]

# run-to-vp capacitor over the left edge
# The bottom plate sits on the hold gate's run line and the top plate climbs over it to
# stage 1's vp riser, so both wires stay short and no phase runs under or beside it.
set cells(cc) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3 l 3]
set y_run [tcl::mathfunc::max {*}$run_y]
set cc_x [expr {$x1 - 1.3}]
set cc_y [expr {$y_run + 0.9}]
box values [u $cc_x] [u $cc_y] [u $cc_x] [u $cc_y]
getcell $cells(cc) child 0 0
identify xcc
via2 [expr {$cc_x + 1.7}] $y_run
set x_riser [expr {$x1 + $sp_dx}]
set y_over [expr {$cc_y + 2.5}]
rect metal4 [expr {$cc_x - 2.035}] [expr {$cc_y + 1.0}] [expr {$cc_x + 0.575}] [expr {$y_over + 0.15}]
hwire metal4 $y_over [expr {$cc_x - 0.5}] [expr {$x_riser + 0.17}] 0.3
via3 $x_riser $y_over

# phase buffers: a halves on top, b halves below
foreach {tag x0 a_exit} [list 1 $x1 p4 2 $x2 p1 3 $x3 p6 4 $x4 p3 r $xr rp4] {
    if {$a_exit eq "rp4"} {
        buffer ${tag}a $x0 1 [trunk $x0 4] "" ""
    } else {
        buffer ${tag}a $x0 1 [trunk $x0 4] [trunk $x0 3] $top_edge
    }
    buffer ${tag}b $x0 -1 [trunk $x0 4] [trunk $x0 2] $bottom_edge
}

# trunks: in from the slot down to the input gates, y from the latch up to
# its buffer
set y_na_gate [expr {$y_outer + 1.275 - 0.17}]
set y_latch_gate [expr {$y_inner + 0.74 + 0.17}]
set y_buffer_gate [expr {$y_buffer - 0.775 + 0.17}]

# ya borrows the input track through the latch, so that ya and yb never run
# side by side
set y_jog 3.5
foreach {x0 ina_top inb_bottom} [list $x1 $y_hold_p $y_hold_n $x2 [expr {$y_slot + 0.3}] [expr {$y_slot + 0.3}] \
        $x3 [expr {$y_slot + 0.3}] [expr {$y_slot + 0.3}] $x4 [expr {$y_slot + 0.3}] [expr {$y_slot + 0.3}] \
        $xr $y_hold_p $y_hold_n] {
    trunks $x0 [list 1 [expr {$yc + $y_na_gate}] [expr {$yc + $ina_top + 0.17}] \
        1 [expr {$yc - $y_latch_gate}] [expr {$yc + $y_jog}] \
        4 [expr {$yc + $y_jog}] [expr {$yc + $y_buffer_gate}] \
        4 [expr {$yc - $y_buffer_gate}] [expr {$yc + $y_latch_gate}] \
        1 [expr {$yc - $inb_bottom - 0.17}] [expr {$yc - $y_na_gate}]]
    hwire metal3 [expr {$yc + $y_jog}] [expr {[trunk $x0 1] - 0.17}] [expr {[trunk $x0 4] + 0.17}] $trunk_width
}
trunks $xl [list 1 [expr {$yc + $y_na_gate}] [expr {$yc + $y_slot + 0.47}] \
    1 [expr {$yc - $y_slot - 0.47}] [expr {$yc - $y_na_gate}]]

# stage-to-stage links
foreach {from to} [list $x1 $x2 $x2 $x3 $x3 $x4 $xr $xl] {
    jumper [trunk $from 4] [trunk $to 1] [expr {$yc + $jumper_dy}]
    jumper [trunk $from 4] [trunk $to 1] [expr {$yc - $jumper_dy}]
}

# feedback from stage 4 to the start switches, crossed at mid-height
foreach {side from_trunk} {1 4 -1 1} {
    set y_end [expr {$yc + $side * $y_latch_gate}]
    set y_turn [expr {$yc + $side * ($y_latch_gate + 0.39)}]
    set y_in [expr {$yc + $side * ($y_slot - 0.79)}]
    set x_from [trunk $x4 $from_trunk]
    set x_to [expr {$x1 + $x_land}]
    vwire metal3 $x_from $y_end $y_turn $trunk_width
    via3 $x_from $y_turn
    hwire metal4 $y_turn [expr {$x_to - 0.15}] [expr {$x_from + 0.15}] 0.3
    vwire metal4 $x_to [expr {$y_turn - $side * 0.15}] [expr {$y_in + $side * 0.15}]
    via3 $x_to $y_in
    vwire metal3 $x_to $y_in [expr {$yc + $side * ($y_slot - 0.3)}] $trunk_width
}

# replica inputs, on the same metal as the feedback
foreach {side edge} [list 1 $top_edge -1 $bottom_edge] {
    set x [expr {$xr + $x_land}]
    set y_in [expr {$yc + $side * ($y_slot - 0.79)}]
    vwire metal4 $x [expr {$y_in - $side * 0.15}] $edge
    via3 $x $y_in
    vwire metal3 $x $y_in [expr {$yc + $side * ($y_slot - 0.3)}] $trunk_width
}

# bias: diode stacks, PMOS diode, preset switches
set bias_pitch 2.82
set nd_x {}
for {set i 0} {$i < 8} {incr i} {
    lappend nd_x [expr {$xb + 1.16 + $bias_pitch * $i}]
}
foreach name {xnd1 xnd2 xnd3 xnd4 xnm4 xnm3 xnm2 xnm1} x $nd_x {
    device $name nfet_01v8 8 0.3 2 $x $yc viagb 100 viagt 100
}
set x_row_end [expr {[lindex $nd_x end] + 1.16}]
foreach side {1 -1} {
    hwire metal1 [expr {$yc + $side * 4.785}] $xb $x_row_end 0.23
}
set yp [expr {$yc + 12.0}]
device xpd pfet_01v8 8 0.3 2 [expr {$xb + 1.16}] $yp viagl 100
device xprp2 pfet_01v8 0.84 0.15 1 [expr {$xb + 3.61}] $yp viagr 100
device xprp1 pfet_01v8_lvt 8 0.35 1 [expr {$xb + 7.35}] $yp viagr 100
device xprn1 nfet_01v8_lvt 2 0.15 1 [expr {$xb + 11.71}] $yp viagb 100
device xprn2 nfet_01v8_lvt 4 0.15 1 [expr {$xb + 14.39}] $yp viagb 100

# stacks in series, nd4 and nm4 meeting at vss
# Each device has two fingers, so the stack nodes alternate between the
# middle strips (strapped above the centre) and the outer strips (bridged
# where they meet, strapped below the centre).
foreach {left right} {xnd2 xnd3 xnd4 xnm4 xnm3 xnm2} {
    hwire metal1 $yc [expr {[strip $left 2] - 0.115}] [expr {[strip $right 0] + 0.115}]
}
foreach {left right} {xnd1 xnd2 xnd3 xnd4 xnm4 xnm3 xnm2 xnm1} {
    set y [expr {$yc + 2.0}]
    via1 [strip $left 1] $y
    via1 [strip $right 1] $y
    hwire metal2 $y [strip $left 1] [strip $right 1]
}
foreach {left right} {xnd2 xnd3 xnd4 xnm4 xnm3 xnm2 xnm1 xnm1} {
    set y [expr {$yc - 2.0}]
    foreach x [lsort -unique -real [list [strip $left 0] [strip $left 2] [strip $right 0] [strip $right 2]]] {
        via1 $x $y
    }
    hwire metal2 $y [strip $left 0] [strip $right 2]
}
set x_vss [expr {([strip xnd4 2] + [strip xnm4 0]) / 2.0}]
via1 $x_vss $yc
via1 $x_vss [expr {$yc - 4.785}]
vwire metal2 $x_vss [expr {$yc - $y_vss}] $yc 0.32

# iin: every diode gate, nd1's drain, the preset pair
set y_gate [gate_y xnd1 1]
hwire metal1 $y_gate [expr {[strip xnd1 0] - 0.115}] [expr {[dev_x xnm1] + 0.44}] 0.23
foreach index {0 2} {
    rect metal1 [expr {[strip xnd1 $index] - 0.115}] [expr {$yc + 3.8}] [expr {[strip xnd1 $index] + 0.115}] [expr {$y_gate + 0.115}]
}
foreach {name y} [list xprp1 [expr {$yp - 3.0}] xprn1 [expr {$yp - 0.7}]] {
    set x [strip $name 0]
    via1g $x $y_gate
    vwire metal2 $x $y_gate $y 0.26
    via1 $x $y
}

# vn: preset pair sources, xprp1 well, Cn
set y_vn [expr {$yp + 0.5}]
via1 [strip xprp1 1] $y_vn
via1 [strip xprn1 1] $y_vn
hwire metal1 $yp [strip xprp1 1] [expr {[dev_x xprp1] + 0.89}]
set x_vn [expr {$xb + 22.22}]
hwire metal2 $y_vn [strip xprp1 1] $x_vn
via2 $x_vn $y_vn
vwire metal3 $x_vn [expr {$yc - $y_bias}] $y_vn

# pd: nm1 drain, PMOS diode, preset pair drains
set y_pd [expr {$yc + 6.0}]
hwire metal1 $yp [expr {[strip xpd 2] - 0.115}] [expr {[strip xprp2 0] + 0.115}]
set y_pad [gate_y xpd 1]
rect metal1 [expr {[dev_x xpd] - 0.145}] [expr {$y_pad - 0.115}] [expr {[strip xpd 2] + 0.115}] [expr {$y_pad + 0.115}]
rect metal1 [expr {[strip xpd 2] - 0.115}] [expr {$yp + 3.8}] [expr {[strip xpd 2] + 0.115}] [expr {$y_pad + 0.115}]
via1 [strip xpd 0] [expr {$yp - 3.5}]
hwire metal2 [expr {$yp - 3.5}] [strip xpd 0] [strip xpd 2]
foreach {name index y} [list xpd 2 [expr {$yp - 3.5}] xnm1 2 [expr {$yc + 3.5}] xprn2 0 [expr {$yp - 1.5}]] {
    set x [strip $name $index]
    via1 $x $y
    vwire metal2 $x $y $y_pd 0.26
    via2 $x $y_pd
}
hwire metal3 $y_pd [expr {[strip xpd 2] - 0.17}] [expr {[strip xnm1 2] + 0.17}] 0.34

# vp: preset pair sources up to the rail
foreach {name y} [list xprp2 $yp xprn2 [expr {$yp + 1.0}]] {
    set x [strip $name 1]
    via1 $x $y
    via2 $x $y
    vwire metal3 $x $y [expr {$yc + $y_bias}]
    via2 $x [expr {$yc + $y_bias}]
}

# preset gates
set y_ctl [expr {$yc + 17.6}]
foreach {net names} {pre {xprn1 xprn2} preb {xprp2 xprp1}} {
    set xs {}
    foreach name $names {
        set x [dev_x $name]
        set y [gate_y $name 1]
        via1g $x $y
        vwire metal2 $x $y $y_ctl 0.26
        lappend xs $x
    }
    hwire metal2 $y_ctl [expr {[lindex $xs 0] - 0.13}] [expr {[lindex $xs 1] + 0.13}]
}

# bias taps: N rings through the stack's top ring, P rings to vreg
foreach name {xprn1 xprn2} {
    set x [expr {[dev_x $name] + 0.5}]
    set y [expr {[dev_y $name] - ([lindex $devices($name) 1] / 2.0 + 0.785)}]
    via1 $x $y
    via1 $x [expr {$yc + 4.785}]
    vwire metal2 $x [expr {$yc + 4.785}] $y 0.32
}
hwire metal1 $yp $xb [expr {[dev_x xpd] - 1.1}]
via1 $xb [expr {$yp + 1.5}]
via1 [strip xpd 1] [expr {$yp + 1.5}]
hwire metal2 [expr {$yp + 1.5}] $xb [strip xpd 1]
vwire metal1 $xb $yp [expr {$yc + $y_vreg}]
via1 $xb [expr {$yc + $y_vreg}]
set x [expr {[dev_x xprp2] + 0.79}]
vwire metal1 $x $yp [expr {$yc + $y_vreg}] 0.23
via1 $x [expr {$yc + $y_vreg}]

# hold capacitors beside the bias, top plates on metal4
set x_vp [expr {$xb + 22.92}]
set cap_x [expr {$xb + 25.32}]
set cells(cn) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 18 l 18]
set cells(cp) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
# the plates sit 1.34 um apart at capm.11, so the capacitors are staggered
set y_cn [expr {$yc - 10.2}]
set y_cp [expr {$yc + 10.4}]
foreach {name cell half y} [list xcn $cells(cn) 9.0 $y_cn xcp $cells(cp) 10.0 $y_cp] {
    set x [expr {$cap_x + $half + 0.93}]
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
    identify $name
}
hwire metal4 $y_cn [expr {$x_vn - 0.17}] [expr {$cap_x + 0.6}] 1.0
via3 $x_vn $y_cn
hwire metal4 $y_cp [expr {$x_vp - 0.17}] [expr {$cap_x + 0.6}] 1.0
via3 $x_vp $y_cp
vwire metal3 $x_vp $y_cp [expr {$yc + $y_bias}]
via2 $x_vp [expr {$yc + $y_bias}]
set x_plate [expr {$cap_x - 1.7}]
foreach {side y_rail} [list 1 [expr {$yc + $y_vreg}] -1 [expr {$yc - $y_vss}]] {
    set y [expr {$yc + $side * 19.0}]
    hwire metal3 $y [expr {$x_plate - 0.17}] [expr {$cap_x + 0.2}] 0.34
    vwire metal3 $x_plate $y $y_rail 0.34
    via2 $x_plate $y_rail
}
via2 $x_vn [expr {$yc - $y_bias}]

# rails across the block
set rail_left [expr {$x1 - 0.4}]
set rail_right [expr {$x_plate + 0.25}]
foreach side {1 -1} {
    hwire metal2 [expr {$yc + $side * $y_vss}] $rail_left $rail_right 0.5
    hwire metal2 [expr {$yc + $side * $y_vreg}] $rail_left $rail_right 0.5
}
hwire metal2 [expr {$yc + $y_bias}] $rail_left [expr {$x_vp + 0.2}] 0.4
hwire metal2 [expr {$yc - $y_bias}] $rail_left [expr {$x_vn + 0.2}] 0.4

# ports, in the schematic's order
proc port_label {index name layer x y} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

set labels [list \
    vreg metal2 [expr {$rail_left + 0.3}] [expr {$yc + $y_vreg}] \
    vss metal2 [expr {$rail_left + 0.3}] [expr {$yc + $y_vss}] \
    iin metal1 [expr {[dev_x xnd2] + 0.5}] $y_gate \
    pre metal2 [expr {[dev_x xprn2] - 1.0}] $y_ctl \
    preb metal2 [expr {[dev_x xprp1] - 1.0}] $y_ctl \
    run metal1 [expr {$x1 - 1.0}] [expr {$yc + 3.0}] \
    runb metal1 [expr {$x1 - 1.6}] [expr {$yc + 3.0}] \
    vn metal2 [expr {$rail_left + 0.3}] [expr {$yc - $y_bias}] \
    vp metal2 [expr {$rail_left + 0.3}] [expr {$yc + $y_bias}] \
    p0 metal3 [trunk $x1 2] [expr {$bottom_edge + 0.15}] \
    p1 metal3 [trunk $x2 3] [expr {$top_edge - 0.15}] \
    p2 metal3 [trunk $x3 2] [expr {$bottom_edge + 0.15}] \
    p3 metal3 [trunk $x4 3] [expr {$top_edge - 0.15}] \
    p4 metal3 [trunk $x1 3] [expr {$top_edge - 0.15}] \
    p5 metal3 [trunk $x2 2] [expr {$bottom_edge + 0.15}] \
    p6 metal3 [trunk $x3 3] [expr {$top_edge - 0.15}] \
    p7 metal3 [trunk $x4 2] [expr {$bottom_edge + 0.15}] \
    repa metal4 [expr {$xr + $x_land}] [expr {$top_edge - 0.15}] \
    repb metal4 [expr {$xr + $x_land}] [expr {$bottom_edge + 0.15}] \
    repy metal3 [trunk $xr 2] [expr {$bottom_edge + 0.15}]]
set index 1
foreach {name layer x y} $labels {
    port_label $index $name $layer $x $y
    incr index
}

select top cell
gds write $gds_out
quit -noprompt
