set kit sky130::sky130_fd_pr__
set top avg_sw
file delete -force $top.mag
load $top

# CELL GEOMETRY
# The negative half mirrors the positive one about y = 0. From the axis out:
# control lines, rails, switches, tracks and the row D C4 C4 D C3. Units um.
set capx {9.6 28.8 48.0 67.2 86.4}   ;# capm centres: dummy C4 C4 dummy C3
set capy 32.0                        ;# capm bottom edge
set ytop 26.4                        ;# diffusion top of every switch
set track {27.4 28.1 28.8 29.5}      ;# summing node t0, outputs t1, crossed input t2, plates t3
set yv3 30.3                         ;# via3 of the top-plate tabs
set rail {vdd 8.0 vss 8.8}
set controls {rst rst_b smp smp_b fb4 fb4_b c3l c3l_b c3s c3s_b init init_b}
set xcross {28.0 29.2}               ;# vip and vin cross between the halves

source [file join [file dirname [info script]] common.tcl]

proc pin {name layer x1 y1 x2 y2 {index 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {port make $index}
}

# a tap on a horizontal track, drawn once every tap of the net is known
proc tap {net x} {
    global taps
    dict lappend taps $net $x
}

# DEVICES

# A switch hangs from ytop, its gate contact below towards the control lines
# and its guard ring tied on the left to its rail. Returns the x of its
# source and drain strips.
proc fet {s type w l nf x gate body} {
    global ytop rail controls gates
    if {$type eq "pfet"} {set top 0.18; set pad 0.32} else {set top 0.155; set pad 0.275}
    set cell [device ${type}_01v8_lvt w $w l $l nf $nf topc 0 botc 1 viagl 100]
    set orient [expr {$s > 0 ? 0 : "v"}]
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um [format %.3fum [expr {$s*($ytop-$w/2.0-$top)}]]

    set pitch [expr {$l + 0.29}]
    set ypad [expr {$ytop - $w - $pad}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf/2.0)*$pitch}]
    }

    # gate to its control line, or to a rail for a copy that is always off
    if {[dict exists $rail $gate]} {
        set yline [dict get $rail $gate]
    } else {
        set yline [expr {0.5 + 0.6*[lsearch $controls $gate]}]
        dict lappend gates $gate $x
    }
    set half [expr {($nf - 1)*$pitch/2.0}]
    rect metal1 [expr {$x-$half-0.145}] [expr {$s*($ypad-0.115)}] [expr {$x+$half+0.145}] [expr {$s*($ypad+0.115)}]
    rect metal1 [expr {$x-0.13}] [expr {$s*$ypad}] [expr {$x+0.13}] [expr {$s*$yline}]
    via1 $x [expr {$s*$yline}]

    # guard ring to its rail
    set xring [expr {$x - $nf*$pitch/2.0 - 0.57}]
    set yrail [dict get $rail $body]
    rect metal1 [expr {$xring-0.13}] [expr {$s*($ytop-$w/2.0)}] [expr {$xring+0.13}] [expr {$s*$yrail}]
    via1 $xring [expr {$s*$yrail}]
    return $strips
}

# strip up to track t of its half; its own procedure, as avg_sw's tracks are
# numbered per half, unlike the named tracks of the common strip
proc strip_to_track {s x t net} {
    global ytop track
    set y [lindex $track $t]
    rect metal1 [expr {$x-0.115}] [expr {$s*($ytop-0.3)}] [expr {$x+0.115}] [expr {$s*($y+0.16)}]
    via1 $x [expr {$s*$y}]
    tap $s/$t/$net $x
}

# transmission gate: pfet left, nfet right; terminal a on the left strips.
# A control of "off" ties the pfet gate to vdd and the nfet gate to vss.
proc tgate {s x control wp wn a ta b tb {nfp 1}} {
    if {$control eq "off"} {
        set gp vdd; set gn vss
    } else {
        set gp ${control}_b; set gn $control
    }
    set p [fet $s pfet [expr {$wp/$nfp}] 0.35 $nfp [expr {$x-1.6}] $gp vdd]
    set n [fet $s nfet $wn 0.15 1 [expr {$x+1.6}] $gn vss]
    if {$nfp == 1} {
        set pa [lindex $p 0]; set pb [lindex $p 1]
    } else {
        set pa [lindex $p 1]; set pb [list [lindex $p 0] [lindex $p 2]]
    }
    foreach xs $pa {strip_to_track $s $xs $ta $a}
    foreach xs $pb {strip_to_track $s $xs $tb $b}
    strip_to_track $s [lindex $n 0] $ta $a
    strip_to_track $s [lindex $n 1] $tb $b
}

# MIM unit, top plate tapped at dt on track tt, bottom plate at db on
# track tb; a dummy has both plates on vss
proc unit {s x {top ""} {tt 0} {bottom ""} {tb 0} {dt 0} {db 0}} {
    global capy yv3 track
    set cell [device cap_mim_m3_1 w 15.66 l 15.66]
    set orient [expr {$s > 0 ? 0 : "v"}]
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [format %.3fum [expr {$x+0.73}]] \
        [format %.3fum [expr {$s*($capy+7.83)}]]
    if {$top eq ""} {
        rect metal4 [expr {$x+7.0}] [expr {$s*($capy+0.2)}] [expr {$x+9.47}] [expr {$s*($capy+15.46)}]
        return
    }
    set xt [expr {$x+$dt}]
    set xb [expr {$x+$db}]
    set yt [lindex $track $tt]
    set yb [lindex $track $tb]
    rect metal4 [expr {$xt-0.3}] [expr {$s*($capy+1.0)}] [expr {$xt+0.3}] [expr {$s*($yv3-0.3)}]
    via3 $xt [expr {$s*$yv3}]
    rect metal3 [expr {$xt-0.3}] [expr {$s*$yv3}] [expr {$xt+0.3}] [expr {$s*$yt}]
    via2 $xt [expr {$s*$yt}]
    tap $s/$tt/$top $xt
    rect metal3 [expr {$xb-0.3}] [expr {$s*($capy+0.5)}] [expr {$xb+0.3}] [expr {$s*$yb}]
    via2 $xb [expr {$s*$yb}]
    tap $s/$tb/$bottom $xb
}

# vertical met3 between the halves, on the track or rail of each end
proc riser {x y1 y2 {width 0.6}} {
    set h [expr {$width/2.0}]
    rect metal3 [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
    via2 $x $y1
    via2 $x $y2
}

# A net that has to reach the other half's track past its own leaves on
# met3, runs on met4 along one side of the axis and climbs back on met3.
proc jumper {x ytrack yrun} {
    rect metal3 [expr {$x-0.3}] $ytrack [expr {$x+0.3}] $yrun
    via2 $x $ytrack
    via3 $x $yrun
}

proc crossing {x1 x2 ystart yrun yend} {
    jumper $x1 $ystart $yrun
    rect metal4 [expr {min($x1, $x2)-0.3}] [expr {$yrun-0.3}] [expr {max($x1, $x2)+0.3}] [expr {$yrun+0.3}]
    jumper $x2 $yend $yrun
}

# HALVES
set taps [dict create]
set gates [dict create]
foreach {s sum out c4 s3 l3 same cross opposite s3x} {
    1 sp op c4p s3p l3p vip vin on s3n
   -1 sn on c4n s3n l3n vin vip op s3p
} {
    # switches, under the plates they serve. Always-off copies of the reset
    # and c3s switches, drawn as the real ones but wired to the other half,
    # cancel their source-drain coupling. They sit under the second dummy
    # unit, so the summing node track never passes the crossed input's c3l.
    tgate $s 24.0 smp 16 8 $c4 3 $same 1
    tgate $s 33.6 fb4 16 8 $c4 3 $out 1
    tgate $s 43.2 rst 30 10 $sum 0 $out 1 2
    tgate $s 52.8 init 8 4 $sum 0 vcm 1
    tgate $s 62.4 off 30 10 $sum 0 $opposite 1 2
    tgate $s 72.0 off 3 1.5 $s3x 3 $sum 0
    tgate $s 81.6 c3s 3 1.5 $s3 3 $sum 0
    tgate $s 91.2 c3l 12 6 $l3 3 $cross 2

    # capacitor row
    unit $s [lindex $capx 0]
    unit $s [lindex $capx 1] $sum 0 $c4 3 7.2 2.0
    unit $s [lindex $capx 2] $sum 0 $c4 3 -2.0 2.0
    unit $s [lindex $capx 3]
    unit $s [lindex $capx 4] $s3 3 $l3 3 -1.2 1.3

    # rails
    foreach {net y} $rail {
        rect metal2 0 [expr {$s*($y-0.25)}] 96.0 [expr {$s*($y+0.25)}]
    }

    # crossed inputs meet their riser
    tap $s/1/$same [lindex $xcross [expr {$s > 0 ? 0 : 1}]]
    tap $s/2/$cross [lindex $xcross [expr {$s > 0 ? 1 : 0}]]
    tap $s/1/vcm 52.8

    # t1 screens the summing node from the crossed input: vcm up to init,
    # the opposite output at the reset copy, vss from there to c3s
    tap $s/1/vcm 45.66
    tap $s/1/$opposite 55.1
    tap $s/1/$opposite 66.4
    tap $s/1/vss 67.0
    tap $s/1/vss 84.0
}

# TRACKS
dict for {key xs} $taps {
    lassign [split $key /] s t net
    set y [expr {$s*[lindex $track $t]}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.16}] [expr {$y-0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs]+0.16}] [expr {$y+0.16}]
}

# BETWEEN THE HALVES
lassign $track t0 t1 t2 t3
riser [lindex $xcross 0] $t1 -$t2
riser [lindex $xcross 1] -$t1 $t2
riser 52.8 $t1 -$t1
riser 80.0 8.0 -8.0 1.0
foreach x {9.6 67.2} {
    rect metal3 [expr {$x-0.5}] -$capy [expr {$x+0.5}] $capy
    via2 $x 8.8
    via2 $x -8.8
}

# vss screens on t1 tap the second column
via2 67.2 $t1
via2 67.2 -$t1

# OPPOSITE OUTPUTS AND PLATES
crossing 43.2 61.8 -$t1 -0.9 $t1     ;# on
crossing 43.2 63.0 $t1 0.9 -$t1      ;# op
crossing 81.6 72.6 -$t3 -8.4 $t3     ;# s3n
crossing 81.6 71.4 $t3 8.4 -$t3      ;# s3p

# control lines, each joined across the axis at the left
set k 0
foreach control $controls {
    set y [expr {0.5 + 0.6*$k}]
    set xj [expr {12.0 + 0.6*$k}]
    rect metal1 [expr {$xj-0.13}] -$y [expr {$xj+0.13}] $y
    via1 $xj $y
    via1 $xj -$y
    foreach s {1 -1} {
        set xend [expr {[tcl::mathfunc::max {*}[dict get $gates $control]]+0.16}]
        rect metal2 [expr {$xj-0.16}] [expr {$s*$y-0.16}] $xend [expr {$s*$y+0.16}]
    }
    incr k
}

# PORTS
# labels in the schematic's order, then the inner nets of C3
set index 0
foreach {name layer x y} {
    vdd metal2 2.0 8.0
    vss metal2 2.0 8.8
    vcm metal3 52.8 0.0
    vip metal3 28.0 0.0
    vin metal3 29.2 0.0
    sp metal2 - 27.4
    sn metal2 - -27.4
    op metal2 - 28.1
    on metal2 - -28.1
    c4p metal2 - 29.5
    c4n metal2 - -29.5
} {
    incr index
    if {$x eq "-"} {set x 40.0}
    pin $name $layer [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] $index
}
set k 0
foreach control $controls {
    incr index
    set y [expr {0.5 + 0.6*$k}]
    set xj [expr {12.0 + 0.6*$k}]
    pin $control metal2 [expr {$xj+0.2}] [expr {$y-0.1}] [expr {$xj+0.4}] [expr {$y+0.1}] $index
    incr k
}
foreach {name layer x y} {
    s3p metal2 83.0 29.5
    s3n metal2 83.0 -29.5
    l3p metal2 90.0 29.5
    l3n metal2 90.0 -29.5
} {
    pin $name $layer [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# OUTPUT
select top cell
writeall force avg_sw {*}[cellname list children avg_sw]
gds write avg_sw.gds
quit -noprompt
