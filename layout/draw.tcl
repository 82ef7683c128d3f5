# Draws stack, mirror, sncd and comparator from the kit's device generators and writes
# build/layout/CELL.gds. Run from build/layout by make layout, after make netlists: the
# comparator is checked against build/xschem/comparator.spice.

# UNITS AND PAINT
proc um {v} { return "[format %.3f $v]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    global reach_x
    dict lappend reach_x [format %.3f $y] $x
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    global reach_x
    dict lappend reach_x [format %.3f $y] $x
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# GENERATED DEVICES
# Metal1 pieces of a generated cell, merged into touching groups, its diffusion bottom and its extent, in um
proc metal_groups {def} {
    set file [open $def.mag]
    set text [read $file]
    close $file
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set layer ""
    set rects {}
    set bottom 1e9
    set extent {1e9 1e9 -1e9 -1e9}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} continue
        set r [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        if {$layer ne "checkpaint"} {
            lassign $extent e1 e2 e3 e4
            lassign $r r1 r2 r3 r4
            set extent [list [expr {min($e1, $r1)}] [expr {min($e2, $r2)}] [expr {max($e3, $r3)}] [expr {max($e4, $r4)}]]
        }
        if {$layer eq "metal1"} { lappend rects $r }
        if {$layer in {ndiff pdiff}} { set bottom [expr {min($bottom, [lindex $r 1])}] }
    }
    set groups {}
    foreach r $rects {
        set merged $r
        set rest {}
        foreach g $groups {
            lassign $g gx1 gy1 gx2 gy2
            lassign $merged x1 y1 x2 y2
            if {$x1 <= $gx2 && $gx1 <= $x2 && $y1 <= $gy2 && $gy1 <= $y2} {
                set merged [list [expr {min($x1, $gx1)}] [expr {min($y1, $gy1)}] [expr {max($x2, $gx2)}] [expr {max($y2, $gy2)}]]
            } else {
                lappend rest $g
            }
        }
        set groups [concat $rest [list $merged]]
    }
    return [list $groups $bottom $extent]
}

# Places a transistor by its lower-left corner; returns its box, pads left to right and gate contacts.
proc place {type name w l nf x y} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w [expr {double($w) / $nf}]
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 0
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    set def [instance list celldef $name]
    writeall force $def
    select cell $name
    lassign [box values] x1 y1 x2 y2
    foreach v {x1 y1 x2 y2} { set $v [expr {[set $v] * 0.005}] }
    lassign [metal_groups $def] groups bottom extent
    set ox [expr {$x1 - [lindex $extent 0]}]
    set oy [expr {$y1 - [lindex $extent 1]}]
    set pads {}
    set gates {}
    foreach r $groups {
        lassign $r a b c d
        set moved [list [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]]
        if {$d < $bottom} { lappend gates $moved } else { lappend pads $moved }
    }
    return [dict create box [list $x1 $y1 $x2 $y2] pads [lsort -real -index 0 $pads] gates [lsort -real -index 0 $gates]]
}

# Extent of each layer of a generated cell, in um
proc layer_extents {def} {
    set file [open $def.mag]
    set text [read $file]
    close $file
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set layer ""
    set extents {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} continue
        set r [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        if {[dict exists $extents $layer]} {
            lassign [dict get $extents $layer] e1 e2 e3 e4
            lassign $r r1 r2 r3 r4
            set r [list [expr {min($e1, $r1)}] [expr {min($e2, $r2)}] [expr {max($e3, $r3)}] [expr {max($e4, $r4)}]]
        }
        dict set extents $layer $r
    }
    return $extents
}

# Places a MIM capacitor by the lower-left corner of its metal3; returns its metal3 box, the
# capacitor, the top plate contact and the via3 that lifts the bottom plate to metal4.
proc place_mim {name w l x y} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    dict set p wmax [expr {max($w, 30.0)}]
    dict set p lmax [expr {max($l, 30.0)}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    set def [instance list celldef $name]
    writeall force $def
    select cell $name
    lassign [box values] x1 y1
    set extents [layer_extents $def]
    set left 1e9
    set bottom 1e9
    dict for {layer r} $extents {
        if {$layer eq "checkpaint"} continue
        set left [expr {min($left, [lindex $r 0])}]
        set bottom [expr {min($bottom, [lindex $r 1])}]
    }
    set ox [expr {$x1 * 0.005 - $left}]
    set oy [expr {$y1 * 0.005 - $bottom}]
    set info {}
    foreach {key layer} {box metal3 cap mimcap top mimcapcontact bottom via3} {
        lassign [dict get $extents $layer] a b c d
        dict set info $key [list [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]]
    }
    return $info
}

# TAPS
proc tap_strip {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}

# Metal1 landing on a tap strip at its left end, as a pad for the router
proc tap_pad {x1 y1 y2} {
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x1 + 0.6}] [expr {$y2 - 0.12}]
    rect metal1 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x1 + 0.68}] [expr {$y2 - 0.04}]
    return [list [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x1 + 0.68}] [expr {$y2 - 0.04}]]
}

# ROWS
# A row is a list of devices {name type w l nf {pad nets left to right} gate_net}, an optional
# well net for a pMOS row, and a y. Pads route up to one metal2 track per net above the row,
# gates down to one track per net below it. indent moves the first device right. Returns the
# row's tracks as net -> list of y.
proc row {devices y well {gap 1.0} {indent 0.0}} {
    global tracks extent pitch
    set kind [expr {$well eq "" ? "p" : "n"}]

    # gate tracks, then the tap strip, then the devices
    set gate_nets {}
    foreach device $devices {
        set net [lindex $device 6]
        if {$net ni $gate_nets} { lappend gate_nets $net }
    }
    set gate_y {}
    set yy [expr {$y + 0.6}]
    foreach net $gate_nets {
        dict set gate_y $net $yy
        set yy [expr {$yy + $pitch}]
    }
    set strip_y1 [expr {$yy}]
    set strip_y2 [expr {$yy + 0.6}]
    set device_y [expr {$strip_y2 + 0.8}]

    # a strip beside a device too tall for the strips below and above it
    set x [expr {2.0 + $indent}]
    set placed {}
    set sides {}
    set top $device_y
    foreach device $devices {
        lassign $device name type w l nf nets gate
        set info [place $type $name $w $l $nf $x $device_y]
        lappend placed [list $info $nets $gate]
        dict set ::drawn $name [list $type $w $l $nf $nets $gate [expr {$well eq "" ? "VSS" : $well}]]
        lassign [dict get $info box] x1 y1 x2 y2
        set top [expr {max($top, $y2)}]
        set x [expr {$x2 + $gap}]
        if {$y2 - $y1 > 26.0} {
            lappend sides $x
            set x [expr {$x + 0.6 + $gap}]
        }
    }
    set x_end [expr {$x - $gap}]
    set extent [expr {max($extent, $x_end)}]

    # tap strip under the whole row, landed at its left end
    tap_strip $kind 0.0 $strip_y1 $x_end $strip_y2
    set tap_net [expr {$well eq "" ? "VSS" : $well}]
    set tap [tap_pad 0.0 $strip_y1 $strip_y2]

    # pad tracks above
    set pad_nets [list $tap_net]
    foreach item $placed {
        foreach net [lindex $item 1] {
            if {$net ni $pad_nets} { lappend pad_nets $net }
        }
    }
    # a second strip over tall devices keeps every diffusion within the latch-up distance of a tap
    set taps [list $tap]
    if {$top - $device_y > 8.0} {
        tap_strip $kind 0.0 [expr {$top + 0.8}] $x_end [expr {$top + 1.4}]
        lappend taps [tap_pad 0.0 [expr {$top + 0.8}] [expr {$top + 1.4}]]
        set top [expr {$top + 1.4}]
    }
    foreach side $sides {
        tap_strip $kind $side $strip_y1 [expr {$side + 0.6}] $top
    }
    set pad_y {}
    set yy [expr {$top + 0.8}]
    foreach net $pad_nets {
        dict set pad_y $net $yy
        set yy [expr {$yy + $pitch}]
    }
    if {$well ne ""} {
        rect nwell -0.4 [expr {$strip_y1 - 0.4}] [expr {$x_end + 0.4}] [expr {$top + 0.2}]
    }

    # stubs
    foreach tap $taps {
        lassign $tap a b c d
        set xc [expr {($a + $c) / 2.0}]
        rect metal1 [expr {$xc - 0.2}] $b [expr {$xc + 0.2}] [dict get $pad_y $tap_net]
    }
    via1 $xc [dict get $pad_y $tap_net]
    foreach item $placed {
        lassign $item info nets gate
        foreach pad [dict get $info pads] net $nets {
            lassign $pad a b c d
            set xc [expr {($a + $c) / 2.0}]
            set ty [dict get $pad_y $net]
            rect metal1 $a $b $c $ty
            via1 $xc $ty
        }
        set gates [dict get $info gates]
        set first [lindex $gates 0]
        set last [lindex $gates end]
        rect metal1 [lindex $first 0] [lindex $first 1] [lindex $last 2] [lindex $first 3]
        set xc [expr {([lindex $first 0] + [lindex $first 2]) / 2.0}]
        set ty [dict get $gate_y $gate]
        rect metal1 [expr {$xc - 0.2}] $ty [expr {$xc + 0.2}] [lindex $first 3]
        via1 $xc $ty
    }

    foreach {net ty} [concat $gate_y $pad_y] {
        dict lappend tracks $net $ty
    }
    return [expr {$yy + 0.4}]
}

# CAPACITORS
# A capacitor row is a list of MIM capacitors {name w l top_net bottom_net} and a y. Above it
# runs one metal2 track per net, bottom plate nets first. A metal3 strap lifts each bottom plate
# to its track by a via2, and a metal4 strap takes each top plate to its track by a via3, a metal3
# island and a via2. channel reserves that many tracks, so that the rows of an array share a pitch.
# A capacitor given as - is a hole of width hole.
proc mim_row {caps y {channel 0} {hole 0}} {
    global tracks extent pitch
    set gap 1.4
    set base [expr {$y + 0.6}]
    set x 2.0
    set placed {}
    set cap_top $base
    foreach cap $caps {
        if {$cap eq "-"} {
            set x [expr {$x + $hole + $gap}]
            continue
        }
        lassign $cap name w l top_net bottom_net
        set info [place_mim $name $w $l $x $base]
        lappend placed [list $info $top_net $bottom_net]
        dict set ::drawn $name [list cap_mim_m3_1 $w $l $top_net $bottom_net]
        set cap_top [expr {max($cap_top, [lindex [dict get $info cap] 3])}]
        set x [expr {[lindex [dict get $info box] 2] + $gap}]
    }
    set extent [expr {max($extent, $x - $gap)}]

    # The metal3 islands keep 1.34 um from every capacitor (capm.11).
    set nets {}
    foreach item $placed {
        if {[lindex $item 2] ni $nets} { lappend nets [lindex $item 2] }
    }
    foreach item $placed {
        if {[lindex $item 1] ni $nets} { lappend nets [lindex $item 1] }
    }
    set net_y {}
    set first [expr {$cap_top + 2.4}]
    set yy $first
    foreach net $nets {
        dict set net_y $net $yy
        set yy [expr {$yy + $pitch}]
    }
    set yy [expr {max($yy, $first + $channel * $pitch)}]

    # straps
    foreach item $placed {
        lassign $item info top_net bottom_net
        lassign [dict get $info box] b1 b2 b3 b4
        set ty [dict get $net_y $bottom_net]
        set xb [expr {$b3 - 0.3}]
        rect metal3 [expr {$xb - 0.3}] [expr {$b4 - 0.3}] [expr {$xb + 0.3}] [expr {$ty + 0.3}]
        via2 $xb $ty
        lassign [dict get $info top] t1 t2 t3 t4
        set ty [dict get $net_y $top_net]
        set xt [expr {$t1 + 0.6}]
        rect metal4 [expr {$xt - 0.3}] [expr {$t4 - 0.3}] [expr {$xt + 0.3}] [expr {$ty - 0.3}]
        via3 $xt [expr {$ty - 0.6}]
        rect metal3 [expr {$xt - 0.3}] [expr {$ty - 0.9}] [expr {$xt + 0.3}] [expr {$ty + 0.3}]
        via2 $xt $ty
    }
    foreach {net ty} $net_y {
        dict lappend tracks $net $ty
    }
    return [expr {$yy + 0.4}]
}

# COMMON CENTROID
# Top plate net of each unit of a square-ish array, top row first, - for a hole. units is a list
# of net and count. Cells are taken in pairs mirrored through the centre, nearest the centre first
# and along the centre row before across it, and the nets with fewest units are placed first, so
# each net's centroid falls on the array's centre wherever the counts allow; an odd count takes
# the centre cell while it is free.
proc centroid_map {units} {
    set total 0
    foreach {net count} $units { incr total $count }
    set columns [expr {int(ceil(sqrt($total)))}]
    set rows [expr {int(ceil(double($total) / $columns))}]
    set rc [expr {($rows - 1) / 2.0}]
    set cc [expr {($columns - 1) / 2.0}]
    set groups {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set partner [list [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
            if {[list $r $c] eq $partner} {
                lappend groups [list 0.0 0.0 [list [list $r $c]]]
            } elseif {$r * $columns + $c < [lindex $partner 0] * $columns + [lindex $partner 1]} {
                set distance [expr {($r - $rc) ** 2 + ($c - $cc) ** 2}]
                lappend groups [list $distance [expr {abs($r - $rc)}] [list [list $r $c] $partner]]
            }
        }
    }
    set groups [lsort -real -index 0 [lsort -real -index 1 $groups]]
    set free {}
    foreach group $groups { lappend free [lindex $group 2] }

    set order {}
    foreach {net count} $units { lappend order [list $net $count] }
    set cell {}
    foreach item [lsort -integer -index 1 $order] {
        lassign $item net left
        while {$left > 0} {
            # a single cell for an odd count, a pair for an even one, else the nearest group
            set sizes [lmap group $free {llength $group}]
            set index [lsearch -exact $sizes [expr {$left % 2 ? 1 : 2}]]
            if {$index < 0} { set index 0 }
            set group [lindex $free $index]
            set free [lreplace $free $index $index]
            if {[llength $group] == 2 && $left == 1} {
                lassign $group taken spare
                set free [linsert $free $index [list $spare]]
                set group [list $taken]
            }
            foreach place $group {
                dict set cell $place $net
                incr left -1
            }
        }
    }
    set map {}
    for {set r 0} {$r < $rows} {incr r} {
        set line {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend line [expr {[dict exists $cell [list $r $c]] ? [dict get $cell [list $r $c]] : "-"}]
        }
        lappend map $line
    }
    return $map
}

# An array of equal w x l units in capacitor rows, placed by centroid_map. units is a list of
# {label count top_net bottom_net}; units are named by prefix, label and count, as the
# schematic names them.
proc mim_array {y prefix w l units} {
    set counts {}
    set plates {}
    foreach unit $units {
        lassign $unit label number top bottom
        lappend counts $label $number
        dict set plates $label [list $top $bottom]
    }
    set map [centroid_map $counts]
    puts "array $prefix: [join $map { / }]"
    set nets {}
    foreach {label plate} $plates {
        foreach net $plate { if {$net ni $nets} { lappend nets $net } }
    }
    set hole 0
    if {[string first "-" $map] >= 0} {
        # a unit drawn aside and removed gives the width of a hole
        set info [place_mim ${prefix}probe $w $l -1000 -1000]
        lassign [dict get $info box] x1 y1 x2 y2
        set hole [expr {$x2 - $x1}]
        select cell ${prefix}probe
        delete
    }
    set count {}
    foreach line [lreverse $map] {
        set caps {}
        foreach label $line {
            if {$label eq "-"} {
                lappend caps -
                continue
            }
            dict incr count $label
            lassign [dict get $plates $label] top bottom
            lappend caps [list $prefix[string tolower $label][dict get $count $label] $w $l $top $bottom]
        }
        set y [mim_row $caps $y [llength $nets] $hole]
    }
    return $y
}

# count devices in series from top to bottom, named prefix1, prefix2, ..., with inner nodes
# named inner1, inner2, ..., as the schematic names them
proc series {prefix type w l top inner bottom gate count} {
    set devices {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        set upper [expr {$unit == 1 ? $top : "$inner[expr {$unit - 1}]"}]
        set lower [expr {$unit == $count ? $bottom : "$inner$unit"}]
        lappend devices [list $prefix$unit $type $w $l 1 [list $upper $lower] $gate]
    }
    return $devices
}

# Splits a list of devices into rows of at most size devices on one body, for section.
proc rows_of {body devices size} {
    set rows {}
    for {set i 0} {$i < [llength $devices]} {incr i $size} {
        lappend rows $body [lrange $devices $i [expr {$i + $size - 1}]]
    }
    return $rows
}

# SECTIONS
# A section is a list of rows, each a body and its devices. A VSS row holds nMOS on the substrate,
# a row on another net pMOS in an nwell on that net, and a mim row capacitors.
proc section {y rows} {
    foreach {body devices} $rows {
        switch $body {
            VSS { set y [row $devices $y ""] }
            mim { set y [mim_row $devices $y] }
            default { set y [row $devices $y $body] }
        }
    }
    return $y
}

# Joins every net's tracks by a metal1 column right of the rows, or left of them for the nets
# in left, and draws the tracks. Left columns whose spans do not meet share a lane.
proc columns {{left {}}} {
    global tracks extent pitch
    set x [expr {$extent + 1.0}]
    set lanes {}
    foreach net [dict keys $tracks] {
        set ys [dict get $tracks $net]
        if {[llength $ys] > 1} {
            if {$net in $left} {
                set low [expr {[tcl::mathfunc::min {*}$ys] - $pitch}]
                set high [expr {[tcl::mathfunc::max {*}$ys] + $pitch}]
                set lane 0
                foreach spans $lanes {
                    set free 1
                    foreach {a b} $spans {
                        if {$low < $b && $a < $high} { set free 0 }
                    }
                    if {$free} break
                    incr lane
                }
                if {$lane == [llength $lanes]} { lappend lanes {} }
                lset lanes $lane [concat [lindex $lanes $lane] $low $high]
                set cx [expr {-0.2 - ($lane + 1) * $pitch}]
            } else {
                set x [expr {$x + $pitch}]
                set cx $x
            }
            rect metal1 [expr {$cx - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$cx + 0.2}] [tcl::mathfunc::max {*}$ys]
            foreach ty $ys {
                via1 $cx $ty
            }
        }
    }
    global reach_x
    foreach net [dict keys $tracks] {
        foreach ty [dict get $tracks $net] {
            set xs [dict get $reach_x [format %.3f $ty]]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            rect metal2 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
            dict set ::track_start [format %.3f $ty] $x1
        }
    }
}

# Labels each port on the first track of its net, or on a stub of its own where it has none.
proc ports {names top} {
    global tracks
    set number 1
    foreach name $names {
        if {[dict exists $tracks $name]} {
            set ty [lindex [dict get $tracks $name] 0]
            set x1 [dict get $::track_start [format %.3f $ty]]
            box [um $x1] [um [expr {$ty - 0.2}]] [um [expr {$x1 + 0.4}]] [um [expr {$ty + 0.2}]]
        } else {
            rect metal2 -0.2 $top 0.6 [expr {$top + 0.4}]
            set top [expr {$top + 0.8}]
        }
        label $name c metal2
        port make $number
        incr number
    }
}

proc finish {cell} {
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "drawn $cell: [llength [dict get $::tracks]] track entries, DRC errors in Magic: $count"
    gds write $cell.gds
}

# pitch is that of the metal2 tracks and the metal1 columns
proc begin {cell {track_pitch 0.8}} {
    global tracks extent reach_x track_start pitch drawn
    set pitch $track_pitch
    set drawn {}
    set tracks {}
    set reach_x {}
    set track_start {}
    set extent 0
    load $cell
}

# SCHEMATIC CHECK
# Devices and ports of a subcircuit in an xschem netlist. Each device is name -> {type w l nf
# {drain gate source body} copies} for a transistor and {type w l 1 {top bottom} copies} for a
# MIM capacitor, where copies is the product of m, mult and MF. A unit of a vectored instance,
# XMS_FP1[7], is named xms_fp1_7, since Magic reads brackets in a cell use as an array index.
proc netlist {path} {
    set file [open $path]
    set text [regsub -all {\n\+} [read $file] " "]
    close $file
    set devices {}
    set ports {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> names]} { set ports $names }
        if {![regexp -nocase {^x} $line]} continue
        set words [split [regsub -all {\s+} [string trim $line] " "]]
        set model [lsearch -regexp $words {^sky130_fd_pr__}]
        set params {W 0 L 0 nf 1 m 1 mult 1 MF 1}
        foreach word [lrange $words $model+1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set params $key $value }
        }
        set name [regsub -all {\[(\d+)\]} [string tolower [lindex $words 0]] {_\1}]
        dict set devices $name [list \
            [string range [lindex $words $model] 14 end] \
            [dict get $params W] [dict get $params L] [dict get $params nf] \
            [lrange $words 1 $model-1] \
            [expr {[dict get $params m] * [dict get $params mult] * [dict get $params MF]}]]
    }
    return [list $devices $ports]
}

# Compares the drawn devices with the netlist and prints one line for each difference.
# Copies made with m, mult or MF share one mismatch draw, so every ratioed device has to be
# separate instances and a count above 1 is a difference.
proc check_netlist {cell devices} {
    set drawn $::drawn
    set differences 0
    dict for {name device} $devices {
        lassign $device type w l nf nets copies
        if {$copies != 1} {
            puts "netlist $cell: $name has $copies copies in one instance"
            incr differences
        }
        if {![dict exists $drawn $name]} {
            puts "netlist $cell: $name is not drawn"
            incr differences
            continue
        }
        set mine [dict get $drawn $name]
        dict unset drawn $name
        if {$type eq "cap_mim_m3_1"} {
            set want [list $type $w $l $nets]
            set have [list [lindex $mine 0] [lindex $mine 1] [lindex $mine 2] [lrange $mine 3 4]]
        } else {
            lassign $nets drain gate source body
            set want [list $type $w $l $nf [lsort -unique [list $drain $source]] $gate $body]
            lassign $mine dtype dw dl dnf pads dgate dbody
            set have [list $dtype $dw $dl $dnf [lsort -unique $pads] $dgate $dbody]
            if {[llength $pads] != $nf + 1} { set have [lreplace $have 3 3 "$dnf with [llength $pads] pads"] }
        }
        set same [expr {[llength $want] == [llength $have]}]
        foreach a $want b $have {
            if {[string is double -strict $a] && [string is double -strict $b]} {
                if {abs($a - $b) > 1e-6} { set same 0 }
            } elseif {$a ne $b} {
                set same 0
            }
        }
        if {!$same} {
            puts "netlist $cell: $name is drawn as {$have}, the schematic has {$want}"
            incr differences
        }
    }
    foreach name [dict keys $drawn] {
        puts "netlist $cell: $name is drawn but not in the schematic"
        incr differences
    }
    puts "netlist $cell: [dict size $devices] devices, $differences differences"
}

# MIRROR
# The input diode sits between the copy units.
begin mirror
set y [row {
    {xmc1 nfet_01v8 0.42 4 1 {VSS ISNS} TAIL}
    {xmc2 nfet_01v8 0.42 4 1 {ISNS VSS} TAIL}
    {xmd nfet_01v8 0.42 4 1 {VSS TAIL} TAIL}
    {xmc3 nfet_01v8 0.42 4 1 {ISNS VSS} TAIL}
    {xmc4 nfet_01v8 0.42 4 1 {VSS ISNS} TAIL}
} 0 ""]
columns
ports {VIN TAIL ISNS VSS} $y
finish mirror

# STACK
# The RSEL switches share a well at VIN; the pMOS diode has its own well on N2.
begin stack
set y [row {
    {xmsel nfet_01v8 10 0.5 1 {N2 VIN} VIN}
    {xmn2 nfet_01v8 0.42 4 1 {TAIL N1} N1}
} 0 ""]
set y [row {
    {xmsw1 pfet_01v8 0.42 1 1 {VIN SWM} RSEL}
    {xmsw2 pfet_01v8 0.42 1 1 {SWM N2} RSEL}
} $y VIN]
set y [row {
    {xmp1 pfet_01v8 1 8 1 {N2 N1} N1}
} $y N2]
columns
ports {VIN RSEL TAIL VSS} $y
finish stack

# SNCD
# Each Q unit is four long devices in series. Every stage is a row in which Q1 sits
# between the four Q2 units, with a dummy at each end.
# The reset rows order their tracks so that RSTB and RST run beside neither OUT2, VB nor VBR,
# since a kick on those nodes as RST ends decides the latch or shifts the trip current. VB and
# VIN join left of the rows, with the reset nets, which keeps VB's coupling to VIN and OUT2
# low; VB's lead over its settled value on a rising VIN, and with it the second fire level at
# ss 0 C, follows that coupling.
begin sncd
set y 0
for {set stage 1} {$stage <= 4} {incr stage} {
    set upper [lindex {"" OUT A B C} $stage]
    set lower [lindex {"" A B C VSS} $stage]
    set devices [list [list xdl$stage nfet_01v8 0.42 8 1 {VSS VSS} VSS]]
    foreach unit {21 22 1 23 24} {
        set top [expr {$upper eq "OUT" ? ($unit eq "1" ? "OUT1" : "OUT2") : "MQ${unit}_$upper"}]
        set bottom [expr {$lower eq "VSS" ? "QS" : "MQ${unit}_$lower"}]
        lappend devices [list xmq${unit}_$stage nfet_01v8 0.42 8 1 [list $top $bottom] VB]
    }
    lappend devices [list xdr$stage nfet_01v8 0.42 8 1 {VSS VSS} VSS]
    set y [row $devices $y ""]
}
set y [row {
    {xml nfet_01v8 80 0.5 4 {VBR VIN VBR VIN VBR} VBR}
    {xmds nfet_01v8 0.42 2 1 {VSS DLS} VB}
} $y ""]
set y [row {
    {xmsh nfet_01v8 0.42 0.5 1 {VBR VB} RSTB}
    {xmqs nfet_01v8 1 0.5 1 {QS VSS} RSTB}
    {xmdn nfet_01v8 0.42 0.5 1 {DLS DLY} RSTB}
    {xmin nfet_01v8 0.42 0.5 1 {VSS RSTB} RST}
    {xmgn nfet_01v8 0.42 0.5 1 {VSS CASG} RST}
    {xmcd nfet_01v8 7 7 1 {VSS VSS} DLY}
    {xmgh nfet_01v8 0.42 8 1 {VSS CASG} DLY}
    {xmcas nfet_01v8 1 0.5 1 {ISNS OUT1} CASG}
} $y ""]
set y [row {
    {xmgp pfet_01v8 0.42 1 1 {VIN CASG} DLY}
    {xmip pfet_01v8 0.42 0.35 1 {VIN RSTB} RST}
    {xmdp pfet_01v8 0.42 1 1 {VIN DLY} RSTB}
    {xmpre pfet_01v8 0.42 1 1 {VIN OUT1} RSTB}
    {xmd1 pfet_01v8 0.42 1 1 {VIN OUT1} OUT1}
    {xmx1 pfet_01v8 0.42 0.85 1 {VIN OUT1} OUT2}
    {xmx2 pfet_01v8 0.42 0.85 1 {OUT2 VIN} OUT1}
    {xmd2 pfet_01v8 0.42 1 1 {OUT2 VIN} OUT2}
} $y VIN]
set y [row {
    {xmr pfet_01v8 32 0.5 4 {VBR VSS VBR VSS VBR} VSS}
} $y VBR]
columns {VB VIN RSTB RST CASG DLY DLS}
ports {VIN ISNS RST OUT1 OUT2 VSS} $y
finish sncd

# COMPARATOR
# Sections from the bottom up, one device a line: {name type w l nf {pad nets left to right}
# gate}, with the schematic's total W. A row's body is VSS for nMOS, another net for pMOS in an
# nwell on that net, or mim for capacitors {name w l top bottom}. The ports and the check come
# from the netlist, and the columns follow the tracks, so a new device or net is one more line.
begin comparator
lassign [netlist ../xschem/comparator.spice] schematic schematic_ports

# DECISION
set y [section 0 {
    VSS {
        {xmag nfet_01v8 0.42 0.5 1 {COPY DEC} OUT2}
        {xmrd nfet_01v8 0.42 0.5 1 {DEC VSS} RSTP}
        {xmhe nfet_01v8 0.42 0.5 1 {DEC HOLDE} DECB}
        {xmh1 nfet_01v8 0.42 8 1 {HOLDE HM} VB}
        {xmh2 nfet_01v8 0.42 8 1 {HM VSS} VB}
        {xmn2 nfet_01v8 0.42 1 1 {DECB VSS} DEC}
    }
    VIN {
        {xma1 pfet_01v8 0.42 0.35 1 {COPY VIN} OUT1}
        {xma2 pfet_01v8 0.42 0.35 1 {VIN COPY} OUT1}
        {xmfe pfet_01v8 0.42 0.35 1 {VIN FEED} RSTP}
        {xmf pfet_01v8 0.42 0.35 1 {FEED DEC} DECB}
        {xmby pfet_01v8 0.42 1 1 {DECB VIN} OUT2}
        {xmry pfet_01v8 0.42 0.35 1 {VIN DECB} RSTN}
    }
    mim {
        {xcdb 3 3 VIN DECB}
    }
}]

# FIRED
set y [section $y {
    VSS {
        {xmsa nfet_01v8 0.42 4 1 {FIREDB SETM} DEC}
        {xmsb nfet_01v8 0.42 0.5 1 {SETM VSS} RESETB}
        {xmnf nfet_01v8 0.84 0.5 1 {VSS FIRED} FIREDB}
    }
    VIN {
        {xmps pfet_01v8 4 0.35 1 {FIREDB VIN} DEC}
        {xmpr pfet_01v8 0.84 0.35 1 {VIN FIREDB} RESETB}
        {xmpf pfet_01v8 0.42 0.35 1 {FIRED VIN} FIREDB}
    }
}]

# SAMPLER SWITCHES
# MS_SI is the one diffusion on S, in a well of its own on GUARD, which the follower below
# holds a few millivolts above S while fired.
set y [section $y {
    VSS {
        {xmr_d1n nfet_01v8 0.42 8 1 {D1 VSS} FIRED}
        {xmr_d2n nfet_01v8 0.42 0.5 1 {D2 VSS} D1}
        {xmr_nn1 nfet_01v8 0.42 0.5 1 {KJB NX} FIRED}
        {xmr_nn2 nfet_01v8 0.42 0.5 1 {NX VSS} D2}
        {xmr_jn nfet_01v8 0.42 0.5 1 {KJ VSS} KJB}
        {xmr_e1n nfet_01v8 0.42 8 1 {ENB VSS} KJ}
        {xmr_e2n nfet_01v8 0.42 0.5 1 {EN VSS} ENB}
        {xms_bn nfet_01v8 0.42 4 1 {KBOT VSS} KJ}
        {xms_br nfet_01v8 0.42 4 1 {VSS KBOT} RESET}
    }
    mim {
        {xcr_d1 6 6 D1 VSS}
        {xcr_e1 6 6 ENB VSS}
    }
    GUARD {
        {xms_si pfet_01v8 0.42 4 1 {S GUARD} FIRED}
    }
    VIN {
        {xms_so pfet_01v8 0.42 4 1 {GUARD VIN} D2}
        {xmr_d1p pfet_01v8 0.42 0.35 1 {VIN D1} FIRED}
        {xmr_d2p pfet_01v8 0.42 4 1 {D2 VIN} D1}
        {xmr_np1 pfet_01v8 0.42 0.35 1 {VIN KJB} FIRED}
        {xmr_np2 pfet_01v8 0.42 0.35 1 {KJB VIN} D2}
        {xmr_jp pfet_01v8 0.42 0.35 1 {VIN KJ} KJB}
        {xmr_e1p pfet_01v8 0.42 0.35 1 {ENB VIN} KJ}
        {xmr_e2p pfet_01v8 0.42 4 1 {VIN EN} ENB}
        {xms_bp1 pfet_01v8 0.42 1 1 {VIN KBM} KJ}
        {xms_bp2 pfet_01v8 0.42 1 1 {KBM KBOT} RESET}
    }
}]

# GUARD FOLLOWER
# The two input stacks alternate unit by unit in one row.
set stacks {}
foreach unit {1 2 3 4} {
    set a_top [expr {$unit == 1 ? "FMIR" : "FA_[expr {$unit - 1}]"}]
    set a_low [expr {$unit == 4 ? "FTAIL" : "FA_$unit"}]
    set b_top [expr {$unit == 1 ? "GUARD" : "FB_[expr {$unit - 1}]"}]
    set b_low [expr {$unit == 4 ? "FTAIL" : "FB_$unit"}]
    lappend stacks [list xms_fa$unit nfet_01v8 0.84 8 1 [list $a_top $a_low] S]
    lappend stacks [list xms_fb$unit nfet_01v8 0.84 8 1 [list $b_top $b_low] GUARD]
}
set tail [concat {{xms_fe nfet_01v8 0.42 4 1 {FTAIL FT_0} FIRED}} \
    [series xms_ft nfet_01v8 0.42 8 FT_0 FT_ VSS VB 16]]
set y [section $y [concat [rows_of VSS $stacks 4] [rows_of VSS $tail 6]]]

# FOLLOWER MIRROR
# The 40 units of MS_FP1 (A) and 43 of MS_FP2 (B) alternate in five rows. Every row reads the
# same from both ends and the rows mirror top to bottom, so both centroids fall on the block's
# centre. The 16-unit rows are indented by half a unit pitch to centre them on the 17-unit rows,
# and each unit's drain faces the row's centre.
set mirror_rows {
    BABABABABABABABAB
    ABABABABBABABABA
    BABABABABABABABAB
    ABABABABBABABABA
    BABABABABABABABAB
}
set probe [place pfet_01v8 xms_fp_probe 2 1 1 -1000 -1000]
lassign [dict get $probe box] x1 y1 x2 y2
set unit_pitch [expr {$x2 - $x1 + 1.0}]
select cell xms_fp_probe
delete
set count {A 0 B 0}
foreach pattern $mirror_rows {
    set length [string length $pattern]
    set devices {}
    for {set i 0} {$i < $length} {incr i} {
        set side [string index $pattern $i]
        lassign [expr {$side eq "A" ? {xms_fp1_ FMIR} : {xms_fp2_ GUARD}}] prefix drain
        set pads [expr {2 * $i < $length - 1 ? [list VIN $drain] : [list $drain VIN]}]
        lappend devices [list $prefix[dict get $count $side] pfet_01v8 2 1 1 $pads FMIR]
        dict incr count $side
    }
    set indent [expr {(17 - $length) * $unit_pitch / 2.0}]
    set y [row $devices $y VIN 1.0 $indent]
}

# SAMPLER CAPACITORS
# C_S and C_K are one common-centroid array of units xcr_s1, xcr_s2, ... and xcr_k1, ...;
# the counts below are the schematic's. The kit's generator draws no dummy units.
set y [mim_array $y xcr_ 6 6 {{S 22 S VSS} {K 3 S KBOT}}]

# RELEASE COMPARATOR
# The boosted pair and the lvt hold pair decide on the same output Y. The devices on Y, the
# slowest node, sit leftmost in two adjacent rows, so that its tracks and its left column stay
# short. MR_FD sits between the two units of MR_HT.
set y [section $y {
    VSS {
        {xmr_yr nfet_01v8 0.42 4 1 {VSS Y} FIREDB}
        {xmr_hc nfet_01v8 0.42 4 1 {Y VSS} ND}
        {xmr_n2 nfet_01v8 1 1 1 {NS Y} NM}
        {xmr_n1 nfet_01v8 1 1 1 {NM NS} NM}
        {xmr_ne nfet_01v8 1 1 1 {NS VSS} FIRED}
        {xmr_hn nfet_01v8 0.42 4 1 {ND VSS} ND}
        {xmr_m1 nfet_01v8 2 1 1 {X1 CS} VIN}
        {xmr_m2 nfet_01v8 2 1 1 {CS X2} S}
        {xmr_on1 nfet_01v8 0.42 1 1 {RELB OX} Y}
        {xmr_on2 nfet_01v8 0.42 1 1 {OX VSS} EN}
        {xmr_rn nfet_01v8 0.42 1 1 {VSS REL} RELB}
    }
    VIN {
        {xmr_yf pfet_01v8 0.42 1 1 {VIN Y} RELB}
        {xmr_h1 pfet_01v8_lvt 1 1 1 {Y HTAIL} VIN}
        {xmr_p2 pfet_01v8_lvt 1 1 1 {VQ Y} X2}
        {xmr_h2 pfet_01v8_lvt 1 1 1 {HTAIL ND} S}
        {xmr_p1 pfet_01v8_lvt 1 1 1 {NM VQ} X1}
        {xmr_l1 pfet_01v8_lvt 1 1 1 {X1 VIN} X1}
        {xmr_l2 pfet_01v8_lvt 1 1 1 {VIN X2} X2}
        {xmr_op1 pfet_01v8 0.42 0.35 1 {VIN RELB} Y}
        {xmr_op2 pfet_01v8 0.42 0.35 1 {RELB VIN} EN}
        {xmr_rp pfet_01v8 1 0.35 1 {VIN REL} RELB}
    }
    VIN {
        {xmr_hq pfet_01v8 1 0.35 1 {VQ VIN} SHOTEND}
        {xmr_fq pfet_01v8 0.42 2 1 {VQ VIN} FD}
        {xmr_ht_0 pfet_01v8 0.42 1 1 {VIN HTAIL} FD}
        {xmr_fd pfet_01v8 0.42 1 1 {VIN FD} FD}
        {xmr_ht_1 pfet_01v8 0.42 1 1 {HTAIL VIN} FD}
    }
    VSS {
        {xmr_ts nfet_01v8 1 1 1 {CS CT} FIRED}
        {xmr_fc nfet_01v8 2 0.5 1 {CT F} VB}
        {xmr_be nfet_01v8 1 0.5 1 {CT BD} BOOST}
        {xmr_fz nfet_01v8 0.42 0.5 1 {F VSS} FIREDB}
        {xmr_fc2 nfet_01v8 0.42 2 1 {F FE} VB}
        {xmr_ts2 nfet_01v8 0.42 1 1 {FE FD} FIRED}
    }
    mim {
        {xcr_f 32 32 F VIN}
    }
}]

# RELEASE BIAS
# VB is set by leakage alone. Its n+ area stays on the inner pads of MR_RL, no more than the
# schematic counts: with VB on the outer pads VB sat 3 mV low and the decision latch came
# up set at fast_hot. The one-shot current comes from four long pMOS into MR_BD, which sits
# between the two units of MR_BO.
set trickle [series xmr_t nfet_01v8 0.42 8 F T VSS VB 8]
set y [section $y [concat {
    VSS {
        {xmr_rl nfet_01v8 80 0.5 4 {VIN VB VIN VB VIN} VB}
        {xmr_bo_0 nfet_01v8 1 1 1 {BD VSS} BG}
        {xmr_bd nfet_01v8 1 1 1 {VSS BG} BG}
        {xmr_bo_1 nfet_01v8 1 1 1 {VSS BD} BG}
    }
} [rows_of VSS $trickle 4] {
    VIN {
        {xmr_br1 pfet_01v8 0.42 8 1 {VIN BR} SHOTEND}
        {xmr_br2 pfet_01v8 0.42 8 1 {BR BR2} VSS}
        {xmr_br3 pfet_01v8 0.42 8 1 {BR2 BR3} VSS}
        {xmr_br4 pfet_01v8 0.42 8 1 {BR3 BG} VSS}
    }
    VB {
        {xmr_rd pfet_01v8 32 0.5 4 {VB VSS VB VSS VB} VSS}
    }
}]]

# RESET LATCH
set y [section $y {
    VSS {
        {xmrb1 nfet_01v8 0.84 0.5 1 {RESETB VSS} REL}
        {xmrb2 nfet_01v8 0.84 0.5 1 {VSS RESETB} RESET}
        {xmrs1 nfet_01v8 0.42 0.5 1 {RESET VSS} RESETB}
        {xmrs2 nfet_01v8 0.42 0.5 1 {VSS RESET} DONE}
        {xmrin nfet_01v8 0.42 0.5 1 {RELN VSS} REL}
    }
    VIN {
        {xmrb3 pfet_01v8 0.84 0.35 1 {VIN RBM} REL}
        {xmrb4 pfet_01v8 0.84 0.35 1 {RBM RESETB} RESET}
        {xmrs3 pfet_01v8 0.42 1 1 {VIN RSM} DONE}
        {xmrs4 pfet_01v8 0.42 1 1 {RSM RESET} RESETB}
        {xmrsp pfet_01v8 0.84 0.35 1 {RESET VIN} RELN}
        {xmrip pfet_01v8 0.42 0.35 1 {VIN RELN} REL}
    }
}]

# RST DRIVE
set y [section $y {
    VSS {
        {xmqn nfet_01v8 0.42 0.5 1 {RSTP RSTQM} RESETB}
        {xmqv nfet_01v8 0.42 8 1 {RSTQM VSS} VB}
        {xmqnn nfet_01v8 0.42 2 1 {RSTN VSS} RSTP}
        {xmln1 nfet_01v8 0.42 0.5 1 {RST RSTLM} FIREDB}
        {xmln2 nfet_01v8 0.42 0.5 1 {RSTLM VSS} RSTN}
    }
    VIN {
        {xmqp pfet_01v8 0.42 0.35 1 {VIN RSTP} RESETB}
        {xmqnp pfet_01v8 0.42 2 1 {VIN RSTN} RSTP}
        {xmlp1 pfet_01v8 0.42 0.35 1 {VIN RST} FIREDB}
        {xmlp2 pfet_01v8 0.42 0.35 1 {RST VIN} RSTN}
    }
}]

# TIMER
set y [section $y {
    VSS {
        {xmte nfet_01v8 0.42 0.5 1 {TIMER TIMERM} RESET}
        {xmti nfet_01v8 0.42 8 1 {TIMERM VSS} VB}
        {xmtf nfet_01v8 0.42 0.5 1 {VSS TIMERM} DONE}
        {xmds nfet_01v8 0.42 8 1 {DONE VSS} VB}
    }
    VIN {
        {xmtc pfet_01v8 0.42 0.35 1 {VIN TIMER} RESET}
        {xmdp1 pfet_01v8 0.42 1 1 {VIN DONEM} TIMER}
        {xmdp2 pfet_01v8 0.42 1 1 {DONEM DONE} TIMER}
    }
    mim {
        {xct 7 7 TIMER VSS}
    }
}]

# ONE-SHOT
# The delay chain is twenty long pMOS in series, gates on VSS, five to a row.
set chain [series xmos pfet_01v8 0.42 7.3 VIN MOS_ SHOT VSS 20]
set y [section $y [concat {
    VSS {
        {xmkn nfet_01v8 2 0.5 1 {KICK VSS} FIRED}
        {xmol1 nfet_01v8 0.42 8 1 {SHOTB MOL_1} SHOT}
        {xmol2 nfet_01v8 0.42 8 1 {MOL_1 MOL_2} SHOT}
        {xmol3 nfet_01v8 0.42 8 1 {MOL_2 MOL_3} SHOT}
        {xmol4 nfet_01v8 0.42 8 1 {MOL_3 VSS} SHOT}
        {xmoi2 nfet_01v8 0.42 0.5 1 {SHOTEND VSS} SHOTB}
        {xmbn1 nfet_01v8 0.42 0.5 1 {VSS BOOST} FIREDB}
        {xmbn2 nfet_01v8 0.42 0.5 1 {BOOST VSS} SHOTEND}
    }
    VIN {
        {xmkp pfet_01v8 2 0.35 1 {KICK VIN} FIRED}
        {xmod pfet_01v8 1 0.35 1 {VIN SHOTB} SHOT}
        {xmog pfet_01v8 0.42 0.35 1 {SHOTF VIN} FIREDB}
        {xmof pfet_01v8 0.42 0.35 1 {SHOT SHOTF} SHOTB}
        {xmoi1 pfet_01v8 0.42 0.35 1 {SHOTEND VIN} SHOTB}
        {xmbp1 pfet_01v8 0.84 0.35 1 {VIN BSM} FIREDB}
        {xmbp2 pfet_01v8 0.84 0.35 1 {BSM BOOST} SHOTEND}
    }
} [rows_of VIN $chain 5] {
    mim {
        {xcs 32 32 SHOT KICK}
    }
}]]

# CHAIN
set y [section $y {
    VSS {
        {xmc1n nfet_01v8 0.42 0.5 1 {DRVB VSS} FIRED}
        {xmc2n nfet_01v8 0.42 0.5 1 {VSS DRV} DRVB}
        {xmc3n nfet_01v8 0.42 0.5 1 {FIREB VSS} DRV}
        {xmc4n nfet_01v8 1 0.5 1 {VSS FIRE} FIREB}
    }
    VIN {
        {xmc1p pfet_01v8 0.42 0.35 1 {DRVB VIN} FIRED}
        {xmc2p pfet_01v8 0.84 0.35 1 {VIN DRV} DRVB}
        {xmc3p pfet_01v8 0.84 0.35 1 {FIREB VIN} DRV}
        {xmc4p pfet_01v8 4 0.35 1 {VIN FIRE} FIREB}
    }
}]

# S and the release comparator's inner nets join left of the rows, near their devices. Run out
# to the right, each carried about 40 fF and the release came 5 us late.
columns {S X1 X2 Y NM NS ND HTAIL VQ FD CS RELB}
ports $schematic_ports $y
check_netlist comparator $schematic
finish comparator

quit -noprompt
