set kit sky130::sky130_fd_pr__
file delete -force clkdrv.mag
load clkdrv

# CELL GEOMETRY
# One column a stage, nfets below and pfets above a routing channel. From
# the left: the input inverter, the inverter to y, the out_b inverter, the
# pass gate and the out inverter. Units um.
set width 8.6
set yvss 0.0                         ;# rail and substrate tap
set ytopn 1.5                        ;# diffusion top of every nfet
set ybotp 3.3                        ;# diffusion bottom of every pfet
set yvdd 6.85                        ;# rail and well tap
set track {x 2.1 in 2.65 y 2.65 xd 2.65 out_b 1.0 out 4.8}
set ynpad [expr {$ytopn + 0.19}]     ;# li gate pads, 0.17 high
set yppad [expr {$ybotp - 0.405}]

source [file join [file dirname [info script]] common.tcl]

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# mcon on a li line, under a via1
proc contact {x y} {
    rect locali [expr {$x-0.125}] [expr {$y-0.125}] [expr {$x+0.125}] [expr {$y+0.125}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

# DEVICES
# one kit cell for each set of parameters; gate contacts face the channel
# and carry li only, so that the drain metal can pass beside them
proc device {name args} {
    global kit cells
    if {![info exists cells($name$args)]} {
        set cells($name$args) [magic::gencell_makecell $kit$name {*}$args guard 0 viagate 0]
        load clkdrv
    }
    return $cells($name$args)
}

# A column: nfet of finger width wn and pfet of wp, nf fingers each, centred
# on x. Returns the x of the strips, left to right; with two fingers the
# middle one is the drain.
proc column {x wn wp nf} {
    global ytopn ybotp ynpad yppad
    set n [device nfet_01v8 w $wn l 0.3 nf $nf topc 1 botc 0]
    set p [device pfet_01v8 w $wp l 0.3 nf $nf topc 0 botc 1]
    box 0 0 0 0
    getcell $n child 0 0 parent ${x}um [format %.3fum [expr {$ytopn - $wn/2.0 + 0.155}]]
    box 0 0 0 0
    getcell $p child 0 0 parent ${x}um [format %.3fum [expr {$ybotp + $wp/2.0 - 0.18}]]

    # fingers joined on li
    set half [expr {$nf == 1 ? 0.165 : 0.46}]
    rect locali [expr {$x-$half}] $ynpad [expr {$x+$half}] [expr {$ynpad+0.17}]
    rect locali [expr {$x-$half}] $yppad [expr {$x+$half}] [expr {$yppad+0.17}]

    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf/2.0)*0.59}]
    }
    return $strips
}

# metal1 from a source strip to its rail
proc rail {x net wn wp} {
    global ytopn ybotp yvss yvdd
    if {$net eq "vss"} {
        rect metal1 [expr {$x-0.115}] $yvss [expr {$x+0.115}] [expr {$ytopn-$wn/2.0}]
    } else {
        rect metal1 [expr {$x-0.115}] [expr {$ybotp+$wp/2.0}] [expr {$x+0.115}] $yvdd
    }
}

# metal1 from the nfet strip up to the pfet one
proc drain {x} {
    global ytopn ybotp
    rect metal1 [expr {$x-0.115}] [expr {$ytopn-0.1}] [expr {$x+0.115}] [expr {$ybotp+0.1}]
}

# Inverter: sources to the rails, drains joined, both gates on one li
# line with the input via on the source side of the drain.
proc inverter {x wn wp nf in out} {
    global ynpad yppad track
    set strips [column $x $wn $wp $nf]
    if {$nf == 1} {
        lassign $strips s d
        rail $s vss $wn $wp
        rail $s vdd $wn $wp
        rect locali [expr {$x-0.165}] $ynpad [expr {$x+0.165}] [expr {$yppad+0.17}]
        set xg [expr {$x-0.2}]
    } else {
        lassign $strips s1 d s2
        foreach s [list $s1 $s2] {
            rail $s vss $wn $wp
            rail $s vdd $wn $wp
        }
        rect locali [expr {$x-0.46}] $ynpad [expr {$x-0.13}] [expr {$yppad+0.17}]
        set xg [expr {$x-0.39}]
    }
    drain $d
    set y [dict get $track $in]
    contact $xg $y
    via1 $xg $y
    tap $in $xg
    via1 $d [dict get $track $out]
    tap $out $d
}

# a via on a track, joined once every via of the net is known
proc tap {net x} {
    global taps
    dict lappend taps $net $x
}

# STAGES
set taps [dict create]
inverter 0.8 0.42 1 1 in x
inverter 2.1 0.42 1 1 x y
inverter 3.7 1 3 2 y out_b
inverter 7.5 1 3 2 xd out

# Pass gate, always on. Its gates reach the opposite rails on li, then on
# metal1 through the gaps beside the column.
set xpass 5.6
lassign [column $xpass 0.42 1 1] a b
foreach {xs net} [list $a x $b xd] {
    drain $xs
    via1 $xs [dict get $track $net]
    tap $net $xs
}
foreach {xtie ypad yend} [list 6.4 $ynpad $yvdd 4.8 $yppad $yvss] {
    set ymid [expr {$ypad + 0.085}]
    rect locali [expr {min($xtie, $xpass)}] $ypad [expr {max($xtie, $xpass)}] [expr {$ypad+0.17}]
    contact $xtie $ymid
    rect metal1 [expr {$xtie-0.13}] [expr {$ymid-0.145}] [expr {$xtie+0.13}] [expr {$ymid+0.145}]
    rect metal1 [expr {$xtie-0.13}] $ymid [expr {$xtie+0.13}] $yend
}

# TRACKS
# in and the outputs run to the cell edges
tap in 0
tap out_b $width
tap out $width
dict for {net xs} $taps {
    set y [dict get $track $net]
    set x1 [expr {max(0, [tcl::mathfunc::min {*}$xs]-0.16)}]
    set x2 [expr {min($width, [tcl::mathfunc::max {*}$xs]+0.16)}]
    rect metal2 $x1 [expr {$y-0.13}] $x2 [expr {$y+0.13}]
}

# TAPS AND RAILS
# substrate tap under vss, well tap under vdd
foreach {y diff cont} [list $yvss psubdiff psubdiffcont $yvdd nsubdiff nsubdiffcont] {
    rect $diff 0.3 [expr {$y-0.205}] [expr {$width-0.3}] [expr {$y+0.205}]
    rect $cont 0.4 [expr {$y-0.085}] [expr {$width-0.4}] [expr {$y+0.085}]
    rect locali 0.3 [expr {$y-0.17}] [expr {$width-0.3}] [expr {$y+0.17}]
    rect mcon 0.4 [expr {$y-0.085}] [expr {$width-0.4}] [expr {$y+0.085}]
    rect metal1 0.2 [expr {$y-0.2}] [expr {$width-0.2}] [expr {$y+0.2}]
    rect via1 0.3 [expr {$y-0.13}] [expr {$width-0.3}] [expr {$y+0.13}]
    rect metal2 0 [expr {$y-0.25}] $width [expr {$y+0.25}]
}
rect nwell 0 [expr {$ybotp-0.5}] $width [expr {$yvdd+0.45}]

# PORTS
set index 0
foreach {name x1 y1 x2 y2} [list \
    vdd 0 [expr {$yvdd-0.25}] 0.5 [expr {$yvdd+0.25}] \
    vss 0 [expr {$yvss-0.25}] 0.5 [expr {$yvss+0.25}] \
    in 0 [expr {[dict get $track in]-0.13}] 0.3 [expr {[dict get $track in]+0.13}] \
    out [expr {$width-0.3}] [expr {[dict get $track out]-0.13}] $width [expr {[dict get $track out]+0.13}] \
    out_b [expr {$width-0.3}] [expr {[dict get $track out_b]-0.13}] $width [expr {[dict get $track out_b]+0.13}]] {
    pin $name metal2 $x1 $y1 $x2 $y2 [incr index]
}

# OUTPUT
select top cell
writeall force clkdrv {*}[cellname list children clkdrv]
gds write clkdrv.gds
quit -noprompt
