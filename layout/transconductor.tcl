# make layout-transconductor runs this in Magic from the project root

set output build/layout/transconductor.gds

drc off
snap internal
load transconductor

source layout/geometry.tcl

# centres of cuts on a 10 nm grid, so that their edges stay on the 5 nm grid
proc on_grid {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

proc square {layer x y half {side 1}} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $side
}

proc horizontal {layer y x1 x2 half {side 1}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] $side
}

# via1 over a strip of diffusion metal, from y1 to y2
proc strip_via {x y1 y2 {side 1}} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}] $side
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 $side
}

# via stacks with their landing pads
proc stack12 {x y {side 1}} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}] $side
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}] $side
    square via1 $x $y 0.13 $side
}

proc stack23 {x y {side 1}} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}] $side
    square m3 $x $y 0.17 $side
    square via2 $x $y 0.14 $side
}

proc stack34 {x y {side 1}} {
    set x [on_grid $x]
    set y [on_grid $y]
    square m3 $x $y 0.25 $side
    square m4 $x $y 0.2 $side
    square via3 $x $y 0.16 $side
}

proc stack13 {x y {side 1}} {
    stack12 $x $y $side
    stack23 $x $y $side
}

proc stack24 {x y {side 1}} {
    stack23 $x $y $side
    stack34 $x $y $side
}

# m3 riser from a landing on metal2 at y1 to one at y2
proc riser {x y1 y2 {side 1}} {
    stack23 $x $y1 $side
    stack23 $x $y2 $side
    vertical m3 $x [expr {min($y1, $y2) - 0.17}] [expr {max($y1, $y2) + 0.17}] 0.17 $side
}

# m4 trunk from a landing on metal2 at y1 to one at y2
proc trunk {x y1 y2 {side 1}} {
    stack24 $x $y1 $side
    stack24 $x $y2 $side
    vertical m4 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] 0.2 $side
}

proc bus {y x1 x2 {half 0.2} {side 1}} {
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] $side
}

# one kit device; orient h mirrors it left to right about its own centre
proc place {instance type x y orient args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    load transconductor
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $instance
}

# finger pitch and the offsets of the ring, the gate contacts and the gate
# metal from the edge of the diffusion, as the generator draws them
proc pitch {l} {
    return [expr {max($l, 0.19) + 0.29}]
}

proc polarity {type} {
    return [expr {[string match pfet* $type] ? "p" : "n"}]
}

proc gate_offset {type} {
    return [expr {[polarity $type] == "p" ? 0.32 : 0.275}]
}

proc ring_offset {type} {
    return [expr {[polarity $type] == "p" ? 0.83 : 0.785}]
}

# strip positions from left to right; a mirrored unit starts on the right
proc strips {x nf l {orient 0}} {
    set p [pitch $l]
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        set offset [expr {($k - $nf / 2.0) * $p}]
        lappend list [expr {$orient == "h" ? $x - $offset : $x + $offset}]
    }
    return $list
}

proc fingers {x nf l} {
    set p [pitch $l]
    set list {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend list [expr {$x + ($k + 0.5 - $nf / 2.0) * $p}]
    }
    return $list
}

proc half_width {nf l} {
    return [expr {$nf * [pitch $l] / 2.0 + 0.57}]
}

# one transistor in its own guard ring, with a metal2 bar over each half of
# it; up names the strips that go to the upper bar (the generator's drains are
# the even ones, the first on the left). The generator's metal1 covers the 60%
# of a strip next to its bar, and a negative coverage is anchored at the top.
# Short fingers get a poly bar over their top ends, and every gate gets metal1
# bars over both contact rows.
proc mos {instance type w l nf x y {orient 0} {up even} {ring {viagb 100 viagt 100}}} {
    set h [expr {$w / 2.0}]
    lassign [via_span $w] a b margin
    if {$up == "even"} {
        set drain -60
        set source +60
    } else {
        set drain +60
        set source -60
    }
    place $instance $type $x $y $orient w $w l $l nf $nf guard 1 viadrn $drain viasrc $source {*}$ring

    set list [strips $x $nf $l $orient]
    set k 0
    foreach strip $list {
        set upper [expr {($k % 2 == 0) == ($up == "even")}]
        if {$upper} {
            strip_via $strip [expr {$y + $a}] [expr {$y + $b}]
        } else {
            strip_via $strip [expr {$y - $b}] [expr {$y - $a}]
        }
        incr k
    }
    set left [expr {min([lindex $list 0], [lindex $list end]) - 0.13}]
    set right [expr {max([lindex $list 0], [lindex $list end]) + 0.13}]
    rect m2 $left [expr {$y + $a - $margin}] $right [expr {$y + $b + $margin}]
    rect m2 $left [expr {$y - $b - $margin}] $right [expr {$y - $a + $margin}]

    set g [gate_offset $type]
    set fingers [fingers $x $nf $l]
    set pad [expr {max($nf > 1 ? 0.145 : 0.2, ($l - 0.16) / 2.0 + 0.06)}]
    set first [expr {[lindex $fingers 0] - $pad}]
    set last [expr {[lindex $fingers end] + $pad}]
    foreach sign {1 -1} {
        rect m1 $first [expr {$y + $sign * ($h + $g - 0.115)}] $last [expr {$y + $sign * ($h + $g + 0.115)}]
    }
    if {$l < 0.26 && $nf > 1} {
        rect poly [expr {[lindex $fingers 0] - 0.165}] [expr {$y + $h + 0.11}] \
            [expr {[lindex $fingers end] + 0.165}] [expr {$y + $h + $g + 0.165}]
    }
}

# via1 span on the strips of one half, from the middle outwards; narrow
# fingers keep a shorter gap in the middle
proc via_span {w} {
    set h [expr {$w / 2.0}]
    if {$w >= 3} {
        return [list 0.55 [expr {$h - 0.3}] 0.1]
    }
    if {$w >= 2} {
        return [list 0.35 [expr {$h - 0.15}] 0.1]
    }
    return [list 0.3 [expr {$h - 0.1}] 0.05]
}

# middle of the upper (1) or lower (-1) metal2 bar
proc bar_y {w y sign} {
    lassign [via_span $w] a b
    return [expr {$y + $sign * ($a + $b) / 2.0}]
}

# gate landing and m3 riser to a metal2 bus, from the top (1) or bottom (-1) contact row
proc gate_riser {type w x y ybus {sign 1}} {
    set ygate [expr {$y + $sign * ($w / 2.0 + [gate_offset $type])}]
    stack12 $x $ygate
    riser $x $ygate $ybus
}

# metal1 plate that ties every terminal of a dummy to its ring
proc dummy_plate {w nf l x y type} {
    set edge [expr {[half_width $nf $l] - 0.57 + 0.13}]
    set r [expr {$w / 2.0 + [ring_offset $type] + 0.115}]
    rect m1 [expr {$x - $edge}] [expr {$y - $r}] [expr {$x + $edge}] [expr {$y + $r}]
}

# coupling units, 29.85 um square; the bottom plate contact of an unmirrored
# unit is on its right, so the inner columns face the axis with it
proc mim {instance x y orient} {
    place $instance cap_mim_m3_1 $x $y $orient w 29.85 l 29.85
}

# block of cuts with its metal on both sides
proc cuts {via x1 y1 x2 y2 {side 1}} {
    set layers [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $via]
    foreach layer $layers {
        rect $layer [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}] $side
    }
    rect $via $x1 $y1 $x2 $y2 $side
}

# x at an offset from a unit's centre, counted away from the axis
proc out {x offset side} {
    return [expr {$x + $side * $offset}]
}

# metal2 from the inner edge of a bar to the ring beside it, landing on the
# ring's metal1; sign 1 is the upper bar and top ring side
proc ring_tie {x y w type sign} {
    lassign [via_span $w] a b margin
    set ring [expr {$y + $sign * ($w / 2.0 + [ring_offset $type])}]
    rect m2 [expr {$x - 0.15}] [expr {$y + $sign * $b}] [expr {$x + 0.15}] $ring
    stack12 $x $ring
}

# drain bar joined to the gate landing above or below it
proc diode {x y w type sign} {
    lassign [via_span $w] a b margin
    set gate [expr {$y + $sign * ($w / 2.0 + [gate_offset $type])}]
    stack12 $x $gate
    rect m2 [expr {$x - 0.15}] [expr {$y + $sign * $b}] [expr {$x + 0.15}] $gate
}

# mos capacitor: every strip on one metal2 bar across the middle, tied to the
# ring below, with the gate on metal1 bars over both contact rows
proc moscap {instance type w l nf x y} {
    place $instance $type $x $y 0 w $w l $l nf $nf guard 1 viadrn 100 viasrc 100 viagb 100 viagt 100
    set list [strips $x $nf $l]
    foreach strip $list {
        strip_via $strip [expr {$y - 0.3}] [expr {$y + 0.3}]
    }
    rect m2 [expr {[lindex $list 0] - 0.13}] [expr {$y - 0.35}] [expr {[lindex $list end] + 0.13}] [expr {$y + 0.35}]
    set h [expr {$w / 2.0}]
    set g [gate_offset $type]
    set fingers [fingers $x $nf $l]
    set pad [expr {($l - 0.16) / 2.0 + 0.06}]
    foreach sign {1 -1} {
        rect m1 [expr {[lindex $fingers 0] - $pad}] [expr {$y + $sign * ($h + $g - 0.115)}] \
            [expr {[lindex $fingers end] + $pad}] [expr {$y + $sign * ($h + $g + 0.115)}]
    }
    set ring [expr {$y - $h - [ring_offset $type]}]
    foreach strip $list {
        rect m2 [expr {$strip - 0.15}] $ring [expr {$strip + 0.15}] [expr {$y - 0.3}]
        stack12 $strip $ring
    }
}

# coupling array
# columns from the left: outer left, inner left, inner right, outer right
set column_x {-48.75 -16.25 16.25 48.75}
set column_orient {h 0 h 0}
set array_y {-108.125 -77.125 -46.125 -15.125}
set array_bottom -123.25
set array_units {
    {xcpp1 xcpp2 xcpp3 xcpp4}
    {xcsp1 xcsp2 xcsp3 xcpp5}
    {xcsn1 xcsn2 xcsn3 xcpn5}
    {xcpn1 xcpn2 xcpn3 xcpn4}
}
foreach x $column_x orient $column_orient column $array_units {
    foreach y $array_y instance $column {
        mim $instance $x $y $orient
    }
}

# bottom plates: one piece of metal3 on each side
foreach side {1 -1} {
    rect m3 -32.895 $array_bottom -32.105 0 $side
    foreach upper [lrange $array_y 1 end] lower [lrange $array_y 0 end-1] {
        rect m3 -64.605 [expr {$lower + 15.1}] -0.395 [expr {$upper - 15.1}] $side
    }
}

# top plates: columns joined down their length, and the top units of the two
# columns on each side joined across
foreach side {1 -1} {
    foreach upper [lrange $array_y 1 end] lower [lrange $array_y 0 end-1] {
        rect m4 -51.75 [expr {$lower + 14.7}] -45.75 [expr {$upper - 14.7}] $side
    }
    foreach upper [lrange $array_y 1 2] lower [lrange $array_y 0 1] {
        rect m4 -19.25 [expr {$lower + 14.7}] -13.25 [expr {$upper - 14.7}] $side
    }
    set top [lindex $array_y end]
    rect m4 -33.4 [expr {$top - 3}] -31.6 [expr {$top + 3}] $side
}

# supplies and inputs
# rails down both sides, outside the inputs that continue the bottom plates
set vss_rail 66.1
set vdd_rail 68.1
set input_trunk 64.105
set bottom -272.0
foreach side {1 -1} {
    vertical m3 $vss_rail $bottom -124.0 0.5 $side
    vertical m3 $vdd_rail $bottom -124.0 0.5 $side
}

# metal2 from a row end to a rail, with a block of via2 at the rail
proc to_rail {rail x y1 y2 side} {
    rect m2 [expr {$rail + 0.45}] $y1 $x $y2 $side
    cuts via2 [expr {$rail - 0.35}] [expr {$y1 + 0.05}] [expr {$rail + 0.35}] [expr {$y2 - 0.05}] $side
}

# gate resistors of the folding sources
set y_gate_res -125.0
place xrgpp res_high_po_0p35 -4.84 $y_gate_res 90 w 0.35 l 4.39 guard 1
place xrgpn res_high_po_0p35 4.84 $y_gate_res 90 w 0.35 l 4.39 guard 1
rect m1 -2.7 [expr {$y_gate_res - 0.125}] 2.7 [expr {$y_gate_res + 0.125}]

# folding sources
# left half from the axis outwards; the right half is its mirror image with
# the two devices exchanged, and a dummy ends each side
set y1 -131.5
set gate_bus [dict create gpp -126.6 gpn -127.4]
set fold_bus [dict create foldp -135.55 foldn -136.45]
set fold_nets [dict create xpfp {gpp foldp} xpfn {gpn foldn}]
set count [dict create xpfp 0 xpfn 0]

foreach side {-1 1} {
    set orient [expr {$side > 0 ? "h" : "0"}]
    foreach position {0 1 2 3 4} {
        set x [expr {$side * (5.47 + 10.94 * $position)}]
        set device [lindex {xpfp xpfn} [expr {($position + ($side > 0)) % 2}]]
        dict incr count $device
        lassign [dict get $fold_nets $device] gate drain
        mos ${device}_[dict get $count $device] pfet_01v8 5 0.2 20 $x $y1 $orient even

        gate_riser pfet_01v8 5 [out $x 0.245 $side] $y1 [dict get $gate_bus $gate]
        foreach offset {-2.45 2.45} {
            riser [out $x $offset $side] [bar_y 5 $y1 -1] [dict get $fold_bus $drain]
        }

        # well ring to the source bar
        set tie [out $x 1.225 $side]
        stack12 $tie [expr {$y1 + 3.33}]
        rect m2 [expr {$tie - 0.15}] [expr {$y1 + 2.2}] [expr {$tie + 0.15}] [expr {$y1 + 3.33}]
    }
    mos xpf_dummy pfet_01v8 5 0.2 2 [expr {$side * 55.76}] $y1 $orient even
    dummy_plate 5 2 0.2 [expr {$side * 55.76}] $y1 pfet_01v8
}

# source bar and its metal3 strap over the whole row, ring straps, and the rails
rect m2 -56.82 [expr {$y1 + 0.45}] 56.82 [expr {$y1 + 2.3}]
rect m3 -56.82 [expr {$y1 + 0.6}] 56.82 [expr {$y1 + 2.15}]
for {set x -55.0} {$x <= 55.0} {set x [expr {$x + 2.2}]} {
    square via2 $x [expr {$y1 + 1.375}] 0.14
}
foreach sign {1 -1} {
    horizontal m1 [expr {$y1 + $sign * 3.33}] -56.9 56.9 0.115
}
foreach side {1 -1} {
    to_rail $vdd_rail 56.0 [expr {$y1 + 0.45}] [expr {$y1 + 2.3}] $side
}

# gate buses, fed from the coupling array and the gate resistors
dict for {net y} $gate_bus {
    bus $y -56.0 56.0
}
foreach side {-1 1} net {gpp gpn} {
    rect m4 [expr {47.0 - 0.5}] -122.35 [expr {47.0 + 0.5}] [dict get $gate_bus $net] $side
    stack24 [expr {$side * 47.0}] [dict get $gate_bus $net]
    stack12 [expr {$side * 8.0}] $y_gate_res
    riser [expr {$side * 8.0}] $y_gate_res [dict get $gate_bus $net]
}

# drain buses
dict for {net y} $fold_bus {
    bus $y -60.0 60.0 0.3
}

# output cascodes and sense
# the output of each side drops in metal3 from its pmos cascode to its nmos
# cascode, taking the sense resistor and the feedforward cap on the way
set y2 -141.5
set y_sense -148.0
set y3 -153.5
set vpc_bus -137.25
set cascode_x 54.0
set output_x 54.2

foreach side {-1 1} device {xpcp xpcn} ncascode {xncp xncn} fold {foldp foldn} \
        resistor {xrsp xrsn} cap {xcfp xcfn} {
    set orient [expr {$side > 0 ? "h" : "0"}]
    set x [expr {$side * $cascode_x}]
    mos $device pfet_01v8 5 0.2 24 $x $y2 $orient even
    gate_riser pfet_01v8 5 [out $x 0.245 $side] $y2 $vpc_bus
    foreach offset {-3.43 3.43} {
        riser [out $x $offset $side] [bar_y 5 $y2 1] [dict get $fold_bus $fold]
    }
    stack12 [out $x 4.9 $side] [expr {$y2 + 3.33}]
    riser [out $x 4.9 $side] [expr {$y2 + 3.33}] [dict get $fold_bus $fold]

    mos $ncascode nfet_01v8_lvt 5 0.25 10 $x $y3 $orient odd

    # output line, sense resistor end and feedforward cap
    set xo [expr {$side * $output_x}]
    riser $xo [bar_y 5 $y2 -1] [bar_y 5 $y3 1]
    place $resistor res_high_po_0p35 [expr {$side * 27.925}] $y_sense 90 w 0.35 l 50.56 guard 1
    stack12 $xo $y_sense
    stack23 $xo $y_sense
    place $cap cap_mim_m3_1 [expr {$side * 59.5}] $y_sense [expr {$side > 0 ? "0" : "h"}] w 2.74 l 2.74
    rect m4 57.8 [expr {$y_sense - 0.2}] $output_x [expr {$y_sense + 0.2}] $side
    stack34 $xo $y_sense
}

# sense midpoint
rect m1 -2.7 [expr {$y_sense - 0.125}] 2.7 [expr {$y_sense + 0.125}]

# bias lines of the cascode gates
bus $vpc_bus -55.0 55.0

# error amplifier
# tail source in the middle with the input pair on either side of it, all in
# one vdd well; the mirror load below is one two-finger device whose outer
# drains are cmd (diode) and ctl
mos xcmt pfet_01v8 4 1 2 0 $y2 0 even
mos xcma pfet_01v8_lvt 2 0.5 1 -2.825 $y2 0 even
mos xcmb pfet_01v8_lvt 2 0.5 1 2.825 $y2 h even

# sources of the tail to vdd and its ring, through the folding source bar above
riser 0 [bar_y 4 $y2 1] [bar_y 5 $y1 1]
stack13 0 [expr {$y2 + 2.83}]

# common tail node
foreach side {-1 1} {
    rect m2 1.37 [expr {$y2 - 0.95}] 2.35 [expr {$y2 - 0.45}] $side
}

# cmd and ctl leave the drain bars sideways and drop past the sense strip
foreach side {-1 1} {
    rect m2 3.3 [expr {$y2 + 0.25}] 4.7 [expr {$y2 + 0.95}] $side
    riser [expr {$side * 4.5}] [expr {$y2 + 0.6}] [expr {$y3 + 1.6}]
    rect m2 0.66 [expr {$y3 + 1.45}] 4.5 [expr {$y3 + 1.75}] $side
    rect m2 0.66 [expr {$y3 - 0.16}] 0.92 [expr {$y3 + 1.75}] $side
    strip_via [expr {$side * 0.79}] [expr {$y3 - 0.16}] [expr {$y3 + 0.16}]
}

# sense midpoint to the gate of xcma
stack12 -2.7 $y_sense
stack12 -2.7 [expr {$y2 - 1.32}]
riser -2.7 $y_sense [expr {$y2 - 1.32}]

# vcmo from the gate of xcmb to the right edge
stack12 2.7 [expr {$y2 - 1.32}]
riser 2.7 [expr {$y2 - 1.32}] -145.6
rect m2 2.5 -145.75 69.0 -145.45

# mirror load
place xcl nfet_01v8 0 $y3 0 w 0.42 l 0.5 nf 2 guard 1 viadrn 100 viasrc 100 viagb 100
foreach sign {1 -1} {
    rect m1 -0.625 [expr {$y3 + $sign * 0.37}] 0.625 [expr {$y3 + $sign * 0.6}]
}
rect m1 -0.905 $y3 -0.625 [expr {$y3 + 0.6}]
strip_via 0 [expr {$y3 - 0.16}] [expr {$y3 + 0.16}]
rect m2 -0.13 [expr {$y3 - 0.995}] 0.13 [expr {$y3 + 0.16}]
stack12 0 [expr {$y3 - 0.995}]
rect m1 -0.115 [expr {$y3 - 3.285}] 0.115 [expr {$y3 - 0.995}]

# sense midpoint to the feedforward caps, under the sense strip
foreach side {-1 1} {
    stack23 [expr {$side * 60.5}] -148.55
    rect m2 60.5 -148.7 2.515 -148.4 $side
    rect m2 2.515 -148.7 2.885 [expr {$y_sense + 0.14}] $side
}
stack12 2.7 $y_sense

# nmos cascode gates, sources and rings
set vnc_bus -157.6
set sink_bus [dict create snp -158.45 snn -159.35]
foreach side {-1 1} device {xncp xncn} sink {snp snn} {
    set x [expr {$side * $cascode_x}]
    gate_riser nfet_01v8_lvt 5 [out $x 0.27 $side] $y3 $vnc_bus -1
    foreach offset {-1.35 1.89} {
        riser [out $x $offset $side] [bar_y 5 $y3 -1] [dict get $sink_bus $sink]
    }
    horizontal m1 [expr {$y3 + 3.285}] [expr {$side * 55.0}] [expr {$side * $vss_rail}] 0.115
    foreach y [list [expr {$y3 + 3.285}] [expr {$y3 - 3.285}]] {
        stack13 [expr {$side * $vss_rail}] $y
    }
}
horizontal m1 [expr {$y3 - 3.285}] -$vss_rail $vss_rail 0.115
bus $vnc_bus -55.0 55.0
dict for {net y} $sink_bus {
    bus $y -55.0 55.0 0.3
}

# sinks
set y_sink_res -160.9
set y4 -167.2
set sink_gate_bus [dict create gsp -162.4 gsn -163.2]
place xrgsp res_high_po_0p35 -4.84 $y_sink_res 90 w 0.35 l 4.39 guard 1
place xrgsn res_high_po_0p35 4.84 $y_sink_res 90 w 0.35 l 4.39 guard 1
rect m1 -2.7 [expr {$y_sink_res - 0.125}] 2.7 [expr {$y_sink_res + 0.125}]

set sink_nets [dict create xnsp {gsp snp ssp} xnsn {gsn snn ssn}]
set source_bus [dict create ssp -171.5 ssn -172.7]
set count [dict create xnsp 0 xnsn 0]
foreach side {-1 1} {
    set orient [expr {$side > 0 ? "h" : "0"}]
    foreach position {0 1} x {3.54 10.62} drains {{1.62 2.7} {1.08 2.7}} {
        set x [expr {$side * $x}]
        set device [lindex {xnsp xnsn} [expr {($position + ($side < 0)) % 2}]]
        dict incr count $device
        lassign [dict get $sink_nets $device] gate drain source
        mos ${device}_[dict get $count $device] nfet_01v8 5 0.25 11 $x $y4 $orient odd
        gate_riser nfet_01v8 5 $x $y4 [dict get $sink_gate_bus $gate]
        foreach offset $drains {
            riser [out $x $offset $side] [bar_y 5 $y4 1] [dict get $sink_bus $drain]
        }
        foreach offset {-1.62 -2.7} {
            riser [out $x $offset $side] [bar_y 5 $y4 -1] [dict get $source_bus $source]
        }
    }
    mos xns_dummy nfet_01v8 5 0.25 2 [expr {$side * 15.27}] $y4 $orient odd
    dummy_plate 5 2 0.25 [expr {$side * 15.27}] $y4 nfet_01v8
}
foreach sign {1 -1} {
    horizontal m1 [expr {$y4 + $sign * 3.285}] -$vss_rail $vss_rail 0.115
    foreach side {1 -1} {
        stack13 [expr {$side * $vss_rail}] [expr {$y4 + $sign * 3.285}]
    }
}

# gate buses, fed from the coupling array and the gate resistors
dict for {net y} $sink_gate_bus {
    bus $y -16.6 16.6
}
foreach side {-1 1} net {gsp gsn} {
    rect m4 [expr {16.25 - 0.5}] -122.35 [expr {16.25 + 0.5}] [dict get $sink_gate_bus $net] $side
    stack24 [expr {$side * 16.25}] [dict get $sink_gate_bus $net]
    stack12 [expr {$side * 8.0}] $y_sink_res
    riser [expr {$side * 8.0}] $y_sink_res [dict get $sink_gate_bus $net]
}

# sink degeneration
# five units a side, their tops on the source buses and their bottoms on one vss bar
set y5 -176.9
dict for {net y} $source_bus {
    bus $y -35.0 35.0 0.5
}
foreach side {-1 1} prefix {xrsp xrsn} source {ssp ssn} {
    foreach position {0 1 2 3 4} {
        set x [expr {$side * (3.43 + 6.86 * $position)}]
        place $prefix[expr {$position + 1}] res_high_po_5p73 $x $y5 0 w 5.73 l 1.36 guard 1
        stack12 $x [expr {$y5 + 1.7}]
        riser $x [expr {$y5 + 1.7}] [dict get $source_bus $source]
        cuts via1 [expr {$x - 2.6}] [expr {$y5 - 2.45}] [expr {$x + 2.6}] [expr {$y5 - 0.9}]
    }
}
rect m2 -34.3 [expr {$y5 - 2.5}] 34.3 [expr {$y5 - 0.85}]
foreach side {1 -1} {
    to_rail $vss_rail 34.0 [expr {$y5 - 2.5}] [expr {$y5 - 0.85}] $side
}

# input cascodes
# incm comes from the midpoint of the two input resistors above the row
set y_input_res -182.0
set y6 -189.5
set incm_bus -183.6
set cascode_bus [dict create foldp -184.45 foldn -185.35]
set drain_bus [dict create dinn -193.6 dinp -194.5]
place xrin res_high_po_0p35 -23.63 $y_input_res 90 w 0.35 l 41.97 guard 1
place xrip res_high_po_0p35 23.63 $y_input_res 90 w 0.35 l 41.97 guard 1
rect m1 -2.7 [expr {$y_input_res - 0.125}] 2.7 [expr {$y_input_res + 0.125}]
stack12 -1.6 $y_input_res
rect m2 -1.785 $incm_bus -1.415 $y_input_res
bus $incm_bus -16.0 16.0
foreach side {-1 1} {
    stack12 [expr {$side * 45.6}] $y_input_res
    rect m2 45.6 [expr {$y_input_res - 0.15}] $input_trunk [expr {$y_input_res + 0.15}] $side
    stack23 [expr {$side * $input_trunk}] $y_input_res
}

foreach side {-1 1} device {xicn xicp} drain {foldp foldn} source {dinn dinp} trunk {-9.5 9.5} {
    set orient [expr {$side > 0 ? "h" : "0"}]
    set x [expr {$side * 7.77}]
    mos $device nfet_01v8_lvt 5 0.15 30 $x $y6 $orient odd
    gate_riser nfet_01v8_lvt 5 [out $x 0.24 $side] $y6 $incm_bus
    foreach offset {-3.6 3.6} {
        riser [out $x $offset $side] [bar_y 5 $y6 1] [dict get $cascode_bus $drain]
    }
    foreach offset {-2.88 5.4} {
        riser [out $x $offset $side] [bar_y 5 $y6 -1] [dict get $drain_bus $source]
    }
    trunk $trunk [dict get $fold_bus $drain] [dict get $cascode_bus $drain]
}
dict for {net y} $cascode_bus {
    bus $y -16.0 16.0 0.3
}
foreach sign {1 -1} {
    horizontal m1 [expr {$y6 + $sign * 3.285}] -$vss_rail $vss_rail 0.115
    foreach side {1 -1} {
        stack13 [expr {$side * $vss_rail}] [expr {$y6 + $sign * 3.285}]
    }
}

# input pair
set y7 -200.0
set input_bus [dict create inn -195.3 inp -196.1]
set degeneration_bus [dict create sinn -204.3 sinp -205.8]
set pair_nets [dict create xinn {inn dinn sinn} xinp {inp dinp sinp}]
set count [dict create xinn 0 xinp 0]
foreach side {-1 1} {
    set orient [expr {$side > 0 ? "h" : "0"}]
    foreach position {0 1 2 3 4} {
        set x [expr {$side * (2.97 + 5.94 * $position)}]
        set device [lindex {xinn xinp} [expr {($position + ($side > 0)) % 2}]]
        dict incr count $device
        lassign [dict get $pair_nets $device] gate drain source
        mos ${device}_[dict get $count $device] nfet_01v8_lvt 5 0.15 10 $x $y7 $orient odd
        gate_riser nfet_01v8_lvt 5 [out $x 0.24 $side] $y7 [dict get $input_bus $gate]
        foreach offset {-1.68 1.92} {
            riser [out $x $offset $side] [bar_y 5 $y7 1] [dict get $drain_bus $drain]
        }
        foreach offset {-1.2 1.2} {
            riser [out $x $offset $side] [bar_y 5 $y7 -1] [dict get $degeneration_bus $source]
        }
    }
    mos xin_dummy nfet_01v8_lvt 5 0.15 2 [expr {$side * 30.75}] $y7 $orient odd
    dummy_plate 5 2 0.15 [expr {$side * 30.75}] $y7 nfet_01v8_lvt
}
foreach sign {1 -1} {
    horizontal m1 [expr {$y7 + $sign * 3.285}] -$vss_rail $vss_rail 0.115
    foreach side {1 -1} {
        stack13 [expr {$side * $vss_rail}] [expr {$y7 + $sign * 3.285}]
    }
}
dict for {net y} $drain_bus {
    bus $y -34.0 34.0 0.3
}
bus [dict get $input_bus inn] -$input_trunk 27.0
bus [dict get $input_bus inp] -27.0 $input_trunk
foreach side {-1 1} net {inn inp} {
    stack23 [expr {$side * $input_trunk}] [dict get $input_bus $net]
}
dict for {net y} $degeneration_bus {
    bus $y -32.0 32.0 0.6
}

# input trunks from the bottom plates down the sides
foreach side {-1 1} net {inn inp} {
    rect m3 [expr {$input_trunk - 0.5}] [dict get $input_bus $net] [expr {$input_trunk + 0.5}] -123.0 $side
}

# input degeneration
# the units of the two sides alternate; tops on the source buses, bottoms
# straight down to the tail bar
set y8 -210.2
set y9 -218.5
set ctl_bus -214.3
set count [dict create xrdn 0 xrdp 0]
foreach side {-1 1} {
    foreach position {0 1 2} {
        set x [expr {$side * (3.43 + 6.86 * $position)}]
        set device [lindex {xrdn xrdp} [expr {($position + ($side > 0)) % 2}]]
        dict incr count $device
        set source [expr {$device == "xrdn" ? "sinn" : "sinp"}]
        place ${device}[dict get $count $device] res_high_po_5p73 $x $y8 0 w 5.73 l 1.10 guard 1
        foreach tap [lindex {{1.77 4.17} {7.71 10.11} {16.05 17.5}} $position] {
            set xt [expr {$side * $tap}]
            stack12 $xt [expr {$y8 + 1.55}]
            riser $xt [expr {$y8 + 1.55}] [dict get $degeneration_bus $source]
            stack12 $xt [expr {$y8 - 1.55}]
            riser $xt [expr {$y8 - 1.55}] [bar_y 5 $y9 1]
        }
    }
}

# control part of the tail, split about the axis
foreach side {-1 1} {
    set orient [expr {$side > 0 ? "h" : "0"}]
    set x [expr {$side * 23.1}]
    mos xtailc_[expr {$side > 0 ? "b" : "a"}] nfet_01v8 5 0.15 6 $x $y8 $orient odd
    gate_riser nfet_01v8 5 [out $x 0.24 $side] $y8 $ctl_bus -1
    foreach offset {-0.72 1.2} {
        riser [out $x $offset $side] [bar_y 5 $y8 1] [bar_y 5 $y9 1]
    }
    foreach offset {-1.2 1.2} {
        set tie [out $x $offset $side]
        rect m2 [expr {$tie - 0.15}] [expr {$y8 - 3.285}] [expr {$tie + 0.15}] [expr {$y8 - 2.2}]
        stack12 $tie [expr {$y8 - 3.285}]
    }
    horizontal m1 [expr {$y8 - 3.285}] [expr {$side * 21.1}] [expr {$side * 25.1}] 0.115
    rect m1 23.0 [expr {$y9 + 3.285}] 23.2 [expr {$y8 - 3.285}] $side
}
bus $ctl_bus -24.0 24.0

# tail
set tail_units {{xtail_a -41.43 0} {xtail_b 0 0} {xtail_c 41.43 h}}
foreach unit $tail_units {
    lassign $unit instance x orient
    mos $instance nfet_01v8 5 0.5 51 $x $y9 $orient odd
}
rect m2 -62.1 [expr {$y9 + 0.45}] 62.1 [expr {$y9 + 2.3}]
rect m2 -62.1 [expr {$y9 - 2.3}] 62.1 [expr {$y9 - 0.45}]
foreach side {1 -1} {
    to_rail $vss_rail 61.0 [expr {$y9 - 2.3}] [expr {$y9 - 0.45}] $side
}
foreach sign {1 -1} {
    horizontal m1 [expr {$y9 + $sign * 3.285}] -$vss_rail $vss_rail 0.115
    foreach side {1 -1} {
        stack13 [expr {$side * $vss_rail}] [expr {$y9 + $sign * 3.285}]
    }
}
set ign_bus -222.7
bus $ign_bus -62.0 62.0
foreach x {-58 -50 -42 -34 -26 -19 -10 -2 6 14 22 30 38 46 54} {
    gate_riser nfet_01v8 5 $x $y9 $ign_bus -1
}

# bias
# one nmos row and one pmos row about a channel of bias lines, mos capacitors
# below; the lines of the rows above come down as metal4 trunks beside the axis
set vss_bus -223.6
set yn -229.2
set yp -248.7
set yc -263.2
set vdd_bus -255.5
set vss_bottom -271.2
set track [dict create vdd -234.7 vpc -235.5 pref -236.3 gpb -237.1 vnc -237.9 \
    gsb -238.7 incm -239.5 ctl -240.3 vpcr -241.1 vncr -241.9]
proc track {net} {
    return [dict get $::track $net]
}

rect m2 -66.55 [expr {$vss_bus - 0.3}] 66.55 [expr {$vss_bus + 0.3}]
foreach side {1 -1} {
    cuts via2 [expr {$vss_rail - 0.35}] [expr {$vss_bus - 0.25}] [expr {$vss_rail + 0.35}] [expr {$vss_bus + 0.25}] $side
}

# trunks from the rows above
trunk 0 $y_gate_res [track gpb]
stack12 0 $y_gate_res
trunk -1.0 $vpc_bus [track vpc]
trunk 1.0 [expr {$y2 - 2.32}] [track pref]
stack12 1.0 [expr {$y2 - 2.32}]
trunk -2.0 $vnc_bus [track vnc]
trunk 2.0 $y_sink_res [track gsb]
stack12 2.0 $y_sink_res
trunk -3.0 $incm_bus [track incm]
rect m2 4.5 [expr {$y3 + 1.45}] 6.2 [expr {$y3 + 1.75}]
trunk 6.0 [expr {$y3 + 1.6}] [track ctl]
stack24 6.0 $ctl_bus

# nmos row: vdd to vpcr resistor, ign mirror, vnc diode and the gsb replica
place xrpc res_high_po_1p41 -42.0 $yn 90 w 1 l 32.64 guard 1
stack12 -59.3 $yn
riser -59.3 $yn [track vdd]
stack12 -24.7 $yn
riser -24.7 $yn [track vpcr]

mos xnpc nfet_01v8 3.75 0.5 2 -21.2 $yn 0 even
riser -21.8 [bar_y 3.75 $yn 1] $vss_bus
gate_riser nfet_01v8 3.75 -20.6 $yn $ign_bus
riser -21.2 [bar_y 3.75 $yn -1] [track vpc]

mos xnref nfet_01v8 5 0.5 3 -17.545 $yn 0 even
diode -17.545 $yn 5 nfet_01v8 1
riser -17.545 [expr {$yn + 2.775}] $ign_bus
riser -16.545 [bar_y 5 $yn -1] $vss_bus
mos xnpr nfet_01v8 5 0.5 3 -14.035 $yn 0 odd
gate_riser nfet_01v8 5 -14.035 $yn $ign_bus
riser -13.035 [bar_y 5 $yn 1] $vss_bus
riser -15.035 [bar_y 5 $yn -1] [track pref]
mos xnpb nfet_01v8 5 0.5 6 -9.34 $yn 0 even
gate_riser nfet_01v8 5 -8.945 $yn $ign_bus
riser -7.74 [bar_y 5 $yn 1] $vss_bus
foreach x {-10.34 -11.54} {
    riser $x [bar_y 5 $yn -1] [track gpb]
}
foreach sign {1 -1} {
    horizontal m1 [expr {$yn + $sign * 3.285}] -19.3 -6.4 0.115
}
stack12 -19.0 [expr {$yn + 3.285}]
riser -19.0 [expr {$yn + 3.285}] $vss_bus

mos xncd nfet_01v8_lvt 1.4 0.25 1 8.5 $yn 0 odd {viagb 100}
diode 8.5 $yn 1.4 nfet_01v8_lvt -1
riser 8.5 [expr {$yn - 0.975}] [track vnc]
rect m2 8.1 [bar_y 1.4 $yn 1] 9.75 [expr {$yn + 0.65}]
riser 9.6 [expr {$yn + 0.45}] [track vncr]

mos xncr nfet_01v8_lvt 2.8 0.25 1 10.7 $yn 0 even {viagb 100}
rect m1 8.5 [expr {$yn + 1.4 + 0.16}] 10.7 [expr {$yn + 1.4 + 0.39}]
rect m1 8.5 [expr {$yn + 0.7 + 0.16}] 8.73 [expr {$yn + 1.4 + 0.39}]
riser 10.45 [bar_y 2.8 $yn 1] [track gsb]
rect m2 11.0 [expr {$yn - 1.35}] 11.95 [expr {$yn - 0.25}]

mos xnsr nfet_01v8 3.05 0.25 2 13.1 $yn 0 odd
rect m2 11.65 [expr {$yn - 1.35}] 11.95 [expr {$yn + 1.325}]
rect m2 11.65 [expr {$yn + 0.45}] 12.7 [expr {$yn + 1.325}]
gate_riser nfet_01v8 3.05 13.37 $yn [track gsb] -1
rect m2 13.0 [expr {$yn - 1.325}] 16.5 [expr {$yn - 0.45}]
cuts via1 15.65 [expr {$yn - 1.225}] 16.4 [expr {$yn - 0.55}]

place xrsr res_high_po_5p73 21.6 $yn 90 w 5.73 l 8.24 guard 1
stack12 26.7 $yn
riser 26.7 $yn $vss_bus

mos xclp nfet_01v8 2 1 1 30.3 $yn 0 even
riser 29.7 [bar_y 2 $yn 1] [track vdd]
riser 30.9 [bar_y 2 $yn -1] [track ctl]
rect m1 30.3 [expr {$yn + 1.16}] 32.1 [expr {$yn + 1.39}]
stack12 31.9 [expr {$yn + 1.275}]
riser 31.9 [expr {$yn + 1.275}] [track vnc]

place xrnc res_high_po_1p41 44.0 $yn 90 w 1 l 17.28 guard 1
stack12 34.4 $yn
riser 34.4 $yn [track vncr]
stack12 53.6 $yn
riser 53.6 $yn $vss_bus

# bias lines
foreach {net x1 x2} {vdd -68.55 44.1 vpc -50.8 53.0 pref -15.3 40.0 gpb -29.0 49.6 vnc -2.2 36.0 \
        gsb 1.8 26.2 incm -3.2 45.8 ctl -9.1 31.2 vpcr -24.9 54.1 vncr 9.4 34.6} {
    bus [track $net] $x1 $x2
}
stack23 -$vdd_rail [track vdd]

# pmos row: mos capacitors on vpc and gpb, pref mirror, gpb replica and the vpc diode
moscap xdcpc pfet_01v8 10 10 2 -50.5 $yp
moscap xdcpb pfet_01v8 10 10 2 -28.78 $yp
foreach sign {1 -1} {
    horizontal m1 [expr {$yp + $sign * 5.83}] -61.36 -17.92 0.115
}
stack12 -50.5 [expr {$yp + 5.32}]
riser -50.5 [expr {$yp + 5.32}] [track vpc]
stack12 -28.78 [expr {$yp + 5.32}]
riser -28.78 [expr {$yp + 5.32}] [track gpb]

mos xppr pfet_01v8 5 1 8 12.5 $yp 0 odd
diode 15.0 $yp 5 pfet_01v8 1
riser 15.0 [expr {$yp + 2.82}] [track pref]
mos xpsb pfet_01v8 4.5 1 8 24.46 $yp 0 odd
gate_riser pfet_01v8 4.5 23.815 $yp [track pref]
riser 25.86 [bar_y 4.5 $yp 1] [track gsb]
mos xpnc pfet_01v8 5 1 4 33.84 $yp 0 odd
gate_riser pfet_01v8 5 33.195 $yp [track pref]
riser 35.8 [bar_y 5 $yp 1] [track vnc]
mos xpic pfet_01v8 3 1 2 39.35 $yp 0 odd
gate_riser pfet_01v8 3 38.705 $yp [track pref]
riser 39.8 [bar_y 3 $yp 1] [track incm]
foreach {x w} {8.0 5 10.6 5 14.4 5 17.0 5 20.0 4.5 22.2 4.5 26.7 4.5 29.0 4.5 31.5 5 36.1 5 38.0 3 40.5 3} {
    ring_tie $x $yp $w pfet_01v8 -1
    rect m2 [expr {$x - 0.15}] $vdd_bus [expr {$x + 0.15}] [expr {$yp - $w / 2.0 - 0.83}]
}

mos xpfr pfet_01v8 5.325 0.2 4 43.26 $yp 0 odd
gate_riser pfet_01v8 5.325 43.015 $yp [track gpb]
riser 43.9 [bar_y 5.325 $yp -1] [track vdd]
ring_tie 42.2 $yp 5.325 pfet_01v8 -1
rect m2 44.2 [expr {$yp + 0.45}] 47.7 [expr {$yp + 0.85}]

mos xpcr pfet_01v8 3.75 0.2 4 48.6 $yp 0 even
gate_riser pfet_01v8 3.75 47.865 $yp [track vpc]
riser 49.4 [bar_y 3.75 $yp -1] [track gpb]
ring_tie 48.9 $yp 3.75 pfet_01v8 1

mos xpcd pfet_01v8 3.3 0.2 1 52.765 $yp 0 even
diode 52.765 $yp 3.3 pfet_01v8 1
riser 52.765 [expr {$yp + 1.97}] [track vpc]
rect m2 53.0 [expr {$yp - 1.45}] 54.1 [expr {$yp - 0.45}]
riser 53.9 [expr {$yp - 0.95}] [track vpcr]
ring_tie 52.765 $yp 3.3 pfet_01v8 -1

# supply lines of the pmos row and the capacitors
rect m2 -68.55 [expr {$vdd_bus - 0.5}] 68.55 [expr {$vdd_bus + 0.5}]
rect m2 -66.55 [expr {$vss_bottom - 0.4}] 66.55 [expr {$vss_bottom + 0.4}]
foreach side {1 -1} {
    cuts via2 [expr {$vdd_rail - 0.35}] [expr {$vdd_bus - 0.45}] [expr {$vdd_rail + 0.35}] [expr {$vdd_bus + 0.45}] $side
    cuts via2 [expr {$vss_rail - 0.35}] [expr {$vss_bottom - 0.35}] [expr {$vss_rail + 0.35}] [expr {$vss_bottom + 0.35}] $side
}
foreach x {-60.79 -50.5 -40.21 -39.07 -28.78 -18.49} {
    rect m2 [expr {$x - 0.15}] $vdd_bus [expr {$x + 0.15}] [expr {$yp - 5.83}]
}

# capacitor row: the integrating capacitor with its series resistor, and the
# decoupling of vnc, gsb and incm
moscap xcz nfet_01v8 11.75 10 4 -40.0 $yc
moscap xdcnc nfet_01v8 10 10 2 3.66 $yc
moscap xdcsb nfet_01v8 10 10 2 25.86 $yc
moscap xdcic nfet_01v8 10 10 2 48.06 $yc
foreach {x w} {-60.58 11.75 -50.29 11.75 -40.0 11.75 -29.71 11.75 -19.42 11.75 \
        -6.63 10 3.66 10 13.95 10 15.57 10 25.86 10 36.15 10 37.77 10 48.06 10 58.35 10} {
    rect m2 [expr {$x - 0.15}] $vss_bottom [expr {$x + 0.15}] [expr {$yc - $w / 2.0 - 0.785}]
}
place xrz res_high_po_1p41 -12.5 $yc 90 w 1 l 4.06 guard 1
stack12 -20.0 [expr {$yc + 6.15}]
rect m2 -20.0 [expr {$yc + 6.0}] -16.0 [expr {$yc + 6.3}]
rect m2 -16.3 $yc -16.0 [expr {$yc + 6.3}]
stack12 -16.15 $yc
stack12 -8.9 $yc
stack24 -8.9 $yc
trunk -8.9 $yc [track ctl]
foreach {x net} {3.66 vnc 25.86 gsb 45.6 incm} {
    set cap [dict get {vnc 3.66 gsb 25.86 incm 48.06} $net]
    set y [expr {$yc + 5.275}]
    stack12 $cap $y
    stack24 $cap $y
    rect m4 [expr {min($x, $cap) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $cap) + 0.2}] [expr {$y + 0.2}]
    vertical m4 $x $y [track $net] 0.2
    stack24 $x [track $net]
}

# ports
# in the order of the subcircuit
bus $ign_bus 62.0 69.0
pin vdd m3 [expr {-$vdd_rail - 0.5}] $bottom [expr {-$vdd_rail + 0.5}] [expr {$bottom + 0.5}]
pin vss m3 [expr {-$vss_rail - 0.5}] $bottom [expr {-$vss_rail + 0.5}] [expr {$bottom + 0.5}]
pin inp m3 64.105 -0.5 64.605 0
pin inn m3 -64.605 -0.5 -64.105 0
foreach side {1 -1} name {outn outp} {
    set x [expr {$side * $output_x}]
    pin $name m3 [expr {$x - 0.17}] -147.0 [expr {$x + 0.17}] -146.5
}
pin vcmo m2 68.6 -145.75 69.0 -145.45
pin ign m2 68.6 [expr {$ign_bus - 0.2}] 69.0 [expr {$ign_bus + 0.2}]

select top cell
gds write $output
quit -noprompt
