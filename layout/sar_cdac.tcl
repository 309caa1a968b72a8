# ------------------------------------------------------------------------------
# sar_cdac.tcl  differential MIM capacitor array, drawn in Magic
# ------------------------------------------------------------------------------

# The N array lies right of x = 0 and the P array is drawn by the same
# procedures with every x negated, so the two are exact mirrors about the
# comparator's axis. Within one array, column 0 is the dummy column nearest
# the axis, columns 1 to 8 and rows 1 to 16 hold the 127 units and one dummy,
# and column 9 and rows 0 and 17 close the dummy ring. Every port leaves on
# the bottom edge.

set output build/layout/sar_cdac.gds

drc off
load sar_cdac -silent
box values 0 0 0 0

# ---- dimensions ----------------------------------------------------------------
# The unit side must equal CU_SIDE_UM in scripts/gen_sar_cdac.py. Units sit
# 1.5 um apart in a row, where only the strap crosses, and 3 um apart in a
# column, where the row shield runs. The spine's gap is wider, so that the
# spine keeps clear of the plates beside it.
# Keep the side below 6.64 um. Beyond it the row straps lie more than 8 um
# apart (Magic's fringe halo) and the extracted top plate gains about 40 fF
# to the substrate.
set side      6.6
set gap       1.5
set row_gap   3.0
set spine_gap 9.0
set axis      3.5
set columns   10
set rows      18
set bits      7

set strap     1.64
set overhang  0.9
set slot      0.7
set bus_top   -3.5
set bus_step  0.8
set pitch     [expr {$side + $row_gap}]
set bottom    [expr {$bus_top - 6 * $bus_step - 1.0}]

# ---- painting ----------------------------------------------------------------

source layout/paint.tcl

proc via3 {x y} {
    pad m3   $x $y 0.30 0.30
    pad m4   $x $y 0.30 0.30
    pad via3 $x $y 0.20 0.20
}

proc via4 {x y} {
    pad m4   $x $y 0.30 0.30
    pad m5   $x $y 0.30 0.30
    pad via4 $x $y 0.20 0.20
}

# TopVia1 with TopMetal1 at its least width
proc via5 {x y} {
    pad m5   $x $y 0.82 0.82
    pad via5 $x $y 0.62 0.62
    pad m6   $x $y 1.64 1.64
}

# ---- placement ---------------------------------------------------------------

proc site_x {column} {
    global axis side gap spine_gap
    if {$column == 0} { return $axis }
    return [expr {$axis + $side + $spine_gap + ($column - 1) * ($side + $gap)}]
}

proc site_y {row} {
    global pitch
    return [expr {$row * $pitch}]
}

set right     [expr {[site_x 9] + $side + 3.0}]
set top       [expr {[site_y 17] + $side + 3.0}]
set spine     [expr {$axis + $side + $spine_gap / 2.0}]

# Bits of the 8 x 16 field, top row first, the axis on the left (d: dummy).
# Units pair up point-symmetrically about the field's centre, so every bit's
# centroid sits on it. The pairs are spread so that each bit also takes its
# share of the field's second moments and of the edge sites, which cancels
# a bowl-shaped gradient and the edge units' extra coupling. Bit 0 and the
# inner dummy take two corners. The block is written by
# scripts/gen_sar_cdac.py --map, a seeded search under that rule.
set field {
    6465656d
    66562366
    43556456
    66566654
    56634146
    55566556
    26646655
    66666463
    36466666
    55664662
    65566555
    64143665
    45666566
    65465534
    66326566
    06565646
}

proc assign_bits {} {
    global bit_of field
    set row 15
    foreach line $field {
        for {set c 0} {$c < 8} {incr c} {
            set bit [string index $line $c]
            if {$bit eq "d"} { set bit dummy }
            set bit_of($c,$row) $bit
        }
        incr row -1
    }
}

# bit of the site at ring coordinates, or "dummy"
proc site_bit {column row} {
    global bit_of
    if {$column < 1 || $column > 8 || $row < 1 || $row > 16} { return dummy }
    return $bit_of([expr {$column - 1}],[expr {$row - 1}])
}

# ---- one array ---------------------------------------------------------------

proc draw_array {side_name} {
    global side gap columns rows bits strap overhang slot bus_top bus_step bottom right top spine

    # Metal5 shield and dummy plates
    # Metal5 is VSS everywhere first. Each row of units is then cut out of it
    # from the dummy column by the axis to the far dummy column, 0.3 um clear
    # of the plates, and the bottom plates are painted back. What stays is the
    # ring, the shield strips between the rows, which cover the bottom-plate
    # lines where they cross, and the plate under the buses. Within the array
    # the spine and the straps between units have only substrate under them.
    rect m5 0 $bottom $right $top
    set band_left  [expr {[site_x 0] + $side + 0.9}]
    set band_right [expr {[site_x 9] - 0.6}]
    for {set row 1} {$row <= 16} {incr row} {
        set y [site_y $row]
        rect m5 $band_left [expr {$y - 1.45}] $band_right [expr {$y + $side + 0.9}] erase
    }
    for {set column 1} {$column <= 8} {incr column} {
        for {set row 1} {$row <= 16} {incr row} {
            set x [site_x $column]
            set y [site_y $row]
            set high [expr {$y + $side + 0.6}]
            if {[site_bit $column $row] eq "dummy"} { set high [expr {$y + $side + 1.0}] }
            rect m5 [expr {$x - 0.6}] [expr {$y - 1.15}] [expr {$x + $side + 0.6}] $high
        }
    }

    # A VSS strip stands 0.3 um from the first column's plates, where the
    # next unit's plate would be. It keeps the spine out of those plates'
    # fringe, so that they couple to the top plate as every other unit does.
    set strip_x [expr {[site_x 1] - 0.6 - ($gap - 1.2)}]
    for {set row 1} {$row <= 16} {incr row} {
        set y [site_y $row]
        rect m5 [expr {$strip_x - 0.6}] [expr {$y - 1.45}] $strip_x [expr {$y + $side + 0.9}]
    }

    # Units and dummies
    # A unit's contact is one row of cuts under the row's strap, so that
    # little TopMetal1 lies over the array. A dummy has one contact cut
    # in its centre, and its TopMetal1 leaves it away from the array to a
    # TopVia1 onto the Metal5 of the next gap.
    set highest [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set x [site_x $column]
            set y [site_y $row]
            set bit [site_bit $column $row]
            rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
            if {$bit ne "dummy"} {
                set cy [expr {$y + $side / 2.0}]
                rect mimcc [expr {$x + 0.2}] [expr {$cy - $strap / 2.0}] [expr {$x + $side - 0.2}] [expr {$cy + $strap / 2.0}]
                set line_x [expr {$x + 0.4 + $bit * $slot}]
                set via_y  [expr {$y - 0.95}]
                via4 $line_x $via_y
                dict set highest $column,$bit $via_y
                continue
            }
            set cx [expr {$x + $side / 2.0}]
            set cy [expr {$y + $side / 2.0}]
            set reach [expr {$side / 2.0 + 1.5}]
            if {$row == 0} {
                lassign [list 0 -$reach] dx dy
            } elseif {$row == $rows - 1 || $column > 0 && $column < $columns - 1} {
                lassign [list 0 $reach] dx dy
            } elseif {$column == $columns - 1} {
                lassign [list $reach 0] dx dy
            } else {
                lassign [list -$reach 0] dx dy
            }
            pad mimcc $cx $cy $strap $strap
            pad m6    $cx $cy $strap $strap
            set px [expr {$cx + $dx}]
            set py [expr {$cy + $dy}]
            pad m6 [expr {($cx + $px) / 2.0}] [expr {($cy + $py) / 2.0}] \
                   [expr {abs($dx) + $strap}] [expr {abs($dy) + $strap}]
            via5 $px $py
        }
    }

    # Top plate
    # One TopMetal1 strap through the centre of every row, joined by the spine
    # in the gap next to the axis. Each strap runs on 0.9 um past its last
    # unit, as far as it reaches across every gap, so that every unit has the
    # same TopMetal1 over and beside its own plate.
    set spine_top 0
    for {set row 1} {$row <= 16} {incr row} {
        set last 8
        if {[site_bit 8 $row] eq "dummy"} { set last 7 }
        set y [expr {[site_y $row] + $side / 2.0}]
        set end [expr {[site_x $last] + $side + $overhang}]
        rect m6 [expr {$spine - $strap / 2.0}] [expr {$y - $strap / 2.0}] $end [expr {$y + $strap / 2.0}]
        set spine_top [expr {$y + $strap / 2.0}]
    }
    rect m6 [expr {$spine - $strap / 2.0}] $bottom [expr {$spine + $strap / 2.0}] $spine_top

    # Bottom plates
    # Metal4 lines under each column, one slot a bit, run down under the
    # shield to a Metal3 bus a bit below the array. Each bus leaves on a
    # Metal4 drop in its own column gap to the bottom edge.
    for {set bit 0} {$bit < $bits} {incr bit} {
        set bus_y [expr {$bus_top - (6 - $bit) * $bus_step}]
        set drop_x [expr {[site_x [expr {$bit + 1}]] + $side + $gap / 2.0}]
        set low $drop_x
        set high $drop_x
        for {set column 1} {$column <= 8} {incr column} {
            if {![dict exists $highest $column,$bit]} { continue }
            set line_x [expr {[site_x $column] + 0.4 + $bit * $slot}]
            rect m4 [expr {$line_x - 0.15}] [expr {$bus_y - 0.15}] [expr {$line_x + 0.15}] [expr {[dict get $highest $column,$bit] + 0.15}]
            via3 $line_x $bus_y
            set low  [expr {min($low, $line_x)}]
            set high [expr {max($high, $line_x)}]
        }
        rect m3 [expr {$low - 0.2}] [expr {$bus_y - 0.2}] [expr {$high + 0.2}] [expr {$bus_y + 0.2}]
        rect m4 [expr {$drop_x - 0.15}] $bottom [expr {$drop_x + 0.15}] [expr {$bus_y + 0.15}]
        via3 $drop_x $bus_y
        pin B${side_name}$bit m4 $drop_x [expr {$bottom + 0.15}]
    }
    pin TOP$side_name m6 $spine [expr {$bottom + 0.5}]
}

# ---- both arrays ---------------------------------------------------------------

assign_bits
set mirror 1
draw_array P
set mirror 0
draw_array N
pin VSS m5 0 [expr {$bottom + 0.5}]

# ---- output ------------------------------------------------------------------

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
