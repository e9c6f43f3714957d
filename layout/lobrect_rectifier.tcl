set cellname lobrect_rectifier
# start from an empty cell: drop what an earlier run left in this folder
foreach f [glob -nocomplain *.mag] { file delete $f }
load $cellname
box 0um 0um 0um 0um

# Every coordinate is rounded to the 5 nm grid here, so that spacings computed in floating
# point land where they were meant.
proc g {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }
proc R {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# Square via of the given kind centred on x y, with 0.05 um of metal on every side.
proc V {kind x y} {
    set lo [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $kind]
    set hi [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $kind]
    R $lo [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R $kind [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# Via stack from metal a to metal b (1..5) at x y.
proc S {a b x y} {
    for {set i $a} {$i < $b} {incr i} { V via$i $x $y }
}

# Horizontal and vertical wires of width w between centre points.
proc H {layer x1 x2 y {w 0.2}} {
    set h [expr {$w/2.0}]
    R $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}]
}
proc Vt {layer x y1 y2 {w 0.2}} {
    set h [expr {$w/2.0}]
    R $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}]
}

# DEVICES
# Each kind: generator, parameters, and the lower-left corner of its cell relative to the
# device's own origin (the centre of its gate), as the generator draws it with no bottom gate
# contact and no via over the contacts. Terminals relative to the origin, as M1 rectangles:
#   L and R the left and right diffusion contacts, G the gate contact on top.
array set KIND {
    N06  {sg13_lv_nmos {w 0.6 l 0.13 nf 1} -0.405 -0.575}
    N015 {sg13_lv_nmos {w 0.15 l 0.13 nf 1} -0.435 -0.39}
    P10  {sg13_lv_pmos {w 1.0 l 0.13 nf 1} -0.715 -0.905}
    P08  {sg13_lv_pmos {w 0.8 l 0.13 nf 1} -0.715 -0.805}
    P015 {sg13_lv_pmos {w 0.15 l 0.13 nf 1} -0.745 -0.595}
    HP   {sg13_hv_pmos {w 0.3 l 0.45 nf 1} -1.185 -0.865}
}
array set TERM {
    N06  {L {-0.385 -0.325 -0.125 0.135} R {0.125 -0.325 0.385 0.135} G {-0.13 0.345 0.13 0.505}}
    N015 {L {-0.415 -0.215 -0.155 -0.055} R {0.155 -0.215 0.415 -0.055} G {-0.13 0.155 0.13 0.315}}
    P10  {L {-0.385 -0.525 -0.125 0.335} R {0.125 -0.525 0.385 0.335} G {-0.13 0.545 0.13 0.705}}
    P08  {L {-0.385 -0.425 -0.125 0.235} R {0.125 -0.425 0.385 0.235} G {-0.13 0.445 0.13 0.605}}
    P015 {L {-0.415 -0.215 -0.155 -0.055} R {0.155 -0.215 0.415 -0.055} G {-0.13 0.155 0.13 0.315}}
    HP   {L {-0.545 -0.175 -0.285 -0.015} R {0.285 -0.175 0.545 -0.015} G {-0.205 0.195 0.205 0.355}}
}

proc dev {kind name x y} {
    global KIND
    lassign $KIND($kind) gen pars llx lly
    box [g [expr {$x+$llx}]]um [g [expr {$y+$lly}]]um [g [expr {$x+$llx}]]um [g [expr {$y+$lly}]]um
    magic::gencell sg13g2::$gen $name {*}$pars botc 0 viasrc 0 viadrn 0 viagate 0
    select clear
}

# Terminal rectangle {x1 y1 x2 y2} and centre {x y} of a placed device.
proc T {kind which x y} {
    global TERM
    lassign [dict get $TERM($kind) $which] a b c d
    return [list [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$d}]]
}
proc C {kind which x y} {
    lassign [T $kind $which $x $y] a b c d
    return [list [expr {($a+$c)/2.0}] [expr {($b+$d)/2.0}]]
}

# Mirrored drawing: m = 1 draws the left half as written, m = -1 its mirror on the right.
set m 1
proc mR {layer x1 y1 x2 y2} {
    global m
    set a [expr {$m*$x1}]; set b [expr {$m*$x2}]
    R $layer [expr {min($a,$b)}] $y1 [expr {max($a,$b)}] $y2
}
proc mV {kind x y} { global m; V $kind [expr {$m*$x}] $y }
proc mS {a b x y} { global m; S $a $b [expr {$m*$x}] $y }
proc mH {layer x1 x2 y {w 0.2}} { global m; H $layer [expr {$m*$x1}] [expr {$m*$x2}] $y $w }
proc mVt {layer x y1 y2 {w 0.2}} { global m; Vt $layer [expr {$m*$x}] $y1 $y2 $w }
proc mdev {kind name x y} { global m; dev $kind $name [expr {$m*$x}] $y }

# Via1 onto a gate contact, shifted up so that its M1 keeps 0.21 um from the source contacts.
proc Vg {x y} {
    R metal1 [expr {$x-0.14}] [expr {$y-0.15}] [expr {$x+0.14}] [expr {$y+0.18}]
    R metal2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc mVg {x y} { global m; Vg [expr {$m*$x}] $y }

# ---------------------------------------------------------------- SWITCH QUADS
# The cell is drawn about x = 0, rfp on the left and rfn on the right, in um.
# MN1/MN2 and MP1/MP2 are each a cross-quad of single fingers (w/2 each, merged by LVS) with a
# shorted dummy at each row end:
#     top row     D  MN1 MN2  D
#     bottom row  D  MN2 MN1  D
# A quad of one kind: rows at yb and yt, columns at -/+0.55, dummies at -/+1.6.
# g = {dy of the gate contact centre, its top}, d = {contact bottom, contact top}.
# Nets: top row left device and bottom row right device are the rfp switch (gate g1),
# the others the rfn switch (gate g2). The rail runs under the bottom row.
proc quad {kind pre yb yt ctop gpad} {
    set c 0.55; set x0 1.6
    foreach {x y n} [list -$c $yt ${pre}1a $c $yt ${pre}2a -$c $yb ${pre}2b $c $yb ${pre}1b \
                         -$x0 $yt ${pre}Da $x0 $yt ${pre}Db -$x0 $yb ${pre}Dc $x0 $yb ${pre}Dd] {
        dev $kind $n $x $y
    }
    lassign $gpad gy gtop
    lassign $ctop cbot ctp
    # drains outside: top row straight out on M2 at the bottom of the contact, as far as it
    # can be from the gate run above
    set dy -0.095
    set yd [expr {$yt+$cbot+0.15}]
    V via1 -0.805 $yd
    H metal2 -0.805 -2.4 $yd
    V via2 -2.4 $yd
    V via1 0.805 $yd
    H metal2 0.805 2.4 $yd
    V via2 2.4 $yd
    # bottom row: rfp from the right device to the left trunk at the contact centre on M2,
    # rfn from the left device down on M1 to a track 0.51 um lower on M3, so that the two
    # legs never run side by side on one layer
    V via1 0.805 [expr {$yb+$dy}]
    H metal2 0.805 -2.4 [expr {$yb+$dy}]
    V via2 -2.4 [expr {$yb+$dy}]
    set ylow [expr {$yb+$dy-0.51}]
    Vt metal1 -0.805 [expr {$yb+$dy}] $ylow 0.26
    V via1 -0.805 $ylow
    V via2 -0.805 $ylow
    R metal2 -0.955 [expr {$ylow-0.33}] -0.655 [expr {$ylow+0.15}]
    H metal3 -0.805 2.4 $ylow
    # sources inside: bars over both inner contacts and a spine down to the rail
    foreach y [list $yb $yt] {
        R metal1 -0.425 [expr {$y+$cbot}] 0.425 [expr {$y+$ctp}]
    }
    R metal1 -0.13 [expr {$yb-1.2}] 0.13 [expr {$yt+$ctp}]
    # gates: g1 bottom (right) up to M3 at the via, left, M3 up to the top-left gate
    # (g1 crosses on M3 and g2 on M2, so the two gates never run side by side on one layer)
    set v1 [expr {$yb+$gy+0.07}]
    Vg 0.55 $v1
    R metal2 0.4 [expr {$v1-0.23}] 0.8 [expr {$v1+0.15}]
    V via2 0.55 $v1
    H metal3 0.55 -0.55 $v1
    set vt [expr {$yt+$gy+0.07}]
    Vt metal3 -0.55 $v1 $vt
    Vg -0.55 $vt
    V via2 -0.55 $vt
    # g2 bottom (left) up on M1 to a track 0.51 um higher, right, M3 up to the top-right gate
    set v2 [expr {$v1+0.51}]
    R metal1 -0.68 [expr {$yb+$gy-0.08}] -0.42 [expr {$v2+0.15}]
    V via1 -0.55 $v2
    H metal2 -0.55 0.55 $v2
    V via2 0.55 $v2
    Vt metal3 0.55 $v2 $vt
    Vg 0.55 $vt
    V via2 0.55 $vt
    # dummies: both contacts and the gate on a bar outside, down to the rail
    foreach s {-1 1} {
        set xo [expr {$s*1.855}]
        set xi [expr {$s*1.345}]
        R metal1 [expr {min($s*1.985,$s*1.725)}] [expr {$yb-1.2}] [expr {max($s*1.985,$s*1.725)}] [expr {$yt+$gtop}]
        foreach y [list $yb $yt] {
            R metal1 [expr {min($s*1.73,$s*1.215)}] [expr {$y+$gy-0.08}] [expr {max($s*1.73,$s*1.215)}] [expr {$y+$gy+0.08}]
            R metal1 [expr {min($s*1.475,$s*1.215)}] [expr {$y+$ctp-0.01}] [expr {max($s*1.475,$s*1.215)}] [expr {$y+$gy}]
        }
    }
    # rail over a row of taps
    R metal1 -2.1 [expr {$yb-1.2}] 2.1 [expr {$yb-0.94}]
}

# NMOS: rows at 0 and 1.7, vss rail at -1.2 .. -0.94 on a p-tap row
set yB 0.0; set yT 1.7
quad N06 MN $yB $yT {-0.325 0.135} {0.425 0.505}
R psd -2.0 -1.22 2.0 -0.92
R psc -1.93 -1.15 1.93 -0.99

# PMOS: rows at 3.75 and 5.85, vout rail at 2.55 .. 2.81 on an n-tap row, one well
set yBP 3.77; set yTP 5.87
quad P10 MP $yBP $yTP {-0.525 0.335} {0.625 0.705}
R nsd -2.0 [expr {$yBP-1.24}] 2.0 [expr {$yBP-0.94}]
R nsc -1.93 [expr {$yBP-1.17}] 1.93 [expr {$yBP-1.01}]
R nwell -2.315 [expr {$yBP-1.48}] 2.315 [expr {$yTP+0.715}]

# leg trunks on M3
Vt metal3 -2.4 [expr {$yB-0.095}] [expr {$yTP-0.375}]
Vt metal3 2.4 [expr {$yB-0.605}] [expr {$yTP-0.375}]

# top gate vias of the quads, where gn and gp are labelled
set ygn [expr {$yT+0.495}]
set ygp [expr {$yTP+0.695}]

# ---------------------------------------------------------------- ONE HALF
# Written for the left half; m = -1 mirrors it onto the right. The left half holds MBN1 and
# MBP1 beside their own leg, and DN2, DP2, CN2 and CP2 under the rfp plates, so that every
# gate node that runs under a plate is driven by that plate's leg.
proc half {sfx} {
    global ygn ygp yncap ypcap ynbias ypbias ybr
    # MBN: drain on its outer contact, up to the gate node's M4 line from the quad
    mdev N015 MBN$sfx -3.3 -0.3
    mR metal1 -3.145 -1.0 -2.885 -0.355
    mR metal1 -3.88 -0.515 -3.455 -0.355
    mVt metal1 -3.75 -0.515 [expr {$ynbias+0.15}] 0.2
    mH metal4 -0.55 -3.75 $ynbias 0.2
    mV via3 -3.75 $ynbias
    mV via2 -3.75 $ynbias
    mV via1 -3.75 $ynbias
    mR metal3 -3.95 [expr {$ynbias-0.2}] -3.55 [expr {$ynbias+0.2}]
    mR metal2 -4.0 [expr {$ynbias-0.15}] -3.5 [expr {$ynbias+0.15}]
    mVg -3.3 0.005
    mH metal2 -3.3 -2.4 0.005
    mV via2 -2.4 0.005
    # DN: hv diode in its own well on vss, source on the far gate node
    mdev HP DN$sfx -5.3 0.3
    mR metal1 -5.015 0.125 -4.4 0.285
    mR metal1 -4.68 0.125 -4.38 [expr {$yncap+0.15}]
    mV via1 -4.53 $yncap
    mV via2 -4.53 $yncap
    mV via3 -4.53 $yncap
    mR metal2 -4.73 [expr {$yncap-0.2}] -4.33 [expr {$yncap+0.2}]
    mR metal3 -4.73 [expr {$yncap-0.2}] -4.33 [expr {$yncap+0.2}]
    mR metal1 -5.845 0.125 -5.585 0.655
    mR metal1 -5.845 0.495 -5.095 0.655
    mVt metal1 -5.715 0.205 -1.0 0.26
    mR hvnsd -6.495 0.025 -6.135 0.385
    mR hvnsc -6.395 0.125 -6.235 0.285
    mR metal1 -6.445 0.075 -6.185 0.335
    mVt metal1 -6.315 0.205 -1.0 0.26
    mR nwell -7.115 -0.595 -4.115 1.005
    # M2 area at the quad's top gate via
    mR metal2 -0.7 [expr {$ygn-0.15}] -0.4 [expr {$ygn+0.35}]
    # MBP: gate on the leg, drain on its outer contact, source on vout (vout well). The drain
    # rises on M3 beside the device, clear of the M5 that joins the plates to the trunk, to the
    # gate node's M4 line at ypbias; the gate leaves on M2 from a via right of its contact, away
    # from that riser.
    mdev P08 MBP$sfx -3.2 3.5
    mR metal1 -3.075 2.7 -2.815 3.735
    mV via1 -3.455 3.505
    mV via2 -3.455 3.505
    mR metal2 -3.605 3.0 -3.305 3.655
    mVt metal3 -3.455 3.505 $ypbias
    mV via3 -3.455 $ypbias
    mH metal4 -0.55 -3.455 $ypbias 0.2
    mVg -3.1 4.115
    mH metal2 -3.1 -2.4 4.2
    mV via2 -2.4 4.2
    # DF1: drain and gate on vout, source on the leg (vout well)
    # (source on the outer contact, away from MBP's drain)
    mdev P015 DFO$sfx -4.4 3.5
    mR metal1 -4.245 2.7 -3.985 3.815
    mR metal1 -4.53 3.655 -3.985 3.815
    mV via1 -4.685 3.315
    mV via2 -4.6 3.315
    mV via3 -4.6 3.315
    mV via4 -4.6 3.315
    mR metal3 -4.75 3.065 -4.45 3.565
    mR metal4 -4.8 3.115 -4.4 3.515
    # vout rail out to DP's source; the vout well around MBP and DF1 only
    mR metal1 -5.3 2.55 -2.1 2.81
    mR nwell -5.145 2.29 -2.0 4.2
    # DP: hv diode in its own well on the far gate node, tap on the quad's side, source on vout
    mdev HP DP$sfx -4.75 5.72
    mR metal1 -5.295 2.7 -5.035 5.705
    mR hvnsd -3.915 5.445 -3.555 5.805
    mR hvnsc -3.815 5.545 -3.655 5.705
    mR metal1 -3.865 5.495 -3.605 6.075
    mR metal1 -4.465 5.545 -3.605 5.705
    mR metal1 -4.955 5.915 -3.605 6.075
    mR metal1 -3.865 5.495 -3.605 6.075
    mVt metal1 -4.2 $ypcap 5.6 0.2
    mV via1 -4.2 $ypcap
    mV via2 -4.2 $ypcap
    mV via3 -4.2 $ypcap
    mR metal2 -4.4 [expr {$ypcap-0.2}] -4.0 [expr {$ypcap+0.2}]
    mR metal3 -4.4 [expr {$ypcap-0.2}] -4.0 [expr {$ypcap+0.2}]
    mR nwell -5.935 4.825 -2.935 6.425
    mR metal2 -0.7 [expr {$ygp-0.15}] -0.4 [expr {$ygp+0.35}]
    # DF3: drain, gate and well on the leg, source on vss (own well), left of DF1
    mdev P015 DFW$sfx -6.51 3.5
    mR metal1 -6.355 0.2 -6.095 3.445
    mR nsd -7.555 3.185 -7.195 3.545
    mR nsc -7.455 3.285 -7.295 3.445
    mR metal1 -7.505 3.235 -7.245 3.495
    mR metal1 -7.505 3.285 -6.665 3.445
    mR metal1 -6.945 3.165 -6.645 3.815
    mR metal1 -6.945 3.655 -6.38 3.815
    mV via1 -6.795 3.315
    mH metal2 -6.795 -4.685 3.315
    mR nwell -7.815 2.905 -5.765 3.825
    # vss rail out to DN
    mR metal1 -6.5 -1.2 -2.1 -0.94
    # COUPLING CAPS
    # Each plate pair sits on the side of its own bottom-plate leg, so no leg crosses the block.
    # The top plates reach the far switch gate instead, on a thin M5 line over the quad.
    box [expr {$::m*-5.5-1.7}]um -1.0um [expr {$::m*-5.5-1.7}]um -1.0um
    magic::gencell sg13g2::cap_cmim CN$sfx w 2.2 l 2.2
    box [expr {$::m*-5.8-2.0}]um 3.9um [expr {$::m*-5.8-2.0}]um 3.9um
    magic::gencell sg13g2::cap_cmim CP$sfx w 2.8 l 2.8
    select clear
    # the plates join on M5 and reach the trunk at ybr, below MBP's drain
    mR metal5 -4.9 2.35 -3.8 3.95
    mR metal5 -3.8 [expr {$ybr-0.2}] -2.2 [expr {$ybr+0.2}]
    mR metal4 -2.6 [expr {$ybr-0.2}] -2.2 [expr {$ybr+0.2}]
    mV via3 -2.4 $ybr
    mV via4 -2.4 $ybr
    plate_tap $yncap -6.4
    mH metal4 -2.22 -4.53 $yncap 0.2
    plate_tap $ypcap -7.0
    mH metal4 -2.22 -4.2 $ypcap 0.2
}

# Top plate to the far gate: TopMetal1 from the plate's contact to a TopVia1 just past the
# bottom plate (1.17 um from the contact, MIM.c + MIM.d + M5.b), then M5 across to that gate's
# M3 riser in the quad.
proc plate_tap {y cleft} {
    mR metal6 $cleft [expr {$y-0.82}] -1.59 [expr {$y+0.82}]
    mR metal5 -2.53 [expr {$y-0.31}] -1.91 [expr {$y+0.31}]
    mR via5 -2.53 [expr {$y-0.31}] -1.91 [expr {$y+0.31}]
    mR metal4 -2.42 [expr {$y-0.2}] -2.02 [expr {$y+0.2}]
    mV via4 -2.22 $y
    mH metal5 -2.22 0.55 $y 0.2
    mV via4 0.55 $y
    mR metal4 0.35 [expr {$y-0.2}] 0.75 [expr {$y+0.2}]
    mR metal3 0.4 [expr {$y-0.25}] 0.7 [expr {$y+0.25}]
    mV via3 0.55 $y
}

# The quad is not mirror symmetric, so each half takes its own heights for the gate lines: the
# two lines of one node type cross the quad at least 1.4 um apart. ybr clears the left half's
# plate via (gn2) and the right leg's lower Metal3 line in the PMOS quad.
set m 1
set yncap 2.0; set ypcap 6.2; set ynbias 0.6; set ypbias 4.465; set ybr 2.8
half L
set m -1
set yncap 0.6; set ypcap 4.465; set ynbias 2.0; set ypbias 6.45; set ybr 2.7
half R
set m 1

# ---------------------------------------------------------------- LABELS
# Ports on metal in this cell, in the schematic's order; gn1 and gn2 for the benches' probes.
proc L {name layer x y {idx 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.1 0 0 0 c $layer
    if {$idx > 0} { port make $idx }
}
L rfp metal3 -2.4 3.0 1
L rfn metal3 2.4 3.0 2
L vout metal1 0 2.68 3
L vss metal1 0 -1.07 4
L gp1 metal2 -0.55 $ygp 5
L gp2 metal2 0.55 $ygp 6
L gn1 metal2 -0.55 $ygn
L gn2 metal2 0.55 $ygn

# ---------------------------------------------------------------- CHECK AND WRITE
select top cell
expand
drc check
drc catchup
set bb [box values]
puts "BBOX $bb"
puts "MAGIC_DRC [drc list count total]"
drc count
set why [drc listall why]
foreach {rule boxes} $why { puts "DRCRULE [llength $boxes] $rule"; foreach b $boxes { puts "   AT [lmap v $b {format %.3f $v}]" } }
writeall force
gds write $cellname.gds
quit -noprompt
