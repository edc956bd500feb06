# Start-up layout
source [file join [file dirname [info script]] lib.tcl]
load vref_startup
set x0 [um 7]

# join strip ia of a to strip ib of b on metal1 across the gap, optionally labelled
proc bridge {a ia b ib {net ""}} {
    global dev
    lassign [dict get $dev($a) diff] - ya1 - ya2
    lassign [dict get $dev($b) diff] - yb1 - yb2
    set y1 [expr {max($ya1, $yb1)}]
    set y2 [expr {min($ya2, $yb2)}]
    set xa [strip $a $ia]
    set xb [strip $b $ib]
    rect metal1 [expr {min($xa, $xb) - 23}] $y1 [expr {max($xa, $xb) + 23}] $y2
    if {$net ne ""} {
        set xm [expr {($xa + $xb) / 2}]
        set ym [expr {($y1 + $y2) / 2}]
        box values [expr {$xm - 10}] [expr {$ym - 10}] [expr {$xm + 10}] [expr {$ym + 10}]
        label $net c metal1
    }
}

# take a gate up as gate does, with its via raised by dy to clear the via of a
# strip going down beside a short gate
proc gateh {name chan net dy} {
    global dev
    lassign [dict get $dev($name) pc] x1 y1 x2 y2
    set yb [expr {$y1 - 6}]
    rect metal1 [expr {$x1 - 12}] $yb [expr {$x2 + 12}] [expr {$yb + 66}]
    set d [dict get $dev($name) diff]
    set x [expr {[lindex $d 0] + 58 + [dict get $dev($name) l] / 2}]
    via via1 $x [expr {$yb + 44 + $dy}]
    link $net $chan $x [expr {$yb + 44 + $dy}]
}

# tie a dummy's gate to its strip i on metal1
proc tiegate {name i} {
    global dev
    lassign [dict get $dev($name) diff] - db
    lassign [dict get $dev($name) pc] px1 - px2 py2
    set x [strip $name $i]
    if {$i == 0} {
        rect metal1 [expr {$x - 23}] $db [expr {$px1 + 10}] [expr {$py2 + 6}]
    } else {
        rect metal1 [expr {$px2 - 10}] $db [expr {$x + 23}] [expr {$py2 + 6}]
    }
}

# lay the bottom channel for the NMOS sources and drains; cmp, kick and sense share
# levels with nets that end before them
set y [um 0.25]
chan c0m [expr {$y + 180}] {cmp}
chan c0k [expr {$y + 360}] {kick}
chan c0s [expr {$y + 540}] {sense}
set y [chan c0 $y {VSS s2 VBPC VBP}]

# place the NMOS row: the sense diode and its 0.7 mirror side by side between the
# two cascodes, then the kick devices and the inverters' n halves, dummies at the ends
set y [expr {$y + 200}]
set x $x0
set x [expr {[dummy dn1 nfet 0.42 0.5 1 $x $y c0 VSS] + 100}]
set x [expr {[mos xs3 nfet 0.42 1 1 $x $y] + 100}]
set x [expr {[mos xs4 nfet 1 8 1 $x $y] + 100}]
set x [expr {[mos xr1 nfet 0.7 8 1 $x $y] + 100}]
set x [expr {[mos xr2 nfet 0.84 1 1 $x $y] + 100}]
set x [expr {[mos xk1 nfet 0.42 3 1 $x $y] + 100}]
set x [expr {[mos xk2 nfet 0.42 2 1 $x $y] + 100}]
set x [expr {[mos xi1n nfet 0.42 0.5 1 $x $y] + 100}]
set x [expr {[mos xi2n nfet 0.42 0.5 1 $x $y] + 100}]
set xn [dummy dn2 nfet 0.42 0.5 1 $x $y c0 VSS]
tiegate dn1 0
tiegate dn2 1
sd xs3 c0 {s2 -}
sd xs4 c0 {- VSS}
sd xr1 c0 {VSS -}
sd xr2 c0 {- cmp:c0m}
sd xk1 c0 {VBP VSS}
sd xk2 c0 {VSS VBPC}
sd xi1n c0 {sense:c0s VSS}
sd xi2n c0 {VSS kick:c0k}
bridge xs3 1 xs4 0 s3
bridge xr1 1 xr2 0 r1

# lay the middle channel: NMOS gates below, PMOS sources and drains above; cmp
# shares the lowest level with VBNC
set y [expr {[top xs4] + 100}]
chan c1m $y {cmp}
set y [chan c1 $y {VBNC s2 sense kick VDD}]
foreach m {xs3 xr2} { gate $m c1 VBNC }
foreach m {xs4 xr1} { gate $m c1 s2 }
foreach m {xk1 xk2} { gate $m c1 kick }
gateh xi1n c1m cmp 20
gateh xi2n c1 sense 20

# place the PMOS row: the sense copies of PU and PC, then the inverters' p halves
set yw $y
set y [expr {$y + 100}]
set x $x0
set x [mos xs1 pfet 2 20 1 $x $y]
set x [expr {[mos xs2 pfet 0.42 1 1 $x $y] + 40}]
set x [mos xi1p pfet 0.42 2 1 $x $y]
set xp [mos xi2p pfet 0.42 0.5 1 $x $y]
sd xs1 c1 {VDD -}
sd xs2 c1 {- s2}
sd xi1p c1 {sense VDD}
sd xi2p c1 {VDD kick}
bridge xs1 1 xs2 0 s1

# lay the top channel for the PMOS gates, cmp and sense beside the bias lines, a VDD guard
# over VBP's track
set y [expr {[top xs1] + 100}]
chan c2s $y {sense}
chan c2m [expr {$y + 180}] {cmp}
set y [chan c2 $y {VBPC VBP VDD}]
gate xs1 c2 VBP
gate xs2 c2 VBPC
gate xi1p c2m cmp
gateh xi2p c2s sense 20

# place the pull-up: eighteen rows of two units, wired on metal1 with no channels, a
# short dummy at each row end; every odd row is drawn with its gate contact below, on
# top of the even row's, so that a pair of rows shares one poly strap; the chain
# snakes up from xu36 (drain on cmp) to xu1 (source on VDD)
set nrow 18
set ax [expr {max($xn + 140, $xp + 80)}]
set ya [expr {[ty c0m cmp] - 106}]
set pitch 392
set ux [expr {$ax + 410}]
set upitch [expr {4116 + 60}]   ;# a unit's diffusion and a 0.3 um gap
for {set r 0} {$r < $nrow} {incr r} {
    set yr [expr {$ya + ($r / 2) * $pitch + ($r % 2) * 174}]
    set side [expr {$r % 2 ? "bottom" : "top"}]
    mos dl$r pfet 0.42 0.5 1 [expr {$ax + 78}] $yr $side
    mos ua$r pfet 0.42 20 1 [expr {$ux - 36}] $yr $side
    mos ub$r pfet 0.42 20 1 [expr {$ux + $upitch - 36}] $yr $side
    mos dr$r pfet 0.42 0.5 1 [expr {$ux + 2 * $upitch - 60 + 80 - 36}] $yr $side
}
set xar [expr {[right dr0] - 36 + 114}]

# fill each dummy with metal1 out to the well ring, which puts all its terminals on VDD
for {set r 0} {$r < $nrow} {incr r} {
    foreach d [list dl$r dr$r] {
        lassign [dict get $dev($d) diff] dx1 dy1 dx2 dy2
        lassign [dict get $dev($d) pc] - py1 - py2
        set y1 [expr {min($dy1, $py1 - 6)}]
        set y2 [expr {max($dy2, $py2 + 6)}]
        if {$d eq "dl$r"} {
            rect metal1 [expr {$ax + 30}] $y1 [expr {$dx2 - 6}] $y2
        } else {
            rect metal1 [expr {$dx1 + 6}] $y1 [expr {$xar - 30}] $y2
        }
    }
}

# join the two units of each row, strap their gates, snake to the next row on metal2
set xl [strip ua0 0]
set xr [strip ub0 1]
for {set r 0} {$r < $nrow} {incr r} {
    set k [expr {2 * $nrow - 2 * $r}]
    if {$r % 2 == 0} {
        bridge ua$r 1 ub$r 0 u[expr {$k - 1}]
    } else {
        bridge ub$r 0 ua$r 1 u[expr {$k - 1}]
    }
    lassign [dict get $dev(ua$r) pc] px1 py1
    lassign [dict get $dev(ub$r) pc] - - px2 py2
    rect metal1 [expr {$px1 - 12}] [expr {$py1 - 6}] [expr {$px2 + 12}] [expr {$py2 + 6}]
    if {$r < $nrow - 1} {
        set xj [expr {$r % 2 == 0 ? $xr : $xl}]
        set y1 [expr {[lindex [dict get $dev(ua$r) diff] 1] + 44}]
        set y2 [expr {[lindex [dict get $dev(ua[expr {$r + 1}]) diff] 1] + 44}]
        via via1 $xj $y1
        via via1 $xj $y2
        rect metal2 [expr {$xj - 30}] $y1 [expr {$xj + 30}] $y2
        box values [expr {$xj - 10}] [expr {$y1 + 100}] [expr {$xj + 10}] [expr {$y1 + 120}]
        label u[expr {$k - 2}] c metal2
    }
}
bridge dl[expr {$nrow - 1}] 1 ua[expr {$nrow - 1}] 0

# tie the gates to VSS: a metal1 comb down the left column, dropped to the substrate ring
set xg [expr {$ux + 2058}]
lassign [dict get $dev(ua0) pc] - gy1
lassign [dict get $dev(ua[expr {$nrow - 1}]) pc] - - - gy2
rect metal1 [expr {$xg - 23}] [expr {$gy1 - 6}] [expr {$xg + 23}] [expr {$gy2 + 6}]
via via1 $xg [expr {$gy1 + 17}]
via via1 $xg 17
rect metal2 [expr {$xg - 30}] 17 [expr {$xg + 30}] [expr {$gy1 + 17}]

# take xu30's drain onto the cmp track
via via1 $xl [expr {$ya + 106}]
link cmp c0m $xl [expr {$ya + 106}]

# ring the array's well on VDD and run its top side on over the PMOS row; take the
# ring to the VDD track from the middle of a pair of dummies, where its via meets no gap
set yab [expr {$ya + 62 - 80 - 34}]
set yat [expr {[lindex [bbox ua[expr {$nrow - 1}]] 1] + 326}]
ring n $ax $yab $xar $yat
tapstrip n [expr {$x0 - 250}] [expr {$yat - 34}] $ax $yat
rect nwell [expr {$ax - 61}] [expr {$yab - 61}] [expr {$xar + 61}] [expr {$yat + 61}]
rect nwell [expr {$x0 - 311}] $yw [expr {$ax}] [expr {$yat + 61}]
set k [expr {([ty c1 VDD] - $ya - 210) / $pitch}]
tapdrop VDD c1 [expr {$ax + 17}] [expr {$ya + $k * $pitch + 210}]

# put the MIM capacitor over the array's lower left, 1.34 um clear of other nets'
# metal3: the VDD track runs into its bottom plate, a metal4 stub joins its top plate
# to the cmp track
set cx [expr {$ax + 800}]
set cy [expr {[ty c1 VDD] - 324}]
box values [expr {$cx - 586}] [expr {$cy - 440}] [expr {$cx - 586}] [expr {$cy - 440}]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcu w 4 l 4
select clear
lappend span(c1,VDD) [expr {$cx - 450}]
set xs [expr {$cx - 400}]
lappend span(c0m,cmp) $xs
via via3 $xs [ty c0m cmp]
rect metal4 [expr {$xs - 40}] [ty c0m cmp] [expr {$xs + 40}] [expr {$cy - 300}]

# ring the block with substrate taps on VSS, its top edge far enough above the top channel's VDD
# via that the top's port stubs end clear of it
set ytop [expr {$yat + 250}]
set xring [expr {$xar + 150}]
ring p 0 0 $xring $ytop
tapdrop VSS c0 [expr {$x0 - 233}] 17

# bring the ports up on metal4 spines at the left, VBP's between VDD's and VBPC's;
# VBN has no device here and gets a stub
set order {VDD VSS VBP VBPC VBN VBNC}
foreach n $order {
    if {$n ne "VBN"} { spine $n [portx $n] $ytop }
}
set xv [portx VBN]
rect metal4 [expr {$xv - 40}] [expr {$ytop - 400}] [expr {$xv + 40}] $ytop
spine s2 [expr {$x0 + 600}]
spine cmp [expr {[right xr1] + 1736}]
spine sense [expr {[right xr1] + 2336}]
spine kick [expr {[right xr1] + 2736}]
name s2 c1
name cmp c1m
name sense c1
name kick c1
# draw the VDD guard as long as VBP's track
lappend span(c2,VDD) {*}$span(c2,VBP)
tracks
set k 0
foreach n $order { pin $n [portx $n] $ytop [incr k] }
save vref_startup
