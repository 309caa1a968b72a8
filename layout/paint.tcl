# ------------------------------------------------------------------------------
# paint.tcl  painting procedures shared by the leaf layout scripts
# ------------------------------------------------------------------------------

# With mirror set, every x is negated, so one procedure draws both halves of a
# symmetric cell.
set mirror 0

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2 {action paint}} {
    global mirror
    if {$mirror} {
        set left [expr {-$x2}]
        set x2   [expr {-$x1}]
        set x1   $left
    }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    $action $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# a tie strip with its Metal1 rail, 0.30 um tall
proc tie {kind x1 x2 y} {
    if {$kind eq "p"} {
        lassign {psd psc} diff contact
    } else {
        lassign {nsd nsc} diff contact
    }
    rect $diff    $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect m1      [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}

proc net_label {net layer x y} {
    global mirror
    if {$mirror} { set x [expr {-$x}] }
    box values [snap [expr {$x - 0.05}]] [snap [expr {$y - 0.05}]] [snap [expr {$x + 0.05}]] [snap [expr {$y + 0.05}]]
    label $net c $layer
}

proc pin {net layer x y} {
    net_label $net $layer $x $y
    port make
}
