# ------------------------------------------------------------------------------
# sar_tgsw.tcl  top-plate sampling switch layout, drawn in Magic
# ------------------------------------------------------------------------------

# Both devices are split into fingers on one column pitch, the NMOS (two
# fingers) under the middle of the PMOS (four fingers), so the OUT and the
# middle IN columns run straight through both rows on Metal1.

set output build/layout/sar_tgsw.gds

drc off
load sar_tgsw -silent
box values 0 0 0 0

# ---- painting ----------------------------------------------------------------

source layout/paint.tcl

# Via1 of one cut with its Metal2 end caps along x
proc via1 {x y} {
    pad m1   $x $y 0.21 0.29
    pad m2   $x $y 0.29 0.20
    pad via1 $x $y 0.20 0.20
}

# ---- floorplan ---------------------------------------------------------------

set pitch     0.60
set length    0.13

# The NMOS carries the tracking at mid-rail at ss_cold. Fingers of 2.5 um
# tracked about ten times worse than one wide device (narrow-width effect),
# so its fingers are 5 um. The PMOS keeps 2.5 um, since widening it would
# add to the top-plate parasitic for little gain at mid-rail.
set nmos_finger 5.00
set pmos_finger 2.50

# contact columns: PMOS on 0 to 4, NMOS on 1 to 3
set columns   {0 1 2 3 4}
set nets      {IN OUT IN OUT IN}

set vss_y     0.15
set s_y       0.75
set nmos_low  1.15
set nmos_high [expr {$nmos_low + $nmos_finger}]
set well_low  [expr {$nmos_high + 0.40}]
set pmos_low  [expr {$nmos_high + 0.75}]
set pmos_high [expr {$pmos_low + $pmos_finger}]
set sb_y      [expr {$pmos_high + 0.40}]
set vdd_y     [expr {$pmos_high + 0.95}]
set well_high [expr {$vdd_y + 0.15 + 0.24}]

set left      -0.46
set right     [expr {4 * $pitch + 0.46}]

set in_y      [expr {$pmos_low + 1.80}]
set out_y     [expr {$pmos_low + 0.70}]

# ---- wells and ties ----------------------------------------------------------

tie p $left $right $vss_y
rect nwell $left $well_low $right $well_high
tie n [expr {$left + 0.24}] [expr {$right - 0.24}] $vdd_y

# ---- diffusion and contacts --------------------------------------------------

rect pdiff -0.15 $pmos_low [expr {4 * $pitch + 0.15}] $pmos_high
rect ndiff [expr {$pitch - 0.15}] $nmos_low [expr {3 * $pitch + 0.15}] $nmos_high

foreach k $columns {
    set x [expr {$k * $pitch}]
    rect pdc [expr {$x - 0.08}] [expr {$pmos_low + 0.07}] [expr {$x + 0.08}] [expr {$pmos_high - 0.07}]
    if {$k >= 1 && $k <= 3} {
        rect ndc [expr {$x - 0.08}] [expr {$nmos_low + 0.07}] [expr {$x + 0.08}] [expr {$nmos_high - 0.07}]
        set bottom [expr {$nmos_low + 0.02}]
    } else {
        set bottom [expr {$pmos_low + 0.02}]
    }
    rect m1 [expr {$x - 0.08}] $bottom [expr {$x + 0.08}] [expr {$pmos_high - 0.02}]
}

# ---- gates -------------------------------------------------------------------

# NMOS gates on a poly bar below the row, PMOS gates on one above it
set half [expr {$length / 2.0}]
foreach k {1 2} {
    set x [expr {($k + 0.5) * $pitch}]
    rect poly [expr {$x - $half}] [expr {$s_y - 0.15}] [expr {$x + $half}] [expr {$nmos_high + 0.18}]
    pad pc $x $s_y 0.16 0.16
}
rect poly [expr {1.5 * $pitch - 0.15}] [expr {$s_y - 0.15}] [expr {2.5 * $pitch + 0.15}] [expr {$s_y + 0.15}]
rect m1 [expr {1.5 * $pitch - 0.50}] [expr {$s_y - 0.08}] [expr {2.5 * $pitch + 0.50}] [expr {$s_y + 0.08}]

foreach k {0 1 2 3} {
    set x [expr {($k + 0.5) * $pitch}]
    rect poly [expr {$x - $half}] [expr {$pmos_low - 0.18}] [expr {$x + $half}] [expr {$sb_y + 0.15}]
    pad pc $x $sb_y 0.16 0.16
}
rect poly [expr {0.5 * $pitch - 0.15}] [expr {$sb_y - 0.15}] [expr {3.5 * $pitch + 0.15}] [expr {$sb_y + 0.15}]
rect m1 [expr {0.5 * $pitch - 0.13}] [expr {$sb_y - 0.08}] [expr {3.5 * $pitch + 0.13}] [expr {$sb_y + 0.08}]

# ---- IN and OUT on Metal2 ----------------------------------------------------

foreach k $columns net $nets {
    set x [expr {$k * $pitch}]
    if {$net eq "IN"} { via1 $x $in_y } else { via1 $x $out_y }
}
rect m2 -0.145 [expr {$in_y - 0.10}] [expr {4 * $pitch + 0.145}] [expr {$in_y + 0.10}]
rect m2 [expr {$pitch - 0.145}] [expr {$out_y - 0.10}] [expr {3 * $pitch + 0.145}] [expr {$out_y + 0.10}]

# ---- ports -------------------------------------------------------------------

pin IN  m2 [expr {0.5 * $pitch}] $in_y
pin OUT m2 [expr {1.5 * $pitch}] $out_y
pin S   m1 [expr {2.0 * $pitch}] $s_y
pin SB  m1 [expr {2.0 * $pitch}] $sb_y
pin VDD m1 [expr {2.0 * $pitch}] $vdd_y
pin VSS m1 [expr {2.0 * $pitch}] $vss_y

# ---- output ------------------------------------------------------------------

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
