proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# metal levels joined by the via below each
set metals {metal1 metal2 metal3 metal4 metal5 metal6}
set vias {via1 via2 via3 via4 via5}

# a stack of vias from metal level lo to hi, centred on x y, each cut area a square of side
proc stack {x y lo hi {side 0.8}} {
    global metals vias
    set h [expr {$side / 2.0}]
    for {set level $lo} {$level < $hi} {incr level} {
        set pad [expr {$level >= 4 ? $h + 0.5 : $h + 0.15}]
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect [lindex $metals $level] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        set cut [expr {$level >= 5 ? $h + 0.2 : $h}]
        rect [lindex $vias [expr {$level - 1}]] [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# device cells from the kit's generators, made once in a scratch cell
load parts -silent
proc device {name args} {
    box 0 0 0 0
    magic::gencell {*}$args
    select cell $name
    set cell [lindex [lindex [what -list] 2] 0 1]
    select clear
    return $cell
}
set clamp [device clamp sg13g2::sg13_hv_nmos clamp w 5 l 0.45 nf 8 guard 1 topc 1 botc 0 set_y_to_guard 1.0]
set peak [device peak sg13g2::sg13_hv_pmos peak w 5 l 0.4 nf 8 guard 1 topc 1 botc 0 set_y_to_guard 1.0]
set sense [device sense sg13g2::sg13_hv_pmos sense w 1 l 6 nf 1 guard 1 topc 1 botc 0 set_y_to_guard 1.0]
set shunt [device shunt sg13g2::sg13_hv_pmos shunt w 10 l 0.5 nf 2 guard 1 topc 1 botc 0 set_y_to_guard 1.0]
set stage [device stage sg13g2::sg13_hv_nmos stage w 5 l 1 nf 2 guard 1 topc 1 botc 0 set_y_to_guard 1.0]
set plate [device plate sg13g2::cap_cmim plate w 36.5 l 36.5 wmax 75 lmax 75]
set reservoir [device reservoir sg13g2::cap_cmim reservoir w 64.5 l 64.5 wmax 75 lmax 75]
set kick [device kick sg13g2::cap_cmim kick w 12.9 l 12.9 wmax 75 lmax 75]
set segment [device segment sg13g2::rhigh segment w 0.5 l 56 bar 0 guard 0]

load core -silent

# A finger device at cx cy: pitch and fingers give the contact columns, the even ones drains.
# Columns carry the generator's via1 and metal2; drains and sources are strapped on metal3
# above and below the middle, gate pads on metal2 along the top, and the guard ring is tapped
# at the top (body on the drain), at the bottom (on the source) or at the bottom alone (tap).
proc fingers {cx cy pitch nf collo colhi padlo ringlo body {diode 1}} {
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set xn [expr {$cx + $nf * $pitch / 2.0}]
    set gatelo [expr {$cy + $padlo + 0.12}]
    set gatehi [expr {$gatelo + 0.4}]
    set middle [expr {$cy + ($collo + $colhi) / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        if {$nf == 1} {
            set lo [expr {$cy + $collo + 0.05}]
            set hi [expr {$cy + $colhi - 0.05}]
        } elseif {$i % 2 == 0} {
            set lo [expr {$middle + 0.25}]
            set hi [expr {$cy + $colhi - 0.1}]
        } else {
            set lo [expr {$cy + $collo + 0.1}]
            set hi [expr {$middle - 0.25}]
        }
        rect metal2 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
        rect via2 [expr {$x - 0.1}] [expr {$lo + 0.05}] [expr {$x + 0.1}] [expr {$hi - 0.05}]
    }
    rect metal2 $x0 $gatelo $xn $gatehi
    set ringtop [expr {$cy + $ringlo}]
    set ringbottom [expr {$cy - $ringlo}]
    set top [expr {$diode ? $gatehi + 0.05 : $cy + $colhi - 0.05}]
    if {$nf == 1} {
        set drain [list [expr {$x0 - 0.35}] [expr {$cy + $collo}] [expr {$x0 + 0.75}] $top]
        set source [list [expr {$xn - 0.35}] [expr {$cy + $collo}] [expr {$xn + 0.35}] [expr {$cy + $colhi}]]
        set tapx [expr {$xn - 0.8}]
        set last [expr {$x0 + 0.5}]
    } else {
        set drain [list [expr {$x0 - 0.35}] [expr {$middle + 0.2}] [expr {$xn + 0.35}] $top]
        set source [list [expr {$x0 - 0.35}] [expr {$cy + $collo}] [expr {$xn + 0.35}] [expr {$middle - 0.2}]]
        set tapx $cx
        set last [expr {$xn - 0.3}]
    }
    if {$diode} {
        for {set x [expr {$x0 + 0.45}]} {$x < $last} {set x [expr {$x + 1.2}]} {
            rect via2 [expr {$x - 0.15}] [expr {$gatelo + 0.1}] [expr {$x + 0.15}] [expr {$gatehi - 0.1}]
        }
    }
    switch $body {
        drain {
            tap $tapx [expr {$ringtop + 0.08}] 1
            lset drain 3 [expr {$ringtop + 0.55}]
        }
        source {
            tap $tapx [expr {$ringbottom - 0.08}] -1
            lset source 1 [expr {$ringbottom - 0.55}]
            if {$nf == 1} {
                lset source 0 [expr {$tapx - 0.9}]
            }
        }
        tap {
            tap $cx [expr {$ringbottom - 0.08}] -1
            rect metal3 [expr {$cx - 0.9}] [expr {$ringbottom - 0.6}] [expr {$cx + 0.9}] [expr {$ringbottom + 0.1}]
        }
    }
    rect metal3 {*}$drain
    rect metal3 {*}$source
    return [list $drain $source [list $x0 $gatelo $xn $gatehi]]
}

# a tap on the guard ring's row at y, reaching metal3 outward (direction 1 up, -1 down)
proc tap {cx y direction} {
    set far [expr {$y + $direction * 0.5}]
    set lo [expr {min($y - 0.1 * $direction, $far)}]
    set hi [expr {max($y - 0.1 * $direction, $far)}]
    rect metal1 [expr {$cx - 0.9}] $lo [expr {$cx + 0.9}] $hi
    rect metal2 [expr {$cx - 0.9}] $lo [expr {$cx + 0.9}] $hi
    rect via1 [expr {$cx - 0.7}] [expr {$lo + 0.1}] [expr {$cx + 0.7}] [expr {$hi - 0.1}]
    rect via2 [expr {$cx - 0.7}] [expr {$lo + 0.1}] [expr {$cx + 0.7}] [expr {$hi - 0.1}]
    rect metal3 [expr {$cx - 0.9}] $lo [expr {$cx + 0.9}] $hi
}

# geometry of the generated devices: pitch, fingers, column metal2, gate pad metal2, guard ring row
set clampshape {0.83 8 -2.565 2.375 2.48 3.695}
set peakshape {0.78 8 -2.46 2.27 2.48 3.695}
set senseshape {6.38 1 -0.565 0.375 0.48 1.695}
set shuntshape {0.88 2 -5.065 4.875 4.98 6.195}
set stageshape {1.38 2 -2.565 2.375 2.48 3.695}

# rail capacitor: 4 by 4 plates, bottom plates one vss sheet on metal5, top plates joined on metal6
set pitch 66.5
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        place $reservoir [expr {33 + $i * $pitch}] [expr {33 + $j * $pitch}]
    }
    rect metal6 0 [expr {28 + $i * $pitch}] 266 [expr {38 + $i * $pitch}]
}
rect metal5 0 0 266 280
rect metal6 228 0 238 266

# three pump stages in signal order, each a clamp and a peak diode under its pump and storage plates
set cy 290
for {set k 0} {$k < 3} {incr k} {
    set x0 [expr {90 * $k}]
    place $clamp [expr {$x0 + 10}] $cy
    place $peak [expr {$x0 + 30}] $cy
    place $plate [expr {$x0 + 20}] 330
    place $plate [expr {$x0 + 60}] 330
    fingers [expr {$x0 + 10}] $cy {*}$clampshape tap
    fingers [expr {$x0 + 30}] $cy {*}$peakshape drain

    # mid: both sources, up to the pump plate
    rect metal3 [expr {$x0 + 10}] [expr {$cy - 2.2}] [expr {$x0 + 30}] [expr {$cy - 0.8}]
    rect metal3 [expr {$x0 + 19}] [expr {$cy - 2.2}] [expr {$x0 + 21}] 302
    stack [expr {$x0 + 20}] 301 3 6
    rect metal6 [expr {$x0 + 16}] 300 [expr {$x0 + 24}] 320

    # out: the peak's drain, up to the storage plate, on to the next clamp
    rect metal3 [expr {$x0 + 32}] [expr {$cy + 1.5}] [expr {$x0 + 56}] [expr {$cy + 3.5}]
    rect metal3 [expr {$x0 + 54}] [expr {$cy + 1.5}] [expr {$x0 + 56}] 302
    stack [expr {$x0 + 55}] 301 3 6
    rect metal6 [expr {$x0 + 51}] 300 [expr {$x0 + 59}] 320
    if {$k < 2} {
        rect metal3 [expr {$x0 + 56}] [expr {$cy + 1.5}] [expr {$x0 + 97}] [expr {$cy + 3.5}]
    }

    # clamp body to the vss sheet below
    rect metal3 [expr {$x0 + 9.1}] 276 [expr {$x0 + 10.9}] [expr {$cy - 3.7}]
    stack [expr {$x0 + 10}] 277 3 5

    # storage plate's bottom down to the vss sheet, pump plate's bottom up to the rf bus
    rect metal5 [expr {$x0 + 66}] 279 [expr {$x0 + 76}] 312
    rect metal5 [expr {$x0 + 10}] 348 [expr {$x0 + 30}] 356
}
rect metal5 0 352 210 356

# first stage's anode is vss
rect metal3 1 276 3 [expr {$cy + 3.5}]
rect metal3 1 [expr {$cy + 1.5}] 7 [expr {$cy + 3.5}]
stack 2 277 3 5

# last storage plate's top is vrect, joined to the reservoir
rect metal6 232 262 248 320

# limiter beside the reservoir: shunt and stage at the bottom, sensing stack above them, resistors and kick plate above that
place $shunt 287 20
set s [fingers 287 20 {*}$shuntshape source 0]
set shuntgate [lindex $s 2]
place $stage 297 20
set t [fingers 297 20 {*}$stageshape source 0]
set stagegate [lindex $t 2]

# vrect on metal6 from the reservoir into the shunt's source
stack 287 19 3 6
rect metal6 260 18.1 346 25.5

# vss on metal5 from the reservoir to the stage's source, and on metal3 to the shunt's drain
rect metal5 260 14.5 297.9 17.5
stack 297 16.5 3 5
rect metal3 276 21 286 23
rect metal3 276 14 280 23
stack 277.5 16 3 5

# sensing stack: upper device from vrect, lower device into the sense node
place $sense 294 36
place $sense 310 36
fingers 294 36 {*}$senseshape source
fingers 310 36 {*}$senseshape source

# stack node: upper drain to lower source over the pair
rect metal3 290.5 36 291.5 40
rect metal3 290.5 39 313.5 40
rect metal3 312.9 35.5 313.5 40

# vrect down into the upper source
stack 296.5 34.5 3 6
rect metal6 295.6 18.1 297.4 35.4

# sense node: lower drain, sense resistor, kick plate and the stage's gate
stack 307 36.2 3 4 0.4
rect metal4 306.6 35.8 307.4 42.4
rect metal4 284.6 41.6 307.4 42.4
rect metal2 [lindex $stagegate 2] [lindex $stagegate 1] 300.35 [lindex $stagegate 3]
stack 300 22.8 2 4 0.4
rect metal4 299.6 22.45 300.4 42.4

# drive node: the stage's drains, the shunt's gate and the load resistor
rect metal2 [lindex $shuntgate 2] [lindex $shuntgate 1] 290.85 [lindex $shuntgate 3]
stack 290.5 25.3 2 3 0.4
rect metal3 290.15 24.95 297 25.65
rect metal3 295.5 22 296.5 25.65

# sense resistor beside the stack, from the sense node to vss; load resistor above the kick plate, from the
# drive node to vrect; each a chain of segments whose ends are both at the bottom
proc resistor {x0 y count} {
    global segment
    for {set i 0} {$i < $count} {incr i} {
        place $segment [expr {$x0 + 4 * $i}] [expr {$y + 28.425}]
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set jump [expr {$i % 2 == 0 ? $y + 56.48 : $y}]
        rect metal2 [expr {$x0 + 4 * $i - 0.18}] $jump [expr {$x0 + 4 * $i + 4.18}] [expr {$jump + 0.37}]
    }
    foreach x [list $x0 [expr {$x0 + 4 * ($count - 1)}]] {
        rect metal2 [expr {$x - 0.3}] [expr {$y - 0.8}] [expr {$x + 0.3}] [expr {$y + 0.4}]
    }
    return [expr {$x0 + 4 * ($count - 1)}]
}
set rend [resistor 285 46.2 8]
stack 285 45.2 2 4 0.4
rect metal4 284.6 41.6 285.4 45.6
stack $rend 45.2 2 5 0.4
rect metal5 260 44.3 [expr {$rend + 0.9}] 46.1
set lend [resistor 285 140 16]
stack 285 139 2 3 0.4
rect metal3 281 138.65 285.35 139.35
rect metal3 281 27.5 281.7 139.35
rect metal3 281 27.5 290.85 28.2
rect metal3 290.15 24.95 290.85 28.2
stack $lend 139 2 6
rect metal6 [expr {$lend - 1}] 18.1 [expr {$lend + 1}] 140

# kick plate from vrect to the sense node, on the reservoir's side
place $kick 300 120
rect metal6 262 117 296 123
rect metal5 299 106 301 114
stack 300 107 4 5
rect metal4 299.6 42 300.4 107.5

# ports on metal
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
pin rf metal5 0 352 4 356
pin vrect metal6 228 0 238 4
pin vss metal5 0 0 4 4

select top cell
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
