# ffe_taps: three tap rows of switched-resistor mirror cells, the summing load and its common-mode loop
#
# Run in Magic with the kit's rcfile:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ffe_taps.tcl
# The GDS goes to $::env(FFE_TAPS_GDS) (default build/layout/ffe_taps.gds).

set gds_out build/layout/ffe_taps.gds
if {[info exists ::env(FFE_TAPS_GDS)]} { set gds_out $::env(FFE_TAPS_GDS) }

# drawing helpers, coordinates in um on the 5 nm grid

proc snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc paint_um {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# a contact square with its two metals
proc cut {type x y {half 0.15}} {
    paint_um $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 up to metal4 at one point
proc stack14 {x y} {
    cut via1 $x $y
    cut via2 $x $y 0.2
    cut via3 $x $y 0.2
}

# metal1 up to metal3, with a metal2 pad large enough on its own
proc stack13 {x y} {
    cut via1 $x $y
    cut via2 $x $y 0.2
}

proc hline {layer x1 x2 y w} { paint_um $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vline {layer x y1 y2 w} { paint_um $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

proc port_label {name layer x y} {
    box [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# device cells

# Each kit device is drawn once in a cell of its own at the origin, then
# placed. geom reads the saved cell back: the source/drain contact columns
# and the gate contact rows, so that the wiring follows the generator.
proc device {name kind params} {
    if {[lsearch [cellname list allcells] $name] >= 0} { return }
    load $name -force
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
    save $name
    set ::geom($name) [read_geom $name]
}

proc read_geom {name} {
    set f [open $name.mag]
    set layer ""
    set g [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\w+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend g $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $f
    return $g
}

# centres of the diffusion contact columns, left to right, and their y span
proc columns {name} {
    set xs {}
    set ylo 1e9
    set yhi -1e9
    foreach r [dict get $::geom($name) ndiffc] {
        lassign $r x1 y1 x2 y2
        lappend xs [snap [expr {($x1 + $x2) / 2.0}]]
        set ylo [expr {min($ylo, $y1)}]
        set yhi [expr {max($yhi, $y2)}]
    }
    return [list [lsort -real -unique $xs] $ylo $yhi]
}

# y span of the gate contacts above (top) or below (bottom) the channel
proc gate_row {name side} {
    set ylo 1e9
    set yhi -1e9
    foreach r [dict get $::geom($name) polycont] {
        lassign $r x1 y1 x2 y2
        if {($side eq "top" && $y1 > 0) || ($side eq "bottom" && $y2 < 0)} {
            set ylo [expr {min($ylo, $y1)}]
            set yhi [expr {max($yhi, $y2)}]
        }
    }
    return [list [expr {$ylo - 0.025}] [expr {$yhi + 0.025}]]
}

# resistor heads: body centres and the y of the upper and lower contacts
proc heads {name} {
    set xs {}
    set top -1e9
    set bottom 1e9
    foreach r [dict get $::geom($name) polycont] {
        lassign $r x1 y1 x2 y2
        lappend xs [snap [expr {($x1 + $x2) / 2.0}]]
        set top [expr {max($top, ($y1 + $y2) / 2.0)}]
        set bottom [expr {min($bottom, ($y1 + $y2) / 2.0)}]
    }
    return [list [lsort -real -unique $xs] $top $bottom]
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# via2 from a contact column's metal2 to a metal3 strap at y, with the
# metal2 carried over from the column when the strap lies beyond it
proc drop {x ylo yhi y} {
    if {$y < $ylo} {
        vline metal2 $x [expr {$y - 0.15}] [expr {$ylo + 0.1}] 0.2
    } elseif {$y > $yhi} {
        vline metal2 $x [expr {$yhi - 0.1}] [expr {$y + 0.15}] 0.2
    }
    cut via2 $x $y
}

# A gate bar in poly over a row of gate contacts, ending in a contact to
# metal1 at xend. The short-channel devices keep their own metal1 pads,
# because a metal1 strap that low would sit too close to their columns.
proc gate_bar {x1 x2 ylo yhi xend} {
    set y [expr {($ylo + $yhi) / 2.0}]
    paint_um poly [expr {min($x1, $xend) - 0.2}] [expr {$y - 0.12}] [expr {max($x2, $xend) + 0.2}] [expr {$y + 0.12}]
    paint_um poly [expr {$xend - 0.2}] [expr {$y - 0.2}] [expr {$xend + 0.2}] [expr {$y + 0.2}]
    paint_um pc [expr {$xend - 0.13}] [expr {$y - 0.13}] [expr {$xend + 0.13}] [expr {$y + 0.13}]
    paint_um metal1 [expr {$xend - 0.17}] [expr {$y - 0.17}] [expr {$xend + 0.17}] [expr {$y + 0.17}]
    return $y
}

# The generator's own gate pads that the poly bar makes redundant are too
# small for metal1's minimum area: grow them away from the channel.
proc grow_pads {name xc yc side} {
    foreach r [dict get $::geom($name) polycont] {
        lassign $r x1 y1 x2 y2
        if {$side eq "top" && $y1 > 0} {
            paint_um metal1 [expr {$xc + $x1 - 0.05}] [expr {$yc + $y1 - 0.025}] [expr {$xc + $x2 + 0.05}] [expr {$yc + $y2 + 0.2}]
        } elseif {$side eq "bottom" && $y2 < 0} {
            paint_um metal1 [expr {$xc + $x1 - 0.05}] [expr {$yc + $y1 - 0.2}] [expr {$xc + $x2 + 0.05}] [expr {$yc + $y2 + 0.025}]
        }
    }
}

proc ptap_row {x1 x2 y} {
    box [snap $x1]um [snap [expr {$y - 0.15}]]um [snap $x2]um [snap [expr {$y + 0.15}]]um
    sg13g2::subconn_draw
}

# slice geometry, bottom to top (um from the slice's lower edge)

array set Y {
    vss_a 0.5  twin_sw 2.2  sw_t 3.6  res_t 8.5  src_t 13.55  leg_t 18.45
    vss_b 23.45  sw_n_row 25.25  sw_n 27.15  res_n 32.05  src_n 37.1  leg_n 42.0
    tail_n 46.95  pb_n 47.6  pa_n 48.2  sum_n 49.4  sum_p 50.2
    pb_p 51.4  pa_p 52.0  tail_p 53.0  leg_p 58.0  src_p 63.0  res_p 68.05
    sw_p 73.1  sw_p_row 74.85  vss_c 76.75  height 77.4
}

proc slice_width {k} { return [snap [expr {2.76 * $k + 2.9}]] }

proc make_devices {k} {
    device tp_pa sg13_lv_nmos {w 0.36 l 0.13 nf 1 guard 0 doports 0 topc 1 botc 0 viagate 0}
    device tp_pb sg13_lv_nmos {w 0.36 l 0.13 nf 1 guard 0 doports 0 topc 0 botc 1 viagate 0}
    device tp_leg[expr {2 * $k}] sg13_lv_nmos [list w 8 l 1 nf [expr {2 * $k}] guard 0 doports 0 viagate 0]
    device tp_res$k rppd [list w 1 l 8 nx $k bar 0 guard 0 doports 0]
    device tp_sel$k sg13_lv_nmos [list w 2 l 0.13 nf $k guard 0 doports 0 topc 1 botc 0 viagate 0]
    device tp_sgn$k sg13_lv_nmos [list w 2 l 0.13 nf $k guard 0 doports 0 topc 0 botc 1 viagate 0]
    device tp_selt$k sg13_lv_nmos [list w 1 l 0.13 nf $k guard 0 doports 0 topc 1 botc 0 viagate 0]
}

# even and odd contact columns of a placed device, as absolute x
proc split_columns {name xc} {
    lassign [columns $name] xs ylo yhi
    set even {}
    set odd {}
    set j 0
    foreach x $xs {
        if {$j % 2 == 0} { lappend even [expr {$xc + $x}] } else { lappend odd [expr {$xc + $x}] }
        incr j
    }
    return [list $even $odd $ylo $yhi]
}

proc drops {xs yc ylo yhi y} {
    foreach x $xs { drop $x [expr {$yc + $ylo}] [expr {$yc + $yhi}] $y }
}

# a metal3 strap over a set of columns
proc strap {xs y {w 0.3}} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$x2 - $x1 < 0.6} {
        set xm [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$xm - 0.3}]
        set x2 [expr {$xm + 0.3}]
    }
    hline metal3 $x1 $x2 $y $w
}

# Where a resistor head drops onto a strap that device columns also reach:
# onto the nearest column when a via beside it would be too close.
proc land {x columns} {
    set best $x
    set dmin 1e9
    foreach c $columns {
        if {abs($c - $x) < $dmin} {
            set dmin [expr {abs($c - $x)}]
            set best $c
        }
    }
    if {$dmin < 0.62} { return $best }
    return $x
}

# One slice: k units of one binary group of a tap, for both signs and the
# twin, in a column. The positive half sits above the summing straps and
# the negative half below, the twin at the bottom. Straps that every slice
# of a row shares (summing node, x_p and x_n, line, pos, neg, dum, vss) run
# from edge to edge, so abutted slices join them. Each slice carries its
# bit (b_i) and its complement (b_ib) down on metal4 to the row's bit bus.
proc slice {k} {
    global Y
    set cell tp_slice$k
    if {[lsearch [cellname list allcells] $cell] >= 0} { return $cell }
    make_devices $k
    set W [slice_width $k]
    set xc [expr {0.75 + (2.76 * $k + 0.3) / 2.0}]
    set wsw [expr {0.51 * $k + 0.3}]
    set xg [expr {0.9 + $wsw / 2.0}]
    set xs [expr {$xg + $wsw + 0.5}]
    set x_pos 0.4
    set x_bi [expr {2.76 * $k + 1.75}]
    set x_bib [expr {2.76 * $k + 2.45}]
    set leg tp_leg[expr {2 * $k}]
    foreach strap_name {src_t src_n src_p} { set columns_at($strap_name) [lindex [split_columns $leg $xc] 0] }
    set columns_at(sw_t) [lindex [split_columns tp_selt$k $xc] 0]
    set columns_at(sw_n) [lindex [split_columns tp_sel$k $xs] 0]
    set columns_at(sw_p) $columns_at(sw_n)
    load $cell -force

    # substrate ties and vss straps
    foreach y [list $Y(vss_a) $Y(vss_b) $Y(vss_c)] {
        ptap_row 0.3 [expr {$W - 0.3}] $y
        hline metal3 0 $W $y 0.5
        stack13 0.45 $y
    }

    # a substrate tie between the input pairs, whose metal1 runs through
    # so that the row's ends can take it to vss
    set y_mid [expr {($Y(sum_n) + $Y(sum_p)) / 2.0}]
    box 0.3um [snap [expr {$y_mid - 0.15}]]um [snap [expr {$W - 0.3}]]um [snap [expr {$y_mid + 0.15}]]um
    sg13g2::subconn_draw
    hline metal1 0 $W $y_mid 0.3

    # summing straps
    hline metal3 0 $W $Y(sum_n) 0.5
    hline metal3 0 $W $Y(sum_p) 0.5

    # twin switch: sw_t over vss, gate b_ib
    place tp_selt$k $xc $Y(twin_sw)
    lassign [split_columns tp_selt$k $xc] even odd ylo yhi
    drops $even $Y(twin_sw) $ylo $yhi $Y(sw_t)
    drops $odd $Y(twin_sw) $ylo $yhi $Y(vss_a)
    strap $even $Y(sw_t)
    lassign [gate_row tp_selt$k top] glo ghi
    set yb [gate_bar [expr {$xc - $wsw / 2.0}] [expr {$xc + $wsw / 2.0}] [expr {$Y(twin_sw) + $glo}] [expr {$Y(twin_sw) + $ghi}] $x_bib]
    grow_pads tp_selt$k $xc $Y(twin_sw) top
    stack14 $x_bib $yb
    vline metal4 $x_bib 0 [expr {$yb + 0.15}] 0.3

    # the three resistors and legs
    foreach {res lo hi leg src drain} [list \
            res_t sw_t src_t leg_t src_t {} \
            res_n sw_n src_n leg_n src_n tail_n \
            res_p src_p sw_p leg_p src_p tail_p] {
        place tp_res$k $xc $Y($res)
        lassign [heads tp_res$k] hx htop hbottom
        set landed($lo) {}
        set landed($hi) {}
        foreach x $hx {
            set x [expr {$xc + $x}]
            foreach end {lo hi} yh [list [expr {$Y($res) + $hbottom}] [expr {$Y($res) + $htop}]] {
                set ys $Y([set $end])
                set xd [land $x $columns_at([set $end])]
                if {$xd != $x} { hline metal2 [expr {min($x, $xd) - 0.15}] [expr {max($x, $xd) + 0.15}] $yh 0.3 }
                vline metal2 $xd [expr {min($ys, $yh) - 0.15}] [expr {max($ys, $yh) + 0.15}] 0.3
                cut via2 $xd $ys
                lappend landed([set $end]) $xd
            }
        }
        strap $landed($lo) $Y($lo)
        strap $landed($hi) $Y($hi)

        place tp_leg[expr {2 * $k}] $xc $Y($leg)
        lassign [split_columns tp_leg[expr {2 * $k}] $xc] even odd ylo yhi
        drops $even $Y($leg) $ylo $yhi $Y($src)
        strap $even $Y($src)
        if {$drain eq ""} {
            drops $odd $Y($leg) $ylo $yhi $Y($leg)
            hline metal3 0 $W $Y($leg) 0.5
        } else {
            drops $odd $Y($leg) $ylo $yhi $Y($drain)
            set tail_columns($drain) $odd
        }
        foreach side {top bottom} {
            lassign [gate_row tp_leg[expr {2 * $k}] $side] glo ghi
            paint_um metal1 0 [expr {$Y($leg) + $glo}] $W [expr {$Y($leg) + $ghi}]
        }
    }

    # switch rows: xsign on the left, gate pos or neg; xsel on the right, gate b_i
    foreach {row sw vss sign} [list sw_n_row sw_n vss_b neg sw_p_row sw_p vss_c pos] {
        set yr $Y($row)
        place tp_sgn$k $xg $yr
        place tp_sel$k $xs $yr
        lassign [split_columns tp_sgn$k $xg] g_even g_odd ylo yhi
        lassign [split_columns tp_sel$k $xs] s_even s_odd ylo2 yhi2
        drops $g_even $yr $ylo $yhi $Y($vss)
        drops $g_odd $yr $ylo $yhi $yr
        drops $s_odd $yr $ylo2 $yhi2 $yr
        drops $s_even $yr $ylo2 $yhi2 $Y($sw)
        strap [concat $g_odd $s_odd] $yr
        strap $s_even $Y($sw)
        lassign [gate_row tp_sgn$k bottom] glo ghi
        set yb [gate_bar [expr {$xg - $wsw / 2.0}] [expr {$xg + $wsw / 2.0}] [expr {$yr + $glo}] [expr {$yr + $ghi}] $x_pos]
        grow_pads tp_sgn$k $xg $yr bottom
        stack13 $x_pos $yb
        hline metal3 0 $W $yb 0.3
        lassign [gate_row tp_sel$k top] glo ghi
        set yb [gate_bar [expr {$xs - $wsw / 2.0}] [expr {$xs + $wsw / 2.0}] [expr {$yr + $glo}] [expr {$yr + $ghi}] $x_bi]
        grow_pads tp_sel$k $xs $yr top
        stack14 $x_bi $yb
        if {$row eq "sw_p_row"} { vline metal4 $x_bi 0 [expr {$yb + 0.15}] 0.3 }
    }

    # input pairs, x_n fingers 0.6 um below the x_p fingers so that each
    # gate strap passes clear of the other device's columns
    # The halves take their drains from opposite columns, so that drains
    # running to the summing straps from above and below never share an x.
    foreach {half pa pb tail a_drain b_drain ad bd} {n pa_n pb_n tail_n sum_p sum_n 0 1 p pa_p pb_p tail_p sum_n sum_p 1 0} {
        set tails $tail_columns($tail)
        for {set u 0} {$u < $k} {incr u} {
            set xu [expr {2.28 + 2.76 * $u}]
            set xa [expr {$xu - 0.52}]
            set xb [expr {$xu + 0.52}]
            place tp_pa $xa $Y($pa)
            place tp_pb $xb $Y($pb)
            lassign [columns tp_pa] cols ylo yhi
            drop [expr {$xa + [lindex $cols $ad]}] [expr {$Y($pa) + $ylo}] [expr {$Y($pa) + $yhi}] $Y($a_drain)
            drop [expr {$xa + [lindex $cols [expr {1 - $ad}]]}] [expr {$Y($pa) + $ylo}] [expr {$Y($pa) + $yhi}] $Y($tail)
            lappend tails [expr {$xa + [lindex $cols [expr {1 - $ad}]]}]
            lassign [columns tp_pb] cols ylo yhi
            drop [expr {$xb + [lindex $cols [expr {1 - $bd}]]}] [expr {$Y($pb) + $ylo}] [expr {$Y($pb) + $yhi}] $Y($tail)
            drop [expr {$xb + [lindex $cols $bd]}] [expr {$Y($pb) + $ylo}] [expr {$Y($pb) + $yhi}] $Y($b_drain)
            lappend tails [expr {$xb + [lindex $cols [expr {1 - $bd}]]}]

            # metal1 of the narrow fingers' columns grown to minimum area,
            # away from each finger's own gate contact
            lassign [columns tp_pa] a_cols a_lo
            foreach x $a_cols {
                paint_um metal1 [expr {$xa + $x - 0.13}] [expr {$Y($pa) + $a_lo - 0.16}] [expr {$xa + $x + 0.13}] [expr {$Y($pa) - 0.1}]
            }
            foreach x $cols {
                paint_um metal1 [expr {$xb + $x - 0.13}] [expr {$Y($pb) + 0.1}] [expr {$xb + $x + 0.13}] [expr {$Y($pb) + $yhi + 0.16}]
            }
        }
        strap $tails $Y($tail)
        lassign [gate_row tp_pa top] glo ghi
        paint_um metal1 0 [expr {$Y($pa) + $glo}] $W [expr {$Y($pa) + $ghi}]
        lassign [gate_row tp_pb bottom] glo ghi
        paint_um metal1 0 [expr {$Y($pb) + $glo}] $W [expr {$Y($pb) + $ghi}]
    }

    save $cell
    return $cell
}

# Half of the mirror's reference leg, in the positive half's rows of a
# one-unit slice: the leg's drain on line, both switches held on from the
# row's vdd track. Every strap that a row shares runs through it.
proc ref_slice {} {
    global Y
    set cell tp_ref
    if {[lsearch [cellname list allcells] $cell] >= 0} { return $cell }
    set k 1
    make_devices $k
    set W [slice_width $k]
    set xc [expr {0.75 + (2.76 * $k + 0.3) / 2.0}]
    set wsw [expr {0.51 * $k + 0.3}]
    set xg [expr {0.9 + $wsw / 2.0}]
    set xs [expr {$xg + $wsw + 0.5}]
    set x_bi [expr {2.76 * $k + 1.75}]
    set leg tp_leg2
    set columns_at(src_p) [lindex [split_columns $leg $xc] 0]
    set columns_at(sw_p) [lindex [split_columns tp_sel$k $xs] 0]
    load $cell -force

    # straps of the row
    foreach y [list $Y(vss_a) $Y(vss_b) $Y(vss_c)] {
        ptap_row 0.3 [expr {$W - 0.3}] $y
        hline metal3 0 $W $y 0.5
        stack13 0.45 $y
    }
    set y_mid [expr {($Y(sum_n) + $Y(sum_p)) / 2.0}]
    ptap_row 0.3 [expr {$W - 0.3}] $y_mid
    hline metal1 0 $W $y_mid 0.3
    foreach y [list $Y(sum_n) $Y(sum_p) $Y(leg_t)] { hline metal3 0 $W $y 0.5 }
    foreach row {sw_n_row sw_p_row} {
        lassign [gate_row tp_sgn$k bottom] glo ghi
        hline metal3 0 $W [expr {$Y($row) + ($glo + $ghi) / 2.0}] 0.3
    }
    foreach l {leg_t leg_n leg_p} {
        foreach side {top bottom} {
            lassign [gate_row $leg $side] glo ghi
            paint_um metal1 0 [expr {$Y($l) + $glo}] $W [expr {$Y($l) + $ghi}]
        }
    }
    foreach pa {pa_n pa_p} pb {pb_n pb_p} {
        lassign [gate_row tp_pa top] glo ghi
        paint_um metal1 0 [expr {$Y($pa) + $glo}] $W [expr {$Y($pa) + $ghi}]
        lassign [gate_row tp_pb bottom] glo ghi
        paint_um metal1 0 [expr {$Y($pb) + $glo}] $W [expr {$Y($pb) + $ghi}]
    }

    # leg, drain onto the line strap under it
    place $leg $xc $Y(leg_p)
    lassign [split_columns $leg $xc] even odd ylo yhi
    drops $even $Y(leg_p) $ylo $yhi $Y(src_p)
    strap $even $Y(src_p)
    lassign [gate_row $leg bottom] glo ghi
    foreach x $odd {
        vline metal2 $x [expr {$Y(leg_p) + $glo}] [expr {$Y(leg_p) + $ylo + 0.1}] 0.2
        paint_um via1 [expr {$x - 0.2}] [expr {$Y(leg_p) + $glo}] [expr {$x + 0.2}] [expr {$Y(leg_p) + $ghi}]
    }

    # resistor
    place tp_res$k $xc $Y(res_p)
    lassign [heads tp_res$k] hx htop hbottom
    foreach x $hx {
        set x [expr {$xc + $x}]
        foreach end {src_p sw_p} yh [list [expr {$Y(res_p) + $hbottom}] [expr {$Y(res_p) + $htop}]] {
            set xd [land $x $columns_at($end)]
            if {$xd != $x} { hline metal2 [expr {min($x, $xd) - 0.15}] [expr {max($x, $xd) + 0.15}] $yh 0.3 }
            vline metal2 $xd [expr {min($Y($end), $yh) - 0.15}] [expr {max($Y($end), $yh) + 0.15}] 0.3
            cut via2 $xd $Y($end)
            lappend landed($end) $xd
        }
    }
    strap $landed(src_p) $Y(src_p)

    # the two switches, both gated from one bar
    set yr $Y(sw_p_row)
    place tp_sel$k $xg $yr
    place tp_sel$k $xs $yr
    lassign [split_columns tp_sel$k $xg] g_even g_odd ylo yhi
    lassign [split_columns tp_sel$k $xs] s_even s_odd
    drops $g_even $yr $ylo $yhi $Y(vss_c)
    drops $g_odd $yr $ylo $yhi $yr
    drops $s_odd $yr $ylo $yhi $yr
    drops $s_even $yr $ylo $yhi $Y(sw_p)
    strap [concat $g_odd $s_odd] $yr
    strap [concat $s_even $landed(sw_p)] $Y(sw_p)
    lassign [gate_row tp_sel$k top] glo ghi
    set yb [gate_bar [expr {$xg - $wsw / 2.0}] [expr {$xs + $wsw / 2.0}] [expr {$yr + $glo}] [expr {$yr + $ghi}] $x_bi]
    grow_pads tp_sel$k $xg $yr top
    grow_pads tp_sel$k $xs $yr top
    stack14 $x_bi $yb
    vline metal4 $x_bi 0 [expr {$yb + 0.15}] 0.3

    save $cell
    return $cell
}

# End column of a row: a one-unit slice's input fingers and legs as
# dummies, every terminal on vss through metal1 over the whole device, and
# a metal2 spine to the vss straps. The row's straps run through, those on
# metal1 at the dummies' gate heights (x_p and x_n at the left end, line at
# the right) lifted to metal4 across the column.
proc dummy_column {side} {
    global Y vdd_track
    set cell tp_dummy_$side
    if {[lsearch [cellname list allcells] $cell] >= 0} { return $cell }
    make_devices 1
    set W [slice_width 1]
    set xc [expr {0.75 + (2.76 + 0.3) / 2.0}]
    set x_spine 4.6
    load $cell -force

    foreach y [list $Y(vss_a) $Y(vss_b) $Y(vss_c)] {
        ptap_row 0.3 [expr {$W - 0.3}] $y
        hline metal3 0 $W $y 0.5
        stack13 0.45 $y
        cut via2 $x_spine $y
    }
    set y_mid [expr {($Y(sum_n) + $Y(sum_p)) / 2.0}]
    ptap_row 0.3 [expr {$W - 0.3}] $y_mid
    hline metal1 0 $W $y_mid 0.3
    foreach y [list $Y(sum_n) $Y(sum_p) $Y(leg_t)] { hline metal3 0 $W $y 0.5 }
    foreach row {sw_n_row sw_p_row} {
        lassign [gate_row tp_sgn1 bottom] glo ghi
        hline metal3 0 $W [expr {$Y($row) + ($glo + $ghi) / 2.0}] 0.3
    }
    for {set t 0} {$t <= $vdd_track} {incr t} { hline metal3 0 $W [band_y $t] 0.3 }
    vline metal2 $x_spine $Y(vss_a) $Y(vss_c) 0.3

    # dummy legs
    lassign [gate_row tp_leg2 top] tlo thi
    lassign [gate_row tp_leg2 bottom] blo bhi
    foreach l {leg_t leg_n leg_p} {
        place tp_leg2 $xc $Y($l)
        paint_um metal1 [expr {$xc - 1.53}] [expr {$Y($l) + $blo}] [expr {$xc + 1.53}] [expr {$Y($l) + $thi}]
        foreach yg [list [expr {$Y($l) + ($tlo + $thi) / 2.0}] [expr {$Y($l) + ($blo + $bhi) / 2.0}]] {
            hline metal1 $xc [expr {$x_spine + 0.2}] $yg 0.21
            paint_um via1 [expr {$x_spine - 0.2}] [expr {$yg - 0.105}] [expr {$x_spine + 0.2}] [expr {$yg + 0.105}]
        }
    }

    # dummy input fingers
    foreach pa {pa_n pa_p} pb {pb_n pb_p} {
        set xa [expr {2.28 - 0.52}]
        set xb [expr {2.28 + 0.52}]
        place tp_pa $xa $Y($pa)
        place tp_pb $xb $Y($pb)
        foreach x [lindex [columns tp_pa] 0] {
            paint_um metal2 [expr {$xa + $x - 0.15}] [expr {$Y($pa) - 0.36}] [expr {$xa + $x + 0.15}] [expr {$Y($pa) + 0.14}]
            paint_um metal2 [expr {$xb + $x - 0.15}] [expr {$Y($pb) - 0.14}] [expr {$xb + $x + 0.15}] [expr {$Y($pb) + 0.36}]
        }
        lassign [gate_row tp_pa top] glo ghi
        paint_um metal1 [expr {$xa - 0.4}] [expr {$Y($pa) - 0.36}] [expr {$xa + 0.4}] [expr {$Y($pa) + $ghi}]
        hline metal1 $xa [expr {$x_spine + 0.2}] [expr {$Y($pa) + ($glo + $ghi) / 2.0}] 0.21
        paint_um via1 [expr {$x_spine - 0.2}] [expr {$Y($pa) + $glo}] [expr {$x_spine + 0.2}] [expr {$Y($pa) + $ghi}]
        lassign [gate_row tp_pb bottom] glo ghi
        paint_um metal1 [expr {$xb - 0.4}] [expr {$Y($pb) + $glo}] [expr {$xb + 0.4}] [expr {$Y($pb) + 0.36}]
        hline metal1 $xb [expr {$x_spine + 0.2}] [expr {$Y($pb) + ($glo + $ghi) / 2.0}] 0.21
        paint_um via1 [expr {$x_spine - 0.2}] [expr {$Y($pb) + $glo}] [expr {$x_spine + 0.2}] [expr {$Y($pb) + $ghi}]
    }

    # the row's metal1 straps across the column on metal4
    if {$side eq "l"} {
        set lifted {}
        foreach pa {pa_n pa_p} pb {pb_n pb_p} {
            lassign [gate_row tp_pa top] glo ghi
            lappend lifted [expr {$Y($pa) + ($glo + $ghi) / 2.0}] [expr {$ghi - $glo}]
            lassign [gate_row tp_pb bottom] glo ghi
            lappend lifted [expr {$Y($pb) + ($glo + $ghi) / 2.0}] [expr {$ghi - $glo}]
        }
    } else {
        set lifted {}
        foreach l {leg_t leg_n leg_p} {
            foreach g [list [list $tlo $thi] [list $blo $bhi]] {
                lassign $g glo ghi
                lappend lifted [expr {$Y($l) + ($glo + $ghi) / 2.0}] [expr {$ghi - $glo}]
            }
        }
    }
    foreach {y h} $lifted {
        hline metal1 0 0.45 $y $h
        hline metal1 [expr {$W - 0.45}] $W $y $h
        stack14 0.25 $y
        stack14 [expr {$W - 0.25}] $y
        hline metal4 0.05 [expr {$W - 0.05}] $y 0.4
    }

    save $cell
    return $cell
}

# bit bus under each row: one metal3 track per bit and per complement,
# and a vdd track for the reference's switches
proc band_y {track} { return [expr {-0.6 - 0.6 * $track}] }
set vdd_track 12

# A tap row: the halves of each binary group on either side of bit 0, so
# that every group shares its centroid with the row's. Each slice takes
# its bit and complement from the band through its metal4 tracks. The main
# row holds the mirror's reference, in two halves either side of bit 0.
proc tap_row {name} {
    global Y vdd_track
    set cell tp_row_$name
    if {[lsearch [cellname list allcells] $cell] >= 0} { return $cell }
    set order {5 4 3 2 1 0 1 2 3 4 5}
    if {$name eq "0"} { set order {5 4 3 2 1 ref 0 ref 1 2 3 4 5} }
    foreach bit $order {
        if {$bit eq "ref"} { ref_slice } else { slice [expr {$bit == 0 ? 1 : 1 << ($bit - 1)}] }
    }
    dummy_column l
    dummy_column r
    load $cell -force
    place tp_dummy_l 0 0
    set x [slice_width 1]
    foreach bit $order {
        if {$bit eq "ref"} {
            place tp_ref $x 0
            set x_bi [expr {$x + 2.76 + 1.75}]
            vline metal4 $x_bi [expr {[band_y $vdd_track] - 0.2}] 0.1 0.3
            cut via3 $x_bi [band_y $vdd_track]
            set x [expr {$x + [slice_width 1]}]
            continue
        }
        set k [expr {$bit == 0 ? 1 : 1 << ($bit - 1)}]
        place tp_slice$k $x 0
        set x_bi [expr {$x + 2.76 * $k + 1.75}]
        set x_bib [expr {$x + 2.76 * $k + 2.45}]
        vline metal4 $x_bi [expr {[band_y $bit] - 0.2}] 0.1 0.3
        cut via3 $x_bi [band_y $bit]
        vline metal4 $x_bib [expr {[band_y [expr {$bit + 6}]] - 0.2}] 0.1 0.3
        cut via3 $x_bib [band_y [expr {$bit + 6}]]
        set x [expr {$x + [slice_width $k]}]
    }
    for {set t 0} {$t <= $vdd_track} {incr t} { hline metal3 0 $x [band_y $t] 0.3 }
    place tp_dummy_r $x 0
    set x [expr {$x + [slice_width 1]}]
    save $cell
    set ::row_width($name) $x
    return $cell
}

# the block

# The rows sit one above the other, pre-cursor tap at the top, each with
# its head of bit inverters on the left, where the tap inputs arrive. At
# the right end the rows' summing straps meet on two metal4 spines, and the
# summing load with the common-mode loop sits beyond them, next to the
# slicers. line runs on metal2 down the rows' right ends to the load.
set load_pins [draw_load]
foreach name {p 0 m} { tap_row $name }
tap_head
load tp_head
select top cell
lassign [box values] head_llx
set head_width [expr {-$head_llx * 0.005}]

set row_pitch 87.5
set x0 $head_width
proc row_y {r} { return [expr {9.0 + $r * $::row_pitch}] }
set xr [expr {$x0 + max($row_width(p), $row_width(0), $row_width(m))}]
set x_line [expr {$xr + 0.6}]
set x_sum_n [expr {$xr + 1.5}]
set x_sum_p [expr {$xr + 2.4}]
set x_load [expr {$xr + 5.0}]
set x_vss [expr {$x0 - $head_width + 0.5}]
set x_vdd [expr {$x0 - $head_width + 1.4}]

load ffe_taps -force
set line_ys {}
foreach name {p 0 m} r {0 1 2} {
    set y [row_y $r]
    place tp_row_$name $x0 $y
    place tp_head $x0 $y
    set xe [expr {$x0 + $row_width($name)}]

    # line straps into the metal2 line down the right ends
    foreach l {leg_t leg_n leg_p} {
        foreach side {top bottom} {
            lassign [gate_row tp_leg2 $side] glo ghi
            set yl [expr {$y + $Y($l) + ($glo + $ghi) / 2.0}]
            paint_um metal1 [expr {$xe - 0.1}] [expr {$y + $Y($l) + $glo}] [expr {$x_line + 0.2}] [expr {$y + $Y($l) + $ghi}]
            paint_um via1 [expr {$x_line - 0.2}] [expr {$y + $Y($l) + $glo}] [expr {$x_line + 0.2}] [expr {$y + $Y($l) + $ghi}]
            lappend line_ys $yl
        }
    }

    # summing straps onto their spines
    hline metal3 [expr {$xe - 0.1}] [expr {$x_sum_n + 0.3}] [expr {$y + $Y(sum_n)}] 0.5
    cut via3 $x_sum_n [expr {$y + $Y(sum_n)}] 0.2
    hline metal3 [expr {$xe - 0.1}] [expr {$x_sum_p + 0.3}] [expr {$y + $Y(sum_p)}] 0.5
    cut via3 $x_sum_p [expr {$y + $Y(sum_p)}] 0.2

    # supply rails through the head, joined from row to row, and the
    # reference switches' vdd track
    vline metal4 $x_vss [expr {$y - 9.0}] [expr {$y + $row_pitch - 8.9}] 0.6
    vline metal4 $x_vdd [expr {$y - 9.0}] [expr {$y + $row_pitch - 8.9}] 0.6
    hline metal3 [expr {$x_vdd - 0.3}] [expr {$x0 + 0.1}] [expr {$y + [band_y $vdd_track]}] 0.3
    cut via3 $x_vdd [expr {$y + [band_y $vdd_track]}] 0.2
}
vline metal2 $x_line [tcl::mathfunc::min {*}$line_ys] [tcl::mathfunc::max {*}$line_ys] 0.3
vline metal4 $x_sum_n [expr {[row_y 0] + $Y(sum_n) - 0.2}] [expr {[row_y 2] + $Y(sum_n) + 0.2}] 0.6
vline metal4 $x_sum_p [expr {[row_y 0] + $Y(sum_p) - 0.2}] [expr {[row_y 2] + $Y(sum_p) + 0.2}] 0.6

# summing load, its sum_n pin level with the main row's sum_n strap
set y_load [expr {[row_y 1] + $Y(sum_n) - [dict get $load_pins sum_n]}]
place ffe_taps_load $x_load $y_load
proc load_y {pin} { return [expr {$::y_load + [dict get $::load_pins $pin]}] }
hline metal3 [expr {$x_sum_n - 0.3}] [expr {$x_load + 0.2}] [load_y sum_n] 0.4
hline metal3 [expr {$x_sum_p - 0.3}] [expr {$x_load + 0.2}] [load_y sum_p] 0.4
cut via3 $x_sum_p [load_y sum_p] 0.2
cut via2 $x_line [load_y line] 0.2
hline metal3 [expr {$x_line - 0.3}] [expr {$x_load + 0.2}] [load_y line] 0.4

# supplies to the load on metal5 over the rows
foreach pin {vss vdd} x_rail [list $x_vss $x_vdd] {
    set yp [load_y $pin]
    hline metal3 [expr {$x_load - 1.5}] [expr {$x_load + 0.2}] $yp 0.8
    cut via3 [expr {$x_load - 1.1}] $yp 0.3
    cut via4 [expr {$x_load - 1.1}] $yp 0.3
    cut via4 $x_rail $yp 0.3
    hline metal5 [expr {$x_rail - 0.3}] [expr {$x_load - 0.8}] $yp 0.8
}

# ports
foreach pin {nbias pbias} {
    hline metal3 [expr {$x_load - 1.0}] [expr {$x_load + 0.2}] [load_y $pin] 0.4
    port_label $pin metal3 [expr {$x_load - 0.8}] [load_y $pin]
}
port_label sum_p metal3 [expr {$x_load + 65.9}] [load_y sum_p]
port_label sum_n metal3 [expr {$x_load + 65.9}] [load_y sum_n]
port_label vss metal4 $x_vss [expr {[row_y 0] - 8.5}]
port_label vdd metal4 $x_vdd [expr {[row_y 0] - 8.5}]
foreach name {p 0 m} r {0 1 2} prefix {cp c0 cm} x {xp x0 xm} {
    set y [row_y $r]
    for {set b 0} {$b < 6} {incr b} { port_label $prefix$b metal3 0.1 [expr {$y + [band_y $b]}] }
    port_label ${prefix}_neg metal3 0.1 [expr {$y + $head_neg_y}]
    port_label ${x}_p $head_x_layer 0.1 [expr {$y + $head_x_p_y}]
    port_label ${x}_n $head_x_layer 0.1 [expr {$y + $head_x_n_y}]
}

save ffe_taps
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
