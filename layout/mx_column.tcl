source [file join [file dirname [info script]] lib.tcl]

set width 24.0
set xc 12.0

# bus centres along the bottom edge
array set bus {VSS 0.65 VDD 1.79 VCL 2.63 NB_CDS 3.43 NB_COL 4.23 NB_CASC 5.03
    CLAMP 5.83 CLAMPB 6.63}

# risers on metal3 beside the caps, the output innermost on the left and the column on the right
array set riser {VSS 0.45 T 1.2 D1 1.95 OUT 2.7
    COL 20.72 VCL 21.47 CLAMP 22.22 CLAMPB 22.97 VDD 23.72}

# unit MIM of C_A and C_B, and the array's pitch
set unit_w 3.0
set unit_l 4.2
set pitch_x 5.11
set pitch_y 5.8

proc riser_via {net y} {
    via via2 $::riser($net) $y
}

# metal2 from a point to a riser, with the via at the riser
proc to_riser {net x y} {
    hline metal2 $x $::riser($net) $y
    riser_via $net $y
}

# metal1 from a point down to a bus, with the via at the bus
proc down_to {x y net} {
    line metal1 0.26 $x $y $x $::bus($net)
    via via1 $x $::bus($net)
}

# li ring to metal2
proc ring_tap {x y} {
    via mcon $x $y
    via via1 $x $y
}

# metal1 gate bar across pads j0..j1 on side t or b
proc gate_bar {name j0 j1 side} {
    set y [gate_y $name $side]
    rect metal1 [expr {[gate_x $name $j0] - 0.48}] [expr {$y - 0.115}] \
        [expr {[gate_x $name $j1] + 0.48}] [expr {$y + 0.115}]
}

# via1 on every listed strip at y
proc strip_vias {name strips y} {
    foreach i $strips { via via1 [strip $name $i] $y }
}

# switch gate out to a riser on metal1, stacked up to metal3 there
proc gate_to_riser {name net} {
    set y [gate_y $name t]
    line metal1 0.23 [gate_x $name] $y $::riser($net) $y
    via via1 $::riser($net) $y
    via via2 $::riser($net) $y
}

drc off
snap internal
load mx_column -force
box 0 0 0 0

# bus band

foreach net {VSS VDD} {
    rect metal2 0 [expr {$bus($net) - 0.5}] $width [expr {$bus($net) + 0.5}]
    pin $net metal2 0 [expr {$bus($net) - 0.5}] 0.5 [expr {$bus($net) + 0.5}]
}
foreach net {VCL NB_CDS NB_COL NB_CASC CLAMP CLAMPB} {
    rect metal2 0 [expr {$bus($net) - 0.2}] $width [expr {$bus($net) + 0.2}]
    pin $net metal2 0 [expr {$bus($net) - 0.2}] 0.5 [expr {$bus($net) + 0.2}]
}

# column sink, MS with its gates down to NB_COL

set yms 10.0
fet xms nfet_01v8 $xc $yms 4 2 8 0 1
set yvss [expr {[body xms] - 1.0}]
set ycs [expr {[body xms] + 1.0}]
gate_bar xms 0 7 b
down_to $xc [gate_y xms b] NB_COL
strip_vias xms {0 2 4 6 8} $yvss
strip_vias xms {1 3 5 7} $ycs
to_riser VSS [ring xms l] $yvss
hline metal2 [ring xms l] [strip xms 8] $yvss
ring_tap [ring xms l] $yvss
hline metal2 [strip xms 1] 22.3 $ycs
via mcon [expr {$xc - 6.0}] [ring xms b]
down_to [expr {$xc - 6.0}] [ring xms b] VSS

# tail M5 and cascode MC

set ytail 15.85
fet xm5 nfet_01v8 9.0 $ytail 4 2 5 1 0
set yt5vss [expr {[body xm5] - 1.0}]
set yt5t [expr {[body xm5] + 1.0}]
gate_bar xm5 0 4 t
set ybar [gate_y xm5 t]
line metal1 0.23 [expr {[gate_x xm5 0] - 0.4}] $ybar 1.2 $ybar
down_to 1.2 $ybar NB_CDS
strip_vias xm5 {0 2 4} $yt5vss
strip_vias xm5 {1 3 5} $yt5t
to_riser VSS [strip xm5 4] $yt5vss
ring_tap [ring xm5 l] $yt5vss
to_riser T [strip xm5 5] $yt5t

set ymc 16.35
fet xmc nfet_01v8 19.6 $ymc 5 0.5 4 0 1
set ymccs [expr {[body xmc] - 1.2}]
set ymccol [expr {[body xmc] + 1.2}]
gate_bar xmc 0 3 b
set ybar [gate_y xmc b]
line metal1 0.23 [gate_x xmc 3] $ybar 22.6 $ybar
down_to 22.6 $ybar NB_CASC
strip_vias xmc {0 2 4} $ymccs
strip_vias xmc {1 3} $ymccol
hline metal2 [strip xmc 0] 22.3 $ymccs
vline metal2 22.3 [expr {$ycs - 0.2}] [expr {$ymccs + 0.2}] 0.4
to_riser COL [strip xmc 1] $ymccol

# mc ring to the tail ring
set ylink 14.0
line metal1 0.26 [ring xm5 r] $ylink [ring xmc l] $ylink
via mcon [ring xm5 r] $ylink
via mcon [ring xmc l] $ylink

# loads M3 and M4, dummies at both ends: d M3 M3 M4 M4 d

set yload 25.1
fet xml pfet_01v8_lvt $xc $yload 8 2 6 1 0
set yd1 [expr {[body xml] + 2.5}]
set yout [expr {[body xml]}]
set yvdd [expr {[body xml] - 2.5}]
gate_bar xml 1 4 t
foreach j {0 5} {
    set x [gate_x xml $j]
    line metal1 0.26 $x [gate_y xml t] $x [ring xml t]
    via mcon $x [ring xml t]
}
via via1 $xc [gate_y xml t]
line metal2 0.3 $xc [gate_y xml t] $xc $yd1
strip_vias xml {2} $yd1
strip_vias xml {4} $yout
strip_vias xml {0 1 3 5 6} $yvdd
hline metal2 $xc $riser(D1) $yd1
riser_via D1 $yd1
hline metal2 [strip xml 4] $riser(OUT) $yout
riser_via OUT $yout
hline metal2 [strip xml 0] $riser(VDD) $yvdd
riser_via VDD $yvdd
ring_tap [ring xml r] $yvdd

# C_A and C_B, nine and two units in a common centroid, row 0 at the bottom
#   . A .
#   A B A
#   A A A
#   A B A
#   . A .
# Every bottom plate is 1.2 um from the next, as the MIM rules ask of unrelated plates, and
# reaches metal2 beside its capm, where a via2 may sit.

set x0 [expr {$xc - $unit_w / 2.0 - $pitch_x}]
set y0 31.5
set cells {{- A -} {A B A} {A A A} {A B A} {- A -}}
set yunit_out 1.2
set yunit_vss 3.0
set n 0
foreach rowcells $cells r {0 1 2 3 4} {
    set y1 [expr {$y0 + $r * $pitch_y}]
    set last 0
    foreach what $rowcells c {0 1 2} {
        set x1 [expr {$x0 + $c * $pitch_x}]
        if {$what eq "-"} continue
        mim xc[string tolower $what]$n $x1 $y1 $unit_w $unit_l
        incr n
        set xv [expr {$x1 + $unit_w + 0.35}]
        if {$what eq "A"} {
            via via2 $xv [expr {$y1 + $yunit_out}]
            set last $xv
        } else {
            via via2 $xv [expr {$y1 + $yunit_vss}]
            set lastb $xv
        }
    }

    # bottom plates: out under every row, vss under the rows with a B
    to_riser OUT $last [expr {$y1 + $yunit_out}]
    if {"B" in $rowcells} {
        to_riser VSS $lastb [expr {$y1 + $yunit_vss}]
    }
}

# top plates: a strap down every column between two bars
set ybot [expr {$y0 - 0.94}]
set ytop [expr {$y0 + 4 * $pitch_y + $unit_l + 0.44}]
for {set c 0} {$c < 3} {incr c} {
    set xs [expr {$x0 + $c * $pitch_x + $unit_w / 2.0}]
    rect metal4 [expr {$xs - 0.5}] $ybot [expr {$xs + 0.5}] [expr {$ytop + 0.5}]
}
set xnl [expr {$x0 + $unit_w / 2.0 - 0.5}]
set xnr [expr {$x0 + 2 * $pitch_x + $unit_w / 2.0 + 0.5}]
rect metal4 $xnl $ybot $xnr [expr {$ybot + 0.5}]
rect metal4 $xnl $ytop $xnr [expr {$ytop + 0.5}]

# n to the clamp switches, from the empty top right slot
set xnsw [expr {$x0 + 2 * $pitch_x + $unit_w / 2.0}]
set ynsw [expr {$y0 + 4 * $pitch_y + $unit_l / 2.0}]
via via3 $xnsw $ynsw
rect metal3 [expr {$xnsw - 0.3}] [expr {$ynsw - 0.3}] [expr {$xnsw + 0.3}] [expr {$ynsw + 0.3}]
via via2 $xnsw $ynsw

# RLP, one square of metal4 from n to ng above the bar's centre
set yrlp [expr {$ytop + 0.5}]
rect metal4 [expr {$xc - 0.5}] $yrlp [expr {$xc + 0.5}] [expr {$yrlp + 1.76}]
rect rm4 [expr {$xc - 0.5}] $yrlp [expr {$xc + 0.5}] [expr {$yrlp + 1.0}]
set yng [expr {$yrlp + 1.46}]
via via3 $xc $yng
rect metal3 [expr {$xc - 0.3}] [expr {$yng - 0.3}] [expr {$xc + 0.3}] [expr {$yng + 0.3}]
via via2 $xc $yng

# input pair, d A A B B B B A A d, X on the top pads and NG on the bottom pads

set ypair [expr {$yng + 0.7 + 3.87}]
fet xmp nfet_01v8_lvt $xc $ypair 6 1 10 1 1
set ypd1 [expr {$ypair + 1.8}]
set ypt $ypair
set ypout [expr {$ypair - 1.8}]
strip_vias xmp {2 8} $ypd1
strip_vias xmp {0 1 3 5 7 9 10} $ypt
strip_vias xmp {4 6} $ypout
hline metal2 $riser(D1) [strip xmp 8] $ypd1
riser_via D1 $ypd1
hline metal2 $riser(T) [strip xmp 10] $ypt
riser_via T $ypt
hline metal2 $riser(OUT) 20.68 $ypout
riser_via OUT $ypout

# ng
gate_bar xmp 3 6 b
line metal2 0.3 $xc $yng $xc [gate_y xmp b]
via via1 $xc [gate_y xmp b]

# x
gate_bar xmp 1 2 t
gate_bar xmp 7 8 t
set yx [gate_y xmp t]
set xxl [expr {([gate_x xmp 1] + [gate_x xmp 2]) / 2.0}]
set xxr [expr {([gate_x xmp 7] + [gate_x xmp 8]) / 2.0}]
via via1 $xxl $yx
via via1 $xxr $yx
hline metal2 $xxl 17.5 $yx 0.3
via via2 $xc $yx
rect metal3 [expr {$xc - 0.3}] [expr {$yx - 0.3}] [expr {$xc + 0.3}] [expr {$yx + 0.3}]
via via3 $xc $yx

# dummies tied to their outer strip, so that gate, source and drain are all T
foreach j {0 9} i {0 10} {
    set y [gate_y xmp b]
    rect metal1 [expr {min([strip xmp $i], [gate_x xmp $j]) - 0.115}] [expr {$y - 0.115}] \
        [expr {max([strip xmp $i], [gate_x xmp $j]) + 0.115}] [expr {$y + 0.4}]
}

# ring to vss
set yring [expr {$ypout - 1.0}]
ring_tap [ring xmp l] $yring
to_riser VSS [ring xmp l] $yring

# clamp switches N to OUT, right of the pair

fet xmap pfet_01v8_lvt 21.0 [expr {$ypout - 0.05}] 1 0.35 1 1 0
fet xman nfet_01v8_lvt 21.0 [expr {$ypair + 1.7}] 1 0.35 1 1 0
via via1 [strip xmap 0] $ypout
line metal2 0.3 [strip xmap 0] $ypout [strip xman 0] $ypout [strip xman 0] [body xman]
via via1 [strip xman 0] [body xman]
line metal2 0.3 $xnsw $ynsw [strip xmap 1] $ynsw [strip xmap 1] [body xman]
via via1 [strip xmap 1] [body xmap]
via via1 [strip xman 1] [body xman]
gate_to_riser xman CLAMP
gate_to_riser xmap CLAMPB
set y [expr {[ring xmap b] + 0.3}]
via mcon [ring xmap r] $y
line metal1 0.26 [ring xmap r] $y $riser(VDD) $y
via via1 $riser(VDD) $y
via via2 $riser(VDD) $y
set y [expr {[ring xman b] + 0.5}]
line metal1 0.26 [ring xmp r] $y [ring xman l] $y
via mcon [ring xmp r] $y
via mcon [ring xman l] $y

# clamp capacitor C_C, X on the top plate

set ycc [expr {$yx + 1.7}]
mim xcc [expr {$xc - 5.5}] $ycc 11 11
rect metal4 [expr {$xc - 0.3}] [expr {$yx - 0.2}] [expr {$xc + 0.3}] [expr {$ycc + 0.5}]

# col from the bottom plate to the riser and up to the top edge
set ytopedge [expr {$ycc + 11 + 1.0}]
rect metal3 [expr {$xc + 5.5 + 0.7}] [expr {$ycc + 8.5}] [expr {$riser(COL) + 0.15}] [expr {$ycc + 9.5}]

# clamp switches X to VCL, right of C_C

fet xmcn nfet_01v8_lvt 21.0 [expr {$ycc + 1.5}] 1 0.35 1 1 0
fet xmcp pfet_01v8_lvt 21.0 [expr {$ycc + 5.5}] 1 0.35 1 1 0
line metal2 0.3 17.5 $yx 17.5 [body xmcp] [strip xmcp 0] [body xmcp]
hline metal2 17.5 [strip xmcn 0] [body xmcn] 0.3
via via1 [strip xmcn 0] [body xmcn]
via via1 [strip xmcp 0] [body xmcp]
foreach name {xmcn xmcp} {
    via via1 [strip $name 1] [body $name]
    to_riser VCL [strip $name 1] [body $name]
}
gate_to_riser xmcn CLAMP
gate_to_riser xmcp CLAMPB
set y [expr {[ring xmcp b] + 0.3}]
via mcon [ring xmcp r] $y
line metal1 0.26 [ring xmcp r] $y $riser(VDD) $y
via via1 $riser(VDD) $y
via via2 $riser(VDD) $y
set x [expr {[ring xmcn l] + 0.3}]
line metal1 0.26 $x [ring xmcn b] $x [ring xman t]
via mcon $x [ring xmcn b]
via mcon $x [ring xman t]

# risers

foreach net {VSS VDD VCL CLAMP CLAMPB} top [list [expr {$yring + 0.2}] [expr {[ring xmcp t] + 0.2}] \
        [expr {[body xmcp] + 0.2}] [expr {[gate_y xmcn t] + 0.2}] [expr {[gate_y xmcp t] + 0.2}]] {
    vline metal3 $riser($net) [expr {$bus($net) - 0.2}] $top
    via via2 $riser($net) $bus($net)
}
vline metal3 $riser(OUT) 0 [expr {$ypout + 0.2}]
vline metal3 $riser(T) [expr {$yt5t - 0.2}] [expr {$ypt + 0.2}]
vline metal3 $riser(D1) [expr {$yd1 - 0.2}] [expr {$ypd1 + 0.2}]
vline metal3 $riser(COL) [expr {$ymccol - 0.2}] $ytopedge

# pins

pin OUT metal3 [expr {$riser(OUT) - 0.15}] 0 [expr {$riser(OUT) + 0.15}] 0.5
pin COL metal3 [expr {$riser(COL) - 0.15}] [expr {$ytopedge - 0.5}] [expr {$riser(COL) + 0.15}] $ytopedge

property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($ytopedge * 200)}]"

select top cell
save mx_column
gds write mx_column.gds
quit -noprompt
