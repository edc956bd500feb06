# BUNTING-VREF top level
source [file join [file dirname [info script]] lib.tcl]
foreach b {vref_startup vref_igen vref_ctat vref_ptat vref_curv} { load $b }
load bunting_vref
set top_level 1

# place a block or capacitor with its bounding box's lower-left corner at x y
proc place {cell inst orient x y} {
    global inst_bb
    box values $x $y $x $y
    if {$orient eq "n"} { getcell $cell } else { getcell $cell $orient }
    select cell ${cell}_0
    identify $inst
    set inst_bb($inst) [select bbox]
    select clear
    return $inst_bb($inst)
}

proc inst_box {inst} { global inst_bb; return $inst_bb($inst) }

proc cellsize {cell} {
    load $cell
    select top cell
    set bb [select bbox]
    select clear
    load bunting_vref
    return [list [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}] $bb]
}

# a block's port in top coordinates: the end of its spine on the channel side
proc portxy {cell inst orient net} {
    global inst_bb
    load $cell
    select top cell
    set bb [select bbox]
    select clear
    findlabel $net
    lassign [box values] lx1 ly1 lx2 ly2
    load bunting_vref
    lassign $inst_bb($inst) x1 y1 x2 y2
    set x [expr {$x1 + ($lx1 + $lx2) / 2 - [lindex $bb 0]}]
    if {$orient eq "v"} {
        return [list $x [expr {$y1 + [lindex $bb 3] - $ly2}]]
    }
    return [list $x [expr {$y1 + $ly2 - [lindex $bb 1]}]]
}

# floor plan: the generator and the CTAT stage below the channels, ports up; the correction,
# the PTAT stage and the start-up above them, flipped, ports down; capacitors in the room left
set rowa {vref_igen xigen vref_ctat xctat}
set rowb {vref_curv xcurv vref_ptat xptat vref_startup xstart}
set gap [um 4]
set ha 0
foreach {cell inst} $rowa { set ha [expr {max($ha, [lindex [cellsize $cell] 1])}] }
set hb 0
foreach {cell inst} $rowb { set hb [expr {max($hb, [lindex [cellsize $cell] 1])}] }

# row A on the bottom edge
set x 0
foreach {cell inst} $rowa {
    lassign [cellsize $cell] w h
    place $cell $inst n $x 0
    set x [expr {$x + $w + $gap}]
}
set xa $x

# channels, one for each row, joined by spines at the left end; VREF between VSS tracks
set yc [expr {$ha + $gap}]
set yc [chan ga $yc {VDD VBP VBPC VBN VBNC VG VSS VREF}]
set yc [chan gb [expr {$yc + [um 1]}] {VREF VSS PA VG CCEN VBNC VBN VBPC VBP VDD}]
set ygb [expr {$yc + $gap}]
set ytop [expr {$ygb + $hb}]

# row B hangs from the top edge, flipped
set x 0
foreach {cell inst} $rowb {
    lassign [cellsize $cell] w h
    place $cell $inst v $x [expr {$ytop - $h}]
    set x [expr {$x + $w + $gap}]
}
set xb $x

# a capacitor (or a column of them) against a channel: top plate and bottom plate on metal4
proc cap {inst w l ny chan topnet botnet x y side} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $l nx 1 ny $ny
    select cell $inst
    if {$side eq "b"} { upsidedown }
    move to $x $y
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set ytopplate [expr {$side eq "a" ? $y2 - 100 : $y1 + 100}]
    set xtopplate [expr {($x1 + $x2) / 2 - 146}]
    stub $topnet $chan $xtopplate $ytopplate
    stub $botnet $chan [expr {$x2 - 52}] $ytopplate
    return [list $x1 $y1 $x2 $y2]
}

# output filter: a column of two at the end of each row, two more under the start-up
lassign [cap xcf1 29 29 2 ga VREF VSS $xa 0 a] x1 y1 x2 y2
lassign [cap xcf3 29 29 2 gb VREF VSS $xb $ygb b] x1 y1 x2 y2
lassign [inst_box xstart] sx1 sy1 sx2 sy2
set x [expr {$sx1 + [um 8]}]
lassign [cap xcf5 29 29 1 gb VREF VSS $x $ygb b] x1 y1 x2 y2
cap xcf6 29 29 1 gb VREF VSS [expr {$x2 + [um 1.5]}] $ygb b

# bias decoupling above the CTAT stage
lassign [inst_box xctat] cx1 cy1 cx2 cy2
set x [expr {$cx1 + [um 8]}]
foreach {inst top bot} {xdbp VBP VDD xdbpc VBPC VDD xdbn VBN VSS xdbnc VBNC VSS} {
    lassign [cap $inst 30 16 1 ga $top $bot $x [expr {$ha - [um 16.4]}] a] x1 y1 x2 y2
    set x [expr {$x2 + [um 1.2]}]
}

# block ports into the channel
set ports(vref_startup) {VDD VSS VBP VBPC VBN VBNC}
set ports(vref_igen) {VDD VSS VBP VBPC VBN VBNC}
set ports(vref_ctat) {VDD VSS VBP VBPC VG}
set ports(vref_ptat) {VDD VSS VBP VBPC VBN VBNC VG VREF PA}
set ports(vref_curv) {VDD VSS VBP VBPC VBN VBNC CCEN VREF PA}
foreach {cell inst} $rowa {
    foreach net $ports($cell) {
        lassign [portxy $cell $inst n $net] px py
        stub $net ga $px [expr {$py - 400}]
    }
}
foreach {cell inst} $rowb {
    foreach net $ports($cell) {
        lassign [portxy $cell $inst v $net] px py
        stub $net gb $px [expr {$py + 400}]
    }
}
set k 0
foreach net {VDD VBP VBPC VBN VBNC VG VSS VREF} { spine $net [expr {[um -2] - [incr k] * 200}] }
# shield VBP on VDD in both channels: a metal2 plate under VDD, VBP and VBPC
plate ga {VBP VBPC} VDD
plate gb {VBP VBPC} VDD
tracks

# top ports and bias lines labelled on short metal3 ends left of the spines
proc tag {net chan} {
    global span
    set x [expr {[lindex [lsort -integer $span($chan,$net)] 0] - 400}]
    set y [ty $chan $net]
    rect metal3 [expr {$x - 100}] [expr {$y - 50}] [expr {$x + 400}] [expr {$y + 50}]
    box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    label $net c metal3
}
set k 0
foreach {net c} {VDD ga VSS ga VREF ga CCEN gb} {
    tag $net $c
    port make [incr k]
}
foreach net {VBP VBPC VBN VBNC VG} { tag $net ga }
tag PA gb
save bunting_vref
