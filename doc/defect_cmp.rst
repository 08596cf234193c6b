..
   ----------------------------------------------------------------------------
   defect_cmp.rst  the defect comparator of the prefilter cluster
   ----------------------------------------------------------------------------

==========
defect_cmp
==========

defect_cmp compares the centre pixel of a cluster (INP) with the median that
median3 drives onto its OUT (INN), and it raises OUT when V(INP) − V(INN)
exceeds V(REFP) − V(REFN). The threshold REFP − REFN runs from 0 mV to
300 mV. A second instance with INP and INN exchanged flags dark pixels. The
comparator is continuous in time, takes its bias from median3's NBIAS line
and has its own enable.


----------------------------------------------------------------------------
1  Ports
----------------------------------------------------------------------------

The ports are listed below in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - port
     - direction
     - range and function
   * - INP
     - input
     - centre pixel, 0.8 V to 2.5 V
   * - INN
     - input
     - median from median3's OUT, 0.8 V to 2.5 V
   * - REFP, REFN
     - input
     - threshold as REFP − REFN, from 0 mV to 300 mV, with each of REFP and
       REFN between 0.8 V and 2.5 V
   * - OUT
     - output
     - flag, 3.3 V logic, 200 fF load, low while EN is low
   * - EN
     - input
     - 3.3 V logic, high enables
   * - NBIAS
     - input
     - median3's bias gate line
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V, and ground

The reference range is a rule of use, not a recommendation. REFN tied to VSS
(or REFP to VDD) leaves the reference pair without tail headroom, so its
currents vanish, the comparator trips near INP = INN and good pixels are
flagged. No alarm is given, so a threshold referred to ground must be built
as two voltages inside the range, for example REFN = 1.2 V and
REFP = 1.2 V + threshold.


----------------------------------------------------------------------------
2  Circuit
----------------------------------------------------------------------------

Two identical n-type pairs form a differential-difference input stage. The
input pair takes INP and INN, the reference pair REFN and REFP. Each pair has
one tail on NBIAS, and its two sources are joined to the tail node by two
equal poly resistors (sky130_fd_pr__res_xhigh_po_0p35). The trip point
follows V(INP) − V(INN) = V(REFP) − V(REFN) whatever the shape of the pairs,
because both pairs carry the same transfer. With 800 µm resistors the tail
current times one resistor is only about 125 mV, so at a 300 mV threshold
both pairs are steered almost fully, and the trip point there follows the
ratio of the two tails (section 4). The body of each input device is its own
pair's tail node (an isolated p-well in a deep n-well in the layout), so a
pair at INN = 0.9 V and one at REFN = 2.2 V keep the same gain.

NBIAS is the gate of median3's bias diode, a 10/4 n-type device that
carries the 20 nA of IBIAS, so every tail of the comparator is a copy of that
current. median3 grounds NBIAS when its EN is low.

The drains of INP and REFN meet on node B, those of INN and REFP on node A,
and a p-type mirror copies A onto B. B falls when the flag condition holds.
A p-type common-source device with its gate on B drives node X against an
n-type load on NBIAS. While the inverter after X holds its output Y high, a
second NBIAS-limited device (XFB over XFL) adds a hold to the load, so X must
be pulled past the inverter's threshold before the hold lets go. X never
rests near the inverter's threshold at a steady input, so neither the
inverter nor the output driver carries a crowbar current then. X crosses
that threshold at a few nA, however, so every edge of OUT draws 1 pC to
8 pC through the inverter and the driver besides the 0.66 pC of the load
(section 4). The hold adds up to 0.9 mV of hysteresis at the input.

EN low opens the footer switches of both tails and of the gain-stage load,
which sit on the drain side so that the tail sources stay on VSS. The tail
nodes float up to about 2 V in power-down, and when EN rises they kick
NBIAS by 15 mV to 19 mV for about 5 µs, which moves median3's OUT out of
its 10 mV band for some µs. EN low also pulls A and B to VDD, so the mirror
and the gain device are off and no current can pass from one drain node through the pairs
to the other, and it pulls X to VSS, so OUT is held low. No branch of the
comparator conducts in power-down.

When EN rises, A falls from VDD with the A half of both tails until the
mirror diode takes the current, which takes 18 µs to 24 µs (predicted for a
flat input) because A carries the gates of both 40/4 mirror devices. B would fall faster than A and raise
a false flag, so a blanking timer holds B at VDD until A has settled. The
timer node T starts at VDD and is discharged by XTL, a copy of the tails on
NBIAS. T is the gate of XRP, a replica of the mirror diode, so T falls
through the same gate charge as A and XRP turns on at the same VSG. XRP then
raises TB, which releases B. The blanking tracks the first stage over
process, supply and temperature because both are set by the same device and
by copies of the same bias. While B is held, the hold draws only the B half
of the tails, and no current is drawn from VDD to charge the mirror gates,
so enabling the comparator adds no supply peak.

``nevsize size`` picks the shortest timer sink (the shortest blanking) whose
blanking outlasts the first-stage settling by a factor of 2.2 at every
corner, 41 µs (ff_hot) to 96 µs (ss_cold) for the default specification.
The first stage counts as settled when A is within 1 mV of its level on a
flat input. Near the trip point B moves when it is released and disturbs A
through the mirror, so there A settles again after the release, which is
why the factor is that large. The enable inverter is 0.42/20, so its
crowbar current at the EN edges stays near 50 nA.

The mirror devices are 40/4 rather than long devices of the same area,
because their VSG sets the headroom of the pairs at the top of the input
range. With every input at 2.5 V and a 3.0 V supply, the drain of an input
device sits one mirror VSG below VDD and its source one input VGS below the
gate. ``nevsize size`` holds at least 150 mV of VDS there at every corner,
which leaves room for the crossings of supply and temperature outside the
corners. The sizes are written into design/params/defect_cmp.spice.


----------------------------------------------------------------------------
3  Enable order
----------------------------------------------------------------------------

EN of median3 is held low until VDD has risen, and start-up is timed from
the rising edge of EN. median3 is enabled first, and EN of defect_cmp is
raised 200 µs after median3's EN. By then median3 has settled (its start-up
limit is 100 µs) and its start-up boost has ended, at OUT's arrival at the
median or at the latest on its timer, which takes up to about 165 µs.
Raised 100 µs after median3, defect_cmp added its 45 nA to the boost and
the supply read up to 257 nA at tt. OUT stays low for the blanking time
after EN of defect_cmp and is valid from then on. The EN edge of defect_cmp
kicks NBIAS (section 2), so median3's OUT is valid again only some µs after
that edge. The sizing report gives the blanking at every corner (41 µs at
ff_hot to 96 µs at ss_cold for the default specification), so a flag is
valid at most 300 µs after median3's EN.

Raised together, the comparator would compare the new centre pixel with the
old median left on OUT, and a flat frame after a dark one would be flagged
until OUT had moved. The blanking covers most of median3's start-up, so on
the schematic no false flag was seen in that order either (flag_together_us
of the startup bench), but this order also adds the comparator's 40 nA to
50 nA to the start-up peak of median3 and breaks the supply row.

EN of defect_cmp must fall no later than median3's EN, and is best dropped
together with it. median3 grounds NBIAS in its power-down, and with
defect_cmp still enabled its gain stage then has no load, so X drifts
through the inverter's threshold, OUT toggles and the supply reaches
microamperes (review case D10 in the Prefilter Design Review, section 7).
When EN of defect_cmp falls, A, B and T are pulled back to VDD, which draws
about 0.3 pC.


----------------------------------------------------------------------------
4  Figures
----------------------------------------------------------------------------

The table below gives the figures of the schematic at the five corners of
the sign-off, read with ``signoff sim signoff/prefilter.toml BENCH
--schematic``, the supply and power-down rows on commit 1f48951 with the
present median3 and the comparator rows on commit bfa83d3. The three
comparator rows of the specification are stretch rows.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - figure
     - limit
     - schematic
     - bench
   * - supply of the cluster, enabled
     - ≤ 250 nA
     - 168.7 nA to 194.5 nA
     - supply, static triples
   * - supply, largest 1 µs average
     - ≤ 250 nA
     - 245.3 nA (ff_hot)
     - supply, start-up in the recommended order
   * - power-down current at 27 °C
     - ≤ 5 nA
     - 0.95 nA to 1.03 nA
     - powerdown
   * - power-down current at 85 °C
     - ≤ 20 nA (stretch)
     - 1.23 nA to 2.88 nA
     - powerdown
   * - delay at 10 mV overdrive, rising flag, zero threshold
     - ≤ 20 µs (stretch)
     - 36.2 µs to 44.5 µs, missed
     - cmp_delay
   * - offset, mean ± 3σ over 40 samples
     - within ±15 mV (stretch)
     - −29.0 mV to 29.0 mV, missed
     - cmp_offset
   * - trip error at a 300 mV threshold
     - ≤ 30 mV (stretch)
     - 7.95 mV to 18.15 mV
     - cmp_offset
   * - trip error with every input at 2.5 V
     - design figure
     - −2.25 mV to −1.35 mV
     - cmp_offset
   * - false flag after EN, flat frame
     - design figure
     - 0 µs
     - startup, flag_false_us and flag_together_us

The delay is set by B, which must slew about 0.8 V on the nA of the
overdrive into the drains of the 40/4 mirror device and the 20/1 input
devices. The cmp_delay bench reads it on the rising flag at a zero
threshold. The falling flag and larger thresholds are slower and also miss
the row. The offset is dominated by the mirror, whose high gm/ID at W/L = 10
is the price of the headroom. At a 300 mV threshold with mismatch, the trip
point follows the tail ratio (σ near 25 mV in a 40-sample run of the review),
which the corner row does not see.

Each edge of OUT draws a 1 µs supply average of 1.2 µA to 7.5 µA through the
inverter, the driver and the load. The supply row is held at the static
triples and through the start-up, where OUT does not switch, and an OUT edge
is not counted in it. This is listed in signoff/pending.
