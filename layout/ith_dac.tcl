# ---------------------------------------------------------------------------
# ith_dac.tcl   Magic layout of the Ithresh DAC
# ---------------------------------------------------------------------------

# Run from the project root with the kit's magicrc.

source layout/drawing.tcl
set output build/layout


# ---------------------------------------------------------------------------
# Rules and grid
# ---------------------------------------------------------------------------

set stack     170
set unit_w    1.60
set gate      0.13
set pitch     0.31
set head      0.40
set slot      2.60
set bottom    2.00
set height    [expr {2 * $head + $stack * $gate + ($stack - 1) * ($pitch - $gate)}]
set top       [expr {$bottom + $height}]

# Horizontal metal2 tracks above the array, 0.30 wide on a 0.60 pitch, so
# none of them reaches the wide-line rules. Tracks 9 to 12 are cut into
# segments, one set for each bit.
set tracks {ith_i nd g0 g1 g2 g3 g4 vss vr t off on n0}
proc track {net} {
    global tracks top
    return [expr {$top + 1.20 + 0.60 * [lsearch -exact $tracks $net]}]
}

# A metal1 riser from y up to the track of net at x, with its via
proc riser {x y net} {
    set track_y [track $net]
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$track_y + 0.30}]
    via $x [expr {$track_y + 0.15}]
}

# ---------------------------------------------------------------------------
# Unit order
# ---------------------------------------------------------------------------

# The left half of the array holds half of every group but U0, spread by the
# ideal position of each of its strips. The right half is its mirror and U0
# takes the centre, so every group's centroid is the array centre.
set half {D 40 B 20 U1 1 U2 2 U3 4 U4 8}
set keyed {}
foreach {group count} $half {
    for {set index 0} {$index < $count} {incr index} {
        lappend keyed [list [expr {($index + 0.5) / $count}] $group]
    }
}
set left {}
foreach item [lsort -real -index 0 $keyed] {
    lappend left [lindex $item 1]
}
set order [concat X $left U0 [lreverse $left] X]

# Tap columns at both ends and at 12 places symmetric about the centre, so
# no strip is more than 16 um from one (LU.b asks 20 um).
set columns 13
set strips [llength $order]
set taps {0}
for {set index 1} {$index < $columns} {incr index} {
    lappend taps [expr {round(double($index) * $strips / $columns)}]
}
lappend taps $strips

array set gate_net  {D ith_i B ith_i X vss U0 g0 U1 g1 U2 g2 U3 g3 U4 g4}
array set drain_net {D ith_i B nd    X vss U0 nd U1 nd U2 nd U3 nd U4 nd}

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

# One unit: a 1.6 um strip of ndiff under 170 gates, contacts at its two ends
# only. The gates join on a poly spine at the strip's left, whose contact
# above the strip rises to the gate line.
proc unit {x gate_line drain_line} {
    global stack unit_w gate pitch head bottom top
    set left [expr {$x + 0.50}]
    set right [expr {$left + $unit_w}]
    rect ndiff $left $bottom $right $top

    for {set index 0} {$index < $stack} {incr index} {
        set y [expr {$bottom + $head + $index * $pitch}]
        rect poly $x $y [expr {$right + 0.18}] [expr {$y + $gate}]
    }
    rect poly $x [expr {$bottom + $head}] [expr {$x + 0.30}] [expr {$top + 0.45}]
    poly_contact [expr {$x + 0.15}] [expr {$top + 0.25}]
    riser [expr {$x + 0.15}] [expr {$top + 0.12}] $gate_line

    foreach y [list [expr {$bottom + 0.07}] [expr {$top - 0.23}]] {
        rect m1 [expr {$left + 0.02}] [expr {$y - 0.05}] [expr {$right - 0.02}] [expr {$y + 0.21}]
        rect ndc [expr {$left + 0.07}] $y [expr {$right - 0.07}] [expr {$y + 0.16}]
    }
    riser [expr {$x + 1.30}] [expr {$top - 0.28}] $drain_line
}

proc tap_column {x y1 y2} {
    rect psd [expr {$x + 1.00}] $y1 [expr {$x + 1.60}] $y2
    rect psc [expr {$x + 1.07}] [expr {$y1 + 0.07}] [expr {$x + 1.53}] [expr {$y2 - 0.07}]
    rect m1  [expr {$x + 0.95}] [expr {$y1 - 0.15}] [expr {$x + 1.65}] $y2
}

load ith_dac -force
drc off
catch {undo disable}

set x 0.0
set index 0
set tap_x {}
foreach group $order {
    if {$index in $taps} {
        tap_column $x 0.60 $top
        lappend tap_x $x
        set x [expr {$x + $slot}]
    }
    unit $x $gate_net($group) $drain_net($group)
    set x [expr {$x + $slot}]
    incr index
}
tap_column $x 0.60 $top
lappend tap_x $x
set array_right [expr {$x + $slot}]

# vss: tap row under the array, and the rail over the unit sources
rect psd 1.00 0.60 [expr {$array_right - 1.00}] 1.00
rect psc 1.07 0.67 [expr {$array_right - 1.07}] 0.93
rect m1  0.95 0.45 [expr {$array_right - 0.95}] [expr {$bottom + 0.28}]

# The end columns carry vss up to its track, which feeds the drivers
foreach x [list [lindex $tap_x 0] [lindex $tap_x end]] {
    rect m1 [expr {$x + 0.95}] $top [expr {$x + 1.65}] [expr {[track vss] + 0.30}]
    via [expr {$x + 1.30}] [expr {[track vss] + 0.15}]
}

# ---------------------------------------------------------------------------
# Switches, drivers and shield
# ---------------------------------------------------------------------------

# A small stack as one strip, gates on a spine at its left. Every terminal
# rises to a track: the gate from the spine top, the upper end straight up,
# the lower end from a riser beside the strip.
proc stack {type x y width count gate_line upper lower} {
    global gate pitch head
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set height [expr {2 * $head + $count * $gate + ($count - 1) * ($pitch - $gate)}]
    set top [expr {$y + $height}]
    set middle [expr {$x + $width / 2.0}]

    rect $diffusion $x $y [expr {$x + $width}] $top
    if {$width < 0.30} {
        rect $diffusion [expr {$middle - 0.15}] $y [expr {$middle + 0.15}] [expr {$y + 0.30}]
        rect $diffusion [expr {$middle - 0.15}] [expr {$top - 0.30}] [expr {$middle + 0.15}] $top
        set contact_left [expr {$middle - 0.08}]
        set contact_right [expr {$middle + 0.08}]
    } else {
        set contact_left [expr {$x + 0.07}]
        set contact_right [expr {$x + $width - 0.07}]
    }
    foreach end [list [expr {$y + 0.07}] [expr {$top - 0.23}]] {
        rect m1 [expr {$contact_left - 0.05}] [expr {$end - 0.05}] [expr {$contact_right + 0.05}] [expr {$end + 0.21}]
        rect $contact $contact_left $end $contact_right [expr {$end + 0.16}]
    }

    for {set index 0} {$index < $count} {incr index} {
        set bar [expr {$y + $head + $index * $pitch}]
        rect poly [expr {$x - 0.60}] $bar [expr {$x + $width + 0.18}] [expr {$bar + $gate}]
    }
    rect poly [expr {$x - 0.60}] [expr {$y + $head}] [expr {$x - 0.30}] [expr {$top + 0.45}]
    poly_contact [expr {$x - 0.45}] [expr {$top + 0.25}]
    riser [expr {$x - 0.45}] [expr {$top + 0.12}] $gate_line

    riser $middle [expr {$top - 0.28}] $upper
    set side [expr {$x + $width + 0.70}]
    rect m1 [expr {$contact_left - 0.05}] [expr {$y + 0.02}] [expr {$side + 0.13}] [expr {$y + 0.28}]
    riser $side [expr {$y + 0.02}] $lower
}

proc tap {type x y net} {
    set diffusion [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x $y [expr {$x + 0.60}] [expr {$y + 1.00}]
    rect $contact [expr {$x + 0.07}] [expr {$y + 0.07}] [expr {$x + 0.53}] [expr {$y + 0.93}]
    rect m1 $x $y [expr {$x + 0.60}] [expr {$y + 1.00}]
    riser [expr {$x + 0.30}] [expr {$y + 0.50}] $net
}

# Local tracks of one slice
proc segments {x nets} {
    foreach net $nets {
        rect m2 [expr {$x + 0.20}] [track $net] [expr {$x + 19.80}] [expr {[track $net] + 0.30}]
    }
}

# One slice for each bit: the switch pair, the two inverters on vr, a
# substrate tie and an n-well tie. Each 2 high and 4 high stack follows
# leaves.py (bit_switches).
set periphery [expr {$array_right + 3.00}]
set row [expr {$top - 6.00}]
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$periphery + 20.0 * $bit}]
    segments $x {t off on}
    tap p [expr {$x + 0.40}] $row vss
    stack n [expr {$x +  2.20}] $row 0.30 2 on  ith_i  g$bit
    stack n [expr {$x +  4.80}] $row 0.30 2 off g$bit vss
    stack n [expr {$x +  7.40}] $row 0.15 4 t   off    vss
    stack n [expr {$x + 10.00}] $row 0.15 4 off on     vss
    rect nwell [expr {$x + 11.60}] [expr {$row - 0.60}] [expr {$x + 18.80}] [expr {$row + 3.00}]
    stack p [expr {$x + 13.20}] $row 0.15 4 t   off    vr
    stack p [expr {$x + 15.80}] $row 0.15 4 off on     vr
    tap n [expr {$x + 17.60}] $row vr
}

# MSH, drain on n0 and gate on vr
set x [expr {$periphery + 100.0}]
segments $x {n0}
tap p [expr {$x + 0.40}] $row vss
stack n [expr {$x + 2.20}] $row 1.00 1 vr n0 nd
set right [expr {$x + 20.0}]

# Global tracks
foreach net {ith_i nd g0 g1 g2 g3 g4 vss} {
    rect m2 0.20 [track $net] $right [expr {[track $net] + 0.30}]
}
rect m2 $periphery [track vr] $right [expr {[track vr] + 0.30}]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

port_label vss   m1 [expr {$array_right / 2.0}] 1.00 1
port_label ith_i m2 1.00 [expr {[track ith_i] + 0.15}] 2
port_label vr    m2 [expr {$periphery + 1.00}] [expr {[track vr] + 0.15}] 3
for {set bit 0} {$bit < 5} {incr bit} {
    port_label t$bit m2 [expr {$periphery + 20.0 * $bit + 1.00}] [expr {[track t] + 0.15}] [expr {$bit + 4}]
}
port_label n0    m2 [expr {$periphery + 101.0}] [expr {[track n0] + 0.15}] 9

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

puts "ith_dac order: [join $order {}]"
file mkdir $output
cd $output
save ith_dac
gds write ith_dac
quit -noprompt
