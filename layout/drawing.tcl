# ==============================================================================
# drawing.tcl    Paint, via and placement helpers of the layout scripts
# ==============================================================================

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from metal1 up to metal4, with landing pads large enough for minimum area
proc stack {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    foreach layer {via1 via2 via3} { via $layer $x $y }
}

# Place a kit device with its bounding box centred on x, y
proc place {device name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Poly resistor, a narrow one with its pad metal2 lengthened outward for minimum area
proc resistor {name x y w l} {
    place rppd $name $x $y w $w l $l guard 0 bar 0
    if {$w >= 1.0} { return }
    set half [expr {$w / 2 - 0.07}]
    set inner [expr {$l / 2 + 0.055}]
    rect metal2 [expr {$x - $half}] [expr {$y + $inner}] [expr {$x + $half}] [expr {$y + $inner + 0.55}]
    rect metal2 [expr {$x - $half}] [expr {$y - $inner - 0.55}] [expr {$x + $half}] [expr {$y - $inner}]
}

proc strip_x {x nf l k} { return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}] }
proc gate_x  {x nf l j} { return [expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)}] }

# Diffusion runs 0.1 um past the contact strip at both ends to enclose the last cut
proc tap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect psc [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
}
