# mdac_core layout for Magic, drawn with the kit's device generators (make layout)

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag *.gds *.ext] {file delete $stale}
drc off
snap internal

# drawing helpers, in um

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
}

proc vline {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# One via between metal k and k+1 at (x, y), with landing pads on both metals.
set via_type {1 via1 2 via2 3 via3 4 via4 5 via5 6 via6}
set via_size {1 0.26 2 0.26 3 0.26 4 0.26 5 0.62 6 1.9}
set via_pads {1 {0.4 0.4} 2 {0.4 0.4} 3 {0.4 0.4} 4 {0.4 0.4} 5 {0.82 1.64} 6 {2.1 2.1}}

proc via {k x y} {
    global via_type via_size via_pads
    foreach m [list $k [expr {$k + 1}]] pad [dict get $via_pads $k] {
        set h [expr {$pad / 2.0}]
        rect m$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set h [expr {[dict get $via_size $k] / 2.0}]
    rect [dict get $via_type $k] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc stack {from to x y} {
    for {set k $from} {$k < $to} {incr k} {via $k $x $y}
}

# switch unit: NMOS 8u/0.13u in four fingers under PMOS 16u/0.13u in eight, PMOS well on the rail W

set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 4 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
set pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 0.13 nf 8 \
    topc 1 botc 0 viasrc -30 viadrn +30 viagate 0 conn_gates 1]

set unit_w 6.4
set xp 2.8
set yp 5.9
set xn [expr {$xp - 1.02}]
set yn 2.3
set bar_a [list [expr {$yp - 0.79}] [expr {$yp - 0.49}]]
set bar_b [list [expr {$yp + 0.3}] [expr {$yp + 0.6}]]
set bar_on [list [expr {$yn - 1.205}] [expr {$yn - 1.045}]]
set bar_onb [list [expr {$yp + 1.045}] [expr {$yp + 1.205}]]
set rail_vdd [list [expr {$yp + 1.65}] [expr {$yp + 2.05}]]

load switches
place $nmos $xn $yn
place $pmos $xp $yp

# Source and drain strips alternate A, B from the left, and each NMOS strip runs up into the PMOS
# strip above it. The PMOS generator puts the vias of even strips low and of odd strips high, under
# the two bars.
for {set j 0} {$j < 5} {incr j} {
    set x [expr {$xp - 2.04 + 0.51 * $j}]
    rect m1 [expr {$x - 0.13}] [expr {$yn + 0.9}] [expr {$x + 0.13}] [expr {$yp - 0.9}]
}

# terminal bars across the whole unit, so that the two units of a sw2 join by abutment
rect m2 0 [lindex $bar_a 0] $unit_w [lindex $bar_a 1]
rect m2 0 [lindex $bar_b 0] $unit_w [lindex $bar_b 1]
rect m1 0 [lindex $bar_on 0] $unit_w [lindex $bar_on 1]
rect m1 0 [lindex $bar_onb 0] $unit_w [lindex $bar_onb 1]

# substrate tie along the bottom, well tie along the top, both on rails that abut
rect ptap 0 0.1 $unit_w 0.5
rect ptapc 0.2 0.15 [expr {$unit_w - 0.2}] 0.45
rect m1 0 0.1 $unit_w 0.5
rect ntap 0.3 [lindex $rail_vdd 0] [expr {$unit_w - 0.3}] [lindex $rail_vdd 1]
rect ntapc 0.35 [expr {[lindex $rail_vdd 0] + 0.05}] [expr {$unit_w - 0.35}] [expr {[lindex $rail_vdd 1] - 0.05}]
rect m1 0 [lindex $rail_vdd 0] $unit_w [lindex $rail_vdd 1]
rect nwell 0 [expr {$yp - 1.405}] $unit_w [expr {[lindex $rail_vdd 1] + 0.35}]

port_label A m2 0 [lindex $bar_a 0] $unit_w [lindex $bar_a 1]
port_label B m2 0 [lindex $bar_b 0] $unit_w [lindex $bar_b 1]
port_label ON m1 0 [lindex $bar_on 0] $unit_w [lindex $bar_on 1]
port_label ONB m1 0 [lindex $bar_onb 0] $unit_w [lindex $bar_onb 1]
port_label W m1 0 [lindex $rail_vdd 0] $unit_w [lindex $rail_vdd 1]
port_label VSS m1 0 0.1 $unit_w 0.5
save switches

# capacitor array: 12 x 4 units of 125 fF in a ring of grounded dummies, with its buses
# Each column holds one top plate net; the bottom plates run Cs, Cf, Cf, Cs up the column, so Cs and Cf
# share a centroid, and each pair side has two columns mirrored about the middle. Pair A leaves at the
# bottom and pair B with the dummy load at the top, towards their own switch rows.

set cap [magic::gencell_makecell sg13g2::cap_cmim w 9.07 l 9.07]
# Cs units are 0.4% larger, because the wiring adds about 0.5% more to Cf than to Cs at the summing node.
set cap_s [magic::gencell_makecell sg13g2::cap_cmim w 9.09 l 9.09]
set plate 10.27
set pitch_x 12.67
set pitch_y 11.0
set ring_cols 14
set ring_rows 6
set columns {
    {VCMI DUMP DUMP} {VCMI DUMN DUMN} {ATP ASP AFP} {BTP BSP BFP} {ATN ASN AFN} {BTN BSN BFN}
    {BTN BSN BFN} {ATN ASN AFN} {BTP BSP BFP} {ATP ASP AFP} {VCMI DUMN DUMN} {VCMI DUMP DUMP}
}
set array_h [expr {($ring_rows - 1) * $pitch_y + $plate}]
set bus_pitch 0.8
# Each top-plate bus runs between two grounded shields (SH*, drawn with the channels in the top
# cell), because a bottom-plate bus of the other side beside it put 7.5 fF of cross coupling on a
# summing node, 3 mV of residue error on the extracted core.
set buses_down {SH1 ATP SH2 ATN SH3 ASP AFP ASN AFN VSS}
set buses_up {SH4 BTP SH5 BTN SH6 BSP BFP BSN BFN DUMP DUMN VCMI}

proc bus_y {net} {
    global buses_down buses_up bus_pitch array_h
    set i [lsearch -exact $buses_down $net]
    if {$i >= 0} {return [expr {-7.0 - $bus_pitch * $i}]}
    return [expr {$array_h + 7.0 + $bus_pitch * [lsearch -exact $buses_up $net]}]
}
proc unit_x {c} {global pitch_x plate; return [expr {$c * $pitch_x + $plate / 2.0}]}
proc unit_y {r} {global pitch_y plate; return [expr {$r * $pitch_y + $plate / 2.0}]}

load mdac
for {set c 0} {$c < $ring_cols} {incr c} {
    for {set r 0} {$r < $ring_rows} {incr r} {
        set cs [expr {$c > 0 && $c < $ring_cols - 1 ? [lindex $columns [expr {$c - 1}] 1] : ""}]
        set is_cs [expr {$cs in {ASP ASN BSP BSN} && ($r == 1 || $r == $ring_rows - 2)}]
        place [expr {$is_cs ? $cap_s : $cap}] [unit_x $c] [unit_y $r]
    }
}

# dummy ring: plates joined on Metal5, top plates on TopMetal1, shorted at a corner and tied to VSS
set h [expr {$plate / 2.0}]
for {set c 0} {$c < $ring_cols} {incr c} {
    for {set r 0} {$r < $ring_rows} {incr r} {
        if {$c > 0 && $c < $ring_cols - 1 && $r > 0 && $r < $ring_rows - 1} continue
        set x [unit_x $c]
        set y [unit_y $r]
        if {($r == 0 || $r == $ring_rows - 1) && $c < $ring_cols - 1} {
            rect m5 [expr {$x - 1}] [expr {$y - 1}] [expr {[unit_x [expr {$c + 1}]] + 1}] [expr {$y + 1}]
            rect m6 [expr {$x - 1}] [expr {$y - 1}] [expr {[unit_x [expr {$c + 1}]] + 1}] [expr {$y + 1}]
        }
        if {($c == 0 || $c == $ring_cols - 1) && $r < $ring_rows - 1} {
            rect m5 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {[unit_y [expr {$r + 1}]] + 1}]
            rect m6 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {[unit_y [expr {$r + 1}]] + 1}]
        }
    }
}
set x [unit_x 0]
rect m5 [expr {$x - 1}] -4.0 [expr {$x + 1}] 0
rect m6 [expr {$x - 1}] -3.2 [expr {$x + 1}] 1.0
via 5 $x -2.2
via 4 $x -3.6
rect m4 [expr {$x - 0.2}] [bus_y VSS] [expr {$x + 0.2}] -3.6
via 3 $x [bus_y VSS]
dict lappend bus_x VSS $x

# core columns: top plate strap, bottom plate tabs to tracks in the channel on the right
for {set k 0} {$k < [llength $columns]} {incr k} {
    lassign [lindex $columns $k] top cs cf
    set down [expr {[lsearch -exact $buses_down $top] >= 0}]
    set c [expr {$k + 1}]
    set x [unit_x $c]
    set tracks [lsort -unique [list $cs $cf]]
    rect m6 [expr {$x - 1.5}] [unit_y 1] [expr {$x + 1.5}] [unit_y 4]
    for {set r 1} {$r <= 4} {incr r} {
        set net [expr {$r == 1 || $r == 4 ? $cs : $cf}]
        set xt [expr {$x + $h + 0.6 + [lsearch -exact $tracks $net]}]
        set y [unit_y $r]
        rect m5 [expr {$x + $h - 0.5}] [expr {$y - 0.5}] [expr {$xt + 0.2}] [expr {$y + 0.5}]
        via 4 $xt $y
    }
    foreach net $tracks {
        set xt [expr {$x + $h + 0.6 + [lsearch -exact $tracks $net]}]
        set y [expr {$down ? [unit_y 4] + 0.2 : [unit_y 1] - 0.2}]
        rect m4 [expr {$xt - 0.2}] [bus_y $net] [expr {$xt + 0.2}] $y
        via 3 $xt [bus_y $net]
        dict lappend bus_x $net $xt
    }

    # The top plate leaves on TopMetal2 over the dummy row and comes down to its bus.
    if {$down} {
        set yv [expr {([unit_y 1] + [unit_y 2]) / 2.0}]
        set ys -3.0
        set step -1
    } else {
        set yv [expr {([unit_y 3] + [unit_y 4]) / 2.0}]
        set ys [expr {$array_h + 3.0}]
        set step 1
    }
    via 6 $x $yv
    rect m7 [expr {$x - 1}] [expr {min($ys, $yv)}] [expr {$x + 1}] [expr {max($ys, $yv)}]
    via 6 $x $ys
    via 5 $x [expr {$ys + 1.4 * $step}]
    via 4 $x [expr {$ys + 2.2 * $step}]
    rect m5 [expr {$x - 0.41}] [expr {min($ys + 1.4 * $step, $ys + 2.2 * $step)}] \
        [expr {$x + 0.41}] [expr {max($ys + 1.4 * $step, $ys + 2.2 * $step)}]
    rect m4 [expr {$x - 0.2}] [expr {min([bus_y $top], $ys + 2.2 * $step)}] \
        [expr {$x + 0.2}] [expr {max([bus_y $top], $ys + 2.2 * $step)}]
    via 3 $x [bus_y $top]
    dict lappend bus_x $top $x
}

foreach net [concat $buses_down $buses_up] {
    if {[string match SH* $net]} continue
    set y [bus_y $net]
    set xs [dict get $bus_x $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    rect m3 $x1 [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
    port_label $net m3 $x1 [expr {$y - 0.2}] [expr {$x1 + 0.6}] [expr {$y + 0.2}]
}
save mdac

# OTA: every device of its netlist, in rows of mirrored halves, each row wired to a channel above it

proc um {value} {
    if {[regexp {^([-0-9.e+]+)u$} $value -> number]} {return $number}
    return [expr {$value * 1e6}]
}

# Read back a generated cell's shapes and labels in um (an internal unit is 5 nm here), to find
# its strips, vias and gate bar.
proc mag_read {cell} {
    set f [open $cell.mag]
    set layer ""
    set shapes [dict create]
    set labels {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        } elseif {[regexp {^rlabel \S+ (\S+) (\S+) (\S+) (\S+) \S+ (\S+)} $line -> x1 y1 x2 y2 name]} {
            lappend labels [list $name [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
        }
    }
    close $f
    return [list $shapes $labels]
}

proc cell_box {cell} {
    load $cell
    select top cell
    set b [box values]
    select clear
    return $b
}

# MOS with the gate bar on top. With several fingers the even strips get their vias low and the
# odd strips high, under two bars; a single finger is wired from its strips directly.
proc mos_cell {model w l nf} {
    global mos_cache
    set key "$model $w $l $nf"
    if {[info exists mos_cache($key)]} {return $mos_cache($key)}
    set vias [expr {$nf > 1 ? {viasrc -30 viadrn +30} : {viasrc 100 viadrn 100}}]
    set cell [magic::gencell_makecell sg13g2::$model w [expr {double($w) / $nf}] l $l nf $nf \
        topc 1 botc 0 viagate 0 conn_gates 1 {*}$vias]
    load $cell
    save $cell
    lassign [mag_read $cell] shapes labels
    set strips {}
    set gy 0
    foreach label $labels {
        lassign $label name x y
        if {[string match G* $name]} {set gy $y} else {lappend strips $x}
    }
    set strips [lsort -real $strips]

    # The generator labels every strip but the last of a multi-finger device.
    if {$nf > 1} {lappend strips [expr {2 * [lindex $strips end] - [lindex $strips end-1]}]}
    set g [dict create cell $cell box [cell_box $cell] strips $strips gy $gy nf $nf]
    foreach parity {0 1} {
        set lo 1e9
        set hi -1e9
        foreach r [dict get $shapes via1] {
            lassign $r x1 y1 x2 y2
            foreach x $strips j [lsearch -all $strips *] {
                if {$j % 2 == $parity && $x > $x1 && $x < $x2} {
                    set lo [expr {min($lo, $y1)}]
                    set hi [expr {max($hi, $y2)}]
                }
            }
        }
        dict set g bar$parity [expr {($lo + $hi) / 2.0}]
    }
    set mos_cache($key) $g
    return $g
}

# netlist
set ota_ports {}
set ota_devices [dict create]
set f [open [file join $root build xschem ota.spice]]
while {[gets $f line] >= 0} {
    if {[regexp {^\*\*\.subckt ota (.*)} $line -> ports]} {set ota_ports $ports}
    if {![string match X* $line]} continue
    set words [regexp -all -inline {\S+} $line]
    set nodes {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(.*)$} $word -> key value]} {dict set params $key $value} else {lappend nodes $word}
    }
    dict set ota_devices [lindex $words 0] [list [lindex $nodes end] [lrange $nodes 0 end-1] $params]
}
close $f

# floorplan, bottom row first; each row is mirrored about the middle, and PAIR is the input pair
set ota_rows {
    {n {XMNS1 XMTAIL XMNS2}}
    {n {XMNC1 PAIR XMNC2}}
    {n {XMBT1 XMBR1 XMBS1 XMBM1 XMBO1 XMAM1 XMAO1 XMB0 XMB1 XMEN1 XMB5 XMEN2 XMAO2 XMAM2 XMBO2 XMBM2 XMBS2 XMBR2 XMBT2}}
    {n {XMSN0 XMSN1 XMSN4 XMSN5 XMENN XMOFF1 XMOFF2 XMOFF8 XMOFF10 XMOFF11 XMOFF9 XMSN7 XMSN6 XMSN3 XMSN2}}
    {r {XRN XRP}}
    {p {XMSP0 XMSP1 XMSP4 XMSP5 XMENP XMOFF4 XMOFF5 XMSP7 XMSP6 XMSP3 XMSP2}}
    {p {XMAT1 XMAR1 XMAS1 XMBF1 XMBG1 XMBC1 XMBD1 XMB2 XMB3 XMB6 XMBD2 XMBC2 XMBG2 XMBF2 XMAS2 XMAR2 XMAT2}}
    {p {XMPS1 XMPC1 XMPC2 XMPS2}}
    {c {XCBN1 XCBP1 XCS1 XCC1 XCC2 XCS2 XCBP2 XCBN2}}
}

# Devices that the floorplan does not name yet go on rows of their own, so that none is lost.
set named {XMIN1 XMIN2}
foreach row $ota_rows {lappend named {*}[lindex $row 1]}
foreach kind {n p r c} model {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim} {
    set extra {}
    dict for {name device} $ota_devices {
        if {[lindex $device 0] eq $model && [lsearch -exact $named $name] < 0} {lappend extra $name}
    }
    if {[llength $extra]} {lappend ota_rows [list $kind $extra]}
}

# The input pair is split into two-finger pieces in the order ABBA ABBA: each piece has its
# drain on the outer strips and the tail in the middle.
proc row_items {names} {
    global ota_devices
    set items {}
    foreach name $names {
        if {$name eq "PAIR"} {
            lassign [dict get $ota_devices XMIN1] model nodes params
            set pieces [expr {[dict get $params ng] / 2}]
            set w [expr {[um [dict get $params w]] / $pieces}]
            set l [um [dict get $params l]]
            set pattern {}
            for {set i 0} {$i < $pieces} {incr i} {lappend pattern {*}[expr {$i % 2 ? {XMIN2 XMIN1} : {XMIN1 XMIN2}}]}
            foreach half $pattern {
                lassign [lindex [dict get $ota_devices $half] 1] d g s
                lappend items [list mos [mos_cell $model $w $l 2] [list $d $s $g]]
            }
            continue
        }
        if {![dict exists $ota_devices $name]} continue
        lassign [dict get $ota_devices $name] model nodes params
        switch -glob $model {
            *mos {
                lassign $nodes d g s
                set nf [dict get $params ng]
                lappend items [list mos [mos_cell $model [um [dict get $params w]] [um [dict get $params l]] $nf] [list $d $s $g]]
            }
            rppd {
                set cell [magic::gencell_makecell sg13g2::rppd w [um [dict get $params w]] l [um [dict get $params l]] bar 0 guard 0]
                set box [cell_box $cell]

                # Magic writes the EXTBlock over rppd only from a mask hint, so the cell gets one.
                load $cell
                property dimension MASKHINTS_EXTBLOCK [lmap v $box d {-1 -1 1 1} {expr {$v + 0.18 * $d}}]
                lappend items [list res [dict create cell $cell box $box] [lrange $nodes 0 1]]
            }
            cap_cmim {
                set w [um [dict get $params w]]
                set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l [um [dict get $params l]]]
                lappend items [list cap [dict create cell $cell box [cell_box $cell]] [lrange $nodes 0 1]]
            }
        }
    }
    return $items
}

# The odd strips' wire rises over the first even strip right of the gate via: the even strips have
# their landing pads low, so nothing there meets the wire at the height of the odd strips' pads.
proc odd_wire_x {strips side} {
    foreach x $strips j [lsearch -all $strips *] {
        if {$j % 2 == 0 && $side * $x > 0.45} {return $x}
    }
    return [expr {$side * 0.6}]
}

proc row_width {kind items} {
    set space [dict get {n 1.0 p 1.0 r 2.0 c 2.5} $kind]
    set width [expr {-$space}]
    foreach item $items {
        lassign $item type g
        lassign [dict get $g box] x1 y1 x2 y2
        set w [expr {$type eq "res" ? $y2 - $y1 : $x2 - $x1}]
        if {$type eq "mos" && [dict get $g nf] == 1} {set w [expr {$w + 1.2}]}
        set width [expr {$width + $w + $space}]
    }
    return $width
}

# One row at height y0 around x = 0. Returns its top and the wires that leave it upwards:
# {net x y layer}, on Metal2 to a via2 on the channel track, or on Metal4 to a via3.
proc ota_row {kind items y0} {
    global rail_x span
    set space [dict get {n 1.0 p 1.0 r 2.0 c 2.5} $kind]
    set xl [expr {-[row_width $kind $items] / 2.0}]
    set x_start $xl
    set y_dev [expr {$y0 + [dict get {n 1.0 p 1.4 r 1.0 c 0.0} $kind]}]
    set top $y_dev
    set wires {}
    foreach item $items {
        lassign $item type g nets
        lassign [dict get $g box] x1 y1 x2 y2
        switch $type {
            mos {
                set xc [expr {$xl - $x1}]
                set yc [expr {$y_dev - $y1}]
                place [dict get $g cell] $xc $yc
                set strips [dict get $g strips]
                set gy [expr {$yc + [dict get $g gy]}]
                set dtop [expr {max($yc + $y2, $gy + 0.32)}]
                lassign $nets even odd gate
                if {[dict get $g nf] > 1} {
                    foreach parity {0 1} {
                        set y [expr {$yc + [dict get $g bar$parity]}]
                        rect m2 [expr {$xc + [lindex $strips 0] - 0.13}] [expr {$y - 0.15}] \
                            [expr {$xc + [lindex $strips end] + 0.13}] [expr {$y + 0.15}]
                    }
                    via 1 $xc [expr {$gy + 0.12}]
                    lappend wires [list $gate $xc [expr {$gy + 0.12}] m2]
                    lappend wires [list $odd [expr {$xc + [odd_wire_x $strips 1]}] [expr {$yc + [dict get $g bar1]}] m2]
                    set x [expr {$xc - 0.6}]
                    via 2 $x [expr {$yc + [dict get $g bar0]}]
                    vline m3 $x [expr {$yc + [dict get $g bar0]}] [expr {$dtop + 0.5}] 0.3
                    via 2 $x [expr {$dtop + 0.5}]
                    lappend wires [list $even $x [expr {$dtop + 0.5}] m2]
                    set w [expr {$x2 - $x1}]
                } else {
                    set xs [expr {$xc + [lindex $strips 1]}]
                    rect m1 $xc [expr {$gy - 0.08}] [expr {$xs + 0.8}] [expr {$gy + 0.08}]
                    via 1 [expr {$xs + 0.6}] [expr {$gy + 0.12}]
                    lappend wires [list $gate [expr {$xs + 0.6}] [expr {$gy + 0.12}] m2]
                    lappend wires [list $even [expr {$xc + [lindex $strips 0]}] $yc m2]
                    lappend wires [list $odd $xs $yc m2]
                    set w [expr {$x2 - $x1 + 1.2}]
                }
                set top [expr {max($top, $dtop + 0.8)}]
            }
            res {
                set w [expr {$y2 - $y1}]
                set xc [expr {$xl + $w / 2.0}]
                set yc [expr {$y_dev + ($x2 - $x1) / 2.0}]
                place [dict get $g cell] $xc $yc 90
                set t [expr {$w / 2.0 - 0.19}]
                lappend wires [list [lindex $nets 0] [expr {$xc + $t}] $yc m2]
                lappend wires [list [lindex $nets 1] [expr {$xc - $t}] $yc m2]
                set top [expr {max($top, $yc + 1.0)}]
            }
            cap {
                set w [expr {$x2 - $x1}]
                set ph [expr {$w / 2.0}]
                set xc [expr {$xl + $ph}]
                set yc [expr {$y_dev + $ph}]
                place [dict get $g cell] $xc $yc
                set yt [expr {$yc + $ph}]
                rect m6 [expr {$xc - 0.82}] [expr {$yt - 1.5}] [expr {$xc + 0.82}] [expr {$yt + 1.82}]
                via 5 $xc [expr {$yt + 1.0}]
                rect m5 [expr {$xc - 0.41}] [expr {$yt + 0.59}] [expr {$xc + 0.41}] [expr {$yt + 2.2}]
                via 4 $xc [expr {$yt + 2.0}]
                lappend wires [list [lindex $nets 0] $xc [expr {$yt + 2.0}] m4]
                set xb [expr {$xc + $ph - 0.6}]
                rect m5 [expr {$xb - 0.3}] [expr {$yt - 0.5}] [expr {$xb + 0.3}] [expr {$yt + 0.8}]
                via 4 $xb [expr {$yt + 0.6}]
                lappend wires [list [lindex $nets 1] $xb [expr {$yt + 0.6}] m4]
                set top [expr {max($top, $yt + 2.8)}]
            }
        }
        set xl [expr {$xl + $w + $space}]
    }
    set x_end [expr {$xl - $space}]

    # body ties: a substrate rail under NMOS and resistors, a well rail under PMOS in one well
    switch $kind {
        n - r {
            rect ptap [expr {$x_start - 0.5}] [expr {$y0 + 0.1}] [expr {$x_end + 0.5}] [expr {$y0 + 0.5}]
            rect ptapc [expr {$x_start - 0.3}] [expr {$y0 + 0.15}] [expr {$x_end + 0.3}] [expr {$y0 + 0.45}]
            rect m1 $rail_x(VSS) [expr {$y0 + 0.1}] [expr {$x_end + 0.5}] [expr {$y0 + 0.5}]
            stack 1 3 $rail_x(VSS) [expr {$y0 + 0.3}]
            dict lappend span VSS [expr {$y0 + 0.3}]
            rect via3 [expr {$rail_x(VSS) - 0.13}] [expr {$y0 + 0.17}] [expr {$rail_x(VSS) + 0.13}] [expr {$y0 + 0.43}]
        }
        p {
            # A second well tie above the devices keeps every PMOS within the latch-up distance.
            set yr [expr {$top - 0.3}]
            set top [expr {$top + 0.9}]
            rect ntap [expr {$x_start - 0.5}] $yr [expr {$x_end + 0.5}] [expr {$yr + 0.4}]
            rect ntapc [expr {$x_start - 0.3}] [expr {$yr + 0.05}] [expr {$x_end + 0.3}] [expr {$yr + 0.35}]
            rect m1 $rail_x(VDD) $yr [expr {$x_end + 0.5}] [expr {$yr + 0.4}]
            stack 1 3 $rail_x(VDD) [expr {$yr + 0.2}]
            dict lappend span VDD [expr {$yr + 0.2}]
            rect via3 [expr {$rail_x(VDD) - 0.13}] [expr {$yr + 0.07}] [expr {$rail_x(VDD) + 0.13}] [expr {$yr + 0.33}]
            rect nwell [expr {$x_start - 1.0}] $y0 [expr {$x_end + 1.0}] [expr {$top - 0.2}]
            rect ntap [expr {$x_start - 0.5}] [expr {$y0 + 0.4}] [expr {$x_end + 0.5}] [expr {$y0 + 0.8}]
            rect ntapc [expr {$x_start - 0.3}] [expr {$y0 + 0.45}] [expr {$x_end + 0.3}] [expr {$y0 + 0.75}]
            rect m1 $rail_x(VDD) [expr {$y0 + 0.4}] [expr {$x_end + 0.5}] [expr {$y0 + 0.8}]
            stack 1 3 $rail_x(VDD) [expr {$y0 + 0.6}]
            dict lappend span VDD [expr {$y0 + 0.6}]
            rect via3 [expr {$rail_x(VDD) - 0.13}] [expr {$y0 + 0.47}] [expr {$rail_x(VDD) + 0.13}] [expr {$y0 + 0.73}]
        }
    }
    return [list $top $wires]
}

# A channel of one Metal3 track per net above a row; returns {net y} of its tracks. Wires land on
# their tracks through bare vias with no pads, because single-finger strips sit only 0.51 um apart.
proc ota_channel {wires y0} {
    global spine_x
    set tracks [dict create]
    set extent [dict create]

    # The input pair's channel starts with the inputs either side of the tail and a free track
    # after them, so that no output or fold track runs beside a summing node.
    set slot 0
    if {"INP" in [lmap wire $wires {lindex $wire 0}]} {
        foreach net {INP TAIL INN} {dict set tracks $net [expr {$y0 + 0.8 * [incr slot] - 0.8}]}
        incr slot
    }
    foreach wire $wires {
        lassign $wire net x
        if {![dict exists $tracks $net]} {dict set tracks $net [expr {$y0 + 0.8 * [incr slot] - 0.8}]}
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] lo hi
            dict set extent $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set extent $net [list $x $x]
        }
    }
    foreach wire $wires {
        lassign $wire net x y layer
        set yt [dict get $tracks $net]
        if {$layer eq "m2"} {
            vline m2 $x $y [expr {$yt + 0.2}] 0.26
            rect via2 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
        } else {
            vline m4 $x $y [expr {$yt + 0.2}] 0.3
            rect via3 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
        }
    }
    dict for {net yt} $tracks {
        lassign [dict get $extent $net] lo hi
        if {[info exists spine_x($net)]} {set lo $spine_x($net)}
        rect m3 [expr {$lo - 0.3}] [expr {$yt - 0.2}] [expr {$hi + 0.3}] [expr {$yt + 0.2}]
        if {[info exists spine_x($net)]} {
            rect via3 [expr {$lo - 0.13}] [expr {$yt - 0.13}] [expr {$lo + 0.13}] [expr {$yt + 0.13}]
        }
    }
    return $tracks
}

set span [dict create]
set row_list {}
set wmax 0
foreach row $ota_rows {
    lassign $row kind names
    set items [row_items $names]
    lappend row_list [list $kind $items]
    set wmax [expr {max($wmax, [row_width $kind $items])}]
}
load ota

# spines on Metal4 left of the rows: every port, then every net that meets more than one channel
# The inputs sit between supply spines, away from the outputs.
set x_spine [expr {-$wmax / 2.0 - 2.0}]
set spine_order {VSS INP VDD INN VCM}
foreach net $ota_ports {if {$net ni $spine_order} {lappend spine_order $net}}
foreach net $spine_order {
    set spine_x($net) $x_spine
    set x_spine [expr {$x_spine - 0.8}]
}
set rail_x(VSS) $spine_x(VSS)
set rail_x(VDD) $spine_x(VDD)

set y0 0
set channels {}
foreach row $row_list {
    lassign [ota_row {*}$row $y0] top wires
    set nets [lsort -unique [lmap wire $wires {lindex $wire 0}]]
    lappend channels [list $wires [expr {$top + 1.0}]]
    foreach net $nets {dict incr meets $net}
    set y0 [expr {$top + 1.6 + 0.8 * ([llength $nets] + ("INP" in $nets))}]
}
set ota_top $y0
dict for {net count} $meets {
    if {$count > 1 && ![info exists spine_x($net)]} {
        set spine_x($net) $x_spine
        set x_spine [expr {$x_spine - 0.8}]
    }
}

foreach channel $channels {
    dict for {net y} [ota_channel {*}$channel] {
        if {[info exists spine_x($net)]} {dict lappend span $net $y}
    }
}
foreach net [array names spine_x] {
    set ys [expr {[dict exists $span $net] ? [dict get $span $net] : {}}]
    if {[lsearch -exact $ota_ports $net] >= 0} {lappend ys -2.0 7.0}
    vline m4 $spine_x($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] 0.3
}
foreach net $ota_ports {
    port_label $net m4 [expr {$spine_x($net) - 0.15}] -2.0 [expr {$spine_x($net) + 0.15}] -1.0
}
save ota

# top cell: array, the pair A switch row below it and the pair B row above it, each with a signal
# channel towards the array and a control channel outside, and a side bus joining the two halves

load mdac_core
place mdac 0 0

# Switch instances come from the core's netlist, placed in this order; pair A's row lies below the
# array and pair B's above it, with any instance not named here at the end of row B.
set switch_nets [dict create]
set f [open [file join $root spice mdac_core.spice]]
set inside 0
while {[gets $f line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq ".subckt"} {set inside [expr {[lindex $words 1] eq "mdac_core"}]}
    if {$inside && [lindex $words end] in {switches sw2 sw4} && [llength $words] == 8} {
        dict set switch_nets [lindex $words 0] [list {*}[lrange $words 1 4] \
            [dict get {switches 1 sw2 2 sw4 4} [lindex $words end]] [lindex $words 5]]
    }
}
close $f
set order(a) {xainsp xainfp xainsn xainfn xadz xadnn xadnp xadpn xadpp xacson xacsop xacfon xacfop
    xatopn xatopp xasumn xasump}
set order(b) {xdump xdumn xdclrp xdclrn xbdz xbdnn xbdnp xbdpn xbdpp xbcson xbcsop xbcfon xbcfop
    xbtopn xbtopp xrstn xrstp xbsumn xbsump}
foreach name [dict keys $switch_nets] {
    if {$name ni [concat $order(a) $order(b)]} {lappend order(b) $name}
}
foreach side {a b} {
    set row_$side {}
    foreach name $order($side) {
        if {[dict exists $switch_nets $name]} {lappend row_$side [list $name {*}[dict get $switch_nets $name]]}
    }
}

# Instances stand 3.4 um apart: Magic writes nBuLay under every tied well, and the deck asks for
# 3.2 um of p-well between the nBuLay of different nets.
set gap 3.4

# Channel tracks: the array's own buses first, then the nets that come from elsewhere. The
# reference tracks lie between the summing nodes and the outputs, to keep them apart.
set signal_a [concat $buses_down {SUMP VREFP SUMN VREFN VCMI OUTP VINP OUTN VINN VCM}]
set signal_b [concat $buses_up {SUMP VREFP SUMN VREFN OUTP OUTN VCM}]
foreach net $signal_a i [lsearch -all $signal_a *] {dict set track a $net [expr {-7.0 - $bus_pitch * $i}]}
foreach net $signal_b i [lsearch -all $signal_b *] {dict set track b $net [expr {$array_h + 7.0 + $bus_pitch * $i}]}
set y_row(a) [expr {-7.0 - $bus_pitch * [llength $signal_a] - 9.7}]
set y_row(b) [expr {$array_h + 7.0 + $bus_pitch * [llength $signal_b] + 9.7}]
set sign(a) 1
set sign(b) -1

proc row_y {side local} {
    global y_row sign
    return [expr {$y_row($side) + $sign($side) * $local}]
}

proc switch_row {side instances} {
    global unit_w gap track reach yp vdd_end
    set controls {VSS}
    foreach inst $instances {
        foreach net [lrange $inst 3 4] {if {[lsearch -exact $controls $net] < 0} {lappend controls $net}}
    }
    foreach net $controls i [lsearch -all $controls *] {dict set track c$side $net [row_y $side [expr {-2.0 - 0.8 * $i}]]}

    set x0 0
    set rails {}
    foreach inst $instances {
        lassign $inst name a b on onb units well
        if {![llength $rails] || [lindex $rails end 0] ne $well} {lappend rails [list $well $x0 $x0]}
        lset rails end 2 [expr {$x0 + $units * $unit_w}]
        for {set u 0} {$u < $units} {incr u} {
            if {$side eq "a"} {
                place switches [expr {$x0 + $u * $unit_w}] [row_y a 0]
            } else {
                place switches [expr {$x0 + $u * $unit_w}] [row_y b 0] v
            }
        }

        # A rises on Metal3 over the B bar, B rises straight on Metal2
        set x [expr {$x0 + 1.0}]
        via 2 $x [row_y $side [expr {$yp - 0.64}]]
        vline m3 $x [row_y $side [expr {$yp - 0.64}]] [row_y $side [expr {$yp + 2.4}]]
        via 2 $x [row_y $side [expr {$yp + 2.4}]]
        vline m2 $x [row_y $side [expr {$yp + 2.4}]] [dict get $track $side $a]
        via 2 $x [dict get $track $side $a]
        lappend reach($side,$a) $x
        if {$well eq $a} {
            stack 1 3 $x [row_y $side [expr {$yp + 1.85}]]
            vline m2 $x [row_y $side [expr {$yp + 1.85}]] [row_y $side [expr {$yp + 2.4}]]
        }
        set x [expr {$x0 + 2.2}]
        vline m2 $x [row_y $side [expr {$yp + 0.45}]] [dict get $track $side $b]
        via 2 $x [dict get $track $side $b]
        lappend reach($side,$b) $x

        # ONB comes down over the devices on Metal3, ON straight down on Metal2
        set x [expr {$x0 + 3.4}]
        set y [row_y $side [expr {$yp + 1.245}]]
        rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via 1 $x $y
        via 2 $x $y
        vline m3 $x $y [row_y $side -1.0]
        via 2 $x [row_y $side -1.0]
        vline m2 $x [row_y $side -1.0] [dict get $track c$side $onb]
        via 2 $x [dict get $track c$side $onb]
        lappend reach(c$side,$onb) $x
        set x [expr {$x0 + 4.6}]
        rect m1 [expr {$x - 0.2}] [row_y $side 0.855] [expr {$x + 0.2}] [row_y $side 1.255]
        via 1 $x [row_y $side 1.055]
        vline m2 $x [row_y $side 1.055] [dict get $track c$side $on]
        via 2 $x [dict get $track c$side $on]
        lappend reach(c$side,$on) $x

        set x0 [expr {$x0 + $units * $unit_w + $gap}]
    }
    set x_end [expr {$x0 - $gap}]

    # substrate rail across the gaps, tied to the VSS track at the left end
    rect m1 0 [row_y $side 0.1] $x_end [row_y $side 0.5]
    via 1 0.5 [row_y $side 0.3]
    vline m2 0.5 [row_y $side 0.3] [dict get $track c$side VSS]
    via 2 0.5 [dict get $track c$side VSS]
    lappend reach(c$side,VSS) 0.5

    # Well rails across the gaps, one for each run of instances with the same well. A VCMI rail is
    # tied to the A terminal of its top-plate or reset switches; the VDD rail goes to the side bus.
    foreach rail $rails {
        lassign $rail well x1 x2
        if {$well eq "VDD"} {
            if {$x2 < $x_end} {
                set x2 [expr {$x2 + 1.1}]
                stack 1 5 [expr {$x2 - 0.3}] [row_y $side [expr {$yp + 1.85}]]
            }
            set vdd_end($side) $x2
        }
        rect m1 $x1 [row_y $side [expr {$yp + 1.65}]] $x2 [row_y $side [expr {$yp + 2.05}]]
    }
    return $x_end
}

set x_end(a) [switch_row a $row_a]
set x_end(b) [switch_row b $row_b]
set x_rows [expr {max($x_end(a), $x_end(b))}]

# side bus on Metal4
set side_nets {SUMP VREFP SUMN VREFN VCMI OUTP VSS OUTN VCM VDD}
set side_pitch 1.6
set x_side [expr {$x_rows + 3.0}]
set x_right [expr {$x_side + $side_pitch * [llength $side_nets] + 1.0}]
foreach net $side_nets i [lsearch -all $side_nets *] {
    set x [expr {$x_side + $side_pitch * $i}]
    if {$net eq "VSS"} {
        set ya [dict get $track ca VSS]
        set yb [dict get $track cb VSS]
        via 3 $x [dict get $track a VSS]
        lappend reach(a,VSS) $x
        lappend reach(ca,VSS) $x
        lappend reach(cb,VSS) $x
    } elseif {$net eq "VDD"} {
        # the well rails of both rows, reached on Metal1
        set ya [row_y a [expr {$yp + 1.85}]]
        set yb [row_y b [expr {$yp + 1.85}]]
        # Where the VCMI rail ends the row, the VDD rail comes over it on Metal5.
        foreach side {a b} y [list $ya $yb] {
            if {$vdd_end($side) < $x_end($side)} {
                rect m5 [expr {$vdd_end($side) - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                via 4 $x $y
            } else {
                rect m1 [expr {$x_end($side) - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
                stack 1 3 $x $y
            }
        }
        vline m4 $x $ya $yb
        via 3 $x $ya
        via 3 $x $yb
        continue
    } else {
        lappend reach(a,$net) $x
        lappend reach(b,$net) $x
        set ya [dict get $track a $net]
        set yb [dict get $track b $net]
    }
    vline m4 $x $ya $yb
    via 3 $x $ya
    via 3 $x $yb
}
foreach side {a b} buses [list $buses_down $buses_up] {
    foreach net $buses {
        if {![string match SH* $net]} {
            lappend reach($side,$net) {*}[dict get $bus_x $net]
            continue
        }

        # shield: the whole channel, tied to the VSS side bus
        set x [expr {$x_side + $side_pitch * [lsearch -exact $side_nets VSS]}]
        lappend reach($side,$net) 0 $x
        via 3 $x [dict get $track $side $net]
    }
}

# The two top plates of a pair run equally far, so that their buses load both sides alike.
foreach side {a b} pair {{ATP ATN} {BTP BTN}} {
    set xs [concat {*}[lmap net $pair {set reach($side,$net)}]]
    foreach net $pair {set reach($side,$net) $xs}
}

# Tracks run only as far as their wires; the ports are labelled at the left ends.
set ports {VINP VINN VREFP VREFN VCMI OUTP OUTN VSS}
dict for {side nets} $track {
    dict for {net y} $nets {
        set xs $reach($side,$net)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        rect m3 $x1 [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
        if {($side in {ca cb} && $net ne "VSS") || ($side eq "a" && $net in $ports)} {
            port_label $net m3 $x1 [expr {$y - 0.2}] [expr {$x1 + 0.6}] [expr {$y + 0.2}]
        }
    }
}

# OTA right of the side bus, level with the bottom of the core, its spines joined to the side bus
# by Metal3 straps across its first row
lassign [cell_box ota] ox1 oy1
load mdac_core
set x_ota [expr {$x_right + 4.0 - $ox1}]
set y_ota [expr {[tcl::mathfunc::min {*}[dict values [dict get $track ca]]] - 0.2 - $oy1}]
place ota $x_ota $y_ota
set y [expr {$y_ota + 2.2}]
foreach {net pin} {VDD VDD SUMP INN VSS VSS SUMN INP VSS VSS OUTP SENSEP OUTN SENSEN VCM VCM} {
    set xa [expr {$x_side + $side_pitch * [lsearch -exact $side_nets $net]}]
    set xb [expr {$x_ota + $spine_x($pin)}]
    vline m4 $xa [expr {$y - 0.3}] [expr {$net eq "VDD" ? [row_y a [expr {$yp + 1.85}]] : [dict get $track a $net]}]
    rect m3 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
    foreach x [list $xa $xb] {rect via3 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
    set y [expr {$y + 0.8}]
}
foreach {net pin} {VDD VDD VCM VCM IOTA IOTA EN EN P1 P1 P1_B P1_B P2 P2 P2_B P2_B AOUTP OUTP AOUTN OUTN} {
    set x [expr {$x_ota + $spine_x($pin)}]
    set y [expr {$y_ota - 2.0}]
    rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 1.0}]
    port_label $net m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 1.0}]
}
save mdac_core

# The core for sign-off, and the OTA alone for checking it by itself
gds write mdac_core.gds
load ota
gds write ota.gds
quit -noprompt
