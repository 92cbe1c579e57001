drc off
units microns
snap internal

set banks {bank180 bank90 bank45 bank22 bank11}
if {[info exists env(BANKS)]} { set banks $env(BANKS) }
set out build/layout
if {[info exists env(LAYOUT_OUT)]} { set out $env(LAYOUT_OUT) }
file mkdir $out
set circuits [file join [file dirname [file dirname [file normalize [info script]]]] circuits]

# SCHEMATIC SIZES
# Every device size comes from the instance lines of circuits/BANK.sp, so that the drawing
# can't drift from the schematic. A missing instance or an unreadable size stops the script.

proc schematic_read {bank} {
    set path [file join $::circuits $bank.sp]
    set file [open $path]
    set text [regsub -all {\n\+} [read $file] " "]
    close $file
    set ::schematic [dict create path $path devices {}]
    set devices [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line {$}] 0]]
        if {![string match -nocase x* [lindex $words 0]]} { continue }
        if {[dict exists $devices [lindex $words 0]]} { schematic_fail "two instances named [lindex $words 0]" }
        set nodes {}
        set sizes [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                dict set sizes [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        dict set devices [lindex $words 0] [dict create model [lindex $nodes end] sizes $sizes]
    }
    set ::schematic [dict create path $path devices $devices]
}

proc schematic_fail {message} {
    error "[dict get $::schematic path]: $message"
}

proc schematic_sizes {name model} {
    set devices [dict get $::schematic devices]
    if {![dict exists $devices $name]} { schematic_fail "no instance $name" }
    set found [dict get $devices $name model]
    if {$found ne $model} { schematic_fail "$name is a $found, not a $model" }
    return [dict get $devices $name sizes]
}

# Length in um, from a SPICE value with the suffix u or n, or in metres with none.
proc schematic_length {name sizes key} {
    if {![dict exists $sizes $key]} { schematic_fail "$name has no $key" }
    set text [dict get $sizes $key]
    if {[regexp {^([0-9.eE+-]+)u$} $text -> value] && [string is double -strict $value]} {
        return [expr {double($value)}]
    }
    if {[regexp {^([0-9.eE+-]+)n$} $text -> value] && [string is double -strict $value]} {
        return [expr {$value / 1000.0}]
    }
    if {[string is double -strict $text]} { return [expr {$text * 1e6}] }
    schematic_fail "$name has $key=$text, which is no length"
}

proc schematic_grid {name key value} {
    set steps [expr {round($value * 100.0)}]
    if {abs($value * 100.0 - $steps) > 1e-6} { schematic_fail "$name has $key=${value}u, off the 10 nm grid" }
    return [expr {$steps / 100.0}]
}

# MIM sides as {w l}. The generator draws an odd 5 nm step 5 nm larger, so sides keep to 10 nm.
proc mim_size {name} {
    set sizes [schematic_sizes $name cap_cmim]
    set side {}
    foreach key {w l} {
        lappend side [schematic_grid $name $key [schematic_length $name $sizes $key]]
    }
    lassign $side w l
    if {min($w, $l) < 1.14 || $w * $l < 1.3 - 1e-9} { schematic_fail "$name is under 1.14 um or 1.30 um2 (MIM.a, MIM.f)" }
    return $side
}

# An optional MIM has no sides when the netlist lacks it.
proc mim_optional {name} {
    if {![dict exists $::schematic devices $name]} { return {} }
    return [mim_size $name]
}

# Finger width and finger count of a switch. The generator's w is per finger.
proc switch_size {name} {
    set sizes [schematic_sizes $name sg13_lv_nmos]
    set width [schematic_length $name $sizes w]
    set length [schematic_length $name $sizes l]
    if {abs($length - 0.13) > 1e-6} { schematic_fail "$name has l=${length}u, the switches are drawn at 0.13u" }
    if {![dict exists $sizes ng] || ![string is integer -strict [dict get $sizes ng]] || [dict get $sizes ng] < 1} {
        schematic_fail "$name has no whole finger count ng"
    }
    set fingers [dict get $sizes ng]
    return [list [schematic_grid $name "w/ng" [expr {$width / $fingers}]] $fingers]
}

proc resistor_length {name} {
    set sizes [schematic_sizes $name rppd]
    set width [schematic_length $name $sizes w]
    if {abs($width - 0.5) > 1e-6} { schematic_fail "$name has w=${width}u, the resistors are drawn at 0.5u" }
    return [schematic_grid $name l [schematic_length $name $sizes l]]
}

# Mirrored devices must be drawn alike, or the two halves of the bank would differ.
proc schematic_mirror {reader first second} {
    set size [$reader $first]
    if {[$reader $second] ne $size} { schematic_fail "$second is no mirror image of $first" }
    return $size
}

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
    lappend ::blocks [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# Via stack of 0.2 um cuts in 0.4 um squares of metal, which also meets the minimum metal area.
proc stack {x y layers} {
    foreach layer $layers {
        set half [expr {[string match via* $layer] ? 0.1 : 0.2}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# MIRRORED FRAMES
# A frame is {origin side}. Its u axis runs along +x for side 1 and along -x for side -1, so one
# set of numbers draws a node and its mirror image. Devices in a side -1 frame are flipped.

proc fx {frame u} {
    lassign $frame origin side
    return [expr {$origin + $side * $u}]
}

proc frect {frame layer u1 v1 u2 v2} {
    rect $layer [fx $frame $u1] $v1 [fx $frame $u2] $v2
}

proc fpin {frame name layer u1 v1 u2 v2} {
    pin $name $layer [fx $frame $u1] $v1 [fx $frame $u2] $v2
}

proc fstack {frame u v layers} {
    stack [fx $frame $u] $v $layers
}

proc fplace {frame name u v turn device args} {
    place $name [fx $frame $u] $v $turn $device {*}$args
    if {[lindex $frame 1] < 0} {
        select cell $name
        sideways
        select clear
    }
}

# KIT DEVICES

# The Metal5 bottom plate reaches 0.6 um beyond the MIM.
proc mim_outline {size} {
    lassign $size w l
    return [list [expr {$w + 1.2}] [expr {$l + 1.2}]]
}

# The generator insets the MIM contact by 0.2 um, which leaves no room for a Vmim cut
# below 1.54 um. Small capacitors are drawn without the inset so that the top plate keeps its via.
proc mim_inset {size} {
    return [expr {[tcl::mathfunc::min {*}$size] < 1.54 ? 0.0 : 0.2}]
}

# Half sides of the TopMetal1 top plate, which is never narrower than 1.64 um.
proc mim_plate {size} {
    lassign $size w l
    set inset [mim_inset $size]
    return [list [expr {max($w - 2 * $inset, 1.64) / 2.0}] [expr {max($l - 2 * $inset, 1.64) / 2.0}]]
}

proc mim_place {frame name u v size} {
    lassign $size w l
    set parameters [list w $w l $l]
    if {min($w, $l) < 2.0} { lappend parameters wmin 1.14 lmin 1.14 }
    if {[mim_inset $size] == 0.0} { lappend parameters cap_surround 0 }
    fplace $frame $name $u $v 0 cap_cmim {*}$parameters
}

# Vertical poly resistor with its upper pad at v. Returns the v of its lower pad, of the bottom of
# its guard ring and of the bottom of its cell.
proc resistor_place {frame name u v length} {
    set center [expr {$v - $length / 2.0 - 0.24}]
    fplace $frame $name $u $center 0 rppd w 0.5 l $length bar 0
    set x [fx $frame $u]
    extblock [expr {$x - 0.43}] [expr {$center - $length / 2.0 - 0.61}] [expr {$x + 0.43}] [expr {$center + $length / 2.0 + 0.61}]
    return [dict create pad [expr {$center - $length / 2.0 - 0.24}] ring [expr {$center - $length / 2.0 - 1.07}] \
        cell [expr {$center - $length / 2.0 - 1.17}]]
}

# SHUNT NODES
# A shunt node is a column that holds, from the top, the fixed MIM (n to ground), the series MIM
# (n to x), the switch (x to ground) and the drain MIM (x to ground). The column is symmetric about
# its own axis, so that the node on bank45's axis leaves nodes 1 and 3 the same surroundings. A node
# is {fixed series drain finger fingers}, and the fixed and drain MIM may be empty.

# Upper pads of the resistor strips, low enough that the cells stay under the top edge.
set pad_top -1.05

# Rows shared by the nodes of a bank, set by the largest of each device.
proc shunt_rows {nodes} {
    set fixed 0.0
    set series 0.0
    set finger 0.0
    foreach node $nodes {
        lassign $node fixed_size series_size drain_size finger_size
        if {$fixed_size ne {}} { set fixed [expr {max($fixed, [lindex [mim_outline $fixed_size] 1])}] }
        set series [expr {max($series, [lindex [mim_outline $series_size] 1])}]
        set finger [expr {max($finger, $finger_size)}]
    }
    set series_top [expr {$fixed > 0.0 ? -$fixed - 1.0 : 0.0}]
    set series_bottom [expr {$series_top - $series}]

    # The x via's TopMetal1 stays 1.66 um, 0.02 um more than TM1.b, below every series top plate.
    set plate 0.0
    foreach node $nodes {
        set height [lindex [mim_outline [lindex $node 1]] 1]
        set bottom [expr {$series_bottom + $height / 2.0 - [lindex [mim_plate [lindex $node 1]] 1]}]
        set plate [expr {min($plate, $bottom)}]
    }
    set switch [expr {$plate - 2.48 - 0.3 - $finger / 2.0}]
    set ring [expr {$switch - $finger / 2.0 - 0.77}]
    return [dict create series_bottom $series_bottom switch $switch ring $ring \
        ground_top [expr {$switch - 0.6}] ground_bottom [expr {$ring - 1.0}]]
}

# Half widths and bottom of one node. The ground legs of the fixed MIM keep 1 um from the x metal.
proc shunt_plan {node rows} {
    lassign $node fixed series drain finger fingers
    set edge [expr {$fingers * 0.255 + 0.1}]
    set series_width [lindex [mim_outline $series] 0]
    set half [expr {max($fingers * 0.255 + 0.69, $edge, $series_width / 2.0, 0.82)}]
    set ground $edge
    set leg 0.0
    if {$fixed ne {}} {
        set leg [expr {max($edge, $series_width / 2.0) + 1.0}]
        set ground [expr {$leg + 0.8}]
        set half [expr {max($half, $ground, [lindex [mim_outline $fixed] 0] / 2.0)}]
    }
    set bottom [dict get $rows ground_bottom]
    if {$drain ne {}} {
        lassign [mim_outline $drain] width height
        set half [expr {max($half, $width / 2.0)}]
        set bottom [expr {min($bottom, [dict get $rows ring] - $height)}]
    }
    return [dict create half $half ground $ground leg $leg bottom $bottom \
        via [expr {[dict get $rows switch] + $finger / 2.0 + 0.3}]]
}

# Stripe k of a switch sits at (k - nf/2) * 0.51 um from its centre. Odd stripes are the drain
# (x) and even stripes the source (ground). The generator puts the Metal2 of each stripe in one half
# only, drains north and sources south, so that the drain and source Metal2 never run side by side.
proc shunt_straps {frame v finger fingers} {
    set top [expr {$finger / 2.0 - 0.235}]
    set edge [expr {$fingers * 0.255 + 0.1}]

    # DRAIN AND SOURCE VIAS
    for {set k 0} {$k <= $fingers} {incr k} {
        set u [expr {($k - $fingers / 2.0) * 0.51}]
        set sign [expr {$k % 2 ? 1 : -1}]
        frect $frame via2 [expr {$u - 0.1}] [expr {$v + $sign * 0.32}] [expr {$u + 0.1}] [expr {$v + $sign * ($top - 0.05)}]
    }

    # PLATES UP TO METAL5
    # Metal4 and Metal5 stop 0.6 um from the middle, to keep the drain and source plates apart.
    foreach sign {1 -1} {
        set v2 [expr {$v + $sign * $top}]
        frect $frame m3 -$edge [expr {$v + $sign * 0.27}] $edge $v2
        foreach layer {m4 m5} {
            frect $frame $layer -$edge [expr {$v + $sign * 0.6}] $edge $v2
        }
        foreach via {via3 via4} {
            frect $frame $via [expr {-$edge + 0.06}] [expr {$v + $sign * 0.66}] [expr {$edge - 0.06}] \
                [expr {$v + $sign * ($top - 0.06)}]
        }
    }
}

# Draws the node's devices and metal down to its ground rows. The x strap is left at its via,
# for the bank to carry down to its bottom edge. Names are {fixed series switch drain}.
proc shunt_node {frame node rows names} {
    lassign $node fixed series drain finger fingers
    lassign $names fixed_name series_name switch_name drain_name
    set plan [shunt_plan $node $rows]
    set edge [expr {$fingers * 0.255 + 0.1}]
    set switch [dict get $rows switch]
    set series_bottom [dict get $rows series_bottom]
    set series_height [lindex [mim_outline $series] 1]
    set series_center [expr {$series_bottom + $series_height / 2.0}]
    set series_plate [expr {$series_center + [lindex [mim_plate $series] 1]}]

    # FIXED MIM
    # Its bottom plate reaches the ground rows through a leg on each side of the column.
    if {$fixed ne {}} {
        set height [lindex [mim_outline $fixed] 1]
        mim_place $frame $fixed_name 0 [expr {-$height / 2.0}] $fixed
        set plate [expr {-$height / 2.0 - [lindex [mim_plate $fixed] 1]}]
        frect $frame m6 -0.82 $series_plate 0.82 $plate
        set leg [dict get $plan leg]
        set ground [dict get $plan ground]
        frect $frame m5 -$ground -$height $ground [expr {-$height + 0.8}]
        foreach sign {1 -1} {
            frect $frame m5 [expr {$sign * $leg}] [dict get $rows ground_top] [expr {$sign * $ground}] [expr {-$height + 0.8}]
        }
    } else {
        frect $frame m6 -0.82 $series_plate 0.82 0
    }

    # SERIES MIM
    mim_place $frame $series_name 0 $series_center $series

    # SWITCH
    fplace $frame $switch_name 0 $switch 0 sg13_lv_nmos w $finger l 0.13 nf $fingers guard 1 conn_gates 1 \
        viasrc -40 viadrn +40
    shunt_straps $frame $switch $finger $fingers
    frect $frame m5 -$edge [expr {$switch + 0.6}] $edge [expr {$series_bottom + 0.1}]

    # NODE X
    set via [dict get $plan via]
    frect $frame via5 -0.31 [expr {$via - 0.31}] 0.31 [expr {$via + 0.31}]
    frect $frame m6 -0.82 [expr {$via - 0.82}] 0.82 [expr {$via + 0.82}]

    # DRAIN MIM
    if {$drain ne {}} {
        mim_place $frame $drain_name 0 [expr {[dict get $rows ring] - [lindex [mim_outline $drain] 1] / 2.0}] $drain
    }

    # GROUND ROWS
    set ground [dict get $plan ground]
    frect $frame m5 -$ground [dict get $rows ground_bottom] $ground [dict get $rows ground_top]
    return $plan
}

# Gate lead from the north gate bar of a switch, along the bar on Metal2 past the ring and on
# Metal3 to the upper pad of the resistor strip at u = strip.
proc shunt_gate {frame v finger fingers strip} {
    set sign [expr {$strip > 0 ? 1 : -1}]
    set end [expr {$fingers * 0.255}]
    set bar [expr {$v + $finger / 2.0 + 0.22}]
    set via [expr {$sign * ($end + 0.89)}]
    frect $frame m2 [expr {$sign * ($end - 0.1)}] [expr {$bar - 0.1}] $via [expr {$bar + 0.1}]
    fstack $frame $via $bar {m2 via2 m3}
    frect $frame m3 $via [expr {$bar - 0.15}] $strip [expr {$bar + 0.15}]
    frect $frame m3 [expr {$strip - 0.15}] [expr {$bar - 0.15}] [expr {$strip + 0.15}] $::pad_top
    fstack $frame $strip $::pad_top {m2 via2 m3}
}

# Body ties on Metal1 from the switch ring to the nearest strip ring, and on from strip to strip.
# Strips are listed from the column outwards.
proc shunt_body {frame v fingers strips} {
    set from [expr {$fingers * 0.255 + 0.45}]
    foreach strip $strips {
        set sign [expr {$strip > 0 ? 1 : -1}]
        frect $frame m1 [expr {$sign * $from}] [expr {$v - 0.2}] [expr {$strip - $sign * 0.75}] [expr {$v + 0.2}]
        set from [expr {abs($strip) + 0.75}]
    }
}

# DC return resistor in the strip at u = strip. Its upper pad rises to the node's TopMetal1, which
# runs along the top edge from the column, and its lower pad ties to its guard ring. That pad
# alone is 0.133 um2 of Metal2, under M2.d, so it gets a patch.
proc shunt_return {frame name strip length} {
    set resistor [resistor_place $frame $name $strip $::pad_top $length]
    fstack $frame $strip $::pad_top {m2 via2 m3 via3 m4 via4}
    frect $frame m5 [expr {$strip - 0.31}] [expr {$::pad_top - 0.31}] [expr {$strip + 0.31}] [expr {$::pad_top + 0.31}]
    frect $frame via5 [expr {$strip - 0.31}] [expr {$::pad_top - 0.31}] [expr {$strip + 0.31}] [expr {$::pad_top + 0.31}]
    frect $frame m6 [expr {min($strip - 0.82, -0.82)}] -1.8 [expr {max($strip + 0.82, 0.82)}] 0
    set pad [dict get $resistor pad]
    frect $frame m1 [expr {$strip - 0.23}] [expr {[dict get $resistor ring] + 0.05}] [expr {$strip + 0.23}] $pad
    fstack $frame $strip $pad {m2}
    return $resistor
}

# Bottom rows of a bank, the vss bus on Metal1 and the g bus on Metal3 above it.
proc bus_vss {x1 x2 v} {
    rect m1 $x1 $v $x2 [expr {$v + 0.5}]
}

proc bus_tie {x ring v} {
    rect m1 [expr {$x - 0.3}] [expr {$v + 0.4}] [expr {$x + 0.3}] [expr {$ring + 0.1}]
}

proc bus_gate {x pad v} {
    rect m2 [expr {$x - 0.15}] [expr {$v + 0.95}] [expr {$x + 0.15}] $pad
    stack $x [expr {$v + 0.95}] {m2 via2 m3}
}

# SWITCHED SHUNT BANKS
# bank45 has three nodes, the middle one on the axis, and bank22 and bank11 two mirrored nodes.
# Each node carries its DC return strip on one side and its gate resistor strip on the other.

proc shunt_bank {bank count} {
    schematic_read $bank

    # SIZES
    set nodes {}
    set gates {}
    set returns {}
    for {set k 1} {$k <= $count} {incr k} {
        set m [expr {$count + 1 - $k}]
        lappend nodes [list [schematic_mirror mim_size XCf$k XCf$m] [schematic_mirror mim_size XCs$k XCs$m] \
            [schematic_mirror mim_size XCx$k XCx$m] {*}[schematic_mirror switch_size XM$k XM$m]]
        lappend gates [schematic_mirror resistor_length XR$k XR$m]
        lappend returns [schematic_mirror resistor_length XRdc$k XRdc$m]
    }
    set rows [shunt_rows $nodes]

    # PLACEMENT
    # Strips sit 0.5 um clear of the column and of each other.
    set strips {}
    foreach node $nodes {
        lappend strips [expr {[dict get [shunt_plan $node $rows] half] + 1.49}]
    }
    if {$count == 2} {
        set center [expr {[lindex $strips 0] + 1.49}]
        set frames [list [list -$center 1] [list $center -1]]
    } else {
        set center [expr {[lindex $strips 0] + [lindex $strips 1] + 2.48}]
        set frames [list [list -$center 1] {0 1} [list $center -1]]
    }

    # NODES AND STRIPS
    set bottom 0.0
    set pads {}
    set rings {}
    set plans {}
    for {set k 1} {$k <= $count} {incr k} {
        set i [expr {$k - 1}]
        set frame [lindex $frames $i]
        set node [lindex $nodes $i]
        set strip [lindex $strips $i]
        lassign $node fixed series drain finger fingers
        set switch [dict get $rows switch]
        set plan [shunt_node $frame $node $rows [list Cf$k Cs$k M$k Cx$k]]
        lappend plans $plan
        set dc [shunt_return $frame Rdc$k -$strip [lindex $returns $i]]
        set resistor [resistor_place $frame R$k $strip $::pad_top [lindex $gates $i]]
        shunt_gate $frame $switch $finger $fingers $strip
        shunt_body $frame $switch $fingers -$strip
        shunt_body $frame $switch $fingers $strip
        lappend pads [dict get $resistor pad]
        lappend rings [list [fx $frame -$strip] [dict get $dc ring] [fx $frame $strip] [dict get $resistor ring]]
        set bottom [expr {min($bottom, [dict get $plan bottom], [dict get $dc cell], [dict get $resistor cell])}]
    }
    set bottom [expr {$bottom - 1.6}]

    # NODE X
    foreach frame $frames plan $plans {
        frect $frame m6 -0.82 $bottom 0.82 [expr {[dict get $plan via] + 0.82}]
    }

    # GROUND RETURN
    # One Metal5 bar joins the ground rows of all nodes and drops to gnd_rf at the centre.
    set first [fx [lindex $frames 0] [dict get [lindex $plans 0] ground]]
    set last [fx [lindex $frames end] [dict get [lindex $plans end] ground]]
    rect m5 $first [dict get $rows ground_bottom] $last [dict get $rows ground_top]
    rect m5 -0.82 $bottom 0.82 [dict get $rows ground_top]

    # CONTROL AND SUPPLY ROWS
    set left [fx [lindex $frames 0] [expr {-[lindex $strips 0] - 0.99}]]
    set right [fx [lindex $frames end] [expr {-[lindex $strips end] - 0.99}]]
    bus_vss $left $right $bottom
    foreach ring $rings {
        lassign $ring x1 v1 x2 v2
        bus_tie $x1 $v1 $bottom
        bus_tie $x2 $v2 $bottom
    }
    set gate_first [fx [lindex $frames 0] [lindex $strips 0]]
    set gate_last [fx [lindex $frames end] [lindex $strips end]]
    rect m3 $gate_first [expr {$bottom + 0.8}] $gate_last [expr {$bottom + 1.1}]
    foreach frame $frames strip $strips pad $pads {
        bus_gate [fx $frame $strip] $pad $bottom
    }

    # PORTS
    for {set k 1} {$k <= $count} {incr k} {
        set frame [lindex $frames $k-1]
        fpin $frame n$k m6 -0.82 -0.3 0.82 0
        fpin $frame x$k m6 -0.82 $bottom 0.82 [expr {$bottom + 0.3}]
    }
    pin gnd_rf m5 -0.82 $bottom 0.82 [expr {$bottom + 0.3}]
    rect m2 [expr {$gate_first - 0.15}] $bottom [expr {$gate_first + 0.15}] [expr {$bottom + 0.95}]
    pin g m2 [expr {$gate_first - 0.15}] $bottom [expr {$gate_first + 0.15}] [expr {$bottom + 0.3}]
    pin g_n m2 [expr {$right - 1.14}] $bottom [expr {$right - 0.84}] [expr {$bottom + 0.6}]
    pin vss m1 [expr {$left + 0.69}] $bottom [expr {$left + 1.29}] [expr {$bottom + 0.3}]
}

proc draw_bank45 {} {
    shunt_bank bank45 3
}

proc draw_bank22 {} {
    shunt_bank bank22 2
}

proc draw_bank11 {} {
    shunt_bank bank11 2
}

# BANK90
# The bypass lies on the axis with a Pi capacitor on each side, and each shunt switch stands further
# out. Both switches are turned by 90 degrees, so that their stripes run across the bank and two
# vertical Metal2 bands join them. The tap leaves on TopMetal1 at the outer side, and each ground
# returns through Metal5 to its outer corner.

# Offset of the two bands from the centre of a switch turned by 90 degrees. They keep M2.b from
# each other and from the gate bars, which the generator draws 0.075 um beyond the stripes.
proc bank90_band {finger} {
    return [expr {min(0.7, $finger / 2.0 - 0.385)}]
}

# Stripe k of a switch centred at (u, v) sits at (k - nf/2) * 0.51 um from its centre. Even stripes
# go to the inner band and odd stripes to the outer one.
proc bank90_bands {frame u v finger fingers} {
    set band [bank90_band $finger]
    set half [expr {0.255 * $fingers}]
    foreach sign {-1 1} parity {0 1} {
        set middle [expr {$u + $sign * $band}]
        frect $frame m2 [expr {$middle - 0.25}] [expr {$v - $half - 0.15}] [expr {$middle + 0.25}] [expr {$v + $half + 0.15}]
        for {set k $parity} {$k <= $fingers} {incr k 2} {
            set stripe [expr {$v - $half + 0.51 * $k}]
            frect $frame via1 [expr {$middle - 0.2}] [expr {$stripe - 0.1}] [expr {$middle + 0.2}] [expr {$stripe + 0.1}]
        }
    }
}

# A band at u = band leaves on Metal3 at v and rises at u = riser to TopMetal1.
proc bank90_riser {frame band riser v} {
    frect $frame via2 [expr {$band - 0.2}] [expr {$v - 0.95}] [expr {$band + 0.2}] [expr {$v + 0.95}]
    frect $frame m3 [expr {min($band - 0.25, $riser - 0.36)}] [expr {$v - 1.0}] [expr {$riser + 0.36}] [expr {$v + 1.0}]
    foreach layer {m4 m5} {
        frect $frame $layer [expr {$riser - 0.36}] [expr {$v - 1.0}] [expr {$riser + 0.36}] [expr {$v + 1.0}]
    }
    foreach via {via3 via4} {
        frect $frame $via [expr {$riser - 0.31}] [expr {$v - 0.95}] [expr {$riser + 0.31}] [expr {$v + 0.95}]
    }
    frect $frame via5 [expr {$riser - 0.31}] [expr {$v - 0.31}] [expr {$riser + 0.31}] [expr {$v + 0.31}]
}

# Band at u = band, strapped up to Metal4 over its whole length.
proc bank90_strap {frame band v1 v2} {
    foreach layer {m3 m4} {
        frect $frame $layer [expr {$band - 0.25}] $v1 [expr {$band + 0.25}] $v2
    }
    foreach via {via2 via3 via4} {
        frect $frame $via [expr {$band - 0.2}] [expr {$v1 + 0.05}] [expr {$band + 0.2}] [expr {$v2 - 0.05}]
    }
}

proc draw_bank90 {} {
    schematic_read bank90

    # SIZES
    lassign [switch_size Xbypass] finger fingers
    if {$fingers % 2 == 0} {
        # With an even count one band takes a stripe more, and in and out differed by 0.6 fF.
        schematic_fail "Xbypass has ng=$fingers, but only an odd count gives in and out as many stripes"
    }
    lassign [schematic_mirror switch_size Xshunt_in Xshunt_out] shunt_finger shunt_fingers
    foreach name {Xbypass Xshunt_in} width [list $finger $shunt_finger] {
        if {$width < 1.5} { schematic_fail "$name has fingers of ${width}u, too narrow for two bands (1.5u at least)" }
    }
    set pi [schematic_mirror mim_size Xcpi_in Xcpi_out]
    set tap [schematic_mirror mim_optional Xct_in Xct_out]
    set bypass_length [resistor_length Xrgate_bypass]
    set gate_length [schematic_mirror resistor_length Xrgate_shunt_in Xrgate_shunt_out]

    # COLUMNS
    # u runs outwards from the axis. The Pi capacitor keeps 0.6 um of Metal5 clear of the riser, and
    # the shunt switch starts at the outer edge of the Pi capacitor's bottom plate. The tap rises
    # far enough out for its TopMetal1 to keep 0.3 um clear of the ground band's Metal5, and the
    # tap MIM stands beside it, outside the switch.
    set band [bank90_band $finger]
    set riser [expr {$finger / 2.0 + 1.2}]
    lassign [mim_outline $pi] pi_width pi_height
    set pi_u [expr {$riser + 0.96 + $pi_width / 2.0}]
    set pi_edge [expr {$pi_u + $pi_width / 2.0}]
    set shunt_u [expr {$pi_edge + $shunt_finger / 2.0 + 0.77}]
    set shunt_band [bank90_band $shunt_finger]
    set ground_u [expr {$shunt_u - $shunt_band}]
    set drain_u [expr {$shunt_u + $shunt_band}]
    set tap_u [expr {max($drain_u, $ground_u + 1.37)}]
    set edge [expr {max($shunt_u + $shunt_finger / 2.0 + 0.77, $tap_u + 0.82)}]
    if {$tap ne {}} {
        lassign [mim_outline $tap] tap_width tap_height
        set tap_mim [expr {$tap_u + 0.57 + $tap_width / 2.0}]
        set edge [expr {max($edge, $tap_mim + $tap_width / 2.0)}]
    }

    # ROWS
    # The bypass and the Pi capacitors share one row under the top edge. The shunt gate resistor
    # stands under the Pi capacitor and the bypass gate resistor under the bypass.
    set end [expr {$fingers * 0.255}]
    set shunt_end [expr {$shunt_fingers * 0.255}]
    set row [expr {-max(0.6 + $end + 0.69, 0.6 + $pi_height / 2.0)}]
    set shunt_v [expr {-0.6 - $shunt_end - 0.69}]
    set shunt_low [expr {$shunt_v - $shunt_end - 0.69}]

    # The shunt gate lead meets the gate bar on one of its tabs, which sit between the stripes,
    # because a lead between two tabs leaves a notch (M2.b).
    set gate_pad [expr {$row - $pi_height / 2.0 - 0.3 - 0.83}]
    set tab [expr {floor(($gate_pad - $shunt_v + $shunt_end) / 0.51 - 0.5)}]
    if {$tab >= 0} { set gate_pad [expr {$shunt_v - $shunt_end + 0.51 * ($tab + 0.5)}] }
    set bypass_pad [expr {$row - $end - 0.69 - 0.5 - 0.83}]
    set foot [expr {$shunt_low - 0.3}]
    set bottom [expr {min($foot - 0.5, $gate_pad - $gate_length - 1.41, $bypass_pad - $bypass_length - 1.41) - 1.6}]

    # BYPASS
    place bypass 0 $row 90 sg13_lv_nmos w $finger l 0.13 nf $fingers guard 1 conn_gates 1 viasrc 0 viadrn 0
    bank90_bands {0 1} 0 $row $finger $fingers

    # BYPASS GATE
    # Both gate bars drop below the bands and meet on the axis, where the resistor hangs.
    set bar [expr {$finger / 2.0 + 0.22}]
    set lead [expr {$row - $end - 0.5}]
    foreach sign {-1 1} {
        rect m2 [expr {$sign * $bar - 0.1}] [expr {$lead - 0.1}] [expr {$sign * $bar + 0.1}] [expr {$row - $end + 0.1}]
    }
    rect m2 [expr {-$bar - 0.1}] [expr {$lead - 0.1}] [expr {$bar + 0.1}] [expr {$lead + 0.1}]
    set axis [resistor_place {0 1} rgate_bypass 0 $bypass_pad $bypass_length]
    rect m2 -0.15 $bypass_pad 0.15 $lead
    rect m1 -0.15 [expr {$bypass_pad + 0.73}] 0.15 [expr {$row - $end - 0.5}]

    # HALVES
    foreach side {in out} sign {-1 1} {
        set frame [list 0 $sign]

        # PI NODE
        bank90_riser $frame $band $riser $row
        mim_place $frame cpi_$side $pi_u $row $pi
        frect $frame m6 [expr {$riser - 0.82}] [expr {$row - 0.82}] $pi_u [expr {$row + 0.82}]
        frect $frame m6 [expr {$pi_u - 0.82}] $row [expr {$pi_u + 0.82}] 0

        # SHUNT SWITCH
        fplace $frame shunt_$side $shunt_u $shunt_v 90 sg13_lv_nmos w $shunt_finger l 0.13 nf $shunt_fingers \
            guard 1 conn_gates 1 viasrc 0 viadrn 0
        bank90_bands $frame $shunt_u $shunt_v $shunt_finger $shunt_fingers

        # TAP NODE
        # The odd stripes, never more than the even ones, carry the tap to keep its junction small.
        # The band rises to TopMetal1 only at mid-height, so that no upper metal of the tap runs
        # beside the ground strap. The tap MIM sits on the TopMetal1 of the tap port, because a lead
        # down to a MIM under the switch added 1.2 fF to the tap.
        bank90_riser $frame $drain_u $tap_u $shunt_v
        frect $frame m6 [expr {$tap_u - 0.82}] [expr {$shunt_v - 0.82}] $edge [expr {$shunt_v + 0.82}]
        if {$tap ne {}} {
            mim_place $frame ct_$side $tap_mim $shunt_v $tap
            frect $frame m5 [expr {$edge - 0.6}] $foot $edge $shunt_v
        }

        # GROUND NODE
        # The ground band is strapped over its whole length. Its Metal5 widens inwards over the
        # gate bar to the Pi capacitor's bottom plate and runs down to a foot under the switch,
        # which reaches the outer corner.
        set strap_top [expr {$shunt_v + $shunt_end + 0.15}]
        bank90_strap $frame $ground_u [expr {$shunt_v - $shunt_end - 0.15}] $strap_top
        frect $frame m5 [expr {$pi_edge - 0.1}] $foot [expr {$ground_u + 0.25}] \
            [expr {max($strap_top, $row + $pi_height / 2.0)}]
        frect $frame m5 [expr {$pi_edge - 0.1}] $bottom $edge $foot

        # SHUNT GATE
        set resistor [resistor_place $frame rgate_shunt_$side $pi_u $gate_pad $gate_length]
        set gate_bar [expr {$shunt_u - $shunt_finger / 2.0 - 0.22}]
        frect $frame m2 [expr {$pi_u - 0.18}] [expr {$gate_pad - 0.1}] [expr {$gate_bar + 0.1}] [expr {$gate_pad + 0.1}]
        if {$gate_pad - 0.1 < $shunt_v - $shunt_end} {
            frect $frame m2 [expr {$gate_bar - 0.1}] [expr {$gate_pad - 0.1}] [expr {$gate_bar + 0.1}] [expr {$shunt_v - $shunt_end + 0.1}]
        }
        dict set pads $side [dict get $resistor pad]
        dict set rings $side [dict get $resistor ring]
    }

    # CONTROL AND SUPPLY ROWS
    bus_vss -$edge $edge $bottom
    bus_tie 0 [dict get $axis ring] $bottom
    foreach side {in out} sign {-1 1} {
        bus_tie [expr {$sign * $pi_u}] [dict get $rings $side] $bottom
        bus_tie [expr {$sign * $shunt_u}] [expr {$shunt_low + 0.1}] $bottom
        bus_gate [expr {$sign * $pi_u}] [dict get $pads $side] $bottom
    }
    rect m3 -$pi_u [expr {$bottom + 0.8}] $pi_u [expr {$bottom + 1.1}]
    bus_gate 0 [dict get $axis pad] $bottom
    rect m2 -0.15 $bottom 0.15 [expr {$bottom + 0.95}]
    rect m2 1.35 $bottom 1.65 [expr {$bottom + 0.6}]

    # PORTS
    foreach side {in out} sign {-1 1} {
        set frame [list 0 $sign]
        fpin $frame $side m6 [expr {$pi_u - 0.82}] -0.3 [expr {$pi_u + 0.82}] 0
        fpin $frame tap_$side m6 [expr {$edge - 0.5}] [expr {$shunt_v - 0.82}] $edge [expr {$shunt_v + 0.82}]
    }
    pin gnd1 m5 -$edge $bottom [expr {-$edge + 1.5}] [expr {$bottom + 0.3}]
    pin gnd2 m5 [expr {$edge - 1.5}] $bottom $edge [expr {$bottom + 0.3}]
    pin g m2 1.35 $bottom 1.65 [expr {$bottom + 0.3}]
    pin g_n m2 -0.15 $bottom 0.15 [expr {$bottom + 0.3}]
    pin vss m1 -1.8 $bottom -1.2 [expr {$bottom + 0.3}]
}

# BANK180
# The switches and resistors are drawn for the sizes of the schematic below, which the script
# checks. The MIMs follow the schematic. A larger XCb moves both halves outwards by shift, and
# the XCa grow downwards from under the low-pass switches.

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
# Every x beyond the high-pass capacitor is measured from its place at shift 0.
proc bank180_half {side index frame} {
    dict with frame {}
    set column [expr {(12.5 + $shift) * $side}]
    set low_row -5.2
    set bias_x [expr {(21.19 + $shift) * $side}]
    set bias_y -2.6

    # SWITCHES
    set switch {w 2.4 l 0.13 nf 24 guard 1 conn_gates 1 viasrc 0 viadrn 0}
    place Mb$index $column 0 0 sg13_lv_nmos {*}$switch
    place Ma$index $column $low_row 0 sg13_lv_nmos {*}$switch
    bank180_fingers $column 0 -1
    bank180_fingers $column $low_row 1

    # RESISTORS
    place Rb$index [expr {(10.07 + $shift) * $side}] 3.4 90 rppd w 0.5 l 10 bar 0
    place Ra$index [expr {(10.07 + $shift) * $side}] 6.0 90 rppd w 0.5 l 10 bar 0
    place Rbias$index $bias_x $bias_y 0 rppd w 0.5 l 20 bar 0

    # SHUNT CAPACITOR
    # Its top edge stays under the low-pass switch, and a smaller one gets a Metal5 tab down
    # to the ground port.
    lassign $low_cap width height
    set cap_y [expr {-8.385 - ($height + 1.2) / 2.0}]
    mim_place {0 1} Ca$index $column $cap_y $low_cap
    set cap_edge [expr {abs($column) + ($width + 1.2) / 2.0}]
    rect metal5 [expr {($cap_edge - 1.515) * $side}] $bottom [expr {$cap_edge * $side}] [expr {-8.385 - $height - 1.1}]

    # INPUT NODE
    # Both drain bands rise to one TopMetal1 plate that reaches the outer edge.
    set outer [expr {$column + 6.25 * $side}]
    bank180_stack $outer [expr {(7.97 + $shift) * $side}] -0.7 metal6
    bank180_stack $outer [expr {(7.97 + $shift) * $side}] [expr {$low_row + 0.7}] metal6
    rect metal6 [expr {(22.18 + $shift) * $side}] [expr {$low_row + 0.07}] [expr {(7.6 + $shift) * $side}] -0.07

    # LOW-PASS NODE
    set band [expr {$low_row - 0.7}]
    bank180_stack [expr {$column - 1.05}] [expr {$column + 1.05}] $band metal5
    rect metal3 [expr {$column - 6.25}] [expr {$band - 0.25}] [expr {$column + 6.25}] [expr {$band + 0.25}]
    rect via2 [expr {$column - 6.2}] [expr {$band - 0.2}] [expr {$column + 6.2}] [expr {$band + 0.2}]
    rect metal5 [expr {$column - 0.36}] $band [expr {$column + 0.36}] -7.95
    rect via5 [expr {$column - 0.31}] -7.9 [expr {$column + 0.31}] -7.28
    rect metal6 [expr {$column - 0.82}] $bottom [expr {$column + 0.82}] -6.96
    rect metal3 [expr {$column + 5.8 * $side}] [expr {$band - 0.25}] [expr {$bias_x + 0.2 * $side}] [expr {$band + 0.25}]
    rect metal3 [expr {$bias_x - 0.2}] [expr {$band + 0.25}] [expr {$bias_x + 0.2}] -13.08
    rect via2 [expr {$bias_x - 0.1}] -12.98 [expr {$bias_x + 0.1}] -12.78
    rect metal2 [expr {$bias_x - 0.18}] -13.18 [expr {$bias_x + 0.18}] -12.58

    # HIGH-PASS NODE
    set stack_x [expr {(5.12 + $shift) * $side}]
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
    rect metal6 [expr {(4.3 + $shift) * $side}] 0.07 [expr {(5.94 + $shift) * $side}] $top

    # GATE FEEDS
    rect metal2 [expr {(15.45 + $shift) * $side}] 1.32 [expr {(15.25 + $shift) * $side}] 3.5
    rect metal2 [expr {(15.25 + $shift) * $side}] 5.9 [expr {(19.8 + $shift) * $side}] 6.1
    rect metal2 [expr {(19.6 + $shift) * $side}] 6.1 [expr {(19.8 + $shift) * $side}] [expr {$low_row + 1.32}]
    rect metal2 [expr {(19.8 + $shift) * $side}] [expr {$low_row + 1.32}] [expr {(18.5 + $shift) * $side}] [expr {$low_row + 1.52}]

    # BODY AND GUARD TIES
    rect metal1 [expr {(19.21 + $shift) * $side}] [expr {$low_row + 1.71}] [expr {(19.05 + $shift) * $side}] -1.71
    rect metal1 [expr {(20.46 + $shift) * $side}] -2.8 [expr {(19.05 + $shift) * $side}] -2.4
    rect metal1 [expr {(13.0 + $shift) * $side}] 1.71 [expr {(12.7 + $shift) * $side}] 2.67
    rect metal1 [expr {(13.0 + $shift) * $side}] 4.13 [expr {(12.7 + $shift) * $side}] 5.27
    rect metal1 [expr {$bias_x - 0.23}] [expr {$bias_y + 10.095}] [expr {$bias_x + 0.23}] [expr {$bias_y + 11.07}]
    rect metal2 [expr {$bias_x - 0.18}] [expr {$bias_y + 9.94}] [expr {$bias_x + 0.18}] [expr {$bias_y + 10.54}]
}

proc draw_bank180 {} {
    schematic_read bank180

    # SIZES
    foreach name {XMa1 XMa2 XMb1 XMb2} {
        if {[switch_size $name] ne {2.4 24}} { schematic_fail "$name is drawn only as 24 fingers of 2.4 um" }
    }
    foreach name {XRa1 XRa2 XRb1 XRb2} {
        if {[resistor_length $name] != 10.0} { schematic_fail "$name is drawn only with l=10u" }
    }
    foreach name {XRbias1 XRbias2} {
        if {[resistor_length $name] != 20.0} { schematic_fail "$name is drawn only with l=20u" }
    }
    set low_cap [schematic_mirror mim_size XCa1 XCa2]
    set high_cap [mim_size XCb]

    # OUTLINE
    # The risers of b1 and b2 keep 1.685 um from the top plate of XCb. Its bottom plate stays at
    # y = 2.185 and its top sets the top edge, which never comes lower than at the first cut.
    lassign [mim_plate $high_cap] plate_x plate_y
    lassign [mim_outline $high_cap] cap_width cap_height
    set shift [expr {max(0.0, $plate_x + 1.685 - 4.3)}]
    set cap_y [expr {2.185 + $cap_height / 2.0}]
    set top [expr {max(9.015, 2.185 + $cap_height)}]
    set bottom [expr {min(-14.415, -8.385 - [lindex $low_cap 1] - 1.2)}]
    set frame [dict create shift $shift top $top bottom $bottom low_cap $low_cap]

    bank180_half -1 1 $frame
    bank180_half 1 2 $frame

    # HIGH-PASS CAPACITOR
    # The top plate (b1) joins the left TopMetal1 riser and the bottom plate (b2) the right
    # Metal5 stack, which keeps Via4 and TopVia1 clear of the MIM.
    mim_place {0 1} Cb 0 $cap_y $high_cap
    rect metal6 [expr {-4.3 - $shift}] [expr {$cap_y - $plate_y}] [expr {-$plate_x}] [expr {$cap_y + $plate_y}]
    rect metal5 [expr {4.76 + $shift}] 0.34 [expr {5.48 + $shift}] 2.9
    rect metal5 [expr {$cap_width / 2.0 - 0.1}] 2.185 [expr {5.48 + $shift}] 2.9

    # GATE BUSES
    rect metal2 [expr {-4.97 - $shift}] 3.25 [expr {4.97 + $shift}] 3.55
    rect metal2 [expr {-4.97 - $shift}] 5.85 [expr {4.97 + $shift}] 6.15
    rect metal2 0.8 3.3 1.2 5.55
    rect via2 0.9 5.3 1.1 5.5
    rect metal3 0.8 5.25 1.2 6.75
    rect via2 0.9 6.5 1.1 6.7
    rect metal2 0.8 6.45 1.2 $top
    rect metal2 -1.2 6.0 -0.8 $top

    # RESISTOR MARKERS
    foreach x [list [expr {-10.07 - $shift}] [expr {10.07 + $shift}]] {
        foreach y {3.4 6.0} {
            extblock [expr {$x - 5.61}] [expr {$y - 0.43}] [expr {$x + 5.61}] [expr {$y + 0.43}]
        }
    }
    foreach x [list [expr {-21.19 - $shift}] [expr {21.19 + $shift}]] {
        extblock [expr {$x - 0.43}] -13.21 [expr {$x + 0.43}] 8.01
    }

    # SUBSTRATE TIE
    rect metal1 [expr {-5.95 - $shift}] -7.07 [expr {5.95 + $shift}] -6.77
    rect metal1 -0.3 $bottom 0.3 -6.77

    # PORTS
    set outer [expr {22.18 + $shift}]
    set column [expr {12.5 + $shift}]
    set cap_edge [expr {$column + [lindex [mim_outline $low_cap] 0] / 2.0}]
    pin in metal6 -$outer -3.0 [expr {-$outer + 0.68}] -2.2
    pin out metal6 [expr {$outer - 0.68}] -3.0 $outer -2.2
    pin a1 metal6 [expr {-$column - 0.82}] $bottom [expr {-$column + 0.82}] [expr {$bottom + 0.515}]
    pin a2 metal6 [expr {$column - 0.82}] $bottom [expr {$column + 0.82}] [expr {$bottom + 0.515}]
    pin b1 metal6 [expr {-5.94 - $shift}] [expr {$top - 0.515}] [expr {-4.3 - $shift}] $top
    pin b2 metal6 [expr {4.3 + $shift}] [expr {$top - 0.515}] [expr {5.94 + $shift}] $top
    pin gnd1 metal5 -$cap_edge $bottom [expr {-$cap_edge + 1.515}] [expr {$bottom + 0.515}]
    pin gnd2 metal5 [expr {$cap_edge - 1.515}] $bottom $cap_edge [expr {$bottom + 0.515}]
    pin g metal2 -1.2 [expr {$top - 0.415}] -0.8 $top
    pin g_n metal2 0.8 [expr {$top - 0.415}] 1.2 $top
    pin vss metal1 -0.3 $bottom 0.3 [expr {$bottom + 0.515}]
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
