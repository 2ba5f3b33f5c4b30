# make layout-switch_bank runs this in Magic from the project root

set output build/layout/switch_bank.gds

drc off
snap internal
load switch_bank

source layout/geometry.tcl

proc square {layer x y half {side 1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $side
}

# via1 over a strip of diffusion metal, from y1 to y2
proc strip_via {x y1 y2 {side 1}} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}] $side
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 $side
}

# via stacks with their landing pads
proc stack12 {x y {side 1}} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}] $side
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}] $side
    square via1 $x $y 0.13 $side
}

proc stack23 {x y {side 1}} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}] $side
    square m3 $x $y 0.17 $side
    square via2 $x $y 0.14 $side
}

proc stack13 {x y {side 1}} {
    stack12 $x $y $side
    stack23 $x $y $side
}

proc stack34 {x y {side 1}} {
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.19}] [expr {$x + 0.17}] [expr {$y + 0.19}] $side
    square m4 $x $y 0.2 $side
    square via3 $x $y 0.16 $side
}

# one kit device, centred on (x, y); h mirrors it left to right
proc device {instance type w nf x y {orient 0} {m 1} {source 100} {drain 100}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l 0.15 nf $nf m $m guard 1 viagb 100 viasrc $source viadrn $drain]
    load switch_bank
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $instance
}

# poly bar over the top ends of the fingers, a metal1 bar over the top contacts and
# one over the bottom contacts, which are too small to stand alone; the bottom bar
# of a two-finger device grows outwards, clear of its source strip
proc gate_bar {x y w nf pad_bottom pad_top {side 1}} {
    set half [expr {0.24 * $nf + 0.165}]
    rect poly [expr {$x - $half}] [expr {$y + $w / 2.0 + 0.11}] \
        [expr {$x + $half}] [expr {$y + $pad_top + 0.05}] $side
    set half [expr {0.24 * $nf - 0.095}]
    rect m1 [expr {$x - $half}] [expr {$y + $pad_bottom}] [expr {$x + $half}] [expr {$y + $pad_top}] $side
    set first [expr {$x - 0.24 * ($nf - 1) - 0.145}]
    set last [expr {$x + 0.24 * ($nf - 1) - 0.48 * (1 - $nf % 2) + 0.145}]
    if {$nf == 2} {
        set first [expr {$first - 0.3}]
    }
    if {$nf > 1} {
        rect m1 $first [expr {$y - $pad_top}] $last [expr {$y - $pad_bottom}] $side
    }
}

# integration row: left half drives outp, right half is its mirror image on outn;
# neighbours share a side of their guard rings
set row_x {-11.985 -8.925 -5.865 -2.805}
set phase_bus {phi_ip 3.2 phi_qp 4.0 phi_qn 4.8 phi_in 5.6}
set track {csip -3.2 csqp -4.0 csqn -4.8 csin -5.6}
set row_left {{xip_p phi_ip csip} {xqp_p phi_qp csqp} {xqn_p phi_qn csqn} {xin_p phi_in csin}}
set row_right {{xip_n phi_ip csin} {xqp_n phi_qp csqn} {xqn_n phi_qn csqp} {xin_n phi_in csip}}
set drops {}

foreach side {1 -1} devices [list $row_left $row_right] {
    foreach x $row_x entry $devices {
        lassign $entry instance phase leg
        if {$side == 1} {
            device $instance nfet_01v8_lvt 3 4 $x 0 0 1 -60 +60
        } else {
            device $instance nfet_01v8_lvt 3 4 [expr {-$x}] 0 h 1 -60 +60
        }
        gate_bar $x 0 3 4 1.66 1.89 $side

        # output strips 1 and 3, leg strips 0, 2 and 4
        foreach strip {-0.48 0.48} {
            strip_via [expr {$x + $strip}] 0.55 1.15 $side
        }
        rect m2 [expr {$x - 1.19}] -1.25 [expr {$x + 1.09}] -0.45 $side
        foreach strip {-0.96 0 0.96} {
            strip_via [expr {$x + $strip}] -1.15 -0.55 $side
        }

        # leg down to its track
        set leg_x [expr {$x - 0.96}]
        stack23 $leg_x -0.85 $side
        set leg_y [dict get $track $leg]
        vertical m3 $leg_x $leg_y -0.68 0.17 $side
        stack23 $leg_x $leg_y $side
        lappend drops $leg [expr {$side * $leg_x}]

        # gate up to its phase bus
        set gate_x [expr {$x + 0.24}]
        stack13 $gate_x 1.775 $side
        set bus_y [dict get $phase_bus $phase]
        vertical m3 $gate_x 1.61 [expr {$bus_y + 0.19}] 0.17 $side
        stack34 $gate_x $bus_y $side
    }

    # output bus and riser
    rect m2 [expr {[lindex $row_x 0] - 1.09}] 0.45 -0.09 1.25 $side
    strip_via -0.22 0.55 1.15 $side
    vertical m3 -0.95 0.45 18.6 0.25 $side
    stack23 -0.95 0.85 $side
}

# dump switch: four single-finger devices stacked on the axis, so that its
# two sides are exact mirror images and outp and outn see the same junctions
set dump_y 7.635
device xdump nfet_01v8_lvt 4 1 0 $dump_y 0 4 50 50
foreach center {0 5.09 10.18 15.27} {
    if {$center != 0} {
        foreach side {1 -1} {
            strip_via -0.22 [expr {$center - 0.25}] [expr {$center + 0.25}] $side
            rect m2 -1.25 [expr {$center - 0.3}] -0.09 [expr {$center + 0.3}] $side
            stack23 -0.95 $center $side
        }
    }
}
foreach gap {-2.275 2.545 7.635 12.725 17.545} {
    if {$gap == -2.275 || $gap == 17.545} {
        stack13 0 $gap
    } else {
        rect m1 -0.16 [expr {$gap - 0.4}] 0.16 [expr {$gap + 0.4}]
        stack12 0 [expr {$gap - 0.27}]
        stack12 0 [expr {$gap + 0.27}]
        rect m2 -0.185 [expr {$gap - 0.415}] 0.185 [expr {$gap + 0.415}]
        stack23 0 $gap
    }
}
vertical m3 0 -2.44 18.6 0.17

# row and dump substrate straps; the row strap stops short of the axis, where the
# bottom gate contact of the dump switch sits on its line
foreach side {1 -1} {
    rect m1 -14.4 -2.40 -0.70 -2.17 $side
    rect m1 -1.35 -2.9 -0.70 -2.17 $side
}

# phase buses over the whole row
foreach {phase y} $phase_bus {
    rect m4 -14.4 [expr {$y - 0.2}] 13.6 [expr {$y + 0.2}]
}

# leg tracks between the row and the gates
foreach {leg y} $track {
    set positions {}
    foreach {name x} $drops {
        if {$name == $leg} {lappend positions $x}
    }
    set x1 [expr {min([lindex $positions 0], [lindex $positions 1]) - 0.2}]
    set x2 [expr {max([lindex $positions 0], [lindex $positions 1]) + 0.2}]
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# reset and read gates, one column per leg; each reset switch is split in two rows
set column_x {-7.47 -2.49 2.49 7.47}
set column_leg {csip csqp csqn csin}
set column_if {ifip ifqp ifqn ifin}
set column_tag {ip qp qn in}
set row_y {reset_a -9.17 reset_b -14.74 read_n -20.31 read_p -26.865}
set bottom -30.35
set inverter_x -12.1
set read_track -13.3
set readb_track -10.2

foreach x $column_x leg $column_leg tag $column_tag {
    foreach {row y} $row_y {
        switch $row {
            reset_a {device xrs_${tag}_a nfet_01v8_lvt 4 8 $x $y 0 1 -60 +60}
            reset_b {device xrs_${tag}_b nfet_01v8_lvt 4 8 $x $y 0 1 -60 +60}
            read_n {device xrd_${tag}_n nfet_01v8 4 8 $x $y 0 1 -60 +60}
            read_p {device xrd_${tag}_p pfet_01v8 4 8 $x $y 0 1 -60 +60}
        }

        # leg on the inner strips, pin or vcmo on the others
        foreach strip {-1.44 -0.48 0.48 1.44} {
            strip_via [expr {$x + $strip}] [expr {$y + 0.55}] [expr {$y + 1.45}]
        }
        rect m2 [expr {$x - 1.57}] [expr {$y + 0.4}] [expr {$x + 1.57}] [expr {$y + 1.6}]
        stack23 $x [expr {$y + 1.0}]
        foreach strip {-1.92 -0.96 0 0.96 1.92} {
            strip_via [expr {$x + $strip}] [expr {$y - 1.45}] [expr {$y - 0.55}]
        }
        rect m2 [expr {$x - 2.05}] [expr {$y - 1.6}] [expr {$x + 2.05}] [expr {$y - 0.4}]
        if {[string match read* $row]} {
            stack23 [expr {$x - 1.2}] [expr {$y - 1.0}]
        }
    }

    set top [dict get $track $leg]
    vertical m3 $x $bottom $top 0.17
    stack23 $x $top
    vertical m3 [expr {$x - 1.2}] $bottom [expr {[dict get $row_y read_n] - 0.835}] 0.17
}

# gate lines along each row
foreach {row y} $row_y {
    if {$row == "read_p"} {
        set pad_bottom 2.205
        set pad_top 2.435
        set line_left [expr {$readb_track - 0.2}]
    } else {
        set pad_bottom 2.16
        set pad_top 2.39
        set line_left -14.4
    }
    foreach x $column_x {
        gate_bar $x $y 4 8 $pad_bottom $pad_top
    }
    rect m1 $line_left [expr {$y + $pad_bottom}] 9.37 [expr {$y + $pad_top}]
}

set y_reset_a [dict get $row_y reset_a]
set y_reset_b [dict get $row_y reset_b]
set y_read_n [dict get $row_y read_n]
set y_read_p [dict get $row_y read_p]

# join the two reset gate lines
rect m1 -14.4 [expr {$y_reset_b + 2.16}] -14.17 [expr {$y_reset_a + 2.39}]

# vcmo lines of the reset rows
foreach y [list $y_reset_a $y_reset_b] {
    rect m2 -9.52 [expr {$y - 1.6}] 11.8 [expr {$y - 0.4}]
    stack23 11.62 [expr {$y - 1.0}]
}
vertical m3 11.62 [expr {$y_reset_b - 1.165}] [expr {$y_reset_a - 0.835}] 0.17

# local inverter for readb
device xrdn nfet_01v8 2 2 $inverter_x $y_read_n
device xrdp pfet_01v8 4 2 $inverter_x $y_read_p

gate_bar $inverter_x $y_read_n 2 2 1.16 1.39
rect m1 [expr {$inverter_x + 0.095}] [expr {$y_read_n + 1.16}] [expr {$inverter_x + 0.385}] [expr {$y_read_n + 2.39}]
gate_bar $inverter_x $y_read_p 4 2 2.205 2.435
rect m1 [expr {$read_track - 0.16}] [expr {$y_read_p + 2.205}] [expr {$inverter_x + 0.385}] [expr {$y_read_p + 2.435}]

# read down to the pmos gate
stack13 $read_track [expr {$y_read_n + 2.275}]
stack13 $read_track [expr {$y_read_p + 2.32}]
vertical m3 $read_track [expr {$y_read_p + 2.32}] [expr {$y_read_n + 2.275}] 0.17

# readb from the middle strips to the read pmos gates
strip_via $inverter_x [expr {$y_read_n + 0.2}] [expr {$y_read_n + 0.8}]
rect m2 [expr {$inverter_x - 0.13}] [expr {$y_read_n + 0.15}] [expr {$readb_track + 0.185}] [expr {$y_read_n + 0.85}]
stack23 $readb_track [expr {$y_read_n + 0.5}]
strip_via $inverter_x [expr {$y_read_p + 0.6}] [expr {$y_read_p + 1.4}]
rect m2 [expr {$inverter_x - 0.13}] [expr {$y_read_p + 0.55}] [expr {$readb_track + 0.185}] [expr {$y_read_p + 1.45}]
stack23 $readb_track [expr {$y_read_p + 1.0}]
stack13 $readb_track [expr {$y_read_p + 2.32}]
vertical m3 $readb_track [expr {$y_read_p + 0.835}] [expr {$y_read_n + 0.665}] 0.17

# inverter sources to their rings
foreach {y w nf strap} [list $y_read_n 2 2 -1.785 $y_read_p 4 2 -2.83] {
    set half [expr {$w / 2.0}]
    set edge [expr {0.24 * $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i 2} {
        lappend strips [expr {$inverter_x - $edge + 0.48 * $i}]
    }
    foreach strip $strips {
        strip_via $strip [expr {$y - $half + 0.2}] [expr {$y - 0.2}]
    }
    rect m2 [expr {[lindex $strips 0] - 0.13}] [expr {$y - $half + 0.15}] \
        [expr {[lindex $strips end] + 0.13}] [expr {$y - 0.15}]
    set last [lindex $strips end]
    rect m1 [expr {$last - 0.115}] [expr {$y + $strap - 0.115}] [expr {$last + 0.115}] [expr {$y - $half}]
}
rect m1 [expr {$inverter_x + 0.365}] [expr {$y_read_n - 2.9}] [expr {$inverter_x + 1.0}] [expr {$y_read_n - 1.67}]

# supply straps
foreach y [list $y_reset_a $y_reset_b $y_read_n] {
    rect m1 -13.3 [expr {$y - 2.9}] 10.6 [expr {$y - 2.67}]
}
rect m1 10.3 [expr {$y_read_n - 2.9}] 10.6 -2.17
rect m1 -13.7 [expr {$y_read_p - 2.945}] 11.2 [expr {$y_read_p - 2.715}]
rect nwell [expr {$inverter_x - 1.795}] [expr {$y_read_p - 3.095}] 10.225 [expr {$y_read_p + 3.095}]

# ports, in the order of the subcircuit
pin vdd m1 -14.4 [expr {$y_read_p - 2.945}] -13.7 [expr {$y_read_p - 2.715}]
pin vss m1 -14.4 -2.40 -13.6 -2.17
pin outp m3 -1.2 18.1 -0.7 18.6
pin outn m3 0.7 18.1 1.2 18.6
set leg_x [dict create]
set if_x [dict create]
foreach leg $column_leg name $column_if x $column_x {
    dict set leg_x $leg $x
    dict set if_x $name [expr {$x - 1.2}]
}
foreach leg {csip csin csqp csqn} {
    set x [dict get $leg_x $leg]
    pin $leg m3 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] [expr {$bottom + 0.5}]
}
foreach name {ifip ifin ifqp ifqn} {
    set x [dict get $if_x $name]
    pin $name m3 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] [expr {$bottom + 0.5}]
}
pin vcmo m3 11.45 [expr {$y_reset_b - 1.165}] 11.79 [expr {$y_reset_b - 0.665}]
foreach phase {phi_ip phi_qn phi_in phi_qp} {
    set y [dict get $phase_bus $phase]
    pin $phase m4 -14.4 [expr {$y - 0.2}] -13.9 [expr {$y + 0.2}]
}
pin dump m3 -0.17 18.1 0.17 18.6
pin read m1 -14.4 [expr {$y_read_n + 2.16}] -13.9 [expr {$y_read_n + 2.39}]
pin reset m1 -14.4 [expr {$y_reset_a + 2.16}] -13.9 [expr {$y_reset_a + 2.39}]

select top cell
gds write $output
quit -noprompt
