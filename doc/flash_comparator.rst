Flash comparator
================

The flash comparator is one of the 63 comparators of the converter's shared
6-bit flash. It is a StrongARM latch with no preamplifier, after section III.A
of "A Design of 44.1 fJ/Conv-Step 12-Bit 80 MS/s Time Interleaved Hybrid Type
SAR ADC With Redundancy Capacitor and On-Chip Time-Skew Calibration". Two input
pairs share a clocked tail: the signal pair (vip, vin) and the reference pair
(vrp, vrn) sum their drain currents on each side, so the latch compares
vip - vin with vrp - vrn. Comparator k of the bank takes vrp = 0.6 V + k x 6.25 mV
and vrn = 0.6 V - k x 6.25 mV.

Isolation devices sit between the input-pair drains (the summing nodes s1 and
s2) and the latch, so the summing nodes float during reset instead of being
precharged to VDD. The latch is a cross-coupled NMOS and PMOS pair with PMOS
reset devices on its outputs (o1, o2) and on its NMOS sources (l1, l2). A MOS
capacitor on each latch source holds the charge that the summing nodes take
when the isolation devices open. The block contains its own clock buffer (two
inverters) and an output inverter on each latch output.

The tail is a long, narrow NMOS driven by the buffered clock. It works in
triode as a resistor, so the common source node rises until the input devices
carry the current it allows, and the input devices integrate in moderate
inversion instead of at the gm/ID near 5 of a hard tail switch.

The offset trim has a sign bit and six magnitude bits. On each side and for
each bit, a switch driven by the magnitude bit joins the summing node to a
current device whose gate is driven by the sign (side 1) or its complement
(side 2), and the current device ends on the common source node.

.. note::
   The sizes are a first cut. The trim does not yet give a usable step (design
   review, case S2), and the integrated charge is well below what the noise row
   needs (case S3). The sizing tool and the trim and offset benches will
   replace these sizes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - comparator clock, evaluate while high
   * - vip, vin
     - input
     - signal pair
   * - vrp, vrn
     - input
     - reference pair from the ladder
   * - trim_sign, trim5 to trim0
     - input
     - trim code, static digital levels (trim_sign high adds current to side 1)
   * - outp, outn
     - output
     - buffered decisions, both low during reset. outp goes high when
       vip - vin exceeds vrp - vrn.
   * - vdd, vss
     - supply
     -

Operating point
---------------

The supply is 1.2 V (1.08 V at ss and 1.32 V at ff), the clock runs at 80 MHz
with 50 % duty, the inputs sit about a common mode of 0.6 V, and each output
drives 10 fF. The limits are those of ``signoff/flash_comparator.limits.toml``.

First-cut sizes
---------------

The sizes are in ``designs/flash_comparator.toml``, with widths and lengths in
um. Units are parallel copies.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Role
   * - clock_in, clock_out
     - inverters
     - 0.25 / 0.45 and 0.4 / 0.8 (n / p), L 0.13
     - clock buffer, clk to clkb to clki
   * - tail
     - nmos
     - 0.3 / 0.8
     - starved tail
   * - input_p, input_n, reference_p, reference_n
     - nmos
     - 4 x 1.0 / 0.26 each
     - input devices of vip, vin, vrp and vrn
   * - isolation
     - nmos
     - 0.55 / 0.13
     - summing node to latch source
   * - latch_n, latch_p
     - nmos, pmos
     - 0.7 / 0.13, 0.5 / 0.13
     - cross-coupled pair
   * - reset_out, reset_source
     - pmos
     - 0.5 / 0.13, 0.55 / 0.13
     - reset of o1, o2 and l1, l2
   * - source_cap
     - nmos
     - 1.5 / 0.8
     - charge reservoir on l1 and l2
   * - output_n, output_p
     - inverter
     - 0.4 / 0.45, L 0.13
     - output buffer into 10 fF
   * - trim_switch
     - nmos
     - 0.15 / 0.13
     - magnitude switch, one per bit and side
   * - trim0 to trim5
     - nmos
     - 0.15 / 2, 0.15 / 1, 0.15 / 0.5, 0.15 / 0.26, 0.15 / 0.13, 0.3 / 0.13
     - trim current devices, LSB to MSB

First-cut sizing
----------------

The first cut started from the plan's input devices (four units of 1 um by
0.26 um each) and a hand estimate of the charges involved. The noise row asks
for 540 uV with margin. With 16 k T gamma / ((gm/ID) Q_int), gamma of 0.7 and
gm/ID of 15 at 125 C, the integrated charge per side would be

   Q_int = 16 x 1.38e-23 x 398 x 0.7 / (15 x (540e-6)^2) = 14 fC,

and the energy row allows 150 fJ at 1.32 V, about 114 fC of supply charge per
decision, which the clock buffer, the output buffers into 10 fF and the
latch's precharged nodes share.

The first schematic runs showed that the isolation devices are the crux. The
summing nodes are left near 0 V by the previous evaluation, so when the
isolation devices open they take the charge of the latch sources and, through
the latch NMOS, of the latch outputs. Without a reservoir the outputs fell to
about 0.78 V within 50 ps and the latch decided on capacitance mismatch
(design review, case S1). The MOS capacitor on each latch source keeps the
summing nodes near 0.45 V after the charge sharing, so the input devices
integrate in saturation. The tail length, the tail width and the reservoir
were then chosen on the schematic from a small sweep at the three corners and
both taps, for a decision time below 2.5 ns at ss and an energy below 125 fJ
at ff, and the clock and output buffers were made smaller after the first
extraction. Those sweeps ran outside the repository. The figures below come
from the committed schematic and the extracted layout.

Decision bench
--------------

``benches/flash_comparator/decision.sp`` is the bench named ``decision``. It
drives the clock at 80 MHz from an ideal source into the block's clock buffer,
loads each output with 10 fF and holds the trim at the zero code. signoff runs
it on the extracted netlist at every corner and at taps 0 and 31, and
``signoff sim signoff/flash_comparator.toml decision --schematic`` runs it on
the schematic while you design.

The bench first finds the comparator's own threshold at the zero code by a
bisection of 13 decisions over +-80 mV about the tap's nominal threshold
(k x 12.5 mV), and prints its distance from the nominal one as ``offset_mv``.
It then sets the inputs 1 mV above and 1 mV below that threshold, and for each
sign measures the time from the clock input at VDD/2 to the rising output at
VDD/2, and the supply charge over one whole clock period from mid-reset to
mid-reset. ``tdec_ns`` is the worse of the two times and ``energy_fj`` the
larger charge times VDD. The overdrive is taken from the comparator's own
threshold because the untrimmed layout has a systematic offset of many
millivolts (case S2 of the design review), so 1 mV from the nominal threshold
would give the same decision for both signs. A threshold outside the search
range prints no figure, and the run fails.

Every transient limits its time step to 50 ps. In a 50 ns run of the
schematic at tt with four decisions, this changed tdec by 0.2 % and the energy
by 0.06 % against a 10 ps limit, at a quarter of the run time.

Layout
------

``layout/flash_comparator.py`` draws the block from the same design file, with
the shared pieces of ``layout/common.py`` (device placement, guard rings,
matched rows, common-centroid quads, vias and labels). The two input quads sit
at the bottom, the signal pair below the reference pair, each in two rows of
A B B A and B A A B with a dummy at both ends of every row. Each input device
is drawn with its own width, and a narrower unit keeps its gate edge in line
with the rest of its row. The dummies of a quad take the width of its wider
device. The four input devices must have the same length and the same number
of units, or the script stops with an error. Above them are the
six trim rows, the tail with the two reservoir capacitors, and the NMOS row of
output, isolation and latch devices with the clock buffer and the sign
inverter in the middle. A continuous p+ guard ring on vss surrounds all NMOS
devices, and the PMOS row sits in an n-well ring with n+ contacts on vdd at
the top. Every row of matched devices has a dummy at both ends, and side 1
(s1, l1, o1, outp) is the mirror image of side 2 about the vertical axis. The
latch outputs o1 and o2 swap tracks once in the gate channel, so that each
sees the internal clock alike. All ports are labelled on metal in the top
cell. signoff gives the block an area of 444 um2 (15.3 um by 28.2 um).

Figures
-------

The figures below come from the decision bench. The schematic figures were
printed by ``signoff sim signoff/flash_comparator.toml decision --schematic``,
and the extracted figures by the sign-off run of ``make``, both on the commit
that added this table. signoff's verdict for that run was SIGNOFF OPEN, with
drc, lvs, pex, lock and rebuilt passing.

.. list-table::
   :header-rows: 1

   * - Corner, tap
     - tdec (ns), schematic
     - tdec (ns), extracted
     - energy (fJ), schematic
     - energy (fJ), extracted
     - systematic offset (mV), extracted
   * - tt, 0
     - 1.35
     - 2.24
     - 85.4
     - 130.8
     - -4.6
   * - tt, 31
     - 1.29
     - 2.16
     - 86.8
     - 133.6
     - -13.3
   * - ss, 0
     - 2.21
     - 3.95
     - 67.0
     - 102.8
     - -4.9
   * - ss, 31
     - 2.37
     - 4.18
     - 68.2
     - 105.2
     - -19.8
   * - ff, 0
     - 0.91
     - 1.43
     - 109.6
     - 163.7
     - -4.9
   * - ff, 31
     - 0.78
     - 1.26
     - 111.0
     - 166.5
     - -9.0

The limits are 3 ns and 150 fJ. On the schematic both rows are met at every
corner and tap. After extraction the decision time fails at ss and the energy
fails at ff, and both stand in ``signoff/pending`` (design review, case S5).
The extracted netlist carries 84 fF of wiring capacitance, of which 12.9 fF and
12.5 fF are on the summing nodes, 18.3 fF on the common source node and
10.7 fF on the internal clock.

Cost per decision
-----------------

``benches/flash_comparator/cost.sh`` reruns the sign-off decision deck at tt,
tap 0 on the extracted netlist on one core and divides the CPU time by the 30
decisions it simulates. CI runs it after sign-off. For the layout in this
datasheet it printed 0.763, 0.886, 0.673, 0.467, 0.488 and 0.567 s per
decision in six runs by hand, and 0.739, 0.588 and 0.444 s in three CI runs
of clean clones. CPU seconds on this virtual machine follow the host's load,
so the cost is about 0.45 to 0.9 s per decision (0.476 s for the schematic in
one run). This is two to four times the 0.2 s that the CI budget of the noise
and offset benches assumes. The extracted netlist holds 89 devices, the 38
dummies among them, against 51 in the schematic. The noise bench will still
take at least 1,500 decisions per run. Time is to come from a faster noise
clock with a full reset or a netlist reduction shown to be equivalent (design
review, case C3).
