## ebufn_4 against the kit

ebufn_4 lies furthest from the kit's tables because of the load axis. The kit indexes every timing table
of the three-state output Z by the load outside the cell plus the capacitance that it gives Z itself,
5.204 fF, while the characteriser places the whole index on Z. At the kit's smallest load (5.7039 fF) Z
therefore carries 91% more load than in the kit's own run, and the slews exceed the kit's by 46 to 56%.
With the index less 5.204 fF on Z, they come within -15 to +8%, about as near as mux2i_2's. At the largest
load the convention moves ebufn_4 by under 2 points, and both cells fall 13 to 18% short of the kit's slews.
Thresholds, slew derate and the input ramp agree with the kit's, and the kit's schematic netlist is 12 to
23% faster than the extracted one. No table is moved towards the kit. The figures come from
`python -m jigaged.kit_point` of 2026-12-20 (reports/kit_point.csv, reports/kit_point.md).

OpenSTA adds a three-state driver's own pin capacitance to the net it drives (`report_net` of one ebufn_4
with 1 fF outside gives 6.204 fF on the kit's Liberty), so it reads the kit's tables at the load they
index. It reads the project's tables 8.911 fF, the project's capacitance of Z, above the load they were
simulated at, which stands in signoff/pending (spec:arcs:three_state_load).
