# tia_pair: main and dummy TIA, drawn from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tia_pair.tcl
# writes build/layout/tia_pair.gds. Coordinates are in um; x = 0 is the
# centre line shared by the NMOS row, the resistor row and the PMOS rows.

set out_dir build/layout

# floorplan

# NMOS row: M1 and cascode fingers of both TIAs, 34 gates at 0.44 um, one
# unit (vss M1 x M2 out M2 x M1 vss) per letter
array set G {
    n_pitch 0.46  n_gates 34  n_pad 5.275
    y_xa -3.6  y_oa -1.8  y_vss 0.0  y_ob 1.8  y_xb 3.6
    y_near 6.0  y_mid 6.8  y_far 7.6
    x_join 8.6  x_vcn 9.4  x_bus 7.35
}
set G(n_order) {A B B A A B B A}

# resistor row: 30 res_high_po units at 1.89 um, a dummy at each end. The
# order, unit 0 to 29 (A main, B dummy), is set by the links that
# resistor_row draws: d A B B A A B B A A B B A B A A B A B B A A B B A A B B A d
# (R_D: units 14-15 main, 13 and 16 dummy; the rest R_F)
array set G {
    r_pitch 1.89  y_r 15.2
    r_head_in 1.595  r_head_out 3.70
}

# PMOS rows in the n-well: I_b sources (ABBA with end dummies) over the
# cascode islands
array set G {
    p_pitch 6.29  p_gates 10  p_pad 4.07  p_col 3.75
    c_pad 2.82  c_col 0.395  c_half 2.5
}
set G(p_order) {d A A B B B B A A d}
set G(c_islands) {{A -4.5} {B -1.5} {B 1.5} {A 4.5}}

# rings, photodiode replica and the two input runs
array set G {
    pr_x 29.5  pr_bot -9.0  pr_top 20.6
    nr_x 32.6  nr_bot 22.3  nr_top 40.3
    x_stack 32.0  x_mim 34.0  mim_pitch_x 18.86  mim_pitch_y 18.0
}

# drawing helpers

proc fmt {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# straight wire of width w, ends squared out by w/2
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    } else {
        error "wire on $layer from ($x1,$y1) to ($x2,$y2) is not straight"
    }
}

proc square {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias: Magic's contact area with the directional overlaps of the rules
proc via1 {x y} {
    square via1 $x $y 0.26
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    square via2 $x $y 0.28
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square m3 $x $y 0.5
}

proc via3 {x y} {
    square via3 $x $y 0.32
    square m3 $x $y 0.5
    square m4 $x $y 0.5
}

# two vias on a device's diffusion column, their m1 pads joined so that the
# column's narrower strip leaves no notch between them
proc via1_pair {x y} {
    via1 $x [expr {$y - 0.2}]
    via1 $x [expr {$y + 0.2}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.36}] [expr {$x + 0.13}] [expr {$y + 0.36}]
}

proc stack13 {x y} {
    via1 $x $y
    via2 $x $y
}

# li ring segment under m1, with mcon along it
proc ring_metal {x1 y1 x2 y2} {
    if {$y1 == $y2} {
        rect mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
        rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}]
    } else {
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
        rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}]
    }
}

proc port_label {name layer x y} {
    box values [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $name c $layer
}

proc units_per_um {} {
    box values 0 0 0 0
    box values 0um 0um 1um 1um
    set n [lindex [box values] 2]
    box values 0 0 0 0
    return $n
}

# a generator cell and the centre of its diffusion (or body) layer, in um
proc device {gencell layer args} {
    set name [magic::gencell_makecell sky130::$gencell {*}$args]
    load $name
    select top cell
    set bb [box values]
    if {[lindex $bb 0] == [lindex $bb 2]} { error "generator $gencell drew nothing" }
    select clear
    box values {*}$bb
    select area $layer
    set sb [select bbox]
    select clear
    if {[llength $sb] != 4 || [lindex $sb 0] == [lindex $sb 2]} {
        error "generator $gencell drew no $layer"
    }
    set upu [units_per_um]
    set cx [expr {([lindex $sb 0] + [lindex $sb 2]) / 2.0 / $upu}]
    set cy [expr {([lindex $sb 1] + [lindex $sb 3]) / 2.0 / $upu}]
    return [list $name $cx $cy]
}

# an instance with the device centre at (x,y)
proc place {dev x y} {
    lassign $dev name cx cy
    box values 0 0 0 0
    getcell $name child 0 0 parent [fmt [expr {$x - $cx}]]um [fmt [expr {$y - $cy}]]um
}

# NMOS row

proc n_gate_x {k} { global G; return [expr {($k - ($G(n_gates) - 1) / 2.0) * $G(n_pitch)}] }
proc n_col_x {c} { global G; return [expr {($c - $G(n_gates) / 2.0) * $G(n_pitch)}] }

# net of gate k: vss for the end dummies, else in_m/in_d (M1) or vcn (cascode)
proc n_gate_net {k} {
    global G
    if {$k == 0 || $k == $G(n_gates) - 1} { return vss }
    set unit [expr {($k - 1) / 4}]
    set finger [expr {($k - 1) % 4}]
    set tia [lindex $G(n_order) $unit]
    if {$finger == 0 || $finger == 3} {
        return [expr {$tia eq "A" ? "in_m" : "in_d"}]
    }
    return vcn
}

# net of diffusion column c
proc n_col_net {c} {
    global G
    if {$c == 0 || $c == $G(n_gates)} { return vss }
    set r [expr {($c - 1) % 4}]
    if {$r == 0} { return vss }
    set tia [lindex $G(n_order) [expr {($c - 1) / 4}]]
    set s [expr {$tia eq "A" ? "a" : "b"}]
    return [expr {$r == 2 ? "out_$s" : "x_$s"}]
}

proc nmos_row {n_top n_bot} {
    global G
    set last [expr {$G(n_gates) - 1}]
    set xl [n_col_x 0]
    set xr [n_col_x $G(n_gates)]

    # fingers; gate contacts alternate top and bottom
    for {set k 0} {$k <= $last} {incr k} {
        place [expr {$k % 2 ? $n_top : $n_bot}] [n_gate_x $k] 0
    }

    # row buses on m2, two vias per crossing
    foreach {net y} [list x_a $G(y_xa) out_a $G(y_oa) vss $G(y_vss) out_b $G(y_ob) x_b $G(y_xb)] {
        rect m2 [expr {$xl - 0.12}] [expr {$y - 0.5}] [expr {$xr + 0.12}] [expr {$y + 0.5}]
        for {set c 0} {$c <= $G(n_gates)} {incr c} {
            if {[n_col_net $c] eq $net} {
                via1_pair [n_col_x $c] $y
            }
        }
    }

    # end dummies: gate pad onto the two vss columns beside it
    set x0 [n_gate_x 0]
    rect m1 [expr {$x0 - 0.335}] [expr {-$G(n_pad) - 0.115}] [expr {$x0 + 0.335}] -4.9
    set x1 [n_gate_x $last]
    rect m1 [expr {$x1 - 0.335}] 4.9 [expr {$x1 + 0.335}] [expr {$G(n_pad) + 0.115}]

    # gate buses: in_m near the row at the bottom, in_d near it at the top
    set bus(bottom,in_m) [expr {-$G(y_near)}]
    set bus(bottom,in_d) [expr {-$G(y_mid)}]
    set bus(bottom,vcn)  [expr {-$G(y_far)}]
    set bus(top,in_d) $G(y_near)
    set bus(top,in_m) $G(y_mid)
    set bus(top,vcn)  $G(y_far)
    for {set k 1} {$k < $last} {incr k} {
        set side [expr {$k % 2 ? "top" : "bottom"}]
        set sign [expr {$k % 2 ? 1 : -1}]
        set x [n_gate_x $k]
        set y $bus($side,[n_gate_net $k])
        rect m1 [expr {$x - 0.145}] [expr {$sign * ($G(n_pad) - 0.115)}] [expr {$x + 0.145}] [expr {$y + $sign * 0.16}]
        via1 $x $y
    }
    set xj $G(x_join)
    set xb $G(x_bus)
    set xv $G(x_vcn)
    wire m2 0.4 [expr {-$xj}] $bus(bottom,in_m) $xb $bus(bottom,in_m)
    wire m2 0.4 [expr {-$xj}] $bus(top,in_m) $xb $bus(top,in_m)
    wire m2 0.4 [expr {-$xj}] $bus(bottom,in_m) [expr {-$xj}] $bus(top,in_m)
    wire m2 0.4 [expr {-$xb}] $bus(bottom,in_d) $xj $bus(bottom,in_d)
    wire m2 0.4 [expr {-$xb}] $bus(top,in_d) $xj $bus(top,in_d)
    wire m2 0.4 $xj $bus(bottom,in_d) $xj $bus(top,in_d)

    # vcn: both far buses, joined at each end on m3
    foreach y [list $bus(bottom,vcn) $bus(top,vcn)] {
        wire m2 0.4 [expr {-$xv}] $y $xv $y
        via2 [expr {-$xv}] $y
        via2 $xv $y
    }
    foreach x [list [expr {-$xv}] $xv] {
        wire m3 0.5 $x $bus(bottom,vcn) $x $bus(top,vcn)
    }
    port_label vcn m2 0 $bus(bottom,vcn)

    # vss columns out to the substrate ring
    rect m1 [expr {-$G(pr_x)}] -3.0 [expr {$xl + 0.11}] -2.0
    rect m1 [expr {$xr - 0.11}] 2.0 $G(pr_x) 3.0

    # input runs, alike: m2 out to a stack, then m4 for the same length
    set ym [expr {($bus(bottom,in_m) + $bus(top,in_m)) / 2.0}]
    set yd [expr {($bus(bottom,in_d) + $bus(top,in_d)) / 2.0}]
    set xs $G(x_stack)
    set xe [expr {$G(x_mim) + 0.8}]
    wire m2 0.4 [expr {-$xj}] $ym [expr {-$xs}] $ym
    via2 [expr {-$xs}] $ym
    via3 [expr {-$xs}] $ym
    wire m4 0.5 [expr {-$xs}] $ym [expr {-$xe}] $ym
    wire m2 0.4 $xj $yd $xs $yd
    via2 $xs $yd
    via3 $xs $yd
    wire m4 0.5 $xs $yd $xe $yd
    port_label in_m m2 -20 $ym
    port_label in_d m2 20 $yd
}

# resistor row

proc r_x {j} { global G; return [expr {($j - 14.5) * $G(r_pitch)}] }
proc r_top {} { global G; return [expr {$G(y_r) + ($G(r_head_in) + $G(r_head_out)) / 2.0}] }
proc r_bot {} { global G; return [expr {$G(y_r) - ($G(r_head_in) + $G(r_head_out)) / 2.0}] }

# jumper between the heads of two neighbouring units
proc r_jump {side a b} {
    set y [expr {$side eq "top" ? [r_top] : [r_bot]}]
    wire m1 0.6 [r_x $a] $y [r_x $b] $y
}

# link over other units on an m1 track beyond the heads
proc r_track {side a b} {
    global G
    if {$side eq "top"} {
        set yh [r_top]; set y [expr {$G(y_r) + $G(r_head_out) + 0.55}]
    } else {
        set yh [r_bot]; set y [expr {$G(y_r) - $G(r_head_out) - 0.55}]
    }
    wire m1 0.4 [r_x $a] $yh [r_x $a] $y
    wire m1 0.4 [r_x $b] $yh [r_x $b] $y
    wire m1 0.4 [r_x $a] $y [r_x $b] $y
}

# bottom head down to an m2 level
proc r_down {j y} {
    wire m1 0.4 [r_x $j] [r_bot] [r_x $j] $y
    via1 [r_x $j] $y
}

proc resistor_row {r_row} {
    global G
    place $r_row 0 $G(y_r)
    set hb [expr {$G(y_r) - $G(r_head_out)}]
    set y_stack [expr {$hb - 0.55}]
    set y_j1 [expr {$hb - 1.35}]
    set y_j2 [expr {$hb - 2.05}]
    set y_out [expr {$hb - 2.75}]

    # R_D main: vdd 15, 15-14 on top, out_m at 14
    r_jump top 14 15
    # R_D dummy: vdd 13, 13-16 on top, out_d at 16
    r_track top 13 16

    # R_F main: out_m at 12 ... 1, across to 28 ... 17, fb_m at 17
    r_track top 9 12
    r_jump bottom 8 9
    r_track top 5 8
    r_jump bottom 4 5
    r_track top 1 4
    r_down 1 $y_j1
    r_down 28 $y_j1
    wire m2 0.4 [r_x 1] $y_j1 [r_x 28] $y_j1
    r_track top 25 28
    r_jump bottom 24 25
    r_track top 21 24
    r_jump bottom 20 21
    r_track top 17 20

    # R_F dummy: out_d at 18 ... 27, across to 2 ... 11, fb_d at 11
    r_jump top 18 19
    r_track bottom 19 22
    r_jump top 22 23
    r_track bottom 23 26
    r_jump top 26 27
    r_down 27 $y_j2
    r_down 2 $y_j2
    wire m2 0.4 [r_x 2] $y_j2 [r_x 27] $y_j2
    r_jump top 2 3
    r_track bottom 3 6
    r_jump top 6 7
    r_track bottom 7 10
    r_jump top 10 11

    # outputs: both ends of each TIA's out joined on m2, then down on m3 to the NMOS row
    foreach {a b x y_row name} [list 12 14 [r_x 13] $G(y_oa) out_m 16 18 [r_x 17] $G(y_ob) out_d] {
        r_down $a $y_out
        r_down $b $y_out
        wire m2 0.4 [r_x $a] $y_out [r_x $b] $y_out
        via2 $x $y_out
        wire m3 0.5 $x $y_out $x $y_row
        via2 $x $y_row
        port_label $name m3 $x 5.0
    }

    # vdd ends and fb ends go up on m3 to the n-well
    foreach j {11 13 15 17} {
        wire m1 0.4 [r_x $j] [r_bot] [r_x $j] $y_stack
        stack13 [r_x $j] $y_stack
    }

    # end dummies to the substrate ring
    foreach y [list [r_top] [r_bot]] {
        wire m1 0.6 [expr {-$G(pr_x)}] $y [r_x 0] $y
        wire m1 0.6 [r_x 29] $y $G(pr_x) $y
    }
}

# PMOS rows

proc p_gate_x {k} { global G; return [expr {($k - ($G(p_gates) - 1) / 2.0) * $G(p_pitch)}] }
proc p_col_x {c} { global G; return [expr {($c - $G(p_gates) / 2.0) * $G(p_pitch)}] }

proc p_col_net {c} {
    global G
    if {$c % 2 || $c == 0 || $c == $G(p_gates)} { return vdd }
    return [expr {[lindex $G(p_order) [expr {$c - 1}]] eq "A" ? "y_a" : "y_b"}]
}

proc pmos_rows {p_src p_cas} {
    global G
    set y_fm [expr {$G(nr_bot) + 0.9}]
    set y_fd [expr {$y_fm + 0.7}]
    set y_c [expr {$y_fd + 0.7 + $G(c_half)}]
    set y_vc [expr {$y_c + $G(c_pad) + 0.6}]
    set y_bar [expr {$y_vc + 0.6}]
    set y_p [expr {$y_bar + 0.265 + $G(p_pad)}]
    set y_ya [expr {$y_p - 1.5}]
    set y_yb [expr {$y_p + 1.5}]
    set last [expr {$G(p_gates) - 1}]

    # I_b sources
    for {set k 0} {$k <= $last} {incr k} {
        place $p_src [p_gate_x $k] $y_p
    }

    # vb_ib: the pads of the eight real gates merged into one bar
    set pad_h 0.115
    set half_pad 2.98
    rect m1 [expr {[p_gate_x 1] - $half_pad}] [expr {$y_bar - 0.265}] \
            [expr {[p_gate_x [expr {$last - 1}]] + $half_pad}] [expr {$y_p - $G(p_pad) + $pad_h}]
    port_label vb_ib m1 0 $y_bar

    # end dummies: gate pad onto the outer vdd column
    set xo [p_col_x 0]
    rect m1 [expr {$xo - 0.115}] [expr {$y_p - $G(p_pad) - $pad_h}] [expr {$xo + 0.45}] [expr {$y_p - $G(p_col) + 0.1}]
    set xo [p_col_x $G(p_gates)]
    rect m1 [expr {$xo - 0.45}] [expr {$y_p - $G(p_pad) - $pad_h}] [expr {$xo + 0.115}] [expr {$y_p - $G(p_col) + 0.1}]

    # sources up to the ring, drains onto the y buses
    for {set c 0} {$c <= $G(p_gates)} {incr c} {
        set x [p_col_x $c]
        switch [p_col_net $c] {
            vdd { wire m1 0.3 $x [expr {$y_p + $G(p_col) - 0.2}] $x $G(nr_top) }
            y_a { via1_pair $x $y_ya }
            y_b { via1_pair $x $y_yb }
        }
    }
    set xa [p_col_x 2]
    set xb [p_col_x 4]
    rect m2 [expr {$xa - 0.2}] [expr {$y_ya - 0.4}] [expr {-$xa + 0.2}] [expr {$y_ya + 0.4}]
    rect m2 [expr {$xb - 0.2}] [expr {$y_yb - 0.4}] [expr {-$xb + 0.2}] [expr {$y_yb + 0.4}]

    # cascodes: source column outward, drain column inward
    foreach island $G(c_islands) {
        lassign $island tia x
        place $p_cas $x $y_c
        set out [expr {$x < 0 ? -1 : 1}]
        set x_src [expr {$x + $out * $G(c_col)}]
        set x_drn [expr {$x - $out * $G(c_col)}]
        set s [expr {$tia eq "A" ? "a" : "b"}]

        # source from the y bus above, on m3 over the bias lines
        set y_src [expr {$y_c + $G(c_half) - 0.6}]
        stack13 $x_src $y_src
        set y_bus [expr {$s eq "a" ? $y_ya : $y_yb}]
        wire m3 0.5 $x_src $y_src $x_src $y_bus
        via2 $x_src $y_bus

        # drain down to its fb bus
        set y_f [expr {$s eq "a" ? $y_fm : $y_fd}]
        wire m1 0.3 $x_drn [expr {$y_c - $G(c_half) + 0.2}] $x_drn $y_f
        via1 $x_drn $y_f

        # gate strap to vc_ib
        cascode_gate $x [expr {$y_c + $G(c_pad)}] $y_vc
    }
    wire m2 0.4 -4.5 $y_vc 4.5 $y_vc
    port_label vc_ib m2 0 $y_vc

    # fb buses and the fb lines from the resistor row
    set y_stack [expr {$G(y_r) - $G(r_head_out) - 0.55}]
    wire m2 0.4 [expr {-4.5 + $G(c_col)}] $y_fm [r_x 17] $y_fm
    wire m2 0.4 [r_x 11] $y_fd [expr {1.5 - $G(c_col)}] $y_fd
    wire m3 0.5 [r_x 17] $y_stack [r_x 17] $y_fm
    via2 [r_x 17] $y_fm
    wire m3 0.5 [r_x 11] $y_stack [r_x 11] $y_fd
    via2 [r_x 11] $y_fd
    port_label fb_m m3 [r_x 17] $G(y_r)
    port_label fb_d m3 [r_x 11] $G(y_r)

    # vdd lines from R_D onto the n-well ring
    foreach j {13 15} {
        wire m3 0.5 [r_x $j] $y_stack [r_x $j] $G(nr_bot)
        stack13 [r_x $j] $G(nr_bot)
    }
}

# a cascode's gate pad up to the vc_ib line on m2
proc cascode_gate {x y_pad y_vc} {
    wire m1 0.3 $x $y_pad $x $y_vc
    via1 $x $y_vc
}

# photodiode replica: 2 x 2 cap_mim_m3_1, top plates on in_d, bottom plates on vss

proc replica {mim} {
    global G
    # unit body centre to the left edge of its bottom plate
    set x0 [expr {$G(x_mim) + 8.1}]
    set y0 [expr {$G(pr_bot) + 8.1}]
    set x1 [expr {$x0 + $G(mim_pitch_x)}]
    set y1 [expr {$y0 + $G(mim_pitch_y)}]
    foreach x [list $x0 $x1] {
        foreach y [list $y0 $y1] {
            place $mim $x $y
        }
    }
    set ym [expr {($y0 + $y1) / 2.0}]

    # top plates: up each column across the row gap, then across
    foreach x [list $x0 $x1] {
        wire m4 2.0 $x [expr {$y0 + 7.0}] $x [expr {$y1 - 7.0}]
    }
    wire m4 0.6 $x0 $ym $x1 $ym

    # bottom plates
    foreach y [list $y0 $y1] {
        wire m3 2.0 [expr {$x0 + 8.5}] [expr {$y - 4.0}] [expr {$x1 - 7.5}] [expr {$y - 4.0}]
    }
    foreach x [list $x0 $x1] {
        wire m3 2.0 [expr {$x - 4.0}] [expr {$y0 + 7.5}] [expr {$x - 4.0}] [expr {$y1 - 7.5}]
    }

    # bottom plates to the substrate ring
    set yv [expr {$y0 - 4.0}]
    wire m3 1.0 $G(pr_x) $yv [expr {$G(x_mim) + 0.5}] $yv
    stack13 $G(pr_x) $yv
}

# rings: substrate ring round the NMOS and resistor rows, n-well ring round the PMOS rows

proc guard_rings {} {
    global G
    box values [fmt [expr {-$G(pr_x)}]]um [fmt $G(pr_bot)]um [fmt $G(pr_x)]um [fmt $G(pr_top)]um
    sky130::subconn_guard_draw
    box values [fmt [expr {-$G(nr_x)}]]um [fmt $G(nr_bot)]um [fmt $G(nr_x)]um [fmt $G(nr_top)]um
    sky130::nwell_draw
    foreach {x y t} [list $G(pr_x) $G(pr_bot) $G(pr_top) $G(nr_x) $G(nr_bot) $G(nr_top)] {
        ring_metal [expr {-$x}] $y $x $y
        ring_metal [expr {-$x}] $t $x $t
        ring_metal [expr {-$x}] $y [expr {-$x}] $t
        ring_metal $x $y $x $t
    }
    # at the ring corners, clear of the contacts
    port_label vss m1 [expr {-$G(pr_x)}] $G(pr_bot)
    port_label vdd m1 [expr {-$G(nr_x)}] $G(nr_top)
}

proc main {out_dir} {
    set n_top [device sky130_fd_pr__nfet_01v8 ndiff w 10 l 0.15 nf 1 guard 0 topc 1 botc 0]
    set n_bot [device sky130_fd_pr__nfet_01v8 ndiff w 10 l 0.15 nf 1 guard 0 topc 0 botc 1]
    set r_row [device sky130_fd_pr__res_high_po_1p41 ppolyres w 1.41 l 3.3 nx 30 guard 0]
    set p_src [device sky130_fd_pr__pfet_01v8_lvt pdiff w 7.5 l 6 nf 1 guard 0 topc 0 botc 1]
    set p_cas [device sky130_fd_pr__pfet_01v8_lvt pdiff w 5 l 0.5 nf 1 guard 0 topc 1 botc 0]
    set mim [device sky130_fd_pr__cap_mim_m3_1 mimcap w 15.8 l 15.8 nx 1 ny 1]

    cellname create tia_pair_build
    load tia_pair_build
    box values 0 0 0 0

    nmos_row $n_top $n_bot
    resistor_row $r_row
    pmos_rows $p_src $p_cas
    replica $mim
    guard_rings

    # one flat cell for DRC, LVS and extraction
    select clear
    flatten tia_pair
    load tia_pair
    file mkdir $out_dir
    gds write $out_dir/tia_pair.gds
}

if {[catch {main $out_dir} err]} {
    puts stderr "tia_pair.tcl: $err"
    exit 1
}
quit -noprompt
