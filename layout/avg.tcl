file delete -force avg.mag
load avg

# CELL GEOMETRY
# avg_sw sits at the origin with its axis on y = 0 and its positive half (sp,
# op) above. The OTA and the CMFB lie left of it, turned so that their own
# axes fall on y = 0 with outp above: (x, y) of a child becomes (x0 + y, -x).
# Between the OTA and avg_sw a gap holds the vertical supply, vcm and init
# lines. Units um.
set xota -12.1                 ;# OTA origin; its top edge faces avg_sw
set xcm [expr {$xota - 137.3}] ;# CMFB origin; its capacitors face the OTA's
set ysum 6.48                  ;# summing-node runs on metal5
set yout 18.5                  ;# output runs on metal4
set xout 32.32                 ;# op strip of the fb4 pfet
set xdrop 38.0                 ;# summing nodes leave t0 of avg_sw here
set yfinger 2.5                ;# end of the input-balancing fingers
set xbend [expr {$xota - 114.8}] ;# outputs turn towards the CMFB here
set gap {vdd -1.6 vss -4.5 vcm -7.4} ;# metal3 lines, 2 wide
set xinit -10.4                ;# init line on metal2
set xinitb -9.3                ;# init_b line on metal3
set band {vdd 37.5 vss 41.3 vcm 45.1} ;# metal5 lines above the OTA to the CMFB

source [file join [file dirname [info script]] common.tcl]

proc ota_rect {layer x1 y1 x2 y2} {
    global xota
    rect $layer [expr {$xota+$y1}] [expr {-$x1}] [expr {$xota+$y2}] [expr {-$x2}]
}

# via3 with the OTA's narrow pads, for metal3 tracks at 0.8 pitch
proc via3s {x y} {
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.22}]
    }
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc via4 {x y} {
    rect metal4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    rect metal5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    rect via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
}


# CHILDREN
box 0 0 0 0
getcell avg_sw child 0 0 parent 0 0
box 0 0 0 0
getcell ota 90 child 0 0 parent ${xota}um 0
box 0 0 0 0
getcell cmfb 90 child 0 0 parent ${xcm}um 0

# SUMMING NODES
# Each leaves t0 between the fb4 and rst switches, drops on metal4 to the
# control band and runs on metal5 to its OTA input, where both end in a via4
# at the same place on either side of the axis. sp crosses the same lines as
# sn, mirrored, so it picks up no coupling that sn lacks.
foreach s {1 -1} {
    set y [expr {$s*$ysum}]
    via2 $xdrop [expr {$s*27.4}]
    via3 $xdrop [expr {$s*27.4}]
    rect metal4 [expr {$xdrop-0.3}] [expr {$s*27.7}] [expr {$xdrop+0.3}] $y
    via4 $xdrop $y
    set xin [expr {$xota-47.8}]
    rect metal5 [expr {$xin-0.8}] [expr {$y-0.8}] [expr {$xdrop+0.8}] [expr {$y+0.8}]
    via4 $xin $y

    # vss screen between the drop and the drain strips of op beside it
    rect metal3 34.8 [expr {$s*8.55}] 42.5 [expr {$s*26.7}]
    foreach x {35.4 38.0 40.6} {via2 $x [expr {$s*8.8}]}
}

# sp reaches inn on metal3 past the end of the OTA's inn track
via3 [expr {$xota-47.8}] $ysum
ota_rect metal3 -6.78 -48.1 0.3 -47.5
ota_rect metal3 -0.3 -47.5 0.3 -47.1

# sn reaches inp down its riser
ota_rect metal4 6.26 -47.8 6.7 -46.32

# avg_sw couples sp to vin and sn to vip by 0.22 fF more than the other way
# round. A metal4 finger under each run, over the riser of the input that
# the half lacks, restores the balance.
foreach {x s} {28.0 1 29.2 -1} {
    via4 $x [expr {$s*$ysum}]
    rect metal4 [expr {$x-0.15}] [expr {$s*$yfinger}] [expr {$x+0.15}] [expr {$s*$ysum}]
}

# OUTPUTS
# op and on leave avg_sw down the drain strip of its fb4 pfet, halfway
# between the summing-node runs and the capacitor row, so that they pass
# no summing-node metal. They run on metal4 to the OTA and climb over its
# inner lines on metal5 to the output risers along its edges.
foreach s {1 -1} {
    set y [expr {$s*$yout}]
    via1 $xout $y
    via2 $xout $y
    via3 $xout $y
    rect metal4 [expr {$xota-12.0}] [expr {$y-0.3}] $xout [expr {$y+0.3}]
    via4 [expr {$xota-12.0}] $y
    via4 [expr {$xota-12.0}] [expr {$s*34.0}]
    rect metal5 [expr {$xota-12.8}] $y [expr {$xota-11.2}] [expr {$s*34.0}]

    # from the far end of the riser to the CMFB's sense capacitor
    set yc [expr {$s*9.62}]
    rect metal4 [expr {$xbend-0.3}] [expr {$s*33.76}] [expr {$xota-113.0}] [expr {$s*34.24}]
    rect metal4 [expr {$xbend-0.3}] [expr {$s*34.24}] [expr {$xbend+0.3}] [expr {$yc-$s*0.24}]
    rect metal4 [expr {$xcm+20.5}] [expr {$yc-0.24}] [expr {$xbend+0.3}] [expr {$yc+0.24}]
}

# CMC
# from the CMFB's sense plates along the OTA's axis channel to its cmc track
rect metal4 [expr {$xcm+20.0}] -3.6 [expr {$xota-58.1+0.22}] -2.4
via3s [expr {$xota-58.1}] -3.0

# GAP LINES
# Supplies and vcm run on metal3 across the axis, init on metal2 and init_b
# on metal3, each far enough up and down to cross both summing-node runs.
dict for {net x} $gap {
    set top [expr {[dict get $band $net]+0.6}]
    set bottom [dict get {vdd -25.5 vss -29.5 vcm -15.0} $net]
    rect metal3 [expr {$x-1.0}] $bottom [expr {$x+1.0}] $top
}
rect metal2 [expr {$xinit-0.25}] -41.3 [expr {$xinit+0.25}] 15.0
rect metal3 [expr {$xinitb-0.3}] -43.3 [expr {$xinitb+0.3}] 15.0

# avg_sw rails and control lines out to the gap lines
foreach s {1 -1} {
    set vdd [dict get $gap vdd]
    set vss [dict get $gap vss]
    rect metal2 [expr {$vdd-1.0}] [expr {$s*8.0-0.25}] 0 [expr {$s*8.0+0.25}]
    via2 $vdd [expr {$s*8.0}]
    rect metal2 [expr {$vss-1.0}] [expr {$s*8.8-0.25}] 0 [expr {$s*8.8+0.25}]
    via2 $vss [expr {$s*8.8}]
    rect metal2 [expr {$xinit-0.25}] [expr {$s*6.5-0.16}] 17.84 [expr {$s*6.5+0.16}]
    rect metal2 $xinitb [expr {$s*7.1-0.16}] 18.44 [expr {$s*7.1+0.16}]
    via2 $xinitb [expr {$s*7.1}]
}

# OTA supplies: its vdd risers and the vss riser of its follower drain
foreach y {25.0 -25.0} {
    rect metal4 [expr {$xota-0.98}] [expr {$y-0.22}] [dict get $gap vdd] [expr {$y+0.22}]
    via3 [dict get $gap vdd] $y
}
rect metal4 [expr {$xota-0.18}] -29.22 [dict get $gap vss] -28.78
via3 [dict get $gap vss] -29.0

# vcm along the axis from the riser of avg_sw, narrow between the crossed
# outputs
via3s 52.8 0
rect metal4 42.3 -0.22 53.02 0.22
rect metal4 [dict get $gap vcm] -1.0 42.3 1.0
via3 [dict get $gap vcm] 0

# BANDS TO THE CMFB
# vdd, vss and vcm on metal5 above the OTA, dropping on metal4 to the CMFB's
# lines; init and init_b on metal4 below it.
dict for {net y} $band {
    set x [dict get $gap $net]
    via3 $x $y
    via4 $x $y
    lassign [dict get {vdd {5.9 5.0 19.0} vss {3.4 4.3 15.0} vcm {7.9 7.9 21.0}} $net] drop line ystack
    set xd [expr {$xcm+$drop}]
    rect metal5 [expr {$xd-0.8}] [expr {$y-1.1}] [expr {$x+1.0}] [expr {$y+1.1}]
    via4 $xd $y
    rect metal4 [expr {$xd-0.3}] $ystack [expr {$xd+0.3}] $y
    via2 [expr {$xcm+$line}] $ystack
    via3 [expr {$xcm+$line}] $ystack
    rect metal4 [expr {min($xd, $xcm+$line)-0.3}] [expr {$ystack-0.3}] \
        [expr {max($xd, $xcm+$line)+0.3}] [expr {$ystack+0.3}]
}

foreach {x y drop line ystub} [list $xinit -41.0 -1.0 0.5 -1.0 $xinitb -43.0 -2.2 1.1 1.0] {
    if {$x == $xinit} {via2 $x $y}
    via3 $x $y
    set xd [expr {$xcm+$drop}]
    rect metal4 [expr {$xd-0.3}] [expr {$y-0.3}] $x [expr {$y+0.3}]
    rect metal4 [expr {$xd-0.3}] $y [expr {$xd+0.3}] $ystub
    via3 $xd $ystub
    rect metal3 $xd [expr {$ystub-0.3}] [expr {$xcm+$line}] [expr {$ystub+0.3}]
    via2 [expr {$xcm+$line}] $ystub
}

# PORTS
# in the order of .subckt avg
set index 0
foreach {name layer x y} [list \
    vdd metal3 [dict get $gap vdd] 0 \
    vss metal3 [dict get $gap vss] 0 \
    vcm metal3 [dict get $gap vcm] 10.0 \
    vbcm metal2 [expr {$xcm+8.6}] 0 \
    ibias metal3 [expr {$xota-58.9}] 0 \
    vip metal3 28.0 0 \
    vin metal3 29.2 0 \
    op metal4 20.0 $yout \
    on metal4 20.0 -$yout \
    c4p metal2 40.0 29.5 \
    c4n metal2 40.0 -29.5 \
    rst metal2 12.3 0.5 \
    rst_b metal2 12.9 1.1 \
    smp metal2 13.5 1.7 \
    smp_b metal2 14.1 2.3 \
    fb4 metal2 14.7 2.9 \
    fb4_b metal2 15.3 3.5 \
    c3l metal2 15.9 4.1 \
    c3l_b metal2 16.5 4.7 \
    c3s metal2 17.1 5.3 \
    c3s_b metal2 17.7 5.9 \
    init metal2 $xinit -20.0 \
    init_b metal3 $xinitb -20.0 \
    phi_a metal2 [expr {$xcm+1.7}] 0 \
    phi_a_b metal2 [expr {$xcm+2.3}] 0 \
    phi_b metal2 [expr {$xcm+2.9}] 0 \
    phi_b_b metal2 [expr {$xcm+3.5}] 0] {
    pin $name $layer $x $y [incr index]
}

# OUTPUT
select top cell
writeall force avg
gds write avg.gds
quit -noprompt
