# Run from the project root: magic -dnull -noconsole -rcfile $MAGICRC layout/vitsar_sampler.tcl
# Each side has two rows, the bootstrapped switch on top (its plate stubs leave
# through the top edge) and the bottom-plate switch below it. A row holds its
# devices in guard rings, with source and drain nets on Metal3 tracks above it,
# gate nets on Metal3 tracks below it and the MIM capacitors over it. The P side
# sits left of the P/N axis (x = 0); the N side is its mirror image.

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
source layout/sampler_cells.tcl

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# 0.2 um via region: a 0.19 um cut with 5 nm of metal around it
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# wires are kept at least 0.8 um long for the minimum metal area
proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    set extra [expr {max(0.15, 0.4 - abs($y2 - $y1) / 2.0)}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $extra}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $extra}]
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    set extra [expr {max(0.15, 0.4 - abs($x2 - $x1) / 2.0)}]
    rect $layer [expr {min($x1, $x2) - $extra}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $extra}] [expr {$y + $half}]
}

proc tap_strip {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc tap_ring {kind x1 y1 x2 y2} {
    set t 0.36
    tap_strip $kind $x1 $y1 $x2 [expr {$y1 + $t}]
    tap_strip $kind $x1 [expr {$y2 - $t}] $x2 $y2
    tap_strip $kind $x1 $y1 [expr {$x1 + $t}] $y2
    tap_strip $kind [expr {$x2 - $t}] $y1 $x2 $y2
}

# DEVICE PLACEMENT
# Places a generated device with its lower left corner at (x, y) and returns
# its width, height and the offsets of D, S and G from that corner.
array set pin_cache {}
proc place_device {cell name type w l x y} {
    global pin_cache
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    # the kit's default gate contact sits 0.18 um from the drain and source vias
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 topc 0 doports 1 \
        gate_to_polycont 0.40
    set child [instance list celldef $name]
    if {![info exists pin_cache($child)]} {
        load $child
        select top cell
        lassign [box values] bx1 by1 bx2 by2
        set pins [list [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
        foreach pin {D S G} {
            findlabel $pin
            lassign [box values] px py
            lappend pins [expr {$px - $bx1}] [expr {$py - $by1}]
        }
        # device labels would merge unrelated nets once the layout is flattened
        select top cell
        erase labels
        set pin_cache($child) $pins
        load $cell
    }
    return $pin_cache($child)
}

proc place_cap {name w l x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $l wmin 1.14 lmin 1.14 doports 0
    # the kit draws no TopVia1 on a plate under 2 um, so one 1.14 um contact is added
    if {$w < 2.0 || $l < 2.0} {
        set center_x [expr {$x + $w / 2.0 + 0.6}]
        set center_y [expr {$y + $l / 2.0 + 0.6}]
        rect mimcc [expr {$center_x - 0.57}] [expr {$center_y - 0.57}] \
            [expr {$center_x + 0.57}] [expr {$center_y + 0.57}]
    }
}

# SIDE CELL
# devices: {group name type w l drain gate source body}; a group shares one ring
# caps: {name w l top bottom}
# edge_nets reach the axis on their tracks
proc draw_side {cell devices caps edge_nets} {
    global tracks stubs cell_size
    load $cell
    set tracks($cell) {}
    set pitch 0.44
    set gap 0.3
    set margin 0.5
    set ring 0.36

    # nets of the two channels
    set top_nets {}
    set bottom_nets {}
    set groups {}
    foreach device $devices {
        lassign $device group name type w l drain gate source body
        foreach net [list $drain $source $body] {
            if {$net ni $top_nets && ![string match PL* $net]} {lappend top_nets $net}
        }
        if {$gate ni $bottom_nets} {lappend bottom_nets $gate}
        if {$group ni $groups} {
            lappend groups $group
            set group_type($group) $type
            set group_body($group) $body
        }
    }
    foreach cap $caps {
        foreach net [lrange $cap 3 4] {
            if {$net ni $top_nets} {lappend top_nets $net}
        }
    }
    set links {}
    foreach net $bottom_nets {
        if {$net in $top_nets} {lappend links $net}
    }

    # row height
    set row_height 0
    foreach device $devices {
        lassign $device group name type w l
        set dims($name) [place_device $cell probe_$name $type $w $l -100 -100]
        set row_height [expr {max($row_height, [lindex $dims($name) 1])}]
        select cell probe_$name
        delete
    }
    set ring_bottom [expr {-$margin - $ring}]
    set ring_top [expr {$row_height + $margin + $ring}]
    set top_y0 [expr {$ring_top + 0.45}]
    set bottom_y0 [expr {$ring_bottom - 0.45}]
    # Links between the channels go into the gap between rings nearest to the
    # pins of their net, to keep the tracks short. A first pass without links
    # finds the pins.
    foreach pass {estimate draw} {
        set x 0.8
        set gap_index 0
        set gap_x {}
        set last_type ""
        foreach group $groups {
            set type $group_type($group)
            if {$pass eq "draw"} {
                foreach net $links {
                    if {$link_gap($net) == $gap_index} {
                        set link_x($net) [expr {$x - 0.35}]
                        set x [expr {$x + 0.5}]
                    }
                }
            }
            lappend gap_x $x
            incr gap_index
            # wells of different nets stay 0.62 um apart
            if {$last_type eq "pmos" && $type eq "pmos"} {set x [expr {$x + 0.4}]}
            set last_type $type
            set ring_x1($group) $x
            if {$type eq "pmos"} {set inner 0.4; set step 0.1} else {set inner $margin; set step $gap}
            set x [expr {$x + $ring + $inner}]
            foreach device $devices {
                lassign $device dgroup name
                if {$dgroup ne $group} continue
                set device_x($name) $x
                set x [expr {$x + [lindex $dims($name) 0] + $step}]
            }
            set x [expr {$x - $step + $inner + $ring}]
            set ring_x2($group) $x
            set x [expr {$x + 0.9}]
        }
        if {$pass eq "draw"} {
            foreach net $links {
                if {$link_gap($net) == $gap_index} {
                    set link_x($net) [expr {$x - 0.35}]
                    set x [expr {$x + 0.5}]
                }
            }
        }
        lappend gap_x $x
        set row_end [expr {$x - 0.9}]
        if {$pass eq "estimate"} {
            foreach net $links {
                set sum 0.0
                set count 0
                foreach device $devices {
                    lassign $device group name type w l drain gate source body
                    if {$net in [list $drain $gate $source]} {
                        set sum [expr {$sum + $device_x($name)}]
                        incr count
                    }
                }
                set center [expr {$sum / $count}]
                set best 0
                for {set i 0} {$i < [llength $gap_x]} {incr i} {
                    if {abs([lindex $gap_x $i] - $center) < abs([lindex $gap_x $best] - $center)} {
                        set best $i
                    }
                }
                set link_gap($net) $best
            }
        }
    }

    # device groups in their rings
    foreach group $groups {
        set type $group_type($group)
        set body $group_body($group)
        foreach device $devices {
            lassign $device dgroup name dtype w l drain gate source dbody
            if {$dgroup ne $group} continue
            set x $device_x($name)
            set dims($name) [place_device $cell $name $type $w $l $x 0]
            lassign $dims($name) width height dx dy sx sy gx gy
            lappend points(top,$drain) [expr {$x + $dx}] $dy
            lappend points(top,$source) [expr {$x + $sx}] $sy
            lappend points(bottom,$gate) [expr {$x + $gx}] $gy
            # Metal1 under the pins, for the minimum metal area
            foreach px [list [expr {$x + $dx}] [expr {$x + $sx}]] py [list $dy $sy] {
                rect metal1 [expr {$px - 0.1}] [expr {$py - 0.1}] \
                    [expr {$px + 0.1}] [expr {$py + 0.4}]
            }
            rect metal1 [expr {$x + $gx - 0.215}] [expr {$gy - 0.2}] \
                [expr {$x + $gx + 0.215}] [expr {$gy + 0.1}]
        }
        set x1 $ring_x1($group)
        set x2 $ring_x2($group)
        if {$type eq "pmos"} {
            rect nwell [expr {$x1 - 0.3}] [expr {$ring_bottom - 0.3}] \
                [expr {$x2 + 0.3}] [expr {$ring_top + 0.3}]
            tap_ring n $x1 $ring_bottom $x2 $ring_top
        } else {
            tap_ring p $x1 $ring_bottom $x2 $ring_top
        }
        set tie_x [expr {$x1 + $ring / 2.0}]
        set tie_y [expr {$ring_top - $ring / 2.0}]
        via via1 $tie_x $tie_y
        lappend points(top,$body) $tie_x $tie_y
    }

    # capacitor columns along the outer end
    set cap_x 0.4
    set plate_max 0
    foreach cap $caps {
        lassign $cap name w l top bottom
        set plate_max [expr {max($plate_max, $l + 1.2)}]
        set plate_x($name) [expr {$cap_x + 1.0}]
        set island_x($name) [expr {$plate_x($name) + $w + 1.2 + 0.65 + 0.31}]
        lappend reach(top,$bottom) [expr {$cap_x + 0.4}]
        lappend reach(top,$top) $island_x($name)
        set cap_x [expr {$island_x($name) + 0.96}]
    }
    # the axis straps and the mirrored TopMetal1 straps need room beside the axis
    set width [expr {max($row_end + 0.5, $cap_x + 1.6)}]

    # Tracks are shared by nets whose spans are 1.2 um apart or more, filled
    # from the row outwards in the order of their left ends.
    foreach side {top bottom} {
        if {$side eq "top"} {set nets $top_nets} else {set nets $bottom_nets}
        set spans {}
        foreach net $nets {
            set xs {}
            if {[info exists points($side,$net)]} {
                foreach {px py} $points($side,$net) {lappend xs $px}
            }
            if {[info exists reach($side,$net)]} {set xs [concat $xs $reach($side,$net)]}
            if {$net in $links} {lappend xs $link_x($net)}
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            if {$net in $edge_nets} {set x2 [expr {$width - 0.15}]}
            set span($side,$net) [list $x1 $x2]
            lappend spans [list $net $x1 $x2]
        }
        set ends {}
        foreach item [lsort -real -index 1 $spans] {
            lassign $item net x1 x2
            set index 0
            while {$index < [llength $ends] && [lindex $ends $index] + 1.2 > $x1} {incr index}
            if {$index == [llength $ends]} {lappend ends $x2} else {lset ends $index $x2}
            if {$side eq "top"} {
                set track_y(top,$net) [expr {$ring_top + 0.45 + $index * $pitch}]
            } else {
                set track_y(bottom,$net) [expr {$ring_bottom - 0.45 - $index * $pitch}]
            }
        }
        set track_count($side) [llength $ends]
    }
    set top_last [expr {$ring_top + 0.45 + ($track_count(top) - 1) * $pitch}]
    set bottom_last [expr {$ring_bottom - 0.45 - ($track_count(bottom) - 1) * $pitch}]

    # capacitors over the row, their tops level with the upper tracks
    set cap_y [expr {max($bottom_last, $top_last - $plate_max)}]
    set cap_top $cap_y
    foreach cap $caps {
        lassign $cap name w l top bottom
        set plate_w [expr {$w + 1.2}]
        set plate_h [expr {$l + 1.2}]
        set plate_y [expr {$cap_y + $plate_max - $plate_h}]
        place_cap $name $w $l $plate_x($name) $plate_y
        set center_y [expr {$plate_y + $plate_h / 2.0}]
        set cap_top [expr {max($cap_top, $plate_y + $plate_h)}]
        # bottom plate: Metal5 tab, Via4 kept 0.81 um off the MIM
        set tab_x [expr {$plate_x($name) - 1.0}]
        rect metal5 $tab_x $plate_y $plate_x($name) [expr {$plate_y + 0.6}]
        set via_x [expr {$tab_x + 0.4}]
        set via_y [expr {$plate_y + 0.3}]
        via via4 $via_x $via_y
        lappend points(top,$bottom) $via_x $via_y metal4
        # top plate: TopMetal1 strap to a Metal5 island beside the plate
        set island $island_x($name)
        set strap_x1 [expr {$plate_x($name) + 0.6 + $w / 2.0 - 0.82}]
        set strap_h [expr {max(1.64, $l - 0.4)}]
        rect metal6 $strap_x1 [expr {$center_y - $strap_h / 2.0}] \
            [expr {$island + 0.63}] [expr {$center_y + $strap_h / 2.0}]
        rect metal5 [expr {$island - 0.31}] [expr {$center_y - 0.31}] \
            [expr {$island + 0.31}] [expr {$center_y + 0.31}]
        rect via5 [expr {$island - 0.31}] [expr {$center_y - 0.31}] \
            [expr {$island + 0.31}] [expr {$center_y + 0.31}]
        via via4 $island $center_y
        lappend points(top,$top) $island $center_y metal4
    }
    set height_top [expr {max($top_last + 0.4, $cap_top + 0.3)}]

    # stubs and tracks
    foreach side {top bottom} {
        if {$side eq "top"} {set nets $top_nets} else {set nets $bottom_nets}
        foreach net $nets {
            set y $track_y($side,$net)
            set xs {}
            if {[info exists points($side,$net)]} {
                set list $points($side,$net)
                set i 0
                while {$i < [llength $list]} {
                    set px [lindex $list $i]
                    set py [lindex $list [expr {$i + 1}]]
                    if {[lindex $list [expr {$i + 2}]] eq "metal4"} {
                        vwire metal4 $px $py $y
                        via via3 $px $y
                        incr i 3
                    } else {
                        vwire metal2 $px $py $y
                        via via2 $px $y
                        incr i 2
                    }
                    lappend xs $px
                }
            }
            if {$net in $links} {
                lappend xs $link_x($net)
                via via2 $link_x($net) $y
                if {$side eq "top"} {
                    vwire metal2 $link_x($net) $track_y(bottom,$net) $y
                }
            }
            lassign $span($side,$net) x1 x2
            hwire metal3 $y $x1 $x2
            dict set tracks($cell) $side,$net [list $y $x1 $x2]
        }
    }

    # plate stubs leave through the top edge
    foreach device $devices {
        lassign $device group name type w l drain gate source body
        if {[string match PL* $source]} {
            foreach {px py} $points(top,$source) {
                rect metal2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] $height_top
                set stubs($source) [list $px $height_top]
            }
        }
    }

    set cell_size($cell) [list $width $bottom_last $height_top]
}

foreach {cell devices caps edge_nets} $rows {
    draw_side $cell [set $devices] [set $caps] $edge_nets
}

# TOP CELL
# rows stacked downwards, 1.2 um apart
load vitsar_sampler
set y 0
set last_bottom ""
foreach {cell devices caps edge_nets} $rows {
    lassign $cell_size($cell) width bottom top
    if {$last_bottom ne ""} {set y [expr {$last_bottom - 1.3 - $top}]}
    set row_y($cell) $y
    set row_width($cell) $width
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum [expr {-$width}]] [format %.3fum $y]
    getcell $cell h child 0 0 parent [format %.3fum $width] [format %.3fum $y]
    set last_bottom [expr {$y + $bottom - 0.1}]
}

# x on a row to x on the top cell
proc top_x {cell side x} {
    global row_width
    if {$side eq "P"} {return [expr {$x - $row_width($cell)}]} else {return [expr {$row_width($cell) - $x}]}
}

# the track of a net, in the first row that holds it: cell y x1 x2
proc find_track {channel net} {
    global rows tracks row_y
    foreach {cell devices caps edge_nets} $rows {
        if {[dict exists $tracks($cell) $channel,$net]} {
            lassign [dict get $tracks($cell) $channel,$net] y x1 x2
            return [list $cell [expr {$y + $row_y($cell)}] $x1 $x2]
        }
    }
    error "no track for $net"
}

# Nets of both rows are joined by Metal4 straps beside the axis, on their upper
# tracks where they have one.
set offset 0.8
foreach net {VDD VSS enable} {
    set ys {}
    foreach {cell devices caps edge_nets} $rows {
        foreach channel {top bottom} {
            if {[dict exists $tracks($cell) $channel,$net]} {
                lappend ys [expr {[lindex [dict get $tracks($cell) $channel,$net] 0] + $row_y($cell)}]
                break
            }
        }
    }
    foreach x [list [expr {-$offset}] $offset] {
        vwire metal4 $x [lindex $ys 0] [lindex $ys 1]
        foreach y $ys {via via3 $x $y}
    }
    set offset [expr {$offset + 0.6}]
}

proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

proc track_label {name side channel net} {
    lassign [find_track $channel $net] cell y x1 x2
    port_label $name metal3 [top_x $cell $side [expr {($x1 + $x2) / 2.0}]] $y
}

# PORTS
foreach side {P N} {
    foreach {pin net channel} $side_ports {
        track_label [string map [list @ $side] $pin] $side $channel $net
    }
    foreach bit {9 8 7 6 5 4 3 2 1 0 D} {
        lassign $stubs(PL$bit) x y
        port_label P$side$bit metal2 [top_x vitsar_sampler_boot $side $x] [expr {$y - 0.1}]
    }
}
foreach {pin channel} $shared_ports {
    track_label $pin P $channel $pin
}

# WRITE
select top cell
file mkdir $out_dir
gds write $out_dir/vitsar_sampler.gds
quit -noprompt
