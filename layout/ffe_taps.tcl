# ffe_taps: the pair array of the three taps, their mirror legs, the input-swap switches, the summing load and its common-mode loops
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

# metal1 up to metal3 at one point
proc stack13 {x y} {
    cut via1 $x $y
    cut via2 $x $y 0.2
}

# metal2 up to metal4 at one point
proc stack24 {x y} {
    cut via2 $x $y 0.2
    cut via3 $x $y 0.2
}

# metal3 up to metal5 at one point
proc stack35 {x y} {
    cut via3 $x $y 0.2
    cut via4 $x $y 0.2
}

proc hline {layer x1 x2 y w} { paint_um $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vline {layer x y1 y2 w} { paint_um $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

proc port_label {name layer x y} {
    box [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# load, then empty: load reads any .mag of that name left from an earlier run
proc fresh {name} {
    load $name -force
    select top cell
    select area
    delete
    box values 0 0 0 0
}

# device cells

# Each kit device is drawn once in a cell of its own at the origin, then
# placed. geom reads the saved cell back: the source/drain contact columns
# and the gate contact rows, so that the wiring follows the generator.
proc device {name kind params} {
    if {[info exists ::geom($name)]} { return }
    set current [cellname list window]
    fresh $name
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
    save $name
    set ::geom($name) [read_geom $name]
    if {$current ne "" && $current ne "(UNNAMED)"} { load $current }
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
proc columns {name {layer ndiffc}} {
    set xs {}
    set ylo 1e9
    set yhi -1e9
    foreach r [dict get $::geom($name) $layer] {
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

# even and odd contact columns of a placed device, as absolute x
proc split_columns {name xc {layer ndiffc}} {
    lassign [columns $name $layer] xs ylo yhi
    set even {}
    set odd {}
    set j 0
    foreach x $xs {
        if {$j % 2 == 0} { lappend even [expr {$xc + $x}] } else { lappend odd [expr {$xc + $x}] }
        incr j
    }
    return [list $even $odd $ylo $yhi]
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

proc drops {xs yc ylo yhi y} {
    foreach x $xs { drop $x [expr {$yc + $ylo}] [expr {$yc + $yhi}] $y }
}

# a metal3 strap over a set of columns
proc strap {xs y {w 0.4}} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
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

proc ntap_row {x1 x2 y} {
    paint_um nsc $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    paint_um nsd [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
}

# mirror legs

# Each tap's legs form a row. A binary group is drawn as two halves on
# either side of the row's centre (bit 0 whole at the centre), so every
# group shares the row's centroid, and the reference leg's halves sit
# either side of bit 0 in the main tap's row. All three rows have the same
# slots, so a tail from an upper row can run down over the rows below it
# on a metal4 track of its own (ta, tb, tc from the top row down).
set leg_slots {5 4 3 2 1 ref 0 ref 1 2 3 4 5}
proc slot_units {bit} { return [expr {$bit eq "ref" || $bit == 0 ? 1 : 1 << ($bit - 1)}] }
proc slot_width {k} { return [expr {2.76 * $k + 0.96}] }

array set LY {
    tie_b -0.45  drain 1.0  join 1.8  leg 4.6  src 9.45  res 14.45  sw 17.2  sw_strap 19.45  vss 20.4
    band 21.3  bottom -0.8
}
proc band_y {track} { return [expr {$::LY(band) + 0.6 * $track}] }

# The two halves of a group, and of the reference, share their src and sw
# nodes, as the schematic has one of each a group. src halves meet on a
# track over the legs, sw halves on a track above the band (tracks 7 up).
proc join_index {bit} { return [expr {$bit eq "ref" ? 5 : $bit - 1}] }
proc src_join_y {bit} { return [expr {$::LY(join) + 0.6 * [join_index $bit]}] }
proc sw_join_y {bit} { return [band_y [expr {7 + [join_index $bit]}]] }

# x of the three rows' tail tracks in a slot, from its left edge
proc slot_tracks {k} {
    set w [slot_width $k]
    return [list 0.5 1.1 [expr {$w - 0.55}]]
}

# The tails of one row in a slot, from its left edge. Half of bit 5 carries
# up to 0.42 mA, more than one via (0.4 mA), so it comes down on two tracks.
proc slot_tails {k row} {
    set w [slot_width $k]
    if {$k < 16} { return [lindex [slot_tracks $k] $row] }
    return [lindex [list {0.5 1.7} {1.1 2.3} [list [expr {$w - 0.55}] [expr {$w - 1.15}]]] $row]
}

proc make_leg_devices {k} {
    device tp_leg[expr {2 * $k}] sg13_lv_nmos [list w 8 l 1 nf [expr {2 * $k}] guard 0 doports 0 viagate 0]
    device tp_res$k rppd [list w 1 l 8 nx $k bar 0 guard 0 doports 0]
    device tp_sw$k sg13_lv_nmos [list w 2 l 0.13 nf $k guard 0 doports 0 topc 0 botc 1 viagate 0]
}

# One slot of k units: leg, resistor and switch. Returns where its bit drop
# starts and the x of its joins. A reference slot has its leg's drain on
# the line strap and no tail.
proc leg_slot {x0 k kind bit} {
    global LY
    make_leg_devices $k
    set w [slot_width $k]
    set leg tp_leg[expr {2 * $k}]
    set xl [expr {$x0 + 0.23 + (2.76 * $k + 0.3) / 2.0}]
    set xr [expr {$x0 + 0.41 + (1.48 * ($k - 1) + 1.0) / 2.0}]
    set sw_left [expr {$x0 + $w - 0.23 - (0.51 * $k + 0.3)}]
    set xs [expr {$sw_left + (0.51 * $k + 0.3) / 2.0}]
    set xend [expr {$sw_left - 0.45}]

    # leg: sources up to the src strap, drains down to the drain strap
    place $leg $xl $LY(leg)
    lassign [split_columns $leg $xl] even odd ylo yhi
    drops $even $LY(leg) $ylo $yhi $LY(src)
    if {$kind eq "ref"} {
        lassign [gate_row $leg bottom] glo ghi
        foreach x $odd {
            vline metal2 $x [expr {$LY(leg) + $glo}] [expr {$LY(leg) + $ylo + 0.1}] 0.2
            paint_um via1 [expr {$x - 0.2}] [expr {$LY(leg) + $glo}] [expr {$x + 0.2}] [expr {$LY(leg) + $ghi}]
        }
    } else {
        drops $odd $LY(leg) $ylo $yhi $LY(drain)
    }

    # resistor: lower heads to src, upper heads to sw
    place tp_res$k $xr $LY(res)
    lassign [heads tp_res$k] hx htop hbottom
    lassign [split_columns tp_sw$k $xs] sw_even sw_odd sw_lo sw_hi
    set landed(src) $even
    set landed(sw) $sw_odd
    foreach x $hx {
        set x [expr {$xr + $x}]
        foreach end {src sw} yh [list [expr {$LY(res) + $hbottom}] [expr {$LY(res) + $htop}]] {
            set ys [expr {$end eq "src" ? $LY(src) : $LY(sw_strap)}]
            set xd [land $x [expr {$end eq "src" ? $even : $sw_odd}]]
            if {$xd != $x} { hline metal2 [expr {min($x, $xd) - 0.15}] [expr {max($x, $xd) + 0.15}] $yh 0.3 }
            vline metal2 $xd [expr {min($ys, $yh) - 0.15}] [expr {max($ys, $yh) + 0.15}] 0.3
            cut via2 $xd $ys
            lappend landed($end) $xd
        }
    }
    strap $landed(src) $LY(src)

    # switch: sw columns up to the sw strap, vss columns across it to the vss strap
    place tp_sw$k $xs $LY(sw)
    drops $sw_odd $LY(sw) $sw_lo $sw_hi $LY(sw_strap)
    drops $sw_even $LY(sw) $sw_lo $sw_hi $LY(vss)
    strap $landed(sw) $LY(sw_strap)
    lassign [gate_row tp_sw$k bottom] glo ghi
    set yb [gate_bar [expr {$xs - 0.51 * $k / 2.0}] [expr {$xs + 0.51 * $k / 2.0}] [expr {$LY(sw) + $glo}] [expr {$LY(sw) + $ghi}] $xend]
    grow_pads tp_sw$k $xs $LY(sw) bottom
    stack14 $xend $yb
    if {$kind ne "ref"} {
        set xt [concat $odd [list [expr {$x0 + [lindex [slot_tracks $k] 0]}] [expr {$x0 + [lindex [slot_tracks $k] 2]}]]]
        strap $xt $LY(drain)
    }

    # joins to the other half: src from a gap between two leg fingers, clear
    # of the resistor's drops, and sw up along a switch column
    set joins {}
    if {$bit ne "0"} {
        set best ""
        set margin -1
        lassign [columns $leg] cols
        foreach c [lrange $cols 0 end-1] {
            set x [expr {$xl + $c + 0.69}]
            set d 99
            foreach h [lrange $landed(src) [llength $even] end] { set d [expr {min($d, abs($h - $x))}] }
            if {$d > $margin} { set margin $d; set best $x }
        }
        if {$margin < 0.55} { error "leg slot at $x0: no gap for the src join" }
        cut via2 $best $LY(src)
        vline metal2 $best [expr {[src_join_y $bit] - 0.15}] [expr {$LY(src) + 0.15}] 0.3
        cut via2 $best [src_join_y $bit]
        set xj [lindex $sw_odd 0]
        vline metal2 $xj [expr {$LY(sw_strap) - 0.15}] [expr {[sw_join_y $bit] + 0.15}] 0.2
        cut via2 $xj [sw_join_y $bit]
        set joins [list $best $xj]
    }
    return [list $xend $yb $joins]
}

# A tap's row of legs. Every slot's bit drop ends on its band track, the
# reference switches on the vdd track. Returns the row's width.
proc leg_row {name with_ref} {
    global LY leg_slots
    set cell tp_legs_$name
    foreach bit $leg_slots { make_leg_devices [slot_units $bit] }
    fresh $cell
    array unset src_join
    array unset sw_join
    set x 0.5
    set tails {}
    foreach bit $leg_slots {
        set k [slot_units $bit]
        if {$bit eq "ref" && !$with_ref} {
            set x [expr {$x + [slot_width $k]}]
            continue
        }
        lassign [leg_slot $x $k [expr {$bit eq "ref" ? "ref" : "leg"}] $bit] xb yb joins
        if {[llength $joins]} {
            lappend src_join($bit) [lindex $joins 0]
            lappend sw_join($bit) [lindex $joins 1]
        }
        set track [expr {$bit eq "ref" ? 6 : $bit}]
        vline metal4 $xb [expr {$yb - 0.2}] [expr {[band_y $track] + 0.2}] 0.3
        cut via3 $xb [band_y $track] 0.2
        set x [expr {$x + [slot_width $k]}]
    }
    set width [expr {$x + 0.5}]

    # line straps over the legs' gate contacts, ties and vss strap, band
    foreach side {top bottom} {
        lassign [gate_row tp_leg2 $side] glo ghi
        paint_um metal1 0 [expr {$LY(leg) + $glo}] $width [expr {$LY(leg) + $ghi}]
    }
    ptap_row 0.3 [expr {$width - 0.3}] $LY(tie_b)
    hline metal1 0 $width $LY(tie_b) 0.3
    ptap_row 0.3 [expr {$width - 0.3}] $LY(vss)
    hline metal3 0 $width $LY(vss) 0.9
    set x 0.5
    foreach bit $leg_slots {
        stack13 [expr {$x + 0.5}] $LY(vss)
        set x [expr {$x + [slot_width [slot_units $bit]]}]
    }
    set tracks [expr {$with_ref ? 7 : 6}]
    for {set t 0} {$t < $tracks} {incr t} { hline metal3 0 $width [band_y $t] 0.3 }
    foreach bit [array names src_join] {
        hline metal3 [expr {[tcl::mathfunc::min {*}$src_join($bit)] - 0.2}] [expr {[tcl::mathfunc::max {*}$src_join($bit)] + 0.2}] [src_join_y $bit] 0.3
        hline metal3 [expr {[tcl::mathfunc::min {*}$sw_join($bit)] - 0.2}] [expr {[tcl::mathfunc::max {*}$sw_join($bit)] + 0.2}] [sw_join_y $bit] 0.3
    }
    save $cell
    return $width
}

# pair array

# The pair fingers of all three taps sit in one array of six strips, one
# diffusion each, at a 0.51 um column pitch. Along a strip the columns run
# drain a, source, drain b, source, drain a, and so on, so every source
# column is a tail shared by one a finger (gate ga, drain sum_n) and one b
# finger (gate gb, drain sum_p), and every drain column serves two fingers
# of one side. A binary group takes a run of units (one a and one b finger
# each) with its own tail strap on metal3 over the strip. Each tap has two
# strips, the second the first turned through 180 degrees about the
# array's centre, so every group's centroid is the array's. Only bit 0
# cannot be split, and it sits near the middle of the tap's first strip.
set pitch_col 0.51
set row_pitch 2.6
set strap_y 1.3
set pair_taps {m 0 p p 0 m}
set pair_first {m {2 5 0 3 4 1} 0 {5 0 4 2 1 3} p {3 4 2 1 0 5}}
proc pair_units {bit} { return [expr {$bit == 0 ? 1 : 1 << ($bit - 1)}] }

# One strip of units from column c0, in row y0 turned by dir (+1 puts the
# a gates and sum_n above the diffusion). Even columns are drains, the
# first of side start. segments: {tail units} from left to right.
proc pair_strip {c0 y0 dir start segments} {
    global pitch_col strap_y
    set P $pitch_col
    set units 0
    foreach s $segments { incr units [lindex $s 1] }
    set ncol [expr {2 * $units + 1}]
    set x0 [expr {$c0 * $P}]
    set span {{y1 y2} {
        upvar y0 y0 dir dir
        set a [expr {$y0 + $dir * $y1}]
        set b [expr {$y0 + $dir * $y2}]
        return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }}
    set other [expr {$start eq "a" ? "b" : "a"}]

    # diffusion and columns
    lassign [apply $span -0.18 0.18] ya yb
    paint_um ndiff [expr {$x0 - 0.15}] $ya [expr {$x0 + ($ncol - 1) * $P + 0.15}] $yb
    for {set c 0} {$c < $ncol} {incr c} {
        set x [expr {$x0 + $c * $P}]
        lassign [apply $span -0.11 0.11] ya yb
        paint_um ndc [expr {$x - 0.08}] $ya [expr {$x + 0.08}] $yb
        if {$c % 2 == 1} {
            lassign [apply $span -0.22 0.22] ya yb
            paint_um metal1 [expr {$x - 0.105}] $ya [expr {$x + 0.105}] $yb
            paint_um via1 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.1}]
            paint_um metal2 [expr {$x - 0.15}] [expr {$y0 - 0.25}] [expr {$x + 0.15}] [expr {$y0 + 0.25}]
            paint_um via2 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.1}]
            continue
        }

        # A drain takes its via1 at the end of its column away from the
        # other side's drains, so that its metal2 runs beside the source's
        # short pad for 0.15 um only.
        set side [expr {($c / 2) % 2 == 0 ? $start : $other}]
        set s [expr {$side eq "a" ? 1 : -1}]
        lassign [apply $span [expr {-0.22 * $s}] [expr {0.345 * $s}]] ya yb
        paint_um metal1 [expr {$x - 0.105}] $ya [expr {$x + 0.105}] $yb
        set yv [expr {$y0 + $dir * 0.2 * $s}]
        paint_um via1 [expr {$x - 0.1}] [expr {$yv - 0.1}] [expr {$x + 0.1}] [expr {$yv + 0.1}]
        lassign [apply $span [expr {0.055 * $s}] [expr {($strap_y + 0.23) * $s}]] ya yb
        paint_um metal2 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
        cut via2 $x [expr {$y0 + $dir * $strap_y * $s}] 0.1
    }

    # Fingers: an a finger runs up to its contact under the a gate bar, a b
    # finger down to the b bar. The bars are metal1 only, which keeps the
    # gate nets' wiring small.
    for {set f 0} {$f < $ncol - 1} {incr f} {
        set x [expr {$x0 + ($f + 0.5) * $P}]
        set c [expr {$f % 2 == 0 ? $f : $f + 1}]
        set side [expr {($c / 2) % 2 == 0 ? $start : $other}]
        if {$side eq "a"} { lassign [apply $span -0.36 0.86] ya yb } else { lassign [apply $span -0.86 0.36] ya yb }
        paint_um poly [expr {$x - 0.065}] $ya [expr {$x + 0.065}] $yb
        set yc [expr {$side eq "a" ? 0.76 : -0.76}]
        lassign [apply $span [expr {$yc - 0.15}] [expr {$yc + 0.15}]] ya yb
        paint_um poly [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb
        lassign [apply $span [expr {$yc - 0.08}] [expr {$yc + 0.08}]] ya yb
        paint_um pc [expr {$x - 0.08}] $ya [expr {$x + 0.08}] $yb
    }

    # a poly dummy beyond each end of the diffusion
    foreach x [list [expr {$x0 - 0.3}] [expr {$x0 + ($ncol - 1) * $P + 0.3}]] {
        paint_um poly [expr {$x - 0.065}] [expr {$y0 - 0.36}] [expr {$x + 0.065}] [expr {$y0 + 0.36}]
    }

    # tail straps
    set c 1
    set tails {}
    foreach s $segments {
        lassign $s tail k
        set xa [expr {$x0 + $c * $P}]
        set xb [expr {$x0 + ($c + 2 * ($k - 1)) * $P}]
        hline metal3 [expr {$xa - 0.3}] [expr {$xb + 0.3}] $y0 0.24
        lappend tails [list $tail [expr {$c0 + $c}] [expr {$c0 + $c + 2 * ($k - 1)}]]
        incr c [expr {2 * $k}]
    }
    return $tails
}

# The array, in cell tp_pairs: rows from the top, row r at y = -row_pitch r.
# Returns, for every tail segment, {tap bit row first_column last_column}.
proc pair_array {} {
    global pair_taps pair_first row_pitch pitch_col strap_y
    fresh tp_pairs
    set width_units 32
    set ncol [expr {2 * $width_units + 1}]
    set out {}
    set seen {}
    foreach tap $pair_taps r {0 1 2 3 4 5} {
        set y0 [expr {-$row_pitch * $r}]
        set dir [expr {$r % 2 == 0 ? 1 : -1}]
        set start [expr {$tap eq "0" ? "b" : "a"}]
        set order [dict get $pair_first $tap]

        # runs of units: the first strip in the tap's order, the second its
        # mirror image without bit 0
        set units {}
        set u 0
        foreach bit $order {
            set k [pair_units $bit]
            lappend units [list $bit $u $k]
            incr u $k
        }
        set second [expr {[lsearch $seen $tap] >= 0}]
        lappend seen $tap
        if {$second} {
            set mirrored {}
            foreach run $units {
                lassign $run bit u k
                if {$bit == 0} { continue }
                lappend mirrored [list $bit [expr {$width_units - $u - $k}] $k]
            }
            set units [lsort -integer -index 1 $mirrored]
        }

        # contiguous runs share one strip
        set strips {}
        set current {}
        set next -1
        foreach run $units {
            lassign $run bit u k
            if {$u != $next && [llength $current]} { lappend strips $current; set current {} }
            lappend current $run
            set next [expr {$u + $k}]
        }
        lappend strips $current
        set bar_ends {}
        foreach strip $strips {
            set u0 [lindex $strip 0 1]
            set segments {}
            foreach run $strip { lappend segments [list [lindex $run 0] [lindex $run 2]] }
            # drains alternate a and b, so a strip from an odd unit starts on the other side
            set side [expr {$u0 % 2 == 0 ? $start : ($start eq "a" ? "b" : "a")}]
            foreach t [pair_strip [expr {2 * $u0}] $y0 $dir $side $segments] {
                lassign $t bit c1 c2
                lappend out [list $tap $bit $r $c1 $c2]
            }
            lappend bar_ends [expr {2 * $u0}] [expr {2 * ([lindex $strip end 1] + [lindex $strip end 2])}]
        }

        # gate bars' metal1, through any gap between strips
        set xe [expr {[tcl::mathfunc::max {*}$bar_ends] * $pitch_col - 0.1}]
        foreach yc {0.76 -0.76} {
            hline metal1 -0.3 $xe [expr {$y0 + $dir * $yc}] 0.16
        }

        # Summing straps, sum_n on the a side. An inner strap takes two
        # strips' current and is 0.5 um wide, the top and bottom ones take
        # one strip's and are 0.3 um (the kit's metal3 rules).
        foreach ys [list $strap_y -$strap_y] {
            set y [expr {$y0 + $dir * $ys}]
            set outer [expr {($r == 0 && $y > $y0) || ($r == 5 && $y < $y0)}]
            hline metal3 -0.3 [expr {($ncol - 1) * $pitch_col + 0.3}] $y [expr {$outer ? 0.3 : 0.5}]
        }
    }

    # substrate ties above and below the strips
    foreach y [list 2.0 [expr {-$row_pitch * 5 - 2.0}]] {
        ptap_row -0.3 [expr {($ncol - 1) * $pitch_col + 0.3}] $y
    }
    save tp_pairs
    return $out
}

# input-swap switches

# One tap's sign: four pass gates and the inverter that makes pos from
# neg. Each pass gate's NMOS sits under the left half of its PMOS, so that
# its two columns lie under the PMOS columns of the same nets and each
# column's metal2 runs straight to its strap: the inputs (x_p or x_n) on
# the upper strap, ga and gb on the two below it. Order: inverter, then
# x_p to ga, x_p to gb (both closed while pos), x_n to ga, x_n to gb.
array set SY {
    vss 0.3  neg_l 1.1  pos_l 1.7  n_bottom 2.695  gb 4.9  ga 6.1  in 7.3  well 7.8
    p_bottom 8.505  in_u 11.1  neg_u 11.8  pos_u 12.4  vdd 13.2  top 13.7  pitch 14.1
}
set swap_gates {{x_p ga pos} {x_p gb neg} {x_n ga neg} {x_n gb pos}}
set swap_x {4.0 9.04 14.08 19.12}
set swap_width 21.8

proc swap_devices {} {
    device sw_pg sg13_lv_pmos {w 2 l 0.13 nf 8 guard 0 doports 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 diffcov 30}
    device sw_ng sg13_lv_nmos {w 2 l 0.13 nf 1 guard 0 doports 0 topc 0 botc 1 viagate 0 diffcov 30}
    device sw_inp sg13_lv_pmos {w 0.6 l 0.13 nf 1 guard 0 doports 0 topc 0 botc 0 viagate 0}
    device sw_inn sg13_lv_nmos {w 0.3 l 0.13 nf 1 guard 0 doports 0 topc 0 botc 0 viagate 0}
}

# y at which a device's diffusion starts at bottom, for a device cell
proc bottom_at {name layer bottom} {
    lassign [columns $name $layer] xs ylo yhi
    set dlo 1e9
    foreach r [dict get $::geom($name) [expr {$layer eq "ndiffc" ? "ndiff" : "pdiff"}]] {
        set dlo [expr {min($dlo, [lindex $r 1])}]
    }
    return [expr {$bottom - $dlo}]
}

proc swap_cell {} {
    global SY swap_gates swap_x swap_width
    swap_devices
    fresh tp_swap
    set W $swap_width
    set yp [bottom_at sw_pg pdiffc $SY(p_bottom)]
    set yn [bottom_at sw_ng ndiffc $SY(n_bottom)]
    lassign [columns sw_pg pdiffc] pcols plo phi
    lassign [columns sw_ng ndiffc] ncols nlo nhi

    # supplies
    ptap_row 0.3 [expr {$W - 0.3}] $SY(vss)
    hline metal3 -1.6 $W $SY(vss) 0.4
    ntap_row 0.4 [expr {$W - 0.4}] $SY(vdd)
    hline metal1 0.3 [expr {$W - 0.3}] $SY(vdd) 0.3
    hline metal3 -1.6 $W $SY(vdd) 0.4
    foreach x [list 6.0 [expr {$W - 0.4}]] {
        stack13 $x $SY(vss)
        stack13 $x $SY(vdd)
    }
    paint_um nwell -0.2 $SY(well) [expr {$W + 0.2}] $SY(top)

    foreach gate $swap_gates X $swap_x {
        lassign $gate in out on
        set off [expr {$on eq "pos" ? "neg" : "pos"}]
        set xn [expr {$X - 1.785}]
        place sw_pg $X $yp
        place sw_ng $xn $yn
        set j 0
        # The PMOS inputs go up to a strap of their own over the device, the
        # outputs down, so no input runs beside an output. The first input
        # column also goes down, which joins the two input straps.
        foreach c $pcols {
            set x [expr {$X + $c}]
            set yv [expr {$yp + ($plo + $phi) / 2.0}]
            cut via1 $x $yv 0.1
            if {$j % 2 == 0} {
                vline metal2 $x [expr {$yv - 0.15}] [expr {$SY(in_u) + 0.15}] 0.2
                cut via2 $x $SY(in_u) 0.1
                if {$j == 0} {
                    vline metal2 $x [expr {$SY(in) - 0.15}] [expr {$yv + 0.15}] 0.2
                    cut via2 $x $SY(in) 0.1
                }
            } else {
                vline metal2 $x [expr {$SY($out) - 0.15}] [expr {$yv + 0.15}] 0.2
                cut via2 $x $SY($out) 0.1
            }
            incr j
        }
        drop [expr {$xn + [lindex $ncols 0]}] [expr {$yn + $nlo}] [expr {$yn + $nhi}] $SY(in)
        drop [expr {$xn + [lindex $ncols 1]}] [expr {$yn + $nlo}] [expr {$yn + $nhi}] $SY($out)

        # PMOS gate on the off signal above, NMOS gate on the on signal below
        lassign [gate_row sw_pg top] glo ghi
        set xg [expr {$X + 2.52}]
        set yb [gate_bar [expr {$X - 1.9}] [expr {$X + 1.9}] [expr {$yp + $glo}] [expr {$yp + $ghi}] $xg]
        grow_pads sw_pg $X $yp top
        cut via1 $xg $yb
        vline metal2 $xg [expr {$yb - 0.15}] [expr {$SY(${off}_u) + 0.15}] 0.3
        cut via2 $xg $SY(${off}_u)
        lassign [gate_row sw_ng bottom] glo ghi
        set xg [expr {$X - 1.05}]
        set yb [gate_bar [expr {$xn - 0.1}] [expr {$xn + 0.1}] [expr {$yn + $glo}] [expr {$yn + $ghi}] $xg]
        grow_pads sw_ng $xn $yn bottom
        cut via1 $xg $yb
        vline metal2 $xg [expr {$SY(${on}_l) - 0.15}] [expr {$yb + 0.15}] 0.3
        cut via2 $xg $SY(${on}_l)
    }

    # inverter, neg in and pos out, its two gates joined in poly with one
    # contact between the rows
    set xi 0.8
    set ypi [bottom_at sw_inp pdiffc $SY(p_bottom)]
    set yni [bottom_at sw_inn ndiffc $SY(n_bottom)]
    place sw_inp $xi $ypi
    place sw_inn $xi $yni
    lassign [columns sw_inp pdiffc] cols lo hi
    drop [expr {$xi + [lindex $cols 0]}] [expr {$ypi + $lo}] [expr {$ypi + $hi}] $SY(vdd)
    drop [expr {$xi + [lindex $cols 1]}] [expr {$ypi + $lo}] [expr {$ypi + $hi}] $SY(pos_u)
    set p_bottom [expr {$ypi + $lo - 0.07}]
    lassign [columns sw_inn ndiffc] cols lo hi
    drop [expr {$xi + [lindex $cols 0]}] [expr {$yni + $lo}] [expr {$yni + $hi}] $SY(vss)
    drop [expr {$xi + [lindex $cols 1]}] [expr {$yni + $lo}] [expr {$yni + $hi}] $SY(pos_l)
    foreach c $cols {
        set x [expr {$xi + $c}]
        paint_um metal1 [expr {$x - 0.13}] [expr {$yni + ($lo + $hi) / 2.0 - 0.25}] [expr {$x + 0.13}] [expr {$yni + ($lo + $hi) / 2.0 + 0.25}]
    }
    set n_top [expr {$yni + $hi + 0.07}]
    paint_um poly [expr {$xi - 0.065}] [expr {$n_top + 0.1}] [expr {$xi + 0.065}] [expr {$p_bottom - 0.1}]
    set yc 5.2
    paint_um poly [expr {$xi - 0.2}] [expr {$yc - 0.2}] [expr {$xi + 0.2}] [expr {$yc + 0.2}]
    paint_um pc [expr {$xi - 0.08}] [expr {$yc - 0.08}] [expr {$xi + 0.08}] [expr {$yc + 0.08}]
    set xg [expr {$xi - 0.75}]
    hline metal1 [expr {$xg - 0.15}] [expr {$xi + 0.15}] $yc 0.3
    cut via1 $xg $yc
    vline metal2 $xg [expr {$SY(neg_l) - 0.15}] [expr {$yc + 0.15}] 0.3
    cut via2 $xg $SY(neg_l)

    # gate tracks, joined at the left edge on metal2
    foreach net {neg pos} x {-0.7 -1.3} {
        foreach level {l u} {
            hline metal3 [expr {$x - 0.2}] [expr {$W - 0.3}] $SY(${net}_$level) 0.3
            cut via2 $x $SY(${net}_$level)
        }
        vline metal2 $x [expr {$SY(${net}_l) - 0.15}] [expr {$SY(${net}_u) + 0.15}] 0.3
    }

    # straps: inputs over their two gates, ga and gb out to the right edge
    lassign $swap_x x1 x2 x3 x4
    foreach level {in in_u} {
        hline metal3 [expr {$x1 - 2.24}] [expr {$x2 + 2.24}] $SY($level) 0.3
        hline metal3 [expr {$x3 - 2.24}] [expr {$x4 + 2.24}] $SY($level) 0.3
    }
    hline metal3 [expr {$x1 - 1.73}] $W $SY(ga) 0.3
    hline metal3 [expr {$x2 - 1.73}] $W $SY(gb) 0.3
    save tp_swap
}

# summing load, common-mode loops and the mirror's reference current

# The load is one band: NMOS along the bottom on the vss rail, PMOS along
# the top on the vdd rail, and between them one metal3 trunk a net. An
# NMOS terminal reaches its trunk up on metal2, a PMOS terminal down on
# metal4, so the two shelves never meet. The summing resistors and the
# summing sources and sinks sit at the left end, next to the pair array,
# and the reference divider at the right end.
array set LD {
    vss 0.4  n_bottom 2.0  trunk 1.4  sum_p 12.65  cms 13.95  sum_n 15.25  p_bottom 18.6  vdd 27.8  top 28.6
}

# The summing trunks carry the whole current of their side, up to 2.7 mA,
# so they are 1.5 um wide (the kit's metal3 rule, 2 mA/um), 2.6 um apart
# like the array's straps, and cms runs between them. Every drop onto them
# has a via array of its own.
set trunks {vx ref ref2 nbias turn pbias vamp ct ck n3 pg n2 o1 od kd ko line sum_p cms sum_n}
set wide_trunks {sum_p sum_n}
proc trunk_y {net} {
    if {$net in {sum_p cms sum_n}} { return $::LD($net) }
    set i [lsearch $::trunks $net]
    if {$i < 0} { error "no trunk for $net" }
    return [expr {$::LD(trunk) + 0.6 * $i}]
}
proc trunk_width {net} { return [expr {$net in $::wide_trunks ? 1.5 : 0.3}] }

# a via array, cuts in a column, where a drop carries a summing current
proc via_column {type x y w h} {
    paint_um $type [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# every point where a trunk is reached, for its extent
proc reach {net x} { lappend ::reached($net) $x }

# A shelf device of nf fingers, its left diffusion edge at x0. nets gives
# each contact column's net, gates one net for all fingers or one a
# finger. Returns the x where the next device may start.
proc shelf_device {name kind w l nf x0 nets gates {extra {}}} {
    global LD
    set pmos [expr {$kind eq "sg13_lv_pmos"}]
    device $name $kind [dict merge [list w $w l $l nf $nf guard 0 doports 0 gate_to_polycont 0.30 viagate 0] $extra]
    set layer [expr {$pmos ? "pdiffc" : "ndiffc"}]
    lassign [columns $name $layer] cols ylo yhi
    set xc [expr {$x0 + 0.15 - [lindex $cols 0]}]
    set yc [bottom_at $name $layer [expr {$pmos ? $LD(p_bottom) : $LD(n_bottom)}]]
    place $name $xc $yc
    set right [expr {$xc + [lindex $cols end] + 0.15}]

    # columns
    foreach c $cols net $nets {
        set x [expr {$xc + $c}]
        if {$pmos && $net eq "vdd"} {
            drop $x [expr {$yc + $ylo}] [expr {$yc + $yhi}] $LD(vdd)
        } elseif {!$pmos && $net eq "vss"} {
            drop $x [expr {$yc + $ylo}] [expr {$yc + $yhi}] $LD(vss)
        } elseif {$pmos} {
            set ys [expr {$yc + $ylo + 0.5}]
            via_column via2 $x $ys 0.3 0.75
            paint_um metal3 [expr {$x - 0.15}] [expr {$ys - 0.45}] [expr {$x + 0.15}] [expr {$ys + 0.45}]
            via_column via3 $x $ys 0.3 0.75
            vline metal4 $x [expr {[trunk_y $net] - 0.65}] [expr {$ys + 0.45}] 0.3
            if {$net in $::wide_trunks} {
                via_column via3 $x [trunk_y $net] 0.3 1.2
            } else {
                cut via3 $x [trunk_y $net]
            }
            reach $net $x
        } else {
            set yt [trunk_y $net]
            if {$net in $::wide_trunks} {
                vline metal2 $x [expr {$yc + $yhi - 0.1}] [expr {$yt + 0.45}] 0.3
                via_column via2 $x $yt 0.3 0.75
            } else {
                drop $x [expr {$yc + $ylo}] [expr {$yc + $yhi}] $yt
            }
            reach $net $x
        }
    }

    # gates: PMOS from the lower pads, NMOS from the upper ones
    set side [expr {$pmos ? "bottom" : "top"}]
    lassign [gate_row $name $side] glo ghi
    set yg [expr {$yc + ($glo + $ghi) / 2.0}]
    foreach other {top bottom} {
        lassign [gate_row $name $other] olo ohi
        if {[llength $gates] == 1} {
            paint_um metal1 [expr {$xc + [lindex $cols 0]}] [expr {$yc + $olo}] [expr {$xc + [lindex $cols end]}] [expr {$yc + $ohi}]
        }
    }
    if {[llength $gates] > 1} {
        # one net a finger, each from its own pad
        foreach net $gates j [lrange [lsort -real $cols] 0 end-1] {
            set x [expr {$xc + $j + $l / 2.0 + 0.19}]
            paint_um via1 [expr {$x - 0.2}] [expr {$yc + $glo}] [expr {$x + 0.2}] [expr {$yc + $ghi}]
            vline metal2 $x [expr {min($yc + $glo, [trunk_y $net] - 0.15)}] [expr {max($yc + $ghi, [trunk_y $net] + 0.15)}] 0.3
            cut via2 $x [trunk_y $net]
            reach $net $x
        }
        return [expr {$right + 0.8}]
    }
    set net [lindex $gates 0]
    if {!$pmos && $l >= 0.5} {
        # between two columns, clear of both
        set x [expr {$xc + [lindex $cols 0] + $l / 2.0 + 0.19}]
        paint_um via1 [expr {$x - 0.2}] [expr {$yc + $glo}] [expr {$x + 0.2}] [expr {$yc + $ghi}]
        vline metal2 $x [expr {min($yc + $glo, [trunk_y $net] - 0.15)}] [expr {max($yc + $ghi, [trunk_y $net] + 0.15)}] 0.3
        cut via2 $x [trunk_y $net]
        reach $net $x
        return [expr {$right + 0.8}]
    }
    # beside the device, the strap carried out to a contact stack
    set xs [expr {$right + 0.55}]
    paint_um metal1 [expr {$right - 0.2}] [expr {$yc + $glo}] [expr {$xs + 0.2}] [expr {$yc + $ghi}]
    if {$pmos} {
        paint_um metal1 [expr {$xs - 0.2}] [expr {$yg - 0.2}] [expr {$xs + 0.2}] [expr {$yg + 0.2}]
        stack14 $xs $yg
        vline metal4 $xs [expr {[trunk_y $net] - 0.15}] [expr {$yg + 0.15}] 0.3
        cut via3 $xs [trunk_y $net]
    } else {
        paint_um metal1 [expr {$xs - 0.2}] [expr {$yg - 0.2}] [expr {$xs + 0.2}] [expr {$yg + 0.2}]
        cut via1 $xs $yg
        vline metal2 $xs [expr {min($yg, [trunk_y $net]) - 0.15}] [expr {max($yg, [trunk_y $net]) + 0.15}] 0.3
        cut via2 $xs [trunk_y $net]
    }
    reach $net $xs
    return [expr {$xs + 0.8}]
}

# A resistor cell: the kit's generator, heads in metal1 and metal2.
proc resistor {name kind w l} {
    device $name $kind [list w $w l $l bar 0 guard 0 doports 0]
}

# metal2 from a resistor head at (x, yh) to a trunk
proc head_to_trunk {x yh net} {
    set yt [trunk_y $net]
    set reach [expr {$net in $::wide_trunks ? 0.45 : 0.25}]
    vline metal2 $x [expr {min($yt, $yh) - $reach}] [expr {max($yt, $yh) + $reach}] 0.36
    if {$net in $::wide_trunks} {
        via_column via2 $x $yt 0.36 0.75
    } else {
        cut via2 $x $yt
    }
    reach $net $x
}

# The load in its own cell. ends gives, for a net, the x (load's own
# coordinates) to which its trunk must run for the top level.
proc draw_load {ends} {
    global LD trunks reached
    array unset reached
    fresh ffe_taps_load
    resistor ld_rhigh_sense rhigh 0.5 15
    resistor ld_rppd rppd 2 3.2
    resistor ld_rhigh rhigh 0.5 12

    # common-mode sense, sum at the upper heads, cms at the lower
    lassign [heads ld_rhigh_sense] hx htop hbottom
    set ys [expr {1.35 - $hbottom}]
    foreach x {0.6 2.2} net {sum_p sum_n} {
        place ld_rhigh_sense $x $ys
        head_to_trunk $x [expr {$ys + $htop}] $net
    }
    set yb [expr {$ys + $hbottom}]
    hline metal2 0.42 2.38 $yb 0.37
    head_to_trunk 1.4 $yb cms

    # Summing load, vdd at the upper heads, its lower heads just above the
    # trunks. A load resistor carries up to 0.9 mA (at reset at fast), so
    # its drops are 1 um of metal2 with four vias at each end.
    lassign [heads ld_rppd] hx htop hbottom
    set yr [expr {$LD(sum_n) + 1.4 - $hbottom}]
    foreach x {4.6 7.4} net {sum_p sum_n} {
        place ld_rppd $x $yr
        set yh [expr {$yr + $hbottom}]
        vline metal2 $x [expr {[trunk_y $net] - 0.45}] [expr {$yh + 0.2}] 1.0
        via_column via2 $x [trunk_y $net] 0.9 0.7
        reach $net $x
        vline metal2 $x [expr {$yr + $htop - 0.2}] [expr {$LD(vdd) + 0.4}] 1.0
        via_column via2 $x $LD(vdd) 0.9 0.7
    }

    # NMOS shelf
    set n_gaps {}
    set p_gaps {}
    set x 9.6
    foreach {name w l nf nets gates} {
        ld_ns 2 0.13 8 {vss sum_p vss sum_n vss sum_n vss sum_p vss} n3
        ld_kn 2 2 1 {n3 vss} n3
        ld_vam 2 1 13 {vss vamp vss vamp vss ct vss ct vss ck vss ck vss n3} vamp
        ld_mn 2 1 5 {vss pg vss pg vss n2} n2
        ld_m12 2 2 2 {o1 ct od} {ref cms}
        ld_k12 2 2 2 {kd ck ko} {ref2 cms}
        ld_nin 2 1 2 {turn vss vx} {nbias vx}
    } {
        set x [shelf_device $name sg13_lv_nmos $w $l $nf $x $nets $gates]
        lappend n_gaps [expr {$x - 0.4}]
    }
    set n_end $x

    # PMOS shelf
    # The summing sources' contacts and via1 cover a fifth of each column,
    # which still carries its 0.5 mA, because full-length metal2 beside the
    # vdd columns put 16 fF on each summing net.
    set x 9.6
    set p_start $x
    foreach {name w l nf nets gates extra} {
        ld_ps 7.5 0.18 16 {vdd sum_p vdd sum_n vdd sum_n vdd sum_p vdd sum_p vdd sum_n vdd sum_n vdd sum_p vdd} pg {diffcov 20 viasrc 20 viadrn 20}
        ld_md 2 0.18 1 {pg vdd} pg {}
        ld_m34 5 0.5 4 {od vdd o1 vdd od} od {}
        ld_mx 5 0.5 2 {n2 vdd n2} o1 {}
        ld_k34 5 0.5 4 {kd vdd ko vdd kd} kd {}
        ld_ky 5 0.5 2 {n3 vdd n3} ko {}
        ld_pvx 4 1 2 {vx vdd vamp} pbias {}
        ld_pturn 8 1 4 {turn vdd line vdd turn} turn {}
    } {
        set x [shelf_device $name sg13_lv_pmos $w $l $nf $x $nets $gates $extra]
        lappend p_gaps [expr {$x - 0.4}]
    }
    set p_end $x

    # Reference divider: vx through nine units to ref2, ref2 through three
    # to vdd, five in parallel from ref2 to ref, ref through nine to vss.
    # Chains turn on metal2 jumpers, alternately at the lower and upper heads.
    lassign [heads ld_rhigh] hx htop hbottom
    set x0 [expr {max($n_end, $p_end) + 7.5}]

    # o1 and ko up to TopMetal1 for the compensation capacitors, which sit
    # over the mirror legs. Magic cuts a 0.42 um TopVia1 only from a via5
    # of 0.62 um or more.
    set mim {}
    foreach net {o1 ko} x [list [expr {max($n_end, $p_end) + 1.5}] [expr {max($n_end, $p_end) + 5.5}]] {
        set y [trunk_y $net]
        cut via3 $x $y 0.2
        cut via4 $x $y 0.2
        cut metal5 $x $y 0.6
        cut via5 $x $y 0.31
        cut metal6 $x $y 1.0
        reach $net $x
        lappend mim $net $x $y
    }
    set yd [expr {1.35 - $hbottom}]
    set top [expr {$yd + $htop}]
    set bottom [expr {$yd + $hbottom}]
    for {set u 0} {$u < 26} {incr u} {
        set ux($u) [expr {$x0 + 1.6 * $u}]
        place ld_rhigh $ux($u) $yd
    }
    set jump {{a b y} {
        upvar ux ux
        hline metal2 [expr {$ux($a) - 0.18}] [expr {$ux($b) + 0.18}] $y 0.37
    }}
    foreach {first count phase} {0 9 0 9 3 1 17 9 0} {
        for {set j 0} {$j < $count - 1} {incr j} {
            set a [expr {$first + $j}]
            apply $jump $a [expr {$a + 1}] [expr {($j + $phase) % 2 == 0 ? $top : $bottom}]
        }
    }
    # ref2: chain ends u8 and u9 at their upper heads, the parallel units' upper heads
    apply $jump 8 9 $top
    apply $jump 12 16 $top
    # ref: the parallel units' lower heads and u17
    apply $jump 12 17 $bottom
    head_to_trunk $ux(0) $bottom vx
    head_to_trunk [expr {($ux(8) + $ux(9)) / 2.0}] $top ref2
    head_to_trunk [expr {($ux(12) + $ux(13)) / 2.0}] $top ref2
    head_to_trunk [expr {($ux(13) + $ux(14)) / 2.0}] $bottom ref
    # vdd from u11's lower head and vss from u25's upper head, on metal4
    foreach u {11 25} yh [list $bottom $top] yr [list $LD(vdd) $LD(vss)] {
        set xh $ux($u)
        paint_um metal2 [expr {$xh - 0.2}] [expr {$yh - 0.3}] [expr {$xh + 0.2}] [expr {$yh + 0.3}]
        stack24 $xh $yh
        vline metal4 $xh [expr {min($yh, $yr) - 0.2}] [expr {max($yh, $yr) + 0.2}] 0.4
        cut via3 $xh $yr 0.2
    }
    set width [expr {$ux(25) + 1.0}]

    # rails and their ties, the well over the PMOS shelf
    hline metal3 0 $width $LD(vss) 0.8
    ptap_row 0.3 [expr {$width - 0.3}] $LD(vss)
    hline metal3 0 $width $LD(vdd) 0.8
    ntap_row [expr {$p_start + 0.2}] [expr {$p_end - 0.6}] $LD(vdd)
    hline metal1 [expr {$p_start + 0.1}] [expr {$p_end - 0.5}] $LD(vdd) 0.3
    paint_um nwell [expr {$p_start - 0.5}] [expr {$LD(p_bottom) - 0.75}] [expr {$p_end - 0.2}] $LD(top)
    foreach x [list 9.0 [expr {($ux(1) + $ux(2)) / 2.0}] [expr {($ux(20) + $ux(21)) / 2.0}]] { stack13 $x $LD(vss) }
    foreach x [lrange $p_gaps 0 end-1] { stack13 $x $LD(vdd) }

    # trunks, out to where the top level meets them
    set extents [dict create]
    foreach net $trunks {
        set xs {}
        if {[info exists reached($net)]} { set xs $reached($net) }
        if {[dict exists $ends $net]} { lappend xs [dict get $ends $net] }
        if {![llength $xs]} { error "trunk $net reaches nothing" }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.6)}]
        hline metal3 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] [trunk_y $net] [trunk_width $net]
        dict set extents $net [list $x1 $x2]
    }
    save ffe_taps_load
    return [list $width $mim $extents [lrange $p_gaps 0 end-1]]
}

# array tails

# Every tail segment of the array takes a metal4 track (first strips, the
# upper three rows) or a metal5 track (second strips, the lower three)
# straight up to the tail bus, a segment of bit 5 two of them. All tracks
# lie on the column grid and no two share a column. A leg's tail comes down into the same bus, so a track
# that rises past the bottom of a leg's tail keeps 0.56 um from it
# (forbidden: {x bottom} of every leg tail). Segments with the fewest
# columns are placed first.
proc assign_tracks {segments x_of forbidden} {
    set order [lsort -command {apply {{a b} {
        set na [expr {[lindex $a 4] - [lindex $a 3]}]
        set nb [expr {[lindex $b 4] - [lindex $b 3]}]
        expr {$na - $nb}
    }}} $segments]
    set used {}
    set result [dict create]
    if {![place_tracks $order 0 $x_of $forbidden used result]} { error "array tails: no track assignment" }
    return $result
}

proc place_tracks {order i x_of forbidden usedvar resultvar} {
    upvar $usedvar used $resultvar result
    if {$i == [llength $order]} { return 1 }
    lassign [lindex $order $i] tap bit row c1 c2 idx
    set candidates {}
    for {set c $c1} {$c <= $c2} {incr c} {
        if {[lsearch $used $c] >= 0} { continue }
        set x [apply $x_of $c]
        set top [expr {[bus_y $tap $bit] + 0.35}]
        set clear 1
        foreach f $forbidden {
            lassign $f xf yf
            if {abs($x - $xf) < 0.56 && $top > $yf - 0.25} { set clear 0 }
        }
        if {!$clear} { continue }
        set gap 99
        foreach u $used { set gap [expr {min($gap, abs($u - $c))}] }
        lappend candidates [list $c $gap]
    }
    foreach candidate [lsort -integer -decreasing -index 1 $candidates] {
        set c [lindex $candidate 0]
        lappend used $c
        dict set result [list $tap $bit $row $idx] $c
        if {[place_tracks $order [expr {$i + 1}] $x_of $forbidden used result]} { return 1 }
        set used [lrange $used 0 end-1]
        dict unset result [list $tap $bit $row $idx]
    }
    return 0
}

# the block

# Floorplan, bottom to top: the switches of the three taps on the left,
# then the gate band, the pair array and the load, whose summing trunks
# meet the array's spines. Above them the tail bus, one metal3 track a
# tail, and over that the three rows of mirror legs, pre-cursor at the
# top. The compensation capacitors lie over the legs. vss and vdd reach
# every part through spines at both ends and two metal5 lines along the
# bottom edge.
set tap_names {m 0 p}
set tap_prefix {m cm 0 c0 p cp}
set tap_input {m xm 0 x0 p xp}

set swap_x0 2.0
set swap_y {m 0.0 0 14.1 p 28.2}
set band_x {m {24.4 28.9} 0 {25.9 30.4} p {27.4 31.9}}
set array_x0 33.1
set array_y0 32.0
set x_sum_p [expr {$array_x0 + 34.2}]
set x_sum_n [expr {$array_x0 + 37.2}]
set load_x0 [expr {$array_x0 + 38.7}]
set load_y0 7.65
set bus_y0 40.0
set leg_y {m 111.3 0 81.7 p 52.1}
set leg_track {m 0 0 1 p 2}
set x_vss_left -1.5
set x_vdd_left -0.2
set y_vss_line 0.6
set y_vdd_line 1.9
set x_line 192.6
set x_vdd_right 193.5
set mim_y {72.0 106.0}

# cells
foreach name {m p} { leg_row $name 0 }
set leg_width [leg_row 0 1]
swap_cell
set array_tails [pair_array]
set load_ends [dict create sum_p [expr {$x_sum_p - 0.55 - $load_x0}] sum_n [expr {$x_sum_n - 0.55 - $load_x0}] \
    line [expr {$x_line - $load_x0}]]
lassign [draw_load $load_ends] load_width load_mim load_extents load_vdd_stacks
device ld_cap cap_cmim {w 30 l 30 doports 0}

load ffe_taps -force
select top cell
select area
delete
foreach name $tap_names {
    place tp_legs_$name 0 [dict get $leg_y $name]
    place tp_swap $swap_x0 [dict get $swap_y $name]
}
place tp_pairs $array_x0 $array_y0
place ffe_taps_load $load_x0 $load_y0

# Bus tracks: bits 0 to 3 of each tap, then bits 4 and 5 of the three
# taps at the top. The legs' tails that come down over the array are those
# of bits 4 and 5, so they end above every short segment's track.
proc bus_y {tap bit} {
    set t [lsearch {m 0 p} $tap]
    set i [expr {$bit < 4 ? 4 * $t + $bit : 12 + 3 * ($bit - 4) + $t}]
    return [expr {$::bus_y0 + 0.6 * $i}]
}
foreach name $tap_names { for {set b 0} {$b < 6} {incr b} { set bus_reach($name,$b) {} } }

# leg tails down to the bus
set leg_tails {}
foreach name $tap_names {
    set x 0.5
    set yrow [dict get $leg_y $name]
    foreach bit $leg_slots {
        set k [slot_units $bit]
        if {$bit ne "ref"} {
            foreach dx [slot_tails $k [dict get $leg_track $name]] {
                set xt [expr {$x + $dx}]
                set yt [expr {$yrow + $LY(drain)}]
                cut via3 $xt $yt 0.13
                vline metal4 $xt [expr {[bus_y $name $bit] - 0.2}] [expr {$yt + 0.2}] 0.26
                cut via3 $xt [bus_y $name $bit] 0.13
                lappend bus_reach($name,$bit) $xt
                lappend leg_tails [list $xt [expr {[bus_y $name $bit] - 0.2}]]
            }
        }
        set x [expr {$x + [slot_width $k]}]
    }
}

# array tails up to the bus
set x_of [list {c} [list expr "\$c * $pitch_col + $array_x0"]]
set array_lines {}
foreach segment $array_tails {
    lappend array_lines [concat $segment 0]
    if {[lindex $segment 1] == 5} { lappend array_lines [concat $segment 1] }
}
set tracks [assign_tracks $array_lines $x_of $leg_tails]
foreach segment $array_lines {
    lassign $segment tap bit row c1 c2 idx
    set x [expr {[dict get $tracks [list $tap $bit $row $idx]] * $pitch_col + $array_x0}]
    set y [expr {$array_y0 - $row_pitch * $row}]
    set yb [bus_y $tap $bit]
    cut via3 $x $y 0.13
    if {$row < 3} {
        vline metal4 $x [expr {$y - 0.2}] [expr {$yb + 0.2}] 0.26
    } else {
        paint_um metal4 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
        cut via4 $x $y 0.13
        vline metal5 $x [expr {$y - 0.2}] [expr {$yb + 0.2}] 0.26
        cut via4 $x $yb 0.13
        paint_um metal4 [expr {$x - 0.13}] [expr {$yb - 0.3}] [expr {$x + 0.13}] [expr {$yb + 0.3}]
    }
    cut via3 $x $yb 0.13
    lappend bus_reach($tap,$bit) $x
}
foreach name $tap_names {
    for {set b 0} {$b < 6} {incr b} {
        set xs $bus_reach($name,$b)
        hline metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [bus_y $name $b] 0.3
    }
}

# gate band: each tap's ga and gb from its switches to the bars of its two strips
foreach name $tap_names {
    set rows {}
    foreach tap $pair_taps r {0 1 2 3 4 5} { if {$tap eq $name} { lappend rows $r } }
    lassign [dict get $band_x $name] x_ga x_gb
    set ys [dict get $swap_y $name]
    foreach net {ga gb} xv [list $x_ga $x_gb] {
        set y_switch [expr {$ys + $SY($net)}]
        hline metal3 [expr {$swap_x0 + $swap_width - 0.1}] [expr {$xv + 0.2}] $y_switch 0.3
        cut via2 $xv $y_switch
        set yv [list $y_switch]
        foreach r $rows {
            set dir [expr {$r % 2 == 0 ? 1 : -1}]
            set yb [expr {$array_y0 - $row_pitch * $r + ($net eq "ga" ? $dir : -$dir) * 0.76}]
            hline metal1 [expr {$xv - 0.2}] [expr {$array_x0 - 0.2}] $yb 0.16
            paint_um metal1 [expr {$xv - 0.2}] [expr {$yb - 0.15}] [expr {$xv + 0.2}] [expr {$yb + 0.15}]
            cut via1 $xv $yb
            lappend yv $yb
        }
        vline metal2 $xv [expr {[tcl::mathfunc::min {*}$yv] - 0.15}] [expr {[tcl::mathfunc::max {*}$yv] + 0.15}] 0.2
    }
}

# Summing spines at the array's right end, 1.5 um of metal4 each, and the
# load's trunks onto them. A strap carries at most two strips' current
# (three cuts a junction), the trunk its side's whole current (nine cuts).
set array_right [expr {$array_x0 + 64 * $pitch_col}]
array unset spine_y
foreach r {0 1 2 3 4 5} {
    set dir [expr {$r % 2 == 0 ? 1 : -1}]
    set y [expr {$array_y0 - $row_pitch * $r}]
    foreach net {sum_n sum_p} side {1 -1} {
        set ys [expr {$y + $side * $dir * $strap_y}]
        set xs [set x_$net]
        hline metal3 [expr {$array_right + 0.2}] [expr {$xs + 0.75}] $ys 0.5
        paint_um via3 [expr {$xs - 0.65}] [expr {$ys - 0.15}] [expr {$xs + 0.65}] [expr {$ys + 0.15}]
        lappend spine_y($net) $ys
    }
}
foreach net {sum_p sum_n} {
    set xs [set x_$net]
    set yt [expr {$load_y0 + [trunk_y $net]}]
    paint_um via3 [expr {$xs - 0.65}] [expr {$yt - 0.65}] [expr {$xs + 0.65}] [expr {$yt + 0.65}]
    lappend spine_y($net) $yt
    vline metal4 $xs [expr {[tcl::mathfunc::min {*}$spine_y($net)] - 0.75}] [expr {[tcl::mathfunc::max {*}$spine_y($net)] + 0.75}] 1.5
}

# line: the legs' gate straps on a metal2 spine down to the load's trunk
set line_y [list [expr {$load_y0 + [trunk_y line]}]]
cut via2 $x_line [lindex $line_y 0]
foreach name $tap_names {
    foreach side {top bottom} {
        lassign [gate_row tp_leg2 $side] glo ghi
        set y [expr {[dict get $leg_y $name] + $LY(leg) + ($glo + $ghi) / 2.0}]
        paint_um via1 [expr {$x_line - 0.2}] [expr {[dict get $leg_y $name] + $LY(leg) + $glo}] [expr {$x_line + 0.2}] [expr {[dict get $leg_y $name] + $LY(leg) + $ghi}]
        hline metal1 [expr {$leg_width - 0.1}] [expr {$x_line + 0.2}] $y [expr {$ghi - $glo}]
        lappend line_y $y
    }
}
vline metal2 $x_line [expr {[tcl::mathfunc::min {*}$line_y] - 0.15}] [expr {[tcl::mathfunc::max {*}$line_y] + 0.15}] 0.3

# supplies
# vss: the left spine through the switches and the legs, the array's ties,
# the load's rail, all on the metal5 line along the bottom
set y_top_vss [expr {[dict get $leg_y m] + $LY(vss)}]
vline metal4 $x_vss_left [expr {$y_vss_line - 0.5}] [expr {$y_top_vss + 0.5}] 1.4
vline metal4 $x_vdd_left [expr {$y_vdd_line - 0.3}] [expr {[dict get $swap_y p] + $SY(vdd) + 0.2}] 0.4
hline metal5 [expr {$x_vss_left - 0.7}] [expr {$load_x0 + 9.5}] $y_vss_line 1.0
hline metal5 [expr {$x_vdd_left - 0.3}] [expr {$x_vdd_right + 0.7}] $y_vdd_line 0.6
via_column via4 $x_vss_left $y_vss_line 1.2 0.8
cut via4 $x_vdd_left $y_vdd_line 0.2
cut via4 $x_vdd_right $y_vdd_line 0.2
foreach name $tap_names {
    set ys [dict get $swap_y $name]
    foreach net {vss vdd} {
        hline metal3 [expr {$x_vss_left - 0.3}] [expr {$swap_x0 - 1.5}] [expr {$ys + $SY($net)}] 0.4
        cut via3 [set x_${net}_left] [expr {$ys + $SY($net)}] 0.15
    }
    set yrow [dict get $leg_y $name]
    hline metal3 [expr {$x_vss_left - 0.7}] 0.1 [expr {$yrow + $LY(vss)}] 0.9
    via_column via3 $x_vss_left [expr {$yrow + $LY(vss)}] 1.2 0.8
    hline metal1 [expr {$x_vss_left - 0.3}] 0.1 [expr {$yrow + $LY(tie_b)}] 0.3
    paint_um metal1 [expr {$x_vss_left - 0.2}] [expr {$yrow + $LY(tie_b) - 0.2}] [expr {$x_vss_left + 0.2}] [expr {$yrow + $LY(tie_b) + 0.2}]
    stack14 $x_vss_left [expr {$yrow + $LY(tie_b)}]
}
set x_array_vss [expr {$array_x0 - 0.6}]
set tie_y [list [expr {$array_y0 + 2.0}] [expr {$array_y0 - $row_pitch * 5 - 2.0}]]
foreach y $tie_y {
    hline metal1 [expr {$x_array_vss - 0.2}] [expr {$array_x0 - 0.2}] $y 0.3
    paint_um metal1 [expr {$x_array_vss - 0.2}] [expr {$y - 0.2}] [expr {$x_array_vss + 0.2}] [expr {$y + 0.2}]
    stack14 $x_array_vss $y
}
vline metal4 $x_array_vss [expr {$y_vss_line - 0.3}] [expr {[lindex $tie_y 0] + 0.2}] 0.4
cut via4 $x_array_vss $y_vss_line 0.2
set x_load_vss [expr {$load_x0 + 9.0}]
vline metal4 $x_load_vss [expr {$y_vss_line - 0.5}] [expr {$load_y0 + $LD(vss) + 0.4}] 0.8
via_column via3 $x_load_vss [expr {$load_y0 + $LD(vss)}] 0.7 0.7
via_column via4 $x_load_vss $y_vss_line 0.7 0.8

# vdd: the load's rail out to the right spine, which also takes the
# reference switches' track and the capacitors' lower plates
set y_rail [expr {$load_y0 + $LD(vdd)}]
hline metal3 [expr {$load_x0 + $load_width - 0.2}] [expr {$x_vdd_right + 0.3}] $y_rail 0.8
cut via3 $x_vdd_right $y_rail 0.2
set y_ref_vdd [expr {[dict get $leg_y 0] + [band_y 6]}]
hline metal3 [expr {$leg_width - 0.1}] [expr {$x_vdd_right + 0.3}] $y_ref_vdd 0.3
cut via3 $x_vdd_right $y_ref_vdd 0.15
vline metal4 $x_vdd_right [expr {$y_vdd_line - 0.3}] [expr {$y_ref_vdd + 0.3}] 1.4

# The summing sources and load resistors draw up to 5 mA from vdd, more
# than the load's rail can carry, so a metal5 strap over the rail takes it
# to the right spine, fed from the rail through stacks over the PMOS.
set y_rail5 [expr {$load_y0 + $LD(vdd)}]
hline metal5 [expr {$load_x0 + 8.5}] [expr {$x_vdd_right + 0.7}] $y_rail5 2.8
via_column via4 $x_vdd_right $y_rail5 1.2 2.6
foreach x $load_vdd_stacks {
    set xs [expr {$load_x0 + $x}]
    via_column via3 $xs $y_rail5 0.7 0.7
    paint_um metal4 [expr {$xs - 0.4}] [expr {$y_rail5 - 0.4}] [expr {$xs + 0.4}] [expr {$y_rail5 + 0.4}]
    via_column via4 $xs $y_rail5 0.7 0.7
}

# compensation capacitors over the legs: o1 on the left four, ko on the
# right two, top plates joined on TopMetal1 and brought down to the load
set mx3 [expr {$load_x0 + [lindex $load_mim 4]}]
set mx2 [expr {$mx3 - 34.0}]
set mx1 [expr {$mx2 - 34.0}]
set mim_x [list $mx1 $mx2 $mx3]
lassign $mim_y my1 my2
foreach cx $mim_x { foreach cy $mim_y { place ld_cap $cx $cy } }
foreach cy $mim_y { hline metal5 [expr {$mx1 - 15.0}] [expr {$mx3 + 15.0}] $cy 4.0 }
foreach cx $mim_x { vline metal5 $cx [expr {$my1 - 15.0}] [expr {$my2 + 15.0}] 4.0 }
hline metal5 [expr {$mx3 + 14.0}] [expr {$x_vdd_right + 0.3}] $my1 2.0
cut via4 $x_vdd_right $my1 0.2
vline metal4 $x_vdd_right [expr {$my1 - 0.3}] [expr {$my1 + 0.3}] 0.4
dict for {net pos} [dict create o1 [lrange $load_mim 1 2] ko [lrange $load_mim 4 5]] {
    lassign $pos lx ly
    set xs [expr {$load_x0 + $lx}]
    set ys [expr {$load_y0 + $ly}]
    if {$net eq "o1"} {
        set y_route [expr {$my1 - 18.0}]
        vline metal6 $xs [expr {$ys - 1.0}] [expr {$y_route + 1.0}] 2.0
        hline metal6 [expr {$mx1 - 1.0}] [expr {$xs + 1.0}] $y_route 2.0
        foreach cx [list $mx1 $mx2] { vline metal6 $cx [expr {$y_route - 1.0}] [expr {$my2 + 1.0}] 2.0 }
    } else {
        vline metal6 $xs [expr {$ys - 1.0}] [expr {$my1 - 18.0}] 2.0
        hline metal6 $xs $mx3 [expr {$my1 - 19.0}] 2.0
        vline metal6 $mx3 [expr {$my1 - 20.0}] [expr {$my2 + 1.0}] 2.0
    }
}

# ports
foreach name $tap_names {
    set prefix [dict get $tap_prefix $name]
    set input [dict get $tap_input $name]
    set yrow [dict get $leg_y $name]
    for {set b 0} {$b < 6} {incr b} { port_label $prefix$b metal3 0.1 [expr {$yrow + [band_y $b]}] }
    set ys [dict get $swap_y $name]
    lassign $swap_x x1 x2 x3 x4
    port_label ${input}_p metal3 [expr {$swap_x0 + $x1}] [expr {$ys + $SY(in)}]
    port_label ${input}_n metal3 [expr {$swap_x0 + $x3}] [expr {$ys + $SY(in)}]
    port_label ${prefix}_neg metal3 [expr {$swap_x0 + 8.0}] [expr {$ys + $SY(neg_l)}]
}
port_label sum_p metal4 $x_sum_p [expr {$load_y0 + [trunk_y sum_p]}]
port_label sum_n metal4 $x_sum_n [expr {$load_y0 + [trunk_y sum_n]}]
foreach net {nbias pbias} {
    port_label $net metal3 [expr {$load_x0 + [lindex [dict get $load_extents $net] 0]}] [expr {$load_y0 + [trunk_y $net]}]
}
port_label vss metal4 $x_vss_left 2.5
port_label vdd metal4 $x_vdd_right 2.5

save ffe_taps
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
