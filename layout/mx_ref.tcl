source [file join [file dirname [info script]] lib.tcl]

# rows and channels, as y of the shared vss rail and offsets from it
set yrail 15.6
set ytopdiff [expr {$yrail + 25.8}]
set yvdd [expr {$yrail + 26.8}]

# channel a, between the pmos row and the middle row
# Nets that only the middle row uses lie lowest and nets that only the pmos row uses highest.
# Strips of the shared nets between them are placed so that none coming down meets one
# coming up.
foreach {net dy} {NR 9.5 NK 10.1 TR 10.7 BT 11.3 NCX 11.9 NB_COL 12.5 NB_CASC 13.1
    NB_TAIL 13.7 NB_CDS 14.3 NBB 14.9 NBN 15.5 PB 16.1 VREP 16.7 VGMAX 17.3} {
    set track(a,$net) [expr {$yrail + $dy}]
}

# channel b, under the lower row
foreach {net dy} {SU -8.0 NBN -8.6 PB -9.2 VGMAX -9.8 VPOS -10.4 NA -11.0 BT -11.6
    TR -12.2 VREP -12.8 VCL -13.4 VFB -15.2} {
    set track(b,$net) [expr {$yrail + $dy}]
}

# spines from channel a to channel b, between the resistors and the beta multiplier
array set spine {PB 33.2 NBN 33.8 VREP 34.4 BT 35.0 VGMAX 35.6}
set xtr 0.6
set xvdd 1.3

# devices

# single finger with its diffusion centred at x y and its gate contact on side t or b
# the generator centres the cell, not the diffusion, when one gate contact is left out
proc finger {name kind x y w l side} {
    set pmos [string match p* $kind]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    if {$side eq "t"} {
        dev $name $kind $x [expr {$y + $shift}] "" w $w l $l nf 1 guard 0 topc 1 botc 0
    } else {
        dev $name $kind $x [expr {$y - $shift}] "" w $w l $l nf 1 guard 0 topc 0 botc 1
    }
    set pad [expr {$pmos ? 0.32 : 0.275}]
    set bottom [expr {$y - $w / 2.0}]
    set top [expr {$y + $w / 2.0}]
    set ::finger($name) [dict create x $x l $l side $side bottom $bottom top $top \
        bar [expr {$side eq "t" ? $top + $pad : $bottom - $pad}] \
        half [expr {$l / 2.0 - 0.02}] edge [expr {$l / 2.0 + 0.145}]]
}

proc geometry {name key} { dict get $::finger($name) $key }

# x of the left (l) or right (r) source/drain strip
proc strip_x {name s} {
    expr {$s eq "l" ? [geometry $name x] - [geometry $name edge] : [geometry $name x] + [geometry $name edge]}
}

# ends of a strip on the gate side and on the channel side
proc gate_end {name} { expr {[geometry $name side] eq "t" ? [geometry $name top] : [geometry $name bottom]} }
proc channel_end {name} { expr {[geometry $name side] eq "t" ? [geometry $name bottom] : [geometry $name top]} }

# strip out to its net's track in a channel
proc to_track {name s channel net} {
    set x [strip_x $name $s]
    set y $::track($channel,$net)
    vline metal1 $x [channel_end $name] $y 0.23
    via via1 $x $y
    reach $channel $net $x
}

# strip over the gate bar to a rail, on metal2
proc to_rail {name s yrail} {
    set x [strip_x $name $s]
    set y [expr {[geometry $name side] eq "t" ? [geometry $name top] - 0.2 : [geometry $name bottom] + 0.2}]
    via via1 $x $y
    vline metal2 $x $y $yrail 0.3
    via via1 $x $yrail
}

# gate bar joined to one strip (a diode)
proc diode {name s} {
    set x [strip_x $name $s]
    set bar [geometry $name bar]
    vline metal1 $x [gate_end $name] $bar 0.23
    rect metal1 [expr {min($x - 0.115, [geometry $name x])}] [expr {$bar - 0.115}] \
        [expr {max($x + 0.115, [geometry $name x])}] [expr {$bar + 0.115}]
}

# one gate bar across a run of fingers
proc gate_bar {first last} {
    set bar [geometry $first bar]
    rect metal1 [expr {[geometry $first x] - [geometry $first half]}] [expr {$bar - 0.115}] \
        [expr {[geometry $last x] + [geometry $last half]}] [expr {$bar + 0.115}]
}

# gate bar out to x, then up or down to a track
proc gate_to_track {name x channel net} {
    set bar [geometry $name bar]
    set y $::track($channel,$net)
    rect metal1 [expr {min($x, [geometry $name x]) - 0.115}] [expr {$bar - 0.115}] \
        [expr {max($x, [geometry $name x]) + 0.115}] [expr {$bar + 0.115}]
    vline metal1 $x $bar $y 0.23
    via via1 $x $y
    reach $channel $net $x
}

# dummy: both strips and the gate on metal1 to a rail
proc dummy {name yrail} {
    set bar [geometry $name bar]
    foreach s {l r} {
        vline metal1 [strip_x $name $s] [gate_end $name] $bar 0.23
    }
    rect metal1 [expr {[strip_x $name l] - 0.115}] [expr {$bar - 0.115}] \
        [expr {[strip_x $name r] + 0.115}] [expr {$bar + 0.115}]
    vline metal1 [geometry $name x] $bar $yrail 0.23
}

# track extents, collected as connections are made and drawn at the end
proc reach {channel net x} {
    lappend ::reached($channel,$net) $x
}

proc draw_tracks {} {
    foreach key [array names ::reached] {
        set xs [lsort -real $::reached($key)]
        hline metal2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $::track($key) 0.3
    }
}

# label on an inner net that a bench probes
proc probe {net x y} {
    boxum $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    label $net c metal2
}

# a spine joins a net's tracks in both channels
proc spine {net x} {
    vline metal1 $x $::track(b,$net) $::track(a,$net) 0.23
    foreach channel {a b} {
        via via1 $x $::track($channel,$net)
        reach $channel $net $x
    }
}

drc off
snap internal
load mx_ref -force
box 0 0 0 0

# pmos mirror row: every unit 8/4, common centroid about MPR's middle finger
# R MPR, B MPB, D MPD, K MPK, C MPC, T MPT, 1 MP1, 2 MP2, G MPG, d dummy
set order {d R R B D K C T 1 2 R 2 1 T C K D B R R G d}
array set pnet {R VREP B NBB D NB_CDS K NB_CASC C NB_COL T NB_TAIL 1 NBN 2 PB G VGMAX}
set ypmos [expr {$ytopdiff - 4.0}]
for {set i 0} {$i < 22} {incr i} {
    set x [expr {9.0 + 5.0 * $i}]
    set what [lindex $order $i]
    if {$what eq "G"} {
        finger pmos$i pfet_01v8 $x [expr {$ytopdiff - 0.21}] 0.42 4 t
    } else {
        finger pmos$i pfet_01v8 $x $ypmos 8 4 t
    }
    if {$what eq "d"} {
        dummy pmos$i $yvdd
        continue
    }
    to_rail pmos$i l $yvdd
    to_track pmos$i r a $pnet($what)
    if {$what eq "2"} { diode pmos$i r }
}
gate_bar pmos1 pmos20
tap n 0.2 116.5 $yvdd
rect nwell 0.0 [expr {$ypmos - 4.5}] 116.9 [expr {$yvdd + 0.45}]

# middle row: gates toward the rail, drains up into channel a
set ymid [expr {$yrail + 0.95}]

# beta multiplier, MN1 between two pairs of MN2 fingers
set order {d B B A B B d}
for {set j 0} {$j < 7} {incr j} {
    set x [expr {40.1 + 5.0 * $j}]
    finger beta$j nfet_01v8 $x [expr {$ymid + 4.0}] 8 4 b
    switch [lindex $order $j] {
        d { dummy beta$j $yrail }
        A {
            to_rail beta$j l $yrail
            to_track beta$j r a NBN
            diode beta$j r
        }
        B {
            to_track beta$j l a NR
            to_track beta$j r a PB
        }
    }
}
gate_bar beta1 beta5

# bias diodes and the buffer tail, MNB amid the nine MBT units
set order {d T D M M M M B M M M M M C d}
for {set k 0} {$k < 15} {incr k} {
    # the last dummy stands off for MNC's gate line
    set x [expr {74.4 + 2.9 * $k + ($k == 14 ? 0.5 : 0)}]
    finger bias$k nfet_01v8 $x [expr {$ymid + 2.0}] 4 2 b
    switch [lindex $order $k] {
        d { dummy bias$k $yrail }
        T {
            to_rail bias$k l $yrail
            to_track bias$k r a NB_TAIL
            diode bias$k r
        }
        D {
            to_rail bias$k r $yrail
            to_track bias$k l a NB_CDS
            diode bias$k l
        }
        M {
            to_rail bias$k l $yrail
            to_track bias$k r a BT
        }
        B {
            to_rail bias$k r $yrail
            to_track bias$k l a NBB
            diode bias$k l
        }
        C {
            to_rail bias$k l $yrail
            to_track bias$k r a NCX
            gate_to_track bias$k 113.8 a NB_COL
        }
    }
}
gate_bar bias3 bias12

# sink cascode replica MNK beside the reference unit's cascode MNCC
for {set m 0} {$m < 4} {incr m} {
    finger cascode$m nfet_01v8 [expr {118.1 + 1.5 * $m}] [expr {$ymid + 1.25}] 2.5 0.5 b
}
dummy cascode0 $yrail
dummy cascode3 $yrail
to_track cascode1 l a NB_CASC
diode cascode1 l
to_track cascode1 r a NK
to_track cascode2 l a NB_COL
to_track cascode2 r a NCX
gate_bar cascode1 cascode2

# shared rail: vss under the middle row, vdd over the lower row's pmos
tap p 36.0 124.0 $yrail
tap n 1.0 32.9 $yrail
rect nwell 0.8 [expr {$yrail - 5.4}] 33.2 [expr {$yrail + 0.45}]

# resistors
# 35 segments of 4.63 um: RK 9, RT 5, RS 5, RT 2, three dummies, RK 9, and a dummy at each end
set xres 17.26
set yres [expr {$yrail + 6.17}]
dev xres res_high_po_0p35 $xres $yres "" l 4.63 nx 35

proc seg_x {i} { expr {$::xres + ($i - 17) * 0.83} }

# head extents: top heads above yres, bottom heads below
proc head {i end} {
    set x [seg_x $i]
    if {$end eq "t"} {
        return [list [expr {$x - 0.125}] [expr {$::yres + 2.26}] [expr {$x + 0.125}] [expr {$::yres + 4.365}]]
    }
    return [list [expr {$x - 0.125}] [expr {$::yres - 4.365}] [expr {$x + 0.125}] [expr {$::yres - 2.26}]]
}

proc jumper {a b end} {
    lassign [head $a $end] x1 y1
    lassign [head $b $end] - - x2 y2
    set y [expr {$end eq "t" ? $y2 - 0.4 : $y1 + 0.4}]
    rect metal1 $x1 [expr {$end eq "t" ? $y : $y1}] $x2 [expr {$end eq "t" ? $y2 : $y}]
}

# a vss end on li to the guard ring
proc to_ring {i end} {
    set x [seg_x $i]
    if {$end eq "t"} {
        rect locali [expr {$x - 0.175}] [expr {$::yres + 4.3}] [expr {$x + 0.175}] [expr {$::yres + 4.95}]
    } else {
        rect locali [expr {$x - 0.175}] [expr {$::yres - 4.95}] [expr {$x + 0.175}] [expr {$::yres - 4.3}]
    }
}

proc res_to_track {i net} {
    set x [seg_x $i]
    set y $::track(a,$net)
    vline metal1 $x [expr {$::yres + 3.0}] $y 0.25
    via via1 $x $y
    reach a $net $x
}

# metal2 link between two bottom heads
proc res_link {a b y} {
    foreach i [list $a $b] { via via1 [seg_x $i] $y }
    hline metal2 [seg_x $a] [seg_x $b] $y 0.3
}

foreach {a b} {8 9 6 7 4 5 2 3 11 12 13 14 16 17 18 19 20 21 25 26 27 28 29 30 31 32} {
    jumper $a $b t
}
foreach {a b} {7 8 5 6 3 4 1 2 10 11 12 13 15 16 17 18 26 27 28 29 30 31 32 33} {
    jumper $a $b b
}
foreach {i end} {0 t 0 b 22 t 22 b 23 t 23 b 24 t 24 b 34 t 34 b 1 t 21 b 19 b} {
    to_ring $i $end
}
res_to_track 15 NR
res_to_track 10 TR
res_to_track 33 NK
res_link 14 20 [expr {$yres - 3.9}]
res_link 9 25 [expr {$yres - 2.9}]

# guard ring to the vss rail, over the spines on metal2
set xcorner [expr {$xres + 14.935 - 0.2}]
set ycorner [expr {$yres - 5.045 + 0.2}]
rect locali [expr {$xcorner - 0.2}] [expr {$ycorner - 0.2}] [expr {$xcorner + 0.2}] [expr {$ycorner + 0.2}]
via mcon $xcorner $ycorner
via via1 $xcorner $ycorner
hline metal2 $xcorner 36.5 $ycorner 0.3
via via1 36.5 $ycorner
vline metal1 36.5 $yrail $ycorner 0.26

# lower row: gates toward the rail, drains down into channel b
set ylow [expr {$yrail - 0.95}]

# VCL buffer load mirror, MBP1 outside MBP2
for {set n 0} {$n < 6} {incr n} {
    finger load$n pfet_01v8 [expr {4.0 + 2.0 * $n}] [expr {$ylow - 2.0}] 4 1 t
}
dummy load0 $yrail
dummy load5 $yrail
foreach n {1 2} {
    to_rail load$n l $yrail
}
foreach n {3 4} {
    to_rail load$n r $yrail
}
to_track load1 r b NA
to_track load4 l b NA
to_track load2 r b VCL
to_track load3 l b VCL
diode load1 r
diode load4 l
gate_bar load1 load4

# start-up: MS1 pulls SU up while NBN sits at zero, MS2 pulls it down once the core runs,
# MS3 pulls PB down
finger ms1 pfet_01v8 25.0 [expr {$ylow - 0.21}] 0.42 15 t
to_rail ms1 l $yrail
to_track ms1 r b SU
gate_to_track ms1 16.0 b NBN
finger ms2 nfet_01v8 37.8 [expr {$ylow - 0.5}] 1 1 t
to_rail ms2 l $yrail
to_track ms2 r b SU
gate_to_track ms2 36.4 b NBN
finger ms3 nfet_01v8 41.0 [expr {$ylow - 0.21}] 0.42 1 t
to_rail ms3 l $yrail
to_track ms3 r b PB
gate_to_track ms3 39.4 b SU
probe SU [strip_x ms1 r] $track(b,SU)

# VGMAX replica, drawn as the channel's M9
set xg 44.5
set yg [expr {$yrail - 2.3}]
dev xmng nfet_01v8_lvt $xg $yg 90 w 1 l 0.5 nf 1 guard 1
rect metal1 [expr {$xg - 0.89}] [expr {$yg - 0.51}] [expr {$xg - 0.3}] [expr {$yg - 0.23}]
vline metal1 $xg [expr {$yg - 0.4}] $track(b,VGMAX) 0.23
via via1 $xg $track(b,VGMAX)
reach b VGMAX $xg
via via1 $xg [expr {$yg + 0.395}]
hline metal2 $xg 46.6 [expr {$yg + 0.395}] 0.3
via via1 46.6 [expr {$yg + 0.395}]
vline metal1 46.6 [expr {$yg + 0.395}] $track(b,VPOS) 0.23
via via1 46.6 $track(b,VPOS)
reach b VPOS 46.6
rect locali [expr {$xg - 0.3}] [expr {$yg + 0.9}] [expr {$xg + 0.3}] [expr {$yrail - 0.1}]

# VCL replica of the CDS input
for {set n 0} {$n < 6} {incr n} {
    finger replica$n nfet_01v8_lvt [expr {48.5 + 1.9 * $n}] [expr {$ylow - 3.0}] 6 1 t
}
dummy replica0 $yrail
dummy replica5 $yrail
for {set n 1} {$n < 5} {incr n} {
    to_track replica$n l b TR
    to_track replica$n r b VREP
    diode replica$n r
}
gate_bar replica1 replica4

# VCL buffer input pair, A B B A A B B A
# A gates on a metal2 bar at the pads, B gates one stub higher, so both run over the row
set order {d A B B A A B B A d}
set ypair [expr {$ylow - 0.65 - 3.0}]
for {set n 0} {$n < 10} {incr n} {
    finger pair$n nfet_01v8_lvt [expr {60.3 + 1.5 * $n}] $ypair 6 0.5 t
}
dummy pair0 $yrail
dummy pair9 $yrail
set ya [geometry pair1 bar]
set yb [expr {$ya + 0.55}]
for {set n 1} {$n < 9} {incr n} {
    set drain [expr {$n < 5 ? "r" : "l"}]
    set source [expr {$n < 5 ? "l" : "r"}]
    to_track pair$n $source b BT
    set x [geometry pair$n x]
    if {[lindex $order $n] eq "A"} {
        to_track pair$n $drain b NA
        via via1 $x $ya
    } else {
        to_track pair$n $drain b VCL
        vline metal1 $x $ya $yb 0.23
        via via1 $x $yb
    }
}
hline metal2 59.3 [geometry pair8 x] $ya 0.3
via via1 59.3 $ya
vline metal1 59.3 $ya $track(b,VREP) 0.23
via via1 59.3 $track(b,VREP)
reach b VREP 59.3
hline metal2 [geometry pair2 x] 74.8 $yb 0.3
via via1 74.8 $yb
vline metal1 74.8 $yb $track(b,VFB) 0.23
via via1 74.8 $track(b,VFB)
reach b VFB 74.8

# RFB, the metal-1 net tie from VCL to VFB
set xtie 76.5
rect metal1 [expr {$xtie - 0.5}] [expr {$track(b,VFB) - 0.13}] [expr {$xtie + 0.5}] [expr {$track(b,VCL) + 0.13}]
rect rmetal1 [expr {$xtie - 0.5}] [expr {$track(b,VFB) + 0.4}] [expr {$xtie + 0.5}] [expr {$track(b,VFB) + 1.4}]
foreach net {VCL VFB} {
    via via1 $xtie $track(b,$net)
    reach b $net $xtie
}
probe VFB 74.8 $track(b,VFB)

# spines
foreach net {PB NBN VREP BT VGMAX} {
    spine $net $spine($net)
}
spine TR $xtr
vline metal1 $xvdd $yrail $yvdd 0.26

# bias caps over the rows, bottom plates joined and tied to the vss rail below them
# Each top plate reaches its net's track through a metal3 island left of the cap, which must
# lie 1.34 um clear of every capm.
proc cap_on {name x1 y1 w xisland yisland} {
    mim $name $x1 $y1 $w $w
    rect metal3 [expr {$xisland - 0.3}] [expr {$yisland - 0.3}] [expr {$xisland + 0.3}] [expr {$yisland + 0.9}]
    via via2 $xisland $yisland
    via via3 $xisland [expr {$yisland + 0.6}]
}

set ycap [expr {$yrail + 0.5}]
set x 2.2
foreach {name w net} {xcl 22 VCL xct 22 NB_TAIL xck 22 NB_CASC xcd 22 NB_CDS xcc 16 NB_COL} {
    set xisland [expr {$x - 1.64}]
    set channel [expr {$net eq "VCL" ? "b" : "a"}]
    set yisland $track($channel,$net)
    cap_on $name $x $ycap $w $xisland $yisland
    if {$net eq "VCL"} {
        rect metal4 [expr {$xisland - 0.3}] [expr {$yisland + 0.3}] [expr {$xisland + 0.3}] [expr {$ycap + 1.6}]
    }
    set ystub [expr {$net eq "VCL" ? $ycap + 1.0 : $yisland + 0.3}]
    rect metal4 [expr {$xisland - 0.3}] $ystub [expr {$x + 0.5}] [expr {$ystub + 0.6}]
    reach $channel $net $xisland
    set xend [expr {$x + $w + 0.71}]
    set x [expr {$x + $w + 3.28}]
}
rect metal3 2.0 [expr {$yrail - 0.4}] $xend [expr {$ycap + 0.1}]
foreach x {40.1 70.1 80.0 105.0} {
    stack $x $yrail
}

# ports on the left edge
foreach {net channel} {NB_TAIL a NB_COL a NB_CASC a NB_CDS a VGMAX a VCL b VPOS b} {
    reach $channel $net 0.2
}
draw_tracks
foreach {net channel} {NB_TAIL a NB_COL a NB_CASC a NB_CDS a VGMAX a VCL b VPOS b} {
    set y $track($channel,$net)
    pin $net metal2 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
}
pin VDD metal1 0 [expr {$yvdd - 0.3}] 0.5 [expr {$yvdd + 0.3}]
pin VSS metal1 123.5 [expr {$yrail - 0.3}] 124.0 [expr {$yrail + 0.3}]

select top cell
save mx_ref
gds write mx_ref.gds
quit -noprompt
