set cell lobrect_limiter
set legs 90
set leg_length 80
set row_y 84.0

units microns
snap internal
load $cell
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via12 {x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    units internal
    sg13g2::via1_draw
    units microns
}

proc place {name device x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$args
}

proc pin {name} {
    findlabel $name
    return [lrange [box values] 0 1]
}

# RESISTOR
# straight legs only: a bent rppd fails Magic's DRC and extracts with a negative width
place R1 rppd 0 0 w 0.5 l $leg_length nx $legs snake 0 bar 0 guard 1 vias 0

# DIODE STACK AND SHUNT
# device origins sit at the placement point, every terminal below is taken from that
set pmos {w 1 l 16 nf 1 guard 1 viasrc 1 viadrn 1 viagate 0}
set x4 0.0
set x3 6.0
set x2 26.0
set x1 46.0
set y4 [expr {$row_y + 0.72}]
place M4 sg13_lv_nmos $x4 $y4 w 6 l 2 nf 1 guard 1 viasrc 0 viadrn 1 viagate 1
place M3 sg13_lv_pmos $x3 $row_y {*}$pmos
place M2 sg13_lv_pmos $x2 $row_y {*}$pmos
place M1 sg13_lv_pmos $x1 $row_y {*}$pmos

set d [pin M3/D]
if {abs([lindex $d 0] - $x3 - 0.51) > 0.001 || abs([lindex $d 1] - $row_y - 1.09) > 0.001} {
    error "M3 drawn away from its placement point: D at $d"
}

# DIODE CONNECTIONS
# drain to the upper gate strip, and for M2 and M3 the guard ring (own well) too
foreach x [list $x3 $x2] {
    rect m1 [expr {$x - 0.08}] [expr {$row_y + 0.66}] [expr {$x + 0.80}] [expr {$row_y + 1.89}]
}
rect m1 [expr {$x1 + 0.38}] [expr {$row_y + 0.66}] [expr {$x1 + 0.80}] [expr {$row_y + 1.89}]
rect m1 [expr {$x1 + 16.76}] [expr {$row_y + 0.66}] [expr {$x1 + 17.48}] [expr {$row_y + 1.52}]

# shunt source to its guard ring
rect m1 [expr {$x4 + 2.76}] [expr {$y4 + 0.66}] [expr {$x4 + 3.48}] [expr {$y4 + 6.52}]

# the upper gate via of the shunt is left bare, so it needs the Metal2 area
rect m2 [expr {$x4 + 1.5}] [expr {$y4 + 6.61}] [expr {$x4 + 1.9}] [expr {$y4 + 7.01}]

# RESISTOR CHAIN
# bottoms join legs 0-1, 2-3 ..., tops join 1-2, 3-4 ..., leg 0 top is gate and the last leg top is vss
for {set k 0} {$k < $legs - 1} {incr k} {
    if {$k % 2 == 0} {
        set a [pin R1/R2_$k]
        set b [pin R1/R2_[expr {$k + 1}]]
    } else {
        set a [pin R1/R1_$k]
        set b [pin R1/R1_[expr {$k + 1}]]
    }
    rect m1 [expr {[lindex $a 0] - 0.23}] [expr {[lindex $a 1] - 0.08}] \
        [expr {[lindex $b 0] + 0.23}] [expr {[lindex $b 1] + 0.08}]
}

set top_first [pin R1/R1_0]
set top_last [pin R1/R1_[expr {$legs - 1}]]
select cell R1
set ring_top [lindex [box values] 3]

# last leg up to the guard ring, which is vss
rect m1 [expr {[lindex $top_last 0] - 0.23}] [expr {[lindex $top_last 1] - 0.08}] \
    [expr {[lindex $top_last 0] + 0.23}] [expr {$ring_top - 0.3}]

# shunt guard ring down to the resistor guard ring
# The strap joins the ring under the source strap. Below the gate strip it would widen the ring's
# lower side, which lies 0.185 um from that strip, and break M1.e.
rect m1 [expr {$x4 + 2.76}] [expr {$ring_top - 0.5}] [expr {$x4 + 3.48}] [expr {$y4 + 0.08}]

# first leg: a Metal1 landing within the ring, then a via to the gate route
set gx [lindex $top_first 0]
set gy [lindex $top_first 1]
rect m1 [expr {$gx - 0.23}] [expr {$gy - 0.08}] [expr {$gx + 0.23}] [expr {$gy + 0.45}]
via12 $gx [expr {$gy + 0.2}]

# METAL2 ROUTES
set y_pins [expr {$row_y + 1.09}]
set y_vout [expr {$row_y + 4.31}]

# gate: first leg, shunt gate, M3 drain
rect m2 [expr {$gx - 0.15}] [expr {$gy + 0.05}] [expr {$gx + 0.15}] [expr {$y_pins + 0.15}]
rect m2 [expr {$gx - 0.15}] [expr {$y_pins - 0.15}] [expr {$x3 + 0.61}] [expr {$y_pins + 0.15}]

# stack2: M3 source to M2 drain
rect m2 [expr {$x3 + 16.79}] [expr {$y_pins - 0.15}] [expr {$x2 + 0.61}] [expr {$y_pins + 0.15}]

# stack1: M2 source to M1 drain
rect m2 [expr {$x2 + 16.79}] [expr {$y_pins - 0.15}] [expr {$x1 + 0.61}] [expr {$y_pins + 0.15}]

# vout: M1 source over the row to the shunt drain
rect m2 [expr {$x1 + 16.74}] [expr {$y_pins - 0.15}] [expr {$x1 + 17.04}] [expr {$y_vout + 0.15}]
rect m2 [expr {$x4 + 0.36}] [expr {$y_vout - 0.15}] [expr {$x1 + 17.04}] [expr {$y_vout + 0.15}]
rect m2 [expr {$x4 + 0.36}] [expr {$y4 + 3.45}] [expr {$x4 + 0.66}] [expr {$y_vout + 0.15}]

# PORTS
proc port_label {name layer x y order} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $order
}

port_label vout m2 [expr {$x2 + 8.0}] $y_vout 1
port_label vss m1 [expr {$x4 + 3.12}] [expr {$ring_top - 0.2}] 2
port_label stack2 m2 [expr {$x3 + 20.0}] $y_pins 3
port_label gate m2 [expr {$x3 - 2.0}] $y_pins 4

# OUTPUT
select top cell
save $cell
gds write $cell
quit -noprompt
