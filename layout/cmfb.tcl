set kit sky130::sky130_fd_pr__
set top cmfb
file delete -force $top.mag
load $top

# CELL GEOMETRY
# The negative half mirrors the positive one (x < 0) about x = 0, and u is the
# distance from that axis. From the bottom up: control lines, rails, the row
# of switches, tracks and the capacitors. Units um.
set controls {init 0.5 init_b 1.1 phi_a 1.7 phi_a_b 2.3 phi_b 2.9 phi_b_b 3.5}
set rail {vss 4.3 vdd 5.0}
set ytop 7.0                                        ;# diffusion top of every switch
set track {vcm 7.9 vbcm 8.6 rb 9.3 out 10.0 rt 10.7 cmc 11.4}
set yv3 12.2                                        ;# via3 of the top-plate tabs
set capy 13.9                                       ;# capm bottom edge
set capu {5.5 15.6}                                 ;# sense and refresh cap centres

source [file join [file dirname [info script]] common.tcl]


# a tap on a horizontal line, drawn once every tap of the line is known;
# a track of one half is keyed by its side
proc tap {line x} {
    global taps
    lassign [split $line /] s net
    if {$net in {vcm vbcm cmc}} {set line $net}
    dict lappend taps $line $x
}

# DEVICES

proc orient {s} { return [expr {$s > 0 ? "0" : "h"}] }

# A switch hangs from ytop with its gate contact below, on its control line,
# and its guard ring towards the axis, tied down to its rail. Returns the u of
# its inner and outer strips.
proc fet {s type u gate} {
    global ytop rail controls
    if {$type eq "pfet"} {
        set cell [device pfet_01v8_lvt w 1 l 0.35 nf 1 topc 0 botc 1 viagl 100]
        lassign {0.68 0.32 0.64 0.89 vdd} top strip pad ring body
    } else {
        set cell [device nfet_01v8_lvt w 0.5 l 0.15 nf 1 topc 0 botc 1 viagl 100]
        lassign {0.405 0.22 0.37 0.79 vss} top strip pad ring body
    }
    set x [expr {$s*$u}]
    set yc [expr {$ytop - $top}]
    box 0 0 0 0
    getcell $cell [orient $s] child 0 0 parent [format %.3fum $x] [format %.3fum $yc]

    set yline [dict get $controls $gate]
    rect metal1 [expr {$x-0.13}] $yline [expr {$x+0.13}] [expr {$yc-$pad}]
    via1 $x $yline
    tap $gate $x

    set xring [expr {$x - $s*$ring}]
    set yrail [dict get $rail $body]
    rect metal1 [expr {$xring-0.115}] $yrail [expr {$xring+0.115}] [expr {$yc-0.5}]
    via1 $xring $yrail
    tap $body $xring
    return [list [expr {$u-$strip}] [expr {$u+$strip}]]
}

# transmission gate: devices from the axis out, net a on their inner strips
proc tgate {s devices control a b} {
    foreach {type u} $devices {
        set gate [expr {$type eq "pfet" ? "${control}_b" : $control}]
        lassign [fet $s $type $u $gate] inner outer
        strip $s $inner $a
        strip $s $outer $b
    }
}

proc cap {s u} {
    global capy
    set cell [device cap_mim_m3_1 w 6.9 l 6.9]
    box 0 0 0 0
    getcell $cell [orient $s] child 0 0 parent [format %.3fum [expr {$s*$u}]] \
        [format %.3fum [expr {$capy + 3.45}]]
}

# top plate: metal4 tab down to yv3, then metal3 to the track. The via3 sits
# 1.4 under the capm edge to keep its metal3 clear of capm.11.
proc top_tab {x net} {
    global capy yv3 track
    set y [dict get $track $net]
    rect metal4 [expr {$x-0.3}] [expr {$capy+1.0}] [expr {$x+0.3}] $yv3
    via3 $x $yv3
    rect metal3 [expr {$x-0.3}] $yv3 [expr {$x+0.3}] $y
    via2 $x $y
}

# bottom plate: its own metal3 down to the track
proc bottom_tab {s x net} {
    global capy track
    set y [dict get $track $net]
    rect metal3 [expr {$x-0.3}] [expr {$capy+0.5}] [expr {$x+0.3}] $y
    via2 $x $y
    tap $s/$net $x
}

# HALVES
set taps [dict create]
foreach s {-1 1} {
    tgate $s {nfet 4.35 pfet 7.25} phi_b cmc rt      ;# mb1, mb3
    tgate $s {pfet 9.55 nfet 12.45} phi_a rt vbcm    ;# ma1, ma3
    tgate $s {nfet 14.65 pfet 17.55} phi_b out rb    ;# mb2, mb4
    tgate $s {pfet 19.85 nfet 22.75} phi_a rb vcm    ;# ma2, ma4

    lassign $capu sense refresh
    cap $s $sense
    cap $s $refresh
    bottom_tab $s [expr {$s*9.2}] out
    top_tab [expr {$s*12.1}] rt
    tap $s/rt [expr {$s*12.1}]
    bottom_tab $s [expr {$s*19.0}] rb
}

# INIT SWITCH
# Its pfet sits left of the axis and its nfet right, both with cmc inside.
foreach s {-1 1} type {pfet nfet} gate {init_b init} {
    lassign [fet $s $type 1.45 $gate] inner outer
    strip $s $inner cmc
    strip $s $outer vbcm
    tap $gate 0
}

# sense cap top plates joined over the axis
rect metal4 -2.0 [expr {$capy+2.95}] 2.0 [expr {$capy+3.95}]
rect metal4 -0.3 $yv3 0.3 [expr {$capy+3.45}]
top_tab 0 cmc
tap 1/cmc 0

# LINES
# Tracks of shared nets, control lines and rails run across the axis.
dict for {key xs} $taps {
    set net [lindex [split $key /] end]
    if {[dict exists $rail $net]} {
        set y [dict get $rail $net]
        rect metal2 -24.0 [expr {$y-0.25}] 24.0 [expr {$y+0.25}]
        continue
    }
    set y [expr {[dict exists $track $net] ? [dict get $track $net] : [dict get $controls $net]}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.16}] [expr {$y-0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs]+0.16}] [expr {$y+0.16}]
}

# PORTS
set index 0
foreach {name layer x y} [list \
    vdd metal2 0 [dict get $rail vdd] \
    vss metal2 0 [dict get $rail vss] \
    outp metal2 -12.0 [dict get $track out] \
    outn metal2 12.0 [dict get $track out] \
    cmc metal2 0 [dict get $track cmc] \
    vcm metal2 0 [dict get $track vcm] \
    vbcm metal2 0 [dict get $track vbcm] \
    phi_a metal2 0 [dict get $controls phi_a] \
    phi_a_b metal2 0 [dict get $controls phi_a_b] \
    phi_b metal2 0 [dict get $controls phi_b] \
    phi_b_b metal2 0 [dict get $controls phi_b_b] \
    init metal2 0.8 [dict get $controls init] \
    init_b metal2 -0.8 [dict get $controls init_b]] {
    pin $name $layer $x $y [incr index]
}

# OUTPUT
select top cell
writeall force cmfb {*}[cellname list children cmfb]
gds write cmfb.gds
quit -noprompt
