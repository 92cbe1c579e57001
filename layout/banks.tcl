drc off
units microns
snap internal

set banks {bank180 bank90 bank45 bank22 bank11}
if {[info exists env(BANKS)]} { set banks $env(BANKS) }
set out build/layout
if {[info exists env(LAYOUT_OUT)]} { set out $env(LAYOUT_OUT) }
file mkdir $out

# SHAPES
# Coordinates are in um on the 5 nm grid.

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A kit device centred at (x, y), turned by the given angle.
proc place {name x y turn device args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    if {$turn != 0} {
        rotate $turn
        select cell $name
    }
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]] [grid [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Magic writes an rppd without EXTBlock (111/0), and the extraction then finds no resistor. Each
# resistor body and its heads, 0.18 um beyond the poly, is collected here and written as a mask hint.
proc extblock {x1 y1 x2 y2} {
    lappend ::blocks $x1 $y1 $x2 $y2
}

# SWITCHED SHUNT BANKS
# bank45, bank22 and bank11 share one way of drawing a shunt node.

# Column coordinates run from the outer edge (u = 0) towards the mirror axis.
proc shunt_local {frame layer u1 v1 u2 v2} {
    lassign $frame origin side
    rect $layer [expr {$origin + $side * $u1}] $v1 [expr {$origin + $side * $u2}] $v2
}

# The generator insets the MIM contact by 0.2 um, which leaves no room for a Vmim cut
# below 1.54 um. Small capacitors are drawn without the inset so that the top plate keeps its via.
proc shunt_mim {name frame uleft size} {
    lassign $frame origin side
    set outline [expr {$size + 1.2}]
    set parameters [list w $size l $size]
    if {$size < 2.0} { lappend parameters wmin 1.14 lmin 1.14 }
    if {$size < 1.54} { lappend parameters cap_surround 0 }
    set x [expr {$origin + $side * ($uleft + $outline / 2.0)}]
    place $name $x [expr {-$outline / 2.0}] 0 cap_cmim {*}$parameters
}

# Stripe k of a switch sits at (k - nf/2) * 0.51 um from its centre. Counted from the outer
# side, odd stripes are the drain (x) and even stripes the source (gnd). The generator puts the
# metal2 of each stripe in one half only, drains north and sources south, so that the drain and
# source metal2 never run side by side.
proc shunt_straps {frame center middle width fingers} {
    lassign $frame origin side
    set top [expr {$width / 2.0 - 0.235}]
    set edge [expr {$fingers * 0.255 + 0.1}]

    # DRAIN AND SOURCE VIAS
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$center + $side * ($k - $fingers / 2.0) * 0.51}]
        set sign [expr {$k % 2 ? 1 : -1}]
        rect via2 [expr {$x - 0.1}] [expr {$middle + $sign * 0.32}] \
            [expr {$x + 0.1}] [expr {$middle + $sign * ($top - 0.05)}]
    }

    # PLATES UP TO METAL5
    # Metal4 and metal5 stop 0.6 um from the middle, to keep the drain and source plates apart.
    foreach sign {1 -1} {
        set y2 [expr {$middle + $sign * $top}]
        rect m3 [expr {$center - $edge}] [expr {$middle + $sign * 0.27}] [expr {$center + $edge}] $y2
        foreach layer {m4 m5} {
            rect $layer [expr {$center - $edge}] [expr {$middle + $sign * 0.6}] [expr {$center + $edge}] $y2
        }
        set y1 [expr {$middle + $sign * 0.66}]
        set y2 [expr {$middle + $sign * ($top - 0.06)}]
        foreach via {via3 via4} {
            rect $via [expr {$center - $edge + 0.06}] $y1 [expr {$center + $edge - 0.06}] $y2
        }
    }
}

# The generator labels even stripes as drains. Its via coverage with a leading minus keeps the
# vias at the north end, a plus at the south end.
proc shunt_switch {name x y width fingers side} {
    if {$side > 0 || $fingers % 2 == 0} {
        set vias {viasrc -40 viadrn +40}
    } else {
        set vias {viasrc +40 viadrn -40}
    }
    place $name $x $y 0 sg13_lv_nmos w $width l 0.13 nf $fingers guard 1 conn_gates 1 {*}$vias
}

# Column positions, counted from the outer edge: series MIM, switch centre, the gap that holds
# the DC tap, fixed MIM and the full width.
proc shunt_plan {fixed series drain fingers} {
    set seriessize [expr {$series + 1.2}]
    set edge [expr {$fingers * 0.255 + 0.1}]
    set useries [expr {$drain + 1.2 + 2.08}]
    set ucenter [grid [expr {$useries + $seriessize / 2.0}]]
    set uinner [expr {max($useries + $seriessize, $ucenter + $edge) + 0.3}]
    set ufixed [expr {$uinner + 0.92}]
    return [dict create useries $useries ucenter $ucenter uinner $uinner ufixed $ufixed \
        span [expr {$ufixed + $fixed + 1.2}]]
}

# One shunt node: fixed MIM, switched MIM, drain MIM and switch. Returns the switch centre,
# its gate lead, the bottom of its body ring and, with a DC tap, the point where the metal4 lead
# to the bias resistor starts.
proc shunt_node {k frame fixed series drain width fingers tap} {
    lassign $frame origin side
    set drainsize [expr {$drain + 1.2}]
    set seriessize [expr {$series + 1.2}]
    set fixedsize [expr {$fixed + 1.2}]
    set half [expr {$width / 2.0 - 0.235}]
    set edge [expr {$fingers * 0.255 + 0.1}]

    # PLACEMENT
    set plan [shunt_plan $fixed $series $drain $fingers]
    dict with plan {}
    set vcenter [expr {-$seriessize - $half}]

    shunt_mim Cx$k $frame 0 $drain
    shunt_mim Cs$k $frame $useries $series
    shunt_mim Cf$k $frame $ufixed $fixed
    set xcenter [expr {$origin + $side * $ucenter}]
    shunt_switch M$k $xcenter $vcenter $width $fingers $side
    shunt_straps $frame $xcenter $vcenter $width $fingers

    # NODE N ON TOPMETAL1
    shunt_local $frame m6 [expr {$useries + $seriessize - 0.8}] [expr {-$seriessize + 0.8}] [expr {$ufixed + 0.8}] 0

    # NODE X
    # Magic rounds the plates of a MIM whose cell is an odd number of grid steps wide, so this
    # TopMetal1 keeps 0.02 um more than the rule from the top plate of the series MIM.
    set plate [expr {max(($drain - ($drain < 1.54 ? 0.0 : 0.4)) / 2.0, 0.82)}] ;# half the top plate
    set udrain [expr {$drainsize / 2.0}]
    set vdrain [expr {-$drainsize / 2.0}]
    shunt_local $frame m6 [expr {$udrain - $plate}] [expr {$vdrain - $plate}] [expr {$udrain + $plate}] 0
    shunt_local $frame m6 $udrain [expr {$vdrain - $plate}] [expr {$useries - 0.86}] [expr {$vdrain + $plate}]
    shunt_local $frame m5 [expr {$useries - 1.8}] [expr {$vdrain - 0.31}] $useries [expr {$vdrain + 0.31}]
    shunt_local $frame via5 [expr {$useries - 1.8}] [expr {$vdrain - 0.31}] [expr {$useries - 1.18}] [expr {$vdrain + 0.31}]
    shunt_local $frame m5 [expr {$ucenter - $edge}] [expr {$vcenter + 0.6}] [expr {$ucenter + $edge}] [expr {-$seriessize + 0.1}]

    # GROUND RETURN
    set vband [expr {$vcenter - 0.6}]
    shunt_local $frame m5 0 [expr {$vcenter - $half}] [expr {$ufixed + 0.6}] $vband
    shunt_local $frame m5 0 [expr {$vcenter - $half}] 0.6 [expr {-$drainsize + 0.1}]
    shunt_local $frame m5 $uinner [expr {$vcenter - $half}] [expr {$ufixed + 0.6}] \
        [expr {max($vband, -$fixedsize + 0.6)}]

    # DC TAP
    set xtap ""
    if {$tap} {
        set vtap [expr {-$seriessize / 2.0}]
        shunt_local $frame m5 $uinner [expr {$vtap - 0.31}] [expr {$uinner + 0.62}] [expr {$vtap + 0.31}]
        shunt_local $frame via5 $uinner [expr {$vtap - 0.31}] [expr {$uinner + 0.62}] [expr {$vtap + 0.31}]
        shunt_local $frame m4 [expr {$uinner + 0.11}] [expr {$vtap - 0.2}] [expr {$uinner + 0.51}] [expr {$vtap + 0.2}]
        shunt_local $frame via4 [expr {$uinner + 0.21}] [expr {$vtap - 0.1}] [expr {$uinner + 0.41}] [expr {$vtap + 0.1}]
        set xtap [list [expr {$origin + $side * ($uinner + 0.31)}] $vtap]
    }

    # PORTS
    pin n$k m6 [expr {$origin + $side * ($useries + $seriessize - 0.8)}] -0.3 \
        [expr {$origin + $side * ($ufixed + 0.8)}] 0
    pin x$k m6 [expr {$origin + $side * ($udrain - $plate)}] -0.3 \
        [expr {$origin + $side * ($udrain + $plate)}] 0
    pin gnd$k m5 [expr {$origin + $side * ($ufixed + $fixedsize - 0.6)}] -0.3 \
        [expr {$origin + $side * ($ufixed + $fixedsize - 0.1)}] 0

    # The gate bar has a tab under every poly head, so the gate wire lands on one tab to leave no notch.
    set lead [expr {$xcenter + $side * ($fingers % 2 ? 0.0 : 0.255)}]
    return [dict create center $xcenter lead $lead gate [expr {$vcenter - $width / 2.0 - 0.2}] \
        ring [expr {$vcenter - $width / 2.0 - 0.77}] tap $xtap]
}

# Poly resistor laid along x. The pad at the side given by first (+1 or -1) is R1.
proc shunt_resistor {name x y length first} {
    place $name $x $y [expr {$first > 0 ? 90 : 270}] rppd w 0.5 l $length bar 0
    extblock [expr {$x - $length / 2.0 - 0.61}] [expr {$y - 0.43}] [expr {$x + $length / 2.0 + 0.61}] [expr {$y + 0.43}]
    return [list [expr {$x + $first * ($length / 2.0 + 0.24)}] [expr {$x - $first * ($length / 2.0 + 0.24)}]]
}

proc shunt_stack {x y layers} {
    foreach layer $layers {
        if {[string match via* $layer]} {
            rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        } else {
            rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Gate lead from a switch to its resistor pad on metal2.
proc shunt_gate {node pad y} {
    set x [dict get $node lead]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [dict get $node gate]
    rect m2 $x [expr {$y - 0.15}] $pad [expr {$y + 0.15}]
}

proc shunt_body {node y} {
    set x [dict get $node center]
    rect m1 [expr {$x + 0.6}] [expr {$y + 0.75}] [expr {$x + 1.0}] [expr {[dict get $node ring] + 0.2}]
}

# DC return resistor row at ydc: its node pad rises to Metal4 and runs to the tap of node 1,
# its other pad ties to vss on Metal1.
proc shunt_return {node vss ydc xtap ytap} {
    shunt_stack $node $ydc {m2 via2 m3 via3 m4}
    rect m4 [expr {$xtap - 0.1}] [expr {$ydc - 0.2}] [expr {$xtap + 0.1}] $ytap
    shunt_stack $vss $ydc {m2}
    rect m1 $vss [expr {$ydc - 0.1}] [expr {$vss + 0.75}] [expr {$ydc + 0.1}]
}

proc draw_bank45 {} {
    set outer {3.785 3.28 1.215 2.55 10}  ;# fixed, series and drain MIM, finger width, fingers
    set middle {5.455 3.18 1.67 2.59 10}

    # SHUNT NODES
    set half [grid [expr {[dict get [shunt_plan {*}[lreplace $middle 3 3]] span] / 2.0}]]
    set span [expr {$half + 1.0 + [dict get [shunt_plan {*}[lreplace $outer 3 3]] span]}]
    set node1 [shunt_node 1 [list -$span 1] {*}$outer 1]
    set node2 [shunt_node 2 [list -$half 1] {*}$middle 0]
    set node3 [shunt_node 3 [list $span -1] {*}$outer 0]

    # RESISTOR ROWS
    # The outer gate resistors share the top row, one in each half, so their gate leads turn
    # outwards. The middle one is centred so that its gate pad lies under its switch.
    set yout [expr {min([dict get $node1 ring], [dict get $node2 ring]) - 1.5}]
    set ydc [expr {$yout - 2.4}]
    set y2 [expr {$yout - 4.8}]
    lassign [dict get $node1 tap] xtap ytap
    set lead2 [dict get $node2 lead]
    set xout [expr {$lead2 - 10.24 - 0.92}]
    lassign [shunt_resistor R1 $xout $yout 20 1] g1 gate1
    lassign [shunt_resistor R3 [expr {-$xout}] $yout 20 -1] g3 gate3
    lassign [shunt_resistor Rdc [expr {$xtap + 9.74}] $ydc 19 -1] dcnode dcvss
    lassign [shunt_resistor R2 [expr {$lead2 + 10.24}] $y2 20 1] g2 gate2

    # GATE LEADS
    shunt_gate $node1 $gate1 $yout
    shunt_gate $node2 $gate2 $y2
    shunt_gate $node3 $gate3 $yout
    foreach {x y} [list $g1 $yout $g3 $yout $g2 $y2] {
        shunt_stack $x $y {m2 via2 m3}
    }
    rect m3 $g1 [expr {$yout - 0.2}] $g3 [expr {$yout + 0.2}]
    rect m3 [expr {$g3 - 0.2}] $y2 [expr {$g3 + 0.2}] $yout
    rect m3 $g3 [expr {$y2 - 0.2}] $g2 [expr {$y2 + 0.2}]

    # DC RETURN
    shunt_return $dcnode $dcvss $ydc $xtap $ytap

    # BODY TIES
    shunt_body $node1 $yout
    shunt_body $node2 $ydc
    shunt_body $node3 $yout
    foreach x {-8 3.5} {
        rect m1 [expr {$x - 0.3}] [expr {$ydc + 0.8}] [expr {$x + 0.3}] [expr {$yout - 0.8}]
    }
    rect m1 0.2 [expr {$y2 + 0.8}] 0.8 [expr {$ydc - 0.8}]

    # CONTROL PORTS
    set bottom [expr {$y2 - 1.3}]
    rect m2 [expr {$g2 - 0.15}] $bottom [expr {$g2 + 0.15}] $y2
    pin g m2 [expr {$g2 - 0.15}] $bottom [expr {$g2 + 0.15}] [expr {$bottom + 0.3}]
    pin g_n m2 5.85 $bottom 6.15 [expr {$bottom + 0.6}]
    rect m1 7.7 $bottom 8.3 [expr {$y2 - 0.8}]
    pin vss m1 7.7 $bottom 8.3 [expr {$bottom + 0.3}]
}

# Two shunt nodes mirrored about the axis, as bank22 and bank11 have.
proc shunt_pair {fixed series drain width fingers} {
    # SHUNT NODES
    set span [expr {[dict get [shunt_plan $fixed $series $drain $fingers] span] + 0.5}]
    set node1 [shunt_node 1 [list -$span 1] $fixed $series $drain $width $fingers 1]
    set node2 [shunt_node 2 [list $span -1] $fixed $series $drain $width $fingers 0]

    # RESISTOR ROWS
    # Each gate resistor is centred so that its gate pad lies under its own switch.
    set ydc [expr {min([dict get $node1 ring], [dict get $node2 ring]) - 1.5}]
    set y1 [expr {$ydc - 2.4}]
    set y2 [expr {$ydc - 4.8}]
    lassign [dict get $node1 tap] xtap ytap
    set lead1 [dict get $node1 lead]
    set lead2 [dict get $node2 lead]
    lassign [shunt_resistor Rdc [expr {$xtap + 9.74}] $ydc 19 -1] dcnode dcvss
    lassign [shunt_resistor R1 [expr {$lead1 + 10.24}] $y1 20 1] g1 gate1
    lassign [shunt_resistor R2 [expr {$lead2 - 10.24}] $y2 20 -1] g2 gate2

    # GATE LEADS
    shunt_gate $node1 $gate1 $y1
    shunt_gate $node2 $gate2 $y2
    shunt_stack $g1 $y1 {m2 via2 m3}
    shunt_stack $g2 $y2 {m2 via2 m3}
    rect m3 $g2 [expr {$y1 - 0.2}] $g1 [expr {$y1 + 0.2}]
    rect m3 [expr {$g2 - 0.2}] $y2 [expr {$g2 + 0.2}] $y1

    # DC RETURN
    shunt_return $dcnode $dcvss $ydc $xtap $ytap

    # BODY TIES
    shunt_body $node1 $y1
    shunt_body $node2 $ydc
    foreach x {-4 4} {
        rect m1 [expr {$x - 0.3}] [expr {$y1 + 0.8}] [expr {$x + 0.3}] [expr {$ydc - 0.8}]
        rect m1 [expr {$x - 0.3}] [expr {$y2 + 0.8}] [expr {$x + 0.3}] [expr {$y1 - 0.8}]
    }

    # CONTROL PORTS
    set bottom [expr {$y2 - 1.3}]
    rect m2 [expr {$g2 - 0.15}] $bottom [expr {$g2 + 0.15}] $y2
    pin g m2 [expr {$g2 - 0.15}] $bottom [expr {$g2 + 0.15}] [expr {$bottom + 0.3}]
    pin g_n m2 -0.15 $bottom 0.15 [expr {$bottom + 0.6}]
    rect m1 1.7 $bottom 2.3 [expr {$y2 - 0.8}]
    pin vss m1 1.7 $bottom 2.3 [expr {$bottom + 0.3}]
}

proc draw_bank22 {} {
    shunt_pair 4.815 2.985 2.11 2.44 11  ;# fixed, series and drain MIM, finger width, fingers
}

proc draw_bank11 {} {
    shunt_pair 4.21 2.21 1.15 2.65 6
}

# BANK180

# Join the 24 fingers of a switch centred at (x, y) with two narrow Metal2 bands, one on
# the even stripes (drain) and one on the odd stripes (source). The kit's Metal2 stripes
# are left out and the bands kept at 0.5 um, because stripe and band coupling would
# otherwise double the drain to source capacitance of the off switch.
proc bank180_fingers {x y drain_side} {
    foreach side [list $drain_side [expr {-$drain_side}]] parity {0 1} {
        set middle [expr {$y + 0.7 * $side}]
        rect metal2 [expr {$x - 6.27}] [expr {$middle - 0.25}] [expr {$x + 6.27}] [expr {$middle + 0.25}]
        for {set k $parity} {$k <= 24} {incr k 2} {
            set stripe [expr {$x - 6.12 + 0.51 * $k}]
            rect via1 [expr {$stripe - 0.1}] [expr {$middle - 0.2}] [expr {$stripe + 0.1}] [expr {$middle + 0.2}]
        }
    }
}

# Via stack on a Metal2 band centred at y, up to Metal5 or TopMetal1.
proc bank180_stack {x1 x2 y top} {
    foreach layer {metal3 metal4} {
        rect $layer $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }
    foreach via {via2 via3 via4} {
        rect $via [expr {$x1 + 0.05}] [expr {$y - 0.2}] [expr {$x2 - 0.05}] [expr {$y + 0.2}]
    }
    if {$top eq "metal6"} {
        rect metal5 $x1 [expr {$y - 0.36}] $x2 [expr {$y + 0.36}]
        rect via5 [expr {$x1 + 0.05}] [expr {$y - 0.31}] [expr {$x2 - 0.05}] [expr {$y + 0.31}]
    } else {
        rect metal5 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }
}

# Side -1 draws in, a1, b1 and gnd1, and side 1 draws their mirror images out, a2, b2 and gnd2.
proc bank180_half {side index} {
    set column [expr {12.5 * $side}]
    set low_row -5.2
    set cap_row -11.4
    set bias_x [expr {21.19 * $side}]
    set bias_y -2.6

    # SWITCHES
    set switch {w 2.4 l 0.13 nf 24 guard 1 conn_gates 1 viasrc 0 viadrn 0}
    place Mb$index $column 0 0 sg13_lv_nmos {*}$switch
    place Ma$index $column $low_row 0 sg13_lv_nmos {*}$switch
    bank180_fingers $column 0 -1
    bank180_fingers $column $low_row 1

    # RESISTORS
    place Rb$index [expr {10.07 * $side}] 3.4 90 rppd w 0.5 l 10 bar 0
    place Ra$index [expr {10.07 * $side}] 6.0 90 rppd w 0.5 l 10 bar 0
    place Rbias$index $bias_x $bias_y 0 rppd w 0.5 l 20 bar 0

    # SHUNT CAPACITOR
    place Ca$index $column $cap_row 0 cap_cmim w 4.825 l 4.825

    # INPUT NODE
    # Both drain bands rise to one TopMetal1 plate that reaches the outer edge.
    set outer [expr {$column + 6.25 * $side}]
    bank180_stack $outer [expr {7.97 * $side}] -0.7 metal6
    bank180_stack $outer [expr {7.97 * $side}] [expr {$low_row + 0.7}] metal6
    rect metal6 [expr {22.18 * $side}] [expr {$low_row + 0.07}] [expr {7.6 * $side}] -0.07

    # LOW-PASS NODE
    set band [expr {$low_row - 0.7}]
    bank180_stack [expr {$column - 1.05}] [expr {$column + 1.05}] $band metal5
    rect metal3 [expr {$column - 6.25}] [expr {$band - 0.25}] [expr {$column + 6.25}] [expr {$band + 0.25}]
    rect via2 [expr {$column - 6.2}] [expr {$band - 0.2}] [expr {$column + 6.2}] [expr {$band + 0.2}]
    rect metal5 [expr {$column - 0.36}] $band [expr {$column + 0.36}] -7.95
    rect via5 [expr {$column - 0.31}] -7.9 [expr {$column + 0.31}] -7.28
    rect metal6 [expr {$column - 0.82}] -14.415 [expr {$column + 0.82}] -6.96
    rect metal3 [expr {$column + 5.8 * $side}] [expr {$band - 0.25}] [expr {$bias_x + 0.2 * $side}] [expr {$band + 0.25}]
    rect metal3 [expr {$bias_x - 0.2}] [expr {$band + 0.25}] [expr {$bias_x + 0.2}] -13.08
    rect via2 [expr {$bias_x - 0.1}] -12.98 [expr {$bias_x + 0.1}] -12.78
    rect metal2 [expr {$bias_x - 0.18}] -13.18 [expr {$bias_x + 0.18}] -12.58

    # HIGH-PASS NODE
    set stack_x [expr {5.12 * $side}]
    rect metal2 [expr {$column - 6.27 * $side}] 0.45 $stack_x 0.95
    rect metal3 [expr {$column + 6.25 * $side}] 0.45 $stack_x 0.95
    rect via2 [expr {$column + 6.2 * $side}] 0.5 [expr {$column - 6.2 * $side}] 0.9
    rect metal2 [expr {$stack_x - 0.36}] 0.34 [expr {$stack_x + 0.36}] 1.06
    foreach via {via2 via3 via4} {
        rect $via [expr {$stack_x - 0.31}] 0.39 [expr {$stack_x + 0.31}] 1.01
    }
    foreach layer {metal3 metal4 metal5} {
        rect $layer [expr {$stack_x - 0.36}] 0.34 [expr {$stack_x + 0.36}] 1.06
    }
    rect via5 [expr {$stack_x - 0.31}] 0.39 [expr {$stack_x + 0.31}] 1.01
    rect metal6 [expr {4.3 * $side}] 0.07 [expr {5.94 * $side}] 9.015

    # GATE FEEDS
    rect metal2 [expr {15.45 * $side}] 1.32 [expr {15.25 * $side}] 3.5
    rect metal2 [expr {15.25 * $side}] 5.9 [expr {19.8 * $side}] 6.1
    rect metal2 [expr {19.6 * $side}] 6.1 [expr {19.8 * $side}] [expr {$low_row + 1.32}]
    rect metal2 [expr {19.8 * $side}] [expr {$low_row + 1.32}] [expr {18.5 * $side}] [expr {$low_row + 1.52}]

    # BODY AND GUARD TIES
    rect metal1 [expr {19.21 * $side}] [expr {$low_row + 1.71}] [expr {19.05 * $side}] -1.71
    rect metal1 [expr {20.46 * $side}] -2.8 [expr {19.05 * $side}] -2.4
    rect metal1 [expr {13.0 * $side}] 1.71 [expr {12.7 * $side}] 2.67
    rect metal1 [expr {13.0 * $side}] 4.13 [expr {12.7 * $side}] 5.27
    rect metal1 [expr {$bias_x - 0.23}] [expr {$bias_y + 10.095}] [expr {$bias_x + 0.23}] [expr {$bias_y + 11.07}]
    rect metal2 [expr {$bias_x - 0.18}] [expr {$bias_y + 9.94}] [expr {$bias_x + 0.18}] [expr {$bias_y + 10.54}]
}

proc draw_bank180 {} {
    bank180_half -1 1
    bank180_half 1 2

    # HIGH-PASS CAPACITOR
    # The top plate (b1) joins the left TopMetal1 riser and the bottom plate (b2) the right
    # Metal5 stack, which keeps Via4 and TopVia1 clear of the MIM.
    place Cb 0 5.6 0 cap_cmim w 5.625 l 5.625
    rect metal6 -4.3 2.985 -2.615 8.215
    rect metal5 4.76 0.34 5.48 2.9
    rect metal5 3.415 2.185 5.48 2.9

    # GATE BUSES
    rect metal2 -4.97 3.25 4.97 3.55
    rect metal2 -4.97 5.85 4.97 6.15
    rect metal2 0.8 3.3 1.2 5.55
    rect via2 0.9 5.3 1.1 5.5
    rect metal3 0.8 5.25 1.2 6.75
    rect via2 0.9 6.5 1.1 6.7
    rect metal2 0.8 6.45 1.2 9.015
    rect metal2 -1.2 6.0 -0.8 9.015

    # RESISTOR MARKERS
    # Magic writes no EXTBlock over an rppd, and without it the extraction finds no resistor.
    # The mask hint draws it over each body and its heads, 0.18 um beyond the poly.
    set bodies {}
    foreach x {-10.07 10.07} {
        foreach y {3.4 6.0} {
            lappend bodies [expr {$x - 5.61}] [expr {$y - 0.43}] [expr {$x + 5.61}] [expr {$y + 0.43}]
        }
    }
    foreach x {-21.19 21.19} {
        lappend bodies [expr {$x - 0.43}] -13.21 [expr {$x + 0.43}] 8.01
    }
    foreach {x1 y1 x2 y2} $bodies { extblock $x1 $y1 $x2 $y2 }

    # SUBSTRATE TIE
    rect metal1 -5.95 -7.07 5.95 -6.77
    rect metal1 -0.3 -14.415 0.3 -6.77

    # PORTS
    pin in metal6 -22.18 -3.0 -21.5 -2.2
    pin out metal6 21.5 -3.0 22.18 -2.2
    pin a1 metal6 -13.32 -14.415 -11.68 -13.9
    pin a2 metal6 11.68 -14.415 13.32 -13.9
    pin b1 metal6 -5.94 8.5 -4.3 9.015
    pin b2 metal6 4.3 8.5 5.94 9.015
    pin gnd1 metal5 -15.515 -14.415 -14.0 -13.9
    pin gnd2 metal5 14.0 -14.415 15.515 -13.9
    pin g metal2 -1.2 8.6 -0.8 9.015
    pin g_n metal2 0.8 8.6 1.2 9.015
    pin vss metal1 -0.3 -14.415 0.3 -13.9
}

# BANK90

# Same rectangle with x measured outwards from the axis, on the side given by its sign.
proc bank90_side {side layer x1 y1 x2 y2} {
    rect $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

# Join the stripes of a switch turned by 90 degrees with two vertical Metal2 bands, 0.7 um
# either side of its centre. Even stripes go to the band on the side of even_side.
proc bank90_fingers {x y count even_side} {
    set half [expr {0.255 * $count}]
    foreach side [list $even_side [expr {-$even_side}]] parity {0 1} {
        set middle [expr {$x + 0.7 * $side}]
        rect metal2 [expr {$middle - 0.25}] [expr {$y - $half - 0.15}] [expr {$middle + 0.25}] [expr {$y + $half + 0.15}]
        for {set k $parity} {$k <= $count} {incr k 2} {
            set stripe [expr {$y - $half + 0.51 * $k}]
            rect via1 [expr {$middle - 0.2}] [expr {$stripe - 0.1}] [expr {$middle + 0.2}] [expr {$stripe + 0.1}]
        }
    }
}

# Via stack from a vertical Metal2 band at x up to TopMetal1, 0.72 um wide and y1 to y2 high.
proc bank90_riser {x y1 y2} {
    rect via2 [expr {$x - 0.2}] [expr {$y1 + 0.05}] [expr {$x + 0.2}] [expr {$y2 - 0.05}]
    foreach layer {metal3 metal4 metal5} {
        rect $layer [expr {$x - 0.36}] $y1 [expr {$x + 0.36}] $y2
    }
    foreach via {via3 via4 via5} {
        rect $via [expr {$x - 0.31}] [expr {$y1 + 0.05}] [expr {$x + 0.31}] [expr {$y2 - 0.05}]
    }
}

# Side -1 draws in, tap_in and gnd1, and side 1 draws their mirror images out, tap_out and gnd2.
proc bank90_half {side name} {
    set shunt_x [expr {10.7 * $side}]

    # SHUNT SWITCH
    place shunt_$name $shunt_x 0 90 sg13_lv_nmos w 2.44 l 0.13 nf 24 guard 1 conn_gates 1 viasrc 0 viadrn 0
    bank90_fingers $shunt_x 0 24 [expr {-$side}]

    # PI CAPACITOR
    place cpi_$name [expr {5.535 * $side}] 0 0 cap_cmim w 3.87 l 3.87

    # GATE RESISTOR
    place rgate_shunt_$name [expr {6.9 * $side}] -8.24 90 rppd w 0.5 l 10 bar 0

    # TAP NODE
    # The odd stripes, one fewer than the even ones, carry the tap to keep its junction small.
    bank90_riser [expr {11.4 * $side}] -0.78 0.78
    bank90_side $side metal6 10.77 -1.1 13.35 1.1

    # GROUND NODE
    bank90_side $side via2 9.8 -6.22 10.2 6.22
    bank90_side $side metal3 9.75 -6.27 10.25 6.27
    bank90_side $side metal4 9.75 -3.0 10.25 3.0
    bank90_side $side via3 9.8 -2.95 10.2 2.95
    bank90_side $side via4 9.8 -2.95 10.2 2.95
    bank90_side $side metal5 3.0 -3.0 10.3 3.0
    bank90_side $side metal5 9.0 -9.51 10.3 -3.0

    # PI NODE
    # The strap leaves the bypass band on Metal3 and rises beside the guard ring, so that only
    # the Metal2 bands of in and out face each other across the switch.
    bank90_side $side via2 0.5 -0.95 0.9 0.95
    bank90_side $side metal3 0.45 -1.0 2.56 1.0
    bank90_side $side metal4 1.84 -1.0 2.56 1.0
    bank90_side $side metal5 1.84 -1.0 2.56 1.0
    foreach via {via3 via4} {
        bank90_side $side $via 1.89 -0.95 2.51 0.95
    }
    bank90_side $side via5 1.89 -0.73 2.51 0.73
    bank90_side $side metal6 1.57 -1.1 4.0 1.1
    bank90_side $side metal6 5.8 1.0 7.44 9.51

    # SHUNT GATE
    bank90_side $side metal2 12.04 -8.24 12.24 -6.0

    # BODY TIES
    bank90_side $side metal1 10.5 6.6 10.9 7.45
    bank90_side $side metal1 10.5 -7.45 10.9 -6.6
}

proc draw_bank90 {} {
    bank90_half -1 in
    bank90_half 1 out

    # BYPASS SWITCH
    place bypass 0 0 90 sg13_lv_nmos w 2.3 l 0.13 nf 12 guard 1 conn_gates 1 viasrc 0 viadrn 0
    bank90_fingers 0 0 12 -1

    # BYPASS GATE
    place rgate_bypass 0 8.24 90 rppd w 0.5 l 20 bar 0
    rect metal2 -10.34 6.9 -10.14 8.24
    rect metal2 -10.34 6.9 -1.27 7.1
    rect metal2 -1.47 3.0 -1.27 7.1

    # CONTROL FEED
    rect metal2 10.14 6.9 10.34 8.24
    rect metal2 8.5 6.9 10.34 7.1
    rect metal2 8.5 -7.1 8.7 7.1
    rect metal2 1.56 -7.1 8.7 -6.9
    rect metal2 1.56 -8.24 1.76 -6.9
    rect metal2 -1.76 -8.34 1.76 -8.14

    # BODY TIES
    rect metal1 -0.15 3.55 0.15 7.45
    rect metal1 -0.15 -7.51 0.15 -3.55
    rect metal1 -0.95 -7.51 0.95 -7.35

    # RESISTOR MARKERS
    # Magic writes no EXTBlock over an rppd, and without it the extraction finds no resistor.
    # The mask hint draws it over each body and its heads, 0.18 um beyond the poly.
    set bodies [list -10.61 7.81 10.61 8.67]
    foreach x {-6.9 6.9} {
        lappend bodies [expr {$x - 5.61}] -8.67 [expr {$x + 5.61}] -7.81
    }
    foreach {x1 y1 x2 y2} $bodies { extblock $x1 $y1 $x2 $y2 }

    # PORTS
    pin in metal6 -7.44 9.0 -5.8 9.51
    pin out metal6 5.8 9.0 7.44 9.51
    pin tap_in metal6 -13.35 -1.1 -12.85 1.1
    pin tap_out metal6 12.85 -1.1 13.35 1.1
    pin gnd1 metal5 -10.3 -9.51 -9.0 -9.0
    pin gnd2 metal5 9.0 -9.51 10.3 -9.0
    pin g metal2 -0.2 8.91 0.2 9.51
    pin g_n metal2 -0.2 -9.51 0.2 -8.14
    pin vss metal1 -3.3 -9.51 -2.7 -8.97
}

# DRAW AND WRITE
foreach bank $banks {
    load $bank
    set blocks {}
    draw_$bank
    property MASKHINTS_EXTBLOCK $blocks
    select top cell
    gds write $out/$bank.gds
}
quit -noprompt
