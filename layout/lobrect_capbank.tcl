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
set side -1
proc X {u} { return [expr {$::side*$u}] }
proc sR {layer u1 y1 u2 y2} { R $layer [X $u1] $y1 [X $u2] $y2 }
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
# Via1 on a switch contact: a narrow Metal2 pad no taller than the via needs, because the
# two contacts of one finger are only 0.25 um apart. The rfp-side pad sits below the contact
# and the rfn-side pad above it, so they do not face each other across the gate.
proc Vsw {x y} {
    R metal1 [expr {$x-0.13}] [expr {$y-0.15}] [expr {$x+0.13}] [expr {$y+0.15}]
    R metal2 [expr {$x-0.13}] [expr {$y-0.15}] [expr {$x+0.13}] [expr {$y+0.15}]
    R via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# DEVICES
# Generator, parameters, and the offset of the device origin (gate centre) from the box
# corner the generator is given. The switches have one contact a side (diffcov 10), because
# the full contact strips of the two sides faced each other and loaded the middle nodes.
array set KIND {
    N10  {sg13_lv_nmos {w 1.0 l 0.13 nf 1 guard 0 diffcov 10} 0.405 0.775}
    N12  {sg13_lv_nmos {w 1.2 l 0.13 nf 1 guard 0 diffcov 10} 0.405 0.875}
    N15  {sg13_lv_nmos {w 1.5 l 0.13 nf 1 guard 0 diffcov 10} 0.405 1.025}
    N18  {sg13_lv_nmos {w 1.8 l 0.13 nf 1 guard 0 diffcov 10} 0.405 1.175}
    N20  {sg13_lv_nmos {w 2.0 l 0.13 nf 1 guard 0 diffcov 10} 0.405 1.275}
    N015 {sg13_lv_nmos {w 0.15 l 0.13 nf 1 guard 0} 0.435 0.39}
    HP   {sg13_hv_pmos {w 0.3 l 0.45 nf 1 guard 0} 1.185 0.865}
    HPL  {sg13_hv_pmos {w 0.3 l 0.9 nf 1 guard 0} 1.41 0.865}
    PD   {sg13_lv_pmos {w 0.15 l 4.0 nf 1 guard 0} 2.68 0.56}
}
proc dev {kind name x y} {
    global KIND
    lassign $KIND($kind) gen pars dx dy
    box [g [expr {$x-$dx}]]um [g [expr {$y-$dy}]]um [g [expr {$x-$dx}]]um [g [expr {$y-$dy}]]um
    magic::gencell sg13g2::$gen $name {*}$pars botc 0 viasrc 0 viadrn 0 viagate 0
    select clear
}

# BANDS
# Each bit has a band: its switches on the centre line and, on each side, its on ties
# (column A) and off ties (column B). The middle node runs on a short, narrow Metal2 bus
# halfway between the code line and the column A gate line, which are both AC ground, and its
# island's Metal5 strap comes in over the ties. The drain stubs of a band are all its middle
# node, so they only keep clear of the gate pads they pass over.
set uA 1.9; set uB 4.6; set uVss 2.8; set uRfp 5.5; set uWell 6.6; set uBus 0.95
set nsw {4 3 3 3 2 2 1 1 0 1}
set wsw {4 N15 3 N20 2 N12 1 N18 0 N10}
set hsw {N20 1.275 N18 1.175 N15 1.025 N12 0.875 N10 0.775}
set non {4 4 3 1 2 1 1 1 0 1}
set noff {4 1 3 1 2 1 1 1 0 1}

proc clear {y used} {
    foreach v $used { if {abs($v-$y) < 0.62} { return 0 } }
    return 1
}

set y0 2.6
foreach b {4 3 2 1 0} {
    set start $y0
    set nOn [dict get $non $b]; set nOff [dict get $noff $b]
    set order {}
    set i 0; set j 0
    while {$i < $nOn || $j < $nOff} {
        if {$j < $nOff} { lappend order off; incr j }
        if {$i < $nOn} { lappend order on; incr i }
        if {$i < $nOn && $i < 2*$j} { lappend order on; incr i }
    }
    # gate pads keep 0.62 um from the drain stubs that pass over them; drain stubs of one
    # band are one net, and those closer than that are joined by a fill
    set yc(on) [expr {$start+0.6}]; set yc(off) [expr {$start+0.6}]
    # a lone off tie sits halfway up its band, level with its island, so the strap stays short
    set span [expr {[dict get $nsw $b]*(2*[dict get $hsw [dict get $wsw $b]]+0.7)}]
    if {$nOff == 1} { set yc(off) [expr {$start+max(0.6,$span/2.0-1.0)}] }
    set band($b,ties) {}
    set gA {}; set dB {}
    foreach t $order {
        while 1 {
            if {$t eq "on"} {
                set yo [expr {$yc(on)+0.4}]; set yd [expr {$yo-0.135}]; set yg [expr {$yo+0.8}]; set h 1.6
                if {[clear $yg $dB]} break
            } else {
                set yo [expr {$yc(off)+0.9}]; set yd [expr {$yo-0.095}]; set yg [expr {$yo+0.9}]; set h 2.0
                if {[clear $yd $gA]} break
            }
            set yc($t) [expr {$yc($t)+0.05}]
        }
        if {$t eq "on"} { lappend gA $yg } else { lappend dB $yd }
        lappend band($b,ties) [list $t $yo $yd $yg]
        set yc($t) [expr {$yc($t)+$h}]
    }
    set band($b,sw) {}
    set kind [dict get $wsw $b]
    set hb [dict get $hsw $kind]
    set ys $start
    for {set k 0} {$k < [dict get $nsw $b]} {incr k} {
        set yo [expr {$ys+$hb}]
        # the contacts sit 0.095 um below the gate centre
        lappend band($b,sw) [list $yo [expr {$yo-0.295}] [expr {$yo+0.105}]]
        set ys [expr {$yo+$hb+0.7}]
    }
    set band($b,start) $start
    set band($b,end) [expr {max($yc(on),$yc(off),$ys)}]
    set y0 [expr {$band($b,end)+0.8}]
    puts "BAND $b [g $start] [g $band($b,end)]"
}

# ARRAY
# The leg is on the top plates and the middle node on the Metal5 bottom plates. Each bit is one
# Metal5 island of units 0.6 um apart, and islands of two bits are 0.6 um apart. One TopMetal1
# strap per leg runs over the islands, so it sees almost no substrate.
set unit 1.145
set unit0 1.3       ;# LSB unit, larger to make up for its share of the middle-node wiring
set uC1 8.6; set uC2 10.345
set same 1.745
set nrow {4 7 3 4 2 2 1 1 0 1}
set nunit {4 14 3 8 2 4 1 2 0 1}   ;# unit pairs a bit

# islands packed down from bit 0, which sits level with its band
set top [expr {($band(0,start)+$band(0,end)+$unit0)/2.0}]
foreach b {0 1 2 3 4} {
    set blk($b,top) $top
    set blk($b,bot) [expr {$b == 0 ? $top-$unit0 : $top-[dict get $nrow $b]*$same+0.6}]
    # strap where the island meets its band, clear of the band's Metal4 code link
    set lo [expr {max($blk($b,bot)+0.3,$band($b,start)+0.65)}]
    set hi [expr {min($blk($b,top)-0.3,$band($b,end))}]
    set blk($b,ym) [expr {($lo+$hi)/2.0}]
    set top [expr {$blk($b,bot)-1.8}]
}

# Each off tie reaches its leg through a TopVia1 pad at its outer contact and a TopMetal1
# finger from the strap. The pad goes below the contact where it keeps clear of the Metal5 straps.
set tieVias {}
foreach b {4 3 2 1 0} {
    foreach t $band($b,ties) {
        lassign $t kind yo yd yg
        if {$kind ne "off"} continue
        foreach dy {-0.7 -1.0 -1.3 0.7 1.0} {
            set yv [expr {$yd+$dy}]
            set ok 1
            foreach c {0 1 2 3 4} { if {abs($yv-$blk($c,ym)) < 0.85} { set ok 0 } }
            if {$ok} break
        }
        dict set tieVia [g $yd] $yv
        lappend tieVias $yv
    }
}
set tieVias [lsort -real $tieVias]
proc tie_via {yd} { return [dict get $::tieVia [g $yd]] }
set strapBot [expr {min([lindex $tieVias 0]-0.82,$blk(4,bot)-0.25)}]
# the lower dummies' tap stack must also clear the divider_low line at -6.6 um
set dummyBot [expr {min($strapBot-2.89-$unit,-7.75)}]
set dummyTop [expr {$blk(0,top)+3.14}]
# outer dummy column 3.5 um from the units, well clear of TM1.b, because its TopMetal1 loads the
# leg strap and its Metal5 the bottom plates
set uD [expr {$uC2+$unit+3.5}]

proc unitcap {u ybot {size 0}} {
    if {$size == 0} { set size $::unit }
    sR mimcc $u $ybot [expr {$u+$size}] [expr {$ybot+$size}]
}

# Dummy row: both plates on vss through a local p-tap. Its TopMetal1 pad is kept 2.64 um from
# the leg strap, 1 um more than TM1.b, because the thick TopMetal1 sidewall loads the leg.
proc dummies {yb} {
    global unit uC1 uC2 uD
    unitcap $uC1 $yb
    unitcap $uC2 $yb
    unitcap $uD $yb
    sR metal5 [expr {$uC1-0.6}] [expr {$yb-0.6}] [expr {$uD+$unit+0.6}] [expr {$yb+$unit+0.6}]
    # on the 5 nm grid, or the tap contact rounds below its width
    set y [g [expr {$yb+$unit/2.0}]]
    sR metal5 6.76 [expr {$y-0.31}] [expr {$uC1-0.6}] [expr {$y+0.31}]
    sR via5 6.76 [expr {$y-0.31}] 7.38 [expr {$y+0.31}]
    sR metal6 6.44 [expr {$yb-0.25}] [expr {$uD+$unit+0.25}] [expr {$yb+$unit+0.25}]
    S 1 5 [X 7.65] $y
    sR metal1 7.5 [expr {$y-0.15}] 8.45 [expr {$y+0.15}]
    sR psd 8.0 [expr {$y-0.25}] 8.5 [expr {$y+0.25}]
    sR psc 8.17 [expr {$y-0.08}] 8.33 [expr {$y+0.08}]
}

# Outer dummy column between the end rows, on their Metal5 plate and TopMetal1 pad
proc dummy_column {} {
    global unit same uD dummyBot dummyTop
    set n [expr {int(($dummyTop-$dummyBot)/$same)}]
    set pitch [expr {($dummyTop-$dummyBot)/$n}]
    for {set k 1} {$k < $n} {incr k} { unitcap $uD [g [expr {$dummyBot+$k*$pitch}]] }
    sR metal5 [expr {$uD-0.6}] [expr {$dummyBot-0.6}] [expr {$uD+$unit+0.6}] [expr {$dummyTop+$unit+0.6}]
    sR metal6 [expr {$uD-0.25}] [expr {$dummyBot-0.25}] [expr {$uD+$unit+0.25}] [expr {$dummyTop+$unit+0.25}]
}

proc array_half {} {
    global unit unit0 uC1 uC2 same blk uBus nrow nunit strapBot dummyBot dummyTop

    # bit islands and their straps to the bus
    foreach b {4 3 2 1 0} {
        set r [dict get $nrow $b]
        for {set k 0} {$k < $r} {incr k} {
            set yb [expr {$blk($b,bot)+$k*$same}]
            if {$b > 0} {
                unitcap $uC1 $yb
                # an odd bit leaves the outer unit of its bottom row out
                if {$k > 0 || 2*$r == [dict get $nunit $b]} { unitcap $uC2 $yb }
            } else {
                unitcap $uC1 $yb $unit0
            }
        }
        set uR [expr {$b > 0 ? $uC2+$unit+0.6 : $uC1+$unit0+0.6}]
        sR metal5 [expr {$uC1-0.6}] [expr {$blk($b,bot)-0.6}] $uR [expr {$blk($b,top)+0.6}]
        set ym $blk($b,ym)
        sR metal5 [expr {$uBus-0.3}] [expr {$ym-0.3}] [expr {$uC1-0.6}] [expr {$ym+0.3}]
        S 2 5 [X $uBus] $ym
        lappend ::busY($::side,$b) $ym
    }

    # leg strap, narrowed to one column over bit 0
    sR metal6 [expr {$uC1-0.25}] $strapBot [expr {$uC2+$unit+0.25}] [expr {$blk(1,top)+0.25}]
    sR metal6 [expr {$uC1-0.25}] [expr {$blk(1,top)}] [expr {$uC1+1.44}] [expr {$blk(0,top)+0.25}]

    # fingers out to the off ties, merged where TopMetal1 spacing would not fit between them
    set run [list [lindex $::tieVias 0]]
    foreach yv [concat [lrange $::tieVias 1 end] 1e9] {
        if {$yv-[lindex $run end] < 3.28} { lappend run $yv; continue }
        sR metal6 [expr {$::uRfp-0.82}] [expr {[lindex $run 0]-0.82}] $uC1 [expr {[lindex $run end]+0.82}]
        set run [list $yv]
    }

    dummies $dummyBot
    dummies $dummyTop
    dummy_column
}

proc bands_half {} {
    global band uA uB uVss uRfp uBus wsw hsw
    set s $::side
    foreach b {4 3 2 1 0} {
        set ut $uBus
        set n 0
        set gA {}; set gB {}
        foreach t $band($b,ties) {
            lassign $t kind yo yd yg
            set nm [expr {$s < 0 ? "P" : "N"}]
            if {$kind eq "on"} {
                dev N015 MO$nm$b\_$n [X $uA] $yo
                # inner contact to the bus, outer contact to the vss rail
                sR metal1 [expr {$ut}] [expr {$yd-0.08}] [expr {$uA-0.155}] [expr {$yd+0.08}]
                V 1 [X $ut] $yd
                sR metal1 [expr {$uA+0.155}] [expr {$yd-0.08}] [expr {$uVss}] [expr {$yd+0.08}]
                # gate riser up to the column's code line
                sR metal1 [expr {$uA-0.15}] [expr {$yo+0.155}] [expr {$uA+0.15}] [expr {$yg+0.15}]
                S 1 3 [X $uA] $yg
                lappend gA $yg
            } else {
                # The ties of bits 0 and 1 have a 0.9 um gate for the tie rule and sit 0.225 um
                # further out, so their inner contact and the well edge stay where the others
                # have them.
                if {$b <= 1} {
                    set ug [expr {$uB+0.225}]; set uo [expr {$ug+0.51}]
                    dev HPL MT$nm$b\_$n [X $ug] $yo
                } else {
                    set ug $uB; set uo [expr {$ug+0.285}]
                    dev HP MT$nm$b\_$n [X $ug] $yo
                }
                # inner contact to the bus, outer contact up to the leg
                sR metal1 [expr {$uB-0.545}] [expr {$yd-0.08}] [expr {$uB-0.8}] [expr {$yd+0.08}]
                V 1 [X [expr {$uB-0.9}]] $yd
                H metal2 [X [expr {$uB-0.9}]] [X $ut] $yd
                sR metal1 $uo [expr {$yd-0.08}] [expr {$uRfp+0.15}] [expr {$yd+0.08}]
                set yv [tie_via $yd]
                sR metal1 [expr {$uRfp-0.15}] [expr {min($yv-0.15,$yd-0.08)}] [expr {$uRfp+0.15}] [expr {max($yv+0.15,$yd+0.08)}]
                S 1 5 [X $uRfp] $yv
                sR metal5 [expr {$uRfp-0.31}] [expr {$yv-0.31}] [expr {$uRfp+0.31}] [expr {$yv+0.31}]
                sR via5 [expr {$uRfp-0.31}] [expr {$yv-0.31}] [expr {$uRfp+0.31}] [expr {$yv+0.31}]
                sR metal1 [expr {$ug-0.15}] [expr {$yo+0.195}] [expr {$ug+0.15}] [expr {$yg+0.15}]
                S 1 3 [X $ug] $yg
                lappend gB $yg
            }
            lappend ::busY($s,$b) $yd
            incr n
        }
        # drain stubs closer than 0.62 um are joined where they run side by side
        set ds {}
        foreach t $band($b,ties) {
            lassign $t kind yo yd yg
            lappend ds [list $yd $ut [expr {$kind eq "on" ? $ut : $uB-0.7}]]
        }
        foreach f $band($b,sw) { lappend ds [list [lindex $f [expr {$s < 0 ? 1 : 2}]] 0.125 $ut] }
        lappend ds [list $::blk($b,ym) $ut $ut]
        set ds [lsort -real -index 0 $ds]
        set cl [list [lindex $ds 0]]
        foreach d [concat [lrange $ds 1 end] [list {1e9 0 0}]] {
            if {[lindex $d 0]-[lindex $cl end 0] < 0.62} { lappend cl $d; continue }
            set y1 [lindex $cl 0 0]; set y2 [lindex $cl end 0]
            for {set i 1} {$i < [llength $cl]} {incr i} {
                lassign [lindex $cl [expr {$i-1}]] ya a1 a2
                lassign [lindex $cl $i] yb b1 b2
                set lo [expr {max($a1,$b1)-0.2}]; set hi [expr {max(min($a2,$b2),$ut+0.2)}]
                if {$lo > $ut-0.2} { set lo [expr {$ut-0.2}] }
                sR metal2 $lo [expr {$ya-0.2}] $hi [expr {$yb+0.2}]
            }
            set cl [list $d]
        }
        # gate lines of columns A and B on Metal3, tied to the code line on Metal4
        set yl $band($b,start)
        Vt metal3 [X $uA] [expr {$yl-0.2}] [expr {[tcl::mathfunc::max {*}$gA]+0.2}]
        Vt metal3 [X $uB] [expr {$yl-0.2}] [expr {[tcl::mathfunc::max {*}$gB]+0.2}]
        V 3 [X $uA] $yl
        V 3 [X $uB] $yl
        H metal4 0 [X $uB] $yl
    }
}

proc switches {} {
    global band uBus wsw hsw
    foreach b {4 3 2 1 0} {
        set kind [dict get $wsw $b]
        set hb [dict get $hsw $kind]
        set k 0
        foreach f $band($b,sw) {
            lassign $f yo ytP ytN
            dev $kind MS$b\_$k 0 $yo
            foreach s {-1 1} {
                set ut $uBus
                set yt [expr {$s < 0 ? $ytP : $ytN}]
                Vsw [expr {$s*0.255}] $yt
                H metal2 [expr {$s*0.255}] [expr {$s*$ut}] $yt
                lappend ::busY($s,$b) $yt
            }
            R metal1 -0.15 [expr {$yo+$hb-0.23}] 0.15 [expr {$yo+$hb+0.25}]
            S 1 4 0 [expr {$yo+$hb+0.1}]
            incr k
        }
        # code line on Metal4 along the band, two levels above the switch contacts
        Vt metal4 0 [expr {$band($b,start)-0.2}] [expr {$band($b,end)+0.2}]
    }
}

# DRAW
switches
foreach side {-1 1} {
    set ::side $side
    array_half
    bands_half
    # middle-node bus, one piece per band
    foreach b {4 3 2 1 0} {
        set ys $::busY($side,$b)
        set lo [tcl::mathfunc::min {*}$ys]; set hi [tcl::mathfunc::max {*}$ys]
        Vt metal2 [X $uBus] [expr {$lo-0.2}] [expr {$hi+0.2}] 0.2
    }
    # vss rail on a p-tap strip
    sR metal1 [expr {$uVss-0.15}] -3.25 [expr {$uVss+0.15}] [expr {$band(0,end)+0.2}]
    sR psd [expr {$uVss-0.18}] 2.0 [expr {$uVss+0.18}] [expr {$band(0,end)+0.2}]
    sR psc [expr {$uVss-0.08}] 2.1 [expr {$uVss+0.08}] [expr {$band(0,end)+0.1}]
    S 1 3 [X $uVss] -3.05
    set offs {}
    foreach b {4 3 2 1 0} { foreach t $band($b,ties) { if {[lindex $t 0] eq "off"} { lappend offs [lindex $t 2] } } }
    set otop [tcl::mathfunc::max {*}$offs]
    # off-tie well: taps under a tie_well rail, every 8 um for LU.a
    sR nwell 3.415 1.8 7.4 [expr {$otop+1.0}]
    sR metal1 [expr {$uWell-0.15}] -2.35 [expr {$uWell+0.15}] [expr {$otop+0.4}]
    for {set yt 2.6} {$yt < $otop+0.4} {set yt [expr {$yt+8.0}]} {
        sR hvnsd [expr {$uWell-0.18}] [expr {$yt-0.18}] [expr {$uWell+0.18}] [expr {$yt+0.18}]
        sR hvnsc [expr {$uWell-0.08}] [expr {$yt-0.08}] [expr {$uWell+0.08}] [expr {$yt+0.08}]
    }
    V 1 [X $uWell] -2.2
}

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
H metal2 -10.45 6.6 -2.2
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
H metal3 -2.8 6.15 -3.05

# LABELS
# Ports in the schematic's order; the middle nodes and tie_well for the benches' probes.
proc L {name layer x y {idx 0}} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name FreeSans 0.1 0 0 0 c $layer
    if {$idx > 0} { port make $idx }
}
set ymid [expr {($band(4,start)+$band(0,end))/2.0}]
L rfp metal6 [expr {-$uC1-1.7}] $ymid 1
L rfn metal6 [expr {$uC1+1.7}] $ymid 2
set idx 3
foreach b {0 1 2 3 4} {
    L code$b metal4 0 [expr {($band($b,start)+$band($b,end))/2.0}] $idx
    incr idx
}
L vout metal1 -6.08 [expr {$yD-0.6}] 8
L vss metal1 -$uVss $ymid 9
foreach b {0 1 2 3 4} {
    L mp$b metal2 -$uBus $blk($b,ym)
    L mn$b metal2 $uBus $blk($b,ym)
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
