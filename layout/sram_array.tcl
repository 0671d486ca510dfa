# CELL GEOMETRY
# Sizes in um. A cell is centred on x = 0 and spans y = 0 to CELL_H. From the bottom: VSS line
# and substrate tie (shared with the cell below), read stacks, RWL, WWL, latch NMOS and write
# access, the cross-couple, PMOS in the N-well, VDDL line and well tie (shared with the cell
# above). Metal2 runs along the column: shield, BL, VDDL, VGND, VSS, BLB, shield. The shields
# are VSS lines centred on the cell's sides, each shared with the next column.

set HALF_W 1.625
set CELL_W [expr {2 * $HALF_W}]
set CELL_H 3.965
set ROWS 16
set COLUMNS 16

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# A square cut of SIZE centred on (X, Y).
proc cut {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via1 at (X, Y) with its Metal1 and Metal2 landing, the long side along DIR (x or y).
proc via1 {x y dir} {
    if {$dir eq "x"} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        rect m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    }
    cut v1 $x $y 0.2
}

# Label a port on LAYER over the rectangle, with a patch of that layer in this cell.
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

# CELL
proc draw_cell {} {
    global HALF_W CELL_H
    load sram_cell10t
    set hw $HALF_W
    # Drawn first with the read band at 0.46 and the PMOS band at 3.305, then stretched
    # (see the end) to clear the implant and Metal1 rules.
    set top [expr {$CELL_H - 0.13}]

    # Read stack band, 0.5 um wide devices.
    rect ndiff -1.265 0.46 1.265 0.96
    foreach x {-1.115 0 1.115} { cut ndc $x 0.71 0.16 }
    # Latch NMOS band, 0.3 um wide devices.
    rect ndiff -1.265 1.92 1.265 2.22
    foreach x {-1.115 -0.605 0 0.605 1.115} { cut ndc $x 2.07 0.16 }
    # PMOS band: 0.15 um channel, widened to 0.3 um at the contacts.
    rect pdiff -0.94 3.23 0.94 3.38
    foreach x {-0.94 0 0.94} {
        rect pdiff [expr {$x - 0.15}] 3.155 [expr {$x + 0.15}] 3.455
        cut pdc $x 3.305 0.16
    }
    rect nwell -$hw 2.845 $hw $top

    foreach s {-1 1} {
        # Data gates: QB on the left (MDBL, MNQ, MPQ), Q on the right, one poly each.
        set g0 [expr {$s * 0.35 - 0.065}]
        set g1 [expr {$s * 0.35 + 0.065}]
        rect poly $g0 0.28 $g1 3.1
        set p0 [expr {$s > 0 ? 0.22 : -0.72}]
        rect poly $p0 3.05 [expr {$p0 + 0.5}] 3.56
        rect nmos $g0 0.46 $g1 0.96
        rect nmos $g0 1.92 $g1 2.22
        rect pmos $p0 3.23 [expr {$p0 + 0.5}] 3.38

        # RWL gate (MRBL, MRBLB), contact above the read band.
        set r0 [expr {$s > 0 ? 0.685 : -0.815}]
        rect poly $r0 0.28 [expr {$r0 + 0.13}] 1.03
        rect nmos $r0 0.46 [expr {$r0 + 0.13}] 0.96
        rect poly [expr {$s * 0.75 - 0.15}] 1.03 [expr {$s * 0.75 + 0.15}] 1.33
        cut pc [expr {$s * 0.75}] 1.18 0.16

        # WWL gate (MWQ, MWQB), contact below the latch band.
        set w0 [expr {$s > 0 ? 0.795 : -0.925}]
        rect poly $w0 1.81 [expr {$w0 + 0.13}] 2.40
        rect nmos $w0 1.92 [expr {$w0 + 0.13}] 2.22
        rect poly [expr {$s * 0.86 - 0.15}] 1.51 [expr {$s * 0.86 + 0.15}] 1.81
        cut pc [expr {$s * 0.86}] 1.66 0.16

        # Bitline contacts to Metal2.
        via1 [expr {$s * 1.115}] 0.71 y
        via1 [expr {$s * 1.115}] 2.07 y

        # Storage node: latch NMOS contact up to the PMOS contact.
        set q0 [expr {$s * 0.605 - 0.08}]
        set q1 [expr {$s * 0.605 + 0.08}]
        rect m1 $q0 1.94 $q1 3.435
        if {$s < 0} {
            rect m1 -1.02 3.175 $q1 3.435
        } else {
            rect m1 $q0 3.175 1.02 3.435
        }
    }

    # Cross-couple: QB (right) to the left gate, Q (left) to the right gate.
    rect poly -0.415 2.375 -0.1 2.675
    cut pc -0.25 2.525 0.16
    rect m1 -0.33 2.395 -0.17 2.655
    rect m1 -0.33 2.445 0.685 2.605
    rect poly 0.1 2.765 0.415 3.065
    cut pc 0.25 2.915 0.16
    rect m1 0.17 2.785 0.33 3.045
    rect m1 -0.685 2.835 0.33 2.995

    # Wordlines on Metal1.
    rect m1 -$hw 1.10 $hw 1.26
    rect m1 -$hw 1.58 $hw 1.74

    # VSS: line, substrate tie and the read stacks' source.
    rect m1 -$hw -0.13 $hw 0.13
    rect psd -0.4 -0.15 0.4 0.15
    cut psc 0 0 0.16
    rect m1 -0.08 0 0.08 0.84
    # VGND: the latch sources to Metal2.
    via1 0 2.07 y
    # VDDL: line, well tie and the PMOS source.
    rect m1 -$hw [expr {$top - 0.13}] $hw [expr {$top + 0.13}]
    rect nsd -0.4 [expr {$top - 0.15}] 0.4 [expr {$top + 0.15}]
    cut nsc 0 $top 0.16
    rect m1 -0.08 3.175 0.08 $top

    # Metal2 along the column: BL, VDDL, VGND, VSS, BLB.
    foreach x {-1.115 -0.55 0 0.55 1.115} {
        rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $top
    }
    via1 -0.55 $top x
    via1 0.55 0 x

    # Bitline shields on the cell sides. A falling bitline of one column must not couple into
    # the bitline of the next, whose split may be read against it.
    foreach x [list -$hw $hw] {
        rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $top
        via1 $x 0 y
    }

    # Read band and above up by 0.05 um: the tie's pSD 0.3 um from the NMOS gates (pSD.j).
    # PMOS band and above up by 0.04 um more: Metal1 space at the Q contact (M1.b).
    # Well tie up by 0.04 um more: pSD 0.3 um around the PMOS gates (pSD.i).
    foreach {ycut dy} {0.30 0.05 3.16 0.04 3.70 0.04} {
        box values -2 $ycut 2 5
        select area
        stretch n $dy
        select clear
    }
}

# COLUMN
# Cell r sits on row r from the bottom; odd rows are mirrored, so each VSS and VDDL line and
# its tie serve two cells. The footer sits below row 0.
proc draw_column {} {
    global HALF_W CELL_H ROWS
    load sram_column
    set hw $HALF_W
    for {set r 0} {$r < $ROWS} {incr r} {
        if {$r % 2 == 0} {
            box values 0 [expr {$r * $CELL_H}] 0 [expr {$r * $CELL_H}]
            getcell sram_cell10t child 0 0
        } else {
            box values 0 [expr {($r + 1) * $CELL_H}] 0 [expr {($r + 1) * $CELL_H}]
            getcell sram_cell10t v child 0 0
        }
        identify c$r
    }

    # Footer NMOS, w = 1 um: VGND contacts above the FOOT gate, VSS below.
    rect ndiff -0.5 -1.21 0.5 -0.40
    rect poly -$hw -0.87 $hw -0.74
    rect nmos -0.5 -0.87 0.5 -0.74
    foreach x {-0.34 0 0.34} {
        cut ndc $x -0.55 0.16
        cut ndc $x -1.06 0.16
    }
    rect m1 -0.42 -0.68 0.42 -0.42
    via1 0 -0.55 x
    rect m2 -0.1 -0.55 0.1 0
    rect m1 -$hw -1.19 $hw -0.93
    via1 0.55 -1.06 x
    rect m2 0.45 -1.06 0.65 0
}

# PORTS
# FOOT and the wordlines are brought out at the left edge of the column at X = 0, the
# bitlines (suffixed with SUFFIX) and supplies at the top of the column at X.
proc left_ports {} {
    global HALF_W CELL_H ROWS
    set xl [expr {-$HALF_W}]

    # FOOT: the shared poly gate, brought to Metal1.
    rect poly [expr {$xl - 0.55}] -0.87 $xl -0.74
    rect poly [expr {$xl - 0.57}] -0.955 [expr {$xl - 0.25}] -0.655
    cut pc [expr {$xl - 0.41}] -0.805 0.16
    port_label FOOT m1 [expr {$xl - 0.57}] -0.955 [expr {$xl - 0.25}] -0.655

    # Wordlines on their Metal1
    for {set r 0} {$r < $ROWS} {incr r} {
        foreach {name yc} {RWL 1.23 WWL 1.71} {
            if {$r % 2 == 0} {
                set y [expr {$r * $CELL_H + $yc}]
            } else {
                set y [expr {($r + 1) * $CELL_H - $yc}]
            }
            port_label $name$r m1 $xl [expr {$y - 0.08}] [expr {$xl + 0.3}] [expr {$y + 0.08}]
        }
    }
}

proc bitline_ports {x suffix} {
    global CELL_H ROWS
    set yt [expr {$ROWS * $CELL_H}]
    port_label BL$suffix m2 [expr {$x - 1.215}] [expr {$yt - 0.4}] [expr {$x - 1.015}] $yt
    port_label BLB$suffix m2 [expr {$x + 1.015}] [expr {$yt - 0.4}] [expr {$x + 1.215}] $yt
}

proc supply_ports {} {
    global CELL_H ROWS
    set yt [expr {$ROWS * $CELL_H}]
    port_label VDDL m2 -0.65 [expr {$yt - 0.4}] -0.45 $yt
    port_label VSS m2 0.45 [expr {$yt - 0.4}] 0.65 $yt
}

proc number_ports {order} {
    set index 1
    foreach name $order {
        select clear
        findlabel $name
        port make $index
        incr index
    }
}

proc wordline_names {} {
    global ROWS
    set names {}
    foreach group {WWL RWL} {
        for {set r 0} {$r < $ROWS} {incr r} { lappend names $group$r }
    }
    return $names
}

# ARRAY
proc draw_array {} {
    global CELL_W COLUMNS
    load sram_array
    for {set c 0} {$c < $COLUMNS} {incr c} {
        set x [expr {$c * $CELL_W}]
        box values $x 0 $x 0
        getcell sram_column child 0 0
        identify col$c
    }

    left_ports
    for {set c 0} {$c < $COLUMNS} {incr c} {
        bitline_ports [expr {$c * $CELL_W}] $c
    }
    supply_ports

    # Port order as in spice/sram_array.spice
    set order {}
    foreach group {BL BLB} {
        for {set c 0} {$c < $COLUMNS} {incr c} { lappend order $group$c }
    }
    number_ports [concat $order [wordline_names] FOOT VDDL VSS]
}

# COLUMN AS A LEAF
# The column's own ports are drawn only after the array is written, because the array must
# carry no labels below its top cell.
proc column_ports {} {
    load sram_column
    left_ports
    bitline_ports 0 ""
    supply_ports
    number_ports [concat BL BLB [wordline_names] FOOT VDDL VSS]
}

proc write_gds {cell variable default} {
    set gds $default
    if {[info exists ::env($variable)]} { set gds $::env($variable) }
    file mkdir [file dirname $gds]
    load $cell
    select top cell
    gds write $gds
    puts "$cell: wrote $gds"
}


draw_cell
draw_column
draw_array
write_gds sram_array SRAM_GDS build/layout/sram_array.gds

column_ports
write_gds sram_column SRAM_COLUMN_GDS build/layout/sram_column.gds
quit -noprompt
