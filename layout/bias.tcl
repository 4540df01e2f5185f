# bias: the bias bank, drawn from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
# writes build/layout/bias.gds. Coordinates are in um; (0,0) is the lower
# left corner of the substrate ring; the n-well ring above it has the same
# left and right sides.
# Devices are placed by the centre of their diffusion (resistors: of their
# body); the nets are those of cells/bias.spice.

set out_dir build/layout

# floorplan

# rings: substrate ring round the NMOS, resistor and vbn capacitor rows,
# n-well ring round the PMOS rows and the vb_pa capacitor
array set G {
    ring_x 92.0  pr_top 28.6  nr_bot 30.3  nr_top 59.5
}

# PMOS mirror row (n-well, top): ten gates of 7.5/6 lvt at 6.29 um, gate
# contacts below, column c at x = m_x0 + c * m_pitch. Order, gate 0 to 9:
# d A A B B C C A A d; A = xp0 (reference diode, 4 fingers), B = xp1 (vbn
# rail, 2 x 7.5 = 15), C = xp2 (vbp rail, 15), d = dummy, gate on vdd
array set G {
    m_x0 3.0  m_pitch 6.29  m_gates 10  m_y 52.75  m_w 7.5  m_l 6.0
    y_ref_bus 51.0  y_drain_via 53.0
}
set G(m_order) {d A A B B C C A A d}

# PMOS row of diodes, switches and clamps (n-well, below the mirror row):
# diffusion bottoms on one line, gate contacts below (xsc's fingers below
# and above in turn), sources left and drains right where one finger
array set G {
    p2_bot 32.6
    x_pc 5.0  x_pa 10.0  x_sc 14.0  x_sc_join 13.2  x_sp 21.0  x_sp2 22.1
    x_b2p 23.7  x_b1p 25.3  x_uref 27.1  x_uc 28.5  x_upa 29.9  f_pitch 0.46
}

# NMOS row (substrate, middle): seven 8/4 islands at 5.3 um, same
# orientation (source left, drain right), gate contacts above. Order:
# d xn3a xn4 xn3b xn1 xn2 d (xn4 between its two copies, xn2 beside xn1);
# then the small devices, diffusion tops on one line
array set G {
    n_y 19.5  n_top 23.5
    x_b1n 40.0  x_b2n 41.8  x_dbn 43.6  x_dbp 45.4  x_dcn 47.2  x_nc 49.0  x_sn 53.0
}
set G(n_islands) {{d 4.5} {n3a 9.8} {n4 15.1} {n3b 20.4} {n1 25.7} {n2 31.0} {d 36.3}}

# resistor row (substrate, bottom): fourteen 1.41/3.3 res_high_po units at
# 1.89 um, unit 0 and 13 dummies on vss, units 1 to 12 xrc1 to xrc12; xrf
# (0.69/20) lies beside it, turned along the row
array set G {
    r_x 15.5  r_y 6.0  r_pitch 1.89  r_units 14  r_head 8.65  r_head_b 3.35
    rf_x 44.0  rf_y 6.0  rf_head 11.0
}

# MOS capacitors on the right: xcvbn (25/20 nfet) in the substrate ring,
# xcvpa (25/20 lvt pfet) in the n-well ring
array set G {
    cn_x 80.0  cn_y 14.5  cp_x 80.0  cp_y 45.3
}

# horizontal met2 tracks (y) and the x of the met3 lines between them
# (vbn and vbp on mirror columns 4 and 6, iref on xsn's drain, vb_ib on
# xrf's right head, cap over both capacitors' gate pads)
array set T {
    vss 14.6  vb_pa_n 13.8  vcn 13.0  ref_n 12.2
    vbp 24.8  vbn 25.6  on_n 26.4  off_n 27.2  en 28.0
    rc0 35.0  ref_p 37.0  iref 37.8  on_p 38.6  off_p 39.4  vdd_sc 40.5
    vc_ib 43.6  vb_pa 44.4  vdd_p 45.2  vb_ib 47.6
}
array set X {
    rc0 5.105  vb_pa 12.5  off 19.0  en_p 25.3  vbn 28.16  on 31.9  vc_ib 33.145
    ref 35.0  en_n 39.4  vbp 40.74  iref 53.22  vb_ib 55.0  cap 71.0
}
# x of the met1 drops from tracks onto gate bars, and the y of the met3
# stacks below the NMOS row's small devices
array set X {
    vb_ib_bar 46.0  vbp_bar 16.0  off_bar 44.0
}
set T(n_stack) 21.5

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

proc via1_pair {x y} {
    via1 $x [expr {$y - 0.2}]
    via1 $x [expr {$y + 0.2}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.36}] [expr {$x + 0.13}] [expr {$y + 0.36}]
}

proc stack13 {x y} {
    via1 $x $y
    via2 $x $y
}

# a met1 stub from a device terminal at (x,y0) to the met2 track at y
proc stub {x y0 y} {
    wire m1 0.23 $x $y0 $x $y
    via1 $x $y
}

# a met1 drop from a gate pad or bar at y0 (its centre) to the met2 track at y
proc drop {x y0 y} {
    set s [expr {$y > $y0 ? 1 : -1}]
    rect m1 [expr {$x - 0.145}] [expr {$y0 - $s * 0.115}] [expr {$x + 0.145}] [expr {$y + $s * 0.16}]
    via1 $x $y
}

# a met3 line at x between two met2 points (via2 at both ends)
proc rise {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    wire m3 0.5 $x $y1 $x $y2
}

# a met2 track from x1 to x2
proc track {y x1 x2} {
    wire m2 0.4 $x1 $y $x2 $y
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

# an instance with the device centre at (x,y); turned a quarter if rot is
# 90, which only a cell centred on its origin (a resistor) may be
proc place {dev x y {rot 0}} {
    lassign $dev name cx cy
    box values 0 0 0 0
    if {$rot == 90} {
        if {abs($cx) > 0.001 || abs($cy) > 0.001} { error "$name is not centred on its origin" }
        getcell $name 90 child 0 0 parent [fmt $x]um [fmt $y]um
    } else {
        getcell $name child 0 0 parent [fmt [expr {$x - $cx}]]um [fmt [expr {$y - $cy}]]um
    }
}

# terminals of a one-finger MOS placed by its diffusion centre (cx,cy):
# source/drain strips at cx -/+ (l/2 + 0.145), gate pad above (top) or
# below (bot) the diffusion
proc sd_x {cx l side} { return [expr {$side eq "L" ? $cx - $l / 2.0 - 0.145 : $cx + $l / 2.0 + 0.145}] }
proc pad_y {cy w side} {
    return [expr {$side eq "top" ? $cy + $w / 2.0 + 0.275 : $cy - $w / 2.0 - 0.32}]
}
proc pad_half {l} { return [expr {max($l / 2.0 - 0.02, 0.145)}] }

# a gate pad joined to the strip on one side (a diode or a dummy)
proc strap {cx cy w l side pad} {
    set xs [sd_x $cx $l $side]
    set yp [pad_y $cy $w $pad]
    set h [pad_half $l]
    if {$side eq "L"} {
        set x1 [expr {$xs - 0.115}]; set x2 [expr {$cx - $h + 0.08}]
    } else {
        set x1 [expr {$cx + $h - 0.08}]; set x2 [expr {$xs + 0.115}]
    }
    if {$pad eq "top"} {
        set y1 [expr {$cy + $w / 2.0 - 0.1}]; set y2 [expr {$yp + 0.115}]
    } else {
        set y1 [expr {$yp - 0.115}]; set y2 [expr {$cy - $w / 2.0 + 0.1}]
    }
    rect m1 $x1 $y1 $x2 $y2
}

# a met1 bar along a row of gate pads at y, from x1 to x2
proc bar {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# PMOS mirror row

proc m_col_x {c} { global G; return [expr {$G(m_x0) + $c * $G(m_pitch)}] }
proc m_gate_x {k} { global G; return [expr {$G(m_x0) + ($k + 0.5) * $G(m_pitch)}] }

proc m_col_net {c} {
    global G
    if {$c % 2 || $c == 0 || $c == $G(m_gates)} { return vdd }
    return [dict get {A ref B vbn C vbp} [lindex $G(m_order) [expr {$c - 1}]]]
}

proc mirror_row {p_mir} {
    global G T X
    set y $G(m_y)
    set h [expr {$G(m_w) / 2.0}]
    set yp [pad_y $y $G(m_w) bot]
    set last [expr {$G(m_gates) - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        place $p_mir [m_gate_x $k] $y
    }

    # gate bars: ref under gates 1-2 and 7-8, vb_ib under 3-6
    set hp [pad_half $G(m_l)]
    foreach {k1 k2} {1 2 7 8} {
        bar [expr {[m_gate_x $k1] - $hp}] [expr {[m_gate_x $k2] + $hp}] $yp
    }
    rect m1 [expr {[m_gate_x 3] - $hp}] [expr {$yp - 0.4}] [expr {[m_gate_x 6] + $hp}] [expr {$yp + 0.115}]
    port_label vb_ib m1 [expr {([m_gate_x 4] + [m_gate_x 5]) / 2.0}] $yp

    # end dummies: gate pad onto the outer vdd column
    set xo [m_col_x 0]
    rect m1 [expr {$xo - 0.115}] [expr {$yp - 0.115}] [expr {$xo + 0.45}] [expr {$y - $h + 0.1}]
    set xo [m_col_x $G(m_gates)]
    rect m1 [expr {$xo - 0.45}] [expr {$yp - 0.115}] [expr {$xo + 0.115}] [expr {$y - $h + 0.1}]

    for {set c 0} {$c <= $G(m_gates)} {incr c} {
        set x [m_col_x $c]
        switch [m_col_net $c] {
            vdd { wire m1 0.3 $x [expr {$y + $h - 0.2}] $x $G(nr_top) }
            ref {
                # the diode: drain column down onto its gate bar, and both
                # halves joined on met2
                rect m1 [expr {$x - 0.115}] [expr {$yp - 0.115}] [expr {$x + 0.115}] [expr {$y - $h + 0.1}]
                via1_pair $x $G(y_ref_bus)
            }
            vbn - vbp { stack13 $x $G(y_drain_via) }
        }
    }
    track $G(y_ref_bus) [m_col_x 2] [m_col_x 8]

    # vb_ib from xrf's far head: met3 down the cell's middle, met2 across
    set xb $X(vb_ib_bar)
    wire m1 0.3 $xb $T(vb_ib) $xb $yp
    via1 $xb $T(vb_ib)
    track $T(vb_ib) $xb $X(vb_ib)
}

# PMOS row of diodes, switches and clamps

proc pmos_row {d} {
    global G T X
    set b $G(p2_bot)

    # xpc: vc_ib diode 2.8/4; source to the ring on met1, drain up to vc_ib
    set w 2.8; set l 4.0; set x $G(x_pc); set y [expr {$b + $w / 2.0}]
    place [dict get $d pc] $x $y
    strap $x $y $w $l R bot
    rect m1 0 [expr {$y - 0.2}] [expr {[sd_x $x $l L] + 0.115}] [expr {$y + 0.2}]
    stub [sd_x $x $l R] [expr {$b + $w}] $T(vc_ib)

    # xpa: vb_pa diode 10/0.5; source on the vdd line at vdd_sc
    set w 10.0; set l 0.5; set x $G(x_pa); set y [expr {$b + $w / 2.0}]
    place [dict get $d pa] $x $y
    strap $x $y $w $l R bot
    via1 [sd_x $x $l L] $T(vdd_sc)
    stub [sd_x $x $l R] [expr {$b + $w}] $T(vb_pa)

    # xsc: chain switch, ten fingers of 10/0.15 hvt, gate contacts below and
    # above in turn; even columns vdd, odd rc0
    set w 10.0; set y [expr {$b + $w / 2.0}]
    set fp $G(f_pitch)
    for {set k 0} {$k < 10} {incr k} {
        place [dict get $d [expr {$k % 2 ? "sc_top" : "sc"}]] [expr {$G(x_sc) + $k * $fp}] $y
    }
    for {set c 0} {$c <= 10} {incr c} {
        set xc [expr {$G(x_sc) + ($c - 0.5) * $fp}]
        via1_pair $xc [expr {$c % 2 ? $T(rc0) : $T(vdd_sc)}]
    }
    track $T(vdd_sc) 0 [expr {$G(x_sc) + 9.5 * $fp}]
    via1 0 $T(vdd_sc)
    track $T(rc0) $X(rc0) [expr {$G(x_sc) + 8.5 * $fp}]
    # the upper gate bar, joined to the lower (off) bar at the left
    set ypt [pad_y $y $w top]
    set yp [pad_y $y $w bot]
    set xj $G(x_sc_join)
    bar [expr {$xj - 0.115}] [expr {$G(x_sc) + 9 * $fp + 0.145}] $ypt
    rect m1 [expr {$xj - 0.115}] [expr {$yp - 0.115}] [expr {$xj + 0.115}] [expr {$ypt + 0.115}]

    # xsp: iref side of the reference switch, two fingers of 4/0.15 hvt,
    # mirrored: ref outside, iref inside
    set w 4.0; set l 0.15; set y [expr {$b + $w / 2.0}]; set top [expr {$b + $w}]
    place [dict get $d sp] $G(x_sp) $y
    place [dict get $d sp] $G(x_sp2) $y
    stub [sd_x $G(x_sp) $l L] $top $T(ref_p)
    stub [sd_x $G(x_sp) $l R] $top $T(iref)
    stub [sd_x $G(x_sp2) $l L] $top $T(iref)
    stub [sd_x $G(x_sp2) $l R] $top $T(ref_p)

    # off bar under xsc, xsp and xb2p, and xb1p's drain
    bar [expr {$xj - 0.115}] [expr {$G(x_b2p) + 0.145}] $yp

    # one-finger 1/0.15 hvt devices: x, left net, right net, gate
    set w 1.0; set l 0.15; set y [expr {$b + $w / 2.0}]; set top [expr {$b + $w}]
    foreach {x ln rn} [list $G(x_b2p) vdd on $G(x_b1p) off vdd \
                           $G(x_uref) ref vdd $G(x_uc) vc_ib vdd $G(x_upa) vb_pa vdd] {
        place [dict get $d p1] $x $y
        foreach side {L R} net [list $ln $rn] {
            set xs [sd_x $x $l $side]
            switch $net {
                vdd { stub $xs $top $T(vdd_p) }
                on { stub $xs $top $T(on_p) }
                off { stub $xs $top $T(off_p) }
                ref { stub $xs $top $T(ref_p) }
                vc_ib { stub $xs $top $T(vc_ib) }
                vb_pa { stub $xs $top $T(vb_pa) }
            }
        }
    }
    # on bar under the three clamps, down from the on track at its end
    set xe [expr {$G(x_upa) + 1.4}]
    bar [expr {$G(x_uref) - 0.145}] [expr {$xe + 0.145}] $yp
    stub $xe $yp $T(on_p)
    # en: xb1p's pad down below the row, met3 to the en track
    set xe $G(x_b1p)
    set ye [expr {$yp - 0.7}]
    wire m1 0.29 $xe $yp $xe $ye
    stack13 $xe $ye
    rise $xe $ye $T(en)
    # off: the bar to met3, to the two off tracks
    stack13 $X(off) $yp
    rise $X(off) $T(off_p) $T(off_n)

    # tracks over the row
    track $T(ref_p) [sd_x $G(x_sp) $l L] $X(ref)
    track $T(iref) [sd_x $G(x_sp) $l R] $X(iref)
    track $T(on_p) [sd_x $G(x_b2p) $l R] $X(on)
    track $T(off_p) $X(off) [sd_x $G(x_b1p) $l L]
    track $T(vc_ib) [sd_x $G(x_pc) 4.0 R] $X(vc_ib)
    track $T(vb_pa) [sd_x $G(x_pa) 0.5 R] $X(cap)
    track $T(vdd_p) 0 [sd_x $G(x_upa) $l R]
    via1 0 $T(vdd_p)
    port_label iref m2 40.0 $T(iref)
    port_label vc_ib m2 20.0 $T(vc_ib)
    port_label vb_pa m2 50.0 $T(vb_pa)
}

# NMOS row

proc nmos_row {d} {
    global G T X
    set w 8.0; set l 4.0; set y $G(n_y)
    set bot [expr {$y - $w / 2.0}]
    set yp [pad_y $y $w top]
    foreach island $G(n_islands) {
        lassign $island name x
        set island_x($name) $x
        place [dict get $d n84] $x $y
        set xl [sd_x $x $l L]
        set xr [sd_x $x $l R]
        stub $xl $bot $T(vss)
        switch $name {
            d { strap $x $y $w $l L top; stub $xr $bot $T(vss) }
            n3a - n3b { stub $xr $bot $T(vb_pa_n) }
            n4 - n1 { strap $x $y $w $l R top }
            n2 { stack13 $xr $y }
        }
    }
    set h [pad_half $l]
    bar [expr {$island_x(n3a) - $h}] [expr {$island_x(n3b) + $h}] $yp
    bar [expr {$island_x(n1) - $h}] [expr {$island_x(n2) + $h}] $yp
    track $T(vb_pa_n) [sd_x $island_x(n3a) $l R] [sd_x $island_x(n3b) $l R]

    # small devices, diffusion tops on n_top
    set l 0.15
    set top $G(n_top)
    # xb1n: gate (en) below, source joined to the dummy's drain column on met1
    set w 0.5; set x $G(x_b1n); set yc [expr {$top - $w / 2.0}]
    place [dict get $d n05b] $x $yc
    rect m1 [expr {[sd_x $island_x(d) 4.0 R] - 0.115}] [expr {$yc - 0.15}] [expr {[sd_x $x $l L] + 0.115}] [expr {$yc + 0.15}]
    set ype [pad_y $yc $w bot]
    set ye $T(n_stack)
    wire m1 0.29 $x $ype $x $ye
    wire m1 0.29 $x $ye $X(en_n) $ye
    stack13 $X(en_n) $ye
    rise $X(en_n) $ye $T(en)
    # its drain (off) up onto the off bar
    set xr [sd_x $x $l R]
    rect m1 [expr {$xr - 0.115}] [expr {$top - 0.1}] [expr {$xr + 0.115}] [expr {$yp + 0.115}]

    # gate on top: x, w, device, left net, right net
    foreach {x w dev ln rn} [list $G(x_b2n) 0.5 n05t vss on  $G(x_dbn) 1.0 n1 vss vbn \
                                  $G(x_dbp) 1.0 n1 vss vbp  $G(x_dcn) 1.0 n1 vss vcn \
                                  $G(x_nc) 0.75 nc vss vcn  $G(x_sn) 4.0 nsn ref iref] {
        set yc [expr {$top - $w / 2.0}]
        set b [expr {$top - $w}]
        place [dict get $d $dev] $x $yc
        foreach side {L R} net [list $ln $rn] {
            set xs [sd_x $x $l $side]
            switch $net {
                vss { stub $xs $b $T(vss) }
                vcn { stub $xs $b $T(vcn) }
                ref { stub $xs $b $T(ref_n) }
                on { stack13 $xs $yc; rise $xs $yc $T(on_n) }
                vbn { stack13 $xs $yc; rise $xs $yc $T(vbn) }
                vbp { stack13 $xs $yc; rise $xs $yc $T(vbp) }
                iref { stack13 $xs $T(n_stack); rise $xs $T(n_stack) $T(iref) }
            }
        }
    }
    strap $G(x_nc) [expr {$top - 0.375}] 0.75 $l R top
    # off bar over xb1n's drain to xdcn, from the off track
    bar [expr {[sd_x $G(x_b1n) $l R] - 0.115}] [expr {$G(x_dcn) + 0.145}] $yp
    drop $X(off_bar) $yp $T(off_n)
    # on: down onto xsn's pad
    drop $G(x_sn) $yp $T(on_n)

    # the rails' met3 lines: vbn from xp1, vbp from xp2
    set yd $G(y_drain_via)
    set xb $X(vbn)
    wire m3 0.5 $xb $yd $xb $yp
    stack13 $xb $yp
    via2 $xb $T(vbn)
    # the stack's pad and xn1's diode strap as one piece of met1
    rect m1 [expr {[sd_x $island_x(n1) 4.0 R] - 0.13}] [expr {$G(n_top) - 0.1}] [expr {$xb + 0.13}] [expr {$yp + 0.16}]
    set xb $X(vbp)
    rise $xb $yd $T(vbp)
    drop $X(vbp_bar) $yp $T(vbp)

    # vc_ib: xn2's drain up to the PMOS row's track
    wire m3 0.5 $X(vc_ib) $y $X(vc_ib) $T(vc_ib)
    via2 $X(vc_ib) $T(vc_ib)
    # vb_pa: the sinks' drains up to the PMOS row's track
    rise $X(vb_pa) $T(vb_pa_n) $T(vb_pa)
    # ref: the PMOS row's track and the mirror's bus down to xsn and xrf
    rise $X(ref) $G(y_ref_bus) $T(ref_n)
    via2 $X(ref) $T(ref_p)
    # on: the PMOS row's track down to the NMOS row's
    rise $X(on) $T(on_p) $T(on_n)

    track $T(vss) 0 [sd_x $G(x_nc) $l L]
    via1 0 $T(vss)
    track $T(vbp) $X(vbp_bar) [sd_x $G(x_dbp) $l R]
    track $T(vbn) $X(vbn) $X(cap)
    track $T(on_n) $X(on) $G(x_sn)
    track $T(off_n) $X(off) $X(off_bar)
    track $T(en) $X(en_p) $X(en_n)
    track $T(ref_n) [expr {$G(rf_x) - $G(rf_head)}] [sd_x $G(x_sn) $l L]
    track $T(vcn) [expr {$G(r_x) + 5.5 * $G(r_pitch)}] [sd_x $G(x_nc) $l R]
    port_label vbn m2 60.0 $T(vbn)
    port_label en m2 30.0 $T(en)
    port_label vcn m2 35.0 $T(vcn)
}

# resistor row and xrf

proc r_x {j} { global G; return [expr {$G(r_x) + ($j - ($G(r_units) - 1) / 2.0) * $G(r_pitch)}] }

proc resistor_row {r_row r_f} {
    global G T X
    place $r_row $G(r_x) $G(r_y)
    set yt $G(r_head)
    set yb $G(r_head_b)
    # xrc1 to xrc12 in series: rc0 on unit 1's top head, then bottom and
    # top links in turn, vcn on unit 12's top head
    for {set j 1} {$j < 12} {incr j} {
        set y [expr {$j % 2 ? $yb : $yt}]
        wire m1 0.6 [r_x $j] $y [r_x [expr {$j + 1}]] $y
    }
    stack13 [r_x 1] $yt
    wire m3 0.5 [r_x 1] $yt [r_x 1] $T(rc0)
    via2 [r_x 1] $T(rc0)
    stub [r_x 12] [expr {$yt + 1.0}] $T(vcn)
    # dummies: unit 0 to the ring, unit 13 to the vss track
    foreach y [list $yt $yb] {
        wire m1 0.6 0 $y [r_x 0] $y
    }
    set x13 [r_x 13]
    wire m1 0.4 [expr {$x13 + 0.45}] $yb [expr {$x13 + 0.45}] $yt
    stub $x13 [expr {$yt + 1.0}] $T(vss)

    # xrf: left head ref, right head vb_ib
    place $r_f $G(rf_x) $G(rf_y) 90
    set xl [expr {$G(rf_x) - $G(rf_head)}]
    stub $xl $G(rf_y) $T(ref_n)
    set xr [expr {$G(rf_x) + $G(rf_head)}]
    wire m1 0.4 $xr $G(rf_y) $X(vb_ib) $G(rf_y)
    stack13 $X(vb_ib) $G(rf_y)
    wire m3 0.5 $X(vb_ib) $G(rf_y) $X(vb_ib) $T(vb_ib)
    via2 $X(vb_ib) $T(vb_ib)
}

# MOS capacitors

proc capacitors {d} {
    global G T X
    set w 25.0; set l 20.0
    # xcvbn: gate vbn (pad on top), source and drain on vss
    set x $G(cn_x); set y $G(cn_y)
    place [dict get $d ncap] $x $y
    foreach side {L R} {
        wire m1 0.23 [sd_x $x $l $side] 0 [sd_x $x $l $side] [expr {$y - $w / 2.0 + 0.2}]
    }
    set yp [pad_y $y $w top]
    wire m1 0.29 $X(cap) $T(vbn) $X(cap) $yp
    via1 $X(cap) $T(vbn)
    # xcvpa: gate vb_pa (pad below), source and drain on vdd
    set x $G(cp_x); set y $G(cp_y)
    place [dict get $d pcap] $x $y
    foreach side {L R} {
        wire m1 0.23 [sd_x $x $l $side] [expr {$y + $w / 2.0 - 0.2}] [sd_x $x $l $side] $G(nr_top)
    }
    set yp [pad_y $y $w bot]
    stack13 $X(cap) $yp
    wire m3 0.5 $X(cap) $yp $X(cap) $T(vb_pa)
    via2 $X(cap) $T(vb_pa)
}

# rings

proc guard_rings {} {
    global G
    set xr $G(ring_x)
    box values 0um 0um [fmt $xr]um [fmt $G(pr_top)]um
    sky130::subconn_guard_draw
    box values 0um [fmt $G(nr_bot)]um [fmt $xr]um [fmt $G(nr_top)]um
    sky130::nwell_draw
    foreach {y t} [list 0 $G(pr_top) $G(nr_bot) $G(nr_top)] {
        ring_metal 0 $y $xr $y
        ring_metal 0 $t $xr $t
        ring_metal 0 $y 0 $t
        ring_metal $xr $y $xr $t
    }
    port_label vss m1 0 0
    port_label vdd m1 0 $G(nr_top)
}

proc main {out_dir} {
    set d [dict create]
    dict set d mir [device sky130_fd_pr__pfet_01v8_lvt pdiff w 7.5 l 6 nf 1 guard 0 topc 0 botc 1]
    dict set d pc [device sky130_fd_pr__pfet_01v8_lvt pdiff w 2.8 l 4 nf 1 guard 0 topc 0 botc 1]
    dict set d pa [device sky130_fd_pr__pfet_01v8_lvt pdiff w 10 l 0.5 nf 1 guard 0 topc 0 botc 1]
    dict set d pcap [device sky130_fd_pr__pfet_01v8_lvt pdiff w 25 l 20 nf 1 guard 0 topc 0 botc 1]
    dict set d sc [device sky130_fd_pr__pfet_01v8_hvt pdiff w 10 l 0.15 nf 1 guard 0 topc 0 botc 1]
    dict set d sc_top [device sky130_fd_pr__pfet_01v8_hvt pdiff w 10 l 0.15 nf 1 guard 0 topc 1 botc 0]
    dict set d sp [device sky130_fd_pr__pfet_01v8_hvt pdiff w 4 l 0.15 nf 1 guard 0 topc 0 botc 1]
    dict set d p1 [device sky130_fd_pr__pfet_01v8_hvt pdiff w 1 l 0.15 nf 1 guard 0 topc 0 botc 1]
    dict set d n84 [device sky130_fd_pr__nfet_01v8 ndiff w 8 l 4 nf 1 guard 0 topc 1 botc 0]
    dict set d n1 [device sky130_fd_pr__nfet_01v8 ndiff w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
    dict set d n05t [device sky130_fd_pr__nfet_01v8 ndiff w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0]
    dict set d n05b [device sky130_fd_pr__nfet_01v8 ndiff w 0.5 l 0.15 nf 1 guard 0 topc 0 botc 1]
    dict set d nc [device sky130_fd_pr__nfet_01v8 ndiff w 0.75 l 0.15 nf 1 guard 0 topc 1 botc 0]
    dict set d nsn [device sky130_fd_pr__nfet_01v8_lvt ndiff w 4 l 0.15 nf 1 guard 0 topc 1 botc 0]
    dict set d ncap [device sky130_fd_pr__nfet_01v8 ndiff w 25 l 20 nf 1 guard 0 topc 1 botc 0]
    set r_row [device sky130_fd_pr__res_high_po_1p41 ppolyres w 1.41 l 3.3 nx 14 guard 0]
    set r_f [device sky130_fd_pr__res_high_po_0p69 ppolyres w 0.69 l 20 nx 1 guard 0]

    cellname create bias_build
    load bias_build
    box values 0 0 0 0

    mirror_row [dict get $d mir]
    pmos_row $d
    nmos_row $d
    resistor_row $r_row $r_f
    capacitors $d
    guard_rings

    # one flat cell for DRC, LVS and extraction
    select clear
    flatten bias
    load bias
    file mkdir $out_dir
    gds write $out_dir/bias.gds
}

if {[catch {main $out_dir} err]} {
    puts stderr "bias.tcl: $err"
    exit 1
}
quit -noprompt
