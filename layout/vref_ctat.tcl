# CTAT stage layout
source [file join [file dirname [info script]] lib.tcl]
load vref_ctat
set x0 [um 7]

# bottom channel: stack and cascode sources and drains
set y [um 1]
set y [chan c0 $y {VSS X VG P1 P2 VDD}]

# stack: M34 halves around the M33 pair, dummies at both ends, every half with its source on the left
set yrow [expr {$y + 200}]
set x $x0
set x [expr {[dummy dn1 nfet 2.55 20 1 $x $yrow c0 VSS] + 100}]
set x [expr {[mos m34a nfet 2.55 20 1 $x $yrow] + 100}]
set x [expr {[mos m33a nfet 12 2 1 $x $yrow] + 100}]
set x [expr {[mos m33b nfet 12 2 1 $x $yrow] + 100}]
set x [expr {[mos m34b nfet 2.55 20 1 $x $yrow] + 100}]
set xn [dummy dn2 nfet 2.55 20 1 $x $yrow c0 VSS]
sd m34a c0 {VSS X}
sd m33a c0 {X VG}
sd m33b c0 {X VG}
sd m34b c0 {VSS X}

# cascodes beside the stack, in a well of their own
set xw [expr {$xn + [um 2.5]}]
set x [expr {$xw + [um 1]}]
set x [expr {[dummy dp1 pfet 12 1 1 $x $yrow c0 VDD] + 60}]
set x [expr {[mos pc1 pfet 12 1 1 $x $yrow] + 60}]
set x [expr {[mos pc2 pfet 12 1 1 $x $yrow] + 60}]
set xc [dummy dp2 pfet 12 1 1 $x $yrow c0 VDD]
sd pc1 c0 {P1 VG}
sd pc2 c0 {VG P2}

# middle channel: gates of the lower band, unit sources and drains above
set yp [expr {[top m33a] + 150}]
set y [expr {$yp + 200}]
set y [chan c1 $y {VSS VG VBPC VDD P1 P2}]
foreach m {m34a m33a m33b m34b} { gate $m c1 VG }
foreach m {dn1 dn2} { gate $m c1 VSS }
foreach m {pc1 pc2} { gate $m c1 VBPC }
foreach m {dp1 dp2} { gate $m c1 VDD }

# unit row: the two I0 copies between one-finger dummies, taps above and below
set yw [expr {$y + 250}]
set yrow [expr {$yw + 250}]
set x $x0
set x [expr {[dummy du1 pfet 20 15 1 $x $yrow c1 VDD] + 60}]
set x [expr {[mos pu1 pfet 20 15 3 $x $yrow] + 60}]
set x [expr {[mos pu2 pfet 20 15 3 $x $yrow] + 60}]
set xu [dummy du2 pfet 20 15 1 $x $yrow c1 VDD]
sd2 pu1 c1 VDD P1
sd2 pu2 c1 P2 VDD
set yt [expr {[top pu1] + 150}]

# lay the top channel for the unit gates, their track between two VDD guards (the upper one in
# a channel of its own)
set y [chan c2 [expr {$yt + 200}] {VDD VBP}]
set y [chan c2g $y {VDD}]
foreach m {pu1 pu2} { gate $m c2 VBP }
foreach m {du1 du2} { gate $m c2 VDD }

# wells and their taps on VDD
set xe [expr {max($xu, $xc) + 250}]
tapstrip n [expr {$x0 - 250}] $yw $xe [expr {$yw + 34}]
tapstrip n [expr {$x0 - 250}] $yt $xe [expr {$yt + 34}]
rect nwell [expr {$x0 - 450}] [expr {$yw - 200}] [expr {$xe + 200}] [expr {$yt + 234}]
# raise the well under the top channel
rect nwell [expr {$x0 - 450}] $yt [expr {$xe + 200}] [expr {$y + 215}]
tapdrop VDD c1 [expr {$x0 - 100}] [expr {$yw + 17}]
ring n $xw [um 1.6] $xe [expr {$yp + 34}]
rect nwell [expr {$xw - 200}] [expr {[um 1.6] - 200}] [expr {$xe + 200}] [expr {$yp + 234}]
tapdrop VDD c1 [expr {$xe - 17}] [expr {$yp + 17}]

# substrate: strip over the stack, ring around the block
tapstrip p [expr {$x0 - 250}] $yp [expr {$xw - 400}] [expr {$yp + 34}]
tapdrop VSS c1 [expr {$x0 - 100}] [expr {$yp + 17}]
set ytop [expr {$y + 300}]
set xring [expr {$xe + 500}]
ring p 0 0 $xring $ytop
tapdrop VSS c0 [expr {$x0 - 100}] 17

# draw the VDD guards as long as VBP's track
foreach c {c2 c2g} { lappend span($c,VDD) {*}$span(c2,VBP) }

# ports on metal4 spines at the left, VBP's between VDD's and VBPC's, internal spines over the block
set order {VDD VSS VBP VBPC VG}
# shield the top channel on VDD: a metal1 plate from the well strip under all three tracks
rect metal1 [expr {[portx VBP] - 50}] $yt $xe [expr {[ty c2g VDD] + 50}]
foreach n $order { spine $n [portx $n] $ytop }
spine P1 [expr {$x0 + 400}]
spine P2 [expr {$x0 + 600}]
tracks
name P1 c0
name P2 c0
name X c0
set k 0
foreach n $order { pin $n [portx $n] $ytop [incr k] }
save vref_ctat
