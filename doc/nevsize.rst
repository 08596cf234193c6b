..
   ----------------------------------------------------------------------------
   nevsize.rst  device data of the nevsize sizer
   ----------------------------------------------------------------------------

===============
nevsize Sizer
===============


----------------------------------------------------------------------------
1  gm/ID tables
----------------------------------------------------------------------------

Every sizing decision rests on tabulated ngspice data of the two 5 V devices,
sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5, taken from the
combined model library of sky130A (libs.tech/combined/sky130.lib.spice). The
sizer reads gm/ID, current density, VGS, gds and the gate capacitances from
these tables at any bias, corner and temperature on the grid without a new
simulation.


1.1  Grid
---------

Each table holds one device at one process corner (tt, ss, ff, sf or fs) at a
width of 10 µm. The axes are listed below. VGS, VDS and VSB are magnitudes, so
the same axes serve both device types.

.. list-table::
   :header-rows: 1
   :widths: 20 45 15

   * - axis
     - values
     - unit
   * - temp
     - −40, 27, 85
     - °C
   * - length
     - 0.5, 1, 2, 4, 8, 20
     - µm
   * - vsb
     - 0, 0.5, 1.0, 1.5, 2.0
     - V
   * - vds
     - 0.1, 0.2, 0.5, 1.0, 1.65
     - V
   * - vgs
     - −0.3 to 3.3 in steps of 10 mV (361 points)
     - V

The n-type device is biased with its source at 0 V, the gate at +VGS, the
drain at +VDS and the bulk at −VSB. The p-type device is mirrored, with the
gate at −VGS, the drain at −VDS and the bulk at +VSB.


1.2  Generation
---------------

The tables are generated files and are committed together with their
generator, src/nevsize/tables.py. From the repository root, with PDK_ROOT and
PDK set, they are rebuilt by

.. code-block:: sh

   .venv/bin/nevsize tables --workers 6

which writes tables/{device}_{corner}.npz for both devices and all five
corners. Every (device, corner, temperature) is one ngspice deck, which places
the 30 (length, VDS) pairs as separate devices on a shared gate, source and
bulk, sweeps VGS with one dc analysis and steps VSB with alter. Each deck runs
with one thread in a folder of its own under the system temporary folder, and
a text progress bar is shown on stderr.

The options of the command are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - option
     - use
   * - --device, --corner
     - restrict the run to some devices or corners (default: all)
   * - --workers
     - ngspice runs at a time (default 2)
   * - --output
     - output folder (default tables)
   * - --kit
     - kit name (default $PDK, else sky130A)
   * - --work
     - keep the decks, logs and wrdata files in this folder
   * - --temp, --length, --vsb, --vds
     - axis values of a reduced grid
   * - --vgs START STOP STEP
     - VGS sweep of a reduced grid

On this machine (8 processors, ngspice-45) the command above took 30.6 s of
wall-clock time for the 30 decks. The ten files come to 40.3 MB
(40 348 091 bytes).


1.3  File format
----------------

Each file is written by numpy.savez_compressed and holds the keys below. All
quantities are magnitudes in SI units, float32, of shape (temp, length, vsb,
vds, vgs), which is (3, 6, 5, 5, 361) for the full grid.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - key
     - contents
   * - temp, length, vsb, vds, vgs
     - axes (float64)
   * - width
     - device width in µm (10.0)
   * - id, gm, gds, gmb
     - drain current and conductances of the model device
   * - cgg, cgs, cgd
     - gate capacitances
   * - vth
     - threshold voltage reported by the model
   * - device, model, corner, kit
     - short and full device name, process corner, kit name
   * - library
     - model library relative to the kit folder
   * - generator, ngspice
     - generating command and ngspice version line

The current id is the channel current of the BSIM4 instance inside the kit's
subcircuit, not the terminal current, so the drain junction leakage is not
included.


1.4  Look-up
------------

nevsize.tables.Tables opens the files of one folder as they are needed. The
look-up interpolates linearly in temperature, VSB, VDS and VGS and in log L,
with currents and conductances in log. Drain current scales with W, so
results are given per µm of width or for a stated W.

.. code-block:: python

   from nevsize.tables import Tables

   library = Tables("tables")
   nfet = library.table("nfet_g5v0d10v5", "tt")

   point = nfet.at_gm_id(15.0, length=4, vds=1.0, vsb=0.0, temp=27)
   point["id_w"], point["vgs"], point["gds"], point["cgg"]

   nfet.vgs_at_id(10e-9, width=10, length=2, vds=1.0)   # 0.552 V
   nfet.point(0.6, length=2, vds=1.0, vsb=0.5, temp=27)  # every quantity and gm_id

A request outside an axis raises TableError with the axis and its range, and
no value is extrapolated. A gm/ID that the device does not reach at that bias
raises TableError as well, as does a missing, unreadable or incomplete table
file.


1.5  Coverage
-------------

The tables start in deep weak inversion, below an ID/(W/L) of 1 pA in every
curve. The VGS sweep begins at −0.3 V because the n-type device at 85 °C
already carries up to 39 pA·W/L at VGS = 0 (sf, L = 0.5 µm, VDS = 1.65 V).
The largest current density at the bottom of any curve is 0.40 pA·W/L (n-type,
sf) and 1.5 fA·W/L (p-type, fs). Below 1 pA·W/L the model's gm/ID rises past
1/UT, which no real device reaches, so the gm/ID look-up and the VGS search
ignore every point under that density.

gm/ID of both devices is not monotonic in VGS near threshold. The n-type
curve at L = 2 µm (tt, 27 °C, VDS 1 V) falls to 17.4 /V, rises to 18.7 /V
near 0.75 V and then falls. at_gm_id returns the highest VGS at which the
requested gm/ID is reached, that is the largest current density.

The slope factors in the table below follow from gm/ID at ID/(W/L) = 1 nA
(tt, 27 °C, VDS = 1 V, VSB = 0) with UT = 25.9 mV. They span 1.89 to 2.23 for
the n-type device and 1.72 to 1.90 for the p-type device, against 1.9 to 2.2
and 1.77 in the device table of the nevsize architecture (section 2).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - L (µm)
     - nfet VGS (V)
     - nfet gm/ID (1/V)
     - nfet n
     - pfet VGS (V)
     - pfet gm/ID (1/V)
     - pfet n
   * - 0.5
     - 0.480
     - 18.2
     - 2.13
     - 0.703
     - 20.7
     - 1.87
   * - 1
     - 0.516
     - 17.7
     - 2.19
     - 0.801
     - 21.1
     - 1.83
   * - 2
     - 0.513
     - 17.4
     - 2.22
     - 0.808
     - 22.5
     - 1.72
   * - 4
     - 0.508
     - 17.4
     - 2.23
     - 0.816
     - 20.5
     - 1.89
   * - 8
     - 0.504
     - 18.4
     - 2.10
     - 0.819
     - 20.4
     - 1.90
   * - 20
     - 0.513
     - 20.4
     - 1.89
     - 0.820
     - 20.4
     - 1.90


1.6  Checks
-----------

tests/test_tables.py runs with the other tests and fails, rather than
skipping, when a committed table is missing. It covers the cases below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - check
     - method
   * - full grid
     - every committed file holds the grid of section 1.1 in float32
   * - second simulation
     - an ngspice operating point of each device (L = 2 µm, W = 10 µm, tt,
       27 °C, VDS 1 V, VSB 0.5 V, VGS 0.6 V) matches id, gm, gds and cgg of
       the table within 2 %
   * - regeneration
     - nfet, tt, 27 °C, L of 2 and 8 µm, VDS of 0.2 and 1 V, VSB 0.5 V and
       VGS 0.3 to 0.7 V in 0.1 V steps are swept afresh and match the
       committed table within 0.5 %
   * - look-up
     - gm/ID at a grid point equals gm/id of the arrays, an L between two
       grid values gives values between its neighbours, and VGS at 10 nA of
       a 10/2 n-type device lies between 0.55 and 0.56 V
   * - limits
     - L of 20.3 µm, VSB of 2.05 V, 86 °C, VDS of 1.7 V, a gm/ID above the
       device maximum and a current above the table each raise TableError
       with the axis and its range
   * - broken inputs
     - a missing file, a garbled, truncated or single-array .npz, a missing
       key, a wrong shape and the kit name nokit each fail with a message
       that names the cause

Only the bias points named above were compared with a second simulation. The
other corners and temperatures were not compared with separate operating
point runs.


----------------------------------------------------------------------------
2  Fits
----------------------------------------------------------------------------

The sizer takes the slope factor n and the zero-bias current I0 of the
weak-inversion law from fits to the tables of section 1, and the mismatch
coefficients A_VT and A_β from a Monte Carlo of identical pairs. Both are
written to tables/fit.toml by

.. code-block:: sh

   .venv/bin/nevsize fit

which read the committed tables, ran six ngspice decks two at a time and
took 14 s on this machine. The settings below are stored in the [settings]
table of fit.toml beside the results.


2.1  Slope factor and I0
------------------------

In saturation the law of Ultra Low-Power Analog Median Filters (section 2.1,
equation (1)) reduces to ID = I0·(W/L)·exp(VGS/(n·UT)), with κ = 1/n and the
bulk term folded into I0 at each VSB. ln(ID) is fitted as a straight line in
VGS by least squares, separately for every device, corner, temperature, L and
VSB of the grid. n follows from the slope with UT = kT/q at the table
temperature, and I0 is the line extrapolated to VGS = 0, per unit W/L. The
fit uses the points listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - setting
     - value
   * - VDS
     - 1.0 V (above 5UT at every table temperature)
   * - window top
     - ID/(W/L) = 1 nA
   * - window bottom
     - ID/(W/L) = 10 pA, and at least ten times the lowest current of the
       curve
   * - points
     - at least 5 (8 to 31 are found)

The bottom of the window is placed where the n-type curve at L = 2 µm stops
being straight (its local n falls from 2.21 to 2.07 between 20 pA and 2 pA per
W/L at 27 °C). The ten-times margin keeps the fit clear of a leakage floor in
tables that hold terminal current. Beside n and I0, fit.toml holds the number
of points and a spread, the range of the local slope factor inside the
window divided by n.

The fitted n of a 10/2 device at tt and 27 °C is given below against VSB.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - device
     - VSB 0
     - 0.5 V
     - 1.0 V
     - 1.5 V
     - 2.0 V
   * - nfet_g5v0d10v5
     - 2.220
     - 2.063
     - 1.975
     - 1.916
     - 1.874
   * - pfet_g5v0d10v5
     - 1.627
     - 1.510
     - 1.450
     - 1.406
     - 1.381

The device table of the nevsize architecture (section 2.1) is compared with
the tables and the fit in the following table, for W/L = 10/2 at VDS = 1.0 V.
VGS is read at 10 nA with the look-up of section 1.4.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - device and condition
     - VGS plan
     - VGS table
     - n plan
     - n fitted
     - spread
   * - nfet, tt, 27 °C, VSB 0
     - 0.55 V
     - 0.552 V
     - 2.21
     - 2.220
     - 0.014
   * - nfet, tt, 27 °C, VSB 1 V
     - 0.92 V
     - 0.913 V
     - 1.96
     - 1.975
     - 0.002
   * - nfet, ss, −40 °C, VSB 0
     - 0.72 V
     - 0.720 V
     - 2.21
     - 2.227
     - 0.003
   * - pfet, tt, 27 °C, VSB 0
     - 0.84 V
     - 0.839 V
     - 1.77
     - 1.627
     - 0.067
   * - pfet, ss, −40 °C, VSB 1 V
     - 1.32 V
     - 1.315 V
     - 1.77
     - 1.499
     - 0.146

The n column of the plan is 1/(UT·gm/ID) at 10 nA, that is at 2 nA per W/L,
which the tables reproduce within 0.4 % in all five rows. The n-type fits
agree with it within 1 %. The p-type device is not exponential over the
window, because its local n rises from 1.59 to 1.70 (tt, 27 °C) and from 1.42
to 1.64 (ss, −40 °C, VSB 1 V) between 10 pA and 1 nA per W/L. Its fitted n
is therefore 8 % and 15 % below the plan, and these two rows are kept in the
checks as known misses.

Note that the n-type device at L of 4 µm and above has no straight stretch in
the window either. Its spread reaches 0.30 to 0.43 at 27 °C, and its fitted n
(2.01, 1.68 and 1.50 at L = 4, 8 and 20 µm, tt, 27 °C, VSB 0) is an average
over a curve whose local n runs from 1.61 to 2.22, 1.34 to 2.07 and 1.27 to
1.86 respectively. For long n-type
devices the sizer must use gm/ID from the tables rather than the fitted n.


2.2  Mismatch
-------------

The mismatch library of the kit (tt_mm) gives each instance of a
g5v0d10v5 device its own Gaussian shift of the threshold voltage, with a
standard deviation proportional to 1/sqrt(WL). It carries no mobility or
β term for these devices. The Monte Carlo places 40 pairs of identical
devices in one deck per device type and area, so every pair is one sample.
The settings are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - setting
     - value
   * - library
     - tt_mm, 27 °C, VSB = 0
   * - areas (W/L in µm)
     - 5/1, 10/2 and 20/4 (5, 20 and 80 µm²)
   * - samples
     - 40 pairs per area
   * - seed
     - 1, raised by one for each deck (seeds 1 to 3 n-type, 4 to 6 p-type)
   * - VT
     - VGS at ID = 2 nA·W/L (10 nA for every area) and VDS = 1.0 V
   * - β
     - peak gm/VDS in the linear region at VDS = 50 mV

ngspice draws the AGAUSS values of the kit while it reads the circuit, and a
`set rndseed` in .spiceinit or in the control section does not change them.
The deck therefore calls `setseed` and then reads the circuit with `source`.
With that order the same seed repeats every sample exactly, different seeds
give different samples, and the two devices of a pair differ.

A_VT and A_β are σ(ΔVT) and σ(Δβ/β) of the pairs times sqrt(WL), averaged
over the three areas. Each area is weighted equally because every σ from 40
pairs carries the same relative sampling error of about 11 %. The results are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - device
     - σ(ΔVT) 5 µm²
     - 20 µm²
     - 80 µm²
     - A_VT
     - A_β
   * - nfet_g5v0d10v5
     - 6.23 mV
     - 2.59 mV
     - 1.23 mV
     - 12.2 mV·µm
     - 0.11 %·µm
   * - pfet_g5v0d10v5
     - 6.64 mV
     - 3.97 mV
     - 1.87 mV
     - 16.5 mV·µm
     - 0.45 %·µm

The model coefficients of the kit (8.2 mV·µm n-type and 12 mV·µm p-type per
device) give 11.6 mV·µm and 17.0 mV·µm for the difference of a pair, within
the sampling error of the results. The architecture's 20 µm² pairs (2.7 mV
and 4.4 mV, near 12 mV·µm and 20 mV·µm) compare with 2.59 mV and 3.97 mV
here. A_β is not a mismatch of the model. It is the small change of the peak
gm that follows the VT shift, and it must not be budgeted as a β mismatch.


2.3  Plots
----------

The command below writes gm/ID against ID/W for every L (tt, 27 °C,
VDS = 1.0 V, VSB = 0) to build/plots/gm_id.png and the fitted n against VSB
for every L (tt, 27 °C) to build/plots/slope_factor.png.

.. code-block:: sh

   .venv/bin/nevsize plot


2.4  Checks
-----------

tests/test_fit.py runs with the other tests and covers the cases below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - check
     - method
   * - device table
     - the five rows above, VGS at 10 nA within 10 mV and fitted n within
       5 %; the two p-type rows are expected to fail (strict xfail)
   * - local slope
     - 1/(UT·gm/ID) at 10 nA within 5 % of the plan in all five rows
   * - hand slope
     - fitted n within 3 % of n from two table points a decade of current
       apart (30 pA·W/L and ten times that) in four conditions
   * - forced n
     - a copy of the package with tests/faults/fit_n_forced.patch, which
       fixes n at 1, must fail the hand-slope check
   * - unused area
     - σ(ΔVT)·sqrt(WL) of 40 pairs of W/L = 15/3 (seed 101) within 25 % of
       A_VT for both device types
   * - seeds
     - the same seed repeats a sample, another seed changes it
   * - limits
     - a point just outside each window edge, the floor margin, the minimum
       number of points and 5UT, and a value just past each tolerance above
   * - broken inputs
     - a missing table, a garbled or incomplete fit.toml and the kit name
       nokit each fail with a message that names the cause

In the run that produced the committed fit.toml the unused area gave
12.5 mV·µm (n-type) and 15.8 mV·µm (p-type). Corners other than tt were not
run with the Monte Carlo, and the fitted I0 was not compared with a
separate simulation.


----------------------------------------------------------------------------
3  Sizer
----------------------------------------------------------------------------

The sizer sets every device of median3 from a specification file, the
tables of section 1 and the fits of section 2. The topology and the parameter
names are those of design/params/median3.spice. From the repository root it is
run by

.. code-block:: sh

   .venv/bin/nevsize size [spec.toml]

which sizes spec/default.toml when no file is given. It writes
design/params/median3.spice, its Tcl copy design/params/median3.tcl (the same
text as ``nevsize params`` gives) and build/size/report.md. The parameter file
says in its first lines that it was written by ``nevsize size`` and from which
specification.


3.1  Specification
------------------

The specification is a TOML file with the two tables below. Every key of
[spec] and the first five keys of [limits] are required. A file that is not
valid TOML, lacks a key, holds an unknown key or a value that is not a
positive number is refused with a message that names the key, and nothing is
written.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - key
     - default file
     - meaning
   * - spec.vdd_v
     - 3.3
     - nominal supply; a corner scales its own supply by vdd_v/3.3
   * - spec.ibias_na
     - 20
     - bias current into IBIAS
   * - spec.load_ff
     - 200
     - external load on OUT
   * - spec.input_low_v, spec.input_high_v
     - 0.8, 2.5
     - input range
   * - limits.supply_na, limits.comparator_na
     - 250, 40
     - median3 is kept within supply_na − comparator_na
   * - limits.static_error_mv
     - 10
     - static error at every corner
   * - limits.static_sigma_mv
     - 25
     - Monte Carlo bound on mean + 3σ
   * - limits.tracking_error_mv
     - 50
     - tracking error
   * - limits.startup_us, limits.overshoot_pct, limits.tie_error_mv
     - 100, 20, 10
     - optional, with these defaults

3.2  Method
-----------

The sizer is a chain of closed-form steps with a small search, not a general
optimiser. The devices that the median cell layout draws keep their hand
sizes (doc/hand_sizing.rst) except the tail widths, and the search moves the
steering current Is, the preamplifier gain A, the MIM side and the width of
the lower mirror devices.

1. The input half width is the smallest of 5 µm to 50 µm at L = 0.5 µm that
   leaves the preamplifier tail 4UT plus 100 mV of VDS at the low input, at
   ss, −40 °C and the scaled supply.
2. For each Is on the grid the steering tail is IBIAS·Is/IBIAS wide in units
   of the 10 µm reference at L = 4 µm, and the preamplifier tail carries
   4/3 Is or the current of the preamplifier pole condition of section 2.4 of
   the nevsize architecture with a margin of 1.2, whichever is larger.
3. The bleed is set for the asked gain: A = gm,in/(gm,load + 2gclamp), so the
   load carries (gm,in/A − 2gclamp)·n·UT and the bleed the rest of the half
   tail. The operating point is solved again after each change, three times.
4. Each candidate is evaluated at tt, ss_cold and ff_hot against the
   conditions of section 3.3. The candidates are ranked by the summed shortfall
   of the hard conditions, then by the start-up slew estimate, then by supply
   current.
5. The best eight in turn get the full predictions of section 4 at the three
   corners. The first without a step-overshoot or static-error miss is taken,
   otherwise the one that misses least.

3.3  Conditions
---------------

The conditions below are evaluated for every candidate. The first eight are
hard; start-up and the tie error are reported, because start-up is set by
Is/CL and cannot be met without the start-up boost, and the tie error is a
stretch row.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - condition
     - limit
   * - supply of median3 with IBIAS, worst corner
     - supply_na − comparator_na
   * - preamplifier pole, Ipre/Is against 6A²Cpre/CL
     - at least 1
   * - mirror pole, Cm against CL/(3A)
     - at most 1
   * - 3σ of the static error at tt
     - 70 % of static_sigma_mv, which leaves room for the mean and for the
       spread of a 40-sample estimate
   * - share of the mirror gain error in σ
     - at most 0.75
   * - tail headroom at the low input, ss_cold
     - 4UT + 100 mV
   * - output swing of the self-cascoded legs, ss_cold
     - reaches both ends of the input range
   * - tail, switch and steering column beside the input quad
     - 21.5 µm and w_in − 3.5 µm
   * - start-up (slew estimate and prediction)
     - startup_us
   * - static error, step overshoot, tracking error, tie error
     - their limits, at tt, ss_cold and ff_hot (tracking at tt and ss_cold)

3.4  Default sizing
-------------------

The default specification was sized by ``.venv/bin/nevsize size`` over a grid
of 192 candidates, two of which got the full predictions. The result is the
hand point with a bleed reference of 2.25 µm instead of 2.2 µm. The tail
headroom at 0.8 V and ss_cold (182 mV against 180 mV) and 3σ of the static
error (17.3 mV against 17.5 mV) bind the steering current. With a 27 µm MIM a
steering tail of 7 µm (14 nA) would cut the start-up slew estimate to 190 µs,
but it leaves 167 mV of tail headroom. The first candidate, with a 27 µm MIM,
missed the step-overshoot or static conditions in the predictions and was
rejected. The conditions that are missed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - condition
     - tt
     - ss_cold
     - ff_hot
   * - start-up, limit 100 µs
     - 358 µs
     - 378 µs
     - 346 µs
   * - tie error (stretch), limit 10 mV
     - 17.7 mV
     - 16.2 mV
     - 18.8 mV

Start-up will not be met without the start-up boost, which is not built. The
sized design was netlisted, laid out and run through
``signoff run signoff/prefilter.toml --only drc,lvs,spec``. DRC and LVS of
median_cell passed. The static bench on the schematic gave the figures below,
and the rows stay open because median3 has no layout.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - sized design
     - hand point
     - limit
   * - static error, worst of five corners
     - 3.38 mV
     - 3.47 mV
     - 10 mV
   * - static error, mean + 3σ, tt, 40 samples
     - 19.3 mV
     - 19.9 mV
     - 25 mV
   * - static offset, mean ± 3σ bound, tt, 40 samples
     - 17.7 mV
     - 18.2 mV
     - 25 mV
   * - tie error, worst corner (fs)
     - 20.2 mV
     - 21.1 mV
     - 10 mV (stretch)


----------------------------------------------------------------------------
4  Predictions
----------------------------------------------------------------------------

``nevsize predict`` gives the figures of a sized median3 at one corner, from
the same tables and fits as the sizer. It is run by

.. code-block:: sh

   .venv/bin/nevsize predict [--corner C] [--params FILE] [--spec FILE]

and nevsize.predict.predict(values, spec, corner) returns the same figures
as a dictionary for the prediction check of section 3.6 of the nevsize
architecture.

4.1  Operating point
--------------------

The bias chain is solved from the tables: the VGS of the 10 µm reference at
IBIAS, every tail as its width share of IBIAS corrected for its own VDS, the
preamplifier common source at an input of 1.65 V, the bleed and load split,
the two-diode clamp gate, the steering source and the self-cascoded mirror
diodes at 1.5Is. Every transconductance is gm = I/(n·UT) in one function.
n-type devices inside the weak-inversion window of the fit take the fitted n,
interpolated in L and VSB. p-type devices and devices above the window take n
from the table gm/ID at their bias, because the p-type fit misses the table by
8 % to 15 % (section 2.1).

The kit bins its models by width and the tables hold W = 10 µm only, so two
width corrections were fitted to ngspice operating points of the hand point at
tt, ss_cold and ff_hot. An n-type tail of width W carries
1 − k(1/W − 1/10 µm) of its width share, with k of 0.35 µm, 0.15 µm and 0 at
−40 °C, 27 °C and 85 °C. The 0.42 µm clamp conducts 31, 16.5 and 15 times what
the table scaled by width gives, and that conductance at zero VDS lowers A
from about 3.3 to 2.9 at tt and to 2.5 at ss_cold.

4.2  Figures
------------

The figures and their models are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - model
   * - gm_in, gm_steer
     - one side of the preamplifier pair (both halves, Ipre/2) and one
       steering device (Is/2) at balance, in S
   * - gain, a_mv
     - A = gm,in/(gm,load + 2gclamp) and a = 2nUT of the steering pair
   * - cl_ff
     - load + MIM (2 fF/µm² on sides grown by 0.15 µm) + the gates of the
       three preamplifier pairs + the output drains
   * - static_error_mv
     - DC solution of the loop model over the static triples; the outer
       cells give tanh of their clamped preamplifier output
   * - tie_error_mv, tie_ideal_mv
     - the same over the four tie triples, and a/A·artanh(1/2)
   * - slew_v_ms
     - Is/CL, and 3Is/CL beyond all inputs
   * - settle_us
     - 1 % settling after a 50 mV step of the median input of
       (0.8, 1.65, 2.5), from the loop model
   * - overshoot_pct
     - worst of 20 mV steps at separated inputs and at a triple tie
   * - startup_us
     - OUT from 0.9 V into 10 mV of 2.4 V with (0.8, 2.4, 2.5) after 100 µs
       of power-down, with the bias lines of section 4.3
   * - tracking_error_mv
     - peak error of the loop model on the stimulus of the track bench
   * - sigma_mv
     - σ of OUT − median at (0.8, 1.65, 2.5), root sum of squares of the
       input pair, loads, bleeds, steering pair, steering tails and the
       mirror gain error 1.5·ε·a/A

The loop model holds, for each cell, the preamplifier output with its pole
gm,in/(A·Cpre), a slew limit of Ipre and the clamp as a tanh limit at the
clamp swing, and the steering pair as Is·tanh(x/a). The summing currents pass
one p-type mirror pole to OUT and two poles (p-type, then n-type) on the
returned path, and OUT integrates their difference on CL. It is integrated
with scipy (LSODA).

4.3  Bias lines
---------------

NBIAS is held on its capacitance in power-down, so its wake-up is taken as
zero; the time to charge it from 0 V by IBIAS is reported as
nbias_line_cold_us. The bleed line PB and the clamp gate line VCL drift
towards VDD while their sinks are off, by n·UT·ln(1 + I·t/(C·n·UT)) per diode
over the 100 µs of power-down, and recover at C·ΔV/I. Both recover in a few
microseconds to about 11 µs at the default point, well inside the slew, so
start-up is the slew and settling of the loop model.

4.4  Calibration
----------------

The models were compared with ngspice runs of the median3 schematic made for
this purpose (numeric netlist from build/xschem/median3.spice, one thread per
run, a 50 mV step bench and the start-up sequence of section 4.2). The results
below are for the default design. The Monte Carlo σ is from 40 samples of the
tt_mm library.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - case
     - figure
     - prediction
     - ngspice
   * - tt, 20 nA, 200 fF
     - gm_in, gm_steer
     - 122 nS, 91.7 nS
     - 123 nS, 87.9 nS
   * - tt, 20 nA, 200 fF
     - settle_us, startup_us
     - 32.1 µs, 359 µs
     - 32.2 µs, 381 µs
   * - ss_cold, 20 nA, 200 fF
     - gm_in, gm_steer
     - 151 nS, 110 nS
     - 156 nS, 98.6 nS
   * - ss_cold, 20 nA, 200 fF
     - settle_us, startup_us
     - 32.8 µs, 379 µs
     - 35.7 µs, 419 µs
   * - ff_hot, 40 nA, 500 fF
     - settle_us, startup_us
     - 16.4 µs, 198 µs
     - 14.9 µs, 208 µs
   * - ss_cold, 10 nA, 100 fF
     - settle_us
     - 63.1 µs
     - 71.1 µs
   * - tt, 20 nA, 200 fF
     - sigma_mv
     - 5.97 mV
     - 7.31 mV

The settling and start-up models were not compared at other cases, and the
tracking, tie and overshoot figures were not compared with a simulation.

4.5  Checks
-----------

tests/test_median.py, tests/test_sizer.py and tests/test_predict.py run with
the other tests. Each kind of figure is compared at one point with a hand
calculation (gm = I/(n·UT), slew = Is/CL, tie error = a/A·artanh(1/2),
settling against the single-pole 4.6/ωu within a factor of 2, start-up against
1.5 V of slew, and the σ terms). test_gm_matches_table compares the predicted
gm of the input pair with the table gm at the same bias within 3 %. The
sympy balance is checked against a scipy root finder for separated inputs,
crossings and ties in both orders. Limits are covered by a device just past
the kit range, a bias outside the tables, a bleed past the half tail, an
unknown corner, a missing table, a missing fit file and a garbled or
incomplete specification, which writes nothing.


----------------------------------------------------------------------------
5  Prediction check
----------------------------------------------------------------------------

The predictions of section 4 are held against ngspice on the schematic of
median3 over a set of sized cases. For every case ``nevsize check`` runs the
sizer of section 3, builds the numeric netlist from the raw xschem netlist
(build/xschem/median3.spice) with the sizes found, simulates it at the case's
corner and compares five quantities with nevsize.predict.predict. From the
repository root, after ``make netlists``, it is run by

.. code-block:: sh

   .venv/bin/nevsize check [case.toml ...] [--workers N]

which takes every file under tests/cases when no case is named. Cases that
share a specification (the same bias and load at another corner) are sized
once. The sizing is spread over worker processes, and every ngspice run has
its own folder under the system temporary folder and one thread.


5.1  Cases
----------

A case is a specification file of section 3.1 with an added [case] table,
which names the corner and the Monte Carlo seed. Every case keeps the
nominal supply (vdd_v = 3.3) and the limits of the specification, and moves
only the bias current and the load. The twelve cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 15 15 10

   * - case
     - corner
     - bias
     - load
     - seed
   * - ff_hot_10na_300ff
     - ff_hot
     - 10 nA
     - 300 fF
     - 6
   * - ff_hot_15na_500ff
     - ff_hot
     - 15 nA
     - 500 fF
     - 12
   * - ff_hot_20na_200ff
     - ff_hot
     - 20 nA
     - 200 fF
     - 3
   * - ff_hot_40na_200ff
     - ff_hot
     - 40 nA
     - 200 fF
     - 9
   * - ss_cold_10na_500ff
     - ss_cold
     - 10 nA
     - 500 fF
     - 5
   * - ss_cold_20na_200ff
     - ss_cold
     - 20 nA
     - 200 fF
     - 2
   * - ss_cold_30na_300ff
     - ss_cold
     - 30 nA
     - 300 fF
     - 11
   * - ss_cold_40na_100ff
     - ss_cold
     - 40 nA
     - 100 fF
     - 8
   * - tt_10na_100ff
     - tt
     - 10 nA
     - 100 fF
     - 4
   * - tt_20na_200ff
     - tt
     - 20 nA
     - 200 fF
     - 1
   * - tt_30na_300ff
     - tt
     - 30 nA
     - 300 fF
     - 10
   * - tt_40na_500ff
     - tt
     - 40 nA
     - 500 fF
     - 7

The corners are those of the specification, as listed below. A case with a
vdd_v other than 3.3 V scales the corner supply by vdd_v/3.3, as the
predictor does.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - corner
     - process
     - VDD
     - temperature
   * - tt
     - tt
     - 3.3 V
     - 27 °C
   * - ss_cold
     - ss
     - 3.0 V
     - −40 °C
   * - ff_hot
     - ff
     - 3.6 V
     - 85 °C


5.2  Measurements
-----------------

Every run uses the combined model library of the kit at the case's process
and temperature, drives IBIAS with the case's bias current from VDD and loads
OUT with the case's capacitance. The three runs of a case and their
quantities are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - quantity
     - measurement
   * - gm_in
     - Operating point with IN1, IN2 and IN3 at 0.8 V, 1.65 V and 2.5 V. Cell
       XC2 holds the median and is balanced, and gm_in is the sum of the gm of
       its two VK-side input halves (XP1A and XP1B).
   * - gm_steer
     - Same operating point, gm of the steering device XS1 of cell XC2.
   * - settle_us
     - In the same run, IN2 steps from 1.65 V to 1.70 V at 10 µs with a 10 ns
       edge. The time from the step until OUT stays within 0.5 mV (1 % of the
       step) of the operating point at (0.8, 1.70, 2.5).
   * - startup_us
     - Inputs (0.8, 0.9, 2.5) from an enabled operating point. EN and the
       bias source fall at 10 µs and rise again at 110 µs, and IN2 ramps to
       2.4 V in 1 µs at 20 µs. The time from EN rising until OUT stays within
       10 mV of 2.4 V.
   * - sigma_mv
     - 40 copies of median3 in one circuit, each with its own bias source and
       load, in the mismatch section of the case's process (tt_mm, ss_mm or
       ff_mm) at the case's temperature and supply, with
       the inputs at (0.8, 1.65, 2.5). The σ (n − 1 weighting) of
       OUT − 1.65 V over the copies.

The mismatch circuit is read with ``source`` after ``setseed`` with the
case's seed, because the kit draws its mismatch while the circuit is parsed.
Both transients run for 400 µs (settling) or 3 ms (start-up) after the
stimulus, or five times the prediction where that is longer, with a largest
time step of 1/4000 of the run. The time at which OUT enters its band for the
last time is interpolated between samples.


5.3  Agreement
--------------

The ratio of a quantity is the predicted over the simulated value, and the
prediction agrees when the ratio lies between 0.75 and 1.25. The check passes
when at least 80 % of all case quantities agree and nothing failed. A missing
or garbled case file, a case the sizer or predictor cannot handle, a missing
netlist, an ngspice error, a measure missing from the log or the wrdata file
and a waveform that has not settled by the end of its run are failures. They
are printed as FAILED rows and make the command exit with 1. A quantity
outside 25 % is a miss. Misses are listed at the end of the output as
miss:cases:CASE:QUANTITY, and they fail the check only through the share.


5.4  Result
-----------

The last run was made with the committed tables and fits and the netlist of
``make netlists`` by ``nevsize check --workers 5`` on this machine. CI runs the
same check on two workers with the command below.

.. code-block:: sh

   .venv/bin/nevsize check --workers 2

Its rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 14 15 15 10 10

   * - case
     - quantity
     - predicted
     - simulated
     - ratio
     - within 25 %
   * - ff_hot_10na_300ff
     - gm_in
     - 52.8 nS
     - 53.23 nS
     - 0.992
     - yes
   * - ff_hot_10na_300ff
     - gm_steer
     - 40.31 nS
     - 39.34 nS
     - 1.025
     - yes
   * - ff_hot_10na_300ff
     - settle_us
     - 53.57 µs
     - 49.45 µs
     - 1.083
     - yes
   * - ff_hot_10na_300ff
     - startup_us
     - 709.3 µs
     - 745.4 µs
     - 0.952
     - yes
   * - ff_hot_10na_300ff
     - sigma_mv
     - 5.48 mV
     - 3.968 mV
     - 1.381
     - no
   * - ff_hot_15na_500ff
     - gm_in
     - 87.5 nS
     - 89.79 nS
     - 0.975
     - yes
   * - ff_hot_15na_500ff
     - gm_steer
     - 67.01 nS
     - 65.15 nS
     - 1.029
     - yes
   * - ff_hot_15na_500ff
     - settle_us
     - 42.62 µs
     - 39.97 µs
     - 1.066
     - yes
   * - ff_hot_15na_500ff
     - startup_us
     - 472.7 µs
     - 490.9 µs
     - 0.963
     - yes
   * - ff_hot_15na_500ff
     - sigma_mv
     - 5.527 mV
     - 7.052 mV
     - 0.784
     - yes
   * - ff_hot_20na_200ff
     - gm_in
     - 105.1 nS
     - 107.1 nS
     - 0.981
     - yes
   * - ff_hot_20na_200ff
     - gm_steer
     - 80.39 nS
     - 78.03 nS
     - 1.030
     - yes
   * - ff_hot_20na_200ff
     - settle_us
     - 29.02 µs
     - 24.89 µs
     - 1.166
     - yes
   * - ff_hot_20na_200ff
     - startup_us
     - 345.7 µs
     - 364.7 µs
     - 0.948
     - yes
   * - ff_hot_20na_200ff
     - sigma_mv
     - 5.458 mV
     - 5.273 mV
     - 1.035
     - yes
   * - ff_hot_40na_200ff
     - gm_in
     - 185.4 nS
     - 186.8 nS
     - 0.993
     - yes
   * - ff_hot_40na_200ff
     - gm_steer
     - 142.7 nS
     - 137.6 nS
     - 1.036
     - yes
   * - ff_hot_40na_200ff
     - settle_us
     - 19.91 µs
     - 16.35 µs
     - 1.218
     - yes
   * - ff_hot_40na_200ff
     - startup_us
     - 203.2 µs
     - 218.1 µs
     - 0.932
     - yes
   * - ff_hot_40na_200ff
     - sigma_mv
     - 5.807 mV
     - 4.472 mV
     - 1.298
     - no
   * - ss_cold_10na_500ff
     - gm_in
     - 75.66 nS
     - 77.33 nS
     - 0.978
     - yes
   * - ss_cold_10na_500ff
     - gm_steer
     - 55.24 nS
     - 49.62 nS
     - 1.113
     - yes
   * - ss_cold_10na_500ff
     - settle_us
     - 69.83 µs
     - 82.81 µs
     - 0.843
     - yes
   * - ss_cold_10na_500ff
     - startup_us
     - 845.6 µs
     - 954.9 µs
     - 0.886
     - yes
   * - ss_cold_10na_500ff
     - sigma_mv
     - 6.396 mV
     - 8.412 mV
     - 0.760
     - yes
   * - ss_cold_20na_200ff
     - gm_in
     - 151.1 nS
     - 155.5 nS
     - 0.972
     - yes
   * - ss_cold_20na_200ff
     - gm_steer
     - 110.4 nS
     - 98.58 nS
     - 1.120
     - yes
   * - ss_cold_20na_200ff
     - settle_us
     - 31.57 µs
     - 34.56 µs
     - 0.914
     - yes
   * - ss_cold_20na_200ff
     - startup_us
     - 378 µs
     - 420.1 µs
     - 0.900
     - yes
   * - ss_cold_20na_200ff
     - sigma_mv
     - 6.212 mV
     - 6.168 mV
     - 1.007
     - yes
   * - ss_cold_30na_300ff
     - gm_in
     - 226.6 nS
     - 232.9 nS
     - 0.973
     - yes
   * - ss_cold_30na_300ff
     - gm_steer
     - 165.6 nS
     - 147.4 nS
     - 1.123
     - yes
   * - ss_cold_30na_300ff
     - settle_us
     - 22.14 µs
     - 23.33 µs
     - 0.949
     - yes
   * - ss_cold_30na_300ff
     - startup_us
     - 270.5 µs
     - 299.9 µs
     - 0.902
     - yes
   * - ss_cold_30na_300ff
     - sigma_mv
     - 5.901 mV
     - 5.541 mV
     - 1.065
     - yes
   * - ss_cold_40na_100ff
     - gm_in
     - 264.7 nS
     - 266.9 nS
     - 0.992
     - yes
   * - ss_cold_40na_100ff
     - gm_steer
     - 194.1 nS
     - 172.8 nS
     - 1.123
     - yes
   * - ss_cold_40na_100ff
     - settle_us
     - 19.93 µs
     - 19.93 µs
     - 1.000
     - yes
   * - ss_cold_40na_100ff
     - startup_us
     - 217.6 µs
     - 240.7 µs
     - 0.904
     - yes
   * - ss_cold_40na_100ff
     - sigma_mv
     - 6.557 mV
     - 5.898 mV
     - 1.112
     - yes
   * - tt_10na_100ff
     - gm_in
     - 67.84 nS
     - 68.76 nS
     - 0.987
     - yes
   * - tt_10na_100ff
     - gm_steer
     - 51.19 nS
     - 49.23 nS
     - 1.040
     - yes
   * - tt_10na_100ff
     - settle_us
     - 49.08 µs
     - 48.44 µs
     - 1.013
     - yes
   * - tt_10na_100ff
     - startup_us
     - 599.7 µs
     - 636.1 µs
     - 0.943
     - yes
   * - tt_10na_100ff
     - sigma_mv
     - 5.954 mV
     - 5.449 mV
     - 1.093
     - yes
   * - tt_20na_200ff
     - gm_in
     - 122 nS
     - 123.4 nS
     - 0.988
     - yes
   * - tt_20na_200ff
     - gm_steer
     - 91.69 nS
     - 87.89 nS
     - 1.043
     - yes
   * - tt_20na_200ff
     - settle_us
     - 30.3 µs
     - 30.27 µs
     - 1.001
     - yes
   * - tt_20na_200ff
     - startup_us
     - 357.5 µs
     - 382 µs
     - 0.936
     - yes
   * - tt_20na_200ff
     - sigma_mv
     - 5.771 mV
     - 5.512 mV
     - 1.047
     - yes
   * - tt_30na_300ff
     - gm_in
     - 182.8 nS
     - 185 nS
     - 0.988
     - yes
   * - tt_30na_300ff
     - gm_steer
     - 137.4 nS
     - 131.2 nS
     - 1.047
     - yes
   * - tt_30na_300ff
     - settle_us
     - 21.46 µs
     - 20.43 µs
     - 1.051
     - yes
   * - tt_30na_300ff
     - startup_us
     - 254.9 µs
     - 274 µs
     - 0.930
     - yes
   * - tt_30na_300ff
     - sigma_mv
     - 5.547 mV
     - 6.659 mV
     - 0.833
     - yes
   * - tt_40na_500ff
     - gm_in
     - 214.6 nS
     - 213.9 nS
     - 1.003
     - yes
   * - tt_40na_500ff
     - gm_steer
     - 162.1 nS
     - 154.4 nS
     - 1.050
     - yes
   * - tt_40na_500ff
     - settle_us
     - 23.36 µs
     - 22.08 µs
     - 1.058
     - yes
   * - tt_40na_500ff
     - startup_us
     - 241.6 µs
     - 258.9 µs
     - 0.933
     - yes
   * - tt_40na_500ff
     - sigma_mv
     - 5.939 mV
     - 6.383 mV
     - 0.930
     - yes

58 of the 60 quantities (96.7 %) agree, so the check passes. The two misses
are the σ of ff_hot_10na_300ff, where 5.48 mV is predicted and 3.97 mV
simulated (ratio 1.38), and of ff_hot_40na_200ff, where 5.81 mV is predicted
and 4.47 mV simulated (ratio 1.30). The Monte Carlo of a case runs in the
mismatch section of its own process (tt_mm, ss_mm or ff_mm), and a σ read
from 40 samples carries a sampling error of about 11 %. The prediction does
not follow the lower σ of the ff_hot cases at 10 nA and 40 nA, and the cause
was not found. The predicted gm_steer lies 11 % to 12 % above the simulation
in all four ss_cold cases, inside the tolerance. The check was not run on
extracted netlists.


5.5  Checks
-----------

tests/test_check.py runs with the other tests and covers the check's own
logic as listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - check
     - method
   * - 25 % rule
     - ratios of 1.24, 1.26, 0.76 and 0.74 against 1, with the prediction
       above and below the simulation, and a simulated value of zero, below
       zero or not finite, which fails
   * - share
     - 40 of 50 agreeing quantities pass, 39 of 49 fail, and one failed row
       fails a share above 80 %
   * - measurements
     - settling of an exponential in both senses against τ·ln(100), the last
       exit taken after a late excursion, a band just inside and just past,
       start-up of a ramp, and σ of known samples
   * - broken inputs
     - a log without the measure, a measure printed twice or as nan, an
       empty, missing or garbled wrdata file, runs that leave no result, a
       missing or garbled case file (including the corner name nokit) and a
       missing netlist, each of which fails
   * - decks
     - the mismatch deck sets the seed before it reads the circuit, holds 40
       copies and no m= on median3, and the bias source switches with EN
   * - hand calculation
     - on the committed parameters at tt, 20 nA and 200 fF, the simulated
       gm_in within 10 % and gm_steer within 15 % of the half tail current
       over n·UT with the fitted n, and the slew of the start-up run within
       15 % of Is/CL (MIM at 2 fF/µm², the load and 45 fF of input gate per
       cell)

The fault gm_drops_n (tests/faults/gm_drops_n.patch) removes the slope
factor from the predictor's transconductance. The sign-off runs
test_gm_matches_table of tests/test_predict.py on a copy of the project with
the patch applied and expects it to fail. The command imports nevsize from
the copy's src, because the editable install in .venv points at the main
tree.
