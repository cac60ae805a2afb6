* MEKAR unrolled DFE selection latches

* inverter, minimum size
.subckt dfe_select_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; light loads only
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; twice n for equal edges
.ends dfe_select_inv

.subckt dfe_select_nand2 a b y vdd vss
xmn1 y a n1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; stack of two, drives the enable inverter
xmn2 n1 b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; stack of two, drives the enable inverter
xmp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives the enable inverter and the p enable
xmp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives the enable inverter and the p enable
.ends dfe_select_nand2

* enable inverter, opens a clocked inverter well before its data arrives
.subckt dfe_select_enable a y vdd vss
xmn y a vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; n enable of 2.4 um
xmp y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u  ; twice n for equal edges
.ends dfe_select_enable

* clocked inverter, y = not a while en is high
.subckt dfe_select_tristate a en enb y vdd vss
xmn1 y a n1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; data beside the output, slicer load kept small
xmn2 n1 en vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u  ; wider than data, off the slicer's load
xmp1 y a p1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; data beside the output, slicer load kept small
xmp2 p1 enb vdd vdd sg13_lv_pmos w=4.8u l=0.13u ad=1.632p as=1.632p pd=10.28u ps=10.28u  ; wider than data, off the slicer's load
.ends dfe_select_tristate

* keeper inverter, smallest load on the storage node
.subckt dfe_select_keep a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum width
xmp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; twice n
.ends dfe_select_keep

* output driver for the other phase's select, the demux and the wire
.subckt dfe_select_drive a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u  ; about 8 fF
xmp y a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u  ; twice n for equal edges
.ends dfe_select_drive

* One phase: q is hp when sel is 1, else hn, transparent while ck is high
* (two gate delays late on both edges). The select gates the clock of each
* input's clocked inverter, so sel may move at any time while ck is low.
* It sees one small inverter, to keep the other phase's output fast.
.subckt dfe_select_latch hp hn sel ck ckb q vdd vss

* gated clocks, set up before the data arrives
xsel_b sel sel_b vdd vss dfe_select_inv
xsel_buf sel_b sel_buf vdd vss dfe_select_inv
xen_p_b ck sel_buf en_p_b vdd vss dfe_select_nand2
xen_p en_p_b en_p vdd vss dfe_select_enable
xen_n_b ck sel_b en_n_b vdd vss dfe_select_nand2
xen_n en_n_b en_n vdd vss dfe_select_enable

* mux into the storage node
xdrive_p hp en_p en_p_b x vdd vss dfe_select_tristate
xdrive_n hn en_n en_n_b x vdd vss dfe_select_tristate

* Keeper, on while ck is low. It lets go as ck rises, two gate delays before a
* clocked inverter drives x, and the slicer outputs are still in that time.
xfb x xb vdd vss dfe_select_keep
xmpk1 pk xb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; weak keeper
xmpk2 x ck pk vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; keeper off while open
xmnk2 x ckb nk vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; keeper off while open
xmnk1 nk xb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; weak keeper

xout x q vdd vss dfe_select_drive
cwx x vss 0.5f
.ends dfe_select_latch

.subckt dfe_select ehp ehn ohp ohn clk clkb d_even d_odd vdd vss
xeven ehp ehn d_odd clk clkb d_even vdd vss dfe_select_latch
xodd ohp ohn d_even clkb clk d_odd vdd vss dfe_select_latch

* wire loads
cw_even d_even vss 2f
cw_odd d_odd vss 2f
.ends dfe_select
