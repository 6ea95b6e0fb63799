# Budget

The figures below come from one run of `.ci/run` on a clean clone of commit 6a823f2, restricted to two
cores with `taskset -c 0,1` and run with an empty HOME, on 2026-12-20. Each stage prints its own wall
time. The bound for the whole run is 45 minutes on two cores.

| CI stage | what runs | wall on 2 cores |
|---|---|---|
| installs | Python environment from requirements.txt | 43 s |
| extract | `signoff extract` of the six cells | 8 s |
| eta-check | mismatch Monte Carlo of 22 devices, 100 samples in 2 workers, and the comparison with reports/eta.csv | 35 s |
| stress | workload transients of the five combinational cells, 2 workers | 76 s |
| shift and age | shift table, fresh and eol_median netlists | 8 s |
| sample | clkinv_8 and o2bb2ai_1 at fresh and eol_median on the committed axes, 7,464 points in 4 decks | 724 s |
| pytest | 240 tests and 7 listed misses, with the stress, sense, capacitance, η, applied-shift and runner tests in ngspice | 136 s |
| `signoff run` | every check, with the three faults | 58 s |
| total | | 1,087 s (18.1 min) |

The sample dominates. Its axes are those that `make library` refined (clkinv_8 16 by 17, o2bb2ai_1
10 by 13), so it costs about three times a run on the kit's 7 by 7 axes.

## Cost of a table point

`make bench` characterises one side state of every arc of clkinv_8 and o2bb2ai_1 at the fresh corner, both
edges, on the kit's axes, in one worker. Its run on 2026-12-19 took 86.7 CPU s for 490 points in 2 decks,
or 0.177 CPU s a point with the two model parses (about 9 s each) included and 0.14 CPU s a point without
them. A point is two transients: a coarse one that finds the edge and a fine one that measures it.

## Library

`make library` on six workers (`taskset -c 2-7`) took 1,695 s of wall time on 2026-12-20 for the three
corners: 4,020 points on the kit's axes, then 9,360 and 24,468 midpoint runs in the first two rounds of
refinement and a third round for clkinv_8 alone. CharLib's cost per point is not measured yet (pending
spec:peer:charlib).

## η table

`make eta` took 41 s of wall time with two workers (`taskset -c 0,1`) on 2026-12-20, of which about 8 s
is each worker's model parse and the rest is 100 DC sweeps of 22 devices.
