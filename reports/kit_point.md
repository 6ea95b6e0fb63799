# ebufn_4 against the kit at single grid points

The kit indexes every timing table of the three-state output Z by the load outside the cell plus the
capacitance it gives Z itself, 5.204 fF. Placing the whole index on Z as an external capacitor, as the
characteriser did until design review F2, puts 5.2 fF more on Z at every grid point than the kit's own
run, which is 91% more at the smallest load (5.7039 fF) and 2.3% more at the largest (224.94 fF). The
figures below compare both conventions with the kit at single points; the libraries are now indexed as
the kit's are (Accuracy, ebufn_4 against the kit).

## Kit point

`python -m jigaged.kit_point` simulates one arc of a cell at points of the kit's grid on a given netlist
and writes each entry next to the kit's table value. The circuit is the characteriser's own
(Method, Characterisation), with the same straight input ramp and the same coarse and fine
transients. The measures are taken at the thresholds that the kit's Liberty declares, and a point must
lie on the kit's axes. An entry holds the slowest delay and the largest slew over the side states that
give the output edge, as a table entry does.

| option | meaning |
|---|---|
| `--point CELL ARC SLEW LOAD` | an arc such as A-Z, with the input slew in ns and the load in pF, each on the kit's axis or `all` |
| `--netlists` | `extracted` (build/netlists/fresh), `schematic` (the kit's own SPICE netlist) or a path |
| `--conventions` | `index` places the index on the output, `pin` the index less the kit's capacitance of the output |
| `--out` | the CSV, printed if not given |

tests/test_kit_point.py holds ebufn_4's A to Z at 0.122474 ns and 15.6857 fF against the characteriser
on the same netlist, within 0.5% or 0.5 ps, and refuses a netlist without the cell, an unknown arc, a
point off the axes and a Liberty without a threshold. It takes about 21 s.

## Figures

Every figure below comes from reports/kit_point.csv, written on 2026-12-22 by

    python -m jigaged.kit_point --point ebufn_4 A-Z 0.122474 0.0057039 --point ebufn_4 TE_B-Z 0.122474 0.0057039 \
        --point ebufn_4 A-Z 0.122474 0.22494 --point ebufn_4 TE_B-Z 0.122474 0.22494 \
        --point mux2i_2 A0-Y 0.122474 0.0005 --point mux2i_2 A0-Y 0.122474 0.108042 \
        --netlists extracted schematic --conventions index pin --run /tmp/kitpoint/run --out reports/kit_point.csv

The input slew is 0.122474 ns throughout. Errors are against the kit's tables, on the extracted netlist.

| arc | edge | kit load (fF) | delay, index | delay, pin | slew, index | slew, pin |
|---|---|---|---|---|---|---|
| ebufn_4 A to Z | rise | 5.7039 | +11.6% | -5.5% | +54.6% | -15.2% |
| ebufn_4 A to Z | fall | 5.7039 | +16.8% | +7.1% | +46.3% | +7.6% |
| ebufn_4 TE_B to Z (enable) | rise | 5.7039 | +7.8% | -13.8% | +43.9% | -13.9% |
| ebufn_4 TE_B to Z (enable) | fall | 5.7039 | +15.8% | +6.8% | +55.7% | -3.5% |
| ebufn_4 A to Z | rise | 224.94 | -15.5% | -17.2% | -17.3% | -19.2% |
| ebufn_4 A to Z | fall | 224.94 | -4.5% | -5.8% | -13.9% | -15.8% |
| mux2i_2 A0 to Y | rise | 0.5 | -8.3% | | +1.8% | |
| mux2i_2 A0 to Y | fall | 0.5 | -8.1% | | +15.1% | |
| mux2i_2 A0 to Y | rise | 108.042 | -15.4% | | -16.1% | |
| mux2i_2 A0 to Y | fall | 108.042 | -10.1% | | -13.3% | |

At the smallest load, the slews of ebufn_4 exceed the kit's by 44 to 56% with the index on Z. With the
index less 5.204 fF they come within -15 to +8%, about as near as the control mux2i_2 at its own
smallest load (+1.8% and +15.1%), where no capacitance is declared on Y and both conventions place
0.5 fF. The delays move from +8 to +17% to -14 to +7%. The enable arc follows A to Z, because every
table of Z shares the load axis.

At the largest load both cells fall 13 to 18% short of the kit's slews, and the convention moves
ebufn_4 by under 2 points there. That shortfall is common to the cells and not a property of ebufn_4.

## Evidence in the kit's Liberty

ebufn_4's internal_power tables of Z start at 0.5 fF, as every other cell's output does, and each index
of its timing tables is the power index plus 5.204 fF, the `capacitance` of Z. The other three-state
cells of the library carry the same offset, each by its own output capacitance: ebufn_1 (2.260 fF),
ebufn_2 (2.754 fF) and einvp_1 (1.926 fF). The outputs of clkinv_8, mux2i_2 and o2bb2ai_1 declare no
capacitance, and their timing and power tables share one load axis from 0.5 fF.

## Ruled out

| convention | finding |
|---|---|
| delay thresholds | 50% for input and output, rise and fall, as the characteriser uses |
| slew thresholds and derate | 20% and 80%, with `slew_derate_from_library` of 1.0 |
| input driver | the kit's normalized driver waveform is a ramp that reaches VDD at the slew over 0.6, which is the characteriser's ramp |
| schematic netlist | faster than the extracted one by 14 to 23% in delay at the smallest load, and it puts the control's delays 28.8% (fall) and 28.6% (rise) below the kit's |

The kit point measures with the thresholds read from the kit's Liberty, so the first three rows are also
held by its figures. ebufn_4's schematic delays come near the kit's at the smallest load (-1.2% fall,
-6.2% rise) only because the missing parasitics offset the extra 5.2 fF, as the control shows.
