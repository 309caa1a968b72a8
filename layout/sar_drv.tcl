# ------------------------------------------------------------------------------
# sar_drv.tcl  CDAC bottom-plate drivers layout, drawn in Magic
# ------------------------------------------------------------------------------

# Seven inverters in a row, bit 6 at the left, NMOS on the VSS rail below and
# PMOS in a VREF well above. Bits 6 and 5 have four fingers each side with
# the outputs on the odd columns, joined between the rows. Each gate group is
# contacted on a poly bar between the rows, over the first source column, so
# Y can run straight up beside it.

set output build/layout/sar_drv.gds

drc off
load sar_drv -silent
box values 0 0 0 0

# ---- painting ----------------------------------------------------------------

source layout/paint.tcl

# ---- floorplan ---------------------------------------------------------------

set pitch     0.60
set length    0.13
set gap       0.80

# NMOS channels end at nmos_top, PMOS channels start at pmos_low
set vss_y     0.15
set nmos_top  1.70
set bar_y     2.25
set well_low  2.49
set pmos_low  2.80
set vref_y    5.35
set well_high [expr {$vref_y + 0.15 + 0.24}]

# bit, fingers, PMOS and NMOS finger widths
# Bits 6 and 5 have four fingers because their bottom plates carry about
# 0.59 and 0.50 pF of extracted line, shield and neighbour capacitance
# beside their units, and two fingers left bit 6 at 32 ns at ss_cold.
set bits {
    6 4 2.0 1.0
    5 4 1.5 0.75
    4 1 1.8 0.9
    3 1 1.0 0.5
    2 1 0.5 0.25
    1 1 0.3 0.15
    0 1 0.3 0.15
}

# ---- one inverter ------------------------------------------------------------

# Columns 0 and 2 take the rails, column 1 the output. Diffusion under a
# contact is 0.30 um tall at least, centred on a narrower channel.
proc inverter {bit x0 fingers wp wn} {
    global pitch length nmos_top pmos_low bar_y vss_y vref_y

    set pmos_y [expr {$pmos_low + $wp / 2.0}]
    set nmos_y [expr {$nmos_top - $wn / 2.0}]
    set last   [expr {$x0 + $fingers * $pitch}]

    foreach {diff contact y width} [list pdiff pdc $pmos_y $wp ndiff ndc $nmos_y $wn] {
        set tall [expr {max($width, 0.30)}]
        rect $diff [expr {$x0 - 0.15}] [expr {$y - $width / 2.0}] [expr {$last + 0.15}] [expr {$y + $width / 2.0}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [expr {$x0 + $k * $pitch}]
            pad $diff    $x $y 0.30 $tall
            pad $contact $x $y 0.16 [expr {$tall - 0.14}]
            pad m1       $x $y 0.16 [expr {$tall - 0.04}]
        }
    }

    # sources out to the rails, output straight through the gap
    set ptop    [expr {$pmos_y + max($wp, 0.30) / 2.0 - 0.02}]
    set nbottom [expr {$nmos_y - max($wn, 0.30) / 2.0 + 0.02}]
    for {set k 0} {$k <= $fingers} {incr k 2} {
        set x [expr {$x0 + $k * $pitch}]
        rect m1 [expr {$x - 0.08}] $ptop [expr {$x + 0.08}] $vref_y
        rect m1 [expr {$x - 0.08}] $vss_y [expr {$x + 0.08}] $nbottom
    }
    for {set k 1} {$k <= $fingers} {incr k 2} {
        set x [expr {$x0 + $k * $pitch}]
        rect m1 [expr {$x - 0.08}] $nbottom [expr {$x + 0.08}] $ptop
    }
    if {$fingers > 2} {
        rect m1 [expr {$x0 + $pitch - 0.08}] [expr {$bar_y - 0.08}] \
                [expr {$x0 + ($fingers - 1) * $pitch + 0.08}] [expr {$bar_y + 0.08}]
    }

    # gates, joined on the bar and contacted over column 0
    set half [expr {$length / 2.0}]
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$x0 + ($k + 0.5) * $pitch}]
        rect poly [expr {$x - $half}] [expr {$nmos_y - $wn / 2.0 - 0.18}] \
                  [expr {$x + $half}] [expr {$pmos_y + $wp / 2.0 + 0.18}]
    }
    rect poly [expr {$x0 - 0.15}] [expr {$bar_y - 0.15}] \
              [expr {$x0 + ($fingers - 0.5) * $pitch + $half}] [expr {$bar_y + 0.15}]
    pad pc $x0 $bar_y 0.16 0.16
    pad m1 $x0 $bar_y 0.26 0.40

    pin A$bit m1 $x0 $bar_y
    pin Y$bit m1 [expr {$x0 + $pitch}] $bar_y
    return $last
}

# ---- inverters ---------------------------------------------------------------

set x 0.0
foreach {bit fingers wp wn} $bits {
    set last [inverter $bit $x $fingers $wp $wn]
    set x [expr {$last + $gap}]
}
set right [expr {$last + 0.46}]
set left  -0.46

# ---- wells and ties ----------------------------------------------------------

tie p $left $right $vss_y
rect nwell $left $well_low $right $well_high
tie n [expr {$left + 0.24}] [expr {$right - 0.24}] $vref_y

# ---- ports -------------------------------------------------------------------

pin VREF m1 0.3 $vref_y
pin VSS  m1 0.3 $vss_y

# ---- output ------------------------------------------------------------------

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
