proc u {x} { return "[format %.3f $x]um" }

proc boxum {x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
}

proc rect {layer x1 y1 x2 y2} {
    boxum [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# instance of a drawn cell at x y, orient as getcell takes it ("h" mirrors about the y axis)
proc place {cell name x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orient child 0 0 parent [u $x] [u $y]
    }
    identify $name
    select clear
}

# device from the kit generator, placed again by its own origin
proc dev {name kind x y {orient ""} args} {
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {k v} $args { dict set p $k $v }
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
    set def [instance list celldef $name]
    select cell $name
    delete
    place $def $name $x $y $orient
}

# contact centred at x y: mcon via1 via2 via3
proc via {type x y {w 0} {h 0}} {
    set min [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $type]
    if {$w < $min} { set w $min }
    if {$h < $min} { set h $min }
    boxum [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
    sky130::${type}_draw
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    boxum $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc hline {layer x1 x2 y {w 0.4}} {
    rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]
}

proc vline {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2
}

# metal1 up to metal3
proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

# tap strip with its metal1 rail, 0.5 um tall, centred at y
proc tap {kind x1 x2 y} {
    set diff [dict get {p psubdiff n nsubdiff} $kind]
    set cont [dict get {p psubdiffcont n nsubdiffcont} $kind]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# mim by the lower-left corner of its capm
# the ear (the bottom-plate via3 column) is drawn with end_spacing 0.25 instead of the kit's 1.2,
# which still keeps 0.4 um between the two metal4 plates and gives every cap 0.95 um of width
proc mim {name x1 y1 w l} {
    dev $name cap_mim_m3_1 [expr {$x1 + $w / 2.0 + 0.255}] [expr {$y1 + $l / 2.0}] "" \
        w $w l $l end_spacing 0.25
}

# mos with a tap ring, its geometry kept for the accessors below
# offsets measured on the generator's output, where a single gate contact moves the body off centre
proc fet {name kind x y w l {nf 1} {top 1} {bot 1}} {
    dev $name $kind $x $y "" w $w l $l nf $nf guard 1 topc $top botc $bot
    set pmos [string match p* $kind]
    set contact [expr {$pmos ? 0.355 : 0.31}]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    if {$top + $bot == 2} {
        set half_y [expr {$w / 2.0 + 0.56 + $contact}]
    } else {
        set half_y [expr {$w / 2.0 + ($pmos ? 0.74 : 0.715)}]
    }
    set ::fet($name) [dict create x $x y $y w $w nf $nf \
        body [expr {$y + ($bot - $top) * $shift}] pad [expr {$pmos ? 0.32 : 0.275}] \
        pitch [expr {$l + 0.29}] half_x [expr {$nf * ($l + 0.29) / 2.0 + 0.655}] half_y $half_y]
}

proc param {name key} { dict get $::fet($name) $key }

# x of source/drain strip i, counted from the left
proc strip {name i} {
    expr {[param $name x] + ($i - [param $name nf] / 2.0) * [param $name pitch]}
}

proc body {name} { param $name body }

# gate pad centre of finger j, and its y on side t or b
proc gate_x {name {j 0}} {
    expr {[param $name x] + ($j - ([param $name nf] - 1) / 2.0) * [param $name pitch]}
}

proc gate_y {name side} {
    set d [expr {[param $name w] / 2.0 + [param $name pad]}]
    expr {$side eq "t" ? [param $name body] + $d : [param $name body] - $d}
}

# centre line of a ring bar: l r b t
proc ring {name side} {
    switch $side {
        l { expr {[param $name x] - [param $name half_x] + 0.085} }
        r { expr {[param $name x] + [param $name half_x] - 0.085} }
        b { expr {[param $name y] - [param $name half_y] + 0.085} }
        t { expr {[param $name y] + [param $name half_y] - 0.085} }
    }
}

# manhattan path of width w through x y pairs
proc line {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}
