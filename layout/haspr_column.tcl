# DIMENSIONS (um)
set cell_width 4.50   ;# nMOS strips clear of the edge taps, N-well rules either side of the pull-ups, and the N-well tap between their pSD
set cell_height 1.46  ;# Metal1 from VGND up: cross-coupling contact, storage nodes, wordline strap, and pads of the shared line
set rows 16
set centre [expr {$cell_width / 2.0}]

# PROCEDURES
proc um {value} { return [format %.3fum $value] }

# Every block below the array is drawn from its own origin, held in origin_y
set origin_y 0
proc rect {layer x0 y0 x1 y1} {
    global origin_y
    box values [um $x0] [um [expr {$y0 + $origin_y}]] [um $x1] [um [expr {$y1 + $origin_y}]]
    paint $layer
}

# A rectangle and its mirror image about the column's centre line
proc pair {layer x0 y0 x1 y1} {
    global cell_width
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$cell_width - $x1}] $y0 [expr {$cell_width - $x0}] $y1
}

# A Via1 centred on (x, y) with its Metal1 and Metal2 landing
proc via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# VSS vias on both edges of the column, centred on the edge so that neighbouring columns share them
proc edge_vias {y} {
    global cell_width
    via1 0 $y
    via1 $cell_width $y
}

# Via1 and Via2 stacked on (x, y). The Metal2 between them is drawn long enough for its minimum area.
proc stack {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.105}] [expr {$y - 0.345}] [expr {$x + 0.105}] [expr {$y + 0.345}]
    via2 $x $y
}

# A diffusion or poly contact centred on (x, y), its Metal1 stretched 0.05 um along x
proc contact {type x y} {
    rect $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    if {$type eq "pc"} {
        rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# A vertical gate of length l from y0 to y1
proc gate {x y0 y1 {l 0.13}} {
    rect poly [expr {$x - $l / 2.0}] $y0 [expr {$x + $l / 2.0}] $y1
}

# A port label on a layer, over the rectangle given
proc port_label {name layer x0 y0 x1 y1} {
    global origin_y
    box values [um $x0] [um [expr {$y0 + $origin_y}]] [um $x1] [um [expr {$y1 + $origin_y}]]
    label $name c $layer
    port make
}

# A net label, painted over the metal that it names
proc net_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# BIT CELL
# Drawn with VGND at y = 0 and the bitline line (bitline contacts, VDD, taps) at y = cell_height.
# Diffusion that a line shares with the mirrored neighbour is drawn whole in both cells, so that
# the N-well tap keeps its own opening in the cell's pSD. The line contacts belong to the column.
proc draw_cell {} {
    global cell_width cell_height centre
    set h $cell_height
    load haspr_cell -force

    # diffusion
    pair ndiff 0.53 -0.15 0.95 0.93
    pair ndiff 0.75 0.93 0.95 1.20
    pair ndiff 0.65 1.20 0.95 [expr {$h + 0.15}]
    pair pdiff 1.57 0.56 1.87 0.86
    pair pdiff 1.57 0.86 1.72 1.20
    pair pdiff 1.57 1.20 1.87 [expr {$h + 0.15}]
    rect nsd [expr {$centre - 0.15}] [expr {$h - 0.205}] [expr {$centre + 0.15}] [expr {$h + 0.205}]
    rect nwell 1.26 0 [expr {$cell_width - 1.26}] [expr {$h + 0.46}]  ;# 0.31 past the shared pull-up diffusion

    # wordline: poly over each access device, contacted at the cell edge to the Metal1 strap
    pair poly 0 0.845 0.34 1.145
    pair poly 0.34 1.00 1.13 1.13
    pair pc 0.11 0.915 0.27 1.075
    pair m1 0 0.915 0.32 1.13  ;# out to the edge, where it meets the neighbour's pad
    rect m1 0 0.97 $cell_width 1.13

    # inverter gates: pull-down, then a riser in the gap up to the pull-up
    pair poly 0.35 0.19 1.44 0.32
    pair poly 1.31 0.19 1.44 1.13

    # the true gate (QB) runs on past the centre to a contact beside the complement pull-up
    rect poly 1.31 1.00 2.39 1.13
    rect poly 2.26 0.52 2.39 1.13
    rect poly 2.26 0.52 2.56 0.82
    rect pc 2.33 0.59 2.49 0.75

    # the complement gate (Q) runs back below the pull-ups to a contact under the true pull-up
    rect poly 2.60 1.00 3.19 1.13
    rect poly 1.62 0.19 3.06 0.32
    rect poly 1.62 0.19 1.92 0.49
    rect pc 1.69 0.26 1.85 0.42

    # storage nodes
    pair ndc 0.66 0.63 0.82 0.79
    pair pdc 1.64 0.63 1.80 0.79
    pair m1 0.61 0.63 1.85 0.79
    rect m1 1.64 0.26 1.85 0.79
    rect m1 1.64 0.26 1.90 0.42
    rect m1 2.28 0.59 2.65 0.79
}

# COLUMN LINES
# A bitline line is shared by rows 2k and 2k+1: bitline contacts, pull-up sources, the
# N-well tap and the substrate taps, with VDD strapped up to its Metal3 rail.
proc bitline_contact {y} {
    global cell_width
    pair ndc 0.72 [expr {$y - 0.08}] 0.88 [expr {$y + 0.08}]
    pair m1 0.72 [expr {$y - 0.13}] 1.07 [expr {$y + 0.13}]
    via1 0.87 $y
    via1 [expr {$cell_width - 0.87}] $y
}

proc bitline_line {y} {
    global cell_width centre
    pair psd 0 [expr {$y - 0.245}] 0.42 [expr {$y + 0.245}]
    pair psc 0.09 [expr {$y - 0.08}] 0.25 [expr {$y + 0.08}]  ;# 0.18 from the neighbour's tap contact
    pair m1 0 [expr {$y - 0.15}] 0.44 [expr {$y + 0.15}]
    edge_vias $y

    pair pdc 1.64 [expr {$y - 0.08}] 1.80 [expr {$y + 0.08}]
    rect nsc [expr {$centre - 0.08}] [expr {$y - 0.08}] [expr {$centre + 0.08}] [expr {$y + 0.08}]
    rect m1 1.59 [expr {$y - 0.105}] [expr {$cell_width - 1.59}] [expr {$y + 0.105}]
    via1 $centre $y
    via2 $centre $y
    rect m3 0 [expr {$y - 0.10}] $cell_width [expr {$y + 0.10}]
}

# A VGND line is shared by rows 2k+1 and 2k+2 (and ends the array): pull-down sources on the
# Metal1 rail, which drops to the VGND lines in Metal2.
proc vgnd_line {y} {
    global cell_width
    pair ndc 0.66 [expr {$y - 0.08}] 0.82 [expr {$y + 0.08}]
    rect m1 0 [expr {$y - 0.08}] $cell_width [expr {$y + 0.08}]
    via1 1.325 $y
    via1 [expr {$cell_width - 1.325}] $y
}

# PRECHARGE AND ISOLATION
# Drawn below the array, whose last VGND line is at y = 0. Every device pair is mirrored about
# the centre line.
proc draw_precharge {} {
    global cell_width centre
    set w $cell_width

    # VDD rail and its N-well tap, with the array's VDD line landing on it
    rect m1 0 -0.54 $w -0.31
    rect m2 [expr {$centre - 0.105}] -0.57 [expr {$centre + 0.105}] 0
    rect nsd 2.10 -0.63 2.40 -0.22
    rect nsc 2.17 -0.505 2.33 -0.345
    via1 $centre -0.425
    rect nwell 1.86 -0.87 2.64 0.05
    rect nwell 0 -3.45 $w -0.69  ;# out to the edges, so that it merges with the neighbouring column's

    # precharge: BL | VDD | BL | BLB | VDD | BLB along one strip, every finger 0.3 um
    rect pdiff 0.825 -1.30 3.675 -1.00
    foreach x {0.975 1.485 1.995 2.505 3.015 3.525} { contact pdc $x -1.15 }
    foreach x {1.23 1.74 2.25 2.76 3.27} { gate $x -1.61 -0.82 }
    pair m1 1.405 -1.07 1.565 -0.54
    pair m1 0.725 -1.30 1.105 -1.00
    pair m1 1.85 -1.31 2.14 -0.99
    via1 0.87 -1.15
    via1 1.995 -1.15
    via1 [expr {$w - 0.87}] -1.15
    via1 [expr {$w - 1.995}] -1.15
    pair m2 0.765 -1.255 2.10 -1.045
    rect poly 1.165 -1.61 3.335 -1.48
    contact pc $centre -1.76
    rect m1 0 -1.84 $w -1.68

    # isolation, BL to SAT and BLB to SAB
    rect poly 1.165 -2.22 3.335 -2.09
    contact pc $centre -2.37
    rect m1 0 -2.45 $w -2.29
    pair pdiff 0.825 -2.985 1.635 -2.485
    pair poly 1.165 -3.165 1.295 -2.09
    foreach x {0.975 1.485 3.015 3.525} { contact pdc $x -2.735 }
    pair m1 0.725 -2.98 1.105 -2.63
    pair m1 1.34 -2.96 1.63 -2.63
    via1 0.87 -2.735
    via1 [expr {$w - 0.87}] -2.735
    via1 1.485 -2.735
    via1 3.015 -2.735
    rect m2 1.38 -3.30 1.59 -2.59
    rect m2 2.91 -3.30 3.12 -2.59
    pair m2 0.765 -2.88 0.975 0
    pair m2 0.49 -2.88 0.975 -2.59
}

# SENSE AMPLIFIER
# The cross-coupled gates are reached from the drains in a point-symmetric pair of Metal1 runs,
# so that the two runs match. Drawn from the VDDP rail at y = 0.
proc draw_sense {} {
    global cell_width centre
    set w $cell_width

    # latch pull-ups and the buffer pull-ups (DUM on the SAT side, X on the SAB side)
    rect m1 0 -0.10 $w 0.10
    rect nwell 0 -0.90 $w 0.30
    pair pdiff 0.40 -0.59 1.21 -0.29
    rect pdiff 1.525 -0.59 2.975 -0.29
    foreach x {0.55 1.06 1.675 2.25 2.825 3.44 3.95} { contact pdc $x -0.44 }
    pair m1 0.98 -0.36 1.14 -0.10
    rect m1 2.17 -0.36 2.33 -0.10

    # latch pull-downs (0.26 um long) sharing TAIL, and the buffer pull-downs
    rect ndiff 1.46 -2.11 3.04 -1.51
    pair ndiff 0.37 -1.96 0.67 -1.66
    pair ndiff 0.67 -1.885 0.94 -1.735
    pair ndiff 0.94 -1.96 1.24 -1.66
    foreach x {0.52 1.09 1.61 2.25 2.89 3.41 3.98} { contact ndc $x -1.81 }

    # gates: the buffers at the sides, the latch pair in the middle
    pair poly 0.74 -2.065 0.87 -0.11
    pair poly 1.865 -1.33 1.995 -0.11
    pair poly 1.80 -2.29 2.06 -1.33
    rect poly 0.87 -0.96 1.19 -0.66
    rect pc 0.96 -0.89 1.12 -0.73
    rect poly 1.93 -0.96 2.23 -0.66
    rect pc 2.00 -0.89 2.16 -0.73
    rect poly 2.27 -1.44 2.57 -1.14
    rect pc 2.34 -1.37 2.50 -1.21
    rect poly 3.31 -1.44 3.63 -1.14
    rect pc 3.38 -1.37 3.54 -1.21

    # SAT, SAB, DUM and X; SAT and SAB arrive in Metal2 from the isolation devices
    pair m1 0.44 -1.94 0.63 -0.31
    pair m1 1.53 -1.94 1.755 -0.31
    rect m1 0.91 -0.89 1.63 -0.73
    rect m1 1.53 -1.37 2.55 -1.21
    rect m1 1.95 -0.89 2.97 -0.73
    rect m1 2.745 -1.37 3.59 -1.21
    via1 1.485 -0.81
    via1 3.015 -1.29
    rect m2 1.38 -0.955 1.59 0
    rect m2 2.91 -1.435 3.12 0
    rect m1 3.29 -0.89 4.06 -0.73
    stack 3.485 -0.81  ;# as far from SAB as the BLB run allows

    # tail: two 0.6 um fingers either side of TAIL
    rect ndiff 1.59 -3.25 2.91 -2.65
    foreach x {1.74 2.25 2.76} { contact ndc $x -2.95 }
    gate 1.995 -3.94 -2.47
    gate 2.505 -3.94 -2.47
    rect m1 2.17 -3.03 2.33 -1.73
    rect poly 1.93 -3.94 2.57 -3.81
    contact pc $centre -4.09
    rect m1 0 -4.17 $w -4.01

    # VSS rail with substrate taps at both edges
    rect m1 0 -3.64 $w -3.44
    pair m1 1.01 -3.44 1.17 -1.73
    pair m1 1.66 -3.44 1.82 -2.87
    pair psd 0 -3.785 0.42 -3.295
    pair psc 0.09 -3.62 0.25 -3.46
    edge_vias -3.54
}

# WRITE DRIVER
# Two 0.8 um stacks under the bitlines: enable next to the bitline, data next to VSS. Drawn from
# the top of the WDEN line at y = 0.
proc draw_write_driver {} {
    global cell_width centre
    set w $cell_width

    rect m1 0 -0.16 $w 0
    rect poly 2.10 -0.23 2.40 0.07
    rect pc 2.17 -0.16 2.33 0
    rect poly 2.185 -0.77 2.315 -0.23
    rect poly 0 -0.77 $w -0.64

    pair ndiff 0.27 -1.42 1.07 -0.30  ;# 0.27 from the edge, so that the data gate's end cap stays 0.09 inside
    foreach x {0.50 0.84} { pair ndc [expr {$x - 0.08}] -0.53 [expr {$x + 0.08}] -0.37 }
    pair m1 0.37 -0.555 0.97 -0.345
    via1 0.595 -0.45
    via1 [expr {$w - 0.595}] -0.45
    pair m2 0.49 -0.595 0.70 0

    # data gates, taken inwards to their contacts and up to Metal2 (DB on the left, D on the right)
    pair poly 0.09 -1.08 1.50 -0.95
    pair poly 1.20 -1.25 1.50 -0.95
    pair pc 1.27 -1.18 1.43 -1.02
    pair m1 1.15 -1.205 1.60 -0.995  ;# long enough for the Metal1 area rule
    via1 1.35 -1.10
    via1 [expr {$w - 1.35}] -1.10

    foreach x {0.50 0.84} { pair ndc [expr {$x - 0.08}] -1.35 [expr {$x + 0.08}] -1.19 }
    pair m1 0.37 -1.42 0.97 -1.19
    rect m1 0 -1.62 $w -1.42
}

# DIN LATCH, FIRST ROW
# NAND of DIN and the tied-high enable, then the two long inverters of the hold delay. The nMOS
# are on top, sharing the write driver's VSS rail at y = 0.
proc draw_din_delay {} {
    global cell_width
    set w $cell_width

    # nMOS: X0 | D | (stack) | EN | VSS, then X1 | X0 | VSS | X1 | X with 0.15 um devices
    rect ndiff 0.45 -0.59 1.86 -0.29
    rect ndiff 2.07 -0.59 2.37 -0.29
    rect ndiff 2.37 -0.44 2.91 -0.29
    rect ndiff 2.91 -0.59 3.21 -0.29
    rect ndiff 3.21 -0.44 3.75 -0.29
    rect ndiff 3.75 -0.59 4.05 -0.29
    foreach x {0.60 1.71 2.22 3.06 3.90} { contact ndc $x -0.44 }
    rect m1 1.63 -0.36 1.79 -0.10
    rect m1 2.98 -0.36 3.14 -0.10

    # pMOS: X0 | D | VDDP | EN | X0, then X1 | X0 | VDDP | X1 | X
    rect pdiff 0.45 -1.66 1.86 -1.36
    rect pdiff 2.07 -1.66 4.05 -1.36
    foreach x {0.60 1.14 1.71 2.22 3.06 3.90} { contact pdc $x -1.51 }
    rect m1 1.06 -1.78 1.22 -1.59
    rect m1 2.98 -1.78 3.14 -1.59
    rect m1 0 -1.985 $w -1.775

    # gates; EN is contacted under the VDDP rail
    gate 0.855 -1.84 -0.11
    gate 1.425 -1.73 -0.11
    contact pc 1.425 -1.88
    gate 2.64 -1.84 -0.11 0.40
    gate 3.48 -1.84 -0.11 0.40

    # X0 to the delay, X1 to the second inverter, X down to the second row in Metal2
    rect m1 0.52 -1.59 0.68 -0.36
    rect m1 0.52 -0.86 1.79 -0.70
    rect m1 1.63 -1.59 1.79 -0.70
    rect m1 1.63 -1.16 1.95 -1.00
    rect poly 1.67 -1.23 1.97 -0.93
    rect pc 1.74 -1.16 1.90 -1.00
    rect poly 1.97 -1.145 2.64 -1.015
    rect m1 2.14 -1.59 2.30 -0.36
    rect m1 2.14 -0.86 3.61 -0.70
    rect pc 3.40 -0.86 3.56 -0.70
    rect m1 3.82 -1.59 3.98 -0.36
    rect m1 3.735 -1.59 4.03 -1.125  ;# filled out to the via, so that no notch is left
    via1 3.88 -1.23

    # VDD rail and the N-well taps shared with the second row
    rect m1 0 -2.385 $w -2.165
    foreach x {0.65 2.25 4.10} {
        rect nsd [expr {$x - 0.15}] -2.48 [expr {$x + 0.15}] -2.07
        rect nsc [expr {$x - 0.08}] -2.355 [expr {$x + 0.08}] -2.195
    }
    rect nwell 0 -4.88 $w -1.03  ;# on down over the second row's pMOS

    # D, reached from DIN in Metal3. The pMOS row sits 0.02 um lower than the nMOS pitch would put
    # it, so that the via fits between X0 and the VDDP contact.
    rect poly 0.88 -1.27 1.18 -0.97
    contact pc 1.03 -1.12
    rect m1 0.86 -1.25 1.45 -1.04
    stack 1.03 -1.145
}

# DIN LATCH, SECOND ROW
# Transmission gate, clocked keeper, and the inverters that drive din_l (Q) and din_lb (QB).
# Upright row from its VDDP rail at y = 0. The pMOS halves of the clocked gates are contacted
# on LE and LEB above the rail, the nMOS halves on copies of LE and LEB below the VSS rail,
# and each copy is joined to its line in Metal2.
proc draw_din_latch {} {
    global cell_width
    set w $cell_width

    # LEB, LE and the VDDP rail, 0.21 um high where a via lands
    rect m1 0 0.675 $w 0.885
    rect m1 0 0.285 $w 0.495
    rect m1 0 -0.105 $w 0.105

    # pMOS: QB | Q | VDDP, then Q | S | VDDP | Q | (keeper) | LE | S | LEB | X
    rect pdiff 0.50 -1.09 1.395 -0.29
    rect pdiff 1.605 -0.79 2.50 -0.29
    rect pdiff 2.50 -0.44 3.08 -0.29
    rect pdiff 3.08 -0.59 3.95 -0.29
    foreach x {0.65 1.245} { contact pdc $x -0.44; contact pdc $x -0.78 }
    foreach x {1.755 2.35 3.23 3.80} { contact pdc $x -0.44 }
    rect m1 1.165 -0.86 1.325 -0.10
    rect m1 2.27 -0.36 2.43 -0.10

    # nMOS, bottom-aligned on the VSS side
    rect ndiff 0.50 -2.33 1.395 -1.93
    rect ndiff 1.605 -2.33 2.50 -2.03
    rect ndiff 2.50 -2.33 3.08 -2.18
    rect ndiff 3.08 -2.33 3.38 -2.03
    rect ndiff 3.38 -2.33 3.65 -2.13
    rect ndiff 3.65 -2.33 3.95 -2.03
    foreach x {0.65 1.245} { contact ndc $x -2.13 }
    foreach x {1.755 2.35 3.23 3.80} { contact ndc $x -2.18 }
    rect m1 1.165 -2.51 1.325 -2.05
    rect m1 2.27 -2.51 2.43 -2.10

    # VSS rail, then the copies of LE and LEB
    rect m1 0 -2.72 $w -2.51
    rect m1 0 -3.11 $w -2.90
    rect m1 0 -3.50 $w -3.29

    # shared gates: QB inverter, Q inverter, keeper pull-up and pull-down
    gate 0.99 -2.51 -0.11
    gate 2.095 -2.51 -0.11
    gate 2.635 -2.51 -0.11

    # clocked gates: the pMOS halves up to LE and LEB, the nMOS halves down to their copies
    rect poly 2.88 -0.62 3.01 0.39
    contact pc 2.945 0.39
    rect poly 3.45 -0.77 3.58 0.78
    contact pc 3.515 0.78
    rect poly 2.88 -3.395 3.01 -2.00
    contact pc 2.945 -3.395
    rect poly 3.45 -3.005 3.58 -1.95
    contact pc 3.515 -3.005

    # copies joined to LE and LEB
    via1 1.10 0.39
    via1 1.10 -3.005
    rect m2 0.995 -3.005 1.205 0.39
    via1 3.20 0.78
    via1 3.20 -3.395
    rect m2 3.095 -3.395 3.305 0.78

    # S to the Q inverter, Q back to the keeper and on to the QB inverter
    foreach x {0.65 1.755 3.23 3.80} { rect m1 [expr {$x - 0.08}] -2.26 [expr {$x + 0.08}] -0.36 }
    rect poly 1.945 -1.17 2.245 -0.87
    rect pc 2.015 -1.10 2.175 -0.94
    rect m1 2.015 -1.15 2.175 -0.89
    rect m1 2.015 -1.10 3.31 -0.94
    rect poly 2.485 -1.57 2.785 -1.27
    rect pc 2.555 -1.50 2.715 -1.34
    rect poly 0.84 -1.57 1.14 -1.27
    rect pc 0.91 -1.50 1.07 -1.34
    rect m1 0.91 -1.55 1.07 -1.29
    rect m1 2.555 -1.55 2.715 -1.29
    rect m1 0.91 -1.50 2.825 -1.34

    # X in from the first row; Q and QB up to the write driver
    rect m1 3.72 -0.805 4.025 -0.36  ;# filled out to the via, so that no notch is left
    via1 3.88 -0.70
    via1 2.68 -1.42
    via1 0.60 -0.95
    stack 2.25 0
}

# OUTPUT LATCH
# Transmission gate from X, clocked keeper and the OL inverter, with the CLAMP reset on the
# left. Flipped row from its VSS rail at y = 0: the nMOS halves of the clocked gates are
# contacted on OLE and OLEB above the rail, the pMOS halves on copies below the VDDP rail.
proc draw_output_latch {} {
    global cell_width
    set w $cell_width

    # CLAMP, OLEB, OLE and the VSS rail
    rect m1 0 1.065 $w 1.225
    rect m1 0 0.675 $w 0.885
    rect m1 0 0.285 $w 0.495
    rect m1 0 -0.105 $w 0.105

    # nMOS: OL | CLAMP | VSS, then OLN | OL | VSS | OLN | (keeper) | OLEB | OL | OLE | X
    rect ndiff 0.40 -0.59 1.21 -0.29
    rect ndiff 1.575 -0.59 1.875 -0.29
    rect ndiff 1.875 -0.49 2.20 -0.29
    rect ndiff 2.20 -0.59 2.50 -0.29
    rect ndiff 2.50 -0.44 3.08 -0.29
    rect ndiff 3.08 -0.59 3.38 -0.29
    rect ndiff 3.38 -0.49 3.65 -0.29
    rect ndiff 3.65 -0.59 3.95 -0.29
    foreach x {0.55 1.06 1.725 2.35 3.23 3.80} { contact ndc $x -0.44 }
    rect m1 0.98 -0.36 1.14 -0.10
    rect m1 2.27 -0.36 2.43 -0.10

    # pMOS, bottom-aligned on the VDDP side
    rect pdiff 1.575 -1.81 2.50 -1.51
    rect pdiff 2.50 -1.81 3.08 -1.66
    rect pdiff 3.08 -1.81 3.95 -1.51
    foreach x {1.725 2.35 3.23 3.80} { contact pdc $x -1.66 }
    rect m1 2.27 -2.00 2.43 -1.74

    # VDDP rail, then the copies of OLEB and OLE
    rect m1 0 -2.21 $w -2.00
    rect m1 0 -2.60 $w -2.39
    rect m1 0 -2.99 $w -2.78

    # shared gates: the OL inverter and the keeper's OLN pair
    gate 2.065 -1.99 -0.11
    gate 2.635 -1.99 -0.11

    # CLAMP reset, then the clocked gates
    rect poly 0.74 -0.77 0.87 1.145
    contact pc 0.805 1.145
    rect poly 3.45 -0.67 3.58 0.39
    contact pc 3.515 0.39
    rect poly 2.88 -0.62 3.01 0.78
    contact pc 2.945 0.78
    rect poly 3.45 -2.495 3.58 -1.33
    contact pc 3.515 -2.495
    rect poly 2.88 -2.885 3.01 -1.48
    contact pc 2.945 -2.885

    # copies joined to OLE and OLEB
    via1 1.10 0.39
    via1 1.10 -2.885
    rect m2 0.995 -2.885 1.205 0.39
    via1 3.40 0.78
    via1 3.40 -2.495
    rect m2 3.295 -2.495 3.505 0.78

    # OL to its inverter and the reset, OLN back to the keeper
    foreach x {1.725 3.23 3.80} { rect m1 [expr {$x - 0.08}] -1.74 [expr {$x + 0.08}] -0.36 }
    rect poly 1.915 -1.04 2.215 -0.74
    rect pc 1.985 -0.97 2.145 -0.81
    rect m1 1.985 -1.02 2.145 -0.76
    rect m1 1.985 -0.97 3.31 -0.81
    rect poly 1.45 -0.955 2.00 -0.825
    rect poly 1.15 -1.04 1.45 -0.74
    rect pc 1.22 -0.97 1.38 -0.81
    rect m1 0.47 -0.97 1.43 -0.81
    rect m1 0.47 -0.97 0.63 -0.36
    rect poly 2.40 -1.44 2.70 -1.14
    rect pc 2.47 -1.37 2.63 -1.21
    rect m1 1.645 -1.37 2.68 -1.21  ;# capped along x, since a cap below would come within 0.16 of the VDDP contact

    # X in from the sense amplifier, OLN down to the driver, VDDP
    stack 3.85 -1.05
    via1 2.45 -1.29
    stack 2.95 -2.105

    # VDD rail with the N-well tap for this row and the driver
    rect m1 0 -3.38 $w -3.17
    rect nsd 1.49 -3.48 1.79 -3.07
    rect nsc 1.56 -3.355 1.72 -3.195
    stack 1.64 -3.275
}

# OUTPUT DRIVER
# OLN to DOUT, two fingers each side of a shared supply. Upright row from its VDDP rail at y = 0.
proc draw_output_driver {} {
    global cell_width
    set w $cell_width

    rect m1 0 -0.105 $w 0.105
    rect pdiff 1.59 -0.89 2.91 -0.29
    foreach x {1.74 2.25 2.76} { contact pdc $x -0.59 }
    rect m1 2.17 -0.51 2.33 -0.10

    rect ndiff 1.59 -1.99 2.91 -1.69
    foreach x {1.74 2.25 2.76} { contact ndc $x -1.84 }
    rect m1 2.17 -2.17 2.33 -1.92
    rect m1 0 -2.38 $w -2.17

    gate 1.995 -2.17 -0.11
    gate 2.505 -2.17 -0.11
    rect poly 1.93 -1.56 2.57 -1.26  ;# filled between the fingers, so that the contact leaves no notch
    contact pc 2.25 -1.41
    rect m1 2.105 -1.57 2.395 -1.255  ;# long enough for the Metal1 area rule
    foreach x {1.74 2.76} { rect m1 [expr {$x - 0.08}] -1.92 [expr {$x + 0.08}] -0.51 }

    # the two DOUT sides meet in Metal2 below the VSS rail, clear of the OLN via
    via1 1.74 -1.84
    via1 2.76 -1.84
    rect m2 1.635 -2.73 1.845 -1.84
    rect m2 2.655 -2.73 2.865 -1.84
    rect m2 1.635 -2.73 2.865 -2.52

    # OLN in, VDDP, and substrate taps at both edges of the VSS rail
    via1 2.25 -1.30
    stack 2.95 0
    pair psd 0 -2.52 0.42 -2.03
    pair psc 0.09 -2.355 0.25 -2.195
    edge_vias -2.275
}

# ARRAY
proc draw_array {} {
    global cell_width cell_height rows centre
    set h $cell_height
    for {set row 0} {$row < $rows} {incr row} {
        if {$row % 2 == 0} {
            getcell haspr_cell child 0 0 parent 0 [um [expr {$row * $h}]]
        } else {
            getcell haspr_cell child 0 0 parent 0 [um [expr {($row + 1) * $h}]] v
        }
    }
    for {set row 0} {$row <= $rows} {incr row 2} {
        vgnd_line [expr {$row * $h}]
    }
    for {set row 1} {$row < $rows} {incr row 2} {
        bitline_line [expr {$row * $h}]
    }
    for {set row 1} {$row < $rows} {incr row 2} {
        bitline_contact [expr {$row * $h}]
    }

    # Metal2 along the column
    set top [expr {$rows * $h}]
    pair m2 -0.125 0 0.125 $top
    pair m2 0.765 0 0.975 $top
    pair m2 1.22 0 1.43 $top
    rect m2 [expr {$centre - 0.105}] 0 [expr {$centre + 0.105}] $top
}

# COLUMN WIRING
# Runs between the blocks, in column coordinates. Metal2 carries VSS at both edges and the
# signals between neighbouring blocks, Metal3 carries VDD, VDDP, DIN and the sense amplifier's X.
proc draw_wiring {} {
    global cell_width origin bottom
    set w $cell_width
    set wd $origin(write_driver)
    set d1 $origin(din_delay)
    set d2 $origin(din_latch)
    set ol $origin(output_latch)
    set dr $origin(output_driver)

    # VSS at both edges, on every VSS rail
    pair m2 -0.125 $bottom 0.125 0
    foreach y [list $d1 [expr {$d2 - 2.615}] $ol] {
        edge_vias $y
    }

    # bitlines down to the write driver
    pair m2 0.49 [expr {$wd - 0.45}] 0.70 -2.59

    # din_lb and din_l up from the second latch row to the data gates
    set y [expr {$wd - 1.10}]
    rect m2 0.495 [expr {$y - 0.145}] 1.455 [expr {$y + 0.145}]
    rect m2 0.495 [expr {$d2 - 0.95}] 0.705 $y
    rect m2 2.575 [expr {$y - 0.145}] 3.255 [expr {$y + 0.145}]
    rect m2 2.575 [expr {$d2 - 1.42}] 2.785 $y

    # the latch's own X, from the first row to the second
    rect m2 3.775 [expr {$d2 - 0.70}] 3.985 [expr {$d1 - 1.23}]

    # the sense amplifier's X down to the output latch
    set y [expr {$ol - 1.05}]
    rect m3 3.385 $y 3.585 [expr {$origin(sense) - 0.81}]
    rect m3 3.385 [expr {$y - 0.105}] 3.995 [expr {$y + 0.105}]

    # OLN to the driver
    set y [expr {$dr - 1.30}]
    rect m2 2.345 $y 2.555 [expr {$ol - 1.29}]
    rect m2 2.145 [expr {$y - 0.145}] 2.555 [expr {$y + 0.145}]

    # DOUT and DIN to the bottom edge; DIN rises under the D contact of the first latch row
    rect m2 1.635 $bottom 1.845 [expr {$dr - 2.52}]
    rect m3 0.93 $bottom 1.13 [expr {$d1 - 1.145}]

    # VDD from the precharge rail to the latch taps; the first via steps right to clear VGND
    stack 1.75 -0.425
    stack 1.64 [expr {$d1 - 2.275}]
    rect m3 1.54 [expr {$ol - 3.275}] 1.74 -0.32

    # VDDP from the sense amplifier to the driver, stepping right below the second latch row to
    # clear the OLN run
    stack 2.25 $origin(sense)
    stack 2.25 [expr {$d1 - 1.88}]
    set y [expr {$d2 - 0.75}]
    rect m3 2.15 [expr {$y - 0.10}] 2.35 $origin(sense)
    rect m3 2.15 [expr {$y - 0.10}] 3.05 [expr {$y + 0.10}]
    rect m3 2.85 $dr 3.05 [expr {$y + 0.10}]

    # N-well of the output latch and driver, one region with its tap between them
    rect nwell 1.20 [expr {$dr - 1.20}] $w [expr {$ol - 1.20}]  ;# 0.29 round the tap, 0.24 needed
}

# LABELS
proc edge_label {name y half} {
    port_label $name m1 0 [expr {$y - $half}] 0.10 [expr {$y + $half}]
}

proc draw_labels {} {
    global cell_width cell_height rows origin bottom
    set w $cell_width
    set h $cell_height
    set top [expr {$rows * $h}]

    # wordlines on both edges, storage nodes on each cell
    for {set row 0} {$row < $rows} {incr row} {
        if {$row % 2 == 0} {
            set y0 [expr {$row * $h + 0.97}]
            set y1 [expr {$row * $h + 1.13}]
            set q0 [expr {$row * $h + 0.63}]
            set q1 [expr {$row * $h + 0.79}]
        } else {
            set y0 [expr {($row + 1) * $h - 1.13}]
            set y1 [expr {($row + 1) * $h - 0.97}]
            set q0 [expr {($row + 1) * $h - 0.79}]
            set q1 [expr {($row + 1) * $h - 0.63}]
        }
        port_label WL$row m1 0 $y0 0.10 $y1
        port_label WL$row m1 [expr {$w - 0.10}] $y0 $w $y1
        net_label q$row m1 1.00 $q0 1.20 $q1
        net_label qb$row m1 [expr {$w - 1.20}] $q0 [expr {$w - 1.00}] $q1
    }

    # control lines, on the left edge
    set d2 $origin(din_latch)
    set ol $origin(output_latch)
    edge_label PRE_N -1.76 0.08
    edge_label ISO -2.37 0.08
    edge_label SAE [expr {$origin(sense) - 4.09}] 0.08
    edge_label WDEN [expr {$origin(write_driver) - 0.08}] 0.08
    edge_label LEB [expr {$d2 + 0.78}] 0.105
    edge_label LE [expr {$d2 + 0.39}] 0.105
    edge_label CLAMP [expr {$ol + 1.145}] 0.08
    edge_label OLEB [expr {$ol + 0.78}] 0.105
    edge_label OLE [expr {$ol + 0.39}] 0.105

    # supplies, data and VGND
    port_label VDD m3 0 [expr {$h - 0.10}] 0.10 [expr {$h + 0.10}]
    edge_label VDDP $origin(sense) 0.10
    port_label VSS m2 0 $bottom 0.125 [expr {$bottom + 0.10}]
    port_label VGND m2 1.22 [expr {$top - 0.10}] 1.43 $top
    port_label DIN m3 0.93 $bottom 1.13 [expr {$bottom + 0.10}]
    port_label DOUT m2 1.635 $bottom 1.845 [expr {$bottom + 0.10}]
}

# BUILD
# Each block is drawn from its own origin. The gaps between them are the line and poly spacings.
array set origin {
    sense -3.26
    write_driver -7.80
    din_delay -9.32
    din_latch -12.80
    output_latch -17.71
    output_driver -21.38
}
set bottom -24.11  ;# the foot of the DOUT join under the driver

draw_cell
load haspr_column -force
draw_array
draw_precharge
foreach {block procedure} {sense draw_sense write_driver draw_write_driver din_delay draw_din_delay
                           din_latch draw_din_latch output_latch draw_output_latch
                           output_driver draw_output_driver} {
    set origin_y $origin($block)
    $procedure
}
set origin_y 0
draw_wiring
draw_labels

file mkdir build/layout
select top cell
gds write build/layout/haspr_column.gds
quit -noprompt
