# Budget

The figures below come from one run of `.ci/run` on a clean clone of commit 796d8ba, restricted to two
cores with `taskset -c 0,1` and run with an empty HOME, on 2026-12-20. Each stage prints its own wall
time. Other jobs ran on the machine's remaining cores during the run. The bound for the whole run is 45
minutes on two cores.

| CI stage | what runs | wall on 2 cores |
|---|---|---|
| installs | Python environment from requirements.txt | 25 s |
| extract | `signoff extract` of the six cells | 4 s |
| eta-check | mismatch Monte Carlo of 22 devices, 100 samples in 2 workers, and the comparison with reports/eta.csv | 25 s |
| stress | workload transients of the five combinational cells and sdfxtp_1, 2 workers | 53 s |
| shift and age | shift tables and provenance, fresh, eol_median and eol_high netlists | 6 s |
| sample | clkinv_8 and o2bb2ai_1 at the three corners on the kit's 7 by 7 axes | 277 s |
| pytest | 506 tests and 7 listed misses, with one real setup search and the clock-to-Q second simulations of sdfxtp_1 | 270 s |
| `signoff run` | every check of the five cells at three corners, with the three faults | 81 s |
| total | | 740 s (12.3 min) |

The 1 ps constraint check is not in CI yet, because no library holds sdfxtp_1. It searches 42 tables at
three corners, each in 2 or 4 side states, at about 16 transients of 0.5 to 1.2 s a search and a 6 s model
parse a table, which is an estimated 10 to 15 minutes on two cores. It has not been run.

The sample is written on the kit's axes, which the refined axes of `make library` contain, so it holds
the same table values at a third of the points. On the refined axes (clkinv_8 16 by 17, o2bb2ai_1 10 by
13) the two corners of the previous release took 724 s, and the three corners would take about 1,090 s.

## Cost of a table point

`make bench` characterises one side state of every arc of clkinv_8 and o2bb2ai_1 at the fresh corner, both
edges, on the kit's axes, in one worker. Its run on 2026-12-19 took 86.7 CPU s for 490 points in 2 decks,
or 0.177 CPU s a point with the two model parses (about 9 s each) included and 0.14 CPU s a point without
them. A point is two transients: a coarse one that finds the edge and a fine one that measures it.

## Cost of a constraint search

`jigaged bench --parts constraints` runs three searches of the fresh sdfxtp_1 in one worker, each in the
first side state of its table: D's rising setup and rising hold at (0.25, 0.25) ns and CLK's high pulse
width at 0.102 ns. Each is searched once from the kit's bracket and once from a guess 1.5 ps above the
value it found, every search in a deck of its own. A deck that only parses the models is timed apart and
left out of the figures, but the setup of each deck's first transient is not. The two runs below were made
one after the other on 2026-12-20, while about nine other processes shared the eight cores.

| commit | start | transients a search | CPU s a search | wall a search | CPU s a transient |
|---|---|---|---|---|---|
| 3311fe8 | kit bracket | 17.3 | 22.7 | 23.3 s | 1.31 |
| 3311fe8 | guess, 10 ps either side | 9.7 | 13.6 | 14.1 s | 1.41 |
| c0caae0 | kit bracket | 15.3 | 14.4 | 14.8 s | 0.94 |
| c0caae0 | guess, 2 ps either side | 6.7 | 5.8 | 6.0 s | 0.86 |

The model parse took 9.6 and 10.8 CPU s. The shorter timeline moved the three values from the kit's
bracket by +0.010, +0.021 and -0.006 ps. In one ngspice, where the first transient's setup is shared, a
search from the guess took 5.2 to 7.2 CPU s. The searches that tests/test_constraints.py added after the
CI run above (three cuts of the timeline, one pulse width from the kit's bracket and one setup step) take
about 85 s in one ngspice.

## Library

`make library` on eight workers took 2,274 s of wall time on 2026-12-20 for the five cells at the three
corners: 12,138 points on the kit's axes, 17,793 midpoint runs and 4,756 new grid points in the first
round of refinement, 34,394 and 931 in the second, and 11,131 midpoint runs in the third, after which no
axis grew. fa_1 took 6,718 to 10,281 points a corner. The previous build, whose entries took the slew of
the slowest state, took 5,612 s, because the jumps in that slew kept adding points until the axis limit.
CharLib's cost per point is not measured yet (pending spec:peer:charlib).

## η table

`make eta` took 41 s of wall time with two workers (`taskset -c 0,1`) on 2026-12-20, of which about 8 s
is each worker's model parse and the rest is 100 DC sweeps of 22 devices.
