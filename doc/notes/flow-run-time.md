# Flow: run time

In CI the flow took 20 minutes of wall time and 38 CPU minutes on two threads, most of it the detailed route. CI has to fit in 30 minutes on 8 cores and 200 CPU minutes in all, and the flow runs beside the ngspice benches. Run again here on commit 9ff4045 with two threads (trial t0 below), it took 1,358 s of wall time and 2,343 CPU s. Of that, the detailed routing step took 958 s: 83 s of pin access and five passes of 27 CPU minutes. The passes went from 1,773 violations after the first to 746, 620, 34 and none. Global routing ran its own pin access for another 99 s.

## Cause

The violations were nearly all on Metal2: 508 spacing, 669 shorts and 371 rechecks of the 1,773. Every signal pin of the IHP cells is a small Metal1 shape, and Metal1 is not routed (the signal layers are Metal2 to Metal5), so every connection leaves through a Via1 onto a Metal2 track. In a cell the pins sit on adjacent tracks: `sg13g2_o21ai_1` has A1, A2, B1 and Y on four tracks in a row, at the same height. The old placement set most cells side by side, so in the pin band of a row almost every Metal2 track was taken by a Via1 landing. Each landing also needs a patch of Metal2 for the layer's minimum area.

The global router does not count these landings. With one adjustment of 0.3 on all four layers it filled 32 % of its Metal2 capacity and 24 % of Metal3, but only 2.4 % of Metal4 and 0.1 % of Metal5. After the first pass there were 90 mm of wire on Metal2 and 7 mm on Metal4. The detailed router found Metal2 full where the global router had seen room.

Each pass reroutes every region that holds a violation. With 1,773 violations spread over the core, that was most of the core, so the second and third passes cost nearly as much as the first (7.5 CPU minutes each, against 8.3). Pin access was slow for the same reason: the router works out access patterns for whole runs of abutted cells. It took 3 CPU minutes in global routing and 3 more in detailed routing.

The tracks were not the cause. `flow/make_tracks.tcl` puts 0.48 um across and 0.42 um up on Metal1 to Metal5, the tech LEF's pitches, the site's width and a ninth of its height. The core starts at (17.76, 18.90) um, on both pitches, so every pin lies on a track crossing. The platform's own tracks (0.42 across on Metal2 and Metal4, 3.48 across on Metal5) miss that grid. Nor was the local density alone: of the violations left after the second pass, a gcell whose cells filled 70 to 100 % of it held 0.3 to 0.4 on average, one filled 40 to 60 % held 0.2 to 0.3.

The flow's own example, `gcd` (399 cells on a 186 um die, the platform's tracks, adjustment 0.05), is not routed any better. Run here on one thread, its detailed routing step took 241 s: 119 s of pin access, and four passes from 119 violations after the first. That is 0.30 violations per cell, against 0.32 for the logic. The logic has 14 times the cells, so it would take about an hour at the example's rate. The example is simply small.

## Fix

Two settings changed, on the same 45 % utilisation and 0.60 density, so the die stayed 464.5 um square.

- `flow/fastroute.tcl`: layer adjustments of 0.7 on Metal2, 0.4 on Metal3, and 0.1 on Metal4 and Metal5, instead of 0.3 on all four. The global router now keeps most of Metal2 free for pin access and sends the long vertical wires to Metal4.
- `flow/config.mk`: one site of padding on each side of every cell in global and detailed placement (`CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT`). No two cells abut any more, and the Metal2 tracks between neighbours carry no pin. The routed design holds 5,544 cells instead of 5,494 (42 more clock buffers and inverters, 7 more repair buffers and an antenna diode), and the utilisation of the core went from 49.2 % to 50.0 %.

`flow/run.sh` now runs three threads (`doc/flow.md`, Threads).

With both changes the first pass left 994 violations, and the route took four passes (994, 99, 70, none). Pin access in each step went from about 3 CPU minutes to under 1. The detailed routing passes took 7.5 CPU minutes instead of 27.

| Run | Threads | Wall | CPU (user + system) | Detailed routing step, wall | Setup slack, slow | Hold slack, fast |
|---|---|---|---|---|---|---|
| before, t0 on commit 9ff4045 | 2 | 1,358 s | 2,343 s | 958 s | 0.133 ns | 0.067 ns |
| after, `signoff sim signoff/mekar.toml flow --out build/flow_bench` on commit d52e0f8 | 3 | 432 s | 873 s | 189 s | 0.326 ns | 0.067 ns |
| after, `NUM_CORES=2 flow/run.sh` on the Makefile's RTL list, commit d52e0f8 | 2 | 574 s | 950 s | 306 s | 0.326 ns | 0.067 ns |

## Trials

Each trial was a whole flow run from the RTL, timed with `/usr/bin/time -v`. t0 had two threads. t1 to t12 had one thread each, three at a time, on a machine that also ran other sessions' ngspice jobs. Their wall times are those of one thread on a shared machine and compare only among themselves. The CPU time counts every process of the run, and one thread or two made no difference to it: the first two passes on t0's placement took 8 min 42 s and 7 min 17 s of CPU time on one thread, against 8 min 19 s and 7 min 27 s on two. "Passes" lists the violations after each detailed routing pass.

| Trial | Settings (changes from t0) | Passes | Wall | CPU | Setup slow / hold fast (ns) | Die (um2) |
|---|---|---|---|---|---|---|
| t0 | none: 45 %, 0.60, adjustment 0.3, no padding | 1,773, 746, 620, 34, 0 | 22:38 | 2,343 s | 0.133 / 0.067 | 215,756 |
| t1 | adjustment 0.6, 0.4, 0.1, 0.1 on Metal2 to Metal5 | 1,125, 309, 182, 8, 0 | 26:38 | 1,494 s | 0.223 / 0.067 | 215,756 |
| t2 | padding 1 site, global and detailed | 1,546, 323, 250, 0 | 24:05 | 1,336 s | 0.262 / 0.062 | 215,756 |
| t3 | density 0.50 | 1,678, 562, 530, 8, 0 | 29:30 | 1,659 s | 0.151 / 0.066 | 215,756 |
| t4 | t1 and t2 | 1,091, 168, 128, 0 | 15:59 | 962 s | 0.256 / 0.067 | 215,756 |
| t5 | t4, utilisation 40 % | 1,284, 152, 109, 4, 0 | 15:51 | 954 s | 0.321 / 0.065 | 240,639 |
| t6 | t4, utilisation 35 %, density 0.55 | 1,208, 104, 85, 1, 0 | 14:31 | 873 s | 0.286 / 0.064 | 272,489 |
| t7 | t6, adjustment 0.8, 0.5, 0.1, 0.1 | 936, 62, 42, 4, 4, 0, then an antenna diode and 2, 3, 2, 0 | 16:56 | 1,021 s | 0.296 / 0.064 | 272,489 |
| t8 | t6, global placement padding 2 sites | 956, 165, 121, 0 | 14:32 | 876 s | 0.272 / 0.065 | 272,489 |
| t9 | t6 again, with a DRC report after every pass | same as t6 | 13:57 | 841 s | same as t6 | 272,489 |
| t10 | t6, utilisation 40 % | 1,140, 155, 81, 0 | 14:21 | 867 s | 0.295 / 0.081 | 240,639 |
| t11 | t4, adjustment 0.7 on Metal2 | 994, 99, 70, 0 | 14:03 | 848 s | 0.326 / 0.067 | 215,756 |
| t12 | t6, adjustment 0.7 on Metal2 | 1,149, 94, 78, 0 | 14:01 | 846 s | 0.332 / 0.064 | 272,489 |

Neither change alone was enough: the layer adjustment (t1) and the padding (t2) cut the CPU time by 36 and 43 %, and together (t4) by 59 %. A lower density alone (t3) cut 29 %. A larger die (t5, t6, t10, t12) saved at most 10 % more, which did not pay for up to 26 % more area. A stronger adjustment on Metal2 and Metal3 (t7) gave fewer violations after the first pass, but one net then broke the antenna rule and cost a second route. t11 became the configuration. The flow repeats itself exactly: t9 repeated t6's passes and slacks, and the runs of t11's settings on two and three threads repeated its passes, slacks and cell count. Their CPU times differed by up to 12 %, with the load of the machine.

