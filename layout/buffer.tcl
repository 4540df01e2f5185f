# buffer: the output follower, drawn from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/buffer.tcl
# writes build/layout/buffer.gds. Coordinates are in um; y = 0 is the
# centre line of the one device row, x = 0 the middle between its two
# n-wells. The top level places this cell twice (pa_p -> outp, pa_n -> outn).

set out_dir build/layout

# floorplan

# one row: the source (xs, 8 fingers of 10/0.5, lvt) on the left in the vdd
# n-well, the follower (xf, 6 fingers of 10/0.35, lvt) on the right in an
# n-well island of its own, tied to out (its body is its source)
array set G {
    x_s -4.6  s_pitch 0.79  s_gates 8
    x_f 4.8   f_pitch 0.64  f_gates 6
    y_vdd 2.5  y_vss 2.5  y_out -2.5
    pad_lo 0.205  pad_hi 0.435
    y_port 8.9
}

# rings: vdd n-well round the source, out n-well round the follower, the
# substrate ring (vss) round both; the n-wells 1.47 um apart (1.27 needed)
array set G {
    s_left -8.9  s_right -0.3
    f_left 1.7   f_right 7.9
    n_bot -6.0   n_top 6.6
    p_left -10.5 p_right 9.6
    p_bot -7.6   p_top 8.2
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

# the row

proc col_x {xc pitch n c} { return [expr {$xc + ($c - $n / 2.0) * $pitch}] }
proc gate_x {xc pitch n k} { return [expr {$xc + ($k - ($n - 1) / 2.0) * $pitch}] }

# top gate pads of a device (diffusion top at y = 5) merged into one m1 bar,
# taken up on m2 from gate k to the port row
proc gate_bar {xc pitch n k name} {
    global G
    set y1 [expr {5.0 + $G(pad_lo)}]
    set y2 [expr {5.0 + $G(pad_hi)}]
    rect m1 [gate_x $xc $pitch $n 0] $y1 [gate_x $xc $pitch $n [expr {$n - 1}]] $y2
    set x [gate_x $xc $pitch $n $k]
    set y [expr {($y1 + $y2) / 2.0}]
    via1 $x $y
    wire m2 0.4 $x $y $x $G(y_port)
    port_label $name m2 $x [expr {$G(y_port) - 0.2}]
}

# m2 bus across the row at y from x1 to x2
proc bus {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}

proc device_row {src fol} {
    global G
    set xs $G(x_s); set ps $G(s_pitch); set ns $G(s_gates)
    set xf $G(x_f); set pf $G(f_pitch); set nf $G(f_gates)
    place $src $xs 0
    place $fol $xf 0

    # vdd: the source's even columns, to both sides of its ring
    bus $G(y_vdd) [expr {$G(s_left) - 0.16}] [expr {$G(s_right) + 0.16}]
    for {set c 0} {$c <= $ns} {incr c 2} { via1_pair [col_x $xs $ps $ns $c] $G(y_vdd) }
    via1 $G(s_left) $G(y_vdd)
    via1 $G(s_right) $G(y_vdd)

    # out: the source's odd columns, the follower's even columns and both
    # sides of the follower's ring (its body)
    bus $G(y_out) [expr {[col_x $xs $ps $ns 1] - 0.2}] [expr {$G(f_right) + 0.16}]
    for {set c 1} {$c <= $ns} {incr c 2} { via1_pair [col_x $xs $ps $ns $c] $G(y_out) }
    for {set c 0} {$c <= $nf} {incr c 2} { via1_pair [col_x $xf $pf $nf $c] $G(y_out) }
    via1 $G(f_left) $G(y_out)
    via1 $G(f_right) $G(y_out)
    port_label out m2 [expr {($G(s_right) + $G(f_left)) / 2.0}] $G(y_out)

    # vss: the follower's odd columns, out to the substrate ring
    bus $G(y_vss) [expr {[col_x $xf $pf $nf 1] - 0.2}] [expr {$G(p_right) + 0.16}]
    for {set c 1} {$c <= $nf} {incr c 2} { via1_pair [col_x $xf $pf $nf $c] $G(y_vss) }
    via1 $G(p_right) $G(y_vss)

    # gates: vb_pa over the source, in over the follower
    gate_bar $xs $ps $ns [expr {$ns / 2 - 1}] vb_pa
    gate_bar $xf $pf $nf [expr {$nf / 2 - 1}] in
}

# rings: vdd n-well round the source, out n-well round the follower,
# substrate ring round both

proc ring_box {x1 y1 x2 y2} {
    ring_metal $x1 $y1 $x2 $y1
    ring_metal $x1 $y2 $x2 $y2
    ring_metal $x1 $y1 $x1 $y2
    ring_metal $x2 $y1 $x2 $y2
}

proc guard_rings {} {
    global G
    foreach {x1 x2} [list $G(s_left) $G(s_right) $G(f_left) $G(f_right)] {
        box values [fmt $x1]um [fmt $G(n_bot)]um [fmt $x2]um [fmt $G(n_top)]um
        sky130::nwell_draw
        ring_box $x1 $G(n_bot) $x2 $G(n_top)
    }
    box values [fmt $G(p_left)]um [fmt $G(p_bot)]um [fmt $G(p_right)]um [fmt $G(p_top)]um
    sky130::subconn_guard_draw
    ring_box $G(p_left) $G(p_bot) $G(p_right) $G(p_top)
    # at the ring corners, clear of the contacts
    port_label vss m1 $G(p_left) $G(p_bot)
    port_label vdd m1 $G(s_left) $G(n_top)
}

proc main {out_dir} {
    set src [device sky130_fd_pr__pfet_01v8_lvt pdiff w 10 l 0.5 nf 8 guard 0 topc 1 botc 0]
    set fol [device sky130_fd_pr__pfet_01v8_lvt pdiff w 10 l 0.35 nf 6 guard 0 topc 1 botc 0]

    cellname create buffer_build
    load buffer_build
    box values 0 0 0 0

    device_row $src $fol
    guard_rings

    # one flat cell for DRC, LVS and extraction
    select clear
    flatten buffer
    load buffer
    file mkdir $out_dir
    gds write $out_dir/buffer.gds
}

if {[catch {main $out_dir} err]} {
    puts stderr "buffer.tcl: $err"
    exit 1
}
quit -noprompt
