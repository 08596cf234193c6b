..
   ----------------------------------------------------------------------------
   nevsize.rst  method and use of the nevsize sizer
   ----------------------------------------------------------------------------

===============
nevsize Sizer
===============

nevsize sizes median3 from tabulated ngspice data of the two 5 V devices of
sky130A, sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5, and
from closed-form models of the circuit. The tables and the fits drawn from
them are generated once and committed, so sizing and prediction need no new
device simulation. The predictions of every sized design are compared with
ngspice over a set of cases.


----------------------------------------------------------------------------
1  Flow
----------------------------------------------------------------------------

The commands are listed below in the order of the flow. They are run from the
repository root with the tool in .venv/bin, and every command that runs
ngspice needs PDK_ROOT naming the folder that holds the kit.

=============================  ================================================
command                        writes
=============================  ================================================
nevsize tables                 tables/\*.npz (committed)
nevsize fit                    tables/fit.toml (committed)
nevsize plot                   build/plots/gm_id.png and slope_factor.png
nevsize size [SPEC]            design/params/median3.spice (-o) and
                               build/size/report.md (--report)
nevsize params FILE -o OUT     the Tcl copy of a parameter file for Magic
nevsize netlist RAW -p FILE    numeric netlists in build/netlist
nevsize predict                the figures of section 5 at one corner
nevsize check [CASE ...]       comparison with ngspice, printed, and a
                               markdown report (--report)
=============================  ================================================

The tables and the fit are rebuilt outside CI by ``make tables`` and
``make fit``. ``make size`` sizes the default specification and then writes
design/params/median3.tcl with ``nevsize params``, which is the only writer of
that file. ``make check``, which CI runs, sizes the default specification
again into build/params, runs the tests and the case check and then the
sign-off. A missing or garbled input, a request outside the tables or a failed
ngspice run makes any command print the cause and exit with status 1.


----------------------------------------------------------------------------
2  gm/ID tables
----------------------------------------------------------------------------

Each table file holds one device at one process corner (tt, ss, ff, sf or
fs), swept over temperature, length, width, VSB, VDS and VGS. The grid, the
integer coding of the stored quantities and the test of the width
interpolation are given in gm/ID Tables (tables/README.rst).

The tables are rebuilt by ``nevsize tables --workers 6``. Every device, corner
and temperature is one ngspice deck, which places every length, width and VDS
of the grid as a device of its own on a shared gate, source and bulk, sweeps
VGS with one dc analysis and steps VSB with alter. Each deck runs with one
thread in a folder of its own. VGS, VDS and VSB are magnitudes, applied to
the gate, drain and bulk of the n-type device with the source at 0 V (the bulk
at −VSB) and with the opposite signs to the p-type device. The stored id is
the channel current of the BSIM4 instance inside the kit's subcircuit, so
drain junction leakage is not included. A run can be restricted to some
devices, corners or axis values (a reduced grid).

nevsize.tables.Tables opens the files as they are needed, and every request
names the width of the device. The look-up is linear in temperature, log L,
1/W, VSB, VDS and VGS. Current, conductances and capacitances are interpolated
in log as densities per µm of width, because a density, not a total, varies
as 1/W inside a width bin of the kit's models.

.. code-block:: python

   from nevsize.tables import Tables

   nfet = Tables("tables").table("nfet_g5v0d10v5", "tt")

   # every quantity and gm_id at one bias
   nfet.point(0.6, length=2, vds=1.0, vsb=0.5, temp=27, width=10)

   # bias at a gm/ID, and VGS at a drain current
   nfet.at_gm_id(15.0, length=4, vds=1.0, temp=27, width=4.5)
   nfet.vgs_at_id(10e-9, width=10, length=2, vds=1.0)

A request outside an axis raises TableError with the axis and its range, and
no value is extrapolated. A gm/ID that the device does not reach, and a
missing, unreadable, incomplete or differently coded file, raise TableError as
well. Below an ID/(W/L) of 1 pA the model's gm/ID climbs past 1/UT, so
at_gm_id and vgs_at_id ignore every point under that density. gm/ID is not
monotonic in VGS near threshold, and at_gm_id returns the highest VGS at which
the requested value is reached.

tests/test_tables.py fails, rather than skipping, when a committed table is
missing. It compares the table with ngspice operating points of each device at
W of 0.42 and 10 µm (L = 2 µm, tt, 27 °C, VDS 1 V, VSB 0.5 V, VGS 0.6 V),
holding id, gm, gds and cgg within 2 %, and at 17 widths between the grid
widths as given in gm/ID Tables. A reduced n-type grid is swept afresh and
must match the committed table within 0.5 %. The test also covers the look-up
between grid values, the coding, each axis just past its end and broken files.


----------------------------------------------------------------------------
3  Fits
----------------------------------------------------------------------------

``nevsize fit`` writes the slope factor n and the zero-bias current I0 of the
weak-inversion law, the mismatch coefficients A_VT and A_β and the
capacitances that the tables leave out to tables/fit.toml, with the settings
of each fit. It must be rerun whenever the tables are rebuilt.

3.1  Slope factor and I0
------------------------

In saturation the law of Ultra Low-Power Analog Median Filters (section 2.1,
equation (1)) reduces to ID = I0·(W/L)·exp(VGS/(n·UT)), with κ = 1/n and the
bulk term folded into I0 at each VSB. ln(ID) is fitted as a straight line in
VGS by least squares for every device, corner, temperature, L, W and VSB of
the grid. n follows from the slope with UT = kT/q, and I0 is the line at
VGS = 0 per unit W/L. The fit is taken at VDS = 1.0 V, above 5UT at every
table temperature. Its window runs from ID/(W/L) = 10 pA, and at least ten
times the lowest current of the curve, up to 1 nA, and must hold at least 5
points.

fit.toml also holds the number of points and the spread, which is the range
of the local slope factor 1/(UT·gm/ID) inside the window divided by n. A large
spread marks a curve that is not exponential over the window, and the
predictor then takes n from the table (section 5.1).

The p-type device is such a curve. The fitted n of a 10/2 p-type device is
1.627 at tt, 27 °C and VSB = 0, and 1.491 at ss, −40 °C and VSB = 1 V, against
1.77 in the device table of the nevsize architecture (section 2.1). Its local
n rises from 1.59 to 1.69 and from 1.43 to 1.59 across the window, while
1/(UT·gm/ID) at 10 nA agrees with the architecture within 5 %. These two rows
are strict expected failures in tests/test_fit.py and stand as miss rows in
signoff/pending.

3.2  Mismatch
-------------

The mismatch sections of the kit give each instance of a g5v0d10v5 device its
own Gaussian shift of the threshold voltage, with a standard deviation
proportional to 1/sqrt(WL), and carry no mobility or β term for these
devices. The Monte Carlo runs in tt_mm at 27 °C and VSB = 0. It places 40
pairs (--samples) of identical devices in one deck for each device type and
each W/L of 5/1, 10/2 and 20/4 µm, so every pair is one sample. The seed is 1
(--seed) and is raised by one for each deck. VT is VGS at ID = 2 nA·W/L and
VDS = 1.0 V, and β is the peak gm/VDS in the linear region at VDS = 50 mV.

ngspice draws the AGAUSS values of the kit while it reads the circuit, and a
``set rndseed`` in .spiceinit or in the control section does not change them.
The deck therefore calls ``setseed`` and then reads the circuit with
``source``. In that order the same seed repeats every sample, and different
seeds give different samples.

A_VT and A_β are σ(ΔVT) and σ(Δβ/β) of the pairs times sqrt(WL), averaged
over the three areas with equal weight, because every σ from 40 pairs carries
the same relative sampling error of about 11 %. They are kept in the [pelgrom]
table of fit.toml. A_β is not a mismatch of the model. It is the small change
of the peak gm that follows the VT shift, and it must not be budgeted as a β
mismatch. Corners other than tt were not run with the Monte Carlo, and the
fitted I0 was not compared with a separate simulation.

tests/test_fit.py compares five rows of the architecture's device table
(VGS at 10 nA within 10 mV, n within 5 %), the fitted n with n from two table
points a decade apart (within 3 %), and A_VT with a fresh 40-pair Monte Carlo
of 15/3 pairs (seed 101, within 25 %). A copy of the package with
tests/faults/fit_n_forced.patch, which fixes n at 1, must fail the
two-point comparison. ``nevsize plot`` draws gm/ID and the fitted n of every L
at W = 10 µm for inspection.

3.3  Capacitances
-----------------

The table capacitances cgg and cgd are the intrinsic ones of the BSIM4
instance, without gate overlap, and the table devices have no drain junction.
Both are measured separately at every process corner and 27 °C, by a 10 MHz AC
run of 10/1 devices held off (gate, source and bulk at 0 V) at drain reverse
biases of 0 V to 3 V. Each drain is fed 1 A of AC current, so its voltage is
the node impedance. A device without junction gives the overlap per µm of
width, and devices with junction area only and perimeter only give the
junction per µm² and per µm. The MIM capacitor is measured the same way at
10 µm and 20 µm sides, which gives its area and edge densities, at the
typical, high and low capacitor corners (the kit's tt, hh and ll sections,
which hold typical transistors). A corner of the limits file with cap = "high"
or "low" takes the MIM of that corner, and the case check simulates it with
the kit's parameter files for that resistor and capacitor corner. The
predictor gives every drawn drain AD = 0.29·W and PD = 2(W + 0.29), as the
schematics do. tests/test_spice.py compares the MIM of a 25 × 15 µm capacitor
at all three capacitor corners with an AC run within 0.5 %. No test compares
the transistor capacitances with a separate simulation, and the case check
sees them only through settling, start-up and tracking.


----------------------------------------------------------------------------
4  Sizer
----------------------------------------------------------------------------

The sizer sets every device of median3 from a specification, the tables and
the fits, with the topology and parameter names of design/params/median3.spice.
``nevsize size [SPEC]`` sizes spec/default.toml when no specification is
given, and the parameter file names in its first lines the command and the
specification that wrote it.

4.1  Specification
------------------

The specification is a TOML file with the keys below. Every key of [spec] and
the first five keys of [limits] are required. A file that is not valid TOML,
lacks a key, or holds an unknown key or a value that is not a positive number
(comparator_na may be zero), is refused with a message that names the key, and
nothing is written.

=====================================  =========  ============================
key                                    default    meaning
=====================================  =========  ============================
spec.vdd_v                             3.3        nominal supply, scales every
                                                  corner supply by vdd_v/3.3
spec.ibias_na                          20         bias current into IBIAS
spec.load_ff                           200        external load on OUT
spec.input_low_v, input_high_v         0.8, 2.5   input range
limits.supply_na, comparator_na        250, 60    median3 is held within
                                                  supply_na − comparator_na
limits.static_error_mv                 10         static error, every corner
limits.static_sigma_mv                 25         bound on mean + 3σ
limits.tracking_error_mv               50         tracking error
limits.startup_us                      100        optional
limits.overshoot_pct                   20         optional
limits.tie_error_mv                    10         optional, stretch
=====================================  =========  ============================

The corners are read from the [[corner]] tables of
signoff/prefilter.limits.toml (--limits), each with its process, supply and
temperature. The conditions name tt and ss_cold, so the file must hold both,
and a corner outside the temperature range of the tables is refused.

4.2  Method
-----------

The sizer is a chain of closed-form steps with a small search. Devices outside
the search keep the hand sizes of median3 Hand Sizing, except the upper
devices of the self-cascoded mirrors, which are 1/1 so that the summing nodes
carry less capacitance. The start-up boost keeps the sizes of its schematic
but for the feed w_feed, which is sized last (section 5.3). The search moves
the steering current Is (8 nA to 11 nA at 20 nA of bias, scaled with the
bias), the preamplifier gain A (2.5 or 3), the MIM side (20 µm to 27 µm), the
width of the lower mirror devices (1 µm to 2 µm), the margin on the
preamplifier pole condition (1.6 or 2) and the first input width tried
(15 µm, 20 µm or 30 µm), over 576 candidates.

1. For each Is the steering tail is w_nbias·Is/IBIAS wide at L = 4 µm, and
   the preamplifier tail carries 4/3 of Is or the current of the preamplifier
   pole condition of the nevsize architecture (section 2.4) times its margin,
   whichever is larger.
2. The bleed is set for the gain asked for. With A = gm,in/(gm,load +
   2gclamp), the load carries (gm,in/A − 2gclamp)·n·UT and the bleed the rest
   of the half tail. The operating point is solved again after each change,
   three times.
3. The input half width steps up from the first width tried through 5 µm to
   50 µm until the preamplifier tail keeps 4UT plus 50 mV of VDS at the low
   input at ss_cold, and steps 1 and 2 are repeated at each width.
4. Each candidate is evaluated at every corner of the limits file and ranked
   by the summed shortfall of the hard conditions, then by a slew estimate
   with the boost (below), then by supply current.
5. The best candidate and then, in rank order, those that pass a step screen
   (the loop model's step overshoot within its limit at every corner) get
   their feed sized and the full predictions of section 5 at every corner,
   start-up included, eight at most out of the first sixty. The first that
   misses no binding condition is taken, otherwise the one with the least
   summed shortfall.

The slew estimate is the time for OUT to rise from 0 V to the median of
(0.8, 2.4, 2.5), three cells and the up assist to 0.8 V and one cell against
two with the assist beyond, at the worst corner. The assist is given 7/8 of
what supply_na leaves above median3, the sense tails, NU and comparator E
(3Ia each) and the starved pull-up of TMB, because the feed itself draws the
other eighth. It orders the candidates only, and the start-up model of
section 5.3 decides.

The conditions are listed below. The first eight rows are hard and steer the
search. Every row but the tie error, which is a stretch row, counts as a miss
for the exit status.

================================================  ============================
condition                                         limit
================================================  ============================
supply of median3 with IBIAS, worst corner        supply_na − comparator_na
preamplifier pole, Ipre/Is over 6A²Cpre/CL        at least 1
mirror pole, Cm over CL/(3A)                      at most 1
lowest further pole over ωu at k = 3, every       at least 2.5
corner
3σ of the static error at tt                      80 % of static_sigma_mv
tail headroom at the low input, ss_cold           4UT + 50 mV
output swing of the self-cascoded legs, ss_cold   both ends of the input range
tail, switch and steering column                  21.5 µm and w_in − 3.5 µm
share of the summing mirrors in σ                 at most 0.75
start-up, every corner                            startup_us
largest 1 µs supply average of the boost, worst   supply_na
corner
static error, step overshoot, tie error           their limits, every corner
tracking error at a hand-over                     80 % of its limit, every
                                                  corner
================================================  ============================

The 80 % of the Monte Carlo limit leaves room for the mean and for the spread
of a 40-sample estimate (about 11 % of σ). The hand-over error is held to 80 %
of the tracking limit because the loop model read 4 % to 12 % below the
tracking bench on the earlier sized point (design review, section 5). The
tail keeps 4UT plus 50 mV, about 6.5UT at −40 °C, because the tail current
is within 2 % of its saturated value from 4UT.

4.3  Outputs and exit status
----------------------------

The command writes the parameter file and the report whenever it finds a
design. The report lists the missed conditions, the tightest met ones, every
condition with its margin, the sizes and the predictions at every corner.
The exit status is given below.

======  ======================================================================
status  meaning
======  ======================================================================
0       every binding condition is met
3       a binding condition is missed, and both files are written all the same
1       error, and nothing is written
======  ======================================================================

``make size`` accepts status 3, so that both files are written and the
misses printed when a binding condition is missed. In CI the sign-off
compares design/params/median3.spice with the fresh sizing in build/params, so
a committed parameter file that the present sizer, tables and fit would not
give fails the sign-off. The sizing
report of the default specification is doc/results/size.md, written by
``nevsize size --report doc/results/size.md`` and naming the commit it was
made at. tests/test_sizer.py and tests/test_size_command.py cover the
specification, the conditions, the corners and the exit status.


----------------------------------------------------------------------------
5  Predictions
----------------------------------------------------------------------------

``nevsize predict [--corner NAME] [--params FILE] [--spec FILE]`` prints the
figures of a sized median3 at one corner of the limits file, from the same
tables and fits as the sizer. nevsize.predict.predict(values, spec, corner)
returns them as a dictionary, for a corner named in the limits file or given
whole.

5.1  Operating point
--------------------

The bias chain is solved from the tables. It takes the VGS of the reference
device at IBIAS, every tail as the table current of its own width at that VGS
and its own VDS, the preamplifier common source at an input of 1.65 V, the
bleed and load split, the two-diode clamp gate, the steering source and the
self-cascoded mirror diodes at 1.5Is. Every device is looked up at its own
width, and each half of the input quad is taken as two devices of w_in. The
clamp conducts at balance, where it has no VDS, and its conductance lowers A.

Every transconductance is gm = I/(n·UT) in one function. An n-type device
inside the fit window takes the fitted n, interpolated in log L, 1/W and VSB,
where the spread of the fit is at most 0.05. Every other device, including
every p-type device, takes n from the table gm/ID at its bias. No constant of
the predictor is fitted to a simulation of median3.

5.2  Figures
------------

The figures and their models are listed below.

==================  ==========================================================
figure              model
==================  ==========================================================
gm_in, gm_steer     one side of the preamplifier pair (both halves, Ipre/2)
                    and one steering device (Is/2) at balance
gain, a_mv          A = gm,in/(gm,load + 2gclamp), a = 2nUT of the steering
                    pair
cl_ff               load, MIM (area and edge densities of section 3.3), gates
                    of the three preamplifier pairs and the output drains
static_error_mv     DC solution of the loop model over the static triples,
                    the outer cells giving tanh of their clamped output
tie_error_mv        the same over four tie triples, and a/A·artanh(1/2) as
                    tie_ideal_mv
slew_v_ms           Is/CL, and 3Is/CL beyond all inputs
settle_us           1 % settling after a 50 mV step of the median input of
                    (0.8, 1.65, 2.5)
overshoot_pct       worst of 20 mV steps at separated inputs and at a triple
                    tie
startup_us          settling into 10 mV of the median after EN, worst of the
                    start-up cases with the boost (section 5.3)
tracking_error_mv   peak error of the loop model on the stimulus of the track
                    bench (section 6.2)
handover_error_mv   peak error where the median passes from a sine rising
                    through the centre to its mirror image falling, crossing
                    0° to 60° past the centre, the third input 0.6 V beyond,
                    both senses, at the highest bench frequency
sigma_mv            σ of OUT − median at (0.8, 1.65, 2.5), root sum of
                    squares of the input pair, loads, bleeds, steering pair,
                    steering tails and the mirror gain error 1.5·ε·a/A, each
                    from A_VT/sqrt(WL)
==================  ==========================================================

Every node capacitance (CL, Cpre, the two summing nodes and the bias lines)
adds to the table gate capacitances an overlap for each side of a gate that
is held still, and the overlap and junction of every drain on the node, from
section 3.3.

The loop model holds, for each cell, the preamplifier output on Cpre and the
steering pair as Is·tanh(x/a). The preamplifier output is charged by the
difference between Ipre·tanh(Δ/(2n·UT)) of the input pair and the current
that holds the output where it stands. That holding current is solved once
per operating point from the diode law of the loads, which alone would let
the output grow as an artanh, and the clamp, whose forward current grows
exponentially with the higher node. The drive is limited to Ipre. The summing currents pass
one p-type mirror pole to OUT and two poles (p-type, then n-type) on the
returned path, and OUT integrates their difference on CL. It is integrated
with scipy (LSODA).

tests/test_median.py compares the sympy balance of the median cell with a
scipy root finder for separated inputs, crossings and ties in both orders.
tests/test_predict.py compares each kind of figure at one point with a hand
calculation (gm = I/(n·UT), slew = Is/CL, the tie error from the saturation
balance with the diode loads and the clamp conductance, settling against the
single-pole 4.6/ωu within a factor of 2, the start-up figures as listed in
section 5.3, the MIM against 2 fF/µm² and the σ terms, the hand-over error
against the tie error at 20 Hz and, at tt, between the ramp lag
s·a·CL/(A·Is) and lag plus tie), and the input pair gm with the table gm
within 3 %. Narrow
devices are compared with runs of the device alone, never of median3. The gm
of 0.42 µm devices must lie within 5 % of an ngspice sweep
(test_narrow_gm_matches_a_simulation_of_the_device) and the σ of 0.42/4 pairs
within 25 % of a 40-pair Monte Carlo
(test_narrow_mismatch_matches_a_monte_carlo_of_the_device).

5.3  Start-up and the boost
---------------------------

The start-up figures come from the loop model of section 5.2 with the
start-up boost added, run from the rising edge of EN for 300 µs. Every case
starts in the drift state, with NBIAS at 0 V, PB at VDD, the summing mirrors
off and the preamplifier outputs balanced. The cases of the start-up bench
that the model runs are given below. The power-down of 100 ms with floating
lines is not modelled, and the cold start is run from the drift state with
OUT at 0 V, because the p-type lines are pulled to VDD in the 2 µs before EN.

======  ===============  =============
case    inputs (V)       OUT at EN (V)
======  ===============  =============
c2      0.8, 2.4, 2.5    2.4
c3      0.8, 2.4, 2.5    0
c4u     0.8, 2.4, 2.5    0.9
c4d     0.8, 0.9, 2.5    2.4
c5u     2.4, 2.4, 2.4    0.9
c5d     0.9, 0.9, 0.9    2.4
======  ===============  =============

The kick MIMs hand their charge to NBIAS and PB, whose gate charge is the
table cgg of every gate on the line integrated over VGS from 0 V, and a kick
that would pass the operating point is held there. IBIAS then charges NBIAS
into its diode, so every tail, sense tail and assist limit carries the share
1/(1 + w·exp(−t·IBIAS/(C·n·UT))) of its current, half way at C·ΔV/IBIAS
(nbias_wake_us). PB follows at C·ΔV over the bleed reference, and until then
the preamplifiers run with their bleeds off and their loads at Ipre/2. The
clamp line is taken at its operating point, and its wake-up is only reported.

Each sense pair sends Ia·(1 + tanh((IN − OUT)/a))/2 into UPS and the rest
into DNS, with a = 2n·UT of the sense device. UPS, DNS, NU and the comparator
diodes XED and XGD are held as the logarithms of their currents, each node
charged by what enters less what its diode passes, over C·n·UT. A node thus
lags by C·n·UT/I and takes about C·V/I to turn on from its rail. Every
diode starts at its floor, as in the bench's drift state with UPS and DNS
at VDD and NU at 0 V, so UPS and DNS turn on from their rails as the woken
sense tails charge them. Comparator E
passes I_u − 1.5·I_d and G passes I_d − 1.5·I_u, and every copy is taken from
the tables at its own VDS. An output over its limit device passes
A·L/(A + L), where A is the diode current times the output gain from the
tables at the unit sizes, and L is seven feed units up or XLD down. The
reversal memories AME and AMG are charged by the copies of E and G against
their leak, the copy of E over its limit XAS, and the boost ends when both
reach the gate voltage at which XRA and XRB empty TM within 1 µs.

The boost also ends after the first arrival. Once either memory passes the
gate voltage at which XRD or XRH carries the current of XRC, and the current
that pulls IDLE down falls below the idle reference XVP, IDLE is taken to
rise by that reference to the same gate voltage, and XRC then empties what
XTS has left on TM, XTS still running. The current on IDLE is the replica of
one up output unit over its limit XVL, times the ratio of XVN to XVD, and the
replica XVG of one down output unit. The model does not stop the dump when
the assist fires again before it ends. Otherwise the boost ends at the
timer, C_TM·(VDD − V_trip)/I_tsink after NBIAS is half awake, where V_trip is
the gate voltage at which XTN carries the current of the starved pull-up.
The idle end shortens the timer. While the current on IDLE is below the idle
reference, XIS sinks idle_drain·I_DNS from TM, opened in proportion to how
far that current lies below the reference, and the time it takes is an
extra state of the integration. idle_drain is the copy of XIC (1/8) of one
DNS unit at VDD/2 times the ratio of XIS to its diode XID. The boost ends
where the elapsed time and the time taken by the idle end reach the timer.

The supply is IBIAS plus the woken share of the rest of median3, and while
the boost runs the sense tails, the copy into NU, the branches of E and G,
the GP copy of G (limited by XRT), the memory copy and the replica of the up
output over their limits, the idle reference while IDLE is pulled down, the
copy XIC of DNS, the feed, the up assist and the pull-up of TMB. The figures are listed below.

==================  ==========================================================
figure              model
==================  ==========================================================
startup_us          worst settling time of the thirteen cases, and startup_case
startup_c2_us ...   settling time of each case
boost_supply_na     largest 1 µs average of the supply over the thirteen cases
boost_us            length of the timer
nbias_wake_us       C·ΔV/IBIAS of NBIAS after its kick
pb_wake_us          nbias_wake_us and C·ΔV of PB over the bleed reference
clamp_wake_us       nbias_wake_us and the clamp line from VDD by its sink
assist_up_na        seven units at the feed current
assist_down_na      XLD on NBA
==================  ==========================================================

The sizer moves only w_feed of the boost. For every candidate it checks, it
takes the widest w_feed in 0.05 µm steps from 0.45 µm to 20 µm whose
boost_supply_na stays within supply_na at every corner, over the cases that
can set the supply peak (c3, c4u, c5u, c5d, c11 and c12, the long slews of
the up assist and the triple ties), and the full predictions of the
candidate then hold every case. The plateau with
every input above OUT, or every input below, gives a first width in closed
form, and the start-up model then moves it one step at a time. When even
0.45 µm misses, that width is kept and the miss reported.

The model was run against the start-up bench on the drawn median3 at the
committed sizes, over the twelve counted cases of its short list that the
model holds (c3 to c5, c9 to c13, c15 and c16) at the five corners
(``signoff sim signoff/prefilter.toml startup --schematic`` on commit
351c5e2). The worst case agreed within 25 % at every corner (ratio 0.80 at
ff_hot to 0.97 at sf, c16 the worst in both at every corner but fs, where
the bench's worst is c10), and 34 of the 60 settling times did. The model
reads most cases fast, c5u and c10 above all, because it ends the boost
earlier than the bench after an arrival and leaves out the swing of OUT
past the median that follows in the bench. The model starts every case
from the drift state, so it reads c3 as c15. It holds no case of c17 to
c21, because the leak of XOD through a G near its trip, which those cases
show, is not modelled. The largest 1 µs
supply average agreed within 6 %, with 247.7 nA simulated at ff_hot (c16)
against 249.0 nA predicted.

tests/test_predict.py holds the wake-up of NBIAS against the gate charge
summed from table points 20 mV apart (within 5 %), the timer against C·ΔV/I
of the MIM and the XTS copy of IBIAS, the up-assist limit against seven
feed units, the largest 1 µs average against pulses of 2 µs and 0.5 µs, the
boost supply against its plateau summed by hand, the slew of three equal
inputs against (3Is + assist)/CL, and the worst case picked in both orders.
For the idle end it holds the copy and sink ratios by hand, its rate against
idle_drain·I_DNS/I_tsink on either side of the idle reference, no rate
without DNS current, and the end of case c17 where the elapsed time and
the time taken reach the timer, well before it. For the arrival it holds the dump and the
idle reference against their copy ratios, the end against the rise of IDLE
and the charge left on TM by hand, the arrival just either side of the idle
reference with either memory set, none just below the armed level, and the
end of case c9 at its arrival, well before the timer. A parameter file without a boost size, or
with a garbled one, fails. tests/test_sizer.py holds the feed sizing one step
either side of the supply limit.


----------------------------------------------------------------------------
6  Prediction check
----------------------------------------------------------------------------

The predictions are held against ngspice on the median3 schematic over a set
of sized cases. For every case ``nevsize check`` runs the sizer, builds the
numeric netlist from build/xschem/median3.spice with the sizes found,
simulates it at the case's corner and compares six quantities with the
predictor. After ``make netlists`` it is run by

.. code-block:: sh

   .venv/bin/nevsize check [CASE ...] [--workers N] [--report FILE] [--work DIR]

which takes every file under tests/cases when no case is named. Cases that
share a specification are sized once. Every ngspice run has its own folder and
one thread, and a run folder that the command made and left empty is removed.

6.1  Cases
----------

A case is a specification file of section 4.1 with a [case] table, which
names a corner of the limits file (corner = "NAME") or gives one of its own
by process, vdd and temp, and holds a Monte Carlo seed of its own. Every case
keeps vdd_v = 3.3 and moves the bias current and the load. The cases are
listed below by corner.

=========================  ===================================================
corner                     bias and load
=========================  ===================================================
tt                         10 nA 100 fF, 20 nA 200 fF, 30 nA 300 fF,
                           40 nA 500 fF
ss_cold                    10 nA 500 fF, 10 nA 1 pF, 20 nA 200 fF,
                           30 nA 300 fF, 40 nA 100 fF
ff_hot                     10 nA 300 fF, 15 nA 500 fF, 20 nA 200 fF,
                           40 nA 100 fF, 40 nA 200 fF
sf                         20 nA 200 fF
fs                         30 nA 300 fF
own (ss, 3.0 V, −40 °C)    15 nA 300 fF
=========================  ===================================================

6.2  Measurements
-----------------

Every run uses the combined model library of the kit at the case's process,
resistor and capacitor corner, temperature and supply, drives IBIAS with the case's bias current from VDD and
loads OUT with the case's capacitance. The quantities are measured as listed
below.

===========  =================================================================
quantity     measurement
===========  =================================================================
gm_in        operating point at inputs (0.8, 1.65, 2.5), sum of the gm of the
             two VK-side input halves (XP1A, XP1B) of the balanced cell XC2
gm_steer     same operating point, gm of the steering device XS1 of XC2
settle_us    IN2 steps from 1.65 V to 1.70 V at 10 µs with a 10 ns edge, time
             until OUT stays within 0.5 mV of the operating point at
             (0.8, 1.70, 2.5)
startup_us   the project's start-up bench (benches/startup.spice) with its
             own cells and sizes left out and the case's netlist, corner,
             supply, load and bias set in, settle_us as printed: the worst of
             its short list of cases run with near=0 (3, 4u, 4d, 5u and 5d),
             each the time from EN until OUT stays within 10 mV of the
             median, against the worst prediction over the same cases
tracking_mv  the project's tracking bench (benches/track.spice) with its
             own cells and sizes left out, the case's netlist, corner,
             supply and load set in, peak_error_mv as printed: three 1 Vpp
             sines about 1.65 V at 950 Hz, 1000 Hz and 1050 Hz, phases 150°,
             350° and 190°, peak |OUT − median| from 0.2 ms to 1.1 ms
sigma_mv     40 copies of median3, each with its own bias source and load, in
             the mismatch section of the case's process (for example ss_mm)
             at (0.8, 1.65, 2.5), σ (n − 1 weighting) of OUT − 1.65 V
===========  =================================================================

The mismatch circuit is read after ``setseed`` with the case's seed, as in
section 3.2. The settling transient runs for 400 µs after the stimulus, or
five times the prediction where that is longer, and the time at which OUT
enters its band for the last time is interpolated between samples. The
start-up bench runs its window of 300 µs, or three times the prediction where
that is longer, and a case that reads the whole window has not settled and
fails its row. The prediction compared is the worst over the cases that
the bench ran, so case 2, which the model runs and the short list does not,
is left out of it. The cases with two inputs close together (9 to 13) are left out, because in a
sized case other than the default their band can lie within the static
error near a tie, which the tie row holds: case 11 ends 10.6 mV from the
median in fs_30na_300ff (prediction check on commit 1f48951). The model's
start-up of those cases is compared with the bench on the default
specification in section 5.3.

6.3  Agreement
--------------

The ratio of a quantity is the predicted over the simulated value, and the
prediction agrees when the ratio lies between 0.75 and 1.25. Each quantity
passes on its own when at least 80 % of its cases agree, and the check passes
when every quantity passes and every row could be checked. A missing or
garbled case file, a case that the sizer or predictor cannot handle, a missing
netlist, an ngspice error, a measure missing from the log or the wrdata file
and a waveform that has not settled by the end of its run are failures. They
are listed as failed:cases:CASE:QUANTITY and make the command exit with 1. A
quantity outside 25 % is a miss, listed as miss:cases:CASE:QUANTITY, and fails
the check only through the share of its quantity. The command prints the
table, the share of each quantity and every miss.

The report of the committed cases is doc/results/check.md, written by
``nevsize check --report doc/results/check.md`` and naming the commit it was
made at, by ``make cases-full`` outside CI. CI runs the same check by ``make
cases`` on two workers, without a report, on the eleven cases of
tests/cases/ci.list, because all seventeen took 33 minutes of CI's hour on
two cores. The list covers 10 nA to 40 nA, 100 fF to 500 fF and three or more
cases at each of tt, ss_cold and ff_hot, and it holds misses of the full run
in about the same share. Each miss of the committed cases is listed as a miss
row in signoff/pending. The check was not run on extracted netlists.

tests/test_check.py holds the 25 % rule just inside and just past in both
senses, and the share of each quantity at 4 of 5 (pass) and at 3 of 4, 7 of 9
and 39 of 49 (fail). One quantity wrong in every case fails although the
pooled share reaches 80 %. A case is read at every corner of the limits file
and at a corner of its own, the committed cases must cover every corner,
10 nA to 40 nA and 100 fF to 1 pF, and each broken log, wrdata file, case
file, limits file and netlist fails. On the hand sizes at tt, 20 nA and
200 fF the simulated gm_in must lie within 10 % and gm_steer within 15 % of
the half tail current over n·UT. The start-up deck of a case must set vdd,
cload, ibias and the window exactly once, and a log without settle_us, with a
garbled or repeated figure, without its per-case lines or with a case at the
window fails. The deck must set near=0, and the prediction is taken over
the cases that ran, with the cases in both orders.
The tracking deck of a case must drop the bench's cells and its include of
the committed sizes and set vdd and cload exactly once, and a bench with an
unclosed or nested .subckt, a missing .param line or no bench file fails.
The predictor's tracking stimulus must equal the parameters of the committed
bench. tests/test_track_bench.py runs the bench on a behavioural median3 whose
OUT is the median plus a known offset (30 mV either sign, a pulse inside or
before the window, two pulses in both orders), holds an empty or cut-short
window to a failed run, and compares the printed peak of the real median3 at
tt with the peak computed in Python from the wrdata file of the same run,
within 2 %.

The fault gm_drops_n (tests/faults/gm_drops_n.patch) removes the slope factor
from the predictor's transconductance. The sign-off runs test_gm_matches_table
on a copy of the project with the patch applied, importing nevsize from the
copy's src, and expects it to fail.


----------------------------------------------------------------------------
7  Comparator
----------------------------------------------------------------------------

``nevsize size`` sizes defect_cmp from the same specification after median3
and writes design/params/defect_cmp.spice (--comparator-output). The
comparator's circuit is described in defect_cmp (section 2). Its bias is
median3's NBIAS diode (w_nbias by l_tail at ibias_na), so the model solves
NBIAS first and takes every tail and load as a copy of it from the n-table at
its own VDS.

7.1  Targets
------------

The comparator adds the optional keys below to the specification of section
4.1. Only comparator_na is binding. The other three are stretch targets, which
are reported and do not change the exit status.

=====================================  =========  ============================
key                                    default    meaning
=====================================  =========  ============================
limits.comparator_na                   60         supply of the comparator,
                                                  every corner
limits.cmp_delay_us                    20         worst edge at the overdrive
limits.cmp_offset_mv                   15         3σ offset at tt
limits.cmp_threshold_mv                30         trip error at the largest
                                                  threshold
spec.threshold_mv                      300        largest threshold
spec.overdrive_mv                      10         overdrive of the delay
=====================================  =========  ============================

7.2  Resistor data
------------------

The degeneration resistors are sky130_fd_pr__res_xhigh_po_0p35.
``nevsize resistor`` simulates the kit model at two lengths for each
temperature of the tables and each passive corner (typical, high and low
from the kit's tt, hh and ll sections) and writes the body resistance per µm
and the fixed end part into tables/res_xhigh_po_0p35.toml. A fixed-seed Monte
Carlo of the tt_mm section gives the mismatch coefficient A_R of σ(ΔR/R). The
kit writes the body as an expression of its own voltage, so ngspice applies
no temperature coefficient to it, and the body reads the same at every
temperature of the file, as it does in every bench.

7.3  Model
----------

Each pair is solved numerically. The two resistor halves carry the side
currents to the tail node, and the input devices come from the n-table with
VSB equal to their source less the tail node, since their body is the tail
node. The currents into A and B, the mirror's copy of A onto B at B's level
and the trip level of the gain device (where it carries the gain load with X
at the inverter's threshold) give the trip point as the INP at which B sits at
that level. The figures are the following.

- supply_na is both tails and the gain load, with the input pairs at the top
  of the input range. The reference branch is median3's and is not counted.
- delay_us is the worse edge of the delay bench's stimulus (INN 1.65 V,
  REFN = REFP = 1.2 V). On the rising edge B slews from near VDD, where the
  mirror output is in triode, to its trip level, driven at each level by the
  current into B less the mirror's copy, into the drain, junction and gate
  capacitances of B from the fits. X then leaves its rail as the gain device's
  current grows with B's drop, and the inverter and driver follow. The falling
  edge starts from the level at which B settles above the trip.
- offset_sigma_mv at tt is the root sum of the four input devices (pair_offset
  of the Pelgrom fits), the load mirror (its gm/ID times its pair offset, times
  the current into A over the input transconductance), the resistors and,
  with a threshold, the tails.
- The trip point is searched in 5 mV steps away from the ideal trip to the
  nearest crossing, because with a device near triode the model's excess
  current can turn back and cross zero again further out.
- threshold_error_mv is the worst trip error at the largest threshold with
  INN at 0.9 V and 2.4 V and REFN at 0.8 V and 2.2 V, from the same solution
  with every device at its own VDS, so the lost headroom under the mirror at
  a low supply enters.

- settle_a_us is the first stage's settling after EN, A falling from VDD
  to within 1 mV of its level. The A half of both pairs discharges the gates
  of both mirror devices (table cgg along the diode's VSG, with overlaps and
  the drains on A) while the diode takes over the current, so the time is the
  integral of C(v)/(I_A − I_PA(v)) over the diode's VSG.
- blank_us is the blanking time, T falling from VDD at the timer sink's
  current through the gate charge of the replica XRP until XRP has lifted TB
  to 0.5 V below VDD. blank_ratio is blank_us over settle_a_us.
- top_headroom_mv is the least VDS of the A-side input devices with every
  input at the top of the input range, the mirror diode's VSG below VDD on
  the drain and the input VGS below the gate on the source.

The NBIAS gate area and capacitance that the comparator adds to median3's
bias line are reported too. The model holds no hysteresis and no supply drawn
while the flag switches. The charge of the pairs' own drains and tail nodes
at enable is left out of settle_a_us, which reads 25 % low with a 2/20
mirror and within 8 % with the design's 12/20 mirror in tests/test_comparator.py.

7.4  Search
-----------

The tail is the widest that keeps comparator_na at every corner. The search
then ranks 36 candidates at tt (resistor length 800 µm, 1400 µm or 2000 µm,
input devices 20/1 or 40/2, mirror 2/20, 6/20, 12/10, 12/20, 20/4 or 40/4) by their
shortfall on the delay and offset targets, with the total resistor length as
the tie-break. The best two get the gain width (2 µm, 4 µm or 8 µm, L = 1 µm)
that delays least, and predictions at every corner, and the one with the
smallest binding and then stretch shortfall is written. Before those
predictions each of the two takes the shortest timer sink (W = 1 µm, L of
2 µm, 3 µm, 4 µm, 6 µm, 8 µm, 12 µm, 16 µm or 20 µm) whose blank_us is at
least 2.2 times settle_a_us at every corner. Candidates whose input devices
keep less than 150 mV of VDS with every input at the top of the input range
at some corner (top_headroom_mv) are ranked after all others. The supply,
the blanking and the headroom are the binding conditions of the comparator.
The trip error at the largest threshold is reported and left out of the
choice, because its case puts INP above the input range, where the pair
model is not reliable near triode (154 mV against 16 mV from ngspice at
ss_cold for the default design). ``nevsize predict
--block defect_cmp`` prints the figures of a parameter file at a corner.

7.5  Check
----------

The prediction check of section 6 also sizes the comparator of each case,
builds its netlist from build/xschem/defect_cmp.spice and simulates it at the
case's corner with NBIAS from a diode like median3's at the case's bias. It
compares two more quantities, each gated on its own at 80 % of cases within
25 %: cmp_delay_us, the worse edge of the delay stimulus, and cmp_sigma_mv,
the standard deviation of the trip point (the rising crossing of a DC sweep
up with REFP = REFN) over 40 mismatch samples of the case's process. The
hold's hysteresis shifts every sample alike, so one direction gives the
same spread. The start-up bench hangs defect_cmp on NBIAS, so the start-up
prediction of each case counts the comparator's gates on NBIAS.
