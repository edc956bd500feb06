# PTAT stage layout
source [file join [file dirname [info script]] lib.tcl]
load vref_ptat
set x0 [um 11]

# bottom channel: pair and tail sources and drains
set y [um 1]
set y [chan c0 $y {VSS S DA DB}]

# pair in common centroid, MA MB MA, every source on the left
set yrow [expr {$y + 200}]
set x $x0
set x [expr {[dummy dn1 nfet 10 4 1 $x $yrow c0 VSS] + 100}]
set x [expr {[mos ma1 nfet 10 4 1 $x $yrow] + 100}]
set x [expr {[mos mb1 nfet 10 4 1 $x $yrow] + 100}]
set x [expr {[mos ma2 nfet 10 4 1 $x $yrow] + 100}]
set x [expr {[dummy dn2 nfet 10 4 1 $x $yrow c0 VSS] + [um 1]}]
sd ma1 c0 {S DA}
sd mb1 c0 {S DB}
sd ma2 c0 {S DA}

# tail units beside the pair
set x [expr {[mos nt1 nfet 12 6 1 $x $yrow] + 100}]
set xn [mos nt2 nfet 12 6 1 $x $yrow]
sd nt1 c0 {VSS S}
sd nt2 c0 {S VSS}

# middle channel: pair and tail gates, cascode sources and drains above
set yp1 [expr {[top nt1] + 150}]
set y [chan c1 [expr {$yp1 + 200}] {VG VBN VREF VSS DA DB PA VCAS NB}]
foreach m {ma1 ma2} { gate $m c1 VG }
gate mb1 c1 VREF
foreach m {nt1 nt2} { gate $m c1 VBN }
foreach m {dn1 dn2} { gate $m c1 VSS }

# drain cascodes as a pair, the bias diodes beside them
set yrow [expr {$y + 200}]
set x $x0
set x [expr {[dummy dc1 nfet 12 1 1 $x $yrow c1 VSS] + 100}]
set x [expr {[mos mac nfet 12 1 1 $x $yrow] + 100}]
set x [expr {[mos mbc nfet 12 1 1 $x $yrow] + 100}]
set x [expr {[dummy dc2 nfet 12 1 1 $x $yrow c1 VSS] + [um 1]}]
set x [expr {[mos nb1 nfet 1 16 1 $x $yrow] + 100}]
set xb [mos nb2 nfet 1 20 1 $x $yrow]
sd mac c1 {DA PA}
sd mbc c1 {DB VREF}
sd nb1 c1 {NB VCAS}
sd nb2 c1 {VSS NB}

# upper channel: cascode gates, load sources and drains above
set yp2 [expr {[top mac] + 150}]
set y [chan c2 [expr {$yp2 + 200}] {VSS VCAS VDD Q39 Q40 PA VREF}]
foreach m {mac mbc nb1 nb2} { gate $m c2 VCAS }
foreach m {dc1 dc2} { gate $m c2 VSS }

# mirror load with its cascodes, the cascode bias feed at the end
set yw [expr {$y + 250}]
set yrow [expr {$yw + 250}]
set x $x0
set x [expr {[dummy dp1 pfet 12 6 1 $x $yrow c2 VDD] + 60}]
set x [expr {[mos m39 pfet 12 6 2 $x $yrow] + 60}]
set x [expr {[mos m40 pfet 12 6 2 $x $yrow] + 60}]
set x [expr {[dummy dp2 pfet 12 6 1 $x $yrow c2 VDD] + [um 1]}]
set x [expr {[mos m39c pfet 12 1 1 $x $yrow] + 60}]
set x [expr {[mos m40c pfet 12 1 1 $x $yrow] + [um 1]}]
set xp [mos pb pfet 12 6 1 $x $yrow]
sd2 m39 c2 VDD Q39
sd2 m40 c2 VDD Q40
sd m39c c2 {Q39 PA}
sd m40c c2 {Q40 VREF}
sd pb c2 {VDD VCAS}

# top channel: load gates
set yt [expr {[top m39] + 150}]
set y [chan c3 [expr {$yt + 200}] {PA VBPC VBP VDD}]
foreach m {m39 m40} { gate $m c3 PA }
foreach m {m39c m40c} { gate $m c3 VBPC }
gate pb c3 VBP
foreach m {dp1 dp2} { gate $m c3 VDD }

# well and its taps on VDD
set xe [expr {max($xn, $xb, $xp) + 250}]
tapstrip n [expr {$x0 - 250}] $yw $xe [expr {$yw + 34}]
tapstrip n [expr {$x0 - 250}] $yt $xe [expr {$yt + 34}]
rect nwell [expr {$x0 - 450}] [expr {$yw - 200}] [expr {$xe + 200}] [expr {$yt + 234}]
tapdrop VDD c2 [expr {$x0 - 100}] [expr {$yw + 17}]

# substrate strips between the rows, ring around the block
tapstrip p [expr {$x0 - 250}] $yp1 $xe [expr {$yp1 + 34}]
tapstrip p [expr {$x0 - 250}] $yp2 $xe [expr {$yp2 + 34}]
tapdrop VSS c1 [expr {$x0 - 100}] [expr {$yp1 + 17}]
tapdrop VSS c2 [expr {$x0 - 100}] [expr {$yp2 + 17}]
set ytop [expr {$y + 300}]
ring p 0 0 [expr {$xe + 500}] $ytop
tapdrop VSS c0 [expr {$x0 - 100}] 17

# ports on metal4 spines at the left, internal spines over the block
set order {VDD VSS VBP VBPC VBN VBNC VG VREF PA}
foreach n $order { spine $n [expr {[um 1] + [lsearch $order $n] * 200}] $ytop }
spine DA [expr {$x0 + 300}]
spine DB [expr {$x0 + 500}]
spine VCAS [expr {$x0 + 700}]
tracks
foreach {n c} {S c0 DA c0 DB c0 NB c1 VCAS c1 Q39 c2 Q40 c2} { name $n $c }
set k 0
foreach n $order { pin $n [expr {[um 1] + [lsearch $order $n] * 200}] $ytop [incr k] }
save vref_ptat
