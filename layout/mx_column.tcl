source [file join [file dirname [info script]] lib.tcl]

set width 24.0
set mid 12.0

# bus centres
array set bus {VSS 0.65 VDD 1.79 VCL 2.63 NB_CDS 3.43 NB_COL 4.23 NB_CASC 5.03
    CLAMP 5.83 CLAMPB 6.63}

# metal3 risers beside the caps
# VDD stands 0.35 um in from the edge, so that a mirrored neighbour's VDD keeps the metal3
# spacing across the joint.
array set riser {VSS 0.45 T 1.2 D1 1.95 OUT 2.7
    COL 20.72 VCL 21.47 CLAMP 22.22 CLAMPB 22.97 VDD 23.65}

# c_a and c_b unit and array pitch
# Unrelated bottom plates must lie 1.2 um apart, and each via2 beside its capm, never under it.
set unit_w 3.0
set unit_l 4.2
set pitch_x 5.11
set pitch_y 5.8

proc riser_via {net y} {
    via via2 $::riser($net) $y
}

# metal2 out to a riser
proc to_riser {net x y} {
    hline metal2 $x $::riser($net) $y
    riser_via $net $y
}

# metal1 down to a bus
proc down_to {x y net} {
    line metal1 0.26 $x $y $x $::bus($net)
    via via1 $x $::bus($net)
}

# ring up to metal2
proc ring_tap {x y} {
    via mcon $x $y
    via via1 $x $y
}

# metal1 bar across gate pads j0 to j1, side t or b
proc gate_bar {name j0 j1 side} {
    set y [gate_y $name $side]
    rect metal1 [expr {[gate_x $name $j0] - 0.48}] [expr {$y - 0.115}] \
        [expr {[gate_x $name $j1] + 0.48}] [expr {$y + 0.115}]
}

proc strip_vias {name strips y} {
    foreach i $strips { via via1 [strip $name $i] $y }
}

# switch gate out to its riser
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

# sink

set y_sink 10.0
fet xms nfet_01v8 $mid $y_sink 4 2 8 0 1
set y_sink_vss [expr {[body xms] - 1.0}]
set y_sink_cs [expr {[body xms] + 1.0}]
gate_bar xms 0 7 b
down_to $mid [gate_y xms b] NB_COL
strip_vias xms {0 2 4 6 8} $y_sink_vss
strip_vias xms {1 3 5 7} $y_sink_cs
to_riser VSS [ring xms l] $y_sink_vss
hline metal2 [ring xms l] [strip xms 8] $y_sink_vss
ring_tap [ring xms l] $y_sink_vss
hline metal2 [strip xms 1] 22.3 $y_sink_cs
via mcon [expr {$mid - 6.0}] [ring xms b]
down_to [expr {$mid - 6.0}] [ring xms b] VSS

# tail and sink cascode

set y_tail 15.85
fet xm5 nfet_01v8 9.0 $y_tail 4 2 5 1 0
set y_tail_vss [expr {[body xm5] - 1.0}]
set y_tail_t [expr {[body xm5] + 1.0}]
gate_bar xm5 0 4 t
set y_bar [gate_y xm5 t]
line metal1 0.23 [expr {[gate_x xm5 0] - 0.4}] $y_bar 1.2 $y_bar
down_to 1.2 $y_bar NB_CDS
strip_vias xm5 {0 2 4} $y_tail_vss
strip_vias xm5 {1 3 5} $y_tail_t
to_riser VSS [strip xm5 4] $y_tail_vss
ring_tap [ring xm5 l] $y_tail_vss
to_riser T [strip xm5 5] $y_tail_t

set y_cascode 16.35
fet xmc nfet_01v8 19.6 $y_cascode 5 0.5 4 0 1
set y_cascode_cs [expr {[body xmc] - 1.2}]
set y_cascode_col [expr {[body xmc] + 1.2}]
gate_bar xmc 0 3 b
set y_bar [gate_y xmc b]
line metal1 0.23 [gate_x xmc 3] $y_bar 22.6 $y_bar
down_to 22.6 $y_bar NB_CASC
strip_vias xmc {0 2 4} $y_cascode_cs
strip_vias xmc {1 3} $y_cascode_col
hline metal2 [strip xmc 0] 22.3 $y_cascode_cs
vline metal2 22.3 [expr {$y_sink_cs - 0.2}] [expr {$y_cascode_cs + 0.2}] 0.4
to_riser COL [strip xmc 1] $y_cascode_col

# cascode ring to the tail ring
set y_link 14.0
line metal1 0.26 [ring xm5 r] $y_link [ring xmc l] $y_link
via mcon [ring xm5 r] $y_link
via mcon [ring xmc l] $y_link

# loads, d M3 M3 M4 M4 d

set y_load 25.1
fet xml pfet_01v8_lvt $mid $y_load 8 2 6 1 0
set y_load_d1 [expr {[body xml] + 2.5}]
set y_load_out [expr {[body xml]}]
set y_load_vdd [expr {[body xml] - 2.5}]
gate_bar xml 1 4 t
foreach j {0 5} {
    set x [gate_x xml $j]
    line metal1 0.26 $x [gate_y xml t] $x [ring xml t]
    via mcon $x [ring xml t]
}
via via1 $mid [gate_y xml t]
line metal2 0.3 $mid [gate_y xml t] $mid $y_load_d1
strip_vias xml {2} $y_load_d1
strip_vias xml {4} $y_load_out
strip_vias xml {0 1 3 5 6} $y_load_vdd
hline metal2 $mid $riser(D1) $y_load_d1
riser_via D1 $y_load_d1
hline metal2 [strip xml 4] $riser(OUT) $y_load_out
riser_via OUT $y_load_out
hline metal2 [strip xml 0] $riser(VDD) $y_load_vdd
riser_via VDD $y_load_vdd
ring_tap [ring xml r] $y_load_vdd

# c_a and c_b in a common centroid, bottom row first

set array_x [expr {$mid - $unit_w / 2.0 - $pitch_x}]
set array_y 31.5
set pattern {{- A -} {A B A} {A A A} {A B A} {- A -}}
set out_via_dy 1.2
set vss_via_dy 3.0
set n 0
foreach units $pattern r {0 1 2 3 4} {
    set y1 [expr {$array_y + $r * $pitch_y}]
    set last_out 0
    foreach unit $units c {0 1 2} {
        set x1 [expr {$array_x + $c * $pitch_x}]
        if {$unit eq "-"} continue
        mim xc[string tolower $unit]$n $x1 $y1 $unit_w $unit_l
        incr n
        set x_via [expr {$x1 + $unit_w + 0.35}]
        if {$unit eq "A"} {
            via via2 $x_via [expr {$y1 + $out_via_dy}]
            set last_out $x_via
        } else {
            via via2 $x_via [expr {$y1 + $vss_via_dy}]
            set last_vss $x_via
        }
    }

    # bottom plates
    to_riser OUT $last_out [expr {$y1 + $out_via_dy}]
    if {"B" in $units} {
        to_riser VSS $last_vss [expr {$y1 + $vss_via_dy}]
    }
}

# top plates, a strap down each column between two bars
set y_bar_low [expr {$array_y - 0.94}]
set y_bar_high [expr {$array_y + 4 * $pitch_y + $unit_l + 0.44}]
for {set c 0} {$c < 3} {incr c} {
    set x_strap [expr {$array_x + $c * $pitch_x + $unit_w / 2.0}]
    rect metal4 [expr {$x_strap - 0.5}] $y_bar_low [expr {$x_strap + 0.5}] [expr {$y_bar_high + 0.5}]
}
set x_bar_left [expr {$array_x + $unit_w / 2.0 - 0.5}]
set x_bar_right [expr {$array_x + 2 * $pitch_x + $unit_w / 2.0 + 0.5}]
rect metal4 $x_bar_left $y_bar_low $x_bar_right [expr {$y_bar_low + 0.5}]
rect metal4 $x_bar_left $y_bar_high $x_bar_right [expr {$y_bar_high + 0.5}]

# n down to metal2 in the empty top right slot
set x_n [expr {$array_x + 2 * $pitch_x + $unit_w / 2.0}]
set y_n [expr {$array_y + 4 * $pitch_y + $unit_l / 2.0}]
via via3 $x_n $y_n
rect metal3 [expr {$x_n - 0.3}] [expr {$y_n - 0.3}] [expr {$x_n + 0.3}] [expr {$y_n + 0.3}]
via via2 $x_n $y_n

# rlp, one square of metal4 from n to ng
set y_rlp [expr {$y_bar_high + 0.5}]
rect metal4 [expr {$mid - 0.5}] $y_rlp [expr {$mid + 0.5}] [expr {$y_rlp + 1.76}]
rect rm4 [expr {$mid - 0.5}] $y_rlp [expr {$mid + 0.5}] [expr {$y_rlp + 1.0}]
set y_ng [expr {$y_rlp + 1.46}]
via via3 $mid $y_ng
rect metal3 [expr {$mid - 0.3}] [expr {$y_ng - 0.3}] [expr {$mid + 0.3}] [expr {$y_ng + 0.3}]
via via2 $mid $y_ng

# input pair, d M1 M1 M2 M2 M2 M2 M1 M1 d

set y_pair [expr {$y_ng + 0.7 + 3.87}]
fet xmp nfet_01v8_lvt $mid $y_pair 6 1 10 1 1
set y_pair_d1 [expr {$y_pair + 1.8}]
set y_pair_t $y_pair
set y_pair_out [expr {$y_pair - 1.8}]
strip_vias xmp {2 8} $y_pair_d1
strip_vias xmp {0 1 3 5 7 9 10} $y_pair_t
strip_vias xmp {4 6} $y_pair_out
hline metal2 $riser(D1) [strip xmp 8] $y_pair_d1
riser_via D1 $y_pair_d1
hline metal2 $riser(T) [strip xmp 10] $y_pair_t
riser_via T $y_pair_t
hline metal2 $riser(OUT) 20.68 $y_pair_out
riser_via OUT $y_pair_out

# ng on the bottom pads
gate_bar xmp 3 6 b
line metal2 0.3 $mid $y_ng $mid [gate_y xmp b]
via via1 $mid [gate_y xmp b]

# x on the top pads
gate_bar xmp 1 2 t
gate_bar xmp 7 8 t
set y_x [gate_y xmp t]
set x_left [expr {([gate_x xmp 1] + [gate_x xmp 2]) / 2.0}]
set x_right [expr {([gate_x xmp 7] + [gate_x xmp 8]) / 2.0}]
via via1 $x_left $y_x
via via1 $x_right $y_x
hline metal2 $x_left $x_right $y_x 0.3
via via2 $mid $y_x
rect metal3 [expr {$mid - 0.3}] [expr {$y_x - 0.3}] [expr {$mid + 0.3}] [expr {$y_x + 0.3}]
via via3 $mid $y_x

# dummies shorted to t, which lvs drops
foreach j {0 9} i {0 10} {
    set y [gate_y xmp b]
    rect metal1 [expr {min([strip xmp $i], [gate_x xmp $j]) - 0.115}] [expr {$y - 0.115}] \
        [expr {max([strip xmp $i], [gate_x xmp $j]) + 0.115}] [expr {$y + 0.4}]
}

# pair ring
set y_pair_ring [expr {$y_pair_out - 1.0}]
ring_tap [ring xmp l] $y_pair_ring
to_riser VSS [ring xmp l] $y_pair_ring

# switches beside the pair, auto-zero (n to out) below and clamp (x to vcl) above

fet xmap pfet_01v8_lvt 21.0 [expr {$y_pair_out - 0.05}] 1 0.35 1 1 0
fet xman nfet_01v8_lvt 21.0 [expr {$y_pair + 1.305}] 1 0.35 1 1 0
fet xmcn nfet_01v8_lvt 21.0 [expr {$y_pair + 4.035}] 1 0.35 1 1 0
fet xmcp pfet_01v8_lvt 21.0 [expr {$y_pair + 7.19}] 1 0.35 1 1 0

# n and out
via via1 [strip xmap 0] $y_pair_out
line metal2 0.3 [strip xmap 0] $y_pair_out [strip xman 0] $y_pair_out [strip xman 0] [body xman]
via via1 [strip xman 0] [body xman]
line metal2 0.3 $x_n $y_n [strip xmap 1] $y_n [strip xmap 1] [body xman]
via via1 [strip xmap 1] [body xmap]
via via1 [strip xman 1] [body xman]

# x, the top pads' bar run on to the clamp switches
hline metal2 $x_right [strip xmcn 0] $y_x 0.3
vline metal2 [strip xmcn 0] [expr {$y_x - 0.15}] [expr {[body xmcp] + 0.15}]
via via1 [strip xmcn 0] [body xmcn]
via via1 [strip xmcp 0] [body xmcp]

# vcl
foreach name {xmcn xmcp} {
    via via1 [strip $name 1] [body $name]
    to_riser VCL [strip $name 1] [body $name]
}

# gates
gate_to_riser xman CLAMP
gate_to_riser xmap CLAMPB
gate_to_riser xmcn CLAMP
gate_to_riser xmcp CLAMPB

# rings, the pmos to vdd and the nmos through the pair's ring to vss
foreach name {xmap xmcp} {
    set y [expr {[ring $name b] + 0.3}]
    via mcon [ring $name r] $y
    line metal1 0.26 [ring $name r] $y $riser(VDD) $y
    via via1 $riser(VDD) $y
    via via2 $riser(VDD) $y
}
set y [expr {[ring xman b] + 0.5}]
line metal1 0.26 [ring xmp r] $y [ring xman l] $y
via mcon [ring xmp r] $y
via mcon [ring xman l] $y
set x [expr {[ring xmcn l] + 0.3}]
line metal1 0.26 $x [ring xmcn b] $x [ring xman t]
via mcon $x [ring xmcn b]
via mcon $x [ring xman t]

# c_c, x on the top plate
# C_C lies above the pair and C_A, C_B below it, so that x and n both reach the pair's gates
# in a few microns.

set y_cc [expr {$y_x + 1.7}]
mim xcc [expr {$mid - 5.5}] $y_cc 11 11
rect metal4 [expr {$mid - 0.3}] [expr {$y_x - 0.2}] [expr {$mid + 0.3}] [expr {$y_cc + 0.5}]

# col from the bottom plate over to its riser
set top_edge [expr {$y_cc + 11 + 1.0}]
rect metal3 [expr {$mid + 5.5 + 0.7}] [expr {$y_cc + 8.5}] [expr {$riser(COL) + 0.15}] [expr {$y_cc + 9.5}]

# risers

foreach net {VSS VDD VCL CLAMP CLAMPB} top [list [expr {$y_pair_ring + 0.2}] [expr {[ring xmcp t] + 0.2}] \
        [expr {[body xmcp] + 0.2}] [expr {[gate_y xmcn t] + 0.2}] [expr {[gate_y xmcp t] + 0.2}]] {
    vline metal3 $riser($net) [expr {$bus($net) - 0.2}] $top
    via via2 $riser($net) $bus($net)
}
vline metal3 $riser(OUT) 0 [expr {$y_pair_out + 0.2}]
vline metal3 $riser(T) [expr {$y_tail_t - 0.2}] [expr {$y_pair_t + 0.2}]
vline metal3 $riser(D1) [expr {$y_load_d1 - 0.2}] [expr {$y_pair_d1 + 0.2}]
vline metal3 $riser(COL) [expr {$y_cascode_col - 0.2}] $top_edge

# pins

pin OUT metal3 [expr {$riser(OUT) - 0.15}] 0 [expr {$riser(OUT) + 0.15}] 0.5
pin COL metal3 [expr {$riser(COL) - 0.15}] [expr {$top_edge - 0.5}] [expr {$riser(COL) + 0.15}] $top_edge

property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($top_edge * 200)}]"

select top cell
save mx_column
gds write mx_column.gds
quit -noprompt
