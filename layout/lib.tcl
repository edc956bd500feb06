# Drawing helpers for the block scripts
#
# Units are Magic's internal grid (0.005 um). Devices come from the kit's generator
# with no guard ring of their own. Wiring follows one plan in every block: a row of
# devices takes its gates up and its sources and drains down on metal2, to metal3
# tracks in the channel above or below; metal4 spines join a net's tracks in several
# channels and carry the block's ports to its top edge.

snap internal
drc off
set seg2 {}
set seg4 {}

proc um {x} { expr {int(round($x * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# place a device with its bounding box's lower-left corner at x y, its gate contact on top
# (or below the diffusion, with "bottom")
proc mos {name kind w l nf x y {gate top}} {
    global dev
    box values $x $y $x $y
    set top [expr {$gate eq "top"}]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf \
        guard 0 topc $top botc [expr {1 - $top}] full_metal 1
    select cell $name
    set bb [select bbox]
    select clear
    box values {*}$bb
    select area [expr {$kind eq "nfet" ? "ndiff" : "pdiff"}]
    set d [select bbox]
    select clear
    box values {*}$bb
    select area polycont
    set p [select bbox]
    select clear
    set dev($name) [dict create kind $kind l [um $l] nf $nf bbox $bb diff $d pc $p]
    return [lindex $bb 2]
}

proc bbox {name} { global dev; dict get $dev($name) bbox }
proc right {name} { lindex [bbox $name] 2 }
proc top {name} { lindex [bbox $name] 3 }

# x of the contact strip i (0 to nf) of a device
proc strip {name i} {
    global dev
    set d [dict get $dev($name) diff]
    expr {[lindex $d 0] + 29 + $i * ([dict get $dev($name) l] + 58)}
}

# tracks: a channel's levels from the bottom up, 0.9 um apart; a level given as a list
# holds several nets side by side, whose spans must stay apart
proc chan {name ybase levels} {
    global track span chantop
    set k 0
    foreach level $levels {
        foreach n $level {
            set track($name,$n) [expr {$ybase + 90 + $k * 180}]
            set span($name,$n) {}
        }
        incr k
    }
    set chantop($name) [expr {$ybase + $k * 180}]
    return $chantop($name)
}

proc ty {chan net} {
    global track
    if {![info exists track($chan,$net)]} { error "no track $net in channel $chan" }
    return $track($chan,$net)
}

# vias with their metal pads, centred at x y
proc via {kind x y} {
    set pads {via1 {32 44 metal1 metal2} via2 {40 50 metal2 metal3} via3 {40 50 metal3 metal4}}
    lassign [dict get $pads $kind] c p lower upper
    rect $lower [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $upper [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $kind [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# metal2 from y0 at x to the net's track, with the via onto the track
proc link {net chan x y0} {
    global span seg2
    set y [ty $chan $net]
    rect metal2 [expr {$x - 30}] $y0 [expr {$x + 30}] $y
    via via2 $x $y
    lappend span($chan,$net) $x
    lappend seg2 [list $net [expr {$x - 50}] [expr {min($y0, $y) - 50}] \
        [expr {$x + 50}] [expr {max($y0, $y) + 50}]]
}

# gates: strap every finger's contact on metal1, one via up to the channel above
proc gate {name chan net} {
    global dev
    set p [dict get $dev($name) pc]
    lassign $p x1 y1 x2 y2
    set yb [expr {$y1 - 6}]
    rect metal1 [expr {$x1 - 12}] $yb [expr {$x2 + 12}] [expr {$yb + 66}]
    set nf [dict get $dev($name) nf]
    set d [dict get $dev($name) diff]
    set l [dict get $dev($name) l]
    set k [expr {$nf / 2}]
    set x [expr {[lindex $d 0] + 58 + $k * ($l + 58) + $l / 2}]
    via via1 $x [expr {$yb + 44}]
    link $net $chan $x [expr {$yb + 44}]
}

# sources and drains: strip i goes to the track of the i-th net given, from the foot of the
# diffusion (or its head, with "up"); "-" leaves a strip alone, NET:CHAN sends it to another channel
proc sd {name chan nets {dir down}} {
    global dev
    lassign [dict get $dev($name) diff] - db - dt
    set nf [dict get $dev($name) nf]
    if {[llength $nets] != $nf + 1} { error "$name has [expr {$nf + 1}] strips" }
    set y [expr {$dir eq "up" ? $dt - 44 : $db + 44}]
    set i 0
    foreach n $nets {
        if {$n ne "-"} {
            lassign [split $n :] n c
            if {$c eq ""} { set c $chan }
            set x [strip $name $i]
            via via1 $x $y
            link $n $c $x $y
        }
        incr i
    }
}

# the two ends of a source-drain pair alternate between two nets
proc sd2 {name chan a b} {
    global dev
    set nets {}
    for {set i 0} {$i <= [dict get $dev($name) nf]} {incr i} {
        lappend nets [expr {$i % 2 ? $b : $a}]
    }
    sd $name $chan $nets
}

# a dummy: both ends on the rail now, its gate once the channel above is drawn
proc dummy {name kind w l nf x y schan rail} {
    set r [mos $name $kind $w $l $nf $x $y]
    sd2 $name $schan $rail $rail
    return $r
}

# metal4 spine at x joining every track of a net (or those in the channels named),
# optionally up to ytop
proc spine {net x {ytop ""} {chans ""}} {
    global track span seg4 spined
    set spined($net) 1
    set ys {}
    if {$chans eq ""} {
        set keys [array names track *,$net]
    } else {
        set keys {}
        foreach c $chans { ty $c $net; lappend keys $c,$net }
    }
    foreach key $keys {
        set y $track($key)
        lappend ys $y
        via via3 $x $y
        lappend span($key) $x
    }
    if {$ytop ne ""} { lappend ys $ytop }
    set ys [lsort -integer $ys]
    rect metal4 [expr {$x - 40}] [lindex $ys 0] [expr {$x + 40}] [lindex $ys end]
    lappend seg4 [list $net [expr {$x - 52}] [expr {[lindex $ys 0] - 52}] \
        [expr {$x + 52}] [expr {[lindex $ys end] + 52}]]
}

# tap strip on metal1, tied to a track by a metal2 drop at x
proc tapstrip {kind x1 y1 x2 y2} {
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    rect $d [expr {$x1 - 25}] [expr {$y1 - 25}] [expr {$x2 + 25}] [expr {$y2 + 25}]
    rect locali [expr {$x1 - 17}] [expr {$y1 - 17}] [expr {$x2 + 17}] [expr {$y2 + 17}]
    rect $c $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 13}] [expr {$y1 - 13}] [expr {$x2 + 13}] [expr {$y2 + 13}]
}

proc tapdrop {net chan x ymid} {
    via via1 $x $ymid
    link $net $chan $x $ymid
}

# guard ring of substrate taps around a box
proc ring {kind x1 y1 x2 y2} {
    tapstrip $kind $x1 $y1 $x2 [expr {$y1 + 34}]
    tapstrip $kind $x1 [expr {$y2 - 34}] $x2 $y2
    tapstrip $kind $x1 $y1 [expr {$x1 + 34}] $y2
    tapstrip $kind [expr {$x2 - 34}] $y1 $x2 $y2
}

# draw the tracks, then refuse two nets that overlap on one metal
proc tracks {} {
    global track span seg2 seg4 spined
    foreach key [array names track] {
        set net [lindex [split $key ,] 1]
        if {[llength [array names track *,$net]] > 1 && ![info exists spined($net)]} {
            error "$net has tracks in several channels and no spine"
        }
    }
    foreach key [array names track] {
        if {[llength $span($key)] == 0} { continue }
        set xs [lsort -integer $span($key)]
        set y $track($key)
        rect metal3 [expr {[lindex $xs 0] - 50}] [expr {$y - 50}] \
            [expr {[lindex $xs end] + 50}] [expr {$y + 50}]
        lappend seg3 [list [lindex [split $key ,] 1] [expr {[lindex $xs 0] - 50}] \
            [expr {$y - 50}] [expr {[lindex $xs end] + 50}] [expr {$y + 50}]]
    }
    foreach {layer segs gap} [list metal2 $seg2 28 metal3 $seg3 60 metal4 $seg4 60] {
        set n [llength $segs]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $segs $i] na ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $segs $j] nb bx1 by1 bx2 by2
                if {$na eq $nb} { continue }
                if {$ax1 < $bx2 + $gap && $bx1 < $ax2 + $gap && \
                    $ay1 < $by2 + $gap && $by1 < $ay2 + $gap} {
                    error "$layer: $na and $nb closer than the rule near $ax1 $ay1"
                }
            }
        }
    }
}

# shield a channel's tracks of the given nets with a metal2 plate on the tie net, from the lowest
# of those tracks to the highest and as long as their spans, joined by via2 at the ends of the
# tie net's track (which must lie on one edge)
proc plate {chan nets tie} {
    global span seg2
    set xs {}
    set ys {}
    foreach n [concat $nets [list $tie]] {
        lappend ys [ty $chan $n]
        lappend xs {*}$span($chan,$n)
    }
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    set x1 [expr {[lindex $xs 0] - 50}]
    set x2 [expr {[lindex $xs end] + 50}]
    set y1 [expr {[lindex $ys 0] - 50}]
    set y2 [expr {[lindex $ys end] + 50}]
    rect metal2 $x1 $y1 $x2 $y2
    set tx [lsort -integer $span($chan,$tie)]
    foreach x [list [lindex $tx 0] [lindex $tx end]] { via via2 $x [ty $chan $tie] }
    lappend seg2 [list $tie $x1 $y1 $x2 $y2]
}

# x of a port's spine: VSS's first, then VDD's, then the others in the subcircuit's order, so
# that VBP's spine and the top's stub on it run between VDD's and VBPC's
proc portx {n} {
    global order
    set place [concat VSS VDD [lsearch -all -inline -not -regexp $order {^VDD$|^VSS$}]]
    expr {[um 1] + [lsearch $place $n] * 200}
}

# a port label on metal4 at the top of its spine
proc pin {net x y n} {
    box values [expr {$x - 40}] [expr {$y - 80}] [expr {$x + 40}] $y
    label $net c metal4
    port make $n
}

# a plain label on a net's track, so the net keeps its name in the extraction
proc name {net chan} {
    global span
    set x [lindex [lsort -integer $span($chan,$net)] 0]
    set y [ty $chan $net]
    box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    label $net c metal3
}

# metal4 from a point (a block's port, a capacitor's plate) to a net's track
proc stub {net chan x y0} {
    global span seg4
    set y [ty $chan $net]
    rect metal4 [expr {$x - 50}] [expr {min($y0, $y)}] [expr {$x + 50}] [expr {max($y0, $y)}]
    via via3 $x $y
    lappend span($chan,$net) $x
    lappend seg4 [list $net [expr {$x - 52}] [expr {min($y0, $y) - 52}] \
        [expr {$x + 52}] [expr {max($y0, $y) + 52}]]
}
