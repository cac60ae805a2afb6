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

# The substrate ties every column of a row carries: three vss straps over
# tie rows, and a tie row between the input pairs whose metal1 runs through
# so that the row's ends can take it to vss.
proc substrate_ties {W} {
    global Y
    foreach y [list $Y(vss_a) $Y(vss_b) $Y(vss_c)] {
        ptap_row 0.3 [expr {$W - 0.3}] $y
        hline metal3 0 $W $y 0.5
        stack13 0.45 $y
    }
    set y_mid [expr {($Y(sum_n) + $Y(sum_p)) / 2.0}]
    ptap_row 0.3 [expr {$W - 0.3}] $y_mid
    hline metal1 0 $W $y_mid 0.3
}

# Where a row's shared gate straps run, from the gate contacts of the
# device cells (made by make_devices 1): x_p, x_n and line on metal1 as
# lists of {y height}, neg and pos on metal3 as a y each.
proc row_straps {} {
    global Y
    set straps [dict create]
    foreach {net cell side rows} {x_p tp_pa top {pa_n pa_p} x_n tp_pb bottom {pb_n pb_p}
            line tp_leg2 bottom {leg_t leg_n leg_p} line tp_leg2 top {leg_t leg_n leg_p}} {
        lassign [gate_row $cell $side] lo hi
        foreach row $rows { dict lappend straps $net [list [expr {$Y($row) + ($lo + $hi) / 2.0}] [expr {$hi - $lo}]] }
    }
    lassign [gate_row tp_sgn1 bottom] lo hi
    dict set straps neg [expr {$Y(sw_n_row) + ($lo + $hi) / 2.0}]
    dict set straps pos [expr {$Y(sw_p_row) + ($lo + $hi) / 2.0}]
    return $straps
}

# the metal3 straps every column of a row carries: sum_n, sum_p, dum, neg and pos
proc metal3_straps {W} {
    global Y
    hline metal3 0 $W $Y(sum_n) 0.4
    hline metal3 0 $W $Y(sum_p) 0.4
    hline metal3 0 $W $Y(leg_t) 0.5
    foreach net {neg pos} { hline metal3 0 $W [dict get [row_straps] $net] 0.3 }
}

# slice geometry, bottom to top (um from the slice's lower edge)

array set Y {
    vss_a 0.5  twin_sw 2.2  sw_t 3.6  res_t 8.5  src_t 13.55  leg_t 18.45
    vss_b 23.45  sw_n_row 25.25  sw_n 27.15  res_n 32.05  src_n 37.1  leg_n 42.0
    tail_n 46.95  pb_n 47.6  pa_n 48.2  sum_n 49.2  sum_p 51.0
    pb_p 52.2  pa_p 52.8  tail_p 53.8  leg_p 58.8  src_p 63.8  res_p 68.85
    sw_p 73.9  sw_p_row 75.65  vss_c 77.55  height 78.2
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
    make_devices 1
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

    substrate_ties $W
    metal3_straps $W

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
        lassign [gate_row tp_sel$k top] glo ghi
        set yb [gate_bar [expr {$xs - $wsw / 2.0}] [expr {$xs + $wsw / 2.0}] [expr {$yr + $glo}] [expr {$yr + $ghi}] $x_bi]
        grow_pads tp_sel$k $xs $yr top
        stack14 $x_bi $yb
        if {$row eq "sw_p_row"} { vline metal4 $x_bi 0 [expr {$yb + 0.15}] 0.3 }
    }

    # input pairs, x_n fingers 0.6 um below the x_p fingers so that each
    # gate strap passes clear of the other device's columns
    # The positive half has its x_p and x_n fingers in swapped places, and
    # each finger takes its drain from the column that keeps the two long
    # drops of a unit (those that cross the other summing strap) 1.55 um
    # apart. Drops from above and below never share an x.
    foreach {half pa pb tail a_drain b_drain ad bd side} {n pa_n pb_n tail_n sum_p sum_n 0 0 -1 p pa_p pb_p tail_p sum_n sum_p 1 1 1} {
        set tails $tail_columns($tail)
        for {set u 0} {$u < $k} {incr u} {
            set xu [expr {2.28 + 2.76 * $u}]
            set xa [expr {$xu + 0.52 * $side}]
            set xb [expr {$xu - 0.52 * $side}]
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
    substrate_ties $W
    metal3_straps $W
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

    substrate_ties $W
    metal3_straps $W
    foreach y [list $Y(vss_a) $Y(vss_b) $Y(vss_c)] { cut via2 $x_spine $y }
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
    set straps [row_straps]
    set lifted [expr {$side eq "l" ? [concat [dict get $straps x_p] [dict get $straps x_n]] : [dict get $straps line]}]
    foreach strap $lifted {
        lassign $strap y h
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

# summing load, common-mode loop and the mirror's reference current

proc draw_load {} {
    # Cell 66.0 x 197.0 um, origin at the lower left. Pins on metal3 at x = 0
    # (centre y, width): vss 0.40 (0.8), nbias 4.35 (0.4), vdd 24.50 (0.8),
    # pbias 52.95 (0.4), line 62.15 (0.4), sum_n 70.10 (0.4), sum_p 72.70 (0.4).
    # sum_n and sum_p run through to x = 66.0 at the same heights.

    # drawing helpers, kept local so that sourcing leaves only this proc
    set rect {{layer x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }}
    set via2 {{x y} {
        box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
        paint via2
    }}
    set via3 {{x y} {
        box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
        paint via3
        box [expr {$x - 0.2}]um [expr {$y - 0.25}]um [expr {$x + 0.2}]um [expr {$y + 0.25}]um
        paint metal4
    }}
    # horizontal metal3 track, 0.4 um
    set track {{x1 x2 y} {
        box ${x1}um [expr {$y - 0.2}]um ${x2}um [expr {$y + 0.2}]um
        paint metal3
    }}
    # vertical metal4 trunk, 0.4 um
    set trunk {{x y1 y2} {
        box [expr {$x - 0.2}]um ${y1}um [expr {$x + 0.2}]um ${y2}um
        paint metal4
    }}

    # devices
    # Each device sits in a cell of its own because the generators draw at the
    # cell origin. gate_to_polycont 0.30 moves the gate contacts away from the
    # diffusion: the default leaves them 0.09 um off Activ, and the kit's deck
    # wants 0.14 (Cnt.e).
    # load, then empty: load reads any .mag of that name left from an earlier run
    set fresh {{name} {
        load $name -force
        select top cell
        select area
        delete
        box values 0 0 0 0
    }}
    set mos {{name kind params} {
        upvar fresh fresh
        apply $fresh $name
        sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] {guard 0 doports 0 gate_to_polycont 0.30} $params]
        save $name
    }}
    set res {{name kind params} {
        upvar fresh fresh
        apply $fresh $name
        sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] {guard 0 doports 0 bar 0} $params]
        save $name
    }}
    apply $mos ld_nref sg13_lv_nmos {w 2 l 1 nf 2}
    apply $mos ld_namt sg13_lv_nmos {w 2 l 1 nf 8}
    apply $mos ld_m12 sg13_lv_nmos {w 2 l 2 nf 2}
    apply $mos ld_mn sg13_lv_nmos {w 2 l 1 nf 5}
    apply $mos ld_md sg13_lv_pmos {w 2 l 0.18 nf 1}
    apply $mos ld_mx sg13_lv_pmos {w 5 l 0.5 nf 2}
    apply $mos ld_m34 sg13_lv_pmos {w 5 l 0.5 nf 4}
    apply $mos ld_pvx sg13_lv_pmos {w 4 l 1 nf 2}
    apply $mos ld_pturn sg13_lv_pmos {w 8 l 1 nf 4}
    apply $mos ld_ps sg13_lv_pmos {w 7.5 l 0.18 nf 16}
    apply $mos ld_psd sg13_lv_pmos {w 7.5 l 0.18 nf 1}
    apply $res ld_rppd rppd {w 2 l 7}
    apply $res ld_rhigh rhigh {w 0.5 l 12}
    apply $res ld_rhigh_sense rhigh {w 0.5 l 15}
    apply $fresh ld_cap
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 30 l 30 doports 0}]
    save ld_cap

    apply $fresh ffe_taps_load

    # floorplan
    # Supply trunks and one metal4 trunk per shared net run up the left side.
    # Every device column reaches its net on a metal3 track and a via3 onto
    # that trunk, so metal3 runs east-west and metal4 north-south only.
    set width 66.0
    set vss_x1 0.5
    set vss_x2 2.5
    set vdd_x1 3.0
    set vdd_x2 5.0
    set i 0
    foreach net {vx ref cms turn vamp ct o1 od n2 pg} {
        set at($net) [expr {6.0 + 0.9 * $i}]
        incr i
    }
    set left 17.0
    # every via3 onto a trunk, for the trunk's extent
    foreach net [array names at] { set span($net) {} }

    # track to a trunk: metal3 from the trunk to x2, via3 at the trunk
    set to_trunk {{net x2 y} {
        upvar at at span span vss_x1 vss_x1 vss_x2 vss_x2 vdd_x1 vdd_x1 vdd_x2 vdd_x2 track track via3 via3
        if {$net eq "vss" || $net eq "vdd"} {
            set x1 [set ${net}_x1]
            set x2s [set ${net}_x2]
            apply $track $x1 $x2 $y
            box [expr {$x1 + 0.1}]um [expr {$y - 0.1}]um [expr {$x2s - 0.1}]um [expr {$y + 0.1}]um
            paint via3
        } else {
            apply $track [expr {$at($net) - 0.3}] $x2 $y
            apply $via3 $at($net) $y
            lappend span($net) $y
        }
    }}

    # tap rail: metal1 to metal3 over a substrate or well tie, 0.8 um tall
    set rail {{net y x1 x2 tap} {
        upvar vss_x1 vss_x1 vss_x2 vss_x2 vdd_x1 vdd_x1 vdd_x2 vdd_x2 left left
        set start [set ${net}_x1]
        box ${start}um ${y}um ${x2}um [expr {$y + 0.8}]um
        paint metal3
        box [expr {$start + 0.1}]um [expr {$y + 0.3}]um [expr {[set ${net}_x2] - 0.1}]um [expr {$y + 0.5}]um
        paint via3
        box ${left}um [expr {$y + 0.3}]um ${x2}um [expr {$y + 0.5}]um
        paint via2
        paint via1
        box ${left}um ${y}um ${x2}um [expr {$y + 0.8}]um
        paint metal1
        paint metal2
        if {$tap eq "p"} {
            box [expr {$left + 0.3}]um [expr {$y + 0.25}]um [expr {$x2 - 0.3}]um [expr {$y + 0.55}]um
            sg13g2::subconn_draw
        } else {
            box [expr {$left + 0.3}]um [expr {$y + 0.25}]um [expr {$x2 - 0.3}]um [expr {$y + 0.55}]um
            paint nsc
            box grow c 0.07um
            paint nsd
        }
    }}

    # MOS row: place, and return the column and finger x lists
    # Columns sit at (k - nf/2) * (L + 0.38) from the centre, strips span
    # +-(W/2 - 0.03) and gate pads have their centre at +-(W/2 + 0.3).
    set place {{cell cx cy nf l} {
        getcell $cell child 0 0 parent ${cx}um ${cy}um
        set pitch [expr {$l + 0.38}]
        set cols {}
        set fingers {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend cols [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend fingers [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
        }
        return [list $cols $fingers]
    }}
    # gate strap in metal1 over the pads of every finger, top and bottom
    set strap {{x1 x2 cy w} {
        foreach side {1 -1} {
            set y1 [expr {$cy + $side * ($w / 2.0 + 0.195)}]
            set y2 [expr {$cy + $side * ($w / 2.0 + 0.405)}]
            box ${x1}um [expr {min($y1, $y2)}]um ${x2}um [expr {max($y1, $y2)}]um
            paint metal1
        }
    }}
    # small gate pads (L under 1 um) grow outward to meet the metal2 area rule
    set pads {{fingers cy w} {
        foreach x $fingers {
            foreach side {1 -1} {
                set y1 [expr {$cy + $side * ($w / 2.0 + 0.155)}]
                set y2 [expr {$cy + $side * ($w / 2.0 + 0.905)}]
                box [expr {$x - 0.1}]um [expr {min($y1, $y2)}]um [expr {$x + 0.1}]um [expr {max($y1, $y2)}]um
                paint metal2
            }
        }
    }}

    set y 0.0

    # nmos rows

    apply $rail vss $y 0 [expr {$left + 14.0}] p
    set vss_pin [expr {$y + 0.4}]
    apply $rect metal3 0 $y $vss_x1 [expr {$y + 0.8}]
    set bottom_rail $y

    # xnin and xnvx: turn | vss | vx, gates nbias and vx
    set cy [expr {$y + 0.8 + 0.3 + 1.0 + 0.95}]
    lassign [apply $place ld_nref [expr {$left + 2.0}] $cy 2 1.0] cols fingers
    lassign $cols c0 c1 c2
    lassign $fingers f0 f1
    apply $via2 $c0 [expr {$cy - 0.65}]
    apply $to_trunk turn [expr {$c0 + 0.3}] [expr {$cy - 0.65}]
    apply $via2 $c1 $cy
    apply $to_trunk vss [expr {$c1 + 0.3}] $cy
    apply $via2 $c2 [expr {$cy + 0.65}]
    apply $to_trunk vx [expr {$c2 + 0.3}] [expr {$cy + 0.65}]
    apply $via2 $f0 [expr {$cy + 1.3}]
    apply $track 0 [expr {$f0 + 0.3}] [expr {$cy + 1.3}]
    set nbias_pin [expr {$cy + 1.3}]
    apply $via2 $f1 [expr {$cy - 1.3}]
    apply $to_trunk vx [expr {$f1 + 0.3}] [expr {$cy - 1.3}]
    set y [expr {$cy + 1.0 + 1.45}]
    apply $rail vss $y 0 [expr {$left + 14.0}] p

    # xnam and xmt: vss vamp vss vamp vss ct vss ct vss, gates vamp
    set cy [expr {$y + 0.8 + 0.3 + 1.0 + 0.95}]
    lassign [apply $place ld_namt [expr {$left + 6.0}] $cy 8 1.0] cols fingers
    apply $strap [expr {[lindex $fingers 0] - 0.4}] [expr {[lindex $fingers end] + 0.4}] $cy 2.0
    foreach k {0 2 4 6 8} { apply $via2 [lindex $cols $k] $cy }
    apply $to_trunk vss [expr {[lindex $cols 8] + 0.3}] $cy
    foreach k {5 7} { apply $via2 [lindex $cols $k] [expr {$cy - 0.65}] }
    apply $to_trunk ct [expr {[lindex $cols 7] + 0.3}] [expr {$cy - 0.65}]
    foreach k {1 3} { apply $via2 [lindex $cols $k] [expr {$cy + 0.65}] }
    apply $to_trunk vamp [expr {[lindex $cols 3] + 0.3}] [expr {$cy + 0.65}]
    apply $via2 [lindex $fingers 0] [expr {$cy + 1.3}]
    apply $to_trunk vamp [expr {[lindex $fingers 0] + 0.3}] [expr {$cy + 1.3}]
    set y [expr {$cy + 1.0 + 1.45}]
    apply $rail vss $y 0 [expr {$left + 14.0}] p

    # xm1 and xm2, one diffusion round the shared tail: o1 | ct | od
    set cy [expr {$y + 0.8 + 0.3 + 1.0 + 0.95}]
    lassign [apply $place ld_m12 [expr {$left + 3.0}] $cy 2 2.0] cols fingers
    lassign $cols c0 c1 c2
    lassign $fingers f0 f1
    apply $via2 $c0 [expr {$cy - 0.65}]
    apply $to_trunk o1 [expr {$c0 + 0.3}] [expr {$cy - 0.65}]
    apply $via2 $c1 $cy
    apply $to_trunk ct [expr {$c1 + 0.3}] $cy
    apply $via2 $c2 [expr {$cy + 0.65}]
    apply $to_trunk od [expr {$c2 + 0.3}] [expr {$cy + 0.65}]
    apply $via2 $f0 [expr {$cy + 1.3}]
    apply $to_trunk ref [expr {$f0 + 0.3}] [expr {$cy + 1.3}]
    apply $via2 $f1 [expr {$cy - 1.3}]
    apply $to_trunk cms [expr {$f1 + 0.3}] [expr {$cy - 1.3}]
    set y [expr {$cy + 1.0 + 1.45}]
    apply $rail vss $y 0 [expr {$left + 14.0}] p

    # xmn3 and xmn2: vss pg vss pg vss n2, gates n2
    set cy [expr {$y + 0.8 + 0.3 + 1.0 + 0.95}]
    lassign [apply $place ld_mn [expr {$left + 4.0}] $cy 5 1.0] cols fingers
    apply $strap [expr {[lindex $fingers 0] - 0.4}] [expr {[lindex $fingers end] + 0.4}] $cy 2.0
    foreach k {0 2 4} { apply $via2 [lindex $cols $k] $cy }
    apply $to_trunk vss [expr {[lindex $cols 4] + 0.3}] $cy
    foreach k {1 3} { apply $via2 [lindex $cols $k] [expr {$cy - 0.65}] }
    apply $to_trunk pg [expr {[lindex $cols 3] + 0.3}] [expr {$cy - 0.65}]
    apply $via2 [lindex $cols 5] [expr {$cy + 0.65}]
    apply $to_trunk n2 [expr {[lindex $cols 5] + 0.3}] [expr {$cy + 0.65}]
    apply $via2 [lindex $fingers 0] [expr {$cy + 1.3}]
    apply $to_trunk n2 [expr {[lindex $fingers 0] + 0.3}] [expr {$cy + 1.3}]
    set y [expr {$cy + 1.0 + 1.45}]
    apply $rail vss $y 0 [expr {$left + 14.0}] p

    # pmos rows, one nwell from the first vdd rail to the last
    # The nwell keeps 1 um from the last substrate tie (NW.f wants 0.24).
    set y [expr {$y + 0.8 + 1.3}]
    set well_bottom [expr {$y - 0.5}]
    apply $rail vdd $y 0 [expr {$left + 14.0}] n
    set vdd_pin [expr {$y + 0.4}]
    apply $rect metal3 0 $y $vdd_x1 [expr {$y + 0.8}]

    # xmd, diode on pg
    set cy [expr {$y + 0.8 + 0.3 + 1.0 + 0.95}]
    lassign [apply $place ld_md [expr {$left + 1.0}] $cy 1 0.18] cols fingers
    lassign $cols c0 c1
    apply $pads $fingers $cy 2.0
    apply $via2 $c0 [expr {$cy - 0.65}]
    apply $to_trunk pg [expr {$c0 + 0.3}] [expr {$cy - 0.65}]
    apply $via2 $c1 [expr {$cy + 0.65}]
    apply $to_trunk vdd [expr {$c1 + 0.3}] [expr {$cy + 0.65}]
    apply $via2 [lindex $fingers 0] [expr {$cy + 1.3}]
    apply $to_trunk pg [expr {[lindex $fingers 0] + 0.3}] [expr {$cy + 1.3}]
    set y [expr {$cy + 1.0 + 1.45}]
    apply $rail vdd $y 0 [expr {$left + 14.0}] n

    # xmx: n2 | vdd | n2, gates o1
    set cy [expr {$y + 0.8 + 0.3 + 2.5 + 0.95}]
    lassign [apply $place ld_mx [expr {$left + 2.0}] $cy 2 0.5] cols fingers
    lassign $cols c0 c1 c2
    apply $pads $fingers $cy 5.0
    apply $strap [expr {[lindex $fingers 0] - 0.2}] [expr {[lindex $fingers end] + 0.2}] $cy 5.0
    foreach x [list $c0 $c2] { apply $via2 $x [expr {$cy - 1.3}] }
    apply $to_trunk n2 [expr {$c2 + 0.3}] [expr {$cy - 1.3}]
    apply $via2 $c1 $cy
    apply $to_trunk vdd [expr {$c1 + 0.3}] $cy
    apply $via2 [lindex $fingers 0] [expr {$cy + 2.8}]
    apply $to_trunk o1 [expr {[lindex $fingers 0] + 0.3}] [expr {$cy + 2.8}]
    set y [expr {$cy + 2.5 + 1.45}]
    apply $rail vdd $y 0 [expr {$left + 14.0}] n

    # xm3 and xm4 as od vdd o1 vdd od, gates od
    set cy [expr {$y + 0.8 + 0.3 + 2.5 + 0.95}]
    lassign [apply $place ld_m34 [expr {$left + 3.0}] $cy 4 0.5] cols fingers
    apply $pads $fingers $cy 5.0
    apply $strap [expr {[lindex $fingers 0] - 0.2}] [expr {[lindex $fingers end] + 0.2}] $cy 5.0
    foreach k {0 4} { apply $via2 [lindex $cols $k] [expr {$cy - 1.3}] }
    apply $to_trunk od [expr {[lindex $cols 4] + 0.3}] [expr {$cy - 1.3}]
    foreach k {1 3} { apply $via2 [lindex $cols $k] $cy }
    apply $to_trunk vdd [expr {[lindex $cols 3] + 0.3}] $cy
    apply $via2 [lindex $cols 2] [expr {$cy + 1.3}]
    apply $to_trunk o1 [expr {[lindex $cols 2] + 0.3}] [expr {$cy + 1.3}]
    apply $via2 [lindex $fingers 0] [expr {$cy + 2.8}]
    apply $to_trunk od [expr {[lindex $fingers 0] + 0.3}] [expr {$cy + 2.8}]
    set y [expr {$cy + 2.5 + 1.45}]
    apply $rail vdd $y 0 [expr {$left + 14.0}] n

    # xpvx and xpam: vx | vdd | vamp, gates pbias
    set cy [expr {$y + 0.8 + 0.3 + 2.0 + 0.95}]
    lassign [apply $place ld_pvx [expr {$left + 2.0}] $cy 2 1.0] cols fingers
    lassign $cols c0 c1 c2
    apply $strap [expr {[lindex $fingers 0] - 0.4}] [expr {[lindex $fingers end] + 0.4}] $cy 4.0
    apply $via2 $c0 [expr {$cy - 1.0}]
    apply $to_trunk vx [expr {$c0 + 0.3}] [expr {$cy - 1.0}]
    apply $via2 $c1 $cy
    apply $to_trunk vdd [expr {$c1 + 0.3}] $cy
    apply $via2 $c2 [expr {$cy + 1.0}]
    apply $to_trunk vamp [expr {$c2 + 0.3}] [expr {$cy + 1.0}]
    apply $via2 [lindex $fingers 0] [expr {$cy + 2.3}]
    apply $track 0 [expr {[lindex $fingers 0] + 0.3}] [expr {$cy + 2.3}]
    set pbias_pin [expr {$cy + 2.3}]
    set y [expr {$cy + 2.0 + 1.45}]
    apply $rail vdd $y 0 [expr {$left + 14.0}] n

    # xpin and xpref as turn vdd line vdd turn, gates turn
    set cy [expr {$y + 0.8 + 0.3 + 4.0 + 0.95}]
    lassign [apply $place ld_pturn [expr {$left + 3.0}] $cy 4 1.0] cols fingers
    apply $strap [expr {[lindex $fingers 0] - 0.4}] [expr {[lindex $fingers end] + 0.4}] $cy 8.0
    foreach k {0 4} { apply $via2 [lindex $cols $k] [expr {$cy - 2.0}] }
    apply $to_trunk turn [expr {[lindex $cols 4] + 0.3}] [expr {$cy - 2.0}]
    foreach k {1 3} { apply $via2 [lindex $cols $k] $cy }
    apply $to_trunk vdd [expr {[lindex $cols 3] + 0.3}] $cy
    apply $via2 [lindex $cols 2] [expr {$cy + 2.0}]
    apply $track 0 [expr {[lindex $cols 2] + 0.3}] [expr {$cy + 2.0}]
    set line_pin [expr {$cy + 2.0}]
    apply $via2 [lindex $fingers 0] [expr {$cy + 4.3}]
    apply $to_trunk turn [expr {[lindex $fingers 0] + 0.3}] [expr {$cy + 4.3}]
    set y [expr {$cy + 4.0 + 1.45}]
    apply $rail vdd $y 0 [expr {$left + 14.0}] n

    # summing sources
    # Drains in ABBA order (A = xpsp on sum_p), so both sit on the same
    # centroid. The dummies are devices of their own: a dummy finger in the
    # same diffusion would put its gate pad 0.13 um from a pg pad.
    set ps_x 36.0
    set cy [expr {$y + 0.8 + 0.3 + 3.75 + 0.95}]
    set ps_y $cy
    lassign [apply $place ld_ps $ps_x $cy 16 0.18] cols fingers
    apply $pads $fingers $cy 7.5
    apply $strap [expr {[lindex $fingers 0] - 0.215}] [expr {[lindex $fingers end] + 0.215}] $cy 7.5
    set sum_p_y [expr {$cy + 1.3}]
    set sum_n_y [expr {$cy - 1.3}]
    foreach k {0 2 4 6 8 10 12 14 16} { apply $via2 [lindex $cols $k] $cy }
    foreach k {1 7 9 15} { apply $via2 [lindex $cols $k] $sum_p_y }
    foreach k {3 5 11 13} { apply $via2 [lindex $cols $k] $sum_n_y }
    foreach k {0 8 15} { apply $via2 [lindex $fingers $k] [expr {$cy + 4.05}] }
    apply $to_trunk pg [expr {[lindex $fingers 15] + 0.3}] [expr {$cy + 4.05}]
    foreach side {-1 1} {
        set dx [expr {$ps_x + $side * 5.4}]
        getcell ld_psd child 0 0 parent ${dx}um ${cy}um
        apply $pads [list $dx] $cy 7.5
        # gate pad tied to the outer strip
        set strip [expr {$dx + $side * 0.28}]
        apply $rect metal2 [expr {min($dx, $strip) - 0.1}] [expr {$cy + 3.905}] [expr {max($dx, $strip) + 0.1}] [expr {$cy + 4.195}]
        apply $rect metal2 [expr {$strip - 0.1}] [expr {$cy + 3.5}] [expr {$strip + 0.1}] [expr {$cy + 4.195}]
        foreach x [list [expr {$dx - 0.28}] [expr {$dx + 0.28}]] { apply $via2 $x $cy }
    }
    apply $to_trunk vdd [expr {$ps_x + 5.4 + 0.6}] $cy
    apply $track 0 $width $sum_p_y
    apply $track 0 $width $sum_n_y
    set y [expr {$cy + 3.75 + 1.45}]
    apply $rail vdd $y 0 [expr {$ps_x + 7.0}] n
    set well_top [expr {$y + 1.3}]
    box [expr {$left - 0.5}]um ${well_bottom}um [expr {$ps_x + 7.5}]um ${well_top}um
    paint nwell

    # resistors
    set y [expr {$well_top + 1.5}]
    apply $rail vss $y 0 [expr {$ps_x + 7.0}] p

    # summing load with a dummy at each end: D P N D
    # Dummies have both heads strapped in metal2 and go to vss at mid-body.
    set cy [expr {$y + 0.8 + 1.0 + 4.11}]
    set heads 3.74
    foreach name {dl p n dr} dx {-4.5 -1.5 1.5 4.5} {
        set rx($name) [expr {$ps_x + $dx}]
        getcell ld_rppd child 0 0 parent $rx($name)um ${cy}um
    }
    foreach name {dl dr} {
        apply $rect metal2 [expr {$rx($name) - 0.3}] [expr {$cy - $heads}] [expr {$rx($name) + 0.3}] [expr {$cy + $heads}]
        apply $via2 $rx($name) $cy
    }
    apply $to_trunk vss [expr {$rx(dr) + 0.3}] $cy
    apply $via2 $rx(p) [expr {$cy + $heads}]
    apply $via2 $rx(n) [expr {$cy + $heads}]
    apply $to_trunk vdd [expr {$rx(n) + 0.3}] [expr {$cy + $heads}]
    # load ends straight down on metal4 to their summing tracks
    apply $via2 $rx(p) [expr {$cy - $heads}]
    apply $via3 $rx(p) [expr {$cy - $heads}]
    apply $rect metal3 [expr {$rx(p) - 0.3}] [expr {$cy - $heads - 0.2}] [expr {$rx(p) + 0.3}] [expr {$cy - $heads + 0.2}]
    apply $trunk $rx(p) [expr {$sum_p_y - 0.25}] [expr {$cy - $heads + 0.25}]
    apply $via3 $rx(p) $sum_p_y
    apply $via2 $rx(n) [expr {$cy - $heads}]
    apply $via3 $rx(n) [expr {$cy - $heads}]
    apply $rect metal3 [expr {$rx(n) - 0.3}] [expr {$cy - $heads - 0.2}] [expr {$rx(n) + 0.3}] [expr {$cy - $heads + 0.2}]
    apply $trunk $rx(n) [expr {$sum_n_y - 0.25}] [expr {$cy - $heads + 0.25}]
    apply $via3 $rx(n) $sum_n_y
    set y [expr {$cy + 4.11 + 1.0}]
    apply $rail vss $y 0 [expr {$ps_x + 7.0}] p

    # common-mode sense pair, cms at the top
    set cy [expr {$y + 0.8 + 1.0 + 8.11}]
    set heads 7.74
    foreach name {sp sn} dx {-3.0 3.0} {
        set rx($name) [expr {$ps_x + $dx}]
        getcell ld_rhigh_sense child 0 0 parent $rx($name)um ${cy}um
    }
    apply $rect metal2 [expr {$rx(sp) - 0.18}] [expr {$cy + $heads - 0.185}] [expr {$rx(sn) + 0.18}] [expr {$cy + $heads + 0.185}]
    apply $via2 $ps_x [expr {$cy + $heads}]
    apply $to_trunk cms [expr {$ps_x + 0.3}] [expr {$cy + $heads}]
    foreach name {sp sn} net_y [list $sum_p_y $sum_n_y] {
        set x $rx($name)
        apply $rect metal2 [expr {$x - 0.18}] [expr {$cy - $heads - 0.6}] [expr {$x + 0.18}] [expr {$cy - $heads + 0.185}]
        apply $via2 $x [expr {$cy - $heads - 0.2}]
        apply $via3 $x [expr {$cy - $heads - 0.2}]
        apply $rect metal3 [expr {$x - 0.3}] [expr {$cy - $heads - 0.4}] [expr {$x + 0.3}] [expr {$cy - $heads}]
        apply $trunk $x [expr {$net_y - 0.25}] [expr {$cy - $heads}]
        apply $via3 $x $net_y
    }
    set y [expr {$cy + 8.11 + 1.0}]
    apply $rail vss $y 0 [expr {$ps_x + 7.0}] p

    # common-mode reference divider
    # Chains in a row: vx through nine units to ref (0-8), ref through nine
    # to vss (9-17), ref through three to vdd (18-20). Jumpers alternate
    # between the ends, on metal2.
    set cy [expr {$y + 0.8 + 1.0 + 6.61}]
    set heads 6.24
    set pitch 1.6
    for {set k 0} {$k < 21} {incr k} {
        set ux($k) [expr {$left + 2.0 + $k * $pitch}]
        getcell ld_rhigh child 0 0 parent $ux($k)um ${cy}um
    }
    set jump {{a b y} {
        upvar ux ux rect rect
        apply $rect metal2 [expr {$ux($a) - 0.18}] [expr {$y - 0.185}] [expr {$ux($b) + 0.18}] [expr {$y + 0.185}]
    }}
    foreach {a b} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 19 20} {
        apply $jump $a $b [expr {$cy - $heads}]
    }
    foreach {a b} {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 18 19} {
        apply $jump $a $b [expr {$cy + $heads}]
    }
    # ref: the 8-9 jumper and unit 18
    set ry [expr {$cy - $heads}]
    apply $rect metal2 [expr {$ux(18) - 0.18}] [expr {$ry - 0.6}] [expr {$ux(18) + 0.18}] [expr {$ry + 0.185}]
    apply $via2 [expr {($ux(8) + $ux(9)) / 2.0}] $ry
    apply $via2 $ux(18) $ry
    apply $to_trunk ref [expr {$ux(18) + 0.3}] $ry
    # ends on the top heads, each on a track of its own above the row
    foreach k {0 17 20} net {vx vss vdd} level {0 1 2} {
        set ty [expr {$cy + $heads + 0.65 * $level}]
        apply $rect metal2 [expr {$ux($k) - 0.18}] [expr {$cy + $heads - 0.185}] [expr {$ux($k) + 0.18}] [expr {$ty + 0.6}]
        apply $via2 $ux($k) $ty
        apply $to_trunk $net [expr {$ux($k) + 0.3}] $ty
    }
    set y [expr {$cy + $heads + 1.3 + 0.6 + 1.0}]
    apply $rail vss $y 0 [expr {$ps_x + 7.0}] p
    set vss_top [expr {$y + 0.8}]

    # compensation capacitor
    # Four 30 x 30 um MIMs on a 34 um pitch. On the abutting 31.2 um pitch the
    # top plates are only 1.6 um apart (TM1.b wants 1.64). The Metal5 plates
    # are joined into one vdd plate. The top
    # plates are joined on TopMetal1 and come down to o1 through a via stack
    # below the plate.
    set cap_y [expr {$y + 0.8 + 4.0}]
    set cap_x 0.4
    set cap_pitch 34.0
    foreach {i j} {0 0 1 0 0 1 1 1} {
        getcell ld_cap child 0 0 parent [expr {$cap_x + 15.6 + $cap_pitch * $i}]um [expr {$cap_y + 15.6 + $cap_pitch * $j}]um
    }
    # plates joined in the gaps
    set far [expr {31.2 + $cap_pitch}]
    apply $rect metal5 [expr {$cap_x + 31.1}] $cap_y [expr {$cap_x + $cap_pitch + 0.1}] [expr {$cap_y + $far}]
    apply $rect metal5 $cap_x [expr {$cap_y + 31.1}] [expr {$cap_x + $far}] [expr {$cap_y + $cap_pitch + 0.1}]
    apply $rect metal6 [expr {$cap_x + 14.6}] [expr {$cap_y + 10.0}] [expr {$cap_x + 16.6}] [expr {$cap_y + 55.0}]
    foreach j {0 1} {
        set by [expr {$cap_y + 14.6 + $cap_pitch * $j}]
        apply $rect metal6 [expr {$cap_x + 10.0}] $by [expr {$cap_x + 55.0}] [expr {$by + 2.0}]
    }
    set ox $at(o1)
    set oy [expr {$cap_y - 2.0}]
    apply $rect metal6 [expr {$ox - 1.0}] [expr {$oy - 1.0}] [expr {$cap_x + 16.6}] [expr {$oy + 1.0}]
    apply $rect metal6 [expr {$cap_x + 14.6}] [expr {$oy - 1.0}] [expr {$cap_x + 16.6}] [expr {$cap_y + 10.0}]
    apply $rect metal5 [expr {$ox - 0.6}] [expr {$oy - 0.6}] [expr {$ox + 0.6}] [expr {$oy + 0.6}]
    # Magic cuts a 0.42 um TopVia1 out of a 0.62 um via5
    apply $rect via5 [expr {$ox - 0.31}] [expr {$oy - 0.31}] [expr {$ox + 0.31}] [expr {$oy + 0.31}]
    apply $rect via4 [expr {$ox - 0.1}] [expr {$oy - 0.1}] [expr {$ox + 0.1}] [expr {$oy + 0.1}]
    lappend span(o1) $oy
    # plate to the vdd trunk
    for {set k 0} {$k < 8} {incr k} {
        set vy [expr {$cap_y + 2.0 + 7.5 * $k}]
        apply $rect via4 [expr {$vdd_x1 + 0.2}] $vy [expr {$vdd_x2 - 0.2}] [expr {$vy + 0.2}]
    }
    set top [expr {$cap_y + 31.2 + $cap_pitch + 0.8}]

    # trunks
    apply $rect metal4 $vss_x1 0 $vss_x2 $vss_top
    apply $rect metal4 $vdd_x1 [expr {$vdd_pin - 0.4}] $vdd_x2 [expr {$cap_y + 60.0}]
    foreach net [array names at] {
        if {[llength $span($net)] > 1} {
            set ys [lsort -real $span($net)]
            apply $trunk $at($net) [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}]
        }
    }

    # pins
    foreach {name y w} [list vss $vss_pin 0.8 nbias $nbias_pin 0.4 vdd $vdd_pin 0.8 \
            pbias $pbias_pin 0.4 line $line_pin 0.4 sum_n $sum_n_y 0.4 sum_p $sum_p_y 0.4] {
        box 0um [expr {$y - 0.1}]um 0.2um [expr {$y + 0.1}]um
        label $name FreeSans 0.1um 0 0 0 c metal3
        port make
    }
    foreach name {sum_n sum_p} {
        set y [set ${name}_y]
        box [expr {$width - 0.2}]um [expr {$y - 0.1}]um ${width}um [expr {$y + 0.1}]um
        label $name FreeSans 0.1um 0 0 0 c metal3
    }

    save ffe_taps_load
    return [list vss $vss_pin nbias $nbias_pin vdd $vdd_pin pbias $pbias_pin line $line_pin sum_n $sum_n_y sum_p $sum_p_y top $top]
}

# tap head: sign and bit inverters and the dummy pair of one tap, at the left of its row

# The head spans x = -12 .. 0 and y = -7.5 up to the row height in the row's own
# coordinates and meets the row's straps where they end at x = 0. The
# six bit inverters sit under the bit band, so each reaches its bit and
# its complement track with one via2. Uses the drawing helpers of
# ffe_taps.tcl.
proc tap_head {} {
    set cell tp_head
    if {[lsearch [cellname list allcells] $cell] >= 0} { return $cell }
    set left -12.0
    set bottom -7.5
    global Y
    set top $Y(height)
    set vss_x [expr {$left + 0.5}]
    set vdd_x [expr {$left + 1.4}]

    device th_invn sg13_lv_nmos {w 0.3 l 0.13 nf 1 guard 0 doports 0 topc 0 botc 0 viagate 0}
    device th_invp sg13_lv_pmos {w 0.6 l 0.13 nf 1 guard 0 doports 0 topc 0 botc 1 viagate 0}
    device th_dum sg13_lv_nmos {w 1 l 0.13 nf 4 guard 0 doports 0 topc 1 botc 0 viagate 0}

    # channel's y span and contact columns of a device cell, relative to its origin
    set outline {{name channel contacts} {
        set ylo 1e9
        set yhi -1e9
        foreach r [dict get $::geom($name) $channel] {
            lassign $r x1 y1 x2 y2
            set ylo [expr {min($ylo, $y1)}]
            set yhi [expr {max($yhi, $y2)}]
        }
        set xs {}
        foreach r [dict get $::geom($name) $contacts] {
            lassign $r x1 y1 x2 y2
            lappend xs [snap [expr {($x1 + $x2) / 2.0}]]
        }
        return [list $ylo $yhi [lsort -real -unique $xs]]
    }}
    lassign [apply $outline th_invn nmos ndiffc] n_lo n_hi n_cols
    lassign [apply $outline th_invp pmos pdiffc] p_lo p_hi
    set d_lo [lindex [apply $outline th_dum nmos ndiffc] 0]
    lassign [lindex [dict get $::geom(th_invp) polycont] 0] x1 y1 x2 y2
    set p_gate [expr {($y1 + $y2) / 2.0}]

    load $cell -force
    # load reads a tp_head.mag left in the folder, so the cell is emptied first
    select top cell
    select area
    delete

    # substrate tie from x1 to x2 at y, carried to the vss rail in metal1
    set ptap {{x1 x2 y} {
        upvar vss_x vss_x
        ptap_row $x1 $x2 $y
        hline metal1 [expr {$vss_x - 0.15}] $x1 $y 0.3
        stack14 $vss_x $y
    }}
    # well tie from x1 to x2 at y, carried to the vdd rail in metal1
    # Its activ is the contact box grown by 0.07, so the well must reach
    # 0.31 beyond the box (NW.e).
    set ntap {{x1 x2 y} {
        upvar vdd_x vdd_x
        paint_um nsc $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        paint_um nsd [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
        hline metal1 [expr {$vdd_x - 0.15}] $x2 $y 0.3
        stack14 $vdd_x $y
    }}

    # One inverter over a substrate tie at y_tie: NMOS channel 0.7 um above
    # the tie, PMOS 0.7 um above the NMOS, well tie 0.4 um above the PMOS.
    # The gate contact sits under the PMOS, and its via1 0.75 um to the left
    # of the gate so that the input's metal2 clears the source strips. The
    # input comes in on metal2 at xc - 0.75 and the output leaves on metal2
    # over the drain columns at xc + 0.255, each ending in a via2 at in_y
    # and out_y. Ties and well are drawn by the caller.
    set inverter {{xc y_tie in_y out_y} {
        upvar n_lo n_lo n_hi n_hi n_cols n_cols p_lo p_lo p_hi p_hi p_gate p_gate
        set yn [expr {$y_tie + 0.7 - $n_lo}]
        set yp [expr {$y_tie + 1.7 - $p_lo}]
        place th_invn $xc $yn
        place th_invp $xc $yp
        set xs [expr {$xc + [lindex $n_cols 0]}]
        set xd [expr {$xc + [lindex $n_cols 1]}]
        set n_mid [expr {$yn + ($n_lo + $n_hi) / 2.0}]
        set n_top [expr {$yn + $n_hi}]
        set p_bottom [expr {$yp + $p_lo}]
        set p_top [expr {$yp + $p_hi}]

        # gates joined in poly under the PMOS's own contact
        paint_um poly [expr {$xc - 0.065}] [expr {$n_top + 0.1}] [expr {$xc + 0.065}] [expr {$p_bottom - 0.1}]

        # sources to the ties, strips grown to the metal2 area rule
        vline metal1 $xs $y_tie $n_mid 0.3
        vline metal2 $xs [expr {$n_mid - 0.75}] $n_mid 0.2
        vline metal1 $xs [expr {$yp + ($p_lo + $p_hi) / 2.0}] [expr {$y_tie + 2.85}] 0.3
        vline metal2 $xs [expr {$yp + ($p_lo + $p_hi) / 2.0}] [expr {$p_top + 0.25}] 0.2

        # output
        paint_um metal1 [expr {$xd - 0.15}] [expr {$n_mid - 0.3}] [expr {$xd + 0.15}] $n_mid
        vline metal2 $xd [expr {min($n_mid, $out_y) - 0.15}] [expr {max($p_top - 0.03, $out_y + 0.15)}] 0.2
        cut via2 $xd $out_y

        # input
        set yg [expr {$yp + $p_gate}]
        set xi [expr {$xc - 0.75}]
        hline metal1 $xi [expr {$xc + 0.13}] $yg 0.2
        cut via1 $xi $yg
        vline metal2 $xi [expr {min($yg, $in_y) - 0.1}] [expr {max($yg, $in_y) + 0.1}] 0.2
        cut via2 $xi $in_y
        return $xd
    }}

    # supply rails
    vline metal4 $vss_x $bottom $top 0.6
    vline metal4 $vdd_x $bottom $top 0.6

    # vss straps of the row onto the vss rail
    foreach y [list $Y(vss_a) $Y(vss_b) $Y(vss_c)] {
        hline metal3 [expr {$vss_x - 0.3}] 0 $y 0.5
        cut via3 $vss_x $y 0.2
    }
    set y_tie [expr {($Y(sum_n) + $Y(sum_p)) / 2.0}]
    hline metal1 [expr {$vss_x - 0.15}] 0 $y_tie 0.3
    stack14 $vss_x $y_tie

    # bit inverters under the band
    # Each bit track runs on to the head's left edge; each complement
    # track ends at its inverter's output.
    set y_tie -7.1
    set x0 -9.2
    set pitch 1.6
    for {set bit 0} {$bit < 6} {incr bit} {
        set xc [expr {$x0 + $pitch * $bit}]
        set in_y [band_y $bit]
        set out_y [band_y [expr {$bit + 6}]]
        set xd [apply $inverter $xc $y_tie $in_y $out_y]
        hline metal3 $left 0 $in_y 0.3
        hline metal3 [expr {$xd - 0.15}] 0 $out_y 0.3
    }
    set x_end [expr {$x0 + 5 * $pitch}]
    apply $ptap [expr {$x0 - 0.9}] [expr {$x_end + 0.5}] $y_tie
    apply $ntap [expr {$x0 - 0.8}] [expr {$x_end + 0.4}] [expr {$y_tie + 2.85}]
    paint_um nwell [expr {$x0 - 1.2}] [expr {$y_tie + 1.35}] [expr {$x_end + 0.8}] [expr {$y_tie + 3.4}]

    # sign inverter above the neg strap, its output up to pos on metal4
    set neg_y [dict get [row_straps] neg]
    set pos_y [dict get [row_straps] pos]
    set xc -1.6
    set y_tie 25.3
    set y_out [expr {$y_tie + 3.75}]
    set xd [apply $inverter $xc $y_tie $neg_y $y_out]
    apply $ptap [expr {$xc - 0.9}] [expr {$xc + 0.5}] $y_tie
    apply $ntap [expr {$xc - 0.8}] [expr {$xc + 0.4}] [expr {$y_tie + 2.85}]
    paint_um nwell [expr {$xc - 1.2}] [expr {$y_tie + 1.35}] [expr {$xc + 0.8}] [expr {$y_tie + 3.4}]
    hline metal3 $left 0 $neg_y 0.3
    cut via3 $xd $y_out 0.2
    vline metal4 $xd $y_out $pos_y 0.3
    cut via3 $xd $pos_y 0.2
    hline metal3 [expr {$xd - 0.2}] 0 $pos_y 0.3

    # dummy pair: xda (sum_p) on the left, xdb (sum_n) on the right, gates on vdd
    set x_a -8.0
    set x_b -4.8
    set y_chan 42.0
    set yd [expr {$y_chan - $d_lo}]
    place th_dum $x_a $yd
    place th_dum $x_b $yd
    lassign [columns th_dum] cols ylo yhi
    set y_src [expr {$y_chan - 0.6}]
    # the gate strap keeps to the contacts' own height, 0.185 um over the columns
    lassign [gate_row th_dum top] glo ghi
    set glo [expr {$glo + 0.025}]
    set ghi [expr {$ghi - 0.025}]
    set y_gate [expr {$yd + ($glo + $ghi) / 2.0}]
    set y_drain [expr {$y_gate + 0.6}]
    set sources {}
    foreach x $cols j {0 1 2 3 4} {
        foreach xc [list $x_a $x_b] {
            if {$j % 2 == 0} {
                drop [expr {$xc + $x}] [expr {$yd + $ylo}] [expr {$yd + $yhi}] $y_src
                lappend sources [expr {$xc + $x}]
            } else {
                drop [expr {$xc + $x}] [expr {$yd + $ylo}] [expr {$yd + $yhi}] $y_drain
            }
        }
    }
    strap $sources $y_src
    strap [list [expr {$x_a + [lindex $cols 1]}] [expr {$x_a + [lindex $cols 3]}]] $y_drain
    strap [list [expr {$x_b + [lindex $cols 1]}] [expr {$x_b + [lindex $cols 3]}]] $y_drain
    paint_um metal1 [expr {$vdd_x - 0.15}] [expr {$yd + $glo}] [expr {$x_b + [lindex $cols end] + 0.1}] [expr {$yd + $ghi}]
    stack14 $vdd_x $y_gate
    apply $ptap [expr {$x_a - 1.2}] [expr {$x_b + 1.2}] [expr {$y_src - 0.8}]

    # The summing nodes come up in metal3, sum_p left of sum_n, so that
    # neither crosses the other's strap.
    set x_sum_p [expr {$x_a + [lindex $cols 1]}]
    set x_sum_n [expr {$x_b + [lindex $cols 3]}]
    vline metal3 $x_sum_p [expr {$y_drain - 0.15}] $Y(sum_p) 0.3
    hline metal3 [expr {$x_sum_p - 0.15}] 0 $Y(sum_p) 0.4
    vline metal3 $x_sum_n [expr {$y_drain - 0.15}] $Y(sum_n) 0.3
    hline metal3 [expr {$x_sum_n - 0.15}] 0 $Y(sum_n) 0.4

    # dum down to its strap on metal4
    set x_dum [expr {($x_a + $x_b) / 2.0}]
    cut via3 $x_dum $y_src 0.2
    vline metal4 $x_dum $Y(leg_t) $y_src 0.3
    cut via3 $x_dum $Y(leg_t) 0.2
    hline metal3 [expr {$x_dum - 0.2}] 0 $Y(leg_t) 0.5

    # x_p and x_n: each pair of metal1 straps joined on metal2, out to the left edge
    lassign [lmap strap [dict get [row_straps] x_p] {lindex $strap 0}] xp_n xp_p
    lassign [lmap strap [dict get [row_straps] x_n] {lindex $strap 0}] xn_n xn_p
    foreach {x y1 y2 y_out} [list -0.7 $xp_n $xp_p $xp_p -1.4 $xn_n $xn_p $xn_n] {
        foreach y [list $y1 $y2] {
            hline metal1 [expr {$x - 0.15}] 0 $y 0.21
            cut via1 $x $y
        }
        vline metal2 $x $y1 $y2 0.2
        hline metal2 $left $x $y_out 0.3
    }

    save $cell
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
set head_width 12.0

# where the head brings out a row's inputs: x_p and x_n on metal2 stubs,
# neg on its metal3 strap
set head_x_layer metal2
set straps [row_straps]
set head_x_p_y [lindex [dict get $straps x_p] end 0]
set head_x_n_y [lindex [dict get $straps x_n] 0 0]
set head_neg_y [dict get $straps neg]

set row_pitch 87.5
set x0 $head_width
proc row_y {r} { return [expr {9.0 + $r * $::row_pitch}] }
set xr [expr {$x0 + max($row_width(p), $row_width(0), $row_width(m))}]
set x_line [expr {$xr + 0.6}]
set x_sum_n [expr {$xr + 1.5}]
set x_sum_p [expr {$xr + 3.9}]
set x_load [expr {$xr + 6.5}]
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
    foreach strap [dict get $straps line] {
        lassign $strap yl h
        set yl [expr {$y + $yl}]
        hline metal1 [expr {$xe - 0.1}] [expr {$x_line + 0.2}] $yl $h
        paint_um via1 [expr {$x_line - 0.2}] [expr {$yl - $h / 2.0}] [expr {$x_line + 0.2}] [expr {$yl + $h / 2.0}]
        lappend line_ys $yl
    }

    # summing straps onto their spines
    hline metal3 [expr {$xe - 0.1}] [expr {$x_sum_n + 0.3}] [expr {$y + $Y(sum_n)}] 0.4
    cut via3 $x_sum_n [expr {$y + $Y(sum_n)}] 0.2
    hline metal3 [expr {$xe - 0.1}] [expr {$x_sum_p + 0.3}] [expr {$y + $Y(sum_p)}] 0.4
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
