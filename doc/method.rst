Method
======

jigaged ages each transistor of a cell's extracted layout by its own stress and characterises the cell
again in ngspice. The flow is a chain of steps, each with one input and one output on disk.

======== ============================================ ======================================== ==================
step     reads                                        writes                                   tool
======== ============================================ ======================================== ==================
eta      kit models, extracted netlists (geometries)  reports/eta.csv                          ngspice, tt_mm
extract  kit layouts                                  build/extracted/CELL.spice               ``signoff extract``
stress   extracted netlist, profile workload          build/stress/CELL.csv                    ngspice transient
shift    stress tables, profile, reports/eta.csv      build/shift/CORNER.csv, provenance.json  Python
age      extracted netlist, shift table               build/netlists/CORNER/CELL.sp            Python
library  netlists, shipped tt Liberty (pins, axes)    lib/jigaged_tt_025C_1v80_CORNER.lib      ngspice, Jinja2
======== ============================================ ======================================== ==================

Mission profile
---------------

The profile is a TOML file (profiles/default.toml). Its constants are illustrative and are cited in the
file.

====================== ==============================================================================
key                    meaning
====================== ==============================================================================
lifetime_h             mission length in hours
temperature_c          reference stress temperature
supply.OXIDE           reference stress voltage of each supply domain, by oxide (``01v8``, ``g5v0d10v5``)
phase                  optional parts of the lifetime at another temperature and supply (hours,
                       temperature_c, supply for every domain of ``supply``)
nbti.OXIDE, hca.OXIDE  A, m, Ea (``a``, ``m``, ``ea_ev``) with no defaults, and n (0.25 and 0.29 by default)
workload               signal_probability, toggle_probability, clock_mhz, input_slew_ps,
                       output_load_ff_per_drive, and optional ``pin.CELL.PIN`` tables that give one
                       pin of one cell its own signal_probability and toggle_probability
spread                 high_percentile, for the eol_high corner
====================== ==============================================================================

A profile is refused, naming the key, for an unknown key, a missing A, m or Ea, a missing 01v8 table or
supply, constants for an oxide with no supply, a negative voltage or time, phases longer than the
lifetime, m not above 0, n outside (0, 1), a probability outside [0, 1], a toggle probability above
2·min(p, 1 - p), a pin at probability 0 or 1 with a toggle probability above 0, a pin table for a pin
that is not an input of its cell or is its clock, a clock or input slew not above 0, an input ramp longer than a quarter of the clock
period, a negative load or a percentile outside (50, 100). Constants are kept per oxide, because the
thick-oxide devices see a lower field at 3.3 V than the 1.8 V devices at 1.8 V, and a device whose
oxide has no constants is refused when its shift is computed.

Threshold shift
---------------

The mean shift of one transistor under one mechanism is

.. math:: \Delta V_{th} = A \, V^m \, t^n \, e^{-E_a / kT}

with V the stress supply of the device's oxide in volts, t in seconds and T in kelvin. NBTI ages pFETs
and hot-carrier ageing (HCA) ages nFETs. PBTI and pFET HCA are not modelled. Each phase is converted to
time at the reference condition by :math:`(V_i/V)^{m/n}` (Hot carrier aging of nano-meter devices,
Section 4, Eq. 2) and by the ratio of Arrhenius terms raised to 1/n, and the times are added.

NBTI recovers while the device is relaxed. The residue recursion of Reaction Diffusion Model: Review,
Section 10.1.2, is generalised from equal stress and relaxation to duty α:

.. math::

   R_{2k-1}^{1/n} = 1 + R_{2k-2}^{1/n}, \qquad
   R_{2k} = \frac{R_{2k-1} + s R_{2k-2}}{1 + s}, \qquad s = \sqrt{\xi (1 - \alpha)}, \ \xi = 1/2

It runs for 10,000 cycles, and the slope c(α) of :math:`R^{1/n}` over the second half gives an
equivalent DC time of c(α)·α·t. At α = 1/2 and n = 1/4 the AC shift is :math:`(1/3)^{1/4}` = 0.760 of
the DC shift. HCA does not recover, and its equivalent time is α·t.

This shift is the mean of the transistor's distribution over devices. The eol_median corner gives
every transistor exactly this shift, which is the specification's median shift.

Spread and the eol_high corner
------------------------------

The number of charged defects in a device is Poisson-distributed with mean N, and each defect shifts Vth
by an exponential amount of mean η (Relevance of non-exponential single-defect-induced threshold voltage
shifts for NBTI Variability, Eq. 3 and 4), which gives a variance of 2η·⟨ΔVth⟩ (ibid., Eq. 1). The
power law is the mean, so N = ⟨ΔVth⟩/η, with η from
reports/eta.csv for the device's flavour and exact (W, L, mult). A barely stressed device holds almost no
defects. The distribution function is the series

.. math:: F(x) = e^{-N} + \sum_{k \ge 1} \mathrm{Pois}(k; N) \, P(k, x/\eta)

with P the regularised lower incomplete gamma function, summed until the Poisson mass left out is below
1e-12. A percentile is found by Brent's method inside a bracket that doubles from 2η·max(N, 1), and it is
zero where e^(-N) already reaches it. Percentiles of 50 and below or of 100 and above are refused.

The eol_high corner gives each device the profile's high percentile (99.865% in profiles/default.toml)
of its own distribution. Parallel fingers are merged first: fingers of one flavour, W and L, with one
gate, the same two diffusion nets in either order and duties within 0.01 become one device with mult
equal to their count, whose η is measured at that mult. Its mean is the mean of its fingers' shifts, and
every finger carries its percentile. Within a group, fingers sorted by duty start a new device where a
duty lies more than 0.01 above the group's lowest. A device whose flavour and geometry have no row in
the η table stops the step with its name, and a flavour marked ``none`` there takes the η → 0 limit,
the mean itself. Every device is put at its own percentile at once, so the corner bounds a cell rather
than giving a joint percentile of it. Weibull-based percentiles are refused until a later release.

The shift step writes, for each aged corner, every transistor's mechanism and duty, its device (the
first finger's name) and mult, the model's mean, η, N and the corner's shift. It also records in
build/shift/provenance.json the profile's path and SHA-256, lifetime, temperature, supplies, phases and
percentile, and the η table's path, SHA-256 and first line. Each written Liberty repeats this record in
its opening comment, after the corner's rule. The characterise step reads the record and stops where the
profile it is given has another SHA-256, so ``make`` never writes aged libraries of one mission from
the shifts of another.

A defect Monte Carlo in numpy draws 100,000 devices per case with a fixed seed, with exponential or
Weibull single-defect shifts. For the Weibull case N = ⟨ΔVth⟩/(η·Γ(1+1/β)) and the variance is
N·η²·Γ(1+2/β). The sample's mean and variance are held against N·η, 2η·⟨ΔVth⟩ and the Weibull forms
within four standard errors, and a moment is judged only where four standard errors are below 25% of
it. The standard error of the variance comes from the sample's fourth central moment.

The exponents m and n can be fitted from a voltage-step stress of one device (jigaged/fit.py), as in Hot
carrier aging of nano-meter devices, Section 4. n is fitted from the readings of the first step alone, as
a straight line of log shift against log time. m is then fitted by least squares in log shift over every
reading of every step, with the stress of the earlier steps converted to each step's voltage by Eq. 2 and
added to the time spent at it, and with A eliminated as the mean log residual. Each step ends at its last
reading, and the fitted A holds the Arrhenius factor of the stress temperature, which must be divided out
before A goes into a profile. Non-increasing times, a shift that is not above zero, a single voltage and a
first step of fewer than three readings are refused.

Threshold voltage and η
-----------------------

The threshold voltage of a device is the gate voltage at which \|Id\| = 100 nA·W/L, with \|Vd\| = 0.1 V and
source and bulk at their rail (1.8 V, or 3.3 V for g5v0d10v5 pFETs). A DC sweep of \|Vgs\| from 0 to 1.8 V
in 1 mV steps finds it, interpolated by ``meas ... when``. One deck, rendered from decks/vth.sp.j2, holds
one instance of every flavour and geometry:

* every flavour at its reference geometry (W/L in µm): nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
  pfet_01v8_hvt at 1/0.15, pfet_01v8_lvt at 1/0.35, pfet_g5v0d10v5 and nfet_g5v0d10v5 at 1/0.5, and
  special_nfet_01v8 at 0.36/0.15,
* every (W, L) of the six extracted cells as drawn,
* every group of parallel fingers (same flavour, W, L and gate, and the same two diffusion nets in either
  order) merged into one instance of the finger's geometry.

A merged instance carries ``mult`` equal to the finger count, because the kit's mismatch term scales as
1/sqrt(l·w·mult) and its bins need not cover the summed width. In these models ``mult`` enters only the
mismatch term, so the instance also carries ngspice's multiplier ``m`` of the same count, and it conducts
as its fingers do together.

σVth0 comes from a mismatch Monte Carlo on the tt_mm section of the combined library, 100 samples. Each
worker parses the deck once and runs its samples by ``setseed`` and ``reset``, and sample i runs on seed
1 + i, so the table does not depend on how the samples are spread over workers. A sample whose measure
fails voids the run. reports/eta.csv holds, for every flavour and geometry (W, L, mult), the sample count,
the mean Vth, σVth0 with its 95% chi-square interval, and

.. math:: \eta = \sigma_{V_{th0}}^2 / 200\ \mathrm{mV}

(Relevance of non-exponential single-defect-induced threshold voltage shifts for NBTI Variability, Eq. 2).
A flavour whose Vth spreads by less than the 1 µV to which the deck prints it is marked ``none``, gets no
η, and takes the η → 0 limit of the spread. Every flavour of the present table varies. ``make test``
rebuilds the table into build/eta/ and requires it to equal the committed one field by field.

Two figures of the table are compared with a second calculation in tests/test_eta.py. σVth0 of
nfet_01v8 0.42/0.15 with mult 8 and of pfet_01v8_hvt 1/0.15 with mult 12 must lie within 20% of the kit's
own mismatch term at that geometry (the delvto line of the flavour's subcircuit at one standard deviation)
times the sensitivity of Vth to delvto from a DC run, because 100 samples put σ within about 14% at 95%
and a factor of √2 lies outside. An operating point at the found gate voltage of two devices must carry
100 nA·W/L within 1%.

Applied shift
-------------

A threshold shift can be applied in two ways, and each should move the extracted Vth by the applied
amount within 0.5 mV in every flavour. The check applies +50 mV at the reference geometries in
tests/test_eta.py, and a run with the sign swapped must fail in every flavour and way.

=================== ======================== ======================= ===========================
way                 nFET                     pFET                    used in
=================== ======================== ======================= ===========================
gate-series source  ``V g_ext g_int +ΔV``    ``V g_ext g_int -ΔV``   every aged netlist
instance offset     ``delvto`` = d0 + ΔV     ``delvto`` = d0 - ΔV    this check only
=================== ======================== ======================= ===========================

d0 is read before it is altered, because the kit's pfet_01v8_hvt carries delvto = -0.014 of its own. The
gate-series source moves every flavour by 50.000 mV. The instance offset moves nfet_01v8 and
nfet_g5v0d10v5 within 0.5 mV, and the other six flavours by 44.5 to 51.3 mV, because in the kit's models
delvto is not a pure shift of the gate voltage. Those six stand in signoff/pending, and the aged netlists
use the gate-series source only.

Stress duty
-----------

Each input of a cell is a two-state Markov chain per clock cycle, with P(0→1) = τ/(2(1 - p)) and
P(1→0) = τ/(2p), so that it is high for a fraction p of the time and toggles with probability τ. One
workload transient walks every ordered pair of input states once, self-pairs included (an Eulerian
circuit of the complete directed graph on the 2^k states), one clock cycle a pair, with inputs ramped at
the profile's input slew. Every output is loaded by the profile's load of a drive-1 cell times the cell's
drive strength (8 for clkinv_8), so that strong cells see a design's load too. A transistor's duty is
the sum over cycles of the pair's stationary weight times the fraction of that cycle under stress, so
every input state and transition counts at its own probability and no input can be left untoggled by a
short random sequence.

At every time point the source of an nFET is its lower terminal and that of a pFET its higher one,
because the extracted clkinv_8 writes half of its fingers as ``VGND A Y``. A pFET is under NBTI while
V(source) - V(gate) > VDD/2. An nFET is under HCA while V(gate) - V(source) > VDD/2 and
V(drain) - V(source) > VDD/2. The fractions are exact for the piecewise-linear waveform that ngspice
returns. The HCA duty rises with the output load and the input slew, which is why both are required
keys of the workload. Every driven output must end each cycle within 5% of the rail its function gives,
or the step stops, because a cycle that starts unsettled would credit stress to the wrong pair of
states.

A pin at signal probability 0 or 1 is tied to its rail and left out of the walk, so that no 0/0 enters
the weights (the default profile holds SCE of sdfxtp_1 low, as in mission mode). Every cell runs two
unweighted cycles first: one held at the first state of the walk's closing pair and then the closing
pair itself, so that the first weighted cycle starts from the state the walk implies, internal stack
nodes included. The clock of a flip-flop runs at
clock_mhz in every cycle, low in the first half and rising in the middle, while its data and scan inputs
move at the start of the cycle. Its output must end each cycle at the next state of that cycle's
inputs, and the state stored at the start of a cycle is the one captured in the cycle before, so the
weighting stays exact. The hand check on sdfxtp_1 is the NBTI duty of the pFET that CLK drives, which
must be 1/2 within 0.01.

Aged netlists
-------------

An aged netlist is the extracted netlist with a source in series with the gate of every transistor that
carries a shift: ``V g_ext g_int +ΔV`` for an nFET and ``-ΔV`` for a pFET, so that \|Vth\| rises by ΔV in
both. ``signoff`` simulates these netlists as they are, so the tables and sign-off see the same shifts.

Characterisation
----------------

Pins, functions, timing senses and the starting axes (seven input slews by seven loads) are read from
the shipped tt Liberty, as are the units, the 50% delay thresholds and the 20% and 80% slew thresholds.
No table value is read from it. The input edge is a straight ramp that takes slew/0.6 from rail to rail,
and the written library describes it as its ``ramp`` driver waveform.

Every arc is simulated in every side state that sensitises it, for both input edges, and each table
entry holds the slowest delay over the side states and input edges that give that output edge, and the
largest output slew over them. The slew of the slowest-delay state jumps where that state changes. On
mux2i_2's select the slowest fall at 1.5 ns and 0.5 fF takes 536 ps and ends with a 50.0 ps slew, while
the other input edge gives 110 ps and 159 ps (the fresh starting grid of the ``make library`` run of
2026-12-20). The largest slew is continuous, bounds the slew of every state, and lies in the range over
the states that ``signoff`` accepts.

A pin pair that is positive in some side states and negative in others is written as one timing group a
side state, positive_unate or negative_unate by that state, where the shipped Liberty splits the select of
mux2i_2 and every input to SUM of fa_1 by sense alone. Each group carries ``when``, the product of the
side inputs that holds in its state, and ``sdf_cond``, the same condition in Verilog's operators written
flat, so that OpenSTA writes a COND IOPATH for each group and a timer takes the group that a path
sensitises. Each group holds its state's own delay and slew and is refined as any other table.

========================= =================================== ===================================
pin pair                  positive_unate groups, when         negative_unate groups, when
========================= =================================== ===================================
fa_1 A to SUM             ``!B&!CIN``, ``B&CIN``              ``!B&CIN``, ``B&!CIN``
fa_1 B to SUM             ``!A&!CIN``, ``A&CIN``              ``!A&CIN``, ``A&!CIN``
fa_1 CIN to SUM           ``!A&!B``, ``A&B``                  ``!A&B``, ``A&!B``
mux2i_2 S to Y            ``A0&!A1``                          ``!A0&A1``
========================= =================================== ===================================

One non_unate group over every state made a timer take the slowest edge for every path: OpenSTA timed
fa_1's A to SUM fall at 502.5 ps on a path where A rises, against 406.0 ps in ngspice (design review H1).
One group a sense still held the slowest of two states, and a whole path through the faster state came
out 13% slow with A rising and B = CIN = 0 and 24% slow with A falling and B = CIN = 1 (design review L4).
A pin pair whose states all share one sense keeps one group without ``when``, which holds the slowest
delay and largest slew over its states. Each output keeps its own axes, because the shipped
fa_1 gives COUT and SUM different loads. The circuit of a cell and corner is rendered from
decks/arcs.sp.j2 and held open in ngspice's pipe mode, so the device models are parsed once a deck, and
the commands of each point (decks/arcs_point.j2) are sent one transient at a time. The points of a step
are split into about four decks a worker, at one more parse a deck, and the longest decks start first.
Each deck runs in its own folder with one ngspice thread, and the decks run as joblib processes.

Each point takes two transients. The first, with a step of a two-hundredth of its stop time, finds the
delay and output slew. The second runs to three slews past the output's crossing with a maximum step
of a fortieth of the shorter of the input ramp and the output slew, and its delay and slew are written.
A fixed step would read a 17 ps slew several ps long. Gear integration with a transient tolerance of
0.15 is used throughout, and DC iterations are allowed up to 1,000 so that no operating point needs
gmin stepping. A point whose output does not end within 5% of its rail, whose measure fails, or whose
run prints an error or warning stops the step with the deck's path. One sequence of
warnings is kept: gmin and source stepping that fail where ngspice's transient operating point then
succeeds. It happens at eol_high on the floating node between o2bb2ai_1's two off pFETs, and only after
other points have run in the same deck. Each of the four points of o2bb2ai_1 at eol_high that took this
path in one deck gave the same delay, slew or charge to six digits when run alone in a fresh deck, where
the operating point converges directly.

ngspice 45 ends about one transient in a thousand with "Timestep too small", most at the stop time
itself after the whole window has run, a few in the middle of the run. Such a transient, in the
workload, arcs and constraint decks alike, is repeated up to three times in all: after a stop at the
stop time with its stop a third of its maximum step later, after one stop before it with its maximum
step 5% shorter. The step fails after the third repeat. Any other fault, or a message that names more
than one stop, fails at once. A 0.5 ps maximum step instead of 2 ps moved D's rising setup at (0.25,
0.25) ns by 0.005 ps and CLK's high pulse width at 0.102 ns by 0.007 ps (fresh sdfxtp_1 at 3311fe8), so
a step 5% shorter costs no accuracy.
A workload transient that ran past its stop is cut at the walk's end before its duties are taken.

Records
-------

Every arcs point and every constraint search is kept as one JSON record under the build's run folder
(build/library/records for ``make library``), written under a temporary name and renamed, so an
interrupted build leaves only whole records. A record's key is the SHA-256 of what ngspice receives and
runs with:

================ ==========================================================================================
part             contents
================ ==========================================================================================
deck             the rendered circuit, with the netlist's path left out, and the text of the netlist it
                 includes, so that a build in another checkout takes the same records
point            the commands of the point's first transient, or a search's table, side state, point, guess,
                 supply and transient limit
sources          the modules that make the waveforms and judge a run (arcs, combinational, sequential,
                 three_state, pulse, constraints, logic and spice) and the deck templates
simulator        what ``ngspice -v`` prints
kit              the kit's model library with every file it includes, and the shipped tt Liberty
================ ==========================================================================================

A repeated or interrupted build takes every record whose key matches and simulates only the rest. A
record that does not parse, or that holds another key or a result of another shape, is refused and the
build stops with its path.

Pin capacitance is charge over swing: the charge through the pin's source over a 0.1 ns edge at the
smallest load, divided by VDD, in every state of the other inputs. ``capacitance`` is the mean of all
edges, ``rise_capacitance`` and ``fall_capacitance`` the means of each edge. The three-state output Z
of ebufn_4 is measured the same way with TE_B high, driven through 1 Ω and without its load.

Three-state outputs
-------------------

The arc from A to Z is simulated with TE_B low only. TE_B to Z has an enable and a disable arc, each in
both states of A, and each written with Liberty's own edge names: the enable's ``cell_rise`` is Z to 1
and the disable's ``cell_rise`` is 0 to Z.

Every table of Z is simulated at the kit's loads outside the cell, the kit's index less the kit's
capacitance of Z (5.204 fF), and written indexed by those loads plus the corner's own ``capacitance`` of
Z (8.911 fF fresh in the ``make library`` run of 2026-12-21). OpenSTA adds a three-state driver's own pin
capacitance to the net it drives and looks the tables up at that total: ``report_dcalc`` of one kit
ebufn_4 with 1 fF outside gives 6.20 fF, and the kit's Z index starts at 5.70 fF, the kit's 0.5 fF
outside plus its capacitance of Z. OpenSTA takes ``rise_capacitance`` or ``fall_capacitance`` for each
edge where the library gives them, and the two lie within 0.06 fF of the mean, under 1% of the smallest
total load. A library indexed by the load outside was read 8.9 fF above the load it was simulated at,
and a path through the enable came out 23.9% slow (design review F2).

=================== =============================================================================
arc                 measurement
=================== =============================================================================
three_state_enable  Z is held through 1 Ω at the rail it will leave from the DC operating point, with
                    TE_B high, as on a bus that another driver has held, and is let go at 1.95 ns.
                    TE_B falls from 2.0 ns. Delay from TE_B at 50% to Z at 50%, slew from 20% to 80%.
three_state_disable Z is held by 100 kΩ to the rail it is not driven to. TE_B rises from 50 ps. Delay
                    from TE_B at 50% to Z 10% of VDD (0.18 V) away from its driven rail. The
                    transitions are scalar zeros.
=================== =============================================================================

The node between each stack of the driver and Z settles slowly, by subthreshold conduction, after Z
reaches a rail, so the enable depends on how long Z has been held there; held from DC, the enable starts
from the settled node, as on a bus held for long (design review V3). The disable delay is
set by the resistor: at 1 kΩ, and at 10 kΩ while Z is driven high, the driver cannot hold Z within 10%
of its rail, and at 100 kΩ the delay grows almost in proportion to the resistor and the load. It is
the project's definition, not a property of the cell alone. ``signoff run`` simulates the enable arcs
and notes that it does not simulate three_state_disable, so the disable tables are compared with a
second simulation in tests/test_three_state.py (one deck, both states of A, at 53 ps and 15.7 fF), which
must agree within 0.5% or 1 ps. The same file times the enable in a deck of its own that holds Z at the
rail it leaves by ``.ic``, at the largest slew and the smallest load of every corner and both edges of Z,
and compares delay and slew with the written tables within the arc bound.

``make library`` refines the axes. After the tables are filled, every midpoint of every table interval
is simulated, along each axis and at the centres, once. A midpoint runs in every side state and input
edge whose delay comes within the arc bound (5% or 2 ps) of the slowest, or whose slew comes within it
of the largest, at a grid point around it. A state a little faster at both grid points can bend past the
slowest between them, so the slowest state alone is not enough, while every state of every midpoint
would simulate each midpoint of fa_1's SUM in four states and two edges. New grid points run in every
state. Where bilinear interpolation misses a midpoint
by more than half the arc bound (2.5% or 1 ps, whichever is larger), the midpoint is added to that
axis, and only the new rows and columns are simulated, for at most three rounds and 25 points an axis.
The tables of one output at one corner share their axes. A cell that still misses the whole arc bound
(5% or 2 ps) at a midpoint after the last round is left out of the library and listed with its error.

The CI sample (clkinv_8 and o2bb2ai_1 at every corner, lib/sample/) holds the refined tables cut to
the kit's seven by seven axes, which the refined axes contain. ``make sample`` characterises the two
cells on the kit's axes alone, and ``signoff`` compares the two samples, so a stale table is caught at a
third of the cost of the refined axes.

Three-state check
-----------------

``signoff``'s arcs check places the whole load index of a three-state output outside the cell, so its
delay and slew items of ebufn_4's Z stand on a 'tool:' row, and ``make three-state-check`` checks those
tables in their place at every corner. ebufn_4 is simulated on the corner's aged netlist through the
characteriser's own decks and measurements, at the written index less the ``capacitance`` of Z in the
library under check. Each entry is formed as in the table, from the slowest delay and the largest slew
over the side states and input edges that give the output edge, and is compared with Liberty's bilinear
interpolation of the written table. A row fails when the two differ by more than the arc bound (5% or
2 ps, whichever is larger).

======== ======================================================================
arc      compared
======== ======================================================================
A to Z   delay and slew of both edges, with TE_B low
enable   delay and slew of both edges, each in the state of A that gives it
disable  the two delays, whose transitions are scalar zeros
======== ======================================================================

The points lie on the kit's seven by seven grid, whose loads are the kit's index less the kit's
5.204 fF of Z. Every table is checked at the centre of each of the 36 grid cells and at five grid
points (the four corners and the middle), which is 246 points, 492 transients and 410 rows a corner. A
centre lies between points of the refined axes unless refinement added that midpoint. The whole grid
(``--whole-grid``) costs about twice as much.

The check fails without writing rows when the library has no ebufn_4, Z has no capacitance, a table's
first load is not above that capacitance, a kit point is not on the written axes, or a simulation
result is missing or is not a pair of finite numbers. Otherwise every row is written to
build/three_state_check/CORNER.csv, and the check fails when any row misses, naming the row farthest
past its bound. Grid rows repeat the characteriser's own simulation, so they confirm the load mapping
and what was written; tests/test_three_state_check.py compares the simulation itself with a separate
plain deck, A to Z at the fresh corner at 53.1 ps and 3.80 fF outside Z, within 0.5% or 1 ps (116.75 ps
for the rise in both). The same deck puts the rise 38.3 ps later with 8.911 fF more on Z, so a load on
the wrong side of Z's capacitance or a swapped edge is caught.

Timed paths
-----------

``make paths`` checks whole paths rather than single arcs. Short chains of the library's cells are timed
in OpenSTA against each corner's Liberty and simulated in ngspice on that corner's aged netlists, and
every path must lie within 10% of ngspice at every corner.

======== ========================================================== =============== =========
chain    stages                                                     input slew (ns) load (pF)
======== ========================================================== =============== =========
adder    clkinv_8 A to Y, fa_1 A to SUM, mux2i_2 A0 to Y (S = 0)    0.1             0.02
enable   ebufn_4 TE_B to Z, mux2i_2 A1 to Y (S = 1)                 0.15            0.01
select   clkinv_8 A to Y, mux2i_2 S to Y                            0.05            0.03
======== ========================================================== =============== =========

The adder chain runs with A rising and falling in every state of B and CIN, so that every group of A to
SUM is timed. The select chain runs with both edges of S, with A0 and A1 at 1 and 0 and at 0 and 1. The
enable chain runs once for each edge of Z.

OpenSTA runs sta/paths.tcl once a path on a Verilog netlist of the chain, with the side inputs held by
``set_case_analysis``, the slew set by ``set_input_transition`` and the load by ``set_load``. It reports
the path through every stage output, each on its own edge, to six digits. The edges are given because
OpenSTA times a three-state enable to both edges of Z whatever A holds. The report must run through
exactly the pins, cells and edges that the cells' functions give, and every line of the log must be
accounted for. OpenSTA's logic value of each side input must equal the level at which the deck holds it.

ngspice holds one deck a chain and corner open in pipe mode (decks/paths.sp.j2) and runs one transient a
path (decks/paths_path.j2), with one thread and a folder of its own. The input is the library's
``ramp``. The delay runs from the input at 50% to the output's last 50% crossing, and every net a cell
drives must lie within 5% of VDD of its logic level when the measured edge starts and at the end of the
transient. The maximum step is 2 ps, and every run repeats the first path at 1 ps, which must move its
delay by less than 0.1%.

An enable path starts from DC with TE_B low and A at the other value, so that the driver holds Z at the
rail it will leave. TE_B then rises, A moves, and TE_B falls at the measured edge. A switch of 1 Ω holds
Z at its first rail until 50 ps before that edge, as in the enable arc (Three-state outputs), because a
floating Z is kicked 0.18 V past its rail when A moves, which made the fresh enable path up to 8.6 ps
slower.

tests/test_paths.py compares a single clkinv_8 at 1.0 ns and 0.03 pF with the characteriser's own point:
delay and slew must agree within 1% or 1 ps for both edges (0.011 ps and 0.05 ps apart), and OpenSTA's
delay and slew must equal the Liberty tables interpolated at that point within 2e-6 ns.

Flip-flop
---------

sdfxtp_1 stores ``(D&!SCE) | (SCD&SCE)`` on the rising edge of CLK. Its clock-to-Q arc is simulated in
every state of D, SCD and SCE, four for each edge of Q, and written as one ``rising_edge`` group with
``timing_sense : non_unate``, as the shipped Liberty has it.

=============== ===================================================================================
time            clock-to-Q point
=============== ===================================================================================
0.2 ns          a 0.5 ns CLK pulse stores the old value, with D and SCD at that value and SCE at its
                side state
up to 1.2 ns    Q is held at its old rail through the hold switch, so that a large load settles
                before the fine time step begins
0.9 ns          D and SCD move to the side state
2.0 ns          the measured CLK edge starts
=============== ===================================================================================

The delay is from CLK at 50% to Q at 50% and the slew from 20% to 80%, with the time step of the
combinational points. A point fails when Q is more than 0.1% of VDD from its old rail at 2.0 ns or
ends more than 5% from its new rail. CLK's charge is taken after one full clock cycle with the data
held, and the charge of D, SCD and SCE with CLK low after a pulse that stored the present data, which
is the half cycle in which data arrives before the capturing edge. Every clock and data waveform comes
from one pulse generator. A pulse narrower than its ramp (slew/0.6) is a clipped triangle with the same
slopes and a peak of VDD·(1/2 + w/(2R)), so that its width at VDD/2 is still w, and a waveform whose
times do not strictly increase is refused, because ngspice runs it after only a warning.

Setup, hold and pulse width
---------------------------

Each constraint table of sdfxtp_1 is searched in one deck and one ngspice process, which ngspice's pipe
mode keeps open, so the models are parsed once a table. Every side state that lets the pin move the next
state is searched (D with SCE low, SCD with SCE high, SCE with D and SCD apart), and an entry is the
largest over them.

Each transient first stores the old value with a clock pulse, and Q carries the smallest load of its
tables (0.5 fF). A point passes when Q ends within 10% of VDD of its new value and its clock-to-Q (50% to
50%) is no more than 10% above the clock-to-Q with a distant data edge, 1.5 ns plus half of each ramp
away. That reference depends on the slews alone, so it is simulated once a point and side state, in the
same deck, before the search begins.

=============== ================================================================================
time            constraint transient
=============== ================================================================================
0.1 ns          the storing CLK pulse starts, ramped at 0.01 ns and high for its ramp plus 0.9 ns
0.9 ns          of settling after each edge of that pulse before the data or the measured edge moves
1.5 ns          between the end of one ramp and the start of the other for a distant edge, which
                is also how early the data of a hold point and of a pulse width arrives
0.5 ns          simulated after the end of the measured CLK ramp (after the pulse for a width)
=============== ================================================================================

Each of these was cut from the 1 ns, 2 ns and 2 ns used before, and each cut is held by a test at the
point where it moved the value most: the settling moved D's rising setup at (0.25, 0.25) ns by
-0.01 ps, the distant edge moved CLK's high pulse width at 0.102 ns by -0.03 ps, and the window moved
no value by 0.0001 ps. The setup moved by -0.03 ps with 0.8 ns of settling, -0.06 ps with 0.7 ns and
-0.21 ps with 0.5 ns, and a distant edge at 1 ns moved D's rising hold by +0.15 ps. With 0.8 ns of
settling ngspice also stopped one step of SCD's rising setup at (1.5, 1.5) ns with a timestep too small
at the start of the measured clock ramp; repeated with a 1.9 ps maximum step it runs clean.

The storing pulse ramped at the measured clock's slew until 2343530. At large clock slews its falling
ramp then overlapped the data edge of a hold point, and SCE's rising hold at (1.5, 0.465) ns with D high
came out at -98.67 ps, against -99.15 ps with 2 ns of settling: the cell was 0.5 ps short of settled.
Ramped at 0.01 ns, the pulse gives -99.14 ps, and 2 ns of settling, a distant edge at 2 ns or a 1.9 ps
step move that by no more than 0.02 ps (probe searches of 2026-12-21 at 2343530). The sharp pulse moved
D's rising setup and hold at (0.25, 0.25) ns by -0.015 and -0.016 ps, CLK's high pulse width at 0.102 ns
by +0.002 ps, D's rising setup at (1.5, 1.5) ns by -0.07 ps and CLK's low pulse width at 1.5 ns by
-0.03 ps, and it cuts a transient at 1.5 ns slews from 10.5 to 5 ns, the search there from 27 s to 17 s.
Tests hold the three points at (0.25, 0.25) and 0.102 ns and the settled hold.

=============== ================================================================================
constraint      what is searched
=============== ================================================================================
setup_rising    the time from the data edge at 50% to the CLK edge at 50%; the data moves to the
                value to be stored
hold_rising     the time from the CLK edge to the data edge leaving the stored value; the data
                reaches that value well before the edge
min_pulse_width the CLK pulse width at 50%, high for ``rise_constraint`` and low for
                ``fall_constraint``, at which a new value is still stored
=============== ================================================================================

The search widens a first guess, doubling its step, until it brackets a passing and a failing value,
and Brent's method closes the bracket to 0.05 ps within 40 transients. The first grid of a table at the
first corner starts from a bracket of the slews, which takes about 15 transients. Every other search
starts 2 ps either side of a value already known for the same side state. A later point of a table
starts from the state's own table interpolated at the point, and at an aged corner the fresh corner's
miss of its own table at that point is added. The first grid of an aged corner starts from the fresh
value at the same point, and the 1 ps check from the table's interpolated value. A search whose guess is
within 2 ps takes 6 or 7 transients, the reference included, and the bracket doubles its step for every
further factor of two. The ageing shift at eol_high is 67 ps at the median point of the kit's grid and up
to 440 ps, so the first grid of eol_high took 12.3 transients a search against 15.6 for the fresh one
(``flow.constraint_tables`` on the kit grids of both corners, 480 searches on 2 workers, 2026-12-20).

The measured window is simulated with a 2 ps maximum step, or a tenth of the faster ramp. A transient
that stops with "Timestep too small" is repeated as every transient is (Characterisation), and any
other error or warning fails the table.

``make library`` refines constraint tables to a 0.5 ps half-bound and a 1 ps whole bound. After each
round the midpoint of every interval is searched, and nothing is divided by a table value, because hold
values cross zero inside the kit's axes. A midpoint on a grid line that misses the table's bilinear value
by more than 0.5 ps gives its error to the interval of its own axis. A miss at the centre of a cell goes
to the axis whose two edge midpoints carry it (the mean of their errors), and to both axes only when each
carries more than half of it, each then with its own share. A table that bends along the data slew alone
therefore keeps the kit's clock slews. An interval with error e is split into
n = ⌈√(|e| / 0.5 ps)⌉ equal parts, at least two. With f'' = 8e/L² over an interval L long, this is the
spacing h = √(8 · 0.5 ps / |f''|) that leaves every midpoint of a uniform bend within the half-bound.
New points are rounded to 0.1 ps. Three rounds are run, then a last search of every midpoint gives the
errors that are left. In the first round of the fresh corner (``make library`` of 2026-12-20) every
setup and hold table of sdfxtp_1 bent along both axes, and they grew from 3 by 3 to between 10 by 9
and 16 by 13 (D's rising setup to 14 by 13).

A pulse width bends where it meets the ramp, because a narrower pulse is a clipped triangle that never
reaches the rail. Wherever the searched width minus slew/0.6 changes sign between two searched slews, the
line through the two nearest searched widths on the full-pulse side is extended to meet slew/0.6, and the
slew where it does is added to the axis, unless an axis point lies within 0.1 ps of it. That interval
takes the kink point alone in that round. A kink can miss by twice its interval's midpoint error, so the
threshold is never raised towards the bound.

The fresh corner is built first, with its kit grid in every side state. Side states whose values agree
within 0.05 ps at every point of the kit's grid are one state for the rest of the table's build. Only the
state that is largest at the most of those points is searched at later points, and an entry is the
largest over the states searched at its point. On the kit's grid of the fresh corner, D's falling setup
and rising hold with SCD at either level are such pairs (0.007 and 0.006 ps apart), and so are the two
pulse-width states with D low, which leaves 28 of 32 states. D's rising setup and falling hold are not
(0.23 and 0.27 ps). Each aged corner then searches the kit's grid in every state, groups its states the
same way, takes the fresh corner's refined axes and searches their points and midpoints from the fresh
values, and refines further where it misses. A table's searches are split over the workers by clock-slew
row, at one model parse a part and at least six searches a part.

``make constraint-check`` searches every constraint table of a library once more, a third of the way
into the interval on both axes where refinement left its largest midpoint error, in every side state,
and requires the search to agree with Liberty's interpolation of the table within 1 ps. A cell's error
is the largest over its centre and the four midpoints on its edges, and the first of equal cells is
taken. ``make library`` writes each interval next to its library (lib/NAME.intervals.csv), and the
check refuses a table without one. The check joins ``make test`` when the committed libraries hold
constraint tables.

Verilog models
--------------

``make verilog`` writes verilog/CELL.v for every cell of the committed fresh library, from that library
alone, so it runs no simulation. Each model is a module named as the cell, with its outputs and then
its inputs in the order the Liberty lists them. The supply pins are left out, because gate-level
netlists do not connect them and ``signoff``'s logic check does not need them. Every output is one
continuous assignment of its ``function``, and a three-state output is driven to z while its
``three_state`` expression is true. The ``specify`` block holds these paths:

=================================== ============================================= ===========================
Liberty groups of a pin pair        specify paths                                 delays in order
=================================== ============================================= ===========================
one positive_unate group            ``(A +=> Y)``                                 cell_rise, cell_fall
one negative_unate group            ``(A -=> Y)``                                 cell_rise, cell_fall
one non_unate group                 ``(A => Y)``                                  cell_rise, cell_fall
a group a side state                ``if (C) (posedge A => (Y : A))`` and         the group's own cell_rise,
                                    ``if (C) (negedge A => (Y : A))`` for each    cell_fall
                                    group, C its ``sdf_cond``
three_state_enable and _disable     ``(TE_B => Z)``                               01, 10, 0z, z1, 1z, z0:
                                                                                  enable cell_rise, enable
                                                                                  cell_fall, disable
                                                                                  cell_rise, enable
                                                                                  cell_rise, disable
                                                                                  cell_fall, enable cell_fall
=================================== ============================================= ===========================

A pin pair split by side state gets two paths a group, one for each input edge, under the group's
``sdf_cond``, which must hold in exactly the states of its ``when``, so the model without SDF takes each
state's own delay. Icarus Verilog 13 does not read COND: ``vvp -sdf-warn`` prints "COND not supported"
for every COND entry and drops it, and its SDF reader matches an IOPATH to a path by its pins and edge
alone (design review L1). The edge lets an SDF written by input edge reach these paths in Icarus, where
``(IOPATH (posedge A) Y ...)`` lands on every rising path of the pin pair (SDF for Icarus). The condition
lets an SDF written by ``sdf_cond`` reach each group in a simulator that reads COND (design review J2).

Every delay is the fresh table read at 0.122474 ns input slew (the middle of the kit's seven slews) and
0.01 pF, by Liberty's bilinear interpolation, written in ns to the nearest ps. The load was chosen
because it lies inside the load axis of every output of the library, whose narrowest ends are ebufn_4's
Z from 9.4 fF (its total load) and o2bb2ai_1's Y to 76 fF. The second line of each model names this entry. The enable
path's 01 and 10 take the enable's delays, because TE_B never moves Z between 0 and 1. The aged corners
have no models of their own and are timed from their Liberty.

A cell with one ``ff`` group and no clear or preset is a register: ``always @(posedge CLK)`` (or
``negedge`` for ``clocked_on : "!CLK"``) stores ``next_state`` in a reg named as the group's first
variable, the second is its inverse, and each output assigns its ``function`` of them. The specify block
holds:

=================================== ============================================ =========================
Liberty group                       specify line                                 value at 0.122474 ns
=================================== ============================================ =========================
rising_edge of Q from CLK           ``(posedge CLK => (Q : CLK))``               cell_rise, cell_fall at
                                                                                 0.01 pF
setup_rising and hold_rising of D   ``$setuphold(posedge CLK, posedge D``        rise_constraint of each,
                                    ``&&& D_checked, setup, hold)``, and the     and fall_constraint for
                                    same with ``negedge D``                      ``negedge D``, clock and
                                                                                 data slew alike
min_pulse_width of CLK              ``$width(posedge CLK, width)`` and           rise_constraint and
                                    ``negedge``                                  fall_constraint
=================================== ============================================ =========================

A data pin is checked where the next state depends on it: ``D_checked`` is the next state with D at 1
exclusive-or the next state with D at 0, which for sdfxtp_1 is !SCE for D, SCE for SCD and D ^ SCD for
SCE. Icarus Verilog 13 does not support timing checks and warns once for each, so the checks and their
wires stand under an ``ifndef __ICARUS__`` directive; Icarus reads the storage and the clock-to-Q path.
A cell with a clear, a preset, a latch, a statetable or a clock that is not one pin or its inverse is
refused.

tests/test_verilog.py requires every model to compile in Icarus Verilog with ``-gspecify -Wall`` and no
message, every written delay to lie within 0.5 ps of the entry it names, read again with the project's
Liberty reader and interpolation, and the committed models to equal those the generator writes. On
tests/cases/verilog/flip_flop.lib, a scan flip-flop with made-up tables whose corners all differ, it
holds every delay, setup, hold and width to its entry and one setup to a hand interpolation, each check's
enable to the pin's dependence, and Icarus's stored value to the next state over eight clock edges.

Views
-----

``make views`` maps a small combinational design (tests/cases/views/views_demo.v) against each corner's
library with Yosys, simulates the mapped netlist in Icarus Verilog against the design, and times it in
OpenSTA. The design uses every cell of the library:

================= ============================================ ==========
block             function                                     cells
================= ============================================ ==========
adder             4-bit ripple-carry sum of a, b and cin       fa_1
multiplexers      mux_n = ~(select ? b : a), 4 bits            mux2i_2
inverters         a_n = ~a                                     clkinv_8
or-and-invert     o2bb = ~((~x[0] | ~x[1]) & (x[2] | x[3]))    o2bb2ai_1
bus driver        bus = mux_n, released while enable_n is high ebufn_4
================= ============================================ ==========

The script (yosys/map.tcl) reads the library's cells as black boxes and the design with read_slang, then
runs ``synth -noabc``, ``extract_fa`` with a map of ``$fa`` to fa_1, and ``tribuf`` with a map of
``$_TBUF_`` to ebufn_4. ``abc -liberty`` cannot map against these five cells, because ABC's mappers need a
two-input NAND or NOR gate and a buffer in the library: ``map`` stops with "Could not match both phases",
and ``&nf`` and ``amap`` crash. ABC therefore maps to the generic gates NAND, NMUX, ORNOT and OAI4, each of
which is one cell (o2bb2ai_1 with its inputs tied in pairs or its first pair inverted, mux2i_2), and a second
ABC run on the inverters alone removes the pairs that o2bb2ai_1's inverted inputs leave. The library has no
tie cell, so hilomap is not run and a constant in the mapped netlist fails the check. The mapping is the
same at every corner.

Each corner must pass these checks, and any check that cannot run fails the corner:

* Yosys prints no line with "warning" or "error", except the frontend's own count of zero.
* Every instance of the mapped netlist is a cell of that corner's library, every one of the five cells is
  used, and the netlist holds no continuous assignment and no constant.
* Icarus gives the same outputs for the design and for the mapped netlist on all 32,768 input vectors,
  with z on the bus while it is released. The mapped netlist runs on the project's Verilog models
  (verilog/), compiled without ``-gspecify``, so their functions alone are compared.
* OpenSTA, with a 50 ps input slew on every input and a 5 fF load on every output, writes SDF with typical
  values (``write_sdf -include_typ``) and reads it back in a second session. Every line of every OpenSTA
  log must be one of the known report lines. The worst arrival must agree within 2e-6 ns with and without
  the SDF. Every cell arc must be annotated except the enable and disable arcs of ebufn_4's TE_B to Z,
  which OpenSTA does not annotate from its own SDF.
* The o2bb2ai_1 instance's SDF delay for each output edge, on the path that OpenSTA reports through it,
  must equal the library's table interpolated at that path's input slew and load within 0.1% or 2e-6 ns.
  A swapped edge or a factor of two misses by tens of ps.
* The release delays that OpenSTA calculates for each ebufn_4 instance (``report_dcalc``) must equal the
  disable group's cell_rise (0 to z) and cell_fall (1 to z) at the reported slew and load within 0.1% or
  2e-6 ns.
* OpenSTA reads the SDF for Icarus (below) in a third session. Every cell arc must be annotated. Every
  arrival must agree with the second session within 5e-6 ns, and so must the delay of every arc at min
  and at max, where an arc of a split pin pair is held to the slowest group of its sense and edge (SDF
  for Icarus). Arrivals alone are not enough, because an arrival is the worst over both edges of an
  input and does not move when the rise delays of the two edges are swapped.
* Icarus gives the same outputs for the design and for the mapped netlist annotated with the SDF for
  Icarus. The netlist is compiled with ``-gspecify`` and run with ``vvp -sdf-warn``, and any line that
  mentions SDF fails. Each vector is held for 10 ns, and the worst arrival must not exceed half of that.

SDF for Icarus
--------------

Icarus Verilog 13 cannot annotate OpenSTA's SDF as written, so ``make views`` rewrites it. The rewrite
reads the file as OpenSTA 3.1.0 lays it out, and it fails on a line it cannot place and on an empty
typical slot.

=================================== ============================================== ================================
OpenSTA writes                      the SDF for Icarus holds                       reason
=================================== ============================================== ================================
one COND IOPATH for each group of   ``(IOPATH (posedge A) Y ...)`` and             Icarus does not read COND
a pin pair split by side state      ``(IOPATH (negedge A) Y ...)``, each slot the
                                    slowest group that gives its output edge
TE_B to Z with the enable's rise    six values in the order 01, 10, 0z, z1, 1z,    Icarus spreads two values over
and fall                            z0: enable rise, enable fall, release from     all six transitions
                                    0, enable rise, release from 1, enable fall
one triple                          the triple as rise and as fall                 one value stands for both
INTERCONNECT, all zero              nothing                                        Icarus cannot annotate one from
                                                                                   a bit of a vector port
VOLTAGE and TEMPERATURE with an     the typical slot filled from min and max,      Icarus reads the typical slot
empty typical slot                  which must agree
=================================== ============================================== ================================

Icarus matches an IOPATH to the model's specify paths by pins and edge alone, so one edge IOPATH reaches
the conditional paths of every group of the pin pair (design review L1). Each slot of the edge IOPATH
therefore holds the largest value over the groups that can give its output edge, with min, typical and
max each taken on its own:

============== =====================================
slot           largest over
============== =====================================
posedge rise   rise of the positive_unate groups
posedge fall   fall of the negative_unate groups
negedge rise   rise of the negative_unate groups
negedge fall   fall of the positive_unate groups
============== =====================================

This is the slowest side state of the sense, which Icarus can honour and which is never faster than any
state. A faster state is timed slow: in the views design, CIN falling with A and B high moves SUM in
302.6 ps in its own group and in 485.6 ps from the SDF for Icarus at the fresh corner, 60.5% slow
(design review M1, signoff/pending spec:views:icarus_state_delay). The bound holds for one input change.
Where a side input changes in the same time step as the input, Icarus takes the smallest delay of the
inputs that changed (design review M3), so the timed tests set the side inputs 10 ns ahead. Without SDF
the models keep each state's own delay, because each group has its own conditional paths.

Each COND is assigned to its group by the Liberty's ``sdf_cond`` and ``timing_sense``, never by its place
in the file. The rewrite fails where a split pin pair lacks the COND of one of its groups, holds one COND
twice, or holds a COND that is none of its groups. A Liberty pin pair with more than one group must have
positive_unate and negative_unate groups, each with its own ``sdf_cond``, and a pin pair with one group
must have no ``sdf_cond``.

OpenSTA leaves the disable arcs out of its SDF. The releases are therefore taken from its own calculation
of those arcs at min and at max, in the session that writes the SDF, and the typical value is placed
halfway between them. OpenSTA reads two values of an IOPATH as the 01 and 10 transitions only, so from
its own SDF it annotates none of the four TE_B to Z arcs and keeps their calculated delays, and from the
SDF for Icarus it annotates all four. A non-zero INTERCONNECT fails the rewrite.

OpenSTA reads the SDF for Icarus again in the third session of ``make views``. An IOPATH without COND
annotates every group of its pin pair, so each arc of a split pin pair must equal the slowest group of
its sense and edge from OpenSTA's own SDF within 5e-6 ns, and every other arc its own value.
``report_dcalc`` does not name the ``when`` of an arc, so each timing edge is reported on its own after
the condition that OpenSTA holds for it, and that condition is matched to the Liberty group whose
``when`` holds in exactly the same states.

tests/test_sdf.py times the rewrite in Icarus on one fa_1, one mux2i_2 and one ebufn_4
(tests/cases/views/cell_arcs.v) at every corner. A, B and CIN of fa_1 are each moved from all eight
states of the three inputs, S of mux2i_2 on each edge with A0 and A1 unequal, and TE_B through its four
transitions. Each move must take the typical value that the SDF for Icarus holds for its edge within
1 ps, and for a split pin pair that value must be the slowest group of its sense in OpenSTA's SDF.
Without SDF, each move must take its own group's delay from the models within 1 ps. A rewrite with the
rise delays of the two edges swapped, with the two releases swapped, or with the enable's two values
alone must miss exactly the delays it changes. A test doubles the SDF delay of the clkinv_8 that drives
a_n[0] and requires a_n[0] to move by exactly that delay.

fa_1 alone (tests/cases/views/fa_sense.v) at 0.09 ns input slew and 0.006 pF, both between grid points, is
timed from each of the eight states as A moves. With B and CIN held by case analysis, OpenSTA must give
the state's own group after reading its own SDF and the slowest group of the sense after reading the SDF
for Icarus, both within 1 ps. Icarus must give the slowest group with the SDF for Icarus and the model's
delay of the state without it. In the four states in which SUM falls, the state's own group must lie
within 5% or 2 ps of ngspice in that state on the corner's netlist. The libraries of the ``make library``
run at 5f43a58 give these falls:

============ ========= ========== ========== ===================
corner       A, B CIN  own group  ngspice    SDF for Icarus
============ ========= ========== ========== ===================
fresh        rise, 01  437.8 ps   438.2 ps   437.8 ps
fresh        rise, 10  406.4 ps   406.6 ps   437.8 ps
fresh        fall, 00  538.2 ps   538.0 ps   538.2 ps
fresh        fall, 11  392.5 ps   392.8 ps   538.2 ps
eol_median   rise, 01  453.5 ps   453.8 ps   453.5 ps
eol_median   rise, 10  419.9 ps   420.2 ps   453.5 ps
eol_median   fall, 00  562.2 ps   562.0 ps   562.2 ps
eol_median   fall, 11  410.1 ps   410.4 ps   562.2 ps
eol_high     rise, 01  500.4 ps   500.8 ps   500.4 ps
eol_high     rise, 10  467.8 ps   468.0 ps   500.4 ps
eol_high     fall, 00  600.7 ps   600.6 ps   600.7 ps
eol_high     fall, 11  436.3 ps   436.6 ps   600.7 ps
============ ========= ========== ========== ===================

OpenSTA's own SDF still holds only the enable's two values for TE_B to Z, so a simulator that reads it
releases Z with the enable's delays (signoff/pending, spec:views:sdf).

Sense of the shift
------------------

The NBTI sense check ages o2bb2ai_1 under an NBTI-only profile (tests/cases/profiles/nbti_only.toml,
about 120 mV on a pFET at duty 1/2) and simulates B1 to Y, a single-stage arc, at 0.01 ns slew and 9.4 fF
in its slowest side state. The output rise must slow by more than 10% and the fall move by less than 5%.
Two-stage arcs and slow edges are not judged, because the internal NAND's pFETs and the weaker
contention move their fall legitimately.
