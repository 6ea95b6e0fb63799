## ebufn_4 against the kit

The kit indexes every timing table of the three-state output Z by the load outside the cell plus the
capacitance that it gives Z itself, 5.204 fF, and OpenSTA reads them so: it adds a three-state driver's own
pin capacitance to the net it drives (`report_net` of one ebufn_4 with 1 fF outside gives 6.204 fF on the
kit's Liberty). The characteriser simulates Z's tables at the kit's index less 5.204 fF outside the cell and
indexes them by those loads plus the corner's own capacitance of Z (8.911 fF fresh). The reference check reads
the kit's table at each of the project's index values, and since the project's capacitance of Z is 3.707 fF
above the kit's, each of ebufn_4's entries there carries 3.707 fF less load outside the cell than the kit's
entry at the same index. ebufn_4's median of 17.5% above is taken that way. Thresholds, slew derate and the
input ramp agree with the kit's, and the kit's schematic netlist is 14 to 23% faster than the extracted one
(`python -m jigaged.kit_point` of 2026-12-22, reports/kit_point.csv, reports/kit_point.md). No table is
moved towards the kit.

`signoff run` places the whole index outside the cell, so its delay and slew items of Z fail, which the arc
table above counts, and stand in signoff/pending on a 'tool:' row. The project's three-state check simulates
every arc of Z again at the index less the capacitance of Z, on the grid and between points (the kit's 7×7
centres and 5 grid points, 410 rows a corner), within 5% or 2 ps. `make three-state-check` of 2026-12-22 on
commit 88a3bcc passed at every corner, each worst in TE_B's three_state_enable rise_transition at 0.0878 ns
and 0.94 fF outside: +0.656 ps fresh, +0.679 ps eol_median and +0.688 ps eol_high, against 2 ps.
