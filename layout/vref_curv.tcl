# Curvature correction layout
source [file join [file dirname [info script]] lib.tcl]
load vref_curv
set x0 [um 10.5]
# the I0 row (five units, two one-finger dummies) sets the block's width
set wrow [expr {2 * 3188 + 5 * 9304 + 6 * 60}]

# Helpers that lib.tcl lacks

# run metal2 from x y0 to a via1 on the metal1 of a tap strip at ys
proc drop {net x y0 ys} {
    global seg2
    rect metal2 [expr {$x - 30}] [expr {min($y0, $ys)}] [expr {$x + 30}] [expr {max($y0, $ys)}]
    via via1 $x $ys
    lappend seg2 [list $net [expr {$x - 50}] [expr {min($y0, $ys) - 50}] \
        [expr {$x + 50}] [expr {max($y0, $ys) + 50}]]
}

# take strips straight onto a tap strip at ys, above or below the device
proc sdrail {name net ys nets} {
    global dev
    lassign [dict get $dev($name) diff] dx1 dy1 dx2 dy2
    set y [expr {$ys > $dy2 ? $dy2 - 44 : $dy1 + 44}]
    set i 0
    foreach n $nets {
        if {$n ne "-"} {
            set x [strip $name $i]
            via via1 $x $y
            drop $net $x $y $ys
        }
        incr i
    }
}

# take the gate strap up to a tap strip at ys
proc gaterail {name net ys} {
    global dev
    lassign [dict get $dev($name) pc] x1 y1 x2 y2
    set yb [expr {$y1 - 6}]
    rect metal1 [expr {$x1 - 12}] $yb [expr {$x2 + 12}] [expr {$yb + 66}]
    set d [dict get $dev($name) diff]
    set l [dict get $dev($name) l]
    set k [expr {[dict get $dev($name) nf] / 2}]
    set x [expr {[lindex $d 0] + 58 + $k * ($l + 58) + $l / 2}]
    via via1 $x [expr {$yb + 44}]
    drop $net $x [expr {$yb + 44}] $ys
}

# join strip i of a to strip j of b on metal1 at the foot of the diffusion
proc jump {net a i b j {tag 1}} {
    global dev
    set y [lindex [dict get $dev($a) diff] 1]
    set xa [strip $a $i]
    set xb [strip $b $j]
    rect metal1 [expr {min($xa, $xb) - 23}] $y [expr {max($xa, $xb) + 23}] [expr {$y + 88}]
    if {!$tag} { return }
    set xm [expr {($xa + $xb) / 2}]
    box values [expr {$xm - 20}] [expr {$y + 24}] [expr {$xm + 20}] [expr {$y + 64}]
    label $net c metal1
}

# place the shunt row: chain B on the left, chain A on the right, their d ends in the middle
set y 100
set x $x0
foreach m {dsb xt5 xt4 xt3 xt2 xt1 xs1 xs2 xs3 xs4 xs5 dsa} {
    set w [expr {[string match xt* $m] || $m eq "dsb" ? 1.23 : 0.47}]
    set x [expr {[mos $m nfet $w 20 1 $x $y] + 100}]
}
set r1top [top dsb]
# join the chain nodes on metal1; take the outer VSS ends straight down to the ring
foreach {a b n} {xt5 xt4 t4 xt4 xt3 t3 xt3 xt2 t2 xt2 xt1 t1 xt1 xs1 d \
                 xs1 xs2 s1 xs2 xs3 s2 xs3 xs4 s3 xs4 xs5 s4} {
    jump $n $a 1 $b 0
}
sdrail dsb VSS 17 {VSS VSS}
sdrail xt5 VSS 17 {VSS -}
sdrail xs5 VSS 17 {- VSS}
sdrail dsa VSS 17 {VSS VSS}

# take the shunt gates up, and d from the midpoint, right under its spine
set y [chan c1 [expr {$r1top + 60}] {{gb d g} {VREF nc nj1 nj2 nj3 njc1 njc2 njc3 njc4 njc5 njh1 njh2 njh3 njh4} {VSS}}]
foreach m {xt5 xt4 xt3 xt2 xt1} { gate $m c1 gb }
foreach m {xs1 xs2 xs3 xs4 xs5} { gate $m c1 g }
foreach m {dsb dsa} { gate $m c1 VSS }
sd xt1 c1 {- d} up

# place the diode row: the cold output and its diodes at the left (the diodes the tallest), then the J array between
# dummies, cold and hot copies alternating on both sides of the three J units at the centre
set yr2 [expr {$y + 60}]
set x $x0
set x [expr {[mos xoc1 nfet 2.6 6 3 $x $yr2] + 100}]
foreach m {xdc1 xdc2 xdc3} { set x [expr {[mos $m nfet 4 6 3 $x $yr2] + 100}] }
sd2 xoc1 c1 VREF VSS
foreach m {xdc1 xdc2 xdc3} { sd2 $m c1 nc VSS }
set jpitch 2616
set xj [expr {$x0 + $wrow - 13 * $jpitch - 2516}]
set junits {xjc1 xjh1 xjc2 xjh4 xjc3 xj1 xj2 xj3 xjh2 xjc4 xjh3 xjc5}
dummy dj1 nfet 4 12 1 $xj $yr2 c1 VSS
set k 1
foreach m $junits {
    set w [expr {$m eq "xjh4" ? 2.50 : 4}]
    mos $m nfet $w 12 1 [expr {$xj + $k * $jpitch}] $yr2
    sd $m c1 [list n[string range $m 1 end] VSS]
    incr k
}
dummy dj2 nfet 4 12 1 [expr {$xj + 13 * $jpitch}] $yr2 c1 VSS
set r2top [top xdc1]

# collect the diode gates from below, logic and cascode sources and drains from above
set y [chan c2 [expr {$r2top + 60}] {{d gc} {nc} {VSS} {nh} {nj1 nj2 nj3 njc1 njc2 njc3 njc4 njc5 njh1 njh2 njh3 njh4 gh} {VDD ccb}}]
gate xoc1 c2 gc
foreach m {xdc1 xdc2 xdc3} { gate $m c2 nc }
foreach m $junits { gate $m c2 d }
foreach m {dj1 dj2} { gate $m c2 VSS }

# place the CCEN logic left of the J cascodes, its pfets in a small VDD well tapped on its left
set yr3 [expr {$y + 60}]
set x [um 11.5]
foreach m {xclh xinp xthp xtcp} {
    set w [expr {$m eq "xinp" ? 2 : 1}]
    set l [expr {$m eq "xinp" ? 0.5 : 1}]
    set x [expr {[mos $m pfet $w $l 1 $x $yr3] + 60}]
}
set xwr [expr {$x - 60 + 200}]
rect nwell 1900 [expr {$yr3 - 150}] $xwr [expr {$yr3 + 712}]
tapstrip n 2020 [expr {$yr3 + 62}] 2054 [expr {$yr3 + 500}]
tapdrop VDD c2 2037 [expr {$yr3 + 100}]
set x [expr {$xwr + 268}]
set x [expr {[mos xinn nfet 1 0.5 1 $x $yr3] + 100}]
foreach m {xtcn xthn xclc} { set x [expr {[mos $m nfet 1 1 1 $x $yr3] + 100}] }
# join the inverter's VDD to the clamp's on metal1, clear of the ccb track
jump VDD xclh 1 xinp 0 0
sd xclh c2 {gh VDD}
sd xinp c2 {- ccb}
sd xthp c2 {gh nh}
sd xtcp c2 {gc nc}
sd xinn c2 {ccb VSS}
sd xtcn c2 {nc gc}
sd xthn c2 {nh gh}
sd xclc c2 {gc VSS}
# centre each J cascode over its unit, in the same order, dummies at both ends
set xc [expr {$xj + 842}]
dummy djc1 nfet 4 1 3 $xc $yr3 c2 VSS
set k 1
foreach m $junits {
    set n n[string range $m 1 end]
    set dn [expr {[string match xjc* $m] ? "nc" : ([string match xjh* $m] ? "nh" : "d")}]
    mos ${m}c nfet 4 1 3 [expr {$xc + $k * $jpitch}] $yr3
    sd ${m}c c2 [list $dn $n $dn $n]
    incr k
}
dummy djc2 nfet 4 1 3 [expr {$xc + 13 * $jpitch}] $yr3 c2 VSS
set r3top [expr {$yr3 + 914}]

# run a substrate strip over the cascode row, under the tracks of c3
set yp [expr {$r3top + 150}]
set y [chan c3 [expr {$r3top + 60}] {{ccb} {VBNC} {VSS} {CCEN rb g}}]
foreach m {xclh xinp xinn xtcn xthn} { gate $m c3 CCEN }
foreach m {xthp xtcp xclc} { gate $m c3 ccb }
foreach m $junits { gate ${m}c c3 VBNC }
foreach m {djc1 djc2} { gate $m c3 VSS }

# place the hot output and its diode in a VDD well at the left, then R, then the pfet diodes
set yb3 [expr {$y + 60}]
set ynb [expr {$yb3 - 300}]
mos xoh1 pfet 12 6 3 5900 $yb3
mos xdh1 pfet 12 6 2 [expr {[right xoh1] + 60}] $yb3
sdrail xoh1 VDD [expr {$ynb + 17}] {VDD - VDD -}
sdrail xdh1 VDD [expr {$ynb + 17}] {VDD - VDD}
tapstrip n 5700 $ynb [expr {[right xdh1] + 200}] [expr {$ynb + 34}]
rect nwell 5500 [expr {$ynb - 200}] [expr {[right xdh1] + 400}] [expr {$yb3 + 2662}]
# the follower between the output well and the substrate strip, its drains on a metal1 run
# from the well's VDD strip; R, the gate capacitor and the follower's sink right of the strip
mos xdd1 nfet 4 1 8 12980 $yb3
rect metal1 [expr {[right xdh1] + 150}] [expr {$ynb - 13}] [right xdd1] [expr {$ynb + 47}]
sdrail xdd1 VDD [expr {$ynb + 17}] {VDD - VDD - VDD - VDD - VDD}
mos xr1 nfet 11 4 6 16000 $yb3
sd xr1 c3 {VSS - VSS - VSS - VSS}
set x [expr {[right xr1] + 100}]
set x [expr {[mos xcb nfet 12 10 1 $x $yb3] + 100}]
sd2 xcb c3 VSS VSS
mos xns1 nfet 6 6 1 $x $yb3
sd xns1 c3 {VSS rb}
# place the pfet diodes in their own well on g, between one-finger dummies tied to g
set xpd [expr {$x0 + $wrow - 2 * 1388 - 8 * 2646 - 9 * 60}]
set x $xpd
set x [expr {[dummy dpd1 pfet 12 6 1 $x $yb3 c3 g] + 60}]
set pds {xpd1 xpd2 xpd3 xpd4 xpd5 xpd6 xpd7 xpd8}
foreach m $pds {
    set x [expr {[mos $m pfet 12 6 2 $x $yb3] + 60}]
    sd $m c3 {g VSS g}
}
set xpdr [dummy dpd2 pfet 12 6 1 $x $yb3 c3 g]
tapstrip n [expr {$xpd - 250}] $ynb [expr {$xpdr + 250}] [expr {$ynb + 34}]
tapdrop g c3 [expr {$xpd - 233}] [expr {$ynb + 17}]
rect nwell [expr {$xpd - 450}] [expr {$ynb - 200}] [expr {$xpdr + 450}] [expr {$yb3 + 2662}]
set b3top [expr {$yb3 + 2614}]
# run a substrate strip over R, under the tracks of c4, joined down to the one below on its left
set ypu [expr {$b3top + 150}]

# collect R row gates and output drains from below, cascode drains from above
set y [chan c4 [expr {$b3top + 60}] {{nc gb d VSS} {gh nh} {PA rb g} {VBN}}]
gate xoh1 c4 gh
gate xdh1 c4 nh
sd xoh1 c4 {- PA - PA} up
sd xdh1 c4 {- nh -} up
gate xr1 c4 rb
sd xr1 c4 {- gb - gb - gb -} up
gate xdd1 c4 gb
sd xdd1 c3 {- rb - rb - rb - rb -}
gate xcb c4 gb
gate xns1 c4 VBN
foreach m $pds { gate $m c4 VSS }
foreach m {dpd1 dpd2} { gate $m c4 g }

# put each I0 cascode under its own unit so that the pX tracks stay short (xpf2 with its
# drain under the shunt midpoint), dummies at both ends
set yb4 [expr {$y + 60}]
set xu0 [expr {$x0 + 3188 + 60}]
proc xu {k} { global xu0; expr {$xu0 + $k * 9364} }
set casc {xpc2 xpr2 xpf2 xph2 xpg2}
# R's feed is a third of a unit: its cascode has two fingers; the one-finger feed and its
# two-finger dummy take rs more than a unit, so the units right of it sit rs further on
set rs 190
foreach m $casc xc [list [xu 0] [xu 1] [expr {[strip xt1 1] - 65}] [expr {[xu 3] + $rs}] [expr {[xu 4] + $rs}]] {
    mos $m pfet 2 1 [expr {$m eq "xpr2" ? 2 : 6}] $xc $yb4
}
mos dc1 pfet 2 1 6 3600 $yb4
mos dc2 pfet 2 1 6 52300 $yb4
set b4top [top xpc2]
foreach m $casc dn {nc gb d nh g} {
    sd $m c4 [lrange [list $dn - $dn - $dn - $dn] 0 [dict get $dev($m) nf]]
}

# collect cascode gates and sources from below, I0 drains from above
set y [chan c5 [expr {$b4top + 60}] {{VBPC} {pg1 pr1 pf1 pc1 ph1}}]
foreach m $casc { gate $m c5 VBPC }
foreach m $casc p {pc1 pr1 pf1 ph1 pg1} {
    sd $m c5 [lrange [list - $p - $p - $p -] 0 [dict get $dev($m) nf]] up
}

# lay the well strip under the I0 row level with the pX track; tie the cascode dummies onto it
set ynl [expr {$y - 107}]
set ynm [expr {$ynl + 17}]
foreach m {dc1 dc2} { sdrail $m VDD $ynm {VDD VDD VDD VDD VDD VDD VDD}; gaterail $m VDD $ynm }

# place the I0 units between one-finger dummies, sources straight down onto the well strip
set yt [expr {$ynl + 100}]
set x $x0
set x [expr {[mos du1 pfet 20 15 1 $x $yt] + 60}]
set units {xpc1 xpr1 xpf1 xph1 xpg1}
# R's feed xpr1 is one finger of a unit, the other two a dummy on VDD
foreach m $units p {pc1 pr1 pf1 ph1 pg1} {
    if {$m eq "xpr1"} {
        set x [expr {[mos $m pfet 20 15 1 $x $yt] + 60}]
        sd $m c5 [list - $p]
        sdrail $m VDD $ynm {VDD -}
        set x [expr {[mos dur pfet 20 15 2 $x $yt] + 60}]
        sdrail dur VDD $ynm {VDD VDD VDD}
        continue
    }
    set x [expr {[mos $m pfet 20 15 3 $x $yt] + 60}]
    sd $m c5 [list - $p - $p]
    sdrail $m VDD $ynm {VDD - VDD -}
}
if {[lindex [bbox xph1] 0] != [expr {[xu 3] + $rs}]} { error "I0 row: xph1 is not above its cascode" }
set xe [mos du2 pfet 20 15 1 $x $yt]
foreach m {du1 du2} { sdrail $m VDD $ynm {VDD VDD} }
set ynu [expr {[top xpc1] + 100}]
foreach m {du1 du2 dur} { gaterail $m VDD [expr {$ynu + 17}] }

# take the I0 gates to a track between two VDD guards, the lower one level with the top well
# strip, the upper one in a channel of its own
set y [chan c6 [expr {$ynu - 73}] {{VDD} {VBP}}]
set y [chan c6g $y {VDD}]
foreach m $units { gate $m c6 VBP }

# draw the substrate ring and strips
set ytop [expr {$y - 7}]
set xring [expr {$xe + 750}]
ring p 0 0 $xring $ytop
tapstrip p 0 $yp $xring [expr {$yp + 34}]
tapstrip p 15700 $ypu 30100 [expr {$ypu + 34}]
tapstrip p 15700 $yp 15734 [expr {$ypu + 34}]
tapdrop VSS c1 [expr {$x0 - 233}] 17
# ring the VDD well of the I0 row and its cascodes on the row's sides
set xw [expr {$xe + 250}]
tapstrip n [expr {$x0 - 250}] $ynl $xw [expr {$ynl + 34}]
tapstrip n 260 $ynu $xw [expr {$ynu + 34}]
tapstrip n [expr {$x0 - 250}] $ynl [expr {$x0 - 216}] [expr {$ynu + 34}]
tapstrip n [expr {$xw - 34}] $ynl $xw [expr {$ynu + 34}]
rect nwell 170 [expr {$yb4 - 200}] [expr {$xw + 200}] [expr {$ynu + 130}]
# feed VDD from its port spine through via stacks onto the top strip and the output well's strip
rect metal1 156 [expr {$ynu - 13}] 300 [expr {$ynu + 47}]
rect metal1 156 [expr {$ynb - 13}] 5700 [expr {$ynb + 47}]
foreach yv [list [expr {$ynu + 17}] [expr {$ynb + 17}]] {
    foreach v {via1 via2 via3} { via $v 200 $yv }
}

# raise the port spines at the left, in the order of the subcircuit line
set order {VDD VSS VBP VBPC VBN VBNC CCEN VREF PA}
proc px {n} { global order; expr {200 + [lsearch $order $n] * 200} }
spine VDD [px VDD] $ytop {c2 c6 c6g}
spine VSS [px VSS] $ytop {c1 c2 c3}
spine VBP [px VBP] $ytop {c6}
spine VBPC [px VBPC] $ytop {c5}
spine VBNC [px VBNC] $ytop {c3}
spine CCEN [px CCEN] $ytop {c3}
spine VREF [px VREF] $ytop {c1}
spine PA [px PA] $ytop {c4}
spine VBN [px VBN] $ytop {c4}
# raise each internal spine from the cascode drain (or the strip) its net starts at
spine nc [strip xpc2 0] "" {c1 c2 c4}
spine gb [strip xpr2 0] "" {c1 c4}
spine d [strip xpf2 0] "" {c1 c2 c4}
spine nh [strip xph2 0] "" {c2 c4}
spine g [strip xpg2 0] "" {c1 c3 c4}
spine gh [strip xclh 0] "" {c2 c4}
spine ccb [strip xinn 0] "" {c2 c3}
spine VSS [strip xpd2 1] "" {c3 c4}
spine rb [strip xdd1 1] "" {c3 c4}
foreach m $junits { spine n[string range $m 1 end] [strip ${m}c 1] "" {c1 c2} }

# shield VBP's track on VDD: the guard tracks as long as it, a metal1 plate from the well
# strip under all three, the well raised under the upper guard
lappend span(c6,VDD) {*}$span(c6,VBP)
lappend span(c6g,VDD) {*}$span(c6,VBP)
lassign [lsort -integer $span(c6,VBP)] xv1
set xv2 [lindex [lsort -integer $span(c6,VBP)] end]
rect metal1 [expr {$xv1 - 50}] [expr {$ynu - 13}] [expr {$xv2 + 50}] [expr {$ytop - 75}]
rect nwell 170 [expr {$ynu + 130}] [expr {$xw + 200}] [expr {$ytop - 85}]

# label the internal nets
foreach {n c} {g c1 gb c1 d c1 nc c1 nh c2 gc c2 gh c2 ccb c2 rb c4 \
               pg1 c5 pr1 c5 pf1 c5 pc1 c5 ph1 c5} { name $n $c }
foreach m $junits { name n[string range $m 1 end] c1 }
tracks
set k 0
foreach n $order { pin $n [px $n] $ytop [incr k] }
save vref_curv
