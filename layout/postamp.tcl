# postamp: the post-amplifier, drawn from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/postamp.tcl
# writes build/layout/postamp.gds. Coordinates are in um; x = 0 is the
# centre line shared by the resistor row, the pair row and the tail row.

set out_dir build/layout

# floorplan

# pair row: x1 (A, gate inp, drain outn) and x2 (B, gate inn, drain outp),
# 48 fingers of 10/0.5 lvt at a 0.79 um gate pitch, one dummy gate at each
# end with its gate and both columns on cs. One unit of two fingers (cs A
# outn A cs, or cs B outp B cs) per letter, the sources shared between
# units: A B B A six times, common centroid on x = 0. A gates contact below
# the row onto inp, B gates above onto inn. outn, cs and outp run as narrow
# m2 buses along the middle of the row (y_on, 0, y_op from its centre), and
# the columns' contacts and m1 cover only the middle p_via % of each
# column, which is all that the buses need. Full-length column metal under
# 1 um buses put 10 fF more between each output and cs and 2 fF more on its
# gate, and took the extracted -3 dB bandwidth at tt from 859 to 784 MHz.
array set G {
    pitch 0.79  col 0.395  pad 5.32  half 5.0  p_via 35
    p_gates 50  y_p 15.8
    y_on -1.2  y_op 1.2  y_inp 9.8  y_inn 6.32
}
set G(p_order) {A B B A A B B A A B B A A B B A A B B A A B B A}

# tail row: 16 fingers of 10/0.5 lvt, gate vb_pa, drains on cs, sources on
# vdd, one dummy gate on vdd at each end; the gates contact below the row
# and are joined by one m1 bar. cs comes down to the pair's cs bus on four
# m3 straps.
array set G {
    t_gates 18  y_t 28.2
}
set G(t_straps) {-4.74 -3.16 3.16 4.74}

# resistor row: res_high_po 1.41/5.75, four units at 1.89 um: d A B d
# (interleaved, the loads' centroids 1.89 um apart about x = 0),
# A = R1 (outn), B = R2 (outp), dummies tied to vss at both heads. The
# loads' top heads reach the out buses on m3 at x = -+1.58, their bottom
# heads and the dummies join the substrate ring on m1.
array set G {
    r_pitch 1.89  y_r 0.0  r_head 3.875  x_drop 1.58
}

# rings: substrate ring round the resistor row, n-well ring round the
# pair and tail rows
array set G {
    pr_x 5.5  pr_bot -6.8  pr_top 6.8
    nr_x 21.3  nr_bot 8.5  nr_top 34.7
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

# pair row

proc p_gate_x {k} { global G; return [expr {($k - ($G(p_gates) - 1) / 2.0) * $G(pitch)}] }
proc p_col_x {c} { global G; return [expr {($c - $G(p_gates) / 2.0) * $G(pitch)}] }

# letter of the unit that gate k belongs to (1 .. 48)
proc p_unit {k} { global G; return [lindex $G(p_order) [expr {($k - 1) / 2}]] }

# net of gate k: cs for the end dummies, else inp (A) or inn (B)
proc p_gate_net {k} {
    global G
    if {$k == 0 || $k == $G(p_gates) - 1} { return cs }
    return [expr {[p_unit $k] eq "A" ? "inp" : "inn"}]
}

# net of diffusion column c: the end dummies' outer columns and the unit
# boundaries are cs, the middle column of a unit is its drain
proc p_col_net {c} {
    global G
    if {$c == 0 || $c == $G(p_gates) || $c % 2} { return cs }
    return [expr {[lindex $G(p_order) [expr {($c - 2) / 2}]] eq "A" ? "outn" : "outp"}]
}

proc pair_row {p_top p_bot} {
    global G
    set yp $G(y_p)
    set last [expr {$G(p_gates) - 1}]
    set xl [p_col_x 0]
    set xr [p_col_x $G(p_gates)]
    set y_inn [expr {$yp + $G(y_inn)}]

    # fingers: A gates and the left dummy contact below, B gates and the
    # right dummy above
    for {set k 0} {$k <= $last} {incr k} {
        set below [expr {$k == 0 || ($k != $last && [p_unit $k] eq "A")}]
        place [expr {$below ? $p_bot : $p_top}] [p_gate_x $k] $yp
    }

    # row buses on m2, 0.4 um wide, two vias per crossing
    foreach {net y} [list outn [expr {$yp + $G(y_on)}] cs $yp outp [expr {$yp + $G(y_op)}]] {
        rect m2 [expr {$xl - 0.12}] [expr {$y - 0.2}] [expr {$xr + 0.12}] [expr {$y + 0.2}]
        for {set c 0} {$c <= $G(p_gates)} {incr c} {
            if {[p_col_net $c] eq $net} {
                via1_pair [p_col_x $c] $y
            }
        }
    }

    # gate stubs down to inp and up to inn
    for {set k 1} {$k < $last} {incr k} {
        set x [p_gate_x $k]
        if {[p_gate_net $k] eq "inp"} {
            rect m1 [expr {$x - 0.145}] [expr {$G(y_inp) - 0.16}] [expr {$x + 0.145}] [expr {$yp - $G(pad) + 0.115}]
            via1 $x $G(y_inp)
        } else {
            rect m1 [expr {$x - 0.145}] [expr {$yp + $G(pad) - 0.115}] [expr {$x + 0.145}] [expr {$y_inn + 0.16}]
            via1 $x $y_inn
        }
    }
    wire m2 0.4 [p_gate_x 1] $G(y_inp) [p_gate_x [expr {$last - 1}]] $G(y_inp)
    wire m2 0.4 [p_gate_x 1] $y_inn [p_gate_x [expr {$last - 1}]] $y_inn
    port_label inp m2 0 $G(y_inp)
    port_label inn m2 0 $y_inn

    # end dummies: gate pad onto the outer column on li (the column's m1
    # stops short of the ends), so that the dummy's gate, source and drain
    # are all cs (off: V_GS = 0)
    set x0 [p_gate_x 0]
    set xc [p_col_x 0]
    set y_pad [expr {$yp - $G(pad)}]
    rect li [expr {$xc - 0.115}] [expr {$y_pad - 0.115}] [expr {$x0 + 0.23}] [expr {$y_pad + 0.115}]
    rect li [expr {$xc - 0.115}] [expr {$y_pad - 0.115}] [expr {$xc + 0.115}] [expr {$yp - $G(half) + 0.1}]
    set x1 [p_gate_x $last]
    set xc [p_col_x $G(p_gates)]
    set y_pad [expr {$yp + $G(pad)}]
    rect li [expr {$x1 - 0.23}] [expr {$y_pad - 0.115}] [expr {$xc + 0.115}] [expr {$y_pad + 0.115}]
    rect li [expr {$xc - 0.115}] [expr {$yp + $G(half) - 0.1}] [expr {$xc + 0.115}] [expr {$y_pad + 0.115}]
}

# tail row

proc t_gate_x {k} { global G; return [expr {($k - ($G(t_gates) - 1) / 2.0) * $G(pitch)}] }
proc t_col_x {c} { global G; return [expr {($c - $G(t_gates) / 2.0) * $G(pitch)}] }

proc t_col_net {c} {
    global G
    if {$c == 0 || $c == $G(t_gates) || $c % 2} { return vdd }
    return cs
}

proc tail_row {t_bot} {
    global G
    set yt $G(y_t)
    set last [expr {$G(t_gates) - 1}]
    set y_pad [expr {$yt - $G(pad)}]

    for {set k 0} {$k <= $last} {incr k} {
        place $t_bot [t_gate_x $k] $yt
    }

    # vb_pa: the pads of the sixteen real gates merged into one bar
    rect m1 [expr {[t_gate_x 1] - 0.23}] [expr {$y_pad - 0.215}] \
            [expr {[t_gate_x [expr {$last - 1}]] + 0.23}] [expr {$y_pad + 0.115}]
    port_label vb_pa m1 0 $y_pad

    # end dummies: gate pad onto the outer vdd column
    foreach {k c s} [list 0 0 1 $last $G(t_gates) -1] {
        set xg [t_gate_x $k]
        set xc [t_col_x $c]
        rect m1 [expr {$xc - $s * 0.115}] [expr {$y_pad - 0.115}] [expr {$xg + $s * 0.23}] [expr {$y_pad + 0.115}]
        rect m1 [expr {$xc - 0.115}] [expr {$y_pad - 0.115}] [expr {$xc + 0.115}] [expr {$yt - $G(half) + 0.1}]
    }

    # sources up to the ring, drains onto the cs bus
    for {set c 0} {$c <= $G(t_gates)} {incr c} {
        set x [t_col_x $c]
        if {[t_col_net $c] eq "vdd"} {
            wire m1 0.3 $x [expr {$yt + $G(half) - 0.2}] $x $G(nr_top)
        } else {
            via1_pair $x $yt
        }
    }
    rect m2 [expr {[t_col_x 2] - 0.2}] [expr {$yt - 0.5}] [expr {[t_col_x [expr {$G(t_gates) - 2}]] + 0.2}] [expr {$yt + 0.5}]

    # cs down to the pair's cs bus
    foreach x $G(t_straps) {
        via2 $x $yt
        wire m3 0.5 $x $yt $x $G(y_p)
        via2 $x $G(y_p)
    }
}

# resistor row

proc r_x {j} { global G; return [expr {($j - 1.5) * $G(r_pitch)}] }

proc resistor_row {r_row} {
    global G
    set yr $G(y_r)
    set yt [expr {$yr + $G(r_head)}]
    set yb [expr {$yr - $G(r_head)}]
    place $r_row 0 $yr

    # bottom heads of all four units, and the dummies' top heads, to the ring
    wire m1 0.6 [expr {-$G(pr_x)}] $yb $G(pr_x) $yb
    wire m1 0.6 [expr {-$G(pr_x)}] $yt [r_x 0] $yt
    wire m1 0.6 [r_x 3] $yt $G(pr_x) $yt

    # loads' top heads up to the out buses on m3, alike on both sides
    foreach {j s net y_bus} [list 1 -1 outn $G(y_on) 2 1 outp $G(y_op)] {
        set xd [expr {$s * $G(x_drop)}]
        set y_row [expr {$G(y_p) + $y_bus}]
        via1 [r_x $j] $yt
        wire m2 0.4 [r_x $j] $yt $xd $yt
        via2 $xd $yt
        wire m3 0.5 $xd $yt $xd $y_row
        via2 $xd $y_row
        port_label $net m3 $xd [expr {($G(pr_top) + $G(nr_bot)) / 2.0}]
    }
}

# rings: substrate ring round the resistor row, n-well ring round the pair and tail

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
    global G
    set v $G(p_via)
    set p_top [device sky130_fd_pr__pfet_01v8_lvt pdiff w 10 l 0.5 nf 1 guard 0 topc 1 botc 0 viasrc $v viadrn $v]
    set p_bot [device sky130_fd_pr__pfet_01v8_lvt pdiff w 10 l 0.5 nf 1 guard 0 topc 0 botc 1 viasrc $v viadrn $v]
    set t_bot [device sky130_fd_pr__pfet_01v8_lvt pdiff w 10 l 0.5 nf 1 guard 0 topc 0 botc 1]
    set r_row [device sky130_fd_pr__res_high_po_1p41 ppolyres w 1.41 l 5.75 nx 4 guard 0]

    cellname create postamp_build
    load postamp_build
    box values 0 0 0 0

    pair_row $p_top $p_bot
    tail_row $t_bot
    resistor_row $r_row
    guard_rings

    # one flat cell for DRC, LVS and extraction
    select clear
    flatten postamp
    load postamp
    file mkdir $out_dir
    gds write $out_dir/postamp.gds
}

if {[catch {main $out_dir} err]} {
    puts stderr "postamp.tcl: $err"
    exit 1
}
quit -noprompt
