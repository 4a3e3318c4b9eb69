set kit sky130::sky130_fd_pr__
set top sampler
file delete -force $top.mag
load $top

# CELL GEOMETRY
# The negative half (x < 0) mirrors the positive one about x = 0, and u is the
# distance from that axis. From the bottom up: control lines, rails, the two
# transmission gates hanging from ytop, and the tracks. Units um.
set controls {trk 0.5 trk_b 1.1}
set rail {vss 1.9 vdd 2.6}
set ytop 19.8                       ;# diffusion top of every switch
set track {vin 20.8 c4 21.5}
set unfet 1.8                       ;# nfet on the axis side
set upfet 5.0                       ;# pfet outside it
set edge 6.6                        ;# cell edge

source [file join [file dirname [info script]] common.tcl]


# a tap on a horizontal line, drawn once every tap of the line is known;
# a track of one half is keyed by its side
proc tap {line x} {
    global taps
    dict lappend taps $line $x
}

# DEVICES

proc orient {s} { return [expr {$s > 0 ? "0" : "h"}] }

# A switch hangs from ytop with its gate contacts joined below and taken down
# to its control line, and its guard ring towards the axis, tied down to its
# rail. Returns the u of its strips from the axis out.
proc fet {s type u gate} {
    global ytop rail controls
    if {$type eq "pfet"} {
        lassign {15 0.35 2 0.18 0.32 vdd} w l nf top pad body
    } else {
        lassign {10 0.15 1 0.155 0.275 vss} w l nf top pad body
    }
    set cell [device ${type}_01v8_lvt w $w l $l nf $nf topc 0 botc 1 viagl 100]
    set x [expr {$s*$u}]
    box 0 0 0 0
    getcell $cell [orient $s] child 0 0 parent [format %.3fum $x] \
        [format %.3fum [expr {$ytop - $w/2.0 - $top}]]

    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$u + ($k - $nf/2.0)*$pitch}]
    }

    set half [expr {($nf - 1)*$pitch/2.0 + 0.145}]
    set ypad [expr {$ytop - $w - $pad}]
    set yline [dict get $controls $gate]
    rect metal1 [expr {$x-$half}] [expr {$ypad-0.115}] [expr {$x+$half}] [expr {$ypad+0.115}]
    rect metal1 [expr {$x-0.13}] $yline [expr {$x+0.13}] $ypad
    via1 $x $yline
    tap $gate $x

    set xring [expr {$x - $s*($nf*$pitch/2.0 + 0.57)}]
    set yrail [dict get $rail $body]
    rect metal1 [expr {$xring-0.13}] $yrail [expr {$xring+0.13}] [expr {$ytop - $w/2.0}]
    via1 $xring $yrail
    return $strips
}

# HALVES
# The input takes the outer strips of the pfet and the inner one of the
# nfet, and C4 the middle of the pfet and the outer strip of the nfet.
set taps [dict create]
foreach s {-1 1} {
    lassign [fet $s nfet $unfet trk] inner outer
    strip $s $inner vin
    strip $s $outer c4
    lassign [fet $s pfet $upfet trk_b] inner middle outer
    strip $s $inner vin
    strip $s $middle c4
    strip $s $outer vin
}

# LINES
# Both halves tap the same control lines at mirrored places, so trk and trk_b
# couple equally to c4p and c4n.
dict for {key xs} $taps {
    set net [lindex [split $key /] end]
    set y [expr {[dict exists $track $net] ? [dict get $track $net] : [dict get $controls $net]}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.16}] [expr {$y-0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs]+0.16}] [expr {$y+0.16}]
}
foreach {net y} $rail {
    rect metal2 -$edge [expr {$y-0.25}] $edge [expr {$y+0.25}]
}

# PORTS
set index 0
foreach {name x y} [list \
    vdd 0 [dict get $rail vdd] \
    vss 0 [dict get $rail vss] \
    vinp $upfet [dict get $track vin] \
    vinn -$upfet [dict get $track vin] \
    c4p 3.4 [dict get $track c4] \
    c4n -3.4 [dict get $track c4] \
    trk 0 [dict get $controls trk] \
    trk_b 0 [dict get $controls trk_b]] {
    pin $name metal2 $x $y [incr index]
}

# OUTPUT
select top cell
writeall force sampler {*}[cellname list children sampler]
gds write sampler.gds
quit -noprompt
