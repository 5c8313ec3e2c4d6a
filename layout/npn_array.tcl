# npn_array: 4 Q1 and 32 Q2 npn13G2 units in a 6 x 6 common centroid with a dummy ring

set out build/layout
file mkdir $out

# The kit's own cell: Magic's npn generator gives GDS that the kit's deck refuses.
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load npn_array -force
units microns

# Neighbouring units overlap their substrate rings into one line 0.64 um wide. A narrower
# line cannot hold Magic's contact grid clear of the emitter window (npnG2.e, Cnt.c).
set pitch_x 5.94
set pitch_y 6.35
set ring_inner_x 2.65
set ring_outer_x 3.15
set ring_inner_bottom -2.63
set ring_outer_bottom -3.13
set ring_inner_top 3.08
set ring_outer_top 3.58
set inset 0.07

# rows from the top as in the schematic
set rows {
    {D  D  D  D  D  D  D  D}
    {D  Q2 Q2 Q2 Q2 Q2 Q2 D}
    {D  Q2 Q2 Q2 Q2 Q2 Q2 D}
    {D  Q2 Q2 Q1 Q1 Q2 Q2 D}
    {D  Q2 Q2 Q1 Q1 Q2 Q2 D}
    {D  Q2 Q2 Q2 Q2 Q2 Q2 D}
    {D  Q2 Q2 Q2 Q2 Q2 Q2 D}
    {D  D  D  D  D  D  D  D}
}
set columns 8
set count [llength $rows]

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# One cut, long enough for the end enclosure on both metals
proc via {layer x y} {
    rect $layer [expr {$x - 0.195}] [expr {$y - 0.105}] [expr {$x + 0.195}] [expr {$y + 0.105}]
}

# Terminals of a unit, relative to its origin: collector and base strips on Metal1,
# emitter plate on Metal2.
set collector_y 1.13
set base_y -1.14
set strip_half 0.12

set left [expr {-$ring_outer_x}]
set right [expr {($columns - 1) * $pitch_x + $ring_outer_x}]
set bottom $ring_outer_bottom
set top [expr {($count - 1) * $pitch_y + $ring_outer_top}]

# units
set index(D) 0
set index(Q1) 0
set index(Q2) 0
for {set r 0} {$r < $count} {incr r} {
    set j [expr {$count - 1 - $r}]
    for {set i 0} {$i < $columns} {incr i} {
        set kind [lindex $rows $r $i]
        incr index($kind)
        if {$kind eq "D"} {
            set name [format "xd%02d" $index(D)]
        } else {
            set name "x[string tolower $kind]_$index($kind)"
        }
        set x [expr {$i * $pitch_x}]
        set y [expr {$j * $pitch_y}]
        box $x $y $x $y
        getcell npn13G2 child 0 0 parent $x $y
        identify $name
        set unit($i,$j) $kind

        if {$kind eq "D"} {
            # dummy: base and collector strips run out to the ring, emitter plate on Metal2 too
            set half [expr {$pitch_x / 2}]
            rect metal1 [expr {$x - 2.8}] [expr {$y + $base_y - $strip_half}] [expr {$x + 2.8}] [expr {$y + $base_y + $strip_half}]
            rect metal1 [expr {$x - 2.8}] [expr {$y + $collector_y - $strip_half}] [expr {$x + 2.8}] [expr {$y + $collector_y + $strip_half}]
            rect metal2 [expr {$x - $half}] [expr {$y - 0.6}] [expr {$x + $half}] [expr {$y + 0.6}]
            if {$i > 0} {via via1 [expr {$x - $half}] $y}
            if {$i < $columns - 1} {via via1 [expr {$x + $half}] $y}
        } else {
            # active unit: one stack from each terminal to its Metal3 line
            foreach strip_y [list $collector_y $base_y] {
                rect metal2 [expr {$x - 0.36}] [expr {$y + $strip_y - 0.105}] [expr {$x + 0.36}] [expr {$y + $strip_y + 0.105}]
            }
            via via1 $x [expr {$y + $collector_y}]
            via via2 $x [expr {$y + $collector_y}]
            via via1 $x [expr {$y + $base_y}]
            via via2 $x [expr {$y + $base_y}]
            via via2 $x $y
        }
    }
}

# Substrate ties: the ring lines between units, contacted and strapped on Metal1, and a
# ring just outside. The outer ring keeps clear of the units' own, because pSD must
# enclose a ring that touches an npn13G2 by 0.2 um and Magic draws only 0.03 um.
proc tie {x1 y1 x2 y2} {
    global inset
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

for {set k 1} {$k < $columns} {incr k} {
    tie [expr {($k - 1) * $pitch_x + $ring_inner_x}] $bottom [expr {$k * $pitch_x - $ring_inner_x}] $top
}
for {set k 1} {$k < $count} {incr k} {
    tie $left [expr {($k - 1) * $pitch_y + $ring_inner_top}] $right [expr {$k * $pitch_y + $ring_inner_bottom}]
}

set gap 0.22
set band 0.64
set outer_left [expr {$left - $gap - $band}]
set outer_right [expr {$right + $gap + $band}]
set outer_bottom [expr {$bottom - $gap - $band}]
set outer_top [expr {$top + $gap + $band}]
tie $outer_left $outer_bottom $outer_right [expr {$outer_bottom + $band}]
tie $outer_left [expr {$outer_top - $band}] $outer_right $outer_top
tie $outer_left $outer_bottom [expr {$outer_left + $band}] $outer_top
tie [expr {$outer_right - $band}] $outer_bottom $outer_right $outer_top

# Metal3 lines of each unit row: collector, emitter and base. A line breaks wherever
# its net changes along the row, so rows 4 and 5 carry three segments each.
for {set j 1} {$j < $count - 1} {incr j} {
    set y [expr {$j * $pitch_y}]
    set start 1
    for {set i 2} {$i <= $columns - 1} {incr i} {
        if {$i == $columns - 1 || $unit($i,$j) ne $unit($start,$j)} {
            set x1 [expr {$start * $pitch_x - 2.6}]
            set x2 [expr {($i - 1) * $pitch_x + 2.6}]
            rect metal3 $x1 [expr {$y + $collector_y - 0.15}] $x2 [expr {$y + $collector_y + 0.15}]
            rect metal3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
            set start $i
        }
    }
    rect metal3 [expr {$pitch_x - 2.6}] [expr {$y + $base_y - 0.15}] [expr {($columns - 2) * $pitch_x + 2.6}] [expr {$y + $base_y + 0.15}]
}

# Metal4 columns up to the top edge, with a via wherever they cross their own net
proc column {net i offset line_y} {
    global pitch_x pitch_y count unit top
    set x [expr {$i * $pitch_x + $offset}]
    rect metal4 [expr {$x - 0.25}] [expr {$pitch_y - 1.5}] [expr {$x + 0.25}] $top
    for {set j 1} {$j < $count - 1} {incr j} {
        if {[lsearch -exact $net $unit($i,$j)] >= 0} {
            via via3 $x [expr {$j * $pitch_y + $line_y}]
        }
    }
    return $x
}

set port_x(c2) [column Q2 1 -1.0 $collector_y]
set port_x(e2) [column Q2 1 1.0 0]
column Q2 6 1.0 $collector_y
column Q2 6 -1.0 0
set port_x(b) [column {Q1 Q2} 2 0 $base_y]
column {Q1 Q2} 5 0 $base_y
set port_x(c1) [column Q1 3 0 $collector_y]
set port_x(e1) [column Q1 4 0 0]

# ports on metal at the top edge
set number 0
foreach net {c1 c2 b e1 e2} {
    set x $port_x($net)
    box [expr {$x - 0.25}] [expr {$top - 0.5}] [expr {$x + 0.25}] $top
    label $net FreeSans 0.3 0 0 0 c metal4
    port make [incr number]
}
box [expr {$outer_left + $inset}] [expr {$outer_bottom + $inset}] [expr {$outer_left + $band - $inset}] [expr {$outer_bottom + $band - $inset}]
label vss FreeSans 0.3 0 0 0 c metal1
port make [incr number]

select top cell
gds write $out/npn_array.gds
quit -noprompt
