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

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# One via between metal k and k+1 at (x, y), with landing pads on both metals.
set via_type {1 via1 2 via2 3 via3 4 via4 5 via5 6 via6}
set via_size {1 0.26 2 0.26 3 0.26 4 0.26 5 0.62 6 1.9}
set pad_size {1 0.4 2 0.4 3 0.4 4 0.4 5 0.82 6 2.1 7 2.1}

proc via {k x y} {
    global via_type via_size pad_size
    foreach m [list $k [expr {$k + 1}]] {
        set h [expr {[dict get $pad_size $m] / 2.0}]
        if {$m == 6 && $k == 5} {set h 0.82}
        rect m$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set h [expr {[dict get $via_size $k] / 2.0}]
    rect [dict get $via_type $k] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc stack {from to x y} {
    for {set k $from} {$k < $to} {incr k} {via $k $x $y}
}

# switch unit: NMOS 8u/0.13u in four fingers under PMOS 16u/0.13u in eight, PMOS well on A

set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 4 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
set pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 0.13 nf 8 \
    topc 1 botc 0 viasrc -30 viadrn +30 viagate 0 conn_gates 1]

set unit_w 6.4
set unit_h 7.2
set xp 2.8
set yp 5.2
set xn [expr {$xp - 1.02}]
set yn 2.3
set bar_a [list [expr {$yp - 0.79}] [expr {$yp - 0.49}]]
set bar_b [list [expr {$yp + 0.3}] [expr {$yp + 0.6}]]
set bar_on [list [expr {$yn - 1.205}] [expr {$yn - 1.045}]]
set bar_onb [list [expr {$yp + 1.045}] [expr {$yp + 1.205}]]

load switches
place $nmos $xn $yn
place $pmos $xp $yp

# Source and drain strips alternate A, B from the left, and the NMOS ones run up into the PMOS.
# The PMOS generator puts the vias of even strips low and of odd strips high, under the two bars.
for {set j 0} {$j < 5} {incr j} {
    set x [expr {$xp - 2.04 + 0.51 * $j}]
    rect m1 [expr {$x - 0.13}] [expr {$yn + 0.9}] [expr {$x + 0.13}] [expr {$yp - 0.9}]
}

# terminal bars across the whole unit, so that the two units of a sw2 join by abutment
rect m2 0 [lindex $bar_a 0] $unit_w [lindex $bar_a 1]
rect m2 0 [lindex $bar_b 0] $unit_w [lindex $bar_b 1]
rect m1 0 [lindex $bar_on 0] $unit_w [lindex $bar_on 1]
rect m1 0 [lindex $bar_onb 0] $unit_w [lindex $bar_onb 1]

# substrate tie along the bottom, well tie beside the PMOS joined to the last A strip
rect ptap 0 0.1 $unit_w 0.5
rect ptapc 0.2 0.15 [expr {$unit_w - 0.2}] 0.45
rect m1 0 0.1 $unit_w 0.5
set xt [expr {$xp + 2.6}]
rect ntap $xt [expr {$yp - 0.9}] [expr {$xt + 0.4}] [expr {$yp + 0.7}]
rect ntapc [expr {$xt + 0.05}] [expr {$yp - 0.85}] [expr {$xt + 0.35}] [expr {$yp + 0.65}]
rect m1 [expr {$xp + 2.04}] [expr {$yp - 0.6}] [expr {$xt + 0.3}] [expr {$yp - 0.2}]
rect nwell 0 [expr {$yn + 1.405}] $unit_w [expr {$yp + 1.7}]

port_label A m2 0 [lindex $bar_a 0] $unit_w [lindex $bar_a 1]
port_label B m2 0 [lindex $bar_b 0] $unit_w [lindex $bar_b 1]
port_label ON m1 0 [lindex $bar_on 0] $unit_w [lindex $bar_on 1]
port_label ONB m1 0 [lindex $bar_onb 0] $unit_w [lindex $bar_onb 1]
port_label VSS m1 0 0.1 $unit_w 0.5
save switches


# capacitor array: 12 x 4 units of 125 fF in a ring of grounded dummies, with its buses
# Each column holds one top plate net; the bottom plates run Cs, Cf, Cf, Cs up the column, so Cs and Cf
# share a centroid, and each pair side has two columns mirrored about the middle. Pair A leaves at the
# bottom and pair B with the dummy load at the top, towards their own switch rows.

set cap [magic::gencell_makecell sg13g2::cap_cmim w 9.07 l 9.07]
set plate 10.27
set pitch_x 12.67
set pitch_y 11.0
set ring_cols 14
set ring_rows 6
set columns {
    {VCMI DUMP DUMP} {VCMI DUMN DUMN} {ATP ASP AFP} {BTP BSP BFP} {ATN ASN AFN} {BTN BSN BFN}
    {BTN BSN BFN} {ATN ASN AFN} {BTP BSP BFP} {ATP ASP AFP} {VCMI DUMN DUMN} {VCMI DUMP DUMP}
}
set array_w [expr {$ring_cols * $pitch_x}]
set array_h [expr {($ring_rows - 1) * $pitch_y + $plate}]
set bus_pitch 0.8
set buses_down {ATP ATN ASP AFP ASN AFN VSS}
set buses_up {BTP BTN BSP BFP BSN BFN DUMP DUMN VCMI}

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
    for {set r 0} {$r < $ring_rows} {incr r} {place $cap [unit_x $c] [unit_y $r]}
}

# dummy ring: plates joined on Metal5, top plates on TopMetal1, shorted at a corner and tied to VSS
set h [expr {$plate / 2.0}]
for {set c 0} {$c < $ring_cols} {incr c} {
    for {set r 0} {$r < $ring_rows} {incr r} {
        if {$c > 0 && $c < $ring_cols - 1 && $r > 0 && $r < $ring_rows - 1} continue
        set x [unit_x $c]
        set y [unit_y $r]
        if {($r == 0 || $r == $ring_rows - 1) && $c < $ring_cols - 1} {
            rect m5 $x [expr {$y - 1}] [unit_x [expr {$c + 1}]] [expr {$y + 1}]
            rect m6 $x [expr {$y - 1}] [unit_x [expr {$c + 1}]] [expr {$y + 1}]
        }
        if {($c == 0 || $c == $ring_cols - 1) && $r < $ring_rows - 1} {
            rect m5 [expr {$x - 1}] $y [expr {$x + 1}] [unit_y [expr {$r + 1}]]
            rect m6 [expr {$x - 1}] $y [expr {$x + 1}] [unit_y [expr {$r + 1}]]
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

# core columns: top plate strap, bottom plate tabs to tracks in the channel on the right
for {set k 0} {$k < 12} {incr k} {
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
    rect m4 [expr {$x - 0.2}] [expr {min([bus_y $top], $ys + 2.2 * $step)}] \
        [expr {$x + 0.2}] [expr {max([bus_y $top], $ys + 2.2 * $step)}]
    via 3 $x [bus_y $top]
}

foreach net [concat $buses_down $buses_up] {
    set y [bus_y $net]
    rect m3 0 [expr {$y - 0.2}] $array_w [expr {$y + 0.2}]
    port_label $net m3 0 [expr {$y - 0.2}] 1 [expr {$y + 0.2}]
}
save mdac


# top cell: array, the pair A switch row below it and the pair B row above it, each with a signal
# channel towards the array and a control channel outside, and a side bus joining the two halves

load mdac_core
place mdac 0 0

set row_a {
    {xainsp VINP ASP AIN AIN_B 1} {xainfp VINP AFP AIN AIN_B 1} {xainsn VINN ASN AIN AIN_B 1}
    {xainfn VINN AFN AIN AIN_B 1} {xadz ASP ASN ADZ ADZ_B 2} {xadnn VREFP ASN ADN ADN_B 2}
    {xadnp VREFN ASP ADN ADN_B 2} {xadpn VREFN ASN ADP ADP_B 2} {xadpp VREFP ASP ADP ADP_B 2}
    {xacson OUTN ASN ACSO ACSO_B 2} {xacsop OUTP ASP ACSO ACSO_B 2} {xacfon OUTN AFN ACFO ACFO_B 2}
    {xacfop OUTP AFP ACFO ACFO_B 2} {xatopn VCMI ATN ATOP ATOP_B 1} {xatopp VCMI ATP ATOP ATOP_B 1}
    {xasumn ATN SUMN ASUM ASUM_B 2} {xasump ATP SUMP ASUM ASUM_B 2}
}
set row_b {
    {xdump OUTP DUMP DUM DUM_B 1} {xdumn OUTN DUMN DUM DUM_B 1} {xbdz BSP BSN BDZ BDZ_B 2}
    {xbdnn VREFP BSN BDN BDN_B 2} {xbdnp VREFN BSP BDN BDN_B 2} {xbdpn VREFN BSN BDP BDP_B 2}
    {xbdpp VREFP BSP BDP BDP_B 2} {xbcson OUTN BSN BCSO BCSO_B 2} {xbcsop OUTP BSP BCSO BCSO_B 2}
    {xbcfon OUTN BFN BCFO BCFO_B 2} {xbcfop OUTP BFP BCFO BCFO_B 2} {xbtopn VCMI BTN BTOP BTOP_B 1}
    {xbtopp VCMI BTP BTOP BTOP_B 1} {xrstn VCMI SUMN RST RST_B 1} {xrstp VCMI SUMP RST RST_B 1}
    {xbsumn BTN SUMN BSUM BSUM_B 2} {xbsump BTP SUMP BSUM BSUM_B 2}
}
set shared {VCMI SUMP SUMN OUTP OUTN VREFP VREFN}
set gap 3.4
set x_left -3.0

# channel tracks: the array's own buses first, then the nets that come from elsewhere
set signal_a [concat $buses_down [lsearch -all -inline -not -exact [concat $shared VINP VINN] VSS]]
set signal_b [concat $buses_up [lsearch -all -inline -not -exact $shared VCMI]]
foreach net $signal_a i [lsearch -all $signal_a *] {dict set track a $net [expr {-7.0 - $bus_pitch * $i}]}
foreach net $signal_b i [lsearch -all $signal_b *] {dict set track b $net [expr {$array_h + 7.0 + $bus_pitch * $i}]}
set y_row(a) [expr {[dict get $track a VINN] - 9.0}]
set y_row(b) [expr {[dict get $track b VREFN] + 9.0}]
set sign(a) 1
set sign(b) -1

proc row_y {side local} {
    global y_row sign
    return [expr {$y_row($side) + $sign($side) * $local}]
}

proc vline {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
}

proc switch_row {side instances} {
    global unit_w gap track x_left
    set controls {VSS}
    foreach inst $instances {
        foreach net [lrange $inst 3 4] {if {[lsearch -exact $controls $net] < 0} {lappend controls $net}}
    }
    foreach net $controls i [lsearch -all $controls *] {dict set track c$side $net [row_y $side [expr {-2.0 - 0.8 * $i}]]}

    set x0 0
    foreach inst $instances {
        lassign $inst name a b on onb units
        for {set u 0} {$u < $units} {incr u} {
            if {$side eq "a"} {
                place switches [expr {$x0 + $u * $unit_w}] [row_y a 0]
            } else {
                place switches [expr {$x0 + $u * $unit_w}] [row_y b 0] v
            }
        }

        # A rises on Metal3 over the B bar, B rises straight on Metal2
        set x [expr {$x0 + 1.0}]
        via 2 $x [row_y $side 4.56]
        vline m3 $x [row_y $side 4.56] [row_y $side 7.6]
        via 2 $x [row_y $side 7.6]
        vline m2 $x [row_y $side 7.6] [dict get $track $side $a]
        via 2 $x [dict get $track $side $a]
        set x [expr {$x0 + 2.2}]
        vline m2 $x [row_y $side 5.65] [dict get $track $side $b]
        via 2 $x [dict get $track $side $b]

        # ONB comes down over the devices on Metal3, ON straight down on Metal2
        set x [expr {$x0 + 3.4}]
        rect m1 [expr {$x - 0.2}] [row_y $side 6.245] [expr {$x + 0.2}] [row_y $side 6.645]
        via 1 $x [row_y $side 6.445]
        via 2 $x [row_y $side 6.445]
        vline m3 $x [row_y $side 6.445] [row_y $side -1.0]
        via 2 $x [row_y $side -1.0]
        vline m2 $x [row_y $side -1.0] [dict get $track c$side $onb]
        via 2 $x [dict get $track c$side $onb]
        set x [expr {$x0 + 4.6}]
        rect m1 [expr {$x - 0.2}] [row_y $side 0.855] [expr {$x + 0.2}] [row_y $side 1.255]
        via 1 $x [row_y $side 1.055]
        vline m2 $x [row_y $side 1.055] [dict get $track c$side $on]
        via 2 $x [dict get $track c$side $on]

        set x0 [expr {$x0 + $units * $unit_w + $gap}]
    }
    set x_end [expr {$x0 - $gap}]

    # substrate rail across the gaps, tied to the VSS track at the left end
    rect m1 0 [row_y $side 0.1] $x_end [row_y $side 0.5]
    via 1 0.5 [row_y $side 0.3]
    vline m2 0.5 [row_y $side 0.3] [dict get $track c$side VSS]
    via 2 0.5 [dict get $track c$side VSS]

    foreach net $controls {
        set y [dict get $track c$side $net]
        if {$net ne "VSS"} {
            rect m3 $x_left [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
            port_label $net m3 $x_left [expr {$y - 0.2}] [expr {$x_left + 1}] [expr {$y + 0.2}]
        }
    }
    return $x_end
}

set x_rows [expr {max([switch_row a $row_a], [switch_row b $row_b])}]

# side bus on Metal4
set side_nets [concat VSS $shared]
set x_side [expr {$x_rows + 3.0}]
set x_right [expr {$x_side + [llength $side_nets] + 1.0}]
foreach net $side_nets i [lsearch -all $side_nets *] {
    set x [expr {$x_side + $i}]
    if {$net eq "VSS"} {
        set ya [dict get $track ca VSS]
        set yb [dict get $track cb VSS]
        via 3 $x [dict get $track a VSS]
    } else {
        set ya [dict get $track a $net]
        set yb [dict get $track b $net]
    }
    vline m4 $x $ya $yb
    via 3 $x $ya
    via 3 $x $yb
}
foreach side {ca cb} {
    set y [dict get $track $side VSS]
    rect m3 0 [expr {$y - 0.2}] $x_right [expr {$y + 0.2}]
}
foreach side {a b} {
    dict for {net y} [dict get $track $side] {
        rect m3 $x_left [expr {$y - 0.2}] $x_right [expr {$y + 0.2}]
    }
}

# ports on the channel tracks
foreach net {VINP VINN VREFP VREFN VCMI OUTP OUTN} {
    set y [dict get $track a $net]
    port_label $net m3 $x_left [expr {$y - 0.2}] [expr {$x_left + 1}] [expr {$y + 0.2}]
}
set y [dict get $track ca VSS]
port_label VSS m3 [expr {$x_right - 1}] [expr {$y - 0.2}] $x_right [expr {$y + 0.2}]
save mdac_core

select top cell
drc on
drc check
drc catchup
puts "Magic DRC: [drc listall count total] errors"
foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes] at [lindex $boxes 0]"}
gds write mdac_core.gds
quit -noprompt
