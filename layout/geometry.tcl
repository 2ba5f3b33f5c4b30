# Geometry helpers shared by the layout scripts, which source this file from the project root.
# Every coordinate is in um; side -1 mirrors x about the block's axis.

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2 {side 1}} {
    set xa [expr {$side * $x1}]
    set xb [expr {$side * $x2}]
    box values [um [expr {min($xa, $xb)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($xa, $xb)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc vertical {layer x y1 y2 half {side 1}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 $side
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
