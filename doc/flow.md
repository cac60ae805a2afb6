# Logic through the OpenROAD flow

The training logic (`rtl/`, top `mekar_logic`) is taken from RTL to a routed GDS by the kit's stock OpenROAD flow (ORFS in `/opt/orfs/flow`, platform `ihp-sg13g2`) at the word clock's 4 ns. We only give the flow a design configuration, an SDC and three small Tcl hooks, all in `flow/`. Nothing under the flow's own folder is written, and every output goes to `build/flow/`.

```
make flow          # flow/run.sh on the Makefile's RTL list, outputs in build/flow/
make flow-bench    # the same, then the final slack, derate and violations as name = value lines
make flow-png      # the same, then doc/img/logic_routed.png from the final GDS
```

`flow/run.sh` empties `build/flow/`, runs the flow's `finish` target with `WORK_HOME=build/flow` and `NUM_CORES=3` (or `$NUM_CORES`, see Threads below), and keeps the log in `build/flow/flow.log`. `FLOW_HOME` defaults to `/opt/orfs/flow` and `PDK_ROOT` to `/opt/pdk`. Synthesis is the flow's own Yosys script with the `read_slang` front end.

![The routed logic](img/logic_routed.png)

## Settings

| Setting | Value | Why |
|---|---|---|
| `CORNERS` | `slow fast` | the flow repairs and reports both corners, with the platform's `SLOW_LIB_FILES` (1.08 V, 125 C) and `FAST_LIB_FILES` (1.32 V, -40 C) |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 45 %, 0.60 | a small square die with room for the repair buffers; 35 % and 0.55 saved at most 10 % of the CPU time on a die 26 % larger |
| `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` | 1, 1 | one site of padding on each side of every cell: neighbours stand two sites apart, and the Metal2 tracks between them carry no pin |
| `MAKE_TRACKS` | `flow/make_tracks.tcl` | tracks at 0.48 um across and 0.42 um up on Metal1 to Metal5, the tech LEF's pitches and the cells' own grid (the core starts at (17.76, 18.90) um, on both pitches); the platform's tracks miss it |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | layer adjustment 0.7 on Metal2, 0.4 on Metal3, 0.1 on Metal4 and Metal5: the global router leaves most of Metal2 to the Via1 landings of the pins and sends long vertical wires to Metal4 |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | the Liberty fanout limit of 8 binds the clock nets too |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | repair after the tree is done by our hook, with the SDC read again on the built tree |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 0.05 ns each | the flow repairs to 50 ps of slack |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | no decap cells, because placed after routing they break it |
| `POST_FINAL_REPORT_TCL` | `flow/final_corners.tcl` | the slack at each corner, the timer's constraints and the unrouted nets, written by the final report's own session |

The post-CTS hook sets `::clock_tree_built`, sources the SDC again (its path is passed as `MEKAR_SDC`, because the flow unsets `SDC_FILE` by then), runs the flow's `repair_timing_helper` and legalises the placement. The SDC then sees a propagated clock and counts the port budgets from the built tree.

## Constraints

`flow/constraint.sdc` holds one clock, `clk_word`, of 4 ns, with 100 ps of setup and 50 ps of hold uncertainty. A 5 % derate on cells and nets (early 0.95, late 1.05) applies at both corners. Inputs are driven by `sg13g2_buf_4` and every output sees 10 fF.

| Ports | Constraint | Source |
|---|---|---|
| `dout[7:0]`, `eout[1:0]` | input delay after the falling edge of `clk_word`, max 137.21 ps, min 34.3 ps, with 20 fF on `clk_word` and 5 fF on each output | `dout_delay_max_ps` at slow and `dout_delay_min_ps` at fast of the backend bench on the schematic (`make design-benches`, "backend slow" and "backend fast") |
| `host_address`, `host_write`, `host_write_data` | input delay max 1.0 ns, min 0 | the host's registers on `clk_word`, a quarter of the period outside |
| every output | output delay max 1.0 ns, min 0 | the host on `clk_word`, and the DACs and switches of the slice, a quarter of the period outside |
| `rst` | false path | asynchronous, see below |

The demux changes `dout` and `eout` after the falling edge of `clk_word` at the pin, and the logic captures them on the next rising edge, so their budget is half a period against the pin's own clock. The host port and the outputs count from the mean clock arrival at the registers once the tree is built (`at_mean_arrival` of the sign-off tool's `sdc.tcl`), because the host's and the slice's registers sit on their own branches of `clk_word`. Counted from the pin, the outputs paid for the whole tree latency, about 0.8 ns at slow (`doc/notes/logic-slow-corner-setup.md`).

`rst` sets the two reset synchronisers asynchronously while the demux divider holds `clk_word` stopped, and the logic leaves reset through them once the clock runs, so no timed path starts at `rst`. Their outputs clear the rest of the logic, and those recovery and removal paths are timed.

## The bench

The bench `flow` in `signoff/mekar.toml` runs `make -s flow-bench`, which runs the flow from source and then `python3 -m mekar.flow build/flow`. The reader takes every figure from the flow's own outputs and fails on a missing file, section or metric and on any line it cannot read.

| Figure | Read from |
|---|---|
| `setup_slack_ns`, `hold_slack_ns` | the worst of the two corners in `6_corner_slack.rpt`, which the final report's session writes with `worst_slack -corner` on the extracted parasitics; it must agree with the flow's own `finish__timing__*__ws` within 1 ps |
| `derate_pct` | the smallest of the cell and net derates, early and late, in the SDC that the same session writes back (`6_timer.sdc`) |
| `violations` | `detailedroute__route__drc_errors` of the routing step, plus the nets of the last antenna check in its log, plus the signal nets with no routed wire in the final database (`6_unrouted.rpt`) |

The unrouted-net count was tried by hand on the same run's globally routed database (`5_1_grt.odb`, no detailed wires), where it found 5,439 nets. It also prints each corner's slack, the cell count, the die and core area, the utilisation and the flow's run time. The reader's tests (`tests/test_flow.py`) run on report excerpts in `tests/cases/flow/`.

## Results

The figures below come from one run of the bench on commit feaaebf, with the amplifiers' offset search and codes (`NUM_CORES=2 signoff sim signoff/mekar.toml flow --out build/flow_bench`, output in `doc/runs/flow_bench.txt`), on the synthesised and routed netlist with the parasitics that the flow extracts. On commit 82ef1a9, before the amplifiers, the same bench gave 0.290 and 0.054 ns of setup and hold slack with 5,965 cells, 794 of them registers.

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Worst setup slack | 0.179 ns | 1.820 ns | at least 0 |
| Worst hold slack | 0.213 ns | 0.063 ns | at least 0 |
| Derate read back from the timer | 5 % | | at least 5 % |
| Routing DRC, antenna and unrouted nets | 0, 0, 0 | | 0 |

| Design figure | Value |
|---|---|
| Cells after routing, without fill | 6,589, of them 889 registers |
| Die | 500.3 um square, 250,260 um2 |
| Core | 214,270 um2 |
| Utilisation of the core | 50.2 % |
| Run time, synthesis to final report | 900 s on two threads |

The logic met 4 ns at slow only after its long sums were split over two words (`doc/logic.md`, Timing). The first run, on the logic as it was before, ended at -1.03 ns of setup slack at slow.

## Run time

In CI the flow took 20 minutes and 38 CPU minutes on two threads, while the flow's own example, `gcd`, routes in about 4 minutes. The example has 399 cells, though. Run here on one thread, its routing step took 241 s: half of it pin access, then four passes from 119 violations after the first. That is 0.30 violations per cell, and the logic's 1,773 for 5,494 cells are 0.32. The logic is routed no worse than the example. It has 14 times the cells, and both lose most of their routing time to the same thing.

Every signal pin of the IHP cells is a small Metal1 shape, and Metal1 is not routed, so every connection leaves through a Via1 onto a Metal2 track. A cell's pins sit on adjacent tracks, and the cells were placed side by side, so in the pin band of a row nearly every Metal2 track held a landing. The global router does not count these landings. With one adjustment of 0.3 on Metal2 to Metal5 it used 32 % of Metal2 and 2.4 % of Metal4. The detailed router then found Metal2 full: 1,773 violations after its first pass, 1,548 of them on Metal2. Each pass reroutes every region that holds a violation, so the second and third passes cost as much as the first. Pin access took 3 CPU minutes in each of the global and detailed routing steps, because the router works out access patterns for whole runs of abutted cells.

Two settings changed, and the die stayed the same:

- layer adjustments of 0.7 on Metal2, 0.4 on Metal3 and 0.1 on Metal4 and Metal5 (`flow/fastroute.tcl`), so that the global router leaves Metal2 to the pins and sends the long wires to Metal4;
- one site of padding on each side of every cell in global and detailed placement (`flow/config.mk`), so that no two cells abut.

The tracks of `flow/make_tracks.tcl` were already right, on the cells' grid, and a lower utilisation or density gained less than either change.

| Run | Threads | Wall | CPU | Routing step | First pass, passes |
|---|---|---|---|---|---|
| before: the flow's `finish` target with the settings of commit 9ff4045, on the Makefile's RTL list | 2 | 1,358 s | 2,343 s | 958 s | 1,773, five |
| after: `signoff sim signoff/mekar.toml flow --out build/flow_bench` on commit d52e0f8 | 3 | 432 s | 873 s | 189 s | 994, four |

Both runs are on this 8-core machine, timed with `/usr/bin/time -v`. The CPU time counts every process of the run, user and system. `doc/notes/flow-run-time.md` gives the trials that led there.

## Threads

`flow/run.sh` runs three threads unless `NUM_CORES` says otherwise. Mostly the detailed route and the pin access of both routing steps use more than one. The settings above were run on one, two and three threads:

| Threads | Wall | CPU | Routing step |
|---|---|---|---|
| 1 (trial t11, beside two other runs) | 843 s | 848 s | 513 s |
| 2 | 574 s | 950 s | 306 s |
| 3 | 432 s | 873 s | 189 s |

All three runs routed and timed the same. The CPU time hardly changed with the threads (it moved by up to 12 % with the load of the machine), while the wall time fell by 2.4 minutes from two threads to three. At three threads the routing step is 189 s of the 432, and the rest of the flow about 4 minutes. A fourth thread could save at most about a minute of routing. It would hold one more core from the ngspice benches that run beside the flow, and it was not measured, because this work was limited to three cores. The flow now takes about 7 minutes of the 30 that CI has, and about 15 CPU minutes of its 200. In the CI run on commit a6c89ca, beside the ngspice benches, its bench took 9.1 minutes and gave the slacks, violations and cells above.
