# ------------------------------------------------------------------------------
# sar_comp.tcl  comparator core layout, drawn in Magic
# ------------------------------------------------------------------------------

# Side a (INP, ga, ya, xa, outa) lies left of x = 0. Side b is drawn by the
# same procedures with every x negated, so the two halves are exact mirrors.

set output build/layout/sar_comp.gds

drc off
load sar_comp -silent
box values 0 0 0 0

# ---- painting ----------------------------------------------------------------

source layout/paint.tcl

# a wire between two points on one axis, square ends at the points
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via1 of one cut: Metal1 takes its 0.05 um end cap along m1, Metal2 along m2.
proc via1 {x y {m1 v} {m2 v}} {
    if {$m1 eq "v"} { pad m1 $x $y 0.21 0.29 } else { pad m1 $x $y 0.29 0.21 }
    if {$m2 eq "v"} { pad m2 $x $y 0.20 0.29 } else { pad m2 $x $y 0.29 0.20 }
    pad via1 $x $y 0.20 0.20
}

proc via2 {x y} {
    pad m2   $x $y 0.20 0.29
    pad m3   $x $y 0.29 0.20
    pad via2 $x $y 0.20 0.20
}

# Metal2 to Metal4 on one spot; the Metal3 between is square for its area rule
proc via23 {x y} {
    pad m2   $x $y 0.20 0.29
    pad m3   $x $y 0.38 0.38
    pad m4   $x $y 0.29 0.20
    pad via2 $x $y 0.20 0.20
    pad via3 $x $y 0.20 0.20
}

# Metal2 to Metal5 on one spot, with square Metal3 and Metal4 for their area rule
proc via25 {x y} {
    via23 $x $y
    pad m4   $x $y 0.38 0.38
    pad m5   $x $y 0.29 0.20
    pad via4 $x $y 0.20 0.20
}

# ---- devices -----------------------------------------------------------------

# A row of single-finger devices that share diffusion, drawn left to right.
#   items   net {name l w ?reach? ?shift? ?flip?} net {name l w ...} ... net
#   side    1 puts the gate contacts above the channel, -1 below
#   flip    1 puts this device's gate contact on the other side
#   height  channel band used to place the gate contacts (0: the tallest pad)
#   reach   least distance from a gate centre to the next contact centre
#   shift   gate contact offset along the gate, with fit only
#   fit     1 draws each gate at its own width, contact as close as allowed
# Contact k of chain NAME is kept in sd(NAME,k) as {x bottom top} of its
# Metal1 strip, and the gate contact of device DEV in gate(DEV) as {x y side}.
proc chain {name kind x0 y0 side height reach items {fit 0}} {
    global sd gate
    if {$kind eq "n"} {
        lassign {ndiff ndc} diff contact
    } else {
        lassign {pdiff pdc} diff contact
    }
    set devices [list]
    foreach {net device} $items {
        if {$device ne ""} { lappend devices $device }
    }

    # contact and gate positions
    set xs [list $x0]
    set gxs [list]
    set x $x0
    foreach device $devices {
        lassign $device dname length width own
        set half [expr {max($length / 2.0 + 0.22, $own eq "" ? $reach : $own)}]
        lappend gxs [expr {$x + $half}]
        set x [expr {$x + 2 * $half}]
        lappend xs $x
    }

    # pads are as tall as the wider neighbour, and 0.30 um at least
    set heights [list]
    for {set k 0} {$k < [llength $xs]} {incr k} {
        set tall 0.30
        if {$k > 0} { set tall [expr {max($tall, [lindex $devices $k-1 2])}] }
        if {$k < [llength $devices]} { set tall [expr {max($tall, [lindex $devices $k 2])}] }
        lappend heights $tall
    }
    if {$height == 0} {
        set height [tcl::mathfunc::max {*}$heights]
    }

    # diffusion
    foreach x $xs tall $heights {
        rect $diff [expr {$x - 0.15}] [expr {$y0 - $tall / 2.0}] [expr {$x + 0.15}] [expr {$y0 + $tall / 2.0}]
    }
    foreach device $devices left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        set width [lindex $device 2]
        rect $diff [expr {$left + 0.15}] [expr {$y0 - $width / 2.0}] [expr {$right - 0.15}] [expr {$y0 + $width / 2.0}]
    }

    # Gates with their contacts. A fitted gate ends 0.18 um past its own
    # channel. Its contact keeps 0.14 um from the channel, and also from the
    # contact pads beside it where the gate is shorter than 0.3 um.
    set k 0
    foreach device $devices gx $gxs {
        lassign $device dname length width own shift flip
        set face [expr {$flip eq "1" ? -$side : $side}]
        set half [expr {$length / 2.0}]
        set cx $gx
        if {$fit} {
            set cap [expr {$width / 2.0 + 0.18}]
            set clear [expr {$width / 2.0}]
            if {$length < 0.3} {
                set clear [expr {max([lindex $heights $k], [lindex $heights $k+1]) / 2.0}]
            }
            set cy [expr {$y0 + $face * ($clear + 0.22)}]
            set wide 0.15
            if {$shift ne ""} { set cx [expr {$gx + $shift}] }
            rect poly [expr {$gx - $half}] [expr {$y0 - $cap}] [expr {$gx + $half}] [expr {$y0 + $cap}]
            # a contact kept off a taller neighbour pad is reached by the gate
            if {$clear + 0.07 > $cap} {
                rect poly [expr {$gx - $half}] $y0 [expr {$gx + $half}] $cy
            }
        } else {
            set cy [expr {$y0 + $face * ($height / 2.0 + 0.25)}]
            set wide [expr {max($half, 0.15)}]
            rect poly [expr {$gx - $half}] [expr {$y0 - $face * ($height / 2.0 + 0.18)}] [expr {$gx + $half}] $cy
        }
        incr k
        rect poly [expr {$cx - $wide}] [expr {$cy - 0.15}] [expr {$cx + $wide}] [expr {$cy + 0.15}]
        pad m1 $cx $cy 0.26 0.16
        pad pc $cx $cy 0.16 0.16
        set gate($dname) [list $cx $cy $face]
    }

    # Source and drain contacts. A strip that reaches the Metal1 area rule
    # by widening to 0.20 um at most is widened; any shorter one gets a via
    # or a wire that brings the area.
    set k 0
    foreach x $xs tall $heights {
        set span [expr {$tall / 2.0 - 0.07}]
        set strip 0.08
        set needed [expr {ceil(0.0225 / ($span + 0.05) / 0.005) * 0.005}]
        if {$needed > $strip && $needed <= 0.10} { set strip $needed }
        rect m1 [expr {$x - $strip}] [expr {$y0 - $span - 0.05}] [expr {$x + $strip}] [expr {$y0 + $span + 0.05}]
        rect $contact [expr {$x - 0.08}] [expr {$y0 - $span}] [expr {$x + 0.08}] [expr {$y0 + $span}]
        set sd($name,$k) [list $x [expr {$y0 - $span - 0.05}] [expr {$y0 + $span + 0.05}]]
        incr k
    }
}

proc sdx {name k} {
    global sd
    return [lindex $sd($name,$k) 0]
}

proc gx {device} {
    global gate
    return [lindex $gate($device) 0]
}

proc gy {device} {
    global gate
    return [lindex $gate($device) 1]
}

# ---- wiring ------------------------------------------------------------------

# A gate contact's via to Metal2. Metal1 there is short of the area rule, so
# the landing is drawn 0.44 um long away from the channel, or 0.29 by 0.32 um
# where a rung lies below.
proc gate_via {device {landing long}} {
    global gate
    lassign $gate($device) x y side
    via1 $x $y h v
    if {$landing eq "long"} {
        rect m1 [expr {$x - 0.105}] [expr {$y - $side * 0.105}] [expr {$x + 0.105}] [expr {$y + $side * 0.335}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - $side * 0.105}] [expr {$x + 0.145}] [expr {$y + $side * 0.215}]
    }
}

# A fitted gate contact sits too close to the contact strips beside it for a
# via, so Metal1 carries it further out, by 0.2 um or to the given level.
proc gate_riser {device {via ""}} {
    global gate
    lassign $gate($device) x y side
    if {$via eq ""} { set via [expr {$y + $side * 0.20}] }
    rect m1 [expr {$x - 0.13}] [expr {$y - $side * 0.08}] [expr {$x + 0.13}] $via
    via1 $x $via h v
    return $via
}

# a via on a contact strip, with a landing long enough for the area rule
proc strip_via {x y} {
    via1 $x $y v v
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.22}] [expr {$x + 0.105}] [expr {$y + 0.22}]
}

# Metal1 from a contact strip down or up to a track, with its via to Metal2
proc drop {name k y} {
    global sd
    lassign $sd($name,$k) x bottom
    vwire m1 $x $y $bottom 0.16
    via1 $x $y v h
}

proc rise {name k y} {
    global sd
    lassign $sd($name,$k) x bottom top
    vwire m1 $x $top $y 0.16
    via1 $x $y v h
}

# Metal2 from a contact strip or a gate contact to a Metal3 track
proc column {x y1 y2} {
    vwire m2 $x $y1 $y2 0.20
}

proc sd_column {name k y} {
    global sd
    lassign $sd($name,$k) x bottom top
    set middle [expr {($bottom + $top) / 2.0}]
    strip_via $x $middle
    column $x $middle $y
    via2 $x $y
}

# The column runs 0.05 um past the gate contact to meet the Metal2 area rule.
proc gate_column {device y} {
    global gate
    lassign $gate($device) x from side
    gate_via $device
    column $x [expr {$from - $side * 0.195}] $y
    via2 $x $y
}

# straight links from an NMOS contact to the PMOS one above it
proc sd_link {lower k1 upper k2} {
    global sd
    lassign $sd($lower,$k1) x bottom top
    set y1 [expr {($bottom + $top) / 2.0}]
    lassign $sd($upper,$k2) x bottom top
    set y2 [expr {($bottom + $top) / 2.0}]
    strip_via $x $y1
    strip_via $x $y2
    column $x $y1 $y2
}

proc gate_link {lower upper} {
    gate_via $lower
    gate_via $upper
    column [gx $lower] [gy $lower] [gy $upper]
}

# tie a dummy's gate and both contacts together with one Metal1 plate
proc dummy_plate {name device {first 0}} {
    global sd
    lassign $sd($name,$first) left bottom top
    lassign $sd($name,[expr {$first + 1}]) right
    set y [gy $device]
    rect m1 [expr {$left - 0.08}] [expr {min($bottom, $y - 0.08)}] \
            [expr {$right + 0.08}] [expr {max($top, $y + 0.08)}]
}

# ---- rings and labels --------------------------------------------------------

# A ring of substrate or well ties inside the box, 0.30 um wide
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        lassign {psd psc} diff contact
    } else {
        lassign {nsd nsc} diff contact
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.30}] \
                            $x1 [expr {$y2 - 0.30}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.30}] $y2 \
                            [expr {$x2 - 0.30}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y1 + 0.23}] \
                            [expr {$x1 + 0.07}] [expr {$y2 - 0.23}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}] \
                            [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x1 + 0.23}] [expr {$y2 - 0.07}] \
                            [expr {$x2 - 0.23}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]] {
        rect m1 [expr {$a - 0.05}] [expr {$b - 0.05}] [expr {$c + 0.05}] [expr {$d + 0.05}]
        rect $contact $a $b $c $d
    }
}

# ---- floorplan ---------------------------------------------------------------

# outer p+ ring and VDD well
set edge        14.91
set base        1.60
set well_edge   14.31

# Pass devices in the INP and INN wells, drains up. The well top is held
# 0.31 um under the input row and the drains 0.31 um inside it, so each pair
# gate is reached by a Metal1 stub of about 0.6 um.
set tie_y       2.56
set source_y    3.26
set drain_y     4.20
set well_low    2.17
set well_high   4.66
set dummy_pitch 0.69

# NMOS rung of the p+ ring
set rung_high   10.80

# NMOS rows and the tracks between them
set input_y     5.17
set tail_y      5.75
set s0_y        6.20
set s1_y        6.65
set ya_y        7.10
set s2_y        7.55
set vss_y       8.00
set latch_y     9.30
set latch_h     1.5

# Metal3 tracks between the NMOS and PMOS rows. ya rises to its track and xa
# drops to its own on one Metal2 column, at the outer end of the cascode, so
# the xa track must clear ya by more than a pitch.
set track(ya)   10.45
set track(xa)   11.25
set track(sa)   11.25

# NAND latch output, NMOS drain to PMOS drain
set link_y      11.66

# Latch outputs. In each row one output crosses above the channels and the
# other below, both on Metal1 and at right angles to the drain columns, and
# each reaches its inverter on Metal4 midway.
set inverter_y  12.07

# PMOS row, as close over the n+ ring as the gate vias of its outer chains
# allow, to keep the links between the rows short
set vdd_ring_low 11.64
set pmos_y       13.30
set pmos_h       1.0
set vdd_ring_top [expr {$pmos_y + 1.00}]
set top          [expr {$vdd_ring_top + 1.14}]
set track(clkb)  [expr {$pmos_y + 0.70}]

# The NAND latch outputs cross the cell above the PMOS row, over the n+ ring,
# away from the latch. Q runs on Metal5, because on Metal3 beside the clkb
# track its 2.3 fF of coupling cost 3 fJ a cycle, and QB beside it cost more
# on every flip, which swings the two in opposite directions.
set track(Q)     [expr {$vdd_ring_top + 0.22}]
set track(QB)    [expr {$vdd_ring_top + 1.00}]
set layer(Q)     m5
set layer(QB)    m3

# ---- wells and rings ---------------------------------------------------------

ring p [expr {-$edge}] $base $edge $top
rect psd [expr {-$edge}] $rung_high $edge [expr {$rung_high + 0.30}]

# substrate tie between the two pass wells
rect psd -0.15 $base 0.15 [expr {$well_high - 0.31}]
rect m1  -0.13 $base 0.13 [expr {$well_high - 0.33}]
rect psc -0.08 [expr {$base + 0.07}] 0.08 [expr {$well_high - 0.38}]

rect nwell [expr {-$well_edge}] [expr {$vdd_ring_low - 0.24}] $well_edge [expr {$vdd_ring_top + 0.54}]
ring n [expr {0.24 - $well_edge}] $vdd_ring_low [expr {$well_edge - 0.24}] [expr {$vdd_ring_top + 0.30}]

# ---- shared rows -------------------------------------------------------------

# latch row centre: a dummy between the drains of M3 and M4
chain DC n -0.285 $latch_y 1 $latch_h 0 {VSS {DC 0.13 0.8} VSS} 1
dummy_plate DC DC
via1 0 $latch_y v v
vwire m2 0 $vss_y $latch_y 0.20

# branch enables, tail switch and clock inverter
chain XA n -12.40 $latch_y 1 $latch_h 0.41 {s0 {ME0 0.13 0.6} tail {ME2 0.13 0.6} s2}
chain XB n 10.76 $latch_y 1 $latch_h 0.41 {clkb {MCN 0.13 0.5} VSS {MT 0.13 1.5} tail {ME1 0.13 0.6} s1}
drop XA 0 $s0_y
drop XA 1 $tail_y
drop XA 2 $s2_y
drop XB 1 $vss_y
drop XB 2 $tail_y
drop XB 3 $s1_y

# PMOS latch, resets and their shared supply contacts
# The cross-coupled pair shares the centre contact. M5 is contacted above
# with the resets, which take clkb there, and M6 below.
chain LATCHP p -2.50 $pmos_y 1 $pmos_h 0.41 {xa {MR1 0.13 0.15 0.43} VDD {MR3 0.13 0.15} outa {M5 0.2 0.3} VDD {M6 0.2 0.3 {} {} 1} outb {MR4 0.13 0.15} VDD {MR2 0.13 0.15 0.43} xb} 1
chain XAP p -12.40 $pmos_y -1 $pmos_h 0.41 {s0 {MU0 0.13 0.15} hold {MU2 0.13 0.15} s2}
chain CP p 10.76 $pmos_y -1 $pmos_h 0.41 {clkb {MCP 0.13 1.0} VDD {MH 0.13 0.15} hold {MU1 0.13 0.15} s1}
foreach {name k} {LATCHP 1 LATCHP 5 CP 1} {
    lassign $sd($name,$k) x bottom top
    vwire m1 $x $top [expr {$vdd_ring_top + 0.15}] 0.16
}

# the centre source reaches the ring on Metal2, over outb crossing on Metal1
strip_via 0 $pmos_y
column 0 $pmos_y [expr {$vdd_ring_top + 0.15}]
via1 0 [expr {$vdd_ring_top + 0.15}] h v

# enables and clock inverter, NMOS to PMOS
sd_link XA 0 XAP 0
sd_link XA 2 XAP 2
gate_link ME0 MU0
gate_link ME2 MU2
sd_link XB 0 CP 0
gate_link MCN MCP
gate_link ME1 MU1
sd_link XB 3 CP 3
gate_column MT $track(clkb)
lassign $sd(CP,0) x bottom top
column $x [expr {($bottom + $top) / 2.0}] $track(clkb)
via2 $x $track(clkb)

# The pull-ups' shared source (hold) crosses the cell on Metal4 over the
# PMOS row. MH sits under the MT gate column and takes clkb from it.
gate_via MH
foreach x [list [sdx XAP 1] [sdx CP 2]] {
    strip_via $x $pmos_y
    via23 $x $pmos_y
    pad m2 $x $pmos_y 0.20 0.75
}
hwire m4 [sdx XAP 1] [sdx CP 2] $pmos_y 0.20
net_label hold m4 0.0 $pmos_y

# a Metal2 column onto the Q or QB track
proc track_via {net x} {
    global track layer
    if {$layer($net) eq "m5"} {
        via25 $x $track($net)
    } else {
        via2 $x $track($net)
    }
}

# ---- one half ----------------------------------------------------------------

# Everything here is drawn for side a; side b is the same call with mirror set,
# and names maps the side's nets.
proc half {names} {
    global base tie_y source_y drain_y well_low well_high dummy_pitch input_y
    global tail_y s0_y s1_y ya_y s2_y vss_y latch_y latch_h pmos_y pmos_h
    global track vdd_ring_low vdd_ring_top sd input_pin inverter_y link_y
    foreach {key value} $names { set net($key) $value }

    # Input row: trim branches 1 and 2 outside, then trim branch 0 and the
    # base pair. The pair keeps 1.75 um from the centre to leave the NWell
    # space between the INP and INN wells under it, and the row ends in a
    # dummy at either side. The contacts of M11 and M10 sit off centre, away
    # from the next gate, to spread the gate stubs below.
    chain DN n -8.18 $input_y -1 0 0 {VSS {DN 0.3 0.3} VSS}
    chain DI n -1.24 $input_y -1 0 0 {VSS {DI 0.2 0.3} VSS}
    chain S1 n -6.73 $input_y -1 0 0 {s1 {M11 0.7 0.15 {} -0.2} ya {M12 0.3 0.3} s2} 1
    chain C0 n -3.83 $input_y -1 0 0 {s0 {M10 1.0 0.15 {} -0.285} ya {M1 0.2 0.4} tail} 1
    dummy_plate DN DN
    dummy_plate DI DI

    # inner dummy onto the centre tie, outer one down to the p+ ring
    rect m1 [sdx DI 1] [expr {$well_high - 0.46}] 0 [expr {[gy DI] + 0.08}]
    vwire m1 [gx DN] [expr {$base + 0.15}] [gy DN] 0.16

    # sources and drains up to their tracks
    rise S1 0 $s1_y
    rise S1 1 $ya_y
    rise S1 2 $s2_y
    rise C0 0 $s0_y
    rise C0 1 $ya_y
    rise C0 2 $tail_y
    hwire m2 [sdx S1 1] [sdx C0 1] $ya_y 0.20
    net_label $net(y) m2 -4.0 $ya_y

    # Pass devices, one under each pair gate, with a dummy at either end
    set devices {M11 M12 M10 M1}
    set pass [list]
    foreach device $devices { lappend pass [gx $device] }
    set outer [expr {[lindex $pass 0] - $dummy_pitch}]
    set inner [expr {[lindex $pass end] + $dummy_pitch}]

    # The well rises to the drains only around each device and keeps low
    # between them. Fingers closer than the 0.62 um notch rule are merged.
    set columns [list]
    foreach x [concat $outer $pass $inner] {
        set left  [expr {$x - 0.46}]
        set right [expr {$x + 0.46}]
        if {[llength $columns] && $left - [lindex $columns end] < 0.62} {
            lset columns end $right
        } else {
            lappend columns $left $right
        }
    }
    foreach {left right} $columns {
        rect nwell $left $well_low $right $well_high
    }
    rect nwell [expr {$outer - 0.46}] $well_low [expr {$inner + 0.46}] [expr {$tie_y + 0.39}]

    # well tie along the bottom, which also takes the sources
    rect nsd [expr {$outer - 0.15}] [expr {$tie_y - 0.15}] [expr {$inner + 0.15}] [expr {$tie_y + 0.15}]
    rect m1  [expr {$outer - 0.13}] [expr {$tie_y - 0.13}] [expr {$inner + 0.13}] [expr {$tie_y + 0.13}]
    rect nsc [expr {$outer - 0.08}] [expr {$tie_y - 0.08}] [expr {$inner + 0.08}] [expr {$tie_y + 0.08}]
    set input_pin [expr {([lindex $pass 0] + [lindex $pass 1]) / 2.0}]

    foreach x [concat $outer $pass $inner] {
        pad pdiff $x $source_y 0.30 0.30
        pad pdiff $x $drain_y 0.30 0.30
        rect pdiff [expr {$x - 0.075}] $source_y [expr {$x + 0.075}] $drain_y
        pad pdc $x $source_y 0.16 0.16
        pad pdc $x $drain_y 0.16 0.16
        vwire m1 $x $tie_y [expr {$source_y + 0.13}] 0.16
    }

    # Shared gate on VSS, contacted between the trim branch 2 and 0 devices
    # and taken down over the tie to the p+ ring on Metal2.
    set gate_y  [expr {($source_y + $drain_y) / 2.0}]
    set contact [expr {([lindex $pass 1] + [lindex $pass 2]) / 2.0}]
    rect poly [expr {$outer + 0.435}] [expr {$source_y + 0.22}] [expr {$inner - 0.435}] [expr {$drain_y - 0.22}]
    pad pc $contact $gate_y 0.16 0.16
    via1 $contact $gate_y h v
    rect m1 [expr {$contact - 0.145}] [expr {$gate_y - 0.16}] [expr {$contact + 0.145}] [expr {$gate_y + 0.16}]
    vwire m2 $contact [expr {$base + 0.15}] $gate_y 0.20
    via1 $contact [expr {$base + 0.15}] h v

    # pass dummies: gate, source and drain on the input
    foreach {x out} [list $outer -1 $inner 1] {
        set contact [expr {$x + $out * 0.295}]
        rect poly [expr {$x - 0.255}] [expr {$source_y + 0.22}] [expr {$x + 0.255}] [expr {$drain_y - 0.22}]
        pad poly $contact $gate_y 0.30 0.30
        pad pc $contact $gate_y 0.16 0.16
        rect m1 [expr {min($x - 0.08, $contact - 0.13)}] [expr {$source_y - 0.13}] \
                [expr {max($x + 0.08, $contact + 0.13)}] [expr {$drain_y + 0.13}]
    }

    # pass drains straight up to the pair gates
    foreach x $pass device $devices key {g1 g2 g0 g} {
        vwire m1 $x [expr {$drain_y - 0.13}] [gy $device] 0.16
        net_label $net($key) m1 $x [expr {($drain_y + [gy $device]) / 2.0}]
    }

    # latch row: cascode and latch NMOS
    chain LN n -2.50 $latch_y 1 $latch_h 0.42 [list ya {MC1 0.13 0.8} xa [list M3 0.4 0.8 {} {} $net(flip)] outa] 1
    drop LN 0 $ya_y

    # The first inverters sit just outside the latch, with the end dummies
    # between. Their gate column lies clear of the xa column, and ia leaves
    # outwards on Metal1 in both rows.
    chain IN n -4.40 $latch_y 1 $latch_h 0.41 {ia {MIA2 0.13 0.15} VSS {DL 0.13 0.8 0.285} VSS} 1
    chain IP p -4.40 $pmos_y -1 $pmos_h 0.41 {ia {MIA1 0.13 0.3} VDD {DP 0.13 0.15 0.285} VDD} 1
    foreach {name device rail} [list IN DL $vss_y IP DP [expr {$vdd_ring_top + 0.15}]] {
        dummy_plate $name $device 1
        lassign $sd($name,2) x bottom top
        set y [expr {$rail < $latch_y ? $bottom : $top}]
        vwire m1 [gx $device] $rail $y 0.16
    }
    via1 [gx DL] $vss_y v h

    # output NMOS: inverters, then the NAND latch
    chain OA n -7.96 $latch_y 1 $latch_h 0.41 {sa {MJA2 0.13 0.3} VSS}
    chain OB n -10.11 $latch_y 1 $latch_h 0.41 {VSS {MS4 0.13 0.3} qs {MS3 0.13 0.3} Q}
    drop OA 1 $vss_y
    drop OB 0 $vss_y

    # qs takes no wire, so its strip is drawn longer for the Metal1 area rule
    vwire m1 [sdx OB 1] [expr {$latch_y - 0.29}] [expr {$latch_y + 0.29}] 0.16

    # PMOS row: the ya reset between the inverter and the outputs
    chain R5 p -5.73 $pmos_y 1 $pmos_h 0.41 {ya {MR5 0.13 0.15} VDD} 1
    chain PA p -7.96 $pmos_y -1 $pmos_h 0.41 {sa {MJA1 0.13 0.3} VDD}
    chain PB p -10.11 $pmos_y -1 $pmos_h 0.41 {VDD {MS2 0.13 0.3} Q {MS1 0.13 0.3} VDD}
    foreach {name k} {R5 1 PA 1 PB 0 PB 2} {
        lassign $sd($name,$k) x bottom top
        vwire m1 $x $top [expr {$vdd_ring_top + 0.15}] 0.16
    }

    # straight links between the rows
    sd_link OA 0 PA 0
    gate_link MJA2 MJA1
    gate_link MIA2 MIA1
    gate_link MS4 MS2
    gate_link MS3 MS1
    sd_link LN 2 LATCHP 2

    # ia from the inverter drains to the MJA gates, whose column joins the rows
    lassign $sd(IN,0) x bottom top
    vwire m1 $x $top [gy MJA2] 0.16
    hwire m1 [gx MJA2] [expr {$x + 0.08}] [gy MJA2] 0.16
    lassign $sd(IP,0) x bottom top
    vwire m1 $x [gy MJA1] $bottom 0.16
    hwire m1 [gx MJA1] [expr {$x + 0.08}] [gy MJA1] 0.16
    net_label $net(i) m1 [expr {$x - 1.0}] [gy MJA2]

    # tracks of this half
    sd_column LN 0 $track(ya)
    sd_column R5 0 $track(ya)
    hwire m3 [sdx R5 0] [sdx LN 0] $track(ya) 0.20

    sd_column LN 1 $track(xa)
    sd_column LATCHP 0 $track(xa)
    hwire m3 [sdx LATCHP 0] [sdx LN 1] $track(xa) 0.20
    net_label $net(x) m3 -2.1 $track(xa)

    via2 [sdx OA 0] $track(sa)
    via2 [gx MS3] $track(sa)
    hwire m3 [gx MS3] [sdx OA 0] $track(sa) 0.20
    net_label $net(s) m3 [expr {([gx MS3] + [sdx OA 0]) / 2.0}] $track(sa)

    # NAND latch output: drains joined in the gap, then up to its track; the
    # gates of this side take the other output on their own column
    set other [expr {$net(q) eq "Q" ? "QB" : "Q"}]
    sd_column OB 2 $link_y
    lassign $sd(PB,1) x bottom top
    strip_via $x [expr {($bottom + $top) / 2.0}]
    column $x $link_y $track($net(q))
    via2 $x $link_y
    track_via $net(q) $x
    hwire m3 $x [sdx OB 2] $link_y 0.20
    column [gx MS4] [gy MS2] $track($other)
    track_via $other [gx MS4]

    # cascode gate on VDD through the n+ ring
    vwire m1 [gx MC1] [gy MC1] [expr {$vdd_ring_low + 0.15}] 0.16

    # resets
    foreach device {MR5 MR1 MR3} {
        set y [gate_riser $device $track(clkb)]
        pad m2 [gx $device] $y 0.39 0.38
        via2 [gx $device] $y
    }

    # outa to its inverter
    via23 [sdx LN 2] $inverter_y
    via23 [gx MIA2] $inverter_y
    hwire m4 [gx MIA2] [sdx LN 2] $inverter_y 0.20
}

set mirror 0
half {in INP g ga g0 g0a g1 g1a g2 g2a y ya x xa i ia s sa q Q flip 1}
set mirror 1
half {in INN g gb g0 g0b g1 g1b g2 g2b y yb x xb i ib s sb q QB flip 0}
set mirror 0

# ---- tracks across the halves ------------------------------------------------

# p+ rung, contacted only outside the cascode gates, which rise to the n+
# ring on Metal1; the latch outputs cross between them clear of VSS
set gap [expr {abs([gx MC1])}]
foreach {left right} [list [expr {-$edge + 0.02}] [expr {-$gap - 0.26}] \
                           [expr {$gap + 0.26}] [expr {$edge - 0.02}]] {
    rect m1  $left [expr {$rung_high + 0.02}] $right [expr {$rung_high + 0.28}]
    rect psc [expr {$left + 0.05}] [expr {$rung_high + 0.07}] [expr {$right - 0.05}] [expr {$rung_high + 0.23}]
}

# The centre devices differ between the halves, so each track runs as far on
# both sides to keep ya and yb loaded alike.
foreach {y reach} [list $tail_y [sdx XB 2] $s0_y [sdx XA 0] $s1_y [sdx XB 3] $s2_y [sdx XA 2]] {
    set reach [expr {abs($reach)}]
    hwire m2 [expr {-$reach}] $reach $y 0.20
}
hwire m2 [expr {-$edge + 0.15}] [expr {$edge - 0.15}] $vss_y 0.20
foreach x [list [expr {-$edge + 0.15}] [expr {$edge - 0.15}]] { via1 $x $vss_y v h }
net_label tail m2 -3.0 $tail_y

# NMOS row: M3 is contacted below, where outb reaches it from its drain,
# and M4 above, where outa crosses the dummy plate to it
set top_gate    [expr {$latch_y + 0.62}]
set bottom_gate [expr {$latch_y - 0.62}]
lassign $sd(LN,2) x bottom top
set y [expr {$top_gate + 0.53}]
vwire m1 $x $top $y 0.16
hwire m1 [expr {$x - 0.08}] [expr {0.13 - [gx M3]}] $y 0.16
vwire m1 [expr {-[gx M3]}] $top_gate $y 0.16
set y [expr {$bottom_gate - 0.23}]
vwire m1 [expr {-$x}] $y $bottom 0.16
hwire m1 [expr {[gx M3] - 0.13}] [expr {0.08 - $x}] $y 0.16
vwire m1 [gx M3] $y $bottom_gate 0.26
net_label outa m1 0.0 [expr {$top_gate + 0.53}]
net_label outb m1 0.0 $y

# PMOS row: outa crosses below the centre source to M6, outb above it to M5
lassign $sd(LATCHP,2) x bottom top
set y [expr {$pmos_y - 0.49}]
vwire m1 $x $y $bottom 0.16
hwire m1 [expr {$x - 0.08}] [expr {[gx M6] + 0.13}] $y 0.16
set y [expr {$pmos_y + 0.49}]
vwire m1 [expr {-$x}] $top $y 0.16
hwire m1 [expr {[gx M5] - 0.13}] [expr {0.08 - $x}] $y 0.16

# NAND latch outputs cross over the whole cell
hwire $layer(Q)  [sdx PB 1] [expr {-[gx MS4]}] $track(Q) 0.20
hwire $layer(QB) [gx MS4] [expr {-[sdx PB 1]}] $track(QB) 0.20

hwire m3 [gx MR5] [gx MT] $track(clkb) 0.20
net_label clkb m3 3.0 $track(clkb)

# ---- ports -------------------------------------------------------------------

set boundary 11.5
pin CLKC   m2 [gx MCN] $boundary
pin NTRIM2 m2 [gx ME2] $boundary
pin NTRIM1 m2 [gx ME1] $boundary
pin NTRIM0 m2 [gx ME0] $boundary
pin INP    m1 $input_pin $tie_y
pin INN    m1 [expr {-$input_pin}] $tie_y
pin Q      m5 -6.0 $track(Q)
pin QB     m3 6.0 $track(QB)
pin VDD    m1 -1.0 [expr {$vdd_ring_top + 0.15}]
pin VSS    m1 0 [expr {$base + 0.15}]

# ---- output ------------------------------------------------------------------

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
