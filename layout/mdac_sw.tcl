# Positive half on the left (x < 0), negative half its mirror image on the right.
# Lengths in um; u is the distance from the center line, v the height.

# DEVICES
# Every cell is made before the top cell is loaded, because making one moves
# the box into the new cell.
array set end {p 0.83 n 0.785}  ;# ring beyond the gate contact end
array set cellof {}
proc device_cell {type w l {strips 100}} {
    global cellof
    if {![info exists cellof($type,$w,$strips)]} {
        set cellof($type,$w,$strips) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8_lvt \
            w $w l $l topc 0 botc 1 viasrc $strips viadrn $strips]
    }
    return $cellof($type,$w,$strips)
}
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03]
foreach w {8 4} { device_cell pfet $w 0.35 }
foreach w {4 2} { device_cell nfet $w 0.15 }
device_cell pfet 30 0.35 0
device_cell nfet 10 0.15 0

# a previous mdac_sw.mag would be loaded and drawn over
file delete -force mdac_sw.mag
load mdac_sw
select top cell
box values 0 0 0 0
snap internal

# DRAWING HELPERS
set side -1
proc grid {um} { return [expr {int(round($um * 200))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}
proc side_rect {layer u1 v1 u2 v2} {
    global side
    rect $layer [expr {$side * $u1}] $v1 [expr {$side * $u2}] $v2
}
proc hwire {layer u1 u2 v w} { side_rect $layer $u1 [expr {$v - $w/2.}] $u2 [expr {$v + $w/2.}] }
proc vwire {layer u v1 v2 w} { side_rect $layer [expr {$u - $w/2.}] $v1 [expr {$u + $w/2.}] $v2 }
proc pad {layer u v size} { vwire $layer $u [expr {$v - $size/2.}] [expr {$v + $size/2.}] $size }

# cut size, lower metal and upper metal pads
array set cut {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
array set below {mcon li via1 m1 via2 m2 via3 m3}
array set above {mcon m1 via1 m2 via2 m3 via3 m4}
proc via {type u v} {
    global cut below above
    set s [expr {$cut($type) + 0.12}]
    if {$type ne "mcon"} { pad $below($type) $u $v $s }
    pad $above($type) $u $v $s
    pad $type $u $v $cut($type)
}

# Magic's via4 covers the cut and its metal4 enclosure. Metal5 is at least 1.6 wide.
proc via4 {u v} {
    pad m5 $u $v 1.6
    pad via4 $u $v 1.18
}

proc place {cell x y orient} {
    box position 0 0
    set inst [getcell $cell $orient]
    select cell $inst
    set b [box values]
    move to [expr {[grid $x] - ([lindex $b 2] - [lindex $b 0]) / 2}] \
        [expr {[grid $y] - ([lindex $b 3] - [lindex $b 1]) / 2}]
    select clear
}

# CAPACITOR ARRAY
# 6 x 4 units, the 4 x 2 core in the middle and a ring of dummies around it.
# Flipped columns face their top plates to the core neighbour.
set pitchx 14.09
set pitchy 14.93
set edge [expr {2.5 * $pitchx + 6.445}]
proc colx {c} { global pitchx; return [expr {($c - 2.5) * $pitchx}] }
proc rowy {r} { global pitchy; return [expr {(1.5 - $r) * $pitchy}] }
set flipped {1 1 0 1 0 0}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        place $cap [colx $c] [rowy $r] [expr {[lindex $flipped $c] ? "h" : "0"}]
    }
}

# dummies: top plate to its own bottom plate contact, rows joined in metal3
proc short_dummy {c r} {
    global flipped
    set s [expr {[lindex $flipped $c] ? -1 : 1}]
    set x [colx $c]
    set y [rowy $r]
    rect m4 [expr {$x + $s * 4.5}] [expr {$y - 5.32}] [expr {$x + $s * 6.0}] [expr {$y + 5.32}]
}
for {set c 0} {$c < 6} {incr c} { short_dummy $c 0; short_dummy $c 3 }
foreach c {0 5} { short_dummy $c 1; short_dummy $c 2 }
foreach r {0 3} { rect m3 -$edge [expr {[rowy $r] - 5.715}] $edge [expr {[rowy $r] + 5.715}] }
# side columns: metal4 across the plate wires, metal3 under the summing node
foreach c {0 5} {
    set x [colx $c]
    rect m4 [expr {$x - 1}] [expr {[rowy 1] + 5}] [expr {$x + 1}] [expr {[rowy 0] - 5}]
    rect m3 [expr {$x - 1}] [expr {[rowy 2] + 5}] [expr {$x + 1}] [expr {[rowy 1] - 5}]
    rect m4 [expr {$x - 1}] [expr {[rowy 3] + 5}] [expr {$x + 1}] [expr {[rowy 2] - 5}]
}

# SWITCH BANKS
# One stack of devices beside each half of the array, each with its own guard
# ring. Sources and drains leave on metal2 towards the array, gates and ring
# taps away from it, to vertical metal3 rails.
set bank [expr {$edge + 8.8}]     ;# inner ring end of the stack
set rail(l2a) [expr {$edge + 1.6}]
set rail(l1b) $rail(l2a)
set rail(l1a) [expr {$edge + 2.4}]
set rail(l2b) $rail(l1a)
set rail(sp) [expr {$edge + 8.0}]
set k 0
foreach net {in out vrefp xout vrefn vcm} { set rail($net) [expr {$edge + 3.2 + 0.8 * $k}]; incr k }
set k 0
foreach net {smp_b smp fbc1_b fbc1 fbc2_b fbc2 pref1a pref1b pref2a pref2b \
             nref1a nref1b nref2a nref2b rst init_b init vss} {
    set rail($net) [expr {$bank + 12.5 + 0.8 * $k}]
    incr k
}
# beyond the 30 um reset pfet, whose gate and ring tap would cross its own strips
set rail(rst_b) [expr {$bank + 32.5}]
set rail(vdd) [expr {$bank + 33.3}]

# type W drain source gate [strips up], top to bottom; node groups alternate
# their pfet and nfet ends so that like wells meet
set stack {}
proc group {node cap half order} {
    global stack
    set p [list [list p 8 $node in smp_b] [list p 8 $node out fbc${cap}_b] \
        [list p 4 $node vrefp pref$cap$half]]
    set m [list [list n 2 $node vrefn nref$cap$half] [list n 4 $node out fbc$cap] \
        [list n 4 $node in smp]]
    if {$order eq "pn"} { lappend stack {*}$p {*}$m } else { lappend stack {*}[lreverse $m] {*}[lreverse $p] }
}
group l2a 2 a pn
group l1a 1 a np
# The reset pair faces each other with its summing-node strips, and the
# output strips face the init switches' vcm strips. Below it, mirrored about
# the summing-node wire, an always-off copy goes from the other half's output
# (xout) to this summing node. Its drain-source coupling cancels the open
# reset's across C2, so it has to keep the same strips and wiring.
lappend stack {p 8 sp vcm init_b full 1} {p 30 sp out rst_b sparse -1} {n 10 sp out rst sparse 1}
set mirror [llength $stack]
lappend stack {n 10 sp xout vss sparse -1} {p 30 sp xout vdd sparse 1} {n 4 sp vcm init}
group l2b 2 b np
group l1b 1 b pn
# The first l2b switch turns its plate strip up to the init nfet's summing-node
# strip, as the last l1a switch does at the top. With its input strip there,
# sp coupled to this half's input alone.
lset stack [expr {$mirror + 3}] {n 4 l2b in smp full 1}

# pitch: like rings 0.35 apart with wells merged, 2.9 between an nfet and a
# pfet, and 4.0 across the mirror line to keep the output collectors clear of
# the summing-node wire
set v 0
set last ""
set heights {}
foreach d $stack {
    set t [lindex $d 0]
    if {[llength $heights] == $mirror} {
        set v [expr {$v - 4.0}]
    } elseif {$last ne ""} {
        set v [expr {$v - ($t ne $last ? 2.9 : ($t eq "p" ? 2.3 : 2.2))}]
    }
    lappend heights $v
    set last $t
}
set shift [expr {-([lindex $heights $mirror-1] + [lindex $heights $mirror]) / 2.}]

array set reach {}
proc tap {net v} {
    global reach
    lappend reach($net) $v
}

# source and drain strips, jogged apart at the inner end
proc full_strips {inner v s source drain up} {
    global rail
    foreach sign [list [expr {-$up}] $up] net [list $source $drain] {
        set vs [expr {$v + $sign * 0.45}]
        side_rect m1 [expr {$inner - 0.49}] [expr {$v + $sign * ($s - 0.115)}] \
            [expr {$inner + 0.2}] [expr {$v + $sign * 0.64}]
        via via1 [expr {$inner - 0.3}] $vs
        hwire m2 $rail($net) [expr {$inner - 0.3}] $vs 0.3
        via via2 $rail($net) $vs
        tap $net $vs
    }
}

# The reset switches join the amplifier's output to its input, and metal1 over
# their full source and drain strips adds about 5 fF across C2. Their strips
# stay in li, with a contact every 2 um, staggered, to metal2 collectors on the
# ring sides. A gate strap in metal2 between them keeps the collectors apart.
proc sparse_strips {t inner outer v s source drain up} {
    global rail
    set collector [expr {$t eq "p" ? 1.2 : 0.9}]
    foreach sign [list [expr {-$up}] $up] net [list $source $drain] start {0.5 1.5} {
        set vs [expr {$v + $sign * $s}]
        set vv [expr {$v + $sign * ($s + 0.3)}]
        set vc [expr {$v + $sign * $collector}]
        for {set u [expr {$inner + $start}]} {$u < $outer - 0.3} {set u [expr {$u + 2.0}]} {
            via mcon $u $vs
            vwire m1 $u $vs $vv 0.29
            via via1 $u $vv
            vwire m2 $u $vv $vc 0.38
            set last $u
        }
        hwire m2 $rail($net) [expr {$last + 0.15}] $vc 0.3
        via via2 $rail($net) $vc
        tap $net $vc
    }
    hwire m2 [expr {$rail(sp) + 0.5}] [expr {$outer + 0.9}] $v 0.3
}

# up: 1 puts the drain strip above the source strip
proc switch_device {t w v drain source gate {style full} {up -1}} {
    global side bank end rail
    set strips [expr {$style eq "full" ? 100 : 0}]
    if {$t eq "p"} {
        set cell [device_cell pfet $w 0.35 $strips]; set ring 0.89; set body vdd; set s 0.32
    } else {
        set cell [device_cell nfet $w 0.15 $strips]; set ring 0.79; set body vss; set s 0.22
    }
    # the uncontacted gate end faces the array, 0.475 from the ring
    set inner [expr {$bank + 0.475}]
    set outer [expr {$inner + $w}]
    set uc [expr {$bank + ($w + 0.475 + $end($t)) / 2.}]
    place $cell [expr {$side * $uc}] $v [expr {$side < 0 ? 90 : 270}]

    if {$style eq "sparse"} {
        sparse_strips $t $inner $outer $v $s $source $drain $up
    } else {
        full_strips $inner $v $s $source $drain $up
    }

    # gate contact at the outer end
    set g [expr {$outer + 0.9}]
    hwire m1 [expr {$outer + 0.2}] $g $v 0.31
    via via1 $g $v
    hwire m2 $g $rail($gate) $v 0.3
    via via2 $rail($gate) $v
    tap $gate $v

    # ring tap on its far side
    set vt [expr {$v + $ring}]
    set ut [expr {$outer + 0.45}]
    pad li $ut $vt 0.17
    via mcon $ut $vt
    via via1 $ut $vt
    hwire m2 $ut $rail($body) $vt 0.3
    via via2 $rail($body) $vt
    tap $body $vt
}

# CHANNEL WIRES AND SUMMING NODE
# Row 1 plates leave upwards, row 2 plates downwards, on metal3 between the
# rows. Each capacitor has one half on the short track and one on the long.
proc plate_wire {c r track column} {
    global side edge rail
    set dir [expr {$r == 1 ? 1 : -1}]
    set plate [expr {[rowy $r] + $dir * 5.715}]
    set v [expr {$plate + $dir * $track}]
    set u [expr {abs([colx $c]) - 4.0}]
    vwire m3 $u $plate [expr {$v + $dir * 0.2}] 0.4
    hwire m3 [expr {$u - 0.2}] [expr {$rail($column) + 0.2}] $v 0.4
    tap $column $v
}

proc summing_node {} {
    global side rail edge
    foreach c {1 2} {
        set x [expr {abs([colx $c])}]
        foreach r {1 2} { hwire m4 [expr {$x - 1}] [expr {$x + 1}] [rowy $r] 2 }
        vwire m4 $x [rowy 2] [rowy 1] 2
    }
    hwire m4 [expr {abs([colx 1])}] [expr {abs([colx 2])}] [rowy 1] 2
    hwire m4 [expr {abs([colx 1])}] [expr {abs([colx 2])}] [rowy 2] 2

    # The input rail runs between the array and the sp column, and a metal4
    # crossing coupled it to sp alone. The summing node crosses the rails on
    # metal5 instead, over a metal4 screen tied to vcm. The screen reaches 8 um
    # past the metal5 on both sides, as far as the fringe to metal3 spreads.
    set rise [expr {$edge + 0.3}]
    set drop [expr {$rail(sp) + 0.6}]
    hwire m4 [expr {abs([colx 2])}] $rise 0 0.6
    via4 $rise 0
    hwire m5 $rise $drop 0 1.6
    hwire m4 $rail(sp) $drop 0 0.6
    via4 $drop 0
    via via3 $rail(sp) 0
    tap sp 0
    # wide metal4 keeps 0.4 from the summing node's pads
    side_rect m4 [expr {$rise + 0.99}] -8.8 [expr {$rail(vcm) + 0.18}] 8.8
    via via3 [expr {$rail(vcm) - 0.04}] 0
}

# BUS
# Shared controls, references and supplies run under the whole cell on metal2.
# The outputs cross here to the other half's off copy of the reset pair, each
# between two reference lines to keep them from loading each other.
set bus {vss vdd smp_b smp fbc1_b fbc1 fbc2_b fbc2 rst_b rst init_b init vrefp op vrefn on vcm}
set bustop [expr {[lindex $heights end] + $shift - 3.05}]
proc busv {net} { global bus bustop; return [expr {$bustop - 0.8 * [lsearch $bus $net]}] }

# port name of each rail on the two sides
set names(-1) {in vip out op xout on pref1a c1a_up_b pref1b c1b_up_b pref2a c2a_up_b pref2b c2b_up_b
               nref1a c1a_dn nref1b c1b_dn nref2a c2a_dn nref2b c2b_dn sp sp}
set names(1)  {in vin out on xout op pref1a c1a_dn_b pref1b c1b_dn_b pref2a c2a_dn_b pref2b c2b_dn_b
               nref1a c1a_up nref1b c1b_up nref2a c2a_up nref2b c2b_up sp sn}

foreach side {-1 1} {
    array unset reach
    set i 0
    foreach d $stack {
        switch_device {*}[lrange $d 0 1] [expr {[lindex $heights $i] + $shift}] {*}[lrange $d 2 end]
        incr i
    }
    plate_wire 2 1 2.14 l2a
    plate_wire 1 1 1.34 l1a
    plate_wire 1 2 1.34 l2b
    plate_wire 2 2 2.14 l1b
    summing_node
    # carry the crossing output over the summing-node wire as the local one is
    tap xout 0.6

    # rails, down to the bus where shared
    array set portof $names($side)
    foreach net [array names reach] {
        set vs $reach($net)
        set name [expr {[info exists portof($net)] ? $portof($net) : $net}]
        if {[lsearch $bus $name] >= 0} { lappend vs [busv $name]; via via2 $rail($net) [busv $name] }
        set lo [tcl::mathfunc::min {*}$vs]
        set hi [expr {max([tcl::mathfunc::max {*}$vs], $lo + 0.8)}]
        vwire m3 $rail($net) [expr {$lo - 0.2}] [expr {$hi + 0.2}] 0.4
        set low($side,$net) $lo
    }
}

set span [expr {$rail(vdd) + 0.5}]
foreach net $bus {
    set limit [expr {$net in {op on} ? $rail(xout) + 0.2 : $span}]
    rect m2 -$limit [expr {[busv $net] - 0.2}] $limit [expr {[busv $net] + 0.2}]
}
# dummy ring to vss
set side 1
foreach x {-20 0 20} {
    rect m3 [expr {$x - 1}] [expr {[busv vss] - 0.3}] [expr {$x + 1}] [expr {[rowy 3] - 5}]
    foreach d {-0.6 0 0.6} { via via2 [expr {$x + $d}] [busv vss] }
}

# PORTS
set order {vdd vss vcm vrefp vrefn vip vin sp sn op on rst rst_b smp smp_b fbc1 fbc1_b fbc2 fbc2_b
           c1a_up c1a_up_b c1a_dn c1a_dn_b c1b_up c1b_up_b c1b_dn c1b_dn_b
           c2a_up c2a_up_b c2a_dn c2a_dn_b c2b_up c2b_up_b c2b_dn c2b_dn_b init init_b}
proc port_label {name layer u v} {
    global side order
    box values [grid [expr {$side * $u - 0.1}]] [grid [expr {$v - 0.1}]] \
        [grid [expr {$side * $u + 0.1}]] [grid [expr {$v + 0.1}]]
    label $name c $layer
    port make [expr {[lsearch $order $name] + 1}]
}
foreach side {-1 1} {
    foreach {net name} $names($side) {
        if {$net eq "sp"} {
            port_label $name m4 [expr {$edge + 0.5}] 0
        } elseif {$net ne "xout"} {
            port_label $name m3 $rail($net) $low($side,$net)
        }
    }
}
set side -1
foreach net $bus {
    if {$net ni {op on}} { port_label $net m3 $rail($net) [busv $net] }
}

select top cell
cellname delete (UNNAMED)
writeall force
gds write mdac_sw
quit -noprompt
