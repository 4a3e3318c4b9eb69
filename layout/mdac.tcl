# The x2 stage: mdac_sw on top, amp1 below it and its CMFB at the bottom, all
# on one axis with the positive half on the left (x < 0). Lengths in um, in
# the OTA's frame.
#
# The summing nodes leave the switch cell on metal5 straight down to the OTA
# inputs. Both cross the switch cell's bus, which runs the full width, so
# every line of it couples equally to sp and sn. The outputs reach the CMFB
# through metal3 between the OTA's and the CMFB's bottom plates.

source [file join [file dirname [info script]] common.tcl]

set ysw 55.0                          ;# mdac_sw origin
set ycm -136.3                        ;# cmfb origin
set xsum 5.5                          ;# summing-node risers
set xplate 7.045                      ;# mdac_sw's inner plate columns
set xpair 6.48                        ;# the OTA's input-pair risers
set xvss 12.6                         ;# on the OTA's vss links
set xvdd 25.0                         ;# on the OTA's vdd links
set xout 34.0                         ;# the OTA's output risers
set xcm 37.0                          ;# vcm down the sides
set xinit 39.5                        ;# init right, init_b left
set ycc -113.2                        ;# inside the foot of the OTA's Cc bottom plates

# child pin centres in the child's own frame
proc pins {cell names} {
    global pin
    load $cell
    select top cell
    foreach name $names {
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        set pin($cell,$name) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
    }
}
pins mdac_sw {vdd vss vcm vrefp vrefn vip vin sp op rst rst_b smp smp_b fbc1 fbc1_b fbc2 fbc2_b
             c1a_up c1a_up_b c1a_dn c1a_dn_b c1b_up c1b_up_b c1b_dn c1b_dn_b
             c2a_up c2a_up_b c2a_dn c2a_dn_b c2b_up c2b_up_b c2b_dn c2b_dn_b init init_b}
pins ota {vdd vss inp inn outp outn cmc ibias}
pins cmfb {vdd vss outp outn cmc vcm vbcm phi_a phi_a_b phi_b phi_b_b init init_b}
proc px {cell name} { global pin; return [lindex $pin($cell,$name) 0] }
proc py {cell name} {
    global pin ysw ycm
    set y [lindex $pin($cell,$name) 1]
    return [expr {$cell eq "mdac_sw" ? $y + $ysw : $cell eq "cmfb" ? $y + $ycm : $y}]
}

file delete -force mdac.mag
load mdac

# CHILDREN
foreach {cell name y} [list mdac_sw xsw $ysw ota xamp 0 cmfb xcm $ycm] {
    box 0 0 0 0
    getcell $cell child 0 0 parent 0um ${y}um
    identify $name
}

proc via4 {x y} {
    rect metal4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    rect metal5 [expr {$x-0.71}] [expr {$y-0.71}] [expr {$x+0.71}] [expr {$y+0.71}]
    rect via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
}
# wires with square ends
proc hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}]
}
proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}]
}

# SUMMING NODES
# Each leaves the switch cell at the joint of its inner plate column and runs
# down between the OTA's centre risers and its x1 and x2 risers. sn drops onto
# the right input-pair riser at the inp track. sp passes the left one and
# reaches the inn riser under the OTA's centre bias risers.
set ysum [py mdac_sw sp]
set yinp [py ota inp]
set ysp [expr {[py ota inn] - 3.1}]
foreach s {-1 1} ybottom [list $ysp $yinp] {
    set x [expr {$s * $xsum}]
    via4 [expr {$s * $xplate}] $ysum
    hwire metal5 [expr {$s * $xplate}] $x $ysum 1.6
    vwire metal5 $x $ybottom $ysum 1.6
}
hwire metal5 $xsum $xpair $yinp 1.6
via4 $xpair $yinp
via4 -$xsum $ysp
via3 -$xsum $ysp
hwire metal3 -$xsum 0 $ysp 0.6
via3 0 $ysp
vwire metal4 0 $ysp [py ota inn] 0.44

# OUTPUTS
# From the switch cell's output rails (op's foot, the same height on the
# right) down and in to the top of the OTA's output risers.
set yrail [py mdac_sw op]
set yjog -2.0
foreach s {-1 1} out {outp outn} {
    set xr [expr {$s * abs([px mdac_sw op])}]
    set xo [expr {$s * $xout}]
    via3 $xr $yrail
    vwire metal4 $xr $yjog $yrail 0.6
    hwire metal4 $xr $xo $yjog 0.6
    vwire metal4 $xo [py ota $out] $yjog 0.6
}

# bottom plate to bottom plate, OTA to CMFB
foreach s {-1 1} {
    rect metal3 [expr {$s * 5.6}] [expr {$ycm + 20.9}] [expr {$s * 9.4}] $ycc
}

# CMC
set ycmc [expr {[py cmfb cmc] + 5.95}]
via3 0 [py ota cmc]
via4 0 [py ota cmc]
vwire metal5 0 $ycmc [py ota cmc] 1.6
via4 0 $ycmc

# SUPPLIES
# metal5 straps from the switch cell's bus lines through the OTA's links to
# the CMFB's rails, whose vdd is lengthened past the cell's edge
proc stack {x y} { via2 $x $y; via3 $x $y; via4 $x $y }
foreach s {-1 1} {
    set x [expr {$s * $xvss}]
    stack $x [py mdac_sw vss]
    vwire metal5 $x [py cmfb vss] [py mdac_sw vss] 3.0
    via4 $x -62.0
    via4 $x -76.0
    stack $x [py cmfb vss]

    set x [expr {$s * $xvdd}]
    stack $x [py mdac_sw vdd]
    vwire metal5 $x [py cmfb vdd] [py mdac_sw vdd] 3.0
    via4 $x -20.0
    hwire metal2 [expr {$s * 23.9}] [expr {$s * 25.6}] [py cmfb vdd] 0.5
    stack $x [py cmfb vdd]
}

# VCM
# down both sides from the foot of the bus to the CMFB's track, lengthened
foreach s {-1 1} {
    set x [expr {$s * $xcm}]
    via2 $x [py mdac_sw vcm]
    vwire metal3 $x [py cmfb vcm] [py mdac_sw vcm] 2.0
    hwire metal2 [expr {$s * 22.9}] [expr {$s * ($xcm + 0.3)}] [py cmfb vcm] 0.32
    via2 $x [py cmfb vcm]
}

# INIT
# down the sides and in under the CMFB
set yunder [expr {$ycm - 1.0}]
foreach s {1 -1} net {init init_b} {
    set x [expr {$s * $xinit}]
    via2 $x [py mdac_sw $net]
    vwire metal3 $x $yunder [py mdac_sw $net] 0.6
    hwire metal3 $x [px cmfb $net] $yunder 0.6
    vwire metal3 [px cmfb $net] $yunder [py cmfb $net] 0.6
    via2 [px cmfb $net] [py cmfb $net]
}

# PORTS
proc port_pin {name layer x y index} {
    rect $layer [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $name c $layer
    port make $index
}
set at(vdd) [list metal5 -$xvdd -40.0]
set at(vss) [list metal5 -$xvss -40.0]
set at(vcm) [list metal3 -$xcm -60.0]
set at(vbcm) [list metal2 [px cmfb vbcm] [py cmfb vbcm]]
set at(ibias) [list metal3 [px ota ibias] [py ota ibias]]
set at(op) [list metal4 [px mdac_sw op] 0.0]
set at(on) [list metal4 [expr {abs([px mdac_sw op])}] 0.0]
set at(init) [list metal3 $xinit -60.0]
set at(init_b) [list metal3 -$xinit -60.0]
foreach name {vrefp vrefn vip vin rst rst_b smp smp_b fbc1 fbc1_b fbc2 fbc2_b
              c1a_up c1a_up_b c1a_dn c1a_dn_b c1b_up c1b_up_b c1b_dn c1b_dn_b
              c2a_up c2a_up_b c2a_dn c2a_dn_b c2b_up c2b_up_b c2b_dn c2b_dn_b} {
    set at($name) [list metal3 [px mdac_sw $name] [py mdac_sw $name]]
}
foreach name {phi_a phi_a_b phi_b phi_b_b} {
    set at($name) [list metal2 [px cmfb $name] [py cmfb $name]]
}
set index 0
foreach name {vdd vss vcm vrefp vrefn vbcm ibias vip vin op on rst rst_b smp smp_b fbc1 fbc1_b fbc2 fbc2_b
              c1a_up c1a_up_b c1a_dn c1a_dn_b c1b_up c1b_up_b c1b_dn c1b_dn_b
              c2a_up c2a_up_b c2a_dn c2a_dn_b c2b_up c2b_up_b c2b_dn c2b_dn_b init init_b
              phi_a phi_a_b phi_b phi_b_b} {
    port_pin $name {*}$at($name) [incr index]
}

# OUTPUT
select top cell
save mdac
gds write mdac.gds
quit -noprompt
