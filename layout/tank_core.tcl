# ==============================================================================
# tank_core.tcl    Layout of the cascode, boosted tank and bank
# ==============================================================================

# ------------------------------------------------------------------------------
# Sizes, in um
# ------------------------------------------------------------------------------

set cascode_w     4.0     ;# per finger, 36 fingers a side in units of 2
set cascode_l     0.13
set cross_w       4.0     ;# per finger, 2 fingers a side
set cross_l       0.13
set bleed_w       2.0     ;# per finger, 32 fingers a side in units of 4
set bleed_l       0.5
set bleed_unit    4
set tail_w        2.0     ;# per finger
set tail_l        0.5
set tail_nf       14
set source_w      1.0
set source_l      4.1
set fixed_w       2.0
set bank_w        {4.58 6.45}
set switch_w      3.0     ;# per finger
set switch_nf     {4 8}
set pull_w        1.0
set hold_w        0.5
set hold_p_w      2.0
set hold_r_w      0.5
set hold_r_l      9.5     ;# two in series a side

# Unit orders, A and B being the P and N sides
set cascode_pattern [concat D [lrepeat 9 A B B A] D]
set cross_pattern   {D A B B A D}
set bleed_pattern   {D A B B A A B B A A B B A A B B A D}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] drawing.tcl]

# NMOS with its gate pads widened on metal2, which the generator draws below
# minimum area. Without the bottom contacts its bounding box is off the channel centre.
proc mos {name x y w l nf {bottom 1} {bare 0}} {
    set shift [expr {$bottom ? 0.0 : 0.095}]
    set strips [expr {$bare ? 0 : 100}]
    place sg13_lv_nmos $name $x [expr {$y + $shift}] w $w l $l nf $nf botc $bottom \
        conn_gates [expr {$nf > 1 && $l < 0.3}] viasrc $strips viadrn $strips
    set pad [expr {$w / 2 + 0.075}]
    for {set j 0} {$j < $nf} {incr j} {
        set gx [gate_x $x $nf $l $j]
        rect metal2 [expr {$gx - 0.1}] [expr {$y + $pad}] [expr {$gx + 0.1}] [expr {$y + $pad + 0.74}]
        if {$bottom} {
            rect metal2 [expr {$gx - 0.1}] [expr {$y - $pad - 0.74}] [expr {$gx + 0.1}] [expr {$y - $pad}]
        }
    }
}


# Dummy finger with every terminal tied through metal2 to the taps above and below
proc dummy {name x y w l tap_offset} {
    mos $name $x $y $w $l 1
    set half [expr {($l + 0.38) / 2.0 + 0.1}]
    rect metal2 [expr {$x - $half}] [expr {$y - $tap_offset - 0.15}] [expr {$x + $half}] [expr {$y + $tap_offset + 0.15}]
    via via1 $x [expr {$y - $tap_offset}]
    via via1 $x [expr {$y + $tap_offset}]
}

# Single finger with its gate contact on top only, so that the source can drop
# on metal2 to the tap below. Its bounding box is then off the channel centre.
# The generator's gate via sits too close to the diffusion strips of a narrow
# finger, so the gate is taken up through a via of its own 0.55 um higher.
proc small {device name x y w} {
    set shift [expr {$device eq "sg13_lv_pmos" ? 0.03 : 0.095}]
    place $device $name $x [expr {$y + $shift}] w $w l 0.13 nf 1 botc 0 viagate 0
    set gate_y [expr {$y + $w / 2 + 0.22}]
    rect metal1 [expr {$x - 0.215}] [expr {$gate_y - 0.105}] [expr {$x + 0.215}] [expr {$gate_y + 0.35}]
    rect metal2 [expr {$x - 0.1}] $gate_y [expr {$x + 0.1}] [expr {$gate_y + 0.8}]
    rect metal2 [expr {$x - 0.355}] [expr {$y - 0.6}] [expr {$x - 0.155}] $y
    via via1 $x [expr {$gate_y + 0.15}]
    via via2 $x [expr {$gate_y + 0.55}]
    via via2 [expr {$x - 0.255}] $y
    rect metal3 [expr {$x - 0.95}] [expr {$y - 0.1}] [expr {$x - 0.105}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.15}] [expr {$gate_y + 0.45}] [expr {$x + 0.8}] [expr {$gate_y + 0.65}]
}

# Contact from a bare metal1 strip up to a metal3 track, its metal2 pad
# turned toward the channel centre to keep clear of the gate pads
proc rise {x row offset} {
    set y [expr {$row + $offset}]
    set inward [expr {$offset > 0 ? -1 : 1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - $inward * 0.15}] [expr {$x + 0.1}] [expr {$y + $inward * 0.6}]
    via via1 $x $y
    via via2 $x $y
}

proc source_down {x y tap_y} {
    rect metal2 [expr {$x - 0.1}] [expr {$tap_y - 0.15}] [expr {$x + 0.1}] $y
    via via1 $x $tap_y
}

proc label_pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

load tank_core -quiet
select top cell
erase *

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set axis      43.0
set right     86.0
set bleed_y   3.0
set tail_y    8.6
set cross_y   16.0
set cascode_y 24.0
set device_y  31.0
set bus_y     35.2
set resist_y  48.0
set fixed_y   47.0
set nb_x      [expr {$axis - 38.4}]
set vss_x     [expr {$axis + 39.1}]
set vdd_x     [expr {$axis + 36.0}]
set tp_x      [expr {$axis - 41.4}]
set tn_x      [expr {$axis + 41.4}]
set sp_x      [expr {$axis - 11.7}]
set sn_x      [expr {$axis + 11.7}]
set xp_x      [expr {$axis - 10.3}]
set xn_x      [expr {$axis + 10.3}]

# Channel of metal3 buses between the devices and the bank
set buses {VSS VDD VMID B0 B1 S0P S0N S1P S1N H0 H1}
for {set i 0} {$i < [llength $buses]} {incr i} {
    set bus([lindex $buses $i]) [expr {$bus_y + 0.7 * $i}]
}

# Column from a point on metal3 up or down to its bus
proc drop {x y net} {
    global bus
    vwire metal4 $x $y $bus($net)
    via via3 $x $y
    via via3 $x $bus($net)
    lappend ::reach($net) $x
}

# Row of units in a common-centroid order, dummies of one finger at the ends
proc unit_row {prefix pattern y w l pitch tap_offset {nf 1}} {
    global axis
    set count [llength $pattern]
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$axis + ($i - ($count - 1) / 2.0) * $pitch}]
        set role [lindex $pattern $i]
        if {$role eq "D"} {
            dummy ${prefix}_dummy_$i $x $y $w $l $tap_offset
        } else {
            mos ${prefix}_$i $x $y $w $l $nf 1 1
            lappend units $role $x
        }
    }
    return $units
}

# ------------------------------------------------------------------------------
# Bleeds, common centroid
# ------------------------------------------------------------------------------

set bleed_pitch [expr {$bleed_unit * ($bleed_l + 0.38) + 0.3 + 0.5}]
set count [llength $bleed_pattern]
set bleed_half [expr {($count - 1) / 2.0 * $bleed_pitch}]
for {set i 0} {$i < $count} {incr i} {
    set x [expr {$axis + ($i - ($count - 1) / 2.0) * $bleed_pitch}]
    set role [lindex $bleed_pattern $i]
    if {$role eq "D"} {
        set x [expr {$x + ($i == 0 ? 1 : -1) * ($bleed_pitch / 2 - 0.8)}]
        dummy bleed_dummy_$i $x $bleed_y $bleed_w $bleed_l 1.9
        continue
    }
    mos bleed_$i $x $bleed_y $bleed_w $bleed_l $bleed_unit 0
    for {set k 0} {$k <= $bleed_unit} {incr k} {
        set sx [strip_x $x $bleed_unit $bleed_l $k]
        if {$k % 2} {
            source_down $sx [expr {$bleed_y - 0.9}] [expr {$bleed_y - 1.9}]
        } else {
            via via2 $sx [expr {$bleed_y + ($role eq "A" ? 0.35 : -0.35)}]
        }
    }
    for {set j 0} {$j < $bleed_unit} {incr j} {
        via via2 [gate_x $x $bleed_unit $bleed_l $j] [expr {$bleed_y + $bleed_w / 2 + 0.22}]
    }
}
set bleed_edge [expr {$bleed_half + $bleed_pitch / 2}]
tap [expr {$axis - $bleed_edge}] [expr {$vss_x + 0.45}] [expr {$bleed_y - 1.9}]
tap [expr {$axis - $bleed_edge}] [expr {$vss_x + 0.45}] [expr {$bleed_y + 1.9}]
hwire metal3 [expr {$bleed_y + 0.35}] [expr {$axis - $bleed_half}] [expr {$axis + $bleed_half}]
hwire metal3 [expr {$bleed_y - 0.35}] [expr {$axis - $bleed_half}] [expr {$axis + $bleed_half}]
hwire metal3 [expr {$bleed_y + $bleed_w / 2 + 0.22}] $nb_x [expr {$axis + $bleed_half}]

# ------------------------------------------------------------------------------
# Cross-coupled tail and source resistors
# ------------------------------------------------------------------------------

mos tail $axis $tail_y $tail_w $tail_l $tail_nf 0
set tail_half [expr {$tail_nf * ($tail_l + 0.38) / 2.0 + 0.15}]
set tail_dummy [expr {$tail_half + 0.5 + ($tail_l + 0.38) / 2.0 + 0.15}]
dummy tail_dummy_left  [expr {$axis - $tail_dummy}] $tail_y $tail_w $tail_l 1.9
dummy tail_dummy_right [expr {$axis + $tail_dummy}] $tail_y $tail_w $tail_l 1.9
for {set k 0} {$k <= $tail_nf} {incr k} {
    set sx [strip_x $axis $tail_nf $tail_l $k]
    if {$k % 2} {
        source_down $sx [expr {$tail_y - 0.9}] [expr {$tail_y - 1.9}]
    } else {
        via via2 $sx [expr {$tail_y + 0.35}]
    }
}
for {set j 0} {$j < $tail_nf} {incr j} {
    via via2 [gate_x $axis $tail_nf $tail_l $j] [expr {$tail_y + $tail_w / 2 + 0.22}]
}
set tail_tap [expr {$tail_dummy + 1.15}]
tap [expr {$axis - $tail_tap}] [expr {$axis + $tail_tap}] [expr {$tail_y - 1.9}]
tap [expr {$axis - $tail_tap}] [expr {$axis + $tail_tap}] [expr {$tail_y + 1.9}]
rect metal1 [expr {$axis + $tail_tap - 0.32}] [expr {$bleed_y + 1.75}] [expr {$axis + $tail_tap - 0.1}] [expr {$tail_y + 2.05}]
hwire metal3 [expr {$tail_y + 0.35}] [strip_x $axis $tail_nf $tail_l 0] [strip_x $axis $tail_nf $tail_l $tail_nf]
hwire metal3 [expr {$tail_y + $tail_w / 2 + 0.22}] $nb_x [gate_x $axis $tail_nf $tail_l [expr {$tail_nf - 1}]]

set source_dx 13.0
set source_pad [expr {$source_l / 2 + 0.24}]
resistor source_p [expr {$axis - $source_dx}] $tail_y $source_w $source_l
resistor source_n [expr {$axis + $source_dx}] $tail_y $source_w $source_l
set common_y [expr {$tail_y - $source_pad}]
hwire metal3 $common_y [expr {$axis - $source_dx}] [expr {$axis + $source_dx}]
via via2 [expr {$axis - $source_dx}] $common_y
via via2 [expr {$axis + $source_dx}] $common_y
vwire metal4 $axis $common_y [expr {$tail_y + 0.35}]
via via3 $axis $common_y
via via3 $axis [expr {$tail_y + 0.35}]

vwire metal4 $nb_x 0.15 [expr {$tail_y + $tail_w / 2 + 0.22}]
via via3 $nb_x [expr {$bleed_y + $bleed_w / 2 + 0.22}]
via via3 $nb_x [expr {$tail_y + $tail_w / 2 + 0.22}]

# ------------------------------------------------------------------------------
# Cross-coupled pair and cascode, common centroid
# ------------------------------------------------------------------------------

# Cross pair side A is XMXP (drain TP, gate TN, source XP), side B is XMXN
set gate_dy [expr {$cross_w / 2 + 0.22}]
set pair_tap [expr {$cross_w / 2 + 0.9}]
set cross_edge [expr {([llength $cross_pattern] - 1) / 2.0 * 1.4 + 0.4}]
set units [unit_row cross $cross_pattern $cross_y $cross_w $cross_l 1.4 $pair_tap]
set half [expr {($cross_l + 0.38) / 2.0}]

# Tracks keep the two tank nodes apart and each next to its own side's source
set drain_a   1.6
set source_a  0.55
set source_b -0.55
set drain_b  -1.6
foreach {role x} $units {
    set a [expr {$role eq "A"}]
    rise [expr {$x - $half}] $cross_y [expr {$a ? $drain_a : $drain_b}]
    rise [expr {$x + $half}] $cross_y [expr {$a ? $source_a : $source_b}]
    via via2 $x [expr {$cross_y + ($a ? -$gate_dy : $gate_dy)}]
}
tap [expr {$axis - $cross_edge - 0.6}] [expr {$vss_x + 0.45}] [expr {$cross_y - $pair_tap}]
tap [expr {$axis - $cross_edge - 0.6}] [expr {$vss_x + 0.45}] [expr {$cross_y + $pair_tap}]
set left  [expr {$axis - $cross_edge}]
set right_edge [expr {$axis + $cross_edge}]
hwire metal3 [expr {$cross_y + $gate_dy}]   $tp_x $right_edge
hwire metal3 [expr {$cross_y + $drain_a}]   $tp_x $right_edge
hwire metal3 [expr {$cross_y + $source_a}]  $xp_x $right_edge
hwire metal3 [expr {$cross_y + $source_b}]  $left $xn_x
hwire metal3 [expr {$cross_y + $drain_b}]   $left $tn_x
hwire metal3 [expr {$cross_y - $gate_dy}]   $left $tn_x
foreach {x y} [list $tp_x [expr {$cross_y + $drain_a}] $tp_x [expr {$cross_y + $gate_dy}] \
                   $tn_x [expr {$cross_y + $drain_b}] $tn_x [expr {$cross_y - $gate_dy}]] {
    via via3 $x $y
}

set source_top [expr {$tail_y + $source_pad}]
vwire metal4 $xp_x $source_top [expr {$cross_y + $source_a}]
vwire metal4 $xn_x $source_top [expr {$cross_y + $source_b}]
hwire metal3 $source_top $xp_x [expr {$axis - $source_dx}]
hwire metal3 $source_top [expr {$axis + $source_dx}] $xn_x
via via2 [expr {$axis - $source_dx}] $source_top
via via2 [expr {$axis + $source_dx}] $source_top
foreach {x y} [list $xp_x $source_top $xn_x $source_top $xp_x [expr {$cross_y + $source_a}] $xn_x [expr {$cross_y + $source_b}]] {
    via via3 $x $y
}

# Cascode side A is XMCP (drain TP, source SP), side B is XMCN, gates at VDD.
# Each unit is two fingers around one shared drain, so the tank node carries
# no more drain junction than the multi-finger device of the schematic.
set pitch [expr {2 * ($cascode_l + 0.38) + 0.8}]
set units [unit_row cascode $cascode_pattern $cascode_y $cascode_w $cascode_l $pitch $pair_tap 2]
set finger [expr {$cascode_l + 0.38}]
foreach {role x} $units {
    set a [expr {$role eq "A"}]
    rise $x $cascode_y [expr {$a ? $drain_a : $drain_b}]
    rise [expr {$x - $finger}] $cascode_y [expr {$a ? $source_a : $source_b}]
    rise [expr {$x + $finger}] $cascode_y [expr {$a ? $source_a : $source_b}]
    foreach gate [list [expr {$x - $finger / 2}] [expr {$x + $finger / 2}]] {
        rect metal2 [expr {$gate - 0.1}] [expr {$cascode_y + $gate_dy}] [expr {$gate + 0.1}] [expr {$cascode_y + $pair_tap}]
        via via2 $gate [expr {$cascode_y + $pair_tap - 0.2}]
    }
}
set cascode_edge [expr {([llength $cascode_pattern] - 1) / 2.0 * $pitch + 0.4}]
set left       [expr {$axis - $cascode_edge}]
set right_edge [expr {$axis + $cascode_edge}]
tap [expr {$left - 0.6}] [expr {$vss_x + 0.45}] [expr {$cascode_y - $pair_tap}]
tap [expr {$left - 0.6}] [expr {$vss_x + 0.45}] [expr {$cascode_y + $pair_tap}]
# The VDD gate bus runs over the tap, well clear of the TP track, so that
# both tank nodes see the same wiring capacitance
set vdd_y [expr {$cascode_y + $pair_tap - 0.2}]
hwire metal3 $vdd_y $left $vdd_x
hwire metal3 [expr {$cascode_y + $drain_a}]  $tp_x $right_edge
hwire metal3 [expr {$cascode_y + $source_a}] $left $right_edge
hwire metal3 [expr {$cascode_y + $source_b}] $left $right_edge
hwire metal3 [expr {$cascode_y + $drain_b}]  $left $tn_x
via via3 $tp_x [expr {$cascode_y + $drain_a}]
via via3 $tn_x [expr {$cascode_y + $drain_b}]
via via3 $vdd_x $vdd_y

vwire metal4 $sp_x 0.15 [expr {$cascode_y + $source_a}]
vwire metal4 $sn_x 0.15 [expr {$cascode_y + $source_b}]
via via3 $sp_x [expr {$bleed_y + 0.35}]
via via3 $sn_x [expr {$bleed_y - 0.35}]
via via3 $sp_x [expr {$cascode_y + $source_a}]
via via3 $sn_x [expr {$cascode_y + $source_b}]

# ------------------------------------------------------------------------------
# Supply trunks
# ------------------------------------------------------------------------------

vwire metal4 $vss_x 0.15 $bus(VSS)
via via3 $vss_x $bus(VSS)
lappend reach(VSS) $vss_x
foreach y [list [expr {$bleed_y - 1.9}] [expr {$bleed_y + 1.9}] \
               [expr {$cross_y - $pair_tap}] [expr {$cross_y + $pair_tap}] \
               [expr {$cascode_y - $pair_tap}] [expr {$cascode_y + $pair_tap}]] {
    stack $vss_x $y
}
vwire metal4 $vdd_x $vdd_y $bus(VDD)
via via3 $vdd_x $bus(VDD)
lappend reach(VDD) $vdd_x $right

# ------------------------------------------------------------------------------
# Bank switches, pull-downs and hold inverters
# ------------------------------------------------------------------------------

set device_tap [expr {$device_y - 2.9}]
tap [expr {$axis - 15.5}] [expr {$axis + 15.5}] $device_tap
tap [expr {$axis - 15.5}] [expr {$axis + 15.5}] [expr {$device_y + 2.9}]
set x [expr {$axis + 15.2}]
vwire metal4 $x $device_tap $bus(VSS)
stack $x $device_tap
stack $x [expr {$device_y + 2.9}]
via via3 $x $bus(VSS)
lappend reach(VSS) $x

# Switches, bit 1 left of the axis and bit 0 right of it
foreach bit {1 0} side {-1 1} {
    set nf [lindex $switch_nf $bit]
    set x [expr {$axis + $side * 3.5}]
    set gate_y [expr {$device_y + $switch_w / 2 + 0.22}]
    mos switch_$bit $x $device_y $switch_w 0.13 $nf
    for {set k 0} {$k <= $nf} {incr k} {
        via via2 [strip_x $x $nf 0.13 $k] [expr {$device_y + ($k % 2 ? -0.3 : 0.3)}]
    }
    for {set j 0} {$j < $nf} {incr j} {
        via via2 [gate_x $x $nf 0.13 $j] $gate_y
    }
    set reach_p [expr {[strip_x $x $nf 0.13 0] - 0.6}]
    set reach_n [expr {[strip_x $x $nf 0.13 $nf] + 0.6}]
    set reach_g [expr {$side < 0 ? $reach_p - 0.7 : $reach_n + 0.7}]
    hwire metal3 [expr {$device_y + 0.3}] $reach_p [strip_x $x $nf 0.13 $nf]
    hwire metal3 [expr {$device_y - 0.3}] [strip_x $x $nf 0.13 0] $reach_n
    hwire metal3 $gate_y $reach_g [gate_x $x $nf 0.13 [expr {$side < 0 ? $nf - 1 : 0}]]
    drop $reach_p [expr {$device_y + 0.3}] S${bit}P
    drop $reach_n [expr {$device_y - 0.3}] S${bit}N
    drop $reach_g $gate_y B$bit
}

# Pull-downs and inverter NMOS, mirrored about the axis
foreach {name offset net gate} {pull_0p -8 S0P B0  pull_1p -11 S1P B1  hold_1n -14 H1 B1
                                pull_0n  8 S0N B0  pull_1n  11 S1N B1  hold_0n  14 H0 B0} {
    set x [expr {$axis + $offset}]
    set w [expr {[string match hold* $name] ? $hold_w : $pull_w}]
    small sg13_lv_nmos $name $x $device_y $w
    source_down [expr {$x + 0.255}] $device_y $device_tap
    drop [expr {$x - 0.6}] $device_y $net
    drop [expr {$x + 0.6}] [expr {$device_y + $w / 2 + 0.77}] $gate
}

# Inverter PMOS, each in its own well with a 1 um tap to VDD on its outer side
foreach {name offset net gate} {hold_1p -18 H1 B1  hold_0p 18 H0 B0} {
    set x [expr {$axis + $offset}]
    set side [expr {$offset < 0 ? -1 : 1}]
    set well_x [expr {$x + $side * 3.0}]
    set tap_x  [expr {$x + $side * 2.0}]
    rect nwell [expr {min($well_x, $x - $side * 1.9)}] [expr {$device_y - 1.5}] [expr {max($well_x, $x - $side * 1.9)}] [expr {$device_y + 1.7}]
    rect nsd [expr {$tap_x - 0.6}] [expr {$device_y - 0.9}] [expr {$tap_x + 0.6}] [expr {$device_y + 0.9}]
    rect nsc [expr {$tap_x - 0.5}] [expr {$device_y - 0.8}] [expr {$tap_x + 0.5}] [expr {$device_y + 0.8}]
    small sg13_lv_pmos $name $x $device_y $hold_p_w
    rect metal2 [expr {$x + 0.155}] [expr {$device_y - 0.6}] [expr {$x + 0.355}] $device_y
    rect metal3 [expr {$x + 0.105}] [expr {$device_y - 0.1}] [expr {$x + 1.4}] [expr {$device_y + 0.1}]
    via via2 [expr {$x + 0.255}] $device_y
    drop [expr {$x - 0.6}] $device_y $net
    drop [expr {$x + 0.6}] [expr {$device_y + $hold_p_w / 2 + 0.77}] $gate
    drop [expr {$x + 1.2}] $device_y VMID
    stack $tap_x $device_y
    drop $tap_x $device_y VDD
}

# ------------------------------------------------------------------------------
# Hold resistors, each two segments in series
# ------------------------------------------------------------------------------

set pad [expr {$hold_r_l / 2 + 0.28}]
foreach {bit side inner outer} {1 -1 23.0 24.5  0 -1 26.0 27.5  1 1 23.0 24.5  0 1 26.0 27.5} {
    set suffix [expr {$side < 0 ? "P" : "N"}]
    set xa [expr {$axis + $side * $inner}]
    set xb [expr {$axis + $side * $outer}]
    resistor hold_${bit}${suffix}_a $xa $resist_y $hold_r_w $hold_r_l
    resistor hold_${bit}${suffix}_b $xb $resist_y $hold_r_w $hold_r_l
    hwire metal3 [expr {$resist_y + $pad}] $xa $xb
    via via2 $xa [expr {$resist_y + $pad}]
    via via2 $xb [expr {$resist_y + $pad}]
    foreach x [list $xa $xb] net [list S${bit}${suffix} H$bit] {
        set y [expr {$resist_y - $pad}]
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        via via2 $x $y
        drop $x $y $net
    }
}

# ------------------------------------------------------------------------------
# Tank capacitors, fixed and bank, in a column each side
# ------------------------------------------------------------------------------

set column 34.0
foreach side {-1 1} suffix {P N} top_x [list $tp_x $tn_x] {
    set x [expr {$axis + $side * $column}]
    set caps [list fixed $fixed_w $fixed_y VSS 0.0 \
                   bank1 [lindex $bank_w 1] [expr {$fixed_y + 8.0}] S1$suffix 2.8 \
                   bank0 [lindex $bank_w 0] [expr {$fixed_y + 15.0}] S0$suffix 1.8]
    foreach {name size y net dx} $caps {
        place cap_cmim ${name}_$suffix $x $y w $size l $size
        set plate_y [expr {$y - $size / 2 - 0.3}]
        set column_x [expr {$x - $side * $dx}]
        rect metal4 [expr {$column_x - 0.15}] [expr {$plate_y - 0.25}] [expr {$column_x + 0.15}] [expr {$plate_y + 0.25}]
        via via4 $column_x $plate_y
        vwire metal4 $column_x $plate_y $bus($net)
        via via3 $column_x $bus($net)
        lappend reach($net) $column_x
    }

    # Top plates join on TopMetal1, which steps down to the trunk beside the column
    rect metal6 [expr {$x - 1.5}] $fixed_y [expr {$x + 1.5}] [expr {$fixed_y + 15.0}]
    set edge [expr {$side < 0 ? 0.0 : $right}]
    rect metal6 [expr {min($edge, $x)}] [expr {$fixed_y - 1.0}] [expr {max($edge, $x)}] [expr {$fixed_y + 1.0}]
    rect metal5 [expr {$top_x - 0.5}] [expr {$fixed_y - 0.5}] [expr {$top_x + 0.5}] [expr {$fixed_y + 0.5}]
    rect via5 [expr {$top_x - 0.31}] [expr {$fixed_y - 0.31}] [expr {$top_x + 0.31}] [expr {$fixed_y + 0.31}]
    via via4 $top_x $fixed_y
    vwire metal4 $top_x [expr {$cross_y - $gate_dy}] $fixed_y
}

# ------------------------------------------------------------------------------
# Buses and pins
# ------------------------------------------------------------------------------

lappend reach(B1) 0.0
lappend reach(VMID) 0.0
lappend reach(B0) $right
foreach net $buses {
    set xs [lsort -real $reach($net)]
    hwire metal3 $bus($net) [lindex $xs 0] [lindex $xs end]
}

label_pin TP   metal6 0 [expr {$fixed_y - 1.0}] 1.0 [expr {$fixed_y + 1.0}]
label_pin TN   metal6 [expr {$right - 1.0}] [expr {$fixed_y - 1.0}] $right [expr {$fixed_y + 1.0}]
label_pin SP   metal4 [expr {$sp_x - 0.15}] 0 [expr {$sp_x + 0.15}] 0.5
label_pin SN   metal4 [expr {$sn_x - 0.15}] 0 [expr {$sn_x + 0.15}] 0.5
label_pin NB   metal4 [expr {$nb_x - 0.15}] 0 [expr {$nb_x + 0.15}] 0.5
label_pin VSS  metal4 [expr {$vss_x - 0.15}] 0 [expr {$vss_x + 0.15}] 0.5
label_pin B1   metal3 0 [expr {$bus(B1) - 0.15}] 0.5 [expr {$bus(B1) + 0.15}]
label_pin VMID metal3 0 [expr {$bus(VMID) - 0.15}] 0.5 [expr {$bus(VMID) + 0.15}]
label_pin B0   metal3 [expr {$right - 0.5}] [expr {$bus(B0) - 0.15}] $right [expr {$bus(B0) + 0.15}]
label_pin VDD  metal3 [expr {$right - 0.5}] [expr {$bus(VDD) - 0.15}] $right [expr {$bus(VDD) + 0.15}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/tank_core.gds
quit -noprompt
