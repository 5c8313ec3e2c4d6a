# ota_input: input pair, trim ladder with its mirror, and the steering switches

# sizes of spice/ota_input.spice (um)
set pair_w 10.0
set pair_l 2.0
set pair_pattern {D A B B A A B B A D}
set ladder_w 1.0
set ladder_l 10.0
set ladder_bits 6
set series_elements 2
set leg_elements 4
set mirror_w 2.0
set mirror_l 8.0
set ref_units 10
set sink_units 3
set gatesink_units 1
set switch_w 0.6
set switch_l 0.5
set gate_w 2.0
set gate_l 10.0

set out build/layout
file mkdir $out
load ota_input -force
units microns

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# One cut with end enclosure along the line it sits on
proc via {layer x y {along x}} {
    if {$along eq "x"} {
        rect $layer [expr {$x - 0.195}] [expr {$y - 0.105}] [expr {$x + 0.195}] [expr {$y + 0.105}]
    } else {
        rect $layer [expr {$x - 0.105}] [expr {$y - 0.195}] [expr {$x + 0.105}] [expr {$y + 0.195}]
    }
}

# Vias from metal "from" up to metal "to", with a pad of the minimum area on each metal between
proc stack {x y from to {along x}} {
    set layers {via1 via2 via3 via4}
    set metals {metal1 metal2 metal3 metal4 metal5}
    for {set k $from} {$k < $to} {incr k} {
        via [lindex $layers [expr {$k - 1}]] $x $y $along
        if {$k > $from} {
            rect [lindex $metals [expr {$k - 1}]] [expr {$x - 0.36}] [expr {$y - 0.105}] [expr {$x + 0.36}] [expr {$y + 0.105}]
        }
    }
}

proc label_port {net layer x1 y1 x2 y2} {
    global port_count
    box $x1 $y1 $x2 $y2
    label $net FreeSans 0.2 0 0 0 c $layer
    port make [incr port_count]
}
set port_count 0

# Substrate tie: pSD diffusion with a contact band, strapped on Metal1
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc ring {x1 y1 x2 y2 {band 0.64}} {
    tie $x1 $y1 [expr {$x1 + $band}] $y2
    tie [expr {$x2 - $band}] $y1 $x2 $y2
    tie $x1 $y1 $x2 [expr {$y1 + $band}]
    tie $x1 [expr {$y2 - $band}] $x2 $y2
}

# Devices come from Magic's generator, one cell for each size, and are placed by their
# origin. With a gate contact on one side only, the diffusion sits 0.095 um off the origin.
array set generated {}
proc device {model w l side} {
    global generated
    set key "$model $w $l $side"
    if {![info exists generated($key)]} {
        set scratch "scratch_[array size generated]"
        load $scratch -force
        box 0 0 0 0
        set top [expr {$side eq "top" ? 1 : 0}]
        magic::gencell sg13g2::$model $scratch w $w l $l nf 1 topc $top botc [expr {1 - $top}] viagate 0
        set generated($key) [lindex [cellname list children $scratch] 0]
        load ota_input
    }
    return $generated($key)
}

proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

# terminals relative to the origin: left strap, right strap, gate contact
proc terminals {w l side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set strap [expr {$l / 2 + 0.19}]
    set centre [expr {-0.095 * $sign}]
    return [list [expr {-$strap}] $centre $strap $centre 0 [expr {$sign * ($w / 2 + 0.125)}]]
}

# A column of devices: each entry is {model w l left_net right_net gate_net}. Neighbours with
# the same net on the same side are joined by a Metal3 strap. A net with a track on that side
# reaches it by a Metal2 stub (tracks are {x layer}), and vss reaches the tie ring. Each run of
# one tracked gate net shares a Metal3 line, tied to its track by Metal4 at its first device,
# and any other gate is a port on a Metal2 pad just above its contact.
proc column {name x0 y0 pitch entries left_tracks right_tracks ring_left ring_right {lift 0.0}} {
    global terminal
    set count [llength $entries]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $entries $i] model w l left right gate
        set y [expr {$y0 + $i * $pitch}]
        place [device $model $w $l top] $x0 $y
        lassign [terminals $w $l top] lx ly rx ry gx gy
        set terminal($name,$i) [list [expr {$x0 + $lx}] [expr {$y + $ly}] $left \
            [expr {$x0 + $rx}] [expr {$y + $ry}] $right [expr {$x0 + $gx}] [expr {$y + $gy}] $gate]
        if {$left eq "vss" && $right eq "vss" && $gate eq "vss"} {
            # dummy: gate strip tied to both straps on Metal1
            rect metal1 [expr {$x0 + $lx - 0.15}] [expr {$y + $gy - 0.08}] [expr {$x0 + $rx + 0.15}] [expr {$y + $gy + 0.08}]
            rect metal1 [expr {$x0 + $lx - 0.15}] [expr {$y + $ly}] [expr {$x0 + $lx + 0.15}] [expr {$y + $gy + 0.08}]
            rect metal1 [expr {$x0 + $rx - 0.15}] [expr {$y + $ry}] [expr {$x0 + $rx + 0.15}] [expr {$y + $gy + 0.08}]
        }
    }

    for {set i 0} {$i < $count} {incr i} {
        lassign $terminal($name,$i) lx ly left rx ry right gx gy gate
        foreach {x y net side} [list $lx $ly $left left $rx $ry $right right] {
            set next [expr {$i + 1}]
            if {$next < $count} {
                set other [lindex $terminal($name,$next) [expr {$side eq "left" ? 2 : 5}]]
                if {$other eq $net} {
                    set y_next [lindex $terminal($name,$next) [expr {$side eq "left" ? 1 : 4}]]
                    via via2 $x $y y
                    via via2 $x $y_next y
                    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y_next
                }
            }
            set tracks [expr {$side eq "left" ? $left_tracks : $right_tracks}]
            if {$net eq "vss" && ![dict exists $tracks vss]} {
                set edge [expr {$side eq "left" ? $ring_left : $ring_right}]
                rect metal2 $x [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
                via via1 $edge $y
            } elseif {[dict exists $tracks $net]} {
                lassign [dict get $tracks $net] tx layer
                rect metal2 $x [expr {$y - 0.15}] $tx [expr {$y + 0.15}]
                stack $tx $y 2 [expr {$layer eq "metal4" ? 4 : 3}]
            }
        }
    }

    set start 0
    for {set i 1} {$i <= $count} {incr i} {
        lassign $terminal($name,$start) lx ly left rx ry right gx first gate
        if {$i < $count && [lindex $terminal($name,$i) 8] eq $gate} {continue}
        set dummy [expr {$left eq "vss" && $right eq "vss" && $gate eq "vss"}]
        set gate_track ""
        foreach tracks [list $left_tracks $right_tracks] {
            if {[dict exists $tracks $gate]} {set gate_track [lindex [dict get $tracks $gate] 0]}
        }
        if {!$dummy && $gate_track ne ""} {
            set contact [expr {$first + $lift}]
            for {set k $start} {$k < $i} {incr k} {
                set y [lindex $terminal($name,$k) 7]
                if {$lift > 0} {
                    rect metal1 [expr {$gx - 0.12}] $y [expr {$gx + 0.12}] [expr {$y + $lift + 0.1}]
                }
                stack $gx [expr {$y + $lift}] 1 3
            }
            set last [expr {[lindex $terminal($name,[expr {$i - 1}]) 7] + $lift}]
            rect metal3 [expr {$gx - 0.15}] $contact [expr {$gx + 0.15}] $last
            rect metal3 [expr {$gx - 0.36}] [expr {$contact - 0.105}] [expr {$gx + 0.36}] [expr {$contact + 0.105}]
            via via3 $gx $contact
            via via3 $gate_track $contact
            rect metal4 $gx [expr {$contact - 0.15}] $gate_track [expr {$contact + 0.15}]
        } elseif {!$dummy} {
            for {set k $start} {$k < $i} {incr k} {
                set y [lindex $terminal($name,$k) 7]
                rect metal1 [expr {$gx - 0.12}] $y [expr {$gx + 0.12}] [expr {$y + 0.5}]
                via via1 $gx [expr {$y + 0.4}]
                rect metal2 [expr {$gx - 0.35}] [expr {$y + 0.295}] [expr {$gx + 0.35}] [expr {$y + 0.505}]
                label_port $gate metal2 [expr {$gx - 0.3}] [expr {$y + 0.3}] [expr {$gx + 0.3}] [expr {$y + 0.5}]
            }
        }
        set start $i
    }
}

# Ladder and mirror netlist
# A chain of devices from one node to another alternates its straps, so every inner node
# joins two neighbours on one side.
proc chain {model w l nodes} {
    set entries {}
    for {set i 0} {$i < [llength $nodes] - 1} {incr i} {
        set a [lindex $nodes $i]
        set b [lindex $nodes [expr {$i + 1}]]
        if {$i % 2 == 0} {
            lappend entries [list $model $w $l $a $b vg]
        } else {
            lappend entries [list $model $w $l $b $a vg]
        }
    }
    return $entries
}

proc inner {prefix count} {
    set nodes {}
    for {set k 1} {$k < $count} {incr k} {lappend nodes "${prefix}_$k"}
    return $nodes
}

set nmos sg13_hv_nmos
set pmos sg13_hv_pmos
set dummy [list $nmos $ladder_w $ladder_l vss vss vss]
set ladder [list $dummy]
set top_node [expr {$ladder_bits + 1}]
for {set k 1} {$k < $top_node} {incr k} {
    set nodes [concat n$k [inner s$k $series_elements] n[expr {$k + 1}]]
    set ladder [concat $ladder [chain $nmos $ladder_w $ladder_l $nodes]]
}
set legs {}
for {set bit [expr {$ladder_bits - 1}]} {$bit >= 0} {incr bit -1} {
    lappend legs l$bit n[expr {$ladder_bits - $bit}]
}
lappend legs lhalf n$top_node lend n$top_node
foreach {leg node} $legs {
    set nodes [concat $node [inner $leg $leg_elements] $leg]
    set ladder [concat $ladder [chain $nmos $ladder_w $ladder_l $nodes]]
}
lappend ladder $dummy

set mirror_dummy [list $nmos $mirror_w $mirror_l vss vss vss]
set unit [list $nmos $mirror_w $mirror_l]
set mirror [list $mirror_dummy]
set half_ref [expr {$ref_units / 2}]
for {set k 0} {$k < $half_ref} {incr k} {lappend mirror [concat $unit iflat vss iflat]}
for {set k 0} {$k < $sink_units} {incr k} {lappend mirror [concat $unit n1 vss iflat]}
for {set k 0} {$k < $gatesink_units} {incr k} {lappend mirror [concat $unit vg vss iflat]}
for {set k $half_ref} {$k < $ref_units} {incr k} {lappend mirror [concat $unit iflat vss iflat]}
lappend mirror $mirror_dummy

# switches: a y switch conducts while its bit is high
set switches {}
for {set bit [expr {$ladder_bits - 1}]} {$bit >= 0} {incr bit -1} {
    lappend switches [list $pmos $switch_w $switch_l y l$bit db_$bit]
    lappend switches [list $pmos $switch_w $switch_l m l$bit d_$bit]
}
lappend switches [list $pmos $switch_w $switch_l y lhalf half]
lappend switches [list $pmos $switch_w $switch_l m lhalf halfb]
lappend switches [list $pmos $switch_w $switch_l m lend vss]

# Floorplan
# Metal3 tracks run between the switch column (left) and the ladder column (right).
set track_nets {vss vg iflat}
for {set k 1} {$k <= $top_node} {incr k} {lappend track_nets n$k}
foreach {leg node} $legs {lappend track_nets $leg}
set track_pitch 0.9
set ladder_pitch 2.0
set mirror_pitch 3.0
set switch_pitch 2.0
set band 0.64

set ring_inner [expr {$ladder_l / 2 + 0.61 + 0.6}]
set ring_outer [expr {$ring_inner + $band}]
set ring_middle [expr {$ring_inner + $band / 2}]
set track_start [expr {-$ring_outer - 0.5}]
set tracks {}
set index 0
foreach net $track_nets {
    dict set tracks $net [list [expr {$track_start - $index * $track_pitch}] metal3]
    incr index
}
set track_end [expr {$track_start - ($index - 1) * $track_pitch}]

set mirror_y0 0.0
set mirror_top [expr {$mirror_y0 + ([llength $mirror] - 1) * $mirror_pitch}]
set ladder_y0 [expr {$mirror_top + 2.5}]
set ladder_top [expr {$ladder_y0 + ([llength $ladder] - 1) * $ladder_pitch}]
set column_bottom [expr {$mirror_y0 - 2.0}]
set column_top [expr {$ladder_top + 1.6}]

# ladder and mirror inside one tie ring
column mirror 0 $mirror_y0 $mirror_pitch $mirror $tracks {} [expr {-$ring_middle}] $ring_middle
column ladder 0 $ladder_y0 $ladder_pitch $ladder $tracks {} [expr {-$ring_middle}] $ring_middle
set ring_bottom [expr {$column_bottom - $band}]
set ring_top [expr {$column_top + $band}]
ring [expr {-$ring_outer}] $ring_bottom $ring_outer $ring_top

set vss_x [lindex [dict get $tracks vss] 0]
set tap_y [expr {$ring_bottom + $band / 2}]
rect metal2 [expr {-$ring_middle}] [expr {$tap_y - 0.15}] $vss_x [expr {$tap_y + 0.15}]
via via1 [expr {-$ring_middle}] $tap_y
via via2 $vss_x $tap_y

# switch column and the vg source device in one NWell, with an ntap strip on its left
set gate_half [expr {$gate_l / 2 + 0.96}]
set switch_x [expr {$track_end - 1.0 - $gate_half}]
set well_left [expr {$switch_x - $gate_half - 1.6}]
set well_right [expr {$switch_x + $gate_half + 0.3}]
set left_tracks [dict create \
    vdda [list [expr {$well_left - 0.8}] metal3] \
    y [list [expr {$well_left - 1.7}] metal4] \
    m [list [expr {$well_left - 2.6}] metal4]]
set switch_y0 $ladder_y0
column switches $switch_x $switch_y0 $switch_pitch $switches $left_tracks $tracks 0 0 0.4
set gate_y [expr {$switch_y0 + [llength $switches] * $switch_pitch + 1.0}]
column xgate $switch_x $gate_y 1.0 [list [list $pmos $gate_w $gate_l vdda vg vg]] $left_tracks $tracks 0 0

set well_bottom [expr {$switch_y0 - 1.5}]
set well_top [expr {$gate_y + 2.0}]
rect nwell $well_left $well_bottom $well_right $well_top
set strap_left [expr {$well_left + 0.5}]
rect nsd $strap_left [expr {$well_bottom + 0.5}] [expr {$strap_left + $band}] [expr {$well_top - 0.5}]
rect nsc [expr {$strap_left + 0.07}] [expr {$well_bottom + 0.57}] [expr {$strap_left + $band - 0.07}] [expr {$well_top - 0.57}]
set vdda_x [lindex [dict get $left_tracks vdda] 0]
set tap_y [expr {$well_bottom + 0.7}]
rect metal2 [expr {$strap_left + $band / 2}] [expr {$tap_y - 0.15}] $vdda_x [expr {$tap_y + 0.15}]
via via1 [expr {$strap_left + $band / 2}] $tap_y
via via2 $vdda_x $tap_y

# input pair above, with its own tie ring
set pair_pitch 3.2
set pair_count [llength $pair_pattern]
set pair_x0 [expr {$well_left - 1.0}]
set gate_bus_offset 6.0
set pair_y [expr {max($well_top, $ring_top) + $gate_bus_offset + 3.0}]
set bus_y [dict create y 3.0 m 1.0 tail -1.0 vss -3.0]
set pair_gates {}
for {set i 0} {$i < $pair_count} {incr i} {
    set kind [lindex $pair_pattern $i]
    set side [expr {$kind eq "B" ? "bottom" : "top"}]
    set x [expr {$pair_x0 + $i * $pair_pitch}]
    place [device $nmos $pair_w $pair_l $side] $x $pair_y
    lassign [terminals $pair_w $pair_l $side] lx ly rx ry gx gy
    switch $kind {
        A {set nets {y tail}}
        B {set nets {m tail}}
        D {set nets {vss vss}}
    }
    foreach strap [list $lx $rx] net $nets {
        via via2 [expr {$x + $strap}] [expr {$pair_y + [dict get $bus_y $net]}] y
    }
    if {$kind eq "D"} {
        rect metal1 [expr {$x + $lx - 0.15}] [expr {$pair_y + $gy - 0.08}] [expr {$x + $rx + 0.15}] [expr {$pair_y + $gy + 0.08}]
        rect metal1 [expr {$x + $lx - 0.15}] [expr {$pair_y + $ly}] [expr {$x + $lx + 0.15}] [expr {$pair_y + $gy + 0.08}]
        rect metal1 [expr {$x + $rx - 0.15}] [expr {$pair_y + $ly}] [expr {$x + $rx + 0.15}] [expr {$pair_y + $gy + 0.08}]
    } else {
        set sign [expr {$kind eq "A" ? 1 : -1}]
        rect metal1 [expr {$x - 0.12}] [expr {$pair_y + $gy}] [expr {$x + 0.12}] [expr {$pair_y + $sign * ($gate_bus_offset + 0.1)}]
        lappend pair_gates $kind $x
    }
}
set pair_left [expr {$pair_x0 - $pair_pitch / 2}]
set pair_right [expr {$pair_x0 + ($pair_count - 0.5) * $pair_pitch}]
foreach {kind net sign} {A inp 1 B inn -1} {
    set xs {}
    foreach {k x} $pair_gates {if {$k eq $kind} {lappend xs $x}}
    set y [expr {$pair_y + $sign * $gate_bus_offset}]
    rect metal1 [expr {[lindex $xs 0] - 0.12}] [expr {$y - 0.1}] [expr {[lindex $xs end] + 0.12}] [expr {$y + 0.1}]
    label_port $net metal1 [expr {[lindex $xs 0] - 0.12}] [expr {$y - 0.1}] [expr {[lindex $xs 0] + 0.12}] [expr {$y + 0.1}]
}

set pair_ring_left [expr {$pair_left - 1.0}]
set pair_ring_right [expr {$pair_right + 1.0}]
set pair_ring_bottom [expr {$pair_y - $gate_bus_offset - 0.8 - $band}]
set pair_ring_top [expr {$pair_y + $gate_bus_offset + 0.8 + $band}]
ring $pair_ring_left $pair_ring_bottom $pair_ring_right $pair_ring_top

# pair buses: y and m run on to their Metal4 tracks, vss ends on the ring
foreach net {y m tail vss} {
    set y [expr {$pair_y + [dict get $bus_y $net]}]
    set x1 [expr {$net eq "y" || $net eq "m" ? [lindex [dict get $left_tracks $net] 0] - 0.3 : $pair_left}]
    set x2 [expr {$net eq "vss" ? $pair_ring_right - $band / 2 : $pair_right}]
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}
foreach net {y m} {
    set x [lindex [dict get $left_tracks $net] 0]
    via via3 $x [expr {$pair_y + [dict get $bus_y $net]}]
    rect metal4 [expr {$x - 0.25}] $switch_y0 [expr {$x + 0.25}] [expr {$pair_y + [dict get $bus_y $net] + 0.3}]
    label_port $net metal4 [expr {$x - 0.25}] $switch_y0 [expr {$x + 0.25}] [expr {$switch_y0 + 0.5}]
}
stack [expr {$pair_ring_right - $band / 2}] [expr {$pair_y + [dict get $bus_y vss]}] 1 3
label_port tail metal3 $pair_left [expr {$pair_y - 1.2}] [expr {$pair_left + 0.5}] [expr {$pair_y - 0.8}]

# The pair ring joins the column ring on Metal1.
set strap_x1 [expr {$ring_outer - $band + 0.07}]
set strap_x2 [expr {$ring_outer - 0.07}]
rect metal1 $strap_x1 [expr {$ring_top - 0.07}] $strap_x2 [expr {$pair_ring_bottom + $band - 0.07}]
rect metal1 [expr {$pair_ring_right - 0.07}] [expr {$pair_ring_bottom + 0.07}] $strap_x2 [expr {$pair_ring_bottom + $band - 0.07}]

# tracks, and the ports that sit on them
foreach net [dict keys $tracks] {
    set x [lindex [dict get $tracks $net] 0]
    rect metal3 [expr {$x - 0.2}] [expr {$column_bottom - $band}] [expr {$x + 0.2}] $column_top
}
set x [lindex [dict get $left_tracks vdda] 0]
rect metal3 [expr {$x - 0.2}] $well_bottom [expr {$x + 0.2}] $well_top
label_port vdda metal3 [expr {$x - 0.2}] $well_bottom [expr {$x + 0.2}] [expr {$well_bottom + 0.5}]
foreach net {vss iflat} {
    set x [lindex [dict get $tracks $net] 0]
    label_port $net metal3 [expr {$x - 0.2}] [expr {$column_bottom - $band}] [expr {$x + 0.2}] [expr {$column_bottom - $band + 0.5}]
}

select top cell
gds write $out/ota_input.gds
quit -noprompt
