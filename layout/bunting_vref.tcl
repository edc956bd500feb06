# BUNTING-VREF top level
source [file join [file dirname [info script]] lib.tcl]
foreach b {vref_startup vref_igen vref_ctat vref_ptat vref_curv} { load $b }
load bunting_vref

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

# floor plan: the generator row below the global channel, ports up; the correction row
# above it, flipped, ports down; the capacitors at the right end, against the channel
set rowa {vref_igen xigen vref_ctat xctat vref_ptat xptat}
set rowb {vref_startup xstart vref_curv xcurv}
set gap [um 4]
set hmax 0
foreach {cell inst} $rowa { set hmax [expr {max($hmax, [lindex [cellsize $cell] 1])}] }

# row A, tops aligned under the channel
set x 0
foreach {cell inst} $rowa {
    lassign [cellsize $cell] w h
    place $cell $inst n $x [expr {$hmax - $h}]
    set x [expr {$x + $w + $gap}]
}
set xa $x

# global channels: one for each row, joined by spines at the left end; VREF beside VSS
set yc [expr {$hmax + $gap}]
set yc [chan ga $yc {VDD VBP VBPC VBN VBNC VG PA VSS VREF}]
set yc [chan gb [expr {$yc + [um 1]}] {VREF VSS PA CCEN VBNC VBN VBPC VBP VDD}]
set yb [expr {$yc + $gap}]

# row B, flipped
set x 0
foreach {cell inst} $rowb {
    lassign [cellsize $cell] w h
    place $cell $inst v $x $yb
    set x [expr {$x + $w + $gap}]
}
set xcap [expr {max($xa, $x)}]

# output filter and bias decoupling: plates on metal4 stubs into the channel
set caps {
    xcf1 29 VREF VSS a xcf2 29 VREF VSS a xcf3 29 VREF VSS a xdbp 22 VBP VDD a xdbpc 22 VBPC VDD a
    xcf4 29 VREF VSS b xcf5 29 VREF VSS b xcf6 29 VREF VSS b xdbn 22 VBN VSS b xdbnc 22 VBNC VSS b
}
set xa $xcap
set xb $xcap
foreach {inst size topnet botnet row} $caps {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $size l $size
    select cell $inst
    lassign [select bbox] cx1 cy1 cx2 cy2
    select clear
    set w [expr {$cx2 - $cx1}]
    set h [expr {$cy2 - $cy1}]
    if {$row eq "a"} {
        select cell $inst
        move to $xa [expr {$hmax - $h}]
        set bb [select bbox]
        select clear
        lassign $bb x1 y1 x2 y2
        stub $topnet ga [expr {$x1 + $w / 2}] [expr {$y2 - 200}]
        stub $botnet ga [expr {$x2 - 52}] [expr {$y2 - 100}]
        set xa [expr {$x2 + [um 2]}]
    } else {
        select cell $inst
        upsidedown
        move to $xb $yb
        set bb [select bbox]
        select clear
        lassign $bb x1 y1 x2 y2
        stub $topnet gb [expr {$x1 + $w / 2}] [expr {$y1 + 200}]
        stub $botnet gb [expr {$x2 - 52}] [expr {$y1 + 100}]
        set xb [expr {$x2 + [um 2]}]
    }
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
        stub $net ga $px [expr {$py - 40}]
    }
}
foreach {cell inst} $rowb {
    foreach net $ports($cell) {
        lassign [portxy $cell $inst v $net] px py
        stub $net gb $px [expr {$py + 40}]
    }
}
set k 0
foreach net {VDD VBP VBPC VBN VBNC PA VSS VREF} { spine $net [expr {[um -2] - [incr k] * 200}] }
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
foreach net {VBP VBPC VBN VBNC VG PA} { tag $net ga }
save bunting_vref
