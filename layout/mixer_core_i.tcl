# I mixer core (mixer_core_i) drawn on the SKY130 device generators.
# Run from the project root with `make layout`, which writes build/layout/mixer_core_i.gds.

# sizes
set quad_w   20      ;# each switch, drawn as four single-finger pieces
set quad_l   0.15
set boost_w  30      ;# each diode, and each of the 14 units of a boost source
set boost_nf 4
set boost_l  1
set res_w    1
set res_l    9
set unit_w   3.8     ;# DAC unit
set unit_l   2
set steer_w  0.5     ;# steering and twin switches of bit 0, doubling with each bit
set steer_l  0.15
set inv_wp   0.84
set inv_wn   0.42
set inv_l    0.15
set cap_w    30
set cap_l    30

# DAC array, top row first: digits are the bit groups G0 up, F the fixed unit, D the diode,
# a to g the twin units of bits 0 to 6 and x the dummies.  Every group but G0, GF and the diode
# is point-symmetric about the centre, and a ring of twins and dummies closes it.  The two rows
# of diode units at the bottom only set the unit current, so they stand outside the ring.
set dac_bits 7
set dac_map {
    xfdfeffefdfefcfefdfefx
    fgggggggggggggggggggge
    egg65646563b6564656ggf
    fgg6564656365646562ggc
    dg65466536D26564656Dgf
    fg65646563aF16564656ge
    eg656465610D36564656gf
    fgD65646562D63566456gd
    cgg2656465636564656ggf
    fgg6564656b36564656gge
    eggggggggggggggggggggf
    xfefdfefcfefdfeffefdfx
    xDDDDDDDDDDDDDDDDDDDDx
    xDDDDDDDDDDDDDDDDDDDDx
}

# Boost row, left to right: P and N units of the two sources, the two diodes in the middle
set boost_order PNPNPNPNPNPNPNDDNPNPNPNPNPNPNP

set out build/layout/mixer_core_i.gds

# helpers
proc box_paint {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    box_paint $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc hline {layer y x1 x2 {w 0.3}} {
    box_paint $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]
}
proc vline {layer x y1 y2 {w 0.3}} {
    box_paint $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2
}
proc via1 {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square m2 $x $y 0.38; square m3 $x $y 0.4; square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.4; square m4 $x $y 0.4; square via3 $x $y 0.32 }
proc via24 {x y} { via2 $x $y; square m3 $x $y 0.5; via3 $x $y }

# A tap strip along a rectangle 0.5 um across, contacted to metal 1
proc tap {type x1 y1 x2 y2} {
    set diff [dict get {n nsd p psd} $type]
    set cont [dict get {n nsc p psc} $type]
    box_paint $diff $x1 $y1 $x2 $y2
    box_paint $cont [expr {$x1+0.165}] [expr {$y1+0.165}] [expr {$x2-0.165}] [expr {$y2-0.165}]
    box_paint li    [expr {$x1+0.085}] [expr {$y1+0.085}] [expr {$x2-0.085}] [expr {$y2-0.085}]
    box_paint mcon  [expr {$x1+0.165}] [expr {$y1+0.165}] [expr {$x2-0.165}] [expr {$y2-0.165}]
    box_paint m1 $x1 $y1 $x2 $y2
}

proc device {type args} {
    global devices
    set key [list $type {*}$args]
    if {![info exists devices($key)]} {
        # the generators draw in the default units
        units default
        set devices($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args guard 0]
        units microns
    }
    return $devices($key)
}
proc place {cell x y {turn 0}} {
    box values 0 0 0 0
    if {$turn} {
        getcell $cell $turn child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
}

# Half the finger pitch of a generated MOS, and the centre of its source or drain strip i
proc half_pitch {l nf} {
    set g [expr {($nf > 1 && $l < 0.185) ? 0.185 : $l}]
    return [expr {ceil(($g/2.0 + 0.145)/0.005 - 1e-6) * 0.005}]
}
proc strip {x l nf i} { expr {$x + (2*$i - $nf) * [half_pitch $l $nf]} }
proc finger {x l nf j} { expr {$x + (2*$j + 1 - $nf) * [half_pitch $l $nf]} }

# Widen an unused gate contact to the least metal 1 area
proc spare_pad {x y} { box_paint m1 [expr {$x - 0.3}] [expr {$y - 0.115}] [expr {$x + 0.3}] [expr {$y + 0.115}] }

proc label_port {name layer x y} {
    box values $x $y $x $y
    label $name center $layer
    port make
}

units microns
drc off
load mixer_core_i
box values 0 0 0 0

# Devices
# Half-width gate contacts on the DAC units and boost units leave room for drain and source
# strips to run past them. The 0p69 resistor generator draws any width, and Magic extracts a
# 1 um wide one as the plain res_high_po of the schematic.
set unit_cell  [device pfet_01v8 w $unit_w l $unit_l nf 1 polycov 50 viagate 50]
set boost_wf   [expr {double($boost_w) / $boost_nf}]
set boost_cell [device pfet_01v8 w $boost_wf l $boost_l nf $boost_nf polycov 50 viagate 50]
set res_cell   [device res_high_po_0p69 w $res_w l $res_l]
set piece_w    [expr {$quad_w / 4.0}]
set piece_cell [device nfet_01v8 w $piece_w l $quad_l nf 1]
set invn_cell  [device nfet_01v8 w $inv_wn l $inv_l nf 1]
set invp_cell  [device pfet_01v8 w $inv_wp l $inv_l nf 1]
set cap_cell   [device cap_mim_m3_1 w $cap_w l $cap_l]

# Boost sources and their degeneration
# The row keeps the height of 10 um fingers over 10.5 um resistors, and each device sits on the
# bottom edge of its place. The devices above then keep their places, and Magic extracts every
# device in the same order, which is the order the fixed-seed mismatch draws follow.
set row_base [expr {1.8 + (10.5 - 0.16) + 4.26 + 2.3}]
set res_half [expr {($res_l - 0.16) / 2.0}]    ;# resistor body, without the contact heads
set res_y    [expr {1.8 + $res_half + 2.13}]
set boost_y  [expr {$row_base + $boost_wf / 2.0}]
set boost_hp [half_pitch $boost_l $boost_nf]
set boost_dx [expr {2 * $boost_nf * $boost_hp + 0.84}]
set boost_x0 [expr {3.0 + $boost_dx / 2.0}]
set boost_end [expr {$boost_dx / 2.0}]
set nboost   [string length $boost_order]
set boost_x1 [expr {$boost_x0 + ($nboost - 1) * $boost_dx}]
set top_edge [expr {$boost_y + $boost_wf / 2.0}]
set bot_edge [expr {$boost_y - $boost_wf / 2.0}]
set ib_y     [expr {$top_edge + 0.32}]
set boost_tap_y [expr {$row_base + 10.0 + 1.2}]
dict set boost_line DP  [expr {$boost_y + 0.35 * $boost_wf}]
dict set boost_line DN  [expr {$boost_y - 0.35 * $boost_wf}]
dict set boost_line SBP [expr {$boost_y + 0.15 * $boost_wf}]
dict set boost_line SBN [expr {$boost_y - 0.15 * $boost_wf}]

# VDD rail along the bottom, tap rail and IB gate bar along the top, drain and source lines across
hline m1 0.75 0.5 [expr {$boost_x1 + $boost_end + 1.0}] 1.5
box_paint nwell 2.5 [expr {$bot_edge - 1.3}] [expr {$boost_x1 + $boost_end + 0.5}] [expr {$boost_tap_y + 0.6}]
tap n 2.8 [expr {$boost_tap_y - 0.25}] [expr {$boost_x1 + $boost_end + 0.2}] [expr {$boost_tap_y + 0.25}]
hline m1 $boost_tap_y 1.0 [expr {$boost_x1 + $boost_end + 0.2}] 0.6
hline m1 $ib_y 3.3 [expr {$boost_x1 + $boost_end - 0.3}]
foreach net {DP DN} { hline m2 [dict get $boost_line $net] 3.0 [expr {$boost_x1 + $boost_end}] 0.8 }
foreach net {SBP SBN} { hline m2 [dict get $boost_line $net] 3.0 [expr {$boost_x1 + $boost_end}] 0.5 }

for {set i 0} {$i < $nboost} {incr i} {
    set kind [string index $boost_order $i]
    set x [expr {$boost_x0 + $i * $boost_dx}]
    place $boost_cell $x $boost_y
    place $res_cell $x $res_y

    # sources down to a bar and on to the resistor; the resistor's far end on the rail
    for {set j 0} {$j <= $boost_nf} {incr j 2} {
        vline m1 [strip $x $boost_l $boost_nf $j] [expr {$bot_edge - 0.95}] [expr {$bot_edge + 0.3}] 0.23
    }
    hline m1 [expr {$bot_edge - 0.8}] [strip $x $boost_l $boost_nf 0] [strip $x $boost_l $boost_nf $boost_nf]
    box_paint m1 [expr {$x - 0.3}] [expr {$res_y + $res_half + 1.0}] [expr {$x + 0.3}] [expr {$bot_edge - 0.8}]
    box_paint m1 [expr {$x - 0.3}] 1.0 [expr {$x + 0.3}] [expr {$res_y - $res_half - 1.0}]

    if {$kind eq "D"} {
        for {set j 1} {$j <= $boost_nf} {incr j 2} {
            vline m1 [strip $x $boost_l $boost_nf $j] [expr {$top_edge - 0.3}] $ib_y 0.23
        }
        continue
    }
    set source [dict get {P SBP N SBN} $kind]
    set drain  [dict get {P DP N DN} $kind]
    for {set j 0} {$j <= $boost_nf} {incr j} {
        set net [expr {$j % 2 ? $drain : $source}]
        via1 [strip $x $boost_l $boost_nf $j] [dict get $boost_line $net]
    }
}

# DAC array
# The unit wiring below is written for the unit's own strips: its source and drain strips stand
# ux_s from its centre and its gate contacts uy_g above and below it.
set ux_s [expr {$unit_l / 2.0}]
set uy_g [expr {$unit_w / 2.0}]
set dac_x0 [expr {5.0 + $ux_s}]
set dac_dx [expr {1.2 + 2.0 * $ux_s}]
# a unit taller than 3.8 um pushes its tap rail and its channel lines out by ue
set ue [expr {max(0.0, $uy_g - 1.9)}]
set dac_y0 [expr {$boost_tap_y + 5.6 + $ue}]
set rows [lreverse $dac_map]
set npair [expr {[llength $rows] / 2}]
set ncol [string length [lindex $rows 0]]
set dac_x1 [expr {$dac_x0 + ($ncol - 1) * $dac_dx}]
set msb [expr {$dac_bits - 1}]
set nets IBD
set drain_net {F GF D IBD}
for {set k 0} {$k < $dac_bits} {incr k} {
    lappend nets G$k
    lappend drain_net $k G$k [string index abcdefgh $k] H$k
}
lappend nets GF
for {set k 0} {$k < $dac_bits} {incr k} { lappend nets H$k }
set row_dy [expr {6.0 + 2.0 * $ue + 0.6 * ([llength $nets] - 1)}]    ;# from a row to the one facing it
set pair_dy [expr {$row_dy + 6.0 + 2.0 * $ue}]
set strap_x0 [expr {$dac_x1 + 2.1 + $ux_s}]
proc strap_x {net} { expr {$::strap_x0 + 0.8 * [lsearch $::nets $net]} }
set steer_tap_x [expr {[strap_x H$msb] + 1.3}]
set dac_top [expr {$dac_y0 - 3.0 - $ue + $npair * $pair_dy}]

box_paint nwell [expr {$dac_x0 - 1.0 - $ux_s}] [expr {$dac_y0 - 3.65 - $ue}] [expr {$dac_x1 + 1.0 + $ux_s}] [expr {$dac_top + 0.65}]
for {set p 0} {$p <= $npair} {incr p} {
    set y [expr {$dac_y0 - 3.0 - $ue + $p * $pair_dy}]
    tap n [expr {$dac_x0 - 0.6 - $ux_s}] [expr {$y - 0.25}] [expr {$dac_x1 + 0.6 + $ux_s}] [expr {$y + 0.25}]
    hline m1 $y 1.0 [expr {$steer_tap_x + 0.3}] 0.6
    box_paint via1 1.1 [expr {$y - 0.2}] 1.9 [expr {$y + 0.2}]
}
foreach net $nets {
    for {set p 0} {$p < $npair} {incr p} {
        set y [expr {$dac_y0 + $p * $pair_dy + 3.0 + $ue + 0.6 * [lsearch $nets $net]}]
        hline m2 $y [expr {$dac_x0 - 0.6 - $ux_s}] [expr {[strap_x $net] + 0.2}]
        via2 [strap_x $net] $y
    }
    vline m3 [strap_x $net] [expr {$dac_y0 - 1.0}] [expr {$dac_top - 0.8}] 0.4
}

# Unit wiring in the unit's own frame; odd rows are turned to face the channel below them
proc unit_paint {layer x1 y1 x2 y2} {
    global ux uy us
    box_paint $layer [expr {$ux + $us*$x1}] [expr {$uy + $us*$y1}] [expr {$ux + $us*$x2}] [expr {$uy + $us*$y2}]
}
proc unit_via {x y} {
    global ux uy us
    via1 [expr {$ux + $us*$x}] [expr {$uy + $us*$y}]
}
proc unit_line {net} {
    global us nets row_dy ue
    set j [lsearch $nets $net]
    expr {$us > 0 ? 3.0 + $ue + 0.6*$j : $row_dy - 3.0 - $ue - 0.6*$j}
}

for {set r 0} {$r < 2 * $npair} {incr r} {
    set us [expr {$r % 2 ? -1 : 1}]
    set uy [expr {$dac_y0 + ($r / 2) * $pair_dy + ($r % 2) * $row_dy}]
    for {set c 0} {$c < $ncol} {incr c} {
        set ux [expr {$dac_x0 + $c * $dac_dx}]
        set kind [string index [lindex $rows $r] $c]
        place $unit_cell $ux $uy [expr {$us > 0 ? 0 : 180}]

        # source to the rail; gate to IBD, or to the source when off; drain to its line
        set xs [expr {$ux_s + 0.03}]
        set xe [expr {$ux_s + 0.26}]
        set ys [expr {$uy_g - 0.3}]
        set yg [expr {$uy_g + 0.205}]
        set yt [expr {$uy_g + 0.435}]
        unit_paint m1 -$xe -$ys -$xs [expr {-2.75 - $ue}]
        if {[string is digit $kind] || $kind in {F D}} {
            set line [unit_line IBD]
            unit_paint m1 -0.38 [expr {$uy_g + 0.25}] -0.12 $line
            unit_via -0.25 $line
        } else {
            unit_paint m1 -$xe $ys -$xs $yt
            unit_paint m1 -$xe $yg -0.2 $yt
        }
        if {$kind eq "x"} {
            unit_paint m1 $xs $ys $xe $yt
            unit_paint m1 0.2 $yg $xe $yt
        } else {
            set line [unit_line [dict get $drain_net $kind]]
            unit_paint m1 $ux_s $ys [expr {$ux_s + 0.29}] $line
            unit_via [expr {$ux_s + 0.145}] $line
        }
    }
}

# VDD strap up the left side
box_paint m2 1.0 0 2.0 $dac_top
box_paint via1 1.1 [expr {$boost_tap_y - 0.2}] 1.9 [expr {$boost_tap_y + 0.2}]
box_paint m2 0.5 0 [expr {$boost_x1 + $boost_end + 1.0}] 1.5
for {set x 1.5} {$x < $boost_x1} {set x [expr {$x + 20.0}]} {
    box_paint via1 $x 0.3 [expr {$x + 1.0}] 1.2
}

# Steering and twin switches, one above the other, with their gate drives in a bundle on the right
set steer_nf  [expr {int(ceil($steer_w * (1 << $msb) / 2.0))}]
set steer_hw  [expr {$steer_nf * [half_pitch $steer_l $steer_nf] + 0.115}]
set stack_x   [expr {$steer_tap_x + 1.0}]
set steer_x   [expr {$stack_x + 1.0 + $steer_hw}]
set bundle_x0 [expr {$steer_x + $steer_hw + 2.2}]
set bundle {BBP BBN}
foreach prefix {TB TD} {
    for {set k 0} {$k < $dac_bits} {incr k} { lappend bundle $prefix$k }
}
lappend bundle VSS
proc bundle_x {net} { expr {$::bundle_x0 + 0.8 * [lsearch $::bundle $net]} }

set switches {}
for {set k 0} {$k < $dac_bits} {incr k} {
    set a [expr {$k < $msb ? "TB$k" : "TD$k"}]
    set b [expr {$k < $msb ? "TD$k" : "TB$k"}]
    set w [expr {$steer_w * (1 << $k)}]
    lappend switches [list G$k BBP $a $w] [list G$k BBN $b $w] [list H$k BBP $b $w] [list H$k BBN $a $w]
}
lappend switches [list GF BBN VSS $steer_w]

set y [expr {$dac_y0 - 1.0}]
set last_w 0
foreach sw $switches {
    lassign $sw source drain gate w
    set nf [expr {int(ceil($w / 2.0))}]
    set wf [expr {double($w) / $nf}]
    set y [expr {$y + ($last_w + $wf) / 2.0 + 1.5}]
    set last_w $wf
    place [device pfet_01v8 w $wf l $steer_l nf $nf] $steer_x $y
    set gate_x [expr {[strip $steer_x $steer_l $nf $nf] + 0.9}]
    set top [expr {$y + $wf/2.0 + 0.32}]
    set bottom [expr {$y - $wf/2.0 - 0.32}]

    # source and drain
    if {$wf < 1} {
        set xs [strip $steer_x $steer_l 1 0]
        set xd [strip $steer_x $steer_l 1 1]
        hline m1 $y [expr {$xs - 0.51}] $xs 0.32
        hline m1 $y $xd [expr {$xd + 0.51}] 0.32
        via1 [expr {$xs - 0.35}] $y
        via1 [expr {$xd + 0.35}] $y
        set ys $y
        set yd $y
        set source_end [expr {$xs - 0.35}]
        set drain_end [expr {$xd + 0.35}]
    } else {
        set ys [expr {$y + $wf/4.0}]
        set yd [expr {$y - $wf/4.0}]
        for {set i 0} {$i <= $nf} {incr i} {
            via1 [strip $steer_x $steer_l $nf $i] [expr {$i % 2 ? $yd : $ys}]
        }
        set source_end [strip $steer_x $steer_l $nf [expr {$nf - $nf % 2}]]
        set drain_end [strip $steer_x $steer_l $nf 1]
    }
    # The DAC lines reach the straps in metal 2 from the other side, so sources cross in metal 4.
    hline m2 $ys [expr {$stack_x - 0.2}] $source_end
    via24 $stack_x $ys
    hline m4 $ys [strap_x $source] $stack_x 0.4
    via3 [strap_x $source] $ys
    hline m2 $yd $drain_end [expr {[bundle_x $drain] + 0.2}]
    via2 [bundle_x $drain] $yd

    # gate: odd fingers contacted on top, even ones below
    set j_top [expr {$nf > 1 ? 1 : 0}]
    hline m1 $top [expr {[finger $steer_x $steer_l $nf $j_top] - 0.145}] [expr {$gate_x + 0.115}] 0.23
    hline m1 $bottom [expr {[finger $steer_x $steer_l $nf 0] - 0.145}] [expr {$gate_x + 0.115}] 0.23
    vline m1 $gate_x [expr {$bottom - 0.115}] [expr {$top + 0.115}] 0.23
    via1 $gate_x $top
    hline m2 $top $gate_x [expr {[bundle_x $gate] + 0.2}]
    via2 [bundle_x $gate] $top
}
set steer_top [expr {$y + 2.0}]
box_paint nwell [expr {$steer_tap_x - 0.7}] [expr {$dac_y0 - 3.65 - $ue}] [expr {$bundle_x0 - 0.8}] [expr {$dac_top + 0.65}]
tap n [expr {$steer_tap_x - 0.25}] [expr {$dac_y0 - 3.25 - $ue}] [expr {$steer_tap_x + 0.25}] [expr {$dac_top + 0.25}]

# Bottom channel joining the bundle to the quad's own output lines
set channel_y {BBP 0 BBN 0}
dict set channel_y BBP [expr {$boost_tap_y + 2.0}]
dict set channel_y BBN [expr {$boost_tap_y + 2.6}]
set quad_ring [expr {$dac_y0 - 2.1 - $ue}]
foreach net $bundle {
    if {$net in {BBP BBN}} {
        set y0 [expr {[dict get $channel_y $net] - 0.2}]
    } else {
        set y0 [expr {$quad_ring - 0.2}]
    }
    vline m3 [bundle_x $net] $y0 $steer_top 0.4
}

# Switching quad, common centroid, with the trim inverters above it
set inv_x  [expr {[bundle_x VSS] + 3.1}]
set quad_y0 [expr {$quad_ring + $piece_w/2.0 + 1.1}]
set quad_dy [expr {$piece_w + 2.8}]
set quad_map {{1 2 3 4} {3 4 1 2} {2 1 4 3} {4 3 2 1}}
set quad_net {1 {DP BBP LOP} 2 {DP BBN LON} 3 {DN BBN LOP} 4 {DN BBP LON}}
set quad_side {BBP -2.0 BBN -1.2 DP 11.5 DN 12.3 LOP 13.1 LON 13.9}
set inv_y0 [expr {$quad_y0 + 3 * $quad_dy + $piece_w/2.0 + 2.8}]
set inv_top [expr {$inv_y0 + $msb * 2.8 + 1.0}]

foreach side {0 10} {
    tap p [expr {$inv_x + $side - 0.25}] [expr {$quad_ring - 0.25}] [expr {$inv_x + $side + 0.25}] $inv_top
}
tap p [expr {$inv_x - 0.25}] [expr {$quad_ring - 0.25}] [expr {$inv_x + 10.25}] [expr {$quad_ring + 0.25}]

for {set r 0} {$r < 4} {incr r} {
    set y [expr {$quad_y0 + $r * $quad_dy}]
    set lines [dict create DP [expr {$y + 0.35*$piece_w}] DN [expr {$y + 0.15*$piece_w}] \
        BBP [expr {$y - 0.15*$piece_w}] BBN [expr {$y - 0.35*$piece_w}] \
        LOP [expr {$y + $piece_w/2.0 + 0.9}] LON [expr {$y + $piece_w/2.0 + 1.5}]]
    dict for {net ly} $lines {
        set xe [expr {$inv_x + [dict get $quad_side $net]}]
        set width [expr {$net in {LOP LON} ? 0.3 : 0.5}]
        hline m2 $ly [expr {min($xe - 0.2, $inv_x + 1.5)}] [expr {max($xe + 0.2, $inv_x + 8.5)}] $width
        via2 $xe $ly
    }
    for {set c 0} {$c < 4} {incr c} {
        set x [expr {$inv_x + 2.0 + 2.0 * $c}]
        lassign [dict get $quad_net [lindex $quad_map $r $c]] source drain gate
        place $piece_cell $x $y
        spare_pad $x [expr {$y - $piece_w/2.0 - 0.275}]
        via1 [expr {$x - 0.22}] [dict get $lines $source]
        via1 [expr {$x + 0.22}] [dict get $lines $drain]
        vline m1 $x [expr {$y + $piece_w/2.0 + 0.2}] [dict get $lines $gate] 0.23
        via1 $x [dict get $lines $gate]
    }
}
set quad_top [expr {$quad_y0 + 3 * $quad_dy + $piece_w/2.0 + 1.5}]
foreach {net dx} $quad_side {
    set x [expr {$inv_x + $dx}]
    if {$net in {BBP BBN}} {
        vline m3 $x [expr {[dict get $channel_y $net] - 0.2}] $quad_top 0.4
        hline m2 [dict get $channel_y $net] [expr {[bundle_x $net] - 0.2}] [expr {$x + 0.2}]
        via2 $x [dict get $channel_y $net]
        via2 [bundle_x $net] [dict get $channel_y $net]
    } elseif {$net in {DP DN}} {
        vline m3 $x [expr {[dict get $boost_line $net] - 0.2}] $quad_top 0.4
        via2 $x [dict get $boost_line $net]
    } else {
        vline m3 $x [expr {$quad_y0 + $piece_w/2.0 + 0.7}] $quad_top 0.4
    }
}
hline m2 $quad_ring [expr {[bundle_x VSS] - 0.2}] $inv_x
via2 [bundle_x VSS] $quad_ring
via1 $inv_x $quad_ring

# Trim inverters: T to TB on the left, TB to TD on the right, around one VDD rail
box_paint nwell [expr {$inv_x + 2.6}] [expr {$inv_y0 - 1.5}] [expr {$inv_x + 7.4}] [expr {$inv_top + 0.8}]
tap n [expr {$inv_x + 4.75}] [expr {$inv_y0 - 1.2}] [expr {$inv_x + 5.25}] [expr {$inv_top + 0.5}]
vline m1 [expr {$inv_x + 5.0}] [expr {$inv_y0 - 1.2}] $dac_top 0.6
hline m1 $dac_top [expr {$steer_tap_x}] [expr {$inv_x + 5.3}] 0.6

for {set k 0} {$k < $dac_bits} {incr k} {
    set y [expr {$inv_y0 + 2.8 * $k}]
    foreach {dx cell pad} [list 1.2 $invn_cell [expr {$inv_wn/2.0 + 0.275}] 3.8 $invp_cell [expr {$inv_wp/2.0 + 0.32}] \
            6.2 $invp_cell [expr {$inv_wp/2.0 + 0.32}] 8.8 $invn_cell [expr {$inv_wn/2.0 + 0.275}]] {
        place $cell [expr {$inv_x + $dx}] $y
        spare_pad [expr {$inv_x + $dx}] [expr {$y - $pad}]
    }
    # sources to the rails, drains joined
    foreach {x1 x2} {0 0.98 4.02 5.0 5.0 5.98 9.02 10.0} {
        hline m1 $y [expr {$inv_x + $x1}] [expr {$inv_x + $x2}] 0.26
    }
    hline m1 $y [expr {$inv_x + 1.42}] [expr {$inv_x + 3.58}] 0.26
    hline m1 $y [expr {$inv_x + 6.42}] [expr {$inv_x + 8.58}] 0.26

    # gates
    set gy [expr {$y + 1.2}]
    foreach {dx half} [list 1.2 [expr {$inv_wn/2.0}] 3.8 [expr {$inv_wp/2.0}] 6.2 [expr {$inv_wp/2.0}] 8.8 [expr {$inv_wn/2.0}]] {
        vline m1 [expr {$inv_x + $dx}] [expr {$y + $half + 0.25}] $gy 0.23
        via1 [expr {$inv_x + $dx}] $gy
    }
    hline m2 $gy [expr {$inv_x + 0.9}] [expr {$inv_x + 3.96}]
    label_port T$k m2 [expr {$inv_x + 2.5}] $gy
    hline m2 $gy [expr {$inv_x + 4.85}] [expr {$inv_x + 8.96}]

    # TB to the second inverter and to the bundle, TD to the bundle
    via1 [expr {$inv_x + 2.5}] $y
    hline m2 $y [expr {$inv_x + 2.35}] [expr {$inv_x + 5.15}]
    vline m2 [expr {$inv_x + 5.0}] [expr {$y - 0.15}] $gy
    via24 [expr {$inv_x + 5.0}] [expr {$y + 0.6}]
    hline m4 [expr {$y + 0.6}] [bundle_x TB$k] [expr {$inv_x + 5.0}] 0.4
    via3 [bundle_x TB$k] [expr {$y + 0.6}]
    via1 [expr {$inv_x + 7.5}] $y
    vline m2 [expr {$inv_x + 7.5}] [expr {$y - 0.5}] $y
    via24 [expr {$inv_x + 7.5}] [expr {$y - 0.5}]
    hline m4 [expr {$y - 0.5}] [bundle_x TD$k] [expr {$inv_x + 7.5}] 0.4
    via3 [bundle_x TD$k] [expr {$y - 0.5}]
}

# Bias decoupling: the two IB capacitors, then the IBD one, in as few columns as fit under the DAC top
set cap_hw [expr {$cap_l / 2.0 + 0.93}]
set cap_hh [expr {$cap_w / 2.0 + 0.2}]
set cap_x0 [expr {$inv_x + 15.5 + $cap_hw}]
set cap_dx [expr {2 * $cap_hw + 2.0}]
set cap_y0 [expr {$boost_tap_y + 4.0 + $cap_hh}]
set cap_dy [expr {2 * $cap_hh + 4.0}]
set per_column [expr {max(1, int(($dac_top - $cap_y0 + $cap_hh) / $cap_dy))}]
foreach {i net} {0 IB 1 IB 2 IBD} {
    set x [expr {$cap_x0 + ($i / $per_column) * $cap_dx}]
    set row [expr {$i % $per_column}]
    set y [expr {$cap_y0 + $row * $cap_dy}]
    place $cap_cell $x $y
    set plate_bottom [expr {$y - $cap_hh}]
    set below_top [expr {$plate_bottom - 4.0}]

    # bottom plate to the tap rail, or to the plate below
    if {$row == 0} {
        # the tap rail and the gate bar run on under the capacitors where these stand past the boost row
        hline m1 $boost_tap_y [expr {$boost_x1 + $boost_end}] [expr {$x + 10.5}] 0.6
        vline m3 [expr {$x + 10.0}] $boost_tap_y $plate_bottom 0.6
        via2 [expr {$x + 10.0}] $boost_tap_y
        via1 [expr {$x + 10.0}] $boost_tap_y
    } else {
        vline m3 [expr {$x + 10.0}] [expr {$below_top - 0.5}] [expr {$plate_bottom + 0.5}] 1.0
    }

    # top plate down to the gate bar or the IB plate below, or over the top to the IBD strap
    if {$net eq "IB" && $row == 0} {
        hline m1 $ib_y [expr {$boost_x1 + $boost_end - 0.5}] [expr {$x - 9.7}]
        vline m4 [expr {$x - 10.0}] [expr {$plate_bottom - 2.9}] [expr {$plate_bottom + 1.0}] 1.0
        via24 [expr {$x - 10.0}] [expr {$plate_bottom - 2.5}]
        vline m2 [expr {$x - 10.0}] $ib_y [expr {$plate_bottom - 2.5}]
        via1 [expr {$x - 10.0}] $ib_y
    } elseif {$net eq "IB"} {
        vline m4 [expr {$x - 10.0}] [expr {$below_top - 1.0}] [expr {$plate_bottom + 1.0}] 1.0
    } else {
        vline m4 [expr {$x - 5.0}] [expr {$y + $cap_hh - 1.0}] [expr {$dac_top + 2.0}] 1.0
        hline m4 [expr {$dac_top + 1.5}] [strap_x IBD] [expr {$x - 4.5}] 1.0
        vline m3 [strap_x IBD] [expr {$dac_top - 2.0}] [expr {$dac_top + 1.9}] 0.4
        via3 [strap_x IBD] [expr {$dac_top + 1.5}]
    }
}

# Ports
label_port VDD m1 3.0 0.75
label_port VSS m2 [expr {[bundle_x VSS] + 1.5}] $quad_ring
label_port IB m1 4.0 $ib_y
label_port IBD m3 [strap_x IBD] [expr {$dac_top + 1.0}]
foreach net {DP DN LOP LON BBP BBN} {
    label_port $net m3 [expr {$inv_x + [dict get $quad_side $net]}] [expr {$quad_y0 + $piece_w/2.0 + 2.4}]
}

select top cell
puts "mixer_core_i: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
