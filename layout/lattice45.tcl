# device sizes (um). gate_l, the cross switches' gate resistor, keeps its short name, as
# the planted LVS fault's patch matches the lines that use it.
array set size {
    series_w 150   series_nf 30
    cross_w 20     cross_nf 16
    trim_w 14      trim_nf 3
    cs 22.37
    cx 0
    ct 11
    supply_w 14    supply_nf 3
    supply_cap 28
    supply_gate_l 12.66
    res_w 0.5
    series_gate_l 1.18
    gate_l 9.38
    trim_gate_l 12.66
    trim_bias_l 4
    port_bias_l 40
    inv1_n 0.5     inv1_p 1
    inv2_n 2       inv2_p 4
}

# share of each finger under its drain or source vias (%). At 55 the Metal1 of each S1
# finger carries 0.33 mA at S1's 11.4 mA, under the kit's 0.36 mA. A higher share adds
# drain-source capacitance, but S2 carries 10.8 mA in state A and takes 55 as well.
# The 1.25 um cross fingers need 60 for two Via1 cuts a stripe: at S3's 4.5 mA a stripe carries 0.56 mA, 0.28 mA a cut, all
# of it in its 0.2 um Metal2 column up to the plate, under the kit's 0.6 mA.
array set cover {S1 55 S2 55 cross 60 trim 50}

# driver buses (metal4, centre heights) and the buffer row of each control pin
array set bus {en_a_d 1.5 en_b_d 0.5 trim0_d -0.5 trim1_d -1.5}
array set row {en_a 17.25 en_b 5.75 trim0 -5.75 trim1 -17.25}

# the 0.51 um finger pitch and the ring (0.74), gate strip (0.22) and resistor head (0.24)
# offsets below are those of the kit's generators at l = 0.13 um
set pitch 0.51
set strap 2.4
set band 4.0
set buffer_right 7.0

# vss: the stack along the axis reaches vss_half each side, a column's rail is rail_w wide
set vss_half [expr {$band - 0.3}]
set rail_w 2.6

units microns
drc off
cellname rename (UNNAMED) lattice45
set mirror 1

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    global mirror
    set y1 [expr {$mirror * $y1}]
    set y2 [expr {$mirror * $y2}]
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc stack {from to x1 y1 x2 y2} {
    for {set m $from} {$m <= $to} {incr m} {
        rect m$m $x1 $y1 $x2 $y2
    }
    for {set m $from} {$m < $to} {incr m} {
        set inset [lindex {0 0.06 0.06 0.06 0.06 0.35 0.25} $m]
        rect via$m [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# one generated device with its origin at (x, y)
proc device {type x y orient args} {
    global mirror
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type new_device {*}$args
    set cell [instance list celldef new_device]
    select cell new_device
    delete
    if {$orient eq "0" && $mirror < 0} {
        set orient v
    }
    getcell $cell $orient child 0 0 parent [snap $x]um [snap [expr {$mirror * $y}]]um
}

# switch: drains strapped above, sources below, each through a Metal2 plate that starts
# just past the other terminal's via columns; the upper or lower gate strip is led out to
# the left over the ring side that has no contacts; returns the strip height. The straps
# sit at the rows of a switch with fingers row wide, so a narrower switch reaches them
# through longer plates.
proc arm_switch {x y w nf cover gate_below top_drain top_source row} {
    global pitch strap
    set finger [expr {double($w) / $nf}]
    device sg13_lv_nmos $x $y 0 w $finger l 0.13 nf $nf guard 1 glc 0 full_metal 0 \
        topc 1 botc 1 conn_gates 1 viagate 0 viadrn -$cover viasrc +$cover
    set span [expr {$nf * $pitch / 2.0}]
    set inner [expr {max($finger, $row) / 2.0 + 1.14}]
    set outer [expr {$inner + $strap}]
    # on short fingers the plates stop where the generator's via columns end, 0.13 um
    # inside the finger, as a gap there is a Metal2 notch under 0.21 um (M2.b)
    set reach [expr {min(0.4 + ($cover / 100.0 - 0.5) * $finger, $finger / 2.0 - 0.13)}]
    rect m2 [expr {$x - $span - 0.1}] [expr {$y + $reach}] [expr {$x + $span + 0.1}] [expr {$y + $inner}]
    rect m2 [expr {$x - $span - 0.1}] [expr {$y - $inner}] [expr {$x + $span + 0.1}] [expr {$y - $reach}]
    set half [expr {max($span + 0.4, 1.2)}]
    stack 2 $top_drain [expr {$x - $half}] [expr {$y + $inner}] [expr {$x + $half}] [expr {$y + $outer}]
    stack 2 $top_source [expr {$x - $half}] [expr {$y - $outer}] [expr {$x + $half}] [expr {$y - $inner}]
    set gate [expr {$finger / 2.0 + 0.22}]
    return [expr {$gate_below ? $y - $gate : $y + $gate}]
}

# Metal1 teeth from the top (side 1) or bottom (side -1) contact strip of a switch's ring
# out to a tie plate; returns the plate's edge. A plate drawn onto the strip would bring
# wide metal within 0.21 um of the gate strip inside the ring (M1.e, M1.f).
proc teeth {x y span finger side} {
    set edge [expr {$finger / 2.0}]
    set left [expr {$x - $span - 0.125}]
    set length [expr {2 * $span + 0.25}]
    set count [expr {int($length) + 2}]
    for {set k 0} {$k < $count} {incr k} {
        set centre [expr {$left + $k * $length / ($count - 1)}]
        rect m1 [expr {$centre - 0.125}] [expr {$y + $side * ($edge + 0.55)}] \
            [expr {$centre + 0.125}] [expr {$y + $side * ($edge + 0.92)}]
    }
    return [expr {$y + $side * ($edge + 0.92)}]
}

# ties of a column of two switches at (x, low) and (x, high): a plate between the rings,
# run on to x = left, and a rail down the rings' right side to the vss stack
proc column_ties {x span finger low high left} {
    global rail_w vss_half
    set tie [expr {$x + $span + 0.43}]
    set right [expr {$tie + $rail_w}]
    set top [expr {$high + $finger / 2.0 + 0.33}]
    rect m1 $left [teeth $x $low $span $finger 1] $right [teeth $x $high $span $finger -1]
    rect m1 $tie [expr {$vss_half - 0.5}] $right $top
    set half [expr {max($span + 0.4, 1.2)}]
    stack 1 3 [expr {$x + $half + 0.6}] [expr {$vss_half - 0.5}] $right $top
}

# rhigh from the gate strip at (x_gate, y_gate) to a resistor at x, its body running
# down (dir -1) or up (dir 1); returns the height of the far terminal
proc gate_res {x_gate y_gate x l dir} {
    global size
    rect m1 $x_gate [expr {$y_gate - 0.08}] $x [expr {$y_gate + 0.08}]
    rect m1 [expr {$x - 0.25}] [expr {$y_gate - 0.25}] [expr {$x + 0.25}] [expr {$y_gate + 0.25}]
    device rhigh $x [expr {$y_gate + $dir * ($l / 2.0 + 0.24)}] 0 w $size(res_w) l $l bar 0 guard 0 vias 0
    set far [expr {$y_gate + $dir * ($l + 0.48)}]
    terminal $x $far
    return $far
}

# metal1 to metal2 on a resistor head
proc terminal {x y} {
    stack 1 2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# a resistor terminal to its driver bus on metal5, over the vss stack
proc branch {x y net} {
    global mirror bus
    set level [expr {$mirror * $bus($net)}]
    stack 2 5 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m5 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $level
    stack 4 5 [expr {$x - 0.25}] [expr {$level - 0.25}] [expr {$x + 0.25}] [expr {$level + 0.25}]
}

# the generator's own least side is 2 um; the kit's rules allow 1.14 um (MIM.a)
proc cap {x y side {height ""}} {
    if {$height eq ""} {
        set height $side
    }
    device cap_cmim $x $y 0 w $side l $height wmin 1.14 lmin 1.14
}

# rows of the arm: outp bus, crossout strap, lower and upper switch centres
set outp_bus [list $band [expr {$band + 3}]]
set low_strap [expr {$band + 5}]
set row_finger [expr {max(double($size(series_w)) / $size(series_nf), double($size(cross_w)) / $size(cross_nf))}]
set ring_y [expr {$row_finger / 2.0 + 0.74}]
set y_low [expr {$low_strap + $strap + 0.4 + $ring_y}]
set y_high [expr {$y_low + 2 * ($ring_y + 0.4) + $strap}]
set mid_strap [list [expr {$y_low + $ring_y + 0.4}] [expr {$y_low + $ring_y + 0.4 + $strap}]]
set top_strap [list [expr {$y_high + $ring_y + 0.4}] [expr {$y_high + $ring_y + 0.4 + $strap}]]
set trim_ring [expr {double($size(trim_w)) / $size(trim_nf) / 2.0 + 0.74}]
set trim_strap [list [expr {$y_low + $trim_ring + 0.4}] [expr {$y_low + $trim_ring + 0.4 + $strap}]]
set ct_bottom [expr {[lindex $trim_strap 1] + 1.2}]
set cs_bottom [expr {$band + 4.8}]
set inp_bus [expr {max($cs_bottom + $size(cs) + 1.6, [lindex $top_strap 1] + 1.6)}]
set top [expr {$inp_bus + 3}]
set tie_top [expr {$top - 2.5}]

# columns of the arm
set series_span [expr {$size(series_nf) * $pitch / 2.0}]
set cross_span [expr {$size(cross_nf) * $pitch / 2.0}]
set in_bias_x [expr {$buffer_right + 5.1 + $size(port_bias_l) / 2.0}]
set rg1 [expr {$buffer_right + 5.6}]
set rg2 [expr {$rg1 + 1.5}]
set left_rail [expr {$rg1 - 0.55}]
set series_x [expr {$rg2 + 1.4 + $series_span + 0.66}]
set series_rail [expr {$series_x + $series_span + 0.43 + $rail_w}]
set cs_x [expr {$series_rail + 0.8 + $size(cs) / 2.0}]

# legs of the series cap, left to right: the trim bank on its trim buses, then the supply
# leg on en_b_d. Each is cap width, switch width, fingers, gate resistor, bus.
array set leg_kind [list \
    trim0 [list $size(ct) $size(trim_w) $size(trim_nf) $size(trim_gate_l) trim0_d] \
    trim1 [list $size(ct) $size(trim_w) $size(trim_nf) $size(trim_gate_l) trim1_d] \
    supply [list $size(supply_cap) $size(supply_w) $size(supply_nf) $size(supply_gate_l) en_b_d]]

proc leg_left {kind} {
    global leg_kind
    return [expr {[lindex $leg_kind($kind) 0] / 2.0 + 3.05}]
}

proc leg_rail {kind} {
    global leg_kind pitch
    lassign $leg_kind($kind) cap_w w nf
    return [expr {max($cap_w / 2.0 + 0.6, $nf * $pitch / 2.0 + 2.66) + 0.5}]
}

set legs {}
set x [expr {max($cs_x + $size(cs) / 2.0 + 1.2, $in_bias_x + $size(port_bias_l) / 2.0 + 1.8)}]
foreach kind {trim0 trim1 trim1 supply} {
    set x [expr {$x + [leg_left $kind]}]
    lappend legs $kind $x
    set x [expr {$x + [leg_rail $kind] + 1.1}]
}
set rg3 [expr {[lindex $legs end] + [leg_rail [lindex $legs end-1]] + 1.3}]
set rg4 [expr {$rg3 + 1.5}]
set cross_x [expr {$rg4 + 1.4 + $cross_span + 0.66}]
set cross_rail [expr {$cross_x + $cross_span + 0.43 + $rail_w}]
set cx_x [expr {$cross_rail + 0.8 + $size(cx) / 2.0}]
set cap_bottom [expr {$low_strap + $strap + 1.8}]
array set crossover [list 1 $cross_x -1 [expr {$cross_x + 5.5}]]
set width [expr {$cx_x + $size(cx) / 2.0 + 3.0}]
set out_bias_x [expr {$width - 1.6 - $size(port_bias_l) / 2.0 - 0.24}]

# one leg of the series cap: cap on top, switch, bias resistor, gate resistor; the switch
# gate faces down. Every leg has the trim bank's finger and cap height, so the rows line up.
proc trim_leg {x kind} {
    global size cover y_low trim_strap pitch ct_bottom outp_bus strap vss_half leg_kind
    lassign $leg_kind($kind) cap_w w nf gate_l net
    set trim_span [expr {$nf * $pitch / 2.0}]
    set leg_rail [leg_rail $kind]
    set finger [expr {double($w) / $nf}]
    set gate [arm_switch $x $y_low $w $nf $cover(trim) 1 5 6 $finger]
    lassign $trim_strap strap_low strap_high
    cap $x [expr {$ct_bottom + $size(ct) / 2.0}] $cap_w $size(ct)
    rect m5 [expr {$x - 1.2}] $strap_high [expr {$x + 1.2}] [expr {$ct_bottom - 0.5}]
    set source_bottom [expr {$y_low - $finger / 2.0 - 1.14 - $strap}]
    rect m6 [expr {$x - 1.2}] [lindex $outp_bus 1] [expr {$x + 1.2}] [expr {$source_bottom + 0.5}]

    # ring ties: the right side over the foot of the bias resistor, the bottom down to vss
    set right [expr {$x + $leg_rail + 0.5}]
    set plate [teeth $x $y_low $trim_span $finger -1]
    rect m1 [expr {$x - $trim_span - 0.25}] [expr {$vss_half - 0.5}] $right $plate
    rect m1 [expr {$x + $trim_span + 0.43}] $plate $right [expr {$y_low + $finger / 2.0 + 0.33}]

    # bias from the drain strap down to the ring tie
    set rx [expr {$x + $trim_span + 2.06}]
    set head [expr {$y_low + $size(trim_bias_l) + 0.48}]
    set middle [expr {($strap_low + $strap_high) / 2.0}]
    device rhigh $rx [expr {$y_low + $size(trim_bias_l) / 2.0 + 0.24}] 0 w $size(res_w) l $size(trim_bias_l) bar 0 guard 0 vias 0
    terminal $rx $head
    rect m2 [expr {$x + 1.0}] [expr {$middle - 0.2}] [expr {$rx + 0.2}] [expr {$middle + 0.2}]
    rect m2 [expr {$rx - 0.2}] $middle [expr {$rx + 0.2}] $head

    # gate resistor up the left side, its driver branch back down beside it
    set rg [expr {$x - $cap_w / 2.0 - 1.4}]
    set far [gate_res [expr {$x - min(0.7, $trim_span - 0.06)}] $gate $rg $gate_l 1]
    rect m2 [expr {$rg - 1.15}] [expr {$far - 0.15}] $rg [expr {$far + 0.15}]
    branch [expr {$rg - 1.0}] $far $net
}

# one half; mirror -1 draws the n half
proc half {} {
    global size cover mirror band strap outp_bus low_strap y_low y_high mid_strap top_strap top
    global inp_bus in_bias_x rg1 rg2 series_x cs_x cs_bottom legs rg3 rg4 cross_x cx_x
    global cap_bottom crossover width out_bias_x series_span cross_span ct_bottom vss_half
    global left_rail tie_top row_finger leg_kind

    # series column: S1 over S2, their rings tied through to the left rail
    set finger [expr {double($size(series_w)) / $size(series_nf)}]
    set g1 [arm_switch $series_x $y_high $size(series_w) $size(series_nf) $cover(S1) 0 6 6 $row_finger]
    set g2 [arm_switch $series_x $y_low $size(series_w) $size(series_nf) $cover(S2) 0 6 6 $row_finger]
    column_ties $series_x $series_span $finger $y_low $y_high $left_rail
    branch $rg1 [gate_res [expr {$series_x - $series_span}] $g1 $rg1 $size(series_gate_l) -1] en_b_d
    branch $rg2 [gate_res [expr {$series_x - $series_span}] $g2 $rg2 $size(series_gate_l) -1] en_a_d
    lassign $mid_strap strap_low strap_high
    rect m6 0 $strap_low [expr {$cs_x - $size(cs) / 2.0 + 1.0}] $strap_high
    rect m6 [expr {$series_x - 3}] [lindex $outp_bus 0] [expr {$series_x + 3}] [expr {$low_strap + 0.5}]
    rect m6 [expr {$series_x - 3}] [expr {[lindex $top_strap 1] - 0.5}] [expr {$series_x + 3}] [expr {$top - 0.4}]
    rect via6 [expr {$series_x - 2.75}] [expr {$inp_bus + 0.25}] [expr {$series_x + 2.75}] [expr {$top - 0.65}]

    # series cap, its bottom plate dropped onto the outp bus
    cap $cs_x [expr {$cs_bottom + $size(cs) / 2.0}] $size(cs)
    set plate [expr {$size(cs) / 2.0 + 0.6}]
    rect m5 [expr {$cs_x - $plate}] [expr {[lindex $outp_bus 0] + 0.3}] [expr {$cs_x + $plate}] [expr {$cs_bottom - 0.3}]
    rect via5 [expr {$cs_x - $plate + 0.35}] [expr {[lindex $outp_bus 0] + 0.4}] \
        [expr {$cs_x + $plate - 0.35}] [expr {[lindex $outp_bus 1] - 0.4}]

    # trim legs, their top plates bridged to the series cap on metal6; the first bridge
    # reaches 1.5 um into the series cap's plate, whose metal the generator may draw short
    # of the cap's edge, and 1.7 um down it, as a small cap's plate may end below the trim
    # caps' middle
    set reach [expr {max(0.9, $size(ct) / 2.0 - 0.7)}]
    set middle [expr {$ct_bottom + $size(ct) / 2.0}]
    set previous [expr {$cs_x + $size(cs) / 2.0 - 1.5}]
    set low [expr {min($middle - $reach, $cs_bottom + $size(cs) - 1.9)}]
    foreach {kind x} $legs {
        trim_leg $x $kind
        set cap_w [lindex $leg_kind($kind) 0]
        rect m6 $previous $low [expr {$x - $cap_w / 2.0 + 0.7}] [expr {$middle + $reach}]
        set previous [expr {$x + $cap_w / 2.0 - 0.7}]
        set low [expr {$middle - $reach}]
    }

    # cross column: S3 over S4, crossout strap under the cross cap
    set finger [expr {double($size(cross_w)) / $size(cross_nf)}]
    set g3 [arm_switch $cross_x $y_high $size(cross_w) $size(cross_nf) $cover(cross) 0 6 6 $row_finger]
    set g4 [arm_switch $cross_x $y_low $size(cross_w) $size(cross_nf) $cover(cross) 0 6 6 $row_finger]
    column_ties $cross_x $cross_span $finger $y_low $y_high [expr {$cross_x - $cross_span - 0.25}]
    branch $rg3 [gate_res [expr {$cross_x - $cross_span}] $g3 $rg3 $size(gate_l) -1] en_a_d
    branch $rg4 [gate_res [expr {$cross_x - $cross_span}] $g4 $rg4 $size(gate_l) -1] en_b_d
    rect m6 [expr {$cross_x - 3}] [expr {[lindex $top_strap 1] - 0.5}] [expr {$cross_x + 3}] [expr {$top - 0.4}]
    rect via6 [expr {$cross_x - 2.75}] [expr {$inp_bus + 0.25}] [expr {$cross_x + 2.75}] [expr {$top - 0.65}]
    rect m6 [expr {$cross_x - 2}] $strap_low $width $strap_high
    set cx_plate [expr {$size(cx) / 2.0 + 0.6}]
    rect m6 [expr {$cross_x - 2}] $low_strap [expr {$cx_x + $cx_plate}] [expr {$low_strap + $strap}]

    # the cross cap hangs from the mx strap. A cap whose top would end less than
    # 0.6 um under the strap (MIM.e) is raised to reach 0.3 um into it instead.
    foreach name {cx} x [list $cx_x] {
        if {$size($name) == 0} {
            continue
        }
        set bottom($name) $cap_bottom
        if {$cap_bottom + $size($name) > $strap_low - 0.7} {
            set bottom($name) [expr {max($cap_bottom, $strap_low + 0.3 - $size($name))}]
        }
        cap $x [expr {$bottom($name) + $size($name) / 2.0}] $size($name)
        set riser [expr {max($size($name) / 2.0 - 0.2, 0.82)}]
        rect m6 [expr {$x - $riser}] [expr {$bottom($name) + $size($name) - 1}] [expr {$x + $riser}] $strap_low
    }
    if {$size(cx) > 0} {
        rect m5 [expr {$cx_x - $cx_plate}] $low_strap [expr {$cx_x + $cx_plate}] [expr {$bottom(cx) - 0.5}]
        rect via5 [expr {$cx_x - $cx_plate + 0.35}] [expr {$low_strap + 0.35}] [expr {$cx_x + $cx_plate - 0.35}] [expr {$low_strap + $strap - 0.35}]
    }

    # the cross arm leaves on metal7 for the other half's out bus
    set x $crossover($mirror)
    rect m7 [expr {$x - 1.5}] [expr {-[lindex $outp_bus 1]}] [expr {$x + 1.5}] [expr {$low_strap + $strap}]
    rect via6 [expr {$x - 1.1}] [expr {$low_strap + 0.1}] [expr {$x + 1.1}] [expr {$low_strap + $strap - 0.1}]
    rect via6 [expr {$x - 1.1}] [expr {-[lindex $outp_bus 1] + 0.4}] [expr {$x + 1.1}] [expr {-[lindex $outp_bus 0] - 0.4}]

    # in bus, out bus
    rect m7 0 $inp_bus [expr {$cross_x + 3}] $top
    rect m6 [expr {$series_x - 3}] [lindex $outp_bus 0] $width [lindex $outp_bus 1]

    # port bias: rppd under the in bus, and beside the out bus over the vss stack
    device rppd $in_bias_x [expr {$top - 1.5}] 90 w $size(res_w) l $size(port_bias_l) bar 0 guard 0 vias 0
    set end [expr {$size(port_bias_l) / 2.0 + 0.24}]
    rect m1 [expr {$in_bias_x - $end - 0.25}] [expr {$tie_top - 0.5}] [expr {$in_bias_x - $end + 0.25}] [expr {$top - 1.5}]
    stack 1 7 [expr {$in_bias_x + $end - 1.2}] [expr {$inp_bus + 0.3}] [expr {$in_bias_x + $end + 1.2}] [expr {$top - 0.3}]
    set y [expr {$band - 1.25}]
    device rppd $out_bias_x $y 90 w $size(res_w) l $size(port_bias_l) bar 0 guard 0 vias 0
    set x [expr {$out_bias_x + $end}]
    terminal $x $y
    rect m2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$band + 1.0}]
    stack 2 6 [expr {$x - 0.9}] [expr {$band + 0.1}] [expr {$x + 0.9}] [expr {$band + 1.5}]

    # pins on the core edge
    pin [expr {$mirror > 0 ? "inp" : "inn"}] m7 0 $inp_bus 2 $top
    pin [expr {$mirror > 0 ? "msp" : "msn"}] m6 0 $strap_low 2 $strap_high
    pin [expr {$mirror > 0 ? "mxp" : "mxn"}] m6 [expr {$width - 2}] $strap_low $width $strap_high
    pin [expr {$mirror > 0 ? "outp" : "outn"}] m6 [expr {$width - 2}] [lindex $outp_bus 0] $width [lindex $outp_bus 1]
}

# one buffer row: inverter 2 at x = 2.5, inverter 1 at x = 4.5
proc buffer {name y} {
    global size bus buffer_right
    set net ${name}_d
    set x2 2.5
    set x1 4.5
    foreach {x wn wp} [list $x1 $size(inv1_n) $size(inv1_p) $x2 $size(inv2_n) $size(inv2_p)] {
        set yn [expr {$y - 3.5 + $wn / 2.0 + 0.095}]
        set yp [expr {$y + 4.5 - $wp / 2.0 - 0.095}]
        device sg13_lv_nmos $x $yn 0 w $wn l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0
        device sg13_lv_pmos $x $yp 0 w $wp l 0.13 nf 1 guard 0 topc 0 botc 1 viagate 0 viasrc 0
        rect m1 [expr {$x - 0.13}] [expr {$yn + $wn / 2.0 + 0.05}] [expr {$x + 0.13}] [expr {$yp - $wp / 2.0 - 0.05}]
        rect m2 [expr {$x - 0.355}] $yn [expr {$x - 0.155}] $yp
        rect m1 [expr {$x + 0.155}] [expr {$y - 4.1}] [expr {$x + 0.355}] $yn
        rect m1 [expr {$x + 0.155}] $yp [expr {$x + 0.355}] [expr {$y + 5.1}]
    }

    # inverter 1 drives inverter 2
    set middle [expr {$y - 0.5}]
    rect m1 $x2 [expr {$middle - 0.15}] [expr {$x2 + 0.75}] [expr {$middle + 0.15}]
    rect via1 [expr {$x2 + 0.45}] [expr {$middle - 0.15}] [expr {$x2 + 0.75}] [expr {$middle + 0.15}]
    rect m2 [expr {$x2 + 0.45}] [expr {$middle - 0.15}] [expr {$x1 - 0.155}] [expr {$middle + 0.15}]

    # input pin on metal4
    set input [expr {$y + 1.5}]
    rect m1 $x1 [expr {$input - 0.15}] [expr {$x1 + 0.8}] [expr {$input + 0.15}]
    stack 1 4 [expr {$x1 + 0.4}] [expr {$input - 0.2}] [expr {$x1 + 0.8}] [expr {$input + 0.2}]
    rect m4 0 [expr {$input - 0.2}] [expr {$x1 + 0.8}] [expr {$input + 0.2}]
    pin $name m4 0 [expr {$input - 0.2}] 0.6 [expr {$input + 0.2}]

    # output down to its driver bus
    stack 2 4 [expr {$x2 - 0.455}] [expr {$middle - 0.2}] [expr {$x2 - 0.055}] [expr {$middle + 0.2}]
    set jog [expr {$buffer_right + (abs($bus($net)) > 1 ? 2.5 : 1.0)}]
    rect m4 [expr {$x2 - 0.455}] [expr {$middle - 0.2}] [expr {$jog + 0.2}] [expr {$middle + 0.2}]
    rect m4 [expr {$jog - 0.2}] $middle [expr {$jog + 0.2}] $bus($net)

    # taps: vss below, vdd_drv above in the n well
    rect psd 1.2 [expr {$y - 4.5}] 6.8 [expr {$y - 4.0}]
    rect psc 1.3 [expr {$y - 4.4}] 6.7 [expr {$y - 4.1}]
    rect m1 1.2 [expr {$y - 4.5}] 6.8 [expr {$y - 4.0}]
    rect nwell 0 [expr {$y + 0.3}] 5.9 [expr {$y + 5.8}]
    rect nsd 0.3 [expr {$y + 5.0}] 5.6 [expr {$y + 5.5}]
    rect nsc 0.4 [expr {$y + 5.1}] 5.5 [expr {$y + 5.4}]
    rect m1 0.3 [expr {$y + 5.0}] 5.6 [expr {$y + 5.5}]
    rect via1 0.4 [expr {$y + 5.1}] 0.8 [expr {$y + 5.4}]
}

# a Tcl error must stop the build, so the drawing runs under catch
if {[catch {
    # buffers, their supply trunks and the driver buses
    foreach name {en_a en_b trim0 trim1} {
        buffer $name $row($name)
    }
    set low [expr {$row(trim1) - 4.5}]
    set high [expr {$row(en_a) + 5.5}]
    rect m2 0.3 $low 0.9 $high
    pin vdd_drv m2 0.3 [expr {$high - 1}] 0.9 $high
    rect m1 6.2 $low 6.8 [expr {$row(en_a) - 4.0}]
    foreach net [array names bus] {
        set jog [expr {$buffer_right + (abs($bus($net)) > 1 ? 2.5 : 1.0)}]
        rect m4 [expr {$jog - 0.2}] [expr {$bus($net) - 0.25}] [expr {$rg4 + 0.25}] [expr {$bus($net) + 0.25}]
    }

    foreach mirror {1 -1} {
        half
    }
    set mirror 1

    # vss: a Metal1-3 stack along the axis and a rail beside the buffers, with a pin on
    # Metal3 at each edge
    stack 1 3 6.2 [expr {-$vss_half}] [expr {$width - 2.5}] $vss_half
    stack 1 3 6.2 [expr {-$tie_top}] $left_rail $tie_top
    stack 1 3 [expr {$width - 2.6}] -2 $width 2
    rect m3 0 [expr {-$vss_half}] 6.3 $vss_half
    pin vss m3 0 -2 1 2
    pin vss m3 [expr {$width - 1}] -2 $width 2

    # Magic's hierarchical GDS output grows ThickGateOx and nBuLay over the buffer taps,
    # which sit in the top cell beside the generated transistors, so it is turned off
    cif *hier write disable
    gds write lattice45_magic.gds
} message]} {
    puts stderr "lattice45: $message"
    exit 1
}
quit -noprompt
