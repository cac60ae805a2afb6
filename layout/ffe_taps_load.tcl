# Summing load, common-mode loop and reference current of ffe_taps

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
