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

# bit bus under each row: one metal3 track per bit and per complement
proc band_y {track} { return [expr {-0.6 - 0.6 * $track}] }

# A tap row: the halves of each binary group on either side of bit 0, so
# that every group shares its centroid with the row's. Each slice takes
# its bit and complement from the band through its metal4 tracks.
proc tap_row {name} {
    global Y
    set cell tp_row_$name
    if {[lsearch [cellname list allcells] $cell] >= 0} { return $cell }
    set order {5 4 3 2 1 0 1 2 3 4 5}
    foreach bit $order { slice [expr {$bit == 0 ? 1 : 1 << ($bit - 1)}] }
    load $cell -force
    set x 0
    foreach bit $order {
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
    for {set t 0} {$t < 12} {incr t} { hline metal3 0 $x [band_y $t] 0.3 }
    save $cell
    set ::row_width($name) $x
    return $cell
}

# tap array: pre, main and post rows, each over its bit band
set row_pitch 86.2
foreach name {p 0 m} { tap_row $name }
load ffe_taps -force
foreach name {p 0 m} r {0 1 2} {
    place tp_row_$name 7.8 [expr {7.8 + $r * $row_pitch}]
}
save ffe_taps
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
