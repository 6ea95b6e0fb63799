# jigaged

jigaged writes aged Liberty for cells of sky130_fd_sc_hd from a mission profile. Each transistor of a
cell's extracted layout gets a threshold shift from its own stress duty, and the cell is characterised
again in ngspice with those shifts in place. Every table value comes from the project's own ngspice runs on
the kit's device models. The libraries are read by OpenSTA and Yosys and signed off by `signoff`.

| corner | Liberty | each transistor carries |
|---|---|---|
| fresh | lib/jigaged_tt_025C_1v80_fresh.lib | no shift |
| eol_median | lib/jigaged_tt_025C_1v80_eol_median.lib | its median end-of-life shift |
| eol_high | not built yet | its high-percentile end-of-life shift |

This release holds sky130_fd_sc_hd__clkinv_8 and sky130_fd_sc_hd__o2bb2ai_1. What the specification
asks for and is not built yet stands in signoff/pending, one row each.

## Commands

Both commands do all set-up on a fresh machine, the Python environment included.

    make          # the main job: extract, stress, shift, age and characterise on profiles/default.toml
    make test     # pytest, the CI sample of the library rebuilt on the committed axes, and signoff run

`make PROFILE=path/to/profile.toml` runs the flow on another mission profile. `make bench` prints the CPU
seconds a table point costs. The design of the method is in doc/method.rst, and the project's review of
it in doc/design_review.rst.

## Tools

The flow needs these tools on PATH, with the sky130A kit in `$PDK_ROOT`.

| tool | used for |
|---|---|
| ngspice 45 | workload transients and characterisation |
| `signoff` | extraction of the kit layouts (`signoff extract`) and sign-off (`signoff run signoff/jigaged.toml`) |
| OpenSTA (`sta`), Yosys | read the Liberty inside `signoff run` |
| Python 3.11 | the package, in .venv |

`signoff run` judges the libraries: OpenSTA and Yosys read them, the logic matches, delays and slews agree
with ngspice on and between grid points, and the fresh median lies within 10% of the kit's own tables.
Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

## Layout

| path | contents |
|---|---|
| jigaged/ | the package: profile, model, stress, shift, age, characterise, liberty, cli |
| decks/ | ngspice deck templates (Jinja2) |
| profiles/default.toml | the illustrative mission profile |
| lib/, lib/sample/ | the committed libraries and the CI sample |
| signoff/ | jigaged.toml, the locked jigaged.limits.toml, pending |
| doc/ | method.rst, design_review.rst |
| reports/ | budget.md (CI stage times and the cost of a table point) |
| tests/ | pytest files, cases/ (inputs written here), faults/ (deliberate test bugs) |
