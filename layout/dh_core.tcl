# ---------------------------------------------------------------------------
# dh_core.tcl   Magic layout of the dual-Heaviside core
# ---------------------------------------------------------------------------

# Run from the project root with the kit's magicrc.

source layout/drawing.tcl
set output build/layout


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

set gate      0.13
set pitch     0.31
set cut       0.16
set enclose   0.07
set overhang  0.18
set spine_gap 0.25
set spine_w   0.30
set metal     0.05

# The first gate sits 0.40 from the strip end, so that a contact pad 0.30
# wide on a 0.15 strip keeps Gat.d (0.07) to the gate beside it.
set head      0.40

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# One NMOS stack: a vertical strip of ndiff with a contact row at each end
# and no contact between its gates. Strips under 0.30 get a pad at each end.
proc strip {x y width count} {
    global head gate pitch cut enclose metal
    set height [expr {2 * $head + $count * $gate + ($count - 1) * ($pitch - $gate)}]
    set top [expr {$y + $height}]
    rect ndiff $x $y [expr {$x + $width}] $top
    set middle [expr {$x + $width / 2.0}]
    if {$width < 0.30} {
        set left [expr {$middle - 0.15}]
        set right [expr {$middle + 0.15}]
        rect ndiff $left $y $right [expr {$y + 0.30}]
        rect ndiff $left [expr {$top - 0.30}] $right $top
        set contact_left [expr {$middle - $cut / 2.0}]
        set contact_right [expr {$middle + $cut / 2.0}]
    } else {
        set contact_left [expr {$x + $enclose}]
        set contact_right [expr {$x + $width - $enclose}]
    }
    foreach bottom [list [expr {$y + $enclose}] [expr {$top - $enclose - $cut}]] {
        rect m1 [expr {$contact_left - $metal}] [expr {$bottom - $metal}] \
                [expr {$contact_right + $metal}] [expr {$bottom + $cut + $metal}]
        rect ndc $contact_left $bottom $contact_right [expr {$bottom + $cut}]
    }
}

# Gate bars of one or more strips of equal count, joined by a spine
proc bars {x1 x2 y count} {
    global head gate pitch
    for {set index 0} {$index < $count} {incr index} {
        set bottom [expr {$y + $head + $index * $pitch}]
        rect poly $x1 $bottom $x2 [expr {$bottom + $gate}]
    }
}


# One PMOS row: fingers of length 10 along x, gates joined by a poly spine
# below or above. Returns the contact column centres.
proc fingers {x y count side {width 2.5}} {
    global cut enclose overhang spine_gap spine_w
    set length 10.0
    set terminal 0.38
    set end 0.34
    set total [expr {2 * $end + $count * $length + ($count - 1) * $terminal}]
    rect pdiff $x $y [expr {$x + $total}] [expr {$y + $width}]

    if {$side eq "below"} {
        set spine_top [expr {$y - $spine_gap}]
        set spine_bottom [expr {$spine_top - $spine_w}]
        set poly_bottom $spine_bottom
        set poly_top [expr {$y + $width + $overhang}]
    } else {
        set spine_bottom [expr {$y + $width + $spine_gap}]
        set spine_top [expr {$spine_bottom + $spine_w}]
        set poly_bottom [expr {$y - $overhang}]
        set poly_top $spine_top
    }
    rect poly [expr {$x - 0.15}] $spine_bottom [expr {$x + $total + 0.15}] $spine_top

    set centres {}
    set left [expr {$x + $enclose}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend centres [expr {$left + $cut / 2.0}]
        rect pdc $left [expr {$y + $enclose}] [expr {$left + $cut}] [expr {$y + $width - $enclose}]
        if {$index < $count} {
            set gate_left [expr {$left + $cut + 0.11}]
            rect poly $gate_left $poly_bottom [expr {$gate_left + $length}] $poly_top
            set left [expr {$gate_left + $length + 0.11}]
        }
    }
    return $centres
}

# A contact column's metal, from y1 to y2
proc column {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}


load dh_core -force

# ---------------------------------------------------------------------------
# Substrate tie and vss
# ---------------------------------------------------------------------------

# One tie row serves every ndiff, whose highest edge is 17.3 um above it
# (LU.b asks 20 um). Metal wider than 0.3 um keeps 0.37 um or more to other
# nets (M1.e asks 0.22), and none is wider than 10 um (M1.f).
rect psd 0.30 0.25 42.70 0.65
rect m1  0.20 0.10 42.80 1.48
rect psc 0.37 0.37 42.63 0.53

# ---------------------------------------------------------------------------
# MGD, M5A and M5B, 30 high, gates on vbg
# ---------------------------------------------------------------------------

# Three equal 6 um strips under one set of gates
set row_a 1.20
strip  1.00 $row_a 6.00 30
strip  8.00 $row_a 6.00 30
strip 15.00 $row_a 6.00 30
bars 0.45 21.18 $row_a 30
rect poly 0.45 [expr {$row_a + $head}] 0.75 11.12
poly_contact 0.60 10.97

# vbg: MGD drain to the spine; x5: the M5A and M5B drains
rect m1 0.47 10.84 6.98 11.10
rect m1 8.02 10.84 20.98 11.10

# ---------------------------------------------------------------------------
# MK6 with MGC and M5C, M3 with M6
# ---------------------------------------------------------------------------

set row_b 12.40

# MK6, MGC and M5C, gates on core_i under one set of bars
strip 3.00 $row_b 0.15 4
strip  5.00 $row_b 0.375 4
strip 14.20 $row_b 0.75 4
bars 2.45 15.13 $row_b 4
rect poly 4.45 [expr {$row_b + $head}] 4.75 13.86
poly_contact 4.60 13.63
rect m1 4.47 13.50 4.73 14.24
rect m1 4.47 13.98 5.355 14.24

# M3 and M6, gates on n0
strip 15.975 $row_b 0.15 16
strip 17.175 $row_b 0.15 16
bars 15.795 18.225 $row_b 16
rect poly 17.925 [expr {$row_b + $head}] 18.225 17.58
poly_contact 18.075 17.43

# vbg and x5: MGC and M5C sources down to the MGD and M5 drain rows
rect m1 5.02 11.00 5.355 12.68
rect m1 14.22 11.00 14.93 12.68

# x3: M3 source to the M5C drain
rect m1 15.30 12.42 16.18 12.68
rect m1 15.30 12.42 15.56 14.24
rect m1 14.22 13.98 15.56 14.24

# nfb: M6 source to MK6 source on metal2
rect m1 2.945 12.00 3.205 12.68
rect m1 17.12 12.00 17.38 12.68
via 3.075 12.20
via 17.25 12.20
rect m2 2.925 12.05 17.40 12.35

# ---------------------------------------------------------------------------
# M7 and M9, interdigitated, gates and outer drains on f7
# ---------------------------------------------------------------------------

# Finger order M7 M9 M9 M7: f7 vdd n0 vdd f7. Each device is two 2.5 um
# fingers, which LVS merges into the schematic's 5 um.
set row_c 20.20
set taps [fingers 0.60 $row_c 4 below]
set spine_y 19.80
foreach index {0 4} {
    set x [lindex $taps $index]
    poly_contact $x $spine_y
    column $x 19.67 22.68
}
foreach index {1 3} {
    column [lindex $taps $index] 20.22 23.20
}
set n0_x [lindex $taps 2]
column $n0_x 18.40 22.68

# f7: M6 drain up to the spine
rect m1 17.12 17.70 17.38 19.93
poly_contact 17.25 $spine_y

# n0: M3 and M6 gates up to the middle drain
rect m1 17.945 17.30 18.205 18.00
via 18.075 17.85
rect m2 17.925 17.70 18.225 18.75
rect m2 17.925 18.45 [expr {$n0_x + 0.15}] 18.75
via $n0_x 18.60

# ---------------------------------------------------------------------------
# N-well tie and vdd
# ---------------------------------------------------------------------------

rect nsd 0.50 23.30 42.50 23.70
rect m1  0.30 23.15 42.70 23.85
rect nsc 0.57 23.42 42.43 23.58

# vdd: MK6 drain up on metal2
rect m1 2.945 13.98 3.205 14.55
via 3.075 14.40
rect m2 2.925 14.25 3.225 23.65
via 3.075 23.50

# ---------------------------------------------------------------------------
# M4, one 5 um finger like the out_stage copy, gate and drain on outp
# ---------------------------------------------------------------------------

set row_d 24.30
set drains [fingers 15.90 $row_d 1 above 5.0]
set x [lindex $drains 0]
poly_contact $x 29.70
column $x 24.32 29.83
column [lindex $drains 1] 23.20 29.28

# outp: M3 drain up to the M4 drain on metal2
rect m1 15.92 17.70 16.18 18.30
via 16.05 18.10
set outp_x [lindex $drains 0]
via $outp_x 24.50
rect m2 15.90 17.95 16.20 24.65

rect nwell 0.10 19.20 42.90 30.10

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

port_label vdd    m1 21.00  23.25  1
port_label vss    m1 21.00   0.80  2
port_label core_i m1  4.60  14.00  3
port_label n0     m1 $n0_x  19.20  4
port_label nfb    m2 10.00  12.20  5
port_label outp   m1 $outp_x 29.40 6

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

file mkdir $output
cd $output
save dh_core
gds write dh_core
quit -noprompt
