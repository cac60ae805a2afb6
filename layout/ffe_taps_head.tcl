# Tap head: sign and bit inverters and the dummy pair of one ffe_taps_cell, at the left of its row

# The head spans x = -12 .. 0 and y = -7.5 .. 77.4 in the row's own
# coordinates and meets the row's straps where they end at x = 0. The
# six bit inverters sit under the bit band, so each reaches its bit and
# its complement track with one via2. Uses the drawing helpers of
# ffe_taps.tcl.
proc tap_head {} {
    set cell tp_head
    if {[lsearch [cellname list allcells] $cell] >= 0} { return $cell }
    set left -12.0
    set bottom -7.5
    set top 77.4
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
    foreach y {0.5 23.45 76.75} {
        hline metal3 [expr {$vss_x - 0.3}] 0 $y 0.5
        cut via3 $vss_x $y 0.2
    }
    hline metal1 [expr {$vss_x - 0.15}] 0 49.8 0.3
    stack14 $vss_x 49.8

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
    set neg_y 24.125
    set pos_y 73.725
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
    vline metal3 $x_sum_p [expr {$y_drain - 0.15}] 50.2 0.3
    hline metal3 [expr {$x_sum_p - 0.15}] 0 50.2 0.5
    vline metal3 $x_sum_n [expr {$y_drain - 0.15}] 49.4 0.3
    hline metal3 [expr {$x_sum_n - 0.15}] 0 49.4 0.5

    # dum down to its strap on metal4
    set x_dum [expr {($x_a + $x_b) / 2.0}]
    cut via3 $x_dum $y_src 0.2
    vline metal4 $x_dum 18.45 $y_src 0.3
    cut via3 $x_dum 18.45 0.2
    hline metal3 [expr {$x_dum - 0.2}] 0 18.45 0.5

    # x_p and x_n: each pair of metal1 straps joined on metal2, out to the left edge
    foreach {x y1 y2 y_out} {-0.7 48.505 52.305 52.305 -1.4 47.295 51.095 47.295} {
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
