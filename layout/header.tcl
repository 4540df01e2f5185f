# header: the TIA pair's supply switch, its en buffer and the input clamp,
# drawn from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/header.tcl
# writes build/layout/header.gds. Coordinates are in um; y = 0 is the
# centre line between the switch's two rows.

set out_dir build/layout

# floorplan

# switch: xsw, 1000/0.15 hvt, as two rows of 50 fingers of 10 um at the
# generator's 0.48 um gate pitch; columns alternate vdd (even, the ends) and
# vdd_tia (odd). Each row carries two m2 straps, vdd over its upper half and
# vdd_tia over its lower half, reached by a via1 column on every diffusion
# column; ten m3 straps 1.6 um wide cross both rows, vdd and vdd_tia in
# turn, each joined to its own m2 straps by via2 arrays, and end in one m3
# trunk per net, 3 um wide: vdd above the array, vdd_tia below.
array set G {
    x0 6.8  sw_pitch 0.48  sw_gates 50
    y_a 6.5  y_b -6.5
    bus_in 0.6  bus_out 4.4
    n_straps 10  strap_pitch 2.4  strap_w 1.6
    trunk_in 13.0  trunk_out 16.0
    x_conn 6.2
}

# en buffer and clamp, left of the switch, one stage a line from the top:
# NMOS at x_n in the substrate ring, PMOS at x_p in the switch's n-well.
# stage {y pmos_w nmos_w}; the third PMOS (10/0.15, nf = 2) as two 5 um
# units side by side, the clamp (2/0.15) alone on its line
array set G {
    x_n 0.0  x_p 4.1  p_unit 1.05  x_join 0.8  x_port -2.5
    y_clamp -4.6  w_clamp 2
}
set G(stages) {{10.5 1 0.5} {6.9 3 1.5} {1.3 5 5}}

# rings: substrate ring (vss) round the NMOS, n-well ring (vdd) round the
# PMOS and the switch
array set G {
    p_left -1.6  p_right 1.3  p_bot -6.6  p_top 12.7
    n_left 2.9   n_right 31.8 n_bot -13.6 n_top 13.6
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

# switch

proc sw_col_x {c} { global G; return [expr {$G(x0) + $c * $G(sw_pitch)}] }
proc sw_gate_x {k} { global G; return [expr {$G(x0) + ($k + 0.5) * $G(sw_pitch)}] }
proc strap_x {i} { global G; return [expr {$G(x0) + $G(strap_pitch) / 2.0 + $i * $G(strap_pitch)}] }

# a via1 column on a diffusion column between y1 and y2, its m1 widened
# over the whole run so that no notch is left on the 0.23 um strip
proc via1_column {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
}

proc switch_rows {sw} {
    global G
    set n $G(sw_gates)
    set xl [expr {[sw_col_x 0] - 0.2}]
    set xr [expr {[sw_col_x $n] + 0.2}]
    foreach y [list $G(y_a) $G(y_b)] {
        place $sw [sw_col_x [expr {$n / 2}]] $y
        # m2 straps: vdd over the upper half, vdd_tia over the lower half
        set vdd_lo [expr {$y + $G(bus_in)}];  set vdd_hi [expr {$y + $G(bus_out)}]
        set tia_lo [expr {$y - $G(bus_out)}]; set tia_hi [expr {$y - $G(bus_in)}]
        rect m2 $xl $vdd_lo $xr $vdd_hi
        rect m2 $xl $tia_lo $xr $tia_hi
        for {set c 0} {$c <= $n} {incr c} {
            if {$c % 2 == 0} {
                via1_column [sw_col_x $c] [expr {$vdd_lo + 0.2}] [expr {$vdd_hi - 0.2}]
            } else {
                via1_column [sw_col_x $c] [expr {$tia_lo + 0.2}] [expr {$tia_hi - 0.2}]
            }
        }
        # gate pads: odd gates on top, even gates below, one m1 bar each,
        # out to the gate line at x_conn
        set yt [expr {$y + 5.32}]
        set yb [expr {$y - 5.32}]
        rect m1 [expr {$G(x_conn) - 0.15}] [expr {$yt - 0.115}] [sw_gate_x [expr {$n - 1}]] [expr {$yt + 0.115}]
        rect m1 [expr {$G(x_conn) - 0.15}] [expr {$yb - 0.115}] [sw_gate_x [expr {$n - 2}]] [expr {$yb + 0.115}]
    }
    # the gate line (off), joining both rows' bars
    rect m1 [expr {$G(x_conn) - 0.15}] [expr {$G(y_b) - 5.435}] [expr {$G(x_conn) + 0.15}] [expr {$G(y_a) + 5.435}]

    # m3 straps: even ones vdd (from the top trunk down to row B's vdd
    # strap), odd ones vdd_tia (from the bottom trunk up to row A's)
    set h [expr {$G(strap_w) / 2.0}]
    set v [expr {$h - 0.1}]
    for {set i 0} {$i < $G(n_straps)} {incr i} {
        set x [strap_x $i]
        if {$i % 2 == 0} {
            rect m3 [expr {$x - $h}] [expr {$G(y_b) + $G(bus_in) - 0.1}] [expr {$x + $h}] $G(trunk_in)
            foreach y [list $G(y_a) $G(y_b)] {
                rect via2 [expr {$x - $v}] [expr {$y + $G(bus_in) + 0.15}] [expr {$x + $v}] [expr {$y + $G(bus_out) - 0.15}]
            }
        } else {
            rect m3 [expr {$x - $h}] [expr {-$G(trunk_in)}] [expr {$x + $h}] [expr {$G(y_a) - $G(bus_in) + 0.1}]
            foreach y [list $G(y_a) $G(y_b)] {
                rect via2 [expr {$x - $v}] [expr {$y - $G(bus_out) + 0.15}] [expr {$x + $v}] [expr {$y - $G(bus_in) - 0.15}]
            }
        }
    }
    # trunks, and the n-well ring under the vdd trunk joined to it
    set x1 [sw_col_x 0]
    set x2 [sw_col_x $n]
    rect m3 $x1 $G(trunk_in) $x2 $G(trunk_out)
    rect m3 $x1 [expr {-$G(trunk_out)}] $x2 [expr {-$G(trunk_in)}]
    for {set i 0} {$i < $G(n_straps)} {incr i} {
        stack13 [strap_x $i] $G(n_top)
    }
    set xm [expr {($x1 + $x2) / 2.0}]
    port_label vdd m3 $xm [expr {($G(trunk_in) + $G(trunk_out)) / 2.0}]
    port_label vdd_tia m3 $xm [expr {-($G(trunk_in) + $G(trunk_out)) / 2.0}]
}

# en buffer and clamp

# a device's gate pad (top) up to its gate line, via1 there
proc gate_up {x y_top y_line} {
    rect m1 [expr {$x - 0.145}] [expr {$y_top + 0.21}] [expr {$x + 0.145}] [expr {$y_line + 0.16}]
    via1 $x $y_line
}

# via1 on a single device's column, its m1 widened over the column's length
proc col_via {x y h} {
    rect m1 [expr {$x - 0.13}] [expr {$y - $h / 2.0}] [expr {$x + 0.13}] [expr {$y + $h / 2.0}]
    via1 $x $y
}

proc en_buffer {pmos nmos clamp} {
    global G
    set xn $G(x_n)
    set xp $G(x_p)
    set xq [expr {$xp + $G(p_unit)}]
    set k 0
    set lines {}
    foreach stage $G(stages) {
        lassign $stage y wp wn
        set dp [dict get $pmos $wp]
        set dn [dict get $nmos $wn]
        set g [expr {$y + max($wp, $wn) / 2.0 + 0.9}]
        place $dn $xn $y
        place $dp $xp $y
        gate_up $xn [expr {$y + $wn / 2.0}] $g
        gate_up $xp [expr {$y + $wp / 2.0}] $g
        set x_gate_end $xp
        set x_drain_end [expr {$xp + 0.22}]
        col_via [expr {$xn - 0.22}] $y $wn
        col_via [expr {$xp + 0.22}] $y $wp
        if {$k == 2} {
            # the last stage's second PMOS unit, mirrored: drain on the left
            place $dp $xq $y
            gate_up $xq [expr {$y + $wp / 2.0}] $g
            col_via [expr {$xq - 0.22}] $y $wp
            set x_gate_end $xq
            set x_drain_end $G(x_conn)
            # both sources onto a vdd bar under the unit pair, to the ring
            set yb [expr {$y - $wp / 2.0 - 0.5}]
            foreach x [list [expr {$xp - 0.22}] [expr {$xq + 0.22}]] {
                rect m1 [expr {$x - 0.115}] [expr {$yb + 0.15}] [expr {$x + 0.115}] [expr {$y - $wp / 2.0 + 0.1}]
            }
            rect m1 $G(n_left) [expr {$yb - 0.15}] [expr {$xq + 0.335}] [expr {$yb + 0.15}]
            via1 $G(x_conn) $y
        }
        # sources to the rings
        rect m1 [expr {$xn + 0.105}] [expr {$y - 0.15}] $G(p_right) [expr {$y + 0.15}]
        rect m1 $G(n_left) [expr {$y - 0.15}] [expr {$xp - 0.105}] [expr {$y + 0.15}]
        # gate line and drain line on m2
        wire m2 0.3 $xn $g $x_gate_end $g
        wire m2 0.3 [expr {$xn - 0.22}] $y $x_drain_end $y
        lappend lines $g $y
        incr k
    }
    # clamp: pd on its drain, off on its gate, vss on its source
    set y $G(y_clamp)
    set w $G(w_clamp)
    set g [expr {$y + $w / 2.0 + 0.9}]
    place $clamp $xn $y
    gate_up $xn [expr {$y + $w / 2.0}] $g
    col_via [expr {$xn - 0.22}] $y $w
    rect m1 [expr {$xn + 0.105}] [expr {$y - 0.15}] $G(p_right) [expr {$y + 0.15}]
    wire m2 0.3 $xn $g $G(x_join) $g
    wire m2 0.3 $G(x_port) $y [expr {$xn - 0.22}] $y
    port_label pd m2 [expr {$G(x_port) + 0.2}] $y
    lappend lines $g

    # each stage's drain line down to the next gate line (the last: to the clamp)
    lassign $lines g1 y1 g2 y2 g3 y3 gc
    foreach {a b} [list $y1 $g2 $y2 $g3 $y3 $gc] {
        wire m2 0.3 $G(x_join) $a $G(x_join) $b
    }
    # en on the first gate line
    wire m2 0.3 $G(x_port) $g1 $xn $g1
    port_label en m2 [expr {$G(x_port) + 0.2}] $g1
}

# rings

proc ring_box {x1 y1 x2 y2} {
    ring_metal $x1 $y1 $x2 $y1
    ring_metal $x1 $y2 $x2 $y2
    ring_metal $x1 $y1 $x1 $y2
    ring_metal $x2 $y1 $x2 $y2
}

proc guard_rings {} {
    global G
    box values [fmt $G(n_left)]um [fmt $G(n_bot)]um [fmt $G(n_right)]um [fmt $G(n_top)]um
    sky130::nwell_draw
    ring_box $G(n_left) $G(n_bot) $G(n_right) $G(n_top)
    box values [fmt $G(p_left)]um [fmt $G(p_bot)]um [fmt $G(p_right)]um [fmt $G(p_top)]um
    sky130::subconn_guard_draw
    ring_box $G(p_left) $G(p_bot) $G(p_right) $G(p_top)
    port_label vss m1 $G(p_left) $G(p_bot)
}

proc main {out_dir} {
    set sw [device sky130_fd_pr__pfet_01v8_hvt pdiff w 10 l 0.15 nf 50 guard 0 topc 1 botc 1]
    set pmos [dict create]
    foreach w {1 3 5} {
        dict set pmos $w [device sky130_fd_pr__pfet_01v8_hvt pdiff w $w l 0.15 nf 1 guard 0 topc 1 botc 0]
    }
    set nmos [dict create]
    foreach w {0.5 1.5 5} {
        dict set nmos $w [device sky130_fd_pr__nfet_01v8 ndiff w $w l 0.15 nf 1 guard 0 topc 1 botc 0]
    }
    set clamp [device sky130_fd_pr__nfet_01v8 ndiff w $::G(w_clamp) l 0.15 nf 1 guard 0 topc 1 botc 0]

    cellname create header_build
    load header_build
    box values 0 0 0 0

    switch_rows $sw
    en_buffer $pmos $nmos $clamp
    guard_rings

    # one flat cell for DRC, LVS and extraction
    select clear
    flatten header
    load header
    file mkdir $out_dir
    gds write $out_dir/header.gds
}

if {[catch {main $out_dir} err]} {
    puts stderr "header.tcl: $err"
    exit 1
}
quit -noprompt
