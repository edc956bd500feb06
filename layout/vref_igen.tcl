# Unit-current generator layout
source [file join [file dirname [info script]] lib.tcl]

# tie strips to the tap strip centred at ytap below the device with metal1
proc tie {name ytap idxs} {
    global dev
    set db [lindex [dict get $dev($name) diff] 1]
    foreach i $idxs {
        set x [strip $name $i]
        rect metal1 [expr {$x - 23}] $ytap [expr {$x + 23}] [expr {$db + 40}]
    }
}

# a dummy: gate joined to its strips on metal1, then tied to the tap strip at ytap
proc tiedummy {name ytap} {
    global dev
    lassign [dict get $dev($name) diff] dx1 dy1 dx2 dy2
    set py [lindex [dict get $dev($name) pc] 1]
    rect metal1 [expr {$dx1 + 6}] [expr {$dy2 - 40}] [expr {$dx2 - 6}] [expr {$py + 60}]
    if {$ytap > $dy2} {
        set xc [expr {($dx1 + $dx2) / 2}]
        rect metal1 [expr {$xc - 50}] $py [expr {$xc + 50}] $ytap
    } else {
        set idxs {}
        for {set i 0} {$i <= [dict get $dev($name) nf]} {incr i} { lappend idxs $i }
        tie $name $ytap $idxs
    }
}

load vref_igen
set x0 [um 7]

# bottom channel: sources and drains of the NMOS cascodes, NU and the M1/M2 array
set y [chan c0 60 {{VSS VBPC np1 b2} {VBP a x} {VBN a2} {n2}}]

# array row: NMOS cascode units, NU, then 16 M2 units with M1 in the middle, dummies at all ends
set yr1 [expr {$y + 60}]
set x $x0
set x [expr {[mos dc1 nfet 12 1 1 $x $yr1] + 100}]
set x [expr {[mos npc nfet 6 1 1 $x $yr1] + 100}]
set x [expr {[mos nb2 nfet 12 1 1 $x $yr1] + 100}]
set x [expr {[mos nn2 nfet 12 1 1 $x $yr1] + 100}]
set x [expr {[mos na2 nfet 12 1 1 $x $yr1] + 100}]
set x [expr {[mos dc2 nfet 12 1 1 $x $yr1] + 100}]
set x [expr {[mos nn1 nfet 12 6 1 $x $yr1] + 100}]
set units {}
for {set j 1} {$j <= 8} {incr j} { lappend units m2_$j }
lappend units m1
for {set j 9} {$j <= 16} {incr j} { lappend units m2_$j }
set x [expr {[mos dm1 nfet 24 6 2 $x $yr1] + 60}]
foreach m $units { set x [expr {[mos $m nfet 24 6 2 $x $yr1] + 60}] }
set xr1 [mos dm2 nfet 24 6 2 $x $yr1]
sd npc c0 {VBPC np1}
sd nb2 c0 {VBP b2}
sd nn2 c0 {VBN n2}
sd na2 c0 {a a2}
sd nn1 c0 {n2 -}
foreach m $units {
    if {$m eq "m1"} { sd m1 c0 {- a2 -} } else { sd $m c0 {x b2 x} }
}
# tie the VSS sources of NU and M1 to the ring below
tie nn1 17 {1}
tie m1 17 {0 2}
# bridge the via pads of neighbouring units' x strips, closer than the metal2 spacing
set yx [ty c0 x]
foreach m [lrange $units 0 end-1] n [lrange $units 1 end] {
    if {$m eq "m1" || $n eq "m1"} { continue }
    rect metal2 [expr {[strip $m 2] - 50}] [expr {$yx - 50}] [expr {[strip $n 0] + 50}] [expr {$yx + 50}]
}

# substrate taps over the array row
set yp1 [expr {[top dm1] + 150}]

# second channel: array gates below, sources and drains of the MR/M4 row above
set y [chan c1 [expr {$yp1 + 80}] {{VDD g4 r41} {VBNC n2} {x} {VBN a2} {np1 a}}]
foreach m {npc nb2 nn2 na2} { gate $m c1 VBNC }
gate nn1 c1 VBN
foreach m $units { gate $m c1 a }
foreach m {dc1 dc2 dm1 dm2} { tiedummy $m [expr {$yp1 + 17}] }

# MR/M4 row: small devices first, then M4 MR M4 between dummies (common centroid), one unit size
set yr2 [expr {$y + 60}]
set x $x0
set x [expr {[mos np nfet 6 6 1 $x $yr2] + 100}]
set x [expr {[mos nw nfet 1 6 1 $x $yr2] + 100}]
set x [expr {[mos pre nfet 1 2 1 $x $yr2] + 100}]
set x [expr {[mos nbp nfet 2 0.5 1 $x $yr2] + 100}]
set x [expr {[mos ab nfet 2 0.5 1 $x $yr2] + 100}]
set x [expr {[mos dr1 nfet 7 18.5 1 $x $yr2] + 100}]
set x [expr {[mos m4_1 nfet 7 18.5 1 $x $yr2] + 100}]
set x [expr {[mos mr1 nfet 7 18.5 1 $x $yr2] + 100}]
set x [expr {[mos m4_2 nfet 7 18.5 1 $x $yr2] + 100}]
set xr2 [mos dr2 nfet 7 18.5 1 $x $yr2]
sd np c1 {np1 -}
sd nw c1 {VBNC x}
sd pre c1 {VDD g4}
sd nbp c1 {VBN n2}
sd ab c1 {a2 a}
sd m4_1 c1 {g4 r41}
sd mr1 c1 {x -}
sd m4_2 c1 {r41 x}
# tie the VSS sources to the taps over the array row
foreach m {np mr1} { tie $m [expr {$yp1 + 17}] {1} }

# substrate taps over the MR/M4 row
set yp2 [expr {[top mr1] + 150}]

# third channel: MR/M4 row gates below, PMOS sources and drains above
set y [chan c2 [expr {$yp2 + 80}] {{VDD a a1} {VBPC pc1 g4} {VBN n1} {VBNC c1} {VBP b1}}]
gate np c2 VBN
gate nw c2 VBNC
gate pre c2 VBPC
gate nbp c2 VBN
gate ab c2 a
foreach m {m4_1 mr1 m4_2} { gate $m c2 g4 }
foreach m {dr1 dr2} { tiedummy $m [expr {$yp2 + 17}] }

# PMOS row in the well: weak diode and half unit, the cascode row, then the unit row
set yw [expr {$y + 150}]
set yr3 [expr {$yw + 200}]
mos pw pfet 1 6 1 $x0 $yr3
# keep the cascode strips clear of the port gates of the small NMOS below, so levels pair up
mos pc1 pfet 12 6 1 [expr {$x0 + [um 20]}] $yr3
set x [expr {$x0 + [um 28]}]
set x [expr {[mos dp1 pfet 12 1 1 $x $yr3] + 60}]
set x [expr {[mos pc2 pfet 6 1 1 $x $yr3] + 60}]
set x [expr {[mos p42 pfet 12 1 1 $x $yr3] + 60}]
set x [expr {[mos pa2 pfet 12 1 1 $x $yr3] + 60}]
set x [expr {[mos pb2 pfet 12 1 1 $x $yr3] + 60}]
set x [expr {[mos pn2 pfet 12 1 1 $x $yr3] + 60}]
set x [expr {[mos dp2 pfet 12 1 1 $x $yr3] + 100}]
# unit row: the reference pb1 and its main copy pa1 about the centre, one-finger dummies
set x [expr {[mos du1 pfet 20 15 1 $x $yr3] + 60}]
set x [expr {[mos p41 pfet 20 15 3 $x $yr3] + 60}]
set x [expr {[mos pa1 pfet 20 15 3 $x $yr3] + 60}]
set x [expr {[mos pb1 pfet 20 15 3 $x $yr3] + 60}]
set x [expr {[mos pn1 pfet 20 15 3 $x $yr3] + 60}]
set xr3 [mos du2 pfet 20 15 1 $x $yr3]
sd pw c2 {- VBPC}
sd pc1 c2 {- pc1}
sd pc2 c2 {pc1 VBNC}
sd p42 c2 {g4 c1}
sd pa2 c2 {a a1}
sd pb2 c2 {VBP b1}
sd pn2 c2 {VBN n1}
sd p41 c2 {- c1 - c1}
sd pa1 c2 {- a1 - a1}
sd pb1 c2 {- b1 - b1}
sd pn1 c2 {- n1 - n1}
# tie the VDD sources and the dummies to the well ring below
foreach m {pw pc1} { tie $m [expr {$yw + 17}] {0} }
foreach m {p41 pa1 pb1 pn1} { tie $m [expr {$yw + 17}] {0 2} }
foreach m {dp1 dp2 du1 du2} { tiedummy $m [expr {$yw + 17}] }

# lay the top channel for the PMOS gates, VBP's track between two VDD guards (the upper one
# in a channel of its own, as a channel holds one track a net)
set y [chan c3 [expr {[top pa1] + 60}] {{VBPC} {VDD} {VBP}}]
set y [chan c3g $y {VDD}]
gate pw c3 VBPC
gate pc1 c3 VBP
foreach m {pc2 p42 pa2 pb2 pn2} { gate $m c3 VBPC }
foreach m {p41 pa1 pb1 pn1} { gate $m c3 VBP }

# well ring on VDD, substrate ring and strips on VSS
set xe [expr {$xr3 + 250}]
set yt [expr {$y + 60}]
ring n [expr {$x0 - 250}] $yw $xe $yt
# shield the top channel on VDD: a metal1 plate under its tracks, joined to the ring above
rect metal1 [expr {$x0 - 250}] [expr {[top pa1] + 90}] $xe $yt
rect nwell [expr {$x0 - 450}] [expr {$yw - 200}] [expr {$xe + 200}] [expr {$yt + 200}]
tapdrop VDD c2 [expr {$x0 - 233}] [expr {$yw + 17}]
# carry the well down under the third channel's top level (VBP's track and b1's)
rect nwell [expr {$x0 - 450}] [expr {[ty c2 VBP] - 150}] [expr {$xe + 200}] [expr {$yw - 200}]
set ytop [expr {$yt + 400}]
set xring [expr {max(max($xr1, $xr2) + 200, $xe + 500)}]
ring p 0 0 $xring $ytop
tapstrip p 0 $yp1 $xring [expr {$yp1 + 34}]
tapstrip p 0 $yp2 $xring [expr {$yp2 + 34}]
tapdrop VSS c0 [um 2] 17

# ports on metal4 spines at the left, VBP's between VDD's and VBPC's
set order {VDD VSS VBP VBPC VBN VBNC}
foreach n $order { spine $n [portx $n] $ytop }
spine np1 [strip npc 1]
spine a [strip na2 0]
spine n2 [strip nn1 0]
spine a2 [strip ab 0]
spine g4 [strip p42 0]
spine x [strip mr1 0]
# shield VBP's spine on VDD: a metal2 strip under it from the first channel up, on the VDD track
set xs [portx VBP]
rect metal2 [expr {$xs - 120}] [expr {[ty c0 VBP] + 150}] [expr {$xs + 120}] $ytop
via via2 $xs [ty c1 VDD]
lappend seg2 [list VDD [expr {$xs - 120}] [expr {[ty c0 VBP] + 150}] [expr {$xs + 120}] $ytop]

# draw the VDD guards as long as VBP's track
lappend span(c3,VDD) {*}$span(c3,VBP)
lappend span(c3g,VDD) {*}$span(c3,VBP)
foreach {n c} {a c1 a1 c2 a2 c0 b1 c2 b2 c0 c1 c2 g4 c2 n1 c2 n2 c0 np1 c0 pc1 c2 \
        r41 c1 x c0} {
    name $n $c
}
tracks
set k 0
foreach n $order { pin $n [portx $n] $ytop [incr k] }
save vref_igen
