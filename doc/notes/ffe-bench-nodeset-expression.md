# ffe bench: a nodeset written as {vdd} stopped ngspice

The hints on the tap cells' sign inverters were first written as `.nodeset v(xffe.xtaps.xtm_pos)={vdd}`, so that they would follow the corner's supply. ngspice put the value in with leading spaces, and the run stopped on ".nodeset syntax error" before any analysis. The hints are now plain numbers, 1.2 V and 0 V, like the bench's other hints. At slow, where the supply is 1.14 V, the 1.2 V hint still gives a direct operating point (`doc/notes/ffe-bench-run-time.md`).
