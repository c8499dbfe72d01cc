# ==============================================================================
# gm_driver.tcl    Layout of the degenerated steering pair
# ==============================================================================

# ------------------------------------------------------------------------------
# Sizes, in um
# ------------------------------------------------------------------------------

set pair_w       4.0     ;# per finger, 12 fingers a side
set pair_l       0.13
set pair_pattern [concat D [lrepeat 6 A B B A] D]
set tail_w       4.0     ;# per finger
set tail_l       0.5
set tail_nf      34
set degen_w      4.0
set degen_l      2.0
set bias_w       0.5
set bias_l       2.9
set couple_w     11.5
set couple_l     11.5

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] drawing.tcl]

# NMOS with its gate pads widened on metal2, which the generator draws below minimum area
proc mos {name x y w l nf} {
    place sg13_lv_nmos $name $x $y w $w l $l nf $nf
    set pad [expr {$w / 2 + 0.075}]
    for {set j 0} {$j < $nf} {incr j} {
        set gx [gate_x $x $nf $l $j]
        rect metal2 [expr {$gx - 0.1}] [expr {$y + $pad}] [expr {$gx + 0.1}] [expr {$y + $pad + 0.74}]
        rect metal2 [expr {$gx - 0.1}] [expr {$y - $pad - 0.74}] [expr {$gx + 0.1}] [expr {$y - $pad}]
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

proc label_pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

load gm_driver -quiet
select top cell
erase *

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set axis     26.0
set tail_y   4.0
set degen_y  9.6
set pair_y   15.6
set couple_y 29.5
set bias_y   29.5
set right    52.0
set top      37.5
set vss_x    [expr {$axis + 23.7}]

# ------------------------------------------------------------------------------
# Tail mirror
# ------------------------------------------------------------------------------

mos tail $axis $tail_y $tail_w $tail_l $tail_nf
set tail_half [expr {$tail_nf * ($tail_l + 0.38) / 2.0 + 0.15}]
set tail_dummy [expr {$tail_half + 0.5 + ($tail_l + 0.38) / 2.0 + 0.15}]
set tail_tap [expr {$tail_w / 2 + 0.9}]
dummy tail_dummy_left  [expr {$axis - $tail_dummy}] $tail_y $tail_w $tail_l $tail_tap
dummy tail_dummy_right [expr {$axis + $tail_dummy}] $tail_y $tail_w $tail_l $tail_tap
set tap_left [expr {$axis - $tail_dummy - 0.7}]
tap $tap_left [expr {$vss_x + 0.45}] [expr {$tail_y - $tail_tap}]
tap $tap_left [expr {$vss_x + 0.45}] [expr {$tail_y + $tail_tap}]

set nb_x [expr {$axis - $tail_dummy - 1.3}]
set first [strip_x $axis $tail_nf $tail_l 0]
set last  [strip_x $axis $tail_nf $tail_l $tail_nf]
hwire metal3 [expr {$tail_y + 0.35}] $first $last
hwire metal3 [expr {$tail_y - 0.35}] $first $vss_x
hwire metal3 [expr {$tail_y + $tail_w / 2 + 0.22}] $nb_x [gate_x $axis $tail_nf $tail_l [expr {$tail_nf - 1}]]
for {set k 0} {$k <= $tail_nf} {incr k} {
    set x [strip_x $axis $tail_nf $tail_l $k]
    via via2 $x [expr {$tail_y + ($k % 2 ? -0.35 : 0.35)}]
}
for {set j 0} {$j < $tail_nf} {incr j} {
    via via2 [gate_x $axis $tail_nf $tail_l $j] [expr {$tail_y + $tail_w / 2 + 0.22}]
}

# ------------------------------------------------------------------------------
# Degeneration resistors and tail node
# ------------------------------------------------------------------------------

set degen_pad [expr {$degen_l / 2 + 0.24}]
resistor degen_p [expr {$axis - 4}] $degen_y $degen_w $degen_l
resistor degen_n [expr {$axis + 4}] $degen_y $degen_w $degen_l
hwire metal3 [expr {$degen_y - $degen_pad}] [expr {$axis - 4}] [expr {$axis + 4}]
vwire metal4 $axis [expr {$tail_y + 0.35}] [expr {$degen_y - $degen_pad}]
via via2 [expr {$axis - 4}] [expr {$degen_y - $degen_pad}]
via via2 [expr {$axis + 4}] [expr {$degen_y - $degen_pad}]
via via3 $axis [expr {$degen_y - $degen_pad}]
via via3 $axis [expr {$tail_y + 0.35}]

# ------------------------------------------------------------------------------
# Steering pair, common centroid
# ------------------------------------------------------------------------------

# Side A is XM1 (OUTN, GP, SP) and side B is XM2 (OUTP, GN, SN)
set pitch 1.4
set count [llength $pair_pattern]
set gate_dy [expr {$pair_w / 2 + 0.22}]
set pair_tap [expr {$pair_w / 2 + 0.9}]
set span(A) {}
set span(B) {}
for {set i 0} {$i < $count} {incr i} {
    set role [lindex $pair_pattern $i]
    set x [expr {$axis + ($i - ($count - 1) / 2.0) * $pitch}]
    if {$role eq "D"} {
        dummy pair_dummy_$i $x $pair_y $pair_w $pair_l $pair_tap
        continue
    }
    mos pair_$i $x $pair_y $pair_w $pair_l 1
    lappend span($role) $x
    set half [expr {($pair_l + 0.38) / 2.0}]
    set drain_y  [expr {$role eq "A" ? $pair_y + 0.3 : $pair_y + 0.9}]
    set source_y [expr {$role eq "A" ? $pair_y - 0.9 : $pair_y - 0.3}]
    set gate_y   [expr {$role eq "A" ? $pair_y + $gate_dy : $pair_y - $gate_dy}]
    via via2 [expr {$x - $half}] $drain_y
    via via2 [expr {$x + $half}] $source_y
    via via2 $x $gate_y
}
set pair_left  [expr {$axis - ($count - 1) / 2.0 * $pitch - 0.4}]
set pair_right [expr {$axis + ($count - 1) / 2.0 * $pitch + 0.4}]
tap [expr {$pair_left - 0.6}] [expr {$vss_x + 0.45}] [expr {$pair_y - $pair_tap}]
tap [expr {$pair_left - 0.6}] [expr {$vss_x + 0.45}] [expr {$pair_y + $pair_tap}]

set outn_x [expr {$pair_left - 0.8}]
set sp_x   [expr {$pair_left - 1.5}]
set gp_x   [expr {$pair_left - 2.2}]
set outp_x [expr {$pair_right + 0.8}]
set sn_x   [expr {$pair_right + 1.5}]
set gn_x   [expr {$pair_right + 2.2}]
set a_end  [expr {[lindex $span(A) end] + 0.3}]
set b_end  [expr {[lindex $span(B) 0] - 0.3}]

hwire metal3 [expr {$pair_y + 0.3}]      $outn_x $a_end
hwire metal3 [expr {$pair_y - 0.9}]      $sp_x   $a_end
hwire metal3 [expr {$pair_y + $gate_dy}] $gp_x   $a_end
hwire metal3 [expr {$pair_y + 0.9}]      $b_end  $outp_x
hwire metal3 [expr {$pair_y - 0.3}]      $b_end  $sn_x
hwire metal3 [expr {$pair_y - $gate_dy}] $b_end  $gn_x

# ------------------------------------------------------------------------------
# Coupling capacitors and gate bias resistors
# ------------------------------------------------------------------------------

set couple_dx 15.0
set bias_dx   1.5
set bias_pad  [expr {$bias_l / 2 + 0.28}]
set plate     [expr {$couple_l / 2 + 0.3}]
place cap_cmim couple_p [expr {$axis - $couple_dx}] $couple_y w $couple_w l $couple_l
place cap_cmim couple_n [expr {$axis + $couple_dx}] $couple_y w $couple_w l $couple_l
resistor bias_p [expr {$axis - $bias_dx}] $bias_y $bias_w $bias_l
resistor bias_n [expr {$axis + $bias_dx}] $bias_y $bias_w $bias_l

set vgm_y [expr {$bias_y + $bias_pad}]
hwire metal3 $vgm_y [expr {$axis - $bias_dx}] [expr {$axis + $bias_dx}]
vwire metal4 $axis $vgm_y $top
via via2 [expr {$axis - $bias_dx}] $vgm_y
via via2 [expr {$axis + $bias_dx}] $vgm_y
via via3 $axis $vgm_y

set gate_bias_y [expr {$bias_y - $bias_pad}]
hwire metal3 $gate_bias_y $gp_x [expr {$axis - $bias_dx}]
hwire metal3 $gate_bias_y [expr {$axis + $bias_dx}] $gn_x
via via2 [expr {$axis - $bias_dx}] $gate_bias_y
via via2 [expr {$axis + $bias_dx}] $gate_bias_y

# Bottom plates are reached through metal5 vias in the margin outside the MIM
set plate_y [expr {$couple_y - $plate}]
set trunk_top [expr {max($plate_y, $gate_bias_y)}]
vwire metal4 $gp_x [expr {$pair_y + $gate_dy}] $trunk_top
vwire metal4 $gn_x [expr {$pair_y - $gate_dy}] $trunk_top
foreach x [list $gp_x $gn_x] {
    via via3 $x $gate_bias_y
    via via4 $x $plate_y
}
via via3 $gp_x [expr {$pair_y + $gate_dy}]
via via3 $gn_x [expr {$pair_y - $gate_dy}]

# ------------------------------------------------------------------------------
# Trunks to the pins and the source resistors
# ------------------------------------------------------------------------------

set degen_top [expr {$degen_y + $degen_pad}]
vwire metal4 $sp_x $degen_top [expr {$pair_y - 0.9}]
vwire metal4 $sn_x $degen_top [expr {$pair_y - 0.3}]
hwire metal3 $degen_top $sp_x [expr {$axis - 4}]
hwire metal3 $degen_top [expr {$axis + 4}] $sn_x
via via2 [expr {$axis - 4}] $degen_top
via via2 [expr {$axis + 4}] $degen_top
foreach {x y} [list $sp_x $degen_top $sn_x $degen_top $sp_x [expr {$pair_y - 0.9}] $sn_x [expr {$pair_y - 0.3}]] {
    via via3 $x $y
}

vwire metal4 $outn_x 0.15 [expr {$pair_y + 0.3}]
vwire metal4 $outp_x 0.15 [expr {$pair_y + 0.9}]
via via3 $outn_x [expr {$pair_y + 0.3}]
via via3 $outp_x [expr {$pair_y + 0.9}]

vwire metal4 $nb_x 0.15 [expr {$tail_y + $tail_w / 2 + 0.22}]
via via3 $nb_x [expr {$tail_y + $tail_w / 2 + 0.22}]

vwire metal4 $vss_x 0.15 [expr {$pair_y + $pair_tap}]
via via3 $vss_x [expr {$tail_y - 0.35}]
foreach y [list [expr {$tail_y - $tail_tap}] [expr {$tail_y + $tail_tap}] [expr {$pair_y - $pair_tap}] [expr {$pair_y + $pair_tap}]] {
    stack $vss_x $y
}

# Input plates run out on TopMetal1
rect metal6 0 [expr {$couple_y - 1}] [expr {$axis - $couple_dx}] [expr {$couple_y + 1}]
rect metal6 [expr {$axis + $couple_dx}] [expr {$couple_y - 1}] $right [expr {$couple_y + 1}]

# VDD is not used by the driver but stays a pin of the cell
rect metal4 [expr {$right - 1.0}] [expr {$top - 1.0}] $right $top

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

label_pin INP  metal6 0 [expr {$couple_y - 1}] 1 [expr {$couple_y + 1}]
label_pin INN  metal6 [expr {$right - 1}] [expr {$couple_y - 1}] $right [expr {$couple_y + 1}]
label_pin OUTP metal4 [expr {$outp_x - 0.15}] 0 [expr {$outp_x + 0.15}] 0.5
label_pin OUTN metal4 [expr {$outn_x - 0.15}] 0 [expr {$outn_x + 0.15}] 0.5
label_pin NB   metal4 [expr {$nb_x - 0.15}] 0 [expr {$nb_x + 0.15}] 0.5
label_pin VGM  metal4 [expr {$axis - 0.15}] [expr {$top - 0.5}] [expr {$axis + 0.15}] $top
label_pin VDD  metal4 [expr {$right - 1.0}] [expr {$top - 1.0}] $right $top
label_pin VSS  metal4 [expr {$vss_x - 0.15}] 0 [expr {$vss_x + 0.15}] 0.5

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/gm_driver.gds
quit -noprompt
