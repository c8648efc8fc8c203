source [file join [file dirname [info script]] lib.tcl]

# op-amp core

proc draw_core {} {
    set hk 24.0
    set pitch 6.0
    set strip 2.145

    # rows, as diffusion centres
    set yvss 0.55
    set ytail 3.3
    set ycascode 4.5
    set yvgmax 6.3
    set ynmos 9.4
    set ypmos 20.175
    set yvdd 23.35

    # the generators centre the cell, not the diffusion, when one gate contact is left out
    set nmosshift 0.155
    set pmosshift -0.18

    # risers on metal3, one output and one input per channel
    set xout {3 27 69 93}
    set xinn {6 30 66 90}

    # every channel track spans the same length, so that each riser crosses the same wires
    set xstart 2.3
    set xend 93.7
    set xshieldstart 1.35
    set xshieldend 94.65

    # track heights, every channel track between two shields
    set yvcom [expr {$ynmos - 2.25}]
    set yd5 {}
    set yinn {}
    set yout {}
    set vssshield {}
    set vddshield [list [expr {$ypmos - 2.2}]]
    foreach k {0 1 2 3} {
        lappend yd5 [expr {$ynmos - 1.25 + $k}]
        lappend vssshield [expr {$ynmos - 1.75 + $k}]
        lappend yinn [expr {$ynmos + 3.35 + $k}]
        lappend vssshield [expr {$ynmos + 3.85 + $k}]
        lappend yout [expr {$ypmos - 1.65 + 1.1 * $k}]
        lappend vddshield [expr {$ypmos - 1.1 + 1.1 * $k}]
    }
    set yvpos [expr {$ynmos + 7.45}]
    set ygatebar [expr {$ynmos + 2.55}]
    set yinnend [expr {[lindex $yinn 3] + 0.15}]
    set yd5end [expr {[lindex $yd5 3] + 0.15}]
    set yshieldend [expr {$ynmos + 6.85}]

    # load -force would pick up a stale .mag, so the script must run in a fresh folder
    load mx_core -force
    box 0 0 0 0

    # finger order d A B C D S S D C B A d
    set order {d 0 1 2 3 s s 3 2 1 0 d}

    for {set i 0} {$i < 12} {incr i} {
        set x [expr {48 + ($i - 5.5) * $pitch}]
        set what [lindex $order $i]
        if {$i < 6} {
            set xsource [expr {$x - $strip}]
            set xdrain [expr {$x + $strip}]
        } else {
            set xsource [expr {$x + $strip}]
            set xdrain [expr {$x - $strip}]
        }

        # nmos row
        dev mn$i nfet_01v8 $x [expr {$ynmos + $nmosshift}] "" w 5 l 4 nf 1 guard 0 topc 1 botc 0
        set nbottom [expr {$ynmos - 2.5}]
        set ntop [expr {$ynmos + 2.5}]
        set nbar [expr {$ynmos + 2.66}]
        if {$what eq "d"} {
            rect metal1 [expr {$x - 2.26}] [expr {$ntop - 0.2}] [expr {$x + 2.26}] [expr {$nbar + 0.23}]
            vline metal1 [expr {$x - $strip}] [expr {$yvss + 0.3}] $nbottom 0.23
            vline metal1 [expr {$x + $strip}] [expr {$yvss + 0.3}] $nbottom 0.23
        } else {
            via via1 $xsource $yvcom
            if {$what eq "s"} {
                vline metal1 $x $nbar [expr {$yvpos + 0.13}]
                via via1 $x $yvpos
            } else {
                via via1 $xdrain [lindex $yd5 $what]
                vline metal1 $x $nbar $yinnend
                via via1 $x [lindex $yinn $what]
            }
        }

        # pmos row
        if {$what eq "d" || $what eq "s"} { set w 5 } else { set w 5.035 }
        dev mp$i pfet_01v8 $x [expr {$ypmos + $pmosshift}] "" w $w l 4 nf 1 guard 0 topc 0 botc 1
        set pbottom [expr {$ypmos - 2.52}]
        set ptop [expr {$ypmos + 2.5}]
        set pbar [expr {$ypmos - 2.955}]
        if {$what eq "d"} {
            rect metal1 [expr {$x - 2.26}] $pbar [expr {$x + 2.26}] [expr {$pbottom + 0.2}]
            foreach xstrip [list [expr {$x - $strip}] [expr {$x + $strip}]] {
                vline metal1 $xstrip $ptop [expr {$yvdd - 0.3}] 0.23
                foreach y $vddshield { via via1 $xstrip $y }
            }
        } else {
            vline metal1 $xsource $ptop [expr {$yvdd - 0.3}] 0.23
            foreach y $vddshield { via via1 $xsource $y }
            if {$what ne "s"} {
                via via1 $xdrain [lindex $yout $what]
            }
        }
    }

    # pmos gates, all on vmir
    set xfirst [expr {48 - 4.5 * $pitch}]
    set xlast [expr {48 + 4.5 * $pitch}]
    rect metal1 [expr {$xfirst - 1.98}] [expr {$ypmos - 2.955}] [expr {$xlast + 1.98}] [expr {$ypmos - 2.705}]

    # vmir joins the m2 and m1 drains and the pmos gates in the centre gap
    set xleftdrain [expr {48 - 0.5 * $pitch + $strip}]
    set xrightdrain [expr {48 + 0.5 * $pitch - $strip}]
    rect metal1 [expr {$xleftdrain - 0.115}] [expr {$ynmos + 1.9}] [expr {$xrightdrain + 0.115}] [expr {$ynmos + 2.4}]
    vline metal1 48 [expr {$ynmos + 1.9}] [expr {$ypmos - 2.0}]
    rect metal1 [expr {$xleftdrain - 0.115}] [expr {$ypmos - 2.955}] [expr {$xrightdrain + 0.115}] [expr {$ypmos - 2.0}]

    # channel tracks
    hline metal2 $xstart $xend $yvcom
    foreach y [concat $yd5 $yinn] {
        hline metal2 $xstart $xend $y
    }
    foreach y $yout {
        hline metal2 $xstart $xend $y
    }
    hline metal2 39.8 [expr {48 + 0.5 * $pitch + 0.2}] $yvpos

    # vss shields in the nmos row and gate channel, vdd shields in the pmos row
    foreach y $vssshield {
        hline metal2 $xshieldstart $xshieldend $y 0.2
    }
    rect metal2 $xshieldstart [expr {$ygatebar - 0.4}] $xshieldend [expr {$ygatebar + 0.4}]
    foreach y $vddshield {
        hline metal2 $xstart $xend $y 0.2
    }
    foreach x {1.5 94.5} {
        vline metal1 $x $yvss [expr {$yshieldend + 0.2}]
        foreach y [concat $vssshield $ygatebar] { via via1 $x $y }
    }

    # tail
    dev mtail nfet_01v8 48 [expr {$ytail + $nmosshift}] "" w 4 l 2 nf 5 guard 0 topc 1 botc 0
    rect metal1 [expr {48 - 4.58 - 0.98}] [expr {$ytail + 2.16}] [expr {48 + 4.58 + 0.98}] [expr {$ytail + 2.39}]
    foreach dx {-5.725 -1.145 3.435} {
        vline metal1 [expr {48 + $dx}] [expr {$yvss + 0.3}] [expr {$ytail - 1.9}] 0.23
    }
    foreach dx {-3.435 1.145 5.725} {
        via via1 [expr {48 + $dx}] $ytail
    }
    hline metal2 [expr {48 - 3.435 - 0.2}] [expr {48 + 5.725 + 0.2}] $ytail
    via via2 48 $ytail
    vline metal3 48 [expr {$ytail - 0.2}] [expr {$yvcom + 0.2}] 0.5
    via via2 48 $yvcom

    # tail gate down to the bottom edge
    set xtailgate [expr {48 - 4.58}]
    stack $xtailgate [expr {$ytail + 2.275}]
    vline metal3 $xtailgate 0 [expr {$ytail + 2.475}] 0.5

    # cascodes, drain under the output riser
    foreach k {0 1 2 3} {
        set xoutput [lindex $xout $k]
        set xinput [lindex $xinn $k]
        set side [expr {$k < 2 ? 1 : -1}]
        set x [expr {$xoutput + $side * 1.145}]
        set xsource [expr {$xoutput + $side * 2.29}]
        dev mc$k nfet_01v8 $x [expr {$ycascode + $nmosshift}] "" w 1 l 2 nf 1 guard 0 topc 1 botc 0
        stack $xoutput $ycascode
        rect metal1 [expr {$xsource - $side * 0.115}] [expr {$ycascode - 0.2}] [expr {$xinput + $side * 0.15}] [expr {$ycascode + 0.2}]
        vline metal1 $xinput [expr {$ycascode - 0.2}] $yd5end
        via via1 $xinput [lindex $yd5 $k]
        vline metal1 $x [expr {$ycascode + 0.66}] [expr {$yvgmax + 0.2}]
        via via1 $x $yvgmax
        vline metal3 $xoutput [expr {$ycascode - 0.2}] $hk 0.5
        via via2 $xoutput [lindex $yout $k]
        vline metal3 $xinput [expr {[lindex $yinn 0] - 0.2}] $hk 0.5
        via via2 $xinput [lindex $yinn $k]
    }
    hline metal2 $xstart $xend $yvgmax

    # substrate and well
    tap p 1.0 95.0 $yvss
    rect nwell 11.8 [expr {$ypmos - 3.1}] 84.2 [expr {$yvdd + 0.43}]
    tap n 12.2 83.8 $yvdd

    # rails up to the top edge
    foreach x {12 84} {
        stack $x $yvss
        vline metal3 $x [expr {$yvss - 0.2}] $hk 0.5
    }
    foreach x {18 78} {
        stack $x $yvdd
        vline metal3 $x [expr {$yvdd - 0.2}] $hk 0.5
    }
    via via2 40 $yvpos
    vline metal3 40 [expr {$yvpos - 0.2}] $hk 0.5
    via via2 56 $yvgmax
    vline metal3 56 [expr {$yvgmax - 0.2}] $hk 0.5

    # pins
    set ylow [expr {$hk - 0.5}]
    foreach {name x} {VDD 18 VDD 78 VSS 12 VSS 84 VPOS 40} {
        pin $name metal3 [expr {$x - 0.25}] $ylow [expr {$x + 0.25}] $hk
    }
    pin NB_TAIL metal3 [expr {$xtailgate - 0.25}] 0 [expr {$xtailgate + 0.25}] 0.5
    pin VGMAX metal3 55.75 $ylow 56.25 $hk
    foreach k {0 1 2 3} {
        set x [lindex $xinn $k]
        pin INN$k metal3 [expr {$x - 0.25}] $ylow [expr {$x + 0.25}] $hk
    }
    foreach k {0 1 2 3} {
        set x [lindex $xout $k]
        pin G$k metal3 [expr {$x - 0.25}] $ylow [expr {$x + 0.25}] $hk
    }

    property FIXED_BBOX "0 0 [expr {96 * 200}] [expr {round($hk * 200)}]"
}

# channel column

# cint, sized so that the extracted INT sums to 100 fF
# l stays at most 2.85, so that its vss plate keeps 1.34 um from crng's cap layer (capm.11)
set cint_w 8.52
set cint_l 2.85

# crng, anchored at its right edge, sized so that the low range sums to 1.1 pF extracted
# Its bottom plate is INT. The right edge sits 0.5 um in from cint's. w is 20.5, so that every
# plate, the outer two too, has a vss metal3 shield on each side inside the 24 um pitch, 1.35 um
# from its right edge and 1.44 um from its left, each shield 1.34 um clear of every cap layer
# (capm.11): the four INT nodes then see alike surroundings.
set crng_w 20.5
set crng_l 23.1

# everything above crng follows its height
set ycc1 [expr {14.67 + $crng_l + 1.54}]
set ycc0 [expr {$ycc1 + 12.47}]
set ytop [expr {$ycc1 + 16.43}]

# bus centres
array set bus {VSS 0.65 VDD 1.79 VPOS 2.63 VGMAX 3.43 COMP 4.23 COMPB 5.03
    EHOLD 5.83 RSTB 6.63 SEL 7.43 SELB 8.23 RNG 9.03 RNGB 9.83}

# metal1 drop from a point above down to a bus
proc down_to {x y net} {
    line metal1 0.26 $x $y $x $::bus($net)
    via via1 $x $::bus($net)
}

proc draw_channel {} {
    global cint_w cint_l crng_w crng_l ycc1 ycc0 ytop bus
    load mx_chan -force

    # bus band
    foreach net {VSS VDD} {
        rect metal2 0 [expr {$bus($net) - 0.5}] 24 [expr {$bus($net) + 0.5}]
        pin $net metal2 0 [expr {$bus($net) - 0.5}] 0.5 [expr {$bus($net) + 0.5}]
    }
    foreach net {VPOS VGMAX COMP COMPB EHOLD RSTB SEL SELB RNG RNGB} {
        rect metal2 0 [expr {$bus($net) - 0.2}] 24 [expr {$bus($net) + 0.2}]
        pin $net metal2 0 [expr {$bus($net) - 0.2}] 0.5 [expr {$bus($net) + 0.2}]
    }

    # caps
    set cint_x1 [expr {22.79 - $cint_w}]
    mim xcint $cint_x1 10.23 $cint_w $cint_l
    mim xcrng [expr {22.29 - $crng_w}] 14.67 $crng_w $crng_l
    mim xcc1 0.85 $ycc1 21.94 10.93
    mim xcc0 0.85 $ycc0 21.94 3.22

    # cint's vss plate, up from the bus at the right edge
    rect metal3 23.0 0.4 23.5 10.23
    via via2 23.25 $bus(VSS)

    # g and e stubs
    rect metal3 2.75 0 3.25 10.78
    rect metal3 5.75 0 6.25 10.78
    pin G metal3 2.75 0 3.25 0.5
    pin E metal3 5.75 0 6.25 0.5
    via via2 3.0 10.48
    via via3 3.0 10.48
    via via2 6.0 10.48

    # g on metal4: stub, channel beside crng, both compensation plates
    rect metal4 0.7 10.23 3.25 10.73
    rect metal4 0.7 10.23 1.0 [expr {$ycc1 - 1.22}]
    rect metal4 0.7 [expr {$ycc1 - 1.32}] 2.0 [expr {$ycc1 + 0.43}]
    rect metal4 10.0 [expr {$ycc1 + 10.43}] 12.0 [expr {$ycc1 + 12.98}]

    # int and prng islands, 1.34 um clear of every capm
    rect metal3 5.75 11.38 6.25 11.88
    via via2 6.0 11.63
    via via3 6.0 11.63
    rect metal4 5.75 11.38 [expr {$cint_x1 + 0.6}] 11.88
    rect metal3 5.75 12.53 6.25 13.03
    via via2 6.0 12.78
    via via3 6.0 12.78
    rect metal4 5.75 12.53 6.25 15.08

    # integrator and clamp
    # xm9 is turned by 90 degrees so that its gate faces the g stub, with int on the upper strip
    dev xm9 nfet_01v8_lvt 5.2 11.88 90 w 1 l 0.5 nf 1 guard 1
    fet xmclp nfet_01v8_lvt 2.2 14.045 5 1 1 1 0
    fet xmsns nfet_01v8_lvt 5.2 14.6 1 0.5
    fet xmkd nfet_01v8_lvt 2.2 18.68 0.5 1
    fet xmpd pfet_01v8_lvt 2.2 22.18 2 1
    fet xmpo pfet_01v8_lvt 5.1 22.18 2 1
    fet xmthr nfet_01v8_lvt 3.0 2.655 1 0.5

    # reset, range switch and tie, rings in one row with gate contacts at the bottom
    fet xmrst pfet_01v8 8.0 12.955 1 0.5 1 0 1
    fet xmrng pfet_01v8 10.4 13.455 2 0.5 1 0 1
    fet xmtie pfet_01v8 12.8 12.665 0.42 0.35 1 0 1

    # pixel
    fet xmsf nfet_01v8_lvt 15.3 14.585 4 0.5
    fet xmsn nfet_01v8_lvt 18.0 16.585 8 0.35 2
    fet xmsp pfet_01v8_lvt 21.19 16.455 8 0.35 2 0 1

    # hold and compensation switches, under the bus band
    fet xmhold nfet_01v8_lvt 8.375 5.21 1 0.35 1 1 0
    fet xmcen nfet_01v8_lvt 10.625 3.61 1 0.35 1 1 0
    fet xmcpn nfet_01v8_lvt 12.875 4.41 1 0.35 1 1 0
    fet xmcpp pfet_01v8_lvt 15.425 3.59 1 0.35 1 1 0
    fet xmcep pfet_01v8_lvt 17.675 4.39 1 0.35 1 1 0

    # g
    line metal2 0.28 3.0 10.48 3.0 11.88 4.425 11.88 4.425 13.825 5.2 13.825
    via via1 [strip xmclp 1] 11.88
    via via1 4.425 11.88
    via via1 5.2 [gate_y xmsns b]

    # e
    line metal2 0.28 6.0 10.48 5.2 10.48 5.2 11.485
    via via1 5.2 11.485

    # e up to cc0, on metal1 under a vdd shield where it passes crng, whose bottom plate is INT
    set ye [expr {$ycc0 + 1.44}]
    set ydrop [expr {$ycc1 - 0.6}]
    line metal2 0.28 6.0 10.48 6.0 11.08 22.5 11.08
    via via1 22.5 11.08
    line metal1 0.26 22.5 11.08 22.5 $ydrop
    via via1 22.5 $ydrop
    line metal2 0.28 22.5 $ydrop 22.5 $ye 23.1 $ye
    via via2 23.1 $ye

    # int
    via via1 5.5 12.275
    line metal2 0.28 5.5 12.275 6.0 12.275 6.0 11.63 [strip xmrst 0] 11.63 [strip xmrst 0] 12.88
    via via1 [strip xmrst 0] 12.88
    line metal1 0.26 [strip xmrst 0] 12.88 [strip xmrst 0] 16.86
    via via1 [strip xmrst 0] 16.86
    line metal2 0.28 [strip xmrst 0] 16.86 15.3 16.86
    line metal1 0.26 [strip xmtie 1] [body xmtie] [strip xmtie 1] 16.86
    via via1 [strip xmtie 1] 16.86
    via via1 15.3 [gate_y xmsf t]

    # int onto crng's bottom plate through a tab below the cap, since via2 may not lie under capm
    stack [strip xmrst 0] 14.15
    rect metal3 7.3 13.9 7.9 14.6

    # prng
    line metal2 0.28 6.0 12.78 6.0 13.48 [strip xmtie 0] 13.48 [strip xmtie 0] 12.84
    via via1 [strip xmrng 1] 13.48
    via via1 [strip xmtie 0] 12.84

    # vpos at the clamp
    via via1 [strip xmsns 0] 14.78
    via via1 [strip xmclp 0] 14.78
    via via1 [strip xmkd 0] 18.68
    line metal2 0.28 [strip xmsns 0] 14.78 [strip xmclp 0] 14.78 [strip xmkd 0] 14.78 \
        [strip xmkd 0] 18.68
    down_to [strip xmclp 0] 11.48 VPOS

    # sw
    via via1 [strip xmsns 1] 14.88
    line metal2 0.28 [strip xmsns 1] 14.88 [strip xmsns 1] 20.86
    via via1 5.45 20.86
    rect metal1 1.72 20.745 5.58 20.975
    rect metal1 2.73 20.88 2.96 21.28

    # st, rising from xmthr under the band
    rect metal1 1.72 16.55 2.68 18.27
    rect metal1 2.5 18.04 2.96 18.58
    rect metal1 3.28 2.525 4.095 2.785
    line metal1 0.26 3.965 2.655 3.965 20.08
    rect metal1 2.6 17.28 4.095 17.54
    via via1 3.965 20.08
    line metal2 0.28 3.965 20.08 3.965 22.88 [strip xmpo 1] 22.88
    via via1 [strip xmpo 1] 22.88

    # vgmax, vpos and vss at xmthr
    via via1 3.0 $bus(VGMAX)
    via via1 [strip xmthr 0] $bus(VPOS)
    via mcon 3.0 [ring xmthr b]
    down_to 3.0 [ring xmthr b] VSS

    # vss for the left nmos, joined through the rings
    rect locali 3.4 10.83 3.9 11.0
    rect locali 4.3 12.88 4.6 13.28
    rect locali 1.0 17.18 1.3 17.63
    via mcon 4.9 10.915
    down_to 4.9 10.915 VSS

    # vdd for the clamp pmos
    rect locali 0.9 21.88 1.67 22.48
    rect locali 3.8 21.88 4.57 22.48
    rect locali 3.4 20.265 3.9 20.435
    via mcon [ring xmpd l] 20.98
    down_to [ring xmpd l] 20.98 VDD

    # reset and range gates
    down_to [gate_x xmrst] [gate_y xmrst b] RSTB
    down_to [gate_x xmrng] [gate_y xmrng b] RNGB
    down_to [gate_x xmtie] [gate_y xmtie b] RNG

    # range switch and tie in one n-well
    rect nwell 11.5 11.535 11.8 13.795

    # vdd for the reset pmos, the range switch's source and the follower drain
    rect locali 8.28 12.88 9.05 13.38
    rect locali 9.35 13.385 10.12 13.885
    rect locali 8.95 11.715 9.45 11.885
    rect locali 11.35 11.715 11.95 11.885
    via mcon [ring xmrst l] 12.28
    down_to [ring xmrst l] 12.28 VDD
    via via1 [strip xmsf 0] 13.08
    line metal2 0.28 [strip xmsf 0] 13.08 [ring xmtie r] 13.08
    via via1 [ring xmtie r] 13.08
    via mcon [ring xmtie r] 13.08

    # follower source to the select pair, low on the strips, below crng's INT plate
    line metal2 0.28 [strip xmsf 1] 13.6 [strip xmsp 2] 13.6
    foreach {name i} {xmsf 1 xmsn 0 xmsn 2 xmsp 0 xmsp 2} {
        via via1 [strip $name $i] 13.6
    }

    # col up to the top edge, on metal1 under a vdd shield where it passes the e and xcc plates
    # The join runs at the strips' lower ends, under cint's vss plate.
    line metal2 0.28 [strip xmsn 1] 13.0 [strip xmsp 1] 13.0
    via via1 [strip xmsn 1] 13.0
    via via1 [strip xmsp 1] 13.0
    line metal1 0.26 [strip xmsp 1] 20.5 [strip xmsp 1] [expr {$ytop - 0.4}]
    via via1 [strip xmsp 1] [expr {$ytop - 0.4}]
    pin COL metal2 21.05 [expr {$ytop - 0.5}] 21.33 $ytop
    via mcon 20.5 [ring xmsp t]
    via via1 20.5 [ring xmsp t]
    rect metal2 20.36 [expr {[ring xmsp t] - 0.18}] 21.9 [expr {$ytop - 0.8}]
    rect metal2 21.9 [expr {[ring xmsp t] - 0.18}] 22.8 [expr {$ycc1 - 0.95}]
    rect metal2 22.2 11.45 22.8 [expr {$ycc1 - 0.95}]

    # vdd metal2 plane over the follower and the select pair, up to the shield above
    # crng's bottom plate is INT. Without the plane it sees the follower source and COL strips
    # through empty metal2 (2.6 fF extracted), and the column's step at select kicks INT by
    # 18 mV more at full scale than at zero: a gain term of 3% that the channel model's
    # read-out run, on the pixel's schematic, does not see. The plane steps back from INT's
    # via at the follower gate. It is cut into strips under 3 um, 0.14 um apart, joined only
    # at the right edge, so that it stays clear of the wide-metal spacing (met2.3b).
    set xpl [expr {[gate_x xmsf 0] + 0.25}]
    set xpg [expr {[gate_x xmsf 0] + 0.5}]
    set ypg [gate_y xmsf t]
    rect metal2 $xpl 14.0 22.8 [expr {$ypg - 0.54}]
    rect metal2 $xpg [expr {$ypg - 0.4}] 22.8 [expr {$ypg + 0.4}]
    rect metal2 $xpl [expr {$ypg + 0.54}] 22.8 19.6
    rect metal2 $xpl 19.74 22.8 [ring xmsp t]

    # select gates and rings
    foreach {name side} {xmsn b xmsn t xmsp b} {
        rect metal1 [expr {[gate_x $name 0] - 0.155}] [expr {[gate_y $name $side] - 0.115}] \
            [expr {[gate_x $name 1] + 0.155}] [expr {[gate_y $name $side] + 0.115}]
    }
    down_to [param xmsn x] [gate_y xmsn b] SEL
    down_to [param xmsp x] [gate_y xmsp b] SELB
    rect locali 16.25 11.715 16.8 11.885
    via mcon 19.1 [ring xmsn b]
    down_to 19.1 [ring xmsn b] VSS
    via mcon 20.2 [ring xmsp b]
    down_to 20.2 [ring xmsp b] VDD

    # switches under the band: gate up to its bus, strips out over the ring bars, ring down
    foreach {name gate left right ring} {
        xmhold EHOLD VPOS 11.08 VSS
        xmcen COMP 11.08 10.48 VSS
        xmcpn COMPB VPOS 10.48 VSS
        xmcpp COMP VPOS 10.48 VDD
        xmcep COMPB 10.48 11.08 VDD
    } {
        set x [param $name x]
        set y [body $name]
        via via1 $x $bus($gate)
        rect metal1 [expr {$x - 1.02}] [expr {$y - 0.13}] [expr {$x - 0.205}] [expr {$y + 0.13}]
        rect metal1 [expr {$x + 0.205}] [expr {$y - 0.13}] [expr {$x + 1.02}] [expr {$y + 0.13}]
        foreach side {-0.89 0.89} target [list $left $right] {
            set xs [expr {$x + $side}]
            if {[info exists bus($target)]} {
                down_to $xs $y $target
            } else {
                line metal1 0.26 $xs $y $xs $target
                via via1 $xs $target
            }
        }
        via mcon $x [ring $name b]
        down_to $x [ring $name b] $ring
    }

    # e and xcc from the switches
    rect metal1 [expr {[param xmhold x] + 0.89}] 10.95 [expr {[param xmcen x] - 0.89}] 11.21
    rect metal1 [expr {[param xmcpp x] + 0.89}] 10.35 [expr {[param xmcep x] - 0.89}] 10.61
    line metal2 0.28 [expr {[param xmcen x] + 0.89}] 10.48 23.35 10.48 23.35 [expr {$ycc1 + 0.91}] \
        23.1 [expr {$ycc1 + 0.91}]
    via via2 23.1 [expr {$ycc1 + 0.91}]
}

# row group

proc draw_group {} {
    global bus ycc1 ytop
    set hk 24.0
    set ych 27.0

    load mx_group -force
    box 0 0 0 0
    place mx_core xcore 0 0
    place mx_chan xch0 0 $ych
    place mx_chan xch1 24 $ych
    # a mirrored copy lies to the left of its origin
    place mx_chan xch2 72 $ych h
    place mx_chan xch3 96 $ych h

    # g, core to channel, across the gap
    foreach x {3 27 69 93} {
        rect metal3 [expr {$x - 0.25}] [expr {$hk - 0.5}] [expr {$x + 0.25}] [expr {$ych + 0.5}]
    }

    # vss shields on each side of every channel's crng plate
    # Each crng's bottom plate is INT, which would otherwise couple about 1 fF (1 % of full
    # scale) to the next channel's INT and G. The outer two shields give the edge channels
    # the same surroundings as the inner ones; without them the edge channels' INT came out
    # 1 fF smaller, and the channels' gains 0.9 % apart. The metal3 strips touch no plate, so
    # they keep 1.34 um from every cap layer, and reach vss through via3 to the metal4 strips.
    set ylow [expr {$ych + 14.45}]
    set yshield [expr {$ych + $ycc1 - 1.35}]
    foreach {x1 x2 xa xb} {0.0 0.4 0.0 0.4  23.4 24.4 23.4 24.4  47.3 48.7 47.0 49.0
                           71.6 72.7 71.6 72.8  95.6 96.0 95.6 96.0} {
        rect metal4 $x1 [expr {$ych + 10.3}] $x2 $yshield
        rect metal4 $xa [expr {$ych + 10.3}] $xb [expr {$ych + 12.9}]
    }
    foreach {x1 x2} {0.0 0.35  23.64 24.35  47.64 48.36  71.65 72.36  95.65 96.0} {
        rect metal3 $x1 $ylow $x2 $yshield
        # via3 cut alone, since the via proc widens metal3 past the strip's 0.35 um
        set x [expr {($x1 + $x2) / 2.0}]
        foreach y [list [expr {$ylow + 0.3}] [expr {$yshield - 0.3}]] {
            rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
    # the outer two run down to the vss bus; the inner ones extract on vss already
    foreach {x1 x2 xv} {0.0 0.35 0.2  95.65 96.0 95.8} {
        rect metal3 $x1 [expr {$ych + $bus(VSS)}] $x2 $ylow
        via via2 $xv [expr {$ych + $bus(VSS)}]
    }

    # core supplies and biases up to the channel buses
    foreach {net x} {VSS 12 VSS 84 VDD 18 VDD 78 VPOS 40 VGMAX 56} {
        set y [expr {$ych + $bus($net)}]
        rect metal3 [expr {$x - 0.25}] [expr {$hk - 0.5}] [expr {$x + 0.25}] [expr {$y + 0.19}]
        via via2 $x $y
    }

    # ports: buses at the left edge, electrodes and op-amp inputs apart, columns at the top
    foreach net {VSS VDD} {
        pin $net metal2 0 [expr {$ych + $bus($net) - 0.5}] 0.5 [expr {$ych + $bus($net) + 0.5}]
    }
    foreach net {VPOS VGMAX COMP COMPB EHOLD RSTB SEL SELB RNG RNGB} {
        pin $net metal2 0 [expr {$ych + $bus($net) - 0.2}] 0.5 [expr {$ych + $bus($net) + 0.2}]
    }
    foreach k {0 1 2 3} xe {6 30 66 90} xcol {21.19 45.19 50.81 74.81} {
        pin INN$k metal3 [expr {$xe - 0.25}] [expr {$hk - 0.5}] [expr {$xe + 0.25}] $hk
        pin E$k metal3 [expr {$xe - 0.25}] $ych [expr {$xe + 0.25}] [expr {$ych + 0.5}]
        pin COL$k metal2 [expr {$xcol - 0.14}] [expr {$ych + $ytop - 0.5}] [expr {$xcol + 0.14}] [expr {$ych + $ytop}]
    }
    pin NB_TAIL metal3 43.17 0 43.67 0.5
}

drc off
snap internal
draw_core
draw_channel
draw_group
select top cell
save mx_group
gds write mx_group.gds
quit -noprompt
