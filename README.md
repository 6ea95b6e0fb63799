# jigaged

jigaged writes aged Liberty for cells of sky130_fd_sc_hd from a mission profile. Each transistor of a
cell's extracted layout gets a threshold shift from its own stress duty, and the cell is characterised
again in ngspice with those shifts in place. η, the mean single-defect shift that sets the spread of the
shift over devices, comes from the kit's own mismatch (reports/eta.csv). Every table value
comes from the project's own ngspice runs on the kit's device models. The libraries are read by OpenSTA
and Yosys and signed off by `signoff`.

| corner | Liberty | each transistor carries |
|---|---|---|
| fresh | lib/jigaged_tt_025C_1v80_fresh.lib | no shift |
| eol_median | lib/jigaged_tt_025C_1v80_eol_median.lib | the power law's end-of-life shift, which is the mean of its defect distribution and the specification's median shift |
| eol_high | lib/jigaged_tt_025C_1v80_eol_high.lib | the high percentile of its own defect distribution (99.865% by default), with parallel fingers merged into one device first |

Each aged library names in its opening comment the profile (path and SHA-256), lifetime, temperature
and supplies, the corner's rule and the η table that its shifts come from.

This release holds five combinational cells of sky130_fd_sc_hd.

| cell | arcs | corners |
|---|---|---|
| clkinv_8 | A to Y | all three |
| o2bb2ai_1 | A1_N, A2_N, B1, B2 to Y | all three |
| mux2i_2 | A0, A1 to Y, and S to Y as a positive_unate and a negative_unate group | all three |
| fa_1 | A, B, CIN to COUT, and to SUM as a positive_unate and a negative_unate group each | all three |
| ebufn_4 | A to Z, TE_B to Z as three_state_enable and three_state_disable | all three |

`make library` also builds the flip-flop sdfxtp_1: its workload (SCE held low, as in mission mode), its
clock-to-Q arcs and pin capacitances, and its setup, hold and pulse-width tables, which are refined until
interpolation agrees with a search within 0.5 ps at every midpoint (doc/method.rst, Setup, hold and
pulse width). That build has not finished, so the committed libraries do not hold the flip-flop yet
(signoff/pending).

Each table entry holds the slowest delay over the side states of its timing group and the largest output
slew over them, which can be another state's. A pin pair that follows its input in some side states and
opposes it in others is written as a positive_unate and a negative_unate group, each with `when` and
`sdf_cond` on the side inputs, so that a timer takes the group that a path sensitises and OpenSTA writes a
COND IOPATH for each (doc/method.rst, Characterisation). The slew of the slowest state alone jumps where the slowest
state changes: mux2i_2's select and fa_1's SUM change it between an input edge with a slow output and
one with a fast output, and no grid interpolates that jump within the arc bound (doc/design_review.rst,
V7). The largest slew is continuous and bounds the slew of every state, as OpenSTA bounds a pin's slew
by the largest over its arcs, and `signoff` holds a slew within the range of its states.
The enable arc of ebufn_4 is timed with Z held at the rail it leaves from the DC operating point, as on a
bus that another driver has held, and let go 50 ps before TE_B moves. The disable arc is measured with Z
held by 100 kΩ to the other rail, to a 10% move from its driven rail. Z's tables are simulated at the
kit's loads outside the cell and indexed by those loads plus the corner's own capacitance of Z, because
OpenSTA adds a three-state driver's own pin capacitance to the net it drives (doc/method.rst, Three-state
outputs). What the specification asks for and is not built yet stands in signoff/pending, one row each.

verilog/ holds a Verilog model of every cell of the fresh library, written by `make verilog` from that
library. Each model gives the cell's logic, with a three-state output driven to z when disabled, and a
`specify` path for every arc and edge of the Liberty. A pin pair split by sense has one edge-sensitive path
for each input edge, because Icarus Verilog does not read SDF conditions. Every path delay is the fresh table read at the
kit's middle input slew (0.122474 ns) and 0.01 pF by bilinear interpolation (doc/method.rst, Verilog
models). The models do not hold the aged corners, which are timed from their Liberty.

## Commands

Each command does all set-up on a fresh machine, the Python environment included.

    make          # the main job: η, then extract, stress, shift, age and characterise on profiles/default.toml
    make eta      # σVth0 and η of every flavour and geometry from the kit's mismatch, into reports/eta.csv
    make test     # the η table and the CI sample rebuilt and compared, pytest, the three-state check, make views,
                  # the timed paths at every corner, and signoff run
    make verilog  # Verilog models with specify blocks from the committed fresh library, into verilog/
    make paths    # chains of cells timed in OpenSTA against ngspice at every corner, into reports/paths.md
    make three-state-check  # ebufn_4's Z tables against ngspice at the index less Z's own capacitance

`make PROFILE=path/to/profile.toml` runs the flow on another mission profile. `make library` keeps every
simulated point and constraint search as a record under build/library/records, or under RECORDS if it is
given (`make library RECORDS=/work/records`, outside the work tree, so that a build that outlasts a
session resumes in the next), keyed by a hash of what ngspice receives and runs with, so a repeated or
interrupted build simulates only what changed (doc/method.rst, Records). It writes next to each library the interval of each constraint table where
refinement left its largest midpoint error, and `make constraint-check` searches every constraint table
again a third of the way into that interval and requires the table to agree within 1 ps. The check
joins `make test` when the libraries hold constraint tables.

`make views` maps a small design with Yosys against each corner's library, simulates the mapped netlist
in Icarus against the design, and times it in OpenSTA, which writes SDF with its typical values and reads
it back (doc/method.rst, Views). The SDF is rewritten for Icarus, which does not read COND, and
OpenSTA reads the rewrite again and must give the same delay on every arc; Icarus annotates it onto the
mapped netlist with its SDF warnings on and must give the design's outputs on every input vector
(doc/method.rst, SDF for Icarus). It writes each corner's netlist, logs and SDF under build/views/, with
one line a corner in build/views/summary.txt. It fails on any warning of Yosys, Icarus or OpenSTA, on any
SDF message of Icarus, on a cell that is not in the corner's library, on outputs that differ from the
design's, and on an SDF delay that does not match the Liberty table.

`make paths` times short chains of the library's cells in OpenSTA against each corner's library (an
inverter into fa_1's SUM into mux2i_2, ebufn_4's enable into mux2i_2, and mux2i_2's select), simulates the
same chains in ngspice on the aged netlists, and fails where a path misses ngspice by more than 10%
(doc/method.rst, Timed paths). `make three-state-check` simulates ebufn_4 again at every corner and
compares Z's delay and slew tables with the simulation on and between the kit's grid points, within the
arc bound, at the written index less Z's own capacitance, where `signoff` would place the whole index
outside the cell (doc/method.rst, Three-state check). Both are accuracy gates in `make test`.

`make bench` prints the transients and CPU seconds that a table point and a constraint search of
sdfxtp_1 cost. `make accuracy` writes reports/accuracy.md from the report of the last whole
`signoff run`. `python -m jigaged.kit_point` simulates one arc at points of the kit's grid on a chosen
netlist, measured by the kit's thresholds, for comparisons with the kit's tables (reports/kit_point.md).
The design of the method is in doc/method.rst, and the project's review of it in doc/design_review.rst.

## Tools

The flow needs these tools on PATH, with the sky130A kit in `$PDK_ROOT`.

| tool | used for |
|---|---|
| ngspice 45 | mismatch Monte Carlo, workload transients and characterisation |
| `signoff` | extraction of the kit layouts (`signoff extract`) and sign-off (`signoff run signoff/jigaged.toml`) |
| OpenSTA (`sta`), Yosys | read the Liberty inside `signoff run`, and map and time the design of `make views` |
| Icarus Verilog 13 (`iverilog`, `vvp`) | compiles the Verilog models, and simulates the design of `make views` and its mapped netlist |
| Python 3.11 | the package, in .venv, with lmfit (the fit of m and n) and liberty-parser (reading Liberty) |

`signoff run` judges the libraries: OpenSTA and Yosys read them, the logic matches, delays and slews agree
with ngspice on and between grid points, and the fresh median lies within 10% of the kit's own tables.
Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

Liberty is read with liberty-parser, after the header and the wanted cell blocks are cut out of the text,
because it takes 14 s to parse the whole shipped tt Liberty. Liberty is written by the project's own text
writer. liberty-parser's writer gives a file that OpenSTA and Yosys read without a warning, but it drops
the first-line comment that names the generator, so the text writer is kept.

## Layout

| path | contents |
|---|---|
| jigaged/ | the package: profile, model, fit, eta, spread, stress, shift, age, characterise/ (arcs, grid, combinational, sequential, constraints, pulse, three_state, flow, write), spice (batch runs and pipe sessions), records, liberty, logic (Liberty functions), verilog, views, sdf (the SDF for Icarus), paths, constraint_check, three_state_check, kit_point, accuracy, cli |
| decks/ | ngspice deck templates (Jinja2) |
| yosys/, sta/ | the Yosys mapping script with its maps, and the OpenSTA scripts of `make views` and `make paths` |
| profiles/default.toml | the illustrative mission profile |
| lib/, lib/sample/ | the committed libraries, with the interval of each constraint table for the 1 ps check once they hold one, and the CI sample |
| verilog/ | the Verilog models of the fresh library's cells |
| signoff/ | jigaged.toml, the locked jigaged.limits.toml, pending |
| doc/ | method.rst, design_review.rst |
| reports/ | eta.csv and eta.md (σVth0 and η), accuracy.md (arc items and kit medians of a signoff run, and the 1 ps checks), budget.md (CI stage times and the cost of a table point and a search), kit_point.md (ebufn_4 against the kit), paths.md (the timed paths of `make paths`) |
| tests/ | pytest files, cases/ (inputs written here), fixtures/ (files from elsewhere), faults/ (deliberate test bugs) |
