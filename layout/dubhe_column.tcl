# draws the column and its leaf cells into the current folder: magic -dnull -noconsole
# -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc dubhe_column.tcl
# well and substrate ties are nsd/nsc and psd/psc, not ntap/ptap: magic writes nbulay
# under an n-well that holds an ntap, and the kit then reads a narrow well as a pnp

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# square cut centred on x y: 0.16 um for contacts, 0.2 um for vias
proc cut_at {layer x y} {
    if {[string match via* $layer]} {set half 0.1} else {set half 0.08}
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# 0.2 um cut from its lower-left corner; the metal around it is drawn by the caller
proc cut_from {layer x1 y1} {
    rect $layer $x1 $y1 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
}

proc port_on {name index layer x1 y1 x2 y2 use {class inout}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port $name use $use
    port $name class $class
}

# kit or own cell with the lower-left corner of its boundary at x y, in any orientation
proc place {cell x y orient {name ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq "n"} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
    if {$name ne ""} {
        identify $name
    }
}

proc cell_start {name} {
    load $name -silent
    # a rerun starts from an empty cell
    box values -100um -100um 100um 100um
    select area
    delete
    select clear
}

proc cell_finish {name width height} {
    box values 0um 0um [um $width] [um $height]
    set previous [units]
    units internal
    property FIXED_BBOX [box values]
    units {*}$previous
    save $name
}

# 6t cell, 5.76 x 1.20. vssa, vdd and the n-well tie sit on the bottom edge, bl,
# blb and the p-tap on the top edge; shapes on an edge are shared with the cell
# mirrored across it.
proc draw_bitcell {} {
    set width 5.76
    set height 1.20
    cell_start dubhe_bitcell

    # 0.31 from the n-diffusion on either side
    rect nwell 1.80 -0.57 3.98 1.40

    # left nmos: vssa, pull-down, q, access (narrow), bl
    rect ndiff 1.19 -0.15 1.49 0.66
    rect ndiff 1.19 0.66 1.34 1.05
    rect ndiff 1.19 1.05 1.49 1.35
    # right nmos, mirrored about x 2.89
    rect ndiff 4.29 -0.15 4.59 0.66
    rect ndiff 4.44 0.66 4.59 1.05
    rect ndiff 4.29 1.05 4.59 1.35
    # pull-ups, 0.15 wide under the gate, widened 0.07 from it for the contacts
    rect pdiff 2.11 -0.15 2.41 0.15
    rect pdiff 2.26 0.15 2.41 0.79
    rect pdiff 2.11 0.79 2.41 1.09
    rect pdiff 3.37 -0.15 3.67 0.15
    rect pdiff 3.37 0.15 3.52 0.79
    rect pdiff 3.37 0.79 3.67 1.09
    # n-well tie on nsd, not ntap: magic writes nbulay under an n-well holding an
    # ntap and reads a narrow one back as a pnp. 0.33 from both pull-up gates
    # (psd encloses a gate by 0.3), tall enough that the psd hole around it in a
    # mirrored pair reaches 0.25 um2
    rect nsd 2.74 -0.33 3.04 0.33
    # p-tap to vss, large enough for the psd minimum area
    rect ptap 0.25 0.98 0.71 1.42

    # qb gate: left pull-down, left pull-up, contact pad
    rect poly 1.01 0.19 1.85 0.32
    rect poly 1.70 0.22 2.59 0.72
    rect poly 2.48 0.42 2.78 0.72
    # q gate: right pull-down, right pull-up, contact pad above
    rect poly 3.93 0.19 4.77 0.32
    rect poly 3.17 0.22 4.08 0.72
    rect poly 3.17 0.70 3.30 0.81
    rect poly 2.98 0.79 3.30 1.09
    # word line gates with their contact pads outside
    rect poly 0.82 0.73 1.52 0.86
    rect poly 0.82 0.62 1.12 0.92
    rect poly 4.26 0.73 4.96 0.86
    rect poly 4.66 0.62 4.96 0.92

    # metal1
    # vssa from the left pull-down to its via, vdd rail, vssa from the right one
    rect m1 1.21 -0.08 1.995 0.08
    rect m1 1.785 -0.145 1.995 0.145
    rect m1 2.175 -0.145 3.745 0.145
    rect m1 4.31 -0.08 5.295 0.08
    rect m1 5.085 -0.145 5.295 0.145
    # q: left drains to the q gate contact
    rect m1 1.26 0.38 1.42 0.64
    rect m1 1.26 0.43 1.94 0.59
    rect m1 1.78 0.43 1.94 1.02
    rect m1 1.78 0.86 3.26 1.02
    # qb: right drains to the qb gate contact
    rect m1 4.36 0.38 4.52 0.64
    rect m1 2.50 0.49 4.52 0.65
    rect m1 3.44 0.49 3.60 1.07
    # word line contacts
    rect m1 0.83 0.55 1.075 0.93
    rect m1 4.705 0.55 4.95 0.93
    # bl, blb and vss on the top edge
    rect m1 1.21 1.055 1.585 1.345
    rect m1 4.195 1.055 4.57 1.345
    rect m1 0.30 1.095 0.74 1.305

    # contacts
    foreach {x y} {1.34 0 1.34 0.51 1.34 1.20 4.44 0 4.44 0.51 4.44 1.20} {
        cut_at ndc $x $y
    }
    foreach {x y} {2.26 0 2.26 0.94 3.52 0 3.52 0.94} {
        cut_at pdc $x $y
    }
    cut_at nsc 2.89 0
    cut_at ptapc 0.48 1.20
    foreach {x y} {2.63 0.57 3.13 0.94 0.97 0.77 4.81 0.77} {
        cut_at pc $x $y
    }

    # metal2: bit line tracks, word line and supply pads
    rect m2 1.30 0 1.58 1.345
    rect m2 4.18 0 4.46 1.345
    rect m2 0.87 0.26 1.09 0.92
    rect m2 4.69 0.26 4.91 0.92
    rect m2 0.18 1.055 0.68 1.345
    rect m2 1.79 -0.145 2.29 0.145
    rect m2 5.09 -0.145 5.59 0.145
    # vdd goes up on metal2 to its strap via on the top edge
    rect m2 3.50 -0.145 3.70 1.345

    # metal3: word line, vssa rail on the bottom edge, vss and vdd pads on the top
    rect m3 0 0.40 $width 0.70
    rect m3 1.79 -0.145 5.29 0.145
    rect m3 0.30 1.055 0.80 1.345
    rect m3 3.35 1.055 3.85 1.345

    # metal4 straps
    rect m4 0.18 -0.145 0.78 1.345
    rect m4 1.86 -0.145 2.46 1.345
    rect m4 3.30 -0.145 3.90 1.345

    # vias
    foreach {x y} {1.44 1.20 4.32 1.20 0.97 0.77 4.81 0.77 3.60 0} {
        cut_at via1 $x $y
    }
    foreach {x y} {0.97 0.55 4.81 0.55} {
        cut_at via2 $x $y
    }
    foreach {x y} {0.48 1.20 1.89 0 5.19 0} {
        cut_at via1 $x $y
        cut_at via2 $x $y
    }
    cut_at via3 0.48 1.20
    cut_at via3 2.16 0
    cut_at via2 3.60 1.20
    cut_at via3 3.60 1.20

    port_on BL 1 metal2 1.30 0 1.58 $height signal
    port_on BLB 2 metal2 4.18 0 4.46 $height signal
    port_on WL 3 metal3 0 0.40 $width 0.70 signal
    port_on VDD 4 metal4 3.30 0 3.90 $height power
    port_on VSSA 5 metal4 1.86 0 2.46 $height ground
    port_on VSS 6 metal4 0.18 0 0.78 $height ground

    cell_finish dubhe_bitcell $width $height
}

# precharge and equaliser, 5.76 x 1.80, mirror image about x 2.88 except the
# vdd via stack under its strap
proc draw_precharge {} {
    set width 5.76
    set height 1.80
    cell_start dubhe_precharge

    rect nwell 0.83 0.03 4.93 1.79

    # bl and blb pull-ups, drains below the gate line, sources above
    rect pdiff 1.14 0.34 1.74 1.18
    rect pdiff 4.02 0.34 4.62 1.18
    # equaliser across the centre line, gate from the gate line down
    rect pdiff 2.475 0.34 3.285 0.64
    # n-well tie on nsd as in the bitcell
    rect nsd 2.73 1.13 3.03 1.55

    rect poly 0.96 0.71 4.80 0.84
    rect poly 2.815 0.16 2.945 0.84
    rect poly 2.73 0.71 3.03 1.03

    # bl and blb rows, gate contact, vdd rail
    rect m1 1.295 0.385 2.755 0.595
    rect m1 3.005 0.385 4.465 0.595
    rect m1 2.67 0.775 3.09 0.995
    rect m1 1.36 0.90 1.52 1.47
    rect m1 4.24 0.90 4.40 1.47
    rect m1 1.36 1.21 4.40 1.47

    foreach {x y} {1.44 0.49 4.32 0.49 2.625 0.49 3.135 0.49 1.44 1.03 4.32 1.03} {
        cut_at pdc $x $y
    }
    cut_at nsc 2.88 1.34
    cut_at pc 2.88 0.88

    rect m2 1.30 0 1.58 $height
    rect m2 4.18 0 4.46 $height
    rect m2 2.78 0.30 2.98 1.025
    rect m2 3.50 0.98 3.70 1.70

    rect m3 0 0.30 $width 0.60
    rect m3 3.35 1.195 3.85 1.485

    rect m4 3.30 0 3.90 $height

    cut_at via1 1.44 0.49
    cut_at via1 4.32 0.49
    cut_at via1 2.88 0.88
    cut_at via2 2.88 0.45
    foreach layer {via1 via2 via3} {
        cut_at $layer 3.60 1.34
    }

    port_on BL 1 metal2 1.30 0 1.58 $height signal
    port_on BLB 2 metal2 4.18 0 4.46 $height signal
    port_on PCH_B 3 metal3 0 0.30 $width 0.60 signal
    port_on VDD 4 metal4 3.30 0 3.90 $height power

    cell_finish dubhe_precharge $width $height
}

# kit cells up to y 9.36, pull-down stacks above them
proc draw_write_driver {} {
    set width 5.76
    set height 11.14
    cell_start dubhe_write_driver

    # kit cells on their side: vss rail at x 0.48, vdd rail at x 4.26
    box values 0.48um 0.24um 0.48um 0.24um
    getcell sg13g2_dllrq_1 90v
    identify xlatch
    box values 0.48um 7.92um 0.48um 7.92um
    getcell sg13g2_inv_1 90v
    identify xinv

    # pull-down stacks, drain row at the bottom, vssa row at the top
    # bottom edge 0.31 um above the n-well of the inverter
    rect ndiff 0.94 9.91 1.94 11.03
    rect ndiff 3.82 9.91 4.82 11.03
    foreach x {1.02 1.36 1.70 3.90 4.24 4.58} {
        rect ndc $x 9.98 [expr {$x + 0.16}] 10.14
        rect ndc $x 10.80 [expr {$x + 0.16}] 10.96
    }
    # wen gate, shared by both stacks, contact on the centre line
    rect poly 0.76 10.25 5.00 10.38
    rect poly 2.73 10.165 3.03 10.465
    rect pc 2.80 10.235 2.96 10.395
    # data gates, contacts on the outer sides
    rect poly 0.49 10.56 2.12 10.69
    rect poly 0.49 10.56 0.79 10.86
    rect pc 0.56 10.63 0.72 10.79
    rect poly 3.64 10.56 5.27 10.69
    rect poly 4.97 10.56 5.27 10.86
    rect pc 5.04 10.63 5.20 10.79

    # metal1
    rect m1 0.97 9.955 1.91 10.165
    rect m1 3.85 9.955 4.79 10.165
    rect m1 2.655 10.21 3.105 10.42
    rect m1 0.97 10.775 4.79 10.985
    # dlb from the inverter output to the bl data gate
    rect m1 1.09 8.85 1.30 9.755
    rect m1 0.535 9.545 1.30 9.755
    rect m1 0.535 9.545 0.745 10.84
    # dl from the latch output over the inverter on metal2, then to the blb data gate
    rect m1 3.25 9.545 5.225 9.755
    rect m1 5.015 9.545 5.225 10.84
    # latch q to inverter a
    rect m1 2.00 7.495 2.33 8.545
    # vddp rail to its strap
    rect m1 4.04 4.85 5.43 5.15

    # metal2: bitline tracks, then local wires clear of them
    rect m2 1.30 0 1.58 $height
    rect m2 4.18 0 4.46 $height
    rect m2 2.095 1.065 3.025 1.275
    rect m2 2.04 1.50 2.44 1.90
    rect m2 1.95 6.465 2.45 6.925
    rect m2 3.30 7.345 3.50 9.80
    rect m2 2.68 10.115 3.08 10.515
    rect m2 1.96 10.58 2.36 10.985
    rect m2 0.28 4.80 0.68 5.20
    rect m2 5.08 4.80 5.48 5.20

    # metal3: control lines across the column, d pad, supply pads
    rect m3 0 1.55 $width 1.85
    rect m3 0 10.165 $width 10.465
    rect m3 0 6.42 $width 6.72
    rect m3 2.58 0.92 3.18 1.30
    rect m3 1.86 10.68 2.46 10.985
    rect m3 0.33 4.75 0.63 5.25
    rect m3 5.13 4.75 5.43 5.25

    # metal4 supply straps
    rect m4 0.18 0 0.78 $height
    rect m4 1.86 0 2.46 $height
    rect m4 4.98 0 5.58 $height

    # vias
    cut_from via1 1.34 9.96
    cut_from via1 4.22 9.96
    cut_from via1 2.78 10.215
    cut_from via2 2.78 10.215
    cut_from via1 2.06 10.78
    cut_from via2 2.06 10.78
    cut_from via3 2.06 10.78
    cut_from via1 2.14 1.07
    cut_from via2 2.78 1.07
    cut_from via1 2.14 1.60
    cut_from via2 2.14 1.60
    # reset_b up to the iso_b line
    cut_from via1 1.995 6.47
    cut_from via2 1.995 6.47
    cut_from via1 3.30 7.39
    cut_from via1 3.30 9.55
    foreach layer {via1 via2 via3} {
        cut_from $layer 0.38 4.90
        cut_from $layer 5.18 4.90
    }

    port_on BL 1 metal2 1.30 0 1.58 $height signal
    port_on BLB 2 metal2 4.18 0 4.46 $height signal
    port_on D 3 metal3 2.58 0.92 3.18 1.30 signal
    port_on WEN 4 metal3 0 10.165 $width 10.465 signal
    port_on CLK 5 metal3 0 1.55 $width 1.85 signal
    port_on VDDP 6 metal4 4.98 0 5.58 $height power
    port_on VSSA 7 metal4 1.86 0 2.46 $height ground
    port_on VSS 8 metal4 0.18 0 0.78 $height ground
    port_on ISO_B 9 metal3 0 6.42 $width 6.72 signal

    cell_finish dubhe_write_driver $width $height
}

# contact strip, metal1 0.05 past its ends
proc sense_cont {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    } else {
        rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
}

# via from metal n to n+1, metals 0.05 past it along dir
proc sense_via {n x y {dir h}} {
    if {$dir eq "h"} {
        lassign {0.15 0.11} dx dy
    } else {
        lassign {0.11 0.15} dx dy
    }
    foreach layer [list m$n m[expr {$n + 1}]] {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via stack; pads between meet the minimum area
proc sense_stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        sense_via $n $x $y v
        if {$n > $from} {
            rect m$n [expr {$x - 0.18}] [expr {$y - 0.21}] [expr {$x + 0.18}] [expr {$y + 0.21}]
        }
    }
}

proc draw_sense_amp {} {
    cell_start dubhe_sense_amp
    set width 5.76
    set height 25.60

    # the latch's outl side is drawn on the right: inl (from BL) and the
    # x2 drains then share the left side and nothing crosses at the pair

    # row 1, upside down: x4 nand, x5 inv, x3 nand
    place sg13g2_nand2_1 0 0.39 v
    place sg13g2_inv_2 1.92 0.39 180
    place sg13g2_nand2_1 3.84 0.39 v
    # row 2: x2 buf, latch clear, x1 buf
    place sg13g2_buf_1 0 4.17 n
    place sg13g2_buf_1 3.84 4.17 n

    # VDDP well, row 2 and latch pmos
    rect nwell 0 5.92 $width 10.97

    # VDDP rail over the row 2 gap
    rect nsd 1.92 7.80 3.84 8.10
    sense_cont nsc 2.00 7.87 3.76 8.03
    rect m1 1.92 7.73 3.84 8.17

    # XMCLR, source below, drain above
    rect ndiff 2.38 4.55 3.38 5.36
    rect poly 1.91 4.89 3.56 5.02
    rect poly 1.91 4.80 2.21 5.10
    rect pc 1.98 4.87 2.14 5.03
    rect m1 1.91 4.79 2.21 5.11
    sense_cont ndc 2.45 4.62 3.31 4.78
    rect m1 2.40 4.39 3.36 4.78
    sense_cont ndc 2.45 5.13 3.31 5.29
    rect m1 2.40 5.07 3.36 5.36

    # latch pmos XM6 and XM5; resets XM8, XM7 below XM10, XM9
    foreach {x1 x2} {0.34 2.00 3.76 5.42} {
        rect pdiff $x1 8.45 $x2 10.45
    }
    rect pdiff 2.22 8.45 3.54 9.45
    rect pdiff 2.22 9.66 3.54 10.66
    foreach x {0.68 1.36 4.10 4.78} {
        rect poly $x 8.27 [expr {$x + 0.30}] 10.78
    }
    foreach x {2.56 3.07} {
        rect poly $x 8.27 [expr {$x + 0.13}] 10.80
    }
    rect poly 2.56 10.75 3.20 11.05
    rect pc 2.80 10.82 2.96 10.98
    rect m1 2.75 10.82 3.01 11.23
    foreach x {0.41 1.09 1.77 3.83 4.51 5.19} {
        sense_cont pdc $x 8.52 [expr {$x + 0.16}] 10.38
    }
    foreach x {2.29 2.80 3.31} {
        sense_cont pdc $x 8.52 [expr {$x + 0.16}] 9.38
        sense_cont pdc $x 9.73 [expr {$x + 0.16}] 10.59
    }
    # VDDP columns to the rail
    foreach x {0.41 1.77 3.83 5.19} {
        rect m1 $x 7.73 [expr {$x + 0.16}] 10.43
    }
    rect m1 2.80 7.73 2.96 10.64

    # latch nmos XM4 and XM3, two rows of two fingers
    foreach {x1 x2} {0.66 2.52 3.24 5.10} {
        rect ndiff $x1 11.28 $x2 13.28
        rect ndiff $x1 13.49 $x2 15.49
    }
    foreach x {1.00 1.78 3.58 4.36} {
        rect poly $x 10.74 [expr {$x + 0.40}] 15.67
    }
    foreach x {0.73 1.51 2.29 3.31 4.09 4.87} {
        sense_cont ndc $x 11.35 [expr {$x + 0.16}] 13.21
        sense_cont ndc $x 13.56 [expr {$x + 0.16}] 15.42
    }
    rect m1 1.51 10.85 1.67 15.47
    rect m1 4.09 10.85 4.25 15.47
    # x2 and x1 columns and straps
    rect m1 0.73 11.30 0.89 15.95
    rect m1 4.87 11.30 5.03 15.95
    rect m1 2.29 9.68 2.45 15.95
    rect m1 3.31 9.68 3.47 15.95
    rect m1 0.73 15.75 2.45 15.95
    rect m1 3.31 15.75 5.03 15.95

    # gate bars: outl on the left, outr on the right
    rect poly 0.40 10.74 2.18 11.04
    rect poly 3.58 10.74 5.36 11.04
    rect pc 0.47 10.81 0.63 10.97
    rect pc 5.13 10.81 5.29 10.97
    rect m1 0.40 10.78 0.70 11.10
    rect m1 5.06 10.78 5.36 11.10
    # pmos drains to nmos drains
    rect m1 1.09 10.38 1.25 11.05
    rect m1 1.09 10.85 1.67 11.05
    rect m1 4.51 10.38 4.67 11.05
    rect m1 4.09 10.85 4.67 11.05

    # cross-coupling: outl on metal3, outr on metal2
    sense_via 1 0.55 10.94 h
    sense_via 2 0.55 10.94 h
    rect m2 0.40 10.83 0.70 11.31
    rect m3 0.40 10.83 4.32 11.05
    sense_via 2 4.17 10.94 h
    sense_via 1 4.17 10.94 h
    rect m2 4.02 10.83 4.32 11.31
    sense_via 1 5.21 10.94 h
    rect m2 5.10 9.89 5.32 11.05
    rect m2 2.26 9.89 5.32 10.11
    rect m2 2.26 8.89 2.48 10.11
    # outr and outl to the resets and buffers
    sense_via 1 1.17 9.00 h
    sense_via 1 2.37 9.00 h
    rect m2 0.83 8.89 2.48 9.11
    rect m2 0.83 6.16 1.05 9.11
    rect m2 0.37 6.16 1.05 6.38
    sense_via 1 0.48 6.27 h
    sense_via 1 3.39 9.00 h
    sense_via 1 4.59 9.00 h
    rect m2 3.28 8.89 4.74 9.11
    rect m2 4.52 6.16 4.74 9.11
    rect m2 4.21 6.16 4.74 6.38
    sense_via 1 4.32 6.27 h

    # SAE up the centre line
    sense_via 1 2.88 11.08 v
    rect m2 2.77 10.93 2.99 25.60

    # tail XM0 and lower dummy, gates along x
    set y 16.12
    rect ndiff 1.88 $y 3.88 [expr {$y + 1.32}]
    sense_cont ndc 2.02 [expr {$y + 0.07}] 3.81 [expr {$y + 0.23}]
    rect poly 1.51 [expr {$y + 0.34}] 4.06 [expr {$y + 0.47}]
    rect poly 1.51 [expr {$y + 0.25}] 1.81 [expr {$y + 0.55}]
    rect pc 1.58 [expr {$y + 0.32}] 1.74 [expr {$y + 0.48}]
    sense_cont ndc 2.02 [expr {$y + 0.58}] 3.81 [expr {$y + 0.74}]
    rect poly 1.70 [expr {$y + 0.85}] 4.25 [expr {$y + 0.98}]
    rect poly 3.95 [expr {$y + 0.76}] 4.25 [expr {$y + 1.06}]
    rect pc 4.02 [expr {$y + 0.83}] 4.18 [expr {$y + 0.99}]
    sense_cont ndc 1.95 [expr {$y + 1.09}] 3.81 [expr {$y + 1.25}]
    rect m1 3.80 [expr {$y + 0.58}] 4.23 [expr {$y + 0.74}]
    rect m1 3.80 [expr {$y + 1.09}] 4.23 [expr {$y + 1.25}]
    rect m1 3.97 [expr {$y + 0.53}] 4.23 [expr {$y + 1.30}]
    # XM0 gate, tail spine, VSS
    sense_via 1 1.66 [expr {$y + 0.40}] v
    rect m1 1.55 [expr {$y + 0.13}] 1.77 [expr {$y + 0.55}]
    rect m2 1.51 [expr {$y + 0.29}] 2.99 [expr {$y + 0.51}]
    sense_via 1 3.40 [expr {$y + 0.15}] h
    rect m2 3.29 [expr {$y + 0.04}] 3.51 21.99
    sense_via 1 2.20 [expr {$y + 1.17}] h
    rect m2 0.30 [expr {$y + 1.06}] 2.35 [expr {$y + 1.28}]
    sense_stack 0.48 [expr {$y + 1.17}] 2 4

    # input pair, common centroid in y: XM1 (A) and XM2 (B) as A A B B B B A A;
    # tail rows at both ends give x1 and x2 equal drain rows
    set y 17.65
    rect ndiff 1.88 $y 3.88 [expr {$y + 4.38}]
    foreach {k net} {0 t 1 x1 2 t 3 x2 4 t 5 x2 6 t 7 x1 8 t} {
        set r [expr {$y + 0.07 + 0.51 * $k}]
        rect ndc 1.95 $r 3.81 [expr {$r + 0.16}]
        switch $net {
            x1 {rect m1 1.90 $r 4.71 [expr {$r + 0.16}]}
            x2 {rect m1 1.05 $r 3.86 [expr {$r + 0.16}]}
            t {
                rect m1 1.90 $r 3.86 [expr {$r + 0.16}]
                sense_via 1 3.40 [expr {$r + 0.08}] h
            }
        }
    }
    foreach {k gate} {1 A 2 A 3 B 4 B 5 B 6 B 7 A 8 A} {
        set g [expr {$y + 0.34 + 0.51 * ($k - 1)}]
        if {$gate eq "A"} {
            rect poly 1.00 $g 4.06 [expr {$g + 0.13}]
        } else {
            rect poly 1.70 $g 4.76 [expr {$g + 0.13}]
        }
    }
    # gate bars, inl left and inr right
    rect poly 1.00 [expr {$y + 0.34}] 1.30 22.37
    rect poly 4.46 [expr {$y + 0.34}] 4.76 22.37
    rect pc 1.07 22.14 1.23 22.30
    rect pc 4.53 22.14 4.69 22.30
    # drain spines to the nmos straps
    rect m1 1.05 15.75 1.25 [expr {$y + 3.80}]
    rect m1 4.51 15.75 4.71 [expr {$y + 3.80}]

    # upper dummy
    set y 22.24
    rect ndiff 1.88 $y 3.88 [expr {$y + 0.81}]
    rect ndc 1.95 [expr {$y + 0.07}] 3.81 [expr {$y + 0.23}]
    rect ndc 1.95 [expr {$y + 0.58}] 3.81 [expr {$y + 0.74}]
    rect m1 1.53 [expr {$y + 0.07}] 3.86 [expr {$y + 0.23}]
    rect m1 1.53 [expr {$y + 0.58}] 3.86 [expr {$y + 0.74}]
    rect poly 1.51 [expr {$y + 0.34}] 4.06 [expr {$y + 0.47}]
    rect poly 1.51 [expr {$y + 0.25}] 1.81 [expr {$y + 0.55}]
    rect pc 1.58 [expr {$y + 0.32}] 1.74 [expr {$y + 0.48}]
    rect m1 1.53 [expr {$y - 0.05}] 1.79 [expr {$y + 0.74}]
    sense_via 1 1.66 [expr {$y + 0.11}] h
    rect m2 0.30 [expr {$y + 0.00}] 1.81 [expr {$y + 0.22}]
    sense_stack 0.48 [expr {$y + 0.11}] 2 4

    # pull-downs XMPDL and XMPDR; the 0.15 channel widens to the contacts
    set y 23.27
    foreach {pad1 narrow gate pad2} {1.30 1.60 1.67 1.87 3.59 3.89 3.96 4.16} {
        rect ndiff $pad1 $y [expr {$pad1 + 0.30}] [expr {$y + 0.30}]
        rect ndiff $narrow [expr {$y + 0.07}] [expr {$narrow + 0.27}] [expr {$y + 0.22}]
        rect ndiff $pad2 $y [expr {$pad2 + 0.30}] [expr {$y + 0.30}]
        rect poly $gate [expr {$y - 0.11}] [expr {$gate + 0.13}] [expr {$y + 0.76}]
        rect poly [expr {$gate - 0.08}] [expr {$y + 0.46}] [expr {$gate + 0.22}] [expr {$y + 0.76}]
        rect pc [expr {$gate - 0.01}] [expr {$y + 0.53}] [expr {$gate + 0.15}] [expr {$y + 0.69}]
        rect ndc [expr {$pad1 + 0.07}] [expr {$y + 0.07}] [expr {$pad1 + 0.23}] [expr {$y + 0.23}]
        rect ndc [expr {$pad2 + 0.07}] [expr {$y + 0.07}] [expr {$pad2 + 0.23}] [expr {$y + 0.23}]
        sense_stack [expr {$gate + 0.07}] [expr {$y + 0.61}] 1 3
        rect m1 [expr {$gate - 0.08}] [expr {$y + 0.46}] [expr {$gate + 0.22}] [expr {$y + 0.77}]
        rect m3 [expr {$gate - 0.04}] [expr {$y + 0.46}] [expr {$gate + 0.18}] 24.37
    }
    rect m1 1.05 [expr {$y + 0.07}] 1.58 [expr {$y + 0.23}]
    rect m1 1.89 22.82 2.15 [expr {$y + 0.28}]
    rect m1 3.61 22.82 3.87 [expr {$y + 0.28}]
    rect m1 4.18 [expr {$y + 0.07}] 4.71 [expr {$y + 0.23}]
    # inl and inr
    rect m1 1.05 22.14 1.25 24.45
    rect m1 4.51 22.14 4.71 24.45
    rect m1 1.02 22.14 1.28 22.30
    rect m1 4.48 22.14 4.74 22.30

    # ISO line and its branch to XMCLR
    rect m3 0 24.07 $width 24.37
    rect m3 4.57 4.80 4.83 24.37
    sense_stack 2.06 4.95 1 3
    rect m3 1.88 4.80 4.83 5.10
    # qs from XMCLR
    sense_via 1 3.20 5.22 h
    rect m2 3.05 5.11 4.91 5.33
    rect m2 4.69 1.48 4.91 5.33

    # isolation pmos XMISL and XMISR in the VDD well
    set y 24.22
    rect nwell 0.83 23.91 4.93 25.51
    foreach {x1 pcx} {1.14 1.95 4.02 4.83} {
        rect pdiff $x1 $y [expr {$x1 + 0.60}] [expr {$y + 0.98}]
        rect poly [expr {$x1 - 0.18}] [expr {$y + 0.34}] [expr {$pcx + 0.23}] [expr {$y + 0.64}]
        rect poly [expr {$pcx - 0.07}] [expr {$y + 0.34}] [expr {$pcx + 0.23}] [expr {$y + 0.98}]
        rect pc $pcx [expr {$y + 0.75}] [expr {$pcx + 0.16}] [expr {$y + 0.91}]
        sense_cont pdc [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x1 + 0.53}] [expr {$y + 0.23}]
        sense_cont pdc [expr {$x1 + 0.07}] [expr {$y + 0.75}] [expr {$x1 + 0.53}] [expr {$y + 0.91}]
        set cx [expr {$pcx + 0.08}]
        sense_via 1 $cx [expr {$y + 0.83}] v
        rect m1 [expr {$cx - 0.11}] [expr {$y + 0.58}] [expr {$cx + 0.11}] [expr {$y + 1.03}]
        rect m2 [expr {$cx - 0.12}] [expr {$y + 0.33}] [expr {$cx + 0.12}] [expr {$y + 0.98}]
        sense_via 2 $cx [expr {$y + 0.48}] v
        rect m3 [expr {$cx - 0.11}] 24.37 [expr {$cx + 0.11}] [expr {$y + 0.63}]
    }
    sense_via 1 1.44 [expr {$y + 0.83}] h
    sense_via 1 4.32 [expr {$y + 0.83}] h
    # VDD well tie
    rect nsd 2.30 [expr {$y + 0.20}] 3.68 [expr {$y + 0.80}]
    sense_cont nsc 2.37 [expr {$y + 0.50}] 3.61 [expr {$y + 0.66}]
    rect m1 2.32 [expr {$y + 0.43}] 3.71 [expr {$y + 0.73}]
    sense_stack 3.60 [expr {$y + 0.58}] 1 4

    # SAE line
    rect m3 0 25.30 $width 25.60
    sense_via 2 2.88 25.45 v

    # bit lines
    rect m2 1.30 24.90 1.58 $height
    rect m2 4.18 24.90 4.46 $height

    # sn and rn
    sense_via 1 5.28 2.49 h
    sense_via 1 5.29 6.70 v
    rect m2 5.17 2.38 5.40 6.85
    sense_via 1 1.44 2.49 h
    sense_via 1 1.45 6.70 v
    rect m2 1.33 2.38 1.56 6.85
    # qs
    sense_via 1 4.80 1.59 v
    rect m2 0.37 1.48 4.91 1.70
    sense_via 1 0.48 2.49 v
    rect m2 0.37 1.48 0.59 2.64
    # qn
    sense_via 1 0.96 2.04 h
    rect m2 0.85 1.93 4.43 2.15
    sense_via 1 3.39 2.49 v
    rect m2 3.28 1.93 3.50 2.64
    sense_via 1 4.32 2.49 v
    rect m2 4.21 1.93 4.43 2.64
    # Q down to the bottom edge
    rect m1 2.81 0.99 3.03 1.29
    rect m2 2.75 0.80 3.09 1.25
    rect via1 2.82 1.04 3.02 1.24
    rect via2 2.82 1.04 3.02 1.24
    rect m3 2.77 0 3.07 1.25

    # supply straps and stacks
    rect m4 0.18 0 0.78 $height
    rect m4 3.30 0 3.90 $height
    rect m4 4.98 0 5.58 $height
    sense_stack 0.48 4.17 1 4
    sense_stack 5.28 0.39 1 4
    sense_stack 5.28 7.95 1 4

    # ports
    port_on BL 1 m2 1.30 25.40 1.58 25.60 signal input
    port_on BLB 2 m2 4.18 25.40 4.46 25.60 signal input
    port_on SAE 3 m3 0 25.30 0.30 25.60 signal input
    port_on ISO 4 m3 0 24.07 0.30 24.37 signal input
    port_on Q 5 m3 2.77 0 3.07 0.30 signal output
    port_on VDD 6 m4 3.30 25.00 3.90 25.60 power inout
    port_on VDDP 7 m4 4.98 25.00 5.58 25.60 power inout
    port_on VSS 8 m4 0.18 25.00 0.78 25.60 ground inout

    select clear
    cell_finish dubhe_sense_amp $width $height
}

# column, bottom to top: sense amplifier, write driver, 16 bitcells mirrored in pairs,
# precharge. gaps between different cells keep their wells and implants apart and are
# crossed by the bitline tracks and the supply straps
proc draw_column {} {
    set width 5.76
    set gap 1.0
    set sense_top 25.60
    set write_bottom [expr {$sense_top + $gap}]
    set write_top [expr {$write_bottom + 11.14}]
    # 1.2 um here: the write driver's vddp well and the bitcells' vdd well need 1.8 um (NW.b1)
    set cells_bottom [expr {$write_top + 1.2}]
    set pitch 1.20
    set cells_top [expr {$cells_bottom + 16 * $pitch}]
    # 1.3 um here: the last bitcell's well reaches 0.57 um past its edge
    set precharge_bottom [expr {$cells_top + 1.3}]
    set height [expr {$precharge_bottom + 1.80}]

    cell_start dubhe_column
    place dubhe_sense_amp 0 0 n xsense
    place dubhe_write_driver 0 $write_bottom n xwrite
    for {set row 0} {$row < 16} {incr row} {
        # odd rows flipped in y, so each pair shares its bitline and vdd edges
        set orient [expr {$row % 2 ? "v" : "n"}]
        place dubhe_bitcell 0 [expr {$cells_bottom + $row * $pitch}] $orient xcell$row
    }
    place dubhe_precharge 0 $precharge_bottom n xprecharge

    # bitline pair, one metal, symmetric about the centre line, from the sense amplifier's inputs up
    rect m2 1.30 24.90 1.58 $height
    rect m2 4.18 24.90 4.46 $height

    # supply straps across the gaps, each over the cells that use it
    rect m4 0.18 0 0.78 $cells_top
    rect m4 1.86 $write_bottom 2.46 $cells_top
    rect m4 3.30 0 3.90 $height
    rect m4 4.98 0 5.58 $write_top

    # ports, labelled in this cell on metal drawn here
    port_on BL 1 m2 1.30 [expr {$height - 0.3}] 1.58 $height signal
    port_on BLB 2 m2 4.18 [expr {$height - 0.3}] 4.46 $height signal
    for {set row 15} {$row >= 0} {incr row -1} {
        if {$row % 2} {
            set y [expr {$cells_bottom + ($row + 1) * $pitch - 0.70}]
        } else {
            set y [expr {$cells_bottom + $row * $pitch + 0.40}]
        }
        rect m3 0 $y 0.30 [expr {$y + 0.30}]
        port_on WL\[$row\] [expr {18 - $row}] m3 0 $y 0.30 [expr {$y + 0.30}] signal
    }
    set y [expr {$precharge_bottom + 0.30}]
    rect m3 0 $y 0.30 [expr {$y + 0.30}]
    port_on PCH_B 19 m3 0 $y 0.30 [expr {$y + 0.30}] signal
    rect m3 2.58 [expr {$write_bottom + 0.92}] 3.18 [expr {$write_bottom + 1.30}]
    port_on D 20 m3 2.58 [expr {$write_bottom + 0.92}] 3.18 [expr {$write_bottom + 1.30}] signal
    set y [expr {$write_bottom + 10.165}]
    rect m3 0 $y 0.30 [expr {$y + 0.30}]
    port_on WEN 21 m3 0 $y 0.30 [expr {$y + 0.30}] signal
    set y [expr {$write_bottom + 1.55}]
    rect m3 0 $y 0.30 [expr {$y + 0.30}]
    port_on CLK 22 m3 0 $y 0.30 [expr {$y + 0.30}] signal
    rect m3 0 25.30 0.30 25.60
    port_on SAE 23 m3 0 25.30 0.30 25.60 signal
    rect m3 0 24.07 0.30 24.37
    port_on ISO 24 m3 0 24.07 0.30 24.37 signal
    set y [expr {$write_bottom + 6.42}]
    rect m3 0 $y 0.30 [expr {$y + 0.30}]
    port_on ISO_B 25 m3 0 $y 0.30 [expr {$y + 0.30}] signal
    rect m3 2.77 0 3.07 0.30
    port_on Q 26 m3 2.77 0 3.07 0.30 signal output
    port_on VDD 27 m4 3.30 [expr {$height - 0.6}] 3.90 $height power
    port_on VDDP 28 m4 4.98 0 5.58 0.6 power
    port_on VSSA 29 m4 1.86 $write_bottom 2.46 [expr {$write_bottom + 0.6}] ground
    port_on VSS 30 m4 0.18 0 0.78 0.6 ground

    cell_finish dubhe_column $width $height
}

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
draw_bitcell
draw_precharge
draw_write_driver
draw_sense_amp
draw_column
foreach name {dubhe_bitcell dubhe_precharge dubhe_write_driver dubhe_sense_amp dubhe_column} {
    load $name
    gds write $name.gds
}
quit -noprompt
