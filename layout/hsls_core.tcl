# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hsls_core.tcl
# coordinates in um; blocks are drawn in local coordinates, and mx = -1 draws the mirror image about x = ox

# mirror and vmid sizes, as in cells/hsls_mirror.spice and cells/hsls_vmid.spice
set k 6
set unit {3 0.5}
set cascode {3 0.5}
set return_device {0.42 15}
set vmid_cap {20 20}
set vmid_lower_caps 2
set vmid_diode {0.42 8}
set vmid_upper 3
# w l of the MOS capacitor on each latch node, {} for none
set node_cap {6 6}
# heights of the buffer's nmos band in the latch p-well and of its pmos band above the rings
set bands {7.7 10.3}
# the output stage's VH, VSSH and OUT straps carry 10 mA peak into 1 pF at ff. At the 6.8 mA/um that the kit
# allows met3 and met4 (average current at 90 C, in libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef)
# that needs 1.5 um.
set strap_width 1.6

set build [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $build/cells
load hsls_core
snap internal
box 0 0 0 0
set ox 0; set oy 0; set mx 1

# painting
proc grid {v} {expr {round($v * 200) / 200.0}}

proc paint_at {layer x1 y1 x2 y2} {
    set x1 [grid $x1]; set x2 [grid $x2]; set y1 [grid $y1]; set y2 [grid $y2]
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc gx {x} {expr {$::ox + $::mx * $x}}
# local y above the node capacitors, and above the first or both buffer bands
proc up {y {bands 0}} {
    foreach h [lrange $::bands 0 [expr {$bands - 1}]] {set y [expr {$y + $h}]}
    expr {$y + $::lift}
}
proc gy {y} {expr {$::oy + $y}}

proc b {layer x1 y1 x2 y2} {paint_at $layer [gx $x1] [gy $y1] [gx $x2] [gy $y2]}

proc square {layer x y half} {
    paint_at $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias in global coordinates
proc via1 {x y} {
    paint_at m1 [expr {$x - 0.13}] [expr {$y - 0.23}] [expr {$x + 0.13}] [expr {$y + 0.23}]
    paint_at m2 [expr {$x - 0.23}] [expr {$y - 0.2}] [expr {$x + 0.23}] [expr {$y + 0.2}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    paint_at m2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    paint_at m3 [expr {$x - 0.21}] [expr {$y - 0.25}] [expr {$x + 0.21}] [expr {$y + 0.25}]
    square via2 $x $y 0.14
}

proc via3 {x y} {
    paint_at m3 [expr {$x - 0.23}] [expr {$y - 0.3}] [expr {$x + 0.23}] [expr {$y + 0.3}]
    paint_at m4 [expr {$x - 0.23}] [expr {$y - 0.3}] [expr {$x + 0.23}] [expr {$y + 0.3}]
    square via3 $x $y 0.16
}

# devices from the kit's generators
# a cell is made once for each size and its contacts are read back from the saved view
proc cellof {type args} {
    set key [list $type {*}$args]
    if {[info exists ::made($key)]} {return $::made($key)}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    cellname filepath $name $::build/cells
    writeall force $name
    set file [open $::build/cells/$name.mag]
    set layer ""
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] ne "rect" || $layer eq "checkpaint"} continue
        lappend ::rects($name,$layer) [lmap v [lrange $line 1 4] {expr {$v * 0.005}}]
    }
    close $file
    set ::made($key) $name
}

proc span {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

proc place {cell x y} {
    set px [grid [gx $x]]; set py [grid [gy $y]]
    box values ${px}um ${py}um ${px}um ${py}um
    getcell $cell {*}[expr {$::mx < 0 ? "h" : ""}] child 0 0 parent ${px}um ${py}um
}

# a transistor with its inner edge at x and its diffusion centred on y, gate contacts on top
# terminals, in global coordinates: NAME.d and NAME.s are the alternate diffusion strips, NAME.g the gate contacts
proc mos {name type w l nf x y} {
    set cell [cellof $type w $w l $l nf $nf guard 0 topc 1 botc 0]
    set all {}
    foreach key [array names ::rects $cell,*] {lappend all {*}$::rects($key)}
    lassign [span $all] x1 - x2
    set contacts [lsort -real -index 0 $::rects($cell,viali)]
    set strips [lmap r $contacts {if {[lindex $r 3] - [lindex $r 1] < 0.2} continue; set r}]
    set gates [lmap r $contacts {if {[lindex $r 3] - [lindex $r 1] >= 0.2} continue; set r}]
    lassign [span $strips] - sy1 - sy2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - ($sy1 + $sy2) / 2}]
    place $cell $dx $dy
    foreach term {d s g} {set ::T($name.$term) {}}
    set i 0
    foreach r $strips {
        lassign $r a b c d
        lappend ::T($name.[expr {$i % 2 ? "s" : "d"}]) [list [gx [expr {($a + $c) / 2 + $dx}]] [gy [expr {$b + $dy}]] [gy [expr {$d + $dy}]]]
        incr i
    }
    foreach r $gates {
        lassign $r a b c d
        lappend ::T($name.g) [list [gx [expr {($a + $c) / 2 + $dx}]] [gy [expr {$b + $dy}]] [gy [expr {$d + $dy}]]]
    }
    expr {$x + $x2 - $x1}
}

proc width {type w l nf} {
    set cell [cellof $type w $w l $l nf $nf guard 0 topc 1 botc 0]
    set all {}
    foreach key [array names ::rects $cell,*] {lappend all {*}$::rects($key)}
    lassign [span $all] x1 - x2
    expr {$x2 - $x1}
}

# a row of transistors from x, gap um apart: {name type w l nf ...}
proc row {x y gap devices} {
    foreach {name type w l nf} $devices {
        set x [expr {[mos $name $type $w $l $nf $x $y] + $gap}]
    }
    expr {$x - $gap}
}

proc copies {name count} {
    set names {}
    for {set i 1} {$i <= $count} {incr i} {lappend names ${name}_$i}
    return $names
}

# gate tied to the first drain strip in metal 1
proc diode {name} {
    lassign [lindex $::T($name.d) 0] x y1 y2
    lassign [lindex $::T($name.g) 0] g g1 g2
    paint_at m1 [expr {$x - 0.115}] [expr {$y2 - 0.1}] [expr {$x + 0.115}] [expr {$g2 + 0.03}]
    paint_at m1 $x [expr {$g1 - 0.03}] $g [expr {$g2 + 0.03}]
}

# tap contact over the box x1 y1 x2 y2 (local), with diffusion, li, mcon and m1 around it
proc tapbox {kind x1 y1 x2 y2} {
    b ${kind}sd [expr {min($x1, $x2) - 0.12}] [expr {$y1 - 0.12}] [expr {max($x1, $x2) + 0.12}] [expr {$y2 + 0.12}]
    b ${kind}sc $x1 $y1 $x2 $y2
    b li [expr {min($x1, $x2) - 0.08}] [expr {$y1 - 0.08}] [expr {max($x1, $x2) + 0.08}] [expr {$y2 + 0.08}]
    b viali $x1 $y1 $x2 $y2
    b m1 [expr {min($x1, $x2) - 0.06}] [expr {$y1 - 0.06}] [expr {max($x1, $x2) + 0.06}] [expr {$y2 + 0.06}]
}

# a vertical tap strip centred on x; kind p, n, mvp or mvn
proc tap {name kind x y1 y2} {
    tapbox $kind [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    set ::T($name) [list [list [gx $x] [gy $y1] [gy $y2]]]
}

# a ring of tap contact, w wide, whose contact centre line runs round x1 y1 x2 y2
proc ring {kind x1 y1 x2 y2 w} {
    set h [expr {$w / 2}]
    tapbox $kind [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    tapbox $kind [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    tapbox $kind [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    tapbox $kind [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# a net on an m2 track at local y: every listed terminal gets an m1 stub and a via1;
# a bare number (local x) only stretches the track
proc net {y points} {
    set y [gy $y]
    set xs {}
    foreach p $points {
        if {[string is double $p]} {lappend xs [gx $p]; continue}
        set keys [lsort -dictionary [array names ::T $p]]
        if {$keys eq ""} {error "no terminal $p"}
        foreach t [concat {*}[lmap key $keys {set ::T($key)}]] {
            lassign $t x y1 y2
            lappend xs $x
            paint_at m1 [expr {$x - 0.13}] [expr {min($y - 0.23, $y1)}] [expr {$x + 0.13}] [expr {max($y + 0.23, $y2)}]
            via1 $x $y
        }
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    paint_at m2 [expr {$x1 - 0.25}] [expr {$y - 0.2}] [expr {$x2 + 0.25}] [expr {$y + 0.2}]
}

# m3 riser at local x through the m2 tracks at the listed local y
proc riser {x ys} {
    set ys [lsort -real $ys]
    b m3 [expr {$x - 0.21}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.21}] [expr {[lindex $ys end] + 0.25}]
    foreach y $ys {via2 [gx $x] [gy $y]}
}

# nets of one block: {name x {y points y points ...}}; every track of a net reaches its riser at x
proc nets {list} {
    foreach {name x tracks} $list {
        set ys {}
        foreach {y points} $tracks {
            net $y [list {*}$points $x]
            lappend ys $y
        }
        if {[llength $ys] > 1} {riser $x $ys}
    }
}

proc pin {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# sink
# Q3, Q4 and R4 sit in isolated p-wells on their own sources, inside the sink's deep n-well at VDDL.
# the same track carries the same net in every sink, so the shared nets run straight across.
proc sink {p drain} {
    # substrate, thin oxide
    set x [row 1.6 8 0.6 [list $p.q2 nfet_01v8_lvt 8 0.5 10 $p.q1 nfet_01v8_lvt 8 0.5 1 $p.r1 nfet_01v8_lvt 8 0.5 1]]
    tap $p.ts1 p 0.8 4.2 11.8
    tap $p.ts2 p [expr {$x + 0.8}] 4.2 11.8

    # isolated p-wells
    # wells go down before the taps, because nwell painted over a p+ tap turns it into an n+ tap
    b dnwell 0.2 18.3 32.3 28.1
    b nwell -0.2 17.9 32.7 28.5
    foreach {x1 x2} {8.2 11.1 13.2 25.9 27.9 30.5} {
        b nwell $x1 19.4 $x2 27.0
        erase nwell
    }
    mos $p.p1 pfet_01v8 4 2 1 1.6 23
    mos $p.q4 nfet_01v8_lvt 6 0.15 1 9.6 23
    # q3 is ten single devices, because fingers this short get gate contacts on both sides
    row 14.6 23 0.35 [concat {*}[lmap name [copies $p.q3 10] {list $name nfet_01v8_lvt 6 0.15 1}]]
    mos $p.r4 nfet_01v8_lvt 6 0.15 1 29.3 23
    tap $p.tx p 8.9 20.2 25.8
    tap $p.tm p 13.9 20.2 25.8
    tap $p.ty p 28.6 20.2 25.8
    foreach i {1 2 3 4} x {0.8 12.0 27.1 31.9} {tap $p.tw$i n $x 20.2 25.8}

    # substrate, thick oxide
    set x [row 1.6 38 0.6 [list $p.n2 nfet_g5v0d10v5 10 0.5 1 $p.n1 nfet_g5v0d10v5 8 0.5 1 $p.sw nfet_g5v0d10v5 4 0.5 1 $p.i1 nfet_g5v0d10v5 0.42 2 1]]
    tap $p.tm1 mvp 0.8 33.2 42.8
    tap $p.tm2 mvp [expr {$x + 0.8}] 33.2 42.8

    # i2 has an n-well of its own, because the thick-oxide marker covers every n-well that holds a 5 V device
    b nwell 11.5 36.3 14.5 39.7
    mos $p.i2 pfet_g5v0d10v5 2 0.5 1 11.8 38
    tap $p.tw5 mvn 13.9 37.2 38.8

    # each riser sits beside its own devices, to keep the Wilson nodes short
    foreach {name r tracks} [list \
        vss   0.0  [list 1.0 [list $p.q2.s $p.q1.s $p.ts1 $p.ts2] 31.6 [list $p.sw.s $p.i1.s $p.tm1 $p.tm2]] \
        hold  9.4  [list 31.0 [list $p.i1.d $p.i2.d] 45.6 $p.sw.g] \
        x     10.2 [list 2.2 $p.q1.d 15.8 [list $p.q4.s $p.tx]] \
        vddl  11.6 [list 14.6 [list $p.p1.s $p.tw1 $p.tw2 $p.tw3 $p.tw4] 28.5 [list $p.i2.s $p.tw5]] \
        m     12.5 [list 1.6 $p.q2.d 13.2 [list $p.q2.g $p.q1.g] 16.4 [list $p.q3_*.s $p.tm]] \
        y     13.3 [list 2.8 $p.r1.d 13.8 $p.r1.g 17.6 [list $p.r4.s $p.ty]] \
        z     14.1 [list 3.4 $p.r1.s 30.4 $p.sw.d] \
        a     14.9 [list 15.2 [list $p.p1.d $p.q4.d $p.r4.d] 27.2 [list $p.q4.g $p.q3_*.g $p.r4.g]] \
        s     15.7 [list 17.0 $p.q3_*.d 29.8 $p.n1.s]] {
        nets [list $name $r $tracks]
    }
    net 45.0 [list $p.n1.g $p.i1.g $p.i2.g]
    net 29.2 [list $p.n2.s $p.n1.d]
    net 27.8 $p.p1.g
    net 44.4 $p.n2.g
    net 32.2 [list $p.n2.d $drain]
}

# floating mirror and latch, one half; the set half is drawn with mx = -1, x counted outward from the axis
# rows from the bottom: mirror diodes and outputs, returns, cascodes and the latch pmos,
# then the VH and VSSH rings and the latch nmos in its p-well; each half holds one of the two vmid nmos diodes.
# the nets that cross the axis (Q, QB, SN, RN) rise on m3 next to it, and lane keeps the two halves'
# crossing tracks apart
proc half {p d lane} {
    global k unit cascode return_device
    set back [expr {1 - $lane}]

    # mirror devices
    lassign $unit w l
    row 1.1 5.2 0.3 [list $p.clamp pfet_g5v0d10v5 $w $l 1 $p.diode pfet_g5v0d10v5 $w $l 1 \
        $p.out pfet_g5v0d10v5 $w $l $k $p.pull pfet_g5v0d10v5 $w $l 1]
    lassign $return_device w l
    mos $p.return pfet_g5v0d10v5 $w $l 1 8.6 10.6
    lassign $cascode w l
    set x [row 1.9 17.3 0.3 [list $p.cascode pfet_g5v0d10v5 $w $l $k $p.cascode_pull pfet_g5v0d10v5 $w $l 1]]
    mos $p.p pfet_g5v0d10v5 0.84 0.6 1 [expr {$x + 0.6}] 17.3

    # latch devices
    set x [row 0.8 28.9 0.5 [list $p.ldiode nfet_g5v0d10v5 1 0.5 1 $p.lpull nfet_g5v0d10v5 1 0.5 $k \
        $p.n nfet_g5v0d10v5 0.84 0.5 1]]
    lassign $::vmid_diode w l
    mos $p.vmid nfet_g5v0d10v5 $w $l 1 [expr {$x + 0.5}] 28.9
    diode $p.vmid

    nets [list \
        $d 26.5 [list 2.3 [list $p.diode.d $p.clamp.d] 8.4 [list $p.diode.g $p.out.g $p.pull.g $p.return.s]] \
        vh 27.3 [list 2.9 {} 9.1 {} 13.2 $p.p.s 22.1 {} [up 35.5 1] {} [up 36.2 2] {} [up 41.5 2] {}] \
        out 28.1 [list 1.1 $p.out.d 14.4 $p.cascode.s] \
        pull 28.9 [list 1.7 $p.pull.d 15.0 $p.cascode_pull.s] \
        vm 29.7 [list 12.0 {} 20.0 {} 27.6 {} [up 36.8 2] {}] \
        vssh 30.5 [list 23.6 {} 24.6 {} [up 34.0 1] {}]]
    riser 2.4 [list 13.8 25.2 [expr {20.6 + 0.6 * $back}] [expr {31.8 + 0.6 * $back}]]
    riser 0.8 [list 12.6 [expr {25.8 + 0.6 * $back}] [expr {30.6 + 0.6 * $back}]]

    # both halves' risers run to the same height, so Q and QB (and SN and RN) carry equal m3
    b m3 2.19 32.0 2.61 [up 32.65]
    b m3 0.59 30.8 1.01 31.45
    # vssh shield between the latch node and the pull-down gate risers
    b m3 1.45 12.3 1.75 [up 32.65]
    via2 [gx 1.6] [gy 24.6]
    # sn and rn run between vm and vh, away from the latch nodes
    net 13.8 [list $p.cascode.d $p.p.d 2.4]
    net 12.6 [list $p.cascode_pull.d 0.8]
    net 25.2 [list $p.n.d $p.lpull.d 2.4]
    net [expr {20.6 + 0.6 * $lane}] [list $p.p.g -2.4]
    net [expr {31.8 + 0.6 * $lane}] [list $p.n.g -2.4]
    net [expr {25.8 + 0.6 * $lane}] [list $p.ldiode.d -0.8]
    net [expr {30.6 + 0.6 * $lane}] [list $p.ldiode.g $p.lpull.g -0.8]

    # node capacitor above the latch row, gate on this side's node, the rest on VSSH
    if {$::node_cap ne ""} {
        lassign $::node_cap w l
        mos $p.cap nfet_g5v0d10v5 $w $l 1 0.8 [expr {33.95 + $w / 2}]
        net 33.2 [list $p.cap.d $p.cap.s 30.5]
        via2 [gx 30.5] [gy 33.2]
        net [up 32.4] [list $p.cap.g 2.4]
        via2 [gx 2.4] [gy [up 32.4]]
    }
}

# parts on the axis, and the tracks that both halves share
proc center {} {
    global unit return_device vmid_diode vmid_upper
    lassign $unit w l
    mos replica pfet_g5v0d10v5 $w $l 1 [expr {-[width pfet_g5v0d10v5 $w $l 1] / 2}] 5.2
    lassign $return_device w l
    mos return_replica pfet_g5v0d10v5 $w $l 1 [expr {-[width pfet_g5v0d10v5 $w $l 1] / 2}] 10.6
    tap latch_tap mvp 0 28.5 29.3
    b m3 -0.15 12.3 0.15 [up 32.65]
    via2 [gx 0] [gy 24.6]
    foreach x {-12.8 12.8} {
        tap well_low_$x mvn $x 3.7 6.7
        tap well_high_$x mvn $x 15.8 18.8
    }

    # vmid pmos: a chain from VH down to VM, right to left
    lassign $vmid_diode w l
    set pitch [expr {$l + 2.0}]
    set x0 [expr {-$pitch * $vmid_upper / 2 + 0.5}]
    for {set i 1} {$i <= $vmid_upper} {incr i} {
        mos upper_$i pfet_g5v0d10v5 $w $l 1 [expr {$x0 + ($vmid_upper - $i) * $pitch}] [up 38.0 2]
        diode upper_$i
        if {$i > 1} {net [up 37.4 2] [list upper_[expr {$i - 1}].d upper_$i.s]}
    }


    net 2.9 [list well_low_* replica.s set.clamp.s set.diode.s set.out.s set.pull.s reset.clamp.s reset.diode.s reset.out.s reset.pull.s -27.3 27.3]
    net 7.8 [list replica.g set.clamp.g reset.clamp.g 0]
    net 9.1 [list return_replica.s set.return.d reset.return.d -27.3 27.3]
    # DX runs as far as DS and DR, so that a ramp draws the same displacement current from all three
    net 0.5 [list replica.d -20 20]
    net 9.7 [list return_replica.d -17 17]
    net 12.0 [list return_replica.g set.return.g reset.return.g -29.7 29.7]
    net 13.2 [list well_high_* -27.3 27.3]
    net 20.0 [list set.cascode.g set.cascode_pull.g reset.cascode.g reset.cascode_pull.g -29.7 29.7]
    net 24.6 [list set.ldiode.s set.lpull.s set.n.s reset.ldiode.s reset.lpull.s reset.n.s reset.vmid.s latch_tap -30.5 30.5]
    net 27.0 [list set.vmid.s reset.vmid.d]
    net 27.6 [list set.vmid.d -29.7]
    net [up 36.2 2] [list upper_1.s -27.3 27.3]
    net [up 36.8 2] [list upper_$vmid_upper.d -29.7 29.7]
}

# buffer: nmos in the latch p-well above the node capacitors, pmos above the rings
# the sense inverters of Q and QB are mirror images on the latch node risers; the set side runs to the left,
# the reset side and the output stage to the right. y is counted from the VSSH track of the nmos band.
proc buffer {} {
    set ::oy [expr {$::oy + [up 33.4]}]
    set ::mx -1
    devices n 1.86 3.3 0.35 {sense_n_q 2.2 0.5 1 q_n 0.84 0.5 1 set_top 4 0.5 1 set_bottom 4 0.5 1 \
        level_n2 0.42 0.5 1 level_n1 0.42 0.5 1 keep_n 0.42 4 1 set_delay_n1 0.42 0.5 1 set_delay_n2 0.84 0.5 1 \
        set_delay_n3 1 0.5 1}
    devices p 1.68 14.4 0.3 {sense_p_q 3.5 0.5 1 sense_hold_q 5 0.5 1 sense_enable_q 2.5 0.5 2 sense_tie_q 0.42 0.5 1 q_p 4.5 0.5 1 level_p2 1 0.5 1 level_p1 1 0.5 1 \
        level_tie 0.42 0.5 1 keep_p 0.42 4 1 set_delay_p1 0.42 0.5 1 set_delay_p2 1.5 0.5 1 set_delay_p3 2 0.5 1}
    set ::mx 1
    # the rest of the nmos row starts after a gap about as wide as the QB enable and tie above it, so the
    # window chain's nmos and pmos keep the offset that its tracks are laid out for; 0.4 um less keeps the
    # row's end inside the latch p-well
    set gap [expr {[width pfet_g5v0d10v5 2.5 0.5 2] + [width pfet_g5v0d10v5 0.42 0.5 1] - 0.4}]
    set x [devices n 1.86 3.3 0.35 {sense_n_qb 2.2 0.5 1}]
    devices n [expr {$x + 0.35 + $gap}] 3.3 0.35 {reset_delay_n1 0.84 0.5 1 reset_delay_n2 0.5 0.5 1 \
        reset_delay_n3 2 0.5 1 n2 4 0.5 2 n3 4 0.5 2 n4_1 4 0.5 3 n4_2 4 0.5 3}
    devices p 1.68 14.4 0.3 {sense_p_qb 3.5 0.5 1 sense_hold_qb 5 0.5 1 sense_enable_qb 2.5 0.5 2 sense_tie_qb 0.42 0.5 1 reset_delay_p1 2 0.5 1 reset_delay_p2 1 0.5 1 \
        reset_delay_p3 2 0.5 1 reset_top 5 0.5 1 reset_bottom 5 0.5 1 p2 4.5 0.5 2 p3 4.5 0.5 5 \
        p4_1 4.5 0.5 6 p4_2 4.5 0.5 6}

    # latch nodes up to the sense gates
    foreach m {-1 1} suffix {q qb} {
        set ::mx $m
        b m3 2.19 -0.75 2.61 5.7
        nets [list $suffix 2.4 [list 5.7 sense_n_$suffix.g 17.1 sense_p_$suffix.g]]
    }
    set ::mx 1

    # tracks: 1.0 and 1.6 under the nmos, 5.7 to 7.5 over them, 10.6 to 11.8 under the pmos, 17.1 to 20.1 over them
    # the front node crosses on the outer tracks, next to the VSSH ring and the VH track, away from q_s and qb_n;
    # q_n is stretched to the length of qb_n, which crosses the axis to the level path, so the two carry equal wiring
    nets [list \
        q_n -3.3 {1.0 sense_n_q.s 5.7 q_n.g 11.8 sense_p_q.s 17.7 {sense_tie_q.g q_p.g -22} 19.5 sense_enable_qb.g} \
        qb_n 3.3 {1.0 sense_n_qb.s 6.3 {reset_delay_n1.g level_n2.g} 11.2 sense_p_qb.s \
            18.3 {sense_enable_q.g sense_tie_qb.g reset_delay_p1.g reset_bottom.g level_p2.g}} \
        q_s -4.6 {1.6 q_n.s 5.7 {set_top.g level_n1.g set_delay_n1.g} 11.2 q_p.s \
            17.1 {sense_hold_q.g level_p1.g set_delay_p1.g}} \
        front -5.6 {1.0 {set_top.d level_n2.d keep_n.s} 7.5 n2.g 10.6 {level_p2.d keep_p.s reset_top.d} \
            20.1 p2.g} \
        set_1 [xof set_delay_n1.s] {1.6 set_delay_n1.s 6.9 set_delay_n2.g 11.2 set_delay_p1.s 18.3 set_delay_p2.g} \
        set_2 [xof set_delay_n2.s] {1.6 set_delay_n2.s 5.7 set_delay_n3.g 11.8 set_delay_p2.s 19.5 set_delay_p3.g} \
        set_end [xof set_delay_p3.s] {1.6 set_delay_n3.s 7.5 set_bottom.g 11.2 set_delay_p3.s}]
    nets [list \
        reset_1 4.6 {1.6 reset_delay_n1.s 5.7 reset_delay_n2.g 11.2 reset_delay_p1.s \
            17.1 {sense_hold_qb.g reset_delay_p2.g}} \
        reset_2 [xof reset_delay_n2.s] {1.0 reset_delay_n2.s 6.3 reset_delay_n3.g 11.8 reset_delay_p2.s \
            17.7 reset_delay_p3.g} \
        reset_end [xof reset_delay_p3.s] {1.0 reset_delay_n3.s 11.8 reset_delay_p3.s 19.5 reset_top.g} \
        stage_2 [xof n2.s] {1.6 n2.s 6.9 {keep_n.g n3.g} 11.2 p2.s 18.9 {keep_p.g p3.g}} \
        stage_3 [expr {([lindex $::T(n3.d) end 0] + [xof n4_1.d]) / 2}] {1.6 n3.s 5.7 n4_*.g 11.8 p3.s 17.1 p4_*.g}]
    # the hold stacks join their neighbours' strips in metal 1 across the gap between the devices
    foreach {a b} {sense_p_q.s sense_hold_q.d sense_hold_q.s sense_enable_q.d sense_enable_q.d sense_tie_q.d
        sense_p_qb.s sense_hold_qb.d sense_hold_qb.s sense_enable_qb.d sense_enable_qb.d sense_tie_qb.d} {
        lassign [lindex $::T($a) end] xa ya1 ya2
        lassign [lindex $::T($b) 0] xb
        set y [expr {($ya1 + $ya2) / 2}]
        paint_at m1 [expr {min($xa, $xb) - 0.13}] [expr {$y - 0.2}] [expr {max($xa, $xb) + 0.13}] [expr {$y + 0.2}]
    }
    # the two outer strips of each enable, under the hold stack
    net 11.8 sense_enable_q.d
    net 11.8 sense_enable_qb.d
    net 1.6 {set_top.s set_bottom.d}
    net 1.6 {level_n2.s level_n1.d}
    net 11.2 {level_p2.s level_p1.d level_tie.d}
    # reset_1 reaches the level tie's gate on metal 4, over the risers that cross the axis
    net 15.3 level_tie.g
    lassign [lindex $::T(level_tie.g) 0] x
    via2 $x [gy 15.3]; via3 $x [gy 15.3]
    via3 [gx 4.6] [gy 15.3]
    paint_at m4 [expr {$x - 0.23}] [gy 15.0] [expr {[gx 4.6] + 0.23}] [gy 15.6]
    net 10.6 {reset_top.s reset_bottom.d}

    # supplies, VSSH to the p+ ring and VH to its risers
    net 0 {sense_n_q.d q_n.d set_bottom.s level_n1.s set_delay_n*.d keep_n.d sense_n_qb.d reset_delay_n*.d \
        n2.d n3.d n4_*.d -22 22}
    via1 [gx -22] [gy 0]; via1 [gx 22] [gy 0]
    net 12.4 {sense_p_q.d sense_enable_q.s sense_tie_q.s q_p.d level_p1.s set_delay_p*.d level_tie.s keep_p.d sense_p_qb.d sense_enable_qb.s sense_tie_qb.s reset_delay_p*.d reset_bottom.s \
        p2.d p3.d p4_*.d -27.3 27.3}
    via2 [gx -27.3] [gy 12.4]; via2 [gx 27.3] [gy 12.4]

    # output stage straps to the pins at the right edge of the well
    # the outermost p4 sources sit under the VM and VSSH risers, so they reach the strap through the m2 track alone
    strap VSSH 0 [lmap t [concat $::T(n2.d) $::T(n3.d) $::T(n4_1.d) $::T(n4_2.d)] {lindex $t 0}]
    strap VH 12.4 [lmap t [concat $::T(p2.d) $::T(p3.d) $::T(p4_1.d) $::T(p4_2.d)] {
        if {[lindex $t 0] > 28.2} continue; lindex $t 0}]

    # OUT on a wide riser between the nmos and pmos drains
    net 1.0 {n4_*.s 19.3}
    net 10.6 {p4_*.s 19.3}
    b m3 18.55 0.75 20.05 10.85
    foreach x {18.9 19.7} {
        foreach y {1.0 10.6} {via2 [gx $x] [gy $y]}
        foreach y {8.6 9.4} {via3 [gx $x] [gy $y]}
    }
    b m4 18.55 [expr {9.0 - $::strap_width / 2}] 41.0 [expr {9.0 + $::strap_width / 2}]
    set ::pins(OUT) [list [gx 40.5] [gy 9.0]]
    set ::oy [expr {$::oy - [up 33.4]}]
}

proc xof {terminal} {lindex $::T($terminal) 0 0}

# a row of thick-oxide transistors of one kind: {name w l nf ...}
proc devices {kind x y gap list} {
    row $x $y $gap [concat {*}[lmap {name w l nf} $list {list $name ${kind}fet_g5v0d10v5 $w $l $nf}]]
}

# supply strap at local y over the listed source strips: a via stack on each, an m3 bar and an m4 strap to the edge
proc strap {name y xs} {
    set xs [lsort -real $xs]
    foreach x $xs {via2 $x [gy $y]}
    lassign [list [lindex $xs 0] [lindex $xs end] [expr {$::strap_width / 2}]] x1 x2 h
    paint_at m3 [expr {$x1 - 0.23}] [gy [expr {$y - 0.3}]] [expr {$x2 + 0.23}] [gy [expr {$y + 0.3}]]
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 0.8}]} {via3 $x [gy $y]}
    paint_at m4 [expr {$x1 - 0.21}] [gy [expr {$y - $h}]] [gx 41.0] [gy [expr {$y + $h}]]
    set ::pins($name) [list [gx 40.5] [gy $y]]
}

# MIM capacitor centred on x y, or only measured when placed is 0; returns the spans of its top plate,
# its bottom contact and its m3 plate
proc mim {w l {x 0} {y 0} {placed 1}} {
    set cell [cellof cap_mim_m3_1 w $w l $l]
    if {$placed} {place $cell $x $y}
    lmap layer {mimcap via3 metal3} {
        lassign [span $::rects($cell,$layer)] x1 y1 x2 y2
        list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    }
}

# floating domain: one deep n-well at VH with the latch p-well at VSSH, ringed by n+ at VH and p+ at VSSH
proc floating {} {
    global vmid_cap vmid_lower_caps node_cap
    set ::lift [expr {$node_cap eq "" ? 0 : [lindex $node_cap 0] + 2.1}]
    b dnwell -38.0 -0.3 38.0 [up 40.5 2]
    b nwell -38.4 -0.7 38.4 [up 40.9 2]
    b nwell -22.6 23.1 22.6 [up 34.5 1]
    erase nwell
    ring mvn -23.6 22.1 23.6 [up 35.5 1] 0.35
    ring mvp -22.0 23.6 22.0 [up 34.0 1] 0.35
    ring p -39.4 -2.0 39.4 [up 42.0 2] 0.35
    foreach y [list 22.1 [up 35.5 1]] {
        for {set x -22.5} {$x <= 22.6} {set x [expr {$x + 2.5}]} {via1 [gx $x] [gy $y]}
        net $y {-27.3 27.3}
    }
    foreach y [list 23.6 [up 34.0 1]] {
        for {set x -21.0} {$x <= 21.1} {set x [expr {$x + 2.5}]} {via1 [gx $x] [gy $y]}
        net $y {-30.5 30.5}
    }

    set ::mx -1
    half set ds 0
    set ::mx 1
    half reset dr 1
    center
    buffer

    # vmid capacitors over the substrate above the well: the upper one on the left, VM above, VH and VSSH below
    lassign $vmid_cap w l
    set pitch [expr {$w + 3.5}]
    set count [expr {$vmid_lower_caps + 1}]
    set lanes {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {($i - ($count - 1) / 2.0) * $pitch}]
        lassign [mim $w $l $x [up 54.5 2]] top contact plate
        lassign $top tx1 ty1 tx2 ty2
        lassign $plate px1 py1 px2 py2
        if {$i == 0} {
            b m4 $tx1 [up 41.2 2] [expr {$tx1 + 2}] [expr {$ty1 + 0.5}]
            b m4 $tx1 [up 41.2 2] -27.0 [up 41.8 2]
            b m3 [expr {$px2 - 6}] [expr {$py2 - 0.3}] [expr {$px2 - 4}] [up 66.8 2]
        } else {
            b m4 [expr {$tx1 + 4}] [expr {$ty2 - 0.5}] [expr {$tx1 + 6}] [up 66.8 2]
            b m3 [expr {$px1 + 4}] [up 42.2 2] [expr {$px1 + 6}] [expr {$py1 + 0.3}]
            lappend lanes $px1 $px2
        }
    }
    b m3 [expr {$px2 - 6 - ($count - 1) * $pitch}] [up 66.2 2] 0.6 [up 66.8 2]
    b m4 [expr {[lindex $lanes 0] + 4}] [up 66.2 2] 36.6 [up 66.8 2]
    via3 [gx 0] [gy [up 66.5 2]]
    b m3 [expr {[lindex $lanes 0] + 4}] [up 42.2 2] 30.71 [up 42.8 2]
    b m3 30.29 [up 34.0 1] 30.71 [up 42.8 2]
    via3 [gx -27.3] [gy [up 41.5 2]]
    via3 [gx 29.6] [gy [up 37.3 2]]
    b m3 29.49 [up 36.8 2] 29.91 [up 37.6 2]
    b m4 29.3 [up 37.0 2] 36.6 [up 37.6 2]
    b m4 36.0 [up 37.0 2] 36.6 [up 66.8 2]
}

# VB divider: twelve pmos diodes in their own n-wells, drawn mirrored so that the chain runs from VH at the left,
# and four capacitors in series below them, each joint under the tap between its pair of diodes
proc vbias {} {
    set ::mx -1
    set pitch 12.8
    for {set i 1} {$i <= 12} {incr i} {
        set x [expr {65.2 - ($i - 1) * $pitch}]
        b nwell [expr {$x - 0.15}] -1.4 [expr {$x + 10.55}] 1.6
    }
    for {set i 1} {$i <= 12} {incr i} {
        set x [expr {65.2 - ($i - 1) * $pitch}]
        set edge [mos bias_$i pfet_g5v0d10v5 0.42 8 1 $x 0]
        diode bias_$i
        tap bias_tap_$i mvn [expr {$edge + 0.55}] -0.2 0.2
    }
    net -1.0 [list bias_1.s bias_tap_1 78.5]
    set joints {}
    for {set i 1} {$i < 12} {incr i} {
        set j [expr {$i + 1}]
        net -1.0 [list bias_$i.d bias_$j.s bias_tap_$j]
        lappend joints [expr {([lindex $::T(bias_$i.d) 0 0] + [lindex $::T(bias_$j.s) 0 0]) / 2}]
    }
    net -1.0 [list bias_12.d -77]
    via1 [gx -77] [gy -1.0]
    via2 [gx 78.5] [gy -1.0]
    via3 [gx 78.5] [gy -1.0]

    set ::mx 1
    set taps [lmap i {2 5 8} {lindex $joints $i}]
    lassign [mim 20 20 0 0 0] top contact
    set right [expr {[lindex $contact 2] + 0.08}]
    set left [lindex $top 0]
    set half [expr {(([lindex $taps 1] - [lindex $taps 0]) - $right + $left) / 2}]
    set cy -14.0
    set xs [list [expr {[lindex $taps 0] - $right - $half}]]
    foreach t $taps {lappend xs [expr {$t - $left + $half}]}
    set caps [lmap x $xs {mim 20 20 $x $cy}]
    foreach t $taps i {0 1 2} {
        set strip [lindex $caps $i 1]
        set next [lindex $caps [expr {$i + 1}] 0]
        b m4 [expr {[lindex $strip 0] - 0.08}] [expr {$cy - 3}] [expr {[lindex $next 0] + 1}] [expr {$cy + 3}]
        b m4 [expr {$t - 0.3}] $cy [expr {$t + 0.3}] -1.0
        via3 [gx $t] [gy -1.0]
        via2 [gx $t] [gy -1.0]
    }

    # VH from the left on m4, VSS down to the ring
    b m4 -78.8 [expr {$cy - 1}] [expr {[lindex $caps 0 0 0] + 1}] [expr {$cy + 1}]
    set strip [lindex $caps 3 1]
    b m4 [expr {[lindex $strip 0] - 0.08}] -26.5 [expr {[lindex $strip 2] + 0.08}] [expr {[lindex $strip 1] + 1}]
    set ::vss_tab [expr {([lindex $strip 0] + [lindex $strip 2]) / 2}]

    # VB straight up the axis to the cascode gates
    set x [lindex $taps 1]
    b m4 [expr {$x - 0.3}] -1.0 [expr {$x + 0.3}] 48.7
    b m4 [expr {$x - 0.3}] 48.1 3.3 48.7
    via3 [gx 3.0] [gy 48.4]
    via2 [gx 3.0] [gy 48.4]
}

# core
proc core {} {
    global ox oy mx T vss_tab
    set oy -4
    vbias
    set ox 0; set oy 0; set mx 1

    # sinks, the set one left of the axis, the reset one its mirror image and the replica centred on the axis
    set ox -71.5; set mx 1; sink set 45
    set ox 71.5; set mx -1; sink reset 45
    set ox -16.25; set mx 1; sink replica 16.25
    set ox 0; set mx 1
    foreach y {1.0 31.6} {
        paint_at m2 -77.2 [expr {$y - 0.2}] 77.2 [expr {$y + 0.2}]
        via1 -77 $y; via1 77 $y
    }
    foreach y {14.6 27.8} {paint_at m2 -71.5 [expr {$y - 0.2}] 71.5 [expr {$y + 0.2}]}
    paint_at m2 -71.5 44.2 71.5 44.6

    # substrate ring round the sinks and the divider, and the VSS strap to the floating ring
    ring p -77 -30.5 77 47.0 0.35
    via3 $vss_tab -30.5; via2 $vss_tab -30.5; via1 $vss_tab -30.5

    # floating domain
    set oy 56
    floating
    set oy 0
    foreach x {-39.4 39.4} {
        paint_at m2 [expr {$x - 0.2}] 47.0 [expr {$x + 0.2}] 54.0
        via1 $x 47.0; via1 $x 54.0
    }

    # drains from the sinks up into the mirror
    foreach x {-26.5 26.5} {
        paint_at m3 [expr {$x - 0.21}] 31.95 [expr {$x + 0.21}] 58.55
        via2 $x 32.2; via2 $x 58.3
    }
    riser 0 [list 32.2 56.5 63.8 65.7]
    # DX runs as far as DS and DR, centred on the axis
    set reach [expr {(-26.25 - [lindex $T(set.n2.d) 0 0] + 0.25) / 2}]
    paint_at m2 -$reach 32.0 $reach 32.4

    # VH down to the divider
    paint_at m4 -78.8 -19.0 -78.2 59.2
    paint_at m4 -78.8 58.6 -27.0 59.2
    via3 -27.3 58.9

    # ports
    pin VDDL metal2 -71.0 14.6
    pin VSS metal1 -77 20.0
    pin VH metal4 {*}$::pins(VH)
    pin VSSH metal4 {*}$::pins(VSSH)
    pin OUT metal4 {*}$::pins(OUT)
    pin PB metal2 -71.0 27.8
    pin SETG metal2 [lindex $T(set.n1.g) 0 0] 45.0
    pin RSTG metal2 [lindex $T(reset.n1.g) 0 0] 45.0
    pin REPG metal2 [lindex $T(replica.n1.g) 0 0] 45.0
    pin Q metal3 -2.4 70.0
    pin QB metal3 2.4 70.0
}

if {[catch core message]} {
    puts stderr "hsls_core: $message"
    exit 1
}
select top cell
gds write $build/hsls_core.gds
quit -noprompt
