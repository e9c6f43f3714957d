set cellname lobrect_capbank
foreach f [glob -nocomplain *.mag] { file delete $f }
load $cellname
box 0um 0um 0um 0um

# GEOMETRY HELPERS
# Coordinates in um, rounded to the 5 nm grid. The rfp half is drawn with side -1 and
# mirrored for rfn with side 1, where u is the distance from the centre line.
proc g {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }
proc R {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
proc Er {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    erase $layer
}
set side -1
proc X {u} { return [expr {$::side*$u}] }
proc sR {layer u1 y1 u2 y2} { R $layer [X $u1] $y1 [X $u2] $y2 }
proc sEr {layer u1 y1 u2 y2} { Er $layer [X $u1] $y1 [X $u2] $y2 }
proc H {layer x1 x2 y {w 0.3}} { set h [expr {$w/2.0}]; R $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}] }
proc Vt {layer x y1 y2 {w 0.3}} { set h [expr {$w/2.0}]; R $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 }

# Via n joins metal n to metal n+1. Pads from Metal2 up are 0.4 um for the area rule.
proc V {n x y} {
    set lo [expr {$n >= 2 ? 0.2 : 0.15}]
    set hi 0.2
    R metal$n [expr {$x-$lo}] [expr {$y-$lo}] [expr {$x+$lo}] [expr {$y+$lo}]
    R metal[expr {$n+1}] [expr {$x-$hi}] [expr {$y-$hi}] [expr {$x+$hi}] [expr {$y+$hi}]
    R via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc S {a b x y} { for {set n $a} {$n < $b} {incr n} { V $n $x $y } }
# Via1 on a switch contact: a narrow, tall Metal2 pad, so that the pads on the two
# contacts of one finger keep their spacing.
proc Vsw {x y} {
    R metal1 [expr {$x-0.13}] [expr {$y-0.15}] [expr {$x+0.13}] [expr {$y+0.15}]
    R metal2 [expr {$x-0.13}] [expr {$y-0.3}] [expr {$x+0.13}] [expr {$y+0.3}]
    R via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# DEVICES
# Generator, parameters, and the offset of the device origin (gate centre) from the box
# corner the generator is given.
array set KIND {
    N08  {sg13_lv_nmos {w 0.8 l 0.13 nf 1 guard 0} 0.405 0.675}
    N16  {sg13_lv_nmos {w 1.6 l 0.13 nf 1 guard 0} 0.405 1.075}
    N32  {sg13_lv_nmos {w 3.2 l 0.13 nf 1 guard 0} 0.405 1.875}
    N015 {sg13_lv_nmos {w 0.15 l 0.13 nf 1 guard 0} 0.435 0.39}
    HP   {sg13_hv_pmos {w 0.3 l 0.45 nf 1 guard 0} 1.185 0.865}
    PD   {sg13_lv_pmos {w 0.15 l 4.0 nf 1 guard 0} 2.68 0.56}
}
proc dev {kind name x y} {
    global KIND
    lassign $KIND($kind) gen pars dx dy
    box [g [expr {$x-$dx}]]um [g [expr {$y-$dy}]]um [g [expr {$x-$dx}]]um [g [expr {$y-$dy}]]um
    magic::gencell sg13g2::$gen $name {*}$pars botc 0 viasrc 0 viadrn 0 viagate 0
    select clear
}

# ARRAY
# Rows at 3.28 um (TopMetal1 width plus space), one net per row on TopMetal1. Each row's
# top plates drop to a Metal5 island cut out of the leg's bottom-plate plane, then to Metal4
# under the plane, because Via4 may not land on the bottom plate.
set pitch 3.28
set rows {D 4 3 4 2 4 3 4 1 0F 4 3 4 2 4 3 4 D}
set uDin 11.43; set uA1 16.60; set uA2 19.88; set uDout 25.06; set unit 1.145
set uIsl 15.09; set uIslOut 22.54
set trunk {4 6.6 3 7.25 2 7.9 1 8.55 0 9.2}
set yTop [expr {17*$pitch}]
set yF [expr {9*$pitch + 1.0}]
set yRfp [expr {16.5*$pitch}]

proc unitcap {u y} { sR mimcc $u [expr {$y-0.57}] [expr {$u+$::unit}] [expr {$y+0.575}] }
proc island {u y} {
    sEr metal5 [expr {$u-0.91}] [expr {$y-1.5}] [expr {$u+0.91}] [expr {$y+0.91}]
    sR metal5 [expr {$u-0.31}] [expr {$y-0.9}] [expr {$u+0.31}] [expr {$y+0.31}]
    sR via5 [expr {$u-0.31}] [expr {$y-0.31}] [expr {$u+0.31}] [expr {$y+0.31}]
    V 4 [X $u] [expr {$y-0.65}]
}

proc array_half {} {
    global pitch rows uDin uA1 uA2 uDout unit uIsl uIslOut trunk yTop yF yRfp
    # bottom-plate plane, with a tab for the leg's Via4 clear of the units
    sR metal5 10.83 -1.17 26.805 [expr {$yTop+1.175}]
    sR metal5 10.0 [expr {$yRfp-0.4}] 10.83 [expr {$yRfp+0.4}]
    V 4 [X 10.4] $yRfp
    for {set j 0} {$j < 18} {incr j} {
        set y [expr {$j*$pitch}]
        set kind [lindex $rows $j]
        if {$kind eq "D"} {
            foreach u [list $uDin $uA1 $uA2 $uDout] { unitcap $u $y }
            sR metal6 11.18 [expr {$y-0.82}] 28.27 [expr {$y+0.82}]
            sR metal5 26.805 [expr {$y-0.31}] 27.95 [expr {$y+0.31}]
            sR via5 27.33 [expr {$y-0.31}] 27.95 [expr {$y+0.31}]
            continue
        }
        foreach u [list $uDin $uA1 $uA2 $uDout] { unitcap $u $y }
        island $uIsl $y
        set b [string index $kind 0]
        if {$kind eq "0F"} {
            sR metal6 14.46 [expr {$y-0.82}] [expr {$uA1+$unit+0.25}] [expr {$y+0.82}]
            sR metal6 [expr {$uA2-0.245}] [expr {$y-0.82}] 23.17 [expr {$y+0.82}]
            island $uIslOut $y
            # fixed unit: top plate to vss on Metal4, down onto the vss rail
            Vt metal4 [X $uIslOut] [expr {$y-0.65}] $yF
            H metal4 [X $uIslOut] [X 0.95] $yF
            S 1 4 [X 0.95] $yF
        } else {
            sR metal6 14.46 [expr {$y-0.82}] [expr {$uA2+$unit+0.25}] [expr {$y+0.82}]
        }
        set ut [dict get $trunk $b]
        H metal4 [X $uIsl] [X $ut] [expr {$y-0.65}]
        V 3 [X $ut] [expr {$y-0.65}]
        lappend ::trunkY($::side,$b) [expr {$y-0.65}]
    }
    # dummy columns: their TopMetal1 closes the ring and lands on the plane at the corners
    sR metal6 11.18 -0.82 12.82 [expr {$yTop+0.82}]
    sR metal6 24.81 -0.82 26.45 [expr {$yTop+0.82}]
}

# BANDS
# Each bit has a band: its switches on the centre line and, on each side, its on ties
# (column A) and off ties (column B). Every Metal2 stub in a half gets its own height, so
# the stubs can cross the columns without meeting.
set uA 1.9; set uB 4.3; set uVss 0.95; set uRfp 5.2; set uWell 5.83
set nsw {4 4 3 2 2 1 1 1 0 1}
set wsw {4 N32 3 N32 2 N32 1 N16 0 N08}
set hsw {N32 1.875 N16 1.075 N08 0.675}
set non {4 8 3 4 2 2 1 1 0 1}
set noff {4 4 3 2 2 1 1 1 0 1}

# Stubs keep 0.62 um apart, so that their 0.4 um pads on a trunk keep the Metal3 spacing.
proc clear {y used} {
    foreach v $used { if {abs($v-$y) < 0.62} { return 0 } }
    return 1
}

# the island stubs land on the same trunks
foreach b {4 3 2 1 0} { set islandY($b) {} }
for {set j 1} {$j < 17} {incr j} {
    lappend islandY([string index [lindex $rows $j] 0]) [expr {$j*$pitch-0.65}]
}

set y0 2.6
# usedD: drain stubs, which all cross the trunks; usedGA and usedGB: gate pads in columns A
# and B, which only the stubs passing over them must clear
set usedD [list $yRfp]; set usedGA [list $yF]; set usedGB {}
foreach b {4 3 2 1 0} {
    # the band's Metal4 code link keeps clear of the fixed units' Metal4 run
    if {abs($y0-$yF) < 0.7} { set y0 [expr {$yF+0.7}] }
    set start $y0
    set nOn [dict get $non $b]; set nOff [dict get $noff $b]
    set order {}
    set i 0; set j 0
    while {$i < $nOn || $j < $nOff} {
        if {$j < $nOff} { lappend order off; incr j }
        if {$i < $nOn} { lappend order on; incr i }
        if {$i < $nOn && $i < 2*$j} { lappend order on; incr i }
    }
    # on ties in column A and off ties in column B, each with its own cursor
    set yc(on) [expr {$start+0.6}]; set yc(off) [expr {$start+0.6}]
    set band($b,ties) {}
    foreach t $order {
        while 1 {
            if {$t eq "on"} {
                set yo [expr {$yc(on)+0.4}]; set yd [expr {$yo-0.135}]; set yg [expr {$yo+0.8}]; set h 1.6
                if {[clear $yd [concat $usedD $usedGB $islandY($b)]]} break
            } else {
                set yo [expr {$yc(off)+0.9}]; set yd [expr {$yo-0.095}]; set yg [expr {$yo+0.9}]; set h 2.0
                if {[clear $yd [concat $usedD $usedGB $islandY($b)]] && [clear $yg $usedD]} break
            }
            set yc($t) [expr {$yc($t)+0.05}]
        }
        lappend usedD $yd
        if {$t eq "on"} { lappend usedGA $yg } else { lappend usedGB $yg }
        lappend band($b,ties) [list $t $yo $yd $yg]
        set yc($t) [expr {$yc($t)+$h}]
    }
    set band($b,sw) {}
    set kind [dict get $wsw $b]
    set hb [dict get $hsw $kind]
    set ys $start
    for {set k 0} {$k < [dict get $nsw $b]} {incr k} {
        while 1 {
            set yo [expr {$ys+$hb}]
            set found ""
            for {set yt [expr {$yo-$hb+0.35}]} {$yt <= $yo+$hb-0.9} {set yt [expr {$yt+0.05}]} {
                if {[clear $yt [concat $usedD $usedGA $usedGB $islandY($b)]]} { set found $yt; break }
            }
            if {$found ne ""} break
            set ys [expr {$ys+0.1}]
        }
        lappend usedD $found
        lappend band($b,sw) [list $yo $found]
        set ys [expr {$yo+$hb+0.7}]
    }
    set band($b,start) $start
    set band($b,end) [expr {max($yc(on),$yc(off),$ys)}]
    set y0 [expr {$band($b,end)+0.8}]
    puts "BAND $b [g $start] [g $band($b,end)]"
}

proc bands_half {} {
    global band uA uB uVss uRfp trunk wsw hsw
    set s $::side
    foreach b {4 3 2 1 0} {
        set ut [dict get $trunk $b]
        set n 0
        set gA {}; set gB {}
        foreach t $band($b,ties) {
            lassign $t kind yo yd yg
            set nm [expr {$s < 0 ? "P" : "N"}]
            if {$kind eq "on"} {
                dev N015 MO$nm$b\_$n [X $uA] $yo
                # inner contact to the vss rail, outer contact to the trunk
                sR metal1 [expr {$uVss}] [expr {$yd-0.08}] [expr {$uA-0.155}] [expr {$yd+0.08}]
                sR metal1 [expr {$uA+0.155}] [expr {$yd-0.08}] [expr {$uA+0.95}] [expr {$yd+0.08}]
                V 1 [X [expr {$uA+0.85}]] $yd
                H metal2 [X [expr {$uA+0.85}]] [X $ut] $yd
                V 2 [X $ut] $yd
                # gate riser, then in to the code line
                sR metal1 [expr {$uA-0.15}] [expr {$yo+0.155}] [expr {$uA+0.15}] [expr {$yg+0.15}]
                S 1 3 [X $uA] $yg
                lappend gA $yg
            } else {
                dev HP MT$nm$b\_$n [X $uB] $yo
                # inner contact to the trunk, outer contact to the leg rail
                sR metal1 [expr {$uB-0.545}] [expr {$yd-0.08}] [expr {$uB-0.85}] [expr {$yd+0.08}]
                V 1 [X [expr {$uB-0.95}]] $yd
                H metal2 [X [expr {$uB-0.95}]] [X $ut] $yd
                V 2 [X $ut] $yd
                sR metal1 [expr {$uB+0.285}] [expr {$yd-0.08}] [expr {$uRfp}] [expr {$yd+0.08}]
                sR metal1 [expr {$uB-0.15}] [expr {$yo+0.195}] [expr {$uB+0.15}] [expr {$yg+0.15}]
                S 1 3 [X $uB] $yg
                lappend gB $yg
            }
            lappend ::trunkY($s,$b) $yd
            incr n
        }
        # gate lines of columns A and B on Metal3, tied to the code line on Metal4
        set yl $band($b,start)
        Vt metal3 [X $uA] [expr {$yl-0.2}] [expr {[tcl::mathfunc::max {*}$gA]+0.2}]
        Vt metal3 [X $uB] [expr {$yl-0.2}] [expr {[tcl::mathfunc::max {*}$gB]+0.2}]
        V 3 [X $uA] $yl
        V 3 [X $uB] $yl
        H metal4 0 [X $uB] $yl
        V 3 0 $yl
    }
}

proc switches {} {
    global band trunk wsw hsw
    foreach b {4 3 2 1 0} {
        set kind [dict get $wsw $b]
        set hb [dict get $hsw $kind]
        set k 0
        foreach f $band($b,sw) {
            lassign $f yo yt
            dev $kind MS$b\_$k 0 $yo
            foreach s {-1 1} {
                set ut [dict get $trunk $b]
                Vsw [expr {$s*0.255}] $yt
                H metal2 [expr {$s*0.255}] [expr {$s*$ut}] $yt
                V 2 [expr {$s*$ut}] $yt
                lappend ::trunkY($s,$b) $yt
            }
            R metal1 -0.15 [expr {$yo+$hb-0.23}] 0.15 [expr {$yo+$hb+0.25}]
            S 1 3 0 [expr {$yo+$hb+0.1}]
            incr k
        }
        # code line on Metal3 along the band
        Vt metal3 0 [expr {$band($b,start)-0.2}] [expr {$band($b,end)+0.2}]
    }
}

# DRAW
switches
foreach side {-1 1} {
    set ::side $side
    array_half
    bands_half
    # trunks
    foreach b {4 3 2 1 0} {
        set ys $::trunkY($side,$b)
        set lo [tcl::mathfunc::min {*}$ys]; set hi [tcl::mathfunc::max {*}$ys]
        Vt metal3 [X [dict get $trunk $b]] [expr {$lo-0.2}] [expr {$hi+0.2}]
    }
    # vss rail on a p-tap strip
    set top [expr {$band(0,end)+0.2}]
    sR metal1 0.8 -3.25 1.1 $top
    sR psd 0.77 2.0 1.13 $top
    sR psc 0.87 2.1 1.03 [expr {$top-0.1}]
    S 1 3 [X $uVss] -3.05
    # leg rail, up to the plane tab on Metal4
    set offs {}
    foreach b {4 3 2 1 0} { foreach t $band($b,ties) { if {[lindex $t 0] eq "off"} { lappend offs [lindex $t 2] } } }
    set otop [expr {max($yRfp,[tcl::mathfunc::max {*}$offs])}]
    sR metal1 [expr {$uRfp-0.15}] [expr {[tcl::mathfunc::min {*}$offs]-0.2}] [expr {$uRfp+0.15}] [expr {$otop+0.15}]
    S 1 4 [X $uRfp] $yRfp
    H metal4 [X $uRfp] [X 10.4] $yRfp
    # off-tie well: taps under a tie_well rail beside the leg rail, every 8 um for LU.a
    sR nwell 3.115 1.8 6.63 [expr {$otop+1.0}]
    sR metal1 [expr {$uWell-0.15}] -2.35 [expr {$uWell+0.15}] [expr {$otop+0.4}]
    for {set yt 2.6} {$yt < $otop+0.4} {set yt [expr {$yt+8.0}]} {
        sR hvnsd [expr {$uWell-0.18}] [expr {$yt-0.18}] [expr {$uWell+0.18}] [expr {$yt+0.18}]
        sR hvnsc [expr {$uWell-0.08}] [expr {$yt-0.08}] [expr {$uWell+0.08}] [expr {$yt+0.08}]
    }
    V 1 [X $uWell] -2.2
}
switches

# TIE WELL DIVIDER
# MD1 vout to tie_well, MD2 tie_well to divider_low, MD3 divider_low to vss. Each sits in its
# own well with an n-tap under its source; the generator's guard ring is too close to a
# 4 um gate for pSD.i.
set yD -4.5
foreach {name x} {MD1 -8.3 MD2 0 MD3 8.3} {
    dev PD $name $x $yD
    R nwell [expr {$x-2.68}] [expr {$yD-1.6}] [expr {$x+2.68}] [expr {$yD+0.36}]
    R nsd [expr {$x+2.04}] [expr {$yD-1.18}] [expr {$x+2.4}] [expr {$yD-0.82}]
    R nsc [expr {$x+2.14}] [expr {$yD-1.08}] [expr {$x+2.3}] [expr {$yD-0.92}]
    # source contact down to the tap
    R metal1 [expr {$x+2.09}] [expr {$yD-1.15}] [expr {$x+2.35}] [expr {$yD-0.02}]
    # diode: drain contact to the gate contact
    R metal1 [expr {$x-2.35}] [expr {$yD-0.18}] [expr {$x-1.9}] [expr {$yD+0.285}]
}
# tie_well: MD1 diode, MD2 source and well, both off-tie wells
V 1 -10.45 [expr {$yD+0.05}]
Vt metal2 -10.45 [expr {$yD+0.05}] -2.2
H metal2 -10.45 5.83 -2.2
V 1 2.22 [expr {$yD-1.0}]
Vt metal2 2.22 [expr {$yD-1.0}] -2.2
# divider_low: MD2 diode, MD3 source and well
V 1 -2.15 [expr {$yD+0.05}]
Vt metal2 -2.15 [expr {$yD+0.05}] -6.6
V 1 10.52 [expr {$yD-1.0}]
Vt metal2 10.52 [expr {$yD-1.0}] -6.6
H metal2 -2.15 10.52 -6.6
# vss: MD3 diode up to both rails, on Metal3 across the tie_well run
V 1 6.15 [expr {$yD+0.05}]
Vt metal2 6.15 [expr {$yD+0.05}] -3.05
V 2 6.15 -3.05
H metal3 -0.95 6.15 -3.05

# LABELS
# Ports in the schematic's order; the middle nodes and tie_well for the benches' probes.
proc L {name layer x y {idx 0}} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name FreeSans 0.1 0 0 0 c $layer
    if {$idx > 0} { port make $idx }
}
set ymid [expr {($band(4,start)+$band(0,end))/2.0}]
L rfp metal1 -$uRfp $ymid 1
L rfn metal1 $uRfp $ymid 2
set idx 3
foreach b {0 1 2 3 4} {
    L code$b metal3 0 [expr {($band($b,start)+$band($b,end))/2.0}] $idx
    incr idx
}
L vout metal1 -6.08 [expr {$yD-0.6}] 8
L vss metal1 -0.95 $ymid 9
foreach b {0 1 2 3 4} {
    set y [lindex $trunkY(-1,$b) 0]
    L mp$b metal3 -[dict get $trunk $b] $y
    L mn$b metal3 [dict get $trunk $b] $y
}
L tie_well metal2 0 -2.2

# CHECK AND WRITE
select top cell
expand
drc check
drc catchup
puts "BBOX [box values]"
puts "MAGIC_DRC [drc list count total]"
foreach {rule boxes} [drc listall why] {
    puts "DRCRULE [llength $boxes] $rule"
    foreach bx [lrange $boxes 0 7] { puts "   AT [lmap v $bx {format %.3f $v}]" }
}
writeall force
gds write $cellname.gds
quit -noprompt
