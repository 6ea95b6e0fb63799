# Budget

The figures below come from runs of `.ci/run` on clean clones, restricted to two cores with
`taskset -c 0,1` and run with an empty HOME: commit e2a9624 on 2026-12-21, with two `make library` builds
on eight workers over all eight cores, the CI's two included; commit 795e23f on 2026-12-21, with the
five cells' `make library` on the other six cores; and commit 0154781 on 2026-12-21, with the flip-flop's
`make library` on the other six cores. Each stage prints its own wall time. The bound for the whole run
is 45 minutes on two cores.

| CI stage | what runs | e2a9624 | 795e23f | 0154781 |
|---|---|---|---|---|
| installs | Python environment from requirements.txt | 56 s | 51 s | 46 s |
| extract | `signoff extract` of the six cells | 9 s | 7 s | 7 s |
| eta-check | mismatch Monte Carlo of 22 devices, 100 samples in 2 workers, and the comparison with reports/eta.csv | 46 s | 51 s | 37 s |
| stress | workload transients of the five combinational cells and sdfxtp_1, 2 workers | 97 s | 94 s | 80 s |
| shift and age | shift tables and provenance, fresh, eol_median and eol_high netlists | 15 s | 10 s | 7 s |
| sample | clkinv_8 and o2bb2ai_1 at the three corners on the kit's 7 by 7 axes, 4,020 points and 7,842 transients | 621 s | 495 s | 418 s |
| pytest | 942 tests and 7 listed misses at e2a9624 (736 at 795e23f, 704 at 0154781), with one real setup search, the clock-to-Q second simulations of sdfxtp_1, the Verilog models in Icarus, the SDF for Icarus and one corner of the views | 934 s | 612 s | 483 s |
| three-state check | ebufn_4's Z tables at 246 points a corner, 492 transients, three corners | 454 s | | |
| views | Yosys, Icarus and OpenSTA with SDF on the small design at the three corners | 28 s | 9 s | 7 s |
| paths | 14 timed paths a corner in OpenSTA and ngspice, after extract, stress, shift and age again (the sub-make repeats them, 133 s) | 219 s | | |
| `signoff run` | every check of the five cells at three corners, with the Verilog models and the three faults | 147 s | 130 s | 86 s |
| total | | 2,626 s (43.8 min) | 1,459 s (24.3 min) | 1,172 s (19.5 min) |

The run of e2a9624 shared its two cores with the library builds, which kept eight processes busy on
eight cores, and its pytest and sample stages took 1.25 to 1.5 times what they took at 795e23f. Split pin pairs took fa_1's SUM from 6 to 12 timing groups and mux2i_2's S to Y from 2
to 4 (design review M5), which no CI stage simulates; the five cells' `make library` run of 2026-12-21
at 5f43a58 took 7,207 s on 7 workers for 112,939 points.

The pytest stage of 795e23f holds the new tests of the mid-run rule and the sharp storing pulse: the
stopped step of the build in batch mode (34 s), the settled hold (17 s), the sharp pulse at three points
(31 s) and the repeated setup step (4 s), 86 s of calls on one core (`pytest --durations`, 2026-12-21).

The sample took 277 s at commit 796d8ba. Run side by side under the same load on two cores each, 796d8ba
took 484 s and 1ca6985 took 575 s, while `make bench` gives commit 3311fe8, which came after 796d8ba,
and the present code the same CPU time a point (below). The cause of the extra wall time is not known
(design review F3).

The 1 ps constraint check is not in CI yet, because no committed library holds sdfxtp_1. It searches 42
tables at three corners in every side state, 2 or 4 a table (32 a corner), from the table's own value.
At 6.7 transients and 4.1 CPU s a search (below) and a model parse of about 9 CPU s a table, its 96
searches and 42 parses come to about 770 CPU s, an estimated 6 to 7 minutes on two cores. It has not
been run on refined tables.

The sample is written on the kit's axes, which the refined axes of `make library` contain, so it holds
the same table values at a third of the points.

## Cost of a table point and a constraint search

`make bench` characterises one side state of every arc of clkinv_8 and o2bb2ai_1 at the fresh corner, both
edges, on the kit's axes, in one worker, and then runs three searches of the fresh sdfxtp_1 in one worker,
each in the first side state of its table: D's rising setup and rising hold at (0.25, 0.25) ns and CLK's
high pulse width at 0.102 ns. Each search runs once from the kit's bracket and once from a guess 1.5 ps
above the value it found, in a deck of its own, and a session that only parses the models is timed apart
and left out. The runs before and after were made one after the other on 2026-12-20, on the same netlists,
with about one other process on the eight cores. The searches of commit 3311fe8 ran from a copy of that
commit through the same calls as `make bench`.

| commit | what | transients | CPU s | CPU s a transient |
|---|---|---|---|---|
| 3311fe8 | a table point, model parse shared | 2.0 | 0.219 | 0.110 |
| 6ce0a8c | a table point, model parse shared | 2.0 | 0.210 | 0.105 |
| 3311fe8 | a search from the kit's bracket | 17.3 | 18.8 | 1.09 |
| 3311fe8 | a search from a guess, 10 ps either side | 9.7 | 9.5 | 0.99 |
| 6ce0a8c | a search from the kit's bracket | 15.3 | 10.6 | 0.69 |
| 6ce0a8c | a search from a guess, 2 ps either side | 6.7 | 4.1 | 0.62 |

A table point is two transients in both: a coarse one that finds the edge and a fine one that measures it.
The arcs now run through ngspice's pipe mode, which costs the same as the former control block. From
commit 2a5ec81 the bench also counts the CPU time of jigaged's own process, which drives the pipe: 490
points took 103.9 CPU s in ngspice and 1.5 s in jigaged, 0.215 CPU s a point (one worker on its own
core, 2026-12-20). The
searches are cheaper by the shorter timeline (0.9 ns of settling, 1.5 ns to the distant edge and 0.5 ns
after the measured edge, against 1, 2 and 2 ns) and by the narrower bracket, and the model parse took
8.5 to 9.0 CPU s. The shorter timeline moved the three values from the kit's bracket by +0.010, +0.021
and -0.006 ps. The target of about 5 transients a search is not reached: after the bracket closes in,
Brent's method takes one more step to reach 0.05 ps.

## Library

`make library` on eight workers built the five cells at the three corners on 2026-12-20, at commit
3ddb663, with the closing-pair warm-up in every cell's workload and every midpoint in each state within
the arc bound of the entry. The build was stopped after 423 s, during the starting grid, and run again, so
that it resumed from its records.

| step | points | from records | transients |
|---|---|---|---|
| starting grid, the stopped run | 5,368 | | |
| starting grid | 12,138 | 5,368 | 12,868 |
| round 1 midpoints | 24,635 | 0 | 48,550 |
| round 1 new grid points | 1,431 | 0 | 2,862 |
| round 2 midpoints | 46,931 | 0 | 92,599 |
| round 2 new grid points | 589 | 0 | 1,178 |
| round 3 midpoints | 12,441 | 0 | 23,338 |

After round 3 no axis grew, and every table of every cell was within half the arc bound at every
midpoint. The resumed run took 4,101 s of wall time (4,015 s in `jigaged characterise`), so the build
took 4,524 s in all, against 2,274 s for the previous build, which ran midpoints only in the slowest and
largest states. The first round ran 24,635 midpoints against 17,793 then, and the second 46,931 against
34,394.

A repeated `make library` on the same commit took 126 s of wall time. It ran the six workload transients
of the stress step again (50 s), and `jigaged characterise` (58 s) took all 98,165 points from their
records, started no ngspice and ran no transient. It wrote the same three libraries and sample, byte for
byte.

### The flip-flop

`make library` at commit 2a5ec81 was started on eight workers on 2026-12-20 with sdfxtp_1 in the
library. It took the five combinational cells from their records and built the flip-flop's clock-to-Q
arcs in 1,296 grid points and 2,880 midpoints (8,232 transients, 20 minutes), which were within half
the arc bound on the kit's axes after one round. The fresh corner's constraint tables followed. The wall
times below are from the run folders' times.

| step | searches | transients | wall |
|---|---|---|---|
| kit grid, every side state | 240 | 1,442 | 8 min |
| round 1 midpoints | 261 | 1,852 | 4.5 min |
| round 1 new grid points | 2,911 | 21,430 | 70 min |

Part of the kit grid had been searched before by a process on the same records, and a second process
ran some of the same searches during the kit grid. After round 1 the two pulse-width tables had 10 points
and the twelve setup and hold tables between 10 by 9 and 16 by 13 points. The new grid points took 7.4
transients a search and ran on six to eight workers, beside two CI runs. A round of midpoints of tables
this size holds about four times as many searches, so the fresh corner alone takes several hours, and
the three corners several times the design's 1.5 to 2.6 hours on eight workers. Round 2 ran 4,076
midpoint searches at about 63 a minute, and the build then stopped after 10,347 s in all, at a timestep
too small in the middle of one step (design review H2). The build keeps every search as a record, and a
repeated `make library` resumes from them up to that step.

The mid-run rule of design review H2 and the sharp storing pulse of H3 changed the modules that make the
waveforms, so the build of 2026-12-21 started from no record. It ran `make library` with sdfxtp_1 alone
at commit 2343530 from a second worktree, on seven workers, beside at most one other job. Wall times are
from the log's lines.

| step | searches | transients | wall |
|---|---|---|---|
| clock-to-Q grid and one round of midpoints, three corners | 4,176 points | 8,232 | 23 min |
| kit grid, every side state | 240 | 3,811 | 13 min |
| round 1 midpoints | 261 | 2,004 | 4 min |
| round 1 new grid points | 2,895 | 21,302 | 44 min |
| round 2 midpoints | 5,550 | 33,851 | 78 min |
| round 2 new grid points, stopped | 488 of an estimated 3,500 | | 6 min |

Round 1's new grid points took 7.4 transients a search and ran 1.6 times faster than on 2026-12-20,
mostly from the shorter transients at large clock slews. Round 2 left 59 to 212 searches a table over
0.5 ps and grew the tables to 14 by 17 to 24 by 25 points (design review H4), so the build was stopped;
at this rate the fresh corner alone would take several more hours.

CharLib's cost per point is not measured yet (pending spec:peer:charlib).

## η table

`make eta` took 41 s of wall time with two workers (`taskset -c 0,1`) on 2026-12-20, of which about 8 s
is each worker's model parse and the rest is 100 DC sweeps of 22 devices.
