Design review
=============

This table holds every finding against the design: R1 to R11 from the review of the architecture, S1
to S6 from a second reading of the plan and the specification, T1 to T5 from a third reading, P1 to P5
from the review of the changes to the method for exact workload weighting, constants per oxide and
required load and slew, Q1 to Q4 from building the η step, U1 to U4 from building the spread and the
eol_high corner, V1 to V7 from building mux2i_2, fa_1 and ebufn_4, W1 and W2 from building the
workload and the searches of sdfxtp_1, X1 to X4 from the review of the changes to the entry's slew,
the warm-up and the constraint searches, Y1 to Y5 from the fourth review of the design, which changed the
constraint searches and added the records, D1 to D4 from building those changes, E1 to E6 from the
review of the change as built, F1 to F4 from building the flip-flop's refined tables and the second
simulation of ebufn_4 against the kit, G1 to G4 from building the Verilog models and the views, H1
to H4 from a first check of whole timed paths and from the flip-flop's library builds, K1 to K5 from the
sixth review of the design, L1 to L6 from building the split pin pairs, the three-state load and the
timed paths, J1 to J5 from the review of the plan's change for Icarus, and M1 to M5 from the review of
the change to a group a side state.
A finding whose part is not built yet points at its row in signoff/pending, where the rule it sets is
written down.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - With 80 mV on every pFET of o2bb2ai_1, A1_N to Y fall slows 8 to 20% through the internal NAND
       and B1 to Y fall at a 1.5 ns edge speeds up, so a rule of "fall within 5%" fails a correct
       library.
     - high
     - Only B1 to Y, a single-stage arc, is judged, at 0.01 ns slew and 9.4 fF. The NBTI-only profile
       gives about 120 mV at duty 1/2, so that a correct build clears the 10% rise limit by a wide
       margin (P4).
     - tests/test_sense.py (rise +20.5%, fall -1.0% in the run of 2026-12-19), and the
       nbti_on_nfet fault of signoff/jigaged.toml
   * - R2
     - A behavioural ring loses its stages in Yosys, and OpenSTA times a closed ring 14% short.
     - high
     - Not built yet.
     - pending spec:ring:clkinv_8_gate_level
   * - R3
     - Taking the formula as the mean and writing the compound median drops small HCA shifts to zero.
     - medium
     - Superseded by S1. eol_median carries the model's shift, the mean of the distribution.
     - tests/test_shift.py (eol_median equals the model's shift for every transistor of the five cells)
   * - R4
     - A three_state_disable delay cannot be read at 50% of a floating output.
     - high
     - Not built yet.
     - pending spec:arcs:three_state
   * - R5
     - Clock pulses narrower than the ramp were written as PWL with non-increasing times.
     - high
     - Not built yet.
     - pending spec:constraints:min_pulse_width
   * - R6
     - The extracted clkinv_8 writes four nFET fingers as ``VGND A Y``, so netlist labels give them no
       HCA duty.
     - medium
     - The source is the lower terminal of an nFET and the higher of a pFET at every time point.
     - tests/test_stress.py, eight equal nFET duties
   * - R7
     - The CI characterisation budget was about half the real count of runs.
     - high
     - One deck per cell and corner, refinement only in ``make library``, a two-cell sample, and the
       budget measured on two cores.
     - reports/budget.md
   * - R8
     - Setup and hold miss 1 ps between the kit's 3×3 points.
     - high
     - Not built yet.
     - pending spec:constraints:setup_hold
   * - R9
     - At signal probability 0.5 a swapped NBTI sense cannot be told from the right one.
     - medium
     - The hand check runs clkinv_8 at probability 0.2, against the weighted time with A low and
       against the profile's 0.8, within 0.01.
     - tests/test_stress.py
   * - R10
     - Four standard errors of the variance at 100 draws let a sampler with half the variance pass.
     - medium
     - 100,000 draws in numpy, and a moment is judged only where four standard errors are below 25% of
       it. A case below that resolution is reported as not judged.
     - tests/test_spread.py (a sampler with half the variance fails, a mean 4.01 standard errors off
       fails and 3.99 passes)
   * - R11
     - Drift from a die's first reading was compared with drift from time zero.
     - medium
     - Not built yet.
     - pending spec:correlate:team_csv
   * - S1
     - Solving N so that the compound median equals the formula gives a transistor with a 0.01 mV
       median N = 0.696 defects and a mean of 1.9 mV, so eol_high slows nFETs that hardly age. The
       reference paper takes ⟨ΔVth⟩ = N·η as the mean.
     - high
     - The spread takes the model's shift as the mean, N = ⟨ΔVth⟩/η. eol_median carries the mean
       (T2) and eol_high the percentile.
     - tests/test_spread.py (N = 0.0036 at η = 2.74 mV gives 2.687 mV at 99.865%, N = 10 against a
       Monte Carlo of 100,000 draws)
   * - S2
     - HCA duty is the fall delay times the rate of falls, so an unloaded workload gives a duty many
       times too small.
     - high
     - Input slew and output load are required workload keys, applied in every workload transient.
     - tests/test_stress.py: HCA duty against τ/2 · t_pHL · f_clk within 2%, and a higher duty at a
       higher load
   * - S3
     - Supply and temperature differences between readings of the team's CSV would be read as ageing.
     - medium
     - Not built yet. temp_c and vdd_v are measurement conditions, and t1 is taken per ring, die,
       temperature and supply.
     - pending spec:correlate:team_csv
   * - S4
     - Rings drawn afresh at each time give a wide band for drift from t1 where it should be near zero.
     - medium
     - Not built yet. Each ring is sampled as one history that keeps its defects.
     - pending spec:ring:transistor_level
   * - S5
     - One set of constants for the 1.8 V and the thick-oxide devices gives the 3.3 V pFET eleven times
       the shift.
     - medium
     - The profile keeps A, m and Ea per mechanism and oxide, and a supply per domain. A device of an
       oxide with no constants is refused. The refusal for rings comes with the rings.
     - tests/test_profile.py, tests/test_model.py; pending spec:ring:transistor_level
   * - S6
     - At toggle probability 0.01, an input of o2bb2ai_1 never toggles in 256 random vectors with
       probability 27%, and its pFETs get no shift.
     - high
     - Random vectors are replaced by an exact weighting of every ordered pair of input states, and a
       toggle probability above 2·min(p, 1 - p) is refused.
     - tests/test_stress.py (walk and weights), tests/test_profile.py (toggle limit); a stress run of
       o2bb2ai_1 on the default profile at τ = 0.01 gave every input-driven pFET an NBTI duty of 0.50
   * - P1
     - Signal probability 0 or 1 would divide by zero in the transition probabilities.
     - medium
     - None needed: with τ = 0 no division is made, and τ > 0 at a rail is refused.
     - tests/test_stress.py, pair weights at p = 0 and 1
   * - P2
     - A clock period shorter than the output edge leaves each cycle unsettled, and the pair weights
       then credit stress to the wrong pair.
     - medium
     - Every driven output must end each cycle within 5% of the rail its function gives, or the stress
       step stops.
     - tests/test_stress.py, settle check just inside and just past 5%
   * - P3
     - One absolute load gives clkinv_8 an eighth of the fall window of o2bb2ai_1, so its HCA duty is
       understated.
     - medium
     - The profile gives the load of a drive-1 cell, and a cell gets its drive strength times that.
     - tests/test_stress.py, drive from the cell name
   * - P4
     - The sense check at 80 mV cleared its 10% limit by a few points.
     - medium
     - The NBTI-only profile was raised to about 120 mV. The check and its limits are unchanged.
     - tests/test_sense.py
   * - P5
     - Refinement can cost more than the tables, and nothing said what happens at its cap.
     - medium
     - Simulated points are kept, each midpoint is run once, axes are shared by a cell's tables at a
       corner, and a cell that still misses the arc bound between grid points after three rounds is
       left out of the library and listed. ``make test`` rebuilds on the committed axes only.
     - ``make library`` log; reports/budget.md
   * - T1
     - A die first read at 0 h has no point on a ring history's log time axis, and clamping it to 1 h
       drops 28% of the 168 h drift.
     - medium
     - Not built yet. Every history starts at t = 0 with no defects and is interpolated in t^n below
       1 h.
     - pending spec:correlate:team_csv
   * - T2
     - Per-device medians at eol_median depend on how the layout splits a device into fingers and drop
       small shifts that add up along a path.
     - high
     - eol_median keeps the power law's shift, the mean of each distribution. eol_high takes the
       percentile after parallel fingers with duties within 0.01 are merged, at the η of the merged
       geometry in reports/eta.csv.
     - tests/test_eta.py and tests/test_shift.py (clkinv_8's fingers merge into one nFET of 8 and one
       pFET of 12, a finger 0.0101 off in duty stays apart, and the merged pFET's 99.865% shift of
       37.222 mV lies within 1% of a discrete convolution)
   * - T3
     - Logged temperatures matched by exact value split one die into groups of one reading.
     - medium
     - Not built yet. Readings map to set points within the profile's tolerances.
     - pending spec:correlate:team_csv
   * - T4
     - A pin held at one level gives 0/0 in the Markov weights, and the walk's first cycle starts from an
       arbitrary state.
     - medium
     - A pin at a rail must have τ = 0, is tied to that rail and leaves the walk. Every cell runs the
       closing pair first, unweighted, after one cycle held at its first state (X2).
     - tests/test_profile.py (refusal at τ = 5e-324), tests/test_stress.py (finite duties of sdfxtp_1
       with SCE tied low, the CLK pFET at duty 1/2, clkinv_8's held cycle and closing pair)
   * - T5
     - A flavour with no measurable mismatch would divide by η = 0, and nfet_g5v0d10v5 was missing from
       the η table.
     - medium
     - A flavour that spreads by less than 1 µV is marked ``none`` and gets no η. nfet_g5v0d10v5 is
       measured at 1/0.5. Every flavour of the present table varies, so none takes the η → 0 limit,
       which gives such a flavour its mean at every percentile.
     - tests/test_eta.py (0.9 µV and 1.1 µV), tests/test_shift.py (a table that marks nfet_01v8
       ``none``), reports/eta.csv
   * - Q1
     - An instance offset of +50 mV (``alter ... delvto``) moves the extracted Vth of six flavours by
       44.5 to 51.3 mV, because the kit's delvto is not a pure shift of the gate voltage.
     - medium
     - None for the offset, which the aged netlists do not use. They use the gate-series source, which
       moves every flavour by 50.000 mV. The σVth0 hand check takes the measured sensitivity of Vth to
       delvto.
     - tests/test_eta.py, where a delvto set through the kit's own parameter and a reset moves
       nfet_01v8_lvt as alter does; pending spec:shift:applied/instance_offset
   * - Q2
     - The kit's ``mult`` enters only the mismatch term, so a merged instance written with mult alone
       conducts as one finger.
     - low
     - A merged instance also carries ngspice's ``m`` of the same count, and its threshold current is
       100 nA·W·mult/L.
     - tests/test_eta.py, operating point of nfet_01v8 0.65/0.15 with mult 4
   * - Q3
     - The capacitance point's limit on the input's final value (1e-3 of VDD from its rail) could be
       tightened threefold with every test passing.
     - low
     - A case on each side of the limit, for both edges.
     - tests/test_characterise.py
   * - Q4
     - liberty-parser accepts an attribute with no closing ``;``, which the former reader refused.
     - low
     - None. The reader reads the kit's Liberty and the project's own, which OpenSTA and Yosys also read
       in ``signoff run``.
     - none
   * - U1
     - A device whose N lies below -ln(p/100), a mean under about 0.00135·η at 99.865%, has a
       percentile of zero, so eol_high would carry less than eol_median.
     - low
     - None. The percentile is the corner's definition. The least mean of the five stressed cells is
       4.8 mV, far above that, and a test requires eol_high above eol_median for every device.
     - tests/test_shift.py (every transistor of the five cells)
   * - U2
     - Fingers whose duties differ by more than 0.01 split into devices whose mult has no row in
       reports/eta.csv, which is measured at whole groups of parallel fingers.
     - low
     - The shift step stops with the fingers' names rather than take another geometry's η. No group of
       the five cells splits.
     - tests/test_shift.py (a table without the merged pFET)
   * - U3
     - The sample on the refined axes cost three times a run on the kit's axes, and a third corner would
       add half again.
     - low
     - lib/sample holds the refined tables cut to the kit's axes, which the refined axes contain, and
       ``make sample`` runs on the kit's axes.
     - tests/test_characterise.py (each sample value equals the library's at the same point), the
       ``rebuilt`` check of ``signoff run``
   * - U4
     - A moment near the 25% resolution is judged or not depending on the sample's own standard error,
       so another seed could turn a judged case into an unjudged one.
     - low
     - None. The seed is fixed, and the unjudged case in the tests lies far below the resolution.
     - tests/test_spread.py
   * - V1
     - The shipped fa_1 gives COUT and SUM different load axes, so one pair of axes a cell cannot hold
       the kit's axes of both outputs.
     - medium
     - Axes are kept per output, and refinement adds points to the output whose table missed.
     - tests/test_characterise.py (fa_1 reads two load axes)
   * - V2
     - An entry that takes the largest slew of any side state pairs the delay of one simulated edge with
       the slew of another.
     - low
     - The slew of an entry is that of the state whose delay is written.
     - tests/test_characterise.py (slowest state in both orders, slew of the slow state)
   * - V3
     - An enable from Z switched to its old rail 1.5 ns before the edge read 24 ps fast against a bus
       held since DC.
     - high
     - Z is held there from the DC operating point.
     - tests/test_three_state.py (enable from a held bus)
   * - V4
     - The disable delay depends on the holding resistor. At 1 kΩ, and at 10 kΩ with Z driven high, the
       driver cannot hold Z within 10% of its rail, and at 100 kΩ the delay follows the resistor and the
       load.
     - medium
     - 100 kΩ, the one value of the three that works in both states of A, stated in doc/method.rst as the
       project's definition.
     - tests/test_three_state.py (second simulation of both states at one point)
   * - V5
     - ``signoff run`` does not simulate three_state_disable entries, so the design's comparison of the
       disable definition with ``signoff`` cannot be made.
     - medium
     - The project's second simulation stands in, and the row stays open.
     - pending spec:arcs:three_state_disable
   * - V6
     - Refinement that simulates every midpoint in every side state, with one deck a cell and corner,
       put fa_1's 1,788 starting points in one deck of about 20 minutes, and its second round would
       have cost about 15,000 runs a corner.
     - medium
     - A midpoint runs only in the states that are slowest at the grid points around it, and the points
       of a step are split into about four decks a worker, longest first.
     - tests/test_characterise.py (midpoint states in both orders), the ``make library`` run in
       reports/budget.md
   * - V7
     - The slew of an entry was that of its slowest-delay side state, and it jumps where the slowest state
       changes between grid points. At the smallest load, bilinear interpolation of the slew missed
       midpoints of mux2i_2's select and fa_1's SUM by up to 9.6% after three rounds, at fresh and
       eol_high, and the two cells were left out of those libraries.
     - high
     - An entry holds the slowest delay and the largest slew over its states, which is continuous. The
       README says why the two can come from different states. After three rounds every table of the
       five cells is within half the arc bound at every midpoint, at every corner.
     - tests/test_characterise.py (largest slew in both orders, midpoints in the largest-slew state),
       the ``make library`` run of 2026-12-20 in reports/budget.md, ``signoff run`` in
       reports/accuracy.md
   * - W1
     - Refining constraint tables to the 0.5 ps half-bound does not fit a library run. A setup, hold or
       pulse-width search takes about 15 transients of the flip-flop, the fourteen fresh tables of
       sdfxtp_1 on the kit's axes took 1,518 s on 3 workers. The two pulse-width tables missed the
       half-bound at every midpoint of the first two rounds, reached 17 points after the third in 1,160 s
       on 2 workers, and still missed at 8 midpoints, by up to 2.3 ps (high pulse at 0.102 ns). A 3 by 3
       setup or hold table heads for 17 by 17, some 600 searches a table.
     - high
     - Open. sdfxtp_1 stays out of the committed libraries. The searches from known values (Y1) and the
       refinement at the spacing of the bend are built. In the ``make library`` run of 2026-12-20 the
       first round of the fresh corner ran 261 midpoint searches at 7.1 transients a search, and the
       twelve setup and hold tables grew to 10 to 16 points an axis, both axes bending, against the 10 to
       13 on the data axis alone that the design's budget assumed. Their 2,911 new grid points took 70
       minutes at 7.4 transients a search. The build keeps every search as a record and resumes from
       them. The build of 2026-12-21 (2343530, 7 workers), with the sharp storing pulse (H3), took 44
       minutes for round 1's 2,895 new grid points, and round 2's 5,550 midpoint searches (6.1
       transients a search) took 78 minutes; its tables then outgrew the design's budget (H4).
     - pending spec:constraints:setup_hold. The first figures come from one ``constraints.search`` of the
       fourteen fresh tables on 3 workers and one ``flow.constraint_tables`` refinement of the two
       pulse-width tables on 2 workers, the later ones from the ``make library`` run, all of 2026-12-20
   * - W2
     - Running the walk's closing pair first changes the duties of o2bb2ai_1, mux2i_2 and fa_1 (fa_1 X12
       HCA by -16%), so their libraries must be rebuilt. The rebuild stopped when one deck of mux2i_2 at
       eol_high printed "Timestep too small" at 1.731 ns, which is the stop time of the point's first,
       coarse transient, after about 700 points. The same point ran clean alone, with the same delay and
       slew to six digits. The constraint search meets the same end-of-run message about once in a
       thousand transients and repeats such a run with its stop a third of a step later.
     - medium
     - Closed. The arcs run through ngspice's pipe mode one transient at a time, and a transient of the
       workload, arcs or constraint decks that ends at its stop time is repeated up to three times, each
       stop a third of its maximum step later, before the step fails (Y4). The first rebuild with the rule
       stopped at the same point, because ngspice prints the time to six digits (D1).
     - tests/test_spice.py (the stop time, just before it, the six-digit print, three repeats and a
       fourth failure), tests/test_stress.py (a workload run again later), the ``make library`` run of
       2026-12-20 in reports/budget.md
   * - X1
     - A midpoint runs only in the states that give the slowest delay or the largest slew at a grid point
       around it. A state that is a few percent faster at both grid points but bends more can be the
       slowest at the midpoint, where it is never simulated, so the table reads fast there and no point
       is added.
     - high
     - Closed. A midpoint runs in every state whose delay comes within the arc bound (5% or 2 ps) of the
       slowest, or whose slew comes within it of the largest, at a grid point around it, and a constraint
       midpoint in every state within 1 ps of the largest. The first round of the rebuild ran 24,635
       midpoints, against 17,793 in the previous build, which took the slowest and largest states alone.
     - tests/test_characterise.py (two unequal states in both orders, just inside and just past 5% and
       2 ps, for the delay and the slew), tests/test_constraints.py (1 ps), the ``make library`` run of
       2026-12-20, ``signoff run`` in reports/accuracy.md
   * - X2
     - The closing-pair warm-up runs for no cell that ships, so the first weighted cycle of every
       combinational cell starts from a held state, and an internal stack node can carry the wrong charge.
     - high
     - Closed. Every cell runs the closing pair first, and the three libraries and the CI sample were
       rebuilt by ``make library`` through the records.
     - tests/test_stress.py (clkinv_8's held cycle and closing pair, its HCA duty within 2% of τ/2·t_pHL·f
       after them), the ``make library`` run of 2026-12-20, ``signoff run`` in reports/accuracy.md
   * - X3
     - The pulse-width misses left after three rounds may come from noise in the search rather than from
       curvature, which more points cannot remove.
     - medium
     - Closed. CLK's high pulse width at 0.102 ns (fresh, commit 3311fe8 with only the maximum step
       changed) is 151.530, 175.149, 151.530 and 175.344 ps in the four side states at a 2 ps step and
       151.546, 175.156, 151.547 and 175.351 ps at 0.5 ps, so the search repeats to 0.02 ps and the misses
       of up to 2.3 ps are curvature. The four searches took 78 s at 2 ps and 279 s at 0.5 ps. The
       repeated transient of the end-of-run rule keeps the explicit maximum step, so it does not change
       the step grid of the search.
     - two searches of the four states at commit 3311fe8, one ngspice each
   * - X4
     - The 1 ps check searches a third into the last interval, where refined setup and hold tables are
       flattest, so an error at small slews passes unseen.
     - medium
     - Built, not run yet. The check searches a third of the way into the interval, on both axes, where
       refinement left its largest midpoint error. A cell's error is the largest over its centre and the
       midpoints on its edges. ``make library`` writes the interval of every table next to its library,
       and the check refuses a table without one. It joins ``make test`` when the committed libraries
       hold sdfxtp_1's tables (pending spec:constraints:setup_hold).
     - tests/test_refinement.py (the worst interval on one and two axes with unequal errors in both orders,
       the first of equals), tests/test_constraint_check.py (the search a third into the given interval,
       an interval off the axes, a missing or garbled intervals file)
   * - Y1
     - Refinement by halving from the kit's axes gives 17 points an axis on D's setup where about 13
       suffice, a centre miss adds to both axes, and the budget of the constraint tables was four to six
       times short.
     - high
     - Built, but the budget is still short (W1). Side states that agree within 0.05 ps on the kit's grid
       are searched as one, the reference transient runs once a point and state, and a search from a
       known value starts 2 ps either side of it (6.7 transients a search against 17.3 from the kit's
       bracket before). A centre miss goes to the
       axis whose edge midpoints carry it, to both only when each carries more than half, and an interval
       is split into ⌈√(|e|/0.5 ps)⌉ parts, the spacing of its measured bend.
     - tests/test_refinement.py (attribution with unequal edge errors in both orders, both axes past half,
       exactly half, the spacing of a -400 ps/ns² bend, a hold of zero), tests/test_constraints.py (the
       flow keeps the kit's data slews on a table bent along the clock slew), reports/budget.md
   * - Y2
     - A record keyed by the deck alone would be reused after a change to the waveform generator, the
       pass rule, the models or ngspice, which reach the run through Python and through paths.
     - high
     - The key hashes the rendered deck, the netlist text, the point's commands or the search's
       parameters, the source of the modules that make the waveforms and judge a run, ``ngspice -v``, and
       the kit's model files with the shipped tt Liberty.
     - tests/test_records.py (a changed waveform module, netlist text, load, output resistance bound,
       guess, timeline or transient limit misses, a repeated build of one small table in ngspice runs no
       transient, a half-written record is never taken)
   * - Y3
     - Raising the constraint refinement threshold towards the 1 ps bound lets a kink miss by twice its
       interval's midpoint error.
     - medium
     - Closed. The threshold stays at half the bound. A pulse-width axis gains the slew where the line
       through the two nearest full-pulse widths meets slew/0.6, unless an axis point is within 0.1 ps of
       it, and that interval takes the kink alone in its round.
     - tests/test_refinement.py (a synthetic width with a kink refines to 0.5 ps with a point within 0.5 ps
       of the kink, no kink near an axis point, none on two axes)
   * - Y4
     - One end-of-run stop in a thousand transients, repeated once, would stop about a third of the
       library builds, and a stopped build lost its work.
     - high
     - Up to three repeats at later stops, and every point and search is recorded as it finishes, so a
       stopped build resumes from its records.
     - tests/test_spice.py (three repeats pass, a fourth failure fails), tests/test_records.py (a
       repeated build runs no transient)
   * - Y5
     - The CI budget's total was not the sum of its lines.
     - low
     - The budget is measured on two cores.
     - reports/budget.md
   * - D1
     - ngspice prints the time of a timestep-too-small stop to six digits, so the rule of one part in a
       million did not match a stop of 1.7310739833 ns printed as 1.73107e-09 (2.3 parts in a million),
       and the first rebuild stopped at the mux2i_2 point of W2 after 75,000 points.
     - high
     - The time must match the stop within one part in a million or half the printed last digit,
       whichever is larger. The change to the judging module changed every record's key, so the build was
       run again from the start.
     - tests/test_spice.py (the printed time against stops just inside and just past half a digit either
       side)
   * - D2
     - With 0.8 ns of settling, ngspice 45 stops one step of SCD's rising setup at (1.5, 1.5) ns with a
       timestep too small at the start of the measured clock ramp, which is not the stop time, so the
       table fails.
     - medium
     - The settling stays at 0.9 ns, where the step runs clean (0.81 ns is enough). Such a stop elsewhere
       in a long build fails its table, as any fault other than the end-of-run stop does.
     - tests/test_constraints.py (the step at 0.9 ns passes and at 0.8 ns fails)
   * - D3
     - The design takes D's setup with SCD at either level as one state (within 0.01 ps), but on the fresh
       kit grid the rising setup and the falling hold differ by up to 0.23 and 0.27 ps, so they stay two
       states. The falling setup and the rising hold merge (0.007 and 0.006 ps).
     - low
     - None. States merge only where they agree within 0.05 ps at every grid point.
     - the fresh and eol_high kit grids of sdfxtp_1 searched on 2026-12-20 (doc/method.rst)
   * - D4
     - The first grid of an aged corner starts from the fresh value at the same point, which the ageing
       shift puts 67 ps away at the median point of eol_high and up to 440 ps, so those searches take 12.3
       transients against 6.7 from a close guess.
     - low
     - None yet. Searching a table's corners first and interpolating the shift to the other points gave a
       median guess error of 1.7 ps on the two searched kit grids.
     - doc/method.rst (Setup, hold and pulse width)
   * - E1
     - A pipe-mode session keeps every plot it ran, so memory grows by about 14 MB a flip-flop transient and
       2 MB a small cell's, and a long deck could run a worker out of memory.
     - medium
     - None needed. Every batch of commands that runs a transient ends with ``destroy all``, in the arcs
       commands and in the constraint transient alike, which keeps a session flat (about 90 MB at review).
     - decks/arcs_point.j2, ``constraints._transient``
   * - E2
     - Each deck parses the models once, about 9.3 CPU s, and a step splits its points into about four decks
       a worker, so a small step can spend more on parsing than on simulation.
     - low
     - None. The parse is counted in reports/budget.md, and the four decks a worker keep the longest parts
       short enough to balance eight workers.
     - reports/budget.md
   * - E3
     - ngspice prints the time of a timestep-too-small stop with %g, which drops trailing zeros, so a rule
       of half the printed last digit takes "1e-09" as ±0.5 ns and "8e-06" as a stop of 8.192 µs.
     - medium
     - The time is read to its sixth significant digit whatever the printed form, or one part in a million
       if that is larger.
     - tests/test_spice.py (1e-09 and 8e-06 printed, stops just inside and past half the sixth digit)
   * - E4
     - A record renamed before its text reaches the disk can be empty after a host crash, and the resumed
       build then stops at it.
     - low
     - A record is synced before the rename. A record that does not parse still stops the build with its
       path, because a record is never taken over or simulated over silently.
     - tests/test_records.py (a record cut short under its own name is refused)
   * - E5
     - An aged corner could take the fresh value at a point as its guess although its own table is whole,
       where the fresh corner has the point but not the state's whole grid.
     - low
     - The aged corner's own table comes first. No present table reaches the case, because the fresh
       corner searches only the merged state off its first grid, and the aged corner then uses its own.
     - tests/test_constraints.py (aged searches from their own table plus the fresh miss)
   * - E6
     - The key of an arcs record left out logic.py, which sets the side states and the output edges.
     - low
     - logic.py is hashed with the other sources. Its effect on a point already reaches the key through the
       point's commands, which hold the side state and the measured edge.
     - tests/test_records.py (a changed waveform module misses)
   * - F1
     - A record's key held the rendered deck, which names the netlist by its absolute path, so a build
       from another checkout missed every record. A build from a second worktree re-simulated 7,802 arcs
       points of the five cells before it was stopped.
     - low
     - Fixed in 2343530: the key takes the deck with the netlist's path left out (the netlist's text is
       keyed apart). The change to the spice module in the same commit missed every record anyway. The
       flip-flop's build of 2026-12-21 ran in a second worktree and shares its records with the first.
     - tests/test_records.py (the same netlist in another checkout takes every arcs record and the
       search's record; a deck that does not name its netlist is refused)
   * - F2
     - OpenSTA adds a three-state driver's own pin capacitance to the net it drives, and the kit indexes
       ebufn_4's Z tables by that total (5.204 fF above the load outside), while the characteriser
       indexes them by the load outside. OpenSTA therefore reads the project's ebufn_4 tables 8.9 fF, the
       project's capacitance of Z, above the load they were simulated at. This is also why ebufn_4 lies
       13.3% from the kit's tables against 4 to 8% for the other cells.
     - high
     - Fixed in 55cc928. Z's tables are simulated at the kit's loads outside the cell (the kit's index
       less 5.204 fF) and indexed by those loads plus the corner's own capacitance of Z, the convention
       of the kit and of OpenSTA (doc/method.rst, Three-state outputs). A first check of a chain of
       clkinv_8, ebufn_4's enable and mux2i_2 at 0.1 ns and 0.01 pF, before the fix, came out 23.4 to
       23.9% slow with Z rising at the three corners; the enable chain of ``make paths`` now lies within
       -1.1 to +9.3% of ngspice. The project's three-state check simulates every arc of Z again at the
       index less the capacitance of Z, on and between grid points, and passed at the three corners
       (worst +0.656, +0.679 and +0.688 ps against 2 ps). ``signoff``'s arcs check places the whole index
       outside the cell and fails 42 of 663 items, every one a delay or slew item of Z; those items stand
       on a 'tool:' row. The Z fall slew of the enable chain is 35.0 ps in OpenSTA against 26.2 ps in
       ngspice at fresh, because OpenSTA 3.1.0 gives a pin the largest slew of every arc into it, and
       ``report_dcalc`` gives 35.0 ps for A to Z and 26.4 ps for TE_B to Z although A is held by case
       analysis. That chain's mux2i_2 stage is 22.5 ps slower in OpenSTA; how much of it the slower input
       slew gives and how much the slowest side state of A1 to Y was not measured.
     - reports/kit_point.md (``python -m jigaged.kit_point`` of 2026-12-22), ``report_net`` of one
       ebufn_4 in OpenSTA, ``make three-state-check`` of 2026-12-22 on 88a3bcc,
       tests/test_three_state_check.py, reports/paths.md, the ``signoff run`` of 2026-12-22 on 638cc4e,
       pending jigaged:arcs:sky130_fd_sc_hd__ebufn_4/*/delay/* and /slew/*
   * - F3
     - The CI sample took 387 s on two cores at commit 1ca6985 against 277 s at commit 796d8ba. Run side
       by side under the same load, 796d8ba took 484 s and 1ca6985 took 575 s, while ``make bench`` gives
       the later commit 3311fe8 and the present code the same CPU time a point (0.219 and 0.215 s, the
       latter with jigaged's own CPU time included).
     - low
     - None found. The cause of the extra wall time is not known, and the CI run stays well inside its
       45 minutes.
     - reports/budget.md, the two sample runs of 2026-12-20
   * - F4
     - ``make bench`` counted only ngspice's CPU time for a table point, while the pipe-mode arcs are
       driven from jigaged's own process.
     - low
     - The bench adds jigaged's own CPU time (1.5 s of 105 s for 490 points).
     - ``make bench`` of 2026-12-20
   * - G1
     - ``abc -liberty`` cannot map against the library's five cells, because ABC's mappers need a two-input
       NAND or NOR and a buffer: ``map`` stops with "Could not match both phases", and ``&nf`` and
       ``amap`` crash.
     - medium
     - ABC maps to the generic gates NAND, NMUX, ORNOT and OAI4, each of which is one cell, and a second
       pass removes inverter pairs. The mapping is therefore the same at every corner, and a design that
       needs another gate cannot be mapped until the library grows.
     - tests/test_views.py (every instance a cell of the corner's library, every cell used, Icarus equal
       to the design on all 32,768 vectors)
   * - G2
     - OpenSTA 3.1.0's ``write_sdf`` writes only the enable values of ebufn_4's TE_B to Z path, so an
       SDF-annotated simulation times the release of Z from the model's specify block, not from the
       library.
     - medium
     - Open. The read-back accepts these disable arcs alone as unannotated.
     - tests/test_views.py (an unannotated arc other than an ebufn_4 disable fails), pending spec:views:sdf
   * - G3
     - ``signoff``'s specify check holds a path's delays only to the range of all that pin pair's tables
       over the corners (TE_B to Z: -0.0187 to 2.584 ns), so a wrong entry within that range passes it.
     - medium
     - Each specify value is read back and compared with the table entry it names, within 0.5 ps, with an
       arc a cell whose rise and fall differ by more than that, so a swapped edge shows.
     - tests/test_verilog.py
   * - G4
     - The disable tables of ebufn_4 hold negative delays at 1.5 ns input slew and the smallest load at the
       aged corners (-6.8 ps at eol_median, -18.6 ps at eol_high): Z moves 10% from its rail before TE_B
       reaches half the supply.
     - low
     - None. A slow ramp reaches the internal driver's switching point before 50%, and the aged devices
       move that point further. The project's second simulation of the disable arc holds one point.
     - tests/test_three_state.py, spec:arcs:three_state_disable
   * - H1
     - fa_1's A to SUM is written as one non_unate timing group whose fall table holds the slowest SUM fall
       over every side state and input edge. That fall comes from A falling with B and CIN equal, so on a
       path where A rises OpenSTA times the SUM fall about 100 ps slow (502.5 ps against 406.0 ps at 0.1
       ns and a stage load of a mux2i_2 input, fresh), and no choice of B and CIN makes a rising A that
       slow. A chain of clkinv_8, fa_1's A to SUM and mux2i_2 came out 15.2 to 17.4% slow with a falling
       input at the three corners, and within 1.0% with a rising one.
     - high
     - Fixed in 55cc928 (M1 to M5). A pin pair with both senses is written as one timing group a side
       state, each with ``when`` and ``sdf_cond``, and a pair whose states share one sense keeps one
       group. The adder chain of ``make paths`` lies within +0.06 to +1.64% of ngspice in all eight side
       states at the three corners, and the select chain within -0.49 to +0.04%.
     - reports/paths.md (``make paths`` of 2026-12-21), tests/test_paths.py, tests/test_verilog.py
   * - H2
     - The ``make library`` run of 2026-12-20 stopped after 10,347 s, in round 2 of the fresh corner,
       after 4,076 of its midpoint searches. ngspice ended one step of SCE's rising hold at about (1.5,
       0.465) ns with D high with a timestep too small at 6 ns, the end of the storing clock pulse's
       falling ramp and not the stop time, so the end-of-run rule did not apply and the build failed, as
       D2 foresaw. A repeated build reached the same step and stopped again.
     - high
     - Fixed in 2343530. The same transient, run alone in ngspice's batch mode, stops the same way with a
       2 ps maximum step and runs clean with 1.9 ps or 2.1 ps. A transient with one timestep-too-small
       stop before its stop time is repeated with its maximum step 5% shorter, within the three repeats
       of the end-of-run rule; a shorter step costs no accuracy (X3). The change missed every record, so
       the flip-flop's build started again on 2026-12-21.
     - tests/test_spice.py (the step of this build from tests/cases/spice/mid_run_stop.sp, which stops at
       2 ps and runs at 1.9 ps; the order of the two kinds of stop, a fourth stop, two stops in one run),
       tests/test_constraints.py (the SCD setup step that stopped with 0.8 ns of settling runs on repeat)
   * - H3
     - The storing clock pulse ramped at the measured clock's slew. At a 1.5 ns clock slew its falling
       ramp ran from 3.5 to 6 ns and overlapped the data edge of a hold point (4.6 to 5.4 ns at the H2
       step), so SCE's rising hold at (1.5, 0.465) ns with D high came out at -98.67 ps against -99.15 ps
       with 2 ns of settling, 0.5 ps short of settled; a distant edge of 3 ns did not settle it.
     - medium
     - Fixed in 2343530: the storing pulse ramps at 0.01 ns, the kit's smallest slew, so the data and the
       measured edge start after a settled low phase. The hold is then -99.14 ps, within 0.02 ps of 2 ns
       of settling, a 2 ns distant edge and a 1.9 ps step, and a transient at 1.5 ns slews is 5 ns
       instead of 10.5 ns. D's rising setup and hold at (0.25, 0.25) ns moved by -0.015 and -0.016 ps
       and CLK's high pulse width at 0.102 ns by +0.002 ps.
     - tests/test_constraints.py (the sharp pulse at the three points; the settled hold), probe searches
       of 2026-12-21 at 2343530
   * - H4
     - Refinement at the spacing of each interval's bend does not converge in two rounds. After round 1
       the twelve setup and hold tables of the fresh corner were 10 by 9 to 16 by 13 points, and round 2
       searched 5,550 midpoints: the median error against the tables' bilinear values was 0.23 to 0.38
       ps a table, 59 to 212 searches a table missed 0.5 ps, and up to 88 a table missed 1 ps, by up
       to 4.0 ps (D's falling hold at a clock slew of 0.059 ns, the midpoint of round 1's first clock
       interval). The misses gather at small slews: of the 306 searches that missed 1 ps, 298 lie where
       the midpoint's own slew is below 0.25 ns (errors taken from the run folders' searches.txt against
       the bilinear value of the grid searched before them, every searched state). There the tables bend
       more than a parabola over the interval that set the spacing, and n = ceil(√(e/0.5 ps)) leaves the
       new midpoints of a pure parabola just under 0.5 ps, with no margin for any higher term. After
       round 2 the tables were 14 by 17 to 24 by 25 points, SCE's falling setup would have passed the
       limit of 25 points an axis and kept its misses of up to 1.5 ps, which leave the cell out of the
       library, and round 3's midpoints of tables that size come to an estimated 15,000 searches a
       corner before the aged corners begin.
     - high
     - Open; the design changes and gets its own review. The spacing needs a margin under the half-bound
       (for example new midpoints aimed at a quarter of it, √2 more points an axis in one round instead of
       several), and the small slews an axis point set by the local second differences rather than the
       interval's mean bend. The build was stopped at 06:02 in round 2's new grid points, after 488 of
       them, so that the workers rebuild the five cells for H1; every search so far is a record.
     - the ``make library`` run of 2026-12-21 from a second worktree at 2343530 (its log kept as
       build/library/make_library.log there, the searches' logs in its run folders), pending
       spec:constraints:setup_hold
   * - K1
     - OpenSTA writes the two groups of a split pin pair as two IOPATHs with no edge or condition, and both
       OpenSTA's and Icarus's SDF readers apply such an IOPATH to every path of the pin pair, so the second
       overwrites the first; Icarus also ignores the polarity of ``+=>`` and ``-=>``.
     - high
     - Every group of a split pin pair carries ``when`` and ``sdf_cond``, so OpenSTA writes a COND IOPATH
       for each and reads it back. Icarus does not read COND (L1), so the model's paths carry an edge
       as well as the condition (J2) and the SDF for Icarus is rewritten by input edge.
     - tests/test_sdf.py (fa_1's SUM in both senses through the SDF in OpenSTA and Icarus against
       ngspice), tests/test_views.py (every arc of the read-back against OpenSTA's own SDF)
   * - K2
     - A 'tool:' row might not hold missed delays in a models configuration.
     - medium
     - None needed. The row is keyed on the delay and slew items of ebufn_4 alone, not on its
       capacitance or other items.
     - the ``signoff run`` of the rebuilt libraries (reports/accuracy.md), signoff/pending
   * - K3
     - The aged pulse-width tables would inherit the fresh corner's kink.
     - high
     - Not built yet. Every corner finds its own kink by bisecting the slew.
     - pending spec:constraints:min_pulse_width
   * - K4
     - The budget priced every search as a warm one, and placement at 0.25 ps an axis left no margin.
     - high
     - Not built yet. Axes are placed from sweeps at 0.2 ps an axis.
     - pending spec:constraints:setup_hold
   * - K5
     - ``write_sdf`` without ``-include_typ`` leaves the typical slot empty, and Icarus then keeps the
       specify block's values without a message.
     - high
     - SDF is written with ``-include_typ``, Icarus runs with ``-sdf-warn``, and any SDF message fails.
     - tests/test_views.py (one IOPATH doubled moves a_n[0] by exactly that delay, and back)
   * - L1
     - Icarus Verilog 13 does not read COND: ``vvp -sdf-warn`` prints "COND not supported" for every COND
       entry and drops it, silently without the flag. Its reader matches an IOPATH to a specify path by
       its pins and edge alone. K1's premise that Icarus matches a COND by its text does not hold.
     - high
     - The Verilog model gives every group of a split pin pair an edge-sensitive path for each input
       edge under its ``sdf_cond``, and ``make views`` rewrites OpenSTA's SDF for Icarus by input edge
       (doc/method.rst, SDF for Icarus).
     - tests/test_verilog.py (Icarus takes each group by the input edge on tests/cases/verilog/split.lib),
       tests/test_sdf.py
   * - L2
     - OpenSTA 3.1.0 does not match a COND whose parenthesised term holds a blank to its ``sdf_cond`` when
       it reads its own SDF back ("IOPATH A -> SUM not found" for ``(~B & ~CIN) | (B & CIN)``).
     - medium
     - ``sdf_cond`` is written as a flat sum of products.
     - tests/test_liberty.py (the condition of a when, and conditions of another form refused),
       ``make views`` (read-back with no warning)
   * - L3
     - The disable arc ran one transient with a maximum step of a twentieth of the input ramp, 125 ps at
       1.5 ns slew, and read the delay up to 7.6 ps early there (fresh, 0.5 fF outside: -7.79 ps against
       -0.15 ps, and 294.9 ps against 299.7 ps). The first rebuild of 2026-12-21 left ebufn_4 out of the
       fresh and eol_median libraries after three rounds, 2.43 ps and 2.04 ps past the arc bound at
       1.447 ns, where the stepping error no grid interpolates. The earlier libraries held the same error;
       the second simulation checked the disable only at 53 ps slew.
     - high
     - A coarse transient finds how fast Z leaves its rail (5% to 10% of VDD), and a fine one measures the
       delay at a fortieth of that or of the ramp. The delay then lies within 0.06 ps of a run with a
       maximum step of a sixteen-hundredth of the ramp at 0.1, 0.5, 1.0 and 1.5 ns (fresh, 3.8 fF outside,
       both edges).
     - tests/test_three_state.py (second simulation at 53 ps and at 1.5 ns, both edges)
   * - L4
     - With one group a sense, fa_1's positive group of A to SUM holds the slowest of B = CIN = 0 and
       B = CIN = 1, so a path through the faster state took the other's delay: +13.3% with A rising and
       B = CIN = 0, +24.4% with A falling and B = CIN = 1 (502 ps against 352 ps in the fa_1 stage),
       fresh, on the kit's axes.
     - high
     - A split pin pair is written as one group a side state, each with the ``when`` of its own state.
       This departs from the issue's one positive and one negative group, because the timed paths are an
       accuracy gate and those two paths missed it. The change was reviewed (M1 to M5).
     - tests/test_paths.py (the two paths, and every state of A to SUM in ``make paths``),
       tests/test_characterise.py
   * - L5
     - Two code mutants of a review draw survived every test: the Vth mean's scale in the η step and the
       enable switch's release edge, whose PWL was written outside the pulse generator.
     - medium
     - The switch is built by the pulse generator, which refuses times that do not increase.
     - tests/test_eta.py (the mean Vth of nfet_01v8 and pfet_01v8_hvt at 1/0.15 against a nominal sweep:
       681.5 and 871.7 mV against 679.0 and 873.9 mV, within four standard errors), tests/test_three_state.py
       (the switch's waveform, and a switch that runs backwards)
   * - L6
     - OpenSTA 3.1.0 writes ebufn_4's TE_B to Z as the enable's two values and reads two values as the 01
       and 10 transitions, so from its own SDF it annotates none of the four TE_B arcs; Icarus spreads the
       two values over all six transitions and releases Z with the enable's delays.
     - medium
     - The SDF for Icarus holds six values, the releases from OpenSTA's own delay calculation of the
       disable arcs. OpenSTA's own SDF is left as it writes it.
     - tests/test_sdf.py (each release of Z in Icarus against OpenSTA), pending spec:views:sdf
   * - J1
     - OpenSTA writes one value triple where rise and fall are equal, as for a side input tied to a
       constant, and the rewrite expected two.
     - medium
     - One triple stands for rise and fall, as SDF has it.
     - tests/test_sdf.py
   * - J2
     - Edge paths without a condition drop the state-dependent paths that a simulator reading COND needs,
       and ``if`` paths without an edge cannot be reached by an SDF written by edge.
     - high
     - Each group gets ``if (sdf_cond) (posedge A => (Y : A))`` and the negedge path.
     - tests/test_verilog.py
   * - J3
     - The disable delays of ebufn_4 were lost in the SDF that Icarus reads.
     - medium
     - As L6.
     - tests/test_sdf.py
   * - J4
     - OpenSTA writes INTERCONNECT lines that Icarus refuses without ``-ginterconnect``, and Icarus
       reports SDF errors on standard output with exit code 0.
     - medium
     - The zero INTERCONNECTs are left out of the SDF for Icarus, a non-zero one fails the rewrite, and
       any line of Icarus's output that mentions SDF or is not a vector fails the corner.
     - tests/test_sdf.py, tests/test_views.py
   * - J5
     - A rewrite that swaps the rise slots of the two input edges passes a check of arrival times, because
       an arrival is the worst over both edges.
     - high
     - OpenSTA's delay of every arc after reading the SDF for Icarus is compared with its delay after its
       own SDF, and Icarus is timed in every side state of every split pin pair.
     - tests/test_views.py (swapped rises pass the arrivals and fail arc by arc), tests/test_sdf.py
   * - M1
     - Icarus matches an IOPATH by edge alone, so the SDF for Icarus holds one value a pin pair, input
       edge and output edge, and Icarus times each state at the slowest state of its sense: A falling with
       B = CIN = 1 takes 0.50 ns against its own 0.35 ns on a toy cell. Without SDF Icarus takes each
       state's own delay from the model.
     - high
     - Open. Each slot of the SDF for Icarus is the slowest group that gives it, never faster than a
       state. Per-instance delays of each group as module parameters of the model, set from OpenSTA's
       COND IOPATHs, would give Icarus every state's own delay.
     - tests/test_sdf.py, pending spec:views:icarus_state_delay
   * - M2
     - The source of the SDF for Icarus was not stated, and Icarus drops a whole file with a malformed
       COND with exit code 0.
     - medium
     - The SDF for Icarus is made from OpenSTA's own file, every IOPATH accounted for, and any SDF line
       fails.
     - tests/test_sdf.py
   * - M3
     - Where a side input changes in the same time step as the input, Icarus takes the smallest delay of
       the inputs that changed, so "never faster than the state" holds for one input change alone.
     - low
     - The claim is stated for one input change, and the timed tests set the side inputs 10 ns ahead.
     - doc/method.rst (SDF for Icarus), tests/test_sdf.py
   * - M4
     - A group a side state departs from the issue's one positive and one negative group and from its
       tests.
     - medium
     - The reason is L4. A pin pair of one sense keeps one group holding the slowest of its states, and
       its tests hold unequal states in both orders.
     - tests/test_characterise.py
   * - M5
     - fa_1's SUM goes from 6 to 12 groups, 24 more tables a library, and the cost was not measured.
     - low
     - Measured: the five cells' ``make library`` of 2026-12-21 at 5f43a58 took 7,207 s on 7 workers for
       112,939 points, and no CI stage simulates fa_1 or mux2i_2.
     - reports/budget.md
