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
     - trim code, static digital levels; trim_sign high adds current to side 1
   * - outp, outn
     - output
     - buffered decisions, both low during reset; outp goes high when
       vip - vin exceeds vrp - vrn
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

The sizes are in ``designs/flash_comparator.toml`` (widths and lengths in um;
units are parallel copies).

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Role
   * - clock_in, clock_out
     - inverters
     - 0.35 / 0.65 and 0.6 / 1.2 (n / p), L 0.13
     - clock buffer, clk to clkb to clki
   * - tail
     - nmos
     - 0.3 / 0.8
     - starved tail
   * - input
     - nmos
     - 4 x 1.0 / 0.26
     - each of vip, vin, vrp, vrn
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
     - 0.4 / 0.9, L 0.13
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
at ff. That sweep ran outside the repository; the figures below come from the
committed schematic and the extracted layout.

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

Every transient limits its time step to 50 ps. On the schematic at tt this
changed tdec by 0.2 % and the energy by 0.06 % against a 10 ps limit, at a
quarter of the run time.
