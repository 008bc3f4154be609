# core: the matched core as common-centroid arrays, drawn with the kit's generators

file mkdir build/layout
cd build/layout
# start from nothing, since load would read the cells of the last run
file delete {*}[glob -nocomplain *.mag] core.gds

# paint helpers, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc via {kind x y {size 0.32}} {
    set h [expr {$size / 2.0}]
    box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
    sky130::${kind}_draw
}
proc place {cell x y} {
    box position ${x}um ${y}um
    getcell $cell child 0 0
}
proc label_port {name layer x y index} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port $name make $index
}

# unit devices
# Every unit is its own cell instance with its own diffusion, so each has the
# schematic's junction areas and draws its own mismatch. The MIM unit is drawn
# below 0.5 pF, so that with the plate fringe that extraction adds it makes 0.5 pF.
set cap_w 15.28
foreach {cell device params} [list \
    core_nmos_unit nfet_g5v0d10v5 {w 5 l 5 guard 0} \
    core_nmos_short nfet_g5v0d10v5 {w 5 l 1 guard 0} \
    core_pmos_unit pfet_g5v0d10v5 {w 5 l 5 guard 0} \
    core_mim_unit cap_mim_m3_1 [list w $cap_w l $cap_w] \
] {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw \
        [dict merge [sky130::sky130_fd_pr__${device}_defaults] $params]
    if {$cell eq "core_nmos_short"} {
        # The short unit's diffusion ends 0.79 um from its centre, out of reach of
        # the gap lines: bars bring its source and drain out to a 5 um unit's strips.
        rect metal1 -2.76 -0.25 -0.53 0.25
        rect metal1 0.53 -0.25 2.76 0.25
    }
    save $cell
}
load core -silent
box values 0 0 0 0

# array pitch
# Chained units face each other's source and drain strips across a 1.4 um gap.
set px 7.0
set py 6.4
set rows 11
set centre 5

# unit strip geometry: source and drain strips at +-2.53..2.76, gate strips end at +-2.48
set strip 2.53
set gate_clear 2.62

# column tables: unit function and gate net, left to right
# NMOS: node0 | drain cascode | scaled drain | T3 | tail | tail cascode | tA | sink | vss | sink | tB | tail cascode | tail | T4 | vdd
set nmos_x0 46.0
set nmos_columns {
    drain_cascode drain_cascode
    pair_ref ref
    tail_cascode ncasc
    tail_sink nsink
    tail_sink nsink
    tail_cascode ncasc
    pair_x x
}
# PMOS: vdd | source | mid | source cascode | node0
set pmos_x0 12.0
set pmos_columns {
    source psrc
    source_cascode pcasc
}
set row_y0 20.0
set ring 3.79

proc row_y {j} { global row_y0 py; expr {$row_y0 + $j * $py} }

# place units, dummies on every edge
# Column -1 and the last column, row -1 and row 11 hold dummies. The drain cascode
# column is short units throughout, its dummies too, so that every cascode has short neighbours.
set centroid [dict create]
foreach {array cell x0 columns} [list nmos core_nmos_unit $nmos_x0 $nmos_columns \
                                     pmos core_pmos_unit $pmos_x0 $pmos_columns] {
    set ncol [expr {[llength $columns] / 2}]
    for {set i -1} {$i <= $ncol} {incr i} {
        for {set j -1} {$j <= $rows} {incr j} {
            set x [expr {$x0 + $i * $px}]
            set y [row_y $j]
            place [expr {$array eq "nmos" && $i == 0 ? "core_nmos_short" : $cell}] $x $y
            if {$i < 0 || $i == $ncol || $j < 0 || $j == $rows} continue
            set group [lindex $columns [expr {2 * $i}]]
            set half [expr {$j == $centre ? "reset" : "scaled"}]
            dict lappend centroid "$group $half" [list $x $y]
        }
    }
}

# gate joins down each column
foreach {x0 columns yg} [list $nmos_x0 $nmos_columns 2.66 $pmos_x0 $pmos_columns 2.735] {
    for {set i 0} {$i < [llength $columns] / 2} {incr i} {
        set x [expr {$x0 + $i * $px}]
        for {set j 0} {$j < $rows - 1} {incr j} {
            rect metal1 [expr {$x - 1}] [expr {[row_y $j] + $yg}] [expr {$x + 1}] [expr {[row_y [expr {$j + 1}]] - $yg}]
        }
    }
}

# strips between columns
# A gap line joins the facing strips of two columns; lines run through the rows where
# the net is the same and break around the centre row, whose units are the reset half's.
proc gap_line {x_left kind j1 j2} {
    global px strip gate_clear
    set y1 [expr {[row_y $j1] - 2.5}]
    set y2 [expr {[row_y $j2] + 2.5}]
    set a [expr {$x_left + $gate_clear}]
    set b [expr {$x_left + $px - $gate_clear}]
    switch $kind {
        inner { rect metal1 $a $y1 $b $y2 }
        right { rect metal1 $a $y1 [expr {$x_left + 3.3}] $y2 }
        left  { rect metal1 [expr {$x_left + $px - 3.3}] $y1 $b $y2 }
        split {
            rect metal1 $a $y1 [expr {$x_left + 3.24}] $y2
            rect metal1 [expr {$x_left + 3.76}] $y1 $b $y2
        }
    }
}
proc gap_x {x_left kind} {
    global px
    switch $kind {
        inner { list [expr {$x_left + $px / 2.0}] }
        right { list [expr {$x_left + 2.96}] }
        left  { list [expr {$x_left + $px - 2.96}] }
        split { list [expr {$x_left + 2.93}] [expr {$x_left + 4.07}] }
    }
}

# substrate tap down a gap, from ring to ring
# The NMOS array is wider than twice the 15 um that latch-up allows between an n-diffusion
# and its nearest tap, so three gaps carry a tap of their own.
proc tap_strip {x y1 y2} {
    rect mvpsd [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    box values [expr {$x - 0.085}]um [expr {$y1 + 0.6}]um [expr {$x + 0.085}]um [expr {$y2 - 0.6}]um
    sky130::mvsubconn_draw
    sky130::mcon_draw vert
}

set halves [list [list 0 [expr {$centre - 1}]] [list $centre $centre] [list [expr {$centre + 1}] [expr {$rows - 1}]]]
set per_row {}
for {set j 0} {$j < $rows} {incr j} { lappend per_row [list $j $j] }

# NMOS gaps: index of the column on the left, kind, row spans
set n(0) [list -1 left $halves]
set n(1) [list 0 inner $halves]
set n(2) [list 1 split $halves]
set n(3) [list 2 inner $per_row]
set n(4) [list 3 inner [list [list -1 $rows]]]
set n(5) [list 4 inner $per_row]
set n(6) [list 5 split $halves]
set n(7) [list 6 right [list [list 0 [expr {$rows - 1}]]]]
for {set g 0} {$g < 8} {incr g} {
    lassign $n($g) i kind spans
    set xl [expr {$nmos_x0 + $i * $px}]
    set nx($g) [gap_x $xl $kind]
    foreach span $spans { gap_line $xl $kind {*}$span }
}
foreach g {2 4 6} {
    set xl [expr {$nmos_x0 + [lindex $n($g) 0] * $px}]
    tap_strip [expr {$xl + $px / 2.0}] [expr {[row_y -1] - $ring}] [expr {[row_y $rows] + $ring}]
}
# PMOS gaps
set p(0) [list -1 left [list [list 0 [expr {$rows - 1}]]]]
set p(1) [list 0 inner $per_row]
set p(2) [list 1 right $halves]
for {set g 0} {$g < 3} {incr g} {
    lassign $p($g) i kind spans
    set xl [expr {$pmos_x0 + $i * $px}]
    set pxg($g) [gap_x $xl $kind]
    foreach span $spans { gap_line $xl $kind {*}$span }
}
# the PMOS source line joins the vdd dummies on its left through narrow bars
# A solid join would make the line part of the wide frame, which needs 0.28 um to the gates.
for {set j 0} {$j < $rows} {incr j} {
    rect metal1 [expr {$pmos_x0 - $px + 2.7}] [expr {[row_y $j] - 0.25}] [expr {$pmos_x0 - 3.2}] [expr {[row_y $j] + 0.25}]
}

# guard rings and dummy frames
# The ring runs 3.79 um outside the dummies' centres. The frame covers every dummy
# and ties its gate, drain and source to the ring: vss around the NMOS, vdd around the PMOS.
foreach {x0 ncol diff contact sub extra} [list \
        $nmos_x0 7 mvpsd mvpsc psub {} \
        $pmos_x0 2 mvnsd mvnsc nwell {guard_sub_surround 0.33}] {
    set xl [expr {$x0 - $px - $ring}]
    set xr [expr {$x0 + $ncol * $px + $ring}]
    set yb [expr {[row_y -1] - $ring}]
    set yt [expr {[row_y $rows] + $ring}]
    box position [expr {($xl + $xr) / 2}]um [expr {($yb + $yt) / 2}]um
    sky130::guard_ring [expr {$xr - $xl}] [expr {$yt - $yb}] [dict merge $sky130::ruleset $extra \
        [dict create plus_diff_type $diff plus_contact_type $contact sub_type $sub \
             viagb 96 viagt 96 viagl 96 viagr 96]]
    set xd1 [expr {$x0 - $px + 2.76}]
    set xd2 [expr {$x0 + $ncol * $px - 2.76}]
    set yd1 [expr {[row_y -1] + 2.94}]
    set yd2 [expr {[row_y $rows] - 2.94}]
    set o 0.3
    rect metal1 [expr {$xl - $o}] [expr {$yb - $o}] [expr {$xr + $o}] $yd1
    rect metal1 [expr {$xl - $o}] $yd2 [expr {$xr + $o}] [expr {$yt + $o}]
    rect metal1 [expr {$xl - $o}] [expr {$yb - $o}] $xd1 [expr {$yt + $o}]
    rect metal1 $xd2 [expr {$yb - $o}] [expr {$xr + $o}] [expr {$yt + $o}]
    set ring_top($x0) $yt
    set ring_bottom($x0) $yb
}
# the ring generator marks its own outline as the cell's boundary; the core keeps its extent
property FIXED_BBOX {}

# via stacks onto gap lines
proc stack {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.6}] [expr {$x + 0.2}] [expr {$y + 0.6}]
    via via1 $x [expr {$y - 0.4}] 0.26
    via via2 $x [expr {$y + 0.4}] 0.28
}

# scaled halves joined over the centre row on metal3
foreach x [list $nx(1) [lindex $nx(2) 0] [lindex $nx(6) end]] {
    foreach j [list [expr {$centre - 1}] [expr {$centre + 1}]] { stack $x [row_y $j] }
    rect metal3 [expr {$x - 0.2}] [row_y [expr {$centre - 1}]] [expr {$x + 0.2}] [expr {[row_y [expr {$centre + 1}]] + 0.6}]
}

# node0: NMOS and PMOS lines, joined on metal3 and brought up to the capacitors
set top_join 99.0
foreach x [list $nx(0) $pxg(2)] {
    foreach j [list 0 [expr {$centre - 1}] [expr {$centre + 1}] [expr {$rows - 1}]] { stack $x [row_y $j] }
}
rect metal3 [expr {$nx(0) - 0.2}] [row_y 0] [expr {$nx(0) + 0.2}] [expr {[row_y [expr {$rows - 1}]] + 0.6}]
rect metal3 [expr {$pxg(2) - 0.2}] [row_y 0] [expr {$pxg(2) + 0.2}] $top_join
foreach j [list 0 [expr {$rows - 1}]] {
    set y [expr {[row_y $j] + 0.4}]
    rect metal3 $pxg(2) [expr {$y - 0.2}] $nx(0) [expr {$y + 0.2}]
}

# reset half on the centre row, metal2
set yc [row_y $centre]
foreach x [list $nx(0) $pxg(2) {*}$nx(2) {*}$nx(6)] { via via1 $x $yc 0.26 }
rect metal2 $pxg(2) [expr {$yc - 0.2}] $nx(0) [expr {$yc + 0.2}]
rect metal2 [lindex $nx(2) 0] [expr {$yc - 0.2}] [lindex $nx(6) end] [expr {$yc + 0.2}]

# scaled tail lines joined at the first and last rows
foreach j [list 0 [expr {$rows - 1}]] {
    set y [row_y $j]
    foreach x [list {*}$nx(2) {*}$nx(6)] { via via1 $x $y 0.26 }
    rect metal2 [lindex $nx(2) 0] [expr {$y - 0.2}] [lindex $nx(6) end] [expr {$y + 0.2}]
}

# gate exits
# Gate lines leave downwards on metal2 to the bottom edge; x leaves upwards on metal3.
proc gate_exit {x yrow yg down} {
    set s [expr {$down ? -1 : 1}]
    set yv [expr {$yrow + $s * ($yg + 0.05)}]
    rect metal1 [expr {$x - 0.2}] [expr {$yv - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.2}]
    via via1 $x $yv 0.26
    return $yv
}
set port_y 1.0
set index 0
foreach {x0 columns yg} [list $nmos_x0 $nmos_columns 2.775 $pmos_x0 $pmos_columns 2.82] {
    for {set i 0} {$i < [llength $columns] / 2} {incr i} {
        set x [expr {$x0 + $i * $px}]
        set gx($i,$x0) $x
        if {[lindex $columns [expr {2 * $i + 1}]] eq "x"} continue
        set yv [gate_exit $x [row_y 0] $yg 1]
        set bottom($i,$x0) $yv
    }
}
proc drop {x y1 y2} { rect metal2 [expr {$x - 0.2}] $y2 [expr {$x + 0.2}] $y1 }
# drain_cascode, ref, ncasc, nsink, psrc, pcasc to the edge
foreach {i x0} [list 0 $nmos_x0 1 $nmos_x0 2 $nmos_x0 3 $nmos_x0 0 $pmos_x0 1 $pmos_x0] {
    drop $gx($i,$x0) $bottom($i,$x0) [expr {$port_y - 0.5}]
}
# second nsink column joins on metal2, second ncasc column on metal3
drop $gx(4,$nmos_x0) $bottom(4,$nmos_x0) 4.8
rect metal2 $gx(3,$nmos_x0) 4.8 $gx(4,$nmos_x0) 5.2
drop $gx(5,$nmos_x0) $bottom(5,$nmos_x0) 2.8
via via2 $gx(5,$nmos_x0) 3.0 0.28
via via2 $gx(2,$nmos_x0) 3.0 0.28
rect metal3 $gx(2,$nmos_x0) 2.8 $gx(5,$nmos_x0) 3.2

# x upwards to the capacitor array
# x crosses vdd on metal3, then runs on metal2 under the dummies, because metal3 of
# another net must keep 1.34 um from a capacitor.
set x_x $gx(6,$nmos_x0)
set yv [gate_exit $x_x [row_y [expr {$rows - 1}]] 2.775 0]
via via2 $x_x [expr {$yv + 0.4}] 0.28
rect metal2 [expr {$x_x - 0.2}] [expr {$yv - 0.2}] [expr {$x_x + 0.2}] [expr {$yv + 0.6}]
set x_trunk 76.4
rect metal3 [expr {$x_x - 0.2}] [expr {$yv + 0.2}] [expr {$x_x + 0.2}] $top_join
rect metal3 [expr {$x_trunk - 0.2}] [expr {$top_join - 0.4}] [expr {$x_x + 0.2}] $top_join
via via2 $x_trunk [expr {$top_join - 0.2}] 0.28

# vdd: T4 drains and the PMOS ring on metal2 above the rings
set vdd_y 97.0
set yv [expr {[row_y [expr {$rows - 1}]] + 2.0}]
via via1 $nx(7) $yv 0.26
rect metal2 [expr {$nx(7) - 0.2}] $yv [expr {$nx(7) + 0.2}] [expr {$vdd_y + 0.25}]
set vdd_x [expr {$pmos_x0 + 3.5}]
rect metal2 $vdd_x [expr {$vdd_y - 0.25}] [expr {$nx(7) + 0.2}] [expr {$vdd_y + 0.25}]
via via1 $vdd_x $ring_top($pmos_x0) 0.26
rect metal2 [expr {$vdd_x - 0.2}] $ring_top($pmos_x0) [expr {$vdd_x + 0.2}] [expr {$vdd_y + 0.25}]

# capacitor array
# 7 rows of 5 units: a ring of dummies around 3 columns of 5, whose corners are dummies
# too. C_F sits at the centre, the ten nC_F units around it in mirror pairs.
set mx 18.8
set my 17.3
set cap_x0 12.4
set cap_y0 108.5

# unit geometry from the generator, about the unit's origin
# The generator centres the top plate (metal4) 0.73 um left of the origin and reaches the
# bottom plate (metal3) through a via3 column right of it. The edges below follow its
# drawing for any unit size: bottom plate at +-plate_x and +-plate_y, top plate top_half
# either side of its centre, the contact column's metal4 from contact_x.
set cap_half [expr {$cap_w / 2.0}]
set cap_offset -0.73
set plate_x [expr {$cap_half + 0.93}]
set plate_y [expr {$cap_half + 0.2}]
set top_half [expr {$cap_half - 0.195}]
set contact_x [expr {$cap_half + 0.43}]
set layout {
    D D D D D
    D D S D D
    D S S S D
    D S R S D
    D S S S D
    D D S D D
    D D D D D
}
proc cap_xy {r k} {
    global mx my cap_x0 cap_y0
    list [expr {$cap_x0 + $k * $mx}] [expr {$cap_y0 + $r * $my}]
}
proc kind {r k} { global layout; lindex $layout [expr {(6 - $r) * 5 + $k}] }
for {set r 0} {$r < 7} {incr r} {
    for {set k 0} {$k < 5} {incr k} {
        lassign [cap_xy $r $k] x y
        place core_mim_unit $x $y
        switch [kind $r $k] {
            R { dict lappend centroid "capacitor reset" [list [expr {$x + $cap_offset}] $y] }
            S { dict lappend centroid "capacitor scaled" [list [expr {$x + $cap_offset}] $y] }
            D {
                # dummy: top plate tied to the bottom plate's contact column
                set a [expr {$x + $cap_offset + $top_half - 0.105}]
                rect metal4 $a [expr {$y - 2}] [expr {$x + $contact_x + 0.14}] [expr {$y + 2}]
            }
        }
    }
}

# metal3 straps between neighbouring bottom plates
proc strap_h {r k} {
    lassign [cap_xy $r $k] x y
    set e [expr {$::plate_x - 0.1}]
    rect metal3 [expr {$x + $e}] [expr {$y - 2}] [expr {$x + $::mx - $e}] [expr {$y + 2}]
}
proc strap_v {r k} {
    lassign [cap_xy $r $k] x y
    set c [expr {$x + $::cap_offset}]
    set e [expr {$::plate_y - 0.1}]
    rect metal3 [expr {$c - 2}] [expr {$y + $e}] [expr {$c + 2}] [expr {$y + $::my - $e}]
}
# dummies: an open ring, opened where x comes in
foreach k {0 1 2} { strap_h 0 $k }
foreach k {0 1 2 3} { strap_h 6 $k }
for {set r 0} {$r < 6} {incr r} { strap_v $r 0; strap_v $r 4 }
strap_v 0 1; strap_v 0 3; strap_v 5 1; strap_v 5 3
# x: every active bottom plate
foreach r {2 3 4} { strap_h $r 1; strap_h $r 2 }
foreach r {1 2 3 4} { strap_v $r 2 }
foreach r {2 3} { strap_v $r 1; strap_v $r 3 }

# dummies to vss on the NMOS ring
lassign [cap_xy 0 2] x y
set c [expr {$x + $cap_offset}]
rect metal3 [expr {$c - 1}] [expr {$ring_top($nmos_x0) + 0.4}] [expr {$c + 1}] [expr {$y - $plate_y + 0.1}]
via via2 $c [expr {$ring_top($nmos_x0) + 0.6}] 0.28
via via1 $c $ring_top($nmos_x0) 0.26
rect metal2 [expr {$c - 0.2}] [expr {$ring_top($nmos_x0) - 0.2}] [expr {$c + 0.2}] [expr {$ring_top($nmos_x0) + 0.8}]

# x into the bottom plate of row 2, column 3, beside its capacitor
lassign [cap_xy 2 3] x y
rect metal2 [expr {$x_trunk - 0.2}] [expr {$top_join - 0.4}] [expr {$x_trunk + 0.2}] [expr {$y + 0.2}]
via via2 $x_trunk $y 0.28

# node0: metal4 row-gap lines, tabs into the top plates, trunk down the 0|1 column gap
set gap_rows {1 2 3 4}
foreach r $gap_rows {
    set y [expr {$cap_y0 + ($r + 0.5) * $my}]
    set xa [expr {[lindex [cap_xy 0 1] 0] + $cap_offset - 1}]
    set xb [expr {[lindex [cap_xy 0 3] 0] + $cap_offset + 1}]
    if {$r == 1} { set xa [expr {$pxg(2) - 0.3}] }
    if {$r == 2 || $r == 3} {
        # next to C_F only the outer columns join, so that no node0 line runs along in's plate
        rect metal4 $xa [expr {$y - 0.25}] [expr {$xa + 2}] [expr {$y + 0.25}]
        rect metal4 [expr {$xb - 2}] [expr {$y - 0.25}] $xb [expr {$y + 0.25}]
    } else {
        rect metal4 $xa [expr {$y - 0.25}] $xb [expr {$y + 0.25}]
    }
}
for {set r 1} {$r < 6} {incr r} {
    for {set k 1} {$k < 4} {incr k} {
        if {[kind $r $k] ne "S"} continue
        lassign [cap_xy $r $k] x y
        set c [expr {$x + $cap_offset}]
        set e [expr {$top_half - 0.135}]
        if {$r - 1 in $gap_rows} { rect metal4 [expr {$c - 1}] [expr {$y - $my / 2}] [expr {$c + 1}] [expr {$y - $e}] }
        if {$r in $gap_rows} { rect metal4 [expr {$c - 1}] [expr {$y + $e}] [expr {$c + 1}] [expr {$y + $my / 2}] }
    }
}
via via3 $pxg(2) [expr {$top_join - 0.2}] 0.32
rect metal4 [expr {$pxg(2) - 0.3}] [expr {$top_join - 0.4}] [expr {$pxg(2) + 0.3}] [expr {$cap_y0 + 1.75 * $my}]

# in: C_F's top plate on metal5, down to the reset row between the arrays
lassign [cap_xy 3 2] x y
set c [expr {$x + $cap_offset}]
set in_x 32.5
via via2 $in_x $yc 0.28
rect metal3 [expr {$in_x - 0.4}] [expr {$yc - 0.4}] [expr {$in_x + 0.4}] [expr {$yc + 0.4}]
via via3 $in_x $yc 0.32
rect metal4 [expr {$in_x - 0.8}] [expr {$yc - 0.8}] [expr {$in_x + 0.8}] [expr {$yc + 0.8}]
via via4 $in_x $yc 1.18
via via4 $c $y 1.18
set in_climb $in_x
rect metal5 [expr {$in_x - 0.8}] [expr {$yc - 0.8}] [expr {$in_climb + 0.8}] [expr {$yc + 0.8}]
rect metal5 [expr {$in_climb - 0.8}] [expr {$yc - 0.8}] [expr {$in_climb + 0.8}] [expr {$y + 0.8}]
rect metal5 [expr {$in_climb - 0.8}] [expr {$y - 0.8}] [expr {$c + 0.8}] [expr {$y + 0.8}]

# ports
label_port in metal2 [expr {$in_x - 3}] $yc 1
label_port x metal2 $x_trunk [expr {$top_join + 2}] 2
label_port ref metal2 $gx(1,$nmos_x0) $port_y 3
label_port node0 metal4 $pxg(2) [expr {$top_join + 2}] 4
label_port vdd metal2 [expr {$vdd_x + 2}] $vdd_y 5
label_port vss metal1 [expr {$nmos_x0 + 21}] $ring_bottom($nmos_x0) 6
label_port nsink metal2 $gx(3,$nmos_x0) $port_y 7
label_port ncasc metal2 $gx(2,$nmos_x0) $port_y 8
label_port psrc metal2 $gx(0,$pmos_x0) $port_y 9
label_port pcasc metal2 $gx(1,$pmos_x0) $port_y 10
label_port drain_cascode metal2 $gx(0,$nmos_x0) $port_y 11

# centroid offsets between the halves
foreach {group reset scaled} {
    "drain cascode" "drain_cascode reset" "drain_cascode scaled"
    "pair, ref side" "pair_ref reset" "pair_ref scaled"
    "pair, x side" "pair_x reset" "pair_x scaled"
    "tail stacks" "tail_sink reset" "tail_sink scaled"
    "source stacks" "source reset" "source scaled"
    "capacitors" "capacitor reset" "capacitor scaled"
} {
    foreach half {reset scaled} {
        set sx 0; set sy 0
        set units [dict get $centroid [set $half]]
        foreach xy $units { set sx [expr {$sx + [lindex $xy 0]}]; set sy [expr {$sy + [lindex $xy 1]}] }
        set mean($half) [list [expr {$sx / [llength $units]}] [expr {$sy / [llength $units]}]]
    }
    set dx [expr {[lindex $mean(scaled) 0] - [lindex $mean(reset) 0]}]
    set dy [expr {[lindex $mean(scaled) 1] - [lindex $mean(reset) 1]}]
    puts [format "centroid offset %-15s dx %.3f um  dy %.3f um" $group $dx $dy]
}

# write
select top cell
puts [format "core size %.2f x %.2f um" [magic::i2u [box width]] [magic::i2u [box height]]]
save core
gds write core.gds
quit -noprompt
