# ELMAS switch layout

set pitch 0.51
set row_pitch 6.8
set rows 20
set replica_row 9
set defaults [sg13g2::sg13_lv_pmos_defaults]
set finger {w 5 l 0.13 guard 0 botc 0 viagate 0}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc make {cell fingers x y {extra {}}} {
    global defaults finger
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_pmos $cell {*}[dict merge $defaults $finger [list nf $fingers] $extra]
}

load elmas_switch
snap internal

# Rows of 50 fingers, and the replica row: 25 main, two dummies, the replica, two dummies, 25 main
set shift [expr {-5 * $pitch / 2}]
set replica_y [expr {$replica_row * $row_pitch}]
# The replica's strips carry one finger's current, where a main strip carries two, so they get half
# the contacts and vias and drop as much as a main strip does.
set half {diffcov 45 viasrc 50 viadrn 50}
make row9_left 25 $shift $replica_y
make left_dummies 2 [expr {$shift + 25 * $pitch}] $replica_y $half
make replica 1 [expr {$shift + 27 * $pitch}] $replica_y $half
make right_dummies 2 [expr {$shift + 28 * $pitch}] $replica_y $half
make row9_right 25 [expr {$shift + 30 * $pitch}] $replica_y
for {set r 0} {$r < $rows} {incr r} {
    if {$r != $replica_row} {make row$r 50 0 [expr {$r * $row_pitch}]}
}

# Net of each diffusion strip, counted from the row's left end
proc strips {r} {
    global replica_row
    set nets {}
    if {$r != $replica_row} {
        for {set k 0} {$k <= 50} {incr k} {lappend nets [expr {$k % 2 ? "VCORE" : "VIN"}]}
        return $nets
    }
    for {set k 0} {$k <= 25} {incr k} {lappend nets [expr {$k % 2 ? "VCORE" : "VIN"}]}
    lappend nets VIN VIN VREP TAP
    for {set k 0} {$k <= 25} {incr k} {lappend nets [expr {$k % 2 ? "VIN" : "VCORE"}]}
    return $nets
}

proc row_x {r} {
    global replica_row shift
    return [expr {$r == $replica_row ? $shift : 0}]
}

# Lower half of even rows and upper half of odd rows carry VIN, so like halves of neighbouring rows merge
proc lower_net {r} {return [expr {$r % 2 ? "VCORE" : "VIN"}]}

set left -1.1
set right 27.5
set top [expr {$rows * $row_pitch}]

for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $row_pitch}]
    set x0 [row_x $r]
    set nets [strips $r]
    set last [expr {$x0 + 0.31 + 0.3 + [llength $nets] * $pitch - $pitch}]

    # Tie the well under the row, and the sources down to the tie
    rect nsd [expr {$x0 + 0.31}] [expr {$y - 0.705}] $last [expr {$y - 0.395}]
    rect nsc [expr {$x0 + 0.45}] [expr {$y - 0.635}] [expr {$last - 0.14}] [expr {$y - 0.465}]
    rect metal1 [expr {$x0 + 0.31}] [expr {$y - 0.7}] $last [expr {$y - 0.4}]

    # Join the gates along the top, out to the gate rail
    if {$r == $replica_row} {
        rect metal1 -2.45 [expr {$y + 5.45}] [expr {$x0 + 0.845 + 24 * $pitch}] [expr {$y + 5.65}]
        rect metal1 [expr {$x0 + 0.585 + 30 * $pitch}] [expr {$y + 5.45}] [expr {$last - 0.25}] [expr {$y + 5.65}]
    } else {
        rect metal1 -2.45 [expr {$y + 5.45}] [expr {$last - 0.25}] [expr {$y + 5.65}]
    }
    rect metal1 -2.45 [expr {$y + 5.35}] -1.95 [expr {$y + 5.75}]
    rect via1 -2.35 [expr {$y + 5.45}] -2.05 [expr {$y + 5.65}]

    # Drop each strip's second metal into its half-row bar
    set k 0
    foreach net $nets {
        set xs [expr {$x0 + 0.36 + $k * $pitch}]
        if {$net eq "VIN"} {
            rect metal1 [expr {$xs - 0.05}] [expr {$y - 0.7}] [expr {$xs + 0.25}] [expr {$y + 0.38}]
        }
        if {$net in {VIN VCORE}} {
            if {$net eq [lower_net $r]} {
                rect via2 $xs [expr {$y + 0.45}] [expr {$xs + 0.2}] [expr {$y + 2.55}]
            } else {
                rect via2 $xs [expr {$y + 3.07}] [expr {$xs + 0.2}] [expr {$y + 5.17}]
            }
        }
        incr k
    }
}

# Half-row bars on Metal3 to Metal5, merged across the gaps between rows
proc bars {r} {
    global row_pitch rows
    set y [expr {$r * $row_pitch}]
    set low [expr {$r == 0 ? $y - 1.2 : $y - $row_pitch + 2.96}]
    set high [expr {$r == $rows - 1 ? $y + 6.2 : $y + $row_pitch + 2.66}]
    return [list [expr {$y + 2.66}] [expr {$y + 2.96}] $low $high]
}

for {set r 0} {$r < $rows} {incr r} {
    lassign [bars $r] lower_top upper_bottom low high
    set spans [list $low $lower_top]
    if {$r == $rows - 1} {lappend spans $upper_bottom $high}
    foreach {y1 y2} $spans {
        foreach layer {metal3 metal4 metal5} {rect $layer $left $y1 $right $y2}
        rect via3 [expr {$left + 0.06}] [expr {$y1 + 0.06}] [expr {$right - 0.06}] [expr {$y2 - 0.06}]
        rect via4 [expr {$left + 0.06}] [expr {$y1 + 0.06}] [expr {$right - 0.06}] [expr {$y2 - 0.06}]
    }
}

# Top-metal bars, each fed from its own bus: VIN from the left, VCORE from the right
set gap 2.2
set bus_left [expr {$left - $gap}]
set bus_right [expr {$right + $gap}]
for {set r 0} {$r <= $rows} {incr r} {
    set y [expr {$r * $row_pitch}]
    set low [expr {$r == 0 ? -1.2 : $y - $row_pitch + 3.86}]
    set high [expr {$r == $rows ? $y - $row_pitch + 6.6 : $y + 1.76}]
    set net [expr {$r % 2 ? "VCORE" : "VIN"}]
    set x1 [expr {$net eq "VIN" ? $bus_left : $left}]
    set x2 [expr {$net eq "VIN" ? $right : $bus_right}]
    foreach layer {metal6 metal7} {rect $layer $x1 $low $x2 $high}
    rect via5 [expr {$left + 0.35}] [expr {$low + 0.35}] [expr {$right - 0.35}] [expr {$high - 0.35}]
    rect via6 [expr {$x1 + 0.02}] [expr {$low + 0.02}] [expr {$x2 - 0.02}] [expr {$high - 0.02}]
}

# Buses in steps, each as wide as the current it carries, so every finger sees the same strap drop
set bus_min 2.2
set bus_span 27.0
for {set r 0} {$r < $rows} {incr r} {
    set y1 [expr {$r == 0 ? -4.0 : $r * $row_pitch}]
    set y2 [expr {$r == $rows - 1 ? $top + 3.0 : ($r + 1) * $row_pitch}]
    set vin_width [expr {$bus_min + $bus_span * ($rows - $r) / $rows}]
    set vcore_width [expr {$bus_min + $bus_span * ($r + 1) / $rows}]
    foreach layer {metal6 metal7} {
        rect $layer [expr {$bus_left - $vin_width}] $y1 $bus_left $y2
        rect $layer $bus_right $y1 [expr {$bus_right + $vcore_width}] $y2
    }
    rect via6 [expr {$bus_left - $vin_width + 0.02}] [expr {$y1 + 0.02}] [expr {$bus_left - 0.02}] [expr {$y2 - 0.02}]
    rect via6 [expr {$bus_right + 0.02}] [expr {$y1 + 0.02}] [expr {$bus_right + $vcore_width - 0.02}] [expr {$y2 - 0.02}]
}

# Gate rail
rect metal2 -2.4 -2.0 -2.0 [expr {$top - $row_pitch + 5.75}]

# Well over the whole array
rect nwell -1.6 -1.2 27.9 [expr {$top - $row_pitch + 5.9}]

# Replica row gates: dummies off at VIN, the replica and the right half joined to the gate bar over the dummies
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.02}] [expr {$y + 5.45}] [expr {$x + 0.28}] [expr {$y + 5.91}]
    rect metal2 [expr {$x - 0.02}] [expr {$y + 5.63}] [expr {$x + 0.28}] [expr {$y + 5.93}]
    rect via1 [expr {$x + 0.03}] [expr {$y + 5.68}] [expr {$x + 0.23}] [expr {$y + 5.88}]
}
set y $replica_y
set gate_of [list]
foreach f {24 27 29 32} {lappend gate_of [expr {$shift + 0.585 + $f * $pitch}]}
lassign $gate_of left_gate replica_gate dummy_gate right_gate
rect metal1 [expr {$shift + 0.585 + 25 * $pitch}] [expr {$y + 5.45}] [expr {$shift + 0.845 + 26 * $pitch}] [expr {$y + 5.61}]
rect metal1 [expr {$shift + 0.31 + 26 * $pitch}] [expr {$y + 5.2}] [expr {$shift + 0.61 + 26 * $pitch}] [expr {$y + 5.61}]
rect metal1 [expr {$shift + 0.585 + 28 * $pitch}] [expr {$y + 5.45}] [expr {$shift + 0.845 + 29 * $pitch}] [expr {$y + 5.61}]
foreach x $gate_of {gate_via $x $y}
rect metal2 [expr {$left_gate - 0.02}] [expr {$y + 6.15}] [expr {$right_gate + 0.28}] [expr {$y + 6.35}]
foreach x [list $left_gate $replica_gate $right_gate] {
    rect metal2 [expr {$x - 0.02}] [expr {$y + 5.63}] [expr {$x + 0.28}] [expr {$y + 6.35}]
}
set source_x [expr {$shift + 0.36 + 31 * $pitch}]
rect metal2 $dummy_gate [expr {$y + 5.68}] [expr {$source_x + 0.2}] [expr {$y + 5.88}]
rect metal2 $source_x [expr {$y + 5.2}] [expr {$source_x + 0.2}] [expr {$y + 5.88}]

# Full-length metal on the strips with fewer contacts
for {set k 26} {$k <= 29} {incr k} {
    set xs [expr {$shift + 0.36 + $k * $pitch}]
    rect metal1 [expr {$xs - 0.05}] [expr {$y + 0.38}] [expr {$xs + 0.25}] [expr {$y + 5.24}]
    rect metal2 $xs [expr {$y + 0.34}] [expr {$xs + 0.2}] [expr {$y + 5.28}]
}

# Kelvin taps: VCORE_SENSE from a strip beside the replica that only the first main drain feeds, VREP at the replica drain
set rep_x [expr {$shift + 0.36 + 28 * $pitch}]
set tap_x [expr {$rep_x + $pitch}]
rect metal2 $tap_x [expr {$y - 0.7}] [expr {$tap_x + 0.2 + $pitch}] [expr {$y + 0.4}]
rect metal2 $tap_x [expr {$y - 0.7}] [expr {$bus_right + 1.0}] [expr {$y - 0.5}]
rect metal2 $rep_x [expr {$y - 0.3}] [expr {$rep_x + 0.2}] [expr {$y + 0.4}]
rect metal2 -1.7 [expr {$y - 0.3}] [expr {$rep_x + 0.2}] [expr {$y - 0.1}]

# Ports
proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port_label GATE metal2 -2.2 -1.8
set vin_x [expr {$bus_left - $bus_min - $bus_span / 2}]
set vcore_x [expr {$bus_right + $bus_min + $bus_span / 2}]
rect metal7 [expr {$vin_x - 2.0}] -6.0 [expr {$vin_x + 2.0}] -4.0
rect metal7 [expr {$vcore_x - 2.0}] [expr {$top + 3.0}] [expr {$vcore_x + 2.0}] [expr {$top + 5.0}]
port_label VIN metal7 $vin_x -5.0
port_label VCORE metal7 $vcore_x [expr {$top + 4.0}]
rect metal2 $rep_x [expr {$replica_y + 2.7}] [expr {$rep_x + 0.2}] [expr {$replica_y + 2.9}]
port_label VREP metal2 [expr {$rep_x + 0.1}] [expr {$replica_y + 2.8}]
port_label VCORE_SENSE metal2 [expr {$bus_right + 0.9}] [expr {$replica_y - 0.6}]

gds write elmas_switch
quit -noprompt
