# ELMAS sense amplifier layout

# Every device is a single finger from the kit's generator, placed by its lower-left corner.
# Source and drain pins leave on Metal4 to a Metal3 rail in the channel beside the row, gates
# are joined by a Metal3 track over their contacts, and nets that span channels climb Metal4
# trunks at the left edge.

snap internal
cellname create elmas_sense_amp
load elmas_sense_amp
units microns
box values 0 0 0 0

set W3 0.3
set W4 0.2

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Place a transistor and note its pins
proc fet {name type w l x y {side T}} {
    box values $x $y $x $y
    set contacts [expr {$side eq "T" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    # The kit's Metal2 on a short gate's contact comes too close to the drain strips
    set short [expr {$l < 0.3}]
    if {$short} { lappend contacts viagate 0 }
    magic::gencell sg13g2::$type $name {*}[dict merge [sg13g2::${type}_defaults] \
        [list w $w l $l nf 1] $contacts]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear

    # Pins from the generated cell's own labels, found once for each variant
    set def [instance list celldef $name]
    if {![info exists ::labels($def,D)]} {
        load $def
        select top cell
        lassign [box values] cx1 cy1
        foreach label {D S G} {
            findlabel $label
            lassign [box values] lx ly
            set ::labels($def,$label) [list [expr {$lx - $cx1}] [expr {$ly - $cy1}]]
        }
        load elmas_sense_amp
    }
    # Move the device so that its source and drain sit on the row's line y
    set shift [expr {$y - $y1 - [lindex $::labels($def,D) 1]}]
    select cell $name
    move to $x1 [expr {$y1 + $shift}]
    select clear
    set y1 [expr {$y1 + $shift}]
    set y2 [expr {$y2 + $shift}]
    foreach {term label} {D D S S GT G GB G} {
        lassign $::labels($def,$label) dx dy
        set ::pin($name,$term) [list [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }

    # Raise a short gate's contact on Metal1 and bring it to Metal2 clear of the strips
    if {$short} {
        lassign $::pin($name,GT) gx gy
        set out [expr {$side eq "T" ? 1.0 : -1.0}]
        set vy [expr {$gy + $out * 0.4}]
        rect metal1 [expr {$gx - 0.13}] [expr {min($gy, $vy + $out * 0.15)}] [expr {$gx + 0.13}] [expr {max($gy, $vy + $out * 0.15)}]
        via1 $gx $vy
        rect metal2 [expr {$gx - 0.13}] [expr {$vy - 0.3}] [expr {$gx + 0.13}] [expr {$vy + 0.3}]
        set ::pin($name,GT) [list $gx $vy]
        set ::pin($name,GB) [list $gx $vy]
        set ::short($name) 1
    }
    set ::box($name) [list $x1 $y1 $x2 $y2]
    set ::side($name) $side
    set ::width($name) $w
    return [list $x1 $y1 $x2 $y2]
}

# Vias as squares on the crossing
proc via2 {x y} { rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc via3 {x y} { rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc via1 {x y} { rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

proc m3h {y x1 x2 {half 0.15}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - $half}] [expr {$x2 + 0.15}] [expr {$y + $half}]
}
proc m4v {net x y1 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {$y2 - $y1 < 0.45} {
        set mid [expr {($y1 + $y2) / 2.0}]
        set y1 [expr {$mid - 0.225}]
        set y2 [expr {$mid + 0.225}]
    }
    lappend ::verticals [list $net $x [expr {$y1 - 0.15}] [expr {$y2 + 0.15}]]
    rect metal4 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
}

# Rails: one Metal3 line for each net in each channel, drawn once every pin is known
proc rail {channel net y} {
    set ::rail($channel,$net) $y
    lappend ::rails [list $channel $net]
    set ::railx($channel,$net) {}
}
proc touch {channel net x} {
    if {![info exists ::rail($channel,$net)]} { error "no rail for $net in channel $channel" }
    lappend ::railx($channel,$net) $x
    return $::rail($channel,$net)
}

# Take a source or drain pin to its rail: pad on the stripe, then Metal4 to the rail
proc pin {name term channel net} {
    lassign $::pin($name,$term) x y
    set away [expr {$::side($name) eq "T" ? -1.0 : 1.0}]
    via2 $x $y
    set far [expr {$y + $away * 0.7}]
    rect metal3 [expr {$x - 0.1}] [expr {min($y, $far) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $far) + 0.15}]
    if {$::width($name) < 1.9} {
        set end [expr {$far + $away * 0.1}]
        rect metal2 [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
    }
    # Lengthen a narrow device's Metal1 strip away from its gate, to reach the minimum area
    if {$::width($name) < 0.5} {
        set end [expr {$y + $away * 0.45}]
        rect metal1 [expr {$x - 0.08}] [expr {min($y, $end)}] [expr {$x + 0.08}] [expr {max($y, $end)}]
    }
    via3 $x $y
    set ry [touch $channel $net $x]
    m4v $net $x $y $ry
    via3 $x $ry
}

# Join gates over their contacts with a track, and take the track to a rail at x
proc gates {names side net {channel {}} {x {}}} {
    set xs {}
    set out [expr {$side eq "GT" ? 1.0 : -1.0}]
    foreach name $names {
        lassign $::pin($name,$side) gx gy
        via2 $gx $gy
        if {[info exists ::short($name)]} { lappend xs $gx; continue }
        set far [expr {$gy + $out * 0.45}]
        rect metal2 [expr {$gx - 0.1}] [expr {min($gy, $far) - 0.1}] [expr {$gx + 0.1}] [expr {max($gy, $far) + 0.1}]
        lappend xs $gx
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    if {$x ne {}} {
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x)}]
    }
    m3h $gy $x1 $x2 0.1
    if {$channel ne {}} {
        via3 $x $gy
        set ry [touch $channel $net $x]
        m4v $net $x $gy $ry
        via3 $x $ry
    }
}

proc draw_rails {} {
    foreach item $::rails {
        lassign $item channel net
        set xs $::railx($channel,$net)
        if {[llength $xs] == 0} { continue }
        m3h $::rail($channel,$net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# Metal4 trunk joining a net's rails in several channels
proc trunk {net x channels} {
    set ys {}
    foreach channel $channels {
        set y [touch $channel $net $x]
        via3 $x $y
        lappend ys $y
    }
    m4v $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Substrate tie strip with its contacts
proc ptap {x1 y1 x2 y2} { rect psubdiffcont $x1 $y1 $x2 $y2 }

# Stack from Metal1 up to Metal3 on a strip
proc stack13 {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
}

# Tie strip under a rail, with stacks every 8 um
proc tie {type x1 x2 y} {
    if {$type eq "p"} {
        rect psubdiff [expr {$x1 - 0.15}] [expr {$y - 0.35}] [expr {$x2 + 0.15}] [expr {$y + 0.35}]
        rect psubdiffcont $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    } else {
        rect nsubdiff [expr {$x1 - 0.15}] [expr {$y - 0.35}] [expr {$x2 + 0.15}] [expr {$y + 0.35}]
        rect nsubdiffcont $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.3}] [expr {$x2 + 0.05}] [expr {$y + 0.3}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 8.0}]} {
        stack13 $x $y
    }
}

# Place a row of transistors from a list of {name type w l}, at a pitch
proc row {devices x0 y0 pitch} {
    set x $x0
    foreach device $devices {
        lassign $device name type w l side
        if {$side eq ""} { set side T }
        if {$name ne "gap"} { fet $name $type $w $l $x $y0 $side }
        set x [expr {$x + $pitch}]
    }
}

set XL 12.0

# Trunk columns in the left margin, one for each net that spans channels
set trunks {VSS X2 VIN FG TAIL OUT2 VBP O1 VBPC NA VCN NB FA VREF FB SA GA GB PR}
set i 0
foreach net $trunks {
    set tx($net) [expr {0.5 + 0.55 * $i}]
    incr i
}

# Channel rails, bottom to top
proc rails {channel y0 nets {pitch 0.6}} {
    set y $y0
    foreach net $nets { rail $channel $net $y; set y [expr {$y + $pitch}] }
}
rails C0 0.4 {VSS NR PR VIN}
rails C1 6.9 {IB TAIL TAILN VREF VBP VBPC VCN OUT2 VSS}
rails C2 16.5 {NA NB FA FB SA SB O1 VSS GAS GBS}
rails C3 27.9 {TAIL GB VSS GBS VIN}
rails C4 37.4 {GA VSS FA FB VBP VCN GAS}
rails C5 51.0 {VIN FA FB PR VBPC}
rails C6 60.2 {O1 SA VIN VREP VREF}
rails C7 67.2 {X2 VREF SENSE OUT2 FG}

# Row 1: unit sinks from IB, and the NMOS cascode reference
set sinks {MNB}
foreach i {1 2 3 4 5 6 7 8} { lappend sinks MNT$i }
lappend sinks MNTN
foreach i {1 2 3 4 5} { lappend sinks MN6_$i }
lappend sinks MN5D MNPB1 MNPB2 MNPC
set devices {}
foreach name $sinks { lappend devices [list $name sg13_lv_nmos 2 2] }
row $devices $XL 4.37 3.4
row {{MCN1 sg13_lv_nmos 2 4 B} {MCN2 sg13_lv_nmos 2 4 B}} [expr {$XL + 19 * 3.4}] 4.37 5.4
set drain [dict create MNB IB MNTN TAILN MN5D VREF MNPB1 VBP MNPB2 VBP MNPC VBPC]
foreach name $sinks {
    if {[dict exists $drain $name]} {
        set net [dict get $drain $name]
    } elseif {[string match MNT* $name]} {
        set net TAIL
    } else {
        set net OUT2
    }
    pin $name D C1 $net
    pin $name S C0 VSS
}
gates $sinks GT IB C1 [expr {$XL - 0.6}]
foreach name {MCN1 MCN2} {
    pin $name D C1 VCN
    pin $name S C0 NR
}
gates {MCN1 MCN2} GB VCN C1 [expr {$XL + 19 * 3.4 + 1.3}]

# Row 2: nulling pair ABBA between dummies, then the output cascodes ABAB
set devices {}
foreach name {M2D1 M2A1 M2B1 M2B2 M2A2 M2D2} {
    lappend devices [list $name sg13_lv_nmos 2 2 [expr {[string match M2B* $name] ? "B" : "T"}]]
}
row $devices $XL 14.37 3.4
set devices {}
foreach name {M8A1 M8B1 M8A2 M8B2} { lappend devices [list $name sg13_lv_nmos 2 4] }
row $devices [expr {$XL + 7.2 * 3.4}] 14.37 5.4
foreach name {M2D1 M2D2} {
    pin $name D C2 VSS
    pin $name S C1 VSS
    lassign $::pin($name,GT) gx gy
    gates [list $name] GT VSS C2 [expr {$gx + 0.6}]
}
foreach name {M2A1 M2A2} { pin $name D C2 FB; pin $name S C1 TAILN }
foreach name {M2B1 M2B2} { pin $name D C2 FA; pin $name S C1 TAILN }
gates {M2A1 M2A2} GT NA C2 [lindex $::pin(M2A2,GT) 0]
gates {M2B1 M2B2} GB NB C2 [lindex $::pin(M2B1,GB) 0]
foreach name {M8A1 M8A2} { pin $name D C2 SA; pin $name S C2 SA }
foreach name {M8B1 M8B2} { pin $name D C2 O1; pin $name S C2 SB }
gates {M8A1 M8B1 M8A2 M8B2} GT VCN C1 [expr {$XL + 6 * 3.4 + 1.3}]

# Follower sinks, one unit each, placed so that their pins clear the mirror's and the sinks' lines
row {{MFAS sg13_lv_nmos 2 2} {MFBS sg13_lv_nmos 2 2}} [expr {$XL + 46.6}] 14.37 3.4
pin MFAS D C2 GAS
pin MFBS D C2 GBS
foreach name {MFAS MFBS} { pin $name S C2 VSS }
gates {MFAS MFBS} GT IB C1 [expr {[lindex $::pin(MFAS,GT) 0] + 0.5}]

# Row 3: mirror ABABABAB
set devices {}
foreach i {1 2 3 4} {
    lappend devices [list M7A$i sg13_lv_nmos 1 6] [list M7B$i sg13_lv_nmos 1 6]
}
row $devices [expr {$XL + 5.8}] 24.87 7.6
foreach i {1 2 3 4} {
    pin M7A$i D C2 SA
    pin M7B$i D C2 SB
    pin M7A$i S C3 VSS
    pin M7B$i S C3 VSS
}
set mirror {}
foreach i {1 2 3 4} { lappend mirror M7A$i M7B$i }
gates $mirror GT SA C2 [expr {$XL + 0.6}]

# Row 4: input pair, halves ABBA between dummies
set devices {}
foreach name {M1D1 M1A1 M1B1 M1B2 M1A2 M1D2} {
    lappend devices [list $name sg13_lv_nmos 2 4 [expr {[string match M1B* $name] ? "B" : "T"}]]
}
row $devices $XL 32.87 5.4
foreach name {M1D1 M1D2} {
    pin $name D C4 VSS
    pin $name S C3 VSS
    lassign $::pin($name,GT) gx gy
    gates [list $name] GT VSS C4 $gx
}
foreach name {M1A1 M1A2} { pin $name D C4 FA; pin $name S C3 TAIL }
foreach name {M1B1 M1B2} { pin $name D C4 FB; pin $name S C3 TAIL }
# Take each pair gate to its rail alone, because a track over the row would cross the other side's pins
foreach name {M1A1 M1A2} { gates [list $name] GT GAS C4 [lindex $::pin($name,GT) 0] }
foreach name {M1B1 M1B2} { gates [list $name] GB GBS C3 [lindex $::pin($name,GB) 0] }

# Level-shift followers ABAB beside the pair, with the pair's finger
set devices {}
foreach i {1 2 3 4} {
    lappend devices [list MFA$i sg13_lv_nmos 2 4 T] [list MFB$i sg13_lv_nmos 2 4 B]
}
row $devices [expr {$XL + 6 * 5.4}] 32.87 5.4
foreach i {1 2 3 4} {
    pin MFA$i D C3 VIN
    pin MFB$i D C3 VIN
    pin MFA$i S C4 GAS
    pin MFB$i S C3 GBS
    gates [list MFA$i] GT GA C4 [lindex $::pin(MFA$i,GT) 0]
    gates [list MFB$i] GB GB C3 [lindex $::pin(MFB$i,GB) 0]
}

# Row 5: folding sources ABAB with their diode and the NMOS reference's source
set devices {{MPB1 sg13_lv_pmos 8 1 B} {MPB2 sg13_lv_pmos 8 1 B} {MPN sg13_lv_pmos 8 1 B}}
set folding {}
foreach i {1 2 3 4 5} {
    lappend devices [list M3A$i sg13_lv_pmos 8 1 B] [list M3B$i sg13_lv_pmos 8 1 B]
    lappend folding M3A$i M3B$i
}
row $devices [expr {$XL + 1.5}] 45.87 3.3
foreach name {MPB1 MPB2} { pin $name D C4 VBP; pin $name S C5 VIN }
pin MPN D C4 VCN
pin MPN S C5 VIN
foreach i {1 2 3 4 5} {
    pin M3A$i D C4 FA
    pin M3B$i D C4 FB
    pin M3A$i S C5 VIN
    pin M3B$i S C5 VIN
}
gates [concat {MPB1 MPB2 MPN} $folding] GB VBP C4 [lindex $::pin(MPB1,GB) 0]

# Row 6: cascodes ABAB and their reference
set devices {}
set cascodes {}
foreach i {1 2 3 4 5 6} {
    lappend devices [list MPC$i sg13_lv_pmos 4 2 B]
    lappend cascodes MPC$i
}
lappend devices gap
foreach i {1 2 3 4 5 6} {
    lappend devices [list M4A$i sg13_lv_pmos 4 2 B] [list M4B$i sg13_lv_pmos 4 2 B]
    lappend cascodes M4A$i M4B$i
}
row $devices $XL 56.87 3.6
foreach i {1 2 3 4 5 6} {
    pin MPC$i D C5 VBPC
    pin MPC$i S C5 PR
    pin M4A$i S C5 FA
    pin M4A$i D C6 SA
    pin M4B$i S C5 FB
    pin M4B$i D C6 O1
}
gates $cascodes GB VBPC C5 [expr {$XL + 6 * 3.6 + 1.7}]

# Row 7: second stage with its dummy, and the follower
set devices {{M5D sg13_lv_pmos 0.6 1 B}}
set stage {}
foreach i {1 2 3 4 5} { lappend devices [list M5_$i sg13_lv_pmos 0.6 1]; lappend stage M5_$i }
row $devices $XL 64.6 2.6
row {{MPF1 sg13_lv_pmos 2 0.4} {MPF2 sg13_lv_pmos 2 0.4}} [expr {$XL + 7 * 2.6}] 64.6 2.0
pin M5D D C7 VREF
pin M5D S C6 VIN
gates {M5D} GB VREF C6 [lindex $::pin(M5D,GB) 0]
foreach name $stage { pin $name D C7 OUT2; pin $name S C6 VIN }
gates $stage GT X2 C7 [lindex $::pin(M5_1,GT) 0]
foreach name {MPF1 MPF2} { pin $name D C7 SENSE; pin $name S C6 VREP }
gates {MPF1 MPF2} GT FG C7 [expr {[lindex $::pin(MPF2,S) 0] + 0.6}]

# Wells and ties of the core
rect nwell [expr {$XL - 0.8}] 41.3 [expr {$XL + 19 * 3.6 + 0.9}] 66.6
foreach channel {C0 C1 C2 C3 C4} {
    set x1 [expr {$XL - 0.6}]
    set x2 [expr {$XL + 22 * 3.4}]
    tie p $x1 $x2 $::rail($channel,VSS)
    touch $channel VSS $x1
    touch $channel VSS $x2
}
foreach channel {C5 C6} {
    set x1 [expr {$XL - 0.3}]
    set x2 [expr {$XL + 19 * 3.6 - 0.3}]
    tie n $x1 $x2 $::rail($channel,VIN)
    touch $channel VIN $x1
    touch $channel VIN $x2
}

# Resistors, each a chain of straight rppd segments joined on Metal1 at alternate ends
proc resistor {prefix segments l x0 y0 pitch {first 0}} {
    set ends {}
    for {set i 0} {$i < $segments} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        box values $x $y0 $x $y0
        magic::gencell sg13g2::rppd $prefix$i {*}[dict merge [sg13g2::rppd_defaults] \
            [list w 0.5 l $l guard 0 bar 0]]
        select cell $prefix$i
        lassign [box values] x1 y1 x2 y2
        select clear
        set cx [expr {($x1 + $x2) / 2.0}]
        set top [expr {$y2 - 0.19}]
        set bottom [expr {$y1 + 0.19}]
        lappend ends [list $cx $top $cx $bottom]
        foreach ty [list $top $bottom] {
            rect metal2 [expr {$cx - 0.18}] [expr {$ty - 0.3}] [expr {$cx + 0.18}] [expr {$ty + 0.3}]
        }
    }
    # Join tops of pairs 0-1, 2-3 and bottoms of pairs 1-2, 3-4
    for {set i 0} {$i < $segments - 1} {incr i} {
        lassign [lindex $ends $i] tx ty bx by
        lassign [lindex $ends [expr {$i + 1}]] tx2 ty2 bx2 by2
        if {$i % 2 == $first} {
            rect metal2 [expr {$tx - 0.18}] [expr {$ty - 0.2}] [expr {$tx2 + 0.18}] [expr {$ty + 0.2}]
        } else {
            rect metal2 [expr {$bx - 0.18}] [expr {$by - 0.2}] [expr {$bx2 + 0.18}] [expr {$by + 0.2}]
        }
    }
    lassign [lindex $ends 0] tx ty bx by
    lassign [lindex $ends end] tx2 ty2 bx2 by2
    if {$first == 0} { return [list $bx $by $bx2 $by2] }
    return [list $tx $ty $tx2 $ty2]
}

# Terminal from Metal1 up to Metal4, then down to a rail
proc rterm {x y channel net} {
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    via3 $x $y
    set ry [touch $channel $net $x]
    m4v $net $x $y $ry
    via3 $x $ry
}

set XR 92.0
lassign [resistor RN 12 30 $XR 3.2 1.5] x1 y1 x2 y2
rterm $x1 $y1 C0 NR
rterm $x2 $y2 C0 VSS
lassign [resistor RP 10 40 [expr {$XR + 19.5}] 3.2 1.5] x1 y1 x2 y2
rterm $x1 $y1 C0 PR
rterm $x2 $y2 C0 VIN

# Top channel rails under the switch row, and the clock rails along the top edge
rails C8 76.0 {VSS OUT2 FG VCORE VREP_SENSE NA NB VREF GA GB O1 X2 XZ VIN} 0.9
rails C9 92.8 {PHI_AZ PHI_AMP azb az ampb amp}

# Switch row: NMOS switches and clock inverters, then the PMOS ones in one well
set YS 90.5
set nswitch {
    {MI1N sg13_lv_nmos 0.5 0.13} {MI2N sg13_lv_nmos 0.5 0.13} {MI3N sg13_lv_nmos 0.5 0.13}
    {MI4N sg13_lv_nmos 0.5 0.13} {SIAN sg13_lv_nmos 0.5 0.13} {SIBN sg13_lv_nmos 0.5 0.13}
    {S6N sg13_lv_nmos 1 0.13} {S5N sg13_lv_nmos 0.5 0.13} {SNAN sg13_lv_nmos 0.5 0.13}
    {SNBN sg13_lv_nmos 0.5 0.13}}
set pswitch {
    {SNBP sg13_lv_pmos 0.5 0.13} {SNAP sg13_lv_pmos 0.5 0.13} {S5P sg13_lv_pmos 0.5 0.13}
    {S6P sg13_lv_pmos 1 0.13} {SIBP sg13_lv_pmos 0.5 0.13} {SIAP sg13_lv_pmos 0.5 0.13}
    {SZA sg13_lv_pmos 0.5 0.13} {SZB sg13_lv_pmos 0.5 0.13} {MI4P sg13_lv_pmos 1 0.13}
    {MI3P sg13_lv_pmos 1 0.13} {MI2P sg13_lv_pmos 1 0.13} {MI1P sg13_lv_pmos 1 0.13}}
row $nswitch $XR $YS 2.0
set XP [expr {$XR + 22.0}]
row $pswitch $XP $YS 2.0
rect nwell [expr {$XP - 0.6}] [expr {$::rail(C8,VIN) - 0.6}] [expr {$XP + 12 * 2.0 + 0.2}] [expr {$YS + 1.9}]
tie p [expr {$XR - 0.2}] [expr {$XR + 19.5}] $::rail(C8,VSS)
touch C8 VSS [expr {$XR - 0.2}]
touch C8 VSS [expr {$XR + 19.5}]
tie n [expr {$XP - 0.2}] [expr {$XP + 23.6}] $::rail(C8,VIN)
touch C8 VIN [expr {$XP - 0.2}]
touch C8 VIN [expr {$XP + 23.6}]

# Switches: both terminals down to the channel, gate up to its clock
foreach {name left right clock} {
    SIAN VREP_SENSE GA amp SIAP VREP_SENSE GA ampb SIBN VCORE GB amp SIBP VCORE GB ampb
    S6N OUT2 FG amp S6P OUT2 FG ampb S5N O1 X2 amp S5P O1 X2 ampb
    SNAN O1 NA az SNAP O1 NA azb SNBN VREF NB az SNBP VREF NB azb
    SZA GA VIN azb SZB GB VIN azb
} {
    pin $name D C8 $left
    pin $name S C8 $right
    gates [list $name] GT $clock C9 [expr {[lindex $::pin($name,GT) 0] + 0.8}]
}

# Clock inverters: output up to its clock rail, gate up beside it, source down
foreach {n p input output} {MI1N MI1P PHI_AZ azb MI2N MI2P azb az MI3N MI3P PHI_AMP ampb
                            MI4N MI4P ampb amp} {
    pin $n D C9 $output
    pin $p D C9 $output
    pin $n S C8 VSS
    pin $p S C8 VIN
    foreach name [list $n $p] {
        gates [list $name] GT $input C9 [expr {[lindex $::pin($name,GT) 0] + 0.8}]
    }
}

# Capacitors: top plate on TopMetal1 up to a Metal5 island, bottom plate from its margin
proc mim {name w l x y top bottom dx} {
    box values $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name {*}[dict merge [sg13g2::cap_cmim_defaults] \
        [list w $w l $l]]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set ty [expr {$y2 + 1.2}]
    rect metal6 [expr {$cx - 0.9}] $cy [expr {$cx + 0.9}] [expr {$ty + 0.9}]
    rect metal5 [expr {$cx - 0.7}] [expr {$ty - 0.7}] [expr {$cx + 0.7}] [expr {$ty + 0.7}]
    rect via5 [expr {$cx - 0.45}] [expr {$ty - 0.45}] [expr {$cx + 0.45}] [expr {$ty + 0.45}]
    rect via4 [expr {$cx - 0.1}] [expr {$ty - 0.1}] [expr {$cx + 0.1}] [expr {$ty + 0.1}]
    set ry [touch C8 $top $cx]
    m4v $top $cx $ty $ry
    via3 $cx $ry
    set bx [expr {$cx + $dx}]
    set by [expr {$y2 + 1.2}]
    rect metal5 [expr {$bx - 0.5}] [expr {$y2 - 0.5}] [expr {$bx + 0.5}] [expr {$by + 0.5}]
    rect via4 [expr {$bx - 0.1}] [expr {$by - 0.1}] [expr {$bx + 0.1}] [expr {$by + 0.1}]
    set ry [touch C8 $bottom $bx]
    m4v $bottom $bx $by $ry
    via3 $bx $ry
}
set YC 47.5
mim CAZA 26 26 $XR $YC NA VSS -4.0
mim CAZB 26 26 [expr {$XR + 29.2}] $YC NB VSS 4.0
mim CH2 18 18 [expr {$XR + 58.4}] $YC X2 VIN 4.0
mim CHOLD 26 26 [expr {$XR + 79.6}] $YC FG VIN 4.0
# The Miller capacitor is two plates, because the kit's MIM stops at 30 um a side
mim CCA 24 24 [expr {$XR + 108.8}] $YC XZ OUT2 4.0
mim CCB 24 24 [expr {$XR + 137.6}] $YC XZ OUT2 4.0

# Nulling resistor beside the Miller capacitor, both ends up to the channel
lassign [resistor RZ 4 25 [expr {$XR + 168.0}] 33.0 1.5 1] x1 y1 x2 y2
rterm $x1 $y1 C8 X2
rterm $x2 $y2 C8 XZ

# Trunks
foreach {net channels} {
    VSS {C0 C1 C2 C3 C4 C8} VIN {C0 C3 C5 C6 C8} TAIL {C1 C3} OUT2 {C1 C7 C8} VREF {C1 C6 C7 C8}
    VBP {C1 C4} VBPC {C1 C5} VCN {C1 C4} FA {C2 C4 C5} FB {C2 C4 C5} SA {C2 C6}
    O1 {C2 C6 C8} GA {C4 C8} GB {C3 C8} NA {C2 C8} NB {C2 C8} X2 {C7 C8} FG {C7 C8} PR {C0 C5}
} { trunk $net $tx($net) $channels }
# The shifted gates stay on the right, clear of the left margin
trunk GAS 88.2 {C2 C4}
trunk GBS 88.8 {C2 C3}

# Ports at the left end of their rails; IB, VREP and SENSE rails reach the edge
foreach {channel net} {C1 IB C6 VREP C7 SENSE C8 VREP_SENSE C8 VCORE C9 PHI_AZ C9 PHI_AMP} {
    touch $channel $net 0.3
}
draw_rails

proc name_rail {channel net x {port 0}} {
    set y $::rail($channel,$net)
    box values $x $y $x $y
    label $net c metal3
    if {$port} { port make }
}
set n 1
foreach {channel net} {C0 VSS C0 VIN C1 IB C6 VREP C7 SENSE C8 VREP_SENSE C8 VCORE C9 PHI_AZ
                       C9 PHI_AMP} {
    name_rail $channel $net [expr {$net eq "VSS" || $net eq "VIN" ? 11.6 : 0.5}] 1
}
foreach {channel net} {C1 TAIL C1 TAILN C1 VBP C1 VBPC C1 VCN C0 NR C0 PR C2 FA C2 FB
                       C2 O1 C2 SA C2 SB C2 NA C2 NB C4 GA C3 GB C4 GAS C3 GBS C7 OUT2 C7 VREF C7 X2 C7 FG
                       C8 XZ C9 az C9 azb C9 amp C9 ampb} {
    name_rail $channel $net 11.6
}

# Metal4 lines of different nets must keep their spacing: they merge silently where they touch
set clashes 0
set count [llength $verticals]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $verticals $i] net x y1 y2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $verticals $j] net2 x2 y3 y4
        if {$net eq $net2 || abs($x - $x2) >= 0.41} { continue }
        if {$y3 > $y2 + 0.21 || $y1 > $y4 + 0.21} { continue }
        puts "Metal4 clash: $net at $x ($y1 to $y2) and $net2 at $x2 ($y3 to $y4)"
        incr clashes
    }
}
if {$clashes > 0} {
    puts stderr "Metal4 clashes: $clashes, so no GDS is written"
    quit -noprompt
}

# Write the cell
select top cell
gds write elmas_sense_amp

# Magic writes rppd without EXTBlock (111/0), so add it over every PolyRes body (128/0)
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $python << {
import klayout.db as db
layout = db.Layout()
layout.read("elmas_sense_amp.gds")
top = layout.top_cell()
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if bodies.is_empty():
    raise SystemExit("no rppd body on 128/0")
top.shapes(layout.layer(111, 0)).insert(bodies.sized(int(0.18 / layout.dbu)).merged())
layout.write("elmas_sense_amp.gds")
}
quit -noprompt
