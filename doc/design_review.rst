..
   ----------------------------------------------------------------------------
   design_review.rst  failing cases of the prefilter plan
   ----------------------------------------------------------------------------

=======================
Prefilter Design Review
=======================

median3 drives the median of three pixel voltages onto OUT. Each of its three
median cells is a clamped preamplifier of gain A ahead of a weak-inversion
steering pair, and shared summing mirrors return the cell currents to the
output node. defect_cmp compares the centre pixel with that median and raises
its flag when the pixel exceeds it by more than REFP − REFN. Both blocks run
from a 20 nA bias and are powered down between frames.

Two reviews worked concrete cases through the plan for these blocks (nevsize
architecture), and a third through the built sizer and its check. Section 5
records how the tracking case of the first review was closed, and section 7
the review of the built defect_cmp. Every row
below is a case in which the plan or the tool, as it then stood, misses a row
of the specification, fails in function or claims more than was run. Where
the covering test does not exist yet, the row gives the delivery step that
adds it (nevsize architecture, section 7) and the row of the pending list
(signoff/pending) that stands for it until then.


----------------------------------------------------------------------------
1  First review
----------------------------------------------------------------------------

The first review (Design review) found the nine cases below, and each was
fixed in the plan without easing a limit of the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 25 25

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - R1
     - Every preamplifier pair loads OUT with its OUT-side gate. Three 200/2
       pairs add 1.13 pF, so the 0.9 V to 2.4 V slew at tt alone takes 207 µs.
       Even 50/0.5 pairs add about 45 fF each and bring CL near 420 fF.
     - high
     - CL includes every OUT-side gate and the INN gate of defect_cmp. Input
       devices are short and wide (sections 2.3 and 2.8).
     - The startup bench at every corner (step 5, ``unbuilt:bench:startup``).
       Start-up prediction of the case check (step 3, ``unbuilt:cases``).
   * - R2
     - Every saturated cell clips its preamplifier, and at a crossing the cell
       that becomes the median must first pull its node back. A review model of
       the track bench at A = 3 with 10 nA tails gave 68.5 mV (tt) and 107 mV
       (ss_cold), and one cell lagged 77 mV to 85 mV at 5.4 V/ms.
     - high
     - Clamp across the two preamplifier outputs. Predictions use the 6.3 V/ms
       crossing slope (sections 2.2 and 2.5).
     - Covered on the schematic (section 5): the track bench at every corner
       and with a second stimulus, the hand-over condition of the sizer and
       the tracking quantity of the case check. Not yet after extraction.
   * - R3
     - With all three inputs equal at tt, the preamplifier pole (0.48 Mrad/s to
       0.73 Mrad/s) lies below ωu (2.1 Mrad/s to 3.5 Mrad/s). Phase margin is
       about 25°, and a 350 kHz mirror pole takes it below zero.
     - high
     - Pole conditions Ipre/Is ≥ 6A²·Cpre/CL and Cm ≤ CL/(3A) with a large CL,
       held by the binding step_overshoot row of 20 % (section 2.4).
     - The step bench at separated inputs and a triple tie, every corner (step
       5, ``unbuilt:bench:step``), repeated after extraction (step 6,
       ``prefilter:pex``).
   * - R4
     - At ss_cold start-up comes to 109 µs against the specification's 100 µs.
       Bias-line wake-up dominates (33 µs for the tail line, 76 µs for a bleed
       line charged from 3 nA) ahead of the slew.
     - high
     - A slew boost (section 2.5). The timed start-up boost that section 2.5
       names as its fall-back is taken, for the reason given in S2. Each bias
       line on its own branch or a fast buffer, lines not discharged in
       power-down, droop modelled by the sizer (section 2.5).
     - The startup bench at ss_cold (step 5, ``unbuilt:bench:startup``).
       ss_cold start-up case (step 3, ``unbuilt:cases``). Boost (step 4,
       ``unbuilt:part:slew_boost``).
   * - R5
     - The weak-inversion threshold pair of defect_cmp saturates. At a 200 mV
       threshold a tail ratio one σ (5.5 %) off keeps the flag low for good.
     - medium
     - Identical input pairs linearised over ±350 mV. Threshold range 0 mV to
       300 mV (section 2.9).
     - Covered on the schematic (section 7): the cmp_offset bench at a 300 mV
       threshold with INN at 0.9 V and 2.4 V and REFN at 0.8 V and 2.2 V,
       stretch row cmp_threshold.
   * - R6
     - Mirror gain error dominates the static-error Monte Carlo. With 20 µm²
       mirrors at tt, mean + 3σ is 27.2 mV against 25 mV. A 1/20 tail is still
       in weak inversion (gm/ID of 16.3 V⁻¹).
     - medium
     - Mirrors take the area as series long-channel devices at low gm/ID, and
       their capacitance enters the mirror-pole condition (section 2.6).
     - static_error_mc and static_offset_mc over 40 samples of the static bench
       (step 5, ``prefilter:spec:*``). σ prediction of the case check (step 3,
       ``unbuilt:cases``).
   * - R7
     - Taken on a figure that is never negative, mean + 3σ reads only about
       2.6σ of a zero-mean error. At σ = 9 mV the specification's \|mean\| + 3σ
       is 27 mV and fails, while static_error_mc reads 23.5 mV and passes.
     - medium
     - Binding row static_offset_mc on the signed error at (0.8 V, 1.65 V, 2.5
       V), mean ± 3σ within ±25 mV (section 1.2).
     - The row itself in the locked limits, read from offset_mv of the static
       bench (step 5, ``prefilter:spec:*``).
   * - R8
     - A good pixel is flagged after every enable. From a median of 0.9 V to a
       flat frame at 2.4 V with a 100 mV threshold, the flag stays high for 20
       µs to 35 µs.
     - medium
     - defect_cmp has its own EN, asserted once median3 has settled (sections
       1.1 and 4.2).
     - Covered on the schematic (section 7): flag_false_us of the startup
       bench in the recommended order and flag_together_us with both EN
       together. Enable timing in the datasheet (step 7,
       ``unbuilt:view:datasheet``).
   * - R9
     - The case check would fall below its 80 % share. A single-pole model
       gives 3.9 µs of 1 % settling where the preamplifier pole makes it about
       19 µs, and 65 µs to 70 µs of start-up against 92 µs to 109 µs.
     - medium
     - Predictions model CL, both poles, the clamp, the boost and every bias
       line, with an ss_cold case for every quantity (section 3.6).
     - Case check over tests/cases (step 3, ``unbuilt:cases``).

Sections in the fix column are those of nevsize architecture.


----------------------------------------------------------------------------
2  Second review
----------------------------------------------------------------------------

The second review found the four cases below by reading the plan, and nothing
was simulated for it. Every case concerns a part that is not built yet, so
each row gives the rule that the part must follow when it is built and the
pending row that carries it.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 27 23

   * - id
     - failing case
     - severity
     - rule when built
     - status and cover
   * - S1
     - The startup bench powers down for only 100 µs. A 0.7 pF line at 0.93 V
       leaking 5 pA loses 0.7 mV there and startup_time passes. Over the 100 ms
       power-down at 85 °C of section 2.5 it loses 0.7 V, which takes 25 µs to
       restore from 20 nA and 160 µs from a 3 nA branch. OUT drifts as well,
       and the first frame after supply-on starts with every line at 0 V.
     - high
     - The startup bench also enables after a simulated 100 ms power-down at
       every corner, and from every bias line and OUT at 0 V. settle_us is the
       worst of all these cases.
     - Not built yet. Step 5, ``unbuilt:bench:startup``.
   * - S2
     - A dead-zone boost cannot tell a large error at separated inputs from a
       small one in a flat region. At Is = 9 nA, A = 3, CL = 1 pF and OUT at
       0.9 V, new inputs (0.8, 2.4, 2.5) leave one cell against two and only 9
       nA of imbalance, so the 1.5 V slew takes 167 µs. Three equal inputs
       stepped by 20 mV give 27·tanh(60/115) = 13 nA. A dead zone above 13 nA
       never acts in the first case, and one below 9 nA acts on 13 mV errors in
       flat regions and raises the loop gain where the next poles are only
       twice ωu. Inputs (2.3, 2.4, 2.5) give 27 nA and hide the fault.
     - high
     - The boost is the timed start-up boost of section 2.5, which scales every
       tail together for a fixed time after EN. The startup bench runs (0.8,
       0.9, 2.5) to (0.8, 2.4, 2.5) and three equal inputs from 0.9 V to 2.4 V,
       each in both directions.
     - Not built yet. Step 4, ``unbuilt:part:slew_boost``. Step 5,
       ``unbuilt:bench:startup``.
   * - S3
     - REFP and REFN of defect_cmp have no stated common-mode range, and a
       ground-referenced threshold fails. With REFN at VSS and REFP at 0.3 V
       the n-type reference pair carries no current, the comparator trips near
       INP = INN and good pixels are flagged. References near 1.65 V in the
       bench hide this.
     - medium
     - The port table and the datasheet state the allowed REFP and REFN range
       (for example both within 0.8 V to 2.5 V). cmp_offset runs with the
       reference common mode at both ends of that range, set independently of
       INN.
     - Covered on the schematic (section 7): the port table of defect_cmp
       and of its schematic sheet, and the cmp_offset bench with REFN at both
       ends of the range. The datasheet is step 7,
       ``unbuilt:view:datasheet``.
   * - S4
     - The powerdown bench reads a DC operating point, in which NBIAS falls to
       its leakage level, while in use NBIAS stays charged. EN low in
       defect_cmp only turns the tails off and holds OUT low, so the inverter
       input is held high against the gain-stage sink on NBIAS and draws about
       10 nA against the specification's 5 nA.
     - high
     - EN low in defect_cmp cuts every branch, including the gain stage.
       powerdown.idd_na comes from a transient that enables both blocks,
       deasserts EN and reads the current early and late in power-down.
     - Covered on the schematic (section 7): the powerdown bench, a
       transient read 50 µs and 5 ms after both EN fall, at 27 °C and
       85 °C.

Sections in the failing-case and rule columns are those of nevsize
architecture.


----------------------------------------------------------------------------
3  Covered in step 1
----------------------------------------------------------------------------

The first delivery step contains the two items below, which bear on rows of
the first review. The figures come from the CI sign-off run
(``signoff run signoff/prefilter.toml``) at commit 6172423, on the median3
schematic because median3 has no layout yet. They belong to the design that
the sizer gave at that commit, before its tables held a width axis. The
figures of the present sized design stand in signoff/pending and doc/results.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - item
     - content and result
     - bears on
   * - static bench (benches/static.spice)
     - error_mv, offset_mv and tie_error_mv of median3 at the five corners of
       the limits file. In the CI sign-off run at commit 6172423 the earlier
       sized point gave a worst static error of 3.38 mV (ss_cold), mean + 3σ
       of 19.3 mV over 40 samples at tt and a signed offset of −17.5 mV to
       17.7 mV. These are figures of the schematic, and none is signed off
       until the layout and its extraction exist (step 6).
     - R6, R7
   * - preamplifier clamp (design/median_cell.sch)
     - A p-type device between the two preamplifier outputs, with its gate held
       by a stack of two p-type diodes, to keep the outputs of a saturated cell
       about 2a apart. Its effect on tracking is not measured until the track
       bench exists (step 5).
     - R2


----------------------------------------------------------------------------
4  Third review
----------------------------------------------------------------------------

The third review took the sizer, its predictions, the case check and the
documents of commit 6172423 as a new user would, and read their code. It
found the nine cases below. Each is fixed in the project, and the last column
names the test or sign-off item that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The case check pooled all five quantities into one share. A predictor
       that is wrong for one quantity in every case still reaches 48 of 60
       (80 %) over twelve cases and passes.
     - high
     - Each quantity passes on its own when at least 80 % of its cases agree
       within 25 %. The check prints each share and every miss and writes a
       markdown report with ``--report``.
     - tests/test_check.py: test_one_quantity_wrong_in_every_case_fails,
       test_quantity_at_80_percent_passes,
       test_quantity_just_below_80_percent_fails.
   * - P2
     - The predictor was calibrated on the circuit that it is checked
       against. NARROW_N and NARROW_CLAMP were width corrections fitted to
       ngspice operating points of median3, because the tables held
       W = 10 µm only, so agreement in the check did not show that the models
       hold.
     - high
     - ``nevsize tables`` sweeps the widths that the sizer uses, and every
       device is looked up at its own width. n-type devices take the fitted n
       only where the fit is straight, otherwise n from the table gm/ID. Gate
       overlap, drain junctions and the MIM come from AC runs of single
       devices in ``nevsize fit``, and the preamplifier load is solved from
       the diode law and the clamp. No constant fitted to a simulation of
       median3 is left in the predictor. doc/results/check.md holds the
       prediction check of every case after the fix.
     - tests/test_predict.py: test_narrow_gm_matches_a_simulation_of_the_device,
       test_narrow_mismatch_matches_a_monte_carlo_of_the_device.
       tests/test_tables.py: test_widths_between_grid_values_match_ngspice,
       test_table_point_matches_operating_point,
       test_narrow_pfet_is_not_a_scaled_wide_one.
   * - P3
     - The sizer searched and checked tt, ss_cold and ff_hot only, and every
       case sat at one of these corners. A design that misses a row only at
       sf or fs, both in the limits file, is accepted by the sizer and never
       compared by the check.
     - medium
     - The check, the predictor and the sizer read the corners from
       signoff/prefilter.limits.toml. A case names a corner or gives its own.
       New cases at sf, fs, 10 nA with 1 pF at ss_cold, 40 nA with 100 fF at
       ff_hot, and ss at 3.0 V and −40 °C with 15 nA and 300 fF.
     - tests/test_check.py: test_case_takes_every_corner_of_the_limits_file,
       test_case_with_its_own_corner,
       test_cases_cover_the_corners_and_ranges. tests/test_corners.py.
   * - P4
     - ``nevsize size`` exited with status 0 when the sized design missed a
       binding row, so a script or make target could not tell a miss of
       start-up from a met design.
     - medium
     - Status 3 when a binding condition is missed, after the parameter file
       and the report are written. Stretch rows do not count. ``make size``
       accepts status 3 while the start-up boost is not built.
     - tests/test_size_command.py.
   * - P5
     - The committed parameter file was never rebuilt in CI. A change to the
       sizer, the tables or the fit left design/params/median3.spice stale,
       and nothing in CI compared it with a fresh sizing.
     - medium
     - ``make resize`` sizes the default specification into build/params in
       CI, and ``nevsize params`` is the only writer of the Tcl copy.
     - [[rebuilt]] entry of signoff/prefilter.toml comparing
       ``design/params/*.spice`` with ``build/params/*.spice``.
       tests/test_size_command.py: test_params_command_rebuilds_the_committed_tcl.
   * - P6
     - layout/median_cell.tcl held its own device sizes and read
       design/params/median3.tcl only where that file existed. With the file
       missing, Magic drew the built-in sizes without an error.
     - low
     - The script holds no sizes and stops with an error naming
       design/params/median3.tcl when the file is missing.
     - tests/test_layout.py: test_missing_sizes_stop_magic.
   * - P7
     - benches/static.spice named the model library by the absolute PDK path
       of the machine that built it, and xschemrc fell back to that folder
       when PDK_ROOT was unset.
       On a machine with the kit elsewhere the deck reads another copy of the
       kit or fails.
     - low
     - The deck names no model library, because the sign-off supplies the
       models. xschemrc stops when PDK_ROOT is unset.
     - tests/test_repository.py: test_no_tracked_file_holds_pdk_root.
   * - P8
     - The tool document held a pasted 60-row table, DRC and LVS taken from
       an ``--only`` run and calibration runs that are not in the repository.
       The hand sizing note quoted Monte Carlo results that it called not
       run, and the README said that the project holds defect_cmp, which is
       not built.
     - low
     - Every figure in a document names the command and the commit that made
       it. Generated tables are written by their command to doc/results
       (check.md, size.md) and are not pasted. The tool document is cut to
       the method and use of the tool.
     - No test reads the documents. doc/results/check.md and
       doc/results/size.md are written by ``nevsize check --report`` and
       ``nevsize size --report`` and name their commit.
   * - P9
     - tests/cases/netlist/cell_raw.spice began with an xschem sch_path line
       naming a schematic that does not exist, although it is written by
       hand. ``nevsize check`` left an empty run folder behind when every
       case failed before simulation.
     - low
     - The fixture says in its banner that it is hand-written in the form of
       xschem output. A run folder that the check made and left empty is
       removed, also when a run raises.
     - tests/test_check.py: test_no_empty_run_folder_is_left. No test reads
       the fixture's banner.


----------------------------------------------------------------------------
5  Tracking point
----------------------------------------------------------------------------

The first sized point tracked three 1 Vpp sines with up to 82.4 mV of error at
ss_cold, the case R2 of the first review. median3 has moved to a point whose
slew rate stays well above the steepest input slope at every corner, and the
items below cover R2 on the schematic. The figures come from runs on commit
ef0d24f, as named in each row.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - item
     - content and result
     - bears on
   * - tracking bench (benches/track.spice)
     - Three sines about 1.65 V at 950 Hz, 1000 Hz and 1050 Hz, phases 150°,
       350° and 190°, every ordering and six hand-overs from 0.2 ms to
       1.1 ms, peak |OUT − median| against a behavioural median. ``signoff
       sim signoff/prefilter.toml track --schematic`` read 21.6 mV (ss_cold)
       to 24.0 mV (fs), against 50 mV. A second set (1030 Hz, 970 Hz and
       1090 Hz at 0°, 120° and 240°, window 0.2 ms to 3.2 ms, given by
       ``--at``) read 20.1 mV to 23.5 mV (ff_hot). The second set is run
       outside CI.
     - R2
   * - hand-over condition of the sizer
     - The loop model runs a sine that rises through the centre and hands
       the median to its mirror image 0° to 60° past the centre, with the
       third input 0.6 V beyond, in both senses, at every corner and with the
       corner's MIM density. The sized point is predicted at 20.2 mV to
       22.0 mV, held to 80 % of the limit.
     - R2
   * - tracking in the case check
     - ``nevsize check`` runs the tracking bench itself on each case's
       netlist, corner, supply, bias and load. In the prediction check
       report of the committed cases all 17 cases agreed within 25 %, with
       ratios of 0.89 to 1.09, including the two 10 nA cases at ss_cold that
       slew (134 mV predicted against 124 mV).
     - R2
   * - MIM at its capacitor corner
     - ss_cold and ff_hot carry high and low R and C. The fit now measures the
       MIM at the kit's typical, high and low capacitor sections (2.00,
       2.23 and 1.78 fF/µm²), and the case check simulates those corners with
       the kit's parameter files. Without it the first point was predicted
       at 52.7 mV at ss_cold while the bench read 82.4 mV.
     - R2

The specification's start-up row asks the next step for a boost that fits
the supply row, and the plan asks for CL near 1 pF. This point stops at
1.57 pF at tt. Three sizing runs on the way, each with the five corners of
the limits file, are recorded below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - run
     - result
   * - 2/20 mirrors under 4/2, pole margin 1.2, MIM 16 µm to 27 µm
     - None of the eight candidates given the full predictions met every
       binding condition. The one with the least shortfall overshot by
       27.4 % at ff_hot, 24.2 % at sf and 21.6 % at tt at the triple tie in
       the loop model, and ngspice gave 27.9 % at ff_hot and 23.1 % at tt
       for it.
   * - the same with the pole margin searched (1.2 to 2.5) and the step
       screen, then with a sieve of 3 on the lowest further pole over ωu
     - The best candidate of the first run missed the supply by 0.4 % and
       the tail column by 33 % (a 17 µm preamplifier tail). With the sieve
       no candidate passed, and the best reached 2.16, because the
       summing-node capacitance with 4/2 upper devices kept the mirror poles
       low.
   * - upper mirror devices 1/1, input width searched, sieve 2.5
     - The sizer chose a 24 × 24 µm MIM with 18.3 % at ff_hot and a 3σ of
       20.0 mV predicted (22.1 mV mean + 3σ measured). A sweep of the
       sizer's candidates and loop model over the same 576 points found none
       with a 20 × 20 µm MIM (CL near 1.2 pF) that met the hard conditions
       and stayed within 20 % at ff_hot, sf and tt. At 22 × 22 µm four
       stayed within 20 % (15 % to 19.2 %), but each needed more supply for
       the same boosted slew (642 nA to 819 nA against 600 nA).

At this point a boost that scales every tail would draw about 600 nA to slew
OUT from 0 V to 2.4 V within 70 µs, so the start-up step has to find a boost
that does not scale the preamplifier tails with the rest, or a smaller
summing-node capacitance.


----------------------------------------------------------------------------
6  Start-up boost
----------------------------------------------------------------------------

The start-up row closes on the schematic with a class-AB slew assist that runs
for a timed interval after EN. The plan's timed boost, which scales the
currents of median3, cannot close it within the supply row at the tracking
point, and a first class-AB assist with a dead zone alone limit-cycled. The
three attempts, the design that was built and the review of the changed plan
are recorded below.

6.1  Attempts
-------------

Each attempt below was worked for the tracking point of section 5 (CL of
1.57 pF at tt and 1.73 pF at ss_cold with high C, Is about 11 nA).

.. list-table::
   :header-rows: 1
   :widths: 26 54 20

   * - attempt
     - result
     - how it was worked
   * - timed boost of every tail (nevsize architecture, section 2.5, as
       first written)
     - One cell against two returns Is to OUT for about 6 Is of supply. A
       boost that slews OUT from 0 V to 2.4 V within 70 µs draws about
       600 nA, and one that keeps the preamplifier tails and scales only the
       steering tails and mirrors reaches b·Is of about 27 nA within 250 nA,
       which still takes about 120 µs for the 1.6 V of one cell against two
       at ss_cold.
     - hand calculation with the sizer's boosted-supply estimate (section 5)
   * - class-AB assist with a dead zone, sensing the preamplifier outputs of
       each cell
     - With three equal inputs at ff_hot the assist acted as a relay and
       limit-cycled about the median with about 80 mV of amplitude until its
       timer ran out, so start-up read the boost length plus about 20 µs.
       Moving the sense pairs to IN and OUT and adding the wake-up kicks gave
       39 µs to 87 µs for cases 2 to 5 at three corners, with the largest
       1 µs supply average at 540 nA to 630 nA, most of it the kick driver
       charging its MIM from VDD within the enable edge.
     - prototype decks outside the project on the schematic netlist, cases 2
       to 5 of the start-up bench, five corners
   * - the built design at the tracking point of section 5
     - settle_us of 75.9 µs to 99.6 µs over the five corners, with the
       largest 1 µs supply average at 233 nA to 242 nA and 272 nA at
       ff_hot
     - ``signoff sim signoff/prefilter.toml startup --schematic`` on commit
       c702309
   * - the same boost, with median3 resized by the sizer once the boost was
       in its model (section 6.2)
     - settle_us of 53.0 µs to 96.1 µs, with the largest 1 µs supply
       average at 234 nA to 249 nA
     - the same command on commit e363f28

The class-A boost is out of reach because of its efficiency, not its length:
the charge of CL × 2.4 V (about 4.2 pC at ss_cold) fits the 90 nA that the
supply row leaves above the enabled supply only if it is delivered with
little waste, as a class-AB output does.

6.2  The built boost
--------------------

One small n-type pair per input (IN against OUT, W/L = 4/2, a self-cascoded
tail of about 3.7 nA) senses where OUT stands. The pairs' drains are summed
into two p-type diodes, UPS for the inputs above OUT and DNS for those below.
An up comparator supplies the deficit of the UPS sum over 1.5 times the DNS
sum and drives six p-type output units that source into OUT through seven
limit units (about 65 nA in all). A down comparator does the same the other
way and drives an n-type output that discharges OUT. Each comparator is idle
while the ratio of the two sums stays within 1.5. One cell against two gives
2, and at rest the ratio is near 1. Every p-type ratio is built from repeated
unit devices, because p-type g5v0d10v5 devices of different widths do not
scale with width in weak inversion in this kit (a 10/4 device carried 2.2
times, not ten times, the current of a 1/4 device at the same gate voltage in
a single-device deck).

A MIM of 5 × 5 µm held at VDD in power-down is discharged by a gated 1.6 nA
after EN. When it falls below the threshold of an n-type device, the boost
ends: the gated line NBA that feeds every boost current is disconnected from
NBIAS and grounded, and both outputs are held off. The timer is emptied
earlier in three ways. Two memories, AME and AMG, are charged by replicas of
the up and down output devices and leak slowly. When both are set, the
assist has reversed, and the timer is dumped at once. When either is set and
both assists are idle, the assist has arrived at the median, and the timer
is emptied through a 16 nA limit on NBA within about 10 µs, so a short pause
of the assist during a run only shortens the timer. AME charges through a
1/4 limit, so that at the start of a slew IDLE falls before AME can open
the dump. The replica of the down output is 2/1 over a 2/2 limit and the
timer latch is 0.42/4, because at 85 °C shorter devices leak more than the
timer's own 1.6 nA. The idle node IDLE is
held up by a copy of the feed diode and pulled down by a mirrored replica of
one up output unit and by a replica of one down output unit. The arrival end
is needed because two inputs close together with the third far away give the
sense sums, at the median, the ratio of one cell against two, so the assist
fires there again and again without reversing. The third end, the idle end,
acts when neither assist fires, so that neither memory is set. A p-type
copy XIC (1/8) of one DNS unit feeds the diode XID (1/4), and XIS (2/4)
sinks twice that current from TM through XII (1/1) while IDLE is high,
1.0 to 1.45 times the current of one DNS unit over the corners. With OUT
near the median DNS carries about half of the sense tails, so the timer
empties two to three times as fast, while on a long rise from below DNS is
empty and the timer keeps its length as the bias wakes. The idle end is
needed because the down output XOD leaks through a G that rests near its
trip at 85 °C and holds OUT about 14 mV below the median while the boost
runs. The inverter that turns TMB
into TMBB is starved by a 1/20 device on PB, so its crossing current at the
end of the boost, which can fall while the assist still draws, stays at
a few nA. In power-down NBIAS is grounded and the bleed line PB is held at
VDD. At enable a MIM of 8.5 × 8.5 µm charged from EN kicks NBIAS part of the
way up, and a MIM of 5 × 5 µm from the inverted EN kicks PB part of the way
down.

With the boost in its loop model the sizer moved median3 to a point with a
lower enabled supply, which leaves more of the row to the up assist: input
devices 20/0.5, steering tails of about 8 nA, 1/20 lower mirror devices, a
22 × 22 µm MIM and a feed of 4.75/4, so the up limit is about 65 nA. The
start-up bench (benches/startup.spice) reads the figures below at this point,
by ``signoff sim signoff/prefilter.toml startup --schematic`` on commit
351c5e2 (short list: cases 3, 4u, 4d, 5u, 5d, 15, 16, 9 to 13, 17 to 21
and 6).

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 16 18 18

   * - corner
     - settle_us
     - worst case
     - supply_max_na
     - charge_100us_pc
     - boost_overshoot_pct
   * - tt
     - 66.8
     - 16
     - 235.6
     - 17.8
     - 6.0
   * - ss_cold
     - 85.7
     - 16
     - 228.8
     - 17.3
     - 142.6
   * - ff_hot
     - 67.7
     - 16
     - 247.7
     - 18.3
     - 50.8
   * - sf
     - 68.1
     - 16
     - 239.3
     - 18.2
     - 4.3
   * - fs
     - 70.5
     - 10
     - 230.9
     - 17.4
     - 20.1

The start-up row holds at every corner over the short list, and the largest
1 µs supply average of median3 stays within 250 nA, by 2.3 nA at ff_hot.
Cases 15 and 16, a rise of OUT from 0 V with drifted lines, read 56.4 µs to
85.7 µs. Cases 9 to 13, with two inputs 25 mV to 100 mV apart, read 33.0 µs
to 70.5 µs (case 10 at fs). Cases 17 to 21, with OUT 50 mV to 100 mV from
the median of two close inputs, read 34.9 µs to 59.3 µs. Case 6, a 20 mV
step on three equal inputs during the boost, overshoots by 143 % at
ss_cold, where the assist acts on the step. The corners of the static,
tracking and step benches read on commit 351c5e2 (``signoff sim`` of
static, track and step, without samples): static error 1.04 mV at most
(ff_hot), tracking error 21.5 mV to 23.8 mV (fs), and the enabled supply
128.1 nA to 134.7 nA. The 40-sample rows hold on commit 1f48951, whose
median cells and mirrors are those of this point: mean + 3σ 20.7 mV and
offset −20.3 mV to 20.3 mV at tt (139.2 nA at most over the samples). The second set of frequencies and
phases of section 5 read 20.2 mV to 23.2 mV on commit e363f28 and was not
run again, because the boost is off while the bench tracks. The tie error
reads 16.7 mV to 20.3 mV.

The full list (``--at full=1``, commit 351c5e2) read 31.6 µs to 54.8 µs
for case 1 (100 ms of power-down, worst at ff_hot) and 33.9 µs to 53.0 µs
for case 2, so the short list holds the worst case of the full list at
every corner but for case 14, which misses the row at ss_cold (122.6 µs) and
sf (127.6 µs) and reads 51.1 µs to 92.9 µs elsewhere (section 6.5, R1).

The case check runs the start-up bench on each case's netlist, corner,
supply, bias and load, without cases 9 to 13 and 17 to 21, and compares
settle_us with the loop model's worst prediction over the same cases. 13 of
17 cases agree within 25 % (prediction check report on commit 351c5e2),
short of the 80 % of the proof, and 9 of the 11 cases of CI agree. In
ff_hot_10na_300ff, ff_hot_15na_500ff and tt_10na_100ff the bench's worst
case is c16, a long rise from drifted lines, which the model reads fast.
The model reads c15 as c3 (tt_10na_100ff: 114.3 µs for c15 against
67.4 µs for c3 in the bench and 63.0 µs for both in the model). At 10 nA
the gate of XIC on DNS slows that rise: c16 of tt_10na_100ff reads
121.1 µs, and 95.1 µs with the four devices of the idle end taken out of
the case's netlist. In ss_cold_30na_300ff the model finds no settling of
c15 and c16 within its window, so the check runs the bench over 300 µs
only, where they have not settled. The misses are listed in
signoff/pending.

6.3  Cases of the review of the changed slew plan
-------------------------------------------------

The cases S1 and S2 of the second review and T1 to T5 of the review of the
changed slew plan are covered as below. The figures are those of section 6.2.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - id
     - how it is covered
     - figure and run
   * - S1, T3
     - Every enable starts from NBIAS at 0 V and PB at VDD, which the
       power-down holds set. Cases 2 to 6 of the start-up bench also start
       every n-type line at 0 V and every p-type line (PB, the clamp line,
       the summing mirrors and the boost's own lines) at VDD, and case 1
       enables after 100 ms of power-down with the lines floating.
     - settle_us at most 85.7 µs over cases 1 to 5, 9 to 13 and 15 to 21
       at every corner (full list, commit 351c5e2), case 1 at most 54.8 µs
       and case 2 at most 53.0 µs.
   * - S2, T5
     - The assist is keyed on the ratio of the sense sums and is gated in
       time. It can act on a 20 mV step at a triple tie during the boost,
       which case 6 of the bench reports, and it is off after the boost.
     - boost_overshoot_pct 4.3 % to 142.6 % (ss_cold).
   * - T1
     - The bench prints the largest 1 µs average of the supply over its
       counted cases from EN to the end of its 300 µs window, boost included.
     - 228.8 nA to 247.7 nA (ff_hot), within 250 nA for median3 alone. The
       supply row itself is read by the supply bench with defect_cmp,
       247.3 nA at most (ff_hot, commit 351c5e2).
   * - T2
     - The boost does not change the currents of the median cells or the
       mirrors, so the poles of nevsize architecture, section 2.4 are those
       of the enabled loop. The assist itself is a relay outside the loop's
       small-signal range, and case 6 reports its overshoot.
     - as for S2
   * - T4
     - The preamplifier tails and bleeds are not boosted, so the gain does
       not change when the boost ends. The bench window runs 300 µs past EN,
       more than twice the longest boost.
     - The arrival, the reversal or the timer ends the boost within about
       150 µs at every corner, so a glitch at its end falls inside the
       window and is counted.

6.4  Review of the changed start-up plan
----------------------------------------

The changed plan (nevsize architecture, section 2.5, as the boost of section
6.2 with its sizes) was given to one fresh reviewer together with the user's
request and nothing else. The reviewer worked the cases below by hand and
with small decks of the kit's models, and found the items listed at the end
plausible (the dead zone is wider than the 10 mV band at rest at every
temperature, and the held-off outputs leak under 0.1 nA after the boost).

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - id
     - failing case
     - severity
     - disposition
   * - B1
     - Logic fed from nA-slewing nodes draws crowbar current: a plain 1/0.5
       inverter on the timer node averaged 22 µA to 64 µA over 1 µs in the
       reviewer's deck.
     - high
     - Built without plain inverters on slow nodes: the timer detector is
       an n-type device against a PB-starved pull-up and latches, its
       inverse is PB-starved, and the enable inverter is 0.42/20. Every
       logic node is held at a rail in power-down and after the boost. The
       bench's supply figure covers the end of the boost (section 6.2).
   * - B2
     - At ss_cold the kick leaves NBIAS 0.33 V short, NBIAS then needs
       about 24 µs, and wake-up, slew and finish add up to about 95 µs.
     - high
     - Confirmed at the first point: 99.6 µs at ss_cold. At the resized
       point ss_cold reads 76.4 µs (section 6.2).
   * - B3
     - The dead-zone ratio of 1.5 sits close to the ratio of 2 of one cell
       against two. With 1/4 units (σ of the ratio 15 % to 19 %) a
       comparator misses the one-against-two case in 1.4 % to 4 % of
       samples, and OUT then slews at Is alone.
     - high
     - Open. A 10-sample Monte Carlo of the start-up bench at tt
       (``--samples 10 --corner tt``, commit 1f48951) read case 5u at
       52.8 µs to 65.1 µs, case 5d at 44.2 µs to 51.4 µs and the largest
       1 µs supply average at 227.9 nA to 261.8 nA. Cases 3, 4u, 4d and 9
       to 13 read the full window in some samples because the static offset
       of those samples exceeds the 10 mV band of the bench, so the run does
       not separate a missed assist from the offset. Listed in
       signoff/pending.
   * - B4
     - The boost adds 81 nA to 93 nA to 152 nA to 159 nA, so the supply
       during the up slew reaches 233 nA to 252 nA with no margin.
     - medium
     - Confirmed at the first point: 272 nA at ff_hot. The resized point
       reads 246.6 nA at ff_hot, 3.4 nA of margin (section 6.2).
   * - B5
     - The NBIAS kick takes 0.38 pC to 0.47 pC from EN at each rising edge,
       which a driver on VDD would add to the first microsecond.
     - medium
     - Open. The bench counts the current of VDD only. The EN input charge
       is stated in the port table of the datasheet step.
   * - B6
     - The kick is partly lost if NBIAS is released by the inverted EN after
       the kick: 0.35 V or 0.27 V instead of 0.45 V at ss_cold.
     - medium
     - Built so: the kick MIM is driven from a node that follows EN only
       after the inverted EN has fallen, so NBIAS is released first.
   * - B7
     - The down limit (20/1 on NBA, 97 nA to 289 nA) is far larger than the
       up limit, so the relay overshoots further downwards.
     - low
     - Kept. A 6/1 limit made case 4d longer at four corners in prototype
       decks. Case 6 reports the overshoot.
   * - B8
     - Without a reversal the boost ends after 116 µs to 165 µs, past the
       100 µs of the row, and C(VDD − VTn)/I understates the length.
     - low
     - The bench window runs 300 µs past EN and counts a glitch at the end.
       The model uses the detector's trip level.

The reviewer did not check the limit-cycle amplitude, spurious latch sets
during the NBIAS rise, the case-6 step, charge injection at the end of the
boost, the PB kick or any Monte Carlo run.

6.5  Review of the arrival end
------------------------------

The end at the first arrival of section 6.2 was added for case A1 below.
The changed plan (section 6.2 with its netlist and the cases of the start-up
bench) was given to one fresh reviewer together with the user's request and
nothing else. The reviewer worked the cases below with decks of the kit's
models, including three tt_mm seeds and the crossings of section 8.2.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - id
     - failing case
     - severity
     - disposition
   * - A1
     - Two inputs 25 mV to 50 mV apart, the third far: the assist fires at
       the median without reversing, start-up up to 156 µs (fs).
     - high
     - Ends at the first arrival (section 6.2), start-up bench cases 9 to 13.
   * - R1
     - OUT above every input, two of them close: (0.8, 1.475, 1.5) from
       2.5 V. UPS wakes late from VDD, the down assist undershoots by about
       0.6 V, the boost ends and the main loop climbs back, 107.3 µs at tt
       and 127.3 µs at ss_cold.
     - high
     - Open. Case 14 of the start-up bench, in its full list only, reads
       92.9 µs at tt, 122.6 µs at ss_cold and 127.6 µs at sf (``--at
       full=1``, commit 351c5e2). Listed in signoff/pending.
   * - R2
     - Two inputs equal at the median and the third far, (1.2, 1.5, 1.5):
       OUT ends 17.6 mV from the median at tt. Case 11 ends 10.4 mV off at
       ss, 85 °C, 3.0 V, so its start-up reads the whole window there.
     - high
     - The static error of the median cells near a tie, which the tie row
       holds (missed, signoff/pending), not a fault of the boost.
   * - R3
     - The 1 µs supply average, IREF included, reads 253.7 nA for case 5u at
       ff, 85 °C, 3.0 V with high C, and 251.4 nA for (1.2, 1.475, 1.5)
       from 2.4 V at ff_hot.
     - medium
     - Open, listed in signoff/pending. The cases of the benches read
       247.7 nA at most at ff_hot (section 6.2).
   * - X1
     - (0.8, 2.45, 2.5) from 0 V, lines drifted: the dump empties TM as the
       assist starts, and XTL and XRN leak at 85 °C. 114 µs at sf, −40 °C,
       3.0 V.
     - medium
     - Mended (section 6.2), cases 15 and 16.
   * - X2
     - (0.8, 2.45, 2.5) from 2.40 V: no assist fires, and the XOD leak holds
       OUT 13.8 mV low until the timer ends, 104 µs at ff_hot.
     - medium
     - Mended by the idle end (section 6.2), cases 17 to 21.

Cases X1 and X2 were found after the review, X1 at the crossings of section
8.2.

The reviewer found no memory set in the wrong direction before a slew, and
no leakage path in power-down above 2.5 nA. Cases 1, 3 and 6, defect_cmp,
extraction and the 40-sample Monte Carlo were not run in the review.


6.6  Review of the idle end
--------------------------

The changed plan (section 6.2 with its numeric netlists and the start-up
bench, at a feed of 4.8/4) was given to one fresh reviewer together with the
user's request and nothing else. The reviewer ran the bench with the kit's
corner files at the five corners and twelve crossings, each with the idle
end and with the gate of XII tied to VSS, seven mismatch draws, a DC deck of
the copy ratio and a power-down deck. Every failing case below fails in the
same way with the idle end cut, and where the idle end changed a result it
shortened start-up but for one case at sf, 4.6 µs longer and within the
row.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - id
     - failing case
     - severity
     - disposition
   * - I1
     - Case 14 at ss_cold (121.7 µs), sf (127.3 µs) and six crossings
       (104.7 µs to 152.9 µs, sf, −40 °C, 3.0 V).
     - high
     - Open, case R1 of section 6.5, listed in signoff/pending.
   * - I2
     - A pause of the up assist on a long rise is read as an arrival. Case 3
       at sf, 85 °C, 3.0 V stops at OUT 0.76 V and reads 243.4 µs. The tt_mm
       draw of seed 1 reads 274.2 µs for case 4u, with the timer empty at
       34 µs and OUT 1.15 V low.
     - high
     - Open, listed in signoff/pending. Neither the crossing nor the draw
       is in a bench.
   * - I3
     - Under mismatch the static offset alone leaves OUT outside the 10 mV
       band in most cases (tt_mm seed 2, sf_mm seed 4).
     - high
     - Open, part of the start-up Monte Carlo miss in signoff/pending.
   * - I4
     - The reviewer's decks read 251.2 nA for cases 15 and 16 at ff_hot and
       252.8 nA at ff, −40 °C, 3.6 V, with defect_cmp off.
     - high
     - Open. The start-up bench reads 247.7 nA and less there through
       ``signoff sim`` (section 8.2), and the difference was not traced.
       Listed with R3 in signoff/pending.
   * - I5
     - With defect_cmp enabled together with median3 (case 8, counted), the
       largest 1 µs supply average reads 278.4 nA at tt and 292.6 nA at
       ff_hot. Case 7, in the recommended order, reads 248.5 nA at ff_hot.
     - high
     - Open, listed in signoff/pending. The recommended enable order of
       defect_cmp avoids it.
   * - I6
     - Case 7 at ff_hot: the EN edge of defect_cmp at 100 µs moves OUT to
       −12.2 mV, so OUT leaves the band until 104.5 µs.
     - medium
     - Open, case D9 of section 7.1, listed in signoff/pending.
   * - I7
     - Cases 11, 20 and 21 end 10.4 mV to 10.7 mV from the median at ss,
       85 °C, 3.0 V with high R and C, and at fs, 85 °C, 3.0 V and 3.3 V.
     - medium
     - The static error near a tie (R2), listed in signoff/pending.
   * - I8
     - XIC adds 5.4 nA to 6.1 nA to the 1 µs supply average of cases 1, 2
       and 17 while no assist fires, and about 1 nA where the assist runs.
     - low
     - Within the supply row. Power-down moves by 0.01 nA.
   * - I9
     - XIS carries 1.04 to 1.45 times one DNS unit, not the one unit first
       planned, most at ss_cold.
     - low
     - The text of section 6.2 gives the measured range. No failing case.
   * - I10
     - After a real power-down IC rests at 0.31 V and DNS at 2.73 V, not at
       the 0 V and VDD of the bench's drift state.
     - low
     - Case 1 starts from the real state and reads 32.9 µs to 61.8 µs.

The reviewer did not run a short power-down before a new enable, case 1 at
fs and at the crossings, case 6, case 14 under mismatch, the 40-sample Monte
Carlo, the sf and fs crossings with high or low R and C, the static,
tracking and defect_cmp benches, layout or extraction.


----------------------------------------------------------------------------
7  defect_cmp
----------------------------------------------------------------------------

defect_cmp was built as a schematic sized by nevsize (defect_cmp, sections 2
and 3). Its first version pulled A to VSS and B to VDD in power-down, so
14 µA flowed from B through both input devices into A (9.9 µA to 18 µA in
the supply and powerdown benches). In the built version EN low pulls A, B
and T to VDD, and a blanking timer with a replica of the mirror diode holds B
at VDD after EN until A has settled. The figures of the schematic are in
defect_cmp, section 4. powerdown_current and supply_current are met on the
schematic at every corner.

7.1  Review of the built comparator
-----------------------------------

The comparator's document (defect_cmp, sections 1 to 3 as they stood) and
its numeric netlist were given to one fresh reviewer together with the
user's request and nothing else. The reviewer worked the cases below by hand
and with decks of the kit's models, with NBIAS from a 10/4 diode at 20 nA and
200 fF on OUT. The dispositions were run on the sized design with the
reviewer's decks unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - id
     - failing case
     - severity
     - disposition
   * - D1
     - The pairs lose headroom at the top of the input range at 3.0 V. With
       the 12/20 mirror and every input at 2.5 V, OUT stayed high over the
       whole sweep at sf, −40 °C, and the trip error was −118 mV at ss,
       85 °C and −144.5 mV with REFP at 2.5 V at sf, 85 °C.
     - high
     - Fixed. The mirror is 40/4, and ``nevsize size`` holds 150 mV of
       VDS at the top of the range at every corner (162 mV predicted at
       ss_cold, 166 mV in ngspice, tests/test_comparator.py). The four
       failing cases read +2.1 mV, −2.1 mV, −8.3 mV and −11.5 mV (sf,
       85 °C, 3.0 V, every input at 2.5 V). The cmp_offset bench prints
       top_error_mv, −2.25 mV to −1.35 mV at the five corners.
   * - D2
     - At a 300 mV threshold both pairs are almost fully steered (tail
       current times R about 125 mV), so the trip follows the tail ratio.
       A 40-sample tt_mm run gave σ = 25.0 mV and 8 of 40 samples outside
       ±30 mV. The document claimed linearity over ±350 mV.
     - medium
     - Open, and the claim is withdrawn. The stretch row cmp_threshold
       reads the corners only (7.95 mV to 18.15 mV, met). A linear pair at
       300 mV needs about five times the resistor length. Listed in
       signoff/pending.
   * - D3
     - The offset misses the stretch row, 3σ of 23.7 mV over 40 samples,
       with a systematic part of −3.3 mV to −5.1 mV.
     - medium
     - Open. The 40/4 mirror took the systematic part to −1.45 mV to
       −0.85 mV, but σ rose to 9.66 mV (mean ± 3σ of −29.0 mV to 29.0 mV)
       because the mirror works at a higher gm/ID. The stretch row stays
       printed as missed.
   * - D4
     - Every edge of OUT draws a crowbar current in the inverter and the
       driver, as X crosses the inverter threshold at a few nA. The 1 µs
       supply average was 1.2 µA to 5.1 µA at the edges, and the 200 fF
       load alone takes 0.66 pC.
     - high
     - Open. On the sized design the edges read 1.2 µA to 7.5 µA. A
       1 µs average within the supply row at an edge of OUT would need an
       edge of about 11 µs or more, because of the load charge alone. The
       supply bench holds the static triples and the start-up, where OUT
       does not switch. Listed in signoff/pending.
   * - D5
     - The EN edges draw supply peaks: 290 nA as a 1 µs average at
       enable (ff, 85 °C, 3.6 V) and 0.66 µA to 1.71 µA at disable.
     - medium
     - Fixed at enable: the enable inverter is 0.42/20, and the comparator
       adds 37 nA to 63 nA at its enable. The supply bench now raises EN of
       defect_cmp in its start-up runs, and the cluster reads 249.0 nA at
       most. At disable 0.3 pC is drawn (159 nA to 618 nA over 1 µs), at
       the end of the frame.
   * - D6
     - The tails are L = 2 copies of an L = 4 diode and draw more than the
       60 nA of the comparator at a crossing: 62.1 nA at sf, −40 °C, 3.0 V
       (69.9 nA with the flag high).
     - medium
     - Open. The five corners read 40 nA to 60 nA predicted. The supply
       bench was not run at this crossing (section 8.2), so the case is
       listed in signoff/pending.
   * - D7
     - The delay misses the stretch row because B slews about 0.8 V on
       about 1 nA.
     - low
     - Open. The 40/4 mirror made it longer: 36.2 µs to 44.5 µs in the
       cmp_delay bench, on the rising flag at a zero threshold. The falling
       flag and larger thresholds are slower and also miss. The stretch row
       stays printed as missed.
   * - D8
     - TB was released before A was within 1 mV in every case (ratio 0.72
       to 0.92), and A settled in 46.6 µs to 101.1 µs.
     - low
     - The settling measured there ends after B is released, because B
       then disturbs A through the mirror, so it comes after the release by
       construction. No false flag was seen 5 mV or 20 mV below the trip at
       six corners. The timer margin was raised from 1.3 to 2.2 of the
       flat-input settling, which nevsize predicts within 10 % of ngspice at
       tt (tests/test_comparator.py).
   * - D9
     - The EN edge kicks NBIAS through the Cgd of the tails, +59 mV with
       the diode alone.
     - low
     - Open. With median3 on NBIAS the kick is 15 mV to 19 mV and moves
       median3's OUT out of its 10 mV band for some µs, so OUT is valid
       again only some µs after EN of defect_cmp. The claim that EN does
       not kick NBIAS is withdrawn.
   * - D10
     - With NBIAS grounded while EN is high, X drifts through the inverter
       threshold, OUT toggles and the supply reaches microamperes.
     - low
     - Open. The enable order of defect_cmp, section 3, forbids it, and
       the document now says what happens.
   * - D11
     - The hysteresis is 0.86 mV, not below 0.1 mV as claimed.
     - low
     - The claim is corrected.

The reviewer found no fault in power-down (at most 0.11 nA at 85 °C with
NBIAS grounded), in the absence of a false flag at enable, or at the bottom
of the input range at ss, −40 °C, 3.0 V (−3.3 mV at a zero threshold).


----------------------------------------------------------------------------
8  Step bench, crossings and faults of median3
----------------------------------------------------------------------------

8.1  Step bench
---------------

The step bench steps the median of separated inputs (0.9 V, 1.65 V and 2.4 V
between 0.8 V and 2.5 V) and a triple tie at the same three levels by 20 mV
up and back, and a triple tie from 0.9 V to 2.4 V and back. overshoot_pct
and settle_us (1 % band) are the worst over the 20 mV steps, and
large_overshoot_mv is printed for the large step. Its readings were held
against a second-order stand-in whose overshoot and settling follow from its
damping (tests/test_step_bench.py).

The table below gives the bench on the schematic, read with ``signoff sim
signoff/prefilter.toml step --schematic`` on commit 7784a3f. The triple tie
overshoots most at every corner, and separated inputs do not overshoot.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - overshoot
     - case
     - 1 % settling
     - large step
   * - tt
     - 16.9 %
     - tie at 0.9 V
     - 22.0 µs
     - 22.0 mV
   * - ss_cold
     - 11.9 %
     - tie at 0.9 V
     - 23.6 µs
     - 14.2 mV
   * - ff_hot
     - 21.5 %, missed
     - tie at 0.9 V
     - 19.8 µs
     - 29.7 mV
   * - sf
     - 18.6 %
     - tie at 0.9 V
     - 20.2 µs
     - 17.2 mV
   * - fs
     - 13.4 %
     - tie at 0.9 V
     - 25.0 µs
     - 24.7 mV

The loop model of nevsize predicts 19.65 % at ff_hot, 9 % below the bench.
One attempt was made to close the row with the sizer's own conditions: the
predicted overshoot was held to 90 % of the limit. The sizer then moved the
steering tail from 4 µm to 4.5 µm and the MIM from 22 µm to 24 µm, and the
schematic read 19.9 % at ff_hot, but the supply row read 251.8 nA at ff_hot
(largest 1 µs average of the start-up) and start-up 98.1 µs, so the point
was not kept. The row stays on signoff/pending with 21.5 %. The tie row moves
the point of median3 in any case (signoff/pending), and the step row is
closed together with it.

8.2  Crossings
--------------

The shortest benches were run once, outside CI, at the crossings that the
specification's ranges allow, with
``signoff sim CONFIG BENCH --schematic --corner NAME --samples 0``, where
CONFIG is the project's configuration with the nine corners below added.
The start-up and supply columns come from the start-up bench with its short
list on commit 351c5e2, and the other columns from commit eba28ae, whose
median cells and comparator are the same. The table below gives the figures that
matter at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - crossing
     - static error
     - tie error
     - start-up
     - 1 µs supply
     - defect_cmp trip error at 300 mV
   * - ss, −40 °C, 3.6 V, R and C high
     - 0.80 mV
     - 15.2 mV
     - 77.3 µs
     - 233.9 nA
     - 17.7 mV
   * - ff, 85 °C, 3.0 V, R and C low
     - 1.30 mV
     - 22.8 mV
     - 64.4 µs
     - 242.2 nA
     - 7.1 mV
   * - ss, −40 °C, 3.0 V, R and C low
     - 1.01 mV
     - 16.7 mV
     - 78.1 µs
     - 227.9 nA
     - 31.7 mV
   * - ff, 85 °C, 3.6 V, R and C high
     - 1.04 mV
     - 20.3 mV
     - 71.5 µs
     - 284.4 nA, missed
     - 8.1 mV
   * - sf, −40 °C, 3.0 V
     - 1.12 mV
     - 17.2 mV
     - 87.2 µs
     - 240.6 nA
     - bench failed
   * - ss, 85 °C, 3.0 V
     - 1.33 mV
     - 24.7 mV
     - whole window (cases 11, 20 and 21)
     - 232.9 nA
     - 5.7 mV
   * - sf, 85 °C, 3.6 V
     - not run
     - not run
     - 68.0 µs
     - 245.7 nA
     - not run
   * - ff, −40 °C, 3.6 V
     - not run
     - not run
     - 70.7 µs
     - 247.4 nA
     - not run
   * - fs, −40 °C, 3.0 V
     - not run
     - not run
     - 79.1 µs
     - 223.0 nA
     - not run

Fast transistors at 85 °C with high R and C break median3's supply row
during start-up: the largest 1 µs average reads 284.4 nA, because the higher
MIM capacitance lengthens the assist. At ss, 85 °C, 3.0 V, cases 11, 20 and
21 (inputs 1.2 V and 1.225 V with 1.5 V) end more than 10 mV from the
median, which is the static error near a tie (review case R2 of section
6.5), so their start-up reads the whole window. Both are listed on signoff/pending, as is the cmp_offset bench at
sf, −40 °C, 3.0 V, whose fine
search found no rising crossing near INP = 2.7 V (the trip read there lies
above the input range, where defect_cmp's hold gives a wider hysteresis). The
trip error at 300 mV of 31.7 mV at ss, −40 °C with low R and C is a stretch
figure. The tie error misses at every crossing, as at every corner. Every
other figure in the table holds its row. The crossing sf, 85 °C, 3.6 V was
added for case X1 and the crossings ff, −40 °C, 3.6 V and fs, −40 °C, 3.0 V
for case X2 of section 6.5, and only the start-up bench was run there.
Cases 15 and 16 read 77.9 µs and 87.2 µs at sf, −40 °C, 3.0 V, and cases
17 to 21 read 30.7 µs to 63.1 µs at every crossing of the table but ss,
85 °C, 3.0 V, where cases 17 to 19 read 42.3 µs to 44.0 µs.

8.3  Faults
-----------

The two faults of the specification that concern median3's circuit are
patches of design/median3.sch that the sign-off applies to a copy, with
``make netlists`` as their build. Both are caught by the static error row on
the schematic, in ``signoff run signoff/prefilter.toml --only faults`` on
commit eba28ae.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - fault
     - patch
     - caught by
   * - mirror_ratio_doubled
     - the output leg of the UP summing mirror (XMU1B and XMU2B) drawn twice
       as wide
     - static error 12.2 mV at ff_hot
   * - output_bias_short
     - a kit poly resistor of about 3 kΩ between OUT and NBIAS
     - static error 2.8 V to 6.5 V at every corner
