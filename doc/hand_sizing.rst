..
   ----------------------------------------------------------------------------
   hand_sizing.rst  hand sizes of median3 before the sizer
   ----------------------------------------------------------------------------

=====================
median3 Hand Sizing
=====================

This note gives the hand sizing of the first median3 point, from which the
devices outside the search of nevsize keep their sizes. The calculation
follows the budgets of the nevsize architecture (section 2) at 3.3 V, 27 °C
and the tt corner. It uses the slope factors of the architecture's device
table (n = 1.9 to 2.2 for nfet_g5v0d10v5, 1.77 for pfet_g5v0d10v5),
UT = 25.9 mV and the mismatch coefficients of the same section (12 mV·µm
n-type, 20 mV·µm p-type).

design/params/median3.spice is written by ``nevsize size``. At commit 6172423
its default design differed from the hand point only in the bleed reference
(2.25 µm instead of 2.2 µm). The sizer has since moved to tables with a width
axis and to the tracking point of section 7, which change the sized design.
The present sizes and predictions are in the median3 sizing report, and the
rows that are not met yet stand in the pending list of the sign-off.


----------------------------------------------------------------------------
1  Topology
----------------------------------------------------------------------------

Each median cell holds a preamplifier and a current-steering pair. The
preamplifier is an n-type pair (VK against OUT) with p-type diode loads, each
shunted by a p-type bleed source. A p-type clamp device joins the two
preamplifier outputs A1 and A2, and its gate sits on VCL, two p-type diodes
below VDD. The steering pair takes its gates from A1 and A2 and returns its
drains to the summing nodes UP and DN.

The median3 level contains three cells, the bias devices, two p-type summing
mirrors (UP to OUT, DN to the n-type diode NM), the n-type mirror from NM to
OUT and a MIM capacitor on OUT. Every mirror leg is a 2/20 device under a 4/2
device with a common gate (a self-cascode). Every branch to VSS passes through
an n-type EN switch, and a pass device from IBIAS to NBIAS opens with EN, so
that NBIAS is left charged in power-down.


----------------------------------------------------------------------------
2  Currents
----------------------------------------------------------------------------

IBIAS (20 nA) flows into a diode-connected 10/4 device, and every tail mirrors
it by width at L = 4 µm. The branch currents follow in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - branch
     - device
     - current
     - ratio to IBIAS
   * - bias reference
     - 10/4
     - 20 nA
     - 1
   * - preamplifier tail, each cell
     - 6/4
     - 12 nA
     - 0.6
   * - steering tail, each cell
     - 4.5/4
     - 9 nA
     - 0.45
   * - bleed reference
     - 2.2/4
     - 4.4 nA
     - 0.22
   * - clamp stack
     - 1/4
     - 2 nA
     - 0.1

The summing mirrors carry the steering current, 3Is = 27 nA in all, and their
two outputs add 13.5 nA each with one cell balanced and two saturated. The sum
is 20 + 36 + 27 + 4.4 + 2 + 27 = 116 nA for median3 with its bias source, which
leaves 134 nA of the specification's 250 nA for defect_cmp.


----------------------------------------------------------------------------
3  Preamplifier
----------------------------------------------------------------------------

The input devices are 50/0.5 (two 25/0.5 halves for the common-centroid quad),
because at 0.8 V input, ss and −40 °C a W/L near 100 keeps VGS low enough to
leave the tail above 4UT (architecture, section 2.8). At 6 nA a side they run
in deep weak inversion, gm = 6 nA/(1.9 · 25.9 mV) = 122 nS.

The bleed sources are 2/16 devices that mirror the 4.4 nA bleed reference, so
a diode load carries 6 − 4.4 = 1.6 nA at balance, gm = 1.6 nA/(1.77 · 25.9 mV)
= 35 nS. The preamplifier gain is A = 122/35 = 3.5 before the clamp, which
also conducts a little at balance and lowers A towards 3.

The bleed sets the largest preamplifier offset term. A 2/16 p-type device has
σ(ΔVT) = 20 mV·µm/√32 µm² = 3.5 mV, that is 7.7 % of 4.4 nA, and 0.34 nA
divided by gm of the input device gives 2.8 mV at the input.

The clamp is a 0.42/4 p-type device between A1 and A2 with its gate on VCL.
VCL is two 6/1 diodes at 2 nA below VDD, low in current density, while the
clamp and the loads run dense, so the clamp starts to conduct the bleed
current once the high side of a saturated cell stands about 2a above the
balance level. Both sides of the clamp are p-type, so the limit follows the
p-type threshold at every corner.


----------------------------------------------------------------------------
4  Steering pair, load and compensation
----------------------------------------------------------------------------

The steering pair is 4/1 with a 9 nA tail, gm,s = Is/a = 9 nA/115 mV = 78 nS.
OUT carries the 200 fF load, the OUT-side gates of the three preamplifiers
(about 45 fF each) and a 30 × 30 µm MIM capacitor of 1.8 pF, so CL is about
2.1 pF. In a flat region (k = 3) the loop bandwidth is
ωu = 3 · 3.5 · 78 nS/2.1 pF = 0.39 Mrad/s.

The pole conditions of the architecture (section 2.4) hold at this point. The
preamplifier condition reads Ipre/Is = 1.33 against 6A²·Cpre/CL = 6 · 12.3 ·
25 fF/2.1 pF = 0.88. The mirror condition asks for Cm ≤ CL/(3A) = 200 fF, and
two 2/20 gates with their 4/2 cascodes come to about 170 fF on UP or DN.


----------------------------------------------------------------------------
5  Known shortfalls of the hand point
----------------------------------------------------------------------------

The slew rate is Is/CL = 9 nA/2.1 pF = 4.3 V/ms. It covers the 3.14 V/ms of a
1 Vpp sine at 1 kHz, but not the 6.3 V/ms at which two inputs part at a
crossing, and a 1.5 V start-up slew takes about 350 µs against the 100 µs of
the specification. The start-up boost that closes this is not built yet
(pending list of the sign-off, unbuilt:part:slew_boost).

The self-cascode mirrors have a 2/20 lower device, whose ratio σ is about
4.4 % at 13.5 nA (architecture, section 2.1). The resulting offset,
1.5 · 0.044 · 115 mV/3.5 = 2.2 mV σ for one mirror, enters the Monte Carlo
rows of the static bench in section 6.


----------------------------------------------------------------------------
6  Static results on the schematic
----------------------------------------------------------------------------

The static testbench runs at the five corners of the limits file and over 40
mismatch samples at tt. Its figures for two designs are listed below. The hand
point (bleed reference 2.2 µm) was run by ``signoff sim signoff/prefilter.toml
static --schematic`` on the hand parameter file, which the repository held
until commit d6f60af replaced it with the first sizing. The sized column is
the default design of commit 6172423, run by the CI sign-off
(``signoff run signoff/prefilter.toml``) at that commit. Both sets of figures
are given as they stood in this note at commit 6172423.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 14 24

   * - figure
     - hand point
     - sized at 6172423
     - limit
     - where
   * - error_mv
     - 3.47 mV
     - 3.38 mV
     - 10 mV
     - worst corner, ss_cold
   * - error_mv, mean + 3σ
     - 19.9 mV
     - 19.3 mV
     - 25 mV
     - tt, 40 samples
   * - offset_mv, mean ± 3σ
     - −18.1 mV to 18.2 mV
     - −17.5 mV to 17.7 mV
     - ±25 mV
     - tt, 40 samples
   * - tie_error_mv
     - 21.1 mV
     - 20.2 mV
     - 10 mV (stretch)
     - worst corner, fs

The hand point gives 0.93 mV of static error at tt. The tie error is the
0.55a/A offset of section 2.2 of the architecture with A near 3, and it misses
the stretch row. Both designs are older than the sizer's width tables, and
neither column describes the present sized design. The layout of median3 is
not drawn yet, so none of these rows is signed off after extraction.


----------------------------------------------------------------------------
7  Tracking point
----------------------------------------------------------------------------

The first sized point slewed at Is/CL = 7.8 nA/2.2 pF, about 3.5 V/ms at tt
and 3.0 V/ms at ss_cold with that corner's high MIM density, against the
3.30 V/ms of a 1 Vpp sine at 1050 Hz. The tracking bench read 82.4 mV at
ss_cold and 43.0 mV at tt on it (``signoff sim signoff/prefilter.toml track
--schematic`` on the tree of commit 5545039 with the bench added), against
50 mV. The present point raises the steering tail to about 11 nA and lowers
the MIM to 24 × 24 µm. Its figures from ``nevsize predict`` at commit ef0d24f
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - fs
   * - Is, Ipre
     - 10.9 nA, 20.5 nA
     - 10.5 nA, 20.3 nA
     - 11.1 nA, 20.6 nA
     - 10.6 nA, 20.5 nA
   * - A, a
     - 2.48, 99 mV
     - 2.36, 80 mV
     - 2.58, 116 mV
     - 2.31, 99 mV
   * - CL, Cm
     - 1.57 pF, 106 fF
     - 1.73 pF, 105 fF
     - 1.42 pF, 106 fF
     - 1.57 pF, 106 fF
   * - Is/CL
     - 6.9 V/ms
     - 6.0 V/ms
     - 7.8 V/ms
     - 6.8 V/ms
   * - supply of median3
     - 155 nA
     - 151 nA
     - 157 nA
     - 153 nA

With one cell balanced the loop follows a ramp of slope s with a lag of
s/ωu = s·a·CL/(A·Is). At tt and 3.30 V/ms this is
3.30 V/ms · 99 mV · 1.57 pF/(2.48 · 10.9 nA) = 19.0 mV. Where two inputs
cross, the two cells are momentarily tied and OUT stands off by the tie error
as well (20 mV at tt), so a hand-over should read between 19 mV and 39 mV.
The bench reads 22.5 mV at tt, inside that range, and the loop model's
hand-over figure is 20.7 mV. The slew rate now stays at least 1.8 times above
the steepest input slope at every corner, so no corner slews.

7.1  Tracking bench
-------------------

The tracking bench was run at the five corners with its own stimulus and with
a second set of frequencies and phases (1030 Hz, 970 Hz and 1090 Hz at 0°,
120° and 240°, window 0.2 ms to 3.2 ms), by ``signoff sim
signoff/prefilter.toml track --schematic`` on commit ef0d24f, the second set
with ``--at f1=1030 --at f2=970 --at f3=1090 --at ph1=0 --at ph2=120 --at
ph3=240 --at window_start=0.2m --at window_stop=3.2m``. The figures are
listed below with the loop model's prediction for the bench's own stimulus.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - bench stimulus
     - second set
     - predicted
     - limit
   * - tt
     - 22.5 mV
     - 21.3 mV
     - 20.5 mV
     - 50 mV
   * - ss_cold
     - 21.6 mV
     - 20.1 mV
     - 19.9 mV
     - 50 mV
   * - ff_hot
     - 23.4 mV
     - 23.5 mV
     - 22.1 mV
     - 50 mV
   * - sf
     - 22.0 mV
     - 20.9 mV
     - 20.0 mV
     - 50 mV
   * - fs
     - 24.0 mV
     - 22.5 mV
     - 21.6 mV
     - 50 mV

7.2  Static rows at the tracking point
--------------------------------------

The static bench was run again on commit ef0d24f by ``signoff sim
signoff/prefilter.toml static --schematic``. Every binding row that held on
the first sized point still holds, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 26 16 24

   * - figure
     - tracking point
     - limit
     - where
   * - error_mv
     - 1.49 mV
     - 10 mV
     - worst corner, fs
   * - error_mv, mean + 3σ
     - 22.1 mV
     - 25 mV
     - tt, 40 samples
   * - offset_mv, mean ± 3σ
     - −20.5 mV to 20.1 mV
     - ±25 mV
     - tt, 40 samples
   * - tie_error_mv
     - 24.6 mV
     - 10 mV (stretch)
     - worst corner, ff_hot
   * - supply_na, median3 with IBIAS
     - 158.7 nA
     - 190 nA (250 nA less 60 nA for defect_cmp)
     - worst corner, ff_hot

The supply figure is the largest current from VDD over the static triples,
IBIAS included. The same run read 152.4 nA (ss_cold) to 158.7 nA (ff_hot) at
the corners and at most 165.1 nA over the 40 mismatch samples at tt. The
predictor gives 151 nA to 157 nA at the corners.

The offset σ over the 40 samples is 6.78 mV against the predicted 6.65 mV.
The Monte Carlo rows have less margin than before (22.1 mV against 19.3 mV)
because the lower mirror devices shrank from 2/20 to 1.5/20 to keep the
mirror poles above the loop bandwidth at the smaller CL. The tie error grew
with the lower gain A and stays a missed stretch row.

7.3  Load and the start-up boost
--------------------------------

The start-up boost of the next step asks for CL near 1 pF. This point stops
at 1.57 pF because a smaller MIM moves the loop bandwidth at a triple tie up
to the mirror poles. A sweep of the sizer's 576 candidates found none with a
20 × 20 µm MIM (CL near 1.2 pF) that kept the loop model's triple-tie step
overshoot within 20 % at ff_hot, sf and tt with the hard conditions met. At
22 × 22 µm four did, but each needed more supply for the same boosted slew.
The runs that led here are recorded in Prefilter Design Review, section 5.
A boost that scales every tail to slew OUT from 0 V to 2.4 V within 70 µs
would draw about 600 nA at this point, against the 250 nA of the supply row,
so the boost cannot simply scale every current of median3.


----------------------------------------------------------------------------
8  Start-up boost
----------------------------------------------------------------------------

The boost is a class-AB slew assist at the median3 level, described in
Prefilter Design Review, section 6.2. Its sizes were set by hand on the
schematic with prototype decks at the tracking point of section 7 and are the
fixed values of the sizer's boost groups, except the feed, which the sizer
sets. The table below gives the reasoning for each group.

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - group
     - size
     - reason
   * - sense pairs
     - 4/2, tail 4/8 under 4/1
     - A tail near 3.7 nA (IBIAS × 0.19) makes the deficit of one cell
       against two about 1.8 nA, which moves the comparator nodes within a
       few microseconds. The self-cascode keeps the tails equal although the
       tail node of a pair at a 0.8 V input sits near 0.4 V and that of a
       pair at 2.5 V near 2 V.
   * - sense mirrors
     - units 1/4, ratio 3 : 2
     - The dead-zone ratio of 1.5 lies between 1 at rest and 2 for one cell
       against two. Units keep the p-type ratios exact.
   * - up output and limit
     - six 1/0.5 units, seven 1/1 limit units, feed sized
     - The limit is what the supply row leaves above the enabled supply and
       the boost's own branches at the worst corner. It was about 45 nA
       (feed 3/4) at the tracking point and is about 65 nA (feed 4.75/4) at
       the resized point below.
   * - down output and limit
     - 8/0.5 over 20/1
     - The down assist draws no supply, so its limit is set well above the
       up limit.
   * - timer
     - MIM 5 × 5 µm, sink 0.8/4
     - About 90 µs to 150 µs over the corners, longer than the slowest slew
       at ss_cold, ended earlier at the first reversal or the first arrival.
   * - arrival detector
     - replicas 1/0.5 over 1/2 limits, mirror 1/0.5 to 2/0.5, reference
       1/4, dump limit 8/4
     - The replicas copy one output unit, so the memories and IDLE see what
       moves OUT. The reference and the limits copy the feed diode and track
       the assist. A mirror ratio of 8 let a weakly firing E hold IDLE low at
       fs, and 2 does not. The 16 nA dump empties TM in about 10 µs.
   * - kicks
     - MIM 8.5 × 8.5 µm (NBIAS), 5 × 5 µm (PB)
     - The NBIAS kick reaches its operating point at ff_hot with 3.6 V
       (0.494 V against 0.493 V) without passing it, and PB does not pass
       its operating point at any corner, in prototype decks outside the
       project on the schematic netlist.

8.1  Resized point
------------------

With the boost in its loop model the sizer ranks candidates by the cold-start
slew that the supply left for the up assist allows, and it moved median3 from
the tracking point of section 7 to the point below. The lower enabled supply
leaves more of the 250 nA to the assist during start-up.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - size
     - tracking point
     - resized point
   * - input devices
     - 30/0.5
     - 20/0.5
   * - preamplifier and steering tails
     - 10.15/4 and 5.5/4
     - 9.2/4 and 4/4
   * - bleed reference
     - 3.35/4
     - 3.4/4
   * - lower mirror devices
     - 1.5/20
     - 1/20
   * - MIM on OUT
     - 24 × 24 µm
     - 22 × 22 µm
   * - boost feed
     - 3/4
     - 4.75/4

The benches read the figures below at the resized point with the arrival
detector, by ``signoff sim signoff/prefilter.toml`` with static and track
and ``--schematic`` on commit 1f48951, and with static, track and startup
at the corners on commit 351c5e2, whose median cells and mirrors are the
same.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - resized point
     - limit
   * - static error
     - 1.04 mV (ff_hot)
     - 10 mV
   * - static error, mean + 3σ, 40 samples at tt
     - 20.7 mV
     - 25 mV
   * - static offset, mean ± 3σ, 40 samples at tt
     - −20.3 mV to 20.3 mV
     - ±25 mV
   * - tracking error
     - 21.5 mV to 23.8 mV (fs)
     - 50 mV
   * - start-up, short list (cases 3 to 5, 9 to 13 and 15 to 21)
     - 66.8 µs to 85.7 µs (ss_cold)
     - 100 µs
   * - largest 1 µs supply average during start-up
     - 228.8 nA to 247.7 nA (ff_hot)
     - 250 nA
   * - enabled supply with IBIAS
     - 128.1 nA to 134.7 nA, 139.2 nA over the samples
     - 190 nA (250 nA less 60 nA for defect_cmp)
   * - tie error
     - 16.7 mV to 20.3 mV (ff_hot), missed
     - 10 mV

The sizer predicts 19.65 % of step overshoot at ff_hot against 20 %, and
the step bench reads 21.5 % there (``signoff sim signoff/prefilter.toml step
--schematic`` on commit 1f48951), a miss listed in signoff/pending.
