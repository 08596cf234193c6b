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
